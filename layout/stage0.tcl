set root [pwd]
source [file join $root layout lib.tcl]

# Instances in netlist order whose devices end in /DEVICE (xpre0 for xpre0/xinp).
proc instances {device} {
    set found {}
    foreach name $lay::order {
        if {[string match "*/$device" $name]} { lappend found [string range $name 0 end-[expr {[string length $device] + 1}]] }
    }
    if {[llength $found] == 0} { error "no instance holds $device" }
    return $found
}

proc units {name} {
    lassign [lay::device $name] nodes model params
    set nf [expr {[dict exists $params nf] ? [dict get $params nf] : 1}]
    return [expr {[dict get $params m] * $nf}]
}

# Units of a matched pair in ABBA blocks, a palindrome, so both centroids fall on its centre. An odd
# count cannot be common-centroid and is interleaved.
proc pairpattern {a b} {
    set count [units $a]
    if {[units $b] != $count} { error "$a and $b differ in unit count" }
    set pattern {}
    if {$count % 2 == 0} {
        for {set i 0} {$i < $count / 2} {incr i} { lappend pattern $a $b $b $a }
    } else {
        for {set i 0} {$i < $count} {incr i} { lappend pattern $a $b }
    }
    return $pattern
}

# FLOORPLAN
# Bottom to top: the preamplifier loads, degeneration and tails
# then the preamplifier input quads, the folding tails and degeneration, the folding pairs, the
# folder loads, ring and bias, the bleeds, and the switched followers in two rows of nine.
# Every preamplifier quad nests the pair xinn, xrefn in the middle of the pair xinp, xrefp, both
# in ABBA blocks, so the four devices share one centroid.
proc floorplan {} {
    set preamps [instances xinp]
    set folds [instances xleft]
    set followers [instances xfollow]

    set loads {}
    set degeneration {}
    set tails {}
    set quads {}
    foreach p $preamps {
        lappend loads $p/xloadp $p/xloadn
        lappend degeneration $p/xdegp $p/xdegn
        lappend tails [list - $p/xtailinp $p/xtailrefp $p/xtailinn $p/xtailrefn -]
        set outer [pairpattern $p/xinp $p/xrefp]
        set half [expr {[llength $outer] / 2}]
        lappend quads [concat - [lrange $outer 0 [expr {$half - 1}]] [pairpattern $p/xinn $p/xrefn] \
            [lrange $outer $half end] -]
    }

    set foldtails {}
    set folddegeneration {}
    set pairs {}
    foreach f $folds {
        lappend foldtails [concat - [pairpattern $f/xtailleft $f/xtailright] -]
        lappend folddegeneration $f/xdeg
        lappend pairs [concat - [pairpattern $f/xleft $f/xright] -]
    }

    set folderloads {}
    set bleeds {}
    set ring {}
    foreach name $lay::order {
        if {[string first / $name] >= 0} continue
        if {[string match xload* $name]} { lappend folderloads $name }
        if {[string match xbleed* $name]} { lappend bleeds $name }
        if {[string match xring* $name]} { lappend ring $name }
    }

    set followrows {{} {}}
    set i 0
    foreach f $followers {
        set r [expr {$i < ([llength $followers] + 1) / 2 ? 0 : 1}]
        lset followrows $r [concat [lindex $followrows $r] \
            [list fet [list $f/xpass $f/xclamp $f/xstop $f/xsink] mim [list $f/xhold] fet [list $f/xfollow]]]
        incr i
    }

    return [list \
        [list units $loads units $degeneration cc $tails] \
        [list cc $quads] \
        [list cc $foldtails units $folddegeneration] \
        [list cc $pairs] \
        [list units $folderloads res $ring \
              fet {xfoldsink xfoldmirror xfoldsource xfolddiode xfollowsource xfollowdiode} mim {xfollowhold}] \
        [list fet $bleeds] \
        [lindex $followrows 0] \
        [lindex $followrows 1]]
}

proc draw {root} {
    lay::read_flat [file join $root build lvs stage0.spice] stage0
    set rows [floorplan]
    file mkdir [file join $root build layout]
    cd [file join $root build layout]

    # Drawing starts from an empty cell, because load would read an earlier stage0.mag from here.
    foreach stale [glob -nocomplain stage0.mag stage0.gds] { file delete $stale }
    load stage0 -force
    catch {cellname delete (UNNAMED)}
    snap internal
    box values 0 0 0 0

    # ROWS
    # Every row rises to a channel of its own above it. Rows sharing a channel, as in refladder, put
    # risers of both rows at the same places so often here that no track order keeps them apart.
    set drawn {}
    set ybottom 0.0
    set index 0
    foreach row $rows {
        lassign [lay::row $index $row $ybottom VSS] names ytop
        lappend drawn {*}$names
        set ybase [expr {$ytop + 0.2}]
        set nets [lay::rownets $row VSS]
        lay::channel [list $index] $ybase $nets
        set ybottom [expr {$ybase + [lay::channelheight $nets] + 0.2}]
        incr index
    }

    # COMPLETENESS
    foreach name [array names lay::netlist] {
        if {[lsearch -exact $drawn $name] < 0} { error "$name is not placed" }
    }
    if {[llength $drawn] != [array size lay::netlist]} { error "a device is placed twice" }

    # TRUNKS AND LABELS
    lay::trunks -3.0 {}

    select top cell
    lassign [box values] x1 y1 x2 y2
    writeall force
    gds write stage0.gds
    puts [format "stage0: %d devices, %.1f um x %.1f um" [llength $drawn] \
        [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]]
}

# Magic goes on after a script error, so the error is turned into an exit code for make.
if {[catch {draw $root}]} {
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt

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

# Row entries for the devices of an instance (or of the top level, prefix "") that no other entry
# names, so that a device added to the netlist is still drawn.
proc leftovers {prefix named} {
    set entries {}
    foreach name $lay::order {
        if {[lsearch -exact $named $name] >= 0} continue
        if {$prefix eq "" ? [string first / $name] >= 0 : ![string match $prefix/* $name]} continue
        lassign [lay::device $name] nodes model
        if {[string match *fet* $model]} {
            lappend entries fet [list $name]
        } elseif {[string match *res* $model]} {
            lappend entries units [list $name]
        } elseif {[string match *cap* $model]} {
            lappend entries mim [list $name]
        } else {
            error "$name has a model ($model) that no row entry draws"
        }
    }
    return $entries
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

# Units of four matched devices in ABCDDCBA blocks, a palindrome, so all four centroids fall on
# its centre. One unit each stays in a plain row.
proc quadpattern {a b c d} {
    set count [units $a]
    foreach other [list $b $c $d] {
        if {[units $other] != $count} { error "$a and $other differ in unit count" }
    }
    if {$count == 1} { return [list $a $b $c $d] }
    if {$count % 2 != 0} { error "$a has an odd unit count, which cannot be common-centroid" }
    set pattern {}
    for {set i 0} {$i < $count / 2} {incr i} { lappend pattern $a $b $c $d $d $c $b $a }
    return $pattern
}

# FLOORPLAN
# Bottom to top, each row with a channel of its own above it: the preamplifier loads, degeneration
# and tails, the preamplifier input quads, the folding tails and degeneration, the folding pairs,
# the folder loads, ring and bias, the bleeds, and the switched followers in two rows of nine.
# Rows of one kind keep the folder outputs, which every folding pair, load, bleed, ring tap and
# follower shares, shorter than columns of one preamplifier and its folding pair, which tripled
# the stage 0 residue of the extracted cell.
# Within the rows, the loads, degeneration and tails of a preamplifier sit together, and its quad,
# the tails and degeneration of its folding pair and the pair itself line up above them, so that
# the preamplifier outputs and the source nodes stay short.
# Every preamplifier quad nests the pair xinn, xrefn in the middle of the pair xinp, xrefp, both
# in ABBA blocks, so the four devices share one centroid.
proc floorplan {} {
    set sources {}
    set quads {}
    set extra {}
    foreach p [instances xinp] {
        set tail [concat - [quadpattern $p/xtailinp $p/xtailrefp $p/xtailinn $p/xtailrefn] -]
        lappend sources units [list $p/xloadp $p/xloadn] units [list $p/xdegp $p/xdegn] cc [list $tail]
        set outer [pairpattern $p/xinp $p/xrefp]
        set half [expr {[llength $outer] / 2}]
        set quad [concat - [lrange $outer 0 [expr {$half - 1}]] [pairpattern $p/xinn $p/xrefn] \
            [lrange $outer $half end] -]
        lappend quads under $p/xloadp cc [list $quad]
        lappend extra {*}[leftovers $p [concat $p/xloadp $p/xloadn $p/xdegp $p/xdegn $tail $quad]]
    }

    set foldsources {}
    set pairs {}
    set isolated {}
    foreach f [instances xleft] {
        set tail [concat - [pairpattern $f/xtailleft $f/xtailright] -]
        set column {}
        set preamp [string map {xfold xpre} $f]
        if {[lsearch -exact [instances xinp] $preamp] >= 0} { set column [list under $preamp/xinp] }
        lappend foldsources {*}$column cc [list $tail] units [list $f/xdeg]

        # A pair with its bodies on its sources needs two isolated wells, which cannot interleave.
        if {[lay::isolated $f/xleft]} {
            set pair [list $f/xleft $f/xright]
            lappend isolated {*}$pair
        } else {
            set pair [concat - [pairpattern $f/xleft $f/xright] -]
            lappend pairs {*}$column cc [list $pair]
        }
        lappend extra {*}[leftovers $f [concat $pair $f/xdeg $tail]]
    }
    set pairrow $pairs
    if {[llength $isolated] > 0} { lappend pairrow fet $isolated }

    set folderloads {}
    set bleeds {}
    set ring {}
    foreach name $lay::order {
        if {[string first / $name] >= 0} continue
        if {[string match xload* $name]} { lappend folderloads $name }
        if {[string match xbleed* $name]} { lappend bleeds $name }
        if {[string match xring* $name]} { lappend ring $name }
    }

    set followers [instances xfollow]
    set followrows {{} {}}
    set i 0
    foreach f $followers {
        set r [expr {$i < ([llength $followers] + 1) / 2 ? 0 : 1}]
        set named [list $f/xpass $f/xclamp $f/xstop $f/xsink $f/xhold $f/xfollow]
        lset followrows $r [concat [lindex $followrows $r] \
            [list fet [lrange $named 0 3] mim [list $f/xhold] fet [list $f/xfollow]] [leftovers $f $named]]
        incr i
    }

    return [list \
        $sources \
        $quads \
        [concat $foldsources $extra] \
        $pairrow \
        [concat [list units $folderloads res $ring] [leftovers "" [concat $folderloads $ring $bleeds]]] \
        [list fet $bleeds] \
        [lindex $followrows 0] \
        [lindex $followrows 1]]
}

proc draw {root} {
    lay::read_flat [file join $root build lvs stage0.spice] stage0
    file mkdir [file join $root build layout]
    cd [file join $root build layout]

    # Drawing starts from an empty cell, because load would read an earlier stage0.mag from here.
    foreach stale [glob -nocomplain stage0.mag stage0.gds] { file delete $stale }
    load stage0 -force
    catch {cellname delete (UNNAMED)}
    snap internal
    box values 0 0 0 0

    # The folder, ring and input tracks run across most of the cell beside each other, so they get
    # wide slots.
    set lay::sensitive {F\[0-9\]* R\[0-9\]* TH?}

    # ROWS
    # Every row rises to a channel of its own above it. Rows sharing a channel, as in refladder, put
    # risers of both rows at the same places so often here that no track order keeps them apart.
    set drawn {}
    set ybottom 0.0
    set index 0
    foreach row [floorplan] {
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

    # JUMPERS AND LABELS
    lay::join {}

    lay::write stage0 [llength $drawn]
}

# Magic goes on after a script error, so the error is turned into an exit code for make.
if {[catch {draw $root}]} {
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt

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
    set equalizers {}
    foreach f [instances xleft] {
        set tail [concat - [pairpattern $f/xtailleft $f/xtailright] -]
        set column {}
        set preamp [string map {xfold xpre} $f]
        if {[lsearch -exact [instances xinp] $preamp] >= 0} { set column [list under $preamp/xinp] }
        lappend foldsources {*}$column cc [list $tail] units [list $f/xdeg]

        # The equalizer of a preamplifier stands left of its folding pair, where the gate straps of
        # the pair bring the preamplifier outputs to the channel.
        set equalizer [string map {xpre xeqa} $preamp]
        if {[llength $column] > 0 && [info exists lay::netlist($equalizer)]} {
            lappend equalizers $equalizer
            lappend column fet [list $equalizer]
        }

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
    set folderequalizers {}
    set folderrow {}
    set bleeds {}
    set ring {}
    foreach name $lay::order {
        if {[string first / $name] >= 0} continue
        if {[string match xload* $name]} { lappend folderloads $name }
        if {[string match xeqf* $name]} { lappend folderequalizers $name }
        if {[string match xbleed* $name]} { lappend bleeds $name }
        if {[string match xring* $name]} { lappend ring $name }
    }

    # The followers of the folder outputs stand in the row of the folder loads and the ring. The
    # others fill two rows with the two followers of a pair side by side, which puts both under the
    # same clock risers.
    set folderfollowers {}
    set followrows {{} {}}
    set ringfollowers {}
    foreach f [instances xfollow] {
        if {[lsearch -exact {0 3 6} [string range $f end-1 end-1]] >= 0} {
            lappend folderfollowers $f
        } else {
            lappend ringfollowers $f
        }
    }

    # The ring stands after the second folder follower, over the middle of the follower rows, so
    # that no ring tap runs further than half a follower row to its follower.
    set i 0
    set ringentry [list units $ring]
    foreach f [concat $folderfollowers $ringfollowers] {
        if {$i == 2} { lappend folderrow {*}$ringentry }
        set named [list $f/xpass $f/xclamp $f/xstop $f/xsink $f/xhold $f/xfollow]
        set entry [concat [list fet [lrange $named 0 3] mim [list $f/xhold] fet [list $f/xfollow]] [leftovers $f $named]]
        if {$i < [llength $folderfollowers]} {
            lappend folderrow {*}$entry
        } else {
            set r [expr {$i - [llength $folderfollowers] < [llength $ringfollowers] / 2 ? 0 : 1}]
            lset followrows $r [concat [lindex $followrows $r] $entry]
        }
        incr i
    }

    set named [concat $folderloads $folderequalizers $ring $bleeds $equalizers]
    return [list \
        $sources \
        $quads \
        [concat $foldsources $extra] \
        $pairrow \
        [concat [list units $folderloads fet $folderequalizers] $folderrow [leftovers "" $named]] \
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

    # The clock lines run at the top of every channel between VDD and VSS, which shield them from
    # the signal tracks and from the drain straps of the row above. The follower bias line takes the
    # bottom track in the follower channels, because the clock gate straps of the followers below
    # run along it. A ring tap or folder output reaches its follower on a jumper at the follower,
    # because a track stretched along a follower channel runs under the clock risers.
    set lay::bottomtracks {followbias}
    set lay::toptracks {VBN VBP foldbias foldmirror VDD EQB TRKB TRK VSS}
    set lay::nearjumpers {F\[0-9\]* R\[0-9\]*}

    # The clock lines change channels right of the follower rows, where no signal jumper runs,
    # because a jumper between two followers passes nearer one of them.
    set lay::edgejumpers {EQB TRK TRKB}
    set lay::edgex 720.0
    set lay::quiet {EQB TRK TRKB}

    # Nets of one column share lanes with those of the other columns.
    set lay::packed {A* P* N* xpre* xfold* xfollow*}
    set lay::packgap 10.0

    # The folder outputs leave every channel on short stubs for metal5 buses over the folder row,
    # because a track along the whole cell beside the others carried about 300 fF.
    set lay::bussed {F\[0-9\]*}

    # The two nets of a preamplifier output or ring tap pair run the same length in every channel.
    set lay::matched {}
    foreach name $lay::order {
        if {[regexp {^xeqa(m?[0-9]+)$} $name -> k]} { lappend lay::matched [list A[string toupper $k]P A[string toupper $k]N] }
        if {[regexp {^xring([0-9]+)$} $name -> k] && $k < 9} {
            set tap [lindex [lindex [lay::device $name] 0] 1]
            if {[string match R*P $tap]} { lappend lay::matched [list $tap [string range $tap 0 end-1]N] }
        }
    }

    # ROWS
    # Every row rises to a channel of its own above it. Rows sharing a channel, as in refladder, put
    # risers of both rows at the same places so often here that no track order keeps them apart.
    set drawn {}
    set ybottom 0.0
    set index 0
    foreach row [floorplan] {
        set rowbottom($index) $ybottom
        lassign [lay::row $index $row $ybottom VSS] names ytop
        lappend drawn {*}$names
        set ybase [expr {$ytop + 0.2}]
        set nets [lay::rownets $row VSS]
        set height [lay::channel [list $index] $ybase $nets]
        set ybottom [expr {$ybase + $height + 0.2}]
        set rowtop($index) $ytop
        incr index
    }

    # BUSES
    # The folder buses lie over the folder row, the two nets of a folder three pitches apart.
    set first [expr {$rowbottom(4) + 2.0}]
    set pitch [expr {($rowtop(4) - $rowbottom(4) - 4.0) / 5.0}]
    foreach net {F0P F1P F2P F0N F1N F2N} {
        set lay::buses($net) $first
        set first [expr {$first + $pitch}]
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

namespace eval lay {
    variable pins {}        ;# {row net x y layer} for every riser
    variable risers {}      ;# {net x y1 y2} of every metal3 riser
    variable keepout {}     ;# {x1 y1 x2 y2} of metal4 over the MIM capacitors
    variable sensitive {}   ;# patterns of nets whose tracks get wide slots
    variable placed         ;# device name -> left edge of its row entry
    array set placed {}
    variable wideslot 1.3   ;# track slot of a sensitive net, against 0.7 for others
    variable jumperpitch 2.0 ;# least distance of jumpers of different nets
    variable defs           ;# device cell names by parameter key
    array set defs {}
    variable tracks         ;# net -> list of {y x1 x2}
    array set tracks {}
    variable netlist        ;# device name -> {nodes model params}
    array set netlist {}
    variable ports {}
    variable order {}       ;# device names in netlist order
    variable riseup 1       ;# 1 when the row being drawn lies below its channel
    variable substrate VSS  ;# body net of devices outside deep n-well
    variable wellnet VDD    ;# net of the n-well ring around a deep n-well
    variable toptracks {}   ;# patterns of nets whose tracks go, in this order, to the top of a channel
    variable bottomtracks {} ;# the same for the bottom of a channel
    variable nearjumpers {} ;# patterns of nets whose jumpers stand on the upper of two disjoint tracks
    variable edgejumpers {} ;# patterns of nets whose jumpers stand at x = edgex, outside the devices
    variable edgex -2.0
    variable quiet {}       ;# patterns of nets whose risers no jumper of another net runs along
    variable matched {}     ;# groups of nets whose tracks take their common extent in every channel
    variable packed {}      ;# patterns of nets that share lanes with nets of the same role
    variable packgap 6.0    ;# least gap between tracks in one lane before jumpers stretch them
    variable bussed {}      ;# patterns of nets whose channel tracks are stubs joined by a metal5 bus
    variable buses          ;# bussed net -> y of its metal5 bus
    array set buses {}
    variable stubgap 40.0   ;# pins of a bussed net further apart in one channel get stubs of their own
    variable droppitch 5.0  ;# least distance of a bus drop to the jumpers and drops of other nets
}

# Coordinates are in um. Magic's internal unit is 5 nm.
proc lay::u {x} { return [expr {int(round($x / 0.005))}] }

# The global paint command fails without a message in batch mode, so magic::paint is called.
proc lay::paint {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    magic::paint $layer
}

# Centres go on the 10 nm grid, so that the cuts of a minimum via land on the 5 nm grid.
proc lay::square {layer x y half} {
    set x [expr {round($x / 0.01) * 0.01}]
    set y [expr {round($y / 0.01) * 0.01}]
    paint $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# VIAS
proc lay::via1 {x y} {
    square metal1 $x $y 0.16
    square metal2 $x $y 0.16
    square via1 $x $y 0.13
}

proc lay::via2 {x y} {
    square metal2 $x $y 0.2
    square metal3 $x $y 0.2
    square via2 $x $y 0.14
}

proc lay::via3 {x y} {
    square metal3 $x $y 0.2
    square metal4 $x $y 0.2
    square via3 $x $y 0.16
}

proc lay::via4 {x y} {
    square metal4 $x $y 0.59
    square metal5 $x $y 0.8
    square via4 $x $y 0.59
}

# NETLIST
# Lines of a SPICE file with comments dropped and continuation lines joined.
proc lay::spice_lines {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split $text "\n"] {
        set line [string trim [lindex [split $line "\$"] 0]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Reads one .subckt into lay::netlist, so the drawing takes its nets from the schematic that LVS compares.
proc lay::read_spice {path cell} {
    variable netlist
    variable ports
    set lines [spice_lines $path]
    set inside 0
    foreach line $lines {
        set words [split [regsub -all {\s+} $line " "] " "]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            set ports [lrange $words 2 end]
            continue
        }
        if {!$inside} continue
        if {$head eq ".ends"} break
        set nodes {}
        set params [dict create m 1]
        set model ""
        foreach word [lrange $words 1 end] {
            if {[string first "=" $word] > 0} {
                lassign [split $word "="] key value
                dict set params [string tolower $key] $value
            } elseif {$model eq "" && [string match "sky130_*" $word]} {
                set model $word
            } elseif {$model eq ""} {
                lappend nodes $word
            }
        }
        set netlist([lindex $words 0]) [list $nodes $model $params]
    }
    if {[llength $ports] == 0} { error "no .subckt $cell in $path" }
}

# Reads a .subckt and every subcircuit below it into lay::netlist, flattened. Devices and internal
# nets take the instance path with slashes (xpre0/xinp, xpre0/sinp).
proc lay::read_flat {path cell} {
    variable ports
    set lines [spice_lines $path]
    set current ""
    foreach line $lines {
        set words [split [regsub -all {\s+} $line " "] " "]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            set current [lindex $words 1]
            set subckts($current) [list [lrange $words 2 end] {}]
        } elseif {$head eq ".ends"} {
            set current ""
        } elseif {$current ne "" && [string index $head 0] ne "."} {
            set body [lindex $subckts($current) 1]
            lappend body $words
            lset subckts($current) 1 $body
        }
    }
    if {![info exists subckts($cell)]} { error "no .subckt $cell in $path" }
    set ports [lindex $subckts($cell) 0]
    set map {}
    foreach port $ports { dict set map $port $port }
    flatten subckts $cell "" $map
}

proc lay::flatten {subcktsname cell prefix map} {
    variable netlist
    variable order
    upvar $subcktsname subckts
    foreach words [lindex $subckts($cell) 1] {
        set name "$prefix[lindex $words 0]"
        set plain {}
        set params [dict create m 1]
        foreach word [lrange $words 1 end] {
            if {[string first "=" $word] > 0} {
                lassign [split $word "="] key value
                dict set params [string tolower $key] $value
            } else {
                lappend plain $word
            }
        }
        set last [lindex $plain end]
        if {[info exists subckts($last)]} {
            set inner [dict create]
            foreach port [lindex $subckts($last) 0] node [lrange $plain 0 end-1] {
                if {$node eq ""} { error "instance $name has too few nodes for $last" }
                dict set inner $port [mapnet $map $prefix $node]
            }
            flatten subckts $last "$name/" $inner
            continue
        }
        set index [lsearch -glob $plain "sky130_*"]
        if {$index < 0} { error "$name has no kit model" }
        set nodes {}
        foreach node [lrange $plain 0 [expr {$index - 1}]] { lappend nodes [mapnet $map $prefix $node] }
        set netlist($name) [list $nodes [lindex $plain $index] $params]
        lappend order $name
    }
}

proc lay::mapnet {map prefix node} {
    if {[dict exists $map $node]} { return [dict get $map $node] }
    return "$prefix$node"
}

proc lay::device {name} {
    variable netlist
    if {![info exists netlist($name)]} { error "device $name is not in the netlist" }
    return $netlist($name)
}

# DEVICE CELLS
# One generated cell per size, placed again with getcell for every unit.
proc lay::cell {generator args} {
    variable defs
    set key "$generator $args"
    if {![info exists defs($key)]} {
        box values 0 0 0 0
        set use "gen[array size defs]"
        magic::gencell sky130::$generator $use {*}$args
        set defs($key) [instance list celldef $use]
        select cell $use
        delete
        select clear
    }
    return $defs($key)
}

proc lay::place {def x y} {
    box values 0 0 0 0
    getcell $def child 0 0 parent [u $x] [u $y]
}

proc lay::pin {row net x y layer} {
    variable pins
    lappend pins [list $row $net $x $y $layer]
}

# TRANSISTOR GROUP
# Units of one device side by side at a fixed pitch, every unit with its own guard ring. Adjacent
# units share the metal between them, so the bars alternate source and drain. Source bars and
# the gate rise to straps above the units, body and drain bars to straps below. A device written
# with nf fingers is drawn as m times nf units of w/nf. An nfet whose body is not the substrate
# gets an isolated p-well in deep n-well, drawn by the kit's own procedure, with its n-well ring
# on the well net. Returns the right edge of the group.
proc lay::fetgroup {row name x0 yc} {
    variable substrate
    variable wellnet
    lassign [device $name] nodes model params
    lassign $nodes drain gate source body
    set nf [expr {[dict exists $params nf] ? [dict get $params nf] : 1}]
    set w [expr {[dict get $params w] / double($nf)}]
    set l [dict get $params l]
    set count [expr {[dict get $params m] * $nf}]
    if {[string match "*pfet*" $model]} {
        set type pfet
        set padtop 0.205
        set ringbottom 0.945
    } else {
        set type nfet
        set padtop 0.16
        set ringbottom 0.9
    }
    set isolated [isolated $name]
    set def [cell $model w $w l $l nf 1 guard 1 viagb 100]
    set pitch [expr {$l + 2.8}]
    set hw [expr {$w / 2.0}]
    set ys [expr {$yc + $hw + 1.5}]
    set yg [expr {$yc + $hw + 2.3}]
    set yb [expr {$yc - $hw - 1.5}]
    set yd [expr {$yc - $hw - 2.3}]
    set left [expr {$x0 + ($isolated ? 6.4 : 4.4)}]
    set right [expr {$left + $count * $pitch}]

    # units
    for {set j 0} {$j < $count} {incr j} {
        set cx [expr {$left + ($j + 0.5) * $pitch}]
        place $def $cx $yc

        # gate up
        paint metal1 [expr {$cx - 0.145}] [expr {$yc + $hw + $padtop}] [expr {$cx + 0.145}] $yg
        via1 $cx $yg

        # The unused bottom gate contact is under the metal1 minimum area, so it is lengthened.
        paint metal1 [expr {$cx - 0.145}] [expr {$yc - $hw - $padtop}] [expr {$cx + 0.145}] [expr {$yc - $hw - $padtop - 0.35}]

        # body down
        paint metal1 [expr {$cx - 0.16}] [expr {$yc - $hw - $ringbottom}] [expr {$cx + 0.16}] $yb
        via1 $cx $yb
    }

    # source and drain bars
    for {set j 0} {$j <= $count} {incr j} {
        set xg [expr {$left + $j * $pitch}]
        set x1 [expr {$j == 0 ? $xg : $xg - $pitch / 2.0 + $l / 2.0 + 0.03}]
        set x2 [expr {$j == $count ? $xg : $xg + $pitch / 2.0 - $l / 2.0 - 0.03}]
        paint metal1 $x1 [expr {$yc - $hw}] $x2 [expr {$yc + $hw}]
        if {$j % 2 == 0} {
            paint metal1 [expr {$xg - 0.16}] $yc [expr {$xg + 0.16}] $ys
            via1 $xg $ys
        } else {
            paint metal1 [expr {$xg - 0.16}] $yd [expr {$xg + 0.16}] $yc
            via1 $xg $yd
        }
    }

    # straps, each carried to its own riser in the margin on the left
    set last [expr {$right - ($count % 2 == 0 ? 0 : $pitch)}]
    set lastd [expr {$right - ($count % 2 == 1 ? 0 : $pitch)}]
    set xr [dict create g [expr {$x0 + 3.4}] s [expr {$x0 + 2.4}] b [expr {$x0 + 1.4}] d [expr {$x0 + 0.4}]]
    paint metal2 [dict get $xr g] [expr {$yg - 0.2}] [expr {$right - $pitch / 2.0 + 0.16}] [expr {$yg + 0.2}]
    paint metal2 [dict get $xr s] [expr {$ys - 0.2}] [expr {$last + 0.16}] [expr {$ys + 0.2}]
    paint metal2 [dict get $xr b] [expr {$yb - 0.2}] [expr {$right - $pitch / 2.0 + 0.16}] [expr {$yb + 0.2}]
    paint metal2 [dict get $xr d] [expr {$yd - 0.2}] [expr {$lastd + 0.16}] [expr {$yd + 0.2}]
    pin $row $gate [dict get $xr g] $yg metal2
    pin $row $source [dict get $xr s] $ys metal2
    pin $row $body [dict get $xr b] $yb metal2
    pin $row $drain [dict get $xr d] $yd metal2

    # one well for the group
    if {$type eq "pfet"} {
        paint nwell $left [expr {$yc - $hw - 1.1}] $right [expr {$yc + $hw + 1.1}]
    }
    if {$isolated} {
        set ring [expr {$l / 2.0 + 0.8}]
        set x1 [expr {$left + $pitch / 2.0 - $ring - 1.6}]
        set x2 [expr {$right - $pitch / 2.0 + $ring + 1.6}]
        deepwell $row $x1 [expr {$yc - $hw - 2.6}] $x2 [expr {$yc + $hw + 2.6}] $yc

        # deep n-well to unrelated n-well is 4.5 um
        return [expr {$x2 + 5.0}]
    }
    return [expr {$right + 0.3}]
}

proc lay::isolated {name} {
    variable substrate
    lassign [device $name] nodes model
    return [expr {[string match "*nfet*" $model] && [lindex $nodes 3] ne $substrate}]
}

# Deep n-well over the box, with the kit's n-well ring contacted on its left side at height y.
proc lay::deepwell {row x1 y1 x2 y2 y} {
    variable wellnet
    set x1 [expr {round($x1 / 0.01) * 0.01}]
    set x2 [expr {round($x2 / 0.01) * 0.01}]
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    sky130::deep_nwell_draw
    set xring [expr {$x1 - 0.03}]
    paint metal1 [expr {$xring - 0.17}] [expr {$y - 0.4}] [expr {$xring + 0.17}] [expr {$y + 0.4}]
    foreach dy {-0.25 0.25} {
        square mcon $xring [expr {$y + $dy}] 0.085
    }
    pin $row $wellnet $xring $y metal1
}

# RESISTOR ROW
# A row of vertical res_high_po segments joined head to head into one string, with a shorted dummy
# segment at each end tied to the guard ring. The pitch and head offsets are those of the kit's
# res_high_po cells, whose heads of every width cover the same height. Returns the right edge.
proc lay::resrow {row names x0 yc dummynet} {
    set count [expr {[llength $names] + 2}]
    lassign [device [lindex $names 0]] nodes model params
    set l [dict get $params l]
    # one kit string draws every segment at one length, so a segment of another size is refused
    # here rather than drawn at the wrong one (lay::resunits takes units of their own lengths)
    foreach name $names {
        lassign [device $name] nodes2 model2 params2
        if {$model2 ne $model || [dict get $params2 l] != $l} { error "$name differs from its string" }
    }
    set w [reswidth $model]
    set def [cell $model w $w l $l nx $count viagl 100 viagr 100]

    # rounded, because pins on the 5 nm half grid round to either side of a float error
    set pitch [expr {round(($w + 0.48) * 1000) / 1000.0}]

    # Narrow segments put the end pins 1.2 um from the first join pin, so they move outwards.
    set shift [expr {$pitch < 2.0 ? 0.2 : 0.0}]
    set half [expr {$count * $pitch / 2.0 + 0.325}]
    set xc [expr {$x0 + $half}]
    place $def $xc $yc
    set hl [expr {$l / 2.0}]
    set headlow [expr {$hl - 0.025}]
    set headhigh [expr {$hl + 2.02}]
    set yhead [expr {($headlow + $headhigh) / 2.0}]

    # column centres
    set xs {}
    for {set i 0} {$i < $count} {incr i} {
        lappend xs [expr {$xc + ($i - ($count - 1) / 2.0) * $pitch}]
    }

    # dummies, shorted and tied to the ring
    foreach i [list 0 [expr {$count - 1}]] side {-1 1} {
        set x [lindex $xs $i]
        paint metal1 [expr {$x - 0.5}] [expr {$yc - $yhead}] [expr {$x + 0.5}] [expr {$yc + $yhead}]
        set xring [expr {$xc + $side * $half}]
        foreach sy {1 -1} {
            paint metal1 $x [expr {$yc + $sy * ($headlow + 0.3)}] $xring [expr {$yc + $sy * ($headhigh - 0.3)}]
        }
        pin $row $dummynet $x [expr {$yc + $yhead}] metal1
    }

    # string, the shared node of two neighbours decides which heads are joined
    set ends {}
    for {set i 0} {$i < [llength $names]} {incr i} {
        lassign [device [lindex $names $i]] nodes
        lappend ends [lrange $nodes 0 1]
    }
    set side 1
    for {set i 0} {$i < [llength $names] - 1} {incr i} {
        set a [lindex $ends $i]
        set b [lindex $ends [expr {$i + 1}]]
        set shared ""
        foreach n $a { if {[lsearch -exact $b $n] >= 0} { set shared $n } }
        if {$shared eq ""} { error "[lindex $names $i] and its neighbour share no node" }
        if {$i == 0} {
            set outer [lindex $a [expr {1 - [lsearch -exact $a $shared]}]]
            pin $row $outer [expr {[lindex $xs 1] - $shift}] [expr {$yc + $yhead}] metal1
            set side -1
        }
        set x1 [lindex $xs [expr {$i + 1}]]
        set x2 [lindex $xs [expr {$i + 2}]]
        set y [expr {$yc + $side * $yhead}]
        paint metal1 $x1 [expr {$y - 0.8}] $x2 [expr {$y + 0.8}]
        if {![internal $shared]} {
            pin $row $shared [expr {($x1 + $x2) / 2.0}] $y metal1
        }
        set last $b
        set lastshared $shared
        set side [expr {-$side}]
    }
    set outer [lindex $last [expr {1 - [lsearch -exact $last $lastshared]}]]
    if {$side != 1} { error "the string of $row does not end on a top head" }
    pin $row $outer [expr {[lindex $xs end-1] + $shift}] [expr {$yc + $yhead}] metal1
    return [expr {$xc + $half}]
}

# Body width of a res_high_po model from its name (res_high_po_0p69 is 0.69 um).
proc lay::reswidth {model} {
    return [string map {p .} [lindex [split $model _] end]]
}

# RESISTOR UNITS
# Separate res_high_po segments, each a kit cell of its own with the guard rings of neighbours laid
# on each other, between two dummies tied to the ring. Units may differ in length, each centred on
# the row's line, and a dummy takes the length of the unit beside it. The first node leaves the
# top head left of the centre line and the second the bottom head right of it, so the two risers
# of a segment pass each other. A sensitive node takes the head nearer the channel. Returns the
# right edge.
proc lay::resunits {row names x0 yc dummynet} {
    variable riseup
    lassign [device [lindex $names 0]] nodes model params
    set w [reswidth $model]
    set ring [expr {($w + 0.48) / 2.0 + 0.325}]
    set pitch [expr {2.0 * $ring}]
    set units [concat - $names -]
    set x [expr {$x0 + 0.5 + $ring + 0.21}]
    for {set i 0} {$i < [llength $units]} {incr i} {
        set name [lindex $units $i]
        set own [expr {$name ne "-" ? $name : [lindex $names [expr {$i == 0 ? 0 : "end"}]]}]
        lassign [device $own] nodes model2 params2
        if {$model2 ne $model} { error "$name differs in model from its row" }
        set l [dict get $params2 l]
        set hl [expr {$l / 2.0}]
        set headlow [expr {$hl - 0.025}]
        set headhigh [expr {$hl + 2.02}]
        set yhead [expr {($headlow + $headhigh) / 2.0}]
        place [cell $model w $w l $l nx 1 viagl 100 viagr 100] $x $yc
        if {$name eq "-"} {
            set side [expr {$i == 0 ? -1 : 1}]
            foreach sy {1 -1} {
                paint metal1 [expr {$x - 0.25}] [expr {$yc + $sy * ($headlow + 0.3)}] \
                    [expr {$x + $side * $ring}] [expr {$yc + $sy * ($headhigh - 0.3)}]
            }
            pin $row $dummynet $x [expr {$yc + $yhead}] metal1
        } else {
            lassign $nodes near far
            if {[sensitive $far] && ![sensitive $near]} { lassign $nodes far near }
            if {$riseup} { lassign [list $near $far] top bottom } else { lassign [list $far $near] top bottom }
            pin $row $top [expr {$x - 0.4}] [expr {$yc + $yhead}] metal1
            pin $row $bottom [expr {$x + 0.4}] [expr {$yc - $yhead}] metal1
        }
        set x [expr {$x + $pitch}]
    }
    return [expr {$x - $pitch + $ring + 0.21 + 0.5}]
}

# MATCHED TRANSISTORS
# Units of several devices of one size in the order of a pattern (device names, - for a dummy),
# one kit cell a unit with the guard rings of neighbours laid on each other. Every unit keeps its
# own source and drain contacts, because neighbours belong to different devices. Source and drain
# leave on metal3 from via stacks on their contacts to metal2 straps, sources and gates above the
# units, bodies and drains below, one strap a net. Dummies tie gate, source and drain to the first
# body strap. Returns the right edge.
proc lay::ccgroup {row pattern x0 yc} {
    set names {}
    foreach name $pattern {
        if {$name ne "-" && [lsearch -exact $names $name] < 0} { lappend names $name }
    }
    lassign [device [lindex $names 0]] nodes model params
    set nf [expr {[dict exists $params nf] ? [dict get $params nf] : 1}]
    set w [expr {[dict get $params w] / double($nf)}]
    set l [dict get $params l]
    foreach name $names {
        lassign [device $name] nodes2 model2 params2
        set nf2 [expr {[dict exists $params2 nf] ? [dict get $params2 nf] : 1}]
        if {$model2 ne $model || [dict get $params2 w] / double($nf2) != $w || [dict get $params2 l] != $l} {
            error "$name differs in size from [lindex $names 0]"
        }
        if {[llength [lsearch -all -exact $pattern $name]] != [dict get $params2 m] * $nf2} {
            error "$name has [dict get $params2 m] times $nf2 units, the pattern another count"
        }
    }
    if {[string match "*pfet*" $model]} {
        set padtop 0.205
        set ringbottom 0.945
    } else {
        set padtop 0.16
        set ringbottom 0.9
    }
    set def [cell $model w $w l $l nf 1 guard 1 viagb 100]
    set hw [expr {$w / 2.0}]
    set pitch [expr {$l + 1.43}]
    set contact [expr {$l / 2.0 + 0.145}]

    # straps
    set above {}
    set below {}
    foreach role {source gate} index {2 1} {
        foreach name $names {
            set net [lindex [lindex [device $name] 0] $index]
            if {[lsearch -exact $above [list $role $net]] < 0} { lappend above [list $role $net] }
        }
    }
    foreach role {body drain} index {3 0} {
        foreach name $names {
            set net [lindex [lindex [device $name] 0] $index]
            if {[lsearch -exact $below [list $role $net]] < 0} { lappend below [list $role $net] }
        }
    }
    set straps {}
    set i 0
    foreach strap $above {
        lappend straps [concat $strap [expr {$yc + $hw + 1.5 + 0.8 * $i}]]
        incr i
    }
    set i 0
    foreach strap $below {
        lappend straps [concat $strap [expr {$yc - $hw - 1.5 - 0.8 * $i}]]
        incr i
    }
    set yb [expr {$yc - $hw - 1.5}]
    set left [expr {$x0 + 1.1 + [llength $straps] * 1.0}]

    # units
    set cx [expr {$left + $pitch / 2.0}]
    foreach name $pattern {
        place $def $cx $yc
        set xs [expr {$cx - $contact}]
        set xd [expr {$cx + $contact}]

        # body down
        paint metal1 [expr {$cx - 0.16}] [expr {$yc - $hw - $ringbottom}] [expr {$cx + 0.16}] $yb
        via1 $cx $yb

        if {$name eq "-"} {
            paint metal1 [expr {$cx - 0.145}] [expr {$yc - $hw - $padtop}] [expr {$cx + 0.145}] [expr {$yc - $hw - $ringbottom}]
            foreach x [list $xs $xd] {
                stack $x $yc -1 $yb
            }
        } else {
            lassign [lindex [device $name] 0] drain gate source body
            set yg [strapy $straps gate $gate]
            paint metal1 [expr {$cx - 0.145}] [expr {$yc + $hw + $padtop}] [expr {$cx + 0.145}] $yg
            via1 $cx $yg
            paint metal1 [expr {$cx - 0.145}] [expr {$yc - $hw - $padtop}] [expr {$cx + 0.145}] [expr {$yc - $hw - $padtop - 0.35}]
            if {[strapy $straps body $body] != $yb} { error "$name has its body on another strap than the dummies" }
            stack $xs $yc 1 [strapy $straps source $source]
            stack $xd $yc -1 [strapy $straps drain $drain]
        }
        set last $cx
        set cx [expr {$cx + $pitch}]
    }

    # The ring bars under neighbouring units stop 0.05 um apart, so one bar runs under the group.
    set first [expr {$left + $pitch / 2.0}]
    paint metal1 $first [expr {$yc - $hw - $ringbottom}] $last [expr {$yc - $hw - $ringbottom + 0.23}]

    # straps to their risers in the margin on the left
    set i 0
    foreach strap $straps {
        lassign $strap role net y
        set xr [expr {$x0 + 0.4 + $i * 1.0}]
        paint metal2 $xr [expr {$y - 0.2}] [expr {$last + $contact + 0.2}] [expr {$y + 0.2}]
        pin $row $net $xr $y metal2
        incr i
    }
    if {[string match "*pfet*" $model]} {
        paint nwell $left [expr {$yc - $hw - 1.1}] [expr {$last + $pitch / 2.0}] [expr {$yc + $hw + 1.1}]
    }
    return [expr {$last + $pitch / 2.0 + 0.3}]
}

proc lay::strapy {straps role net} {
    foreach strap $straps {
        if {[lindex $strap 0] eq $role && [lindex $strap 1] eq $net} { return [lindex $strap 2] }
    }
    error "no $role strap for $net"
}

# Via stack from a contact bar at height y to a strap at ystrap, metal3 leaving up (1) or down (-1).
proc lay::stack {x y direction ystrap} {
    set y1 [expr {$y - $direction * 0.3}]
    set y2 [expr {$y + $direction * 0.3}]
    via1 $x $y1
    paint metal2 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    via2 $x $y2
    paint metal3 [expr {$x - 0.2}] $y2 [expr {$x + 0.2}] $ystrap
    via2 $x $ystrap
}

# Strap count above and below a matched group.
proc lay::ccstraps {pattern} {
    set above {}
    set below {}
    foreach name $pattern {
        if {$name eq "-"} continue
        lassign [device $name] nodes
        lassign $nodes drain gate source body
        foreach key [list "s $source" "g $gate"] { if {[lsearch -exact $above $key] < 0} { lappend above $key } }
        foreach key [list "b $body" "d $drain"] { if {[lsearch -exact $below $key] < 0} { lappend below $key } }
    }
    return [list [llength $above] [llength $below]]
}

# MIM CAPACITOR
# The top plate leaves on metal4 to the left of the metal3 bottom plate. Returns the right edge.
proc lay::mim {row name x0 yc} {
    lassign [device $name] nodes model params
    lassign $nodes top bottom
    set w [dict get $params w]
    set l [dict get $params l]
    set def [cell $model w $w l $l]
    set xc [expr {$x0 + 3.0 + $w / 2.0 + 1.5}]
    place $def $xc $yc
    set hx [expr {$w / 2.0 + 0.93}]
    set hy [expr {$l / 2.0 + 0.2}]
    set xpad [expr {$xc - $hx - 1.5}]
    variable keepout
    lappend keepout [list [expr {$xpad - 0.2}] [expr {$yc - $hy}] [expr {$xc + $hx}] [expr {$yc + $hy}]]
    paint metal4 $xpad [expr {$yc - 0.3}] [expr {$xc - $w / 2.0}] [expr {$yc + 0.3}]
    via3 $xpad $yc
    pin $row $top $xpad $yc metal3
    variable riseup
    pin $row $bottom $xc [expr {$riseup ? $yc + $hy : $yc - $hy}] metal3
    return [expr {$xc + $hx + 0.5}]
}

# Half the height of a row entry (res, fet or mim), from its centre line. A MIM capacitor keeps
# 1.6 um to the row edge, because risers in the channel must stay 1.34 um from it (capm.11).
proc lay::height {kind name} {
    if {$kind eq "cc"} {
        lassign [device [lsearch -inline -not -exact $name -]] nodes model params
        set nf [expr {[dict exists $params nf] ? [dict get $params nf] : 1}]
        lassign [ccstraps $name] above below
        return [expr {[dict get $params w] / $nf / 2.0 + 1.0 + 0.8 * max($above, $below)}]
    }
    lassign [device $name] nodes model params
    set nf [expr {[dict exists $params nf] ? [dict get $params nf] : 1}]
    switch $kind {
        res - units { return [expr {[dict get $params l] / 2.0 + 3.05}] }
        fet { return [expr {[dict get $params w] / $nf / 2.0 + ([isolated $name] ? 3.5 : 2.6)}] }
        mim { return [expr {[dict get $params l] / 2.0 + 1.6}] }
    }
    error "unknown row entry $kind"
}

# ROW
# Draws the entries of a row ({res names}, {units names}, {fet names ...}, {cc patterns ...},
# {mim names ...}) left to right from x = 0. An entry {under name} moves the next one right to the
# left edge of the entry that holds device name in an earlier row, so that the parts of one
# instance stack in a column. Every entry lies against the side of the row that faces its channel,
# so that a short entry in a tall row keeps its risers short. Returns the names drawn and the top
# edge.
proc lay::row {index row ybottom dummynet} {
    variable placed
    set half 0.0
    foreach {kind names} $row {
        if {$kind eq "under"} continue
        foreach name $names {
            set half [expr {max($half, [height $kind $name])}]
        }
    }
    set x 0.0
    set drawn {}
    foreach {kind names} $row {
        if {$kind eq "under"} {
            if {![info exists placed($names)]} { error "$names is not placed in an earlier row" }
            set x [expr {max($x, $placed($names))}]
            continue
        }
        foreach name [concat {*}$names] {
            if {$name ne "-"} { set placed($name) $x }
        }
        switch $kind {
            res {
                set yc [entryy $kind $names $ybottom $half]
                set x [expr {[resrow $index $names $x $yc $dummynet] + 3.0}]
                lappend drawn {*}$names
            }
            units {
                set yc [entryy $kind $names $ybottom $half]
                set x [expr {[resunits $index $names $x $yc $dummynet] + 3.0}]
                lappend drawn {*}$names
            }
            fet {
                foreach name $names {
                    set yc [entryy $kind [list $name] $ybottom $half]
                    set x [expr {[fetgroup $index $name $x $yc] + 2.0}]
                    lappend drawn $name
                }
            }
            cc {
                foreach pattern $names {
                    set yc [entryy $kind [list $pattern] $ybottom $half]
                    set x [expr {[ccgroup $index $pattern $x $yc] + 2.0}]
                    foreach name $pattern {
                        if {$name ne "-" && [lsearch -exact $drawn $name] < 0} { lappend drawn $name }
                    }
                }
            }
            mim {
                foreach name $names {
                    set yc [entryy $kind [list $name] $ybottom $half]
                    set x [expr {[mim $index $name $x $yc] + 2.0}]
                    lappend drawn $name
                }
            }
            default { error "unknown row entry $kind" }
        }
    }
    return [list $drawn [expr {$ybottom + 2.0 * $half}]]
}

# Centre line of an entry in a row of half height half.
proc lay::entryy {kind names ybottom half} {
    variable riseup
    set own 0.0
    foreach name $names { set own [expr {max($own, [height $kind $name])}] }
    if {$riseup} { return [expr {$ybottom + 2.0 * $half - $own}] }
    return [expr {$ybottom + $own}]
}

# Nodes inside a resistor string, joined head to head and never brought out.
proc lay::internal {net} {
    return [expr {[string match "*segment*" $net] || [string match "dummy\[0-9\]*" $net]}]
}

# The nets that a row brings to its channel, from the netlist.
proc lay::rownets {row dummynet} {
    set nets {}
    variable wellnet
    foreach {kind names} $row {
        if {$kind eq "under"} continue
        if {$kind eq "cc"} { set names [lsearch -all -inline -not -exact [concat {*}$names] -] }
        foreach name $names {
            lassign [device $name] nodes
            switch $kind {
                res - units { set nodes [concat [lrange $nodes 0 1] $dummynet] }
                mim { set nodes [lrange $nodes 0 1] }
                fet { if {[isolated $name]} { lappend nodes $wellnet } }
            }
            foreach net $nodes {
                if {![internal $net] && [lsearch -exact $nets $net] < 0} { lappend nets $net }
            }
        }
    }
    return $nets
}

# A track sits in the middle of its slot, so the gap between two sensitive tracks is 0.9 um and
# between a sensitive track and another 0.6 um. The height holds every order of the tracks.
proc lay::slot {net} {
    variable wideslot
    if {[sensitive $net]} { return $wideslot }
    return 0.7
}

proc lay::sensitive {net} {
    variable sensitive
    return [matches $sensitive $net]
}

proc lay::matches {patterns net} {
    foreach pattern $patterns {
        if {[string match $pattern $net]} { return 1 }
    }
    return 0
}

# Nets of bottomtracks in the order of its patterns, the others in alphabetical order, then those of
# toptracks in the order of its patterns.
proc lay::laneorder {nets} {
    variable toptracks
    variable bottomtracks
    set sorted [lsort -dictionary $nets]
    set order {}
    foreach pattern $bottomtracks {
        foreach net $sorted {
            if {[string match $pattern $net] && [lsearch -exact $order $net] < 0} { lappend order $net }
        }
    }
    foreach net $sorted {
        if {![matches $toptracks $net] && [lsearch -exact $order $net] < 0} { lappend order $net }
    }
    foreach pattern $toptracks {
        foreach net $sorted {
            if {[string match $pattern $net] && [lsearch -exact $order $net] < 0} { lappend order $net }
        }
    }
    return $order
}

proc lay::channelheight {nets} {
    set height 0.3
    foreach net $nets { set height [expr {$height + [slot $net]}] }
    return $height
}

# Track order in a channel. A riser from below and one from above at the same place must not
# meet, so the net coming from below takes the lower track. The order is otherwise alphabetical.
proc lay::trackorder {rows ybase nets} {
    variable pins
    set below {}
    set above {}
    foreach p $pins {
        lassign $p r net x yp
        if {[lsearch -exact $rows $r] < 0} continue
        if {$yp < $ybase} { lappend below [list $net $x] } else { lappend above [list $net $x] }
    }
    foreach net $nets { set before($net) {} }
    foreach b $below {
        lassign $b low xb
        foreach a $above {
            lassign $a high xa
            if {$low ne $high && abs($xa - $xb) < 0.75 && [lsearch -exact $before($high) $low] < 0} {
                lappend before($high) $low
            }
        }
    }
    set order {}
    set left $nets
    while {[llength $left] > 0} {
        set next ""
        foreach net $left {
            set ready 1
            foreach low $before($net) {
                if {[lsearch -exact $order $low] < 0} { set ready 0; break }
            }
            if {$ready} { set next $net; break }
        }
        if {$next eq ""} { error "risers of rows $rows cross in a cycle among $left" }
        lappend order $next
        set left [lsearch -all -inline -not -exact $left $next]
    }
    return $order
}

# RISERS AND CHANNEL
# A channel of metal2 tracks, one for each net, serves the row below it and the row above it.
# Every pin of those rows reaches its net's track on a metal3 riser.
proc lay::channel {rows ybase nets} {
    variable pins
    variable risers
    variable tracks
    variable packed
    variable bussed
    set nets [trackorder $rows $ybase [laneorder $nets]]

    # pin extent of every net
    foreach net $nets {
        set xmin($net) 1e9
        set xmax($net) -1e9
    }
    foreach p $pins {
        lassign $p r n x
        if {[lsearch -exact $rows $r] < 0} continue
        if {![info exists xmin($n)]} { error "net $n of row $r has no track" }
        set xmin($n) [expr {min($xmin($n), $x)}]
        set xmax($n) [expr {max($xmax($n), $x)}]
    }

    # lanes, shared by packed nets of one role in different instances (A0P and A1P) that keep
    # packgap apart, so that jumpers stretch them alike
    variable packgap
    set lanes {}
    foreach net $nets {
        if {$xmin($net) > $xmax($net)} { error "net $net has no pin in rows $rows" }
        set found -1
        if {[matches $packed $net]} {
            for {set i 0} {$i < [llength $lanes]} {incr i} {
                set free 1
                foreach other [lindex $lanes $i] {
                    if {[packkey $other] ne [packkey $net] || ($xmin($net) < $xmax($other) + $packgap && $xmax($net) > $xmin($other) - $packgap)} {
                        set free 0
                        break
                    }
                }
                if {$free} { set found $i; break }
            }
        }
        if {$found < 0} {
            lappend lanes [list $net]
        } else {
            lset lanes $found [concat [lindex $lanes $found] [list $net]]
        }
    }

    set y [expr {$ybase + 0.5}]
    set below 0.0
    set height 0.3
    set first 1
    foreach lane $lanes {
        set slot 0.0
        foreach net $lane { set slot [expr {max($slot, [slot $net])}] }
        if {$first} {
            set y [expr {$y - $slot / 2.0}]
            set first 0
        }
        set y [expr {$y + ($below + $slot) / 2.0}]
        set below $slot
        set height [expr {$height + $slot}]
        foreach net $lane {
            foreach p $pins {
                lassign $p r n x yp layer
                if {[lsearch -exact $rows $r] < 0 || $n ne $net} continue

                # metal1 pins put via2 0.6 um beside via1, towards the track
                set ypin $yp
                if {$layer eq "metal1"} { set yp [expr {$yp + ($y > $yp ? 0.6 : -0.6)}] }
                if {$layer ne "metal3"} { via2 $x $yp }
                set ymid [expr {($yp + $y) / 2.0}]
                set reach [expr {max(abs($y - $yp) / 2.0, 0.35)}]
                paint metal3 [expr {$x - 0.2}] [expr {$ymid - $reach}] [expr {$x + 0.2}] [expr {$ymid + $reach}]
                via2 $x $y
                lappend risers [list $net $x [expr {min($ymid - $reach, $y - 0.2)}] [expr {max($ymid + $reach, $y + 0.2)}]]
                if {$layer eq "metal1"} {
                    paint metal2 [expr {$x - 0.2}] $ypin [expr {$x + 0.2}] $yp
                    via1 $x $ypin
                }
            }
            if {[matches $bussed $net]} {
                foreach stub [stubs $rows $net] {
                    lappend tracks($net) [concat $y $stub [list $rows]]
                }
            } else {
                lappend tracks($net) [list $y $xmin($net) $xmax($net) $rows]
            }
        }
    }
    return $height
}

# Pin extents of a bussed net in the rows of a channel, split wherever two pins lie more than
# stubgap apart.
proc lay::stubs {rows net} {
    variable pins
    variable stubgap
    set xs {}
    foreach p $pins {
        lassign $p r n x
        if {$n eq $net && [lsearch -exact $rows $r] >= 0} { lappend xs $x }
    }
    set xs [lsort -real $xs]
    set stubs {}
    set first [lindex $xs 0]
    set last $first
    foreach x [lrange $xs 1 end] {
        if {$x - $last > $stubgap} {
            lappend stubs [list $first $last]
            set first $x
        }
        set last $x
    }
    lappend stubs [list $first $last]
    return $stubs
}

proc lay::packkey {net} {
    return [regsub -all {m?[0-9]+} $net "#"]
}

# Tracks that share a lane must stay apart after jumpers and matching have stretched them.
proc lay::lanecheck {} {
    variable tracks
    set all {}
    foreach net [array names tracks] {
        foreach t $tracks($net) {
            lassign $t y x1 x2
            lappend all [list $net $y $x1 $x2]
        }
    }
    foreach a $all {
        lassign $a net y x1 x2
        foreach b $all {
            lassign $b other yb b1 b2
            if {$other eq $net || abs($y - $yb) > 0.005} continue
            if {$x1 < $b2 + 1.0 && $x2 > $b1 - 1.0} { error "tracks of $net ($x1 to $x2) and $other ($b1 to $b2) meet at y = $y" }
        }
    }
}

# JUMPERS AND LABELS
# A net in several channels joins each track to the next one up on a metal4 jumper, with via2
# and via3 at both tracks. The jumper goes inside the overlap of the two tracks, or between them
# when they do not overlap, and both tracks are stretched to reach it. Its metal3 pads keep clear
# of the risers of other nets, its metal4 of other jumpers and of the MIM capacitors. Ports and
# probed nets are labelled on their lowest track.
proc lay::join {labelled} {
    variable tracks
    variable ports
    variable nearjumpers
    variable edgejumpers
    variable edgex
    set jumpers [drops]
    foreach net [lsort -dictionary [array names tracks]] {
        if {[bussed $net]} continue
        set sorted [lsort -real -index 0 $tracks($net)]
        for {set i 0} {$i < [llength $sorted] - 1} {incr i} {
            lassign [lindex $sorted $i] ylow a1 a2 arows
            lassign [lindex $sorted [expr {$i + 1}]] yhigh b1 b2 brows
            set lo [expr {max($a1, $b1)}]
            set hi [expr {min($a2, $b2)}]

            # A jumper at the near end of the upper track stretches the lower one instead, which keeps
            # a net off the tracks of a channel that it barely uses.
            if {[matches $edgejumpers $net]} {
                set x [jumperx $net $edgex $edgex $ylow $yhigh $jumpers]
            } elseif {$lo > $hi && [matches $nearjumpers $net]} {
                set near [expr {$b1 > $a2 ? $b1 : $b2}]
                set x [jumperx $net $near $near $ylow $yhigh $jumpers]
            } else {
                set x [jumperx $net [expr {min($lo, $hi)}] [expr {max($lo, $hi)}] $ylow $yhigh $jumpers]
            }
            lappend jumpers [list $net $x $ylow $yhigh]
            lset sorted $i [list $ylow [expr {min($a1, $x)}] [expr {max($a2, $x)}] $arows]
            lset sorted [expr {$i + 1}] [list $yhigh [expr {min($b1, $x)}] [expr {max($b2, $x)}] $brows]
        }
        set tracks($net) $sorted
    }
    match
    lanecheck

    # The metal3 pads are widened to the minimum area.
    foreach jumper $jumpers {
        lassign $jumper net x ylow yhigh pads
        if {[llength $jumper] < 5} { set pads [list $ylow $yhigh] }
        foreach y $pads {
            via2 $x $y
            via3 $x $y
            paint metal3 [expr {$x - 0.31}] [expr {$y - 0.2}] [expr {$x + 0.31}] [expr {$y + 0.2}]
        }
        paint metal4 [expr {$x - 0.2}] [expr {$ylow - 0.2}] [expr {$x + 0.2}] [expr {$yhigh + 0.2}]
    }
    busmetal $jumpers

    foreach net [lsort -dictionary [array names tracks]] {
        foreach t $tracks($net) {
            lassign $t y x1 x2
            paint metal2 [expr {$x1 - 0.2}] [expr {$y - 0.2}] [expr {$x2 + 0.2}] [expr {$y + 0.2}]
        }
        set port [lsearch -exact $ports $net]
        if {$port < 0 && [lsearch -exact $labelled $net] < 0} continue
        lassign [lindex $tracks($net) 0] y x1
        box values [u [expr {$x1 - 0.2}]] [u [expr {$y - 0.2}]] [u [expr {$x1 + 0.2}]] [u [expr {$y + 0.2}]]
        label $net c metal2
        if {$port >= 0} { port make [expr {$port + 1}] }
    }
}

proc lay::bussed {net} {
    variable bussed
    return [matches $bussed $net]
}

# BUSES
# Every stub of a bussed net rises or falls to the net's metal5 bus on a metal4 drop, with via2 and
# via3 at the stub and via4 at the bus. Drops keep droppitch from the drops of other nets, so the
# two nets of a pair do not run side by side. Returns the drops as jumpers {net x ylow yhigh pads}.
proc lay::drops {} {
    variable tracks
    variable buses
    variable droppitch
    set drops {}
    foreach net [lsort -dictionary [array names tracks]] {
        if {![bussed $net]} continue
        if {![info exists buses($net)]} { error "bussed net $net has no bus" }
        set ybus $buses($net)
        set stretched {}
        foreach t [lsort -real -index 1 $tracks($net)] {
            lassign $t y x1 x2 rows
            set ylow [expr {min($y, $ybus)}]
            set yhigh [expr {max($y, $ybus)}]
            set x [jumperx $net $x1 $x2 $ylow $yhigh $drops [list $y] $droppitch]
            lappend drops [list $net $x $ylow $yhigh [list $y]]
            lappend stretched [list $y [expr {min($x1, $x)}] [expr {max($x2, $x)}] $rows]
        }
        set tracks($net) $stretched
    }
    return $drops
}

# The metal5 bus of every bussed net runs between its outermost drops.
proc lay::busmetal {jumpers} {
    variable buses
    foreach net [array names buses] {
        set xs {}
        foreach jumper $jumpers {
            lassign $jumper other x
            if {$other eq $net && [llength $jumper] == 5} { lappend xs $x }
        }
        if {[llength $xs] == 0} { error "bus of $net has no drop" }
        set y $buses($net)
        foreach x $xs { via4 $x $y }
        paint metal5 [expr {[tcl::mathfunc::min {*}$xs] - 0.8}] [expr {$y - 0.8}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.8}] [expr {$y + 0.8}]
    }
}

# The tracks of a matched group in one channel take the extent of all of them, so that the nets
# run the same length beside the same neighbours.
proc lay::match {} {
    variable tracks
    variable matched
    foreach group $matched {
        set extent [dict create]
        foreach net $group {
            if {![info exists tracks($net)]} { error "matched net $net has no track" }
            foreach t $tracks($net) {
                lassign $t y x1 x2 rows
                if {[dict exists $extent $rows]} {
                    lassign [dict get $extent $rows] lo hi
                    dict set extent $rows [list [expr {min($lo, $x1)}] [expr {max($hi, $x2)}]]
                } else {
                    dict set extent $rows [list $x1 $x2]
                }
            }
        }
        foreach net $group {
            set stretched {}
            foreach t $tracks($net) {
                lassign $t y x1 x2 rows
                if {[dict exists $extent $rows]} { lassign [dict get $extent $rows] x1 x2 }
                lappend stretched [list $y $x1 $x2 $rows]
            }
            set tracks($net) $stretched
        }
    }
}

# A free place for a jumper of net between the tracks at ylow and yhigh, first inside x1 to x2 and
# then ever further out. Positions are on the 10 nm grid of the via centres.
proc lay::jumperx {net x1 x2 ylow yhigh jumpers {pads ""} {pitch ""}} {
    set first [expr {round($x1 / 0.01)}]
    set last [expr {round($x2 / 0.01)}]
    set candidates {}
    for {set k $first} {$k <= $last} {incr k 10} { lappend candidates $k }
    for {set step 10} {$step <= 20000} {incr step 10} {
        lappend candidates [expr {$first - $step}] [expr {$last + $step}]
    }
    foreach k $candidates {
        set x [expr {$k * 0.01}]
        if {[jumperfree $net $x $ylow $yhigh $jumpers $pads $pitch]} { return $x }
    }
    error "no place for a jumper of $net between y = $ylow and $yhigh"
}

proc lay::jumperfree {net x ylow yhigh jumpers {pads ""} {pitch ""}} {
    variable jumperpitch
    variable droppitch
    variable risers
    variable keepout
    if {$pads eq ""} { set pads [list $ylow $yhigh] }

    # pads 0.62 um wide against risers 0.4 um wide, at the 0.3 um metal3 spacing
    foreach riser $risers {
        lassign $riser other xr y1 y2
        if {abs($x - $xr) >= 0.85 || ($other eq $net && abs($x - $xr) < 0.005)} continue
        foreach y $pads {
            if {$y1 < $y + 0.55 && $y2 > $y - 0.55} { return 0 }
        }
    }

    # metal4 kept off the risers of quiet nets along the whole jumper
    variable quiet
    foreach riser $risers {
        lassign $riser other xr y1 y2
        if {$other ne $net && [matches $quiet $other] && abs($x - $xr) < 3.0 && $y1 < $yhigh && $y2 > $ylow} { return 0 }
    }

    # metal4 against other jumpers, of this net too unless on the same line, and drops of other
    # nets further
    foreach jumper $jumpers {
        lassign $jumper other xj y1 y2
        set least [expr {$pitch ne "" && $other ne $net ? $pitch : $jumperpitch}]
        if {[llength $jumper] == 5 && $other ne $net} { set least [expr {max($least, $droppitch)}] }
        if {abs($x - $xj) >= $least || ($other eq $net && abs($x - $xj) < 0.005)} continue
        if {$y1 - 0.75 < $yhigh && $y2 + 0.75 > $ylow} { return 0 }
    }

    foreach box $keepout {
        lassign $box bx1 by1 bx2 by2
        if {$x + 1.2 > $bx1 && $x - 1.2 < $bx2 && $yhigh + 1.2 > $by1 && $ylow - 1.2 < $by2} { return 0 }
    }
    return 1
}

# OUTPUT
# Writes the cell's .mag files and GDS in the current folder and prints its size.
proc lay::write {cell devices} {
    select top cell
    lassign [box values] x1 y1 x2 y2
    writeall force
    gds write $cell.gds
    puts [format "%s: %d devices, %.1f um x %.1f um" $cell $devices \
        [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]]
}

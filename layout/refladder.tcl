set root [pwd]
source [file join $root layout lib.tcl]

# FLOORPLAN
# Bottom to top: the N and P ladders side by side, the dummy ladder, the followers and loop capacitors, the
# current sources, the loop mirrors, then the trim. Each trim end takes its two largest bits in a row of their
# own, and its mid-code return sits in the last rows. Rows list device names of spice/refladder.spice.
set rows {
    {res {xrnunder xrn0 xrn1 xrn2 xrn3 xrn4 xrn5 xrn6 xrn7 xrn8 xrn9 xrn10 xrn11 xrn12 xrn13 xrn14 xrn15 xrn16 xrn17 xrnover}
     res {xrpunder xrp0 xrp1 xrp2 xrp3 xrp4 xrp5 xrp6 xrp7 xrp8 xrp9 xrp10 xrp11 xrp12 xrp13 xrp14 xrp15 xrp16 xrp17 xrpover}}
    {res {xrd0 xrd1 xrd2 xrd3 xrd4 xrd5 xrd6 xrd7 xrd8 xrd9 xrd10 xrd11 xrd12 xrd13 xrd14 xrd15 xrd16 xrd17
          xrd18 xrd19 xrd20 xrd21 xrd22 xrd23 xrd24 xrd25 xrd26 xrd27 xrd28 xrd29 xrd30 xrd31 xrd32 xrd33 xrd34 xrd35}}
    {fet {xfptop xfpbottom xfntop xfnbottom xfdtop xfdbottom} mim {xcdtop xcdbottom}}
    {fet {xiptop xipbottom xintop xinbottom xidtop xidbottom}}
    {fet {xlpsource xlnsource xlooptop xlpsink xlnsink xloopbottom xsdtop xsdbottom xfixntop xfixntoppart}}
    {fet {xtptop4 xtptop3 xtptop2}}
    {fet {xtpbottom4 xtpbottom3 xtpbottom2}}
    {fet {xtptop1 xtptop0 xsptop0 xsptop1 xsptop2 xsptop3 xsptop4 xtrimp0 xtrimp1 xtrimp2 xtrimp3 xtrimp4
          xspbottom0 xspbottom1 xspbottom2 xspbottom3 xspbottom4 xtpbottom0 xtpbottom1
          xsnbottom0 xsnbottom1 xsnbottom2 xsnbottom3 xsnbottom4}}
    {fet {xtntop4 xtntop3}}
    {fet {xtnbottom4 xtnbottom3}}
    {fet {xtntop2 xtntop1 xtntop0 xsntop0 xsntop1 xsntop2 xsntop3 xsntop4 xtrimn0 xtrimn1 xtrimn2 xtrimn3 xtrimn4}}
    {fet {xfixptop xfixptoppart xtnbottom0 xtnbottom1 xtnbottom2}}
    {fet {xfixpbottom xfixpbottompart}}
    {fet {xfixnbottom xfixnbottompart}}
}
set probed {ptop pbottom ntop nbottom}

proc draw {root rows probed} {
    lay::read_spice [file join $root spice refladder.spice] refladder
    file mkdir [file join $root build layout]
    cd [file join $root build layout]

    # Drawing starts from an empty cell, because load would read an earlier refladder.mag from here.
    foreach stale [glob -nocomplain *.mag refladder.gds] { file delete $stale }
    load refladder -force
    catch {cellname delete (UNNAMED)}
    snap internal
    box values 0 0 0 0

    # ROWS
    # Rows go in pairs around a shared channel, the lower row rising and the upper one falling.
    set drawn {}
    set ybottom 0.0
    for {set index 0} {$index < [llength $rows]} {incr index 2} {
        set lower [lindex $rows $index]
        set upper [lindex $rows [expr {$index + 1}]]
        set lay::riseup 1
        lassign [lay::row $index $lower $ybottom VSS] names ytop
        lappend drawn {*}$names
        set ybase [expr {$ytop + 0.2}]
        set nets [lay::rownets $lower VSS]
        foreach net [lay::rownets $upper VSS] {
            if {[lsearch -exact $nets $net] < 0} { lappend nets $net }
        }
        set ybottom [expr {$ybase + [lay::channelheight $nets] + 0.2}]
        if {$upper ne ""} {
            set lay::riseup 0
            lassign [lay::row [expr {$index + 1}] $upper $ybottom VSS] names ytop
            lappend drawn {*}$names
            set ybottom [expr {$ytop + 1.5}]
        }
        lay::channel [list $index [expr {$index + 1}]] $ybase $nets
    }

    # COMPLETENESS
    foreach name [array names lay::netlist] {
        if {[lsearch -exact $drawn $name] < 0} { error "$name is not placed" }
    }
    if {[llength $drawn] != [array size lay::netlist]} { error "a device is placed twice" }

    # JUMPERS AND LABELS
    lay::join $probed

    lay::write refladder [llength $drawn]
}

# Magic goes on after a script error, so the error is turned into an exit code for make.
if {[catch {draw $root $rows $probed}]} {
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt

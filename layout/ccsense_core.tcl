# ccsense_core layout, run in batch by `make layout`

set output build/layout/ccsense_core.gds

# device rows: diffusion top (um), gate channel above, source/drain channel below
set rows {
    cascode      55.3 upper_above  upper_below
    sink         55.3 upper_above  upper_below
    pair         31.4 middle_above middle_below
    compensation 31.4 middle_above middle_below
    pullup       31.4 pullup_above pullup_below
    bank         16.0 lower_above  lower_below
}

# m2 lanes of each channel, nearest the devices first
set channels {
    upper_above   {{VCP Q ENB NB START}}
    upper_below   {{R1 S5 S4 S6 VSS} {E KICK Z VCP} {Q K}}
    middle_above  {{KICK} {ENB} {E}}
    middle_below  {{VDD X VSS} {Y} {C} {E} {D2} {KICK} {A}}
    pullup_above  {{ENI} {K} {A}}
    pullup_below  {{VDD} {D2 S4 S6 S5 K VCP R1 KICK} {A VSS}}
    lower_above   {{R1 D2}}
    lower_below   {{VDD} {S4} {S6} {S5} {K} {Q} {R1}}
}

# wells and substrate groups, each closed by a tap ring on its net
set wells {
    r1_well      nwell R1
    s5_well      nwell S5
    s4_well      nwell S4
    s6_well      nwell S6
    sink         sub   VSS
    pair         deep  X
    compensation sub   VSS
    pullup       nwell VDD
    aid          sub   VSS
    bank         nwell VDD
}

# name device w l row x well drain gate source
set devices {
    MP11A pfet_01v8_lvt 16  1   cascode      1.5   r1_well      VCP  VCP  R1
    MP11B pfet_01v8_lvt 16  1   cascode      3.7   r1_well      VCP  VCP  R1
    MP11C pfet_01v8_lvt 16  1   cascode      5.9   r1_well      VCP  VCP  R1
    MP11D pfet_01v8_lvt 16  1   cascode      8.1   r1_well      VCP  VCP  R1
    MP5C  pfet_01v8_lvt 16  1   cascode      12.7  s5_well      E    VCP  S5
    MP4CA pfet_01v8_lvt 16  1   cascode      17.3  s4_well      KICK VCP  S4
    MP4CB pfet_01v8_lvt 16  1   cascode      19.5  s4_well      KICK VCP  S4
    MP4CC pfet_01v8_lvt 16  1   cascode      21.7  s4_well      KICK VCP  S4
    MP4CD pfet_01v8_lvt 16  1   cascode      23.9  s4_well      KICK VCP  S4
    MP6CA pfet_01v8_lvt 16  1   cascode      28.5  s6_well      Z    VCP  S6
    MP6CB pfet_01v8_lvt 16  1   cascode      30.7  s6_well      Z    VCP  S6
    MP6CC pfet_01v8_lvt 16  1   cascode      32.9  s6_well      Z    VCP  S6
    MP6CD pfet_01v8_lvt 16  1   cascode      35.1  s6_well      Z    VCP  S6

    MN14A nfet_01v8     16  1   sink         39.3  sink         VCP  Q    VSS
    MN13  nfet_01v8     16  1   sink         41.5  sink         Q    Q    VSS
    MN14B nfet_01v8     16  1   sink         43.7  sink         VCP  Q    VSS
    MN14C nfet_01v8     16  1   sink         45.9  sink         VCP  Q    VSS
    MN35  nfet_01v8     0.5 1   sink         48.1  sink         VCP  START Q
    MN22  nfet_01v8     0.5 0.5 sink         50.3  sink         Q    ENB  VSS
    MN15  nfet_01v8     0.5 16  sink         60.0  sink         VCP  NB   VSS
    MN17  nfet_01v8     1   16  sink         77.4  sink         K    NB   VSS

    XD0   nfet_01v8     7.5 1.5 pair         3.14  pair         X    X    X
    MN9   nfet_01v8     7.5 1.5 pair         6.04  pair         E    KICK C
    MN1A  nfet_01v8     7.5 1.5 pair         8.94  pair         KICK KICK Y
    MN2A  nfet_01v8     7.5 1.5 pair         11.84 pair         D2   KICK X
    MN2B  nfet_01v8     7.5 1.5 pair         14.74 pair         D2   KICK X
    MN1B  nfet_01v8     7.5 1.5 pair         17.64 pair         KICK KICK Y
    MN1C  nfet_01v8     7.5 1.5 pair         20.54 pair         KICK KICK Y
    MN2C  nfet_01v8     7.5 1.5 pair         23.44 pair         D2   KICK X
    MN2D  nfet_01v8     7.5 1.5 pair         26.34 pair         D2   KICK X
    MN1D  nfet_01v8     7.5 1.5 pair         29.24 pair         KICK KICK Y
    XD1   nfet_01v8     7.5 1.5 pair         32.14 pair         X    X    X

    MN8A  nfet_01v8     4   1   compensation 38.4  compensation Y    E    VSS
    MN8B  nfet_01v8     4   1   compensation 40.6  compensation Y    E    VSS
    MN7   nfet_01v8     4   1   compensation 42.8  compensation C    E    VSS
    MN8C  nfet_01v8     4   1   compensation 45.0  compensation Y    E    VSS
    MN8D  nfet_01v8     4   1   compensation 47.2  compensation Y    E    VSS
    MN20  nfet_01v8     0.5 0.5 compensation 50.0  compensation KICK ENB  VSS
    MN21  nfet_01v8     0.5 0.5 compensation 51.6  compensation E    ENB  VSS
    MN33  nfet_01v8     0.5 0.5 compensation 53.2  compensation A    ENB  VSS
    MN30  nfet_01v8_lvt 6   0.5 compensation 55.0  compensation A    KICK Y
    MN34  nfet_01v8     0.5 8   compensation 60.4  compensation E    E    C

    MP23  pfet_01v8     0.5 0.5 pullup       70.0  pullup       D2   ENI  VDD
    MP27  pfet_01v8     0.5 0.5 pullup       71.6  pullup       S4   ENI  VDD
    MP29  pfet_01v8     0.5 0.5 pullup       73.2  pullup       S6   ENI  VDD
    MP28  pfet_01v8     0.5 0.5 pullup       74.8  pullup       S5   ENI  VDD
    MP26  pfet_01v8     0.5 0.5 pullup       76.4  pullup       K    ENI  VDD
    MP24  pfet_01v8     0.5 0.5 pullup       78.0  pullup       VCP  ENI  VDD
    MP25  pfet_01v8     0.5 0.5 pullup       79.6  pullup       R1   ENI  VDD
    MP18  pfet_01v8     1   2   pullup       82.3  pullup       K    K    VDD
    MP19  pfet_01v8     2   2   pullup       85.7  pullup       KICK K    VDD
    MP31  pfet_01v8     1   2   pullup       89.1  pullup       A    K    VDD
    MN32  nfet_01v8_lvt 1   0.5 pullup       95.4  aid          VDD  A    KICK

    PD0   pfet_01v8_lvt 10  1.6 bank         1.7   bank         VDD  VDD  VDD
    MP10A pfet_01v8_lvt 10  1.6 bank         4.7   bank         R1   R1   VDD
    MP10B pfet_01v8_lvt 10  1.6 bank         7.7   bank         R1   R1   VDD
    MP10C pfet_01v8_lvt 10  1.6 bank         10.7  bank         R1   R1   VDD
    MP10D pfet_01v8_lvt 10  1.6 bank         13.7  bank         R1   R1   VDD
    MP16  pfet_01v8_lvt 5   1.6 bank         16.7  bank         K    D2   VDD
    MP5   pfet_01v8_lvt 10  1.6 bank         19.7  bank         S5   D2   VDD
    MP4A  pfet_01v8_lvt 10  1.6 bank         22.7  bank         S4   D2   VDD
    MP6A  pfet_01v8_lvt 10  1.6 bank         25.7  bank         S6   D2   VDD
    MP3A  pfet_01v8_lvt 10  1.6 bank         28.7  bank         D2   D2   VDD
    MP3B  pfet_01v8_lvt 10  1.6 bank         31.7  bank         D2   D2   VDD
    MP6B  pfet_01v8_lvt 10  1.6 bank         34.7  bank         S6   D2   VDD
    MP4B  pfet_01v8_lvt 10  1.6 bank         37.7  bank         S4   D2   VDD
    MP4C  pfet_01v8_lvt 10  1.6 bank         40.7  bank         S4   D2   VDD
    MP6C  pfet_01v8_lvt 10  1.6 bank         43.7  bank         S6   D2   VDD
    MP3C  pfet_01v8_lvt 10  1.6 bank         46.7  bank         D2   D2   VDD
    MP3D  pfet_01v8_lvt 10  1.6 bank         49.7  bank         D2   D2   VDD
    MP6D  pfet_01v8_lvt 10  1.6 bank         52.7  bank         S6   D2   VDD
    MP4D  pfet_01v8_lvt 10  1.6 bank         55.7  bank         S4   D2   VDD
    MP12  pfet_01v8_lvt 10  1.6 bank         58.7  bank         Q    D2   VDD
    PD1   pfet_01v8_lvt 10  1.6 bank         61.7  bank         VDD  VDD  VDD
}

# m3 straps: net, x, channels joined
set straps {
    D2   20.0  {middle_below lower_above}
    D2   69.2  {pullup_below lower_above}
    KICK 18.0  {upper_below middle_above middle_below}
    KICK 84.15 {pullup_below middle_below}
    E    14.0  {upper_below middle_below}
    E    46.0  {middle_above middle_below}
    VCP  37.2  {upper_above upper_below}
    VCP  77.2  {pullup_below upper_below}
    R1   -2.4  {upper_below lower_above lower_below}
    R1   78.8  {pullup_below lower_below}
    S5   11.9  {upper_below lower_below}
    S5   74.0  {pullup_below lower_below}
    S4   23.2  {upper_below lower_below}
    S4   70.8  {pullup_below lower_below}
    S6   30.0  {upper_below lower_below}
    S6   72.4  {pullup_below lower_below}
    K    75.6  {upper_below pullup_above pullup_below lower_below}
    Q    44.8  {upper_above upper_below lower_below}
    VSS  49.2  {upper_below middle_below}
    ENB  50.8  {upper_above middle_above}
    VDD  -0.6  {middle_below lower_below}
    A    92.5  {pullup_above pullup_below middle_below}
    VSS  96.5  {pullup_below middle_below}
    VDD  87.3  {pullup_below lower_below}
}

# ports in the schematic's order, each labelled on its lane in one channel
set ports {
    VDD  lower_below
    VSS  upper_below
    Y    middle_below
    X    middle_below
    Z    upper_below
    NB   upper_above
    ENI  pullup_above
    ENB  middle_above
    KICK middle_above
    START upper_above
}

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

proc via {kind size x y} {
    set half [expr {$size / 2.0}]
    box values [um [expr {$x - $half}]] [um [expr {$y - $half}]] \
        [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    sky130::${kind}_draw
}

# the generator centres its bounding box, not the gate, so the gate is found in each cell
proc device_cell {device w l} {
    set parameters [dict merge [sky130::sky130_fd_pr__${device}_defaults] \
        [list w $w l $l nf 1 guard 0 topc 1 botc 0]]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$parameters]
    load $cell
    box values -100um -100um 100um 100um
    select clear
    select area nfet,nfetlvt,pfet,pfetlvt
    lassign [select bbox] x0 y0 x1 y1
    select clear
    return [list $cell [magic::i2u [expr {($x0 + $x1) / 2}]] [magic::i2u [expr {($y0 + $y1) / 2}]]]
}

proc lane {channel net} {
    global channels
    set found {}
    set index 0
    foreach nets [dict get $channels $channel] {
        if {$net in $nets} {lappend found $index}
        incr index
    }
    if {[llength $found] > 1} {error "$net has two lanes in $channel"}
    return [lindex $found 0]
}

proc lane_y {channel index} {
    global lane_origin
    lassign [dict get $lane_origin $channel] y step
    return [expr {$y + $step * $index}]
}

# joins a point of a net to its lane with an m1 stripe and a via
proc drop {channel net x y} {
    global segments
    set index [lane $channel $net]
    if {$index eq ""} {return 0}
    set lane_y [lane_y $channel $index]
    rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $lane_y
    via via1 0.26 $x $lane_y
    dict lappend segments [list $channel $index $net] $x
    return 1
}

# joins a tap ring, near its lower left corner, to the lane of its net
proc ring_tap {channel net x y} {
    box values [um [expr {$x - 0.085}]] [um [expr {$y + 0.3}]] [um [expr {$x + 0.085}]] [um [expr {$y + 2.3}]]
    sky130::mcon_draw vert
    if {![drop $channel $net $x [expr {$y + 0.3}]]} {error "ring of $net has no lane in $channel"}
}

proc build {} {
    global rows channels wells devices straps ports output segments lane_origin

    drc off
    load ccsense_core -silent

    # device cells
    set cells {}
    foreach {name device w l row x well drain gate source} $devices {
        if {![dict exists $cells "$device $w $l"]} {
            dict set cells "$device $w $l" [device_cell $device $w $l]
        }
    }
    load ccsense_core

    # channel lanes clear of the tallest device in their rows
    set lane_origin {}
    foreach {row top gate_channel sd_channel} $rows {
        set height 0
        foreach {name device w l r x well drain gate source} $devices {
            if {$r eq $row} {set height [expr {max($height, $w)}]}
        }
        set gate_y [expr {$top + 1.0}]
        set sd_y [expr {$top - $height - 0.9}]
        if {[dict exists $lane_origin $gate_channel]} {
            set gate_y [expr {max($gate_y, [lindex [dict get $lane_origin $gate_channel] 0])}]
            set sd_y [expr {min($sd_y, [lindex [dict get $lane_origin $sd_channel] 0])}]
        }
        dict set lane_origin $gate_channel [list $gate_y 0.6]
        dict set lane_origin $sd_channel [list $sd_y -0.6]
        dict set row_top $row $top
        dict set row_gate $row $gate_channel
        dict set row_sd $row $sd_channel
    }

    # devices with their stripes and gate risers
    set segments {}
    set extent {}
    foreach {name device w l row x well drain gate source} $devices {
        set top [dict get $row_top $row]
        set gate_channel [dict get $row_gate $row]
        set sd_channel [dict get $row_sd $row]
        set bottom [expr {$top - $w}]

        lassign [dict get $cells "$device $w $l"] cell gate_x gate_y
        getcell $cell child 0 0 parent [um [expr {$x - $gate_x}]] [um [expr {$top - $w / 2.0 - $gate_y}]]
        identify $name
        set reach [expr {$l / 2.0 + 0.29}]
        dict lappend extent $well [list [expr {$x - $reach}] $bottom [expr {$x + $reach}] $top]
        dict set well_row $well $row

        # gate contact above, drain on the left, source on the right; a terminal on the
        # gate's net is strapped to the gate contact and rides on the gate's lane
        set pad_y [expr {$top + ([string index $device 0] eq "n" ? 0.275 : 0.32)}]
        set riser [expr {[lane $gate_channel $gate] ne ""}]
        if {$riser} {drop $gate_channel $gate $x $pad_y}
        foreach net [list $drain $source] side {-1 1} {
            set stripe_x [expr {$x + $side * ($l / 2.0 + 0.145)}]
            if {$net eq $gate} {
                rect m1 [expr {$stripe_x + $side * 0.115}] [expr {$top - 0.3}] \
                    [expr {$x + $side * ($l / 2.0 - 0.25)}] [expr {$pad_y + 0.115}]
                if {$riser} continue
            }
            if {![drop $sd_channel $net $stripe_x $bottom] && $net ne $gate} {
                error "$name: $net has no lane in $sd_channel"
            }
        }
        if {!$riser && $gate ni [list $drain $source]} {
            error "$name: gate $gate has no lane in $gate_channel"
        }
    }

    # wells and tap rings around their members
    foreach {well kind net} $wells {
        lassign [lindex [dict get $extent $well] 0] x0 y0 x1 y1
        foreach member [dict get $extent $well] {
            lassign $member a b c d
            set x0 [expr {min($x0, $a)}]
            set y0 [expr {min($y0, $b)}]
            set x1 [expr {max($x1, $c)}]
            set y1 [expr {max($y1, $d)}]
        }
        # the ring passes 0.9 um above the diffusion to clear the gate contacts
        set sd_channel [dict get $row_sd [dict get $well_row $well]]
        set ring [list [expr {$x0 - 0.6}] [expr {$y0 - 0.6}] [expr {$x1 + 0.6}] [expr {$y1 + 0.9}]]
        box values {*}[lmap value $ring {um $value}]
        switch $kind {
            nwell {sky130::nwell_draw}
            sub {sky130::subconn_guard_draw}
            deep {
                # p-tap ring inside; the deep n-well reaches 1.5 um past it, so its n-well
                # ring (1.03 um inside the deep n-well) stays clear of the p-tap ring
                sky130::subconn_guard_draw
                lassign $ring rx0 ry0 rx1 ry1
                set outer [list [expr {$rx0 - 1.5}] [expr {$ry0 - 1.5}] [expr {$rx1 + 1.5}] [expr {$ry1 + 1.5}]]
                box values {*}[lmap value $outer {um $value}]
                sky130::deep_nwell_draw
                ring_tap $sd_channel VDD [expr {[lindex $outer 0] - 0.03}] [expr {[lindex $outer 1] - 0.03}]
            }
        }
        ring_tap $sd_channel $net [lindex $ring 0] [lindex $ring 1]
    }

    # straps reach into their lanes
    foreach {net x joined} $straps {
        foreach channel $joined {
            set index [lane $channel $net]
            if {$index eq ""} {error "strap $net at $x: no lane in $channel"}
            dict lappend segments [list $channel $index $net] $x
        }
    }

    # lanes, kept apart by the m2 space
    set spans {}
    dict for {key xs} $segments {
        lassign $key channel index net
        set y [lane_y $channel $index]
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.19}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.19}]
        foreach other $spans {
            lassign $other other_net ox0 oy ox1
            if {$other_net ne $net && abs($oy - $y) < 0.52 && $x0 < $ox1 + 0.14 && $ox0 < $x1 + 0.14} {
                error "lane of $net in $channel meets $other_net at y $y"
            }
        }
        lappend spans [list $net $x0 $y $x1]
        rect m2 $x0 [expr {$y - 0.19}] $x1 [expr {$y + 0.19}]
        dict set span_of $channel $net [list $x0 $y $x1]
    }

    # straps, kept apart by the m3 space
    set placed {}
    foreach {net x joined} $straps {
        set ys [lmap channel $joined {lane_y $channel [lane $channel $net]}]
        set y0 [tcl::mathfunc::min {*}$ys]
        set y1 [tcl::mathfunc::max {*}$ys]
        foreach other $placed {
            lassign $other other_net ox oy0 oy1
            if {$other_net ne $net && abs($ox - $x) < 0.7 && $y0 < $oy1 + 0.3 && $oy0 < $y1 + 0.3} {
                error "strap of $net at $x meets $other_net at $ox"
            }
        }
        lappend placed [list $net $x $y0 $y1]
        rect m3 [expr {$x - 0.2}] [expr {$y0 - 0.19}] [expr {$x + 0.2}] [expr {$y1 + 0.19}]
        foreach y $ys {via via2 0.28 $x $y}
    }

    # port labels
    set index 0
    foreach {net channel} $ports {
        lassign [dict get $span_of $channel $net] x0 y x1
        box values [um $x0] [um [expr {$y - 0.19}]] [um [expr {$x0 + 0.38}]] [um [expr {$y + 0.19}]]
        label $net c metal2
        port make [incr index]
    }

    file mkdir [file dirname $output]
    file delete -force $output
    gds write $output
    if {![file exists $output]} {error "no GDS written"}
}

if {[catch build message]} {
    puts stderr "ccsense_core.tcl: $message"
    exit 1
}
exit 0

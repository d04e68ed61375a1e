source [file join [file dirname [info script]] draw.tcl]

proc repeat {count items} {
    set out {}
    for {set k 0} {$k < $count} {incr k} {
        lappend out {*}$items
    }
    return $out
}

proc ota1 {} {
    start_cell ota1

    # FIRST-STAGE SOURCES AND REFRESH FOLLOWER
    set y1 19.6
    set folin [mos folin pfet_01v8 10 1 6 -14.395 $y1]
    set tb [mos tailbias pfet_01v8 4 1 13 0 $y1]
    set folout [mos folout pfet_01v8 10 1 6 14.395 $y1]
    set folin_strips [concat vdd [repeat 3 {fd vdd}]]
    set folout_strips [concat vdd [repeat 3 {vbpref vdd}]]
    set tb_strips [concat ib vdd [repeat 6 {tail vdd}]]
    rect nwell -19.1 [dict get $folin well_bottom] 19.1 [dict get $folin well_top]

    # INPUT PAIR
    # Units of two fingers around a shared drain, mirrored about the centre so that both devices, and the
    # neutralising devices nested in the outer units, share one centroid. A dummy closes each end.
    set y2 8.5
    set a {{inp inp} {d1}}
    set a_neu {{inp inn inn inp} {d1 d1 d1}}
    set b {{inn inn} {d2}}
    set b_neu {{inn inp inp inn} {d2 d2 d2}}
    set half [list $b_neu $a $b $a_neu $b $a]
    set units [concat $half [lreverse $half]]
    set pair_gates tail
    set pair_strips {tail tail}
    foreach unit $units {
        lappend pair_gates {*}[lindex $unit 0]
        lappend pair_strips {*}[lindex $unit 1] tail
    }
    lappend pair_gates tail
    lappend pair_strips tail
    set pair [mos pair pfet_01v8 5 0.5 [llength $pair_gates] 0 $y2]

    # FIRST-STAGE SHORT AND ZERO RESISTORS
    # The zero devices sit beside the pair, each on its own side, with the source toward the Miller cap.
    set zero1 [mos zero1 nfet_01v8_lvt 2 0.5 1 -16.3 9.6]
    set zero2 [mos zero2 nfet_01v8_lvt 2 0.5 1 16.3 7.4]
    # The short has its gate contact below only, so both drain strips can rise past the channel to their vias.
    set dshort [mos dshort nfet_01v8 0.42 0.15 1 -19.05 7.3 topc 0]

    # FIRST-STAGE LOADS, SENSE AND SECOND-STAGE DRIVERS
    # Loads interdigitated with the sense pair and the mirror gate between the driver arrays; a dummy closes
    # each outer end.
    set y3 0
    set drv1_strips [concat vss vss [repeat 9 {outp vss}]]
    set drv2_strips [concat [repeat 9 {vss outn}] vss vss]
    set drv1 [mos drv1 nfet_01v8 5 0.5 19 -13.595 $y3]
    set drv2 [mos drv2 nfet_01v8 5 0.5 19 13.595 $y3]
    set drv1_gates [concat vss [repeat 18 d1]]
    set drv2_gates [concat [repeat 18 d2] vss]
    set core_strips {d1 vss vsense vss d2 vss vg vss d1 vss d2}
    set core_gates {vg d1 d2 vg vg vg vg vg vg vg}
    set core [mos core nfet_01v8 5 0.5 10 0 $y3]

    # SECOND-STAGE SOURCES AND FIRST-STAGE COMMON-MODE MIRROR
    set y4 -7.5
    set src_strips [concat vdd [repeat 18 {outp vdd}] {vg vdd vsense vdd vsense vdd vg vdd} [repeat 18 {outn vdd}]]
    set src_gates [concat [repeat 36 cmc] [repeat 8 vsense] [repeat 36 cmc]]
    set src [mos src pfet_01v8 5 0.5 80 0 $y4]

    # REFRESH MIRROR AND BLEEDS
    set y5 -17.6
    set folmir [mos folmir nfet_01v8 6 4 4 -9.65 $y5]
    set bleed [mos bleed nfet_01v8 10 4 4 9.65 $y5]
    set fol_strips {vss fd vss vbpref vss}

    # MILLER CAPS
    # Mirror images, with the bottom-plate strip outward so the top plate faces its zero device.
    foreach {name x0 flip} {miller1 -37.5 1 miller2 21.64 0} {
        set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
        dict set p w 14
        dict set p l 14
        box ${x0}um 4.8um ${x0}um 4.8um
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$p
        if {$flip} {
            select cell $name
            sideways
            select clear
        }
    }

    # WIRING, SOURCES AND REFRESH FOLLOWER
    set vdd1 [expr {$y1 - 1.5}]
    set mid1 [expr {$y1 + 1.5}]
    track $vdd1 [concat [strips_to $folin $folin_strips vdd $vdd1] [ring_to $folin $vdd1] \
        [strips_to $tb $tb_strips vdd $vdd1] [ring_to $tb $vdd1] \
        [strips_to $folout $folout_strips vdd $vdd1] [ring_to $folout $vdd1] 19.3]
    track $mid1 [strips_to $folin $folin_strips fd $mid1]
    track $mid1 [concat [strips_to $tb $tb_strips tail $mid1] -5 5]
    track $mid1 [strips_to $folout $folout_strips vbpref $mid1]
    set ib_x [lindex [dict get $tb strips] 0]
    via13 $ib_x $y1
    set bar [gate_bar $tb [repeat 13 ib] ib top]
    set ib_bar [lindex $bar 0]
    via13 -7.74 $ib_bar
    hwire metal3 $ib_bar $ib_x -7.74 0.34
    set cmc_bar [lindex [gate_bar $folin [repeat 6 cmc] cmc top] 0]
    set vbpref_bar [lindex [gate_bar $folout [repeat 6 vbpref] vbpref top] 0]

    # WIRING, INPUT PAIR
    set d1_2 [expr {$y2 + 1.5}]
    set d2_2 [expr {$y2 - 1.5}]
    track $y2 [concat [strips_to $pair $pair_strips tail $y2] [ring_to $pair $y2]]
    track $d1_2 [concat [strips_to $pair $pair_strips d1 $d1_2] -19.27]
    track $d2_2 [concat [strips_to $pair $pair_strips d2 $d2_2] -18.83 16.695]
    set inp_bar [lindex [gate_bar $pair $pair_gates inp top] 0]
    set inn_bar [lindex [gate_bar $pair $pair_gates inn bottom] 0]
    tie_to_ring $pair 0 top
    tie_to_ring $pair [expr {[llength $pair_gates] - 1}] top
    foreach x {-5 5} {
        riser $x $y2 $mid1
    }

    # WIRING, SHORT AND ZERO DEVICES
    via1 [lindex [dict get $zero1 strips] 1] $d1_2
    via1 [lindex [dict get $zero2 strips] 0] $d2_2
    set d2_x [lindex [dict get $dshort strips] 1]
    vwire metal1 $d2_x 7.3 7.86 0.26
    via1 $d2_x 7.7
    vwire metal2 $d2_x $d2_2 7.915 0.37
    set d1_x [lindex [dict get $dshort strips] 0]
    vwire metal1 $d1_x 7.3 8.53 0.32
    via13 $d1_x 8.4
    riser $d1_x 8.4 $d1_2
    set bar [lindex [gate_bar $zero1 vdd vdd top] 0]
    via13 -16.3 $bar
    riser -16.3 $bar $vdd1
    set bar [lindex [gate_bar $zero2 vdd vdd top] 0]
    via13 16.3 $bar
    riser 16.3 $bar $vdd1
    set ps_bar [lindex [gate_bar $dshort ps ps bottom] 0]
    via13 -19.05 $ps_bar
    foreach device [list $zero1 $zero2 $dshort] x {-17.265 17.265 -19.84} y {8.1 6.0 6.5} {
        via13 $x $y
        riser $x $y -2.1
    }
    # Each zero device's source to its Miller cap's top plate
    foreach x {-16.695 16.695} y {9.0 7.9} edge {-18.0 18.0} plate {-22.5 22.5} {
        via13 $x $y
        hwire metal3 $y $x $edge 0.34
        via3 $edge $y
        hwire metal4 $y $edge $plate 0.5
    }

    # WIRING, LOADS AND DRIVERS
    set outs3 [expr {$y3 + 2.1}]
    set d1_3 [expr {$y3 + 0.3}]
    set d2_3 [expr {$y3 - 0.3}]
    set vsense3 [expr {$y3 - 0.9}]
    set vg3 [expr {$y3 - 1.5}]
    set vss3 [expr {$y3 - 2.1}]
    track $outs3 [concat [strips_to $drv1 $drv1_strips outp $outs3] -22.2 -12]
    track $outs3 [concat [strips_to $drv2 $drv2_strips outn $outs3] 22.2 12]
    track $vss3 [concat [strips_to $drv1 $drv1_strips vss $vss3] [ring_to $drv1 $vss3] \
        [strips_to $core $core_strips vss $vss3] [ring_to $core $vss3] \
        [strips_to $drv2 $drv2_strips vss $vss3] [ring_to $drv2 $vss3]]
    track $d1_3 [concat [strips_to $core $core_strips d1 $d1_3] -8.0]
    track $d2_3 [concat [strips_to $core $core_strips d2 $d2_3] -1.975 8.0]
    track $vsense3 [concat [strips_to $core $core_strips vsense $vsense3] -1.2]
    track $vg3 [concat [strips_to $core $core_strips vg $vg3] 0.4]
    tie_to_ring $drv1 0 top
    tie_to_ring $drv2 18 top
    set bar [lindex [gate_bar $drv1 $drv1_gates d1 top] 0]
    via13 -8.0 $bar
    riser -8.0 $d1_3 $bar
    set bar [lindex [gate_bar $drv2 $drv2_gates d2 top] 0]
    via13 8.0 $bar
    riser 8.0 $d2_3 $bar
    set vg_bar [lindex [gate_bar $core $core_gates vg top] 0]
    set s1_bar [lindex [gate_bar $core $core_gates d1 bottom] 0]
    set s2_bar [lindex [gate_bar $core $core_gates d2 bottom] 0]
    set s1_x [lindex [dict get $core fingers] 1]
    set s2_x [lindex [dict get $core fingers] 2]
    via13 $s1_x $s1_bar
    riser $s1_x $s1_bar $d1_3
    riser $s1_x $d1_3 $d1_2
    via13 $s2_x $s2_bar
    riser $s2_x $s2_bar $d2_3
    riser $s2_x $d2_3 $d2_2
    # Miller caps' bottom plates to the driver outputs
    foreach x {-22.2 22.2} {
        via2 $x $outs3
        vwire metal3 $x $outs3 5.2
    }

    # WIRING, SECOND-STAGE SOURCES
    set outs4 [expr {$y4 + 1.5}]
    set vg4 [expr {$y4 + 0.5}]
    set vsense4 [expr {$y4 - 0.5}]
    set vdd4 [expr {$y4 - 1.5}]
    track $outs4 [strips_to $src $src_strips outp $outs4]
    track $outs4 [strips_to $src $src_strips outn $outs4]
    track $vg4 [concat [strips_to $src $src_strips vg $vg4] 0.4 3.5]
    track $vsense4 [concat [strips_to $src $src_strips vsense $vsense4] -1.2]
    track $vdd4 [concat [strips_to $src $src_strips vdd $vdd4] [ring_to $src $vdd4]]
    set bar [gate_bar $src $src_gates cmc top]
    set cmc4 [lindex $bar 0]
    hwire metal2 $cmc4 [lindex $bar 1] [lindex $bar 2]
    foreach x {-30 -13.3 30} {
        via1 $x $cmc4 h
    }
    set vsense_bar [lindex [gate_bar $src $src_gates vsense bottom] 0]
    via13 -1.2 $vsense_bar
    riser -1.2 $vsense3 $vsense4
    riser -1.2 $vsense4 $vsense_bar
    via13 0.4 $vg_bar
    riser 0.4 $vg_bar $vg3
    riser 0.4 $vg3 $vg4
    riser -12 $outs3 $outs4
    riser 12 $outs3 $outs4

    # WIRING, REFRESH MIRROR AND BLEEDS
    set fd5 [expr {$y5 + 1.5}]
    set vss5 [expr {$y5 - 1.5}]
    track $fd5 [concat [strips_to $folmir $fol_strips fd $fd5] [strips_to $bleed $fol_strips fd $fd5] -14.9]
    track $y5 [concat [strips_to $folmir $fol_strips vbpref $y5] [strips_to $bleed $fol_strips vbpref $y5] 14.9]
    track $vss5 [concat [strips_to $folmir $fol_strips vss $vss5] [ring_to $folmir $vss5] \
        [strips_to $bleed $fol_strips vss $vss5] [ring_to $bleed $vss5]]
    set fd_bar [lindex [gate_bar $folmir {fd fd fd fd} fd top] 0]
    via13 -14.9 $fd_bar
    riser -14.9 $fd5 $fd_bar
    riser -14.9 $fd_bar $mid1
    set bar [lindex [gate_bar $bleed {vg vg vg vg} vg top] 0]
    via13 3.5 $bar
    riser 3.5 $bar $vg4

    # PINS
    set top 27.0
    set bottom -25.0
    via13 -1.0 $inp_bar
    vwire metal3 -1.0 $inp_bar $top
    pin inp metal3 -1.17 [expr {$top - 0.5}] -0.83 $top
    via13 1.0 $inn_bar
    vwire metal3 1.0 $inn_bar $top
    pin inn metal3 0.83 [expr {$top - 0.5}] 1.17 $top
    vwire metal3 $ib_x $y1 $top
    pin ib metal3 [expr {$ib_x - 0.17}] [expr {$top - 0.5}] [expr {$ib_x + 0.17}] $top
    via13 -13.3 $cmc_bar
    via2 -13.3 $cmc4
    vwire metal3 -13.3 $cmc_bar $bottom
    foreach {name x from} [list ps -19.05 $ps_bar vss -18.0 $vss3 outp -22.0 $outs4 outn 22.0 $outs4 \
            vbpref 14.9 $vbpref_bar vdd 19.3 $vdd1 cmc -13.3 $cmc4] {
        if {$name ne "ps" && $name ne "cmc"} {
            via2 $x $from
        }
        vwire metal3 $x $from $bottom
        pin $name metal3 [expr {$x - 0.17}] $bottom [expr {$x + 0.17}] [expr {$bottom + 0.5}]
    }
    via2 -18.0 $vss5
    via13 14.9 $vbpref_bar
    via2 14.9 $mid1
    via2 14.9 $y5
    via2 19.3 $vdd4
}

ota1
finish_cell ota1

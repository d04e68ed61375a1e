# Drawing procedures shared by the stage-1 block scripts. Coordinates are in um.

# GRID
proc ongrid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    set left [ongrid [expr {min($x1, $x2)}]]
    set right [ongrid [expr {max($x1, $x2)}]]
    set bottom [ongrid [expr {min($y1, $y2)}]]
    set top [ongrid [expr {max($y1, $y2)}]]
    box ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.34}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# VIAS
# The metal1 patch runs along a strip (v) or along a bar (h)
proc via1 {x y {along v}} {
    if {$along eq "v"} {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.15}] [expr {$x + 0.185}] [expr {$y + 0.15}]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.17}] [expr {$x + 0.2}] [expr {$y + 0.17}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Metal1 up to metal3 in one stack
proc via13 {x y} {
    via1 $x $y h
    via2 $x $y
}

# Metal3 riser from a metal2 track (or a via13) at y1 to another at y2
proc riser {x y1 y2} {
    via2 $x $y1
    via2 $x $y2
    vwire metal3 $x $y1 $y2
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# DEVICES
# A generated device with its own guard ring, placed by its centre. The ring carries metal1 on its left and right
# sides. The returned dictionary gives the source and drain strips, the gate contacts and the ring.
proc mos {name device w l nf cx cy args} {
    set p [sky130::sky130_fd_pr__${device}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p viagl 100
    dict set p viagr 100
    foreach {key value} $args {
        dict set p $key $value
    }
    set pitch [expr {$l + 0.29}]
    set rx [expr {$nf * $pitch / 2.0 + 0.57}]
    if {[string match pfet* $device]} {
        set ry [expr {$w / 2.0 + 0.83}]
        set pad [expr {$w / 2.0 + 0.32}]
    } else {
        set ry [expr {$w / 2.0 + 0.785}]
        set pad [expr {$w / 2.0 + 0.275}]
    }
    set x0 [ongrid [expr {$cx - $rx}]]
    set y0 [ongrid [expr {$cy - $ry}]]
    box ${x0}um ${y0}um ${x0}um ${y0}um
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$p
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$cx + ($k - $nf / 2.0) * $pitch}]
    }
    set fingers {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend fingers [expr {$cx + ($k + 0.5 - $nf / 2.0) * $pitch}]
    }
    return [dict create cx $cx cy $cy w $w l $l nf $nf pitch $pitch strips $strips fingers $fingers \
        top [expr {$cy + $pad}] bottom [expr {$cy - $pad}] left [expr {$cx - $rx}] right [expr {$cx + $rx}] \
        ring [expr {$ry - 0.085}] well_top [expr {$cy + $ry + 0.265}] well_bottom [expr {$cy - $ry - 0.265}]]
}

# A MIM cap whose m3 plate has its lower left corner at x0 y0. Its bottom plate reaches metal4 in a strip
# on the right, or on the left when flipped.
proc mim {name w l x0 y0 flip} {
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $w
    dict set p l $l
    box ${x0}um ${y0}um ${x0}um ${y0}um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$p
    if {$flip} {
        select cell $name
        sideways
        select clear
    }
    set right [expr {$x0 + $w + 1.86}]
    set capm [expr {$flip ? $x0 + 1.66 : $x0 + 0.2}]
    return [dict create left $x0 right $right bottom $y0 top [expr {$y0 + $l + 0.4}] \
        capm_left $capm capm_right [expr {$capm + $w}] capm_bottom [expr {$y0 + 0.2}] capm_top [expr {$y0 + 0.2 + $l}]]
}

# Strip k of a single-finger device carried sideways on metal2 past the ring, then on metal3 to a track at y
proc exit_strip {device k y} {
    set x [lindex [dict get $device strips] $k]
    set cy [dict get $device cy]
    if {$k == 0} {
        set out [expr {[dict get $device left] - 0.46}]
    } else {
        set out [expr {[dict get $device right] + 0.46}]
    }
    via1 $x $cy
    hwire metal2 $cy [expr {$x + ($k == 0 ? 0.13 : -0.13)}] $out 0.32
    riser $out $cy $y
    return $out
}

# Both ring sides carried on metal1 to a metal2 track at y, outside the ring
proc ring_ext {device y} {
    set cy [dict get $device cy]
    set edge [expr {$y > $cy ? $cy + [dict get $device ring] - 0.1 : $cy - [dict get $device ring] + 0.1}]
    foreach x [list [dict get $device left] [dict get $device right]] {
        vwire metal1 $x $edge $y 0.23
        via1 $x $y
    }
    return [list [dict get $device left] [dict get $device right]]
}

# Via1 on every strip whose net is given, onto a metal2 track at y. Returns the span of the vias.
proc strips_to {device nets net y} {
    set xs {}
    foreach x [dict get $device strips] name $nets {
        if {$name eq $net} {
            via1 $x $y
            lappend xs $x
        }
    }
    return $xs
}

# Via1 on both sides of the guard ring, onto a metal2 track at y
proc ring_to {device y} {
    via1 [dict get $device left] $y
    via1 [dict get $device right] $y
    return [list [dict get $device left] [dict get $device right]]
}

# Gate contacts of the fingers of one net, on one side, joined by a metal1 bar at the given level.
# Returns the bar's centre line and span.
proc gate_bar {device gates net side {level 0}} {
    set sign [expr {$side eq "top" ? 1 : -1}]
    set pad [dict get $device $side]
    set bar [expr {$pad + $sign * (0.115 + 0.14 + 0.15 + 0.6 * $level)}]
    set xs {}
    foreach x [dict get $device fingers] name $gates {
        if {$name eq $net} {
            vwire metal1 $x $pad $bar 0.2
            lappend xs $x
        }
    }
    set x1 [expr {[lindex $xs 0] - 0.15}]
    set x2 [expr {[lindex $xs end] + 0.15}]
    hwire metal1 $bar $x1 $x2 0.3
    return [list $bar $x1 $x2]
}

# A dummy finger's gate contact tied to the nearer side of the guard ring
proc tie_to_ring {device finger side} {
    set x [lindex [dict get $device fingers] $finger]
    set y [dict get $device $side]
    set left [dict get $device left]
    set right [dict get $device right]
    set ring [expr {abs($x - $left) < abs($x - $right) ? $left : $right}]
    hwire metal1 $y $x $ring 0.2
}

# A metal2 track from x1 to x2 (or over a list of points), 0.2 um past the last via
proc track {y xs {width 0.3}} {
    set xs [lsort -real $xs]
    hwire metal2 $y [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}] $width
}

# CELLS
# Every script runs from the project's root and writes into build/layout.
proc start_cell {name} {
    if {[file tail [pwd]] ne "layout" || [file tail [file dirname [pwd]]] ne "build"} {
        file mkdir build/layout
        cd build/layout
    }
    file delete -force $name.mag
    load $name -silent
    box values 0 0 0 0
}

proc finish_cell {name} {
    load $name
    select top cell
    drc check
    drc catchup
    set count [drc list count total]
    puts "$name: $count Magic DRC errors"
    if {$count > 0} {
        foreach {why boxes} [drc listall why] {
            puts "  $why: [llength $boxes] at [lrange $boxes 0 3]"
        }
    }
    catch {cellname delete (UNNAMED)}
    writeall force
    gds write $name
}

# Drawing procedures shared by the comparator, switch and decoder cells. Coordinates are in um; mir = -1 draws
# the mirrored copy of a half.
set mir 1

proc X {x} { expr {$::mir * $x} }
proc u {v} { expr {round($v * 200.0)} }

proc rect {layer x0 y0 x1 y1} {
    set xa [X $x0]; set xb [X $x1]
    if {$xa > $xb} { set t $xa; set xa $xb; set xb $t }
    if {$y0 > $y1} { set t $y0; set y0 $y1; set y1 $t }
    box values [u $xa] [u $y0] [u $xb] [u $y1]
    paint $layer
}

proc pad {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0 * $::mir}] [expr {$y - $h / 2.0}] \
        [expr {$x + $w / 2.0 * $::mir}] [expr {$y + $h / 2.0}]
}

proc v1 {x y {w 0.32} {h 0.26}} { pad metal1 $x $y $w $h; pad metal2 $x $y 0.32 0.3; pad via1 $x $y 0.26 0.26 }
proc v2 {x y} { pad metal2 $x $y 0.37 0.3; pad metal3 $x $y 0.34 0.38; pad via2 $x $y 0.28 0.28 }
proc v3 {x y} { pad metal3 $x $y 0.38 0.38; pad metal4 $x $y 0.4 0.4; pad via3 $x $y 0.32 0.32 }

# horizontal metal2 track, vertical metal3 drop with vias at the listed heights
proc track {y x0 x1 {w 0.3}} { rect metal2 [expr {$x0 - 0.2}] [expr {$y - $w / 2.0}] [expr {$x1 + 0.2}] [expr {$y + $w / 2.0}] }
proc drop {x y0 y1 {vias {}}} {
    rect metal3 [expr {$x - 0.17}] [expr {min($y0, $y1) - 0.19}] [expr {$x + 0.17}] [expr {max($y0, $y1) + 0.19}]
    foreach y $vias { v2 $x $y }
}

# Place a transistor: y is the bottom (anchor b) or top (anchor t) of its guard ring.
proc dev {name model w l nf cx y anchor args} {
    global D
    set nmos [string match nfet* $model]
    set p [sky130::sky130_fd_pr__${model}_defaults]
    dict set p w [expr {$w / double($nf)}]
    dict set p l $l
    dict set p nf $nf
    if {$nmos} { dict set p viagb 100 } else { dict set p viagt 100 }
    foreach {k v} $args { dict set p $k $v }
    set wf [expr {$w / double($nf)}]
    set hh [expr {$wf / 2.0 + ($nmos ? 0.785 : 0.83)}]
    set pitch [expr {($nf > 1 && $l < 0.185) ? 0.48 : $l + 0.29}]
    set hw [expr {$nf * $pitch / 2.0 + 0.57}]
    set cy [expr {$anchor eq "b" ? $y + $hh : $y - $hh}]
    set xc [X $cx]
    box values [u [expr {$xc - $hw}]] [u [expr {$cy - $hh}]] [u [expr {$xc - $hw}]] [u [expr {$cy - $hh}]]
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$p
    if {$::mir < 0} { select cell $name; sideways; select clear }
    set D($name) [dict create cx $cx cy $cy hw $hw hh $hh nf $nf pitch $pitch wf $wf l $l \
        gy [expr {$wf / 2.0 + ($nmos ? 0.275 : 0.32)}] nmos $nmos]
}

proc get {name key} { dict get $::D($name) $key }
proc col {name i} {
    expr {[get $name cx] + ($i - [get $name nf] / 2.0) * [get $name pitch]}
}

# Source or drain columns of one parity tied by a metal2 strap at cy+dy, reaching out to the drops
proc sd {name parity dy args} {
    set y [expr {[get $name cy] + $dy}]
    set xs {}
    for {set i $parity} {$i <= [get $name nf]} {incr i 2} {
        set x [col $name $i]
        v1 $x $y 0.26 0.32
        lappend xs [expr {$x - 0.16}] [expr {$x + 0.16}]
    }
    foreach x $args { lappend xs [expr {$x - 0.2}] [expr {$x + 0.2}] }
    rect metal2 [tcl::mathfunc::min {*}$xs] [expr {$y - 0.15}] [tcl::mathfunc::max {*}$xs] [expr {$y + 0.15}]
    return $y
}

# Gate contacts tied on metal1 (a C around the inner side for interleaved fingers) and a metal2 strap
proc gate {name side args} {
    set cy [get $name cy]; set gy [get $name gy]; set nf [get $name nf]
    set y [expr {$side eq "t" ? $cy + $gy : $cy - $gy}]
    if {$nf == 1} {
        set xv [get $name cx]
        pad metal1 $xv [expr {$side eq "t" ? $cy - $gy : $cy + $gy}] 0.37 0.23
    } else {
        set x0 [expr {[col $name 0] + [get $name pitch] / 2.0 - 0.145}]
        set xv [expr {[col $name $nf] + 0.44}]
        foreach yb [list [expr {$cy + $gy}] [expr {$cy - $gy}]] {
            rect metal1 $x0 [expr {$yb - 0.115}] [expr {$xv + 0.15}] [expr {$yb + 0.115}]
        }
        rect metal1 [expr {$xv - 0.15}] [expr {$cy - $gy - 0.115}] [expr {$xv + 0.15}] [expr {$cy + $gy + 0.115}]
    }
    v1 $xv $y
    set xs [list [expr {$xv - 0.16}] [expr {$xv + 0.16}]]
    foreach x $args { lappend xs [expr {$x - 0.2}] [expr {$x + 0.2}] }
    rect metal2 [tcl::mathfunc::min {*}$xs] [expr {$y - 0.15}] [tcl::mathfunc::max {*}$xs] [expr {$y + 0.15}]
    return $y
}

# Supply rail on a row of guard rings: metal1 on the ring, metal2 above, vias between
proc rail {y x0 x1 xe vias} {
    rect metal1 $x0 [expr {$y - 0.115}] $x1 [expr {$y + 0.115}]
    rect metal2 [expr {min($x0, $xe)}] [expr {$y - 0.15}] [expr {max($x1, $xe)}] [expr {$y + 0.15}]
    foreach x $vias { v1 $x $y }
}

proc label_port {name index layer x0 y0 x1 y1 side} {
    rect $layer $x0 $y0 $x1 $y1
    label $name $side $layer
    port make $index
}

file mkdir build/layout
cd build/layout
drc off
snap internal
cellname rename (UNNAMED) dac_logic

# DRAWING HELPERS
# Coordinates are in um; mir = -1 would draw a mirrored copy.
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
proc track {y x0 x1} { rect metal2 [expr {$x0 - 0.2}] [expr {$y - 0.15}] [expr {$x1 + 0.2}] [expr {$y + 0.15}] }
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

# FLOOR PLAN
# Four equal NAND-inverter slices in one NMOS row and one PMOS row. The NAND input q* is one
# vertical from the south edge to both of its gates, and each slice's outputs run up to the
# north edge.
set xe 13.4
set ys 0.0
set yn 16.2
set yrn 1.0
set yrp 15.36
set tph 7.3
set tnand 8.0

foreach {bx q qi out outb iout ioutb} {
    -11.4 ql 3 ahi ahib 6 7
    -5.0 qlb 4 alo alob 8 9
    1.4 qh 1 bhi bhib 10 11
    7.8 qhb 2 blo blob 12 13
} {
    set stack x${out}n
    set pair x${out}p
    set xp [expr {$bx + 1.3}]
    set xi [expr {$bx + 3.84}]

    # NAND pull-down: two fingers in series through the shared middle column, ph on the output side
    dev $stack nfet_01v8 8 0.15 2 $bx $yrn b
    set cy [get $stack cy]
    set gy [get $stack gy]
    set ydn [expr {$cy + 1.0}]
    set yss [expr {$cy - 1.0}]
    v1 [col $stack 0] $ydn 0.26 0.32
    rect metal2 [expr {[col $stack 0] - 0.16}] [expr {$ydn - 0.15}] [expr {$bx - 0.125}] [expr {$ydn + 0.15}]
    v1 [col $stack 2] $yss 0.26 0.32
    rect metal2 [expr {[col $stack 2] - 0.16}] [expr {$yss - 0.15}] [expr {$bx + 1.175}] [expr {$yss + 0.15}]
    set ylo [expr {$cy - $gy}]
    set yhi [expr {$cy + $gy}]
    v1 [expr {$bx - 0.24}] $ylo
    rect metal2 [expr {$bx - 1.175}] [expr {$ylo - 0.15}] [expr {$bx - 0.08}] [expr {$ylo + 0.15}]
    v1 [expr {$bx + 0.24}] $yhi
    rect metal2 [expr {$bx + 0.08}] [expr {$yhi - 0.15}] [expr {$bx + 0.525}] [expr {$yhi + 0.15}]
    drop [expr {$bx - 0.975}] $ylo $tph [list $ylo $tph]
    drop [expr {$bx - 0.325}] $ydn $tnand [list $ydn $tnand]
    drop [expr {$bx + 0.975}] $yrn $yss [list $yrn $yss]

    # NAND pull-up: two fingers sharing the output column
    dev $pair pfet_01v8 10 0.15 2 $xp $yrp t
    set cy [get $pair cy]
    set gy [get $pair gy]
    set yvd [sd $pair 0 1.25 [expr {$xp + 1.1}]]
    set ynd [sd $pair 1 -1.25 [expr {$xp + 0.45}]]
    set ylo [expr {$cy - $gy}]
    set yhi [expr {$cy + $gy}]
    v1 [expr {$xp - 0.24}] $ylo
    v2 [expr {$xp - 0.24}] $ylo
    v1 [expr {$xp + 0.24}] $yhi
    rect metal2 [expr {$xp - 1.175}] [expr {$yhi - 0.15}] [expr {$xp + 0.4}] [expr {$yhi + 0.15}]
    drop [expr {$xp - 0.24}] $tph $ylo [list $tph]
    drop [expr {$xp + 0.45}] $tnand $ynd [list $tnand $ynd]
    drop [expr {$xp + 1.1}] $yvd $yrp [list $yvd $yrp]

    # second input straight from the south edge to both gates
    drop [expr {$bx + 0.325}] $ys $yhi [list [expr {[get $stack cy] + [get $stack gy]}] $yhi]
    label_port $q $qi metal3 [expr {$bx + 0.155}] $ys [expr {$bx + 0.495}] [expr {$ys + 0.4}] s
    track $tnand [expr {$bx - 0.325}] $xi

    # inverter
    dev x${out}in nfet_01v8 3 0.15 1 $xi $yrn b
    dev x${out}ip pfet_01v8 5 0.15 1 $xi $yrp t
    set ng [gate x${out}in t $xi]
    set nd [sd x${out}in 0 0.75 [expr {$xi - 0.65}]]
    set ns [sd x${out}in 1 -0.75 [expr {$xi + 0.65}]]
    set pg [gate x${out}ip b $xi]
    set pd [sd x${out}ip 0 -1.25 [expr {$xi - 0.65}]]
    set ps [sd x${out}ip 1 1.25 [expr {$xi + 0.65}]]
    drop $xi $ng $yn [list $ng $tnand $pg]
    drop [expr {$xi - 0.65}] $nd $yn [list $nd $pd]
    drop [expr {$xi + 0.65}] $yrn $ns [list $yrn $ns]
    drop [expr {$xi + 0.65}] $ps $yrp [list $ps $yrp]
    label_port $outb $ioutb metal3 [expr {$xi - 0.17}] [expr {$yn - 0.4}] [expr {$xi + 0.17}] $yn n
    label_port $out $iout metal3 [expr {$xi - 0.82}] [expr {$yn - 0.4}] [expr {$xi - 0.48}] $yn n
}

# CLOCK, RAILS AND WELL
track $tph -$xe 9.06
label_port ph 5 metal2 -$xe [expr {$tph - 0.15}] [expr {-$xe + 0.4}] [expr {$tph + 0.15}] w
rail $yrn -12.45 12.43 -$xe {-11.4 -7.56 -5.0 -1.16 1.4 5.24 7.8 11.64}
rail $yrp -12.45 12.43 $xe {-10.1 -7.56 -3.7 -1.16 2.7 5.24 9.1 11.64}
rect nwell -12.72 [expr {$yrp - 6.66 - 0.265}] 12.7 [expr {$yrp + 0.265}]
label_port vss 15 metal2 -$xe [expr {$yrn - 0.15}] [expr {-$xe + 0.4}] [expr {$yrn + 0.15}] w
label_port vdd 14 metal2 [expr {$xe - 0.4}] [expr {$yrp - 0.15}] $xe [expr {$yrp + 0.15}] e

# OUTLINE AND OUTPUT
property FIXED_BBOX "[u -$xe] [u $ys] [u $xe] [u $yn]"
select top cell
writeall force
gds write dac_logic.gds
quit -noprompt

source [file join [file dirname [info script]] rows.tcl]

file mkdir build/layout
cd build/layout
drc off
snap internal
cellname rename (UNNAMED) comparator

# FLOOR PLAN
# Switch rows at the south edge, cap array, then the tail and output NMOS (B0), the StrongARM
# NMOS (B1) and the remaining PMOS (B2).
set xe 16.4                          ;# outline, half width
set ys -0.8                          ;# south edge
set yn 64.2                          ;# north edge
set r1 0.0
set r2 24.0
set ya 32.95
set yb 29.05
set b0 35.5
set b1 48.6
set b2 63.4

# channel A tracks
set tbot 10.6
set ten 11.3
set tpe 12.0
set tenb 12.7
set tx 13.4

# tracks under the caps
set cbot 24.7
set cbon 25.3
set cthp 25.9
set cthn 26.5
set ctop 26.6

# metal4 top-plate tracks over metal2 shields, p and n mirror images about the middle of the array
set tpo 27.4                         ;# p, far row
set tpp 31.35
set tpn 30.65
set tno 34.6                         ;# n, far row
set jx 13.0
set ytop 56.6

# channel B01 and B12 tracks
# The two StrongARM outputs run between two lat tracks, so that each has lat on one side and the
# other output on the other.
set tlat 45.8
set tdn 46.5
set tq 47.2
set tqb 47.9
set txp 56.2
set tlat1 56.9
set toutn 57.6
set toutp 58.3
set tlat2 59.0

# ROW A, BOTH HALVES
# Each switch NMOS sits under its PMOS partner so that the shared nets are straight drops.
foreach mir {1 -1} s {p n} o {n p} {
    set c [expr {$s eq "p" ? "ctp" : "ctn"}]

    # input track switches
    dev xtn$s nfet_01v8_lvt 33 0.15 4 -10.8 $r1 b
    dev xtp$s pfet_01v8 33 0.15 4 -10.8 $r2 t
    set yv [sd xtn$s 1 -2.0625 -11.775]
    set yb0 [sd xtn$s 0 2.0625 -11.125]
    set yg [gate xtn$s t -10.475]
    set pv [sd xtp$s 1 -2.0625 -11.775]
    set pb [sd xtp$s 0 2.0625 -11.125]
    set pg [gate xtp$s b -10.475]
    drop -11.775 $ys $pv [list $yv $pv]
    set cb [expr {$s eq "p" ? $cbot : $cbon}]
    drop -11.125 $yb0 $cb [list $yb0 $tbot $pb $cb]
    drop -10.475 $yg $ten [list $yg $ten]
    drop -10.475 $tenb $pg [list $tenb $pg]
    label_port vin$s [expr {$s eq "p" ? 1 : 2}] metal3 -11.945 $ys -11.605 [expr {$ys + 0.4}] s

    # bottom plate reset and top plate precharge
    dev xbn$s nfet_01v8 4 0.15 1 -14.0 $r1 b
    dev xto$s pfet_01v8 3 0.15 1 -14.0 $r2 t
    set ys0 [sd xbn$s 1 -1.0 -14.65]
    set yd0 [sd xbn$s 0 1.0 -13.35]
    set yg [gate xbn$s t -14.0]
    drop -14.65 $r1 $ys0 [list $r1 $ys0]
    drop -14.0 $yg $tenb [list $yg $tenb]
    drop -13.35 $yd0 $tbot [list $yd0 $tbot]
    track $tbot -13.35 -11.125
    set ps0 [sd xto$s 1 -0.75 -14.65]
    set pd0 [sd xto$s 0 0.75 -13.35]
    set pg [gate xto$s b -14.0]
    drop -14.65 $ps0 $r2 [list $ps0 $r2]
    drop -14.0 $tx $pg [list $tx $pg]
    drop -13.35 $pd0 $ctop [list $pd0]
    v3 -13.35 $ctop
    rect metal4 -13.5 [expr {$ctop - 0.2}] [expr {-$jx}] [expr {$ctop + 0.2}]

    # threshold switches: track side
    dev xtsn$s nfet_01v8_lvt 2 0.15 1 -7.6 $r1 b
    dev xtsp$s pfet_01v8 2 0.15 1 -7.6 $r2 t
    set yc [sd xtsn$s 0 0.5 -8.25]
    set yt [sd xtsn$s 1 -0.5 -7.6]
    set yg [gate xtsn$s t -6.95]
    set pc [sd xtsp$s 0 0.5 -8.25]
    set pt [sd xtsp$s 1 -0.5 -7.6]
    set pg [gate xtsp$s b -6.95]
    drop -8.25 $ys $pc [list $yc $pc]
    drop -7.6 $yt [expr {$s eq "p" ? $cthp : $cthn}] [list $yt $pt [expr {$s eq "p" ? $cthp : $cthn}]]
    drop -6.95 $yg $ten [list $yg $ten]
    drop -6.95 $tenb $pg [list $tenb $pg]
    label_port ${c}_t [expr {$s eq "p" ? 3 : 4}] metal3 -8.42 $ys -8.08 [expr {$ys + 0.4}] s

    # threshold switches: compare side
    dev xcsn$s nfet_01v8_lvt 4 0.15 1 -5.0 $r1 b
    dev xcsp$s pfet_01v8 12 0.15 2 -5.0 $r2 t
    set yc [sd xcsn$s 0 1.0 -5.975]
    set yt [sd xcsn$s 1 -1.0 -5.325]
    set yg [gate xcsn$s t -4.675]
    set pc [sd xcsp$s 1 -1.5 -5.975]
    set pt [sd xcsp$s 0 1.5 -5.325]
    set pg [gate xcsp$s b -4.025]
    drop -5.975 $ys $pc [list $yc $pc]
    drop -5.325 $yt [expr {$s eq "p" ? $cthp : $cthn}] [list $yt $pt [expr {$s eq "p" ? $cthp : $cthn}]]
    drop -4.675 $yg $tenb [list $yg $tenb]
    drop -4.025 $ten $pg [list $ten $pg]
    label_port ${c}_c [expr {$s eq "p" ? 5 : 6}] metal3 -6.145 $ys -5.805 [expr {$ys + 0.4}] s
}
set mir 1

# clock buffers: pe to x to en to enb
foreach {n cx w1 w2 gnet dnet} {1 0.0 2 4 pe x  2 -2.2 2 6 x en  3 2.2 4 8 en enb} {
    dev xb${n}n nfet_01v8 $w1 0.15 1 $cx $r1 b
    dev xb${n}p pfet_01v8 $w2 0.15 1 $cx $r2 t
    set ng [gate xb${n}n t [expr {$cx - 0.65}]]
    set pg [gate xb${n}p b [expr {$cx - 0.65}]]
    set nd [sd xb${n}n 0 [expr {$w1 / 4.0}] $cx]
    set ns [sd xb${n}n 1 [expr {-$w1 / 4.0}] [expr {$cx + 0.65}]]
    set pd [sd xb${n}p 0 [expr {-$w2 / 4.0}] $cx]
    set ps [sd xb${n}p 1 [expr {$w2 / 4.0}] [expr {$cx + 0.65}]]
    drop [expr {$cx - 0.65}] $ng $pg [list $ng $pg [set t$gnet]]
    drop $cx $nd $pd [list $nd $pd [set t$dnet]]
    drop [expr {$cx + 0.65}] $r1 $ns [list $r1 $ns]
    drop [expr {$cx + 0.65}] $ps $r2 [list $ps $r2]
}

# channel A tracks that cross the axis
track $ten -10.475 10.475
track $tenb -14.0 14.0
track $tx -14.0 14.0
track $tpe -$xe -0.65
label_port pe 7 metal2 -$xe [expr {$tpe - 0.15}] [expr {-$xe + 0.4}] [expr {$tpe + 0.15}] w

# row A rails and wells
rail $r1 -14.79 14.79 $xe {-14.0 -10.8 -7.6 -5.0 -2.2 0.0 2.2 5.0 7.6 10.8 14.0}
rail $r2 -14.79 14.79 -$xe {-14.0 -10.8 -7.6 -5.0 -2.2 0.0 2.2 5.0 7.6 10.8 14.0}
rect nwell -15.06 13.8 15.06 [expr {$r2 + 0.265}]

# CAP ARRAY
# Common centroid: the four units of each input cap share the centre of the 2 x 5 array, and the
# two threshold units sit in its middle column, one above the other. Flipped about the middle of
# the array, the units, top-plate tracks and shields of one side land on those of the other, so
# both top plates see the same bottom plates, thresholds and ground. Every track spans the array.
set units {
    -10 a cinp1 p   -5 a cinn1 n   0 a cthp p   5 a cinn2 n   10 a cinp2 p
    -10 b cinn3 n   -5 b cinp3 p   0 b cthn n   5 b cinp4 p   10 b cinn4 n
}
foreach {ox row name side} $units {
    set oy [expr {$row eq "a" ? $ya : $yb}]
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    box values [u [expr {$ox - 1.93}]] [u [expr {$oy - 1.2}]] [u [expr {$ox - 1.93}]] [u [expr {$oy - 1.2}]]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 x$name {*}$p

    # top plate to the track on its own side of the row
    set xt [expr {$ox - 0.73}]
    if {$side eq "p"} {
        set yt [expr {$row eq "a" ? $tpp : $tpo}]
    } else {
        set yt [expr {$row eq "a" ? $tno : $tpn}]
    }
    rect metal4 [expr {$xt - 0.3}] $oy [expr {$xt + 0.3}] $yt

    # bottom plate down to its track under the array on metal1
    set xb [expr {$ox + ($row eq "a" ? 0.65 : 1.15)}]
    if {[string match cth* $name]} {
        set yc [expr {$side eq "p" ? $cthp : $cthn}]
    } else {
        set yc [expr {$side eq "p" ? $cbot : $cbon}]
    }
    pad metal2 $xb $oy 0.37 0.37
    pad via2 $xb $oy 0.28 0.28
    v1 $xb $oy
    rect metal1 [expr {$xb - 0.15}] $yc [expr {$xb + 0.15}] $oy
    v1 $xb $yc
}
track $cbot -11.125 10.65
track $cbon -11.125 11.15
track $cthp -7.6 0.65
track $cthn 1.15 7.6
foreach y [list $tpo $tpp] { rect metal4 [expr {-$jx - 0.2}] [expr {$y - 0.15}] [expr {$jx - 0.5}] [expr {$y + 0.15}] }
foreach y [list $tpn $tno] { rect metal4 [expr {-$jx + 0.5}] [expr {$y - 0.15}] [expr {$jx + 0.2}] [expr {$y + 0.15}] }

# Shields under the top-plate tracks keep the bottom-plate drops off them, tied to the vss bus.
# They pass under both risers alike.
foreach y [list $tpo [expr {($tpp + $tpn) / 2.0}] $tno] h {0.25 0.55 0.25} {
    rect metal2 [expr {-$xe + 1.2}] [expr {$y - $h}] [expr {$xe - 0.4}] [expr {$y + $h}]
    v2 [expr {$xe - 0.4}] $y
}
foreach mir {1 -1} {
    rect metal4 [expr {-$jx - 0.2}] [expr {$ctop - 0.2}] [expr {-$jx + 0.2}] [expr {$ytop + 0.15}]
    rect metal4 [expr {-$jx - 0.2}] [expr {$ytop - 0.15}] -0.245 [expr {$ytop + 0.15}]
}
set mir 1

# ROW B0: TAIL AND OUTPUT LOGIC
dev xtail nfet_01v8 8 0.15 1 0.0 $b0 b
set g [gate xtail t -0.65]
set d [sd xtail 0 2.0 0.0]
set s [sd xtail 1 -2.0 0.65]
set ytail [expr {$b1 + 3.785 - 1.5}]
drop -0.65 $g $tlat [list $g $tlat]
drop 0.0 $d $ytail [list $d $ytail]
drop 0.65 $b0 $s [list $b0 $s]
track $tlat -$xe [expr {$xe - 1.2}]
label_port lat 8 metal2 -$xe [expr {$tlat - 0.15}] [expr {-$xe + 0.4}] [expr {$tlat + 0.15}] w

# Both buffered outputs see the same inverter and latch load, drawn as mirror images.
foreach mir {1 -1} s {p n} {
    if {$s eq "p"} {
        lassign {xidn xidp xsq xqn xqp} in ip sq qn qp
        lassign [list $toutn $tq $tqb q] tin tqo tqi qname
    } else {
        lassign {xipn xipp xsqb xqbn xqbp} in ip sq qn qp
        lassign [list $toutp $tqb $tq qb] tin tqo tqi qname
    }

    # output buffer
    set x -7.7
    dev $in nfet_01v8 1 0.15 1 $x $b0 b
    dev $ip pfet_01v8 1 0.15 1 $x $b2 t
    set ng [gate $in t [expr {$x - 0.65}]]
    set nd [sd $in 0 0.25 $x]
    set ns [sd $in 1 -0.25 [expr {$x + 0.65}]]
    set pg [gate $ip b [expr {$x - 0.65}]]
    set pd [sd $ip 0 -0.25 $x]
    set ps [sd $ip 1 0.25 [expr {$x + 0.65}]]
    drop [expr {$x - 0.65}] $ng $pg [list $ng $tin $pg]
    drop $x $nd $pd [list $nd $tdn $pd]
    drop [expr {$x + 0.65}] $b0 $ns [list $b0 $ns]
    drop [expr {$x + 0.65}] $ps $b2 [list $ps $b2]

    # latch set device
    set x -10.1
    dev $sq nfet_01v8 3 0.15 1 $x $b0 b
    set g [gate $sq t [expr {$x - 0.65}]]
    set d [sd $sq 0 0.75 $x]
    set src [sd $sq 1 -0.75 [expr {$x + 0.65}]]
    drop [expr {$x - 0.65}] $g $tdn [list $g $tdn]
    drop $x $d $tqo [list $d $tqo]
    drop [expr {$x + 0.65}] $b0 $src [list $b0 $src]
    track $tdn -10.75 -7.7

    # latch inverter, its output running on to the north edge
    set x -12.5
    dev $qn nfet_01v8 1 0.15 1 $x $b0 b
    dev $qp pfet_01v8 2 0.15 1 $x $b2 t
    set ng [gate $qn t [expr {$x - 0.65}]]
    set nd [sd $qn 0 0.25 $x]
    set ns [sd $qn 1 -0.25 [expr {$x + 0.65}]]
    set pg [gate $qp b [expr {$x - 0.65}]]
    set pd [sd $qp 0 -0.5 $x]
    set ps [sd $qp 1 0.5 [expr {$x + 0.65}]]
    drop [expr {$x - 0.65}] $ng $pg [list $ng $tqi $pg]
    drop $x $nd $yn [list $nd $tqo $pd]
    drop [expr {$x + 0.65}] $b0 $ns [list $b0 $ns]
    drop [expr {$x + 0.65}] $ps $b2 [list $ps $b2]
    label_port $qname [expr {$s eq "p" ? 9 : 10}] metal3 [expr {$x - 0.17}] [expr {$yn - 0.4}] [expr {$x + 0.17}] $yn n
}
set mir 1
track $tq -12.5 13.15
track $tqb -13.15 12.5

# ROW B1: INPUT PAIR AND LATCH NMOS
# One finger per device, sharing the tail column in the middle. The pair has no dummy fingers,
# because Magic gives a shorted dummy's diffusion to one side only and extracts xp and xn unequal.
dev xin nfet_01v8 12 0.5 2 0.0 $b1 b
set cy [get xin cy]
set yxp [expr {$cy + 1.5}]
set ytg [expr {$cy + 3.275}]
foreach mir {1 -1} {
    v1 [col xin 0] $yxp
    rect metal2 -1.55 [expr {$yxp - 0.15}] -0.63 [expr {$yxp + 0.15}]
    drop -1.35 $yxp $txp [list $yxp $txp]

    # gate to its top plate on metal4
    v1 -0.395 $ytg
    v2 -0.395 $ytg
    v3 -0.395 $ytg
    pad metal3 -0.395 $ytg 0.4 0.62
    rect metal4 -0.545 $ytg -0.245 [expr {$ytop + 0.15}]
}
set mir 1
v1 0.0 $ytail
rect metal2 -0.2 [expr {$ytail - 0.15}] 0.2 [expr {$ytail + 0.15}]

foreach mir {1 -1} s {p n} {
    if {$s eq "p"} {
        lassign {xlnp xlpp xpon xpxp} ln lp po px
        lassign [list $toutn $toutp] town toth
    } else {
        lassign {xlnn xlpn xpop xpxn} ln lp po px
        lassign [list $toutp $toutn] town toth
    }

    # cross-coupled NMOS
    dev $ln nfet_01v8 2 0.15 1 -3.54 $b1 b
    set src [sd $ln 0 -0.5 -5.0]
    set drn [sd $ln 1 0.5 -2.9]
    set g [gate $ln t -3.95]
    drop -3.95 $g $toutp [list $g $toth]
    track $txp -5.0 -1.35

    # cross-coupled PMOS and precharge devices
    dev $lp pfet_01v8 2 0.2 1 -1.115 $b2 t
    dev $po pfet_01v8 1 0.15 1 -3.32 $b2 t
    dev $px pfet_01v8 1 0.15 1 -5.51 $b2 t
    set g [gate $lp b -1.465]
    set d [sd $lp 0 -0.5 -0.815]
    sd $lp 1 0.5 0.0
    drop -1.465 $toutn $g [list $toth $g]
    drop -0.815 $toutn $d [list $town $d]
    gate $po b -5.7
    set g [gate $px b -5.7]
    set d [sd $po 0 -0.25 -2.9]
    set s2 [sd $po 1 0.25 -3.6]
    set dx [sd $px 0 -0.25 -5.0]
    set s3 [sd $px 1 0.25 -6.1]
    drop -5.0 $src $dx [list $src $txp $dx]
    drop -2.9 $drn $d [list $drn $town $d]
    drop -3.6 $s2 $b2 [list $s2 $b2]
    drop -6.1 $s3 $b2 [list $s3 $b2]
    drop -5.7 $tlat $g [list $tlat $tlat1 $tlat2 $g]
}
set mir 1
drop 0.0 [expr {$b2 - 1.33}] $b2 [list [expr {$b2 - 1.33}] $b2]
track $toutn -8.35 3.95
track $toutp -3.95 8.35
track $tlat1 -5.7 5.7
track $tlat2 -5.7 5.7

# ROW B RAILS AND WELLS
rail $b0 -13.29 13.29 $xe {-12.5 -10.1 -7.7 0.0 7.7 10.1 12.5}
rail $b1 -4.33 4.33 $xe {-3.54 0.0 3.54}
rail $b2 -13.29 13.29 -$xe {-12.5 -7.7 -5.51 -3.32 -1.115 1.115 3.32 5.51 7.7 12.5}
rect nwell -13.56 59.47 13.56 [expr {$b2 + 0.265}]

# The b1 rail runs east to the vss bus under the n riser, so the p riser gets the same stub.
rect metal2 [expr {-$xe + 1.2}] [expr {$b1 - 0.15}] -4.33 [expr {$b1 + 0.15}]

# SUPPLY BUSES
rect metal3 [expr {$xe - 0.8}] [expr {$r1 - 0.3}] $xe [expr {$b1 + 0.3}]
rect metal3 -$xe [expr {$r2 - 0.3}] [expr {-$xe + 0.8}] [expr {$b2 + 0.3}]
foreach y [list $r1 $b0 $b1] { v2 [expr {$xe - 0.4}] $y }
foreach y [list $r2 $b2] { v2 [expr {-$xe + 0.4}] $y }
label_port vdd 11 metal3 -$xe [expr {$r2 - 0.3}] [expr {-$xe + 0.8}] [expr {$r2 + 0.3}] w
label_port vss 12 metal3 [expr {$xe - 0.8}] [expr {$r1 - 0.3}] $xe [expr {$r1 + 0.3}] e

# OUTLINE AND OUTPUT
property FIXED_BBOX "[u -$xe] [u $ys] [u $xe] [u $yn]"
select top cell
writeall force
gds write comparator.gds
quit -noprompt

source [file join [file dirname [info script]] rows.tcl]

file mkdir build/layout
cd build/layout
drc off
snap internal
cellname rename (UNNAMED) switches1

# FLOOR PLAN
# Each half has its input devices over deep n-well: the NMOS row (RN) in the isolated p-well and
# two PMOS rows (RP1, RP2) in the n-well that also rings the deep n-well, so that well is nwp.
# The flip, DAC, reset and body-return devices follow in two rows (NB1, NB2) at least 4.5 um
# from the deep n-well. References come up the 6.3 um gap between the two deep n-wells.
set xe 34.2
set ys 0.0
set yn 79.4
set yrn 3.7
set yrp1 31.06
set yrp2 44.86
set ynb1 48.4
set ynb2 78.56
set dnx0 -33.12
set dnx1 -3.2
set dny0 2.0
set dny1 46.0

# channel tracks
set c0vin 1.2
set tps 15.9
set tpwp 16.6
set tvin 17.3
set tnwp 18.0
set tpsb 18.7
set t2vin 31.8
set t2psb 32.5
set trefn 47.0
set tvcmi 47.6
set tph 60.6
set tpse 61.3
set tlo 62.0
set tblo 62.7
set tout 63.4
set trefp 64.1
set tahi 64.8
set tbhi 65.5
set tphb 66.2

set xtrunk -10.64
set xpwp -32.0
set xnwp -32.7

foreach mir {1 -1} s {p n} {
    if {$s eq "p"} {
        lassign {vinp bap bbp bfp outp ahib alo bhib blo xp} vin ba bb bf out gah gal gbh gbl xs
        lassign {1 3 4 5 11 22 23 26 27 9} ivin iba ibb ibf iout igah igal igbh igbl ixs
    } else {
        lassign {vinn ban bbn bfn outn alob ahi blob bhi xn} vin ba bb bf out gah gal gbh gbl xs
        lassign {2 6 7 8 12 24 21 28 25 10} ivin iba ibb ibf iout igah igal igbh igbl ixs
    }

    # WELLS
    # The n-well covers the deep n-well edge from 1.03 um inside to 0.4 um outside and the PMOS rows.
    rect dnwell $dnx0 $dny0 $dnx1 $dny1
    rect nwell [expr {$dnx0 - 0.4}] [expr {$dny0 - 0.4}] [expr {$dnx1 + 0.4}] [expr {$dny0 + 1.03}]
    rect nwell [expr {$dnx0 - 0.4}] [expr {$dny0 - 0.4}] [expr {$dnx0 + 1.03}] [expr {$dny1 + 0.4}]
    rect nwell [expr {$dnx1 - 1.03}] [expr {$dny0 - 0.4}] [expr {$dnx1 + 0.4}] [expr {$dny1 + 0.4}]
    rect nwell [expr {$dnx0 - 0.4}] 19.0 [expr {$dnx1 + 0.4}] [expr {$dny1 + 0.4}]

    # RN: INPUT NMOS IN THE ISOLATED P-WELL
    dev xina${s}n nfet_01v8_lvt 90 0.15 9 -7.56 $yrn b
    dev xinb${s}n nfet_01v8_lvt 90 0.15 9 -13.72 $yrn b
    dev xinf${s}n nfet_01v8_lvt 180 0.15 18 -22.04 $yrn b
    dev xtpw${s}n nfet_01v8_lvt 4 0.15 1 -28.42 $yrn b
    dev xtnw${s}n nfet_01v8_lvt 4 0.15 1 -30.7 $yrn b
    set ya [sd xina${s}n 0 2.5 -6.0 -8.5]
    set yav [sd xina${s}n 1 -2.5 $xtrunk]
    set yag [gate xina${s}n t -6.8]
    set yb [sd xinb${s}n 0 2.5 -14.75 -16.5]
    set ybv [sd xinb${s}n 1 -2.5 $xtrunk]
    set ybg [gate xinb${s}n t -12.2]
    set yf [sd xinf${s}n 0 2.5 -18.5 -21.0]
    set yfv [sd xinf${s}n 1 -2.5 -17.7 -22.3 -25.0]
    set yfg [gate xinf${s}n t -19.75]
    foreach x {-17.7 -22.3 -25.0} { drop $x $c0vin $yfv [list $c0vin $yfv] }
    drop -6.8 $yag $tps [list $yag $tps]
    drop -12.2 $ybg $tps [list $ybg $tps]
    drop -19.75 $yfg $tps [list $yfg $tps]
    set d [sd xtpw${s}n 0 1.0 -29.07]
    set v [sd xtpw${s}n 1 -1.0 -28.42]
    set g [gate xtpw${s}n t -27.77]
    drop -29.07 $yrn $d [list $yrn $d]
    drop -28.42 $c0vin $v [list $c0vin $v]
    drop -27.77 $g $tps [list $g $tps]
    set d [sd xtnw${s}n 0 1.0 -31.35]
    set v [sd xtnw${s}n 1 -1.0 -30.7]
    set g [gate xtnw${s}n t -30.05]
    drop -31.35 $d $tnwp [list $d $tnwp]
    drop -30.7 $c0vin $v [list $c0vin $v]
    drop -30.05 $g $tps [list $g $tps]
    rail $yrn -31.49 -4.83 $xpwp {-30.7 -28.42 -22.04 -13.72 -7.56}
    track $c0vin -30.7 $xtrunk 0.6
    drop -12.0 $ys $c0vin [list $c0vin]
    label_port $vin $ivin metal3 -12.17 $ys -11.83 [expr {$ys + 0.4}] s

    # RP1: INPUT PMOS FOR THE A AND B CAPS, BODY TIES
    dev xina${s}p pfet_01v8 180 0.15 18 -9.19 $yrp1 t
    dev xinb${s}p pfet_01v8 180 0.15 18 -19.67 $yrp1 t
    dev xtpw${s}p pfet_01v8 4 0.15 1 -26.05 $yrp1 t
    dev xtnw${s}p pfet_01v8 4 0.15 1 -28.33 $yrp1 t
    set ra [sd xina${s}p 1 2.5 -6.0 -8.5]
    set pav [sd xina${s}p 0 -2.5 $xtrunk]
    set pag [gate xina${s}p b -7.3]
    drop -7.3 $tpsb $pag [list $tpsb $pag]
    set rb [sd xinb${s}p 1 2.5 -14.75 -16.5]
    set pbv [sd xinb${s}p 0 -2.5 -17.4 -22.3]
    set pbg [gate xinb${s}p b -19.75]
    drop -19.75 $tpsb $pbg [list $tpsb $pbg]
    foreach x {-17.4 -22.3} { drop $x $tvin $pbv [list $tvin $pbv] }
    set d [sd xtpw${s}p 0 -1.0 -26.7]
    set v [sd xtpw${s}p 1 1.0 -26.05]
    set g [gate xtpw${s}p b -25.4]
    drop -26.7 $tpwp $d [list $tpwp $d]
    drop -26.05 $tvin $v [list $tvin $v]
    drop -25.4 $tpsb $g [list $tpsb $g]
    set v [sd xtnw${s}p 0 -1.0 -28.98]
    set d [sd xtnw${s}p 1 1.0 -27.68]
    set g [gate xtnw${s}p b -28.33]
    drop -28.98 $tvin $v [list $tvin $v]
    drop -28.33 $tpsb $g [list $tpsb $g]
    drop -27.68 $d $yrp1 [list $d $yrp1]
    rail $yrp1 -29.12 -4.3 $xnwp {-28.33 -26.05 -19.67 -9.19}
    track $tpwp $xpwp -26.7
    track $tvin -28.98 $xtrunk 0.6
    track $tnwp $xnwp -31.35

    # RP2: INPUT PMOS FOR THE FLIP CAP
    dev xinf${s}p pfet_01v8 360 0.15 36 -13.51 $yrp2 t
    set rf [sd xinf${s}p 0 2.5 -18.5 -21.0]
    set pfv [sd xinf${s}p 1 -2.5 $xtrunk]
    set pfg [gate xinf${s}p b -12.0]
    drop -12.0 $t2psb $pfg [list $t2psb $pfg]
    rail $yrp2 -22.72 -4.3 $xnwp {-20.0 -13.51 -7.0}
    track $t2vin $xtrunk $xtrunk 0.6
    track $t2psb -12.0 -3.9

    # input trunk, p-well and n-well risers, psb between the rows
    rect metal3 [expr {$xtrunk - 0.3}] [expr {$c0vin - 0.3}] [expr {$xtrunk + 0.3}] [expr {$pfv + 0.3}]
    foreach y [list $c0vin $yav $ybv $tvin $pav $t2vin $pfv] { v2 $xtrunk $y }
    set ypw [expr {$ynb1 + 1.785 + 0.5}]
    set ynw [expr {$ynb2 - 1.83 - 0.5}]
    drop $xpwp $yrn $ypw [list $yrn $tpwp $ypw]
    drop $xnwp $tnwp $ynw [list $tnwp $yrp1 $yrp2 $ynw]
    drop -3.9 $tpsb $t2psb [list $tpsb $t2psb]

    # NB1: FLIP, DAC AND RESET NMOS, P-WELL RETURN
    dev xflip${s}n nfet_01v8_lvt 180 0.15 18 -22.12 $ynb1 b
    dev xdaca${s}n nfet_01v8 6 0.15 1 -7.25 $ynb1 b
    dev xrst$s nfet_01v8 4 0.15 1 -11.0 $ynb1 b
    dev xdacb${s}n nfet_01v8 6 0.15 1 -15.0 $ynb1 b
    dev xh${s}n nfet_01v8 2 0.15 1 -28.5 $ynb1 b
    set nf [sd xflip${s}n 1 -2.5 -18.5 -21.0]
    set no [sd xflip${s}n 0 2.5 -23.5 -25.5]
    set g [gate xflip${s}n t -19.75]
    drop -19.75 $g $tph [list $g $tph]
    set na [sd xdaca${s}n 0 1.5 -6.0 -8.5]
    set r [sd xdaca${s}n 1 -1.5 -7.25]
    set g [gate xdaca${s}n t -7.25]
    drop -7.25 $trefn $r [list $trefn $r]
    drop -7.25 $g $tlo [list $g $tlo]
    set nb [sd xdacb${s}n 0 1.5 -14.75 -16.5]
    set r [sd xdacb${s}n 1 -1.5 -15.625]
    set g [gate xdacb${s}n t -15.625]
    drop -15.625 $trefn $r [list $trefn $r]
    drop -15.625 $g $tblo [list $g $tblo]
    set d [sd xrst$s 0 1.0 -11.0]
    set v [sd xrst$s 1 -1.0 -11.65]
    set g [gate xrst$s t -9.55]
    drop -11.65 $tvcmi $v [list $tvcmi $v]
    drop -9.55 $g $tpse [list $g $tpse]

    # SUMMING NODE
    # The DAC controls and clocks of this half run along the channel across the summing node's path, and a bare
    # node there takes about 1 fC from each decision. It crosses on metal4 over a vss plate, with vss on metal3
    # on both sides from the reset device to the north edge.
    set ylow [expr {$tph - 1.0}]
    set yhigh 66.7 ;# under the decisions that stage1 carries across on metal4
    drop -11.0 $d $ylow [list $d]
    v3 -11.0 $ylow
    rect metal4 -11.2 [expr {$ylow - 0.2}] -10.8 [expr {$yhigh + 0.2}]
    v3 -11.0 $yhigh
    drop -11.0 $yhigh $yn
    label_port $xs $ixs metal3 -11.17 [expr {$yn - 0.4}] -10.83 $yn n

    # vss plate, flanks and their tie to the rail
    rect metal3 -12.75 [expr {$ylow + 0.5}] -10.19 [expr {$yhigh - 0.5}]
    foreach x {-11.66 -10.34} {
        rect metal3 [expr {$x - 0.15}] 50.7 [expr {$x + 0.15}] [expr {$yn - 0.4}]
    }
    drop -12.6 $ynb1 [expr {$ylow + 0.5}] [list $ynb1]

    # p-well return
    sd xh${s}n 0 0.5 $xpwp
    set src [sd xh${s}n 1 -0.5 -28.5]
    set g [gate xh${s}n t -27.85]
    drop -28.5 $ynb1 $src [list $ynb1 $src]
    drop -27.85 $g $tph [list $g $tph]

    # NB2: FLIP AND DAC PMOS, N-WELL RETURN
    dev xflip${s}p pfet_01v8 180 0.15 18 -22.12 $ynb2 t
    dev xdaca${s}p pfet_01v8 24 0.15 4 -7.25 $ynb2 t
    dev xdacb${s}p pfet_01v8 24 0.15 4 -15.0 $ynb2 t
    dev xh${s}p pfet_01v8 2 0.15 1 -28.5 $ynb2 t
    set pf [sd xflip${s}p 1 -2.5 -18.5 -21.0]
    set po [sd xflip${s}p 0 2.5 -23.5 -25.5]
    set g [gate xflip${s}p b -22.25]
    drop -22.25 $tphb $g [list $tphb $g]
    set pa [sd xdaca${s}p 1 -1.5 -6.0 -8.5]
    set r [sd xdaca${s}p 0 1.5 -7.25]
    set g [gate xdaca${s}p b -9.5]
    drop -7.25 $trefp $r [list $trefp $r]
    drop -9.5 $tahi $g [list $tahi $g]
    set pb [sd xdacb${s}p 1 -1.5 -14.75 -16.5]
    set r [sd xdacb${s}p 0 1.5 -15.625]
    set g [gate xdacb${s}p b -13.7]
    drop -15.625 $trefp $r [list $trefp $r]
    drop -13.7 $tbhi $g [list $tbhi $g]
    sd xh${s}p 0 -0.5 $xnwp
    set src [sd xh${s}p 1 0.5 -28.5]
    set g [gate xh${s}p b -27.85]
    drop -28.5 $src $ynb2 [list $src $ynb2]
    drop -27.85 $tphb $g [list $tphb $g]

    # cap nodes straight up to the north edge on wide metal3
    foreach {net idx xa xb vias} [list $ba $iba -6.0 -8.5 [list $ya $ra $na $pa] \
            $bb $ibb -14.75 -16.5 [list $yb $rb $nb $pb] $bf $ibf -18.5 -21.0 [list $yf $rf $nf $pf]] {
        foreach x [list $xa $xb] {
            rect metal3 [expr {$x - 0.3}] [expr {[lindex $vias 0] - 0.3}] [expr {$x + 0.3}] $yn
            foreach y $vias { v2 $x $y }
        }
        label_port $net $idx metal3 [expr {$xa - 0.3}] [expr {$yn - 0.4}] [expr {$xa + 0.3}] $yn n
    }

    # flip output to the short and the north edge
    foreach x {-23.5 -25.5} { drop $x $no $po [list $no $tout $po] }
    rect metal3 -23.67 $po -23.33 $yn
    label_port $out $iout metal3 -23.67 [expr {$yn - 0.4}] -23.33 $yn n
    track $tout -25.5 -0.65

    # DAC controls from this half's edge
    foreach {net idx y x} [list $gal $igal $tlo -7.25 $gbl $igbl $tblo -15.625 $gah $igah $tahi -9.5 $gbh $igbh $tbhi -13.7] {
        track $y -$xe $x
        label_port $net $idx metal2 -$xe [expr {$y - 0.15}] [expr {-$xe + 0.4}] [expr {$y + 0.15}] w
    }
}
set mir 1

# OUTPUT SHORT
dev xshortn nfet_01v8_lvt 10 0.15 1 0.0 $ynb1 b
dev xshortp pfet_01v8 10 0.15 1 0.0 $ynb2 t
set no [sd xshortn 0 2.5 -0.65]
set ni [sd xshortn 1 -2.5 0.65]
set ng [gate xshortn t -2.6]
set po [sd xshortp 0 -2.5 -0.65]
set pi [sd xshortp 1 2.5 0.65]
set pg [gate xshortp b -3.9]
drop -0.65 $no $po [list $no $tout $po]
drop 0.65 $ni $pi [list $ni $tout $pi]

# clocks, references and vcmi up the middle
drop -2.6 $tps $ng [list $tps $ng]
drop -3.9 $t2psb $pg [list $pg]
drop -1.4 $ys $trefn [list $trefn]
drop 0.0 $ys $tvcmi [list $tvcmi]
drop 1.4 $ys $trefp [list $trefp]
track $tps -$xe $xe
track $tpsb -$xe $xe
track $trefn -15.625 15.625
track $tvcmi -11.65 11.65
track $trefp -15.625 15.625
track $tph -$xe 27.85
track $tphb -$xe 27.85
track $tpse -$xe 9.55
foreach {net idx x} {refp 13 1.4 refn 14 -1.4 vcmi 15 0.0} {
    label_port $net $idx metal3 [expr {$x - 0.17}] $ys [expr {$x + 0.17}] [expr {$ys + 0.4}] s
}
foreach {net idx y} [list ps 16 $tps psb 17 $tpsb pse 18 $tpse ph 19 $tph phb 20 $tphb] {
    label_port $net $idx metal2 -$xe [expr {$y - 0.15}] [expr {-$xe + 0.4}] [expr {$y + 0.15}] w
}

# NB RAILS AND WELL
rail $ynb1 -29.29 29.29 -$xe {-28.5 -22.12 -15.0 -11.0 -7.25 0.0 7.25 11.0 15.0 22.12 28.5}
rail $ynb2 -29.29 29.29 $xe {-28.5 -22.12 -15.0 -7.25 0.0 7.25 15.0 22.12 28.5}
rect nwell -29.56 [expr {$ynb2 - 11.93}] 29.56 [expr {$ynb2 + 0.265}]
label_port vss 30 metal2 -$xe [expr {$ynb1 - 0.15}] [expr {-$xe + 0.4}] [expr {$ynb1 + 0.15}] w
label_port vdd 29 metal2 [expr {$xe - 0.4}] [expr {$ynb2 - 0.15}] $xe [expr {$ynb2 + 0.15}] e

# OUTLINE AND OUTPUT
property FIXED_BBOX "[u -$xe] [u $ys] [u $xe] [u $yn]"
select top cell
writeall force
gds write switches1.gds
quit -noprompt

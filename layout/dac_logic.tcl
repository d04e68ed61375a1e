source [file join [file dirname [info script]] rows.tcl]

file mkdir build/layout
cd build/layout
drc off
snap internal
cellname rename (UNNAMED) dac_logic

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

source [file join [file dirname [info script]] draw.tcl]

proc cmfb1 {} {
    start_cell cmfb1

    # CAPS
    # Each side's caps are the mirror image of the other's, with the bottom-plate strips outward.
    set refresh1 [mim refresh1 10.46 10.46 -24.93 0 1]
    set sense1 [mim sense1 8.5 8.5 -11.11 0 1]
    set sense2 [mim sense2 8.5 8.5 0.75 0 0]
    set refresh2 [mim refresh2 10.46 10.46 12.61 0 0]

    # SWITCHES
    # One row of NMOS and one of PMOS, mirrored about the injection dummy. Strips leave sideways, the NMOS
    # downward to the lower channel and the PMOS upward to the upper one.
    set yn 22
    set yp 28
    set nmos {
        ref1 0.42 -16 {vbpref rb1} ph
        gate1 0.42 -12 {rb1 cmc} ps
        vcmn1 2 -8 {vcm ra1} ph
        outn1 2 -4 {ra1 outp} ps
        dummy 0.42 0 {cmc cmc} psb
        outn2 2 4 {outn ra2} ps
        vcmn2 2 8 {ra2 vcm} ph
        gate2 0.42 12 {cmc rb2} ps
        ref2 0.42 16 {rb2 vbpref} ph
    }
    set pmos {
        vcmp1 -8 {vcm ra1} phb
        outp1 -4 {ra1 outp} psb
        outp2 4 {outn ra2} psb
        vcmp2 8 {ra2 vcm} phb
    }

    # LOWER CHANNEL
    set lower [dict create vss 19.4 ph 18.7 ps 18.0 psb 17.3 vcm 16.6 ra1 15.9 ra2 15.9 rb1 15.2 rb2 15.2 \
        outp 14.5 outn 14.5 vbpref 13.8 cmc 13.1]
    set on [dict create]
    foreach {name w x strips gate} $nmos {
        set device [mos $name nfet_01v8_lvt $w 0.15 1 $x $yn]
        foreach k {0 1} net $strips {
            dict lappend on $net [exit_strip $device $k [dict get $lower $net]]
        }
        gate_bar $device $gate $gate top
        set bar [lindex [gate_bar $device $gate $gate bottom] 0]
        via13 $x $bar
        riser $x $bar [dict get $lower $gate]
        dict lappend on $gate $x
        dict lappend on vss {*}[ring_ext $device [dict get $lower vss]]
    }

    # UPPER CHANNEL
    set upper [dict create ra1 30.6 ra2 30.6 outp 31.3 outn 31.3 vcm 32.0 psb 32.7 phb 33.4 vdd 34.1]
    set up [dict create]
    foreach {name x strips gate} $pmos {
        set device [mos $name pfet_01v8 2 0.15 1 $x $yp]
        foreach k {0 1} net $strips {
            dict lappend up $net [exit_strip $device $k [dict get $upper $net]]
        }
        gate_bar $device $gate $gate bottom
        set bar [lindex [gate_bar $device $gate $gate top] 0]
        via13 $x $bar
        riser $x $bar [dict get $upper $gate]
        dict lappend up $gate $x
        dict lappend up vdd {*}[ring_ext $device [dict get $upper vdd]]
    }

    # CAP PLATES
    # The refresh caps are reached by risers of their own, the sense caps by the switch strips above them.
    set top 35.5
    foreach {net x} {ra1 -21.0 ra2 21.0} {
        set y [dict get $lower $net]
        via2 $x $y
        vwire metal3 $x $y 12.3
        via3 $x 12.3
        vwire metal4 $x 12.3 10.0 0.5
        dict lappend on $net $x
    }
    foreach {x y} {-14.75 10.86 14.75 10.86 -1.25 8.9 1.25 8.9} {
        vwire metal3 $x 22 $y
    }
    foreach x {-2.75 2.75} {
        vwire metal3 $x 22 11.0
        via3 $x 11.0
        vwire metal4 $x 11.0 8.0 0.5
    }

    # RISERS AND PINS
    foreach {net x} {ra1 -6 ra2 6} {
        riser $x [dict get $lower $net] [dict get $upper $net]
        dict lappend on $net $x
        dict lappend up $net $x
    }
    foreach {net x} {outp -2 outn 2 vcm -10 psb 10} {
        riser $x [dict get $lower $net] [dict get $upper $net]
        vwire metal3 $x [dict get $upper $net] $top
        dict lappend on $net $x
        dict lappend up $net $x
    }
    foreach {net x} {cmc -14 vbpref 14 ph -18 ps 18 vss -20} {
        via2 $x [dict get $lower $net]
        vwire metal3 $x [dict get $lower $net] $top
        dict lappend on $net $x
    }
    foreach {net x} {phb -6 vdd 6} {
        via2 $x [dict get $upper $net]
        vwire metal3 $x [dict get $upper $net] $top
        dict lappend up $net $x
    }
    foreach {net x} {outp -2 outn 2 vcm -10 psb 10 cmc -14 vbpref 14 ph -18 ps 18 vss -20 phb -6 vdd 6} {
        pin $net metal3 [expr {$x - 0.17}] [expr {$top - 0.5}] [expr {$x + 0.17}] $top
    }

    # TRACKS
    dict for {net xs} $on {
        track [dict get $lower $net] $xs
    }
    dict for {net xs} $up {
        track [dict get $upper $net] $xs
    }
}

cmfb1
finish_cell cmfb1

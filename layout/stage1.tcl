source [file join [file dirname [info script]] draw.tcl]

# PLACEMENT
# Ports of a block, read from the labels of its .mag file: name -> list of {layer x1 y1 x2 y2} in um
proc ports_of {cell} {
    set scale 0.01
    set ports [dict create]
    set file [open $cell.mag]
    foreach line [split [read $file] \n] {
        if {[lindex $line 0] eq "magscale"} {
            set scale [expr {0.01 * [lindex $line 1] / double([lindex $line 2])}]
        }
        if {[lindex $line 0] eq "rlabel" || [lindex $line 0] eq "flabel"} {
            set coords [expr {[lindex $line 0] eq "rlabel" ? [lrange $line 2 5] : [lrange $line 3 6]}]
            set rect {}
            foreach value $coords {
                lappend rect [expr {$value * $scale}]
            }
            dict lappend ports [lindex $line end] [list [lindex $line 1] {*}$rect]
        }
    }
    close $file
    return $ports
}

# A block with its own origin at x y, upright (n), upside down (v) or mirrored left to right (h)
proc place {cell name orient x y} {
    global placed
    box values 0 0 0 0
    if {$orient eq "n"} {
        getcell $cell child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell $orient child 0 0 parent ${x}um ${y}um
    }
    select clear
    dict set placed $name [list [ports_of $cell] $orient $x $y]
}

# Centre of a placed block's port: x y. A port drawn twice is picked by its own height, low or high.
proc at {name port {pick low}} {
    global placed
    lassign [dict get $placed $name] ports orient x0 y0
    set pieces [lsort -real -index 2 [dict get $ports $port]]
    lassign [expr {$pick eq "low" ? [lindex $pieces 0] : [lindex $pieces end]}] layer x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {($y1 + $y2) / 2.0}]
    switch $orient {
        v {return [list [expr {$x0 + $x}] [expr {$y0 - $y}]]}
        h {return [list [expr {$x0 - $x}] [expr {$y0 + $y}]]}
        default {return [list [expr {$x0 + $x}] [expr {$y0 + $y}]]}
    }
}

# ROUTING
# A metal3 port on a block's edge carried straight to a metal2 track at y
proc drop {name port y {pick low}} {
    lassign [at $name $port $pick] x edge
    vwire metal3 $x $edge $y
    via2 $x $y
    return $x
}

# A metal2 port on a block's side carried straight to a metal3 trunk at x
proc side {name port x} {
    lassign [at $name $port] edge y
    hwire metal2 $y $edge $x
    via2 $x $y
    return $y
}

# A metal3 trunk at x joining tracks or side stubs at the listed heights
proc trunk {x ys} {
    set ys [lsort -real $ys]
    vwire metal3 $x [lindex $ys 0] [lindex $ys end]
    foreach y $ys {
        via2 $x $y
    }
}

proc port_label {name x y {layer metal2}} {
    box [ongrid [expr {$x - 0.1}]]um [ongrid [expr {$y - 0.1}]]um [ongrid [expr {$x + 0.1}]]um [ongrid [expr {$y + 0.1}]]um
    label $name c $layer
    port make
}

proc stage1 {} {
    global placed
    set placed [dict create]
    set spans_q [dict create]
    start_cell stage1

    # FLOOR PLAN
    # Inputs, references and the comparators' thresholds meet in the bottom channel. The switches, caps, OTA
    # and CMFB stack up the middle, each facing the next across a channel of its own, and every net that
    # passes a block runs in a trunk beside it. The comparators flank the switches as mirror images.
    place switches1 switches1 n 0 10
    place comparator cmph n -66.6 10.8
    place comparator cmpl h 66.6 10.8
    place caps1 caps1 v 0 139
    place ota1 ota1 v 0 179
    place cmfb1 cmfb1 v 0 249.5
    place dac_logic dac_logic n -66.6 82

    # TRUNKS
    set left [dict create outp -39.3 vss -40.1 ps -40.9 psb -41.7 ph -42.5 phb -43.3 vcm -44.1 pse -44.9 \
        alo -45.7 blo -46.5 ahib -47.3 bhib -48.1]
    set right [dict create outn 39.3 vdd 40.1 ahi 45.7 bhi 46.5 alob 47.3 blob 48.1]
    set heights [dict create]

    # BOTTOM CHANNEL
    set bottom [dict create vss 0.7 vdd 1.5 vinp 2.3 vinn 3.0 refp 3.7 refn 4.4 vcm 5.1 vcmi 5.8 pse 6.5 lat 7.2]
    set spans [dict create]
    foreach {name port net} {
        cmph vinp vinp cmph vinn vinn cmph ctp_t vcm cmph ctn_t vcm cmph ctp_c refp cmph ctn_c refn
        cmpl vinp vinp cmpl vinn vinn cmpl ctp_t vcm cmpl ctn_t vcm cmpl ctp_c refn cmpl ctn_c refp
        switches1 vinp vinp switches1 vinn vinn switches1 refp refp switches1 refn refn switches1 vcmi vcmi
    } {
        dict lappend spans $net [drop $name $port [dict get $bottom $net]]
    }
    # Each comparator's supplies, early phase and latch clock on its sides
    foreach name {cmph cmpl} sign {-1 1} {
        lassign [at $name vss] x y
        via2 $x $y
        vwire metal3 $x $y [dict get $bottom vss]
        via2 $x [dict get $bottom vss]
        dict lappend spans vss $x
        foreach {port net out} {pe pse 84.5 lat lat 85.3 vdd vdd 86.1} {
            set x [expr {$sign * $out}]
            if {$port eq "vdd"} {
                lassign [at $name vdd] edge y
                via2 $edge $y
                hwire metal2 $y $edge $x
                via2 $x $y
            } else {
                set y [side $name $port $x]
            }
            trunk $x [list $y [dict get $bottom $net]]
            dict lappend spans $net $x
        }
    }

    # SWITCH SIDES
    foreach port {ps psb ph phb pse vss} {
        dict lappend heights $port [side switches1 $port [dict get $left $port]]
    }
    dict lappend heights vdd [side switches1 vdd [dict get $right vdd]]
    foreach net {vss vcm pse} {
        dict lappend heights $net [dict get $bottom $net]
        dict lappend spans $net [dict get $left $net]
    }
    dict lappend heights vdd [dict get $bottom vdd]
    dict lappend spans vdd [dict get $right vdd] -49.3
    dict lappend spans vss -87.7
    dict for {net y} $bottom {
        track $y [dict get $spans $net]
        port_label $net [tcl::mathfunc::min {*}[dict get $spans $net]] $y
    }

    # DECISIONS
    # The upper comparator's decisions reach the decoder in the channel between them, the lower one's over the
    # switches on metal4, which the switches do not use.
    set channel [dict create qh 79.5 qhb 80.5]
    foreach {name port net} {cmph q qh cmph qb qhb dac_logic qh qh dac_logic qhb qhb} {
        dict lappend spans_q $net [drop $name $port [dict get $channel $net]]
    }
    dict for {net xs} $spans_q {
        track [dict get $channel $net] $xs
    }
    port_label qh [lindex [dict get $spans_q qh] 0] [dict get $channel qh]
    foreach {port net y} {q ql 77.5 qb qlb 78.5} {
        lassign [at cmpl $port] x1 edge
        vwire metal3 $x1 $edge $y
        via3 $x1 $y
        lassign [at dac_logic $net] x2 top
        hwire metal4 $y $x1 $x2 0.4
        via3 $x2 $y
        vwire metal3 $x2 $y $top
    }
    lassign [at dac_logic ql] x y
    port_label ql $x [expr {$y - 1.0}] metal3

    # DECODER OUTPUTS AND SUPPLIES
    # Each switch half's DAC controls run above the decoder to a trunk beside that half. The right half's pass
    # under the cap array above the two metal2 tracks that join its Cf units.
    set channel [dict create alo 99.0 blo 99.7 ahib 100.4 bhib 101.1 ph 101.8 ahi 102.6 bhi 103.3 alob 104.0 \
        blob 104.7]
    foreach net {ahi bhi alob blob alo blo ahib bhib} {
        set x [drop dac_logic $net [dict get $channel $net] high]
        set trunk [expr {[dict exists $left $net] ? [dict get $left $net] : [dict get $right $net]}]
        track [dict get $channel $net] [list $x $trunk]
        dict lappend heights $net [dict get $channel $net] [side switches1 $net $trunk]
    }
    set y [side dac_logic ph -81.5]
    trunk -81.5 [list $y [dict get $channel ph]]
    track [dict get $channel ph] [list -81.5 [dict get $left ph]]
    dict lappend heights ph [dict get $channel ph]
    trunk -87.7 [list [side dac_logic vss -87.7] [dict get $bottom vss]]
    trunk -49.3 [list [side dac_logic vdd -49.3] [dict get $bottom vdd]]

    # SWITCHES TO CAPS
    set channel [dict create bap 90.2 ban 90.2 bfp 90.9 bfn 90.9 xp 91.6 xn 91.6 outp 92.3 outn 92.3 bbp 93.0 bbn 93.7]
    set spans [dict create]
    foreach net {bap ban bfp bfn xp xn bbp bbn outp outn} {
        dict lappend spans $net [drop switches1 $net [dict get $channel $net]]
    }
    foreach net {bap ban bfp bfn xp xn bbp bbn} {
        dict lappend spans $net [drop caps1 $net [dict get $channel $net] high]
    }
    dict lappend spans outp [dict get $left outp]
    dict lappend spans outn [dict get $right outn]
    dict lappend heights outp [dict get $channel outp]
    dict lappend heights outn [dict get $channel outn]
    dict for {net y} $channel {
        track $y [dict get $spans $net]
    }

    # CAPS TO OTA
    # The summing nodes cross straight over, each side the mirror image of the other.
    set channel [dict create vss 147.0 ib 147.7 xn 148.5 xp 148.5]
    set spans [dict create]
    foreach {name port net} {caps1 xn xn caps1 xp xp ota1 inp xn ota1 inn xp caps1 vss vss ota1 ib ib} {
        dict lappend spans $net [drop $name $port [dict get $channel $net]]
    }
    dict lappend spans vss [dict get $left vss]
    dict lappend heights vss [dict get $channel vss]
    dict for {net y} $channel {
        track $y [dict get $spans $net]
    }
    lassign [at ota1 ib] x y
    port_label ib $x [dict get $channel ib]

    # OTA TO CMFB
    set channel [dict create vss 205.0 outp 205.7 outn 205.7 cmc 206.4 vbpref 207.1 vdd 207.8 ps 208.5 ph 209.2 \
        phb 209.9 psb 210.6 vcm 211.3]
    set spans [dict create]
    foreach {name port net} {
        ota1 outp outp ota1 outn outn ota1 cmc cmc ota1 vbpref vbpref ota1 vdd vdd ota1 vss vss ota1 ps ps
        cmfb1 outp outp cmfb1 outn outn cmfb1 cmc cmc cmfb1 vbpref vbpref cmfb1 vdd vdd cmfb1 vss vss
        cmfb1 ps ps cmfb1 ph ph cmfb1 phb phb cmfb1 psb psb cmfb1 vcm vcm
    } {
        dict lappend spans $net [drop $name $port [dict get $channel $net]]
    }
    dict for {net x} $left {
        if {[dict exists $channel $net]} {
            dict lappend spans $net $x
            dict lappend heights $net [dict get $channel $net]
        }
    }
    dict for {net x} $right {
        if {[dict exists $channel $net]} {
            dict lappend spans $net $x
            dict lappend heights $net [dict get $channel $net]
        }
    }
    dict for {net y} $channel {
        track $y [dict get $spans $net]
    }

    # TRUNKS
    dict for {net x} [dict merge $left $right] {
        trunk $x [dict get $heights $net]
    }

    # PORTS
    foreach {name port net} {cmph q qh cmpl q ql} {
        lassign [at $name $port] x y
        vwire metal3 $x $y [expr {$y + 1.0}]
        port_label $net $x [expr {$y + 0.5}] metal3
    }
    foreach {net port x} {ps ps -40.9 psb psb -41.7 ph ph -42.5 phb phb -43.3 voutp outp -39.3 voutn outn 39.3} {
        port_label $net $x [dict get $channel $port]
    }
}

stage1
finish_cell stage1

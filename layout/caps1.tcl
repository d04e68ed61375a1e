source [file join [file dirname [info script]] draw.tcl]

proc via4 {x y} {
    rect metal4 [expr {$x - 0.7}] [expr {$y - 0.7}] [expr {$x + 0.7}] [expr {$y + 0.7}]
    rect metal5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
}

proc caps1 {} {
    start_cell caps1

    # ARRAY
    # Six columns by four rows of 100 fF units, the outer ring dummies. Each side's Cs (its a and b halves on
    # opposite corners) and each side's two Cf units have their centroid at the array's centre, and the right
    # half is the mirror image of the left with the two sides exchanged. The left half is flipped so that every bottom-plate strip faces out.
    set w 6.92
    set plate [expr {$w + 1.86}]
    set pitch_x [expr {$plate + 3.5}]
    set pitch_y [expr {$w + 0.4 + 2.0}]
    set units {
        1 1 csap bap xp   2 1 cf1n bfn xn   3 1 cf1p bfp xp   4 1 csan ban xn
        1 2 csbn bbn xn   2 2 cf2p bfp xp   3 2 cf2n bfn xn   4 2 csbp bbp xp
    }
    set active [dict create]
    foreach {col row name bottom top} $units {
        dict set active $col,$row [list $name $bottom $top]
    }
    set cells [dict create]
    for {set col 0} {$col < 6} {incr col} {
        for {set row 0} {$row < 4} {incr row} {
            set x0 [expr {-3 * $pitch_x + 1.75 + $col * $pitch_x}]
            set y0 [expr {(3 - $row) * $pitch_y}]
            set flip [expr {$col < 3}]
            set name [expr {[dict exists $active $col,$row] ? [lindex [dict get $active $col,$row] 0] : "dummy${col}${row}"}]
            dict set cells $col,$row [mim $name $w $w $x0 $y0 $flip]
        }
    }

    # DUMMIES
    # Both plates of every dummy are joined by metal4 lines along the ring, which reach vss at the bottom.
    set centres {}
    foreach key {0,0 5,0 0,3 5,3} {
        set cap [dict get $cells $key]
        lappend centres [expr {([dict get $cap capm_left] + [dict get $cap capm_right]) / 2.0}] \
            [expr {([dict get $cap bottom] + [dict get $cap top]) / 2.0}]
    }
    lassign $centres left upper right - - lower
    hwire metal4 $upper $left $right 1.0
    hwire metal4 $lower $left $right 1.0
    vwire metal4 $left $lower $upper 1.0
    vwire metal4 $right $lower $upper 1.0
    dict for {key cap} $cells {
        if {[dict exists $active $key]} {
            continue
        }
        set mid [expr {([dict get $cap bottom] + [dict get $cap top]) / 2.0}]
        if {[dict get $cap capm_left] > [dict get $cap left] + 1} {
            hwire metal4 $mid [expr {[dict get $cap left] + 0.1}] [expr {[dict get $cap capm_left] + 0.6}] 0.6
        } else {
            hwire metal4 $mid [expr {[dict get $cap capm_right] - 0.6}] [expr {[dict get $cap right] - 0.1}] 0.6
        }
    }
    set corner [expr {[dict get [dict get $cells 0,3] left] + 1.0}]

    # BOTTOM PLATES
    # Each active unit reaches a metal3 line in the channel on its strip side. The upper unit takes the line
    # nearer the column, so that the lower unit's stub crosses nothing.
    set top 39.0
    set bottom -7.0
    set lines [dict create]
    foreach {col row name net topnet} $units {
        set cap [dict get $cells $col,$row]
        set mid [expr {([dict get $cap bottom] + [dict get $cap top]) / 2.0}]
        if {$col < 3} {
            set edge [dict get $cap left]
            set channel [expr {$edge - 1.75}]
            set x [expr {$row == 1 ? $channel + 0.32 : $channel - 0.32}]
        } else {
            set edge [dict get $cap right]
            set channel [expr {$edge + 1.75}]
            set x [expr {$row == 1 ? $channel - 0.32 : $channel + 0.32}]
        }
        set beyond [expr {$x + ($x < $edge ? -0.17 : 0.17)}]
        hwire metal3 $mid $edge $beyond 0.4
        dict lappend lines $net [list $x [expr {$mid - 0.2}]]
    }

    # The Cf units of each side meet above the array, where the first line of each carries on to its pin.
    foreach {net y} {bfp 37.0 bfn 37.7} {
        set xs {}
        foreach line [dict get $lines $net] {
            lassign $line x mid
            via2 $x $y
            lappend xs $x
        }
        track $y $xs
        set xs [lsort -real $xs]
        set end [expr {$net eq "bfp" ? [lindex $xs 0] : [lindex $xs end]}]
        foreach line [dict get $lines $net] {
            lassign $line x mid
            vwire metal3 $x $mid [expr {$x == $end ? $top : $y}]
            if {$x == $end} {
                pin $net metal3 [expr {$x - 0.17}] [expr {$top - 0.5}] [expr {$x + 0.17}] $top
            }
        }
    }
    foreach net {bap bbn ban bbp} {
        lassign [lindex [dict get $lines $net] 0] x mid
        vwire metal3 $x $mid $top
        pin $net metal3 [expr {$x - 0.17}] [expr {$top - 0.5}] [expr {$x + 0.17}] $top
    }

    # TOP PLATES
    # Metal5 lines down each column to a metal4 bar for each side below the array, the upper unit on the
    # outer line. The upper Cs a units carry on upward to the pins at the top.
    set bars [dict create xp -2.5 xn -4.7]
    set spans [dict create]
    set gap [expr {2 * $pitch_y - 1.0}]
    foreach {col row name net topnet} $units {
        set cap [dict get $cells $col,$row]
        set centre [expr {([dict get $cap capm_left] + [dict get $cap capm_right]) / 2.0}]
        set outer [expr {($col < 3) == ($row == 1) ? -1.8 : 1.8}]
        set x [expr {$centre + $outer}]
        set bar [dict get $bars $topnet]
        # The via4 sits in the gap between the rows, off the cap contact.
        if {$row == 1} {
            vwire metal4 $x [expr {[dict get $cap capm_bottom] + 0.5}] $gap 1.4
        } else {
            vwire metal4 $x [expr {[dict get $cap capm_top] - 0.5}] $gap 1.4
        }
        via4 $x $gap
        via4 $x $bar
        vwire metal5 $x $bar $gap 1.6
        dict lappend spans $topnet $x
        if {$name eq "csap" || $name eq "csan"} {
            vwire metal5 $x $gap [expr {$top - 0.8}] 1.6
            via4 $x [expr {$top - 0.8}]
            via3 $x [expr {$top - 0.8}]
            vwire metal3 $x [expr {$top - 0.8}] $top
            pin $topnet metal3 [expr {$x - 0.17}] [expr {$top - 0.5}] [expr {$x + 0.17}] $top
        }
    }
    vwire metal3 $corner 0.1 $bottom
    pin vss metal3 [expr {$corner - 0.17}] $bottom [expr {$corner + 0.17}] [expr {$bottom + 0.5}]
    dict for {net y} $bars {
        set xs [lsort -real [dict get $spans $net]]
        hwire metal4 $y [expr {[lindex $xs 0] - 0.7}] [expr {[lindex $xs end] + 0.7}] 1.4
        set x [expr {$net eq "xp" ? 2.0 : -2.0}]
        via3 $x $y
        vwire metal3 $x $y $bottom
        pin $net metal3 [expr {$x - 0.17}] $bottom [expr {$x + 0.17}] [expr {$bottom + 0.5}]
    }
}

caps1
finish_cell caps1

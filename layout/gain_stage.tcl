# Layout of gain_stage from the kit's Magic device generators; coordinates in um

proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc set_box {x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
}

# The generators draw at the origin of the edit cell, so each device gets a cell of its own
proc device_cell {cell device values} {
    load $cell -silent
    box values 0 0 0 0
    set parameters [sky130::${device}_defaults]
    foreach {key value} $values {
        dict set parameters $key $value
    }
    sky130::${device}_draw $parameters
}

proc place {cell x y {orientation 0}} {
    set_box $x $y $x $y
    getcell $cell $orientation child 0 0
}

proc rect {layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    paint $layer
}

# straight wire along x or y
proc wire {layer x1 y1 x2 y2 width} {
    set half [expr {$width / 2.0}]
    if {$y1 == $y2} {
        rect $layer $x1 [expr {$y1 - $half}] $x2 [expr {$y1 + $half}]
    } else {
        rect $layer [expr {$x1 - $half}] $y1 [expr {$x1 + $half}] $y2
    }
}

# via stack from metal "from" up to metal "to"
proc via {from to x y} {
    set sizes {1 0.26 2 0.28 3 0.32}
    for {set level $from} {$level < $to} {incr level} {
        set half [expr {[dict get $sizes $level] / 2.0}]
        set_box [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        sky130::via${level}_draw
    }
}

# Substrate tap ring on the centre line of a rectangle. Only its left and right
# sides carry metal1, so that wires in metal1 can cross the top and bottom.
proc tap_ring {x1 y1 x2 y2} {
    set parameters [dict merge $sky130::ruleset {
        plus_diff_type psd plus_contact_type psc sub_type psub guard_sub_type psub
        full_metal 1 rlcov 100 tbcov 100 grc 1 glc 1 gtc 1 gbc 1
        viagl 100 viagr 100 viagt 0 viagb 0
    }]
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {($y1 + $y2) / 2.0}]
    set_box $x $y $x $y
    sky130::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] $parameters
}

proc pin {name layer x y} {
    set_box [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
}

proc draw_gain_stage {} {
    # devices
    device_cell gain_stage_pair sky130_fd_pr__nfet_01v8 {w 5 l 0.3 nf 26 guard 0}
    device_cell gain_stage_tail_left sky130_fd_pr__nfet_01v8 {w 4 l 0.5 nf 19 guard 0}
    device_cell gain_stage_diode sky130_fd_pr__nfet_01v8 {w 4 l 0.5 nf 3 guard 0}
    device_cell gain_stage_tail_right sky130_fd_pr__nfet_01v8 {w 4 l 0.5 nf 18 guard 0}
    device_cell gain_stage_load sky130_fd_pr__res_high_po_2p85 {l 6.71 nx 6 guard 0}
    device_cell gain_stage_feedback sky130_fd_pr__res_high_po_1p41 {l 12.3 nx 6 guard 0}
    device_cell gain_stage_cf sky130_fd_pr__cap_mim_m3_1 {w 5.4 l 5.4}

    load gain_stage -silent
    box values 0 0 0 0

    # floorplan, rows from the bottom
    set tail_y 0.0
    set pair_y [expr {$tail_y + 8.3}]
    set load_y [expr {$pair_y + 14.2}]
    set feedback_y [expr {$load_y + 16.4}]
    set cap_y [expr {$feedback_y + 16.6}]
    set edge_x 19.8
    set bottom_y [expr {$tail_y - 4.9}]
    set top_y [expr {$cap_y + 4.8}]

    # vertical trunks in metal3: outp and inp on the left, outn and inn on the right
    set out_x 13.0
    set in_x 15.5
    set tail_x 9.0

    # Tail row: M3 in two pieces (18 and 17 fingers) with M0 between them.
    # Every island has a dummy finger on its outer end, with gate, source and
    # drain on one net; M0 has one on each side.
    set pitch 0.79
    set left_x -9.98
    set right_x 9.585
    place gain_stage_tail_left $left_x $tail_y
    place gain_stage_diode 0 $tail_y
    place gain_stage_tail_right $right_x $tail_y
    tap_ring -18.6 [expr {$tail_y - 3.9}] 18.6 [expr {$tail_y + 3.0}]
    set left_stripes {}
    for {set i 0} {$i <= 19} {incr i} {
        lappend left_stripes [expr {$left_x + ($i - 9.5) * $pitch}]
    }
    set right_stripes {}
    for {set i 0} {$i <= 18} {incr i} {
        lappend right_stripes [expr {$right_x + ($i - 9) * $pitch}]
    }
    set diode_stripes {-1.185 -0.395 0.395 1.185}

    # vss and tail over the stripes, ib below the row
    set vss_track [expr {$tail_y - 1.0}]
    set tail_track [expr {$tail_y + 1.0}]
    set ib_track [expr {$tail_y - 3.0}]
    wire m2 -18.6 $vss_track 18.6 $vss_track 1.0
    wire m2 [expr {[lindex $left_stripes 2] - 0.3}] $tail_track [expr {[lindex $left_stripes 18] + 0.3}] $tail_track 0.6
    wire m2 [expr {[lindex $right_stripes 0] - 0.3}] $tail_track [expr {[lindex $right_stripes 16] + 0.3}] $tail_track 0.6
    wire m2 0.2 $tail_track 1.38 $tail_track 0.6
    wire m2 [expr {-$edge_x - 0.4}] $ib_track [expr {[lindex $right_stripes 17] - 0.4}] $ib_track 0.5
    via 1 2 -18.6 $vss_track
    via 1 2 18.6 $vss_track
    for {set i 0} {$i <= 19} {incr i} {
        via 1 2 [lindex $left_stripes $i] [expr {($i == 0 || $i % 2) ? $vss_track : $tail_track}]
    }
    for {set i 0} {$i <= 18} {incr i} {
        via 1 2 [lindex $right_stripes $i] [expr {($i % 2 || $i == 18) ? $vss_track : $tail_track}]
    }
    foreach x $diode_stripes y [list $vss_track $vss_track $tail_track $tail_track] {
        via 1 2 $x $y
    }

    # gate bars over the poly contacts at both ends of the fingers; M0's drain
    # and its outer dummy join the bar of the diode
    foreach end {-1 1} {
        set y1 [expr {$tail_y + $end * 2.16}]
        set y2 [expr {$tail_y + $end * 2.39}]
        rect m1 [expr {[lindex $left_stripes 1] + 0.165}] $y1 [expr {[lindex $left_stripes 19] - 0.165}] $y2
        rect m1 [expr {[lindex $right_stripes 0] + 0.165}] $y1 [expr {[lindex $right_stripes 17] - 0.165}] $y2
        rect m1 -0.23 $y1 1.3 $y2
        rect m1 1.07 [expr {$tail_y + $end * 1.9}] 1.3 $y2
        foreach {stripe toward} [list [lindex $left_stripes 0] 1 -1.185 1 [lindex $right_stripes 18] -1] {
            set inner [expr {$stripe - $toward * 0.115}]
            rect m1 $inner [expr {$tail_y + $end * 1.9}] [expr {$stripe + $toward * 0.115}] $y2
            rect m1 $inner $y1 [expr {$stripe + $toward * 0.625}] $y2
        }
    }
    foreach x [list [lindex $left_stripes 5] [lindex $left_stripes 14] 0.395 \
                   [lindex $right_stripes 4] [lindex $right_stripes 13]] {
        wire m1 $x [expr {$tail_y - 2.2}] $x $ib_track 0.26
        via 1 2 $x $ib_track
    }

    # tail up to the pair
    foreach side {-1 1} {
        set x [expr {$side * $tail_x}]
        wire m3 $x [expr {$tail_track - 0.3}] $x [expr {$pair_y + 0.3}] 0.6
        via 2 3 $x $tail_track
        via 2 3 $x $pair_y
    }

    # Input pair: one strip of 26 fingers in units of two fingers around a shared
    # drain, ABBA ABBA ABBA from the left, a dummy finger tied to tail at each end.
    # M1 takes its gates from the bars above the strip and M2 from those below.
    set pitch 0.59
    place gain_stage_pair 0 $pair_y
    tap_ring -8.6 [expr {$pair_y - 4.5}] 8.6 [expr {$pair_y + 4.5}]
    set stripes {}
    for {set i 0} {$i <= 26} {incr i} {
        lappend stripes [expr {($i - 13) * $pitch}]
    }
    set first [expr {[lindex $stripes 0] - 0.2}]
    set last [expr {[lindex $stripes 26] + 0.2}]

    wire m2 [expr {-$out_x - 0.3}] [expr {$pair_y + 1.6}] $last [expr {$pair_y + 1.6}] 0.6
    wire m2 [expr {-$tail_x - 0.3}] $pair_y [expr {$tail_x + 0.3}] $pair_y 0.8
    wire m2 $first [expr {$pair_y - 1.6}] [expr {$out_x + 0.3}] [expr {$pair_y - 1.6}] 0.6
    wire m2 [expr {-$in_x - 0.3}] [expr {$pair_y + 3.6}] $last [expr {$pair_y + 3.6}] 0.5
    wire m2 $first [expr {$pair_y - 3.6}] [expr {$in_x + 0.3}] [expr {$pair_y - 3.6}] 0.5

    foreach i {0 1 3 5 7 9 11 13 15 17 19 21 23 25 26} {
        via 1 2 [lindex $stripes $i] $pair_y
    }
    foreach unit {0 1 2 3 4 5 6 7 8 9 10 11} side {1 -1 -1 1 1 -1 -1 1 1 -1 -1 1} {
        set drain [lindex $stripes [expr {2 * $unit + 2}]]
        via 1 2 $drain [expr {$pair_y + $side * 1.6}]
        foreach end {-1 1} {
            rect m1 [expr {$drain - 0.44}] [expr {$pair_y + $end * 2.66}] [expr {$drain + 0.44}] [expr {$pair_y + $end * 2.89}]
        }
        wire m1 $drain [expr {$pair_y + $side * 2.66}] $drain [expr {$pair_y + $side * 3.6}] 0.26
        via 1 2 $drain [expr {$pair_y + $side * 3.6}]
    }
    foreach {stripe toward} [list [lindex $stripes 0] 1 [lindex $stripes 26] -1] {
        set inner [expr {$stripe - $toward * 0.115}]
        foreach end {-1 1} {
            rect m1 $inner [expr {$pair_y + $end * 2.4}] [expr {$stripe + $toward * 0.115}] [expr {$pair_y + $end * 2.89}]
            rect m1 $inner [expr {$pair_y + $end * 2.66}] [expr {$stripe + $toward * 0.44}] [expr {$pair_y + $end * 2.89}]
        }
    }

    # Loads: RL1 RL2 RL2 RL1, each a series pair of halves, dummies at the ends.
    # The halves join at the top; the bottoms are outp vdd outn vdd from the left.
    set pitch 3.33
    place gain_stage_load 0 $load_y
    tap_ring -10.5 [expr {$load_y - 6.4}] 10.5 [expr {$load_y + 6.4}]
    set segments {}
    for {set i 0} {$i <= 5} {incr i} {
        lappend segments [expr {($i - 2.5) * $pitch}]
    }
    set top [expr {$load_y + 4.6675}]
    set bottom [expr {$load_y - 4.6675}]
    rect m1 [lindex $segments 2] [expr {$top - 0.9}] [lindex $segments 3] [expr {$top + 0.9}]
    via 1 2 [lindex $segments 1] $top
    via 1 2 [lindex $segments 4] $top
    wire m2 [lindex $segments 1] $top [lindex $segments 4] $top 0.5
    foreach side {-1 1} {
        foreach y [list $top $bottom] {
            rect m1 [expr {$side * 10.5}] [expr {$y - 0.9}] [expr {$side * 9.0}] [expr {$y + 0.9}]
        }
    }
    set out_level [expr {$pair_y + 5.4}]
    set supply_level [expr {$pair_y + 6.8}]
    foreach i {1 2 3 4} level [list $out_level $supply_level $out_level $supply_level] {
        set x [lindex $segments $i]
        wire m1 $x [expr {$bottom + 0.5}] $x $level 0.4
        via 1 2 $x $level
    }
    wire m2 [expr {-$out_x - 0.3}] $out_level [expr {[lindex $segments 1] + 0.2}] $out_level 0.5
    wire m2 [expr {[lindex $segments 3] - 0.2}] $out_level [expr {$out_x + 0.3}] $out_level 0.5
    wire m2 [expr {-$edge_x - 0.4}] $supply_level [expr {$edge_x + 0.4}] $supply_level 0.6

    # Feedback: RF1 RF2 RF2 RF1 in halves as the loads, joined at the bottom.
    # The tops are inp outn inn outp from the left, each on a level of its own.
    set pitch 1.89
    place gain_stage_feedback 0 $feedback_y
    tap_ring -6.2 [expr {$feedback_y - 9.2}] 6.2 [expr {$feedback_y + 9.2}]
    set segments {}
    for {set i 0} {$i <= 5} {incr i} {
        lappend segments [expr {($i - 2.5) * $pitch}]
    }
    set top [expr {$feedback_y + 7.4475}]
    set bottom [expr {$feedback_y - 7.4475}]
    rect m1 [lindex $segments 2] [expr {$bottom - 0.9}] [lindex $segments 3] [expr {$bottom + 0.9}]
    via 1 2 [lindex $segments 1] $bottom
    via 1 2 [lindex $segments 4] $bottom
    wire m2 [lindex $segments 1] $bottom [lindex $segments 4] $bottom 0.5
    foreach side {-1 1} {
        foreach y [list $top $bottom] {
            rect m1 [expr {$side * 6.2}] [expr {$y - 0.9}] [expr {$side * 4.9}] [expr {$y + 0.9}]
        }
    }
    set ends [list [expr {-$in_x}] $out_x $in_x [expr {-$out_x}]]
    foreach i {1 2 3 4} rise {0.9 1.8 3.6 2.7} end $ends {
        set x [lindex $segments $i]
        set level [expr {$feedback_y + 9.2 + $rise}]
        wire m1 $x [expr {$top - 0.5}] $x $level 0.4
        via 1 2 $x $level
        wire m2 $x $level [expr {$end + ($end > 0 ? 0.3 : -0.3)}] $level 0.5
        via 2 3 $end $level
    }

    # Feedback capacitors side by side, the right one mirrored, so that both
    # bottom plate contacts face the middle
    foreach side {-1 1} orientation {0 h} {
        place gain_stage_cf [expr {$side * 4.5}] $cap_y $orientation
        wire m3 [expr {$side * 8.0}] $cap_y [expr {$side * ($out_x + 0.3)}] $cap_y 1.0
        set x [expr {$side * 5.23}]
        set route [expr {$cap_y + 3.6}]
        wire m4 $x [expr {$cap_y + 2.3}] $x [expr {$route + 0.25}] 0.6
        wire m4 $x $route [expr {$side * ($in_x + 0.3)}] $route 0.5
        via 3 4 [expr {$side * $in_x}] $route
    }

    # trunks
    foreach side {-1 1} {
        set x [expr {$side * $out_x}]
        wire m3 $x [expr {$pair_y - 1.9}] $x [expr {$cap_y + 0.5}] 0.6
        via 2 3 $x [expr {$pair_y - $side * 1.6}]
        via 2 3 $x $out_level
        set x [expr {$side * $in_x}]
        wire m3 $x [expr {$pair_y - 3.9}] $x [expr {$cap_y + 3.85}] 0.6
        via 2 3 $x [expr {$pair_y - $side * 3.6}]
    }

    # cell ring, joined to the ring of every group
    tap_ring -$edge_x $bottom_y $edge_x $top_y
    foreach {inner y} [list 18.6 [expr {$tail_y - 0.45}] 8.6 $pair_y 10.5 $load_y 6.2 $feedback_y] {
        foreach side {-1 1} {
            wire m1 [expr {$side * $inner}] $y [expr {$side * $edge_x}] $y 0.5
        }
    }

    # ports
    pin inp m3 -$in_x [expr {$cap_y + 2.0}]
    pin inn m3 $in_x [expr {$cap_y + 2.0}]
    pin outp m3 -$out_x [expr {$cap_y - 1.0}]
    pin outn m3 $out_x [expr {$cap_y - 1.0}]
    pin ib m2 [expr {-$edge_x - 0.2}] $ib_track
    pin vdd m2 [expr {$edge_x + 0.2}] $supply_level
    pin vss m1 -$edge_x $pair_y
}

# Magic exits with 0 after a failed script, so a failure is caught here and returned
if {[catch {
    draw_gain_stage
    file mkdir build/layout
    gds write build/layout/gain_stage.gds
} problem]} {
    puts stderr "gain_stage: $problem"
    exit 1
}
quit -noprompt

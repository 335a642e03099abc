# The limiter's two resistor-loaded stages and its fast hysteresis, from the kit's Magic
# device generators. Coordinates are in um, snapped to Magic's 5 nm grid.

proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

namespace eval limiter {
    # Straight wire between two points on one axis, ends grown by half the width
    proc wire {layer width x1 y1 x2 y2} {
        set half [expr {$width / 2.0}]
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }

    # Via with its metal pads. The lower pad of via1 is stretched along dir (v or h) only,
    # so that it fits between a gate contact and the strip next to it.
    proc via {cut x y {dir v}} {
        switch $cut {
            via1 { set size 0.26; set lower m1; set upper m2 }
            via2 { set size 0.28; set lower m2; set upper m3 }
        }
        set half [expr {$size / 2.0}]
        set grow [expr {$half + 0.05}]
        rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        rect $upper [expr {$x - $grow}] [expr {$y - $grow}] [expr {$x + $grow}] [expr {$y + $grow}]
        if {$cut ne "via1"} {
            rect $lower [expr {$x - $grow}] [expr {$y - $grow}] [expr {$x + $grow}] [expr {$y + $grow}]
        } elseif {$dir eq "v"} {
            rect $lower [expr {$x - $half}] [expr {$y - $grow}] [expr {$x + $half}] [expr {$y + $grow}]
        } else {
            rect $lower [expr {$x - $grow}] [expr {$y - $half}] [expr {$x + $grow}] [expr {$y + $half}]
        }
    }

    # first metal up to the third
    proc stack {x y {dir v}} {
        via via1 $x $y $dir
        via via2 $x $y
    }

    proc device {cell kind params} {
        load $cell -silent
        box values 0 0 0 0
        sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] $params]
    }

    proc place {cell x y} {
        box values [um $x] [um $y] [um $x] [um $y]
        getcell $cell 0 child 0 0 parent [um $x] [um $y]
    }

    # Tap ring on contact centre lines, local interconnect and first metal all round. An
    # nwell ring gets an n-well band of the given surround.
    proc ring {x1 y1 x2 y2 tap {band 0}} {
        if {$tap eq "nwell"} {
            set diffusion nsd
            set contact nsc
        } else {
            set diffusion psd
            set contact psc
        }
        set sides [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2 $x1 $y1 $x1 $y2 $x2 $y1 $x2 $y2]
        foreach {xa ya xb yb} $sides {
            wire $diffusion 0.17 $xa $ya $xb $yb
            wire li 0.17 $xa $ya $xb $yb
            if {$band > 0} {
                wire nwell [expr {0.17 + 2 * $band}] $xa $ya $xb $yb
            }
        }
        foreach y [list $y1 $y2] {
            foreach layer [list $contact mcon] {
                rect $layer [expr {$x1 + 0.5}] [expr {$y - 0.085}] [expr {$x2 - 0.5}] [expr {$y + 0.085}]
            }
        }
        foreach x [list $x1 $x2] {
            foreach layer [list $contact mcon] {
                rect $layer [expr {$x - 0.085}] [expr {$y1 + 0.3}] [expr {$x + 0.085}] [expr {$y2 - 0.3}]
            }
        }
        foreach {xa ya xb yb} $sides {
            wire m1 0.23 $xa $ya $xb $yb
        }
    }

    # A gate contact left without a via is too small alone in first metal
    proc pad {x y} {
        rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    }

    proc pin {name layer x y} {
        box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
        label $name c $layer
        port make
    }

    # Input pair of one stage: a strip of 14 fingers at pitch 0.48, a dummy finger on tail
    # at each end and six units of two fingers around a shared drain, A B B A A B. Each
    # unit's two gates are joined by poly bars at both ends, since the generator contacts
    # alternate fingers only: A takes its gates from the top, B from the bottom.
    proc pair {x y} {
        place limiter_pair $x $y
        set pitch 0.48
        for {set i 0} {$i <= 14} {incr i} {
            set strip($i) [expr {$x + ($i - 7) * $pitch}]
        }
        foreach k {1 2 3 4 5 6} kind {A B B A A B} {
            set left [expr {$strip([expr {2 * $k}]) - $pitch / 2.0}]
            set right [expr {$left + $pitch}]
            rect poly [expr {$left - 0.165}] [expr {$y + 3.11}] [expr {$right + 0.09}] [expr {$y + 3.44}]
            rect poly [expr {$left - 0.09}] [expr {$y - 3.44}] [expr {$right + 0.165}] [expr {$y - 3.11}]
            if {$kind eq "A"} {
                via via1 [expr {$strip([expr {2 * $k}])}] [expr {$y + 1.5}]
                via via1 $left [expr {$y + 3.275}] h
                pad $right [expr {$y - 3.275}]
            } else {
                pad $left [expr {$y + 3.275}]
                via via1 [expr {$strip([expr {2 * $k}])}] [expr {$y - 1.5}]
                via via1 $right [expr {$y - 3.275}] h
            }
        }
        for {set i 1} {$i <= 13} {incr i 2} {
            via via1 $strip($i) $y
        }
        via via1 $strip(0) $y
        via via1 $strip(14) $y
        wire m2 0.4 $strip(0) $y $strip(14) $y

        # dummy gates to the outer strips
        set end [expr {$strip(0) + $pitch / 2.0}]
        rect m1 [expr {$strip(0) - 0.115}] [expr {$y - 3.39}] [expr {$end + 0.145}] [expr {$y - 3.16}]
        rect m1 [expr {$strip(0) - 0.115}] [expr {$y - 3.39}] [expr {$strip(0) + 0.115}] [expr {$y - 3.0}]
        set end [expr {$strip(14) - $pitch / 2.0}]
        rect m1 [expr {$end - 0.145}] [expr {$y + 3.16}] [expr {$strip(14) + 0.115}] [expr {$y + 3.39}]
        rect m1 [expr {$strip(14) - 0.115}] [expr {$y + 3.0}] [expr {$strip(14) + 0.115}] [expr {$y + 3.39}]

        ring [expr {$x - 4.3}] [expr {$y - 4.3}] [expr {$x + 4.3}] [expr {$y + 4.3}] psub
        return [list $strip(2) $strip(4) [expr {$strip(2) - $pitch / 2.0}] [expr {$strip(12) + $pitch / 2.0}]]
    }

    # Tail of one stage: 13 fingers at pitch 0.79, the outer dummy on vss and the inner one
    # on the tail. side is -1 for the stage on the left, whose inner end is on the right.
    proc tail {x side} {
        place limiter_tail $x 0
        set pitch 0.79
        for {set i 0} {$i <= 13} {incr i} {
            set strip($i) [expr {$x - $side * ($i - 6.5) * $pitch}]
        }
        for {set i 0} {$i <= 13} {incr i} {
            if {$i == 0 || ($i % 2 && $i < 13)} {
                via via1 $strip($i) -1.0
            } else {
                via via1 $strip($i) 1.0
            }
        }
        wire m2 0.4 $strip(2) 1.0 $strip(13) 1.0
        set first [expr {$strip(1) - $side * $pitch / 2.0}]
        set last [expr {$strip(11) - $side * $pitch / 2.0}]
        rect m1 [expr {$first + $side * 0.23}] 3.16 [expr {$last - $side * 0.23}] 3.39
        foreach i {0 13} toward {1 -1} {
            set gate [expr {$strip($i) - $side * $toward * $pitch / 2.0}]
            rect m1 [expr {$strip($i) + $side * $toward * 0.115}] 3.16 [expr {$gate - $side * $toward * 0.23}] 3.39
            rect m1 [expr {$strip($i) - 0.115}] 3.0 [expr {$strip($i) + 0.115}] 3.39
        }
        foreach i {3 9} {
            via via1 [expr {$strip($i) - $side * $pitch / 2.0}] 3.275 h
        }
    }

    proc draw {} {
        device limiter_pair sky130_fd_pr__nfet_01v8_lvt {w 6 l 0.18 nf 14 guard 0}
        device limiter_tail sky130_fd_pr__nfet_01v8 {w 6 l 0.5 nf 13 guard 0}
        device limiter_bias sky130_fd_pr__nfet_01v8 {w 3 l 0.5 nf 4 guard 0}
        device limiter_load sky130_fd_pr__res_high_po_2p85 {w 2 l 9.6 nx 4 guard 0}
        device limiter_switch sky130_fd_pr__nfet_01v8_lvt {w 0.42 l 0.15 nf 1 guard 0}
        device limiter_inv_n sky130_fd_pr__nfet_01v8 {w 0.5 l 0.15 nf 1 guard 0}
        device limiter_inv_p sky130_fd_pr__pfet_01v8 {w 1 l 0.15 nf 1 guard 0}

        load limiter -silent

        # floorplan: stage columns left and right, tail row at the bottom, hysteresis between
        set left -10.5
        set right 10.5
        set pair_y 11.5
        set load_y 24.2
        set switch_y 19.6
        set edge_x 17.5
        set bottom_y -5.2
        set top_y 32.7

        # vertical trunks in metal3 between the stages
        set trunk_mid_n -1.2
        set trunk_mid_p 0.0
        set trunk_htail 0.79

        # Tail row: MT1, then MB and MHT between dummies on ib and htail, then MT2 mirrored
        tail $left -1
        tail $right 1
        place limiter_bias 0 0
        ring -16.4 -4.2 16.4 4.2 psub
        wire m2 0.4 -16.4 -1.0 16.4 -1.0
        via via1 -16.4 -1.0
        via via1 16.4 -1.0
        via via1 0 -1.0
        rect m1 -1.695 1.645 0.625 1.905
        rect m1 -1.695 1.5 -1.465 1.89
        rect m1 -0.905 1.5 -0.675 1.89
        rect m1 0.955 1.66 1.695 1.89
        rect m1 1.465 1.5 1.695 1.89
        via via1 0.79 0.75
        via via1 1.58 0.75
        wire m2 0.4 0.79 0.75 1.58 0.75
        via via2 $trunk_htail 0.75
        via via1 -0.395 1.775 h
        wire m2 0.3 -0.395 1.775 -0.395 3.275
        wire m2 0.3 [expr {-$edge_x - 0.2}] 3.275 15.0 3.275

        # Stage 1: inp and inn leave to the left, mid_n and mid_p to the trunks
        set ends [pair $left $pair_y]
        lassign $ends first_a first_b first_gate last_gate
        set top [expr {$pair_y + 3.275}]
        set bottom [expr {$pair_y - 3.275}]
        wire m2 0.26 [expr {-$edge_x - 0.2}] $top [expr {$left + 1.2}] $top
        wire m2 0.26 [expr {-$edge_x - 0.2}] $bottom $last_gate $bottom
        wire m2 0.4 $first_a [expr {$pair_y + 1.5}] $trunk_mid_n [expr {$pair_y + 1.5}]
        wire m2 0.4 $first_b [expr {$pair_y - 1.5}] $trunk_mid_p [expr {$pair_y - 1.5}]
        via via2 $trunk_mid_n [expr {$pair_y + 1.5}]
        via via2 $trunk_mid_p [expr {$pair_y - 1.5}]

        # Stage 2: gates from the trunks, outn and outp leave to the right
        set ends [pair $right $pair_y]
        lassign $ends first_a first_b first_gate last_gate
        wire m2 0.26 $trunk_mid_p $top [expr {$right + 1.2}] $top
        wire m2 0.26 $trunk_mid_n $bottom $last_gate $bottom
        wire m2 0.4 $first_a [expr {$pair_y + 1.5}] [expr {$edge_x + 0.2}] [expr {$pair_y + 1.5}]
        wire m2 0.4 $first_b [expr {$pair_y - 1.5}] [expr {$edge_x + 0.2}] [expr {$pair_y - 1.5}]
        via via2 $trunk_mid_p $top
        via via2 $trunk_mid_n $bottom

        # tails up to the pairs
        foreach x [list $left $right] {
            via via2 $x 1.0
            via via2 $x $pair_y
            wire m3 0.4 $x 1.0 $x $pair_y
        }
        wire m3 0.4 $trunk_mid_p [expr {$pair_y - 1.5}] $trunk_mid_p $top
        wire m3 0.4 $trunk_mid_n $bottom $trunk_mid_n $switch_y
        wire m3 0.4 $trunk_htail 0.75 $trunk_htail $switch_y

        # Loads D A B D in each stage, bottoms down to the drains, tops on the vdd strap
        set supply_y [expr {$load_y + 5.7975}]
        set foot_y [expr {$load_y - 5.7975}]
        foreach x [list $left $right] {
            place limiter_load $x $load_y
            ring [expr {$x - 5.4}] [expr {$load_y - 7.5}] [expr {$x + 5.4}] [expr {$load_y + 7.5}] psub
            foreach side {-1 1} {
                set dummy [expr {$x + $side * 3.72}]
                foreach y [list $supply_y $foot_y] {
                    rect m1 [expr {$x + $side * 5.4}] [expr {$y - 1.0525}] [expr {$dummy - $side * 0.95}] [expr {$y + 1.0525}]
                }
                set unit [expr {$x + $side * 1.24}]
                via via1 $unit $supply_y
                stack $unit $foot_y
                set drain [expr {$pair_y - $side * 1.5}]
                wire m3 0.4 $unit $foot_y $unit $drain
                via via2 $unit $drain
            }
        }
        wire m2 0.4 [expr {$left - 1.24}] $supply_y [expr {$edge_x + 0.2}] $supply_y

        # Fast hysteresis: MHIN, MHC, MHS and MHD in a row. MHC and MHS sit either side of
        # the mid_n trunk on one strap, MHS's gate led up to hold and MHC's down to hold_b,
        # so that their wiring on mid_n is the same turned about the trunk.
        set y $switch_y
        set inverter_x -3.2
        set dummy_x -1.85
        set switch_x -0.55
        set dump_x 1.8
        place limiter_inv_n $inverter_x $y
        place limiter_switch $dummy_x $y
        place limiter_switch $switch_x $y
        place limiter_switch $dump_x $y
        ring -4.2 [expr {$y - 1.4}] 3.1 [expr {$y + 1.4}] psub
        rect m1 -4.2 [expr {$y - 0.115}] [expr {$inverter_x - 0.22}] [expr {$y + 0.115}]
        rect m1 [expr {$dummy_x - 0.22}] [expr {$y - 0.21}] [expr {$switch_x - 0.22}] [expr {$y + 0.21}]
        rect m1 [expr {$switch_x + 0.22}] [expr {$y - 0.21}] [expr {$dump_x - 0.22}] [expr {$y + 0.21}]
        rect m1 [expr {$dump_x + 0.22}] [expr {$y - 0.21}] 2.45 [expr {$y + 0.21}]
        pad $inverter_x [expr {$y - 0.525}]
        pad $dummy_x [expr {$y + 0.485}]
        pad $switch_x [expr {$y - 0.485}]
        pad $dump_x [expr {$y + 0.485}]
        stack $trunk_mid_n $y h
        stack $trunk_htail $y h
        stack 2.45 $y h
        set hold_y [expr {$y + 0.485}]
        set hold_b_y [expr {$y - 0.485}]
        via via1 $inverter_x [expr {$y + 0.525}] h
        via via1 $switch_x $hold_y h
        wire m2 0.26 $inverter_x $hold_y 3.5 $hold_y
        via via2 3.5 $hold_y
        via via1 $dummy_x $hold_b_y h
        via via1 $dump_x $hold_b_y h
        set drain [expr {$inverter_x + 0.22}]
        stack $drain $y
        wire m2 0.26 $drain $y $drain $hold_b_y
        wire m2 0.26 $drain $hold_b_y $dump_x $hold_b_y

        # MHIP above MHIN in an n-well ring on vdd
        set y 24.0
        place limiter_inv_p $inverter_x $y
        ring [expr {$inverter_x - 1.0}] [expr {$y - 1.5}] [expr {$inverter_x + 1.0}] [expr {$y + 1.5}] nwell 0.3
        rect nwell [expr {$inverter_x - 1.385}] [expr {$y - 1.885}] [expr {$inverter_x + 1.385}] [expr {$y + 1.885}]
        rect m1 [expr {$inverter_x - 1.0}] [expr {$y - 0.115}] [expr {$inverter_x - 0.22}] [expr {$y + 0.115}]
        via via1 $inverter_x [expr {$y + 1.5}] h
        wire m2 0.3 $inverter_x [expr {$y + 1.5}] $inverter_x $supply_y
        pad $inverter_x [expr {$y + 0.82}]
        stack $drain $y
        wire m3 0.4 $drain $switch_y $drain $y
        via via1 $inverter_x [expr {$y - 0.82}] h
        wire m2 0.26 $inverter_x [expr {$switch_y + 0.525}] $inverter_x [expr {$y - 0.82}]

        # vdd to MHD, hold up to the top edge
        wire m3 0.4 2.45 $switch_y 2.45 $supply_y
        via via2 2.45 $supply_y
        wire m3 0.4 3.5 $hold_y 3.5 $top_y

        # cell ring, joined to the ring of every group
        ring -$edge_x $bottom_y $edge_x $top_y psub
        foreach side {-1 1} {
            wire m1 0.5 [expr {$side * 16.4}] 0 [expr {$side * $edge_x}] 0
            wire m1 0.5 [expr {$side * 14.8}] $pair_y [expr {$side * $edge_x}] $pair_y
            wire m1 0.5 [expr {$side * 15.9}] $load_y [expr {$side * $edge_x}] $load_y
        }
        wire m1 0.5 -5.1 $switch_y -4.2 $switch_y

        # ports
        pin inp m2 -$edge_x $top
        pin inn m2 -$edge_x $bottom
        pin outp m2 $edge_x [expr {$pair_y - 1.5}]
        pin outn m2 $edge_x [expr {$pair_y + 1.5}]
        pin ib m2 -$edge_x 3.275
        pin hold m3 3.5 $top_y
        pin vdd m2 $edge_x $supply_y
        pin vss m1 -$edge_x 20.0
    }
}

# Magic exits with 0 after a failed script, so a failure is caught here and returned
if {[catch {
    drc off
    limiter::draw
    file mkdir build/layout
    load limiter
    gds write build/layout/limiter.gds
    lef write build/layout/limiter.lef -hide
} problem]} {
    puts stderr "limiter: $problem"
    exit 1
}
quit -noprompt

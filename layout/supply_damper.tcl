# Supply damper: RD in series with a MOS capacitor of 64 units, from the kit's device generators.
# Coordinates are in um, snapped to Magic's 5 nm grid.

proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
}

proc device {cell kind params} {
    load $cell -silent
    box values 0 0 0 0
    sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] $params]
}

proc place {cell x y {orient 0}} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
}

# Substrate tap ring on contact centre lines, local interconnect and first metal all round
proc ring {x1 y1 x2 y2} {
    foreach {xa ya xb yb} [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2 $x1 $y1 $x1 $y2 $x2 $y1 $x2 $y2] {
        wire psd 0.17 $xa $ya $xb $yb
        wire li 0.17 $xa $ya $xb $yb
        wire m1 0.23 $xa $ya $xb $yb
    }
    foreach y [list $y1 $y2] {
        foreach layer {psc mcon} {
            rect $layer [expr {$x1 + 0.5}] [expr {$y - 0.085}] [expr {$x2 - 0.5}] [expr {$y + 0.085}]
        }
    }
    foreach x [list $x1 $x2] {
        foreach layer {psc mcon} {
            rect $layer [expr {$x - 0.085}] [expr {$y1 + 0.3}] [expr {$x + 0.085}] [expr {$y2 - 0.3}]
        }
    }
}

proc pin {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

proc draw_supply_damper {} {
    # MC as eight rows of eight fingers, gate contacts on top only
    device supply_damper_mc sky130_fd_pr__nfet_01v8 {w 5 l 4 nf 8 guard 0 botc 0}
    device supply_damper_rd sky130_fd_pr__res_generic_po {w 4 l 0.8 guard 0}

    load supply_damper -silent

    # With its lower gate contacts left out the generator centres the device 0.155 um
    # above the diffusion, so each row is placed that much higher. The halves stand
    # 0.5 um further apart for a tap across the middle, because the ring alone is more
    # than 15 um from the inner fingers (LU.2).
    set pitch 4.29
    set row_pitch 6.1
    set spine -18.4
    set ring_left -19.5
    set ring_right 18.3
    set ring_y 25.5
    for {set r 0} {$r < 8} {incr r} {
        set y [expr {($r - 3.5) * $row_pitch + ($r < 4 ? -0.5 : 0.5)}]
        place supply_damper_mc 0 [expr {$y + 0.155}]

        # gate bar on plate, strips down to a vss bar under the row
        rect m1 $spine [expr {$y + 2.66}] 17.0 [expr {$y + 2.89}]
        rect m1 -17.3 [expr {$y - 3.0}] $ring_right [expr {$y - 2.7}]
        for {set i 0} {$i <= 8} {incr i} {
            set x [expr {($i - 4) * $pitch}]
            rect m1 [expr {$x - 0.115}] [expr {$y - 2.85}] [expr {$x + 0.115}] [expr {$y - 2.4}]
        }
    }
    set bottom [expr {-3.5 * $row_pitch - 0.5}]
    set top [expr {3.5 * $row_pitch + 0.5}]
    rect m1 [expr {$spine - 0.2}] [expr {$bottom + 2.66}] [expr {$spine + 0.2}] [expr {$top + 2.89}]
    ring $ring_left -$ring_y $ring_right $ring_y

    # middle tap, clear of the spine
    wire psd 0.17 -17.8 0 $ring_right 0
    wire li 0.17 -17.8 0 $ring_right 0
    wire m1 0.23 -17.8 0 $ring_right 0
    foreach layer {psc mcon} {
        rect $layer -17.5 -0.085 [expr {$ring_right - 0.5}] 0.085
    }

    # RD to the left of the array, plate end at the bottom
    set x -24.0
    place supply_damper_rd $x 0
    via1 $spine -1.5
    via1 $x -1.5
    wire m2 0.4 $x -1.5 $spine -1.5
    via1 $x 1.5
    wire m2 0.4 [expr {$x - 2.5}] 1.5 $x 1.5

    pin vdd m2 [expr {$x - 2.4}] 1.5
    pin vss m1 $ring_right 0
}

# Magic exits with 0 after a failed script, so a failure is caught here and returned
if {[catch {
    drc off
    draw_supply_damper
    file mkdir build/layout
    load supply_damper
    gds write build/layout/supply_damper.gds
    lef write build/layout/supply_damper.lef -hide
} problem]} {
    puts stderr "supply_damper: $problem"
    exit 1
}
quit -noprompt

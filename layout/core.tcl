# Kasor's drawn core, the RGC pair and the gain stage, from the kit's Magic device generators.
# Coordinates are in um, snapped to Magic's 5 nm grid. Each cell's own helpers live in a
# namespace of its own, since their wires and vias differ.

proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

namespace eval rgc {
    # Straight wire between two points on one axis, ends grown by half the width
    proc wire {layer width x1 y1 x2 y2} {
        set half [expr {$width / 2.0}]
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }

    # Via with its metal pads. The lower pad of via1 is stretched along dir (v or h)
    # only, because the pads on gate and drain contacts sit 0.145 um from each other.
    proc via {cut x y {dir v}} {
        switch $cut {
            via1 { set size 0.26; set lower m1; set upper m2 }
            via2 { set size 0.28; set lower m2; set upper m3 }
            via3 { set size 0.32; set lower m3; set upper m4 }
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

    # One generated device in a cell of its own, drawn about the cell's origin
    proc device {cell kind params} {
        load $cell -silent
        box values 0 0 0 0
        sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] $params]
    }

    proc place {cell x y {orient 0}} {
        box values [um $x] [um $y] [um $x] [um $y]
        getcell $cell $orient child 0 0 parent [um $x] [um $y]
    }

    # Tap ring on contact centre lines x1 y1 x2 y2, with local interconnect and first
    # metal all round. A psub ring taps the substrate or an isolated p-well, an nwell
    # ring gets an n-well band of the given surround. The contacts stop short of the
    # corners, where the cuts of two sides would crowd each other.
    proc ring {x1 y1 x2 y2 tap {band 0}} {
        if {$tap eq "nwell"} {
            set diffusion nsd
            set contact nsc
        } else {
            set diffusion psd
            set contact psc
        }
        foreach {xa ya xb yb} [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2 $x1 $y1 $x1 $y2 $x2 $y1 $x2 $y2] {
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
        foreach {xa ya xb yb} [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2 $x1 $y1 $x1 $y2 $x2 $y1 $x2 $y2] {
            wire m1 0.23 $xa $ya $xb $yb
        }
    }

    proc pin {name layer x y} {
        box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
        label $name c $layer
        port make
    }

    # Unit centres of a row, pitch apart about x0
    proc row {count pitch x0} {
        set centres {}
        for {set i 0} {$i < $count} {incr i} {
            lappend centres [expr {$x0 + ($i - ($count - 1) / 2.0) * $pitch}]
        }
        return $centres
    }

    proc draw_rgc_pair {} {
        # device units
        device rgc_pair_m1 sky130_fd_pr__nfet_01v8_lvt {w 4 l 0.15 nf 1 guard 0}
        device rgc_pair_mb sky130_fd_pr__nfet_01v8_lvt {w 4 l 0.5 nf 1 guard 0}
        device rgc_pair_ms sky130_fd_pr__nfet_01v8 {w 9.75 l 3 nf 1 guard 0}
        device rgc_pair_mref sky130_fd_pr__nfet_01v8 {w 3.15 l 3 nf 1 guard 0}
        device rgc_pair_esdn sky130_fd_pr__nfet_01v8 {w 5 l 0.5 nf 8 guard 0}
        device rgc_pair_esdp sky130_fd_pr__pfet_01v8 {w 5 l 0.5 nf 8 guard 0}
        device rgc_pair_rd sky130_fd_pr__res_high_po_2p85 {w 2.85 l 38.22 guard 0}
        device rgc_pair_rb sky130_fd_pr__res_high_po_0p69 {w 0.69 l 5.3 guard 0}
        device rgc_pair_rg sky130_fd_pr__res_high_po_2p85 {w 2.85 l 0.51 guard 0}
        device rgc_pair_rpd sky130_fd_pr__res_high_po_5p73 {w 5.73 l 0.51 guard 0}
        device rgc_pair_rw sky130_fd_pr__res_high_po_0p35 {w 0.35 l 20 guard 0}
        device rgc_pair_cpd sky130_fd_pr__cap_mim_m3_1 {w 15.62 l 15.62}
        device rgc_pair_cpad sky130_fd_pr__cap_mim_m3_1 {w 4.5 l 4.5}

        load rgc_pair -silent

        # A single-finger unit has its source and drain strips l/2 + 0.145 um either
        # side of its centre and its gate contacts w/2 + 0.275 um above and below.

        # Main nets leave every row to the left and dummy nets to the right, on
        # vertical metal3 trunks at mirrored x. A main track and its dummy track are
        # mirror images, so both nets see the same wire.
        set trunk_in 6.5
        set trunk_boost 7.5
        set trunk_gate 8.5
        set trunk_out 9.5
        set trunk_vdd 23.0

        # MS row about y 0: D A B B A R A B B A D
        set ms_x [row 11 4.3 0]
        set ms_kind {D A B B A R A B B A D}
        set ms_ring 23.9
        foreach x $ms_x kind $ms_kind {
            if {$kind eq "R"} {
                place rgc_pair_mref $x 0
            } else {
                place rgc_pair_ms $x 0
            }
        }
        ring -$ms_ring -5.95 $ms_ring 5.95 psub

        # sources on two vss_pd tracks tied to the ring, drains of in above and of
        # in_dummy below, gates on ib at the bottom
        foreach y {1.2 -1.2} {
            wire m2 0.4 -$ms_ring $y $ms_ring $y
            via via1 -$ms_ring $y
            via via1 $ms_ring $y
        }
        set span [expr {-[lindex $ms_x 1] + 1.645}]
        wire m2 0.4 -$span 3.6 $span 3.6
        wire m2 0.4 -$span -3.6 $span -3.6
        wire m2 0.4 [lindex $ms_x 1] -5.15 [lindex $ms_x 9] -5.15
        foreach x $ms_x kind $ms_kind {
            switch $kind {
                A { via via1 [expr {$x - 1.645}] 3.6 }
                B { via via1 [expr {$x - 1.645}] -3.6 }
                D {
                    set side [expr {$x < 0 ? -$ms_ring : $ms_ring}]
                    rect m1 [expr {$x - 1.76}] -5.265 [expr {$x + 1.76}] 5.265
                    rect m1 $x -0.5 $side 0.5
                }
            }
            if {$kind in {A B R}} {
                foreach y {1.2 -1.2} { via via1 [expr {$x + 1.645}] $y }
            }
            if {$kind in {A B}} {
                via via1 $x -5.15 h
            }
            if {$kind eq "R"} {
                # diode-connected MREF: drain strip down past its gate to the ib track
                rect m1 [expr {$x - 1.76}] -5.28 [expr {$x - 1.53}] -1.5
                rect m1 [expr {$x - 1.76}] -1.965 [expr {$x - 1.4}] -1.735
                via via1 [expr {$x - 1.645}] -5.15
            }
        }

        # MB row: D A B B A D, drains on boost, gates on in
        set y 10.2
        set mb_x [row 6 1.6 0]
        set ring_x 5.15
        foreach x $mb_x { place rgc_pair_mb $x $y }
        ring -$ring_x [expr {$y - 3.05}] $ring_x [expr {$y + 3.05}] psub
        wire m2 0.4 -$ring_x $y $ring_x $y
        via via1 -$ring_x $y
        via via1 $ring_x $y
        wire m2 0.4 -$trunk_boost [expr {$y + 1.2}] 2.795 [expr {$y + 1.2}]
        wire m2 0.4 -2.795 [expr {$y - 1.2}] $trunk_boost [expr {$y - 1.2}]
        wire m2 0.4 -$trunk_in [expr {$y + 2.275}] 2.4 [expr {$y + 2.275}]
        wire m2 0.4 -2.4 [expr {$y - 2.275}] $trunk_in [expr {$y - 2.275}]
        foreach x $mb_x kind {D A B B A D} {
            switch $kind {
                A {
                    via via1 [expr {$x - 0.395}] [expr {$y + 1.2}]
                    via via1 $x [expr {$y + 2.275}] h
                }
                B {
                    via via1 [expr {$x - 0.395}] [expr {$y - 1.2}]
                    via via1 $x [expr {$y - 2.275}] h
                }
                D {
                    set side [expr {$x < 0 ? -$ring_x : $ring_x}]
                    rect m1 [expr {$x - 0.51}] [expr {$y - 2.39}] [expr {$x + 0.51}] [expr {$y + 2.39}]
                    rect m1 $x [expr {$y - 0.5}] $side [expr {$y + 0.5}]
                }
            }
            if {$kind in {A B}} {
                via via1 [expr {$x + 0.395}] $y
            }
        }
        via via2 -$trunk_boost [expr {$y + 1.2}]
        via via2 $trunk_boost [expr {$y - 1.2}]
        via via2 -$trunk_in [expr {$y + 2.275}]
        via via2 $trunk_in [expr {$y - 2.275}]

        # M1 row: D A B B A D, drains on out, sources on in, gates on gate
        set y 17.5
        set m1_x [row 6 1.4 0]
        set ring_x 4.5
        foreach x $m1_x { place rgc_pair_m1 $x $y }
        ring -$ring_x [expr {$y - 3.05}] $ring_x [expr {$y + 3.05}] psub
        wire m2 0.4 -$trunk_out [expr {$y + 1.5}] 2.32 [expr {$y + 1.5}]
        wire m2 0.4 -2.32 [expr {$y - 1.5}] $trunk_out [expr {$y - 1.5}]
        wire m2 0.4 -$trunk_in [expr {$y + 0.5}] 2.32 [expr {$y + 0.5}]
        wire m2 0.4 -2.32 [expr {$y - 0.5}] $trunk_in [expr {$y - 0.5}]
        wire m2 0.4 -$trunk_gate [expr {$y + 2.275}] 2.1 [expr {$y + 2.275}]
        wire m2 0.4 -2.1 [expr {$y - 2.275}] $trunk_gate [expr {$y - 2.275}]
        foreach x $m1_x kind {D A B B A D} {
            switch $kind {
                A {
                    via via1 [expr {$x - 0.22}] [expr {$y + 1.5}]
                    via via1 [expr {$x + 0.22}] [expr {$y + 0.5}]
                    via via1 $x [expr {$y + 2.275}] h
                    rect m1 [expr {$x - 0.18}] [expr {$y - 2.405}] [expr {$x + 0.18}] [expr {$y - 2.145}]
                }
                B {
                    via via1 [expr {$x - 0.22}] [expr {$y - 1.5}]
                    via via1 [expr {$x + 0.22}] [expr {$y - 0.5}]
                    via via1 $x [expr {$y - 2.275}] h
                    rect m1 [expr {$x - 0.18}] [expr {$y + 2.145}] [expr {$x + 0.18}] [expr {$y + 2.405}]
                }
                D {
                    set side [expr {$x < 0 ? -$ring_x : $ring_x}]
                    rect m1 [expr {$x - 0.335}] [expr {$y - 2.39}] [expr {$x + 0.335}] [expr {$y + 2.39}]
                    rect m1 $x [expr {$y - 0.5}] $side [expr {$y + 0.5}]
                }
            }
        }
        via via2 -$trunk_out [expr {$y + 1.5}]
        via via2 $trunk_out [expr {$y - 1.5}]
        via via2 -$trunk_in [expr {$y + 0.5}]
        via via2 $trunk_in [expr {$y - 0.5}]
        via via2 -$trunk_gate [expr {$y + 2.275}]
        via via2 $trunk_gate [expr {$y - 2.275}]

        # rows share one isolated p-well
        wire m1 0.5 0 5.95 0 7.15
        wire m1 0.5 0 13.25 0 14.45

        # RPD1 and RPD2 in the same p-well, CPD over them
        set x 17.3
        set y 10.0
        foreach unit [row 2 6.33 $x] {
            place rgc_pair_rpd $unit $y
            via via1 $unit [expr {$y + 1.25}]
            rect m1 [expr {$unit - 1.0}] [expr {$y - 2.95}] [expr {$unit + 1.0}] [expr {$y - 2.0}]
        }
        ring [expr {$x - 6.63}] [expr {$y - 2.95}] [expr {$x + 6.63}] [expr {$y + 2.95}] psub
        wire m1 0.5 $x 5.95 $x [expr {$y - 2.95}]
        place rgc_pair_cpd 19.8 13.3
        wire m2 0.4 [expr {$x - 3.165}] [expr {$y + 1.25}] 27.4 [expr {$y + 1.25}]
        via via2 27.4 [expr {$y + 1.25}]

        # deep n-well, its n-well ring on well
        rect dnwell -26.385 -8.435 26.385 23.085
        ring -26.085 -8.135 26.085 22.785 nwell 1.0

        # trunks of the input pair
        foreach side {-1 1} {
            set in [expr {$side * $trunk_in}]
            wire m3 0.45 $in -3.6 $in 18.0
            via via2 $in [expr {$side * 3.6}]
            via via3 $in 2.4
        }
        wire m3 0.45 -$trunk_boost 9.0 -$trunk_boost 41.85
        wire m3 0.45 $trunk_boost 9.0 $trunk_boost 41.85
        wire m3 0.45 -$trunk_gate 15.225 -$trunk_gate 26.75
        wire m3 0.45 $trunk_gate 15.225 $trunk_gate 26.75
        set esd_vdd 24.0
        wire m3 0.45 -$trunk_vdd $esd_vdd -$trunk_vdd 65.9
        wire m3 0.45 $trunk_vdd $esd_vdd $trunk_vdd 65.9

        # The deep n-well takes vdd only through RW, which puts the corner of its junction
        # to the p-well near 20 MHz, far below the supply's ringing. RW stands on the dummy
        # side above the ring's corner.
        set x 26.085
        set y 37.0
        place rgc_pair_rw $x $y
        wire m1 0.25 $x 22.785 $x [expr {$y - 11.0}]
        rect m1 [expr {$x - 0.2}] [expr {$y + 10.7}] [expr {$x + 0.2}] [expr {$y + 12.05}]
        via via1 $x [expr {$y + 11.5}]
        wire m2 0.4 $trunk_vdd [expr {$y + 11.5}] $x [expr {$y + 11.5}]
        via via2 $trunk_vdd [expr {$y + 11.5}]

        # RG group: D A B D, boost ends above, gate ends below
        set y 28.0
        set ring_x 7.125
        foreach x [row 4 3.4 0] kind {D A B D} {
            place rgc_pair_rg $x $y
            if {$kind eq "D"} {
                set side [expr {$x < 0 ? -$ring_x : $ring_x}]
                rect m1 [expr {$x - 1.405}] [expr {$y - 2.275}] $side [expr {$y + 2.275}]
            }
        }
        ring -$ring_x [expr {$y - 2.95}] $ring_x [expr {$y + 2.95}] psub
        foreach side {-1 1} {
            set x [expr {$side * 1.7}]
            via via1 $x [expr {$y + 1.25}]
            via via1 $x [expr {$y - 1.25}]
            wire m2 0.4 $x [expr {$y + 1.25}] [expr {$side * $trunk_boost}] [expr {$y + 1.25}]
            wire m2 0.4 $x [expr {$y - 1.25}] [expr {$side * $trunk_gate}] [expr {$y - 1.25}]
            via via2 [expr {$side * $trunk_boost}] [expr {$y + 1.25}]
            via via2 [expr {$side * $trunk_gate}] [expr {$y - 1.25}]
        }

        # RB group: D A B B A D, each side's halves in series through rb
        set y 37.5
        set ring_x 3.95
        foreach x [row 6 1.2 0] kind {D A B B A D} {
            place rgc_pair_rb $x $y
            if {$kind eq "D"} {
                set side [expr {$x < 0 ? -$ring_x : $ring_x}]
                rect m1 [expr {$x - 0.295}] [expr {$y - 4.7}] $side [expr {$y + 4.7}]
            }
        }
        ring -$ring_x [expr {$y - 5.33}] $ring_x [expr {$y + 5.33}] psub
        wire m2 0.4 -$trunk_vdd [expr {$y + 2.95}] $trunk_vdd [expr {$y + 2.95}]
        via via1 -1.8 [expr {$y + 2.95}]
        via via1 -0.6 [expr {$y + 2.95}]
        wire m2 0.4 -$trunk_boost [expr {$y + 3.65}] 1.8 [expr {$y + 3.65}]
        via via1 1.8 [expr {$y + 3.65}]
        wire m2 0.4 0.6 [expr {$y + 4.35}] $trunk_boost [expr {$y + 4.35}]
        via via1 0.6 [expr {$y + 4.35}]
        wire m2 0.4 -1.8 [expr {$y - 4.2}] 1.8 [expr {$y - 4.2}]
        via via1 -1.8 [expr {$y - 4.2}]
        via via1 1.8 [expr {$y - 4.2}]
        wire m2 0.4 -0.6 [expr {$y - 3.3}] 0.6 [expr {$y - 3.3}]
        via via1 -0.6 [expr {$y - 3.3}]
        via via1 0.6 [expr {$y - 3.3}]
        via via2 -$trunk_vdd [expr {$y + 2.95}]
        via via2 $trunk_vdd [expr {$y + 2.95}]
        via via2 -$trunk_boost [expr {$y + 3.65}]
        via via2 $trunk_boost [expr {$y + 4.35}]

        # RD group across the top: D A B B A D from the bottom. Main units have out
        # at their left end, dummy units at their right end, so out_main and out_dummy
        # are mirror images. vdd takes the other ends up to a strap above the group.
        set y 54.6
        set ring_y 10.525
        set rows [row 6 3.4 $y]
        foreach unit $rows kind {D A B B A D} {
            place rgc_pair_rd 0 $unit 90
            switch $kind {
                D {
                    rect m1 -21.79 [expr {$unit - 1.405}] -19.085 [expr {$unit + 1.405}]
                    rect m1 19.085 [expr {$unit - 1.405}] 21.79 [expr {$unit + 1.405}]
                }
                A {
                    via via1 -20.6 $unit
                    via via1 19.6 $unit
                }
                B {
                    via via1 -19.6 $unit
                    via via1 20.6 $unit
                }
            }
        }
        ring -21.79 [expr {$y - $ring_y}] 21.79 [expr {$y + $ring_y}] psub
        set low [lindex $rows 1]
        set high [lindex $rows 4]
        foreach side {-1 1} {
            wire m2 0.4 [expr {$side * 20.6}] $low [expr {$side * 20.6}] $high
            wire m2 0.4 [expr {$side * 19.6}] $low [expr {$side * 19.6}] 65.9
            via via2 [expr {$side * 19.6}] 65.9
            wire m3 0.45 [expr {$side * $trunk_out}] 16.0 [expr {$side * $trunk_out}] $low
            wire m3 0.45 [expr {$side * $trunk_out}] $low [expr {$side * 20.6}] $low
            via via2 [expr {$side * 20.6}] $low
        }
        wire m3 0.45 -$trunk_vdd 65.9 $trunk_vdd 65.9

        # vss rings of the resistor groups in a chain to the cell's ring
        wire m1 0.5 0 30.95 0 32.17
        wire m1 0.5 0 42.83 0 [expr {$y - $ring_y}]
        wire m1 0.5 0 [expr {$y + $ring_y}] 0 66.9

        # Pad sides, in to the left and in_dummy to the right, each MESD_N, CPAD and
        # MESD_P. The left side is the right one mirrored about x 0.
        foreach side {-1 1} orient {h 0} {
            set x [expr {$side * 36.0}]
            set spine [expr {$side * 31.4}]
            set y -4.5
            place rgc_pair_esdn $x $y $orient
            ring [expr {$x - 3.9}] [expr {$y - 3.55}] [expr {$x + 3.9}] [expr {$y + 3.55}] psub
            wire m1 0.5 $x [expr {$y - 3.55}] $x -10.3
            set y 9.5
            place rgc_pair_esdp $x $y $orient
            ring [expr {$x - 4.1}] [expr {$y - 3.65}] [expr {$x + 4.1}] [expr {$y + 3.65}] nwell
            rect nwell [expr {$x - 4.6}] [expr {$y - 4.15}] [expr {$x + 4.6}] [expr {$y + 4.15}]

            # drains (odd strips) on the input, sources (even strips) through the gate bar to the ring
            foreach y {-4.5 9.5} bar {2.775 2.82} ring_x {3.9 4.1} {
                wire m2 0.4 $spine $y [expr {$x + $side * 2.37}] $y
                via via2 $spine $y
                rect m1 [expr {$x - $ring_x}] [expr {$y + $bar - 0.115}] [expr {$x + $ring_x}] [expr {$y + $bar + 0.115}]
                for {set k 0} {$k <= 8} {incr k} {
                    set strip [expr {$x + $side * (0.79 * $k - 3.16)}]
                    if {$k % 2} {
                        via via1 $strip $y
                    } else {
                        rect m1 [expr {$strip - 0.115}] [expr {$y + 2.4}] [expr {$strip + 0.115}] [expr {$y + $bar}]
                    }
                }
            }
            wire m3 0.45 $spine -4.5 $spine 9.5
            via via3 $spine 2.4

            # CPAD's bottom plate to the MS ring on vss_pd, MESD_P's ring up to the vdd trunk
            place rgc_pair_cpad $x 2.4 $orient
            wire m2 0.4 [expr {$side * $ms_ring}] 4.0 [expr {$side * 38.0}] 4.0
            via via1 [expr {$side * $ms_ring}] 4.0
            via via2 [expr {$side * 38.0}] 4.0
            via via1 [expr {$side * 31.9}] 10.5
            wire m2 0.4 [expr {$side * 31.9}] 10.5 [expr {$side * 31.9}] $esd_vdd
            wire m2 0.4 [expr {$side * 31.9}] $esd_vdd [expr {$side * $trunk_vdd}] $esd_vdd
            via via2 [expr {$side * $trunk_vdd}] $esd_vdd

            # input bus on metal4 from the pair's trunk to CPAD's top plate
            wire m4 0.5 [expr {$side * $trunk_in}] 2.4 [expr {$side * 33.6}] 2.4
        }

        # in_dummy up to CPD's top plate
        wire m4 0.5 12.0 2.4 12.0 6.4

        # the cell's ring, ib down to the bottom edge
        ring -41.6 -10.3 41.6 66.9 psub
        wire m2 0.4 0 -5.15 0 -11.0

        pin in m4 -33.6 2.4
        pin out_main m2 -20.6 $low
        pin out_dummy m2 20.6 $low
        pin ib m2 0 -10.8
        pin vdd m3 0 65.9
        pin well m1 26.085 23.9
        pin vss m1 -41.6 40.0
        pin vss_pd m1 -$ms_ring 0
    }
}

namespace eval gain {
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
        port make
    }

    proc draw_gain_stage {} {
        # devices
        device_cell gain_stage_pair sky130_fd_pr__nfet_01v8 {w 5 l 0.3 nf 26 guard 0}
        device_cell gain_stage_tail_left sky130_fd_pr__nfet_01v8 {w 4 l 0.5 nf 19 guard 0}
        device_cell gain_stage_diode sky130_fd_pr__nfet_01v8 {w 4 l 0.5 nf 3 guard 0}
        device_cell gain_stage_tail_right sky130_fd_pr__nfet_01v8 {w 4 l 0.5 nf 18 guard 0}
        set load_length 6.71
        set feedback_length 12.3
        device_cell gain_stage_load sky130_fd_pr__res_high_po_2p85 [list l $load_length nx 6 guard 0]
        device_cell gain_stage_feedback sky130_fd_pr__res_high_po_1p41 [list l $feedback_length nx 6 guard 0]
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
        # the generator centres the end contacts about 1 um beyond the body
        set top [expr {$load_y + $load_length / 2.0 + 1.0}]
        set bottom [expr {$load_y - $load_length / 2.0 - 1.0}]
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
        set top [expr {$feedback_y + $feedback_length / 2.0 + 0.9975}]
        set bottom [expr {$feedback_y - $feedback_length / 2.0 - 0.9975}]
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
}

# Magic exits with 0 after a failed script, so a failure is caught here and returned
if {[catch {
    drc off
    rgc::draw_rgc_pair
    gain::draw_gain_stage
    file mkdir build/layout
    foreach cell {rgc_pair gain_stage} {
        load $cell
        gds write build/layout/$cell.gds

        # the abstract spans all that is drawn, wells and implants included
        select top cell
        property FIXED_BBOX [box values]
        lef write build/layout/$cell.lef -hide
    }
} problem]} {
    puts stderr "core: $problem"
    exit 1
}
quit -noprompt

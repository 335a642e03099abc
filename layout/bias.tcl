# Bias generator: beta multiplier, cascode bias, start-up and output mirror, from the kit's
# device generators. Coordinates are in um, snapped to Magic's 5 nm grid.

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

# Via with its metal pads. The lower pad of via1 is stretched along dir (v or h) only,
# to keep it off the neighbouring strips and gate contacts.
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

# from first metal up to the third
proc stack {x y {dir v}} {
    via via1 $x $y $dir
    via via2 $x $y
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

# Tap ring on contact centre lines, local interconnect and first metal all round
proc ring {x1 y1 x2 y2 tap} {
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
        wire m1 0.23 $xa $ya $xb $yb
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
}

proc pin {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

proc draw_bias {} {
    # Units with their gate contacts on one end only. The generator then centres the
    # device off its diffusion, by 0.18 um for a PMOS and 0.155 um for an NMOS, and
    # each unit is placed that much off so that its diffusion is centred on the row.
    device bias_mirror sky130_fd_pr__pfet_01v8_lvt {w 5 l 2 nf 1 guard 0 botc 0}
    device bias_mirror_dac sky130_fd_pr__pfet_01v8_lvt {w 5.06 l 2 nf 1 guard 0 botc 0}
    device bias_mirror_mpc sky130_fd_pr__pfet_01v8_lvt {w 2.5 l 2 nf 1 guard 0 botc 0}
    device bias_cascode sky130_fd_pr__pfet_01v8_lvt {w 10 l 0.5 nf 1 guard 0 topc 0}
    device bias_mn sky130_fd_pr__nfet_01v8 {w 10 l 1 nf 1 guard 0 botc 0}
    device bias_mc sky130_fd_pr__nfet_01v8 {w 10 l 0.5 nf 1 guard 0 botc 0}
    device bias_mnc sky130_fd_pr__nfet_01v8 {w 1 l 4 nf 1 guard 0 botc 0}
    device bias_start sky130_fd_pr__nfet_01v8_lvt {w 1 l 1 nf 1 guard 0 botc 0}
    device bias_r1 sky130_fd_pr__res_high_po_1p41 {w 2 l 15.9 guard 0}
    device bias_rc sky130_fd_pr__res_high_po_1p41 {w 1.41 l 17.5 guard 0}

    load bias -silent

    # Vertical trunks in metal3 take the core nets from the PMOS group, on its left,
    # down to a bus in metal2 above the NMOS, resistor and start-up groups.
    set trunk_vp -29.0
    set trunk_vn -29.8
    set trunk_vcas -30.6
    set trunk_vcasp -31.4
    set bus_vp -7.8
    set bus_vn -8.6
    set bus_vcas -9.4
    set bus_vcasp -10.2
    set bus_end 19.7
    foreach y [list $bus_vp $bus_vn $bus_vcas $bus_vcasp] {
        wire m2 0.4 [expr {$trunk_vcasp - 0.2}] $y $bus_end $y
    }
    set edge 30.6

    # PMOS group. The mirror row, every unit L 2 with its source on the left, is
    # D O1 O2 O4 P1 P2 O3 C O5 P2 P1 O4 O2 O1 D: MP1 and MP2 (P1 P2) about the centre,
    # the output legs MO1 to MO5 (O1 to O5) and MPC (C) interleaved with them. Under
    # each unit stands its cascode, whose source strip is in line with the mirror's
    # drain, so the two are joined by a straight strap.
    set kinds {D O1 O2 O4 P1 P2 O3 C O5 P2 P1 O4 O2 O1 D}
    set columns {}
    for {set j 0} {$j < 15} {incr j} {
        lappend columns [expr {($j - 7) * 3.6}]
    }
    set mirror_y 8.5
    set cascode_y 0.0
    set ring_left -27.6
    set ring_right 28.4
    set ring_bottom -6.4
    set ring_top 12.4

    # mirror tracks: sources on vdd, the drains of the legs in two units joined
    set track [dict create O1 2.0 O2 1.2 O4 -0.4 P1 -1.2 P2 -2.0]
    set first [dict create]
    set last [dict create]
    foreach x $columns kind $kinds {
        set y $mirror_y
        switch $kind {
            D {
                place bias_mirror $x [expr {$y + 0.18}]
                set side [expr {$x < 0 ? $ring_left : $ring_right}]
                rect m1 [expr {$x - 1.26}] [expr {$y - 2.5}] [expr {$x + 1.26}] [expr {$y + 2.935}]
                rect m1 $x [expr {$y - 0.5}] $side [expr {$y + 0.5}]
                continue
            }
            O3 { place bias_mirror_dac $x [expr {$y + 0.18}] }
            C {
                place bias_mirror_mpc $x [expr {$y + 0.18}]
                rect m1 [expr {$x - 0.98}] [expr {$y + 1.455}] [expr {$x + 0.98}] [expr {$y + 2.8}]
            }
            default { place bias_mirror $x [expr {$y + 0.18}] }
        }
        via via1 [expr {$x - 1.145}] [expr {$y + 0.4}]
        set drain [expr {$x + 1.145}]
        if {[dict exists $track $kind]} {
            via via1 $drain [expr {$y + [dict get $track $kind]}]
            if {![dict exists $first $kind]} { dict set first $kind $drain }
            dict set last $kind $drain
        }
        if {$kind eq "C"} {
            # vcas from MPC down through the gap in the cascode row
            rect m1 [expr {$drain - 0.115}] [expr {$cascode_y + 3.8}] [expr {$drain + 0.115}] [expr {$y - 1.1}]
            via via1 $drain [expr {$cascode_y + 4.0}]
        } else {
            rect m1 [expr {$drain - 0.115}] [expr {$cascode_y + 4.9}] [expr {$drain + 0.115}] [expr {$y - 2.4}]
        }
    }
    dict for {kind y} $track {
        wire m2 0.4 [dict get $first $kind] [expr {$mirror_y + $y}] [dict get $last $kind] [expr {$mirror_y + $y}]
    }
    wire m2 0.4 $ring_left [expr {$mirror_y + 0.4}] $ring_right [expr {$mirror_y + 0.4}]
    via via1 $ring_left [expr {$mirror_y + 0.4}]
    via via1 $ring_right [expr {$mirror_y + 0.4}]

    # gate bar on vp, out to its trunk
    set x1 [expr {[lindex $columns 1] - 0.98}]
    set x2 [expr {[lindex $columns 13] + 0.98}]
    rect m1 $x1 [expr {$mirror_y + 2.705}] $x2 [expr {$mirror_y + 3.2}]
    via via1 [expr {$x1 + 0.28}] [expr {$mirror_y + 2.95}] h
    wire m2 0.4 $trunk_vp [expr {$mirror_y + 2.95}] [expr {$x1 + 0.28}] [expr {$mirror_y + 2.95}]
    via via2 $trunk_vp [expr {$mirror_y + 2.95}]

    # Cascode row, every unit L 0.5 with its source on the left; drains on tracks
    # over the row, vcas from MPC on the top one
    set track [dict create C 4.0 P1 3.2 P2 2.4 O1 1.6 O2 0.8 O4 0.0 O3 -0.8 O5 -1.6]
    set first [dict create C [expr {[lindex $columns 7] + 1.145}]]
    set last $first
    foreach x $columns kind $kinds {
        set y $cascode_y
        set unit [expr {$x + 1.54}]
        switch $kind {
            C { continue }
            D {
                place bias_cascode $unit [expr {$y - 0.18}]
                set side [expr {$x < 0 ? $ring_left : $ring_right}]
                rect m1 [expr {$unit - 0.51}] [expr {$y - 5.435}] [expr {$unit + 0.51}] [expr {$y + 5.0}]
                rect m1 $unit [expr {$y - 0.5}] $side [expr {$y + 0.5}]
                continue
            }
        }
        place bias_cascode $unit [expr {$y - 0.18}]
        set drain [expr {$unit + 0.395}]
        via via1 $drain [expr {$y + [dict get $track $kind]}]
        if {![dict exists $first $kind]} { dict set first $kind $drain }
        dict set last $kind $drain
    }
    foreach {kind end} [list C $trunk_vcas P1 $trunk_vn P2 $trunk_vp] {
        set y [expr {$cascode_y + [dict get $track $kind]}]
        wire m2 0.4 $end $y [dict get $last $kind] $y
        via via2 $end $y
    }
    foreach kind {O1 O2 O4 O3 O5} {
        set y [expr {$cascode_y + [dict get $track $kind]}]
        wire m2 0.4 [dict get $first $kind] $y $edge $y
    }

    # gate bar on vcasp
    set x1 [expr {[lindex $columns 1] + 1.54 - 0.23}]
    set x2 [expr {[lindex $columns 13] + 1.54 + 0.23}]
    rect m1 $x1 [expr {$cascode_y - 5.7}] $x2 [expr {$cascode_y - 5.205}]
    via via1 [expr {$x1 + 0.23}] [expr {$cascode_y - 5.45}] h
    wire m2 0.4 $trunk_vcasp [expr {$cascode_y - 5.45}] [expr {$x1 + 0.23}] [expr {$cascode_y - 5.45}]
    via via2 $trunk_vcasp [expr {$cascode_y - 5.45}]

    # one n-well and ring on vdd for both rows
    rect nwell [expr {$ring_left - 0.5}] [expr {$ring_bottom - 0.5}] [expr {$ring_right + 0.5}] [expr {$ring_top + 0.5}]
    ring $ring_left $ring_bottom $ring_right $ring_top nwell

    foreach {x top y} [list $trunk_vp [expr {$mirror_y + 2.95}] $bus_vp \
                           $trunk_vn [expr {$cascode_y + 3.2}] $bus_vn \
                           $trunk_vcas [expr {$cascode_y + 4.0}] $bus_vcas \
                           $trunk_vcasp [expr {$cascode_y - 5.45}] $bus_vcasp] {
        wire m3 0.4 $x $y $x $top
        via via2 $x $y
    }

    # NMOS group. The multiplier row, L 1 with sources on the left, is
    # D N2 N2 N1 N2 N2 N2 N2 N1 N2 N2 D: MN1 (N1) between the four MN2 (N2).
    set group_x -16.9
    set mn_y -30.3
    set mc_y -17.8
    set group_left -30.5
    set group_right -3.3
    set group_bottom -36.1
    set group_top -11.5
    set trunk_casc -5.0
    set trunk_deg -2.55
    set kinds {D N2 N2 N1 N2 N2 N2 N2 N1 N2 N2 D}
    set units {}
    for {set k 0} {$k < 12} {incr k} {
        lappend units [expr {$group_x + ($k - 5.5) * 2.2}]
    }
    set y $mn_y
    foreach x $units kind $kinds {
        place bias_mn $x [expr {$y + 0.155}]
        switch $kind {
            D {
                set side [expr {$x < $group_x ? $group_left : $group_right}]
                rect m1 [expr {$x - 0.76}] [expr {$y - 5.0}] [expr {$x + 0.76}] [expr {$y + 5.39}]
                rect m1 $x [expr {$y - 0.5}] $side [expr {$y + 0.5}]
            }
            N1 {
                # diode: drain strip up to its gate contact
                via via1 [expr {$x - 0.645}] [expr {$y - 2.0}]
                rect m1 [expr {$x + 0.53}] [expr {$y + 4.9}] [expr {$x + 0.76}] [expr {$y + 5.2}]
            }
            N2 {
                via via1 [expr {$x - 0.645}] [expr {$y + 2.0}]
                via via1 [expr {$x + 0.645}] $y
            }
        }
    }
    rect m1 [expr {[lindex $units 1] - 0.74}] [expr {$y + 5.16}] [expr {[lindex $units 10] + 0.74}] [expr {$y + 5.6}]
    wire m2 0.4 $group_left [expr {$y - 2.0}] [expr {[lindex $units 8] - 0.645}] [expr {$y - 2.0}]
    via via1 $group_left [expr {$y - 2.0}]
    wire m2 0.4 [expr {[lindex $units 1] - 0.645}] [expr {$y + 2.0}] $trunk_deg [expr {$y + 2.0}]
    wire m2 0.4 [expr {[lindex $units 1] + 0.645}] $y $trunk_casc $y
    via via2 $trunk_casc $y
    via via2 $trunk_deg [expr {$y + 2.0}]

    # vn from the gate bar up to the bus
    set x -18.0
    stack $x [expr {$y + 5.38}] h
    wire m3 0.4 $x [expr {$y + 5.38}] $x $bus_vn
    via via2 $x $bus_vn

    # Cascode row D MC MC D, sources on casc, drains on vcasp, dummies on a vss
    # track; MNC beside it with its gate contact level with theirs
    set y $mc_y
    set units {-22.4 -20.8 -19.2 -17.6}
    foreach x $units kind {D MC MC D} {
        place bias_mc $x [expr {$y + 0.155}]
        if {$kind eq "D"} {
            rect m1 [expr {$x - 0.51}] [expr {$y - 5.0}] [expr {$x + 0.51}] [expr {$y + 5.39}]
            via via1 $x $y
        } else {
            via via1 [expr {$x - 0.395}] [expr {$y - 2.0}]
            via via1 [expr {$x + 0.395}] [expr {$y + 2.0}]
        }
    }
    wire m2 0.4 $group_left $y [lindex $units 3] $y
    via via1 $group_left $y
    wire m2 0.4 [expr {[lindex $units 1] - 0.395}] [expr {$y - 2.0}] $trunk_casc [expr {$y - 2.0}]
    via via2 $trunk_casc [expr {$y - 2.0}]
    wire m3 0.4 $trunk_casc $mn_y $trunk_casc [expr {$y - 2.0}]
    rect m1 [expr {[lindex $units 1] - 0.24}] [expr {$y + 5.16}] [expr {[lindex $units 2] + 0.24}] [expr {$y + 5.6}]

    set x -12.0
    set mnc_y [expr {$y + 4.5}]
    place bias_mnc $x [expr {$mnc_y + 0.155}]
    rect m1 [expr {$x - 2.26}] [expr {$mnc_y + 0.4}] [expr {$x - 1.9}] [expr {$mnc_y + 0.89}]
    rect m1 [expr {$x + 2.03}] [expr {$mnc_y - 0.25}] $group_right [expr {$mnc_y + 0.25}]

    # vcas joins the MC gates to MNC, vcasp leaves the drain track
    via via1 -20.0 [expr {$y + 5.3}] h
    via via1 $x [expr {$y + 5.3}] h
    wire m2 0.4 -20.0 [expr {$y + 5.3}] $x [expr {$y + 5.3}]
    set x -14.0
    via via2 $x [expr {$y + 5.3}]
    wire m3 0.4 $x [expr {$y + 5.3}] $x $bus_vcas
    via via2 $x $bus_vcas
    set x -15.0
    wire m2 0.4 [expr {[lindex $units 1] + 0.395}] [expr {$y + 2.0}] $x [expr {$y + 2.0}]
    via via2 $x [expr {$y + 2.0}]
    wire m3 0.4 $x [expr {$y + 2.0}] $x $bus_vcasp
    via via2 $x $bus_vcasp

    ring $group_left $group_bottom $group_right $group_top psub

    # Resistor group: R1 in one body with a dummy at each side, then RC in two
    # halves in series, joined at the bottom
    set y -24.0
    set ring_left -1.8
    set ring_right 13.0
    set ring_bottom -35.5
    set ring_top -12.5
    foreach x {0.0 3.0 6.0} kind {D R D} {
        place bias_r1 $x $y
        if {$kind eq "D"} {
            rect m1 [expr {$x - 0.95}] $ring_bottom [expr {$x + 0.95}] [expr {$y + 10.0}]
        }
    }
    rect m1 2.75 $ring_bottom 3.25 [expr {$y - 9.0}]
    foreach x {9.0 11.5} {
        place bias_rc $x $y
    }
    rect m1 8.345 [expr {$y - 10.8}] 12.155 [expr {$y - 8.695}]
    ring $ring_left $ring_bottom $ring_right $ring_top psub

    # deg from the MN2 sources to the top of R1
    set top [expr {$y + 8.95}]
    via via1 3.0 $top
    wire m2 0.4 $trunk_deg $top 3.0 $top
    via via2 $trunk_deg $top
    wire m3 0.4 $trunk_deg [expr {$mn_y + 2.0}] $trunk_deg $top

    # RC's ends, vcasp and vp, up to the bus
    foreach x {9.0 11.5} bus [list $bus_vcasp $bus_vp] {
        stack $x [expr {$y + 9.75}]
        wire m3 0.4 $x [expr {$y + 9.75}] $x $bus
        via via2 $x $bus
    }

    # Start-up, apart: MS1 and MS2, each diode-connected through its drain on the right
    set y -15.0
    foreach x {16.0 19.0} source_bus [list $bus_vn $bus_vcas] gate_bus [list $bus_vcasp $bus_vp] {
        place bias_start $x [expr {$y + 0.155}]
        rect m1 [expr {$x + 0.53}] [expr {$y + 0.4}] [expr {$x + 0.76}] [expr {$y + 0.89}]
        set source [expr {$x - 0.645}]
        set gate [expr {$x + 0.5}]
        stack $source $y
        stack $gate [expr {$y + 0.775}] h
        wire m3 0.4 $source $y $source $source_bus
        wire m3 0.4 $gate [expr {$y + 0.775}] $gate $gate_bus
        via via2 $source $source_bus
        via via2 $gate $gate_bus
    }
    ring 14.2 -16.3 20.8 -13.6 psub

    # the cell's ring, joined to the ring of every group on vss
    set cell_bottom -37.0
    ring -32.4 $cell_bottom $edge 14.0 psub
    wire m1 0.5 -32.4 $mn_y $group_left $mn_y
    wire m1 0.5 $group_x $cell_bottom $group_x $group_bottom
    wire m1 0.5 6.0 $cell_bottom 6.0 -35.5
    wire m1 0.5 17.5 $cell_bottom 17.5 -16.3

    # ports in the schematic's order
    set x [expr {$edge - 0.1}]
    pin ib_rgc m2 $x [expr {$cascode_y + 1.6}]
    pin ib_gain m2 $x [expr {$cascode_y + 0.8}]
    pin ib_dac m2 $x [expr {$cascode_y - 0.8}]
    pin ib_lim m2 $x $cascode_y
    pin ib_buf m2 $x [expr {$cascode_y - 1.6}]
    pin vdd m1 0 12.4
    pin vss m1 0 $cell_bottom
}

# Magic exits with 0 after a failed script, so a failure is caught here and returned
if {[catch {
    drc off
    draw_bias
    file mkdir build/layout
    load bias
    gds write build/layout/bias.gds
    lef write build/layout/bias.lef -hide
} problem]} {
    puts stderr "bias: $problem"
    exit 1
}
quit -noprompt

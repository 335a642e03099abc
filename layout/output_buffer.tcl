# The output buffer: its first stage and bias below, inverters and gates above in one pair
# of logic rows. Coordinates are in um, snapped to Magic's 5 nm grid.

proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

namespace eval buffer {
    proc wire {layer width x1 y1 x2 y2} {
        set half [expr {$width / 2.0}]
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }

    # Via with its metal pads, the lower pad of via1 stretched along dir (v or h) only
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

    # Tap ring on contact centre lines, local interconnect all round and first metal on
    # every side but the open one (top or bottom), which gate wires in first metal cross.
    proc ring {x1 y1 x2 y2 tap {band 0} {open none}} {
        if {$tap eq "nwell"} {
            set diffusion nsd
            set contact nsc
        } else {
            set diffusion psd
            set contact psc
        }
        set sides [dict create bottom [list $x1 $y1 $x2 $y1] top [list $x1 $y2 $x2 $y2] \
            left [list $x1 $y1 $x1 $y2] right [list $x2 $y1 $x2 $y2]]
        dict for {side line} $sides {
            lassign $line xa ya xb yb
            wire $diffusion 0.17 $xa $ya $xb $yb
            wire li 0.17 $xa $ya $xb $yb
            if {$band > 0} {
                wire nwell [expr {0.17 + 2 * $band}] $xa $ya $xb $yb
            }
        }
        foreach y [list $y1 $y2] side {bottom top} {
            set layers [expr {$side eq $open ? $contact : [list $contact mcon]}]
            foreach layer $layers {
                rect $layer [expr {$x1 + 0.5}] [expr {$y - 0.085}] [expr {$x2 - 0.5}] [expr {$y + 0.085}]
            }
        }
        foreach x [list $x1 $x2] {
            foreach layer [list $contact mcon] {
                rect $layer [expr {$x - 0.085}] [expr {$y1 + 0.3}] [expr {$x + 0.085}] [expr {$y2 - 0.3}]
            }
        }
        dict for {side line} $sides {
            if {$side ne $open} {
                lassign $line xa ya xb yb
                wire m1 0.23 $xa $ya $xb $yb
            }
        }
    }

    # A gate contact left without a wire is too small alone in first metal
    proc pad {x y} {
        rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    }

    proc pin {name layer x y} {
        box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
        label $name c $layer
        port make
    }

    proc draw {} {
        device buffer_pair sky130_fd_pr__nfet_01v8_lvt {w 2 l 0.5 nf 2 guard 0}
        device buffer_mirror sky130_fd_pr__pfet_01v8_lvt {w 2 l 0.5 nf 2 guard 0}
        device buffer_tail sky130_fd_pr__nfet_01v8 {w 4 l 1 nf 4 guard 0}
        device buffer_bias sky130_fd_pr__nfet_01v8 {w 2 l 1 nf 1 guard 0}
        foreach width {0.42 0.5 1 1.5} {
            device buffer_n[string map {. p} $width] sky130_fd_pr__nfet_01v8 [list w $width l 0.15 nf 1 guard 0]
        }
        foreach width {1 2 3} {
            device buffer_p$width sky130_fd_pr__pfet_01v8 [list w $width l 0.15 nf 1 guard 0]
        }

        load output_buffer -silent

        # floorplan, rows from the bottom
        set bias_y 0.0
        set pair_y 5.5
        set mirror_y 10.5
        set logic_n 15.7
        set logic_p 23.3
        set edge_x 10.2
        set bottom_y -3.8
        set top_y 26.9
        set centre -3.4
        set jog_y 13.5

        # Bias row: MST, MT between dummies on vss, MB
        set sink_x -8.25
        set sink_device [expr {$sink_x + 0.645}]
        place buffer_bias $sink_device $bias_y
        place buffer_tail $centre $bias_y
        place buffer_bias 0.8 $bias_y
        ring -9.5 -3.0 2.5 3.0 psub
        wire m2 0.4 -9.5 -1.0 2.5 -1.0
        via via1 -9.5 -1.0
        via via1 2.5 -1.0
        foreach x [list [expr {$sink_device + 0.645}] 1.445] {
            via via1 $x -0.6
            wire m2 0.36 $x -0.6 $x -1.0
        }
        foreach i {0 1 3 4} {
            via via1 [expr {$centre + ($i - 2) * 1.29}] -1.0
        }
        via via1 $centre 1.0
        wire m2 0.6 $centre 1.0 $centre 1.0
        foreach end {-1 1} {
            set strip [expr {$centre + $end * 2.58}]
            set dummy [expr {$centre + $end * 1.935}]
            rect m1 [expr {$strip + $end * 0.115}] 2.16 [expr {$dummy - $end * 0.48}] 2.39
            rect m1 [expr {$strip - 0.115}] 2.0 [expr {$strip + 0.115}] 2.39
        }
        rect m1 [expr {$centre - 1.125}] 2.16 [expr {$centre + 1.125}] 2.39
        set ib_y 2.275
        via via1 $centre $ib_y h
        via via1 $sink_device 1.275 h
        via via1 0.8 1.275 h
        via via1 0.155 0.5
        wire m2 0.3 0.155 0.5 0.155 1.275
        wire m2 0.3 0.155 1.275 0.8 1.275
        foreach x [list $sink_device 0.8] {
            wire m2 0.3 $x 1.275 $x $ib_y
        }
        wire m2 0.3 [expr {-$edge_x - 0.2}] $ib_y 0.8 $ib_y
        stack $sink_x 0.5
        wire m3 0.4 $sink_x 0.5 $sink_x $logic_n

        # Input pair M1 and M2, each with a dummy on tail outside it
        set left [expr {$centre - 1.6}]
        set right [expr {$centre + 1.6}]
        set y $pair_y
        foreach x [list $left $right] side {-1 1} {
            place buffer_pair $x $y
            set outer [expr {$x + $side * 0.79}]
            set dummy [expr {$x + $side * 0.395}]
            set active [expr {$x - $side * 0.395}]
            rect m1 [expr {$outer + $side * 0.115}] [expr {$y + 1.16}] [expr {$dummy - $side * 0.23}] [expr {$y + 1.39}]
            rect m1 [expr {$outer - 0.115}] [expr {$y + 1.0}] [expr {$outer + 0.115}] [expr {$y + 1.39}]
            via via1 $outer [expr {$y - 0.5}]
            via via1 $x [expr {$y - 0.5}]
            via via1 $active [expr {$y - 1.275}] h
            stack [expr {$x - $side * 0.79}] [expr {$y + 0.5}]
        }
        ring [expr {$centre - 3.2}] [expr {$y - 2.0}] [expr {$centre + 3.2}] [expr {$y + 2.0}] psub
        wire m2 0.4 [expr {$left - 0.79}] [expr {$y - 0.5}] [expr {$right + 0.79}] [expr {$y - 0.5}]
        via via2 $centre [expr {$y - 0.5}]
        wire m3 0.4 $centre 1.0 $centre [expr {$y - 0.5}]
        via via2 $centre 1.0
        set input_y [expr {$y - 1.275}]
        wire m2 0.26 [expr {-$edge_x - 0.2}] $input_y [expr {$left + 0.395}] $input_y
        wire m2 0.26 [expr {$right - 0.395}] $input_y [expr {$edge_x + 0.2}] $input_y

        # PMOS mirror MP2 and MP1, each with a dummy on vdd outside it; the gates share a bar
        # below the strips, tied to MP1's drain
        set y $mirror_y
        foreach x [list $left $right] side {-1 1} {
            place buffer_mirror $x $y
            set outer [expr {$x + $side * 0.79}]
            set dummy [expr {$x + $side * 0.395}]
            rect m1 [expr {$outer + $side * 0.115}] [expr {$y + 1.205}] [expr {$dummy - $side * 0.23}] [expr {$y + 1.435}]
            rect m1 [expr {$outer - 0.115}] [expr {$y + 1.0}] [expr {$outer + 0.115}] [expr {$y + 1.435}]
            via via1 $outer [expr {$y + 0.5}]
            via via1 $x [expr {$y + 0.5}]
            stack [expr {$x - $side * 0.79}] [expr {$y - 0.5}]
        }
        ring [expr {$centre - 3.2}] [expr {$y - 2.2}] [expr {$centre + 3.2}] [expr {$y + 2.2}] nwell 0.3
        rect nwell [expr {$centre - 3.585}] [expr {$y - 2.585}] [expr {$centre + 3.585}] [expr {$y + 2.585}]
        set supply_x 1.92
        wire m2 0.4 [expr {$centre - 3.2}] [expr {$y + 0.5}] $supply_x [expr {$y + 0.5}]
        via via1 [expr {$centre - 3.2}] [expr {$y + 0.5}]
        via via1 [expr {$centre + 3.2}] [expr {$y + 0.5}]
        via via2 $supply_x [expr {$y + 0.5}]
        rect m1 [expr {$left + 0.395 - 0.23}] [expr {$y - 1.435}] [expr {$right - 0.395 + 0.23}] [expr {$y - 1.205}]
        set mirror_x [expr {$right - 0.79}]
        stack $mirror_x [expr {$y - 1.32}] h
        wire m3 0.4 $mirror_x [expr {$pair_y + 0.5}] $mirror_x [expr {$y - 0.5}]

        # stage up to the logic
        set stage_x [expr {$left + 0.79}]
        set logic_stage -6.6
        wire m3 0.4 $stage_x [expr {$pair_y + 0.5}] $stage_x $jog_y
        via via2 $stage_x $jog_y
        wire m2 0.4 $logic_stage $jog_y $stage_x $jog_y
        via via2 $logic_stage $jog_y

        # Logic rows: each column a pfet over an nfet, gates joined by a first metal wire
        # across the channel between the rows, drains by a third metal wire. Channel tracks
        # in second metal take the nets across.
        set track1 [expr {$logic_n + 2.4}]
        set track2 [expr {$logic_n + 3.0}]
        set track3 [expr {$logic_n + 3.6}]
        set track4 [expr {$logic_n + 4.2}]
        for {set k 0} {$k <= 9} {incr k} {
            set column($k) [expr {-7.65 + 1.7 * $k}]
        }

        # Columns: pfet and nfet widths, left and right strips of each (rail, bar, m3, far
        # or -). A far drain goes up 0.6 um from the strip. MI1 has one, because every
        # femtofarad from rise to stage counts many times over through the inverter's gain.
        set columns {
            0 {}  0.42 {}          {}
            1 2   0.42 {rail far}  {rail far}
            2 1   0.5  {rail m3}   {rail m3}
            3 2   1    {rail bar}  {rail bar}
            4 2   0.42 {bar m3}    {bar rail}
            5 1   0.5  {rail m3}   {rail m3}
            6 2   1    {rail m3}   {rail m3}
            7 1   1    {rail bar}  {m3 bar}
            8 1   1    {bar rail}  {bar rail}
            9 3   1.5  {rail m3}   {rail m3}
        }
        foreach {k pwidth nwidth pstrips nstrips} $columns {
            set x $column($k)
            if {$pwidth ne ""} {
                place buffer_p$pwidth $x $logic_p
                set gate_p [expr {$logic_p - $pwidth / 2.0 - 0.32}]
                pad $x [expr {$logic_p + $pwidth / 2.0 + 0.32}]
            } else {
                set gate_p $track1
            }
            place buffer_n[string map {. p} $nwidth] $x $logic_n
            pad $x [expr {$logic_n - $nwidth / 2.0 - 0.275}]
            wire m1 0.23 $x [expr {$logic_n + $nwidth / 2.0 + 0.275}] $x $gate_p

            foreach strips [list $pstrips $nstrips] y [list $logic_p $logic_n] rail [list [expr {$logic_p + 2.6}] [expr {$logic_n - 1.8}]] {
                foreach kind $strips side {-1 1} {
                    set strip [expr {$x + $side * 0.22}]
                    switch $kind {
                        rail {
                            set tab [expr {$x + $side * 0.6}]
                            rect m1 $strip [expr {$y - 0.115}] [expr {$tab + $side * 0.115}] [expr {$y + 0.115}]
                            wire m1 0.23 $tab $y $tab $rail
                        }
                        m3 { stack $strip $y }
                        far {
                            set tab [expr {$x + $side * 0.6}]
                            rect m1 $strip [expr {$y - 0.13}] $tab [expr {$y + 0.13}]
                            stack $tab $y h
                        }
                    }
                }
            }
        }

        # MSS: sink from the left strip, stage from the right
        set x $column(0)
        rect m1 [expr {$x - 0.22}] [expr {$logic_n - 0.13}] $sink_x [expr {$logic_n + 0.13}]
        stack $sink_x $logic_n h
        stack [expr {$x + 0.22}] $logic_n
        wire m3 0.4 [expr {$x + 0.22}] $logic_n [expr {$x + 0.22}] $track2

        # bars between neighbouring strips of one net
        set hold_x [expr {($column(3) + $column(4)) / 2.0}]
        set gate_x [expr {($column(7) + $column(8)) / 2.0}]
        foreach {k y} [list 3 $logic_p 3 $logic_n 7 $logic_p 7 $logic_n] {
            set x $column($k)
            rect m1 [expr {$x + 0.22}] [expr {$y - 0.13}] [expr {$x + 1.48}] [expr {$y + 0.13}]
        }
        stack $hold_x $logic_n h
        wire m3 0.4 $hold_x $logic_n $hold_x $track1
        stack $gate_x $logic_p h
        wire m3 0.4 $gate_x $logic_p $gate_x $track2

        # drains across the channel
        foreach k {1 2 5 6 9} {
            set x [expr {$column($k) + ($k == 1 ? 0.6 : 0.22)}]
            wire m3 0.4 $x $logic_n $x $logic_p
        }
        set x [expr {$column(7) - 0.22}]
        wire m3 0.4 $x $logic_n $x $track2

        # channel tracks: net, via (1 on a gate, 2 on a drain) at x, ...
        set tracks [list \
            $track1 hold [list 1 $column(0) 2 $hold_x 2 [expr {$column(4) + 0.22}]] \
            $track1 sign [list 2 [expr {$column(6) + 0.22}] 1 $column(7)] \
            $track2 stage [list 2 [expr {$column(0) + 0.22}] 2 $logic_stage 1 $column(1)] \
            $track2 fall [list 2 [expr {$column(2) + 0.22}] 1 $column(3) 1 $column(6)] \
            $track2 gate [list 2 [expr {$column(7) - 0.22}] 2 $gate_x 1 $column(9)] \
            $track3 rise [list 2 [expr {$column(1) + 0.6}] 1 $column(2)] \
            $track3 cal_b [list 1 $column(4) 2 [expr {$column(5) + 0.22}]] \
            $track4 cal_done [list 1 $column(5) 1 $column(8) 2 6.8]]
        foreach {y net stops} $tracks {
            set xs {}
            foreach {cut x} $stops {
                via via$cut $x $y
                lappend xs $x
            }
            wire m2 0.3 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
        }
        wire m3 0.4 $logic_stage $jog_y $logic_stage $track2

        # logic rings: the nfet ring open at the top, the pfet ring open at the bottom
        ring -9.0 [expr {$logic_n - 1.8}] 9.0 [expr {$logic_n + 1.8}] psub 0 top
        ring -9.0 [expr {$logic_p - 2.6}] 9.0 [expr {$logic_p + 2.6}] nwell 0.3 bottom
        rect nwell -9.385 [expr {$logic_p - 2.985}] 9.385 [expr {$logic_p + 2.985}]

        # outputs, cal_done and vdd up to the top edge
        foreach x [list [expr {$column(4) + 0.22}] [expr {$column(6) + 0.22}] [expr {$column(9) + 0.22}]] {
            wire m3 0.4 $x $logic_p $x $top_y
        }
        set x [expr {$column(4) + 0.22}]
        wire m3 0.4 $x $track1 $x $logic_p
        wire m3 0.4 6.8 $track4 6.8 $top_y
        wire m3 0.4 $supply_x [expr {$mirror_y + 0.5}] $supply_x $top_y
        stack $supply_x [expr {$logic_p + 2.6}] h

        # cell ring, joined to every substrate ring
        ring -$edge_x $bottom_y $edge_x $top_y psub
        wire m1 0.5 -$edge_x $bias_y -9.5 $bias_y
        wire m1 0.5 -$edge_x $pair_y [expr {$centre - 3.2}] $pair_y
        wire m1 0.5 -$edge_x $logic_n -9.0 $logic_n

        # ports
        pin inp m2 -$edge_x $input_y
        pin inn m2 $edge_x $input_y
        pin ib m2 -$edge_x $ib_y
        pin cal_done m3 6.8 $top_y
        pin sign m3 [expr {$column(6) + 0.22}] $top_y
        pin detect m3 [expr {$column(9) + 0.22}] $top_y
        pin hold m3 [expr {$column(4) + 0.22}] $top_y
        pin vdd m3 $supply_x $top_y
        pin vss m1 -$edge_x 20.0
    }
}

# Magic exits with 0 after a failed script, so a failure is caught here and returned
if {[catch {
    drc off
    buffer::draw
    file mkdir build/layout
    load output_buffer
    gds write build/layout/output_buffer.gds
    lef write build/layout/output_buffer.lef -hide
} problem]} {
    puts stderr "output_buffer: $problem"
    exit 1
}
quit -noprompt

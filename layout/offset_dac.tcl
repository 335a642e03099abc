# Kasor's offset DAC, from the kit's Magic device generators.
# Coordinates are in um, snapped to Magic's 5 nm grid.

proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

namespace eval dac {
    variable geometry
    variable spans {}
    variable scale 1.0

    # Straight wire between two points on one axis, ends grown by half the width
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

    # the kit's contacts stack, so via1 and via2 may share a place
    proc stack {x y} {
        via via1 $x $y
        via via2 $x $y
    }

    # Bounding box of one layer in the edit cell, in um
    proc extent {layer} {
        variable scale
        box values -100000 -100000 100000 100000
        select clear
        select area $layer
        set values [select bbox]
        select clear
        return [lmap value $values {expr {$value * $scale}}]
    }

    # One generated device in a cell of its own, drawn about the cell's origin. For a
    # transistor we keep the strip centres, their contacts' rows and the gate pad, so
    # that the rows below can wire to them.
    proc device {cell kind params} {
        variable geometry
        load $cell -silent
        box values 0 0 0 0
        set values [dict merge [sky130::${kind}_defaults] $params]
        sky130::${kind}_draw $values
        select top cell
        set bbox [lmap value [box values] {expr {$value * $::dac::scale}}]
        set entry [dict create bbox $bbox]
        if {[string match *fet* $kind]} {
            set contact [expr {[string match *pfet* $kind] ? "pdiffc" : "ndiffc"}]
            set nf [dict get $values nf]
            set l [dict get $values l]
            set strips {}
            for {set i 0} {$i <= $nf} {incr i} {
                lappend strips [expr {($i - $nf / 2.0) * ($l + 0.29)}]
            }
            lassign [extent $contact] - y1 - y2
            lassign [extent polycont] px1 py1 px2 py2
            dict set entry strips $strips
            dict set entry strip_y [expr {($y1 + $y2) / 2.0}]
            dict set entry strip_low $y1
            dict set entry strip_high $y2
            dict set entry gate_x [expr {($px1 + $px2) / 2.0}]
            dict set entry gate_y [expr {($py1 + $py2) / 2.0}]
            dict set entry gate_left $px1
            dict set entry gate_low $py1
            dict set entry gate_high $py2
        }
        if {[string match *res* $kind]} {
            lassign [extent xpolycontact] hx1 hy1 hx2 hy2
            lassign [extent ppolyres] - by1 - by2
            dict set entry head_low [expr {($hy1 + $by1) / 2.0}]
            dict set entry head_high [expr {($hy2 + $by2) / 2.0}]
            dict set entry head_x [expr {$hx2 - [dict get $values w] / 2.0}]
        }
        set geometry($cell) $entry
    }

    proc get {cell key} {
        variable geometry
        return [dict get $geometry($cell) $key]
    }

    proc place {cell x y {orient 0}} {
        box values [um $x] [um $y] [um $x] [um $y]
        getcell $cell $orient child 0 0 parent [um $x] [um $y]
    }

    # m2 track extents, per net and level
    proc reach {net level x} {
        variable spans
        set key [list $net $level]
        if {[dict exists $spans $key]} {
            lassign [dict get $spans $key] low high
            dict set spans $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set spans $key [list $x $x]
        }
    }

    # Draws every track. Two nets on one level must keep apart, which is checked here
    # because a short there would only show up in LVS.
    proc tracks {} {
        variable spans
        set levels {}
        dict for {key span} $spans {
            lassign $key net level
            lassign $span low high
            dict lappend levels $level [list $low $high $net]
            wire m2 0.3 $low $level $high $level
        }
        dict for {level list} $levels {
            set list [lsort -real -index 0 $list]
            for {set i 1} {$i < [llength $list]} {incr i} {
                lassign [lindex $list [expr {$i - 1}]] - high net
                lassign [lindex $list $i] low - other
                if {$low < $high + 0.8} {
                    error "tracks $net and $other overlap at y $level"
                }
            }
        }
        set spans {}
    }

    # Vertical metal3 trunk at x, with a via2 onto the net's track at each level and a
    # via3 onto a metal4 feed at each of feeds
    proc trunk {net x levels {feeds {}}} {
        set all [lsort -real [concat $levels $feeds]]
        wire m3 0.4 $x [lindex $all 0] $x [lindex $all end]
        foreach level $levels {
            via via2 $x $level
            reach $net $level $x
        }
        foreach level $feeds {
            via via3 $x $level
        }
    }

    # Row of transistors at height y. Each device is {cell x nets gate}: nets name the
    # strips from the left and go to their levels in strip_levels, the gate goes to its
    # level in gate_levels. A gate "tie" joins the pad to the leftmost strip (a dummy),
    # and "-" leaves a strip or gate to the caller.
    proc row {y devices strip_levels gate_levels} {
        foreach device $devices {
            lassign $device cell x nets gate
            place $cell $x $y
            set middle [expr {$y + [get $cell strip_y]}]
            foreach strip [get $cell strips] net $nets {
                if {$net eq "-"} {
                    continue
                }
                set level [dict get $strip_levels $net]
                set sx [expr {$x + $strip}]
                rect m1 [expr {$sx - 0.115}] $middle [expr {$sx + 0.115}] $level
                via via1 $sx $level
                reach $net $level $sx
            }
            set gy [expr {$y + [get $cell gate_y]}]
            set gx [expr {$x + [get $cell gate_x]}]
            if {[llength [get $cell strips]] > 2} {
                # the generator gives every finger a pad of its own
                set edge [get $cell gate_left]
                rect m1 [expr {$x + $edge}] [expr {$y + [get $cell gate_low] - 0.03}] \
                    [expr {$x - $edge}] [expr {$y + [get $cell gate_high] + 0.03}]
            }
            if {$gate eq "tie"} {
                set sx [expr {$x + [lindex [get $cell strips] 0]}]
                set low [expr {$y + [get $cell gate_low] - 0.03}]
                set high [expr {$y + [get $cell gate_high] + 0.03}]
                rect m1 [expr {$sx - 0.115}] $middle [expr {$sx + 0.115}] [expr {$gy > $middle ? $high : $low}]
                rect m1 [expr {$sx - 0.115}] $low [expr {$x + [get $cell gate_left] + 0.05}] $high
            } elseif {$gate ne "-"} {
                set level [dict get $gate_levels $gate]
                rect m1 [expr {$gx - 0.13}] $gy [expr {$gx + 0.13}] $level
                via via1 $gx $level
                reach $gate $level $gx
            }
        }
    }

    # Tap ring on contact centre lines x1 y1 x2 y2, with local interconnect and first
    # metal all round. A psub ring taps the substrate, an nwell ring gets an n-well band
    # of the given surround. The contacts stop short of the corners.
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

    # Ports are kept until the cell is complete, then labelled in the schematic's order
    variable pins {}
    proc pin {name layer x y} {
        variable pins
        dict set pins $name [list $layer $x $y]
    }

    proc ports {order} {
        variable pins
        foreach name $order {
            lassign [dict get $pins $name] layer x y
            box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
            label $name c $layer
            port make
        }
    }

    # Steering switches over their drivers, then the fixed sink's and the trim's
    variable switches {
        wp0 0.42 1.2  wn0 0.42 1.2  wp1 0.42 0.6  wn1 0.42 0.6  wp2 0.42 0.3  wn2 0.42 0.3
        wp3 0.84 0.3  wn3 0.84 0.3  wp4 1.68 0.3  wn4 1.68 0.3  wp5 3.36 0.3  wn5 3.36 0.3
        wd 0.42 1.2  wh 0.42 1.2  wqd 0.42 1.2  wq 0.42 1.2  wyd 0.84 0.3  wy 0.84 0.3
        wf 1.05 0.3  wt0 0.5 0.5  wt1 1 0.5  wt2 2 0.5  wt3 4 0.5  wt4 8 0.5
    }
    variable logic_levels {}

    # Code inverters, their switches and the quarter stack, left of the array's trunks.
    # Inverters stand at a pitch of 2.4 um, two to a bit (b then t), and every switch
    # stands over the inverter that drives its gate. Returns nothing; the switch
    # tracks that the trunks must meet go to logic_levels.
    proc logic {right bottom} {
        variable switches
        variable logic_levels
        set pitch 2.4
        set bits {0 1 2 3 4 5 h q y}
        set inputs {code0 code1 code2 code3 code4 code5 half quarter hyst}
        set count [expr {2 * [llength $bits] + 6}]
        set x0 [expr {$right - ($count - 1) * $pitch - 1.0}]
        set inverters [expr {2 * [llength $bits]}]

        # inverter rows: n row, gate levels, p row
        set n_y [expr {$bottom + 1.6 - [get dac_inv_n strip_low]}]
        set vss_level [expr {$n_y + [get dac_inv_n strip_low] - 0.6}]
        set in_level [expr {$n_y + [get dac_inv_n strip_high] + 0.4}]
        set b_level [expr {$in_level + 0.6}]
        set p_y [expr {$b_level + 0.4 - [get dac_inv_p strip_low]}]
        set vdd_level [expr {$p_y + [get dac_inv_p strip_high] + 0.6}]
        set n_devices {}
        set p_devices {}
        for {set i 0} {$i < $inverters} {incr i} {
            set x [expr {$x0 + $i * $pitch}]
            lappend n_devices [list dac_inv_n $x {vss -} -]
            lappend p_devices [list dac_inv_p $x {vdd -} -]
        }
        row $n_y $n_devices [dict create vss $vss_level] {}
        row $p_y $p_devices [dict create vdd $vdd_level] {}

        # gate joins, drains up on metal3, b to the second gate of its bit
        set outputs {}
        for {set i 0} {$i < $inverters} {incr i} {
            set x [expr {$x0 + $i * $pitch}]
            set drain [expr {$x + [lindex [get dac_inv_n strips] 1]}]
            rect m1 [expr {$x - 0.13}] [expr {$n_y + [get dac_inv_n gate_y]}] \
                [expr {$x + 0.13}] [expr {$p_y + [get dac_inv_p gate_y]}]
            stack $drain [expr {$n_y + [get dac_inv_n strip_y]}]
            stack $drain [expr {$p_y + [get dac_inv_p strip_y]}]
            lappend outputs $drain
            if {$i % 2 == 0} {
                via via1 $x $in_level
                set input [expr {$x - 1.0}]
                wire m2 0.3 $input $in_level $x $in_level
                via via2 $input $in_level
                wire m3 0.4 $input $in_level $input $bottom
                pin [lindex $inputs [expr {$i / 2}]] m3 $input [expr {$bottom + 0.3}]
            } else {
                via via1 $x $b_level
                wire m2 0.3 [lindex $outputs end-1] $b_level $x $b_level
                via via2 [lindex $outputs end-1] $b_level
            }
        }

        # n-well and its tap along the top, the group's ring
        set left [expr {$x0 - 2.2}]
        set right_edge [expr {$x0 + ($inverters - 1) * $pitch + 1.2}]
        set tap_level [expr {$vdd_level + 0.7}]
        rect nwell [expr {$left + 0.7}] [expr {$p_y + [lindex [get dac_inv_p bbox] 1] - 0.2}] \
            [expr {$right_edge - 0.7}] [expr {$tap_level + 0.5}]
        wire nsd 0.17 [expr {$left + 1.3}] $tap_level [expr {$right_edge - 1.3}] $tap_level
        wire li 0.17 [expr {$left + 1.3}] $tap_level [expr {$right_edge - 1.3}] $tap_level
        rect nsc [expr {$left + 1.4}] [expr {$tap_level - 0.085}] [expr {$right_edge - 1.4}] [expr {$tap_level + 0.085}]
        rect mcon [expr {$left + 1.4}] [expr {$tap_level - 0.085}] [expr {$right_edge - 1.4}] [expr {$tap_level + 0.085}]
        wire m1 0.23 [expr {$left + 1.3}] $tap_level [expr {$right_edge - 1.3}] $tap_level
        for {set j 0} {$j < [llength $bits]} {incr j} {
            set x [expr {$x0 + 1.2 + 2 * $j * $pitch}]
            rect m1 [expr {$x - 0.115}] $vdd_level [expr {$x + 0.115}] $tap_level
            via via1 $x $vdd_level
            reach vdd $vdd_level $x
        }
        set ring_bottom [expr {$vss_level - 0.7}]
        set ring_top [expr {$tap_level + 1.4}]
        ring $left $ring_bottom $right_edge $ring_top psub
        foreach x [list $left $right_edge] {
            via via1 $x $vss_level
            reach vss $vss_level $x
        }
        reach vdd $vdd_level [expr {$left - 3.0}]

        # Switch row, gate pads level, strips up. Each gate takes its driver's metal3 on
        # a short jog just below the pads.
        set gate_y [expr {$ring_top + 2.0}]
        set jog [expr {$gate_y - 0.8}]
        set names {}
        foreach {name w l} $switches { lappend names $name }
        set strip_nets {
            {outp d0} {d0 outn} {outp d1} {d1 outn} {outp d2} {d2 outn}
            {outp d3} {d3 outn} {outp d4} {d4 outn} {outp d5} {d5 outn}
            {vdd dh} {dh outp} {vdd dq} {dq outp} {vdd dy} {dy outp}
            {outn dfix} {ng dt0} {ng dt1} {ng dt2} {ng dt3} {ng dt4}
        }
        set top 0.0
        foreach name $names {
            set top [expr {max($top, [lindex [get dac_$name bbox] 3] - [get dac_$name gate_y])}]
        }
        set order {outp outn vdd d0 d1 d2 d3 d4 d5 dh dq dy dfix dt0 dt1 dt2 dt3 dt4 ng}
        set levels [dict create]
        set k 0
        foreach net $order {
            dict set levels $net [expr {$gate_y + $top + 0.7 + 0.7 * $k}]
            incr k
        }
        set devices {}
        set i 0
        foreach name $names nets $strip_nets {
            set x [expr {$x0 + $i * $pitch - 0.6}]
            lappend devices [list dac_$name $x $nets -]
            set gx [expr {$x + [get dac_$name gate_x]}]
            rect m1 [expr {$gx - 0.13}] $gate_y [expr {$gx + 0.13}] $jog
            via via1 $gx $jog
            set feed [expr {$x0 + $i * $pitch + 0.22}]
            wire m2 0.3 $gx $jog $feed $jog
            via via2 $feed $jog
            if {$i < $inverters} {
                wire m3 0.4 $feed $jog $feed [expr {$n_y + [get dac_inv_n strip_y]}]
            } elseif {$name eq "wf"} {
                wire m3 0.4 $feed $jog $feed [dict get $levels vdd]
                via via2 $feed [dict get $levels vdd]
                reach vdd [dict get $levels vdd] $feed
            } else {
                wire m3 0.4 $feed $jog $feed $bottom
                pin trim[string index $name end] m3 $feed [expr {$bottom + 0.3}]
            }
            incr i
        }
        foreach device $devices {
            lassign $device cell
            row [expr {$gate_y - [get $cell gate_y]}] [list $device] $levels {}
        }
        # Tracks for the array's trunks leave on metal4 at the right, because the
        # array's own tracks fill metal2 between the trunks.
        set k 0
        dict for {net level} $levels {
            set exit [expr {$x0 + ($count - 1) * $pitch + 1.6 + ($k % 2)}]
            incr k
            if {$net in {outp outn vdd dq}} {
                continue
            }
            reach $net $level $exit
            via via2 $exit $level
            via via3 $exit $level
            rect m3 [expr {$exit - 0.25}] [expr {$level - 0.25}] [expr {$exit + 0.25}] [expr {$level + 0.25}]
            lappend logic_levels [list $net $level $exit]
        }
        set switch_bottom [expr {$jog - 0.6}]

        # Quarter stack over the tracks, MSQA then MSQB, gates down to the ng track.
        # MSQA's drain comes back down to dq on metal3.
        set ng_level [dict get $levels ng]
        set q_y [expr {$ng_level + 0.7 - [get dac_quarter gate_y]}]
        set q_top [expr {$q_y + [lindex [get dac_quarter bbox] 3]}]
        set q_levels [dict create dq [expr {$q_top + 0.6}] sq [expr {$q_top + 1.2}] vss [expr {$q_top + 1.8}]]
        set qx [expr {$x0 + 8.0}]
        row $q_y [list [list dac_quarter $qx {dq sq} ng] [list dac_quarter [expr {$qx + 16.6}] {sq vss} ng]] \
            $q_levels [dict create ng $ng_level]
        set down [expr {$qx + [lindex [get dac_quarter strips] 0]}]
        via via2 $down [dict get $q_levels dq]
        wire m3 0.4 $down [dict get $q_levels dq] $down [dict get $levels dq]
        via via2 $down [dict get $levels dq]
        reach dq [dict get $levels dq] $down
        set switch_top [expr {[dict get $q_levels vss] + 0.7}]
        set switch_left [expr {$x0 - 2.2}]
        set switch_right [expr {$x0 + ($count - 1) * $pitch + 0.8}]
        ring $switch_left $switch_bottom $switch_right $switch_top psub
        foreach x [list $switch_left $switch_right] {
            via via1 $x [dict get $q_levels vss]
            reach vss [dict get $q_levels vss] $x
        }

        # the two rings meet
        wire m1 0.5 $left $ring_top $left $switch_bottom

        # outputs leave to the left, vdd on a metal3 spine there
        set spine [expr {$left - 3.0}]
        foreach net {outp outn} {
            reach $net [dict get $levels $net] [expr {$spine - 1.0}]
            pin $net m2 [expr {$spine - 1.0}] [dict get $levels $net]
        }
        reach vdd [dict get $levels vdd] $spine
        via via2 $spine [dict get $levels vdd]
        via via2 $spine $vdd_level
        set ::dac::vdd_spine [list $spine $vdd_level [dict get $levels vdd]]
        set ::dac::logic_top $switch_top
        set ::dac::logic_left $switch_left
        return
    }


    # Reference loop above the array, in three bands: the n-channel groups, the
    # p-channel groups in one n-well, and the passives with the pnp. Each band's tracks
    # run its whole width, and nets climb between bands on metal3 risers at the left.
    proc reference {left bottom risers_x} {
        set levels {}

        # band 1: mirror BKBPBKBTKBKBPBKB (MB0, MK, MK2, MT), OTA pair D A B B A D,
        # MC and MH
        set mirror {B K B P B K B T K B K B P B K B}
        set drain_of {B ib K x P pp T tail}
        set strip_nets {vss ib x pp tail pg dl h ng vdd}
        set gate_nets {ib e sense ng h}
        set y0 [expr {$bottom + 1.0}]
        set a [dict create]
        set k 0
        foreach net $strip_nets {
            dict set a $net [expr {$y0 + 0.6 * $k}]
            incr k
        }
        set top_strip [expr {$y0 + 0.6 * ($k - 1)}]
        set unit_low [tcl::mathfunc::min [get dac_mirror strip_low] [get dac_pair strip_low] \
            [get dac_mc strip_low] [get dac_mh strip_low]]
        set row_y [expr {$top_strip + 0.6 - $unit_low}]
        set unit_top [tcl::mathfunc::max [lindex [get dac_mirror bbox] 3] [lindex [get dac_pair bbox] 3] \
            [lindex [get dac_mc bbox] 3] [lindex [get dac_mh bbox] 3]]
        set b [dict create]
        set k 0
        foreach net $gate_nets {
            dict set b $net [expr {$row_y + $unit_top + 0.6 + 0.6 * $k}]
            incr k
        }
        set band_top [expr {$row_y + $unit_top + 0.6 * $k + 0.7}]
        set ring_low [expr {$y0 - 0.7}]

        set x [expr {$left + 2.0}]
        set devices {}
        set start $x
        lappend devices [list dac_mirror $x {vss vss} tie]
        foreach unit $mirror {
            set x [expr {$x + 3.0}]
            lappend devices [list dac_mirror $x [list vss [dict get $drain_of $unit]] ib]
        }
        set x [expr {$x + 3.0}]
        lappend devices [list dac_mirror $x {vss vss} tie]
        set groups [list [list [expr {$start - 2.0}] [expr {$x + 2.0}]]]
        set x [expr {$x + 6.0}]
        set start $x
        foreach unit {D A B B A D} {
            switch $unit {
                D { lappend devices [list dac_pair $x {vss vss} tie] }
                A { lappend devices [list dac_pair $x {tail pg} e] }
                B { lappend devices [list dac_pair $x {tail dl} sense] }
            }
            set x [expr {$x + 2.2}]
        }
        set x [expr {$x - 2.2}]
        lappend groups [list [expr {$start - 1.6}] [expr {$x + 1.6}]]
        set x [expr {$x + 5.0}]
        set start $x
        lappend devices [list dac_mc $x {vss h} ng]
        set x [expr {$x + 3.5}]
        lappend devices [list dac_mh $x {ng vdd} h]
        lappend groups [list [expr {$start - 2.0}] [expr {$x + 1.5}]]
        row $row_y $devices $a $b
        foreach group $groups {
            lassign $group x1 x2
            ring $x1 $ring_low $x2 $band_top psub
            foreach side [list $x1 $x2] {
                via via1 $side [dict get $a vss]
                reach vss [dict get $a vss] $side
            }
        }
        dict for {net level} $a { lappend levels [list $net $level] }
        dict for {net level} $b { lappend levels [list $net $level] }

        # band 2: loads D A B B A D (ML1, ML2), MPP D A B B A C D (MPP, MPP2, MHL) and
        # the pass pair among the copies, D C A C B C D (MPA, MPB, MCO)
        set y0 [expr {$band_top + 2.5}]
        set c [dict create]
        set k 0
        foreach net {dl pp pg} {
            dict set c $net [expr {$y0 + 0.6 * $k}]
            incr k
        }
        set row_y [expr {$y0 + 0.6 * ($k - 1) + 0.7 - [get dac_pass gate_y]}]
        set unit_top [tcl::mathfunc::max [lindex [get dac_load bbox] 3] [lindex [get dac_mirror_p bbox] 3] \
            [lindex [get dac_mhl bbox] 3] [lindex [get dac_pass bbox] 3]]
        set d [dict create]
        set k 0
        foreach net {vdd dl pg e x h ng pp} {
            dict set d $net [expr {$row_y + $unit_top + 0.6 + 0.6 * $k}]
            incr k
        }
        set band_top [expr {$row_y + $unit_top + 0.6 * $k + 0.9}]
        set ring_low [expr {$y0 - 0.9}]
        set devices {}
        set groups {}
        set x [expr {$left + 2.5}]
        set start $x
        foreach unit {D A B B A D} {
            switch $unit {
                D { lappend devices [list dac_load $x {vdd vdd} tie] }
                A { lappend devices [list dac_load $x {vdd dl} dl] }
                B { lappend devices [list dac_load $x {vdd pg} dl] }
            }
            set x [expr {$x + 3.0}]
        }
        set x [expr {$x - 3.0}]
        lappend groups [list [expr {$start - 2.5}] [expr {$x + 2.5}]]
        set x [expr {$x + 8.0}]
        set start $x
        foreach unit {D A B B A C D} {
            switch $unit {
                D { lappend devices [list dac_mirror_p $x {vdd vdd} tie] }
                A { lappend devices [list dac_mirror_p $x {vdd pp} pp] }
                B { lappend devices [list dac_mirror_p $x {vdd e} pp] }
                C { lappend devices [list dac_mhl $x {vdd h} pp] }
            }
            set x [expr {$x + 5.0}]
        }
        set x [expr {$x - 5.0}]
        lappend groups [list [expr {$start - 3.5}] [expr {$x + 3.5}]]
        set x [expr {$x + 11.0}]
        set start $x
        foreach unit {D C A C B C D} {
            switch $unit {
                D { lappend devices [list dac_pass $x {vdd vdd vdd} tie] }
                A { lappend devices [list dac_pass $x {vdd x vdd} pg] }
                B { lappend devices [list dac_pass $x {vdd x vdd} pg] }
                C { lappend devices [list dac_pass $x {vdd ng vdd} pg] }
            }
            set x [expr {$x + 10.0}]
        }
        set x [expr {$x - 10.0}]
        lappend groups [list [expr {$start - 5.6}] [expr {$x + 5.6}]]
        row $row_y $devices $d $c
        set well_left [expr {[lindex $groups 0 0] - 1.5}]
        set well_right [expr {[lindex $groups end 1] + 1.5}]
        # The well's lower edge lies 0.4 um above the centre line of band 1's p+ tap ring,
        # 0.315 um from the tap's edge, where the kit asks 0.13 um from a p+ tap to an n-well
        rect nwell $well_left [expr {$ring_low - 1.2}] $well_right [expr {$band_top + 1.5}]
        foreach group $groups {
            lassign $group x1 x2
            ring $x1 $ring_low $x2 $band_top nwell 0.4
            foreach side [list $x1 $x2] {
                via via1 $side [dict get $d vdd]
                reach vdd [dict get $d vdd] $side
            }
        }
        dict for {net level} $c { lappend levels [list $net $level] }
        dict for {net level} $d { lappend levels [list $net $level] }

        # band 3: Q1, R2 between its dummies, RS, RZ and CC
        set y0 [expr {$band_top + 4.0}]
        set e [dict create]
        set k 0
        foreach net {vss x e pg} {
            dict set e $net [expr {$y0 + 0.6 * $k}]
            incr k
        }
        set base [expr {$y0 + 0.6 * $k + 0.4}]
        set ring_low [expr {$y0 - 0.7}]

        set x [expr {$left + 2.0}]
        place dac_q1 $x $base
        set emitter [expr {$x + 3.35}]
        rect m1 [expr {$emitter - 0.115}] [expr {$base + 3.35}] [expr {$emitter + 0.115}] [dict get $e e]
        via via1 $emitter [dict get $e e]
        reach e [dict get $e e] $emitter
        # base contact along the top of its n-tap ring
        rect mcon [expr {$x + 1.6}] [expr {$base + 5.49}] [expr {$x + 5.1}] [expr {$base + 5.66}]
        rect m1 [expr {$x + 1.55}] [expr {$base + 5.43}] [expr {$x + 5.15}] [expr {$base + 5.72}]
        set base_tap [expr {$x + 1.8}]
        set q_top [expr {$base + 6.7}]

        # R2's dummy segments keep the meander's own spacing
        set x [expr {$x + 9.0}]
        set segment_top 0.0
        set resistors {}
        foreach {cell nets gap} {dac_dummy {vss vss} 0.48 dac_r2 {vss x} 0.48 dac_dummy {vss vss} 2.0
                                  dac_rs {x sense} 2.0 dac_rz {x z} 2.0} {
            set half [lindex [get $cell bbox] 2]
            set x [expr {$x + $half}]
            set y [expr {$base - [get $cell head_low] + 0.3}]
            place $cell $x $y
            set head_x [get $cell head_x]
            if {$cell eq "dac_r2"} {
                set ends [list [expr {$x - $head_x}] [expr {$y + [get $cell head_low]}] \
                    [expr {$x + $head_x}] [expr {$y + [get $cell head_low]}]]
            } else {
                set ends [list $x [expr {$y + [get $cell head_low]}] $x [expr {$y + [get $cell head_high]}]]
            }
            lappend resistors [list $cell $nets $ends]
            if {$cell eq "dac_r2"} {
                # the meander's heads carry local interconnect only
                foreach {hx hy} $ends {
                    rect mcon [expr {$hx - 0.085}] [expr {$hy - 0.6}] [expr {$hx + 0.085}] [expr {$hy + 0.6}]
                    rect m1 [expr {$hx - 0.2}] [expr {$hy - 0.75}] [expr {$hx + 0.2}] [expr {$hy + 0.75}]
                }
            }
            set segment_top [expr {max($segment_top, $y + [lindex [get $cell bbox] 3])}]
            set x [expr {$x + $half + $gap}]
        }

        # CC right of the resistors, clear of the risers
        set cx [expr {max($x + 8.0, $risers_x + 16.0)}]
        set cy [expr {$base + 8.0}]
        place dac_cc $cx $cy
        set plate_high [expr {$cy + [lindex [get dac_cc bbox] 3]}]

        set f [dict create]
        set k 0
        set floor [tcl::mathfunc::max $segment_top $q_top [expr {$plate_high + 1.6}]]
        foreach net {vss sense z} {
            dict set f $net [expr {$floor + 0.6 + 0.6 * $k}]
            incr k
        }
        foreach resistor $resistors {
            lassign $resistor cell nets ends
            foreach net $nets {x y} $ends {
                if {$y < $base + 2.0} {
                    set level [dict get $e $net]
                } else {
                    set level [dict get $f $net]
                }
                rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $level
                via via1 $x $level
                reach $net $level $x
            }
        }
        rect m1 [expr {$base_tap - 0.115}] [expr {$base + 5.5}] [expr {$base_tap + 0.115}] [dict get $f vss]
        via via1 $base_tap [dict get $f vss]
        reach vss [dict get $f vss] $base_tap

        # The bottom plate rises to z on metal3. The top plate comes down to pg on metal4,
        # and its via stack keeps clear of the bottom plate by the MIM's 1.34 um.
        set z_level [dict get $f z]
        rect m3 [expr {$cx - 1.0}] [expr {$plate_high - 0.5}] [expr {$cx + 1.0}] [expr {$z_level + 0.3}]
        via via2 $cx $z_level
        reach z $z_level $cx
        set drop [expr {$cx - 3.0}]
        set pg_level [dict get $e pg]
        wire m4 1.0 $drop $cy $drop $pg_level
        via via3 $drop $pg_level
        via via2 $drop $pg_level
        rect m3 [expr {$drop - 0.3}] [expr {$pg_level - 0.3}] [expr {$drop + 0.3}] [expr {$pg_level + 0.3}]
        reach pg $pg_level $drop

        set ring_top [expr {[dict get $f z] + 0.8}]
        set ring_right [expr {$cx + 8.0}]
        ring $left $ring_low $ring_right $ring_top psub
        foreach side [list $left $ring_right] {
            foreach level [list [dict get $e vss] [dict get $f vss]] {
                via via1 $side $level
                reach vss $level $side
            }
        }
        dict for {net level} $e { lappend levels [list $net $level] }
        dict for {net level} $f { lappend levels [list $net $level] }

        # risers
        set i 0
        foreach net {ib x pp pg dl e sense z h} {
            set list {}
            foreach entry $levels {
                lassign $entry name level
                if {$name eq $net} { lappend list $level }
            }
            set riser [expr {$risers_x - 0.8 * $i}]
            incr i
            if {[llength $list] < 2} {
                continue
            }
            trunk $net $riser $list
            if {$net eq "ib"} {
                set ::dac::ib_riser [list $riser [lindex [lsort -real $list] 0]]
            }
        }
        return [list $levels $ring_top $ring_right]
    }

    proc draw {} {
        variable scale
        box values 0 0 1um 1um
        set scale [expr {1.0 / [lindex [box values] 2]}]

        # device units
        device dac_unit sky130_fd_pr__nfet_01v8 {w 1 l 16 nf 1 guard 0 topc 1 botc 0}
        device dac_inv_n sky130_fd_pr__nfet_01v8 {w 0.5 l 0.15 nf 1 guard 0 topc 1 botc 0}
        device dac_inv_p sky130_fd_pr__pfet_01v8 {w 1 l 0.15 nf 1 guard 0 topc 0 botc 1}
        device dac_quarter sky130_fd_pr__nfet_01v8 {w 1 l 15 nf 1 guard 0 topc 0 botc 1}
        device dac_mirror sky130_fd_pr__nfet_01v8 {w 2 l 2 nf 1 guard 0 topc 1 botc 0}
        device dac_pair sky130_fd_pr__nfet_01v8_lvt {w 2 l 1 nf 1 guard 0 topc 1 botc 0}
        device dac_mc sky130_fd_pr__nfet_01v8 {w 1 l 2 nf 1 guard 0 topc 1 botc 0}
        device dac_mh sky130_fd_pr__nfet_01v8 {w 1 l 0.15 nf 1 guard 0 topc 1 botc 0}
        device dac_load sky130_fd_pr__pfet_01v8_lvt {w 1 l 2 nf 1 guard 0 topc 0 botc 1}
        device dac_mirror_p sky130_fd_pr__pfet_01v8_lvt {w 1 l 4 nf 1 guard 0 topc 0 botc 1}
        device dac_mhl sky130_fd_pr__pfet_01v8_lvt {w 0.42 l 4 nf 1 guard 0 topc 0 botc 1}
        device dac_pass sky130_fd_pr__pfet_01v8_lvt {w 4 l 4 nf 2 guard 0 topc 0 botc 1}
        device dac_r2 sky130_fd_pr__res_high_po_0p69 {w 0.69 l 19.87 nx 16 snake 1 guard 0}
        device dac_dummy sky130_fd_pr__res_high_po_0p69 {w 0.69 l 19.87 guard 0}
        # RS at its netlisted L 0.5 has a body of 0.34 um, which Magic's full rules flag
        # (poly.1a in both directions) although the kit's KLayout deck passes it
        device dac_rs sky130_fd_pr__res_high_po_2p85 {w 2.85 l 0.51 guard 0}
        device dac_rz sky130_fd_pr__res_high_po_0p69 {w 0.69 l 27.3 guard 0}
        device dac_cc sky130_fd_pr__cap_mim_m3_1 {w 12 l 12}
        device dac_q1 sky130_fd_pr__pnp_05v5_W3p40L3p40 {}
        variable switches
        foreach {name w l} $switches {
            device dac_$name sky130_fd_pr__nfet_01v8 [list w $w l $l nf 1 guard 0 topc 0 botc 1]
        }

        load offset_dac -silent

        # Sink array: 162 units of W 1 L 16 in 18 rows of 9, in a ring of dummies. Each
        # letter names a unit's drain: 0 to 5 the bits, H the half cell, Y the hysteresis,
        # F the fixed sink, N the diode MND and a to e the trim units. Every net is
        # symmetric about the array's centre, the small ones near it and the large ones
        # spread from the centre out.
        set pattern {
            5FN54N5NN
            NeNe55eNe
            5eN5FNFN4
            N3Ne5N3dd
            5N5N43N53
            N4NNY54N4
            5dNc2YdNF
            NNF21c554
            N4Nb0Nee5
            5eeaHbN4N
            455c12FNN
            FNdY2cNd5
            4N45YNN4N
            35N34N5N5
            dd3N5eN3N
            4NFNF5Ne5
            eNe55eNeN
            NN5N45NF5
        }
        set drains {0 d0 1 d1 2 d2 3 d3 4 d4 5 d5 F dfix H dh Y dy N ng a dt0 b dt1 c dt2 d dt3 e dt4}
        set pitch 17.2
        set columns 11
        set low [get dac_unit strip_low]
        set top [lindex [get dac_unit bbox] 3]
        set half_width [lindex [get dac_unit bbox] 2]

        set rows [list [string repeat "-" 9]]
        foreach line $pattern { lappend rows $line }
        lappend rows [string repeat "-" 9]
        set y 0.0
        set below_gate ""
        set array_levels {}
        set taps {}
        foreach line $rows {
            set nets {}
            foreach letter [split $line ""] {
                if {$letter ne "-" && [dict get $drains $letter] ni $nets} {
                    lappend nets [dict get $drains $letter]
                }
            }
            set nets [lsort -dictionary $nets]
            if {$below_gate ne ""} {
                set floor [expr {$below_gate + 0.6 + 0.6 * [llength $nets]}]
                set y [expr {$floor + 0.6 - $low}]
            }
            set strip_levels [dict create vss [expr {$y + $low - 0.6}]]
            set k 1
            foreach net $nets {
                dict set strip_levels $net [expr {$y + $low - 0.6 - 0.6 * $k}]
                incr k
            }
            set gate_level [expr {$y + $top + 0.5}]
            set devices {}
            for {set c 0} {$c < $columns} {incr c} {
                set x [expr {$c * $pitch}]
                set letter [string index $line [expr {$c - 1}]]
                if {$c == 0 || $c == $columns - 1 || $letter eq "-" || $letter eq ""} {
                    lappend devices [list dac_unit $x {vss vss} tie]
                } else {
                    lappend devices [list dac_unit $x [list vss [dict get $drains $letter]] ng]
                }
            }
            row $y $devices $strip_levels [dict create ng $gate_level]
            if {$below_gate ne ""} {
                lappend taps [expr {($below_gate + $y + [lindex [get dac_unit bbox] 1]) / 2.0}]
            }
            if {[llength $nets] > 0} {
                set below_gate $gate_level
                lappend array_levels [list ng $gate_level]
            } else {
                set below_gate [expr {$y + $top}]
            }
            dict for {net level} $strip_levels {
                lappend array_levels [list $net $level]
            }
        }
        set array_top [expr {$y + $top}]
        set array_bottom [expr {[lindex $array_levels 0 1]}]

        # array ring, its vss tracks joined to both sides
        set ring_left [expr {-$half_width - 0.7}]
        set ring_right [expr {($columns - 1) * $pitch + $half_width + 0.7}]
        set ring_bottom [expr {$array_bottom - 0.7}]
        set ring_top [expr {$array_top + 0.7}]
        ring $ring_left $ring_bottom $ring_right $ring_top psub

        # Substrate taps under every channel, within reach of the middle of each row
        foreach y $taps {
            wire psd 0.17 $ring_left $y $ring_right $y
            wire li 0.17 $ring_left $y $ring_right $y
            rect psc [expr {$ring_left + 0.5}] [expr {$y - 0.085}] [expr {$ring_right - 0.5}] [expr {$y + 0.085}]
        }
        foreach entry $array_levels {
            lassign $entry net level
            if {$net eq "vss"} {
                foreach x [list $ring_left $ring_right] {
                    via via1 $x $level
                    reach vss $level $x
                }
            }
        }

        # drain trunks left of the ring
        set trunk_nets {d0 dh d1 d2 d3 d4 d5 dfix dy dt0 dt1 dt2 dt3 dt4 ng}
        set i 0
        foreach net $trunk_nets {
            dict set trunk_x $net [expr {$ring_left - 1.2 - 0.8 * $i}]
            incr i
        }
        set trunk_edge [expr {$ring_left - 1.2 - 0.8 * [llength $trunk_nets]}]

        logic [expr {$trunk_edge - 2.0}] 4.0
        lassign [reference [expr {$::dac::logic_left + 1.0}] [expr {$ring_top + 3.0}] [expr {$trunk_edge - 1.5}]] \
            reference_levels cell_top reference_right

        foreach net $trunk_nets {
            set levels {}
            foreach entry [concat $array_levels $reference_levels] {
                lassign $entry name level
                if {$name eq $net} {
                    lappend levels $level
                }
            }
            set feeds {}
            foreach entry $::dac::logic_levels {
                lassign $entry name level exit
                if {$name eq $net} {
                    lappend feeds $level
                    wire m4 0.3 $exit $level [dict get $trunk_x $net] $level
                }
            }
            trunk $net [dict get $trunk_x $net] $levels $feeds
        }

        # vdd spine at the left, from the inverters up to the p-channel band
        lassign $::dac::vdd_spine spine logic_vdd switch_vdd
        set levels [list $logic_vdd $switch_vdd]
        foreach entry $reference_levels {
            lassign $entry name level
            if {$name eq "vdd"} { lappend levels $level }
        }
        trunk vdd $spine $levels

        # the cell's ring, joined to the array's vss tracks on the right
        set cell_left [expr {$spine - 2.0}]
        set cell_right [expr {$ring_right + 2.0}]
        set cell_bottom -2.0
        set cell_top [expr {$cell_top + 2.0}]
        ring $cell_left $cell_bottom $cell_right $cell_top psub
        foreach entry $array_levels {
            lassign $entry net level
            if {$net eq "vss"} {
                wire m2 0.3 $ring_right $level $cell_right $level
                via via1 $cell_right $level
            }
        }
        wire m1 0.5 $::dac::logic_left $cell_bottom $::dac::logic_left 5.0
        foreach entry $reference_levels {
            lassign $entry net level
            if {$net eq "vss"} {
                reach vss $level $cell_left
                via via1 $cell_left $level
            }
        }
        tracks
        lassign $::dac::ib_riser x y
        wire m3 0.4 $x $y $x [expr {$y - 2.0}]
        pin ib m3 $x [expr {$y - 1.8}]
        pin vdd m3 $spine [expr {$logic_vdd + 1.0}]
        pin vss m1 $cell_right [expr {($cell_bottom + $cell_top) / 2.0}]
        ports {code5 code4 code3 code2 code1 code0 half quarter hyst trim4 trim3 trim2 trim1 trim0
            outp outn ib vdd vss}
    }
}

# Magic exits with 0 after a failed script, so a failure is caught here and returned
if {[catch {
    drc off
    dac::draw
    file mkdir build/layout
    load offset_dac
    gds write build/layout/offset_dac.gds
    lef write build/layout/offset_dac.lef -hide
} problem]} {
    puts stderr "offset_dac: $problem"
    exit 1
}
quit -noprompt

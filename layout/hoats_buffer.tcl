proc draw_hoats_buffer {} {
    set width 71.0

    # Generated units
    set pair [unit_cell pfet_g5v0d10v5 w 7.2 l 11.52 nf 1 guard 0]
    set load [unit_cell pfet_g5v0d10v5 w 4 l 8 nf 1 guard 0]
    set mirror [unit_cell nfet_g5v0d10v5 w 3 l 10 nf 1 guard 0]
    set stage [unit_cell nfet_g5v0d10v5 w 4 l 4 nf 1 guard 0]
    set moscap [unit_cell pfet_g5v0d10v5 w 27 l 14.8 nf 1 guard 0]
    set invp [unit_cell pfet_g5v0d10v5 w 0.42 l 1 nf 1 guard 0]
    set invn [unit_cell nfet_g5v0d10v5 w 0.42 l 1 nf 1 guard 0]
    set pulldown [unit_cell nfet_g5v0d10v5 w 0.42 l 4 nf 1 guard 0]
    set resistor [unit_cell res_high_po_0p35 l 30 nx 1 guard 0]
    set mim1 [unit_cell cap_mim_m3_1 w 30 l 30]
    set mim2 [unit_cell cap_mim_m3_2 w 30 l 30]

    # SUBSTRATE STRAP AND NFET RING
    tap_strip mvpsubdiff 0 0 $width 0.6 0.3 1
    set ring_top 12.78
    tap_strip mvpsubdiff 16.0 0 16.6 [expr {$ring_top + 0.6}] 0.9 1
    tap_strip mvpsubdiff 70.4 0 $width [expr {$ring_top + 0.6}] 0.9 1
    tap_strip mvpsubdiff 16.0 $ring_top $width [expr {$ring_top + 0.6}] 0.9 1

    # MIRROR ROW
    # Each mirror device is two series units, the lower one with its source at vss.
    # Turned units have their source and drain rows 5.145 um off the unit axis, gate columns 1.82 um.
    set n_y 6.69
    set n_row 5.145
    set names {DUMMY_N1 MN3A MN4A MN4B MN3B DUMMY_N2}
    foreach name $names {
        set x [expr {19.34 + 4.6 * [lsearch $names $name]}]
        set mirror_x($name) $x
        place_unit $mirror $name $x $n_y 90
        switch -glob $name {
            DUMMY* {
                rect metal1 [expr {$x - 1.2}] 0.3 [expr {$x + 1.2}] [expr {$n_y - $n_row}]
                rect metal1 [expr {$x - 1.2}] [expr {$n_y + $n_row}] [expr {$x + 1.2}] [expr {$ring_top + 0.3}]
                rect metal1 [expr {$x + 1.3}] [expr {$n_y - $n_row - 0.115}] [expr {$x + 1.935}] [expr {$n_y - 4.5}]
            }
            MN3A - MN4A {
                rect metal1 [expr {$x - 1.2}] 0.3 [expr {$x + 1.2}] [expr {$n_y - $n_row}]
                via $x [expr {$n_y + $n_row}] 1 2 0.32
            }
            MN4B - MN3B {
                via $x [expr {$n_y - $n_row}] 1 2 0.32
            }
        }
        if {![string match DUMMY* $name]} {
            via [expr {$x + 1.82}] $n_y 1 2 0.32
            via [expr {$x + 1.82}] $n_y 2 3 0.37
        }
    }

    # Series nodes: n3 below the row, n4 through MN4A
    set x3a $mirror_x(MN3A)
    set x3b $mirror_x(MN3B)
    set x4a $mirror_x(MN4A)
    set x4b $mirror_x(MN4B)
    rect metal2 [expr {$x3a - 0.15}] 0.5 [expr {$x3a + 0.15}] [expr {$n_y + $n_row}]
    rect metal2 [expr {$x3a - 0.15}] 0.5 [expr {$x3b + 0.15}] 0.8
    rect metal2 [expr {$x3b - 0.15}] 0.5 [expr {$x3b + 0.15}] [expr {$n_y - $n_row}]
    rect metal2 [expr {$x4a - 0.15}] [expr {$n_y - $n_row - 0.15}] [expr {$x4a + 0.15}] [expr {$n_y + $n_row}]
    rect metal2 [expr {$x4a - 0.15}] [expr {$n_y - $n_row - 0.15}] [expr {$x4b + 0.15}] [expr {$n_y - $n_row + 0.15}]

    # Mirror gate line in metal3
    rect metal3 [expr {$x3a + 1.6}] [expr {$n_y - 0.185}] [expr {$x3b + 2.0}] [expr {$n_y + 0.185}]

    # OUTPUT STAGE ROWS
    # Two rows of four units beside the mirror, sources on the left and drains on the right
    set stage_rows {3.84 9.34}
    set stage_names {{DUMMY_S1 MN5A MN5B DUMMY_S2} {DUMMY_S3 MN5C MN5D DUMMY_S4}}
    foreach y $stage_rows names $stage_names {
        foreach name $names {
            set x [expr {47.8 + 5.3 * [lsearch $names $name]}]
            place_unit $stage $name $x $y
            set toward [expr {$y < $n_y ? 0.3 : $ring_top + 0.3}]
            metal2_drop [expr {$x - 2.145}] $y $toward
            if {[string match DUMMY* $name]} {
                metal2_drop [expr {$x + 2.145}] $y $toward
                rect metal1 [expr {$x + 1.8}] [expr {$y + 1.8}] [expr {$x + 2.26}] [expr {$y + 2.435}]
            } else {
                via [expr {$x + 2.145}] $y 1 2 0.32
            }
        }
    }

    # Stage gates to first, drains to the out line
    set x 53.1
    rect metal1 [expr {$x - 1.92}] 6.04 [expr {$x + 7.22}] 6.28
    rect metal1 [expr {$x - 1.92}] 6.9 [expr {$x + 7.22}] 7.14
    rect metal1 [expr {$x - 1.9}] 6.04 [expr {$x - 1.6}] 7.14
    set first_x 51.35
    via $first_x 6.59 1 2 0.32
    via $first_x 6.59 2 3 0.37
    foreach x {55.245 60.545} {
        rect metal2 [expr {$x - 0.15}] 3.84 [expr {$x + 0.15}] 12.2
        via $x 12.2 2 3 0.37
    }
    rect metal3 55.095 12.05 66.15 12.35

    # RESISTOR ARRAY
    # Seventeen 30 um units in series strings, heads 16 um off the axis
    set r_y 21.0
    set r_top [expr {$r_y + 16.0}]
    set r_bottom [expr {$r_y - 16.0}]
    set names {DUMMY_R1 RF1A RF1B RF2A RF2B RF3A RF3B RZ RB1A RB1B RB1C RB1D RB2A RB2B RB2C RB2D DUMMY_R2}
    foreach name $names {
        set i [lsearch $names $name]
        set rx($i) [expr {1.2 + 0.83 * $i}]
        place_cell $resistor $name $rx($i) $r_y
    }
    foreach {i j} {1 2 3 4 5 6 8 9 10 11 12 13 14 15} {
        rect metal1 [expr {$rx($i) - 0.125}] [expr {$r_top - 0.2}] [expr {$rx($j) + 0.125}] [expr {$r_top + 0.2}]
    }
    foreach {i j} {2 3 4 5 9 10 11 12 13 14} {
        rect metal1 [expr {$rx($i) - 0.125}] [expr {$r_bottom - 0.2}] [expr {$rx($j) + 0.125}] [expr {$r_bottom + 0.2}]
    }

    # Dummies to vss, top heads joined above the array
    foreach i {0 16} {
        rect metal1 [expr {$rx($i) - 0.125}] 0.3 [expr {$rx($i) + 0.125}] [expr {$r_bottom - 0.9}]
        rect metal1 [expr {$rx($i) - 0.125}] [expr {$r_top + 0.9}] [expr {$rx($i) + 0.125}] 38.75
    }
    rect metal1 [expr {$rx(0) - 0.125}] 38.45 [expr {$rx(16) + 0.125}] 38.75

    # inp between two grounded arms
    via $rx(0) 4.2 1 2 0.32
    via $rx(0) 5.8 1 2 0.32
    rect metal2 0 4.05 [expr {$rx(0) + 0.16}] 4.35
    rect metal2 0 5.65 [expr {$rx(0) + 0.16}] 5.95
    via $rx(0) $r_top 1 2 0.32
    rect metal2 [expr {$rx(0) - 0.15}] 5.65 [expr {$rx(0) + 0.15}] $r_top
    via $rx(1) $r_bottom 1 2 0.32
    rect metal2 0 [expr {$r_bottom - 0.15}] [expr {$rx(1) + 0.16}] [expr {$r_bottom + 0.15}]

    # TAIL WELL AND INPUT PAIR
    # Each input device is two parallel 7.2 um by 11.52 um units, A B B A between tail dummies.
    # Turned units have their source row 5.905 um below the axis, the drain row above, gate columns 3.92 um off.
    set p_y 23.13
    set p_row 5.905
    set names {DUMMY_P1 MP1A MP2A MP2B MP1B DUMMY_P2}
    rect nwell 15.13 15.0 70.88 31.26
    tap_ring mvnsubdiff 15.53 15.4 70.48 30.86 0.5
    foreach name $names {
        set x [expr {21.13 + 8.75 * [lsearch $names $name]}]
        set pair_x($name) $x
        place_unit $pair $name $x $p_y 90
        rect metal1 [expr {$x - 3.0}] 15.65 [expr {$x + 3.0}] [expr {$p_y - $p_row}]
        if {[string match DUMMY* $name]} {
            rect metal1 [expr {$x - 3.0}] [expr {$p_y + $p_row}] [expr {$x + 3.0}] 30.61
            rect metal1 [expr {$x + 3.4}] [expr {$p_y - 6.02}] [expr {$x + 4.035}] [expr {$p_y - 5.5}]
        } else {
            via $x [expr {$p_y + $p_row}] 1 2 0.32
        }
    }

    # Drains to mirror on a bar between MP2A and MP2B and to first above the row, gates to the gate and inn lines
    set drain_y [expr {$p_y + $p_row}]
    set first_y2 [expr {$drain_y + 0.8}]
    rect metal2 $pair_x(MP2A) [expr {$drain_y - 0.15}] $pair_x(MP2B) [expr {$drain_y + 0.15}]
    foreach name {MP1A MP1B} {
        rect metal2 [expr {$pair_x($name) - 0.15}] $drain_y [expr {$pair_x($name) + 0.15}] $first_y2
    }
    rect metal2 [expr {$pair_x(MP1A) - 0.15}] [expr {$first_y2 - 0.15}] [expr {$pair_x(MP1B) + 0.15}] [expr {$first_y2 + 0.15}]
    set pair_gate_y [expr {$p_y + 2.0}]
    set inn_y [expr {$p_y - 2.0}]
    foreach name {MP1A MP1B} {via [expr {$pair_x($name) + 3.92}] $pair_gate_y 1 2 0.32}
    foreach name {MP2A MP2B} {via [expr {$pair_x($name) + 3.92}] $inn_y 1 2 0.32}
    rect metal2 20.0 [expr {$pair_gate_y - 0.15}] [expr {$pair_x(MP1B) + 4.08}] [expr {$pair_gate_y + 0.15}]
    rect metal2 [expr {$pair_x(MP2A) + 3.76}] [expr {$inn_y - 0.15}] $width [expr {$inn_y + 0.15}]

    # first: pair, mirror row, output stage gates and RZ on one metal3 line
    set first_y 13.9
    set x 51.75
    rect metal3 [expr {$x - 0.15}] $first_y [expr {$x + 0.15}] $first_y2
    via $x $first_y2 2 3 0.37
    via $x4b [expr {$n_y + $n_row}] 1 2 0.32
    via $x4b [expr {$n_y + $n_row}] 2 3 0.37
    rect metal3 [expr {$x4b - 0.15}] [expr {$n_y + $n_row}] [expr {$x4b + 0.15}] $first_y
    rect metal3 [expr {$first_x - 0.15}] 6.59 [expr {$first_x + 0.15}] $first_y
    rect metal3 [expr {$rx(7) - 0.15}] [expr {$first_y - 0.15}] [expr {$x + 0.15}] [expr {$first_y + 0.15}]
    rect metal3 [expr {$rx(7) - 0.15}] $r_bottom [expr {$rx(7) + 0.15}] $first_y
    via $rx(7) $r_bottom 1 2 0.32
    via $rx(7) $r_bottom 2 3 0.37

    # mirror: pair drain bar down to MN3B and the gate line
    set x 38.9
    rect metal3 [expr {$x - 0.15}] 14.6 [expr {$x + 0.15}] $drain_y
    via $x $drain_y 2 3 0.37
    via $x 14.6 2 3 0.37
    rect metal2 [expr {$x - 0.15}] $n_y [expr {$x + 0.15}] 14.6
    via $x [expr {$n_y + $n_row}] 1 2 0.32
    via $x $n_y 2 3 0.37

    # filtered: RF3B head and CF plate, out to the left edge
    # gate: the pair's gates, out to the left edge across the filtered riser
    # The two leave the cell apart, so that a mux can sit between them. The channel macro ties them.
    set filtered_y [expr {$pair_gate_y + 1.0}]
    via $rx(6) $r_bottom 1 2 0.32
    rect metal2 [expr {$rx(6) - 0.15}] $r_bottom [expr {$rx(6) + 0.15}] 39.15
    rect metal2 0.85 38.85 [expr {$rx(6) + 0.15}] 39.15
    via $rx(6) $filtered_y 2 3 0.37
    rect metal3 0 [expr {$filtered_y - 0.185}] $rx(6) [expr {$filtered_y + 0.185}]
    via 20.0 $pair_gate_y 2 3 0.37
    rect metal3 0 [expr {$pair_gate_y - 0.185}] 20.0 [expr {$pair_gate_y + 0.185}]

    # SUPPLY WELL ROW
    # MT between the two output-stage current sources, dummies at the ends, and the enable inverter's pfet
    set q_y 37.66
    set names {DUMMY_Q1 MP6A MT MP6B DUMMY_Q2}
    rect nwell 15.63 [expr {$q_y - 4.4}] 70.37 [expr {$q_y + 4.4}]
    tap_ring mvnsubdiff 16.03 [expr {$q_y - 4.0}] 69.97 [expr {$q_y + 4.0}] 0.5
    set ring_low [expr {$q_y - 3.75}]
    set ring_high [expr {$q_y + 3.75}]
    set bias_y [expr {$q_y - 2.9}]
    set out_y [expr {$q_y + 1.0}]
    foreach name $names {
        set x [expr {22.0 + 9.6 * [lsearch $names $name]}]
        set load_x($name) $x
        place_unit $load $name $x $q_y
        set left [expr {$x - 4.145}]
        set right [expr {$x + 4.145}]
        metal2_drop $left [expr {$q_y + 1.6}] $ring_high
        switch $name {
            DUMMY_Q1 - DUMMY_Q2 {
                metal2_drop $right [expr {$q_y + 1.6}] $ring_high
                rect metal1 [expr {$x + 3.8}] [expr {$q_y + 1.9}] [expr {$x + 4.26}] [expr {$q_y + 2.435}]
            }
            MT {
                via $right [expr {$q_y - 1.2}] 1 2 0.32
                via $right [expr {$q_y - 1.2}] 2 3 0.37
                via $x [expr {$q_y - 2.32}] 1 2 0.32
                via $x [expr {$q_y - 2.32}] 2 3 0.37
            }
            default {
                via $right $out_y 1 2 0.32
                via $x [expr {$q_y - 2.32}] 1 2 0.32
                rect metal2 [expr {$x - 0.16}] [expr {$bias_y - 0.15}] [expr {$x + 0.16}] [expr {$q_y - 2.32}]
            }
        }
    }

    # pbias: port strap to MT's gate, RB1's head below
    set pbias_y [expr {$q_y - 2.32}]
    rect metal3 0 [expr {$pbias_y - 0.185}] $load_x(MT) [expr {$pbias_y + 0.185}]
    via $rx(8) $r_bottom 1 2 0.32
    rect metal2 [expr {$rx(8) - 0.15}] $r_bottom [expr {$rx(8) + 0.15}] $pbias_y
    via $rx(8) $pbias_y 2 3 0.37

    # bias: RB2's head, both current sources, and up to the gate capacitors outside the out plate
    set bias_up 2.7
    set bias_turn 43.6
    via $rx(15) $r_bottom 1 2 0.32
    rect metal2 [expr {$rx(15) - 0.15}] $r_bottom [expr {$rx(15) + 0.15}] [expr {$bias_turn + 0.15}]
    rect metal2 [expr {$bias_up - 0.15}] [expr {$bias_turn - 0.15}] [expr {$rx(15) + 0.15}] [expr {$bias_turn + 0.15}]
    rect metal2 [expr {$rx(15) - 0.15}] [expr {$bias_y - 0.15}] [expr {$load_x(MP6B) + 0.16}] [expr {$bias_y + 0.15}]

    # tail: MT drain down to the tail well's ring
    set x [expr {$load_x(MT) + 4.145}]
    rect metal3 [expr {$x - 0.15}] 30.61 [expr {$x + 0.15}] [expr {$q_y - 1.2}]
    via $x 30.61 1 2 0.32
    via $x 30.61 2 3 0.37

    # out: both current sources, the stage drains, the pull-down and the port strap on one metal3 riser
    set out_x 66.0
    rect metal2 [expr {$load_x(MP6A) + 4.145}] [expr {$out_y - 0.15}] [expr {$out_x + 0.16}] [expr {$out_y + 0.15}]
    foreach y [list 5.455 24.0 $out_y] {
        via $out_x $y 2 3 0.37
    }
    rect metal2 $out_x 23.85 $width 24.15

    # ENABLE
    # ME2 and ME3 turned at the right end of the nfet ring, ME1 at the right end of the supply row.
    set e_x 67.6
    place_unit $invn ME2 $e_x 2.2 90
    place_unit $pulldown ME3 $e_x 7.6 90
    place_unit $invp ME1 67.5 $q_y

    # vss: ME2 source to the strap, ME3 source to the ring
    rect metal1 [expr {$e_x - 0.15}] 0.3 [expr {$e_x + 0.15}] 1.555
    rect metal1 [expr {$e_x - 0.15}] 9.745 [expr {$e_x + 0.15}] [expr {$ring_top + 0.3}]

    # out: ME3 drain to the riser
    via $e_x 5.455 1 2 0.32
    rect metal2 $out_x 5.305 $e_x 5.605

    # enb: ME2 and ME1 drains, ME3 gate, up the right side in metal3
    set enb_x 68.145
    via $e_x 2.845 1 2 0.32
    rect metal2 $e_x 2.695 [expr {$enb_x + 0.15}] 2.995
    rect metal2 [expr {$enb_x - 0.15}] 2.695 [expr {$enb_x + 0.15}] 7.6
    via [expr {$e_x + 0.53}] 7.6 1 2 0.32
    via $enb_x 7.6 2 3 0.37
    rect metal3 [expr {$enb_x - 0.15}] 7.6 [expr {$enb_x + 0.15}] $q_y
    via $enb_x $q_y 1 2 0.32
    via $enb_x $q_y 2 3 0.37

    # en: ME2 and ME1 gates, port strap in metal4
    set gate_x [expr {$e_x - 0.53}]
    via $gate_x 2.2 1 2 0.32
    via $gate_x 2.2 2 3 0.37
    via $gate_x 2.2 3 4 0.5
    set gate_y [expr {$q_y + 0.53}]
    set stack_y [expr {$gate_y + 0.8}]
    via 67.45 $gate_y 1 2 0.32
    rect metal2 67.3 $gate_y 67.6 $stack_y
    via 67.45 $stack_y 2 3 0.37
    via 67.45 $stack_y 3 4 0.5
    rect metal4 [expr {$gate_x - 0.25}] 1.95 [expr {$gate_x + 0.25}] $stack_y
    rect metal4 [expr {$gate_x - 0.25}] [expr {$stack_y - 0.25}] 67.7 [expr {$stack_y + 0.25}]
    rect metal4 0 1.95 $gate_x 2.45

    # ME1 source to the supply ring
    metal2_drop 66.855 $q_y $ring_high

    # vss riser from the nfet ring to the gate-capacitor well of the output load
    set vss_x 69.2
    via $vss_x [expr {$ring_top + 0.3}] 1 2 0.32
    via $vss_x [expr {$ring_top + 0.3}] 2 3 0.37

    # GATE CAPACITORS
    # Four 27 um by 14.8 um units a group, the same gate area as four 20 um squares.
    set cap_base [expr {$q_y + 6.4}]
    set out_cap_y [expr {$cap_base + 15.5}]
    set bias_cap_y [expr {$out_cap_y + 33.0}]
    set xm [expr {$width / 2.0}]
    foreach {group y} [list MCO $out_cap_y MCB $bias_cap_y] {
        rect nwell 1.53 [expr {$y - 15.5}] 69.47 [expr {$y + 15.5}]
        tap_ring mvnsubdiff 1.93 [expr {$y - 15.1}] 69.07 [expr {$y + 15.1}] 0.5
        for {set j 0} {$j < 4} {incr j} {
            set x [expr {$xm + 16.4 * ($j - 1.5)}]
            place_unit $moscap $group[expr {$j + 1}] $x $y
        }
        # source and drain columns to the ring, gate rows joined
        rect metal1 1.93 [expr {$y - 0.3}] 69.07 [expr {$y + 0.3}]
        foreach side {-1 1} {
            set gate_y [expr {$y + $side * 13.82}]
            rect metal1 [expr {$xm - 24.6 - 7.32}] [expr {$gate_y - 0.115}] [expr {$xm + 24.6 + 7.32}] [expr {$gate_y + 0.115}]
        }
    }

    # MCO gates to the out plate between the capacitor stacks
    foreach side {-1 1} {
        via $xm [expr {$out_cap_y + $side * 13.82}] 1 3
    }

    # MCB gates from the bias riser
    set gate_y [expr {$bias_cap_y - 13.82}]
    rect metal2 [expr {$bias_up - 0.15}] $bias_turn [expr {$bias_up + 0.15}] $gate_y
    rect metal2 [expr {$bias_up - 0.15}] [expr {$gate_y - 0.15}] 3.9 [expr {$gate_y + 0.15}]
    via 3.9 $gate_y 1 2 0.32

    # A metal2 sheet at vdd screens MCB's gates from the supply row's vss plate above them. bias must
    # follow vdd at high frequency, and its coupling to vss there cost supply rejection at 1 MHz.
    rect metal2 4.4 [expr {$bias_cap_y - 14.3}] 67.6 [expr {$bias_cap_y + 14.5}]
    foreach x {10.0 35.5 61.0} {
        via $x $bias_cap_y 1 2 0.32
    }

    # vdd riser from the capacitor ring down the right edge to the supply well ring, clear of the out plate
    set y [expr {$bias_cap_y - 14.85}]
    via 69.72 41.0 1 2 0.32
    via 68.82 $y 1 2 0.32
    rect metal2 69.72 40.85 70.8 41.15
    rect metal2 70.5 40.85 70.8 [expr {$y + 0.15}]
    rect metal2 68.82 [expr {$y - 0.15}] 70.8 [expr {$y + 0.15}]

    # vss riser lands on the MCO ring
    rect metal3 [expr {$vss_x - 0.15}] [expr {$ring_top + 0.3}] [expr {$vss_x + 0.15}] [expr {$cap_base + 0.65}]
    via $vss_x [expr {$cap_base + 0.65}] 1 3

    # MIM STACKS
    # Each stack is an m3_1 unit under an m3_2 unit, which is turned and set 2.3 um towards the outside,
    # so that its metal4 plate clears the m3_1 unit's bottom-plate contact. The right stack is the mirror
    # image of the left one, and the two bottom-plate contacts meet in one via stack between them.
    set offset 16.0
    foreach {cy names} [list $out_cap_y {CC CC3 CC2 CC4} [expr {$bias_cap_y + 0.05}] {CF1 CF3 CF2 CF4}] {
        lassign $names left_lower left_upper right_lower right_upper
        place_cell $mim1 $left_lower [expr {$xm - $offset}] $cy
        place_cell $mim2 $left_upper [expr {$xm - $offset - 2.3}] $cy h
        place_cell $mim1 $right_lower [expr {$xm + $offset}] $cy h
        place_cell $mim2 $right_upper [expr {$xm + $offset + 2.3}] $cy
        rect metal3 [expr {$xm - 0.3}] [expr {$cy - 15.2}] [expr {$xm + 0.3}] [expr {$cy + 15.2}]
        rect metal4 [expr {$xm - 0.615}] [expr {$cy - 15.14}] [expr {$xm + 0.615}] [expr {$cy + 15.14}]
        rect metal5 [expr {$xm - 2.2}] [expr {$cy - 1.0}] [expr {$xm + 2.2}] [expr {$cy + 1.0}]
        square via4 $xm $cy 1.18
    }

    # The two halves of the out row's metal4 plate (comp) meet in a metal4 loop below the row, joining
    # each half at its outer corner: Magic asks 1.34 um from an m3_2 unit to any other metal4.
    set low [expr {$cap_base - 1.7}]
    rect metal4 0.6 $low [expr {$width - 0.6}] [expr {$low + 0.8}]
    foreach x {0.6 69.0} {
        rect metal4 $x $low [expr {$x + 1.4}] [expr {$out_cap_y - 15.15}]
    }

    # comp: out-row metal4 plate to RZ on the left edge
    set y [expr {$out_cap_y + 8.0}]
    via 2.1 $y 2 4 0.5
    rect metal2 1.95 40.35 2.25 $y
    rect metal2 1.95 40.35 [expr {$rx(7) + 0.15}] 40.65
    rect metal2 [expr {$rx(7) - 0.15}] $r_top [expr {$rx(7) + 0.15}] 40.65
    via $rx(7) $r_top 1 2 0.32

    # filtered: supply-row metal4 plate down the left edge
    set y [expr {$bias_cap_y + 8.0}]
    via 2.1 $y 2 4 0.5
    rect metal2 0.85 [expr {$y - 0.9}] 2.25 [expr {$y - 0.6}]
    rect metal2 1.95 [expr {$y - 0.9}] 2.25 $y
    rect metal2 0.85 38.85 1.15 [expr {$y - 0.6}]

    # The supply row's right half of the metal4 plate (filtered) comes down the right edge and back in metal4.
    set y [expr {$bias_cap_y - 8.0}]
    set return_y [expr {$cap_base - 2.8}]
    via 68.9 $y 2 4 0.5
    rect metal2 68.15 [expr {$y - 0.75}] 69.05 [expr {$y - 0.45}]
    rect metal2 68.75 [expr {$y - 0.75}] 69.05 $y
    rect metal2 68.15 $return_y 68.45 [expr {$y - 0.45}]
    via 68.3 $return_y 2 4 0.5
    via 1.0 $return_y 2 4 0.5
    rect metal4 1.0 [expr {$return_y - 0.25}] 68.3 [expr {$return_y + 0.25}]
    rect metal2 0.85 38.85 1.15 [expr {$return_y + 0.25}]

    # vss: supply-row bottom plates down to the MCO ring
    set y [expr {$bias_cap_y + 0.05}]
    rect metal3 1.9 [expr {$y - 0.3}] 3.7 [expr {$y + 0.3}]
    rect metal3 1.9 [expr {$out_cap_y + 14.85}] 2.2 $y
    via 2.05 [expr {$out_cap_y + 14.85}] 1 3

    # out: riser into the out-row plate
    rect metal3 [expr {$out_x - 0.15}] 5.455 [expr {$out_x + 0.15}] [expr {$cap_base + 0.5}]

    # STRAPS AND PORTS
    set top [expr {$bias_cap_y + 15.5}]
    rect metal1 0 [expr {$top - 0.9}] $width $top
    port_label vdd metal1 0 [expr {$top - 0.8}] 1 [expr {$top - 0.1}] 1
    port_label en metal4 0 2.0 1 2.4 2
    port_label pbias metal3 0 [expr {$pbias_y - 0.15}] 1 [expr {$pbias_y + 0.15}] 3
    port_label inp metal2 0 [expr {$r_bottom - 0.1}] 1 [expr {$r_bottom + 0.1}] 4
    port_label filtered metal3 0 [expr {$filtered_y - 0.15}] 1 [expr {$filtered_y + 0.15}] 5
    port_label gate metal3 0 [expr {$pair_gate_y - 0.15}] 1 [expr {$pair_gate_y + 0.15}] 6
    port_label inn metal2 [expr {$width - 1}] [expr {$inn_y - 0.1}] $width [expr {$inn_y + 0.1}] 7
    port_label out metal2 [expr {$width - 1}] 23.9 $width 24.1 8
    port_label vss metal1 0 0.1 1 0.5 9
}

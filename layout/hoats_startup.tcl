proc draw_hoats_startup {} {
    set width 24.37
    set ring 0.6                    ;# tap ring width
    set margin 0.185                ;# thick-oxide marker beyond MV diffusion

    # Rows, straps and rings
    set vss_y [expr {$margin + $ring / 2.0}]
    set n1_y 2.185
    set n2_y 5.935
    set p_ring_top 9.475
    set well_bottom 9.975
    set p2_y 12.185
    set p1_y 14.185
    set well_top 16.385
    set shield_low_y 2.935
    set vo_y 3.655
    set shield_high_y 4.375
    set v_y 5.095
    set vogen_y 8.21
    set pbias_y 8.93
    set en_y 9.65
    set kick_y 10.37

    # Unit centres along x
    set ms8_x 6.175
    set ms9_x 15.955
    set ms10_x 5.675
    set ms2_x 12.455
    set ms3_x 15.535
    set ms6_x 18.215
    set ms5_x 20.395
    set ms7_x 15.535
    set ms4_x 20.395
    set ms1_x [expr {$width / 2.0}]
    set v_x 3.185

    # Generator geometry, from the unit centre
    set long_contact 4.145          ;# L = 8 source and drain columns
    set short_contact 0.645         ;# L = 1
    set mid_contact 1.145           ;# L = 2
    set narrow_gate 0.485           ;# nfet gate contact rows, W = 0.42
    set pfet_gate 0.53
    set ms6_gate 1.275
    set ms2_gate 2.275

    set switch [unit_cell nfet_g5v0d10v5 w 0.42 l 8 nf 1 guard 0]
    set release [unit_cell nfet_g5v0d10v5 w 4 l 1 nf 1 guard 0]
    set injector [unit_cell nfet_g5v0d10v5 w 0.42 l 2 nf 1 guard 0]
    set series [unit_cell nfet_g5v0d10v5 w 2 l 1 nf 1 guard 0]
    set inverter_n [unit_cell nfet_g5v0d10v5 w 0.42 l 1 nf 1 guard 0]
    set pull_up [unit_cell pfet_g5v0d10v5 w 0.42 l 20 nf 1 guard 0]
    set inverter_p [unit_cell pfet_g5v0d10v5 w 0.42 l 1 nf 1 guard 0]
    set pbias_switch [unit_cell pfet_g5v0d10v5 w 0.42 l 2 nf 1 guard 0]

    # LOWER NFET ROW
    # Every nfet has its source on the left, except MS3 and MS6, which face each other on inject.
    # MS8 and MS9 stand 1.2 um apart and 1.1 um from the ring, so that their thick-oxide areas stay
    # apart. Merged, the top cell's area ends 25 nm short of the 0.42 um unit's own and leaves notches (hvi.2a).
    place_unit $switch MS8 $ms8_x $n1_y
    place_unit $switch MS9 $ms9_x $n1_y
    metal2_drop [expr {$ms8_x - $long_contact}] $n1_y $vss_y
    metal2_drop [expr {$ms9_x - $long_contact}] $n1_y $vss_y
    metal2_drop [expr {$ms8_x + $long_contact}] $n1_y $v_y metal3
    metal2_drop [expr {$ms9_x + $long_contact}] $n1_y $vo_y metal3

    # enb on the gates of MS8 and MS9, on to the inverter and up to MS10
    set gate_low [expr {$n1_y + $narrow_gate - 0.115}]
    set gate_high [expr {$n1_y + $narrow_gate + 0.115}]
    rect metal1 [expr {$ms8_x + 3.9}] $gate_low [expr {$ms9_x - 3.9}] $gate_high
    rect metal1 [expr {$ms9_x + 3.9}] $gate_low [expr {$ms5_x + $short_contact + 0.16}] $gate_high
    rect metal1 [expr {$ms8_x - 0.115}] $gate_low [expr {$ms8_x + 0.115}] [expr {$n2_y - $narrow_gate + 0.115}]

    # UPPER NFET ROW
    place_unit $switch MS10 $ms10_x $n2_y
    place_unit $release MS2 $ms2_x $n2_y
    place_unit $injector MS3 $ms3_x $n2_y
    place_unit $series MS6 $ms6_x $n2_y
    place_unit $inverter_n MS5 $ms5_x $n2_y

    # sources down to the vss strap, through the lower row's sources
    metal2_drop [expr {$ms10_x - $long_contact}] $n2_y $vss_y
    metal2_drop [expr {$ms2_x - $short_contact}] $n2_y $vss_y
    set shared_source [expr {($ms6_x + $short_contact + $ms5_x - $short_contact) / 2.0}]
    rect metal1 [expr {$ms6_x + $short_contact - 0.115}] [expr {$n2_y - 0.16}] \
        [expr {$ms5_x - $short_contact + 0.115}] [expr {$n2_y + 0.16}]
    metal2_drop $shared_source $n2_y $vss_y

    # vogen from the MS10 drain to the MS2 gate
    metal2_drop [expr {$ms10_x + $long_contact}] $n2_y $vogen_y metal3
    via $ms2_x [expr {$n2_y + $ms2_gate}] 1 3 0.41

    # kick from the MS2 drain to the MS3 gate
    rect metal1 [expr {$ms2_x + $short_contact - 0.115}] [expr {$n2_y + $narrow_gate - 0.115}] \
        [expr {$ms3_x - 0.9}] [expr {$n2_y + $narrow_gate + 0.115}]
    metal2_drop [expr {$ms2_x + $short_contact}] $n2_y $kick_y metal3

    # inject, MS3 source to MS6 drain
    rect metal1 [expr {$ms3_x + $mid_contact - 0.115}] [expr {$n2_y - 0.16}] \
        [expr {$ms6_x - $short_contact + 0.115}] [expr {$n2_y + 0.16}]

    # en from the MS6 gate to the MS5 gate
    set ms6_gate_y [expr {$n2_y + $ms6_gate}]
    rect metal1 [expr {$ms6_x + 0.4}] [expr {$ms6_gate_y - 0.115}] [expr {$ms5_x + 0.11}] [expr {$ms6_gate_y + 0.115}]
    rect metal1 [expr {$ms5_x - 0.12}] [expr {$n2_y + $narrow_gate}] [expr {$ms5_x + 0.11}] [expr {$ms6_gate_y + 0.115}]

    # P+ ring to vss
    # The ring stands in from the outline by the marker's margin, so that the straps set the cell's edge.
    tap_ring mvpsubdiff $margin $margin [expr {$width - $margin}] $p_ring_top $ring

    # PFET ROWS
    place_unit $pbias_switch MS7 $ms7_x $p2_y
    place_unit $inverter_p MS4 $ms4_x $p2_y
    place_unit $pull_up MS1 $ms1_x $p1_y

    # sources to the n-tap ring
    set ring_low [expr {$well_bottom + 0.4 + $ring / 2.0}]
    set ring_high [expr {$well_top - 0.4 - $ring / 2.0}]
    metal2_drop [expr {$ms7_x + $mid_contact}] $p2_y $ring_low
    metal2_drop [expr {$ms4_x - $short_contact}] $p2_y $ring_low
    metal2_drop [expr {$ms1_x - 10.145}] $p1_y $ring_high

    # en on the MS7 and MS4 gates, down to MS5
    set gate_low [expr {$p2_y + $pfet_gate - 0.115}]
    set gate_high [expr {$p2_y + $pfet_gate + 0.115}]
    rect metal1 [expr {$ms7_x + 0.9}] $gate_low [expr {$ms4_x - 0.4}] $gate_high
    metal2_drop $ms5_x [expr {$n2_y + $narrow_gate}] [expr {$p2_y - $pfet_gate}]
    via $ms5_x $en_y 2 3 0.41

    # enb from the MS9 gate through the MS5 drain to the MS4 drain
    set enb_x [expr {$ms5_x + $short_contact}]
    metal2_drop $enb_x [expr {$n1_y + $narrow_gate}] $p2_y
    via $enb_x $n2_y 1 2 0.32

    # pbias from the MS3 drain to the MS7 drain
    set pbias_x [expr {$ms3_x - $mid_contact}]
    metal2_drop $pbias_x $n2_y $p2_y
    via $pbias_x $pbias_y 2 3 0.41

    # kick up to the MS1 drain, v down from its gate
    metal2_drop [expr {$ms1_x + 10.145}] $p1_y $kick_y metal3
    metal2_drop $v_x [expr {$p1_y - $pfet_gate}] $v_y metal3

    # N-well and n+ ring to vdd
    rect nwell 0 $well_bottom $width $well_top
    tap_ring mvnsubdiff 0.4 [expr {$well_bottom + 0.4}] [expr {$width - 0.4}] [expr {$well_top - 0.4}] $ring

    # STRAPS
    # vo runs between two vss straps, which meet the p+ ring at the left edge.
    set half 0.21
    rect metal3 0 [expr {$v_y - $half}] [expr {$ms8_x + $long_contact + 0.2}] [expr {$v_y + $half}]
    rect metal3 0 [expr {$vo_y - $half}] [expr {$ms9_x + $long_contact + 0.2}] [expr {$vo_y + $half}]
    foreach y [list $shield_low_y $shield_high_y] {
        rect metal3 0 [expr {$y - $half}] [expr {$ms9_x + $long_contact + 0.6}] [expr {$y + $half}]
        via $vss_y $y 1 3 0.41
    }
    rect metal3 0 [expr {$vogen_y - $half}] [expr {$ms2_x + 0.2}] [expr {$vogen_y + $half}]
    rect metal3 0 [expr {$pbias_y - $half}] [expr {$pbias_x + 0.2}] [expr {$pbias_y + $half}]
    rect metal3 0 [expr {$en_y - $half}] [expr {$ms5_x + 0.2}] [expr {$en_y + $half}]
    rect metal3 [expr {$ms2_x + $short_contact - 0.2}] [expr {$kick_y - $half}] \
        [expr {$ms1_x + 10.345}] [expr {$kick_y + $half}]
    rect metal1 0 0 $width [expr {$vss_y + $ring / 2.0}]
    rect metal1 0 [expr {$well_top - 1.0}] $width $well_top

    # PORTS
    # The supply labels sit where the rings have no cut bar, because Magic moves a label on a cut to viali.
    port_label vdd metal1 0 [expr {$well_top - 0.5}] 0.3 [expr {$well_top - 0.2}] 1
    set index 1
    foreach {name y} [list en $en_y v $v_y vo $vo_y vogen $vogen_y pbias $pbias_y] {
        port_label $name metal3 0 [expr {$y - 0.15}] 0.4 [expr {$y + 0.15}] [incr index]
    }
    port_label vss metal1 0 0.2 0.5 0.5 7
}

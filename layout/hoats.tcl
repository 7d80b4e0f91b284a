proc place_leaf {cell x y {angle 0}} {
    box values 0 0 0 0
    getcell $cell $angle child 0 0 parent [um $x] [um $y]
    identify x[string range $cell 6 end]
}

proc vertical {layer x y1 y2 {width 0.42}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc horizontal {layer y x1 x2 {width 0.42}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc draw_hoats {} {
    # PLACEMENT
    # The buffer sets the height. Left of it the feedback row stands on end, and the offset
    # generator, the extractor and the start-up fill a column beyond the vo channel.
    set ox 24.93
    set oy 84.13
    set ex 39.175
    set ey 9.385
    set sx 1.5
    set sy 19.1
    set fx 52.585
    set fy 95.965
    set bx 70.37
    set by 0.185
    place_leaf hoats_offset $ox $oy
    place_leaf hoats_extractor $ex $ey
    place_leaf hoats_startup $sx $sy
    place_leaf hoats_feedback $fx $fy 90   ;# clockwise, vss strap towards the channel
    place_leaf hoats_buffer $bx $by

    # Feedback straps, now vertical over the row's length
    set f_vss_x [expr {$fx + 0.3}]
    set f_vogen_x [expr {$fx + 3.625}]
    set f_pbias_x [expr {$fx + 6.1}]
    set f_v_x [expr {$fx + 11.6}]
    set f_vdd_x [expr {$fx + 15.4}]
    set f_bottom [expr {$fy - 93.78}]

    # Start-up straps, each from the cell's left edge
    set s_vo_y [expr {$sy + 3.655}]
    set s_v_y [expr {$sy + 5.095}]
    set s_vogen_y [expr {$sy + 8.21}]
    set s_pbias_y [expr {$sy + 8.93}]
    set s_en_y [expr {$sy + 9.65}]
    set s_vdd_y [expr {$sy + 15.885}]

    # Macro edges and the two supply straps
    set right 142.1
    set top 108.245
    set vdd_strap [list 0 [expr {$top - 0.9}] [expr {$bx + 71.0}] $top]
    set vss_strap [list 0 0 [expr {$bx + 71.0}] 0.785]
    rect metal1 {*}$vdd_strap
    rect metal1 {*}$vss_strap

    # CHANNEL
    # vo runs in metal3 between two vss tracks, from the buffer's input up to the offset generator.
    set vss_a 49.8
    set vo_x 50.6
    set vss_b 51.4
    set channel_top 84.13
    foreach x [list $vss_a $vss_b] {
        vertical metal3 $x 0.14 [expr {$channel_top + 0.2}] 0.4
        via $x 0.39 1 3
    }
    horizontal metal3 $channel_top [expr {$ox + 22.79}] [expr {$vss_b + 0.2}] 0.4

    # VO
    set b_inp_y [expr {$by + 5.0}]
    set o_vo_y [expr {$oy - 2.0}]
    vertical metal3 $vo_x [expr {$b_inp_y - 0.25}] [expr {$o_vo_y + 0.25}] 0.4

    # extractor and offset generator straps out to the channel
    set e_vo_y [expr {$ey + 6.75}]
    horizontal metal2 $e_vo_y [expr {$ex + 5.3}] [expr {$vo_x + 0.2}] 0.32
    via $vo_x $e_vo_y 2 3
    horizontal metal2 $o_vo_y [expr {$ox + 17.0}] [expr {$vo_x + 0.2}] 0.4
    via $vo_x $o_vo_y 2 3

    # start-up and buffer in metal4, each between vss lines
    set s_vo_x [expr {$sx + 18.5}]
    horizontal metal4 $s_vo_y $s_vo_x $vo_x
    via $s_vo_x $s_vo_y 3 4 0.42
    via $vo_x $s_vo_y 3 4 0.42
    foreach y [list [expr {$s_vo_y - 0.72}] [expr {$s_vo_y + 0.72}]] {
        horizontal metal4 $y $s_vo_x $vss_a
        via $vss_a $y 3 4 0.42
    }
    set b_inp_x [expr {$bx + 1.13}]
    horizontal metal4 $b_inp_y $vo_x $b_inp_x
    via $vo_x $b_inp_y 3 4 0.42
    via $b_inp_x $b_inp_y 2 4
    foreach y [list [expr {$b_inp_y - 0.72}] [expr {$b_inp_y + 0.72}]] {
        horizontal metal4 $y $vss_b [expr {$bx - 0.37}]
        via $vss_b $y 3 4 0.42
    }

    # V
    set e_v_x [expr {$ex + 5.125}]
    set e_v_y [expr {$ey + 23.14}]
    via $e_v_x $e_v_y 2 4
    horizontal metal4 $e_v_y $e_v_x $f_v_x
    via $f_v_x $e_v_y 3 4
    set s_v_x [expr {$sx + 9.9}]
    horizontal metal4 $s_v_y $s_v_x $f_v_x
    via $s_v_x $s_v_y 3 4 0.42
    via $f_v_x $s_v_y 3 4 0.42

    # Q12's gate in metal3 from the offset generator's right edge up to the feedback strap's end
    set o_v_y [expr {$oy + 17.105}]
    horizontal metal3 $o_v_y [expr {$ox + 23.0}] [expr {$f_v_x + 0.21}]
    vertical metal3 $f_v_x [expr {$fy - 0.5}] [expr {$o_v_y + 0.21}]

    # VOGEN
    # The offset generator's vogen leaves above its rows in metal3 and meets the feedback strap's end.
    set o_vogen_y [expr {$oy + 11.53}]
    horizontal metal3 $o_vogen_y [expr {$ox + 1.025}] [expr {$f_vogen_x + 0.3}] 0.5
    set s_vogen_x [expr {$sx + 11.8}]
    horizontal metal4 $s_vogen_y $s_vogen_x $f_vogen_x
    via $s_vogen_x $s_vogen_y 3 4 0.42
    via $f_vogen_x $s_vogen_y 3 4 0.42

    # PBIAS
    set s_pbias_x [expr {$sx + 13.6}]
    horizontal metal4 $s_pbias_y $s_pbias_x $f_pbias_x
    via $s_pbias_x $s_pbias_y 3 4 0.42
    via $f_pbias_x $s_pbias_y 2 4 0.42
    vertical metal3 $f_pbias_x [expr {$s_pbias_y - 0.3}] [expr {$s_pbias_y + 0.3}]
    set b_pbias_y [expr {$by + 35.34}]
    set b_pbias_x [expr {$bx - 0.87}]
    via $f_pbias_x $b_pbias_y 2 4 0.42
    vertical metal3 $f_pbias_x [expr {$b_pbias_y - 0.3}] [expr {$b_pbias_y + 0.3}]
    horizontal metal4 $b_pbias_y $f_pbias_x $b_pbias_x
    via $b_pbias_x $b_pbias_y 3 4 0.42
    horizontal metal3 $b_pbias_y $b_pbias_x [expr {$bx + 1.0}] 0.37

    # EN
    # One line from the left edge into the buffer's strap, with a riser up to the start-up's.
    set en_y [expr {$by + 2.2}]
    set en_x 0.6
    horizontal metal4 $en_y 0 [expr {$bx + 1.0}]
    vertical metal4 $en_x $en_y [expr {$s_en_y + 0.21}]
    horizontal metal4 $s_en_y [expr {$en_x - 0.21}] [expr {$sx + 0.71}]
    via [expr {$sx + 0.5}] $s_en_y 3 4 0.42

    # FILTERED TO GATE
    # One metal3 bar on the buffer's left edge joins its filter output to its input pair's gates.
    set b_gate_y [expr {$by + 25.13}]
    set b_filtered_y [expr {$by + 26.13}]
    vertical metal3 [expr {$bx + 0.2}] [expr {$b_gate_y - 0.185}] [expr {$b_filtered_y + 0.185}] 0.4

    # VDD
    # The feedback strap runs on to the top strap. The extractor and start-up meet a riser in the channel.
    vertical metal1 $f_vdd_x $fy [lindex $vdd_strap 1] 0.6
    rect metal1 [expr {$ox - 4.93}] [expr {$oy + 21.37}] [expr {$ox - 2.93}] [lindex $vdd_strap 1]
    set s_vdd_x [expr {$sx + 5.0}]
    set e_vdd_x [expr {$ex - 8.0}]
    set riser 51.8
    via $s_vdd_x $s_vdd_y 1 4
    via $e_vdd_x $s_vdd_y 3 4
    horizontal metal4 $s_vdd_y $s_vdd_x [expr {$riser + 0.21}]
    vertical metal4 $riser $s_vdd_y [expr {$top - 0.45}]
    via $riser [expr {$top - 0.45}] 1 4

    # VSS
    # Every leaf's own vss reaches the bottom strap, and the offset generator's ring the channel's top.
    vertical metal1 $f_vss_x 0.5 $f_bottom 0.6
    rect metal1 [expr {$ex - 9.175}] 0.5 [expr {$ex - 8.175}] [expr {$ey - 6.9}]
    rect metal1 [expr {$sx + 21.0}] 0.5 [expr {$sx + 22.0}] [expr {$sy + 0.4}]
    via [expr {$ox + 23.04}] $channel_top 1 3

    # VOUT
    # inn and out leave the buffer's right edge and meet on the macro's edge.
    set b_inn_y [expr {$by + 21.13}]
    set b_out_y [expr {$by + 24.0}]
    horizontal metal2 $b_inn_y [expr {$bx + 70.5}] $right 0.32
    horizontal metal2 $b_out_y [expr {$bx + 70.5}] $right 0.37
    set vout_edge [list [expr {$right - 0.4}] [expr {$b_inn_y - 0.16}] $right [expr {$b_out_y + 0.185}]]
    rect metal2 {*}$vout_edge

    # PORTS AND NET NAMES
    # vs stays inside the extractor, so its name goes on a patch over the extractor's own strap.
    port_label vdd metal1 {*}$vdd_strap 1
    port_label en metal4 0 [expr {$en_y - 0.21}] 0.4 [expr {$en_y + 0.21}] 2
    port_label vout metal2 {*}$vout_edge 3
    port_label vss metal1 {*}$vss_strap 4
    port_label v metal4 58.0 [expr {$e_v_y - 0.21}] 58.4 [expr {$e_v_y + 0.21}]
    port_label vo metal3 [expr {$vo_x - 0.2}] 40.0 [expr {$vo_x + 0.2}] 40.4
    port_label vogen metal3 40.0 [expr {$o_vogen_y - 0.25}] 40.4 [expr {$o_vogen_y + 0.25}]
    port_label filtered metal3 $bx [expr {$b_gate_y + 0.3}] [expr {$bx + 0.4}] [expr {$b_filtered_y - 0.3}]
    port_label pbias metal4 62.0 [expr {$b_pbias_y - 0.21}] 62.4 [expr {$b_pbias_y + 0.21}]
    rect metal1 [expr {$ex + 2.0}] [expr {$ey + 7.1}] [expr {$ex + 2.4}] [expr {$ey + 7.5}]
    port_label vs metal1 [expr {$ex + 2.0}] [expr {$ey + 7.1}] [expr {$ex + 2.4}] [expr {$ey + 7.5}]
}

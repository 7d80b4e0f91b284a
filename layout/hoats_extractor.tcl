proc draw_hoats_extractor {} {
    set unit [unit_cell nfet_g5v0d10v5 w 1.5 l 12 nf 1 guard 0 topc 1 botc 0]

    # ROW
    # Turned units have the source at the bottom, the drain at the top and the gate contact on the right.
    set pitch 2.5
    set names {dummy_left Q4A Q4B Q2 Q4C Q4D dummy_right}
    foreach name $names {
        set x [expr {([lsearch $names $name] - 3) * $pitch}]
        place_unit $unit $name $x 0 90
        rect metal1 [expr {$x - 0.75}] -6.7 [expr {$x + 0.75}] -6.03
        if {[string match dummy* $name]} {
            # dummy gate and drain to vss
            rect metal1 [expr {$x + 0.91}] -6.7 [expr {$x + 1.14}] -5.9
            rect metal1 [expr {$x + 0.6}] 5.9 [expr {$x + 1.14}] 6.26
        }
    }

    # guard ring and vss strap
    tap_ring mvpsubdiff -9.5 -7.2 9.5 7.2 0.5 0
    set vss_strap {-9.5 -7.2 9.5 -6.7}
    tap_strip mvpsubdiff {*}$vss_strap 0.2 1

    # TUBS
    # The top edge (+y) faces the heat source, so Q1 and Q3 sit on one line parallel to it.
    # Each p-well reaches 0.34 um past the channel (diff/tap.9), and the tubs sit at the
    # 6.3 um deep n-well spacing. The gate contact poly then pokes 0.1 um into the n-well
    # ring, which no rule forbids.
    set well_half 1.09
    set tub_x [expr {$well_half + 1.03 + 6.3 / 2}]
    # tub n-taps 0.76 um clear of the row's p-ring
    set tub_y 16.35
    set v_y [expr {$tub_y + 6.79}]
    foreach {name x} [list Q1 [expr {-$tub_x}] Q3 $tub_x] {
        place_unit $unit $name $x $tub_y 90

        # deep n-well, n-well ring and n-taps around the p-well
        set inner [list [expr {$x - $well_half}] [expr {$tub_y - 7.29}] \
            [expr {$x + $well_half}] [expr {$tub_y + 6.65}]]
        lassign $inner x1 y1 x2 y2
        rect dnwell [expr {$x1 - 1.03}] [expr {$y1 - 1.03}] [expr {$x2 + 1.03}] [expr {$y2 + 1.03}]
        rect nwell [expr {$x1 - 1.43}] [expr {$y1 - 1.43}] [expr {$x2 + 1.43}] [expr {$y2 + 1.43}]
        box values {*}[lmap value $inner {um $value}]
        erase nwell
        # MV n-taps need 0.33 um of n-well and 0.76 um to the p-tap inside
        tap_ring mvnsubdiff [expr {$x1 - 1.1}] [expr {$y1 - 1.1}] \
            [expr {$x2 + 1.1}] [expr {$y2 + 1.1}] 0.47 0
        tap_strip mvpsubdiff [expr {$x - 0.96}] [expr {$tub_y - 7.16}] \
            [expr {$x + 0.96}] [expr {$tub_y - 6.66}] 0.2 0

        # source, p-tap and tub on one spine
        rect metal1 [expr {$x - 0.2}] 7.67 [expr {$x + 0.2}] [expr {$tub_y - 6.03}]
        square viali $x [expr {$tub_y - 8.155}] 0.17
        square viali $x [expr {$tub_y - 6.91}] 0.17

        # gate to drain, drain up to v
        rect metal1 [expr {$x + 0.6}] [expr {$tub_y + 5.9}] [expr {$x + 1.14}] [expr {$tub_y + 6.26}]
        rect metal1 [expr {$x - 0.16}] [expr {$tub_y + 6.03}] [expr {$x + 0.16}] [expr {$v_y + 0.16}]
        via $x $v_y 1 2 0.32
    }
    set v_strap [list [expr {-$tub_x - 0.16}] [expr {$v_y - 0.16}] [expr {$tub_x + 0.16}] [expr {$v_y + 0.16}]]
    rect metal2 {*}$v_strap

    # vo strap on the Q4 drains, up to Q3 in metal2
    foreach i {1 2 4 5} {
        set x [expr {($i - 3) * $pitch}]
        rect metal1 [expr {$x - 0.16}] 6.03 [expr {$x + 0.16}] 6.91
        via $x 6.75 1 2 0.32
    }
    set vo_strap [list [expr {-2 * $pitch - 0.16}] 6.59 [expr {$tub_x + 0.2}] 6.91]
    rect metal2 {*}$vo_strap
    rect metal2 [expr {$tub_x - 0.2}] 6.59 [expr {$tub_x + 0.2}] 8.0
    via $tub_x 7.83 1 2 0.32

    # vs strap on the Q4 and Q2 gates and the Q2 drain, up to Q1 in metal1
    foreach i {1 2 3 4 5} {
        set x [expr {($i - 3) * $pitch}]
        rect metal1 [expr {$x + 0.91}] 5.9 [expr {$x + 1.14}] 7.5
    }
    rect metal1 -0.16 6.03 0.16 7.5
    set vs_strap [list [expr {-$tub_x - 0.2}] 7.1 [expr {2 * $pitch + 1.14}] 7.5]
    rect metal1 {*}$vs_strap
    rect metal1 [expr {-$tub_x - 0.2}] 7.1 [expr {-$tub_x + 0.2}] 7.67

    # vdd reaches no device. Its strap runs above the tubs and clear of them, so
    # that vs and vo see a small and equal coupling to it.
    set vdd_strap [list -9.5 [expr {$tub_y + 9.0}] 9.5 [expr {$tub_y + 9.5}]]
    rect metal3 {*}$vdd_strap

    # PORTS
    port_label vdd metal3 {*}$vdd_strap 1
    port_label v metal2 {*}$v_strap 2
    port_label vs metal1 {*}$vs_strap 3
    port_label vo metal2 {*}$vo_strap 4
    port_label vss metal1 {*}$vss_strap 5

    # CENTROID AND UNIT CENTRES
    lassign [device_centre 0 0] x0 y0
    lassign {0.0 0.0} cx cy
    set units [open hoats_extractor.units w]
    foreach {name x y weight} [list Q1 [expr {-$tub_x}] $tub_y 1 Q2 0 0 -1 Q3 $tub_x $tub_y -1 \
            Q4A [expr {-2 * $pitch}] 0 0.5 Q4B [expr {-$pitch}] 0 0.5 \
            Q4C $pitch 0 0.5 Q4D [expr {2 * $pitch}] 0 0.5] {
        lassign [device_centre $x $y] gx gy
        set dx [expr {$gx - $x0}]
        set dy [expr {$gy - $y0}]
        puts $units [format "%s %.3f %.3f" $name $dx $dy]
        set cx [expr {$cx + $weight * $dx}]
        set cy [expr {$cy + $weight * $dy}]
    }
    close $units
    puts [format "centroid_um = %.3f %.3f" $cx $cy]
}

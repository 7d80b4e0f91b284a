proc draw_hoats_offset {} {
    set nfet [unit_cell nfet_g5v0d10v5 w 1.5 l 12 nf 1 guard 0]
    set pfet [unit_cell pfet_g5v0d10v5 w 4 l 8 nf 1 guard 0]

    # NFET ROW
    # Offsets follow the generator's metal: gate strips 0.91 to 1.14 um off the unit axis, end pads 6.03 to 6.26 um.
    set pitch 3.0
    set names {dummy_n1 Q5A Q5B Q5C Q5D Q5E Q5F Q8 Q5G Q5H Q5I Q5J Q5K Q5L dummy_n2}
    tap_ring mvpsubdiff -23.29 -7.79 23.29 7.79 0.5
    foreach name $names {
        set x [expr {([lsearch $names $name] - 7) * $pitch}]
        place_unit $nfet $name $x 0 90
        rect metal1 [expr {$x - 0.75}] -7.5 [expr {$x + 0.75}] -6.03
        switch -glob $name {
            dummy* {
                rect metal1 [expr {$x - 1.14}] 5.9 [expr {$x + 1.14}] 6.26
                rect metal1 [expr {$x - 1.14}] -6.26 [expr {$x + 1.14}] -5.9
            }
            Q8 {
                # vogen leaves from the gate strip, clear of both metal2 straps
                rect metal1 [expr {$x - 1.14}] 5.9 [expr {$x + 1.14}] 6.26
                via [expr {$x + 1.025}] 2.0 1 3
            }
            default {
                rect metal1 [expr {$x - 0.75}] 6.03 [expr {$x + 0.75}] 6.8
                via $x 6.55 1 2
                via [expr {$x - 1.025}] -2.0 1 2
            }
        }
    }

    # pgate and vo straps
    rect metal2 -18.5 6.35 18.5 6.75
    rect metal2 -19.275 -2.2 17.225 -1.8

    # PFET ROW
    # Gate strips 2.205 to 2.435 um off the unit axis, end pads 4.03 to 4.26 um.
    set pitch 5.6
    set row 16.08
    set names {dummy_p1 Q7A Q6 Q7B dummy_p2}
    rect nwell -15.285 9.79 15.285 22.37
    tap_ring mvnsubdiff -14.785 10.29 14.785 21.87 0.5
    foreach name $names {
        set x [expr {([lsearch $names $name] - 2) * $pitch}]
        place_unit $pfet $name $x $row 90
        rect metal1 [expr {$x - 2.0}] [expr {$row + 4.03}] [expr {$x + 2.0}] [expr {$row + 5.5}]
        switch -glob $name {
            dummy* {
                rect metal1 [expr {$x - 2.435}] [expr {$row + 3.9}] [expr {$x + 2.435}] [expr {$row + 4.26}]
                rect metal1 [expr {$x - 2.435}] [expr {$row - 4.26}] [expr {$x + 2.435}] [expr {$row - 3.9}]
            }
            Q6 {
                rect metal1 [expr {$x - 2.435}] [expr {$row - 4.26}] [expr {$x + 2.435}] [expr {$row - 3.9}]
                via [expr {$x - 2.32}] $row 1 2
            }
            default {
                rect metal1 [expr {$x - 2.0}] [expr {$row - 4.8}] [expr {$x + 2.0}] [expr {$row - 4.03}]
                via $x [expr {$row - 4.55}] 1 2
                via [expr {$x - 2.32}] $row 1 2
            }
        }
    }

    # pgate and vogen straps, pgate on to the cascode
    set cascode_x 20.0
    rect metal2 -7.92 [expr {$row - 0.2}] [expr {$cascode_x - 0.985}] [expr {$row + 0.2}]
    rect metal2 -5.85 [expr {$row - 4.75}] 5.85 [expr {$row - 4.35}]

    # ROW TO ROW
    rect metal3 0.825 -8.5 1.225 [expr {$row - 4.55}]
    via 1.025 [expr {$row - 4.55}] 2 3

    # CASCODE
    # Q12 sits right of the pfet well on the pgate strap's line, drain to the left and source to the right.
    place_unit [unit_cell nfet_g5v0d10v5 w 1.5 l 2 nf 1 guard 0] Q12 $cascode_x $row
    via [expr {$cascode_x - 1.145}] $row 1 2 0.32
    via [expr {$cascode_x + 1.145}] $row 1 2 0.32

    # q5_drain: source down to the nfet strap
    set source_x [expr {$cascode_x + 1.145}]
    rect metal2 [expr {$source_x - 0.15}] 6.35 [expr {$source_x + 0.15}] $row
    rect metal2 18.5 6.35 [expr {$source_x + 0.15}] 6.75

    # v: gate out to the right edge
    set v_y [expr {$row + 1.025}]
    via $cascode_x $v_y 1 3
    rect metal3 $cascode_x [expr {$v_y - 0.2}] 23.8 [expr {$v_y + 0.2}]

    # CAPACITORS
    set mim [unit_cell cap_mim_m3_1 w 22 l 22]
    place_unit $mim CO -13.73 -21.49
    place_unit $mim CV 11.27 -21.49

    # vo and vogen to the top plates
    # The metal3 pads stay 1.5 um above the plates, because capm.11 asks 1.34 um from a MIM to other metal3.
    rect metal2 -14.7 -8.5 -14.3 -1.8
    via -14.5 -8.5 2 4
    rect metal4 -14.7 -12.0 -14.3 -8.5
    via 1.025 -8.5 3 4
    rect metal4 0.825 -12.0 1.225 -8.5

    # Bottom plates to the substrate ring
    foreach x {-19.5 19.5} {
        rect metal3 [expr {$x - 0.25}] -10.4 [expr {$x + 0.25}] -7.54
        via $x -7.54 1 3
    }

    # PORTS
    # The supply labels sit on ring corners, where there are no cuts; on a cut bar Magic moves them to viali.
    port_label vdd metal1 -14.535 21.62 -14.535 21.62 1
    port_label v metal3 23.4 $v_y 23.4 $v_y 2
    port_label vo metal2 -14.5 -5.0 -14.5 -5.0 3
    port_label vogen metal3 1.025 -5.0 1.025 -5.0 4
    port_label vss metal1 -23.04 -7.54 -23.04 -7.54 5
    port_label pgate metal2 -5.0 $row -5.0 $row
    port_label q5_drain metal2 -10.0 6.55 -10.0 6.55
}

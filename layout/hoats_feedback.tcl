proc draw_hoats_feedback {} {
    set ring 0.6                    ;# tap ring width
    set clear 1.0                   ;# diffusion to ring
    set n_pitch 13.0
    set p_pitch 9.6

    # Generator geometry, from the unit center
    set n_half 6.29                 ;# nfet diffusion half width
    set n_contact 6.145             ;# nfet source and drain columns
    set n_gate 1.025                ;# nfet gate contact rows
    set p_half 4.29
    set p_contact 4.145
    set p_gate 2.32

    # Rows and straps
    set n_first [expr {$ring + $clear + $n_half}]
    set width [expr {2 * $n_first + 6 * $n_pitch}]
    set vss_y [expr {$ring / 2.0}]
    set n_y 2.6
    set vogen_y [expr {$n_y + $n_gate}]
    set pbias_y 6.1
    set p_y 11.6
    set vdd_y 15.4

    set nfet [unit_cell nfet_g5v0d10v5 w 1.5 l 12 nf 1 guard 0]
    set pfet [unit_cell pfet_g5v0d10v5 w 4 l 8 nf 1 guard 0]

    # NFET ROW
    # Every unit keeps its source on the left and its drain on the right.
    set names {DUMMY_N1 Q9A Q9B Q9C Q9D Q9E DUMMY_N2}
    foreach name $names {
        set x [expr {$n_first + [lsearch $names $name] * $n_pitch}]
        set drain [expr {$x + $n_contact}]
        place_unit $nfet $name $x $n_y
        metal2_drop [expr {$x - $n_contact}] $n_y $vss_y
        if {[string match DUMMY* $name]} {
            metal2_drop $drain $n_y $vss_y
            metal2_drop $x [expr {$n_y - $n_gate}] $vss_y
        } else {
            metal2_drop $drain $n_y $pbias_y metal2
            via $x $vogen_y 1 2 0.32
            via $x $vogen_y 2 3 0.37
        }
    }

    # P+ ring to vss
    tap_ring mvpsubdiff 0 0 $width [expr {2 * $n_y}] $ring

    # PFET ROW
    set names {DUMMY_P1 Q10 Q11 DUMMY_P2}
    foreach name $names {
        set x [expr {$width / 2.0 + ([lsearch $names $name] - 1.5) * $p_pitch}]
        set drain [expr {$x + $p_contact}]
        place_unit $pfet $name $x $p_y
        metal2_drop [expr {$x - $p_contact}] $p_y $vdd_y
        switch $name {
            Q10 {
                metal2_drop $drain $p_y $pbias_y metal2
                metal2_drop $x [expr {$p_y - $p_gate}] $pbias_y metal2
            }
            Q11 {
                via $drain $p_y 1 2 0.32
                via $drain $p_y 2 3 0.37
                metal2_drop $x [expr {$p_y - $p_gate}] $pbias_y metal2
            }
            default {
                metal2_drop $drain $p_y $vdd_y
                metal2_drop $x [expr {$p_y + $p_gate}] $vdd_y
            }
        }
    }

    # N-well and n+ ring to vdd
    set left [expr {$width / 2.0 - 1.5 * $p_pitch - $p_half - $clear - $ring}]
    set right [expr {$width - $left}]
    rect nwell [expr {$left - 0.4}] [expr {$p_y - 4.5}] [expr {$right + 0.4}] 16.1
    tap_ring mvnsubdiff $left [expr {$p_y - 4.1}] $right [expr {$vdd_y + $ring / 2.0}] $ring

    # STRAPS AND PORTS
    set index 0
    foreach {name layer y half} [list vdd metal1 $vdd_y [expr {$ring / 2.0}] \
            vogen metal3 $vogen_y 0.3 v metal3 $p_y 0.3 pbias metal2 $pbias_y 0.3 \
            vss metal1 $vss_y [expr {$ring / 2.0}]] {
        rect $layer 0 [expr {$y - $half}] $width [expr {$y + $half}]
        port_label $name $layer 0 [expr {$y - 0.25}] 1 [expr {$y + 0.25}] [incr index]
    }
}

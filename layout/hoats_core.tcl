# HELPERS

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y side} {
    set half [expr {$side / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Via stack with square pads
proc via {x y from to {pad 0.5}} {
    for {set level $from} {$level <= $to} {incr level} {
        square metal$level $x $y $pad
    }
    for {set level $from} {$level < $to} {incr level} {
        square via$level $x $y [dict get {1 0.26 2 0.28 3 0.32} $level]
    }
}

# Contacted tap strip, cut bar along its long axis
proc tap_strip {tap x1 y1 x2 y2 end metal} {
    set cuts [list ${tap}cont]
    foreach layer [list $tap locali] {
        rect $layer $x1 $y1 $x2 $y2
    }
    if {$metal} {
        rect metal1 $x1 $y1 $x2 $y2
        lappend cuts viali
    }
    set dx [expr {($x2 - $x1 - 0.17) / 2.0}]
    set dy [expr {($y2 - $y1 - 0.17) / 2.0}]
    if {$dx > $dy} {set dx $end} else {set dy $end}
    foreach cut $cuts {
        rect $cut [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 - $dx}] [expr {$y2 - $dy}]
    }
}

# Tap ring, outer edge given
# Cut bars stop short of the corners so that the two directions never merge into one contact.
proc tap_ring {tap x1 y1 x2 y2 width {metal 1}} {
    set end [expr {$width + 0.3}]
    tap_strip $tap $x1 $y1 $x2 [expr {$y1 + $width}] $end $metal
    tap_strip $tap $x1 [expr {$y2 - $width}] $x2 $y2 $end $metal
    tap_strip $tap $x1 $y1 [expr {$x1 + $width}] $y2 $end $metal
    tap_strip $tap [expr {$x2 - $width}] $y1 $x2 $y2 $end $metal
}

# Generated units, one cell for every parameter set
# The kit names a generated cell by a hash of its parameter values alone, so a name that comes
# back for another set stops the run instead of drawing the second set into the first cell.
# Units are internal around the generator, because in microns it shifts the device and drops its metal1.
proc unit_cell {device args} {
    global unit_cells
    set key [list $device {*}$args]
    if {![dict exists $unit_cells $key]} {
        units internal
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$args]
        units microns
        if {$cell in [dict values $unit_cells]} {error "$cell already holds another parameter set"}
        dict set unit_cells $key $cell
    }
    return [dict get $unit_cells $key]
}

# Centre of the channel or MIM plate found near x y
proc device_centre {x y {half_width 1.0} {half_height 7.0}} {
    box values [um [expr {$x - $half_width}]] [um [expr {$y - $half_height}]] \
        [um [expr {$x + $half_width}]] [um [expr {$y + $half_height}]]
    expand
    select clear
    select area mvnfet,mvpfet,mimcap
    lassign [select bbox] x1 y1 x2 y2
    select clear
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# Unit turned by angle, channel or plate centred on x y
# With one gate contact the generator puts the channel off the cell origin, so
# the offset is measured once on a probe instance placed far from the cell.
proc place_unit {cell name x y {angle 0}} {
    global unit_offset
    if {![info exists unit_offset($cell,$angle)]} {
        box values 0 0 0 0
        set probe [getcell $cell $angle child 0 0 parent 1000um 1000um]
        set unit_offset($cell,$angle) [lmap value [device_centre 1000 1000 50 50] {expr {$value - 1000}}]
        select cell $probe
        delete
    }
    lassign $unit_offset($cell,$angle) dx dy
    box values 0 0 0 0
    getcell $cell $angle child 0 0 parent [um [expr {$x - $dx}]] [um [expr {$y - $dy}]]
    identify $name
}

proc port_label {name layer x1 y1 x2 y2 {index 0}} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    if {$index > 0} {port make $index}
}

# EXTRACTOR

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

# OFFSET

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

    # pgate and vogen straps
    rect metal2 -7.92 [expr {$row - 0.2}] 3.28 [expr {$row + 0.2}]
    rect metal2 -5.85 [expr {$row - 4.75}] 5.85 [expr {$row - 4.35}]

    # ROW TO ROW
    rect metal3 -1.225 6.55 -0.825 $row
    via -1.025 6.55 2 3
    via -1.025 $row 2 3
    rect metal3 0.825 -8.5 1.225 [expr {$row - 4.55}]
    via 1.025 [expr {$row - 4.55}] 2 3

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
    port_label vo metal2 -14.5 -5.0 -14.5 -5.0 2
    port_label vogen metal3 1.025 -5.0 1.025 -5.0 3
    port_label vss metal1 -23.04 -7.54 -23.04 -7.54 4
    port_label pgate metal2 -10.0 6.55 -10.0 6.55
}

# FEEDBACK

# Metal2 drop from a unit contact at y1, landing on metal1 or on a metal2 strap at y2
proc metal2_drop {x y1 y2 {land metal1}} {
    rect metal2 [expr {$x - 0.13}] [expr {min($y1, $y2) - 0.13}] \
        [expr {$x + 0.13}] [expr {max($y1, $y2) + 0.13}]
    via $x $y1 1 2 0.32
    if {$land eq "metal1"} {via $x $y2 1 2 0.32}
}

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

# RUN

units microns
set unit_cells {}
foreach cell {hoats_extractor hoats_offset hoats_feedback} {
    # A stale .mag would be loaded and drawn over, so it goes first.
    file delete -force $cell.mag
    load $cell
    draw_$cell
    save $cell
    writeall force {*}[cellname list children $cell]
    gds write $cell
}
quit -noprompt

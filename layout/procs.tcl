# DRAWING PROCEDURES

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

# Metal2 drop from a unit contact at y1, landing on metal1, on a metal2 strap or on a metal3 strap at y2
proc metal2_drop {x y1 y2 {land metal1}} {
    rect metal2 [expr {$x - 0.13}] [expr {min($y1, $y2) - 0.13}] \
        [expr {$x + 0.13}] [expr {max($y1, $y2) + 0.13}]
    via $x $y1 1 2 0.32
    switch $land {
        metal1 {via $x $y2 1 2 0.32}
        metal3 {via $x $y2 2 3 0.41}
    }
}

# Generated cell with its origin on x y, in any of Magic's orientations (0, 90, h, v, ...)
proc place_cell {cell name x y {orientation 0}} {
    box values 0 0 0 0
    getcell $cell $orientation child 0 0 parent [um $x] [um $y]
    identify $name
}

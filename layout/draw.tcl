# RUN
# Draws the cells named in HOATS_CELLS, or every cell, from build/layout.
# save must name the bare cell, and a stale .mag would be loaded and drawn over.
# The macro's GDS and LEF come from a fresh Magic (layout/views.tcl), because a second
# gds write in one session drops the high-resistance implant of the buffer's resistors.

set here [file dirname [info script]]
source [file join $here procs.tcl]
set all {hoats_extractor hoats_offset hoats_feedback hoats_startup hoats_buffer hoats}
set cells [expr {[info exists env(HOATS_CELLS)] ? $env(HOATS_CELLS) : $all}]

units microns
set unit_cells {}
foreach cell $cells {
    source [file join $here $cell.tcl]
    file delete -force $cell.mag
    load $cell
    draw_$cell
    save $cell
    writeall force {*}[cellname list children $cell]
    if {$cell ne "hoats"} {gds write $cell}
}
quit -noprompt

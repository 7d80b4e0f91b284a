# RUN
# Draws the cells named in HOATS_CELLS, or every cell, from build/layout.
# save must name the bare cell, and a stale .mag would be loaded and drawn over.

set here [file dirname [info script]]
source [file join $here procs.tcl]
set all {hoats_extractor hoats_offset hoats_feedback hoats_startup hoats_buffer}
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
    gds write $cell
}
quit -noprompt

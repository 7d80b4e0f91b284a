# Supply current with en low, with the n-well junctions

Made by runs/record.py on 2026-12-24 07:09 UTC from commit 1df62fc. Netlists: every cell of the channel extracted from its layout (capacitance only).

Command: `signoff sim signoff/hoats.toml off_current -j 6`

The transistor models and the capacitance-only extraction leave out the junction of every n-well to the substrate, which leaks whether en is high or low. The kit has no model of that junction, so the deep n-well's diode (sky130_fd_pr__model__parasitic__diode_ps2dn) stands in for it, which makes these figures an estimate. In a copy of the extracted netlist each n-well of the drawn hoats_offset and hoats_feedback gets that diode to vdd, sized from the layout: hoats_offset 384.6 um2 and 86.3 um, hoats_feedback 372.4 um2 and 100.8 um. Each pfet of the start-up and the buffer, whose n-wells sit on several nets, gets one on its body net, its size the device's with 1.5 um on every side: hoats_startup 109.4 um2 in all, hoats_buffer 5559.3 um2 in all. The extractor's deep n-wells are tied to vs and vo, which en low holds at vss, so they carry no current in the off state.

| Corner | Extracted (nA) | With n-well junctions (nA) |
|---|---|---|
| tt | 0.599 | 0.651 |
| ss_cold | 0.462 | 0.509 |
| ff_hot | 1.543 | 46.516 |

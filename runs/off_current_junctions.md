# Supply current with en low, with the n-well junctions

Made by runs/record.py on 2026-12-24 04:16 UTC from commit d04e5fa. Netlists: the drawn core cells extracted from their layout (capacitance only), start-up and buffer as schematics.

Command: `signoff sim signoff/hoats.toml off_current -j 7`

The transistor models and the capacitance-only extraction leave out the junction of every n-well to the substrate, which leaks whether en is high or low. The kit has no model of that junction, so the deep n-well's diode (sky130_fd_pr__model__parasitic__diode_ps2dn) stands in for it, which makes these figures an estimate. In a copy of the extracted netlist each n-well of the drawn hoats_offset and hoats_feedback gets that diode to vdd, sized from the layout: hoats_offset 384.6 um2 and 86.3 um, hoats_feedback 372.4 um2 and 100.8 um. Each pfet of the start-up and the buffer, not drawn yet, gets one on its body net, its size the device's with 1.5 um on every side: hoats_startup 109.4 um2 in all, hoats_buffer 4762.7 um2 in all. The extractor's deep n-wells are tied to vs and vo, which en low holds at vss, so they carry no current in the off state.

| Corner | Extracted (nA) | With n-well junctions (nA) |
|---|---|---|
| tt | 0.594 | 0.638 |
| ss_cold | 0.458 | 0.498 |
| ff_hot | 1.535 | 42.196 |

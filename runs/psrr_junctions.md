# Supply rejection with the deep n-well junctions

Made by runs/record.py on 2026-12-24 04:15 UTC from commit d04e5fa. Netlists: the drawn core cells extracted from their layout (capacitance only), start-up and buffer as schematics.

Command: `signoff sim signoff/hoats.toml psrr -j 7`

Each deep n-well of hoats_extractor gets the kit's diode to the substrate (sky130_fd_pr__model__parasitic__diode_ps2dn), sized from the drawn layout, in a copy of the extracted netlist: vs 67.8 um2 and 40.5 um, vo 67.8 um2 and 40.5 um. The p-well to deep n-well junctions sit at zero bias, so they add nothing.

| Corner | Extracted (dB) | With junctions (dB) |
|---|---|---|
| tt | 66.82 | 67.04 |
| ss_cold | 63.87 | 64.06 |
| ff_hot | 75.94 | 76.78 |

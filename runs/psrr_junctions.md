# Supply rejection with the deep n-well junctions

Made by runs/record.py on 2026-12-24 07:09 UTC from commit 1df62fc. Netlists: every cell of the channel extracted from its layout (capacitance only).

Command: `signoff sim signoff/hoats.toml psrr -j 6`

Each deep n-well of hoats_extractor gets the kit's diode to the substrate (sky130_fd_pr__model__parasitic__diode_ps2dn), sized from the drawn layout, in a copy of the extracted netlist: vs 67.8 um2 and 40.5 um, vo 67.8 um2 and 40.5 um. The p-well to deep n-well junctions sit at zero bias, so they add nothing.

| Corner | Extracted (dB) | With junctions (dB) |
|---|---|---|
| tt | 54.95 | 54.96 |
| ss_cold | 56.33 | 56.35 |
| ff_hot | 52.14 | 52.21 |

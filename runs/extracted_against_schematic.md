# Extracted core against the schematic

Made by runs/record.py on 2026-12-24 00:28 UTC from commit 1531e70. Netlists: each bench once with every cell as its schematic and once with the drawn core cells extracted from their layout (capacitance only).

Command: `signoff sim signoff/hoats.toml idd stability psrr core_step startup --schematic -j 7 and signoff sim signoff/hoats.toml idd stability psrr core_step startup -j 7`

| Row | Where | Schematic | Extracted | Unit |
|---|---|---|---|---|
| supply_current | tt | 8.543 | 8.543 | uA |
| psrr_1mhz | tt | 39.55 | 33.34 | dB |
| psrr_1mhz | ss_cold | 41.17 | 34.29 | dB |
| psrr_1mhz | ff_hot | 38.14 | 32.56 | dB |
| startup | tt | 2.686e-05 | 2.686e-05 | % |
| startup | ss_cold | 4.866e-05 | 4.935e-05 | % |
| startup | ff_hot | 4.133e-06 | 3.661e-05 | % |
| buffer_phase_margin | tt | 78.14 | 78.16 | deg |
| buffer_phase_margin | ss_cold | 83.99 | 84.05 | deg |
| buffer_phase_margin | ff_hot | 71.02 | 71 | deg |
| core_damping | tt | 0.02079 | 0.08096 | % |
| core_damping | ss_cold | 0.01087 | 0.06287 | % |
| core_damping | ff_hot | 0.05376 | 0.2559 | % |

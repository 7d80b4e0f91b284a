# Extracted core against the schematic

Made by runs/record.py on 2026-12-24 07:08 UTC from commit 1df62fc. Netlists: each bench once with every cell as its schematic and once with every cell extracted from its layout (capacitance only).

Command: `signoff sim signoff/hoats.toml idd stability psrr core_step startup --schematic -j 6 and signoff sim signoff/hoats.toml idd stability psrr core_step startup -j 6`

| Row | Where | Schematic | Extracted | Unit |
|---|---|---|---|---|
| supply_current | tt | 8.546 | 8.546 | uA |
| psrr_1mhz | tt | 62.74 | 54.95 | dB |
| psrr_1mhz | ss_cold | 62.62 | 56.33 | dB |
| psrr_1mhz | ff_hot | 61.43 | 52.14 | dB |
| startup | tt | 0.01361 | 0.02206 | % |
| startup | ss_cold | 0.03689 | 0.06224 | % |
| startup | ff_hot | 0.001559 | 0.002248 | % |
| buffer_phase_margin | tt | 80.57 | 80.6 | deg |
| buffer_phase_margin | ss_cold | 84.52 | 84.51 | deg |
| buffer_phase_margin | ff_hot | 76.44 | 76.47 | deg |
| core_damping | tt | 0.5163 | 1.533 | % |
| core_damping | ss_cold | 0.5101 | 1.777 | % |
| core_damping | ff_hot | 0.6226 | 1.387 | % |

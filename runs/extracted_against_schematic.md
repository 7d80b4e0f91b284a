# Extracted core against the schematic

Made by runs/record.py on 2026-12-24 04:15 UTC from commit d04e5fa. Netlists: each bench once with every cell as its schematic and once with the drawn core cells extracted from their layout (capacitance only).

Command: `signoff sim signoff/hoats.toml idd stability psrr core_step startup --schematic -j 7 and signoff sim signoff/hoats.toml idd stability psrr core_step startup -j 7`

| Row | Where | Schematic | Extracted | Unit |
|---|---|---|---|---|
| supply_current | tt | 8.543 | 8.543 | uA |
| psrr_1mhz | tt | 63.88 | 66.82 | dB |
| psrr_1mhz | ss_cold | 63.5 | 63.87 | dB |
| psrr_1mhz | ff_hot | 62.58 | 75.94 | dB |
| startup | tt | 0.01383 | 0.01389 | % |
| startup | ss_cold | 0.03199 | 0.03389 | % |
| startup | ff_hot | 0.003611 | 0.002593 | % |
| buffer_phase_margin | tt | 80.91 | 80.92 | deg |
| buffer_phase_margin | ss_cold | 84.87 | 84.88 | deg |
| buffer_phase_margin | ff_hot | 76.78 | 76.8 | deg |
| core_damping | tt | 0.4218 | 0.5082 | % |
| core_damping | ss_cold | 0.3347 | 0.567 | % |
| core_damping | ff_hot | 0.5614 | 0.4251 | % |

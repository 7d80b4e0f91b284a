# Macro size and inter-leaf wiring

Made by runs/record.py on 2026-12-24 17:57 UTC from commit 5bda038, from Magic's extraction with capacitance only.

Commands: `signoff extract signoff/hoats_core.toml hoats_extractor hoats_offset hoats_feedback hoats_startup hoats_buffer` and `signoff extract signoff/hoats_macro.toml hoats`

The macro hoats is 142.10 um by 108.25 um, 15382 um2. The leaves' own outlines add up to 12992 um2.

Each net's capacitance is the sum of every extracted capacitor on it. The wiring adds the macro's figure less the sum over the leaves, each extracted alone.

| Net | Leaves alone (fF) | Macro (fF) | Added by the wiring (fF) |
|---|---|---|---|
| vo | 112.7 | 143.2 | +30.5 |
| vs | 30.7 | 31.6 | +0.9 |
| v | 33.8 | 44.5 | +10.6 |
| vogen | 97.2 | 109.5 | +12.3 |
| pbias | 44.7 | 53.8 | +9.1 |

# Model temperature error over 300 mismatch samples, extracted

Made by runs/record.py on 2026-12-24 07:33 UTC from commit 1df62fc. Netlists: every cell of the channel extracted from its layout (capacitance only).

Command: `signoff sim signoff/hoats.toml model --corner tt --samples 300 -j 6 and signoff sim signoff/hoats.toml model --corner ff_hot --samples 300 -j 6`

Each sample runs the model bench once: the blocks are swept at eight temperatures from -40 to 125 C with that sample's mismatch, the model solves the loop, and the output is read as a temperature after the one-point trim at 27 C. The temperature error adds 3 sigma of the noise of the reading and of the trim reading.

| Corner | Samples | Mean error (C) | Sigma (C) | Worst error (C) | Over 5 C | Worst trim error without noise (C) | Worst model - transistors (mV) |
|---|---|---|---|---|---|---|---|
| tt | 300 of 300 | 0.360 | 0.050 | 0.597 | 0 | +0.315 | 0.0190 |
| ff_hot | 300 of 300 | 0.404 | 0.071 | 0.696 | 0 | +0.405 | 0.0190 |

Missing: none.

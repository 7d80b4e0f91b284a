# Accuracy over 300 mismatch samples, extracted

Made by runs/record.py on 2026-12-24 00:38 UTC from commit 1531e70. Netlists: the drawn core cells extracted from their layout (capacitance only), start-up and buffer as schematics.

Command: `signoff sim signoff/hoats.toml accuracy --corner tt --samples 300 -j 7 and signoff sim signoff/hoats.toml accuracy --corner ff_hot --samples 300 --at temp=125 -j 7`

| Point | Mean error (%) | Sigma error (%) | Worst error (%) | abs(mean) + 3 sigma (%) | Against 4% | Sigma vout (mV) | Sigma buffer offset (mV) |
|---|---|---|---|---|---|---|---|
| tt 27 C | +0.626 | 0.596 | 2.371 | 2.414 | met | 5.39 | 2.51 |
| ff_hot temp 125 C | +0.941 | 0.757 | 3.134 | 3.211 | met | 5.28 | 2.46 |

The error is (vout - reference) / reference with its sign, and the worst error is its largest magnitude. Sigma of vout and of the buffer offset are taken over the samples.

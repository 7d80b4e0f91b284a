# Accuracy over 300 mismatch samples, extracted

Made by runs/record.py on 2026-12-24 05:06 UTC from commit d04e5fa. Netlists: the drawn core cells extracted from their layout (capacitance only), start-up and buffer as schematics.

Command: `signoff sim signoff/hoats.toml accuracy --corner tt --samples 300 -j 7 and signoff sim signoff/hoats.toml accuracy --corner ff_hot --samples 300 --at temp=125 -j 7`

| Point | Mean error (%) | Sigma error (%) | Worst error (%) | abs(mean) + 3 sigma (%) | Against 4% | Sigma vout (mV) | Sigma buffer offset (mV) |
|---|---|---|---|---|---|---|---|
| tt 27 C | +0.599 | 0.563 | 1.966 | 2.289 | met | 5.16 | 2.11 |
| ff_hot temp 125 C | +0.874 | 0.719 | 2.625 | 3.030 | met | 5.06 | 2.10 |

The error is (vout - reference) / reference with its sign, and the worst error is its largest magnitude. Sigma of vout and of the buffer offset are taken over the samples.

# Accuracy over 300 mismatch samples, extracted

Made by runs/record.py on 2026-12-24 16:21 UTC from commit fab620a. Netlists: every cell of the channel extracted from its layout (capacitance only).

Command: `signoff sim signoff/hoats.toml accuracy --corner tt --samples 300 -j 3 and signoff sim signoff/hoats.toml accuracy --corner ff_hot --samples 300 --at temp=125 -j 3`

| Point | Mean error (%) | Sigma error (%) | Worst error (%) | abs(mean) + 3 sigma (%) | Against 4% | Sigma vout (mV) | Sigma buffer offset (mV) |
|---|---|---|---|---|---|---|---|
| tt 27 C | +0.620 | 0.541 | 2.265 | 2.244 | met | 5.06 | 1.74 |
| ff_hot temp 125 C | +0.913 | 0.689 | 2.962 | 2.981 | met | 4.95 | 1.70 |

The error is (vout - reference) / reference with its sign, and the worst error is its largest magnitude. Sigma of vout and of the buffer offset are taken over the samples.

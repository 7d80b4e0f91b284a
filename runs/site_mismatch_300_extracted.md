# Site accuracy through the mux over 300 mismatch samples, extracted

Made by runs/record_multi.py on 2026-12-24 17:57 UTC from commit 5bda038. Netlists: the five drawn leaves extracted from their layouts (capacitance only), the filter, level shifter and alive leaves as schematics.

Command: `signoff sim signoff/hoats_multi.toml site_accuracy --corner tt --samples 300 -j 5 and signoff sim signoff/hoats_multi.toml site_accuracy --corner ff_hot --samples 300 --at temp=125 -j 5`

Each sample reads the five cores through the mux, one selection at a time, each against the reference threshold at its own source voltage. The error is (vout - reference) / reference with its sign.

| Point | Worst core: mean abs error (%) | Sigma (%) | Worst sample (%) | mean + 3 sigma (%) | Against 4% |
|---|---|---|---|---|---|
| tt 27 C | 1.134 | 0.342 | 2.320 | 2.159 | met |
| ff_hot temp 125 C | 1.566 | 0.443 | 3.079 | 2.896 | met |

Each core's own error, mean and sigma over the samples (%):

| Point | site 0 | site 1 | site 2 | site 3 | hub |
|---|---|---|---|---|---|
| tt 27 C | +0.631 +/- 0.524 | +0.594 +/- 0.498 | +0.572 +/- 0.501 | +0.603 +/- 0.490 | +0.587 +/- 0.501 |
| ff_hot temp 125 C | +0.925 +/- 0.670 | +0.878 +/- 0.638 | +0.849 +/- 0.643 | +0.890 +/- 0.628 | +0.867 +/- 0.639 |

Spread between the cores of one sample, the highest vout less the lowest, which each core's own trim offset removes:

| Point | Mean (mV) | Sigma (mV) | Worst sample (mV) |
|---|---|---|---|
| tt 27 C | 10.00 | 3.78 | 23.51 |
| ff_hot temp 125 C | 9.82 | 3.72 | 23.06 |

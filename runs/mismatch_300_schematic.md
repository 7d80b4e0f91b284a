# Accuracy over 300 mismatch samples, schematic

Made by runs/record.py on 2026-12-24 00:20 UTC from commit c9eb9c1, netlist: schematic.

Command: `signoff sim signoff/hoats.toml accuracy --corner tt --samples 300 -j 5 and signoff sim signoff/hoats.toml accuracy --corner ff_hot --samples 300 --at temp=125 -j 5`

| Point | Mean error (%) | Sigma error (%) | Worst error (%) | abs(mean) + 3 sigma (%) | Against 4% | Sigma vout (mV) | Sigma buffer offset (mV) |
|---|---|---|---|---|---|---|---|
| tt 27 C | +0.591 | 0.550 | 2.485 | 2.240 | met | 5.05 | 2.32 |
| ff_hot temp 125 C | +0.892 | 0.699 | 3.257 | 2.989 | met | 4.94 | 2.27 |

The error is (vout - reference) / reference with its sign, and the worst error is its largest magnitude. Sigma of vout and of the buffer offset are taken over the samples.

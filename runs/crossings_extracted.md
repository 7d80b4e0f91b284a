# Crossing corners, extracted

Made by runs/record.py on 2026-12-24 00:28 UTC from commit 1531e70. Netlists: the drawn core cells extracted from their layout (capacitance only), start-up and buffer as schematics.

Command: `signoff sim runs/crossings.toml accuracy line startup startup_slow stability core_step -j 7`

| Corner | extraction | line_regulation | startup | startup_settle_time | startup_slow | startup_slow_settle_time | buffer_phase_margin | core_damping |
|---|---|---|---|---|---|---|---|---|
| limit | max 4 | max 3 | max 1 | max 20 | max 1 | max 20 | min 55 | max 5 |
| ss_cold_high | 0.4101 | 0.2583 | 4.247e-05 | 7.339 | 0.01358 | -242.6 | 84.9 | 0.02644 |
| ff_hot_low | 0.9614 | 0.1775 | 4.922e-05 | 6.209 | 0.0003831 | -330.6 | 70.61 | 0.342 |
| ss_hot_low | 0.8801 | 0.179 | 4.655e-05 | 8.737 | 1.527e-05 | -276.9 | 76.36 | 0.614 |
| ff_cold_high | 0.4314 | 0.2552 | 2.112e-05 | 7.652 | 0.02171 | -265 | 78.7 | 0.05452 |
| ss_cold_low_passives | 0.4368 | 0.2588 | 4.66e-05 | 9.607 | 0.0005367 | -296.4 | 75.4 | 0.09847 |
| ff_hot_high_passives | 0.913 | 0.1775 | 3.657e-05 | 6.103 | 0.01584 | -252.1 | 80.03 | 0.4693 |
| sf_cold_low | 0.4854 | 0.2654 | 2.449e-05 | 13.51 | 0.0002468 | -329.6 | 81.47 | 0.04724 |
| fs_hot_high | 0.7664 | 0.1688 | 7.325e-05 | 5.615 | 0.03239 | -237.1 | 73.96 | 0.595 |

Missed: none. signoff sim exited with 0.

# Crossing corners, extracted

Made by runs/record.py on 2026-12-25 02:38 UTC from commit 9f55212. Netlists: every cell of the channel extracted from its layout (capacitance only).

Command: `signoff sim runs/crossings.toml accuracy line startup startup_slow stability core_step off_current wake_up pulse_100ns pulse_2us model -j 2`

| Corner | extraction | line_regulation | startup | startup_settle_time | startup_slow | startup_slow_settle_time | buffer_phase_margin | core_damping | off_current | wake_up | wake_up_settle_time | pulse_100ns | pulse_2us | reading_noise |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| limit | max 4 | max 3 | max 1 | max 20 | max 1 | max 20 | min 55 | max 5 | max 100 | max 1 | max 20 | max 1 | max 1 | max 150 |
| ss_cold_high | 0.397 | 0.2251 | 0.0754 | 14.37 | 0.01842 | -238.1 | 84.86 | 1.422 | 0.584 | 0.2055 | 16.68 | 0.0123 | 0.1052 | 126.1 |
| ff_hot_low | 0.9213 | 0.125 | 0.002856 | 8.298 | 0.0001007 | -259.4 | 76.1 | 1.555 | 1.143 | 0.02533 | 13.05 | 0.0007716 | 0.003431 | 136.1 |
| ss_hot_low | 0.8459 | 0.1459 | 0.2403 | 13.99 | 6.866e-05 | -191.3 | 79.5 | 2.263 | 0.8422 | 0.1794 | 17.69 | 0.03714 | 0.2878 | 126.5 |
| ff_cold_high | 0.4178 | 0.2222 | 0.001267 | 9.87 | 0.02025 | -263.2 | 80.73 | 0.8793 | 0.6601 | 0.00688 | 12.38 | 0.0004855 | 0.003896 | 135.7 |
| ss_cold_low_passives | 0.4208 | 0.2251 | 0.001541 | 10.43 | 6.162e-06 | -295.9 | 78.76 | 1.232 | 0.5427 | 0.01233 | 13.39 | 0.0001912 | 0.005949 | 138.2 |
| ff_hot_high_passives | 0.8779 | 0.1509 | 0.178 | 13.98 | 0.0152 | -198.1 | 82.27 | 1.906 | 1.197 | 0.2195 | 17.43 | 0.0433 | 0.1302 | 124.4 |
| sf_cold_low | 0.4687 | 0.2299 | 0.01013 | 11.13 | 2.45e-05 | -326.7 | 82.67 | 1.438 | 0.6447 | 0.04461 | 14.26 | 0.002903 | 0.02537 | 130.3 |
| fs_hot_high | 0.7341 | 0.1437 | 0.004471 | 12.79 | 0.0129 | -191 | 78.16 | 1.798 | 0.8129 | 0.06657 | 16.33 | 0.01168 | 0.02857 | 130.7 |

Missed: none. signoff sim exited with 0.

# Crossing corners, extracted

Made by runs/record.py on 2026-12-24 04:15 UTC from commit d04e5fa. Netlists: the drawn core cells extracted from their layout (capacitance only), start-up and buffer as schematics.

Command: `signoff sim runs/crossings.toml accuracy line startup startup_slow stability core_step off_current wake_up pulse_100ns pulse_2us model -j 7`

| Corner | extraction | line_regulation | startup | startup_settle_time | startup_slow | startup_slow_settle_time | buffer_phase_margin | core_damping | off_current | wake_up | wake_up_settle_time | pulse_100ns | pulse_2us | reading_noise |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| limit | max 4 | max 3 | max 1 | max 20 | max 1 | max 20 | min 55 | max 5 | max 100 | max 1 | max 20 | max 1 | max 1 | max 150 |
| ss_cold_high | 0.3892 | 0.2539 | 0.03727 | 12.97 | 0.02165 | -238.6 | 85.43 | 0.4471 | 0.5101 | 0.1274 | 15.93 | 0.008083 | 0.07493 | 127.2 |
| ff_hot_low | 0.8901 | 0.1397 | 0.003283 | 7.425 | 8.304e-05 | -277.4 | 76.5 | 0.5003 | 1.464 | 0.00463 | 12.61 | 0.001198 | 0.006468 | 137.7 |
| ss_hot_low | 0.8224 | 0.162 | 0.2292 | 13.02 | 4.585e-05 | -221.2 | 79.93 | 0.746 | 1.236 | 0.3159 | 17.29 | 0.03422 | 0.2223 | 127.7 |
| ff_cold_high | 0.4081 | 0.2501 | 0.0004854 | 8.65 | 0.02382 | -262.9 | 81.24 | 0.2826 | 0.5095 | 0.004061 | 11.79 | 0.0003315 | 0.002948 | 137.2 |
| ss_cold_low_passives | 0.4164 | 0.2539 | 0.0007534 | 9.431 | 8.204e-06 | -296.1 | 79.18 | 0.456 | 0.4563 | 0.007478 | 12.79 | 0.0002024 | 0.004881 | 139.7 |
| ff_hot_high_passives | 0.8397 | 0.1653 | 0.1662 | 13.67 | 0.01884 | -207.2 | 82.82 | 0.5888 | 1.543 | 0.2551 | 16.74 | 0.03867 | 0.1477 | 125.6 |
| sf_cold_low | 0.4622 | 0.2602 | 0.005426 | 10.12 | 4.899e-05 | -327 | 83.15 | 0.499 | 0.4472 | 0.02626 | 13.58 | 0.002107 | 0.01727 | 131.6 |
| fs_hot_high | 0.7058 | 0.1572 | 0.03945 | 11.59 | 0.01586 | -187.9 | 78.63 | 0.5395 | 1.242 | 0.05213 | 15.63 | 0.01014 | 0.03393 | 132 |

Missed: none. signoff sim exited with 0.

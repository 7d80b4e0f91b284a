# Crossing corners, extracted

Made by runs/record.py on 2026-12-24 15:52 UTC from commit fab620a. Netlists: every cell of the channel extracted from its layout (capacitance only).

Command: `signoff sim runs/crossings.toml accuracy line startup startup_slow stability core_step off_current wake_up pulse_100ns pulse_2us model -j 3`

| Corner | extraction | line_regulation | startup | startup_settle_time | startup_slow | startup_slow_settle_time | buffer_phase_margin | core_damping | off_current | wake_up | wake_up_settle_time | pulse_100ns | pulse_2us | reading_noise |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| limit | max 4 | max 3 | max 1 | max 20 | max 1 | max 20 | min 55 | max 5 | max 100 | max 1 | max 20 | max 1 | max 1 | max 150 |
| ss_cold_high | 0.3879 | 0.2547 | 0.07218 | 14.24 | 0.02029 | -238.1 | 85.06 | 1.474 | 0.5118 | 0.2173 | 16.81 | 0.01239 | 0.1223 | 125.6 |
| ff_hot_low | 0.905 | 0.1428 | 0.002413 | 8.32 | 5.064e-05 | -263.7 | 76.19 | 1.529 | 1.472 | 0.02269 | 13.11 | 0.0005581 | 0.001133 | 135.5 |
| ss_hot_low | 0.8317 | 0.1646 | 0.2375 | 14.1 | 9.169e-05 | -158.3 | 79.6 | 2.318 | 1.244 | 0.2133 | 17.75 | 0.03522 | 0.2679 | 126 |
| ff_cold_high | 0.408 | 0.251 | 0.001196 | 9.749 | 0.02124 | -262.7 | 80.91 | 0.8725 | 0.5132 | 0.007506 | 12.5 | 0.000592 | 0.005245 | 135.1 |
| ss_cold_low_passives | 0.415 | 0.2547 | 0.001473 | 10.37 | 1.125e-05 | -295.9 | 78.85 | 1.223 | 0.461 | 0.01372 | 13.51 | 0.0001799 | 0.008389 | 137.5 |
| ff_hot_high_passives | 0.8553 | 0.1687 | 0.1837 | 14.02 | 0.01582 | -200.5 | 82.45 | 1.926 | 1.551 | 0.2237 | 17.33 | 0.04071 | 0.116 | 124 |
| sf_cold_low | 0.4624 | 0.2613 | 0.01003 | 11.1 | 4.583e-05 | -322 | 82.78 | 1.459 | 0.4505 | 0.04634 | 14.34 | 0.002842 | 0.02881 | 129.8 |
| fs_hot_high | 0.7125 | 0.1594 | 0.01101 | 12.52 | 0.01307 | -176 | 78.31 | 1.771 | 1.251 | 0.04547 | 16.35 | 0.01029 | 0.02291 | 130.1 |

Missed: none. signoff sim exited with 0.

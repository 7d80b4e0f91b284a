# Crossing corners, schematic

Made by runs/record.py on 2026-12-24 00:22 UTC from commit c9eb9c1, netlist: schematic.

Command: `signoff sim runs/crossings.toml accuracy line startup startup_slow stability core_step -j 6`

| Corner | extraction | line_regulation | startup | startup_settle_time | startup_slow | startup_slow_settle_time | buffer_phase_margin | core_damping |
|---|---|---|---|---|---|---|---|---|
| limit | max 4 | max 3 | max 1 | max 20 | max 1 | max 20 | min 55 | max 5 |
| ss_cold_high | 0.4059 | 0.2569 | 3.372e-05 | 6.73 | 0.02377 | -242 | 84.86 | 0.03199 |
| ff_hot_low | 0.9542 | 0.1761 | 3.474e-05 | 4.876 | 0.0004263 | -340.2 | 70.61 | 0.135 |
| ss_hot_low | 0.874 | 0.1777 | 5.668e-05 | 8.855 | 0.0002653 | -283.3 | 76.33 | 0.6356 |
| ff_cold_high | 0.4267 | 0.2532 | 3.629e-05 | 6.708 | 0.02601 | -264.6 | 78.69 | 0.02445 |
| ss_cold_low_passives | 0.4328 | 0.2569 | 3.464e-05 | 8.389 | 2.249e-05 | -297.5 | 75.39 | 0.1004 |
| ff_hot_high_passives | 0.9056 | 0.1761 | 1.64e-05 | 5.946 | 0.02854 | -254.7 | 80 | 0.3818 |
| sf_cold_low | 0.481 | 0.2634 | 2.449e-05 | 11.32 | 7.398e-05 | -329.2 | 81.44 | 0.05851 |
| fs_hot_high | 0.7601 | 0.1675 | 2.93e-05 | 5.656 | 0.02056 | -241.8 | 73.95 | 0.4197 |

Missed: none. signoff sim exited with 0.

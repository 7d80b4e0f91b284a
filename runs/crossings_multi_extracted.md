# Multi-site crossing corners, extracted

Made by runs/record_multi.py on 2026-12-24 18:57 UTC from commit a9dd4f2. Netlists: the five drawn leaves extracted from their layouts (capacitance only), the filter, level shifter and alive leaves as schematics.

Command: `signoff sim runs/crossings_multi.toml site_accuracy mux_step multi_startup multi_startup_slow power_up route_coupling -j 5`

vccd sits at 1.62 V where vdd is 2.97 V and at 1.98 V where vdd is 3.63 V.

| Corner | site_extraction | mux_settle | startup | startup_settle_time | startup_slow | alive_delay | alive_false | power_up_overlap | route_coupling |
|---|---|---|---|---|---|---|---|---|---|
| limit | max 4 | max 10 | max 1 | max 20 | max 1 | max 20 | max 0 | max 0 | max 0.1 |
| ss_cold_high | 0.3905 | 8.498 | 0.2914 | 16.29 | 0.02636 | 9.475 | 0 | 0 | 0.0119 |
| ff_hot_low | 0.9072 | 7.037 | 0.09169 | 13.09 | 9.231e-05 | 6.071 | 0 | 0 | 0.0117 |
| ss_hot_low | 0.8328 | 6.641 | 0.9682 | 19.87 | 5.685e-05 | 8.753 | 0 | 0 | 0.0078 |
| ff_cold_high | 0.4111 | 6.493 | 0.03141 | 11.81 | 0.02701 | 6.675 | 0 | 0 | 0.0191 |
| ss_cold_low_passives | 0.4174 | 7.363 | 0.06562 | 13.12 | 8.419e-05 | 8.504 | 0 | 0 | 0.011 |
| ff_hot_high_passives | 0.8575 | 6.6 | 0.4433 | 17.09 | 0.02693 | 5.829 | 0 | 0 | 0.014 |
| sf_cold_low | 0.4651 | 6.935 | 0.1888 | 15.07 | 0.0001551 | 8.349 | 0 | 0 | 0.0076 |
| fs_hot_high | 0.7145 | 5.301 | 0.1955 | 14.88 | 0.02246 | 7.069 | 0 | 0 | 0.0115 |

Missed: none. signoff sim exited with 0.

# Multi-site crossing corners, extracted

Made by runs/record_multi.py on 2026-12-25 03:08 UTC from commit 98d4989. Netlists: the five drawn leaves extracted from their layouts (capacitance only), the filter, level shifter and alive leaves as schematics.

Command: `signoff sim runs/crossings_multi.toml site_accuracy mux_step multi_startup multi_startup_slow power_up route_coupling -j 6`

vccd sits at 1.62 V where vdd is 2.97 V and at 1.98 V where vdd is 3.63 V.

| Corner | site_extraction | mux_settle | startup | startup_settle_time | startup_slow | alive_delay | alive_false | power_up_overlap | route_coupling |
|---|---|---|---|---|---|---|---|---|---|
| limit | max 4 | max 10 | max 1 | max 20 | max 1 | max 20 | max 0 | max 0 | max 0.1 |
| ss_cold_high | 0.3995 | 8.629 | 0.3114 | 16.51 | 0.02533 | 10.01 | 0 | 0 | 0.0093 |
| ff_hot_low | 0.9234 | 7.137 | 0.09106 | 13.03 | 0.0004383 | 6.574 | 0 | 0 | 0.0113 |
| ss_hot_low | 0.8472 | 6.672 | 0.9433 | 19.76 | 0.0002258 | 9.96 | 0 | 0 | 0.0082 |
| ff_cold_high | 0.4209 | 6.576 | 0.03292 | 11.94 | 0.02487 | 6.949 | 0 | 0 | 0.0193 |
| ss_cold_low_passives | 0.4233 | 7.429 | 0.07377 | 13.4 | 0.0001646 | 11.81 | 0 | 0 | 0.011 |
| ff_hot_high_passives | 0.8801 | 6.646 | 0.4415 | 17.09 | 0.02528 | 5.986 | 0 | 0 | 0.014 |
| sf_cold_low | 0.4714 | 7.021 | 0.2092 | 15.36 | 0.0001498 | 9.096 | 0 | 0 | 0.0083 |
| fs_hot_high | 0.7357 | 5.336 | 0.1966 | 14.9 | 0.02883 | 7.195 | 0 | 0 | 0.0115 |

Missed: none. signoff sim exited with 0.

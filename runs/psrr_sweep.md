# Supply rejection against frequency

Made by runs/record.py on 2026-12-24 18:04 UTC from commit 5bda038. Netlists: every cell of the channel extracted from its layout (capacitance only).

Command: `signoff sim signoff/hoats.toml psrr_sweep -j 5`

Command: `signoff sim signoff/hoats_multi.toml multi_psrr_sweep -j 5`

Ripple of 1 V ac on vdd through 10 Ohm, with en and the ADC switch's gate tied to the rail through 1 kOhm and the switch closed into 2 pF (benches/psrr_sweep.sp and benches/multi/psrr_sweep.sp). The multi-site run has vccd clean, site 0 selected and the interface leaves (level shifters, alive) as schematics. Rejection is -20 log10 |vout / vdd|.

| Version | Corner | 10 Hz (dB) | Lowest (dB) | at (kHz) | 1 MHz (dB) | 100 MHz (dB) |
|---|---|---|---|---|---|---|
| Single channel | tt | 69.1 | 40.7 | 200 | 53.2 | 46.9 |
| Single channel | ss_cold | 67.4 | 41.6 | 200 | 54.7 | 46.8 |
| Single channel | ff_hot | 72.5 | 39.6 | 200 | 50.6 | 46.0 |
| Through the mux, site 0 | tt | 69.0 | 41.2 | 200 | 52.8 | 47.2 |
| Through the mux, site 0 | ss_cold | 67.4 | 42.0 | 200 | 54.3 | 47.0 |
| Through the mux, site 0 | ff_hot | 72.3 | 40.0 | 200 | 50.1 | 46.3 |

doc/psrr.png is drawn by the same run.

# Supply rejection against frequency

Made by runs/record.py on 2026-12-25 00:59 UTC from commit 0fe5608. Netlists: every cell of the channel extracted from its layout (capacitance only).

Command: `signoff sim signoff/hoats.toml psrr_sweep -j 3`

Command: `signoff sim signoff/hoats_multi.toml multi_psrr_sweep -j 3`

Ripple of 1 V ac on vdd through 10 Ohm, with en and the ADC switch's gate tied to the rail through 1 kOhm and the switch closed into 2 pF (benches/psrr_sweep.sp and benches/multi/psrr_sweep.sp). The multi-site run has vccd clean, site 0 selected and the interface leaves (level shifters, alive) as schematics. Rejection is -20 log10 |vout / vdd|.

| Version | Corner | 10 Hz (dB) | Lowest, 10 Hz to 10 MHz (dB) | at (kHz) | 1 MHz (dB) | 100 MHz (dB) |
|---|---|---|---|---|---|---|
| Single channel | tt | 70.1 | 45.7 | 200 | 51.6 | 46.9 |
| Single channel | ss_cold | 68.6 | 45.6 | 7079 | 52.2 | 46.8 |
| Single channel | ff_hot | 73.5 | 44.6 | 200 | 49.9 | 46.0 |
| Through the mux, site 0 | tt | 70.0 | 44.2 | 251 | 51.9 | 47.3 |
| Through the mux, site 0 | ss_cold | 68.6 | 44.2 | 6310 | 52.6 | 47.2 |
| Through the mux, site 0 | ff_hot | 73.3 | 43.3 | 224 | 49.9 | 46.4 |

doc/psrr.png is drawn by the same run.

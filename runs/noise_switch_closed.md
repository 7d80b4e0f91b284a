# Output noise with the ADC switch closed

Made by runs/record.py on 2026-12-24 07:09 UTC from commit 1df62fc. Netlists: every cell of the channel extracted from its layout (capacitance only).

Command: `signoff sim signoff/hoats.toml noise_switch -j 6`

Integrated rms noise from 1 Hz to 1 GHz at 10 points per decade (onoise_total of benches/noise_switch.sp). The channel drives the 2 pF hold capacitor of benches/adc_input.spice through the closed switch, and a second channel in the same deck drives the same cap_mim_m3_1 directly on vout.

| Corner | Supply (V) | Temp (C) | Through switch, vout (uV) | Through switch, hold (uV) | Direct on vout (uV) |
|---|---|---|---|---|---|
| tt | 3.3 | 27 | 103.8 | 103.6 | 103.5 |
| ss_cold | 2.97 | -40 | 88.9 | 89.6 | 88.4 |
| ff_hot | 3.63 | 125 | 124.8 | 124.9 | 124.5 |

The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, so the switch's own share of the figures through it is too low to trust. The model's noise estimate therefore takes the direct figure.

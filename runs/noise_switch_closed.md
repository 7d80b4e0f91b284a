# Output noise with the ADC switch closed

Made by runs/record.py on 2026-12-24 04:15 UTC from commit d04e5fa. Netlists: the drawn core cells extracted from their layout (capacitance only), start-up and buffer as schematics.

Command: `signoff sim signoff/hoats.toml noise_switch -j 7`

Integrated rms noise from 1 Hz to 1 GHz at 10 points per decade (onoise_total of benches/noise_switch.sp). The channel drives the 2 pF hold capacitor of benches/adc_input.spice through the closed switch, and a second channel in the same deck drives the same cap_mim_m3_1 directly on vout.

| Corner | Supply (V) | Temp (C) | Through switch, vout (uV) | Through switch, hold (uV) | Direct on vout (uV) |
|---|---|---|---|---|---|
| tt | 3.3 | 27 | 105.7 | 105.5 | 105.4 |
| ss_cold | 2.97 | -40 | 90.7 | 91.2 | 90.1 |
| ff_hot | 3.63 | 125 | 127.2 | 127.2 | 126.8 |

The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, so the switch's own share of the figures through it is too low to trust. The model's noise estimate therefore takes the direct figure.

# Noise of one reading by term

Made by runs/record.py on 2026-12-24 07:20 UTC from commit 797ceeb. Netlists: every cell of the channel extracted from its layout (capacitance only).

Command: `signoff sim signoff/hoats.toml model --samples 0 -j 2`

The model bench's .noise run of the whole channel, 1 Hz to 1 GHz at vout with the 2 pF hold capacitor directly on vout (hoats/model_bench.py). The terms are taken at the corner's own temperature and add in quadrature: the thermal noise of the core and start-up devices, of the buffer's devices, of the input filter's resistor, the flicker noise of every device, and the kT/C of the 2 pF. The worst reading is the largest total over -40 to 125 C at the corner's process and supply, kT/C included. The trim noise is the mean of 16 readings 10 us apart at 27 C.

| Corner | Supply (V) | Temp (C) | Core (uV) | Buffer (uV) | Filter (uV) | Flicker (uV) | Hold kT/C (uV) | Sum (uV) | Worst reading, -40 to 125 C (uV) | Trim mean (uV) | Noise, 3 sigma (C) | Temp error (C) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.3 | 27 | 69.2 | 56.6 | 14.6 | 50.2 | 45.5 | 113.1 | 130.0 | 45.1 | 0.284 | 0.297 |
| ss_cold | 2.97 | -40 | 56.2 | 48.9 | 12.8 | 45.9 | 40.1 | 97.1 | 126.0 | 45.3 | 0.277 | 0.363 |
| ff_hot | 3.63 | 125 | 87.0 | 68.4 | 16.9 | 54.4 | 52.4 | 135.1 | 135.1 | 45.2 | 0.294 | 0.396 |

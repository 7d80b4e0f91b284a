# Noise of one reading by term

Made by runs/record.py on 2026-12-24 03:37 UTC from commit 8f320af. Netlists: the drawn core cells extracted from their layout (capacitance only), start-up and buffer as schematics.

Command: `signoff sim signoff/hoats.toml model --samples 0 -j 3`

The model bench's .noise run of the whole channel, 1 Hz to 1 GHz at vout with the 2 pF hold capacitor directly on vout (hoats/model_bench.py). The terms are taken at the corner's own temperature and add in quadrature: the thermal noise of the core and start-up devices, of the buffer's devices, of the input filter's resistor, the flicker noise of every device, and the kT/C of the 2 pF. The worst reading is the largest total over -40 to 125 C at the corner's process and supply, kT/C included. The trim noise is the mean of 16 readings 10 us apart at 27 C.

| Corner | Supply (V) | Temp (C) | Core (uV) | Buffer (uV) | Filter (uV) | Flicker (uV) | Hold kT/C (uV) | Sum (uV) | Worst reading, -40 to 125 C (uV) | Trim mean (uV) | Noise, 3 sigma (C) | Temp error (C) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.3 | 27 | 199.3 | 140.6 | 0.0 | 64.1 | 45.5 | 256.3 | 293.4 | 73.7 | 0.626 | 0.641 |
| ss_cold | 2.97 | -40 | 165.4 | 121.5 | 0.0 | 59.0 | 40.1 | 217.3 | 279.7 | 71.5 | 0.598 | 0.675 |
| ff_hot | 3.63 | 125 | 244.9 | 166.6 | 0.0 | 69.4 | 52.4 | 308.7 | 308.7 | 76.3 | 0.658 | 0.748 |

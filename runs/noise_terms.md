# Noise of one reading by term

Made by runs/record.py on 2026-12-24 04:15 UTC from commit d04e5fa. Netlists: the drawn core cells extracted from their layout (capacitance only), start-up and buffer as schematics.

Command: `signoff sim signoff/hoats.toml model --samples 0 -j 7`

The model bench's .noise run of the whole channel, 1 Hz to 1 GHz at vout with the 2 pF hold capacitor directly on vout (hoats/model_bench.py). The terms are taken at the corner's own temperature and add in quadrature: the thermal noise of the core and start-up devices, of the buffer's devices, of the input filter's resistor, the flicker noise of every device, and the kT/C of the 2 pF. The worst reading is the largest total over -40 to 125 C at the corner's process and supply, kT/C included. The trim noise is the mean of 16 readings 10 us apart at 27 C.

| Corner | Supply (V) | Temp (C) | Core (uV) | Buffer (uV) | Filter (uV) | Flicker (uV) | Hold kT/C (uV) | Sum (uV) | Worst reading, -40 to 125 C (uV) | Trim mean (uV) | Noise, 3 sigma (C) | Temp error (C) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.3 | 27 | 69.6 | 59.3 | 14.7 | 50.4 | 45.5 | 114.8 | 131.9 | 45.5 | 0.288 | 0.302 |
| ss_cold | 2.97 | -40 | 56.5 | 51.3 | 12.8 | 46.2 | 40.1 | 98.6 | 127.7 | 45.6 | 0.280 | 0.373 |
| ff_hot | 3.63 | 125 | 87.6 | 71.6 | 17.0 | 54.6 | 52.4 | 137.2 | 137.2 | 45.6 | 0.299 | 0.406 |

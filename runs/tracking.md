# ADC tracking time

Made by runs/record.py on 2026-12-24 04:15 UTC from commit d04e5fa. Netlists: the drawn core cells extracted from their layout (capacitance only), start-up and buffer as schematics.

Command: `signoff sim signoff/hoats.toml tracking -j 7`

The channel settles with the ADC switch open and the hold capacitor at 0 V or at vdd (benches/tracking.sp). The clock then closes the switch through 1 kOhm with a 5 ns edge. The tracking time runs from the start of that edge until the hold node stays within 0.1 mV of vout's operating point with the switch closed. The end offset is the larger distance of the two hold nodes from that value 50 us after the edge.

| Corner | Supply (V) | Temp (C) | From 0 V (us) | From vdd (us) | End offset (uV) |
|---|---|---|---|---|---|
| tt | 3.3 | 27 | 5.995 | 4.775 | 0.26 |
| ss_cold | 2.97 | -40 | 7.902 | 5.318 | 0.14 |
| ff_hot | 3.63 | 125 | 4.707 | 4.320 | 0.34 |

The switch must stay closed for at least 7.90 us at every corner.

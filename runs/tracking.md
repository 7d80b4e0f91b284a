# ADC tracking time

Made by runs/record.py on 2026-12-24 07:08 UTC from commit 1df62fc. Netlists: every cell of the channel extracted from its layout (capacitance only).

Command: `signoff sim signoff/hoats.toml tracking -j 6`

The channel settles with the ADC switch open and the hold capacitor at 0 V or at vdd (benches/tracking.sp). The clock then closes the switch through 1 kOhm with a 5 ns edge. The tracking time runs from the start of that edge until the hold node stays within 0.1 mV of vout's operating point with the switch closed. The end offset is the larger distance of the two hold nodes from that value 50 us after the edge.

| Corner | Supply (V) | Temp (C) | From 0 V (us) | From vdd (us) | End offset (uV) |
|---|---|---|---|---|---|
| tt | 3.3 | 27 | 6.136 | 4.965 | 0.21 |
| ss_cold | 2.97 | -40 | 8.063 | 5.512 | 0.03 |
| ff_hot | 3.63 | 125 | 4.897 | 4.516 | 0.29 |

The switch must stay closed for at least 8.06 us at every corner.

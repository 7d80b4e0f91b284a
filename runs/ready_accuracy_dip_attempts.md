# Accuracy while ready is high over dips of vdd, attempts

The row is ready_accuracy_dip of hoats_multi.toml: vout within 0.5 mV of the selected core's settled filtered output plus the buffer's offset whenever ready is high, over the whole sequenced trace with its dips of vdd. ready can only fall after alive does, so the row asks that vout stays in its band from the moment vdd leaves its level until alive has fallen and the sequencer has taken ready low (at most one clock period, 100 ns at 10 MHz).

Each dip in the sequenced bench falls at the slew of the 10 us supply ramp, 0.33 V/us at tt. The supply-good alive must stay high at 2.97 V, the ss_cold corner's own supply, so at ff_hot vdd falls at least 0.66 V before any trip that the brown-out rows allow.

## Attempt 1: alive on the release and a threshold voltage of vdd

hoats_alive as first built fell only once the hub's core released or vdd fell below a threshold voltage. ready stayed high for 7.5 to 8.7 us after vdd left its level, and the row read 164.04 mV at ff_hot (CI run of commit 6471fac, results table of that run, schematic of the interface leaves).

## Attempt 2: supply-good alive with its trip near 2.7 V

hoats_alive compares a divided vdd with vs of the hub's own core, with the release in series and a stretch of at least 200 ns (doc/design_notes.rst, "The supply-good alive"). The trip on a slow fall is 2.48 to 2.84 V over the corners, temperatures and samples. The row read 1.9 to 5.3 mV at the three corners (`signoff sim signoff/hoats_multi.toml sequenced` at each corner on commit 551eb06, the sequenced bench then with one dip of 20 us). ready fell 1.2 to 3.8 us after vdd left its level.

## Attempt 3: the same alive with the offset generator's cascode Q12

Q12 raises the extracted band rejection by 4 to 5 dB (runs/psrr_band_attempts.md), and the sequencer waits its recovery count after alive returns. With the five dips to 0.5 V and the partial dip to 2.3 V:

| Corner | ready_accuracy_dip | ready_accuracy, supplies steady |
|---|---|---|
| tt | 2.565 mV | 0.149 mV |
| ss_cold | 1.184 mV | 0.282 mV |
| ff_hot | 3.373 mV | 0.156 mV |

`signoff sim signoff/hoats_multi.toml sequenced` at each corner on the tree of commit b174f2c, drawn leaves extracted and interface leaves as schematics. All 18 ready windows were seen, the partial dip included.

At ff_hot vout has moved 0.81 mV when vdd has fallen by 0.2 V, 0.55 us into the fall, and 2.6 mV by 2.85 V. ready falls when vdd reaches about 2.3 V on this fall, below the 2.54 V of the slow brown-out fall, because the comparator needs time to swing. Every error is taken before alive falls.

## Why it stays out of reach

vout leaves its band about 0.12 V into a fall at this slew, well inside the supply range. Two routes remain and neither is built:

- rejection of about 68 dB from DC to a few hundred kHz, which is the sag_response row, out of reach after three attempts in runs/psrr_band_attempts.md.
- a trip on the slew of vdd rather than its level, which must act within about 0.3 us of the start of a 0.33 V/us fall and sense a move near 0.1 V, so that ordinary ripple on vdd would also trip it.

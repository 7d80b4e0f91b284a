# HOATS

HOATS is a hot-spot temperature sensor for SKY130 transceivers. One channel sits beside each PA and synthesizer. A self-biased extractor of four unit nfet_g5v0d10v5 devices settles at the local zero-bias threshold VT0, and a unity-gain buffer delivers it to the housekeeping ADC. Temperature follows from the threshold slope of about -1.3 mV/K. Process spread moves the output by an offset, so the ADC needs only a one-point trim at 27 C. The channel runs from the 3.3 V rail (2.97 to 3.63 V) over -40 to 125 C and draws 8.5 uA at typical (results below).

## Design

Q1 and Q2 are equal and carry one current, so vs = V/2. Q3 sits on Q4, which is four units wide with its gate at vs, so square law gives vo = 2 vs - VGS3 = VT0. Q1 and Q3 have their bodies at their sources (isolated p-wells on deep n-well in layout). The offset generator (Q5 to Q8, a = 2, b = 12) returns vogen = vo + n UT ln(ab) in weak inversion. Q9, five units with its gate at vogen, draws the current that the pfet mirror Q10/Q11 returns to node v. The loop settles where vs = vogen, so Q2 and Q4 run at an overdrive of about 10 UT.

The all-off state is a second equilibrium. A static start-up pulls pbias low while v is low and releases once vogen conducts. Two 1 pF MIM capacitors on vogen and vo damp the core loop. The buffer is a two-stage Miller amplifier with a pfet input pair in a well tied to its common source, biased from pbias, with a kit MIM Cc and a res_high_po nulling resistor. It drives the ADC's transmission gate and 2 pF sampling capacitor.

```
 vdd ─┬─────────────────┬──────────────────────┬─────────────────────┐
      │           hoats_feedback           hoats_startup         hoats_buffer
      │       Q10 ─ pbias ─ Q11 ──► v ◄── pull pbias low          │  (pbias)
      │        ▲                    │      while v is low          │
      │        Q9 ◄── vogen ────────┼─────► release on vogen      │
      │                 ▲     hoats_extractor                      │
      │           hoats_offset ◄── vo ── Q1..Q4 ── vs              │
      │                        vo ───────────────────────► inp    out ──► vout ── switch ── 2 pF (ADC)
 vss ─┴────────────────────────────────────────────────────────────┘
```

| Cell | Source | Ports | Contents |
|---|---|---|---|
| hoats_extractor | xschem/hoats_extractor.sch | vdd v vs vo vss | Q1, Q2, Q3 one unit each, Q4 four units (1.5 um by 12 um) |
| hoats_offset | xschem/hoats_offset.sch | vdd vo vogen vss | Q5 twelve units, Q6/Q7 pfet mirror of ratio 2, Q8 diode, damping capacitors |
| hoats_feedback | xschem/hoats_feedback.sch | vdd vogen v pbias vss | Q9 five units, Q10/Q11 pfet mirror (4 um by 8 um) |
| hoats_startup | xschem/hoats_startup.sch | vdd v vogen pbias vss | detector on v, release on vogen, pull-down on pbias |
| hoats_buffer | xschem/hoats_buffer.sch | vdd pbias inp inn out vss | two-stage Miller amplifier, 1.3 pF Cc, 62 kOhm zero resistor |
| hoats_core | spice/hoats_core.spice | vdd v vs vo vogen pbias vss | extractor, offset generator and feedback, the cell to be drawn |
| hoats | spice/hoats.spice | vdd vout vss | core, start-up and buffer with inn tied to out |
| adc_input (bench) | benches/adc_input.spice | vin clk clkb vdd vss | transmission gate and 2 pF cap_mim_m3_1 |

hoats_core and hoats_startup carry vogen as a port, because the start-up releases on vogen (doc/design_notes.rst). The fixture has a vdd port for its pfet's well.

## Results

<!-- begin: written by doc/results_table.py from a signoff run; do not edit by hand -->

These figures come from `signoff run signoff/hoats.toml` as run by .ci/run in a fresh clone of commit 0d56901, finished 2026-12-23 22:51 UTC on this machine, with the verdict SIGNOFF OPEN. Every figure is from the schematic netlists. None comes from an extracted layout or from the model, which are not built yet.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| extraction_tt | at most 4 | 0.5998 | % | tt | met on the schematic |
| extraction | at most 4 | 0.9056 | % | ff_hot temp=125 | met on the schematic |
| extraction_mismatch | at most 4 | 1.6012 | % | tt sample 5 | met on the schematic |
| extraction_2pct | at most 2 | 0.9056 | % | ff_hot temp=125 | met on the schematic (stretch) |
| line_regulation | at most 3 | 0.2569 | mV | ss_cold | met on the schematic |
| supply_current | at most 12 | 8.5385 | uA | tt | met on the schematic |
| psrr_1mhz | at least 30 | 32.35 | dB | ff_hot | met on the schematic (stretch) |
| startup | at most 1 | 5.1889e-05 | % | tt | met on the schematic |
| startup_slow_cold | at most 1 | 0.026007 | % | ff_hot temp=-40 | met on the schematic |
| buffer_phase_margin | at least 55 | 71.002 | deg | ff_hot | met on the schematic |
| model_temp_error | at most 5 | - | C | - | not measured |
| model_temp_error_mismatch | at most 5 | - | C | - | not measured |
| model_match | at most 4 | - | mV | - | not measured |
| core_damping | at most 5 | 0.14384 | % | ff_hot | met on the schematic |

Operating points from the accuracy bench of the same run (the reference is the tangent threshold of a lone unit at the extractor's density):

| Corner | Temp (C) | v (V) | vs (V) | vout (V) | Reference (V) | Error (%) | Overdrive (mV) | Buffer offset (mV) |
|---|---|---|---|---|---|---|---|---|
| ss_cold | -40 | 2.172 | 1.086 | 0.8894 | 0.8856 | 0.4328 | 196.3 | -0.392 |
| ss_cold | 27 | 2.095 | 1.048 | 0.795 | 0.7902 | 0.6001 | 252 | -0.525 |
| ss_cold | 125 | 1.97 | 0.9848 | 0.6547 | 0.649 | 0.874 | 329.4 | -0.794 |
| tt | -40 | 2.134 | 1.067 | 0.8671 | 0.8634 | 0.4288 | 199.3 | -0.41 |
| tt | 27 | 2.057 | 1.028 | 0.7726 | 0.768 | 0.5998 | 255.2 | -0.55 |
| tt | 125 | 1.932 | 0.9658 | 0.6322 | 0.6266 | 0.8864 | 332.8 | -0.838 |
| ff_hot | -40 | 2.095 | 1.047 | 0.8448 | 0.8412 | 0.4267 | 202.2 | -0.43 |
| ff_hot | 27 | 2.018 | 1.009 | 0.7502 | 0.7457 | 0.6022 | 258.2 | -0.575 |
| ff_hot | 125 | 1.893 | 0.9467 | 0.6097 | 0.6042 | 0.9056 | 336.1 | -0.887 |

Time of each bench in the same run, summed over its runs. The spec check took 44 s of wall time.

| Bench | Runs | Time (s) |
|---|---|---|
| accuracy | 20 | 146 |
| core_step | 3 | 5 |
| idd | 1 | 2 |
| line | 3 | 3 |
| psrr | 3 | 1 |
| stability | 3 | 1 |
| startup | 3 | 1 |
| startup_slow | 3 | 1 |
| all | | 159 |

<!-- end: written by doc/results_table.py -->

The plots below are drawn by doc/plots.py, which reruns the decks that the same signoff run left in build/signoff and reads the accuracy logs. All three are schematic simulations.

![Output and reference threshold against temperature at the three corners](doc/accuracy.png)

![Buffer loop gain by Tian's method at the three corners](doc/loop_gain.png)

![Start-up after a 10 us ramp at ss_cold. The lines mark the end of the ramp and 20 us later.](doc/startup.png)

At ss_cold the injector releases at about 12 us, before vogen has reached its final 1.09 V, so v dips to 1.7 V and the core regenerates for about 9 us. vout is settled near 21 us, 10 us before the start-up row reads it.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`). It runs every bench at the three corners of signoff/hoats.limits.toml (tt 3.3 V 27 C, ss 2.97 V -40 C, ff 3.63 V 125 C, passives moving with the transistors) and a ten-sample fixed-seed mismatch run at tt, and judges each figure against the specification's limits. Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which holds the rows not met yet and the parts not built yet.

Our own configuration signoff/hoats.toml adds one row to the specification's, core_damping, which holds the core loop's ring after a supply step.

## Use

Set-up and a typical-corner run of the channel (the netlists come from xschem):

    make netlists && signoff sim signoff/hoats.toml accuracy --corner tt

Tests, and the whole sign-off run at every corner (this is what .ci/run calls):

    make check

`make check` runs the unit tests of the reference extraction (tests/) and then `signoff run signoff/hoats.toml`. .ci/run installs what it needs (make, patch and git from Debian, numpy, scipy, pytest and matplotlib from PyPI), checks that ngspice, xschem and signoff are present, runs `make check` and prints signoff/pending.

## Files

| Path | Contents |
|---|---|
| xschem/ | leaf schematics, one block a file |
| spice/ | hand-written upper levels |
| benches/ | ngspice decks and the ADC input fixture |
| hoats/ | reference threshold extraction and the accuracy command bench |
| tests/ | unit tests of the reference extraction |
| signoff/ | configuration, locked limits and the pending list |
| doc/ | design notes, plan review, the generators of the results table and plots, and the plots |

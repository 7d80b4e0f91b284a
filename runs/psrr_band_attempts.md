# Supply rejection across the band, attempts

The rows are psrr_band of hoats.toml and hoats_multi.toml (at least 50 dB from 10 Hz to 10 MHz) and sag_response of hoats_multi.toml (at most 0.25 mV). Before the attempts the channel read 40.7, 41.6 and 39.6 dB extracted and 48.6, 49.5 and 47.4 dB on the schematic (tt, ss_cold, ff_hot). The bias of the output stage's current sources MP6A and MP6B carried the core's supply error near 200 kHz, and couplings onto vout held the extracted channel near 46 dB above 3 MHz (doc/design_notes.rst).

Every figure comes from the tree of the commit that adds this record. "Extracted" is the five drawn leaves extracted with capacitance, as `signoff sim` runs them. "Schematic" is `--schematic`. The multi-site runs have the level shifters, alive and the filter as schematics in both cases.

## Attempt 1: cascode on the offset generator's Q5 (drawn, kept)

Change. Q12, an nfet of 1.5 um by 2 um with its gate at v, between Q5's twelve drains and the mirror gate pgate. hoats_offset gets the port v, and Q12 is drawn right of the pfet well on pgate's strap. The cell's area is unchanged and LVS and DRC pass on the cell and on the macro.

Figures (`signoff sim` of psrr_band, multi_psrr_band and sag at each corner):

| Row | tt | ss_cold | ff_hot |
|---|---|---|---|
| psrr_band, extracted | 45.68 dB | 45.62 dB | 44.60 dB |
| psrr_band, schematic | 53.01 dB | 53.66 dB | 51.99 dB |
| psrr_band through the mux, extracted | 45.69 dB | 45.61 dB | 44.98 dB |
| sag_response, extracted | 1.83 mV | 1.71 mV | 2.03 mV |

The schematic now meets 50 dB at every corner. The extracted channel gains 4.0 to 5.0 dB but still misses, because two paths of the buffer remain. Near 100 to 200 kHz the bias filter (268 kOhm into 4 pF, pole near 150 kHz) passes most of what is left of pbias's error, and above 3 MHz the couplings of vout, bias and tail to vdd hold the channel near 46 dB (10 MHz: 46.0, 45.9 and 45.5 dB). The other rows of both configurations hold at every corner (see below).

## Attempt 2: one more row in the buffer (scratch)

Scratch copies of the psrr_band, wake_up, stability and startup decks that `signoff sim` configured for attempt 1, with the new parts as kit devices. Change, added to the extracted netlist of attempt 1 as kit devices: a second group of four 27 um by 14.8 um pfet gate capacitors from bias to vdd (4.3 pF), RB1A and RB1B as res_xhigh_po units (the bias filter's pole near 60 kHz), and four 30 um MIM units from vout to vss (7.3 pF, one m3_1 over m3_2 stack pair). This is one more row of the buffer, 71 um by 33 um.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| psrr_band, extracted | 50.21 dB | 51.30 dB | 48.87 dB |
| psrr_band, schematic | 58.38 dB | 59.14 dB | 57.22 dB |
| wake_up, extracted | 0.66% | 0.89% | 0.17% |
| buffer_phase_margin, extracted | 71.5 deg | 75.8 deg | 67.0 deg |
| startup, extracted | 0.24% | 0.42% | 0.05% |

It misses at ff_hot by 1.1 dB, at 140 kHz, where the slower bias filter still passes the core's error. The wake-up at ss_cold comes within 0.11% of its 1% row, because the slower bias recovers later after the injector releases pbias.

## Attempt 3: two more rows in the buffer (scratch)

Change, as attempt 2 with two more MIM units from bias to vdd (3.6 pF), so that the bias filter holds 11.5 pF. This is two more rows of the buffer, 71 um by 66 um, about 4,700 um2 on a macro of 15,382 um2.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| psrr_band, extracted | 51.53 dB | 52.20 dB | 50.12 dB |
| psrr_band, schematic | 59.91 dB | 60.80 dB | 58.69 dB |
| wake_up, extracted | 0.47% | 0.60% | 0.05% |
| buffer_phase_margin, extracted | 71.5 deg | 75.8 deg | 66.9 deg |
| startup, extracted | 0.14% | 0.27% | 0.06% |

It meets 50 dB in the scratch netlist with 0.12 dB to spare at ff_hot. The scratch netlist has the new devices but none of their wiring, and the wiring of the present rows already costs 6 to 8 dB against the schematic near 200 kHz, so the drawn rows cannot be expected to hold that margin. The rows would also grow the macro by about 30% beyond a size that is already over the plan (macro_area in signoff/pending). Through the mux at tt the same change reads 51.80 dB, and the sag 0.83 mV, still three times its row. A variant that also cascoded Q9 and put 4.3 pF of pfet gate capacitance more on vout read 52.3, 53.6 and 50.9 dB, but its wake-up read 16.5% at ff_hot and its start-up 4.7% at ss_cold.

## Rows that attempt 1 must keep

`signoff sim` of each bench at each corner, extracted.

| Row | tt | ss_cold | ff_hot | Before (same corner) |
|---|---|---|---|---|
| startup | 0.023% | 0.063% | 0.0027% | 0.022%, 0.062%, 0.0022% |
| wake_up | 0.082% | 0.255% | 0.013% | 0.085%, 0.268%, 0.0099% |
| core_damping | 1.49% | 1.73% | 1.43% | 1.53%, 1.78%, 1.39% |
| buffer_phase_margin | 80.5 deg | 84.4 deg | 76.3 deg | 80.6, 84.5, 76.5 deg |
| supply_current | 8.43 uA | 7.21 uA | 9.68 uA | 8.55, 7.29, 9.83 uA |
| line_regulation | 0.207 mV | 0.225 mV | 0.151 mV | 0.234, 0.255, 0.169 mV |
| psrr_1mhz | 51.6 dB | 52.2 dB | 49.9 dB | 53.2, 54.7, 50.6 dB |
| reading_noise | 130.5 uV | 126.5 uV | 135.7 uV | |
| extraction, worst over temperature | 0.86% | 0.85% | 0.88% | |
| offset_shift | 9.77 UT | 9.77 UT | 9.65 UT | |

Through the mux (hoats_multi.toml):

| Row | tt | ss_cold | ff_hot |
|---|---|---|---|
| startup | 0.21% | 0.45% | 0.076% |
| startup_slow_cold | 0.012% | 0.00013% | 0.025% |
| mux_settle | 6.61 us | 8.75 us | 6.89 us |
| line_regulation | 0.209 mV | 0.227 mV | 0.154 mV |
| buffer_phase_margin | 80.4 deg | 84.3 deg | 76.2 deg |
| route_coupling | 0.0096 mV | 0.0059 mV | 0.0139 mV |
| ground_shift | 0.079 mV | 0.079 mV | 0.079 mV |
| off_reads_zero | 6.9 mV | 14.6 mV | 3.2 mV |
| alive_delay | 8.1 us | 10.8 us | 4.9 us |
| alive_false, power_up_overlap | 0 ns | 0 ns | 0 ns |

At tt the multi-site current reads 23.4 uA on and 59 nA off and site_extraction 0.86% at worst (125 C). The macro's macro_extraction row reads 0.88% at worst (ff_hot, 125 C). With the sequencer in the loop at tt, ready_accuracy reads 0.174 mV, first_ready 43.9 us and select_overlap 0 ns, and ready_accuracy_dip 137 mV, still open for its own reason. The mismatch samples were not rerun.

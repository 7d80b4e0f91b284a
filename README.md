# HOATS

HOATS is a hot-spot temperature sensor for SKY130 transceivers. One channel sits beside each PA and synthesizer. A self-biased extractor of four unit nfet_g5v0d10v5 devices settles at the local zero-bias threshold VT0, and a unity-gain buffer delivers it to the housekeeping ADC. Temperature follows from the threshold slope, -1.42 mV/K at tt (results below). Process spread moves the output by an offset, so the ADC needs only a one-point trim at 27 C. The channel runs from the 3.3 V rail (2.97 to 3.63 V) over -40 to 125 C, draws 8.5 uA at typical (results below), and under 2 nA with its enable pin low on the transistor models, which leave out the n-well junctions (the datasheet's Wake-up and off state). The channel is delivered as one hard macro, hoats, with its GDS, LEF abstract, xschem symbol and netlist. The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the pins, the characteristics, the conversion and trim procedure for the ADC's firmware, the noise, the wake-up and the ADC's tracking time.

## Design

Q1 and Q2 are equal and carry one current, so vs = V/2. Q3 sits on Q4, which is four units wide with its gate at vs, so square law gives vo = 2 vs - VGS3 = VT0. Q1 and Q3 have their bodies at their sources (isolated p-wells on deep n-well in layout). The offset generator (Q5 to Q8, a = 2, b = 12) returns vogen = vo + n UT ln(ab) in weak inversion. Q12, a short nfet with its gate at v, cascodes Q5, so the charge of Q5's twelve drains no longer reaches the mirror gate pgate as vdd moves. Q9, five units with its gate at vogen, draws the current that the pfet mirror Q10/Q11 returns to node v. The loop settles where vs = vogen, so Q2 and Q4 run at an overdrive of about 10 UT.

The all-off state is a second equilibrium. A static start-up pulls pbias low while v is low and releases once vogen conducts. Two 1 pF MIM capacitors on vogen and vo damp the core loop. The buffer is a two-stage Miller amplifier with a pfet input pair in a well tied to its common source, biased from pbias, with a kit MIM Cc and a res_high_po nulling resistor. It drives the ADC's transmission gate and 2 pF sampling capacitor.

The output's noise bandwidth is narrowed for the core and the buffer together. A 200 kOhm res_high_po and 7.3 pF of stacked MIM filter vo ahead of the buffer's input, outside the core loop (pole near 110 kHz). A 7.3 pF Cc brings the buffer's unity gain down to about 160 kHz. Two further measures deal with the noise that bypasses the input filter. The output stage's current sources take pbias through 268 kOhm into 4 pF of pfet gate capacitance to vdd (pole near 150 kHz), because the core's noise on pbias otherwise reaches vout around the buffer's loop. And 4.3 pF of pfet capacitance in accumulation loads vout, which lowers the wideband noise of the output stage and the nulling resistor. One reading's noise falls from 293 to 130 uV rms at tt, worst over temperature (results below).

The pin en (3.3 V domain, high for on) switches the channel off. With en low, hoats_startup holds pbias at vdd and pulls v, vo and vogen to vss, an nfet in series with the injector's source keeps the injector off, and hoats_buffer pulls vout to vss, so the ADC reads zero, far below any valid output. With en high the injector restarts the core as at power-up.

```
 en ─────────────────────────────────────────┬─────────────────────┐
 vdd ─┬─────────────────┬────────────────────┼─┬───────────────────┤
      │           hoats_feedback           hoats_startup         hoats_buffer
      │       Q10 ─ pbias ─ Q11 ──► v ◄── pull pbias low          │  (pbias, RC filtered)
      │        ▲                    │      while v is low          │
      │        Q9 ◄── vogen ────────┼─────► release on vogen      │
      │                 ▲     hoats_extractor  en low: pbias high, │  en low: vout low
      │           hoats_offset ◄── vo ── Q1..Q4   v, vo, vogen low │
      │                        vo ───────────────────► RC ──► inp  out ──► vout ── switch ── 2 pF (ADC)
 vss ─┴────────────────────────────────────────────────────────────┘
```

| Cell | Source | Ports | Contents |
|---|---|---|---|
| hoats_extractor | xschem/hoats_extractor.sch, drawn | vdd v vs vo vss | Q1, Q2, Q3 one unit each, Q4 four units (1.5 um by 12 um) |
| hoats_offset | xschem/hoats_offset.sch, drawn | vdd v vo vogen vss | Q5 twelve units under the cascode Q12, Q6/Q7 pfet mirror of ratio 2, Q8 diode, damping capacitors |
| hoats_feedback | xschem/hoats_feedback.sch, drawn | vdd vogen v pbias vss | Q9 five units, Q10/Q11 pfet mirror (4 um by 8 um) |
| hoats_startup | xschem/hoats_startup.sch, drawn | vdd en v vo vogen pbias vss | detector on v, release on vogen, pull-down on pbias, enable switches on pbias, v, vo, vogen and the injector |
| hoats_buffer | xschem/hoats_buffer.sch, drawn | vdd en pbias inp filtered gate inn out vss | input filter (200 kOhm, 7.3 pF) from inp to filtered, two-stage Miller amplifier with 7.3 pF Cc and 34 kOhm zero resistor, bias filter of the output stage, 4.3 pF output load, vout pull-down |
| hoats_core | spice/hoats_core.spice | vdd v vs vo vogen pbias vss | extractor, offset generator and feedback |
| hoats | spice/hoats.spice | vdd en vout vss | core, start-up and buffer with filtered tied to gate and inn to out |
| adc_input (bench) | benches/adc_input.spice | vin clk clkb vdd vss | transmission gate and 2 pF cap_mim_m3_1 |

hoats_core and hoats_startup carry vogen as a port, because the start-up releases on vogen (doc/design_notes.rst). The buffer brings its filter's output (filtered) and its input pair's gate (gate) out apart, so that the multi-site hub can put its mux between them. The channel ties them together. The fixture has a vdd port for its pfet's well.

## Layout

Each drawn cell has its own Magic script in layout/, on a small file of shared drawing procedures (layout/procs.tcl), and draws from the kit's device generators with straight metal. One Magic run (layout/draw.tcl) draws them all, and `make layout` writes their GDS into build/layout. Every unit keeps its schematic width and length, because the kit's model bins change at 1 and 3 um (nfet) and at 3 and 7 um (pfet). Each row of units has a dummy at each end, and every unit of a row has the same orientation.

| Cell | Arrangement |
|---|---|
| hoats_extractor | Q4A Q4B Q2 Q4C Q4D in one row between dummies, in a p+ ring. Q1 and Q3 sit side by side above the row, mirrored about Q2's axis, each in its own p-well on its own deep n-well. |
| hoats_offset | Q5 six units, Q8, Q5 six units in one row between dummies. Q7A Q6 Q7B in an n-well between dummies, and Q12 right of that well on pgate's strap. The two 1 pF MIM capacitors sit below the rows. |
| hoats_feedback | Q9's five units in one row between dummies. Q10 and Q11 side by side between dummies in an n-well. |
| hoats_startup | MS8 and MS9 in a lower row and MS10, MS2, MS3, MS6 and MS5 in an upper row, in a p+ ring. MS7 and MS4, and MS1 above them, in an n-well with an n+ ring. vdd and vss on straps along the top and bottom edges, en, pbias, vogen, v and vo on metal3 straps at the left edge, vo between two vss straps (24.37 um by 16.39 um). |
| hoats_buffer | MP1 and MP2, two parallel 7.2 um by 11.52 um units each, A B B A between dummies in an n-well tied to the tail. MN3 and MN4, two series 3 um by 10 um units each, A B B A between dummies beside the output stage's four units in a p+ ring. MT, MP6A and MP6B between dummies in a second n-well at vdd. Seventeen 30 um res_high_po units (RF, RZ, RB) between dummies. Two rows of two m3_2-over-m3_1 MIM stacks (Cc, then the input filter's capacitor) over MCO and MCB, each group in its own n-well. |

The output is vo = VT1 - VT2 - VT3 + 2 VT4, so Q1 and Q3 carry opposite weights and must share one position along a thermal gradient. The line from Q1 to Q3 runs parallel to the row and to the cell's top edge, which is the edge to face the heat source. The script prints the weighted centroid of Q1 to Q4 (+1 for Q1, -1 for Q2 and Q3, +0.5 for each Q4 unit, relative to Q2's gate). It reads 0.000 um along the axis facing the heat and -10.54 um along the edge, which is the Q1 to Q3 spacing that the deep n-well rules allow.

The same run writes the channel centre of every extractor unit, from the same origin, to build/layout/hoats_extractor.units. Each line holds a unit's name (Q1, Q2, Q3, Q4A to Q4D) and its x and y in um, with x along the top edge and y towards the heat source.

Each deep n-well and its n-well ring are tied to the p-well's own net, vs under Q1 and vo under Q3. The p-well junction then sits at zero bias and carries no supply ripple into those high-impedance nodes. vss is the only net that taps the substrate. The extractor's vdd port is a metal3 strap that no device uses.

### The channel macro

layout/hoats.tcl places the five leaves into one top cell, hoats, 142.1 um by 108.2 um (15,382 um2). The buffer takes the right side and sets the height. Left of it the feedback row stands on end, so that its vdd, v, pbias, vogen and vss straps run the full height, and beyond a vertical vo channel the offset generator sits above the extractor and the start-up. vo runs in metal3 between two vss tracks from the buffer's input up to the offset generator, and reaches the start-up and the buffer in metal4 between vss lines. Every other connection is a straight metal4 line onto a feedback strap, except Q12's gate, which leaves the offset generator's right edge in metal3 above the feedback row and meets the v strap's upper end. vss is one strap along the bottom edge and vdd one along the top, each leaf's own supply straps reach them, and every substrate tap of every leaf is on vss. `make layout` writes build/layout/hoats.gds and the LEF abstract build/layout/hoats.lef (pins and obstructions, from Magic's `lef write -hide`), both from layout/views.tcl.

| Pin | Layer | Edge |
|---|---|---|
| vdd | metal1 | top, full width |
| vss | metal1 | bottom, full width |
| en | metal4 | left, 2.4 um above the bottom edge |
| vout | metal2 | right, where the buffer's inn and out meet |

The wiring between the leaves adds 30.5 fF to vo, 0.9 fF to vs, 10.6 fF to v, 12.3 fF to vogen and 9.1 fF to pbias (runs/macro_wiring.md, extracted). The macro is over the 12,000 um2 that the plan allows the drawn channel, because the five leaves alone cover 12,991 um2, 7,725 um2 of it the buffer (signoff/pending, doc/design_notes.rst).

![The channel macro and its five leaves](doc/layout.png)

doc/layout_plot.py draws the picture from the GDS of `make layout`.

## Views

Every leaf has an xschem symbol beside its schematic (xschem/hoats_extractor.sym and so on), with its pins in the order of the leaf's .subckt line. xschem/hoats.sch is the channel's top schematic. It places the five leaves directly, on the nets of spice/hoats.spice with hoats_core flattened, and xschem/hoats.sym is its symbol (vdd, en, vout, vss). `make netlists` and `make lvs-netlists`, both part of `make`, write build/netlist/hoats.spice and build/lvs/hoats.spice, each holding the .subckt of hoats and of every leaf. xschem takes a cell's port order from a symbol of the same name, so moving a pin in a symbol changes that leaf's .subckt line as well. tests/test_views.py holds the top schematic to the SPICE levels and every symbol, those of the multi-site leaves included, to its schematic's pins. The benches read spice/hoats.spice, and signoff/hoats_macro.toml takes build/lvs/hoats.spice as the macro's LVS netlist.

## The multi-site version

Four sites share one buffer. A site (hoats_site) is the drawn core and start-up, unchanged, with an input filter of its own (hoats_filter, 200 kOhm into 7.3 pF, the buffer's filter), placed beside a PA or synthesizer. Its output is the filter's output, which runs to the hub in metal3 between the two tracks of the site's star return. The hub (hoats_hub) holds a fifth core with its start-up, which biases the shared buffer through its own pbias and reads the hub's own temperature through the buffer's own filter, five nfet_g5v0d10v5 pass switches (W 1 um, L 0.5 um) between the filtered outputs and the buffer's input pair, six level shifters from the 1.8 V domain, and hoats_alive. The select and the enable come from the 1.8 V domain (vccd), from the select sequencer described below. Most multi-site benches drive them from 1.8 V sources through the level shifters, with real edges and a 1 us break-before-make gap, and one bench runs the sequencer itself in the loop.

```
 hoats_site x4, beside each PA         hoats_hub
 ┌────────────────────────┐            ┌────────────────────────────────────────────────────┐
 │ core + start-up        │  vo        │                                                    │
 │ pbias local            ├───────────►│ vo0..vo3 ─ switch0..3 ───────┐                     │
 │ RC filter on vo        │  300 Ohm   │                              ├─ mux ─► buffer ─► vout
 │ 0.4 pF of route        │            │ own core ─ vo4 ─ RC ─ switch4┘           ▲          │
 │                   vss ─┼───────────►│ vss                 pbias ──────────────┘          │
 │                        │  8 Ohm     │ vogen, vs, vdd ─► hoats_alive (vccd) ─► alive      │
 │                    en ◄┼────────────┤ en ◄─ shifter ◄─ sensor_en (vccd)                  │
 └────────────────────────┘            │ gate0..4 ◄─ shifters ◄─ switch_on0..4 (vccd)       │
                                       └────────────────────────────────────────────────────┘
```

| Level | Source | Ports | Contents |
|---|---|---|---|
| hoats_shifter | xschem/hoats_shifter.sch | vdd vccd in out vss | input inverter on vccd, cross-coupled latch with input nfets of three times the pfets' W/L, off-state pull on the latch (two L 20 pfets gated by vccd, and MK), output inverter |
| hoats_alive | xschem/hoats_alive.sch | vdd vccd en vogen vs pbias alive vss | copy of the start-up detector's release device on vogen, in series with the supply sense, into a weak load on vccd, and a thick-oxide inverter on vccd. The sense compares a res_high_po divider of vdd with vs on an nfet pair biased from a filtered copy of pbias, with hysteresis, and a stretch of at least 200 ns on CS. A detector of a collapsed vdd on vccd empties CS at once. |
| hoats_filter | xschem/hoats_filter.sch | in out vss | six 33 kOhm res_high_po units in series into 7.3 pF: two stacks of 24 um MIM over four accumulation-mode pfets with their well at vss |
| hoats_site | spice/hoats_site.spice | vdd en vo vss | core, start-up and filter, the filter's output on vo, and 0.4 pF of route on vo |
| hoats_hub | spice/hoats_hub.spice | vdd vccd sensor_en switch_on0..4 vo0..vo3 en vout fb alive vss | six shifters, own core and start-up (vo4), alive, five pass switches, hoats_buffer with its filter on vo4 (filtered4 to switch4), the mux node on its gate and its feedback input on fb |
| hoats_route | spice/hoats_multi.spice | site_vo vo site_vss vss | 2 mm of metal3 from a site to the hub: vo (300 Ohm) and the star return (8 Ohm) |
| hoats_multi | spice/hoats_multi.spice | vdd vccd sensor_en switch_on0..4 vout alive vss | the hub with fb on vout, four sites and their routes |

With sensor_en low every site and the hub are off, every filter rests at 0 V through its core's vo pull-down, the hub's own switch is closed and the others open, so the mux node rests at 0 V as well. When sensor_en rises the selected switch closes after the break-before-make gap, and every core starts with its filter as the single channel wakes. alive goes high once the hub's core conducts, and is low while vdd is off or en is low. A new select opens every switch for the gap and closes the new one. The switch then shares charge only between the mux node (about 0.15 pF, mostly the input pair's gate) and the selected filter's 7.7 pF, a step of a few millivolts that the filter's 200 kOhm restores without moving the core. vout comes within 0.5 mV of the selected core's filtered output, plus the buffer's offset, within the mux_settle figure (at most 10 us at every corner), so a reading must wait at least that long after a select. Each level shifter holds its output low (switch open, sensor off) while vccd is down, and switches only once vccd passes about 1.45 V, a level that rises with vdd, and with fs transistors at vdd 3.63 V and vccd 1.62 V it does not switch at -40 C and 27 C (failing).

### The select sequencer

rtl/hoats_sequencer.sv is synthesisable SystemVerilog in the 1.8 V domain, on one clock, with every output registered and alive brought in through a two-stage synchroniser. It keeps the switches break-before-make, covers the start-up, the recovery after a dip of vdd and the mux settling with counts, and tells the housekeeping ADC when to read.

| Port | Direction | Description |
|---|---|---|
| clk | input | housekeeping clock, 10 MHz for the counts below |
| rst_n | input | asynchronous reset, low active |
| enable | input | high turns the sensor on |
| alive | input | hoats_alive's output. Its fall clears the two-stage synchroniser at once, and only its rise is synchronised |
| sel[2:0] | input | site 0 to 3, 4 for the hub's own core, 5 to 7 for none |
| sensor_en | output | to the hub's sensor_en level shifter |
| switch_on[4:0] | output | to the hub's switch level shifters, switch_on[4] the hub's own |
| ready | output | high while vout reads the selected core |

| Parameter | Cycles | At 10 MHz | Reason |
|---|---|---|---|
| BBM_CYCLES | 10 | 1 us | every switch open before the next closes |
| STARTUP_CYCLES | 300 | 30 us | runs only while enable and alive are both high, longer than the 20 us wake-up |
| SETTLE_CYCLES | 106 | 10.6 us | 1.2 times the worst mux_settle figure, 8.8 us (ss_cold, a step up onto the hub's own core) |
| RECOVER_CYCLES | 96 | 9.6 us | from alive's return, 1.2 times the worst return to 0.5 mV after a partial dip of vdd, 7.9 us (partial_dip, ss_cold) |

In reset every switch is open, and the hub's own closes after the gap. With enable low, sensor_en and ready are low and only the hub's own switch is closed, so the filter rests at 0 V. enable raises sensor_en, opens the hub's switch for the gap and closes the selected one. A new select, or enable falling, opens every switch for the gap first. ready rises once the start-up count, the recovery count and the settle count since the switch closed have all passed, and falls on the next edge when enable falls, a select changes or alive falls. alive's fall clears both synchroniser flops at once, so a fall shorter than a clock period still counts, and only its rise passes through the two stages. The start-up, recovery and settle counts start again while alive is low, so after a dip of vdd ready waits all three once alive returns. A select of 5 to 7 holds ready low and closes the hub's own switch after the gap, as enable low does, because the mux node alone would drift on the open switches' leakage. The counts are parameters, and the flow closes at 50 MHz, so a faster clock needs only new counts.

tb/hoats_sequencer_tb.sv compares every output at every cycle with a cycle model of these rules, written apart from the RTL, over a million cycles of random selects, enables and alive from a fixed seed, and checks the invariants directly (never two switches closed, the gap before every close, the conditions for ready). A second instance with short counts lets the settle count decide ready after enable and the recovery count decide it after alive returns, where the product's counts let the start-up count decide both. tb/hoats_sequencer_reset_tb.sv starts from unknown and random inputs and counts the output bits still unknown after reset. hoats/logic_bench.py compiles and runs both in Icarus as signoff's command benches. flow/run_flow.py takes the RTL through the kit's stock OpenROAD flow on sky130hd (flow/config.mk, flow/constraint.sdc) at a 50 MHz clock, with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty and a 5% derate, into a work folder outside the tree, and prints the routing and antenna violations and the worst setup and hold slack at each corner. flow/sequencer_plot.py draws doc/sequencer_layout.png from the flow's GDS.

benches/multi/sequenced.sp runs the multi-site version with the sequencer in the loop: the compiled RTL in ngspice's d_cosim through Icarus (benches/multi/sequencer_cosim.sv puts it behind one input and one output vector), a 10 MHz clock, and 1.8 V output drivers on vccd between the sequencer and the level shifters. One transient powers vccd first, then vdd, visits site 0, a stand-in for site 1 at 0.55 V and at 1.0 V, sites 2 and 3, the hub's own core and an invalid select, dips vdd to 0.5 V for 100 ns, 300 ns, 1 us, 5 us and 20 us and to 2.3 V for 3 us at the slew of the 10 us ramp, each while ready is high, powers both down, and then powers vdd first and vccd 40 us later. benches/multi/partial_dip.sp drops vdd to 2.0, 2.3 and 2.6 V for 1, 3 and 8 us and times vout back to 0.5 mV on site 0 and on the hub's own core, which sizes the recovery count. benches/multi/brownout.sp lowers vdd from 3.63 to 2.0 V at 10 mV/us at -40, 27 and 125 C and gives the supply at which alive falls, the highest supply at which vout is 0.5 mV off its value at 3.3 V, their difference and alive's current. benches/multi/alive_dips.sp, outside CI, times alive's fall for short dips of vdd to 0.5 V and 2.0 V. The deck also writes the five filtered outputs at the hub and the mux node. hoats/ready_check.py reads the trace and gives vout's distance from the selected core's filtered output, where it has settled at the end of the window, plus the buffer's offset, at every rising ready and while ready is high. The selected core follows from the switch gates, and the offset is one figure for the run, vout less the mux node at the end of the longest ready window with steady supplies. The check also gives the time from the later supply passing its lowest level to the first ready, and the time with two switch gates above 1 V together.

signoff/hoats_multi.toml judges the multi-site version at the three corners of the specification with vccd at 1.8, 1.62 and 1.98 V. Its cells and benches are in signoff/multi.toml, which runs/crossings_multi.toml shares. Its rows are our own and not locked: extraction of the worst selection through the mux at tt, at every corner and temperature and with five mismatch samples, line regulation, start-up after 10 us and 1 ms ramps on vout and every vo with site 0 selected from power-up, the hub buffer's phase margin with the switch and filter, mux settling after full-scale steps onto a site and onto the hub's own core, the shift of the ADC's held samples for a 10 MHz clock coupled onto a route, the shift of vout for a 5 mV lift of a site's local ground, every output 10 us after the enable falls, the alive delay and false alive, switch gates overlapping in four orders of power-up, the current on and off, the lowest supply rejection from 10 Hz to 10 MHz through the mux, vout's move while vdd sags from 3.63 to 2.97 V at 0.33 V/us and back (both open in signoff/pending), the brown-out trip at every corner and temperature and over five samples, its margin over the supply at which vout fails and alive's current, vout's return after a partial dip against the recovery count, and, with the sequencer in the loop, the accuracy at ready, the accuracy over the whole trace with its dips (open in signoff/pending), the first ready and the switch overlap. The logic has its self-checking bench, its reset test and its flow, each as a command bench at no corner. Its planted faults are shifter_pull_removed, which removes the level shifter's off-state pull and must fail power_up_overlap, supply_sense_removed, which takes the supply sense out of hoats_alive so that alive follows the release alone and must fail brownout_margin, and bbm_count_zero, which sets the sequencer's gap to zero cycles and must fail sequencer_bench. The results are in the table below.

## Results

<!-- begin: written by doc/results_table.py from a signoff run; do not edit by hand -->

These figures come from `signoff run` on signoff/hoats_core.toml, signoff/hoats.toml, signoff/hoats_macro.toml and signoff/hoats_multi.toml as run by .ci/run in a fresh clone of commit ce1153c, finished 2026-12-25 10:54 UTC on this machine, with the verdicts SIGNOFF PASS, SIGNOFF OPEN, SIGNOFF PASS and SIGNOFF OPEN.

The five leaves are simulated as extracted from their layout with capacitance, and the status column gives signoff's own word on each channel row. The macro's row simulates the whole macro extracted as one cell, the wiring between the leaves included. The model rows come from hoats/model.py, built in each run from block sweeps of that same extracted channel.

The output falls by 1.425 mV/K at tt, from 0.8669 V at -40 C to 0.6318 V at 125 C (accuracy bench, extracted).

Drawn leaves, each with its own rows at the three corners (signoff/hoats_core.toml), and the planted layout fault (q4_drain_open caught):

| Cell | DRC | LVS | Area (um2) | Wiring (fF) | Own row | Worst | Limit |
|---|---|---|---|---|---|---|---|
| hoats_extractor | pass | pass | 644 | 51 | extractor_vo_shift | 2.7027 mV | at most 5 |
| hoats_offset | pass | pass | 2690 | 208 | offset_shift | 9.650548 UT | at least 8, at most 12 |
| hoats_feedback | pass | pass | 1533 | 119 | feedback_mirror | -1.151391 % | at least -2, at most 2 |
| hoats_startup | pass | pass | 399 | 69 | startup_release | 0.01941732 nA | at least -2, at most 2 |
| hoats_startup | pass | pass | 399 | 69 | startup_fire | 39.9063 uA | at least 10 |
| hoats_buffer | pass | pass | 7725 | 1620 | buffer_offset | -0.5843888 mV | at least -3, at most 1 |

The five leaves cover 12992 um2 in all, from signoff's area figures.

The macro (signoff/hoats_macro.toml) and its planted layout fault (buffer_input_at_vss caught):

| Check | Result |
|---|---|
| DRC | pass |
| LVS | pass |
| LEF | pass |
| Area | 15382 um2 (target at most 12000, printed only) |
| Wiring | 2146 fF, leaves and the wiring between them |
| macro_extraction | 0.8779 % (at most 4), pass |

Channel rows (signoff/hoats.toml):

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| extraction_tt | at most 4 | 0.5853 | % | tt | met |
| extraction | at most 4 | 0.8779 | % | ff_hot temp=125 | met |
| extraction_mismatch | at most 4 | 1.0621 | % | tt sample 1 | met |
| extraction_2pct | at most 2 | 0.8779 | % | ff_hot temp=125 | met (stretch) |
| line_regulation | at most 3 | 0.2251 | mV | ss_cold | met |
| supply_current | at most 12 | 8.4279 | uA | tt | met |
| psrr_1mhz | at least 30 | 49.856 | dB | ff_hot | met (stretch) |
| startup | at most 1 | 0.063058 | % | ss_cold | met |
| startup_slow_cold | at most 1 | 0.020248 | % | ff_hot temp=-40 | met |
| buffer_phase_margin | at least 55 | 76.337 | deg | ff_hot | met |
| model_temp_error | at most 5 | 0.3837 | C | ff_hot | met |
| model_temp_error_mismatch | at most 5 | 0.6011 | C | ss_cold sample 5 | met |
| model_match | at most 4 | 0.0168 | mV | ff_hot | met |
| core_damping | at most 5 | 1.7308 | % | ss_cold | met |
| reading_noise | at most 150 | 135.71 | uV | ff_hot | met |
| off_current | at most 100 | 1.1926 | nA | ff_hot | met |
| wake_up | at most 1 | 0.25521 | % | ss_cold | met |
| pulse_100ns | at most 1 | 0.0094582 | % | ss_cold | met |
| pulse_2us | at most 1 | 0.11376 | % | ss_cold | met |
| psrr_band | at least 50 | 44.6 | dB | ff_hot | missed |

Planted circuit faults: startup_gate_at_vdd caught; q4_five_units caught.

Settle time into the 1% band, printed beside each start-up and wake-up figure, from t0 for the supply ramps (negative where vout settles before the supply passes 2.97 V) and from the start of the en edge for the wake-up: startup ff_hot 9.3 us, startup ss_cold 14.1 us, startup tt 11.7 us, startup_slow ff_hot at -40 -263.2 us, startup_slow ss_cold at -40 -293.8 us, startup_slow tt at -40 -277.5 us, wake_up ff_hot 12.4 us, wake_up ss_cold 17.2 us, wake_up tt 14.9 us.

Model bench at each corner, sweeping -40 to 125 C (temperature error after the trim at 27 C with 3 sigma of the reading's and the trim mean's noise, the same without noise, the noise of one reading and of the trim's mean of 16 readings, and the model against the whole channel on transistors):

| Corner | Temp error (C) | Without noise (C) | Noise, one reading (uV rms) | Noise, trim mean (uV rms) | Noise with trim, 3 sigma (K) | Model - transistors (mV) | Model slope (mV/K) | Q4 drain at v (%) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.2908 | 0.0053 | 130.5 | 45.25 | 0.2857 | 0.0165 | -1.425 | 1.267 |
| ss_cold | 0.3683 | -0.0905 | 126.5 | 45.35 | 0.2778 | 0.0165 | -1.423 | 1.218 |
| ff_hot | 0.3837 | 0.0878 | 135.7 | 45.36 | 0.2959 | 0.0168 | -1.426 | 1.323 |

Multi-site rows (signoff/hoats_multi.toml), with the five drawn leaves extracted and the level shifters, the alive leaf and the filter as schematics, and its planted faults (shifter_pull_removed caught; supply_sense_removed caught; bbm_count_zero caught):

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| site_extraction_tt | at most 4 | 0.5886 | % | tt | met on the schematic |
| site_extraction | at most 4 | 0.8804 | % | ff_hot temp=125 | met on the schematic |
| site_extraction_mismatch | at most 4 | 1.582 | % | tt sample 2 | met on the schematic |
| line_regulation | at most 3 | 0.22672 | mV | ss_cold | met on the schematic |
| startup | at most 1 | 0.45297 | % | ss_cold | met on the schematic |
| startup_slow_cold | at most 1 | 0.024872 | % | ff_hot temp=-40 | met on the schematic |
| buffer_phase_margin | at least 55 | 76.19 | deg | ff_hot | met on the schematic |
| mux_settle | at most 10 | 8.7968 | us | ss_cold | met on the schematic |
| route_coupling | at most 0.1 | 0.0137 | mV | ff_hot | met on the schematic |
| ground_shift | at most 0.5 | 0.078766 | mV | ff_hot | met on the schematic |
| off_reads_zero | at most 50 | 14.627 | mV | ss_cold | met on the schematic |
| alive_delay | at most 20 | 14.273 | us | ss_cold | met on the schematic |
| alive_false | at most 0 | 0 | ns | tt | met on the schematic |
| power_up_overlap | at most 0 | 0 | ns | tt | met on the schematic |
| brownout_trip | at most 2.97 | 2.8042 | V | ss_cold temp=-40 | met on the schematic |
| brownout_margin | at least 0 | 220.88 | mV | ff_hot temp=-40 | met on the schematic |
| brownout_trip_mismatch | at most 2.97 | 2.7407 | V | tt sample 5 | met on the schematic |
| alive_current | at most 1 | 0.83803 | uA | ff_hot temp=-40 | met on the schematic |
| ready_accuracy | at most 0.5 | 0.2742 | mV | ss_cold | met on the schematic |
| first_ready | at most 100 | 48.481 | us | ss_cold | met on the schematic |
| dip_recovery | at most 8 | 7.9346 | us | ss_cold | met on the schematic |
| select_overlap | at most 0 | 0 | ns | tt | met on the schematic |
| ready_accuracy_dip | at most 0.5 | 3.3729 | mV | ff_hot | missed on the schematic |
| psrr_band | at least 50 | 43.254 | dB | ff_hot | missed on the schematic |
| sag_response | at most 0.25 | 2.2981 | mV | ff_hot | missed on the schematic |
| sequencer_bench | at most 0 | 0 |  | tt | met |
| sequencer_reset | at most 0 | 0 |  | tt | met |
| flow_violations | at most 0 | 0 |  | tt | met |
| flow_slack | at least 0 | 0.1593 | ns | tt | met |
| multi_current | at most 30 | 24.102 | uA | tt | met on the schematic |
| multi_off_current | at most 500 | 121.28 | nA | ff_hot | met on the schematic |

Operating points from the accuracy bench of the same run (the reference is the tangent threshold of a lone unit at the extractor's density):

| Corner | Temp (C) | v (V) | vs (V) | vout (V) | Reference (V) | Error (%) | Overdrive (mV) | Buffer offset (mV) |
|---|---|---|---|---|---|---|---|---|
| ss_cold | -40 | 2.17 | 1.085 | 0.8892 | 0.8855 | 0.4208 | 195.2 | -0.581 |
| ss_cold | 27 | 2.093 | 1.046 | 0.7947 | 0.7901 | 0.5837 | 250.8 | -0.756 |
| ss_cold | 125 | 1.966 | 0.9832 | 0.6543 | 0.6489 | 0.8459 | 327.7 | -1.103 |
| tt | -40 | 2.131 | 1.065 | 0.8669 | 0.8632 | 0.4187 | 197.8 | -0.601 |
| tt | 27 | 2.053 | 1.027 | 0.7723 | 0.7678 | 0.5853 | 253.5 | -0.782 |
| tt | 125 | 1.927 | 0.9637 | 0.6318 | 0.6264 | 0.8591 | 330.7 | -1.158 |
| ff_hot | -40 | 2.091 | 1.045 | 0.8445 | 0.841 | 0.4178 | 200.3 | -0.622 |
| ff_hot | 27 | 2.014 | 1.007 | 0.7499 | 0.7456 | 0.5893 | 256.1 | -0.809 |
| ff_hot | 125 | 1.888 | 0.9441 | 0.6093 | 0.604 | 0.8779 | 333.6 | -1.224 |

Time of each bench in the same run, summed over its runs. The spec check took 246 s of wall time.

| Bench | Runs | Time (s) |
|---|---|---|
| accuracy | 20 | 279 |
| core_step | 3 | 11 |
| idd | 1 | 3 |
| line | 3 | 17 |
| model | 18 | 1270 |
| off_current | 3 | 9 |
| psrr | 3 | 2 |
| psrr_sweep | 3 | 2 |
| pulse_100ns | 3 | 10 |
| pulse_2us | 3 | 11 |
| stability | 3 | 2 |
| startup | 3 | 3 |
| startup_slow | 3 | 2 |
| wake_up | 3 | 9 |
| all | | 1628 |

Time of each multi-site bench in the same run:

| Bench | Runs | Time (s) |
|---|---|---|
| brownout | 14 | 240 |
| enable_fall | 3 | 14 |
| ground_shift | 3 | 7 |
| multi_current | 3 | 49 |
| multi_line | 3 | 16 |
| multi_psrr_sweep | 3 | 6 |
| multi_stability | 3 | 7 |
| multi_startup | 3 | 18 |
| multi_startup_slow | 3 | 10 |
| mux_step | 3 | 100 |
| partial_dip | 3 | 529 |
| power_up | 3 | 122 |
| route_coupling | 3 | 2766 |
| sag | 3 | 100 |
| sequenced | 3 | 751 |
| sequencer_bench | 3 | 127 |
| sequencer_flow | 3 | 326 |
| sequencer_reset | 3 | 1 |
| site_accuracy | 15 | 51 |
| all | | 5239 |

<!-- end: written by doc/results_table.py -->

The plots below are drawn by doc/plots.py, which reruns the decks that the same signoff run left in build/signoff and reads the accuracy and model logs. All of them simulate the channel with every leaf extracted, and the temperature error comes from the model built on it.

![Output and reference threshold against temperature at the three corners](doc/accuracy.png)

![Buffer loop gain by Tian's method at the three corners](doc/loop_gain.png)

![Start-up after a 10 us ramp at ss_cold. The lines mark the end of the ramp and 20 us later.](doc/startup.png)

![Model temperature error after the one-point trim, at the three corners and the mismatch samples, with the 3 sigma noise band at tt](doc/temp_error.png)

![Output noise density at 27 C with the 2 pF on vout, at the three corners](doc/noise.png)

At ss_cold the injector holds v near 2.63 V until it releases at 18.2 us, 7.2 us after t0 (11 us), with vogen at 0.81 V of its final 1.09 V. v then settles at 2.17 V, and vout, behind the input filter and the slower buffer, enters the 1% band 14.0 us after t0, so 6.0 us before the start-up row reads it (startup bench of the same run, extracted, the release time from a rerun of its deck with the node kick saved).

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`). Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which holds the rows not met yet and the parts not built yet. Four configurations are run by CI.

| Configuration | Kind | What it judges |
|---|---|---|
| signoff/hoats_core.toml | analog | DRC (KLayout deck and Magic's full rules), LVS and extraction of the five drawn leaves, rows on each leaf alone at the three corners, and the planted layout fault |
| signoff/hoats.toml | models | every row of the specification on the whole channel, with every leaf extracted (capacitance only), at the three corners of signoff/hoats.limits.toml (tt 3.3 V 27 C, ss 2.97 V -40 C, ff 3.63 V 125 C, passives moving with the transistors), a ten-sample fixed-seed mismatch run at tt, five model samples at each corner, and the two planted circuit faults |
| signoff/hoats_macro.toml | analog | DRC, LVS against the hierarchical netlist of xschem/hoats.sch, extraction and LEF of the whole macro, the accuracy row on the whole extracted channel (leaves and the wiring between them) at the three corners and -40, 27 and 125 C, the macro's area as a printed target, and the macro's planted layout fault |
| signoff/hoats_multi.toml | models | the multi-site version's own rows at the three corners with vccd at 1.8, 1.62 and 1.98 V, with the five drawn leaves extracted and the level shifter and alive leaves as schematics, the sequencer in the loop, the sequencer's bench, reset test and flow at no corner, and the planted faults of the level shifter, alive and the sequencer |

signoff/channel.toml holds the cells and benches that hoats.toml and runs/crossings.toml share. hoats.toml adds rows of our own to the specification's, each with its reason: core_damping holds the core loop's ring after a supply step, reading_noise the noise of one reading (at most 150 uV rms at every corner, worst over -40 to 125 C), off_current the supply current with en low (at most 100 nA, read 30 to 50 us after en falls), wake_up the output 20 us after en rises from the off state, pulse_100ns and pulse_2us the output 20 us after a short pulse low on en (each within 1% of final, with the start-up benches' liveness guards), and psrr_band the lowest supply rejection from 10 Hz to 10 MHz (at least 50 dB, open in signoff/pending). The rows of hoats_core.toml are our own and not locked. They force each leaf at the closed loop's operating point of its corner (loop_v, loop_vs, loop_vo, loop_vogen and loop_pbias in that file) and hold the extractor's rejection of v, the offset generator's shift in thermal voltages, the feedback mirror's error, the start-up's net current into pbias in the working loop (startup_release) and its injector current with the core dead (startup_fire), and the buffer's offset (buffer_offset). The macro's row, macro_extraction, is the accuracy bench on the whole macro extracted as one cell, so it includes the capacitance of the wiring between the leaves.

The planted faults are patches in tests/faults/ that signoff applies to a copy of the project. startup_gate_at_vdd ties the gate of the start-up pull-up to vdd in schematic and layout alike, so LVS still matches, the injector never fires and the startup row must fail. q4_five_units wires the extractor row's right-hand dummy as a fifth Q4 unit in schematic and layout alike, so LVS still matches and the model's temperature error after trim must fail. q4_drain_open leaves one Q4 unit's drain off the vo strap in the layout, so LVS of hoats_extractor must fail. buffer_input_at_vss moves the via of the buffer's input line in the macro from the vo track onto the vss track beside it, so LVS of hoats must fail. shifter_pull_removed takes the off-state pull out of the level shifter's schematic, so the hub's own switch gate rises while vccd is below 1.2 V and power_up_overlap must fail. supply_sense_removed takes the supply sense out of hoats_alive, so alive stays high as vdd falls to 2.0 V and brownout_margin must fail. bbm_count_zero sets the sequencer's break-before-make count to 0, which leaves one cycle between switches, and sequencer_bench must fail.

The model bench (hoats/model_bench.py, bench model) starts ngspice once per run. It runs the whole channel at eight temperatures from -40 to 125 C with .noise at each, then reads one deck per block with `source`: Q1 to Q4 one at a time through the extractor's ports, Q4 with its drain at the loop's own vo, the offset generator and the feedback through their ports, and the buffer alone. hoats/model.py fits VT0, gain factor and slope factor of each device at each temperature, solves the loop, adds the buffer offset, and converts vout to temperature with the committed nominal curve after the trim at 27 C. The trim reading is the mean of 16 readings 10 us apart, whose noise the model takes from the .noise spectrum at 27 C through the response of that average, and the temperature error adds 3 sigma of one reading and of that mean. At the corner's own temperature the bench also splits one reading's noise into terms (core, buffer, input filter, flicker and the hold capacitor's kT/C), and it counts the device fits that end with a parameter on its bound (bound_fits, doc/design_notes.rst). Three benches of channel.toml have no row: tracking and noise_switch feed records, and curve makes hoats/nominal_curve.csv (`make curve`).

## Records outside CI

Longer runs are make targets whose results are committed in runs/ by runs/record.py, misses included. Each record names its commit, its netlists and its command.

| Target | Record | What it runs |
|---|---|---|
| make crossings | runs/crossings_extracted.md (runs/crossings_schematic.md is the schematic record of commit c9eb9c1, before the core was drawn) | accuracy, line, startup, startup_slow, stability, core_step, off_current, wake_up, pulse_100ns, pulse_2us and the model's noise at the eight crossings of runs/crossings.toml (ss cold at high supply, ff hot at low supply, ss hot at low supply, ff cold at high supply, each process with the other passives, sf cold at low supply, fs hot at high supply) |
| make mismatch-300 | runs/mismatch_300_extracted.md (runs/mismatch_300_schematic.md is the schematic record of commit c9eb9c1) | the accuracy bench over 300 fixed-seed samples at tt and at ff_hot 125 C |
| make compare | runs/extracted_against_schematic.md | idd, stability, psrr, core_step and startup with every cell as schematic and with every leaf extracted |
| make junctions | runs/psrr_junctions.md, runs/off_current_junctions.md | psrr with the kit's deep n-well to substrate diodes added to a copy of the extracted netlist, and off_current with that diode standing in for every n-well's junction |
| make tracking | runs/tracking.md | tracking at the three corners of signoff/hoats.limits.toml, with the hold capacitor starting at 0 V and at vdd |
| make noise-switch | runs/noise_switch_closed.md | noise_switch at the same corners, through the closed ADC switch and with the 2 pF directly on vout |
| make noise-terms | runs/noise_terms.md (runs/noise_terms_unfiltered.md is the channel without its filters) | the model bench at the same corners, one reading's noise by term |
| make model-sweep | runs/model_sweep.md | the model bench in 5 C steps from -40 to 125 C at the three corners, model against the transistors |
| make model-mismatch-300 | runs/model_mismatch_300_extracted.md | the model bench over 300 fixed-seed samples at tt and at ff_hot |
| make wiring | runs/macro_wiring.md | Magic's extraction of every leaf and of the macro, the macro's size and the capacitance that the wiring between the leaves adds to vo, vs, v, vogen and pbias |
| make psrr-sweep | runs/psrr_sweep.md, doc/psrr.png | supply rejection from 10 Hz to 100 MHz at the three corners, of the single channel and through the mux with site 0 selected, with en and the ADC switch's gate on the rail |
| make multi-crossings | runs/crossings_multi_extracted.md | site_accuracy, mux_step, multi_startup, multi_startup_slow, power_up and route_coupling of the multi-site version at the eight crossings of runs/crossings_multi.toml (those of runs/crossings.toml, vccd at 1.62 V with vdd at 2.97 V and at 1.98 V with 3.63 V) |
| make multi-mismatch-300 | runs/site_mismatch_300_extracted.md | site_accuracy over 300 fixed-seed samples at tt and at ff_hot 125 C, every core's own error and the spread between the cores |

The records of this state of the design say the following. Each figure names its record. The channel's records simulate every leaf extracted (capacitance only). The offset generator gained the cascode Q12 at commit 726d9e1. The crossings and the rejection sweep were rerun on it (commits 9f55212 and 0fe5608). The 300-sample records, the model sweep, the noise terms, the tracking and the other channel records are of the circuit before the cascode (commits fab620a, 5bda038, 1df62fc and 797ceeb as each names) and were not rerun. The cascode moves the extraction error by at most 0.03 points of percent and the noise of one reading by at most 0.7 uV at the crossings, so we expect those records to read much as they do.

* Every row is met at the eight crossings. The worst extraction error is 0.92% (ff at 125 C and 2.97 V), the longest start-up settle time is 14.4 us after t0 (ss at -40 C and 3.63 V) and the longest wake-up 17.7 us after en rises (ss at 125 C and 2.97 V), so both keep at least 2.3 us of margin to the 20 us window. The least phase margin is 76.1 degrees, the largest core ring 2.3%, the largest off current 1.20 nA and the largest noise of one reading 138.2 uV (runs/crossings_extracted.md, commit 9f55212, with the cascode Q12).
* Over 300 samples the error is +0.62% +/- 0.54% (one sigma) at tt and +0.91% +/- 0.69% at ff_hot 125 C, with a worst sample of 2.96% and a mean plus three sigma of 2.98% against the 4% limit. The output's sigma is 5.1 mV, of which the buffer offset is 1.7 mV, down from 2.1 mV now that each side of the input pair is two 7.2 um by 11.52 um units (runs/mismatch_300_extracted.md).
* The extracted channel draws the schematic's 8.55 uA and keeps its phase margin within 0.03 degree. Its 1 MHz rejection is 52.1 to 56.3 dB, against 61.4 to 62.7 dB for the schematics, because the buffer's bias node couples to vss, out and vdd in the layout (doc/design_notes.rst). The core's ring 5 us after a supply step grows from 0.5 to 0.6% on the schematics to 1.4 to 1.8% extracted, against the 5% row (runs/extracted_against_schematic.md).
* The kit's deep n-well diodes, added to a copy of the extracted netlist, move the 1 MHz rejection by less than 0.1 dB (runs/psrr_junctions.md). The same diode standing in for every n-well's junction, which the models leave out, raises the off current at ff_hot from 1.5 to about 47 nA, under the 100 nA row (runs/off_current_junctions.md).
* The hold capacitor settles within 0.1 mV of vout at most 8.06 us after the switch closes when it starts at 0 V (ss_cold), and at most 5.51 us after when it starts at vdd (ss_cold). The ADC must therefore track for at least 8.06 us (runs/tracking.md).
* One reading's noise at the corner's own temperature is 113.1 uV rms at tt, 97.1 uV at ss_cold and 135.1 uV at ff_hot, of which the core's devices give 56 to 87 uV, the buffer's 49 to 68 uV, the input filter's resistors 13 to 17 uV, flicker 46 to 54 uV and the hold capacitor's kT/C 40 to 52 uV. The worst over -40 to 125 C is 130.0 uV at tt and 135.1 uV at ff_hot, and the trim's mean of 16 readings has 45.1 to 45.3 uV (runs/noise_terms.md). Without the filters the same figures were 256.3, 217.3 and 308.7 uV (runs/noise_terms_unfiltered.md, commit d04e5fa, core extracted and start-up and buffer as schematics).
* With the 2 pF directly on vout and without kT/C, the integrated noise from 1 Hz to 1 GHz is 103.5 uV rms at tt, 88.4 uV at ss_cold and 124.5 uV at ff_hot. Through the closed switch the figures read within 1 uV of these, but the kit gives the fully-on switch negative thermal noise, so the model bench keeps its estimate with the 2 pF directly on vout (runs/noise_switch_closed.md).
* The model follows the whole channel on transistors within 19 uV at every 5 C step from -40 to 125 C at the three corners, against the 4 mV limit, and its temperature error after the trim stays within 0.11 C without noise (runs/model_sweep.md).
* Over 300 samples the model's temperature error after the trim, with 3 sigma of the noise of one reading and of the trim's mean, is 0.36 +/- 0.05 C at tt and 0.40 +/- 0.07 C at ff_hot, with a worst sample of 0.70 C against 5 C. Without noise the worst sample reads 0.41 C off, and the noise adds 0.28 to 0.29 K, so the 0.5 C target holds at the nominal corners (0.30 to 0.40 C) but not in every sample (runs/model_mismatch_300_extracted.md).
* The macro is 142.1 um by 108.2 um, and its wiring adds 30.5 fF to vo, 0.9 fF to vs, 10.6 fF to v, 12.3 fF to vogen and 9.1 fF to pbias (runs/macro_wiring.md).
* The supply rejection from 10 Hz to 10 MHz is lowest at 44.6 to 45.7 dB for the single channel and 43.3 to 44.2 dB through the mux, near 200 kHz or near 6 MHz, peaks near 800 kHz, and is 49.9 to 52.6 dB at 1 MHz (runs/psrr_sweep.md, commit 0fe5608, with the cascode Q12 and the supply-good alive, extracted leaves, the filter and the interface leaves as schematics).
* Over 300 samples the worst of the five cores read through the mux is 1.13% +/- 0.34% (one sigma) from its reference at tt and 1.57% +/- 0.44% at ff_hot 125 C, with a worst sample of 3.08% and a mean plus three sigma of 2.90% against 4%. Each core alone reads +0.57% to +0.63% at tt and +0.85% to +0.93% at ff_hot 125 C on average, with a sigma of 0.49 to 0.67%. The cores of one part spread by 10.0 mV on average and 23.5 mV at worst (highest vout less the lowest), which each core's own trim offset removes (runs/site_mismatch_300_extracted.md, commit 5bda038, the five drawn leaves extracted, the filter and the interface leaves as schematics).
* At the eight crossings every multi-site row is met: the worst core through the mux reads 0.92% from its reference (ff, 125 C, 2.97 V), the mux settles within 8.63 us, vout and every vo and filtered output are within 0.94% of final 20 us after a 10 us ramp (ss, 125 C, 2.97 V, 19.8 us into the 1% band, so little margin is left there) and within 0.029% after a 1 ms ramp, alive rises 6.0 to 11.8 us after the later of the supply and the enable and is never high falsely, no two switch gates overlap, and the route coupling shifts the held samples by at most 0.019 mV (runs/crossings_multi_extracted.md, commit 98d4989, with the cascode Q12 and the supply-good alive, the five drawn leaves extracted, the filter and the interface leaves as schematics).

## Use

Set-up and a typical-corner run of the channel (the netlists come from xschem):

    make netlists && signoff sim signoff/hoats.toml accuracy --corner tt

Tests, and the whole sign-off run at every corner (this is what .ci/run calls):

    make check

`make check` builds the netlists, draws the leaves and the macro (`make layout`, which also writes the macro's LEF), compiles the sequencer for d_cosim (`make cosim`), runs the unit tests of the reference extraction, the model, the multi-site accuracy command, the logic bench runner, the ready check and the views (tests/) with the gradient case printed, then runs `signoff run` on signoff/hoats_core.toml, signoff/hoats.toml, signoff/hoats_macro.toml and signoff/hoats_multi.toml. .ci/run installs what it needs (make, patch and git from Debian, numpy, scipy, pytest, matplotlib and klayout from PyPI), checks that ngspice, xschem, magic, netgen, klayout, iverilog, vvp, yosys, openroad and signoff are present, sets FLOW_HOME to the kit's stock flow if it is unset, runs `make check` and prints signoff/pending.

## Files

| Path | Contents |
|---|---|
| xschem/ | leaf schematics, one block a file, their symbols, and the channel's top schematic and symbol |
| spice/ | hand-written upper levels of the channel and of the multi-site version |
| layout/ | one Magic script a drawn cell and the macro, the shared drawing procedures, and the driver that draws them all |
| benches/ | ngspice decks and the ADC input fixture, with the multi-site decks in benches/multi/ |
| hoats/ | reference threshold extraction, the error model, the accuracy, multi-site accuracy, model, curve and logic command benches, the ready check of the sequenced bench, and the nominal curve (generated by `make curve`) |
| rtl/ | the select sequencer |
| tb/ | its self-checking bench and reset test |
| flow/ | its run through the kit's stock OpenROAD flow |
| tests/ | unit tests of the reference extraction and the model, and the planted faults in tests/faults/ |
| signoff/ | configurations, locked limits and the pending list |
| runs/ | records outside CI, their generators (runs/record.py for the channel, runs/record_multi.py for the multi-site version) and the crossing configurations |
| doc/ | datasheet, design notes, plan review, the generators of the results table and plots, and the plots |

Design notes
============

These are the failures we met while building the first channel, each with its cause and fix. Figures come from schematic simulations with the kit's combined models. Scratch runs were not kept, and we say so where a figure comes from one.

Start-up detector released too early
------------------------------------

The first start-up detector had its release device (MS2) gated by vs. At ss, -40 C and 2.97 V it released at V near 1.65 V, and vo 20 us after the ramp passed 2.97 V was 0.746 V against 0.890 V final, a 16% error (scratch run of core and start-up without the buffer).

* Cause: the offset generator's mirror gate pgate rode up with vdd during the ramp. Q5 runs near 10 nA at that point (vo about 120 mV below VT0), so it took about 25 us to pull pgate down and let Q7 feed vogen.
* Fix: MS2 is gated by vogen, the last node of the loop to come up, so injection holds until the offset generator conducts. hoats_core brings vogen out as a port for this.

Buffer phase margin of 38 degrees
---------------------------------

The first buffer used one 2 um by 8 um nfet unit for the mirror and four for the second stage, with a 25 um square MIM capacitor and a 21 kOhm nulling resistor. Its loop gain by Tian's method at tt crossed unity at 660 kHz with 38 degrees of margin (scratch run).

* Cause: the four second-stage units carried 3.2 uA at a gm/ID of only 7, so the load pole (22.7 uS into 2.1 pF, 1.7 MHz) sat next to the 1 MHz gain-bandwidth.
* Fix: second-stage units of 4 um by 4 um and a 62 kOhm res_high_po zero on the load pole, with Cc kept at 25 um square (1.3 pF). The mirror moved to 3 um by 12 um, whose low gm keeps its offset small at the input. The stability bench now gives more than 70 degrees at every corner (results table in the README).

Core loop rang at 650 kHz
-------------------------

A 50 mV supply step at tt made vo ring at about 650 kHz with a decay time near 2.4 us, at every corner (scratch transient). The core is stable but barely damped. Supply rejection at 1 MHz was 19.6 dB at tt (psrr bench, signoff sim).

* Cause: the loop through vo, the offset generator, Q9 and the pbias mirror has its poles at pgate, vogen and pbias. By hand estimate from the operating point they all lie between 1 and 3 MHz, and none of them is dominant. A 1 pF test capacitor on each node in turn showed vogen as the most effective place (scratch runs).
* Fix: a 1 pF MIM capacitor on vogen makes that node dominant, and a second 1 pF on vo filters the supply path into the buffer. The core_step bench, added with the capacitors, prints the ring left 5 us after the step as a share of the first swing. It read 9.8% at tt without the capacitors and 0.06% with them, and the 1 MHz rejection at tt rose to 33 dB (signoff sim, schematic).

Damping capacitor stalled the start-up
--------------------------------------

Our first damping capacitor was 2 pF on vogen alone. It met the 30 dB stretch rejection, but start-up at ss_cold missed by far, with a 25% error 20 us after the ramp (signoff sim, schematic). Start-up passed with 1.27 pF and failed with 1.48 pF.

* Cause: the injector releases once vogen reaches about 0.65 V, while the final vogen is 1.09 V. After release V fell to 1.56 V, vo fell to 0.62 V and Q5 was nearly off at -40 C, so pgate stayed high and Q7 charged the large capacitor slowly. The core crawled back up over 20 us.
* Fix: 1 pF on vogen and 1 pF on vo. With the vo capacitor in place, start-up at ss_cold also passes with 1.48 pF on vogen (scratch run), so the chosen value has margin.

Bench traps
-----------

* ngspice drops `let` vectors when a new analysis starts. The start-up and supply benches keep operating-point values in `set` variables.
* A `save` line also limits what the operating point keeps, so every node that a bench reads after `op` is saved.
* Parameter names such as `a`, `b` and `ln` clash with parameters of the kit's models, so benches use whole words.
* Our first loop-gain script inverted the current return ratio and printed -60 dB at low frequency. Checked against a controlled source of gain 1000 driving a 1 kOhm to 10 kOhm divider (expected 59.2 dB), the corrected form is T = (Tv Ti - 1) / (Tv + Ti + 2) with Tv = -v(out)/v(inn) under voltage injection and Ti = -(1 + i)/i under current injection, where i is the current in the injection source.

Drawing the core
----------------

These came up while the three core cells were drawn in one script, layout/hoats_core.tcl, since split into layout/procs.tcl and one script a cell. Each was found by `signoff run signoff/hoats_core.toml --only drc,lvs` or by Magic itself, and none is left open.

* Via enclosure. The first hoats_feedback draw failed via.5a and via.4a in Magic and m2.5 and via2.5 in KLayout, because via1 and via2 were drawn with no metal pad beyond the cut. Fix: every via is drawn with square metal pads on both sides (0.5 um by default).
* MIM capacitors. The first hoats_offset draw failed capm.11, capm.2b_a and metal spacing around the two 1 pF capacitors. Fix: the metal3 pads that reach the top plates stay 1.5 um from the plates (capm.11 asks 1.34 um from a MIM to other metal3), the top plates are reached on metal4, and each bottom plate reaches the vss ring through its own metal3 tab.
* Device generators and units. The kit's generators draw devices with no metal1 or contacts, shifted, when Magic is set to `units microns`, which the extractor's draw had set for the centroid print. Merged naively, the offset and feedback units would have had no metal. Fix: the script returns to internal units around every generator call.
* Generated cell names. The kit names a generated device cell from a hash of its parameter values only, so two cells could be given one name for different devices. Fix: each parameter set is made once and reused, and the script stops if a name comes back for another set.
* Stale cells. A second run of the script loaded the .mag left by the first and drew over it. Fix: each cell's old .mag is deleted before it is loaded, and `make layout` starts from an empty build/layout.

Records outside CI
------------------

* The settle time of the 1 ms ramp is negative, because vout settles before the slow supply passes 2.97 V. signoff refuses a figure that meets a maximum by its sign alone, so the start-up benches list settle_time_us under as_printed.
* signoff's values.csv calls every row "schematic" while any cell is a schematic, and the start-up and buffer still are. Our first record on the extracted core was therefore filed under the schematic's name and overwrote it. Fix: runs/record.py names the netlist from the cells that signoff actually simulated (build/records/*/netlists), and the schematic record was made again.
* Once the drawn cells lost their estimated wire loads, the schematic alone gives 38 to 41 dB of rejection at 1 MHz, where the extracted core gives 32.6 to 34.3 dB (runs/extracted_against_schematic.md). The estimates had stood in for the layout's coupling well (32.4 dB at ff_hot with them in the first channel's CI run). The extracted figure is the one that counts.
* The record targets did not build the LVS netlists, which signoff needs for every drawn cell. On a clean tree `signoff sim` printed "there is no file build/lvs/hoats_extractor.spice", exited 0, and the record would have been a table of missing figures. Fix: every record target now depends on lvs-netlists.

The error model
---------------

These came up while the model bench (hoats/model_bench.py) was built, on the extracted core at tt with `signoff sim signoff/hoats.toml model --corner tt`.

* Block decks and mismatch. Each block is characterised in a deck of its own, read into the same ngspice session with `source`. With signoff's `.option seed`, every deck read starts the draws again, so a deck that places the five blocks in the channel's own instance order gives each device the draw it has in the channel (checked on the delvto of Q4A, MP1 and Q9E by hand first). The bench now prints every transistor's delvto in every deck and stops if one differs from the channel deck.
* A run took 7.5 minutes. signoff runs ngspice in HSPICE compatibility mode (`ngbehavior=hsa`), and there the unity-gain buffer, held at its own operating point at some temperatures, sent every point of an unrelated sweep into dynamic gmin stepping (4106 times in one run). The same decks ran in 9 s without that mode. Cause, found by dropping one block at a time: the buffer alone, in a deck with a 1 kOhm resistor swept beside it, repeats the gmin stepping at 75, 100 and 125 C. Fix: the buffer is last in the channel's instance order, so the sweep decks leave it out and a deck of its own takes only an operating point per temperature. Sweeps were also cut to 0.15 V either side of the loop's own port voltage. A run now takes about 12 s.
* Device fits stopped on their evaluation limit for Q3, which runs at four times the others' density. There n and the gain factor trade against each other, and n settles on its lower bound of 1.0 above 75 C, while the gate-voltage residual stays below 0.04 mV. Fix: a fit is judged by its worst residual (0.5 mV at most) instead of the solver's convergence flag.
* The planted fault first tried was Q4 with three units (K4 = 3 K1), alike in schematic and layout. It does not move the model's figure, because the core leaves its operating range: at tt vs rose from 1.028 V to 1.457 V and v to 2.915 V, as the offset generator's shift grows with vo (0.255 V to 0.499 V), and the benches report a dead core. The planted fault is Q4 with five units (tests/faults/q4_five_units.patch), which keeps the loop alive and moves the temperature error after trim to 10 C at tt (model bench on the patched copy, 3.2% extraction error at 27 C).
* Noise. The channel's output noise is 256 uV rms at tt, 27 C (1 Hz to 1 GHz, hold capacitor on vout). It is mostly white, about 250 nV per root hertz up to the buffer's bandwidth near 1 MHz, from the sub-microampere core. With the trim reading counted, 3 sigma is 0.8 K, the largest part of the model's temperature error. Averaging readings in the ADC's firmware lowers it.
* Q3's slope factor on its bound. Q3 runs at four times the density of Q1, Q2 and Q4, in strong inversion, where a 0.12 V window of its gate sweep fixes beta/n but not n and beta apart. Its fitted n ended on the lower bound of 1.0 at 50, 100 and 125 C at tt, with a gain factor 22% below Q1's for the same unit, while the other three devices fit n between 1.22 and 1.33. We tried a fourth parameter for mobility reduction, I = Ispec F^2 / (1 + theta 2 n UT F), on the sweeps of one tt run (scratch script, not kept). Q3's n then came off its bound (1.19 to 1.38), but theta ended on its own lower bound of zero at -40 and -15 C, and Q3's gain factor stayed 4 to 17% below Q1's. The extra parameter moved the degeneracy rather than removing it. We kept the three-parameter device, which matches the whole channel within 19 uV, and the fit now reports every parameter that ends within 1e-5 of its range from a bound. The model bench prints the count as bound_fits and names each fit in its log, and a test holds the report on a square-law device, whose n can only run to its bound. The fitted n and gain factor of Q3 are therefore curve-fit values near the loop's operating point and not device physics.

The enable
----------

The enable switches sit in hoats_startup and hoats_buffer, so the drawn core cells did not change. Each cell makes its own inverted enable with a minimum inverter. With en low, MS7 holds pbias at vdd, MS8 to MS10 (0.42 um by 8 um) pull v, vo and vogen to vss, MS6 opens the injector's source and ME3 pulls vout to vss. These came up while the circuit and its benches were built (signoff sim at the three corners and, outside CI, at the eight crossings).

* The detector node kick is left to rise to vdd through MS1 while MS6 holds the injector off. A clamp on kick would pass MS1's 1.3 to 2.8 uA with v at vss, and a live injector would set its tens of microamperes against MS7.
* The pull-downs are long, so that their off current with en high is about 0.2 pA each at ff, 125 C. Together with the other switches they move vout by 1.2 uV at ff_hot (about 0.001 K) and by 0.2 uV at tt and ss_cold. They still bring the 1 pF on vo and on vogen below 10 mV within 0.7 us.
* The off-current bench reads 1.5 nA at ff_hot, above the 1.1 nA of its own operating point with en low. Slow subthreshold tails are still settling 30 to 50 us after en falls, mostly pgate creeping towards vdd through Q6. At tt the figure falls from 0.58 nA to 0.20 nA between 30 us and 270 us after en falls (scratch run). The bench keeps the 30 us window, which is the shorter and harder one.
* The transistor models and the capacitance-only extraction leave out the n-well junctions to the substrate, which leak whether en is high or low, and the kit has no model for that junction. runs/off_current_junctions.md adds the deep n-well's diode in their place, sized from the drawn n-wells and estimated for the start-up and the buffer. It reads about 42 nA at ff_hot, most of it from the n-wells of the bias filter's 20 um by 20 um gate capacitors, which sit at vdd. That is under the 100 nA row, but the row as run does not see it.
* The rising en edge couples through the pull-down gates, so v dips to -0.27 V and vout to -20 mV for a few nanoseconds after a 2 us pulse. That is below the turn-on of any junction.

The noise bandwidth
-------------------

One reading's noise was 293 uV rms at tt and 309 uV at ff_hot, worst over -40 to 125 C (runs/noise_terms_unfiltered.md). These came up while the buffer's bandwidth was narrowed, with the model bench and scratch .noise decks that split the total by device at the three corners.

* The planned input filter (200 kOhm into 5 pF) with a 7.3 pF Cc gave 190 uV at tt, far from the 130 uV budget (scratch run). The terms showed what the budget had left out. The core's noise on pbias reaches vout through the output stage's current sources MP6A and MP6B above the buffer's loop bandwidth, and narrowing the loop made that path worse (119 uV of core noise at 27 C, more than half of it above 300 kHz). The output stage's own noise integrates to about gamma kT/C at the output whatever its gm (63 uV at 125 C), and the 62 kOhm nulling resistor added about 50 uV. Flicker over the whole band is 50 to 58 uV, mostly from the extractor's devices, and the worst temperature is 125 C, about 1.15 times the figure at 27 C. Fix: MP6A and MP6B take pbias through a poly RC (RB1, RB2 into 4 pF of pfet gate capacitance to vdd, so the bias follows the supply and the rejection holds), 4.3 pF of pfet capacitance in accumulation (MCO1 to MCO4, n-well at vss) loads vout, RZ fell to 34 kOhm, and the buffer's nfet mirror grew from 12 to 20 um long.
* With those, the first cut (input filter 269 kOhm and 7.3 pF near 80 kHz, bias filter 0.8 MOhm near 50 kHz) met the noise budget at 125 uV at tt and 130 uV at ff_hot. Its wake-up missed at ss_cold (1.10% 20 us after en rose) and at three crossings (2.1% at ss, 2.97 V, 125 C). The cause was the bias filter. While the injector holds pbias at 0.37 V, the filtered bias follows it down, and after release it took about 10 us to recover, while the output stage's excess current held vout 30 to 40 mV below its input. The input filter's 2 us added to that. Fix: the bias filter has two 134 kOhm segments (pole near 150 kHz) and the input filter three 67 kOhm segments (near 110 kHz). The wake-up then settles within 16.4 us at ss_cold and 17.3 us at worst over the crossings, and one reading's noise rose to 132 uV at tt and 137 uV at ff_hot, both under the 150 uV row (signoff sim of the wake-up at the three corners and the crossings, then the model bench). A lower input pole (95 um segments) had already failed the power-up start-up at ss_cold with 1.15% (scratch run).
* The model's trim error rose from 0.01 to 0.12 C at tt and 0.21 C at ff_hot. The longer nfet mirror moved the buffer offset by about 0.4 mV at 125 C, and the committed nominal curve still held the old output. Fix: `make curve` regenerated hoats/nominal_curve.csv from the final circuit, and the trim error went back to 0.01 C at tt.
* The model bench's split of the noise into terms stopped at tt and ss_cold, because one term read nan. The injector's series switch MS6 is fully on with no current while en is high, and the kit gives such a device negative thermal noise, whose square root ngspice prints as nan. Its share is negligible (the other terms add up to the total within 3e-11). Fix: a term printed as nan is left out and named in the bench's log, and the terms must still add up to ngspice's total within 1%.
* Not a failure: the ADC's tracking time grew from 5.4 to 7.9 us at worst, less than the buffer's fall in bandwidth suggested, because the 4.3 pF on vout supplies most of the hold capacitor's charge when the switch closes.
* Accuracy runs grew from a few seconds to as much as 3.3 minutes (ff_hot at -40 C). With the new buffer in the deck, every point of the reference's gate sweep went through dynamic gmin stepping under signoff's HSPICE compatibility mode, 1,502 times in one run, as the model bench had met before. Fix: the accuracy deck turns the channel's supply off once its values are read, and the sweep of the lone reference device then takes 6 s. The reference curve is the same within 1.5e-10 of its largest current.

Drawing the start-up
--------------------

hoats_startup is drawn by layout/hoats_startup.tcl from the kit's generators. Every unit keeps its schematic width and length, so no device is split. MS8 and MS9 form a lower row and MS10, MS2, MS3, MS6 and MS5 an upper row inside a p+ ring at vss. MS7 and MS4, with MS1 above them, sit in one n-well at vdd with an n+ ring. vdd and vss leave on metal1 straps along the top and bottom edges over the full width, and en, pbias, vogen, v and vo on metal3 straps at the left edge, where vo runs between two vss straps. The cell measures 24.37 um by 16.39 um (399 um2) and carries 69 fF of wiring (signoff run signoff/hoats_core.toml). The extracted wiring on kick adds up to 5.2 fF, close to the 5 fF estimate that it replaces.

The cell's own rows read as follows on the extracted layout (signoff run signoff/hoats_core.toml):

========= ====================== =============
Corner    Released, net pbias    Firing, injector
========= ====================== ====================
tt        0.00045 nA             45.6 uA
ss_cold   -0.000066 nA           39.9 uA
ff_hot    0.019 nA               46.8 uA
========= ====================== ====================

At ss_cold MS7's leakage into pbias outweighs the injector's, so the release row bounds the net current in both directions. With the start-up extracted, the channel's startup row reads 0.0378% at ss_cold (settled 13.2 us after t0), wake_up 0.163% at ss_cold (16.5 us after the en edge) and off_current 1.535 nA at ff_hot (signoff sim of each bench at that corner, extracted core and start-up, buffer schematic). The schematic start-up gave 0.0339%, 0.160% and 1.535 nA in the CI run of 4f4836c.

These came up while the cell was drawn, found by `signoff run signoff/hoats_core.toml --only drc,lvs` and by signoff sim.

* Thick-oxide notches. The first draw failed KLayout's hvi.2a at two places, between MS8 and MS9 and between MS8 and the p+ ring. Magic writes the thick-oxide marker of a generated unit in the unit's own cell, where it reaches 0.42 um from the axis of a 0.42 um wide unit, while the marker that the top cell adds across a narrow gap stops at 0.395 um. Each merged gap therefore left a notch 25 nm deep. Fix: MS8 and MS9 stand 1.2 um apart and 1.1 um from the ring, so that their markers stay more than 0.7 um apart and never merge.
* Cell outline. The marker reaches 0.185 um beyond MV diffusion, so with the p+ ring on the cell's edge the bounding box grew by 0.185 um on three sides and no strap reached the outline. Fix: the ring stands 0.185 um in from the edge.
* Planted fault. tests/faults/startup_gate_at_vdd.patch relabelled MS1's gate in the schematic only and rebuilt the simulation netlists. Once the start-up is simulated as extracted, the patched copy still started, with 0.0378% at ss_cold (signoff sim of the startup bench on the patched copy), so the fault would have escaped. Fix: the patch ties MS1's gate to vdd in the layout as well, and the fault rebuilds the LVS netlists and the layout. LVS still matches, the patched core stays dead, and `signoff run signoff/hoats.toml --only faults` catches both planted circuit faults.

Drawing the buffer
------------------

layout/hoats_buffer.tcl draws the buffer in two parts. The lower band holds the resistor array, the input pair in its tail well, the nfet mirror and the output stage in a p+ ring, and the supply well with MT, MP6A and MP6B. The upper part holds the four 30 um MIM stacks in two rows, Cc over MCO and the input filter's capacitor over MCB. Every unit keeps the width and length bin of its schematic device, and xschem/hoats_buffer.sch is split the same way. These came up while it was drawn, each found by `signoff run signoff/hoats_core.toml --only drc,lvs`, by the buffer_offset row or by the channel benches, and none is left open except the outline.

* Input pair in series units. MP1 and MP2 were first split into two 10 um by 4 um units in series, which keeps the width's bin. The buffer offset at tt moved from -0.80 to -0.52 mV (buffer_alone deck on the schematics, scratch run), because 4 um units fall in another length bin of the kit's models. Fix: two parallel 7.2 um by 11.52 um units, the same W/L in the same bin. The mirror keeps its split into two 3 um by 10 um units in series, which moves the offset by less than 0.01 mV, and the final schematic reads -0.79 mV at tt (same deck).
* Stacked MIM units. The m3_1 generator always draws its bottom-plate contact, a via3 strip under metal4 along one side, so an m3_2 unit placed straight over it would join out to comp. Fix: each m3_2 unit is turned and set 2.3 um towards the outside of its stack, which keeps its metal4 plate 1 um from that strip and its MIM layer 1.34 um from it (cap2m.11). The right stack is the mirror image of the left one, and the two strips meet in one via stack between them, which also takes the top plates down to the bottom plates.
* Via4 too small. The first middle via stack drew its via4 as a 0.8 um square, the size of the cut, and LVS found the m3_2 top plates on a net of their own. Fix: the via4 area is 1.18 um, the cut with its enclosure, as Magic draws its other contact types, and LVS then matched.
* Plates cut in two. With the middle via stack between them, the two halves of each row's metal4 plate were separate nets in LVS. A metal4 bridge round the end of the via stack then failed cap2m.11, because its arms came within 1.34 um of the m3_2 units. Fix: the halves of comp meet in a metal4 loop below the out row, joined at the plates' outer corners. The right half of filtered comes down the right edge in metal2 and back along the band in metal4.
* First DRC run. nwell.8 asks 2.0 um between HV n-wells, where the wells had 1.4 um. The resistor array stood 0.475 um from the tail well's n+ ring (poly.9 and rpm.3). The outer bottom-plate contacts of the two MIM rows were 1.59 um apart in metal5 (m5.2), and the middle metal4 pad was shorter than the contact strips beside it (m4.2). Fix: wells 2.0 um apart, the array 0.4 um further left, the rows 33 um apart and the pad as tall as the strips.
* Supply rejection. The first clean layout gave 48.8 dB at 1 MHz at tt, where the same netlist with its wiring capacitors taken out gives 72.7 dB (psrr deck of `signoff sim`, extracted, and a scratch rerun of that deck). The output stage's gate node bias follows vdd through the 4 pF of MCB only, so a few femtofarads from bias to any other net shift MP6A and MP6B's current. Taking the capacitors out one at a time showed bias to vss (37 fF, mostly MCB's gates under the supply row's vss plate), bias to out (7.5 fF, its riser under the out plate) and out to vdd (9.5 fF, the vdd riser under the same plate). Fix: a metal2 sheet at vdd over MCB, and both risers moved outside the out plate, to the left and right edges. The rejection is 54.7 dB at tt (`signoff sim signoff/hoats.toml psrr`, extracted), against the 30 dB row. What remains is spread over many small couplings of bias, at roughly half a dB per femtofarad.
* Not a failure: the wake-up at ss_cold settles in 17.3 us instead of 16.4 us and reads 0.26% 20 us after en rises, against 0.17% for the split schematic (`signoff sim signoff/hoats.toml wake_up`, extracted and with `--schematic`). The plates' edges add 300 fF from comp to out and 320 fF from filtered to vss (extracted), about 4% on Cc and on the filter capacitor, which slows both the input filter and the buffer. The start-up at ss_cold settles in 13.7 us with 0.06% (same run).
* Outline. The cell is 71.4 um by 108.2 um (7,725 um2 from signoff's area figure), against a target of 65 um by 80 um. The four stacks alone take 70.3 um by 63.9 um, because each m3_2 unit sits 2.3 um off its m3_1 unit and the rows are 33 um apart, which the 2.0 um between MCO's and MCB's n-wells sets. The 3,200 um2 of MOS gate fills the area under them, so the active devices and the resistor array need a band of their own, 44 um tall with the 2.0 um well spacings. The channel then comes to about 12,600 um2 with the core's 4,867 um2, before the start-up.

The buffer_offset row reads -0.79 mV at tt, -0.58 mV at ss_cold and -1.24 mV at ff_hot on the extracted cell. On the channel with the buffer extracted, the phase margin at ss_cold is 84.5 degrees (stability bench), the extraction error at tt is 0.57% at 27 C and 0.84% at 125 C (accuracy bench) and one reading's noise at ff_hot is 135.1 uV against the 150 uV row (model bench), each from `signoff sim signoff/hoats.toml` with `--samples 0`.

Drawing the macro
-----------------

layout/hoats.tcl places the five leaves into one top cell, hoats, and wires them with straight metal. The buffer sets the macro's height (108.2 um). Left of it the feedback row stands on end, so that its five straps run the full height, and beyond a vertical vo channel the offset generator sits above the extractor and the start-up. vo runs in metal3 between two vss tracks from the buffer's input to the offset generator's strap, and the start-up and the buffer take it in metal4 between vss lines. Every other connection is a metal4 line across the column onto a strap of the feedback row, which has no metal4 of its own. These came up while it was drawn, found by `signoff run signoff/hoats_macro.toml --only drc,lvs,lef`, and none is left open except the area.

* Resistors lost their implant. The first macro GDS, written by the same Magic run that had written the buffer's GDS, left out the high-resistance implant (GDS layer 86/20) of the buffer's res_high_po units, and LVS read them as res_generic_po. A fresh Magic that loads the saved .mag and writes the GDS keeps it. Fix: layout/draw.tcl saves the macro only, and layout/views.tcl writes its GDS and LEF in a second Magic run. Every cell that appears in more than one GDS of `make layout` now has the same layers and shape counts in each.
* Small metal3 pads. The via stacks onto the feedback row's pbias strap had 0.42 um metal3 pads under the 0.24 um2 minimum area (m3.6), and the en line's riser stopped at its corner's centre line, which left a metal4 notch under 0.3 um (m4.1). Fix: a 0.6 um metal3 patch along the strap under each stack, and the riser runs to the far edge of the line it turns into.
* Area. A first placement with the feedback row along the bottom edge and the extractor, offset generator and start-up on a horizontal channel above it came to 97.5 um by 77 um for the core, DRC and LVS clean without the buffer. With the buffer (71.4 um by 108.2 um) beside it, the macro would have been 170.4 um by 108.2 um, about 18,400 um2. Standing the feedback row on end fills the buffer's height and gives 142.1 um by 108.2 um, 15,382 um2 (runs/macro_wiring.md). That is still over the 12,000 um2 that the plan allows the drawn channel, because the five leaves alone cover 12,991 um2 (signoff's area figures), of which the buffer takes 7,725 um2. The row macro_area prints the figure as a target and the miss stays in signoff/pending.

Records on the extracted channel
--------------------------------

* Filter noise term lost. With the buffer extracted, the noise record gave the input filter's resistors 0.0 uV and the buffer the rest (runs/noise_terms.md of commit 1df62fc), because the model bench found them by their schematic names, which Magic's netlist replaces by numbers. Fix: hoats/model_bench.py traces the filter from inp to filtered through nets that only two resistors share, in whichever netlist it is given, and fails where the chain branches. The total was right all along, as the terms must add up to ngspice's own.

The multi-site version
----------------------

Four sites (spice/hoats_site.spice, the drawn core and start-up with 0.4 pF of route on vo) and a hub (spice/hoats_hub.spice) make up hoats_multi. The hub holds its own core and start-up, which bias the shared hoats_buffer and are the fifth selection, six level shifters (xschem/hoats_shifter.sch), five nfet pass switches onto the buffer's input filter, and hoats_alive. Figures here come from `signoff sim signoff/hoats_multi.toml` of each bench with the five drawn leaves extracted and the shifter and alive leaves as schematics. These came up on the way.

* Switch gate lifted by a fast vdd ramp. The first shifter drove the switch gate straight from its latch. During a 10 us vdd ramp with vccd down the gates reached 0.85 V at tt and 0.89 V at ff_hot, and a 1 us ramp took them past 1.2 V, because node a lags vdd and MP2 conducts before MK turns on. Fix: an output inverter on node a with a long pull-up (MP3, L 4) and a wide pull-down (MN3), so the gate stays low while a is above MN3's threshold. The gates now peak at 0.25 V at worst, and the latch still flips only once vccd passes 1.45 to 1.48 V.
* Off-state pull current. One L 20 pfet from vdd to node a, gated by vccd, passed about 220 nA at ff 125 C whenever the input is high, which with en low is the hub's own switch. Fix: two L 20 pfets in series, 112 nA at ff 125 C. The multi_off_current row reads 123 nA at ff_hot against 500 nA.
* False alive during a vccd ramp. The alive inverter's pfet (W 0.84, L 0.5) followed vccd faster than the L 20 load could hold node dead, so alive rose to 0.99 V at tt and 1.22 V at ss_cold for 650 to 900 ns in every order with a vccd ramp, with the core off. Fix: MA3 lengthened to L 8 and MA4 widened to W 0.84. alive now stays below 0.53 V. It switches at vogen between 0.60 and 0.87 V, below the working vogen of 0.94 to 1.09 V.
* Mux settling set by the site. From a filter resting at 0.55 V, selecting site 0 at ss_cold pulls its vo down by 166 mV and its v from 2.17 to 1.73 V, and vout takes 48.9 us to come within 0.5 mV, against the 50 us row. Switches of W 1, 2 and 4 um settle in 48.84, 48.67 and 48.67 us, because 3 kOhm of switch is nothing beside the filter's 200 kOhm, and the site's route capacitance is not the cause either (49.0 us without it). The site's core loop takes about 40 us to recover. The hub's own core settles in 35.0 us. In a scratch run, 2 pF from a site's pbias to vdd cut the settling to 43.0 us, which is the lead for more margin. We kept W 1 um, L 0.5 um, which is 2.8 to 3.7 kOhm closed and leaks 30 pA into the mux node from the four open switches at ff 125 C (6 uV through the filter).
* Buffer offset in the mux bench. The buffer's own offset (about -0.8 mV at tt and -0.6 mV at ss_cold) keeps vout more than 0.5 mV from the site's vo at every corner, so a band centred on vo alone never closes. Fix: the band is centred on the site's vo just before its switch closes plus the buffer's offset, both from an operating point of the same deck with that site selected, which is the value a settled reading gives.
* Ground shift. With star returns of two 2 um tracks (24 Ohm), a 5 mV lift of a site's local ground through 500 Ohm of substrate moved vout by 0.229 mV. The kit states no substrate resistivity, and the row would fail below 216 Ohm. Fix: two 6 um tracks (8 Ohm), 0.079 mV, and the row holds down to 72 Ohm.
* Bench traps. In ngspice `let x = a > b` takes `>` as a redirection and leaves x unset, so comparisons in `let` are written with gt and lt. Sweeping the reference nfet with the whole unpowered multi-site sensor still loaded took about 25 iterations a point and 22 s a run under signoff's HSPICE mode, so the accuracy command loads the reference as a second circuit in the same session (3.5 s a run, the same threshold).

Not a failure, but a user needs it: the supply rejection against frequency falls from 67 to 73 dB below 1 kHz to its lowest, 38.4 to 41.6 dB, near 200 kHz, peaks sharply near 700 kHz, and is 50 to 55 dB at 1 MHz. Through the mux it is within 1.3 dB of the single channel (runs/psrr_sweep.md of commit 858432b, extracted leaves, the interface leaves as schematics). The 1 MHz row alone therefore overstates the rejection a sampled reading sees in the 100 kHz to 500 kHz band.


The select sequencer
--------------------

rtl/hoats_sequencer.sv, its bench and reset test, its flow and the sequenced bench came with these failures. Figures come from `signoff sim signoff/hoats_multi.toml` of each bench, the drawn leaves extracted and the interface leaves as schematics, and from flow/run_flow.py.

* Gap count wrapped at zero. The gap counter was compared with `COUNT_BITS'(BBM_CYCLES - 1)`, which at a count of 0 wraps to 1023, so the planted fault bbm_count_zero would have given a gap of 1024 cycles instead of none, and would have made the sequencer safer rather than broken. Fix: the comparison is made in int. A count of 0 now leaves the one cycle that the change of state itself takes (100 ns), which the self-checking bench flags at once.
* Reset straight onto the hub. The first RTL reset switch_on to the hub's own switch, so a reset in operation moved the switches from a site to the hub with no gap. Fix: reset opens every switch, and the hub's own closes after the gap, as when enable falls. The bench's model and its gap check count reset as open.
* Ready high over a collapsed supply. In the sequenced bench, with vdd dipping to 0.5 V, ready stayed high for 8.6 us after the dip began at tt (scratch run of the deck), because the hub's vogen decays for about 9 us and alive followed it. Fix: MA5 in hoats_alive, an nfet gated by vdd in series with the sense device, drops alive once vdd falls below a threshold voltage, 1.1 us after a dip with a 1 us edge (same deck). A sag at the slew of the 10 us supply ramp moves vout by 0.9 mV before vdd leaves its range and keeps ready high for 7.4 to 8.6 us with vdd below 2.97 V, so the figure ready_accuracy reads vout only while both supplies are within 1% of their level. The same figure over the whole dip is printed by the stretch row ready_accuracy_dip and stays open in signoff/pending, because a brown-out detector near 2.8 V is not built.
* d_cosim cannot take back a step. The code model advances Icarus to each analog time point and has no way back, so a step that ngspice rejects after an output event ends the run with "time reversal in Icarus Shim VPI". It happened when a switch closed 1 us after enable, while all five cores woke from en, at 50 ns, 20 ns and 10 ns steps depending on the corner. The bench first closed the switch of the second power-up 20 us after enable, once the cores had woken. That no longer helps since a select of 5 to 7 closes the hub's switch 1 us after enable (see below), and the fix is now in the model: every sequencer output leaves 30 ns after its clock edge (delay=30n), longer than the bench's largest step of 20 ns, so no analog step is ever cut for an output event.
* Flow report stage. The first corner report called `sta::find_corner`, which this OpenSTA no longer has, and the rerun reported success with an empty report because make took the failed stage as done. Fix: the hook uses `worst_slack` with `-corner`, and the bench empties its work folder before every run.
* Not a failure: at 25% utilisation on a 100.6 um square die the router clears its first 85 violations in four iterations, and hold repair after the clock tree fixes ten hold misses at the 0.1 ns margin.

The filter at every core
------------------------

The input filter moved from behind the switches to every core (hoats_filter at each site, the buffer's own filter for the hub's core), with the buffer's filter output and its input pair's gate on pins of their own. Figures come from `signoff sim` of each bench, the drawn leaves extracted unless said otherwise, and the interface leaves and the filter as schematics.

* Accumulation at ff_hot. The filter's MOS capacitors are pfets with their well at vss and their gate on the output, as the buffer's output load. At ff and 125 C their flat-band point nears the signal range, and one unit keeps only 81% of its capacitance at 0.55 V (88% at 0.61 V, ff_hot's working vo), against 98 to 99% at tt and ss (scratch .ac runs of one unit). Fix: the pfets carry only 36% of the 7.3 pF, under two 24 um MIM stacks that carry the rest, so the filter spans 6.25 to 7.92 pF over the corners and the range, inside the 6.43 to 8.16 pF of the all-MIM filter it replaces. Its pole is 118 kHz at tt and 135 to 146 kHz at ff_hot (scratch runs of the filter alone).
* Buffer's gate port at the wrong height. The buffer's script reuses gate_y for the enable stack and the capacitor gates, so the first gate label landed on the wrong line. Fix: the pair's gate line is pair_gate_y. LVS of the buffer and of the macro both pass, and with the macro's tie bar removed its LVS fails on filtered, as it should.
* The hub's own core settles slowest. The select shares the mux node's charge (about 0.15 pF) with the selected filter, a dip of about 7 mV that the filter's 200 kOhm refills from the core's vo in 5 us. At the hub that core also biases the buffer, and its pbias moves by +6.5 mV and then -1.7 mV over about 10 us, so the buffer's currents move while vout settles. A step up onto the hub takes 8.7 us at ss_cold against 5.6 us onto a site (mux_step, extracted). In a scratch run that biased the buffer from a separate, unloaded core, the hub case took 5.4 us, the same as a site. We kept the circuit, because the fixes are a sixth core (area and current) or an RC on the tail's bias (wake-up time and supply rejection), and the row is met at every corner.
* Route coupling and the time step. In the route coupling bench the ADC's held value moved by up to 25 uV from one sample to the next with no aggressor at all, because the charge that the opening switch injects into the hold capacitor depends on where the time steps fall. Fix: the deck runs at reltol 1e-5, which brings that spread to 2 to 4 uV at about the same run time. mux_step gives 8.126 us against 8.122 us at the default tolerance (ss_cold, schematic), so the other decks keep it.
* Where the coupling lands. 5 fF at the hub's end of the route puts each edge's charge onto the mux node and the input pair's gate, while at the site's end the filter's 7.7 pF takes it. At tt vout ripples by 203 uV peak to peak with the coupling at the hub's end against 47 uV at the site's end, so the bench couples at the hub's end. The held samples move by at most 21 uV (ff_hot).
* Start-up and power-up slower. Every core now charges its own 7.3 pF through 200 kOhm from its vo as it starts, the hub's core included, which ran unloaded while its switch was open. alive's delay at ss_cold rose from 5.5 to 10.3 us, the start-up error 20 us after t0 from 0.27 to 0.45%, and the highest output 10 us after the enable falls from 5.2 to 14.4 mV (schematic runs at ss_cold against the same benches of commit 1b38d46). Each is still within its row, and the start-up and enable-fall benches now read every core's own vo and every filtered output.
* Ready check blind to the switch's drag. The first check against the core's filtered output compared both at the same instant. Closing the switch onto site 0 from the 0.55 V stand-in pulls the site's filtered output down by 4.7 mV at ss_cold, and it was still 0.21 mV off when ready rose, with vout following it, so the check read 0.098 mV where vout was 0.304 mV from the site's settled value (sequenced bench, schematic). Fix: each window is judged against the core's filtered output at the window's last sample with steady supplies, where it has settled, which also catches a core still recovering when ready rises after a dip.
* Offset taken by rounding noise. The buffer's offset is one figure for the run, vout less the mux node at the end of the longest ready window. Nine windows are 68.9 us long, so a float comparison of their lengths picked one by rounding. Fix: lengths are compared to the nanosecond and the earliest of equals wins.
* Planted logic fault with fuzz. The patch bbm_count_zero took the SETTLE_CYCLES line as context, so it applied only with fuzz 2 once that line changed. Fix: the patch is refreshed with every change of the counts, and applies cleanly.


Supply rejection across the band
--------------------------------

The rows psrr_band (single channel and through the mux, at least 50 dB from 10 Hz to 10 MHz) and sag_response (vout's largest move while vdd sags from 3.63 to 2.97 V at 0.33 V/us and back, at most 0.25 mV) were added with benches/multi/sag.sp, and psrr_band reads the lowest point from 10 Hz to 10 MHz of the rejection sweeps (benches/psrr_sweep.sp and benches/multi/psrr_sweep.sp, now at 40 points a decade). Copies of the sweeps first served the band row and were folded back into them. Neither is met, and both stay in signoff/pending. We traced the paths first, on the circuit as it stood before the cascode Q12 below. The figures below come from `signoff sim` of the new benches, and the path figures from scratch copies of the psrr_sweep deck of `signoff sim signoff/hoats.toml psrr_sweep` at one corner, with ideal capacitors added to the netlist. Those scratch runs were not kept.

The new rows read as follows.

========================== ========= ========= =========
Row, netlist               tt        ss_cold   ff_hot
========================== ========= ========= =========
psrr_band, extracted       40.7 dB   41.6 dB   39.6 dB
psrr_band, schematic       48.6 dB   49.5 dB   47.4 dB
psrr_band mux, extracted   41.2 dB   42.0 dB   40.0 dB
psrr_band mux, schematic   48.4 dB   49.3 dB   47.0 dB
sag_response, extracted    3.04 mV   2.82 mV   3.41 mV
sag_response, schematic    1.55 mV   1.43 mV   1.75 mV
========================== ========= ========= =========

"Extracted" is the five drawn leaves extracted with capacitance, and "schematic" is `--schematic`. The multi-site runs have the level shifters, alive and the filter as schematics in both cases.

* The core's current moves with vdd. pbias sits 1.24% of the ripple away from vdd at DC, 3.5% at 100 kHz and 4.6% at 200 kHz (tt, extracted), because vogen moves at -44 dB at DC and -30 dB near 200 kHz and Q9 turns that into current. Much of it enters at the offset generator's mirror gate (pgate), which lags vdd. With pgate tied to vdd for ac the rejection at 200 kHz rises from 40.7 to 47.7 dB.
* The output stage's current sources take that error. MP6A and MP6B see 3.0% of the ripple between gate and source at 200 kHz through the bias filter. With their gate tied to vdd for ac the rejection at 200 kHz rises from 40.7 to 54.6 dB at tt. The tail MT adds little on its own (40.3 dB with its gate tied), and moving it onto the filtered bias changes nothing (41.0 dB).
* A slower bias filter alone helps little. Four and ten times RB give 45.2 and 47.5 dB at 200 kHz at tt, because the bias node's couplings in the layout (11.5 fF to vss, 3.9 fF to out, 2.8 fF to comp) then set the error, and a slower filter is what failed the wake-up before (see the noise bandwidth). A second 4 pF from bias to vdd halves both the filter's pole and the share of those couplings.
* The extracted core loses more near 200 kHz than the extracted buffer. The schematic offset generator in the otherwise extracted channel gives 45.1 dB at tt and 43.9 dB at ff_hot, against 40.7 and 39.6 dB, and pgate's wiring to vss, vo and vogen (5.2, 2.5 and 2.2 fF) costs 0.7 to 1.1 dB each. With the schematic buffer and the extracted core the channel still reads 41.5 dB at tt. A second 4 pF of MCB, with the buffer's wiring capacitors from bias to vss, out and comp, from out, tail and filtered to vdd taken out, reads 45.5, 46.4 and 44.3 dB at tt, ss_cold and ff_hot, so the drawn offset generator must be mended as well.
* Above 3 MHz the extracted channel stays near 46 dB whatever the bias does. The buffer has no loop gain there, so vout is the divider of its couplings to vdd against its load. The bench's own ADC switch (its gate, and its pfet's well on vdd) and en take 2.4 dB of it, and the wiring's out to vdd (4.8 fF), bias to out (3.9 fF) and tail to vdd (2.3 fF) 3.8 dB (tt, with bias and MT's gate tied to vdd for ac). The schematic reads 55 dB at 10 MHz.
* The sag row asks far more than the band row. A flat 50 dB would move vout by 0.66 V times 3.2e-3, 2.1 mV, so 0.25 mV needs about 68 dB from DC to a few hundred kHz. The DC rejection is only 67 to 73 dB, and the multi-site line_regulation row reads 0.256 mV at ss_cold for the same 0.66 V held (CI run of 6471fac).

What each candidate gives on the lowest rejection from 10 Hz to 10 MHz (scratch runs as above, at 20 points a decade, so within 0.1 dB of the band bench's 40):

============================================ ========= ========= =========
Change                                       tt        ss_cold   ff_hot
============================================ ========= ========= =========
none, schematic                              48.6 dB   49.6 dB   47.4 dB
4 pF more from bias to vdd, schematic        52.4 dB   53.3 dB   51.2 dB
and 2 pF from pgate to vdd, schematic        54.0 dB   54.5 dB   53.1 dB
none, extracted                              40.7 dB   41.6 dB   39.6 dB
4 pF more from bias to vdd, extracted        44.5 dB   45.4 dB   43.4 dB
and 2 pF from pgate to vdd, extracted        45.6 dB   45.5 dB   44.8 dB
bias and MT's gate ideal, extracted          47.7 dB   47.9 dB   46.7 dB
and 4 pF more on vout, extracted             51.7 dB   51.8 dB   51.2 dB
============================================ ========= ========= =========

On the schematic the smallest fix is a second 4 pF of MCB, which meets 50 dB at every corner. On the extracted channel it is not enough. Closing the band there takes a bias that follows vdd far better than a second 4 pF gives, more load on vout and quieter wiring of vout, bias and tail. Even with the bias and the tail's gate ideal, 4 pF more on vout leaves only 1.2 to 1.8 dB of margin, and each 4 pF of MOS capacitance is about 1,600 um2 of gate in a buffer that already sets the macro's height. None of these brings the sag near 0.25 mV, since that needs about 68 dB down to DC, so the sag row's limit needs review against the line_regulation figure before the circuit is changed for it.

The cascode on Q5
-----------------

The offset generator's mirror gate pgate carries only Q5's current, about 0.16 uA at tt, so its impedance is high and any charge that reaches it as vdd moves turns into a current error in Q7 and, through vogen and Q9, in pbias and vo. Probes on scratch copies of the extracted band deck showed that the charge came mostly from Q5's twelve drains and their strap (junctions, gate-drain overlap to vo, and 5.2 fF of wiring to vss). Ideal cascodes on the other current paths of the core (Q7, Q9 and Q11, schematic) each moved the dip near 200 kHz by less than 1 dB, though with Q5's they lifted the rejection at DC by 25 dB.

Q12 (1.5 um by 2 um) now sits between Q5's drains and pgate with its gate at v, which moves with vdd far less than pgate does. Q5's drains stay near 0.93 V, and Q12 keeps 0.78 V across it at ss_cold. vout moves by less than 0.1 mV at every corner. hoats_offset gains the port v, which leaves the cell's right edge in metal3 and meets the feedback row's v strap above it. The cell keeps its outline.

The band rows gain 4.0 to 5.0 dB and the schematic meets 50 dB at every corner, but the extracted channel still reads 45.7, 45.6 and 44.6 dB (runs/psrr_band_attempts.md). The rest is in the buffer and in the wiring. With one wiring capacitor taken out at a time from scratch copies of the ff_hot band deck of the drawn channel, none moves the figure by more than 0.5 dB. The largest are pbias to vogen (2.8 fF) and to vss (11.1 fF) in the feedback row, and filtered to vdd (9.2 fF) and bias to vss (11.6 fF) in the buffer, and the channel stays near 45.5 dB at 10 MHz whatever the core does. Two scratch attempts that add capacitor rows to it are recorded in the same file. The one that meets needs two more rows, and its scratch netlist holds none of their wiring.

* Model bench broken by the new port. The model bench's block deck instantiates hoats_offset by its old ports, so ngspice stopped on the first device. Fix: the block deck gives Q12's gate its own source, set to the loop's v at every temperature like the other forced ports.
* A capacitor on pgate stalled the wake-up. 2 pF from pgate to vdd gave 3 dB of rejection, but the wake-up read 2.6% at ss_cold (scratch run), because Q5's 0.16 uA must then pull 2 pF about 1.15 V below vdd before Q7 conducts. Fix: none on pgate. The cascode removes the charge instead of swamping it.
* A slower bias filter has a wake-up cliff. With all eight RB units in res_xhigh_po and 4 pF more from bias to vdd, the wake-up at ss_cold read 44% (scratch run). The bias was still 0.1 V above its final value when the injector released pbias, so MP6A and MP6B, starved, lifted vout to only 0.50 V by 20 us after en rose. With half the RB units in res_xhigh_po, 0.6 times that time constant, it read 0.61%. Fix: none in the circuit. Any slower bias filter must pass the wake-up at every crossing before it is drawn.

The supply-good alive
---------------------

hoats_alive now compares a divided vdd with vs of the hub's own core and keeps the release on vogen in series (R30). The comparator is a pair of nfets with its tail at vss, and it trips when the tap falls to about 170 mV above vs, near 2.6 vs. vs falls with temperature and process as the core's own headroom does, so the trip follows the supply at which vout fails (R24, R31). A trip empties a small capacitor at once, and alive returns only after it has charged again from a copy of pbias, so that no fall is shorter than a housekeeping clock period (R25). Figures come from `signoff sim signoff/hoats_multi.toml` of the brownout, alive_dips, power_up, mux_step, multi_current and sequenced benches on commit 551eb06, the drawn leaves extracted and the interface leaves as schematics, unless a scratch run is named. These came up on the way.

* False alive on the ramp. With MA6 of W 4 in series with the release, a mismatch sample at ss_cold raised alive for 40 ns at 8.1 us, on the supply ramp and with vogen at 25 mV (scratch rerun of the brownout deck of that sample). As good fell from 2.5 V, MA6 threw its charge onto sense, which went to -0.56 V, so MA1 conducted with its gate at vss and pulled dead to 0.33 V. Fix: MA6 is W 1, and MA7 holds dead at vccd while good is low. alive now rises first after the core has settled, in every sample at ss_cold.
* Trip too close to the ss_cold supply. The first divider put the trip at 2.78 V at tt, 27 C and 2.88 V at ss_cold, -40 C, where alive rose again at 2.955 V on the 10 mV/us ramp, 15 mV below the corner's own supply, so one sample more could have held alive low at ss_cold for good (brownout, scratch runs of the first cut). Fix: the divider's bottom was lengthened. The trip is now 2.68 V at tt, 27 C and 2.81 V at ss_cold, -40 C, and alive rises again at 2.895 V at most over the samples at ss_cold.
* Trip kicked the hub's pbias. The comparator's loads and the stretch pull-up first had their gates on pbias, and the 2.6 V swing of their drains moved pbias by about 6 mV as they left saturation. vout jumped by +0.4 mV and then -0.22 mV at the trip, which the bench read as vout leaving its band 34 mV below the trip in one sample at ff_hot (scratch rerun of that sample's deck). Fix: every gate on the bias takes a local copy through 2.2 MOhm (RP1 to RP4) with 0.3 pF to vdd (CP).
* Short alive on a collapse. MA5, a device gated by vdd in series with the release, opened only while vdd was below its threshold, so a 300 ns dip that fell to 0.5 V and rose slowly to 2.0 V before it returned held alive low for 103 ns at ff_hot, 125 C (scratch dip deck), short enough to fall between two clock edges. Fix: MA5 is replaced by a detector of a collapsed vdd on vccd (MV1, MV2) that empties the stretch capacitor through MG, so a collapse goes through the same stretch as a trip.
* Dips missed by a pfet pair. The first comparator was a pfet pair with its tail 1.86 V above vss. In a 100 ns dip to 2.0 V at tt, vs moved only from 1.028 to 0.954 V and the tap fell 50 mV below it, but the tail lost its headroom and cmp fell by only 0.15 V, so no dip to 2.0 V of 300 ns or less was seen at any corner (alive_dips on commit 3c6ab94, and a scratch dip deck). Fix: an nfet pair with its tail at vss, which keeps its current through the dip.
* Pair's gate charge on vs. The first nfet pair had 160 um2 of gate on vs, and cmp's swing through its drain kicked the hub's core, so vout left its band 5 mV below the trip at tt (brownout, scratch run). Fix: MK, a cascode with its gate on vccd, holds the pair's drain still, and the pair shrinks to 17 um2 on vs. The failure supply is back at 2.40 V at tt, 27 C.
* Mirror held on by its own gate. With a 1:1 mirror of W 2, L 8, the diode's node charged so slowly after the tap fell that the output device kept sourcing the tail's current, and a 100 ns dip to 2.0 V was still missed at tt (alive_dips, scratch run). Fix: a mirror of W 1.68 and W 0.42 at L 4, so the output sources only a quarter of the diode's current and cmp falls as soon as the tap drops. The ratio also adds to the pair's offset, which now rises with temperature enough to hold the trip within 57 mV from -40 to 125 C at tt.
* Bench trap. A measure that fails leaves the vector of the same name untouched in ngspice, so the brownout deck sets t_trip to 0 first and counts a fall missed down to 2.0 V as a trip at 2.0 V. The planted fault then gives a failing figure instead of a void run.
* Not a failure: alive now also waits for good, which charges CS from the core's bias once the core runs, so alive's delay at ss_cold is 14.3 us against 10.6 us before (power_up). The row allows 20 us. The mux step at ss_cold settles in 8.75 us against 8.70 us, and the whole version draws 24.4 uA at tt against 23.7 uA, and 123 nA with en low at ff_hot (mux_step and multi_current). The first ready at ss_cold comes at 48.7 us against 45.5 us, and the sequenced bench still sees its ten ready windows at every corner.
* Not met: a dip to 2.0 V of 100 ns leaves alive high at ff_hot, 125 C, and one of 30 ns at tt and at ff_hot (alive_dips). cmp moves on the tail's current alone, and at ff_hot the trip lies closest to 2.0 V, so the overdrive is least there. A larger tail would catch them, but the whole leaf already draws 0.84 uA at ff_hot, -40 C against its 1 uA row.
* Rejection lost to alive's bias. With the supply-good alive in the hub, the band rejection through the mux fell from 45.0 to 43.3 dB at ff_hot and the sag moved vout by 2.30 mV against 2.03 mV (CI run of commit 7a14531 against the runs of runs/psrr_band_attempts.md). Scratch runs of multi_psrr_band at ff_hot with alive's inputs fed through ideal buffers found the cause: with vs buffered it read 43.3 dB, with pbias buffered 45.0 dB. alive's local copy of pbias (RP1 to RP4, 2.2 MOhm, into CP, 0.3 pF to vdd) draws vdd's ripple through CP into the hub's pbias. Not fixed. A larger RP slows alive's bias at power-up, where alive_delay already reads 14.3 us against 20 us at ss_cold, and CP to vss would starve the comparator's tail during a fast dip. The rows stay open with the rest of the band (signoff/pending).

Recovery after a dip
--------------------

After alive returns, ready now waits RECOVER_CYCLES of its own (R26), and alive's fall clears both synchroniser flops at once (R25). The count is sized on benches/multi/partial_dip.sp, which drops vdd to 2.0, 2.3 and 2.6 V for 1, 3 and 8 us and times vout back to 0.5 mV of its value before the dip, from the end of the dip's bottom, with site 0 and the hub's own core selected. These came up on the way.

* Windows that ran into the next dip. The first partial-dip deck looked for vout outside its band over 90 us after each dip, 100 us apart, so the window took in the start of the next fall and three dips read 90 us at tt (scratch run). Fix: the window is 75 us and ends ahead of the next dip.
* Count sized on a circuit that then changed, twice. On the first cut the worst return was 8.9 us (ff_hot, a dip to 2.0 V for 8 us), and the count was 110 cycles. With Q12 on the offset generator the worst fell to 7.4 us at the same dip (scratch runs of partial_dip at the three corners on commit 4d0b84b), and the count became 90 cycles. The supply-good alive then took vs and pbias of the hub's core, and the CI run of commit 7a14531 read 7.93 us at ss_cold against the row's 7.5 us, so the count is now 96 cycles (9.6 us) and the row holds the bench to 8.0 us. Fix for the process: the count is sized from the CI run of the landed circuit, with every leaf that loads the hub's core in place.
* Settle count's margin eroded. With the cascode Q12 and the supply-good alive the worst mux settling rose from 8.7 to 8.80 us (ss_cold, a step up onto the hub's own core, CI run of commit 7a14531), and the settle count of 105 cycles was 1.19 times that. Fix: 106 cycles (10.6 us).
* Partial dip unseen by the first alive. With alive on the release and a threshold voltage of vdd, the sequenced bench's dip to 2.3 V for 3 us left ready high, and the bench counted 17 ready windows where 18 are due (sequenced at tt, scratch run). Fix: the supply-good alive above, which takes ready low on every dip of the bench at the three corners.
* Not a failure: the start-up count restarts with alive too, so after a dip ready comes back 30 us after alive returns and the recovery count is not the longer one. It guards the reading should the start-up count be cut.
* Not met: on a fall of vdd at the slew of the 10 us ramp, vout has moved 0.8 mV at ff_hot when vdd is 0.2 V below its level, long before any trip below 2.97 V, so at ff_hot ready stands for about 3.3 us over a reading more than 0.5 mV off, and up to 3.4 mV off (ready_accuracy_dip, runs/ready_accuracy_dip_attempts.md).

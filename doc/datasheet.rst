HOATS hot-spot temperature sensor
=================================

HOATS reads the local temperature of a SKY130 transceiver through the threshold voltage of its own nfet_g5v0d10v5 devices. A self-biased extractor of four unit devices settles at the zero-bias threshold VT0, and a unity-gain buffer delivers it to the housekeeping ADC. One channel sits beside each PA and synthesizer. The output falls by about 1.43 mV/K, and process spread moves it by an offset only, so the ADC's firmware needs one trim point at 27 C. The channel runs from the 3.3 V rail, draws about 8.5 uA, and draws under 2 nA with its enable pin low on the transistor models, which leave out the n-well junctions (Wake-up and off state).

The extractor's Q1 and Q2 carry one current, so vs = v/2. Q3 sits on Q4, which is four units wide with its gate at vs, and square law then gives vo = 2 vs - VGS3 = VT0 for any v between 2 VT0 and 4 VT0. The offset generator returns vogen = vo + n UT ln(24) in weak inversion, and the current feedback moves v until vs = vogen. Q2 and Q4 therefore run at an overdrive that grows with absolute temperature, from about 196 mV at -40 C to 336 mV at 125 C. A static start-up circuit removes the all-off state, and the buffer is a two-stage Miller amplifier biased from the core's own pbias. An RC filter of 200 kOhm and 7.3 pF ahead of the buffer and a 7.3 pF Miller capacitor narrow the output's noise bandwidth to near 110 to 160 kHz, which keeps one reading's noise below 140 uV rms.

Block diagram
-------------

::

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

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd
     - supply
     - 3.3 V rail, 2.97 to 3.63 V
   * - vss
     - ground
     - ground, the only net that taps the substrate
   * - en
     - input
     - enable, 3.3 V domain, high for on. Low switches every current path off and pulls vout to vss
   * - vout
     - output
     - buffered threshold voltage, about 0.63 to 0.87 V at tt, for the ADC's sampling input, and 0 V while en is low

Physical views
--------------

The channel is one hard macro, hoats, 142.1 um by 108.2 um (15,382 um2), DRC and LVS clean as a whole (signoff/hoats_macro.toml). `make` builds its GDS (build/layout/hoats.gds) and LEF abstract (build/layout/hoats.lef, CLASS BLOCK, pins and obstructions) from Magic, and the netlists of its top schematic xschem/hoats.sch. xschem/hoats.sym is its symbol.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Edge
   * - vdd
     - metal1
     - top, full width
   * - vss
     - metal1
     - bottom, full width
   * - en
     - metal4
     - left, 2.4 um above the bottom edge
   * - vout
     - metal2
     - right, 21 to 24.4 um above the bottom edge

The macro uses metal1 to metal5, and the buffer's stacked MIM capacitors take most of its right half up to metal5. The LEF obstructs metal1 to metal4 over nearly the whole macro and metal5 over the buffer's capacitors, so the level above may cross the left half in metal5 only. Every substrate tap inside is on vss, which must be the local ground. The wiring between the leaves adds 30.5 fF to vo, 10.6 fF to v, 12.3 fF to vogen and 9.1 fF to pbias (runs/macro_wiring.md, extracted).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply voltage
     - 2.97
     - 3.3
     - 3.63
     - V
   * - Junction temperature
     - -40
     -
     - 125
     - C
   * - Load on vout
     -
     - ADC transmission gate and 2 pF
     -
     -

en is a static CMOS input to two inverters in the channel and draws no current. It may be tied to vdd, because the channel starts with the supply ramp as well.

The load is the ADC's sampling input, a transmission gate of g5v0d10v5 devices (nfet 2 um, pfet 4 um, both 0.5 um long) into a 2 pF cap_mim_m3_1. vout needs no other load and must not be loaded with a resistor.

Electrical characteristics
--------------------------

Every figure below says where it comes from. "Extracted" means that all five leaves of the channel are simulated from their extracted layout (capacitance only), and "macro, extracted" that the whole macro is extracted as one cell, the wiring between the leaves included. "Model" means the error model of hoats/model.py, built in the same run from block sweeps of that extracted channel. Corners are tt (3.3 V, 27 C), ss_cold (ss, 2.97 V, -40 C) and ff_hot (ff, 3.63 V, 125 C), with the resistors and capacitors moving with the transistors. The model rows sweep -40 to 125 C at each corner's process and supply.

.. begin: written by doc/results_table.py from a signoff run; do not edit by hand

From `signoff run signoff/hoats_core.toml`, `signoff run signoff/hoats.toml` and `signoff run signoff/hoats_macro.toml` in .ci/run on a fresh clone of commit ce1153c, finished 2026-12-25 10:54 UTC. The worst value of each row is given with where it occurred. The status is signoff's own.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Worst
     - Limit
     - Source
     - Status
   * - Output against the reference threshold
     - tt, 27 C, before trim
     - 0.5853 % (tt)
     - at most 4
     - extracted
     - met
   * - Output against the reference threshold
     - every corner, -40, 27 and 125 C, before trim
     - 0.8779 % (ff_hot temp=125)
     - at most 4
     - extracted
     - met
   * - Output against the reference threshold
     - tt, 10 mismatch samples
     - 1.0621 % (tt sample 1)
     - at most 4
     - extracted
     - met
   * - Output against the reference threshold, tight target
     - every corner and temperature
     - 0.8779 % (ff_hot temp=125)
     - at most 2
     - extracted
     - met (stretch)
   * - Output change
     - 2.97 to 3.63 V, every corner
     - 0.2251 mV (ss_cold)
     - at most 3
     - extracted
     - met
   * - Supply current
     - tt, 3.3 V, 27 C, switch clocked
     - 8.4279 uA (tt)
     - at most 12
     - extracted
     - met
   * - Supply rejection
     - 1 MHz, every corner
     - 49.856 dB (ff_hot)
     - at least 30
     - extracted
     - met (stretch)
   * - Output error 20 us after a 10 us ramp passes 2.97 V
     - every corner
     - 0.063058 % (ss_cold)
     - at most 1
     - extracted
     - met
   * - Output error 20 us after a 1 ms ramp passes 2.97 V
     - -40 C, every corner
     - 0.020248 % (ff_hot temp=-40)
     - at most 1
     - extracted
     - met
   * - Buffer phase margin
     - switch and 2 pF, every corner
     - 76.337 deg (ff_hot)
     - at least 55
     - extracted
     - met
   * - Temperature error after the trim, with noise
     - -40 to 125 C, every corner
     - 0.3837 C (ff_hot)
     - at most 5
     - model
     - met
   * - Temperature error after the trim, with noise
     - -40 to 125 C, 5 mismatch samples at each corner
     - 0.6011 C (ss_cold sample 5)
     - at most 5
     - model
     - met
   * - Model against the transistors
     - vout, -40 to 125 C, every corner
     - 0.0168 mV (ff_hot)
     - at most 4
     - model against extracted
     - met
   * - Core ring 5 us after a 50 mV supply step
     - every corner
     - 1.7308 % (ss_cold)
     - at most 5
     - extracted
     - met
   * - Output noise, one reading
     - 1 Hz to 1 GHz with kT/C of 2 pF, worst over -40 to 125 C, every corner
     - 135.71 uV (ff_hot)
     - at most 150
     - .noise estimate, extracted
     - met
   * - Supply current with en low
     - 30 to 50 us after en falls, every corner
     - 1.1926 nA (ff_hot)
     - at most 100
     - extracted
     - met
   * - Output error 20 us after en rises
     - from the off state, every corner
     - 0.25521 % (ss_cold)
     - at most 1
     - extracted
     - met
   * - Output error 20 us after a 100 ns pulse low on en
     - every corner
     - 0.0094582 % (ss_cold)
     - at most 1
     - extracted
     - met
   * - Output error 20 us after a 2 us pulse low on en
     - every corner
     - 0.11376 % (ss_cold)
     - at most 1
     - extracted
     - met
   * - Lowest supply rejection
     - 10 Hz to 10 MHz, every corner
     - 44.6 dB (ff_hot)
     - at least 50
     - extracted
     - missed
   * - Output slope
     - tt, -40 to 125 C
     - -1.425 mV/K
     - -
     - extracted
     - printed
   * - Output
     - tt, -40 C and 125 C
     - 0.8669 V and 0.6318 V
     - -
     - extracted
     - printed
   * - Output noise, trim mean
     - 16 readings 10 us apart at 27 C, kT/C of 2 pF included, every corner
     - 45 uV rms
     - -
     - .noise estimate, extracted
     - printed
   * - Output against the reference threshold
     - whole macro, every corner, -40, 27 and 125 C, before trim
     - 0.8779 %
     - 4 %
     - macro, extracted
     - met
   * - Drawn area
     - five leaves
     - 12992 um2
     - -
     - layout
     - printed
   * - Macro outline
     - hoats
     - 15382 um2
     - 12000 um2 target
     - layout
     - missed, printed

.. end: written by doc/results_table.py

Conversion and one-point trim
-----------------------------

The firmware converts vout with the product's nominal curve, hoats/nominal_curve.csv, which gives vout at tt and 3.3 V from -55 to 145 C in 5 C steps. The table is made by `make curve` from the whole channel with every leaf extracted, and it is committed.

1. At test, with the die at 27 C, take the mean of 16 readings of vout 10 us apart and store the trim offset = mean - 0.77240 V (the table's value at 27 C).
2. In operation, read vout from the ADC code, V = code x full scale / 2^N, and subtract the trim offset.
3. Find the temperature by linear interpolation between the two table rows that bracket the result.

The table is monotonic, so the interpolation is unique. A straight line, T = 27 C + (V - offset - 0.77240 V) / (-1.4251 mV/K), can stand in for the table, but the curve's bow then adds up to 0.66 C at -40 C. The model rows below use the table.

The trim removes the offset of process, supply and mismatch. What remains is the spread of the slope and curvature between parts, and the noise of the reading and of the trim's mean.

Noise
-----

The output noise is a .noise estimate with the 2 pF hold capacitor placed directly on vout, because the kit gives the fully-on switch negative thermal noise (runs/noise_switch_closed.md holds one run through the closed switch). The noise is integrated from 1 Hz to 1 GHz, and the kT/C of the 2 pF is added. The input filter and the 7.3 pF Miller capacitor take the core's and the buffer's white noise down near 110 to 160 kHz, and the bias filter of the output stage keeps the core's noise on pbias from reaching vout around the buffer's loop. One reading then has about 113 uV rms at tt and 27 C and 135 uV at worst (ff, 3.63 V, 125 C), against 256 and 309 uV without the filters. The terms of one reading at the three corners, from the model bench of commit 797ceeb (record runs/noise_terms.md, extracted, beside runs/noise_terms_unfiltered.md for the channel without the filters, commit d04e5fa):

.. list-table::
   :header-rows: 1

   * - Term (uV rms)
     - tt, 27 C
     - ss_cold, -40 C
     - ff_hot, 125 C
   * - core and start-up devices, thermal
     - 69.2
     - 56.2
     - 87.0
   * - buffer devices and resistors, thermal
     - 56.6
     - 48.9
     - 68.4
   * - input filter resistor
     - 14.6
     - 12.8
     - 16.9
   * - flicker, every device
     - 50.2
     - 45.9
     - 54.4
   * - kT/C of the 2 pF
     - 45.5
     - 40.1
     - 52.4

The trim takes the mean of 16 readings 10 us apart. Flicker and the noise below a few kilohertz are common to those readings, so the mean's noise follows from the .noise spectrum through the response of the 16-reading average, |H(f)| = |sin(16 pi f T) / (16 sin(pi f T))| with T = 10 us, and the kT/C of each reading adds independently. The mean has 45.1 to 45.3 uV rms at the three corners, where one reading divided by four would give 29 uV. The model's temperature error adds 3 sigma of one reading and of the trim's mean, which is 0.28 to 0.29 K. Averaging readings in operation as well lowers the white part of one reading's share.

Wake-up and off state
---------------------

With en low the channel draws 0.46 to 1.54 nA at the three corners, read 30 to 50 us after en falls (off_current row). The transistor models leave out the n-well junctions to the substrate, and an estimate with the kit's deep n-well diode in their place gives about 47 nA at ff, 3.63 V, 125 C (runs/off_current_junctions.md). vout then falls to vss, and the off_current row checks that it reads below 50 mV while the current is read.

After en rises, vout is within 1% of its final value 12.5 to 17.3 us after the edge at the three corners and at most 17.7 us at the eight crossings of the supply, temperature and process ranges (wake_up row and runs/crossings_extracted.md). A firmware that waits 20 us after raising en reads a settled output at the three corners and the eight crossings. With fs transistors at 125 C and mismatch, some parts are still outside 1% 20 us after en rises (failing). A pulse low on en of 100 ns or 2 us ends in the live state, with vout within 1% of final 20 us after en rises again.

ADC tracking time
-----------------

The ADC's switch must stay closed long enough for the hold capacitor to settle within 0.1 mV of vout. benches/tracking.sp starts the hold node at 0 V and at vdd and closes the switch through 1 kOhm with a 5 ns edge (record runs/tracking.md, extracted, commit 1df62fc).

.. list-table::
   :header-rows: 1

   * - Corner
     - From 0 V (us)
     - From vdd (us)
   * - tt, 3.3 V, 27 C
     - 6.14
     - 4.97
   * - ss_cold, 2.97 V, -40 C
     - 8.06
     - 5.51
   * - ff_hot, 3.63 V, 125 C
     - 4.90
     - 4.52

A tracking time of 8.5 us covers every corner. The 4.3 pF on vout supplies most of the hold capacitor's charge when the switch closes, and the slower buffer then restores vout, so the tracking time grew less than the buffer's bandwidth fell. Successive readings of one channel start near the last value and settle sooner.

Supply rejection against frequency
---------------------------------

The supply rejection row is taken at 1 MHz, but a sampled reading sees the whole band. With en and the ADC switch's gate tied to the rail and the switch closed into 2 pF, the rejection is 69 to 74 dB below 1 kHz, falls to its lowest near 200 kHz, peaks near 800 kHz and falls again to about 45 dB near 5 MHz, where couplings of vout, the output stage's bias and the buffer's tail to vdd take over (record runs/psrr_sweep.md, commit 0fe5608, extracted leaves). The cascode Q12 on the offset generator's Q5 raised the lowest figure by 4 to 5 dB. The psrr_band row asks for 50 dB over 10 Hz to 10 MHz and is open (signoff/pending, runs/psrr_band_attempts.md).

.. list-table::
   :header-rows: 1

   * - Version
     - Lowest, 10 Hz to 10 MHz (dB)
     - 1 MHz (dB)
   * - Single channel
     - 44.6 (ff_hot) to 45.7 (tt)
     - 49.9 (ff_hot) to 52.2 (ss_cold)
   * - Through the mux, site 0 selected
     - 43.3 (ff_hot) to 44.2 (tt, ss_cold)
     - 49.9 (ff_hot) to 52.6 (ss_cold)

A supply ripple of 10 mV near 200 kHz therefore moves vout by up to 68 uV, about 0.05 K.

The multi-site version
----------------------

Four sites share one buffer. Each site is the channel's core and start-up with an input filter of its own (200 kOhm into 7.3 pF, as the buffer's), placed beside a PA or synthesizer, and sends its filtered vo to the hub in metal3 between the two tracks of its own ground return. The hub holds a fifth core, which biases the shared buffer and reads the hub's own temperature through the buffer's own filter, five nfet pass switches between the filtered outputs and the buffer's input pair, level shifters from the 1.8 V domain and the alive output. Every site and the hub follow one enable. Because every filter sits ahead of its switch, a select shares charge only between the mux node and the selected filter, and the selected core's loop hardly moves.

::

    site 0..3 (core + start-up + RC)       hub
    vo  ── 2 mm metal3 ──────────────────► switch0..3 ──────┐
    vss ── star return, both sides of vo ─► vss              ├─ mux ─► buffer ─► vout
    en  ◄───────────────────────────────── en                │           ▲ pbias
                       own core ─ vo4 ─ RC ► switch4 ────────┘ own core ─┘
                       own core's vogen, vs, vdd ─► alive (vccd)
          sensor_en, switch_on0..4 (vccd) ─► level shifters ─► en, switch gates (3.3 V)

.. list-table::
   :header-rows: 1

   * - Pin
     - Domain
     - Description
   * - vdd
     - supply
     - 3.3 V rail, 2.97 to 3.63 V, for the sites and the hub
   * - vccd
     - supply
     - 1.8 V logic rail, 1.62 to 1.98 V. With fs transistors, vdd at 3.63 V and vccd at 1.62 V the level shifters do not switch at -40 C and 27 C, so the sensor does not turn on (failing).
   * - vss
     - ground
     - the hub's ground. Each site's vss returns to it alone, and a site's substrate taps are its only contact with the local ground.
   * - sensor_en
     - input, vccd
     - high turns every site and the hub on
   * - switch_on0 .. switch_on3
     - input, vccd
     - high closes the switch of site 0 to 3
   * - switch_on4
     - input, vccd
     - high closes the switch of the hub's own core. It must be high whenever sensor_en is low or no core is selected, so the mux node rests on the hub's filter.
   * - vout
     - output, vdd
     - the selected core's threshold, into the ADC's switch and 2 pF, 0 V with sensor_en low
   * - alive
     - output, vccd
     - high once the hub's core conducts and vdd is above the brown-out trip, low while vdd is below the trip or off, or sensor_en is low. Each fall lasts at least 200 ns.

The select sequencer (rtl/hoats_sequencer.sv, 1.8 V domain) drives sensor_en and switch_on0 to switch_on4 and tells the ADC when to read.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - housekeeping clock, 10 MHz for the counts below (the logic closes timing at 50 MHz)
   * - rst_n
     - input
     - asynchronous reset, low active. Every switch is open in reset.
   * - enable
     - input
     - high turns the sensor on
   * - alive
     - input
     - from the hub's alive pin. Its fall clears the two-stage synchroniser at once, and only its rise is synchronised.
   * - sel[2:0]
     - input
     - 0 to 3 a site, 4 the hub's own core, 5 to 7 none (the hub's own switch closes and ready stays low)
   * - sensor_en, switch_on[4:0]
     - outputs
     - to the hub's pins of the same names
   * - ready
     - output
     - high while vout reads the selected core

.. list-table::
   :header-rows: 1

   * - Count
     - Cycles
     - At 10 MHz
   * - break before make (BBM_CYCLES)
     - 10
     - 1 us
   * - start-up (STARTUP_CYCLES), while enable and alive are both high
     - 300
     - 30 us
   * - settle (SETTLE_CYCLES), from the switch closing, restarted while alive is low
     - 106
     - 10.6 us
   * - recovery (RECOVER_CYCLES), from alive's return, restarted while alive is low
     - 96
     - 9.6 us

::

    enable     ___/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________
    sel        ==0=================================X==1=====================================
    sensor_en  ___/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________
    switch_on4 ‾‾‾\____________________________________________________________________/‾‾‾‾‾
    switch_on0 _____|1us|/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____________________________________________
    switch_on1 ____________________________________|1us|/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________
    alive      _______/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________
    ready      ________|<- 30 us of alive ->|/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_|<- 1 us + 10.6 us ->|/‾‾‾‾\___________

The select is break-before-make. Every switch_on output goes low for 1 us before the new one rises, and at most one is high at a time. With sensor_en low, or with a select of 5 to 7, only switch_on4 is high, so the mux node rests on the hub's own filter and never floats. With a site selected from power-up, vout and every core's vo and filtered output are within 1% of final 20 us after the supply passes 2.97 V (startup rows below), and alive rises 4.9 to 14.3 us after the later of the supply and sensor_en, once the hub's core conducts and the supply sense reads good. After a new select, vout is within 0.5 mV of the new core's filtered output plus the buffer's offset within the mux_settle figure below: 6.7 to 8.8 us at the three corners, the worst a step up from 0.55 V onto the hub's own core at ss_cold, whose pbias also biases the buffer, and 5.3 to 8.6 us at the eight crossings of the supply, temperature and process ranges (runs/crossings_multi_extracted.md, commit 98d4989). The sequencer's settle count of 10.6 us is 1.2 times the worst of these, and the firmware reads while ready is high. With the sequencer in the loop, vout is within 0.15 to 0.27 mV of the selected core's settled filtered output plus the buffer's offset at every rising ready and while ready is high with the supplies steady, and the first ready comes 41.8 to 48.5 us after the later supply passes its lowest level, set by the start-up count after alive (ready_accuracy and first_ready below). When vdd sags out of its range, ready stays high until alive falls near 2.7 V (see Brown-out below). On a sag at the slew of the 10 us ramp, vout has already moved 0.8 mV when vdd is 0.2 V below its level, and it is up to 1.2 to 3.4 mV off before ready falls, so a reading taken while vdd sags is not valid even with ready high (ready_accuracy_dip, open, runs/ready_accuracy_dip_attempts.md). Each level shifter holds its switch open and the sensor off while vccd is below 1.2 V, in any order of power-up, and switches once vccd passes a level that rises with vdd (see vccd in the pins table for the case in which it does not switch).

Each core has its own offset, because the cores of one part spread by 10 mV on average and by up to 23.5 mV over 300 mismatch samples (runs/site_mismatch_300_extracted.md, commit 5bda038, before the cascode Q12), about 7 to 17 K. The one-point trim of the conversion above is therefore taken and stored for every core. At test, at 27 C, select each core in turn, wait for ready, take the mean of 16 readings while ready stays high, and store that core's trim offset. In operation, subtract the offset of the core that the select names. A 10 MHz clock line coupled onto a route through 5 fF shifts the held samples by at most 0.014 mV at the three corners and 0.019 mV at the crossings (route_coupling).

.. begin: multi-site results, written by doc/results_table.py from a signoff run; do not edit by hand

From `signoff run signoff/hoats_multi.toml` in the same run of commit ce1153c, SIGNOFF OPEN. The drawn leaves are extracted, and the filter and the interface leaves are schematics.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst
     - Limit
     - Status
   * - Worst site through the mux against the reference threshold, typical, 3.3 V, 27 C
     - 0.5886 % (tt)
     - at most 4
     - met on the schematic
   * - Worst site through the mux against the reference threshold, every corner, -40 to 125 C
     - 0.8804 % (ff_hot temp=125)
     - at most 4
     - met on the schematic
   * - Worst site through the mux against the reference threshold with mismatch, typical
     - 1.582 % (tt sample 2)
     - at most 4
     - met on the schematic
   * - Output change from 2.97 V to 3.63 V, worst site through the mux
     - 0.22672 mV (ss_cold)
     - at most 3
     - met on the schematic
   * - Error of vout, of every core's vo and of every filtered output 20 us after a 10 us supply ramp passes 2.97 V, site 0 selected
     - 0.45297 % (ss_cold)
     - at most 1
     - met on the schematic
   * - Error of vout, of every core's vo and of every filtered output 20 us after a 1 ms supply ramp passes 2.97 V, -40 C
     - 0.024872 % (ff_hot temp=-40)
     - at most 1
     - met on the schematic
   * - Hub buffer phase margin with the switch and filter, into the ADC switch and 2 pF
     - 76.19 deg (ff_hot)
     - at least 55
     - met on the schematic
   * - Select to vout within 0.5 mV of the selected core's filtered output before its switch closed plus the buffer's offset, full-scale steps onto a site and the hub's core
     - 8.7968 us (ss_cold)
     - at most 10
     - met on the schematic
   * - Largest shift of the ADC's held samples for a 1.8 V 10 MHz clock coupled through 5 fF onto the selected site's route, 8 phases
     - 0.0137 mV (ff_hot)
     - at most 0.1
     - met on the schematic
   * - vout's move for a 5 mV lift of a site's local ground
     - 0.078766 mV (ff_hot)
     - at most 0.5
     - met on the schematic
   * - Highest of vout, every core's vo and every filtered output 10 us after en falls
     - 14.627 mV (ss_cold)
     - at most 50
     - met on the schematic
   * - Supply passing 2.97 V to alive, worst order of power-up
     - 14.273 us (ss_cold)
     - at most 20
     - met on the schematic
   * - Time with alive high while en is low or vdd is off, every order of power-up
     - 0 ns (tt)
     - at most 0
     - met on the schematic
   * - Time with two switch gates above 1 V, or one above 1 V while vccd is below 1.2 V, every order of power-up
     - 0 ns (tt)
     - at most 0
     - met on the schematic
   * - vdd at which alive falls on a 10 mV/us fall from 3.63 V
     - 2.8042 V (ss_cold temp=-40)
     - at most 2.97
     - met on the schematic
   * - vdd at which alive falls less the highest vdd at which vout is 0.5 mV off its value at 3.3 V, on a 10 mV/us fall
     - 220.88 mV (ff_hot temp=-40)
     - at least 0
     - met on the schematic
   * - vdd at which alive falls on a 10 mV/us fall from 3.63 V, with mismatch, typical
     - 2.7407 V (tt sample 5)
     - at most 2.97
     - met on the schematic
   * - Current of hoats_alive from vdd at 3.63 V
     - 0.83803 uA (ff_hot temp=-40)
     - at most 1
     - met on the schematic
   * - vout from the selected core's settled filtered output plus the buffer's offset at every rising ready and while ready is high, supplies steady, sequencer in the loop
     - 0.2742 mV (ss_cold)
     - at most 0.5
     - met on the schematic
   * - Later supply passing its lowest level to the first ready, both orders of power-up and after a dip of vdd
     - 48.481 us (ss_cold)
     - at most 100
     - met on the schematic
   * - Return of vout to 0.5 mV of its value before a dip of vdd to 2.0, 2.3 or 2.6 V for 1, 3 or 8 us, from the end of the dip's bottom, site 0 and the hub's own core
     - 7.9346 us (ss_cold)
     - at most 8
     - met on the schematic
   * - Time with two switch gates above 1 V together, sequencer in the loop
     - 0 ns (tt)
     - at most 0
     - met on the schematic
   * - vout from the selected core's settled filtered output plus the buffer's offset while ready is high, over the whole trace with its dips of vdd to 0.5 V and 2.3 V
     - 3.3729 mV (ff_hot)
     - at most 0.5
     - missed on the schematic
   * - Lowest supply rejection from 10 Hz to 10 MHz through the mux, site 0 selected, the ADC switch's gate on the rail
     - 43.254 dB (ff_hot)
     - at least 50
     - missed on the schematic
   * - Largest move of vout while vdd sags from 3.63 V to 2.97 V at 0.33 V/us and back, site 0 selected
     - 2.2981 mV (ff_hot)
     - at most 0.25
     - missed on the schematic
   * - Outputs of the select sequencer that differ from the cycle model of its rules, and broken invariants (two switches closed, a close without the gap, ready without its conditions, a select of 5 to 7 without the hub's own switch closed), in the self-checking bench
     - 0 (tt)
     - at most 0
     - met
   * - Outputs of the select sequencer that are unknown after reset from unknown and random inputs
     - 0 (tt)
     - at most 0
     - met
   * - Detailed routing DRC and antenna violations of the sequencer through the kit's stock flow
     - 0 (tt)
     - at most 0
     - met
   * - Worst setup and hold slack of the sequencer at 50 MHz, slow and fast corners with a 5% derate
     - 0.1593 ns (tt)
     - at least 0
     - met
   * - Supply current of the whole version, four sites and the hub, typical
     - 24.102 uA (tt)
     - at most 30
     - met on the schematic
   * - Current of the whole version from vdd and vccd with en low
     - 121.28 nA (ff_hot)
     - at most 500
     - met on the schematic

.. end: multi-site results, written by doc/results_table.py

Brown-out
---------

alive falls once vdd drops below a trip that lies between the supply at which vout leaves its 0.5 mV band and 2.97 V at tt, ss and ff. With fs transistors at -40 C and 27 C the trip can lie above 2.97 V in mismatch samples, so alive stays low at the lowest supply and ready never rises (failing). hoats_alive compares a divided vdd with vs of the hub's own core on a pair of nfets. vs falls with temperature and moves with process much as the core's headroom does, so the trip follows the supply at which vout fails. The release on vogen stays in series, so alive is high only while the hub's core conducts and vdd is above the trip. With sensor_en low the divider is open and draws nothing.

The figures below come from the brownout bench in the CI run of commit 8e3c657 (hoats_alive as a schematic, the drawn leaves extracted). vdd falls from 3.63 V to 2.0 V at 10 mV/us and rises again to the corner's own supply at the same rate. vout is compared with its value at 3.3 V on the fall.

.. list-table::
   :header-rows: 1

   * - Process, temperature
     - alive falls at
     - alive rises at
     - vout 0.5 mV off at
     - Margin
   * - tt, -40 C
     - 2.691 V
     - 2.743 V
     - 2.398 V
     - 293 mV
   * - tt, 27 C
     - 2.676 V
     - 2.730 V
     - 2.384 V
     - 292 mV
   * - tt, 125 C
     - 2.633 V
     - 2.686 V
     - 2.315 V
     - 317 mV
   * - ss, -40 C
     - 2.804 V
     - 2.860 V
     - 2.433 V
     - 371 mV
   * - ss, 27 C
     - 2.789 V
     - 2.846 V
     - 2.419 V
     - 370 mV
   * - ss, 125 C
     - 2.739 V
     - 2.797 V
     - 2.351 V
     - 387 mV
   * - ff, -40 C
     - 2.584 V
     - 2.635 V
     - 2.363 V
     - 221 mV
   * - ff, 27 C
     - 2.570 V
     - 2.621 V
     - 2.349 V
     - 221 mV
   * - ff, 125 C
     - 2.531 V
     - 2.583 V
     - 2.280 V
     - 251 mV

Over five mismatch samples at tt, 27 C the trip spans 2.668 to 2.741 V, and the margin is at least 266 mV (same run). Five samples at ss, -40 C and at ff, 125 C, run before the cascode Q12 (scratch runs on commit 551eb06), spanned 2.742 to 2.838 V and 2.476 to 2.564 V. alive rises again at 2.860 V at most in the CI run, so it stays high at 2.97 V at every corner and sample that was run. The rise lies 51 to 58 mV above the fall on this ramp. Of that, 21 mV is the divider's hysteresis and the rest is the delay of the comparator and of the stretch.

Every fall of alive lasts at least 200 ns, so that the sequencer's 10 MHz clock always sees it. The alive_dips bench (run outside CI, on commit 551eb06 before the cascode Q12) drops vdd from the corner's supply for 30 ns, 100 ns, 300 ns and 1 us with 5 ns edges.

.. list-table::
   :header-rows: 1

   * - Dip
     - tt, 27 C
     - ss, -40 C
     - ff, 125 C
   * - to 0.5 V, 30 ns to 1 us
     - 448 ns to 2.7 us
     - 569 ns to 3.5 us
     - 417 ns to 2.1 us
   * - to 2.0 V, 30 ns
     - not seen
     - 466 ns
     - not seen
   * - to 2.0 V, 100 ns
     - 321 ns
     - 607 ns
     - not seen
   * - to 2.0 V, 300 ns and 1 us
     - 530 ns and 1.3 us
     - 958 ns and 2.7 us
     - 288 ns and 968 ns

The figures are the time alive stays low. A dip to 2.0 V that is not seen leaves alive high, and a reading taken during it is not flagged.

hoats_alive draws 0.65 to 0.84 uA from vdd at 3.63 V, most of it in the divider (alive_current, CI run of commit 8e3c657).

After a dip
~~~~~~~~~~~

alive's fall clears the sequencer's synchroniser at once, and ready falls at the next clock edge. Once alive returns, ready waits for the start-up count (30 us) and the recovery count (9.6 us), which both restart with alive's return, and then for the settle count if the select changed. The start-up count is the longer, so ready comes back 30 us after alive returns. In the sequenced bench that is 36.5 to 39.3 us after the bottom of a dip to 0.5 V ends, and 32.0 to 33.5 us after the bottom of the dip to 2.3 V (scratch runs of `signoff sim signoff/hoats_multi.toml sequenced` at each corner on the tree of commit b174f2c). The recovery count is sized from the partial_dip bench, in which vdd falls to 2.0, 2.3 or 2.6 V for 1, 3 or 8 us at the slew of the 10 us ramp, with site 0 and the hub's own core selected. vout returns to 0.5 mV of its value before the dip within 4.7, 7.9 and 6.0 us (tt, ss_cold, ff_hot) of the end of the dip's bottom, the worst a dip to 2.0 V for 8 us (CI run of commit 7a14531, drawn leaves extracted, interface leaves as schematics). The count is 1.2 times the worst of these, rounded up.

The sequenced bench drops vdd to 0.5 V for 100 ns, 300 ns, 1 us, 5 us and 20 us and to 2.3 V for 3 us, each while ready is high. ready falls on every dip and rises again only after its counts, 18 windows in all at each corner, and vout is within 0.15 to 0.27 mV of the selected core's settled output at every rising ready (ready_accuracy below, CI run of commit 8e3c657).

Curves
------

.. figure:: accuracy.png

   Output and reference threshold against temperature at the three corners, accuracy bench, extracted. doc/plots.py draws it from the signoff run of the results table.

.. figure:: temp_error.png

   Temperature error after the one-point trim against temperature, from the model at the three corners and at each mismatch sample of the signoff run of the results table, without noise. The grey band is the 3 sigma noise of one reading and the trim's mean at tt. doc/plots.py draws it.

.. figure:: noise.png

   Output noise density at 27 C with the 2 pF hold capacitor on vout, from the model bench at each corner's process and supply in the signoff run of the results table (doc/plots.py). The filters bend it down above about 100 kHz. The trim's mean of 16 readings is taken from this spectrum.

.. figure:: startup.png

   Start-up after a 10 us supply ramp at ss_cold, extracted, from the same run (doc/plots.py).

.. figure:: loop_gain.png

   Buffer loop gain into the closed switch and 2 pF at the three corners, from the same run (doc/plots.py).

.. figure:: psrr.png

   Supply rejection from 10 Hz to 100 MHz at the three corners, single channel (solid) and through the mux with site 0 selected (dashed), extracted leaves, with the psrr_band limit over its band (dotted), drawn by runs/record.py with runs/psrr_sweep.md.

.. figure:: layout.png

   The channel macro with its five leaves outlined, and each leaf alone, from the GDS of `make layout` (doc/layout_plot.py).

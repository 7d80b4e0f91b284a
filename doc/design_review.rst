Plan review
===========

The plan was reviewed before any circuit was drawn, by reviewers who saw only the specification and the plan. Each finding below was a failing case worked by hand. We fixed the plan for each, and the table says which test or run now covers it and where it stands. A second set of cases, found by reading the plan later, follows, and the reviews of each later step come after it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 26 20 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - Mismatch budget was half the real spread. vo = VT1 - VT2 - VT3 + 2 VT4 with Q4 averaging four units, so sigma(vo) is twice the unit's (8.2 mV at 4 um2), and ten samples would fail the 30 mV limit together with a probability of 0.2 to 0.6.
     - serious
     - Unit nfet of 1.5 um by 12 um (18 um2) in every core block, buffer input pfets of 10 um by 8 um (80 um2), and a budget line for each.
     - extraction_mismatch row (10 fixed seeds at tt). The 300-sample run at tt and ff_hot 125 C.
     - Row met on the extracted core in the signoff run of the README's results table. The 300-sample runs on the schematic and on the extracted core are in runs/mismatch_300_schematic.md and runs/mismatch_300_extracted.md.
   * - R2
     - Accuracy budget was not worked with the loop closed, nor against the tangent reference. With Q5's gate at vo, ab = 14 gives 5.8 UT of overdrive and 16 mV of chord error at 125 C, against a 24 mV limit.
     - serious
     - ab = 24 (a = 2, b = 12). The accuracy bench prints the overdrive V(vs) - vo beside error_pct.
     - extraction row at -40, 27 and 125 C on every corner.
     - Met on the extracted core, 0.91% at worst (ff_hot, 125 C) in the signoff run of the README's results table.
   * - R3
     - Start-up and supply-current rows pass on a dead core, because "final" was the end of the same run and a dead core draws only the start-up current.
     - serious
     - "Final" is the operating point of the same deck at full supply. The printed error is the larger of the errors at t0 + 20 us and at the end. A deck whose core is not alive (vout outside 0.4 to 1.2 V or v outside 1.2 to 2.8 V) prints no figure, and the accuracy command exits with an error.
     - startup, startup_slow, idd, line, psrr, stability and core_step benches.
     - Fixed in every bench. The planted fault tests/faults/startup_gate_at_vdd.patch (MS1's gate tied to vdd in the schematic and the layout alike, so the injector never fires) is caught by the startup row at every corner.
   * - R4
     - At ss_cold the ramp ends at 2.97 V and the pin stays 80 uV lower behind the source resistance, so a crossing measure never fires.
     - moderate
     - t0 = t_start + t_ramp min(1, 2.97/vdd), read at a fixed time.
     - startup and startup_slow at ss_cold.
     - Fixed. Both print a figure at ss_cold.
   * - R5
     - The reference tests could not see where the tangent is taken, because a square-law device gives the same intercept at every gate voltage.
     - moderate
     - A synthetic EKV device with a closed-form intercept at the given density, held to 1 mV, and a tangent point outside the sweep is an error.
     - tests/test_reference.py
     - Fixed, the tests pass.
   * - R6
     - CPU time left out model loading and repeated ngspice starts, near 65 CPU-minutes a run for the model alone.
     - moderate
     - One ngspice start per command run, models through $SIGNOFF_HEADER, reference swept in the same session.
     - Bench times in the README, from the CI run.
     - Fixed for both command benches. The model bench starts ngspice once per run, reads the channel deck and then its five block decks with `source`, and steps the temperature inside each deck. A run takes about 12 s.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 26 20 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - S1
     - The model's mismatch row does not see mismatch between the extractor's devices. A single VT0 and gain factor per sample moves the whole curve, which the 27 C trim removes. A 2% high gain factor in Q4 alone leaves 1.6 mV (1.2 C) after the trim, and the model would print no change. The buffer pair's drift had no source either.
     - moderate
     - The model bench extracts threshold, gain factor and slope factor of Q1, Q2, Q3 and Q4 separately in each sample, and the buffer offset at each temperature.
     - model_temp_error_mismatch. test_q4_gain_two_percent_high_after_trim in tests/test_model.py.
     - Met. The test holds the model to the worked value of 1.23 C at 125 C for a 2% high Q4 gain factor. The mismatch row is met on the extracted core in the signoff run of the README's results table.

Review of the changes, the layout and the model
-----------------------------------------------

After the first channel was built, the changes since the first review (the start-up released by vogen, the damping capacitors), the layout plan and the model plan were reviewed by hand calculation against the kit's model cards. R8 was then checked with a plain deck of the unit nfet. The release on vogen, the damping capacitors, start-up at ss_cold with a 1 ms ramp and the port-level characterisation of Q1 to Q4 were found sound.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 26 20 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R7
     - Q1 and Q3 at the two ends of the row double a thermal gradient instead of cancelling it, because vo = VT1 - VT2 - VT3 + 2 VT4 weighs them with opposite signs. About 115 um apart, a PA 120 um away moves the output by 2 K.
     - serious
     - Q1 and Q3 side by side above the row, mirrored about Q2's axis, with the line between them parallel to the edge facing the heat source (the top edge). layout/hoats_extractor.tcl prints the weighted centroid of Q1 to Q4.
     - The centroid print of make layout. test_gradient_across_the_placed_extractor in tests/test_model.py shifts each device's threshold by the gradient times its centre from build/layout/hoats_extractor.units.
     - Met. The centroid is 0.000 um along the axis facing the heat and 10.54 um (the Q1 to Q3 spacing) along the edge. With 0.017 K/um the model moves vout by 0 uV towards the heat and by 233 uV along the edge, where the channel reads 0.18 K off the temperature at Q2 (square-law devices, printed by make test).
   * - R8
     - Q4 characterised with its drain at v runs 1.24% more current at ff_hot 125 C than with its drain at vo, which puts about 4 mV on the model.
     - serious
     - The model bench forces v and vo together at the loop's own vo and sweeps vs from its own source.
     - model_match on the extracted core. The model bench prints q4_drain_at_v_pct, Q4's current with its drain at the loop's v against at its vo, at 125 C.
     - Met. model_match is met at every corner in the signoff run of the README's results table, and q4_drain_at_v_pct reads 1.33% at ff_hot, close to the 1.24% found by hand.
   * - R9
     - With the switch closed, the fully-on switch's negative thermal noise reaches vout above the buffer's unity gain, so integrated noise reads low or nan.
     - moderate
     - The .noise run puts the 2 pF directly on vout with no switch, and kT/C is added.
     - The model bench's noise figure (noise_uv). runs/noise_switch_closed.md holds one run with the switch closed.
     - Met. The model bench's .noise run has the 2 pF on vout and no switch, and gives 217 to 309 uV from 1 Hz to 1 GHz with kT/C over -40 to 125 C, positive and finite at every corner and temperature (CI run of the README's results table).
   * - R10
     - Split pfet units leave their model bin and shift pbias, so the extracted buffer runs about 9% less current.
     - moderate
     - Every unit keeps a width inside its schematic device's model bin, and a device split in layout is split the same way in its schematic. The core's units are not split. The buffer's pair is two parallel 7.2 um by 11.52 um units a side (the W/L of 10/8, in the same bin), its mirror two 3 um by 10 um units in series a side, and its MOS capacitors 27 um by 14.8 um units.
     - idd and stability on the extracted channel against the schematic, runs/extracted_against_schematic.md. buffer_offset on the buffer alone (signoff/hoats_core.toml).
     - Met. The extracted channel draws 8.546 uA at tt, as the schematics do, and the phase margin moves by less than 0.05 degree at each corner (runs/extracted_against_schematic.md, commit 1df62fc). buffer_offset reads -0.58 to -1.24 mV on the extracted buffer, against -0.57 to -1.33 mV for the schematic before the split.
   * - R11
     - The deep n-well at vdd couples supply ripple into vs through the p-well junction (about 29 fF), which costs the 1 MHz rejection several dB.
     - moderate
     - Each deep n-well and its ring are tied to the p-well's own net (vs for Q1, vo for Q3), so that junction sits at zero bias.
     - psrr, core_step and the start-up rows on the extracted core in every CI run. runs/psrr_junctions.md adds the kit's deep n-well diodes to a copy of the extracted netlist.
     - Met. The worst rejection on the extracted channel is 52.14 dB (ff_hot), and 52.21 dB with the junction diodes added (runs/psrr_junctions.md, commit 1df62fc). core_damping and both start-up rows are met on the extracted channel.

Review of the noise, the enable, the drawn channel and the multi-site version
------------------------------------------------------------------------------

With every locked row met on the drawn core, the plan was extended to the channel's final circuit, the whole channel drawn as one macro and a multi-site version, and reviewed by hand calculation and decks of one or two devices at signoff's corners. R12, R13, R16 and R17 belong to the channel's final circuit and are covered here. R14, R15 and R18 belong to the multi-site version, apart from the pull-down of vo that R15 asks of the enable, which the channel carries now.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 26 20 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R12
     - With the input RC and the buffer both near 300 kHz, one reading's noise is about 140 uV at tt, and a 1 pF filter capacitor adds 64 uV of its own kT/C. At ff_hot the circuit noise is 1.21 times that at tt.
     - serious
     - Both poles brought down together, a filter capacitor well above 1 pF, the buffer narrowed with Cc, and the noise worked term by term at the three corners.
     - reading_noise row (model bench, worst over -40 to 125 C at each corner, at most 150 uV). runs/noise_terms.md with the terms, beside runs/noise_terms_unfiltered.md. Start-up, wake-up, tracking and core_damping rerun with the filter.
     - Met. The input filter is 200 kOhm into 7.3 pF (24 uV of kT/C) and Cc is 7.3 pF. The terms showed two paths the budget had left out, the core's noise on pbias through the output stage and the output stage's own kT/C-like floor, which a bias filter and 4.3 pF on vout now hold (doc/design_notes.rst). One reading has 132 uV at tt and 137 uV at ff_hot at their worst temperature, and 115 uV at tt and 27 C.
   * - R13
     - Pulling v to vss turns the start-up detector fully on. Clamping its node low passes 1.3 to 2.8 uA, and leaving the injector live sets its 50 uA against the pbias pull-up.
     - serious
     - The injector is opened at its source by an nfet gated by en, and the detector node rises to vdd. v, vo and vogen are pulled to vss, and the off current is read from 30 us after en falls.
     - off_current row at every corner (at most 100 nA). runs/off_current_junctions.md adds an estimate of the n-well junctions.
     - Met. 0.46 to 1.54 nA at the three corners and 1.54 nA at worst over the crossings. About 42 nA at ff_hot with the n-well junctions estimated, most of it from the n-wells of the bias filter's gate capacitors.
   * - R14
     - The shared buffer of the multi-site hub has no bias of its own.
     - serious
     - The hub holds a core of its own, which biases the buffer. Each site keeps its pbias local.
     - The multi-site rows through the mux at every corner (signoff/hoats_multi.toml), with the hub's own core as the fifth selection.
     - Met. The hub's core (spice/hoats_hub.spice) biases hoats_buffer through its local pbias, and every site keeps its own. The worst selection reads 0.86% from the reference at worst over every corner and temperature (ff_hot, 125 C), and at tt the hub's own core reads 0.574% against the sites' 0.578%, in the signoff run of the README's results table.
   * - R15
     - A site that is off, with only v pulled low, holds vo between 0.55 and 0.60 V for up to 0.4 ms at -40 C, which reads as a hot spot.
     - serious
     - en low pulls vo to vss as well. Every site follows one enable, and the sequencer waits a start-up count before it closes a switch.
     - The enable's pull-down of vo (MS9 in hoats_startup) is covered by the off_current, wake_up and pulse rows. off_reads_zero in signoff/hoats_multi.toml reads vout and every vo 10 us after the enable falls. The sequencer's counts are checked by its self-checking bench (sequencer_bench row).
     - Met. Every site and the hub follow one en from one level shifter. vout and every vo are at most 6.2 mV 10 us after the enable falls (ss_cold, the hub's own vo, which discharges the filter), against 50 mV. R20 replaces the rule that no switch closes during the start-up count.
   * - R16
     - A filter pole in the buffer's feedback path takes the phase margin to about 13 degrees.
     - moderate
     - Only a forward-path pole, a larger Cc, narrows the buffer.
     - buffer_phase_margin row at every corner.
     - Met. Cc is 7.3 pF in the forward path and the input filter sits ahead of the loop. The margin is 76.8 degrees at worst (ff_hot), against 71 degrees before.
   * - R17
     - Averaging 16 trim readings does not divide their noise by 4, because flicker and noise below a few kilohertz are common to the readings.
     - moderate
     - The model takes the mean's noise from the .noise spectrum through the response of the 16-reading average.
     - hoats.model.mean_noise and its tests in tests/test_model.py (white noise gives sigma/4, pure flicker far less, a band at the reading rate is not averaged and one at half the rate cancels, either order, and a missing or garbled spectrum fails). model_temp_error and model_temp_error_mismatch rows.
     - Met. The trim's mean has 45.5 to 45.6 uV at the three corners, against 29 uV for one reading divided by four.
   * - R18
     - Level shifters have no defined state while the 1.8 V domain is down, so two switches can close together.
     - moderate
     - Each shifter has a defined off output while its input domain is down.
     - power_up_overlap row at every corner (bench power_up, four orders of power-up: vdd first, vccd first, vccd 100 us late, vccd never), and the planted fault shifter_pull_removed.
     - Met. Two series L20 pfets gated by vccd hold the latch's node a at vdd while vccd is down, and an output inverter keeps the gate low while a trails a fast vdd ramp. No switch gate passes 1 V together with another, nor while vccd is below 1.2 V, in any order. The gate rises only once vccd passes 1.45 to 1.48 V. Without the pull the hub's gate rises early in the vdd-first and late-vccd orders, which the planted fault shows.

Review of the multi-site version against the final channel
-----------------------------------------------------------

With the channel's final circuit built, the multi-site version was revised and reviewed once more. A probe deck put an nfet switch and a stand-in previous site between the final channel's vo and its buffer at the three corners, and the rest was worked by hand. R20 replaces R15's rule that no switch closes during the start-up count. The analog part and the sequencer are built. Most multi-site benches drive the select and enable from 1.8 V sources through the level shifters, and benches/multi/sequenced.sp runs the sequencer itself in the loop.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 26 20 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R19
     - The selected site, not the filter, sets the mux settling. Recharging the filter from the far end of the range drags the site's vo by up to 183 mV, and vout took 12 to 34 us to come within 0.5 mV in the probe, against 9 us for the filter alone.
     - serious
     - The settle count comes from the mux bench with a 20% margin and is at least 50 us. The bench steps from both ends of the range onto a site and onto the hub's own core, compares vout with the site's vo before its switch closes, and prints the site's lowest v and whether its injector fired.
     - mux_settle row at every corner (bench mux_step). ready_accuracy with the sequencer.
     - Replaced by R23. With the shared filter it was met with little margin, 48.9 us at worst (ss_cold, a site stepped up from 0.55 V) against 50 us, in the signoff run of commit 1b38d46. The site's v fell to 1.73 V and its injector never fired. A wider switch did not help, because the site's core loop recovered in about 40 us (doc/design_notes.rst). The settle count was 60 us then.
   * - R20
     - The first select after power-up starts from an empty or floating filter, a step of up to 0.95 V that drags the site's vo to about 0.15 V.
     - serious
     - With enable low the hub's own switch stays closed and its vo is pulled to vss, so the filter rests at 0 V. On enable the selected site and the filter start together.
     - startup and startup_slow_cold rows with site 0 selected from power-up, on vout and every site's vo. first_ready and ready_accuracy with the sequencer.
     - Met. Every bench holds switch 4 closed while the enable is low, and the sequencer does the same (sequencer_bench). vout and every vo are within 0.33% of final 20 us after a 10 us ramp and within 0.032% after a 1 ms ramp at -40 C, in the signoff run of the README's results table. first_ready and ready_accuracy are met with the sequencer in the loop.
   * - R21
     - The 1.8 V domain cannot see whether the 3.3 V domain runs, so ready can rise while the sites still start.
     - serious
     - alive, the release of the hub's own start-up detector, brought into the 1.8 V domain by a thick-oxide inverter on vccd, counts as part of enable.
     - alive_delay and alive_false rows in every order of power-up (bench power_up). ready_accuracy and first_ready with the sequencer.
     - Met for the analog part. hoats_alive copies the detector's release device on the hub's vogen into a load on vccd. alive rises 2.6 to 5.7 us after the later of the supply passing 2.97 V and the enable, and is never high while vdd is off or en has been low for 2 us. The sequencer counts alive as part of enable, and ready_accuracy and first_ready are met through both orders of power-up and a dip of vdd. The co-simulation found that alive stayed high for about 9 us after vdd collapsed, because vogen decays slowly. An nfet gated by vdd in series with alive's sense device now drops it once vdd falls below a threshold voltage. On a sag at the 10 us ramp's slew ready still stays high for up to 9 us while vdd is below 2.97 V, which the stretch row ready_accuracy_dip prints (signoff/pending).
   * - R22
     - vo is read against the hub's vss, so a PA's return current through a shared ground reads as temperature, 0.7 K a mV.
     - serious where a site shares ground with a PA
     - Each site's vss is a star return from the hub, run on both sides of its vo, and its substrate taps are its only contact with the local ground.
     - ground_shift row at every corner (bench ground_shift, 5 mV lift through 500 Ohm of substrate).
     - Met. The star return is two 6 um metal3 tracks (8 Ohm), so vout moves by 0.079 mV, against 0.5 mV. The row holds for any substrate resistance above 72 Ohm.

Review of the multi-site version as built
-----------------------------------------

With the multi-site version and its sequencer built on the five drawn leaves, steps 7 and 8 of the plan were reviewed on the landed netlists, benches, RTL and notes, with three probe decks at the three corners: the mux bench's step with the filter moved to each site, a 1 ms ramp of vccd with vdd up, and a slow fall of vdd on the single channel. The filter at every core (R23, R28, R29) is built. The supply-good alive and the recovery count (R25, R26, R30, R31) are built, the rejection across the band (R24) is open, and the drawn site and hub macros (R27) come next.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 26 20 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R23
     - The shared filter behind the switches makes every select a large step for the selected site: from a filter at 0.55 V its loop folds (v from 2.17 to 1.73 V) and vout takes 48.9 us at ss_cold against the 50 us row. A route then carries a 200 kOhm node.
     - serious
     - A filter at every core ahead of its switch, the buffer's own filter serving the hub's core, mux_settle at most 10 us, and a coupling bench on the route.
     - mux_settle row at every corner (bench mux_step, compared with the selected core's filtered output before its switch closes plus the buffer's offset); route_coupling row at every corner; the multi-site crossings record.
     - Met. Every site carries hoats_filter and the hub's core reads through the buffer's own filter, so a select moves the selected core's v by at most 12 mV and no injector fires. vout settles in 6.6 to 8.7 us at the three corners (ss_cold, a step up onto the hub's own core, whose pbias also biases the buffer) and in 5.3 to 8.5 us at the eight crossings, against 48.9 us before. The settle count was 10.5 us then, and is 10.6 us since the cascode Q12 and the supply-good alive brought the worst settling to 8.8 us (CI run of commit 7a14531). A 10 MHz clock through 5 fF onto a route shifts the held samples by at most 0.014 mV at the three corners and 0.019 mV at the crossings. Figures from the CI run of commit 6471fac and runs/crossings_multi_extracted.md.
   * - R24
     - An in-range sag at 0.33 V/us moves vout by 0.9 mV before vdd leaves 2.97 V, because the rejection is 38.4 to 41.6 dB near 200 kHz.
     - serious
     - Rejection of at least 50 dB from 10 Hz to 10 MHz, an in-range sag row at 0.25 mV and a brown-out trip between about 2.55 and 2.97 V.
     - psrr_band and sag_response rows, the brown-out bench and ready_accuracy_dip, all to come with the supply-good alive.
     - Partly met. The brown-out rows are met on the schematic: the trip lies at 2.48 to 2.84 V over corners, temperatures and five samples, 180 mV or more above the supply at which vout leaves its band. The cascode Q12 raised the extracted band rejection by 4 to 5 dB, to 44.6 to 45.7 dB, but psrr_band, sag_response and the now binding ready_accuracy_dip stay open after three recorded attempts each (runs/psrr_band_attempts.md, runs/ready_accuracy_dip_attempts.md, signoff/pending).
   * - R25
     - An alive-low pulse shorter than a clock period can fall between the synchroniser's edges, so no count restarts while v folds.
     - serious
     - alive's fall clears both synchroniser flops at once and only its rise is synchronised. hoats_alive stretches a short trip. Dips of 100 ns to 20 us in the sequenced bench.
     - ready_accuracy_dip; the sequencer's bench with alive pulses shorter than a clock period.
     - Partly met. The synchroniser is cleared by alive's fall, and the self-checking bench's model with alive pulses shorter than a clock period reads 0 failures over a million cycles (sequencer_bench). hoats_alive holds every fall for at least 288 ns, and the sequenced bench's dips to 0.5 V of 100 ns to 20 us each take ready low at the three corners. A dip to 2.0 V of 100 ns is missed at ff_hot and one of 30 ns at tt and ff_hot (alive_dips record bench, signoff/pending alive_short_dips).
   * - R26
     - After a dip only the start-up count covers the recovery, sized to the 1% wake-up row, while recoveries to 0.5 mV take 25 to 40 us.
     - serious
     - A recovery count of its own after alive returns, sized from a partial-dip bench with a 20% margin.
     - ready_accuracy_dip at every rising ready after a dip.
     - Met on the schematic. RECOVER_CYCLES is 96 (9.6 us), 1.2 times the worst return to 0.5 mV of 7.9 us (ss_cold, a dip to 2.0 V for 8 us) on the partial_dip bench, held by the dip_recovery row. The recoveries were 4.7 to 7.9 us rather than 25 to 40 us (CI run of commit 7a14531). ready_accuracy, which judges every rising ready after the sequenced bench's six dips, reads 0.15 to 0.27 mV (CI run of commit 8e3c657).
   * - R27
     - The hub macro's pins dropped en, fb and the star returns.
     - serious
     - Pins en and fb, and a pair of vss pins flanking each vo at the hub and at the site.
     - The top level's LVS and ground_shift on the drawn site and hub.
     - Open until the site and hub are drawn (signoff/pending, multi_layout).
   * - R28
     - The area budget assumed that moving the filter shrinks the buffer, but the filter's MIM sits over the buffer's bias MOS capacitors.
     - moderate
     - The buffer keeps its filter for the hub's own core. Site filters stack MIM over MOS. Targets of the drawn leaves times 1.18: site 8,000 um2, hub 17,000 um2.
     - The macros' printed area rows.
     - Partly met. The buffer keeps its filter, and hoats_filter stacks two 24 um MIM pairs over four accumulation pfets, about 1,400 um2 of capacitors against 2,050 um2 for the all-MIM filter. Estimated from the leaves, the site comes to about 8,100 to 8,300 um2 with the 1.18 wiring factor, so it is not yet within its target. The rows come with the drawn macros.
   * - R29
     - A select of 5 to 7 leaves the mux node floating, and its drift of 0.1 V/ms at ff 125 C makes the next select a step of up to 0.9 V.
     - minor
     - A select of 5 to 7 closes the hub's own switch, as enable low does.
     - sequencer_bench (cycle model and a direct check); the sequenced bench, which selects 5 in both power-ups.
     - Met. A select of 5 to 7 closes switch_on4 after the gap with ready low, which the cycle model and a direct check of the self-checking bench confirm over a million cycles (sequencer_bench, 0 failures), and the sequenced bench shows gate4 closing after the select of 5 in both power-ups.
   * - R30
     - A sense of vdd - v reads full headroom whenever en is low or the core is dead.
     - minor
     - The release on vogen stays in series with any supply sense.
     - alive_false, and the brown-out rows to come.
     - Met on the schematic. The supply sense acts on dead only through MA6, in series with the release MA1, and MA7, so alive is never high while en is low or vdd is off (alive_false 0 ns in power_up at the three corners on commit 551eb06).
   * - R31
     - The buffer's tail runs out of headroom before Q11 does at ss_cold, with no filter delay to vout.
     - minor
     - The trip is set by the brown-out bench's vout, not by a replica of Q11.
     - The brown-out bench to come.
     - Met on the schematic. The trip is judged against vout on the brownout bench, and alive falls 199 to 379 mV above the supply at which vout leaves its 0.5 mV band at the three corners and temperatures (brownout on commit 551eb06).
   * - R32
     - Five statements overreached: the shifters and alive's trip at fs, the 20 us wait after en at fs with mismatch, vout's fall after en, the off current.
     - serious
     - Narrowed in the datasheet and README.
     - none
     - Open. Three cases fail.

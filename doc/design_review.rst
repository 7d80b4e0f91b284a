Plan review
===========

The plan was reviewed before any circuit was drawn, by reviewers who saw only the specification and the plan. Each finding below was a failing case worked by hand. We fixed the plan for each, and the table says which test or run now covers it and where it stands. A second set of cases, found by reading the plan later, is at the end.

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
     - Row met on the schematic, 1.60% at worst in the signoff run of the README's results table. The 300-sample run is not run yet and stands in signoff/pending.
   * - R2
     - Accuracy budget was not worked with the loop closed, nor against the tangent reference. With Q5's gate at vo, ab = 14 gives 5.8 UT of overdrive and 16 mV of chord error at 125 C, against a 24 mV limit.
     - serious
     - ab = 24 (a = 2, b = 12). The accuracy bench prints the overdrive V(vs) - vo beside error_pct.
     - extraction row at -40, 27 and 125 C on every corner.
     - Met on the schematic, 0.91% at worst (ff_hot, 125 C) in the signoff run of the README's results table.
   * - R3
     - Start-up and supply-current rows pass on a dead core, because "final" was the end of the same run and a dead core draws only the start-up current.
     - serious
     - "Final" is the operating point of the same deck at full supply. The printed error is the larger of the errors at t0 + 20 us and at the end. A deck whose core is not alive (vout outside 0.4 to 1.2 V or v outside 1.2 to 2.8 V) prints no figure, and the accuracy command exits with an error.
     - startup, startup_slow, idd, line, psrr, stability and core_step benches.
     - Fixed in every bench. The planted fault that disables the injector is not written yet and stands in signoff/pending.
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
     - Fixed for the accuracy command. The model bench is not built yet.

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
     - The model bench must extract threshold and gain factor of Q1, Q2, Q3 and Q4 separately in each sample, and the buffer offset at each temperature.
     - model_temp_error_mismatch, once the model is built.
     - Not built yet. The rule stands in the model's row of signoff/pending.

Changes since the review
------------------------

Three changes to the architecture came out of simulation and have not had a review of their own yet. They stand in signoff/pending until one is held.

* The start-up releases on vogen instead of vs, and hoats_core and hoats_startup carry vogen as a port.
* Two 1 pF MIM capacitors on vogen and vo damp the core loop, which rang at 650 kHz without them.
* Our configuration adds the core_damping row, held by the core_step bench.

Design review
=============

The findings below were raised against the plan before any block was sized,
and the plan carries their fixes. Rows 12 and 13 come from a second review of
the plan and the specification.

Where the covering test is a row of the sign-off configuration, the row is
named as it stands in the limits. Runs outside CI are make targets or
recorded runs that come with the corner work. Until then they are not run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - 1
     - The threshold-difference current alone falls with temperature at every
       corner, because mobility falls faster than the PTAT voltage across the
       triode device rises. About +14% at -20 C and -15% at 85 C against 2.5%.
       The first equation also took VS as n VT ln K, where it is VT ln K
       because the stacked device's body is the substrate.
     - blocker
     - Sum the threshold-difference current with a PTAT current, weighted
       for zero slope at 27 C from a bare-core sweep, and use VS = VT ln K.
     - Bare-core bench (refcore) at tt, slow and fast, run first and recorded
       in the design notes; rows ``drift`` and ``accuracy``.
   * - 2
     - The reference loop has two high-impedance nodes (VY and VG), so a
       capacitor on VG alone gives a phase margin near 0 deg.
     - blocker
     - Miller capacitor from VG to VY with a triode-MOS zero nuller.
     - Row ``reference_loop_margin`` at every corner; the start-up transient.
   * - 3
     - The reversal rows need 10 uV on nodes near 0.6 V. Default tolerance
       resolves about 0.6 mV, and a whole-period run at fine tolerance takes
       too long.
     - blocker
     - A separate reversal bench at reltol 1e-5 with the sequencer's logic
       co-simulated in Icarus, each reversal after a full 50 us half,
       checked against the transistor-level sequencer in a recorded run at
       each corner. The excite bench keeps the function and power rows at
       default tolerance on the transistor-level sequencer, with every edge
       of its clock, reset and supply ramp written point by point
       (design notes).
     - Rows ``reversal_excursion`` and ``reversal_settling`` at every corner;
       CPU time of each bench in the README.
   * - 4
     - A start-up circuit that releases on VX leaves the core at about 1e-4
       of its current, so it takes milliseconds or more to start.
     - major
     - Release on a copy of the reference current (about 40 nA).
     - Row ``startup`` with 1 us and 1 ms ramps at every corner. A brown-out
       run (supply to 0.6 V for 10 us) at slow and fast comes with the corner
       work, outside CI.
   * - 5
     - A trim group switched off at its cascode drain floats to a rail, so
       its switch holds 0.55 V and leaks at 85 C.
     - major
     - Steer each group between the output and COM, so an open switch holds
       at most 50 mV.
     - Rows ``accuracy`` and ``drift`` at fast; the trim bench at codes 0 and
       31 at fast.
   * - 6
     - An input device that is not built from the output units differs in
       threshold by tens of mV, and the kit's width error is one draw per
       instance, so one ``m=54`` instance carries about 0.9%.
     - major
     - Units as separate instances at least 1 um wide, series segments for
       low W/L, no ``m``. The input is 8 units of the same array, cascoded to
       the same VDS.
     - Row ``mismatch`` (30 samples); rows ``trim_step``, ``trim_span_down``
       and ``trim_span_up``.
   * - 7
     - With a 1/70 unit the step is 1.43%, and mismatch at the carry from
       code 15 to 16 exceeds 1.5% on about 22% of parts.
     - major
     - 72 units (56 fixed), binary groups of 1, 2 and 4, and three 8-unit
       segments from the top two bits, so no carry swaps more than 7 units.
     - Row ``trim_step`` at every corner. The steps over the 30 mismatch
       samples come with the corner work, outside CI.
   * - 8
     - The accuracy sum used the drift limit instead of its budget and half
       of the polarity split at 0.4% a path, 4.17% in all.
     - major
     - Drift budget 2.0% and 0.3% sigma a path, 3.6% in all.
     - Row ``accuracy`` at every corner. The accuracy over the mismatch
       samples at tt comes with the corner work, outside CI.
   * - 9
     - At slow, 1.14 V and 50 kOhm the stack did not fit, and an NMOS
       divider in the substrate sets VMID near VDD/2.37.
     - major
     - PMOS divider with each device in its own well, cascodes at high
       gm/ID, a stack of 0.445 V in 0.52 V.
     - Row ``load_regulation`` at slow; the loadreg bench prints VDS - VDSsat
       of each output device.
   * - 10
     - Bridge switches sized only for on-drop at slow leak 4.5 to 9 nA at
       fast and 85 C.
     - major
     - Size the switches from both ends and budget the leakage at 10 and
       50 kOhm.
     - Rows ``drift`` and ``accuracy`` at fast. A loadreg run at fast comes
       with the corner work, outside CI.
   * - 11
     - p+ diffusions on the source output couple the supply into the sensor
       current through their n-wells, and the COM term was budgeted as an
       amplitude.
     - major
     - NMOS switches on the source side, small p+ area on that node, COM
       budgeted as 0.25 mV peak-to-peak, worse polarity reported.
     - Row ``ripple``, worst polarity, at every corner.
   * - 12
     - The corners move the hv and lv thresholds together, so their
       difference nearly cancels. Opposite shifts (hv 50 mV low, lv 40 mV
       high) can move the untrimmed current beyond the trim range, and no
       row covers it.
     - major
     - Keep the untrimmed reference current within the trim's reach and run
       the core with the hv and lv corners apart.
     - Bare-core runs with hv slow and lv fast, and hv fast and lv slow,
       recorded in the design notes: the untrimmed reference current moves
       +24.5% and -34% from tt (schematic, a scratch run of the refcore deck
       with the model sections crossed, not yet a committed bench), against a trim span of -22% and +21%. The case
       holds and is open: the crossed-corner rows stand in the pending list
       until the reference is resized for them.
   * - 13
     - Every row can pass with no layout drawn, although the ripple row asks
       for the extracted core.
     - major
     - One drawn cell holds the reference core, its OTA and its start-up,
       with its own configuration of kind analog, and the ripple row uses its
       extracted netlist.
     - The drawn core stands in the pending list, and the ripple row stays
       pending until its extracted netlist exists.

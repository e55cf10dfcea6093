Design review
=============

The findings below were raised against the plan before any block was sized,
and the plan carries their fixes. Rows 12 and 13 come from a second review of
the plan and the specification, and rows 14 to 32 from the review of the
first whole circuit and of the revised plan.

Where the covering test is a row of the sign-off configuration, the row is
named as it stands in the limits. Runs outside CI are make targets or
recorded runs, and the design notes keep their results. Every figure in the
table comes from a schematic simulation in ngspice, and the design notes
name the run that made it.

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
     - Row ``startup`` with 1 us and 1 ms ramps at every corner. The
       brown-out run (supply to 0.6 V for 10 us) at slow and fast is part of
       ``make crossings``: 54.7 and 83.5 us after the supply's return.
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
       low W/L, no ``m``. The input is 16 units of the same array at twice
       IR, cascoded to the same VDS.
     - Row ``mismatch`` (30 samples); rows ``trim_step``, ``trim_span_down``
       and ``trim_span_up``.
   * - 7
     - With a 1/70 unit the step is 1.43%, and mismatch at the carry from
       code 15 to 16 exceeds 1.5% on about 22% of parts.
     - major
     - 72 units (56 fixed), binary groups of 1, 2 and 4, and three 8-unit
       segments from the top two bits, so no carry swaps more than 7 units.
     - Row ``trim_step`` at every corner. Over the 30 mismatch samples
       (``make crossings``) the largest step is 1.540%, over the limit, on
       the first cut's reference, and six samples fail to simulate.
   * - 8
     - The accuracy sum used the drift limit instead of its budget and half
       of the polarity split at 0.4% a path, 4.17% in all.
     - major
     - Drift budget 2.0% and 0.3% sigma a path, 3.6% in all.
     - Row ``accuracy`` at every corner. Over the 30 mismatch samples at tt
       (``make crossings``) 12 parts come within 4% after one trim, on the
       first cut's reference.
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
     - Rows ``drift`` and ``accuracy`` at fast. The loadreg run at fast
       (``make crossings``) gives 0.097%.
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
       with the model sections crossed), against a trim span of -22% and
       +21%. Done with the rebuilt reference (row 14): the crossed sections
       move the bare core to 1.039 and 0.957 of tt, and one trim brings each
       crossing within 2.94% over temperature.
   * - 13
     - Every row can pass with no layout drawn, although the ripple row asks
       for the extracted core.
     - major
     - One drawn cell holds the reference core, its OTA and its start-up,
       with its own configuration of kind analog, and the ripple row uses its
       extracted netlist.
     - The three cells are drawn in Magic and pass DRC, LVS and extraction
       in their own configuration (``exciter_core``), with one row on each
       cell alone and a planted layout fault. Every bench of the exciter
       configuration, the ripple row's included, simulates their extracted
       netlists.
   * - 14
     - Cause of row 12. The current goes as 1/(Vov3 - n VT), 0.34%/mV at Vov3
       = 0.33 V, and Vov3 cannot exceed about the hv-to-lv threshold
       difference while M3's gate sits at VX. Over tt, ss, ff and the crossed
       sections the bare core spans 71.5 to 134.5 nA, a ratio of 1.88 against
       the trim's 1.6.
     - blocker
     - M3's gate taken from an lv diode M4 of M3's own segments, fed with
       twice the core current, so the lv threshold cancels and the hv
       threshold sets only VX. Done: with the sections crossed the bare core
       holds 1.039 and 0.957 of tt.
     - Project rows ``reference_crossed_hv_slow`` and
       ``reference_crossed_hv_fast`` on the refcross bench, and
       ``accuracy_crossed_hv_slow``, ``accuracy_crossed_hv_fast``,
       ``drift_crossed_hv_slow`` and ``drift_crossed_hv_fast`` on the trim at
       both crossed sections (``trimcross``).
   * - 15
     - M4 shares M1's gate and source, so IR = I_TD / (1 - a) multiplies the
       error of its share a by 2.2, with M1 at 0.6 um2. At tt and code 16 the
       mismatch samples put the output between 0.52 and 1.99 uA, and the
       mismatch row cannot see it.
     - blocker
     - The rising term is M4's overdrive, so no share of the current rests on
       a mirror of M1. M1 is 8 and M2 128 hv units of 10/4, M3 and M4 lv
       segments of 0.5/1. The spread fell from about 31% to 2.21%, against a
       budget of 1.5%. Open: M3 and M4 set about 1.2% of it, and wider
       segments cost drift.
     - Project row ``reference_spread`` (listed) over 30 samples in the
       refcore bench, and the trim and accuracy over 30 samples in ``make
       crossings``.
   * - 16
     - M4's share rises through the hv reverse short-channel difference
       between L = 0.6 and 10 um. The share for zero slope moves from 0.525
       at slow to 0.581 at fast, so one weighting leaves the bare core at
       3.25% and 4.58%.
     - major
     - Every device that sets a ratio has one length, and the rising term is
       measured at every corner. The bare core drifts 1.44%, 1.55% and 1.49%
       at tt, slow and fast, with the weighting set for equal current at -20
       and 85 C. Slow is 0.05% over its budget.
     - Row ``drift`` at every corner; project row ``reference_drift`` (slow
       listed).
   * - 17
     - M3's 160 um2 of thin gate draws 1.6% of IR from VX at tt and 5% at lv
       fast.
     - major
     - M3 and M4 at 0.5/1 segments with the core at 1.2 uA. Done: the gate
       current into VH is 0.12% of the core current at fast and 85 C, and
       into VX 0.005%.
     - Project rows ``reference_gate_current`` and ``reference_vx_current``
       at fast.
   * - 18
     - Code 16 gives 0.961 uA at tt, 3.9% below nominal before any corner,
       and at fast code 31 reaches only 0.949 uA. The sink's units run at
       0.11 V at fast, and the polarity split moves from +0.6% at 27 C to
       -0.6% at 85 C.
     - major
     - tt at the geometric centre of the trim's reach (about 1.03 of nominal
       at code 16), a wide-swing cascode bias with equal drain voltages, and
       the chain's ratio within 1% of tt at every corner. The chain is
       done: with both mirror inputs at twice IR it stays within 0.75% of tt
       at slow and fast. The wide-swing bias was tried and not adopted
       (design notes). Open: with the rebuilt reference, code 16 gives
       about 1.07 of nominal at tt (the trim picks code 11), not 1.03, and
       the crossed sections still fall inside the reach.
     - Row ``accuracy`` at every corner; project rows
       ``chain_ratio_source`` and ``chain_ratio_sink`` on the chain bench.
   * - 19
     - The reference loop is broken at VG with both compensation capacitors
       on the driving side, which leaves a positive local loop closed, so the
       158 deg printed is a wrapped figure.
     - major
     - The loop is broken at the OTA's output, the only wire into VG once the
       Miller capacitor and its nuller sit in the core cell, with both
       injections, and a sign error of the old current-injection ratio is
       corrected. The Miller capacitor is 3 pF with one nuller segment. Done:
       61.7, 52.3 and 69.8 deg, gain margins 20.5, 23.0 and 18.4 dB, and a 1
       mV closed-loop step that overshoots 12%, 21% and 6% at tt, slow and
       fast.
     - Row ``reference_loop_margin``; the step in the same bench.
   * - 20
     - The reversal bench reached its reversals after halves of 3.4 and 11 us
       and took its final value 8 us after the edge, where the sensor still
       drifted at fast. COM carried only its pad.
     - major
     - Each reversal after a full 50 us half at 1 MHz, the final value at the
       end of the next half, and 50 pF on COM, the worse load in a recorded
       run of both. Done. The co-simulated bench starts from its operating
       point in park, reached by gmin stepping from the analog blocks'
       nodesets.
     - Rows ``reversal_excursion`` and ``reversal_settling`` at every corner;
       ``make reversal-compare``.
   * - 21
     - The start-up bench ties the bridge phases and has no sequencer. The
       flip-flops power up in any state, and with both switches of a mirror
       open its output slews to a rail.
     - major
     - Start-up on the whole circuit with the sequencer's logic co-simulated,
       its flip-flops powered up at zero (both switches of each mirror open)
       and RST_N tied high, and bridge drivers that close a mirror's dump
       switch whenever its EXC switch is open. Done. RST_N low through the
       ramp is the startup_reset bench, outside CI.
     - Row ``startup`` on the repaired bench; project rows
       ``bridge_interlock_source`` and ``bridge_interlock_sink`` with a
       planted fault that the first catches. The brown-out at slow and fast
       runs in ``make crossings``.
   * - 22
     - The whole circuit stops at a clock edge with "timestep too small",
       because the kit's MOS model has no Newton limiting and ngspice retries
       from a NaN vector.
     - blocker
     - Every edge of the clock, reset and supply ramp written point by point,
       under gear at default tolerance. Done.
     - Rows ``function_typical``, ``function_corners`` and ``power`` on the
       excite bench.
   * - 23
     - The post scripts were tested only through their primitives, and the
       reversal windows were typed in against the clock script.
     - minor
     - Windows derived from the phase edges, and end-to-end tests of both
       post scripts on written waveforms. Done, with reversals away from the
       old windows and a start-up whose polarities settle to different
       magnitudes, which one band about the final value would mismeasure.
     - The measurement tests (``make test``).
   * - 24
     - Every block bench (trim, ripple, loadreg, refloop, bufloop) finds its
       operating point only through ngspice's transient fallback.
     - major
     - Operating points that converge by Newton or stepping, with the
       start-up circuit's state set where needed. Done: every deck turns the
       fallback off, ripple and loadreg converge by Newton from nodesets on
       the analog blocks, and trim, refloop, refcore and bufloop by gmin
       stepping (design notes).
     - The ngspice log of each bench at tt, slow and fast shows no
       transient operating point.
   * - 25
     - The reversal bench spent 74% of its points in a 20 MHz pre-count, and
       the excite bench's trim search took 14 minutes.
     - major
     - No pre-count, the trim search as its own short deck, the sequencer co-
       simulated in the reversal bench. Done.
     - The README's CPU table and the CI time.
   * - 26
     - The buffer's margin is 51 deg at 50 pF on COM at tt, 6 deg above its
       limit before mismatch or layout.
     - minor
     - A margin of 55 deg or more at every corner, or a recorded reason.
       Done: the Miller capacitor grew from 5.4 to 8.4 pF, for 59.5, 60.8 and
       58.9 deg at tt, slow and fast with 50 pF.
     - Row ``buffer_loop_margin``.
   * - 27
     - The trim multiplies, so its reach is a ratio, and at hv fast with lv
       slow code 31 leaves 2.1% for the other accuracy terms.
     - major
     - The reach is stated as a ratio, and the crossed sections no longer
       move the current by the threshold difference, because the lv threshold
       cancels between M3 and M4 (row 14). Done for the bare core.
     - Project rows ``reference_crossed_hv_slow`` and
       ``reference_crossed_hv_fast``; rows ``accuracy_crossed_hv_slow`` and
       ``accuracy_crossed_hv_fast`` on the trim at both crossed sections.
   * - 28
     - The first CPU table did not count two COM loads, two reset modes and a
       clock through the 1 ms ramp.
     - major
     - One COM load and one reset mode in CI, the clock from the 90% point,
       the other cases as recorded runs. Done.
     - The README's CPU table and the CI time.
   * - 29
     - A start-up figure timed to the sensor current's final value is set by
       the sequencer's make edges, and the simulator's one power-up state
       never opens both switches of a mirror.
     - major
     - Each half judged against the settled value of its polarity with 2 us
       masked after each make edge, 154 us past the 90% point. The both-open
       state is the co-simulated flip-flops' power-up state in every start-up
       run, and the interlock bench holds every phase line low, in place of a
       deck that starts the transistor flip-flops by .ic, because no
       operating point of the whole circuit converges.
     - Row ``startup``; the interlock bench's project rows.
   * - 30
     - At ss the whole circuit stopped inside its 1 us supply ramp.
     - blocker
     - The supply ramp written with a point every 1 ns. Done.
     - Row ``function_corners`` at slow, and every whole-circuit bench at
       slow.
   * - 31
     - A reversal bench over 150 us of clock at reltol 1e-5 costs about 38
       minutes a corner.
     - major
     - The sequencer's logic co-simulated for the reversal bench, compared
       once with the transistor-level sequencer at reltol 1e-5 at each
       corner. Done: the co-simulation reads at most 0.011 mV and 0.010 us
       higher.
     - The recorded comparison (design notes) and the README's CPU table.
   * - 32
     - Whether the reference starts depends on the time step, and mismatch
       samples stop with "timestep too small" where the start-up switches the
       core on.
     - major
     - A 4/1 injector lifts VX ahead of VY, and a pull-down on VG acts
       whenever the start-up is armed, so the core cannot rest in its second
       state with VH collapsed. Done on the bare core: it starts and holds at
       tt, slow and fast within 20.3 us, and in all 30 samples at tt within
       22.3 us.
     - Project rows ``reference_start_time`` and ``reference_start_current``
       at every corner; the 30 samples in ``make crossings``; row
       ``mismatch`` on 30 of 30 samples.
   * - 33
     - While the supply ramps, the 3 pF Miller capacitor of the reference
       loop carries CC dVDD/dt into VY, and the core's VH loop multiplies
       the error about 3.3 times, so with the 1 ms ramp at slow the current
       is 1.1% low until the ramp ends.
     - major
     - None kept yet: a larger balance capacitor, a capacitor on VH and a
       smaller Miller capacitor were tried and rejected (design notes). A compensation whose ramp current
       does not enter the core's current nodes is the next step.
     - Row ``startup`` at slow with the 1 ms ramp (listed, 104.5 us).
   * - 34
     - Over the 30 mismatch samples the trim transient stops twice at the
       code 15 to 16 edge, and two samples step by 1.504 and 1.506%.
     - minor
     - None yet. The nominal step is 1.39%, so the groups' mismatch adds
       about 0.1%.
     - The trim over the samples in ``make crossings`` (listed as
       ``trim_mismatch``).
   * - 35
     - The ripple bench loads COM with 1 pF only, and a larger load on COM
       raises the ripple.
     - minor
     - The ripple figures name their 1 pF load on COM.
     - Row ``ripple``, 1 pF on COM.

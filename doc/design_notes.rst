Design notes
============

These notes keep each failure met while the design was built, with its cause
and its fix, and the record of the reference's weighting tries. Figures come
from schematic simulations in ngspice unless a note says otherwise.

Sequencer netlist
-----------------

Stdcell transient stops with "timestep too small"
   The transistor-level sequencer stopped at a clock edge with ngspice's
   "timestep too small" on an inner net, whatever the integration method. The
   bare stdcell nets have only gate and junction capacitance, and the flip-flop
   nodes switch in picoseconds. The netlister now puts an estimated 2 fF wire
   load on every net of the sequencer, and the benches give the clock pin
   0.2 pF of pad. With both, a 15 us run at tt completed with either method.

Tie cells
   The synthesis leaves constants unmapped, and the netlister ties them to
   VDD or VSS. The routed block will get its tie cells from the flow.

Reference weighting
-------------------

The bare core (exc_refcore with exc_refota and exc_startup, deck ``refcore``)
is swept from 85 C down to -20 C in 1 K steps at tt, slow and fast. It prints
the slope at 27 C of the threshold-difference current (the stacked lv
devices M3) and of the PTAT current (the hv device M4 in weak inversion,
parallel to M3) separately, and the PTAT share that would give zero slope.

Tries, schematic, refcore deck:

1. Threshold-difference current alone: it falls with temperature at every
   corner, as the design review's first finding says. Rejected.
2. PTAT term from an lv device in weak inversion: the lv threshold moves so
   much with the corner that the PTAT share came out far from its tt value,
   and the drift at slow and fast reached 9 to 12%. Rejected.
3. Nodesets on VG, VX and VY to help the operating point: Newton went to the
   zero-current state. Removed; the hot end of the sweep finds its point
   without them.
4. Start-up injector of 0.3/10 um: left the zero state too slowly at slow.
   Widened to 1/2 um and released by a copy of the reference current.
5. A 1 pF Miller capacitor: disturbed the 1 ms supply ramp. Replaced by
   0.38 pF with a triode-MOS zero nuller and a balance capacitor.
6. Kept: hv M4 3.75/10 um in parallel with sixteen lv 1/10 um devices in
   series, PTAT share 55% at tt.

The record of each intermediate width between tries 2 and 6 was lost with a
working folder; only the figures below were run again for these notes.

Measured with the kept sizes (schematic, ``signoff sim ... refcore``):

=======  ==========  ============  ==============  ==========  ==========
Corner   IR (nA)     Drift (%)     TD slope (%/K)  PTAT (%/K)  PTAT share
=======  ==========  ============  ==============  ==========  ==========
tt       108.0       1.37          -0.382          +0.322      0.554
slow     126.8       3.25          -0.359          +0.326      0.596
fast     88.9        4.58          -0.417          +0.301      0.509
=======  ==========  ============  ==============  ==========  ==========

The share for zero slope is 0.543 at tt, 0.525 at slow and 0.581 at fast:
the weights are right at tt, and the corners pull the share apart because
the hv device sets the PTAT term and the lv stack the threshold difference.
The bare-core drift at slow and fast is over the 2.5% drift limit; the drift
row stays open with it.

With the hv and lv model sections crossed (the refcore deck run once with
mos_ss for hv and mos_ff for lv, and the other way round, in a scratch copy
that is not a committed bench), the untrimmed current moved +24.5% (hv slow,
lv fast) and -34% (hv fast, lv slow) from tt, outside the trim span of about
-22% and +21%. See the design review, row 12.

Reference core, second cut (not adopted)
----------------------------------------

A second cut kept M1, M2 (K = 8), the lv triode device M3, the tail-less
OTA and the pMOS mirrors, and took M3's gate from an lv diode M4 made of
M3's own segments and fed with twice the core current, in place of a level
shift from VX. The lv threshold then cancels between M3 and M4, and the hv
threshold sets only VX. Every hv device that sets a ratio was a 10/4 unit
(M1 4 units, M2 32, the OTA inputs one each), M3 and M4 were 16 and 48
segments of 0.15/1 in series, and the start-up released on a copy of the
core current alone.

Tries, in order (bare core, schematic):

1. The plan's level shift, M3's gate at VX plus a PTAT voltage, probed with
   the shift as an ideal source in scratch decks. Shifts of 0.28, 0.45 and
   0.6 V left a slope of -0.21, -0.13 and -0.10 %/K, and at 0.28 V the
   crossed sections gave 0.743 and 1.240 of tt. An hv device of M1's
   length that shares M1's gate and source carries a fixed fraction of M1's
   current, so it cannot supply a rising term.
2. M4 of 48 segments, M3 of 16 (the cut below).
3. M4 of 32 and M3 of 12: drift 4.7%, 5.2% and 4.2% at tt, slow and fast,
   IR 154 nA.
4. M3 of 17 to bring IR to 116 nA: 112.6 nA, drift 4.5%, 5.0% and 3.8%.
5. A Miller capacitor of 0.73 pF for the larger OTA inputs: the phase
   margin at fast fell from 41.9 to 2.7 deg.

Measured on the cut of try 2 (schematic, ``signoff sim`` of the extended
refcore bench at tt, slow and fast, and of a crossed-section command bench
at tt):

=============================  ========  ========  ========  ==========
Figure                         tt        slow      fast      Budget
=============================  ========  ========  ========  ==========
IR at 27 C (nA)                126.5     120.7     129.2     116
Drift, -20 to 85 C (%)         3.93      3.85      3.24      1.5
Into M3's gate at 85 C (%)     1.89      0.62      4.34      0.3 (fast)
Into VX at 85 C (%)            0.012     0.011     0.016     0.3 (fast)
=============================  ========  ========  ========  ==========

The crossed sections gave 1.028 (hv slow, lv fast) and 0.958 (hv fast, lv
slow) of tt, against 1.245 and 0.66 for the first cut, and 30 mismatch
samples at tt gave a sigma over mean of 2.96%, against 31%. The cut was not
adopted, for four reasons. The drift is the curvature of M3's conductance
times VS, which falls 3 to 4% at -20 C with the slope nulled at 27 C. M3
and M4 tunnel with their gates at 0.85 to 1.0 V. The reference loop found
its operating point at tt and slow only through the transient fallback, and
a bare-core transient from a 1 us supply ramp at tt (scratch deck, 1 ns
step limit) passed 60 nA at 0.68 us and then fell back to 9 pA by 20 us, so
the released core did not hold itself on. The whole analog chain ran with
it (``signoff sim signoff/exciter.toml trim --corner tt``): code 8,
accuracy 4.13% and drift 4.04%.

Mirror bias, wide-swing cascodes (not adopted)
----------------------------------------------

A wide-swing cascode bias was tried for both mirrors: VCP and VCN from
diode stacks of the cascode's own device at 32 and 36 times its density, so
that each unit's drain sits at its VDSsat plus about 50 mV, the source's
input closed through its cascode, and the sink's input (whose VGS falls to
0.12 V at fast and 85 C, below the drain that the units need) closed through
an hv NMOS level shift from its cascode drain to VGN. Five tries were run,
all on the schematic with ``signoff sim`` of the trim, loadreg, ripple and
match benches.

=====================================  ====================  ====================
Figure                                 First cut             Last try
=====================================  ====================  ====================
Source ratio at code 16, tt/slow/fast  8.951/8.983/8.873     8.950/8.971/8.851
Sink ratio at code 16, tt/slow/fast    8.927/8.970/8.812     8.923/8.960/8.795
Unit drains at fast, 85 C, src/snk     0.185/0.114 V         0.169/0.188 V
Polarity split, -20 to 85 C, fast      -0.60 to +0.61%       +0.34 to +0.64%
Accuracy tt/slow/fast                  1.75/3.53/9.57%       1.81/3.60/9.92%
Load regulation, slow                  0.014%                no figure
Match, first two samples               0.137/0.219%          0.963/0.296%
=====================================  ====================  ====================

The drains became equal and the split steady over temperature, but the
try was not adopted: the loadreg bench found no operating point for the
negative polarity (every method, the transient one included, stopped with
"timestep too small"), and the first mismatch sample moved from 0.14% to
0.96%. The chain's ratio at fast stays 1.1% (source) and 1.4% (sink) below
tt in both, against a budget of 1%. Its cause is not the drains but the
gate leakage of the thin-oxide unit arrays, which draws about 0.6% of IR at
tt and 1.5% at fast from the input's feed, so the next step is less gate
area on VGP and VGN or a feed that supplies that current.

Operating points of the analog blocks
-------------------------------------

Newton from a cold start fails on the reference with its start-up circuit
   Without the start-up circuit the core converges with gmin stepping, to
   its zero-current state. With it, dynamic and true gmin stepping and source
   stepping all fail at 27 C, also with nodesets on VG, VX and VY and with
   larger iteration limits. The benches reach their operating point through
   ngspice's supply-ramp operating point (``optran``, 300 us), which takes
   about 30 s. At slow the supply ramp itself ends in NaN, while gmin
   stepping converges, and at fast and at 85 C source stepping converges.
   The benches therefore try Newton, gmin stepping and source stepping
   before the ramp.

DC sweeps of the trim code lose Newton at every code edge
   Sweeping the code in a DC analysis fell back to gmin stepping or to the
   supply-ramp operating point at most codes, 20 to 40 s a point, and the
   whole-code search took over 40 minutes. The trim bench now counts
   through the codes in one transient, as a production trim would drive the
   pins: 5 us a code, 2.5 us a polarity, averages over the last 1 us of
   each. At the 15 to 16 edge, where every bit moves, the sensor voltage is
   within 0.01% after 1.3 us (schematic, a scratch transient of exc_analog
   at tt). The temperature sweep starts at 90 C and
   steps down by 1 K, so each point starts from the last. The first points
   after the supply-ramp operating point came out wrong (0.74 uA and
   -1.15 uA at 85 C and 84 C, then 0.989 uA at 83 C), so the sweep leads in
   from 90 C and the figures use 85 C to -20 C.

Whole-circuit transient stops at a sequencer clock edge
   With the synthesised sequencer, ngspice stopped with "timestep too
   small" at a clock edge after 6 to 40 us, naming the supply pin, and the
   supply-ramp operating point of the whole circuit ended in NaN on every
   node. The smallest case is two kit flip-flops as a ripple divider on the
   bench's 1 Ohm supply, which stops at 30.5 us under gear and runs under
   trap, with a 1 nF supply capacitor or with an ideal supply. A chain of
   100 kit inverters driven by the clock stops at the first edge under
   trap, at the same time whatever the solver (Sparse or KLU), pivoting,
   gmin, rshunt or tolerance, while a chain of 60 runs. The cause looks
   like a Newton iteration that diverges when many gates switch within one
   step, after which no smaller step recovers. Whether the kit's compiled
   MOS models limit Newton steps in ngspice was not checked.

   On the sequencer alone none of these helped: gear and trap; reltol 1e-4
   and 1e-5; maxord 1 and 2; trtol 1; xmu 0.4; chgtol 1e-16; abstol 1e-14;
   vntol 1e-8; rshunt 1e6 to 1e11; gmin 1e-10; KLU; pivrel and pivtol;
   itl4 50 to 200; a 1 ns step limit; 10 fF wire loads in place of 2 fF; a
   1 nF or 10 pF supply capacitor; an RC filter on the sequencer's supply.

   Fix: the whole-circuit benches skip the operating point and start the
   transient from zero with a supply ramp (``uic``). Through start-up and
   park this runs at default tolerance with a 10 us ramp (a 1 us ramp stops
   at 0.3 us), and at reltol 1e-5 with a 1 us ramp. Once the sequencer
   counts, default tolerance stopped at a clock edge 3 us after RST_N rose,
   while reltol 1e-5 ran the reversal bench to its end at every corner
   (schematic, ``signoff sim`` of the reversal bench: 124 us at tt in 24.5
   minutes).

   The cause was found later: the kit's PSP model, as compiled for ngspice,
   has no Newton step limiting, so at a clock edge where the step has just
   grown while many gates switch, an iterate overshoots the supply and
   turns into NaN, and ngspice retries every shorter step from that NaN
   vector. The reversal bench ran only because its fast pre-count and fine
   tolerance kept every step short.

Excite bench from a dense clock
   Fix for the sequencer's clock edges: the excite bench is now a Tcl
   command bench that writes its own decks. The clock, RST_N and the supply
   ramp are PWL sources in which every 1 ns edge is eleven points 0.1 ns
   apart with hold points 0.2, 0.5 and 1 ns after it, and the 1 us supply
   ramp has a point every 1 ns. Each point is a breakpoint, so the step
   stays short wherever logic switches, and the whole circuit runs under
   gear at default tolerance. The trim search moved to its own deck of the
   analog blocks alone (32 codes, 5 us a code, at 27 C and 1.2 V), and the
   whole circuit then runs with that code from park through one full
   period: 80 us of start-up and park, then 104 clock edges. At tt this
   picks code 19 and gives 9.993 mV and -9.974 mV in the settled halves
   and 5.78 uW (schematic, ``signoff sim signoff/exciter.toml excite
   --corner tt``, 16.4 minutes of CPU, of which 2.2 minutes are the
   search).

Reversal bench with the sequencer co-simulated (not adopted)
   With the excite bench running to its end, the check took 35.5 minutes on
   eight cores (``.ci/run`` on a clean clone, 2026-12-25), and the three
   reversal runs set that time at 31 minutes each, because every clock edge
   of the transistor-level sequencer costs about 13 s of CPU at reltol
   1e-5. The try: the same deck with the sequencer's RTL in Icarus
   (``d_cosim``) behind adc bridges on CLK and RST_N, and kit buffers on
   the supply driving the phase lines (``reversal_cosim``). It runs in 6.5
   to 7.5 minutes a corner (schematic, ``signoff sim`` at tt, slow and
   fast).

   Against the transistor-level runs of that check:

   ======  ==============================  ==============================
   Corner  Excursion (mV), co-sim / gates  Settling (us), co-sim / gates
   ======  ==============================  ==============================
   tt      0.024 / 0.053                   1.780 / 1.775
   slow    0.019 / 0.054                   1.780 / 1.769
   fast    0.028 / 0.065                   2.456 / 3.139
   ======  ==============================  ==============================

   The sensor waveforms agree to a few microvolts except at the first
   switch edge, where the transistor-level sequencer's own clock edge adds
   about 0.04 mV of kick (10% of the excursion limit), which the
   co-simulation cannot show. At fast the settling differs by 0.68 us,
   because the final value is taken 8 us after the edge while the sensor
   still drifts by about 8 uV, so the time to enter the 7.5 uV band turns on
   a few microvolts. Both differences are at or over a tenth of their
   limits, so the transistor-level bench stays in CI, and the CI time
   stays over its aim until the reversal bench takes its final value from a
   settled half. ``make reversal-compare`` repeats the comparison.

Reversal bench after full halves, with the sequencer co-simulated
   The reversal bench reached its reversals after halves of 3.4 and 11 us
   (a 20 MHz pre-count) and took its final value 8 us after the edge, where
   the sensor still drifted at fast. It is now a Tcl command bench that
   ramps the supply with a point every 1 ns, parks until RST_N rises at
   80 us, and clocks 152 edges at 1 MHz, so each reversal follows a full
   50 us half and its final value is the end of the half that follows it.
   The measurement finds the park exit and both reversals from the phase
   lines and refuses a half shorter than 49 us on either side.

   Both COM loads were run with the sequencer co-simulated (schematic,
   ``signoff sim signoff/exciter.toml reversal --corner C``, with ``--at
   cload_pf=1`` for the 1 pF load, the pad's 1 pF on top of each):

   ======  ======================  ======================
   Corner  Excursion (mV), 50 / 1  Settling (us), 50 / 1
   ======  ======================  ======================
   tt      0.107 / 0.049           1.812 / 1.817
   slow    0.087 / 0.039           1.841 / 1.814
   fast    0.127 / 0.058           1.776 / 1.833
   ======  ======================  ======================

   50 pF doubles the excursion, because the buffer answers the charge that
   the make edge puts on COM more slowly, while the settling differs by at
   most 0.06 us (1% of its limit) either way. The bench runs 50 pF.

   The same bench with the sequencer's transistor netlist at 50 pF
   (schematic, ``signoff sim signoff/exciter.toml reversal_transistor
   --corner C``) gives the reversal figures below, against the co-simulated
   sequencer at 50 pF:

   ======  ==============================  ==============================
   Corner  Excursion (mV), co-sim / gates  Settling (us), co-sim / gates
   ======  ==============================  ==============================
   tt      0.107 / 0.099                   1.812 / 1.804
   slow    0.087 / 0.082                   1.841 / 1.831
   fast    0.127 / 0.117                   1.776 / 1.768
   ======  ==============================  ==============================

   The co-simulation reads at most 0.011 mV and 0.010 us higher, under 3%
   and 0.2% of the limits, so the reversal rows in CI use it. The worse
   reversal at every corner is the positive one, when the source closes on
   EXC. The settled sensor voltages agree within 0.1 uV. Each
   transistor-level run took 44 to 46 minutes and each co-simulated one 11
   to 13 minutes, with nine runs sharing eight cores. ``make
   reversal-compare`` repeats both comparisons.

Bridge interlock
   The flip-flops of the sequencer power up in any state, and until RST_N
   or the first clock edge acts, both switches of a mirror can be open.
   The mirror's output then runs to a rail, and its cascode and unit
   devices leave saturation. The dump switch's driver now takes its input
   through a NOR with the inverse of the same mirror's EXC phase, so the
   dump switch is closed whenever the EXC switch is open. The dummy driver
   uses the same NOR, so that the dummies still switch against the gate.
   In normal operation every count that opens an EXC switch already
   closes its dump switch, so no edge moves.

   The interlock bench ties all four phase lines low through 100 Ohm and
   starts from the supply ramp. At tt the source's output sits 4.2 mV and
   the sink's 6.3 mV from COM (schematic, ``signoff sim
   signoff/exciter.toml interlock --corner tt``). At slow the run first
   stopped with "timestep too small" at 8.1 us, where the start-up
   releases the core, and with the supply as a plain 1 us ramp it stopped
   inside the ramp at 0.40 us. A step held to 20 ns runs at every corner.
   With the planted fault
   that wires the source's NOR to SRC_EXC in place of its inverse, the
   source's output sits 601 mV from COM, at the supply.

Buffer margin at 50 pF
   The buffer's margin was 51.0, 52.4 and 50.6 deg at tt, slow and fast
   with 50 pF on COM, 6 deg above its limit before mismatch or layout.
   The Miller capacitor grew from 60 by 60 um (5.4 pF) to 75 by 75 um
   (8.4 pF), which moves the crossover from about 70 to 57 kHz at tt and
   gives 59.5, 60.8 and 58.9 deg (schematic, ``signoff sim
   signoff/exciter.toml bufloop --at cload_pf=50`` at each corner, in a
   scratch copy with the larger capacitor). 90 by 90 um gave 65.8 deg at
   tt, at 1.4 times the area.

Start-up bench on the whole circuit
   The start-up bench tied the bridge phases and had no sequencer, and with
   a 1 ms ramp it gave 0 us by construction. It is now a Tcl command bench
   on the analog blocks with the sequencer's logic co-simulated in Icarus,
   as in the reversal bench. The supply ramps in 1000 steps, the clock
   starts at the supply's 90% point, and the run lasts 154 us from there,
   so that a full half of each polarity follows the first one. Each half is
   judged against the settled value of its own polarity, the end of its
   last full half, and 2 us after each make edge are masked. Park and
   both-open states count as outside the band.

   The co-simulated flip-flops start at zero, in which both switches of
   each mirror are open (a bench wrapper forces them at time zero), and
   RST_N is tied to the supply, so the bridge interlock and the release
   from that state are in every run. The run with RST_N low through the
   ramp and released 0.5 us after the 90% point is the ``startup_reset``
   bench, outside CI.

   Figures, RST_N high (schematic, ``signoff sim signoff/exciter.toml
   startup --corner C --at ramp_us=R``):

   ======  ===========  ===========
   Corner  1 us ramp    1 ms ramp
   ======  ===========  ===========
   tt      31.9 us      2.0 us
   slow    55.7 us      2.0 us
   fast    81.6 us      2.0 us
   ======  ===========  ===========

   With the 1 ms ramp the reference has settled before the clock starts,
   and the figure is the two clocks that the reset synchroniser takes
   before the first half. With the 1 us ramp the sensor voltage overshoots
   in the first half (10.5 mV at tt against 9.59 mV settled, 13.8 mV at
   fast against 7.53 mV) and then settles with a time constant of tens of
   microseconds, which is the reference's own recovery after the start-up
   releases it. The old bench gave 57.3 us at fast.

   With RST_N low through the 1 us ramp (schematic, ``signoff sim
   signoff/exciter.toml startup_reset --corner C --at ramp_us=1``) the
   figures are 31.9, 55.8 and 82.2 us at tt, slow and fast. The 1 ms ramp
   was not run in that mode.

Crossed corners and brown-out
   ``make crossings`` runs each block's shortest bench at two corners that
   the sign-off does not run, defined in the crossings configuration:
   slow_cold (ss, 1.14 V, -20 C, with the kit's capacitor, resistor and
   bipolar models at bcs) and fast_hot (ff, 1.14 V, 85 C, with them at
   wcs), each the other way round from the sign-off's slow and fast.
   It also runs a brown-out at slow and fast, the loadreg bench at fast and
   the trim bench over the 30 mismatch samples at tt. Results from its run
   of 2026-12-25 (schematic):

   ==============================  ================  ================
   Bench, figure                   slow_cold         fast_hot
   ==============================  ================  ================
   refcore, IR                     126.8 nA          89.0 nA
   refcore, drift                  3.25%             4.60%
   refloop, phase margin           161.5 deg         157.6 deg
   bufloop at 50 pF, margin        57.1 deg          62.6 deg
   interlock, source and sink      7.7 and 11.3 mV   3.3 and 5.0 mV
   loadreg                         no figure         0.083%
   startup, 1 us ramp              55.1 us           78.2 us
   ==============================  ================  ================

   The loadreg bench at slow_cold found no operating point: Newton, the
   stepping methods and the transient operating point all stopped with
   "timestep too small", which is the fault that the operating points
   without the transient fallback must cure. At the fast corner loadreg
   gives 0.097%. The bare-core drift at both crossed corners is the first
   cut's, as at slow and fast.

   The brown-out bench (``startup_brownout``) brings the supply down to
   0.6 V over 1 us, 100 us after a 1 us ramp, holds it for 10 us and
   raises it again over 1 us, with the clock running. The reference
   collapses and starts again, and the sensor current is within 1% of its
   settled value 54.7 us (slow) and 83.5 us (fast) after the supply passes
   90% on its way back, about as long as from a cold start. The
   co-simulated flip-flops keep their state through the dip, so the run
   does not show what the kit's flip-flops do at 0.6 V.

   Over the 30 mismatch samples at tt (``signoff sim signoff/exciter.toml
   trim --samples 30``, one trim each at 27 C and 1.2 V), 12 parts come
   within 4% over temperature. Six samples stop with "timestep too small"
   at 70 us, in the start-up of the trim search, and count as failed. Of
   the 24 that run, twelve miss because the untrimmed current lies outside
   the trim's reach (up to 55% off), and the largest step over the samples
   is 1.540%, over the 1.5% limit. Both follow from the first cut's
   reference, whose current spreads with a sigma of about 31% over
   mismatch, and are the case for its rebuild.
Reversal from an operating point in park (open)
   The plan starts the reversal bench from its operating point in park. On
   the analog blocks with the phase lines held in park by kit buffers,
   Newton, dynamic and true gmin stepping, source stepping and ngspice's
   transient operating point all failed at tt (reltol 1e-5, 2.9 minutes of
   CPU), with NaN on every node, the same overshoot of the kit's MOS model
   that stops the sequencer at a clock edge. The bench therefore still
   starts from a supply ramp with ``uic`` and parks for 80 us, which the
   start-up bench shows is longer than any start-up. Operating points
   without the transient fallback come with the rebuilt reference.

Mismatch samples stop in their supply ramp (open)
   With the supply-ramp operating point, one of the thirty mismatch samples
   (sample 25) failed every operating-point method. The match bench was
   moved to start from a 1 us supply ramp, as the startup bench does, but
   then ten of the thirty samples stopped with "timestep too small" at
   0.25 us, inside the ramp, and the twenty that ran gave 1.23% (mean plus
   three sigma).

   With the ramp written as a point every 1 ns, as for the excite bench,
   27 of the 30 samples run. Samples 14, 21 and 30 still stop with
   "timestep too small" between 3.2 and 3.6 us, where the start-up circuit
   switches the core on. The 27 give 1.34% (mean plus three sigma, worst
   1.16%; schematic, ``signoff sim signoff/exciter.toml match --samples
   30``). That the start-up's release depends on the time step is a fault
   of the start-up circuit, which is redesigned with the reference.

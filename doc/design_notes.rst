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

Reference core, second cut
--------------------------

The second cut keeps M1 (hv diode on VX), M2 (K = 8 times M1, gate VX, drain
VY), the lv triode device M3, the tail-less OTA and the pMOS mirrors, and
takes M3's gate from a diode of its own segments (M4) in place of a level
shift from VX. M4 carries twice the core current from MP4, so M3's overdrive
is M4's overdrive less VS/2. The lv threshold then cancels between M3 and M4,
and the hv threshold sets only VX, so the crossed sections move the current
by a few percent. M4's overdrive rises with temperature (it goes with the
inverse square root of the mobility), which stands in for a separate rising
term, so no share of the current rests on a mirror of M1.

Every hv device that sets a ratio is a 10/4 unit (M1 4 units, M2 32, the OTA
inputs one each), and M3 and M4 are 0.15/1 segments in series (16 and 48).
The start-up keeps its arming chain and injector and drops the sense device
on VX, so it lets go when a copy of the core current passes the arming sink.
``cells/ref_cells.tcl`` writes the three schematics.

Tries, in order (bare core, ``benches/refcore.sp``; the crossed sections from
``benches/refcross.tcl``):

1. The level shift as the plan proposed, M3's gate at VX plus a PTAT
   voltage. Probe decks in ngspice with the shift as an ideal source (not
   the cell) and M1 at 4 x 10/2: a shift of 0.28, 0.45 and 0.6 V gave a
   slope of -0.21, -0.13 and -0.10 %/K, and the crossed sections 0.743 and
   1.240 of tt at 0.28 V, 0.822 and 1.157 at 0.45 V. An hv rising device of
   M1's length that shares M1's gate and source is a fixed fraction of M1's
   current, so it cannot rise. Not built.
2. Gate reference M4, 48 segments, M3 16 segments (kept). Figures below.
3. M4 32 segments, M3 12: VH falls by 70 mV and the gate current at fast
   and 85 C to 1.70%, but the slope rises to +0.053 %/K, the drift to 4.7%
   (tt), 5.2% (slow) and 4.2% (fast), and IR to 154 nA. Rejected.
4. M3 17 segments with M4 at 48, to bring IR to 116 nA: 112.6 nA, but the
   drift rose to 4.5% (tt), 5.0% (slow) and 3.8% (fast). Rejected.
5. Miller capacitor of 0.73 pF for the larger OTA inputs: the phase margin
   at fast fell from 41.9 to 2.7 deg. Back to 0.38 pF.

Measured with the kept sizes (schematic, ``signoff sim
signoff/exciter.toml refcore --corner tt``, ``slow`` and ``fast``, and
``refcross --corner tt``):

=============================  ========  ========  ========  ==========
Figure                         tt        slow      fast      budget
=============================  ========  ========  ========  ==========
IR at 27 C (nA)                126.5     120.7     129.2     116
Drift, -20 to 85 C (%)         3.93      3.85      3.24      1.5
IR slope at 27 C (%/K)         +0.038    +0.009    +0.023
Slope of IR/VS (%/K)           -0.282    -0.309    -0.285
Slope of VS (%/K)              +0.322    +0.322    +0.322
VH at 27 C (V)                 0.936     1.012     0.850
Into VH at 85 C (% of IR)      1.89      0.62      4.34      0.3 (fast)
Into VX at 85 C (% of IR)      0.012     0.011     0.016     0.3 (fast)
=============================  ========  ========  ========  ==========

With the sections crossed at 27 C and 1.2 V the current is 1.028 (hv slow,
lv fast) and 0.958 (hv fast, lv slow) of tt, against 1.245 and 0.66 for the
first cut. Over 30 mismatch samples at tt (``refcore --samples 30``) sigma
over mean is 2.96% (116.3 to 132.2 nA), against 31% for the first cut, and
every sample starts in the sweep. The same 30 samples at slow give 2.72%,
and there a few samples fall to zero current at the hot end of the sweep
with VH at 1.01 V, within 0.13 V of the 1.14 V supply.

The drift is the curvature of the product of M3's conductance and VS: the
slope at 27 C is near zero, while the current falls 3 to 4% at -20 C. The
gate current into VH is the tunnelling of M3 and M4 at 0.85 to 1.0 V, and
the zero-slope weighting needs M4 in strong inversion, which sets VH. The
spread over mismatch comes mostly from the 0.15 um wide segments (4 nm of
width error per instance) and from M1 against M2.

Open with this cut:

- Drift, gate current into VH and the spread over mismatch miss their
  budget, with the figures above.
- ``refloop`` finds its operating point at tt and slow only through the
  transient fallback, which leaves the loop in a state where the gain never
  crosses 0 dB, so no margin is printed there. At fast the margin is
  41.9 deg (schematic, ``signoff sim signoff/exciter.toml refloop --corner
  fast``).
- Start-up fails. A bare-core transient at tt from a 1 us supply ramp with a
  point every 1 ns and a 1 ns step limit (scratch deck of the three cells,
  not a committed bench) passes 60 nA at 0.68 us and then falls back to
  9 pA by 20 us, so the released core does not hold itself on. The DC sweep
  of the refcore bench still finds the operating state. The slow, fast,
  crossed and mismatch cases were not run.
- The whole analog chain runs with this core (schematic, ``signoff sim
  signoff/exciter.toml trim --corner tt``): the search picks code 8, the
  span is -22.2% and +20.8% with a largest step of 1.41%, and accuracy and
  drift are 4.13% and 4.04%, over their limits of 4% and 2.5%.
- IR is 126.5 nA at tt against the 116 nA aimed for.

Reference core, third cut
-------------------------

The third cut keeps the second cut's topology and runs the core at about
1.2 uA, ten times its output. MP3 is one unit against ten in MP1 and MP2,
so IR stays near 116 nA and the mirrors downstream are unchanged. The start-up
gains a pull-down on VG. ``cells/ref_cells.tcl`` writes the three schematics.

=======  ==============================  ====================================
Device   Third cut                       Second cut
=======  ==============================  ====================================
MP1-MP4  10, 10, 1 and 20 units of 2/8   2, 2, 2 and 4 units of 2/8
M1       8 units of 10/4                 4 units of 10/4
M2       128 units (K = 16)              32 units (K = 8)
M3       6 segments of 0.5/1             16 segments of 0.15/1
M4       10 segments of 0.5/1            48 segments of 0.15/1
MG       lv pMOS 1/2 from VG to VSS      none
=======  ==============================  ====================================

Why the second cut fell back
   A scratch transient of the second cut (the three cells, 1 us ramp, 1 ns
   step limit) shows the core overshooting to 385 nA at the end of the ramp,
   while VX lags on the gate capacitance of M2. VY then rises above VX, the
   OTA drives VG to VDD, MP4 turns off and VH falls to about 0.15 V. With
   M3 off, M2 cannot pull VY down, so VY stays at about 0.75 V above VX and
   the OTA holds VG high. The injector lifts VX to 0.6 V but never above VY,
   so the core stays at 9 pA. This is a second stable state of the M4 and M3
   loop, and the arming sink plays no part in it. MG pulls VG down whenever
   the start-up is armed, so MP4 lifts VH, M3 conducts and VY can fall. With
   MG alone added to the second cut, the same transient restarts after the
   start-up re-arms and holds 126.3 nA at 60 us. A weaker pull-down (0.15/20)
   loses against the OTA's mirror and leaves the core off.

Drift
   The current falls at both ends of the range, so the weighting is set for
   equal IR at -20 and 85 C. Three things set the curvature. The mobility's
   temperature law is not a single power (I/VS^2 falls as T^-1.78 at the cold
   end and T^-2.0 at the hot end). M1 and M2 in moderate inversion make VS
   slightly less than PTAT, which moves the balance with the core current.
   At the slow corner with VH above 1.0 V, MP4 runs out of headroom at 85 C:
   one scratch case gave -5.4% at 1.14 V and -1.1% at 1.26 V. K = 16 moves
   the balance to VH of 0.80 V (0.85 V at slow), which leaves MP4 0.24 V.
   The gate current grows with temperature but takes less than 0.05% of IR
   at the hot end, so it does not set the curvature.

Tries, in order (scratch decks of the same cells, ``refcore`` sweep):

1. MG on the second cut: starts and holds, as above. Kept.
2. Core at about 0.5 to 1 uA with K = 8, 16 M1 units, 0.5/1 segments: the
   balance needs VH of 0.94 to 0.97 V. Drift at tt 1.47 to 1.67%, but 4.2 to
   6.3% at slow from the MP4 headroom. Rejected.
3. K = 16, M3 6 and M4 10 segments of 0.5/1, pMOS units of 4/8: drift 1.42%
   (tt), 1.58% (slow), 1.48% (fast), sigma of IR 2.08% over 30 samples.
4. The same with segments of 0.7/1 (M3 8, M4 12 to 14) and pMOS units of
   4/16: sigma 1.69%, but the balance falls between two whole segment
   counts, and drift is 1.7 to 2.2%. A 30-sample split shows the lv devices
   give 1.44% (of which M3 and M4 about 1.2%) and the hv devices 0.70%.
5. Try 3 with pMOS units of 4/16: sigma 1.82%, drift as try 3. The bare-core
   transient then rings between 78 and 188 nA, because the 41 pMOS gates put
   about 20 pF on VG. Rejected.
6. Try 3 with pMOS units of 2/8 (kept). The transient settles at 119.7 nA.

Measured with the kept sizes (schematic, ``signoff sim
signoff/exciter.toml refcore`` at each corner into
``/tmp/ref3_runs/core3b_CORNER``, ``refcross`` into
``/tmp/ref3_runs/cross3b_tt``, ``refloop`` into ``/tmp/ref3_runs/loop3b_CORNER``):

=================================  ========  ========  ========  ==========
Figure                             tt        slow      fast      budget
=================================  ========  ========  ========  ==========
IR at 27 C (nA)                    119.7     116.1     122.5     116
Core current at 27 C (nA)          1193      1156      1221
Drift, -20 to 85 C (%)             1.44      1.55      1.49      1.5
IR at -20 C, from 27 C (%)         -1.35     -1.55     -1.19
IR at 85 C, from 27 C (%)          -1.44     -1.41     -1.49
VH at 27 C (V)                     0.799     0.854     0.744
Into VH at 85 C (% of core)        0.045     0.016     0.120     0.3 (fast)
Into VX at 85 C (% of core)        0.004     0.004     0.004     0.3 (fast)
Operating point of ``refloop``     gmin      fallback  gmin
Phase margin (deg)                 (1)       (1)       44.2      45
=================================  ========  ========  ========  ==========

(1) The measure of the phase crossing finds nothing, which voids the run.
At tt the loop gain crosses 0 dB at 247 kHz with the phase 132 deg from its
DC value. At slow the transient fallback leaves a state with 43 dB of DC
gain, against about 100 dB at tt.

The gate current is given as a part of the core current (the current in
MP1), because the error that it makes in IR is relative to the current that
feeds VH. As a part of IR it is ten times larger.

With the sections crossed at 27 C and 1.2 V the current is 1.039 (hv slow,
lv fast) and 0.957 (hv fast, lv slow) of tt. Over 30 mismatch samples at tt
sigma over mean is 2.21% (116.3 to 126.7 nA), and every sample keeps its
operating point over the sweep.

The start-up bench (``benches/refstart.sp``: the three cells, the 1 Ohm
supply, the 1 us ramp with a point every 1 ns, a 1 ns step limit for all of
its 60 us) gives, on the schematic (``signoff sim signoff/exciter.toml
refstart --samples 0`` into ``/tmp/ref3_runs/start3b_CORNER``):

======  ===========  ==============  ==============================
Corner  IR (nA)      Within 1% (us)  Course
======  ===========  ==============  ==============================
tt      119.71       23.4            falls back once, restarts, holds
slow    69.1 (open)  not settled     falls back and is still restarting at 60 us
fast    120.68       18.2            falls back once, restarts, holds
======  ===========  ==============  ==============================

At tt and fast the final IR equals the sweep's value at the corner's
temperature. At every corner the core overshoots at the end of the ramp,
falls to its zero state, and restarts when the arming sink has pulled N low
again, which takes 10 to 20 us. At slow the re-arming is slower and the
core does not hold within the run. The 30 mismatch samples were not run.

Open with this cut:

- The spread over mismatch misses its budget. M3 and M4 set most of it, and
  more gate area for them costs gate current in proportion.
- Drift misses at slow by 0.05%; the curvature alone is about 1.4%.
- Start-up fails at slow, and every corner falls back once before it
  holds. Faster re-arming (a stronger arming sink against a larger copy) or
  a slower pull on VG during the ramp are the next things to try.
- ``refloop`` needs the transient fallback at slow and prints no margin at tt
  and slow, and the fast margin is 44.2 deg. The bench still breaks the loop
  at VG with both capacitors on the driving side (design review, finding 19).

Reference core, start-up and loop
---------------------------------

This cut keeps the third cut's core and mirrors and changes the injector and
the compensation. The Miller capacitor, its zero nuller and the balance
capacitor move from the OTA cell into the core cell, so the OTA cell holds
only MA, MB, MLA and MLB, and its output is the one connection between the
OTA and VG. The nets are the same as before.

==========  ========================================  ==========================
Device      This cut                                  Third cut
==========  ========================================  ==========================
MI          hv pMOS 4/1                               hv pMOS 1/2
CC          3.0 pF (MIM 45 x 45 um), in exc_refcore   0.38 pF, in exc_refota
MZ          one lv pMOS 1/10, in exc_refcore          three 1/10, in exc_refota
CB          0.38 pF, in exc_refcore                   the same, in exc_refota
==========  ========================================  ==========================

Start-up at the slow corner
   A scratch transient of the third cut at slow (the ``refstart`` deck with
   VX, VY, VG, VH and N written out) shows that the core does not overshoot
   from above there. It comes up while VX is still at 0.21 V at 2 us,
   because MP1 and the 1/2 injector charge VX slowly against the gate
   capacitance of M2, while VY, which carries little capacitance, rises to
   0.56 V. The OTA then sees VY above VX and drives VG to 1.1 V, and the core
   stays at zero until the arming sink pulls N low again. With the third
   cut's compensation a 4/1 injector lifts VX to 0.57 V by 2 us, ahead of VY
   (0.43 V). The core then comes up with M2 sinking more than MP2 delivers,
   and the loop settles from that side. The kept 3.0 pF Miller capacitor
   couples more of VG's fall into VY, which reaches 0.71 V at 2 us, and VX
   passes it at 2.9 us.

Loop gain
   ``benches/refloop.sp`` breaks the loop with a 0 V source from VG to the
   OTA's output and a unit current into VG, and combines the two injections
   as T = (Tv Ti - 1)/(Tv + Ti + 2). Both injections keep the real loading
   on both sides of the break, and with the compensation in the core every
   loop, the Miller capacitor's local loop included, passes through this one
   wire. Ti is the current into the OTA over the current into VG. The
   earlier bench took it with a minus sign, which is harmless where the
   driving side has a low impedance but not at the OTA's output. There it
   turned the dominant pole (about 15 Hz) into an apparent right-half-plane
   pole, whose phase rose by 90 deg. Its 44.2 deg at fast and the missing
   figure at tt came from that error. With the sign corrected, the third
   cut's compensation gives 26.9 deg and 13.9 dB at tt, and the closed-loop
   step overshoots by 50%, which agrees with that margin.

   The bench prints the gain margin where the phase lag first reaches
   180 deg. If it never does up to 100 MHz, the bench says that the gain
   margin is unbounded and no measure fails. The closed-loop check steps a
   1 mV source in series with the OTA's input on VX, so VY - VX follows it
   through T/(1 + T). An earlier version stepped a current into VX, but the
   response from VX to IR has zeros of its own, and its overshoot (63% at
   a margin of 27 deg, 71% at 62 deg) said little about the margin.

Operating point of the loop bench
   Nodesets on N (at VDD), VH (0.8 V) and VS (0.07 V) put the start-up in
   its released state with M3 conducting, and dynamic gmin stepping then
   converges at every corner, with no transient fallback in the logs. With
   nodesets on VG, VX and VY as well, every stepping method failed at slow,
   and the transient fallback left IR at 110.2 nA against 114.3 nA
   (scratch deck of the operating point alone).

Tries, in order (scratch decks of the three cells; start-up from the
``refstart`` transient, 30 us at slow; loop figures from the committed
``refloop`` deck at tt):

1. A 1.9 pF MIM capacitor on VH, to hold M3's gate while VX lags: the same
   course as the third cut, with the core off from 3 to 30 us. Rejected.
2. Injector 4/1: holds 114.3 nA from about 15 us at slow, and 119.7 nA and
   120.7 nA within 1% from 13.0 and 11.2 us at tt and fast (60 us runs).
   Kept.
3. Injector 10/1: its larger gate slows the fall of N, so the core starts
   only at 5 us, and it holds 114.3 nA. Not kept.
4. Compensation, loop figures at tt:

   ========  ===========  ======  ======  =========  ==============
   CC (pF)   Nuller       PM      GM      Unity      Step overshoot
   ========  ===========  ======  ======  =========  ==============
   0.38      3 x 1/10     26.9    13.9    249 kHz    50.2%
   0.73      3 x 1/10     35.7    14.0    251 kHz    not run
   1.5       3 x 1/10     42.2    14.0    264 kHz    not run
   3.0       3 x 1/10     44.1    14.0    275 kHz    not run
   4.5       3 x 1/10     44.5    14.0    280 kHz    not run
   1.5       1 x 1/10     41.7    20.2    156 kHz    not run
   3.0       1 x 1/10     61.7    20.5    115 kHz    12.3% (kept)
   ========  ===========  ======  ======  =========  ==============

   With three nuller segments the gain flattens between 30 and 80 kHz, so
   the crossing stays near 250 kHz, where the poles above 300 kHz take the
   phase. With one segment the flat part is gone, and the larger capacitor
   brings the crossing down to about 115 kHz.

Measured with the kept sizes (schematic, ``signoff sim
signoff/exciter.toml BENCH --corner CORNER --samples 0`` into
``/tmp/ref4_runs/core4c_CORNER``, ``start4c_CORNER`` and ``loop4c_CORNER``):

==================================  ========  ========  ========  ==========
Figure                              tt        slow      fast      budget
==================================  ========  ========  ========  ==========
IR at 27 C (nA)                     119.7     116.1     122.5     116
Drift, -20 to 85 C (%)              1.44      1.55      1.49      1.5
Into VH at 85 C (% of core)         0.045     0.016     0.120     0.3 (fast)
Into VX at 85 C (% of core)         0.005     0.005     0.005     0.3 (fast)
Start-up, within 1% (us)            19.6      15.6      20.3      50
Start-up, IR at 55 to 60 us (nA)    119.69    114.29    120.65    100
Start-up, peak IR (nA)              289.0     192.6     176.8
Loop DC gain (dB)                   94.0      93.1      88.1
Unity-gain frequency (kHz)          115       106       125
Phase margin (deg)                  61.7      52.3      69.8      45
Gain margin (dB)                    20.5      23.0      18.4
Step overshoot (%)                  12.3      21.4      6.1
Step within 2% (us)                 7.4       7.9       7.0
==================================  ========  ========  ========  ==========

The drift and gate currents equal the third cut's, since the changed devices
carry no current in operation. Scratch transients of the kept cells show the
course after the release. At tt IR peaks at 289 nA at 4.0 us, dips to
41.7 nA at 6.5 us and settles without reaching the zero state. At slow the
peak is 193 nA at 4.8 us and the dip 108.4 nA at 10 us. The fast corner's
course was not written out, but its run settles within 1% from 20.3 us and
its IR over the second half of the run stays within 0.01%. The bench now also
prints the lowest IR after the first peak over the final IR
(``low_after_peak_ratio``). The 3.0 pF capacitor slows the start by 3 to
9 us against try 2. The crossed sections were not run again.

Over the 30 mismatch samples at tt (``signoff sim -j 2
signoff/exciter.toml refstart --corner tt --samples 30`` into
``/tmp/ref4_runs/start4c_mc_tt``) every sample starts and holds. IR at 55 to
60 us is 116.31 to 126.65 nA, the time within 1% is 16.95 to 22.28 us, and
the lowest IR after the first peak is 0.21 to 0.50 of the final IR, so the
dip after the peak stays clear of the zero state. The samples at slow
and fast were not run.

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

   Both COM loads were run with the sequencer co-simulated and the first
   cut of the reference (schematic, ``signoff sim signoff/exciter.toml
   reversal --corner C``, with ``--at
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

   Figures with the first cut of the reference, RST_N high (schematic,
   ``signoff sim signoff/exciter.toml startup --corner C --at
   ramp_us=R``):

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
   of 2026-12-25, made with the first cut of the reference before the
   third cut replaced it (schematic):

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
Whole circuit with the rebuilt reference
   The third cut of the reference (sections above) was merged into the
   whole circuit once its bare-core rows held at every corner. The check
   of 2026-12-25 on a clean clone (schematic, ``.ci/run``) then met
   function_corners (0.58, 2.67 and 0.92% at tt, slow and fast, against
   9.58% at fast before), accuracy (1.10, 2.71 and 0.93%) and drift (1.47,
   1.81 and 1.56%), with trim codes 12, 13 and 11. All 30 mismatch samples
   ran and gave 1.14% (mean plus three sigma). Power rose to 11.9 uW,
   because the core runs at 1.2 uA, and the reversal excursion to 0.158,
   0.129 and 0.184 mV with the larger buffer capacitor.

   The same check found two faults of benches. The loadreg bench gave
   200% at slow: its negative sweep reached its operating point only
   through ngspice's transient fallback, which starts the bridge phases
   from the pulse sources' first values and not from the altered dc
   values, so the sweep ran in the wrong polarity. The pulses are now
   altered with the dc values, and loadreg gives 0.022% at slow
   (``signoff sim signoff/exciter.toml loadreg --corner slow``). The
   start-up bench took each polarity's settled value from its last full
   half, which with the 1 ms ramp lay inside the ramp, so at slow the
   final half read 1% away from it and the figure ran to the end of the
   run (154 us). The run now lasts until three halves have passed after
   the ramp's end, and the step is limited to a thousandth of a slow ramp.
   The start-up then gives 29.9, 57.6 and 57.6 us with the 1 us ramp, and
   61.5, 105.0 and 51.0 us with the 1 ms ramp (schematic, ``signoff sim
   signoff/exciter.toml startup --at ramp_us=R`` at each corner). Slow
   misses with the 1 ms ramp, because the rebuilt core's current is still
   about 1% low as the ramp ends. That was first put down to MP4's
   headroom, and a later run found the Miller capacitor's ramp current
   instead (start-up from the 1 ms ramp at slow, below). The row stays
   listed.

Reversal from an operating point in park, first attempt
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

Reference core layout
---------------------

``layout/exc_refcore.tcl`` draws exc_refcore with the kit's device
generators (``make layout``). M1 and M2 share one array of 8 by 17 hv units
inside a row of dummies, with M1's eight units placed symmetrically about
the centre in both directions. The pMOS mirror is a 5 by 9 array inside a
row of dummies, drawn last and on top, so that it can grow with MP3. MP3's
single unit takes the centre and every other device takes places in mirrored
pairs, so that all four centroids fall on the centre, and MP1 and MP2
alternate along the rows. M3 and M4 sit in one line of 16 segments with a
dummy at each end. Each row is wired to a channel above it, which holds a
substrate or well tap, and every net that leaves a block runs to its own
vertical Metal3 line on the left, where the ports are labelled. The top
plates of CB and CC are joined on TopMetal2, so no TopMetal1 crosses a MIM
edge. The script prints the farthest point of N+ from a substrate tie (6.07
um against the 20 um of LU.b) and the space beside each wide line it drew.
``signoff run signoff/exciter_core.toml`` passes DRC, LVS and extraction,
with 34,272 um2 and 2.14 pF of wiring, of which 0.80 pF lies between VX
and VSS. With the extracted core and the OTA and start-up still from their
schematics, the refloop bench gives a phase margin of 59.3 deg at tt
(``signoff sim signoff/exciter.toml refloop --corner tt --samples 0``).
The mirror also drew and passed LVS with MP3 as three branches of three in
series (``mp3_branches`` and ``mp3_series`` at the top of the script), on a
schematic changed for that check alone.

``doc/plots/exc_refcore_layout.png`` shows the drawn layout, not an
extraction, and is made by ``make pictures`` (see Layout pictures).

CC larger than the MIM generator allows
   The kit's cap_cmim generator limits W and L to 30 um and quietly draws a
   30 um capacitor for CC's 45 um. The deck's limit is 5625 um2 per MIM, so
   the script passes ``wmax 0 lmax 0`` to the generator, which then draws
   45 um.

M1.c1 at the tap corners
   The first rings were four tap strips whose contacts ran into the corners
   with Metal1 flush with their ends. The rings now come from the kit's
   ring procedure, which stops the contacts 0.3 um short of the corners, and
   the tap strips in the channels take 0.05 um of Metal1 past their ends.

M2.d at the M3 and M4 segments
   The drain and source columns of a 0.5 um wide segment hold less than
   0.144 um2 of Metal2 together with the via pad to Metal3. Each column of
   such a device gets a Metal2 pad of 0.5 by 0.34 um on its outer side, and
   the segment pitch grew to 2.4 um to leave room for it.

M3.d on the IR line
   IR meets its Metal3 line at one via, which left a 0.3 um square. Every
   line is now at least 2 um long.

Device probes on the extracted core
   Magic numbers the extracted devices X0, X1 and so on, so the refcore
   bench's probes such as ``@n.xcore.xm3_1.nsg13_lv_nmos[ige]`` found no
   device. The bench now takes device currents from replicas of one MP1
   unit, one M1 unit and the sixteen M3 and M4 segments, driven by voltage
   copies of the core's own nodes (VDD, VG, VX, VS, VH and the inner nodes of
   the stacks, which the extracted netlist names as the schematic does).
   The replicas give the same figures on both netlists. Under mismatch
   samples each replica draws its own sample, so core_na and the two leak
   figures are then estimates, while ir_na and the drift are not affected.

   =========================  ==========  ============
   refcore at tt              Schematic   Extracted
   =========================  ==========  ============
   ir_na                      119.69      119.69
   core_na                    1192.4      1192.4
   drift_pct                  1.4367      1.4366
   vh_leak_pct                0.044592    0.044592
   vx_leak_pct                0.0046804   0.0045821
   =========================  ==========  ============

   The runs are ``signoff sim signoff/exciter.toml refcore --corner tt
   --samples 0``, with ``--schematic`` for the first column. The device
   probes that the bench used before gave the same schematic figures to
   five digits.

One-point temperature sweep
   The ideal-amplifier bench first read its results as ``v(vx)[0]`` after
   ``dc temp 27 27 1``. A one-point sweep leaves scalars, which ngspice
   refuses to index, so the bench reads them without an index.

Drawn reference OTA and start-up
--------------------------------

The reference OTA and the start-up are drawn in Magic by
``layout/exc_refota.tcl`` and ``layout/exc_startup.tcl``. You run them with
``make layout``, which writes ``build/layout/exc_refota.mag``,
``build/layout/exc_startup.mag`` and the generated device cells. Each script
places the kit's device generators, wires them on Metal1 to Metal4 and labels
the ports and the inner nets (MIRROR in the OTA, N and P in the start-up) in
the top cell. Every schematic device is one instance under its own name, and
the dummies are named DUMMY_N1, DUMMY_N2, DUMMY_P1 and DUMMY_P2. Both cells
pass DRC, LVS and extraction in ``signoff/exciter_core.toml``.

In the OTA, MA and MB share their source column in one row of hv nMOS with a
dummy at each end, inside an hv substrate ring. MLA and MLB share their VDD
column in one row of lv pMOS with a dummy at each end, inside an n-well ring.
Because each device is one instance, each pair is a mirror image about the
cell's centre line and not a common centroid, which would need each device
drawn in two halves. The start-up folds the 24 segments of MR into eight
rows of three that share diffusion and turn on Metal1 at the row ends. The
five segments of MK and the diode MD fold into two rows of three in the
same way, with MD's source on MK_5's. Every gate in these rows is on P, so
a Metal2 bar over each row's top gate contacts joins them, and P runs down
from the chain to the arming rows on Metal4. A first cut with the chain in
four rows of six and the arming devices in one row of six (66.26 x 19.49
um, 1291.4 um2) left a third of its n-well empty.

The scripts print, from their own coordinates, the largest distance from
N+ to a substrate tie and the space beside each wide line. They do not
replace the sign-off's DRC.

===========  ===============  ===========  ==============  ===============
Cell         Size (um)        Area (um2)   N+ to tie (um)  Wiring (fF)
===========  ===============  ===========  ==============  ===============
exc_refota   39.22 x 21.72    857.0        6.22            30.0
exc_startup  35.52 x 27.89    990.7        2.25            81.0
===========  ===============  ===========  ==============  ===============

The only wide lines are the 0.6 um Metal1 rails over the rings, with at
least 0.75 um beside them (M1.e asks for 0.22 um). The wiring on each net
agrees with the estimates that the schematics carried on VG (4.0 against
5 fF) and N (4.2 against 5 fF). MIRROR carries 12.8 fF, against 5 fF, and
P carries 65.0 fF, of which 43.0 fF is to VDD, where no load was estimated.

Each cell has one bench on its own, at the core's operating point, with VX
from one M1 unit at 150 nA and VG from one pMOS mirror unit at 120 nA. The
figures come from ``signoff run signoff/exciter_core.toml`` on the extracted
layouts:

==============================  ========  ========  ========  ==========
Figure                          tt        slow      fast      limit
==============================  ========  ========  ========  ==========
OTA offset, VY - VX (mV)        0.116     0.027     0.378     1
OTA gain (dB)                   46.4      48.7      41.7
Injection, core off (uA)        18.6      10.8      27.2      5 or more
Injector leakage, core on (pA)  0.048     0.0006    9.61      360
==============================  ========  ========  ========  ==========

The whole-circuit configuration now simulates the extracted netlists of the
two cells. The refcore bench gives the same figures as the schematic at tt
(IR 119.69 nA, drift 1.4367%, loop error 0.0478 mV; ``signoff sim
signoff/exciter.toml refcore --corner tt --samples 0``, with and without
``--schematic``). The start-up from a 1 us ramp moves further:

======  ===================  ===================  ==============================
Corner  Schematic (us)       Extracted (us)       Course, extracted
======  ===================  ===================  ==============================
tt      19.7                 36.2                 falls back once, restarts, holds
slow    17.0                 13.5                 holds
fast    20.2                 19.9                 falls back once, restarts, holds
======  ===================  ===================  ==============================

These are the settling times of ``refstart`` (``signoff sim
signoff/exciter.toml refstart --corner C --samples 0``, with and without
``--schematic``). On the schematic without wire loads the current dips
after its peak, to 36% of its final value at tt, but never to zero. With
the drawn cells the core overshoots at tt and fast, falls to its
zero-current state and restarts when the arming sink pulls N low again.
The row still holds, with 14 us to spare at tt.

The start-up's wiring causes the fall. With the extracted OTA alone the
settling time at tt is 19.6 us, and with the extracted start-up alone it is
35.2 us. The schematic start-up with 46.6 fF from P to VDD and 24.8 fF from
P to VSS added (the first cut's extracted values) gives 33.4 us with the
same fall. The supply ramp couples into P through that capacitance, which
keeps the arming sink and the injector on for longer, and the core
overshoots to 350 nA against 270 nA. Less capacitance from P to VDD is the
next thing to try in the layout.

Thick oxide too narrow around the hv substrate ring (TGO.f)
   With the hv substrate ring 1.2 um from the OTA's input pair, DRC found a
   band of ThickGateOx 0.84 um wide around the ring, against 0.86 um in
   TGO.f. Magic grows the thick oxide 0.27 um on each side of the 0.3 um
   ring diffusion, and the gap to the devices' own thick oxide (0.87 um)
   was too wide to be bridged. The ring now sits 1.0 um from the devices,
   so the two merge into one area.

Metal2 area of the via pads (M2.d)
   Via stacks that land on the rails had 0.3 um pads, 0.09 um2 of Metal2
   against 0.144 um2 in M2.d. Every via pad is now 0.4 um square.

Metal2 notches between close via pads (M2.b)
   Where a Metal2 wire 0.3 um wide joins two 0.4 um via pads less than
   0.21 um apart, the pads leave a notch on each side, and where a via pad
   ends 0.025 um below a gate bar, a notch opens between them. Metal2
   between such pads is now as wide as the pads and covers the gap to the
   bar.

Port labels on the rings moved to the contact layer
   A label on the ring's Metal1 over its contacts is moved by Magic to the
   contact layer. The supply labels sit on the wide rail beside the
   contacts.

The generator moves the channel when one gate contact is drawn
   With the gate contact on top alone (``topc 1 botc 0``) the generator
   centres the cell's outline and not the channel, which lies 0.095 um
   below the cell's origin, and without source and drain vias the contact
   Metal1 is only the contact's size (0.26 x 0.16 um for W 0.3 um, under
   M1.d). The script places each device by its channel, checks the outline
   that Magic reports against the expected one and stops if they differ,
   and extends the Metal1 of MR's inner contacts away from the gate
   contacts.

Layout images
   Magic's ``plot pnm`` draws only cell outlines in batch with ``-dnull``,
   which loads no display styles. The images ``doc/plots/exc_refota_layout.png``
   and ``doc/plots/exc_startup_layout.png`` are drawn by KLayout in batch
   from the GDS that ``signoff extract signoff/exciter_core.toml`` writes,
   with the kit's layer properties.

Layout pictures
---------------

``make pictures`` runs ``make layout`` and then draws
``doc/plots/CELL_layout.png`` for every cell that has a script in
``layout/``. ``layout/picture.tcl`` has Magic flatten the cell in batch and
write the flat cell as CIF. Magic writes CIF with the kit's GDS output
style, so the picture shows the mask layers as they go into the GDS, with
the n-well that the hv and pMOS devices generate. Tcl then reads the boxes
and polygons and paints n-well, Activ, GatPoly, Metal1 to Metal5, MIM,
TopMetal1 and TopMetal2 from the bottom up, each as a translucent fill with
a stronger edge, at about 800 pixels on the long side. A scale bar and the
extent of the mask layers are drawn below the cell, and a tEXt chunk names
the script and the cell. The extent is larger than Magic's box where the
thick-oxide marker and the n-well reach past the drawn layers (exc_refcore
is 129.50 by 264.65 um against 129.50 by 264.37 um). The same layout gives
the same PNG, byte for byte.

=============  ==========  ========  =================
Cell           Pixels      Bytes     Time (whole run)
=============  ==========  ========  =================
exc_refcore    408 x 830   14,613    1.9 to 2.5 s
=============  ==========  ========  =================

The time is ``tclsh layout/picture.tcl exc_refcore
doc/plots/exc_refcore_layout.png`` on one core, of which Magic takes about
0.5 s. The script fails on a CIF command it does not read, on a CIF file cut
short before its End command, and on a picture over 200 kB.

Magic's PNM plot in batch
   ``plot pnm`` under ``-dnull`` takes its colours from the display
   styles, which load only with a display, and drew nothing but the n-well
   outlines. The pictures are now painted in Tcl from Magic's CIF.

The picture script taken for a cell
   ``make layout`` ran every script in ``layout/`` in Magic, so it would
   have run ``picture.tcl`` as a cell of its own. The Makefile now leaves
   ``picture.tcl`` out of the drawn cells.

A device cell that Magic cannot read
   With a device cell missing from ``build/layout``, Magic prints "couldn't
   be read", carries on, and writes the flat cell without the device. The
   script stops on that message instead of drawing a cell with a device
   missing.

Operating points without the transient fallback
-----------------------------------------------

Every deck bench that needs an operating point now reaches it by Newton or
by gmin or source stepping. Each such deck turns ngspice's transient
operating point off with ``optran 1 1 1 0 0 0`` (a zero step deselects it),
so an operating point or sweep start that the other methods miss stops the
run. The earlier ``optran 0 1 1 100n 300u 100u`` also skipped plain Newton,
since a first field of 0 means no initial iteration, and the refcore and
refloop decks, which had no optran line, kept ngspice's default fallback of
10 us.

The trim, ripple and loadreg benches include ``benches/analog_nodesets.inc``,
89 nodesets taken from the slow corner's state in the positive polarity: the start-up released (N at VDD) with every node of its MR chain,
the core and its OTA, the mirror bias with both start-up boosts idle, the
decode of code 16, and the mirror outputs and COM. The bufloop bench sets
N, VH and VS as the refloop bench does and skips plain Newton. The
interlock, match and refstart benches start from a supply ramp with
``uic``, which is part of what they test, and have no operating point.

Methods, from the ngspice log of each run (schematic, ``signoff sim
signoff/exciter.toml BENCH --corner C --samples 0``, runs before the change
in ``/tmp/op_runs/BENCH_C`` and after it in ``/tmp/op_after/BENCH_C``, the
loadreg runs after it in ``/tmp/op_after2/loadreg_C``):

=======  ==============================  ==============================
Bench    Before, tt / slow / fast        After, tt / slow / fast
=======  ==============================  ==============================
trim     gmin / gmin / gmin              gmin / gmin / gmin
ripple   gmin / fallback (negative) /    Newton / Newton / Newton
         gmin
loadreg  gmin / fallback / gmin          Newton / Newton / Newton
bufloop  gmin / gmin / gmin              gmin / gmin / gmin
refloop  gmin / gmin / gmin              gmin / gmin / gmin
refcore  gmin / gmin / gmin              gmin / gmin / gmin
=======  ==============================  ==============================

The trim bench's three operating points (code 0 at 27 C and 1.2 V, then
each polarity at the chosen code and 90 C) lie away from the guesses, and
gmin stepping finds them. The figures:

===============================  =====================  =====================
Figure, tt / slow / fast         Before                 After
===============================  =====================  =====================
Accuracy                         1.10 / 2.71 / 0.93%    1.10 / 2.71 / 0.93%
Drift                            1.47 / 1.81 / 1.56%    1.48 / 1.81 / 1.57%
Trim code                        12 / 13 / 11           12 / 13 / 11
Trim step                        1.39 / 1.39 / 1.40%    1.39 / 1.39 / 1.39%
Ripple                           0.44 / 0.44 / 0.44%    0.44 / 0.44 / 0.44%
Load regulation                  0.016 / 0.022 /        0.016 / 0.014 /
                                 0.089%                 0.088%
Buffer margin at 50 pF           59.2 / 61.0 / 57.5     59.2 / 60.9 / 57.5
Reference loop margin            61.7 / 52.3 / 69.8     61.7 / 52.3 / 69.8
Bare-core drift                  1.44 / 1.55 / 1.49%    1.44 / 1.55 / 1.49%
===============================  =====================  =====================

The drift and the trim step move by up to 0.01 points, since the trim deck
runs at the default tolerance and its gmin stepping now starts from the
guesses. The buffer's margin at slow moves by 0.06 deg for the same reason
(bufloop after the change in ``/tmp/op_after3/bufloop_C``). The interlock
and refstart decks changed only in comments and give the README's figures
again. The load regulation at slow moved from 0.022% to 0.014%. Through the
fallback the positive sweep sat at 1.01750 uA, against 1.01639 uA at the
operating point that Newton finds, so the fallback had left the circuit
0.11% away from its DC solution, and the sweep carried that start along.

Tries, in order (scratch decks of the loadreg circuit at slow, operating
point at 1 kOhm):

1. Nodesets on N, VH and VS alone, as in the refloop bench: dynamic and
   true gmin stepping and source stepping all fail.
2. Nodesets on VGP, VCP, VGN, VCN, IBUF and COM as well, and on the boost
   detectors SDET and KDET: gmin stepping converges for an operating point
   at 10 kOhm, and for the sweep start at 1 kOhm only with itl2 = 200, but
   not for an operating point at 1 kOhm. Without SDET and KDET, or with
   only VGP and VGN of the bias, every method fails. With source stepping
   off, the last node voltages after gmin stepping are NaN on every node,
   the same overshoot of the kit's PSP model that stops the sequencer at a
   clock edge. Rejected as too close to chance.
3. gminfactor = 2, or source stepping in 50 fixed steps: fail.
4. Nodesets on all 560 nodes, from the slow state that the transient
   fallback left: Newton converges at once. Left out in turn, the
   start-up's MR chain and the top-level nets with the core are each
   needed; the inner nodes of the bias cell's stacks and of the mirror
   units are not. The remaining 89 let Newton converge at tt, slow and
   fast in both polarities.
5. 47 of them (the start-up, the core's and bias cell's outer nodes, SDET
   and KDET, the outputs and COM), from the tt operating point: Newton
   converges at fast, and every method fails at slow. The same from the
   slow state, with the decode of code 16 added, still fails at slow.
6. The bufloop bench with Newton first, with or without nodesets on N, VH
   and VS: every method fails at slow. With plain Newton skipped, gmin
   stepping converges at every corner.

At the default reltol the first point of a loadreg sweep, solved from the
guesses, settled to about 0.03% of the current, which made up most of the
spread (0.041% at tt against 0.016%). The loadreg deck now runs its sweeps
at reltol 1e-5, which takes 5 to 8 s a corner against 2.3 minutes at slow
through the fallback. At the crossed corners, where loadreg found no
operating point at slow_cold before, it now converges by Newton and gives
0.014% at slow_cold and 0.091% at fast_hot (``signoff sim
signoff/crossings/crossings.toml loadreg --corner C``, runs in
``/tmp/op_after3/loadreg_x_C``). The DC solution at slow_cold equals the
one at slow, because the two corners differ only in the kit's passive and
bipolar models.

Trim at the crossed sections
----------------------------

The ``trimcross`` bench runs the trim deck as it stands with the kit's hv
and lv sections crossed both ways at 27 C and 1.2 V. It finds one code in
each crossing and gives that crossing's accuracy and drift, which the rows
accuracy_crossed_hv_slow, accuracy_crossed_hv_fast, drift_crossed_hv_slow
and drift_crossed_hv_fast hold to the specification's limits. On the
schematic (``signoff sim signoff/exciter.toml trimcross --corner tt``):

========================  ==========  ============  =========  ==========
Crossing                  Trim code   Accuracy (%)  Drift (%)  Step (%)
========================  ==========  ============  =========  ==========
hv ss with lv ff          10          1.40          1.92       1.39
hv ff with lv ss          14          2.94          2.25       1.39
========================  ==========  ============  =========  ==========

Start-up from the 1 ms ramp at slow (open)
------------------------------------------

With the 1 ms ramp at slow the sensor current comes within 1% of its
settled value 105.0 us after the supply's 90% point, against a limit of
100 us. The supply ramps at 1.14 V/ms, so the ramp ends 100 us after the
90% point, and the current is still 1.1% low at that moment. It then
settles with a time constant of about 8 us.

Supply sensitivity is not the cause. DC sweeps at slow give 0.15% change
in IR (bare core) and 0.3% in the sensor current (whole chain) between
1.026 and 1.14 V (scratch decks, runs ``/tmp/s5/vsweep_slow`` and
``/tmp/s5/asweep_slow``). A copy of the start-up deck with more nodes
written out shows VDD - VG at 0.48893 V through the last 50 us of the ramp
and at 0.48958 V once it ends, while the bias and mirror gates hold their
places relative to their rails. The reference current is low during the
ramp.

The Miller capacitor causes it. VG follows VDD, so CC carries CC dVDD/dt
(3.8 nA at 1.14 V/ms) through MZ into VY. M2 and M3 carry it on top of
MP2's current, which lowers the core current by 0.34%. The lower core
current lowers MP4's current and VH by 2.6 mV, which lowers M3's
conductance, and that loop multiplies the error by about 3.3. A bare-core
transient of the same ramp at slow (scratch deck, IR at 999 us against
1099 us) gives -1.12%, with VS 0.19% low and M3's current 0.79% low. The
first cut had met the 1 ms ramp with a 0.38 pF capacitor, and the
capacitor grew to 3.0 pF for the loop's phase margin.

Tries, bare core on the 1 ms ramp at slow (IR at 999 us against 1099 us):

1. CB from VG to VX grown to CC's size (45 x 45 um), so that M1 carries
   the same ramp current as M2: -0.80%, but the core then starts only
   between 950 and 999 us, where it had started before 900 us. Rejected.
2. A 0.59 pF capacitor from VG to VH, to lift VH during the ramp: -1.07%,
   with the core still 15% low at 950 us. Rejected.
3. The same at 1.16 pF: the core starts after the ramp ends and
   overshoots by 33%. Rejected.
4. CC at 38 x 38 um (2.1 pF) in place of 45 x 45 um: -0.78%, with phase
   margins of 51.5 deg at tt and 58.1 deg at fast on the schematic
   (``refloop``, runs ``/tmp/s5/loop_cc38_C``). The slow run found no
   operating point before the loop bench's nodesets were renewed, and the
   extracted core loses about 2 deg against the schematic, so the margin at
   slow would come near its 45 deg limit. Not adopted.

The row stays listed with its best figure. A compensation whose ramp
current does not enter the core's current nodes (the Miller current taken
through a cascode into a low-impedance node) is the next thing to try.

Reference spread, output copy in series
---------------------------------------

MP3, one lv pMOS unit against ten in MP1, was found to set about 1.7% of
the 2.2% spread of IR over the mismatch samples. As three branches of three
units in series, with the same ratio at nine times the area, the spread
fell to 1.86% over 30 samples at tt, but the drift rose to 1.73% at tt and
1.91% at slow, mostly at the cold end (``signoff sim signoff/exciter.toml
refcore`` into ``/tmp/s5/core_mp3_mc`` and ``/tmp/s5/core_mp3_slow``). The
single unit was kept, and reference_spread stays listed with 2.21%.

Crossings with the rebuilt reference
------------------------------------

``make crossings`` was run again on 2026-12-25 with the third cut of the
reference, on the schematic, before the core was drawn and before the
operating points lost their transient fallback (runs in
``build/crossings``):

==============================  ================  ================
Bench, figure                   slow_cold         fast_hot
==============================  ================  ================
refcore, IR                     116.1 nA          122.4 nA
refcore, drift                  1.55%             1.54%
refcore, spread (30 samples)    2.24%             2.17%
refloop, phase margin           47.4 deg          76.9 deg
bufloop at 50 pF, margin        57.3 deg          61.4 deg
interlock, source and sink      7.2 and 10.6 mV   4.7 and 7.1 mV
loadreg                         0.022%            0.089%
startup, 1 us ramp              56.9 us           69.9 us
==============================  ================  ================

Every block starts and holds at both crossed corners, and loadreg now
finds its operating point at slow_cold. The bare core misses the plan's
drift and spread budgets there by as much as at slow and fast. The
brown-out to 0.6 V for 10 us recovers within 1% in 54.0 us (slow) and
69.6 us (fast) after the supply passes 90% on its way back. loadreg at
fast gives 0.084%. The bare-core start-up over the 30 samples at tt holds
in every sample, within 1% from 16.95 to 22.28 us, with 116.3 to 126.7 nA
at 55 to 60 us.

The trim over the 30 samples at tt brings 28 within 4% over temperature
(accuracy from 0.83 to 2.72%, codes 8 to 15). Two samples (23 and 27) stop
with "timestep too small" at 80 us in the trim transient, where all five
trim pins switch from code 15 to 16, and count as failed. The largest step
of the samples that ran is 1.506% (sample 12), and sample 24 gives 1.504%,
both above the specification's 1.5%. The nominal step is 1.39%, so the
mismatch of the trim groups adds about 0.1%. Both stay listed.

Sequencer through the stock flow
--------------------------------

The sequencer is placed and routed by the kit's stock OpenROAD-flow-scripts
from ``rtl/exc_seq.sv``, with the design configuration and constraints in
``flow/exc_seq``. You run it with ``tclsh flow/seqflow.tcl DIR``, or as the
seqflow bench, which runs it in the bench's own folder. The script runs the
flow under ``DIR/orfs``, then opens the routed block in OpenROAD once for each
of the flow's slow and fast Liberty corners, with only that corner's Liberty
and the flow's final SDC loaded. Each session extracts the routed wires with
the platform's OpenRCX rules and scales them by 1.11 at slow and 0.89 at
fast, as sign-off does for this kit. It prints the figures only once
every read has succeeded, and exits non-zero on a failed flow, a missing
report or a line that it cannot parse.

The constraints give the 1 MHz clock 0.2 ns of setup and 0.05 ns of hold
uncertainty, 5% early and late derates, inputs driven by ``sg13g2_buf_4``,
port delays of 0.1 to 2.0 ns in and 0 to 2.0 ns out, and 10 fF on each
output. The flow repairs both Liberty corners (``CORNERS = slow fast``) with
a hold margin of 0.1 ns, on a 95 um square die with a 60 um core at a
placement density of 0.5. The clock tree keeps to the fanout limit of 8
with clusters of 8 sinks and buffers every 100 um. The routing tracks are
put on the cells' grid (0.48 um in x and 0.42 um in y on Metal1 to Metal5)
with a layer adjustment of 0.3, since the platform's own tracks miss that
grid and slow global routing about threefold.

The flow synthesises 90 cells (15 ``sg13g2_dfrbpq_1``), inserts one tie
cell and one hold buffer, and routes clean after four detailed-route
iterations. Route violations count the detailed router's final report,
which must agree with its log, plus antenna violations and unrouted signal
nets found in the routed block. The figures below are from the routed
layout, extracted as above, in the run ``signoff sim signoff/exciter.toml
seqflow --out /tmp/seqflow_runs/try1`` on 2026-12-25:

=====================  ===========  ===========  ===========
Figure                 slow         fast         limit
=====================  ===========  ===========  ===========
Route violations       0            0            at most 0
Setup slack (ns)       996.93       997.45       at least 0
Hold slack (ns)        0.241        0.124        at least 0
=====================  ===========  ===========  ===========

The worst hold check at both corners is the removal of RST_N at the
flip-flops' reset pins, and the worst setup path ends at an output port.
The bench took 50 s and 59 s of CPU. With the flow's own SPEF, unscaled, at
both corners the slacks were 996.95 and 997.45 ns for setup and 0.243 and
0.123 ns for hold.

Eight flow threads cost five times the CPU
   Run with its default of one thread per core, the flow took 125 s and
   312 s of CPU, mostly in global placement. The script now
   passes ``NUM_CORES=2``, and the same run takes 53 s and 60 s of CPU with
   the same slacks.

An infinite slack passed as a number
   Tcl's ``string is double`` takes ``Inf`` and ``NaN``, so a corner report
   holding ``setup_slack_ns = INF`` was read as a figure. The report parser
   now takes only plain decimals, and ``tests/test_seqflow.tcl`` checks the
   case. The OpenROAD session already refuses an unconstrained slack
   before it writes the report.

Reversal from an operating point in park
----------------------------------------

With the nodesets of the analog blocks that the block benches use, the
co-simulated reversal bench now starts from its operating point in park
(RST_N low, every phase line low, both mirrors closed onto COM by the
interlock) and holds park for 5 us instead of a supply ramp and 80 us of
park. The mirror outputs, EXC and the phase lines get park's own guesses on
top of the blocks' nodesets. With the first mirror bias, plain Newton left a
state at slow from which gmin and source stepping both failed, and gmin
stepping alone converged. With the mirror inputs at twice IR, gmin stepping
failed at slow from the blocks' nodesets alone, and with park's own guesses
Newton converges at once at tt, slow and fast. No run uses the transient
operating point. The
transistor-level sequencer has no seeded operating point, so the
``reversal_transistor`` bench still starts from the supply ramp.

The figures agree with the ramp start within 0.001 mV and 0.01 us, and a
corner takes about 8 minutes of CPU against 10.7 to 11.8 (``signoff sim
signoff/exciter.toml reversal --corner C``, with the drawn core extracted,
runs in ``/tmp/s5/rev_op3_C``).

Mirror chain and the gate current of the unit arrays
----------------------------------------------------

The chain bench (``benches/chain.sp``) feeds exc_bias from an ideal 116 nA
source in place of IR, holds ISRC, ISNK and COM at VDD/2, and prints ISRC
and ISNK over IR at codes 16, 0 and 31. Its operating points come from
Newton and gmin stepping alone: ``optran`` with a zero step size turns off
ngspice's transient fallback, and every corner converges without the
reference's start-up circuit. The rows ``chain_ratio_source`` and
``chain_ratio_sink`` hold the ratio at code 16 to 1% around its tt value
at every corner.

With the input at 8 units the chain lost 1.07% (source) and 0.77% (sink)
at fast against tt (schematic, ``signoff sim signoff/exciter.toml chain
--corner C --samples 0``). Device currents from the same operating points
(a scratch copy of the deck that prints them) show where it goes. At fast and 85 C the source input carries 0.982 IR,
because the thin gates on VGP (95 source units, the 8 units that copy the
input into the sink, and MPBUF) draw about 1.8% of IR, against 0.7% at tt
and 0.4% at slow. Each 2/10 segment of a source unit leaks 11 pA at fast.
The sink loses as much through its copy of the source input, and its
cascodes' DIBL, which is larger than the gate current on VGN, gives part
of it back. The IR diode's own line IRX loses 0.4 to 0.7% at fast to the
nMOS gates on it (MNIR, the MNGP copies and MNCB), which leak about five
times as much per area as the pMOS units.

The fix runs both inputs at 2 IR: 16 input units in the source and in the
sink, two MNIR copies into VGP, and 16 copy units into the sink input. The
gate current of the arrays is then about half the share of the feed. MNCB,
which only biases VCP, now has 4 segments of 0.5/10 in place of 8 of 1/10,
at the same W/L, to take gate area off IRX. The densities of all units are
unchanged, so the start-up detectors and IBUF see the same currents.

Transient fallback left on in the chain bench
   The first cut of the bench wrote ``optran 1 1 1 100n 0 0`` to keep the
   transient out of its operating points. ngspice refuses a final time
   shorter than the step ("Optran step size larger than final time") and
   keeps its default, which still falls back to a 10 us transient. A zero
   step size is what turns the transient off, so the bench writes
   ``optran 1 1 1 0 1u 0`` and its logs show dynamic gmin stepping at
   every code and corner.

Ratio at code 16 (schematic, ``signoff sim signoff/exciter.toml chain
--corner C --samples 0``), with the change from tt:

================================  ====================  ============  ==================  ============
Try                               Source, tt/slow/fast  Change        Sink, tt/slow/fast  Change
================================  ====================  ============  ==================  ============
Input at 8 units, IR              8.937/8.966/8.841     +0.33/-1.07%  8.921/8.960/8.852   +0.44/-0.77%
1: input at 16 units, 2 IR        8.961/8.979/8.893     +0.21/-0.75%  8.954/8.976/8.936   +0.24/-0.20%
2: input at 32 units, 4 IR        8.969/8.984/8.906     +0.17/-0.69%  8.966/8.981/8.965   +0.17/-0.01%
3: try 1, MNCB at 4 x (0.5/10)    8.963/8.981/8.903     +0.20/-0.67%  8.957/8.977/8.946   +0.23/-0.12%
================================  ====================  ============  ==================  ============

A fourth try, on a scratch copy of try 3's netlists run through the chain
deck, fed VGP from a follower: the input's cascode and the MNGP copies
drain into a node GD, a pMOS follower (8/1, well on its source) drives VGP
from GD, and 16 units as a diode on VGP give it 0.23 uA. At fast the source
input then carries 0.997 of its feed, and the ratios read 8.989/8.911/8.976
(source) and 8.983/8.907/9.019 (sink) at tt/slow/fast. The slow corner
fails: at 1.14 V and -20 C VGP sits 0.43 V below VDD and the follower
takes 0.39 V more, so GD falls to 0.31 V, where the MNGP cascodes have no
VDS left and the input starves (0.87% low). A 32/1 follower left GD at
0.25 V. The follower also puts a second pole on the gate of VGP, about
30 pF at fast by estimate (0.13 pF of gate a segment), which would need a
compensation capacitor of several pF on GD, so the try was not carried
further.

Codes 0 and 31 move with code 16 to within 0.02%. Try 2 gains only 0.06%
on try 1 at the source, because the four MNIR copies add nMOS gate on IRX
(IRX loses 0.7% at fast), and it costs 0.7 uA more supply current and 32
input units to place in the array. Try 3 is kept. Its supply current is
about 0.23 uA above that with the inputs at IR, for the second MNGP copy
and the larger sink input.

The figures of the benches that use the mirrors, with try 3 (schematic,
``signoff sim signoff/exciter.toml BENCH --corner C --samples 0``, and
``--samples 30 -j 2`` for match), against the check of 2026-12-25 with the
inputs at IR (schematic, ``.ci/run``):

=======================  ====================  ====================
Figure                   Inputs at IR          Inputs at 2 IR
=======================  ====================  ====================
accuracy, tt/slow/fast   1.10/2.71/0.93%       2.19/2.53/1.75%
drift, tt/slow/fast      1.47/1.81/1.56%       1.50/1.82/1.52%
trim code, tt/slow/fast  12/13/11              11/13/10
trim_span_down           22.2%                 22.21 to 22.22%
trim_span_up             20.8%                 20.82%
trim_step                1.39/1.39/1.40%       1.390/1.393/1.393%
load_regulation, slow    0.022%                0.019%
loadreg, fast            no figure             0.093%
ripple, tt               0.44%                 0.443%
mismatch, 30 samples     1.14%                 0.894%
excite, tt: code         12                    11
function_typical, tt     20.10 mV              19.87 mV
function_corners, tt     0.58%                 0.68%
power, tt                11.9 uW               12.2 uW
startup, 1 us, slow      57.6 us               55.8 us
startup, 1 us, fast      57.6 us               48.7 us
startup, 1 ms, slow      105.0 us              104.5 us
interlock, tt, src/snk   4.7/7.0 mV            4.7/7.0 mV
interlock, slow          7.2/10.6 mV           7.2/10.6 mV
interlock, fast          3.9/5.9 mV            4.0/5.9 mV
=======================  ====================  ====================

The trim codes before are those of excite's search, which runs at the same
27 C and 1.2 V. Scratch copies of the trim deck with the earlier netlists
gave codes 12 and 11 with 1.11% and 0.93% at tt and fast, as the check
did. Power rises by 0.3 uW, the second input current of each mirror.

Accuracy after one trim at tt and fast
   The kept fix raises the untrimmed current by 0.3% at tt and 0.7% at
   fast, and the trim search, which picks the code nearest 1.00 uA at
   27 C and 1.2 V, then takes one code lower at both. At tt code 11 leaves
   -0.65% at 27 C (code 12 would leave +0.84%), and the drift of 1.50%
   adds to it, so accuracy reads 2.19% against 1.10% before. Excite takes
   the same code and gives 19.87 mV. The residual
   of a trim is anywhere within half a step (0.69%) and lands at random
   over the mismatch samples, whose reference spreads by 2.2%, so the
   figure at one corner follows the rounding and not the chain. The row
   stays within its 4% limit at every corner.

Real-number model and sequencer testbench
-----------------------------------------

``model/exc_model.sv`` is the first cut of the IP's real-number model. It
computes the reference current against temperature and supply, the trim's
mirror ratio of (56 + TRIM) output units over 8 input units, each
polarity's mirror and the bridge's phases, and steps the sensor's 10 kOhm
and 10 pF exactly over a fixed 10 ns step. With both switches of a mirror
closed, the mirror's current splits between EXC and COM and the two
switches tie EXC to COM, so the sensor falls towards COM during each
overlap. A mirror with both switches open delivers no current. The model
does not represent the reversal transients at the 10 uV level or supply
ripple.

The defaults are typical figures from the schematic:

=======================  ================  ====================================================
Parameter                Default           Source
=======================  ================  ====================================================
IR0                      119.7 nA          bare core at tt, 27 C and 1.2 V
TEMP_LINEAR              4.753e-5 /K       IR at -20 and 85 C, -1.35 and -1.44% from 27 C
TEMP_SQUARE              -5.100e-6 /K^2    the same two points
SUPPLY_SLOPE             0.0132 /V         0.15% of the bare core from 1.026 to 1.14 V at slow
SOURCE_GAIN, SINK_GAIN   0.9886, 0.9868    +10.058 and -10.040 mV of the excite bench, code 12
SWITCH_RESISTANCE        30 kOhm           the 30 mV that the headroom budget gives the switches
=======================  ================  ====================================================

None of these comes from a block run at each corner yet, so the
model_agreement row stays open.

``benches/exc_seq_tb.sv`` runs exc_seq around the model with TRIM at 12,
a 1 MHz clock and a sample a quarter period after each rising edge. The
phase test checks every count of seven periods against the phase table,
POL included, the single make-before-break period at both reversals and
the sensor's settled voltage at the end of each half. At every model step
it checks that neither mirror has both switches open and that the sensor
never moves against its final direction through a reversal. RST_N is
asserted between clock edges at count 25 and at count 75. The outputs
must be in park 1 ns later and through three edges, and after the release
the bench expects two periods in park and then count 0 with SNK_EXC low.
The reset test powers up with every flip-flop unknown and RST_N low, and
counts each output that is X or Z before the first clock edge, in reset
or in the first period after release.

``benches/seqbench.tcl`` runs both tests on the RTL and on the gate
netlist that ``make seq`` writes from Yosys, with the kit's stdcell
Verilog, and refuses a gate netlist older than the RTL. Run with
``signoff sim signoff/exciter.toml seqbench --out
/tmp/seqbench_runs/try1``:

==========  ==============  =============  ===============  =============
Netlist     Phase failures  Phase run (s)  Unknown outputs  Reset run (s)
==========  ==============  =============  ===============  =============
RTL         0               0.15           0                0.02
Gate        0               0.14           0                0.02
==========  ==============  =============  ===============  =============

The whole bench, compiles included, takes about 1 s, so ``make test`` runs
it as well.

The planted fault ``tests/faults/seq_no_overlap.patch`` decodes the
phases as two plain halves. In a patched copy after ``make seq``, the
bench gives 62 failures (31 on each netlist), at counts 0 and 50 of the
phase table and in the overlap count of each reversal. The model's own
checks do not catch it, since with zero-delay gates no sample sees a
mirror open.

Model inputs held constant never evaluated
   With ``always @*`` blocks the model's currents read 0 and every settled
   voltage failed, because the constant temperature, supply and trim
   inputs never change after time 0 and so never start the block.
   ``always_comb`` runs at time 0, but Icarus warns on every real variable
   in it. The model now uses continuous assignments.

The reversal watch leaked into the run to a reset
   The first cut ran on to the reset counts without the per-count checks,
   and the sensor's direction watch armed at count 99 stayed armed through
   the next half, which failed at count 50. The run to each reset now goes
   through the same per-count loop, which arms and clears the watch.

Stdcell specify blocks
   Icarus prints "sorry: ifnone with an edge-sensitive path is not
   supported" for several cells of the kit's stdcell Verilog and ignores
   those paths. Every path there has zero delay, so the gate run is a
   zero-delay simulation, and the bench samples a quarter period from each
   edge.

The faults check reruns the whole specification
   ``signoff run signoff/exciter.toml --only faults`` first runs every
   bench of the specification on a clean copy, the sequencer's flow and
   the whole-circuit benches included, which takes tens of minutes against
   the second of the seqbench run. It was stopped, and the logic fault was
   checked in a patched copy with ``signoff sim`` as above. ``make check``
   runs the faults check in full.

Operating points with the drawn core
------------------------------------

Drawing the core and then moving the mirror inputs to twice IR each broke
operating points that had converged on the schematic. Each case, its cause
and its fix (``signoff sim signoff/exciter.toml BENCH --corner C`` on the
extracted core):

MIM internal nodes
   The blocks' nodesets named the internal node of two MIM capacitors
   (``xcore.xcc.1`` and ``xcore.xcb.1``), which the extracted core does not
   have. ngspice ignored them with a warning, and the trim bench then found
   no operating point at slow. Both nodesets were dropped, since VG already
   carries one.

Trim at slow
   With those two gone, Newton first still left the trim bench at slow in a
   state that gmin stepping could not recover. The trim deck now skips plain
   Newton, and gmin stepping converges at every corner, with the same codes
   and figures as before.

Loop benches at slow
   ``refloop`` with three nodesets (N, VH and VS) and ``bufloop`` with its own
   three found no operating point at slow with the drawn core. refloop now
   carries the core's, OTA's and start-up's nodesets from the whole circuit,
   and Newton converges at every corner. bufloop's blocks now sit in a
   subcircuit instanced as Xdut, with exc_analog's net names, so the whole
   circuit's nodesets apply to it unchanged.

Mirror inputs at twice IR
   The new bias moved VGP, CPD and the inner nodes of the VGP feed (GPX
   became GPX1 and GPX2), and trim, loadreg, bufloop and the reversal in park
   lost their operating points at slow. The nodesets were taken again from a
   converged operating point of the whole chain at slow. Nodes that follow
   the supply are now written from ``nodeset_vdd``, which each deck sets to
   the supply of its first operating point (1.2 V in the trim deck, whose
   transient starts at 27 C and 1.2 V at every corner, and the corner's
   supply elsewhere). The reversal in park also gets park's own guesses for
   the mirror outputs, EXC and the phase lines.

The nodesets remain tied to the netlist: a change to the bias, the start-up
or the core's stacks must be followed by taking them again from a converged
operating point.

Excite time-out on a slower host
--------------------------------

The check of a18254e on 2026-12-26 (Xeon at 2.0 GHz, eight runs at a time
on eight cores) ran every bench 1.8 to 2 times as long as the README's CPU
table gives, and the excite bench passed its 30-minute time-out at all
three corners, so function_typical, function_corners and power gave no
value. The cause is the host's speed alone, because every figure that the
other benches gave matched the earlier check. ``signoff/exciter.toml`` now
sets ``patience = 2``, which doubles every time-out. In the next check
(55b70c3, 60.6 minutes) excite took 29.8 to 30.8 minutes a corner and every
row gave its earlier figure.

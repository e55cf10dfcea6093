Reference core start-up from a supply ramp

* Supply, ramped in 1 us with a point every 1 ns
.include benches/supply_ramp.inc
rsupply supply VDD 1
vground VSS 0 0

Xcore VDD VSS VG VX VY IR exc_refcore
Xota VDD VSS VX VY VG exc_refota
Xstart VDD VSS VG VX exc_startup
vmeter IR LOAD 0
XLOAD LOAD LOAD VSS VSS sg13_lv_nmos w=1u l=10u ng=1 m=1

.option method=gear reltol=1e-4
.control
set num_threads=1
save i(vmeter) v(vdd) v(vx) v(vg) v(xcore.vh) v(xstart.n)

* Start from zero with uic and no operating point, since the start-up from the
* supply ramp is what the bench measures. Limit the step to 1 ns throughout, so
* the release cannot hide behind a long step.
echo "ramping the supply, 60 us with a 1 ns step limit"
tran 1n 60u 0 1n uic
let ir = i(vmeter)

* report the final current and the time it settles within 1%
meas tran ir_final avg ir from=55u to=60u
let ir_na = ir_final*1e9
let band = abs(ir/ir_final - 1) - 0.01
meas tran settle_s when band=0 cross=last
let settle_us = settle_s*1e6
let dip = vecmin(ir[length(ir)/2, length(ir) - 1])/ir_final
let ir_min_late = dip
meas tran ir_peak max ir
let ir_peak_na = ir_peak*1e9

* Report the lowest current after the peak, near zero when the core falls back
let near_peak = 0.99*ir_peak
meas tran near_peak_s when ir=$&near_peak rise=1
meas tran ir_low min ir from=$&near_peak_s to=60u
let low_after_peak_ratio = ir_low/ir_final
echo "ir_na = $&ir_na"
echo "settle_us = $&settle_us"
echo "ir_peak_na = $&ir_peak_na"
echo "late_min_ratio = $&ir_min_late"
echo "low_after_peak_ratio = $&low_after_peak_ratio"
.endc
.end

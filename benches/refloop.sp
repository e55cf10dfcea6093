Reference loop gain at the OTA output
vsupply SUPPLY 0 {vdd}
rsupply SUPPLY VDD 1
vground VSS 0 0
Xcore VDD VSS VG VX VY IR exc_refcore
Xota VDD VSS VXOTA VY VGOTA exc_refota
Xstart VDD VSS VG VX exc_startup
vmeter IR LOAD 0
XLOAD LOAD LOAD VSS VSS sg13_lv_nmos w=1u l=10u ng=1 m=1

* Break the loop between the OTA's output and VG. The compensation sits in the core, so every
* loop, the Miller capacitor's local loop included, passes through this one wire.
vprobe VG VGOTA dc 0 ac 1
iprobe VSS VG dc 0 ac 0

* Offset the OTA's input on VX by a 1 mV step for the closed-loop check
vstep VXOTA VX dc 0 pulse(0 1m 2u 1n 1n 1 2)

* Seed the start-up released and the core at its operating state, from the slow corner's
* state of the whole circuit. Three nodesets alone no longer reach it at slow with the drawn core.
.nodeset v(xstart.ms1_n1)={vdd-0.0002} v(xstart.n)={vdd-0.0005} v(xstart.mr_n1)={vdd-0.0036} v(xstart.p)=0.1793
.nodeset v(xstart.mr_n2)={vdd-0.0073} v(xstart.mr_n3)={vdd-0.0111} v(xstart.mr_n4)={vdd-0.0150} v(xstart.mr_n5)={vdd-0.0190}
.nodeset v(xstart.mr_n6)={vdd-0.0231} v(xstart.mr_n7)={vdd-0.0274} v(xstart.mr_n8)={vdd-0.0318} v(xstart.mr_n9)={vdd-0.0364}
.nodeset v(xstart.mr_n10)={vdd-0.0412} v(xstart.mr_n11)={vdd-0.0462} v(xstart.mr_n12)={vdd-0.0514} v(xstart.mr_n13)={vdd-0.0569}
.nodeset v(xstart.mr_n14)={vdd-0.0627} v(xstart.mr_n15)={vdd-0.0689} v(xstart.mr_n16)={vdd-0.0755} v(xstart.mr_n17)={vdd-0.0827}
.nodeset v(xstart.mr_n18)={vdd-0.0906} v(xstart.mr_n19)={vdd-0.0993} v(xstart.mr_n20)={vdd-0.1093} v(xstart.mr_n21)={vdd-0.1212}
.nodeset v(xstart.mr_n22)={vdd-0.1362} v(xstart.mr_n23)={vdd-0.1584} v(xstart.mk_n1)=0.0468 v(xstart.mk_n2)=0.0245
.nodeset v(xstart.mk_n3)=0.0133 v(xstart.mk_n4)=0.0057 v(xcore.vh)=0.8160 v(xcore.vs)=0.0672
.nodeset v(xcore.m3_n1)=0.0551 v(xcore.m3_n2)=0.0433 v(xcore.m3_n3)=0.0320 v(xcore.m3_n4)=0.0210
.nodeset v(xcore.m3_n5)=0.0104 v(xcore.m4_n1)=0.2957 v(xcore.m4_n2)=0.2329 v(xcore.m4_n3)=0.1882
.nodeset v(xcore.m4_n4)=0.1518 v(xcore.m4_n5)=0.1204 v(xcore.m4_n6)=0.0923 v(xcore.m4_n7)=0.0667
.nodeset v(xcore.m4_n8)=0.0431 v(xcore.m4_n9)=0.0209 v(xcore.zero)=0.6284 v(xota.mirror)=0.6369
.nodeset v(vx)=0.6284 v(vg)=0.6504 v(vy)=0.6284 v(ir)=0.7038

.option method=gear reltol=1e-4
.control
set num_threads=1
save all

* Turn off the transient operating point. A zero optran step deselects it, so
* an operating point that Newton and the stepping methods miss stops the run.
optran 1 1 1 0 0 0

* Inject a voltage
echo "voltage injection"
ac dec 40 1m 100meg
let tv = -v(vgota)/v(vg)

* Inject a current. i(vprobe) flows from VG into the OTA, and the rest of the unit current into
* the core, so their ratio is taken without a minus sign.
echo "current injection"
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1m 100meg
let ti = i(vprobe)/(1 - i(vprobe))

* Combine both into the loop gain
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop)
let lag = 180*(cph(loop) - cph(loop)[0])/pi
let dc_gain_db = loop_db[0]
echo "dc_gain_db = $&dc_gain_db"

* Find the phase margin at unity gain
meas ac unity_gain_hz when loop_db=0 fall=1
meas ac lag_at_unity find lag at=unity_gain_hz
let phase_margin_deg = 180 - abs(lag_at_unity)
echo "unity_gain_hz = $&unity_gain_hz"
echo "phase_margin_deg = $&phase_margin_deg"

* Find the gain margin where the phase lag reaches 180 degrees
let largest_lag_deg = vecmax(abs(lag))
echo "largest_lag_deg = $&largest_lag_deg"
if largest_lag_deg ge 180
  let turn = abs(lag) - 180
  meas ac phase_cross_hz when turn=0 rise=1
  meas ac gain_at_cross find loop_db at=phase_cross_hz
  let gain_margin_db = -gain_at_cross
  echo "phase_cross_hz = $&phase_cross_hz"
  echo "gain_margin_db = $&gain_margin_db"
else
  echo "the phase lag stays below 180 degrees up to 100 MHz, so the gain margin is unbounded"
end

* Step the offset with the loop closed, so that VY - VX follows it through T/(1 + T)
echo "closed-loop step of 1 mV at the OTA input"
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 0
tran 2n 12u 0 5n
let out = v(vy) - v(vx)
meas tran out_before avg out from=1.5u to=2u
meas tran out_after avg out from=11u to=12u
let response = (out - out_before)/(out_after - out_before)
let step_overshoot_pct = 100*(vecmax(response) - 1)
let band = abs(response - 1) - 0.02
meas tran step_settled_s when band=0 cross=last
let step_settle_us = step_settled_s*1e6 - 2
let step_gain = (out_after - out_before)/1m
echo "step_gain = $&step_gain"
echo "step_overshoot_pct = $&step_overshoot_pct"
echo "step_settle_us = $&step_settle_us"
.endc
.end

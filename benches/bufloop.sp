bufloop: mid-supply buffer loop gain with the sensor and COM load

* Supply
vsupply supply 0 {vdd}
rsupply supply vdd 1

* Reference, bias and mirrors as in exc_analog, code 16, positive polarity,
* with the test signal in series with VMID. Inner nets keep exc_analog's
* names under Xdut, so the whole circuit's nodesets apply.
.subckt bufloop_dut vdd exc com
Xcore vdd 0 vg vx vy ir exc_refcore
Xota vdd 0 vx vy vg exc_refota
Xstart vdd 0 vg vx exc_startup
Xbias vdd 0 ir 0 0 0 0 vdd vgp vcp vgn vcn ibuf
+ sel0 sel1 sel2 sel3 sel4 sel5 selb0 selb1 selb2 selb3 selb4 selb5 exc_bias
Xsource vdd 0 vgp vcp isrc com
+ sel0 sel1 sel2 sel3 sel4 sel5 selb0 selb1 selb2 selb3 selb4 selb5 exc_source
Xsink vdd 0 vgn vcn isnk com
+ sel0 sel1 sel2 sel3 sel4 sel5 selb0 selb1 selb2 selb3 selb4 selb5 exc_sink
Xbridge vdd 0 isrc isnk exc com vdd 0 0 vdd exc_bridge
Xdivider vdd 0 vmid exc_middiv
vtest vmid vin dc 0 ac 1
Xbuffer vdd 0 vin ibuf com exc_buffer
.ends

Xdut vdd exc com bufloop_dut

* Sensor, pads and the external load on COM
rsensor exc com 10k
csensor exc com 10p
cpad_exc exc 0 1p
cpad_com com 0 1p
cload com 0 {cload_pf * 1p}

* Release the start-up and seat the core and mirrors
.param nodeset_vdd = {vdd}
.include benches/analog_nodesets.inc

.control
set num_threads=1

* Turn off the transient operating point. A zero optran step deselects it, so
* an operating point that Newton and the stepping miss stops the run.
optran 1 1 1 0 0 0

* Check the operating point
op
let offset_mv = (v(com) - v(xdut.vmid)) * 1000
print offset_mv

* The buffer closes its loop inside the cell (COM is its inverting input), so no
* wire can be broken here. The loop gain is taken from the follower instead, as
* T = H / (1 - H), which holds while the common-mode gain stays small.
ac dec 50 10 100meg
let closed = v(com) / v(xdut.vin)
let loop = closed / (1 - closed)
let loopdb = db(loop)
let loopphase = 180 / pi * cph(loop)
meas ac crossover when loopdb=0 fall=1
meas ac phase_at_crossover find loopphase when loopdb=0 fall=1
meas ac dc_gain_db find loopdb at=10
let phase_margin_deg = 180 + phase_at_crossover
let crossover_khz = crossover / 1000
echo "crossover_khz = $&crossover_khz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end

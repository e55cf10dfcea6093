exciter supply ripple, 10 mV at 1 MHz, both polarities

* Supply with the ripple, static bridge phases, code 16
vsupply supply 0 dc {vdd} sin({vdd} 10m 1meg)
rsupply supply vdd_pin 1
vsrc_exc src_exc 0 {vdd}
vsrc_dump src_dump 0 0
vsnk_exc snk_exc 0 0
vsnk_dump snk_dump 0 {vdd}
rtrim0 trim0 0 100
rtrim1 trim1 0 100
rtrim2 trim2 0 100
rtrim3 trim3 0 100
rtrim4 trim4 vdd_pin 100

Xdut vdd_pin 0 trim0 trim1 trim2 trim3 trim4 exc com src_exc src_dump snk_exc snk_dump exc_analog

* Sensor through a current probe, and pads
vprobe exc sensor 0
rsensor sensor com 10k
csensor sensor com 10p
cpad_exc exc 0 1p
cpad_com com 0 1p

.include spice/exc_analog.spice

* Seed the operating points
.param nodeset_vdd = {vdd}
.include benches/analog_nodesets.inc

.save i(vprobe) v(supply)

* The corner's supply for the control section
.csparam corner_vdd = {vdd}

.control
set num_threads=1

* Turn off the transient operating point. A zero optran step deselects it, so
* an operating point that Newton and the stepping methods miss stops the run.
optran 1 1 1 0 0 0

* Positive polarity
tran 5n 12u
meas tran ripple_pp pp i(vprobe) from=8u to=12u
meas tran level avg i(vprobe) from=8u to=12u
let ripple = 100 * ripple_pp / abs(level)
set positive_ripple = $&ripple
echo "ripple: positive $positive_ripple %"

* Negative polarity
alter vsrc_exc dc = 0
alter vsrc_dump dc = $&corner_vdd
alter vsnk_exc dc = $&corner_vdd
alter vsnk_dump dc = 0
tran 5n 12u
meas tran ripple_pp pp i(vprobe) from=8u to=12u
meas tran level avg i(vprobe) from=8u to=12u
let ripple = 100 * ripple_pp / abs(level)
echo "ripple: negative $&ripple %"

let ripple_pct = ripple
if $positive_ripple > ripple
  let ripple_pct = $positive_ripple
end
echo "ripple_pct = $&ripple_pct"
.endc
.end

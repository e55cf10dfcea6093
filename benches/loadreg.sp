exciter load regulation, sensors from 1 to 50 kOhm

* Supply
vsupply supply 0 {vdd}
rsupply supply vdd_pin 1

* Code 16 on the pins through 100 Ohm, and the bridge phases as a tester drives
* them, first in the positive polarity
rtrim0 trim0 0 100
rtrim1 trim1 0 100
rtrim2 trim2 0 100
rtrim3 trim3 0 100
rtrim4 trim4 vdd_pin 100
vpositive positive 0 dc {vdd}
vnegative negative 0 dc 0

* SRC_EXC and SNK_DUMP follow the positive phase, SRC_DUMP and SNK_EXC the negative one
Xdut vdd_pin 0 trim0 trim1 trim2 trim3 trim4 exc com positive negative negative positive exc_analog

* Sensor and pads
rsensor exc com 10k
csensor exc com 10p
cpad_exc exc 0 1p
cpad_com com 0 1p

.include spice/exc_analog.spice

* The corner's supply for the control section
.csparam corner_vdd = {vdd}

* Seed the operating points
.param nodeset_vdd = {vdd}
.include benches/analog_nodesets.inc

* The output cascodes, whose headroom sets the load range
.save v(exc) v(com)
.save @n.xdut.xsource.xmcfx.nsg13_lv_pmos[vds] @n.xdut.xsource.xmcfx.nsg13_lv_pmos[vdss]
.save @n.xdut.xsink.xmcfx.nsg13_lv_nmos[vds] @n.xdut.xsink.xmcfx.nsg13_lv_nmos[vdss]

.control
set num_threads=1

* Turn off the transient operating point. A zero optran step deselects it, so
* a sweep start that Newton and the stepping methods miss stops the run.
optran 1 1 1 0 0 0

* Tighten the tolerance for the sweeps. At the default the first point of a sweep
* settles only to about 0.03% of the current, which is most of the spread.
option reltol=1e-5

* Sweep the sensor from 1 to 50 kOhm for each polarity at code 16; each point
* starts from the last one, and each sweep is its own plot, so the figures pass
* between them as variables
dc rsensor 1k 50k 1k
let resistance = 1k + 1k * vector(50)
let positive = (v(exc) - v(com)) / resistance
let margin = abs(@n.xdut.xsource.xmcfx.nsg13_lv_pmos[vds]) - abs(@n.xdut.xsource.xmcfx.nsg13_lv_pmos[vdss])
print resistance positive margin
let margin_low = margin[0]
let margin_high = margin[49]
echo "headroom: source cascode VDS - VDSsat $&margin_low V at 1 kOhm, $&margin_high V at 50 kOhm"
let change_positive = 100 * (vecmax(positive) - vecmin(positive)) / positive[9]
set change_positive = $&change_positive

* Negative polarity
alter vpositive dc = 0
alter vnegative dc = $&corner_vdd
dc rsensor 1k 50k 1k
let resistance = 1k + 1k * vector(50)
let negative = -(v(exc) - v(com)) / resistance
let margin = @n.xdut.xsink.xmcfx.nsg13_lv_nmos[vds] - @n.xdut.xsink.xmcfx.nsg13_lv_nmos[vdss]
print resistance negative margin
let margin_low = margin[0]
let margin_high = margin[49]
echo "headroom: sink cascode VDS - VDSsat $&margin_low V at 1 kOhm, $&margin_high V at 50 kOhm"
let change_negative = 100 * (vecmax(negative) - vecmin(negative)) / negative[9]

* Report the worse polarity's spread, in % of its 10 kOhm value
let change_pct = change_negative
if $change_positive > change_pct
  let change_pct = $change_positive
end
echo "change_pct = $&change_pct"
.endc
.end

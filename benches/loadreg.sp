exciter load regulation, sensors from 1 to 50 kOhm

* Supply
vsupply supply 0 {vdd}
rsupply supply vdd_pin 1

* Code 16 on the pins through 100 Ohm, and the bridge phases as a tester drives
* them. The dc values give the positive polarity; the transient pulses flip it.
rtrim0 trim0 0 100
rtrim1 trim1 0 100
rtrim2 trim2 0 100
rtrim3 trim3 0 100
rtrim4 trim4 vdd_pin 100
vpositive positive 0 dc {vdd} pulse({vdd} 0 5u 10n 10n 1 2)
vnegative negative 0 dc 0 pulse(0 {vdd} 5u 10n 10n 1 2)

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

* The output cascodes, whose headroom sets the load range
.save v(exc) v(com)
.save @n.xdut.xsource.xmcfx.nsg13_lv_pmos[vds] @n.xdut.xsource.xmcfx.nsg13_lv_pmos[vdss]
.save @n.xdut.xsink.xmcfx.nsg13_lv_nmos[vds] @n.xdut.xsink.xmcfx.nsg13_lv_nmos[vdss]

.control
set num_threads=1

* Operating points: Newton, then gmin and source stepping, then a 300 us supply
* ramp. At tt Newton and the stepping fail on the start-up circuit, and a shorter
* ramp leaves VMID unsettled; at slow the ramp fails and gmin stepping serves.
optran 0 1 1 100n 300u 100u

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

* Flip the pulses' first values too: where Newton fails, ngspice's transient
* operating point starts the phases from them and not from the dc values
alter vpositive dc = 0
alter vnegative dc = $&corner_vdd
alter @vpositive[pulse] = [ 0 0 5u 10n 10n 1 2 ]
alter @vnegative[pulse] = [ $&corner_vdd $&corner_vdd 5u 10n 10n 1 2 ]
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

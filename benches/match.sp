exciter polarity mismatch with one shared code

* Supply, ramped from zero with a point every 1 ns
.include benches/supply_ramp.inc
rsupply supply vdd_pin 1

* Code 16 on the pins through 100 Ohm
rtrim0 trim0 0 100
rtrim1 trim1 0 100
rtrim2 trim2 0 100
rtrim3 trim3 0 100
rtrim4 trim4 vdd_pin 100

* Bridge phases as a tester drives them: positive, then negative from 120 us
vpositive positive 0 pulse(0 {vdd} 0 1u 10n 119u 1)
vnegative negative 0 pulse(0 {vdd} 120u 10n 10n 1 2)

* SRC_EXC and SNK_DUMP follow the positive phase, SRC_DUMP and SNK_EXC the negative one
Xdut vdd_pin 0 trim0 trim1 trim2 trim3 trim4 exc com positive negative negative positive exc_analog

* Sensor and pads
rsensor exc com 10k
csensor exc com 10p
cpad_exc exc 0 1p
cpad_com com 0 1p

.include spice/exc_analog.spice

.save v(exc) v(com)

.control
set num_threads=1

* Start from a supply ramp rather than an operating point: with some mismatch
* samples every operating-point method fails, while start-up works at every
* corner. In the startup bench the current is within 0.03% of its final value
* 100 us after a 1 us ramp, at every corner.
tran 100n 140u uic
let sensor = v(exc) - v(com)
meas tran positive_mean avg sensor from=110u to=120u
meas tran negative_mean avg sensor from=130u to=140u
let positive_current = positive_mean / 10k
let negative_current = -negative_mean / 10k
let mismatch_pct = 100 * abs(positive_current - negative_current) / ((positive_current + negative_current) / 2)
echo "match: $&positive_current A and $&negative_current A"
echo "mismatch_pct = $&mismatch_pct"
.endc
.end

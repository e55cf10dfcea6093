exciter trim search at 27 C and 1.2 V, then accuracy and drift over temperature

* Supply
vsupply supply 0 {vdd}
rsupply supply vdd_pin 1

* Trim pins and bridge phases as a tester drives them, through 100 Ohm.
* In the transient the pins count through all 32 codes, one code every 5 us, and
* the bridge holds the positive polarity for the first 2.5 us of each code and the
* negative one for the rest. A code step is a real edge on the pins, as in a
* production trim, because DC sweeps of the trim code lose Newton at every edge.
* The dc values serve the operating points: code 0, positive polarity.
vtrim0 trim0_drive 0 dc 0 pulse(0 {vdd} 5u 10n 10n 4.99u 10u)
vtrim1 trim1_drive 0 dc 0 pulse(0 {vdd} 10u 10n 10n 9.99u 20u)
vtrim2 trim2_drive 0 dc 0 pulse(0 {vdd} 20u 10n 10n 19.99u 40u)
vtrim3 trim3_drive 0 dc 0 pulse(0 {vdd} 40u 10n 10n 39.99u 80u)
vtrim4 trim4_drive 0 dc 0 pulse(0 {vdd} 80u 10n 10n 79.99u 160u)
rtrim0 trim0_drive trim0 100
rtrim1 trim1_drive trim1 100
rtrim2 trim2_drive trim2 100
rtrim3 trim3_drive trim3 100
rtrim4 trim4_drive trim4 100
vpositive positive 0 dc {vdd} pulse({vdd} 0 2.5u 10n 10n 2.49u 5u)
vnegative negative 0 dc 0 pulse(0 {vdd} 2.5u 10n 10n 2.49u 5u)

* SRC_EXC and SNK_DUMP follow the positive phase, SRC_DUMP and SNK_EXC the negative one
Xdut vdd_pin 0 trim0 trim1 trim2 trim3 trim4 exc com positive negative negative positive exc_analog

* Sensor and pads
rsensor exc com 10k
csensor exc com 10p
cpad_exc exc 0 1p
cpad_com com 0 1p

* The corner's supply for the control section
.csparam corner_vdd = {vdd}

.include spice/exc_analog.spice

* Seed the operating points, which the transient finds at 1.2 V
.param nodeset_vdd = 1.2
.include benches/analog_nodesets.inc

.control
set num_threads=1

* Turn off the transient operating point. A zero optran step deselects it, so
* an operating point that the stepping methods miss stops the run. Plain Newton
* is skipped: with the drawn core at slow it leaves a state that gmin stepping
* cannot recover, and gmin stepping alone converges at every corner.
optran 0 1 1 0 0 0

* Count through every code at 27 C and 1.2 V
set corner_temp = $temp
option temp=27
alter vsupply dc = 1.2
alter @vtrim0[pulse] = [ 0 1.2 5u 10n 10n 4.99u 10u ]
alter @vtrim1[pulse] = [ 0 1.2 10u 10n 10n 9.99u 20u ]
alter @vtrim2[pulse] = [ 0 1.2 20u 10n 10n 19.99u 40u ]
alter @vtrim3[pulse] = [ 0 1.2 40u 10n 10n 39.99u 80u ]
alter @vtrim4[pulse] = [ 0 1.2 80u 10n 10n 79.99u 160u ]
alter @vpositive[pulse] = [ 1.2 0 2.5u 10n 10n 2.49u 5u ]
alter @vnegative[pulse] = [ 0 1.2 2.5u 10n 10n 2.49u 5u ]
alter vpositive dc = 1.2
save v(exc) v(com)
tran 20n 160u
let sensor = v(exc) - v(com)

* Settled current of each polarity at each code: the last microsecond of each half
let positive_codes = vector(32)
let negative_codes = vector(32)
let index = 0
while index < 32
  let start = index * 5u
  let p_from = start + 1.5u
  let p_to = start + 2.5u
  let n_from = start + 4u
  let n_to = start + 5u
  meas tran p_mean avg sensor from=$&p_from to=$&p_to
  meas tran n_mean avg sensor from=$&n_from to=$&n_to
  let positive_codes[index] = p_mean / 10k
  let negative_codes[index] = -n_mean / 10k
  let index = index + 1
end
let codes = vector(32)
print codes positive_codes negative_codes

* Spans and the largest step, in % of each polarity's code-16 current
let span_down = 100 * (1 - positive_codes[0] / positive_codes[16])
let span_other = 100 * (1 - negative_codes[0] / negative_codes[16])
if span_other < span_down
  let span_down = span_other
end
let span_up = 100 * (positive_codes[31] / positive_codes[16] - 1)
let span_other = 100 * (negative_codes[31] / negative_codes[16] - 1)
if span_other < span_up
  let span_up = span_other
end
let steps_positive = abs(positive_codes[1,31] - positive_codes[0,30]) / positive_codes[16]
let steps_negative = abs(negative_codes[1,31] - negative_codes[0,30]) / negative_codes[16]
let step_pct = 100 * vecmax(steps_positive)
if 100 * vecmax(steps_negative) > step_pct
  let step_pct = 100 * vecmax(steps_negative)
end

* Pick the code whose mean current lies nearest 1.00 uA
let mean_error = abs((positive_codes + negative_codes) / 2 - 1e-6)
let best = vecmin(mean_error)
let index = 0
let trim_code = 16
while index < 32
  if mean_error[index] = best
    let trim_code = index
  end
  let index = index + 1
end
echo "span_down_pct = $&span_down"
echo "span_up_pct = $&span_up"
echo "step_pct = $&step_pct"
echo "trim_code = $&trim_code"

* Hold the chosen code on the pins for the DC sweeps
let bit0 = 1.2 * (trim_code - 2 * floor(trim_code / 2))
let bit1 = 1.2 * (floor(trim_code / 2) - 2 * floor(trim_code / 4))
let bit2 = 1.2 * (floor(trim_code / 4) - 2 * floor(trim_code / 8))
let bit3 = 1.2 * (floor(trim_code / 8) - 2 * floor(trim_code / 16))
let bit4 = 1.2 * floor(trim_code / 16)
alter vtrim0 dc = $&bit0
alter vtrim1 dc = $&bit1
alter vtrim2 dc = $&bit2
alter vtrim3 dc = $&bit3
alter vtrim4 dc = $&bit4

* Sweep temperature for each polarity at the corner's supply, from 90 C down in
* 1 K steps, so that each point starts from the last one. The figures use 85 C
* to -20 C.
option temp=$corner_temp
alter vsupply dc = $&corner_vdd
alter vpositive dc = $&corner_vdd
alter vnegative dc = 0
dc temp 90 -20 -1
let temperatures = 85 - vector(106)
let positive_temps = (v(exc)[5,110] - v(com)[5,110]) / 10k
print temperatures positive_temps

* Accuracy against 1.00 uA and drift against the 27 C value (index 58);
* each sweep is its own plot, so the figures pass between them as variables
let accuracy_positive = vecmax(abs(positive_temps / 1e-6 - 1)) * 100
let drift_positive = vecmax(abs(positive_temps / positive_temps[58] - 1)) * 100
set accuracy_positive = $&accuracy_positive
set drift_positive = $&drift_positive

alter vpositive dc = 0
alter vnegative dc = $&corner_vdd
dc temp 90 -20 -1
let temperatures = 85 - vector(106)
let negative_temps = -(v(exc)[5,110] - v(com)[5,110]) / 10k
print temperatures negative_temps
let accuracy_negative = vecmax(abs(negative_temps / 1e-6 - 1)) * 100
let drift_negative = vecmax(abs(negative_temps / negative_temps[58] - 1)) * 100

let accuracy_pct = accuracy_negative
if $accuracy_positive > accuracy_pct
  let accuracy_pct = $accuracy_positive
end
let drift_pct = drift_negative
if $drift_positive > drift_pct
  let drift_pct = $drift_positive
end
echo "accuracy_pct = $&accuracy_pct"
echo "drift_pct = $&drift_pct"
.endc
.end

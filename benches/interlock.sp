exciter bridge interlock with every phase line low

* Supply, ramped from zero with a point every 1 ns
.include benches/supply_ramp.inc
rsupply supply vdd_pin 1

* Code 16 on the pins through 100 Ohm
rtrim0 trim0 0 100
rtrim1 trim1 0 100
rtrim2 trim2 0 100
rtrim3 trim3 0 100
rtrim4 trim4 vdd_pin 100

* Every phase line low, a state in which flip-flops can power up: both
* switches of each mirror are asked to open
rsrc_exc src_exc 0 100
rsrc_dump src_dump 0 100
rsnk_exc snk_exc 0 100
rsnk_dump snk_dump 0 100

Xdut vdd_pin 0 trim0 trim1 trim2 trim3 trim4 exc com src_exc src_dump snk_exc snk_dump exc_analog

* Sensor and pads
rsensor exc com 10k
csensor exc com 10p
cpad_exc exc 0 1p
cpad_com com 0 1p

.include spice/exc_analog.spice

.save v(xdut.isrc) v(xdut.isnk) v(com)

.control
set num_threads=1

* Start from a supply ramp with uic, as the match bench does, not from an
* operating point, and judge the mirror outputs after the slowest start-up.
* The step is held to 20 ns, because at slow a longer step through the
* start-up's release ends in "timestep too small".
tran 100n 100u 0 20n uic
let source_offset = abs(v(xdut.isrc) - v(com)) * 1e3
let sink_offset = abs(v(xdut.isnk) - v(com)) * 1e3
meas tran source_offset_mv max source_offset from=80u to=100u
meas tran sink_offset_mv max sink_offset from=80u to=100u
.endc
.end

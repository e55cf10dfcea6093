exciter reversal, analog blocks with the sequencer co-simulated, at fine tolerance

* Resolve 10 uV on nodes near 0.6 V
.option reltol=1e-5 method=gear

* Supply, clock and reset
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vdd_pin 1
.include benches/reversal_clock.inc
rclock clock_source clk_pin 100

* The co-simulation starts its inputs at 0 and resets only on a falling edge,
* so RST_N pulses high for 8 ns at the start. Only the logic's input bridge
* sees this pin.
vreset reset_source 0 pwl(0 0 1n 0 2n {vdd} 10n {vdd} 11n 0 100.1u 0 100.101u {vdd})
rreset reset_source rst_pin 100

* Sequencer logic in Icarus. Kit buffers on the supply drive the phase lines,
* as the flip-flops' own output stages would.
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=0.1n t_fall=0.1n
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/exc_seq.vvp"]
ainputs [clk_pin rst_pin] [clk_logic rst_logic] logic_in
aseq [clk_logic rst_logic] [src_exc_logic src_dump_logic snk_exc_logic snk_dump_logic pol_logic] seq_logic
aoutputs [src_exc_logic src_dump_logic snk_exc_logic snk_dump_logic]
+ [src_exc_in src_dump_in snk_exc_in snk_dump_in] logic_out
xsrc_exc src_exc src_exc_in vdd_pin 0 sg13g2_buf_1
xsrc_dump src_dump src_dump_in vdd_pin 0 sg13g2_buf_1
xsnk_exc snk_exc snk_exc_in vdd_pin 0 sg13g2_buf_1
xsnk_dump snk_dump snk_dump_in vdd_pin 0 sg13g2_buf_1

* Phase line loads as in the top level
cw_src_exc src_exc 0 10f
cw_src_dump src_dump 0 10f
cw_snk_exc snk_exc 0 10f
cw_snk_dump snk_dump 0 10f

* Code 16, since the reversal figures are ratios of the settled swing
rtrim0 trim0 0 100
rtrim1 trim1 0 100
rtrim2 trim2 0 100
rtrim3 trim3 0 100
rtrim4 trim4 vdd_pin 100

Xdut vdd_pin 0 trim0 trim1 trim2 trim3 trim4 exc com src_exc src_dump snk_exc snk_dump exc_analog

* Sensor and pads
rsensor exc com 10k
csensor exc com 10p
cpad_exc exc 0 1p
cpad_com com 0 1p
cpad_clk clk_pin 0 0.2p

.include spice/exc_analog.spice

.save v(exc) v(com) v(src_exc) v(src_dump) v(snk_exc) v(snk_dump)

.control
set num_threads=1

* Start from a supply ramp, as the whole-circuit benches do; the clock starts
* after 100 us of start-up
tran 50n 124u uic
let sensor = v(exc) - v(com)
wrdata reversal.txt sensor v(src_exc) v(src_dump) v(snk_exc) v(snk_dump)
echo "reversal: waveform written"
.endc
.end

#!/usr/bin/env tclsh
# Whole-circuit reversal bench
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts pwl.tcl]
source [file join $root scripts bench.tcl]

bench::start reversal

# Sequencer as transistors or co-simulated in Icarus
set mode [lindex $argv 0]
if {$mode ni {cosim transistor}} {
    bench::fail "give cosim or transistor, not '$mode'"
}

# The worse COM load of the recorded run of both
set cload_pf 50
if {[info exists ::env(SIGNOFF_CLOAD_PF)]} {
    set cload_pf $::env(SIGNOFF_CLOAD_PF)
}
if {![string is double -strict $cload_pf] || $cload_pf < 0} {
    bench::fail "COM load '$cload_pf' pF is not a capacitance"
}

# Park, then the sequencer's edges. Edge n + 3 clocks count n, so the
# reversals fall on edges 53 and 103 and the run ends on edge 153, each after
# a full half. The co-simulated bench starts from its operating point in
# park. The transistor-level sequencer has no seeded operating point, so
# that bench starts from a supply ramp and parks for 80 us.
if {$mode eq "cosim"} {
    set reset_time 5e-6
} else {
    set reset_time 80e-6
}
set period 1e-6
set first_edge [expr {$reset_time + 0.5e-6}]
set edges [pwl::clock_edges $first_edge $period 153]
set stop [lindex $edges end]

set supply {}
if {$mode eq "cosim"} {
    set supply {0 1 1e-3 1}
    set start_options "optran 1 1 1 0 0 0\ntran 50n %.9g %.9g"
} else {
    pwl::ramp supply 0 1e-6 0 1 1e-9
    set start_options "tran 50n %.9g %.9g uic"
}
set clock {0 0}
pwl::clock clock [lrange $edges 0 end-1] $period

# The co-simulation starts its inputs at 0 and resets only on a falling
# edge, so there RST_N pulses high for 8 ns before park
set reset {0 0}
if {$mode eq "cosim"} {
    pwl::edge reset 2e-9 0 1
    pwl::edge reset 10e-9 1 0
}
pwl::edge reset $reset_time 0 1

if {$mode eq "transistor"} {
    set phase_prefix xdut.
    set sequencer [string map [list @top@ [file join $root spice exc_top.spice]] {
.include @top@
Xdut vdd_pin 0 clk_pin rst_pin trim0 trim1 trim2 trim3 trim4 exc com pol exc_top
cpad_pol pol 0 1p
}]
} else {
    set phase_prefix ""
    set sequencer [bench::cosim_sequencer [file join $root build seq exc_seq.vvp]]
}
# Park: both mirrors on COM, every phase line low
set park_nodesets ".nodeset v(xdut.isrc)={vdd/2} v(xdut.isnk)={vdd/2} v(exc)={vdd/2}\n.nodeset v(src_exc)=0 v(src_dump)=0 v(snk_exc)=0 v(snk_dump)=0"

set phases {}
foreach line {src_exc src_dump snk_exc snk_dump} {
    lappend phases "v($phase_prefix$line)"
}

set deck [string map [list \
    @tran@ [format $start_options $stop $reset_time] \
    @sequencer@ $sequencer \
    @header@ $::env(SIGNOFF_HEADER) @netlist@ $::env(SIGNOFF_NETLIST) \
    @analog@ [file join $root spice exc_analog.spice] \
    @supply@ [pwl::source vsupply supply 0 $supply] \
    @reset@ [pwl::source vreset reset_source 0 $reset] \
    @clock@ [pwl::source vclock clock_source 0 $clock] \
    @trim@ [bench::trim_pins 16] @sensor@ [bench::sensor] \
    @cload@ $cload_pf \
    @phases@ [join $phases] \
    @nodesets@ [expr {$mode eq "cosim" ? ".param nodeset_vdd = {vdd}\n.include [file join $root benches analog_nodesets.inc]\n$park_nodesets" : ""}] \
    @start@ [format %.9g $reset_time] \
    @stop@ [format %.9g $stop]] {exciter reversal, whole circuit at fine tolerance through two reversals

.include @header@
.include @netlist@
.include @analog@

* Resolve 10 uV on nodes near 0.6 V
.option reltol=1e-5 method=gear

* Supply, in the transistor-level run ramped with a point every 1 ns
@supply@
rsupply supply vdd_pin 1

* RST_N and the 1 MHz clock, each edge written point by point
@reset@
rreset reset_source rst_pin 100
@clock@
rclock clock_source clk_pin 100
cpad_clk clk_pin 0 0.2p
@sequencer@
* Code 16, since the reversal figures are ratios of the settled swing
@trim@

* Sensor, pads and the external load on COM
@sensor@
cload com 0 @cload@p

.save v(exc) v(com) @phases@

@nodesets@

.control
set num_threads=1
@tran@
let sensor = v(exc) - v(com)
wrdata reversal.txt sensor @phases@
echo "written = 1"
.endc
.end
}]

puts "reversal: $mode sequencer, $cload_pf pF on COM"
bench::simulate reversal $deck written
bench::post [file join $root scripts post_reversal.tcl]
puts "cload_pf = $cload_pf"

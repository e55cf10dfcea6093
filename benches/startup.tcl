#!/usr/bin/env tclsh
# Whole-circuit start-up bench
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts pwl.tcl]
source [file join $root scripts bench.tcl]

bench::start startup

# RST_N high throughout, low through the ramp and released after it, or high
# with a brown-out after start-up
set mode [lindex $argv 0]
if {$mode ni {high low brownout}} {
    bench::fail "give high, low or brownout, not '$mode'"
}
if {![info exists ::env(SIGNOFF_RAMP_US)] || ![string is double -strict $::env(SIGNOFF_RAMP_US)]} {
    bench::fail "SIGNOFF_RAMP_US does not give the supply ramp"
}
set ramp [expr {$::env(SIGNOFF_RAMP_US) * 1e-6}]

# Supply ramp in 1000 steps, then the clock from the 90% point until three
# halves have passed after the ramp's end
set ninety [expr {0.9 * $ramp}]
set period 1e-6
set supply {}
pwl::ramp supply 0 $ramp 0 1 [expr {$ramp / 1000}]
set edge_count [expr {int(ceil(($ramp - $ninety) / $period)) + 155}]

# Brown-out: 0.6 V for 10 us once the first start-up has settled
if {$mode eq "brownout"} {
    set dip_start [expr {$ramp + 100e-6}]
    if {![info exists ::env(SIGNOFF_VDD)]} {
        bench::fail "SIGNOFF_VDD is not set"
    }
    set low [expr {0.6 / $::env(SIGNOFF_VDD)}]
    pwl::ramp supply $dip_start 1e-6 1 $low 1e-9
    pwl::ramp supply [expr {$dip_start + 11e-6}] 1e-6 $low 1 1e-9
    incr edge_count [expr {int(round(($dip_start + 12e-6 - $ninety) / $period))}]
}
set edges [pwl::clock_edges $ninety $period $edge_count]
set stop [lindex $edges end]

# Step limit of 50 ns on the 1 us ramp, and a thousandth of a slower ramp
set step [expr {max(50e-9, $ramp / 1000)}]
set clock {0 0}
pwl::clock clock [lrange $edges 0 end-1] $period

# The co-simulated flip-flops start at zero, with both switches of each
# mirror open. Held low, RST_N pulses high for 8 ns first, because the
# co-simulation resets only on a falling edge.
if {$mode ne "low"} {
    set reset "rreset vdd_pin rst_pin 100"
} else {
    set points {0 0}
    pwl::edge points 2e-9 0 1
    pwl::edge points 10e-9 1 0
    pwl::edge points [expr {$ninety + 0.5e-6}] 0 1
    set reset "[pwl::source vreset reset_source 0 $points]\nrreset reset_source rst_pin 100"
}

set deck [string map [list \
    @header@ $::env(SIGNOFF_HEADER) @netlist@ $::env(SIGNOFF_NETLIST) \
    @analog@ [file join $root spice exc_analog.spice] \
    @sequencer@ [bench::cosim_sequencer [file join $root build seq exc_seq_powerup.vvp]] \
    @supply@ [pwl::source vsupply supply 0 $supply] \
    @reset@ $reset @trim@ [bench::trim_pins 16] @sensor@ [bench::sensor] \
    @clock@ [pwl::source vclock clock_source 0 $clock] \
    @step@ [format %.9g $step] @stop@ [format %.9g $stop]] {exciter start-up, whole circuit from a supply ramp

.include @header@
.include @netlist@
.include @analog@

* Supply ramp
@supply@
rsupply supply vdd_pin 1

* RST_N and the 1 MHz clock from the supply's 90% point
@reset@
@clock@
rclock clock_source clk_pin 100
cpad_clk clk_pin 0 0.2p
@sequencer@
* Code 16
@trim@

* Sensor and pads
@sensor@

.save v(supply) v(exc) v(com) v(src_exc) v(snk_exc)

.control
set num_threads=1
tran @step@ @stop@ uic
let sensor = v(exc) - v(com)
wrdata startup.txt v(supply) sensor v(src_exc) v(snk_exc)
echo "written = 1"
.endc
.end
}]

puts "startup: RST_N $mode, [expr {$ramp * 1e6}] us ramp"
bench::simulate startup $deck written
bench::post [file join $root scripts post_startup.tcl]

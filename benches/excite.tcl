#!/usr/bin/env tclsh
# Whole-circuit excitation bench
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts pwl.tcl]
source [file join $root scripts bench.tcl]

bench::start excite

# Timing of the trim search: start-up, then 5 us a code
set search_start 100e-6
set code_time 5e-6

# Timing of the whole circuit: start-up and park, then the sequencer's edges.
# Edge 3 clocks count 0, because the reset synchroniser takes two edges, so
# edge n + 3 clocks count n.
set reset_time 80e-6
set period 1e-6
set first_edge [expr {$reset_time + 0.5e-6}]
set edge_count 104
set edges [pwl::clock_edges $first_edge $period $edge_count]
proc edge {count} {
    global edges
    return [lindex $edges [expr {$count + 2}]]
}

# Trim search on the analog blocks alone at 27 C and 1.2 V
set supply {}
pwl::ramp supply 0 1e-6 0 1 1e-9
set trim_sources {}
for {set bit 0} {$bit < 5} {incr bit} {
    set length [expr {$code_time * (1 << $bit)}]
    set delay [expr {$search_start + $length}]
    lappend trim_sources [format "vtrim%d trim%d_drive 0 pulse(0 1.2 %.6gu 10n 10n %.6gu %.6gu)" \
        $bit $bit [expr {$delay * 1e6}] [expr {($length - 10e-9) * 1e6}] [expr {2 * $length * 1e6}]]
    lappend trim_sources "rtrim$bit trim${bit}_drive trim$bit 100"
}
set half [expr {$code_time / 2}]
set search_stop [expr {$search_start + 32 * $code_time}]

set search_deck [string map [list \
    @header@ $::env(SIGNOFF_HEADER) @netlist@ $::env(SIGNOFF_NETLIST) \
    @analog@ [file join $root spice exc_analog.spice] \
    @supply@ [string map {{{vdd}} 1.2 {*vdd} *1.2} [pwl::source vsupply supply 0 $supply]] \
    @trim@ [join $trim_sources \n] @sensor@ [bench::sensor] \
    @phase@ [format %.6gu [expr {($search_start + $half) * 1e6}]] \
    @half@ [format %.6gu [expr {$half * 1e6}]] \
    @halfon@ [format %.6gu [expr {($half - 10e-9) * 1e6}]] \
    @period@ [format %.6gu [expr {$code_time * 1e6}]] \
    @stop@ [format %.6gu [expr {$search_stop * 1e6}]] \
    @search_start@ $search_start @code_time@ $code_time] {exciter trim search on the analog blocks at 27 C and 1.2 V

.include @header@
.include @netlist@
.include @analog@

* Supply, ramped with a point every 1 ns
@supply@
rsupply supply vdd_pin 1

* Trim pins count through the codes, bridge phases alternate within each code
@trim@
vpositive positive 0 pulse(1.2 0 @phase@ 10n 10n @halfon@ @period@)
vnegative negative 0 pulse(0 1.2 @phase@ 10n 10n @halfon@ @period@)

* SRC_EXC and SNK_DUMP follow the positive phase, SRC_DUMP and SNK_EXC the negative one
Xdut vdd_pin 0 trim0 trim1 trim2 trim3 trim4 exc com positive negative negative positive exc_analog

* Sensor and pads
@sensor@

.save v(exc) v(com)

.control
set num_threads=1
option temp=27
tran 100n @stop@ uic
let sensor = v(exc) - v(com)

* Mean current of both polarities over the last microsecond of each half
let mean_error = vector(32)
let index = 0
while index < 32
  let start = @search_start@ + index * @code_time@
  let p_from = start + @code_time@ / 2 - 1u
  let p_to = start + @code_time@ / 2
  let n_from = start + @code_time@ - 1u
  let n_to = start + @code_time@
  meas tran p_mean avg sensor from=$&p_from to=$&p_to
  meas tran n_mean avg sensor from=$&n_from to=$&n_to
  let mean_error[index] = abs((p_mean - n_mean) / 2 / 10k - 1e-6)
  let index = index + 1
end

* Pick the code nearest 1.00 uA
let best = vecmin(mean_error)
let trim_code = -1
let index = 0
while index < 32
  if mean_error[index] = best
    let trim_code = index
  end
  let index = index + 1
end
let best_error_pct = best / 1e-6 * 100
echo "trim_code = $&trim_code"
echo "trim_error_pct = $&best_error_pct"
.endc
.end
}]
set search [bench::simulate search $search_deck {trim_code trim_error_pct}]
set code [expr {int([dict get $search trim_code])}]
if {$code < 0 || $code > 31} {
    bench::fail "trim search gave no code"
}
puts [format "excite: trim code %d, %.3f%% from 1.00 uA at 27 C and 1.2 V" \
    $code [dict get $search trim_error_pct]]

# Whole circuit with that code, from park through one full period
set supply {}
pwl::ramp supply 0 1e-6 0 1 1e-9
set reset {0 0}
pwl::edge reset $reset_time 0 1
set clock {0 0}
pwl::clock clock $edges $period
set stop [expr {[edge 100] + 0.3e-6}]


# Settled halves: the last 10 us before each make edge
set guard 0.1e-6
set windows [dict create \
    positive [list [edge 40] [expr {[edge 50] - $guard}]] \
    negative [list [edge 90] [expr {[edge 100] - $guard}]] \
    period [list [edge 0] [edge 100]]]
set measures {}
foreach {name window} $windows {
    lassign $window from to
    set signal [expr {$name eq "period" ? "i(vsupply)" : "sensor"}]
    lappend measures [format "meas tran %s_mean avg %s from=%.9g to=%.9g" $name $signal $from $to]
    if {$name ne "period"} {
        lappend measures [format "meas tran %s_pol avg v(pol) from=%.9g to=%.9g" $name $from $to]
    }
}

set excite_deck [string map [list \
    @header@ $::env(SIGNOFF_HEADER) @netlist@ $::env(SIGNOFF_NETLIST) \
    @analog@ [file join $root spice exc_analog.spice] \
    @top@ [file join $root spice exc_top.spice] \
    @supply@ [pwl::source vsupply supply 0 $supply] \
    @reset@ [pwl::source vreset reset_source 0 $reset] \
    @clock@ [pwl::source vclock clock_source 0 $clock] \
    @trim@ [bench::trim_pins $code] @sensor@ [bench::sensor] \
    @code@ $code \
    @stop@ [format %.9g $stop] \
    @measures@ [join $measures \n]] {exciter whole circuit, trimmed, from park through one excitation period

.include @header@
.include @netlist@
.include @analog@
.include @top@

* Supply, ramped with a point every 1 ns
@supply@
rsupply supply vdd_pin 1

* RST_N and the 1 MHz clock, each edge written point by point
@reset@
rreset reset_source rst_pin 100
@clock@
rclock clock_source clk_pin 100

* Trim code @code@ on the pins through 100 Ohm
@trim@

Xdut vdd_pin 0 clk_pin rst_pin trim0 trim1 trim2 trim3 trim4 exc com pol exc_top

* Sensor and pads
@sensor@
cpad_clk clk_pin 0 0.2p
cpad_pol pol 0 1p

.csparam corner_vdd = {vdd}
.save v(exc) v(com) v(pol) i(vsupply)

.control
set num_threads=1
tran 50n @stop@ uic
let sensor = v(exc) - v(com)

* Settled halves, POL and the supply over one period
@measures@
let vpp_mv = (positive_mean - negative_mean) * 1e3
let positive_error = abs(positive_mean / 10m - 1) * 100
let negative_error = abs(-negative_mean / 10m - 1) * 100
let errors = vector(2)
let errors[0] = positive_error
let errors[1] = negative_error
let polarity_error_pct = vecmax(errors)
let supply_uw = -period_mean * corner_vdd * 1e6
let positive_pol = positive_pol / corner_vdd
let negative_pol = negative_pol / corner_vdd
let positive_mv = positive_mean * 1e3
let negative_mv = negative_mean * 1e3
echo "positive_mv = $&positive_mv"
echo "negative_mv = $&negative_mv"
echo "positive_pol = $&positive_pol"
echo "negative_pol = $&negative_pol"
echo "vpp_mv = $&vpp_mv"
echo "polarity_error_pct = $&polarity_error_pct"
echo "supply_uw = $&supply_uw"

* Keep the sensor voltage for the plot
linearize sensor
wrdata excite.txt sensor
.endc
.end
}]
set excite [bench::simulate excite $excite_deck \
    {positive_pol negative_pol vpp_mv polarity_error_pct supply_uw}]

# Check that the sequencer left park and POL follows the polarity
set positive_pol [dict get $excite positive_pol]
set negative_pol [dict get $excite negative_pol]
if {$positive_pol < 0.9 || $negative_pol > 0.1} {
    bench::fail [format "POL is %.3f of the supply in the positive half and %.3f in the negative one" \
        $positive_pol $negative_pol]
}

puts "trim_code = $code"
foreach name {vpp_mv polarity_error_pct supply_uw} {
    puts "$name = [dict get $excite $name]"
}

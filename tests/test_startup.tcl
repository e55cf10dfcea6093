#!/usr/bin/env tclsh
# Start-up measurement tests, end to end through the post script
set here [file dirname [file normalize [info script]]]
set post [file join $here .. scripts post_startup.tcl]
source [file join $here testing.tcl]

set step 0.05e-6
set vdd 1.2
set t90 0.9e-6

# Build a bench waveform: a 1 us supply ramp, park until 2 us past the 90%
# point, then positive, negative and positive halves with one-clock overlaps.
# The sensor rises on an envelope of time constant tau, and each make edge
# kicks it by 0.5 mV for kick_length.
proc bench_table {tau positive negative stop kick_length} {
    global step vdd t90
    set makes [list [expr {$t90 + 2e-6}] [expr {$t90 + 51e-6}] [expr {$t90 + 101e-6}]]
    set rows {}
    set count [expr {int(round($stop / $step))}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * $step}]
        set supply [expr {min($time / 1e-6, 1.0) * $vdd}]
        set after [expr {$time - $t90}]
        set source [expr {($after >= 2e-6 && $after < 52e-6) || $after >= 101e-6}]
        set sink [expr {$after >= 51e-6 && $after < 102e-6}]
        set envelope [expr {$after > 0 ? 1 - exp(-$after / $tau) : 0.0}]
        if {$source && !$sink} {
            set sensor [expr {$positive * $envelope}]
        } elseif {$sink && !$source} {
            set sensor [expr {-$negative * $envelope}]
        } else {
            set sensor 0.0
        }
        foreach make $makes {
            if {$time >= $make && $time < $make + $kick_length} {
                set sensor [expr {$sensor + 0.5e-3}]
            }
        }
        lappend rows [list $time $supply $time $sensor $time [expr {$source * $vdd}] $time [expr {$sink * $vdd}]]
    }
    return $rows
}

# Run the post script on a table
proc run_post {rows} {
    global post
    return [dict get [post_figures $post startup.txt $rows settle_us] settle_us]
}

puts "startup tests"

# Envelopes of known settling, each polarity judged against its own value
set stop [expr {$t90 + 153e-6}]
check "slow envelope, positive larger" {run_post [bench_table 8e-6 10e-3 9.85e-3 $stop 1.5e-6]} \
    [expr {8 * log(100)}] 0.01
check "slow envelope, negative larger" {run_post [bench_table 8e-6 9.85e-3 10e-3 $stop 1.5e-6]} \
    [expr {8 * log(100)}] 0.01
check "fast envelope" {run_post [bench_table 2e-6 10e-3 9.85e-3 $stop 1.5e-6]} \
    [expr {2 * log(100)}] 0.01

# A kick that outlasts the 2 us mask at the last make edge
check "kick past the mask" {run_post [bench_table 2e-6 10e-3 9.85e-3 $stop 3e-6]} 104 0.002

# A brown-out after start-up: the figure runs from the supply's last rise
set dipped [lmap row [bench_table 8e-6 10e-3 9.85e-3 $stop 1.5e-6] {
    set after [expr {[lindex $row 0] - $t90}]
    if {$after >= 20e-6 && $after < 30e-6} {lset row 1 [expr {0.5 * $vdd}]}
    set row
}]
check "brown-out before settling" {run_post $dipped} [expr {8 * log(100) - 30}] 0.02

# Short runs and missing or garbled inputs must fail
check_error "run ends 80 us after the 90% point" \
    {run_post [bench_table 2e-6 10e-3 9.85e-3 [expr {$t90 + 80e-6}] 1.5e-6]} "*ends*"
check_error "no phase lines" \
    {run_post [lmap row [bench_table 2e-6 10e-3 9.85e-3 $stop 1.5e-6] {lrange $row 0 3}]} "*no column*"
check_error "garbled line" {run_post [list {0 0 0 0} {1e-6 x 1e-6 0}]} "*not numeric*"

finish "startup tests"

#!/usr/bin/env tclsh
# Waveform measurement tests
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts waveform.tcl]
set cases [file join $here cases]

source [file join $here testing.tcl]

# Build an exponential settling from 10 mV to -10 mV
proc exponential {tau step} {
    set points {}
    for {set index 0} {$index <= 400} {incr index} {
        set time [expr {$index * $step}]
        lappend points [list $time [expr {-10e-3 + 20e-3 * exp(-$time / $tau)}]]
    }
    return $points
}

puts "waveform tests"

# Excursion against the final direction
set fall [waveform::column [waveform::read_table $cases/fall_kick.txt] 0]
set rise [waveform::column [waveform::read_table $cases/rise_overshoot.txt] 0]
check "excursion, kick on a falling edge" {waveform::excursion $fall 0} 0.3e-3 1e-6
check "excursion, overshoot of a rising edge" {waveform::excursion $rise 0} 0.25e-3 1e-6
check "excursion, window after the kick" {waveform::excursion $fall 2e-6} 0.2e-3 1e-6
check "worst of fall then rise" {waveform::worst [list [waveform::excursion $fall 0] [waveform::excursion $rise 0]]} 0.3e-3 1e-6
check "worst of rise then fall" {waveform::worst [list [waveform::excursion $rise 0] [waveform::excursion $fall 0]]} 0.3e-3 1e-6

# Settling into a band of the final value
set tau 1e-6
set curve [exponential $tau 0.05e-6]
check "settling of an exponential to 0.1%" {waveform::settle_time $curve 0 1e-3} [expr {$tau * log(20e-3 / 10e-6)}] 2e-3
check "settling measured from a later start" {waveform::settle_time $curve 1e-6 1e-3} [expr {$tau * log(20e-3 / 10e-6) - 1e-6}] 2e-3
check "settling of the falling case" {waveform::settle_time $fall 0 1e-3} 4.9e-6 1e-6
check_error "settling that needs the whole window" {waveform::settle_time [exponential 5e-6 0.05e-6] 0 1e-3} "*not settled*"

# Edges and pairs of columns
set pairs [waveform::read_table $cases/pairs.txt]
check "second column of a wrdata pair" {waveform::first_crossing [waveform::column $pairs 1] 0.3 0} 0.5e-6 1e-6
check "first column of a wrdata pair" {waveform::first_crossing [waveform::column $pairs 0] 2.5 0} 1.5e-6 1e-6
check "value between samples" {waveform::value_at $fall 0.5e-6} 10.15e-3 1e-6

# Inputs that must be refused
check_error "missing file" {waveform::read_table $cases/no_such_file.txt} "*cannot read*"
check_error "garbled value" {waveform::read_table $cases/garbled.txt} "*not numeric*"
check_error "ragged columns" {waveform::read_table $cases/ragged.txt} "*columns*"
check_error "one sample" {waveform::read_table $cases/single.txt} "*fewer than two*"
check_error "time going back" {waveform::read_table $cases/backwards.txt} "*back in time*"
check_error "flat signal" {waveform::excursion {{0 1} {1 1}} 0} "*no transition*"
check_error "empty worst" {waveform::worst {}} "*no values*"
check_error "text in worst" {waveform::worst {1 nan?}} "*not a number*"
check_error "missing column" {waveform::column $fall 3} "*no column*"

# Crossings of a level in both directions
set pulse {{0 0} {1e-6 0} {2e-6 1.2} {5e-6 1.2} {6e-6 0}}
check "crossings, count" {llength [waveform::crossings $pulse 0.6]} 2
check "crossings, rising time" {lindex [waveform::crossings $pulse 0.6] 0 0} 1.5e-6 1e-9
check "crossings, rising sign" {lindex [waveform::crossings $pulse 0.6] 0 1} 1
check "crossings, falling time" {lindex [waveform::crossings $pulse 0.6] 1 0} 5.5e-6 1e-9
check "crossings, falling sign" {lindex [waveform::crossings $pulse 0.6] 1 1} -1

finish "waveform tests"

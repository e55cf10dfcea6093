#!/usr/bin/env tclsh
# Dense PWL source tests
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts pwl.tcl]

source [file join $here testing.tcl]

puts "pwl tests"

# Clock edges and the count that each one clocks
set edges [pwl::clock_edges 80.5e-6 1e-6 104]
check "edge count" {llength $edges} 104
check "edge that clocks count 0" {lindex $edges 2} 82.5e-6
check "edge that clocks count 100" {lindex $edges 102} 182.5e-6

# One rising edge: eleven points along 1 ns, then holds
set rise {}
pwl::edge rise 10e-9 0 1
check "points of one edge" {expr {[llength $rise] / 2}} 14
check "edge starts low" {lindex $rise 1} 0
check "edge middle time" {lindex $rise 10} 10.5e-9
check "edge middle level" {lindex $rise 11} 0.5
check "edge ends high at 1 ns" {lindex $rise 20} 11e-9
check "last hold 1 ns after the edge" {lindex $rise end-1} 12e-9
check "last hold level" {lindex $rise end} 1

# A falling edge goes the other way
set fall {}
pwl::edge fall 0 1 0
check "falling edge starts high" {lindex $fall 1} 1
check "falling edge ends low" {lindex $fall end} 0

# Clock: high for half of each period
set clock {0 0}
pwl::clock clock {1e-6 2e-6} 1e-6
check "clock points" {expr {[llength $clock] / 2}} 57
check "clock falls half a period after rising" {lindex $clock 30} 1.5e-6

# Supply ramp with a point every 1 ns
set ramp {}
pwl::ramp ramp 0 1e-6 0 1 1e-9
check "ramp points" {expr {[llength $ramp] / 2}} 1001
check "ramp halfway time" {lindex $ramp 1000} 0.5e-6
check "ramp halfway level" {lindex $ramp 1001} 0.5

# Levels as shares of vdd
check "zero level" {pwl::level 0} 0
check "full level" {pwl::level 1} "{vdd}"
check "half level" {pwl::level 0.5} "{0.5*vdd}"
check "source line" {lindex [split [pwl::source vclock clock 0 {0 0 1e-9 1}] \n] 2} "+ 1n {vdd}"

# Inputs that must be refused
check_error "time going back" {pwl::source vclock clock 0 {0 0 2e-9 1 1e-9 0}} "*back in time*"
check_error "repeated time" {pwl::source vclock clock 0 {0 0 0 1}} "*back in time*"
check_error "garbled time" {pwl::source vclock clock 0 {0 0 1n 1}} "*not numeric*"
check_error "odd point list" {pwl::source vclock clock 0 {0 0 1e-9}} "*pairs*"
check_error "empty point list" {pwl::source vclock clock 0 {}} "*pairs*"

finish "pwl tests"

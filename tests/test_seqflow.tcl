#!/usr/bin/env tclsh
# Flow report parsing tests
set here [file dirname [file normalize [info script]]]
source [file join $here testing.tcl]
source [file join $here .. flow seqflow.tcl]

set folder [file join [pwd] build test_seqflow]
file delete -force $folder
file mkdir $folder

# Write a report and return its path
proc report {name text} {
    global folder
    set path [file join $folder $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Parse one corner and return a figure
proc corner_figure {path name} {
    return [dict get [parse_corner_report $path] $name]
}

puts "seqflow tests"

# A corner as OpenROAD writes it
set slow [report slow.rpt "setup_slack_ns = 996.9476\nhold_slack_ns = 0.2426\nantenna_violations = 0\nopen_nets = 0\n"]
set fast [report fast.rpt "setup_slack_ns = 997.4466\nhold_slack_ns = 0.1225\nantenna_violations = 1\nopen_nets = 0\n"]
check "slow setup slack" {corner_figure $slow setup_slack_ns} 996.9476
check "slow hold slack" {corner_figure $slow hold_slack_ns} 0.2426
check "fast antenna violations" {corner_figure $fast antenna_violations} 1

# The worst of two corners, in either order
set slow_figures [parse_corner_report $slow]
set fast_figures [parse_corner_report $fast]
set forward [dict create slow $slow_figures fast $fast_figures]
set backward [dict create fast $fast_figures slow $slow_figures]
foreach {order corners} [list "slow first" $forward "fast first" $backward] {
    check "setup, $order" {dict get [worst_figures $corners 0] setup_slack_ns} 996.9476
    check "hold, $order" {dict get [worst_figures $corners 0] hold_slack_ns} 0.1225
    check "violations, $order" {dict get [worst_figures $corners 2] route_violations} 3
}

# Detailed route counts, clean and with two violations
set log_clean [report clean.log "\[INFO DRT-0199\]   Number of violations = 26.\n\[INFO DRT-0199\]   Number of violations = 0.\n"]
set drc_clean [report clean.rpt ""]
check "clean route" {parse_route_violations $drc_clean $log_clean} 0
set log_two [report two.log "\[INFO DRT-0199\]   Number of violations = 2.\n"]
set drc_two [report two.rpt "violation type: Short\n\tsrcs: net1 net2\nviolation type: Metal2.Spacing\n\tsrcs: net3\n"]
check "two violations" {parse_route_violations $drc_two $log_two} 2

# Missing, garbled or disagreeing reports must fail
check_error "missing corner report" {parse_corner_report [file join $folder none.rpt]} "no report*"
check_error "garbled slack" \
    {parse_corner_report [report garbled.rpt "setup_slack_ns = INF\nhold_slack_ns = 0.1\n"]} "*unparsed line*"
check_error "stray line" \
    {parse_corner_report [report stray.rpt "setup_slack_ns = 1.0\nError: no liberty\n"]} "*unparsed line*"
check_error "no hold slack" \
    {parse_corner_report [report short.rpt "setup_slack_ns = 1.0\nantenna_violations = 0\nopen_nets = 0\n"]} \
    "*has no hold_slack_ns"
check_error "no corner" {worst_figures [dict create] 0} "no corner*"
check_error "missing route report" {parse_route_violations [file join $folder none.rpt] $log_clean} "no report*"
check_error "log without a count" {parse_route_violations $drc_clean [report empty.log "routing\n"]} "*no count*"
check_error "log and report disagree" {parse_route_violations $drc_clean $log_two} "*ends with 2*"

file delete -force $folder
finish "seqflow tests"

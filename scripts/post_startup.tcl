#!/usr/bin/env tclsh
# Start-up figure from the bench's waveform
source [file join [file dirname [info script]] startup.tcl]

if {[catch {
    set table [waveform::read_table [file join $::env(SIGNOFF_DIR) startup.txt]]
    set settle [startup::measure $table]
} message]} {
    puts stderr "post_startup: $message"
    exit 1
}
puts [format "post_startup: each half within 1%% of its settled value %.3f us after the supply's 90%% point" \
    [expr {$settle * 1e6}]]
puts "settle_us = [expr {$settle * 1e6}]"

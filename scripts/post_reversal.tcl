#!/usr/bin/env tclsh
# Reversal figures from the bench's waveform
source [file join [file dirname [info script]] reversal.tcl]

if {[catch {
    set table [waveform::read_table [file join $::env(SIGNOFF_DIR) reversal.txt]]
    set results [reversal::measure $table]
} message]} {
    puts stderr "post_reversal: $message"
    exit 1
}

# Report each reversal, then the worse of them
set excursions {}
set settling {}
foreach result $results {
    dict with result {
        puts [format "post_reversal: %s reversal at %.4f us, excursion %.4f mV, settled in %.3f us, final %.4f mV" \
            $kind [expr {$edge * 1e6}] [expr {$excursion * 1e3}] [expr {$settle * 1e6}] [expr {$final * 1e3}]]
        lappend excursions $excursion
        lappend settling $settle
    }
}
puts "excursion_mv = [expr {[waveform::worst $excursions] * 1e3}]"
puts "settle_us = [expr {[waveform::worst $settling] * 1e6}]"

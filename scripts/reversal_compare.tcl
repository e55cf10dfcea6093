#!/usr/bin/env tclsh
# Reversal figures, co-simulated sequencer against transistors
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set corners {tt slow fast}
set benches {reversal_cosim reversal}
set limits {excursion_mv 0.4 settle_us 5}

# Start every run at once, one ngspice each
set jobs {}
file mkdir build/compare
foreach bench $benches {
    foreach corner $corners {
        set out build/compare/$bench.$corner
        file delete -force $out
        puts "reversal_compare: starting $bench at $corner"
        set pipe [open "|signoff sim signoff/exciter.toml $bench --corner $corner --out $out 2>@1" r]
        lappend jobs [list $bench $corner $pipe]
    }
}

# Wait for each run and keep its output
foreach job $jobs {
    lassign $job bench corner pipe
    set output [read $pipe]
    if {[catch {close $pipe} message]} {
        puts "reversal_compare: $bench at $corner ended with an error: $message"
    }
    set handle [open build/compare/$bench.$corner.log w]
    puts -nonewline $handle $output
    close $handle
}

# Read a figure from the line that signoff sim prints for the run
proc figure {bench corner name} {
    set path build/compare/$bench.$corner.log
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {![regexp -line "^$bench $corner: (.*)\$" $text -> figures]} {
        error "no figures of $bench at $corner in $path"
    }
    foreach pair [split $figures ,] {
        lassign [split [string trim $pair] =] key value
        if {$key eq $name && [string is double -strict $value]} {return $value}
    }
    error "no $name of $bench at $corner in $path"
}

# Compare against a tenth of each limit
set failures 0
foreach corner $corners {
    foreach {name limit} $limits {
        set cosim [figure reversal_cosim $corner $name]
        set gates [figure reversal $corner $name]
        set difference [expr {abs($cosim - $gates)}]
        set verdict [expr {$difference <= 0.1 * $limit ? "within" : "OUTSIDE"}]
        if {$verdict ne "within"} {incr failures}
        puts [format "%-6s %-14s co-simulated %.4f  transistors %.4f  difference %.4f, %s a tenth of the limit" \
            $corner $name $cosim $gates $difference $verdict]
    }
}
exit [expr {$failures > 0}]

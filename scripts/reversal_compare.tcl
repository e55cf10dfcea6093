#!/usr/bin/env tclsh
# Reversal figures, co-simulated sequencer against transistors
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set corners {tt slow fast}
set limits {excursion_mv 0.4 settle_us 5}

# The bench's COM load, and the other one
set chosen_pf 50
set other_pf 1

# Start every run at once, one ngspice each
set runs {}
foreach corner $corners {
    lappend runs [list reversal $corner $chosen_pf] [list reversal $corner $other_pf] \
        [list reversal_transistor $corner $chosen_pf]
}
set jobs {}
file mkdir build/compare
foreach run $runs {
    lassign $run bench corner cload
    set out build/compare/$bench.$corner.$cload
    file delete -force $out
    puts "reversal_compare: starting $bench at $corner with $cload pF on COM"
    set pipe [open "|signoff sim signoff/exciter.toml $bench --corner $corner --at cload_pf=$cload --out $out 2>@1" r]
    lappend jobs [list $out $pipe]
}

# Wait for each run and keep its output
foreach job $jobs {
    lassign $job out pipe
    set output [read $pipe]
    if {[catch {close $pipe} message]} {
        puts "reversal_compare: $out ended with an error: $message"
    }
    set handle [open $out.log w]
    puts -nonewline $handle $output
    close $handle
}

# Read a figure from the line that signoff sim prints for the run
proc figure {bench corner cload name} {
    set path build/compare/$bench.$corner.$cload.log
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {![regexp -line "^$bench $corner\[^:\]*: (.*)\$" $text -> figures]} {
        error "no figures of $bench at $corner in $path"
    }
    foreach pair [split $figures ,] {
        lassign [split [string trim $pair] =] key value
        if {$key eq $name && [string is double -strict $value]} {return $value}
    }
    error "no $name of $bench at $corner in $path"
}

# Compare the two COM loads on the co-simulated bench. A difference within
# 2% of the limit is below what the settling band resolves.
set failures 0
foreach corner $corners {
    foreach {name limit} $limits {
        set chosen [figure reversal $corner $chosen_pf $name]
        set other [figure reversal $corner $other_pf $name]
        if {$chosen >= $other} {
            set verdict worse
        } elseif {$other - $chosen <= 0.02 * $limit} {
            set verdict "within 2% of the limit"
        } else {
            set verdict BETTER
            incr failures
        }
        puts [format "%-6s %-14s %g pF %.4f  %g pF %.4f, the bench's load is %s" \
            $corner $name $chosen_pf $chosen $other_pf $other $verdict]
    }
}

# Compare the sequencers against a tenth of each limit
foreach corner $corners {
    foreach {name limit} $limits {
        set cosim [figure reversal $corner $chosen_pf $name]
        set gates [figure reversal_transistor $corner $chosen_pf $name]
        set difference [expr {abs($cosim - $gates)}]
        set verdict [expr {$difference <= 0.1 * $limit ? "within" : "OUTSIDE"}]
        if {$verdict ne "within"} {incr failures}
        puts [format "%-6s %-14s co-simulated %.4f  transistors %.4f  difference %.4f, %s a tenth of the limit" \
            $corner $name $cosim $gates $difference $verdict]
    }
}
exit [expr {$failures > 0}]

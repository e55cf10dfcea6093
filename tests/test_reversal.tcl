#!/usr/bin/env tclsh
# Reversal measurement tests, end to end through the post script
set here [file dirname [file normalize [info script]]]
set post [file join $here .. scripts post_reversal.tcl]
source [file join $here testing.tcl]

set step 0.02e-6
set vdd 1.2
set swing 10e-3

# Build a bench waveform: park exit, then a reversal to negative and one back.
# Each reversal settles as an exponential and takes a kick against its final
# direction 20 us later. Each phase line is given as its edges {time level}.
proc bench_table {park negative positive stop tau kick} {
    global step vdd swing
    set ramp_lines [dict create \
        src_exc [list $park 1 [expr {$negative + 1e-6}] 0 $positive 1] \
        src_dump [list [expr {$park + 1e-6}] 0 [expr {$negative - 2e-9}] 1 [expr {$positive + 1e-6}] 0] \
        snk_exc [list $negative 1 [expr {$positive + 1e-6}] 0] \
        snk_dump [list [expr {$negative + 1e-6}] 0 $positive 1]]
    set initial [dict create src_exc 0 src_dump 1 snk_exc 0 snk_dump 1]
    set first_negative [expr {$negative - 2e-9}]
    set rows {}
    set count [expr {int(round($stop / $step))}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * $step}]

        # Sensor: park at zero, positive half, then the two reversals
        if {$time < $park} {
            set sensor 0.0
        } elseif {$time < $first_negative} {
            set sensor [expr {$swing * (1 - exp(-($time - $park) / [lindex $tau 0]))}]
        } elseif {$time < $positive} {
            set sensor [expr {-$swing + 2 * $swing * exp(-($time - $first_negative) / [lindex $tau 0])}]
            set sensor [expr {$sensor + [bump $time [expr {$first_negative + 20e-6}] [lindex $kick 0]]}]
        } else {
            set sensor [expr {$swing - 2 * $swing * exp(-($time - $positive) / [lindex $tau 1])}]
            set sensor [expr {$sensor - [bump $time [expr {$positive + 20e-6}] [lindex $kick 1]]}]
        }
        set row [list $time $sensor]
        foreach line {src_exc src_dump snk_exc snk_dump} {
            set level [dict get $initial $line]
            foreach {edge value} [dict get $ramp_lines $line] {
                if {abs($time - $edge) < $step / 2} {
                    set level 0.5
                } elseif {$time > $edge} {
                    set level $value
                }
            }
            lappend row $time [expr {$level * $vdd}]
        }
        lappend rows $row
    }
    return $rows
}

# Triangular bump 0.4 us wide
proc bump {time centre height} {
    set distance [expr {abs($time - $centre)}]
    if {$distance >= 0.2e-6} {return 0.0}
    return [expr {$height * (1 - $distance / 0.2e-6)}]
}

# Run the post script on a table
proc run_post {rows} {
    global post
    return [post_figures $post reversal.txt $rows {excursion_mv settle_us}]
}

puts "reversal tests"

# Reversals away from the old fixed windows, with a different kick on each
set tau {0.4e-6 0.3e-6}
set settle_first [expr {0.4 * log(2 / 1e-3)}]
set table [bench_table 7.3e-6 57.3e-6 107.3e-6 157.3e-6 $tau {5e-6 3e-6}]
set figures [run_post $table]
check "excursion, larger kick on the negative reversal" {dict get $figures excursion_mv} 5e-3 0.02
check "settling of the slower negative reversal" {dict get $figures settle_us} $settle_first 0.01

# The same with the larger kick and the slower settling on the positive reversal
set table [bench_table 7.3e-6 57.3e-6 107.3e-6 157.3e-6 {0.3e-6 0.4e-6} {3e-6 5e-6}]
set figures [run_post $table]
check "excursion, larger kick on the positive reversal" {dict get $figures excursion_mv} 5e-3 0.02
check "settling of the slower positive reversal" {dict get $figures settle_us} $settle_first 0.01

# Halves cut short must fail
check_error "negative reversal too soon after park" \
    {run_post [bench_table 7.3e-6 37.3e-6 87.3e-6 137.3e-6 $tau {5e-6 3e-6}]} "*after only*"
check_error "waveform ends inside the last half" \
    {run_post [bench_table 7.3e-6 57.3e-6 107.3e-6 140e-6 $tau {5e-6 3e-6}]} "*has only*"

# Missing and garbled inputs must fail
check_error "sensor alone, no phase lines" \
    {run_post [lmap row [bench_table 7.3e-6 57.3e-6 107.3e-6 157.3e-6 $tau {5e-6 3e-6}] {lrange $row 0 1}]} \
    "*no column*"
check_error "garbled line" {run_post [list {0 0 0 0} {1e-6 x 1e-6 0}]} "*not numeric*"

finish "reversal tests"

# Dense PWL sources for whole-circuit decks
namespace eval pwl {
    # The kit's MOS models have no Newton limiting, so every point below is a
    # breakpoint that keeps the time step at 0.1 ns while logic switches
    variable edge 1e-9
    variable edge_points 10
    variable holds {0.2e-9 0.5e-9 1e-9}
}

# Format a time in ns for a PWL line
proc pwl::time {seconds} {
    return [format %.10gn [expr {$seconds * 1e9}]]
}

# Format a level as a share of the supply parameter vdd
proc pwl::level {share} {
    if {$share == 0} {return 0}
    if {$share == 1} {return "{vdd}"}
    return [format "{%.4g*vdd}" $share]
}

# Append one edge from one share of vdd to another, starting at start
proc pwl::edge {pointsName start from to} {
    upvar 1 $pointsName points
    variable edge
    variable edge_points
    variable holds
    for {set index 0} {$index <= $edge_points} {incr index} {
        set fraction [expr {double($index) / $edge_points}]
        lappend points [expr {$start + $fraction * $edge}] \
            [expr {$from + $fraction * ($to - $from)}]
    }
    foreach hold $holds {
        lappend points [expr {$start + $edge + $hold}] $to
    }
}

# Append a ramp from one share of vdd to another with a point every step
proc pwl::ramp {pointsName start length from to step} {
    upvar 1 $pointsName points
    set count [expr {int(round($length / $step))}]
    for {set index 0} {$index <= $count} {incr index} {
        set fraction [expr {double($index) / $count}]
        lappend points [expr {$start + $fraction * $length}] \
            [expr {$from + $fraction * ($to - $from)}]
    }
}

# Rising edge times of a clock: count edges of the given period from first
proc pwl::clock_edges {first period count} {
    set times {}
    for {set index 0} {$index < $count} {incr index} {
        lappend times [expr {$first + $index * $period}]
    }
    return $times
}

# Append a clock, low between edges, high for half of each period
proc pwl::clock {pointsName edges period} {
    upvar 1 $pointsName points
    foreach rise $edges {
        pwl::edge points $rise 0 1
        pwl::edge points [expr {$rise + $period / 2}] 1 0
    }
}

# Write a PWL voltage source from time and share pairs
proc pwl::source {name plus minus points} {
    set lines [list "$name $plus $minus pwl("]
    set last -1
    if {[llength $points] < 4 || [llength $points] % 2} {
        error "pwl: $name needs pairs of time and level"
    }
    foreach {time share} $points {
        if {![string is double -strict $time] || ![string is double -strict $share]} {
            error "pwl: $name has a point that is not numeric: $time $share"
        }
        if {$time <= $last} {
            error "pwl: $name goes back in time at $time"
        }
        set last $time
        lappend lines "+ [pwl::time $time] [pwl::level $share]"
    }
    lappend lines "+ )"
    return [join $lines \n]
}

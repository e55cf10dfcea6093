# Waveform measurements
namespace eval waveform {}

# Read an ngspice wrdata table: time, then value columns
proc waveform::read_table {path} {
    if {![file readable $path]} {
        error "waveform: cannot read $path"
    }
    set handle [open $path r]
    set rows {}
    set width -1
    set line_number 0
    while {[gets $handle line] >= 0} {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        foreach field $fields {
            if {![string is double -strict $field]} {
                close $handle
                error "waveform: $path line $line_number is not numeric: $line"
            }
        }
        if {$width < 0} {
            set width [llength $fields]
        } elseif {[llength $fields] != $width} {
            close $handle
            error "waveform: $path line $line_number has [llength $fields] columns, not $width"
        }
        lappend rows $fields
    }
    close $handle
    if {[llength $rows] < 2} {
        error "waveform: $path holds fewer than two samples"
    }
    if {$width < 2} {
        error "waveform: $path has no value column"
    }

    # Keep the time column and every value column of the x y pairs
    set table {}
    set last_time -inf
    foreach row $rows {
        set time [lindex $row 0]
        if {$time < $last_time} {
            error "waveform: $path goes back in time at $time"
        }
        set last_time $time
        set values {}
        for {set column 1} {$column < $width} {incr column 2} {
            lappend values [lindex $row $column]
        }
        lappend table [list $time {*}$values]
    }
    return $table
}

# Pick one value column of a table as a list of {time value}
proc waveform::column {table index} {
    set points {}
    foreach row $table {
        if {$index + 1 >= [llength $row]} {
            error "waveform: no column $index"
        }
        lappend points [list [lindex $row 0] [lindex $row [expr {$index + 1}]]]
    }
    return $points
}

# Find the first time after start where the value crosses level
proc waveform::first_crossing {points level start} {
    set previous {}
    foreach point $points {
        lassign $point time value
        if {$time < $start} {
            set previous $point
            continue
        }
        if {$previous ne ""} {
            lassign $previous time0 value0
            if {($value0 - $level) * ($value - $level) <= 0 && $value0 != $value} {
                return [expr {$time0 + ($level - $value0) * ($time - $time0) / ($value - $value0)}]
            }
        }
        set previous $point
    }
    error "waveform: no crossing of $level after $start"
}

# List every crossing of level as {time direction}, direction 1 rising, -1 falling
proc waveform::crossings {points level} {
    set found {}
    set previous {}
    foreach point $points {
        lassign $point time value
        if {$previous ne ""} {
            lassign $previous time0 value0
            if {$value0 < $level && $value >= $level} {
                lappend found [list [expr {$time0 + ($level - $value0) * ($time - $time0) / ($value - $value0)}] 1]
            } elseif {$value0 >= $level && $value < $level} {
                lappend found [list [expr {$time0 + ($level - $value0) * ($time - $time0) / ($value - $value0)}] -1]
            }
        }
        set previous $point
    }
    return $found
}

# Return the value at a time, by linear interpolation
proc waveform::value_at {points when} {
    set previous {}
    foreach point $points {
        lassign $point time value
        if {$time >= $when} {
            if {$previous eq "" || $time == $when} {return $value}
            lassign $previous time0 value0
            return [expr {$value0 + ($value - $value0) * ($when - $time0) / ($time - $time0)}]
        }
        set previous $point
    }
    error "waveform: $when lies after the last sample"
}

# Largest move against the final direction after start.
# The direction runs from the value at start to the last value.
proc waveform::excursion {points start} {
    set initial [value_at $points $start]
    set final [lindex $points end 1]
    if {$final == $initial} {
        error "waveform: no transition after $start"
    }
    set sign [expr {$final > $initial ? 1.0 : -1.0}]
    set best_so_far [expr {$sign * $initial}]
    set worst 0.0
    foreach point $points {
        lassign $point time value
        if {$time < $start} continue
        set along [expr {$sign * $value}]
        if {$along > $best_so_far} {set best_so_far $along}
        set back [expr {$best_so_far - $along}]
        if {$back > $worst} {set worst $back}
    }
    return $worst
}

# Time from start until the value stays within fraction of its last value
proc waveform::settle_time {points start fraction} {
    set final [lindex $points end 1]
    set band [expr {abs($final) * $fraction}]
    if {$band <= 0} {
        error "waveform: settling band is zero"
    }
    set end_time [lindex $points end 0]
    set last_outside $start
    set previous {}
    foreach point $points {
        lassign $point time value
        if {$time < $start} {
            set previous $point
            continue
        }
        if {abs($value - $final) > $band} {
            set last_outside $time
            set previous $point
            continue
        }
        if {$previous ne "" && abs([lindex $previous 1] - $final) > $band} {
            # Interpolate the entry into the band
            lassign $previous time0 value0
            set edge [expr {$value0 > $final ? $final + $band : $final - $band}]
            set last_outside [expr {$time0 + ($edge - $value0) * ($time - $time0) / ($value - $value0)}]
        }
        set previous $point
    }
    if {$last_outside > $start + 0.75 * ($end_time - $start)} {
        error "waveform: not settled in the last quarter of the window"
    }
    return [expr {$last_outside - $start}]
}

# Return the larger of a list of figures, refusing an empty list
proc waveform::worst {values} {
    if {[llength $values] == 0} {
        error "waveform: no values to compare"
    }
    set result [lindex $values 0]
    foreach value $values {
        if {![string is double -strict $value]} {
            error "waveform: '$value' is not a number"
        }
        if {$value > $result} {set result $value}
    }
    return $result
}

# Start-up measurement
source [file join [file dirname [info script]] waveform.tcl]

namespace eval startup {
    variable band 0.01
    # Each make edge kicks the sensor by design, so its first 2 us are not judged
    variable mask 2e-6
    variable full_half 45e-6
    variable least_run 100e-6
}

# Level halfway up a phase line
proc startup::mid_level {line} {
    set high 0.0
    foreach point $line {set high [expr {max($high, [lindex $point 1])}]}
    if {$high <= 0} {
        error "startup: a phase line never rises"
    }
    return [expr {$high / 2}]
}

# Time from the supply's last rise through 90% until the sensor voltage stays
# within the band of its polarity's settled value, from a table of supply,
# sensor, SRC_EXC and SNK_EXC
proc startup::measure {table} {
    variable band
    variable mask
    variable full_half
    variable least_run
    set supply [waveform::column $table 0]
    set sensor [waveform::column $table 1]
    set source [waveform::column $table 2]
    set sink [waveform::column $table 3]
    set start {}
    foreach crossing [waveform::crossings $supply [expr {0.9 * [lindex $supply end 1]}]] {
        if {[lindex $crossing 1] > 0} {set start [lindex $crossing 0]}
    }
    if {$start eq ""} {
        error "startup: the supply never rises through 90%"
    }
    set end_time [lindex $sensor end 0]
    if {$end_time - $start < $least_run} {
        error [format "startup: the run ends %.4g us after the 90%% point" [expr {($end_time - $start) * 1e6}]]
    }

    # Make edges and the polarity of every sample
    set source_level [mid_level $source]
    set sink_level [mid_level $sink]
    set makes {}
    foreach crossing [concat [waveform::crossings $source $source_level] \
            [waveform::crossings $sink $sink_level]] {
        if {[lindex $crossing 1] > 0} {lappend makes [lindex $crossing 0]}
    }
    set makes [lsort -real $makes]
    set polarities {}
    foreach point $sensor source_point $source sink_point $sink {
        set on_source [expr {[lindex $source_point 1] > $source_level}]
        set on_sink [expr {[lindex $sink_point 1] > $sink_level}]
        lappend polarities [expr {$on_source && !$on_sink ? 1 : (!$on_source && $on_sink ? -1 : 0)}]
    }

    # Settled value of each polarity: the end of its last full half
    set settled [dict create]
    set stretch_start [lindex $sensor 0 0]
    set previous [lindex $polarities 0]
    set last_value {}
    foreach point [concat $sensor [list {}]] polarity [concat $polarities [list end]] {
        if {$polarity ne $previous} {
            set length [expr {$last_time - $stretch_start}]
            if {$previous ne "end" && $previous != 0 && $length >= $full_half} {
                dict set settled $previous $last_value
            }
            if {$point ne ""} {set stretch_start [lindex $point 0]}
            set previous $polarity
        }
        if {$point ne ""} {lassign $point last_time last_value}
    }
    foreach polarity {1 -1} {
        if {![dict exists $settled $polarity]} {
            error "startup: no full half of polarity $polarity"
        }
    }

    # Last sample outside the band, make edges masked
    set last_outside $start
    foreach point $sensor polarity $polarities {
        lassign $point time value
        if {$time < $start} continue
        set masked 0
        foreach make $makes {
            if {$time >= $make && $time < $make + $mask} {
                set masked 1
                break
            }
        }
        if {$masked} continue
        if {$polarity == 0} {
            set last_outside $time
            continue
        }
        set target [dict get $settled $polarity]
        if {abs($value - $target) > $band * abs($target)} {
            set last_outside $time
        }
    }
    return [expr {$last_outside - $start}]
}

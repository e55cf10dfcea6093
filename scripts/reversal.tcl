# Reversal measurements
source [file join [file dirname [info script]] waveform.tcl]

namespace eval reversal {
    # One half of the 10 kHz period less its overlap clock
    variable full_half 49e-6
    # Lines that switch on one clock edge lie within this of each other
    variable same_edge 0.5e-6
    # Keep the next reversal's clock feedthrough out of the final value
    variable guard 0.1e-6
    variable band 1e-3
}

# Mid-level crossings of a phase line
proc reversal::line_crossings {line} {
    set high 0.0
    foreach point $line {set high [expr {max($high, [lindex $point 1])}]}
    if {$high <= 0} {
        error "reversal: a phase line never rises"
    }
    return [waveform::crossings $line [expr {$high / 2}]]
}

# Make edges of the EXC switches as {time kind}: park (leaving park),
# negative (sink closes on EXC) and positive (source closes on EXC while the
# sink still holds it)
proc reversal::make_edges {src_exc snk_exc} {
    set high 0.0
    foreach point $snk_exc {set high [expr {max($high, [lindex $point 1])}]}
    set edges {}
    foreach crossing [line_crossings $snk_exc] {
        lassign $crossing time direction
        if {$direction > 0} {lappend edges [list $time negative]}
    }
    foreach crossing [line_crossings $src_exc] {
        lassign $crossing time direction
        if {$direction < 0} continue
        set sink_closed [expr {[waveform::value_at $snk_exc $time] > $high / 2}]
        lappend edges [list $time [expr {$sink_closed ? "positive" : "park"}]]
    }
    return [lsort -real -index 0 $edges]
}

# Earliest crossing of any phase line on the clock edge of a make edge
proc reversal::first_switch_edge {phases make} {
    variable same_edge
    set first $make
    foreach line $phases {
        foreach crossing [line_crossings $line] {
            set time [lindex $crossing 0]
            if {$time >= $make - $same_edge && $time < $first} {
                set first $time
            }
        }
    }
    return $first
}

# Excursion and settling of every reversal in a table of
# sensor, SRC_EXC, SRC_DUMP, SNK_EXC and SNK_DUMP
proc reversal::measure {table} {
    variable full_half
    variable guard
    variable band
    set sensor [waveform::column $table 0]
    set phases {}
    foreach index {1 2 3 4} {
        lappend phases [waveform::column $table $index]
    }
    lassign $phases src_exc src_dump snk_exc snk_dump
    set makes [make_edges $src_exc $snk_exc]

    # Each reversal needs a full half before it and a full half after it
    set end_time [lindex $sensor end 0]
    set results {}
    set previous {}
    set kinds {}
    for {set index 0} {$index < [llength $makes]} {incr index} {
        lassign [lindex $makes $index] make kind
        if {$kind eq "park"} {
            set previous $make
            continue
        }
        if {$previous eq ""} {
            error "reversal: the $kind reversal at [format %.4g [expr {$make * 1e6}]] us has no half before it"
        }
        if {$make - $previous < $full_half} {
            error [format "reversal: the %s reversal at %.4g us follows its half after only %.4g us" \
                $kind [expr {$make * 1e6}] [expr {($make - $previous) * 1e6}]]
        }
        set start [first_switch_edge $phases $make]
        if {$index + 1 < [llength $makes]} {
            set next [first_switch_edge $phases [lindex $makes $index+1 0]]
        } else {
            set next $end_time
        }
        set stop [expr {$next - $guard}]
        if {$stop - $start < $full_half} {
            error [format "reversal: the %s reversal at %.4g us has only %.4g us after it" \
                $kind [expr {$start * 1e6}] [expr {($stop - $start) * 1e6}]]
        }

        # Cut the sensor voltage to the half that follows the reversal
        set window {}
        foreach point $sensor {
            set time [lindex $point 0]
            if {$time >= $start && $time < $stop} {lappend window $point}
        }
        lappend window [list $stop [waveform::value_at $sensor $stop]]
        lappend results [dict create kind $kind edge $start \
            excursion [waveform::excursion $window $start] \
            settle [waveform::settle_time $window $start $band] \
            final [lindex $window end 1]]
        lappend kinds $kind
        set previous $make
    }
    foreach kind {negative positive} {
        if {$kind ni $kinds} {
            error "reversal: no $kind reversal"
        }
    }
    return $results
}

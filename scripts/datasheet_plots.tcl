#!/usr/bin/env tclsh
# Datasheet plots
#
# Usage: tclsh scripts/datasheet_plots.tcl RUNS
# RUNS is a spec folder of signoff (for example build/signoff/exciter/spec).
# Writes doc/plots/trim_tt.png from the trim bench at tt,
# doc/plots/startup_tt.png from the startup bench at tt with a 1 us ramp and
# doc/plots/excite_tt.png from the excite bench at tt.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts waveform.tcl]
source [file join $root scripts plot.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: datasheet_plots.tcl RUNS"
    exit 2
}
set runs [lindex $argv 0]
file mkdir [file join $root doc plots]

# Read the code table that the trim bench prints
proc trim_table {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set rows {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp {^Index\s+time\s+codes\s+positive_codes\s+negative_codes} $line]} {
            set inside 1
            continue
        }
        if {!$inside} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 5 && [string is integer [lindex $fields 0]]} {
            lappend rows [lrange $fields 2 4]
        } elseif {[llength $rows] >= 32} {
            break
        }
    }
    if {[llength $rows] != 32} {
        error "trim table in $path has [llength $rows] codes, not 32"
    }
    return $rows
}

# Plot both polarities against the code
puts "datasheet: trim codes"
set positive {}
set negative {}
foreach row [trim_table [file join $runs trim tt run.log]] {
    lassign $row code plus minus
    lappend positive [list $code [expr {$plus * 1e6}]]
    lappend negative [list $code [expr {$minus * 1e6}]]
}
plot::lines [file join $root doc plots trim_tt.png] \
    "Sensor current against trim code, tt 1.2 V 27 C (extracted core)" \
    "trim code" "current (uA)" [list [list "I+" $positive] [list "I-" $negative]]

# Plot a sensor voltage column of a waveform in mV against us
proc sensor_plot {path column image title} {
    global root
    set sensor {}
    foreach point [waveform::column [waveform::read_table $path] $column] {
        lappend sensor [list [expr {[lindex $point 0] * 1e6}] [expr {[lindex $point 1] * 1e3}]]
    }
    plot::lines [file join $root doc plots $image] $title \
        "time (us)" "v(EXC) - v(COM) (mV)" [list [list "" [plot::thin $sensor 1500]]]
}

puts "datasheet: start-up"
sensor_plot [file join $runs startup tt_ramp_us_1 startup.txt] 1 startup_tt.png \
    "Sensor voltage after a 1 us supply ramp, tt 27 C (extracted core)"
puts "datasheet: excitation"
sensor_plot [file join $runs excite tt excite.txt] 0 excite_tt.png \
    "Sensor voltage, whole circuit, tt 1.2 V 27 C (extracted core)"
puts "datasheet: plots written to doc/plots"

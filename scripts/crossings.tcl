#!/usr/bin/env tclsh
# Crossed corners, brown-out and trim over the mismatch samples
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set parallel 6
if {[info exists ::env(CROSSINGS_JOBS)]} {set parallel $::env(CROSSINGS_JOBS)}
set crossings signoff/crossings/crossings.toml
set exciter signoff/exciter.toml
set out build/crossings

# Each block's shortest bench at both crossed corners
set runs {}
foreach corner {slow_cold fast_hot} {
    foreach {bench at} {
        refcore {} refloop {} bufloop {--at cload_pf=50} interlock {}
        loadreg {} startup {--at ramp_us=1}
    } {
        lappend runs [list $crossings $bench $corner $at]
    }
}

# Brown-out at slow and fast, the load at fast, the trim over the samples
foreach corner {slow fast} {
    lappend runs [list $exciter startup_brownout $corner {--at ramp_us=1}]
}
lappend runs [list $exciter loadreg fast {}]
lappend runs [list $exciter trim tt {--samples 30}]
lappend runs [list $crossings refstart tt {--samples 30}]

# Start the runs, a few at a time
file mkdir $out
set pending $runs
set running 0
set failures 0
proc start_next {} {
    global pending running parallel out
    while {$running < $parallel && [llength $pending] > 0} {
        set pending [lassign $pending run]
        lassign $run config bench corner at
        set name $bench.$corner
        file delete -force $out/$name
        puts "crossings: starting $bench at $corner $at"
        set pipe [open "|signoff sim $config $bench --corner $corner $at --out $out/$name 2>@1" r]
        fconfigure $pipe -blocking 0
        fileevent $pipe readable [list collect $pipe $name]
        dict set ::outputs $name ""
        incr running
    }
}
proc collect {pipe name} {
    global running failures done
    dict append ::outputs $name [read $pipe]
    if {![eof $pipe]} return
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe} message]} {
        puts "crossings: $name ended with an error"
        incr failures
    }
    set handle [open $::out/$name.log w]
    puts -nonewline $handle [dict get $::outputs $name]
    close $handle
    puts "crossings: $name done"
    incr running -1
    start_next
    if {$running == 0} {set done 1}
}
set outputs [dict create]
if {[info exists ::env(CROSSINGS_SUMMARY_ONLY)]} {
    puts "crossings: summarising the runs already in $out"
} else {
    start_next
    vwait done
}

# Print each run's figures and rows
set summary {}
foreach run $runs {
    lassign $run config bench corner at
    set name $bench.$corner
    set handle [open $out/$name.log r]
    foreach line [split [read $handle] \n] {
        if {[regexp {^(row |\S+ \S+.*: )} $line] && ![string match "Not a sign-off*" $line]} {
            lappend summary $line
        }
    }
    close $handle
}

# Fraction of the samples within 4% after one trim, and their largest step
# A sample whose simulation failed counts against the fraction
set accuracy {}
set steps {}
set failed 0
foreach log [glob -nocomplain $out/trim.tt/spec/trim/tt_sample_*/run.log] {
    set handle [open $log r]
    set text [read $handle]
    close $handle
    if {[regexp -line {(Error|[Tt]imestep too small|aborted)} $text] \
            || ![regexp -line {^accuracy_pct = (\S+)} $text -> value] \
            || ![regexp -line {^step_pct = (\S+)} $text -> step] \
            || ![string is double -strict $value] || ![string is double -strict $step]} {
        incr failed
        continue
    }
    lappend accuracy $value
    lappend steps $step
}
if {[llength $accuracy] + $failed != 30} {
    lappend summary "trim over the samples: [expr {[llength $accuracy] + $failed}] sample logs, not 30"
    incr failures
} elseif {[llength $accuracy] == 0} {
    lappend summary "trim over the samples: every sample failed"
    incr failures
} else {
    set within 0
    foreach value $accuracy {if {$value <= 4} {incr within}}
    lappend summary [format "trim over the samples: %d of 30 within 4%% after one trim, %d failed to simulate, largest step %.3f%%" \
        $within $failed [tcl::mathfunc::max {*}$steps]]
    if {$failed > 0} {incr failures}
}

set handle [open $out/summary.txt w]
puts $handle [join $summary \n]
close $handle
puts [join $summary \n]
exit [expr {$failures > 0}]

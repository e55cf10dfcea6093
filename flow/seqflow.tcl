#!/usr/bin/env tclsh
# Sequencer through the stock flow

set root [file dirname [file dirname [file normalize [info script]]]]

# Liberty corners and their wire RC scale, as sign-off extracts them
set corners {slow 1.11 fast 0.89}

# Read a whole file
proc read_text {path} {
    if {![file isfile $path]} {
        error "no report $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Count the detailed router's violations in its report and its log.
# An empty report means a clean route, so the log's last count must agree.
proc parse_route_violations {report log} {
    set listed [regexp -all -line {^\s*violation type:} [read_text $report]]
    set counts [regexp -all -inline -line {Number of violations = (\d+)\.?\s*$} [read_text $log]]
    if {[llength $counts] == 0} {
        error "$log has no count of violations"
    }
    set last [lindex $counts end]
    if {$last != $listed} {
        error "$log ends with $last violations but $report lists $listed"
    }
    return $listed
}

# Read one corner's figures as OpenROAD wrote them
proc parse_corner_report {path} {
    set figures [dict create]
    foreach line [split [read_text $path] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        # Take only plain decimals, since Tcl reads Inf and NaN as doubles too
        if {![regexp {^(\w+) = (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)$} $line -> name value]} {
            error "$path: unparsed line '$line'"
        }
        dict set figures $name $value
    }
    foreach name {setup_slack_ns hold_slack_ns antenna_violations open_nets} {
        if {![dict exists $figures $name]} {
            error "$path has no $name"
        }
    }
    return $figures
}

# Combine the corners: the least slack, the most violations
proc worst_figures {by_corner drc} {
    set setup {}
    set hold {}
    set violations 0
    dict for {corner figures} $by_corner {
        lappend setup [dict get $figures setup_slack_ns]
        lappend hold [dict get $figures hold_slack_ns]
        set extra [expr {[dict get $figures antenna_violations] + [dict get $figures open_nets]}]
        set violations [expr {max($violations, $extra)}]
    }
    if {[llength $setup] == 0} {
        error "no corner was read"
    }
    return [dict create route_violations [expr {$drc + $violations}] \
        setup_slack_ns [tcl::mathfunc::min {*}$setup] \
        hold_slack_ns [tcl::mathfunc::min {*}$hold]]
}

# OpenROAD session for one corner, with only that corner's Liberty loaded
proc corner_script {results libraries rules scale spef report} {
    return [string map [list @ODB@ [list $results/6_final.odb] @LIBS@ [list $libraries] \
        @SDC@ [list $results/6_final.sdc] @RULES@ [list $rules] @SCALE@ $scale \
        @SPEF@ [list $spef] @REPORT@ [list $report]] {
if {[catch {
    read_db @ODB@
    foreach library @LIBS@ {
        read_liberty $library
    }
    read_sdc @SDC@

    # Extract the routed wires and scale them to the corner
    define_process_corner -ext_model_index 0 nominal
    extract_parasitics -ext_model_file @RULES@
    adjust_rc -res_factor @SCALE@ -cc_factor @SCALE@ -gndc_factor @SCALE@
    write_spef @SPEF@
    read_spef @SPEF@

    # Slacks in ns; an infinite one means that nothing was timed
    set lines {}
    foreach {name kind} {setup_slack_ns max hold_slack_ns min} {
        set slack [sta::worst_slack_cmd $kind]
        if {abs($slack) > 1e-3} {
            error "no constrained path for $kind"
        }
        lappend lines "$name = [format %.4f [expr {$slack * 1e9}]]"
    }

    # Antenna violations and signal nets left without wires
    check_antennas
    lappend lines "antenna_violations = [ant::antenna_violation_count]"
    set open 0
    foreach net [[ord::get_db_block] getNets] {
        if {[$net getSigType] ne "SIGNAL"} {
            continue
        }
        if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} {
            continue
        }
        if {[$net getWire] eq "NULL"} {
            incr open
        }
    }
    lappend lines "open_nets = $open"

    set handle [open @REPORT@ w]
    puts $handle [join $lines \n]
    close $handle
} message]} {
    puts stderr "corner read failed: $message"
    exit 1
}
exit 0
}]
}

# Run a command into a log, or stop the bench
proc run_logged {log args} {
    if {[catch {exec {*}$args > $log 2>@1} message]} {
        puts stderr "seqflow: [lindex $args 0] failed, see $log: $message"
        exit 1
    }
}

proc main {} {
    global root corners env

    # Run folder
    if {[info exists env(SIGNOFF_DIR)]} {
        set work $env(SIGNOFF_DIR)
    } elseif {[llength $::argv] == 1} {
        set work [lindex $::argv 0]
    } else {
        puts stderr "seqflow: give a run folder, or run under signoff"
        exit 1
    }
    if {![info exists env(FLOW_HOME)]} {
        puts stderr "seqflow: FLOW_HOME is not set"
        exit 1
    }
    set run [file join [file normalize $work] orfs]
    file delete -force $run
    file mkdir $run
    cd $run
    set env(TMPDIR) /tmp
    set make [list make -C $env(FLOW_HOME) DESIGN_CONFIG=$root/flow/exc_seq/config.mk \
        WORK_HOME=$run NUM_CORES=2]

    # Synthesise, place and route
    puts "seqflow: running the flow in $run"
    set start [clock seconds]
    run_logged $run/flow.log {*}$make
    puts "seqflow: flow done in [expr {[clock seconds] - $start}] s"

    # Ask the flow where it wrote and which Liberty it used
    set names {RESULTS_DIR REPORTS_DIR LOG_DIR SLOW_LIB_FILES FAST_LIB_FILES RCX_RULES}
    run_logged $run/variables.log {*}$make -s {*}[lmap name $names {string cat print- $name}]
    set settings [dict create]
    foreach line [split [read_text $run/variables.log] \n] {
        if {[regexp {^(\w+): (.*)$} $line -> name value]} {
            dict set settings $name [string trim $value]
        }
    }
    foreach name $names {
        if {![dict exists $settings $name] || [dict get $settings $name] eq ""} {
            puts stderr "seqflow: the flow gave no $name"
            exit 1
        }
    }
    set results [dict get $settings RESULTS_DIR]

    # Time each corner in a session of its own
    set by_corner [dict create]
    set rules [dict get $settings RCX_RULES]
    foreach {corner scale} $corners {
        set libraries [dict get $settings [string toupper $corner]_LIB_FILES]
        set script $run/read_$corner.tcl
        set report $run/$corner.rpt
        set handle [open $script w]
        puts $handle [corner_script $results $libraries $rules $scale $run/$corner.spef $report]
        close $handle
        puts "seqflow: reading the routed block at the $corner corner"
        run_logged $run/read_$corner.log openroad -no_init -no_splash -threads 1 -exit $script
        if {[catch {parse_corner_report $report} figures]} {
            puts stderr "seqflow: $figures"
            exit 1
        }
        dict set by_corner $corner $figures
    }

    # Detailed route violations
    set reports [dict get $settings REPORTS_DIR]
    set logs [dict get $settings LOG_DIR]
    if {[catch {parse_route_violations $reports/5_route_drc.rpt $logs/5_2_route.log} drc]} {
        puts stderr "seqflow: $drc"
        exit 1
    }

    # Figures, only once every read has succeeded
    set worst [worst_figures $by_corner $drc]
    puts "route_drc_violations = $drc"
    dict for {corner figures} $by_corner {
        puts "setup_slack_${corner}_ns = [dict get $figures setup_slack_ns]"
        puts "hold_slack_${corner}_ns = [dict get $figures hold_slack_ns]"
        puts "antenna_violations_$corner = [dict get $figures antenna_violations]"
        puts "open_nets_$corner = [dict get $figures open_nets]"
    }
    dict for {name value} $worst {
        puts "$name = $value"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    main
}

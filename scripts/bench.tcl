# Command bench support
namespace eval bench {
    variable name bench
    variable work .
}

# Stop with a message on stderr
proc bench::fail {message} {
    variable name
    puts stderr "$name: $message"
    exit 1
}

# Check the signoff environment and move into the run folder
proc bench::start {bench_name} {
    variable name
    variable work
    set name $bench_name
    foreach variable {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($variable)]} {
            fail "$variable is not set"
        }
    }
    set work $::env(SIGNOFF_DIR)
    cd $work
}

# Run one deck and return the figures that it echoes.
# ngspice can end a failed run with exit status 0, so the log is read as well.
proc bench::simulate {deck_name text wanted} {
    variable name
    variable work
    set deck [file join $work $deck_name.sp]
    set log [file join $work $deck_name.log]
    set handle [open $deck w]
    puts $handle $text
    close $handle
    puts "$name: running $deck_name"
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        fail "ngspice failed on $deck_name: $message"
    }
    set handle [open $log r]
    set output [read $handle]
    close $handle
    if {[regexp -line {^\s*(Error|ERROR|doAnalyses|.*timestep too small|.*simulation\(s\) aborted).*$} $output line]} {
        fail "$deck_name: $line"
    }
    set figures [dict create]
    foreach figure $wanted {
        if {![regexp -line "^$figure = (\\S+)\\s*\$" $output -> value] \
                || ![string is double -strict $value]} {
            fail "$log has no figure $figure"
        }
        dict set figures $figure $value
    }
    return $figures
}

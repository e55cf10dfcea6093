#!/usr/bin/env tclsh
# Sequencer testbench on the RTL and the gate netlist

set root [pwd]
if {![info exists ::env(SIGNOFF_DIR)]} {
    puts stderr "seqbench: SIGNOFF_DIR is not set"
    exit 1
}
if {![info exists ::env(PDK_ROOT)]} {
    puts stderr "seqbench: PDK_ROOT is not set"
    exit 1
}
set work [file normalize $::env(SIGNOFF_DIR)]
file mkdir $work

set cells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
set bench [file join $root benches exc_seq_tb.sv]
set model [file join $root model exc_model.sv]
set rtl [file join $root rtl exc_seq.sv]
set gates [file join $root build seq exc_seq.v]

# Refuse a gate netlist older than the RTL or its synthesis script, since
# the gate run would then check another design
foreach source [list $rtl [file join $root scripts synth_seq.tcl]] {
    if {![file isfile $gates] || [file mtime $gates] < [file mtime $source]} {
        puts stderr "seqbench: $gates is missing or older than $source (make seq)"
        exit 1
    }
}

set sources [dict create \
    rtl [list $bench $model $rtl] \
    gate [list $bench $model $gates [file join $cells sg13g2_stdcell.v] [file join $cells sg13g2_udp.v]]]

# Run a command, echo its output as it comes and keep it in a log.
# Returns the output, or exits when the command fails.
proc run_logged {name log args} {
    set handle [open |[list {*}$args 2>@1] r]
    set output ""
    while {[gets $handle line] >= 0} {
        append output $line \n
        if {[string match exc_seq_tb:* $line]} {
            puts $line
            flush stdout
        }
    }
    set status [catch {close $handle} message]
    set chan [open $log w]
    puts -nonewline $chan $output
    close $chan
    if {$status} {
        puts stderr "seqbench: $name failed ($log): $message"
        exit 1
    }
    return $output
}

# Read one figure that a run must print once
proc figure {output name log} {
    set values [regexp -all -inline -line "^$name = (\\d+)\\s*\$" $output]
    if {[llength $values] != 2} {
        puts stderr "seqbench: $log has no single figure $name"
        exit 1
    }
    return [lindex $values 1]
}

# Compile each netlist with the model and the testbench
foreach netlist {rtl gate} {
    set start [clock milliseconds]
    puts "seqbench: compiling the $netlist netlist"
    flush stdout
    run_logged "iverilog on the $netlist netlist" [file join $work compile_$netlist.log] \
        iverilog -g2012 -s exc_seq_tb -o [file join $work $netlist.vvp] {*}[dict get $sources $netlist]
    puts "seqbench: compiled $netlist in [expr {([clock milliseconds] - $start) / 1000.0}] s"
}

# Phase checks, then the reset test, on each netlist
set failures 0
set unknown 0
foreach {test name} {phases failures reset unknown_outputs} {
    foreach netlist {rtl gate} {
        set start [clock milliseconds]
        set log [file join $work ${test}_$netlist.log]
        puts "seqbench: running $test on the $netlist netlist"
        flush stdout
        set output [run_logged "$test on the $netlist netlist" $log \
            vvp -n [file join $work $netlist.vvp] +test=$test +netlist=$netlist]
        set value [figure $output $name $log]
        if {$test eq "phases"} {
            incr failures $value
        } else {
            incr unknown $value
        }
        puts "seqbench: $test on the $netlist netlist: $name $value in [expr {([clock milliseconds] - $start) / 1000.0}] s"
    }
}

puts "failures = $failures"
puts "unknown_outputs = $unknown"

#!/usr/bin/env tclsh
# Reference core with the hv and lv model sections crossed

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts bench.tcl]
bench::start refcross
set work $::env(SIGNOFF_DIR)

# Read the corner's header and find its MOS sections
lassign [bench::mos_sections] sections others

# Run the core at 27 C and 1.2 V with one pair of sections, return IR in nA
proc simulate {name lv hv} {
    global work sections others
    set lines [list "reference core, lv $lv, hv $hv"]
    lappend lines ".lib [lindex [dict get $sections lv] 0] $lv"
    lappend lines ".lib [lindex [dict get $sections hv] 0] $hv"
    lappend lines {*}$others
    lappend lines ".include $::env(SIGNOFF_NETLIST)" {
vsupply SUPPLY 0 1.2
rsupply SUPPLY VDD 1
vground VSS 0 0
Xcore VDD VSS VG VX VY IR exc_refcore
Xota VDD VSS VX VY VG exc_refota
Xstart VDD VSS VG VX exc_startup
vmeter IR LOAD 0
XLOAD LOAD LOAD VSS VSS sg13_lv_nmos w=1u l=10u ng=1 m=1
.option method=gear reltol=1e-4
.control
set num_threads=1
save i(vmeter)
dc temp 85 27 -1
let ir_na = i(vmeter)[58]*1e9
echo "ir_na = $&ir_na"
.endc
.end}
    set deck [file join $work $name.sp]
    set log [file join $work $name.log]
    set handle [open $deck w]
    puts $handle [join $lines \n]
    close $handle
    puts "refcross: running $name (lv $lv, hv $hv)"
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        puts stderr "refcross: ngspice failed on $name: $message"
        exit 1
    }
    set handle [open $log r]
    set output [read $handle]
    close $handle
    if {[regexp -line {^\s*(Error|ERROR|doAnalyses|.*simulation\(s\) aborted).*$} $output line]} {
        puts stderr "refcross: $name: $line"
        exit 1
    }
    if {![regexp -line {^ir_na = (\S+)\s*$} $output -> value] || ![string is double -strict $value] \
            || $value <= 0} {
        puts stderr "refcross: $log has no figure ir_na"
        exit 1
    }
    return $value
}

# Run the corner's own sections, then both crossings
set own_lv [lindex [dict get $sections lv] 1]
set own_hv [lindex [dict get $sections hv] 1]
set suffix [expr {[string match *_mismatch $own_lv] ? "_mismatch" : ""}]
set nominal [simulate own $own_lv $own_hv]
set hv_slow [simulate hv_slow "mos_ff$suffix" "mos_ss$suffix"]
set hv_fast [simulate hv_fast "mos_ss$suffix" "mos_ff$suffix"]

# Report the untrimmed current of each crossing against the corner's own
puts "ir_na = $nominal"
puts "ir_hv_slow_lv_fast_na = $hv_slow"
puts "ir_hv_fast_lv_slow_na = $hv_fast"
puts "ratio_hv_slow_lv_fast = [expr {$hv_slow / $nominal}]"
puts "ratio_hv_fast_lv_slow = [expr {$hv_fast / $nominal}]"

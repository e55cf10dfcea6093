#!/usr/bin/env tclsh
# Trim at the crossed model sections

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts bench.tcl]
bench::start trimcross

# Split the corner's header into its MOS sections and the rest
lassign [bench::mos_sections] sections others

# Take the trim deck's body as it stands, the level above the cells from the project
set handle [open [file join $root benches trim.sp] r]
set body [read $handle]
close $handle
set body [join [lrange [split $body \n] 1 end] \n]
if {![regsub -all -line {^\.include\s+((spice|benches)/\S+)\s*$} $body ".include $root/\\1" body]} {
    bench::fail "benches/trim.sp includes nothing from the project"
}

# Run the trim with one pair of sections and return its figures
set figures {trim_code accuracy_pct drift_pct step_pct}
proc trim_at {name lv hv} {
    global sections others body figures
    set lines [list "exciter trim, lv $lv, hv $hv"]
    lappend lines ".lib [lindex [dict get $sections lv] 0] $lv"
    lappend lines ".lib [lindex [dict get $sections hv] 0] $hv"
    lappend lines {*}$others
    lappend lines ".include $::env(SIGNOFF_NETLIST)" $body
    return [bench::simulate $name [join $lines \n] $figures]
}

# Trim both crossings
set suffix [expr {[string match *_mismatch [lindex [dict get $sections lv] 1]] ? "_mismatch" : ""}]
set results [dict create]
dict set results hv_slow_lv_fast [trim_at hv_slow "mos_ff$suffix" "mos_ss$suffix"]
dict set results hv_fast_lv_slow [trim_at hv_fast "mos_ss$suffix" "mos_ff$suffix"]

# Report each crossing's code and figures
dict for {crossing values} $results {
    dict for {figure value} $values {
        regsub {_pct$} $figure "" stem
        set unit [expr {$stem eq $figure ? "" : "_pct"}]
        puts "${stem}_$crossing$unit = $value"
    }
}

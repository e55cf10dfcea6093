# Test helpers
set failures 0
set count 0

# Compare a result with a number within a tolerance, or with a string
proc check {name script expected {tolerance 1e-9}} {
    global failures count
    incr count
    if {[catch {uplevel 1 $script} result]} {
        puts "FAIL $name: error $result"
        incr failures
        return
    }
    if {[string is double -strict $expected]} {
        set wrong [expr {abs($result - $expected) > $tolerance * abs($expected)}]
    } else {
        set wrong [expr {$result ne $expected}]
    }
    if {$wrong} {
        puts "FAIL $name: got $result, expected $expected"
        incr failures
        return
    }
    puts "pass $name: $result"
}

# Expect an error whose message matches a pattern
proc check_error {name script pattern} {
    global failures count
    incr count
    if {![catch {uplevel 1 $script} result]} {
        puts "FAIL $name: no error, got $result"
        incr failures
        return
    }
    if {![string match $pattern $result]} {
        puts "FAIL $name: wrong error '$result'"
        incr failures
        return
    }
    puts "pass $name: refused ($result)"
}

# Report the tally and exit with its status
proc finish {title} {
    global failures count
    puts "$title: [expr {$count - $failures}] of $count passed"
    exit [expr {$failures > 0}]
}

# Write rows as wrdata does, run a post script on them and return its figures
proc post_figures {script file rows names} {
    set folder [file join [pwd] build test_post [clock clicks]]
    file mkdir $folder
    set handle [open [file join $folder $file] w]
    foreach row $rows {
        puts $handle [join [lmap value $row {
            expr {[string is double -strict $value] ? [format %.12g $value] : $value}
        }] " "]
    }
    close $handle
    set ::env(SIGNOFF_DIR) $folder
    set status [catch {exec tclsh $script 2>@1} output]
    file delete -force $folder
    if {$status} {
        error "post failed: $output"
    }
    set figures [dict create]
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
            error "post printed no $name: $output"
        }
        dict set figures $name $value
    }
    return $figures
}

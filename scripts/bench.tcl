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

# Split the corner's header into its lv and hv MOS sections and the other
# lines, for benches that write the kit's sections themselves
proc bench::mos_sections {} {
    set handle [open $::env(SIGNOFF_HEADER) r]
    set header [read $handle]
    close $handle
    set others {}
    set sections [dict create]
    foreach line [split $header \n] {
        if {[regexp -nocase {^\.lib\s+(\S+cornerMOS(lv|hv)\.lib)\s+(\S+)} $line -> file kind section]} {
            dict set sections $kind [list $file $section]
        } else {
            lappend others $line
        }
    }
    if {[dict size $sections] != 2} {
        fail "$::env(SIGNOFF_HEADER) has no cornerMOSlv and cornerMOShv sections"
    }
    return [list $sections $others]
}

# Deck lines for exc_analog with the sequencer's logic co-simulated in Icarus.
# Kit buffers on the supply drive the phase lines, as the flip-flops' own
# output stages do.
proc bench::cosim_sequencer {logic} {
    if {![file readable $logic]} {
        fail "$logic is missing (make seq)"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set cells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    return [string map [list @logic@ $logic @cells@ $cells] {
.include @cells@

* Sequencer logic in Icarus
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=0.1n t_fall=0.1n
.model seq_logic d_cosim simulation="ivlng" sim_args=["@logic@"]
ainputs [clk_pin rst_pin] [clk_logic rst_logic] logic_in
aseq [clk_logic rst_logic] [src_exc_logic src_dump_logic snk_exc_logic snk_dump_logic pol_logic] seq_logic
aoutputs [src_exc_logic src_dump_logic snk_exc_logic snk_dump_logic]
+ [src_exc_in src_dump_in snk_exc_in snk_dump_in] logic_out
xsrc_exc src_exc src_exc_in vdd_pin 0 sg13g2_buf_1
xsrc_dump src_dump src_dump_in vdd_pin 0 sg13g2_buf_1
xsnk_exc snk_exc snk_exc_in vdd_pin 0 sg13g2_buf_1
xsnk_dump snk_dump snk_dump_in vdd_pin 0 sg13g2_buf_1

* Phase line loads as in the top level
cw_src_exc src_exc 0 10f
cw_src_dump src_dump 0 10f
cw_snk_exc snk_exc 0 10f
cw_snk_dump snk_dump 0 10f

Xdut vdd_pin 0 trim0 trim1 trim2 trim3 trim4 exc com src_exc src_dump snk_exc snk_dump exc_analog
}]
}

# Trim pins tied to the rails through 100 Ohm for a code
proc bench::trim_pins {code} {
    set lines {}
    for {set bit 0} {$bit < 5} {incr bit} {
        set rail [expr {($code >> $bit) & 1 ? "vdd_pin" : "0"}]
        lappend lines "rtrim$bit trim$bit $rail 100"
    }
    return [join $lines \n]
}

# Sensor between EXC and COM with the pads
proc bench::sensor {} {
    return [join {
        "rsensor exc com 10k"
        "csensor exc com 10p"
        "cpad_exc exc 0 1p"
        "cpad_com com 0 1p"
    } \n]
}

# Run a post script on the run folder and pass on its figures
proc bench::post {script} {
    if {[catch {exec tclsh $script 2>@1} output]} {
        fail $output
    }
    puts $output
}

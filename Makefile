# Exciter build, demonstration and checks

ifndef PDK_ROOT
$(error PDK_ROOT must point at the folder that holds ihp-sg13g2)
endif
export PDK_ROOT
export PDK := ihp-sg13g2
export TMPDIR ?= /tmp

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
STDCELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
CELLS := exc_refcore exc_refota exc_startup exc_bias exc_source exc_sink \
         exc_bridge exc_buffer exc_middiv
NETLISTS := $(CELLS:%=build/cells/%.spice)
LAYOUTS := exc_refcore exc_refota exc_startup
PICTURES := $(LAYOUTS:%=doc/plots/%_layout.png)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out signoff/%.limits.toml,$(CONFIGS))

.PHONY: all netlist layout pictures seq seqbench demo plots test check clean schematics reversal-compare startup-reset crossings

all: netlist layout seq

# Netlist the leaf schematics
netlist: $(NETLISTS)

build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(CURDIR)/build/cells -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }
	@! grep -q '^\*\*.subckt' $@ || { echo "$@ is not a subcircuit"; exit 1; }

# Draw the leaf layouts in Magic. Magic reads the end of stdin and quits
# if a script stops on an error, and the script removes its old cell first.
layout: $(LAYOUTS:%=build/layout/%.mag)

build/layout/%.mag: layout/%.tcl layout/small_cells.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null
	@test -s $@ || { echo "Magic wrote no layout for $*"; exit 1; }

# Picture each drawn cell from its flattened layout
pictures: layout $(PICTURES)

doc/plots/%_layout.png: build/layout/%.mag layout/picture.tcl
	tclsh layout/picture.tcl $* $@

# Type out the generated schematics again
schematics:
	tclsh cells/exc_cells.tcl
	tclsh cells/mirror_sch.tcl
	tclsh cells/ref_cells.tcl
	tclsh scripts/supply_ramp.tcl benches/supply_ramp.inc

# Synthesise the sequencer and write its gate and transistor-level netlists
seq: build/seq/exc_seq.v build/seq/exc_seq.spice build/seq/exc_seq.vvp build/seq/exc_seq_powerup.vvp

build/seq/exc_seq.json build/seq/exc_seq.v &: rtl/exc_seq.sv scripts/synth_seq.tcl
	yosys -q -c scripts/synth_seq.tcl

build/seq/exc_seq.spice: build/seq/exc_seq.json scripts/netlist_seq.tcl
	tclsh scripts/netlist_seq.tcl $< $(STDCELLS) exc_seq $@

# Compile the sequencer for the co-simulated benches, alone and powered up
# with every flip-flop at zero
build/seq/exc_seq.vvp: rtl/exc_seq.sv
	@mkdir -p build/seq
	iverilog -g2012 -o $@ $<

build/seq/exc_seq_powerup.vvp: rtl/exc_seq.sv benches/exc_seq_powerup.sv
	@mkdir -p build/seq
	iverilog -g2012 -s exc_seq_powerup -o $@ $^

# Check the sequencer around the model, on the RTL and the gate netlist
seqbench: seq
	SIGNOFF_DIR=build/seqbench tclsh benches/seqbench.tcl

# Run the whole circuit at typical and plot it
demo: all
	tclsh scripts/demo.tcl

# Compare the co-simulated reversal bench with the transistor-level sequencer
reversal-compare: all
	tclsh scripts/reversal_compare.tcl > build/reversal_compare.txt; \
	    status=$$?; cat build/reversal_compare.txt; exit $$status

# Start up with RST_N low through the ramp at every corner and ramp
startup-reset: all
	@status=0; for corner in tt slow fast; do for ramp in 1 1000; do \
	    signoff sim signoff/exciter.toml startup_reset --corner $$corner \
	        --at ramp_us=$$ramp --out build/startup_reset/$$corner.$$ramp || status=1; \
	done; done; exit $$status

# Crossed corners, brown-out, the load at fast and the trim over the samples
crossings: all
	tclsh scripts/crossings.tcl

# Draw the datasheet plots from the runs of the last sign-off
RUNS ?= build/signoff/exciter/spec
plots:
	tclsh scripts/datasheet_plots.tcl $(RUNS)

# Run the measurement tests and the sequencer's testbench, then sign-off
# on every configuration
test: seq
	tclsh tests/test_waveform.tcl
	tclsh tests/test_pwl.tcl
	tclsh tests/test_reversal.tcl
	tclsh tests/test_startup.tcl
	tclsh tests/test_picture.tcl
	tclsh tests/test_seqflow.tcl
	SIGNOFF_DIR=build/seqbench tclsh benches/seqbench.tcl

check: all test
	@status=0; for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build

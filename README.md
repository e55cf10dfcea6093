# agobipolarexciter

agobipolarexciter is a hard IP for IHP SG13G2 that drives a piezoresistive
sensor with plus and minus 1.00 uA from the shared 1.2 V supply. The current
comes from a resistor-free reference (a threshold-difference current summed
with a PTAT current), is trimmed by a 5-bit code and mirrored into a source
and a sink. A make-before-break bridge reverses it through the sensor at
10 kHz, timed by a small synthesised sequencer that divides a 1 MHz clock by
100. The far end of the sensor (COM) is held at VDD/2 by a buffer.

## Block diagram

```
            exc_startup                          TRIM[4:0]
                 |                                   |
 exc_refota --VG-+-- exc_refcore --IR--> exc_bias ---+--VGP,VCP--> exc_source --ISRC--+
     ^  ^              |   |                         +--VGN,VCN--> exc_sink ----ISNK--+
     VX VY-------------+---+                              (unused trim to COM)        |
                                                                               exc_bridge --EXC-- sensor --+
 CLK, RST_N --> exc_seq --SRC_EXC, SRC_DUMP, SNK_EXC, SNK_DUMP----------------->   | dump             |
                    +--> POL                                                       v                  |
 exc_middiv --VMID--> exc_buffer ------------------------------------------------ COM <---------------+
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.2 V, 1.14 to 1.26 V, shared with the digital core |
| VSS | supply | ground and substrate |
| CLK | input | 1 MHz clock |
| RST_N | input | active low; while low the bridge is parked with both mirrors on COM, and at power-up the bridge keeps a mirror on COM whenever its EXC switch is open |
| TRIM[4:0] | input | static trim code, code 16 is nominal |
| EXC | analog | sensor near end, +1.00 uA then -1.00 uA |
| COM | analog | sensor far end at VDD/2, 1 to 50 pF external load |
| POL | output | high in counts 0 to 49, from the source's make edge to the sink's |

## Results

Every figure below is simulated in ngspice 45 on the reference core, its
OTA and its start-up as extracted from their Magic layouts (capacitance
only), and on the schematics of the other blocks (xschem leaf cells, the
Yosys netlist of the sequencer and estimated wire loads). They come from
the last run of `signoff run signoff/exciter.toml` made by `.ci/run` (`make
check`) on a clean clone of 4ac17f8 on 2026-12-25. The other blocks are not drawn yet,
so no figure is signed off.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| function_typical | 19.2 to 20.8 mV | 19.87 mV | | | excite |
| function_corners | at most 4% | 0.68% | 2.49% | 1.72% | excite |
| accuracy | at most 4% | 2.20% | 2.54% | 1.75% | trim |
| drift | at most 2.5% | 1.50% | 1.82% | 1.52% | trim |
| trim_span_down | at least 20% | 22.2% | 22.2% | 22.2% | trim |
| trim_span_up | at least 20% | 20.8% | 20.8% | 20.8% | trim |
| trim_step | at most 1.5% | 1.39% | 1.39% | 1.39% | trim |
| ripple | at most 1% | 0.44% | 0.47% | 0.43% | ripple, 1 pF on COM |
| reversal_excursion | at most 0.4 mV | 0.158 mV | 0.129 mV | 0.184 mV | reversal, 50 pF on COM |
| reversal_settling | at most 5 us | 1.83 us | 1.84 us | 1.82 us | reversal, 50 pF on COM |
| load_regulation | at most 0.5% | | 0.014% | | loadreg |
| mismatch | at most 2% (mean + 3 sigma) | 0.91% over 30 samples | | | match |
| power | at most 30 uW | 12.2 uW | | | excite |
| startup, 1 us ramp | at most 100 us | 20.2 us | 28.7 us | 38.0 us | startup |
| startup, 1 ms ramp | at most 100 us | 57.3 us | 104.5 us | 51.0 us | startup |
| reference_loop_margin | at least 45 deg | 59.2 deg | 50.5 deg | 66.7 deg | refloop |
| buffer_loop_margin | at least 45 deg | 59.2 deg | 61.0 deg | 57.4 deg | bufloop, 50 pF on COM |
| sequencer_bench, sequencer_reset | 0 failures, 0 unknown outputs | 0, 0 | | | seqbench |
| flow_violations, flow_setup_slack, flow_hold_slack | no violation, slacks at least 0 ns | | 0, 996.93 ns, 0.241 ns | 0, 997.45 ns, 0.124 ns | seqflow |
| model_agreement | at most 1% | not built | | | |

The ripple figures are for 1 pF on COM; a larger load on COM raises the ripple.

The seqbench rows come from the sequencer's self-checking testbench in
Icarus, on the RTL and on the gate netlist, around the first cut of the
real-number model. The seqflow rows are the sequencer routed by the stock
OpenROAD flow and timed at the flow's slow and fast Liberty corners.

The project's own rows hold the reference core to its budget, the mirrors'
chain to its tt ratio, the trim at the crossed model sections and the
bridge to its interlock:

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| reference_drift | at most 1.5% | 1.44% | 1.55% | 1.49% | refcore |
| reference_spread | at most 1.5% (sigma over mean) | 2.85% over 30 samples | | | refcore |
| reference_crossed_hv_slow | 0.84 to 1.26 | 1.038 | | | refcross |
| reference_crossed_hv_fast | 0.84 to 1.26 | 0.957 | | | refcross |
| reference_gate_current | at most 0.3% | | | 0.12% | refcore |
| reference_vx_current | at most 0.3% | | | 0.005% | refcore |
| reference_start_time | at most 50 us | 16.3 us | 14.9 us | 23.2 us | refstart |
| reference_start_current | at least 100 nA | 119.7 nA | 114.3 nA | 120.7 nA | refstart |
| chain_ratio_source | 8.874 to 9.052 | 8.963 | 8.981 | 8.903 | chain |
| chain_ratio_sink | 8.868 to 9.046 | 8.957 | 8.977 | 8.946 | chain |
| accuracy_crossed_hv_slow | at most 4% | 2.19% | | | trimcross |
| accuracy_crossed_hv_fast | at most 4% | 2.77% | | | trimcross |
| drift_crossed_hv_slow | at most 2.5% | 1.84% | | | trimcross |
| drift_crossed_hv_fast | at most 2.5% | 2.25% | | | trimcross |
| bridge_interlock_source | at most 50 mV | 4.7 mV | 7.2 mV | 4.0 mV | interlock |
| bridge_interlock_sink | at most 50 mV | 7.0 mV | 10.6 mV | 5.9 mV | interlock |

The drawn cells have their own configuration, `signoff/exciter_core.toml`,
which passes DRC, LVS and capacitance extraction and holds one row on each
cell alone (the same check, SIGNOFF PASS):

| Cell | Size | Wiring | Row | tt | slow | fast |
|---|---|---|---|---|---|---|
| exc_refcore | 129.5 x 264.4 um | 2136 fF | core_untrimmed, 97.4 to 146.2 nA | 119.7 nA | 116.1 nA | 122.5 nA |
| exc_refota | 39.2 x 21.7 um | 30 fF | ota_offset, at most 1 mV | 0.116 mV | 0.027 mV | 0.378 mV |
| exc_startup | 35.5 x 27.9 um | 81 fF | startup_injection, at least 5 uA | 18.6 uA | 10.8 uA | 27.2 uA |

The excite bench searches the trim code on the analog blocks alone at 27 C
and 1.2 V, then runs the whole circuit with that code, sequencer included,
from park through one excitation period. It picks code 11 at tt, 13 at slow
and 10 at fast. The supply power includes the sequencer clocked at 1 MHz.
The reversal and startup benches run the sequencer's logic in Icarus, and
the startup bench powers its flip-flops up at zero, with both switches of
each mirror open, so that the bridge's interlock acts in every run.

The startup row misses at slow with the 1 ms ramp, because the reference
loop's Miller capacitor carries a ramp current into the core, which holds
the current about 1% low until the ramp ends. The reference's spread over
mismatch is over its budget of 1.5%, and its drift at slow is 0.05% over
its budget. The design notes keep what was tried, and every open row is
listed in `signoff/pending`.

## Using it

You need the IHP SG13G2 kit under `PDK_ROOT`, and these tools on the path:
ngspice 45, xschem, Magic 8.3, Yosys, Icarus Verilog, OpenROAD-flow-scripts under `FLOW_HOME`, tclsh with tcllib, ImageMagick with the DejaVu
fonts, and `signoff`, the sign-off command that judges every row. Only a
run that ends in SIGNOFF PASS is signed off.

| Command | What it does |
|---|---|
| `make demo` | netlists the cells, draws the reference core, OTA and start-up, synthesises the sequencer, runs the excite bench at tt and plots the sensor voltage in `doc/plots/excite_tt.png` |
| `make layout` | draws the reference core, OTA and start-up in Magic into `build/layout` |
| `make check` | runs the measurement tests, then `signoff run` on every configuration in `signoff/`, and prints the pending list |

`make plots` draws the datasheet's plots from the last check, `make
reversal-compare` compares the co-simulated reversal bench with the
transistor-level one and the two COM loads, `make startup-reset` starts
the IP with RST_N held low through the supply ramp, and `make crossings`
runs the crossed corners, a brown-out at slow and fast, loadreg at fast and
the trim over the 30 mismatch samples, outside CI.
`make pictures` draws the layout of each cell that has a script in
`layout/` into `doc/plots/CELL_layout.png`, with Magic and Tcl alone.
`.ci/run` installs the packages and calls `make check`.
To place the IP in an xschem testbench, use the symbol `cells/exc_top.sym`,
whose pins follow the subcircuit in `spice/exc_top.spice`, and include that
file with the cell netlists and the sequencer's netlist.

## CPU time of each bench

Wall time of each run in the `.ci/run` of ee15059 on 2026-12-25 on a clean
clone, one ngspice thread each, eight runs at a time on eight cores, so a
run alone takes less. That check took 34.7 minutes and about 230 minutes of
CPU. The last check, of 4ac17f8 (the same circuits, with the layout scripts'
procedures shared and the same figures), took 31.7 minutes and about 224
minutes of CPU against an aim of 30 minutes: 29.1 minutes of spec check, 2.0
minutes of planted faults and 20 s for the drawn cells' configuration. The
excite runs and the start-up runs with the 1 ms ramp set that time.
On a host at about half that speed, the check of 55b70c3 on 2026-12-26
took 60.6 minutes with the same figures, each bench ran 1.8 to 2 times as
long and excite took 30 minutes a corner, so `signoff/exciter.toml` doubles
every time-out (patience = 2).

| Bench | tt | slow | fast |
|---|---|---|---|
| refcore, refcross, refloop, chain, bufloop (1 pF and 50 pF) | 3 to 12 s each, 30 samples of refcore 3 s each | | |
| refstart | 3.2 min | 3.4 min | 3.3 min |
| interlock | 2.2 min | 2.2 min | 2.2 min |
| match | 1.5 min a sample, 44 min in all | | |
| trim | 4.2 min | 5.2 min | 4.5 min |
| trimcross, both crossings | 7.5 min | | |
| ripple | 1.4 min | 1.7 min | 1.7 min |
| loadreg | | 6 s | |
| startup, 1 us and 1 ms ramps | 7.9 and 11.0 min | 7.7 and 12.0 min | 7.8 and 11.1 min |
| reversal | 11.2 min | 11.6 min | 11.3 min |
| excite | 19.4 min | 20.5 min | 20.1 min |
| seqflow | 0.9 min | | |
| seqbench | 1 s | | |

The planted faults rerun the interlock bench at every corner and the
seqbench once. The co-simulated reversal bench now starts from its
operating point in park, which takes about 8 minutes a corner on an idle
machine against 10.7 to 11.8 minutes from a supply ramp. The reversal bench
with the sequencer's transistor netlist (`reversal_transistor`, outside CI)
takes 44 to 46 minutes a corner and gave the same figures within 0.011 mV
and 0.010 us (design notes). `make reversal-compare` runs both benches at
the three corners and both COM loads.

## Layout

The repository holds sources only. Cells are in `cells/` (xschem), the
sequencer in `rtl/`, its OpenROAD flow settings in `flow/`, the Magic
scripts of the drawn cells and the picture script in `layout/`, the
real-number model in `model/`, the two hand-written levels above the cells
in `spice/`, and the benches in `benches/`. The design notes, the design
review table and the datasheet are in `doc/`.

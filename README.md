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
| POL | output | high while the source drives EXC |

## Results

Every figure below comes from the schematic (xschem leaf cells, the Yosys
netlist of the sequencer and estimated wire loads) simulated in ngspice 45.
They come from the run of `signoff run signoff/exciter.toml` made by
`.ci/run` (`make check`) on a clean clone on 2026-12-25. Nothing is drawn or extracted yet, so no
figure is signed off.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| function_typical | 19.2 to 20.8 mV | 19.97 mV | | | excite |
| function_corners | at most 4% | 0.26% | 3.52% | 9.58% | excite |
| accuracy | at most 4% | 1.75% | 3.53% | 9.57% | trim |
| drift | at most 2.5% | 1.50% | 3.61% | 4.57% | trim |
| trim_span_down | at least 20% | 22.2% | 22.2% | 22.2% | trim |
| trim_span_up | at least 20% | 20.8% | 20.8% | 20.8% | trim |
| trim_step | at most 1.5% | 1.40% | 1.40% | 1.40% | trim |
| ripple | at most 1% | 0.48% | 0.38% | 0.68% | ripple |
| reversal_excursion | at most 0.4 mV | 0.107 mV | 0.087 mV | 0.127 mV | reversal, 50 pF on COM |
| reversal_settling | at most 5 us | 1.81 us | 1.84 us | 1.78 us | reversal, 50 pF on COM |
| load_regulation | at most 0.5% | | 0.014% | | loadreg |
| mismatch | at most 2% (mean + 3 sigma) | 1.34% from 27 of 30 samples | | | match |
| power | at most 30 uW | 5.78 uW | | | excite |
| startup | at most 100 us | 31.1 us | 40.6 us | 57.3 us | startup, 1 us ramp |
| reference_loop_margin | at least 45 deg | 157.8 deg | 164.6 deg | 161.3 deg | refloop |
| buffer_loop_margin | at least 45 deg | 51.0 deg | 52.4 deg | 50.6 deg | bufloop, 50 pF on COM |

The excite bench searches the trim code on the analog blocks alone at 27 C
and 1.2 V, then runs the whole circuit with that code, sequencer included,
from park through one excitation period. It picks code 19 at tt, 8 at slow
and 31 at fast, where the top of the range still leaves the current 5.5% low
at 27 C. The settled sensor voltage at tt is +9.993 mV and -9.974 mV, and
the supply power includes the sequencer clocked at 1 MHz.

With a 1 ms supply ramp the current is already within 1% when the supply
reaches 90%, so the startup figure is 0 us at every corner. Three of the
thirty mismatch samples stop with "timestep too small" where the start-up
circuit switches the core on, so signoff gives the mismatch row no figure.
The 1.34% above is the mean plus three sigma of the values that the other
27 samples printed in that run (sample standard deviation, worst 1.16%). The design notes keep what was tried, and
every open row is listed in `signoff/pending`.

## Using it

You need the IHP SG13G2 kit under `PDK_ROOT`, and these tools on the path:
ngspice 45, xschem, Yosys, Icarus Verilog, tclsh with tcllib, ImageMagick with the DejaVu
fonts, and `signoff`, the sign-off command that judges every row. Only a
run that ends in SIGNOFF PASS is signed off.

| Command | What it does |
|---|---|
| `make demo` | netlists the cells, synthesises the sequencer, runs the excite bench at tt and plots the sensor voltage in `doc/plots/excite_tt.png` |
| `make check` | runs the measurement tests, then `signoff run` on every configuration in `signoff/`, and prints the pending list |

`make plots` draws the datasheet's plots from the last check, `make
reversal-compare` compares the co-simulated reversal bench with the
transistor-level one and the two COM loads, and `make startup-reset` starts
the IP with RST_N held low through the supply ramp.
`.ci/run` installs the packages and calls `make check`.

## CPU time of each bench

Wall time of each run in the `.ci/run` of 2026-12-25 on a clean clone, one
ngspice thread each, eight runs at a time on eight cores. The whole check
took 23.2 minutes and about 176 minutes of CPU. The excite runs set that
time, because each clocks the transistor-level sequencer through 104 edges.

| Bench | tt | slow | fast |
|---|---|---|---|
| refloop | 2 s | 6 s | 5 s |
| bufloop, 1 pF and 50 pF | 2.9 and 2.9 min | 2.8 and 2.7 min | 30 and 30 s |
| match | 0.9 to 1.9 min a sample, 42 min in all | | |
| trim | 3.9 min | 3.9 min | 4.2 min |
| ripple | 2.4 min | 2.4 min | 1.6 min |
| startup, 1 us and 1 ms ramps | 54 s and 4.3 min | 54 s and 4.7 min | 48 s and 3.2 min |
| loadreg | | 1.3 min | |
| reversal | 10.7 min | 12.1 min | 10.2 min |
| excite | 17.6 min | 18.5 min | 18.4 min |

The reversal bench runs the sequencer's logic in Icarus and its phase lines
through kit buffers. The same bench with the sequencer's transistor netlist
(`reversal_transistor`, outside CI) takes 44 to 46 minutes a corner and
gives the same figures within 0.011 mV and 0.010 us (design notes). `make
reversal-compare` runs both benches at the three corners and both COM
loads.

## Layout

The repository holds sources only. Cells are in `cells/` (xschem), the
sequencer in `rtl/`, the two hand-written levels above the cells in
`spice/`, and the benches in `benches/`. The design notes, the design review
table and the datasheet are in `doc/`.

v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -120 -100 120 100 {}
L 4 -140 -80 -120 -80 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=VDD dir=inout}
T {VDD} -115 -86 0 0 0.2 0.2 {}
L 4 -140 -60 -120 -60 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=VSS dir=inout}
T {VSS} -115 -66 0 0 0.2 0.2 {}
L 4 -140 -40 -120 -40 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=CLK dir=in}
T {CLK} -115 -46 0 0 0.2 0.2 {}
L 4 -140 -20 -120 -20 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=RST_N dir=in}
T {RST_N} -115 -26 0 0 0.2 0.2 {}
L 4 -140 0 -120 0 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=TRIM0 dir=in}
T {TRIM0} -115 -6 0 0 0.2 0.2 {}
L 4 -140 20 -120 20 {}
B 5 -142.5 17.5 -137.5 22.5 {name=TRIM1 dir=in}
T {TRIM1} -115 14 0 0 0.2 0.2 {}
L 4 -140 40 -120 40 {}
B 5 -142.5 37.5 -137.5 42.5 {name=TRIM2 dir=in}
T {TRIM2} -115 34 0 0 0.2 0.2 {}
L 4 -140 60 -120 60 {}
B 5 -142.5 57.5 -137.5 62.5 {name=TRIM3 dir=in}
T {TRIM3} -115 54 0 0 0.2 0.2 {}
L 4 -140 80 -120 80 {}
B 5 -142.5 77.5 -137.5 82.5 {name=TRIM4 dir=in}
T {TRIM4} -115 74 0 0 0.2 0.2 {}
L 4 120 -80 140 -80 {}
B 5 137.5 -82.5 142.5 -77.5 {name=EXC dir=inout}
T {EXC} 115 -86 0 1 0.2 0.2 {}
L 4 120 -60 140 -60 {}
B 5 137.5 -62.5 142.5 -57.5 {name=COM dir=inout}
T {COM} 115 -66 0 1 0.2 0.2 {}
L 4 120 -40 140 -40 {}
B 5 137.5 -42.5 142.5 -37.5 {name=POL dir=out}
T {POL} 115 -46 0 1 0.2 0.2 {}
T {@symname} -60 105 0 0 0.25 0.25 {}
T {@name} -60 -125 0 0 0.25 0.25 {}

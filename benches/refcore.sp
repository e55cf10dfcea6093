Reference core temperature sweep
vsupply SUPPLY 0 {vdd}
rsupply SUPPLY VDD 1
vground VSS 0 0
Xcore VDD VSS VG VX VY IR exc_refcore
Xota VDD VSS VX VY VG exc_refota
Xstart VDD VSS VG VX exc_startup
vmeter IR LOAD 0
XLOAD LOAD LOAD VSS VSS sg13_lv_nmos w=1u l=10u ng=1 m=1
* Replicas of the core's units on copies of the core's own nodes. The extracted core
* numbers its devices afresh, so the bench takes device currents from these instead.
ecvdd CVDD 0 VDD 0 1
ecvg CVG 0 VG 0 1
ecvx CVX 0 VX 0 1
ecvs CVS 0 xcore.vs 0 1
ecvh CVH 0 xcore.vh 0 1
XRMP1 CVX CVG CVDD CVDD sg13_lv_pmos w=2u l=8u ng=1 m=1
XRM1 CVX CVX 0 0 sg13_hv_nmos w=10u l=4u ng=1 m=1
ec3n1 C3N1 0 xcore.m3_n1 0 1
ec3n2 C3N2 0 xcore.m3_n2 0 1
ec3n3 C3N3 0 xcore.m3_n3 0 1
ec3n4 C3N4 0 xcore.m3_n4 0 1
ec3n5 C3N5 0 xcore.m3_n5 0 1
ec4n1 C4N1 0 xcore.m4_n1 0 1
ec4n2 C4N2 0 xcore.m4_n2 0 1
ec4n3 C4N3 0 xcore.m4_n3 0 1
ec4n4 C4N4 0 xcore.m4_n4 0 1
ec4n5 C4N5 0 xcore.m4_n5 0 1
ec4n6 C4N6 0 xcore.m4_n6 0 1
ec4n7 C4N7 0 xcore.m4_n7 0 1
ec4n8 C4N8 0 xcore.m4_n8 0 1
ec4n9 C4N9 0 xcore.m4_n9 0 1
XRM3_1 CVS CVH C3N1 0 sg13_lv_nmos w=0.5u l=1u ng=1 m=1
XRM3_2 C3N1 CVH C3N2 0 sg13_lv_nmos w=0.5u l=1u ng=1 m=1
XRM3_3 C3N2 CVH C3N3 0 sg13_lv_nmos w=0.5u l=1u ng=1 m=1
XRM3_4 C3N3 CVH C3N4 0 sg13_lv_nmos w=0.5u l=1u ng=1 m=1
XRM3_5 C3N4 CVH C3N5 0 sg13_lv_nmos w=0.5u l=1u ng=1 m=1
XRM3_6 C3N5 CVH 0 0 sg13_lv_nmos w=0.5u l=1u ng=1 m=1
XRM4_1 CVH CVH C4N1 0 sg13_lv_nmos w=0.5u l=1u ng=1 m=1
XRM4_2 C4N1 CVH C4N2 0 sg13_lv_nmos w=0.5u l=1u ng=1 m=1
XRM4_3 C4N2 CVH C4N3 0 sg13_lv_nmos w=0.5u l=1u ng=1 m=1
XRM4_4 C4N3 CVH C4N4 0 sg13_lv_nmos w=0.5u l=1u ng=1 m=1
XRM4_5 C4N4 CVH C4N5 0 sg13_lv_nmos w=0.5u l=1u ng=1 m=1
XRM4_6 C4N5 CVH C4N6 0 sg13_lv_nmos w=0.5u l=1u ng=1 m=1
XRM4_7 C4N6 CVH C4N7 0 sg13_lv_nmos w=0.5u l=1u ng=1 m=1
XRM4_8 C4N7 CVH C4N8 0 sg13_lv_nmos w=0.5u l=1u ng=1 m=1
XRM4_9 C4N8 CVH C4N9 0 sg13_lv_nmos w=0.5u l=1u ng=1 m=1
XRM4_10 C4N9 CVH 0 0 sg13_lv_nmos w=0.5u l=1u ng=1 m=1
.option method=gear reltol=1e-4
.control
set num_threads=1

* Turn off the transient operating point. A zero optran step deselects it, so
* an operating point that Newton and the stepping methods miss stops the run.
optran 1 1 1 0 0 0
save i(vmeter) v(vx) v(vy) v(vg) v(xcore.vs) v(xcore.vh) v(xstart.n)
save @n.xrm3_1.nsg13_lv_nmos[ids] @n.xrmp1.nsg13_lv_pmos[ids] @n.xrm1.nsg13_hv_nmos[ids]
save @n.xrm3_1.nsg13_lv_nmos[ige] @n.xrm3_2.nsg13_lv_nmos[ige] @n.xrm3_3.nsg13_lv_nmos[ige] @n.xrm3_4.nsg13_lv_nmos[ige] @n.xrm3_5.nsg13_lv_nmos[ige] @n.xrm3_6.nsg13_lv_nmos[ige]
save @n.xrm4_1.nsg13_lv_nmos[ige] @n.xrm4_2.nsg13_lv_nmos[ige] @n.xrm4_3.nsg13_lv_nmos[ige] @n.xrm4_4.nsg13_lv_nmos[ige] @n.xrm4_5.nsg13_lv_nmos[ige] @n.xrm4_6.nsg13_lv_nmos[ige] @n.xrm4_7.nsg13_lv_nmos[ige] @n.xrm4_8.nsg13_lv_nmos[ige] @n.xrm4_9.nsg13_lv_nmos[ige] @n.xrm4_10.nsg13_lv_nmos[ige]

* Sweep from hot to cold in 1 K steps. Each point starts from the last one, and the hot end finds
* the operating point without nodesets, which throw Newton into the zero-current state here.
echo "sweeping 85 C down to -20 C"
dc temp 85 -20 -1
let ir = i(vmeter)
let itd = @n.xrm3_1.nsg13_lv_nmos[ids]
let vs = v(xcore.vs)
let conductance = itd/vs

* Scale the replicas of one MP1 unit and one M1 unit to the core current and M1's channel
let core = 10*@n.xrmp1.nsg13_lv_pmos[ids]
let drain_vx = 8*@n.xrm1.nsg13_hv_nmos[ids]

* Sum the gate currents of the M3 and M4 replicas, which VH supplies in the core
let gate_vh = 0*ir
let gate_vh = gate_vh + @n.xrm3_1.nsg13_lv_nmos[ige]
let gate_vh = gate_vh + @n.xrm3_2.nsg13_lv_nmos[ige]
let gate_vh = gate_vh + @n.xrm3_3.nsg13_lv_nmos[ige]
let gate_vh = gate_vh + @n.xrm3_4.nsg13_lv_nmos[ige]
let gate_vh = gate_vh + @n.xrm3_5.nsg13_lv_nmos[ige]
let gate_vh = gate_vh + @n.xrm3_6.nsg13_lv_nmos[ige]
let gate_vh = gate_vh + @n.xrm4_1.nsg13_lv_nmos[ige]
let gate_vh = gate_vh + @n.xrm4_2.nsg13_lv_nmos[ige]
let gate_vh = gate_vh + @n.xrm4_3.nsg13_lv_nmos[ige]
let gate_vh = gate_vh + @n.xrm4_4.nsg13_lv_nmos[ige]
let gate_vh = gate_vh + @n.xrm4_5.nsg13_lv_nmos[ige]
let gate_vh = gate_vh + @n.xrm4_6.nsg13_lv_nmos[ige]
let gate_vh = gate_vh + @n.xrm4_7.nsg13_lv_nmos[ige]
let gate_vh = gate_vh + @n.xrm4_8.nsg13_lv_nmos[ige]
let gate_vh = gate_vh + @n.xrm4_9.nsg13_lv_nmos[ige]
let gate_vh = gate_vh + @n.xrm4_10.nsg13_lv_nmos[ige]
let core = abs(core)
let leak_vx = core - drain_vx

* print the listed temperatures, index is 85 minus temperature
foreach t -20 0 27 50 85
  let j = 85 - $t
  let irna = ir[j]*1e9
  let corena = core[j]*1e9
  let vxj = v(vx)[j]
  let vhj = v(xcore.vh)[j]
  let vsj = vs[j]
  let leakvx = leak_vx[j]*1e12
  let leakvh = gate_vh[j]*1e12
  echo "temp $t C: IR $&irna nA, core $&corena nA, VX $&vxj V, VH $&vhj V, VS $&vsj V, into VX $&leakvx pA, into VH $&leakvh pA"
end

* report IR, drift and term slopes at 27 C
let ir_na = ir[58]*1e9
let core_na = core[58]*1e9
let change = 100*(ir/ir[58] - 1)
let drift_pct = vecmax(abs(change))
let drift_cold_pct = change[105]
let drift_hot_pct = change[0]
let ir_slope_pct_per_k = 100*(ir[57] - ir[59])/(2*ir[58])
let td_slope_pct_per_k = 100*(conductance[57] - conductance[59])/(2*conductance[58])
let ptat_slope_pct_per_k = 100*(vs[57] - vs[59])/(2*vs[58])
let gate_mv_per_k = 1000*(v(xcore.vh)[57] - v(xcore.vh)[59])/2
let vx_leak_pct = 100*abs(leak_vx[0])/core[0]
let vh_leak_pct = 100*abs(gate_vh[0])/core[0]
let start_node_min_v = vecmin(v(xstart.n))
let loop_error_mv = 1000*vecmax(abs(v(vy) - v(vx)))
let vh_v = v(xcore.vh)[58]
echo "ir_na = $&ir_na"
echo "core_na = $&core_na"
echo "drift_pct = $&drift_pct"
echo "drift_cold_pct = $&drift_cold_pct"
echo "drift_hot_pct = $&drift_hot_pct"
echo "ir_slope_pct_per_k = $&ir_slope_pct_per_k"
echo "td_slope_pct_per_k = $&td_slope_pct_per_k"
echo "ptat_slope_pct_per_k = $&ptat_slope_pct_per_k"
echo "gate_mv_per_k = $&gate_mv_per_k"
echo "vh_v = $&vh_v"
echo "vx_leak_pct = $&vx_leak_pct"
echo "vh_leak_pct = $&vh_leak_pct"
echo "start_node_min_v = $&start_node_min_v"
echo "loop_error_mv = $&loop_error_mv"
.endc
.end

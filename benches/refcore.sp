Reference core temperature sweep
vsupply SUPPLY 0 {vdd}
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

* Turn off the transient operating point. A zero optran step deselects it, so
* an operating point that Newton and the stepping methods miss stops the run.
optran 1 1 1 0 0 0
save i(vmeter) v(vx) v(vy) v(vg) v(xcore.vs) v(xcore.vh) v(xstart.n)
save @n.xcore.xm3_1.nsg13_lv_nmos[ids]
save @n.xcore.xmp1_1.nsg13_lv_pmos[ids] @n.xcore.xmp1_2.nsg13_lv_pmos[ids] @n.xcore.xmp1_3.nsg13_lv_pmos[ids] @n.xcore.xmp1_4.nsg13_lv_pmos[ids] @n.xcore.xmp1_5.nsg13_lv_pmos[ids] @n.xcore.xmp1_6.nsg13_lv_pmos[ids] @n.xcore.xmp1_7.nsg13_lv_pmos[ids] @n.xcore.xmp1_8.nsg13_lv_pmos[ids] @n.xcore.xmp1_9.nsg13_lv_pmos[ids] @n.xcore.xmp1_10.nsg13_lv_pmos[ids]
save @n.xcore.xm1_1.nsg13_hv_nmos[ids] @n.xcore.xm1_2.nsg13_hv_nmos[ids] @n.xcore.xm1_3.nsg13_hv_nmos[ids] @n.xcore.xm1_4.nsg13_hv_nmos[ids] @n.xcore.xm1_5.nsg13_hv_nmos[ids] @n.xcore.xm1_6.nsg13_hv_nmos[ids] @n.xcore.xm1_7.nsg13_hv_nmos[ids] @n.xcore.xm1_8.nsg13_hv_nmos[ids]
save @n.xcore.xm3_1.nsg13_lv_nmos[ige] @n.xcore.xm3_2.nsg13_lv_nmos[ige] @n.xcore.xm3_3.nsg13_lv_nmos[ige] @n.xcore.xm3_4.nsg13_lv_nmos[ige] @n.xcore.xm3_5.nsg13_lv_nmos[ige] @n.xcore.xm3_6.nsg13_lv_nmos[ige]
save @n.xcore.xm4_1.nsg13_lv_nmos[ige] @n.xcore.xm4_2.nsg13_lv_nmos[ige] @n.xcore.xm4_3.nsg13_lv_nmos[ige] @n.xcore.xm4_4.nsg13_lv_nmos[ige] @n.xcore.xm4_5.nsg13_lv_nmos[ige] @n.xcore.xm4_6.nsg13_lv_nmos[ige] @n.xcore.xm4_7.nsg13_lv_nmos[ige] @n.xcore.xm4_8.nsg13_lv_nmos[ige] @n.xcore.xm4_9.nsg13_lv_nmos[ige] @n.xcore.xm4_10.nsg13_lv_nmos[ige]

* Sweep from hot to cold in 1 K steps. Each point starts from the last one, and the hot end finds
* the operating point without nodesets, which throw Newton into the zero-current state here.
echo "sweeping 85 C down to -20 C"
dc temp 85 -20 -1
let ir = i(vmeter)
let itd = @n.xcore.xm3_1.nsg13_lv_nmos[ids]
let vs = v(xcore.vs)
let conductance = itd/vs

* Sum the core current in MP1 and the channel current of M1
let core = 0*ir
let core = core + @n.xcore.xmp1_1.nsg13_lv_pmos[ids]
let core = core + @n.xcore.xmp1_2.nsg13_lv_pmos[ids]
let core = core + @n.xcore.xmp1_3.nsg13_lv_pmos[ids]
let core = core + @n.xcore.xmp1_4.nsg13_lv_pmos[ids]
let core = core + @n.xcore.xmp1_5.nsg13_lv_pmos[ids]
let core = core + @n.xcore.xmp1_6.nsg13_lv_pmos[ids]
let core = core + @n.xcore.xmp1_7.nsg13_lv_pmos[ids]
let core = core + @n.xcore.xmp1_8.nsg13_lv_pmos[ids]
let core = core + @n.xcore.xmp1_9.nsg13_lv_pmos[ids]
let core = core + @n.xcore.xmp1_10.nsg13_lv_pmos[ids]
let drain_vx = 0*ir
let drain_vx = drain_vx + @n.xcore.xm1_1.nsg13_hv_nmos[ids]
let drain_vx = drain_vx + @n.xcore.xm1_2.nsg13_hv_nmos[ids]
let drain_vx = drain_vx + @n.xcore.xm1_3.nsg13_hv_nmos[ids]
let drain_vx = drain_vx + @n.xcore.xm1_4.nsg13_hv_nmos[ids]
let drain_vx = drain_vx + @n.xcore.xm1_5.nsg13_hv_nmos[ids]
let drain_vx = drain_vx + @n.xcore.xm1_6.nsg13_hv_nmos[ids]
let drain_vx = drain_vx + @n.xcore.xm1_7.nsg13_hv_nmos[ids]
let drain_vx = drain_vx + @n.xcore.xm1_8.nsg13_hv_nmos[ids]

* Sum the gate currents of M3 and M4, which VH supplies
let gate_vh = 0*ir
let gate_vh = gate_vh + @n.xcore.xm3_1.nsg13_lv_nmos[ige]
let gate_vh = gate_vh + @n.xcore.xm3_2.nsg13_lv_nmos[ige]
let gate_vh = gate_vh + @n.xcore.xm3_3.nsg13_lv_nmos[ige]
let gate_vh = gate_vh + @n.xcore.xm3_4.nsg13_lv_nmos[ige]
let gate_vh = gate_vh + @n.xcore.xm3_5.nsg13_lv_nmos[ige]
let gate_vh = gate_vh + @n.xcore.xm3_6.nsg13_lv_nmos[ige]
let gate_vh = gate_vh + @n.xcore.xm4_1.nsg13_lv_nmos[ige]
let gate_vh = gate_vh + @n.xcore.xm4_2.nsg13_lv_nmos[ige]
let gate_vh = gate_vh + @n.xcore.xm4_3.nsg13_lv_nmos[ige]
let gate_vh = gate_vh + @n.xcore.xm4_4.nsg13_lv_nmos[ige]
let gate_vh = gate_vh + @n.xcore.xm4_5.nsg13_lv_nmos[ige]
let gate_vh = gate_vh + @n.xcore.xm4_6.nsg13_lv_nmos[ige]
let gate_vh = gate_vh + @n.xcore.xm4_7.nsg13_lv_nmos[ige]
let gate_vh = gate_vh + @n.xcore.xm4_8.nsg13_lv_nmos[ige]
let gate_vh = gate_vh + @n.xcore.xm4_9.nsg13_lv_nmos[ige]
let gate_vh = gate_vh + @n.xcore.xm4_10.nsg13_lv_nmos[ige]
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

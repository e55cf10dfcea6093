Reference core with an ideal amplifier
vsupply VDD 0 {vdd}
vground VSS 0 0
Xcore VDD VSS VG VX VY IR exc_refcore
vmeter IR LOAD 0
XLOAD LOAD LOAD VSS VSS sg13_lv_nmos w=1u l=10u ng=1 m=1

* Ideal amplifier in place of the OTA, gain 1e4 at mid-supply, held inside the rails by tanh
bamp VG VSS V = 0.5*v(VDD)*(1 + tanh(2e4*(v(VY) - v(VX))/v(VDD)))
.nodeset v(VX)=0.54 v(VY)=0.54 v(Xcore.VS)=0.078 v(Xcore.VH)=0.8

.option method=gear reltol=1e-4
.control
set num_threads=1

* Find the point at the corner's temperature, then at 27 C
echo "operating point at the corner's temperature"
op
let corner_na = i(vmeter)*1e9
echo "ir_corner_na = $&corner_na"
echo "operating point at 27 C"
dc temp 27 27 1
let ir_na = i(vmeter)*1e9
let vx_v = v(vx)
let vg_v = v(vg)
let loop_error_mv = 1000*(v(vy) - v(vx))
echo "ir_na = $&ir_na"
echo "vx_v = $&vx_v"
echo "vg_v = $&vg_v"
echo "loop_error_mv = $&loop_error_mv"
.endc
.end

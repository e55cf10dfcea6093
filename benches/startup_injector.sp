Reference start-up injector with the core off and on
vsupply VDD 0 {vdd}
vground VSS 0 0

* Set the VX level with one unit of the core's diode M1 at its share
ibias VDD VXREF 150n
XM1 VXREF VXREF VSS VSS sg13_hv_nmos w=10u l=4u ng=1 m=1

* Set the running core's VG with one unit of its pMOS mirror
XMP VGREF VGREF VDD VDD sg13_lv_pmos w=2u l=8u ng=1 m=1
iref VGREF VSS 120n

* Hold VX in two copies, with VG at the supply (core off) and at the
* mirror's level (core on)
exoff VXOFF 0 VXREF 0 1
Xoff VDD VSS VDD VXOFF exc_startup
egon VGON 0 VGREF 0 1
exon VXON 0 VXREF 0 1
Xon VDD VSS VGON VXON exc_startup

.option method=gear reltol=1e-4
.control
set num_threads=1
echo "operating point with the core off and on"
op
let inject_ua = i(exoff)*1e6
let leak_pa = abs(i(exon))*1e12
let node_off_v = v(xoff.n)
let node_on_v = v(xon.n)
let arm_v = v(xon.p)
echo "N $&node_off_v V with the core off, $&node_on_v V with it on, P $&arm_v V"
echo "inject_ua = $&inject_ua"
echo "leak_pa = $&leak_pa"
.endc
.end

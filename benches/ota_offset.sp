Reference OTA offset and gain at the core's operating point
vsupply VDD 0 {vdd}
vground VSS 0 0

* Set VX with one unit of the core's diode M1 at its share of the core current
ibias VDD VX 150n
XM1 VX VX VSS VSS sg13_hv_nmos w=10u l=4u ng=1 m=1

* Set the wanted VG with one unit of the core's pMOS mirror at its share
XMP VGREF VGREF VDD VDD sg13_lv_pmos w=2u l=8u ng=1 m=1
iref VGREF VSS 120n

* Step VY about VX and load VG with the gates of MP1 to MP4
vdiff VY VX 0
Xota VDD VSS VX VY VG exc_refota
XLOAD VDD VG VDD VDD sg13_lv_pmos w=2u l=8u ng=1 m=41

.option method=gear reltol=1e-4
.control
set num_threads=1

* Sweep VY - VX and find where VG meets the mirror's gate voltage
echo "sweeping VY - VX from -20 mV to 20 mV"
dc vdiff -20m 20m 0.02m
let error = v(vy) - v(vx)
let slope = deriv(v(vg))
meas dc offset find error when v(vg)=v(vgref)
meas dc gain find slope when v(vg)=v(vgref)
let offset_mv = abs(offset)*1000
let gain_db = 20*log10(abs(gain))
let vx_v = v(vx)[0]
let vg_v = v(vgref)[0]
echo "VX $&vx_v V, VG wanted $&vg_v V"
echo "offset_mv = $&offset_mv"
echo "gain_db = $&gain_db"
.endc
.end

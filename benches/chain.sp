exciter mirror chain, IR to each output at codes 16, 0 and 31

* Supply, and IR from an ideal source at its nominal value
vsupply vdd 0 {vdd}
iref vdd ir 116n

* Code 16 on the pins, changed in the control section
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 {vdd}

* Hold both outputs, COM and the buffer's bias at VDD/2
vsource isrc 0 {vdd/2}
vsink isnk 0 {vdd/2}
vcom com 0 {vdd/2}
vbuffer ibuf 0 {vdd/2}

Xbias vdd 0 ir trim0 trim1 trim2 trim3 trim4 vgp vcp vgn vcn ibuf
+ sel0 sel1 sel2 sel3 sel4 sel5 selb0 selb1 selb2 selb3 selb4 selb5 exc_bias
Xsource vdd 0 vgp vcp isrc com
+ sel0 sel1 sel2 sel3 sel4 sel5 selb0 selb1 selb2 selb3 selb4 selb5 exc_source
Xsink vdd 0 vgn vcn isnk com
+ sel0 sel1 sel2 sel3 sel4 sel5 selb0 selb1 selb2 selb3 selb4 selb5 exc_sink

* The corner's supply for the control section
.csparam corner_vdd = {vdd}

.control
set num_threads=1

* Find operating points by Newton, gmin and source stepping only. A zero step
* turns off ngspice's transient fallback, which the mirrors without the
* reference's start-up circuit do not need.
optran 1 1 1 0 1u 0

* Run code 16, then 0 and 31
op
let source_ratio = i(vsource) / 116n
let sink_ratio = -i(vsink) / 116n
let source_input = @n.xsource.xmcin.nsg13_lv_pmos[ids] / 116n
let sink_input = @n.xsink.xmcin.nsg13_lv_nmos[ids] / 116n
echo "gate lines: source input $&source_input of IR, sink input $&sink_input of IR at code 16"
echo "source_ratio_16 = $&source_ratio"
echo "sink_ratio_16 = $&sink_ratio"

alter vtrim4 dc = 0
op
let source_ratio = i(vsource) / 116n
let sink_ratio = -i(vsink) / 116n
echo "source_ratio_0 = $&source_ratio"
echo "sink_ratio_0 = $&sink_ratio"

alter vtrim0 dc = $&corner_vdd
alter vtrim1 dc = $&corner_vdd
alter vtrim2 dc = $&corner_vdd
alter vtrim3 dc = $&corner_vdd
alter vtrim4 dc = $&corner_vdd
op
let source_ratio = i(vsource) / 116n
let sink_ratio = -i(vsink) / 116n
echo "source_ratio_31 = $&source_ratio"
echo "sink_ratio_31 = $&sink_ratio"
.endc
.end

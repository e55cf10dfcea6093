* Operating-point guesses for the analog blocks as Xdut

* The values are the slow corner's state in the positive polarity, and Newton
* converges from them at tt, slow and fast in either polarity. With fewer
* guesses, gmin and source stepping end in NaN at slow, so even the start-up's
* MR chain is given node by node.

* Release the start-up
.nodeset v(xdut.xstart.ms1_n1)={vdd-0.0002} v(xdut.xstart.n)={vdd-0.0005}
.nodeset v(xdut.xstart.mr_n1)={vdd-0.0036} v(xdut.xstart.p)=0.1790
.nodeset v(xdut.xstart.mr_n2)={vdd-0.0074} v(xdut.xstart.mr_n3)={vdd-0.0112}
.nodeset v(xdut.xstart.mr_n4)={vdd-0.0151} v(xdut.xstart.mr_n5)={vdd-0.0191}
.nodeset v(xdut.xstart.mr_n6)={vdd-0.0233} v(xdut.xstart.mr_n7)={vdd-0.0276}
.nodeset v(xdut.xstart.mr_n8)={vdd-0.0321} v(xdut.xstart.mr_n9)={vdd-0.0367}
.nodeset v(xdut.xstart.mr_n10)={vdd-0.0415} v(xdut.xstart.mr_n11)={vdd-0.0465}
.nodeset v(xdut.xstart.mr_n12)={vdd-0.0517} v(xdut.xstart.mr_n13)={vdd-0.0573}
.nodeset v(xdut.xstart.mr_n14)={vdd-0.0631} v(xdut.xstart.mr_n15)={vdd-0.0693}
.nodeset v(xdut.xstart.mr_n16)={vdd-0.0759} v(xdut.xstart.mr_n17)={vdd-0.0831}
.nodeset v(xdut.xstart.mr_n18)={vdd-0.0910} v(xdut.xstart.mr_n19)={vdd-0.0998}
.nodeset v(xdut.xstart.mr_n20)={vdd-0.1098} v(xdut.xstart.mr_n21)={vdd-0.1216}
.nodeset v(xdut.xstart.mr_n22)={vdd-0.1366} v(xdut.xstart.mr_n23)={vdd-0.1587}
.nodeset v(xdut.xstart.mk_n1)=0.0468 v(xdut.xstart.mk_n2)=0.0245 v(xdut.xstart.mk_n3)=0.0133
.nodeset v(xdut.xstart.mk_n4)=0.0057

* Seat the core and its OTA
.nodeset v(xdut.xcore.vh)=0.8160 v(xdut.xcore.vs)=0.0672 v(xdut.xcore.m3_n1)=0.0551
.nodeset v(xdut.xcore.m3_n2)=0.0433 v(xdut.xcore.m3_n3)=0.0320 v(xdut.xcore.m3_n4)=0.0210
.nodeset v(xdut.xcore.m3_n5)=0.0104 v(xdut.xcore.m4_n1)=0.2957 v(xdut.xcore.m4_n2)=0.2329
.nodeset v(xdut.xcore.m4_n3)=0.1882 v(xdut.xcore.m4_n4)=0.1518 v(xdut.xcore.m4_n5)=0.1204
.nodeset v(xdut.xcore.m4_n6)=0.0923 v(xdut.xcore.m4_n7)=0.0667 v(xdut.xcore.m4_n8)=0.0431
.nodeset v(xdut.xcore.m4_n9)=0.0209 v(xdut.xcore.zero)=0.6284
.nodeset v(xdut.xota.mirror)=0.6369 v(xdut.vx)=0.6283
.nodeset v(xdut.vg)=0.6504 v(xdut.vy)=0.6284 v(xdut.ir)=0.7038

* Seat the mirror bias, with both start-up boosts idle
.nodeset v(xdut.xbias.irx)=0.4103 v(xdut.xbias.gpx)=0.4104 v(xdut.xbias.cpd)={vdd-0.1576}
.nodeset v(xdut.xbias.sdet)={vdd-0.0239} v(xdut.xbias.sboost)=0 v(xdut.xbias.kdet)=0.0771
.nodeset v(xdut.xbias.kboost_n)={vdd} v(xdut.xbias.xcgp.1)={vdd} v(xdut.xbias.xccp.1)={vdd}
.nodeset v(xdut.xbias.xcgn.1)=0.2616 v(xdut.xbias.xccn.1)=0.5367
.nodeset v(xdut.xbias.nor3_pullup)={vdd} v(xdut.xbias.nand5_pulldown)=0 v(xdut.vgp)=0.7063
.nodeset v(xdut.vcn)=0.5367 v(xdut.vcp)=0.5925 v(xdut.vgn)=0.2616 v(xdut.ibuf)=0.3018

* Decode code 16
.nodeset v(xdut.selb0)={vdd} v(xdut.sel0)=0 v(xdut.selb1)={vdd} v(xdut.sel1)=0
.nodeset v(xdut.selb2)={vdd} v(xdut.sel2)=0 v(xdut.selb4)=0 v(xdut.sel4)={vdd} v(xdut.selb3)=0
.nodeset v(xdut.sel3)={vdd} v(xdut.selb5)={vdd} v(xdut.sel5)=0

* Seat the mirror outputs and COM
.nodeset v(xdut.isrc)=0.5881 v(com)=0.5699 v(xdut.isnk)=0.5593 v(exc)=0.5801
.nodeset v(xdut.vmid)=0.5700

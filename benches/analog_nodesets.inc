* Operating-point guesses for the analog blocks as Xdut

* The values are the slow corner's state in the positive polarity, and Newton
* converges from them at tt, slow and fast in either polarity. With fewer
* guesses, gmin and source stepping end in NaN at slow, so even the start-up's
* MR chain is given node by node. Nodes that follow the supply are given from
* nodeset_vdd, which the deck sets to the supply of its first operating point.
* The values were taken again when the mirror inputs moved to twice IR.

* Release the start-up
.nodeset v(xdut.xstart.ms1_n1)={nodeset_vdd-0.0002} v(xdut.xstart.n)={nodeset_vdd-0.0005}
.nodeset v(xdut.xstart.mr_n1)={nodeset_vdd-0.0036} v(xdut.xstart.p)=0.1793
.nodeset v(xdut.xstart.mr_n2)={nodeset_vdd-0.0073} v(xdut.xstart.mr_n3)={nodeset_vdd-0.0111}
.nodeset v(xdut.xstart.mr_n4)={nodeset_vdd-0.0150} v(xdut.xstart.mr_n5)={nodeset_vdd-0.0190}
.nodeset v(xdut.xstart.mr_n6)={nodeset_vdd-0.0231} v(xdut.xstart.mr_n7)={nodeset_vdd-0.0274}
.nodeset v(xdut.xstart.mr_n8)={nodeset_vdd-0.0318} v(xdut.xstart.mr_n9)={nodeset_vdd-0.0364}
.nodeset v(xdut.xstart.mr_n10)={nodeset_vdd-0.0412} v(xdut.xstart.mr_n11)={nodeset_vdd-0.0462}
.nodeset v(xdut.xstart.mr_n12)={nodeset_vdd-0.0514} v(xdut.xstart.mr_n13)={nodeset_vdd-0.0569}
.nodeset v(xdut.xstart.mr_n14)={nodeset_vdd-0.0627} v(xdut.xstart.mr_n15)={nodeset_vdd-0.0689}
.nodeset v(xdut.xstart.mr_n16)={nodeset_vdd-0.0755} v(xdut.xstart.mr_n17)={nodeset_vdd-0.0827}
.nodeset v(xdut.xstart.mr_n18)={nodeset_vdd-0.0906} v(xdut.xstart.mr_n19)={nodeset_vdd-0.0993}
.nodeset v(xdut.xstart.mr_n20)={nodeset_vdd-0.1093} v(xdut.xstart.mr_n21)={nodeset_vdd-0.1212}
.nodeset v(xdut.xstart.mr_n22)={nodeset_vdd-0.1362} v(xdut.xstart.mr_n23)={nodeset_vdd-0.1584}
.nodeset v(xdut.xstart.mk_n1)=0.0468 v(xdut.xstart.mk_n2)=0.0245 v(xdut.xstart.mk_n3)=0.0133
.nodeset v(xdut.xstart.mk_n4)=0.0057

* Seat the core and its OTA
.nodeset v(xdut.xcore.vh)=0.8160 v(xdut.xcore.vs)=0.0672 v(xdut.xcore.m3_n1)=0.0551
.nodeset v(xdut.xcore.m3_n2)=0.0433 v(xdut.xcore.m3_n3)=0.0320 v(xdut.xcore.m3_n4)=0.0210
.nodeset v(xdut.xcore.m3_n5)=0.0104 v(xdut.xcore.m4_n1)=0.2957 v(xdut.xcore.m4_n2)=0.2329
.nodeset v(xdut.xcore.m4_n3)=0.1882 v(xdut.xcore.m4_n4)=0.1518 v(xdut.xcore.m4_n5)=0.1204
.nodeset v(xdut.xcore.m4_n6)=0.0923 v(xdut.xcore.m4_n7)=0.0667 v(xdut.xcore.m4_n8)=0.0431
.nodeset v(xdut.xcore.m4_n9)=0.0209 v(xdut.xcore.zero)=0.6284
.nodeset v(xdut.xota.mirror)=0.6369 v(xdut.vx)=0.6284
.nodeset v(xdut.vg)=0.6504 v(xdut.vy)=0.6284 v(xdut.ir)=0.7038

* Seat the mirror bias, with both start-up boosts idle
.nodeset v(xdut.xbias.irx)=0.4103 v(xdut.xbias.gpx1)=0.4104 v(xdut.xbias.gpx2)=0.4104 v(xdut.xbias.cpd)={nodeset_vdd-0.1518}
.nodeset v(xdut.xbias.sdet)={nodeset_vdd-0.0239} v(xdut.xbias.sboost)=0 v(xdut.xbias.kdet)=0.0766
.nodeset v(xdut.xbias.kboost_n)={nodeset_vdd} v(xdut.xbias.xcgp.1)={nodeset_vdd} v(xdut.xbias.xccp.1)={nodeset_vdd}
.nodeset v(xdut.xbias.xcgn.1)=0.2616 v(xdut.xbias.xccn.1)=0.5368
.nodeset v(xdut.xbias.nor3_pullup)={nodeset_vdd} v(xdut.xbias.nand5_pulldown)=0 v(xdut.vgp)=0.7063
.nodeset v(xdut.vcn)=0.5368 v(xdut.vcp)=0.5972 v(xdut.vgn)=0.2616 v(xdut.ibuf)=0.3018

* Decode code 16
.nodeset v(xdut.selb0)={nodeset_vdd} v(xdut.sel0)=0 v(xdut.selb1)={nodeset_vdd} v(xdut.sel1)=0
.nodeset v(xdut.selb2)={nodeset_vdd} v(xdut.sel2)=0 v(xdut.selb4)=0 v(xdut.sel4)={nodeset_vdd} v(xdut.selb3)=0
.nodeset v(xdut.sel3)={nodeset_vdd} v(xdut.selb5)={nodeset_vdd} v(xdut.sel5)=0

* Seat the mirror outputs and COM
.nodeset v(xdut.isrc)=0.5881 v(com)=0.5699 v(xdut.isnk)=0.5593 v(exc)=0.5801
.nodeset v(xdut.vmid)=0.5700

# Reference OTA layout

set here [file dirname [file normalize [info script]]]
source [file join $here small_cells.tcl]
open_cell exc_refota

# Place the rows
set x0 20.0
set yn 7.07
set yp 19.16
set hvunit {10 4}
set punit {2 8}
puts "placing the input pair and the mirror"
device DUMMY_N1 sg13_hv_nmos {*}$hvunit [expr {$x0 - 7.37}] $yn
device MA sg13_hv_nmos {*}$hvunit [expr {$x0 - 2.19}] $yn
device MB sg13_hv_nmos {*}$hvunit [expr {$x0 + 2.19}] $yn
device DUMMY_N2 sg13_hv_nmos {*}$hvunit [expr {$x0 + 7.37}] $yn
device DUMMY_P1 sg13_lv_pmos {*}$punit [expr {$x0 - 13.37}] $yp
device MLA sg13_lv_pmos {*}$punit [expr {$x0 - 4.19}] $yp
device MLB sg13_lv_pmos {*}$punit [expr {$x0 + 4.19}] $yp
device DUMMY_P2 sg13_lv_pmos {*}$punit [expr {$x0 + 13.37}] $yp

# Draw the rings and rails. The hv ring sits 1 um from the devices so that
# its thick oxide merges with theirs, since a lone band around the ring is
# narrower than TGO.f allows.
puts "drawing the substrate and n-well rings"
set nring [list [expr {$x0 - 10.71}] [expr {$yn - 6.37}] [expr {$x0 + 10.71}] [expr {$yn + 6.37}]]
set pring [list [expr {$x0 - 19.22}] [expr {$yp - 2.57}] [expr {$x0 + 19.22}] [expr {$yp + 2.57}]]
ring hvsubconn_guard_draw {*}$nring
ring nwell_draw {*}$pring
lassign $nring nleft nbottom nright ntop
lassign $pring pleft pbottom pright ptop
rail metal1 [expr {$x0 - 6}] [expr {$nbottom - 0.3}] [expr {$x0 + 6}] [expr {$nbottom + 0.3}]
rail metal1 [expr {$x0 - 6}] [expr {$pbottom - 0.3}] [expr {$x0 + 6}] [expr {$pbottom + 0.3}]

# Tie the dummies
puts "tying the dummies"
foreach {name row ring_x} [list DUMMY_N1 $yn $nleft DUMMY_N2 $yn $nright \
    DUMMY_P1 $yp $pleft DUMMY_P2 $yp $pright] {
  set left [column $name left]
  set right [column $name right]
  set pad [gate_pad $name top]
  lassign $dev($name) x y w l
  rect metal2 [expr {$left - 0.1}] [expr {$y + $w / 2.0 - 0.3}] [expr {$right + 0.1}] [expr {$pad + 0.145}]
  set outer [expr {$ring_x < $x0 ? $left : $right}]
  wire metal1 $outer $row $ring_x $row 0.5
}

# Join the sources to the rails
puts "wiring the supplies"
via via2 metal2 metal3 $x0 $yn
wire metal3 $x0 $yn $x0 $nbottom
via via1 metal1 metal2 $x0 $nbottom
via via2 metal2 metal3 $x0 $nbottom
via via2 metal2 metal3 $x0 $yp
wire metal3 $x0 $yp $x0 $pbottom
via via1 metal1 metal2 $x0 $pbottom
via via2 metal2 metal3 $x0 $pbottom

# Wire VG and MIRROR on Metal3
puts "wiring VG and MIRROR"
set ma_drain [column MA left]
set mb_drain [column MB right]
set mla_drain [column MLA left]
set mlb_drain [column MLB right]
set mirror_gates [gate_pad MLA top]
via via2 metal2 metal3 $ma_drain [expr {$yn + 3}]
wire metal3 $ma_drain [expr {$yn + 3}] $ma_drain $yp
wire metal3 $ma_drain $yp $mla_drain $yp
via via2 metal2 metal3 $mla_drain $yp
via via2 metal2 metal3 $mb_drain [expr {$yn + 3}]
wire metal3 $mb_drain [expr {$yn + 3}] $mb_drain $mirror_gates
wire metal3 $mb_drain $yp $mlb_drain $yp
via via2 metal2 metal3 $mlb_drain $yp
set mla_x [lindex $dev(MLA) 0]
set mlb_x [lindex $dev(MLB) 0]
via via2 metal2 metal3 $mla_x $mirror_gates
via via2 metal2 metal3 $mlb_x $mirror_gates
wire metal3 $mla_x $mirror_gates $mb_drain $mirror_gates

# Label ports and the inner net
puts "labelling the ports"
net_label VDD metal1 [expr {$x0 + 3}] [expr {$pbottom - 0.2}] 1
net_label VSS metal1 [expr {$x0 + 3}] [expr {$nbottom - 0.2}] 2
net_label VX metal2 [lindex $dev(MA) 0] [gate_pad MA bottom] 3
net_label VY metal2 [lindex $dev(MB) 0] [gate_pad MB bottom] 4
net_label VG metal3 $ma_drain [expr {$yn + 8}] 5
net_label MIRROR metal3 $mb_drain [expr {$yn + 8}]

finish_cell exc_refota

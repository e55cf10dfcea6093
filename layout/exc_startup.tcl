# Reference start-up layout

set here [file dirname [file normalize [info script]]]
source [file join $here small_cells.tcl]
open_cell exc_startup

# Set the grid of the long rows
set pitch 10.38
set c0 3.0
for {set k 0} {$k <= 3} {incr k} {
  set contact_x($k) [expr {$c0 + $k * $pitch}]
}
set gate_x0 [expr {$c0 + $pitch / 2.0}]
set xn [expr {$c0 - 1.3}]
set xp [expr {$c0 - 0.6}]
set turn_left [expr {$c0 - 0.7}]
set turn_right [expr {$contact_x(3) + 0.7}]
set arm_rows {4.2 2.2}
set yb 11.1
set rows {25.8 24.2 22.6 21.0 19.4 17.8 16.2 14.6}
set ynbus [expr {$yb - 2.22}]
lassign $arm_rows arm_upper arm_lower

# Place the arming sink and diode in two rows that share diffusion
puts "placing the arming sink and diode"
foreach name {MK_1 MK_2 MK_3} slot {0 1 2} {
  device $name sg13_lv_nmos 1 10 [expr {$gate_x0 + $slot * $pitch}] $arm_upper top 0
}
foreach name {MK_4 MK_5 MD} slot {2 1 0} {
  device $name sg13_lv_nmos 1 10 [expr {$gate_x0 + $slot * $pitch}] $arm_lower top 0
}

# Place the folded arming chain
puts "placing the arming chain"
set index 1
set direction 1
foreach y $rows {
  for {set i 0} {$i < 3} {incr i} {
    set slot [expr {$direction > 0 ? $i : 2 - $i}]
    device MR_$index sg13_hv_pmos 0.3 10 [expr {$gate_x0 + $slot * $pitch}] $y top 0
    incr index
  }
  set direction [expr {-$direction}]
}

# Place the copy, pull-down and injector
puts "placing the copy, the gate pull-down and the injector"
device MI sg13_hv_pmos 4 1 4.5 $yb
device MG sg13_lv_pmos 1 2 9.5 $yb
device MS1_2 sg13_lv_pmos 1 8 16.2 $yb top 0
device MS1_1 sg13_lv_pmos 1 8 24.58 $yb top 0

# Draw the rings and rails
puts "drawing the substrate and n-well rings"
set sub_ring [list [expr {$c0 - 2.0}] [expr {$arm_lower - 1.8}] [expr {$contact_x(3) + 1.6}] [expr {$arm_upper + 1.9}]]
set well_ring [list [expr {$c0 - 2.0}] 7.65 [expr {$contact_x(3) + 1.6}] [expr {[lindex $rows 0] + 1.8}]]
ring subconn_guard_draw {*}$sub_ring
ring nwell_draw {*}$well_ring
lassign $sub_ring sub_left sub_bottom sub_right sub_top
lassign $well_ring well_left well_bottom well_right well_top
rail metal1 $c0 [expr {$sub_bottom - 0.3}] $contact_x(3) [expr {$sub_bottom + 0.3}]
rail metal1 $c0 [expr {$well_top - 0.3}] $contact_x(3) [expr {$well_top + 0.3}]

# Extend inner contacts for M1.d
puts "wiring the arming chain"
foreach y $rows {
  for {set k 1} {$k <= 2} {incr k} {
    rect metal1 [expr {$contact_x($k) - 0.13}] [expr {$y - 0.35}] [expr {$contact_x($k) + 0.13}] [expr {$y + 0.08}]
  }
}

# Join the row ends outside the rows. The stubs stop at the contact centre
# and keep to its height so that they stay clear of the first gate pad.
proc stub {x1 x2 y} {
  rect metal1 [expr {min($x1, $x2)}] [expr {$y - 0.08}] [expr {max($x1, $x2)}] [expr {$y + 0.08}]
}
proc turn {x contact upper lower} {
  stub $x $contact $upper
  stub $x $contact $lower
  wire metal1 $x $lower $x $upper
}
for {set row 0} {$row < 7} {incr row} {
  set upper [lindex $rows $row]
  set lower [lindex $rows [expr {$row + 1}]]
  if {$row % 2 == 0} {
    turn $turn_right $contact_x(3) $upper $lower
  } else {
    turn $turn_left $contact_x(0) $upper $lower
  }
}
stub $contact_x(0) $well_left [lindex $rows 0]

# Join each row's gates to P on the left. Metal2 between two close via pads
# is as wide as the pads, which leaves no notch (M2.b).
proc gate_bar {y} {
  global xp contact_x
  set pad [expr {$y + 0.37}]
  rect metal2 [expr {$xp - 0.15}] [expr {$pad - 0.145}] [expr {$contact_x(3) - 0.3}] [expr {$pad + 0.145}]
}
foreach y $rows {
  gate_bar $y
}
set last [lindex $rows end]
stub $contact_x(0) $xp $last
via via1 metal1 metal2 $xp $last
wire metal2 $xp [expr {$last - 0.6}] $xp [expr {[lindex $rows 0] + 0.37}]
wire metal2 $xp [expr {$last - 0.6}] $xp [expr {$last + 0.37}] 0.4
stack 2 4 $xp [expr {$last - 0.6}]

# Wire the arming rows: MK_3 turns to MK_4 on the right, P comes down on
# Metal4 at the left, VSS goes down to the rail and N leaves on the left
puts "wiring the arming sink"
foreach y $arm_rows {
  rect metal2 [expr {$xp - 0.15}] [expr {$y + 0.575}] [expr {$contact_x(3) - 0.3}] [expr {$y + 0.865}]
}
turn $turn_right $contact_x(3) $arm_upper $arm_lower
wire metal1 $contact_x(0) $arm_lower $xp $arm_lower
via via1 metal1 metal2 $xp $arm_lower
wire metal2 $xp $arm_lower $xp [expr {$arm_upper + 1.3}]
stack 2 4 $xp [expr {$arm_upper + 1.3}]
wire metal4 $xp [expr {$arm_upper + 1.3}] $xp [expr {$last - 0.6}]
rect metal1 [expr {$contact_x(1) - 0.13}] $sub_bottom [expr {$contact_x(1) + 0.13}] $arm_lower
wire metal1 $xn $arm_upper $contact_x(0) $arm_upper
stack 1 3 $xn $arm_upper
wire metal3 $xn $arm_upper $xn $ynbus

# Wire N on Metal3
puts "wiring N, VG and the supplies"
set copy_n [column MS1_2 left]
set copy_vdd [column MS1_1 right]
rect metal1 [expr {$copy_n - 0.13}] $ynbus [expr {$copy_n + 0.13}] $yb
stack 1 3 $copy_n $ynbus
via via2 metal2 metal3 [lindex $dev(MI) 0] $ynbus
wire metal2 [lindex $dev(MG) 0] [gate_pad MG bottom] [lindex $dev(MG) 0] $ynbus
via via2 metal2 metal3 [lindex $dev(MG) 0] $ynbus
wire metal3 $xn $ynbus $copy_n $ynbus

# Wire VG
set pull_vg [column MG right]
set copy_gates [gate_pad MS1_2 top]
rect metal2 [expr {[lindex $dev(MS1_2) 0] - 3.89}] [expr {$copy_gates - 0.145}] \
    [expr {[lindex $dev(MS1_1) 0] + 3.89}] [expr {$copy_gates + 0.145}]
via via2 metal2 metal3 $pull_vg $yb
wire metal3 $pull_vg $yb $pull_vg $copy_gates
wire metal3 $pull_vg $copy_gates [lindex $dev(MS1_2) 0] $copy_gates
via via2 metal2 metal3 [lindex $dev(MS1_2) 0] $copy_gates

# Wire the supplies
rect metal1 [expr {$copy_vdd - 0.13}] $well_bottom [expr {$copy_vdd + 0.13}] $yb
wire metal1 $well_left $yb [column MI left] $yb
set pull_vss [column MG left]
stack 2 4 $pull_vss $yb
wire metal4 $pull_vss $yb $pull_vss [expr {$arm_upper + 1.4}]
stack 1 4 $pull_vss [expr {$arm_upper + 1.4}]
wire metal1 $pull_vss [expr {$arm_upper + 1.4}] $pull_vss $sub_top

# Label ports and inner nets
puts "labelling the ports"
net_label VDD metal1 [expr {$c0 + 3}] [expr {$well_top + 0.2}] 1
net_label VSS metal1 [expr {$c0 + 3}] [expr {$sub_bottom - 0.2}] 2
net_label VG metal3 [expr {$pull_vg + 2}] $copy_gates 3
net_label VX metal2 [column MI right] $yb 4
net_label N metal3 [expr {$xn + 4}] $ynbus
net_label P metal4 $xp [expr {$yb + 1}]

finish_cell exc_startup

# Reference start-up layout

set cell exc_startup
file mkdir build/layout
cd build/layout
file delete -force $cell.mag
load $cell
units microns
snap internal

# Keep geometry for the checks
array set shapes {}
set nplus {}
set ties {}
set wide {}

# Paint and keep a rectangle
proc rect {layer x1 y1 x2 y2} {
  global shapes
  box values $x1 $y1 $x2 $y2
  paint $layer
  lappend shapes($layer) [list $x1 $y1 $x2 $y2]
}

# Draw a straight wire
proc wire {layer x1 y1 x2 y2 {width 0.3}} {
  set half [expr {$width / 2.0}]
  set left [expr {min($x1, $x2) - $half}]
  set right [expr {max($x1, $x2) + $half}]
  set bottom [expr {min($y1, $y2) - $half}]
  set top [expr {max($y1, $y2) + $half}]
  rect $layer $left $bottom $right $top
}

# Drop a via. Its pads are 0.4 um square, since 0.3 um pads miss the
# Metal2 area rule (M2.d).
proc via {cut lower upper x y} {
  rect $lower [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
  rect $upper [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
  box values [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
  paint $cut
}

# Stack vias at a point
proc stack {from to x y} {
  set metals {metal1 metal2 metal3 metal4}
  for {set level $from} {$level < $to} {incr level} {
    via via$level [lindex $metals [expr {$level - 1}]] [lindex $metals $level] $x $y
  }
}

# Place a transistor by its channel centre. With the gate contact on top
# alone the generator puts the channel 0.095 um below the cell's origin, so
# the outline that Magic reports is checked against the expected one.
proc device {name type w l x y {contacts both} {vias 1}} {
  global shapes nplus dev
  set top [expr {$contacts ne "bottom"}]
  set bottom [expr {$contacts ne "top"}]
  set shift [expr {$top && !$bottom ? -0.095 : 0.0}]
  set gate [expr {$l / 2.0}]
  set half_x [expr {$gate + 0.34}]
  set poly [expr {$w / 2.0 + ($top && $bottom ? 0.37 : 0.275)}]
  set low [expr {-$poly}]
  set high $poly
  if {[string match *pmos $type]} {
    set well [expr {[string match *hv* $type] ? 0.62 : 0.31}]
    set half_x [expr {$half_x + $well}]
    set low [expr {min($low, $shift - $w / 2.0 - $well)}]
    set high [expr {max($high, $shift + $w / 2.0 + $well)}]
  }
  set origin [expr {$y - $shift}]
  set x1 [expr {$x - $half_x}]
  set y1 [expr {$origin + $low}]
  box values $x1 $y1 $x1 $y1
  set via [expr {$vias ? 100 : 0}]
  magic::gencell sg13g2::$type $name w $w l $l topc $top botc $bottom viasrc $via viadrn $via
  set placed [box values]
  set expected [list $x1 $y1 [expr {$x + $half_x}] [expr {$origin + $high}]]
  foreach got $placed want $expected {
    if {abs($got - $want) > 0.006} {
      error "$name landed at $placed, expected $expected"
    }
  }
  set dev($name) [list $x $y $w $l]
  set contact [expr {max($w / 2.0 - 0.07, 0.08)}]
  foreach side {-1 1} {
    set column [expr {$x + $side * ($gate + 0.19)}]
    lappend shapes(metal1) [list [expr {$column - 0.15}] [expr {$y - $contact}] \
        [expr {$column + 0.15}] [expr {$y + $contact}]]
    if {$vias} {
      lappend shapes(metal2) [list [expr {$column - 0.1}] [expr {$y - $w / 2.0 + 0.03}] \
          [expr {$column + 0.1}] [expr {$y + $w / 2.0 - 0.03}]]
    }
  }
  foreach side {-1 1} present [list $bottom $top] {
    if {!$present} continue
    set pad [expr {$y + $side * ($w / 2.0 + 0.22)}]
    lappend shapes(metal1) [list [expr {$x - $gate + 0.01}] [expr {$pad - 0.105}] \
        [expr {$x + $gate - 0.01}] [expr {$pad + 0.105}]]
    lappend shapes(metal2) [list [expr {$x - $gate + 0.11}] [expr {$pad - 0.145}] \
        [expr {$x + $gate - 0.11}] [expr {$pad + 0.145}]]
  }
  if {[string match *nmos $type]} {
    lappend nplus [list [expr {$x - $gate - 0.34}] [expr {$y - $w / 2.0}] \
        [expr {$x + $gate + 0.34}] [expr {$y + $w / 2.0}]]
  }
}

# Find a device's terminals
proc column {name side} {
  global dev
  lassign $dev($name) x y w l
  return [expr {$x + ($side eq "left" ? -1 : 1) * ($l / 2.0 + 0.19)}]
}
proc gate_pad {name side} {
  global dev
  lassign $dev($name) x y w l
  return [expr {$y + ($side eq "top" ? 1 : -1) * ($w / 2.0 + 0.22)}]
}

# Draw a tie ring
proc ring {kind x1 y1 x2 y2} {
  global shapes ties
  box values $x1 $y1 $x2 $y2
  sg13g2::$kind
  foreach side [list [list $x1 $y1 $x2 $y1] [list $x1 $y2 $x2 $y2] \
      [list $x1 $y1 $x1 $y2] [list $x2 $y1 $x2 $y2]] {
    lassign $side a b c d
    lappend shapes(metal1) [list [expr {$a - 0.08}] [expr {$b - 0.08}] [expr {$c + 0.08}] [expr {$d + 0.08}]]
    if {$kind ne "nwell_draw"} {
      lappend ties [list [expr {$a - 0.15}] [expr {$b - 0.15}] [expr {$c + 0.15}] [expr {$d + 0.15}]]
    }
  }
}

# Paint a wide rail
proc rail {layer x1 y1 x2 y2} {
  global wide
  rect $layer $x1 $y1 $x2 $y2
  lappend wide [list $layer $x1 $y1 $x2 $y2]
}

# Label a net or port
proc net_label {name layer x y {index ""}} {
  rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
  box values $x $y $x $y
  label $name c $layer
  if {$index ne ""} {
    port make $index
  }
}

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

# Report N+ to tie distance (LU.b)
proc tie_distance {x y} {
  global ties
  set best 1e9
  foreach tie $ties {
    lassign $tie x1 y1 x2 y2
    set dx [expr {max($x1 - $x, 0, $x - $x2)}]
    set dy [expr {max($y1 - $y, 0, $y - $y2)}]
    set best [expr {min($best, hypot($dx, $dy))}]
  }
  return $best
}
set worst 0
foreach area $nplus {
  lassign $area x1 y1 x2 y2
  for {set x $x1} {$x <= $x2 + 1e-9} {set x [expr {$x + 0.1}]} {
    foreach y [list $y1 [expr {($y1 + $y2) / 2.0}] $y2] {
      set worst [expr {max($worst, [tie_distance $x $y])}]
    }
  }
}
puts [format "LU.b: largest distance from N+ to a substrate tie %.2f um (limit 20 um)" $worst]

# Report spaces beside wide lines
array set wide_rule {
  metal1 {Metal1 {M1.e 0.3 1 0.22} {M1.f 10 10 0.6}}
  metal2 {Metal2 {M2.e 0.39 1 0.24} {M2.f 10 10 0.6}}
  metal3 {Metal3 {M3.e 0.39 1 0.24} {M3.f 10 10 0.6}}
  metal4 {Metal4 {M4.e 0.39 1 0.24} {M4.f 10 10 0.6}}
  metal5 {Metal5 {M5.e 0.39 1 0.24} {M5.f 10 10 0.6}}
  metal7 {TopMetal2 {TM2.bR 5 50 5}}
}
foreach line $wide {
  lassign $line layer x1 y1 x2 y2
  set width [expr {min($x2 - $x1, $y2 - $y1)}]
  set length [expr {max($x2 - $x1, $y2 - $y1)}]
  set rule "none"
  set need 0
  foreach candidate [lrange $wide_rule($layer) 1 end] {
    lassign $candidate name over run space
    if {$width > $over && $length > $run} {
      set rule $name
      set need $space
    }
  }
  set nearest 1e9
  foreach other $shapes($layer) {
    lassign $other a b c d
    set dx [expr {max($a - $x2, $x1 - $c)}]
    set dy [expr {max($b - $y2, $y1 - $d)}]
    if {$dx <= 0 && $dy <= 0} continue
    set nearest [expr {min($nearest, hypot(max($dx, 0), max($dy, 0)))}]
  }
  set verdict [expr {$nearest < $need ? "too close" : "clear"}]
  puts [format "wide %s %.2f x %.2f um at (%.2f, %.2f): smallest space %.2f um, %s asks %.2f um, %s" \
      [lindex $wide_rule($layer) 0] [expr {$x2 - $x1}] [expr {$y2 - $y1}] $x1 $y1 $nearest $rule $need $verdict]
}
foreach layer [lsort [array names wide_rule]] {
  if {[lsearch -index 0 $wide $layer] < 0} {
    puts "wide [lindex $wide_rule($layer) 0]: none drawn"
  }
}

# Save the cell and devices
select top cell
puts "exc_startup: [box width] x [box height] um"
cellname delete (UNNAMED)
save $cell
writeall force
quit -noprompt

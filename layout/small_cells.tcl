# Drawing procedures shared by the small reference cells

# Open an empty cell in build/layout
proc open_cell {name} {
  file mkdir build/layout
  cd build/layout
  file delete -force $name.mag
  load $name
  units microns
  snap internal
}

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

# Distance from a point to the nearest substrate tie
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

# Report the checks that the scripts make from their own shapes, then save
proc finish_cell {cell} {
  global shapes nplus ties wide
  # Report N+ to tie distance (LU.b)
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
  puts "$cell: [box width] x [box height] um"
  cellname delete (UNNAMED)
  save $cell
  writeall force
  quit -noprompt
}

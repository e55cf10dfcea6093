# Schematic writing for the cell generators

# Collect one schematic in memory
proc start {banner {width 6}} {
  global text count column row columns
  set columns $width
  set text ""
  set count 0
  set column 0
  set row 0
  emit "v {xschem version=3.4.8RC file_version=1.3}"
  emit "G {}"
  emit "K {}"
  emit "V {}"
  emit "S {}"
  emit "E {}"
  emit "T {$banner} 0 -120 0 0 0.3 0.3 {}"
}

proc emit {line} {
  global text
  append text $line "\n"
}

proc port {kind name} {
  global count
  set y [expr {$count * 40}]
  incr count
  emit "C {$kind.sym} 0 $y 0 0 {name=p$count lab=$name}"
}

proc label {x y net side} {
  global count
  incr count
  emit "C {lab_pin.sym} $x $y 0 $side {name=l$count lab=$net}"
}

# Start a new row of devices
proc newrow {} {
  global column row
  if {$column > 0} {
    set column 0
    incr row
  }
}

# Return the origin of the next device on the grid
proc slot {} {
  global column row columns
  set x [expr {300 + $column * 420}]
  set y [expr {100 + $row * 240}]
  incr column
  if {$column >= $columns} {
    set column 0
    incr row
  }
  return [list $x $y]
}

proc note {x y words} {
  if {$words ne ""} {
    emit "T {$words} [expr {$x + 40}] [expr {$y - 80}] 0 0 0.2 0.2 {}"
  }
}

# Place a MOS with a label on each pin
proc mos {type name w l drain gate source bulk {words ""}} {
  lassign [slot] x y
  emit "C {sg13g2_pr/sg13_${type}.sym} $x $y 0 0 {name=$name l=$l w=$w ng=1 m=1 model=sg13_$type spiceprefix=X}"
  if {[string match *pmos $type]} {
    label [expr {$x + 20}] [expr {$y + 30}] $drain 1
    label [expr {$x + 20}] [expr {$y - 30}] $source 1
  } else {
    label [expr {$x + 20}] [expr {$y - 30}] $drain 1
    label [expr {$x + 20}] [expr {$y + 30}] $source 1
  }
  label [expr {$x - 20}] $y $gate 0
  label [expr {$x + 20}] $y $bulk 1
  note $x $y $words
}

proc cmim {name w l top bottom words} {
  lassign [slot] x y
  emit "C {sg13g2_pr/cap_cmim.sym} $x $y 0 0 {name=$name model=cap_cmim w=$w l=$l m=1 spiceprefix=X}"
  label $x [expr {$y - 30}] $top 0
  label $x [expr {$y + 30}] $bottom 0
  note $x $y $words
}

proc wireload {name value net words} {
  lassign [slot] x y
  emit "C {capa.sym} $x $y 0 0 {name=$name m=1 value=$value}"
  label $x [expr {$y - 30}] $net 0
  label $x [expr {$y + 30}] VSS 0
  note $x $y $words
}

proc finish {file} {
  global text
  set handle [open $file w]
  puts -nonewline $handle $text
  close $handle
  puts "wrote $file"
}

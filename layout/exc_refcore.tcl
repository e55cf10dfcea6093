# Reference core layout

set root [pwd]
set cell exc_refcore
set out [file join $root build layout]

# Unit counts and the output copy's arrangement
set mp1_units 10
set mp2_units 10
set mp4_units 20
set mp3_branches 1
set mp3_series 1
set pmos_rows 5
set m1_units 8
set m2_units 128
set hv_rows 8
set m3_segments 6
set m4_segments 10
set end_dummies 1

# Device sizes, as in the schematic
set punit {w 2 l 8}
set hvunit {w 10 l 4}
set segment {w 0.5 l 1}
set zunit {w 1 l 10}

# Wiring rules used by the script
set strap 0.3
set track_pitch 0.75
set via 0.3
set spine_order {VSS VDD VG VX VY IR VS VH ZERO}
set ports {VDD VSS VG VX VY IR}
set probes {VS VH ZERO}
set wide_spines {VSS VDD}

proc fmt {value} { format %.3f $value }

proc setbox {x1 y1 x2 y2} {
  box values [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um
}

# Record a shape, painted later so that vias go on top of every metal
proc rect {layer x1 y1 x2 y2 {net ""}} {
  global shapes
  lappend shapes [list $layer $x1 $y1 $x2 $y2 $net]
}

proc cut {layer x y net {size 0.3}} {
  global cuts
  set half [expr {$size / 2.0}]
  lappend cuts [list $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] $net]
}

proc hline {layer x1 x2 y width net} {
  set half [expr {$width / 2.0}]
  rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}] $net
}

proc vline {layer x y1 y2 width net} {
  set half [expr {$width / 2.0}]
  rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}] $net
}

# Name the contact and implant layers of a tap
proc tap_layers {kind} {
  switch $kind {
    p   {return {psc psd}}
    hvp {return {hvpsc hvpsd}}
    n   {return {nsc nsd}}
  }
  error "no tap of kind $kind"
}

# Paint a tap contact with its implant, as the kit's tap procedures do
proc tap {kind x1 y1 x2 y2 net} {
  global taps
  lassign [tap_layers $kind] contact diffusion
  setbox $x1 $y1 $x2 $y2
  paint $contact
  setbox [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
  paint $diffusion
  setbox [expr {$x1 - 0.05}] $y1 [expr {$x2 + 0.05}] $y2
  paint m1
  if {$kind ne "n"} {
    lappend taps [list $x1 $y1 $x2 $y2]
  }
  rect metal1 $x1 $y1 $x2 $y2 $net
}

proc ring {kind x1 y1 x2 y2 net} {
  global taps
  lassign [tap_layers $kind] contact diffusion
  setbox $x1 $y1 $x2 $y2
  tech unlock *
  sg13g2::guard_ring_draw $contact $diffusion
  tech revert
  foreach side [list \
      [list $x1 $y1 $x1 $y2] [list $x2 $y1 $x2 $y2] \
      [list $x1 $y1 $x2 $y1] [list $x1 $y2 $x2 $y2]] {
    lassign $side a b c d
    if {$kind ne "n"} {
      lappend taps [list [expr {$a - 0.08}] [expr {$b - 0.08}] [expr {$c + 0.08}] [expr {$d + 0.08}]]
    }
    rect metal1 [expr {$a - 0.08}] [expr {$b - 0.08}] [expr {$c + 0.08}] [expr {$d + 0.08}] $net
  }
}

# Assign nets to tracks by the left-edge rule
proc pack {intervals gap} {
  set ends {}
  set result {}
  foreach item [lsort -real -index 1 $intervals] {
    lassign $item net left right
    set chosen -1
    for {set t 0} {$t < [llength $ends]} {incr t} {
      if {[lindex $ends $t] + $gap <= $left} {
        set chosen $t
        break
      }
    }
    if {$chosen < 0} {
      set chosen [llength $ends]
      lappend ends $right
    } else {
      lset ends $chosen $right
    }
    dict set result $net $chosen
  }
  return [list [llength $ends] $result]
}

# Place a block of rows, wire each row to the channel above it, ring it
#
# rows run from bottom to top, each a list of {instance D G S}. Nets on the
# spine run left to the spine; nets that several rows share and no spine
# carries get a trunk right of the ring.
proc block {name type size gap kind ringnet well x0 y0 rows} {
  global spine_x strap track_pitch via nplus taps
  set l [dict get $size l]
  set w [dict get $size w]
  set reach [expr {$l / 2.0 + 0.19}]
  set gate_y [expr {$w / 2.0 + 0.22}]
  set nmos [string match *nmos $type]

  # Measure the device once
  setbox 0 0 0 0
  magic::gencell sg13g2::$type ${name}_size {*}$size
  select cell ${name}_size
  lassign [select bbox] bx1 by1 bx2 by2
  delete
  set dw [expr {$bx2 - $bx1}]
  set dh [expr {$by2 - $by1}]
  set pitch [expr {$dw + $gap}]
  set columns 0
  foreach row $rows {set columns [expr {max($columns, [llength $row])}]}
  set xr [expr {$x0 + 2.0 + $columns * $pitch - $gap}]

  # Find nets that need a trunk
  set seen {}
  foreach row $rows {
    set here {}
    foreach device $row {
      foreach net [lrange $device 1 3] {dict set here $net 1}
    }
    foreach net [dict keys $here] {dict incr seen $net}
  }
  set trunks {}
  foreach net [dict keys $seen] {
    if {![info exists spine_x($net)] && [dict get $seen $net] > 1} {
      dict set trunks $net [expr {$xr + 1.5 + [dict size $trunks] * 1.0}]
    }
  }

  set y [expr {$y0 + 1.0}]
  set trunk_y {}
  foreach row $rows {
    # Place the row
    set terminals {}
    set column 0
    foreach device $row {
      lassign $device instance drain gate source
      set x [expr {$x0 + 1.0 + $column * $pitch}]
      setbox $x $y $x $y
      magic::gencell sg13g2::$type $instance {*}$size
      set cx [expr {$x + $dw / 2.0}]
      set cy [expr {$y + $dh / 2.0}]
      lappend terminals [list $drain [expr {$cx - $reach}] $cy -1]
      lappend terminals [list $gate $cx [expr {$cy + $gate_y}] 0]
      lappend terminals [list $source [expr {$cx + $reach}] $cy 1]
      if {$nmos} {
        lappend nplus [list [expr {$cx - $reach - 0.15}] [expr {$cy - $w / 2.0}] \
            [expr {$cx + $reach + 0.15}] [expr {$cy + $w / 2.0}] $instance]
      }
      incr column
    }

    # Gather the nets of the channel
    set span {}
    foreach terminal $terminals {
      lassign $terminal net x
      if {[dict exists $span $net]} {
        lassign [dict get $span $net] low high
        dict set span $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
      } else {
        dict set span $net [list $x $x]
      }
    }
    if {![dict exists $span $ringnet]} {
      dict set span $ringnet [list $x0 $x0]
    }
    set intervals {}
    dict for {net range} $span {
      lassign $range low high
      set low [expr {$low - $strap / 2}]
      set high [expr {$high + $strap / 2}]
      if {[info exists spine_x($net)]} {
        set low [expr {$spine_x($net) - $strap / 2}]
      }
      if {[dict exists $trunks $net]} {
        set high [expr {[dict get $trunks $net] + $strap / 2}]
      }
      lappend intervals [list $net $low $high]
    }
    lassign [pack $intervals 0.6] count assignment

    # Draw the tracks, straps and vias
    set c0 [expr {$y + $dh + 0.6}]
    set track_y {}
    foreach item $intervals {
      lassign $item net low high
      set ty [expr {$c0 + 0.35 + [dict get $assignment $net] * $track_pitch}]
      dict set track_y $net $ty
      hline metal2 $low $high $ty $strap $net
      if {[info exists spine_x($net)]} {
        cut via2 $spine_x($net) $ty $net
        spine_point $net $ty
      }
      if {[dict exists $trunks $net]} {
        cut via2 [dict get $trunks $net] $ty $net
        dict lappend trunk_y $net $ty
      }
    }
    foreach terminal $terminals {
      lassign $terminal net x ty0 side
      set ty [dict get $track_y $net]
      if {$side != 0 && $w < 1.0} {
        rect metal2 [expr {min($x - 0.15 * $side, $x + 0.35 * $side)}] [expr {$ty0 - 0.17}] \
            [expr {max($x - 0.15 * $side, $x + 0.35 * $side)}] [expr {$ty0 + 0.17}] $net
      }
      vline metal3 $x [expr {$ty0 - $via / 2}] [expr {$ty + $via / 2}] $strap $net
      cut via2 $x $ty0 $net
      cut via2 $x $ty $net
    }

    # Tie the ring to its track outside the ring
    set ty [dict get $track_y $ringnet]
    set pad [expr {$x0 - 1.0}]
    hline metal1 [expr {$pad - 0.2}] $x0 $ty 0.3 $ringnet
    cut via1 $pad $ty $ringnet

    # Tap the channel
    tap $kind $x0 [expr {$c0 + 0.1}] $xr [expr {$c0 + 0.26}] $ringnet
    set y [expr {$c0 + 0.35 + ($count - 1) * $track_pitch + 0.15 + 0.6}]
  }

  # Ring, trunks and well
  set yt [expr {$y + 0.2}]
  ring $kind $x0 $y0 $xr $yt $ringnet
  dict for {net ys} $trunk_y {
    vline metal3 [dict get $trunks $net] [expr {[tcl::mathfunc::min {*}$ys] - $via / 2}] \
        [expr {[tcl::mathfunc::max {*}$ys] + $via / 2}] $strap $net
  }
  if {$well ne ""} {
    setbox [expr {$x0 - 1.0}] [expr {$y0 - 1.0}] [expr {$xr + 1.0}] [expr {$yt + 1.0}]
    paint nwell
  }
  set right [expr {$xr + ([dict size $trunks] > 0 ? 1.5 + [dict size $trunks] : 0)}]
  puts "$name: [llength $rows] rows, $columns columns, [format %.2f [expr {$right - $x0}]] x [format %.2f [expr {$yt - $y0}]] um, [dict size $trunks] trunks"
  return [list $right $yt]
}

proc spine_point {net y} {
  global spine_low spine_high
  if {![info exists spine_low($net)]} {
    set spine_low($net) $y
    set spine_high($net) $y
  }
  set spine_low($net) [expr {min($spine_low($net), $y)}]
  set spine_high($net) [expr {max($spine_high($net), $y)}]
}

# Spread units over mirrored pairs so that every device's centroid is the centre
proc centroid {rows columns counts} {
  set slots [expr {$rows * $columns}]
  set pairs [expr {$slots / 2}]
  set grid [lrepeat $slots DUMMY]
  set centre ""
  set need {}
  dict for {kind count} $counts {
    if {$count % 2} {
      if {$centre ne ""} {error "two devices with odd unit counts"}
      set centre $kind
    }
    dict set need $kind [expr {$count / 2}]
  }
  set used [expr {[tcl::mathop::+ {*}[dict values $need]]}]
  if {$used > $pairs} {error "$used pairs do not fit $pairs slots"}
  dict set need DUMMY [expr {$pairs - $used}]
  set given {}
  foreach kind [dict keys $need] {dict set given $kind 0}
  for {set k 0} {$k < $pairs} {incr k} {
    set best ""
    set lead -1e9
    dict for {kind count} $need {
      set behind [expr {double($count) * ($k + 1) / $pairs - [dict get $given $kind]}]
      if {$count > [dict get $given $kind] && $behind > $lead} {
        set lead $behind
        set best $kind
      }
    }
    dict incr given $best
    lset grid $k $best
    lset grid [expr {$slots - 1 - $k}] $best
  }
  if {$slots % 2} {
    lset grid $pairs [expr {$centre eq "" ? "DUMMY" : $centre}]
  } elseif {$centre ne ""} {
    error "an odd unit count needs an odd grid"
  }
  return $grid
}

# Start from an empty cell
file mkdir $out
file delete -force [file join $out $cell.mag]
cd $out
units microns
load $cell
set shapes {}
set cuts {}
set taps {}
set nplus {}

# Spines left of every block
set x 1.0
foreach net $spine_order {
  set spine_x($net) $x
  set x [expr {$x + 1.2}]
}
set x0 [expr {$x + 3.0}]
puts "spines: $spine_order at 1.0 um pitch 1.2 um"

# M1 and M2, common centroid with a ring of dummies
set hv_columns [expr {($m1_units + $m2_units) / $hv_rows}]
set crow [expr {($hv_rows - 1) / 2.0}]
set ccol [expr {($hv_columns - 1) / 2.0}]
set m1_places {}
foreach {dr dc} {-0.5 -4 -0.5 4 0.5 -4 0.5 4 -1.5 0 1.5 0 -0.5 0 0.5 0} {
  lappend m1_places [list [expr {int($crow + $dr)}] [expr {int($ccol + $dc)}]]
}
if {[llength $m1_places] != $m1_units || $hv_rows * $hv_columns != $m1_units + $m2_units} {
  error "M1 and M2 do not fill the hv array"
}
set rows {}
set m1 0
set m2 0
set dummy 0
for {set r -1} {$r <= $hv_rows} {incr r} {
  set row {}
  for {set c -1} {$c <= $hv_columns} {incr c} {
    if {$r < 0 || $r == $hv_rows || $c < 0 || $c == $hv_columns} {
      lappend row [list DN_[incr dummy] VSS VSS VSS]
    } elseif {[list $r $c] in $m1_places} {
      lappend row [list M1_[incr m1] VX VX VSS]
    } else {
      lappend row [list M2_[incr m2] VY VX VS]
    }
  }
  lappend rows $row
}
puts "placing M1 ($m1 units) and M2 ($m2 units) with $dummy dummies"
lassign [block hv sg13_hv_nmos $hvunit 0.9 hvp VSS "" $x0 0 $rows] right top

# M3 and M4 interleaved in one line
set total [expr {$m3_segments + $m4_segments}]
set m3_places {}
for {set k 0} {$k < $m3_segments / 2} {incr k} {
  set p [expr {int(($k + 0.5) * $total / $m3_segments)}]
  lappend m3_places $p [expr {$total - 1 - $p}]
}
if {$m3_segments % 2} {lappend m3_places [expr {$total / 2}]}
set row {}
for {set k 0} {$k < $end_dummies} {incr k} {lappend row [list DL_[expr {$k + 1}] VSS VSS VSS]}
set m3 0
set m4 0
for {set p 0} {$p < $total} {incr p} {
  if {$p in $m3_places} {
    incr m3
    set upper [expr {$m3 == 1 ? "VS" : "M3_N[expr {$m3 - 1}]"}]
    set lower [expr {$m3 == $m3_segments ? "VSS" : "M3_N$m3"}]
    lappend row [list M3_$m3 $upper VH $lower]
  } else {
    incr m4
    set upper [expr {$m4 == 1 ? "VH" : "M4_N[expr {$m4 - 1}]"}]
    set lower [expr {$m4 == $m4_segments ? "VSS" : "M4_N$m4"}]
    lappend row [list M4_$m4 $upper VH $lower]
  }
}
for {set k 0} {$k < $end_dummies} {incr k} {
  lappend row [list DL_[expr {$k + 1 + $end_dummies}] VSS VSS VSS]
}
puts "placing M3 ($m3 segments) and M4 ($m4 segments) in one line"
lassign [block lv sg13_lv_nmos $segment 0.72 p VSS "" $x0 [expr {$top + 4.0}] [list $row]] right top

# MZ in its own well on ZERO
set base [expr {$top + 6.0}]
lassign [block mz sg13_lv_pmos $zunit 1.0 n ZERO ZERO $x0 $base \
    [list [list [list MZ VY VSS ZERO]]]] mz_right mz_top

# CB and CC side by side, top plates joined on TopMetal2
set cc_x [expr {$mz_right + 10.0 + 16 + 1.2 + 6.0}]
setbox $cc_x [expr {$base + 3.0}] $cc_x [expr {$base + 3.0}]
magic::gencell sg13g2::cap_cmim CC w 45 l 45 wmax 0 lmax 0
select cell CC
lassign [select bbox] cc1 cc2 cc3 cc4
set mid [expr {($cc2 + $cc4) / 2.0}]
set cb_x [expr {$mz_right + 10.0}]
set cb_y [expr {$mid - (16 + 1.2) / 2.0}]
setbox $cb_x $cb_y $cb_x $cb_y
magic::gencell sg13g2::cap_cmim CB w 16 l 16
select cell CB
lassign [select bbox] cb1 cb2 cb3 cb4
puts "placing CB [fmt [expr {$cb3 - $cb1}]] um and CC [fmt [expr {$cc3 - $cc1}]] um square"

# Bring VG down from TopMetal2 beside CB
set land [expr {$cb1 - 4.0}]
hline metal7 $land [expr {($cc1 + $cc3) / 2.0}] $mid 2.4 VG
cut via6 [expr {($cb1 + $cb3) / 2.0}] $mid VG 2.0
cut via6 [expr {($cc1 + $cc3) / 2.0}] $mid VG 2.0
cut via6 $land $mid VG 2.0
rect metal6 [expr {$land - 1.2}] [expr {$mid - 4.2}] [expr {$land + 1.2}] [expr {$mid + 1.2}] VG
cut via5 $land [expr {$mid - 3.0}] VG 1.0
rect metal5 [expr {$land - 0.7}] [expr {$mid - 5.2}] [expr {$land + 0.7}] [expr {$mid - 2.3}] VG
cut via4 $land [expr {$mid - 4.8}] VG
hline metal4 $spine_x(VG) $land [expr {$mid - 4.8}] 0.3 VG
cut via3 $spine_x(VG) [expr {$mid - 4.8}] VG
spine_point VG [expr {$mid - 4.8}]

# Take the bottom plates out on Metal5 tabs
foreach {net x1 y1} [list VX $cb1 $cb2 ZERO $cc1 $cc2] {
  set tab [expr {$x1 + 1.5}]
  rect metal5 [expr {$tab - 0.5}] [expr {$y1 - 2.5}] [expr {$tab + 0.5}] [expr {$y1 + 0.3}] $net
  cut via4 $tab [expr {$y1 - 2.1}] $net
  hline metal4 $spine_x($net) $tab [expr {$y1 - 2.1}] 0.3 $net
  cut via3 $spine_x($net) [expr {$y1 - 2.1}] $net
  spine_point $net [expr {$y1 - 2.1}]
}
set top [expr {max($cc4, $mz_top)}]


# Output copy and mirror, drawn last so that their counts follow the schematic
set mp3_units [expr {$mp3_branches * $mp3_series}]
set total [expr {$mp1_units + $mp2_units + $mp3_units + $mp4_units}]
set pmos_columns [expr {int(ceil(double($total + 1 - $total % 2) / $pmos_rows))}]
if {$pmos_columns % 2 == 0} {incr pmos_columns}
set grid [centroid $pmos_rows $pmos_columns \
    [dict create MP1 $mp1_units MP2 $mp2_units MP4 $mp4_units MP3 $mp3_units]]
set count [dict create MP1 0 MP2 0 MP3 0 MP4 0 DUMMY 0]
set rows {}
for {set r -1} {$r <= $pmos_rows} {incr r} {
  set row {}
  for {set c -1} {$c <= $pmos_columns} {incr c} {
    if {$r < 0 || $r == $pmos_rows || $c < 0 || $c == $pmos_columns} {
      set kind DUMMY
    } else {
      set kind [lindex $grid [expr {$r * $pmos_columns + $c}]]
    }
    dict incr count $kind
    set n [dict get $count $kind]
    switch $kind {
      MP1 {lappend row [list MP1_$n VX VG VDD]}
      MP2 {lappend row [list MP2_$n VY VG VDD]}
      MP4 {lappend row [list MP4_$n VH VG VDD]}
      MP3 {
        set branch [expr {($n - 1) / $mp3_series + 1}]
        set step [expr {($n - 1) % $mp3_series + 1}]
        set source [expr {$step == 1 ? "VDD" : "MP3_B${branch}_[expr {$step - 1}]"}]
        set drain [expr {$step == $mp3_series ? "IR" : "MP3_B${branch}_$step"}]
        lappend row [list MP3_$n $drain VG $source]
      }
      DUMMY {lappend row [list DP_$n VDD VDD VDD]}
    }
  }
  lappend rows $row
}
puts "placing MP1 to MP4 ([dict get $count MP1], [dict get $count MP2], [dict get $count MP3], [dict get $count MP4] units) on $pmos_rows x $pmos_columns with [dict get $count DUMMY] dummies"
lassign [block pmos sg13_lv_pmos $punit 1.0 n VDD VDD $x0 [expr {$top + 6.0}] $rows] right top

# Spines
foreach net $spine_order {
  set width [expr {$net in $wide_spines ? 0.8 : $strap}]
  set spine_high($net) [expr {max($spine_high($net), $spine_low($net) + 2.0)}]
  vline metal3 $spine_x($net) [expr {$spine_low($net) - $via / 2}] [expr {$spine_high($net) + $via / 2}] $width $net
}

# Paint metal, then vias
foreach shape $shapes {
  lassign $shape layer x1 y1 x2 y2
  setbox $x1 $y1 $x2 $y2
  paint $layer
}
foreach shape $cuts {
  lassign $shape layer x1 y1 x2 y2
  setbox $x1 $y1 $x2 $y2
  paint $layer
}

# Count the plates of CB and CC in the wide-metal report
rect metal5 $cb1 $cb2 $cb3 $cb4 VX
rect metal5 $cc1 $cc2 $cc3 $cc4 ZERO

# Label the ports and the probed nets on their spines
set index 0
foreach net [concat $ports $probes] {
  set x $spine_x($net)
  setbox [expr {$x - 0.15}] [expr {$spine_high($net) - 0.15}] [expr {$x + 0.15}] [expr {$spine_high($net) + 0.15}]
  label $net c metal3
  if {$net in $ports} {
    port make [incr index]
  }
}

# Report the distance from N+ to a substrate tie
proc gap {a b} {
  lassign $a ax1 ay1 ax2 ay2
  lassign $b bx1 by1 bx2 by2
  set dx [expr {max(0.0, max($ax1, $bx1) - min($ax2, $bx2))}]
  set dy [expr {max(0.0, max($ay1, $by1) - min($ay2, $by2))}]
  return [expr {hypot($dx, $dy)}]
}
set worst 0.0
set worst_device ""
foreach area $nplus {
  lassign $area x1 y1 x2 y2 device
  for {set i 0} {$i <= 4} {incr i} {
    for {set j 0} {$j <= 4} {incr j} {
      set x [expr {$x1 + ($x2 - $x1) * $i / 4.0}]
      set y [expr {$y1 + ($y2 - $y1) * $j / 4.0}]
      set nearest 1e9
      foreach tie $taps {
        set nearest [expr {min($nearest, [gap [list $x $y $x $y] $tie])}]
      }
      if {$nearest > $worst} {
        set worst $nearest
        set worst_device $device
      }
    }
  }
}
puts [format "LU.b: farthest point of N+ from a substrate tie %.2f um (%s), %d N+ areas, %d ties, limit 20 um: %s" \
    $worst $worst_device [llength $nplus] [llength $taps] [expr {$worst <= 20.0 ? "met" : "NOT MET"}]]

# Report the space beside each wide line
set wide_rules {
  metal1 {0.3 0.22 10.0 0.6 M1.e M1.f}
  metal2 {0.39 0.24 10.0 0.6 M2.e M2.f}
  metal3 {0.39 0.24 10.0 0.6 M3.e M3.f}
  metal4 {0.39 0.24 10.0 0.6 M4.e M4.f}
  metal5 {0.39 0.24 10.0 0.6 M5.e M5.f}
  metal7 {5.0 5.0 5.0 5.0 TM2.bR TM2.bR}
}
set wide_count 0
foreach shape $shapes {
  lassign $shape layer x1 y1 x2 y2 net
  if {![dict exists $wide_rules $layer]} continue
  lassign [dict get $wide_rules $layer] limit space big big_space rule big_rule
  set width [expr {min($x2 - $x1, $y2 - $y1)}]
  if {$width <= $limit + 0.001 && $layer ne "metal7"} continue
  set nearest 1e9
  foreach other $shapes {
    lassign $other olayer ox1 oy1 ox2 oy2 onet
    if {$olayer ne $layer || $onet eq $net} continue
    set nearest [expr {min($nearest, [gap [lrange $shape 1 4] [lrange $other 1 4]])}]
  }
  set need [expr {$width > $big ? $big_space : ($layer eq "metal7" ? 2.0 : $space)}]
  set which [expr {$width > $big ? $big_rule : ($layer eq "metal7" ? "TM2.b" : $rule)}]
  puts [format "wide %s %s: %.2f x %.2f um, smallest space %s against %s %.2f um: %s" \
      $layer $net [expr {$x2 - $x1}] [expr {$y2 - $y1}] \
      [expr {$nearest > 1e8 ? "none" : [format %.2f $nearest]}] $which $need \
      [expr {$nearest >= $need ? "met" : "NOT MET"}]]
  incr wide_count
}
puts "wide lines: $wide_count"

# Save the cell and its devices
catch {cellname delete (UNNAMED)}
select top cell
lassign [select bbox] ax1 ay1 ax2 ay2
puts [format "%s: %.2f x %.2f um, %.0f um2" $cell [expr {$ax2 - $ax1}] [expr {$ay2 - $ay1}] \
    [expr {($ax2 - $ax1) * ($ay2 - $ay1)}]]
writeall force
cd $root
puts "wrote [file join $out $cell.mag]"
quit -noprompt

# Layout pictures
namespace eval picture {
    variable long_side 800
    variable margin 16
    variable strip 30
    variable limit 200000

    # Layers from the bottom up, as CIF layer, colour and fill opacity
    variable layers {
        NWELL {38 140 107} 0.12
        DIFF  {0 176 0}    0.40
        POLY  {191 64 38}  0.55
        MET1  {57 150 230} 0.40
        MET2  {120 120 150} 0.40
        MET3  {216 0 0}    0.35
        MET4  {110 190 40} 0.35
        MET5  {190 170 40} 0.35
        MIM   {200 60 200} 0.30
        MET6  {170 120 60} 0.30
        MET7  {255 128 0}  0.35
    }
    variable edge_opacity 0.85

    # Glyphs of 5 by 7 pixels for the scale bar and the size
    variable glyphs {
        0 {.###. #...# #..## #.#.# ##..# #...# .###.}
        1 {..#.. .##.. ..#.. ..#.. ..#.. ..#.. .###.}
        2 {.###. #...# ....# ...#. ..#.. .#... #####}
        3 {##### ...#. ..#.. ...#. ....# #...# .###.}
        4 {...#. ..##. .#.#. #..#. ##### ...#. ...#.}
        5 {##### #.... ####. ....# ....# #...# .###.}
        6 {..##. .#... #.... ####. #...# #...# .###.}
        7 {##### ....# ...#. ..#.. .#... .#... .#...}
        8 {.###. #...# #...# .###. #...# #...# .###.}
        9 {.###. #...# #...# .#### ....# ...#. .##..}
        . {..... ..... ..... ..... ..... .##.. .##..}
        x {..... ..... #...# .#.#. ..#.. .#.#. #...#}
        u {..... ..... #...# #...# #...# #..## .##.#}
        m {..... ..... ##.#. #.#.# #.#.# #...# #...#}
        " " {..... ..... ..... ..... ..... ..... .....}
    }
    variable glyph_scale 2
}

# Flatten a drawn cell in Magic and write it as CIF
proc picture::flatten {cell folder work} {
    global env
    set mag [file join $folder $cell.mag]
    if {![file readable $mag]} {
        error "picture: no layout $mag (run make layout)"
    }
    if {![info exists env(PDK_ROOT)]} {
        error "picture: PDK_ROOT is not set"
    }
    set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    file mkdir $work

    # Magic appends .cif to the name it is given
    set base [file normalize [file join $work $cell]]
    set cif $base.cif
    file delete $cif
    set script [file join $work $cell.magic.tcl]
    set handle [open $script w]
    puts $handle [list path search [file normalize $folder]]
    puts $handle [list load $cell]
    puts $handle [list flatten ${cell}_flat]
    puts $handle [list load ${cell}_flat]
    puts $handle [list cif write $base]
    puts $handle "quit -noprompt"
    close $handle

    # Refuse a flat cell that lost a device cell on the way
    if {[catch {exec magic -dnull -noconsole -rcfile $rcfile $script </dev/null 2>@1} output]} {
        error "picture: Magic failed on $cell: $output"
    }
    foreach pattern {"*couldn't*" "*could not*" "*cannot*" "*not found*" "*error*"} {
        if {[string match -nocase $pattern $output]} {
            error "picture: Magic reported a problem with $cell:\n$output"
        }
    }
    if {![file exists $cif]} {
        error "picture: Magic wrote no CIF for $cell:\n$output"
    }
    return $cif
}

# Read integers from a CIF command, refusing anything else
proc picture::integers {words command} {
    foreach word $words {
        if {![string is entier -strict $word]} {
            error "picture: not an integer in CIF command '$command'"
        }
    }
    return $words
}

# Turn a CIF transformation list into a matrix {a b c d e f}
proc picture::transform {words scale command} {
    set matrix {1 0 0 1 0 0}
    while {[llength $words]} {
        set words [lassign $words op]
        switch -- $op {
            T {
                set words [lassign $words x y]
                lassign [integers [list $x $y] $command] x y
                set step [list 1 0 0 1 [expr {$x * $scale}] [expr {$y * $scale}]]
            }
            M {
                set words [lassign $words axis]
                switch -- $axis {
                    X {set step {-1 0 0 1 0 0}}
                    Y {set step {1 0 0 -1 0 0}}
                    default {error "picture: bad mirror in CIF command '$command'"}
                }
            }
            R {
                set words [lassign $words x y]
                lassign [integers [list $x $y] $command] x y
                set length [expr {hypot($x, $y)}]
                if {$length == 0} {error "picture: bad rotation in CIF command '$command'"}
                set cosine [expr {$x / $length}]
                set sine [expr {$y / $length}]
                set step [list $cosine [expr {-$sine}] $sine $cosine 0 0]
            }
            default {error "picture: bad transformation in CIF command '$command'"}
        }
        set matrix [compose $step $matrix]
    }
    return $matrix
}

# Apply first, then second
proc picture::compose {second first} {
    lassign $first a b c d e f
    lassign $second p q r s t u
    list [expr {$p * $a + $q * $c}] [expr {$p * $b + $q * $d}] \
        [expr {$r * $a + $s * $c}] [expr {$r * $b + $s * $d}] \
        [expr {$p * $e + $q * $f + $t}] [expr {$r * $e + $s * $f + $u}]
}

# Move a shape by a matrix; a box stays a box under quarter turns
proc picture::place {shape matrix} {
    lassign $matrix a b c d e f
    set points {}
    if {[lindex $shape 0] eq "B"} {
        lassign $shape kind x1 y1 x2 y2
        if {$matrix eq {1 0 0 1 0 0}} {return $shape}
        set corners [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2]
    } else {
        set corners [lindex $shape 1]
    }
    foreach {x y} $corners {
        lappend points [expr {$a * $x + $b * $y + $e}] [expr {$c * $x + $d * $y + $f}]
    }
    if {[lindex $shape 0] eq "B" && (($b == 0 && $c == 0) || ($a == 0 && $d == 0))} {
        set xs [lmap {x y} $points {set x}]
        set ys [lmap {x y} $points {set y}]
        return [list B [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
            [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
    }
    return [list P $points]
}

# Read a CIF file into a dict of layer and shapes, in um
proc picture::read_cif {path} {
    if {![file readable $path]} {
        error "picture: cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    # Gather the commands, each ending in a semicolon
    set commands {}
    set pending ""
    set ended 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {$ended} {error "picture: text after End in $path"}
        if {$pending eq "" && [string index $line 0] eq "("} continue
        if {$pending eq "" && [regexp {^End\M} $line]} {
            set ended 1
            continue
        }
        append pending " " $line
        if {[string index $line end] eq ";"} {
            lappend commands [string trim [string range $pending 0 end-1]]
            set pending ""
        }
    }
    if {!$ended || $pending ne ""} {
        error "picture: $path ends before its End command"
    }

    # Sort the shapes into symbols and the top level
    set symbol ""
    set layer ""
    set scale 1.0
    set top {}
    array set symbols {}
    foreach command $commands {
        set words [regexp -all -inline {[^\s,]+} $command]
        set keyword [lindex $words 0]
        if {[string match {[0-9]*} $keyword]} continue
        set shape {}
        switch -- $keyword {
            DS {
                if {$symbol ne ""} {error "picture: nested symbol in $path"}
                lassign [integers [lrange $words 1 end] $command] symbol a b
                if {$a eq ""} {set a 1}
                if {$b eq ""} {set b 1}
                if {$symbol eq "" || $a <= 0 || $b <= 0} {
                    error "picture: bad CIF command '$command'"
                }
                set scale [expr {double($a) / $b}]
                set symbols($symbol) {}
                set layer ""
            }
            DF {
                if {$symbol eq ""} {error "picture: DF outside a symbol in $path"}
                set symbol ""
                set scale 1.0
                set layer ""
            }
            L {
                if {[llength $words] != 2} {error "picture: bad CIF command '$command'"}
                set layer [lindex $words 1]
            }
            B {
                set numbers [integers [lrange $words 1 end] $command]
                if {[llength $numbers] ni {4 6}} {error "picture: bad CIF command '$command'"}
                lassign $numbers length width x y dx dy
                if {$length <= 0 || $width <= 0} {error "picture: empty box '$command'"}
                set shape [list B [expr {($x - $length / 2.0) * $scale}] \
                    [expr {($y - $width / 2.0) * $scale}] \
                    [expr {($x + $length / 2.0) * $scale}] \
                    [expr {($y + $width / 2.0) * $scale}]]
                if {$dx ne "" && $dy != 0} {
                    set turn [transform [list R $dx $dy] 1 $command]
                    set centre [list [expr {$x * $scale}] [expr {$y * $scale}]]
                    set shape [list B [expr {-$length / 2.0 * $scale}] [expr {-$width / 2.0 * $scale}] \
                        [expr {$length / 2.0 * $scale}] [expr {$width / 2.0 * $scale}]]
                    set shape [place $shape [compose [concat 1 0 0 1 $centre] $turn]]
                }
            }
            P {
                set numbers [integers [lrange $words 1 end] $command]
                if {[llength $numbers] < 6 || [llength $numbers] % 2} {
                    error "picture: bad polygon '$command'"
                }
                set shape [list P [lmap value $numbers {expr {$value * $scale}}]]
            }
            C {
                set called [lindex $words 1]
                integers [list $called] $command
                set call [list C $called [transform [lrange $words 2 end] $scale $command]]
                if {$symbol eq ""} {lappend top $call} else {lappend symbols($symbol) $call}
            }
            default {
                error "picture: unsupported CIF command '$command'"
            }
        }
        if {$shape ne ""} {
            if {$layer eq ""} {error "picture: shape before any layer in $path"}
            set item [list S $layer $shape]
            if {$symbol eq ""} {lappend top $item} else {lappend symbols($symbol) $item}
        }
    }
    if {$symbol ne ""} {error "picture: symbol $symbol has no DF in $path"}

    # Expand the calls from the top level down
    set shapes [dict create]
    expand $top {1 0 0 1 0 0} symbols shapes 0
    if {[dict size $shapes] == 0} {
        error "picture: no shapes in $path"
    }
    return $shapes
}

# Place the items of a symbol, calls included
proc picture::expand {items matrix symbolsName shapesName depth} {
    upvar 1 $symbolsName symbols $shapesName shapes
    if {$depth > 50} {error "picture: CIF calls nest too deep"}
    foreach item $items {
        if {[lindex $item 0] eq "C"} {
            lassign $item kind called step
            if {![info exists symbols($called)]} {error "picture: call of undefined symbol $called"}
            expand $symbols($called) [compose $matrix $step] symbols shapes [expr {$depth + 1}]
            continue
        }
        lassign $item kind layer shape
        dict lappend shapes $layer [microns [place $shape $matrix]]
    }
}

# Convert a shape from centimicrons to um
proc picture::microns {shape} {
    if {[lindex $shape 0] eq "B"} {
        return [list B {*}[lmap value [lrange $shape 1 end] {expr {$value / 100.0}}]]
    }
    return [list P [lmap value [lindex $shape 1] {expr {$value / 100.0}}]]
}

# Find the extent of every shape on every layer
proc picture::bounds {shapes} {
    set x1 Inf
    set y1 Inf
    set x2 -Inf
    set y2 -Inf
    dict for {layer list} $shapes {
        foreach shape $list {
            if {[lindex $shape 0] eq "B"} {
                set points [lrange $shape 1 end]
            } else {
                set points [lindex $shape 1]
            }
            foreach {x y} $points {
                if {$x < $x1} {set x1 $x}
                if {$x > $x2} {set x2 $x}
                if {$y < $y1} {set y1 $y}
                if {$y > $y2} {set y2 $y}
            }
        }
    }
    list $x1 $y1 $x2 $y2
}

# Merge spans given as a flat list of starts and ends
proc picture::merge {spans} {
    set merged {}
    set start ""
    foreach {a b} [lsort -integer -stride 2 -index 0 $spans] {
        if {$start eq ""} {
            set start $a
            set end $b
        } elseif {$a <= $end} {
            if {$b > $end} {set end $b}
        } else {
            lappend merged $start $end
            set start $a
            set end $b
        }
    }
    if {$start ne ""} {lappend merged $start $end}
    return $merged
}

# Keep what two merged span lists share
proc picture::intersect {first second} {
    set result {}
    set i 0
    set j 0
    while {$i < [llength $first] && $j < [llength $second]} {
        lassign [lrange $first $i $i+1] a1 b1
        lassign [lrange $second $j $j+1] a2 b2
        set a [expr {max($a1, $a2)}]
        set b [expr {min($b1, $b2)}]
        if {$a < $b} {lappend result $a $b}
        if {$b1 < $b2} {incr i 2} else {incr j 2}
    }
    return $result
}

# Pick 1, 2 or 5 times a power of ten at or below a length
proc picture::round_length {length} {
    set power [expr {10 ** floor(log10($length))}]
    foreach factor {5 2 1} {
        if {$factor * $power <= $length * (1 + 1e-9)} break
    }
    return [expr {$factor * $power}]
}

# Find the pixels of one text as rectangles
proc picture::text_pixels {text x y} {
    variable glyphs
    variable glyph_scale
    set rectangles {}
    foreach char [split $text ""] {
        if {![dict exists $glyphs $char]} {error "picture: no glyph for '$char'"}
        set row $y
        foreach line [dict get $glyphs $char] {
            set column $x
            foreach dot [split $line ""] {
                if {$dot eq "#"} {
                    lappend rectangles [list $column $row [expr {$column + $glyph_scale}] [expr {$row + $glyph_scale}]]
                }
                incr column $glyph_scale
            }
            incr row $glyph_scale
        }
        incr x [expr {6 * $glyph_scale}]
    }
    return $rectangles
}

proc picture::text_width {text} {
    variable glyph_scale
    expr {(6 * [string length $text] - 1) * $glyph_scale}
}

# Blend the layers of one pixel code into RGB bytes
proc picture::pixel {code} {
    variable layers
    variable edge_opacity
    variable pixels
    if {[info exists pixels($code)]} {return $pixels($code)}
    set red 255.0
    set green 255.0
    set blue 255.0
    set shift 0
    foreach {name colour opacity} $layers {
        set bits [expr {($code >> $shift) & 3}]
        if {$bits & 1} {
            set alpha [expr {$bits & 2 ? $opacity : $edge_opacity}]
            lassign $colour r g b
            set red [expr {$red + $alpha * ($r - $red)}]
            set green [expr {$green + $alpha * ($g - $green)}]
            set blue [expr {$blue + $alpha * ($b - $blue)}]
        }
        incr shift 2
    }
    if {($code >> $shift) & 1} {
        lassign {0 0 0} red green blue
    }
    set pixels($code) [binary format ccc [expr {round($red)}] [expr {round($green)}] [expr {round($blue)}]]
}

# Paint the shapes into rows of RGB bytes, each led by its filter byte
proc picture::paint {shapes bounds} {
    variable long_side
    variable margin
    variable strip
    variable layers
    variable glyph_scale

    # Fit the cell's long side to the picture
    lassign $bounds x1 y1 x2 y2
    set cell_width [expr {$x2 - $x1}]
    set cell_height [expr {$y2 - $y1}]
    if {!($cell_width > 0 && $cell_height > 0)} {
        error "picture: the cell has no extent"
    }
    set scale [expr {($long_side - 2 * $margin) / max($cell_width, $cell_height)}]
    set drawing_width [expr {int(ceil($cell_width * $scale))}]
    set drawing_height [expr {int(ceil($cell_height * $scale))}]

    # Size the scale bar and the labels below the drawing
    set bar [round_length [expr {$cell_width / 4.0}]]
    set bar_pixels [expr {max(1, round($bar * $scale))}]
    set bar_text "[format %g $bar] um"
    set size_text [format "%.2f x %.2f um" $cell_width $cell_height]
    set needed [expr {2 * $margin + $bar_pixels + 8 + [text_width $bar_text] + 24 + [text_width $size_text]}]
    set width [expr {max($drawing_width + 2 * $margin, $needed)}]
    set height [expr {$drawing_height + 2 * $margin + $strip}]
    set left [expr {($width - $drawing_width) / 2.0}]
    set top $margin

    # Cut each shape into spans of pixels, one list per layer and row
    array set spans {}
    set index 0
    foreach {name colour opacity} $layers {
        if {![dict exists $shapes $name]} {
            incr index
            continue
        }
        foreach shape [dict get $shapes $name] {
            if {[lindex $shape 0] eq "B"} {
                lassign $shape kind sx1 sy1 sx2 sy2
                set c1 [expr {int(floor($left + ($sx1 - $x1) * $scale + 1e-6))}]
                set c2 [expr {int(ceil($left + ($sx2 - $x1) * $scale - 1e-6))}]
                set r1 [expr {int(floor($top + ($y2 - $sy2) * $scale + 1e-6))}]
                set r2 [expr {int(ceil($top + ($y2 - $sy1) * $scale - 1e-6))}]
                if {$c2 <= $c1} {set c2 [expr {$c1 + 1}]}
                if {$r2 <= $r1} {set r2 [expr {$r1 + 1}]}
                for {set row $r1} {$row < $r2} {incr row} {
                    lappend spans($index,$row) $c1 $c2
                }
                continue
            }
            set points [lindex $shape 1]
            set ys [lmap {x y} $points {set y}]
            set r1 [expr {int(floor($top + ($y2 - [tcl::mathfunc::max {*}$ys]) * $scale))}]
            set r2 [expr {int(ceil($top + ($y2 - [tcl::mathfunc::min {*}$ys]) * $scale))}]
            set closed [concat $points [lrange $points 0 1]]
            for {set row $r1} {$row < $r2} {incr row} {
                set y [expr {$y2 - ($row + 0.5 - $top) / $scale}]
                set crossings {}
                foreach {xa ya} [lrange $closed 0 end-2] {xb yb} [lrange $closed 2 end] {
                    if {($ya <= $y) != ($yb <= $y)} {
                        lappend crossings [expr {$xa + ($y - $ya) * ($xb - $xa) / ($yb - $ya)}]
                    }
                }
                foreach {xa xb} [lsort -real $crossings] {
                    set c1 [expr {int(floor($left + ($xa - $x1) * $scale))}]
                    set c2 [expr {max($c1 + 1, int(ceil($left + ($xb - $x1) * $scale)))}]
                    lappend spans($index,$row) $c1 $c2
                }
            }
        }
        incr index
    }
    set count $index
    foreach key [array names spans] {
        set spans($key) [merge $spans($key)]
    }

    # Draw the scale bar and the labels in ink, over everything
    set base [expr {$height - $strip + 6}]
    set middle [expr {$base + 7 * $glyph_scale / 2}]
    set bar_left $margin
    set bar_right [expr {$margin + $bar_pixels}]
    set marks [list \
        [list $bar_left [expr {$middle - 1}] $bar_right [expr {$middle + 2}]] \
        [list $bar_left [expr {$middle - 5}] [expr {$bar_left + 2}] [expr {$middle + 6}]] \
        [list [expr {$bar_right - 2}] [expr {$middle - 5}] $bar_right [expr {$middle + 6}]]]
    lappend marks {*}[text_pixels $bar_text [expr {$bar_right + 8}] $base]
    lappend marks {*}[text_pixels $size_text [expr {$width - $margin - [text_width $size_text]}] $base]
    foreach mark $marks {
        lassign $mark c1 r1 c2 r2
        for {set row $r1} {$row < $r2} {incr row} {
            lappend spans($count,$row) $c1 $c2
        }
    }
    for {set row $base} {$row < $height} {incr row} {
        if {[info exists spans($count,$row)]} {
            set spans($count,$row) [merge $spans($count,$row)]
        }
    }

    # Compose each row from the runs between span ends
    set white [pixel 0]
    set blank [binary format c 0][string repeat $white $width]
    set rows {}
    for {set row 0} {$row < $height} {incr row} {
        set events {}
        for {set index 0} {$index < $count} {incr index} {
            if {![info exists spans($index,$row)]} continue
            set fill [expr {1 << (2 * $index)}]
            set inner [expr {2 << (2 * $index)}]
            foreach {a b} $spans($index,$row) {
                lappend events $a $fill $b -$fill
            }

            # Leave the edge pixels out of the inside, so they draw stronger
            set above {}
            set below {}
            set previous [expr {$row - 1}]
            set next [expr {$row + 1}]
            if {[info exists spans($index,$previous)]} {set above $spans($index,$previous)}
            if {[info exists spans($index,$next)]} {set below $spans($index,$next)}
            foreach {a b} [intersect $spans($index,$row) [intersect $above $below]] {
                if {$b - $a > 2} {
                    lappend events [expr {$a + 1}] $inner [expr {$b - 1}] -$inner
                }
            }
        }
        if {[info exists spans($count,$row)]} {
            set ink [expr {1 << (2 * $count)}]
            foreach {a b} $spans($count,$row) {
                lappend events $a $ink $b -$ink
            }
        }
        if {![llength $events]} {
            lappend rows $blank
            continue
        }
        set line [binary format c 0]
        set code 0
        set column 0
        foreach {position delta} [lsort -integer -stride 2 -index 0 $events] {
            set position [expr {min(max($position, 0), $width)}]
            if {$position > $column} {
                append line [string repeat [pixel $code] [expr {$position - $column}]]
                set column $position
            }
            incr code $delta
        }
        if {$column < $width} {
            append line [string repeat $white [expr {$width - $column}]]
        }
        lappend rows $line
    }
    dict create width $width height $height rows $rows size $size_text bar $bar_text
}

# Wrap data in a PNG chunk with its length and CRC
proc picture::chunk {type data} {
    binary format Ia4a*I [string length $data] $type $data [zlib crc32 $type$data]
}

# Write RGB rows as a PNG with text chunks
proc picture::png {path width height rows texts} {
    if {$width < 1 || $height < 1 || [llength $rows] != $height} {
        error "picture: $height rows of $width pixels expected, got [llength $rows] rows"
    }
    foreach line $rows {
        if {[string length $line] != 3 * $width + 1} {
            error "picture: a row of [string length $line] bytes, expected [expr {3 * $width + 1}]"
        }
    }
    set data "\x89PNG\r\n\x1a\n"
    append data [chunk IHDR [binary format IIccccc $width $height 8 2 0 0 0]]
    foreach {keyword text} $texts {
        append data [chunk tEXt [encoding convertto iso8859-1 "$keyword\0$text"]]
    }
    append data [chunk IDAT [zlib compress [join $rows ""] 9]]
    append data [chunk IEND ""]
    set handle [open $path wb]
    puts -nonewline $handle $data
    close $handle
    return [string length $data]
}

# Draw one drawn cell into a PNG
proc picture::draw {cell path {folder build/layout} {work build/picture}} {
    variable limit
    set start [clock milliseconds]
    puts "picture: flattening $cell in Magic"
    set cif [flatten $cell $folder $work]

    puts "picture: reading [file tail $cif]"
    set shapes [read_cif $cif]
    set total 0
    dict for {layer list} $shapes {incr total [llength $list]}
    puts "picture: $total shapes on [dict size $shapes] layers"

    set image [paint $shapes [bounds $shapes]]
    dict with image {}
    puts "picture: painted $width x $height pixels, $size"

    # Refuse a picture too large to keep with the sources
    set texts [list Title "$cell layout" Software layout/picture.tcl \
        Description "Generated by layout/picture.tcl from cell $cell, $size, scale bar $bar"]
    set bytes [png $path $width $height $rows $texts]
    if {$bytes > $limit} {
        file delete $path
        error "picture: $path would take $bytes bytes, over $limit"
    }
    puts [format "picture: wrote %s, %d bytes, in %.1f s" $path $bytes \
        [expr {([clock milliseconds] - $start) / 1000.0}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh layout/picture.tcl CELL PNG"
        exit 2
    }
    if {[catch {picture::draw {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}

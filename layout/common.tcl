# Helpers shared by the cell scripts, in microns

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc place {cell name x y {orient 0}} {
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
    identify $name
}

proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

proc start_cell {name} {
    gds readonly true
    gds read build/layout/devices.gds
    load $name
    select top cell
}

proc finish_cell {name} {
    select top cell
    gds write build/layout/$name.gds
    save build/layout/$name.mag
    puts "LAYOUT WRITTEN"
}

# Rectangle given by its centre and size
proc centred {layer x y w h} {
    rect $layer [format %.3f [expr {$x - $w / 2.0}]] [format %.3f [expr {$y - $h / 2.0}]] \
        [format %.3f [expr {$x + $w / 2.0}]] [format %.3f [expr {$y + $h / 2.0}]]
}

# Via between metal n and n+1 at a point, with landing pads
proc via {level x y {size 0.5}} {
    set next [expr {$level + 1}]
    centred metal$level $x $y [expr {$size + 0.2}] [expr {$size + 0.2}]
    centred metal$next $x $y [expr {$size + 0.2}] [expr {$size + 0.2}]
    centred via$level $x $y $size $size
}

# Wires of a given width along x or along y
proc hwire {layer x1 x2 y width} {
    rect $layer [format %.3f [expr {min($x1, $x2)}]] [format %.3f [expr {$y - $width / 2.0}]] \
        [format %.3f [expr {max($x1, $x2)}]] [format %.3f [expr {$y + $width / 2.0}]]
}

proc vwire {layer x y1 y2 width} {
    rect $layer [format %.3f [expr {$x - $width / 2.0}]] [format %.3f [expr {min($y1, $y2)}]] \
        [format %.3f [expr {$x + $width / 2.0}]] [format %.3f [expr {max($y1, $y2)}]]
}

# VIA FIELDS
# Cut size, least spacing, spacing in large arrays and border of each via
# level, as Magic's GDS output of the kit cuts a contact area, with the kit's
# typical resistance of one cut in ohms. Via1 to Via4 take the large-array
# spacing where the area is at least 1.42 um in both directions.
array set cut {
    1 {0.19 0.22 0.29 0.005 9.0}
    2 {0.19 0.22 0.29 0.005 9.0}
    3 {0.19 0.22 0.29 0.005 9.0}
    4 {0.19 0.22 0.29 0.005 9.0}
    5 {0.42 0.42 0.42 0.1 2.2}
    6 {0.9 1.06 1.06 0.5 1.1}
}

proc cut_count {level x1 y1 x2 y2} {
    lassign $::cut($level) size spacing large border
    set width [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]
    if {$width >= 1.42 && $height >= 1.42} { set spacing $large }
    set pitch [expr {$size + $spacing}]
    set across [expr {int(floor(($width - 2 * $border + $spacing) / $pitch + 1e-9))}]
    set down [expr {int(floor(($height - 2 * $border + $spacing) / $pitch + 1e-9))}]
    return [expr {max($across, 0) * max($down, 0)}]
}

# Paints a contact area of via level n and returns its resistance in ohms
proc via_field {level x1 y1 x2 y2} {
    rect via$level $x1 $y1 $x2 $y2
    set count [cut_count $level $x1 $y1 $x2 $y2]
    if {$count == 0} { error "via$level area $x1 $y1 $x2 $y2 holds no cut" }
    return [expr {[lindex $::cut($level) 4] / $count}]
}

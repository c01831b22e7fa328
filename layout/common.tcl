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

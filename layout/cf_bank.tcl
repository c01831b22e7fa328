source layout/common.tcl
start_cell cf_bank

# ARRAY
# Units on a 42 um pitch: the 3 x 7 core in common centroid, a ring of dummies
# around it. Every top plate is out; a dummy also ties its bottom plate to out,
# so each dummy is a shorted capacitor.
set pitch 42.0
set pattern {
    {b3 b2 in dummy b3 b2 b3}
    {b3 in b1 b0 b1 in b3}
    {b3 b2 b3 dummy in b2 b3}
}
set offset(in) 5.0
set offset(b0) 11.0
set offset(b1) 17.0
set offset(b2) 23.0
set offset(b3) 29.0
set centre 18.25

for {set row 0} {$row < 5} {incr row} {
    for {set column 0} {$column < 9} {incr column} {
        set x [expr {$column * $pitch}]
        set y [expr {$row * $pitch}]
        place cmim_unit c_${column}_$row $x $y
        if {$column == 0 || $column == 8 || $row == 0 || $row == 4} {
            set net dummy
        } else {
            set net [lindex $pattern [expr {3 - $row}] [expr {$column - 1}]]
        }
        set unit($column,$row) $net

        # Top plate bridges
        if {$column < 8} {
            rect metal6 [expr {$x + 36.0}] [expr {$y + 15.0}] [expr {$x + 42.5}] [expr {$y + 21.5}]
        }
        if {$row < 4} {
            rect metal6 [expr {$x + 15.0}] [expr {$y + 36.0}] [expr {$x + 21.5}] [expr {$y + 42.5}]
        }

        # Dummy tie under a bridge
        if {$net eq "dummy"} {
            if {$column < 8} {
                rect metal5 [expr {$x + 36.8}] [expr {$y + 17.4}] [expr {$x + 38.8}] [expr {$y + 19.1}]
                via 5 [expr {$x + 38.0}] [expr {$y + $centre}] 1.4
            } else {
                rect metal5 [expr {$x - 2.3}] [expr {$y + 17.4}] [expr {$x - 0.3}] [expr {$y + 19.1}]
                via 5 [expr {$x - 1.5}] [expr {$y + $centre}] 1.4
            }
        }
    }
}

# BOTTOM PLATE TRACKS
# One Metal4 track per net and column, under the units, down to the buses.
set level(out) -6.0
set level(b0) -9.0
set level(b1) -12.0
set level(b2) -15.0
set level(b3) -18.0
set level(in) -46.0
set level(vpark) -49.0
set level(vss) -52.0
set level(vdd) -55.0
foreach net {out b0 b1 b2 b3 in vpark vss vdd} { set taps($net) {} }

for {set column 1} {$column < 8} {incr column} {
    foreach net {in b0 b1 b2 b3} {
        set top ""
        for {set row 3} {$row > 0} {incr row -1} {
            if {$unit($column,$row) ne $net} continue
            set x [expr {$column * $pitch + $offset($net)}]
            set y [expr {$row * $pitch + $centre}]
            via 4 $x $y 1.0
            if {$top eq ""} { set top $y }
        }
        if {$top eq ""} continue
        vwire metal4 $x [expr {$top + 1.0}] [expr {$level($net) - 1.0}] 2.0
        via 3 $x $level($net) 0.8
        lappend taps($net) $x
    }
}

# out leaves through the corner dummy's bottom plate
via 4 18.0 $centre 1.0
vwire metal4 18.0 [expr {$centre + 1.0}] [expr {$level(out) - 1.0}] 2.0
via 3 18.0 $level(out) 0.8
lappend taps(out) 18.0

# SWITCHES
# Fingers stand vertically with their sources and drains on Metal1 strips 0.83 um
# apart. Even strips rise to a top bar, odd strips fall to a bottom bar, and the
# gates join in a poly bar with its contact on the left.
set base -40.0

proc mos {cell x0 fingers width} {
    global base
    set span [expr {0.3 + 0.83 * $fingers}]
    place $cell m[incr ::serial] $x0 $base

    # Gate bar and contact
    for {set i 0} {$i < $fingers} {incr i} {
        set px [expr {$x0 + 0.34 + 0.83 * $i}]
        rect poly $px [expr {$base - 1.2}] [expr {$px + 0.45}] [expr {$base - 0.1}]
    }
    rect poly [expr {$x0 - 1.0}] [expr {$base - 1.2}] [expr {$x0 + 0.83 * $fingers - 0.04}] [expr {$base - 0.8}]
    rect poly [expr {$x0 - 1.45}] [expr {$base - 1.4}] [expr {$x0 - 0.65}] [expr {$base - 0.6}]
    rect polycont [expr {$x0 - 1.35}] [expr {$base - 1.3}] [expr {$x0 - 0.75}] [expr {$base - 0.7}]
    rect metal1 [expr {$x0 - 1.4}] [expr {$base - 2.4}] [expr {$x0 - 0.7}] [expr {$base - 0.7}]
    via 1 [expr {$x0 - 1.05}] [expr {$base - 2.0}]

    # Strips to bars
    set top [expr {$base + $width}]
    set last 0
    for {set j 0} {$j <= $fingers} {incr j} {
        set sx [expr {$x0 + 0.07 + 0.83 * $j}]
        if {$j % 2 == 0} {
            rect metal1 $sx [expr {$top - 0.3}] [expr {$sx + 0.16}] [expr {$top + 0.7}]
        } else {
            rect metal1 $sx [expr {$base - 1.7}] [expr {$sx + 0.16}] [expr {$base + 0.3}]
            set last $sx
        }
    }
    rect metal1 [expr {$x0 - 0.2}] [expr {$top + 0.6}] [expr {$x0 + $span + 1.2}] [expr {$top + 1.2}]
    rect metal1 [expr {$x0 + 0.6}] [expr {$base - 2.2}] [expr {$last + 0.46}] [expr {$base - 1.6}]

    return [dict create gate [expr {$x0 - 1.05}] bottom [expr {($x0 + 0.6 + $last + 0.46) / 2.0}] \
        up [expr {$x0 + $span / 2.0}] down [expr {$x0 + $span + 0.8}] span $span top $top]
}

# A vertical Metal2 run from a device pin to a bus level
proc drop {x from to} {
    via 1 $x $from
    vwire metal2 $x $from $to 0.5
    via 2 $x $to
}

proc taps_under {x0 x1} {
    global base
    for {set x $x0} {$x < $x1} {set x [expr {$x + 3.0}]} {
        place ptap_1u t[incr ::serial] $x [expr {$base - 3.6}]
    }
}

set serial 0
set local_n -58.0
set local_code -61.0
set port_level -66.0
set switches {0 {nhv_10u_1 1 10 nhv_4u_1 1 4} 1 {nhv_20u_2 2 10 nhv_8u_1 1 8}
    2 {nhv_40u_4 4 10 nhv_16u_2 2 8} 3 {nhv_80u_8 8 10 nhv_32u_4 4 8}}

foreach {bit sizes} $switches {
    lassign $sizes into_cell into_fingers into_width park_cell park_fingers park_width
    set gx [expr {24.0 + 40.0 * (3 - $bit)}]

    set into [mos $into_cell $gx $into_fingers $into_width]
    set px [expr {$gx + [dict get $into span] + 5.0}]
    set park [mos $park_cell $px $park_fingers $park_width]
    set nx [expr {$px + [dict get $park span] + 5.0}]
    set inv_n [mos nhv_1u_1 $nx 1 1]
    set ipx [expr {$nx + 8.0}]
    set inv_p [mos phv_2u_1 $ipx 1 2]

    # Switch into in
    drop [dict get $into up] [expr {[dict get $into top] + 0.9}] $level(b$bit)
    lappend taps(b$bit) [dict get $into up]
    drop [dict get $into bottom] [expr {$base - 1.9}] $level(in)
    lappend taps(in) [dict get $into bottom]
    drop [dict get $into gate] [expr {$base - 2.0}] $local_n

    # Switch to vpark
    drop [dict get $park up] [expr {[dict get $park top] + 0.9}] $level(b$bit)
    lappend taps(b$bit) [dict get $park up]
    drop [dict get $park bottom] [expr {$base - 1.9}] $level(vpark)
    lappend taps(vpark) [dict get $park bottom]
    drop [dict get $park gate] [expr {$base - 2.0}] $local_code

    # Inverter
    drop [dict get $inv_n down] [expr {[dict get $inv_n top] + 0.9}] $local_n
    drop [dict get $inv_p down] [expr {[dict get $inv_p top] + 0.9}] $local_n
    drop [dict get $inv_p gate] [expr {$base - 2.0}] $local_code
    drop [dict get $inv_n gate] [expr {$base - 2.0}] $local_code
    vwire metal2 [dict get $inv_n gate] $local_code $port_level 0.5
    pin code$bit metal2 [expr {[dict get $inv_n gate] - 0.25}] $port_level \
        [expr {[dict get $inv_n gate] + 0.25}] [expr {$port_level + 0.5}]
    hwire metal3 [dict get $into gate] [dict get $inv_p down] $local_n 1.0
    hwire metal3 [dict get $park gate] [dict get $inv_p gate] $local_code 1.0

    # Substrate ties and vss
    taps_under [expr {$gx + 0.0}] [expr {$nx + 1.0}]
    rect metal1 [expr {$gx - 0.5}] [expr {$base - 3.6}] [expr {$nx + 1.6}] [expr {$base - 2.6}]
    rect metal1 [expr {$nx + 0.8}] [expr {$base - 3.0}] [expr {$nx + 1.2}] [expr {$base - 1.8}]
    set tie [expr {$px - 2.5}]
    drop $tie [expr {$base - 3.1}] $level(vss)
    lappend taps(vss) $tie

    # p side: well, tap and vdd
    rect nwell [expr {$ipx - 1.0}] [expr {$base - 1.0}] [expr {$ipx + 5.0}] [expr {$base + 3.0}]
    place ntap_1u w[incr serial] [expr {$ipx + 3.5}] $base
    rect metal1 [expr {$ipx + 0.6}] [expr {$base - 2.2}] [expr {$ipx + 4.5}] [expr {$base - 1.6}]
    rect metal1 [expr {$ipx + 3.7}] [expr {$base - 2.2}] [expr {$ipx + 4.3}] [expr {$base + 0.5}]
    drop [expr {$ipx + 1.0}] [expr {$base - 1.9}] $level(vdd)
    lappend taps(vdd) [expr {$ipx + 1.0}]
}

# RESET SWITCH
set rx [expr {24.0 + 40.0 * 4}]
set reset [mos nhv_20u_2 $rx 2 10]
drop [dict get $reset up] [expr {[dict get $reset top] + 0.9}] $level(out)
lappend taps(out) [dict get $reset up]
drop [dict get $reset bottom] [expr {$base - 1.9}] $level(in)
lappend taps(in) [dict get $reset bottom]
via 1 [dict get $reset gate] [expr {$base - 2.0}]
vwire metal2 [dict get $reset gate] [expr {$base - 2.0}] $port_level 0.5
pin rst metal2 [expr {[dict get $reset gate] - 0.25}] $port_level \
    [expr {[dict get $reset gate] + 0.25}] [expr {$port_level + 0.5}]
taps_under [expr {$rx + 0.0}] [expr {$rx + 2.0}]
rect metal1 [expr {$rx - 0.5}] [expr {$base - 3.6}] [expr {$rx + 4.0}] [expr {$base - 2.6}]
drop [expr {$rx + 3.5}] [expr {$base - 3.1}] $level(vss)
lappend taps(vss) [expr {$rx + 3.5}]

# FEEDBACK RESISTOR
# R_F runs along the bottom edge, turned to lie along x.
set fy -70.0
place rppd_05x384 rf 2.0 $fy 90
rect metal1 -0.5 [expr {$fy - 0.6}] 1.87 [expr {$fy + 0.1}]
drop -0.1 [expr {$fy - 0.25}] $level(in)
lappend taps(in) -0.1
rect metal1 386.13 [expr {$fy - 0.6}] 388.5 [expr {$fy + 0.1}]
drop 388.0 [expr {$fy - 0.25}] $level(out)
lappend taps(out) 388.0

# BUSES
foreach net {out b0 b1 b2 b3 in vpark vss vdd} {
    set xs [lsort -real $taps($net)]
    hwire metal3 [expr {min([lindex $xs 0], 4.0) - 1.0}] [expr {[lindex $xs end] + 1.0}] $level($net) 1.0
}

# PORTS
foreach net {out in vpark vss vdd} {
    set xs [lsort -real $taps($net)]
    set x [expr {min([lindex $xs 0], 4.0) - 1.0}]
    pin $net metal3 $x [expr {$level($net) - 0.5}] [expr {$x + 1.0}] [expr {$level($net) + 0.5}]
}

finish_cell cf_bank
quit -noprompt

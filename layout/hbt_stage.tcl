source layout/common.tcl

# LOAD R_P
# rp_width and rp_length name the rppd cell of layout/devices.py. R_P sits in line
# with the row, rp_gap past its end, with its top edge at rp_top.
set rp_width 6
set rp_length 52
set rp_gap 4.0
set rp_top 5.0

start_cell hbt_stage

set pitch 24.0
set count 10
set finger 1.85
set active [expr {$count - 2}]
set xend [expr {($count - 1) * $pitch + 17.6}]

# STRAP STACKS
# vss rises from each emitter plate through Metal3 to TopMetal2 above the row,
# in drops from each base bar through Metal1 to TopMetal2 below it.
set emitter_top 12.0
set emitter_tm1 0.85
set emitter_tm2 2.0
set base_bottom -10.5
set base_metal -1.65
set base_tm1 -2.15
set base_tm2 -3.0

set topmetal2_sheet 0.011 ;# ohm/sq, the kit's typical

# Via1 cuts that the npn13G2 PCell puts on the emitter fingers of one device
set pcell_emitter_cuts 80

set emitter_stack 0.0
set base_stack 0.0

# ROW: Q1 TO Q8 WITH A DUMMY AT EACH END
for {set i 0} {$i < $count} {incr i} {
    set x [expr {$i * $pitch}]
    place npn_nx10 q$i $x 0
    if {$i == 0 || $i == $count - 1} {
        # Dummy: every terminal on Metal1, down to the substrate tap
        foreach f {1 8} {
            set fx [expr {$x + $f * $finger}]
            rect metal1 [expr {$fx - 0.35}] -1.26 [expr {$fx + 0.35}] 1.46
        }
        rect metal1 [expr {$x + 8.0}] -9.5 [expr {$x + 8.65}] -1.02
    } else {
        # Collector stub
        rect metal1 [expr {$x + 7.3}] 1.02 [expr {$x + 9.35}] 5.0
        rect via1 [expr {$x + 7.5}] 3.2 [expr {$x + 9.15}] 4.8
    }

    # Emitter plate up to Metal3
    set resistance [via_field 2 [expr {$x - 0.8}] -0.6 [expr {$x + 17.45}] 0.6]
    if {$i == 0 || $i == $count - 1} continue
    set emitter_stack [expr {$emitter_stack + 9.0 / $pcell_emitter_cuts + $resistance}]

    # Emitter stack
    set x1 [expr {$x - 0.5}]
    set x2 [expr {$x + 17.15}]
    foreach level {3 4} {
        set emitter_stack [expr {$emitter_stack + [via_field $level $x1 -0.45 $x2 [expr {$emitter_top - 0.2}]]}]
    }
    set emitter_stack [expr {$emitter_stack + [via_field 5 $x1 [expr {$emitter_tm1 + 0.5}] $x2 [expr {$emitter_top - 0.5}]]}]
    set emitter_stack [expr {$emitter_stack + [via_field 6 $x1 [expr {$emitter_tm2 + 0.1}] $x2 [expr {$emitter_top - 0.1}]]}]

    # Base bar widened on Metal1 and taken up along its length
    rect metal1 [expr {$x - 0.975}] -2.6 [expr {$x + 17.625}] -1.02
    set base_stack [expr {$base_stack + [via_field 1 [expr {$x - 0.8}] -2.45 [expr {$x + 17.45}] -1.15]}]

    # Base stack
    foreach level {2 3 4} {
        set base_stack [expr {$base_stack + [via_field $level $x1 [expr {$base_bottom + 0.2}] $x2 [expr {$base_metal - 0.25}]]}]
    }
    set base_stack [expr {$base_stack + [via_field 5 $x1 [expr {$base_bottom + 0.5}] $x2 [expr {$base_tm1 - 0.5}]]}]
    set base_stack [expr {$base_stack + [via_field 6 $x1 [expr {$base_bottom + 0.1}] $x2 [expr {$base_tm2 - 0.1}]]}]
}

# STRAPS
set base_left [expr {$pitch - 0.975}]
set base_right [expr {$active * $pitch + 17.625}]
foreach layer {metal3 metal4 metal5} {
    rect $layer -1.0 -0.65 $xend $emitter_top
    rect $layer $base_left $base_bottom $base_right $base_metal
}
rect metal6 -1.0 $emitter_tm1 $xend $emitter_top
rect metal7 -1.0 $emitter_tm2 $xend $emitter_top
rect metal2 $base_left $base_bottom $base_right -1.15
rect metal6 $base_left $base_bottom $base_right $base_tm1
rect metal7 $base_left $base_bottom $base_right $base_tm2
rect metal2 [expr {$pitch - 1.0}] 3.0 [expr {$xend + 6.0}] 5.0

# SUBSTRATE TAP
place ptap_row tap -2.0 -10.0

# LOAD
set rx [expr {$xend + $rp_gap}]
set rp_bottom [expr {$rp_top - $rp_width}]
place rppd_${rp_width}x$rp_length rp $rx $rp_top 90
rect metal1 [expr {$rx - 2.0}] [expr {$rp_bottom + 0.02}] [expr {$rx - 0.13}] [expr {$rp_top - 0.02}]
rect via1 [expr {$rx - 1.8}] 3.2 [expr {$rx - 0.4}] 4.8
set rr [expr {$rx + $rp_length}]
rect metal1 [expr {$rr + 0.13}] [expr {$rp_bottom + 0.02}] [expr {$rr + 2.0}] [expr {$rp_top - 0.02}]
rect via1 [expr {$rr + 0.4}] [expr {$rp_bottom + 1.2}] [expr {$rr + 1.8}] [expr {$rp_top - 1.2}]
rect metal2 [expr {$rr + 0.2}] [expr {$rp_bottom + 1.0}] [expr {$rr + 2.0}] [expr {$rp_top - 1.0}]

# PORTS
# in and vss are taken out at the middle of their TopMetal2 straps.
set middle [expr {4.5 * $pitch + 8.325}]
pin in metal7 [expr {$middle - 2.0}] [expr {$base_bottom + 1.0}] [expr {$middle + 2.0}] [expr {$base_tm2 - 1.0}]
pin vss metal7 [expr {$middle - 2.0}] [expr {$emitter_tm2 + 1.0}] [expr {$middle + 2.0}] [expr {$emitter_top - 1.0}]
pin col metal2 [expr {$xend + 0.5}] 3.0 [expr {$xend + 2.5}] 5.0
pin vdd metal2 [expr {$rr + 0.2}] [expr {$rp_bottom + 1.0}] [expr {$rr + 2.0}] [expr {$rp_top - 1.0}]

# STRAP RESISTANCE
# Each device reaches its TopMetal2 strap through its own via stack, and the
# lateral path is TopMetal2 alone, from the middle of each device to the port
# in the middle of the row. Taps on either side of the port share no path, so
# the effective resistance is the mean over device pairs of the strap they
# share, plus the mean stack over N. Metal3 to TopMetal1 also carry lateral
# current, so the figures are upper bounds.
proc strap_ohm {stacks ohm_per_um positions port} {
    set count [llength $positions]
    set shared 0.0
    foreach a $positions {
        foreach b $positions {
            if {($a - $port) * ($b - $port) > 0} {
                set shared [expr {$shared + min(abs($a - $port), abs($b - $port))}]
            }
        }
    }
    return [expr {$stacks / ($count * $count) + $ohm_per_um * $shared / ($count * $count)}]
}

set positions {}
for {set i 1} {$i <= $active} {incr i} { lappend positions [expr {$i * $pitch + 8.325}] }
set emitter_width [expr {$emitter_top - $emitter_tm2}]
set base_width [expr {$base_tm2 - $base_bottom}]
set strap_emitter [strap_ohm $emitter_stack [expr {$topmetal2_sheet / $emitter_width}] $positions $middle]
set strap_base [strap_ohm $base_stack [expr {$topmetal2_sheet / $base_width}] $positions $middle]
puts [format "strap_emitter_ohm = %.4f" $strap_emitter]
puts [format "strap_base_ohm = %.4f" $strap_base]

# Ladder values for a deck with the devices along the straps
puts [format "emitter_stack_ohm = %.4f" [expr {$emitter_stack / $active}]]
puts [format "emitter_pitch_ohm = %.4f" [expr {$topmetal2_sheet * $pitch / $emitter_width}]]
puts [format "base_stack_ohm = %.4f" [expr {$base_stack / $active}]]
puts [format "base_pitch_ohm = %.4f" [expr {$topmetal2_sheet * $pitch / $base_width}]]

finish_cell hbt_stage
quit -noprompt

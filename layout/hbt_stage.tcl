source layout/common.tcl
start_cell hbt_stage

set pitch 24.0
set count 10
set finger 1.85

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
        # Collector and base stubs
        rect metal1 [expr {$x + 7.3}] 1.02 [expr {$x + 9.35}] 5.0
        rect via1 [expr {$x + 7.5}] 3.2 [expr {$x + 9.15}] 4.8
        rect metal1 [expr {$x + 7.3}] -6.0 [expr {$x + 9.35}] -1.02
        rect via1 [expr {$x + 7.5}] -5.8 [expr {$x + 9.15}] -4.2
    }

    # Emitter strap drop
    rect via2 [expr {$x - 0.6}] -0.45 [expr {$x + 17.25}] 0.45
}

# STRAPS
set xend [expr {($count - 1) * $pitch + 17.6}]
rect metal3 -1.0 -0.6 [expr {$xend + 8.0}] 0.6
rect metal2 [expr {$pitch - 1.0}] 3.0 [expr {$xend + 6.0}] 5.0
rect metal2 [expr {$pitch - 1.0}] -6.0 [expr {($count - 2) * $pitch + 18.6}] -4.0

# SUBSTRATE TAP
place ptap_row tap -2.0 -10.0

# LOAD R_P IN LINE WITH THE ROW
set rx [expr {$xend + 4.0}]
place rppd_6x52 rp $rx 5.0 90
rect metal1 [expr {$rx - 2.0}] -0.98 [expr {$rx - 0.13}] 4.98
rect via1 [expr {$rx - 1.8}] 3.2 [expr {$rx - 0.4}] 4.8
rect metal1 [expr {$rx + 52.13}] -0.98 [expr {$rx + 54.0}] 4.98
rect via1 [expr {$rx + 52.4}] 0.2 [expr {$rx + 53.8}] 3.8
rect metal2 [expr {$rx + 52.2}] 0.0 [expr {$rx + 54.0}] 4.0

# PORTS
pin in metal2 [expr {$pitch - 1.0}] -6.0 [expr {$pitch + 1.0}] -4.0
pin col metal2 [expr {$xend - 2.0}] 3.0 $xend 5.0
pin vdd metal2 [expr {$rx + 52.2}] 0.0 [expr {$rx + 54.0}] 4.0
pin vss metal3 -1.0 -0.6 1.0 0.6

finish_cell hbt_stage
quit -noprompt

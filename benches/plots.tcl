#!/usr/bin/env tclsh
# Usage: tclsh benches/plots.tcl RUN_FOLDER OUT_FOLDER, from the project root.
# Draws the datasheet curves from one fe run folder of signoff.

lassign $argv run out
if {$run eq "" || $out eq "" || ![file isdirectory $run]} {
    error "usage: tclsh benches/plots.tcl RUN_FOLDER OUT_FOLDER"
}
lappend auto_path [file join [pwd] tcl]
package require akari::measure
package require akari::bench
file mkdir $out
set label [file tail $run]

# PULSE RESPONSE
lassign [measure::read_wrdata [file join $run pulse0.txt] 2] t y
set base [measure::baseline $t $y 0.9e-6]
set channel [open [file join $out pulse.dat] w]
foreach time $t value $y {
    if {$time >= 0.9e-6 && $time <= 4e-6} {
        puts $channel [format "%.6g %.6g" [expr {($time - 1e-6)*1e6}] [expr {($value - $base)*1e3}]]
    }
}
close $channel

# LOOP GAIN
lassign [measure::read_wrdata [file join $run loop.txt] 9] f v1r v1i i1r i1i v2r v2i i2r i2i
lassign [measure::tian_loop_gain [bench::complex $v1r $v1i] [bench::complex $i1r $i1i] \
    [bench::complex $v2r $v2i] [bench::complex $i2r $i2i]] re im
set channel [open [file join $out loop.dat] w]
set previous ""
foreach frequency $f r $re i $im {
    set phase [expr {atan2($i, $r)*180/acos(-1)}]
    if {$previous ne ""} {
        set phase [expr {$phase - 360*round(($phase - $previous)/360)}]
    }
    set previous $phase
    puts $channel [format "%.6g %.6g %.6g" $frequency [expr {20*log10(hypot($r, $i))}] $phase]
}
close $channel

set script [file join $out plots.gp]
set channel [open $script w]
puts $channel [join [list \
    "set terminal pngcairo noenhanced size 640,400 font ',10'" \
    "set grid" \
    "set output '[file join $out pulse.png]'" \
    "set title 'Single photoelectron, 0.4 pC ($label, schematic)'" \
    "set xlabel 'time after the pulse (us)'" \
    "set ylabel 'outn - outp (mV)'" \
    "plot '[file join $out pulse.dat]' using 1:2 with lines lw 2 notitle" \
    "set output '[file join $out loop.png]'" \
    "set title 'Loop gain by Tian probe ($label, schematic)'" \
    "set logscale x" \
    "set xlabel 'frequency (Hz)'" \
    "set ylabel '|T| (dB)'" \
    "set y2label 'phase of T (deg)'" \
    "set ytics nomirror" \
    "set y2tics" \
    "plot '[file join $out loop.dat]' using 1:2 with lines lw 2 title '|T|', '' using 1:3 axes x1y2 with lines lw 2 title 'phase'"] \n]
close $channel
exec gnuplot $script
file delete $script [file join $out pulse.dat] [file join $out loop.dat]

#!/usr/bin/env tclsh
# Usage: tclsh benches/plots.tcl SPEC_FOLDER RECORDS_FOLDER OUT_FOLDER LABEL, from the project root.
# Draws the datasheet curves from the fe runs of one sign-off run (its spec
# folder) and from the model records of make model-records. LABEL names the run.

lassign $argv spec records out label
if {$label eq "" || ![file isdirectory $spec] || ![file isdirectory $records]} {
    error "usage: tclsh benches/plots.tcl SPEC_FOLDER RECORDS_FOLDER OUT_FOLDER LABEL"
}
lappend auto_path [file join [pwd] tcl]
package require akari::measure
package require akari::bench
file mkdir $out
set scratch [file join $out scratch]
file mkdir $scratch

proc run_file {spec point name} {
    set path [file join $spec fe $point $name]
    if {![file isfile $path]} {
        error "plots: missing $path"
    }
    return $path
}

# PULSES AT 5, 10 AND 20 NF
set pulseCurves {}
foreach cd {5 10 20} {
    lassign [measure::read_wrdata [run_file $spec tt_cd_${cd}n pulse0.txt] 2] t y
    set base [measure::baseline $t $y 0.9e-6]
    set data [file join $scratch pulse_$cd.dat]
    set channel [open $data w]
    foreach time $t value $y {
        if {$time >= 0.9e-6 && $time <= 4e-6} {
            puts $channel [format "%.6g %.6g" [expr {($time - 1e-6)*1e6}] [expr {($value - $base)*1e3}]]
        }
    }
    close $channel
    lappend pulseCurves "'$data' using 1:2 with lines lw 2 title '$cd nF'"
}

# INPUT NOISE AT 20 NF
set noiseCurves {}
foreach corner {tt ss_hot} {
    lassign [measure::read_wrdata [run_file $spec ${corner}_cd_20n noise.txt] 3] f - inoise
    set data [file join $scratch noise_$corner.dat]
    set channel [open $data w]
    foreach frequency $f density $inoise {
        puts $channel [format "%.6g %.6g" $frequency [expr {$density*1e9}]]
    }
    close $channel
    lappend noiseCurves "'$data' using 1:2 with lines lw 2 title '[string map {_ { }} $corner]'"
}

# LOOP GAIN AT 10 NF
lassign [measure::read_wrdata [run_file $spec tt_cd_10n loop.txt] 9] f v1r v1i i1r i1i v2r v2i i2r i2i
lassign [measure::tian_loop_gain [bench::complex $v1r $v1i] [bench::complex $i1r $i1i] \
    [bench::complex $v2r $v2i] [bench::complex $i2r $i2i]] re im
set loopData [file join $scratch loop.dat]
set channel [open $loopData w]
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

# S/N AGAINST C_D ON THE MODEL
set snrCurves {}
foreach corner {tt ss_hot ss_cold ff_cold} {
    set path [file join $records sweep_$corner.csv]
    if {![file isfile $path]} {
        error "plots: missing $path"
    }
    set data [file join $scratch snr_$corner.dat]
    set input [open $path]
    set output [open $data w]
    gets $input
    while {[gets $input line] >= 0} {
        puts $output [join [split $line ,] " "]
    }
    close $input
    close $output
    set name [string map {_ { }} $corner]
    lappend snrCurves "'$data' using 1:6 with linespoints lw 2 title '$name, 300 kHz low-pass'"
    lappend snrCurves "'$data' using 1:7 with linespoints lw 1 dashtype 2 title '$name, optimum filter'"
}

set script [file join $scratch plots.gp]
set channel [open $script w]
puts $channel [join [list \
    "set terminal pngcairo noenhanced size 640,400 font ',10'" \
    "set grid" \
    "set output '[file join $out pulse.png]'" \
    "set title 'Single photoelectron, 0.4 pC, tt, code 0 ($label, extracted core)'" \
    "set xlabel 'time after the pulse (us)'" \
    "set ylabel 'outn - outp (mV)'" \
    "plot [join $pulseCurves {, }]" \
    "set output '[file join $out noise.png]'" \
    "set title 'Input-referred noise, 20 nF ($label, extracted core)'" \
    "set logscale xy" \
    "set xlabel 'frequency (Hz)'" \
    "set ylabel 'noise (nV/rtHz)'" \
    "plot [join $noiseCurves {, }]" \
    "unset logscale y" \
    "set output '[file join $out loop.png]'" \
    "set title 'Loop gain by Tian probe, tt, 10 nF ($label, extracted core)'" \
    "set xlabel 'frequency (Hz)'" \
    "set ylabel '|T| (dB)'" \
    "set y2label 'phase of T (deg)'" \
    "set ytics nomirror" \
    "set y2tics" \
    "plot '$loopData' using 1:2 with lines lw 2 title '|T|', '' using 1:3 axes x1y2 with lines lw 2 title 'phase'" \
    "unset y2tics" \
    "unset y2label" \
    "set ytics mirror" \
    "set output '[file join $out snr.png]'" \
    "set title 'Single-photoelectron S/N against C_D (model, make model-records)'" \
    "set logscale xy" \
    "set xlabel 'C_D (nF)'" \
    "set ylabel 'S/N'" \
    "set key top right" \
    "plot [join $snrCurves {, }]"] \n]
close $channel
exec gnuplot $script
file delete -force $scratch

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set testsDirectory [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $testsDirectory] tcl]
package require akari::measure 1.0

# Generated inputs and ngspice runs go to a folder of this process only.
set scratch [file join $testsDirectory cases scratch-[pid]]
configure -tmpdir $scratch

set pi [expr {acos(-1)}]

# HELPERS

# Expected value is a list of value and absolute tolerance, one pair per number.
proc Within {expected actual} {
    if {[catch {llength $actual} count] || [llength $expected] != 2*$count} {
        return 0
    }
    foreach {value tolerance} $expected number $actual {
        if {![string is double -strict $number] || abs($number - $value) > $tolerance} {
            return 0
        }
    }
    return 1
}
customMatch within Within

# Uneven steps around the nominal one, as ngspice's step control gives.
proc Times {stop step} {
    set times {}
    set time 0.0
    set index 0
    while {$time <= $stop} {
        lappend times $time
        set time [expr {$time + $step*(1 + 0.6*sin(0.37*$index))}]
        incr index
    }
    return $times
}

# second-order step on a slow decay, starting at t0
proc SecondOrder {t zeta {t0 200e-9} {tau 5e-6}} {
    set wn [expr {2*$::pi*5e6}]
    set wd [expr {$wn*sqrt(1 - $zeta**2)}]
    set ratio [expr {$zeta/sqrt(1 - $zeta**2)}]
    lmap time $t {
        set x [expr {$time - $t0}]
        if {$x <= 0} {
            expr {0.0}
        } else {
            expr {(1 - exp(-$zeta*$wn*$x)*(cos($wd*$x) + $ratio*sin($wd*$x)))*exp(-$x/$tau)}
        }
    }
}

proc Textbook {zeta} {
    expr {100*exp(-$::pi*$zeta/sqrt(1 - $zeta**2))}
}

proc Scale {values gain {offset 0.0}} {
    lmap value $values {expr {$offset + $gain*$value}}
}

proc LogSpace {first last perDecade} {
    set count [expr {int(round(log10($last/$first)*$perDecade))}]
    set values {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend values [expr {$first*10**(log10($last/$first)*$index/$count)}]
    }
    return $values
}

# loop gain from tables of dB and degrees
proc LoopGain {gains phases} {
    set re {}
    set im {}
    foreach gain $gains phase $phases {
        set magnitude [expr {10**($gain/20.0)}]
        lappend re [expr {$magnitude*cos($phase*$::pi/180)}]
        lappend im [expr {$magnitude*sin($phase*$::pi/180)}]
    }
    return [list $re $im]
}

# READ_WRDATA

test wrdata-1.1 {two vectors with vector names from ngspice} -body {
    measure::read_wrdata [file join $testsDirectory cases wrdata_two_vectors.txt] 4
} -result {{0.00000000e+00 1.00000000e-09 2.00000000e-09} {0.00000000e+00 5.00000000e-01 1.00000000e+00} {0.00000000e+00 1.00000000e-09 2.00000000e-09} {0.00000000e+00 1.83946006e-01 5.67650077e-01}}

test wrdata-1.2 {same data without the header line} -setup {
    set path [makeFile " 0.0  1.5e-3\n 1.0e-9 -2.5e-3\n" plain.txt]
} -body {
    measure::read_wrdata $path
} -result {{0.0 1.0e-9} {1.5e-3 -2.5e-3}}

test wrdata-1.3 {missing file fails} -body {
    measure::read_wrdata [file join $scratch no_such_file.txt]
} -returnCodes error -match glob -result {*no such file*}

test wrdata-1.4 {empty file fails} -setup {
    set path [makeFile "" empty.txt]
} -body {
    measure::read_wrdata $path
} -returnCodes error -match glob -result {*no data*}

test wrdata-1.5 {header alone fails} -setup {
    set path [makeFile " time v(out)" header.txt]
} -body {
    measure::read_wrdata $path
} -returnCodes error -match glob -result {*no data*}

test wrdata-1.6 {garbled number fails} -setup {
    set path [makeFile " 0.0 1.0\n 1e-9 1.0x\n 2e-9 1.0\n" garbled.txt]
} -body {
    measure::read_wrdata $path
} -returnCodes error -match glob -result {*garbled.txt:2: "1.0x" is not a number}

test wrdata-1.7 {short line fails} -setup {
    set path [makeFile " 0.0 1.0\n 1e-9\n" short.txt]
} -body {
    measure::read_wrdata $path
} -returnCodes error -match glob -result {*short.txt:2: 1 columns, expected 2}

test wrdata-1.8 {column count other than asked fails} -setup {
    set path [makeFile " 0.0 1.0\n 1e-9 2.0\n" two.txt]
} -body {
    measure::read_wrdata $path 4
} -returnCodes error -match glob -result {*has 2 columns, expected 4}

test wrdata-1.9 {nan in the data fails} -setup {
    set path [makeFile " 0.0 1.0\n 1e-9 nan\n" nan.txt]
} -body {
    measure::read_wrdata $path
} -returnCodes error -match glob -result {*"nan" is not a number}

test wrdata-1.10 {header that disagrees with the data fails} -setup {
    set path [makeFile " time v(a) time\n 0.0 1.0\n" names.txt]
} -body {
    measure::read_wrdata $path
} -returnCodes error -match glob -result {*under a header of 3 names}

test wrdata-1.11 {vector names inside the data fail} -setup {
    set path [makeFile " time v(a)\n 0.0 1.0\n time v(a)\n 1e-9 2.0\n" twice.txt]
} -body {
    measure::read_wrdata $path
} -returnCodes error -match glob -result {*twice.txt:3: "time" is not a number}

# BASELINE AND PEAK

test baseline-1.1 {time-weighted level before t0} -body {
    measure::baseline {0 0.1 0.2 0.9 1.0 2.0} {0 0.1 0.2 0.9 5.0 5.0} 1.0
} -match within -result {0.45 1e-12}

test baseline-1.2 {no sample before t0 fails} -body {
    measure::baseline {1 2 3} {0 1 2} 0.5
} -returnCodes error -match glob -result {*no sample before t0*}

test peak-1.1 {larger bump first} -body {
    set t [Times 4e-6 5e-9]
    set y [lmap time $t {expr {exp(-((($time - 1e-6)/1e-7)**2)) + 0.6*exp(-((($time - 3e-6)/1e-7)**2))}}]
    set result [measure::peak $t $y]
    list [dict get $result value] [dict get $result time]
} -match within -result {1.0 1e-3 1e-6 5e-9}

test peak-1.2 {larger bump last} -body {
    set t [Times 4e-6 5e-9]
    set y [lmap time $t {expr {0.6*exp(-((($time - 1e-6)/1e-7)**2)) + exp(-((($time - 3e-6)/1e-7)**2))}}]
    set result [measure::peak $t $y]
    list [dict get $result value] [dict get $result time]
} -match within -result {1.0 1e-3 3e-6 5e-9}

test peak-1.3 {negative pulse, larger dip last, positive bump ignored} -body {
    set t [Times 4e-6 5e-9]
    set y [lmap time $t {expr {2.0*exp(-((($time - 0.5e-6)/1e-7)**2))
        - 0.6*exp(-((($time - 1e-6)/1e-7)**2)) - exp(-((($time - 3e-6)/1e-7)**2))}}]
    set result [measure::peak $t $y -1]
    list [dict get $result value] [dict get $result time]
} -match within -result {-1.0 1e-3 3e-6 5e-9}

test peak-1.4 {sign other than 1 or -1 fails} -body {
    measure::peak {0 1} {0 1} 2
} -returnCodes error -match glob -result {*sign must be 1 or -1*}

# LARGEST WHILE A GATE IS HIGH

# A collector that rises through 2.25 kohm as its current decays from 1 mA
# with 1 us: the bound is met when the current passes 10 uA, at 1 us ln 100.
test largest-while-1.1 {rising level read where the decaying gate crosses} -body {
    set t [Times 10e-6 20e-9]
    set gate [lmap time $t {expr {1e-3*exp(-$time/1e-6)}}]
    set y [lmap current $gate {expr {3.3 - 2250*$current}}]
    set result [measure::largest_while $t $y $gate 10e-6]
    list [dict get $result value] [dict get $result time] [dict get $result until]
} -match within -result {3.2775 1e-6 4.605e-6 2e-9 4.605e-6 2e-9}

test largest-while-1.2 {larger bump first, inside the gate} -body {
    set t [Times 4e-6 5e-9]
    set gate [lmap time $t {expr {$time < 3.5e-6 ? 1.0 : 0.0}}]
    set y [lmap time $t {expr {exp(-((($time - 1e-6)/1e-7)**2)) + 0.6*exp(-((($time - 3e-6)/1e-7)**2))}}]
    set result [measure::largest_while $t $y $gate 0.5]
    list [dict get $result value] [dict get $result time]
} -match within -result {1.0 1e-3 1e-6 5e-9}

test largest-while-1.3 {larger bump last, inside the gate} -body {
    set t [Times 4e-6 5e-9]
    set gate [lmap time $t {expr {$time < 3.5e-6 ? 1.0 : 0.0}}]
    set y [lmap time $t {expr {0.6*exp(-((($time - 1e-6)/1e-7)**2)) + exp(-((($time - 3e-6)/1e-7)**2))}}]
    set result [measure::largest_while $t $y $gate 0.5]
    list [dict get $result value] [dict get $result time]
} -match within -result {1.0 1e-3 3e-6 5e-9}

test largest-while-1.4 {a larger bump after the gate falls is not read} -body {
    set t [Times 4e-6 5e-9]
    set gate [lmap time $t {expr {$time < 2e-6 ? 1.0 : 0.0}}]
    set y [lmap time $t {expr {0.6*exp(-((($time - 1e-6)/1e-7)**2)) + exp(-((($time - 3e-6)/1e-7)**2))}}]
    dict get [measure::largest_while $t $y $gate 0.5] value
} -match within -result {0.6 1e-3}

test largest-while-1.5 {gate still above its level at the end fails} -body {
    measure::largest_while {0 1 2} {0 1 2} {1 1 1} 0.5
} -returnCodes error -match glob -result {*still above*}

test largest-while-1.6 {gate never above its level fails} -body {
    measure::largest_while {0 1 2} {0 1 2} {0 0 0} 0.5
} -returnCodes error -match glob -result {*never rises above*}

test largest-while-1.7 {gate of another length fails} -body {
    measure::largest_while {0 1 2} {0 1 2} {1 0} 0.5
} -returnCodes error -match glob -result {*differ in length*}

test largest-while-1.8 {garbled gate fails} -body {
    measure::largest_while {0 1 2} {0 1 2} {1 x 0} 0.5
} -returnCodes error -match glob -result {*not a finite number*}

# RISE TIME

test rise-1.1 {first-order rise gives 2.197 tau} -body {
    set tau 20e-9
    set t [Times 600e-9 1e-9]
    set y [lmap time $t {expr {$time < 50e-9 ? 0.0 : 1 - exp(-($time - 50e-9)/$tau)}}]
    expr {[measure::rise_time $t $y]/$tau}
} -match within -result {2.197 0.01}

test rise-1.2 {negative-going first-order rise on an offset} -body {
    set tau 20e-9
    set t [Times 600e-9 1e-9]
    set y [lmap time $t {expr {$time < 50e-9 ? 1.2 : 1.2 - 0.3*(1 - exp(-($time - 50e-9)/$tau))}}]
    expr {[measure::rise_time $t $y]/$tau}
} -match within -result {2.197 0.01}

test rise-1.3 {explicit baseline} -body {
    set tau 20e-9
    set t [Times 600e-9 1e-9]
    set y [lmap time $t {expr {0.5 + (1 - exp(-$time/$tau))}}]
    expr {[measure::rise_time $t $y 0.5]/$tau}
} -match within -result {2.197 0.01}

# first-order edge at start that returns to the baseline 1 us later
proc Box {t start tau amplitude} {
    lmap time $t {
        set x [expr {$time - $start}]
        expr {$x < 0 ? 0.0 : $x < 1e-6 ? $amplitude*(1 - exp(-$x/$tau))
            : $amplitude*(1 - exp(-1e-6/$tau))*exp(-($x - 1e-6)/5e-9)}
    }
}

test rise-1.4 {larger positive pulse first, smaller negative one later} -body {
    set t [Times 3.5e-6 0.2e-9]
    set y [lmap first [Box $t 50e-9 20e-9 1.0] second [Box $t 2e-6 5e-9 -0.5] {
        expr {$first + $second}
    }]
    expr {[measure::rise_time $t $y]/20e-9}
} -match within -result {2.197 0.02}

test rise-1.5 {larger negative pulse last} -body {
    set t [Times 3.5e-6 0.2e-9]
    set y [lmap first [Box $t 50e-9 20e-9 0.5] second [Box $t 2e-6 5e-9 -1.0] {
        expr {$first + $second}
    }]
    expr {[measure::rise_time $t $y]/5e-9}
} -match within -result {2.197 0.02}

test rise-1.6 {record starting on the pulse fails} -body {
    set t [Times 600e-9 1e-9]
    set y [lmap time $t {expr {exp(-$time/100e-9)}}]
    measure::rise_time $t $y 0.0
} -returnCodes error -match glob -result {*record starts above 10 %*}

test rise-1.7 {flat record fails} -body {
    measure::rise_time {0 1 2} {0.3 0.3 0.3}
} -returnCodes error -match glob -result {*flat record*}

# DECAYED STEP

test step-1.1 {exponential decay after the edge gives the step at the edge} -body {
    set t [Times 3e-6 2e-9]
    set y [lmap time $t {expr {$time < 1e-6 ? 0.0 : 0.079*exp(-($time - 1e-6)/7.6e-6)}}]
    measure::decayed_step $t $y 1e-6 7.6e-6 0.45e-6 0.75e-6
} -match within -result {0.079 1e-6}

test step-1.2 {ringing that has died before the window does not count} -body {
    set t [Times 2e-6 1e-9]
    set y [lmap time $t {
        set x [expr {$time - 0.2e-6}]
        expr {$x < 0 ? 0.0 : 0.05*(1 - exp(-$x/20e-9)*cos(2*$::pi*30e6*$x))*exp(-$x/1.6e-6)}
    }]
    measure::decayed_step $t $y 0.2e-6 1.6e-6 0.5e-6 0.75e-6
} -match within -result {0.05 1e-5}

test step-1.3 {window past the record fails} -body {
    measure::decayed_step {0 1e-6 2e-6} {0 1 1} 1e-6 1e-6 0.5e-6 1.5e-6
} -returnCodes error -match glob -result {*before the window's end*}

test step-1.4 {empty window fails} -body {
    measure::decayed_step {0 1e-6 2e-6} {0 1 1} 1e-6 1e-6 0.5e-6 0.5e-6
} -returnCodes error -match glob -result {*not after its start*}

# DIFFERENCE

test difference-1.1 {a reference on other time points is interpolated} -body {
    set tRef [Times 1e-6 3e-9]
    set yRef [lmap time $tRef {expr {0.2 + 1e5*$time}}]
    set t [Times 0.9e-6 1e-9]
    set y [lmap time $t {expr {0.2 + 1e5*$time + ($time > 0.5e-6 ? 0.01 : 0)}}]
    set d [measure::difference $t $y $tRef $yRef]
    list [lindex $d 10] [lindex $d end]
} -match within -result {0 1e-12 0.01 1e-12}

test difference-1.2 {a reference shorter than the record fails} -body {
    measure::difference {0 1 2} {0 0 0} {0 1} {0 0}
} -returnCodes error -match glob -result {*not the record's*}

# OVERSHOOT

foreach zeta {0.4 0.6 0.8} {
    test overshoot-1.$zeta "second-order step, zeta $zeta, on a 5 us decay" -body {
        set t [Times 5.5e-6 2e-9]
        measure::overshoot $t [SecondOrder $t $zeta]
    } -match within -result [list [Textbook $zeta] 1.0]

    test overshoot-2.$zeta "negative-going second-order step, zeta $zeta" -body {
        set t [Times 5.5e-6 2e-9]
        measure::overshoot $t [Scale [SecondOrder $t $zeta] -0.2 0.9]
    } -match within -result [list [Textbook $zeta] 1.0]
}

test overshoot-3.1 {exponential decay with a 1 ns rise reads 0} -body {
    set t [Times 2e-6 0.1e-9]
    set y [lmap time $t {expr {$time < 50e-9 ? 0.0
        : (1 - exp(-($time - 50e-9)/1e-9))*exp(-($time - 50e-9)/3e-6)}}]
    measure::overshoot $t $y
} -match within -result {0.1 0.1}

test overshoot-3.2 {negative exponential decay reads 0} -body {
    set t [Times 2e-6 0.1e-9]
    set y [lmap time $t {expr {$time < 50e-9 ? 0.4
        : 0.4 - 0.05*(1 - exp(-($time - 50e-9)/1e-9))*exp(-($time - 50e-9)/3e-6)}}]
    measure::overshoot $t $y
} -match within -result {0.1 0.1}

# two bumps on the decay, so the larger one must win in either order
proc Bumps {t first second} {
    lmap time $t {
        expr {(1 - exp(-$time/10e-9) + $first*exp(-((($time - 100e-9)/10e-9)**2))
            + $second*exp(-((($time - 200e-9)/10e-9)**2)))*exp(-$time/5e-6)}
    }
}

test overshoot-4.1 {larger excess first} -body {
    set t [Times 3e-6 0.5e-9]
    measure::overshoot $t [Bumps $t 0.06 0.03]
} -match within -result {6.0 0.3}

test overshoot-4.2 {larger excess last} -body {
    set t [Times 3e-6 0.5e-9]
    measure::overshoot $t [Bumps $t 0.03 0.06]
} -match within -result {6.0 0.3}

test overshoot-5.1 {tail window given in seconds after the peak} -body {
    set t [Times 5.5e-6 2e-9]
    measure::overshoot $t [SecondOrder $t 0.6] -from 1e-6 -to 3e-6
} -match within -result [list [Textbook 0.6] 1.0]

test overshoot-5.2 {tail window past the record fails} -body {
    set t [Times 5.5e-6 2e-9]
    measure::overshoot $t [SecondOrder $t 0.6] -from 1e-6 -to 8e-6
} -returnCodes error -match glob -result {*after the record*}

test overshoot-5.3 {unknown option fails} -body {
    measure::overshoot {0 1 2} {0 1 1} -window 1
} -returnCodes error -match glob -result {*unknown option "-window"*}

test overshoot-5.4 {tail that does not decay fails} -body {
    set t [Times 2e-6 1e-9]
    set y [lmap time $t {expr {$time < 50e-9 ? 0.0 : 1 - exp(-($time - 50e-9)/10e-9)}}]
    measure::overshoot $t $y -from 100e-9 -to 1e-6
} -returnCodes error -match glob -result {*does not decay*}

# LOW-PASS AND NOISE

test lowpass-1.1 {ramp through the filter is exact on coarse uneven steps} -body {
    set fc 1e6
    set tau [expr {1/(2*$pi*$fc)}]
    set t {0 0.3e-6 0.35e-6 1.2e-6 2e-6}
    set output [measure::lowpass $t [Scale $t 1e6] $fc]
    lmap time $t value $output {expr {$value - 1e6*($time - $tau*(1 - exp(-$time/$tau)))}}
} -match within -result {0 1e-12 0 1e-12 0 1e-12 0 1e-12 0 1e-12}

test lowpass-1.2 {step response after one time constant} -body {
    set fc 300e3
    set tau [expr {1/(2*$pi*$fc)}]
    set t [list 0 1e-12 [expr {$tau + 1e-12}]]
    lindex [measure::lowpass $t {0 1 1} $fc] end
} -match within -result [list [expr {1 - exp(-1)}] 1e-6]

test lowpass-1.3 {output starts settled on the first sample} -body {
    measure::lowpass {0 1e-7 5e-7} {0.7 0.7 0.7} 300e3
} -match within -result {0.7 1e-12 0.7 1e-12 0.7 1e-12}

test noise-1.1 {white density without a filter} -body {
    measure::noise_rms {1e3 1e4 1e6 1e7} {4e-9 4e-9 4e-9 4e-9}
} -match within -result [list [expr {4e-9*sqrt(1e7 - 1e3)}] 1e-15]

test noise-1.2 {trapezoid runs on the power density} -body {
    set f [LogSpace 1e3 1e7 3]
    measure::noise_rms $f [lmap frequency $f {expr {2e-12*sqrt($frequency)}}]
} -match within -result [list [expr {2e-12*sqrt((1e14 - 1e6)/2)}] 1e-15]

test noise-1.3 {white density through a first-order low-pass} -body {
    set f [LogSpace 1e3 1e8 40]
    expr {[measure::noise_rms $f [lmap frequency $f {expr {20e-9}}] 300e3]
        /(20e-9*sqrt(300e3*(atan(1e8/300e3) - atan(1e3/300e3))))}
} -match within -result {1.0 0.001}

test noise-1.4 {negative density fails} -body {
    measure::noise_rms {1 2} {1e-9 -1e-9}
} -returnCodes error -match glob -result {*negative noise density*}

# S/N

# RC pulse of 5 mV with tau_d = 1 us through fc = 300 kHz, in 20 nV/rtHz
# from 1 kHz to 100 MHz.
proc Snr {polarity} {
    set amplitude 5e-3
    set tauD 1e-6
    set fc 300e3
    set tauF [expr {1/(2*$::pi*$fc)}]
    set t [Times 12e-6 10e-9]
    set y [lmap time $t {
        expr {$time < 1e-6 ? 0.8 : 0.8 + $polarity*$amplitude*exp(-($time - 1e-6)/$tauD)}
    }]

    # step edge 1 ps wide
    set index [lsearch -bisect -real $t 1e-6]
    set t [linsert $t $index+1 1e-6 1.000001e-6]
    set y [linsert $y $index+1 0.8 [expr {0.8 + $polarity*$amplitude}]]

    set f [LogSpace 1e3 1e8 40]
    set density [lmap frequency $f {expr {20e-9}}]
    set peakTime [expr {$tauD*$tauF*log($tauD/$tauF)/($tauD - $tauF)}]
    set signal [expr {$amplitude*$tauD/($tauD - $tauF)
        *(exp(-$peakTime/$tauD) - exp(-$peakTime/$tauF))}]
    set noise [expr {20e-9*sqrt($fc*(atan(1e8/$fc) - atan(1e3/$fc)))}]
    return [expr {[measure::snr $t $y $f $density $fc]/($signal/$noise)}]
}

test snr-1.1 {RC pulse in white noise against the closed form} -body {
    Snr 1
} -match within -result {1.0 0.01}

test snr-1.2 {negative RC pulse} -body {
    Snr -1
} -match within -result {1.0 0.01}

# OPTIMUM FILTER

test spectrum-1.1 {unit-area pulse has unit spectrum at DC} -body {
    lassign [measure::pulse_spectrum 0 1e-9 10e-9] re im
    list [format %.6f $re] [format %.6f [expr {abs($im)}]]
} -result {1.000000 0.000000}

# direct sum of the pulse's transform at 10 MHz, 1 ps steps
test spectrum-1.2 {pulse spectrum against a numerical transform} -body {
    set w [expr {2*$::pi*10e6}]
    set re 0.0
    set im 0.0
    for {set k 0} {$k < 400000} {incr k} {
        set time [expr {($k + 0.5)*1e-12}]
        set p [expr {$time < 1e-9 ? $time/1e-9 : exp(-($time - 1e-9)/10e-9)}]
        set re [expr {$re + $p*cos($w*$time)*1e-12}]
        set im [expr {$im - $p*sin($w*$time)*1e-12}]
    }
    lassign [measure::pulse_spectrum 10e6 1e-9 10e-9] r i
    expr {hypot($r - $re/10.5e-9, $i - $im/10.5e-9)/hypot($r, $i)}
} -match within -result {0.0 1e-3}

# exponential pulse A exp(-t/tau) in white noise: (S/N)^2 = A^2 tau/N^2
test optimum-1.1 {matched filter S/N of an exponential pulse in white noise} -body {
    set tau 1e-6
    set f [LogSpace 1 1e10 60]
    set signal [lmap frequency $f {expr {0.01*$tau/hypot(1, 2*$::pi*$frequency*$tau)}}]
    set density [lmap frequency $f {expr {1e-8}}]
    expr {[measure::optimum_snr $f $signal $density]/(0.01*sqrt($tau)/1e-8)}
} -match within -result {1.0 0.01}

test optimum-1.2 {zero noise density is refused} -body {
    measure::optimum_snr {1 2} {1 1} {1e-9 0}
} -returnCodes error -match glob -result {*must be positive*}

# PHASE MARGIN

# two-pole loop gain, 1000 at DC, poles at 1 kHz and 1 MHz
proc TwoPole {f sign} {
    set re {}
    set im {}
    foreach frequency $f {
        set x1 [expr {$frequency/1e3}]
        set x2 [expr {$frequency/1e6}]
        set denominator [expr {(1 + $x1**2)*(1 + $x2**2)}]
        lappend re [expr {$sign*1000*(1 - $x1*$x2)/$denominator}]
        lappend im [expr {-$sign*1000*($x1 + $x2)/$denominator}]
    }
    return [list $re $im]
}
set a [expr {1/1e6 + 1/1e12}]
set b [expr {1/1e18}]
set crossing [expr {sqrt((-$a + sqrt($a*$a - 4*$b*(1 - 1e6)))/(2*$b))}]
set margin [expr {180 - (atan($crossing/1e3) + atan($crossing/1e6))*180/$pi}]

test pm-1.1 {two-pole loop gain against the closed form} -body {
    set f [LogSpace 10 1e9 100]
    lassign [TwoPole $f 1] re im
    set result [measure::phase_margin $f $re $im]
    list [expr {[dict get $result f_hz]/$crossing}] [dict get $result pm_deg] \
        [dict get $result crossings]
} -match within -result [list 1.0 0.005 $margin 0.1 1 0]

test pm-1.2 {sign-flipped loop gain reads 180 degrees less, a negative margin} -body {
    set f [LogSpace 10 1e9 100]
    lassign [TwoPole $f -1] re im
    dict get [measure::phase_margin $f $re $im] pm_deg
} -match within -result [list [expr {$margin - 180}] 0.1]

test pm-1.3 {one-pole loop negative at DC fails a 45 degree limit} -body {
    set f [LogSpace 10 1e9 100]
    set re {}
    set im {}
    foreach frequency $f {
        set x [expr {$frequency/1e4}]
        lappend re [expr {-300/(1 + $x*$x)}]
        lappend im [expr {300*$x/(1 + $x*$x)}]
    }
    set pm [dict get [measure::phase_margin $f $re $im] pm_deg]
    list [expr {$pm < 45}] $pm
} -match within -result [list 1 0 [expr {-atan(sqrt(300.0*300 - 1))*180/$pi}] 0.01]

test pm-2.1 {worse crossing first} -body {
    lassign [LoopGain {30 10 -10 -10 10} {-10 -100 -150 -120 -90}] re im
    set f {1e3 1e4 1e5 1e6 1e7}
    concat {*}[measure::unity_crossings $f $re $im] \
        [dict values [measure::phase_margin $f $re $im]]
} -match within -result [list \
    [expr {10**4.5}] 1 55 1e-9 [expr {10**6.5}] 1 75 1e-9 \
    55 1e-9 [expr {10**4.5}] 1 2 0]

test pm-2.2 {worse crossing last} -body {
    lassign [LoopGain {30 10 -10 -10 10} {-10 -60 -90 -150 -160}] re im
    set f {1e3 1e4 1e5 1e6 1e7}
    concat {*}[measure::unity_crossings $f $re $im] \
        [dict values [measure::phase_margin $f $re $im]]
} -match within -result [list \
    [expr {10**4.5}] 1 105 1e-9 [expr {10**6.5}] 1 25 1e-9 \
    25 1e-9 [expr {10**6.5}] 1 2 0]

test pm-2.3 {phase unwrapped past -180 degrees} -body {
    lassign [LoopGain {40 20 10 -10} {-90 -150 -190 -200}] re im
    dict get [measure::phase_margin {1e4 1e5 1e6 1e7} $re $im] pm_deg
} -match within -result {-15 1e-9}

test pm-2.4 {crossing interpolated in log f and dB} -body {
    lassign [LoopGain {20 -20} {-90 -130}] re im
    lindex [measure::unity_crossings {1e6 1e8} $re $im] 0
} -match within -result {1e7 1e-3 70 1e-9}

test pm-2.5 {no unity crossing fails} -body {
    lassign [LoopGain {40 30 20 10} {-20 -60 -90 -100}] re im
    measure::phase_margin {1e3 1e4 1e5 1e6} $re $im
} -returnCodes error -match glob -result {*never crosses 1*}

test pm-2.6 {no crossing is an empty list for unity_crossings} -body {
    lassign [LoopGain {40 30} {-20 -60}] re im
    measure::unity_crossings {1e3 1e4} $re $im
} -result {}

# TIAN PROBE IN NGSPICE

# Two-pole loop of ideal elements: gm from n1 to n2, R1 C1 on n1, R2 C2 on n2,
# R3 from n2 to the probe node x, and the probe from x back to n1. Analytic
# return ratio T = gm Z1 Z2 / (Z1 + Z2 + R3), positive at DC.
proc TianRun {run} {
    set ngspice [auto_execok ngspice]
    if {$ngspice eq ""} {
        error "ngspice is not on PATH"
    }
    lassign [expr {$run == 1 ? {1 0} : {0 1}}] voltage current
    set deck [tcltest::makeFile [join [list \
        "tian probe run $run" \
        "G1 n2 0 n1 0 10m" \
        "R1 n1 0 10k" \
        "C1 n1 0 10p" \
        "R2 n2 0 10k" \
        "C2 n2 0 2p" \
        "R3 n2 x 1k" \
        "Vi x n1 DC 0 AC $voltage" \
        "Ii 0 x DC 0 AC $current" \
        ".control" \
        "set num_threads=1" \
        "set wr_vecnames" \
        "ac dec 10 10k 100Meg" \
        "wrdata tian$run.txt v(x) i(vi)" \
        "quit" \
        ".endc" \
        ".end"] \n] tian$run.cir]
    set directory [tcltest::temporaryDirectory]
    set log [file join $directory tian$run.log]
    set data [file join $directory tian$run.txt]
    set here [pwd]
    cd $directory
    try {
        exec {*}$ngspice -b $deck >& $log
    } on error message {
        set channel [open $log]
        set text [read $channel]
        close $channel
        error "ngspice run $run failed: $message\n[join [lrange [split $text \n] end-15 end] \n]"
    } finally {
        cd $here
    }
    lassign [measure::read_wrdata $data 6] frequency vr vi - ir ii
    file delete $log $data
    return [list $frequency [lmap r $vr i $vi {list $r $i}] [lmap r $ir i $ii {list $r $i}]]
}

proc TianExact {frequency} {
    set w [expr {2*$::pi*$frequency}]

    # Z1 = R1/(1 + jwR1C1), Z2 likewise
    set a1 [expr {$w*1e4*10e-12}]
    set z1r [expr {1e4/(1 + $a1**2)}]
    set z1i [expr {-1e4*$a1/(1 + $a1**2)}]
    set a2 [expr {$w*1e4*2e-12}]
    set z2r [expr {1e4/(1 + $a2**2)}]
    set z2i [expr {-1e4*$a2/(1 + $a2**2)}]

    set nr [expr {10e-3*($z1r*$z2r - $z1i*$z2i)}]
    set ni [expr {10e-3*($z1r*$z2i + $z1i*$z2r)}]
    set dr [expr {$z1r + $z2r + 1e3}]
    set di [expr {$z1i + $z2i}]
    set denominator [expr {$dr*$dr + $di*$di}]
    return [list [expr {($nr*$dr + $ni*$di)/$denominator}] \
        [expr {($ni*$dr - $nr*$di)/$denominator}]]
}

test tian-1.1 {Tian loop gain from two ngspice runs against the analytic T} -body {
    lassign [TianRun 1] f v1 i1
    lassign [TianRun 2] - v2 i2
    lassign [measure::tian_loop_gain $v1 $i1 $v2 $i2] re im
    set errors {}
    foreach target {1e5 3.16e6 3.16e7} {
        set index [lsearch -bisect -real $f [expr {$target*1.01}]]
        lassign [TianExact [lindex $f $index]] exactRe exactIm
        set tianRe [lindex $re $index]
        set tianIm [lindex $im $index]
        lappend errors [expr {hypot($tianRe, $tianIm)/hypot($exactRe, $exactIm)}] \
            [expr {(atan2($tianIm, $tianRe) - atan2($exactIm, $exactRe))*180/$pi}]
    }
    return $errors
} -match within -result {1.0 0.01 0.0 1.0 1.0 0.01 0.0 1.0 1.0 0.01 0.0 1.0}

test tian-1.2 {phase margin of the Tian loop gain against the analytic crossing} -body {
    lassign [TianRun 1] f v1 i1
    lassign [TianRun 2] - v2 i2
    lassign [measure::tian_loop_gain $v1 $i1 $v2 $i2] re im
    set result [measure::phase_margin $f $re $im]

    # bisect |T| = 1 between 10 and 100 MHz
    set low 1e7
    set high 1e8
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {sqrt($low*$high)}]
        lassign [TianExact $middle] real imaginary
        if {hypot($real, $imaginary) > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    lassign [TianExact $low] real imaginary
    list [expr {[dict get $result f_hz]/$low}] \
        [expr {[dict get $result pm_deg] - 180 - atan2($imaginary, $real)*180/$pi}]
} -match within -result {1.0 0.01 0.0 0.5}

# BAD INPUT

set cases {
    {baseline {{0 1 2} {0 1} 1}} {differ in length}
    {baseline {{0 2 1} {0 1 2} 3}} {not strictly increasing}
    {peak {{0 1 2} {0 1}}} {differ in length}
    {peak {{} {}}} {is empty}
    {peak {{0 1 2} {0 x 2}}} {not a finite number}
    {rise_time {{0 1 2 3} {0 1 1}}} {differ in length}
    {rise_time {{0 1 1 3} {0 1 1 1}}} {not strictly increasing}
    {rise_time {{0 1 2 3} {0 1 nan 1}}} {not a finite number}
    {overshoot {{0 1 2 3} {0 1 1}}} {differ in length}
    {overshoot {{} {}}} {is empty}
    {lowpass {{0 1 2} {0 1} 1e6}} {differ in length}
    {lowpass {{0 1 2} {0 1 2} 0}} {must be positive}
    {noise_rms {{1 2 3} {1e-9 1e-9}}} {differ in length}
    {noise_rms {{1 3 2} {1e-9 1e-9 1e-9}}} {not strictly increasing}
    {noise_rms {{1 2 3} {1e-9 1e-9 1e-9} -5}} {must be positive}
    {snr {{0 1 2} {0 1 1} {1 2 3} {1e-9 1e-9} 1e3}} {differ in length}
    {snr {{0 1 2} {0 1} {1 2 3} {1e-9 1e-9 1e-9} 1e3}} {differ in length}
    {unity_crossings {{1 2 3} {1 1 1} {0 0}}} {differ in length}
    {unity_crossings {{0 2 3} {1 1 1} {0 0 0}}} {must be positive}
    {phase_margin {{1 2 3} {1 1} {0 0 0}}} {differ in length}
    {phase_margin {{1 2 3} {1 1 1} {0 0 a}}} {not a finite number}
    {tian_loop_gain {{{1 0}} {{1 0}} {{1 0}} {{1 0} {1 0}}}} {differ in length}
    {tian_loop_gain {{{1 0}} {{1 0}} {{1 0}} {1}}} {not a {re im} pair}
    {tian_loop_gain {{} {} {} {}}} {empty}
}
set index 0
foreach {call message} $cases {
    lassign $call name arguments
    test input-1.[incr index] "$name: $message" -body {
        measure::$name {*}$arguments
    } -returnCodes error -match glob -result "*$message*"
}
foreach name {read_wrdata baseline peak decayed_step difference rise_time overshoot lowpass noise_rms snr
        unity_crossings phase_margin tian_loop_gain} {
    test input-2.$name "$name: missing argument" -body {
        measure::$name
    } -returnCodes error -match glob -result {wrong # args*}
}

cleanupTests
file delete -force $scratch

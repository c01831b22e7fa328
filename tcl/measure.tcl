package require Tcl 8.6
package provide akari::measure 1.0

namespace eval ::measure {
    namespace export read_wrdata baseline peak largest_while rise_time overshoot lowpass \
        noise_rms snr pulse_spectrum optimum_snr unity_crossings phase_margin tian_loop_gain
    variable pi [expr {acos(-1)}]
}

# INPUT CHECKS

proc ::measure::IsNumber {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[catch {expr {abs($value) < Inf}} finite]} {
        return 0
    }
    return $finite
}

proc ::measure::Values {caller name values} {
    if {[catch {llength $values} count]} {
        error "$caller: $name is not a well-formed list"
    }
    if {$count == 0} {
        error "$caller: $name is empty"
    }
    foreach value $values {
        if {![IsNumber $value]} {
            error "$caller: $name holds \"$value\", which is not a finite number"
        }
    }
}

proc ::measure::Axis {caller name values} {
    Values $caller $name $values
    set index 0
    foreach value $values {
        if {$index > 0 && $value <= $previous} {
            error "$caller: $name is not strictly increasing at index $index\
                ($previous then $value)"
        }
        set previous $value
        incr index
    }
}

proc ::measure::SameLength {caller args} {
    lassign $args firstName firstValues
    set count [llength $firstValues]
    foreach {name values} $args {
        if {[llength $values] != $count} {
            error "$caller: $firstName and $name differ in length\
                ($count and [llength $values])"
        }
    }
}

proc ::measure::Scalar {caller name value {positive 0}} {
    if {![IsNumber $value]} {
        error "$caller: $name \"$value\" is not a finite number"
    }
    if {$positive && $value <= 0} {
        error "$caller: $name must be positive, got $value"
    }
}

proc ::measure::Signal {caller t y {minimum 2}} {
    Axis $caller t $t
    Values $caller y $y
    SameLength $caller t $t y $y
    if {[llength $t] < $minimum} {
        error "$caller: $minimum samples needed, got [llength $t]"
    }
}

proc ::measure::Pairs {caller name values} {
    if {[catch {llength $values} count] || $count == 0} {
        error "$caller: $name is empty or not a list"
    }
    foreach pair $values {
        if {[catch {llength $pair} size] || $size != 2
                || ![IsNumber [lindex $pair 0]] || ![IsNumber [lindex $pair 1]]} {
            error "$caller: $name holds \"$pair\", which is not a {re im} pair"
        }
    }
}

# NGSPICE WRDATA

proc ::measure::read_wrdata {path {ncols ""}} {
    set me measure::read_wrdata
    if {$ncols ne "" && (![string is integer -strict $ncols] || $ncols < 1)} {
        error "$me: column count \"$ncols\" is not a positive integer"
    }
    if {![file isfile $path]} {
        error "$me: no such file \"$path\""
    }
    set channel [open $path r]
    try {
        set text [read $channel]
    } finally {
        close $channel
    }

    set width 0
    set header ""
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }

        # vector names from set wr_vecnames
        if {$width == 0 && $header eq ""} {
            set named 1
            foreach field $fields {
                if {[IsNumber $field]} {
                    set named 0
                }
            }
            if {$named} {
                set header $fields
                continue
            }
        }

        if {$width == 0} {
            set width [llength $fields]
            if {$header ne "" && [llength $header] != $width} {
                error "$me: $path:$lineNumber: $width columns under a header of\
                    [llength $header] names"
            }
        } elseif {[llength $fields] != $width} {
            error "$me: $path:$lineNumber: [llength $fields] columns, expected $width"
        }
        set index 0
        foreach field $fields {
            if {![IsNumber $field]} {
                error "$me: $path:$lineNumber: \"$field\" is not a number"
            }
            lappend column($index) $field
            incr index
        }
    }

    if {$width == 0} {
        error "$me: no data in \"$path\""
    }
    if {$ncols ne "" && $ncols != $width} {
        error "$me: \"$path\" has $width columns, expected $ncols"
    }
    set columns {}
    for {set index 0} {$index < $width} {incr index} {
        lappend columns $column($index)
    }
    return $columns
}

# PULSE LEVELS

proc ::measure::baseline {t y t0} {
    set me measure::baseline
    Signal $me $t $y 1
    Scalar $me t0 $t0

    # time-weighted, so dense sampling near an edge does not bias the level
    set area 0.0
    set count 0
    foreach time $t value $y {
        if {$time >= $t0} {
            break
        }
        if {$count} {
            set area [expr {$area + 0.5*($time - $lastTime)*($value + $lastValue)}]
        }
        set lastTime $time
        set lastValue $value
        incr count
    }
    if {$count == 0} {
        error "$me: no sample before t0 = $t0 (record starts at [lindex $t 0])"
    }
    if {$count == 1} {
        return $lastValue
    }
    return [expr {$area/($lastTime - [lindex $t 0])}]
}

proc ::measure::peak {t y {sign 1}} {
    set me measure::peak
    Signal $me $t $y 1
    if {![string is integer -strict $sign] || abs($sign) != 1} {
        error "$me: sign must be 1 or -1, got \"$sign\""
    }
    set best ""
    foreach time $t value $y {
        if {$best eq "" || $sign*$value > $sign*$best} {
            set best $value
            set bestTime $time
        }
    }
    return [dict create value $best time $bestTime]
}

# Largest y over the part of the record where gate is above level, with y
# taken at the interpolated crossings of level too, so a fast edge between
# two samples is not missed. A record whose gate is still above level at its
# end cannot tell what comes later, so it fails, as does one whose gate never
# gets there. until is the time when gate last falls to level.
proc ::measure::largest_while {t y gate level} {
    set me measure::largest_while
    Signal $me $t $y
    Values $me gate $gate
    SameLength $me t $t gate $gate
    Scalar $me level $level
    if {[lindex $gate end] > $level} {
        error "$me: gate is still above $level at the end of the record"
    }
    set best ""
    set until ""
    set count [llength $t]
    for {set index 0} {$index < $count} {incr index} {
        set time [lindex $t $index]
        set value [lindex $y $index]
        set above [expr {[lindex $gate $index] > $level}]
        if {$above && ($best eq "" || $value > $best)} {
            set best $value
            set bestTime $time
        }
        if {$index == $count - 1} {
            break
        }
        set g0 [lindex $gate $index]
        set g1 [lindex $gate $index+1]
        if {($g0 > $level) == ($g1 > $level)} {
            continue
        }
        set fraction [expr {($g0 - $level)/($g0 - $g1)}]
        set crossing [expr {$time + $fraction*([lindex $t $index+1] - $time)}]
        set edge [expr {$value + $fraction*([lindex $y $index+1] - $value)}]
        if {$best eq "" || $edge > $best} {
            set best $edge
            set bestTime $crossing
        }
        if {$g0 > $level} {
            set until $crossing
        }
    }
    if {$until eq ""} {
        error "$me: gate never rises above $level"
    }
    return [dict create value $best time $bestTime until $until]
}

# Step of a record that decays with tau after its edge, read as the
# time-weighted mean of y*exp((t - edge)/tau) from edge + from to edge + to,
# so a window after the ring has died gives the step at the edge.
proc ::measure::decayed_step {t y edge tau from to} {
    set me measure::decayed_step
    Signal $me $t $y
    Scalar $me edge $edge
    Scalar $me tau $tau 1
    Scalar $me from $from
    Scalar $me to $to
    if {$to <= $from} {
        error "$me: the window ends at $to s, not after its start at $from s"
    }
    set start [expr {$edge + $from}]
    set end [expr {$edge + $to}]
    if {[lindex $t end] < $end} {
        error "$me: the record ends at [lindex $t end] s, before the window's end at $end s"
    }
    set area 0.0
    set span 0.0
    set lastTime ""
    foreach time $t value $y {
        set corrected [expr {$value*exp(($time - $edge)/$tau)}]
        if {$lastTime ne "" && $time > $start && $lastTime < $end} {
            set left [expr {max($lastTime, $start)}]
            set right [expr {min($time, $end)}]
            set fraction [expr {($time - $lastTime) > 0 ? 1.0/($time - $lastTime) : 0.0}]
            set atLeft [expr {$lastCorrected + ($corrected - $lastCorrected)*($left - $lastTime)*$fraction}]
            set atRight [expr {$lastCorrected + ($corrected - $lastCorrected)*($right - $lastTime)*$fraction}]
            set area [expr {$area + 0.5*($right - $left)*($atLeft + $atRight)}]
            set span [expr {$span + $right - $left}]
        }
        set lastTime $time
        set lastCorrected $corrected
    }
    if {$span <= 0} {
        error "$me: no samples in the window from $start s to $end s"
    }
    return [expr {$area/$span}]
}

# A record less a reference record, the reference interpolated linearly onto
# the record's time points. The reference must span the record.
proc ::measure::difference {t y tRef yRef} {
    set me measure::difference
    Signal $me $t $y
    Signal $me $tRef $yRef
    if {[lindex $t 0] < [lindex $tRef 0] || [lindex $t end] > [lindex $tRef end]} {
        error "$me: the reference spans [lindex $tRef 0] to [lindex $tRef end] s, not the record's [lindex $t 0] to [lindex $t end] s"
    }
    set last [expr {[llength $tRef] - 1}]
    set result {}
    foreach time $t value $y {
        set k [lsearch -bisect -real $tRef $time]
        if {$k >= $last} {
            set reference [lindex $yRef $last]
        } else {
            set t0 [lindex $tRef $k]
            set t1 [lindex $tRef $k+1]
            set y0 [lindex $yRef $k]
            set reference [expr {$t1 > $t0 ? $y0 + ([lindex $yRef $k+1] - $y0)*($time - $t0)/($t1 - $t0) : $y0}]
        }
        lappend result [expr {$value - $reference}]
    }
    return $result
}

proc ::measure::Cross {t u index level} {
    set t0 [lindex $t $index]
    set t1 [lindex $t $index+1]
    set u0 [lindex $u $index]
    set u1 [lindex $u $index+1]
    return [expr {$t0 + ($level - $u0)/($u1 - $u0)*($t1 - $t0)}]
}

# Baseline removed and folded to a positive pulse, with its peak and edge.
proc ::measure::Pulse {caller t y base} {
    set highest -Inf
    set lowest Inf
    foreach value $y {
        set excursion [expr {$value - $base}]
        set highest [expr {max($highest, $excursion)}]
        set lowest [expr {min($lowest, $excursion)}]
    }
    set sign [expr {$highest >= -$lowest ? 1 : -1}]
    set u {}
    set amplitude -Inf
    set index 0
    foreach value $y {
        set folded [expr {$sign*($value - $base)}]
        if {$folded > $amplitude} {
            set amplitude $folded
            set peakIndex $index
        }
        lappend u $folded
        incr index
    }
    if {$amplitude <= 0} {
        error "$caller: flat record, no pulse off the baseline $base"
    }

    # edge just before the peak
    set low [expr {0.1*$amplitude}]
    set high [expr {0.9*$amplitude}]
    for {set index [expr {$peakIndex - 1}]} {$index >= 0} {incr index -1} {
        if {[lindex $u $index] < $low} {
            break
        }
    }
    if {$index < 0} {
        error "$caller: record starts above 10 % of the peak, no edge to measure"
    }
    set t10 [Cross $t $u $index $low]
    while {[lindex $u $index+1] < $high} {
        incr index
    }
    set t90 [Cross $t $u $index $high]

    return [dict create u $u peakTime [lindex $t $peakIndex] t10 $t10 t90 $t90]
}

proc ::measure::rise_time {t y {baseline ""}} {
    set me measure::rise_time
    Signal $me $t $y
    if {$baseline eq ""} {
        set baseline [lindex $y 0]
    }
    Scalar $me baseline $baseline
    set pulse [Pulse $me $t $y $baseline]
    return [expr {[dict get $pulse t90] - [dict get $pulse t10]}]
}

# Options: -baseline (default first sample), -from and -to (tail window in
# seconds after the peak, default 10 and 40 times the 10-90 % rise).
proc ::measure::overshoot {t y args} {
    set me measure::overshoot
    Signal $me $t $y
    set options [dict create -baseline [lindex $y 0] -from "" -to ""]
    if {[llength $args] % 2} {
        error "$me: options come in pairs (-baseline, -from, -to)"
    }
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "$me: unknown option \"$key\", expected -baseline, -from or -to"
        }
        Scalar $me $key $value
        dict set options $key $value
    }

    set pulse [Pulse $me $t $y [dict get $options -baseline]]
    dict with pulse {}
    set rise [expr {$t90 - $t10}]
    set from [dict get $options -from]
    set to [dict get $options -to]
    if {$from eq ""} {
        set from [expr {10*$rise}]
    }
    if {$to eq ""} {
        set to [expr {40*$rise}]
    }
    if {$from <= 0 || $to <= $from} {
        error "$me: tail window from $from s to $to s after the peak is empty"
    }
    set start [expr {$peakTime + $from}]
    set stop [expr {$peakTime + $to}]
    if {$stop > [lindex $t end]} {
        error "$me: tail window ends at $stop s, after the record ([lindex $t end] s)"
    }

    # log-linear fit of the tail
    set count 0
    set sumX 0.0
    set sumZ 0.0
    set samples {}
    foreach time $t value $u {
        if {$time < $start} {
            continue
        }
        if {$time > $stop} {
            break
        }
        if {$value <= 0} {
            error "$me: signal returns to the baseline at $time s, inside the tail window"
        }
        set x [expr {$time - $peakTime}]
        set z [expr {log($value)}]
        lappend samples $x $z
        set sumX [expr {$sumX + $x}]
        set sumZ [expr {$sumZ + $z}]
        incr count
    }
    if {$count < 3} {
        error "$me: $count samples in the tail window, at least 3 needed"
    }
    set meanX [expr {$sumX/$count}]
    set meanZ [expr {$sumZ/$count}]
    set sxz 0.0
    set sxx 0.0
    foreach {x z} $samples {
        set sxz [expr {$sxz + ($x - $meanX)*($z - $meanZ)}]
        set sxx [expr {$sxx + ($x - $meanX)**2}]
    }
    set slope [expr {$sxz/$sxx}]
    if {$slope >= 0} {
        error "$me: tail does not decay (slope $slope per s)"
    }
    set intercept [expr {$meanZ - $slope*$meanX}]

    # largest excess over the fit
    set worst -Inf
    foreach time $t value $u {
        if {$time < $t10} {
            continue
        }
        if {$time > $start} {
            break
        }
        set fit [expr {exp($intercept + $slope*($time - $peakTime))}]
        set worst [expr {max($worst, ($value - $fit)/$fit)}]
    }
    return [expr {max(0.0, 100.0*$worst)}]
}

# FILTER AND NOISE

proc ::measure::lowpass {t y fc} {
    variable pi
    set me measure::lowpass
    Signal $me $t $y 1
    Scalar $me fc $fc 1
    set tau [expr {1.0/(2*$pi*$fc)}]

    # The output starts settled at the first input sample.
    set state [lindex $y 0]
    set output [list $state]
    set lastTime [lindex $t 0]
    set lastValue $state
    foreach time [lrange $t 1 end] value [lrange $y 1 end] {
        set z [expr {($time - $lastTime)/$tau}]
        set decay [expr {exp(-$z)}]

        # (1 - exp(-z))/z loses digits for tiny steps, use its series there
        if {$z < 1e-4} {
            set gain [expr {1 - $z/2 + $z*$z/6}]
        } else {
            set gain [expr {(1 - $decay)/$z}]
        }
        set state [expr {$value - ($value - $lastValue)*$gain
            + ($state - $lastValue)*$decay}]
        lappend output $state
        set lastTime $time
        set lastValue $value
    }
    return $output
}

proc ::measure::noise_rms {f density {fc ""}} {
    set me measure::noise_rms
    Axis $me f $f
    Values $me density $density
    SameLength $me f $f density $density
    if {[llength $f] < 2} {
        error "$me: 2 frequencies needed, got [llength $f]"
    }
    foreach value $density {
        if {$value < 0} {
            error "$me: negative noise density $value"
        }
    }
    if {$fc ne ""} {
        Scalar $me fc $fc 1
    }

    set power {}
    foreach frequency $f value $density {
        set weight 1.0
        if {$fc ne ""} {
            set weight [expr {1.0/(1 + ($frequency/$fc)**2)}]
        }
        lappend power [expr {$weight*$value*$value}]
    }
    set sum 0.0
    for {set index 1} {$index < [llength $f]} {incr index} {
        set sum [expr {$sum + 0.5*([lindex $f $index] - [lindex $f $index-1])
            *([lindex $power $index] + [lindex $power $index-1])}]
    }
    return [expr {sqrt($sum)}]
}

# The baseline defaults to the first sample of the noiseless transient.
proc ::measure::snr {t y f density fc {baseline ""}} {
    set me measure::snr
    Signal $me $t $y
    Axis $me f $f
    Values $me density $density
    SameLength $me f $f density $density
    Scalar $me fc $fc 1
    if {$baseline eq ""} {
        set baseline [lindex $y 0]
    }
    Scalar $me baseline $baseline

    set filtered [lowpass $t [lmap value $y {expr {$value - $baseline}}] $fc]
    set signal 0.0
    foreach value $filtered {
        set signal [expr {max($signal, abs($value))}]
    }
    set noise [noise_rms $f $density $fc]
    if {$noise == 0} {
        error "$me: noise rms is zero"
    }
    return [expr {$signal/$noise}]
}

# Fourier transform at f of a unit-area pulse that rises linearly in rise
# seconds and decays with decay seconds, as the SiPM model's charge arrives.
# Returns {re im}.
proc ::measure::pulse_spectrum {f rise decay} {
    variable pi
    set me measure::pulse_spectrum
    Scalar $me rise $rise 1
    Scalar $me decay $decay 1
    if {![IsNumber $f] || $f < 0} {
        error "$me: f must be a number of zero or more, got \"$f\""
    }
    set area [expr {$rise/2.0 + $decay}]
    set w [expr {2*$pi*$f}]
    if {$w*$rise < 1e-3} {
        # series of (1 - e^(-sT)(1 + sT))/(s^2 T) for small sT, with s = jw
        set x [expr {$w*$rise}]
        set ramp [list [expr {$rise*(0.5 - $x*$x/8.0)}] [expr {-$rise*$x/3.0}]]
    } else {
        # e^(-jwT) (1 + jwT), then (1 - that)/((jw)^2 T) = (that - 1)/(w^2 T)
        set c [expr {cos($w*$rise)}]
        set s [expr {-sin($w*$rise)}]
        set ar [expr {$c - $s*$w*$rise}]
        set ai [expr {$s + $c*$w*$rise}]
        set ramp [list [expr {($ar - 1)/($w*$w*$rise)}] [expr {$ai/($w*$w*$rise)}]]
    }
    # e^(-jwT) decay/(1 + jw decay)
    set c [expr {cos($w*$rise)}]
    set s [expr {-sin($w*$rise)}]
    set d [expr {1 + ($w*$decay)**2}]
    set tr [expr {$decay/$d}]
    set ti [expr {-$decay*$w*$decay/$d}]
    set tail [list [expr {$c*$tr - $s*$ti}] [expr {$c*$ti + $s*$tr}]]
    return [list [expr {([lindex $ramp 0] + [lindex $tail 0])/$area}] \
        [expr {([lindex $ramp 1] + [lindex $tail 1])/$area}]]
}

# S/N of the optimum (matched) filter for a signal of magnitude spectrum
# signal (V/Hz) in noise of one-sided density (V/rtHz):
# (S/N)^2 = 4 * integral of |V(f)|^2 / S(f) df, trapezoids on the given grid.
proc ::measure::optimum_snr {f signal density} {
    set me measure::optimum_snr
    Axis $me f $f
    Values $me signal $signal
    Values $me density $density
    SameLength $me f $f signal $signal density $density
    if {[llength $f] < 2} {
        error "$me: 2 frequencies needed, got [llength $f]"
    }
    set terms {}
    foreach v $signal n $density {
        if {$n <= 0} {
            error "$me: noise density must be positive, got $n"
        }
        lappend terms [expr {$v*$v/($n*$n)}]
    }
    set sum 0.0
    for {set index 1} {$index < [llength $f]} {incr index} {
        set sum [expr {$sum + 0.5*([lindex $f $index] - [lindex $f $index-1])
            *([lindex $terms $index] + [lindex $terms $index-1])}]
    }
    return [expr {sqrt(4*$sum)}]
}

# LOOP GAIN

# T is the return ratio, positive real at DC for negative feedback, so the
# phase margin is 180 + arg(T) with arg(T) unwrapped from the lowest frequency.
# The margin is folded into (-180, 180], so that a loop whose T is negative at
# DC (positive feedback) reads as a negative margin instead of 180 too much.
proc ::measure::Crossings {me f re im} {
    variable pi
    Axis $me f $f
    Values $me re $re
    Values $me im $im
    SameLength $me f $f re $re im $im
    if {[lindex $f 0] <= 0} {
        error "$me: frequencies must be positive, got [lindex $f 0]"
    }

    set gain {}
    set phase {}
    foreach frequency $f real $re imaginary $im {
        set magnitude [expr {hypot($real, $imaginary)}]
        if {$magnitude == 0} {
            error "$me: |T| is zero at $frequency Hz"
        }
        lappend gain [expr {20*log10($magnitude)}]
        set angle [expr {atan2($imaginary, $real)*180/$pi}]
        if {[llength $phase]} {
            set step [expr {$angle - [lindex $phase end]}]
            set angle [expr {[lindex $phase end] + $step - 360*round($step/360)}]
        }
        lappend phase $angle
    }

    set crossings {}
    for {set index 1} {$index < [llength $f]} {incr index} {
        set g0 [lindex $gain $index-1]
        set g1 [lindex $gain $index]
        if {($g0 > 0) == ($g1 > 0)} {
            continue
        }
        set share [expr {$g0/($g0 - $g1)}]
        set x0 [expr {log10([lindex $f $index-1])}]
        set x1 [expr {log10([lindex $f $index])}]
        set frequency [expr {10**($x0 + $share*($x1 - $x0))}]
        set p0 [lindex $phase $index-1]
        set p1 [lindex $phase $index]
        set margin [expr {180 + $p0 + $share*($p1 - $p0)}]
        set margin [expr {$margin - 360*ceil(($margin - 180)/360.0)}]
        lappend crossings [list $frequency $margin]
    }
    return $crossings
}

proc ::measure::unity_crossings {f re im} {
    return [Crossings measure::unity_crossings $f $re $im]
}

proc ::measure::phase_margin {f re im} {
    set me measure::phase_margin
    set crossings [Crossings $me $f $re $im]
    if {![llength $crossings]} {
        set first [expr {20*log10(hypot([lindex $re 0], [lindex $im 0]))}]
        set last [expr {20*log10(hypot([lindex $re end], [lindex $im end]))}]
        error [format "%s: |T| never crosses 1 between %g and %g Hz\
            (%.1f dB to %.1f dB)" $me [lindex $f 0] [lindex $f end] $first $last]
    }
    set worst ""
    foreach crossing $crossings {
        lassign $crossing frequency margin
        if {$worst eq "" || $margin < $worst} {
            set worst $margin
            set worstFrequency $frequency
        }
    }
    return [dict create pm_deg $worst f_hz $worstFrequency crossings [llength $crossings]]
}

proc ::measure::Multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]]
}

# Probe node x, Vi from x (+) into the loop, Ii into x, v = v(x), i = i(Vi).
proc ::measure::tian_loop_gain {v1 i1 v2 i2} {
    set me measure::tian_loop_gain
    foreach name {v1 i1 v2 i2} {
        Pairs $me $name [set $name]
    }
    SameLength $me v1 $v1 i1 $i1 v2 $v2 i2 $i2

    set realPart {}
    set imaginaryPart {}
    foreach a $v1 b $i1 c $v2 d $i2 {
        lassign [Multiply $b $c] bcr bci
        lassign [Multiply $a $d] adr adi
        set qr [expr {2*($bcr - $adr) + [lindex $a 0] + [lindex $d 0]}]
        set qi [expr {2*($bci - $adi) + [lindex $a 1] + [lindex $d 1]}]

        # T = Q/(1 - Q)
        set nr [expr {1 - $qr}]
        set ni [expr {-$qi}]
        set denominator [expr {$nr*$nr + $ni*$ni}]
        if {$denominator == 0} {
            error "$me: loop gain is infinite (Q = 1)"
        }
        lappend realPart [expr {($qr*$nr + $qi*$ni)/$denominator}]
        lappend imaginaryPart [expr {($qi*$nr - $qr*$ni)/$denominator}]
    }
    return [list $realPart $imaginaryPart]
}

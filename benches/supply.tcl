#!/usr/bin/env tclsh
# Usage: tclsh benches/supply.tcl, from the project root, under signoff.

set root [pwd]
lappend auto_path [file join $root tcl]
package require akari::measure
package require akari::bench

# SETTINGS
set config [bench::setup supply]
dict with config {}
set cd [bench::value [bench::setting CD 10n]]
set rs 2.0
set release 1e-6
set runLength 60e-6
set step 0.1
set stepStart 2e-6
set stepLength 20e-6

# DECK PARTS
# vnin sits in series with the SiPM connection, as in the noise run of fe, so
# that the response to VDD is referred to the input through the same path.
proc common {{supply ""}} {
    global header netlist stdcells top root vdd vddDig cd rs
    if {$supply eq ""} {
        set supply "dc $vdd ac 0"
    }
    return [join [list \
        ".include $header" \
        ".include $netlist" \
        ".include $stdcells" \
        ".include $top" \
        ".include [file join $root spice sipm.spice]" \
        ".option method=gear reltol=1e-4 rshunt=1e12" \
        "vsup vdd 0 $supply" \
        "vdig vdd_dig 0 $vddDig" \
        "ibias 0 ibias 20u" \
        "rbias ibias 0 10meg" \
        "vtsrc vtest_src 0 1.5" \
        "rtest vtest_src vtest 10" \
        "cout_p outp 0 2p" \
        "cout_n outn 0 2p" \
        "xsipm ser sipm cd=$cd rs=$rs q=0" \
        "vnin ser in dc 0 ac 0"] \n]
}

proc logic {reset} {
    global vddDig release
    set lines {}
    foreach bit {3 2 1 0} {
        lappend lines "vcode$bit code_s$bit 0 0" "rcode$bit code_s$bit code_d$bit 100"
    }
    switch -- $reset {
        high {lappend lines "vrst rst_s 0 $vddDig"}
        low {lappend lines "vrst rst_s 0 0"}
        release {
            lappend lines [format "vrst rst_s 0 pwl(0 %g %g %g %g 0)" \
                $vddDig $release $vddDig [expr {$release + 10e-9}]]
        }
    }
    lappend lines "rrst rst_s rst_d 100" \
        "vclr clr_s 0 $vddDig" "rclr clr_s clr_d 100" \
        "vinj inj_s 0 0" "rinj inj_s inj_d 100" \
        "ven en_s 0 0" "ren en_s cmp_en_d 100" "vpd pd_s 0 0" "rpd pd_s pd_d 100" \
        "cflag flag_d 0 5f"
    return [join $lines \n]
}

proc deck {title parts control} {
    return [join [list $title {*}$parts \
        "x1 in outp outn ibias vtest code_d3 code_d2 code_d1 code_d0 inj_d clr_d rst_d cmp_en_d pd_d flag_d vdd vdd_dig 0 akari_fe" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        {*}$control "quit" ".endc" ".end"] \n]
}

proc in_run_mode {log suffix} {
    set in [bench::logged $log v(in)$suffix]
    set outp [bench::logged $log v(outp)$suffix]
    if {$in < 0.6 || $in > 0.9 || $outp < 0.7 || $outp > 1.8} {
        error "supply: the channel is not in run mode (in $in V, outp $outp V)"
    }
}

# NODE NAMES
set log [bench::ngspice names [deck "supply node names" [list [common] [logic high]] {"op" "print all"}]]
set names [bench::node_names $log {vdd vdd_dig clr_s inj_s rst_s en_s pd_s code_s0 code_s1 code_s2 code_s3 vtest_src ser}]

# RUN MODE
# The run-mode operating point has a second solution with the outputs at the
# rails, so the channel is released from the follower state and the later
# decks start from node sets taken at the end of that transient. Steps of
# 20 ns at most have stopped at the release with 'timestep too small' (tt),
# so it runs at 10 ns at most.
set log [bench::ngspice release [deck "supply release to run mode" [list [common] [logic release]] \
    [list "save all" \
        "tran 5n [expr {$release + $runLength}] 0 10n" \
        "let last = length(time) - 1" \
        {*}[bench::print_last $names]]]]
in_run_mode $log {[last]}
set channel [open nodeset.inc w]
puts $channel [bench::nodesets $log $names]
close $channel
set nodeset ".include [file join $dir nodeset.inc]"

# AC RESPONSE TO VDD AND TO THE INPUT
set log [bench::ngspice ac [deck "supply ac" [list [common] [logic low] $nodeset] {
    "op"
    "print v(in) v(outp) v(outn)"
    "save v(outp) v(outn)"
    "alter vsup acmag=1"
    "ac dec 40 10k 100meg"
    "alter vsup acmag=0"
    "alter vnin acmag=1"
    "ac dec 40 10k 100meg"
    "let hsup = mag(ac1.v(outn) - ac1.v(outp))"
    "let hin = mag(ac2.v(outn) - ac2.v(outp))"
    "wrdata response.txt hsup hin"
}]]
in_run_mode $log ""
lassign [measure::read_wrdata response.txt 3] f hsup hin

set ratio {}
foreach frequency $f a $hsup b $hin {
    if {$b <= 0} {
        error "supply: no input response at $frequency Hz"
    }
    lappend ratio [expr {1e3*$a/$b}]
}

# Ratio at a frequency, interpolated on the log axis
proc ratio_at {frequency} {
    global f ratio
    set index [lsearch -bisect -real $f $frequency]
    if {$index < 0 || $index >= [llength $f] - 1} {
        error "supply: $frequency Hz is outside the sweep"
    }
    set f0 [lindex $f $index]
    set f1 [lindex $f $index+1]
    set share [expr {log($frequency/$f0)/log($f1/$f0)}]
    return [expr {[lindex $ratio $index] + $share*([lindex $ratio $index+1] - [lindex $ratio $index])}]
}

set largest 0.0
foreach frequency $f value $ratio {
    if {$frequency >= 100e3*(1 - 1e-9) && $frequency <= 10e6*(1 + 1e-9) && $value > $largest} {
        set largest $value
        set largestAt $frequency
    }
}

# VDD STEP
# A step of 0.1 V with a 100 ns edge, from the run-mode operating point. The
# figure is the largest move of the differential output.
set supply [format "dc %g pwl(0 %g %g %g %g %g)" $vdd $vdd $stepStart $vdd \
    [expr {$stepStart + 100e-9}] [expr {$vdd + $step}]]
set log [bench::ngspice step [deck "supply step" [list [common $supply] [logic low] $nodeset] [list \
    "save v(outp) v(outn) v(in)" \
    "tran 5n [expr {$stepStart + $stepLength}] 0 10n" \
    "let out = v(outn) - v(outp)" \
    "meas tran out_before find out at=[expr {$stepStart - 10e-9}]" \
    "meas tran out_max max out from=$stepStart to=[expr {$stepStart + $stepLength}]" \
    "meas tran out_min min out from=$stepStart to=[expr {$stepStart + $stepLength}]" \
    "meas tran out_end find out at=[expr {$stepStart + $stepLength}]" \
    "meas tran in_end find v(in) at=[expr {$stepStart + $stepLength}]" \
    "print out_before out_max out_min out_end"]]]
set before [bench::logged $log out_before]
set stepPeak [expr {max([bench::logged $log out_max] - $before, $before - [bench::logged $log out_min])}]
set stepEnd [expr {[bench::logged $log out_end] - $before}]

# FACTS
set channel [open facts.txt w]
puts $channel "frequency_hz ratio_mvv"
foreach frequency {10e3 30e3 100e3 300e3 1e6 3e6 10e6 30e6} {
    puts $channel [format "%-12g %.4f" $frequency [ratio_at $frequency]]
}
close $channel

# FIGURES
puts [format "psr_1m_mvv = %.4f" [ratio_at 1e6]]
puts [format "psr_max_mvv = %.4f" $largest]
puts [format "psr_max_mhz = %.3f" [expr {$largestAt/1e6}]]
puts [format "psr_100k_mvv = %.4f" [ratio_at 100e3]]
puts [format "psr_10k_mvv = %.4f" [ratio_at 10e3]]
puts [format "step_peak_mvv = %.3f" [expr {1e3*$stepPeak/$step}]]
puts [format "step_end_mvv = %.3f" [expr {1e3*$stepEnd/$step}]]
puts [format "cpu_s = %.1f" [bench::cpu]]

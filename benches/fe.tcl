#!/usr/bin/env tclsh
# Usage: tclsh benches/fe.tcl ?-rs OHMS? ?-ls HENRY? ?-scope single?, from the
# project root, under signoff.

set root [pwd]
lappend auto_path [file join $root tcl]
package require akari::measure
package require akari::bench

# SETTINGS
# The SiPM series resistance and inductance can be set on the command line
# (-rs 0.5 -ls 10n) for the low-resistance cases. With -scope single the
# bench stops after the single photoelectron (calibration, pulse and noise),
# for the main job, whose rows read nothing else.
set config [bench::setup fe]
dict with config {}
set cd [bench::value [bench::setting CD 10n]]
set rs 2.0
set ls 0.0
set scope all
foreach {option text} $argv {
    switch -- $option {
        -rs {set rs [bench::value $text]}
        -ls {set ls [bench::value $text]}
        -scope {
            if {$text ni {all single}} {
                error "fe: unknown scope $text"
            }
            set scope $text
        }
        default {error "fe: unknown option $option"}
    }
}
set cosim [file join $root build cosim akari_cosim_fast.so]
if {![file isfile $cosim]} {
    error "fe: missing $cosim"
}

# Test charge of the SiPM model and C_F of each code as drawn, scaled by the
# corner of the MIM capacitors.
set charge 0.4e-12
set capScale [dict get {typ 1.0 bcs 0.9 wcs 1.1} $capCorner]
set resScale [dict get {typ 1.0 bcs 0.9 wcs 1.1} [bench::setting RES typ]]
proc feedback_cap {code} {
    return [expr {$::capScale*(8e-12 + (15 - $code)*2e-12)}]
}

# DECK PARTS
# Time steps around a charge or a test step. The photoelectron's current rises
# in 1 ns and decays with 10 ns, and the pulse it leaves is some 20 mV on
# levels near 1.5 V, which the relative truncation tolerance hardly sees: with
# the largest step at 4 ns and nothing else the 5 nF peak read 14 % high, and
# the code-15 peak 2.8 % high at 2 ns. bench::time_steps puts a time point
# every 1 ns for 60 ns after the event and every 2 ns to 500 ns, where the
# charge arrives and the output rises and peaks; the largest step is 10 ns.
# At tt, 5 nF, the peak then came within 0.04 % and the rise within 0.02 ns
# of a run at 0.25 ns steps with the same corners, and code 15 within 0.07 %,
# in a third of the CPU time of 1 ns steps.
proc common {{charge 0} {start 1e-6}} {
    global header netlist stdcells top root vdd vddDig cd rs ls
    # rshunt puts 1 Tohm from every node to ground: with the comparator's
    # switched threshold stacks the channel's operating point found no
    # solution by gmin or source stepping without it.
    set lines [list \
        ".include $header" \
        ".include $netlist" \
        ".include $stdcells" \
        ".include $top" \
        ".include [file join $root spice sipm.spice]" \
        ".option method=gear reltol=1e-4 rshunt=1e12" \
        "vsup vdd 0 $vdd" \
        "vdig vdd_dig 0 $vddDig" \
        "ibias 0 ibias 20u" \
        "rbias ibias 0 10meg" \
        "vtsrc vtest_src 0 1.5" \
        "rtest vtest_src vtest 10" \
        "cout_p outp 0 2p" \
        "cout_n outn 0 2p" \
        "xsipm ser sipm cd=$cd rs=$rs q=$charge t0=$start"]
    if {$charge != 0} {
        lappend lines [bench::time_steps steps_pe $start]
    }
    if {$ls > 0} {
        lappend lines "lser ser ser_l $ls" "vnin ser_l in 0"
    } else {
        lappend lines "vnin ser in 0"
    }
    return [join $lines \n]
}

# With inject set, inj rises then and stays high. With a test charge as
# well, cmp_en and clr lead it as in the logic's test-charge sequence at
# 20 MHz: cmp_en rises 65 cycles ahead of inj and clr falls one cycle ahead.
# inj and clr hold past the 16-cycle window, whose end the records read
# nothing after.
proc static_logic {code reset {inject ""} {testCharge 0}} {
    global vddDig
    set lines {}
    foreach bit {3 2 1 0} {
        set level [expr {($code >> $bit) & 1 ? $vddDig : 0}]
        lappend lines "vcode$bit code_s$bit 0 $level" "rcode$bit code_s$bit code_d$bit 100"
    }
    set level [expr {$reset ? $vddDig : 0}]
    set clr $vddDig
    set en 0
    set inj 0
    if {$inject ne "" && $testCharge} {
        set wake [expr {$inject - 65*50e-9}]
        set release [expr {$inject - 50e-9}]
        set en "pwl(0 0 $wake 0 [expr {$wake + 1e-9}] $vddDig)"
        set clr "pwl(0 $vddDig $release $vddDig [expr {$release + 1e-9}] 0)"
    }
    if {$inject ne ""} {
        set inj "pwl(0 0 $inject 0 [expr {$inject + 1e-9}] $vddDig)"
    }
    lappend lines "vrst rst_s 0 $level" "rrst rst_s rst_d 100" \
        "vclr clr_s 0 $clr" "rclr clr_s clr_d 100" \
        "vinj inj_s 0 $inj" "rinj inj_s inj_d 100" \
        "ven en_s 0 $en" "ren en_s cmp_en_d 100" "vpd pd_s 0 0" "rpd pd_s pd_d 100" \
        "cflag flag_d 0 5f"
    return [join $lines \n]
}

# NODE NAMES
# The run-mode operating point has a second solution with the outputs at the
# rails, so the run-mode decks start from node sets taken at the end of the
# calibration, when the channel has settled at its code. The names come from
# an operating point in the follower state.
set deck [join [list "fe node names" [common] [static_logic 0 1] \
    "x1 in outp outn ibias vtest code_d3 code_d2 code_d1 code_d0 inj_d clr_d rst_d cmp_en_d pd_d flag_d vdd vdd_dig 0 akari_fe" \
    ".control" "set num_threads=1" "op" "print all" "quit" ".endc" ".end"] \n]
set log [bench::ngspice names $deck]
set names [bench::node_names $log {vdd vdd_dig clr_s inj_s rst_s en_s pd_s code_s0 code_s1 code_s2 code_s3 vtest_src}]
# The SiPM's own nodes, ser, xsipm.det and ser_l behind a series inductance,
# get no node set. With node sets on them ngspice left ser some 2 mV from in
# across the 0 V source between them (10 uV with ser_l set), C_D dumped that
# charge into C_F at t = 0+, and run-mode records started up to 0.98 V off
# the channel's rest; without them ser sits on in and the records start flat
# (run_settled checks both).
set names [lsearch -all -inline -not -regexp $names {^(ser|ser_l|xsipm\..*)$}]


# LOGIC UNDER COSIM
# pd reaches the logic from pd_d, and the other slow-control inputs are held
# by sources, with force_en high where a code is forced.
proc logic_cosim {{forceCode ""}} {
    global vddDig cosim
    set lines [list "vpd pd_s 0 0" "rpd pd_s pd_d 100" "cflag flag_d 0 5f" \
        "vforce force_s 0 [expr {$forceCode eq "" ? 0 : $vddDig}]"]
    set bridged {rst_n d_rst_n flag_d d_flag pd_d d_pd 0 d_cal_start force_s d_force_en}
    foreach bit {3 2 1 0} {
        set level [expr {$forceCode ne "" && ($forceCode >> $bit) & 1 ? $vddDig : 0}]
        lappend lines "vfc$bit fc_s$bit 0 $level"
        lappend bridged fc_s$bit d_fc$bit
    }
    lappend bridged 0 d_tp_req
    lappend lines [bench::calibration $cosim 50e-9 $vddDig 100e-9 \
        {d_tp_req d_fc3 d_fc2 d_fc1 d_fc0 d_force_en d_cal_start d_pd d_flag d_rst_n d_clk} $bridged]
    return [join $lines \n]
}

# CALIBRATION WITH THE LOGIC ACTING
# The logic starts in reset with amp_rst asserted, so the operating point is the
# follower state with C_D charged; the fast library shortens only the hold.
# As in the startup bench, the transient runs at 10 ns at most.
set deck [join [list "fe calibration" [common] [logic_cosim] \
    "x1 in outp outn ibias vtest code_d3 code_d2 code_d1 code_d0 inj_d clr_d rst_d cmp_en_d pd_d flag_d vdd vdd_dig 0 akari_fe" \
    ".control" \
    "set num_threads=1" \
    "save all" \
    "stop when v(done_a) > [expr {$vddDig/2}]" \
    "tran 10n 90u 0 10n" \
    "let last = length(time) - 1" \
    "let code = (v(code_d0)\[last\] gt [expr {$vddDig/2}]) + 2*(v(code_d1)\[last\] gt [expr {$vddDig/2}]) + 4*(v(code_d2)\[last\] gt [expr {$vddDig/2}]) + 8*(v(code_d3)\[last\] gt [expr {$vddDig/2}])" \
    "let done = v(done_a)\[last\] gt [expr {$vddDig/2}]" \
    "let fail = v(fail_a)\[last\] gt [expr {$vddDig/2}]" \
    "let done_us = time\[last\]*1e6" \
    "meas tran release when v(rst_d)=[expr {$vddDig/2}] fall=1" \
    "meas tran outp_min min v(outp) from=release to=done_us*1e-6" \
    "let cmp_en_done = v(cmp_en_d)\[last\] gt [expr {$vddDig/2}]" \
    "print code done fail done_us outp_min cmp_en_done" \
    {*}[bench::print_last $names] \
    "quit" \
    ".endc" \
    ".end"] \n]
# One mismatch sample stopped with 'timestep too small' on an array device in
# the walk (tt, 5 nF), also at reltol 1e-3, and passed with a 5 ns largest
# step, so a calibration that stops that way is tried once more with it.
if {[catch {bench::ngspice calibration $deck 1} log]} {
    if {![string match "*imestep too small*" $log]} {
        error $log
    }
    set log [bench::ngspice calibration_fine [string map {"tran 10n 90u 0 10n" "tran 10n 90u 0 5n"} $deck] 1]
}
set code [expr {int([bench::logged $log code])}]
if {[bench::logged $log done] != 1} {
    error "fe: the calibration did not finish within 90 us"
}
set failed [expr {int([bench::logged $log fail])}]
set outpMin [bench::logged $log outp_min]
set doneMicro [bench::logged $log done_us]
set cmpAwake [expr {int([bench::logged $log cmp_en_done])}]
set restOutput [expr {[bench::logged $log "v(outn)\[last\]"] - [bench::logged $log "v(outp)\[last\]"]}]

set channel [open nodeset.inc w]
puts $channel [bench::nodesets $log $names]
close $channel

# The calibration stops as done rises, one cycle after cmp_en has fallen, so
# the comparator is still going to sleep in these node sets. From them a
# run-mode transient now and then left its operating point within 0.2 us (outp
# at the floor, outn at the rail) and relaxed with R_F C_D through the whole
# record (20 nF at tt, ss_cold and ff_cold), while the operating point itself
# was right. The same deck with no node sets on the comparator started at its
# level, and the other way round on other tiles, so a transient that does not
# start there is run once more with the other set.
set channel [open nodeset_other.inc w]
puts $channel [bench::nodesets $log [lsearch -all -inline -not -glob $names x1.xcmp.*]]
close $channel

# RUN MODE AT A FIXED CODE
# The bench copies the top with a Tian probe between outp and the bank.
set probe [bench::probe_copy $top]

proc run_mode {name c analyses {charge ""} {inject ""} {nodesets nodeset.inc} {testCharge 0}} {
    global dir probe
    if {$charge eq ""} {
        set charge $::charge
    }
    # A test charge's fine steps start at the release of clr, 50 ns ahead of
    # inj: at ff_cold with 10 ns steps there the run stopped with 'timestep
    # too small' on an array device between the two edges.
    set stepLines {}
    if {$inject ne ""} {
        set stepLines [bench::time_steps steps_inj [expr {$testCharge ? $inject - 50e-9 : $inject}]]
    }
    set deck [join [list "fe run mode, code $c" [common $charge] [static_logic $c 0 $inject $testCharge] $stepLines \
        ".include $probe" \
        ".include [file join $dir $nodesets]" \
        "x1 fb in outp outn ibias vtest code_d3 code_d2 code_d1 code_d0 inj_d clr_d rst_d cmp_en_d pd_d flag_d vdd vdd_dig 0 akari_fe_probe" \
        "vi outp fb dc 0 ac 0" \
        "ii 0 outp dc 0 ac 0" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        {*}$analyses \
        "quit" ".endc" ".end"] \n]
    if {![catch {bench::ngspice $name $deck} log]} {
        return $log
    }

    # With 10 nH in series the operating point at code 15 failed from node sets
    # taken at code 14 (tt), and passed at a looser tolerance with the same loop
    # gain, so a small-signal run that loses its operating point is tried once
    # more that way. Transients are not retried.
    if {[string match "*ac dec*" $analyses] || [string match "*noise *" $analyses]} {
        if {[string match "*op failed*" $log] || [string match "*operating point*" $log]} {
            set loose [string map {"reltol=1e-4 rshunt=1e12" "reltol=1e-3 rshunt=1e10"} $deck]
            return [bench::ngspice ${name}_loose $loose]
        }
    }
    error $log
}

# A run-mode record must start where the channel rests. Its first point, the
# transient's operating point, must have the SiPM's node ser within 1 uV of
# in across the 0 V source between them, and the differential output must
# stay within 1 mV of that first point until 0.7 us, before the first charge
# or logic edge. An operating point more than 0.3 V from the calibration's
# last output (the second solution, with the outputs at the rails) is run once
# more from the node sets without the comparator. The calibration's last
# output is not itself a rest level: after a walk that ends at code 10 to 15
# the run-mode operating point lies 0.05 to 0.16 V from it. A record that
# fails is an error. Returns the record, and keeps the largest of each start
# figure for printing.
set startFigures [dict create offset 0.0 drift 0.0 sipm 0.0]
proc run_settled {name c analyses {charge ""} {inject ""} {testCharge 0}} {
    set analyses [lmap line $analyses {
        string map {"save v(outp) v(outn)" "save v(outp) v(outn) v(ser) v(in)"} $line
    }]
    if {![string match "*v(ser) v(in)*" $analyses]} {
        error "fe: run $name saves no v(ser) and v(in) for its start check"
    }
    lappend analyses "let sipm_start = abs(v(ser)\[0\] - v(in)\[0\])" "print sipm_start"
    set offsets {}
    foreach nodesets {nodeset.inc nodeset_other.inc} {
        set log [run_mode $name $c $analyses $charge $inject $nodesets $testCharge]
        set record [measure::read_wrdata pulse.txt 2]
        lassign $record t y
        set offset [expr {abs([lindex $y 0] - $::restOutput)}]
        lappend offsets [format %.4f $offset]
        if {$offset <= 0.3} {
            break
        }
        set name ${name}_other
    }
    if {$offset > 0.3} {
        error "fe: run $name (code $c) starts [join $offsets " and "] V from the calibration's last output with the two node sets, more than 0.3 V"
    }
    set sipm [bench::logged $log sipm_start]
    if {$sipm > 1e-6} {
        error "fe: run $name (code $c) starts with ser [format %.3g $sipm] V from in, more than 1 uV"
    }
    set drift 0.0
    foreach time $t value $y {
        if {$time > 0.7e-6} {
            break
        }
        set drift [expr {max($drift, abs($value - [lindex $y 0]))}]
    }
    if {$time <= 0.7e-6} {
        error "fe: run $name (code $c) has no record past 0.7 us"
    }
    if {$drift > 1e-3} {
        error "fe: run $name (code $c) moves [format %.4f $drift] V from its first point before 0.7 us, more than 1 mV"
    }
    foreach key {offset drift sipm} {
        dict set ::startFigures $key [expr {max([dict get $::startFigures $key], [set $key])}]
    }
    return $record
}

# The overshoot is read on the tail from 10 to 40 rise times after the peak, so
# the record runs to 12 us only on the largest tile (183 ns at ss_hot, 20 nF)
# and is shorter on the others. Steps are at most 10 ns, with the finer steps
# of bench::time_steps after the charge.
set record [expr {$cd > 12e-9 ? 12e-6 : ($cd > 6e-9 ? 7e-6 : 5e-6)}]
set transient [list \
    "save v(outp) v(outn)" \
    "tran 0.5n $record 0 10n" \
    "let out = v(outn) - v(outp)" \
    "wrdata pulse.txt out"]
set loop {
    "save v(outp) i(vi)"
    "alter vi acmag=1"
    "ac dec 40 10k 2g"
    "alter vi acmag=0"
    "alter ii acmag=1"
    "ac dec 40 10k 2g"
    "wrdata loop.txt ac1.v(outp) ac1.i(vi) ac2.v(outp) ac2.i(vi)"
}
set noise {
    "alter vnin acmag=1"
    "noise v(outn,outp) vnin dec 20 1k 100meg"
    "setplot noise1"
    "wrdata noise.txt onoise_spectrum inoise_spectrum"
}
lassign [run_settled pulse$code $code $transient] t y
file rename -force pulse.txt pulse$code.txt

# FIGURES
set base [measure::baseline $t $y 0.9e-6]
set peakValue [dict get [measure::peak $t [lmap v $y {expr {$v - $base}}]] value]
set rise [measure::rise_time $t $y $base]
set overshoot [measure::overshoot $t $y -baseline $base]
set ratio [expr {$peakValue/(2*$charge/[feedback_cap $code])}]

# MISMATCH SAMPLES
# The mismatch rows read only the calibrated pulse, so a sample run stops here
# and leaves the loop, noise and code-15 runs to the nominal point.
if {[bench::setting SEED ""] ne ""} {
    puts [format "code = %d" $code]
    puts [format "cal_fail = %d" $failed]
    puts [format "done_us = %.3f" $doneMicro]
    puts [format "cmp_en_run = %d" $cmpAwake]
    puts [format "start_offset_v = %.4f" [dict get $startFigures offset]]
    puts [format "start_drift_mv = %.4f" [expr {1e3*[dict get $startFigures drift]}]]
    puts [format "start_sipm_uv = %.4f" [expr {1e6*[dict get $startFigures sipm]}]]
    puts [format "peak_ratio = %.4f" $ratio]
    puts [format "rise_ns = %.2f" [expr {$rise*1e9}]]
    puts [format "overshoot_pct = %.3f" $overshoot]
    puts [format "cpu_s = %.1f" [bench::cpu]]
    exit 0
}

# The input-referred density at 1 MHz in nV/rtHz from the noise run's record,
# with the record's frequencies and output density for the S/N.
proc noise_figures {} {
    lassign [measure::read_wrdata noise.txt 3] fn onoise inoise
    foreach frequency $fn density $inoise {
        if {$frequency >= 1e6} {
            return [list [expr {$density*1e9}] $fn $onoise]
        }
    }
    error "fe: the noise record does not reach 1 MHz"
}

# THE SINGLE PHOTOELECTRON ALONE
# The main job's rows read the pulse and its S/N, so with -scope single the
# noise is run and the bench stops before the loop and the other runs.
if {$scope eq "single"} {
    run_mode noise $code $noise
    lassign [noise_figures] en fn onoise
    puts [format "code = %d" $code]
    puts [format "cal_fail = %d" $failed]
    puts [format "done_us = %.3f" $doneMicro]
    puts [format "cmp_en_run = %d" $cmpAwake]
    puts [format "start_offset_v = %.4f" [dict get $startFigures offset]]
    puts [format "start_drift_mv = %.4f" [expr {1e3*[dict get $startFigures drift]}]]
    puts [format "start_sipm_uv = %.4f" [expr {1e6*[dict get $startFigures sipm]}]]
    puts [format "peak_ratio = %.4f" $ratio]
    puts [format "rise_ns = %.2f" [expr {$rise*1e9}]]
    puts [format "overshoot_pct = %.3f" $overshoot]
    puts [format "en_nv = %.4f" $en]
    puts [format "snr = %.2f" [measure::snr $t $y $fn $onoise 300e3 $base]]
    puts [format "cpu_s = %.1f" [bench::cpu]]
    exit 0
}

run_mode loop $code $loop
run_mode noise $code $noise

proc loop_margin {file} {
    lassign [measure::read_wrdata $file 9] f v1r v1i i1r i1i v2r v2i i2r i2i
    lassign [measure::tian_loop_gain [bench::complex $v1r $v1i] [bench::complex $i1r $i1i] \
        [bench::complex $v2r $v2i] [bench::complex $i2r $i2i]] re im
    return [measure::phase_margin $f $re $im]
}
set margin [loop_margin loop.txt]

lassign [noise_figures] en fn onoise
set snr [measure::snr $t $y $fn $onoise 300e3 $base]

set osReset $overshoot
set crossing0 [dict get $margin f_hz]
if {$code != 0} {
    lassign [run_settled pulse0 0 $transient] t0 y0
    set osReset [measure::overshoot $t0 $y0 -baseline [measure::baseline $t0 $y0 0.9e-6]]
    run_mode loop0 0 $loop
    set crossing0 [dict get [loop_margin loop.txt] f_hz]
}

# TEST CHARGE
# The injector's step, with no SiPM charge, fired as the logic fires a test
# charge for gain monitoring, at the chosen code. The step is read 0.45 to
# 0.75 us after the edge, after the ring has died and before the window ends,
# with the R_F C_F decay taken off, and set against 2 C_inj V_test / C_F of
# the design values.
set chargeEdge 4e-6
proc test_charge {name c} {
    global chargeEdge transient record
    set analyses [string map [list "tran 0.5n $record 0 10n" "tran 0.5n [expr {$chargeEdge + 0.8e-6}] 0 10n"] $transient]
    lassign [run_settled $name $c $analyses 0 $chargeEdge 1] t y
    set first [lsearch -bisect -real $t 3.5e-6]
    set base [measure::baseline [lrange $t $first end] [lrange $y $first end] [expr {$chargeEdge - 0.05e-6}]]
    set y [lmap v $y {expr {$v - $base}}]
    set tau [expr {200e3*$::resScale*[feedback_cap $c]}]
    set step [measure::decayed_step $t $y [expr {$chargeEdge + 3e-9}] $tau 0.45e-6 0.75e-6]
    return [expr {$step/(2*1e-12*1.5/(8e-12 + (15 - $c)*2e-12))}]
}
# The test-charge rows are set at 10 nF and on the ringing tile at 2 nF, so
# the run is made at those points alone.
set testPoint [expr {abs($cd - 10e-9) < 1e-12 || abs($cd - 2e-9) < 1e-12}]
if {$testPoint} {
    set tpRatio [test_charge testcharge $code]
}

# TEST STEP AT THE RESET CODE
# Where the walk has left code 0, the step at code 0 as the comparator sees
# it in the first trial, to set beside the pulse's overshoot there. The record
# ends 4 to 5 us after the step, so on slow tiles the tail window stops half
# a microsecond before its end.
if {$code != 0} {
    set stepRecord [expr {min($record, 6e-6)}]
    lassign [run_settled teststep 0 [string map [list "tran 0.5n $record 0 10n" "tran 0.5n $stepRecord 0 10n"] $transient] 0 1e-6] ts ys
    set baseTest [measure::baseline $ts $ys 0.9e-6]
    set riseTest [measure::rise_time $ts $ys $baseTest]
    set osTest [measure::overshoot $ts $ys -baseline $baseTest -from [expr {10*$riseTest}] \
        -to [expr {min(40*$riseTest, $stepRecord - 1.5e-6)}]]
    set stepTest [dict get [measure::peak $ts [lmap v $ys {expr {$v - $baseTest}}]] value]
}

# ONE HUNDRED PHOTOELECTRONS
# The range row is set at 10 nF, so the runs are made there alone, to 3 us,
# past the peak. One, a hundred and no photoelectrons run from the same node
# sets, and each pulse is its record less the charge-free one.
set hundred [expr {abs($cd - 10e-9) < 1e-12}]
if {$hundred} {
    set short [string map [list "tran 0.5n $record 0 10n" "tran 0.5n 3e-6 0 10n"] $transient]
    lassign [run_settled range_zero $code $short 0] t0 y0
    set peaks {}
    foreach {name q} [list one $charge hundred [expr {100*$charge}]] {
        lassign [run_settled range_$name $code $short $q] t y
        set first [lsearch -bisect -real $t 0.9e-6]
        set t [lrange $t $first end]
        set pulse [measure::difference $t [lrange $y $first end] $t0 $y0]
        lappend peaks [dict get [measure::peak $t $pulse] value]
    }
    lassign $peaks peakOne peak100
    set linearity [expr {$peak100/(100*$peakOne)}]
}

# CROSSOVER AT CODE 15
# With vpark a low impedance, the crossover follows C_F across the bank. It is
# printed beside the code-15 rows at 5 nF, and run there alone.
if {abs($cd - 5e-9) < 1e-12} {
    run_mode loop15 15 $loop
    set crossing15 [dict get [loop_margin loop.txt] f_hz]
}

# SLOWEST CODE
# The calibration keeps code 0 on most tiles, so the bank's other codes are
# exercised here with every unit parked, code 15 forced through the logic.
# The logic releases amp_rst with the forced code at the end of its hold
# (about 1.8 us with the fast library), and the pulse arrives at 11.5 us, more
# than five times R_F C_F(15) later, while the logic still waits to raise
# done. Its rows are set at 5 nF, so the run is made there alone to save CPU
# time.
set slowest [expr {abs($cd - 5e-9) < 1e-12}]
if {$slowest} {
    set deck [join [list "fe code 15 forced by the logic" [common $charge 11.5e-6] [logic_cosim 15] \
        "x1 in outp outn ibias vtest code_d3 code_d2 code_d1 code_d0 inj_d clr_d rst_d cmp_en_d pd_d flag_d vdd vdd_dig 0 akari_fe" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "save v(outp) v(outn) v(in) v(rst_d) v(code_d3) v(code_d2) v(code_d1) v(code_d0)" \
        "tran 0.5n 19.5u 0 10n" \
        "let out = v(outn) - v(outp)" \
        "meas tran in_run find v(in) at=11.4u" \
        "meas tran reset_end when v(rst_d)=[expr {$vddDig/2}] fall=1" \
        "let forced = (v(code_d0)\[length(time) - 1\] gt [expr {$vddDig/2}]) + 2*(v(code_d1)\[length(time) - 1\] gt [expr {$vddDig/2}]) + 4*(v(code_d2)\[length(time) - 1\] gt [expr {$vddDig/2}]) + 8*(v(code_d3)\[length(time) - 1\] gt [expr {$vddDig/2}])" \
        "print in_run reset_end forced" \
        "wrdata pulse.txt out" \
        "quit" ".endc" ".end"] \n]
    set log [bench::ngspice pulse15 $deck]
    set inRun [bench::logged $log in_run]
    set forced [expr {int([bench::logged $log forced])}]
    set resetEnd [bench::logged $log reset_end]
    if {$forced != 15 || $resetEnd > 3e-6} {
        error "fe: the logic did not force code 15 by 3 us (code $forced, amp_rst released at $resetEnd s)"
    }
    if {$inRun < 0.55 || $inRun > 0.95} {
        error "fe: code 15 did not reach run mode (in = $inRun V)"
    }
    lassign [measure::read_wrdata pulse.txt 2] t15 y15
    set first [lsearch -bisect -real $t15 11e-6]
    set t15 [lrange $t15 $first end]
    set y15 [lrange $y15 $first end]
    set base15 [measure::baseline $t15 $y15 11.49e-6]
    set peak15 [dict get [measure::peak $t15 [lmap v $y15 {expr {$v - $base15}}]] value]
    set ratio15 [expr {$peak15/(2*$charge/[feedback_cap 15])}]
    set rise15 [measure::rise_time $t15 $y15 $base15]
}

puts [format "code = %d" $code]
puts [format "cal_fail = %d" $failed]
puts [format "done_us = %.3f" $doneMicro]
puts [format "cmp_en_run = %d" $cmpAwake]
puts [format "start_offset_v = %.4f" [dict get $startFigures offset]]
puts [format "start_drift_mv = %.4f" [expr {1e3*[dict get $startFigures drift]}]]
puts [format "start_sipm_uv = %.4f" [expr {1e6*[dict get $startFigures sipm]}]]
puts [format "outp_min_v = %.4f" $outpMin]
puts [format "peak_ratio = %.4f" $ratio]
puts [format "rise_ns = %.2f" [expr {$rise*1e9}]]
puts [format "overshoot_pct = %.3f" $overshoot]
puts [format "os_reset_pct = %.3f" $osReset]
if {$code != 0} {
    puts [format "os_test_reset_pct = %.3f" $osTest]
    puts [format "test_step_mv = %.2f" [expr {1e3*$stepTest}]]
}
if {$testPoint} {
    puts [format "tp_ratio = %.4f" $tpRatio]
}
if {$hundred} {
    puts [format "peak_100pe_v = %.4f" $peak100]
    puts [format "linearity_100pe = %.4f" $linearity]
}
puts [format "reset_ringing_kept = %d" [expr {$osReset > 10 && $code == 0}]]
puts [format "pm_deg = %.2f" [dict get $margin pm_deg]]
puts [format "pm_f_mhz = %.3f" [expr {[dict get $margin f_hz]/1e6}]]
puts [format "crossings = %d" [dict get $margin crossings]]
puts [format "f_code0_mhz = %.3f" [expr {$crossing0/1e6}]]
if {[info exists crossing15]} {
    puts [format "f_code15_ratio = %.3f" [expr {$crossing15/$crossing0}]]
}
puts [format "en_nv = %.4f" $en]
puts [format "snr = %.2f" $snr]
if {$slowest} {
    puts [format "peak_ratio_code15 = %.4f" $ratio15]
    puts [format "rise_code15_ns = %.2f" [expr {$rise15*1e9}]]
}
puts [format "cpu_s = %.1f" [bench::cpu]]

#!/usr/bin/env tclsh
# Usage: tclsh benches/fe.tcl ?-rs OHMS? ?-ls HENRY?, from the project root, under signoff.

set root [pwd]
lappend auto_path [file join $root tcl]
package require akari::measure

# SETTINGS
proc setting {name default} {
    if {[info exists ::env(SIGNOFF_$name)] && $::env(SIGNOFF_$name) ne ""} {
        return $::env(SIGNOFF_$name)
    }
    if {$default eq "required"} {
        error "fe: SIGNOFF_$name is not set"
    }
    return $default
}

proc value {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+0-9.eE]+)(meg|[tgkmunpf])?$} $text -> number suffix]} {
        error "fe: cannot read the value \"$text\""
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number*[dict get $scale [string tolower $suffix]]}]
}

set dir [setting DIR required]
set header [setting HEADER required]
set netlist [setting NETLIST required]
set vdd [value [setting VDD required]]
set vddDig [value [setting VDD_DIG required]]
set capCorner [setting CAP typ]
# The SiPM series resistance and inductance can be set on the command line
# (-rs 0.5 -ls 10n) for the low-resistance cases.
set cd [value [setting CD 10n]]
set rs 2.0
set ls 0.0
foreach {option text} $argv {
    switch -- $option {
        -rs {set rs [value $text]}
        -ls {set ls [value $text]}
        default {error "fe: unknown option $option"}
    }
}

set pdk $::env(PDK_ROOT)/ihp-sg13g2
set stdcells $pdk/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
set cosim [file join $root build cosim akari_cosim_fast.so]
set top [file join $root spice akari_fe.spice]
foreach needed [list $header $netlist $stdcells $cosim $top] {
    if {![file isfile $needed]} {
        error "fe: missing $needed"
    }
}

# Test charge of the SiPM model and C_F of each code as drawn, scaled by the
# corner of the MIM capacitors.
set charge 0.4e-12
set capScale [dict get {typ 1.0 bcs 0.9 wcs 1.1} $capCorner]
proc feedback_cap {code} {
    return [expr {$::capScale*(8e-12 + (15 - $code)*2e-12)}]
}

file copy -force $pdk/libs.tech/ngspice/.spiceinit [file join $dir .spiceinit]
set ::env(PDK) ihp-sg13g2
cd $dir
set cpuSeconds 0.0

# NGSPICE RUN
proc ngspice {name deck} {
    set channel [open $name.sp w]
    puts $channel $deck
    close $channel
    # bash's times reports the CPU time of the finished child
    if {[catch {exec bash -c "ngspice -b $name.sp > $name.log 2>&1; status=\$?; times; exit \$status"} times]} {
        error "fe: ngspice run $name failed: $times"
    }
    if {![regexp {\n(\d+)m([0-9.]+)s (\d+)m([0-9.]+)s\s*$} $times -> um us sm ss]} {
        error "fe: no CPU time for run $name"
    }
    set ::cpuSeconds [expr {$::cpuSeconds + 60*$um + $us + 60*$sm + $ss}]
    set channel [open $name.log]
    set log [read $channel]
    close $channel
    # A stop condition ends the transient with an interruption message, so that
    # message counts only where no stop condition was met.
    set patterns {{Error} {[Tt]imestep too small}}
    if {![regexp {condition met: stop} $log]} {
        lappend patterns {[Ss]imulation interrupted} {doAnalyses}
    }
    foreach pattern $patterns {
        if {[regexp -line "^.*$pattern.*$" $log line]} {
            error "fe: ngspice run $name: $line"
        }
    }
    return $log
}

proc logged {log name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> number]} {
        error "fe: no value of $name in the ngspice log"
    }
    return $number
}

# DECK PARTS
proc common {} {
    global header netlist stdcells top vdd vddDig cd rs ls
    set lines [list \
        ".include $header" \
        ".include $netlist" \
        ".include $stdcells" \
        ".include $top" \
        ".option method=gear reltol=1e-4" \
        "vsup vdd 0 $vdd" \
        "vdig vdd_dig 0 $vddDig" \
        "ibias 0 ibias 20u" \
        "rbias ibias 0 10meg" \
        "vtsrc vtest_src 0 1.5" \
        "rtest vtest_src vtest 10" \
        "cout_p outp 0 2p" \
        "cout_n outn 0 2p" \
        "* SiPM: C_D with the pulse across it, behind R_S" \
        "cdet det 0 $cd" \
        "rser det ser $rs noisy=0"]
    if {$ls > 0} {
        lappend lines "lser ser ser_l $ls" "vnin ser_l in 0"
    } else {
        lappend lines "vnin ser in 0"
    }
    return [join $lines \n]
}

proc static_logic {code reset} {
    global vddDig
    set lines {}
    foreach bit {3 2 1 0} {
        set level [expr {($code >> $bit) & 1 ? $vddDig : 0}]
        lappend lines "vcode$bit code_s$bit 0 $level" "rcode$bit code_s$bit code_d$bit 100"
    }
    set level [expr {$reset ? $vddDig : 0}]
    lappend lines "vrst rst_s 0 $level" "rrst rst_s rst_d 100" \
        "vclr clr_s 0 $vddDig" "rclr clr_s clr_d 100" \
        "vinj inj_s 0 0" "rinj inj_s inj_d 100" \
        "cflag flag_d 0 5f"
    return [join $lines \n]
}

# NODE NAMES
# The run-mode operating point has a second solution with the outputs at the
# rails, so the run-mode decks start from node sets taken at the end of the
# calibration, when the channel has settled at its code. The names come from
# an operating point in the follower state.
set deck [join [list "fe node names" [common] [static_logic 0 1] \
    "x1 in outp outn ibias vtest code_d3 code_d2 code_d1 code_d0 inj_d clr_d rst_d flag_d vdd vdd_dig 0 akari_fe" \
    ".control" "set num_threads=1" "op" "print all" "quit" ".endc" ".end"] \n]
set log [ngspice names $deck]
set names {}
foreach {- name -} [regexp -all -inline -line {^([a-z0-9_.]+) = (\S+)$} $log] {
    if {$name ni {vdd vdd_dig clr_s inj_s rst_s code_s0 code_s1 code_s2 code_s3 vtest_src}} {
        lappend names $name
    }
}
if {[llength $names] < 50} {
    error "fe: the follower operating point gave only [llength $names] nodes"
}

# CALIBRATION WITH THE LOGIC ACTING
# The logic starts in reset with amp_rst asserted, so the operating point is the
# follower state with C_D charged; the fast library shortens only the hold.
set deck [join [list "fe calibration" [common] \
    "vclk clk_s 0 pulse(0 $vddDig 25n 1n 1n 24n 50n)" \
    "rclk clk_s clk 50" \
    "vrstn rstn_s 0 pwl(0 0 100n 0 101n $vddDig)" \
    "rrstn rstn_s rst_n 50" \
    "ain \[clk rst_n flag_d\] \[d_clk d_rst_n d_flag\] to_logic" \
    ".model to_logic adc_bridge(in_low=[expr {$vddDig/2}] in_high=[expr {$vddDig/2}])" \
    "afsm \[d_flag d_rst_n d_clk\] \[d_cal_fail d_done ~d_amp_rst ~d_clr d_inj d_code3 d_code2 d_code1 d_code0\] calib" \
    ".model calib d_cosim(simulation=\"$cosim\")" \
    "aout \[d_code3 d_code2 d_code1 d_code0 d_inj d_clr d_amp_rst d_done d_cal_fail\] \[code_d3 code_d2 code_d1 code_d0 inj_d clr_d rst_d done_a fail_a\] to_analog" \
    ".model to_analog dac_bridge(out_low=0 out_high=$vddDig t_rise=1n t_fall=1n)" \
    "cdone done_a 0 5f" \
    "cfail fail_a 0 5f" \
    "x1 in outp outn ibias vtest code_d3 code_d2 code_d1 code_d0 inj_d clr_d rst_d flag_d vdd vdd_dig 0 akari_fe" \
    ".control" \
    "set num_threads=1" \
    "save all" \
    "stop when v(done_a) > [expr {$vddDig/2}]" \
    "tran 5n 90u 0 5n" \
    "let last = length(time) - 1" \
    "let code = (v(code_d0)\[last\] gt [expr {$vddDig/2}]) + 2*(v(code_d1)\[last\] gt [expr {$vddDig/2}]) + 4*(v(code_d2)\[last\] gt [expr {$vddDig/2}]) + 8*(v(code_d3)\[last\] gt [expr {$vddDig/2}])" \
    "let done = v(done_a)\[last\] gt [expr {$vddDig/2}]" \
    "let fail = v(fail_a)\[last\] gt [expr {$vddDig/2}]" \
    "let done_us = time\[last\]*1e6" \
    "meas tran release when v(rst_d)=[expr {$vddDig/2}] fall=1" \
    "meas tran outp_min min v(outp) from=release to=done_us*1e-6" \
    "print code done fail done_us outp_min" \
    {*}[lmap name $names {string cat "print v($name)\[last\]"}] \
    "quit" \
    ".endc" \
    ".end"] \n]
set log [ngspice calibration $deck]
set code [expr {int([logged $log code])}]
if {[logged $log done] != 1} {
    error "fe: the calibration did not finish within 90 us"
}
set failed [expr {int([logged $log fail])}]
set outpMin [logged $log outp_min]
set doneMicro [logged $log done_us]

set nodes {}
foreach name $names {
    set key "\nv($name)\[last\] = "
    set at [string first $key $log]
    if {$at < 0} {
        error "fe: no end value of $name in the calibration log"
    }
    lappend nodes ".nodeset v($name)=[lindex [string range $log [expr {$at + [string length $key]}] end] 0]"
}
set channel [open nodeset.inc w]
puts $channel [join $nodes \n]
close $channel

# RUN MODE AT A FIXED CODE
# The bench copies the top with a Tian probe between outp and the bank.
set channel [open $top]
set text [read $channel]
close $channel
set probe [string map {
    ".subckt akari_fe in outp outn" ".subckt akari_fe_probe fb in outp outn"
    "xbank outp in" "xbank fb in"
    ".ends akari_fe" ".ends akari_fe_probe"} $text]
if {$probe eq $text || ![string match *akari_fe_probe*fb*in* $probe]} {
    error "fe: the probe copy of akari_fe did not take"
}
set channel [open akari_fe_probe.spice w]
puts $channel $probe
close $channel

proc pulse_source {{start 1e-6}} {
    global charge
    set peak [expr {$charge/(0.5e-9 + 10e-9)}]
    set points [list 0 0 $start 0 [expr {$start + 1e-9}] $peak]
    for {set k 1} {$k <= 80} {incr k} {
        set t [expr {$k*1e-9}]
        lappend points [format %.8g [expr {$start + 1e-9 + $t}]] [format %.6g [expr {$peak*exp(-$t/10e-9)}]]
    }
    lappend points [format %.8g [expr {$start + 82e-9}]] 0
    return "ipe 0 det pwl($points)"
}

proc run_mode {name c analyses} {
    global dir
    set deck [join [list "fe run mode, code $c" [common] [static_logic $c 0] \
        [pulse_source] \
        ".include [file join $dir akari_fe_probe.spice]" \
        ".include [file join $dir nodeset.inc]" \
        "x1 fb in outp outn ibias vtest code_d3 code_d2 code_d1 code_d0 inj_d clr_d rst_d flag_d vdd vdd_dig 0 akari_fe_probe" \
        "vi outp fb dc 0 ac 0" \
        "ii 0 outp dc 0 ac 0" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        {*}$analyses \
        "quit" ".endc" ".end"] \n]
    return [ngspice $name $deck]
}

set transient {
    "save v(outp) v(outn)"
    "tran 0.5n 9u 0 1n"
    "let out = v(outn) - v(outp)"
    "wrdata pulse.txt out"
}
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
run_mode pulse$code $code $transient
run_mode loop $code $loop
run_mode noise $code $noise
lassign [measure::read_wrdata pulse.txt 2] t y
file rename -force pulse.txt pulse$code.txt

# FIGURES
set base [measure::baseline $t $y 0.9e-6]
set peakValue [dict get [measure::peak $t [lmap v $y {expr {$v - $base}}]] value]
set rise [measure::rise_time $t $y $base]
set overshoot [measure::overshoot $t $y -baseline $base]
set ratio [expr {$peakValue/(2*$charge/[feedback_cap $code])}]

lassign [measure::read_wrdata loop.txt 9] f v1r v1i i1r i1i v2r v2i i2r i2i
proc complex {re im} {
    return [lmap r $re i $im {list $r $i}]
}
lassign [measure::tian_loop_gain [complex $v1r $v1i] [complex $i1r $i1i] \
    [complex $v2r $v2i] [complex $i2r $i2i]] re im
set margin [measure::phase_margin $f $re $im]

lassign [measure::read_wrdata noise.txt 3] fn onoise inoise
set en ""
foreach frequency $fn density $inoise {
    if {$frequency >= 1e6} {
        set en [expr {$density*1e9}]
        break
    }
}
set snr [measure::snr $t $y $fn $onoise 300e3 $base]

set osReset $overshoot
if {$code != 0} {
    run_mode pulse0 0 $transient
    lassign [measure::read_wrdata pulse.txt 2] t0 y0
    set osReset [measure::overshoot $t0 $y0 -baseline [measure::baseline $t0 $y0 0.9e-6]]
}

# SLOWEST CODE
# The calibration keeps code 0 on most tiles, so the bank's other codes are
# exercised here with the same node set (every unit parked).
# Its run-mode operating point is reached from the follower state: the reset
# is released at 0.5 us and the pulse arrives at 10 us, after more than five
# times R_F C_F(15).
set deck [join [list "fe code 15 from the follower state" [common] \
    [string map [list "vrst rst_s 0 0" "vrst rst_s 0 pwl(0 $vddDig 0.5u $vddDig 0.501u 0)"] [static_logic 15 0]] \
    [pulse_source 10e-6] \
    "x1 in outp outn ibias vtest code_d3 code_d2 code_d1 code_d0 inj_d clr_d rst_d flag_d vdd vdd_dig 0 akari_fe" \
    ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
    "save v(outp) v(outn) v(in)" \
    "tran 0.5n 18u 0 2n" \
    "let out = v(outn) - v(outp)" \
    "meas tran in_run find v(in) at=9.9u" \
    "wrdata pulse.txt out" \
    "quit" ".endc" ".end"] \n]
set log [ngspice pulse15 $deck]
set inRun [logged $log in_run]
if {$inRun < 0.55 || $inRun > 0.95} {
    error "fe: code 15 did not reach run mode (in = $inRun V)"
}
lassign [measure::read_wrdata pulse.txt 2] t15 y15
set first [lsearch -bisect -real $t15 9.5e-6]
set t15 [lrange $t15 $first end]
set y15 [lrange $y15 $first end]
set base15 [measure::baseline $t15 $y15 9.99e-6]
set peak15 [dict get [measure::peak $t15 [lmap v $y15 {expr {$v - $base15}}]] value]
set ratio15 [expr {$peak15/(2*$charge/[feedback_cap 15])}]
set rise15 [measure::rise_time $t15 $y15 $base15]

puts [format "code = %d" $code]
puts [format "cal_fail = %d" $failed]
puts [format "done_us = %.3f" $doneMicro]
puts [format "outp_min_v = %.4f" $outpMin]
puts [format "peak_ratio = %.4f" $ratio]
puts [format "rise_ns = %.2f" [expr {$rise*1e9}]]
puts [format "overshoot_pct = %.3f" $overshoot]
puts [format "os_reset_pct = %.3f" $osReset]
puts [format "pm_deg = %.2f" [dict get $margin pm_deg]]
puts [format "pm_f_mhz = %.3f" [expr {[dict get $margin f_hz]/1e6}]]
puts [format "crossings = %d" [dict get $margin crossings]]
puts [format "en_nv = %.4f" $en]
puts [format "snr = %.2f" $snr]
puts [format "peak_ratio_code15 = %.4f" $ratio15]
puts [format "rise_code15_ns = %.2f" [expr {$rise15*1e9}]]
puts [format "cpu_s = %.1f" $cpuSeconds]

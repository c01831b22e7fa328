#!/usr/bin/env tclsh
# Usage: tclsh benches/cmp.tcl, from the project root, under signoff.

set root [pwd]
lappend auto_path [file join $root tcl]
package require akari::bench
package require akari::cmp

# SETTINGS
# A level given with --at level=V skips the channel and places the steps at
# that level alone, for the range sweep outside CI.
set config [bench::setup cmp]
dict with config {}
set fixedLevel [bench::setting LEVEL ""]
if {$fixedLevel ne ""} {
    set fixedLevel [bench::value $fixedLevel]
}

# CHANNEL DECK PARTS
# The channel as the power bench drives it: 20 nF tile, code 0, clr_d high and
# cmp_en_d low, with rst_d released at 0.2 us on a transient.
proc channel {reset} {
    global header netlist stdcells top root vdd vddDig
    set lines [list \
        ".include $header" \
        ".include $netlist" \
        ".include $stdcells" \
        ".include $top" \
        ".include [file join $root spice sipm.spice]" \
        ".option rshunt=1e12" \
        "vsup vdd 0 $vdd" \
        "vdig vdd_dig 0 $vddDig" \
        "ibias 0 ibias 20u" \
        "rbias ibias 0 10meg" \
        "vtsrc vtest_src 0 1.5" \
        "rtest vtest_src vtest 10" \
        "cout_p outp 0 2p" \
        "cout_n outn 0 2p" \
        "xsipm in sipm cd=20n rs=2 q=0"]
    foreach bit {3 2 1 0} {
        lappend lines "vcode$bit code_s$bit 0 0" "rcode$bit code_s$bit code_d$bit 100"
    }
    lappend lines "vinj inj_s 0 0" "rinj inj_s inj_d 100" \
        "vclr clr_s 0 $vddDig" "rclr clr_s clr_d 100" \
        "vrst rst_s 0 $reset" "rrst rst_s rst_d 100" \
        "ven en_s 0 0" "ren en_s cmp_en_d 100" "vpd pd_s 0 0" "rpd pd_s pd_d 100" \
        "cflag flag_d 0 5f" \
        "x1 in outp outn ibias vtest code_d3 code_d2 code_d1 code_d0 inj_d clr_d rst_d cmp_en_d pd_d flag_d vdd vdd_dig 0 akari_fe"
    return [join $lines \n]
}

# OUTN IN RUN MODE
# The run-mode operating point has a second solution with the outputs at the
# rails, so a transient from the follower state leaves reset first. Its end
# values are node sets for a run-mode operating point, which gives outn
# settled: the transient alone would need 40 us for R_F C_F(0) of 7.6 us.
if {$fixedLevel eq ""} {
    set deck [join [list "cmp channel node names" [channel $vddDig] \
        ".control" "set num_threads=1" "op" "print all" "quit" ".endc" ".end"] \n]
    set log [bench::ngspice names $deck]
    set names [bench::node_names $log {vdd vdd_dig clr_s inj_s rst_s en_s pd_s code_s0 code_s1 code_s2 code_s3 vtest_src}]

    set release "pwl(0 $vddDig 0.2u $vddDig 0.201u 0)"
    set deck [join [list "cmp channel leaving reset" [channel $release] \
        ".control" "set num_threads=1" "save all" \
        "tran 5n 2u 0 10n" \
        "let last = length(time) - 1" \
        "print v(outn)\[last\]" \
        {*}[bench::print_last $names] \
        "quit" ".endc" ".end"] \n]
    set log [bench::ngspice release $deck]
    set outnReleased [bench::logged $log "v(outn)\[last\]"]
    set channel [open nodeset.inc w]
    puts $channel [bench::nodesets $log $names]
    close $channel

    set deck [join [list "cmp channel in run mode" [channel 0] \
        ".include [file join $dir nodeset.inc]" \
        ".control" "set num_threads=1" "op" \
        "print v(in) v(outp) v(outn)" \
        "quit" ".endc" ".end"] \n]
    set log [bench::ngspice run_mode $deck]
    set level [cmp::run_mode [bench::logged $log v(in)] [bench::logged $log v(outp)] \
        [bench::logged $log v(outn)]]
    set levels [list $level [expr {$level - 0.1}]]
} else {
    set level $fixedLevel
    set outnReleased $level
    set levels [list $level]
}

# TEST STEPS AT EVERY CODE
# Each source is a second-order step on the exponential tail that outn shows
# after the 1.5 pC test charge: A = 1.5 pC / C_F, tail tau_F = R_F C_F, and the
# ring frequency follows C_F as the loop crossover does. 10 % at the slowest
# ring with a long tail must flag; 3 % at the fastest ring and the critically
# damped step, both on a short tail, must not. The code is set by sources
# that the control loop alters, C_F (in pF) on ncf and the bits on nb3 to nb0,
# because a reset for each code re-reads the whole deck and its models.
set lines [list "cmp test steps" \
    ".include $header" \
    ".include $netlist" \
    ".param t0=120n" \
    {.func ring(a, z, fn, tau) {a*(1 - exp(-z*2*pi*fn*max(time-t0,0))*(cos(2*pi*fn*sqrt(1-z*z)*max(time-t0,0)) + z/sqrt(1-z*z)*sin(2*pi*fn*sqrt(1-z*z)*max(time-t0,0))))*exp(-max(time-t0,0)/tau)}} \
    {.func crit(a, fn, tau) {a*(1 - (1 + 2*pi*fn*max(time-t0,0))*exp(-2*pi*fn*max(time-t0,0)))*exp(-max(time-t0,0)/tau)}} \
    "vsup vdd 0 $vdd" \
    "vclr clr 0 pwl(0 $vdd 69.5n $vdd 70.5n 0)" \
    "vcf ncf 0 38"]
foreach bit {3 2 1 0} {
    lappend lines "vb$bit nb$bit 0 0" "ec$bit c$bit 0 nb$bit 0 $vdd"
}
lappend lines ".subckt channel src clr c3 c2 c1 c0 flag vdd" \
    "rsrc src sig 50" \
    "ibias 0 ib 20u" \
    "x1 sig clr vdd c3 c2 c1 c0 flag ib vdd 0 cmp_os" \
    "cflag flag 0 10f" \
    ".ends"
set saved {}
set index 0
foreach value $levels {
    set at [format %.4f $value]
    lappend lines \
        "bring$index sring$index 0 v = $at + ring(1.5/v(ncf), 0.591, 16e6*v(ncf)/38/sqrt(1 - 0.591*0.591), 1.2*200e-9*v(ncf))" \
        "bover$index sover$index 0 v = $at + ring(1.5/v(ncf), 0.745, 32e6*v(ncf)/38/sqrt(1 - 0.745*0.745), 0.8*200e-9*v(ncf))" \
        "bclean$index sclean$index 0 v = $at + crit(1.5/v(ncf), 32e6*v(ncf)/38, 0.8*200e-9*v(ncf))" \
        "xring$index sring$index clr c3 c2 c1 c0 fring$index vdd channel" \
        "xover$index sover$index clr c3 c2 c1 c0 fover$index vdd channel" \
        "xclean$index sclean$index clr c3 c2 c1 c0 fclean$index vdd channel"
    lappend saved fring$index fover$index fclean$index
    incr index
}

# At the default truncation tolerance one mismatch sample stopped with
# 'timestep too small' on sig during the ring. With 1 Tohm from every node
# gmin stepping finds each code's operating point at once.
lappend lines ".option trtol=3 rshunt=1e12"

# The largest step is 20 ns, which the quiet tail of each record takes; the
# flags at every code and both levels were the same as at 5 ns at tt.
# Each code's operating point starts from node sets of code 0, which cut its
# Newton iterations from some 350 by gmin stepping to about 10.
set deck [join [concat $lines [list ".control" "set num_threads=1" "save all" "op" "print all" \
    "quit" ".endc" ".end"]] \n]
set channel [open steps_nodeset.inc w]
puts $channel [cmp::op_nodesets [bench::ngspice steps_op $deck]]
close $channel
lappend lines ".include [file join $dir steps_nodeset.inc]" ".control" "set num_threads=1" \
    "save v(vdd) [join [lmap name $saved {string cat v($name)}]]"
for {set code 0} {$code < 16} {incr code} {
    lassign [cmp::code_bits $code] b3 b2 b1 b0
    lappend lines \
        "alter vcf dc = [expr {38 - 2*$code}]" \
        "alter vb3 dc = $b3" "alter vb2 dc = $b2" "alter vb1 dc = $b1" "alter vb0 dc = $b0" \
        "tran 5n 920n 0 20n" \
        "if time\[length(time) - 1\] lt 919n" \
        "  echo \"stopped at code $code\"" \
        "  quit 1" \
        "end" \
        "meas tran half find v(vdd) at=920n"
    set report "flag $code \$&half"
    foreach name $saved {
        lappend lines "meas tran m_$name find v($name) at=920n"
        append report " \$&m_$name"
    }
    lappend lines "let half = half/2" "echo \"$report\""
}
lappend lines "quit" ".endc" ".end"
set log [bench::ngspice steps [join $lines \n]]
set counts [cmp::tally $log [llength $levels]]

# FIGURES
set missed [dict get $counts missed]
set false [dict get $counts false_flags]
puts [format "level_v = %.4f" $level]
puts [format "missed = %d" [tcl::mathop::+ {*}$missed]]
puts [format "false_flags = %d" [tcl::mathop::+ {*}$false]]
puts [format "missed_level = %d" [lindex $missed 0]]
puts [format "false_flags_level = %d" [lindex $false 0]]
if {$fixedLevel eq ""} {
    puts [format "outn_released_v = %.4f" $outnReleased]
    puts [format "missed_below = %d" [lindex $missed 1]]
    puts [format "false_flags_below = %d" [lindex $false 1]]
}

# Sleep and wake-up hardly depend on matching, so a mismatch sample stops here.
if {[bench::setting SEED ""] ne ""} {
    puts [format "cpu_s = %.1f" [bench::cpu]]
    exit 0
}

# SLEEP AND WAKE-UP
# Two comparators at code 0, each fed from its own bias_gen as in the channel:
# one on a ringing step, one on the critically damped step. While en is low,
# clr is low as well and a ringing step arrives, so the flag is held by en
# alone. en rises with clr high, and clr falls 3 us later for a second step.
set level0 [format %.4f $level]
set wake [list "cmp sleep and wake-up" \
    ".include $header" \
    ".include $netlist" \
    ".option trtol=3 rshunt=1e12" \
    ".param t1=0.4u t2=4.65u" \
    {.func ring(a, z, fn, tau, t0) {a*(1 - exp(-z*2*pi*fn*max(time-t0,0))*(cos(2*pi*fn*sqrt(1-z*z)*max(time-t0,0)) + z/sqrt(1-z*z)*sin(2*pi*fn*sqrt(1-z*z)*max(time-t0,0))))*exp(-max(time-t0,0)/tau)}} \
    {.func crit(a, fn, tau, t0) {a*(1 - (1 + 2*pi*fn*max(time-t0,0))*exp(-2*pi*fn*max(time-t0,0)))*exp(-max(time-t0,0)/tau)}} \
    "vsup vdd 0 $vdd" \
    "vcmp vdd_cmp 0 $vdd" \
    "vclr clr 0 pwl(0 $vdd 0.3u $vdd 0.301u 0 1.5u 0 1.501u $vdd 4.6u $vdd 4.601u 0)" \
    "ven en 0 pwl(0 0 1.6u 0 1.601u $vdd)" \
    "ibref 0 ibr 20u" \
    "ibref2 0 ibr2 20u" \
    "rbref ibr 0 10meg" \
    "rbref2 ibr2 0 10meg" \
    "vload ibo 0 1" \
    "xbias ibr ibo ibo ib_src 0 vdd 0 bias_gen" \
    "xbias2 ibr2 ibo ibo ib2 0 vdd 0 bias_gen" \
    "vmeter ib_src ib 0" \
    "bring sring 0 v = $level0 + ring(1.5/38, 0.591, 16e6/sqrt(1 - 0.591*0.591), 1.2*200e-9*38, t1) + ring(1.5/38, 0.591, 16e6/sqrt(1 - 0.591*0.591), 1.2*200e-9*38, t2)" \
    "bclean sclean 0 v = $level0 + crit(1.5/38, 32e6, 0.8*200e-9*38, t1) + crit(1.5/38, 32e6, 0.8*200e-9*38, t2)" \
    "rsrc sring sig_m 50" \
    "vsig sig_m sig 0" \
    "rsrc2 sclean sig2 50" \
    "xa sig clr en 0 0 0 0 flag ib vdd_cmp 0 cmp_os" \
    "xb sig2 clr en 0 0 0 0 flag2 ib2 vdd 0 cmp_os" \
    "cflag flag 0 10f" \
    "cflag2 flag2 0 10f" \
    ".control" "set num_threads=1" \
    "save v(flag) v(flag2) i(vcmp) i(vmeter) i(vsig)" \
    "tran 5n 5.45u" \
    "meas tran idd_sleep avg i(vcmp) from=0.1u to=0.3u" \
    "meas tran ib_sleep avg i(vmeter) from=0.1u to=0.3u" \
    "meas tran sig_sleep avg i(vsig) from=0.1u to=0.3u" \
    "meas tran flag_sleep max v(flag) from=0.3u to=1.5u" \
    "meas tran idd_awake avg i(vcmp) from=4.3u to=4.55u" \
    "meas tran ib_awake avg i(vmeter) from=4.3u to=4.55u" \
    "meas tran sig_awake avg i(vsig) from=4.3u to=4.55u" \
    "meas tran flag_ring find v(flag) at=5.45u" \
    "meas tran flag_clean find v(flag2) at=5.45u" \
    "quit" ".endc" ".end"]
set log [bench::ngspice wake [join $wake \n]]
foreach name {idd_sleep ib_sleep sig_sleep flag_sleep idd_awake ib_awake sig_awake flag_ring flag_clean} {
    set $name [bench::logged $log $name]
}

puts [format "idd_awake_ua = %.2f" [expr {-1e6*$idd_awake}]]
puts [format "ibias_awake_ua = %.2f" [expr {1e6*$ib_awake}]]
puts [format "sig_awake_na = %.2f" [expr {1e9*$sig_awake}]]
puts [format "idd_asleep_na = %.3f" [expr {-1e9*$idd_sleep}]]
puts [format "ibias_asleep_na = %.3f" [expr {1e9*$ib_sleep}]]
puts [format "sig_asleep_na = %.3f" [expr {1e9*$sig_sleep}]]
puts [format "flag_asleep_v = %.3f" $flag_sleep]
puts [format "wake_missed = %d" [expr {$flag_ring < $vdd/2}]]
puts [format "wake_false_flags = %d" [expr {$flag_clean > $vdd/2}]]
puts [format "cpu_s = %.1f" [bench::cpu]]

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set testsDirectory [file dirname [file normalize [info script]]]
set root [file dirname $testsDirectory]
lappend auto_path [file join $root tcl]
package require akari::bench 1.0

set scratch [file join $testsDirectory cases scratch-bench-[pid]]
configure -tmpdir $scratch

# VALUES
test value-1.1 {SPICE suffixes} -body {
    lmap text {10n 1.5 2meg 20u 3K} {format %.6g [bench::value $text]}
} -result {1e-08 1.5 2e+06 2e-05 3000}

test value-1.2 {a garbled value fails} -body {
    bench::value 10x
} -returnCodes error -match glob -result {*cannot read the value "10x"}

test value-1.3 {an empty value fails} -body {
    bench::value ""
} -returnCodes error -match glob -result {*cannot read*}

# PRINTED FIGURES
set log "code = 3.000000e+00\nrelease             =  1.678200e-06\nv(x1.col)\[last\] = 9.1e-01\nbad = nan\n"

test logged-1.1 {print, meas and indexed names} -body {
    list [bench::logged $log code] [bench::logged $log release] [bench::logged $log "v(x1.col)\[last\]"]
} -result {3.000000e+00 1.678200e-06 9.1e-01}

test logged-1.2 {a missing name fails} -body {
    bench::logged $log done
} -returnCodes error -match glob -result {*no value of done*}

test logged-1.3 {a value that is no number fails} -body {
    bench::logged $log bad
} -returnCodes error -match glob -result {*bad is not a number*}

test logged-1.4 {a name is matched whole, not as a prefix} -body {
    bench::logged "code_d0 = 1.2\n" code
} -returnCodes error -match glob -result {*no value of code*}

test nodesets-1.1 {node sets from end values, in order} -body {
    bench::nodesets "v(b)\[last\] = 2\nv(a)\[last\] = 1\n" {a b}
} -result ".nodeset v(a)=1\n.nodeset v(b)=2"

test names-1.1 {node names less the skipped ones, too few fails} -body {
    bench::node_names "in = 0.7\nvdd = 3.3\n" vdd
} -returnCodes error -match glob -result {*gave only 1 nodes*}

# PROBE COPY
# NGSPICE RUNS
test run-1.1 {a deck whose logic vector does not match the cosim library fails} -setup {
    set library [file join $root build cosim akari_cosim_fast.so]
    set directory [makeDirectory mismatch]
    set here [pwd]
    cd $directory
} -body {
    if {![file isfile $library]} {
        error "no $library: run make cosim first"
    }
    set deck [join [list "three of eleven logic inputs" \
        "vctl ctl 0 0.5" "aclk ctl d_clk clock" \
        ".model clock d_osc(cntl_array=\[0 1\] freq_array=\[20e6 20e6\] duty_cycle=0.5 init_phase=180)" \
        "vin in 0 0" "ain \[in in\] \[d_flag d_rst_n\] to_logic" \
        ".model to_logic adc_bridge(in_low=0.5 in_high=0.5)" \
        "afsm \[d_flag d_rst_n d_clk\] \[d_cmp_en d_cal_fail d_done d_amp_rst d_clr d_inj d_code3 d_code2 d_code1 d_code0\] calib" \
        ".model calib d_cosim(simulation=\"$library\")" \
        "aout \[d_done\] \[done\] to_analog" \
        ".model to_analog dac_bridge(out_low=0 out_high=1.2)" \
        "rdone done 0 1k" \
        ".control" "tran 10n 200n" "quit" ".endc" ".end"] \n]
    bench::ngspice mismatch $deck
} -cleanup {
    cd $here
} -returnCodes error -match glob -result {*mismatched XSPICE/co-simulator*}

test probe-1.1 {the bank input becomes the first port} -setup {
    set directory [makeDirectory probe]
    set top [makeFile [join {
        ".subckt akari_fe in outp outn ibias vdd vss"
        "xbank outp in vpark c3 c2 c1 c0 rst vdd vss cf_bank"
        ".ends akari_fe"} \n] top.spice $directory]
    set here [pwd]
    cd $directory
} -body {
    set channel [open [bench::probe_copy $top]]
    set text [read $channel]
    close $channel
    list [string match "*.subckt akari_fe_probe fb in outp outn*" $text] \
        [string match "*xbank fb in vpark*" $text] [string match "*.ends akari_fe_probe*" $text]
} -cleanup {
    cd $here
} -result {1 1 1}

test probe-1.2 {a top without the bank line fails} -setup {
    set directory [makeDirectory probe2]
    set top [makeFile ".subckt akari_fe in outp outn\n.ends akari_fe" top.spice $directory]
    set here [pwd]
    cd $directory
} -body {
    bench::probe_copy $top
} -cleanup {
    cd $here
} -returnCodes error -match glob -result {*probe copy of akari_fe did not take*}

# ARRAY CURRENT METER
test array-meter-1.1 {a 0 V meter sits between the emitter strap and vss} -setup {
    set directory [makeDirectory arraymeter]
    set top [makeFile [join {
        ".subckt akari_fe in outp vdd vss"
        "xhbt in_strap col vdd vss_strap hbt_stage"
        "rstrap_vss vss_strap vss 0.0470"
        "xref col cref vss hbt_bias"
        ".ends akari_fe"} \n] top.spice $directory]
    set here [pwd]
    cd $directory
} -body {
    set channel [open [bench::array_meter_copy $top]]
    set text [read $channel]
    close $channel
    list [string match "*rstrap_vss vss_strap emitter_meter 0.0470\nvm_array emitter_meter vss 0\n*" $text] \
        [string match "*xref col cref vss hbt_bias*" $text]
} -cleanup {
    cd $here
} -result {1 1}

test array-meter-1.2 {a top without the emitter strap fails} -setup {
    set directory [makeDirectory arraymeter2]
    set top [makeFile ".subckt akari_fe in outp vdd vss\nxhbt in col vdd vss hbt_stage\n.ends akari_fe" top.spice $directory]
    set here [pwd]
    cd $directory
} -body {
    bench::array_meter_copy $top
} -cleanup {
    cd $here
} -returnCodes error -match glob -result {*has 0 emitter strap lines*}

# SUPPLY METERS
test meters-1.1 {each instance gets its own supply nets and meters} -setup {
    set directory [makeDirectory meters]
    set top [makeFile [join {
        ".subckt akari_fe in outp vdd vdd_dig vss"
        "xota col cref outp outn ib vdd vss ota_fc"
        "xup a_b a_h vdd vdd_dig"
        "+ vss lvl_up"
        "xbuf a_b a_d vdd_dig vss sg13g2_buf_1"
        ".ends akari_fe"} \n] top.spice $directory]
    set here [pwd]
    cd $directory
} -body {
    lassign [bench::supply_copy $top] path meters
    set channel [open $path]
    set text [read $channel]
    close $channel
    list $meters [string match "*xota col cref outp outn ib vdd_ota vss ota_fc*" $text] \
        [string match "*vm_ota vdd vdd_ota 0*" $text] \
        [string match "*xup a_b a_h vdd_up vdd_dig_up vss lvl_up*" $text] \
        [string match "*xbuf a_b a_d vdd_dig_buf vss sg13g2_buf_1*" $text] \
        [string match "*vdd_dig_ota*" $text]
} -cleanup {
    cd $here
} -result {{vdd {vm_ota vm_up} vdd_dig {vmd_up vmd_buf}} 1 1 1 1 0}

test meters-1.3 {a switched supply that one block feeds to another is metered too} -setup {
    set directory [makeDirectory meters3]
    set top [makeFile [join {
        ".subckt akari_fe in outp vdd vdd_dig vss"
        "xhbt in col varr vss hbt_stage"
        "xref col in varr vdd vss hbt_bias"
        ".ends akari_fe"} \n] top.spice $directory]
    set here [pwd]
    cd $directory
} -body {
    lassign [bench::supply_copy $top {vdd vm vdd_dig vmd varr vmr}] path meters
    set channel [open $path]
    set text [read $channel]
    close $channel
    list $meters [string match "*vmr_hbt varr varr_hbt 0*" $text] \
        [string match "*xhbt in col varr_hbt vss hbt_stage*" $text] \
        [string match "*xref col in varr_ref vdd_ref vss hbt_bias*" $text]
} -cleanup {
    cd $here
} -result {{vdd vm_ref vdd_dig {} varr {vmr_hbt vmr_ref}} 1 1 1}

test meters-1.2 {an instance with no supply fails} -setup {
    set directory [makeDirectory meters2]
    set top [makeFile ".subckt akari_fe in outp vdd vss\nxr in outp r1k\n.ends akari_fe" top.spice $directory]
    set here [pwd]
    cd $directory
} -body {
    bench::supply_copy $top
} -cleanup {
    cd $here
} -returnCodes error -match glob -result {*instance xr of the top has no supply*}

# CHANNEL DECK PARTS
test level-1.1 {a level, and a ramp from 0} -body {
    list [bench::level 3.3] [bench::level 3.3 {1e-6 1.1e-5}]
} -result {3.3 {pwl(0 0 1e-6 0 1.1e-5 3.3)}}

test static-1.1 {code bits, most significant first, and pd high} -body {
    set lines [split [bench::static_logic 1.2 1 5 1] \n]
    list [lindex $lines 0] [lindex $lines 2] [lindex $lines 4] [lindex $lines 6] \
        [lsearch -inline $lines "vrst *"] [lsearch -inline $lines "vpd *"]
} -result {{vcode3 code_s3 0 0} {vcode2 code_s2 0 1.2} {vcode1 code_s1 0 0} {vcode0 code_s0 0 1.2} {vrst rst_s 0 1.2} {vpd pd_s 0 1.2}}

test calibration-1.1 {bridged nodes in order and the input vector as given} -body {
    set lines [split [bench::calibration /lib.so 50e-9 1.2 12e-6 {d_pd d_flag d_rst_n d_clk} \
        {rst_n d_rst_n flag_d d_flag pd_d d_pd}] \n]
    list [lsearch -inline $lines "ain *"] [lsearch -inline $lines "afsm *"] \
        [regexp {freq_array=\[(\S+) (\S+)\]} [lsearch -inline $lines ".model clock *"] -> low high] \
        [expr {$low == 2e7 && $high == 2e7}]
} -result {{ain [rst_n flag_d pd_d] [d_rst_n d_flag d_pd] to_logic} {afsm [d_pd d_flag d_rst_n d_clk] [d_cmp_en d_cal_fail d_done ~d_amp_rst ~d_clr d_inj d_code3 d_code2 d_code1 d_code0] calib} 1 1}

test steps-1.1 {a corner every 1 ns for 60 ns, then every 2 ns to 500 ns after the event} -body {
    lassign [split [bench::time_steps steps_pe 1e-6] \n] source load
    regexp {^vsteps_pe steps_pe 0 pwl\((.*)\)$} $source -> points
    set times [lmap {t v} $points {set t}]
    set gaps {}
    foreach a [lrange $times 1 end-1] b [lrange $times 2 end] {
        lappend gaps [format %.3g [expr {($b - $a)*1e9}]]
    }
    list [llength $times] [lindex $times 0] [lindex $times 1] [lindex $times 61] [lindex $times end] \
        [lsort -unique [lrange $gaps 0 59]] [lsort -unique [lrange $gaps 60 end]] $load
} -result {282 0 1e-06 1.06e-06 1.5e-06 1 2 {rsteps_pe steps_pe 0 1meg noisy=0}}

test steps-1.2 {an event at no time, or a name that is not a node, fails} -body {
    list [catch {bench::time_steps steps 0} a] [catch {bench::time_steps steps -1e-6} b] \
        [catch {bench::time_steps steps 1u} c] [catch {bench::time_steps "x y" 1e-6} d] \
        [string match "*time steps at*" $a] [string match "*no node name*" $d]
} -result {1 1 1 1 1 1}

# COSIM HOLD
test hold-1.1 {each library's hold, not its neighbour's} -setup {
    set rules [makeFile [join {
        "x/akari_cosim.so: COSIM_HOLD := 1800"
        "x/akari_cosim_fast.so: COSIM_HOLD := 32"} \n] rules.inc]
} -body {
    list [bench::cosim_hold $rules akari_cosim.so] [bench::cosim_hold $rules akari_cosim_fast.so]
} -result {1800 32}

test hold-1.2 {a library with no hold fails} -setup {
    set rules [makeFile "x/akari_cosim.so: COSIM_HOLD := 1800" rules2.inc]
} -body {
    bench::cosim_hold $rules akari_cosim_slow.so
} -returnCodes error -match glob -result {*no COSIM_HOLD for akari_cosim_slow.so*}

# SETTLING
# Two first-order settlings on a 10 ns grid: a falls from 0 to 1 V with
# 1 us, so it enters its 1 % band at ln(100) us; b rises from 2 V to 1 V with
# 2 us and enters at 2 ln(100) us.
proc settle_case {tauA tauB {end 40e-6}} {
    set t {}
    set a {}
    set b {}
    for {set i 0} {$i <= int($end/1e-8)} {incr i} {
        set time [expr {$i*1e-8}]
        lappend t $time
        lappend a [expr {1.0 - exp(-$time/$tauA)}]
        lappend b [expr {1.0 + exp(-$time/$tauB)}]
    }
    return [list $t [dict create a $a b $b]]
}

test settle-1.1 {the later of two outputs, in either order} -body {
    lassign [settle_case 1e-6 2e-6] t series
    lassign [bench::settle_time $t $series {a 1.0 b 1.0} 10e-6 0] first lastFirst
    lassign [settle_case 2e-6 1e-6] t series
    lassign [bench::settle_time $t $series {a 1.0 b 1.0} 10e-6 0] second lastSecond
    list [format %.3f [expr {$first*1e6}]] $lastFirst [format %.3f [expr {$second*1e6}]] $lastSecond
} -result {9.210 b 9.210 a}

test settle-1.2 {never earlier than the given start} -body {
    lassign [settle_case 1e-6 1e-6] t series
    lassign [bench::settle_time $t $series {a 1.0 b 1.0} 10e-6 20e-6] time last
    list [format %.1f [expr {$time*1e6}]] $last
} -result {20.0 none}

test settle-1.3 {an output still moving fails} -body {
    lassign [settle_case 1e-6 20e-6] t series
    bench::settle_time $t $series {a 1.0 b 1.0} 10e-6 0
} -returnCodes error -match glob -result {*b ends at*}

test settle-1.4 {an output away from its run-mode value fails} -body {
    lassign [settle_case 1e-6 1e-6] t series
    bench::settle_time $t $series {a 1.0 b 1.1} 10e-6 0
} -returnCodes error -match glob -result {*b ends at 1.0000 V, run mode has 1.1000 V*}

test settle-1.5 {a missing run-mode value or a short waveform fails} -body {
    lassign [settle_case 1e-6 1e-6] t series
    list [catch {bench::settle_time $t $series {a 1.0} 10e-6 0} message] $message \
        [catch {bench::settle_time $t [dict create a {1 2}] {a 1.0} 10e-6 0} message] $message \
        [catch {bench::settle_time {} {} {} 10e-6 0} message] $message
} -match glob -result {1 {*no run-mode value of b} 1 {*a has 2 points, the time axis 4001} 1 {*settling needs a waveform, got 0 points}}

cleanupTests
file delete -force $scratch

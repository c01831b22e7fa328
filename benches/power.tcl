#!/usr/bin/env tclsh
# Usage: tclsh benches/power.tcl, from the project root, under signoff.

set root [pwd]
lappend auto_path [file join $root tcl]
package require akari::bench

set config [bench::setup power]
dict with config {}

# The whole channel with the 20 nF tile, idle at code 0, with the comparator
# asleep: reset (follower mode, whose operating point converges) released at
# 0.5 us, then run mode with no charge. Power is the mean of both supplies over
# 10 to 12 us, printed only if the channel is in run mode at the end. Each
# block sits on a meter of its own in a copy of the top. The array is fed from
# varr, which hbt_bias switches from vdd, so varr is metered as well: the
# array's current is its meter on varr, and hbt_bias's own is its vdd meter
# less what it passes on to varr.
lassign [bench::supply_copy $top {vdd vm vdd_dig vmd varr vmr}] metered meters

# BLOCKS OF THE CURRENT TABLE
set groups {
    bias_gen {vm_bias}
    hbt_stage {vmr_hbt}
    hbt_bias {vm_ref vmr_ref}
    ota_fc {vm_ota}
    cf_bank {vm_bank}
    injector {vm_inj}
    cmp_os {vm_cmp}
}
set shifters [lsearch -all -inline -regexp [dict get $meters vdd] {^vm_(up|dn)}]
lappend groups level_shifters $shifters
set known [concat {*}[dict values $groups]]
foreach meter [concat [dict get $meters vdd] [dict get $meters varr]] {
    if {$meter ni $known} {
        error "power: meter $meter belongs to no block of the table"
    }
}

set logic {}
foreach bit {3 2 1 0} {
    lappend logic "vcode$bit code_s$bit 0 0" "rcode$bit code_s$bit code_d$bit 100"
}
set averages {}
foreach meter [concat [dict get $meters vdd] [dict get $meters vdd_dig] [dict get $meters varr]] {
    lappend averages "meas tran a_$meter avg i(v.x1.$meter) from=10u to=12u"
}
set groupLines {}
dict for {group list} $groups {
    lappend groupLines "let i_${group}_ua = 1e6*([join [lmap meter $list {string cat a_$meter}] +])" \
        "print i_${group}_ua"
}
lappend groupLines "let i_logic_ua = 1e6*([join [lmap meter [dict get $meters vdd_dig] {string cat a_$meter}] +])" \
    "print i_logic_ua"

set deck [join [list "akari channel idle power" \
    ".include $header" \
    ".include $netlist" \
    ".include $stdcells" \
    ".include $metered" \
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
    "xsipm in sipm cd=20n rs=2 q=0" \
    {*}$logic \
    "vinj inj_s 0 0" "rinj inj_s inj_d 100" \
    "vclr clr_s 0 $vddDig" "rclr clr_s clr_d 100" \
    "vrst rst_s 0 pwl(0 $vddDig 0.5u $vddDig 0.501u 0)" "rrst rst_s rst_d 100" \
    "ven en_s 0 0" "ren en_s cmp_en_d 100" "vpd pd_s 0 0" "rpd pd_s pd_d 100" \
    "cflag flag_d 0 5f" \
    "x1 in outp outn ibias vtest code_d3 code_d2 code_d1 code_d0 inj_d clr_d rst_d cmp_en_d pd_d flag_d vdd vdd_dig 0 akari_fe" \
    ".control" \
    "set num_threads=1" \
    "tran 5n 12u 0 10n" \
    "let pw = -(v(vdd)*i(vsup) + v(vdd_dig)*i(vdig))" \
    "meas tran p_avg avg pw from=10u to=12u" \
    "meas tran idd_avg avg i(vsup) from=10u to=12u" \
    "meas tran idig_avg avg i(vdig) from=10u to=12u" \
    "meas tran in_end find v(in) at=12u" \
    "meas tran outp_end find v(outp) at=12u" \
    "meas tran outn_end find v(outn) at=12u" \
    {*}$averages \
    "let idd_ma = -1e3*idd_avg" \
    "let idig_ua = -1e6*idig_avg" \
    "let p_mw = 1e3*p_avg" \
    "print idd_ma idig_ua p_mw in_end outp_end outn_end" \
    {*}$groupLines \
    "quit" ".endc" ".end"] \n]
set log [bench::ngspice power $deck]

# RUN MODE CHECK
set in [bench::logged $log in_end]
set outp [bench::logged $log outp_end]
if {$in < 0.6 || $in > 0.9 || $outp < 0.7 || $outp > 1.8} {
    error "power: the channel is not in run mode at 12 us (in $in V, outp $outp V)"
}

# Each meter reads the current into its block, and the table must add up to
# the supplies' own currents.
set sum 0.0
foreach group [concat [dict keys $groups] logic] {
    set current [bench::logged $log i_${group}_ua]
    set sum [expr {$sum + $current}]
    puts [format "i_%s_ua = %.2f" $group $current]
}
set total [expr {1e3*[bench::logged $log idd_ma] + [bench::logged $log idig_ua]}]
if {abs($sum - $total) > 0.01*abs($total) + 0.5} {
    error "power: the blocks' currents add up to $sum uA against $total uA from the supplies"
}
puts [format "idd_ma = %.4f" [bench::logged $log idd_ma]]
puts [format "idig_ua = %.2f" [bench::logged $log idig_ua]]
puts [format "outn_v = %.4f" [bench::logged $log outn_end]]
puts [format "p_mw = %.4f" [bench::logged $log p_mw]]
puts [format "cpu_s = %.1f" [bench::cpu]]

akari channel idle power after calibration, code 0

* The whole channel with the 20 nF tile, idle at code 0: reset (follower mode,
* whose operating point converges) released at 0.5 us, then run mode with no
* charge. p_mw is the mean of vdd*I(vdd) + vdd_dig*I(vdd_dig) over 10-12 us,
* printed only if the channel is in run mode at the end.
* signoff supplies the models and the leaf cells; the top and the kit's
* standard cells are included here.
.include $ROOT/spice/akari_fe.spice
.include $ROOT/spice/sipm.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Defaults for a run by hand; signoff's corner parameters come last and win.
.param vdd=3.3 vdd_dig=1.2

* 1 Tohm from every node to ground, for the comparator's operating point
.option rshunt=1e12

* SUPPLIES, BIAS AND TEST LEVEL
vsup vdd 0 {vdd}
vdig vdd_dig 0 {vdd_dig}
ibias 0 ibias 20u
rbias ibias 0 10meg
vtsrc vtest_src 0 1.5
rtest vtest_src vtest 10

* LOADS AND THE SIPM TILE: C_D 20 nF behind R_S 2 ohm
cout_p outp 0 2p
cout_n outn 0 2p
xsipm in sipm cd=20n rs=2 q=0

* LOGIC LEVELS: code 0, inj_d low, clr_d high, rst_d high until 0.5 us
vcode3 code_s3 0 0
rcode3 code_s3 code_d3 100
vcode2 code_s2 0 0
rcode2 code_s2 code_d2 100
vcode1 code_s1 0 0
rcode1 code_s1 code_d1 100
vcode0 code_s0 0 0
rcode0 code_s0 code_d0 100
vinj inj_s 0 0
rinj inj_s inj_d 100
vclr clr_s 0 {vdd_dig}
rclr clr_s clr_d 100
vrst rst_s 0 pwl(0 {vdd_dig} 0.5u {vdd_dig} 0.501u 0)
rrst rst_s rst_d 100
ven en_s 0 0
ren en_s cmp_en_d 100
cflag flag_d 0 5f

x1 in outp outn ibias vtest code_d3 code_d2 code_d1 code_d0 inj_d clr_d rst_d cmp_en_d flag_d vdd vdd_dig 0 akari_fe

.control
set num_threads=1
tran 5n 12u 0 10n
let pw = -(v(vdd)*i(vsup) + v(vdd_dig)*i(vdig))
meas tran p_avg avg pw from=10u to=12u
meas tran idd_avg avg i(vsup) from=10u to=12u
meas tran idig_avg avg i(vdig) from=10u to=12u
meas tran in_end find v(in) at=12u
meas tran outp_end find v(outp) at=12u
meas tran outn_end find v(outn) at=12u
let idd_ma = -1e3*idd_avg
let idig_ua = -1e6*idig_avg
let p_mw = 1e3*p_avg
let run_mode = (in_end gt 0.6) and (in_end lt 0.9) and (outp_end gt 0.7) and (outp_end lt 1.4)
echo "idd_ma = $&idd_ma"
echo "idig_ua = $&idig_ua"
if run_mode
  echo "p_mw = $&p_mw"
else
  echo "power: the channel is not in run mode at 12 us (in $&in_end V, outp $&outp_end V), so no p_mw"
end
.endc

.end

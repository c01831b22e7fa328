akari calibration logic under d_cosim, smoke run

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLY
vdd vdd 0 1.2

* CLOCK, RESET AND FLAG
vclk clk_source 0 pulse(0 1.2 25n 1n 1n 24n 50n)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 100n 0 101n 1.2)
rrst rst_source rst_n 50
vflag flag_source 0 dc 0
rflag flag_source flag 50

* SLOW CONTROL
* tp_req at 57 us and cal_start at 63 us fall in run mode in the first run and
* in the walk or the wait in the others. pd is pulsed in the third run only,
* where vpd_gate is raised.
vtp tp_source 0 pwl(0 0 57.01u 0 57.011u 1.2 57.21u 1.2 57.211u 0)
rtp tp_source tp_req 50
vstart start_source 0 pwl(0 0 63.01u 0 63.011u 1.2 63.21u 1.2 63.211u 0)
rstart start_source cal_start 50
vpd_pulse pd_pulse 0 pwl(0 0 10.01u 0 10.011u 1.2 12.01u 1.2 12.011u 0)
vpd_gate pd_gate 0 dc 0
bpd pd_source 0 v = v(pd_pulse) * v(pd_gate) / 1.2
rpd pd_source pd 50
vforce force_source 0 dc 0
rforce force_source force_en 50
vfc3 fc3_source 0 dc 0
rfc3 fc3_source fc3 50
vfc2 fc2_source 0 dc 0
rfc2 fc2_source fc2 50
vfc1 fc1_source 0 dc 0
rfc1 fc1_source fc1 50
vfc0 fc0_source 0 dc 0
rfc0 fc0_source fc0 50

ain [tp_req fc3 fc2 fc1 fc0 force_en cal_start pd flag rst_n clk]
+ [d_tp_req d_fc3 d_fc2 d_fc1 d_fc0 d_force_en d_cal_start d_pd d_flag d_rst_n d_clk] to_logic
.model to_logic adc_bridge(in_low=0.6 in_high=0.6)

* CALIBRATION LOGIC
* The library is built by "make cosim" and the deck is run from the repository
* root. Vector bits are listed MSB first, so the input list is din[10:0]
* (tp_req, force_code[3] to force_code[0], force_en, cal_start, pd, flag,
* rst_n, clk) and the output list is dout[9:0] (cmp_en, cal_fail, done,
* amp_rst, clr, inj, code[3] to code[0]). amp_rst and clr leave the library
* inverted and the tilde inverts them back, so both are high at the operating
* point and while pd is high.
afsm [d_tp_req d_fc3 d_fc2 d_fc1 d_fc0 d_force_en d_cal_start d_pd d_flag d_rst_n d_clk]
+ [d_cmp_en d_cal_fail d_done ~d_amp_rst ~d_clr d_inj d_code3 d_code2 d_code1 d_code0] calib
.model calib d_cosim(simulation="build/cosim/akari_cosim_fast.so")

aout [d_cmp_en d_cal_fail d_done d_amp_rst d_clr d_inj d_code3 d_code2 d_code1 d_code0]
+ [cmp_en_in cal_fail_in done_in amp_rst_in clr_in inj_in code3_in code2_in code1_in code0_in] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1.2 t_rise=1n t_fall=1n)

* OUTPUT BUFFERS
xcmp_en   cmp_en   cmp_en_in   vdd 0 sg13g2_buf_1
xcal_fail cal_fail cal_fail_in vdd 0 sg13g2_buf_1
xdone     done     done_in     vdd 0 sg13g2_buf_1
xamp_rst  amp_rst  amp_rst_in  vdd 0 sg13g2_buf_1
xclr      clr      clr_in      vdd 0 sg13g2_buf_1
xinj      inj      inj_in      vdd 0 sg13g2_buf_1
xcode3    code3    code3_in    vdd 0 sg13g2_buf_1
xcode2    code2    code2_in    vdd 0 sg13g2_buf_1
xcode1    code1    code1_in    vdd 0 sg13g2_buf_1
xcode0    code0    code0_in    vdd 0 sg13g2_buf_1
ccmp_en   cmp_en   0 5f
ccal_fail cal_fail 0 5f
cdone     done     0 5f
camp_rst  amp_rst  0 5f
cclr      clr      0 5f
cinj      inj      0 5f
ccode3    code3    0 5f
ccode2    code2    0 5f
ccode1    code1    0 5f
ccode0    code0    0 5f

.option method=gear reltol=1e-4

.control
set num_threads=1
save done cal_fail cmp_en inj clr amp_rst code3 code2 code1 code0

* First rising clock edge after reset release, and one calibration step in
* cycles. done rises two cycles after the last window, once the kept code is loaded.
* cmp_en rises 64 cycles before the end of the wait and falls with the last window.
* A request acts on the third rising edge after it, which is 57.125 us for
* tp_req and 63.125 us for cal_start. After pd falls the logic leaves reset
* two edges later, so the third edge, at 12.125 us, is its first cycle. A
* forced code raises done one cycle after the wait.
let first_edge = 125.5n
let period = 50n
let code_step = 16 + 1 + 16
let settle = 32 + 1024
let wake = 64
let window = 16
let test_edge = 57.125u
let start_edge = 63.125u
let pd_edge = 12.1255u

* FLAG LOW, THEN A TEST CHARGE AND A RECALIBRATION
tran 10n 70u
rusage trantime
let done_t = 0
let wake_t = 0
let sleep_t = 0
let test_wake_t = 0
let test_sleep_t = 0
let test_inj_t = 0
let test_inj_end_t = 0
let recal_t = 0
let redone_t = 0
meas tran done_t when v(done)=0.6 rise=1
meas tran wake_t when v(cmp_en)=0.6 rise=1
meas tran sleep_t when v(cmp_en)=0.6 fall=1
meas tran test_wake_t when v(cmp_en)=0.6 rise=2
meas tran test_sleep_t when v(cmp_en)=0.6 fall=2
meas tran test_inj_t when v(inj)=0.6 rise=2
meas tran test_inj_end_t when v(inj)=0.6 fall=2
meas tran recal_t when v(done)=0.6 fall=1
meas tran redone_t when v(done)=0.6 rise=2
meas tran test_done_min min v(done) from=56u to=62u
meas tran test_inj_max max v(inj) from=test_inj_end_t to=62u
meas tran en_v find v(cmp_en) at=69.9u
meas tran b0 find v(code0) at=69.9u
meas tran b1 find v(code1) at=69.9u
meas tran b2 find v(code2) at=69.9u
meas tran b3 find v(code3) at=69.9u
meas tran fail_v find v(cal_fail) at=69.9u
let code = (b0 gt 0.6) + 2 * (b1 gt 0.6) + 4 * (b2 gt 0.6) + 8 * (b3 gt 0.6)
let cal_fail = fail_v gt 0.6
let expected = first_edge + period * (settle + code_step + 1)
let late = done_t - expected
let wake_late = wake_t - (first_edge + period * (settle - wake - 1))
let sleep_late = sleep_t - (first_edge + period * (settle + code_step - 1))
let ok = (code eq 0) * (cal_fail eq 0) * (late gt 0) * (late lt period / 2)
let en_ok = (wake_late gt 0) * (wake_late lt period / 2) * (sleep_late gt 0) * (sleep_late lt period / 2) * (en_v lt 0.6)
let test_late = test_wake_t - test_edge
let test_inj_late = test_inj_t - (test_edge + period * (wake + 1))
let test_end_late = test_inj_end_t - (test_edge + period * (wake + 1 + window))
let test_sleep_late = test_sleep_t - (test_edge + period * (wake + 1 + window))
let test_ok = (test_late gt 0) * (test_late lt period / 2) * (test_inj_late gt 0) * (test_inj_late lt period / 2)
let test_ok = test_ok * (test_end_late gt 0) * (test_end_late lt period / 2) * (test_sleep_late gt 0)
let test_ok = test_ok * (test_sleep_late lt period / 2) * (test_done_min gt 0.6) * (test_inj_max lt 0.6)
let recal_late = recal_t - start_edge
let redone_late = redone_t - (start_edge + period * (wake + code_step + 2))
let recal_ok = (recal_late gt 0) * (recal_late lt period / 2) * (redone_late gt 0) * (redone_late lt period / 2)
let done_us = done_t * 1e6
let expected_us = expected * 1e6
let wake_us = wake_t * 1e6
let sleep_us = sleep_t * 1e6
let test_wake_us = test_wake_t * 1e6
let test_inj_us = test_inj_t * 1e6
let test_sleep_us = test_sleep_t * 1e6
let recal_us = recal_t * 1e6
let redone_us = redone_t * 1e6
echo "low_code = $&code"
echo "low_cal_fail = $&cal_fail"
echo "low_done_us = $&done_us"
echo "low_expected_us = $&expected_us"
echo "low_cmp_en_rise_us = $&wake_us"
echo "low_cmp_en_fall_us = $&sleep_us"
echo "low_test_cmp_en_rise_us = $&test_wake_us"
echo "low_test_inj_rise_us = $&test_inj_us"
echo "low_test_cmp_en_fall_us = $&test_sleep_us"
echo "low_recal_done_fall_us = $&recal_us"
echo "low_recal_done_rise_us = $&redone_us"
set low_ok = $&ok
set low_en_ok = $&en_ok
set low_test_ok = $&test_ok
set low_recal_ok = $&recal_ok

* FLAG HIGH
* reset clears the analysis time, so rusage reports the second run alone
reset
alter vflag dc=1.2
tran 10n 85u
rusage trantime
let done_t = 0
let wake_t = 0
let sleep_t = 0
meas tran done_t when v(done)=0.6 rise=1
meas tran wake_t when v(cmp_en)=0.6 rise=1
meas tran sleep_t when v(cmp_en)=0.6 fall=1
meas tran en_v find v(cmp_en) at=84.9u
meas tran b0 find v(code0) at=84.9u
meas tran b1 find v(code1) at=84.9u
meas tran b2 find v(code2) at=84.9u
meas tran b3 find v(code3) at=84.9u
meas tran fail_v find v(cal_fail) at=84.9u
let code = (b0 gt 0.6) + 2 * (b1 gt 0.6) + 4 * (b2 gt 0.6) + 8 * (b3 gt 0.6)
let cal_fail = fail_v gt 0.6
let expected = first_edge + period * (settle + 16 * code_step + 1)
let late = done_t - expected
let wake_late = wake_t - (first_edge + period * (settle - wake - 1))
let sleep_late = sleep_t - (first_edge + period * (settle + 16 * code_step - 1))
let ok = (code eq 15) * (cal_fail eq 1) * (late gt 0) * (late lt period / 2)
let en_ok = (wake_late gt 0) * (wake_late lt period / 2) * (sleep_late gt 0) * (sleep_late lt period / 2) * (en_v lt 0.6)
let done_us = done_t * 1e6
let expected_us = expected * 1e6
let wake_us = wake_t * 1e6
let sleep_us = sleep_t * 1e6
echo "high_code = $&code"
echo "high_cal_fail = $&cal_fail"
echo "high_done_us = $&done_us"
echo "high_expected_us = $&expected_us"
echo "high_cmp_en_rise_us = $&wake_us"
echo "high_cmp_en_fall_us = $&sleep_us"
set high_ok = $&ok
set high_en_ok = $&en_ok

* FORCED CODE 11 AND PD IN THE WAIT
* The flag stays high, so a walk that ran would end at code 15. The requests
* at 57 and 63 us fall in the wait and are dropped.
reset
alter vpd_gate dc=1.2
alter vforce dc=1.2
alter vfc3 dc=1.2
alter vfc1 dc=1.2
alter vfc0 dc=1.2
tran 10n 70u
rusage trantime
let done_t = 0
meas tran done_t when v(done)=0.6 rise=1
meas tran en_max max v(cmp_en) from=0 to=69.9u
meas tran inj_max max v(inj) from=0 to=69.9u
meas tran pd_amp_rst find v(amp_rst) at=11u
meas tran pd_clr find v(clr) at=11u
meas tran pd_done find v(done) at=11u
meas tran b0 find v(code0) at=69.9u
meas tran b1 find v(code1) at=69.9u
meas tran b2 find v(code2) at=69.9u
meas tran b3 find v(code3) at=69.9u
meas tran fail_v find v(cal_fail) at=69.9u
let code = (b0 gt 0.6) + 2 * (b1 gt 0.6) + 4 * (b2 gt 0.6) + 8 * (b3 gt 0.6)
let cal_fail = fail_v gt 0.6
let expected = pd_edge + period * settle
let late = done_t - expected
let ok = (code eq 11) * (cal_fail eq 0) * (late gt 0) * (late lt period / 2) * (en_max lt 0.6) * (inj_max lt 0.6)
let pd_ok = (pd_amp_rst gt 0.6) * (pd_clr gt 0.6) * (pd_done lt 0.6)
let done_us = done_t * 1e6
let expected_us = expected * 1e6
echo "forced_code = $&code"
echo "forced_cal_fail = $&cal_fail"
echo "forced_done_us = $&done_us"
echo "forced_expected_us = $&expected_us"
echo "forced_cmp_en_max_v = $&en_max"
echo "forced_pd_amp_rst_v = $&pd_amp_rst"
echo "forced_pd_clr_v = $&pd_clr"
let failures = 8 - $low_ok - $low_en_ok - $low_test_ok - $low_recal_ok - $high_ok - $high_en_ok - ok - pd_ok
echo "failures = $&failures"
.endc

.end

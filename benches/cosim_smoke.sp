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

ain [clk rst_n flag] [d_clk d_rst_n d_flag] to_logic
.model to_logic adc_bridge(in_low=0.6 in_high=0.6)

* CALIBRATION LOGIC
* The library is built by "make cosim" and the deck is run from the repository
* root. Vector bits are listed MSB first, so the input list is din[2:0]
* (flag, rst_n, clk) and the output list is dout[9:0] (cmp_en, cal_fail, done,
* amp_rst, clr, inj, code[3] to code[0]). amp_rst and clr leave the library
* inverted and the tilde inverts them back, so both are high at the operating
* point.
afsm [d_flag d_rst_n d_clk]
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
save done cal_fail cmp_en code3 code2 code1 code0

* First rising clock edge after reset release, and one calibration step in
* cycles. done rises two cycles after the last window, once the kept code is loaded.
* cmp_en rises 64 cycles before the end of the wait and falls with the last window.
let first_edge = 125.5n
let period = 50n
let code_step = 16 + 1 + 16
let settle = 32 + 1024
let wake = 64

* FLAG LOW
tran 10n 70u
rusage trantime
let done_t = 0
let wake_t = 0
let sleep_t = 0
meas tran done_t when v(done)=0.6 rise=1
meas tran wake_t when v(cmp_en)=0.6 rise=1
meas tran sleep_t when v(cmp_en)=0.6 fall=1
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
let done_us = done_t * 1e6
let expected_us = expected * 1e6
let wake_us = wake_t * 1e6
let sleep_us = sleep_t * 1e6
echo "low_code = $&code"
echo "low_cal_fail = $&cal_fail"
echo "low_done_us = $&done_us"
echo "low_expected_us = $&expected_us"
echo "low_cmp_en_rise_us = $&wake_us"
echo "low_cmp_en_fall_us = $&sleep_us"
set low_ok = $&ok
set low_en_ok = $&en_ok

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
let failures = 4 - $low_ok - $low_en_ok - ok - en_ok
echo "failures = $&failures"
.endc

.end

lvl_up and lvl_dn with their channel loads

* SUPPLIES
Vvdd vdd 0 {vdd}
Vdig vdd_dig 0 {vdd_dig}
Vcell_vdd vdd vdd_cell 0
Vcell_dig vdd_dig dig_cell 0

* LVL_UP FROM A KIT BUFFER INTO 200 FF
Vup up_source 0 PULSE(0 {vdd_dig} 50n 1n 1n 99n 200n)
Rup up_source up_in 100
Xbuf_up a_up up_in vdd_dig 0 sg13g2_buf_1
Xup a_up y_up vdd_cell dig_cell 0 lvl_up
Cup y_up 0 200f

* LVL_DN INTO A KIT BUFFER
Vdn dn_source 0 PULSE(0 {vdd} 50n 1n 1n 99n 200n)
Rdn dn_source a_dn 100
Xdn a_dn y_dn vdd_cell dig_cell 0 lvl_dn
Xbuf_dn dn_out y_dn vdd_dig 0 sg13g2_buf_1

* LVL_UP POWER-UP, A HELD HIGH AND LOW
Vramp vdd_ramp 0 PWL(0 0 500n {vdd})
Xbuf_high a_high vdd_dig vdd_dig 0 sg13g2_buf_1
Xbuf_low a_low 0 vdd_dig 0 sg13g2_buf_1
Xup_high a_high y_high vdd_ramp vdd_dig 0 lvl_up
Xup_low a_low y_low vdd_ramp vdd_dig 0 lvl_up
Chigh y_high 0 200f
Clow y_low 0 200f

.control
set num_threads=1
tran 0.1n 600n

meas tran vdd_level find v(vdd) at=10n
meas tran dig_level find v(vdd_dig) at=10n
let vdd_half = vdd_level/2
let dig_half = dig_level/2

* DELAYS
meas tran up_rise trig v(a_up) val=$&dig_half rise=1 targ v(y_up) val=$&vdd_half rise=1
meas tran up_fall trig v(a_up) val=$&dig_half fall=1 targ v(y_up) val=$&vdd_half fall=1
meas tran dn_rise trig v(a_dn) val=$&vdd_half rise=1 targ v(y_dn) val=$&dig_half rise=1
meas tran dn_fall trig v(a_dn) val=$&vdd_half fall=1 targ v(y_dn) val=$&dig_half fall=1

* IDLE CURRENT, INPUTS HIGH THEN LOW
meas tran high_vdd avg i(vcell_vdd) from=100n to=145n
meas tran high_dig avg i(vcell_dig) from=100n to=145n
meas tran low_vdd avg i(vcell_vdd) from=200n to=245n
meas tran low_dig avg i(vcell_dig) from=200n to=245n

* POWER-UP
let ramp_start = 500n*1.5/vdd_level
let gap = v(vdd_ramp) - v(y_high)
meas tran powerup_gap max gap from=$&ramp_start to=500n
meas tran powerup_low max v(y_low) from=0 to=600n

let up_rise_ns = 1e9*up_rise
let up_fall_ns = 1e9*up_fall
let dn_rise_ns = 1e9*dn_rise
let dn_fall_ns = 1e9*dn_fall
let idle_ua = 1e6*max(abs(high_vdd) + abs(high_dig), abs(low_vdd) + abs(low_dig))
echo "lvl_up_tplh_ns = $&up_rise_ns"
echo "lvl_up_tphl_ns = $&up_fall_ns"
echo "lvl_dn_tplh_ns = $&dn_rise_ns"
echo "lvl_dn_tphl_ns = $&dn_fall_ns"
echo "lvl_idle_ua = $&idle_ua"
echo "lvl_up_powerup_gap_v = $&powerup_gap"
echo "lvl_up_powerup_low_v = $&powerup_low"
.endc

.end

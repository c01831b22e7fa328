hbt_stage input noise at its run bias

* SUPPLIES
Vvdd vdd_level 0 {vdd}
Vsupply vdd_level vdd 0

* INPUT SOURCE AND COLLECTOR SERVO
* The servo stands in for the channel loop, which holds col at about 1.0 V. It acts
* through a 1 s low-pass, so at 1 MHz the base sees only Vsig.
Vsig signal 0 0.85 AC 1
Rservo col servo_lp 1meg
Cservo servo_lp 0 1
Eservo in signal servo_lp col_target 20
Vtarget col_target 0 1.0

* OTA INPUT
Cload col 0 2.3p

* STRAPS
* Magic extracts no resistance in the wires to an npn13G2, so the effective series
* resistance of the emitter and base straps, as layout/hbt_stage.tcl prints it in
* its log, stands in at the ports as ideal resistors.
Rstrap_in in in_strap 0.0441
Rstrap_vss vss_strap 0 0.0470

Xdut in_strap col vdd vss_strap hbt_stage

.control
set num_threads=1
op
let ic_ma = 1000 * i(vsupply)
let vcol = v(col)
echo "ic_ma = $&ic_ma"
echo "vcol_v = $&vcol"
ac lin 1 100k 100k
let g1 = vm(col) / vm(in)
echo "g1 = $&g1"
noise v(col) vsig dec 20 100k 10meg
setplot noise1
* 1 MHz is point 20 of the sweep
let f_point = frequency[20]
echo "noise point at $&f_point Hz"
let en_nv = 1e9 * inoise_spectrum[20]
echo "en_nv = $&en_nv"
.endc

.end

injector into the channel input

* SUPPLIES
Vvdd vdd 0 {vdd}
Vtest test_source 0 1.5
Rtest test_source vtest 50

* INJ FROM 0/VDD LOGIC
Vinj inj_source 0 PULSE(0 {vdd} 100n 1n 1n 399n 800n)
Rinj inj_source inj 100
Xinj in inj vtest vdd 0 injector

* INPUT HELD BY THE DETECTOR
* Rbleed gives the input its DC level, with a time constant of 1 s on the 10 nF.
Vbase base 0 0.8
Rdetector in detector 2
Vdetector_sense detector detector_cap 0
Cdetector detector_cap base 10n
Rbleed in base 100meg

.control
set num_threads=1
tran 0.1n 900n

* CHARGE INTO THE DETECTOR
let charge = integ(i(vdetector_sense))
meas tran charge_before find charge at=90n
meas tran charge_high find charge at=480n
meas tran charge_after find charge at=880n

* EDGE AT THE BOTTOM PLATE
meas tran bottom_low find v(xinj.bottom) at=90n
meas tran bottom_high find v(xinj.bottom) at=480n
let level_10 = bottom_low + 0.1*(bottom_high - bottom_low)
let level_90 = bottom_low + 0.9*(bottom_high - bottom_low)
meas tran bottom_rise trig v(xinj.bottom) val=$&level_10 rise=1 targ v(xinj.bottom) val=$&level_90 rise=1

let charge_rise_pc = 1e12*(charge_high - charge_before)
let charge_fall_pc = 1e12*(charge_after - charge_high)
let rise_ns = 1e9*bottom_rise
echo "inj_q_pc = $&charge_rise_pc"
echo "inj_rise_ns = $&rise_ns"
echo "inj_q_fall_pc = $&charge_fall_pc"
.endc

.end

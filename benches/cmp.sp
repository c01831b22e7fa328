cmp_os against known steps on outn
* Each source is a second-order step on a slow exponential tail, as outn
* shows after the test charge: 39 mV at code 0 with 30 % and 10 % overshoot,
* and a clean 0.19 V step on the 1.6 us tail of code 15.
.param t0=1u
.func ring(a, z, fn, tau) {a*(1 - exp(-z*2*pi*fn*max(time-t0,0))*(cos(2*pi*fn*sqrt(1-z*z)*max(time-t0,0)) + z/sqrt(1-z*z)*sin(2*pi*fn*sqrt(1-z*z)*max(time-t0,0))))*exp(-max(time-t0,0)/tau)}

vsup vdd 0 {vdd}
vclr clr_s 0 pwl(0 {vdd} 0.95u {vdd} 0.951u 0)
rclr clr_s clr 100

.subckt channel src vdd clr
rsrc src sig 50
ibias 0 ib 20u
x1 sig clr flag ib vdd 0 cmp_os
cflag flag 0 10f
.ends

b30 s30 0 v = 1.8 + ring(0.039, 0.358, 20e6, 7.6e-6)
b10 s10 0 v = 1.8 + ring(0.039, 0.591, 15e6, 7.6e-6)
b15 s15 0 v = 1.8 + ring(0.19, 0.99, 8e6, 1.6e-6)
xa s30 vdd clr channel
xb s10 vdd clr channel
xc s15 vdd clr channel

.control
set num_threads=1
tran 0.2n 2u 0 0.2n
meas tran f30 max v(xa.flag) from=1u to=2u
meas tran f10 max v(xb.flag) from=1u to=2u
meas tran f15 max v(xc.flag) from=1u to=2u
let flag_30pct = f30 gt 1.5
let flag_10pct = f10 gt 1.5
let flag_code15_tail = f15 gt 1.5
print flag_30pct flag_10pct flag_code15_tail
.endc
.end

cmp_os against known test steps at every bank code
* Each source is a second-order step on the exponential tail that outn shows
* after the 1.5 pC test charge: A = 1.5 pC / C_F, tail tau_F = R_F C_F, and the
* ring frequency follows C_F as the loop crossover does.
* The code is set by sources that the control loop alters, C_F (in pF) on ncf
* and the code bits on nb3 to nb0, because a reset for each code re-read the
* whole deck and its models, which took most of the run's time.
.param t0=120n
.func ring(a, z, fn, tau) {a*(1 - exp(-z*2*pi*fn*max(time-t0,0))*(cos(2*pi*fn*sqrt(1-z*z)*max(time-t0,0)) + z/sqrt(1-z*z)*sin(2*pi*fn*sqrt(1-z*z)*max(time-t0,0))))*exp(-max(time-t0,0)/tau)}
.func crit(a, fn, tau) {a*(1 - (1 + 2*pi*fn*max(time-t0,0))*exp(-2*pi*fn*max(time-t0,0)))*exp(-max(time-t0,0)/tau)}

vsup vdd 0 {vdd}
vclr clr 0 pwl(0 {vdd} 69.5n {vdd} 70.5n 0)
vcf ncf 0 38
vb3 nb3 0 0
vb2 nb2 0 0
vb1 nb1 0 0
vb0 nb0 0 0
ec3 c3 0 nb3 0 {vdd}
ec2 c2 0 nb2 0 {vdd}
ec1 c1 0 nb1 0 {vdd}
ec0 c0 0 nb0 0 {vdd}

.subckt channel src clr c3 c2 c1 c0 flag vdd
rsrc src sig 50
ibias 0 ib 20u
x1 sig clr c3 c2 c1 c0 flag ib vdd 0 cmp_os
cflag flag 0 10f
.ends

* RING AND CLEAN CASES
* 10 % at the slowest ring with a long tail must flag; 3 % at the fastest ring
* and the critically damped step, both on a short tail, must not.
bring sring 0 v = 1.77 + ring(1.5/v(ncf), 0.591, 16e6*v(ncf)/38/sqrt(1 - 0.591*0.591), 1.2*200e-9*v(ncf))
bover sover 0 v = 1.77 + ring(1.5/v(ncf), 0.745, 32e6*v(ncf)/38/sqrt(1 - 0.745*0.745), 0.8*200e-9*v(ncf))
bclean sclean 0 v = 1.77 + crit(1.5/v(ncf), 32e6*v(ncf)/38, 0.8*200e-9*v(ncf))
xring sring clr c3 c2 c1 c0 fring vdd channel
xover sover clr c3 c2 c1 c0 fover vdd channel
xclean sclean clr c3 c2 c1 c0 fclean vdd channel

* At the default truncation tolerance one mismatch sample stopped with
* 'timestep too small' on sig during the ring; a stopped run counts as failed.
* The operating point of each code took gmin and then source stepping, half
* the run's time; 1 Tohm from every node lets gmin stepping find it at once.
.option trtol=3 rshunt=1e12

.control
set num_threads=1
save v(fring) v(fover) v(fclean) v(vdd)
let top = 15
let missed = 0
let false_flags = 0
let first_missed = 16
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let cf = 38 - 2*$c
  let bit3 = floor($c/8)
  let bit2 = floor($c/4) - 2*floor($c/8)
  let bit1 = floor($c/2) - 2*floor($c/4)
  let bit0 = $c - 2*floor($c/2)
  alter vcf dc = $&cf
  alter vb3 dc = $&bit3
  alter vb2 dc = $&bit2
  alter vb1 dc = $&bit1
  alter vb0 dc = $&bit0
  tran 5n 920n
  let ring = 0
  let over = 3.6
  let clean = 3.6
  let half = 1.5
  if time[length(time) - 1] ge 919n
    meas tran half find v(vdd) at=920n
    meas tran ring find v(fring) at=920n
    meas tran over find v(fover) at=920n
    meas tran clean find v(fclean) at=920n
    let half = half/2
  end
  if ring < half
    if $c <= top
      let missed = missed + 1
      if first_missed > $c
        let first_missed = $c
      end
    end
  end
  if over > half
    let false_flags = false_flags + 1
  end
  if clean > half
    let false_flags = false_flags + 1
  end
  echo "code $c: ring $&ring over $&over clean $&clean"
end
echo "missed = $&missed"
echo "false_flags = $&false_flags"
echo "first_missed = $&first_missed"
.endc
.end

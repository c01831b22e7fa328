cmp_os against known test steps at every bank code
* Each source is a second-order step on the exponential tail that outn shows
* after the 1.5 pC test charge: A = 1.5 pC / C_F, tail tau_F = R_F C_F, and the
* ring frequency follows C_F as the loop crossover does.
.param code=0
.param cf={38 - 2*code}
.param amp={1.5/cf}
.param k={cf/38}
.param tauf={200e3*cf*1e-12}
.param bit3={floor(code/8)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit0={code - 2*floor(code/2)}
.param t0=120n
.func ring(a, z, fn, tau) {a*(1 - exp(-z*2*pi*fn*max(time-t0,0))*(cos(2*pi*fn*sqrt(1-z*z)*max(time-t0,0)) + z/sqrt(1-z*z)*sin(2*pi*fn*sqrt(1-z*z)*max(time-t0,0))))*exp(-max(time-t0,0)/tau)}
.func crit(a, fn, tau) {a*(1 - (1 + 2*pi*fn*max(time-t0,0))*exp(-2*pi*fn*max(time-t0,0)))*exp(-max(time-t0,0)/tau)}

vsup vdd 0 {vdd}
vclr clr 0 pwl(0 {vdd} 69.5n {vdd} 70.5n 0)
vc3 c3 0 {vdd*bit3}
vc2 c2 0 {vdd*bit2}
vc1 c1 0 {vdd*bit1}
vc0 c0 0 {vdd*bit0}

.subckt channel src clr c3 c2 c1 c0 flag vdd
rsrc src sig 50
ibias 0 ib 20u
x1 sig clr c3 c2 c1 c0 flag ib vdd 0 cmp_os
cflag flag 0 10f
.ends

* RING AND CLEAN CASES
* 10 % at the slowest ring with a long tail must flag; 3 % at the fastest ring
* and the critically damped step, both on a short tail, must not.
bring sring 0 v = 1.77 + ring(amp, 0.591, 16e6*k/sqrt(1 - 0.591*0.591), 1.2*tauf)
bover sover 0 v = 1.77 + ring(amp, 0.745, 32e6*k/sqrt(1 - 0.745*0.745), 0.8*tauf)
bclean sclean 0 v = 1.77 + crit(amp, 32e6*k, 0.8*tauf)
xring sring clr c3 c2 c1 c0 fring vdd channel
xover sover clr c3 c2 c1 c0 fover vdd channel
xclean sclean clr c3 c2 c1 c0 fclean vdd channel

* At the default truncation tolerance one mismatch sample stopped with
* 'timestep too small' on sig during the ring; a stopped run counts as failed.
.option trtol=3

.control
set num_threads=1
save v(fring) v(fover) v(fclean) v(vdd)
let top = 15
let missed = 0
let false_flags = 0
let first_missed = 16
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $c
  reset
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

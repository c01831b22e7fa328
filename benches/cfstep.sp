cf_bank charge into the input at each code step

.param vpark_offset=0

* SUPPLIES
Vvdd vdd 0 {vdd}

* INPUT HELD AT THE VIRTUAL GROUND
Vin_level in_level 0 0.75
Vin_sense in in_level 0

* OUTPUT HELD BY THE OTA
Vout out_level 0 1.0
Rout out_level out 10
Cout out 0 40p

* PARK LEVEL
Vpark park_level 0 {0.75 + vpark_offset}
Rpark park_level vpark 1k
Cpark vpark 0 5p

* CODE 0 TO 15, ONE STEP EVERY 1 US FROM 2 US
Vcode0 code0_level 0 PULSE(0 {vdd} 2u 1n 1n {1u - 1n} 2u)
Vcode1 code1_level 0 PULSE(0 {vdd} 3u 1n 1n {2u - 1n} 4u)
Vcode2 code2_level 0 PULSE(0 {vdd} 5u 1n 1n {4u - 1n} 8u)
Vcode3 code3_level 0 PULSE(0 {vdd} 9u 1n 1n {8u - 1n} 16u)
Rcode0 code0_level code0 100
Rcode1 code1_level code1 100
Rcode2 code2_level code2 100
Rcode3 code3_level code3 100
Vrst rst_level 0 0
Rrst rst_level rst 100

Xbank out in vpark code3 code2 code1 code0 rst vdd 0 cf_bank

.control
set num_threads=1

* R_F carries a steady 1.3 uA from out to in, so the mean current of the 90 ns before each step
* is taken off the integral over the 1 us after it.
foreach offset 0 0.05 -0.05
  set suffix = _pc
  if $offset > 0
    set suffix = _p50_pc
  end
  if $offset < 0
    set suffix = _m50_pc
  end
  alterparam vpark_offset = $offset
  reset
  tran 1n 17u
  let park_difference = v(vpark) - v(in)
  meas tran park_error find park_difference at=1.9u
  echo "vpark - in before the first step: $&park_error V"
  let charge = vector(15)
  let step = 0
  while step < 15
    let start = 2u + step*1u
    let level_from = start - 100n
    let level_to = start - 10n
    let window_to = start + 990n
    meas tran level avg i(vin_sense) from=$&level_from to=$&level_to
    meas tran moved integ i(vin_sense) from=$&level_to to=$&window_to
    let charge[step] = 1e12*(moved - level*1u)
    let code_to = step + 1
    let step_charge = charge[step]
    echo "step $&step to $&code_to, offset $offset V: $&step_charge pC"
    let step = step + 1
  end
  let step_max = vecmax(abs(charge))
  let step_7_8 = charge[7]
  echo "q_step_max$suffix = $&step_max"
  echo "q_7_8$suffix = $&step_7_8"
end
.endc

.end

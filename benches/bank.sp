cf_bank feedback capacitance at every code, from the charge of an output step

.param bit0=0 bit1=0 bit2=0 bit3=0

* SUPPLIES
Vvdd vdd 0 {vdd}

* INPUT HELD AT THE VIRTUAL GROUND
Vhold in 0 0.75

* OUTPUT STEP OF 0.2 V FROM ITS RUN LEVEL
Vout out 0 PWL(0 1.0 100n 1.0 120n 1.2)

* PARK LEVEL
Vpark park_level 0 0.75
Rpark park_level vpark 10

* CODE AND RESET
Vcode0 code0 0 {bit0 * vdd}
Vcode1 code1 0 {bit1 * vdd}
Vcode2 code2 0 {bit2 * vdd}
Vcode3 code3 0 {bit3 * vdd}
Vrst rst 0 0

* CORNER'S CAPACITOR FACTOR, AS SET BY THE KIT'S CORNER LIBRARY
Vfactor factor 0 {cap_cpara}

Xbank out in vpark code3 code2 code1 code0 rst vdd 0 cf_bank

.control
set num_threads=1

* R_F carries (v(out) - v(in))/R_F throughout. Its charge over the window follows the
* ramp, so it is taken from the currents before and after the step and taken off the integral.
let worst = 0
let cf0_pf = 0
let cf15_pf = 0
let code = 0
while code < 16
  let b0 = code - 2 * floor(code / 2)
  let b1 = floor(code / 2) - 2 * floor(code / 4)
  let b2 = floor(code / 4) - 2 * floor(code / 8)
  let b3 = floor(code / 8)
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  alterparam bit3 = $&b3
  reset
  tran 0.5n 170n
  meas tran charge integ i(vhold) from=90n to=160n
  meas tran before find i(vhold) at=90n
  meas tran after find i(vhold) at=160n
  meas tran factor find v(factor) at=0
  let resistive = before * 20n + after * 50n
  let cf = abs(charge - resistive) / 0.2
  let design = (8p + (15 - code) * 2p) * factor
  let error = 100 * abs(cf / design - 1)
  echo "code $&code: C_F $&cf F, design $&design F, error $&error %"
  if code = 0
    let cf0_pf = 1e12 * cf
  end
  if code = 15
    let cf15_pf = 1e12 * cf
  end
  if error > worst
    let worst = error
  end
  destroy all
  let code = code + 1
end
echo "cf0_pf = $&cf0_pf"
echo "cf15_pf = $&cf15_pf"
echo "cf_err_pct = $&worst"
.endc

.end

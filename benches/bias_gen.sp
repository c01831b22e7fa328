bias_gen outputs at 0.9 V and 1.8 V

Vvdd vdd 0 {vdd}
Ibias vdd ibias 20u
Xbias ibias ib_ota ib_hbt ib_cmp 0 vdd 0 bias_gen

* LOADS
Vload load 0 0.9
Vota_sense ib_ota load 0
Vhbt_sense ib_hbt load 0
Vcmp_sense ib_cmp load 0

.control
set num_threads=1
dc vload 0.9 1.8 0.9
let ota = 1e6*i(vota_sense)
let hbt = 1e6*i(vhbt_sense)
let cmp = 1e6*i(vcmp_sense)
let ota_low = ota[0]
let hbt_low = hbt[0]
let cmp_low = cmp[0]
let ota_change = abs(ota[1] - ota[0])/ota[0]
let hbt_change = abs(hbt[1] - hbt[0])/hbt[0]
let cmp_change = abs(cmp[1] - cmp[0])/cmp[0]
let spread_pct = 100*max(ota_change, max(hbt_change, cmp_change))
echo "bias_ota_ua = $&ota_low"
echo "bias_hbt_ua = $&hbt_low"
echo "bias_cmp_ua = $&cmp_low"
echo "bias_spread_pct = $&spread_pct"
.endc

.end

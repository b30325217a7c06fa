* membrane array, charge on mem over a forced step at three codes

Vdd vdd 0 {vdd}
Vmem mem 0 PWL(0 0.7 1u 0.7 1.005u 0.25)

* codes through 1 kOhm, 1000 first
Vcm0 cm0_source 0 0
Vcm1 cm1_source 0 0
Vcm2 cm2_source 0 0
Vcm3 cm3_source 0 {vdd}
Rcm0 cm0_source cm0 1k
Rcm1 cm1_source cm1 1k
Rcm2 cm2_source cm2 1k
Rcm3 cm3_source cm3 1k
xmembrane 0 mem cm0 cm1 cm2 cm3 membrane_array

.control
save vdd vmem#branch
tran 1n 1.4u
meas tran charge integ vmem#branch from=0.9u to=1.3u
let c_1000_ff = charge / 0.45 * 1e15
echo "c_1000_ff = $&c_1000_ff"

* every switch off, then every switch on
alter vcm3 dc = 0
tran 1n 1.4u
meas tran charge integ vmem#branch from=0.9u to=1.3u
let c_0000_ff = charge / 0.45 * 1e15
echo "c_0000_ff = $&c_0000_ff"

let supply = v(vdd)[0]
alter vcm0 dc = $&supply
alter vcm1 dc = $&supply
alter vcm2 dc = $&supply
alter vcm3 dc = $&supply
tran 1n 1.4u
meas tran charge integ vmem#branch from=0.9u to=1.3u
let c_1111_ff = charge / 0.45 * 1e15
echo "c_1111_ff = $&c_1111_ff"
.endc

.end

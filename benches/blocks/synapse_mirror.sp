* synapse mirror, output current over the membrane swing

Vdd vdd 0 {vdd}
Vout out 0 0.7

* 30 nA drawn out of the diode
Isyn isyn 0 30n
Rsyn isyn 0 1T
xsynapse vdd isyn out synapse_mirror

.control
save vdd vout#branch
op
let swing_end = v(vdd) - 0.3

dc Vout 0.1 $&swing_end 0.005
let isyn = i(vout)
meas dc isyn_at find isyn at=0.7
let isyn_na = isyn_at * 1e9
let gain_error_pct = 100 * vecmax(abs(isyn / 30n - 1))
echo "isyn_na = $&isyn_na"
echo "gain_error_pct = $&gain_error_pct"
.endc

.end

* leak sink, current over the membrane swing down to 0.1 V

Vdd vdd 0 {vdd}
Vmem mem 0 0.7

* 5 nA fed from vdd into the diode
Ileak vdd ileak 5n
Rleak vdd ileak 1T
xleak 0 ileak mem leak_sink

.control
save vdd vmem#branch
op
let swing_end = v(vdd) - 0.3

dc Vmem 0.1 $&swing_end 0.005
let ileak = -i(vmem)
meas dc ileak_at find ileak at=0.7
meas dc ileak_low find ileak at=0.1
let ileak_na = ileak_at * 1e9
let low_drop_pct = 100 * (1 - ileak_low / ileak_at)
let gain_error_pct = 100 * vecmax(abs(ileak / 5n - 1))
echo "ileak_na = $&ileak_na"
echo "low_drop_pct = $&low_drop_pct"
echo "gain_error_pct = $&gain_error_pct"
.endc

.end

* reset sink, 1:4 current over the membrane swing and leakage with fire low

Vdd vdd 0 {vdd}
Vmem mem 0 0.7
Vfire fire 0 {vdd}

* 15 nA fed from vdd for a 60 nA sink
Ireset vdd ireset 15n
Rreset vdd ireset 1T
xreset 0 ireset fire mem reset_sink

.control
save vdd vmem#branch
op
let swing_end = v(vdd) - 0.3

* switch on
dc Vmem 0.1 $&swing_end 0.005
let ireset = -i(vmem)
meas dc ireset_at find ireset at=0.7
let ireset_na = ireset_at * 1e9
let ratio_error_pct = 100 * (ireset_at / 60n - 1)
let gain_error_pct = 100 * vecmax(abs(ireset / 60n - 1))
echo "ireset_na = $&ireset_na"
echo "ratio_error_pct = $&ratio_error_pct"
echo "gain_error_pct = $&gain_error_pct"

* switch off, mem at the top of the swing
let swing_top = v(vdd)[0] - 0.3
alter Vfire dc = 0
alter @Vmem[dc] = swing_top
op
let off_pa = -i(vmem) * 1e12
echo "off_pa = $&off_pa"
.endc

.end

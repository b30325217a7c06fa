* membrane current mirrors, DC over the mem swing

Vdd vdd 0 {vdd}
Vmem mem 0 0.7

* synaptic source, 30 nA drawn out of the diode
Isyn isyn 0 30n
Rsyn isyn 0 1T
Vsyn_meter mem syn_mem 0
xsynapse vdd isyn syn_mem synapse_mirror

* leak, 5 nA fed from vdd
Ileak vdd ileak 5n
Rleak vdd ileak 1T
Vleak_meter mem leak_mem 0
xleak 0 ileak leak_mem leak_sink

* reset, 15 nA fed from vdd for a 60 nA sink
Ireset vdd ireset 15n
Rreset vdd ireset 1T
Vfire fire 0 {vdd}
Vreset_meter mem reset_mem 0
xreset 0 ireset fire reset_mem reset_sink

.control
save vdd mem vsyn_meter#branch vleak_meter#branch vreset_meter#branch
op
let swing_end = v(vdd) - 0.3

* sweep with the reset switch on
dc Vmem 0.1 $&swing_end 0.005
let isyn = -i(vsyn_meter)
let ileak = i(vleak_meter)
let ireset = i(vreset_meter)
meas dc isyn_at find isyn at=0.7
meas dc ileak_at find ileak at=0.7
meas dc ireset_at find ireset at=0.7
let isyn_na = isyn_at * 1e9
let ileak_na = ileak_at * 1e9
let ireset_na = ireset_at * 1e9
let isyn_gain_error_pct = 100 * vecmax(abs(isyn / 30n - 1))
let ileak_gain_error_pct = 100 * vecmax(abs(ileak / 5n - 1))
let ireset_gain_error_pct = 100 * vecmax(abs(ireset / 60n - 1))
echo "isyn_na = $&isyn_na"
echo "ileak_na = $&ileak_na"
echo "ireset_na = $&ireset_na"
echo "isyn_gain_error_pct = $&isyn_gain_error_pct"
echo "ileak_gain_error_pct = $&ileak_gain_error_pct"
echo "ireset_gain_error_pct = $&ireset_gain_error_pct"

* reset switch off, mem at the top of the kick
alter Vfire dc = 0
alter Vmem dc = 1.2
op
let reset_off_pa = i(vreset_meter) * 1e12
echo "reset_off_pa = $&reset_off_pa"
.endc

.end

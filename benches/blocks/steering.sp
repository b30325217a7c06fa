* synapse mirror steered by the spike driver, mem held at 0.7 V

.param steer=1 input=30

Vdd vdd 0 {vdd}
Vsynapse_supply vsynapse 0 {vdd}
Vload vload 0 {vdd}
Vspike_supply vspike 0 {vdd}

* references
Isyn isyn 0 {input*1e-9}
Rsyn isyn 0 1T
Istarve_p istarve_p 0 10n
Rstarve_p istarve_p 0 1T
Istarve_n vdd istarve_n 10n
Rstarve_n vdd istarve_n 1T
Esteer steer_source 0 vdd 0 {steer}
Rsteer steer_source steer 1k

* comparator output stand-in, rising in about 0.37 us from 10 to 90 % as in the neuron
Vin in 0 pwl(0 0 2u 0 2.45u {vdd} 8u {vdd} 8.15u 0)

xdriver vdd 0 in fire spike istarve_p istarve_n decided_bar spike_driver
xsynapse vsynapse isyn synapse_out synapse_mirror
xsteering vsynapse 0 synapse_out mem steer decided_bar istarve_p input_steering
Vmem mem 0 0.7

* reset sink at 60 nA and both arrays on a held membrane as fire's load
Ireset vload ireset 15n
Rreset vload ireset 1T
Vreset_mem reset_mem 0 0.7
xreset 0 ireset fire reset_mem reset_sink
Rcf0 cf0 0 1k
Rcf1 cf1 vload 1k
Rcf2 cf2 0 1k
Rcf3 cf3 vload 1k
Rcm0 cm0 0 1k
Rcm1 cm1 vload 1k
Rcm2 cm2 vload 1k
Rcm3 cm3 0 1k
xfeedback vload 0 array_mem fire cf0 cf1 cf2 cf3 feedback_array
xmembrane 0 array_mem cm0 cm1 cm2 cm3 membrane_array
Varray_mem array_mem 0 0.7
xload spike 0 0 vspike vspike spike_load sky130_fd_sc_hd__inv_1

.control
save vdd in fire decided_bar xsteering.gate_mem xsteering.gate_ground synapse_out vmem#branch vsynapse_supply#branch isyn
tran 1n 12u
let half = v(vdd)[0] / 2
let into_mem = i(vmem)
let amps = @isyn[dc]
let halfway = amps / 2
let logic = -i(vsynapse_supply) - 2 * amps

meas tran before avg into_mem from=1u to=1.9u
meas tran during avg into_mem from=4u to=7.9u
meas tran after avg into_mem from=10u to=12u
meas tran in_rise when v(in)=$&half rise=1
meas tran in_fall when v(in)=$&half fall=1
meas tran out1_fall when v(decided_bar)=$&half fall=1
meas tran steered when into_mem=$&halfway fall=1
meas tran restored when into_mem=$&halfway rise=1 td=8u
meas tran logic_peak max logic from=1.9u to=12u
meas tran logic_rest avg logic from=1u to=1.9u
let before_na = before * 1e9
let during_pct = 100 * during / before
let after_na = after * 1e9
let steer_delay_ns = (steered - in_rise) * 1e9
let logic_delay_ns = (steered - out1_fall) * 1e9
let restore_delay_ns = (restored - in_fall) * 1e9
let logic_peak_na = logic_peak * 1e9
let logic_rest_na = logic_rest * 1e9
echo "before_na = $&before_na"
echo "during_pct = $&during_pct"
echo "after_na = $&after_na"
echo "steer_delay_ns = $&steer_delay_ns"
echo "logic_delay_ns = $&logic_delay_ns"
echo "restore_delay_ns = $&restore_delay_ns"
echo "logic_peak_na = $&logic_peak_na"
echo "logic_rest_na = $&logic_rest_na"

* the same edges with steer low, where mem keeps the whole input
alterparam steer=0
reset
tran 1n 12u
let into_mem = i(vmem)
meas tran before avg into_mem from=1u to=1.9u
meas tran unsteered avg into_mem from=4u to=7.9u
meas tran unsteered_low min into_mem from=1.9u to=12u
let unsteered_pct = 100 * unsteered / before
let unsteered_low_pct = 100 * unsteered_low / before
echo "unsteered_pct = $&unsteered_pct"
echo "unsteered_low_pct = $&unsteered_low_pct"
.endc
.end

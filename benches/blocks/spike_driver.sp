* spike driver into its fire load, edge timing, bias lines and supply current

* start=1 runs from the operating point, start=0 ramps supply and references from 0 in 1 us
.param start=1

Vdd vdd 0 pwl(0 {vdd*start} 1u {vdd})
Vload vload 0 pwl(0 {vdd*start} 1u {vdd})
Vspike_supply vspike 0 pwl(0 {vdd*start} 1u {vdd})

* starving references, 10 nA each
Istarve_p istarve_p 0 pwl(0 {10n*start} 1u 10n)
Rstarve_p istarve_p 0 1T
Istarve_n vdd istarve_n pwl(0 {10n*start} 1u 10n)
Rstarve_n vdd istarve_n 1T

* comparator output stand-in
* The edges follow the comparator in the neuron (power bench, tt, schematic), which
* rises in about 0.37 us and falls in about 0.12 us from 10 to 90 %. ton depends on
* the slow rise, because inv1 trips well above vdd/2.
Vin in 0 dc 0 pwl(0 0 2u 0 2.45u {vdd*start} 8u {vdd*start} 8.15u 0)

xdriver vdd 0 in fire spike istarve_p istarve_n out1 spike_driver

* reset sink at 60 nA, mem held at 0.7 V
Ireset vload ireset pwl(0 {15n*start} 1u 15n)
Rreset vload ireset 1T
Vreset_mem reset_mem 0 0.7
xreset 0 ireset fire reset_mem reset_sink

* feedback array at code 1010 onto a membrane at code 0110
Vhigh high 0 pwl(0 {vdd*start} 1u {vdd})
Rcf0 cf0 0 1k
Rcf1 cf1 high 1k
Rcf2 cf2 0 1k
Rcf3 cf3 high 1k
Rcm0 cm0 0 1k
Rcm1 cm1 high 1k
Rcm2 cm2 high 1k
Rcm3 cm3 0 1k
xfeedback vload 0 mem fire cf0 cf1 cf2 cf3 feedback_array
xmembrane 0 mem cm0 cm1 cm2 cm3 membrane_array
Vmem_hold mem_hold 0 0.7
Rmem_hold mem mem_hold 1G

* spike load on its own supply
xload spike 0 0 vspike vspike spike_load sky130_fd_sc_hd__inv_1

.control
save vdd in fire istarve_p istarve_n xdriver.out1 vdd#branch vreset_mem#branch
tran 1n 12u
let half = v(vdd)[0] / 2
let ireset = -i(vreset_mem)
let supply = -i(vdd)

* edge timing
meas tran in_rise when v(in)=$&half rise=1
meas tran in_fall when v(in)=$&half fall=1
meas tran reset_on when ireset=30n rise=1
meas tran reset_off when ireset=30n fall=1
let ton_us = (reset_on - in_rise) * 1e6
let toff_us = (reset_off - in_fall) * 1e6

* bias lines, largest excursion at each edge of fire
meas tran p_rest_rise find v(istarve_p) at=1.9u
meas tran p_high_rise max v(istarve_p) from=1.9u to=7.9u
meas tran p_low_rise min v(istarve_p) from=1.9u to=7.9u
meas tran p_rest_fall find v(istarve_p) at=7.9u
meas tran p_high_fall max v(istarve_p) from=7.9u to=12u
meas tran p_low_fall min v(istarve_p) from=7.9u to=12u
meas tran n_rest_rise find v(istarve_n) at=1.9u
meas tran n_high_rise max v(istarve_n) from=1.9u to=7.9u
meas tran n_low_rise min v(istarve_n) from=1.9u to=7.9u
meas tran n_rest_fall find v(istarve_n) at=7.9u
meas tran n_high_fall max v(istarve_n) from=7.9u to=12u
meas tran n_low_fall min v(istarve_n) from=7.9u to=12u
let istarve_p_rise_mv = 1e3 * max(p_high_rise - p_rest_rise, p_rest_rise - p_low_rise)
let istarve_p_fall_mv = 1e3 * max(p_high_fall - p_rest_fall, p_rest_fall - p_low_fall)
let istarve_n_rise_mv = 1e3 * max(n_high_rise - n_rest_rise, n_rest_rise - n_low_rise)
let istarve_n_fall_mv = 1e3 * max(n_high_fall - n_rest_fall, n_rest_fall - n_low_fall)

* supply current
meas tran static_a avg supply from=1u to=1.9u
meas tran peak_a max supply from=1.9u to=12u
let static_na = static_a * 1e9
let peak_ua = peak_a * 1e6

echo "ton_us = $&ton_us"
echo "toff_us = $&toff_us"
echo "istarve_p_rise_mv = $&istarve_p_rise_mv"
echo "istarve_p_fall_mv = $&istarve_p_fall_mv"
echo "istarve_n_rise_mv = $&istarve_n_rise_mv"
echo "istarve_n_fall_mv = $&istarve_n_fall_mv"
echo "peak_ua = $&peak_ua"
echo "static_na = $&static_na"
set p_rest = $&p_rest_rise
set n_rest = $&n_rest_rise

* inv1's trip is read by inv1_trip.sp on a slow ramp, because a DC sweep
* settles inside the loop of the steered hold current.

* power-up with in low, time for each line to come within 5 mV of its rest level
alterparam start=0
reset
tran 2n 12u
let p_error = abs(v(istarve_p) - $p_rest)
let n_error = abs(v(istarve_n) - $n_rest)
meas tran p_settle when p_error=5m fall=last
meas tran n_settle when n_error=5m fall=last
let istarve_p_settle_us = p_settle * 1e6
let istarve_n_settle_us = n_settle * 1e6
echo "istarve_p_settle_us = $&istarve_p_settle_us"
echo "istarve_n_settle_us = $&istarve_n_settle_us"
.endc

.end

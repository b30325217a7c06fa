* spike driver into its fire load, edge timing and supply current

Vdd vdd 0 {vdd}
Vload vload 0 {vdd}
Vspike_supply vspike 0 {vdd}

* starving references, 10 nA each
Istarve_p istarve_p 0 10n
Rstarve_p istarve_p 0 1T
Istarve_n vdd istarve_n 10n
Rstarve_n vdd istarve_n 1T

* comparator output stand-in, slow rise and fast fall
Vin in 0 dc 0 pwl(0 0 1u 0 1.1u {vdd} 4u {vdd} 4.02u 0)

xdriver vdd 0 in fire spike istarve_p istarve_n spike_driver

* reset sink at 60 nA, mem held at 0.7 V
Ireset vload ireset 15n
Rreset vload ireset 1T
Vreset_mem reset_mem 0 0.7
xreset 0 ireset fire reset_mem reset_sink

* feedback array at code 1010 onto a membrane at code 0111
Vhigh high 0 {vdd}
Rcf0 cf0 0 1k
Rcf1 cf1 high 1k
Rcf2 cf2 0 1k
Rcf3 cf3 high 1k
Rcm0 cm0 high 1k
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
save vdd in fire spike xdriver.out1 vdd#branch vreset_mem#branch
tran 1n 5u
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

* supply current
meas tran static_a avg supply from=0.5u to=0.95u
meas tran peak_a max supply from=0.95u to=5u
let static_na = static_a * 1e9
let peak_ua = peak_a * 1e6

echo "ton_us = $&ton_us"
echo "toff_us = $&toff_us"
echo "peak_ua = $&peak_ua"
echo "static_na = $&static_na"

* inv1 trip from a slow sweep of in
let supply_v = v(vdd)[0]
dc Vin 0 $&supply_v 1m
let half_dc = v(vdd)[0] / 2
meas dc trip_dc when v(xdriver.out1)=$&half_dc fall=1
echo "inv1_trip_v = $&trip_dc"
.endc

.end

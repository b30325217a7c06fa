* spike driver turn-on delay into its fire load and the input steering on out1

Vdd vdd 0 {vdd}
Vload vload 0 {vdd}
Vspike_supply vspike 0 {vdd}

* starving references, 10 nA each
Istarve_p istarve_p 0 10n
Rstarve_p istarve_p 0 1T
Istarve_n vdd istarve_n 10n
Rstarve_n vdd istarve_n 1T

* comparator output stand-in, rising in about 0.37 us from 10 to 90 % as in the neuron
Vin in 0 pwl(0 0 1u 0 1.45u {vdd})

xdriver vdd 0 in fire spike istarve_p istarve_n out1 spike_driver

* reset sink at 60 nA, mem held at 0.7 V
Ireset vload ireset 15n
Rreset vload ireset 1T
Vreset_mem reset_mem 0 0.7
xreset 0 ireset fire reset_mem reset_sink

* feedback array at code 1010 onto a membrane at code 0110
Rcf0 cf0 0 1k
Rcf1 cf1 vload 1k
Rcf2 cf2 0 1k
Rcf3 cf3 vload 1k
Rcm0 cm0 0 1k
Rcm1 cm1 vload 1k
Rcm2 cm2 vload 1k
Rcm3 cm3 0 1k
xfeedback vload 0 mem fire cf0 cf1 cf2 cf3 feedback_array
xmembrane 0 mem cm0 cm1 cm2 cm3 membrane_array
Vmem_hold mem_hold 0 0.7
Rmem_hold mem mem_hold 1G

* input steering on out1, steer high, with its mirror at 30 nA into a held mem
Isyn isyn 0 30n
Rsyn isyn 0 1T
xsynapse vdd isyn synapse_out synapse_mirror
Rsteer vload steer 1k
xsteering vdd 0 synapse_out steer_mem steer out1 istarve_p input_steering
Vsteer_mem steer_mem 0 0.7

* spike load on its own supply
xload spike 0 0 vspike vspike spike_load sky130_fd_sc_hd__inv_1

.control
save vdd in fire vreset_mem#branch
tran 1n 3u
let half = v(vdd)[0] / 2
let ireset = -i(vreset_mem)
meas tran in_rise when v(in)=$&half rise=1
meas tran fire_rise when v(fire)=$&half rise=1
meas tran reset_on when ireset=30n rise=1
let ton_us = (fire_rise - in_rise) * 1e6
let ton_reset_us = (reset_on - in_rise) * 1e6
echo "ton_us = $&ton_us"
echo "ton_reset_us = $&ton_reset_us"
.endc

.end

* inv1 trip on a rising input, as a share of the supply

Vdd vdd 0 {vdd}
Vspike_supply vspike 0 {vdd}

* starving references, 10 nA each
Istarve_p istarve_p 0 10n
Rstarve_p istarve_p 0 1T
Istarve_n vdd istarve_n 10n
Rstarve_n vdd istarve_n 1T

* comparator output stand-in, rising in about 0.37 us from 10 to 90 % as in the neuron
.param ramp=0.46u
Vin in 0 pwl(0 0 1u 0 {1u+ramp} {vdd})

xdriver vdd 0 in fire spike istarve_p istarve_n out1 spike_driver

* fire load, about the feedback array at code 1010 with the reset switch
Cfire fire 0 130f

* spike load on its own supply
xload spike 0 0 vspike vspike spike_load sky130_fd_sc_hd__inv_1

.control
save vdd in fire xdriver.out1

* delay of out1 behind in on the ramp, both at mid-supply
tran 1n 2.5u
let half = v(vdd)[0] / 2
meas tran in_rise when v(in)=$&half rise=1
meas tran out1_fall when v(xdriver.out1)=$&half fall=1
let out1_delay_ns = (out1_fall - in_rise) * 1e9
echo "out1_delay_ns = $&out1_delay_ns"

* trip on a ramp a hundred times slower
* A DC sweep can settle on a state inside the hold loop, so the trip is read
* from a transient.
alterparam ramp=46u
reset
tran 10n 48u
let half = v(vdd)[0] / 2
let trip_v = -1
meas tran trip_v find v(in) when v(xdriver.out1)=$&half fall=1
let trip_share = trip_v / v(vdd)[0]
echo "trip_share = $&trip_share"
.endc

.end

* membrane and feedback arrays on one mem node

Xmembrane vss mem cm0 cm1 cm2 cm3 membrane_array
Xfeedback vdd vss mem fire cf0 cf1 cf2 cf3 feedback_array

Vdd vdd 0 {vdd}
Vss vss 0 0

* codes, cm 0111 and cf 1010 to start
Vcm0 cm0_source 0 {vdd}
Vcm1 cm1_source 0 {vdd}
Vcm2 cm2_source 0 {vdd}
Vcm3 cm3_source 0 0
Rcm0 cm0_source cm0 1k
Rcm1 cm1_source cm1 1k
Rcm2 cm2_source cm2 1k
Rcm3 cm3_source cm3 1k
Vcf0 cf0_source 0 0
Vcf1 cf1_source 0 {vdd}
Vcf2 cf2_source 0 0
Vcf3 cf3_source 0 {vdd}
Rcf0 cf0_source cf0 1k
Rcf1 cf1_source cf1 1k
Rcf2 cf2_source cf2 1k
Rcf3 cf3_source cf3 1k

* 100 nA into mem from 0.1 us to 2.1 us, then fire steps at 3 us
Iinject 0 mem PWL(0 0 0.1u 0 0.2u 100n 2.1u 100n 2.2u 0)
Rinject mem 0 1T
Vfire fire_source 0 PULSE(0 {vdd} 3u 100n 100n 10u 20u)
Rfire fire_source fire 1k

* Start mem at 0.2 V so that every charge run stays inside the membrane swing.
.ic v(mem)=0.2

.control
set num_threads=1
save mem fire xfeedback.plate3 vdd vfire#branch
let current = 100e-9

* test setting, charge run then fire step
tran 1n 4.5u
let supply = v(vdd)[0]

* capacitance from the ramp slope, kick from the flat levels
meas tran ramp_start find v(mem) at=0.5u
meas tran ramp_end find v(mem) at=2.0u
meas tran before find v(mem) at=2.9u
meas tran after find v(mem) at=4.4u

* plate edge against the fire edge, and the charge drawn from fire
let low = 0.1*supply
let high = 0.9*supply
let half = 0.5*supply
meas tran plate_rise trig v(xfeedback.plate3) val=$&low rise=1 targ v(xfeedback.plate3) val=$&high rise=1
meas tran fire_rise trig v(fire) val=$&low rise=1 targ v(fire) val=$&high rise=1
meas tran plate_delay trig v(fire) val=$&half rise=1 targ v(xfeedback.plate3) val=$&half rise=1
meas tran fire_charge integ vfire#branch from=2.9u to=3.5u

let c_mem_0111 = current*1.5e-6/(ramp_end - ramp_start)*1e15
let kick_share = (after - before)/supply
let cfb_ff = kick_share*c_mem_0111
let tg_settle_ns = plate_rise*1e9
let fire_settle_ns = fire_rise*1e9
let tg_delay_ns = plate_delay*1e9
let fire_load_ff = -fire_charge/supply*1e15
echo "c_mem_0111_ff = $&c_mem_0111"
echo "cfb_ff = $&cfb_ff"
echo "kick_share = $&kick_share"
echo "tg_settle_ns = $&tg_settle_ns"
echo "fire_settle_ns = $&fire_settle_ns"
echo "tg_delay_ns = $&tg_delay_ns"
echo "fire_load_ff = $&fire_load_ff"

* membrane code 0000
alter vcm0 dc=0
alter vcm1 dc=0
alter vcm2 dc=0
tran 1n 2.5u
meas tran ramp_start find v(mem) at=0.5u
meas tran ramp_end find v(mem) at=2.0u
let c_mem_0000 = current*1.5e-6/(ramp_end - ramp_start)*1e15
echo "c_mem_0000_ff = $&c_mem_0000"

* membrane code 1111
let supply = v(vdd)[0]
alter vcm0 dc=$&supply
alter vcm1 dc=$&supply
alter vcm2 dc=$&supply
alter vcm3 dc=$&supply
tran 1n 2.5u
meas tran ramp_start find v(mem) at=0.5u
meas tran ramp_end find v(mem) at=2.0u
let c_mem_1111 = current*1.5e-6/(ramp_end - ramp_start)*1e15
echo "c_mem_1111_ff = $&c_mem_1111"
.endc

.end

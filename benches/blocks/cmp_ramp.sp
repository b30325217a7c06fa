* comparator ramp error from the saturated first stage, spike driver as load

.param inet=25n
.param mem_start=0.25

Vdd vdd 0 {vdd}
Vcmp_meter vdd cmp_vdd 0

* comparator reference, 10 nA drawn out of icmp
Icmp icmp 0 10n
Rcmp icmp 0 1T

* threshold through 10 kOhm
Vthr_source thr_source 0 0.7
Rthr thr_source vthr 10k

* membrane, 400 fF charged by inet
* It starts 0.45 V below vthr and waits 5 us first, so the first stage is
* saturated, as after a kick, when the ramp begins.
Cmem mem 0 400f
Imem 0 mem pwl(0 0 5u 0 5.1u {inet})
Rmem mem 0 1T
.ic v(mem)={mem_start}

xcmp cmp_vdd 0 mem vthr icmp out comparator

* spike driver as the load of out, references 10 nA each
Istarve_p istarve_p 0 10n
Rstarve_p istarve_p 0 1T
Istarve_n vdd istarve_n 10n
Rstarve_n vdd istarve_n 1T
xdriver vdd 0 out fire spike istarve_p istarve_n out1 spike_driver

.save v(vdd) v(mem) v(vthr) v(out) v(xcmp.stage1) i(vcmp_meter)

.control
* Each measured level is seeded with -1, because a meas that fails keeps
* the value it had, and none of these levels can be negative.

* nominal ramp, 25 nA on 400 fF
tran 10n 15u
let half = v(vdd)[0] / 2
let mem_cross = -1
let thr_cross = -1
let stage1_wait = -1
meas tran mem_cross find v(mem) when v(out)=$&half rise=1
meas tran thr_cross find v(vthr) when v(out)=$&half rise=1
meas tran stage1_wait find v(xcmp.stage1) at=4.9u
meas tran supply_a avg i(vcmp_meter) from=4u to=4.9u
if mem_cross < 0
  echo "cmp_ramp: out did not cross mid-supply on the nominal ramp"
else
  let ramp_error_mv = (mem_cross - thr_cross) * 1000
  echo "ramp_error_mv = $&ramp_error_mv"
end
let supply_na = supply_a * 1e9
echo "supply_na = $&supply_na"
set wait_level = "$&stage1_wait"

* slow ramp, 5 nA on 400 fF
* Stage1 follows the input almost statically here, so its level at the
* out crossing is taken as the balance point of the swing figure.
alterparam inet=5n
reset
tran 10n 48u
let half = v(vdd)[0] / 2
let mem_cross = -1
let thr_cross = -1
let stage1_balance = -1
meas tran mem_cross find v(mem) when v(out)=$&half rise=1
meas tran thr_cross find v(vthr) when v(out)=$&half rise=1
meas tran stage1_balance find v(xcmp.stage1) when v(out)=$&half rise=1
if mem_cross < 0
  echo "cmp_ramp: out did not cross mid-supply on the slow ramp"
else
  let ramp_error_slow_mv = (mem_cross - thr_cross) * 1000
  let stage1_swing_v = $wait_level - stage1_balance
  echo "ramp_error_slow_mv = $&ramp_error_slow_mv"
  echo "stage1_swing_v = $&stage1_swing_v"
end

* fast ramp, 96 nA on 400 fF
alterparam inet=96n
reset
tran 10n 9u
let half = v(vdd)[0] / 2
let mem_cross = -1
let thr_cross = -1
meas tran mem_cross find v(mem) when v(out)=$&half rise=1
meas tran thr_cross find v(vthr) when v(out)=$&half rise=1
if mem_cross < 0
  echo "cmp_ramp: out did not cross mid-supply on the fast ramp"
else
  let ramp_error_fast_mv = (mem_cross - thr_cross) * 1000
  echo "ramp_error_fast_mv = $&ramp_error_fast_mv"
end

* falling ramp, 35 nA out of 400 fF
* This is the reset phase at 60 nA against 25 nA of input. The membrane
* starts a kick above vthr and waits 5 us, so the first stage is saturated
* the other way and the offset units are off when the ramp begins.
alterparam inet=-35n
alterparam mem_start=1.15
reset
tran 10n 14u
let half = v(vdd)[0] / 2
let mem_fall = -1
let vthr_fall = -1
let thr_fall = -1
let out_fall = -1
meas tran thr_fall when v(mem)=v(vthr) fall=1
meas tran out_fall when v(out)=$&half fall=1
meas tran mem_fall find v(mem) when v(out)=$&half fall=1
meas tran vthr_fall find v(vthr) when v(out)=$&half fall=1
if thr_fall < 0
  echo "cmp_ramp: mem did not fall through vthr on the falling ramp"
else
  if mem_fall < 0
    echo "cmp_ramp: out did not fall through mid-supply on the falling ramp"
  else
    let fall_delay_us = (out_fall - thr_fall) * 1e6
    let fall_error_mv = (mem_fall - vthr_fall) * 1000
    echo "fall_delay_us = $&fall_delay_us"
    echo "fall_error_mv = $&fall_error_mv"
  end
end

* slow falling ramp, 5 nA out of 400 fF
* With the offset units off the falling decision sits above vthr. This gives
* that level almost statically.
alterparam inet=-5n
reset
tran 10n 96u
let half = v(vdd)[0] / 2
let mem_fall = -1
let vthr_fall = -1
meas tran mem_fall find v(mem) when v(out)=$&half fall=1
meas tran vthr_fall find v(vthr) when v(out)=$&half fall=1
if mem_fall < 0
  echo "cmp_ramp: out did not fall through mid-supply on the slow falling ramp"
else
  let fall_error_slow_mv = (mem_fall - vthr_fall) * 1000
  echo "fall_error_slow_mv = $&fall_error_slow_mv"
end
.endc

.end

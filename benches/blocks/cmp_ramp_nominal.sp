* comparator ramp error at the nominal slope, spike driver as load

Vdd vdd 0 {vdd}

* comparator reference, 10 nA drawn out of icmp
Icmp icmp 0 10n
Rcmp icmp 0 1T

* threshold through 10 kOhm
Vthr_source thr_source 0 0.7
Rthr thr_source vthr 10k

* membrane, 400 fF charged by 25 nA (62.5 mV/us)
* It starts 0.45 V below vthr and waits 5 us first, so the first stage is
* saturated, as after a kick, when the ramp begins.
Cmem mem 0 400f
Imem 0 mem pwl(0 0 5u 0 5.1u 25n)
Rmem mem 0 1T
.ic v(mem)=0.25

xcmp vdd 0 mem vthr icmp out comparator

* spike driver as the load of out, references 10 nA each
Istarve_p istarve_p 0 10n
Rstarve_p istarve_p 0 1T
Istarve_n vdd istarve_n 10n
Rstarve_n vdd istarve_n 1T
xdriver vdd 0 out fire spike istarve_p istarve_n spike_driver

.save v(vdd) v(mem) v(vthr) v(out)

.control
tran 10n 15u
let half = v(vdd)[0] / 2
let mem_cross = -1
let thr_cross = -1
meas tran mem_cross find v(mem) when v(out)=$&half rise=1
meas tran thr_cross find v(vthr) when v(out)=$&half rise=1
if mem_cross < 0
  echo "cmp_ramp_nominal: out did not cross mid-supply"
else
  let ramp_error_mv = (mem_cross - thr_cross) * 1000
  echo "ramp_error_mv = $&ramp_error_mv"
end
.endc

.end

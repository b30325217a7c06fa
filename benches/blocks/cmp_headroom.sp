* comparator headroom and stage currents with the threshold at 0.7 V

Vdd vdd 0 {vdd}
Vcmp_meter vdd cmp_vdd 0

* comparator reference, 10 nA drawn out of icmp
Icmp icmp 0 10n
Rcmp icmp 0 1T

* inputs through 10 kOhm, mem 0.1 V above vthr
* With equal inputs the comparator sits between its two decision levels and,
* without the kick of the neuron, oscillates with a period of about 1.2 us.
* Here the offset units are off and the whole tail runs through the two vthr
* units that stay on, which lifts the tail higher than at balance, so the
* headroom read here is the smaller one.
Vthr_source thr_source 0 0.7
Rthr thr_source vthr 10k
Vmem_source mem_source 0 0.8
Rmem mem_source mem 10k

xcmp cmp_vdd 0 mem vthr icmp out comparator

* spike driver as the load of out, references 10 nA each
Istarve_p istarve_p 0 10n
Rstarve_p istarve_p 0 1T
Istarve_n vdd istarve_n 10n
Rstarve_n vdd istarve_n 1T
xdriver vdd 0 out fire spike istarve_p istarve_n out1 spike_driver

.save v(vdd) v(xcmp.tail) i(vcmp_meter)
.save @m.xcmp.xref.msky130_fd_pr__pfet_01v8[id]
.save @m.xcmp.xtail0.msky130_fd_pr__pfet_01v8[id]
.save @m.xcmp.xtail1.msky130_fd_pr__pfet_01v8[id]
.save @m.xcmp.xtail2.msky130_fd_pr__pfet_01v8[id]
.save @m.xcmp.xtail3.msky130_fd_pr__pfet_01v8[id]
.save @m.xcmp.xgain.msky130_fd_pr__nfet_01v8_lvt[id]

.control
* Settle by transient and read the last microsecond, since a failed
* operating point turns into a transient one without a word.
tran 10n 5u
let tail_vsd = v(vdd) - v(xcmp.tail)
let tail_i = abs(@m.xcmp.xtail0.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xcmp.xtail1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xcmp.xtail2.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xcmp.xtail3.msky130_fd_pr__pfet_01v8[id])
let reference_i = abs(@m.xcmp.xref.msky130_fd_pr__pfet_01v8[id])
let stage2_i = abs(@m.xcmp.xgain.msky130_fd_pr__nfet_01v8_lvt[id])
let supply_i = i(vcmp_meter)
meas tran tail_vsd_avg avg tail_vsd from=4u to=5u
meas tran tail_a avg tail_i from=4u to=5u
meas tran tail_early_a avg tail_i from=3u to=3.5u
meas tran reference_a avg reference_i from=4u to=5u
meas tran stage2_a avg stage2_i from=4u to=5u
meas tran supply_a avg supply_i from=4u to=5u
let tail_na = tail_a * 1e9
let tail_drift_na = (tail_a - tail_early_a) * 1e9
let reference_na = reference_a * 1e9
let stage2_na = stage2_a * 1e9
let supply_na = supply_a * 1e9
let tail_vsd_v = tail_vsd_avg
echo "tail_vsd_v = $&tail_vsd_v"
echo "tail_na = $&tail_na"
echo "tail_drift_na = $&tail_drift_na"
echo "reference_na = $&reference_na"
echo "stage2_na = $&stage2_na"
echo "supply_na = $&supply_na"

* mem 0.45 V below vthr, out low, second stage at its working current
alter Vmem_source dc = 0.25
tran 10n 5u
let stage2_i = abs(@m.xcmp.xgain.msky130_fd_pr__nfet_01v8_lvt[id])
let supply_i = i(vcmp_meter)
meas tran stage2_low_a avg stage2_i from=4u to=5u
meas tran supply_low_a avg supply_i from=4u to=5u
let stage2_low_na = stage2_low_a * 1e9
let supply_low_na = supply_low_a * 1e9
echo "stage2_low_na = $&stage2_low_na"
echo "supply_low_na = $&supply_low_na"
.endc

.end

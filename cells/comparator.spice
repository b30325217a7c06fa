* Two-stage comparator, mem against vthr, with a clamped first stage

.subckt comparator vdd vss mem vthr icmp out

* bias
Xref icmp icmp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit, 10 nA
Xtail0 tail icmp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit copy
Xtail1 tail icmp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit copy
Xtail2 tail icmp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit copy
Xtail3 tail icmp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit copy
Xload0 out icmp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit copy
Xload1 out icmp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit copy
Xload2 out icmp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit copy

* input pair in matched lvt units
* The vthr side has five units against three on mem. The 5:3 ratio is the
* designed offset, about -29 mV at every corner, which centres the ramp
* delay; it adds no mismatch of its own and keeps the load on mem small.
Xin_thr0 upper vthr tail tail sky130_fd_pr__pfet_01v8_lvt w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98  $ lvt for tail headroom at ss_cold
Xin_thr1 upper vthr tail tail sky130_fd_pr__pfet_01v8_lvt w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98  $ unit
Xin_thr2 upper vthr tail tail sky130_fd_pr__pfet_01v8_lvt w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98  $ unit
Xin_thr3 upper vthr tail tail sky130_fd_pr__pfet_01v8_lvt w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98  $ unit
Xin_thr4 upper vthr tail tail sky130_fd_pr__pfet_01v8_lvt w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98  $ unit
Xin_mem0 stage1 mem tail tail sky130_fd_pr__pfet_01v8_lvt w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98  $ unit, 8.4 um2 with its two twins
Xin_mem1 stage1 mem tail tail sky130_fd_pr__pfet_01v8_lvt w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98  $ unit
Xin_mem2 stage1 mem tail tail sky130_fd_pr__pfet_01v8_lvt w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98  $ unit

* mirror load
Xshift upper upper diode vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ lifts the gate of the lower clamp
Xmirror_in diode diode vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 8 um2 for offset
Xmirror_out stage1 diode vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 8 um2 for offset

* stage1 clamps, about 0.12 V either side of the trip
* The clamps use the standard nfet against the lvt mirror and gain device;
* the threshold gap between the two holds within 10 mV over the corners.
Xclamp_up stage1 stage1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ takes the tail current while mem is low
Xclamp_down tail upper stage1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ follower from the tail while mem is high

* mirror hold
* While mem is far below vthr the mirror gets no current, and its gates,
* some 50 fF, would fall near ground and recharge only after the crossing.
* Xhold keeps them a threshold below the clamped stage1, about 0.13 V under
* their level at the trip. It is off at the trip, so it adds no offset.
Xhold stage1 stage1 diode vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ wide for a low threshold, short for a small gate

* second stage
Xgain out stage1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ trips with stage1 near 0.40 V at tt, small gate

Cwire_stage1 stage1 vss 3f  $ wire estimate
Cwire_upper upper vss 2f  $ wire estimate
Cwire_diode diode vss 2f  $ wire estimate
Cwire_tail tail vss 8f  $ wire estimate, with the n-well of the pair
Cwire_icmp icmp vdd 1f  $ wire estimate
Cwire_out out vss 3f  $ wire estimate
.ends comparator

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

* input pair in matched lvt half units
* Six vthr units against three on mem set a designed offset that centres
* the rising ramp delay, and Xoffset takes four of them out about half a
* microsecond after out rises, which puts the falling decision above vthr,
* ahead of its own delay. Each unit is two 0.7/2 halves, so that twelve
* halves against six share one centroid in a single row.
Xin_thr0a upper vthr tail tail sky130_fd_pr__pfet_01v8_lvt w=0.7 l=2 ad=0.1015 as=0.1015 pd=0.99 ps=0.99
Xin_thr0b upper vthr tail tail sky130_fd_pr__pfet_01v8_lvt w=0.7 l=2 ad=0.1015 as=0.1015 pd=0.99 ps=0.99
Xin_thr1a upper vthr tail tail sky130_fd_pr__pfet_01v8_lvt w=0.7 l=2 ad=0.1015 as=0.1015 pd=0.99 ps=0.99
Xin_thr1b upper vthr tail tail sky130_fd_pr__pfet_01v8_lvt w=0.7 l=2 ad=0.1015 as=0.1015 pd=0.99 ps=0.99
Xin_thr2a offset vthr tail tail sky130_fd_pr__pfet_01v8_lvt w=0.7 l=2 ad=0.1015 as=0.1015 pd=0.99 ps=0.99
Xin_thr2b offset vthr tail tail sky130_fd_pr__pfet_01v8_lvt w=0.7 l=2 ad=0.1015 as=0.1015 pd=0.99 ps=0.99
Xin_thr3a offset vthr tail tail sky130_fd_pr__pfet_01v8_lvt w=0.7 l=2 ad=0.1015 as=0.1015 pd=0.99 ps=0.99
Xin_thr3b offset vthr tail tail sky130_fd_pr__pfet_01v8_lvt w=0.7 l=2 ad=0.1015 as=0.1015 pd=0.99 ps=0.99
Xin_thr4a offset vthr tail tail sky130_fd_pr__pfet_01v8_lvt w=0.7 l=2 ad=0.1015 as=0.1015 pd=0.99 ps=0.99
Xin_thr4b offset vthr tail tail sky130_fd_pr__pfet_01v8_lvt w=0.7 l=2 ad=0.1015 as=0.1015 pd=0.99 ps=0.99
Xin_thr5a offset vthr tail tail sky130_fd_pr__pfet_01v8_lvt w=0.7 l=2 ad=0.1015 as=0.1015 pd=0.99 ps=0.99
Xin_thr5b offset vthr tail tail sky130_fd_pr__pfet_01v8_lvt w=0.7 l=2 ad=0.1015 as=0.1015 pd=0.99 ps=0.99
Xin_mem0a stage1 mem tail tail sky130_fd_pr__pfet_01v8_lvt w=0.7 l=2 ad=0.1015 as=0.1015 pd=0.99 ps=0.99
Xin_mem0b stage1 mem tail tail sky130_fd_pr__pfet_01v8_lvt w=0.7 l=2 ad=0.1015 as=0.1015 pd=0.99 ps=0.99
Xin_mem1a stage1 mem tail tail sky130_fd_pr__pfet_01v8_lvt w=0.7 l=2 ad=0.1015 as=0.1015 pd=0.99 ps=0.99
Xin_mem1b stage1 mem tail tail sky130_fd_pr__pfet_01v8_lvt w=0.7 l=2 ad=0.1015 as=0.1015 pd=0.99 ps=0.99
Xin_mem2a stage1 mem tail tail sky130_fd_pr__pfet_01v8_lvt w=0.7 l=2 ad=0.1015 as=0.1015 pd=0.99 ps=0.99
Xin_mem2b stage1 mem tail tail sky130_fd_pr__pfet_01v8_lvt w=0.7 l=2 ad=0.1015 as=0.1015 pd=0.99 ps=0.99

* offset switch
* It returns into the diode node rather than into upper, which sits a diode
* drop higher and would leave the switch almost no drive at ss_cold.
Xoffset offset offset_on diode vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* offset delay
* A starved inverter from out moves offset_on only after the kick has lifted
* mem well clear of vthr. The offset goes 0.45 to 0.62 us after out rises,
* with mem at least 225 mV above vthr, and returns 0.20 to 0.23 us after out
* falls (reset_sweep with the comparator nodes saved, schematic, three
* corners). Switched by out without the delay, the pair would hand the
* decision back before fire rises. Without a kick the comparator oscillates
* between the two decision levels (period about 1.2 us with equal inputs at
* tt), which is one more reason that feedback code 0000 is not valid.
Xdelay_source delay_up icmp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit copy, conducts only while offset_on rises
Xdelay_p offset_on out delay_up vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, loads out
Xdelay_n offset_on out delay_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, loads out
Xdelay_sink delay_down diode vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ small copy of the mirror, small gate on diode
Xdelay_cap vss offset_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ gate capacitance, sets the delay

* power-up hold
* At power-up icmp follows vdd and is then discharged by 10 nA, so the load
* of out wakes while the tail is still charging the pair, and out would rise
* with mem at 0 V. The gates of Xstartup_cap lift startup with vdd, and
* Xstartup_hold keeps out low until the first stage runs. Then stage1 high
* (mem below vthr) or upper high (mem above) discharges startup for good,
* and nothing charges it again. The capacitor must outweigh the wiring of
* startup while it is still depleted: with 1 um2 of gate, startup reached
* only 0.55 V at ss_cold, the hold barely conducted and out rose to 1.0 V as
* icmp came down (powerup, extracted). With 12 um2 it stays near 0.8 of vdd
* during the ramp and settles at 1.24 V (powerup, ss_cold, extracted).
* startup leaks about 10 mV/us at ff_hot (powerup, schematic, 1 um2), so the
* hold relies on a supply ramp of some microseconds, not milliseconds.
Xstartup_cap0 vdd startup vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xstartup_cap1 vdd startup vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xstartup_cap2 vdd startup vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrelease_low startup stage1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ lvt like Xgain, so it tracks the trip
Xrelease_high startup upper vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstartup_hold out startup vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ lvt, conducts early in the ramp

* mirror load, each side in two halves, drawn A B and B A either side of stage1
Xshift upper upper diode vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ lifts the gate of the lower clamp
Xmirror_in0 diode diode vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.145 pd=2.58 ps=1.29
Xmirror_in1 diode diode vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.145 pd=2.58 ps=1.29
Xmirror_out0 stage1 diode vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.145 as=0.145 pd=1.29 ps=1.29
Xmirror_out1 stage1 diode vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.145 as=0.145 pd=1.29 ps=1.29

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

.ends comparator

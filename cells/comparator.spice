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
* While out is low the vthr side has five units against three on mem, a
* designed offset that centres the rising ramp delay (-24 mV on the slow
* ramp of cmp_ramp, schematic, three corners). About half a microsecond
* after out rises, Xoffset takes the three offset units out, so the falling
* decision is made by two units against three, 14 to 18 mV above vthr on the
* slow falling ramp, ahead of its own delay.
Xin_thr0 upper vthr tail tail sky130_fd_pr__pfet_01v8_lvt w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98  $ lvt for tail headroom at ss_cold
Xin_thr1 upper vthr tail tail sky130_fd_pr__pfet_01v8_lvt w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98  $ unit
Xin_thr2 offset vthr tail tail sky130_fd_pr__pfet_01v8_lvt w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98  $ unit, offset
Xin_thr3 offset vthr tail tail sky130_fd_pr__pfet_01v8_lvt w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98  $ unit, offset
Xin_thr4 offset vthr tail tail sky130_fd_pr__pfet_01v8_lvt w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98  $ unit, offset
Xin_mem0 stage1 mem tail tail sky130_fd_pr__pfet_01v8_lvt w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98  $ unit, 8.4 um2 with its two twins
Xin_mem1 stage1 mem tail tail sky130_fd_pr__pfet_01v8_lvt w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98  $ unit
Xin_mem2 stage1 mem tail tail sky130_fd_pr__pfet_01v8_lvt w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98  $ unit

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
* with mem at 0 V. The gate of Xstartup_cap lifts startup with vdd to about a
* pfet threshold below it (0.85 V at ss_cold), and Xstartup_hold keeps out
* low until the first stage runs. Then stage1 high (mem below vthr) or upper
* high (mem above) discharges startup for good, and nothing charges it
* again. startup leaks about 10 mV/us at ff_hot (powerup, schematic), so the
* hold relies on a supply ramp of some microseconds, not milliseconds.
Xstartup_cap vdd startup vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrelease_low startup stage1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ lvt like Xgain, so it tracks the trip
Xrelease_high startup upper vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstartup_hold out startup vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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
Cwire_offset offset vss 2f  $ wire estimate, across the pair like upper
Cwire_offset_on offset_on vss 1f  $ wire estimate
Cwire_delay_up delay_up vss 0.5f  $ wire estimate
Cwire_delay_down delay_down vss 0.5f  $ wire estimate
Cwire_startup startup vss 1f  $ wire estimate
.ends comparator

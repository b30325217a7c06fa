* Input steering, the synaptic current to mem or to ground

.subckt input_steering vdd vss source mem steer decided_bar istarve_p

* switches
* Both are pfets from the mirror output, so the output sits near a pfet's
* gate-source voltage either way and the mirror stays saturated. The ground
* switch is the longer one, so that where both conduct for a moment at the
* end of a spike most of the current already goes to mem.
Xmem_switch mem gate_mem source vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ small gate, fast to turn off
Xground_switch vss gate_ground source vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* steer complement, static
Xsteer_p steer_bar steer vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsteer_n steer_bar steer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gate_mem, steer and not decided_bar
* decided_bar is inv1's output and falls slowly at the decision, so the
* pull-up is two unit copies of the spike driver's 10 nA bias diode. The
* pull-down stands on a diode, so it lets go once decided_bar has fallen to
* about mid-supply instead of a threshold above ground, which brings the
* steering some 60 ns earlier (steering bench, tt, schematic).
Xnor_starve0 nor_up istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnor_starve1 nor_up istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnor_steer nor_mid steer_bar nor_up vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnor_decided gate_mem decided_bar nor_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnor_decided_n gate_mem decided_bar foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfoot foot foot vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnor_steer_n gate_mem steer_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ with steer low, mem switch fully on

* gate_ground, not gate_mem
Xinv_starve inv_up istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ about half a unit
Xinv_p gate_ground gate_mem inv_up vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinv_n gate_ground gate_mem vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends input_steering

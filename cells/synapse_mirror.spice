* Synaptic current mirror, PMOS 1:1

.subckt synapse_mirror vdd isyn out
Xdiode isyn isyn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ long L, under 1 % gain error over the swing
Xout out isyn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matches the diode
.ends synapse_mirror

* Reset current sink, NMOS 1:4 switched onto the membrane by fire

.subckt reset_sink vss ireset fire mem

* Each unit is self-cascoded as in the leak sink. The switch sits between the
* lower and upper devices, so the node at mem never swings and the gate line
* sees little charge when fire toggles. With the switch at mem instead, the
* gate line jumped 20 mV at every turn-on and the sink ran up to 5x its setting.

* reference unit
Xdiode_top ireset ireset tap vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ same current density as each upper output device
Xdiode tap ireset vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ weak inversion up to 30 nA, small gate charge

* output units
Xout_top0 mem ireset tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ two units only, halves the junction leakage at mem
Xout_top1 mem ireset tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ two units only, halves the junction leakage at mem
Xout0 mid ireset vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ unit copy
Xout1 mid ireset vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ unit copy
Xout2 mid ireset vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ unit copy
Xout3 mid ireset vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ unit copy

* switch
Xswitch tail fire mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ small gate, little charge into the cascode node at the fall of fire

.ends reset_sink

* Leak current sink, NMOS 1:1 from the membrane

.subckt leak_sink vss ileak mem

* The nfet output conductance stays near 10 %/V even at L = 8 um, so both
* sides are self-cascoded. The wide upper device holds the lower one's drain
* near 0.1 V, and the pair still saturates like one device at about 0.1 V.

* reference
Xdiode_top ileak ileak tap vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 64x the lower device's W/L, sets its drain
Xdiode tap ileak vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long L, weak inversion at 5 nA

* output
Xout_top mem ileak mid vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches the reference
Xout mid ileak vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches the reference

.ends leak_sink

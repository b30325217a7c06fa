* Spike driver, three current-starved inverters after the comparator

.subckt spike_driver vdd vss in fire spike istarve_p istarve_n

* Every starving device is a unit copy of its bias diode. The kit's narrow-width
* binning makes a single wide copy of a narrow diode miss its ratio by a factor of four.

* The units are short because the charge that a unit dumps on its gate line when
* its inverter switches grows with its length. At l=2 the pfet line dropped 40 mV
* at the fall of fire (power bench, tt, schematic), which doubled the pull-up
* currents at the edge. With l=0.5 and the decoupling below, both lines stay
* within 5 mV (block bench spike_driver, schematic, three corners).

* bias diodes
Xbias_p istarve_p istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ unit, 10 nA
Xbias_n istarve_n istarve_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ unit, 10 nA

* line decoupling
* Each line is decoupled to the rail away from its diode, so at power-up it starts
* overdriven and its diode pulls it back. Decoupled to its own rail, the line would
* start with its inverters off and wait for the 10 nA reference to slew it.
Xdecouple_p0 vss istarve_p vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xdecouple_p1 vss istarve_p vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xdecouple_p2 vss istarve_p vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xdecouple_p3 vss istarve_p vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xdecouple_p4 vss istarve_p vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xdecouple_n0 vdd istarve_n vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xdecouple_n1 vdd istarve_n vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xdecouple_n2 vdd istarve_n vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* inv1, pull-up 100 nA, pull-down 70 nA
* The pull-down is starved below the pull-up, so inv1 trips only when the
* input pfet has nearly turned off, well above vdd/2 at every corner.
Xstarve1_p0 up1 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ unit copy
Xstarve1_p1 up1 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ unit copy
Xstarve1_p2 up1 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ unit copy
Xstarve1_p3 up1 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ unit copy
Xstarve1_p4 up1 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ unit copy
Xstarve1_p5 up1 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ unit copy
Xstarve1_p6 up1 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ unit copy
Xstarve1_p7 up1 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ unit copy
Xstarve1_p8 up1 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ unit copy
Xstarve1_p9 up1 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ unit copy
Xinv1_p out1 in up1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum W, trip 0.13 V above vdd/2 at ss_cold (block bench, schematic)
Xinv1_n out1 in down1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, keeps in near 1.5 fF
Xstarve1_n0 down1 istarve_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ unit copy
Xstarve1_n1 down1 istarve_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ unit copy
Xstarve1_n2 down1 istarve_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ unit copy
Xstarve1_n3 down1 istarve_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ unit copy
Xstarve1_n4 down1 istarve_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ unit copy
Xstarve1_n5 down1 istarve_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ unit copy
Xstarve1_n6 down1 istarve_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ unit copy

* inv2, pull-up 280 nA into fire, unstarved pull-down
Xstarve2_p0 up2 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ unit copy
Xstarve2_p1 up2 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ unit copy
Xstarve2_p2 up2 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ unit copy
Xstarve2_p3 up2 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ unit copy
Xstarve2_p4 up2 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ unit copy
Xstarve2_p5 up2 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ unit copy
Xstarve2_p6 up2 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ unit copy
Xstarve2_p7 up2 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ unit copy
Xstarve2_p8 up2 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ unit copy
Xstarve2_p9 up2 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ unit copy
Xstarve2_p10 up2 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ unit copy
Xstarve2_p11 up2 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ unit copy
Xstarve2_p12 up2 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ unit copy
Xstarve2_p13 up2 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ unit copy
Xstarve2_p14 up2 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ unit copy
Xstarve2_p15 up2 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ unit copy
Xstarve2_p16 up2 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ unit copy
Xstarve2_p17 up2 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ unit copy
Xstarve2_p18 up2 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ unit copy
Xstarve2_p19 up2 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ unit copy
Xstarve2_p20 up2 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ unit copy
Xstarve2_p21 up2 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ unit copy
Xstarve2_p22 up2 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ unit copy
Xstarve2_p23 up2 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ unit copy
Xstarve2_p24 up2 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ unit copy
Xstarve2_p25 up2 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ unit copy
Xstarve2_p26 up2 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ unit copy
Xstarve2_p27 up2 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ unit copy
Xinv2_p fire out1 up2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ passes the starved current despite body effect
Xinv2_n fire out1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ unstarved, fire falls in a few ns

* inv3, pull-up 30 nA into spike
* It takes out1 rather than fire, so spike is high while the neuron fires.
Xstarve3_p0 up3 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ unit copy
Xstarve3_p1 up3 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ unit copy
Xstarve3_p2 up3 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ unit copy
Xinv3_p spike out1 up3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
Xinv3_n spike out1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, light load on out1

.ends spike_driver

* Spike driver, three current-starved inverters after the comparator

.subckt spike_driver vdd vss in fire spike istarve_p istarve_n out1

* Every starving device is a unit copy of its bias diode. The kit's narrow-width
* binning makes a single wide copy of a narrow diode miss its ratio by a factor of four.

* The pfet units are short because the charge that a unit dumps on its gate line
* when its inverter switches grows with its length. At l=2 the pfet line dropped
* 40 mV at the fall of fire (power bench, tt, schematic), which doubled the pull-up
* currents at the edge. The nfet units are long for matching (see inv1), and their
* line has twice the decoupling of the first cut to make up for it.

* bias diodes
Xbias_p istarve_p istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ unit, 10 nA
Xbias_n istarve_n istarve_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long unit, 10 nA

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
Xdecouple_n3 vdd istarve_n vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xdecouple_n4 vdd istarve_n vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xdecouple_n5 vdd istarve_n vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* inv1, pull-up 100 nA plus 100 nA of hold while out1 is high, pull-down 60 nA
* inv1 trips above vdd/2 only while its pull-up outruns its pull-down, and each
* bias diode moves all of its copies together. From the kit's constants, with
* 62 mV (pfet) and 45 mV (nfet) of gate voltage per e-fold of unit current at
* 10 nA (tt, 57 and 42 mV at ss_cold, operating point of the units alone):
*   pull-up, diode and 20 copies of 0.42/0.5: 5.86/sqrt(0.21) * sqrt(1 + 1/20) = 13.1 mV, 0.21 in ln(I)
*   pull-down, diode and 6 copies of 0.42/2: 3.36/sqrt(0.84) * sqrt(1 + 1/6) = 4.0 mV, 0.09 in ln(I)
* so ln(200/60) = 1.20 is 5.2 sigma of the ratio at tt and 4.9 sigma at ss_cold.
* The kit's models spread a narrow nfet more than its constant gives: 7 copies of
* 0.42/0.5 and their diode spread the pull-down by 0.31 in ln(I) over 100 seeded
* draws of the mirror alone (ff_hot, schematic), against 0.12 with l = 2, so the
* nfet units are long.
Xstarve1_p0 up1 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstarve1_p1 up1 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstarve1_p2 up1 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstarve1_p3 up1 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstarve1_p4 up1 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstarve1_p5 up1 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstarve1_p6 up1 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstarve1_p7 up1 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstarve1_p8 up1 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstarve1_p9 up1 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinv1_p out1 in up1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum W, keeps the ss_cold trip near 0.6 of vdd
Xinv1_n out1 in down1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, keeps in near 1.5 fF
Xstarve1_n0 down1 istarve_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstarve1_n1 down1 istarve_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstarve1_n2 down1 istarve_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstarve1_n3 down1 istarve_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstarve1_n4 down1 istarve_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstarve1_n5 down1 istarve_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold current, steered between inv1 and inv2
* While out1 is high, the hold units add to inv1's pull-up through a switch that
* fire opens. Once out1 falls, the same current passes to inv2's pull-up, so fire
* rises on 280 nA while inv2 keeps only 18 units of its own. At the falling edge
* of in the hold current is still in inv2, so inv1 pulls out1 up with its own
* 100 nA and the crowbar in inv2 stays at 280 nA as before. inv2 gave up as many
* units as the hold adds, so istarve_p still carries 41 switching units.
Xhold1_p0 hold1 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhold1_p1 hold1 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhold1_p2 hold1 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhold1_p3 hold1 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhold1_p4 hold1 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhold1_p5 hold1 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhold1_p6 hold1 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhold1_p7 hold1 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhold1_p8 hold1 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhold1_p9 hold1 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhold1_switch up1 fire hold1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, so the hold returns to inv1 gently as fire falls
Xhold2_switch up2 out1 hold1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, light load on out1

* inv2, pull-up 180 nA into fire, plus the hold current, unstarved pull-down
Xstarve2_p0 up2 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstarve2_p1 up2 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstarve2_p2 up2 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstarve2_p3 up2 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstarve2_p4 up2 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstarve2_p5 up2 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstarve2_p6 up2 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstarve2_p7 up2 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstarve2_p8 up2 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstarve2_p9 up2 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstarve2_p10 up2 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstarve2_p11 up2 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstarve2_p12 up2 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstarve2_p13 up2 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstarve2_p14 up2 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstarve2_p15 up2 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstarve2_p16 up2 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstarve2_p17 up2 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinv2_p fire out1 up2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ passes the starved current despite body effect
Xinv2_n fire out1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ unstarved, fire falls in a few ns

* inv3, pull-up 30 nA into spike
* It takes out1 rather than fire, so spike is high while the neuron fires.
Xstarve3_p0 up3 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstarve3_p1 up3 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstarve3_p2 up3 istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinv3_p spike out1 up3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
Xinv3_n spike out1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, light load on out1

.ends spike_driver

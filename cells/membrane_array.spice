* Binary-weighted membrane capacitor array, 20 fF MIM units

.subckt membrane_array vss mem cm0 cm1 cm2 cm3

* fixed units
Xfixed0 mem vss sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01  $ 20.0 fF at tt
Xfixed1 mem vss sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01  $ 20.0 fF at tt
Xfixed2 mem vss sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01  $ 20.0 fF at tt

* bit 0
Xunit0_0 mem plate0 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01  $ 20.0 fF at tt
Xswitch0 plate0 cm0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2688 as=0.2688 pd=2.12 ps=2.12  $ minimum drain, under 5 kOhm on 20 fF

* bit 1
Xunit1_0 mem plate1 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01  $ 20.0 fF at tt
Xunit1_1 mem plate1 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01  $ 20.0 fF at tt
Xswitch1 plate1 cm1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2688 as=0.2688 pd=2.12 ps=2.12  $ minimum drain, under 5 kOhm on 40 fF

* bit 2
Xunit2_0 mem plate2 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01  $ 20.0 fF at tt
Xunit2_1 mem plate2 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01  $ 20.0 fF at tt
Xunit2_2 mem plate2 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01  $ 20.0 fF at tt
Xunit2_3 mem plate2 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01  $ 20.0 fF at tt
Xswitch2 plate2 cm2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2688 as=0.2688 pd=2.12 ps=2.12  $ minimum drain, under 5 kOhm on 80 fF

* bit 3
Xunit3_0 mem plate3 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01  $ 20.0 fF at tt
Xunit3_1 mem plate3 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01  $ 20.0 fF at tt
Xunit3_2 mem plate3 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01  $ 20.0 fF at tt
Xunit3_3 mem plate3 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01  $ 20.0 fF at tt
Xunit3_4 mem plate3 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01  $ 20.0 fF at tt
Xunit3_5 mem plate3 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01  $ 20.0 fF at tt
Xunit3_6 mem plate3 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01  $ 20.0 fF at tt
Xunit3_7 mem plate3 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01  $ 20.0 fF at tt
Xswitch3 plate3 cm3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2688 as=0.2688 pd=2.12 ps=2.12  $ minimum drain, under 5 kOhm on 160 fF

.ends membrane_array

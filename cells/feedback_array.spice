* Binary-weighted feedback capacitor array, 10 fF MIM units driven from fire

.subckt feedback_array vdd vss mem fire cf0 cf1 cf2 cf3

* bit 0
Xunit0_0 mem plate0 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09  $ 10.0 fF at tt
Xpass_n0 fire cf0 plate0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.2688 as=0.2688 pd=2.12 ps=2.12  $ lvt for mid-rail drive at ss_cold
Xpass_p0 fire cf0_bar plate0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1848 as=0.1848 pd=1.72 ps=1.72  $ l=0.35 cuts off-leakage from fire
Xground0 plate0 cf0_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2688 as=0.2688 pd=2.12 ps=2.12  $ minimum, holds 10 fF
Xinvert_p0 cf0_bar cf0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1848 as=0.1848 pd=1.72 ps=1.72  $ l=0.35 for low static leakage
Xinvert_n0 cf0_bar cf0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2688 as=0.2688 pd=2.12 ps=2.12  $ minimum, static

* bit 1
Xunit1_0 mem plate1 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09  $ 10.0 fF at tt
Xunit1_1 mem plate1 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09  $ 10.0 fF at tt
Xpass_n1 fire cf1 plate1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.2688 as=0.2688 pd=2.12 ps=2.12  $ lvt for mid-rail drive at ss_cold
Xpass_p1 fire cf1_bar plate1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1848 as=0.1848 pd=1.72 ps=1.72  $ l=0.35 cuts off-leakage from fire
Xground1 plate1 cf1_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2688 as=0.2688 pd=2.12 ps=2.12  $ minimum, holds 20 fF
Xinvert_p1 cf1_bar cf1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1848 as=0.1848 pd=1.72 ps=1.72  $ l=0.35 for low static leakage
Xinvert_n1 cf1_bar cf1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2688 as=0.2688 pd=2.12 ps=2.12  $ minimum, static

* bit 2
Xunit2_0 mem plate2 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09  $ 10.0 fF at tt
Xunit2_1 mem plate2 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09  $ 10.0 fF at tt
Xunit2_2 mem plate2 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09  $ 10.0 fF at tt
Xunit2_3 mem plate2 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09  $ 10.0 fF at tt
Xpass_n2 fire cf2 plate2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.2688 as=0.2688 pd=2.12 ps=2.12  $ lvt for mid-rail drive at ss_cold
Xpass_p2 fire cf2_bar plate2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1848 as=0.1848 pd=1.72 ps=1.72  $ l=0.35 cuts off-leakage from fire
Xground2 plate2 cf2_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2688 as=0.2688 pd=2.12 ps=2.12  $ minimum, holds 40 fF
Xinvert_p2 cf2_bar cf2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1848 as=0.1848 pd=1.72 ps=1.72  $ l=0.35 for low static leakage
Xinvert_n2 cf2_bar cf2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2688 as=0.2688 pd=2.12 ps=2.12  $ minimum, static

* bit 3
Xunit3_0 mem plate3 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09  $ 10.0 fF at tt
Xunit3_1 mem plate3 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09  $ 10.0 fF at tt
Xunit3_2 mem plate3 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09  $ 10.0 fF at tt
Xunit3_3 mem plate3 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09  $ 10.0 fF at tt
Xunit3_4 mem plate3 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09  $ 10.0 fF at tt
Xunit3_5 mem plate3 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09  $ 10.0 fF at tt
Xunit3_6 mem plate3 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09  $ 10.0 fF at tt
Xunit3_7 mem plate3 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09  $ 10.0 fF at tt
Xpass_n3 fire cf3 plate3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.2688 as=0.2688 pd=2.12 ps=2.12  $ lvt for mid-rail drive at ss_cold
Xpass_p3 fire cf3_bar plate3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1848 as=0.1848 pd=1.72 ps=1.72  $ l=0.35 cuts off-leakage from fire
Xground3 plate3 cf3_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2688 as=0.2688 pd=2.12 ps=2.12  $ minimum, holds 80 fF
Xinvert_p3 cf3_bar cf3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1848 as=0.1848 pd=1.72 ps=1.72  $ l=0.35 for low static leakage
Xinvert_n3 cf3_bar cf3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2688 as=0.2688 pd=2.12 ps=2.12  $ minimum, static

.ends feedback_array

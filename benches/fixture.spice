* neuron at the test setting with its bench references
.include ../cells/neuron.spice

* test setting: membrane code 0110, feedback code 1010, whose Cfb/Ctot is nearest 0.25 in the charge bench on the extracted arrays
.param cm0=0 cm1=1 cm2=1 cm3=0
.param cf0=0 cf1=1 cf2=0 cf3=1

* input steering off, as the specification's rows run it
.param steer=0

* threshold through 10 kOhm
Vthr_source vthr_source 0 0.7
Rthr vthr_source vthr 10k

* code and mode pins through 1 kOhm, each following the supply
Ecm0 cm0_source 0 vdd 0 {cm0}
Ecm1 cm1_source 0 vdd 0 {cm1}
Ecm2 cm2_source 0 vdd 0 {cm2}
Ecm3 cm3_source 0 vdd 0 {cm3}
Ecf0 cf0_source 0 vdd 0 {cf0}
Ecf1 cf1_source 0 vdd 0 {cf1}
Ecf2 cf2_source 0 vdd 0 {cf2}
Ecf3 cf3_source 0 vdd 0 {cf3}
Rcm0 cm0_source cm0 1k
Rcm1 cm1_source cm1 1k
Rcm2 cm2_source cm2 1k
Rcm3 cm3_source cm3 1k
Rcf0 cf0_source cf0 1k
Rcf1 cf1_source cf1 1k
Rcf2 cf2_source cf2 1k
Rcf3 cf3_source cf3 1k
Esteer steer_source 0 vdd 0 {steer}
Rsteer steer_source steer 1k

* bias references, 1 TOhm across each source
* The NMOS references are fed from the neuron's own vdd source, so supply
* figures count them. Each deck sets ref_start, 1 for references that are
* on from the operating point, 0 for references that ramp with the supply.
Icmp icmp 0 PWL(0 {10n*ref_start} 1u 10n)
Rcmp icmp 0 1T
Istarve_p istarve_p 0 PWL(0 {10n*ref_start} 1u 10n)
Rstarve_p istarve_p 0 1T
Istarve_n vdd istarve_n PWL(0 {10n*ref_start} 1u 10n)
Rstarve_n vdd istarve_n 1T
Ileak vdd ileak PWL(0 {5n*ref_start} 1u 5n)
Rleak vdd ileak 1T

* spike into a kit inverter on its own supply
Vload vload 0 {vdd}
xload spike 0 0 vload vload spike_load sky130_fd_sc_hd__inv_1

xn vdd 0 vthr isyn ileak ireset icmp istarve_p istarve_n
+ cm0 cm1 cm2 cm3 cf0 cf1 cf2 cf3 steer spike mem neuron

* synapse mirror through the input steering at steer = 0, current into mem over the membrane swing

Vdd vdd 0 {vdd}
Vmem mem 0 0.7

* 30 nA drawn out of the diode
Isyn isyn 0 30n
Rsyn isyn 0 1T
xsynapse vdd isyn out synapse_mirror

* steering off, its bias from a unit diode as in the spike driver
Vsteer steer_source 0 0
Rsteer steer_source steer 1k
Rdecided vdd decided_bar 1k
Istarve_p istarve_p 0 10n
Rstarve_p istarve_p 0 1T
Xbias istarve_p istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsteering vdd 0 out mem steer decided_bar istarve_p input_steering

.control
save vdd vmem#branch
op
let swing_end = v(vdd) - 0.3

dc Vmem 0.1 $&swing_end 0.005
let isyn = i(vmem)
meas dc isyn_at find isyn at=0.7
let isyn_na = isyn_at * 1e9
let gain_error_pct = 100 * vecmax(abs(isyn / 30n - 1))
echo "isyn_na = $&isyn_na"
echo "gain_error_pct = $&gain_error_pct"
.endc

.end

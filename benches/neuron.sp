neuron at the test setting, 100 us from rest
.include fixture.spice
.param ref_start=1

Vdd vdd 0 {vdd}
Isyn isyn 0 30n
Rsyn isyn 0 1T
Ireset vdd ireset 15n
Rreset vdd ireset 1T

.ic v(mem)=0
.save v(vdd) v(mem) v(spike) v(xn.fire)

.control
set wr_singlescale
set wr_vecnames
tran 5n 100u
wrdata neuron.txt v(vdd) v(mem) v(spike) v(xn.fire)

* Without reset fire rises once and stays high, so its slow rising edge
* carries no reset charge; this kick is compared with the one read above.
alter ireset dc=0
tran 5n 20u
wrdata neuron_no_reset.txt v(vdd) v(mem) v(spike) v(xn.fire)
.endc
.end

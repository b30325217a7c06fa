supply power and peak current over five steady intervals
.include fixture.spice
.param ref_start=1

Vdd vdd 0 {vdd}
Isyn isyn 0 30n
Rsyn isyn 0 1T
Ireset vdd ireset 15n
Rreset vdd ireset 1T

* start just below vthr, so the first spike comes early
.ic v(mem)=0.6
.save v(vdd) v(spike) i(vdd)

.control
set wr_singlescale
set wr_vecnames
tran 5n 110u
wrdata power.txt v(vdd) v(spike) i(vdd)
.endc
.end

threshold on one rising crossing from the bottom of a kick
.include fixture.spice
.param ref_start=1

Vdd vdd 0 {vdd}
Isyn isyn 0 30n
Rsyn isyn 0 1T
Ireset vdd ireset 15n
Rreset vdd ireset 1T

* start a quarter supply below vthr, as after a reset, with the first stage saturated
.ic v(mem)=0.25
.save v(vdd) v(mem) v(vthr) v(xn.cmp_out)

.control
set wr_singlescale
set wr_vecnames
tran 5n 12u
wrdata threshold.txt v(vdd) v(mem) v(vthr) v(xn.cmp_out)
.endc
.end

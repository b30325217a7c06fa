threshold at 1.62 V and 1.98 V on one mismatch sample
.include fixture.spice
.param ref_start=1

Vdd vdd 0 {vdd}
Isyn isyn 0 30n
Rsyn isyn 0 1T
Ireset vdd ireset 15n
Rreset vdd ireset 1T

.ic v(mem)=0.25
.save v(vdd) v(mem) v(vthr) v(xn.cmp_out)

.control
set wr_singlescale
set wr_vecnames

* The supply is changed with alter and never with reset, which would reload
* the circuit and undo the change. The third run repeats the low supply.
alter vdd dc=1.62
alter vload dc=1.62
tran 5n 12u
wrdata supply_1.txt v(vdd) v(mem) v(vthr) v(xn.cmp_out)

alter vdd dc=1.98
alter vload dc=1.98
tran 5n 12u
wrdata supply_2.txt v(vdd) v(mem) v(vthr) v(xn.cmp_out)

alter vdd dc=1.62
alter vload dc=1.62
tran 5n 12u
wrdata supply_3.txt v(vdd) v(mem) v(vthr) v(xn.cmp_out)
.endc
.end

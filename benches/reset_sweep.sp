interspike interval against reset current
.include fixture.spice
.param ref_start=1

Vdd vdd 0 {vdd}
Isyn isyn 0 30n
Rsyn isyn 0 1T
Ireset vdd ireset 10n
Rreset vdd ireset 1T

.ic v(mem)=0.6
.save v(vdd) v(mem) v(vthr) v(spike) v(xn.fire)

.control
set wr_singlescale
set wr_vecnames

* pin currents of a quarter of each sink
alter ireset dc=10n
tran 5n 80u
wrdata reset_40.txt v(vdd) v(mem) v(vthr) v(spike) v(xn.fire)

alter ireset dc=15n
tran 5n 80u
wrdata reset_60.txt v(vdd) v(mem) v(vthr) v(spike) v(xn.fire)

alter ireset dc=20n
tran 5n 80u
wrdata reset_80.txt v(vdd) v(mem) v(vthr) v(spike) v(xn.fire)

alter ireset dc=30n
tran 5n 80u
wrdata reset_120.txt v(vdd) v(mem) v(vthr) v(spike) v(xn.fire)
.endc
.end

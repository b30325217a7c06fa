power-up with the membrane at either rail
.include fixture.spice
.param ref_start=0
.param hold_top=0

* supply and inputs ramp together in 1 us
Vdd vdd 0 PWL(0 0 1u {vdd})
Isyn isyn 0 PWL(0 0 1u 30n)
Rsyn isyn 0 1T
Ireset vdd ireset PWL(0 0 1u 15n)
Rreset vdd ireset 1T

* mem held through 10 kOhm at 0 V or at the ramping supply, released at 2 us
Ehold hold 0 vdd 0 {hold_top}
Shold hold mem release 0 hold_switch
Vrelease release 0 PWL(0 1 2u 1 2.01u 0)
.model hold_switch sw vt=0.5 vh=0.1 ron=10k roff=1e16

.save v(vdd) v(mem) v(vthr) v(spike) v(xn.fire) v(release)

.control
set wr_singlescale
set wr_vecnames

* The reset that applies each start is safe here, because this bench runs
* no mismatch sample.
alterparam hold_top=0
reset
tran 5n 100u
wrdata powerup_0.txt v(vdd) v(mem) v(vthr) v(spike) v(xn.fire) v(release)

alterparam hold_top=1
reset
tran 5n 100u
wrdata powerup_1.txt v(vdd) v(mem) v(vthr) v(spike) v(xn.fire) v(release)
.endc
.end

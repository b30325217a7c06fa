input step from 2 nA to 30 nA after 100 us
.include fixture.spice
.param ref_start=1

Vdd vdd 0 {vdd}
Isyn isyn 0 PWL(0 2n 100u 2n 100.1u 30n)
Rsyn isyn 0 1T
Ireset vdd ireset 15n
Rreset vdd ireset 1T

.save v(vdd) v(spike) @isyn[current]

.control
set wr_singlescale
set wr_vecnames
tran 5n 125u
wrdata step.txt v(vdd) v(spike) @isyn[current]
.endc
.end

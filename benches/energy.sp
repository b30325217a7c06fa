energy per spike at 120 nA reset
.include fixture.spice
.param ref_start=1

Vdd vdd 0 {vdd}
Isyn isyn 0 30n
Rsyn isyn 0 1T
Ireset vdd ireset 30n
Rreset vdd ireset 1T

.ic v(mem)=0.6
.save v(vdd) v(spike) i(vdd) @isyn[current] @icmp[current] @istarve_p[current]
+ @istarve_n[current] @ileak[current] @ireset[current]

.control
set wr_singlescale
set wr_vecnames
tran 5n 80u
wrdata energy.txt v(vdd) v(spike) i(vdd) @isyn[current] @icmp[current] @istarve_p[current] @istarve_n[current] @ileak[current] @ireset[current]
.endc
.end

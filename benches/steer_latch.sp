steered neuron at inputs far above the reset current
.include fixture.spice
.param ref_start=1
.param steer=1
.param reset=60

Vdd vdd 0 {vdd}
Isyn isyn 0 300n
Rsyn isyn 0 1T
Ireset vdd ireset {reset*0.25e-9}
Rreset vdd ireset 1T

.ic v(mem)=0.65
.save v(vdd) v(spike) v(xn.fire)

.control
set wr_singlescale
set wr_vecnames
foreach input 300 1000
  let amps = $input * 1e-9
  alter isyn dc=$&amps
  tran 5n 60u
  wrdata steer_latch_{$input}.txt v(vdd) v(spike) v(xn.fire)
  reset
end
.endc
.end

interspike interval against input with the input steered off mem while the neuron fires
.include fixture.spice
.param ref_start=1
.param steer=1
.param reset=60

Vdd vdd 0 {vdd}
Isyn isyn 0 10n
Rsyn isyn 0 1T
Ireset vdd ireset {reset*0.25e-9}
Rreset vdd ireset 1T

.ic v(mem)=0.65
.save v(vdd) v(spike) v(xn.fire)

.control
set wr_singlescale
set wr_vecnames

* Each point runs for three intervals and a margin, from an interval estimate
* of the charge balance with 1.5 us of delays.
let sink = @ireset[dc] * 4
foreach input 10 20 30 50 80 120 150
  let amps = $input * 1e-9
  alter isyn dc=$&amps
  let estimate = 180e-15 / (amps - 5e-9) + 180e-15 / (sink + 5e-9) + 1.5e-6
  let length = 2e-6 + 3.3 * estimate
  tran 5n $&length
  wrdata steer_rate_{$input}.txt v(vdd) v(spike) v(xn.fire)
  reset
end
.endc
.end

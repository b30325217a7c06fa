first rising threshold crossing on the drawn neuron
.include ../fixture.spice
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
tran 5n 12u
let half = v(vdd)[0] / 2
* a failed meas keeps its old value, and neither level can be negative
let mem_cross = -1
let thr_cross = -1
meas tran mem_cross find v(mem) when v(xn.cmp_out)=$&half rise=1
meas tran thr_cross find v(vthr) when v(xn.cmp_out)=$&half rise=1
if mem_cross < 0
  echo "neuron_threshold: cmp_out did not cross mid-supply"
else
  let offset_mv = (mem_cross - thr_cross) * 1000
  echo "offset_mv = $&offset_mv"
end
.endc
.end

* feedback array, driven plates and charge on mem after a fast fire edge at code 1010

Vdd vdd 0 {vdd}
Vmem mem 0 0.7
Vfire fire 0 PULSE(0 {vdd} 1u 5n 5n 1u 2u)

* code 1010 through 1 kOhm
Vcf0 cf0_source 0 0
Vcf1 cf1_source 0 {vdd}
Vcf2 cf2_source 0 0
Vcf3 cf3_source 0 {vdd}
Rcf0 cf0_source cf0 1k
Rcf1 cf1_source cf1 1k
Rcf2 cf2_source cf2 1k
Rcf3 cf3_source cf3 1k
xfeedback vdd 0 mem fire cf0 cf1 cf2 cf3 feedback_array

.control
save vdd vmem#branch xfeedback.plate1 xfeedback.plate3
tran 1n 1.4u
let supply = v(vdd)[0]

* plates 100 ns after the middle of the fire edge
meas tran plate1_at find v(xfeedback.plate1) at=1.1025u
meas tran plate3_at find v(xfeedback.plate3) at=1.1025u
let plate_share = min(plate1_at, plate3_at) / supply
echo "plate_share = $&plate_share"

* charge pushed into mem by the driven plates
meas tran charge integ vmem#branch from=0.9u to=1.3u
let cfb_ff = charge / supply * 1e15
echo "cfb_ff = $&cfb_ff"
.endc

.end

probe
vdd vdd 0 {vdd}
r1 vdd 0 1k
.control
op
echo "x = $&v(vdd)"
.endc
.end

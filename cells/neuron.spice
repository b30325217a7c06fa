* integrate-and-fire neuron, top level

.subckt neuron vdd vss vthr isyn ileak ireset icmp istarve_p istarve_n
+ cm0 cm1 cm2 cm3 cf0 cf1 cf2 cf3 steer spike mem

* membrane current paths
xsynapse vdd isyn synapse_out synapse_mirror
xsteering vdd vss synapse_out mem steer decided_bar istarve_p input_steering
xleak vss ileak mem leak_sink
xreset vss ireset fire mem reset_sink

* decision and drive
xcomparator vdd vss mem vthr icmp cmp_out comparator
xdriver vdd vss cmp_out fire spike istarve_p istarve_n decided_bar spike_driver

* capacitor arrays
xmembrane vss mem cm0 cm1 cm2 cm3 membrane_array
xfeedback vdd vss mem fire cf0 cf1 cf2 cf3 feedback_array

.ends neuron

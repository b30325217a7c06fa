# Design failures

Each entry is a failure met while building the neuron, with its cause and the fix that went in. Figures are from schematic runs with `signoff sim` at the corner named.

## Reset gate line kicked by the switch
The first reset sink had its switch between the output devices and `mem`. At every turn-on the gate line of the mirror jumped by about 20 mV and the sink ran up to five times its setting for a while. The switch's drain swung over the whole membrane range and coupled into the shared gate through the output devices. The switch now sits between the lower and upper device of the self-cascoded output, where the node barely moves.

## Narrow copies of a narrow bias diode
A single wide device copying the 0.42 um starving diode missed its ratio by about four, because the kit bins narrow widths with their own parameters. Every starving device in the spike driver is now a unit copy of its bias diode.

## Leak sink output conductance
A plain NMOS sink at L = 8 um still changed its current by about 10 % per volt over the membrane swing. Both sides of the leak and reset mirrors are self-cascoded with a wide, short upper device, so the pair saturates at about 0.1 V like one device and holds its current over the swing.

## Reset sink off-leakage at 70 C
With four 6 um upper devices at `mem`, the reset sink leaked 13.9 pA with `fire` low at ff_hot (block bench `mirrors`), against 10 pA. A longer switch (1.5 um instead of 0.5 um) still left 13.5 pA. With 3 um upper devices the sink leaked 10.9 pA, and 9.6 pA of that stayed with the switch gate pulled to −0.2 V, so most of it was junction leakage of the upper devices' drains and sources. The output now has two 3 um upper devices, and the reference's upper device is cut to 1.5 um so that both run at the same current density. The leakage is 6.3 pA at ff_hot and the sink's current at 0.7 V stays within 2.2 % of 60 nA at the three corners.

## Comparator fired late
The first comparator cut fired 50 to 60 mV above `vthr` at tt in the whole neuron (neuron bench), and its threshold bench gave a mean of about +30 mV with a sigma of 7.4 mV over 20 samples. Its first-stage node fell to 0 V after each kick, because the lower clamp never conducted, so the falling crossing also took 0.76 us to reach `cmp_out` and the membrane fell to 0.4 V before `fire` dropped. This is the large-signal recovery of the design review's first finding, on both edges.

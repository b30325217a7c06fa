# Design failures

Each entry is a failure met while building the neuron, with its cause and the fix that went in. Figures are from schematic runs with `signoff sim` at the corner named.

## Reset gate line kicked by the switch
The first reset sink had its switch between the output devices and `mem`. At every turn-on the gate line of the mirror jumped by about 20 mV and the sink ran up to five times its setting for a while. The switch's drain swung over the whole membrane range and coupled into the shared gate through the output devices. The switch now sits between the lower and upper device of the self-cascoded output, where the node barely moves.

## Narrow copies of a narrow bias diode
A single wide device copying the 0.42 um starving diode missed its ratio by about four, because the kit bins narrow widths with their own parameters. Every starving device in the spike driver is now a unit copy of its bias diode.

## Leak sink output conductance
A plain NMOS sink at L = 8 um still changed its current by about 10 % per volt over the membrane swing. Both sides of the leak and reset mirrors are self-cascoded with a wide, short upper device, so the pair saturates at about 0.1 V like one device. Over a membrane swing from 0.1 V to vdd − 0.3 V the mirror testbench now gives at most 2.3 % of gain error for the leak and 6.2 % for the reset at the three corners.

## Reset sink off-leakage at 70 C
With four 6 um upper devices at `mem`, the reset sink leaked 13.9 pA with `fire` low at ff_hot (block bench `mirrors`), against 10 pA. A longer switch (1.5 um instead of 0.5 um) still left 13.5 pA. With 3 um upper devices the sink leaked 10.9 pA, and 9.6 pA of that stayed with the switch gate pulled to −0.2 V, so most of it was junction leakage of the upper devices' drains and sources. The output now has two 3 um upper devices, and the reference's upper device is cut to 1.5 um so that both run at the same current density. The leakage is 6.3 pA at ff_hot and the sink's current at 0.7 V stays within 2.2 % of 60 nA at the three corners.

## Comparator fired late
The first comparator cut fired 50 to 60 mV above `vthr` at tt in the whole neuron (neuron bench), and its threshold bench gave a mean of about +30 mV with a sigma of 7.4 mV over 20 samples. Its first-stage node fell to 0 V after each kick, because the lower clamp never conducted, so the falling crossing also took 0.76 us to reach `cmp_out` and the membrane fell to 0.4 V before `fire` dropped. This is the large-signal recovery of the design review's first finding, on both edges. The comparator was rebuilt with a working two-sided clamp, a mirror hold and a designed offset (the entries below). In the neuron it now fires within about ±12 mV of `vthr` without mismatch, and its threshold bench spans −15 to +21 mV over 20 samples at the three corners.

## Mirror gates collapsed during the wait
While `mem` sits far below `vthr`, the mirror of the first stage carries no current, and its gates (about 50 fF) fell to about 0.05 V. They recharged only after the crossing, so a 240 mV/us ramp fired 135 mV late in the comparator ramp bench. A hold device from the first-stage node to the mirror gates now keeps them about 0.13 V under their level at the trip. It is off at the trip, so it adds no offset.

## Clamp current into the mirror gate
Returning the upper clamp's current into the mirror gate made the first stage settle at two levels (0.72 to 0.84 V) with a 0.4 V swing that did not track the second stage's trip over the corners. The upper clamp is now a single diode to `vss`.

## Large clamp on the first-stage node
The draft's 0.5/8 clamp put about 21 fF on the first-stage node and slowed its recovery. An `nfet_01v8` of 0.42/1 clamps at the same level, and the node totals about 10 fF.

## Lower clamp above the trip
The first lower clamp held the first stage above the second stage's trip, so in a DC sweep the output never switched at tt or ff_hot. The clamp is now a standard-Vt follower from the tail, whose gate is lifted by an lvt 0.42/2 device in the diode branch, so it sits below the trip at every corner.

## Offset with the wrong sign
The first designed offset put the extra pair units on the `mem` side, which moved the threshold by +15 mV, adding to the ramp delay. The extra units belong on the `vthr` side (five against three), which gives about −29 mV.

## Remedies that did not help
A diode under the gain device, meant to lift the low level of `out`, moved the trip onto the clamp and gave a −80 mV offset. A unit gated by `mem`, and a 10 nA bleed, kept the mirror alive but raised the offset sigma to 9 to 11 mV. Extra capacitance on the tail made the fast ramp 10 to 25 mV worse, and a mirrored pull-up on `out` cost 13 nA without speeding it. All were removed.

## Comparator mismatch over its budget
The threshold bench's sigma is 5.9 mV at tt and 6.2 mV at ff_hot over 20 samples, so 4 sigma is about 24 mV against the 14 mV mismatch budget. The lvt pair units mismatch about twice as much as the kit notes give for the standard pfet. The threshold row is met, but the budget is not, and it stays on the pending list. A larger pair (about 30 um2 a side) or a standard-Vt mirror are the options, and each costs either membrane capacitance or a new clamp level.

## Folded reset outputs leaked more
The first drawing of the reset sink folded each 3 um upper output device into two 1.5 um fingers. Its extraction leaked 11.0 pA into `mem` with `fire` low at ff_hot (block bench `reset`, `mem` at vdd − 0.3 V) against 10 pA, where the schematic gave 7.3 pA, and 7.8 pA against 4.2 pA at tt. The 1.5 um fingers fall into another width bin of the kit. The upper devices are now drawn unfolded as in the schematic, and the extraction gives 7.3 pA at ff_hot. The leak sink's 4 um upper devices stay folded into two 2 um fingers, because its extracted currents agree with the schematic within 0.1 %.

## Via pads of one net side by side
A diode-connected device with l = 0.5 um that has its gate and drain on one track puts the two via pads 0.135 um apart, under the 0.14 um met1 spacing (KLayout m1.2 and Magic met1.2 in the leak sink). The track helper now joins pads of one net that sit this close.

## Wire load on out1 in the drawn spike driver
The first drawing of the spike driver ran both inverter rows into one channel of nine tracks, so every connection to `out1` crossed the whole channel beside the gate and drain straps of its neighbours. The extraction carried 4.7 fF of wiring on `out1`, and `ton` to `fire` at mid-supply reached 0.605 us at ff_hot (driver bench of `signoff/spike_driver.toml`) against 0.6 us. Taking the 4.6 fF of `out1` wiring out of a later netlist that gave 0.603 us brought the bench to 0.534 us, so each fF there costs about 15 ns, because inv1 pulls `out1` down with only 70 nA. The inverter pfets are now drawn flipped and face the nfets across the `in` and `out1` tracks alone, the source tracks pass over the pfets, and `fire`, `spike` and `down1` run below the nfet row. `out1` carries 2.6 fF of wiring, and `ton` is 0.484, 0.431 and 0.581 us at tt, ss_cold and ff_hot (extracted).

## Bias line kicked through the drawn spike driver
In the same first drawing the gate straps of the pfet units ran down beside their drain straps to a track next to `up1`. The extracted `istarve_p` had about 16 fF to `up1`, `up2` and `up3` and moved 21 mV at the rise of `fire` (spike_driver block bench, tt, extracted), against 3.2 mV on the schematic. The units now reach `istarve_p` on a track above the row, the decoupling has its own piece of track, and `istarve_n` runs where only short nets lie beside it. The coupling of `istarve_p` fell to about 3 fF, and the lines move 6.9, 5.3 and 10.0 mV (`istarve_p`) and 3.2, 2.8 and 4.1 mV (`istarve_n`) at tt, ss_cold and ff_hot. `istarve_p` is still above the 5 mV of the design review and stays on the pending list. Note that the kick had been speeding up the pull-ups. The steps that removed the coupling moved `ton` at ff_hot from 0.568 to 0.586 us, and the last trim of `out1` brought it back to 0.581 us.

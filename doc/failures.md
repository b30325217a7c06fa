# Design failures

Each entry is a failure met while building the neuron, with its cause and the fix that went in. Figures are from runs with `signoff sim`, on the schematic unless the entry says extracted, and each names its bench and corner. A few figures of the first cut came from runs whose bench or corner was not recorded, and they say so.

## Reset gate line kicked by the switch
The first reset sink had its switch between the output devices and `mem`. At every turn-on the gate line of the mirror jumped by about 20 mV and the sink ran up to five times its setting for a while (bench and corner not recorded). The switch's drain swung over the whole membrane range and coupled into the shared gate through the output devices. The switch now sits between the lower and upper device of the self-cascoded output, where the node barely moves.

## Narrow copies of a narrow bias diode
A single wide device copying the 0.42 um starving diode missed its ratio by about four (bench and corner not recorded), because the kit bins narrow widths with their own parameters. Every starving device in the spike driver is now a unit copy of its bias diode.

## Leak sink output conductance
A plain NMOS sink at L = 8 um still changed its current by about 10 % per volt over the membrane swing (bench and corner not recorded). Both sides of the leak and reset mirrors are self-cascoded with a wide, short upper device, so the pair saturates at about 0.1 V like one device. Over a membrane swing from 0.1 V to vdd − 0.3 V the first cut's combined mirror bench gave at most 2.3 % of gain error for the leak and 6.2 % for the reset at the three corners.

## Reset sink off-leakage at 70 C
With four 6 um upper devices at `mem`, the reset sink leaked 13.9 pA with `fire` low at ff_hot (the first cut's combined mirror bench), against 10 pA. A longer switch (1.5 um instead of 0.5 um) still left 13.5 pA. With 3 um upper devices the sink leaked 10.9 pA, and 9.6 pA of that stayed with the switch gate pulled to −0.2 V, so most of it was junction leakage of the upper devices' drains and sources. The output now has two 3 um upper devices, and the reference's upper device is cut to 1.5 um so that both run at the same current density. The leakage is 6.3 pA at ff_hot and the sink's current at 0.7 V stays within 2.2 % of 60 nA at the three corners (the same bench).

## Comparator fired late
The first comparator cut fired 50 to 60 mV above `vthr` at tt in the whole neuron (neuron bench), and its threshold bench gave a mean of about +30 mV with a sigma of 7.4 mV over 20 samples (corner not recorded). Its first-stage node fell to 0 V after each kick, because the lower clamp never conducted, so the falling crossing also took 0.76 us to reach `cmp_out` (neuron bench, tt) and the membrane fell to 0.4 V before `fire` dropped. This is the large-signal recovery of the design review's first finding, on both edges. The comparator was rebuilt with a working two-sided clamp, a mirror hold and a designed offset (the entries below). Its threshold bench then spanned −15 to +21 mV over 20 samples at tt, ss_cold and ff_hot.

## Mirror gates collapsed during the wait
While `mem` sits far below `vthr`, the mirror of the first stage carries no current, and its gates (about 50 fF) fell to about 0.05 V. They recharged only after the crossing, so a 240 mV/us ramp fired 135 mV late in the comparator ramp bench (corner not recorded). A hold device from the first-stage node to the mirror gates now keeps them about 0.13 V under their level at the trip. It is off at the trip, so it adds no offset.

## Clamp current into the mirror gate
Returning the upper clamp's current into the mirror gate made the first stage settle at two levels (0.72 to 0.84 V) with a 0.4 V swing (comparator ramp bench, corners not recorded) that did not track the second stage's trip over the corners. The upper clamp is now a single diode to `vss`.

## Large clamp on the first-stage node
The draft's 0.5/8 clamp put about 21 fF on the first-stage node, estimated from its gate area, and slowed its recovery. An `nfet_01v8` of 0.42/1 clamps at the same level, and the node totals about 10 fF by the same estimate.

## Lower clamp above the trip
The first lower clamp held the first stage above the second stage's trip, so in a DC sweep of the comparator alone (a design run that was not kept) the output never switched at tt or ff_hot. The clamp is now a standard-Vt follower from the tail, whose gate is lifted by an lvt 0.42/2 device in the diode branch, so it sits below the trip at every corner.

## Offset with the wrong sign
The first designed offset put the extra pair units on the `mem` side, which moved the threshold by +15 mV, adding to the ramp delay. The extra units belong on the `vthr` side (five against three), which gives about −29 mV (comparator ramp bench, slow ramp, corners not recorded).

## Remedies that did not help
A diode under the gain device, meant to lift the low level of `out`, moved the trip onto the clamp and gave a −80 mV offset. A unit gated by `mem`, and a 10 nA bleed, kept the mirror alive but raised the offset sigma to 9 to 11 mV. Extra capacitance on the tail made the fast ramp 10 to 25 mV worse, and a mirrored pull-up on `out` cost 13 nA without speeding it. These figures come from the comparator ramp and threshold benches at corners that were not recorded. All were removed.

## Comparator mismatch over its budget
The threshold bench's sigma is 5.9 mV at tt and 6.2 mV at ff_hot over 20 samples, so 4 sigma is about 24 mV against the 14 mV mismatch budget. The lvt pair units mismatch about twice as much as the Kit and tool notes (section sky130) give for the standard pfet. The threshold row is met, but the budget is not, and it stays on the pending list. A larger pair (about 30 um2 a side) or a standard-Vt mirror are the options, and each costs either membrane capacitance or a new clamp level.

Twenty samples give only a rough sigma. On the flat extraction of the drawn neuron the CI run of commit 489d0d7 reads 6.8, 6.7 and 7.0 mV at tt, ss_cold and ff_hot over 20 samples, where the CI run before the neuron was drawn (leaf blocks extracted, top level a schematic without wires) had read 5.2 to 5.4 mV. At tt, 60 samples give 6.9 mV on the flat extraction and 6.3 mV on a second netlist, recorded as that hierarchical one (threshold bench, `signoff sim --samples 60`). The smaller earlier figure was therefore mostly the draw of its 20 samples. The budget is missed by the same margin as before, and the item stays listed.

## Threshold shift put on the top level
The same pair of 60-sample runs, repeated without mismatch, put the nominal threshold at +1.9 mV on the flat extraction and −11.9 mV on the second netlist, and this log first put the 14 mV between them down to the top-level wiring. The third round of the design review (R23) reran the nominal threshold at tt on copies of the netlist, and these figures come from those runs, not from a bench of the project.

| netlist, tt, no mismatch | threshold |
|---|---|
| flat extraction of the drawn neuron | +1.93 mV |
| every leaf extracted, top level a schematic | +2.38 mV |
| every block a schematic | −11.92 mV |
| flat extraction without the comparator's own wiring | −15.5 mV |

The top level moves the threshold by only −0.45 mV. Its 13.5 fF more on `mem` slows the ramp and gives +3.2 mV, and its 0.41 fF more on `cmp_out` gives −1.2 mV. The 14 mV is the comparator's own wiring, which the all-schematic netlist does not carry, because a drawn block loses its wire estimates. Of it, the 4.89 fF on `cmp_out` carries 6.7 mV (1.8 mV/fF) and the 6.5 fF on `stage1` 3.9 mV. No kick reaches the comparator before the decision. Note that the −11.9 mV of the second netlist matches the all-schematic figure and not the hierarchical one, so its 6.3 mV sigma was most likely taken on every block's schematic as well. That run was not repeated.

## Folded reset outputs leaked more
The first drawing of the reset sink folded each 3 um upper output device into two 1.5 um fingers. Its extraction leaked 11.0 pA into `mem` with `fire` low at ff_hot (block bench `reset`, `mem` at vdd − 0.3 V) against 10 pA, where the schematic gave 7.3 pA, and 7.8 pA against 4.2 pA at tt. The 1.5 um fingers fall into another width bin of the kit. The upper devices are now drawn unfolded as in the schematic, and the extraction gives 7.3 pA at ff_hot. The leak sink's 4 um upper devices stay folded into two 2 um fingers, because its extracted currents agree with the schematic within 0.1 %.

## Via pads of one net side by side
A diode-connected device with l = 0.5 um that has its gate and drain on one track puts the two via pads 0.135 um apart, under the 0.14 um met1 spacing (KLayout m1.2 and Magic met1.2 in the leak sink). The track helper now joins pads of one net that sit this close.

## Starved inverters kicked their bias lines
At each edge of `fire` the `istarve_p` line dropped 37 mV, the starved pull-ups ran at about twice their setting, and the power bench's peak was 1.23 uA at tt and 1.30 uA at ff_hot against the 1.1 uA budget. A starving device that leaves saturation when its inverter switches takes its channel charge from the shared gate line, and at l = 2 um that charge is large. Shortening the units to l = 0.5 um alone still left 30 mV on the p-line and 18 mV on the n-line (power bench, tt, schematic). Decoupling alone at l = 2 um, 300 fF on the p-line and 100 fF on the n-line, still left 11.7 and 7.7 mV (power bench, tt), and 5 mV would have needed about 1 pF. Both together hold every line within 3.8 mV at the three corners (spike-driver bench). Each line's decoupling goes to the rail away from its diode, so the line starts overdriven at power-up and its diode pulls it back. The power bench's peak is now 0.80, 0.65 and 0.93 uA (tt, ss_cold, ff_hot, schematic).

## Steady bias lines slowed ton
With the kick gone the pull-ups ran at their nominal currents, and `ton` grew from 0.526 to 0.571 us at ff_hot (power bench, schematic), close to the 0.6 us budget. The inv1 pull-down went from 50 to 70 nA and inv3's pull-down from l = 1 to l = 0.15 um, to lighten `out1`, which gives 0.43, 0.44 and 0.45 us in the spike-driver bench (tt, ss_cold, ff_hot). Cutting inv2 to 150 nA instead, to save decoupling, gave 0.51 us at ff_hot and 0.54 us at ss_cold (spike-driver bench) and was dropped. Two n-line decoupling devices left 5.02 mV at the rise of `fire` at ff_hot (spike-driver bench); a third gives 3.71 mV.

## Kick read at the falling edge counted the reset switch's charge
Read at the falling edge of `fire`, the kick came out 0.0061 of vdd above the reading at the rising edge of a run without reset current (neuron bench, tt, schematic arrays and comparator with extracted mirrors), against an agreement of 0.005. Probing the reset sink showed its cascode node pulled from 39 mV to −22 mV by the switch's gate as `fire` fell, so the upper output devices took about 5 fC from `mem` within the edge. Reading the kick 0.8 to 1.5 us after the edge counted even more, because the cascode node keeps charging from `mem` for about 0.4 us, so the kick is read 20 ns after the edge middle. The switch went from l = 1.5 um to 0.5 um, which cuts its gate charge to a third. The disagreement is now 0.0049, 0.0036 and 0.0034 of vdd (tt, ss_cold, ff_hot, neuron bench), and the extracted reset sink leaks 7.7 pA at ff_hot against 10 pA (block bench `reset`). A 0.3 um switch gained only 0.0002 more, leaked 9.0 pA and failed DRC, and was dropped.

## Short gates against their straps
At l = 0.15 um the 0.29 um source and drain put a gate's via pad 0.125 um from the strap beside it, under the 0.14 um met1 spacing (KLayout m1.2 and Magic met1.2 in the first membrane array). `mos` now widens the source and drain to 0.79 um − l for short gates, which leaves the blocks drawn before unchanged.

## Via2 beside a MIM unit
Magic checks via2 against capm with the cut grown by its 0.04 um surround (capm.8 − via2.4), a rule the KLayout deck does not have. The first bottom-plate tabs had their via2 0.11 um below capm and failed on all 45 units of the membrane array. The via2 now sits 0.15 um below capm. The tab then reaches 0.5 um below its unit, so the units are 1.9 um apart to keep every tab 1.34 um from the next capm (Magic capm.11).

## Wire load on out1 in the drawn spike driver
The first drawing of the spike driver ran both inverter rows into one channel of nine tracks, so every connection to `out1` crossed the whole channel beside the gate and drain straps of its neighbours. The extraction carried 4.7 fF of wiring on `out1`, and `ton` to `fire` at mid-supply reached 0.605 us at ff_hot (driver bench of `signoff/spike_driver.toml`) against 0.6 us. Taking the 4.6 fF of `out1` wiring out of a later netlist that gave 0.603 us brought the bench to 0.534 us, so each fF there costs about 15 ns, because inv1 pulls `out1` down with only 70 nA. The inverter pfets are now drawn flipped and face the nfets across the `in` and `out1` tracks alone, the source tracks pass over the pfets, and `fire`, `spike` and `down1` run below the nfet row. `out1` carries 2.6 fF of wiring, and `ton` is 0.484, 0.431 and 0.581 us at tt, ss_cold and ff_hot (extracted).

## Bias line kicked through the drawn spike driver
In the same first drawing the gate straps of the pfet units ran down beside their drain straps to a track next to `up1`. The extracted `istarve_p` had about 16 fF to `up1`, `up2` and `up3` and moved 21 mV at the rise of `fire` (spike_driver block bench, tt, extracted), against 3.2 mV on the schematic. The units now reach `istarve_p` on a track above the row, the decoupling has its own piece of track, and `istarve_n` runs where only short nets lie beside it. The coupling of `istarve_p` fell to about 3 fF, and the lines move 6.9, 5.3 and 10.0 mV (`istarve_p`) and 3.2, 2.8 and 4.1 mV (`istarve_n`) at tt, ss_cold and ff_hot. `istarve_p` is still above the 5 mV of the design review and stays on the pending list. Note that the kick had been speeding up the pull-ups. The steps that removed the coupling moved `ton` at ff_hot from 0.568 to 0.586 us, and the last trim of `out1` brought it back to 0.581 us.

## Falling decision late by the designed offset
The five-against-three offset that centres the rising decision also delays the falling one, so `cmp_out` fell 0.64 us after `mem` crossed `vthr` downwards on a 87.5 mV/us ramp (comparator ramp bench, tt), and `toff` was 0.56 to 0.70 us at 60 nA reset against its 0.3 us budget. A first attempt switched two of the five `vthr` units out while `out` is high. The pair was then three against three, and the falling decision still came 0.32 us after the crossing (comparator ramp bench, tt), because the first stage must recover from its lower clamp, which gives about 0.36 us of `toff`. The second attempt switches three units out, so the falling decision comes 14 to 18 mV above `vthr`, ahead of its own delay. `toff` is now 0.05 to 0.17 us at the three corners (reset sweep, schematic comparator and driver with the other blocks extracted). The switch is driven through a starved inverter with a gate-capacitor delay, because switched on `out` directly the pair hands the decision back before `fire` rises. A first delay sink, a 0.42/8 copy of the mirror, put 3.4 um2 of gate on the diode node and made the ramp error 1.9 mV worse at 62.5 mV/us and 7 mV worse at 240 mV/us (comparator ramp bench, tt), so it is now a 0.42/2 copy with a 0.42/0.5 gate capacitor on the switch's gate.

## Comparator fired at power-up
With `mem` held at 0 V while the supply ramped, `cmp_out` sat at 1.77 to 1.80 V from 3.6 to 5.1 us, and `fire` reached 0.29 V (powerup bench, tt). The PMOS gate line `icmp` follows vdd up and is discharged by only 10 nA, so the second-stage load wakes before the first stage decides. A hold device now keeps `out` low from power-up until the first stage runs. A first release gated by the tail let go at ss_cold with the tail at 0.55 V, before the lvt pair conducted, so `out` rose to 1.56 V and `fire` reached 0.19 V (powerup bench, ss_cold). Released by `stage1` alone, the hold never let go with `mem` started at vdd, where `stage1` rests on its lower clamp at 0.21 to 0.30 V (powerup bench, tt and ss_cold). The release is now an lvt device on `stage1`, which tracks the gain device, with a second one on `upper`, which rises when the `vthr` side conducts. The powerup bench counts no false fire at the three corners.

## Feedback plates loaded fire through their routing
With the drawn arrays as the load, `ton` into `fire` grew from 0.48, 0.43 and 0.58 us to 0.71, 0.66 and 0.81 us (driver bench of `signoff/spike_driver.toml`, tt, ss_cold, ff_hot, extracted). The first drawing of the feedback array took every unit's bottom plate down its column on a met1 strap to a bus of tracks under the array, which ran about 40 um to the switches at the left. At code 1010 the driven plates carried 42 fF of wiring to `vss`, the undriven plates and the code nets, and `fire` 14 fF of its own, against 100 fF of MIM units. Plate 3 alone had 16.8 fF to `vss`, mostly from its long track beside the `vss` track and its eight straps.

The array was redrawn with the switches under it. Bit 3 fills most of the lower and upper core rows and bit 2 sits in pairs at the ends, so that their bottom plates join on met3, and the dummy ring is one met3 ring. Each plate group leaves once, down its own column gap, onto a track a place apart from the next, and `fire` takes the lowest track, under the pass gates. The driven plates now carry 18.9 fF and `fire` 3.6 fF of wiring (extracted), and `ton` fell to 0.58, 0.53 and 0.68 us. A first cut with `fire` above the code tracks left 11.8 fF on it and gave 0.60, 0.55 and 0.70 us.

## inv2 too weak for the drawn load
Even with the shorter routes, the MIM units' own fringe and the bottom plates' edges to the substrate keep about 25 fF of the extracted load, so 200 nA could not bring `ton` under 0.6 us at ff_hot. inv2's pull-up went from 20 to 28 unit copies (280 nA), which gives 0.454, 0.397 and 0.558 us (driver bench, extracted). The extra units kicked `istarve_p` by 1.2 to 1.4 mV more, so the p-line got a fifth decoupling device, and the lines now move at most 7.0, 5.4 and 9.5 mV (`istarve_p`) and 3.2, 2.8 and 4.0 mV (`istarve_n`) at tt, ss_cold and ff_hot (spike_driver block bench, schematic arrays). The p-line now settles within 5 mV in 8.2 us at tt after power-up instead of 6.7 us.

The power bench's peak is set at the falling edge of `fire`, not by inv2's pull-up. It was 1.37 uA at tt with the first feedback array and is 1.08, 1.02 and 1.22 uA at tt, ss_cold and ff_hot now, so ff_hot is still above the 1.1 uA budget. In the neuron, `ton` from the membrane's crossing to `fire` is 0.49 us at tt and 0.81 us at ff_hot (reset_sweep), where the comparator's slow rise up to inv1's trip of 1.65 V takes the rest.

## Wire load on out and stage1 in the first comparator drawing
The first drawing of the comparator put the bias row over the pair over the nfets, each facing one channel, and carried out and the offset and start-up nets between the channels on met3. Its ramp error was 26.5 to 31.0 mV (ramp bench of `signoff/comparator.toml`, three corners, extracted) against 18 mV, with 9.4 fF of wiring on out and 11 fF on stage1 at tt. Taking the capacitors of one net at a time out of that netlist gave about 2 mV per fF on out, which the 30 nA load slews, and about 1 mV per fF on stage1, and showed that every strap crossing a track adds about 0.07 fF. Empty tracks beside out and stage1 alone brought it to 19.8 to 22.6 mV. The block is now drawn with the nfets between two channels: the gain device reaches stage1 in the channel above it and out in the channel below it, the loads stand right under it, and their gate bar is joined to icmp under the row, so that no icmp strap or track runs near out. The wiring is 4.3 fF on out and 6.5 fF on stage1, and the ramp error is 13.7, 12.6 and 15.3 mV at tt, ss_cold and ff_hot.

## Pair dummies on the end drain
Dummies that shared the pair's end drains, with their gates on tail, counted as a fourth lvt pfet in LVS of the comparator, because netgen drops a dummy only when all its terminals are on one net. Tying their gates to offset as well would have put 2.8 um2 of gate on that node. The dummies now stand on their own diffusion with every terminal on tail.

## Vias of two rows on one track
In the comparator the delay inverter's nfet and pfet both reach offset_on in the lower channel, 0.01 um apart, and their two vias merged into one cut 0.16 um long (KLayout via.1a_b). A strap that lands beside a via of its own net now joins that via's pad. The nfet row also needs a p-tap between the mirror halves, or the stage1 devices are more than 15 um from a tap (Magic LU.2 only).

## Kick ahead of mid-supply after the sixth offset unit
The drawn comparator's wiring moved its rising decision up by about 15 mV, so a sixth offset unit was added as two halves at the ends of the pair row. The ramp bench of `signoff/comparator.toml` went from 13.7, 12.6 and 15.3 mV to 4.7, 4.0 and 5.0 mV at tt, ss_cold and ff_hot (extracted), and `mem` less `vthr` where `cmp_out` passes 0.3 V in the threshold bench went from a mean of +4.9 to −5.6 mV over 20 samples (ff_hot). The two extra devices change the order of the mismatch draws, so every sample of the neuron is drawn afresh, the spike driver's included. In samples 19 and 20 inv1 now trips with `cmp_out` at 0.93 and 0.87 V at tt and 0.96 and 0.88 V at ff_hot, below mid-supply, so the kick is already lifting `mem` when the bench reads it. Sample 20 reads 65.7 mV at ff_hot against 40 mV (threshold bench) and shifts by 45.5 mV against 10 mV (supply bench, ff_hot), although `mem` was 2.4 mV below `vthr` when `cmp_out` passed 0.3 V. In the former draw the lowest inv1 trip was 1.11 V (threshold bench, ff_hot). More offset moves the decision and the kick together and cannot help, so the fix belongs in the spike driver, which needs inv1's trip to stay above mid-supply under mismatch.

## inv1 tripped below mid-supply under mismatch
inv1 had 10 pull-up units (100 nA) against 7 pull-down units (70 nA), and each bias diode moves all of its copies together. The `inv1_trip` deck of `benches/blocks/driver.toml` reads `in` where `out1` crosses mid-supply, and on that driver it spread from 0.18 to 0.88 of vdd over 20 samples, four of them below 0.5 (ff_hot, extracted). In 100 seeded draws of the two mirrors alone the ratio spread by 0.41 in ln(I), most of it from the narrow nfet diode and its copies, against a nominal ratio of 1.29 (ff_hot, schematic).

A first attempt made the nfet units 0.84/1 and gave inv1 16 pull-up units. `driver_ton` rose from 0.558 to 0.602 us (driver bench of `signoff/spike_driver.toml`, ff_hot, extracted) and the power bench's peak from 1.30 to 1.88 uA (ff_hot, extracted). The larger pull-up charged `out1` faster at the fall of `in`, so `fire` fell faster and drew more displacement current from `vdd`. A second attempt kept 100 nA of pull-up and added 100 nA of hold through a switch that `fire` opens, with six nfet units of 0.42/2. The ratio held, but `driver_ton` reached 0.668 us at ff_hot, because the hold lets go only when `fire` is nearly high.

The hold current is now steered. A second switch, on `out1`, hands it to inv2 as soon as `out1` falls, and inv2 keeps 18 units of its own, so `fire` still rises on 280 nA. The nfet line has six decoupling devices. Over 20 samples the trip is 0.69 to 0.73, 0.58 to 0.63 and 0.80 to 0.84 of vdd at tt, ss_cold and ff_hot, and the threshold bench spans −5.3 to +14.8, −11.6 to +8.1 and +1.1 to +22.3 mV. The supply bench shifts by 3.4 to 4.2 mV (ff_hot), `driver_ton` is 0.447, 0.372 and 0.574 us, and `ton` in the reset sweep is 0.51 us at tt and 0.79 us at ff_hot (all extracted). The lines move at most 6.7, 5.3 and 9.2 mV (`istarve_p`) and 3.8, 3.7 and 4.7 mV (`istarve_n`) in the spike_driver block bench. Its DC trip now reads 0.85 to 0.92 V, because the sweep settles on states inside the hold loop, so the slow ramp of `inv1_trip` takes its place.

The power bench's peak rose from 1.13 to 1.39 uA at tt and from 1.30 to 1.35 uA at ff_hot (extracted), against the 1.1 uA budget. It comes at the fall of `fire`, when the hold current returns to inv1. With six hold units and 22 of inv2's own, a copy of the power bench that reads each spike's peak apart gave a mean of 1.06 uA against 1.14 uA (tt, schematic), and the ratio would still be 2.7, 3.9 sigma at ss_cold from the kit's constants.

## False fire at power-up at ss_cold
The power-up hold of the comparator was tried at ss_cold with the first spike driver, whose bias lines came up slowly and kept `fire` down during the ramp. With the repaired driver, whose decoupled lines start with every starved inverter on, the powerup bench counts one false fire at ss_cold and none at tt and ff_hot. On the schematic, `cmp_out` floats to about 0.6 of vdd during the 1 us supply ramp, before the hold device has the gate voltage to conduct, and `fire` reaches 0.23 V with vdd at 0.49 V (powerup bench, ss_cold, schematic). With every block extracted, `cmp_out` rises to 1.0 V at 5 us, while `mem` is at 0.18 V, and `fire` reaches 0.27 V at that moment (powerup bench, ss_cold, extracted). The next entry repairs the extracted case and traces the ramp excursion to the spike driver.

## Power-up hold too weak on the extraction
Probing the extracted comparator at ss_cold showed `startup` at only 0.34 of vdd, 0.55 V once the supply was up. The 1 um2 gate of `Xstartup_cap` stays depleted while `startup` sits near vdd, and the drawn wiring of `startup` to `vss` outweighs it. `Xstartup_hold` then hardly conducted, `cmp_out` sat at 0.35 to 0.63 V from 1 to 4 us, and as `icmp` came down it rose to 1.02 V at 4.9 us. The driver fired a full spike, with `fire` at 1.16 V at 5.3 us (powerup bench, ss_cold, extracted). The capacitor is now three gates of 1/4 um (12 um2) and the hold device is lvt, so that it starts to conduct lower in the ramp. `startup` now stays near 0.8 of vdd during the ramp and settles at 1.24 V, `cmp_out` stays below 4 mV from the end of the ramp to the first crossing, and the hold lets go at 9.5 us, well before `mem` reaches `vthr` at 15.9 us (powerup bench, ss_cold, extracted). The powerup bench counts no false fire at tt, ss_cold and ff_hot (extracted), and the comparator's ramp error is 4.4, 3.9 and 4.8 mV (ramp bench of `signoff/comparator.toml`).

A hold device of w = 1 um instead of 0.42 um was tried next, to pull `cmp_out` down earlier in the ramp. It left the ramp peak of `fire` at 0.161 V, against 0.162 V, and raised the ramp error at ff_hot from 4.8 to 6.2 mV, so it was dropped (powerup bench, ss_cold, extracted).

The ramp peak does not come from the comparator. Below about 0.6 V of supply nothing in the driver has gain yet, and `fire` follows its own capacitive divider, about 0.33 of vdd extracted and 0.47 of vdd on the schematic, until inv2 and the feedback array's pass gates take it down. With `cmp_out` tied to `vss` inside the comparator, `fire` still peaks at 0.160 V at 0.34 us (extracted driver and arrays) and at 0.234 V at 0.32 us (schematic), which matches the runs with the comparator free (powerup bench, ss_cold). So the extracted neuron passes with only 1 to 2 mV of margin on this peak. The schematic still counts one false fire at ss_cold, and also one at tt, where `fire` peaks at 0.183 V against 0.180 V at 0.22 us both before and after the change (powerup bench, tt, schematic). Its fix belongs in the spike driver or the feedback array.

## cmp_out above its 5 fF on the drawn neuron
The design review gives `cmp_out` 5 fF of wiring. On the flat extraction of the drawn neuron it carries 5.62 fF (Magic, nominal). Before any top-level wire, the comparator's own wiring on `out` is 4.35 fF and the spike driver's input stub 0.84 fF, 5.19 fF together (each block's own extraction). The driver stands on its end under the comparator, so that its input stub lies right under the comparator's lowest `out` strap, and the top-level piece is 0.43 fF: the strap carried 1.2 um down on met1 under the comparator's `icmp` bar, one via, and 1.6 um of met2 across the comparator's `vdd` rail. The `out` track lies 5 um inside the comparator, under its bias row, and the driver's input 7 um inside the driver's long side, so the first attempt, the driver lying under the comparator, needed about 12 um of wire and more area. The threshold row on the drawn neuron reads 2.4, −3.9 and 9.5 mV at tt, ss_cold and ff_hot (neuron_threshold bench of `signoff/neuron_layout.toml`, no mismatch, extracted). Below 5 fF the fix belongs in the comparator's `out` wiring.

Fixed by a second drawing of the wiring, all of it geometry with no device or connection changed. The lower channel of the comparator lost its three empty tracks, which shortens the straps on `out`; `delay_up` joins its two bias straps directly. The tracks of `out` in the comparator and of `in` and `out1` in the spike driver take minimum-width met2 between their vias, and the top-level strap on `cmp_out` is minimum-width met1. Of the lower-channel orders tried, swapping neighbours once or twice (startup, delay_down, tail, out, icmp, offset_on from the nfets out, against tail, out, offset_on, icmp first), the chosen one keeps the switching `offset_on` away from `out`: 4.89 fF against 5.05 fF. A met3 drop from the comparator's `out` strap onto the driver's stub gave more wiring to the substrate than the met2 piece it replaced and was dropped. `cmp_out` now carries 4.89 fF on the flat extraction (comparator 3.67, driver 0.81, top level 0.41 fF; Magic, nominal), and the comparator is 1164 um² instead of 1280 um². The comparator's ramp row reads 4.0, 3.8 and 4.1 mV at tt, ss_cold and ff_hot (ramp bench of `signoff/comparator.toml`, extracted), the driver's ton 0.45, 0.37 and 0.57 us (driver bench of `signoff/spike_driver.toml`, extracted), the threshold on the drawn neuron 1.9, −4.2 and 8.7 mV (neuron_threshold bench of `signoff/neuron_layout.toml`, flat extraction), and the neuron bench at tt 7 spikes at 13.86 us with a kick of 0.2431 (flat extraction).

## Reset sink's fire joined to its tail track
The first neuron layout failed LVS with `fire` split from the reset switch's gate and the sink's `tail`, `mid` and `tap` nets unmatched. The script took the reset sink's track at y = 5.43 um, which runs to the cell's right edge, for `fire`. That track is `tail`; `fire` is a 0.5 um pad on the switch gate at y = 5.93 um, where its label sits. The wire now lands on the label's pad, and every connection to a block is made at a point read from that block's labels.

## Kick readings that differ with the edge's direction
The design review holds the neuron bench's kick, read at the falling edge of `fire`, within 0.005 of vdd of the kick that a run without reset current shows at its rising edge. On the flat extraction of the drawn neuron they read 0.2430 and 0.2362 at tt (neuron bench), 0.0068 apart. A copy of the neuron bench that also saved the comparator's `tail` and `offset_on` showed where the charge goes. As `fire` falls, `mem` drops 0.44 V and the three `mem` pair units turn fully on, so `tail` follows `mem` down, from 1.02 V to 0.63 V within about 0.2 us, and draws charge from `mem` through their gates. The bench reads `mem` 20 ns after the edge, when `tail` is still at 0.78 V. Extrapolating the ramp after the edge from 0.3 to 1.0 us back to the edge instead gives 0.2503, 0.0073 more. On the rising edge the `mem` units turn off and the `vthr` units hold `tail`, so that reading sees a smaller gate charge again. The gap is the input pair's gate charge, which depends on the direction of the step, and not reset charge, which the review's test was meant to catch. Reading later moves the falling figure away from the rising one. The pair's gate area is set by its mismatch, which is already over its budget, so the gap stays on the pending list. The earlier attempts were the shorter reset switch (l = 1.5 to 0.5 um, which took the disagreement from 0.0061 to 0.0049 at tt on the schematic) and a 0.3 um switch (0.0002 more, dropped), both in the entry on the reset switch's charge above.

## Slow operating points in the model's noise run
The model bench first found the comparator's decision level for `.noise` with a DC sweep of `mem` over ±0.1 V in 0.1 mV steps, with the spike driver as load. Every point needed dynamic gmin stepping, and the sweep took about two minutes of the bench's 2.6 minutes (model bench, tt, blocks extracted). The level is now found by 24 steps of bisection on single operating points, and the bench takes about 40 s per corner. The same first version integrated the input noise from 10 kHz to 10 MHz and printed 1.8 mV rms, most of it from 1 to 10 MHz, beyond the comparator's bandwidth of a few hundred kHz at its decision level, where the decision averages the noise out. The band is now 50 kHz to 1 MHz (499 uV rms at tt).

## Kick read across the rising edge at small feedback codes
At feedback code 0001 `fire` is high for only about 1.2 us, so the neuron bench's kick reading, which extrapolates the reset ramp from 1.5 to 0.8 us before the falling edge, reached back past the rising edge of `fire`. It gave 0.077 of vdd where the 10 fF unit should give about 0.025 (codes bench, tt, `vthr` 0.9 V, schematic top level with extracted leaves). The code sweep now takes the ramp from the second half of the high phase whenever that phase is shorter than 3 us, and reads 0.024 to 0.026 at that code at every corner and threshold. The neuron bench keeps its fixed window, because the high phase at the test setting lasts about 5 us.

## Pair units with an odd count in one row
The first drawing of the comparator was to put the input pair on one centroid in a single row, but the pair had five whole 0.7/4 units on `vthr` against three on `mem`. A row of eight units has no middle place, so a side with an odd number of units cannot be centred in it. Every unit is now drawn as two 0.7/2 halves of the same total area, ten against six at first. On the schematic with the wire estimates of that time, the halves raised the nominal ramp error by 3 to 4 mV and gave the tail 80 mV more headroom at ss_cold (cmp_ramp and cmp_headroom benches of `benches/blocks/comparator.toml`, corner of the ramp figure not recorded). Halves of 0.42/3.35 moved the ramp error by only 1 mV but made the row half as long again, and were dropped. The sixth offset unit (the entry on the kick ahead of mid-supply) made it twelve halves against six, still on one centroid. Rerun on the present drawing, the slow ramps of the cmp_ramp bench put the rising decision 27.1, 27.0 and 27.4 mV below `vthr` and the falling one 17.5, 15.8 and 21.5 mV above it, and at 62.5 mV/us the rising decision comes 4.0, 3.8 and 4.1 mV late (tt, ss_cold, ff_hot, comparator and spike driver extracted).

## Steering comes too late at high input
With `steer` = 1 the input is steered to ground only some time `ts` after `mem` crosses `vthr`, and the charge `In · ts` that still reaches `mem` must be reset too. The rate then stops rising once `ts / (Irst + Ileak)` outweighs `Cfb · vdd / In²`, and the row asks for a 2 % rise from 120 to 150 nA. Three versions of the steering gate were tried:

| version | steering delay after the comparator output's mid-supply crossing (steering bench, schematic, tt / ss_cold / ff_hot) | rate rise from 120 to 150 nA at 60 nA reset (steer_rate bench) |
|---|---|---|
| nor gate, plain nfet pull-down on `decided_bar` | 223 / 140 / 348 ns | +2.0 % at tt, schematic |
| the same pull-down standing on a diode | 161 / 115 / 210 ns | +2.8 % at tt and +1.9 % at ff_hot, schematic; −1.3 % at tt and +1.4 % at ff_hot on the flat extraction |
| two diodes under the pull-down | the input no longer reached `mem` (0.37 nA of 30 nA before the decision, tt) | not run |
| one diode, redrawn with `gate_mem` on a narrow track between quiet nets and a starve unit of l = 0.7 for the inverter | 213 ns to the steering and 261 ns to the restore at 150 nA, tt, on the extraction (510 and 787 ns before the redraw) | +3.3, +5.3 and +2.6 % at 60 nA reset, +2.9, +3.6 and +4.0 % at 120 nA (tt, ss_cold, ff_hot, flat extraction) |

The plain pull-down holds `gate_mem` low until `decided_bar` has fallen to an nfet threshold, and the diode lets go near mid-supply, which gained 50 to 140 ns. Two diodes kept `gate_mem` near 0.7 V while the neuron integrates, so the mem switch never turned on, and the version was dropped. The first drawing of the second version gave −1.3 % at tt and +1.4 % at ff_hot on the flat extraction. There the input was steered about 0.95 us after the crossing at 150 nA and tt (a debug run of the neuron): 0.42 us to `cmp_out` at mid-supply and 0.47 us more to inv1's output, which also drives 17 um of met4 and the steering gate. The steering block's own extraction showed the rest. Its `gate_mem` track ran between `decided_bar` and `gate_ground`, which swing against it, with 2.3 fF to each, so the 20 nA pull-up took 0.3 us where the schematic took none. The inverter's 2.7 nA starve unit lifted `gate_ground` so slowly that the ground switch kept most of the input for 0.8 us after `fire` fell. The redraw puts `gate_mem` on a narrow track between `foot`, `steer` and `vss`, places its devices side by side, and gives the inverter about 6 nA, and it is the version in the product.

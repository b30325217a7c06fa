# Integrate-and-fire neuron on sky130

A sub-microwatt leaky integrate-and-fire neuron for always-on, event-driven sensor chips, built from sky130 transistors and MIM capacitors at 1.62 to 1.98 V and 0 to 70 C. A low-power two-stage comparator fires when the membrane crosses an explicit threshold pin `vthr`, and a programmable capacitive feedback array kicks the membrane up by about a quarter of the supply at that moment. The kick gives the loop its hysteresis, so the comparator decides once per crossing, and every edge after the first inverter is fast. No inverter ever sees the slow membrane ramp, so none burns crossing current, and the threshold follows the pin rather than a trip point.

```
        isyn            ileak           ireset          icmp
         |                |               |               |
  [synapse_mirror]   [leak_sink]    [reset_sink] <-- fire |
         |                |               |               |
  mem ---+----------------+---------------+------> [comparator] -- cmp_out --> [spike_driver] --> spike
   |                                   vthr -----> (+ mem, - vthr)               | inv1, inv2 = fire, inv3
   +-- [membrane_array] <-- cm[3:0]                                              |
   +-- [feedback_array] <-- cf[3:0], fire <--------------------------------------+
```

The synaptic current charges `mem` through a PMOS mirror and the leak drains it through an NMOS sink. When `mem` passes `vthr`, the comparator output rises, inv1 and inv2 raise `fire`, and `fire` drives the selected feedback units, so `mem` steps up. The same `fire` turns on the reset sink, which pulls `mem` down until it crosses `vthr` again. Then `fire` falls, the kick reverses, and the membrane restarts about one kick below the threshold. The interval is set by the feedback capacitance, the supply, the currents and the two driver delays, so the membrane code changes only the size of the kick and the first-spike latency.

## Results

Every figure below comes from the schematic of the blocks, with junction areas and estimated wire loads, simulated in ngspice by the testbench named, in the CI run of `signoff run signoff/neuron.toml` on a clean clone of this version. No block is drawn yet, so nothing here is extracted. Threshold figures span 20 fixed-seed mismatch samples.

| row | bench | tt | ss_cold | ff_hot | limit | status |
|---|---|---|---|---|---|---|
| threshold error | threshold | −9.4 to +11.9 mV | −15.3 to +6.2 mV | +1.2 to +20.8 mV | ±40 mV | met |
| threshold shift, 1.62 to 1.98 V | supply | 2.3 to 3.0 mV | 1.8 to 2.5 mV | 3.2 to 4.0 mV | ±10 mV | met |
| peak supply current | power | 1.23 uA | 0.70 uA | 1.30 uA | 2 uA | met |
| average power, 30 nA in, 60 nA reset | power | 0.346 uW | | | 0.75 uW | met |
| smallest interval fall, reset 40 to 120 nA | reset_sweep | 9.3 % | 9.1 % | 9.1 % | 1 % or more | met |
| first-spike latency after a 2 to 30 nA step | step | 11.5 us | 13.1 us | 10.4 us | 20 us | met |
| spikes at 2 nA | step | 0 | 0 | 0 | 0 | met |
| power-up settling, both membrane starts | powerup | 0.044 % | 0.011 % | 0.008 % | 2 % | met |
| spikes in 100 us | neuron | 7 | | | 5 or more | met |
| feedback kick, share of vdd | neuron | 0.243 | 0.255 | 0.228 | 0.2 to 0.3 | met |
| model interval against the circuit | model | | | | ±10 % | model not built |
| energy per spike at 120 nA reset (stretch) | energy | 3.26 pJ | | | 2 pJ | unmet |

At tt the interval is 21.1, 14.3, 12.5 and 11.4 us at reset 40, 60, 80 and 120 nA (reset_sweep), close to what the interval equation gives with the measured delays. The energy without the bias references is 1.92 pJ per spike. The stretch row gates nothing and is printed as unmet.

Open items are listed in `signoff/pending`. Besides the parts not built yet (the model, the layout of every block and of the whole neuron, the datasheet and the planted faults), they hold four design budgets that the first cut misses: the comparator's mismatch (sigma 5.9 to 6.2 mV against a 3.5 mV budget), its threshold error at fast ramps (+88 mV at about 100 nA input), the reset turn-off delay (0.56 to 0.70 us against 0.3 us) and the membrane minimum at 120 nA reset at ff_hot (0.097 V against 0.1 V). The design review table (`doc/design_review.rst`) and the failure log (`doc/failures.md`) give the details.

## Using it

| port | direction | use |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vthr | analog in | threshold, 0.7 V nominal |
| isyn | current | synaptic input, drawn out of the PMOS diode, copied 1:1 onto `mem` |
| ileak | current | leak, fed into the NMOS diode, copied 1:1 |
| ireset | current | reset, fed into the NMOS diode, copied 4:1 up (15 nA at the pin for a 60 nA sink) |
| icmp | current | comparator bias, 10 nA drawn out of a PMOS diode |
| istarve_p, istarve_n | current | inverter bias, 10 nA each, copied about 20:1 up into the inverters |
| cm[3:0] | digital in | membrane code, 60 fF fixed plus 20 fF per unit |
| cf[3:0] | digital in | feedback code, 10 fF per unit |
| spike | digital out | high while the neuron fires |
| mem | analog | membrane monitor, left open in use |

The reset current must exceed the net input current, or the neuron latches with `fire` high. Feedback code 0000 gives no hysteresis and is not a valid setting. The codes are static and are changed only while the neuron is idle. The test setting is membrane code 0111 with feedback code 1010, about 400 fF on `mem` in all with 100 fF driven.

## Drawn blocks

The three membrane current paths and both capacitor arrays are drawn. Each has its own configuration of kind analog (`signoff/BLOCK.toml`) with DRC in KLayout and Magic, LVS and one row on the block alone, and `signoff/neuron.toml` simulates them from their extraction. In each row the diode sits among its outputs with dummy devices at the ends, which are tied to the rail and dropped by LVS. Figures are from the extracted blocks.

In each array every bit's units are placed point-symmetric about the centre, inside a ring of dummy units (the maps are at the top of `layout/membrane_array.py` and `layout/feedback_array.py`). Both plates of a dummy are tied to `vss`, so LVS drops it as a shorted device. The three fixed membrane units share the centre as their centroid, with three inner dummies opposite them. `mem` is the top plate on met4, joined between neighbouring units on met4, and each bottom plate leaves through a via tab below its unit and runs on met1 and met2 to its switch or driver, left of the array.

| block | area | row | bench | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|---|---|---|
| synapse_mirror | 105.8 um2 | gain error, `mem` from 0.1 V to vdd − 0.3 V | synapse | 0.68 % | 0.75 % | 0.59 % | 5 % |
| leak_sink | 175.7 um2 | gain error, `mem` from 0.1 V to vdd − 0.3 V | leak | 1.86 % | 1.68 % | 2.32 % | 5 % |
| reset_sink | 373.9 um2 | off-leakage into `mem` at vdd − 0.3 V, `fire` low | reset | 4.2 pA | 3.6 pA | 7.3 pA | 10 pA |
| membrane_array | 1558.5 um2 | capacitance on `mem` at code 1000, charge over a 0.7 to 0.25 V step | membrane | 265.4 fF | 298.9 fF | 243.4 fF | 184 to 320 fF |
| feedback_array | 1767.0 um2 | lower driven plate at code 1010, 100 ns after a 5 ns `fire` edge, over vdd | feedback | 1.00 | 1.00 | 1.00 | 0.99 or more |

At `mem` = 0.7 V the mirrors give 30.02, 5.010 and 60.41 nA at tt for settings of 30, 5 and 15 nA (60 nA after the 1:4 ratio). The reset sink is 2.1 % high at ss_cold, as in its schematic. The membrane array gives 120.3 fF at code 0000 and 384.5 fF at code 1111 at tt, and the feedback array pushes 104.5 fF worth of charge into `mem` at code 1010.

On the extracted arrays the charge bench at tt gives `Cfb` = 107.0 fF and `Ctot` from 293.3 fF at membrane code 0000 to 561.7 fF at code 1111, so `Cfb/Ctot` is nearest 0.25 at code 0111 (0.2557) and 0.2429 at code 1000. The comparator and the spike driver are still simulated from their schematics in these runs. `make layout` draws every block and `make pngs` plots them (`doc/layout_synapse_mirror.png`, for example).

## Layout of the project

| path | content |
|---|---|
| `cells/` | one hand-written SPICE subcircuit for each block, and `neuron.spice`, which only joins them |
| `benches/` | the neuron's testbenches (plain ngspice decks), their shared fixture and `measure.py`, which turns the saved waveforms into figures |
| `benches/blocks/` | block testbenches and their configurations, run while designing |
| `signoff/` | the sign-off configuration, the locked limits, one analog configuration for each drawn block and the pending list |
| `layout/` | `primitives.py`, the device primitives drawn with `klayout.db`, and one script for each drawn block, which writes `build/gds/BLOCK.gds` |
| `scripts/` | `layout_png.py`, which plots a block's layout into `doc/layout_BLOCK.png` |
| `doc/` | design review table, the log of design failures and the layout plots |
| `tests/` | tests of `measure.py` |

## Building and checking

The project needs ngspice, the sky130 kit under `$PDK_ROOT` and `signoff`, the sign-off tool that judges every figure against the specification's limits. Two commands do all the set-up:

```
make neuron     # simulates the neuron at the test setting at tt and prints its figures
make check      # tests of the measurements, then signoff run on every configuration in signoff/
```

`make bench BENCH=threshold CORNER=ss_cold` runs a single testbench at one corner. The last line of each `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints after the run together with the parts that are not built yet.

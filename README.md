# Integrate-and-fire neuron on sky130

A sub-microwatt leaky integrate-and-fire neuron for always-on, event-driven sensor chips, built from sky130 transistors and MIM capacitors at 1.62 to 1.98 V and 0 to 70 C. A low-power two-stage comparator fires when the membrane crosses an explicit threshold pin `vthr`, and a programmable capacitive feedback array kicks the membrane up by about a quarter of the supply at that moment. The kick gives the loop its hysteresis, so the comparator decides once per crossing, and every edge after the first inverter is fast. No inverter ever sees the slow membrane ramp, so none burns crossing current, and the threshold follows the pin rather than a trip point.

```
        isyn            ileak           ireset          icmp
         |                |               |               |
  [synapse_mirror]   [leak_sink]    [reset_sink] <-- fire |
         |                |               |               |
  [input_steering] <-- steer, decided_bar (inv1) <-------------------------------------+
         |  \--> vss      |               |               |                            |
  mem ---+----------------+---------------+------> [comparator] -- cmp_out --> [spike_driver] --> spike
   |                                   vthr -----> (+ mem, - vthr)               | inv1, inv2 = fire, inv3
   +-- [membrane_array] <-- cm[3:0]                                              |
   +-- [feedback_array] <-- cf[3:0], fire <--------------------------------------+
```

The synaptic current charges `mem` through a PMOS mirror and the leak drains it through an NMOS sink. When `mem` passes `vthr`, the comparator output rises, inv1 and inv2 raise `fire`, and `fire` drives the selected feedback units, so `mem` steps up. The same `fire` turns on the reset sink, which pulls `mem` down until it crosses `vthr` again. Then `fire` falls, the kick reverses, and the membrane restarts about one kick below the threshold. The interval is set by the feedback capacitance, the supply, the currents and the two driver delays, so the membrane code changes only the size of the kick and the first-spike latency.

With `steer` low this is the whole story, and every row of the specification is taken that way. Its weakness is the reset phase, which lasts `Cfb · vdd / (Irst − In)`: the rate rises with the input only while the reset current is about twice the input, and `fire` latches from about 70 nA of input at 60 nA of reset. With `steer` high, the input steering block sends the mirror's current to `vss` through a second PMOS switch from shortly after the comparator's decision until inv1's output rises again, just before `fire` falls. The reset then sees `Irst + Ileak` and no input, so the neuron fires at any input up to 1 uA and the rate keeps rising to a few hundred nA. The switches are driven from inv1's output rather than `fire`, because `fire` rises too slowly, and their gate logic is starved from the spike driver's `istarve_p` line, because inv1's output is a slow edge.

## Results

The datasheet (`doc/datasheet.md`) describes the neuron for its user, with the operating rules, the valid codes, the model's parameters and its curves. Every figure below comes from the CI run of `signoff run` on a clean clone of commit 489d0d7, simulated in ngspice from the flat Magic extraction (capacitance only) of the drawn neuron; no bench on the neuron runs a schematic. Threshold figures span 20 fixed-seed mismatch samples at each corner.

| row | bench | tt | ss_cold | ff_hot | limit | status |
|---|---|---|---|---|---|---|
| threshold error | threshold | −11.7 to +10.8 mV | −17.3 to +5.2 mV | −5.2 to +17.7 mV | ±40 mV | met |
| threshold shift, 1.62 to 1.98 V | supply | 2.5 to 3.5 mV | 2.2 to 3.1 mV | 3.1 to 4.1 mV | ±10 mV | met |
| peak supply current | power | 1.50 uA | 1.46 uA | 1.52 uA | 2 uA | met |
| average power, 30 nA in, 60 nA reset | power | 0.358 uW | | | 0.75 uW | met |
| smallest interval fall, reset 40 to 120 nA | reset_sweep | 8.7 % | 8.5 % | 9.2 % | 1 % or more | met |
| first-spike latency after a 2 to 30 nA step | step | 13.5 us | 14.9 us | 12.3 us | 20 us | met |
| spikes at 2 nA | step | 0 | 0 | 0 | 0 | met |
| power-up settling, both membrane starts | powerup | 0.0044 % | 0.016 % | 0.0050 % | 2 % | met |
| spikes in 100 us | neuron | 7 | | | 5 or more | met |
| feedback kick, share of vdd | neuron | 0.243 | 0.250 | 0.231 | 0.2 to 0.3 | met |
| model interval against the circuit | model | +1.46 % | | | ±10 % | met |
| false fires at power-up (project's own) | powerup | 0 | 0 | 0 | 0 | met |
| energy per spike at 120 nA reset (stretch) | energy | 3.31 pJ | | | 2 pJ | missed, gates nothing |

The drawn neuron's own configuration (`signoff/neuron_layout.toml`) adds DRC in KLayout and Magic, LVS of the whole cell, and its threshold without mismatch: +1.9, −4.2 and +8.7 mV. The test setting is membrane code 0111 with feedback code 1010; on the flat extraction at tt the charge bench gives 107.5 fF of driven feedback capacitance and 436.6 fF on the whole `mem` net at code 0111, a ratio of 0.2462, the nearest to a quarter (0.2547 at 0110; `signoff sim signoff/neuron.toml charge --corner tt`). The model bench's interval is 1.46 % longer than the circuit's at tt. At ss_cold and ff_hot, which CI does not run for this row, `make datasheet` gives 1.17 and 1.74 % (model against the flat extraction). The CI run took 4 min 10 s of wall time on 8 cores.

Open items are listed in `signoff/pending`: the stretch row, and the design budgets that the drawn neuron still misses, none of them a row of the specification: the comparator's mismatch (sigma 6.7 to 7.0 mV against 3.5 mV) and ramp delay (31 mV from 12.5 to 62.5 mV/us against 18 mV, centred by the designed offset), `ton` at ff_hot (0.76 us against 0.6 us), the peak supply current (1.46 to 1.52 uA against a 1.1 uA budget), the `istarve_p` excursion of the drawn spike driver, and the agreement of the two kick readings (0.006 of vdd against 0.005). The same list holds the parts of the architecture beyond the specification that are not built yet, each with its failing case: the rework of `ton` and the peak current, quieter shared lines for a column, a power-up hold for slow supply ramps, the code table under mismatch, the energy levers, the column's cross-talk rows and a faster decision. The design review table (`doc/design_review.rst`), the failure log (`doc/failures.md`), the corner crossings (`doc/corners.md`), the operating range (`doc/operating_range.md`) and the model (`doc/model.md`) give the details.

## Using it

| port | direction | use |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vthr | analog in | threshold, 0.7 V nominal |
| isyn | current | synaptic input, drawn out of the PMOS diode, copied 1:1 onto `mem` |
| ileak | current | leak, fed into the NMOS diode, copied 1:1 |
| ireset | current | reset, fed into the NMOS diode, copied 4:1 up (15 nA at the pin for a 60 nA sink) |
| icmp | current | comparator bias, 10 nA drawn out of a PMOS diode |
| istarve_p, istarve_n | current | inverter bias, 10 nA each, copied up to 28:1 into the inverters |
| cm[3:0] | digital in | membrane code, 60 fF fixed plus 20 fF per unit |
| cf[3:0] | digital in | feedback code, 10 fF per unit |
| steer | digital in | input steering, static; high steers the synaptic current to `vss` from the decision until `fire` falls |
| spike | digital out | high while the neuron fires |
| mem | analog | membrane monitor, left open in use |

The reset current must exceed the net input current, or the neuron latches with `fire` high. Feedback code 0000 gives no hysteresis and is not a valid setting. It also leaves the comparator's offset switch without the kick that carries `mem` clear of its two decision levels, and the comparator then oscillates. The codes and `steer` are static and are changed only while the neuron is idle. With `steer` high the neuron does not latch, and the reset current may be below the input. The supply must ramp up within a few microseconds, because the comparator's power-up hold is lifted by the ramp and leaks away afterwards.

## Layout

Every leaf block is drawn by its own short `klayout.db` script in `layout/`, from the device primitives in `layout/primitives.py`, and has its own configuration of kind analog (`signoff/BLOCK.toml`) with DRC in KLayout and Magic, LVS and one row on the block alone. `layout/neuron.py` places the eight block cells and draws the wires between them as straight segments: the spike driver stands on its end under the comparator's output, `mem` runs on met4 down the column of blocks that hang on it, away from `fire` and `spike`, and the supplies run on straps between the blocks' rails (`doc/layout_neuron.png`). The input path stands on end in a strip right of the spike driver, the steering block beside inv1 so that `decided_bar` stays short, and the synapse mirror below it. `mem`, `decided_bar` and `istarve_p` reach it across the driver on met4. The drawn neuron has its own configuration, `signoff/neuron_layout.toml`, with the same checks. Each passes with SIGNOFF PASS in the CI run above. The figures below are from the extracted cells. The comparator, spike driver and neuron rows and the comparator's and neuron's areas come from that run. The mirror and array rows were copied from their configurations' runs when the blocks were drawn (commits f429293 and de89aff), with the reset sink's ff_hot leakage and the areas of the reset sink, feedback array and spike driver taken again from the CI run of commit 276828f. Those cells have not changed since, except that the reset sink's switch went to l = 0.5 um at commit 5d146fd, after its tt and ss_cold leakage were read, and the spike driver's inner tracks were narrowed at commit 69003d5. Matched devices are separate instances, and every row of matched devices has dummies at its ends, tied so that LVS drops them.

- In each mirror the diode sits among its outputs in one row.
- Both capacitor arrays place every bit's units point-symmetric about the centre, inside a ring of dummy units whose plates are tied to `vss` (the maps are at the top of each script). `mem` is the top plate on met4, and each bottom plate leaves its unit on lower metal to its switch, left of the membrane array, or to its driver, under the feedback array.
- The comparator's input pair is drawn in half units, twelve on `vthr` against six on `mem`, in one row on one centroid (`o o u u o o m m m m m m o o u u o o`, where `o` are the switched offset units and `u` the `vthr` units that always conduct). Its NMOS mirror halves are interleaved, and the PMOS bias copies sit in one row with their reference among them.
- The spike driver keeps each bias diode among its unit copies, with each inverter's PMOS above its NMOS.
- The input steering has its nfets and pfets in one row under a channel of tracks. Its slow node `gate_mem` runs on a narrow track between quiet nets, because next to `decided_bar` and `gate_ground`, which swing against it, it took 0.3 us longer to steer (failure log).

| block | area | row | bench | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|---|---|---|
| synapse_mirror | 105.8 um2 | gain error, `mem` from 0.1 V to vdd − 0.3 V | synapse | 0.68 % | 0.75 % | 0.59 % | 5 % |
| leak_sink | 175.7 um2 | gain error, `mem` from 0.1 V to vdd − 0.3 V | leak | 1.86 % | 1.68 % | 2.32 % | 5 % |
| reset_sink | 366.2 um2 | off-leakage into `mem` at vdd − 0.3 V, `fire` low | reset | 4.2 pA | 3.6 pA | 7.7 pA | 10 pA |
| membrane_array | 1558.5 um2 | capacitance on `mem` at code 1000, charge over a 0.7 to 0.25 V step | membrane | 265.4 fF | 298.9 fF | 243.4 fF | 184 to 320 fF |
| feedback_array | 1214.8 um2 | lower driven plate at code 1010, 100 ns after a 5 ns `fire` edge, over vdd | feedback | 1.00 | 1.00 | 1.00 | 0.99 or more |
| spike_driver | 1505.4 um2 | `ton`, input at mid-supply to `fire` at mid-supply, into the drawn arrays and reset sink | driver | 0.45 us | 0.37 us | 0.57 us | 0.6 us |
| comparator | 1164.0 um2 | ramp error at 62.5 mV/us from the saturated first stage, spike driver as load | ramp | 4.0 mV | 3.8 mV | 4.1 mV | ±18 mV |
| neuron | 8365.8 um2 | threshold without mismatch, on the flat extraction (`signoff/neuron_layout.toml`) | neuron_threshold | +1.9 mV | −4.2 mV | +8.7 mV | ±40 mV |

The blocks add up to about 6090 um2, and the drawn neuron is 8366 um2. At `mem` = 0.7 V the block benches of the first drawn mirrors gave 30.02, 5.010 and 60.41 nA at tt for settings of 30, 5 and 15 nA (60 nA after the 1:4 ratio; commit f429293, extracted). The reset sink's current at 0.7 V was not read again after its switch changed, and the model bench gives 61.32 nA for it averaged over the reset swing (`make datasheet`, tt). In the flat extraction of the drawn neuron (Magic, nominal) the whole `cmp_out` net carries 4.89 fF of wiring, 3.67 fF of it inside the comparator, and the comparator's first-stage node `stage1` carries 6.5 fF (the design review's third-round runs, R23). `make layout` draws every block and the whole neuron into `build/gds`, and `make pngs` plots them into `doc/` (`doc/layout_comparator.png`, for example).

Four planted faults are checked in each CI run, each a patch in `tests/faults/` that `signoff` applies to a copy of the project. Two are circuit slips made in the schematic and the drawing alike, so LVS still matches. The PMOS of each feedback transmission gate gated by its bit instead of the complement is caught by the feedback array's row, and a lower unit of the reset mirror left out (drawn as a dummy) is caught by `model_reset_current`, a row on the reset current that the model bench takes from the reset sink. Two are layout slips. A membrane unit typed into the wrong bit of the placement map is caught by LVS of the membrane array, and the feedback code bus wired in reverse order in the array's drawing is caught by the neuron's kick row.

## Layout of the project

| path | content |
|---|---|
| `cells/` | one hand-written SPICE subcircuit for each block, and `neuron.spice`, which only joins them |
| `benches/` | the neuron's testbenches (plain ngspice decks), their shared fixture and `measure.py`, which turns the saved waveforms into figures |
| `benches/blocks/` | block testbenches and their configurations, run while designing |
| `benches/crossings/` | the configuration of the corner crossings (`make crossings`) |
| `model/` | `neuron_model.py`, the neuron's equations, and `model_bench.py`, the `model` bench that simulates each block and prints the model's figures against the whole neuron |
| `signoff/` | the sign-off configuration, the locked limits, one analog configuration for each drawn block and for the drawn neuron (`neuron_layout.toml`), and the pending list |
| `layout/` | `primitives.py`, the device primitives drawn with `klayout.db`, one script for each block, which writes `build/gds/BLOCK.gds`, and `neuron.py`, which places the eight block cells and wires them into `build/gds/neuron.gds` |
| `scripts/` | `layout_png.py`, which plots a layout into `doc/layout_NAME.png`; `sweep_tables.py`, which tabulates the rate and code sweeps; `datasheet.py`, which records the datasheet's runs into `doc/data/` and plots its curves |
| `doc/` | the datasheet (`datasheet.md`), the operating range (`operating_range.md`), the model (`model.md`), the design review table, the log of design failures, the corner crossings, the recorded sweep and model data (`doc/data/`, each file naming its generator) and the plots |
| `tests/` | tests of `measure.py`, the model and the datasheet script, their input cases, and the planted faults (`tests/faults/`) |

## Building and checking

The project needs ngspice, Magic, Netgen and KLayout, the sky130 kit under `$PDK_ROOT`, and `signoff`, the sign-off tool that judges every figure against the specification's limits. The layout scripts and tests run in a local Python environment with `klayout` and `pytest` from PyPI (`requirements.txt`). Two commands do all the set-up:

```
make neuron     # simulates the neuron at the test setting at tt and prints its figures
make check      # tests of the measurements, the layout of every block, then signoff run on every configuration in signoff/
```

`make bench BENCH=threshold CORNER=ss_cold` runs a single testbench at one corner. `make layout` writes every block's GDS and the whole neuron's into `build/gds`, `make pngs` plots them, `make crossings` runs the corner crossings of `doc/corners.md`, `make rate` (both modes of `steer`, up to 1 uA) and `make codes` run the operating-range sweeps of `doc/operating_range.md` (`JOBS=N` sets the parallel runs), `make rate_plot` redraws the rate plot from their data, and `make datasheet` records the datasheet's runs and plots its curves (it installs matplotlib from `requirements-doc.txt` into the same environment). These four are outside CI. The last line of each `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints after the run together with the design budgets that are still missed.

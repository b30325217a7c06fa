# Integrate-and-fire neuron on sky130

A sub-microwatt leaky integrate-and-fire neuron for always-on, event-driven sensor chips, built from sky130 transistors and MIM capacitors at 1.62 to 1.98 V and 0 to 70 C. A low-power two-stage comparator fires when the membrane crosses an explicit threshold pin `vthr`, and a programmable capacitive feedback array kicks the membrane up by about a quarter of the supply at that moment. The kick gives the loop its hysteresis, so the comparator decides once per crossing. No inverter sees the slow membrane ramp, and the threshold follows the pin rather than a trip point.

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

The datasheet (`doc/datasheet.md`) describes the neuron for its user, with the operating rules, the valid codes, the model's parameters and its curves. Every figure below comes from the CI run of `signoff run` on a clean clone of commit e9879c5, simulated in ngspice from the flat Magic extraction (capacitance only) of the drawn neuron; no bench on the neuron runs a schematic. Threshold figures span 20 fixed-seed mismatch samples at each corner. The specification's rows run with `steer` = 0.

| row | bench | tt | ss_cold | ff_hot | limit | status |
|---|---|---|---|---|---|---|
| threshold error | threshold | −7.6 to +14.4 mV | −13.8 to +9.0 mV | −2.1 to +21.0 mV | ±40 mV | met |
| threshold shift, 1.62 to 1.98 V | supply | 2.8 to 3.6 mV | 2.4 to 3.1 mV | 3.3 to 4.2 mV | ±10 mV | met |
| peak supply current of the neuron's supply, bias references included (the `spike` load on its own supply) | power | 1.17 uA | 1.12 uA | 1.33 uA | 2 uA | met |
| average power, 30 nA in, 60 nA reset | power | 0.360 uW | | | 0.75 uW | met |
| smallest interval fall, reset 40 to 120 nA | reset_sweep | 8.5 % | 8.3 % | 9.0 % | 1 % or more | met |
| first-spike latency after a 2 to 30 nA step | step | 13.3 us | 14.7 us | 12.3 us | 20 us | met |
| spikes at 2 nA | step | 0 | 0 | 0 | 0 | met |
| power-up settling, both membrane starts | powerup | 0.0094 % | 0.0026 % | 0.0016 % | 2 % | met |
| spikes in 100 us | neuron | 7 | | | 5 or more | met |
| feedback kick, share of vdd | neuron | 0.249 | 0.250 | 0.234 | 0.2 to 0.3 | met |
| model interval against the circuit | model | +0.70 % | | | ±10 % | met |
| energy per spike at 120 nA reset (stretch) | energy | 3.42 pJ | | | 2 pJ | missed, gates nothing |

The project's own rows run in the same configuration. The steering rows set `steer` = 1.

| row (project's own) | bench | tt | ss_cold | ff_hot | limit | status |
|---|---|---|---|---|---|---|
| false fires at power-up | powerup | 0 | 0 | 0 | 0 | met |
| reset current taken by the model | model | 61.3 nA | 62.4 nA | 60.7 nA | 54 to 66 nA | met |
| smallest rate rise a step, 10 to 150 nA, reset 60 nA | steer_rate | 3.3 % | 5.3 % | 2.6 % | 2 % or more | met |
| the same at reset 120 nA | steer_rate | 2.9 % | 3.6 % | 4.0 % | 2 % or more | met |
| completed `fire` cycles in 60 us at 300 nA and 1 uA, reset 60 nA | steer_latch | 6 | 5 | 8 | 3 or more | met |
| the same at reset 120 nA | steer_latch | 9 | 8 | 12 | 3 or more | met |
| peak supply current at the test setting, as above | power | 1.16 uA | 1.05 uA | 1.54 uA | 2 uA | met |
| model interval against the circuit at 10, 30 and 100 nA | model | +2.2, +3.0, −2.6 % | +1.0, +2.2, −0.5 % | +1.8, +2.6, −4.5 % | ±10 % | met |

The drawn neuron's own configuration (`signoff/neuron_layout.toml`) adds DRC in KLayout and Magic, LVS of the whole cell, and its threshold without mismatch: +2.9, −3.2 and +9.1 mV. The test setting is membrane code 0110 with feedback code 1010. On the flat extraction at tt the charge bench gives 107.5 fF of driven feedback capacitance and 424.9 fF on the whole `mem` net at code 0110, a ratio of 0.2530, the nearest to a quarter (0.2446 at 0111; `signoff sim signoff/neuron.toml charge --corner tt` at commit eda5736). Code 0111 was the test setting until the input steering added about 2 fF to `mem`. The model bench's interval is 0.70 % longer than the circuit's at tt. At ss_cold and ff_hot, which CI does not run for this row, `make datasheet` gives 0.60 and 1.06 % (model against the flat extraction). The CI run took 11 min 2 s of wall time on 8 cores.

Open items are listed in `signoff/pending`: the stretch row, and the design budgets that the drawn neuron still misses, none of them a row of the specification: the comparator's mismatch (sigma about 7 mV against 3.5 mV) and ramp delay (against 18 mV, centred by the designed offset), `ton` at ff_hot (0.85 us against 0.6 us), the peak supply current (1.12 to 1.33 uA against a 1.1 uA budget), the `istarve_p` excursion of the drawn spike driver, and the agreement of the two kick readings (0.009 of vdd against 0.005). The same list holds the parts of the architecture beyond the specification that are not built yet, each with its failing case: the rework of `ton` and the peak current, quieter shared lines for a column, a power-up hold for slow supply ramps, the code table under mismatch, the energy levers, the column's cross-talk rows and a faster decision. The design review table (`doc/design_review.rst`), the failure log (`doc/failures.md`), the corner crossings (`doc/corners.md`), the operating range (`doc/operating_range.md`) and the model (`doc/model.md`) give the details.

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
| spike | digital out | high while the neuron fires; it rises slowly, through inv3's 30 nA pull-up, so the gate that it drives conducts crossing current from its own supply during each rising edge |
| mem | analog | membrane monitor, left open in use |

The reset current must exceed the net input current, or the neuron latches with `fire` high. Feedback code 0000 gives no hysteresis and is not a valid setting. It also leaves the comparator's offset switch without the kick that carries `mem` clear of its two decision levels, and the comparator then oscillates. The codes and `steer` are static and are changed only while the neuron is idle. With `steer` high the neuron does not latch, and the reset current may be below the input. The supply must ramp up within a few microseconds, because the comparator's power-up hold is lifted by the ramp and leaks away afterwards.

## Layout

Every leaf block is drawn by its own short `klayout.db` script in `layout/`, from the device primitives in `layout/primitives.py`, and has its own configuration of kind analog (`signoff/BLOCK.toml`) with DRC in KLayout and Magic, LVS and one row on the block alone. `layout/neuron.py` places the eight block cells and draws the wires between them as straight segments: the spike driver stands on its end under the comparator's output, `mem` runs on met4 down the column of blocks that hang on it, away from `fire` and `spike`, and the supplies run on straps between the blocks' rails (`doc/layout_neuron.png`). The input path stands on end in a strip right of the spike driver, the steering block beside inv1 so that `decided_bar` stays short, and the synapse mirror below it. `mem`, `decided_bar` and `istarve_p` reach it across the driver on met4. The drawn neuron has its own configuration, `signoff/neuron_layout.toml`, with the same checks. Each passes with SIGNOFF PASS in the CI run above, and the block figures below come from the extracted cells in that run. The spike driver's row has taken the input steering as the load on inv1's output since commit eda5736. Matched devices are separate instances, and every row of matched devices has dummies at its ends, tied so that LVS drops them.

- In each mirror the diode sits among its outputs in one row.
- Both capacitor arrays place every bit's units point-symmetric about the centre, inside a ring of dummy units whose plates are tied to `vss` (the maps are at the top of each script). `mem` is the top plate on met4, and each bottom plate leaves its unit on lower metal to its switch, left of the membrane array, or to its driver, under the feedback array.
- The comparator's input pair is drawn in half units, twelve on `vthr` against six on `mem`, in one row on one centroid (`o o u u o o m m m m m m o o u u o o`, where `o` are the switched offset units and `u` the `vthr` units that always conduct). Its NMOS mirror halves are interleaved, and the PMOS bias copies sit in one row with their reference among them.
- The spike driver keeps each bias diode among its unit copies, with each inverter's PMOS above its NMOS.
- The input steering has its nfets and pfets in one row under a channel of tracks. Its slow node `gate_mem` runs on a narrow track between quiet nets, because next to `decided_bar` and `gate_ground`, which swing against it, it took 0.3 us longer to steer (failure log).

| block | area | row | bench | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|---|---|---|
| synapse_mirror | 105.8 um2 | gain error into `mem` through the input steering at `steer` = 0, `mem` from 0.1 V to vdd − 0.3 V | synapse | 0.67 % | 0.75 % | 0.58 % | 5 % |
| input_steering | 245.8 um2 | current into `mem` while steered away, share of the 30 nA before the decision | steering | 0.0037 % | 0.0031 % | 0.0047 % | 1 % |
| leak_sink | 175.7 um2 | gain error, `mem` from 0.1 V to vdd − 0.3 V | leak | 1.86 % | 1.68 % | 2.32 % | 5 % |
| reset_sink | 366.2 um2 | off-leakage into `mem` at vdd − 0.3 V, `fire` low | reset | 4.2 pA | 3.6 pA | 7.7 pA | 10 pA |
| membrane_array | 1558.5 um2 | capacitance on `mem` at code 1000, charge over a 0.7 to 0.25 V step | membrane | 265.4 fF | 298.9 fF | 243.4 fF | 184 to 320 fF |
| feedback_array | 1214.8 um2 | lower driven plate at code 1010, 100 ns after a 5 ns `fire` edge, over vdd | feedback | 1.00 | 1.00 | 1.00 | 0.99 or more |
| spike_driver | 1505.4 um2 | `ton`, input at mid-supply to `fire` at mid-supply, into the drawn arrays, reset sink and input steering | driver | 0.47 us | 0.38 us | 0.599 us | 0.6 us |
| comparator | 1164.0 um2 | ramp error at 62.5 mV/us from the saturated first stage, spike driver as load | ramp | 4.0 mV | 3.8 mV | 4.1 mV | ±18 mV |
| neuron | 8626.5 um2 | threshold without mismatch, on the flat extraction (`signoff/neuron_layout.toml`) | neuron_threshold | +2.9 mV | −3.2 mV | +9.1 mV | ±40 mV |

The blocks add up to about 6340 um2, and the drawn neuron is 8626 um2 (83.4 by 103.4 um); the strip right of the driver that holds the input path widened it by 2.5 um. The spike driver's row meets its 0.6 us with 0.6 ns to spare at ff_hot, and in the whole neuron `ton` is 0.85 us there (pending). `make layout` draws every block and the whole neuron into `build/gds`, and `make pngs` plots them into `doc/` (`doc/layout_comparator.png`, for example).

Five planted faults are checked in each CI run, each a patch in `tests/faults/` that `signoff` applies to a copy of the project. Three are circuit slips made in the schematic and the drawing alike, so LVS still matches. The PMOS of each feedback transmission gate gated by its bit instead of the complement is caught by the feedback array's row. A lower unit of the reset mirror left out (drawn as a dummy) is caught by `model_reset_current`, a row on the reset current that the model bench takes from the reset sink (48.1 to 50.3 nA in the CI run's fault run). The series pfet of the steering nor gate gated by `steer` instead of its complement is caught by `steer_no_latch` (no completed `fire` cycle at 300 nA and 1 uA at tt, four of six points outside), while it leaves every row at `steer` = 0 alone. Two are layout slips. A membrane unit typed into the wrong bit of the placement map is caught by LVS of the membrane array, and the feedback code bus wired in reverse order in the array's drawing is caught by the neuron's kick row (0.118 to 0.128).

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
| `tests/` | tests of `measure.py`, the model, the model bench's measurements and the datasheet and sweep-table scripts, their input cases, and the planted faults (`tests/faults/`) |

## Building and checking

The project needs ngspice, Magic, Netgen and KLayout, the sky130 kit under `$PDK_ROOT`, and `signoff`, the sign-off tool that judges every figure against the specification's limits. The layout scripts and tests run in a local Python environment with `klayout` and `pytest` from PyPI (`requirements.txt`). Two commands do all the set-up:

```
make neuron     # simulates the neuron at the test setting at tt and prints its figures
make check      # tests of the measurements, the layout of every block, then signoff run on every configuration in signoff/
```

`make bench BENCH=threshold CORNER=ss_cold` runs a single testbench at one corner. `make layout` writes every block's GDS and the whole neuron's into `build/gds`, `make pngs` plots them, `make crossings` runs the corner crossings of `doc/corners.md`, `make rate` (both modes of `steer`, up to 1 uA) and `make codes` run the operating-range sweeps of `doc/operating_range.md` (`JOBS=N` sets the parallel runs), `make rate_plot` redraws the rate plot from their data, and `make datasheet` records the datasheet's runs and plots its curves (it installs matplotlib from `requirements-doc.txt` into the same environment). These four are outside CI. The last line of each `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints after the run together with the design budgets that are still missed.

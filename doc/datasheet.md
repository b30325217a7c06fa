# Integrate-and-fire neuron, sky130

The neuron is a leaky integrate-and-fire cell for always-on, event-driven sensor chips. It integrates a synaptic current on a membrane capacitor, fires when the membrane crosses the voltage on its `vthr` pin, and resets itself. It draws about 0.36 uW at 30 nA of input, and at the test setting it fires within 21 mV of `vthr` across corner and 20 mismatch samples, moving by at most 4.2 mV between 1.62 and 1.98 V. The whole cell is 83.4 × 103.4 um (8626.5 um²) of sky130 transistors and MIM capacitors, for 1.62 to 1.98 V and 0 to 70 C.

## How it works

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

A PMOS mirror copies the synaptic current onto the membrane node `mem`, and an NMOS mirror sinks the leak. A two-stage comparator watches `mem` against `vthr`. When `mem` passes `vthr`, the comparator's output `cmp_out` rises, two current-starved inverters raise `fire`, and `fire` drives the selected units of the feedback array, so the membrane jumps up by about a quarter of the supply. The same `fire` turns on the reset sink, which pulls `mem` down until it crosses `vthr` again. Then `fire` falls, the kick reverses, and the membrane restarts about one kick below the threshold. A third starved inverter buffers `fire` onto the `spike` output.

The kick gives the loop its hysteresis, so the comparator decides exactly once per crossing, and no inverter sees the slow membrane ramp. The decision is made against `vthr`, so the threshold follows the pin and not an inverter's trip point.

![Membrane, fire and spike](datasheet_waveform.png)

*Membrane, `fire` and `spike` at the test setting, from `make datasheet` at commit 45789be on the circuit of commit c41845e (neuron bench, tt, flat extraction of the drawn neuron).*

The interspike interval follows from charge balance over one cycle. With `In = Isyn − Ileak` charging the membrane and `Ir = Irst − In` discharging it while `fire` is high, and with `ton` and `toff` the delays from each crossing of `vthr` to the reset switch turning on and off,

```
ISI = Cfb·vdd/Ir + Cfb·vdd/In + ton·(1 + In/Ir) + toff·(1 + Ir/In)
```

where `Cfb` is the driven feedback capacitance. The total membrane capacitance cancels, so the membrane code changes only the size of the kick (`vdd · Cfb / Ctot`) and the first-spike latency. The model in `model/neuron_model.py` evaluates these equations from block simulations (see the model section below).

## Ports

| port | direction | use |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vthr | analog in | threshold, 0.7 V nominal |
| isyn | current | synaptic input, drawn out of the PMOS diode, copied 1:1 onto `mem` |
| ileak | current | leak, fed into the NMOS diode, copied 1:1 |
| ireset | current | reset, fed into the NMOS diode, copied 1:4 up (15 nA at the pin for a 60 nA sink) |
| icmp | current | comparator bias, 10 nA drawn out of a PMOS diode |
| istarve_p, istarve_n | current | inverter bias, 10 nA each |
| cm[3:0] | digital in | membrane code, 60 fF fixed plus 20 fF per unit |
| cf[3:0] | digital in | feedback code, 10 fF per unit |
| steer | digital in | static; 1 steers the synaptic current to `vss` from the decision until `fire` falls |
| spike | digital out | high while the neuron fires; drives a `sky130_fd_sc_hd__inv_1`. `spike` rises slowly, through inv3's 30 nA pull-up, so the gate that it drives conducts crossing current from its own supply during each rising edge |
| mem | analog | membrane monitor, left open in use |

Every port is labelled on metal in the top cell of `build/gds/neuron.gds`, and so are the internal nets `cmp_out` and `fire`.

## Operating conditions

| item | range | test setting |
|---|---|---|
| supply | 1.62 to 1.98 V | 1.8 V |
| temperature | 0 to 70 C | 27 C |
| `vthr` | 0.7 V at the test codes and any reset up to 120 nA; 0.5 and 0.9 V with the codes of the code table | 0.7 V |
| synaptic input `Isyn` | above the leak, and at most half the reset plus the leak for a rising rate; with `steer` = 1, up to 200 nA for a rising rate | 30 nA |
| leak | 5 nA | 5 nA |
| reset | 40 to 120 nA at the sink (10 to 30 nA at the pin) | 60 nA |
| `icmp`, `istarve_p`, `istarve_n` | 10 nA each | 10 nA |
| membrane, feedback code | see the code table | 0110, 1010 |
| `steer` | 0 or 1, static | 0 |

### Reset against input

The reset phase lasts `Cfb · vdd / (Irst − In)`, so the interval is shortest at `In = Irst / 2` and grows beyond it, and at `In ≥ Irst` the neuron latches with `fire` high. The rate therefore rises with the input only while `Irst ≥ 2 · In`, which is the operating rule. At 60 nA of reset the shortest interval (14.0 us at tt) comes at 30 to 40 nA of input and `fire` latches from 70 nA. At 120 nA it is 8.3 us at 60 nA of input, and the latch comes at 130 nA (`make rate` at commit c41845e, flat extraction, `doc/operating_range.md`). The input steering below lifts this rule.

![Rate against input](datasheet_rate_vs_input.png)

*Spike rate against input with `steer` = 0 (left) and `steer` = 1 (right), at reset 60 nA (circles) and 120 nA (squares), from `make rate` at commit c41845e (rate bench, three corners, flat extraction of the drawn neuron), drawn by `make datasheet` at commit 45789be. The lines are the model's in each mode, with each corner's block figures from that `make datasheet` run on the circuit of commit c41845e at membrane code 0110. The dotted lines mark the smallest latching input at tt with `steer` = 0.*

The threshold error grows with the slope of the membrane ramp, because the comparator decides about 0.6 us after the crossing (the model's ramp delay, fitted at the test slope) and later still on steeper ramps. At 120 nA of reset it stays within ±40 mV of `vthr` from 10 to 50 nA of input at tt, 10 to 60 nA at ss_cold and 10 to 40 nA at ff_hot, and reaches +139 mV at 120 nA and tt (+181 mV at ff_hot; `make rate` at commit c41845e, `steer` = 0). Where an accurate threshold matters, keep the input within those ranges.

![Threshold error against input](datasheet_threshold_vs_input.png)

*Threshold error (`mem` less `vthr` when `cmp_out` crosses mid-supply) against input at reset 120 nA with `steer` = 0, from `make rate` at commit c41845e (rate bench, three corners, flat extraction), drawn by `make datasheet` at commit 45789be with the model's prediction as lines. The threshold errors in both modes are in `doc/operating_range.md`.*

### Input steering

With `steer` = 1 the input steering block after the synapse mirror sends the synaptic current to `vss` from shortly after the comparator's decision, once inv1 has switched, until inv1's output rises again and `fire` falls. The reset phase then sees only the reset current and the leak, so it no longer lengthens as the input grows, and the neuron cannot latch. The input that arrives between the crossing and the switch still carries the membrane past the threshold, and the reset must remove that overshoot too, so at large inputs the overshoot sets the interval and the rate stops rising. With `steer` = 0 the mirror feeds `mem` all the time, and the neuron behaves as described above.

Like the codes, `steer` is static and is changed only while the neuron is idle. With `steer` = 1 the neuron fires at every input from 10 nA to 1 uA at every corner and at both reset currents, and it never latches. The rate rises with the input up to 200 nA at tt and ss_cold at both resets, and at ff_hot at 60 nA of reset, where the interval is shortest (6.5, 6.2 and 6.9 us at 60 nA of reset, 4.6 and 4.8 us at 120 nA). Beyond that the rate falls again, to intervals of 10.1 and 11.3 us at 1 uA and 60 nA of reset at tt and ss_cold, while at ff_hot the interval stays between 6.9 and 7.3 us at 60 nA of reset and keeps shrinking to 4.6 us at 1 uA at 120 nA. At 120 nA of reset the points at 300 nA are irregular at tt and ss_cold (their intervals differ by more than 5 %). At 10 nA the steering mode's interval is 0.4 to 3.6 % longer than with `steer` = 0, and from 20 nA of input at 60 nA of reset (40 nA at 120 nA of reset) it is the faster mode at every corner.

The steering rows of `signoff/neuron.toml` hold the mode at every corner: the rate rises by 2 % or more at each step of 10, 20, 30, 50, 80, 120 and 150 nA at both resets (`steer_rate` bench), `fire` falls in every cycle at 300 nA and at 1 uA (`steer_latch` bench), the peak supply current at the test setting stays within 2 uA (`power` bench with `steer` = 1), and the model's interval is within 10 % of the circuit's at 10, 30 and 100 nA (`model` bench). Their figures are in the Results section.

The steady intervals below are from `make rate` at commit c41845e (rate bench, flat extraction of the drawn neuron, membrane code 0110, feedback code 1010, 5 nA leak, `vthr` 0.7 V, `doc/data/rate.csv`). The rate is the inverse of the interval (an interval of 6.5 us is a rate of 154 kHz).

| input (nA) | reset 60 nA, `steer` = 0: tt, ss_cold, ff_hot (us) | reset 60 nA, `steer` = 1: tt, ss_cold, ff_hot (us) | reset 120 nA, `steer` = 0: tt, ss_cold, ff_hot (us) | reset 120 nA, `steer` = 1: tt, ss_cold, ff_hot (us) |
|---|---|---|---|---|
| 10 | 42.1, 45.6, 38.3 | 42.3, 46.5, 38.4 | 42.8, 46.6, 41.4 | 43.4, 47.6, 42.9 |
| 20 | 17.8, 18.9, 16.3 | 16.9, 18.4, 15.5 | 16.3, 17.5, 15.2 | 16.4, 17.9, 15.9 |
| 30 | 14.0, 14.7, 13.1 | 11.9, 13.0, 11.0 | 11.2, 11.9, 10.5 | 11.0, 12.1, 10.6 |
| 40 | 14.3, 14.7, 13.6 | 9.9, 10.7, 9.2 | 9.3, 9.7, 8.8 | 8.8, 9.6, 8.4 |
| 50 | 18.4, 18.3, 18.2 | 8.9, 9.5, 8.4 | 8.5, 8.8, 8.1 | 7.6, 8.3, 7.3 |
| 60 | 39.5, 35.3, 42.5 | 8.3, 8.8, 7.9 | 8.3, 8.5, 8.1 | 6.9, 7.5, 6.6 |
| 80 | latched | 7.8, 8.1, 7.6 | 9.4, 9.3, 9.5 | 6.1, 6.5, 5.9 |
| 100 | latched | 7.6, 7.8, 7.4 | 13.5, 12.8, 13.9 | 5.8, 6.0, 5.6 |
| 120 | latched | 7.5, 7.7, 7.3 | 39.1, 30.9, 46.4 | 5.6, 5.8, 5.5 |
| 150 | latched | 6.9, 7.2, 7.1 | latched | 5.4, 5.6, 5.3 |
| 200 | latched | 6.5, 6.2, 6.9 | latched | 4.6, 4.8, 4.8 |
| 300 | latched | 7.7, 7.6, 7.3 | latched | 4.8 (irregular), 4.0 (irregular), 4.8 |
| 500 | latched | 9.7, 9.3, 7.3 | latched | 5.9, 5.7, 4.7 |
| 1000 | latched | 10.1, 11.3, 7.2 | latched | 6.1, 6.9, 4.6 |

The plot of the rate against input (`doc/datasheet_rate_vs_input.png`) shows both modes with the model's curves. In steering mode the model's interval is within −4.5 to +8.2 % of the sweep up to 150 nA. Above that the model's interval is too long and its rate too low, by 8.4 to 23.9 % at 200 nA and 32 to 142 % at 1 uA (`doc/data/model_vs_rate.csv`). The model lets the overshoot `In · ts` grow without bound, while in the circuit the membrane stops near the synaptic mirror's compliance below vdd.

`doc/operating_range.md` gives every input of the sweep and the threshold error in both modes.

### Codes

Feedback code 0000 gives no hysteresis and is not a valid setting. A pair is valid when the neuron fires regularly, the membrane minimum stays above 0.1 V and `vthr` plus the kick stays below vdd − 0.3 V, so that the sinks and the synaptic mirror stay saturated over the swing. The table gives the pairs that the code sweep found valid at every corner and at both 60 and 120 nA of reset (`make codes`, flat extraction). That sweep is older than the rest of this datasheet. It was run on the layout of commit 69003d5, before the input steering was drawn, with membrane code 0111 as the test setting, and it has not been rerun on the present layout. In it the present test codes (0110, 1010) are valid at 0.7 V at every corner and reset, but not at 0.5 V, and at 0.9 V they miss the `vthr` plus kick limit by about 1 mV at ss_cold and 60 nA of reset.

| `vthr` | membrane codes at feedback 1010 | feedback codes at membrane 0111 |
|---|---|---|
| 0.5 V | 1000 to 1111 | 0010 to 1001 |
| 0.7 V | 0010 to 1111 | 0001 to 1100 |
| 0.9 V | 0111 to 1111 | 0001 to 1010 |

Over every corner, reset and threshold of the sweep, the kick runs from 0.175 to 0.37 of vdd over the membrane codes at feedback 1010, and from 0.024 to 0.37 over the feedback codes at membrane 0111. The interval hardly depends on the membrane code and grows with the feedback code, from 3.5 us at 0001 to 20.2 us at 1111 (tt, 60 nA reset, `vthr` 0.7 V). Codes are static and are changed only while the neuron is idle.

### Power-up

The supply must ramp up within a few microseconds. The comparator holds `cmp_out` low until its first stage has bias, and the hold is lifted by the ramp. From a membrane at either rail the neuron settles into regular firing by the second spike. While the supply ramps, `fire` follows its own capacitive divider before the spike driver has gain; its peak before the membrane first reaches `vthr` is 0.115, 0.145 and 0.080 V at tt, ss_cold and ff_hot (powerup bench's waveform in the CI run, start at 0 V), under the 10 % of vdd at which the false-fire row counts.

## Results

Every row below is from the CI run of `signoff run` at commit e9879c5, with `signoff/neuron.toml` and, for the last row, `signoff/neuron_layout.toml`, simulated from the flat Magic extraction (capacitance only) of the drawn neuron. The run's notes name no schematic: every bench on `neuron` runs its extraction. Threshold figures span 20 fixed-seed mismatch samples at each corner. The specification's rows run with `steer` = 0, and the steering rows with `steer` = 1.

| row | bench | tt | ss_cold | ff_hot | limit | status |
|---|---|---|---|---|---|---|
| threshold error, 20 mismatch samples | threshold | −7.6 to +14.4 mV | −13.8 to +9.0 mV | −2.1 to +21.0 mV | ±40 mV | met |
| threshold shift, 1.62 to 1.98 V, 20 samples | supply | 2.8 to 3.6 mV | 2.4 to 3.1 mV | 3.3 to 4.2 mV | ±10 mV | met |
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
| false fires at power-up (project's own) | powerup | 0 | 0 | 0 | 0 | met |
| reset current taken by the model (project's own) | model | 61.3 nA | 62.4 nA | 60.7 nA | 54 to 66 nA | met |
| steering: smallest rate rise a step, 10 to 150 nA, reset 60 / 120 nA | steer_rate | 3.3 / 2.9 % | 5.3 / 3.6 % | 2.6 / 4.0 % | 2 % or more | met |
| steering: completed `fire` cycles in 60 us at 300 nA and 1 uA, reset 60 / 120 nA | steer_latch | 6 / 9 | 5 / 8 | 8 / 12 | 3 or more | met |
| steering: peak supply current at the test setting, as above | power | 1.16 uA | 1.05 uA | 1.54 uA | 2 uA | met |
| steering: model interval against the circuit at 10, 30, 100 nA | model | +2.2, +3.0, −2.6 % | +1.0, +2.2, −0.5 % | +1.8, +2.6, −4.5 % | ±10 % | met |
| threshold without mismatch (`signoff/neuron_layout.toml`) | neuron_threshold | +2.9 mV | −3.2 mV | +9.1 mV | ±40 mV | met |

The CI run took 11 min 2 s of wall time on 8 cores, for the tests, the layout of the eight blocks and the neuron, and `signoff run` on the ten configurations with their DRC, LVS, rows and five planted faults. In the same runs the membrane minimum at 120 nA of reset is 0.204, 0.236 and 0.192 V, `ton` is 0.59, 0.36 and 0.85 us and `toff` at most 0.18, 0.19 and 0.15 us (reset_sweep, tt, ss_cold, ff_hot), and the energy without the bias references is 2.09 pJ per spike. The design budgets that the drawn neuron still misses (the comparator's mismatch and ramp delay, `ton` at ff_hot, the 1.1 uA peak current budget, the `istarve_p` excursion and the agreement of the two kick readings) are listed in `signoff/pending` with their figures; none is a row of the specification.

## Threshold against supply and interval against reset

![Threshold error against supply](datasheet_threshold_vs_supply.png)

*Threshold error without mismatch against supply, with each corner's process and temperature, from `make datasheet` at commit 45789be on the circuit of commit c41845e (threshold bench, flat extraction, `doc/data/threshold_vs_supply.csv`).*

![Interval against reset](datasheet_interval_vs_reset.png)

*Interspike interval against reset at 30 nA of input, from `make datasheet` at commit 45789be on the circuit of commit c41845e (reset_sweep bench, three corners, flat extraction, `doc/data/interval_vs_reset.csv`). At tt it falls from 20.4 us at 40 nA of reset to 11.3 us at 120 nA.*

## Model

The model (`model/neuron_model.py`, described in `doc/model.md`) takes these figures from the `model` bench, which simulates each block at the corner: the charge on `mem`, the three mirrors over the membrane swing, the comparator on slow and on the corner's own ramps, the spike driver into its real load, the input steering at `steer` = 1, and the comparator's `.noise`. They are from `make datasheet` at commit 45789be on the circuit of commit c41845e (`signoff sim signoff/neuron.toml model` at the three corners, leaf blocks from their own extraction, the circuit's intervals from the flat extraction of the drawn neuron; `doc/data/model.csv`).

| parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| Ctot at membrane 0110, Cfb at feedback 1010 | 424.9, 107.5 fF | 487.4, 128.8 fF | 384.5, 88.9 fF |
| Isyn, Ileak, Ireset over the swing | 30.02, 5.00, 61.33 nA | 29.94, 5.00, 62.36 nA | 30.10, 5.00, 60.65 nA |
| rising decision: offset, ramp delay | −34.8 mV, 0.618 us | −34.4 mV, 0.592 us | −35.3 mV, 0.631 us |
| falling decision: offset, ramp delay | +21.2 mV, 0.302 us | +19.7 mV, 0.322 us | +25.2 mV, 0.292 us |
| spike driver ton, toff | 0.443, 0.082 us | 0.376, 0.082 us | 0.576, 0.086 us |
| input steering: steer delay, restore delay | 0.193, 0.249 us | 0.147, 0.492 us | 0.249, 0.122 us |
| comparator input noise, 50 kHz to 1 MHz | 498 uV rms | 464 uV rms | 554 uV rms |
| interval, model against circuit | 14.18 against 14.08 us (+0.70 %) | 14.80 against 14.71 us (+0.60 %) | 13.35 against 13.21 us (+1.06 %) |
| first-spike latency from rest | 12.4 us | 14.0 us | 11.4 us |
| membrane minimum, model and circuit | 0.233, 0.235 V | 0.261, 0.265 V | 0.232, 0.222 V |
| interval jitter from the comparator's noise (estimate from `.noise`) | 10.3 ns rms | 10.9 ns rms | 10.4 ns rms |
| `steer` = 1, interval at 30 nA, model against circuit | 12.31 against 11.95 us (+2.96 %) | 13.24 against 12.95 us (+2.21 %) | 11.37 against 11.08 us (+2.59 %) |
| `steer` = 1, interval error at 10, 30, 100 nA | +2.16, +2.96, −2.56 % | +1.05, +2.21, −0.52 % | +1.80, +2.59, −4.52 % |

The jitter is an estimate: ngspice's devices are silent in transient, so it is the input noise from `.noise` divided by the ramp slope at both crossings. It leaves out the current noise of the synapse, leak and reset mirrors, which also integrates on `mem`, so the neuron's interval jitter is larger. Against the rate sweep (`make rate` at commit c41845e, membrane code 0110), the model's interval with `steer` = 0 is within +0.2 to +3.4 % at 60 nA of reset and −4.0 to +7.3 % at 120 nA, at every input that fires and at every corner (`doc/data/model_vs_rate.csv`). With `steer` = 1 it is within −4.5 to +5.5 % at 60 nA of reset and −1.9 to +8.2 % at 120 nA from 10 to 150 nA, and reads long above that, as described under Input steering. Its threshold error is within 3.0 mV of the sweep up to 30 nA of input, and above that it reads low, by 26 mV at 100 nA and tt (`doc/data/model_vs_threshold.csv`, `doc/model.md`).

## Layout

![Layout](layout_neuron.png)

*`build/gds/neuron.gds`, drawn by `layout/neuron.py` from the eight block cells (`make layout`, `make pngs` at commit fcb3b09; layout scripts last changed at commit 87ad648), 83.4 × 103.4 um.*

| block | area |
|---|---|
| synapse_mirror | 105.8 um² |
| input_steering | 245.8 um² |
| leak_sink | 175.7 um² |
| reset_sink | 366.2 um² |
| comparator | 1164.0 um² |
| feedback_array | 1214.8 um² |
| spike_driver | 1505.4 um² |
| membrane_array | 1558.5 um² |
| neuron, with the wiring between the blocks | 8626.5 um² (83.4 × 103.4 um) |

Each area is as `signoff run` prints it for the block's cell, in the CI run at commit e9879c5. The blocks add up to about 6340 um²; the rest is the wiring between them and the space that the column of blocks on `mem` leaves beside the comparator and the spike driver.

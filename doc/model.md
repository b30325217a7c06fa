# Neuron model

`model/neuron_model.py` computes the interspike interval, the first-spike latency, the membrane minimum, the threshold error and the interval jitter from a handful of block figures. It follows the charge balance of one firing cycle. `In = Isyn − Ileak` charges the membrane, `Ir = Ireset − In` discharges it while `fire` is high, and both keep flowing through the two decision delays.

| quantity | equation |
|---|---|
| kick | dV = vdd · Cfb / Ctot |
| reset time | t1 = Cfb · vdd / Ir |
| integrate time | t2 = Cfb · vdd / In |
| interval | ISI = t1 + t2 + ton · (1 + In/Ir) + toff · (1 + Ir/In) |
| latency from rest | vthr · Ctot / In + ton |
| membrane minimum | vthr − dV − Ir · toff / Ctot |
| threshold error | offset + ramp delay · S, with S = In / Ctot |
| ramp delay at another slope | delay · sqrt(S0 / S) |
| jitter | sqrt((vn / Sr)² + (vn / Sf)²), with Sr = In / Ctot and Sf = Ir / Ctot |

`ton` is the comparator's part (mem rising through `vthr` to `cmp_out` at mid-supply) plus the spike driver's part (`cmp_out` at mid-supply to the reset sink at half its current), and `toff` likewise on the falling side. The comparator's part follows from its decision level and its ramp delay at the slope in question, so `rate_against_input` and `threshold_error_against_input` can be called for other inputs and reset currents without new runs. We take the ramp delay to scale as 1/sqrt(S), as the first stage leaves saturation in sqrt(2 · C1 · dV1 / (gm1 · S)).

## Block runs

The `model` bench (`model/model_bench.py`) writes and runs its own decks at the corner of the run, each on the extraction of the blocks it uses. A failed run, a missing figure or a figure that is not a number stops it with an error.

| run | what it gives |
|---|---|
| charge | Ctot of the whole `mem` net at membrane code 0111, from the charge of a 0.7 to 0.25 V step, and Cfb of the feedback array at code 1010, from the charge of a falling `fire` |
| mirrors | the synapse, leak and reset currents against `mem` from 0.05 V to vdd − 0.2 V |
| comparator ramps | mem less vthr when `out` crosses mid-supply on ramps at Sr and Sf (the corner's own slopes) and at 12.5 mV/us (the static levels), spike driver as load, and the 10 to 90 % times of `out` |
| driver | ton and toff of the spike driver into its `fire` load (reset sink, feedback array at 1010 on the membrane array at 0111), fed by linear edges with the comparator's own rise and fall times |
| noise | comparator input noise at the level where `out` sits at mid-supply, from `.noise`, 50 kHz to 1 MHz |
| neuron | the whole neuron at the test setting for 100 us from rest, steady interval from the second spike on |

The model takes each current as the membrane sees it. The input and the leak are averaged over the swing below `vthr` (one kick), the reset over the swing above it, and each average is harmonic, so that `C · ΔV / I` gives the time that the swept current would take.

The noise band starts near the firing rate, because slower noise moves both crossings of an interval alike and cancels in the interval. It ends near 1/(2 · 0.5 us), beyond which the comparator's ramp delay averages the noise out. The operating point is the one where the comparator settles with `out` at mid-supply, with the offset units switched in as on the rising decision. The jitter is therefore an estimate and is printed as one.

## Results

From `signoff sim signoff/neuron.toml model` at each corner, with every leaf block extracted and the top level still the schematic `cells/neuron.spice`. The bench takes about 40 s per corner on one thread.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| interval, model | 14.15 us | 14.74 us | 13.37 us |
| interval, circuit | 13.91 us | 14.54 us | 13.11 us |
| interval_error_pct (limit ±10 % at tt) | +1.73 | +1.43 | +2.00 |
| Ctot, Cfb | 423.0, 107.5 fF | 489.3, 128.8 fF | 376.5, 88.9 fF |
| kick share | 0.254 | 0.263 | 0.236 |
| In, Ir | 25.07, 36.38 nA | 25.02, 37.46 nA | 25.11, 35.65 nA |
| ton, toff (model) | 0.468, 0.132 us | 0.290, 0.139 us | 0.683, 0.105 us |
| ton, toff (circuit, to `fire` at mid-supply) | 0.508, 0.100 us | 0.297, 0.108 us | 0.786, 0.071 us |
| rising offset, ramp delay | −27.2 mV, 0.497 us | −26.9 mV, 0.451 us | −27.8 mV, 0.529 us |
| falling offset, ramp delay | +17.3 mV, 0.258 us | +15.6 mV, 0.268 us | +21.5 mV, 0.253 us |
| threshold error | +2.3 mV | −3.9 mV | +7.5 mV |
| latency from rest | 12.3 us | 14.0 us | 11.2 us |
| membrane minimum, model and circuit | 0.231, 0.235 V | 0.263, 0.269 V | 0.222, 0.216 V |
| input noise, 50 kHz to 1 MHz | 499 uV | 465 uV | 557 uV |
| jitter (estimate) | 10.2 ns | 10.9 ns | 10.2 ns |

The model's interval is 1.4 to 2.0 % long at every corner. Its ton is shorter than the circuit's at ff_hot by 0.1 us, because it ends at the reset sink's half current while the circuit's is read at `fire` at mid-supply.

## Planted fault

`tests/faults/feedback_bits_reversed.patch` wires the feedback code bus in reverse order in `layout/feedback_array.py`. At code 1010 the array then drives 50 fF. The fault run of `signoff/neuron.toml` reads a kick share of 0.120 to 0.128 over the three corners (neuron bench, against 0.2 to 0.3), and the model bench on a patched copy gives Cfb = 53.6 fF and a kick share of 0.127 at tt, while the model still follows the circuit (+3.3 %).

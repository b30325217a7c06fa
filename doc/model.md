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
| threshold error | offset + ramp delay · S, with S = In / Ctot, the same delay at every slope |
| jitter | sqrt((vn / Sr)² + (vn / Sf)²), with Sr = In / Ctot and Sf = Ir / Ctot |

`ton` is the comparator's part (mem rising through `vthr` to `cmp_out` at mid-supply) plus the spike driver's part (`cmp_out` at mid-supply to the reset sink at half its current), and `toff` likewise on the falling side. The comparator's part follows from its decision level and its ramp delay at the slope in question, so `rate_against_input` and `threshold_error_against_input` can be called for other inputs and reset currents without new runs. The ramp delay is taken as the same at every slope, which the rate sweep bears out up to about 30 nA of input and not beyond (below). Each side's offset and delay are fitted from two ramps of the comparator, one at 12.5 mV/us and one at the corner's own slope.

## Block runs

The `model` bench (`model/model_bench.py`) writes and runs its own decks at the corner of the run, each on the extraction of the blocks it uses. A failed run, a missing figure or a figure that is not a number stops it with an error.

| run | what it gives |
|---|---|
| charge | Ctot of the whole `mem` net at membrane code 0110, from the charge of a 0.7 to 0.25 V step, and Cfb of the feedback array at code 1010, from the charge of a falling `fire` |
| mirrors | the synapse, leak and reset currents against `mem` from 0.05 V to vdd − 0.2 V, the synapse mirror through the input steering at `steer` = 0, at 10, 30 and 100 nA |
| comparator ramps | mem less vthr when `out` crosses mid-supply on rising and falling ramps at 12.5 mV/us and at the corner's own slopes Sr and Sf, spike driver as load, which fit each side's offset and delay, and the 10 to 90 % times of `out` |
| driver | ton and toff of the spike driver into its `fire` load (reset sink, feedback array at 1010 on the membrane array at 0110), fed by linear edges with the comparator's own rise and fall times |
| steering | the same deck at `steer` = 1, from the input stand-in at mid-supply to the input into a held `mem` falling to half and back |
| noise | comparator input noise at the level where `out` sits at mid-supply, from `.noise`, 50 kHz to 1 MHz |
| neuron | the whole neuron, from the flat extraction of the drawn neuron, at the test setting for 100 us from rest, steady interval from the second spike on |
| steer_neuron | the whole neuron at `steer` = 1 and 10, 30 and 100 nA of input, from `mem` at 0.65 V, the last of three intervals |

In every run with a spike driver, inv1's output (`out1`) carries the input steering with its own synapse mirror, as in the neuron, so ton is taken with its real load.

The model takes each current as the membrane sees it. The input and the leak are averaged over the swing below `vthr` (one kick), the reset over the swing above it, and each average is harmonic, so that `C · ΔV / I` gives the time that the swept current would take.

The noise band starts near the firing rate, because slower noise moves both crossings of an interval alike and cancels in the interval. It ends near 1/(2 · 0.5 us), beyond which the comparator's ramp delay averages the noise out. The operating point is the one where the comparator settles with `out` at mid-supply, with the offset units switched in as on the rising decision. The jitter is therefore an estimate and is printed as one. It counts the comparator's noise alone; the current noise of the synapse, leak and reset mirrors also integrates on `mem`, so the neuron's interval jitter is larger.

## Results

From `signoff sim signoff/neuron.toml model --corner tt,ss_cold,ff_hot`, run by `make datasheet` at commit 45789be on the circuit of commit c41845e (`scripts/datasheet.py collect`, which writes `doc/data/model.csv`). The block runs use each leaf block's own extraction, and the neuron runs the flat extraction of the drawn neuron. The steering-mode figures from the same run are under Steering mode below.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| interval, model | 14.18 us | 14.80 us | 13.35 us |
| interval, circuit | 14.08 us | 14.71 us | 13.21 us |
| interval_error_pct (limit ±10 % at tt) | +0.70 | +0.60 | +1.06 |
| Ctot at 0110, Cfb at 1010 | 424.9, 107.5 fF | 487.4, 128.8 fF | 384.5, 88.9 fF |
| kick share | 0.253 | 0.264 | 0.231 |
| In, Ir | 25.02, 36.37 nA | 24.94, 37.46 nA | 25.09, 35.64 nA |
| reset time t1, integrate time t2 | 5.32, 7.73 us | 5.57, 8.37 us | 4.94, 7.02 us |
| ton, toff (model) | 0.469, 0.137 us | 0.295, 0.148 us | 0.666, 0.106 us |
| ton, toff (circuit, to `fire` at mid-supply) | 0.583, 0.116 us | 0.360, 0.128 us | 0.846, 0.079 us |
| rising offset, ramp delay | −34.8 mV, 0.618 us | −34.4 mV, 0.592 us | −35.3 mV, 0.631 us |
| falling offset, ramp delay | +21.2 mV, 0.302 us | +19.7 mV, 0.322 us | +25.2 mV, 0.292 us |
| driver ton, toff | 0.443, 0.082 us | 0.376, 0.082 us | 0.576, 0.086 us |
| threshold error at the test setting | +1.6 mV | −4.1 mV | +5.9 mV |
| latency from rest | 12.4 us | 14.0 us | 11.4 us |
| membrane minimum, model and circuit | 0.233, 0.235 V | 0.261, 0.265 V | 0.232, 0.222 V |
| input noise, 50 kHz to 1 MHz | 498 uV | 464 uV | 554 uV |
| interval jitter from the comparator's noise (estimate from `.noise`) | 10.3 ns | 10.9 ns | 10.4 ns |

The model's interval is 0.6 to 1.1 % long at every corner. Its ton is shorter than the circuit's, by 0.06 to 0.18 us, because it ends at the reset sink's half current while the circuit's is read at `fire` at mid-supply.

## Against the operating-range sweeps

`scripts/datasheet.py plot` evaluates the model with each corner's block figures from `doc/data/model.csv` at every input of the rate sweep (`make rate`, flat extraction of the drawn neuron) in both modes and writes both side by side into `doc/data/model_vs_rate.csv` and `doc/data/model_vs_threshold.csv`. This comparison is recorded and not gated.

- Interval, `steer` = 0: against the rate sweep at commit c41845e (membrane code 0110), the model is within +0.2 to +3.4 % at 60 nA of reset, from 10 to 60 nA of input, at every corner. At 120 nA of reset it is within −4.0 to +7.3 % from 10 to 120 nA. The largest gaps are +7.3 % at 10 nA and tt (45.93 against 42.82 us) and −4.0 % at 80 nA and ff_hot (9.10 against 9.47 us). The block figures all come from runs at 60 nA of reset, and at 120 nA the model is long at low input, where the `toff` term weighs 24 times.
- Interval, `steer` = 1: at 60 nA of reset the model is within −4.5 to +3.2 % from 10 to 140 nA at every corner, with the largest gap at 100 nA and ff_hot (7.09 against 7.42 us). At 150 nA the circuit's interval drops at tt and ss_cold and the model reads +5.5 and +4.7 %. At 120 nA of reset it is within −1.9 to +8.2 % from 10 to 150 nA, long at low input as with `steer` = 0 (+8.2 % at 10 nA and tt, 46.91 against 43.37 us). Above 150 nA the model's interval is too long at every corner and reset, by 8.4 to 23.9 % at 200 nA and 32 to 142 % at 1 uA. The model lets the overshoot `In · ts` grow without bound, which at 1 uA would lift `mem` by 1.9, 1.5 and 2.2 V above `vthr` (tt, ss_cold, ff_hot). In the circuit the membrane stops near the synaptic mirror's compliance below vdd, and the rate sweep reads a threshold error of +0.75 to +1.0 V there. The two irregular points at 300 nA are not compared.
- Threshold error, against the same sweep at 120 nA of reset and `steer` = 0: within 0.6 mV of the sweep from 10 to 30 nA at tt and ss_cold, and within 3.0 mV at ff_hot. Beyond that the model reads low, so the comparator's delay is longer on steeper ramps than the fit at the corner's own slope gives: at 100 nA it predicts +103.3, +81.0 and +120.5 mV where the sweep reads +129.4, +96.3 and +160.7 mV (tt, ss_cold, ff_hot). At 120 nA and ss_cold the sweep's error falls back to +83.8 mV, against +105.3 mV from the model.

## Steering mode

With `steer` = 1 the input is steered to ground from shortly after the decision until just after `fire` falls, so the reset phase sees `Irst + Ileak` and no input. `ts` runs from the rising crossing of `vthr` to the input leaving `mem`. `late` is the time that the input stays off `mem` after the reset sink lets go. The membrane misses `Isyn · late` of charge in that time, and `In` has to make it up. `figures(blocks, steer=True)` and `rate_against_input(..., steer=True)` give this mode.

| quantity | equation, `steer` = 1 |
|---|---|
| reset time | t1 = Cfb · vdd / (Irst + Ileak) |
| interval | ISI = Cfb · vdd / In + t1 + ton + ts · In / (Irst + Ileak) + toff · (1 + (Irst + Ileak) / In) + late · Isyn / In |
| membrane minimum | vthr − dV − ((Irst + Ileak) · toff + Ileak · max(late, 0)) / Ctot |

`ts` is the comparator's rising delay at the slope `In / Ctot` plus the steering run's delay from the stand-in to the input at half. The restore is the comparator's falling delay at `(Irst + Ileak) / Ctot` plus the steering run's restore delay, and `late` is the restore less `toff`, so the comparator's part cancels and `late` does not depend on the input. An input that returns early (negative `late`) gives its charge back in the interval, but is left out of the membrane minimum, which then reads low. The leak during `ton − ts` is left out because it is under 1 % of the interval. The driver's ton and toff at `steer` = 1 agree with those at `steer` = 0 to within 5 ns at every corner, so both modes take them from the driver run. Note that `ts` is negative at low input (−2.1, −2.6 and −1.8 us at 10 nA), because the comparator decides 35 mV below `vthr` on slow ramps. The equation still holds when the rising crossing is taken on the extended ramp.

The `late` term is 0.8 to 2.4 % of the interval at tt from 10 to 100 nA and up to 5.6 % at ss_cold, where `late` is longest, so it is kept. At 30 nA and tt it adds 0.20 us to 12.31 us.

The model bench runs the whole neuron in this mode at 10, 30 and 100 nA of input and 60 nA of reset. It starts `mem` at 0.65 V and runs for the time that the input takes to lift `mem` to `vthr`, plus 1 us, plus 3.3 intervals estimated from the charge balance with 4 us of delays, which covers the reset of the overshoot at 100 nA. It reads the last interval. `steer_interval_error_N_pct` is the model's interval against that one, and rows `model_steer_interval_10na`, `_30na` and `_100na` of `signoff/neuron.toml` hold it within ±10 % at every corner. The figures below come from the same `make datasheet` run as the Results above (commit 45789be, circuit of commit c41845e), with every block from its own extraction and the neuron from the flat extraction of the drawn neuron.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| steer_interval_error_10_pct | +2.16 | +1.05 | +1.80 |
| steer_interval_error_30_pct | +2.96 | +2.21 | +2.59 |
| steer_interval_error_100_pct | −2.56 | −0.52 | −4.52 |
| interval at 10 nA, model and circuit | 43.26, 42.35 us | 46.95, 46.46 us | 39.23, 38.54 us |
| interval at 30 nA, model and circuit | 12.31, 11.95 us | 13.24, 12.95 us | 11.37, 11.08 us |
| interval at 100 nA, model and circuit | 7.39, 7.58 us | 7.76, 7.80 us | 7.09, 7.42 us |
| change between the last two circuit intervals, 10, 30, 100 nA | 0.54, 0.10, 0.07 % | under 0.01 % at each | 1.29, 0.26, 0.26 % |
| ts at 30 nA (model) | +0.219 us | +0.067 us | +0.338 us |
| restore after the falling crossing (model) | 0.415 us | 0.671 us | 0.266 us |
| late (model) | 0.166 us | 0.410 us | 0.036 us |
| reset time t1 (model) | 2.91 us | 3.10 us | 2.68 us |
| membrane minimum at 30 nA (model) | 0.204 V | 0.231 V | 0.202 V |
| steering run, steer and restore delay | 0.193, 0.249 us | 0.147, 0.492 us | 0.249, 0.122 us |
| steering run, driver ton and toff | 0.439, 0.084 us | 0.371, 0.083 us | 0.576, 0.087 us |

The model is long at 10 and 30 nA at every corner, by 0.49 to 0.92 us at 10 nA and 0.29 to 0.35 us at 30 nA, and short at 100 nA, by 0.04 to 0.34 us. At 10 nA the circuit has not quite settled in three intervals at tt and ff_hot, where its last two intervals differ by 0.54 and 1.29 %. The short reading at 100 nA agrees with the rate sweep, where the model reads short between about 100 and 140 nA at 60 nA of reset at every corner (above). Its cause has not been traced on the extraction.

## Planted faults

`tests/faults/feedback_bits_reversed.patch` wires the feedback code bus in reverse order in `layout/feedback_array.py`, so at code 1010 the array drives 50 fF. It is a layout fault, and CI checks it on the neuron bench's kick row (`feedback_kick`, a transistor row), not on a figure of the model. In the CI run of commit 489d0d7 its fault run reads a kick share of 0.116 to 0.125 over the three corners (neuron bench, flat extraction, against 0.2 to 0.3), as the third round of the design review (R21) quotes it. When the fault was added at commit 09fb641, before the neuron was drawn, the model bench on a patched copy gave Cfb = 53.6 fF and a kick share of 0.127 at tt, with the model still within +3.3 % of the circuit. That run was not recorded and has not been repeated on the drawn neuron.

`tests/faults/reset_unit_missing.patch` leaves the fourth lower output unit of the reset mirror out of `cells/reset_sink.spice` and draws it as a dummy on `vss` in `layout/reset_sink.py`, so LVS still matches (8 devices in `signoff run signoff/reset_sink.toml` on a patched copy) and the cell keeps its row, tracks and labels. The `model_reset_current` row holds the model bench's `ireset_na`, the reset current over the reset swing, to 54 to 66 nA, the 4:1 copy of 15 nA within 10 %. When the fault was added at commit 8470a45, with membrane code 0111 as the test setting, the model bench read 61.3, 62.3 and 60.6 nA unpatched and 49.1, 50.3 and 48.1 nA on a patched copy (tt, ss_cold, ff_hot, `signoff sim signoff/neuron.toml model`, blocks from their own extraction). The unpatched figures in `make datasheet` at commit 45789be, at membrane code 0110, are 61.3, 62.4 and 60.7 nA. On the patched copy the model still follows the circuit, with an interval of 16.65 against 16.49 us at tt (+0.96 %). Three units give more than three quarters of the current because the upper devices then run at a lower current density than the reference's upper device. The lower units' drains then sit at 45.8 mV against 37.4 mV at the reference's, where the lower devices are not yet saturated in weak inversion, while unpatched they sit at 38.7 mV (operating point of the model bench's mirror deck at `mem` = 0.8 V, tt, extracted reset sink).

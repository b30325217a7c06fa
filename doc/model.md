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
| charge | Ctot of the whole `mem` net at membrane code 0111, from the charge of a 0.7 to 0.25 V step, and Cfb of the feedback array at code 1010, from the charge of a falling `fire` |
| mirrors | the synapse, leak and reset currents against `mem` from 0.05 V to vdd − 0.2 V, the synapse mirror through the input steering at `steer` = 0, at 10, 30 and 100 nA |
| comparator ramps | mem less vthr when `out` crosses mid-supply on rising and falling ramps at 12.5 mV/us and at the corner's own slopes Sr and Sf, spike driver as load, which fit each side's offset and delay, and the 10 to 90 % times of `out` |
| driver | ton and toff of the spike driver into its `fire` load (reset sink, feedback array at 1010 on the membrane array at 0111), fed by linear edges with the comparator's own rise and fall times |
| steering | the same deck at `steer` = 1, from the input stand-in at mid-supply to the input into a held `mem` falling to half and back |
| noise | comparator input noise at the level where `out` sits at mid-supply, from `.noise`, 50 kHz to 1 MHz |
| neuron | the whole neuron, from the flat extraction of the drawn neuron, at the test setting for 100 us from rest, steady interval from the second spike on |
| steer_neuron | the whole neuron at `steer` = 1 and 10, 30 and 100 nA of input, from `mem` at 0.65 V, the last of three intervals |

In every run with a spike driver, inv1's output (`out1`) carries the input steering with its own synapse mirror, as in the neuron, so ton is taken with its real load.

The model takes each current as the membrane sees it. The input and the leak are averaged over the swing below `vthr` (one kick), the reset over the swing above it, and each average is harmonic, so that `C · ΔV / I` gives the time that the swept current would take.

The noise band starts near the firing rate, because slower noise moves both crossings of an interval alike and cancels in the interval. It ends near 1/(2 · 0.5 us), beyond which the comparator's ramp delay averages the noise out. The operating point is the one where the comparator settles with `out` at mid-supply, with the offset units switched in as on the rising decision. The jitter is therefore an estimate and is printed as one.

## Results

From `signoff sim signoff/neuron.toml model --corner tt,ss_cold,ff_hot`, run by `make datasheet` (`scripts/datasheet.py collect`, which writes `doc/data/model.csv`). The block runs use each leaf block's own extraction, and the neuron run the flat extraction of the drawn neuron. The bench took about 40 s per corner on one thread. These figures predate the input steering. On the schematic at tt, loading `out1` with the steering block raised the driver's ton from 0.265 to 0.277 us and interval_error_pct from +1.98 to +2.33 %, and with the steering runs the bench takes about 1.5 minutes per corner.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| interval, model | 14.06 us | 14.67 us | 13.26 us |
| interval, circuit | 13.86 us | 14.50 us | 13.03 us |
| interval_error_pct (limit ±10 % at tt) | +1.46 | +1.17 | +1.74 |
| Ctot, Cfb | 436.6, 107.5 fF | 502.9, 128.8 fF | 390.2, 88.9 fF |
| kick share | 0.246 | 0.256 | 0.228 |
| In, Ir | 25.06, 36.36 nA | 25.01, 37.44 nA | 25.11, 35.63 nA |
| ton, toff (model) | 0.424, 0.125 us | 0.255, 0.134 us | 0.627, 0.095 us |
| ton, toff (circuit, to `fire` at mid-supply) | 0.497, 0.097 us | 0.294, 0.106 us | 0.762, 0.067 us |
| rising offset, ramp delay | −34.8 mV, 0.616 us | −34.4 mV, 0.589 us | −35.3 mV, 0.630 us |
| falling offset, ramp delay | +21.3 mV, 0.305 us | +19.7 mV, 0.325 us | +25.2 mV, 0.293 us |
| driver ton, toff | 0.414, 0.075 us | 0.356, 0.074 us | 0.545, 0.078 us |
| threshold error at the test setting | +0.6 mV | −5.1 mV | +5.3 mV |
| latency from rest | 12.6 us | 14.3 us | 11.5 us |
| membrane minimum, model and circuit | 0.246, 0.249 V | 0.275, 0.280 V | 0.240, 0.232 V |
| input noise, 50 kHz to 1 MHz | 498 uV | 464 uV | 554 uV |
| jitter (estimate from `.noise`) | 10.5 ns | 11.2 ns | 10.5 ns |

The model's interval is 1.2 to 1.7 % long at every corner. Its ton is shorter than the circuit's, by 0.04 to 0.14 us, because it ends at the reset sink's half current while the circuit's is read at `fire` at mid-supply.

## Against the operating-range sweeps

`scripts/datasheet.py plot` evaluates the model with each corner's block figures from `doc/data/model.csv` at every input of the rate sweep (`make rate`, flat extraction of the drawn neuron) and writes both side by side into `doc/data/model_vs_rate.csv` and `doc/data/model_vs_threshold.csv`. This comparison is recorded and not gated.

- Interval: against the rate sweep at commit 218a5b6 (`steer` = 0, membrane code 0110, with the block figures still from the layout of commit 69003d5 at membrane code 0111), the model is within −2.0 to +1.2 % at 60 nA of reset, from 10 to 60 nA of input, at every corner. At 120 nA of reset it is within −6.7 to +5.5 % from 10 to 120 nA; the largest gaps are +5.5 % at 10 nA and tt (45.7 against 43.3 us) and −6.7 % at 80 nA and ff_hot (9.0 against 9.6 us). The block figures all come from runs at 60 nA of reset. The model has no equations for `steer` = 1, so the steering mode's rows are not compared.
- Threshold error, against the earlier sweep on the layout of commit 69003d5: within 2 mV of the sweep from 10 to 30 nA at tt and ss_cold, and within 3.2 mV at ff_hot. Beyond that the model reads low, so the comparator's delay is longer on steeper ramps than the fit at the corner's own slope gives: at 100 nA it predicts +99, +77 and +118 mV where the sweep reads +125, +93 and +159 mV (tt, ss_cold, ff_hot). At 120 nA and ss_cold the sweep's error falls back to +76 mV, against +100 mV from the model.

## Steering mode

With `steer` = 1 the input is steered to ground from shortly after the decision until just after `fire` falls, so the reset phase sees `Irst + Ileak` and no input. `ts` runs from the rising crossing of `vthr` to the input leaving `mem`. `late` is the time that the input stays off `mem` after the reset sink lets go. The membrane misses `Isyn · late` of charge in that time, and `In` has to make it up. `figures(blocks, steer=True)` and `rate_against_input(..., steer=True)` give this mode.

| quantity | equation, `steer` = 1 |
|---|---|
| reset time | t1 = Cfb · vdd / (Irst + Ileak) |
| interval | ISI = Cfb · vdd / In + t1 + ton + ts · In / (Irst + Ileak) + toff · (1 + (Irst + Ileak) / In) + late · Isyn / In |
| membrane minimum | vthr − dV − ((Irst + Ileak) · toff + Ileak · late) / Ctot |

`ts` is the comparator's rising delay at the slope `In / Ctot` plus the steering run's delay from the stand-in to the input at half. The restore is the comparator's falling delay at `(Irst + Ileak) / Ctot` plus the steering run's restore delay, and `late` is the restore less `toff`, so the comparator's part cancels. The leak during `ton − ts` is left out because it is under 1 % of the interval. The driver's ton and toff at `steer` = 1 agree with those at `steer` = 0 to within 6 ns at every corner, so both modes take them from the driver run. Note that `ts` is negative at tt and ss_cold on the schematic, because the comparator decides 35 mV below `vthr` on slow ramps. The equation still holds when the rising crossing is taken on the extended ramp.

The `late` term is 0.6 to 2.2 % of the interval at tt from 10 to 100 nA, so it is kept. At 30 nA it adds 0.15 us to 10.6 us.

The model bench runs the whole neuron in this mode at 10, 30 and 100 nA of input and 60 nA of reset. It starts `mem` at 0.65 V and runs for the time that the input takes to lift `mem` to `vthr`, plus 1 us, plus 3.3 intervals estimated from the charge balance with 1.5 us of delays. It reads the last interval. `steer_interval_error_N_pct` is the model's interval against that one, and rows `model_steer_interval_10na`, `_30na` and `_100na` of `signoff/neuron.toml` hold it within ±10 % at every corner. The figures below come from `signoff sim signoff/neuron.toml model --corner C --schematic`, all blocks and the neuron from the schematic, because the steering block is not drawn yet.

| figure, schematic | tt | ss_cold | ff_hot |
|---|---|---|---|
| steer_interval_error_10_pct | +1.11 | +0.66 | +0.69 |
| steer_interval_error_30_pct | +3.03 | +2.25 | +3.12 |
| steer_interval_error_100_pct | +4.70 | +3.93 | +6.10 |
| interval at 10 nA, model and circuit | 38.55, 38.13 us | 42.09, 41.82 us | 34.26, 34.02 us |
| interval at 30 nA, model and circuit | 10.62, 10.31 us | 11.46, 11.21 us | 9.57, 9.28 us |
| interval at 100 nA, model and circuit | 5.92, 5.65 us | 6.23, 5.99 us | 5.53, 5.21 us |
| change between the last two circuit intervals, 10, 30, 100 nA | 1.27, 0.53, 0.25 % | 0.22, 0.03, 0.00 % | 2.26, 1.31, 0.57 % |
| ts at 30 nA (model) | −0.069 us | −0.185 us | +0.037 us |
| restore after the falling crossing at 30 nA (model) | 0.244 us | 0.306 us | 0.135 us |
| late at 30 nA (model) | 0.124 us | 0.185 us | 0.032 us |
| reset time t1 at 30 nA (model) | 2.73 us | 2.93 us | 2.47 us |
| steering run, steer and restore delay | 0.123, 0.184 us | 0.091, 0.238 us | 0.171, 0.091 us |

The circuit has not quite settled in three intervals at 10 nA. A run of seven intervals at tt (the bench's own deck run longer, outside the bench) reads 38.13 us for the third interval and 38.32, 38.40, 38.41 and 38.49 us for the next four, so the figure that the bench reads is about 0.9 % short. The model is long at every input and corner by 0.24 to 0.42 us. That excess is 0.7 to 1.1 % of the interval at 10 nA and 3.9 to 6.1 % at 100 nA. A tt run at 100 nA with the block currents metered (outside the bench) shows where the excess comes from. The reset sink turns on at 85 nA and falls to 58 nA over the 3 us of the reset, while the DC sweep gives 60.7 to 61.9 nA over that swing. The sink therefore takes its charge about 0.2 us sooner than the model expects. The same run puts the model's `ts` and `late` within about 20 ns of the circuit's. The interval at `steer` = 0 carries the same excess at 30 nA.

## Planted faults

`tests/faults/feedback_bits_reversed.patch` wires the feedback code bus in reverse order in `layout/feedback_array.py`, so at code 1010 the array drives 50 fF. It is a layout fault, and CI checks it on the neuron bench's kick row (`feedback_kick`, a transistor row), not on a figure of the model. In the CI run of commit 489d0d7 its fault run reads a kick share of 0.116 to 0.125 over the three corners (neuron bench, flat extraction, against 0.2 to 0.3), as the third round of the design review (R21) quotes it. When the fault was added at commit 09fb641, before the neuron was drawn, the model bench on a patched copy gave Cfb = 53.6 fF and a kick share of 0.127 at tt, with the model still within +3.3 % of the circuit. That run was not recorded and has not been repeated on the drawn neuron.

`tests/faults/reset_unit_missing.patch` leaves the fourth lower output unit of the reset mirror out of `cells/reset_sink.spice` and draws it as a dummy on `vss` in `layout/reset_sink.py`, so LVS still matches (8 devices in `signoff run signoff/reset_sink.toml` on a patched copy) and the cell keeps its row, tracks and labels. The `model_reset_current` row holds the model bench's `ireset_na`, the reset current over the reset swing, to 54 to 66 nA, the 4:1 copy of 15 nA within 10 %. The model bench reads 61.3, 62.3 and 60.6 nA unpatched and 49.1, 50.3 and 48.1 nA on a patched copy (tt, ss_cold, ff_hot, `signoff sim signoff/neuron.toml model`, blocks from their own extraction). On the patched copy the model still follows the circuit, with an interval of 16.65 against 16.49 us at tt (+0.96 %). Three units give more than three quarters of the current because the upper devices then run at a lower current density than the reference's upper device. The lower units' drains then sit at 45.8 mV against 37.4 mV at the reference's, where the lower devices are not yet saturated in weak inversion, while unpatched they sit at 38.7 mV (operating point of the model bench's mirror deck at `mem` = 0.8 V, tt, extracted reset sink).

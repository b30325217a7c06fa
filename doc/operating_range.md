# Operating range

The neuron's interval is set by the driven feedback capacitance, the supply and the net currents in its two phases, so it depends on the input in a way that a single test point does not show. The reset phase lasts `Cfb · vdd / (Irst − In)`, which makes the interval shortest near `In = Irst / 2` and lets `fire` latch high once `In` reaches `Irst`. With the input steering on (`steer` = 1) the input is kept off `mem` during the reset phase, and neither limit applies. The codes set the size of the kick, and with it how far the membrane swings around `vthr`. The two sweeps below map both limits, and the datasheet's operating rule and code table are taken from them.

Every figure here comes from `signoff sim` on the flat Magic extraction (capacitance only) of the drawn neuron. The rate sweep was run at commit c41845e, on the present layout with its input steering block and at membrane code 0110. The code sweep is older. It was run on the layout of commit 69003d5, before the steering block was drawn and with membrane code 0111 as the test setting, and it has not been rerun on the present layout. The tables are also kept as CSV files in `doc/data/` (`rate.csv`, `rate_summary.csv`, `codes.csv`), which `make rate` and `make codes` copy there, each with a first line that names its generator and the runs it read.

## How a point is measured

Each point is one transient inside a single ngspice run per corner and setting (the rate deck loops over the inputs, the codes deck over the code pairs). The membrane starts 50 mV under `vthr` and the run stops at the fifth spike. The first spike comes from that start and is left out, so the interval is the mean of the three steady intervals from the second to the fifth spike. A point whose three intervals differ by more than 5 % is printed as irregular.

A run also stops once the membrane has moved by less than 1 mV in 10 us. With `spike` high the point is latched, with `spike` low it is silent. A point that reaches neither state nor five spikes within 400 us (rate) or 150 us (codes) is printed as having no steady interval, and no figure is given for it (none occurred).

| figure | how it is read |
|---|---|
| interval | mean of the three intervals from the second to the fifth spike, `spike` rising through mid-supply |
| threshold error | `mem` less `vthr` at each rising crossing of `cmp_out` through mid-supply, averaged over the crossings of spikes 2 to 5 |
| kick | step of `mem` at the falling edge of `fire` over vdd, as `kick_share` in `benches/measure.py` reads it, averaged over the falling edges after spikes 2 to 4 (when `fire` is high for under 3 us, the reset ramp is taken from the second half of the high phase) |
| membrane minimum and maximum | lowest and highest `mem` from the second to the fifth spike |

## Rate against input

The rate bench runs the test codes of `benches/fixture.spice` (membrane 0110, feedback 1010), a 5 nA leak and `vthr` = 0.7 V, with the input `Isyn` from 5 nA to 1 uA at reset currents of 60 and 120 nA, once in each mode of the `steer` pin. The net charging current is `In = Isyn − 5 nA`. Each run writes its mode into the `steer` column of `rate.csv`, and `scripts/sweep_tables.py` prints one set of tables per mode into `build/rate.md`. The tables below were made by `make rate RATE_CORNERS=tt,ss_cold,ff_hot JOBS=3` at commit c41845e (12 runs of 19 points), which runs

```
signoff sim signoff/neuron.toml rate --corner tt,ss_cold,ff_hot --at reset=60,120 --at steer=0,1 -j 3 --out build/rate
python3 scripts/sweep_tables.py rate build/rate --note "made by make rate ..."
```

### Steady interval (us), reset 60 nA

| input (nA) | tt, steer 0 | ss_cold, steer 0 | ff_hot, steer 0 | tt, steer 1 | ss_cold, steer 1 | ff_hot, steer 1 |
|---|---|---|---|---|---|---|
| 5 | silent | silent | silent | silent | silent | silent |
| 10 | 42.1 | 45.6 | 38.3 | 42.3 | 46.5 | 38.4 |
| 15 | 23.6 | 25.3 | 21.5 | 23.2 | 25.4 | 21.2 |
| 20 | 17.8 | 18.9 | 16.3 | 16.9 | 18.4 | 15.5 |
| 30 | 14.0 | 14.7 | 13.1 | 11.9 | 13.0 | 11.0 |
| 40 | 14.3 | 14.7 | 13.6 | 9.9 | 10.7 | 9.2 |
| 50 | 18.4 | 18.3 | 18.2 | 8.9 | 9.5 | 8.4 |
| 60 | 39.5 | 35.3 | 42.5 | 8.3 | 8.8 | 7.9 |
| 70 | latched | latched | latched | 7.9 | 8.4 | 7.7 |
| 80 | latched | latched | latched | 7.8 | 8.1 | 7.6 |
| 100 | latched | latched | latched | 7.6 | 7.8 | 7.4 |
| 120 | latched | latched | latched | 7.5 | 7.7 | 7.3 |
| 130 | latched | latched | latched | 7.4 | 7.6 | 7.3 |
| 140 | latched | latched | latched | 7.3 | 7.6 | 7.2 |
| 150 | latched | latched | latched | 6.9 | 7.2 | 7.1 |
| 200 | latched | latched | latched | 6.5 | 6.2 | 6.9 |
| 300 | latched | latched | latched | 7.7 | 7.6 | 7.3 |
| 500 | latched | latched | latched | 9.7 | 9.3 | 7.3 |
| 1000 | latched | latched | latched | 10.1 | 11.3 | 7.2 |

### Steady interval (us), reset 120 nA

| input (nA) | tt, steer 0 | ss_cold, steer 0 | ff_hot, steer 0 | tt, steer 1 | ss_cold, steer 1 | ff_hot, steer 1 |
|---|---|---|---|---|---|---|
| 5 | silent | silent | silent | silent | silent | silent |
| 10 | 42.8 | 46.6 | 41.4 | 43.4 | 47.6 | 42.9 |
| 15 | 22.9 | 24.7 | 21.6 | 23.1 | 25.3 | 22.6 |
| 20 | 16.3 | 17.5 | 15.2 | 16.4 | 17.9 | 15.9 |
| 30 | 11.2 | 11.9 | 10.5 | 11.0 | 12.1 | 10.6 |
| 40 | 9.3 | 9.7 | 8.8 | 8.8 | 9.6 | 8.4 |
| 50 | 8.5 | 8.8 | 8.1 | 7.6 | 8.3 | 7.3 |
| 60 | 8.3 | 8.5 | 8.1 | 6.9 | 7.5 | 6.6 |
| 70 | 8.7 | 8.7 | 8.6 | 6.4 | 6.9 | 6.2 |
| 80 | 9.4 | 9.3 | 9.5 | 6.1 | 6.5 | 5.9 |
| 100 | 13.5 | 12.8 | 13.9 | 5.8 | 6.0 | 5.6 |
| 120 | 39.1 | 30.9 | 46.4 | 5.6 | 5.8 | 5.5 |
| 130 | latched | latched | latched | 5.5 | 5.7 | 5.4 |
| 140 | latched | latched | latched | 5.4 | 5.6 | 5.3 |
| 150 | latched | latched | latched | 5.4 | 5.6 | 5.3 |
| 200 | latched | latched | latched | 4.6 | 4.8 | 4.8 |
| 300 | latched | latched | latched | 4.8 (irregular) | 4.0 (irregular) | 4.8 |
| 500 | latched | latched | latched | 5.9 | 5.7 | 4.7 |
| 1000 | latched | latched | latched | 6.1 | 6.9 | 4.6 |

### Threshold error (mV), reset 60 nA

| input (nA) | tt, steer 0 | ss_cold, steer 0 | ff_hot, steer 0 | tt, steer 1 | ss_cold, steer 1 | ff_hot, steer 1 |
|---|---|---|---|---|---|---|
| 5 | silent | silent | silent | silent | silent | silent |
| 10 | -27 | -28 | -26 | -27 | -28 | -26 |
| 15 | -20 | -22 | -17 | -20 | -22 | -17 |
| 20 | -13 | -16 | -9 | -13 | -16 | -8 |
| 30 | 2 | -4 | 9 | 2 | -4 | 10 |
| 40 | 19 | 10 | 30 | 19 | 9 | 29 |
| 50 | 37 | 24 | 56 | 36 | 23 | 53 |
| 60 | 59 | 40 | 82 | 56 | 38 | 80 |
| 70 | latched | latched | latched | 76 | 52 | 105 |
| 80 | latched | latched | latched | 97 | 67 | 130 |
| 100 | latched | latched | latched | 133 | 97 | 168 |
| 120 | latched | latched | latched | 162 | 123 | 196 |
| 130 | latched | latched | latched | 170 | 134 | 206 |
| 140 | latched | latched | latched | 168 | 142 | 213 |
| 150 | latched | latched | latched | 139 | 115 | 214 |
| 200 | latched | latched | latched | 121 | 48 | 209 |
| 300 | latched | latched | latched | 285 | 211 | 370 |
| 500 | latched | latched | latched | 536 | 416 | 696 |
| 1000 | latched | latched | latched | 992 | 748 | 868 |

### Threshold error (mV), reset 120 nA

| input (nA) | tt, steer 0 | ss_cold, steer 0 | ff_hot, steer 0 | tt, steer 1 | ss_cold, steer 1 | ff_hot, steer 1 |
|---|---|---|---|---|---|---|
| 5 | silent | silent | silent | silent | silent | silent |
| 10 | -27 | -28 | -26 | -27 | -28 | -26 |
| 15 | -20 | -22 | -17 | -20 | -22 | -17 |
| 20 | -13 | -16 | -9 | -13 | -16 | -9 |
| 30 | 2 | -4 | 9 | 2 | -4 | 9 |
| 40 | 18 | 9 | 28 | 18 | 9 | 29 |
| 50 | 36 | 23 | 51 | 35 | 23 | 49 |
| 60 | 56 | 38 | 80 | 52 | 37 | 71 |
| 70 | 78 | 55 | 104 | 69 | 50 | 95 |
| 80 | 97 | 71 | 128 | 87 | 64 | 119 |
| 100 | 129 | 96 | 161 | 125 | 90 | 164 |
| 120 | 139 | 84 | 181 | 160 | 118 | 205 |
| 130 | latched | latched | latched | 176 | 132 | 220 |
| 140 | latched | latched | latched | 191 | 145 | 232 |
| 150 | latched | latched | latched | 203 | 157 | 241 |
| 200 | latched | latched | latched | 122 | 110 | 235 |
| 300 | latched | latched | latched | 236 (irregular) | 15 (irregular) | 336 |
| 500 | latched | latched | latched | 533 | 385 | 677 |
| 1000 | latched | latched | latched | 1003 | 749 | 870 |

### Shortest interval and latch

| corner | reset (nA) | steer | input of the shortest interval (nA) | shortest interval (us) | smallest latching input (nA) |
|---|---|---|---|---|---|
| tt | 60 | 0 | 30 | 14.0 | 70 |
| tt | 120 | 0 | 60 | 8.3 | 130 |
| ss_cold | 60 | 0 | 40 | 14.7 | 70 |
| ss_cold | 120 | 0 | 60 | 8.5 | 130 |
| ff_hot | 60 | 0 | 30 | 13.1 | 70 |
| ff_hot | 120 | 0 | 60 | 8.1 | 130 |
| tt | 60 | 1 | 200 | 6.5 | none up to 1 uA |
| tt | 120 | 1 | 200 | 4.6 | none up to 1 uA |
| ss_cold | 60 | 1 | 200 | 6.2 | none up to 1 uA |
| ss_cold | 120 | 1 | 200 | 4.8 | none up to 1 uA |
| ff_hot | 60 | 1 | 200 | 6.9 | none up to 1 uA |
| ff_hot | 120 | 1 | 1000 | 4.6 | none up to 1 uA |

The shortest interval is taken over the points that fire regularly, so the two irregular points at 300 nA are left out.

### With `steer` = 0

The interval is shortest where the equations put it, at `Isyn` = 35 nA for a 60 nA reset and 65 nA for 120 nA. At 60 nA reset the 30 and 40 nA points lie within 0.5 us of each other at every corner, so the minimum is flat and the grid cannot place it closer. Past the minimum the rate falls with the input: at 60 nA reset and tt the interval grows from 14.0 us at 30 nA to 39.5 us at 60 nA. The neuron therefore keeps a rising rate only while `Irst ≥ 2 · In`, which is the datasheet's operating rule.

`fire` latches at the first grid point with `In ≥ Irst` (70 nA of input for a 60 nA reset, 130 nA for 120 nA) at every corner, and stays latched up to 1 uA. One grid point below, with only 5 nA of net reset current, the neuron still fires every 31 to 46 us. The grid brackets the latch between 60 and 70 nA, and between 120 and 130 nA, of input.

At low input the interval grows slightly with the reset current (42.1 against 42.8 us at 10 nA and tt, 38.3 against 41.4 us at ff_hot). This is the `toff · (1 + Ir / In)` term of the interval equation, which weighs 12 times at 60 nA and 24 times at 120 nA.

The threshold error depends on the input and not on the reset, because it is set by the slope of the rising ramp. It runs from −27 mV at 10 nA to +139 mV at 120 nA at tt, and to +181 mV at ff_hot. It stays within ±40 mV from 10 to 50 nA of input at tt and ss_cold and from 10 to 40 nA at ff_hot. At ss_cold the 60 nA point reads +40.2 and +38.4 mV at the two resets, at the limit. The silent point at 5 nA has `In` = 0.

### With `steer` = 1

The synaptic current is steered to `vss` from shortly after the decision until `fire` falls, so the reset phase no longer slows down as the input grows, and no point latches at any corner or reset up to 1 uA. The rate rises with the input up to 200 nA at tt and ss_cold at both resets, and at ff_hot at 60 nA of reset. Above 200 nA the interval grows again, at 60 nA of reset from 6.5 to 10.1 us at tt and from 6.2 to 11.3 us at ss_cold by 1 uA, while at ff_hot it stays between 6.9 and 7.3 us. At ff_hot and 120 nA of reset the interval is still falling at 1 uA, but slowly, from 4.8 us at 200 nA to 4.6 us. So the input of the shortest interval, where the rate stops rising, is 200 nA except at ff_hot and 120 nA of reset, where it lies at or beyond 1 uA.

The curve is not smooth on the way up. At 60 nA of reset, tt and ss_cold, the interval shortens by only 3.9 and 2.7 % from 100 to 140 nA, and then by 11 and 18 % from 140 to 200 nA. At 120 nA of reset it drops by 16 and 13 % from 150 to 200 nA. The threshold error moves with it. Up to 50 nA of input it follows the `steer` = 0 values within 3 mV. At tt and 60 nA of reset it climbs to +170 mV at 130 nA and then falls to +121 mV at 200 nA, although the ramp is steeper, and at ss_cold it peaks at +142 mV at 140 nA and falls to +48 mV at 200 nA. At 120 nA of reset it falls from +203 to +122 mV at tt and from +157 to +110 mV at ss_cold between 150 and 200 nA. The comparator therefore decides sooner after the crossing at 200 nA, and less input overshoots the threshold before the switch acts. At ff_hot the error levels off between 150 and 200 nA, near +210 mV at 60 nA of reset and +240 mV at 120 nA. Above 200 nA the error climbs at every corner, to +748 to +1003 mV at 1 uA, which puts `mem` within 0.1 to 0.4 V of vdd at the decision. At tt and ss_cold the overshoot that the reset must remove lengthens the interval again.

At low input the steering mode is slightly slower. At 10 nA its interval is 0.4 to 3.6 % longer than with `steer` = 0. It is the faster mode from 20 nA of input at 60 nA of reset, and from 40 nA at 120 nA of reset, at every corner. Two points are irregular: at 120 nA of reset and 300 nA, the three intervals differ by 5.6 % at tt and 8.5 % at ss_cold. Their neighbours at 200 and 500 nA fire regularly.

## Codes and threshold

This is the older sweep, from the layout of commit 69003d5 at membrane code 0111, and it has not been rerun on the present layout.

The code bench runs the test input (`Isyn` = 30 nA, leak 5 nA) at reset 60 and 120 nA and at `vthr` = 0.5, 0.7 and 0.9 V. It steps every membrane code at feedback code 1010, and every feedback code from 0001 to 1111 at membrane code 0111. A pair is valid when it fires regularly, its membrane minimum stays above 0.1 V and `vthr` plus the kick (in volts) stays below vdd − 0.3 V. The tables were made by `make codes CODES_CORNERS=tt,ss_cold,ff_hot JOBS=4`, which runs

```
signoff sim signoff/neuron.toml codes --corner tt,ss_cold,ff_hot --at threshold=0.5,0.7,0.9 --at reset=60,120 -j 4 --out build/codes/tt_ss_cold_ff_hot
python3 scripts/sweep_tables.py codes build/codes
```

and took 22.5 minutes on 4 cores (18 runs of 30 points). `make codes` runs tt alone by default. `build/codes.md` also holds one table for each corner, reset and threshold with the outcome of every point.

### Valid codes

| corner | reset (nA) | vthr (V) | membrane codes at feedback 1010 | feedback codes at membrane 0111 |
|---|---|---|---|---|
| tt | 60 | 0.5 | 0111 to 1111 | 0001 to 1010 |
| tt | 60 | 0.7 | 0010 to 1111 | 0001 to 1101 |
| tt | 60 | 0.9 | 0001 to 1111 | 0001 to 1101 |
| tt | 120 | 0.5 | 1000 to 1111 | 0001 to 1001 |
| tt | 120 | 0.7 | 0010 to 1111 | 0001 to 1100 |
| tt | 120 | 0.9 | 0001 to 1111 | 0001 to 1101 |
| ss_cold | 60 | 0.5 | 0111 to 1111 | 0010 to 1010 |
| ss_cold | 60 | 0.7 | 0001 to 1111 | 0001 to 1110 |
| ss_cold | 60 | 0.9 | 0111 to 1111 | 0001 to 1010 |
| ss_cold | 120 | 0.5 | 1000 to 1111 | 0001 to 1001 |
| ss_cold | 120 | 0.7 | 0010 to 1111 | 0001 to 1101 |
| ss_cold | 120 | 0.9 | 0110 to 1111 | 0001 to 1010 |
| ff_hot | 60 | 0.5 | 0101 to 1111 | 0001 to 1010 |
| ff_hot | 60 | 0.7 | 0010 to 1111 | 0001 to 1101 |
| ff_hot | 60 | 0.9 | 0000 to 1111 | 0001 to 1111 |
| ff_hot | 120 | 0.5 | 1000 to 1111 | 0001 to 1001 |
| ff_hot | 120 | 0.7 | 0010 to 1111 | 0001 to 1100 |
| ff_hot | 120 | 0.9 | 0001 to 1111 | 0001 to 1111 |
| every corner and both resets | | 0.5 | 1000 to 1111 | 0010 to 1001 |
| every corner and both resets | | 0.7 | 0010 to 1111 | 0001 to 1100 |
| every corner and both resets | | 0.9 | 0111 to 1111 | 0001 to 1010 |

Every point fired, and all but two fired regularly. The intervals of feedback code 0001 at ss_cold, 60 nA reset and `vthr` = 0.5 V, and of membrane code 0000 at ff_hot, 120 nA and 0.9 V, differ by more than 5 %, so both are listed as irregular and not valid.

The membrane limit bounds the codes at low `vthr` and at the larger reset, and the `vthr` + kick limit bounds them at 0.9 V, most at ss_cold, where vdd − 0.3 V is only 1.32 V. At the sweep's own test setting (0111, 1010) the membrane minimum at `vthr` = 0.5 V is 0.112, 0.107 and 0.143 V at 60 nA of reset (tt, ss_cold, ff_hot), but 0.086, 0.083 and 0.093 V at 120 nA, so that setting is valid at 0.7 and 0.9 V over the whole reset range, and at 0.5 V only up to 60 nA of reset. Note that the minimum does not move one for one with `vthr` between 0.5 and 0.7 V (0.112 against 0.249 V at tt), so the valid range of `vthr` below 0.7 V cannot be interpolated from these three thresholds.

The present test setting, membrane code 0110, gives a larger kick. In this sweep it is valid at 0.7 V at every corner and reset, and at 0.9 V everywhere except ss_cold at 60 nA of reset, where `vthr` plus the kick exceeds vdd − 0.3 V by about 1 mV. At 0.5 V its membrane minimum is 0.098, 0.091 and 0.129 V at 60 nA of reset and 0.071, 0.068 and 0.079 V at 120 nA, so it is valid there only at ff_hot and 60 nA of reset. These limits come from the older layout and may move when the sweep is rerun.

Over every corner, reset and threshold the kick runs from 0.024 of vdd at feedback code 0001 to 0.372 at 1111, and from 0.175 to 0.367 over the membrane codes. The interval barely follows the membrane code, because `Ctot` cancels from it, and grows with the feedback code from 2.6 to 21.4 us. The threshold error at the test input stays within −13 to +36 mV over every code, threshold, reset and corner. It is largest for the smallest membrane codes, whose smaller `Ctot` makes the ramp steeper, and at ff_hot, and it is larger at `vthr` = 0.5 V than at 0.7 or 0.9 V.

### tt, reset 60 nA

| membrane | feedback | interval at 0.7 V (us) | kick at 0.7 V | mem minimum at 0.5 / 0.7 / 0.9 V | mem maximum at 0.5 / 0.7 / 0.9 V | threshold error at 0.5 / 0.7 / 0.9 V (mV) | valid at (V) |
|---|---|---|---|---|---|---|---|
| 0000 | 1010 | 13.9 | 0.342 | -0.056 / 0.062 / 0.243 | 1.072 / 1.261 / 1.460 | 26 / 18 / 19 | none |
| 0001 | 1010 | 13.9 | 0.324 | -0.026 / 0.095 / 0.281 | 1.038 / 1.227 / 1.426 | 23 / 15 / 15 | 0.9 |
| 0010 | 1010 | 14.0 | 0.301 | 0.013 / 0.138 / 0.330 | 0.996 / 1.184 / 1.383 | 19 / 11 / 11 | 0.7, 0.9 |
| 0011 | 1010 | 13.9 | 0.290 | 0.032 / 0.160 / 0.353 | 0.976 / 1.164 / 1.363 | 17 / 9 / 9 | 0.7, 0.9 |
| 0100 | 1010 | 13.9 | 0.274 | 0.059 / 0.191 / 0.386 | 0.948 / 1.136 / 1.334 | 15 / 6 / 6 | 0.7, 0.9 |
| 0101 | 1010 | 13.9 | 0.261 | 0.080 / 0.214 / 0.410 | 0.927 / 1.115 / 1.314 | 13 / 4 / 4 | 0.7, 0.9 |
| 0110 | 1010 | 13.9 | 0.251 | 0.098 / 0.233 / 0.430 | 0.909 / 1.097 / 1.296 | 12 / 2 / 3 | 0.7, 0.9 |
| 0111 | 1010 | 13.8 | 0.243 | 0.112 / 0.249 / 0.446 | 0.895 / 1.083 / 1.282 | 11 / 1 / 1 | 0.5, 0.7, 0.9 |
| 1000 | 1010 | 13.8 | 0.233 | 0.130 / 0.268 / 0.466 | 0.879 / 1.067 / 1.265 | 10 / -0 / -0 | 0.5, 0.7, 0.9 |
| 1001 | 1010 | 13.7 | 0.224 | 0.147 / 0.286 / 0.484 | 0.863 / 1.051 / 1.250 | 8 / -2 / -2 | 0.5, 0.7, 0.9 |
| 1010 | 1010 | 13.7 | 0.212 | 0.168 / 0.308 / 0.506 | 0.844 / 1.031 / 1.230 | 7 / -4 / -4 | 0.5, 0.7, 0.9 |
| 1011 | 1010 | 13.6 | 0.206 | 0.179 / 0.320 / 0.518 | 0.834 / 1.021 / 1.220 | 6 / -4 / -5 | 0.5, 0.7, 0.9 |
| 1100 | 1010 | 13.6 | 0.200 | 0.192 / 0.333 / 0.531 | 0.822 / 1.009 / 1.208 | 5 / -5 / -6 | 0.5, 0.7, 0.9 |
| 1101 | 1010 | 13.5 | 0.193 | 0.205 / 0.346 / 0.544 | 0.811 / 0.998 / 1.197 | 4 / -6 / -7 | 0.5, 0.7, 0.9 |
| 1110 | 1010 | 13.5 | 0.188 | 0.216 / 0.357 / 0.555 | 0.802 / 0.989 / 1.187 | 4 / -7 / -7 | 0.5, 0.7, 0.9 |
| 1111 | 1010 | 13.4 | 0.183 | 0.224 / 0.366 / 0.564 | 0.794 / 0.981 / 1.180 | 3 / -8 / -8 | 0.5, 0.7, 0.9 |
| 0111 | 0001 | 3.5 | 0.025 | 0.428 / 0.601 / 0.798 | 0.551 / 0.744 / 0.944 | 10 / 3 / 4 | 0.5, 0.7, 0.9 |
| 0111 | 0010 | 4.0 | 0.049 | 0.418 / 0.585 / 0.774 | 0.589 / 0.781 / 0.981 | 12 / 5 / 6 | 0.5, 0.7, 0.9 |
| 0111 | 0011 | 4.8 | 0.074 | 0.403 / 0.561 / 0.756 | 0.625 / 0.816 / 1.016 | 14 / 6 / 6 | 0.5, 0.7, 0.9 |
| 0111 | 0100 | 6.0 | 0.097 | 0.372 / 0.518 / 0.718 | 0.666 / 0.856 / 1.055 | 15 / 5 / 5 | 0.5, 0.7, 0.9 |
| 0111 | 0101 | 7.3 | 0.121 | 0.330 / 0.473 / 0.671 | 0.701 / 0.890 / 1.089 | 14 / 3 / 4 | 0.5, 0.7, 0.9 |
| 0111 | 0110 | 8.6 | 0.145 | 0.287 / 0.429 / 0.627 | 0.739 / 0.927 / 1.127 | 12 / 2 / 3 | 0.5, 0.7, 0.9 |
| 0111 | 0111 | 9.9 | 0.170 | 0.243 / 0.384 / 0.582 | 0.775 / 0.963 / 1.162 | 12 / 2 / 2 | 0.5, 0.7, 0.9 |
| 0111 | 1000 | 11.2 | 0.194 | 0.201 / 0.338 / 0.536 | 0.819 / 1.007 / 1.206 | 11 / 1 / 1 | 0.5, 0.7, 0.9 |
| 0111 | 1001 | 12.5 | 0.219 | 0.155 / 0.293 / 0.491 | 0.855 / 1.043 / 1.242 | 11 / 1 / 1 | 0.5, 0.7, 0.9 |
| 0111 | 1011 | 15.1 | 0.267 | 0.071 / 0.206 / 0.402 | 0.933 / 1.120 / 1.318 | 11 / 1 / 1 | 0.7, 0.9 |
| 0111 | 1100 | 16.4 | 0.290 | 0.034 / 0.164 / 0.359 | 0.973 / 1.160 / 1.358 | 11 / 1 / 1 | 0.7, 0.9 |
| 0111 | 1101 | 17.6 | 0.313 | -0.004 / 0.123 / 0.314 | 1.010 / 1.198 / 1.396 | 11 / 1 / 1 | 0.7, 0.9 |
| 0111 | 1110 | 18.9 | 0.336 | -0.042 / 0.082 / 0.270 | 1.051 / 1.238 / 1.436 | 11 / 1 / 1 | none |
| 0111 | 1111 | 20.2 | 0.359 | -0.078 / 0.043 / 0.226 | 1.089 / 1.277 / 1.474 | 11 / 1 / 1 | none |

### tt, reset 120 nA

| membrane | feedback | interval at 0.7 V (us) | kick at 0.7 V | mem minimum at 0.5 / 0.7 / 0.9 V | mem maximum at 0.5 / 0.7 / 0.9 V | threshold error at 0.5 / 0.7 / 0.9 V (mV) | valid at (V) |
|---|---|---|---|---|---|---|---|
| 0000 | 1010 | 10.9 | 0.339 | -0.082 / 0.034 / 0.208 | 0.944 / 1.132 / 1.330 | 26 / 18 / 19 | none |
| 0001 | 1010 | 11.0 | 0.322 | -0.052 / 0.066 / 0.247 | 0.917 / 1.105 / 1.303 | 23 / 15 / 15 | 0.9 |
| 0010 | 1010 | 11.0 | 0.300 | -0.014 / 0.109 / 0.297 | 0.884 / 1.071 / 1.269 | 19 / 11 / 11 | 0.7, 0.9 |
| 0011 | 1010 | 11.1 | 0.289 | 0.005 / 0.130 / 0.322 | 0.868 / 1.055 / 1.253 | 17 / 9 / 9 | 0.7, 0.9 |
| 0100 | 1010 | 11.1 | 0.273 | 0.033 / 0.161 / 0.355 | 0.845 / 1.033 / 1.231 | 15 / 6 / 6 | 0.7, 0.9 |
| 0101 | 1010 | 11.1 | 0.261 | 0.054 / 0.184 / 0.380 | 0.829 / 1.017 / 1.214 | 13 / 4 / 4 | 0.7, 0.9 |
| 0110 | 1010 | 11.1 | 0.251 | 0.071 / 0.205 / 0.401 | 0.815 / 1.003 / 1.200 | 12 / 2 / 2 | 0.7, 0.9 |
| 0111 | 1010 | 11.1 | 0.243 | 0.086 / 0.221 / 0.418 | 0.804 / 0.992 / 1.189 | 11 / 1 / 1 | 0.7, 0.9 |
| 1000 | 1010 | 11.0 | 0.233 | 0.103 / 0.240 / 0.438 | 0.792 / 0.979 / 1.176 | 10 / -0 / -1 | 0.5, 0.7, 0.9 |
| 1001 | 1010 | 11.0 | 0.224 | 0.120 / 0.258 / 0.457 | 0.779 / 0.966 / 1.164 | 8 / -2 / -2 | 0.5, 0.7, 0.9 |
| 1010 | 1010 | 11.0 | 0.213 | 0.142 / 0.282 / 0.481 | 0.764 / 0.951 / 1.149 | 7 / -4 / -4 | 0.5, 0.7, 0.9 |
| 1011 | 1010 | 11.0 | 0.207 | 0.154 / 0.294 / 0.493 | 0.756 / 0.943 / 1.141 | 6 / -4 / -5 | 0.5, 0.7, 0.9 |
| 1100 | 1010 | 10.9 | 0.200 | 0.166 / 0.308 / 0.507 | 0.747 / 0.934 / 1.132 | 5 / -5 / -6 | 0.5, 0.7, 0.9 |
| 1101 | 1010 | 10.9 | 0.193 | 0.179 / 0.321 / 0.520 | 0.738 / 0.925 / 1.123 | 4 / -6 / -7 | 0.5, 0.7, 0.9 |
| 1110 | 1010 | 10.9 | 0.188 | 0.190 / 0.332 / 0.532 | 0.731 / 0.918 / 1.115 | 4 / -7 / -8 | 0.5, 0.7, 0.9 |
| 1111 | 1010 | 10.8 | 0.183 | 0.199 / 0.342 / 0.541 | 0.725 / 0.911 / 1.109 | 3 / -8 / -8 | 0.5, 0.7, 0.9 |
| 0111 | 0001 | 3.8 | 0.026 | 0.367 / 0.550 / 0.749 | 0.548 / 0.738 / 0.937 | 14 / 4 / 3 | 0.5, 0.7, 0.9 |
| 0111 | 0010 | 4.6 | 0.050 | 0.339 / 0.516 / 0.713 | 0.567 / 0.757 / 0.956 | 13 / 2 / 2 | 0.5, 0.7, 0.9 |
| 0111 | 0011 | 5.4 | 0.074 | 0.317 / 0.478 / 0.676 | 0.587 / 0.776 / 0.975 | 12 / 2 / 1 | 0.5, 0.7, 0.9 |
| 0111 | 0100 | 6.1 | 0.097 | 0.295 / 0.445 / 0.638 | 0.613 / 0.802 / 1.000 | 12 / 1 / 1 | 0.5, 0.7, 0.9 |
| 0111 | 0101 | 6.7 | 0.121 | 0.272 / 0.419 / 0.601 | 0.638 / 0.827 / 1.025 | 11 / 1 / 1 | 0.5, 0.7, 0.9 |
| 0111 | 0110 | 7.3 | 0.146 | 0.241 / 0.390 / 0.574 | 0.669 / 0.858 / 1.056 | 11 / 1 / 1 | 0.5, 0.7, 0.9 |
| 0111 | 0111 | 8.1 | 0.171 | 0.205 / 0.355 / 0.545 | 0.696 / 0.884 / 1.082 | 11 / 1 / 1 | 0.5, 0.7, 0.9 |
| 0111 | 1000 | 9.0 | 0.195 | 0.166 / 0.312 / 0.509 | 0.743 / 0.931 / 1.130 | 11 / 1 / 1 | 0.5, 0.7, 0.9 |
| 0111 | 1001 | 10.1 | 0.219 | 0.126 / 0.265 / 0.465 | 0.769 / 0.957 / 1.154 | 11 / 1 / 1 | 0.5, 0.7, 0.9 |
| 0111 | 1011 | 12.0 | 0.267 | 0.047 / 0.178 / 0.372 | 0.832 / 1.018 / 1.216 | 11 / 1 / 1 | 0.7, 0.9 |
| 0111 | 1100 | 12.9 | 0.289 | 0.011 / 0.137 / 0.330 | 0.870 / 1.056 / 1.254 | 11 / 1 / 1 | 0.7, 0.9 |
| 0111 | 1101 | 13.9 | 0.312 | -0.026 / 0.097 / 0.286 | 0.899 / 1.086 / 1.283 | 11 / 1 / 1 | 0.9 |
| 0111 | 1110 | 14.8 | 0.334 | -0.063 / 0.057 / 0.242 | 0.936 / 1.122 / 1.319 | 11 / 1 / 1 | none |
| 0111 | 1111 | 15.8 | 0.356 | -0.098 / 0.020 / 0.198 | 0.967 / 1.153 / 1.350 | 11 / 1 / 1 | none |

The other corners' tables are in `doc/data/codes.csv`.

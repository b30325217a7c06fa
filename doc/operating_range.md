# Operating range

The neuron's interval is set by the driven feedback capacitance, the supply and the net currents in its two phases, so it depends on the input in a way that a single test point does not show. The reset phase lasts `Cfb · vdd / (Irst − In)`, which makes the interval shortest near `In = Irst / 2` and lets `fire` latch high once `In` reaches `Irst`. The codes set the size of the kick, and with it how far the membrane swings around `vthr`. The two sweeps below map both limits, and the datasheet's operating rule and code table are taken from them.

Every figure here comes from `signoff sim` on the flat Magic extraction (capacitance only) of the drawn neuron. The tables are also kept as CSV files in `doc/data/` (`rate.csv`, `rate_summary.csv`, `codes.csv`), which `make rate` and `make codes` copy there.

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

The rate bench runs the test codes (membrane 0111, feedback 1010), a 5 nA leak and `vthr` = 0.7 V, with the input `Isyn` from 5 to 150 nA at reset currents of 60 and 120 nA. The net charging current is `In = Isyn − 5 nA`. The tables were made by `make rate JOBS=3`, which runs

```
signoff sim signoff/neuron.toml rate --corner tt,ss_cold,ff_hot --at reset=60,120 -j 3 --out build/rate
python3 scripts/sweep_tables.py rate build/rate
```

and took 5.6 minutes on 3 cores (six runs of 15 points each).

### Steady interval (us)

| input (nA) | tt, 60 nA | tt, 120 nA | ss_cold, 60 nA | ss_cold, 120 nA | ff_hot, 60 nA | ff_hot, 120 nA |
|---|---|---|---|---|---|---|
| 5 | silent | silent | silent | silent | silent | silent |
| 10 | 41.9 | 42.6 | 45.1 | 45.9 | 38.3 | 43.0 |
| 15 | 23.4 | 22.6 | 25.1 | 24.4 | 21.6 | 22.5 |
| 20 | 17.6 | 16.1 | 18.7 | 17.3 | 16.3 | 15.7 |
| 30 | 13.9 | 11.1 | 14.5 | 11.8 | 13.1 | 10.5 |
| 40 | 14.1 | 9.2 | 14.5 | 9.6 | 13.5 | 8.7 |
| 50 | 18.1 | 8.4 | 18.1 | 8.7 | 17.8 | 8.0 |
| 60 | 38.6 | 8.1 | 34.9 | 8.4 | 41.2 | 7.9 |
| 70 | latched | 8.4 | latched | 8.5 | latched | 8.3 |
| 80 | latched | 9.1 | latched | 9.1 | latched | 9.0 |
| 100 | latched | 12.9 | latched | 12.4 | latched | 13.4 |
| 120 | latched | 38.2 | latched | 31.4 | latched | 45.2 |
| 130 | latched | latched | latched | latched | latched | latched |
| 140 | latched | latched | latched | latched | latched | latched |
| 150 | latched | latched | latched | latched | latched | latched |

### Threshold error (mV)

| input (nA) | tt, 60 nA | tt, 120 nA | ss_cold, 60 nA | ss_cold, 120 nA | ff_hot, 60 nA | ff_hot, 120 nA |
|---|---|---|---|---|---|---|
| 5 | silent | silent | silent | silent | silent | silent |
| 10 | -28 | -28 | -28 | -28 | -27 | -27 |
| 15 | -20 | -20 | -22 | -22 | -18 | -18 |
| 20 | -13 | -13 | -16 | -16 | -9 | -9 |
| 30 | 2 | 2 | -5 | -5 | 9 | 9 |
| 40 | 17 | 17 | 8 | 8 | 28 | 28 |
| 50 | 34 | 33 | 22 | 22 | 49 | 48 |
| 60 | 51 | 50 | 36 | 35 | 71 | 70 |
| 70 | latched | 67 | latched | 49 | latched | 91 |
| 80 | latched | 84 | latched | 62 | latched | 110 |
| 100 | latched | 112 | latched | 85 | latched | 145 |
| 120 | latched | 134 | latched | 102 | latched | 171 |
| 130 | latched | latched | latched | latched | latched | latched |
| 140 | latched | latched | latched | latched | latched | latched |
| 150 | latched | latched | latched | latched | latched | latched |

### Shortest interval and latch

| corner | reset (nA) | input of the shortest interval (nA) | shortest interval (us) | smallest latching input (nA) |
|---|---|---|---|---|
| tt | 60 | 30 | 13.9 | 70 |
| tt | 120 | 60 | 8.1 | 130 |
| ss_cold | 60 | 40 | 14.5 | 70 |
| ss_cold | 120 | 60 | 8.4 | 130 |
| ff_hot | 60 | 30 | 13.1 | 70 |
| ff_hot | 120 | 60 | 7.9 | 130 |

The interval is shortest where the equations put it, at `Isyn` = 35 nA for a 60 nA reset and 65 nA for 120 nA. At 60 nA reset the 30 and 40 nA points lie within 0.6 us of each other at every corner, so the minimum is flat and the grid cannot place it closer. Past the minimum the rate falls with the input: at 60 nA reset and tt the interval grows from 13.9 us at 30 nA to 38.6 us at 60 nA. The neuron therefore keeps a rising rate only while `Irst ≥ 2 · In`, which is the datasheet's operating rule.

`fire` latches at the first grid point with `In ≥ Irst` (70 nA of input for a 60 nA reset, 130 nA for 120 nA) at every corner. One grid point below, with only 5 nA of net reset current, the neuron still fires every 31 to 45 us. The grid brackets the latch between 60 and 70 nA, and between 120 and 130 nA, of input.

At low input the interval grows slightly with the reset current (41.9 against 42.6 us at 10 nA and tt, 38.3 against 43.0 us at ff_hot). This is the `toff · (1 + Ir / In)` term of the interval equation, which weighs 12 times at 60 nA and 24 times at 120 nA.

The threshold error depends on the input and not on the reset, because it is set by the slope of the rising ramp. It runs from −28 mV at 10 nA to +134 mV at 120 nA at tt, and to +171 mV at ff_hot. It stays within ±40 mV from 10 to 50 nA of input at tt, 10 to 60 nA at ss_cold and 10 to 40 nA at ff_hot. The silent point at 5 nA has `In` = 0.

## Codes and threshold

The code bench runs the test input (`Isyn` = 30 nA, leak 5 nA) at reset 60 and 120 nA and at `vthr` = 0.5, 0.7 and 0.9 V. It steps every membrane code at feedback code 1010, and every feedback code from 0001 to 1111 at membrane code 0111. A pair is valid when it fires regularly, its membrane minimum stays above 0.1 V and `vthr` plus the kick (in volts) stays below vdd − 0.3 V. The tables were made by `make codes CODES_CORNERS=tt,ss_cold,ff_hot JOBS=5`, which runs

```
signoff sim signoff/neuron.toml codes --corner tt,ss_cold,ff_hot --at threshold=0.5,0.7,0.9 --at reset=60,120 -j 5 --out build/codes/tt_ss_cold_ff_hot
python3 scripts/sweep_tables.py codes build/codes
```

and took 17.5 minutes on 5 cores (18 runs of 30 points). `make codes` runs tt alone by default. `build/codes.md` also holds one table for each corner, reset and threshold with the outcome of every point.

### Valid codes

| corner | reset (nA) | vthr (V) | membrane codes at feedback 1010 | feedback codes at membrane 0111 |
|---|---|---|---|---|
| tt | 60 | 0.5 | 0111 to 1111 | 0001 to 1010 |
| tt | 60 | 0.7 | 0010 to 1111 | 0001 to 1101 |
| tt | 60 | 0.9 | 0001 to 1111 | 0001 to 1101 |
| tt | 120 | 0.5 | 1001 to 1111 | 0001 to 1001 |
| tt | 120 | 0.7 | 0010 to 1111 | 0001 to 1100 |
| tt | 120 | 0.9 | 0001 to 1111 | 0001 to 1101 |
| ss_cold | 60 | 0.5 | 0111 to 1111 | 0010 to 1010 |
| ss_cold | 60 | 0.7 | 0001 to 1111 | 0001 to 1110 |
| ss_cold | 60 | 0.9 | 0111 to 1111 | 0001 to 1010 |
| ss_cold | 120 | 0.5 | 1001 to 1111 | 0001 to 1001 |
| ss_cold | 120 | 0.7 | 0010 to 1111 | 0001 to 1101 |
| ss_cold | 120 | 0.9 | 0110 to 1111 | 0001 to 1010 |
| ff_hot | 60 | 0.5 | 0101 to 1111 | 0001 to 1010 |
| ff_hot | 60 | 0.7 | 0010 to 1111 | 0001 to 1101 |
| ff_hot | 60 | 0.9 | 0000 to 1111 | 0001 to 1111 |
| ff_hot | 120 | 0.5 | 1001 to 1111 | 0001 to 1001 |
| ff_hot | 120 | 0.7 | 0011 to 1111 | 0001 to 1100 |
| ff_hot | 120 | 0.9 | 0001 to 1111 | 0001 to 1111 |
| every corner and both resets | | 0.5 | 1001 to 1111 | 0010 to 1001 |
| every corner and both resets | | 0.7 | 0011 to 1111 | 0001 to 1100 |
| every corner and both resets | | 0.9 | 0111 to 1111 | 0001 to 1010 |

Every point fired, and all but two fired regularly. The intervals of feedback code 0001 at ss_cold, 60 nA reset and `vthr` = 0.5 V, and of membrane code 0000 at ff_hot, 120 nA and 0.9 V, differ by more than 5 %, so both are listed as irregular and not valid.

The membrane limit bounds the codes at low `vthr` and at the larger reset, and the `vthr` + kick limit bounds them at 0.9 V, most at ss_cold, where vdd − 0.3 V is only 1.32 V. At the test setting (0111, 1010) the membrane minimum at `vthr` = 0.5 V is 0.112, 0.106 and 0.140 V at 60 nA of reset (tt, ss_cold, ff_hot), but 0.083, 0.080 and 0.080 V at 120 nA, so the test setting is valid at 0.7 and 0.9 V over the whole reset range, and at 0.5 V only up to 60 nA of reset. Note that the minimum does not move one for one with `vthr` between 0.5 and 0.7 V (0.112 against 0.249 V at tt), so the valid range of `vthr` below 0.7 V cannot be interpolated from these three thresholds.

The kick runs from 0.024 of vdd at feedback code 0001 to 0.37 at 1111, and from 0.17 to 0.37 over the membrane codes. The interval barely follows the membrane code, because `Ctot` cancels from it, and grows with the feedback code from about 3 to 21 us. The threshold error at the test input stays within −12 to +37 mV over every code, threshold, reset and corner. It is largest for the smallest membrane codes, whose smaller `Ctot` makes the ramp steeper, and at ff_hot, and it is larger at `vthr` = 0.5 V than at 0.7 or 0.9 V.

### tt, reset 60 nA

| membrane | feedback | interval at 0.7 V (us) | kick at 0.7 V | mem minimum at 0.5 / 0.7 / 0.9 V | mem maximum at 0.5 / 0.7 / 0.9 V | threshold error at 0.5 / 0.7 / 0.9 V (mV) | valid at (V) |
|---|---|---|---|---|---|---|---|
| 0000 | 1010 | 14.0 | 0.342 | -0.055 / 0.062 / 0.242 | 1.074 / 1.263 / 1.462 | 26 / 19 / 19 | none |
| 0001 | 1010 | 14.0 | 0.324 | -0.026 / 0.095 / 0.281 | 1.040 / 1.228 / 1.427 | 23 / 15 / 16 | 0.9 |
| 0010 | 1010 | 14.0 | 0.301 | 0.013 / 0.138 / 0.330 | 0.997 / 1.186 / 1.385 | 20 / 11 / 12 | 0.7, 0.9 |
| 0011 | 1010 | 14.0 | 0.289 | 0.032 / 0.160 / 0.353 | 0.977 / 1.165 / 1.364 | 18 / 9 / 10 | 0.7, 0.9 |
| 0100 | 1010 | 14.0 | 0.273 | 0.059 / 0.191 / 0.386 | 0.949 / 1.137 / 1.336 | 16 / 7 / 7 | 0.7, 0.9 |
| 0101 | 1010 | 14.0 | 0.261 | 0.079 / 0.214 / 0.410 | 0.928 / 1.116 / 1.315 | 14 / 5 / 5 | 0.7, 0.9 |
| 0110 | 1010 | 13.9 | 0.251 | 0.097 / 0.233 / 0.430 | 0.911 / 1.099 / 1.297 | 13 / 3 / 3 | 0.7, 0.9 |
| 0111 | 1010 | 13.9 | 0.243 | 0.112 / 0.249 / 0.446 | 0.897 / 1.084 / 1.283 | 12 / 2 / 2 | 0.5, 0.7, 0.9 |
| 1000 | 1010 | 13.8 | 0.233 | 0.129 / 0.268 / 0.465 | 0.880 / 1.068 / 1.267 | 10 / 0 / 0 | 0.5, 0.7, 0.9 |
| 1001 | 1010 | 13.8 | 0.224 | 0.146 / 0.286 / 0.483 | 0.865 / 1.052 / 1.251 | 9 / -1 / -1 | 0.5, 0.7, 0.9 |
| 1010 | 1010 | 13.7 | 0.212 | 0.167 / 0.308 / 0.506 | 0.845 / 1.032 / 1.231 | 7 / -3 / -3 | 0.5, 0.7, 0.9 |
| 1011 | 1010 | 13.7 | 0.206 | 0.179 / 0.320 / 0.518 | 0.835 / 1.022 / 1.221 | 7 / -4 / -4 | 0.5, 0.7, 0.9 |
| 1100 | 1010 | 13.6 | 0.200 | 0.191 / 0.333 / 0.531 | 0.823 / 1.011 / 1.209 | 6 / -5 / -5 | 0.5, 0.7, 0.9 |
| 1101 | 1010 | 13.6 | 0.193 | 0.204 / 0.346 / 0.544 | 0.812 / 0.999 / 1.198 | 5 / -6 / -6 | 0.5, 0.7, 0.9 |
| 1110 | 1010 | 13.5 | 0.187 | 0.214 / 0.357 / 0.555 | 0.803 / 0.990 / 1.189 | 4 / -7 / -7 | 0.5, 0.7, 0.9 |
| 1111 | 1010 | 13.5 | 0.183 | 0.223 / 0.366 / 0.564 | 0.795 / 0.982 / 1.181 | 4 / -7 / -8 | 0.5, 0.7, 0.9 |
| 0111 | 0001 | 3.5 | 0.025 | 0.426 / 0.599 / 0.796 | 0.550 / 0.742 / 0.942 | 9 / 1 / 2 | 0.5, 0.7, 0.9 |
| 0111 | 0010 | 4.1 | 0.049 | 0.415 / 0.580 / 0.768 | 0.588 / 0.779 / 0.979 | 11 / 3 / 3 | 0.5, 0.7, 0.9 |
| 0111 | 0011 | 4.8 | 0.074 | 0.399 / 0.559 / 0.750 | 0.625 / 0.814 / 1.014 | 12 / 3 / 3 | 0.5, 0.7, 0.9 |
| 0111 | 0100 | 6.0 | 0.097 | 0.369 / 0.518 / 0.718 | 0.665 / 0.854 / 1.053 | 13 / 3 / 3 | 0.5, 0.7, 0.9 |
| 0111 | 0101 | 7.3 | 0.121 | 0.327 / 0.472 / 0.670 | 0.701 / 0.889 / 1.089 | 12 / 2 / 2 | 0.5, 0.7, 0.9 |
| 0111 | 0110 | 8.7 | 0.145 | 0.284 / 0.427 / 0.626 | 0.739 / 0.928 / 1.127 | 12 / 2 / 2 | 0.5, 0.7, 0.9 |
| 0111 | 0111 | 10.0 | 0.170 | 0.240 / 0.383 / 0.581 | 0.776 / 0.964 / 1.163 | 12 / 2 / 2 | 0.5, 0.7, 0.9 |
| 0111 | 1000 | 11.3 | 0.194 | 0.198 / 0.338 / 0.536 | 0.820 / 1.009 / 1.208 | 12 / 2 / 2 | 0.5, 0.7, 0.9 |
| 0111 | 1001 | 12.6 | 0.219 | 0.154 / 0.293 / 0.491 | 0.856 / 1.045 / 1.243 | 12 / 2 / 2 | 0.5, 0.7, 0.9 |
| 0111 | 1011 | 15.2 | 0.267 | 0.071 / 0.206 / 0.402 | 0.934 / 1.121 / 1.320 | 12 / 2 / 2 | 0.7, 0.9 |
| 0111 | 1100 | 16.4 | 0.290 | 0.034 / 0.164 / 0.359 | 0.974 / 1.161 / 1.360 | 12 / 2 / 2 | 0.7, 0.9 |
| 0111 | 1101 | 17.7 | 0.313 | -0.004 / 0.122 / 0.314 | 1.012 / 1.199 / 1.397 | 12 / 2 / 2 | 0.7, 0.9 |
| 0111 | 1110 | 19.0 | 0.336 | -0.042 / 0.082 / 0.270 | 1.052 / 1.239 / 1.437 | 12 / 2 / 2 | none |
| 0111 | 1111 | 20.3 | 0.358 | -0.078 / 0.043 / 0.226 | 1.091 / 1.278 / 1.476 | 12 / 2 / 2 | none |

### tt, reset 120 nA

| membrane | feedback | interval at 0.7 V (us) | kick at 0.7 V | mem minimum at 0.5 / 0.7 / 0.9 V | mem maximum at 0.5 / 0.7 / 0.9 V | threshold error at 0.5 / 0.7 / 0.9 V (mV) | valid at (V) |
|---|---|---|---|---|---|---|---|
| 0000 | 1010 | 11.0 | 0.339 | -0.084 / 0.032 / 0.208 | 0.946 / 1.134 / 1.332 | 26 / 19 / 19 | none |
| 0001 | 1010 | 11.1 | 0.322 | -0.056 / 0.064 / 0.247 | 0.919 / 1.107 / 1.305 | 23 / 15 / 16 | 0.9 |
| 0010 | 1010 | 11.1 | 0.300 | -0.018 / 0.107 / 0.297 | 0.885 / 1.073 / 1.271 | 20 / 11 / 11 | 0.7, 0.9 |
| 0011 | 1010 | 11.1 | 0.289 | 0.002 / 0.129 / 0.321 | 0.869 / 1.057 / 1.255 | 18 / 9 / 9 | 0.7, 0.9 |
| 0100 | 1010 | 11.1 | 0.273 | 0.030 / 0.160 / 0.355 | 0.847 / 1.035 / 1.232 | 16 / 7 / 7 | 0.7, 0.9 |
| 0101 | 1010 | 11.1 | 0.261 | 0.050 / 0.183 / 0.380 | 0.830 / 1.018 / 1.216 | 14 / 5 / 5 | 0.7, 0.9 |
| 0110 | 1010 | 11.1 | 0.251 | 0.068 / 0.203 / 0.401 | 0.817 / 1.004 / 1.202 | 13 / 3 / 3 | 0.7, 0.9 |
| 0111 | 1010 | 11.1 | 0.243 | 0.083 / 0.219 / 0.418 | 0.806 / 0.993 / 1.191 | 12 / 2 / 2 | 0.7, 0.9 |
| 1000 | 1010 | 11.1 | 0.234 | 0.100 / 0.239 / 0.438 | 0.793 / 0.980 / 1.178 | 10 / 0 / 0 | 0.7, 0.9 |
| 1001 | 1010 | 11.1 | 0.225 | 0.117 / 0.257 / 0.457 | 0.780 / 0.968 / 1.165 | 9 / -1 / -1 | 0.5, 0.7, 0.9 |
| 1010 | 1010 | 11.1 | 0.213 | 0.138 / 0.281 / 0.481 | 0.765 / 0.952 / 1.150 | 7 / -3 / -3 | 0.5, 0.7, 0.9 |
| 1011 | 1010 | 11.0 | 0.207 | 0.150 / 0.293 / 0.493 | 0.757 / 0.944 / 1.142 | 7 / -4 / -4 | 0.5, 0.7, 0.9 |
| 1100 | 1010 | 11.0 | 0.200 | 0.163 / 0.307 / 0.507 | 0.748 / 0.935 / 1.133 | 6 / -5 / -5 | 0.5, 0.7, 0.9 |
| 1101 | 1010 | 11.0 | 0.194 | 0.175 / 0.320 / 0.521 | 0.739 / 0.926 / 1.124 | 5 / -6 / -6 | 0.5, 0.7, 0.9 |
| 1110 | 1010 | 10.9 | 0.188 | 0.186 / 0.331 / 0.532 | 0.732 / 0.919 / 1.117 | 4 / -7 / -7 | 0.5, 0.7, 0.9 |
| 1111 | 1010 | 10.9 | 0.183 | 0.196 / 0.341 / 0.542 | 0.726 / 0.913 / 1.110 | 4 / -7 / -8 | 0.5, 0.7, 0.9 |
| 0111 | 0001 | 3.9 | 0.026 | 0.361 / 0.545 / 0.743 | 0.547 / 0.737 / 0.937 | 13 / 2 / 2 | 0.5, 0.7, 0.9 |
| 0111 | 0010 | 4.7 | 0.050 | 0.331 / 0.510 / 0.709 | 0.567 / 0.757 / 0.956 | 12 / 2 / 2 | 0.5, 0.7, 0.9 |
| 0111 | 0011 | 5.5 | 0.074 | 0.307 / 0.474 / 0.672 | 0.588 / 0.777 / 0.976 | 12 / 2 / 1 | 0.5, 0.7, 0.9 |
| 0111 | 0100 | 6.3 | 0.097 | 0.284 / 0.438 / 0.634 | 0.614 / 0.803 / 1.002 | 12 / 2 / 1 | 0.5, 0.7, 0.9 |
| 0111 | 0101 | 7.0 | 0.122 | 0.262 / 0.409 / 0.594 | 0.640 / 0.828 / 1.027 | 12 / 2 / 1 | 0.5, 0.7, 0.9 |
| 0111 | 0110 | 7.6 | 0.146 | 0.234 / 0.381 / 0.563 | 0.671 / 0.859 / 1.058 | 12 / 2 / 2 | 0.5, 0.7, 0.9 |
| 0111 | 0111 | 8.3 | 0.171 | 0.200 / 0.350 / 0.535 | 0.698 / 0.886 / 1.084 | 12 / 2 / 2 | 0.5, 0.7, 0.9 |
| 0111 | 1000 | 9.1 | 0.195 | 0.162 / 0.311 / 0.503 | 0.745 / 0.933 / 1.131 | 12 / 2 / 2 | 0.5, 0.7, 0.9 |
| 0111 | 1001 | 10.1 | 0.219 | 0.122 / 0.265 / 0.464 | 0.770 / 0.958 / 1.156 | 12 / 2 / 2 | 0.5, 0.7, 0.9 |
| 0111 | 1011 | 12.1 | 0.267 | 0.044 / 0.176 / 0.371 | 0.833 / 1.020 / 1.218 | 12 / 2 / 2 | 0.7, 0.9 |
| 0111 | 1100 | 13.0 | 0.289 | 0.008 / 0.135 / 0.328 | 0.871 / 1.058 / 1.256 | 12 / 2 / 2 | 0.7, 0.9 |
| 0111 | 1101 | 14.0 | 0.312 | -0.030 / 0.095 / 0.283 | 0.901 / 1.087 / 1.284 | 12 / 2 / 2 | 0.9 |
| 0111 | 1110 | 14.9 | 0.334 | -0.067 / 0.056 / 0.240 | 0.938 / 1.123 / 1.321 | 12 / 2 / 2 | none |
| 0111 | 1111 | 15.9 | 0.355 | -0.102 / 0.018 / 0.196 | 0.969 / 1.154 / 1.352 | 12 / 2 / 2 | none |

The other corners' tables are in `doc/data/codes.csv`.

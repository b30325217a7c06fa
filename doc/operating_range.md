# Operating range

The neuron's interval is set by the driven feedback capacitance, the supply and the net currents in its two phases, so it depends on the input in a way that a single test point does not show. The reset phase lasts `Cfb · vdd / (Irst − In)`, which makes the interval shortest near `In = Irst / 2` and lets `fire` latch high once `In` reaches `Irst`. The codes set the size of the kick, and with it how far the membrane swings around `vthr`. The two sweeps below map both limits, and the datasheet's operating rule and code table are taken from them.

Every figure here comes from `signoff sim` on the schematic top level `cells/neuron.spice`, with each leaf block simulated from its own Magic extraction and no top-level wiring. The tables will be rerun on the flat extraction once the whole neuron is drawn.

## How a point is measured

Each point is one transient inside a single ngspice run per corner and setting (the rate deck loops over the inputs, the codes deck over the code pairs). The membrane starts 50 mV under `vthr` and the run stops at the fifth spike. The first spike comes from that start and is left out, so the interval is the mean of the three steady intervals from the second to the fifth spike. A point whose three intervals differ by more than 5 % is printed as irregular (one code point did).

A run also stops once the membrane has moved by less than 1 mV in 10 us. With `spike` high the point is latched, with `spike` low it is silent. A point that reaches neither state nor five spikes within 400 us (rate) or 150 us (codes) is printed as having no steady interval, and no figure is given for it (none occurred).

| figure | how it is read |
|---|---|
| interval | mean of the three intervals from the second to the fifth spike, `spike` rising through mid-supply |
| threshold error | `mem` less `vthr` at each rising crossing of `v(xn.cmp_out)` through mid-supply, averaged over the crossings of spikes 2 to 5 |
| kick | step of `mem` at the falling edge of `fire` over vdd, as `kick_share` in `benches/measure.py` reads it, averaged over the falling edges after spikes 2 to 4 (when `fire` is high for under 3 us, the reset ramp is taken from the second half of the high phase) |
| membrane minimum and maximum | lowest and highest `mem` from the second to the fifth spike |

## Rate against input

The rate bench runs the test codes (membrane 0111, feedback 1010), a 5 nA leak and `vthr` = 0.7 V, with the input `Isyn` from 5 to 150 nA at reset currents of 60 and 120 nA. The net charging current is `In = Isyn − 5 nA`. The tables were made by `make rate`, which runs

```
signoff sim signoff/neuron.toml rate --corner tt,ss_cold,ff_hot --at reset=60,120 -j 2 --out build/rate
python3 scripts/sweep_tables.py rate build/rate
```

and took 7.5 minutes on 2 cores (six runs of 15 points each).

### Steady interval (us)

| input (nA) | tt, 60 nA | tt, 120 nA | ss_cold, 60 nA | ss_cold, 120 nA | ff_hot, 60 nA | ff_hot, 120 nA |
|---|---|---|---|---|---|---|
| 5 | silent | silent | silent | silent | silent | silent |
| 10 | 41.9 | 42.5 | 45.2 | 45.8 | 38.3 | 42.5 |
| 15 | 23.4 | 22.6 | 25.1 | 24.4 | 21.5 | 22.2 |
| 20 | 17.6 | 16.1 | 18.7 | 17.2 | 16.3 | 15.5 |
| 30 | 13.9 | 11.1 | 14.5 | 11.7 | 13.0 | 10.4 |
| 40 | 14.1 | 9.2 | 14.5 | 9.6 | 13.4 | 8.6 |
| 50 | 18.0 | 8.3 | 18.0 | 8.6 | 17.7 | 8.0 |
| 60 | 38.3 | 8.1 | 34.7 | 8.3 | 40.9 | 7.9 |
| 70 | latched | 8.3 | latched | 8.4 | latched | 8.2 |
| 80 | latched | 9.0 | latched | 9.0 | latched | 8.9 |
| 100 | latched | 12.7 | latched | 12.3 | latched | 13.2 |
| 120 | latched | 37.6 | latched | 31.0 | latched | 44.3 |
| 130 | latched | latched | latched | latched | latched | latched |
| 140 | latched | latched | latched | latched | latched | latched |
| 150 | latched | latched | latched | latched | latched | latched |

### Threshold error (mV)

| input (nA) | tt, 60 nA | tt, 120 nA | ss_cold, 60 nA | ss_cold, 120 nA | ff_hot, 60 nA | ff_hot, 120 nA |
|---|---|---|---|---|---|---|
| 5 | silent | silent | silent | silent | silent | silent |
| 10 | -28 | -28 | -28 | -28 | -27 | -27 |
| 15 | -20 | -20 | -22 | -22 | -17 | -17 |
| 20 | -13 | -13 | -16 | -16 | -9 | -9 |
| 30 | 2 | 2 | -4 | -4 | 10 | 10 |
| 40 | 18 | 18 | 9 | 9 | 29 | 29 |
| 50 | 34 | 34 | 22 | 22 | 50 | 49 |
| 60 | 52 | 51 | 36 | 36 | 73 | 71 |
| 70 | latched | 68 | latched | 49 | latched | 93 |
| 80 | latched | 85 | latched | 62 | latched | 112 |
| 100 | latched | 113 | latched | 85 | latched | 146 |
| 120 | latched | 134 | latched | 101 | latched | 172 |
| 130 to 150 | latched | latched | latched | latched | latched | latched |

### Shortest interval and latch

| corner | reset (nA) | input of the shortest interval (nA) | shortest interval (us) | smallest latching input (nA) |
|---|---|---|---|---|
| tt | 60 | 30 | 13.9 | 70 |
| tt | 120 | 60 | 8.1 | 130 |
| ss_cold | 60 | 40 | 14.5 | 70 |
| ss_cold | 120 | 60 | 8.3 | 130 |
| ff_hot | 60 | 30 | 13.0 | 70 |
| ff_hot | 120 | 60 | 7.9 | 130 |

The interval is shortest where the equations put it, at `Isyn` = 35 nA for a 60 nA reset and 65 nA for 120 nA. At 60 nA reset the 30 and 40 nA points lie within 0.6 us of each other at every corner, so the minimum is flat and the grid cannot place it closer. Past the minimum the rate falls with the input: at 60 nA reset and tt the interval grows from 13.9 us at 30 nA to 38.3 us at 60 nA. The neuron therefore keeps a rising rate only while `Irst ≥ 2 · In`, which is the datasheet's operating rule.

`fire` latches at the first grid point with `In ≥ Irst` (70 nA for a 60 nA reset, 130 nA for 120 nA) at every corner. One grid point below, with only 5 nA of net reset current, the neuron still fires every 31 to 44 us. The grid brackets the latch between 60 and 70 nA, and between 120 and 130 nA, of input.

At low input the interval grows slightly with the reset current (41.9 against 42.5 us at 10 nA and tt, 38.3 against 42.5 us at ff_hot). This is the `toff · (1 + Ir / In)` term of the interval equation, which weighs 12 times at 60 nA and 24 times at 120 nA.

The threshold error depends on the input and not on the reset, because it is set by the slope of the rising ramp. It runs from −28 mV at 10 nA to +134 mV at 120 nA at tt, and to +172 mV at ff_hot. It stays within ±40 mV from 10 to 50 nA of input at tt, 10 to 60 nA at ss_cold and 10 to 40 nA at ff_hot. The silent point at 5 nA has `In` = 0.

## Codes and threshold

The code bench runs the test input (`Isyn` = 30 nA, leak 5 nA, reset 60 nA) at `vthr` = 0.5, 0.7 and 0.9 V. It steps every membrane code at feedback code 1010, and every feedback code from 0001 to 1111 at membrane code 0111. A pair is valid when it fires regularly, its membrane minimum stays above 0.1 V and `vthr` plus the kick (in volts) stays below vdd − 0.3 V. The tables were made by `make codes` at tt and then by `make codes CODES_CORNERS=ss_cold,ff_hot`, which run

```
signoff sim signoff/neuron.toml codes --corner tt --at threshold=0.5,0.7,0.9 -j 2 --out build/codes/tt
signoff sim signoff/neuron.toml codes --corner ss_cold,ff_hot --at threshold=0.5,0.7,0.9 -j 2 --out build/codes/ss_cold_ff_hot
python3 scripts/sweep_tables.py codes build/codes
```

The tt run took 8.6 minutes on 2 cores (three runs of 30 points) and the other two corners 13.3 minutes. `make codes` runs tt alone by default, because all three corners together take about 22 minutes. `build/codes.md` also holds one table for each corner and threshold with the outcome of every point.

### Valid codes

| corner | vthr (V) | membrane codes at feedback 1010 | feedback codes at membrane 0111 |
|---|---|---|---|
| tt | 0.5 | 1000 to 1111 | 0001 to 1001 |
| tt | 0.7 | 0010 to 1111 | 0001 to 1101 |
| tt | 0.9 | 0010 to 1111 | 0001 to 1101 |
| ss_cold | 0.5 | 1000 to 1111 | 0010 to 1001 |
| ss_cold | 0.7 | 0001 to 1111 | 0001 to 1110 |
| ss_cold | 0.9 | 0111 to 1111 | 0001 to 1010 |
| ff_hot | 0.5 | 0110 to 1111 | 0001 to 1010 |
| ff_hot | 0.7 | 0010 to 1111 | 0001 to 1100 |
| ff_hot | 0.9 | 0000 to 1111 | 0001 to 1111 |
| all three | 0.5 | 1000 to 1111 | 0010 to 1001 |
| all three | 0.7 | 0010 to 1111 | 0001 to 1100 |
| all three | 0.9 | 0111 to 1111 | 0001 to 1010 |

Every point fired, and all but one fired regularly. The exception is feedback code 0001 at ss_cold and `vthr` = 0.5 V, whose intervals alternate (2.86, 2.17 and 2.75 us). A longer run of that point alone showed the alternation dying away slowly, still 2.61 against 2.38 us after 13 intervals, so it is listed as irregular and not valid.

The membrane limit bounds the codes at low `vthr`, and the `vthr` + kick limit bounds them at 0.9 V, most at ss_cold, where vdd − 0.3 V is only 1.32 V. Both the minimum and the maximum of the membrane move one for one with `vthr`, so the valid range of `vthr` at a code pair follows from the tables. At the test setting (0111, 1010) the minimum is 0.099 V at tt and 0.096 V at ss_cold for `vthr` = 0.5 V, which misses the 0.1 V rule by a few millivolts, and `vthr` + kick at 0.9 V and ss_cold is 1.317 V against 1.32 V. The test setting is therefore valid for `vthr` from about 0.51 to 0.90 V at all three corners, an estimate from the 1:1 shift between the three thresholds that were run.

These limits hold at 60 nA of reset. The membrane minimum falls with the reset current by about `ΔIr · toff / Ctot`, some 40 mV more at 120 nA, so the datasheet's code table needs this sweep at 120 nA before it covers the whole reset range (not run yet).

The kick runs from 0.025 of vdd at feedback code 0001 to 0.38 at 1111, and from 0.18 to 0.38 over the membrane codes. It grows a little with `vthr`, most at the smallest membrane codes (0.339 to 0.365 from 0.5 to 0.9 V at code 0000 and tt). The interval barely follows the membrane code (13.5 to 14.0 us at tt and 0.7 V), because `Ctot` cancels from it, and grows with the feedback code from 3.4 to 20.2 us. The threshold error at the test input stays within −12 to +38 mV over every code, threshold and corner. It is largest for the smallest membrane codes, whose smaller `Ctot` makes the ramp steeper, and at ff_hot, and it is larger at `vthr` = 0.5 V than at 0.7 or 0.9 V.

### tt

| membrane | feedback | interval at 0.7 V (us) | kick at 0.7 V | mem minimum at 0.5 / 0.7 / 0.9 V | mem maximum at 0.5 / 0.7 / 0.9 V | threshold error at 0.5 / 0.7 / 0.9 V (mV) | valid at (V) |
|---|---|---|---|---|---|---|---|
| 0000 | 1010 | 13.9 | 0.355 | -0.077 / 0.038 / 0.214 | 1.103 / 1.292 / 1.491 | 27 / 20 / 21 | none |
| 0001 | 1010 | 14.0 | 0.336 | -0.046 / 0.073 / 0.255 | 1.066 / 1.254 / 1.454 | 24 / 17 / 17 | none |
| 0010 | 1010 | 14.0 | 0.312 | -0.005 / 0.118 / 0.307 | 1.020 / 1.208 / 1.407 | 20 / 12 / 13 | 0.7, 0.9 |
| 0011 | 1010 | 14.0 | 0.299 | 0.016 / 0.141 / 0.333 | 0.997 / 1.186 / 1.385 | 19 / 10 / 10 | 0.7, 0.9 |
| 0100 | 1010 | 14.0 | 0.282 | 0.044 / 0.174 / 0.368 | 0.967 / 1.156 / 1.354 | 16 / 7 / 7 | 0.7, 0.9 |
| 0101 | 1010 | 13.9 | 0.270 | 0.065 / 0.198 / 0.394 | 0.945 / 1.133 / 1.332 | 14 / 5 / 5 | 0.7, 0.9 |
| 0110 | 1010 | 13.9 | 0.259 | 0.083 / 0.218 / 0.415 | 0.926 / 1.114 / 1.313 | 13 / 3 / 3 | 0.7, 0.9 |
| 0111 | 1010 | 13.9 | 0.250 | 0.099 / 0.235 / 0.432 | 0.911 / 1.099 / 1.298 | 12 / 2 / 2 | 0.7, 0.9 |
| 1000 | 1010 | 13.8 | 0.240 | 0.117 / 0.255 / 0.453 | 0.894 / 1.081 / 1.280 | 10 / 0 / 0 | 0.5, 0.7, 0.9 |
| 1001 | 1010 | 13.8 | 0.230 | 0.135 / 0.274 / 0.472 | 0.877 / 1.065 / 1.263 | 9 / -1 / -1 | 0.5, 0.7, 0.9 |
| 1010 | 1010 | 13.7 | 0.218 | 0.157 / 0.298 / 0.496 | 0.856 / 1.043 / 1.242 | 7 / -3 / -3 | 0.5, 0.7, 0.9 |
| 1011 | 1010 | 13.7 | 0.212 | 0.169 / 0.310 / 0.508 | 0.845 / 1.033 / 1.231 | 7 / -4 / -4 | 0.5, 0.7, 0.9 |
| 1100 | 1010 | 13.6 | 0.204 | 0.182 / 0.324 / 0.522 | 0.833 / 1.020 / 1.219 | 6 / -5 / -5 | 0.5, 0.7, 0.9 |
| 1101 | 1010 | 13.6 | 0.198 | 0.195 / 0.337 / 0.535 | 0.821 / 1.009 / 1.207 | 5 / -6 / -6 | 0.5, 0.7, 0.9 |
| 1110 | 1010 | 13.5 | 0.192 | 0.206 / 0.349 / 0.547 | 0.811 / 0.999 / 1.197 | 4 / -7 / -7 | 0.5, 0.7, 0.9 |
| 1111 | 1010 | 13.5 | 0.187 | 0.216 / 0.358 / 0.556 | 0.803 / 0.990 / 1.189 | 3 / -7 / -8 | 0.5, 0.7, 0.9 |
| 0111 | 0001 | 3.4 | 0.026 | 0.425 / 0.598 / 0.795 | 0.552 / 0.743 / 0.943 | 9 / 2 / 2 | 0.5, 0.7, 0.9 |
| 0111 | 0010 | 4.1 | 0.050 | 0.414 / 0.579 / 0.767 | 0.592 / 0.783 / 0.983 | 11 / 3 / 4 | 0.5, 0.7, 0.9 |
| 0111 | 0011 | 4.8 | 0.076 | 0.397 / 0.556 / 0.748 | 0.630 / 0.820 / 1.019 | 13 / 3 / 4 | 0.5, 0.7, 0.9 |
| 0111 | 0100 | 6.0 | 0.100 | 0.365 / 0.512 / 0.713 | 0.672 / 0.861 / 1.060 | 13 / 3 / 3 | 0.5, 0.7, 0.9 |
| 0111 | 0101 | 7.3 | 0.124 | 0.321 / 0.465 / 0.663 | 0.708 / 0.897 / 1.096 | 12 / 2 / 3 | 0.5, 0.7, 0.9 |
| 0111 | 0110 | 8.6 | 0.150 | 0.276 / 0.419 / 0.617 | 0.748 / 0.937 / 1.136 | 12 / 2 / 2 | 0.5, 0.7, 0.9 |
| 0111 | 0111 | 10.0 | 0.175 | 0.231 / 0.373 / 0.571 | 0.786 / 0.974 / 1.173 | 12 / 2 / 2 | 0.5, 0.7, 0.9 |
| 0111 | 1000 | 11.3 | 0.200 | 0.187 / 0.327 / 0.525 | 0.832 / 1.021 / 1.220 | 12 / 2 / 2 | 0.5, 0.7, 0.9 |
| 0111 | 1001 | 12.6 | 0.225 | 0.142 / 0.281 / 0.478 | 0.869 / 1.058 / 1.257 | 12 / 2 / 2 | 0.5, 0.7, 0.9 |
| 0111 | 1011 | 15.2 | 0.275 | 0.058 / 0.191 / 0.386 | 0.949 / 1.137 / 1.335 | 12 / 2 / 2 | 0.7, 0.9 |
| 0111 | 1100 | 16.4 | 0.298 | 0.020 / 0.149 / 0.342 | 0.991 / 1.178 / 1.377 | 12 / 2 / 2 | 0.7, 0.9 |
| 0111 | 1101 | 17.7 | 0.322 | -0.019 / 0.106 / 0.296 | 1.030 / 1.217 / 1.415 | 12 / 2 / 2 | 0.7, 0.9 |
| 0111 | 1110 | 19.0 | 0.345 | -0.057 / 0.065 / 0.251 | 1.072 / 1.259 / 1.457 | 12 / 2 / 2 | none |
| 0111 | 1111 | 20.2 | 0.368 | -0.093 / 0.026 / 0.206 | 1.112 / 1.299 / 1.496 | 12 / 2 / 2 | none |

### ss_cold

| membrane | feedback | interval at 0.7 V (us) | kick at 0.7 V | mem minimum at 0.5 / 0.7 / 0.9 V | mem maximum at 0.5 / 0.7 / 0.9 V | threshold error at 0.5 / 0.7 / 0.9 V (mV) | valid at (V) |
|---|---|---|---|---|---|---|---|
| 0000 | 1010 | 14.7 | 0.377 | -0.077 / 0.064 / 0.255 | 1.060 / 1.253 / 1.451 | 15 / 11 / 12 | none |
| 0001 | 1010 | 14.7 | 0.355 | -0.047 / 0.102 / 0.297 | 1.023 / 1.216 / 1.415 | 12 / 8 / 9 | 0.7 |
| 0010 | 1010 | 14.7 | 0.327 | -0.009 / 0.149 / 0.346 | 0.980 / 1.173 / 1.372 | 8 / 4 / 5 | 0.7 |
| 0011 | 1010 | 14.7 | 0.312 | 0.011 / 0.174 / 0.371 | 0.958 / 1.151 / 1.349 | 7 / 2 / 3 | 0.7 |
| 0100 | 1010 | 14.7 | 0.293 | 0.039 / 0.206 / 0.404 | 0.929 / 1.122 / 1.320 | 5 / 0 / 0 | 0.7 |
| 0101 | 1010 | 14.6 | 0.279 | 0.061 / 0.231 / 0.429 | 0.908 / 1.100 / 1.299 | 3 / -2 / -1 | 0.7 |
| 0110 | 1010 | 14.6 | 0.267 | 0.080 / 0.252 / 0.450 | 0.889 / 1.082 / 1.280 | 2 / -3 / -3 | 0.7 |
| 0111 | 1010 | 14.5 | 0.257 | 0.096 / 0.269 / 0.467 | 0.875 / 1.067 / 1.265 | 1 / -4 / -4 | 0.7, 0.9 |
| 1000 | 1010 | 14.5 | 0.246 | 0.114 / 0.288 / 0.487 | 0.858 / 1.050 / 1.249 | -0 / -6 / -6 | 0.5, 0.7, 0.9 |
| 1001 | 1010 | 14.4 | 0.236 | 0.131 / 0.306 / 0.505 | 0.842 / 1.034 / 1.233 | -1 / -7 / -7 | 0.5, 0.7, 0.9 |
| 1010 | 1010 | 14.3 | 0.223 | 0.153 / 0.328 / 0.527 | 0.823 / 1.015 / 1.213 | -3 / -8 / -8 | 0.5, 0.7, 0.9 |
| 1011 | 1010 | 14.3 | 0.216 | 0.165 / 0.340 / 0.539 | 0.812 / 1.004 / 1.203 | -3 / -9 / -9 | 0.5, 0.7, 0.9 |
| 1100 | 1010 | 14.2 | 0.209 | 0.178 / 0.353 / 0.552 | 0.801 / 0.993 / 1.191 | -4 / -10 / -10 | 0.5, 0.7, 0.9 |
| 1101 | 1010 | 14.1 | 0.201 | 0.191 / 0.366 / 0.565 | 0.789 / 0.981 / 1.180 | -5 / -11 / -11 | 0.5, 0.7, 0.9 |
| 1110 | 1010 | 14.1 | 0.195 | 0.201 / 0.377 / 0.575 | 0.780 / 0.972 / 1.171 | -6 / -12 / -12 | 0.5, 0.7, 0.9 |
| 1111 | 1010 | 14.0 | 0.190 | 0.210 / 0.386 / 0.585 | 0.772 / 0.964 / 1.162 | -6 / -12 / -12 | 0.5, 0.7, 0.9 |
| 0111 | 0001 | 3.1 | 0.026 | 0.418 / 0.613 / 0.806 | 0.538 / 0.734 / 0.936 | -9 / -3 / -1 | 0.7, 0.9 |
| 0111 | 0010 | 3.7 | 0.052 | 0.420 / 0.597 / 0.787 | 0.575 / 0.771 / 0.972 | 0 / -2 / -1 | 0.5, 0.7, 0.9 |
| 0111 | 0011 | 4.7 | 0.078 | 0.389 / 0.568 / 0.765 | 0.611 / 0.805 / 1.005 | 2 / -3 / -2 | 0.5, 0.7, 0.9 |
| 0111 | 0100 | 6.1 | 0.102 | 0.349 / 0.524 / 0.724 | 0.649 / 0.842 / 1.042 | 1 / -4 / -4 | 0.5, 0.7, 0.9 |
| 0111 | 0101 | 7.5 | 0.128 | 0.307 / 0.482 / 0.681 | 0.684 / 0.877 / 1.077 | 1 / -4 / -4 | 0.5, 0.7, 0.9 |
| 0111 | 0110 | 8.9 | 0.154 | 0.264 / 0.440 / 0.638 | 0.722 / 0.915 / 1.114 | 1 / -4 / -4 | 0.5, 0.7, 0.9 |
| 0111 | 0111 | 10.3 | 0.180 | 0.222 / 0.397 / 0.596 | 0.758 / 0.951 / 1.150 | 1 / -4 / -4 | 0.5, 0.7, 0.9 |
| 0111 | 1000 | 11.7 | 0.206 | 0.180 / 0.355 / 0.553 | 0.800 / 0.992 / 1.192 | 1 / -4 / -4 | 0.5, 0.7, 0.9 |
| 0111 | 1001 | 13.1 | 0.231 | 0.137 / 0.311 / 0.510 | 0.836 / 1.028 / 1.227 | 1 / -4 / -4 | 0.5, 0.7, 0.9 |
| 0111 | 1011 | 16.0 | 0.283 | 0.056 / 0.226 / 0.424 | 0.911 / 1.103 / 1.301 | 1 / -4 / -4 | 0.7 |
| 0111 | 1100 | 17.3 | 0.306 | 0.019 / 0.185 / 0.383 | 0.949 / 1.142 / 1.340 | 1 / -4 / -4 | 0.7 |
| 0111 | 1101 | 18.6 | 0.331 | -0.017 / 0.143 / 0.341 | 0.986 / 1.179 / 1.377 | 1 / -4 / -4 | 0.7 |
| 0111 | 1110 | 20.0 | 0.355 | -0.053 / 0.102 / 0.298 | 1.025 / 1.218 / 1.416 | 1 / -4 / -4 | 0.7 |
| 0111 | 1111 | 21.4 | 0.381 | -0.088 / 0.062 / 0.256 | 1.063 / 1.256 / 1.453 | 1 / -4 / -4 | none |

### ff_hot

| membrane | feedback | interval at 0.7 V (us) | kick at 0.7 V | mem minimum at 0.5 / 0.7 / 0.9 V | mem maximum at 0.5 / 0.7 / 0.9 V | threshold error at 0.5 / 0.7 / 0.9 V (mV) | valid at (V) |
|---|---|---|---|---|---|---|---|
| 0000 | 1010 | 13.0 | 0.329 | -0.056 / 0.028 / 0.193 | 1.137 / 1.329 / 1.529 | 38 / 30 / 30 | 0.9 |
| 0001 | 1010 | 13.1 | 0.313 | -0.025 / 0.064 / 0.231 | 1.099 / 1.291 / 1.490 | 35 / 26 / 26 | 0.9 |
| 0010 | 1010 | 13.1 | 0.291 | 0.020 / 0.107 / 0.282 | 1.052 / 1.243 / 1.442 | 31 / 21 / 21 | 0.7, 0.9 |
| 0011 | 1010 | 13.1 | 0.281 | 0.040 / 0.128 / 0.305 | 1.030 / 1.221 / 1.420 | 29 / 19 / 19 | 0.7, 0.9 |
| 0100 | 1010 | 13.1 | 0.266 | 0.070 / 0.159 / 0.340 | 0.999 / 1.189 / 1.388 | 26 / 15 / 15 | 0.7, 0.9 |
| 0101 | 1010 | 13.1 | 0.255 | 0.092 / 0.181 / 0.365 | 0.977 / 1.167 / 1.365 | 24 / 13 / 13 | 0.7, 0.9 |
| 0110 | 1010 | 13.0 | 0.246 | 0.110 / 0.201 / 0.386 | 0.958 / 1.147 / 1.346 | 23 / 11 / 11 | 0.5, 0.7, 0.9 |
| 0111 | 1010 | 13.0 | 0.238 | 0.125 / 0.216 / 0.403 | 0.943 / 1.132 / 1.331 | 21 / 10 / 9 | 0.5, 0.7, 0.9 |
| 1000 | 1010 | 13.0 | 0.229 | 0.143 / 0.235 / 0.424 | 0.926 / 1.114 / 1.313 | 20 / 8 / 7 | 0.5, 0.7, 0.9 |
| 1001 | 1010 | 12.9 | 0.221 | 0.161 / 0.253 / 0.444 | 0.908 / 1.097 / 1.295 | 18 / 6 / 6 | 0.5, 0.7, 0.9 |
| 1010 | 1010 | 12.9 | 0.209 | 0.184 / 0.277 / 0.469 | 0.886 / 1.074 / 1.272 | 16 / 4 / 3 | 0.5, 0.7, 0.9 |
| 1011 | 1010 | 12.9 | 0.204 | 0.195 / 0.289 / 0.482 | 0.875 / 1.063 / 1.261 | 15 / 3 / 2 | 0.5, 0.7, 0.9 |
| 1100 | 1010 | 12.8 | 0.197 | 0.208 / 0.303 / 0.496 | 0.863 / 1.050 / 1.249 | 14 / 1 / 1 | 0.5, 0.7, 0.9 |
| 1101 | 1010 | 12.8 | 0.191 | 0.221 / 0.316 / 0.510 | 0.850 / 1.038 / 1.236 | 13 / 0 / -0 | 0.5, 0.7, 0.9 |
| 1110 | 1010 | 12.7 | 0.186 | 0.232 / 0.327 / 0.522 | 0.840 / 1.028 / 1.226 | 12 / -1 / -1 | 0.5, 0.7, 0.9 |
| 1111 | 1010 | 12.7 | 0.181 | 0.241 / 0.337 / 0.531 | 0.832 / 1.019 / 1.217 | 12 / -2 / -2 | 0.5, 0.7, 0.9 |
| 0111 | 0001 | 3.9 | 0.025 | 0.398 / 0.578 / 0.776 | 0.572 / 0.760 / 0.959 | 21 / 8 / 8 | 0.5, 0.7, 0.9 |
| 0111 | 0010 | 4.7 | 0.048 | 0.384 / 0.548 / 0.741 | 0.612 / 0.801 / 1.001 | 22 / 11 / 11 | 0.5, 0.7, 0.9 |
| 0111 | 0011 | 5.3 | 0.072 | 0.373 / 0.529 / 0.715 | 0.650 / 0.839 / 1.038 | 22 / 12 / 12 | 0.5, 0.7, 0.9 |
| 0111 | 0100 | 5.9 | 0.095 | 0.358 / 0.502 / 0.692 | 0.695 / 0.884 / 1.082 | 23 / 12 / 11 | 0.5, 0.7, 0.9 |
| 0111 | 0101 | 7.1 | 0.121 | 0.336 / 0.454 / 0.653 | 0.734 / 0.921 / 1.120 | 24 / 11 / 11 | 0.5, 0.7, 0.9 |
| 0111 | 0110 | 8.3 | 0.144 | 0.301 / 0.404 / 0.600 | 0.775 / 0.962 / 1.161 | 23 / 10 / 10 | 0.5, 0.7, 0.9 |
| 0111 | 0111 | 9.5 | 0.168 | 0.258 / 0.356 / 0.551 | 0.813 / 1.001 / 1.200 | 22 / 10 / 10 | 0.5, 0.7, 0.9 |
| 0111 | 1000 | 10.6 | 0.192 | 0.214 / 0.309 / 0.502 | 0.863 / 1.051 / 1.250 | 22 / 10 / 9 | 0.5, 0.7, 0.9 |
| 0111 | 1001 | 11.8 | 0.215 | 0.170 / 0.262 / 0.452 | 0.900 / 1.089 / 1.287 | 21 / 10 / 9 | 0.5, 0.7, 0.9 |
| 0111 | 1011 | 14.2 | 0.261 | 0.082 / 0.171 / 0.355 | 0.982 / 1.171 / 1.370 | 21 / 10 / 9 | 0.7, 0.9 |
| 0111 | 1100 | 15.3 | 0.283 | 0.040 / 0.130 / 0.310 | 1.026 / 1.214 / 1.413 | 21 / 10 / 9 | 0.7, 0.9 |
| 0111 | 1101 | 16.5 | 0.305 | -0.002 / 0.087 / 0.264 | 1.066 / 1.254 / 1.453 | 21 / 10 / 9 | 0.9 |
| 0111 | 1110 | 17.7 | 0.327 | -0.042 / 0.046 / 0.218 | 1.110 / 1.298 / 1.497 | 21 / 10 / 9 | 0.9 |
| 0111 | 1111 | 18.8 | 0.348 | -0.082 / 0.004 / 0.173 | 1.151 / 1.339 / 1.538 | 21 / 10 / 9 | 0.9 |

## Data files

The tables are also kept as CSV files for plots, one row for each point with an empty field where no figure could be measured.

| file | columns |
|---|---|
| `doc/data/rate.csv` | corner, reset_na, input_na, outcome, interval_us, spread_pct (largest less smallest steady interval over the smallest), threshold_mv |
| `doc/data/rate_summary.csv` | corner, reset_na, shortest_input_na, shortest_interval_us, latch_input_na |
| `doc/data/codes.csv` | corner, vthr_v, membrane, feedback, outcome, interval_us, kick_share, mem_min_v, mem_max_v, threshold_mv, valid |

`make rate` and `make codes` write the same files into `build/`, together with `build/rate.md` and `build/codes.md`.

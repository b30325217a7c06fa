# Corner crossings

The sign-off corners pair slow transistors with low supply, cold and high R and C (ss_cold), and fast ones with high supply, hot and low R and C (ff_hot). The runs below try the other combinations that the operating range allows: slow and fast transistors at 1.62 and 1.98 V and at 0 and 70 C, with typical R and C, and the two crossings of passives against transistors (slow transistors with low R and C at 1.62 V and 0 C, fast ones with high R and C at 1.98 V and 70 C). Each block's shortest bench runs once at each crossing, and so do the neuron's threshold bench without mismatch and its neuron bench at the test setting.

The table was made by `make crossings`, which runs `signoff sim benches/crossings/crossings.toml`, at commit f9500b1, and its synapse, leak and reset rows at commit c465576, when those mirrors got benches of their own. Every block is simulated from its own extraction, with the top level as the schematic `cells/neuron.spice`. Both runs predate the drawn neuron and the second drawing of the comparator's lower channel at commit 69003d5, which also narrowed the spike driver's `in` and `out1` tracks, so every row that runs the comparator or the spike driver belongs to their earlier drawings. The table has not been rerun since. The comparator's headroom bench reads device currents, which only the schematic names, so it runs on the comparator's schematic.

| figure | unit | limit | ss_1v62_0c | ss_1v62_70c | ss_1v98_0c | ss_1v98_70c | ff_1v62_0c | ff_1v62_70c | ff_1v98_0c | ff_1v98_70c | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| comparator ramp error at 62.5 mV/us (cmp_ramp) | mV | ±18 | 3.9 | -0.546 | 6.89 | 2.7 | 4.23 | 1.46 | 7.21 | 4.76 | 3.9 | 4.76 |
| synaptic mirror gain error over the swing (synapse) | % | 5 | 0.75 | 0.613 | 0.748 | 0.612 | 0.721 | 0.59 | 0.72 | 0.594 | 0.75 | 0.594 |
| leak sink gain error over the swing (leak) | % | 5 | 1.68 | 2.39 | 1.68 | 2.38 | 1.66 | 2.33 | 1.66 | 2.32 | 1.68 | 2.32 |
| reset sink leakage at vdd − 0.3 V, fire low (reset) | pA | 10 | 3.64 | 5.86 | 4.37 | 6.58 | 3.66 | 6.95 | 4.38 | 7.68 | 3.64 | 7.68 |
| driver ton into its fire load (spike_driver) | us | 0.6 | 0.319 | 0.357 | 0.383 | 0.442 | 0.332 | 0.411 | 0.426 | 0.494 | 0.3 | 0.508 |
| inv1 trip, share of vdd (inv1_trip) |  | 0.5 or more | 0.605 | 0.713 | 0.671 | 0.76 | 0.681 | 0.79 | 0.734 | 0.824 | 0.605 | 0.824 |
| neuron threshold error, no mismatch (threshold) | mV | ±40 | 2.07 | -2.35 | 5.12 | 0.937 | 2.71 | 0.00486 | 5.74 | 3.32 | 9.36 | -2.13 |
| spikes in 100 us (neuron) |  | 5 or more | 8 | 8 | 6 | 6 | 7 | 7 | 6 | 6 | 9 | 5 |
| kick, share of vdd (neuron) |  | 0.2 to 0.3 | 0.25 | 0.248 | 0.251 | 0.249 | 0.251 | 0.248 | 0.25 | 0.247 | 0.241 | 0.255 |
| comparator tail Vsd, mem 0.1 V above vthr (cmp_headroom, schematic) | V | 0.1 or more | 0.447 | 0.595 | 0.806 | 0.954 | 0.632 | 0.778 | 0.992 | 1.14 | 0.447 | 1.14 |

Every figure holds its limit at every crossing, so no block needed a repair here and no crossing is kept as a row in CI. The threshold error without mismatch stays within −2.4 to +9.4 mV, largest at slow transistors with low R and C. inv1 trips lowest at slow transistors, 1.62 V and 0 C (0.605 of vdd), still above mid-supply. The reset sink's leakage, read with `mem` at vdd − 0.3 V, is largest at fast transistors, 1.98 V and 70 C (7.7 pA against 10 pA), and the leak sink's gain error stays under 2.4 %. The fewest spikes in 100 us (5) and the slowest driver (0.51 us) both come at fast transistors with high R and C, 1.98 V and 70 C.

Design review
=============

The plan of the neuron was reviewed before any circuit was built, by reviewers who had only the specification and the plan. A second review of the plan later added two cases (S1 and S2). Each row gives the failing case that was shown, its severity, the fix that went into the design or the reason for none, and the test or run that covers it, with its latest result. Figures come from schematic runs with estimated wire loads. The neuron's rows are from the CI run of ``signoff run`` on this version, and the block figures from ``signoff sim`` of the block testbenches at the corner named.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 38

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R1
     - Ramp delay of the comparator is a large-signal recovery. At tt and 62.5 mV/us the saturated first stage needs 0.54 to 0.79 us to reach the second stage's trip, 35 to 61 mV of ramp error against a 40 mV row.
     - High
     - First stage clamped to about 0.15 V around the trip (a diode to vss above, a follower from the tail below), a hold device that keeps the mirror gates near their trip level while the stage is saturated, about 40 nA tail and 30 nA second stage, and a designed offset of about −29 mV from five vthr units against three on mem.
     - Comparator ramp bench at each corner: first-stage swing 0.155, 0.148 and 0.157 V (tt, ss_cold, ff_hot) and error +0.1, −1.4 and +4.1 mV at 62.5 mV/us. The delay alone is 28 to 32 mV, over its 18 mV budget, and the error is −22 mV at 12.5 mV/us and +88 mV at 240 mV/us (tt), both listed as open. Threshold bench, 20 samples: −9.4 to +11.9 mV (tt), −15.3 to +6.2 mV (ss_cold), +1.2 to +20.8 mV (ff_hot), met. Mismatch sigma 5.9 to 6.2 mV is over its budget and listed.
   * - R2
     - Delays enter the interval with weights. With ton = 1.3 us and toff = 1.0 us the interval at 60 nA is 17.0 us against 14.7 us from a plain sum, and it barely falls from 80 to 120 nA.
     - High
     - Weighted interval equation in the plan, inv2 pull-down unstarved (nfet 0.42/1, draws nothing from vdd), budgets of 0.6 us for ton and 0.3 us for toff.
     - Spike driver bench into its real fire load, 100 ns input edges: ton 0.30, 0.30, 0.33 us and toff 0.05, 0.05, 0.05 us (tt, ss_cold, ff_hot). In a scratch run of the neuron deck at 60 nA with the reset switch current saved, ton is 0.25 to 0.67 us and toff 0.56 to 0.70 us. The toff miss comes from the comparator's falling delay and stays listed. reset_sweep falls by at least 9.3, 9.1 and 9.1 % (tt, ss_cold, ff_hot), met. The run at feedback code 0001 and the model bench have not been run yet.
   * - R3
     - No tail headroom at ss_cold. A standard pfet pair at W/L 0.5 leaves the tail 28 mV at 1.62 V, its current follows the supply and the threshold moves 8 to 11 mV.
     - High
     - lvt pair of 0.7/4 units, 8.4 um2 on the mem side, and a tail Vsd of at least 0.1 V at ss_cold.
     - Headroom bench with both inputs at 0.7 V: tail Vsd 0.416 V and 39.6 nA at ss_cold (0.746 V and 39.9 nA at tt). The slow pair is the ss corner; no separate 3 sigma run was made. Supply bench, 20 samples: shift 1.8 to 2.5 mV (ss_cold), 2.3 to 3.0 mV (tt), 3.2 to 4.0 mV (ff_hot), met.
   * - R4
     - Membrane parasitics under-budgeted. With membrane code 1001 the kick is 0.233 of vdd at tt and about 0.20 after the reset's share, at the row's floor.
     - Medium
     - Membrane code chosen from a charge run, expected 0111. The kick is read by extrapolating the ramps on both sides of the fire edge to its middle.
     - Array bench at tt: both arrays load mem with 360.6 fF at code 0111 (224 fF at 0000, 518 fF at 1111), and the other blocks add about 40 fF, so 0111 is the code nearest 400 fF. The charge run of the whole mem net belongs to the model bench, which is not built yet. Neuron bench kick: 0.243 (tt), 0.255 (ss_cold), 0.228 (ff_hot), met.
   * - R5
     - The stretch energy dropped 175 nA of references, so it read lower than the row's definition (4.4 pJ with 1:1 references).
     - Medium
     - Every non-synaptic current from vdd is counted, the reset reference is 1:4 and the inverter references about 1:20, and the figure without references is printed under its own name.
     - Energy bench at tt: 3.26 pJ per spike against the 2 pJ stretch, unmet as expected, and 1.92 pJ without references. Mirror bench: the reset sink gives 60.4 nA at 0.7 V from a 15 nA reference (tt).
   * - R6
     - A 1 GOhm shunt moves a 5 nA source by 28 %.
     - Medium
     - Every bench current source has a 1 TOhm shunt.
     - Mirror bench at mem = 0.7 V: 30.02, 5.009 and 60.41 nA at tt (settings 30, 5 and 60 nA), within 1 %. The model's own DC runs are not built yet.
   * - R7
     - 137 runs take about 25 minutes on two cores.
     - Medium
     - One crossing per mismatch sample, both supplies in one run, faults aimed at short benches, the whole CI under 15 minutes on 8 cores.
     - The whole CI run on a clean clone (tests, then signoff run over every row at its corners, 60 threshold and 60 supply samples) took 1 min 56 s of wall time on 8 cores. The model, layout and faults are not built yet and will add to it.
   * - R8
     - The power-up bench could not start the membrane at the upper rail, because the synapse output's junction clamps mem while vdd is 0 V.
     - Medium
     - A mem monitor port, held at the ramping vdd through 10 kOhm and released at 2 us. settle_pct is an absolute deviation.
     - Power-up bench: mem at release 1.80, 1.62 and 1.98 V, peak after the first kick 1.85, 1.66 and 2.02 V, settle_pct 0.044, 0.011 and 0.008 % (tt, ss_cold, ff_hot), met.
   * - R9
     - The membrane can undershoot below ground at high reset, where the sinks leave saturation.
     - Medium
     - The toff budget of R2 and a code rule that the membrane minimum stays at 0.1 V or more.
     - reset_sweep membrane minimum at 120 nA: 0.125 V (tt), 0.168 V (ss_cold), 0.097 V (ff_hot). The ff_hot figure is 3 mV under the rule and stays listed, and the datasheet's code table is not written yet.
   * - S1
     - The whole neuron is never extracted or LVS-checked, so the rows the specification gives as extracted pass on estimated wires. An extra 3 fF on cmp_out adds about 5.6 mV of threshold error, and a swapped top-level connection would pass.
     - High
     - The drawn neuron becomes a sign-off cell of kind analog with DRC and LVS, and the threshold, supply, power and model benches run on its extracted netlist.
     - Not built yet. The layout is listed as pending together with this rule, and every figure here is from the schematic.
   * - S2
     - The supply bench in the plan switched the supply with alterparam, which takes effect only after reset, and reset redraws the mismatch, so the row compared either one supply with itself or two different samples.
     - High
     - The supply bench changes the supply and load sources with alter and never resets. The measurement checks the supply seen in each run and repeats 1.62 V, whose threshold must agree within 0.1 mV.
     - Supply bench, 20 samples at each corner, every repeat within 0.1 mV: shift 2.3 to 3.0 mV at tt. Tests of the measurement cover a run at the wrong supply and a repeat that moves.

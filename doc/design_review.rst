Design review
=============

The plan of the neuron was reviewed before any circuit was built, by reviewers who had only the specification and the plan. A second review of the plan later added two cases (S1 and S2), and a review of the first cut and of the layout plan added R10 to R20. Each row gives the failing case that was shown, its severity, the fix that went into the design or the reason for none, and the test or run that covers it, with its latest result. The neuron's rows are from the CI run of ``signoff run`` on this version, with every leaf block simulated from its own extraction and the top level as a schematic without wires, and the block figures from ``signoff sim`` of the block testbenches at the corner named, on the schematic or the extraction as each cell says.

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
     - On the extracted comparator, whose offset now comes from twelve vthr half units against six (R13, R19): ramp error 4.4, 3.9 and 4.8 mV at 62.5 mV/us (tt, ss_cold, ff_hot, the comparator's own row in the CI run). The delay alone, the nominal error less the slow-ramp error, is about 32 mV at tt, over its 18 mV budget, and the error is −27 mV at 12.5 mV/us and +131 mV at 240 mV/us (tt), both listed as open. Threshold bench, 20 samples: −7.8 to +8.6 mV (tt), −14.3 to +2.3 mV (ss_cold), −0.6 to +15.9 mV (ff_hot), met. Mismatch sigma 5.2, 5.1 and 5.4 mV is over its 3.5 mV budget and listed.
   * - R2
     - Delays enter the interval with weights. With ton = 1.3 us and toff = 1.0 us the interval at 60 nA is 17.0 us against 14.7 us from a plain sum, and it barely falls from 80 to 120 nA.
     - High
     - Weighted interval equation in the plan, inv2 pull-down unstarved (nfet 0.42/1, draws nothing from vdd), budgets of 0.6 us for ton and 0.3 us for toff.
     - reset_sweep now prints ton and toff, from mem crossing vthr to fire at mid-supply, at each reset: ton 0.51, 0.30 and 0.79 us and toff at most 0.17, 0.18 and 0.16 us (tt, ss_cold, ff_hot, CI run, every block extracted). toff is met since the comparator's repair (R13); ton misses its budget at ff_hot and is listed. The interval falls by at least 8.8, 8.5 and 8.9 %, met. A scratch run at feedback code 0001 (schematic, before the blocks were drawn) gave toff of 0.31 to 0.36 us at reset 80 and 120 nA and an interval that rises with reset, so the smallest valid feedback code belongs in the datasheet's code table. The model bench is not built yet.
   * - R3
     - No tail headroom at ss_cold. A standard pfet pair at W/L 0.5 leaves the tail 28 mV at 1.62 V, its current follows the supply and the threshold moves 8 to 11 mV.
     - High
     - lvt pair of 0.7/4 units, 8.4 um2 on the mem side, and a tail Vsd of at least 0.1 V at ss_cold.
     - Headroom bench, now read with mem 0.1 V above vthr, where the two vthr units that always conduct take the whole tail: tail Vsd at least 0.447 V over the corner crossings, lowest at slow transistors, 1.62 V and 0 C (schematic comparator, corner crossings). The slow pair is the ss corner; no separate 3 sigma run was made. Supply bench, 20 samples: shift 2.6 to 3.5 mV (tt), 2.2 to 3.1 mV (ss_cold), 3.2 to 4.1 mV (ff_hot), met (CI run).
   * - R4
     - Membrane parasitics under-budgeted. With membrane code 1001 the kick is 0.233 of vdd at tt and about 0.20 after the reset's share, at the row's floor.
     - Medium
     - Membrane code chosen from a charge run, expected 0111. The kick is read by extrapolating the ramps on both sides of the fire edge to its middle.
     - The charge bench of R10 replaces the choice by total capacitance. Neuron bench kick, read at the falling edge of fire: 0.250 (tt), 0.257 (ss_cold), 0.238 (ff_hot), met (CI run).
   * - R5
     - The stretch energy dropped 175 nA of references, so it read lower than the row's definition (4.4 pJ with 1:1 references).
     - Medium
     - Every non-synaptic current from vdd is counted, the reset reference is 1:4 and the inverter references about 1:20, and the figure without references is printed under its own name.
     - Energy bench at tt: 3.32 pJ per spike against the 2 pJ stretch, unmet as expected, and 2.02 pJ without references (CI run). Mirror bench: the reset sink gives 60.4 nA at 0.7 V from a 15 nA reference (tt).
   * - R6
     - A 1 GOhm shunt moves a 5 nA source by 28 %.
     - Medium
     - Every bench current source has a 1 TOhm shunt.
     - Mirror bench at mem = 0.7 V: 30.02, 5.009 and 60.41 nA at tt (settings 30, 5 and 60 nA), within 1 %. The model's own DC runs are not built yet.
   * - R7
     - 137 runs take about 25 minutes on two cores.
     - Medium
     - One crossing per mismatch sample, both supplies in one run, faults aimed at short benches, the whole CI under 15 minutes on 8 cores.
     - The whole CI run on a clean clone (tests, the layout of seven blocks, signoff run of the seven analog configurations with their DRC, LVS, rows and two planted faults, and of the neuron with 60 threshold and 60 supply samples) took 2 min 52 s of wall time on 8 cores. The model and the whole neuron's layout are not built yet and will add to it.
   * - R8
     - The power-up bench could not start the membrane at the upper rail, because the synapse output's junction clamps mem while vdd is 0 V.
     - Medium
     - A mem monitor port, held at the ramping vdd through 10 kOhm and released at 2 us. settle_pct is an absolute deviation.
     - Power-up bench: mem at release 1.80, 1.62 and 1.98 V, peak after the first kick 1.85, 1.66 and 2.02 V, settle_pct 0.044, 0.011 and 0.008 % (tt, ss_cold, ff_hot), met.
   * - R9
     - The membrane can undershoot below ground at high reset, where the sinks leave saturation.
     - Medium
     - The toff budget of R2 and a code rule that the membrane minimum stays at 0.1 V or more.
     - reset_sweep membrane minimum at 120 nA: 0.205 V (tt), 0.241 V (ss_cold), 0.184 V (ff_hot), above the rule since the comparator's repair (CI run, every block extracted). The datasheet's code table is not written yet.
   * - R10
     - The test setting is not a quarter-supply kick. The whole mem net carries 371 to 383 fF at membrane code 0111, and extraction grows a 10 fF feedback unit faster than a 20 fF membrane unit, so a code chosen by a 400 fF total gives a kick of 0.29 to 0.30 on the extracted arrays.
     - High
     - Feedback code 1010 stays, and the membrane code is the one whose Cfb/Ctot, both from charge runs of the same netlists, is nearest 0.25 at tt. The charge bench forces a 0.7 to 0.25 V step on mem with every block attached and fire low, and a falling step on fire of the feedback array alone with mem held.
     - Charge bench at tt on the extracted arrays: Cfb 107.0 fF, Ctot 293.3 fF at code 0000 to 561.7 fF at 1111, Cfb/Ctot 0.2557 at 0111 and 0.2429 at 1000, so the test setting is membrane code 0111 (it was 1000 on the schematic arrays, at 0.2461). Neuron bench kick at the falling edge of fire: 0.250, 0.257 and 0.238 of vdd (tt, ss_cold, ff_hot, CI run), met.
   * - R11
     - The kick is read where the reset already runs. fire takes 0.75 us to rise and the reset switch conducts from about 0.6 V, so the rising-edge reading counts reset charge.
     - Medium
     - The kick is read at the falling edge of fire, from the reset ramp extrapolated to the edge middle to mem 20 ns after it. The reset switch went from l = 1.5 to 0.5 um, because its gate charge, pushed into the cascode node as fire falls, took about 5 fC from mem within the edge.
     - The neuron bench also runs without reset current and reads that kick at the rising edge. With the comparator still a schematic the two readings agreed within 0.0049, 0.0036 and 0.0034 of vdd (tt, ss_cold, ff_hot). With every block drawn they differ by 0.0063, 0.0039 and 0.0059 (CI run), over 0.005 at tt and ff_hot. The drawn comparator's decision and its offset switch both act near the edges, but the cause has not been probed yet. Still open and listed (kick_agreement).
   * - R12
     - The unbiased comparator says fire at power-up. With mem held at 0 V, cmp_out sits high from 3.6 to 5.1 us and fire shows 0.29 V runts, because the icmp gate line wakes the second-stage load before the first stage decides.
     - High
     - A hold device keeps out low from power-up until the first stage runs; it is released by stage1 (lvt, tracking the gain device) or by upper, and draws nothing once released.
     - Row false_fires of the project's own in signoff/neuron.toml: fire excursions above 10 % of vdd before mem first reaches vthr from the 0 V start. 0, 0 and 0 (tt, ss_cold, ff_hot, CI run), met. The hold was first too weak on the extraction, and at ss_cold cmp_out rose to 1.02 V at 4.9 us; its capacitor is now 12 um2 of gate and the hold device lvt (failure log). During the supply ramp fire follows its own capacitive divider before the spike driver has gain, up to 0.161 V at ss_cold against 0.162 V (extracted), and the schematic counts one false fire at tt and ss_cold from it; this margin stays listed (power_up_ramp_fire).
   * - R13
     - The falling decision is late, so the membrane restarts low. cmp_out fell 0.61 us after mem crossed vthr downwards at 60 nA reset, and the membrane minimum at 120 nA and ff_hot was 0.097 V.
     - High
     - Four of the six vthr units (of ten against six half units after R19 and the offset repair) leave the pair through a delayed switch about 0.5 us after out rises, so the falling decision comes 14 to 21 mV above vthr, ahead of its own delay. toff met its budget at the second of three allowed attempts (failure log).
     - reset_sweep prints ton and toff at each reset. toff at most 0.17, 0.18 and 0.16 us at reset 40 to 120 nA (tt, ss_cold, ff_hot, CI run), met, and the membrane minimum at 120 nA 0.205, 0.241 and 0.184 V, above the 0.1 V rule. ton is 0.51, 0.30 and 0.79 us, over its 0.6 us budget at ff_hot and listed.
   * - R14
     - The inverters' bias line is kicked at every edge and sets the peak current: istarve_p dropped 37 mV at the fall of fire and the power bench's peak was 1.23 uA against the 1.1 uA budget.
     - Medium
     - Starving units shortened from l = 2 to 0.5 um, MOS decoupling on each line to the rail away from its diode, and inv1 and inv2 resized to keep ton.
     - Spike-driver bench: largest line excursion 3.2, 2.8 and 3.8 mV on the schematic (tt, ss_cold, ff_hot), and 6.7, 5.3 and 9.2 mV on the extraction, over the 5 mV target and listed. Power bench peak 1.35, 1.17 and 1.35 uA (CI run) against the 1.1 uA budget, listed; it comes at the fall of fire, when the hold current that keeps inv1's trip above mid-supply under mismatch returns to inv1 (failure log).
   * - R15
     - The rate falls with the input past In = Irst/2 and latches at In >= Irst.
     - High
     - The datasheet gives the operating rule Irst >= 2 In with the measured rate against input.
     - Not built yet: the rate sweep (make rate) and the datasheet come with the model.
   * - R16
     - The threshold error follows the input slope, because the designed offset centres the ramp delay at one slope.
     - Medium
     - The datasheet gives the threshold error against input current, and the model predicts it.
     - Comparator ramp bench on the extracted comparator at tt: +131 mV at 240 mV/us and −27 mV at 12.5 mV/us. The rate sweep and the datasheet curve are not built yet, and the figure stays listed (threshold_vs_input).
   * - R17
     - The membrane leaves its range at legal codes (membrane code 0000 or feedback code 1111 at vthr = 0.7 V).
     - Medium
     - The datasheet's code table gives the valid code pairs and vthr range.
     - Not built yet: the code sweep (make codes) and the datasheet come with the model.
   * - R18
     - The whole neuron cannot be listed as first planned: a block with ideal wire capacitors fails LVS, and a parent listed without its leaves has no subcircuits to match.
     - High
     - Each drawn block lost its wire estimates; neuron.spice stays a subcircuit of instances; while only the leaves are drawn, signoff/neuron.toml lists them, each with its layout, and the decks include neuron.spice.
     - The structure was tried on the synapse mirror first (signoff extract, its own analog configuration, its layout key in the neuron configuration), then every leaf was drawn. Each of the seven analog configurations passes DRC in KLayout and Magic and LVS (CI run). The neuron's benches simulate the schematic top level around the seven extracted leaves, with no top-level wires.
   * - R19
     - Five units against three have no common centroid in one row.
     - Low
     - Every pair unit is split into two 0.7/2 halves, each its own instance, placed o o u u o o m m m m m m o o u u o o on one diffusion (o the switched offset units, u the vthr units that always conduct, m the mem units), with dummies at both ends, so all three groups share one centroid.
     - layout/comparator.py. Threshold row on the extracted comparator: −7.8 to +8.6, −14.3 to +2.3 and −0.6 to +15.9 mV over 20 samples (tt, ss_cold, ff_hot, CI run), met, and the comparator's own row 4.4, 3.9 and 4.8 mV against ±18 mV.
   * - R20
     - cmp_out is the threshold's most sensitive wire: at ff_hot each fF adds about 2.4 mV.
     - Medium
     - The comparator's gain device sits between two wiring channels with its loads directly under it; the spike driver goes against the comparator's output when the neuron is drawn.
     - Extracted comparator at tt: 4.2 fF of wiring on out and 6.4 fF on stage1, against about 3 fF each in the budget; the first drawing had 9.4 and 11 fF and a ramp error of 26 to 31 mV (failure log). The top-level cmp_out wire is not drawn yet.
   * - S1
     - The whole neuron is never extracted or LVS-checked, so the rows the specification gives as extracted pass on estimated wires. An extra 3 fF on cmp_out adds about 5.6 mV of threshold error, and a swapped top-level connection would pass.
     - High
     - The drawn neuron becomes a sign-off cell of kind analog with DRC and LVS, and the threshold, supply, power and model benches run on its extracted netlist.
     - Not built yet. Every leaf block is drawn, LVS-checked and simulated from its own extraction, but the top level is still the schematic with no wires, so the rows given as extracted are not yet judged on the extracted neuron. The whole neuron's layout is listed as pending with this rule.
   * - S2
     - The supply bench in the plan switched the supply with alterparam, which takes effect only after reset, and reset redraws the mismatch, so the row compared either one supply with itself or two different samples.
     - High
     - The supply bench changes the supply and load sources with alter and never resets. The measurement checks the supply seen in each run and repeats 1.62 V, whose threshold must agree within 0.1 mV.
     - Supply bench, 20 samples at each corner, every repeat within 0.1 mV: shift 2.3 to 3.0 mV at tt. Tests of the measurement cover a run at the wrong supply and a repeat that moves.

Design review
=============

The plan of the neuron was reviewed before any circuit was built, by reviewers who had only the specification and the plan. A second review of the plan later added two cases (S1 and S2), and a review of the first cut and of the layout plan added R10 to R20. Each row gives the failing case that was shown, its severity, the fix that went into the design or the reason for none, and the test or run that covers it, with its latest result. The neuron's rows are from the CI run of ``signoff run`` on this version, simulated from the flat extraction of the drawn neuron, and the block figures from ``signoff sim`` of the block testbenches at the corner named, on the schematic or the extraction as each cell says.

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
     - On the extracted comparator, whose offset now comes from twelve vthr half units against six (R13, R19): ramp error 4.0, 3.8 and 4.1 mV at 62.5 mV/us (tt, ss_cold, ff_hot, the comparator's own row in the CI run). The model bench fits a ramp delay of 0.616 us at tt, so the error grows by 31 mV from 12.5 to 62.5 mV/us, over its 18 mV budget and listed; the rate sweep reads −27 mV at 10 nA and +134 mV at 120 nA of input (tt, R16). Threshold bench on the flat extraction of the drawn neuron, 20 samples: −11.7 to +10.8 mV (tt), −17.3 to +5.2 mV (ss_cold), −5.2 to +17.7 mV (ff_hot), met. Mismatch sigma 6.8, 6.7 and 7.0 mV is over its 3.5 mV budget and listed.
   * - R2
     - Delays enter the interval with weights. With ton = 1.3 us and toff = 1.0 us the interval at 60 nA is 17.0 us against 14.7 us from a plain sum, and it barely falls from 80 to 120 nA.
     - High
     - Weighted interval equation in the plan, inv2 pull-down unstarved (nfet 0.42/1, draws nothing from vdd), budgets of 0.6 us for ton and 0.3 us for toff.
     - reset_sweep prints ton and toff, from mem crossing vthr to fire at mid-supply, at each reset: ton 0.50, 0.30 and 0.76 us and toff at most 0.16, 0.18 and 0.14 us (tt, ss_cold, ff_hot, CI run, flat extraction). toff is met since the comparator's repair (R13); ton misses its budget at ff_hot and is listed. The interval falls by at least 8.7, 8.5 and 9.2 %, met. The model uses the weighted equation and follows the circuit within +1.46 % at tt (+1.17 and +1.74 % at ss_cold and ff_hot), and within −2.6 to +8.0 % of the rate sweep from 10 to 120 nA of input (doc/model.md). The code sweep on the flat extraction finds feedback code 0001 valid at 0.7 and 0.9 V at every corner and both resets, with intervals of 3.0 to 4.0 us at 60 nA of reset and 0.7 V.
   * - R3
     - No tail headroom at ss_cold. A standard pfet pair at W/L 0.5 leaves the tail 28 mV at 1.62 V, its current follows the supply and the threshold moves 8 to 11 mV.
     - High
     - lvt pair of 0.7/4 units, 8.4 um2 on the mem side, and a tail Vsd of at least 0.1 V at ss_cold.
     - Headroom bench, now read with mem 0.1 V above vthr, where the two vthr units that always conduct take the whole tail: tail Vsd at least 0.447 V over the corner crossings, lowest at slow transistors, 1.62 V and 0 C (schematic comparator, corner crossings). The slow pair is the ss corner; no separate 3 sigma run was made. Supply bench, 20 samples: shift 2.5 to 3.5 mV (tt), 2.2 to 3.1 mV (ss_cold), 3.1 to 4.1 mV (ff_hot), met (CI run, flat extraction).
   * - R4
     - Membrane parasitics under-budgeted. With membrane code 1001 the kick is 0.233 of vdd at tt and about 0.20 after the reset's share, at the row's floor.
     - Medium
     - Membrane code chosen from a charge run, expected 0111. The kick is read by extrapolating the ramps on both sides of the fire edge to its middle.
     - The charge bench of R10 replaces the choice by total capacitance. Neuron bench kick, read at the falling edge of fire: 0.243 (tt), 0.250 (ss_cold), 0.231 (ff_hot), met (CI run, flat extraction).
   * - R5
     - The stretch energy dropped 175 nA of references, so it read lower than the row's definition (4.4 pJ with 1:1 references).
     - Medium
     - Every non-synaptic current from vdd is counted, the reset reference is 1:4 and the inverter references about 1:20, and the figure without references is printed under its own name.
     - Energy bench at tt: 3.31 pJ per spike against the 2 pJ stretch, missed as expected and listed, and 2.01 pJ without references (CI run, flat extraction). Mirror bench: the reset sink gives 60.4 nA at 0.7 V from a 15 nA reference (tt).
   * - R6
     - A 1 GOhm shunt moves a 5 nA source by 28 %.
     - Medium
     - Every bench current source has a 1 TOhm shunt.
     - Mirror bench at mem = 0.7 V: 30.02, 5.009 and 60.41 nA at tt (settings 30, 5 and 60 nA), within 1 %. The model bench's mirror runs give 30.07, 5.00 and 61.3 nA averaged over the membrane swing at tt (doc/model.md).
   * - R7
     - 137 runs take about 25 minutes on two cores.
     - Medium
     - One crossing per mismatch sample, both supplies in one run, faults aimed at short benches, the whole CI under 15 minutes on 8 cores.
     - The whole CI run on a clean clone (tests, the layout of seven blocks and of the neuron, signoff run of the eight analog configurations with their DRC, LVS, rows and two planted faults, and of the neuron with 60 threshold and 60 supply samples, the model bench and the third planted fault, all on the flat extraction) took 4 min 16 s of wall time on 8 cores. The rate and code sweeps run outside CI (make rate, 5.3 minutes on 3 cores; make codes, 22.5 minutes on 4 cores).
   * - R8
     - The power-up bench could not start the membrane at the upper rail, because the synapse output's junction clamps mem while vdd is 0 V.
     - Medium
     - A mem monitor port, held at the ramping vdd through 10 kOhm and released at 2 us. settle_pct is an absolute deviation.
     - Power-up bench: mem at release 1.80, 1.62 and 1.98 V, peak after the first kick 1.85, 1.66 and 2.02 V, settle_pct 0.044, 0.011 and 0.008 % (tt, ss_cold, ff_hot), met.
   * - R9
     - The membrane can undershoot below ground at high reset, where the sinks leave saturation.
     - Medium
     - The toff budget of R2 and a code rule that the membrane minimum stays at 0.1 V or more.
     - reset_sweep membrane minimum at 120 nA: 0.221 V (tt), 0.254 V (ss_cold), 0.205 V (ff_hot), above the rule since the comparator's repair (CI run, flat extraction). The datasheet's code table gives the pairs whose minimum stays at 0.1 V or more at every corner and both resets (R17).
   * - R10
     - The test setting is not a quarter-supply kick. The whole mem net carries 371 to 383 fF at membrane code 0111, and extraction grows a 10 fF feedback unit faster than a 20 fF membrane unit, so a code chosen by a 400 fF total gives a kick of 0.29 to 0.30 on the extracted arrays.
     - High
     - Feedback code 1010 stays, and the membrane code is the one whose Cfb/Ctot, both from charge runs of the same netlists, is nearest 0.25 at tt. The charge bench forces a 0.7 to 0.25 V step on mem with every block attached and fire low, and a falling step on fire of the feedback array alone with mem held.
     - Charge bench at tt on the flat extraction of the drawn neuron: Cfb 107.5 fF, Ctot 311.5 fF at code 0000 to 579.9 fF at 1111, Cfb/Ctot 0.2462 at 0111 and 0.2547 at 0110, so the test setting stays membrane code 0111 (on the extracted arrays without the top level it was 0.2557 at 0111; on the schematic arrays 1000 was nearest). Neuron bench kick at the falling edge of fire: 0.243, 0.250 and 0.231 of vdd (tt, ss_cold, ff_hot, CI run), met.
   * - R11
     - The kick is read where the reset already runs. fire takes 0.75 us to rise and the reset switch conducts from about 0.6 V, so the rising-edge reading counts reset charge.
     - Medium
     - The kick is read at the falling edge of fire, from the reset ramp extrapolated to the edge middle to mem 20 ns after it. The reset switch went from l = 1.5 to 0.5 um, because its gate charge, pushed into the cascode node as fire falls, took about 5 fC from mem within the edge.
     - The neuron bench also runs without reset current and reads that kick at the rising edge. With the comparator still a schematic the two readings agreed within 0.0049, 0.0036 and 0.0034 of vdd (tt, ss_cold, ff_hot). On the flat extraction of the drawn neuron they differ by 0.0061, 0.0031 and 0.0062 (CI run), over 0.005 at tt and ff_hot. A probe of the comparator's tail at tt showed the gap to be the input pair's gate charge, which depends on the step's direction, and not reset charge (failure log). Still open and listed (kick_agreement).
   * - R12
     - The unbiased comparator says fire at power-up. With mem held at 0 V, cmp_out sits high from 3.6 to 5.1 us and fire shows 0.29 V runts, because the icmp gate line wakes the second-stage load before the first stage decides.
     - High
     - A hold device keeps out low from power-up until the first stage runs; it is released by stage1 (lvt, tracking the gain device) or by upper, and draws nothing once released.
     - Row false_fires of the project's own in signoff/neuron.toml: fire excursions above 10 % of vdd before mem first reaches vthr from the 0 V start. 0, 0 and 0 (tt, ss_cold, ff_hot, CI run, flat extraction), met. The hold was first too weak on the extraction, and at ss_cold cmp_out rose to 1.02 V at 4.9 us; its capacitor is now 12 um2 of gate and the hold device lvt (failure log). During the supply ramp fire follows its own capacitive divider before the spike driver has gain. With every block extracted but the top level a schematic it reached 0.161 V at ss_cold against 0.162 V; on the flat extraction of the drawn neuron it peaks at 0.115, 0.145 and 0.080 V (tt, ss_cold, ff_hot, read from the powerup bench's saved waveform of the CI run) against 0.180, 0.162 and 0.198 V, so the margin is 17 mV at ss_cold and the item is closed.
   * - R13
     - The falling decision is late, so the membrane restarts low. cmp_out fell 0.61 us after mem crossed vthr downwards at 60 nA reset, and the membrane minimum at 120 nA and ff_hot was 0.097 V.
     - High
     - Four of the six vthr units (of ten against six half units after R19 and the offset repair) leave the pair through a delayed switch about 0.5 us after out rises, so the falling decision comes 14 to 21 mV above vthr, ahead of its own delay. toff met its budget at the second of three allowed attempts (failure log).
     - reset_sweep prints ton and toff at each reset. toff at most 0.16, 0.18 and 0.14 us at reset 40 to 120 nA (tt, ss_cold, ff_hot, CI run, flat extraction), met, and the membrane minimum at 120 nA 0.221, 0.254 and 0.205 V, above the 0.1 V rule. ton is 0.50, 0.30 and 0.76 us, over its 0.6 us budget at ff_hot and listed.
   * - R14
     - The inverters' bias line is kicked at every edge and sets the peak current: istarve_p dropped 37 mV at the fall of fire and the power bench's peak was 1.23 uA against the 1.1 uA budget.
     - Medium
     - Starving units shortened from l = 2 to 0.5 um, MOS decoupling on each line to the rail away from its diode, and inv1 and inv2 resized to keep ton.
     - Spike-driver bench: largest line excursion 3.2, 2.8 and 3.8 mV on the schematic (tt, ss_cold, ff_hot), and 6.7, 5.3 and 9.2 mV on the extraction, over the 5 mV target and listed. The spike_driver bench rerun at tt on the final driver layout gives 6.7 mV. Power bench peak 1.50, 1.46 and 1.52 uA (CI run, flat extraction) against the 1.1 uA budget and the specification's 2 uA, listed; it comes at the fall of fire, when the hold current that keeps inv1's trip above mid-supply under mismatch returns to inv1 (failure log).
   * - R15
     - The rate falls with the input past In = Irst/2 and latches at In >= Irst.
     - High
     - The datasheet gives the operating rule Irst >= 2 In with the measured rate against input.
     - make rate on the flat extraction, three corners, input 5 to 150 nA: the shortest interval comes at 30 to 40 nA of input for 60 nA of reset (13.8 us at tt) and at 60 nA for 120 nA (8.1 us), and fire latches from 70 and 130 nA of input at every corner (doc/operating_range.md). The datasheet gives the rule Irst >= 2 In with the rate curve and the model's.
   * - R16
     - The threshold error follows the input slope, because the designed offset centres the ramp delay at one slope.
     - Medium
     - The datasheet gives the threshold error against input current, and the model predicts it.
     - make rate on the flat extraction: the threshold error runs from −27 mV at 10 nA to +134 mV at 120 nA of input at tt (+179 mV at ff_hot), within ±40 mV from 10 to 50 nA at tt, 10 to 60 nA at ss_cold and 10 to 40 nA at ff_hot. The datasheet gives the curve and these ranges. The model predicts it within 3.2 mV up to 30 nA and reads low above (+99 against +125 mV at 100 nA and tt; doc/model.md).
   * - R17
     - The membrane leaves its range at legal codes (membrane code 0000 or feedback code 1111 at vthr = 0.7 V).
     - Medium
     - The datasheet's code table gives the valid code pairs and vthr range.
     - make codes on the flat extraction, three corners, reset 60 and 120 nA: valid at every corner and both resets are membrane codes 1000 to 1111, 0010 to 1111 and 0111 to 1111 at feedback 1010, and feedback codes 0010 to 1001, 0001 to 1100 and 0001 to 1010 at membrane 0111, for vthr 0.5, 0.7 and 0.9 V. Membrane code 0000 and feedback code 1111 at 0.7 V are outside (membrane minimum). The test setting is valid at 0.7 and 0.9 V, and at 0.5 V only up to 60 nA of reset. The datasheet's code table gives these pairs.
   * - R18
     - The whole neuron cannot be listed as first planned: a block with ideal wire capacitors fails LVS, and a parent listed without its leaves has no subcircuits to match.
     - High
     - Each drawn block lost its wire estimates; neuron.spice stays a subcircuit of instances; while only the leaves are drawn, signoff/neuron.toml lists them, each with its layout, and the decks include neuron.spice.
     - The structure was tried on the synapse mirror first (signoff extract, its own analog configuration, its layout key in the neuron configuration), then every leaf was drawn, then the whole neuron. signoff/neuron.toml lists the drawn neuron with its seven leaves, so the neuron's benches run its flat extraction while the model's block runs find each leaf's own. Each of the eight analog configurations, the drawn neuron's included, passes DRC in KLayout and Magic and LVS (CI run), and the neuron run's notes name no schematic.
   * - R19
     - Five units against three have no common centroid in one row.
     - Low
     - Every pair unit is split into two 0.7/2 halves, each its own instance, placed o o u u o o m m m m m m o o u u o o on one diffusion (o the switched offset units, u the vthr units that always conduct, m the mem units), with dummies at both ends, so all three groups share one centroid.
     - layout/comparator.py. Threshold row on the flat extraction of the drawn neuron: −11.7 to +10.8, −17.3 to +5.2 and −5.2 to +17.7 mV over 20 samples (tt, ss_cold, ff_hot, CI run), met, and the comparator's own row 4.0, 3.8 and 4.1 mV against ±18 mV.
   * - R20
     - cmp_out is the threshold's most sensitive wire: at ff_hot each fF adds about 2.4 mV.
     - Medium
     - The comparator's gain device sits between two wiring channels with its loads directly under it; the spike driver goes against the comparator's output when the neuron is drawn.
     - The spike driver stands on its end under the comparator's output. The flat extraction of the drawn neuron puts 4.89 fF of wiring on cmp_out (comparator 3.67, driver stub 0.81, top level 0.41 fF), within the 5 fF of the plan, after a second drawing of the comparator's lower channel and minimum-width tracks (the first drawn neuron had 5.62 fF; failure log). stage1 carries 6.4 fF. Threshold on the drawn neuron without mismatch: +1.9, −4.2 and +8.7 mV (neuron_layout.toml, CI run).
   * - S1
     - The whole neuron is never extracted or LVS-checked, so the rows the specification gives as extracted pass on estimated wires. An extra 3 fF on cmp_out adds about 5.6 mV of threshold error, and a swapped top-level connection would pass.
     - High
     - The drawn neuron becomes a sign-off cell of kind analog with DRC and LVS, and the threshold, supply, power and model benches run on its extracted netlist.
     - layout/neuron.py draws the whole neuron, and signoff/neuron_layout.toml signs it off with DRC in KLayout and Magic, LVS of the whole cell and its threshold row at three corners. Every bench of signoff/neuron.toml, the threshold, supply, power and model benches included, runs on the flat extraction of the drawn neuron (CI run, all rows met). A swapped top-level connection fails the drawn neuron's LVS; the first neuron layout did, with fire landed on the reset sink's tail track (failure log).
   * - S2
     - The supply bench in the plan switched the supply with alterparam, which takes effect only after reset, and reset redraws the mismatch, so the row compared either one supply with itself or two different samples.
     - High
     - The supply bench changes the supply and load sources with alter and never resets. The measurement checks the supply seen in each run and repeats 1.62 V, whose threshold must agree within 0.1 mV.
     - Supply bench, 20 samples at each corner, every repeat within 0.1 mV: shift 2.3 to 3.0 mV at tt. Tests of the measurement cover a run at the wrong supply and a repeat that moves.

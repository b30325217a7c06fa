Design review
=============

The plan of the neuron was reviewed before any circuit was built, by reviewers who had only the specification and the plan. A second review of the plan later added two cases (S1 and S2), a review of the first cut and of the layout plan added R10 to R20, and a review of the drawn neuron, its operating envelope and the architecture beyond the specification added R21 to R33. Each row gives the failing case that was shown, its severity, the fix that went into the design or the reason for none, and the test or run that covers it, with its latest result. The results of R1 to R20, S1 and S2 quote the CI run of ``signoff run`` at commit 489d0d7, before the input steering was drawn and while membrane code 0111 was the test setting, and have not been copied again from a later run. The results of R21 to R33 quote the CI run at commit e9879c5, whose rows of the specification are all met with the present design (README). Both runs simulate the flat extraction of the drawn neuron. The model's figures at ss_cold and ff_hot and its fitted block parameters are from ``make datasheet`` (model bench at three corners, recorded in ``doc/data/model.csv``), and the block figures from ``signoff sim`` of the block testbenches at the corner named, on the schematic or the extraction as each cell says. A result that says in work belongs to a fix that is being built. Pending means that the part is not built yet and stands in ``signoff/pending`` under the key given.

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
     - On the extracted comparator, whose offset now comes from twelve vthr half units against six (R13, R19): ramp error 4.0, 3.8 and 4.1 mV at 62.5 mV/us (tt, ss_cold, ff_hot, the comparator's own row in the CI run). The model bench fits a ramp delay of 0.616 us at tt (make datasheet), so the error grows by 31 mV from 12.5 to 62.5 mV/us, over its 18 mV budget and listed; the rate sweep reads −27 mV at 10 nA and +134 mV at 120 nA of input (tt, R16). Threshold bench on the flat extraction of the drawn neuron, 20 samples: −11.7 to +10.8 mV (tt), −17.3 to +5.2 mV (ss_cold), −5.2 to +17.7 mV (ff_hot), met. Mismatch sigma 6.8, 6.7 and 7.0 mV is over its 3.5 mV budget and listed.
   * - R2
     - Delays enter the interval with weights. With ton = 1.3 us and toff = 1.0 us the interval at 60 nA is 17.0 us against 14.7 us from a plain sum, and it barely falls from 80 to 120 nA.
     - High
     - Weighted interval equation in the plan, inv2 pull-down unstarved (nfet 0.42/1, draws nothing from vdd), budgets of 0.6 us for ton and 0.3 us for toff.
     - reset_sweep prints ton and toff, from mem crossing vthr to fire at mid-supply, at each reset: ton 0.50, 0.30 and 0.76 us and toff at most 0.16, 0.18 and 0.14 us (tt, ss_cold, ff_hot, CI run, flat extraction). toff is met since the comparator's repair (R13); ton misses its budget at ff_hot and is listed. The interval falls by at least 8.7, 8.5 and 9.2 %, met. The model uses the weighted equation and follows the circuit within +1.46 % at tt (CI run), and within +1.17 and +1.74 % at ss_cold and ff_hot (make datasheet, model against the flat extraction). It is within −2.6 to +8.0 % of the rate sweep from 10 to 120 nA of input (make datasheet against make rate, doc/model.md). The code sweep on the flat extraction finds feedback code 0001 valid at 0.7 and 0.9 V at every corner and both resets, with intervals of 3.0 to 4.0 us at 60 nA of reset and 0.7 V.
   * - R3
     - No tail headroom at ss_cold. A standard pfet pair at W/L 0.5 leaves the tail 28 mV at 1.62 V, its current follows the supply and the threshold moves 8 to 11 mV.
     - High
     - lvt pair of 0.7/4 units, 8.4 um2 on the mem side, and a tail Vsd of at least 0.1 V at ss_cold.
     - Headroom bench, now read with mem 0.1 V above vthr, where the two vthr units that always conduct take the whole tail: tail Vsd at least 0.447 V over the corner crossings, lowest at slow transistors, 1.62 V and 0 C (schematic comparator, corner crossings run at commit f9500b1, whose comparator schematic is unchanged since). The slow pair is the ss corner; no separate 3 sigma run was made. Supply bench, 20 samples: shift 2.5 to 3.5 mV (tt), 2.2 to 3.1 mV (ss_cold), 3.1 to 4.1 mV (ff_hot), met (CI run, flat extraction).
   * - R4
     - Membrane parasitics under-budgeted. With membrane code 1001 the kick is 0.233 of vdd at tt and about 0.20 after the reset's share, at the row's floor.
     - Medium
     - Membrane code chosen from a charge run, expected 0111. The kick is read by extrapolating the ramps on both sides of the fire edge to its middle.
     - The charge bench of R10 replaces the choice by total capacitance. Neuron bench kick, read at the falling edge of fire: 0.243 (tt), 0.250 (ss_cold), 0.231 (ff_hot), met (CI run, flat extraction).
   * - R5
     - The stretch energy dropped 175 nA of references, so it read lower than the row's definition (4.4 pJ with 1:1 references).
     - Medium
     - Every non-synaptic current from vdd is counted, the reset reference is 1:4 and the inverter references about 1:20, and the figure without references is printed under its own name.
     - Energy bench at tt: 3.31 pJ per spike against the 2 pJ stretch, missed as expected and listed, and 2.01 pJ without references (CI run, flat extraction). The first cut's mirror bench gave 60.4 nA at 0.7 V from a 15 nA reference (tt, schematic, recorded at commit 0fbd890). It was not rerun after the reset switch went to l = 0.5 um. The model bench's mirror run gives 61.32 nA averaged over the reset swing (tt, make datasheet, reset sink extracted).
   * - R6
     - A 1 GOhm shunt moves a 5 nA source by 28 %.
     - Medium
     - Every bench current source has a 1 TOhm shunt.
     - The first cut's mirror bench at mem = 0.7 V gave 30.02, 5.009 and 60.41 nA at tt (settings 30, 5 and 60 nA, schematic, recorded at commit 0fbd890), within 1 %. These currents were not copied from a later run, and the reset sink's switch has changed since. The model bench's mirror runs give 30.07, 5.00 and 61.3 nA averaged over the membrane swing at tt (make datasheet, each mirror extracted, doc/model.md).
   * - R7
     - 137 runs take about 25 minutes on two cores.
     - Medium
     - One crossing per mismatch sample, both supplies in one run, faults aimed at short benches, the whole CI under 15 minutes on 8 cores.
     - The whole CI run on a clean clone (tests, the layout of seven blocks and of the neuron, signoff run of the eight analog configurations with their DRC, LVS, rows and two planted faults, and of the neuron with 60 threshold and 60 supply samples, the model bench and the third planted fault, all on the flat extraction) took 4 min 10 s of wall time on 8 cores at commit 489d0d7 (4 min 16 s at commit 051414f, with the same figures). The rate and code sweeps run outside CI (make rate, 5.3 minutes on 3 cores; make codes, 22.5 minutes on 4 cores; doc/operating_range.md).
   * - R8
     - The power-up bench could not start the membrane at the upper rail, because the synapse output's junction clamps mem while vdd is 0 V.
     - Medium
     - A mem monitor port, held at the ramping vdd through 10 kOhm and released at 2 us. settle_pct is an absolute deviation.
     - Power-up bench: settle_pct 0.0044, 0.016 and 0.0050 % (tt, ss_cold, ff_hot, CI run, flat extraction), met. The membrane at release (1.80, 1.62 and 1.98 V) and its peak after the first kick (1.85, 1.66 and 2.02 V) were last copied from the CI run of the first cut (commit 003ae99, schematics with estimated wire loads) and not from a later run.
   * - R9
     - The membrane can undershoot below ground at high reset, where the sinks leave saturation.
     - Medium
     - The toff budget of R2 and a code rule that the membrane minimum stays at 0.1 V or more.
     - reset_sweep membrane minimum at 120 nA: 0.221 V (tt), 0.254 V (ss_cold), 0.205 V (ff_hot), above the rule since the comparator's repair (CI run, flat extraction). The datasheet's code table gives the pairs whose minimum stays at 0.1 V or more at every corner and both resets (R17).
   * - R10
     - The test setting is not a quarter-supply kick. The whole mem net carries 371 to 383 fF at membrane code 0111, and extraction grows a 10 fF feedback unit faster than a 20 fF membrane unit, so a code chosen by a 400 fF total gives a kick of 0.29 to 0.30 on the extracted arrays.
     - High
     - Feedback code 1010 stays, and the membrane code is the one whose Cfb/Ctot, both from charge runs of the same netlists, is nearest 0.25 at tt. The charge bench forces a 0.7 to 0.25 V step on mem with every block attached and fire low, and a falling step on fire of the feedback array alone with mem held.
     - Charge bench at tt on the flat extraction of the drawn neuron (signoff sim): Cfb 107.5 fF, Ctot 311.5 fF at code 0000 to 579.9 fF at 1111, Cfb/Ctot 0.2462 at 0111 and 0.2547 at 0110, so the test setting stays membrane code 0111 (on the extracted arrays without the top level it was 0.2557 at 0111; on the schematic arrays 1000 was nearest). Neuron bench kick at the falling edge of fire: 0.243, 0.250 and 0.231 of vdd (tt, ss_cold, ff_hot, CI run), met.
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
     - Four of the six vthr units (of twelve against six half units after R19 and the offset repair) leave the pair through a delayed switch about 0.5 us after out rises, so the falling decision comes about 20 mV above vthr, ahead of its own delay (falling offset +21.3, +19.7 and +25.2 mV at tt, ss_cold and ff_hot, model bench of make datasheet). toff met its budget at the second of three allowed attempts (failure log).
     - reset_sweep prints ton and toff at each reset. toff at most 0.16, 0.18 and 0.14 us at reset 40 to 120 nA (tt, ss_cold, ff_hot, CI run, flat extraction), met, and the membrane minimum at 120 nA 0.221, 0.254 and 0.205 V, above the 0.1 V rule. ton is 0.50, 0.30 and 0.76 us, over its 0.6 us budget at ff_hot and listed.
   * - R14
     - The inverters' bias line is kicked at every edge and sets the peak current: istarve_p dropped 37 mV at the fall of fire and the power bench's peak was 1.23 uA against the 1.1 uA budget.
     - Medium
     - Starving units shortened from l = 2 to 0.5 um, MOS decoupling on each line to the rail away from its diode, and inv1 and inv2 resized to keep ton.
     - Spike-driver bench: largest line excursion 3.2, 2.8 and 3.8 mV on the schematic (tt, ss_cold, ff_hot), and 6.7, 5.3 and 9.2 mV on the extraction of the driver as drawn before commit 69003d5, over the 5 mV target and listed. Rerun at tt on the present driver layout it gives 6.7 mV (signoff sim, driver extracted); ss_cold and ff_hot were not rerun. In the whole neuron the line moves 9.5, 7.5 and 12.3 mV per spike (R26). Power bench peak 1.50, 1.46 and 1.52 uA (CI run, flat extraction) against the 1.1 uA budget and the specification's 2 uA, listed; it comes at the fall of fire, when the hold current that keeps inv1's trip above mid-supply under mismatch returns to inv1 (failure log).
   * - R15
     - The rate falls with the input past In = Irst/2 and latches at In >= Irst.
     - High
     - The datasheet gives the operating rule Irst >= 2 In with the measured rate against input.
     - make rate on the flat extraction, three corners, input 5 to 150 nA: the shortest interval comes at 30 to 40 nA of input for 60 nA of reset (13.8 us at tt) and at 60 nA for 120 nA (8.1 us), and fire latches from 70 and 130 nA of input at every corner (doc/operating_range.md). The datasheet gives the rule Irst >= 2 In with the rate curve and the model's.
   * - R16
     - The threshold error follows the input slope, because the designed offset centres the ramp delay at one slope.
     - Medium
     - The datasheet gives the threshold error against input current, and the model predicts it.
     - make rate on the flat extraction: the threshold error runs from −27 mV at 10 nA to +134 mV at 120 nA of input at tt (+179 mV at ff_hot), within ±40 mV from 10 to 50 nA at tt, 10 to 60 nA at ss_cold and 10 to 40 nA at ff_hot. The datasheet gives the curve and these ranges. The model predicts it within 3.2 mV up to 30 nA and reads low above (+99 against +125 mV at 100 nA and tt; make datasheet, doc/model.md).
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
     - The spike driver stands on its end under the comparator's output. The flat extraction of the drawn neuron puts 4.89 fF of wiring on cmp_out (comparator 3.67, driver stub 0.81, top level 0.41 fF), within the 5 fF of the plan, after a second drawing of the comparator's lower channel and minimum-width tracks (the first drawn neuron had 5.62 fF; failure log). stage1 carries 6.5 fF of the comparator's wiring (flat extraction, from the design review's runs of R23). Threshold on the drawn neuron without mismatch: +1.9, −4.2 and +8.7 mV (neuron_layout.toml, CI run).
   * - R21
     - No circuit fault is caught on a figure of the model. The three planted faults are one circuit fault (a feedback transmission-gate PMOS gated by its bit) and two layout faults (a membrane unit typed into the wrong bit, and the feedback code bus reversed in the array's layout script). The last was declared as the fault that moves a model figure, but its entry fails the neuron's feedback_kick row, a transistor row, and CI runs it on that row only.
     - High
     - A second circuit fault, made in the schematic and the drawing alike so that LVS still matches: one lower output unit of the reset mirror left out. A row on the reset current that the model bench prints (model_reset_current) catches it. The reversed feedback bits stay as the layout fault.
     - The fault run of the missing reset unit reads 48.1 to 50.3 nA on model_reset_current against 54 to 66 nA, caught at every corner (CI run), while the design reads 61.3, 62.4 and 60.7 nA (tt, ss_cold, ff_hot). A fifth fault, the steering nor gate's series pfet gated by steer, is caught by steer_no_latch (no completed fire cycle at tt and 60 nA of reset).
   * - R22
     - Twelve document figures disagreed with the run they cite (CI run of 489d0d7 and doc/data): the power-up settling of R8, the supply shift of S2, the reset mirror current, the comparator's comment on its late decision, the half units of R13, the planted fault's kick in the model document, the CI time, two figures and the kick span of the operating range, the README's fault attribution, the corner crossings described as run on this version although they predate the redrawn comparator, and model figures from make datasheet labelled as CI figures. Three CSV files had no generator line.
     - Medium
     - Every figure names its run and is copied from it, stale tables name the commit they were run on, and scripts/sweep_tables.py writes a generator line into each CSV file that it makes.
     - The README, the datasheet's results and signoff/pending were copied from the CI run at commit e9879c5, the datasheet's model, rate and curve figures from make datasheet at commit 45789be and make rate at commit c41845e, each labelled. The code sweep and the corner crossings were not rerun and name the commits they were run at. tests/test_generated_data.py checks the generator lines.
   * - R23
     - The failure log put a 14 mV shift of the nominal threshold on the top level. At tt without mismatch the flat extraction gives +1.93 mV, the leaves extracted with the top level a schematic +2.38 mV, and every block a schematic −11.92 mV, so the top level moves it by −0.45 mV (13.5 fF more on mem +3.2 mV, 0.41 fF more on cmp_out −1.2 mV). Without the comparator's own wiring the flat extraction gives −15.5 mV, with 6.7 mV from the 4.89 fF on cmp_out (1.8 mV/fF) and 3.9 mV from the 6.5 fF on stage1.
     - Medium
     - The failure log and the comparator_mismatch entry of signoff/pending give the shift to the comparator's own wiring.
     - The three threshold runs at tt without mismatch, made by the design review on copies of the netlist and not by a bench of the project. The failure log and the comparator_mismatch entry now say so.
   * - R24
     - Eleven measurement functions lack the tests that the specification asks for. kick_disagreement and interval_error_pct have none, so a swapped sign passes. rising_kick_share has no sign or failure test, decision_delays no failure test and one order only, and false_fires, release_time and steady_kick_share no garbled-input test. The measurements inside the model bench's decks (ramp error, edge times, ton, toff, the noise bisection), the readers and unit scaling of scripts/datasheet.py, and scripts/sweep_tables.py have none.
     - Medium
     - Each gets a known-answer case tight enough to catch a factor of 2 or a swapped sign, unequal values in both orders where it picks a worst, and a garbled input that must fail.
     - pytest (tests/test_measure.py, tests/test_model.py, tests/test_datasheet.py, tests/test_sweep_tables.py), 162 tests in the CI run, the steering measurements and the steering block bench's in-deck measurements included. The tests of the functions listed here were each checked, while they were written, to fail under a planted slip (about 50 slips in all: swapped signs, doubled values, swapped edges, a dropped max, wrong unit scales).
   * - R25
     - ton misses its budget at ff_hot and the peak current misses its budget everywhere. At ff_hot and 60 nA reset ton is 762 ns: 128 ns to cmp_out at mid-supply, 288 ns to inv1's output at mid-supply (inv1 trips late against its hold current) and 346 ns for inv2 to lift fire. The peak (1.45 uA at tt) comes as fire falls at 86 V/us through the unstarved inv2 pull-down, with 408 nA in the starved pull-ups, 281 nA in the comparator, 173 nA in the feedback array's n-well, 95 nA in its complement inverters and 105 nA in the synapse.
     - Medium
     - A fourth 10 nA load unit on the comparator's output, and inv2's pull-down 0.42/0.15 over a 0.42/8 limiter gated by vdd. On copies of the flat extraction this gave ton of 313, 254 and 555 ns, peaks of 1.00, 0.81 and 1.23 uA and thresholds of −3.5, −8.8 and +1.6 mV (tt, ss_cold, ff_hot). Mismatch, supply and power-up were not rerun, and the power-up hold must then hold against 40 nA.
     - reset_sweep's ton, the power bench's peak and every row. Pending (ton_and_peak_rework). ton and the peak stay listed at 0.50, 0.30 and 0.76 us and 1.50, 1.46 and 1.52 uA (CI run).
   * - R26
     - Every spike kicks the shared lines. On the flat extraction icmp swings 44 to 51 mV per spike, which doubles the comparator's current as fire falls, istarve_p moves 9.5, 7.5 and 12.3 mV (tt, ss_cold, ff_hot) against about 5 mV, and vthr dips 6.1 mV through its 10 kOhm source at each fall of fire. The dips come after the decision, so one neuron is unaffected, but a shared line passes them to its neighbours.
     - Medium for one neuron, high for a column
     - Decoupling or lower-impedance lines for each neuron in the column, and a cross-talk row (R31).
     - The column's cross-talk rows. Pending (shared_line_kicks).
   * - R27
     - A slow supply ramp makes false spikes. With supply, input and references ramped from 0 to 1.8 V over 1 ms and mem at 0 V, spike sits at the supply from 115 to 291 us at tt (vdd 0.21 to 0.52 V), then seven spikes fire at vdd 0.55 to 0.77 V with mem 46 to 251 mV under vthr, and ff_hot fires once at vdd 0.66 V. A 100 us ramp is clean. The power-up hold is lifted by the ramp itself. A row counting only until mem reaches vthr at 30 nA would close its window near a 0.8 V supply, before the comparator can decide.
     - High for a sensor chip
     - A hold released by the comparator's own tail current, with rows at 2 nA of input (no fire excursion during the ramp or 50 us after it) and at 30 nA (regular by the second spike after the ramp) for 1 us, 100 us and 1 ms ramps at every corner.
     - Those rows. Pending (slow_ramp_false_spikes).
   * - R28
     - The code table lists a feedback code whose interval is uncontrolled under mismatch. At feedback code 0001 and ff_hot every one of 20 samples fires once per crossing, but the settled interval spreads from 2.12 to 4.56 us and one sample drifts 45 % before it settles, because the kick (0.024 of vdd) is comparable to the comparator's offsets at its two decisions. The code sweep runs without mismatch.
     - Medium
     - The code table is taken with 20 samples. A pair is valid when mem stays within 0.1 V and vdd − 0.3 V in every sample and the interval spreads by at most ±15 %.
     - make codes with samples, recorded. Pending (code_table_mismatch).
   * - R29
     - Steering from fire leaves the rate folding back above about 150 nA. With the input steered from a delay ts after the crossing, ISI = Cfb·vdd/In + Cfb·vdd/(Irst + Ileak) + ton + ts·In/(Irst + Ileak) + toff·(1 + (Irst + Ileak)/In), and the rate peaks at In = sqrt((Cfb·vdd + toff·(Irst + Ileak))·(Irst + Ileak)/ts). That is 130 to 160 nA at 60 nA of reset with ts = ton, and 210 to 320 nA when steered from inv1's output. Steering gates starved like the spike driver would draw up to 200 nA on inv1's edge.
     - High for the steering mode
     - The input is steered from inv1's output, and the steering gates' edge current (30 nA at most) is counted in the peak budget.
     - Steering rows in signoff/neuron.toml, all met in the CI run: the smallest rate rise a step is 3.3, 5.3 and 2.6 % at 60 nA of reset and 2.9, 3.6 and 4.0 % at 120 nA (tt, ss_cold, ff_hot), at least 5 fire cycles complete in 60 us at 300 nA and 1 uA, the peak supply current is 1.16, 1.05 and 1.54 uA, and the model's interval is within −4.5 to +3.0 % at 10, 30 and 100 nA. The steering gate is starved by two 10 nA unit copies and one of about 6 nA. The input is steered 213 ns after the comparator output's mid-supply crossing at 150 nA and tt (steering bench on the extraction); the first drawing took 510 ns and missed the rate row (failure log). make rate finds the shortest interval at 200 nA of input at tt and ss_cold.
   * - R30
     - The stated energy levers cannot reach 2 pJ. At 120 nA of reset each nA of static current costs 20 fJ per spike and the kick 0.32 pJ. The plan's static current is 135 nA (3.07 pJ), and with the comparator at 74 to 80 nA and only the reset and leak references copied up 10:1, 107 to 113 nA remain (2.5 to 2.6 pJ).
     - Medium
     - The comparator at 60 nA on average or less, each inverter reference at 2 nA or less and the reset reference at 10:1. The leak reference stays 1:1, because 0.5 nA would drown in junction leakage at 70 C. That is about 81 nA and 1.96 pJ, with no margin, and otherwise the stretch stays printed as missed.
     - The energy bench, now 3.31 pJ at tt (CI run, flat extraction). Pending (energy_levers).
   * - R31
     - The column's cross-talk row could not be measured as first written. An aggressor at 120 nA of input and 60 nA of reset latches at steer = 0, so it makes no fire edges, a silent neighbour has no threshold, and a 10 ns dip seldom meets a free-running crossing.
     - Medium
     - The aggressor runs with steer = 1. A neighbour at 30 nA is started at five phases across the aggressor's edges and compared with a run whose aggressor is idle, and a second row holds a neighbour at 2 nA free of fire excursions.
     - The column's two rows at every corner. Pending (column_crosstalk_rows).
   * - R32
     - A faster decision does not fit the cmp_out budget as loosened. A 30 nA pull-up takes 165 ns to lift 5 fF to mid-supply at ff_hot, 83 % of the 0.2 us target before the first stage moves. With the first stage as budgeted the delay is 0.375 us, and over 12.5 to 137.5 mV/us the error spans 4.7 to 51.6 mV, ±23.4 mV centred and 42.4 mV with offset and mismatch.
     - Medium
     - A second stage that pulls up as hard as it pulls down, cmp_out near 3 fF with the power-up hold counted, the steering taken from inv1's output, and any boost current counted in the peak budget.
     - The comparator ramp bench at three slopes, and the threshold rows at 10 and 60 nA with 20 samples. Pending (cmp_out_budget_fast, with the ramp delay still listed under comparator_ramp_delay).
   * - R33
     - The main command fails on a fresh clone. With an empty HOME, make neuron stops after 1 s with "there is no file build/gds/neuron.gds", because the neuron's benches run its extraction and nothing builds the layout first. make check builds it, so CI never sees this.
     - Medium
     - make neuron and make bench build the layout that they simulate before they run.
     - make neuron and make bench depend on make layout. make neuron on a fresh clone with an empty HOME, once before the stop.
   * - S1
     - The whole neuron is never extracted or LVS-checked, so the rows the specification gives as extracted pass on estimated wires. An extra 3 fF on cmp_out adds about 5.6 mV of threshold error, and a swapped top-level connection would pass.
     - High
     - The drawn neuron becomes a sign-off cell of kind analog with DRC and LVS, and the threshold, supply, power and model benches run on its extracted netlist.
     - layout/neuron.py draws the whole neuron, and signoff/neuron_layout.toml signs it off with DRC in KLayout and Magic, LVS of the whole cell and its threshold row at three corners. Every bench of signoff/neuron.toml, the threshold, supply, power and model benches included, runs on the flat extraction of the drawn neuron (CI run, all rows met). A swapped top-level connection fails the drawn neuron's LVS; the first neuron layout did, with fire landed on the reset sink's tail track (failure log).
   * - S2
     - The supply bench in the plan switched the supply with alterparam, which takes effect only after reset, and reset redraws the mismatch, so the row compared either one supply with itself or two different samples.
     - High
     - The supply bench changes the supply and load sources with alter and never resets. The measurement checks the supply seen in each run and repeats 1.62 V, whose threshold must agree within 0.1 mV.
     - Supply bench, 20 samples at each corner, every repeat within 0.1 mV: shift 2.5 to 3.5 mV at tt (CI run, flat extraction). Tests of the measurement cover a run at the wrong supply and a repeat that moves.

# Design review accounts

This file holds the full accounts behind the table in doc/design_review.rst, one section for each row in the table's order.

## R1. gm15 set by two rules

Severity: high.

**Failing case.** The plan set gm15 by two rules, and the gain rule asks for more gm15 than the pole rule. With the larger gm15 and Rc removed, the margin at ff_hot stays near 50° to 60°, so the no_rc fault could pass phase_margin.

**Fix.** gm15 follows the pole rule alone, and the folded cascode carries the DC gain. The sizing report predicts the phase margin with Rc at zero at every corner and common-mode point (the lerailsizer architecture, Output stage and compensation).

**Covering test or run.** `tests/test_output_stage.py::test_r1_margin_without_rc_is_below_45_deg_at_every_point_at_ff_hot` holds the built design's predicted margin with Rc shorted under no_rc_most_deg = 45° at every point at ff_hot, and `test_margin_without_rc_falls_by_the_right_half_plane_zero` checks the model's sense against the two-node Miller amplifier. The `lerailsizer size` run of 2026-12-25 predicted 76.9° at ff_hot with Rc and at most 28.9° there with Rc shorted (10.7° to 33.0° over the corners). In the `signoff run` of that day on the schematic, the no_rc fault failed phase_margin with 12.03° at ff_hot, and every one of its 469 points over the seven corners lay under the 55° row (12.0° to 34.2°).

## R2. Unity-gain frequency at ss_cold

Severity: high.

**Failing case.** At ss_cold, at the bottom of the gm curve, the unity-gain frequency ends below 10 MHz once the 20 kΩ load, extraction and the prediction tolerance are counted.

**Fix.** The sizing takes the load factor A2/(1+A2) into the unity-gain frequency and allows 10% for extraction and 15% for prediction, so the worst corner must predict at least 12.7 MHz. The typical gm/(2π·Cc) moves to about 23 MHz, with Cc near 2 pF (the lerailsizer architecture, Frequency).

**Covering test or run.** The sizer sizes Cc by gm·A2/((1 + A2)·2π·Cc) at 12.65 MHz, the 10 MHz row with the 10% extraction and 15% prediction allowances, at every corner, then trims it until its nodal model reaches the same figure at the binding corner. In the `lerailsizer size` run of 2026-12-25 that gave Cc = 2.394 pF at tt (34.45 µm square), binding at ss_hot with 12.69 MHz predicted. At ss_cold the least first-stage gm of 283.3 µS gives 14.81 MHz by hand, the model 15.34 MHz and the ac bench on the schematic 15.38 MHz (runs/ac_prediction.md). The typical figure is 17.62 MHz, lower than the 23 MHz that the review expected, because the binding corner is ss_hot here.

## R3. Supply current at ff_hot

Severity: high.

**Failing case.** At ff_hot with the input at a rail, the poly resistor is 15% low and mobility drops at 85 °C. A strong-inversion β-multiplier then gives about 1.6 times the typical current, and the supply current comes near 590 µA.

**Fix.** The β-multiplier works in weak inversion, where its current rises only about 1.4 times at ff_hot. The copy branches run at half current with doubled output ratios, and the sizing must predict at most 620 µA at ff_hot (the lerailsizer architecture, Supply current).

**Covering test or run.** `tests/test_budget.py::test_r3_generator_current_at_ff_hot_matches_the_bias_bench` runs the bias bench at ff_hot on the schematic and holds every delivered current to the prediction within the locked 5%, and `test_r3_whole_supply_at_ff_hot_stays_under_620_ua` holds the predicted whole-amplifier current there under 620 µA. The sizer itself refuses a design over supply_limit_ua = 620 µA at any corner and rail, with the output stage still at its plan share and, since build step 4, the first stage at its own prediction (`tests/test_budget.py`, a hand case and a case 0.05 µA either side of the limit). In the `lerailsizer size` run of 2026-12-25 in main the generator gave 1.450 times its typical current at ff_hot, and the greatest predicted whole current was 530.3 µA, at ff_hot at the upper extreme, with ib_input counted once (B8) (build/sizing/budget_report.md). In the `lerailsizer verify --bench bias` run of the same day (runs/bias_prediction.md), ib_input was 5.438 µA predicted and 5.433 µA simulated at ff_hot. The ac bench's supply current at ff_hot waits for build step 5. With the real output stage, the `lerailsizer size` run of 2026-12-25 predicted at most 532.9 µA at ff_hot at the lower extreme, and `lerailsizer verify --bench ac` gave 533.3 µA there on the schematic.

## R4. Handover centres too close at ss_cold

Severity: high.

**Failing case.** Each handover is centred about 0.1 V inside its reference, toward mid-range. With references 0.16 V apart at ss_cold, both tails are half steered near Vcm = 1.4 V and gm climbs to about 1.41 times its mid-range value. The locked gm ratio row with samples is judged at tt only and would not show it.

**Fix.** The rule is placed on the predicted handover centres, which must lie at least 0.2 V apart at every corner, and the references sit toward the outer edges of their windows. The lock holds gm_ratio at every corner without samples and mismatch_gm_ratio with them (the lerailsizer architecture, Input stage).

**Covering test or run.** The sizer refuses predicted centres closer than centre_separation_v = 0.2 V at any corner (`tests/test_sizing.py::test_r4_centres_just_under_0_2_v_apart_at_ss_cold_are_refused`, `test_centres_far_under_0_2_v_apart_at_ss_cold_are_refused` and the check_separation cases). Since the references run at Inom/8, no replica count gives centres 0.15 V apart at ss_cold: with one-finger replicas the sizer's centres lie 0.185 V apart with switches of 24 and 32 fingers, and about 0.02 V apart with switches of 32 and 48 fingers, where the two handovers pull each other together (with switches of 32 and 40 fingers, one switch hands over twice and the sizer refuses that instead). The tests take those two cases. In the `lerailsizer size` run of 2026-12-25 in main, the least predicted separation was 0.522 V, at ss_cold. The own row input_gm_ratio is judged at all seven corners. In the `signoff run signoff/rropamp.toml` of 2026-12-25 in main, on the extracted netlists, the worst input_gm_ratio was 1.256 at ff_hot against the limit of 1.3, and the worst mismatch_input_gm_ratio was 1.179 over 30 samples at tt. The locked amplifier rows gm_ratio and mismatch_gm_ratio are not yet run (build steps 5 and 7). Since the lock moved sf_cold to 3.0 V, the first of those sizing cases is refused first for three p-side handovers at sf_cold and no longer reaches the separation refusal. Switch densities of 0.34, 0.36, 0.40, 0.42 and 0.45 were tried without reaching it, so the case stays as a listed miss, expected to fail.

## R5. CI time on two cores

Severity: high.

**Failing case.** On a 2-core machine the ac sweep at seven corners, its 30 mismatch samples, the faults, verify and the tables add up to about 80 CPU-minutes, well past the 45-minute budget.

**Fix.** The ac sweep computes only the frequencies that its figures read, and the tables cover only the lengths, widths and corners that the sizing uses. The CI script prints the wall time of each stage, and the budget is kept from measured times (the lerailsizer architecture, CI time).

**Covering test or run.** The stage times printed by .ci/run and kept in runs/ci_time.md with the core count.

## R6. Body voltage past the end of a table

Severity: medium.

**Failing case.** At ff_hot with Vcm from 3.2 V to 3.6 V, the source of the n-pair stands 2.2 V to 2.8 V above the substrate. A table that ends at a Vsb of 2 V would be extrapolated exactly where the n end of the gm curve is set.

**Fix.** The n-channel tables sweep Vsb from 0 V to 3.6 V, and a look-up past the end of any axis raises an error instead of clamping (the lerailsizer architecture, Characterisation).

**Covering test or run.** `tests/test_gmid.py::test_body_voltage_past_a_two_volt_axis_is_refused`, `test_just_past_each_axis_end_is_refused` and `test_n_tables_reach_the_top_rail_in_vsb`. `lerailsizer verify` compares the prediction with ngspice on the schematic up to Vcm = 3.6 V at ff_hot. In the clean-clone CI run of 2026-12-24, every point lay within the locked tolerances at all seven corners.

## R7. Absolute paths in the netlists

Severity: medium.

**Failing case.** In a clone at any other path, xschem writes the absolute path of the schematic into the `** sch_path:` comments. The committed and rebuilt netlists then differ in text, and the rebuilt check fails before any figure is judged.

**Fix.** The netlisting step rewrites those paths relative to the project root (the lerailsizer architecture, Views).

**Covering test or run.** `tests/test_views.py::test_r7_two_folders_give_equal_files`, and the `[[rebuilt]]` entry of signoff/rropamp.toml.

## R8. Pairs sized from the mirror ratio

Severity: medium.

**Failing case.** The mirror fault sets the mirror ratio to 1. A sizer that picks the inversion level of the pairs from gm((1+r)·I)/gm(I) would push the pairs toward weak inversion, where 1:1 steering is nearly constant gm anyway, or would stop. In either case the fault is not caught.

**Fix.** The inversion level of the pairs is a design entry of its own, and the mirror ratio enters only the mirror units and the compensation currents (the lerailsizer architecture, Input stage).

**Covering test or run.** `tests/test_sizing.py::test_r8_one_to_one_mirrors_keep_the_pairs`, and the `[[fault]]` mirror_one_to_one. In the `signoff run signoff/rropamp.toml` of 2026-12-25 in main, on the extracted netlists, input_gm_ratio caught the fault with 1.514 at ff_hot. Its second entry, mirror_one_to_one_amplifier, failed the amplifier's gm_ratio on the schematic in the run of that day, with 1.525 at ff_hot and 1.402 to 1.525 over the seven corners.

## R9. Latch held enabled without VDDL

Severity: medium.

**Failing case.** At sf_cold, if VDDL falls to 0 V while the block runs with pd low, both pull-downs of the latch turn off and the latch holds the enabled state. The block keeps drawing several hundred µA, and an operating point in the shutdown bench has no history to show it.

**Fix.** A VDDL-absent detector drives a second pull-down on the enable side of the latch. It is sized for the same contention ratio at sf_cold, and its current is counted in the shutdown budget (the lerailsizer architecture, Level shifter).

**Covering test or run.** Not yet run. Build step 6 brings the shutdown bench with the VDDL ramp.

## R10. Benches that print a result for a dead circuit

Severity: medium.

**Failing case.** A bias generator that rests at zero current leaves the output held at VDD/2 by the load. The enable run then never leaves the band of a final value that is wrong as well, and it prints 0. In the ac bench, a phase of -190° wraps to +170° and reads as a margin of 350°.

**Fix.** The enable bench prints 4 µs when the enabled operating point lies more than 10 mV from its target or when the output never leaves the band. The ac bench reads the unwrapped phase, and a missing unity-gain crossing is an error (the lerailsizer architecture, Benches).

**Covering test or run.** The measurement lines of the input bench on a transconductor of known gm and on a dead transconductor (`tests/test_bench_input.py`), those of the restart bench on loads of known current (`tests/test_bench_restart.py`), and those of the bias bench on current sources that step at known times, settle with a known time constant, rest at zero, rest just under and just over a tenth of the branch current, or still move at the end of their window (`tests/test_bench_bias.py`). A bias output that rests below a tenth of the branch current stops the bias bench with an ngspice error, so the start-up row fails at that corner and prints no time. The ac and enable stand-ins come with build steps 5 and 6. The ac bench's lines run in `tests/test_bench_ac.py` on a two-pole loop of known crossing and margin, a three-pole loop whose phase passes -180° before its crossing and must read a margin below zero, a loop that never reaches 0 dB, which must stop the run, and a transconductor of known gm for the gm ratio. The enable bench's stand-ins come with that bench.

## R11. Bins of the 5 V device models

Severity: medium.

**Failing case.** The kit fits the 5 V devices in bins of width and length, and vth0 moves by tens of millivolts from bin to bin. At ss_cold a handover predicted 12 mV to 20 mV off shifts the predicted supply current by the whole locked 5% tolerance.

**Fix.** Every matched group is drawn from unit fingers of one width, the tables are keyed by finger width and length, and weak-inversion look-ups interpolate log ID (the lerailsizer architecture, Input stage and Characterisation).

**Covering test or run.** Every matched group is drawn from unit fingers of one width, as in the fix, and each table is keyed by its unit (length and finger width). `tests/test_gmid.py::test_table_matches_an_operating_point` compares the table of each unit with a direct ngspice operating point in weak and strong inversion. `tests/test_sizing.py::test_predicted_centre_holds_on_the_schematic` runs ngspice operating points on the schematic 10 mV either side of each predicted centre at ss_cold and ff_hot, and requires the switch to carry more than half of its tail on the outer side and less on the inner side. It passed in the clean-clone CI run of 2026-12-24. The verify run also compares gm at every 50 mV point.

## R12. Input stage checked at 30 µA only

Severity: high.

**Failing case.** The input stage was sized and checked at 30 µA only, which the bias generator gives at no corner but tt. At 42 µA at ff_hot the input bench printed a gm ratio of 1.2474 against 1.2128 at 30 µA.

**Fix.** The bias cell (build step 3) is sized first, and its model predicts the current that it delivers into the input stage's diode NB at every corner. The input stage is sized and checked at that current, with the spread (bias_spread, now 0.75 to 1.25, B6) taken about it, and the input and restart benches take their bias from the bias cell.

**Covering test or run.** `lerailsizer verify --bench input` and `--bench bias` on the schematics, and the own rows in signoff on the extracted netlists. In the `lerailsizer size` run of 2026-12-25 in main, ib_input was predicted at 0.659 (ss_cold) to 1.450 (ff_hot) times its typical 3.75 µA. In the verify runs of that day every point lay within the locked tolerances, with gm within 0.3% and the delivered currents within 0.3%. In the `signoff run signoff/rropamp.toml` of 2026-12-25 in main, on the extracted netlists, input_gm_ratio was at most 1.256, at ff_hot, against 1.225 at ss_hot in the clean-clone CI run of 2026-12-24 at 30 µA. The margin to 1.3 shrank from 0.075 to 0.044, at ff_hot. mismatch_input_gm_ratio went from 1.167 to 1.179, and input_restart_current was at most 65.8 µA.

## R13. Folding sources barely saturated

Severity: high.

**Failing case.** A fold of 0.35 V leaves the folding sources barely saturated at ff_hot at 42 µA. gm at the summation node fell 7.6% at Vcm = 3.6 V in a trial stage, and the first stage's gain at Vcm = 0 V was 57.8 dB.

**Fix.** Every folding and compensation source and both pairs keep at least 0.15 V beyond saturation at both rails at every corner, at the generator's current there (the lerailsizer architecture, Summation stage and second compensation network).

**Covering test or run.** The input stage's sizing chooses each fold as the least that keeps the folding sources at that side sat_margin_v + source_reserve_v = 0.2 V beyond saturation at every corner, and refuses a fold that leaves the pair less than 0.15 V at its rail (`tests/test_summation.py`, the fold.choose cases). The summation sizer refuses a source or pair less than 0.15 V beyond saturation at a rail at any corner (the check_margins cases). In the `lerailsizer size` run of 2026-12-25 in main the folds came to 0.484 V (n side) and 0.511 V (p side) at tt, the least source margin to 0.195 V (N6 at fs_cold) and the least pair margin to 0.274 V (P2 at ff_hot) (build/sizing/summation_report.md). In the `lerailsizer verify --bench first_stage` run of that day on the schematics, the margins at 0 V, mid-range and VDD lay within 4.0 mV of the prediction at every corner, and gm at the summation node within 0.3%. In the `signoff run signoff/rropamp.toml` of that day on the extracted netlists, first_stage_gm_ratio was at most 1.268, at ff_hot, where the input stage alone gave 1.259, and first_stage_gain was at least 61.7 dB, at ff_hot.

## R14. Pole inside the first stage

Severity: high.

**Failing case.** The frequency plan counted no pole inside the first stage. A trial stage's transconductance lagged 21.4° at 30 MHz from the mirror node and the folding nodes.

**Fix.** The summation sizing keeps the first stage's lag at the highest unity-gain frequency to at most 10°, and the phase-margin prediction includes it.

**Covering test or run.** Run, and not met on the extracted netlists at ss_hot. The summation sizer predicts the lag from a nodal model of the five inner nodes with each device's capacitance matrix from the tables, and refuses more than 10° at 30 MHz at any corner and common mode (the check_greatest cases in `tests/test_summation.py`). In the `lerailsizer size` run of 2026-12-25 in main the greatest predicted lag was 9.60°, at ss_hot, and in the `lerailsizer verify --bench first_stage` run of that day on the schematics it was 8.35° there; the schematic's transistors carry no diffusion areas, which the tables do. In a `signoff run signoff/rropamp.toml` of that day with the summation stage laid out by the shared placer and router, first_stage_lag reached 21.7° at ss_hot on the extracted netlists, because the folding nodes carried about 300 fF (n1d, n2d) and 130 fF (p1d, p2d) of wiring and well capacitance. The summation stage now has a floorplan of its own, with the least n-wells for P7, P8 and PC1, side-2 and side-1 devices apart, short tracks and no end dummies on rows that end on a signal net, which brings those nodes to about 51 fF and 24 fF. In the `signoff run signoff/rropamp.toml` of that day with that layout, first_stage_lag was 10.27° at ss_hot (43 of 465 points over 10°), 9.9995° at ss_cold, just inside, and at most 8.96° at the other corners. The row stands on signoff/pending. After the lock swapped the skewed corners (R19), the `signoff run` of 2026-12-25 gave 10.27° at ss_hot again, with 41 of 467 points over 10°. The amplifier's sizing reads the lag at each corner's own highest unity-gain frequency (R20), at most 6.62° at ff_cold at 28.7 MHz, and counts it in the phase margin. In the `lerailsizer verify --bench ac` run of that day on the schematic the least phase margin was 78.8° at ff_hot, against 76.9° predicted.

## R15. Cascode cut off in a slew

Severity: medium.

**Failing case.** At ff_hot at Vcm = 3.6 V a 0.5 V differential step steers 168 µA through the active pair, where one folding branch gives about 58 µA, so a cascode cuts off and its folding node leaves its bias point.

**Fix.** The claim that every cascode keeps conducting in a slew is withdrawn. The enable prediction counts the recovery of a cut-off cascode, and the enable bench runs at both rails.

**Covering test or run.** Not yet run. The enable bench comes with build step 6.

## R16. Input stage's own branches left out of the budget

Severity: medium.

**Failing case.** The supply budget left out the input stage's own bias and reference branches, about 2·Inom.

**Fix.** The input stage's bias and reference branches (NB, NP, PB, NR and PR) now run at Inom/8, one finger each of the bias unit, and the tails at eight fingers. The input stage's prediction counts every one of its branches in its supply current, and the sizer holds the whole amplifier to 620 µA at every corner and rail, with the cells not built yet at their plan shares (R3).

**Covering test or run.** In the `lerailsizer verify --bench input` run of 2026-12-25 in main, the input stage's supply current lay within 0.9% of its prediction at every point and corner. The summation stage's prediction counts every source, copy and bias branch it draws from VDD and the two sourced bias outputs that reach it, and the first_stage bench's supply current counts the same through two meters (`tests/test_bench_first_stage.py`, a stand-in with known currents). In the `lerailsizer verify --bench first_stage` run of that day on the schematics the first stage's supply current lay within 0.5% of the prediction at every point and corner, with 427.1 µA predicted at ff_hot at the lower rail. The sizer's budget takes that figure in place of the plan's shares, and in the `lerailsizer size` run of that day the greatest whole current was 579.2 µA, at ff_hot at the lower extreme, with the output stage at its plan share. With the real output stage in place of its share, the `lerailsizer size` run of that day predicted at most 532.9 µA at ff_hot at the lower extreme, and the ac bench on the schematic gave 533.3 µA there.

## R17. CI time with the ac bench

Severity: high.

**Failing case.** The third review's trial ran the ac bench at tt in 58 s of one core with a fresh operating point for two AC analyses at each of its 67 points, and in 23.4 s with one. Seven corners and 30 mismatch samples on the extracted netlists would take CI on 2 cores to 60 to 86 minutes.

**Fix.** benches/ac.sp takes its operating points and the supply current from one DC sweep and runs one AC analysis from 1 Hz to 1 GHz at each point. ngspice in HSPICE mode, which the kit's models need, solves every point of a DC sweep afresh from its initial guesses, and in this circuit most of those solves fell back to gmin stepping. In trials here a solve that fell back took about 0.4 s and a direct one about 0.1 s, and one dynamic gmin step at ss_cold overflowed the voltage term of the Rc poly resistor and printed an ngspice error, which voids a run. The bench therefore solves VDD/2 once, sets 20 nodes that hold still over the common-mode range to that solve's levels through alterparam and reset, and takes every later solve from them. Nodesets on the nodes that move with the common mode (the tails, n3g, p3g, cnn and cpn) made matters worse and are left out. Rc's inner node zc is left out too, because the no_rc fault removes it and a nodeset on a missing node is an ngspice error. The sizer reads its tables point by point where it asks for a few points, and keeps loaded tables within one process.

**Covering test or run.** In trials on the schematic at tt one core took 64 s for the bench without the starting levels and 15 s with them, and at tt and ss_cold the two gave the same figures within 0.004 dB, 0.002°, 0.0001 MHz and 0.001 µA at every point. At fs_cold, where points of the handover region still fall back to gmin stepping, a run took 27.5 s. With the starting levels, the 30 mismatch samples at tt ran without an ngspice error, where four of them had failed before. The sizer's run took 38 s with the point-wise look-ups and 166 s without, both on this 8-core machine, with equal rropamp.json, params.spice and prediction.json. The stage times of the clean-clone CI run on 2 cores are in runs/ci_time.md.

## R18. Whole gain, not the first stage's alone

Severity: medium.

**Failing case.** At ff_hot at Vcm = 0 V the trial's N15 sat at 1.096 V, where the first stage gave about 60 dB, so a 60 dB first-stage rule at the real level would stop the sizer, while the whole amplifier had 76.9 dB.

**Fix.** The sizer predicts the summation node's level from N15's gate voltage at P15's current at every corner, solves the first stage at that level, and holds the whole gain to gain_least_db = 73 dB at every corner and common-mode point. The first stage's 60 dB at the held 1.2 V stays an own row.

**Covering test or run.** `tests/test_output_stage.py::test_r18_whole_gain_at_ff_hot_against_gain_least_db` sizes with the limit just under and just over the design's least whole gain. The `lerailsizer size` run of 2026-12-25 predicted at least 76.3 dB at ff_hot at Vcm = 0 V, and `lerailsizer verify --bench ac` gave 76.5 dB there on the schematic.

## R19. The contention corner of the level shifter

Severity: medium.

**Failing case.** In the kit's combined library the sf section holds fast n-channel and slow p-channel devices, so the locked sf_cold corner at 3.6 V with VDDL at 1.62 V was the easy case for the level shifter's pull-down contention.

**Fix.** The lock swaps the supplies: fs_cold at 3.6 V with VDDL at 1.62 V and sf_cold at 3.0 V with VDDL at 1.98 V. The project's copies follow the lock, and the design was sized again.

**Covering test or run.** `signoff lock` passes. The `signoff run` of 2026-12-25 ran every existing row at the changed corners, and only first_stage_lag missed, at ss_hot, as before (R14). The sizing test of the R4 separation refusal no longer reaches that refusal, because its forced design is now refused first for three p-side handovers at sf_cold, and it stays as a listed miss. The level shifter is not built yet.

## R20. The highest unity-gain frequency

Severity: low.

**Failing case.** The trial's unity-gain frequency was highest at ff_cold (38.9 MHz), where the first stage lagged 8.33° at 39 MHz but 6.39° at 30 MHz, while ss_hot, which never reaches 30 MHz, failed the own lag row read at 30 MHz.

**Fix.** The sizer takes the pole rule and the lag rule at each corner's own predicted highest unity-gain frequency. The own row first_stage_lag still reads 30 MHz.

**Covering test or run.** `tests/test_output_stage.py::test_r20_pole_rule_takes_each_corners_own_unity_gain_frequency`, in both corner orders. In the `lerailsizer size` run of 2026-12-25 the highest predicted unity-gain frequency was 28.7 MHz at ff_cold and 15.8 MHz at ss_hot, the output pole stood at least 2.08 times above its own corner's highest (ff_hot), and the lag was at most 6.62°, at ff_cold.

## B1. Start-up armed only by the ramp and by pd

Severity: high.

**Failing case.** The start-up was armed only by the supply ramp and by pd, through a weak reset NS that pd drove directly. A pd pulse of 1.6 ns at ss_cold left the generator at zero for 5.1 µs, a pd edge of 5 µs left it at 0.244 µA at ss_cold and 0.004 µA at tt, and a 30 µA pull on nb for 20 ns at ss_cold left 0.2 nA 200 µs later.

**Fix.** NS is now a wide, short device, and the pd switches NC1, NC2, NS and PS4 take pd through a second inverter (PI2, NI2), so they change at one threshold on any edge. A disturbance of the running loop while pd is low is not fixed: that needs a start-up that senses the loop current and so draws more than leakage, and the README says that the start-up is armed only by the ramp and by pd.

**Covering test or run.** The review's glitch runs on the new cell (schematic with drain areas, not committed): pulses of 0.5 ns to 100 ns at tt, ss_cold, ff_hot and fs_cold recovered within 0.31 µs. The review's bench with pd falling over 5 µs started at every corner about 3 µs after the edge began, when pd crossed the inverters' threshold. The nb disturbance is left open and is not run in CI.

## B2. Stuck start-up and ignored pd passed the rows

Severity: medium.

**Failing case.** The sign-off rows passed a cell whose start-up never turns off (PS1's drain cut, 204 µA at tt) and a cell whose pd switches do nothing (43 µA with pd asserted), because the start-up row still passed and the pd row was a stretch row.

**Fix.** Own gating rows bias_supply_current (the cell and its loads at most 60 µA enabled, the plan's 40 µA times the generator's rise at ff_hot) and bias_pd_limit (at most 1 µA with pd asserted, the whole shutdown row) beside the 100 nA stretch row, and the faults bias_startup_stuck and bias_pd_ignored.

**Covering test or run.** In the `signoff run signoff/rropamp.toml` of 2026-12-25 in main, on the extracted netlists, the faults were caught with 654 µA at ff_cold and 43399 nA at ff_hot, and the clean design gave at most 43.4 µA and 2.9 nA.

## B3. Weak-inversion rule read N2 only

Severity: low.

**Failing case.** The weak-inversion rule read N2 only. With core_ua_per_square = 2.0 the sizer accepted N1 at a share of 0.88 at ff_hot.

**Fix.** The rule holds both N1 and N2 to core_weak_least.

**Covering test or run.** `tests/test_bias.py` (either device just under the limit refused, in both orders). In the `lerailsizer size` run of 2026-12-25 in main, the least share was 0.995, N1 at ff_hot.

## B4. Slope factor of the bias current

Severity: low.

**Failing case.** The README said that the slope factor drops out with N2's body on the substrate. The branch current times R is 1.55 to 1.60 times UT·ln K in ngspice.

**Fix.** The README gives the current as m·UT·ln(K)/R with m about 1.6, and the sizing report gives m at tt from the tables (1.66 in the run of 2026-12-25).

**Covering test or run.** The sizing report.

## B5. Delivered current against VDD and compliance

Severity: low.

**Failing case.** The delivered current rises about 11% per volt of VDD at tt, and the sourced outputs lose about 4% per volt of compliance, so ib_ncas into a 1.5 V cascode node reads about 3% low.

**Fix.** The summation model (build step 4) solves each sourced bias output's current at the voltage of the diode that it feeds, NC1 with its degeneration for ib_ncas, PC1 for ib_pcas and PB5 for ib_psrc, from the bias cell's model of the output against its compliance, at each corner's VDD. The outputs have no cascodes.

**Covering test or run.** The table of bias currents received in the summation sizing report. In the `lerailsizer verify --bench ac` run of 2026-12-25 in main on the schematic, which counts those currents in the whole supply, the supply current lay within 0.4% of the prediction at every point and corner.

## B6. Generator mismatch against the bias spread

Severity: low.

**Failing case.** The generator's own mismatch is 4.3% (one sigma) at tt and 5.5% at ss_cold in 30 samples, and the input stage's spread of 0.2 was less than three sigma at ss_cold plus the 5% prediction tolerance.

**Fix.** bias_spread is now 0.25. The p mirror is still drawn side by side, not as a common centroid.

**Covering test or run.** The bias-current table of the input stage's sizing report. In the `signoff run signoff/rropamp.toml` of 2026-12-25 in main, on the extracted netlists, the worst mismatch_input_gm_ratio was 1.179 over 30 samples at tt (after B10).

## B7. Stale extracted netlist and no room for extraction

Severity: low.

**Failing case.** A netlist that `signoff extract` had written to build/extracted during the work was older than the layout and gave a start-up of 0.495 µs at ss_cold. The start-up estimate left no room for extraction.

**Fix.** The stale folder was removed; sign-off extracts its own netlists. The sizer now holds the estimate to startup_budget_us = 0.4 µs.

**Covering test or run.** In the `signoff run signoff/rropamp.toml` of 2026-12-25 in main, on the extracted netlists, the start-up time was at most 0.315 µs, at ss_cold, against 0.214 µs on the schematic and 0.256 µs estimated.

## B8. ib_input counted twice

Severity: low.

**Failing case.** The supply budget counted ib_input twice, in the bias cell's current and in the input stage's, about 5.4 µA high at ff_hot.

**Fix.** The budget leaves ib_input out of the bias cell's share.

**Covering test or run.** `tests/test_budget.py::test_supply_by_hand`.

## B9. Injection when pd falls

Severity: low.

**Failing case.** When pd falls, PS3 injects 500 µA to 900 µA for a few tens of nanoseconds. The supply peaks at 833 µA at tt and 933 µA at ff_hot, and ib_input overshoots to 2.8 times its final value.

**Fix.** None yet. A weaker injector slowed the start-up at ss_cold toward the 0.5 µs row. The enable bench of build step 6 must allow for the overshoot.

**Covering test or run.** Not yet run. The enable bench comes with build step 6.

## B10. Zero state of the beta-multiplier in operating points

Severity: high.

**Failing case.** The beta-multiplier's zero state is also a DC solution, because in an operating point the start-up node has no capacitor and PS1's leakage holds it high. In one of 30 mismatch samples at tt the input bench's operating points found the generator at zero at most common-mode points, and mismatch_input_gm_ratio read 22540.

**Fix.** The input bench and the handover probe of the tests set their operating points from near the running state with a .nodeset on nb, pb and su. The transient benches start from VDD at 0 V and need none.

**Covering test or run.** `signoff sim signoff/rropamp.toml input --corner tt --samples 30` on the extracted netlists, run on 2026-12-25 after the change: at most 1.179 over the 30 samples.

## C1. Latch of the current switches and their mirrors

Severity: high.

**Failing case.** The current switches and their 1:3 mirrors form a positive loop that could latch at high current. The case to watch is ss_cold with pd low and a mid-range common mode while VDD ramps up or dips.

**Fix.** A restart bench, benches/input_restart.sp, runs the input stage alone with both inputs at VDD/2 and a bias current that follows the supply. The supply ramps from 0 V in 20 µs, holds, dips to half and recovers. The own row input_restart_current holds restart.idd_ua to at most 120 µA at every corner. The suggested blocking circuit was not added, because the case did not show. Since build step 3 the bias cell on the same supply waveform feeds the input stage in this bench.

**Covering test or run.** In the `signoff run signoff/rropamp.toml` of 2026-12-25 in main, on the extracted netlists, with the bias cell in the bench, the current after the ramp and after the dip was 28.5 µA to 65.8 µA over the seven corners (the stage's branches now run at Inom/8 and the tails at each corner's current), equal after the ramp and after the dip at each corner, so the bias cell restarted after the dip and no latch was seen. The clean-clone CI run of 2026-12-24, with an ideal bias current, gave 89.0 µA to 91.0 µA. The study in runs/input_restart_sweep.md (ss_cold, fs_cold and ss_hot, a 200 µs ramp, Vcm from 1.2 V to 1.8 V, dips to 2.2 V, 2.4 V and 2.6 V) ended every one of its 45 runs at the operating-point current, equal to it within the 0.1 µA that the study prints. An exploratory run that is not committed, made on an earlier sizing, sized the stage with its references forced so that the handovers overlap (centres 0.08 V to 0.28 V apart at the 3.0 V corners, gm ratio up to 1.76) and ran the restart bench on it. The currents after the ramp and after the dip still equalled each other, at most 122 µA at ss_hot, so the loop did not latch there either.

## C2. Heavy load neither sized nor signed off

Severity: medium.

**Failing case.** Only the light load (1 pF with 20 kΩ) is sized and judged. A heavy load of 5 pF with 10 kΩ, which must keep at least 60° of phase margin, is neither sized nor signed off.

**Fix.** Not built yet. designs/rropamp/design.toml holds the load as a design input (cload_pf and rload_kohm, at 1 pF and 20 kΩ). The amplifier sizing, prediction and benches that must read it come with build step 5. The locked limits hold no heavy-load row.

**Covering test or run.** Not met, and left open. The sizer and the ac bench hold the light load only. A trial of the ac bench on the schematic with 5 pF and 10 kΩ on 2026-12-25 gave a least phase margin of 58.8° at tt, 67.5° at ss_cold, 61.3° at ss_hot, 56.4° at ff_cold, 50.2° at ff_hot, 61.5° at sf_cold and 63.1° at fs_cold, and a least unity-gain frequency of 9.39 MHz at ss_hot. No locked row holds this load.

## V1. Separation alone does not protect the gm ratio

Severity: high.

**Failing case.** The separation rule alone does not protect the gm ratio. With Inom at 33 µA or 34 µA, the earlier sizer kept the centres 0.229 V and 0.212 V apart at ss_cold and accepted both designs, whose gm ratios there were 1.36 and 1.64 on the schematic.

**Fix.** The sizer now also predicts the share of each tail that both switches steer at one common mode, at every corner and with the bias current at 1 − bias_spread, 1 and 1 + bias_spread times its own (design entries handover_overlap = 10% and bias_spread, first 0.2 and 0.25 since B6), and refuses a design over that share.

**Covering test or run.** The check_overlap cases in `tests/test_sizing.py`, and `test_overlap_limit_just_under_the_sized_overlap_is_refused`, which sizes the design with handover_overlap 0.1% under the greatest predicted overlap and requires the refusal at the same corner and bias. Since build step 3 the spread is taken about each corner's predicted generator current. In the `lerailsizer size` run of 2026-12-25 in main after the corner swap of R19, the greatest overlap was 1.8%, at ss_hot with 1.25 times its bias current. The earlier test at Inom = 33 µA no longer applies, because the current at ss_cold is now 0.66 times the typical one.

## V2. Handovers twice as wide as assumed

Severity: medium.

**Failing case.** Each handover spans 0.22 V to 0.24 V from 90% to 10% at the cold corners and 0.31 V to 0.33 V at the hot ones, about twice the ±0.08 V that the architecture assumes (Input stage). With the earlier sizing, both switches steered up to 7% of their tails at one common mode at ss_cold.

**Fix.** The tail margin at the handover centres went from 0.05 V to 0.025 V, which moved the references outward (MRN2 4 and MRP2 7 fingers) and the least separation from 0.271 V to 0.345 V. The overlap rule of V1 stands in for the ±0.08 V figure, which this project does not use.

**Covering test or run.** The bias-current table in the sizing report. In the clean-clone CI run of 2026-12-24, the overlap at Inom was at most 2.8%, at ss_cold.

## V3. gm ratio at a raised bias current

Severity: medium.

**Failing case.** At ss_cold the earlier design broke the gm ratio row when the bias current rose 13% to 17% above Inom (1.41 at 35 µA). The sizer judged Inom alone.

**Fix.** As V1. With the resized stage, the predicted gm ratio at 1.2 Inom is at most 1.252, at ss_hot, and 1.175 at ss_cold.

**Covering test or run.** The bias-current table in the sizing report. Since build step 3 the stage is sized and checked at the bias cell's predicted current at each corner (R12).

## V4. Vref_p outside its window at fs_cold

Severity: low.

**Failing case.** Vref_p at fs_cold lies outside the window that the architecture gives (Input stage), now at 1.734 V against 1.20 V to 1.66 V.

**Fix.** None. The windows came from a probe with 0.15 V across each tail. The sizer places the references by the tail headroom at the handover centres and judges the result by separation and overlap instead.

**Covering test or run.** The sizing report gives Vref_p at every corner.

## V5. Grid of the input bench

Severity: low.

**Failing case.** The 50 mV grid of the input bench misses the top of the gm hill by up to 0.003 in the gm ratio (1.2332 on a 5 mV grid against 1.2304 at ss_hot, earlier sizing).

**Fix.** None in the bench, whose grid the architecture fixes (Benches). The sizing report gives the gm ratio on the 5 mV grid beside the bench's.

**Covering test or run.** The bias-current table of the sizing report, column at 1 Inom.

## V6. Tail current at the rails

Severity: low.

**Failing case.** The tail margin holds at the handover centres only. At the rails the tails sit 0.004 V to 0.03 V below their saturation voltage, deliver about 27 µA to 28 µA instead of 30 µA, and the report's headroom column did not say it was the least over the range.

**Fix.** The column now says so. The lower tail current at the rails is part of the prediction, which verify holds to the schematic.

**Covering test or run.** `lerailsizer verify` in the clean-clone CI run of 2026-12-24.

## V7. Restart row at mid-range only

Severity: low.

**Failing case.** The restart row is judged at Vcm = VDD/2 only, and its 120 µA limit cannot be carried to the rails, where the stage draws about 200 µA in normal operation.

**Fix.** None yet. No second operating state was found: a 1 mA kick into n3g and p3g at every 0.1 V of common mode left the supply current unchanged at all seven corners (the review's run, not committed), and the restart study in runs/input_restart_sweep.md covers 1.2 V to 1.8 V.

**Covering test or run.** The restart row and runs/input_restart_sweep.md.

## Q1. Contacts inside a resistor body

Severity: high.

**Failing case.** Licons and li carried from each head 1 µm into a 1.41 µm by 5 µm body, or one licon in the middle of a 10 µm body tied to vss, passed `lerailsizer resistors`, both DRC decks and LVS. Magic still extracted l=5 and l=10, yet in silicon the first is about 40% low and the second is shorted at its midpoint.

**Fix.** The check refuses any licon that overlaps a body (the marker over poly), naming the body's place.

**Covering test or run.** `tests/test_passives.py` (a licon just inside a body's end refused, just outside taken) and the `[[fault]]` resistor_contact_in_body, which DRC and LVS pass and the check must fail.

## Q2. Series chains swapped between schematic and layout

Severity: medium.

**Failing case.** The schematic held RA, one 1.02 µm segment, and RB, two 0.51 µm segments in series. The layout drew them the other way round. The check, which paired bodies by sorted length, and LVS, which merges series resistors, both passed, while the extracted netlist gave R(a-b) 3.1% high and R(c-d) 3.0% low from the extra and missing heads.

**Fix.** The check traces series chains, through the heads' contacts and metal in the layout and through nets that reach exactly two resistor ends in the schematic, pairs the chains by the pins at their ends, and compares segment counts and lengths. Two chains that end on the same pins, or both on inner nets, are paired by shape and length alone, which leaves the case open for them. No design cell holds such chains yet.

**Covering test or run.** `tests/test_passives.py` (the swapped case refused in both orders, a correct pair of chains taken in both orders, a segment 1% off taken and 1.1% off refused, tapped chains on both sides).

## Q3. Passives left out of the layout

Severity: medium.

**Failing case.** A sized cell that holds a resistor and a MIM capacitor beside the input stage's devices was drawn by `lerailsizer layout` without either, and the command exited 0. The floorplan places MOS groups only, and the views step accepts passives and instances.

**Fix.** The layout step counts the resistor bodies, the MIM top plates and the placed sub-cells of each design cell against the sized cell, and refuses the layout when they differ.

**Covering test or run.** `tests/test_layout.py::test_a_sized_element_left_out_of_the_layout_is_refused` (a resistor, a capacitor and an instance) and `test_element_counts_of_the_devices_cell`.

## Q4. Resistor segment below the least length

Severity: low.

**Failing case.** `segments_for` gave a single segment of 0.5 µm or 0.505 µm for about 790 Ω at tt. The primitive refuses both, and Magic's DRC flags them (P+poly.1a), because the characterised lengths start at 0.5 µm while the kit's least drawable length is 0.51 µm.

**Fix.** `segments_for` holds the length to the larger of the characterised range and the device's least length in the kit facts.

**Covering test or run.** `tests/test_resistor_model.py::test_inverse_refuses_a_value_below_the_shortest_segment` (0.51 µm taken, 0.505 µm and 0.5 µm refused).

## Q5. verify with stale bench parameters

Severity: low.

**Failing case.** With fold_headroom_v changed to 0.45 V and the design sized again, `lerailsizer verify` passed while its deck still included benches/params.spice with the old fold. Only the `[[rebuilt]]` check of a whole sign-off run would have shown it.

**Fix.** verify refuses to run when benches/params.spice is missing or differs from build/sizing/params.spice.

**Covering test or run.** `tests/test_verify.py::test_bench_parameters_must_be_the_ones_just_sized`.

## Q6. Known misses that name nothing

Severity: low.

**Failing case.** A known miss with a mistyped corner (ss_cld) or bench (inptu) was never judged, so it could stand for ever.

**Fix.** The misses file refuses a bench that the sizer does not predict, a corner that the limits do not hold, an unknown figure, an unknown key and a miss listed twice.

**Covering test or run.** `tests/test_verify.py::test_a_miss_that_names_nothing_known_is_refused` and `test_a_miss_with_an_unknown_key_or_listed_twice_is_refused`.

## Q7. Include lines with a trailing comment

Severity: low.

**Failing case.** `spice.read_deck` left an include with an inline comment (`.include params.spice ; bench parameters`) relative, so a deck that ngspice reads from its own folder failed in verify's run folder.

**Fix.** Include and .lib lines are read with an optional section and a trailing comment, and a line that loads a file in any other form is refused.

**Covering test or run.** `tests/test_bench_input.py::test_relative_include_in_any_form_is_made_absolute` and `test_include_line_that_cannot_be_read_fails`.

## Q8. Array file swapped between tables

Severity: low.

**Failing case.** The array file of n_fast at ff_hot copied over that of n_fast at tt was read as the tt table, because only the meta file carried the key.

**Fix.** The meta of every stored gm/ID table records the sha256 of its array file, and a read refuses arrays that differ, so the table is swept again.

**Covering test or run.** `tests/test_gmid.py::test_arrays_swapped_in_from_another_table_are_refused`.

## Q9. Resistor head figure misnamed

Severity: low.

**Failing case.** The resistor tables stored the straight-line intercept as head_ohms (48.6 Ω at tt), which includes the model's 0.0592 µm length offset. Read as two heads it is 2.8 times lower than the model card's 68.09 Ω per head.

**Fix.** The figure is named the fit's offset, in the code, the stored table and the README.

**Covering test or run.** `tests/test_resistor_model.py` reads it as `offset`.

## S1. Summation node held at 1.2 V

Severity: high.

**Failing case.** The first_stage bench holds the summation node at vsum = 1.2 V at every corner, but the output stage's gate will sit lower at ff_hot (the reviewer's ngspice run of one nfet_g5v0d10v5 at the plan's 3.85 /V of gm15/ID15 gave 1.08 V there with L = 0.5 µm). On the extracted netlists at ff_hot the gain fell from 61.65 dB at 1.2 V to 60.43 dB at 1.1 V and 57.76 dB at 1.0 V at Vcm = VDD, where N8 still kept about 0.18 V beyond saturation, so the 0.1 V cascode rule does not protect the gain.

**Fix.** None in this build step. vsum is the design entry out_level_v until the output stage is sized, and build step 5 replaces it with the output stage's predicted gate voltage at each corner, with the gain predicted and checked over a window about it.

**Covering test or run.** The sizer predicts the summation node's level at every corner from N15 (0.991 V at sf_cold to 1.150 V at fs_cold in the `lerailsizer size` run of 2026-12-25) and holds the whole gain at that level to 73 dB at both rails (R18), and the ac bench runs the amplifier at its real level. The gain over a window about that level is not checked yet, and the own row first_stage_gain still holds the bench's 1.2 V.

## S2. Gain at a corner outside the locked set

Severity: medium.

**Failing case.** At the ff process and 85 °C with VDD at 3.0 V, which no locked corner holds, the first stage's gain on the extracted netlists was 60.66 dB at Vcm = 3.0 V, and 60.00 dB with the summation node at 1.1 V.

**Fix.** None in this build step. The corners are locked, so such a case belongs in the sizer's own checks, with the gain window of S1.

**Covering test or run.** Not run. The sizer's checks hold only the locked corners, and no window about the level is checked yet.

## S3. Bias gates not clamped with pd asserted

Severity: low.

**Failing case.** With pd asserted the summation stage's bias gates are not clamped, as the plan's power-down section says, but settle at leakage levels (ib_psrc at VDD - 0.38 V and ncas at 0.024 V at ff_hot). The stages drew 1.8 nA to 3.1 nA at ff_hot, well inside the shutdown row, and after pd fell at ss_cold the cascode gates came within 2 mV 0.52 µs to 0.66 µs after the edge.

**Fix.** None in this build step. The clamps need pd inside the summation cell, which comes with the enable work of build step 6, and the enable prediction must count the cascode gates' settling.

**Covering test or run.** The reviewer's runs on the extracted netlists. The enable bench waits for build step 6.

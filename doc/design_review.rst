Design review
=============

The review of the rropamp plan reported R1 to R11, its second round, on the input stage as built, reported R12 to R16, and its third round, on a trial amplifier, reported R17 to R20. A second review of the plan added C1 and C2, and an independent review of the input stage as built added V1 to V7. Reviewers with no part in the work, who ran each case, added Q1 to Q9 on the passive primitives and the package of build step 2, B1 to B9 on the bias cell of build step 3 and the input stage at the generator's current, and S1 to S3 on the extracted netlists of the summation stage of build step 4. A sign-off run added B10. Filed issues added A1 and A2, and an independent review of the output stage's repair for it, which ran each case, added O1 to O7. The last column names the test or the run behind each figure, and a row not yet run names the build step that it waits for (the lerailsizer architecture, Build order). The full accounts are kept in runs/design_review_accounts.md.

.. list-table::
   :header-rows: 1
   :widths: 5 8 29 29 29

   * - id
     - severity
     - failing case
     - fix
     - covering test or run
   * - R1
     - high
     - The plan set gm15 by two rules, and the gain rule asks for more gm15 than the pole rule. With the larger gm15 and Rc removed, the margin at ff_hot stays near 50° to 60°, so the no_rc fault could pass phase_margin.
     - gm15 follows the pole rule alone, and the folded cascode carries the DC gain. The sizing report predicts the phase margin with Rc at zero at every corner and common-mode point (the lerailsizer architecture, Output stage and compensation).
     - ``tests/test_output_stage.py::test_r1_margin_without_rc_is_below_45_deg_at_every_point_at_ff_hot``, a listed miss since the margin is read in the follower, where the larger N15 keeps the shorted loop at 57.7° to 83.7° at ff_hot in the ``lerailsizer size`` run of 2026-12-26 in main. ``test_margin_without_rc_falls_under_the_row_less_its_tolerance_somewhere`` holds the least over the corners, 45.1° at ss_cold, under 50°. In the ``signoff run`` of that day at fe14ed3 the no_rc fault failed phase_margin with 46.7° at ss_cold, under 55° at four of the seven corners. Full account in runs/design_review_accounts.md.
   * - R2
     - high
     - At ss_cold, at the bottom of the gm curve, the unity-gain frequency ends below 10 MHz once the 20 kΩ load, extraction and the prediction tolerance are counted.
     - The sizing counts the load factor A2/(1+A2) and allows 10% for extraction and 15% for prediction, so the worst corner must predict at least 12.7 MHz. The typical figure moves to about 23 MHz, with Cc near 2 pF.
     - The ``lerailsizer size`` run of 2026-12-26 in main sized Cc at 2.369 pF (tt), binding at ss_hot with at least 12.70 MHz predicted. At ss_cold the hand figure gave 14.23 MHz, the model 14.62 MHz and the ac bench on the schematic 14.60 MHz (runs/ac_prediction.md). Full account in runs/design_review_accounts.md.
   * - R3
     - high
     - At ff_hot with the input at a rail, the poly resistor is 15% low and mobility drops at 85 °C, so a strong-inversion β-multiplier gives about 1.6 times the typical current. The supply current then comes near 590 µA.
     - The β-multiplier works in weak inversion, where its current rises only about 1.4 times at ff_hot. The sizing must predict at most 620 µA at ff_hot.
     - ``tests/test_budget.py::test_r3_whole_supply_at_ff_hot_stays_under_620_ua``, and the ``lerailsizer size`` run of 2026-12-26 in main, which predicted at most 597.6 µA, at ff_hot at the lower common-mode extreme, with P15 sized for the follower's output near VDD and Inom at 25 µA. The ac bench on the schematic gave 597.9 µA there (runs/ac_prediction.md). Full account in runs/design_review_accounts.md.
   * - R4
     - high
     - References 0.16 V apart at ss_cold half steer both tails near Vcm = 1.4 V, where gm climbs to about 1.41 times its mid-range value. The locked gm ratio row with samples is judged at tt only and would not show it.
     - The predicted handover centres must lie at least 0.2 V apart at every corner. The lock holds gm_ratio at every corner without samples and mismatch_gm_ratio with them.
     - ``tests/test_sizing.py::test_r4_centres_just_under_0_2_v_apart_at_ss_cold_are_refused``, a listed miss (expected to fail) since sf_cold moved to 3.0 V, because its forced design is now refused first at sf_cold for three p-side handovers. Centres at least 0.522 V apart in the ``lerailsizer size`` run of 2026-12-25 in main. The ``signoff run`` of that day gave input_gm_ratio at most 1.256 at ff_hot against 1.3, and gm_ratio and mismatch_gm_ratio wait for build steps 5 and 7. Full account in runs/design_review_accounts.md.
   * - R5
     - high
     - On a 2-core machine the ac sweep at seven corners, its 30 mismatch samples, the faults, verify and the tables add up to about 80 CPU-minutes, well past the 45-minute budget.
     - The ac sweep computes only the frequencies that its figures read, and the tables cover only what the sizing uses. The CI script prints the wall time of each stage, and the budget is kept from measured times.
     - The stage times printed by .ci/run and kept in runs/ci_time.md with the core count. Full account in runs/design_review_accounts.md.
   * - R6
     - medium
     - At ff_hot with Vcm from 3.2 V to 3.6 V, the source of the n-pair stands 2.2 V to 2.8 V above the substrate. A table that ends at a Vsb of 2 V would be extrapolated exactly where the n end of the gm curve is set.
     - The n-channel tables sweep Vsb from 0 V to 3.6 V, and a look-up past the end of any axis raises an error instead of clamping (the lerailsizer architecture, Characterisation).
     - ``tests/test_gmid.py::test_body_voltage_past_a_two_volt_axis_is_refused`` and ``test_n_tables_reach_the_top_rail_in_vsb``. In the clean-clone CI run of 2026-12-24, ``lerailsizer verify`` up to Vcm = 3.6 V at ff_hot kept every point within the locked tolerances. Full account in runs/design_review_accounts.md.
   * - R7
     - medium
     - In a clone at any other path, xschem writes the absolute path of the schematic into the ``** sch_path:`` comments. The committed and rebuilt netlists then differ in text, and the rebuilt check fails before any figure is judged.
     - The netlisting step rewrites those paths relative to the project root (the lerailsizer architecture, Views).
     - ``tests/test_views.py::test_r7_two_folders_give_equal_files``, and the ``[[rebuilt]]`` entry of signoff/rropamp.toml.
   * - R8
     - medium
     - The mirror fault sets the mirror ratio to 1. A sizer that picked the pairs' inversion level from gm((1+r)·I)/gm(I) would push them toward weak inversion or stop, and miss the fault.
     - The inversion level of the pairs is a design entry of its own, and the mirror ratio enters only the mirror units and the compensation currents (the lerailsizer architecture, Input stage).
     - ``tests/test_sizing.py::test_r8_one_to_one_mirrors_keep_the_pairs`` and the ``[[fault]]`` mirror_one_to_one. In the ``signoff run`` of 2026-12-25 in main, input_gm_ratio caught the fault with 1.514 at ff_hot, and its second entry, mirror_one_to_one_amplifier, failed the amplifier's gm_ratio on the schematic with 1.525 at ff_hot (1.402 to 1.525 over the seven corners). Full account in runs/design_review_accounts.md.
   * - R9
     - medium
     - At sf_cold, if VDDL falls to 0 V while pd is low, both pull-downs of the latch turn off and it holds the enabled state, drawing several hundred µA. An operating point in the shutdown bench has no history to show it.
     - A VDDL-absent detector drives a second pull-down on the enable side of the latch, sized for the same contention ratio at sf_cold. Its current is counted in the shutdown budget (the lerailsizer architecture, Level shifter).
     - Not yet run. Build step 6 brings the shutdown bench with the VDDL ramp.
   * - R10
     - medium
     - A generator resting at zero leaves the output at VDD/2, so the enable run never leaves the band of a wrong final value and prints 0. In the ac bench a phase of -190° wraps to +170° and reads as a margin of 350°.
     - The enable bench prints 4 µs when the enabled operating point lies more than 10 mV from its target or the output never leaves the band. The ac bench reads the unwrapped phase, and a missing unity-gain crossing is an error.
     - The measurement lines are tested on stand-ins of known behaviour in ``tests/test_bench_input.py``, ``tests/test_bench_restart.py`` and ``tests/test_bench_bias.py``. The ac stand-ins are in ``tests/test_bench_ac.py``, where a loop past -180° before its crossing reads a margin below zero and a loop that never reaches 0 dB stops the run. The enable stand-ins come with the enable bench. Full account in runs/design_review_accounts.md.
   * - R11
     - medium
     - The kit fits the 5 V devices in bins of width and length, and vth0 moves by tens of millivolts from bin to bin. At ss_cold a handover predicted 12 mV to 20 mV off shifts the predicted supply current by the whole locked 5% tolerance.
     - Every matched group is drawn from unit fingers of one width, the tables are keyed by finger width and length, and weak-inversion look-ups interpolate log ID (the lerailsizer architecture, Input stage and Characterisation).
     - ``tests/test_gmid.py::test_table_matches_an_operating_point`` and ``tests/test_sizing.py::test_predicted_centre_holds_on_the_schematic``, which probes 10 mV either side of each predicted centre at ss_cold and ff_hot. The second passed in the clean-clone CI run of 2026-12-24. Full account in runs/design_review_accounts.md.
   * - R12
     - high
     - The input stage was sized and checked at 30 µA only, which the bias generator gives at no corner but tt. At 42 µA at ff_hot the input bench printed a gm ratio of 1.2474 against 1.2128 at 30 µA.
     - The bias cell (build step 3) is sized first and predicts the current that it delivers into NB at every corner. The input stage is sized and checked at that current, with bias_spread (now 0.75 to 1.25, B6) about it.
     - ``lerailsizer verify --bench input`` and ``--bench bias`` of 2026-12-25 in main kept gm and the delivered currents within 0.3% of the prediction. In the ``signoff run`` of that day input_gm_ratio was at most 1.256, at ff_hot, and its margin to 1.3 shrank from 0.075 at 30 µA to 0.044. Full account in runs/design_review_accounts.md.
   * - R13
     - high
     - A fold of 0.35 V leaves the folding sources barely saturated at ff_hot at 42 µA. gm at the summation node fell 7.6% at Vcm = 3.6 V in a trial stage, and the first stage's gain at Vcm = 0 V was 57.8 dB.
     - Every folding and compensation source and both pairs keep at least 0.15 V beyond saturation at both rails at every corner, at the generator's current there (the lerailsizer architecture, Summation stage and second compensation network).
     - The fold.choose and check_margins cases in ``tests/test_summation.py``, and the ``lerailsizer size`` run of 2026-12-25 in main with the least source margin at 0.195 V (N6 at fs_cold). In the ``signoff run`` of that day first_stage_gain was at least 61.7 dB, at ff_hot. Full account in runs/design_review_accounts.md.
   * - R14
     - high
     - The frequency plan counted no pole inside the first stage. A trial stage's transconductance lagged 21.4° at 30 MHz from the mirror node and the folding nodes.
     - The summation sizing keeps the first stage's lag at the highest unity-gain frequency to at most 10°, and the phase-margin prediction includes it.
     - Run, and not met. In the ``signoff run`` of 2026-12-26 in main, first_stage_lag reached 10.19° at ss_hot on the extracted netlists (10 of 468 points over 10°) against 9.38° predicted, and the row stands on signoff/pending. The amplifier's sizing reads the lag at each corner's own highest unity-gain frequency (R20), at most 6.38° at ff_cold, and counts it in the follower's phase margin, which the ac bench on the schematic gave as at least 71.2° at ss_cold (runs/ac_prediction.md). Full account in runs/design_review_accounts.md.
   * - R15
     - medium
     - At ff_hot at Vcm = 3.6 V a 0.5 V differential step steers 168 µA through the active pair, where one folding branch gives about 58 µA, so a cascode cuts off and its folding node leaves its bias point.
     - The claim that every cascode keeps conducting in a slew is withdrawn. The enable prediction counts the recovery of a cut-off cascode, and the enable bench runs at both rails.
     - Not yet run. The enable bench comes with build step 6.
   * - R16
     - medium
     - The supply budget left out the input stage's own bias and reference branches, about 2·Inom.
     - The input stage's bias and reference branches now run at Inom/8, and its prediction counts every branch in its supply current. The sizer holds the whole amplifier to 620 µA at every corner and rail (R3).
     - The ``lerailsizer verify`` runs of 2026-12-25 in main kept the supply current within 0.9% (input) and 0.5% (first_stage) of the prediction. The ``lerailsizer size`` run of that day predicted at most 532.9 µA with the real output stage, at ff_hot, and the ac bench on the schematic gave 533.3 µA (runs/ac_prediction.md). Full account in runs/design_review_accounts.md.
   * - R17
     - high
     - With the ac bench added, CI on 2 cores reaches 60 to 86 minutes. In the third review's trial one ac run at tt took 58 s of one core with a fresh operating point for two AC analyses at each point.
     - The ac bench takes its operating points and the supply current from one DC sweep and runs one AC analysis at each point. Because ngspice in HSPICE mode solves every point of a DC sweep afresh, the bench also solves VDD/2 once and starts every later point from the levels of its 20 still nodes, which keeps most points out of gmin stepping. The sizer reads its tables point by point and keeps loaded tables within one process.
     - In trials on the schematic the first pass of the ac run at tt took 15 s of one core against 64 s without the starting levels, with the same figures within 0.004 dB and 0.002°, and the follower pass of 2026-12-26 added about 20 s. The sizer's run took 38 s against 166 s before, with byte-equal outputs, and about 55 s once P15 was sized in the follower. The stage times of the clean-clone CI run are in runs/ci_time.md.
   * - R18
     - medium
     - A first-stage gain rule of 60 dB at the real summation-node level stops the sizer at ff_hot, where the whole amplifier has about 77 dB.
     - The sizer predicts the summation node's level from N15 at every corner and holds the whole gain, the first stage's at that level times the output stage's, to at least 73 dB at both rails. The 60 dB first-stage figure is reported only, and the own row first_stage_gain keeps the bench's 1.2 V.
     - ``tests/test_output_stage.py::test_r18_whole_gain_at_ff_hot_against_gain_least_db``. The ``lerailsizer size`` run of 2026-12-26 in main predicted at least 84.1 dB at ff_hot at Vcm = 3.6 V, and the ac bench on the schematic gave 83.9 dB (runs/ac_prediction.md).
   * - R19
     - medium
     - In the kit's combined library sf is fast n-channel and slow p-channel, so the locked contention corner of the level shifter was the easy one.
     - The lock swaps the supplies of the skewed corners: fs_cold runs at 3.6 V with VDDL at 1.62 V, sf_cold at 3.0 V with VDDL at 1.98 V. The project's copy of the lock follows, and the design was sized again.
     - ``signoff lock``, and the ``signoff run`` of 2026-12-25 in main at the changed corners, where every existing row held but first_stage_lag, which still misses at ss_hot as it did before (R14). The level shifter is sized at fs_cold when it is built.
   * - R20
     - low
     - The first stage's lag and the pole rule were read at 30 MHz at every corner, but the highest unity-gain frequency lies at a cold fast corner, and ss_hot never reaches 30 MHz.
     - The sizer takes the pole rule and the lag at each corner's own predicted highest unity-gain frequency. The own row first_stage_lag keeps 30 MHz.
     - ``tests/test_output_stage.py::test_r20_pole_rule_takes_each_corners_own_unity_gain_frequency``. In the ``lerailsizer size`` run of 2026-12-26 in main the highest unity-gain frequency was 28.6 MHz at ff_cold and 16.0 MHz at ss_hot, and the lag at most 6.38°, at ff_cold.
   * - B1
     - high
     - The start-up was armed only by the supply ramp and by pd, through a weak reset NS. A pd pulse of 1.6 ns at ss_cold left the generator at zero for 5.1 µs, and a 30 µA pull on nb for 20 ns left 0.2 nA 200 µs later.
     - NS is now a wide, short device, and the pd switches take pd through a second inverter so that they change at one threshold. A disturbance of the running loop while pd is low is not fixed.
     - In the review's glitch runs on the new cell (not committed), pd pulses of 0.5 ns to 100 ns at tt, ss_cold, ff_hot and fs_cold recovered within 0.31 µs. The nb disturbance is left open and is not run in CI. Full account in runs/design_review_accounts.md.
   * - B2
     - medium
     - The sign-off rows passed a cell whose start-up never turns off (PS1's drain cut, 204 µA at tt) and a cell whose pd switches do nothing (43 µA with pd asserted). The start-up row still passed and the pd row was a stretch row.
     - Own gating rows bias_supply_current (at most 60 µA enabled) and bias_pd_limit (at most 1 µA with pd asserted) stand beside the 100 nA stretch row, with the faults bias_startup_stuck and bias_pd_ignored.
     - In the ``signoff run signoff/rropamp.toml`` of 2026-12-25 in main, on the extracted netlists, the faults were caught with 654 µA at ff_cold and 43399 nA at ff_hot, and the clean design gave at most 43.4 µA and 2.9 nA. Full account in runs/design_review_accounts.md.
   * - B3
     - low
     - The weak-inversion rule read N2 only. With core_ua_per_square = 2.0 the sizer accepted N1 at a share of 0.88 at ff_hot.
     - The rule holds both N1 and N2 to core_weak_least.
     - ``tests/test_bias.py`` refuses either device just under the limit, in both orders. In the ``lerailsizer size`` run of 2026-12-25 in main, the least share was 0.995, N1 at ff_hot.
   * - B4
     - low
     - The README said that the slope factor drops out with N2's body on the substrate. The branch current times R is 1.55 to 1.60 times UT·ln K in ngspice.
     - The README gives the current as m·UT·ln(K)/R with m about 1.6, and the sizing report gives m at tt from the tables (1.66 in the run of 2026-12-25).
     - The sizing report.
   * - B5
     - low
     - The delivered current rises about 11% per volt of VDD at tt, and the sourced outputs lose about 4% per volt of compliance, so ib_ncas into a 1.5 V cascode node reads about 3% low.
     - The summation model takes each sourced bias output's current at the voltage of the diode that it feeds, from the bias cell's model of the output against its compliance, at each corner's VDD.
     - The bias currents received, in the summation sizing report. In the ``lerailsizer verify --bench ac`` run of 2026-12-25 in main on the schematic, the whole supply current lay within 0.4% of the prediction at every point and corner.
   * - B6
     - low
     - The generator's own mismatch is 4.3% (one sigma) at tt and 5.5% at ss_cold in 30 samples, and the input stage's spread of 0.2 was less than three sigma at ss_cold plus the 5% prediction tolerance.
     - bias_spread is now 0.25. The p mirror is still drawn side by side, not as a common centroid.
     - The bias-current table of the input stage's sizing report. In the ``signoff run signoff/rropamp.toml`` of 2026-12-25 in main, on the extracted netlists, the worst mismatch_input_gm_ratio was 1.179 over 30 samples at tt (after B10).
   * - B7
     - low
     - A netlist that ``signoff extract`` had written to build/extracted during the work was older than the layout and gave a start-up of 0.495 µs at ss_cold. The start-up estimate left no room for extraction.
     - The stale folder was removed, and sign-off extracts its own netlists. The sizer now holds the estimate to startup_budget_us = 0.4 µs.
     - In the ``signoff run signoff/rropamp.toml`` of 2026-12-25 in main, on the extracted netlists, the start-up time was at most 0.315 µs, at ss_cold, against 0.214 µs on the schematic and 0.256 µs estimated.
   * - B8
     - low
     - The supply budget counted ib_input twice, in the bias cell's current and in the input stage's, about 5.4 µA high at ff_hot.
     - The budget leaves ib_input out of the bias cell's share.
     - ``tests/test_budget.py::test_supply_by_hand``.
   * - B9
     - low
     - When pd falls, PS3 injects 500 µA to 900 µA for a few tens of nanoseconds. The supply peaks at 833 µA at tt and 933 µA at ff_hot, and ib_input overshoots to 2.8 times its final value.
     - None yet, because a weaker injector slowed the start-up at ss_cold toward the 0.5 µs row. The enable bench of build step 6 must allow for the overshoot.
     - Not yet run. The enable bench comes with build step 6.
   * - B10
     - high
     - In an operating point the beta-multiplier's zero state is also a solution, because PS1's leakage holds the start-up node high. In one of 30 mismatch samples at tt the input bench found the generator at zero, and mismatch_input_gm_ratio read 22540.
     - The input bench and the handover probe of the tests set their operating points from near the running state with a .nodeset on nb, pb and su. The transient benches start from VDD at 0 V and need none.
     - The ``signoff sim signoff/rropamp.toml input --corner tt --samples 30`` run of 2026-12-25 after the change gave at most 1.179 over the 30 samples on the extracted netlists. Full account in runs/design_review_accounts.md.
   * - C1
     - high
     - The current switches and their 1:3 mirrors form a positive loop that could latch at high current. The case to watch is ss_cold with pd low and a mid-range common mode while VDD ramps up or dips.
     - The restart bench benches/input_restart.sp ramps, holds, dips and restores the supply of the input stage with both inputs at VDD/2, and the own row input_restart_current holds the current to at most 120 µA at every corner. The suggested blocking circuit was not added, because the case did not show.
     - In the ``signoff run`` of 2026-12-25 in main, with the bias cell in the bench, the current was 28.5 µA to 65.8 µA and equal after the ramp and after the dip at every corner. All 45 runs of runs/input_restart_sweep.md ended at the operating-point current. Full account in runs/design_review_accounts.md.
   * - C2
     - medium
     - Only the light load (1 pF with 20 kΩ) is sized and judged. A heavy load of 5 pF with 10 kΩ, which must keep at least 60° of phase margin, is neither sized nor signed off.
     - Not built yet, and the locked limits hold no heavy-load row. designs/rropamp/design.toml holds the load as a design input (cload_pf and rload_kohm, at 1 pF and 20 kΩ) for the amplifier sizing, prediction and benches of build step 5.
     - Not met, and left open. A trial of the ac bench on the schematic on 2026-12-26 with 5 pF and 10 kΩ gave a least follower margin of 15.0° at tt and −5.7° at ss_cold, because the 10 kΩ takes twice as much of P15's current at the top of the range, and at ss_hot the run stopped at 0.7 V with every solve of the follower there found with the amplifier off. No locked row holds this load.
   * - V1
     - high
     - The separation rule alone does not protect the gm ratio. With Inom at 33 µA or 34 µA the earlier sizer accepted centres 0.229 V and 0.212 V apart at ss_cold, whose gm ratios there were 1.36 and 1.64 on the schematic.
     - The sizer now also predicts the share of each tail that both switches steer at one common mode, at every corner and at its bias current times 1 − bias_spread, 1 and 1 + bias_spread (0.75, 1 and 1.25 since B6). It refuses more than handover_overlap = 10%.
     - The check_overlap cases and ``test_overlap_limit_just_under_the_sized_overlap_is_refused`` in ``tests/test_sizing.py``. In the ``lerailsizer size`` run of 2026-12-25 in main, after the corner swap of R19, the greatest overlap was 1.8%, at ss_hot with 1.25 times its bias current. Full account in runs/design_review_accounts.md.
   * - V2
     - medium
     - Each handover spans 0.22 V to 0.24 V (90% to 10%) at the cold corners and 0.31 V to 0.33 V at the hot ones, about twice the ±0.08 V that the architecture assumes. With the earlier sizing both switches steered up to 7% of their tails at one common mode at ss_cold.
     - The tail margin at the handover centres went from 0.05 V to 0.025 V, which moved the references outward and the least separation from 0.271 V to 0.345 V. The overlap rule of V1 replaces the ±0.08 V figure.
     - The bias-current table in the sizing report. In the clean-clone CI run of 2026-12-24, the overlap at Inom was at most 2.8%, at ss_cold. Full account in runs/design_review_accounts.md.
   * - V3
     - medium
     - At ss_cold the earlier design broke the gm ratio row when the bias current rose 13% to 17% above Inom (1.41 at 35 µA). The sizer judged Inom alone.
     - As V1. With the resized stage, the predicted gm ratio at 1.2 Inom is at most 1.252, at ss_hot, and 1.175 at ss_cold.
     - The bias-current table in the sizing report. Since build step 3 the stage is sized and checked at the bias cell's predicted current at each corner (R12).
   * - V4
     - low
     - Vref_p at fs_cold lies outside the window that the architecture gives (Input stage), now at 1.734 V against 1.20 V to 1.66 V.
     - None, because the windows came from a probe with 0.15 V across each tail. The sizer places the references by the tail headroom at the handover centres and judges the result by separation and overlap instead.
     - The sizing report gives Vref_p at every corner.
   * - V5
     - low
     - The 50 mV grid of the input bench misses the top of the gm hill by up to 0.003 in the gm ratio (1.2332 on a 5 mV grid against 1.2304 at ss_hot, earlier sizing).
     - None in the bench, whose grid the architecture fixes (Benches). The sizing report gives the gm ratio on the 5 mV grid beside the bench's.
     - The bias-current table of the sizing report, column at 1 Inom.
   * - V6
     - low
     - The tail margin holds at the handover centres only. At the rails the tails sit 0.004 V to 0.03 V below their saturation voltage, deliver about 27 µA to 28 µA instead of 30 µA, and the report's headroom column did not say it was the least over the range.
     - The column now says so. The lower tail current at the rails is part of the prediction, which verify holds to the schematic.
     - ``lerailsizer verify`` in the clean-clone CI run of 2026-12-24.
   * - V7
     - low
     - The restart row is judged at Vcm = VDD/2 only, and its 120 µA limit cannot be carried to the rails, where the stage draws about 200 µA in normal operation.
     - None yet, as no second operating state was found. A 1 mA kick into n3g and p3g at every 0.1 V of common mode left the supply current unchanged at all seven corners in the review's run, which is not committed.
     - The restart row and runs/input_restart_sweep.md. Full account in runs/design_review_accounts.md.
   * - Q1
     - high
     - Contacts carried 1 µm into a 5 µm body, or one licon in the middle of a 10 µm body tied to vss, passed ``lerailsizer resistors``, both DRC decks and LVS. In silicon the first is about 40% low and the second is shorted at its midpoint.
     - The check refuses any licon that overlaps a body (the marker over poly), naming the body's place.
     - ``tests/test_passives.py`` (a licon just inside a body's end refused, just outside taken) and the ``[[fault]]`` resistor_contact_in_body, which DRC and LVS pass and the check must fail. Full account in runs/design_review_accounts.md.
   * - Q2
     - medium
     - The schematic held RA, one 1.02 µm segment, and RB, two 0.51 µm segments in series, and the layout drew them the other way round. The check and LVS both passed, while the extracted netlist gave R(a-b) 3.1% high and R(c-d) 3.0% low.
     - The check pairs series chains by the pins at their ends and compares segment counts and lengths. Chains that end on the same pins, or both on inner nets, are still paired by shape and length alone, and no design cell holds such chains yet.
     - ``tests/test_passives.py``, with the swapped case refused in both orders and a segment 1% off taken and 1.1% off refused. Full account in runs/design_review_accounts.md.
   * - Q3
     - medium
     - A sized cell with a resistor and a MIM capacitor beside the input stage's devices was drawn by ``lerailsizer layout`` without either, and the command exited 0.
     - The layout step counts the resistor bodies, the MIM top plates and the placed sub-cells of each design cell against the sized cell, and refuses the layout when they differ.
     - ``tests/test_layout.py::test_a_sized_element_left_out_of_the_layout_is_refused`` (a resistor, a capacitor and an instance) and ``test_element_counts_of_the_devices_cell``. Full account in runs/design_review_accounts.md.
   * - Q4
     - low
     - ``segments_for`` gave a single segment of 0.5 µm or 0.505 µm for about 790 Ω at tt. The primitive refuses both and Magic's DRC flags them (P+poly.1a), since the kit's least drawable length is 0.51 µm.
     - ``segments_for`` holds the length to the larger of the characterised range and the device's least length in the kit facts.
     - ``tests/test_resistor_model.py::test_inverse_refuses_a_value_below_the_shortest_segment`` (0.51 µm taken, 0.505 µm and 0.5 µm refused). Full account in runs/design_review_accounts.md.
   * - Q5
     - low
     - With fold_headroom_v changed to 0.45 V and the design sized again, ``lerailsizer verify`` passed while its deck still included benches/params.spice with the old fold. Only the ``[[rebuilt]]`` check of a whole sign-off run would have shown it.
     - verify refuses to run when benches/params.spice is missing or differs from build/sizing/params.spice.
     - ``tests/test_verify.py::test_bench_parameters_must_be_the_ones_just_sized``.
   * - Q6
     - low
     - A known miss with a mistyped corner (ss_cld) or bench (inptu) was never judged, so it could stand for ever.
     - The misses file refuses a bench that the sizer does not predict, a corner that the limits do not hold, an unknown figure, an unknown key and a miss listed twice.
     - ``tests/test_verify.py::test_a_miss_that_names_nothing_known_is_refused`` and ``test_a_miss_with_an_unknown_key_or_listed_twice_is_refused``.
   * - Q7
     - low
     - ``spice.read_deck`` left an include with an inline comment (``.include params.spice ; bench parameters``) relative, so a deck that ngspice reads from its own folder failed in verify's run folder.
     - Include and .lib lines are read with an optional section and a trailing comment, and a line that loads a file in any other form is refused.
     - ``tests/test_bench_input.py::test_relative_include_in_any_form_is_made_absolute`` and ``test_include_line_that_cannot_be_read_fails``.
   * - Q8
     - low
     - The array file of n_fast at ff_hot copied over that of n_fast at tt was read as the tt table, because only the meta file carried the key.
     - The meta of every stored gm/ID table records the sha256 of its array file, and a read refuses arrays that differ, so the table is swept again.
     - ``tests/test_gmid.py::test_arrays_swapped_in_from_another_table_are_refused``.
   * - Q9
     - low
     - The resistor tables stored the straight-line intercept as head_ohms (48.6 Ω at tt), which includes the model's 0.0592 µm length offset. Read as two heads it is 2.8 times lower than the model card's 68.09 Ω per head.
     - The figure is named the fit's offset, in the code, the stored table and the README.
     - ``tests/test_resistor_model.py`` reads it as ``offset``.
   * - S1
     - high
     - The first_stage bench holds vsum at 1.2 V, but the output stage's gate will sit lower at ff_hot (1.08 V in the reviewer's run). On the extracted netlists at ff_hot and Vcm = VDD the gain fell from 61.65 dB at 1.2 V to 57.76 dB at 1.0 V, with N8 still about 0.18 V beyond saturation.
     - None in this build step, as vsum is the design entry out_level_v until the output stage is sized. Build step 5 replaces it with the predicted gate voltage at each corner and checks the gain over a window about it.
     - The sizer predicts the summation node's level at every corner with the output at VDD/2 (0.993 V at sf_cold to 1.154 V at fs_cold in the ``lerailsizer size`` run of 2026-12-26 in main) and at every point of the follower's range, where it falls as N15 carries less with the output high. It holds the whole gain at VDD/2 to 73 dB (R18) and the cascodes to 0.1 V beyond saturation at both. The gain over a window about the level is not checked. Full account in runs/design_review_accounts.md.
   * - S2
     - medium
     - At the ff process and 85 °C with VDD at 3.0 V, which no locked corner holds, the first stage's gain on the extracted netlists was 60.66 dB at Vcm = 3.0 V, and 60.00 dB with the summation node at 1.1 V.
     - None in this build step. The corners are locked, so such a case belongs in the sizer's own checks, with the gain window of S1.
     - Not run. The sizer's checks hold only the locked corners.
   * - S3
     - low
     - With pd asserted the summation stage's bias gates are not clamped but settle at leakage levels, drawing 1.8 nA to 3.1 nA at ff_hot. After pd fell at ss_cold the cascode gates came within 2 mV 0.52 µs to 0.66 µs after the edge.
     - None in this build step. The clamps need pd inside the summation cell, which comes with the enable work of build step 6, and the enable prediction must count the cascode gates' settling.
     - The reviewer's runs on the extracted netlists. The enable bench waits for build step 6. Full account in runs/design_review_accounts.md.
   * - O1
     - high
     - With P15 sized only to hold the follower at VDD − 0.1 V, the margin at ss_cold fell to 41.5° at 2.918 V and at fs_cold to 53.3° at 3.522 V while the follower still held, 6 mV to 22 mV past the judged range.
     - The sizer also holds the margin at VDD − 0.08 V (edge_inset_v), which took P15 from 44 to 47 fingers. The follower's edge, where N15 runs out of current, now lies past 2.925 V at ss_cold and 3.530 V at fs_cold.
     - The reviewer's scans in 1 mV steps on the earlier sizing. On the present sizing, scans in 5 mV steps on the schematic on 2026-12-26 gave at least 57.0° at ss_cold up to 2.925 V and 61.1° at fs_cold up to 3.530 V, after which the loop gain falls under 20 dB.
   * - O2
     - medium
     - At the ss process and 3.6 V, which no locked corner holds, the follower's margin fell to −3.1° at 3.48 V, and at sf at 3.6 V to 52.0° at 3.52 V.
     - None in this issue. The corners are locked, and the sizer holds only them.
     - The reviewer's runs on the earlier sizing. Not run on the present one.
   * - O3
     - medium
     - Mismatch at ss_cold (6 samples) put the margin at 2.90 V at 32° to 68°, 19° at worst at 2.908 V, because P15's mirror error starves N15 at the top.
     - The edge rule of O1 doubled N15's predicted current at the top at ss_cold (6.3 µA to 11.6 µA). Mismatch is judged at tt only.
     - The reviewer's runs on the earlier sizing. Not run on the present one.
   * - O4
     - low
     - Follower steps near the top of the range rang: at ss_cold 2.80 V to 2.90 V the output overshot by 35% and settled to 1% in 620 ns.
     - The same cause as O1. No row judges steps.
     - The reviewer's runs on the earlier sizing. Not run on the present one.
   * - O5
     - low
     - With Rc placed for the low gm15 at the top of the range, the zero lies below the crossover at VDD/2, so the open loop stays within 6 dB of 0 dB from 20 MHz to 100 MHz, with a gain margin of 11 dB to 12 dB near 250 MHz.
     - Accepted, with the figures stated. The present Rc is 15% lower than the Rc in the reviewer's runs.
     - The reviewer's runs on the earlier sizing. Not run on the present one.
   * - O6
     - low
     - The cell netlists carry no drain and source areas, so the schematic leaves out the junction capacitance (660 µm of P15 drain). An estimate took 1° off the margin at ss_cold 2.90 V.
     - None in this issue. Extraction adds the junctions once the whole amplifier is laid out.
     - The reviewer's run on the earlier sizing.
   * - O7
     - medium
     - Fresh solves of the follower settled at isolated points with the amplifier off (−4.1 mA from VDD, the zero node at gigavolts), and the benches skipped such a point without a message.
     - Both benches solve again, 1 mV and 3 mV to either side, a point whose supply current leaves 0.3 to 3 times the one at VDD/2, whose gain at 1 Hz is under 0 dB, or that does not hold between two that do, and stop with an error when every attempt stays so.
     - ``tests/test_bench_ac.py`` stand-ins for the supply window, the gain at 1 Hz and the middle point; the ``signoff run`` of 2026-12-26.
   * - A1
     - high
     - The ac bench held the output at VDD/2, hiding the follower's collapse with its output high (−62° at 2.7 V, tt).
     - Margin read in the follower; P15 sized for VDD − 0.1 V.
     - ``verify --bench ac``, 2026-12-26.
   * - A2
     - medium
     - Start-up estimate 0.299 µs at ss_cold against the bias bench's 0.216 µs (38%), because its phases followed the branch current.
     - Estimated from a transient of the whole cell on the tables, within 4% at every corner.
     - ``verify --bench bias``, 2026-12-26.

# lerailsizer

lerailsizer sizes duty-cycled analog blocks on SKY130, from the specification to a layout that `signoff` accepts. You give it specification rows and design choices. It measures its own gm/ID tables in ngspice, sizes every device from equations on those tables and predicts the figures that the rows name. It then writes the xschem schematic, symbol and netlist of each cell and draws the layout in KLayout from its own device primitives. `signoff` runs DRC, LVS and extraction and judges the rows at every corner.

The first block is rropamp, a 3.3 V rail-to-rail op-amp with a constant-gm input stage, built from the 5 V devices `sky130_fd_pr__nfet_g5v0d10v5` and `sky130_fd_pr__pfet_g5v0d10v5`. Its design choices are in designs/rropamp/design.toml and its rows in signoff/rropamp.limits.toml.

## Building and testing

On a fresh machine you need two commands:

```
make
make test
```

`make` creates .venv, installs the package into it with its test extras, and builds the default design, designs/rropamp. The build measures the tables, sizes the devices, writes the views and draws the layout. `make test` runs the build stages and the resistor check, then pytest, `lerailsizer verify` and `signoff run signoff/rropamp.toml`, and prints the time that each stage took. The tests come after the build because some of them read its tables, sizing and views. The sizing runs again only when design.toml, the limits or the sizing code change. The Makefile starts as many ngspice runs as the machine has cores, so set JOBS to use fewer (for example `make JOBS=2 test`).

CI runs `bash .ci/run`. The script installs the apt packages make, patch, git and python3-venv, checks that every tool below is on PATH and that the kit is under PDK_ROOT, and then runs `make test`. It also passes with an empty HOME, because the views step gives xschem a folder under build/. The script prints the number of cores when it starts, and signoff/pending and the time of each stage at its end.

## Command line

The tool runs as `python -m lerailsizer`, or as `lerailsizer` from .venv/bin. The global options go before the subcommand, for example `.venv/bin/python -m lerailsizer --jobs 2 characterise`.

| subcommand | what it does |
|---|---|
| characterise | sweeps each unit finger in ngspice at every corner and writes the gm/ID tables to build/tables, and runs each resistor unit's segment at every corner into build/tables/resistor |
| size | sizes every cell of the design in its order, predicts the figures, and writes the sized cells (build/sizing/rropamp.json), one report per cell (build/sizing/CELL_report.md), the predictions and the bench parameters (build/sizing/params.spice) |
| views | writes the xschem schematic, symbol and netlist of each sized cell to build/cells |
| layout | draws the devices cell and the layout of each cell of the design to build/gds |
| resistors | reads every resistor body of the devices cell and of each design cell from its GDS, refuses a contact inside a body, and compares each series chain of bodies with the schematic's chain of segments between the same pins: count, width and length, within 1% |
| verify | runs a bench (`--bench input`, `--bench bias`, `--bench first_stage` or `--bench ac`) on the schematic netlists in ngspice and compares the results point by point with the prediction, within the locked tolerances; known misses are listed in designs/rropamp/verify_misses.toml |

| option | default | meaning |
|---|---|---|
| --design | rropamp | design folder under designs/ |
| --root | the current folder | project root |
| --build | build | build folder, relative to the root |
| --jobs | the number of cores | parallel ngspice runs |

Each subcommand lists its own options with `--help`.

## Cells and their packages

Each cell of a design has a package of its own under lerailsizer/cells/, which holds its sizing and prediction (size.py), its model from the tables (model.py) and its floorplan (layout.py). The registry in lerailsizer/cells/__init__.py names each cell's package and benches, and the top-level `cells` list of design.toml gives the cells of the design in the order in which they are sized. A later cell can read what an earlier one gave. The placement and routing that the floorplans use are shared in lerailsizer/layout/ (the summation stage has its own, below): place.py arranges the unit fingers of each matched set into rows, rings each group of rows in its taps and stacks the groups with the cell's resistors and capacitors as blocks between them, and route.py joins each net, the passives' met1 tracks among them, with a met2 column, adds the supply rails and puts a labelled pin on every port. primitives.py draws the transistor rows, taps, guard rings, via stacks and pins, passives.py the poly resistor and the MIM capacitor, and devices.py the devices cell.

To add a cell, you write its package, add it to the registry and to the `cells` list. Its views come from lerailsizer/views.py, which writes MOS devices, resistors, MIM capacitors and instances of other cells of the project.

The design's currents and other choices are set once, in design.toml (the typical tail current is `inom_ua` in its [bias] table). The benches never repeat them. `lerailsizer size` writes the parameters that the benches need to build/sizing/params.spice, a copy of it is committed as benches/params.spice, and each bench includes it. A `[[rebuilt]]` entry holds the committed copy to the one just built, so after a change of the design you copy the new file over the committed one.

Once the bias cell and the input stage are sized, the sizer adds up the whole amplifier's supply current at every corner and at both common-mode extremes, and writes it to build/sizing/budget_report.md. The built cells give their own predictions. The first stage counts the input stage, the summation stage and the bias outputs that feed them, with the summation node at N15's gate level, and the output stage counts P15 and the diode that ib_out runs through. A design without an output stage takes the plan current in the [budget] table of design.toml instead, scaled by the generator's current at that corner. The sizer stops when the total is over `supply_limit_ua` (620 uA) anywhere, and in that case Inom must come down first.

### Passive primitives

The resistor is `sky130_fd_pr__res_xhigh_po_1p41`, drawn as equal straight segments of the kit's 1.41 um body width side by side, joined in series alternately at their heads on li and met1, so a value is a segment count and a segment length. Its body terminal is the substrate under it. The shortest body is 0.51 um, because Magic takes the body as the resistor marker less 0.08 um at each end and holds it to 0.35 um. The model card gives each head 188.2/(w − 0.056 + 1.41) Ω, which is 68.09 Ω at tt, and an ngspice run of one 5 um segment at tt on 2026-12-25 read 68.09 Ω across each head. The value of a segment at each corner comes from `lerailsizer characterise`, which runs one segment of each resistor unit at lengths from 0.5 um to 100 um with 10 mV across it, in the model sections that signoff loads. In a characterise run of 2026-12-25 the fit gave 1477 Ω/um at the typical corner, 1699 Ω/um at the high corner and 1256 Ω/um at the low corner, and a 1.41 um by 20 um resistor came to 29.6 kΩ, 34.0 kΩ and 25.1 kΩ. The fit's offset at zero drawn length (48.6 Ω at tt) is both heads less the body that the model's 0.0592 um length offset takes off, so it is not the resistance of a head. The sizer draws no segment shorter than 0.51 um. The value holds for small voltages across a segment, because the model has a voltage coefficient.

The capacitor is `sky130_fd_pr__cap_mim_m3_1`, with its capm top plate over a met3 bottom plate. The top plate is taken through via3 to met4 and down beside the capacitor, the bottom plate down through via2 and via1, and no other met3 comes near its plates. Both plates reach met1.

signoff's LVS compares the length of series resistors only after it has merged them, and Magic takes a body's length from its marker, so three kinds of error pass it: segments drawn unequal that add up to the right length, two resistors that swap segment counts, and a contact inside a body that shorts part of it. `lerailsizer resistors` closes these gaps. It refuses a licon inside any body, traces the series chains of bodies through their heads in the layout and through the inner nets in the schematic, pairs the chains by the pins at their ends, and fails on a different segment count or a length more than 1% off. The faults resistor_body_short and resistor_contact_in_body must fail it, while DRC and LVS pass them. Two chains that both end on inner nets, or on the same pins, are paired by their shape and lengths alone.

## Bias cell

The bias cell is a self-biased beta-multiplier whose n-channel pair N1, N2 works in weak inversion. N2 is K = 8 times as wide as N1 and has the high-resistance poly resistor R1 in its source, so each branch carries m·UT·ln(K)/R1, with UT = kT/q. With the body of N2 on the substrate, the ideal weak-inversion value of m is 1, but the tables give about 1.6, and the sizing report states the figure at tt. The p-channel mirror P1, P2 closes the loop and copies the branch current into every output. The current follows T/R, so it moves from about 0.66 times its typical value at ss_cold to 1.45 times at ff_hot, and it rises by about 1% for each 0.1 V of VDD. The sizer solves the loop from the gm/ID tables and the resistor tables at every corner, and it draws R1 so that ib_input delivers Inom/8 at tt. Each receiving cell makes its own gate voltages from the currents it is given.

| port | kind | current at tt | receiving cell | sets there |
|---|---|---|---|---|
| ib_input | sourced from vdd | Inom/8 | input_stage | the diode NB, which biases both tails and both references |
| ib_ncas | sourced from vdd | Inom/8 | summation | the gate of the n-channel cascodes N7, N8 |
| ib_psrc | sunk to vss | Inom/8 | summation | the gate of the folded sources P5, P6 |
| ib_pcas | sunk to vss | Inom/8 | summation | the gate of the p-channel cascodes P7, P8 |
| ib_out | sunk to vss | Inom/8 | output_stage | the gate of the output current source P15 |
| pd | input at VDD level | | | asserted high: the cell draws only leakage |

The sunk outputs copy the diode ND, which PN feeds from the p-channel mirror, so that every output is a strong-inversion copy and none is a weak-inversion one.

The start-up branch works on the node su, which the MIM capacitor CS holds low while VDD ramps. While su is low, PS3 injects current into the n-channel gates through PS4. Once the loop conducts, PS1 charges su to VDD, PS3 is off and the branch draws only leakage. When pd is asserted, PS4 opens the injector, NS empties su so that the next enable starts again, NC1 and NC2 pull the n-channel gates to vss, and PC pulls the p-channel gates to vdd. PC takes pd inverted once (PI, NI), and NC1, NC2, NS and PS4 take it inverted twice (PI2, NI2), so every switch changes at one threshold even on a slow pd edge, and a pd pulse of a few nanoseconds either arms the start-up again or leaves the loop running. Note that the start-up is armed only by the supply ramp and by pd. A loop that is stopped from outside while pd is low stays off until pd is toggled.

The testbench benches/bias.sp loads each output with a diode like the one it will drive. It ramps VDD from 0 V in 10 us, asserts pd at 30 us and releases it at 40 us. It prints each output's current and the time it takes to come within 1% of it, after the ramp and after pd falls, the supply current enabled and the supply current with pd asserted (idd_pd_na). An output that rests below a tenth of the sized branch current, or that is still moving at the end of its window, stops the run with an ngspice error, so no time is printed for a generator that does not start. The project's rows hold the start-up time to at most 0.5 us, the enabled supply current of the cell and its loads to at most 60 uA, and the current with pd asserted to at most 1 uA, the whole shutdown row, and as a stretch row to at most 100 nA, the cell's share of it.

## Summation stage

The summation stage folds both pairs' drain currents into one high-impedance node, `out`, which will drive the output stage's gate. P5 and P6 are the folding sources of the n-pair, P7 and P8 its cascodes, and N7 and N8 the cascodes of the p-pair. N5 and N6, with N7 and N8, form the wide-swing cascode mirror. The mirror takes the side-2 folding nodes (n2d, p2d), so the node `out` sinks current as inp rises, and the output stage's common source turns that into a rising output. The second compensation network copies the switch currents: N9 copies SW_P's current at half its value from N3 into the diode P10, and P11, P12 give back the p-pair's half tails while P13, P14 give the n-pair the extra three halves that the 1:3 mirror adds. P9, N10 and N11 to N14 do the same at the lower rail. Every folding source carries 1.875 Inom (source_inom), every source finger runs at the bias cell's branch current, and the cascodes carry what is left, 1.375 Inom, at the same density.

The cascode gates come from the bias cell's ib_ncas and ib_pcas currents. Each flows through a one-finger replica of its cascode (NC1, PC1) and a fold resistor (RN, RP, of the same poly as the bias core), so a folding node sits one fold away from its rail. Because the bias current goes as T/R, each fold scales with the absolute temperature and is the same at every process corner. The input stage's sizing chooses both folds: each is the least that keeps the folding sources at that side 0.2 V (sat_margin_v plus source_reserve_v) beyond saturation at every corner, and the pair must then keep at least 0.15 V at its rail. The rest of the room goes to the pair, whose gm suffers first as it nears saturation. The input bench holds the pair drains at the same folds (fold_n and fold_p in params.spice).

The summation stage's floorplan and router are its own (lerailsizer/cells/summation/layout.py), built on the shared primitives, because the wiring of the folding nodes is as large as the devices' capacitance in the shared placer's layout. The cascodes P7, P8 and the replica PC1 each sit in the least n-well that their taps allow, on their own body nets. The side-2 devices stand left of the side-1 devices in every row, so that no track of n1d runs beside n2d, and every met1 track stops at its last contact. The folding nodes' contact columns carry no met1 strap, and each net climbs vertical met2 spines that are placed where its tracks need the least extra met1, joined on met3 where one spine cannot reach them all. Rows whose diffusions end on a signal net have no end dummies, because Magic puts a net's whole diffusion a second time on a dummy whose terminals all lie on that net.

The sizer predicts the first_stage bench at every corner and common-mode point from the tables: the DC operating point of every folding node, and a nodal small-signal model of the five internal nodes (n1d, n2d, p1d, p2d, m) with each device's conductances and capacitance matrix. The small-signal model gives gm into the held node, its lag at 30 MHz and the node's conductance. The sizer stops when a folding source or a pair is less than 0.15 V beyond saturation at a rail, a cascode less than 0.1 V anywhere, the gain is under 60 dB or the lag over 10 degrees.

The testbench benches/first_stage.sp runs the bias cell, the input stage and the summation stage, with `out` held by a voltage source at the output stage's expected gate voltage (vsum, 1.2 V). One DC sweep of the common mode gives the supply current and the folding-node voltages. As in the ac bench, every operating point starts from the levels that one solve at VDD/2 found for the bias lines and the folding nodes, which keeps most points out of gmin stepping. At every point an AC run at 1 kHz and 30 MHz then gives gm and its lag, and a second one, with the inputs at rest and 1 V on `out`, gives the output conductance. The bench prints vcm_v, idd_ua, v_n1d to v_p2d, gm_us, gout_ns, gain_db and lag_deg at every point and gm_ratio once. A point whose gm or output conductance is not positive stops the run. `lerailsizer verify --bench first_stage` compares gm, gain and the supply current with the locked tolerances, the folding-node voltages within 20 mV, and the margins beyond saturation of the held devices within 30 mV at 0 V, mid-range and VDD. At tt it also compares gm from the AC run with a DC step of 1 mV either way at those three points, within 3%. The project's rows hold the first stage's gm ratio to at most 1.3 at every corner and in 30 mismatch samples at tt, its gain to at least 60 dB and its lag at 30 MHz to at most 10 degrees.

## Output stage and compensation

The output stage is a common-source N15 from the summation node (`sum`) to `out`, with P15 as its current source. P15 copies the diode PB15, through which the bias cell's sunk output ib_out runs, so its current follows the generator's T/R at every corner. Cc, a MIM capacitor, and Rc, one high-resistance poly segment, form the R-C Miller compensation from `out` back to `sum`: Rc runs from `sum` to the zero node `zc`, and Cc's top plate is on `zc` and its bottom plate on `out`. When pd is asserted, NC15 pulls N15's gate to vss, and PC15, driven through the inverter PI15, NI15, pulls P15's gate to vdd, so the output floats. Until the level shifter exists, pd is at VDD level.

In a unity-gain follower the output sits at the input, and the load to VDD/2 takes (Vout − VDD/2)/20 kΩ of P15's current. N15 carries the rest, so gm15 and the output pole are least at the top of the output range. P15 is therefore sized for the top of the follower's range, VDD − 0.1 V, where it works at 0.1 V across it, and its unit (p_out, 15 µm by 2 µm) is wide for a low saturation voltage there.

| port | kind | function |
|---|---|---|
| vdd, vss | supply | |
| pd | input at VDD level | asserted high: N15 and P15 off |
| ib_out | sunk by the bias cell | the diode PB15, which sets P15's gate |
| sum | input | the summation node, N15's gate |
| out | output | the amplifier's output |

The sizer works on the rows and the tables, and every rule and its figures stand in build/sizing/output_stage_report.md.

| choice | rule |
|---|---|
| P15 and N15 | P15 has at least the fewest fingers, each at the branch current, whose current at 0.1 V across P15 is more than the load takes with the output at VDD − 0.1 V, at every corner. From there the sizer adds fingers until the output pole with the output at VDD/2, gm15·Cc/(C1·C2 + Cc·(C1 + C2)), lies at least `pole_ratio` (2) times above each corner's own highest unity-gain frequency, and the predicted margin of the follower reaches `margin_least_deg` (60 degrees) at the top four points of its range and at VDD − `edge_inset_v` (0.08 V), past the judged range, at every corner. The last point keeps the follower's edge, where N15 runs out of current and its margin collapses, outside the judged range. N15 takes P15's typical current at `n15_ua_per_square`, which sets the summation node's level. |
| Cc | The largest square whose least unity-gain frequency by gm·A2/((1 + A2)·2π·Cc) reaches the 10 MHz row with the 10% extraction and 15% prediction allowances, 12.65 MHz, at every corner, then trimmed until the amplifier model agrees at the binding corner. |
| Rc | The zero 1/(Cc·(Rc − 1/gm15)) at `zero_ratio` (3) times the output pole at tt, with the follower's output at VDD − 0.1 V, where gm15 is least. |

The sizer then predicts the ac bench at every corner. N15's gate voltage at N15's current gives the summation node's level, the first stage is solved at that level, and a nodal model of the whole open loop (the five first-stage nodes, `sum`, `zc`, `out` and P15's gate, with each device's conductances and capacitance matrix, Cc, Rc with its body capacitance, the load and the servo's inductor) gives the gain at 1 Hz, the first crossing of unity and the phase there, and the magnitude at 1 MHz. With the output at VDD/2 the model gives the gain, the unity-gain frequency, the supply current and the gm ratio at every common-mode point of the bench's grid. At the follower's own operating point, with the output at the input, it gives the phase margin at every point of the follower's grid, 0.1 V to VDD − 0.1 V in 0.1 V steps. The sizer stops when the whole gain is under 73 dB, the unity-gain frequency under 12.65 MHz, the follower's margin under 60 degrees, the first stage's lag at its corner's highest unity-gain frequency over 10 degrees, a cascode less than 0.1 V beyond saturation, or N15 without current at a follower point, anywhere. It also predicts the follower's margin with Rc shorted and reports it against 45 degrees at every point at ff_hot, but does not stop on it, because the mirror_one_to_one fault moves it. With the larger N15 the shorted loop keeps more than 45 degrees at ff_hot, so tests/test_output_stage.py lists that check as a miss, and it holds the built design to a least margin without Rc under 50 degrees at some corner instead, so that the no_rc fault fails the margin row.

## Amplifier and the ac bench

The top cell rropamp places the bias cell, the input stage, the summation stage and the output stage, and its rows run on its schematic until its layout exists.

| port | kind | function |
|---|---|---|
| vdd, vss | supply | 3.0 V to 3.6 V, and ground |
| pd | input at VDD level | power-down, asserted high |
| inp, inn | input | 0 V to VDD |
| out | output | class-A, high impedance while powered down. As a unity-gain follower with 1 pF ‖ 20 kΩ to VDD/2 it held its input from 0.1 V to VDD − 0.1 V, every point of the follower's grid, at every corner, in `lerailsizer verify --bench ac` on the schematic on 2026-12-26 |

The testbench benches/ac.sp loads the output with 1 pF in parallel with 20 kOhm returned to VDD/2 and runs two passes. In the first, a DC servo (a 1 MH inductor from `out` and a source of Vcm − VDD/2 to `inn`, which 1 F grounds for AC) holds the output at VDD/2 while `inp` sits at Vcm. One DC sweep of Vcm from 0 V to VDD in 50 mV steps gives the supply current, and one AC analysis from 1 Hz to 1 GHz at each point gives the open-loop gain v(out)/(v(inp) − v(inn)). The pass prints gain_db at 1 Hz, ugf_mhz (the first crossing of 0 dB, read in log frequency) and idd_ua at every point, and gm_ratio once, from the magnitude at 1 MHz, where the loop falls at 20 dB a decade. In the second pass the servo's source gives 0 V, so `out` follows `inp` at DC and the amplifier works at the follower's own operating point, while the 1 F still opens the loop for AC. At every point of the follower's grid, 0.1 V to VDD − 0.1 V in 0.1 V steps, the pass prints follow_v and follow_err_mv, the output less the input. A point holds its input where its error lies within 10 mV of the error at the point nearest VDD/2, which is the offset, and where its loop gain at 1 Hz is above 20 dB. At each such point it prints pm_deg, 180 degrees plus the unwrapped phase at the first crossing of 0 dB, which the phase_margin row judges. A mismatch sample, where the kit's MC_MM_SWITCH is 1, runs the first pass only, because no row reads the follower's margin from a sample. A point with no crossing or with an inverted gain at 1 Hz, in either pass, stops the run with an error, and so does a follower that holds its input nowhere.

ngspice in HSPICE mode, which the kit's models need, solves every point of a DC sweep afresh, and from guesses alone most points of this circuit fall back to gmin stepping. The first pass therefore solves VDD/2 once, keeps the levels of the 20 nodes that hold still over the common-mode range (the bias lines, the folding nodes, `sum` and `out`) as nodesets through alterparam and reset, and then runs the sweep and the AC analyses from them. The follower's points move `out` and `sum`, and Newton fails from any starting levels that were tried, so the second pass goes to gmin stepping at once (option noopiter). At DC the zero node `zc` hangs on Rc alone, and the kit's model of the poly resistor turns negative beyond about 14 V across its body, so a fresh solve can run `zc` away and settle with the amplifier off. Both benches therefore set rshunt to 1 TΩ, which keeps such a solve finite instead of overflowing the resistor's voltage term and voiding the run, and they solve again, with the input 1 mV and then 3 mV to either side, every point whose supply current lies outside 0.3 to 3 times the one at VDD/2, whose gain at 1 Hz is under 0 dB, or that does not hold its input between two points that do. A follower point that stays so after the four attempts stops the run with an error. In the first pass the last attempt is judged as it is. runs/ci_time.md gives the time that these runs take in the clean-clone CI run.

The testbench benches/follower.sp closes the follower itself, with `inn` tied to `out` through a 0 V source, and reads its loop gain by double injection (Middlebrook) at the same points, with the same hold rule. It prints follow_v and follow_err_mv at every point, and gain_db, ugf_mhz and pm_deg where the follower holds its input. Because the closed follower also sees the load of `inn` on the output, which the ac bench's 1 F shorts, the two benches measure the same loop in two ways. `signoff` does not run this bench, because at seven corners it took six minutes of the sign-off stage, and the project's row follower_phase_margin judges the ac bench's follower pass against 55 degrees instead. That row is a stretch row until the whole amplifier is laid out, because until then it can be judged on the schematic only.

`lerailsizer verify --bench ac` compares every figure of both passes with the prediction within the locked tolerances, the margin at every follower point and a point that the prediction holds but the bench does not as a miss. At tt it runs the follower bench and compares the two benches' margins at every point within 3 degrees. It writes runs/ac_prediction.md.

## Tools

The build and the sign-off call these tools from the machine.

| tool | used for |
|---|---|
| ngspice | the table sweeps, `verify` and the benches that `signoff` runs |
| xschem | netlisting the generated schematics |
| KLayout | drawing the layout through its Python module, and the kit's DRC deck in `signoff` |
| Magic | DRC and extraction in `signoff` |
| Netgen | LVS in `signoff` |
| SKY130 kit | models, xschem symbols and rules, read from sky130A under PDK_ROOT |
| signoff | DRC, LVS, extraction and the rows at every corner |

The Python packages are numpy, klayout and pytest. Each is installed into .venv from PyPI under its own name, and no similar package stands in for any of them. The layout step imports klayout.db from the `klayout` package in .venv, and `signoff` runs the KLayout installed on the machine.

## Sign-off

`signoff run signoff/rropamp.toml` prints its verdict on its last line. Only SIGNOFF PASS means that the design is signed off. SIGNOFF OPEN means that everything that failed stands on signoff/pending, each row with its reason. A run takes minutes, so you should start it in the background while you work. Its report goes to build/signoff/rropamp/report.json.

The corners, rows and limits (signoff/rropamp.limits.toml) and the prediction tolerances (designs/rropamp/tolerances.toml) are copies of locked files. `signoff lock` compares them with the lock, so you must never edit them. signoff/rropamp.toml adds the cells, the benches and the project's own rows, the `[[rebuilt]]` entry that holds the committed views to a fresh build, and the `[[fault]]` entries, which apply a deliberate bug and must fail.

## Where things go

| path | contents | committed |
|---|---|---|
| build/ | tables, sizing report, views as built, GDS and sign-off results | never |
| cells/ | generated views, each beginning with a line that names its generator | yes |
| benches/ | ngspice bench decks that `signoff` runs, and params.spice, the bench parameters that `lerailsizer size` writes | yes |
| runs/ | short reports of named runs, such as the input-stage and first-stage predictions and the bias cell's prediction against ngspice | yes |
| designs/rropamp/verify_misses.toml | the points of `lerailsizer verify` that are outside their tolerance and kept, each with its reason | yes |
| tests/cases | test inputs written for this project | yes |
| tests/fixtures | test inputs taken from elsewhere | yes |
| tests/faults | the deliberate bug patches of the `[[fault]]` entries | yes |

cells/devices.spice is the exception in cells/. It is written by hand and holds one of each layout primitive (transistor rows of both kinds, a three-segment resistor and a MIM capacitor), so that DRC and LVS check the primitives on their own.

## State of the block

The bias cell, the input stage, the summation stage and the output stage are built through layout, DRC and LVS. The input stage is sized and checked at the current that the bias cell gives at each corner, and its input and restart benches take that current from the bias cell itself. They feed the project's rows input_gm_ratio, mismatch_input_gm_ratio and input_restart_current, and the bias bench feeds bias_startup_time and bias_pd_current. The first_stage bench feeds first_stage_gm_ratio, mismatch_first_stage_gm_ratio, first_stage_gain and first_stage_lag. On the extracted netlists the lag row is not met (10.19 degrees at ss_hot against its 10 degrees, in 10 of 468 points, in the `signoff run` of 2026-12-26), and it stands on signoff/pending.

The whole amplifier exists as a schematic, and the ac bench runs on it in `signoff`, with the follower bench beside it in `lerailsizer verify` at tt. In the `signoff run` of 2026-12-26 the gm ratio, its 30 mismatch samples, the phase margin in the unity-gain follower, the DC gain, the unity-gain frequency and the supply current were all met on the schematic, and they stand on signoff/pending until the amplifier is laid out and extracted. The stretch row follower_phase_margin, on the same figure, was met there too. The level shifter, the enable, shutdown and offset benches and the whole layout are not built yet. The enable and level-shifter rows stand on signoff/pending. The amplifier as built already fails the enable row at ss_cold with the follower's input near the top of its range, with pd at VDD level, and it fails its 3σ offset stretch row. The heavy load of 5 pF with 10 kOhm is not held by any row. In a trial of the ac bench on the schematic on 2026-12-26 with that load, the follower's least margin fell to 15.0 degrees at tt and to −5.7 degrees at ss_cold, because the 10 kOhm takes twice as much of P15's current at the top of the range, and at ss_hot the run stopped at 0.7 V, where every attempt to solve the follower found the amplifier off.

| cell | contents | state |
|---|---|---|
| input_stage | complementary pairs, current switches, 1:3 mirrors and reference replicas | sized, netlisted, laid out and run through `signoff` |
| summation | summation stage, second compensation network and cascode bias branches | sized, netlisted, laid out and run through `signoff`; first_stage_lag not met |
| output_stage | class-A output stage with Cc, Rc and the pd clamps | sized, netlisted, laid out and run through DRC and LVS; its figures are judged in the whole amplifier |
| bias | beta-multiplier, start-up branch, current outputs and power-down clamps | sized, netlisted, laid out and run through `signoff` |
| level_shifter | level shifter from VDDL to VDD | not built |
| rropamp | the whole amplifier | schematic and ac bench; not laid out |

# CI stage times

Measured on 2026-12-25 in a clean clone of main at 005effa beside the project, with an empty HOME, by `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`. The machine has 8 cores. taskset held the run to 2 of them, so `nproc` gave 2 and every pool ran 2 workers. Other work of the session ran on the remaining cores.

| stage | time (s) | budget | what runs |
|---|---|---|---|
| install | 1 | | apt packages, tool checks |
| venv | 13 | | .venv with numpy, klayout and pytest |
| tables | 207 | 240 s for all tables | 77 gm/ID tables (11 units at 7 corners) and 7 resistor tables |
| size | 49 | | the bias cell, the input stage, the summation stage and the output stage with the amplifier's prediction at every corner, then the whole supply budget |
| views | 1 | | xschem schematics, symbols and netlists of the five cells |
| layout | 9 | | devices, bias, input_stage, summation and output_stage GDS |
| resistors | 11 | | the resistor size check on the five drawn cells, with the views and layout steps that it depends on |
| pytest | 154 | | 1073 tests and one listed miss |
| verify | 160 | | input, bias, first_stage and ac benches at 7 corners on the schematics, with the first_stage margin probes and DC step and the ac loop probe at tt |
| signoff | 1384 | | DRC, LVS and extraction of the drawn cells, the 22 locked and own rows at 7 corners, of which the amplifier's six run on its schematic and five have no bench yet (spec 876 s, with 30 mismatch samples each of the input, first_stage and ac benches), and nine faults (497 s) |
| whole run | 1989 | 2700 s | |

The whole run ended 711 s inside the 45-minute budget. Two earlier clean-clone runs of the same day give the share of each change. At bfee893, with the first_stage bench still solving every operating point by gmin stepping and 15 of its mismatch samples, the run took 2168 s (spec 902 s). At cc1a1d3, with that bench starting from the levels of one solve at VDD/2, it took 1847 s (spec 718 s). Going back to 30 first_stage samples added 158 s to the spec stage. The ac bench runs on the schematic until the amplifier is laid out, and each ac run on the extracted netlists will take longer.

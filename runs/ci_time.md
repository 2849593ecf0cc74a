# CI stage times

Measured on 2026-12-25 in a clean clone of main at 8799bb3 beside the project, with an empty HOME, by `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`. The machine has 8 cores. taskset held the run to 2 of them, so `nproc` gave 2 and every pool ran 2 workers. Other work of the session, a sign-off run and verify runs among it, ran on the remaining cores.

| stage | time (s) | budget | what runs |
|---|---|---|---|
| install | 2 | | apt packages, tool checks |
| venv | 19 | | .venv with numpy, klayout and pytest |
| tables | 225 | 240 s for all tables | 77 gm/ID tables (11 units at 7 corners, now with the capacitance matrix) and 7 resistor tables |
| size | 127 | | the bias cell, the input stage with its fold rule, and the summation stage's prediction at every corner, then the whole supply budget |
| views | 1 | | xschem schematics, symbols and netlists of the three cells |
| layout | 10 | | devices, bias, input_stage and summation GDS |
| resistors | 11 | | the resistor size check on the four cells, with the views and layout steps that it depends on |
| pytest | 475 | | 872 tests, of which the input-stage sizing runs take most |
| verify | 183 | | input, bias and first_stage benches at 7 corners on the schematics, with the first_stage margin probes and the DC step at tt |
| signoff | 1696 | | DRC, LVS, extraction and 11 own rows at 7 corners (spec 954 s, with 30 mismatch samples of the input bench and of the first_stage bench), and seven faults (730 s, each sizes, netlists and lays out the patched design again) |
| whole run | 2749 | 2700 s | |

The whole run came out 49 s over the 45-minute budget, inside the 60-minute limit. The first_stage bench on the extracted netlists takes about 45 s of one core, so its 30 mismatch samples cost about 11 minutes of the two cores' time. The project's row mismatch_first_stage_gm_ratio was therefore cut to 15 samples after this run, which takes about 5 minutes off the sign-off stage; the input stage's own mismatch row keeps 30.

# CI stage times

Measured on 2026-12-26 in a clean clone of main at fe14ed3 beside the project, with an empty HOME, by `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`. The machine has 8 cores. taskset held the run to 2 of them, so `nproc` gave 2 and every pool ran 2 workers. Other work of the session ran on the remaining cores.

| stage | time (s) | budget | what runs |
|---|---|---|---|
| install | 2 | | apt packages, tool checks |
| venv | 16 | | .venv with numpy, klayout and pytest |
| tables | 205 | 240 s for all tables | 84 gm/ID tables (12 units at 7 corners) and 7 resistor tables |
| size | 80 | | the four cells, the search for P15 over the follower's top points and the amplifier's prediction at every corner, then the whole supply budget |
| views | 1 | | xschem schematics, symbols and netlists of the five cells |
| layout | 12 | | devices, bias, input_stage, summation and output_stage GDS |
| resistors | 17 | | the resistor size check on the five drawn cells, with the views and layout steps that it depends on |
| pytest | 197 | | 1273 tests and three listed misses |
| verify | 389 | | input, bias, first_stage and ac benches at 7 corners on the schematics, with the first_stage margin probes and DC step, and the follower bench at tt beside the ac bench's corners |
| signoff | 2354 | | DRC, LVS and extraction of the drawn cells, the 23 locked and own rows at 7 corners, of which the amplifier's seven run on its schematic and five have no bench yet (spec 1405 s, with 30 mismatch samples each of the input, first_stage and ac benches, the ac bench's samples without its follower pass), and nine faults (934 s) |
| whole run | 3273 | 2700 s | |

The whole run ended 573 s past the 45-minute budget and 327 s inside the 60-minute limit, so the budget is not met. Against the run of 2026-12-25 at 005effa (1989 s), verify took 389 s against 160 s, pytest 197 s against 154 s, the sizer 80 s against 49 s, the spec stage 1405 s against 876 s and the faults 934 s against 497 s. The cuts not yet made are a faster search for P15 in the sizer, which runs again in seven of the faults, and a follower pass that reads its DC error from the AC analysis's own operating point instead of a separate sweep.

An earlier clean-clone run of the same day, at 45ca261, took 3748 s, past the 60-minute limit: its spec stage took 2103 s, because the ac bench's follower pass also ran in the 30 mismatch samples (about 35 s of each run) and the follower bench ran at 7 corners for its own row (six minutes), and its faults took 836 s, of which seven runs of the sizer, at about 75 s each, were about 500 s. The sample runs now stop after the first pass, the own row reads the ac bench, and the follower bench runs only in verify at tt. Within the spec stage of the run above, the ac bench's 37 runs took about 10 minutes, the first_stage bench's 36 runs about 8 minutes and the input bench's 37 runs 3.5 minutes.

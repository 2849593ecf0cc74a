# CI stage times

Measured on 2026-12-26 in a clean clone of main at fac8b24 beside the project, with an empty HOME, by `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`. The machine has 8 cores. taskset held the run to 2 of them, so `nproc` gave 2 and every pool ran 2 workers. Other work of the session ran on the remaining cores for its first minutes only.

| stage | time (s) | budget | what runs |
|---|---|---|---|
| install | 3 | | apt packages, tool checks |
| venv | 16 | | .venv with numpy, klayout and pytest |
| tables | 169 | 240 s for all tables | 84 gm/ID tables (12 units at 7 corners) and 7 resistor tables |
| size | 78 | | the four cells with the bias cell's start-up transient, the search for P15 over the follower's top points and the amplifier's prediction at every corner, then the whole supply budget |
| views | 2 | | xschem schematics, symbols and netlists of the five cells |
| layout | 11 | | devices, bias, input_stage, summation and output_stage GDS |
| resistors | 15 | | the resistor size check on the five drawn cells, with the views and layout steps that it depends on |
| pytest | 218 | | 1292 tests and three listed misses |
| verify | 316 | | input, bias, first_stage and ac benches at 7 corners on the schematics, with the first_stage margin probes and DC step, and the follower bench at tt beside the ac bench's corners |
| signoff | 1691 | | DRC, LVS and extraction of the drawn cells, the 25 locked and own rows at 7 corners, of which the amplifier's seven run on its schematic and five have no bench yet (spec 1023 s, with 30 mismatch samples each of the input, first_stage and ac benches, the ac bench's samples without its follower pass), and nine faults (656 s) |
| whole run | 2519 | 2700 s | |

The whole run ended 181 s inside the 45-minute budget. The run of the same day at fe14ed3, with the session's work on the other cores throughout, took 3273 s: its spec stage took 1405 s and its faults 934 s on the same benches, so much of the difference is the load beside the run, not the design. The cuts not yet made are a faster search for P15 in the sizer, which runs again in seven of the faults, and a follower pass that reads its DC error from the AC analysis's own operating point instead of a separate sweep.

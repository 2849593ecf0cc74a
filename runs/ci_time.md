# CI stage times

Measured on 2026-12-25 in a clean clone of main at 3258965 beside the project, with an empty HOME, by `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`. The machine has 8 cores. taskset held the run to 2 of them, so `nproc` gave 2 and every pool ran 2 workers. Other work of the session ran on the remaining cores.

| stage | time (s) | budget | what runs |
|---|---|---|---|
| install | 2 | | apt packages, tool checks |
| venv | 11 | | .venv with numpy, klayout and pytest |
| tables | 121 | 180 s for all tables | 49 gm/ID tables (7 units at 7 corners) and 7 resistor tables |
| size | 71 | | the bias cell (its resistor and prediction at every corner), then the input stage at the bias cell's current: reference replicas, prediction at every corner and at 0.75 and 1.25 times that current, and the whole supply budget |
| views | 1 | | xschem schematics, symbols and netlists of both cells |
| layout | 6 | | devices, bias and input_stage GDS |
| resistors | 8 | | the resistor size check on the three cells, with the views and layout steps that it depends on |
| pytest | 304 | | 679 tests, of which the sizing runs take about 250 s |
| verify | 40 | | input and bias benches at 7 corners on the schematics |
| signoff | 498 | | DRC, LVS, extraction, 7 own rows at 7 corners, 30 mismatch samples, six faults (each rebuilds the views and layout) |
| whole run | 1062 | 1200 s | |

No stage is over its budget, and the whole run is inside the 45-minute limit of .ci/run. The six faults take about 290 s of the signoff stage, because each sizes, netlists and lays out the patched design again.

# CI stage times

Measured on 2026-12-25 in a clean clone of main at be66abb beside the project, with an empty HOME, by `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`. The machine has 8 cores. taskset held the run to 2 of them, so `nproc` gave 2 and every pool ran 2 workers. Other work of the session ran on the remaining cores.

| stage | time (s) | budget | what runs |
|---|---|---|---|
| install | 1 | | apt packages, tool checks |
| venv | 14 | | .venv with numpy, klayout and pytest |
| tables | 96 | 180 s for all tables | 42 gm/ID tables (6 units at 7 corners) and 7 resistor tables |
| size | 57 | | the input stage: reference replicas, prediction at every corner and at 0.8 and 1.2 Inom |
| views | 0 | | xschem schematic, symbol and netlist |
| layout | 5 | | devices and input_stage GDS |
| resistors | 6 | | the resistor size check on both cells, with the views and layout steps that it depends on |
| pytest | 266 | | 573 tests, of which the four sizing runs take about 200 s |
| verify | 8 | | input bench at 7 corners on the schematic |
| signoff | 156 | | DRC, LVS, extraction, 3 rows at 7 corners, 30 mismatch samples, three faults |
| whole run | 609 | 1200 s | |

No stage is over its budget.

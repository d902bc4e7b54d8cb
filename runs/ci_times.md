# CI stage times

Times of `bash .ci/run` on a clean clone of main with an empty HOME, at the commit that added the characteriser, Liberty, Verilog and the datasheet of obp_dly_1. The 2-core column was run under `taskset -c 0,1` on the same 8-core machine, so both columns come from measured runs.

| stage | 8 cores | 2 cores |
|---|---|---|
| install (apt-get, virtual environment) | 49 s | 38 s |
| unit tests | 36 s | 33 s |
| layout of obp_dly_1 | 4 s | 4 s |
| extraction of obp_dly_1 (`signoff extract`) | 2 s | 1 s |
| LEF | 0 s | 0 s |
| characterisation of obp_dly_1, typical corner | 5 s | 11 s |
| characterisation of obp_dly_1, slow corner | 5 s | 11 s |
| Liberty, Verilog and datasheet | 4 s | 4 s |
| checks of the characterised figures (`tests/results`) | 3 s | 3 s |
| signoff run | 13 s | 26 s |
| total | 121 s | 131 s |

The install time depends mostly on the package mirrors. The unit tests draw and extract obp_dly_1 in a copy of the tree and extract two kit cells for the LEF writer's antenna tests. The routed exerciser and the scan check do not exist yet, so they have no row.

## Characterisation runs

One run of each kind, timed by `runs/deck_times.py obp_dly_1` on one core (median of three):

| run | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| delay point with both edges, 18.6 ps slew and 1 fF | 0.54 s | 0.55 s |
| delay point with both edges, 2.5074 ns slew and 300 fF | 1.08 s | 1.16 s |
| capacitance of A | 0.46 s | 0.76 s |
| leakage, one input state | 0.23 s | 0.27 s |

The whole characterisation of obp_dly_1 under `taskset -c 7` took 56 s for both corners: 2 leakage, 1 capacitance and 40 delay runs at each corner, the delay runs taking 26.0 s (typical) and 27.8 s (slow), about 0.67 s a run. Both tables came out equal to those of the 8-core run.

## Estimate for the nine cells

The plan counts, for the nine row cells at two corners, about 25 delay arcs and about 60 constraint tables of 9 points with three runs each. A delay arc here takes 40 runs (the 4 by 4 grid and the 24 candidate points that test for bends) and up to 9 more for the points kept. The flops are about three times larger than obp_dly_1, and a run of the extracted sg13g2_dfrbpq_1 over 20 ns with a 10 ps step took 1.7 s, which is taken here for every run of the larger cells.

| part | runs | core-minutes |
|---|---|---|
| delay arcs, 25 of 45 runs | 1,125 | 32 |
| constraint tables, 60 of 9 points with 3 runs | 1,620 | 46 |
| leakage and capacitance, nine cells at two corners | about 300 | 3 |
| total | about 3,000 | 81 |

About 81 core-minutes is 41 minutes on 2 cores, against 30 core-minutes (15 minutes on 2 cores) in the plan's budget, and it would take the whole CI run to about 69 minutes on 2 cores. So the estimate does not fit. It is a row of `signoff/pending` (`ci:characterisation_budget`) until the characterisation is brought back inside 30 core-minutes. The levers are the length of each run (a delay run now holds each edge for 4 ns plus 30 ns/pF of load, much longer than obp_dly_1 needs to settle), the candidate points that test for bends (24 runs an arc), and the number of trials per constraint run.

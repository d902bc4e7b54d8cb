# CI stage times

Times of `bash .ci/run` on a clean clone of main with an empty HOME, at the commit that added obp_pgen_1 (obp_dly_1 and obp_pgen_1 are the library cells). The 2-core column was run under `taskset -c 0,1` on the same 8-core machine, so both columns come from measured runs.

| stage | 8 cores | 2 cores |
|---|---|---|
| install (apt-get, virtual environment) | 36 s | 28 s |
| unit tests | 245 s | 299 s |
| layout of obp_dly_1 and obp_pgen_1 | 7 s | 7 s |
| extraction of both cells and of the kit cells sg13g2_dlhrq_1, sg13g2_inv_4 and sg13g2_dfrbpq_1 | 3 s | 3 s |
| LEF | 0 s | 1 s |
| characterisation of obp_dly_1, both corners | 10 s | 25 s |
| characterisation of obp_pgen_1, both corners | 4 s | 9 s |
| Liberty, Verilog and both datasheets | 4 s | 5 s |
| pulse width window of obp_pgen_1 | 17 s | 45 s |
| clock energy and bench waveforms of the obp_pgen_1 datasheet | 20 s | 20 s |
| checks of the characterised figures (`tests/results`) | 4 s | 4 s |
| signoff run of the library, with its two faults | 112 s | 178 s |
| layout and extraction of the seven study cells and two kit cells, study LEF | 34 s | 29 s |
| study runs and `doc/study.md` | 3 s | 7 s |
| signoff run of the study cells | 23 s | 31 s |
| total | 522 s | 691 s |

The install time depends mostly on the package mirrors. The unit tests draw obp_dly_1, obp_ref_chain and obp_pgen_1 at many sizes in copies of the tree, extract obp_dly_1 and four kit cells, run the sizing loop on a one-inverter case and one pulse generator candidate, run cut-down benches of obp_pgen_1 and one window search, and characterise the kit's sg13g2_dfrbpq_1 at one point of each kind. They take 299 s on 2 cores against the plan's 2 minutes, so the stage is a row of `signoff/pending` (`ci:unit_test_budget`) until it is brought back. The sizing run of obp_pgen_1 (46 minutes on 8 workers for 30 generations, with sixteen receiving latches in each candidate's bench) and its largest-load search (6 minutes) do not run in CI. The routed exerciser and the scan check do not exist yet, so they have no row.

## Characterisation runs

One run of each kind, timed by `runs/deck_times.py obp_dly_1` on one core (median of three), at the commit that added the flop characterisation, with the sizes of obp_dly_1 before the sizing loop:

| run | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| delay point with both edges, 18.6 ps slew and 1 fF | 0.54 s | 0.55 s |
| delay point with both edges, 2.5074 ns slew and 300 fF | 1.08 s | 1.16 s |
| capacitance of A | 0.46 s | 0.76 s |
| leakage, one input state | 0.23 s | 0.27 s |

The whole characterisation of obp_dly_1 under `taskset -c 7` took 56 s for both corners: 2 leakage, 1 capacitance and 40 delay runs at each corner, the delay runs taking 26.0 s (typical) and 27.8 s (slow), about 0.67 s a run. Both tables came out equal to those of the 8-core run.

The characterisation of obp_pgen_1 with its least CLK high and low search took 318 runs for both corners under `taskset -c 0-3` with 4 workers: 2 leakage, 1 capacitance and 16 delay runs at each corner, and 150 (typical) and 130 (slow) runs of the search, which took 174.7 s and 193.3 s. The whole took 6 min 17 s and 1142 core-seconds (19.0 core-minutes, user and system time). Without the search, at the commit before it, the same command took 38 runs, 7.0 s and 20 core-seconds. A search trial simulates eight extracted sg13g2_dlhrq_1 on P for about 6 ns, at about 0.5 s of one core for each ns.

## Estimate for the nine cells

The kit's sg13g2_dfrbpq_1 was characterised at the typical corner as a stand-in for the flops (`runs/kit_flop.md`): 217 runs, 9.9 core-minutes, 120 of the runs and about 80 % of the time in the constraint sweeps (setup, hold, recovery and removal on 3 by 3 slews, and the least pulse widths). The plan's nine cells are six flops, two pulse generators and obp_dly_1.

| part | core-minutes |
|---|---|
| six flops at two corners, 9.9 each | 119 |
| two pulse generators at two corners, 19.0 each as obp_pgen_1 with its least CLK phase search | 38 |
| obp_dly_1 at two corners | 1 |
| total | 158 |

About 158 core-minutes is 79 minutes on 2 cores, against 30 core-minutes (15 minutes on 2 cores) in the plan's budget, and it would take the whole CI run to about 107 minutes on 2 cores. So the estimate does not fit. It is a row of `signoff/pending` (`ci:characterisation_budget`) until the characterisation is brought back inside 30 core-minutes. The levers are the constraint sweeps (12 coarse trials and up to three finer runs of 6 for each table point, where a first guess from the neighbouring point would do with fewer), the length of each run (a delay run of obp_dly_1 holds each edge for 4 ns plus 30 ns/pF of load, much longer than it needs to settle), and the candidate points that test for bends (24 runs a combinational arc).

# CI stage times

Times of `bash .ci/run` on a clean clone of main with an empty HOME, at the commit that added the antenna areas to the LEF (obp_dly_1 only). The 2-core column was run under `taskset -c 0,1` on the same 8-core machine, so both columns come from measured runs.

| stage | 8 cores | 2 cores |
|---|---|---|
| install (apt-get, virtual environment) | 26 s | 30 s |
| unit tests | 18 s | 25 s |
| layout of obp_dly_1 | 4 s | 5 s |
| extraction of obp_dly_1 (`signoff extract`) | 2 s | 1 s |
| LEF | 0 s | 1 s |
| signoff run | 12 s | 31 s |
| total | 62 s | 93 s |

The unit tests now draw and extract obp_dly_1 in a copy of the tree and extract two kit cells for the LEF writer's antenna tests. Characterisation, the routed exerciser and the scan check do not exist yet, so they have no row.

# CI stage times

Times of `bash .ci/run` on a clean clone of main with an empty HOME, at the commit that added the layout and LEF stage times (obp_dly_1 only). The 2-core column was run under `taskset -c 0,1` on the same 8-core machine, so both columns come from measured runs.

| stage | 8 cores | 2 cores |
|---|---|---|
| install (apt-get, virtual environment) | 37 s | 40 s |
| unit tests | 19 s | 18 s |
| layout of obp_dly_1 | 5 s | 5 s |
| LEF | 1 s | 0 s |
| signoff run | 19 s | 44 s |
| total | 82 s | 107 s |

The 8-core run was made one commit earlier, before the layout and LEF stages printed their times, so its layout and LEF figures come from `make lef` on the same commit as the 2-core run. Characterisation, the routed exerciser and the scan check do not exist yet, so they have no row.

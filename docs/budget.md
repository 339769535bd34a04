# CI budget

What it is: the time and the run counts of `bash .ci/run` against the budget of plan 10.2 (at most 3,000 AC
runs and 100 transients of at most 30 ns in the signoff runs; the whole run within 60 minutes on 2 cores, the
limit being 120). Reads the logs of the runs named below; updated with each issue that adds runs.

## Runs

| run | machine | wall time | notes |
|---|---|---|---|
| `.ci/run` on a fresh clone of commit c03a56c, empty HOME | 8 cores | 36 s | includes making .venv (pip) |
| the same, under `taskset -c 0,1` | 2 cores | 44 s | |

## Counts of the signoff run (`signoff run signoff/active_inductor.toml`, the 2-core run above)

| check | items | time (2 cores) |
|---|---|---|
| drc | 3 cells (quad_m12, quad_m34, quad_pload) | 10 s |
| lvs | 3 cells | 1 s |
| pex | 3 cells | 1 s |
| faults | 2 command faults (ring_opened, dummy_removed), each a layout rebuild and `make check-layout` | 4 s |
| spec | no bench yet: 0 AC runs, 0 transients | 0 s |

AC runs: 0 of 3,000. Transients: 0 of 100.

## Recount for the second review (case S1)

The second review (docs/review.md, S1) sets V_L steps of at most 5 mV in tuning and in kick's scan, as in
q_vl. The grid is then 5 V_ctrl x 5 V_G x (range_mV / 5 + 1) V_L settings, one op+AC run each, per corner and
bench: with a 60 mV V_SG range, 325 settings. tuning at five corners (1,625 runs), q_vl at three (975) and
kick's scan at five (1,625) come to 4,225 runs, over the 3,000 of plan 10.2, before faults. The range is set by
the sizing of issue 3; the grid and the sharing of one scan between benches are to be settled there, and this
table is recounted then. No AC run of it exists yet.

# CI budget

The CI run, `bash .ci/run`, must stay within a fixed budget. The signoff runs may use at most 9,000 op+AC
settings and 120 transients, fault re-runs included, and the whole `.ci/run` must finish within 60 minutes on
2 cores. CI stops it at 120 minutes. A setting's three op starts and its AC sweep count as one setting. This
page keeps the measured time and the counts of the runs named below, and it is updated with every change that
adds runs.

## Runs

| run | machine | wall time | notes |
|---|---|---|---|
| `.ci/run` on a fresh clone of commit c03a56c, empty HOME | 8 cores | 36 s | includes making .venv (pip) |
| the same, under `taskset -c 0,1` | 2 cores | 44 s | |
| `.ci/run` on a fresh clone of commit 9ede151, empty HOME, under `taskset -c 0,1` | 2 cores | 64 s | pytest 34 s (58 passed, 1 expected failure), wire resistance extracted |
| `.ci/run` on a fresh clone of commit 8291a06, empty HOME, under `taskset -c 0,1` | 2 cores | 3 min 14 s | pytest 36 s (168 passed, 2 expected failures), spec 131 s |
| `.ci/run` on a fresh clone of commit 12e03aa, empty HOME, under `taskset -c 0,1` | 2 cores | 3 min 57 s | pytest 47 s (261 passed, 3 expected failures), spec 156 s, faults 8 s |

## Counts of the signoff run

These counts are from `signoff run signoff/active_inductor.toml` in the 2-core runs above (c03a56c, then
9ede151, then 8291a06 for the spec row, and 12e03aa for the third fault).

| check | items | time (2 cores) |
|---|---|---|
| drc | 3 cells (quad_m12, quad_m34, quad_pload) | 10 s, then 9 s |
| lvs | 3 cells | 1 s, then 1 s |
| pex | 3 cells (C only, then R and C) | 1 s, then 2 s |
| faults | 2 command faults (ring_opened, dummy_removed), each a layout rebuild and `make check-layout`, and from 12e03aa rlc_cp_rp_swapped, the round-trip pytest of the RLC mapping, with no simulation | 4 s, then 4 s, then 8 s for all three |
| spec | the zin testbench on the schematic for f0_mismatch: 40 mismatch samples at each of tt, ss and ff and points 1, 2 and 3 | 131 s at 8291a06 |

Op+AC settings: 360 of 9,000 at 8291a06. Transients: 0 of 120.

The hand model's pytest runs (`tests/test_rlc_model.py`, `tests/test_op_values.py`) call ngspice directly
and are not signoff settings. Together they take about 2 s. `make hand` is not part of CI.

The box scan of `docs/sizing.md` (`make scan`) is not part of CI. It runs 339 settings a corner in about
6 minutes, with the five corners side by side on five cores.

## Count for the finer V_L step

Case S1 of the design review (`doc/design_review.rst`) requires V_L steps of at most 5 mV in tuning and in
kick's scan, as in q_vl. The grid is then 5 V_ctrl × 5 V_G × (range / 5 mV + 1) V_L settings for each corner
and testbench, which is 325 settings with the 60 mV V_L range assumed here.

| part | corners | settings |
|---|---|---|
| tuning | 5 | 1,625 |
| q_vl | 3 | 975 |
| kick's scan | 5 | 1,625 |
| the three testbenches | | 4,225 |
| the three faults aimed at AC rows | | about 3,600 |
| mismatch runs of zin (40 samples × 3 points) | 3 | 360 |
| total | | about 8,185 of 9,000 |

The transients come to 120. Ten kicks and two V_L steps a corner at five corners make 60, and the re-run of
the M_S-halved fault makes another 60.

The V_L range is set by the core's sizing, and the count is redone once that is known. No AC run of this grid
exists yet.

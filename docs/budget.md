# CI budget

The CI run, `bash .ci/run`, must stay within a fixed budget. The signoff runs may use at most 9,000 op+AC
settings and 120 transients, fault re-runs included, and the whole `.ci/run` must finish within 60 minutes on
2 cores. CI stops it at 120 minutes. A setting's DC-state search and its AC sweeps count as one setting. This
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
| `.ci/run` on a fresh clone of commit e3353dd, empty HOME, under `taskset -c 0,1` | 2 cores | 2 min 44 s | pytest 37 s (298 passed, 2 expected failures), spec 104 s with the DC-state search, faults 4 s |
| `.ci/run` on a fresh clone of commit c53a0e1, empty HOME, under `taskset -c 0,1` | 2 cores | 2 min 55 s | pytest 44 s (415 passed, 2 expected failures), spec 101 s, faults 7 s |
| `.ci/run` on a fresh clone of commit e47cd48, empty HOME, under `taskset -c 0,1` | 2 cores | 3 min 22 s | pytest 58 s (465 passed, 2 expected failures), tcltest of four primitives, 18 cells in drc 16 s, lvs 9 s and pex 11 s, spec 106 s, faults 13 s |

## Counts of the signoff run

These counts are from `signoff run signoff/active_inductor.toml` in the 2-core runs above (c03a56c, then
9ede151, then 8291a06 for the spec row, and 12e03aa for the third fault).

| check | items | time (2 cores) |
|---|---|---|
| drc | 3 cells (quad_m12, quad_m34, quad_pload), then the 18 cells of `layout/cells.tcl` from e47cd48 | 10 s, then 9 s, then 16 s |
| lvs | 3 cells, then 18 | 1 s, then 1 s, then 9 s |
| pex | 3 cells (C only, then R and C), then 18 (R and C) | 1 s, then 2 s, then 11 s |
| faults | 2 command faults (ring_opened, dummy_removed), each a layout rebuild and `make check-layout`, and from 12e03aa rlc_cp_rp_swapped, the round-trip pytest of the RLC mapping, with no simulation; from e47cd48 also mirror_unit_moved and varactor_row_moved, two more layout rebuilds | 4 s, then 4 s, then 8 s for all three, then 13 s for all five |
| spec | the zin testbench on the schematic for f0_mismatch: 40 mismatch samples at each of tt, ss and ff and points 1, 2 and 3 | 131 s at 8291a06, 104 s at e3353dd |

Op+AC settings: 360 of 9,000 at 8291a06. Transients: 0 of 120.

The hand model's pytest runs (`tests/test_rlc_model.py`, `tests/test_op_values.py`) call ngspice directly
and are not signoff settings. Together they take about 2 s. `make hand` is not part of CI.

The box scan of `docs/sizing.md` (`make scan`) is not part of CI. At commit b5fa4ce it ran 339 settings a
corner in about 6 minutes, with the five corners side by side on five cores. The chosen design's box has 325
settings a corner (489 with the edge lines). `make study` is not part of CI either.

## Cost of one setting

The box scan of `analysis/scan.py` at tt (175 settings, with the fine sweeps of three of them) took 79.5 s on
one core at commit b5fa4ce, about 0.45 s a setting. The same scan at commit 43fb53d, with four `reset` runs
and op starts from nodesets per setting, took 105.6 s on one core in the same session. Runs of the scan's deck
with parts of each setting left out split the 0.435 s of one setting as follows.

| part | ms a setting |
|---|---|
| `alterparam`, `reset` and the op from the symmetric start | 58 |
| the decade sweep and the 2.0 GHz point | 72 |
| the DC-state search (two `dc` sweeps of 11 points) | 305 |

The search costs more than its 22 points suggest. Each sweep starts with 2 mA of forcing, which ngspice can
only solve by gmin stepping (several hundred Newton iterations), and the step through the steep part of the
branch near zero forcing often falls back to gmin stepping again. The review of main at 43fb53d measured
about 6 ms for an `alter` of a source with `op` against about 40 ms for `reset` with `op` on this schematic,
so replacing `alterparam` and `reset` would save about 35 ms a setting where the controls are sources.

## Count for the finer V_L step

Case S1 of the design review (`doc/design_review.rst`) requires V_L steps of at most 5 mV in tuning and in
kick's scan, as in q_vl. The box of `benches/controls.inc` at commit 6ee8701 has 5 V_G × 5 V_ctrl × 13 V_L
drops (40 to 100 mV), which is 325 settings for each corner and testbench.

| part | corners | settings |
|---|---|---|
| tuning | 5 | 1,625 |
| q_vl | 3 | 975 |
| kick's scan | 5 | 1,625 |
| the three testbenches | | 4,225 |
| varactor_shorted, re-running tuning for its target row | up to 5 | up to 1,625 |
| m34_gates_on_drains, re-running q_vl | 3 | 975 |
| ms_halved, re-running kick's scan | 5 | 1,625 |
| mismatch runs of zin (40 samples × 3 points) | 3 | 360 |
| total | | up to 8,810 of 9,000 |

The count leaves 190 settings to spare. Note that the core study found that halving M_S does not fail the
kick row on this design (design review C2), so that fault may change, and with it its 1,625 settings.

The transients come to 120. Ten kicks and two V_L steps a corner at five corners make 60, and the re-run of
the M_S-halved fault makes another 60.

## What the testbenches can afford

On the schematic of attempt 3 of `docs/sizing.md` (commit 1033892) one kick of `analysis/kick.py` (25 ns after
the pulse, 2,932 time points) took 1.1 s and one V_L step of 500 ns took 0.5 s, each a single ngspice run on
one core with its start-up.

The CI run of e3353dd took under 3 minutes on 2 cores, which leaves about 57 minutes, or 6,800 core-seconds.
The review measured 21 s for a 45 ns kick on a netlist of extracted size, so 120 transients of 25 ns after the
pulse take about 1,400 to 2,500 core-seconds. The remaining 4,300 to 5,400 core-seconds over 8,810 settings
allow about 0.5 to 0.6 s a setting. On the schematic a setting cost 0.45 s at b5fa4ce, so tuning and kick
fit there, just. The extracted netlist costs several times more per analysis, and at even 1.5 times the
schematic's cost the settings alone use the whole budget. Before tuning and kick run after extraction, the cost of one setting
has to be measured on the extracted netlist and brought down, for example by `alter` in place of `reset` and
by a DC-state search with fewer Newton iterations. The 5 mV V_L step stays.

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
| `.ci/run` on a fresh clone of commit 7855212, empty HOME, under `taskset -c 0,1` | 2 cores | 6 min 44 s | pytest 87 s (531 passed, 3 expected failures), drc 21 s, lvs 13 s, pex 17 s, spec 259 s, faults 20 s; spec holds the 360 samples of f0_mismatch and 480 runs of box_top_mismatch/schematic that end in an error, because the zin bench has no points 4 to 7 yet |
| `.ci/run` on a fresh clone of commit 7d2676b, empty HOME, under `taskset -c 0,1` | 2 cores | 4 min 25 s | pytest 67 s (571 passed, 3 expected failures), drc 15 s, lvs 9 s, pex 10 s, spec 157 s, faults 18 s (six, with rs_undamped); spec holds the 360 samples of f0_mismatch and 480 runs of box_top_mismatch/schematic that end in an error, because the zin bench has no points 4 to 7 yet |
| `.ci/run` on a fresh clone of commit af834d0, empty HOME, under `taskset -c 0,1` | 2 cores | 8 min 48 s | pytest 177 s (610 passed, 3 expected failures), 19 cells in drc 26 s, lvs 18 s and pex 20 s, spec 258 s, faults 51 s (seven, with rd_removed and sense_on_loss); pytest now holds the three overdrive rows of 1 ms and the second simulation of the first row |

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

Op+AC settings: 360 of 9,000 at 8291a06. Transients: 0 of 120 in the spec rows. The faults rd_removed and
sense_on_loss run pytest on a patched copy, one kick and three overdrive transients, so the signoff run holds
4 of 120 from af834d0.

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

## Budget in core-seconds

The three crossing corners (ss_cold, ff_hot and ff_hot_hv) raise tuning and kick's scan to eight corners and
q_vl to five,
and the box_top_mismatch row adds 480 mismatch runs of zin. Counted in settings that is more than 9,000, so
the budget is kept in core-seconds: 45 minutes on 2 cores, or 5,400 core-seconds, for the whole `.ci/run`.
The DC-state search (305 of the 435 ms of a setting, see above) runs only where a row needs it: in tuning,
which holds settings_valid over the whole grid at all eight corners, and in zin's mismatch samples. q_vl and
kick's scan take the op from the symmetric start only, at about 130 ms a setting. The varactor_shorted fault
aims at f0_high, so its re-run is the tuning bench at the five corners of that row.

Each bench runs 5 V_G × 5 V_ctrl × 13 V_L drops (20 to 80 mV in steps of 5 mV) = 325 settings a corner, the
box of `benches/controls.inc` from attempt 6 of `docs/sizing.md`.

| part | corners | settings | DC-state search | ms a setting | core-seconds |
|---|---|---|---|---|---|
| tuning | 8 | 2,600 | yes | 435 | 1,131 |
| q_vl | 5 | 1,625 | no | 130 | 211 |
| kick's scan | 8 | 2,600 | no | 130 | 338 |
| mismatch runs of zin (40 samples × points 1 to 3, and × points 4 to 7) | 3 | 840 | yes | 435 | 365 |
| varactor_shorted, re-running tuning for f0_high | 5 | 1,625 | yes | 435 | 707 |
| m34_gates_on_drains, re-running q_vl | 5 | 1,625 | no | 130 | 211 |
| ms_halved, re-running kick's scan | 8 | 2,600 | no | 130 | 338 |
| settings | | 13,515 | | | 3,301 |
| kicks and V_L steps (10 kicks of 3.4 s, each recorded for 100 ns, and 2 steps of 0.5 s a corner, 8 corners, twice with ms_halved) | 8 | 192 transients | | | 560 |
| the rest of `.ci/run` (setup, pytest, layout, drc, lvs, pex, the faults): 108 s of the 265 s at 7d2676b, on 2 cores | | | | | about 216 |
| total | | | | | about 4,080 of 5,400 |

The costs a setting are those of the schematic, measured at 43fb53d (section above), and a kick's cost is the
schematic's of attempt 6 at tt and its best-Q setting, from `analysis/kick.py` on an otherwise idle machine:
3.4 s for a record of 100 ns after the pulse (two runs), against 1.2 s for the 25 ns of the earlier kicks (one
run). On the schematic the plan fits with about 1,320 core-seconds to spare, so the settings and transients
may cost at most about 1.3 times the schematic's figures on the extracted netlist.
The review measured several times the schematic's cost on a netlist of extracted size, which does not fit.
The cost of one setting and of one kick on the extracted netlist is measured when the inductor's layout is
extracted (issue 14), before tuning, q_vl and kick are written, and the settings are made cheaper there if
they must be (for example `alter` in place of `reset`, and fewer Newton iterations in the search). The 5 mV
V_L step stays.

The ms_halved fault may change its target (design review C2). Without its kick's-scan re-run the settings
cost 2,963 core-seconds.

## Scans outside CI

`make -j5 scan` (five corners) and `make crossings` (twelve corners) run the box and the edge lines with the
DC-state search at every setting, 489 settings a corner. A corner took 5 to 9 minutes of one core of this
machine in the runs of attempts 5 and 6, depending on how many other runs shared it. They are not part of CI.

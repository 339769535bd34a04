# balind

balind is a Magic Tcl library of layout primitives for the IHP SG13G2 process. Its proof is a differential
source-degenerated active inductor, transistor only, built from sg13_lv devices at 1.2 V, which receiver teams
can place in a design instead of redrawing it. The inductor is specified in `signoff/active_inductor.limits.toml`
and the CTLE that uses it in `signoff/ctle.limits.toml`. Everything that is not met or not built yet is listed
in `signoff/pending`. The findings of the design review, with their severity, their fixes and the tests that
cover them, are listed in `doc/design_review.rst`.

## What you get

| part | files | state |
|---|---|---|
| rules | `lib/rules.tcl` | every value under its rule name in the kit's "SG13G2 Layout Rules" |
| shared pieces | `lib/draw.tcl` | grid, parameter checks, via, emit into Magic |
| quad_cc | `lib/quad_cc.tcl` | common-centroid quad with rows ABBA over BAAB (or AB over BA for odd finger groups), end dummies and optional cross-coupling (A and B see equal wiring in two rows only) |
| mirror | `lib/mirror.tcl` | devices interdigitated in one row from a pattern (one letter a finger), each with its own drain, gate and source nets, turned to share diffusion, with end dummies; a dogbone for fingers under 0.30 µm |
| varactor_array | `lib/varactor_array.tcl` | rows of MOS-capacitor units with end dummies, two halves in rows ABBA or side by side, each half in its own n-well and ring where its body is its own net |
| guard_ring | `lib/guard_ring.tcl` | closed p+ substrate ring or n+ n-well ring, contacted all round |
| own layout check | `lib/check_layout.py` | closed and contacted rings, dummies at row ends, matched centroids, mirror rows centred, varactor halves placed |
| Z_in measurement | `analysis/zin.py` | f0, Q, L and the validity test of one setting, read from an AC sweep |
| DC-state search | `benches/dc_states.inc` | the operating point and the search for a second DC state, shared by every testbench and the scan |
| zin testbench | `benches/zin.sp`, `benches/zin_post.py`, `benches/controls.inc` | Z_in at the three tuning points, for the f0_mismatch row |
| the inductor's schematic | `xschem/active_inductor.sch`, `cells/active_inductor.spice` | the chosen design of the core study and of the bias study (attempt 7), with its attempts, in `docs/sizing.md` |
| n-well estimate | `analysis/wells.py`, `benches/wells.inc` | the well capacitance of the PMOS capacitors, which extraction leaves out |
| box scan and plots | `analysis/scan.py`, `analysis/plot_scan.py` | Z_in over the control box at the five corners, and the plots of f0 and Q(2 GHz) |
| crossings | `analysis/crossings.py`, `benches/crossings.toml`, `docs/crossings.md` | the box scan at the corners that cross process, supply and temperature, for the design of f6dd5ff and each attempt of the bias |
| hand analysis | `analysis/op_values.py`, `analysis/rlc_model.py`, `docs/hand-analysis.md` | op values of every device, a, b, c, d of the RLC paper's eq. (4) and the RLC model at the tuning points |
| core study | `analysis/core_study.py`, `analysis/kick.py`, `analysis/transient.py`, `analysis/shares.py` | kicks, V_L steps and mismatch samples at the settings that the scan picks, and each device's share of the f0 spread |
| overdrive | `analysis/overdrive.py`, `benches/overdrive.toml` | a long differential current between the ports, after which the block must come back to its operating point |
| cells | `layout/cells.tcl`, `xschem/`, `cells/` | one signed-off cell for every device group of the inductor, at the sizes of `cells/active_inductor.spice` (table below) |
| C–V of the capacitor cells | `analysis/cv.py` | C of each capacitor cell at three biases, schematic against extracted (`docs/hand-analysis.md`) |
| the inductor's layout, the other testbenches, views | | not built yet (`signoff/pending`) |

## Running the flow

| command | what it does |
|---|---|
| `make` | the main job: layout, sign-off and the open list (about 6 minutes on 2 cores) |
| `make test` | the tests: pytest, tcltest, layout, netlist check, own layout check and sign-off (about 9 minutes on 2 cores) |

Both commands set themselves up on a fresh machine (`make setup` makes `.venv` from `requirements.txt`).
Most of the time goes into the sign-off run. It prints one line before it starts and is then silent for
about 4 minutes while the 360 mismatch runs of the f0_mismatch row and the 480 runs of box_top_mismatch go
(258 s in the CI run of commit af834d0 in `docs/budget.md`). CI runs `bash .ci/run`, which installs what is
missing and calls `make test`. You need the following on your machine.

| what | where | installed by `.ci/run` where missing |
|---|---|---|
| make, tclsh, patch, python3 with venv | on PATH | yes, from the system's packages |
| the Python packages of `requirements.txt` | `.venv` | yes, by `make setup` |
| magic, netgen, xschem, ngspice, klayout | on PATH | no |
| `signoff`, the project's sign-off command | on PATH | no |
| the IHP SG13G2 kit | `$PDK_ROOT/ihp-sg13g2` | no |

The last line of the sign-off run is its verdict. Only a run whose last line is `SIGNOFF PASS` is signed off.

| verdict | meaning | `make test` |
|---|---|---|
| `SIGNOFF PASS` | every check passed or had nothing to judge (N/A) | green |
| `SIGNOFF OPEN` | everything that fails is on the open list `signoff/pending` | green |
| `SIGNOFF FAIL` | a check failed that is not on the open list | red |
| `SIGNOFF ERROR` | the configuration cannot be read | red |

The single steps have targets of their own.

| target | what it does |
|---|---|
| `make layout` | draws the cells into `build/gds` and `build/mag` |
| `make netlist` | writes `cells/*.spice` from `xschem/*.sch` |
| `make check-netlist` | fails if a committed netlist differs from what xschem writes now, or `benches/wells.inc` from what `analysis/wells.py` writes |
| `make check-layout` | runs the own layout check on `build/gds` |
| `make tcltest` | runs the tcltest suites of the primitives and the Magic tests |
| `make pytest` | runs the pytest suite in `tests/` |
| `make signoff` | runs `signoff run signoff/active_inductor.toml` (with `make layout` and `make setup` first) and fails unless the verdict is PASS or OPEN |
| `make pending` | prints `signoff/pending` |
| `make scan` | scans the control box of the schematic at the five corners into `build/scan` (`make -j5 scan` runs the corners side by side) |
| `make crossings LABEL=... NOTE=...` | scans the box at tt and eleven crossing corners into `build/crossings` (five at a time, about 20 minutes on five cores), runs the kicks of `benches/crossings.toml`, and records both tables under LABEL in `docs/crossings.md` |
| `make plots` | draws `docs/scan_f0.png` and `docs/scan_q_vl.png` from the scan |
| `make zin` | runs the zin testbench on the schematic at every corner and point, without mismatch |
| `make hand` | runs the hand model at tt at the three tuning points into `build/hand` (`docs/hand-analysis.md`) |
| `make cv` | extracts the four capacitor cells and measures their C against the schematic into `build/cv/report.txt` |
| `make study` | kicks, V_L steps, mismatch samples, a sweep from 100 Hz and the M_S-halved case at the settings that the scan picks, into `build/study/report.txt` |

## Using the primitives

Start Magic with the kit's setup (`magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc`)
and source the primitives.

    source lib/quad_cc.tcl
    source lib/mirror.tcl
    source lib/varactor_array.tcl
    source lib/guard_ring.tcl
    set q [balind::quad_cc_plan {name m12 kind n w 4.0 l 0.13 nf 6 rows {AB BA}}]
    balind::quad_cc {name m12 kind n w 4.0 l 0.13 nf 6 rows {AB BA}}
    balind::guard_ring [list name m12_ring kind p box [dict get $q bbox]]
    balind::mirror {name ms kind p w 4.0 pattern AABBBBAA nets {A {d inp g vp s vdd} B {d inn g vp s vdd}}}
    balind::varactor_array {name cv kind n w 2.5 l 1.0 rows 4 cols 2 nets {ga vctrl sa s1 gb vctrl sb s2}}

Parameters are dicts with defaults (`balind::quad_cc_defaults`, `balind::mirror_defaults`,
`balind::varactor_array_defaults`, `balind::guard_ring_defaults`). A bad or missing parameter stops the
generator with a message that names it, before anything is drawn.

In a mirror each letter of the pattern is one finger. The generator turns every finger so that neighbouring
strips on one net share diffusion, and it breaks the diffusion elsewhere. An even palindrome is drawn
mirror-symmetric. The end dummies share the end strip and tie to its net, unless you give `dummy_net`, which
puts them on diffusion of their own with every terminal on that net. Use it where the end strip is a
high-impedance node, because a dummy on that net adds its gate capacitance there.

A varactor array puts its two halves in whole rows in the order ABBA, so their centroids coincide, or with
`interleave none` side by side. With `body half` each half of a p array sits in its own n-well, tied to its
source and drain net by an n+ ring. Interleaved rows would then need one well a row, and every well adds
n-well capacitance to its half's node, so C_C and C_B are drawn side by side.

### The cells

`layout/cells.tcl` draws one cell for every device group of `cells/active_inductor.spice` of attempt 4, each
inside a guard ring, and each has its own schematic in `xschem/` and netlist in `cells/`. signoff's drc, lvs
and pex pass on all of them (see `docs/budget.md` for the run). mirror_rs and mirror_rd follow the chosen
design (attempt 7). The bias of attempt 5, which attempt 7 keeps, is not drawn yet:
mirror_m1r holds M1R, which the block no longer has, mirror_rb and var_cb hold the R_B and C_B sizes of attempt
4, and the new reference devices have no cell. The rows `primitive:mirror` and `primitive:varactor_array` of
`signoff/pending` say so.

| cell | primitive | devices | pattern | ring |
|---|---|---|---|---|
| quad_m12 | quad_cc | M1, M2: 24/0.13 µm, 6 fingers | AB over BA | p+ to vss |
| quad_m34 | quad_cc | M3, M4: 56/0.13 µm, 14 fingers | AB over BA, common source | p+ to vss |
| quad_ota | quad_cc | OA, OB: 4/0.5 µm, 2 fingers | ABBA, common tail | p+ to vss |
| mirror_ms | mirror | M_S1, M_S2: 40/0.13 µm, 10 fingers | AABBAABBAABBBBAABBAA | n+ to vdd |
| mirror_load | mirror | LA, LB: 2/0.5 µm | AB | n+ to vdd |
| mirror_rs | mirror | RS1, RS2: 0.15/5 µm, gates on vss | AB, dummies on vdd | n+ to vdd |
| mirror_rd | mirror | RD1, RD2: 6/0.5 µm, 2 fingers, gates on vb3 | ABBA, dummies on vdd | n+ to vdd |
| mirror_rg | mirror | RG1, RG2: 0.15/10 µm, dogbone | AB, dummies on vg | n+ to vg |
| mirror_rb | mirror | RB1, RB2: 1/1 µm | AB, dummies on vss | p+ to vss |
| mirror_m1r | mirror | M1R: 24/0.13 µm, 6 fingers | AAAAAA | p+ to vss |
| mirror_m3r | mirror | M3R: 9/0.13 µm, 3 fingers | AAA | p+ to vss |
| mirror_fa | mirror | FA: 16/0.13 µm | A | p+ to vss |
| mirror_fb | mirror | FB: 16/4 µm | A | p+ to vss |
| mirror_sink | mirror | SA, SB: 2/0.7 µm | AB | p+ to vss |
| mirror_tail | mirror | OT: 4/0.5 µm | A | p+ to vss |
| var_cv | varactor_array | CV1, CV2: 10/1 µm, 4 units of 2.5 µm | rows ABBA, dummies on vss | p+ to vss |
| var_cc | varactor_array | CC1, CC2: 24/4 µm, 2 units of 12 µm | side by side, a well and n+ ring each | p+ to vss |
| var_cb | varactor_array | CB1, CB2: 64/3 µm, 2 units of 32 µm | side by side, a well and n+ ring each | p+ to vss |
| var_cp | varactor_array | CP: 40/2 µm, 4 units of 10 µm | 2 rows of 2 | n+ to vdd |

## The own layout check

Some layout properties that the users asked for are invisible to signoff's DRC and LVS. LVS treats a ring's
taps as wire and drops shorted dummies. `lib/check_layout.py` therefore reads the built GDS and checks them
itself.

| property | what must hold |
|---|---|
| closed rings | Every guard ring is a closed loop of tie diffusion and metal1. Every NMOS gate lies inside a closed p+ ring outside the n-well, and every PMOS gate inside a closed n+ ring in the n-well. |
| ring contacts | Neighbouring ring contacts stand at most Cnt.b1 (0.20 µm) apart, edge to edge and measured in any direction, so a gap across a corner counts. |
| end dummies | Every device row (its diffusion pieces at one height) is straight and ends in a dummy at both ends. A dummy's gate, source and drain share one net, and that net reaches a rail, a port or another device. |
| matched centroids (quad_ cells) | Every pair of interleaved matched devices (equal finger count and finger size) has its centroids within one grid step (5 nm) in x and in y, and the same number of finger sides at a diffusion end. |
| centred mirrors (mirror_ cells) | In every row, each device's centroid lies within half a finger pitch of the centre of the row's working fingers. |
| placed halves (var_ cells) | Two interleaved halves have their centroids within one grid step in x and in y. Two halves side by side hold alike fingers and are level (centroids within one grid step in y). One half passes alone. |

A dogbone (a finger narrower than its contacted strips, centred on them) counts as a straight row. The cell
family comes from the top cell's name, and a cell of no known family cannot be checked, which fails.

The command faults ring_opened, dummy_removed, mirror_unit_moved and varactor_row_moved in
`signoff/active_inductor.toml` apply a patch from `tests/faults/` to the generators, and signoff expects the
check to fail on the result.

The users also asked that two of the kit's rules, the latch-up tie distance LU.b and the wide-metal spacing,
be measured by an own script as well. This is not built, because signoff's DRC runs the kit's whole rule deck
and the project writes no check that signoff makes.

## Measuring Z_in

Every AC testbench drives 1 A AC between inn and inp and writes `z = V(inp) - V(inn)` with
`wrdata FILE z`, so each line holds the frequency, Re Z and Im Z in ohm. `analysis/zin.py` reads that file
and prints one `name = value` line per figure.

    .venv/bin/python analysis/zin.py z.txt --dc dc.txt --fine fine.txt

The sweep must contain points at exactly 10 MHz, 100 MHz and 2.0 GHz. A decade sweep from 10 MHz to 10 GHz
at 20 points a decade has the first two, and the 2.0 GHz point can be appended as a second sweep. Sweeps
appended to one file must be separated by a blank line (`echo >> FILE` between two `wrdata` calls with
`appendwrite` set), because a frequency that falls inside a sweep is an error. `--dc` takes the file of DC
states that `benches/dc_states.inc` writes, and `--fine` a linear sweep around f0 with a step of at most 0.1%
of f0.

| figure | meaning |
|---|---|
| `f0_ghz` | first frequency where Im Z falls through zero, refined from `--fine` when given, and `none` when the setting is not valid |
| `q_2ghz` | Im Z / Re Z at 2.0 GHz, `none` unless both are positive |
| `l_nh` | Im Z / ω at 100 MHz |
| `q_peak`, `fq_peak_ghz` | largest Q over the points where Im Z and Re Z are positive, and its frequency |
| `f_re_neg_ghz` | lowest swept frequency above f0 where Re Z is negative |
| `zpeak_ohm` | largest \|Z\| of the sweep |
| `re_10mhz_ohm` | Re Z at 10 MHz |
| `vs_diff_mv` | spread of V(s1) - V(s2) over the symmetric op and the ends of both forced branches |
| `valid`, `reasons` | 1 for a valid setting, else 0 and one keyword per failed condition, each followed by a `reason =` line |

A setting is valid only if Re Z is positive at 10 MHz and at f0, Im Z is positive from 100 MHz up to f0, f0
exists, `vs_diff_mv` is below 50 mV and both forced branches started at least 0.5 V from zero on the side of
their forcing. An f0 at or below 100 MHz therefore fails. One case is a known miss, held by the pytest case
`test_im_dip_between_100mhz_and_resonance`. A dip of Im Z below zero at a single point above 100 MHz is itself
the first falling crossing, so it is taken as f0 and the setting reads valid. Two latched states of equal size
and opposite sign were the other known miss while the spread was taken over \|V(s1) - V(s2)\|. The spread is
now signed, and `test_opposite_latched_states` passes. A file that cannot
be measured (missing, empty, fewer than 5 points, a garbled line, a falling frequency, a repeated frequency
with another value) stops the command with exit code 1 and a message that names the file and line. Scripted
scans import the module and call `measure()` for each setting and `extremes()` over the settings, which skips
every invalid setting and counts it in `bad_settings`.

## Finding a second DC state

A latch can hold a DC state besides the symmetric one, and an op that starts near the symmetric point can
return to it every time. On a toy latch (two cross-coupled NMOS with 10 kΩ loads) op starts from nodesets of
V(s1) − V(s2) = 0, +100 mV and −300 mV all landed within 1 mV of zero, while the latched states lie at
±1.16 V. The testbenches therefore follow branches instead of guessing starts. `benches/dc_states.inc` puts
the current source `Idc_force` from s2 to s1 of `xdut` and runs three analyses.

| analysis | what it finds |
|---|---|
| `dc Idc_force 2m 0 -200u` | the up branch: it starts with 2 mA driven into s1 and out of s2 and follows that state down to no forcing |
| `dc Idc_force -2m 0 200u` | the down branch, the same with the opposite sign |
| `op` | the state from the symmetric start, whose plot stays current for the caller's probes |

The 2 mA exceed what one side of the block carries, so each branch starts past the fold of any latch. The
file named in the variable `dc_file` receives one line per branch, with V(s1) − V(s2) at its forced start and
at its end, and one line for the symmetric op. `analysis/zin.py` reads it with `read_dc_states()`. The setting
holds one DC state only if the three end states lie within 50 mV of each other. A forced start that is not at
least 0.5 V from zero on the side of its forcing fails the setting as well (`dc_not_forced`), because a weak
forcing can leave a latch on its unstable branch, where V(s1) − V(s2) moves against the forcing. On the toy
latch a 40 µA forcing started the up branch at −0.27 V.

To use the search in a deck, set `dc_file` in a `.control` block, then `.include dc_states.inc`, and read the
symmetric op's values in the next `.control` block, as `benches/zin.sp` does. `analysis/scan.py` reads the
element and the commands from the same file and repeats the commands for every setting.
The forcing source connects to the nets s1 and s2 inside `xdut`, so an extracted netlist must keep these
labels. `tests/test_dc_states.py` runs the search in ngspice on three circuits of `tests/cases/dc_states`.

| case | states | result |
|---|---|---|
| `toy_latch.spice` | two, at ±1.16 V | `second_dc_state` |
| `degenerated_latch.spice` (5 kΩ in each source) | two, at ±0.65 V | `second_dc_state` |
| `one_state.spice` (8 kΩ in each source) | one | valid, spread 0.3 mV |

The same file also runs the old nodeset starts on the toy latch and finds all three within 1 mV of zero.

## The zin testbench

`benches/zin.sp` drives the inductor with 1 A AC between inn and inp, with 10 fF of wiring from each port to
vss, and measures Z_in at one tuning point. It includes `benches/wells.inc`, the estimated n-well capacitance
of the PMOS capacitors (see `docs/sizing.md`). The parameter `point` (1, 2 or 3, default 2, and any other
value stops the deck) selects V_G, V_ctrl and V_L from `benches/controls.inc`, which also holds the control
ranges. V_L is given there as its drop below vdd.

The DC states come from `benches/dc_states.inc`, and the AC sweeps solve their op from the symmetric start,
as its last op does. The deck writes its files into the run folder, and `benches/zin_post.py` measures them
with `analysis/zin.py`. signoff runs the post script with `.venv/bin/python`, so the figures come from the
packages of `requirements.txt`.

| file | contents |
|---|---|
| `zin_z.txt` | decade sweep from 10 MHz to 10 GHz, then the 2.0 GHz point |
| `zin_fine.txt` | 301 points from f0/1.13 to 1.13 f0 around the coarse f0, only where the decade sweep has one |
| `zin_dc.txt` | the DC states of `benches/dc_states.inc`, in V |

| figure | printed by | meaning |
|---|---|---|
| `idd_ma` | deck | VDD current at the symmetric start |
| `vgate_err_mv` | deck | larger of \|V(g1) − V_G\| and \|V(g2) − V_G\| at the symmetric start |
| `f0_coarse_hz` | deck | first falling crossing of Im Z in the decade sweep |
| `f0_ghz` | post | f0 refined from `zin_fine.txt`, printed only for a valid setting |
| `zpeak_ohm`, `l_nh`, `re_10mhz_ohm`, `vs_diff_mv` | post | as in `analysis/zin.py` |
| `q_peak`, `fq_peak_ghz`, `q_2ghz`, `f_re_neg_ghz` | post | as in `analysis/zin.py`, printed only where they exist |
| `valid` | post | 1 for a valid setting, else 0 |

An invalid setting prints no `f0_ghz`, so the f0_mismatch row fails on it, and the post script prints one
`invalid setting:` line for each failed condition into `post.log`. A missing or unreadable file, or a fine
sweep that does not bracket f0, stops the post script with exit code 1 and voids the run. The measure of
`f0_coarse_hz` fails where Im Z does not fall through zero, and the bench lists it in `may_fail`, so that
such a run still reaches the post script.

Run the bench at one corner and point with the following command.

    signoff sim signoff/active_inductor.toml zin --schematic --corner tt --samples 0 --at point=1 -j 2

Note that `--samples 0` is needed for a plain run. Without it, signoff runs the f0_mismatch row's 40 mismatch
samples at each of the three points. `--samples 3` gives a short mismatch run.

## Kicks, V_L steps and the f0 spread

`analysis/kick.py` runs one transient of the schematic at one corner and setting, with the testbench of the
scan. A kick is a 50 ps differential current pulse between the ports (60 µA by default), simulated for
100 ns after the pulse at a step of at most 5 ps during the pulse and 10 ps after it. A setting that
oscillates can fall quiet between two bursts. At the kick row of `benches/crossings.toml` without the loss
pair R_D, the kick stays within 1% of its first peak from about 20 to 40 ns after the pulse and bursts again
near 57 ns, so a 25 ns record would end in the lull (`analysis/kick.py kick` at that row on a copy of attempt 7
with `tests/faults/rd_removed.patch` applied). A V_L step raises V_L by 5 mV at 20 ns and runs for
500 ns at a step of at most 0.5 ns. `analysis/transient.py` measures both records.

    .venv/bin/python analysis/kick.py kick --corner tt --vg 1.08 --vctrl 0.0 --vl-drop 0.09 --out build/kick
    .venv/bin/python analysis/kick.py step --corner tt --vg 1.08 --vctrl 0.0 --vl-drop 0.09 --out build/step

| figure | meaning |
|---|---|
| `first_peak_mv` | largest \|V(inp) − V(inn) − its value before the kick\| from the pulse start up to the first turn after the pulse end |
| `settle_ns` | last time, from the pulse end, at which that difference exceeds 1% of the first peak, or the record length when it never settles |
| `ring_settle_ns`, `tail_settle_ns`, `tail_pct_at_20ns` | the same for the ringing and for the slow tail apart, where the tail is a moving average over one ringing period |
| `growing` | 1 when the largest swing in the last 20% of the record exceeds the largest in the 20% after the first peak |
| `cm_step_mv`, `cm_overshoot_pct`, `cm_settle_ns` | the move of the drains' common mode after a V_L step, its overshoot, and its settling into 2% of the move |
| `diff_burst_mv` | largest move of V(inp) − V(inn) during the step, to be set against 1% of a kick's first peak |

A common-mode envelope that grows after the step stops the command with an error. `make study` picks the
settings from the scan, scales each kick's pulse so that the first peak is 12 mV, and writes every figure into
`build/study/report.txt`, with an `error =` line for a run that cannot be measured.

`make crossings` also kicks the block at each [[kick]] row of `benches/crossings.toml`, and
`tests/test_kick_rows.py` runs the same rows on the schematic in `make test`: each kick must settle within the
kick_settle limit (20 ns) in its 100 ns record. The fault rd_removed of `signoff/active_inductor.toml` leaves
R_D out, and that test must fail on it.

`analysis/shares.py` measures each device's share of the f0 spread. It shifts one device at a time by its
one-sigma threshold, length, width and mobility mismatch, read from the kit's `sg13g2_moslv_mismatch.lib`,
and compares the root sum of squares with mismatch samples of the same setting.

    .venv/bin/python analysis/shares.py --corner tt --vg 0.95 --vctrl 0.54 --vl-drop 0.06 --out build/shares/tt --samples 20

## Overdrive and recovery

`analysis/overdrive.py` pushes a differential current from inn into inp for some microseconds, then leaves the
block alone and records both ports. It uses the testbench of the scan and ngspice's trapezoidal rule at a step
of at most 100 ns. Each row of `benches/overdrive.toml` gives the corner, the setting, the current, its width
and the length of the record. `make overdrive` runs every row, and `tests/test_overdrive_rows.py` runs them in
`make test`.

| figure | meaning |
|---|---|
| `drive_mv` | largest move of V(inp) − V(inn) from its value before the drive, up to the end of the drive |
| `back_mv` | largest distance of either port from its voltage before the drive, over the last tenth of the record |
| `turns` | reversals of either port over the second half of the record, each counted once the port has moved 1 mV back from its last extreme |

A row comes back when `drive_mv` is at least 100 mV, `back_mv` at most 2 mV and `turns` is 0. The first row is
ss at V_G 1.08 V, V_ctrl 0 and an 80 mV drop, with 0.5 mA for 10 µs and a 1 ms record. The fault sense_on_loss
of `signoff/active_inductor.toml` takes the sense pair R_S out and senses cm at the midpoint of the loss pair
R_D, and that test must fail on it. On that netlist the first row turns 23 times in the second half, and the
same row with Gear at a step of at most 20 ns gives the same count and a `drive_mv` within 2%
(`tests/test_overdrive_rows.py`).

    .venv/bin/python analysis/overdrive.py --out build/overdrive

## Repository

| folder | contents |
|---|---|
| `lib/` | primitives (Magic Tcl), rules, the own layout check, and `lib/tests` (tcltest) |
| `analysis/` | `zin.py`, the Z_in measurement of the AC testbenches, the box scan, its plots, the n-well estimate, the hand model and the core study |
| `benches/` | ngspice testbenches for signoff, their control settings and post scripts |
| `layout/` | scripts that draw the signed-off cells and blocks |
| `xschem/` | schematics, and `xschem/netlist.sh`, which writes `cells/*.spice` from them |
| `cells/` | SPICE netlists from xschem (generated, committed) |
| `signoff/` | sign-off configuration, the locked limits and the open list |
| `tests/` | pytest of the project's own checks, `tests/cases` (the drawn cases of the layout check and the sweep files of `zin.py`) and `tests/faults` (deliberate test bugs as patches) |
| `doc/` | `design_review.rst`, the design review table with each finding's severity, fix and test |
| `docs/` | `budget.md`, the CI budget, `sizing.md`, the chosen design and the attempts of the core study with their scans, kicks, steps and mismatch, and `hand-analysis.md`, the RLC model |

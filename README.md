# balind

balind is a Magic Tcl library of layout primitives for the IHP SG13G2 process and, as its proof, a
differential source-degenerated active inductor (transistor only, sg13_lv devices, 1.2 V) that receiver teams
can use instead of redrawing it. The plan is the project's architecture document; the specification is
`signoff/active_inductor.limits.toml` and `signoff/ctle.limits.toml`; what is not met or not built yet is
`signoff/pending`.

## Commands

    make          the main job: layout, sign-off, and the open list
    make test     the tests: pytest, tcltest, layout, netlist check, own layout check, sign-off

Both set themselves up on a fresh machine (`make setup` makes `.venv` from `requirements.txt`); CI runs
`bash .ci/run`, which installs what is missing and calls `make test`. They need, on PATH: magic, netgen,
xschem, ngspice, klayout, and `signoff`, the project's sign-off command, with the IHP SG13G2 kit under
`$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. `make test` is green on `SIGNOFF PASS`
or `SIGNOFF OPEN` (everything that fails is on the open list) and red on `SIGNOFF FAIL` or `SIGNOFF ERROR`.

Other targets: `make layout` (build/gds, build/mag), `make netlist` (cells/*.spice from xschem/*.sch),
`make check-netlist`, `make check-layout`, `make tcltest`, `make pytest`, `make signoff`, `make pending`.

## What is built

| part | files | state |
|---|---|---|
| rules | lib/rules.tcl | each value under its rule name in the kit's "SG13G2 Layout Rules" |
| shared pieces | lib/draw.tcl | grid, parameter checks, via, emit into Magic |
| quad_cc | lib/quad_cc.tcl | common-centroid quad: rows ABBA over BAAB (equal wiring for A and B in two rows only), end dummies, optional cross-coupling |
| guard_ring | lib/guard_ring.tcl | closed p+ substrate ring or n+ n-well ring, contacted all round |
| own layout check | lib/check_layout.py | rings closed and contacted, dummies at row ends, centroids |
| cells | layout/cells.tcl, xschem/, cells/ | quad_m12, quad_m34 (cross-coupled), quad_pload: provisional sizes |
| mirror, varactor_array, the inductor, benches, views | | not built yet (signoff/pending) |

## Using the primitives

In Magic (`magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc`):

    source lib/quad_cc.tcl
    source lib/guard_ring.tcl
    set q [balind::quad_cc_plan {name m12 kind n w 6.0 l 0.13 nf 8 rows {ABBA BAAB}}]
    balind::quad_cc {name m12 kind n w 6.0 l 0.13 nf 8 rows {ABBA BAAB}}
    balind::guard_ring [list name m12_ring kind p box [dict get $q bbox]]

Parameters are dicts with defaults (`balind::quad_cc_defaults`, `balind::guard_ring_defaults`); a bad or
missing one stops the generator with a message that names it, before anything is drawn.

## Layout of the repository

    lib/          primitives (Magic Tcl), rules, own layout check; lib/tests (tcltest)
    layout/       scripts that draw the signed-off cells and blocks
    xschem/       schematics; xschem/netlist.sh writes cells/*.spice from them
    cells/        SPICE netlists from xschem (generated, committed)
    signoff/      sign-off configuration, the locked limits, the open list
    tests/        pytest of the project's own checks; tests/faults (deliberate test bugs as patches)
    docs/         review table, CI budget

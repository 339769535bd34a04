# Review table

What it is: a row per finding of the plan's design review (O, L, B; shared/design-review.md) and of the
second review of the plan (issue 7, cases S1 to S5), with the test or run that shows it handled, or 'not yet'
and the part of the plan that will handle it. Reads the two reviews; each row changes with the work that handles it.

## Design review (one round, before any issue)

| id | finding, in short | handled by | status |
|---|---|---|---|
| O1 | Q at 2 GHz read at the 2 GHz setting is zero by definition | the q_vl bench (plan 4.4), order of work step 5 | not yet |
| O2 | eq. (4)'s 2C_S is a floating capacitor's half-circuit; one varactor per side takes its place | analysis/rlc_model.py and its ideal-capacitor test (plan 5.4), issue 3 | not yet |
| O3 | a MOS C_C sits near depletion; an off R_G moves the gate | C-V of C_C in the hand analysis (plan 1.4, 5.2), issues 3 and 4 | not yet |
| O4 | trnoise sized from a differential .noise run is meaningless | the supply-noise study (plan 6.1, 6.2), step 7 | not yet |
| O5 | a Verilog-A view with eq. (4) values cannot meet 10% | the view fitted to extracted Z_in (plan 8), step 10 | not yet |
| L1 | a fully-off R_G passes less than M1's gate leakage | the gate_bias row at all five corners (plan 1.4), issue 3 sizing | not yet |
| L2 | AC benches accept oscillating and latched operating points | validity tests and bad_settings (plan 4.3, 4.4), step 5 | not yet |
| L3 | `@m` probes void runs on extracted netlists | g1 g2 s1 s2 labelled in the top cell (plan 4.7), issue 5 | not yet |
| L4 | planned faults aimed at checks that cannot fail | lib/check_layout.py with the command faults `ring_opened` and `dummy_removed` in signoff/active_inductor.toml, each a patch under tests/faults/; tests/test_check_layout.py | handled for the cells of issue 2 (the quad placed off-centroid waits for the assembly, issue 5) |
| L5 | a fault whose target row is unmet fails the faults check | the locked rows `*:faults:*` of signoff/pending; the faults of issue 2 aim at the own layout check, which passes | handled for issue 2 |
| B1 | run counts ignored per-run cost on the extracted netlist | docs/budget.md, measured cost per run, issue 5 | not yet |
| B2 | V_L as an absolute voltage steps over the Q window | V_L given as V_SG (plan 1.3), benches/controls.inc, issue 3 | not yet |
| B3 | f0_high at ss has no headroom | sizing at ss for 3.5 GHz with wiring added (plan 1.5), issue 3 | not yet |
| B4 | the M3/M4 DC loop near unity gain latches under mismatch | DC loop gain at most about 0.7 (plan 1.4, 1.5), issue 3; the M3/M4 quad is drawn as a common-centroid cross-coupled quad (cell quad_m34, signed off by `make test`) | layout part only |

## Second review of the plan (issue 7)

Each case was read against the plan (architecture 4.3, 4.4, 7) and holds for it as written. None of the
benches it concerns exists yet, so none was simulated; the rule is written into the reason of the pending
row that each case guards, so that the bench is built with it.

| id | case, in short | rule for the bench | pending row | status |
|---|---|---|---|---|
| S1 | the tuning and kick grids (3 V_L points) can step over a 25 mV oscillating window | tuning and kick's scan step V_L by at most 5 mV, as q_vl does; bad_settings counts every invalid setting of that grid; the AC count of plan 10.2 is recounted (docs/budget.md) | active_inductor:spec:settings_valid, active_inductor:spec:kick_settle | not built yet |
| S2 | mismatch samples that oscillate still print f0 | zin applies the validity test of plan 4.3 and a bound on vs_diff_mv to every sample; an invalid sample prints no f0_ghz, so the row fails | active_inductor:spec:f0_mismatch | not built yet |
| S3 | kick simulates the highest Q peak, not the longest ringing | kick picks the valid setting with the longest decay time (largest phase slope \|dφ(Z)/dω\| at f0) | active_inductor:spec:kick_settle | not built yet |
| S4 | a CTLE that oscillates can pass its AC rows | ctle_ac also drives the outputs with a differential AC current and prints its figures only where Re Z > 0 at 10 MHz and at resonance | ctle:spec:peaking, ctle:spec:peak_frequency | not built yet |
| S5 | the noise row is measured at the q_vl best setting, not at the 2 GHz setting | the noise bench runs at point 2; the figure at the q_vl best setting is printed beside it under another name | active_inductor:spec:noise_in | not built yet |

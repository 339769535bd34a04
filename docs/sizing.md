# Sizing of the active inductor

The inductor is drawn in `xschem/active_inductor.sch` and netlisted into `cells/active_inductor.spice`. M1 and
M2 are the source-degenerated pair. Their gates are biased at V_G through the long PMOS R_G and coupled to the
opposite port by the PMOS capacitor C_C. M3 and M4 sit in the sources, and each gate is AC-coupled by C_B to the
opposite source and biased at vb3 through the NMOS R_B. The replica M1R and M3R makes vb3 from V_G. One NMOS
varactor C_V per side loads each source, and V_ctrl sets its bias. The PMOS loads M_S are driven by vp from the
common-mode loop. That loop senses the drain common mode through the long PMOS R_S, compares it with V_L in
the pair OA and OB after the source followers FA and FB, and holds the drain common mode near V_L, so the V_L
drop below vdd sets the loads' source-drain voltage. CP, a PMOS capacitor from vp to vdd, compensates the loop.

This page gives the chosen design of the core study (attempt 4, commit 6ee8701) and the attempts that led to
it. On the schematic, the chosen design meets f0_low, f0_high, q_2ghz, supply_current, gate_bias and
settings_valid at tt, ss and ff, has no invalid setting at any of the five corners, and settles every kick of
the study within 16 ns. It misses f0_mismatch by a factor of 1.4 to 2.5.

## Sizes

All devices are sg13_lv. W is the total width over all fingers.

| device | type | W (µm) | L (µm) | fingers | role |
|---|---|---|---|---|---|
| MS1, MS2 | PMOS | 40 | 0.13 | 10 | loads |
| M1, M2 | NMOS | 24 | 0.13 | 6 | core pair |
| M3, M4 | NMOS | 56 | 0.13 | 14 | source devices |
| CC1, CC2 | PMOS capacitor | 24 | 4 | 2 | gate coupling, n-well on g1 and g2 |
| RG1, RG2 | PMOS, gate at vss | 0.15 | 10 | 1 | gate bias resistors |
| CB1, CB2 | PMOS capacitor | 64 | 3 | 2 | M3/M4 gate coupling, n-well on s2 and s1 |
| RB1, RB2 | NMOS, gate at vb3 | 1 | 1 | 1 | M3/M4 gate bias resistors |
| CV1, CV2 | NMOS varactor | 10 | 1 | 2 | tuning |
| M1R | NMOS | 24 | 0.13 | 6 | replica of M1 |
| M3R | NMOS, diode | 9 | 0.13 | 3 | replica of M3, makes vb3 |
| RS1, RS2 | PMOS, gate at vss | 0.15 | 5 | 1 | common-mode sense |
| FA | NMOS follower | 16 | 0.13 | 1 | level shift of cm |
| FB | NMOS follower | 16 | 4 | 1 | level shift of V_L |
| SA, SB | NMOS | 2 | 0.7 | 1 | follower currents |
| OA, OB | NMOS | 4 | 0.5 | 1 | loop pair |
| LA, LB | PMOS | 2 | 0.5 | 1 | loop mirror load |
| OT | NMOS | 4 | 0.5 | 1 | loop tail |
| CP | PMOS capacitor | 40 | 2 | 4 | loop compensation, from vp to vdd |

The three groups were sized for three different jobs:

- The core (M1, M3, C_B, M_S) sets the loss. The damping that limits Q(2 GHz) next to the edge of validity is
  the series loss g_m1' − k3 g_m3. With M1 narrower, M3 wider and C_B 2.7 times larger than in the first
  attempt, k3 rose from 0.69 to 0.86 and k3 g_m3 now cancels g_m1' at point 2 (`docs/hand-analysis.md`).
- The followers set the level shift ΔV. FA is a wide, short device and FB a long one, so ΔV grows with the
  stack current about as fast as the loads' V_SD at the edge, and the edge of validity sits at a V_L drop of
  100 to 125 mV at every corner and control setting. The lowest edges lie at V_G 1.08 V, where Q(2 GHz) is
  read, so the box can end next to them.
- R_B is 1 µm wide so that its subthreshold conduction carries the gate leakage of M3 and C_B. At 0.15 µm, in
  the first attempt, it held g3 21 mV (tt) to 46 mV (ff) below vb3, which cut the stack current and made R_B
  the largest share of the f0 spread.

The replica is not a scaled copy of the stack: M1R is as wide as M1, and M3R is 1/6.2 of M3. Its ratio was set
for the stack current that f0 needs, and its mismatch is the largest share of the f0 spread (below).

### N-well capacitance

Magic does not extract the n-well junction of a PMOS capacitor, and the kit's model gives no figure for it.
The benches therefore add it as a capacitor from each well node to ground, written by `analysis/wells.py`
into `benches/wells.inc` (generated, committed). The estimate uses 0.07 fF/µm² of well area and 0.82 fF/µm of
well edge, for a well that reaches 0.62 µm past the diffusion on every side and 1 µm more on one side for the
n+ well tap. This gives 51.69 fF on g1 and g2, 92.91 fF on s1 and s2, and 49.11 fF on vdd for CP. These
figures are estimates and not kit values. They are kept out of the block netlist because the block holds no
ideal element, and every bench that uses the schematic includes `benches/wells.inc`.

## Control box and points

`benches/controls.inc` holds the box and the three tuning points. V_L is given as its drop below vdd.

| control | min | max |
|---|---|---|
| V_G | 0.80 V | 1.08 V |
| V_ctrl | 0.0 V | 1.08 V |
| V_L drop | 40 mV | 100 mV |

V_G and V_ctrl stay below 1.08 V, the lowest vdd (ss), and V_L stays at least 40 mV below vdd, so every
control is inside the supply at every corner. The V_L range has 13 steps of 5 mV.

| point | V_G (V) | V_ctrl (V) | V_L drop (mV) | f0 at tt (GHz) |
|---|---|---|---|---|
| 1 | 0.85 | 1.08 | 70 | 0.980 |
| 2 | 0.95 | 0.54 | 70 | 2.039 |
| 3 | 1.08 | 1.08 | 70 | 3.089 |


## Scan of the box

`make -j5 scan` runs `analysis/scan.py` once for each corner. Each run loops over 5 V_G × 5 V_ctrl values
with the range ends and the 13 V_L drops of the box (325 settings) inside one ngspice process, with one
thread, 10 fF of wiring from each port to vss and the well capacitors of `benches/wells.inc`. It then scans
four edge lines in V_L, from a drop of 0 to 200 mV at the four corners of the V_G × V_ctrl range (164
settings). Every setting is measured by `analysis/zin.py`, with the validity test and the DC-state search of
`benches/dc_states.inc`, and f0 is refined by a linear sweep of 401 points across ±13%. The figures below are
from `make -j5 scan` at commit 6ee8701.

| corner | bad settings | f0 min (GHz) at V_G, V_ctrl, drop | f0 max (GHz) at V_G, V_ctrl, drop | best Q(2 GHz) at V_G, V_ctrl, drop (f0) | idd max (mA) | gate error max (mV) | vs_diff max (mV) |
|---|---|---|---|---|---|---|---|
| tt | 0 | 0.688 at 0.80, 1.08, 40 mV | 3.709 at 1.08, 0.0, 100 mV | 6.48 at 1.08, 0.0, 100 mV (3.709 GHz) | 1.421 | 0.03 | 0.33 |
| ss | 0 | 0.832 at 0.80, 1.08, 40 mV | 3.791 at 1.08, 0.0, 75 mV | 12.19 at 1.08, 0.54, 100 mV (3.765 GHz) | 1.616 | 0.02 | 0.32 |
| ff | 0 | 0.629 at 0.80, 1.08, 45 mV | 3.279 at 1.08, 0.0, 100 mV | 7.32 at 1.08, 0.0, 100 mV (3.279 GHz) | 1.306 | 0.03 | 0.79 |
| sf | 0 | 0.324 at 0.80, 1.08, 45 mV | 2.577 at 1.08, 0.0, 100 mV | 1.92 at 1.08, 0.0, 100 mV (2.577 GHz) | 0.864 | 0.04 | 0.30 |
| fs | 0 | 1.090 at 0.80, 1.08, 100 mV | 4.849 at 1.08, 0.0, 80 mV | 6.47 at 1.08, 0.0, 100 mV (4.858 GHz) | 2.094 | 0.03 | 0.14 |

The edge of validity is the largest V_L drop up to which every setting of an edge line is valid. Past it the
setting fails on Re Z at f0 (the block would oscillate). Every forced branch of the DC-state search started
at least 0.5 V from zero.

| corner | V_G 0.80, V_ctrl 0 | V_G 0.80, V_ctrl 1.08 | V_G 1.08, V_ctrl 0 | V_G 1.08, V_ctrl 1.08 |
|---|---|---|---|---|
| tt | 115 mV | 110 mV | 105 mV | 105 mV |
| ss | 120 mV | 115 mV | 100 mV | 100 mV |
| ff | 105 mV | 100 mV | 105 mV | 100 mV |
| sf | 125 mV | 125 mV | 110 mV | 110 mV |
| fs | 105 mV | 105 mV | 110 mV | 110 mV |

All twenty edges lie within 100 to 125 mV, against 55 to 155 mV in the first attempt. The box ends at 100 mV,
the lowest edge (ss at V_G 1.08 V, and ff). A scratch run with 2.5 mV steps put those edges at 102.5 mV, so
the margin is 2.5 mV. Q(2 GHz) is best at V_G 1.08 V and the box top at every corner. In the same scratch run
that setting lies 7.5 mV from its edge at tt, 5 mV at ff and 2.5 mV at ss, and Q falls by about half for every
5 mV away from the edge.

![f0 against V_ctrl and V_G](scan_f0.png)

![Q(2 GHz) against the V_L drop](scan_q_vl.png)

`make plots` draws both figures from the scan tables with `analysis/plot_scan.py`, from the same scan at
commit 6ee8701. A valid setting whose Q(2 GHz) does not exist leaves a gap, so the lines at V_G 0.80 V, where
f0 stays below 2 GHz, are not drawn.

## The zin testbench at the points

`make zin` runs `signoff sim signoff/active_inductor.toml zin --schematic --samples 0` at each corner and
point. The table is from `make zin` at commit 6ee8701. Every run was valid, with a gate error of at most
0.035 mV and a vs_diff of at most 0.37 mV.

| corner | point | f0 (GHz) | idd (mA) | L at 100 MHz (nH) | peak \|Z\| (Ω) | peak Q | Q(2 GHz) |
|---|---|---|---|---|---|---|---|
| tt | 1 | 0.980 | 0.272 | 183 | 647 | 0.66 | none |
| tt | 2 | 2.039 | 0.617 | 75.7 | 657 | 1.89 | 0.023 |
| tt | 3 | 3.089 | 1.417 | 35.8 | 631 | 3.71 | 0.765 |
| ss | 1 | 1.116 | 0.343 | 178 | 794 | 0.85 | none |
| ss | 2 | 2.178 | 0.729 | 66.5 | 823 | 1.80 | 0.132 |
| ss | 3 | 3.187 | 1.614 | 34.6 | 1234 | 4.90 | 1.602 |
| ff | 1 | 0.895 | 0.274 | 244 | 790 | 0.77 | none |
| ff | 2 | 1.823 | 0.593 | 99.5 | 791 | 2.74 | none |
| ff | 3 | 2.713 | 1.302 | 46.2 | 491 | 4.83 | 0.372 |
| sf | 1 | 0.539 | 0.133 | 85.6 | 345 | 0.20 | none |
| sf | 2 | 1.314 | 0.331 | 125 | 514 | 0.85 | none |
| sf | 3 | 2.151 | 0.859 | 73.2 | 634 | 3.09 | 0.088 |
| fs | 1 | 1.447 | 0.477 | 137 | 777 | 1.41 | none |
| fs | 2 | 2.905 | 1.001 | 38.6 | 531 | 2.42 | 0.516 |
| fs | 3 | 4.046 | 2.092 | 20.9 | 512 | 4.95 | 1.387 |

Q(2 GHz) is `none` where Im Z or Re Z at 2.0 GHz is not positive. The points sit in the middle of the V_L
range, 30 to 55 mV from the edge, so their Q is far below the box's best.

## Kicks, V_L steps and mismatch samples

`make study` runs `analysis/core_study.py` on the scan tables. At every corner it picks three valid settings
of the box (the largest phase slope |dφ/dω| of Z at f0, the best Q(2 GHz) and the lowest f0) and kicks each
with a 50 ps differential current pulse, scaled so that the first peak is 12 mV. It then steps V_L by 5 mV at
the best-Q setting and at the lowest V_G, and at tt, ss and ff it runs 20 mismatch samples at point 2 and at
the best-Q setting. The figures are from `make study` at commit 6ee8701.

settle is the last time at which the difference voltage is more than 1% of the first peak away from its
value before the kick, counted from the pulse end. The tail is the part of the response left after a moving
average over one ringing period, given at 20 ns in % of the first peak.

| corner | pick | V_G, V_ctrl, drop | settle (ns) | ringing settle (ns) | tail at 20 ns (%) |
|---|---|---|---|---|---|
| tt | phase slope | 0.80, 1.08, 100 mV | 2.86 | 2.89 | 0.007 |
| tt | best Q | 1.08, 0.0, 100 mV | 2.69 | 2.69 | 0.002 |
| tt | lowest f0 | 0.80, 1.08, 40 mV | 0.73 | 0 | 0.003 |
| ss | phase slope | 1.08, 0.81, 100 mV | 8.64 | 8.64 | 0.001 |
| ss | best Q | 1.08, 0.54, 100 mV | 7.57 | 7.57 | 0.001 |
| ss | lowest f0 | 0.80, 1.08, 40 mV | 1.14 | 0 | 0.003 |
| ff | phase slope | 0.87, 0.81, 100 mV | 15.94 | 15.94 | 0.002 |
| ff | best Q | 1.08, 0.0, 100 mV | 3.66 | 3.66 | 0.002 |
| ff | lowest f0 | 0.80, 1.08, 45 mV | 0.27 | 0 | 0.003 |
| sf | phase slope | 1.08, 1.08, 100 mV | 2.33 | 2.33 | 0.003 |
| sf | best Q | 1.08, 0.0, 100 mV | 2.33 | 2.32 | 0.001 |
| sf | lowest f0 | 0.80, 1.08, 45 mV | 0.05 | 0 | 0.001 |
| fs | phase slope and lowest f0 | 0.80, 1.08, 100 mV | 6.42 | 6.41 | 0.004 |
| fs | best Q | 1.08, 0.0, 100 mV | 1.23 | 1.23 | 0.001 |

Every kick settles within 16 ns, against the limit of 20 ns, and the slow tail through the gate networks
stays below 0.01% of the first peak at 20 ns. A ringing settle of 0 means that the response does not ring.
The slowest kick is the ff phase-slope pick (f0 1.06 GHz), which leaves 4 ns of margin for the wiring that
extraction will add.

| corner | V_G, V_ctrl, drop | common-mode step (mV) | overshoot (%) | settle to 2% (ns) | differential burst (µV) |
|---|---|---|---|---|---|
| tt | 1.08, 0.0, 100 mV | 4.98 | 0.08 | 140 | 0.50 |
| tt | 0.80, 0.54, 100 mV | 4.44 | 0.08 | 81 | 0.13 |
| ss | 1.08, 0.54, 100 mV | 4.36 | 0.17 | 243 | 0.01 |
| ss | 0.80, 0.54, 100 mV | 4.26 | 0.10 | 106 | 0.03 |
| ff | 1.08, 0.0, 100 mV | 5.52 | 0.05 | 126 | 0.57 |
| ff | 0.80, 0.54, 100 mV | 4.75 | 0.06 | 42 | 0.02 |
| sf | 1.08, 0.0, 100 mV | 4.73 | 0.10 | 88 | 0.90 |
| sf | 0.80, 0.54, 100 mV | 3.60 | 0.07 | 171 | 2.63 |
| fs | 1.08, 0.0, 100 mV | 5.81 | 0.22 | 292 | 0.09 |
| fs | 0.80, 0.54, 100 mV | 4.74 | 0.09 | 81 | 0.25 |

The common-mode loop settles in 42 to 292 ns with at most 0.22% overshoot, and the differential voltage
moves by less than 2.7 µV, far below 1% of a kick's first peak. The same steps on attempt 2, before CP and
R_S were changed, rang at 15 to 20 MHz and grew at ff, sf and fs (see attempt 2 below).

| corner | setting | f0 mean (GHz) | σ/mean (%) | invalid samples |
|---|---|---|---|---|
| tt | point 2 | 2.044 | 2.12 | 0 of 20 |
| tt | best Q (1.08, 0.0, 100 mV) | 3.712 | 1.90 | 1 of 20 (Re Z at f0) |
| ss | point 2 | 2.181 | 2.35 | 0 of 20 |
| ss | best Q (1.08, 0.54, 100 mV) | 3.749 | 1.91 | 7 of 20 (Re Z at f0) |
| ff | point 2 | 1.830 | 1.84 | 0 of 20 |
| ff | best Q (1.08, 0.0, 100 mV) | 3.292 | 2.16 | 5 of 20 (Re Z at f0) |

The samples use the kit's mismatch models with seed 1 and skip the DC-state search, because M3 and M4 have no
DC loop. The best-Q settings sit 2.5 to 7.5 mV from their edge, and mismatch moves the edge by more than that in
1 to 7 of 20 samples, which then oscillate (Re Z at f0 below zero). The box top is therefore a setting that a
user can reach on a nominal part only, and the mismatch of the edge is listed in `doc/design_review.rst`
(row C5).

### Mismatch of the sign-off run

`make signoff` runs the f0_mismatch row on the schematic with 40 samples at each of tt, ss and ff and
points 1, 2 and 3. The table gives signoff's σ/mean (sample standard deviation) from `make signoff` at
commit 6ee8701. Every one of the 360 samples was valid. The limit is 0.013333.

| corner | point 1 | point 2 | point 3 |
|---|---|---|---|
| tt | 0.0328 | 0.0275 | 0.0222 |
| ss | 0.0325 | 0.0252 | 0.0183 |
| ff | 0.0290 | 0.0266 | 0.0246 |

### Where the spread comes from

`analysis/shares.py` shifts one device at a time by its one-sigma threshold, length, width and mobility
mismatch (the kit's figures, read from `sg13g2_moslv_mismatch.lib`) and reports each device's share of the f0
variance. Its root sum of squares is compared with 20 samples of the same setting. The table is from
`analysis/shares.py` at commit 6ee8701 at point 2.

| corner | root sum of squares (%) | 20 samples (%) | largest shares |
|---|---|---|---|
| tt | 2.45 | 2.12 | M3R 27%, M1R 21%, M3 21%, M4 20%, RB1 and RB2 5% each |
| ss | 2.39 | 2.35 | M3R 30%, M1R 27%, M3 21%, M4 21% |
| ff | 2.24 | 1.84 | RB1 and RB2 18% each, M3R 16%, M3 16%, M4 16%, M1R 12% |

The spread is a spread of the stack current. The mirror from the replica (M1R, M3R) to M3 and M4 carries
almost all of it, and about half of each device's share is its 2 nm length mismatch, which is 1.5% of 0.13 µm
at any width. The capacitors, M1, the loads and the loop add less than 5% together.

## Low frequency and the M_S-halved case

At tt and point 2 one AC sweep from 100 Hz to 10 GHz (`make study`) gives Re Z of 410 Ω at 100 Hz and 40 Ω at
10 MHz. Im Z is negative from 11 kHz to 8.9 MHz (−40 Ω at 1 MHz), where the coupling through C_B hands over
to the DC bias through R_B. From 100 MHz up to f0 (2.04 GHz) Im Z is positive, so the setting passes the
validity test, which starts at 100 MHz. A user who drives the block below 10 MHz sees a capacitive band there.

Halving the width of M_S (both loads, at tt and the best-Q setting) does not make the block oscillate or
lose validity: f0 moves from 3.75 to 3.83 GHz, Q(2 GHz) is 6.99 and the kick settles in 2.7 ns. The
common-mode loop lowers vp until the narrower loads carry the stack current at the same V_SD, and the edge
depends on V_SD rather than on the loads' width. The planned fault `fault:ms_halved` can therefore not fail
the kick row on this design (`doc/design_review.rst`, row C2).

## Attempts

Each attempt was scanned with `make -j5 scan` at its commit, with the box of that commit. The first attempt
(commit b5fa4ce) kept Q(2 GHz) below 0.5 at every corner, because its edges of validity spread over 55 to
155 mV and its box had to end 15 mV below the lowest one, and its f0 spread was 2.0 to 5.1%. The edges in
the tables below are listed in the order of the edge table above.

### Attempt 1: core loss and level shift (commit a16af6c)

What changed: M1 from 32 to 24 µm, M3 from 48 to 56 µm and C_B from 24 to 64 µm, which raised k3 g_m3/g_m1'
toward 1, M3R from 12 to 9 µm for more stack current, FA to 20 µm/0.13 µm and FB to 12 µm/2 µm, which make ΔV
track the loads' V_SD at the edge, and M_S from 32 to 40 µm, which keeps vp high enough for the loop's
amplifier to hold its gain at ss. The box was V_L drop 35 to 95 mV.

| corner | bad settings | f0 min (GHz) | f0 max (GHz) | best Q(2 GHz) | idd max (mA) | edges (mV) |
|---|---|---|---|---|---|---|
| tt | 0 | 0.598 | 3.170 | 7.91 | 1.242 | 100, 100, 95, 95 |
| ss | 0 | 0.793 | 3.584 | 22.7 | 1.560 | 105, 105, 95, 95 |
| ff | 4 | 0.628 | 3.263 | 4.77 | 1.366 | 95, 90, 100, 100 |
| sf | 0 | 0.244 | 2.090 | 1.29 | 0.728 | 110, 110, 95, 95 |
| fs | 0 | 1.026 | 4.490 | 4.39 | 1.988 | 95, 95, 110, 110 |

What limits it: the box top of 95 mV lies past the ff edge at V_G 0.80 V and V_ctrl 1.08 V, so four ff
settings are invalid, and f0 max at tt (3.17 GHz) has little margin. R_B (0.15 µm, nearly off) still dropped
M3's gate leakage between vb3 and g3. The share study was run on a variant of this attempt with other
followers (FA 16 µm, FB 8 µm) at V_G 0.94 V, V_ctrl 0.54 V and a 30 mV drop. It put 63% (tt) and 79% (ff) of
the f0 variance on RB1 and RB2, with a root sum of squares of 3.4% at tt and 4.0% at ff.

### Attempt 2: R_B (commit 340450e)

What changed: RB1 and RB2 from 0.15 to 1 µm wide, so that they carry the gate leakage with less than 25 mV of
drop. The stack current rose by about 15% at V_G 1.08 V, and the box was unchanged.

| corner | bad settings | f0 min (GHz) | f0 max (GHz) | best Q(2 GHz) | idd max (mA) | edges (mV) |
|---|---|---|---|---|---|---|
| tt | 0 | 0.670 | 3.592 | 6.23 | 1.438 | 100, 100, 100, 100 |
| ss | 0 | 0.806 | 3.654 | 16.2 | 1.630 | 110, 105, 95, 95 |
| ff | 7 | 0.612 | 3.173 | 4.91 | 1.330 | 95, 90, 100, 100 |
| sf | 0 | 0.314 | 2.493 | 2.46 | 0.876 | 110, 110, 100, 100 |
| fs | 0 | 1.076 | 4.708 | 4.73 | 2.116 | 95, 95, 110, 110 |

The f0 spread fell to 2.2 to 2.5% (share study at V_G 0.94 V, V_ctrl 0.54 V and a 65 mV drop: 2.46% at tt,
2.25% at ff, 2.44% at ss). What limits it: the same four to seven ff settings past the edge, and the
common-mode loop. `make study` on this design stepped V_L by 5 mV and found the loop ringing at 15 to 20 MHz,
with 149 to 405% overshoot at tt and a growing envelope at ff, sf and fs. The NMOS capacitor on vp was in
depletion wherever vp sat below about 0.4 V, and the 20 µm sense devices put a second pole at cm.

### Attempt 3: the common-mode loop, and the f0 spread (commit 6cb8484)

What changed: CP became a PMOS capacitor of 40 µm/2 µm from vp to vdd, which stays in inversion at every vp,
and R_S became 5 µm long. A series of V_L steps on attempt 2's core with CP of 10 to 80 µm and R_S of 5 to
20 µm took the overshoot from over 100% to 0.1 to 7.5% at 40 µm and 5 µm. The box became 30 to 90 mV, so that
every setting is valid.

| corner | bad settings | f0 min (GHz) | f0 max (GHz) | best Q(2 GHz) | idd max (mA) | edges (mV) |
|---|---|---|---|---|---|---|
| tt | 0 | 0.688 | 3.706 | 4.25 | 1.438 | 100, 100, 100, 100 |
| ss | 0 | 0.832 | 3.792 | 8.70 | 1.630 | 105, 105, 95, 95 |
| ff | 0 | 0.628 | 3.274 | 2.74 | 1.330 | 95, 90, 100, 100 |
| sf | 0 | 0.324 | 2.577 | 1.64 | 0.876 | 110, 110, 100, 100 |
| fs | 0 | 1.090 | 4.849 | 3.72 | 2.116 | 95, 95, 110, 110 |

`make study` at commit 1033892 on this design settled every kick within 11.6 ns and every V_L step within
330 ns with at most 1.65% overshoot, and `make signoff` gave σ/mean of 1.84 to 3.28%. What limits it: Q(2 GHz)
at tt and ff, because the box must end at the ff edge at V_G 0.80 V (90 mV) while tt and ff reach their best
Q 10 mV from their own edge at V_G 1.08 V.

The share study of this design leaves the spread in the replica mirror (M1R, M3R, M3 and M4 together more
than 85%). Three variants were tried on it, each with a scratch run of the edge lines (the scan's testbench
without the DC-state search, V_L in 5 mV steps) and `analysis/shares.py` on the edited netlist. None of them
was committed, because each lost a row that the design meets.

| variant | change | f0 spread, share study (20 samples) | what was lost |
|---|---|---|---|
| self-biased M3 | R_B from g3 to the own source s1 (M3 a diode at DC, no replica in the stack), M1 64 µm, M3 128 µm, C_B 128 µm | 1.13% tt, 1.06% ss, 1.05% ff (0.93, 0.95, 0.91%) at V_G 0.95 V, V_ctrl 0.54 V | f0 max 3.00 GHz at tt and 3.11 GHz at ss; every V_G 1.08 V setting at ff invalid (Re Z at 10 MHz below zero) |
| self-biased M3, C_B 96 µm in 4 fingers | as above with a smaller, squarer C_B | not run | f0 max 2.89 GHz at ss, best Q at the edge 4.0 to 5.2 |
| long replica | M1R and M3R at 0.26 µm (24 µm and 24 µm) | 1.95 to 2.11% with M1R 40 µm, M3R 30 µm and R_B 10 µm, on attempt 2 (1.55 to 1.86%), M3 and M4 then 78 to 83% of it | f0 max 3.04 GHz at tt, 2.67 GHz at ff: the longer replica takes more current and leaves less for the stack |
| M3 at 0.2 µm | M3 86 µm/0.2 µm, M3R 20 µm/0.2 µm, M1R 8 µm/0.2 µm, C_B 40 to 64 µm | not run | f0 at V_G 0.80 V of 1.04 to 1.24 GHz at tt and ss (f0_low fails there), best Q at the edge 2.0 to 8.0, and Re Z at 10 MHz below zero at ff with C_B 64 µm |

The self-biased M3 meets the mismatch row, because the stack current then depends on M1 and M3 in series and
no longer on a mirror, but the two gate-source voltages in series leave too little of V_G ≤ 1.08 V for the
current that f0 at ss needs. The other two keep the mirror and gain little.

### Attempt 4: edges that meet (commit 6ee8701, the chosen design)

What changed: FA to 16 µm/0.13 µm, FB to 16 µm/4 µm and the follower sinks SA and SB to 0.7 µm long. The box
became 40 to 100 mV. The followers were chosen in two steps. A DC run of 8,400 follower pairs (35 FA and 48 FB
geometries, 5 sink sizes) at the five corners and V_G of 0.80 and 1.08 V gave each pair's change of ΔV
against attempt 3, and so its expected edges. Six of the pairs with the flattest expected edges, and then six
neighbours of the best, were scanned in the loop with 2.5 mV steps (scratch runs, with CP in one finger). The chosen pair put the lowest edges at V_G 1.08 V, where Q is read, and lifted the ff edges at low V_G
that had ended attempt 3's box. Its scan, kicks, steps and mismatch are given above. In the same scratch runs a
box ending at 97.5 mV gave Q(2 GHz) of 5.18, 9.38 and 4.93 at tt, ss and ff, so the 2.5 mV of validity margin
at the box top cannot grow without losing q_2ghz at ff.

## Finger counts of the drawn cells

The layout cells take the finger counts that their primitives can draw, at equal W and L. OA and OB now have
2 fingers (a quad needs two groups a device) and CV1 and CV2 have 4 (the varactor array puts its halves in
rows ABBA, one unit a row). C_C and C_B keep 2 fingers. A trial with C_C at 8 fingers and C_B at 16, which
smaller capacitor units would need, cut C_B by 13.5% in the model (`make cv`) and brought Q(2 GHz) at tt down
to 2.74 in a scan that also took the larger well estimate of those finger counts, so it was not kept. The
scan of the kept counts is below, from `make -j5 scan` on the schematic of commit e47cd48 (run on its
netlist before the commit). The earlier table above is at 6ee8701.

| corner | bad settings | f0 min (GHz) | f0 max (GHz) | best Q(2 GHz) at V_G, V_ctrl, drop (f0) | idd max (mA) | gate error max (mV) | vs_diff max (mV) |
|---|---|---|---|---|---|---|---|
| tt | 0 | 0.689 | 3.720 | 7.30 at 1.08, 0.0, 100 mV (3.720 GHz) | 1.419 | 0.03 | 0.25 |
| ss | 0 | 0.834 | 3.802 | 14.47 at 1.08, 0.81, 100 mV (3.317 GHz) | 1.615 | 0.02 | 0.32 |
| ff | 0 | 0.630 | 3.285 | 10.31 at 1.08, 0.0, 100 mV (3.290 GHz) | 1.305 | 0.03 | 0.80 |
| sf | 0 | 0.325 | 2.587 | 2.06 at 1.08, 0.0, 100 mV (2.587 GHz) | 0.862 | 0.04 | 0.32 |
| fs | 0 | 1.092 | 4.863 | 8.96 at 1.08, 0.0, 100 mV (4.876 GHz) | 2.093 | 0.03 | 0.16 |

f0 moves by less than 0.5% and the current by less than 0.2%. Q(2 GHz) at the box top rises at every corner,
by 13% at tt and 41% at ff, because the 4-finger varactor has 12% less C_v at point 2 in the model
(`docs/hand-analysis.md`), so the same V_L drop lies nearer its edge. At the scan's 5 mV steps the lowest edge
is still 100 mV. The 2.5 mV scratch run that found the 2.5 mV margin was not repeated, so the margin of the
kept counts is not known, and a rise of Q at the box top may mean that it shrank. `make hand`, `make study`
and the zin testbench were not run again for the new counts. Their figures in this file and in
`docs/hand-analysis.md` stay those of 6ee8701.

## What limits the chosen design

- f0_mismatch misses at every corner and point: 1.83 to 3.28% against 1.33%. The mirror from the replica to
  M3 carries the spread. The self-biased M3 of attempt 3 halves it but costs f0 at ss. A design that meets
  both needs more headroom for the stack than V_G ≤ 1.08 V gives, or a bias for M3 that follows M1 without a
  mirror.
- q_2ghz is met with little margin in V_L. Q rises by about a factor of 2 for every 5 mV toward the edge, the
  box ends 2.5 mV inside the lowest edge, and mismatch moves the edge by more than that in some samples, which
  then oscillate at the box top (row C5 of `doc/design_review.rst`). Extraction will move the edges too, so
  the box must be checked again on the extracted netlist.
- The rows f0_low, f0_high, supply_current, gate_bias and settings_valid are met on the schematic, with f0 max
  3.28 GHz at ff (9% margin), f0 min 0.83 GHz at ss (17% margin) and at most 1.62 mA at tt, ss and ff. The
  slowest kick settles in 15.9 ns (ff), against 20 ns.

## How to repeat the runs

| command | run |
|---|---|
| `make -j5 scan` | the scan at all five corners into `build/scan/CORNER` |
| `make plots` | the two figures into `docs` |
| `make zin` | the zin testbench at every corner and point (about 20 s) |
| `make study` | kicks, V_L steps, mismatch samples, the sweep from 100 Hz and the M_S-halved case into `build/study/report.txt` (about 20 s after the scan) |
| `.venv/bin/python analysis/shares.py --corner tt --vg 0.95 --vctrl 0.54 --vl-drop 0.07 --out build/shares/tt --samples 20` | the share study at one corner and setting |
| `make signoff` | the sign-off run with the mismatch samples of f0_mismatch |

# Sizing of the active inductor

The inductor is drawn in `xschem/active_inductor.sch` and netlisted into `cells/active_inductor.spice`. M1 and
M2 are the source-degenerated pair. Their gates are biased at V_G through the long PMOS R_G and coupled to the
opposite port by the PMOS capacitor C_C. M3 and M4 sit in the sources, and each gate is AC-coupled by C_B to the
opposite source and biased at vb3 through the NMOS R_B. A reference current from MR and MRL, whose gates are
at V_G, is mirrored by the PMOS MP0 and MP1 into the diode M3R, which makes vb3. One NMOS varactor C_V per side
loads each source, and V_ctrl sets its bias. The PMOS loads M_S are driven by vp from the
common-mode loop. That loop senses the drain common mode through the long PMOS R_S, whose gates are at vss,
compares it with V_L in the pair OA and OB after the source followers FA and FB, and holds the drain common
mode near V_L, so the V_L drop below vdd sets the loads' source-drain voltage. CP, a PMOS capacitor from vp to
vdd, compensates the loop. R_D, a second PMOS pair with its gates on vb3, loads the ports with a loss of its
own. Its midpoint dmid connects to nothing else, so the loss does not pull the sensed common mode toward the
higher port when a large signal drives the ports apart.

This page gives the chosen design (attempt 7: attempt 6 with the common-mode sense and the port loss in
separate pairs, commit 7e67f4a) and the attempts that led to it. Every run named "on attempt 7" ran on the
tree of that commit.
The chosen design has no invalid setting on the schematic at the five corners, at the crossings ss_cold,
ff_hot and ff_hot_hv of the specification or at the other crossings of `docs/crossings.md`. It meets f0_low,
f0_high and supply_current on the schematic at the five corners where the specification holds them (tt, ss,
ff, ss_cold and ff_hot), and gate_bias at all eight corners. After each row of `benches/overdrive.toml`, a
differential current of up to 1 mA for microseconds, it comes back to its operating point (see Overdrive
below). The parasitics of the drawn cells lower f0 enough
that f0_high is already missed at ss and ss_cold by the block assembled from those cells, before any top-level
wiring (a run reported in issue 32; no bench of this project assembles the cells yet). On the schematic the
chosen design misses q_2ghz (Q(2 GHz) of about 2 at the box top) and f0_mismatch. Attempt 4 (commit 6ee8701)
met q_2ghz on the schematic at the five corners but stopped working at the crossings.

## Sizes

All devices are sg13_lv. W is the total width over all fingers.

| device | type | W (µm) | L (µm) | fingers | role |
|---|---|---|---|---|---|
| MS1, MS2 | PMOS | 40 | 0.13 | 10 | loads |
| M1, M2 | NMOS | 24 | 0.13 | 6 | core pair |
| M3, M4 | NMOS | 56 | 0.13 | 14 | source devices |
| CC1, CC2 | PMOS capacitor | 24 | 4 | 2 | gate coupling, n-well on g1 and g2 |
| RG1, RG2 | PMOS, gate at vss | 0.15 | 10 | 1 | gate bias resistors |
| CB1, CB2 | PMOS capacitor | 52 | 3 | 2 | M3/M4 gate coupling, n-well on s2 and s1 |
| RB1, RB2 | NMOS, gate at vbr | 0.3 | 4 | 1 | M3/M4 gate bias resistors |
| CV1, CV2 | NMOS varactor | 10 | 1 | 4 | tuning |
| MR | NMOS, gate at vg | 0.48 | 0.13 | 1 | reference, top of the V_G range |
| MRL | NMOS, gate at vg | 0.4 | 2 | 1 | reference, bottom of the V_G range |
| MP0, MP1 | PMOS | 20 | 0.5 | 4 | reference mirror, diode MP0 on nref |
| M3R | NMOS, diode | 9 | 0.13 | 3 | replica of M3, makes vb3 |
| MP2 | PMOS | 0.15 | 8 | 1 | small copy of the reference current for MX |
| MX | NMOS, diode, source on vb3 | 4 | 1 | 1 | makes vbr, the gate of R_B |
| RS1, RS2 | PMOS, gate at vss | 0.15 | 5 | 1 | common-mode sense |
| RD1, RD2 | PMOS, gate at vb3 | 6 | 0.5 | 2 | port loss, midpoint dmid |
| FA | NMOS follower | 16 | 0.13 | 1 | level shift of cm |
| FB | NMOS follower | 16 | 4 | 1 | level shift of V_L |
| SA, SB | NMOS | 2 | 0.7 | 1 | follower currents |
| OA, OB | NMOS | 4 | 0.5 | 1 | loop pair |
| LA, LB | PMOS | 2 | 0.5 | 1 | loop mirror load |
| OT | NMOS | 4 | 0.5 | 1 | loop tail |
| CP | PMOS capacitor | 40 | 2 | 4 | loop compensation, from vp to vdd |

The groups were sized for different jobs:

- The core (M1, M3, C_B, M_S) sets the loss. The damping that limits Q(2 GHz) next to the edge of validity is
  the series loss g_m1' − k3 g_m3. With M1 narrower, M3 wider and C_B 2.7 times larger than in the first
  attempt, k3 rose from 0.69 to 0.86 and k3 g_m3 cancelled g_m1' at point 2 (`docs/hand-analysis.md`,
  attempt 4). Attempt 5 took C_B back to 52 µm, because at −40 °C k3 g_m3 exceeded g_m1' at V_G 1.08 V; the
  reviewer's probe put k3 at 0.82 at 2 GHz.
- The followers set the level shift ΔV. FA is a wide, short device and FB a long one, so ΔV grows with the
  stack current about as fast as the loads' V_SD at the edge, and the edge of validity sits at a V_L drop of
  100 to 125 mV at the five corners. Over temperature it follows too fast: the edges lie at 85 to 95 mV at
  ff_hot and 135 to 140 mV at ss_cold.
- The bias (attempt 5) sets the stack current from V_G through one threshold. MR is short, and near V_G
  1.08 V it runs close to its temperature-flat point, so the current at the top of the range moves little
  with temperature. MRL is long, and it carries most of the current at the bottom of the range, where a long
  device spreads less over temperature than a short one. MP1 copies the reference 1:1 into M3R, which is
  1/6.2 of M3.
- R_D adds a loss across the ports. Each device conducts 340 µS from its drain at tt and point 2, 416 µS at
  point 1 and 288 µS at point 3 (`make hand`), against the core's gain, which grows with the stack current,
  so the loss weighs most at low V_G. Its V_SG is the drains' level less vb3, so it also grows with the
  supply, and vb3 falls as temperature rises. The edges of validity at V_G 0.55 V therefore lie 10 to 80 mV
  above those at V_G 1.08 V at the five corners (edge tables below and `docs/crossings.md`). With its channel
  capacitance, 15.4 fF a device at point 2 (`make hand`), R_D lowers f0 by 3 to 5% at the same setting.
- R_S only senses. Its gates at vss give it about 0.5 V more V_SG than R_D, so it keeps conducting from the
  lower port when the ports are driven apart, and the common-mode loop holds their mean near its target. In a
  scratch run of the first row of `benches/overdrive.toml`, cm stayed within 21 mV of the ports' mean while
  they were up to 0.29 V apart. R_S conducts 2.9 µS a device and adds 3.2 fF to each port at point 2
  (`make hand`).
- R_B must carry the gate leakage of M3 and C_B at −40 °C and stay nearly open at 125 °C. Its gate is on vbr,
  the gate of the diode MX, which carries MP2's current, a fixed fraction (about 1/2,000) of the reference.
  R_B's conductance then follows that current and not a threshold. At V_GS = 0 (attempt 4) R_B was about
  1 TΩ at ss_cold, and the leakage pulled g3 87 to 113 mV below vb3.

MR and MRL are small devices, and together with M3R they now carry most of the f0 spread (below, and
`doc/design_review.rst`, row V1). The mismatch study sizes them.

### N-well capacitance

Magic does not extract the n-well junction of a PMOS capacitor, and the kit's model gives no figure for it.
The benches therefore add it as a capacitor from each well node to ground, written by `analysis/wells.py`
into `benches/wells.inc` (generated, committed). The estimate uses 0.07 fF/µm² of well area and 0.82 fF/µm of
well edge, for a well that reaches 0.62 µm past the diffusion on every side and 1 µm more on one side for the
n+ well tap. This gives 51.69 fF on g1 and g2, 79.01 fF on s1 and s2 for C_B of 52 µm, and 49.11 fF on vdd for
CP. These figures are estimates and not kit values. They are kept out of the block netlist because the block
holds no ideal element, and every bench that uses the schematic includes `benches/wells.inc`.

## Control box and points

`benches/controls.inc` holds the box and the three tuning points. V_L is given as its drop below vdd.

| control | min | max |
|---|---|---|
| V_G | 0.55 V | 1.08 V |
| V_ctrl | 0.0 V | 1.08 V |
| V_L drop | 20 mV | 80 mV |

V_G and V_ctrl stay below 1.08 V, the lowest vdd (ss), and V_L stays at least 20 mV below vdd, so every
control is inside the supply at every corner. The V_L range has 13 steps of 5 mV. Both ends of the V_G range
are set by the crossings: at 0.55 V the block at ss_cold carries 0.064 mA, just enough for f0 above 100 MHz,
while f0 at ff_hot is 0.955 GHz, below 1 GHz. The top of the V_L range lies 20 mV inside the lowest edge of
the scans, 100 mV at ff_hot and ff_hot_hv (edge tables below and `docs/crossings.md`).

| point | V_G (V) | V_ctrl (V) | V_L drop (mV) | f0 at tt (GHz) |
|---|---|---|---|---|
| 1 | 0.66 | 1.08 | 50 | 1.011 |
| 2 | 0.80 | 0.54 | 50 | 2.022 |
| 3 | 0.90 | 0.54 | 50 | 2.949 |

The points sit in the middle of the V_L range. The f0 figures of the table are for the schematic, from
`make zin` on attempt 7. The points were set on attempt 6, whose f0 at tt was about 1% higher.

## Scan of the box

`make -j5 scan` runs `analysis/scan.py` once for each corner. Each run loops over 5 V_G × 5 V_ctrl values
with the range ends and the 13 V_L drops of the box (325 settings) inside one ngspice process, with one
thread, 10 fF of wiring from each port to vss and the well capacitors of `benches/wells.inc`. It then scans
four edge lines in V_L, from a drop of 0 to 200 mV at the four corners of the V_G × V_ctrl range (164
settings). Every setting is measured by `analysis/zin.py`, with the validity test and the DC-state search of
`benches/dc_states.inc`, and f0 is refined by a linear sweep of 401 points across ±13%. The scan also prints
the largest g3 sag (vb3 − g3 or vb3 − g4, the gate error that the leakage leaves across R_B) and the top of
the capacitive band (the highest frequency below f0 at which Im Z is not positive). The figures below are
from `make -j5 scan` on attempt 7.

| corner | bad settings | f0 min (GHz) at V_G, V_ctrl, drop | f0 max (GHz) at V_G, V_ctrl, drop | best Q(2 GHz) at V_G, V_ctrl, drop (f0) | idd max (mA) | gate error max (mV) | vs_diff max (mV) | g3 sag max (mV) | band top (MHz) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0.491 at 0.55, 1.08, 20 mV | 4.596 at 1.08, 0.0, 80 mV | 2.01 at 1.08, 0.0, 80 mV (4.596 GHz) | 2.062 | 0.03 | 0.25 | 0.77 | 22.4 |
| ss | 0 | 0.374 at 0.55, 1.08, 20 mV | 3.311 at 1.08, 0.0, 80 mV | 1.56 at 1.08, 0.0, 80 mV (3.311 GHz) | 1.409 | 0.02 | 0.25 | 0.76 | 14.1 |
| ff | 0 | 0.764 at 0.55, 1.08, 20 mV | 5.925 at 1.08, 0.0, 80 mV | 1.86 at 1.08, 0.0, 80 mV (5.925 GHz) | 2.917 | 0.06 | 0.06 | 0.28 | 35.5 |
| sf | 0 | 0.364 at 0.55, 1.08, 20 mV | 4.302 at 1.08, 0.0, 80 mV | 1.76 at 1.08, 0.0, 80 mV (4.302 GHz) | 1.849 | 0.05 | 0.41 | 1.75 | 20.0 |
| fs | 0 | 0.642 at 0.55, 1.08, 20 mV | 4.918 at 1.08, 0.0, 80 mV | 2.04 at 1.08, 0.0, 80 mV (4.918 GHz) | 2.273 | 0.03 | 0.08 | 0.38 | 25.1 |

The edge of validity is the largest V_L drop up to which every setting of an edge line is valid. Past it the
setting fails on Re Z at f0 (the block would oscillate). Every forced branch of the DC-state search started
at least 0.5 V from zero.

| corner | V_G 0.55, V_ctrl 0 | V_G 0.55, V_ctrl 1.08 | V_G 1.08, V_ctrl 0 | V_G 1.08, V_ctrl 1.08 |
|---|---|---|---|---|
| tt | 170 mV | 150 mV | 115 mV | 115 mV |
| ss | 165 mV | 150 mV | 110 mV | 110 mV |
| ff | 160 mV | 145 mV | 130 mV | 130 mV |
| sf | 200 mV or more | 200 mV or more | 120 mV | 120 mV |
| fs | 135 mV | 125 mV | 120 mV | 115 mV |

At these five corners the edges at V_G 1.08 V lie within 110 to 130 mV, and those at V_G 0.55 V, where R_D's
loss weighs most, 10 to 80 mV higher. The crossings spread them further: 100 to 115 mV at ff_hot and
ff_hot_hv and 135 mV to 200 mV or more at ss_cold and ss_cold_hv (`docs/crossings.md`). Inside the box a
scratch probe on attempt 6 (Re Z at f0 along V_L in 2.5 mV steps at five V_G values, without the DC-state
search) put the lowest edge at 90 mV, at ff_hot_hv with V_G 0.68 or 0.82 V and V_ctrl 1.08 V. It was not
repeated on attempt 7, whose edges on the scan's lines lie within 5 mV of attempt 6's. The box ends at 80 mV, so it
sits 30 to 50 mV inside the edges at V_G 1.08 V of the five corners, and Q(2 GHz) at the box top is only
about 2. Q falls by about half for every 5 mV away from the edge (attempt 4), so a box that ends
within 5 mV of each corner's edge would need a level shift that tracks temperature (row V2 of
`doc/design_review.rst`).

![f0 against V_ctrl and V_G](scan_f0.png)

![Q(2 GHz) against the V_L drop](scan_q_vl.png)

`make plots` draws both figures from the scan tables with `analysis/plot_scan.py`, from the same scan of
attempt 7. A valid setting whose Q(2 GHz) does not exist leaves a gap, so the lines at V_G 0.55 V, where
f0 stays below 2 GHz, are not drawn.

## The zin testbench at the points

`make zin` runs `signoff sim signoff/active_inductor.toml zin --schematic --samples 0` at each corner and
point. The table is from `make zin` on attempt 7. Every run was valid, with a gate error of at most 0.024 mV
and a vs_diff of at most 0.44 mV.

| corner | point | f0 (GHz) | idd (mA) | L at 100 MHz (nH) | peak \|Z\| (Ω) | peak Q | Q(2 GHz) |
|---|---|---|---|---|---|---|---|
| tt | 1 | 1.011 | 0.315 | 63.2 | 292 | 0.31 | none |
| tt | 2 | 2.022 | 0.725 | 50.1 | 316 | 0.92 | 0.007 |
| tt | 3 | 2.949 | 1.142 | 27.8 | 315 | 1.26 | 0.352 |
| ss | 1 | 0.781 | 0.235 | 96.1 | 446 | 0.29 | none |
| ss | 2 | 1.530 | 0.523 | 75.6 | 485 | 0.71 | none |
| ss | 3 | 2.143 | 0.806 | 51.2 | 516 | 1.07 | 0.072 |
| ff | 1 | 1.362 | 0.487 | 62.9 | 220 | 0.53 | none |
| ff | 2 | 2.696 | 1.069 | 29.5 | 220 | 1.08 | 0.180 |
| ff | 3 | 3.929 | 1.645 | 14.5 | 205 | 1.24 | 0.555 |
| sf | 1 | 0.856 | 0.249 | 37.7 | 199 | 0.19 | none |
| sf | 2 | 1.824 | 0.607 | 52.7 | 243 | 0.76 | none |
| sf | 3 | 2.700 | 0.985 | 32.7 | 258 | 1.23 | 0.207 |
| fs | 1 | 1.190 | 0.395 | 83.2 | 389 | 0.49 | none |
| fs | 2 | 2.278 | 0.863 | 43.1 | 358 | 1.06 | 0.105 |
| fs | 3 | 3.264 | 1.318 | 23.2 | 353 | 1.33 | 0.540 |

Q(2 GHz) is `none` where Im Z or Re Z at 2.0 GHz is not positive. The points sit 30 mV below the box top,
so their Q is far below the box's best. A point moves more over the corners than in attempt 4 (1.53 to
2.70 GHz for point 2), because at low V_G the reference current still follows one threshold.

## Kicks, V_L steps and mismatch samples

`make study` runs `analysis/core_study.py` on the scan tables. At every corner it picks three valid settings
of the box (the largest phase slope |dφ/dω| of Z at f0, the best Q(2 GHz) and the lowest f0) and kicks each
with a 50 ps differential current pulse, scaled so that the first peak is 12 mV. It then steps V_L by 5 mV at
the best-Q setting and at the lowest V_G, and at tt, ss and ff it runs 20 mismatch samples at point 2 and at
the best-Q setting. The figures are from `make study` on attempt 7, with every kick recorded for 100 ns after
the pulse.

settle is the last time at which the difference voltage is more than 1% of the first peak away from its
value before the kick, counted from the pulse end. The tail is the part of the response left after a moving
average over one ringing period, given at 20 ns in % of the first peak.

| corner | pick | V_G, V_ctrl, drop | settle (ns) | ringing settle (ns) | tail at 20 ns (%) |
|---|---|---|---|---|---|
| tt | phase slope | 0.68, 0.54, 80 mV | 0.62 | 0.96 | 0.004 |
| tt | best Q | 1.08, 0.0, 80 mV | 0.52 | 0.53 | 0.006 |
| tt | lowest f0 | 0.55, 1.08, 20 mV | 0.06 | 0 | 0.001 |
| ss | phase slope | 1.08, 1.08, 80 mV | 0.92 | 0.91 | 0.003 |
| ss | best Q | 1.08, 0.0, 80 mV | 0.90 | 0.89 | 0.003 |
| ss | lowest f0 | 0.55, 1.08, 20 mV | 0.10 | 0 | 0.000 |
| ff | phase slope | 0.55, 0.54, 80 mV | 1.07 | 0 | 0.004 |
| ff | best Q | 1.08, 0.0, 80 mV | 0.26 | 0.26 | 0.016 |
| ff | lowest f0 | 0.55, 1.08, 20 mV | 0.43 | 0 | 0.002 |
| sf | phase slope | 0.68, 0.81, 80 mV | 0.96 | 0 | 0.004 |
| sf | best Q | 1.08, 0.0, 80 mV | 0.47 | 0.47 | 0.006 |
| sf | lowest f0 | 0.55, 1.08, 20 mV | 0.05 | 0 | 0.000 |
| fs | phase slope | 0.55, 0.54, 80 mV | 1.09 | 0 | 0.002 |
| fs | best Q | 1.08, 0.0, 80 mV | 0.49 | 0.50 | 0.007 |
| fs | lowest f0 | 0.55, 1.08, 20 mV | 0.71 | 0 | 0.001 |

Every kick settles within 1.1 ns, against the limit of 20 ns, because the box ends 30 mV or more inside the
edges of the five corners and every setting is well damped. A ringing settle of 0 means that the response does
not ring. The slow tail through the gate networks stays below 0.02% of the first peak at 20 ns.

| corner | V_G, V_ctrl, drop | common-mode step (mV) | overshoot (%) | settle to 2% (ns) | differential burst (µV) |
|---|---|---|---|---|---|
| tt | 1.08, 0.0, 80 mV | 4.23 | 0.13 | 229 | 0.01 |
| tt | 0.55, 0.54, 80 mV | 3.17 | 0.07 | 160 | 0.01 |
| ss | 1.08, 0.0, 80 mV | 3.80 | 0.21 | 275 | 0.04 |
| ss | 0.55, 0.54, 80 mV | 2.48 | 0.07 | 235 | 0.01 |
| ff | 1.08, 0.0, 80 mV | 4.25 | 0.12 | 235 | 0.03 |
| ff | 0.55, 0.54, 80 mV | 3.82 | 0.09 | 103 | 0.02 |
| sf | 1.08, 0.0, 80 mV | 4.24 | 0.09 | 172 | 0.00 |
| sf | 0.55, 0.54, 80 mV | 1.62 | 0.10 | 276 | 0.02 |
| fs | 1.08, 0.0, 80 mV | 2.95 | 0.36 | 344 | 0.02 |
| fs | 0.55, 0.54, 80 mV | 3.96 | 0.07 | 90 | 0.03 |

The common-mode loop settles in 90 to 344 ns with at most 0.36% overshoot, and the differential voltage moves
by less than 0.1 µV. The common-mode step is smaller than the 5 mV of V_L where the loop runs near the end of
its range (1.62 mV at sf and V_G 0.55 V). The same steps on attempt 2, before CP and R_S were changed, rang at
15 to 20 MHz and grew at ff, sf and fs (see attempt 2 below).

| corner | setting | f0 mean (GHz) | σ/mean (%) | invalid samples |
|---|---|---|---|---|
| tt | point 2 | 1.997 | 5.58 | 0 of 20 |
| tt | best Q (1.08, 0.0, 80 mV) | 4.554 | 4.13 | 0 of 20 |
| ss | point 2 | 1.511 | 5.44 | 0 of 20 |
| ss | best Q (1.08, 0.0, 80 mV) | 3.283 | 4.06 | 0 of 20 |
| ff | point 2 | 2.661 | 5.45 | 0 of 20 |
| ff | best Q (1.08, 0.0, 80 mV) | 5.870 | 3.93 | 0 of 20 |

The samples use the kit's mismatch models with seed 1 and skip the DC-state search, because M3 and M4 have no
DC loop. Every sample is valid at the box top, which lies 30 to 50 mV inside the edges at these corners. The
spread is more than twice that of attempt 4 (1.84 to 2.35% at point 2), because MR and MRL are small devices
and M3R now takes a fixed current (row V1 of `doc/design_review.rst`).

### Mismatch of the sign-off run

`make signoff` runs the f0_mismatch row on the schematic with 40 samples at each of tt, ss and ff and
points 1, 2 and 3. The table gives signoff's σ/mean (sample standard deviation) from `make signoff` on
attempt 7. Every one of the 360 samples was valid. The limit is 0.013333.

| corner | point 1 | point 2 | point 3 |
|---|---|---|---|
| tt | 0.0559 | 0.0388 | 0.0353 |
| ss | 0.0607 | 0.0376 | 0.0332 |
| ff | 0.0514 | 0.0384 | 0.0326 |

Attempt 4 gave 0.0183 to 0.0328 in the same run, so the new bias doubled the spread.

### Where the spread comes from

`analysis/shares.py` shifts one device at a time by its one-sigma threshold, length, width and mobility
mismatch (the kit's figures, read from `sg13g2_moslv_mismatch.lib`) and reports each device's share of the f0
variance. Its root sum of squares is compared with 20 samples of the same setting. The table is from
`analysis/shares.py` on attempt 7 at point 2 (the command at the end of this page).

| corner | root sum of squares (%) | 20 samples (%) | largest shares |
|---|---|---|---|
| tt | 5.23 | 5.58 | MR 47%, M3R 42%, M3 and M4 5% each |
| ss | 5.03 | 5.44 | MR 45%, M3R 43%, M3 and M4 5% each |
| ff | 5.15 | 5.45 | MR 46%, M3R 43%, M3 and M4 4% each |

The spread is a spread of the stack current, as in attempt 4, where the replica mirror (M1R, M3R, M3 and M4)
carried more than 85% of it. Now MR alone carries almost half. At 0.48 µm by 0.13 µm its threshold sigma is
15.6 mV, which moves f0 by 3.5% at tt. M3R moves f0 by 2.9% for its threshold and 1.8% for its length. It takes
a fixed current from the mirror, while in attempt 4 M1R above it degenerated it. MRL and the PMOS mirror add
less than 2% together.

## Low frequency and the M_S-halved case

At tt and point 2 one AC sweep from 100 Hz to 10 GHz (`make study` on attempt 7) gives Re Z of 239 Ω at
100 Hz and 60 Ω at 10 MHz. Im Z is negative from 63 kHz to about 10 MHz (−38 Ω at 1 MHz, −0.5 Ω at 10 MHz),
where the coupling through C_B hands over to the DC bias through R_B. From 100 MHz up to f0 (2.02 GHz) Im Z
is positive, so the setting passes the validity test, which starts at 100 MHz. R_B now conducts more at high
current, so the band reaches higher at V_G 1.08 V: its top is 14 to 36 MHz over the box at the five corners
(scan above). A user who drives the block below about 40 MHz sees a capacitive band there.

Halving the width of M_S (both loads, at tt and the best-Q setting) does not make the block oscillate or
lose validity: f0 moves from 4.60 to 4.80 GHz, Q(2 GHz) is 3.96 and the kick settles in 1.3 ns. The
common-mode loop lowers vp until the narrower loads carry the stack current at the same V_SD, and the edge
depends on V_SD rather than on the loads' width. The planned fault `fault:ms_halved` can therefore not fail
the kick row on this design (`doc/design_review.rst`, row C2).

## Overdrive

A large differential signal can drive the ports apart for microseconds, and the block must then come back to
its operating point. `make overdrive` runs the rows of `benches/overdrive.toml` with the rules of the README
(each port within 2 mV of its voltage before the drive over the last tenth of a 1 ms record, and no turn of
either port in its second half). The table is from `make overdrive` on attempt 7.

| row | corner | V_G, V_ctrl, drop | drive | drive_mv | back_mv | turns |
|---|---|---|---|---|---|---|
| 1 | ss | 1.08, 0.0, 80 mV | 0.5 mA for 10 µs | 302.5 | 0.0008 | 0 |
| 2 | ss | 1.08, 1.08, 80 mV | −1 mA for 1 µs | 371.0 | 0.0007 | 0 |
| 3 | ff_hot_hv | 0.55, 1.08, 80 mV | 0.5 mA for 10 µs | 846.0 | 0.0000 | 0 |

A scratch sweep of `analysis/overdrive.py` with the same rules ran 576 cases: the eight corners of the
specification and the eight crossings of `docs/crossings.md`, V_G 0.55, 0.80 and 1.08 V, V_ctrl 0 and
1.08 V, drops of 20 and 80 mV, and three drives (0.5 mA for 10 µs, −1 mA for 1 µs and 2 mA for 10 µs). No
port turned in the second half of any record.

- The 384 cases of the two smaller drives came back within 0.013 mV. In 44 of them the 0.5 mA drive split
  the ports by only 61 to 99 mV, less than the 100 mV that a row needs, mostly at a 20 mV drop.
- Of the 192 cases of 2 mA, 189 came back within 1.1 mV. That drive pushes the ports up to 2.3 V apart, past
  both rails. At ss with V_G 0.55 V and an 80 mV drop (both ends of V_ctrl) it charges C_B so far that g3
  returns through R_B, which conducts least at the bottom of the V_G range, and the ports were still 8.3 and
  8.6 mV off at 1 ms. They crept back without a turn, and a scratch run of 4 ms at V_ctrl 0 had them within
  0.1 mV of the operating point by 2 ms.
- One case, tt_hot with V_G 1.08 V, V_ctrl 0, an 80 mV drop and 2 mA, stopped during the drive on ngspice's
  "timestep too small" at g1. The same case with Gear at a step of at most 100 ns, or the trapezoidal rule at
  20 ns, came back within 0.0001 mV.

Scratch runs that held the ports at 1.08 and 0.2 V, or g1 at 0 V and g2 at 1.08 V, for 1 µs and then let go
came back as well, at tt, ss, ff, ss_cold and ff_hot_hv with V_G 0.55 and 1.08 V, both ends of V_ctrl and an
80 mV drop. On attempt 6 the four such runs at ss with V_G 1.08 V ended with the ports 0.82 to 0.95 V apart,
three of them still swinging by about 2 V in the second half, and so did the run at ss_cold with V_G and
V_ctrl at 1.08 V and the ports held.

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

### Attempt 4: edges that meet (commit 6ee8701)

What changed: FA to 16 µm/0.13 µm, FB to 16 µm/4 µm and the follower sinks SA and SB to 0.7 µm long. The box
became 40 to 100 mV. The followers were chosen in two steps. A DC run of 8,400 follower pairs (35 FA and 48 FB
geometries, 5 sink sizes) at the five corners and V_G of 0.80 and 1.08 V gave each pair's change of ΔV
against attempt 3, and so its expected edges. Six of the pairs with the flattest expected edges, and then six
neighbours of the best, were scanned in the loop with 2.5 mV steps (scratch runs, with CP in one finger). The chosen pair put the lowest edges at V_G 1.08 V, where Q is read, and lifted the ff edges at low V_G
that had ended attempt 3's box. Its scan, kicks, steps and mismatch are given above. In the same scratch runs a
box ending at 97.5 mV gave Q(2 GHz) of 5.18, 9.38 and 4.93 at tt, ss and ff, so the 2.5 mV of validity margin
at the box top cannot grow without losing q_2ghz at ff.

### Attempt 5: the bias over temperature (commit 7855212)

Attempt 4 met its rows at the five corners only because they pair slow with hot and fast with cold, where the
threshold shifts of process and temperature cancel. At the crossings it failed: 130 of 325 settings invalid
and 0.17 mA at ss_cold, 4.80 mA and no valid V_L drop at V_G 1.08 V at ff_hot (`docs/crossings.md`, label
f6dd5ff). Its replica current followed V_G less two thresholds, and R_B at V_GS = 0 was about 1 TΩ at
−40 °C, so the gate leakage pulled g3 87 to 113 mV below vb3.

What changed: M1R left the stack. MR and MRL, with their gates on V_G, draw the reference current into the
PMOS diode MP0, and MP1 copies it into M3R. R_B's gate moved to vbr, made by the diode MX from MP2's small
copy of the reference, and R_B became 0.3/4 µm. C_B went from 64 to 52 µm. The box became V_G 0.55 to
1.08 V and a V_L drop of 20 to 80 mV. Two candidates came first. Each was scanned with `analysis/scan.py` at
the five corners and recorded with `analysis/crossings.py run --from` at the crossings, on the box of
attempt 5, and both are in `docs/crossings.md` (labels attempt 5a and attempt 5b). Both were scanned with
the well capacitors of C_B at 52 µm, which for 5a is 14 fF less on s1 and s2 than its own C_B at 64 µm.

| candidate | bad settings at tt / ss / ff / sf / fs | bad settings at the crossings | highest f0 min (GHz) | lowest f0 max (GHz) | idd max (mA) | best Q(2 GHz) at tt / ss / ff |
|---|---|---|---|---|---|---|
| 5a | 0 / 0 / 65 / 65 / 0 | ss_cold 195, ss_cold_hv 195, tt_cold 110, sf_cold 195, fs_cold 65 | 0.995 (ff_hot) | 0.84 (ss_cold_hv) | 3.010 (ff) | 3.37 / 2.63 / 2.09 |
| 5b | 0 / 0 / 0 / 0 / 0 | ss_cold 65, ss_cold_hv 26 | 0.956 (ff_hot) | 3.51 (ss) | 2.836 (ff) | 2.13 / 1.80 / 1.96 |
| 5 | 0 / 0 / 0 / 0 / 0 | none | 0.996 (ff_hot) | 3.45 (ss) | 2.917 (ff) | 2.14 / 1.70 / 1.98 |

The f0 columns take the worst corner over the fifteen: the highest of the lowest f0 and the lowest of the
highest f0, over valid settings only. Each table row comes from 15 scans of 325 box settings and the edge
lines: `analysis/scan.py` at tt, ss, ff, sf and fs, and the crossings of `docs/crossings.md`.

- 5a: MR alone (0.6/0.13 µm), R_B from vbr as above, C_B 64 µm. At −40 °C and V_G of 0.95 V and up,
  k3 g_m3 rose past g_m1': C_B sits nearer accumulation at cold, where M3's gate-source voltage is higher,
  and M3 runs at a higher g_m/I_D than M1. Re Z at 10 MHz then fell below zero. At ss_cold the bottom of the V_G range also
  left too little current for f0 above 100 MHz, and the current at ff reached 3.01 mA.
- 5b: MR alone (0.56/0.13 µm), C_B 52 µm. No lower end of V_G serves both crossings. At 0.55 V the block
  at ss_cold carries too little current to resonate above 100 MHz (65 invalid settings, all at V_G 0.55 V),
  while scratch probes of MR at 0.6/0.13 µm put f0 at ff_hot at 1.15 to 1.20 GHz for V_G 0.6 V. A short
  device below its temperature-flat point spreads 8 to 16 times in current between ss_cold and ff_hot.
- 5 (chosen): MRL (0.4/2 µm) beside a narrower MR (0.48/0.13 µm). At the bottom of the range the long
  device carries most of the current and spreads less over temperature, which doubled the current at ss_cold
  and V_G 0.55 V against 5b, and at the top the short MR dominates.

A scratch probe before 5a, without the DC-state search, drew MX and R_B both at 1/1 µm. R_B then conducts
about as MX's diode does, I_MX/U_T, which is near 0.35 MΩ at ss_cold and V_G 1.08 V by hand (57 nA in MX),
and the probe read Im Z of −19.5 Ω at 10 MHz there. 5a therefore makes R_B 53 times weaker than MX (0.3/4
against 4/1 µm). Other scratch probes without the search moved the level shift (FA at 8 µm, FB at 32
and 64 µm, and the sinks SA and SB at 0.13 µm). None narrowed the spread of the edges over temperature while
holding the edges at V_G 0.55 and 1.08 V together, so the followers stayed as in attempt 4 (row V2 of
`doc/design_review.rst`).

The kicks of `analysis/core_study.py --part kicks` at the scan's three picks of each crossing (the command
at the end of this page, on the scans of `make crossings`) settle within 3.97 ns (ff_hot, the phase-slope
pick at V_G 0.55 V), with a tail of at most 0.011% at 20 ns.

Attempt 5 had no invalid setting at those fifteen corners and crossings, f0 from at most 0.996 GHz (ff_hot)
to at least 3.45 GHz (ss), and at most 2.917 mA (ff). At V_G 1.08 V it draws 0.72 times its tt current at
ss_cold and 1.11 times at ff_hot. At ff_hot_hv (ff, 1.32 V, 125 °C), which the specification holds as a
corner too, ten settings at the box top with V_G 0.55 and 0.68 V were invalid (Re Z at f0), and the kick at
V_G 0.55 V, V_ctrl 1.08 V and an 80 mV drop did not settle within its 100 ns record (`docs/crossings.md`,
label attempt 5).

### Attempt 6: R_S as a port loss (commit 7d2676b)

What changed: R_S from 0.15/5 µm with its gates at vss to 6/0.5 µm in two fingers with its gates on vb3, and
the points to V_G 0.66, 0.80 and 0.90 V, which put f0 at tt back near 1, 2 and 3 GHz. The bias, the core, the
followers and the box are those of attempt 5. R_S's loss weighs most at low stack current and grows with the
supply (the notes on R_D above, which is that pair in attempt 7), so the edges at V_G 0.55 V rose by 25 mV or more and those at V_G 1.08 V by at
most 5 mV, and f0 fell by 3 to 5% at the same setting (`make -j5 scan` and `make crossings` on attempts 5 and
6).

| design | bad settings at the five corners | bad settings at the crossings | highest f0 min (GHz) | lowest f0 max (GHz) | idd max (mA) | best Q(2 GHz) at tt / ss / ff | ff_hot_hv kick settle (ns) |
|---|---|---|---|---|---|---|---|
| attempt 5 | 0 | ff_hot_hv 10 | 0.996 (ff_hot) | 3.45 (ss) | 2.917 (ff) | 2.14 / 1.70 / 1.98 | not settled in 100 ns |
| attempt 6 | 0 | none | 0.955 (ff_hot) | 3.34 (ss) | 2.917 (ff) | 2.02 / 1.58 / 1.87 | 3.19 |

The f0 columns take the worst over the five corners and the crossings where f0_low and f0_high hold (ss_cold
and ff_hot). The kicks of `analysis/core_study.py --part kicks` at the scan's three picks of each crossing
settle within 3.26 ns (ff_hot_hv, the phase-slope pick at V_G 0.68 V, V_ctrl 0.54 V and an 80 mV drop), with
a tail of at most 0.011% at 20 ns (the command at the end of this page). A scratch run of the 40 mismatch
samples of `analysis/core_study.py` (its `mismatch` function, seed 1, without the DC-state search) at V_G
0.55 V, both ends of V_ctrl and an 80 mV drop found every sample valid at ff_hot_hv and ff_hot, against 22 and
32 of 40 invalid (Re Z at f0) at ff_hot_hv on attempt 5. What attempt 6 gives up is Q(2 GHz) at the box top,
5 to 7% lower at tt, ss and ff, and 0.11 GHz of f0 max at ss.

### Attempt 7: the sense apart from the loss (commit 7e67f4a, the chosen design)

What changed: R_S is again the sense of attempt 5 (0.15/5 µm, gates at vss), and the loss of attempt 6's R_S
is the separate pair R_D (6/0.5 µm in two fingers, gates on vb3), whose midpoint dmid reaches no other device.
The core, the bias, the followers, the box and the points are those of attempt 6.

Attempt 6 took cm from the midpoint of its loss pair. At ss that pair has only about 0.45 V of V_SG at the
operating point, so once the ports were far apart it conducted mainly from the higher port, and cm followed
that port. The common-mode loop then held the higher port near its target and did not pull the lower one
back. M3 and M4, cross-coupled through C_B and biased through R_B, ran as an astable multivibrator. After the
first row of `benches/overdrive.toml` (0.5 mA for 10 µs at ss, V_G 1.08 V, V_ctrl 0 and an 80 mV drop) the
ports flipped between about 0.1 and 1.04 V and turned 23 times in the second half of the 1 ms record. In a
scratch run of that row, cm stayed at 0.96 to 0.98 V while the ports sat at 0.11 to 0.25 V and 1.01 to
1.03 V. Another scratch run with an ideal source of the ports' mean on cm, and the loss pair unchanged, came
back within 0.01 mV, which puts the fault on the sense.

| design | bad settings at the five corners | bad settings at the crossings | highest f0 min (GHz) | lowest f0 max (GHz) | idd max (mA) | best Q(2 GHz) at tt / ss / ff | ff_hot_hv kick settle (ns) | first overdrive row |
|---|---|---|---|---|---|---|---|---|
| attempt 6 | 0 | none | 0.955 (ff_hot) | 3.34 (ss) | 2.917 (ff) | 2.02 / 1.58 / 1.87 | 3.19 | 23 turns, 924 mV off at the end |
| attempt 7 | 0 | none | 0.944 (ff_hot) | 3.31 (ss) | 2.917 (ff) | 2.01 / 1.56 / 1.86 | 3.22 | back within 0.001 mV, no turn |

The columns are taken as for attempt 6, from `make -j5 scan`, `make crossings` and `analysis/overdrive.py` on
each attempt. The kicks of `analysis/core_study.py --part kicks` at the scan's three picks of each crossing
settle within 3.49 ns (ff_hot_hv, the phase-slope pick at V_G 0.68 V, V_ctrl 1.08 V and an 80 mV drop), with a
tail of at most 0.011% at 20 ns. The sense adds 3.2 fF to each port, so f0 falls by about 1% at the same
setting, and Q(2 GHz) at the box top by 0.3 to 1.1%.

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

- q_2ghz misses on the schematic: Q(2 GHz) at the box top is 1.56 to 2.04 at the five corners. One V_L
  range must be valid at all eight corners of the specification, and the edges at V_G 1.08 V spread from
  100 mV (ff_hot and ff_hot_hv) to 140 mV (ss_cold_hv), because the followers' level shift follows
  temperature faster than the loads' V_SD at the edge. At ss_cold the common-mode loop also runs out of range (OT in triode at V_G 1.08 V), so V_L
  moves the loads' V_SD by only about 10 mV there. A level shift that tracks temperature, and an amplifier
  that stays in range at −40 °C, are needed before the box top can move toward every corner's edge (row V2
  of `doc/design_review.rst`).
- f0_mismatch misses: σ/mean 3.3 to 6.1% in the sign-off run's 40 samples at tt, ss and ff. MR and MRL
  are small, and M3R takes a fixed current from the mirror (row V1). The mismatch study sizes them.
- The ends of the ranges have little margin. f0 min at ff_hot is 0.944 GHz (5.6% inside 1 GHz), the supply
  current at ff is 2.917 mA (2.8% inside 3 mA), and f0 max at ss is 3.31 GHz, below the 3.5 GHz that the
  plan keeps for the wiring that extraction adds. The current at ff rises 1.7 mA/V with the supply (row V3).
- gate_bias and settings_valid are met on the schematic at every corner and crossing: the gate error is at
  most 0.35 mV (ff_hot_hv), and g3 sits at most 1.9 mV below vb3 (sf_hot).

## How to repeat the runs

| command | run |
|---|---|
| `make -j5 scan` | the scan at all five corners into `build/scan/CORNER` |
| `make crossings LABEL=...` | the scan at tt and the eleven crossings into `build/crossings/CORNER` and the kicks of `benches/crossings.toml`, recorded under LABEL in `docs/crossings.md` |
| `make plots` | the two figures into `docs` |
| `make zin` | the zin testbench at every corner and point (about 20 s) |
| `make study` | kicks, V_L steps, mismatch samples, the sweep from 100 Hz and the M_S-halved case into `build/study/report.txt` (about 50 s after the scan) |
| `make hand` | the hand model at tt and the three points into `build/hand` (`docs/hand-analysis.md`) |
| `make overdrive` | the rows of `benches/overdrive.toml` into `build/overdrive` (about 25 s) |
| `.venv/bin/python analysis/shares.py --corner tt --vg 0.80 --vctrl 0.54 --vl-drop 0.05 --out build/shares/tt --samples 20` | the share study at one corner and setting (point 2) |
| `.venv/bin/python analysis/core_study.py --scan build/crossings --out build/study_crossings --corners ss_cold,ss_cold_hv,ff_hot,ff_hot_hv,tt_cold,tt_hot,tt_hot_lv,sf_cold,sf_hot,fs_cold,fs_hot --part kicks` | the kicks at the crossings, after `make crossings` |
| `make signoff` | the sign-off run with the mismatch samples of f0_mismatch |

# Sizing of the active inductor

The inductor is drawn in `xschem/active_inductor.sch` and netlisted into `cells/active_inductor.spice`. M1 and
M2 are the source-degenerated pair. Their gates are biased at V_G through the long PMOS R_G and coupled to the
opposite port by the PMOS capacitor C_C. M3 and M4 sit in the sources, and each gate is AC-coupled by C_B to the
opposite source and biased at vb3 through the NMOS R_B. The replica M1R and M3R makes vb3 from V_G. One NMOS
varactor C_V per side loads each source, and V_ctrl sets its bias. The PMOS loads M_S are driven by vp from the
common-mode loop. That loop senses the drain common mode through the long PMOS R_S, compares it with V_L in
the pair OA and OB after the source followers FA and FB, and holds the drain common mode near V_L, so the V_L drop below
vdd sets the loads' source-drain voltage. CP compensates vp.

This page records the first attempt. Its box is valid at all five corners, and it meets f0_low, f0_high,
supply_current, gate_bias and settings_valid on the schematic at tt, ss and ff. It misses q_2ghz by a factor
of more than ten and f0_mismatch by a factor of two to four.

## Sizes

All devices are sg13_lv. W is the total width over all fingers.

| device | type | W (µm) | L (µm) | fingers | role |
|---|---|---|---|---|---|
| MS1, MS2 | PMOS | 32 | 0.13 | 8 | loads |
| M1, M2 | NMOS | 32 | 0.13 | 8 | core pair |
| M3, M4 | NMOS | 48 | 0.13 | 12 | source devices |
| CC1, CC2 | PMOS capacitor | 24 | 4 | 2 | gate coupling, n-well on g1 and g2 |
| RG1, RG2 | PMOS, gate at vss | 0.15 | 10 | 1 | gate bias resistors |
| CB1, CB2 | PMOS capacitor | 24 | 3 | 2 | M3/M4 gate coupling, n-well on s2 and s1 |
| RB1, RB2 | NMOS, gate at vb3 | 0.15 | 1 | 1 | M3/M4 gate bias resistors |
| CV1, CV2 | NMOS varactor | 10 | 1 | 2 | tuning |
| M1R | NMOS | 24 | 0.13 | 6 | replica of M1 |
| M3R | NMOS, diode | 12 | 0.13 | 3 | replica of M3, makes vb3 |
| RS1, RS2 | PMOS, gate at vss | 0.15 | 20 | 1 | common-mode sense |
| FA, FB | NMOS followers | 4 | 0.5, 0.7 | 1 | level shift of cm and V_L |
| SA, SB | NMOS | 2 | 0.5 | 1 | follower currents |
| OA, OB | NMOS | 4 | 0.5 | 1 | loop pair |
| LA, LB | PMOS | 2 | 0.5 | 1 | loop mirror load |
| OT | NMOS | 4 | 0.5 | 1 | loop tail |
| CP | NMOS capacitor | 10 | 2 | 1 | loop compensation on vp |

M1R is 24 µm wide, three times the 1/4 copy of M1 that would match M3R. The first attempt was sized with
this ratio, and the scan and the mismatch runs below are of it. The next core issue revisits the replica
together with its share of the f0 mismatch.

### N-well capacitance

Magic does not extract the n-well junction of a PMOS capacitor, and the kit's model gives no figure for it.
The benches therefore add it as a capacitor from each well node to ground, written by `analysis/wells.py`
into `benches/wells.inc` (generated, committed). The estimate uses 0.07 fF/µm² of well area and 0.82 fF/µm of
well edge, for a well that reaches 0.62 µm past the diffusion on every side and 1 µm more on one side for the n+
well tap. This gives 51.69 fF on g1 and g2 and 46.56 fF on s1
and s2. These two figures are estimates and not kit values. They are kept out of the block netlist because
the block holds no ideal element, and every bench that uses the schematic includes `benches/wells.inc`.

## Control box and points

`benches/controls.inc` holds the box and the three tuning points. V_L is given as its drop below vdd.

| control | min | max |
|---|---|---|
| V_G | 0.80 V | 1.08 V |
| V_ctrl | 0.0 V | 1.08 V |
| V_L drop | 10 mV | 40 mV |

V_G and V_ctrl stay below 1.08 V, the lowest vdd (ss), so every control is inside the supply at every
corner.

| point | V_G (V) | V_ctrl (V) | V_L drop (mV) | f0 at tt (GHz) |
|---|---|---|---|---|
| 1 | 0.87 | 0.81 | 30 | 1.018 |
| 2 | 1.01 | 1.08 | 30 | 1.974 |
| 3 | 1.08 | 0.54 | 30 | 3.183 |

## Scan of the box

`make -j5 scan` runs `analysis/scan.py` once for each corner. Each run loops over 5 V_G × 5 V_ctrl values
with the range ends and V_L drops from 10 mV to 40 mV in 5 mV steps (175 settings) inside one ngspice process,
with one thread, 10 fF of wiring from each port to vss and the well capacitors of `benches/wells.inc`. It
then scans four edge lines in V_L, from a drop of 0 to 200 mV at the four corners of the V_G × V_ctrl range
(164 settings). Every setting is measured by `analysis/zin.py`, with the validity test and the DC-state
search of `benches/dc_states.inc`, and f0 is refined by a linear sweep of 401 points across ±13%. The figures
below are from `make -j5 scan` on a clone of commit b5fa4ce.

| corner | bad settings | f0 min (GHz) at V_G, V_ctrl, drop | f0 max (GHz) at V_G, V_ctrl, drop | best Q(2 GHz) at V_G, V_ctrl, drop (f0) | idd max (mA) | gate error max (mV) | vs_diff max (mV) |
|---|---|---|---|---|---|---|---|
| tt | 0 | 0.5721 at 0.80, 1.08, 10 mV | 3.1885 at 1.08, 0.0, 40 mV | 0.307 at 1.08, 0.0, 40 mV (3.189 GHz) | 1.128 | 0.030 | 0.896 |
| ss | 0 | 0.7122 at 0.80, 1.08, 40 mV | 3.4701 at 1.08, 0.0, 10 mV | 0.426 at 1.08, 0.54, 40 mV (3.459 GHz) | 1.310 | 0.020 | 0.488 |
| ff | 0 | 0.6259 at 0.80, 1.08, 10 mV | 3.2108 at 1.08, 0.0, 40 mV | 0.275 at 1.08, 0.0, 40 mV (3.211 GHz) | 1.222 | 0.030 | 0.943 |
| sf | 0 | 0.2552 at 0.80, 1.08, 10 mV | 2.2605 at 1.08, 0.0, 10 mV | 0.120 at 1.08, 0.0, 40 mV (2.258 GHz) | 0.706 | 0.030 | 0.354 |
| fs | 0 | 0.9746 at 0.80, 1.08, 40 mV | 4.3906 at 1.08, 0.0, 10 mV | 0.458 at 1.08, 1.08, 40 mV (3.595 GHz) | 1.713 | 0.030 | 0.416 |

The edge of validity is the largest V_L drop up to which every setting of an edge line is valid. Past it the
setting fails the validity test. Every forced branch of the scan started at least 1.50 V from zero.

The same scan at tt with op starts from nodesets (commit 43fb53d) gave every one of the 339 settings the same
verdict and the same reasons, and the same edges. Its f0 min was 0.5745 GHz, because its fine sweep solved the
op from another start than the coarse sweep and reached a slightly different solution (design review N2).

| corner | V_G 0.80, V_ctrl 0 | V_G 0.80, V_ctrl 1.08 | V_G 1.08, V_ctrl 0 | V_G 1.08, V_ctrl 1.08 |
|---|---|---|---|---|
| tt | 75 mV | 60 mV | 135 mV | 110 mV |
| ss | 90 mV | 70 mV | 145 mV | 120 mV |
| ff | 65 mV | 55 mV | 125 mV | 105 mV |
| sf | 65 mV | 55 mV | 110 mV | 95 mV |
| fs | 85 mV | 70 mV | 155 mV | 130 mV |

At tt, ss and ff the box meets f0_low (at most 1.0 GHz), f0_high (at least 3.0 GHz), supply_current (at most
3 mA), gate_bias (at most 20 mV) and settings_valid (no bad setting). The f0_high margin is thin at tt
(3.19 GHz) and ff (3.21 GHz). Q(2 GHz) is below 0.5 at every corner, against the limit of 5.

![f0 against V_ctrl and V_G](scan_f0.png)

![Q(2 GHz) against the V_L drop](scan_q_vl.png)

`make plots` draws both figures from the scan tables with `analysis/plot_scan.py`. The same scan at commit
b5fa4ce made them. A valid setting whose Q(2 GHz) does not exist leaves a gap, so the lines at V_G 0.80 V,
where f0 stays below 2 GHz, are not drawn.

## The zin testbench at the points

`make zin` runs `signoff sim signoff/active_inductor.toml zin --schematic --samples 0` at each corner and
point with the points of the table above. The table is from `make zin` on a clone of commit b5fa4ce. Every
run was valid, with a gate error of at most 0.034 mV and a vs_diff of at most 0.90 mV. The same bench at
commit 43fb53d, with op starts from nodesets, found every run valid too, and its f0 differed by at most
0.06% (ff point 2).

| corner | point | f0 (GHz) | idd (mA) | L at 100 MHz (nH) | peak \|Z\| (Ω) | peak Q | Q(2 GHz) |
|---|---|---|---|---|---|---|---|
| tt | 1 | 1.018 | 0.271 | 101 | 1162 | 0.355 | none |
| tt | 2 | 1.974 | 0.757 | 25.1 | 451 | 0.367 | none |
| tt | 3 | 3.183 | 1.127 | 8.22 | 327 | 0.318 | 0.264 |
| ss | 1 | 1.151 | 0.334 | 82.7 | 1055 | 0.368 | none |
| ss | 2 | 2.18 | 0.882 | 27.1 | 591 | 0.449 | 0.089 |
| ss | 3 | 3.459 | 1.309 | 10.6 | 501 | 0.425 | 0.404 |
| ff | 1 | 1.069 | 0.315 | 88.3 | 1026 | 0.358 | none |
| ff | 2 | 1.97 | 0.829 | 22 | 373 | 0.343 | none |
| ff | 3 | 3.203 | 1.221 | 6.36 | 249 | 0.279 | 0.223 |
| sf | 1 | 0.5593 | 0.138 | 359 | 2426 | 0.370 | none |
| sf | 2 | 1.359 | 0.444 | 56.3 | 725 | 0.375 | none |
| sf | 3 | 2.256 | 0.703 | 17 | 459 | 0.318 | 0.091 |
| fs | 1 | 1.518 | 0.472 | 43.6 | 675 | 0.360 | none |
| fs | 2 | 2.78 | 1.194 | 14.6 | 384 | 0.421 | 0.253 |
| fs | 3 | 4.382 | 1.712 | 5.59 | 338 | 0.397 | 0.397 |

Q(2 GHz) is `none` where Im Z or Re Z at 2.0 GHz is not positive. Every point with f0 below 2 GHz is such a
case, because Im Z is negative above f0.

The scan and the bench are two separate simulations of one setting. At tt, V_G 1.08, V_ctrl 0.54 and a
30 mV drop the scan at commit b5fa4ce gave a coarse f0 of 3.18232 GHz and Q(2 GHz) 0.2641, and the zin bench
at point 3 gave 3.1833 GHz and 0.26414.

### Mismatch

`signoff run signoff/active_inductor.toml` runs the f0_mismatch row on the schematic with 40 samples at each
of tt, ss and ff and points 1, 2 and 3. The table gives signoff's figures, σ/mean with the sample standard
deviation (n − 1), from `make signoff` on a fresh clone of commit b5fa4ce. Every sample was valid, with a
vs_diff of at most 0.98 mV, and every forced branch started at least 1.55 V from zero. The limit of σ/mean is
0.013333.

| corner | σ/mean point 1 | σ/mean point 2 | σ/mean point 3 |
|---|---|---|---|
| tt | 0.0420 | 0.0372 | 0.0381 |
| ss | 0.0337 | 0.0243 | 0.0200 |
| ff | 0.0507 | 0.0500 | 0.0502 |

The f0 values of the 360 samples, read from their post logs, give the same figures. Note that an earlier
version of this table gave population standard deviations, which are sqrt(39/40) of these.

The source of this spread has not been studied yet. The minimum-length devices of the vb3 replica (M1R and
M3R) against M3 and M4, and the devices of the common-mode loop, are the first suspects.

## What limits the first attempt

Q(2 GHz) rises with the V_L drop, and the scan's Q plot reaches only 1.4 to 1.9 just before the edge of
validity at V_G 1.08. The box cannot use that part of the range, because the edge at V_G 0.80 lies
50 to 80 mV lower than at V_G 1.08 and falls to 55 mV at ff and sf. With 15 mV kept from the lowest edge
the box ends at a 40 mV drop, and the best Q(2 GHz) inside it is 0.46 (fs). Even at the edge this sizing
stays below 2, so the loss of the core has to come down as well as the box has to follow the edge.

f0 is set mainly by V_G. V_ctrl tunes only above about 0.6 V, where the NMOS varactor turns on, and moves f0 by
15 to 20%. A V_L range that tracks V_G, so that the box follows the edge, and a varactor that tunes over the
whole V_ctrl range are options for the next core issue. Neither has been tried.

f0_mismatch is two to four times its limit, and the f0_mismatch/schematic row in `signoff/pending` records it.

## How to repeat the runs

| command | run |
|---|---|
| `make -j5 scan` | the scan at all five corners into `build/scan/CORNER` (2 min 45 s with five cores at b5fa4ce) |
| `make plots` | the two figures into `docs` |
| `make zin` | the zin testbench at every corner and point (about 30 s) |
| `make signoff` | the sign-off run with the mismatch samples of f0_mismatch |

# Hand analysis of the active inductor

The hand model describes the core as the RLC network of the RLC paper ("RLC model of CMOS transistor-only
simulated inductor", section 3). Its input impedance has the form of eq. (3),

    Z_in(s) = (a s + b) / (s^2 + c s + d)

and eq. (6) maps it onto an inductor L_S with its series loss r_S, in parallel with C_P and r_P:

    C_P = 1/a,  r_P = a / (c - b/a),  L_S = r_P / (C_P r_P d - b/a),  r_S = L_S b/a

Here r_S is an element of the model's network, the loss in series with L_S. It is not the device R_S of the
block, the common-mode sense pair RS1 and RS2, which enters the model below as the term G_RS + s C_RS.

`analysis/rlc_model.py` computes a, b, c and d from the operating point of the schematic, maps them and
compares the model's f0 with the simulated Z_in of the same circuit. `analysis/op_values.py` supplies the
operating point.

## Running it

    make hand

The target runs the model at tt at the three tuning points of `benches/controls.inc`, each in its own folder
under `build/hand`, and writes `build/hand/tt.out`. You can run one corner or point yourself.

    .venv/bin/python analysis/rlc_model.py --corner ss --points 2 --out build/hand
    .venv/bin/python analysis/op_values.py --corner tt --point 2 --out build/op

The testbench around the block is the one of `benches/zin.sp`: the corner's supply and temperature, 10 fF
of wiring on each port, the n-well estimate of `benches/wells.inc` and the symmetric op start. Each point
runs ngspice twice, in one thread. The first run solves the op, prints every device's op values and sweeps
Z_in, v(g1)/v(inn) and v(g3)/v(s2) from 100 MHz to 10 GHz at 100 points a decade. The second run places
each lumped device alone at its op bias for the fits below. The three points take a few seconds together.

## The half circuit

A differential drive keeps `cm`, `dmid`, `vp` and `vb3` at AC ground. The model therefore has two nodes, the
drain d (`inp`) and the source s (`s1`), with v(inn) = −v_d and v(s2) = −v_s. The gates of M1/M2 and M3/M4 are
AC-coupled, so their voltages are written through the measured couplings

    v(g1) = −k1 v_d,  k1 = v(g1)/v(inn)
    v(g3) = −k3 v_s,  k3 = v(g3)/v(s2)

Every device on `inp` or `s1` contributes a term to the admittances Y_D and Y_DS (current into d per volt
of v_d and of v_s) or Y_S and Y_SD (current into s). With Y = G + sC for each of the four,

    Δ = C_D C_S − C_DS C_SD
    a = 2 C_S / Δ
    b = 2 G_S / Δ
    c = (C_D G_S + C_S G_D − C_DS G_SD − C_SD G_DS) / Δ
    d = (G_D G_S − G_DS G_SD) / Δ

The factor 2 makes Z_in the differential impedance. The model's f0 is where Im Z_in falls through zero,
ω0² = d − bc/a. The terms are listed below with the names of eq. (4).

| node | term | eq. (4) name |
|---|---|---|
| d | g_ds1 − k1 g_m1 | g_ds1 − g_m1 |
| d | C_d1 = C_dd1 + C_jd1 + C_gdol1, and k1 C_dg1 | C_d1 |
| d | G_MS and C_dMS of the M_S load | G_MS, C_dMS |
| d | G_RD and C_RD of the port loss device R_D | none |
| d | G_RS and C_RS of the common-mode sense device R_S | none |
| d | C_C (1 − k1) | C_gg1 |
| d | 10 fF of port wiring | none |
| d, cross | −(g_m1 + g_ds1 + g_mb1) and −C_ds1 | g_m1 + g_ds1 + g_mb1 |
| s | g_m1 + g_ds1 + g_mb1 | g_m1 + g_ds1 + g_mb1 |
| s | C_s1 = C_ss1 + C_js1 + C_gsol1 | C_s1 |
| s | g_ds3 − k3 g_m3 | g_ds3 − g_m3 |
| s | C_d3 + k3 C_dg3 | C_d3 |
| s | C_B (1 − k3) | C_gg3 |
| s | C_v of the varactor | 2C_S |
| s | n-well of C_B, 79.01 fF | none |
| s, cross | k1 g_m1 − g_ds1 and k1 C_sg1 − C_sd1 | g_m1 − g_ds1 |

The block differs from the paper's Fig. 3 in five places, and the model follows the block.

- The paper's 2C_S is the half circuit of one varactor floating between s1 and s2. The block has one
  varactor per side from s1 and s2 to `vctrl`, so C_v takes its place, not 2 C_v (design review O2).
- M1's gate is driven from the opposite drain through C_C. The current that C_C draws from d is
  C_C (1 − k1) v_d. This takes the place of the paper's C_gg1 and equals C_C C_gg1/(C_C + C_gg1) only where
  g1 is a plain capacitive divider. It is not (design review T8). The source swing reaches g1 through C_gs1,
  so the measured k1 of 0.73 to 0.79 lies well below the divider's 0.90 to 0.93.
- M3's gate is AC-coupled to s2 through C_B. g_m3 enters as k3 g_m3, and the current through C_B is
  C_B (1 − k3) v_s, which equals k3 C_gg3 where g3 carries only M3's gate.
- The loss devices R_D load the drains with G_RD and C_RD, 340.1 µS and 15.4 fF a device at point 2. This
  is a loss that the block carries on purpose (`docs/sizing.md`). Their sources meet at `dmid`, which carries
  nothing else and is an AC ground under a differential drive.
- The sense devices R_S of the common-mode loop, with their gates at vss and their sources on `cm`, add
  G_RS and C_RS, 2.93 µS and 3.18 fF a device at point 2. That is 0.05% of G_D and 1.9% of C_D at the same
  point (the ratios of the printed values).

The paper prints the cross term of Δ as the square of (C_gs1 + C_sg1 − C_ds1 − C_sd1). Solving the two
nodes gives the product C_DS C_SD instead, with C_DS = −C_ds1 and C_SD = k1 C_sg1 − C_sd1. At the three points
the product is 0.01 to 0.03% of C_D C_S, while the printed square would be 1.3 to 3.1%, so the model uses the
product.

PSP reports its intrinsic charges apart from the overlap (`cgsol`, `cgdol`) and junction (`cjs`, `cjd`)
capacitances. The model adds them, so C_s of eq. (5) is C_ss + C_js + C_gsol here. The charges follow PSP's
signs (C_XY = −∂Q_X/∂V_Y), which makes C_ds1 negative.

k1 and k3 are complex at GHz (k1 has −0.017j to −0.030j). The model keeps them complex, and each term's
admittance at the frequency of interest is split into G = Re Y and C = Im Y/ω. The frequency of interest is
the model's own f0, found by iteration from 1, 2 or 3 GHz. With the real parts of k1 and k3 alone, the
model's f0 would lie 1.2 to 1.9% higher (`f0_real_k_ghz` in the report, against `f0_model_ghz`).

## Where each value comes from

ngspice's op gives every device's g_m, g_mb, g_ds and PSP charges, summed over fingers. On an extracted
netlist the devices are found by their terminal nets, with drain and source swapped where a finger lies the
other way round. Note that ngspice prints every PSP instance in its forward frame, with the drain on the
higher net of an NMOS, and `analysis/op_values.py` turns the values back to the role's drain and source. The
values of point 2 at tt are shown.

| quantity | from | point 2 |
|---|---|---|
| g_m1, g_mb1, g_ds1 | op of XM1 | 3.139, 0.285, 0.161 mS |
| g_m3, g_ds3 | op of XM3 | 4.246, 0.369 mS |
| C_gg1 | op of XM1, cgg + cgsol + cgdol | 27.8 fF |
| C_d1, C_dg1 | op of XM1 | 13.9, 12.0 fF |
| C_s1, C_sg1, C_ds1, C_sd1 | op of XM1 | 21.2, 14.7, −2.22, 0.005 fF |
| C_d3, C_dg3, C_gg3 | op of XM3 | 35.6, 28.9, 64.4 fF |
| k1, k3 | AC run of the block, at the model's f0 | 0.7516 − 0.0256j, 0.8337 + 0.0002j |
| G_MS, C_dMS | op of XMS1 (triode), and a fit | 8.024 mS, 33.2 fF |
| G_RD, C_RD | op of XRD1 (triode), and a fit | 340.1 µS, 15.4 fF |
| G_RS, C_RS | op of XRS1 (triode), and a fit | 2.93 µS, 3.18 fF |
| C_C | op of XCC2 at its bias, and a fit | 293.7 fF |
| C_B | op of XCB2 at its bias, and a fit | 472.2 fF |
| C_v | op of XCV1 at its bias, and a fit | 54.6 fF |
| n-well of C_B on s1 | estimate of `analysis/wells.py` in `benches/wells.inc` | 79.01 fF |
| port wiring | testbench | 10 fF |

### Values that ngspice does not give

Some values of eq. (4) are not an op value of one device. Each one is fitted or estimated as follows.

| value | why the op does not give it | how it is found |
|---|---|---|
| k1, k3 | ratios of node voltages | read from the AC run of the whole block, interpolated in log f to the model's f0 |
| G_MS, C_dMS | the load sits in triode with its gate on the loop's `vp`, and the op lists the drain's terms apart | the op sum gds and cdd + cjd + cgdol, checked by a fit |
| G_RD, C_RD | as for M_S, on the loss device in triode with its gate on vb3 | as for M_S |
| G_RS, C_RS | as for M_S, on the sense device in triode with its gate on vss | as for M_S |
| C_C, C_B | a PMOS capacitor near depletion, whose capacitance is the sum of several op terms at its real bias | cgg + cgsol + cgdol, checked by a fit |
| C_v | a varactor with drain and source tied | cdd + css − cds − csd + cjd + cjs + cgdol + cgsol, checked by a fit |
| n-well capacitance | PSP has no well junction and Magic's extraction leaves it out | 0.07 fF/µm² and 0.82 fF/µm, `analysis/wells.py` (`docs/sizing.md`) |

Each fit places the device alone with its terminals on DC sources at the op's node voltages, drives its node
with 1 V AC at the model's f0 and takes G = Re I and C = Im I/ω. The fits of the `make hand` run on attempt 7,
the chosen design of `docs/sizing.md`, are listed against the op sums.

| value | point 1, op / fit | point 2, op / fit | point 3, op / fit |
|---|---|---|---|
| C_dMS (fF) | 33.505 / 33.506 | 33.226 / 33.229 | 33.095 / 33.099 |
| G_MS (mS) | 7.5887 / 7.5887 | 8.0244 / 8.0244 | 8.9098 / 8.9098 |
| G_RD (µS) | 416.246 / 416.249 | 340.075 / 340.089 | 287.768 / 287.797 |
| C_RD (fF) | 15.678 / 15.678 | 15.431 / 15.431 | 15.199 / 15.199 |
| G_RS (µS) | 2.991 / 2.992 | 2.927 / 2.930 | 2.876 / 2.884 |
| C_RS (fF) | 3.181 / 3.181 | 3.177 / 3.177 | 3.174 / 3.174 |
| C_C (fF) | 344.334 / 344.508 | 293.735 / 293.910 | 270.158 / 270.333 |
| C_B (fF) | 477.377 / 477.508 | 472.162 / 472.293 | 466.924 / 467.055 |
| C_v (fF) | 138.402 / 138.401 | 54.618 / 54.618 | 27.547 / 27.547 |

The fits agree with the op sums within 0.07%, except G_RS. Its fit lies 0.03 to 0.28% above the op's gds, at
most 0.008 µS (point 3), which is negligible beside the 6.0 mS of G_D. The fits also see a conductance of
0.049 to 0.788 µS through the capacitors, which the op sums leave out. The largest, 0.788 µS through the
varactor at point 1, is 0.2% of G_S there. The n-well capacitance is the one value that is estimated rather
than fitted, because the kit gives no figure for it.

## Results at tt

These figures come from `make hand` on attempt 7, the chosen design of `docs/sizing.md`. The simulated f0 is
the first falling crossing of Im Z_in in the same run's sweep. `docs/sizing.md` has 1.011, 2.022 and 2.949 GHz
from the zin testbench (`make zin` on attempt 7).

| | point 1 | point 2 | point 3 |
|---|---|---|---|
| V_G, V_ctrl, V_L below vdd (V) | 0.66, 1.08, 0.050 | 0.80, 0.54, 0.050 | 0.90, 0.54, 0.050 |
| k1 | 0.7875 − 0.0171j | 0.7516 − 0.0256j | 0.7316 − 0.0304j |
| k1 as the divider C_C/(C_C + C_gg1) | 0.9322 | 0.9134 | 0.9021 |
| k3 | 0.8419 + 0.0001j | 0.8337 + 0.0002j | 0.8286 + 0.0003j |
| C_D, C_S (fF) | 162.2, 371.0 | 164.0, 293.0 | 164.7, 268.6 |
| G_D, G_S (mS) | 6.683, 0.440 | 6.077, 0.415 | 6.028, 0.538 |
| L_S (nH) | 294.6 | 74.36 | 34.78 |
| first-order L = 2 C_S/(k1 g_m1²) (nH) | 314.5 | 79.13 | 37.08 |
| r_S (Ω) | 349.0 | 105.3 | 69.62 |
| r_P (Ω) | 298.1 | 326.8 | 329.2 |
| C_P (fF) | 81.08 | 81.98 | 82.31 |
| f0 of the model (GHz) | 1.0124 | 2.0260 | 2.9576 |
| f0 simulated (GHz) | 1.0114 | 2.0222 | 2.9493 |
| error of the model's f0 | +0.10% | +0.19% | +0.28% |
| f0 of the model with real k1 and k3 (GHz) | 1.0249 | 2.0603 | 3.0145 |
| Re Z_in at f0, model / simulated (Ω) | 289.8 / 289.9 | 314.9 / 315.2 | 312.3 / 313.0 |

The model is a quasi-static two-node reduction with measured k1 and k3, so it tracks the simulation closely
on the schematic. The first-order inductance, with the whole source capacitance C_S in place of C_v, is 6.4
to 6.8% above L_S. C_P stays between 81.1 and 82.3 fF over the range, while V_ctrl and V_G move C_v from 28
to 138 fF and V_G moves g_m1. The points sit 30 mV below the top of the V_L range, and the model's series loss
r_S is 70 to 349 Ω there.

The spec row `rlc_f0_error` (at most 15% at tt, ss and ff) is judged on the extracted layout. It stays in
`signoff/pending` until the inductor has a layout and an rlc testbench.

## Checks

`tests/test_rlc_model.py` holds the checks of the model.

| check | test |
|---|---|
| a known RLC through a, b, c, d and back | `test_round_trip` |
| an ideal RLC network in ngspice, fitted and mapped, within 1% | `test_ideal_rlc_in_ngspice_maps_back_within_1_percent` |
| the block with 200 fF ideal capacitors in place of the varactors against eq. (4): f0 within 2% and Z_in at f0 within 3% | `test_ideal_varactors_match_equation_4` |
| 2 C_v in place of C_v misses that block by more than 5% | `test_twice_c_v_would_miss_the_ideal_varactor_block` (17% in the run of 3841ceb, not rerun on attempt 7) |
| the schematic at tt point 2: f0 within 1%, Z_in at f0 within 1%, every fitted capacitance within 1% of its op sum | `test_schematic_model_matches_simulation` |
| each condition of the mapping just past and just inside its edge | `test_mapping_fails_just_past_each_condition`, `test_mapping_holds_just_inside_each_condition`, `test_f0_needs_d_above_bc_over_a`, `test_coefficients_need_*` |
| a missing or garbled AC sweep or fit output | `test_ac_sweep_missing_fails`, `test_garbled_ac_sweep_fails`, `test_broken_fit_output_fails` |
| a device on `inp` or `s1` without a role, and a missing role | `test_device_without_a_role_fails`, `test_missing_role_fails` |

`tests/test_op_values.py` checks the netlist reader, the finger sums and the op output reader. The fault
`rlc_cp_rp_swapped` in `signoff/active_inductor.toml` swaps C_P and r_P in the mapping, and the round trip
must fail on it. `test_planted_swap_is_caught` applies the same patch to a copy in pytest.

## Limits

The model is quasi-static, as PSP is in these runs. It reads a netlist of devices and capacitors only. An
extracted netlist with wire resistance stops it with a message, because a resistor splits a node of the half
circuit. The roles are found by net name, so an extracted netlist must carry the labels g1, g2, g3, g4, s1,
s2, vp, cm, dmid and vb3 besides the ports. Only tt has been run for this page.

## Capacitor cells after extraction

The block's capacitors are drawn as the cells var_cv (C_v), var_cc (C_C), var_cb (C_B) and var_cp (the loop's
compensation capacitor on `vp`), each with its own schematic netlist in `cells/`. `analysis/cv.py` measures one
half of each cell on the schematic netlist and on the netlist that `signoff extract` writes from the layout,
and compares the two. You run both steps with

    make cv

which extracts the four cells into `build/extracted`, prints one line a case to `build/cv.out` and writes the
table `build/cv/report.txt`. It takes a few seconds.

| cell | schematic device | as drawn |
|---|---|---|
| var_cv | NMOS w=10u l=1u ng=4 a side | units of 2.5 µm by 1 µm in rows ABBA, with the end dummies on islands of their own and every dummy terminal on vss |
| var_cc | PMOS w=24u l=4u ng=2 a side | the two halves side by side, each in one n-well with its own n+ ring on its source net (g1, g2) |
| var_cb | PMOS w=64u l=3u ng=2 a side | as var_cc, with the wells on s2 and s1 |
| var_cp | PMOS w=40u l=2u ng=4 | 2 by 2 units of 10 µm in one n-well on vdd |

Each case places the cell with every port on a DC source and drives one port with 1 V AC at 2 GHz. C = Im I/ω
and G = Re I are read from the current of the driven source. The DC voltages come from an op of
`cells/active_inductor.spice` at tt, which the script runs itself in the testbench of `make hand`.

| cell | half | driven port | held ports | biases |
|---|---|---|---|---|
| var_cv | XCV1 | s1 | s2, vctrl, vss | V_ctrl = 0, 0.54 and 1.08 V, with V_G and V_L of point 2 (s1 at 0.401 V) |
| var_cc | XCC2 | inp, its gate | g1, g2, inn, vss | the op of points 1, 2 and 3 |
| var_cb | XCB2 | s1 | s2, g3, g4, vss | the op of points 1, 2 and 3 |
| var_cp | XCP | vp, its gate | vdd | the op of points 1, 2 and 3 |

The driven port is the one that the hand model's fit drives, so the schematic figures compare directly with
the fits of `make hand`. All cases of one netlist run in one ngspice deck, in one thread, in a folder under
`build/cv`. A difference over 10% is flagged. A missing netlist, a netlist without the cell's subcircuit,
extracted ports in another order, or an ngspice output without a value or with a garbled one stops the script
with exit code 1, and no report is left.

To show where a difference comes from, the extracted deck also runs four variants of each extracted cell,
each one step closer to the schematic. The shares in the tables below are the steps between them, in fF, and
they add up to the difference.

| share | the step |
|---|---|
| wire C | the wiring capacitors are removed |
| wire R | every wire resistor is set to 1 mΩ |
| dummies | the dummies whose drain, gate and source share one net are removed |
| overlap | the devices get `pre_layout=1`, the overlap length of the schematic, in place of the shorter one that the kit's card gives extracted devices |
| rest | what the last variant still differs from the schematic |

The rest comes from the devices themselves. The extracted cell has separate one-finger devices with Magic's
diffusion areas, where the schematic has one device of ng fingers whose areas the kit's wrapper computes.

### Results at tt

The figures come from `make cv` at commit e47cd48.

var_cv, C_v from s1:

| V_ctrl (V) | C schematic (fF) | C extracted (fF) | difference | wire C | wire R | dummies | overlap | rest |
|---|---|---|---|---|---|---|---|---|
| 0 | 13.25 | 39.34 | +196.9% | +23.11 | −0.00 | 0.00 | −2.33 | +5.30 |
| 0.54 | 14.56 | 40.43 | +177.7% | +23.11 | −0.00 | 0.00 | −2.55 | +5.30 |
| 1.08 | 131.34 | 154.46 | +17.6% | +23.09 | −0.09 | 0.00 | −5.19 | +5.30 |

var_cc, C_C from inp:

| point | C schematic (fF) | C extracted (fF) | difference | wire C | wire R | dummies | overlap | rest |
|---|---|---|---|---|---|---|---|---|
| 1 | 284.54 | 291.89 | +2.58% | +14.24 | −1.28 | 0.00 | −8.02 | +2.40 |
| 2 | 262.34 | 269.99 | +2.92% | +14.27 | −0.99 | 0.00 | −8.03 | +2.40 |
| 3 | 241.76 | 249.59 | +3.24% | +14.29 | −0.77 | 0.00 | −8.09 | +2.40 |

var_cb, C_B from s1:

| point | C schematic (fF) | C extracted (fF) | difference | wire C | wire R | dummies | overlap | rest |
|---|---|---|---|---|---|---|---|---|
| 1 | 566.42 | 565.02 | −0.25% | +23.33 | −8.86 | 0.00 | −22.27 | +6.40 |
| 2 | 569.89 | 568.33 | −0.27% | +23.32 | −9.03 | 0.00 | −22.25 | +6.40 |
| 3 | 574.16 | 572.39 | −0.31% | +23.30 | −9.24 | 0.00 | −22.24 | +6.40 |

var_cp, from vp:

| point | C schematic (fF) | C extracted (fF) | difference | wire C | wire R | dummies | overlap | rest |
|---|---|---|---|---|---|---|---|---|
| 1 | 931.75 | 902.24 | −3.17% | +17.66 | −27.62 | 0.00 | −25.55 | +6.01 |
| 2 | 947.15 | 915.87 | −3.30% | +17.63 | −29.09 | 0.00 | −25.83 | +6.01 |
| 3 | 964.72 | 931.31 | −3.46% | +17.59 | −30.83 | 0.00 | −26.18 | +6.01 |

Only var_cv differs by more than 10%, at all three biases. The wiring makes the difference.

- The wiring adds 23.1 fF, the capacitor cards on s1 in `build/extracted/var_cv.spice`: 14.9 fF to vss,
  8.2 fF to vctrl and 0.1 fF to s2.
- The dummies add nothing, because every terminal of theirs is on vss. In the earlier run of this
  section, with the dummies on s, they added 19.2 fF and the wiring from s1 to vss was 3.8 fF. Which shapes
  make the larger share to vss now was not traced, so that growth of 11 fF is unexplained.
- The overlap (−2.3 to −5.2 fF) and the rest (+5.3 fF) together add 0.1 to 3.0 fF.

These 23 fF do not tune, and at V_ctrl of 0.54 V and below they are more than C_v itself. C_v of the extracted
cell therefore moves from 39.3 to 154.5 fF over V_ctrl (a ratio of 3.9), where the schematic's moves from
13.3 to 131.3 fF (a ratio of 9.9).

In the other three cells the wiring sits mostly across the capacitor (13.4 fF from inp to g2, 24.1 fF from s1
to g4, 17.1 fF from vp to vdd). The shorter overlap length of the extracted devices takes off 8 to 26 fF, and
in var_cp the wire resistance takes off another 28 to 31 fF, so these cells stay within 3.5%. The extracted var_cp also couples vp by 1.6 fF to a substrate net that the
cell leaves untied, which counts for nothing here.

### Loss of the extracted cells

The extracted cells are lossy where the schematic cells are not. With every wire resistor at 1 mΩ (the wire R
variant of the same run, in `build/cv/extracted/cv.sp.log`) G falls to within 0.1 µS of the schematic's, so
the loss is the wire resistance. Taken as a resistor in series with the capacitor, R = G/(ωC)², it is 7 to
19 Ω, and it takes up to 31 fF off C (the wire R share).

| cell | bias | G schematic (µS) | G extracted (µS) | series R (Ω) | G extracted / G_S at point 2 |
|---|---|---|---|---|---|
| var_cv | V_ctrl 0.54 V | 0.020 | 1.79 | 6.9 | 0.7% |
| var_cv | V_ctrl 1.08 V | 2.79 | 45.3 | 12.0 | 17% |
| var_cc | point 2 | 0.111 | 214.6 | 18.6 | 79% |
| var_cb | point 2 | 0.259 | 922.6 | 18.1 | 340% |
| var_cp | point 2 | 1.69 | 1910 | 14.4 | 705% |

G_S is 0.271 mS at point 2 (table of results at tt above), and it sets r_S through b = 2 G_S/Δ. How much of
each cell's G reaches it depends on where the cell sits.

- var_cv goes from s1 to vctrl, an AC ground, so its G adds to G_S whole. At point 2 that is 0.7%. At V_ctrl
  of 1.08 V its 45 µS is 15% and 10% of G_S at points 1 and 3 (0.312 and 0.445 mS).
- var_cb goes from s1 to g4, which follows s1. If its admittance is weighted by (1 − k3) = 0.137 as the model
  weights C_B, it adds about 0.13 mS to G_S at point 2, near half of it.
- var_cc loads the drain node in the same way, weighted by 1 − k1. Its share is about 0.06 mS, 2% of G_D.
- var_cp sits on vp, an AC ground under a differential drive, so its 1.9 mS does not enter the half circuit.

These weightings are estimates from k1 and k3 of the schematic. The block has not been run on the extracted
cells, so the effect on r_S and Q(2 GHz) is not known.

### n-well of the PMOS cells

Magic's IHP extraction leaves the n-well capacitance out, and PSP has no well junction, so the extracted
netlists above hold none. The block's testbenches add the estimate of `benches/wells.inc`, which
`analysis/wells.py` makes from each device's w, l and ng with 0.07 fF/µm² and 0.82 fF/µm. The drawn wells
were measured with the same coefficients from `build/gds` of the run above, as the area and perimeter of each
merged n-well (layer 31/0) from KLayout's Python module.

| cell | well net | drawn well (µm², µm) | drawn (fF) | estimate (µm², µm) | wells.inc (fF) | difference |
|---|---|---|---|---|---|---|
| var_cc | g1 and g2, one well each | 315.5, 71.7 | 80.9 | 154.6, 49.8 | 51.69 | +56.5% |
| var_cb | s2 and s1, one well each | 573.3, 103.2 | 124.8 | 321.8, 85.8 | 92.91 | +34.3% |
| var_cp | vdd, an AC ground | 355.9, 78.7 | 89.5 | 142.1, 47.8 | 49.11 | +82.2% |

The drawn wells are larger than the estimate because they also hold the end dummies, the buses inside the ring
and the n+ ring itself, where the estimate covers the fingers and one tap. var_cv is an NMOS cell and has no
n-well. On s1 the drawn well is 31.9 fF above the 92.91 fF that the hand model carried then (C_B at 64 µm), which is 12% of C_S at
point 2. The benches after extraction must therefore add the drawn figures in place of `benches/wells.inc`.
That is the next step and has not been done here.

### Against the fits table

C_C and C_B of the schematic cells agree with the fits of the `make hand` run at 6ee8701 (then listed on this
page) within 0.07% at all three points, although the fits were taken at the model's own f0 and these at 2 GHz.
C_v at point 2 is 14.56 fF against that run's fit of 16.551 fF (−12.0%), because the block now carries XCV1
and XCV2 at ng=4 and the fits were made at ng=2. With a
copy of `cells/var_cv.spice` set to ng=2, `analysis/cv.py --schematic-only --cells` on that copy gives 16.55 fF
at point 2 in the same tree, so the change comes from the finger count alone.

### Checks and what was not run

`tests/test_cv.py` checks the reading of the ngspice output (a garbled or missing value fails), the 10% flag
at 9.99% and 10.01% in both orders, the shares, the variants, and a missing netlist or subcircuit. Two cases
run ngspice. Ideal 100 fF capacitors in place of the varactors read back as 100.0002 fF. The schematic varactor
with s at 0 V and V_ctrl at 1.08 V, in strong inversion, reads 143.01 fF against C_ox W L = 154.13 fF (toxo
2.2404 nm of the kit's card, 10 µm by 1 µm), and the test allows 15%. In accumulation (V_ctrl at −0.5 V) it
reads 13.84 fF, the overlap and junction alone. All 27 tests pass on the tree of the run above.

The following was not run.

- Any corner but tt, and any frequency but 2 GHz.
- The block on extracted cells or with the drawn n-well figures, so the effect on f0 and Q(2 GHz) is not known.
- var_cv at the s voltages of points 1 and 3 (0.369 and 0.441 V). Its three biases all hold s1 at point 2's
  0.401 V.
- The other half of each cell (XCV2, XCC1, XCB1).

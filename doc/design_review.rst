===================
Design review table
===================

The plan of the active inductor was read in a design review of four rounds before the core was drawn.
This table gives you one row per finding, with the case in which the design or its checks fail, how severe
that is, what the project does about it, and the test or run that shows it handled. Most findings concern the
core, its testbenches and its analysis, none of which exist yet. Such a row names the row of
``signoff/pending`` that stays open until the work is done.

The figures in the failing cases come from the review itself, either from small ngspice probes on schematics
or from hand estimates, and none of them comes from a layout. The tests named in the last column are part
of ``make test``, while ``make hand`` is a run of its own whose figures are in ``docs/hand-analysis.md``. All of them passed in the ``.ci/run`` named in ``docs/budget.md``, which ended
``SIGNOFF OPEN``. The last section lists the known gaps of the own layout check (cases G1 to G6).

Severity
========

Every row carries one of three grades.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - severity
     - meaning
   * - critical
     - A broken block could be signed off, or a locked row cannot be met.
   * - major
     - A figure or a check is wrong and would mislead a later step.
   * - minor
     - Cost, wording or budget.

Ordinary operation
==================

The first round had three readers. This one looked for faults in ordinary operation (cases O1 to O5).

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - id
     - failing case
     - severity
     - fix (or reason for none)
     - test or run that covers it
   * - O1
     - Q at 2.0 GHz taken at the setting tuned to 2 GHz is close to zero, because Im Z vanishes at f0. At
       V_L 0.4 V, V_G 1.1 V and V_ctrl 0.9 V the probe read f0 = 1.88 GHz and Q(2 GHz) = −0.08.
     - critical
     - The q_vl testbench searches Q at 2.0 GHz over the whole V_G × V_ctrl grid, with V_L in steps of
       5 mV or less, and prints q_2ghz with the f0 and the Q-peak frequency of the best setting. The core is
       sized so that this setting has its f0 between 3 and 4.5 GHz.
     - None yet: the q_vl testbench (pending row ``active_inductor:spec:q_2ghz``).
   * - O2
     - The 2C_S of eq. (4) in the RLC paper is the half circuit of one capacitor floating between s1 and s2,
       while the block has one varactor per side. Taken as written, the hand estimate put L about 1.9 times
       too high and f0 about 27% too low at the low end, so rlc_f0_error fails at every corner.
     - major
     - The RLC mapping puts the per-side varactor C_v in place of 2C_S, and M3's terms in as k3 g_m3 and
       k3 C_gg3. A test with ideal capacitors in place of the varactors holds the mapping to eq. (4) within a
       few percent, which catches a factor of 2 in C_v.
     - ``test_ideal_varactors_match_equation_4`` and ``test_twice_c_v_would_miss_the_ideal_varactor_block``
       in ``tests/test_rlc_model.py``: the block with 200 fF ideal capacitors in place of the varactors meets
       eq. (4) within 2% in f0, and 2 C_v would miss it by 17%. The spec row on the extracted layout is still
       open (pending row ``active_inductor:spec:rlc_f0_error``).
   * - O3
     - The probe that showed the block feasible had an ideal C_C and R_G. A MOS C_C near depletion keeps
       about 10% of its oxide capacitance and moves with V_L, and an off R_G lets the gate drift. At tt the
       gate sat 14.7 mV below V_G and f0 fell to 2.21 GHz, against 2.37 GHz with ideal parts.
     - major
     - C_C and C_B are MOS capacitors sized from their C–V at the real bias. The hand analysis lists their
       capacitance as values fitted from a small simulation. R_G is a long conducting PMOS, and the gate
       error is bounded by the gate_bias row.
     - ``make hand`` lists C_C and C_B at their op bias with a one-device fit beside each
       (``docs/hand-analysis.md``), and ``test_schematic_model_matches_simulation`` holds every fit within
       1% of its op value. The tuning testbench is still open (pending row
       ``active_inductor:spec:gate_bias``).
   * - O4
     - The supply-noise level was taken from a .noise run with VDD as input and the differential output,
       whose gain from VDD is almost nil. The density read 98 to 114 V/√Hz, which made the trnoise level
       about 2×10⁷ V. Without ``ac 1`` on VDD the run aborted.
     - major
     - The supply-noise study runs .noise with the single-ended output v(inp) and VDD given ``ac 1``, sets
       the trnoise level from that density, and takes N_rms from the fluctuation of M1's drain current.
     - None yet: the supply-noise study (pending row ``study:supply_noise``).
   * - O5
     - A Verilog-A view that carries the eq. (4) values cannot keep the Z_in error under 10%. An ideal RLC
       whose f0 was off by only 3% gave a worst Z error of 44%.
     - critical
     - The view's L_S, r_S, r_P and C_P at each point are fitted by least squares to the extracted Z_in at
       tt over 0.5 to 1.5 f0.
     - None yet: the Verilog-A view and its testbench (pending row ``active_inductor:spec:va_model``).

Limits, errors and mode changes
===============================

The second reader of the first round looked at limits, error cases and mode changes (cases L1 to L5).

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - id
     - failing case
     - severity
     - fix (or reason for none)
     - test or run that covers it
   * - L1
     - An sg13_lv device used fully off as R_G passes less current than M1's gate leaks, so V_G tunes
       nothing. At tt the gate sat 249 mV below V_G (244 mV with a PMOS), and the same held at V_G 0.8 V and
       1.0 V.
     - critical
     - R_G is a long PMOS that conducts (gate on vss). The gate_bias row holds the gate within 20 mV of V_G
       at all five corners, and the docs give the measured error.
     - None yet: vgate_err_mv of the tuning testbench (pending row ``active_inductor:spec:gate_bias``).
   * - L2
     - The AC testbenches took oscillating and latched operating points as valid. At an unstable resonance
       the wrapped phase jumps from +180° to −180° and reads as f0, and the op stays on the unstable
       symmetric point. At V_G 1.1 V, V_ctrl 0.6 V and V_L 0.5 V the block oscillated at ±0.19 V, yet the
       testbench read f0 = 3.59 GHz and Q(2 GHz) = 5.2, the only setting that met q_2ghz.
     - critical
     - f0 is where Im Z falls through zero. A setting is valid only with Re Z > 0 at 10 MHz and at f0,
       Im Z > 0 from 100 MHz up to f0 and one DC state. Every invalid setting counts in bad_settings, and
       the settings_valid row allows none at any of the five corners. The kick testbench includes the least
       damped settings and the q_vl best setting.
     - None yet: the tuning testbench (pending row ``active_inductor:spec:settings_valid``).
   * - L3
     - An ``@m`` device probe voids the run on an extracted netlist, because signoff renumbers the devices,
       and an unlabelled internal net cannot be probed under a layout fault. With such probes zin, tuning,
       q_vl and kick would all be void on the extracted block, and the faults would read as not caught.
     - critical
     - The testbenches print DC figures from node voltages only. The layout labels g1, g2, s1, s2, g3, g4,
       vb3, vp and cm on metal in the top cell as plain labels, so that they can be probed under layout
       faults too.
     - None yet: the assembled layout and the testbenches on its extracted netlist (pending rows
       ``active_inductor:spec:area`` and ``active_inductor:spec:gate_bias``).
   * - L4
     - Several planned faults aimed at checks that cannot fail. An opened guard ring is still one vss net to
       LVS, since its taps count as wire, and it still meets LU.b. LVS drops a removed dummy. M3 and M4 with
       their gates on their own drains settle better in the kick.
     - critical
     - The own layout check, ``lib/check_layout.py``, reads the built GDS and fails on an open, sparsely
       contacted or wrong-type ring, a row without a dummy at each end, a floating dummy, and matched
       devices off their common centroid. The command faults ring_opened and dummy_removed in
       ``signoff/active_inductor.toml`` patch the generators and expect the check to fail. The fault with M3
       and M4 on their own drains aims at the q_2ghz row instead of the kick.
     - Partly. ``tests/test_check_layout.py`` runs the check on the drawn cases of
       ``tests/cases/check_layout.toml``, and ``make check-layout`` runs it on the 19 cells of
       ``layout/cells.tcl``. signoff's faults check plants ring_opened, dummy_removed, mirror_unit_moved and
       varactor_row_moved. The other two faults are not planted yet (pending rows
       ``fault:quad_off_centroid`` and ``fault:m34_gates_on_drains``).
   * - L5
     - A planted fault whose target row is still unmet cannot be caught, so signoff's faults check fails,
       and the open list had no row to hold it. When the kick testbench arrives with its M_S-halved fault
       while kick_settle is still unmet at ss, the run ends ``SIGNOFF FAIL`` and CI turns red.
     - major
     - The open list may hold a row ``active_inductor:faults:*`` or ``ctle:faults:*`` for such a fault, and
       only while its target row is listed too. A fault that is not planted yet stands as a
       ``fault:NAME`` row. The stretch rows stay binding on purpose, so the release waits for them.
     - Partly. The two faults planted so far aim at the own layout check, which passes, so signoff's faults
       check caught both and the run ended ``SIGNOFF OPEN``. ``signoff/pending`` keeps ``ctle:faults:*``
       and needs no ``active_inductor:faults:*`` row yet. The fault of this case is not planted yet
       (pending row ``fault:ms_halved``).

Budgets
=======

The third reader of the first round counted run time, current, headroom and mismatch (cases B1 to B4).

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - id
     - failing case
     - severity
     - fix (or reason for none)
     - test or run that covers it
   * - B1
     - The run counts left out the cost of a run on the extracted netlist and the re-runs of the faults. On a
       stand-in netlist of 184 fingers a 45 ns kick took 21 s, so 135 kicks with up to three faults
       re-running them came to 47 to 70 minutes of transients on 2 cores alone.
     - minor
     - The kick testbench runs 10 settings a corner, 25 ns after the pulse with a step of 10 ps or less, and
       two V_L steps. Faults aim at AC rows where they can, and only the M_S-halved fault re-runs the kick.
       The CI budget counts fault re-runs (at most 9,000 op+AC settings and 120 transients), and
       ``docs/budget.md`` keeps the counts and the measured cost per setting.
     - None yet for the testbenches. ``docs/budget.md`` holds timed runs of ``.ci/run`` on commit c03a56c,
       which had no testbench, so no cost per setting on an extracted netlist is measured (pending row
       ``active_inductor:spec:kick_settle``).
   * - B2
     - With V_L as an absolute gate voltage, the Q window is about 25 mV wide and moves 260 mV across the
       corners, so no one range serves ss and ff, and 11 steps over a wide range pass over it. At V_G 1.08 V
       and V_ctrl 0.6 V the window sat at 0.525 V at tt and 0.65 V at ff. At ss Re Z was negative from
       0.40 V up, and M1 left saturation above 0.525 V.
     - critical
     - V_L sets the loads' V_SD through the common-mode loop, which follows the edge of validity across the
       corners (T5, T12). Every control has one range, the same at every corner, in
       ``benches/controls.inc``. q_vl, tuning and kick's scan step V_L by 5 mV or less.
     - None yet: ``benches/controls.inc`` and the q_vl testbench (pending row
       ``active_inductor:spec:q_2ghz``).
   * - B3
     - f0_high has no headroom at ss, where V_G of at most 1.08 V must cover the V_GS of both M1 and M3, and
       extraction leaves out n-well capacitance. At ss, V_G 1.08 V and V_ctrl 0 the probe reached 3.02 GHz,
       and 10 fF more on each drain brought it down to 2.55 GHz.
     - critical
     - The core is sized at ss for at least 3.5 GHz on the schematic with the expected wiring capacitance.
       Signal nodes carry nMOS devices. Any n-well capacitance that extraction leaves out is added in the
       testbench and listed as a fitted value.
     - Partly. ``docs/hand-analysis.md`` lists the n-well estimate and the fitted values under "Values that
       ngspice does not give". ``test_schematic_model_matches_simulation`` in ``tests/test_rlc_model.py``
       holds every fit within 1% of its op value, and ``test_well_of_one_device_by_hand`` and
       ``test_committed_include_is_current`` in ``tests/test_wells.py`` check the estimate and the
       ``benches/wells.inc`` that the testbench includes. The f0_high row is still open (pending row
       ``active_inductor:spec:f0_high``).
   * - B4
     - The DC loop through M3 and M4 runs near unity gain and latches under mismatch. Of 30 seeds at tt and
       V_G 1.0 V, 3 latched, and σ/mean of f0 came to 26% (2.1% without them) against 1.33%.
     - critical
     - The gates of M3 and M4 are AC-coupled to the opposite source through C_B and biased from vb3
       through R_B, so no DC loop remains. Every op runs from three starts and the testbenches print
       vs_diff_mv. Every mismatch sample must pass the validity test (S2). M3 and M4 are drawn as one
       common-centroid quad.
     - Layout part only. The cross-coupled quad cell quad_m34 is drawn by ``layout/cells.tcl`` at
       provisional sizes and passes DRC, LVS, PEX and the own layout check in ``make test``. Note that it
       still ties each gate straight to the opposite source. The rest is none yet: the zin testbench with
       mismatch samples (pending row ``active_inductor:spec:f0_mismatch``).

Second review
=============

A second reading of the plan and the specification found five cases (S1 to S5), with nothing simulated. The
rule for each is also written into the reason of the pending row it guards, so that the testbench is built
with it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - id
     - failing case
     - severity
     - fix (or reason for none)
     - test or run that covers it
   * - S1
     - With three V_L points in tuning and in kick's scan, an oscillating V_L window can fall between two of
       them. On a 60 mV range sampled at 0, 30 and 60 mV, a window near 15 mV is never visited and
       bad_settings prints 0.
     - critical
     - tuning and kick's scan step V_L by 5 mV or less over its whole range, as q_vl does, and bad_settings
       counts every invalid setting of that grid. The CI budget was recounted for it in
       ``docs/budget.md``.
     - None yet: the tuning and kick testbenches (pending rows ``active_inductor:spec:settings_valid`` and
       ``active_inductor:spec:kick_settle``). The recount in ``docs/budget.md`` is a count, not a run.
   * - S2
     - A mismatch sample that oscillates still prints an ordinary f0. With g_m1 one sigma below its mean the
       net damping is negative, yet Im Z still crosses zero, σ/mean stays small and the row passes.
     - critical
     - The zin testbench applies the validity test and a bound on vs_diff_mv to every run, samples
       included. An invalid sample prints no f0_ghz, so the f0_mismatch row fails.
     - None yet: the zin testbench with mismatch samples (pending row ``active_inductor:spec:f0_mismatch``).
   * - S3
     - The kick testbench simulated the setting with the highest Q peak, not the one that rings longest.
       Setting A (3.5 GHz, Q 20) settles in 8.4 ns and setting B (1.0 GHz, Q 15) in 22 ns. Only A was
       kicked, and the testbench printed a figure under 20 ns.
     - critical
     - The kick testbench runs the valid setting with the largest phase slope ``|dφ(Z)/dω|`` at f0, along
       with the eight corners of the control range and the q_vl best setting.
     - None yet: the kick testbench (pending row ``active_inductor:spec:kick_settle``).
   * - S4
     - A CTLE that oscillates can still pass its AC rows. The input pair's DC current through M_S lowers
       G_MS by about 0.4 mS, more than the damping margin, and the gain magnitude is the same for a damping
       of +0.1 mS and −0.1 mS.
     - critical
     - ctle_ac also drives the outputs with a differential AC current and prints its figures only where
       Re Z > 0 at 10 MHz and at resonance, and otherwise stops with an error. A transient kick of the
       whole stage at tt is the second means.
     - None yet: the CTLE is not designed (pending rows ``ctle:spec:peaking`` and
       ``ctle:spec:peak_frequency``).
   * - S5
     - The noise row could be read at another setting than the one specified. Point 2 gives 24 pA/√Hz and
       the q_vl best setting 17 pA/√Hz, and the row passed on 17.
     - critical
     - The noise testbench measures in_2ghz_pa at point 2, the 2 GHz setting. The figure at the q_vl best
       setting may be printed beside it under another name.
     - None yet: the noise testbench (pending row ``active_inductor:spec:noise_in``).

Third review: the core against the corners
==========================================

Schematic probes ran the first topology, an AC-coupled variant and four Q-control laws over a control box at
all five corners (tt, ss, ff, sf, fs). The Q control was stepped by 5 mV, each port carried 10 fF of wiring,
and every setting went through the validity test. None of these probes is part of the project. The last
column names the runs of the core study (``docs/sizing.md``) on the schematic, and the testbenches after
extraction that are still to come.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - id
     - failing case
     - severity
     - fix (or reason for none)
     - test or run that covers it
   * - T1
     - With M3 and M4 DC cross-coupled as in the RLC paper, a second DC state appears before Q reaches the
       row. Over ten sizings, the widest box valid at all five corners gave Q(2 GHz) of 0.25, 0.19 and 0.41
       at tt, ss and ff and at most 2.61 GHz at ss. At tt, V_G 1.08 V and V_ctrl 0.6 V, Q of 5 to 28 existed
       only at V_SG 0.67 to 0.70 V, and every one of those settings was latched.
     - critical
     - The gates of M3 and M4 are AC-coupled to the opposite source through C_B and biased through R_B from
       vb3, which a replica (M1r over a diode-connected M3r) makes in the block. No DC loop remains.
     - ``make -j5 scan`` at 6ee8701: the DC-state search of ``benches/dc_states.inc`` found one DC state in each
       of the 489 settings at each of the five corners (vs_diff at most 0.79 mV), and the best Q(2 GHz) was
       6.48, 12.19 and 7.32 at tt, ss and ff. Not yet after extraction: the tuning and q_vl testbenches (pending
       rows ``active_inductor:spec:settings_valid`` and ``active_inductor:spec:q_2ghz``).
   * - T2
     - AC coupling removes the latch, but one box valid at all five corners still leaves Q low. With M3 of
       24u ng4, C_B of 40u/2u and N = 4 none of 200 settings was bad at any corner, yet Q(2 GHz) was
       1.19, 2.27 and 0.92 at tt, ss and ff. k3 g_m3/g_m1' reached only 0.74 to 0.81, so r_S of about
       350 Ω held Q near 1.5 to 3.
     - critical
     - Q(2 GHz) is read at a setting whose f0 is 3 to 4.5 GHz, and V_L acts through the common-mode loop
       (T5, T12). A larger k3 g_m3/g_m1' is not the way (T14).
     - ``make -j5 scan`` at 6ee8701: the best-Q setting has f0 of 3.28 to 3.77 GHz at tt, ss and ff, and Q of
       6.48, 12.19 and 7.32, which meets the row on the schematic. Not yet after extraction: the q_vl testbench
       (pending row ``active_inductor:spec:q_2ghz``).
   * - T3
     - A conducting R_B of about 1 MΩ turns the AC coupling of M3 into a capacitive band, and the first
       crossing of Im Z is false. At tt, V_G 1.0 V and V_ctrl 0.6 V, Im Z was negative from 2 to 200 MHz
       (Z(10 MHz) = 877 − j328 Ω) and f0 read 1.4 MHz, while the real resonance at 2.8 GHz was the second
       crossing.
     - critical
     - R_B is a nearly-off sg13_lv_nmos (V_GS = 0, of order GΩ). A setting is valid only if Im Z > 0 from
       100 MHz up to f0.
     - R_B is still nearly off (V_GS = 0) and now 1 µm wide. ``make -j5 scan`` at 6ee8701 found no setting with
       Im Z at or below zero between 100 MHz and f0. The sweep from 100 Hz of ``make study`` (tt, point 2) shows
       the band below that range: Im Z is negative from 11 kHz to 8.9 MHz (−40 Ω at 1 MHz) while Re Z at 10 MHz
       is 40 Ω, and f0 is read from 10 MHz up, so the band gives no false f0 (row C4). Not yet after extraction:
       the tuning testbench (pending row ``active_inductor:spec:settings_valid``).
   * - T4
     - An off or nearly-off R_G cannot carry M1's gate leakage. With M1 of 20u/0.2u ng4 at V_G 1.0 V, an
       off NMOS (gate on vss) left 414 mV of gate error at tt. A nearly-off NMOS (V_GS = 0) left 111 mV at
       1u, and 38 mV at tt and 90 mV at ff at 10u. A long conducting PMOS (0.15u/10u, gate on vss) left
       0.04 mV.
     - critical
     - R_G is the long conducting PMOS, and the docs give its measured gate error.
     - ``make -j5 scan`` and ``make zin`` at 6ee8701: the gate error is at most 0.04 mV at every corner. Not yet
       after extraction: vgate_err_mv of the tuning testbench (pending row ``active_inductor:spec:gate_bias``).
   * - T5
     - With V_L on the PMOS gates, the edge of validity moves with the PMOS against NMOS skew, because
       G_p = G_MS − k1 g_m1. At V_G 1.08 V the lowest V_SG valid everywhere was 0.80 V at sf, 0.84 V at ff,
       0.92 V at tt, 1.00 V at ss and 1.06 V at fs, a spread of 260 mV. At one common edge G_p ranged from
       −532 µS (fs) to +1316 µS (sf), and Q peaks of 4.4 to 10.3 sat at each corner's own edge.
     - critical
     - V_L sets the drain-to-source voltage of the loads M_S1 and M_S2 through the common-mode loop, since
       that is what tracks the edge across the corners.
     - ``make -j5 scan`` at 6ee8701: the edge of validity lies at 100 to 125 mV of V_L drop over the five
       corners and the four corners of the V_G × V_ctrl range, against 260 mV of V_SG here. Not yet after
       extraction: the q_vl and tuning testbenches (pending rows ``active_inductor:spec:q_2ghz`` and
       ``active_inductor:spec:settings_valid``).
   * - T6
     - How many settings are found latched depends on the size of the nodeset. On the first topology a
       nodeset of ±50 mV put the lower edge of the box at V_SG 1.005 V, and ±100 mV found more latched
       states and moved it to 1.060 V.
     - critical
     - Every op runs from the symmetric point and from nodesets of V(s1) − V(s2) = +100 mV and −300 mV. A
       setting whose states differ by 50 mV or more in ``|V(s1) − V(s2)|`` is invalid, and the testbenches
       print vs_diff_mv.
     - The nodesets gave way to the DC-state search by continuation (row N1, ``tests/test_dc_states.py``).
       ``make -j5 scan`` at 6ee8701 found one state in every setting. Not yet after extraction: the tuning
       testbench (pending row ``active_inductor:spec:settings_valid``).
   * - T7
     - A slow tail through the gate networks fails the kick row with no ringing at all. On the first
       topology 9 of 15 kicks, with first peaks of 7.6 to 11.5 mV, still held 0.3 to 0.6 mV at 25 ns, about
       3 to 8% of the first peak against 1% allowed at 20 ns.
     - critical
     - The time constants of R_G with C_C and of R_B with C_B, or the charge they hold, are sized so that
       less than 1% of the first peak is left at 20 ns. settle_ns counts such a tail like ringing.
     - ``make study`` at 6ee8701: over 15 kicks at the five corners the slow tail at 20 ns is at most 0.007% of
       the first peak, and every kick settles within 15.9 ns. ``tests/test_transient.py`` checks the split of
       tail and ringing on records of known decay. Not yet after extraction: the kick testbench (pending row
       ``active_inductor:spec:kick_settle``).
   * - T8
     - The gate coupling k1 is not the divider C_C/(C_C + C_gg1), because the source swing bootstraps C_gs.
       v(g1)/v(inn) measured 0.81 in one sizing and 1.6 to 2.7 in another.
     - major
     - The hand analysis takes k1 and k3 from a small AC run and lists them as fitted values.
     - ``make hand`` reads k1 and k3 from the AC run at the model's f0 and prints the divider beside k1 (0.70 to
       0.75 against 0.89 to 0.92 at tt, ``make hand`` at 6ee8701). ``test_schematic_model_matches_simulation``
       holds the model with these values within 1% of the simulated f0 and Z_in at f0.
   * - T9
     - The probe's devices are too small for the mismatch row. On the AC-coupled variant, 20 samples at tt
       gave σ/mean of f0 of 2.24% at a 2 GHz setting and 2.01% at the highest-Q setting, against 1.33%.
     - critical
     - Each device group's share of σ(f0) is measured first, and only the groups that dominate are widened
       (R1, T18).
     - ``analysis/shares.py`` measures the shares, and ``make study`` and ``make signoff`` at 6ee8701 measure
       the spread: 1.83 to 3.28% against 1.33%. Not met (pending row
       ``active_inductor:spec:f0_mismatch/schematic``).
   * - T10
     - The plan had put another fault in place of the users' varactor fault. The users asked for the
       varactor shorted in the layout, which collapses the tuning range. The plan planted half a varactor
       removed, which still leaves a tuning range and need not fail.
     - major
     - The fault shorts the varactor in the layout (s1 to vctrl) and aims at a tuning row, f0_high or
       settings_valid, whichever the run shows failing.
     - None yet: the fault comes with the tuning testbench (pending row ``fault:varactor_shorted``).
   * - T11
     - Letting V_L set a current into a diode-connected PMOS that drives the loads does not track the
       corners. The edge spread over the five corners by 210 to 500 mV in V_L, against 260 mV with V_L on
       the gates, and at ss the sink had to reach V_L of about VDD.
     - critical
     - Not used. V_L sets the loads' V_SD through the common-mode loop instead.
     - Nothing to test, because the design does not use it. The law that replaced it is covered under T5.
   * - T12
     - The loads' V_SD does track the edge (near 1/(k1 (g_m/I_D)_1)), but a loop that sets it on a replica
       carries a replica error that moves with the corner. The replica loop spread by 140 mV, with M3's gate
       13 to 32 mV below vb3 and most at ff. Sensing the core's own drains left 20 to 30 mV at one V_G and
       75 mV across V_G. With followers of unequal density the edge held within 20 mV over all corners and
       the whole box, and Q(2 GHz) was 3.34, 9.41 and 3.41 at tt, ss and ff.
     - critical
     - Two long conducting PMOS sense the core's own drains on cm. Two source followers of unequal density,
       biased in proportion to M1's current, make a level shift that grows with M1's overdrive, and a
       five-transistor OTA drives the load gate vp. The 20 mV left against a 12 mV window is the first
       attempt of the core study.
     - ``make -j5 scan`` at 6ee8701: the twenty edges lie within 100 to 125 mV, with the lowest at V_G 1.08 V,
       where Q(2 GHz) is read. The box ends 2.5 mV inside the lowest edge, and q_2ghz is met on the schematic
       (row C5 lists what mismatch does to that margin). Not yet after extraction: the q_vl testbench (pending
       row ``active_inductor:spec:q_2ghz``).
   * - T13
     - The common-mode loop needs compensation, and a differential kick does not excite it. Without
       compensation a 5 mV V_L step rang with a 20 ns period and threw the core into a 364 mV differential
       burst at ss. With a MOS capacitor on the load gate, 5 mV steps settled in 24 to 129 ns with 0 to 18%
       overshoot at all five corners.
     - critical
     - A MOS capacitor on vp compensates the loop. The kick testbench adds two 5 mV V_L steps a corner and
       prints cm_overshoot_pct and cm_settle_ns (R4).
     - The V_L steps of ``make study`` found attempt 2's loop ringing at 15 to 20 MHz and growing at ff, sf and
       fs, because its NMOS capacitor on vp was in depletion at low vp (row C1). Since attempt 3 (6cb8484) CP is
       a PMOS capacitor to vdd and the sense devices are 5 µm long, and the steps of the chosen design (``make
       study`` at 6ee8701) settle in 42 to 292 ns with at most 0.22% overshoot and less than 2.7 µV of
       differential burst at all five corners. Not yet after extraction: the kick testbench (pending row
       ``active_inductor:spec:kick_settle``).
   * - T14
     - Pushing k3 g_m3/g_m1' toward 1 makes Re Z negative at low frequency, though the one-node estimate
       stays below 1. A 4 times larger C_B (k3 from 0.83 to 0.95, estimate 0.87 to 0.91) gave Re Z(10 MHz)
       of −187 to −242 Ω at tt, ss and ff, and a wider M3 −450 to −860 Ω. With the tracked edge, Q reached 8
       to 11 at k3 g_m3/g_m1' of about 0.77, because a slightly negative G_p cancels the series loss.
     - major
     - The core is sized by its measured validity and Q, not by the one-node estimate, and Re Z at 10 MHz
       stays in the validity test.
     - ``make -j5 scan`` at 6ee8701 found Re Z at 10 MHz positive in every setting, though ``make hand`` puts k3
       g_m3 at g_m1' at point 2 (Re Z at 10 MHz is 40 Ω there). The attempt-3 variants with a larger k3 g_m3
       lost validity this way at ff (``docs/sizing.md``). Not yet after extraction: the tuning testbench
       (pending row ``active_inductor:spec:settings_valid``).
   * - T15
     - The mismatch of the level-shift followers enters V_SD one to one. Followers of 0.1 µm² gave a V_SD σ
       of 14.4 mV with 2 of 20 samples invalid, and 2 µm² gave 5.1 mV with none invalid, against a Q ≥ 5
       window of about 12 mV.
     - critical
     - The followers, their sinks and the OTA's input devices are sized for mismatch, and the mismatch run
       checks every sample's validity (S2).
     - FA is 2.1 µm² and FB 64 µm². The share study at 6ee8701 gives every loop device less than 0.2% of the f0
       variance at point 2. Of the 20 samples of ``make study`` at the best-Q setting, 1 (tt), 7 (ss) and 5 (ff)
       are invalid, because that setting is 2.5 to 7.5 mV from the edge (row C5). Not met: pending row
       ``active_inductor:spec:f0_mismatch``. The Q of mismatch samples is not measured yet.
   * - T16
     - A level shift that needs V_L above the supply is no usable control. The probe's box needed V_L of
       VDD + 85 to 130 mV, and a variant with a shorter follower centred it near VDD but spread by 25 mV.
     - critical
     - Every control range in ``benches/controls.inc`` lies inside the supply at every corner, and a V_L
       referred to vdd stays below it (R2).
     - ``benches/controls.inc`` at 6ee8701: V_L runs from VDD − 100 to VDD − 40 mV, and V_G and V_ctrl stay at
       or below 1.08 V. Not yet after extraction: the q_vl testbench (pending row
       ``active_inductor:spec:q_2ghz``).
   * - T17
     - The kick settles close to the 20 ns row at ss. The tracked design took 9.9, 18.3 and 22.1 ns at its
       three least damped settings at ss.
     - critical
     - The core study reports kicks at every corner and keeps margin. Widening the box toward the edge is
       checked against the kick, not only against Q.
     - ``make study`` at 6ee8701: the three least damped picks settle within 8.6 ns at ss and 15.9 ns at worst
       (ff, phase-slope pick). Not yet after extraction: the kick testbench (pending row
       ``active_inductor:spec:kick_settle``).
   * - T18
     - The f0 spread is a spread of the stack current, set by M3, R_B and the replica, not by the
       capacitors. One-sigma shifts of one device at a time (tt and ff, two settings) gave M3 0.92%
       (threshold) and 0.63% (length, since the kit's 2 nm length mismatch is 1.5% of 0.13 µm at any
       width), R_B 0.69%, the replica M3r 0.52% + 0.52%, M1r 0.39% and M1 0.13% + 0.27%. The varactor, C_C,
       C_B, M_S and the loop gave 0.15% or less each. The root-sum-square of 1.6% compares with 1.9 to 2.1%
       from 20 samples. A longer, wider M3 (36u/0.26u) with a larger R_B and a double replica gave 0.9 to
       1.3% at tt, ss and ff and 3.58 GHz at ss, but its larger gate loaded C_B (k3 from 0.83 to 0.67) and
       Q(2 GHz) fell to about 1 to 2.
     - critical
     - M3 is made longer, and R_B and the replica are sized for the current spread, with C_B scaled with
       M3's gate so that k3 holds. The replica stays full size. The kit's model wrapper takes no delvto on
       the instance, so a share study shifts devices through a copy of the wrapper with added shift
       parameters, in the analysis only.
     - ``analysis/shares.py`` shifts a device's threshold with a voltage source in series with its gate and its
       length through ``l``, in a copy of the netlist, rather than through a copy of the wrapper. At 6ee8701 its
       root sum of squares of 2.24 to 2.45% compares with 1.84 to 2.35% from 20 samples, and the replica mirror
       (M1R, M3R, M3, M4) holds more than 85%. The self-biased M3 tried in attempt 3 reached 1.05 to 1.13% but
       lost f0 (``docs/sizing.md``). Not met: pending row ``active_inductor:spec:f0_mismatch/schematic``.
   * - T19
     - The level shift the loop needs is not proportional to the edge. With the edge placed at
       V_L = VDD − c, ΔV must rise by 79 to 93 mV from V_G 0.80 to 1.08 V at every corner, and a scaled
       copy of M1 gives at most about 64 mV. A retuned follower pair (slope 1.1 to 1.25) with its offset set
       by length steps put every edge at VDD − 50 to −80 mV. Its box, V_L from VDD − 50 to VDD − 10 mV, was
       valid at all five corners with Q(2 GHz) of 5.30, 7.09 and 3.28 at tt, ss and ff, but f0 at ss
       reached only 2.82 GHz, one kick took 25.8 ns (sf, top of the box), and σ/mean of f0 was 1.39% with 1
       of 20 samples invalid.
     - critical
     - The follower pair keeps its slope against V_G and takes its offset from length steps. ff at high
       current (20 mV off) and a V_ctrl term are the next attempts, and the OTA's input devices are sized
       for mismatch.
     - Attempts 1 and 4 of the core study (a16af6c, 6ee8701) retuned the followers, the last to FA 16 µm/0.13
       µm, FB 16 µm/4 µm and 0.7 µm long sinks, which puts every edge at 100 to 125 mV with the lowest at V_G
       1.08 V. The chosen design gives Q(2 GHz) of 6.48, 12.19 and 7.32, f0 at ss up to 3.79 GHz and kicks
       within 15.9 ns on the schematic, with σ/mean of 1.83 to 3.28%. Not met: pending row
       ``active_inductor:spec:f0_mismatch``. Met on the schematic but pending until extraction:
       ``active_inductor:spec:q_2ghz``, ``active_inductor:spec:f0_high`` and
       ``active_inductor:spec:kick_settle``.

Review of the changed plan
==========================

One reader worked cases through the changed plan by hand, with nothing simulated (cases R1 to R6). Every
case was taken except R6.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - id
     - failing case
     - severity
     - fix (or reason for none)
     - test or run that covers it
   * - R1
     - Widening every device for the mismatch row cannot fit the current and still reach 3 GHz at ss. At
       fixed inversion f0 ∝ I/A and σ ∝ 1/√A. Going from 2.2% to 1.33% needs 2.7 times the area and going
       from 2.83 to 3.5 GHz at ss 1.24 times, so the core current grows about 3.4 times. At ff the two core
       halves alone would then draw about 2.9 mA (4.2 mA with 4 times the area). Widening at fixed current
       drops f0 about 2.5 times.
     - critical
     - Each device group's share of σ(f0) is measured first, one group shifted by its Pelgrom σ at a time
       at tt and ff. Only the dominant groups are widened, at their W/L, with the current budgeted by
       I ∝ f0·A. The replica stays full size, and mismatch is measured at tt, ss and ff.
     - The share study and attempts 2 and 3 of ``docs/sizing.md``. Widening only the dominant groups (a long
       replica, M3 at 0.2 µm) lost f0, and the self-biased M3 met the spread with f0 of only 3.0 GHz at tt.
       ``make -j5 scan`` at 6ee8701 gives at most 1.62 mA at tt, ss and ff (2.09 mA at fs). Not met: pending row
       ``active_inductor:spec:f0_mismatch/schematic``. The current row waits for extraction (pending row
       ``active_inductor:spec:supply_current``).
   * - R2
     - A level shift that follows V_SD* one to one puts every valid setting above VDD. With
       V_SD = (VDD − V_L) + ΔV and ΔV = V_SD*, the edge is at V_L = VDD and the valid side needs V_L above
       it. With ΔV = κ V_SD* the range shrinks to about 37 mV below VDD, with no margin at κ = 0.71.
     - critical
     - ΔV = V_SD* − c, with unit slope and c of 40 to 50 mV. The core study passes only with V_L,max at
       most VDD − 10 mV at ss.
     - ``benches/controls.inc`` at 6ee8701: V_L,max is VDD − 40 mV at every corner, ss included. The edges lie
       at 100 to 125 mV, so c came out near 100 mV rather than 40 to 50 mV, which the loads' V_SD at the edge
       needs. Not yet after extraction: the q_vl testbench (pending row ``active_inductor:spec:q_2ghz``).
   * - R3
     - A negative G_p makes Re Z negative above f0, and Im/Re of two negatives reads as a large false Q. At
       a valid setting near the edge with f0 = 1.9 GHz, both Im Z and Re Z are negative at 2 GHz and
       Q(2 GHz) comes out positive and unbounded. A probe saw such peaks of 4e3 to 4e4.
     - critical
     - Q counts only where Im Z > 0 and Re Z > 0 at that frequency. Every sweep prints the lowest frequency
       above f0 where Re Z < 0, and a pytest case with both parts negative guards the code.
     - ``tests/test_zin.py::test_no_q_where_re_and_im_negative`` and ``test_no_q_where_one_part_negative`` hold
       the rule in ``analysis/zin.py``, which the scan and the zin testbench use. The q_vl testbench is still to
       come (pending row ``active_inductor:spec:q_2ghz``).
   * - R4
     - A short common-mode kick cannot reach the common-mode loop. The drains settle in about 30 ps
       (2.8 mS against 0.1 pF), the sense node through two PMOS of MΩ in about 20 to 30 ns, and the loop in
       24 to 129 ns. A 25 ns window passes whether the loop is compensated or not.
     - critical
     - The kick testbench adds a 5 mV V_L step, 500 ns long at a step of 0.5 ns or less, at the q_vl best
       setting and at the lowest V_G of each corner. It prints cm_overshoot_pct and cm_settle_ns, a
       differential excursion during the step counts in settle_ns, and a growing common-mode envelope stops
       it with an error.
     - ``make study`` steps V_L at the best-Q setting and at the lowest V_G of each corner, and
       ``analysis/transient.py`` stops with an error on a growing envelope (``tests/test_transient.py``). It
       caught the ringing loop of attempt 2 (T13, C1). Not yet after extraction: the kick testbench (pending row
       ``active_inductor:spec:kick_settle``).
   * - R5
     - The users' acceptance asks for R and C extraction, while signoff extracts C only unless a cell sets
       ``parasitics = "rc"``. No cell set it.
     - major
     - Every cell of the sign-off configurations sets ``parasitics = "rc"``.
     - ``signoff/active_inductor.toml`` sets it for every cell of its library, and signoff's pex check
       extracted wire resistance in the 19 cells of ``layout/cells.tcl`` in ``make test``. The inductor has no
       layout yet, and ``signoff/ctle.toml`` does not exist yet.
   * - R6
     - The stretch rows (RLC accuracy, noise, CTLE) are locked as binding, so the first release waits for the
       CTLE, which the users placed after it. The inductor could meet every binding row while the
       ``ctle:spec:*`` rows stay pending, and there is no release.
     - minor
     - Not taken. The project binds every row that the users named, so the open list is empty only when
       every row is met, and the first release waits for the stretch rows. The noise limit of 20 pA/√Hz is
       the project's own, as the users gave none.
     - Nothing to test. The ``ctle:spec:*`` rows stay in ``signoff/pending`` until they are met.

Review of main at 43fb53d
=========================

``make`` and ``make test`` on a fresh clone of commit 43fb53d with an empty HOME on 2 cores were both green
and ended ``SIGNOFF OPEN``, yet one check could pass what it exists to catch (cases N1 to N8).

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - id
     - failing case
     - severity
     - fix (or reason for none)
     - test or run that covers it
   * - N1
     - The one-DC-state test started the op from nodesets of V(s1) − V(s2) = 0, +100 mV and −300 mV and
       hoped that Newton would leave the symmetric root. On a toy latch (two cross-coupled NMOS with 10 kΩ
       loads) all three starts returned to it (states within 1 mV of zero), while latched states exist at
       ±1.16 V. A latched setting would therefore read as valid. The spread was also taken over
       \|V(s1) − V(s2)\|, so two latched states of opposite sign read as one.
     - critical
     - ``benches/dc_states.inc`` forces 2 mA into s1 and out of s2, more than one side of the block
       carries, and follows each branch down to zero forcing with a ``dc`` sweep, so continuation keeps the
       branch. The end states and the op from the symmetric start must lie within 50 mV, with the signed
       spread. A forced start less than 0.5 V from zero on the side of its forcing fails the setting
       (``dc_not_forced``). zin.sp and ``analysis/scan.py`` use the same file.
     - ``tests/test_dc_states.py`` runs the search in ngspice: the toy latch and a latch with 5 kΩ source
       degeneration read as two states, a pair with 8 kΩ as one, the old nodeset starts miss the toy latch,
       and a 40 µA forcing is refused. ``test_opposite_latched_states`` in ``tests/test_zin.py`` passes now.
       ``make zin`` (15 runs) and the scan at tt (339 settings) on the first attempt gave every setting the
       verdict that the nodeset starts gave (``docs/sizing.md``).
   * - N2
     - The scan's fine sweep solved its op from a nodeset of 0.45 V on s1 and s2, while the coarse sweep
       started from the first op's V(s1). At tt, V_G 0.80 V, V_ctrl 1.08 V and a 10 mV drop the refined f0 was
       0.5745 GHz, 0.4% above the 0.5721 GHz of the coarse sweep's own solution, and ``docs/sizing.md``
       reported the refined figure.
     - major
     - Every op of a setting now starts from the same point, so the coarse and the fine sweep use one
       solution.
     - The scan at tt of ``docs/sizing.md``: refined and coarse f0 agree within the fine step.
   * - N3
     - The mismatch table of ``docs/sizing.md`` gave population sigmas, each sqrt(39/40) of what signoff
       reports (0.0415 against 0.0421 at tt point 1).
     - minor
     - The table gives signoff's figures and names the run.
     - The signoff run named in ``docs/sizing.md``.
   * - N4
     - ``analysis/zin.py`` had no case just past VALUE_TOL or STEP_SLACK. Raising VALUE_TOL from 1e-6 to 1e-2,
       or STEP_SLACK from 1e-4 to 9e-4, left every test green.
     - minor
     - Cases just inside and just past each tolerance.
     - ``test_duplicate_value_tolerance`` and ``test_refine_step_slack`` in ``tests/test_zin.py``, each
       failing with the raised tolerance.
   * - N5
     - ``make signoff`` failed on a fresh clone after ``make layout``, because the fault rlc_cp_rp_swapped
       calls ``.venv/bin/python``, which only ``make setup`` makes. The zin post script ran under the
       system's python3, so the f0_mismatch figures came from packages that no project file installs.
     - major
     - ``make signoff`` makes ``.venv`` first, and every post script and command of
       ``signoff/active_inductor.toml`` runs in ``.venv``.
     - ``make layout`` then ``make signoff`` on a fresh clone with an empty HOME (``docs/budget.md``).
   * - N6
     - Row B3 named the pending row of the missing-values report, which had left the list when the hand
       analysis was built.
     - minor
     - B3 names the document section and the tests instead.
     - ``tests/test_doc_pending.py`` fails on any pending key in ``doc/``, ``docs/`` or the README that is
       not in ``signoff/pending``.
   * - N7
     - The quad cells quad_m12, quad_m34 and quad_pload no longer match the block. quad_m34 ties the gates of
       M3 and M4 to the opposite sources, which the AC coupling replaced, and the widths and fingers differ
       from the schematic. Nothing said so.
     - major
     - The cells are redrawn at the block's sizes. quad_m34 has its gates on the ports g3 and g4, and
       quad_pload is replaced by the mirror mirror_ms (row P1).
     - signoff's lvs passes on each cell against its own schematic in ``make test``, and the cells' devices
       are those of ``cells/active_inductor.spice`` (row P2).
   * - N8
     - ``analysis/plot_scan.py`` drew a valid setting without Q(2 GHz) as Q = 0, a value never measured.
     - minor
     - Such a setting leaves a gap in the line.
     - ``test_missing_q_leaves_gap`` in ``tests/test_plot_scan.py``.

Findings of the primitive cells
===============================

Drawing mirror and varactor_array and a cell for every device group of the block found the cases P1 to P8.
The figures come from ``make layout``, ``make cv`` and ``signoff run --only drc,lvs,pex`` at commit e47cd48,
and from ``make -j5 scan`` on its schematic (``docs/sizing.md``). The trials named in P2 and P4 (C_C and C_B
at 8 and 16 fingers, and in wells a row) ran on the tree before that commit and were not kept.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - case
     - failing case
     - severity
     - what the project does
     - test or run
   * - P1
     - quad_cc needed an even number of fingers a group, so M1 (6 fingers) and M3 (14) could not be drawn at
       their sizes, and a row ending on a drain would have put its end dummy between drain and source, which
       LVS counts as an extra device.
     - major
     - A group of an odd number of fingers is allowed in rows with an even number of groups. The groups turn
       in turn, so every row ends on a source. M1/M2 and M3/M4 are drawn AB over BA.
     - ``quad_cc.test``, and lvs of quad_m12 and quad_m34.
   * - P2
     - Some device groups could not be drawn at the schematic's finger counts: a quad needs two groups a
       device, and interleaved varactor rows need four units a half.
     - major
     - The schematic takes the layout's finger counts at equal W and L: OA and OB 2 fingers (was 1), CV1 and
       CV2 4 fingers (was 2). The rescan is in ``docs/sizing.md``. CC and CB keep 2 fingers, because 8 and 16
       fingers cut C_B by 13.5% in the model and the rescan with them lost Q(2 GHz) (2.7 at tt).
     - ``make -j5 scan`` on this change, ``docs/sizing.md``.
   * - P3
     - An end dummy tied to the end strip's net adds its gate capacitance to that net. On var_cv it added
       19.2 fF to s1 (C_v min 13 fF), and on mirror_rg it would add about 13 fF to g1.
     - major
     - mirror takes ``dummy_net``, which puts the dummies on diffusion of their own on a quiet net. var_cv
       ties them to vss, mirror_rg to vg, mirror_rs to vdd and mirror_rb to vss.
     - ``make cv``: dummies 0 fF on every capacitor cell (``docs/hand-analysis.md``).
   * - P4
     - C_C and C_B are PMOS capacitors whose body is their own signal net (g1, g2, s1, s2). Interleaving the
       halves in rows put a well on every row, 142 fF of n-well on g1 against 89 fF on g2, and wells of
       different nets must stand 3.2 µm apart (NBL.c).
     - major
     - var_cc and var_cb put their halves side by side, one well and n+ ring each. The own check takes two
       halves side by side as placed when they are alike and level, and interleaved halves only when their
       centroids coincide.
     - ``tests/test_check_layout.py`` (var cases), signoff drc of var_cc and var_cb.
   * - P5
     - The drawn n-wells are larger than the schematic's estimate in ``benches/wells.inc``: 80.9 against
       51.7 fF on g1 and g2, 124.8 against 92.9 fF on s1 and s2. Magic's extraction leaves them out.
     - major
     - Listed in ``docs/hand-analysis.md``. The testbenches after extraction must add the drawn figures.
     - None yet: the assembled layout (pending row ``active_inductor:spec:area``).
   * - P6
     - var_cv's wiring adds about 23 fF to s1, so C_v tunes 3.9 to 1 after extraction instead of 9.9 to 1,
       and the wire resistance of var_cb shows as 0.9 mS at 2 GHz, more than the hand model's G_S at point 2.
     - major
     - Listed in ``docs/hand-analysis.md``. The f0 range and Q after extraction are measured in the
       assembled block.
     - None yet: the tuning and q_vl testbenches after extraction (pending rows
       ``active_inductor:spec:f0_high`` and ``active_inductor:spec:q_2ghz``).
   * - P7
     - The 19 cells take 4,484 µm² with their rings (signoff's area figures) before any routing between
       them, against the block's 5,000 µm². var_cb (1,416 µm²) and var_cc (789 µm²) are the largest, and
       their end dummies are full units.
     - major
     - Stated here and in ``docs/budget.md``. The assembly must share rings and shrink the capacitor cells.
     - None yet: pending row ``active_inductor:spec:area``.
   * - P8
     - A single-finger pair in one row (AB) sits exactly half a pitch from the row centre, the limit of the
       mirror rule.
     - minor
     - Accepted, because one finger a device can do no better. A pair that must match closely is drawn with
       more fingers.
     - ``test_mirror_offsets_in_pitches`` in ``tests/test_check_layout.py``.

Findings of the core study
==========================

The core study (``docs/sizing.md``) ran the scan, kicks, V_L steps and mismatch samples on the schematic
at every corner. Its runs found the cases C1 to C6.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - id
     - failing case
     - severity
     - fix (or reason for none)
     - test or run that covers it
   * - C1
     - After a 5 mV V_L step the common-mode loop of attempt 2 (340450e) rang at 15 to 20 MHz. At tt it
       overshot by 149 to 405% and had not settled at 500 ns, and at ff, sf and fs its envelope grew. The
       NMOS capacitor on vp was in depletion wherever vp sat below about 0.4 V, and the 20 µm sense devices
       put a second pole at cm. A kick cannot show this (R4).
     - critical
     - CP is a PMOS capacitor of 40 µm/2 µm from vp to vdd, in inversion at every vp, and R_S is 5 µm long
       (6cb8484).
     - ``make study`` on attempt 3 (1033892) and on the chosen design (6ee8701): every step at the five
       corners settles in 18 to 330 ns with at most 1.65% overshoot. ``tests/test_transient.py`` holds the
       growing-envelope error.
   * - C2
     - Halving both loads M_S does not make the block oscillate or lose validity. At tt and the best-Q
       setting f0 moves from 3.75 to 3.83 GHz and the kick settles in 2.7 ns, because the common-mode loop
       lowers vp until the narrower loads carry the stack current at the same V_SD. The planned fault
       ``fault:ms_halved`` can therefore not fail the kick row on this design.
     - major
     - None yet. The fault needs another target or another change that the design cannot absorb. The
       pending row ``fault:ms_halved`` says so.
     - ``make study`` at 6ee8701, part ms_halved (and at 1033892 on attempt 3).
   * - C3
     - R_B of 0.15 µm, nearly off, carried the gate leakage of M3 and C_B with 21 mV (tt) to 46 mV (ff) of
       drop between vb3 and g3. The drop cut the stack current, and through R_B's own 10 mV threshold
       mismatch it was the largest share of the f0 spread: 63 to 84% at tt and ff.
     - major
     - R_B is 1 µm wide (attempt 2, 340450e). It stays nearly off (V_GS = 0), so C3 does not bring T3 back.
     - ``analysis/shares.py`` at 6ee8701: RB1 and RB2 hold 11% at tt and 35% at ff of a smaller spread.
       ``make -j5 scan`` found no setting with Im Z at or below zero from 100 MHz to f0 (T3).
   * - C4
     - Below 100 MHz Z_in is capacitive in a band. At tt and point 2, Im Z is negative from 11 kHz to
       8.9 MHz (−40 Ω at 1 MHz), where the coupling through C_B hands over to the bias through R_B.
     - minor
     - None. The validity test starts at 100 MHz, f0 is read from 10 MHz up, and ``docs/sizing.md`` tells
       the user about the band.
     - ``make study`` at 6ee8701, part lowfreq.
   * - C5
     - The best-Q setting sits close to the edge of validity, so mismatch can make it oscillate. On the chosen
       design (6ee8701) 1 of 20 samples at tt, 7 at ss and 5 at ff have Re Z at f0 below zero at the best-Q
       setting, which lies 2.5 to 7.5 mV from the edge. On attempt 3 it was 3 of 20 at ss, 5 mV from the
       edge.
     - major
     - None yet. The signoff mismatch row samples points 1 to 3 only, which lie 30 to 50 mV from the edge.
       A wider Q window or a flatter edge is the design change that would close it.
     - ``make study`` at 6ee8701, part mismatch. Pending rows ``active_inductor:spec:q_2ghz`` and
       ``active_inductor:spec:f0_mismatch``.
   * - C6
     - The kick measure first took the first peak as the first turn of \|v\| after the pulse end. At an
       overdamped setting that turn is a sub-mV undershoot, so the pulse was rescaled to 6.7 to 19 mA and the
       run then had no peak at all (ff and sf, lowest f0).
     - major
     - The first peak is the largest swing from the pulse start up to the first turn after the pulse end,
       which a 50 ps pulse puts at or just before the pulse end.
     - ``tests/test_transient.py::test_overdamped_kick_peaks_at_the_pulse_end``. ``make study`` at 1033892
       and at 6ee8701 kicks every pick at the five corners without an error.

Bias over temperature
=====================

A review of main at f6dd5ff scanned the box at the crossings of process, supply and temperature (cases X1 to
X4), and a reading of the changed plan worked cases through it (Y1 to Y5). The bias of attempt 5 in
``docs/sizing.md`` answers them. One fresh reviewer then got the requirements and the change and worked
concrete cases through it with schematic probes (cases V1 to V7). The figures of the last column come from
``make -j5 scan``, ``make crossings`` and ``make signoff`` on attempt 5 at commit 7855212 (``docs/sizing.md``,
``docs/crossings.md``). The
reviewer's own figures come from scratch probes without the DC-state search, and its mismatch figures from 30
samples of the kit's mismatch models.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - id
     - failing case
     - severity
     - fix (or reason for none)
     - test or run that covers it
   * - X1
     - Slow and cold, the block stopped working. At ss, −40 °C and 1.08 V, 130 of 325 settings were invalid,
       f0 0.13 to 0.64 GHz and the current at most 0.17 mA, because the replica's current followed V_G less
       two thresholds (M1R over M3R).
     - critical
     - ss_cold is a locked corner. The reference is MR (0.48/0.13 µm) and MRL (0.4/2 µm) with their gates on
       V_G, into a PMOS mirror that feeds the diode M3R, so one threshold sets the stack current. The V_G
       range is 0.55 to 1.08 V.
     - ``make crossings`` on attempt 5: ss_cold 0 of 325 invalid, f0 0.20 to 4.16 GHz, 1.49 mA, 0.72 times
       tt. The rows f0_low, f0_high, q_2ghz and supply_current at ss_cold stay pending until the tuning and
       q_vl benches run after extraction.
   * - X2
     - Fast and hot at low supply, the block drew 4.80 mA, tuned from 2.78 to 5.69 GHz and had no valid V_L
       drop at V_G 1.08 V (ff, 125 °C, 1.08 V, 110 of 325 invalid).
     - critical
     - As X1. The short MR sits near its temperature-flat point at V_G 1.08 V, so the current at the top of
       the V_G range moves little with temperature.
     - ``make crossings`` on attempt 5: ff_hot 0 of 325 invalid, f0 0.996 to 4.77 GHz, 2.29 mA, 1.11 times
       tt. Pending rows as for X1.
   * - X3
     - The box top is not safe under mismatch. At V_G 1.08 V and a 100 mV drop, 4, 12 and 9 of 40 samples
       (tt, ss, ff) had Re Z < 0 at f0.
     - critical
     - Taken by the mismatch issue: points 4 to 7 in the zin bench and the edge of validity under mismatch
       as a study figure. The box top of attempt 5 is 80 mV, which lies 5 mV inside the lowest edge
       (ff_hot) and 20 to 60 mV inside the others.
     - Pending rows ``active_inductor:spec:box_top_mismatch`` and ``box_top_mismatch/schematic``.
   * - X4
     - The f0 spread missed with seeds that the design was never run on: σ/mean 1.50 to 2.78% against
       1.333%, and 1.83 to 3.28% with signoff's seeds.
     - critical
     - M1R has left the stack current, but the new reference devices are small and the spread grew (V1).
       The mismatch issue sizes the reference, M3R and M3 for it.
     - ``make signoff`` on attempt 7: 3.26 to 6.07% (``docs/sizing.md``). Pending row
       ``f0_mismatch/schematic``.
   * - X5
     - ff_hot_hv: box top past the edge at low V_G; the kick there never settled in 100 ns.
     - critical
     - R_D, 6/0.5 µm with gates on vb3, loads the ports.
     - ``make crossings``; ``tests/test_kick_rows.py``; fault rd_removed.
   * - X6
     - ss, V_G 1.08 V: after 0.5 mA for 10 µs the ports flipped rail to rail, as cm followed the higher port.
     - critical
     - R_S senses cm through long PMOS gated at vss; R_D is the loss.
     - ``tests/test_overdrive_rows.py``; fault sense_on_loss.
   * - Y1
     - R_B at V_GS = 0 could not hold g3 at ss_cold (1.15 TΩ, 87 to 113 mV of sag) and stay nearly open at
       ff_hot at once. A wider R_B traded the sag against a capacitive band up to 88 MHz.
     - critical
     - R_B is 0.3/4 µm with its gate on vbr. vbr is the gate of the diode MX (4/1 µm, source on vb3), which
       carries the current of MP2 (0.15/8 µm), a small fixed fraction of the reference current. R_B's
       conductance then follows that current and not a threshold. C_B is 52 µm, because at 64 µm k3 g_m3
       exceeded g_m1' at cold and Re Z at 10 MHz fell below zero at V_G 1.08 V (ss_cold and ff).
     - ``make crossings`` and ``make -j5 scan`` on attempt 5: the largest g3 sag is 0.89 mV (ss_cold) and
       1.75 mV (sf), and the capacitive band ends below 36 MHz at every corner (22.4 MHz at ff_hot, 35.5 MHz
       at ff). R_B is checked again at the M3 size that the mismatch issue sets.
   * - Y2
     - Neither a constant-g_m cell nor I = V_G/R can be tuned by V_G, and an offset from one V_GS follows
       process.
     - critical
     - The V_G range and the transfer were chosen together. The short MR dominates at the top of the range,
       where it is nearly flat in temperature, and the long MRL adds current at the bottom, where it is
       flatter than the short device. At V_G 0.55 V the current is still 4.8 times larger at ff_hot than at
       ss_cold, which sets both ends of the range (V4).
     - ``make crossings`` and ``make -j5 scan`` on attempt 5: every setting valid at all fifteen corners and
       crossings, f0 max at least 3.45 GHz (ss) and f0 min at most 0.996 GHz (ff_hot). The current spans 7.4
       times (ff_hot) to 23.6 times (ss_cold_hv) over the V_G range in the reviewer's probe.
   * - Y3
     - A kit resistor in the bias would have no primitive to draw it.
     - major
     - The bias holds sg13_lv devices only, which the mirror primitive can draw.
     - The cells are redrawn by the mismatch issue. Pending row ``primitive:mirror``.
   * - Y4
     - With seven corners the settings come to 12,300 to 12,950 and 168 transients, about 64 to 80 minutes
       on 2 cores.
     - major
     - The budget is kept in core-seconds against 45 minutes on 2 cores, with the DC-state search in tuning
       and in zin's samples only, and varactor_shorted aimed at f0_high.
     - ``docs/budget.md``: about 4,080 of 5,400 core-seconds at the schematic's cost a setting. The cost on
       the extracted netlist is measured with the layout (issue 14).
   * - Y5
     - Two box-top points miss least-damped settings: at ff the setting at V_G min and V_ctrl max has an edge
       as low as point 5's.
     - major
     - Points 4 to 7 at all four corners of the V_G × V_ctrl range, built by the mismatch issue. On attempt 5
       the lowest edge of ff_hot is at V_G 0.55 V and V_ctrl 1.08 V (85 mV).
     - Pending rows ``box_top_mismatch`` and ``box_top_mismatch/schematic``.
   * - V1
     - The new reference makes the f0 spread larger. 30 samples at tt point 1 gave σ/mean 8.59% against 3.58%
       for the design of f6dd5ff with the same script. MR (0.48 × 0.13 µm, σV_T 15.6 mV) moves f0 by 3.0 to
       5.7% for one sigma, and M3R, now fed a fixed current, by 2.7 to 4.1% (0.9 to 1.4% before).
     - critical
     - None in this issue. The mismatch issue sizes MR, MRL, M3R and M3 for matching, with the current and
       temperature behaviour checked again at the crossings.
     - ``make signoff`` on attempt 7: σ/mean 3.26 to 6.07% at tt, ss and ff and points 1 to 3, against 1.83
       to 3.28% for attempt 4. ``analysis/shares.py`` at point 2: MR 45 to 47%, M3R 42 to 43%. Pending row
       ``f0_mismatch/schematic``.
   * - V2
     - Q(2 GHz) at the box top falls to 2.14, 1.70 and 1.98 at tt, ss and ff (0.95 at ss_cold), because one
       V_L range valid at every corner must end below ff_hot's edge (85 mV) while ss_cold's edge is at 135 mV.
       The common-mode loop also saturates at ss_cold: OT is in triode at V_G 1.08 V and the loads' V_SD
       moves only from 43 to 54 mV over the V_L range, and OB is in triode at a 20 mV drop at every corner.
       The followers' level shift follows temperature about 1.7 times faster than the loads' V_SD at the
       edge.
     - critical
     - None in this issue. The follower pair and the amplifier's input range are resized for temperature
       (the mismatch issue sizes the followers, T15). A scratch probe with FB at 32 µm put the edges at
       V_G 0.55 V within 170 to 195 mV at ss_cold, tt and ff_hot, against 85 to 140 mV, but moved the edges
       at V_G 1.08 V past 200 mV.
     - ``make -j5 scan`` and ``make crossings`` on attempt 5 (edges and best Q). Pending row ``q_2ghz``
       with the figures.
   * - V3
     - The supply current at ff is 2.917 mA at V_G 1.08 V, 2.8% inside the limit. It rises 1.7 mA/V with
       VDD, because MR's drain follows VDD − V_SG(MP0) and MR and MRL reach triode at 1.08 V. In 30
       mismatch samples at ff the mean was 2.882 mA with σ 0.163 mA.
     - major
     - None yet. A cascode on MR's drain would take out the supply term. Lowering the top current costs
       f0 max at ss (3.45 GHz).
     - ``make -j5 scan`` on attempt 5 (idd max). The supply_current row holds the nominal part.
   * - V4
     - f0_low at ff_hot has 0.4% of margin: 0.9963 GHz at V_G 0.55 V, V_ctrl 1.08 V and a 20 mV drop.
     - major
     - None yet. The lower end of V_G cannot move down because M3 is at the edge of saturation at ss_cold
       there (V5). Extraction adds capacitance, which lowers f0.
     - ``make crossings`` on attempt 5, ff_hot row.
   * - V5
     - At ss_cold and V_G 0.55 V, M3's V_DS is 88 mV against a V_DSAT of 93 mV, and its g_ds/g_m is 0.094.
     - minor
     - None. The setting is valid (f0 0.20 to 0.25 GHz, Re Z at 10 MHz 161 Ω). It leaves no room below
       V_G 0.55 V.
     - ``make crossings`` on attempt 5, ss_cold row (every setting valid).
   * - V6
     - After power-up at ss_cold and V_G 0.55 V, g3 needs 1.09 ms to come within 1 mV of its final value,
       because R_B's conductance follows MP2's current of about 2 nA there. At ff_hot and V_G 1.08 V it takes
       15 µs.
     - minor
     - None. No row covers start-up time. The datasheet, not written yet (pending row
       ``view:cace_datasheet``), is to state it.
     - The reviewer's transient probe (a 1 µs supply ramp). Not a project test yet.
   * - V7
     - MP2 is in triode at ss_cold and V_G 1.08 V (V_SD 0.135 V against a V_DSAT of 0.201 V).
     - minor
     - None. Its current then falls, which raises R_B, and the g3 sag there is 0.06 mV.
     - ``make crossings`` on attempt 5: g3 sag at most 0.89 mV at ss_cold.

The reviewer found no second operating point of the reference. An op from bad nodesets (nref at vdd, vb3,
vbr and g3 at 0, vp at either rail), a DC sweep of VDD from 0 to 1.32 V and a supply ramp each gave one
state at ss_cold and ff_hot, because the reference has no loop and MR's gate is V_G.

Known gaps of the own layout check
==================================

When the own layout check first landed, six cases were known that it did not see. Each is now a set of
drawn cases in ``tests/cases/check_layout.toml``, and ``tests/test_check_layout.py`` draws every cell with
KLayout and runs the check on it. The last column compares the check before this change (the version of
commit 2eb51d4) with the mended one, both run on the same drawn cells. A case that the mended check still
misses stays in as an expected failure.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - id
     - failing case
     - severity
     - fix (or reason for none)
     - test or run that covers it
   * - G1
     - An open inner ring inside a closed outer ring. The old check passed a cell when any one closed loop
       held all gates, and it judged the contacts of all rings together, so an open inner or outer ring,
       or a contact gap of 0.205 µm in either ring of two, passed.
     - major
     - Every piece of tie diffusion whose bounding box holds gates is a ring. Each must be closed in
       diffusion and in metal1 and have its own contacts closed with no gap over Cnt.b1. The figure is the
       widest gap of all rings.
     - Cases ``g1_*``. The old check passed g1_inner_ring_open, g1_outer_ring_open, g1_inner_gap_over and
       g1_outer_gap_over, and the mended check fails all four. The widest gap is read right with either
       ring the wider (g1_widest_gap_inner, g1_widest_gap_outer).
   * - G2
     - A ring of the wrong type. The old check never read the implant or the well, so a p+ ring around
       PMOS, an n+ ring around NMOS, an n+ ring outside an n-well, a p+ ring in an n-well and a ring that is
       half p+ all passed.
     - major
     - NMOS gates must lie in a closed p+ ring outside the n-well and PMOS gates in a closed n+ ring inside
       it. A ring that is partly p+ and partly n+ fails.
     - Cases ``g2_*``. The old check passed all five faulty cells, and the mended check fails them. The PMOS
       quad in its n+ ring passes (g2_pmos_in_n_ring).
   * - G3
     - A contact gap on a diagonal at a ring corner. The old check took the larger of the x and y gaps, so
       with the corner contact left out the 0.255 µm diagonal gap read as 0.180 µm and passed.
     - major
     - Neighbouring contacts (neighbours in a Delaunay triangulation of their centres) are measured edge to
       edge in any direction.
     - Cases ``g3_*``. The old check passed g3_corner_contact_missing and g3_corner_gap_just_over
       (0.202 µm), and the mended check fails both. g3_corner_gap_just_under (0.198 µm) passes.
   * - G4
     - A dummy whose gate, source and drain are one net tied to nothing. The old check asked only that the
       three terminals share a net.
     - major
     - That net must reach a rail (the tie diffusion), a port label or a terminal of a working device.
       The dummies of quad_m12 sit on the sources s1 and s2 of the devices beside them, which counts.
     - Cases ``g4_*``. The old check passed g4_dummy_floating, and the mended check fails it.
   * - G5
     - A device row whose diffusion is split or offset in y. The old check took a row as an exact Activ
       y-range. A split inside B's fingers, which leaves B two diffusion ends and A none, passed. A piece
       offset by 10 nm became a row of its own and failed only as "no dummy at row end". A jog in the
       diffusion passed.
     - major
     - A row is the diffusion pieces of one kind that overlap in y and stand less than 1 µm apart. Every
       piece must lie at the row's height and be a rectangle, and matched devices must have as many finger
       sides at a diffusion end. A split that keeps A and B equal, as in quad_m12, passes.
     - Cases ``g5_*``. The old check passed g5_split_inside_b and g5_piece_jog, and failed g5_piece_offset
       with the wrong message. The mended check fails all three with their own message.
   * - G6
     - A and B not the two largest groups. The old check compared only the two largest groups of fingers.
       A larger third device made it fail a good quad with "no matched pair", and in a cell with two
       matched pairs an off-centroid pair that was not among the two largest passed.
     - major
     - Every two groups of one kind, finger count and finger size whose fingers interleave are a matched
       pair, and every pair is checked. The figure is the worst pair.
     - Cases ``g6_*``. The old check failed g6_third_device and passed g6_two_pairs_first_off, and the
       mended check gets both right, with the worst pair read right in either order. Listed miss:
       g6_equal_devices_side_by_side. Two equal devices side by side whose fingers do not interleave are
       never taken as a pair, so their centroids are not compared. In a cell with no other pair this fails
       as "no matched pair".

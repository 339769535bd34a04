# Drawn cases of the layout check

# tests/layout_cells.py draws each cell from `draw`. The check must give the verdict `expect` and print
# every part of `says` and none of `not_says`. `miss` marks a known miss (an expected failure), and `gap`
# names the case's row in doc/design_review.rst. The default cell is an NMOS common-source quad, rows
# DAABBBBAAD over DBBAAAABBD on shared diffusion, in one p+ ring whose contacts stand 0.18 um apart.

[[case]]
name = "clean"
draw = {}
expect = "pass"
says = ["quad_test rings = 1 (p)  pass", "quad_test ring_gap_um = 0.180  pass",
        "quad_test rows = 2 (fingers 10 10)  pass", "quad_test centroid_apart_um = 0.000 (dx 0.000, dy 0.000)  pass"]

# Rings

[[case]]
name = "ring_diffusion_gap"
draw = {rings = [{activ_gap = true}]}
expect = "fail"
says = ["ring open: the tie diffusion"]

[[case]]
name = "ring_metal1_gap"
draw = {rings = [{metal_gap = true}]}
expect = "fail"
says = ["ring open: the metal1"]
not_says = ["ring not contacted", "ring open: the tie diffusion"]

[[case]]
name = "ring_contact_gap_over"
draw = {rings = [{contact_gap_um = 0.205}]}
expect = "fail"
says = ["ring_gap_um = 0.205  FAIL", "leave a gap of 0.205 um, over Cnt.b1 = 0.200 um"]

[[case]]
name = "ring_contact_gap_at_limit"
draw = {rings = [{contact_gap_um = 0.200}]}
expect = "pass"
says = ["ring_gap_um = 0.200  pass"]

[[case]]
name = "ring_contact_gap_under"
draw = {rings = [{contact_gap_um = 0.195}]}
expect = "pass"
says = ["ring_gap_um = 0.195  pass"]

# Dummies at the row ends, with the fingers drawn in both orders

[[case]]
name = "dummy_missing_row1_left"
draw = {drop = [[0, "left"]]}
expect = "fail"
says = ["no dummy at row end: row 1 of 2", "left end"]
not_says = ["right end"]

[[case]]
name = "dummy_missing_row1_right"
draw = {drop = [[0, "right"]]}
expect = "fail"
says = ["no dummy at row end: row 1 of 2", "right end"]
not_says = ["left end"]

[[case]]
name = "dummy_missing_row2_left"
draw = {drop = [[1, "left"]]}
expect = "fail"
says = ["no dummy at row end: row 2 of 2", "left end"]
not_says = ["right end"]

[[case]]
name = "dummy_missing_row2_right"
draw = {drop = [[1, "right"]]}
expect = "fail"
says = ["no dummy at row end: row 2 of 2", "right end"]
not_says = ["left end"]

[[case]]
name = "dummy_missing_row1_left_reversed"
draw = {drop = [[0, "left"]], reverse = true}
expect = "fail"
says = ["no dummy at row end: row 1 of 2", "left end"]
not_says = ["right end"]

[[case]]
name = "dummy_missing_row1_right_reversed"
draw = {drop = [[0, "right"]], reverse = true}
expect = "fail"
says = ["no dummy at row end: row 1 of 2", "right end"]
not_says = ["left end"]

[[case]]
name = "dummy_missing_row2_left_reversed"
draw = {drop = [[1, "left"]], reverse = true}
expect = "fail"
says = ["no dummy at row end: row 2 of 2", "left end"]
not_says = ["right end"]

[[case]]
name = "dummy_missing_row2_right_reversed"
draw = {drop = [[1, "right"]], reverse = true}
expect = "fail"
says = ["no dummy at row end: row 2 of 2", "right end"]
not_says = ["left end"]

# Centroids of A and B: the limit is one grid step (5 nm) in x and in y

[[case]]
name = "centroids_two_steps_a_left"
draw = {shift_um = {A = -0.010}}
expect = "fail"
says = ["centroids apart", "0.010 um apart"]

[[case]]
name = "centroids_two_steps_b_left"
draw = {shift_um = {A = 0.010}}
expect = "fail"
says = ["centroids apart", "0.010 um apart"]

[[case]]
name = "centroids_one_step_a_left"
draw = {shift_um = {A = -0.005}}
expect = "pass"
says = ["centroid_apart_um = 0.005 (dx 0.005, dy 0.000)  pass"]

[[case]]
name = "centroids_one_step_b_left"
draw = {shift_um = {A = 0.005}}
expect = "pass"
says = ["centroid_apart_um = 0.005 (dx -0.005, dy 0.000)  pass"]

[[case]]
name = "centroids_under_one_step"
draw = {shift_um = {A = 0.002}}
expect = "pass"
says = ["centroid_apart_um = 0.002"]

# G1: an open inner ring inside a closed outer ring

[[case]]
name = "g1_nested_rings_closed"
gap = "G1"
draw = {rings = [{}, {}]}
expect = "pass"
says = ["quad_test rings = 2 (p, p)  pass"]

[[case]]
name = "g1_inner_ring_open"
gap = "G1"
draw = {rings = [{open = true}, {}]}
expect = "fail"
says = ["ring open: the tie diffusion"]

[[case]]
name = "g1_outer_ring_open"
gap = "G1"
draw = {rings = [{}, {open = true}]}
expect = "fail"
says = ["ring open: the tie diffusion"]

[[case]]
name = "g1_widest_gap_inner"
gap = "G1"
draw = {rings = [{contact_gap_um = 0.190}, {contact_gap_um = 0.185}]}
expect = "pass"
says = ["ring_gap_um = 0.190  pass"]

[[case]]
name = "g1_widest_gap_outer"
gap = "G1"
draw = {rings = [{contact_gap_um = 0.185}, {contact_gap_um = 0.190}]}
expect = "pass"
says = ["ring_gap_um = 0.190  pass"]

[[case]]
name = "g1_inner_gap_over"
gap = "G1"
draw = {rings = [{contact_gap_um = 0.205}, {}]}
expect = "fail"
says = ["ring_gap_um = 0.205  FAIL", "leave a gap of 0.205 um"]

[[case]]
name = "g1_outer_gap_over"
gap = "G1"
draw = {rings = [{}, {contact_gap_um = 0.205}]}
expect = "fail"
says = ["ring_gap_um = 0.205  FAIL", "leave a gap of 0.205 um"]

# G2: a ring of the wrong type

[[case]]
name = "g2_pmos_in_n_ring"
gap = "G2"
draw = {kind = "p", rings = [{kind = "n"}]}
expect = "pass"
says = ["quad_test rings = 1 (n)  pass"]

[[case]]
name = "g2_pmos_in_p_ring"
gap = "G2"
draw = {kind = "p", rings = [{kind = "p"}]}
expect = "fail"
says = ["20 PMOS gates lie in no closed n+ ring (a closed p+ ring holds them)"]

[[case]]
name = "g2_nmos_in_n_ring"
gap = "G2"
draw = {kind = "n", rings = [{kind = "n"}]}
expect = "fail"
says = ["20 NMOS gates lie in no closed p+ ring (a closed n+ ring holds them)"]

[[case]]
name = "g2_n_ring_without_well"
gap = "G2"
draw = {kind = "p", rings = [{kind = "n", no_well = true}]}
expect = "fail"
says = ["ring type: the n+ ring", "is not inside an n-well"]

[[case]]
name = "g2_p_ring_in_well"
gap = "G2"
draw = {rings = [{in_well = true}]}
expect = "fail"
says = ["ring type: the p+ ring", "lies in an n-well"]

[[case]]
name = "g2_ring_half_implant"
gap = "G2"
draw = {rings = [{half_implant = true}]}
expect = "fail"
says = ["is partly p+ and partly n+"]

# G3: a contact gap on a diagonal at a ring corner (contacts 0.16 um, corner contact left out)

[[case]]
name = "g3_corner_contact_missing"
gap = "G3"
draw = {rings = [{drop_corner = true}]}
expect = "fail"
says = ["ring_gap_um = 0.255  FAIL", "leave a gap of 0.255 um"]

[[case]]
name = "g3_corner_gap_just_over"
gap = "G3"
draw = {rings = [{drop_corner = true, pitch_um = 0.303}]}
expect = "fail"
says = ["ring_gap_um = 0.202  FAIL"]

[[case]]
name = "g3_corner_gap_just_under"
gap = "G3"
draw = {rings = [{drop_corner = true, pitch_um = 0.300}]}
expect = "pass"
says = ["ring_gap_um = 0.198  pass"]

# G4: a dummy whose gate, source and drain are one net tied to nothing

[[case]]
name = "g4_dummies_alone_tied"
gap = "G4"
draw = {rows = ["D|AABBBBAA|D", "D|BBAAAABB|D"]}
expect = "pass"
says = ["quad_test rows = 2 (fingers 10 10)  pass"]

[[case]]
name = "g4_dummy_floating"
gap = "G4"
draw = {rows = ["D|AABBBBAA|D", "D|BBAAAABB|D"], float_dummy = [0, "left"]}
expect = "fail"
says = ["dummy floating: row 1 of 2", "which reaches no rail, port or device"]
not_says = ["no dummy at row end"]

# G5: a device row whose diffusion is split or offset in y

[[case]]
name = "g5_split_symmetric"
gap = "G5"
draw = {rows = ["DAA|BBBB|AAD", "DBB|AAAA|BBD"]}
expect = "pass"
says = ["quad_test rows = 2 (fingers 10 10)  pass", "centroid_apart_um = 0.000 (dx 0.000, dy 0.000)  pass"]

[[case]]
name = "g5_split_inside_b"
gap = "G5"
draw = {rows = ["DAABB|BBAAD", "DBBAAAABBD"]}
expect = "fail"
says = ["unequal diffusion ends: A (gate ga) has 0 finger sides at a diffusion end, B (gate gb) has 2"]

[[case]]
name = "g5_piece_offset"
gap = "G5"
draw = {rows = ["DAA|BBBB|AAD", "DBB|AAAA|BBD"], offset = {row = 0, island = 2, dy_um = 0.010}}
expect = "fail"
says = ["row not aligned: row 1 of 2", "holds diffusion at y"]
not_says = ["no dummy at row end"]

[[case]]
name = "g5_piece_jog"
gap = "G5"
draw = {jog = {row = 0, island = 0}}
expect = "fail"
says = ["row not straight: the diffusion of row 1 of 2"]

# G6: A and B beside an unequal third device, and two matched pairs in one cell

[[case]]
name = "g6_third_device"
gap = "G6"
draw = {rows = ["DAABBBBAAD", "DBBAAAABBD", "DCCCCCCCCCCD"]}
expect = "pass"
says = ["quad_test rows = 3 (fingers 10 10 12)  pass", "centroid_apart_um = 0.000 (dx 0.000, dy 0.000)  pass"]

[[case]]
name = "g6_third_device_a_off"
gap = "G6"
draw = {rows = ["DAABBBBAAD", "DBBAAAABBD", "DCCCCCCCCCCD"], shift_um = {A = 0.010}}
expect = "fail"
says = ["centroids apart: A (gate ga, 8 fingers)", "0.010 um apart"]

[[case]]
name = "g6_two_pairs_worst_first"
gap = "G6"
draw = {rows = ["DAABBBBAAD", "DBBAAAABBD", "DCCEEEECCD", "DEECCCCEED"], shift_um = {A = 0.005, C = 0.002}}
expect = "pass"
says = ["centroid_apart_um = 0.005 (dx -0.005, dy 0.000)  pass"]

[[case]]
name = "g6_two_pairs_worst_second"
gap = "G6"
draw = {rows = ["DAABBBBAAD", "DBBAAAABBD", "DCCEEEECCD", "DEECCCCEED"], shift_um = {A = 0.002, C = 0.005}}
expect = "pass"
says = ["centroid_apart_um = 0.005 (dx -0.005, dy 0.000)  pass"]

[[case]]
name = "g6_two_pairs_first_off"
gap = "G6"
draw = {rows = ["DAABBBBAAD", "DBBAAAABBD", "DCCEEEECCD", "DEECCCCEED"], shift_um = {A = 0.010}}
expect = "fail"
says = ["centroids apart: A (gate ga, 8 fingers)"]
not_says = ["gate gc"]

[[case]]
name = "g6_two_pairs_second_off"
gap = "G6"
draw = {rows = ["DAABBBBAAD", "DBBAAAABBD", "DCCEEEECCD", "DEECCCCEED"], shift_um = {C = 0.010}}
expect = "fail"
says = ["centroids apart: A (gate gc, 8 fingers)"]
not_says = ["gate ga"]

[[case]]
name = "g6_equal_devices_side_by_side"
gap = "G6"
draw = {rows = ["DAABBBBAAD", "DBBAAAABBD", "DCCCCEEEED"]}
expect = "fail"
says = ["centroids apart: A (gate gc, 4 fingers)"]
miss = "the check pairs two devices only where their fingers interleave, so equal devices C and E side by side, beside the matched A and B, are never compared"

# Mirror rows: every device within half a finger pitch of the row centre

[[case]]
name = "mirror_clean"
draw = {cell = "mirror_test", rows = ["DAABBBBAAD"]}
expect = "pass"
says = ["mirror_test row_offset_pitch = 0.000  pass"]

[[case]]
name = "mirror_unit_moved"
draw = {cell = "mirror_test", rows = ["DAAAABBBBD"]}
expect = "fail"
says = ["off the row centre: in row 1 of 1", "(4 fingers)"]

[[case]]
name = "mirror_interleaved_not_symmetric"
draw = {cell = "mirror_test", rows = ["DAABBAABBD"]}
expect = "fail"
says = ["row_offset_pitch = 1.000  FAIL", "off the row centre"]

[[case]]
name = "mirror_two_rows_second_off"
draw = {cell = "mirror_test", rows = ["DAABBBBAAD", "DCCCCEEEED"]}
expect = "fail"
says = ["off the row centre: in row 2 of 2"]
not_says = ["in row 1 of 2"]

[[case]]
name = "mirror_dummy_removed"
draw = {cell = "mirror_test", rows = ["DAABBBBAAD"], drop = [[0, "right"]]}
expect = "fail"
says = ["no dummy at row end"]

# Varactor halves: interleaved halves share their centroid, halves side by side are level

[[case]]
name = "var_interleaved_clean"
draw = {cell = "var_test"}
expect = "pass"
says = ["var_test halves_apart_um = 0.000 (dx 0.000, dy 0.000)  pass"]

[[case]]
name = "var_interleaved_apart"
draw = {cell = "var_test", rows = ["DAABBBBAAD", "DAABBAABBD"]}
expect = "fail"
says = ["centroids apart: the interleaved halves' centroids are 0.490 um apart"]

[[case]]
name = "var_side_by_side_level"
draw = {cell = "var_test", rows = ["DAAAABBBBD"]}
expect = "pass"
says = ["halves_apart_um = side by side (dx 1.960, dy 0.000)  pass"]

[[case]]
name = "var_side_by_side_not_level"
draw = {cell = "var_test", rows = ["DAAAA|BBBBD"], offset = {row = 0, island = 1, dy_um = 0.010}}
expect = "fail"
says = ["centroids apart: the halves side by side are not level (dy 0.010 um"]

[[case]]
name = "var_one_half"
draw = {cell = "var_test", rows = ["DAAAAD"]}
expect = "pass"
says = ["var_test halves_apart_um = one half  pass"]

[[case]]
name = "var_three_groups"
draw = {cell = "var_test", rows = ["DAABBCCD"]}
expect = "fail"
says = ["not two halves: the array holds 3 groups"]

[[case]]
name = "var_halves_unlike"
draw = {cell = "var_test", rows = ["DAAAABBD"]}
expect = "fail"
says = ["halves unlike: the halves hold 4 and 2 fingers"]

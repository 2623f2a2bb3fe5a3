# The fixed fault list, run by tests/test_faults.py with extract/faults.py.
# Each fault damages a COPY of one view (the build outputs and the committed files are only
# read) and runs the named gate on it:
#   expect: fail  the gate must reject the damaged copy
#   expect: pass  the gate must accept it (a control, or a value exactly at its limit)
# A fault that the gate does not catch stays in this list with `expected_miss: <reason>`;
# it is never removed or replaced by one that passes. A fault that cannot run (a missing
# input, tool or gate) is a test failure, never a pass.
# Runs: at most three at once, each in its own folder.
cell: idom_ao32_1
libname: idom
# the committed-vs-regenerated Liberty comparison of the characterisation area (the one
# tests/test_char_build.py uses): differences(parse_file(committed), parse_file(regenerated))
# -> list of differences, empty when the files agree
liberty_compare: char.libcompare:differences
liberty_reader: char.liberty_parse:parse_file

faults:
  # -- controls: the unchanged views pass every gate used below --------------------------------
  - {id: control_drc, gate: drc, expect: pass}
  - {id: control_lvs, gate: lvs, expect: pass}
  - {id: control_lvs_array, gate: lvs_array, expect: pass}
  - {id: control_lef, gate: lef, expect: pass}
  - {id: control_liberty_typ, gate: liberty_compare, corner: typ_1p20V_25C, expect: pass}
  - {id: control_liberty_slow, gate: liberty_compare, corner: slow_1p08V_125C, expect: pass}

  # -- spacing: 5 nm below the rule fails, exactly at the rule passes ---------------------------
  - id: m1_space_5nm_below_rule
    damage: {kind: metal1_spacing, rule: M1_b, offset_nm: -5}
    gate: drc
    expect: fail
    expect_rule: M1.b
  - id: m1_space_at_rule
    damage: {kind: metal1_spacing, rule: M1_b, offset_nm: 0}
    gate: drc
    expect: pass

  - id: activ_space_5nm_below_rule
    damage: {kind: activ_spacing, rule: Act_b, offset_nm: -5}
    gate: drc
    expect: fail
    expect_rule: Act.b
  - id: activ_space_at_rule
    damage: {kind: activ_spacing, rule: Act_b, offset_nm: 0}
    gate: drc
    expect: pass

  # -- the only contact of a node removed: LVS fails, DRC does not see it -----------------------
  - id: contact_removed_a1_lvs
    damage: {kind: remove_only_contact, pin: A1}
    gate: lvs
    expect: fail
  - id: contact_removed_a1_drc
    damage: {kind: remove_only_contact, pin: A1}
    gate: drc
    expect: fail
    expected_miss: >-
      the kit's DRC deck has no rule for a missing contact (kit-facts); LVS catches this
      fault (contact_removed_a1_lvs)

  # -- connectivity faults: LVS fails ----------------------------------------------------------
  - id: a1_b1_swapped
    damage: {kind: swap_labels, a: A1, b: B1}
    gate: lvs
    expect: fail
  - id: inner_node_cut
    damage: {kind: cut_inner_activ}
    gate: lvs
    expect: fail

  # -- schematic device sizes 5 nm off: LVS alone fails (both sides of the value) ---------------
  - id: schematic_mna2_w_plus_5nm
    damage: {kind: schematic_param, device: MNa2, param: w, delta_nm: 5}
    gate: lvs
    expect: fail
  - id: schematic_mna2_w_minus_5nm
    damage: {kind: schematic_param, device: MNa2, param: w, delta_nm: -5}
    gate: lvs
    expect: fail
  - id: schematic_mpkeep_l_plus_5nm
    damage: {kind: schematic_param, device: MPkeep, param: l, delta_nm: 5}
    gate: lvs
    expect: fail
  - id: schematic_mpkeep_l_minus_5nm
    damage: {kind: schematic_param, device: MPkeep, param: l, delta_nm: -5}
    gate: lvs
    expect: fail

  # -- two ports swapped on the .SUBCKT line: the cell's own LVS matches ports by name ---------
  - id: subckt_a1_a2_swapped_cell_lvs
    damage: {kind: subckt_port_swap, a: A1, b: A2}
    gate: lvs
    expect: fail
    expected_miss: >-
      run_lvs.py matches the top cell's ports by name, so a port order change on the top
      .SUBCKT line is invisible (kit-facts); the parent LVS catches it
      (subckt_a1_a2_swapped_parent_lvs)
  - id: subckt_a1_a2_swapped_parent_lvs
    damage: {kind: subckt_port_swap, a: A1, b: A2}
    gate: lvs_array
    expect: fail

  # -- LEF pin moved off its shape (and just past the edge, both sides) ------------------------
  - id: lef_pin_a1_moved_off
    damage: {kind: lef_pin_shift, pin: A1, dx_nm: 1000}
    gate: lef
    expect: fail
  - id: lef_pin_a1_5nm_right
    damage: {kind: lef_pin_shift, pin: A1, dx_nm: 5}
    gate: lef
    expect: fail
  - id: lef_pin_a1_5nm_left
    damage: {kind: lef_pin_shift, pin: A1, dx_nm: -5}
    gate: lef
    expect: fail

  # -- a Liberty delay halved in one corner's committed file: the comparison fails -------------
  - id: liberty_delay_halved_typ
    damage: {kind: liberty_scale, corner: typ_1p20V_25C, factor: 0.5}
    gate: liberty_compare
    expect: fail
  - id: liberty_delay_halved_slow
    damage: {kind: liberty_scale, corner: slow_1p08V_125C, factor: 0.5}
    gate: liberty_compare
    expect: fail

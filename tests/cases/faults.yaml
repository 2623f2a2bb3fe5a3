# The fault list, run by tests/test_faults.py with extract/faults.py.
# It lists fault KINDS, not cells: every fault of `cell_faults` runs on every cell of
# cells/list.txt (id `<cell>.<id>`), with the pins, ports, nets and devices it damages read from
# that cell's description (cells/<cell>/cell.yaml, section `faults`):
#   remove_only_contact  faults.contact_removed     swap_labels       faults.label_swap
#   cut_inner_activ      faults.inner_cut           subckt_port_swap  faults.port_swap
#   lef_pin_shift        faults.lef_pin             schematic_param   faults.size_faults (one
#                                                   fault per entry, id `<cell>.<id>.<device>_<param>`)
# The faults of `library_faults` run once, on the library's views.
# Each fault damages a COPY of one view (the build outputs and the committed files are only
# read) and runs the named gate on it:
#   expect: fail  the gate must reject the damaged copy
#   expect: pass  the gate must accept it (a control, or a value exactly at its limit)
# A fault that the gate does not catch stays in this list with `expected_miss: <reason>`;
# it is never removed or replaced by one that passes. A fault that cannot run (a missing
# input, tool, gate or description entry) is a test failure, never a pass.
# Runs: as many at once as the cores read at run time (extract.faults.workers), each in its
# own folder.
libname: idom
# the committed-vs-regenerated Liberty comparison of the characterisation area (the one
# tests/test_char_build.py uses): differences(parse_file(committed), parse_file(regenerated))
# -> list of differences, empty when the files agree
liberty_compare: char.libcompare:differences
liberty_reader: char.liberty_parse:parse_file

cell_faults:
  # -- controls: the unchanged views pass every gate used below --------------------------------
  - {id: control_drc, gate: drc, expect: pass}
  - {id: control_lvs, gate: lvs, expect: pass}
  - {id: control_lvs_array, gate: lvs_array, expect: pass}
  - {id: control_lef, gate: lef, expect: pass}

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

  # -- the only contact of an input's gate removed (faults.contact_removed): LVS fails, DRC
  #    does not see it ---------------------------------------------------------------------------
  - id: contact_removed_lvs
    damage: {kind: remove_only_contact}
    gate: lvs
    expect: fail
  - id: contact_removed_drc
    damage: {kind: remove_only_contact}
    gate: drc
    expect: fail
    expected_miss: >-
      the kit's DRC deck has no rule for a missing contact (kit-facts); LVS catches this
      fault (<cell>.contact_removed_lvs)

  # -- connectivity faults: LVS fails ----------------------------------------------------------
  # two input labels exchanged (faults.label_swap)
  - id: label_swap
    damage: {kind: swap_labels}
    gate: lvs
    expect: fail
  # the named inner stack node cut (faults.inner_cut)
  - id: inner_node_cut
    damage: {kind: cut_inner_activ}
    gate: lvs
    expect: fail

  # -- schematic device sizes 5 nm off (faults.size_faults): LVS alone fails, both sides ------
  - id: schematic_size_plus_5nm
    damage: {kind: schematic_param, delta_nm: 5}
    gate: lvs
    expect: fail
  - id: schematic_size_minus_5nm
    damage: {kind: schematic_param, delta_nm: -5}
    gate: lvs
    expect: fail

  # -- two ports swapped on the .SUBCKT line (faults.port_swap): the cell's own LVS matches
  #    ports by name ----------------------------------------------------------------------------
  - id: port_swap_cell_lvs
    damage: {kind: subckt_port_swap}
    gate: lvs
    expect: fail
    expected_miss: >-
      run_lvs.py matches the top cell's ports by name, so a port order change on the top
      .SUBCKT line is invisible (kit-facts); the parent LVS catches it
      (<cell>.port_swap_parent_lvs)
  - id: port_swap_parent_lvs
    damage: {kind: subckt_port_swap}
    gate: lvs_array
    expect: fail

  # -- LEF pin (faults.lef_pin) moved off its shape, and just past the edge on both sides -----
  - id: lef_pin_moved_off
    damage: {kind: lef_pin_shift, dx_nm: 1000}
    gate: lef
    expect: fail
  - id: lef_pin_5nm_right
    damage: {kind: lef_pin_shift, dx_nm: 5}
    gate: lef
    expect: fail
  - id: lef_pin_5nm_left
    damage: {kind: lef_pin_shift, dx_nm: -5}
    gate: lef
    expect: fail

library_faults:
  # -- controls ----------------------------------------------------------------------------------
  - {id: control_liberty_typ, gate: liberty_compare, corner: typ_1p20V_25C, expect: pass}
  - {id: control_liberty_slow, gate: liberty_compare, corner: slow_1p08V_125C, expect: pass}

  # -- a Liberty delay halved in one corner's committed file: the comparison fails -------------
  - id: liberty_delay_halved_typ
    damage: {kind: liberty_scale, corner: typ_1p20V_25C, factor: 0.5}
    gate: liberty_compare
    expect: fail
  - id: liberty_delay_halved_slow
    damage: {kind: liberty_scale, corner: slow_1p08V_125C, factor: 0.5}
    gate: liberty_compare
    expect: fail

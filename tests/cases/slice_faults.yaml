# The slice rows' fixed damage list, run by tests/test_slice_faults.py with slices/faults.py on
# the longest slice row of every row cell (id `<cell>.<id>`). Each fault damages a COPY of the
# row's layout or of a schematic it includes and runs the kit's LVS on the row. A fault that
# LVS does not catch stays here with `expected_miss: <reason>`; it is never removed or replaced
# by one that passes. A fault that cannot run is a test failure, never a pass.
faults:
  - {id: control, damage: none, expect: pass}
  # the end-caps' taps and their device markers (layout)
  - {id: ntap_removed, damage: {kind: remove_tap, tap: n}, expect: fail}
  - {id: ptap_removed, damage: {kind: remove_tap, tap: p}, expect: fail}
  - {id: well_text_removed, damage: {kind: remove_text, text: well}, expect: fail}
  - {id: sub_text_removed, damage: {kind: remove_text, text: "sub!"}, expect: fail}
  - {id: substrate_removed, damage: {kind: remove_substrate}, expect: fail}
  # the end-cap's schematic: tap sizes one 5 nm grid step off, both sides; ports swapped
  - {id: endcap_ntap_w_5nm_over, damage: {kind: endcap_param, device: ntap, param: w, delta_nm: 5}, expect: fail}
  - {id: endcap_ntap_w_5nm_under, damage: {kind: endcap_param, device: ntap, param: w, delta_nm: -5}, expect: fail}
  - {id: endcap_ptap_l_5nm_over, damage: {kind: endcap_param, device: ptap, param: l, delta_nm: 5}, expect: fail}
  - {id: endcap_ptap_l_5nm_under, damage: {kind: endcap_param, device: ptap, param: l, delta_nm: -5}, expect: fail}
  - {id: endcap_rails_swapped, damage: {kind: endcap_port_swap, a: power, b: ground}, expect: fail}
  - {id: endcap_bodies_swapped, damage: {kind: endcap_port_swap, a: nwell, b: substrate}, expect: fail}
  # the slice schematic: two ports swapped on its .SUBCKT line (the row instantiates the slices
  # by position), its bodies swapped, a device size one grid step off
  - {id: slice_ports_swapped, damage: {kind: slice_port_swap, pair: description}, expect: fail}
  - {id: slice_bodies_swapped, damage: {kind: slice_port_swap, pair: bodies}, expect: fail}
  - {id: slice_size_5nm_over, damage: {kind: slice_param, delta_nm: 5}, expect: fail}
  - {id: slice_size_5nm_under, damage: {kind: slice_param, delta_nm: -5}, expect: fail}

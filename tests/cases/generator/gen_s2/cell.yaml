# Generator test case: footed domino AND2, one stack of two devices, sizes at the limits.
name: gen_s2
kind: domino_footed
function: "CK & (D0 & D1)"
liberty_function: "(CK & (D0 & D1))"
footprint: gen_s2
drive: 1
inputs: [D0, D1]
clock: CK
output: Z
supplies: {power: VDD, ground: VSS}
port_order: [D0, D1, CK, Z, VDD, VSS]
nets:
  dynamic: dn
  foot: ft
network:
  - {inputs: [D0, D1], devices: [Md0, Md1], inner: [m0]}
roles:
  precharge: [Mpc]
  keeper: [Mkp]
  foot: [Mft]
  inverter: [Mpo, Mno]
# sizes at the generator's limits: Wn fills the template's NMOS band, Wp the PMOS band above
# the Metal1 levels (pSD.i), Wk the least Activ that holds a contact, a keeper shorter than its
# gate pad, L longer than the least
sizes:
  L: 0.20
  Wn: 0.96
  Wp: 0.99
  Wk: 0.30
  Lk: 0.13
  nfo: 4           # output PMOS: the most fingers the generator draws (Wpo = Wp)
char:
  clock_arc_states:
    - [D0, D1]
  data_arcs:
    D0: [D1]
    D1: [D0]
  constraints: [setup_falling, hold_falling]
  constraint_groups:
    - [D0, D1]
  leakage_states: all
  function_patterns: all
  charge_sharing_patterns: false
  keeper_state: [D0, D1]
  clock_cap_state: [D0, D1]

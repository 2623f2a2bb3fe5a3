# Generator test case: footed domino AO321, three stacks of depths 3, 2 and 1, with sizes other
# than the library cell's.
name: gen_s321
kind: domino_footed
function: "CK & ((E0 & E1 & E2) | (G0 & G1) | H0)"
liberty_function: "(CK & ((E0 & E1 & E2) | (G0 & G1) | H0))"
footprint: gen_s321
drive: 1
inputs: [E0, E1, E2, G0, G1, H0]
clock: CK
output: Z
supplies: {power: VDD, ground: VSS}
port_order: [E0, E1, E2, G0, G1, H0, CK, Z, VDD, VSS]
nets:
  dynamic: dn
  foot: ft
network:
  - {inputs: [E0, E1, E2], devices: [Me0, Me1, Me2], inner: [me0, me1]}
  - {inputs: [G0, G1], devices: [Mg0, Mg1], inner: [mg]}
  - {inputs: [H0], devices: [Mh0]}
roles:
  precharge: [Mpc]
  keeper: [Mkp]
  foot: [Mft]
  inverter: [Mpo, Mno]
sizes:
  L: 0.15
  Wn: 0.80
  Wp: 1.10
  Wk: 0.35
  Lk: 0.60
  Wf: 0.64         # foot narrower than the stacks: the Activ steps up beside it
  Wpo: 0.90        # output PMOS other than the precharge, one finger
  nfo: 3           # an odd count: the strip ends at a Y region
  Wno: 0.50
char:
  clock_arc_states:
    - [E0, E1, E2]
    - [G0, G1]
    - [H0]
  data_arcs:
    E0: [E1, E2]
    E1: [E0, E2]
    E2: [E0, E1]
    G0: [G1]
    G1: [G0]
    H0: []
  constraints: [setup_falling, hold_falling]
  constraint_groups:
    - [E0, E1, E2]
    - [G0, G1]
    - [H0]
  leakage_states: all
  function_patterns: all
  charge_sharing_patterns: false
  keeper_state: [E0, E1, E2]
  clock_cap_state: [H0]

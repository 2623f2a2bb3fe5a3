# Generator test case: footed domino AO2222, four stacks of two devices.
name: gen_s2x4
kind: domino_footed
function: "CK & ((P0 & P1) | (Q0 & Q1) | (R0 & R1) | (S0 & S1))"
liberty_function: "(CK & ((P0 & P1) | (Q0 & Q1) | (R0 & R1) | (S0 & S1)))"
footprint: gen_s2x4
drive: 1
inputs: [P0, P1, Q0, Q1, R0, R1, S0, S1]
clock: CK
output: Z
supplies: {power: VDD, ground: VSS}
port_order: [P0, P1, Q0, Q1, R0, R1, S0, S1, CK, Z, VDD, VSS]
nets:
  dynamic: dn
  foot: ft
network:
  - {inputs: [P0, P1], devices: [Mp0, Mp1], inner: [mp]}
  - {inputs: [Q0, Q1], devices: [Mq0, Mq1], inner: [mq]}
  - {inputs: [R0, R1], devices: [Mr0, Mr1], inner: [mr]}
  - {inputs: [S0, S1], devices: [Ms0, Ms1], inner: [ms]}
roles:
  precharge: [Mpc]
  keeper: [Mkp]
  foot: [Mft]
  inverter: [Mpo, Mno]
sizes:
  L: 0.13
  Wn: 0.64
  Wp: 0.99
  Wf: 0.96         # foot: the NMOS band full, the Activ steps down to Wn beside it
  Wpo: 0.99        # output PMOS, two fingers, the PMOS band full at that NMOS height
  nfo: 2
  Wno: 0.30        # output NMOS: the least contacted Activ
  Wk: 0.30
  Lk: 0.50
char:
  clock_arc_states:
    - [P0, P1]
    - [Q0, Q1]
    - [R0, R1]
    - [S0, S1]
  data_arcs:
    P0: [P1]
    P1: [P0]
    Q0: [Q1]
    Q1: [Q0]
    R0: [R1]
    R1: [R0]
    S0: [S1]
    S1: [S0]
  constraints: [setup_falling, hold_falling]
  constraint_groups:
    - [P0, P1]
    - [Q0, Q1]
    - [R0, R1]
    - [S0, S1]
  leakage_states: all
  function_patterns: all
  charge_sharing_patterns: false
  keeper_state: [P0, P1]
  clock_cap_state: [P0, P1]

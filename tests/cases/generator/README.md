# Generator test descriptions

Cell descriptions that exist only to test the domino cell generator (pcells/domino.py) on
networks other than the library's: `tests/test_generator.py` draws each one, runs the kit's DRC
(must be clean) and the kit's LVS against the schematic beside it (must match).

| cell | network | what it exercises |
|---|---|---|
| `gen_s2` | one stack of 2 | one stack: the strip ends at a dynamic node, the only foot node has no contact and no foot wire; sizes at the generator's limits (Wn fills the NMOS band, Wp the PMOS band above the Metal1 levels, Wk the least contacted Activ, Lk = Gat.a shorter than its pad, L 0.20 um, four output PMOS fingers) |
| `gen_s2x4` | four stacks of 2 | an even number of stacks: two dynamic contacts, three foot contacts on one foot wire, 8 inputs; a foot wider than the stacks (Wf fills the NMOS band, the Activ steps), two output PMOS fingers (Wpo fills the PMOS band above that NMOS height), the least output NMOS (Wno 0.30) |
| `gen_s321` | three stacks of depths 3, 2, 1 | unequal depths, a one-device stack, an odd number of stacks ending at a dynamic node, sizes other than the library cell's; a foot narrower than the stacks, an output PMOS and NMOS of their own widths, three output PMOS fingers (the strip ends at a Y region) |

Each schematic (`<cell>.cdl`) is written by hand from the circuit of its description, never
extracted from a layout. Pin, net and device names differ from the library cell's on purpose.
The `char` sections satisfy the loader's checks; nothing characterises these cells.

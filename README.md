# Inlet-Domino

Domino-CMOS cells for IHP SG13G2 (the kit at `$PDK_ROOT/ihp-sg13g2`), drawn by our own KLayout
Python PCells from a rule table read out of the kit's own DRC deck, for a SerDes serialiser
datapath. The library holds three domino cells so far, `idom_ao32_1` (footed domino AO32,
`Y = CLK & (A1&A2&A3 | B1&B2)`), `idom_mux4_1` (footed domino one-hot 4:1 mux,
`Y = CLK & (S0&D0 | S1&D1 | S2&D2 | S3&D3)`, at most one select high) and `idom_xor2_1`
(footed dual-rail domino XOR2 with a dynamic cascode (DCVS) tree, `Y = A^B` and `Y_N = !(A^B)`
from the dual-rail inputs A/A_N, B/B_N), all drive 1 with high-skew output stages, each taken
through layout and every sign-off step, two corners, and one small routed block that uses them
all; each also in a tapless slice form for slice rows between end-caps (`idom_endcap`, which
holds the row's ntap1 and ptap1; see "Slices, end-caps and slice rows"). How fast they are
beside the kit's cells, and the speed aim that two of them miss in one corner each, is in
`reports/speed.md` and `reports/<cell>_compare.md`. Every stage reads each cell from its
description (see "Cells and their descriptions"), so the next cells are folders, not code.
What is not built yet is listed in `UNMET.md`.

## Set-up (a fresh machine of the `chip` kind)

```
make          # build the library: every view of every cell into build/
make check    # run the tests: every gate with its planted misses (pytest)
```

Both need `PDK_ROOT`, `PYTHON_EXE` (the kit's Python for `run_drc.py` / `run_lvs.py`) and
`FLOW_HOME` (OpenROAD-flow-scripts), which this kind of machine sets. `make` creates `.venv`
(Python 3.11 with the packages of `requirements.txt`). `.ci/run` installs what it uses, runs
both commands and prints `UNMET.md`; it runs the build stage by stage (layout, sign-off,
extraction, characterisation, block, then `make all` for anything left) and prints the wall
time of each stage and of the tests. The per-cell stages run with `make -j<cores>`; the
characterisation keeps one ngspice run per core in flight (`char/scheduler.py`).

## Loading the PCell library in KLayout

Both ways below need `PDK_ROOT` and neither needs `PYTHONPATH` (KLayout's own Python ignores
it): `pcells/library.py` puts its own repository root on `sys.path`. The library `IDOM` is bound
to the kit's KLayout technology, the `<name>` of `$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/*.lyt`
(`sg13g2`): KLayout offers it in layouts of that technology only.

Check from the repository root that the library loads:

```
klayout -zz -r pcells/library.py
```

It registers `IDOM`, draws each of its PCells once with its default parameters on a layout of
the kit's technology, prints one line and exits 0:

```
IDOM registered for technology sg13g2: 6 PCells IDOM_DominoCell, IDOM_Foot, IDOM_Inverter, IDOM_PreKeep, IDOM_Stack, IDOM_TapStrip
```

Without `PDK_ROOT`, or when the kit's files are missing or a PCell draws nothing, it prints one
line starting `error: PCell library IDOM not loaded:` with the reason, and exits 1. KLayout
exits after `-r`, so this is a check, not an installation.

To have `IDOM` in KLayout's library browser, let KLayout find the autorun macro
`pcells/klayout/pymacros/idom_library.lym` through `KLAYOUT_PATH`, next to the kit's folder
(which gives KLayout the `sg13g2` technology and the kit's own libraries). From the repository
root:

```
export KLAYOUT_PATH="$PDK_ROOT/ihp-sg13g2/libs.tech/klayout:$PWD/pcells/klayout"
klayout -e
```

and open or create a layout of technology `sg13g2` (File > New Layout). The macro finds the
repository from its own location and imports `pcells.library`, which registers `IDOM`. If your
`KLAYOUT_PATH` holds the kit's folder alone, link the macro into your own macro folder instead
(the macro follows the link back to the repository):

```
mkdir -p ~/.klayout/pymacros && ln -s "$PWD/pcells/klayout/pymacros/idom_library.lym" ~/.klayout/pymacros/
```

`IDOM_DominoCell` draws a whole cell of `cells/list.txt` (parameter `cell`; parameter `form`:
`row` with taps or `slice` without, an end-cap in its one form) with `pcells/domino.py`; the other PCells are the primitives listed in `pcells/library.py`. The
PCells run in KLayout's own Python, which needs PyYAML for the cell descriptions.
KLayout's `-b` switch skips autorun macros (it implies `-rx`); a batch script that needs `IDOM`
runs with `-zz`. `tests/test_klayout_load.py` runs these commands as written here, in a copy of
the repository, with `HOME` an empty folder and no `PYTHONPATH`.

## Layout of the repository

| folder | what |
|---|---|
| `pdk/rules.py` | SG13G2 rule values keyed by the deck's rule names, read from the files the kit's DRC deck loads (tech JSON merged under the default JSON, as the deck merges them), and layer numbers from the deck and the kit's layer properties. A missing rule is an error that names it. |
| `pdk/template.py` | the slice template in numbers: height 3.78 um (9 x 0.42), width a multiple of 0.48 um, Metal1 rails 0.44 um on the row edges, NWell and pSD edges (equal to the kit's cells), tap strips under both rails, NMOS and PMOS bands, the body nets of a slice and the spacing that keeps a slice row's NWell apart from a kit row's. |
| `pcells/` | our KLayout PCell library `IDOM` (see "Loading the PCell library in KLayout"): series stack, precharge/keeper pair, foot, inverter, tap strip, and `IDOM_DominoCell`, a whole cell of the list; `geometry.py` draws the primitives from `rules.py` only; `domino.py` is the cell generator (every cell's GDS, by kind: `dual_rail.py` for dual-rail cells, `endcap.py` for end-caps; a row cell in its row or slice form); `writer.py` writes byte-identical GDS. |
| `cells/` | `list.txt` (the cells of the library, one a line), `describe.py` (loads and checks a description), and one folder per cell `cells/<cell>/`: description `cell.yaml`, hand-written schematic `<cell>.cdl` (written from the circuit), functional Verilog `<cell>.v`. |
| `signoff/` | DRC, LVS, abutment array, pin access from Metal2 lines and a Metal3 clock spine, LEF, XOR against the kit's cells, template check. |
| `extract/` | extraction (Magic) and the domino-structure check. |
| `slices/` | slice form schematics, slice rows between end-caps, the longest-row gate, the slice rows' damage list (see "Slices, end-caps and slice rows"). |
| `char/` | ngspice benches and their scheduler (one run per core, all cells and corners in one pool), function, charge-sharing and keeper checks, Liberty writer, Verilog with specify blocks, comparison with each cell's kit counterpart. |
| `views/` | committed LEF, Liberty, Verilog and CDL; tests compare them with the regenerated ones. |
| `block/` | OpenROAD-flow-scripts block using our cells beside kit cells (its netlist `block/src/idom_block.v` names the cells it uses, as any design does). |
| `tests/` | pytest; `cases/` (inputs we write), `fixtures/` (files from elsewhere), `bugs/` (deliberate-bug patches applied to copies). |
| `reports/` | short committed reports; each figure names the command and commit that made it. |

## Cells and their descriptions

All that the flow knows of a cell lives in its folder `cells/<cell>/`:

- `cell.yaml`, the description: function, ports and their order, the evaluation network
  (parallel series stacks between the dynamic node and the foot, each listed from the dynamic
  node down, with its schematic devices and inner nets), the roles of the other devices,
  sizes, which arcs and input states are characterised (clock-arc states, each data pin's side
  inputs, setup/hold groups, leakage, function and charge-sharing patterns, the keeper's
  contention state), the kit cell it is compared with, and its entries of the fixed fault list
  (`tests/cases/faults.yaml`: the two labels whose swap LVS must catch, the two ports swapped
  on the `.SUBCKT` line, the pin whose contact is removed, the inner node to cut, the LEF pin
  to move, the device sizes to put 5 nm off);
- `<cell>.cdl`, the hand-written schematic, written from the circuit (never extracted);
- `<cell>.v`, the functional Verilog model.

`cells/describe.py` loads a description and checks it against itself (the function equals the
network's, every characterised state does what its role needs); no module outside `cells/` and
`tests/` names a cell, a pin, a net, a device or a stack (`tests/test_descriptions.py` scans for
it; the block's own netlist `block/src/idom_block.v` is a design that uses the cells and may
name them). The cells of the library are the lines of `cells/list.txt`.

A cell has a `kind`: `domino_footed` (one output; the network is parallel series stacks;
drawn by `pcells/domino.py`) or `domino_dual_rail` (two outputs, each a rail with its own
dynamic node, precharge, keeper and inverter, given under `rails:` with its own function and
characterised states; the network is a list of devices with their gate input and channel
nets, a device may serve both rails; the inputs are dual-rail pairs, `input_rules:
dual_rail`; drawn by `pcells/dual_rail.py`; see `cells/idom_xor2_1/cell.yaml`). A third kind,
`endcap`, is the end-cap of a slice row (`cells/idom_endcap/cell.yaml`: its rails, the body nets
its taps tie, its width in sites and the schematic names of its ntap1 and ptap1; drawn by
`pcells/endcap.py`); `cells.describe.cell_names()` lists the domino row cells, which every
per-cell stage runs on, and `cell_names(kinds=("endcap",))` the end-caps (the Makefile's `CELLS`
and `ENDCAPS`). A fourth kind, `static_dff`, is a static flip-flop (`cells/idom_dff_1/`: its
devices with their nets and size keys, by role; drawn by `pcells/dff.py`, row and slice form;
`cell_names(kinds=SEQ_KINDS)`, the Makefile's `SEQS`): the physical gates of every row cell run
on it (the Makefile's `ROWCELLS`: DRC, LVS, XOR, template, abutment and kit-edge arrays, pin
access, LEF, slice rows), its extraction is checked device by device against the description
(`extract/device_check.py`) and its function after extraction on 127 clocked bits against the
Verilog model in Icarus at typ and slow (`extract/seqcheck.py`); the domino stages (structure
check, domino characterisation, the block) do not take it. Stages that
work per output take one rail at a time (`Cell.rail_cell(output)`).

Adding a domino cell is adding its folder and one line in `cells/list.txt`, as long as the
generator of its kind draws its network (its docstring says which networks and sizes it
accepts and what it refuses); every stage then runs on it. `pcells/domino.py` draws any
network of parallel series stacks. `pcells/dual_rail.py` draws one network only: the
six-device, two-level cascode of an XOR/XNOR-like pair (two bottom devices from the foot to
two inner nodes, four top devices from those nodes to the two dynamic nodes, the top level
cross-shared between the rails), with the finger counts it lists; a dual-rail cell of any
other network (an AND/NAND pair, a three-input tree, ...) needs that generator extended
first. The folder holds a complete `cell.yaml` (every field of
`cells/idom_ao32_1/cell.yaml`, the counterpart's `kit_when` copied from a `when` of the kit's
Liberty and `kit_static` naming every other input of the kit cell; a missing fault entry fails
the fault tests, it is never skipped), the schematic with the description's device and net
names, and the Verilog model with its ports in `port_order`. The committed views and reports
are build products that the tests compare with the regenerated ones, so after `make` copy
`build/lef/idom.lef`, `build/cdl/idom.cdl`, `build/lib/idom_typ_1p20V_25C.lib`,
`build/lib/idom_slow_1p08V_125C.lib` and `build/verilog/idom.v` into `views/`, run
`make char-reports compare` and commit `reports/<cell>_{char,leakage,compare}.md` and
`reports/speed.md` with them (a cell that misses the speed aim gets its row in `UNMET.md`,
which a test holds against `reports/speed.md`). The three deliberate bugs need the cell's own
schematic halves, `tests/bugs/<bug>.<cell>.schematic.patch` (the layout halves patch the
generator of the cell's kind, `tests/bugs/<bug>.layout.patch` for `pcells/domino.py` and
`tests/bugs/<bug>.dual_rail.layout.patch` for `pcells/dual_rail.py`, and serve every cell of
that kind); a listed cell without them fails the bug test. A cell with two outputs also needs
`tests/bugs/outputs_swapped.<cell>.schematic.patch` (its true and complement outputs exchanged
on the `.SUBCKT` line: the structure check's `ports` term and the abutment array's parent LVS
must fail). A cell whose
inputs are one-hot says so in `input_rules` (see `cells/idom_mux4_1/cell.yaml`): no
characterised state uses a pattern that breaks the rule, and its Verilog model must give X
for those patterns (the function check runs them in Icarus).
This was tried in a fresh clone with a second cell (a domino AO22, not kept in the library):
every stage ran on it without a change of code, and five tests that looked at the first cell
only were made to run over every cell.

## Slices, end-caps and slice rows

Every row cell is drawn in two forms from its one description (`pcells.domino.cell_shapes(...,
form=...)`): the **row form** (`build/gds/<cell>.gds`) carries kit-style tap strips under both
rails, as every kit cell does, for OpenROAD rows beside kit cells; the **slice form**
(`build/slices/<cell>_slice.gds`, cell `<cell>_slice`) is the same cell without its tap strips
(same NWell and pSD edges), for the macro's slice rows. Its schematic
(`build/slices/<cell>_slice.cdl`) is derived from the hand-written one by one rule
(`slices/row.py`): body terminals move from the rails to the body ports `VPB` (NWell) and `VNB`
(substrate), the slice template's body nets (`pdk/template.py`).

A slice row is [end-cap, slices, end-cap flipped]. The end-cap (`cells/idom_endcap/`, kind
`endcap`, drawn by `pcells/endcap.py`) holds the row's only taps, drawn as the kit's LVS deck
extracts ntap1 and ptap1 devices (a `well` text on the n-tap, a Substrate shape with a `sub!`
text over the p-tap), and a hand-written schematic that holds them. The end-caps are flattened
into the row (the deck extracts the n-taps' ntap1 in the parent, where the row's merged NWell
lies), and the deck's simplify step combines each parallel pair into one device of twice the
area, which the gate compares.

Gates (`make slices`, verdicts under `build/slices/` and `build/signoff/<end-cap>/`): for every
row cell, the longest slice row that the kit's DRC allows (latch-up rules LU.a/LU.b included)
is found and must be clean, one slice more must fail on the latch-up rules only, and the row
must match its parent schematic in the kit's LVS with both end-caps' taps as ntap1/ptap1
(`slices/longest.py`); the slice form passes the template check of its form; the end-cap passes
the kit's DRC, the template check (taps and markers) and the XOR against every kit cell. Its
LVS runs in the slice rows: an end-cap alone has no label that could name its substrate port
(the kit's deck names no substrate net from a text). The fixed damage list of the slice rows
(`tests/cases/slice_faults.yaml`) runs on every row cell's longest row. The slice form's
function after extraction (`slices/function.py`): one slice between two end-caps, extracted by
Magic as the row form is (Magic does not know ntap1/ptap1: there the taps simply tie the bodies
to the rails), then the characterisation's function bench over every function pattern at
typ_1p20V_25C and slow_1p08V_125C (`build/slices/<cell>.slice_function.txt`).

Keeping slice rows and kit rows apart: the slice row's NWell is a net of its own (its n-taps are
ntap1 devices), and the kit's deck makes every n-tap in a labelled NWell an ntap1, so a slice
row's NWell must never merge with a kit row's. `Template.kit_row_gap(side)` states the spacing
from rule NW.b1: a slice row may share its ground rail with a kit row; at the power rail the two
row edges must be at least one row (3.78 um) apart; `Template.kit_end_gap()` keeps a kit cell
in the same row 2.40 um (five sites) from a slice row's end. `tests/test_slices.py` builds both and one
row closer (sharing the power rail: the NWells merge and LVS fails). Where a slice row shares
its ground rail with a kit row, the end-caps' p-taps merge with the kit row's under that rail
and the substrate is common, so each ptap1 has both terminals on the ground net and the deck
drops it; a schematic of such a block leaves it out (`slices/row.py` `beside_kit_row`).

## Circuit of the domino cells

Single-rail (`idom_ao32_1`, `idom_mux4_1`): clocked precharge PMOS (CLK) from VDD to the
dynamic node DYN; NMOS evaluation tree from DYN to the foot node FOOT (`idom_ao32_1`: stack
A1-A2-A3 and stack B1-B2; `idom_mux4_1`: four stacks Si-Di, the select next to DYN); clocked
NMOS foot (CLK) from FOOT to VSS; static output inverter DYN -> Y, high-skew (PMOS fingers of
0.99 um, three in the AO32 and four in the mux, NMOS 0.30 um: only its rising edge is in the
evaluation path); weak PMOS keeper (W 0.30 um, L 0.50 um) from VDD to DYN gated by Y.

Dual-rail (`idom_xor2_1`): two rails, DYN -> Y and DYN_N -> Y_N, each with its precharge PMOS,
keeper gated by its own output and high-skew inverter (three 0.99 um PMOS fingers); one DCVS
tree above one clocked foot (two fingers): the A-level devices (A: FOOT-NA, A_N: FOOT-NAN, two
fingers each) are shared by both rails, and the B level picks the rail (B_N: NA-DYN, B:
NAN-DYN, B: NA-DYN_N, B_N: NAN-DYN_N).

Flop (`idom_dff_1`): static rising-edge D flip-flop, transmission-gate master-slave with a local
two-inverter clock buffer (CLKB, CLKBB) and clocked-tristate feedback in both latches, no reset,
22 devices; the master is transparent while CLK is low, the slave while CLK is high; Q = !SL.
Why this circuit and its sizes: `cells/idom_dff_1/cell.yaml`.

CLK low: precharge, outputs low. CLK high: evaluate; inputs may only rise while CLK is high.
Sizes, and why each was chosen, are in `cells/<cell>/cell.yaml`.

## Tools

KLayout 0.30.8 (layout, DRC and LVS with the kit's decks), Magic 8.3.629 (extraction), ngspice 45
(characterisation), Icarus Verilog (reference model and the Verilog view), OpenROAD-flow-scripts
and OpenSTA (block), all as installed on this kind of machine.

Where the issue names a tool that is not served here, the nearest one is used:

- extraction: the issue allows klayout-pex (RC) or Magic. klayout-pex installs only on Python
  3.12 on this kind of machine and the project is Python 3.11, so Magic is used (`extract/`).
- LVS of the block: the flow's `make lvs` fails as installed; `block/` runs the kit's
  `run_lvs.py` itself, through `signoff/lvs.py`.

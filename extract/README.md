# extract/: parasitic extraction, domino-structure check, deliberate bugs, fault list

`make extract` (part of `make`) writes, for each cell of `$(CELLS)`:

| file | made by | content |
|---|---|---|
| `build/extract/<cell>.spice` | `python -m extract.magic_extract` | Magic C extraction (`ext2spice format ngspice`, `cthresh 0`), ports in the schematic's order, `pre_layout=0` on every device |
| `build/extract/<cell>.rc.spice` | same run, `--rc-out` | the same plus Magic `extresist` wire resistances |
| `build/extract/<cell>.caps.json` | same run | total parasitic capacitance (fF) of each port and of X, F, n1, n2, n3, split by neighbour |
| `build/extract/<cell>.structure.txt` | `python -m extract.structure` | structure check of the extracted netlist, one verdict line per term |
| `build/extract/<cell>.sch_structure.txt` | same | structure check of the schematic |
| `build/extract/<cell>.smoke.txt`, `.rc_smoke.txt` | `python -m extract.smoke` | one typ transient of each extracted netlist in ngspice |

The extraction stops (no netlist written, `make` fails) when the extracted ports, devices
(type, gate net, W, L against `cells/<cell>/<cell>.cdl`) or domino structure differ from the
schematic. The reports are written whether they pass or fail; the tests assert them.

## Simulating the extracted netlist

- Read the port order from its `.subckt` line (it is the schematic's order, but do not assume it).
- Every device line already carries `pre_layout=0`. The kit's `sg13_lv_nmos`/`sg13_lv_pmos`
  subcircuits declare `pre_layout=1` as a default on their `.subckt` line, so a deck-level
  `.param pre_layout=0` does not reach them (measured with ngspice 45: the device's Cgd stays at
  its `pre_layout=1` value with the global `.param`, and changes with the instance parameter).
- Capacitances are Magic's wiring parasitics; device capacitances come from the models.

## Structure check

`python -m extract.structure NETLIST --cell cells/<cell>/cell.yaml --subckt <cell>` prints one
line per term (parse, ports, bulk, precharge, foot, evaluation, keeper, inverter, devices) and
`RESULT PASS|FAIL`; exit 0 only when all pass. Only port names are used: the dynamic node is
the node the CLK-gated PMOS pulls to VDD. The pull-down function is found by enumerating every
path from X to F and compared with cell.yaml's `function` (CLK = 1) on all input patterns.
Resistors of an RC netlist are treated as wires.

## Deliberate bugs and faults

- `tests/bugs/<bug>.schematic.patch` and `<bug>.layout.patch` (bugs: `keeper_gate_clk`,
  `foot_swap_a1`, `dyn_cut_inverter`), applied to copies by `tests/test_structure_bugs.py`
  through `extract/repo_copy.py` (never to the working tree).
- `tests/cases/faults.yaml`, run by `tests/test_faults.py` through `extract/faults.py`
  (three runs at a time, each in its own folder).

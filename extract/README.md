# extract/: parasitic extraction, domino-structure check, deliberate bugs, fault list

`make extract` (part of `make`) writes the files below for each cell of `$(CELLS)` (the lines
of cells/list.txt). Every module here reads the cell from its description, `cells/<cell>/cell.yaml`, through
`cells/describe.py` (ports, outputs and their rails, dynamic/foot/inner nets, stacks or
evaluation devices, functions, schematic, fault entries); no module of this folder names a
cell, a pin, a net or a device (`tests/test_descriptions.py` scans for it).

| file | made by | content |
|---|---|---|
| `build/extract/<cell>.spice` | `python -m extract.magic_extract` | Magic C extraction (`ext2spice format ngspice`, `cthresh 0`), ports in the schematic's order, `pre_layout=0` on every device |
| `build/extract/<cell>.rc.spice` | same run, `--rc-out` | the same plus Magic `extresist` wire resistances |
| `build/extract/<cell>.caps.json` | same run | total parasitic capacitance (fF) of each port and of the description's dynamic nets (one per output), foot net and inner nets (each inner net found from the evaluation devices on it: the two stack devices around it in a single-rail cell), split by neighbour |
| `build/extract/<cell>.structure.txt` | `python -m extract.structure` | structure check of the extracted netlist, one verdict line per term |
| `build/extract/<cell>.sch_structure.txt` | same | structure check of the schematic |
| `build/extract/<cell>.smoke.txt`, `.rc_smoke.txt` | `python -m extract.smoke` | one typ transient of each extracted netlist in ngspice: one cycle per clock-arc state of each output's rail (that output high in evaluation) and one legal pattern that keeps every output low, with the most inputs high (the keepers hold every dynamic node); every output sampled at the end of each phase (low after every precharge), expected values from each output's function |

The extraction stops (no netlist written, `make` fails) when the extracted ports, devices
(type, gate net, W, L against `cells/<cell>/<cell>.cdl`) or domino structure differ from the
schematic. The reports are written whether they pass or fail; the tests assert them.

## Flip-flops (kind static_dff, the Makefile's `SEQS`)

A description that lists its transistors one by one (`cells.describe.DffCell`) is extracted by
the same Magic runs into the same `.spice`, `.rc.spice` and `.caps.json` (the caps of the ports
and of every inner net of the description). In place of the domino-structure check the
extraction runs the device-level check, `extract/device_check.py`, on the extracted netlist and
on the schematic (whose nets and devices must then be the description's by name), and compares
the extracted devices with the schematic's one to one (type, gate, W, L, ng); it refuses to
write a netlist that fails any of them.

| file | made by | content |
|---|---|---|
| `build/extract/<cell>.structure.txt`, `.sch_structure.txt` | `python -m extract.device_check NETLIST --cell <cell>` | terms parse, ports, bulk, devices, nets and `RESULT PASS\|FAIL` |
| `build/extract/<cell>.seq_function.txt`, `.rc_seq_function.txt` | `python -m extract.seqcheck --netlist ... --cell <cell> --run-dir ...` | function of the C / RC netlist at typ and slow against the Verilog model in Icarus |

Device-level check: only port names are read. Each description device is matched to one
netlist device of its type, W (its size key) and L (within 0.5 nm; parallel fingers merged)
such that one mapping of the description's nets onto the netlist's nets fits every device
(gate on gate, drain and source on the two channel ends in either order, ports on themselves,
never two description nets on one netlist net); the search tries every placement and asks for
exactly one complete assignment. Every NMOS body on the ground supply, every PMOS body on the
power supply. The terms and the report's lines are listed in the module's docstring.

Function check (extract/seqcheck.py): 127 data bits (a 7-bit maximal-length LFSR, fixed seed:
every transition, runs of 7 ones and 6 zeros), clock period 5 ns (low the first half), each
bit applied in the middle of the low phase, the output sampled 100 ps before each rising edge
(one sample per bit, 127 per corner), 5 fF load; ngspice at typ_1p20V_25C and
slow_1p08V_125C (char/corners.py), one thread per run, the two at once; a sample reads 1 above
0.8 VDD and 0 below 0.2 VDD (between fails). Icarus Verilog (`iverilog -g2012`, `vvp`) runs
the cell's model on the same bits through a testbench written per run, which prints the
output at the same times. The report lists the bits, one SAMPLE line per corner and sample
(expected from Icarus, measured from ngspice), one CORNER line per corner and, last,
`RESULT PASS` only when every sample of both corners agrees; an ngspice or iverilog error, a
missing netlist or sample is `RESULT FAIL`. `tests/test_dff_function.py` asserts the reports
and the planted misses (the slave transmission gate's clock gates exchanged, a netlist cut
short, a model with its output inverted, two device gates exchanged for the extraction).

## Simulating the extracted netlist

- Read the port order from its `.subckt` line (it is the schematic's order, but do not assume it).
- Every device line already carries `pre_layout=0`. The kit's `sg13_lv_nmos`/`sg13_lv_pmos`
  subcircuits declare `pre_layout=1` as a default on their `.subckt` line, so a deck-level
  `.param pre_layout=0` does not reach them (measured with ngspice 45: the device's Cgd stays at
  its `pre_layout=1` value with the global `.param`, and changes with the instance parameter).
- Capacitances are Magic's wiring parasitics; device capacitances come from the models.

## Structure check

`python -m extract.structure NETLIST --cell <cell> --subckt <cell>` (or `--cell
cells/<cell>/cell.yaml`) prints one line per term (parse, ports, bulk, precharge, foot,
evaluation, keeper, inverter, devices) and `RESULT PASS|FAIL`; exit 0 only when all pass. Only
port names are used. A cell has one output (single-rail) or two (dual-rail), each with its own
rail: a dynamic node is a node that a clock-gated PMOS pulls to the power supply, one per
output, matched to its output by the inverter it drives; precharge, keeper and inverter are
judged per rail, the foot and the evaluation tree are shared. The `ports` term asks for every
port of the description and no other, in the description's `port_order` (the `.SUBCKT`
line's order; not judged on Magic's raw output, which lists the ports in its own order), so
two outputs exchanged on that line fail it. The pull-down function of each output is found by
enumerating every path from its dynamic node to the foot node and compared with that output's
`function` (clock = 1) on all input patterns, compiled by the loader's `compile_function`.
Resistors of an RC netlist are treated as wires. The extraction also requires the schematic's
dynamic nets (one per output) and foot net to be the description's.

## Deliberate bugs and faults

- `tests/bugs/<bug>.<cell>.schematic.patch` (the schematic half, one per cell) and a layout
  half per generator (`<bug>.layout.patch` against the single-rail generator,
  `<bug>.dual_rail.layout.patch` against the dual-rail one), applied to copies by
  `tests/test_structure_bugs.py` through `extract/repo_copy.py` (never to the working tree);
  for a cell with two outputs also `outputs_swapped.<cell>.schematic.patch`, the two outputs
  exchanged on the `.SUBCKT` line (the structure check fails its `ports` term, the abutment
  array's parent LVS fails, the cell's own LVS passes: a listed miss in UNMET.md).
- `tests/cases/faults.yaml`, run by `tests/test_faults.py` through `extract/faults.py`: a list
  of fault kinds. Every cell fault runs on every cell of cells/list.txt (id `<cell>.<id>`),
  the pins, ports, nets and devices it damages read from the cell's description (section
  `faults`: label_swap, port_swap, contact_removed, inner_cut, lef_pin, size_faults, the size
  faults both +5 nm and -5 nm); the Liberty faults run once on the library. The inner node cut
  is the one the description names, found between the gates of two inputs of the devices on
  it (traced from their pin labels): an uncontacted Activ region between them is cut across at
  its middle; a node contacted there (a dual-rail cell's tree contacts every node) is opened
  at every Activ region of its net beside a gate of the first input, between that gate and the
  region's nearest contact, so that no finger of that input's devices stays on the net (the
  net traced again after the cut must reach none of those gates). As many runs at once as the
  cores read at run time (`IDOM_JOBS` may lower it), each in its own folder. A description
  that lacks an entry gives a fault that cannot run (a failure, never a skip).

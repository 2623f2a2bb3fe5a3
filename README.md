# Inlet-Domino

Domino-CMOS cells for IHP SG13G2 (the kit at `$PDK_ROOT/ihp-sg13g2`), drawn by our own KLayout
Python PCells from a rule table read out of the kit's own DRC deck, for a SerDes serialiser
datapath. This first step is the spine: one cell, `idom_ao32_1` (footed domino AO32,
`Y = CLK & (A1&A2&A3 | B1&B2)`, drive 1), taken through layout and every sign-off step, two
corners, and one small routed block. What is not built yet is listed in `UNMET.md`.

## Set-up (a fresh machine of the `chip` kind)

```
make          # build the library: every view of every cell into build/
make check    # run the tests: every gate with its planted misses (pytest)
```

Both need `PDK_ROOT`, `PYTHON_EXE` (the kit's Python for `run_drc.py` / `run_lvs.py`) and
`FLOW_HOME` (OpenROAD-flow-scripts), which this kind of machine sets. `make` creates `.venv`
(Python 3.11 with the packages of `requirements.txt`). `.ci/run` installs what it uses, runs
both commands and prints `UNMET.md`.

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

`IDOM_DominoCell` draws a whole cell of `cells/list.txt` (parameter `cell`) with
`pcells/domino.py`; the other PCells are the primitives listed in `pcells/library.py`. The
PCells run in KLayout's own Python, which needs PyYAML for the cell descriptions.
KLayout's `-b` switch skips autorun macros (it implies `-rx`); a batch script that needs `IDOM`
runs with `-zz`. `tests/test_klayout_load.py` runs these commands as written here, in a copy of
the repository, with `HOME` an empty folder and no `PYTHONPATH`.

## Layout of the repository

| folder | what |
|---|---|
| `pdk/rules.py` | SG13G2 rule values keyed by the deck's rule names, read from the files the kit's DRC deck loads (tech JSON merged under the default JSON, as the deck merges them), and layer numbers from the deck and the kit's layer properties. A missing rule is an error that names it. |
| `pdk/template.py` | the slice template in numbers: height 3.78 um (9 x 0.42), width a multiple of 0.48 um, Metal1 rails 0.44 um on the row edges, NWell and pSD edges (equal to the kit's cells), tap strips under both rails, NMOS and PMOS bands. |
| `pcells/` | our KLayout PCell library `IDOM` (`klayout -zz -r pcells/library.py`): series stack, precharge/keeper pair, foot, inverter, tap strip; `geometry.py` draws them from `rules.py` only; `writer.py` writes byte-identical GDS. |
| `cells/<cell>/` | one folder per cell: hand-written schematic (`<cell>.cdl`, written from the circuit), description (`cell.yaml`: function, device roles, sizes), functional Verilog, layout composition (`layout.py`). |
| `signoff/` | DRC, LVS, abutment array, pin access from Metal2 lines and a Metal3 clock spine, LEF, XOR against the kit's cells, template check. |
| `extract/` | extraction (Magic) and the domino-structure check. |
| `char/` | ngspice benches, function and droop checks, Liberty writer, Verilog with specify blocks. |
| `views/` | committed LEF, Liberty, Verilog and CDL; tests compare them with the regenerated ones. |
| `block/` | OpenROAD-flow-scripts block using the AO32 beside kit cells. |
| `tests/` | pytest; `cases/` (inputs we write), `fixtures/` (files from elsewhere), `bugs/` (deliberate-bug patches applied to copies). |
| `reports/` | short committed reports; each figure names the command and commit that made it. |

## Circuit of `idom_ao32_1`

Clocked precharge PMOS (CLK) from VDD to the dynamic node X; NMOS evaluation tree from X to the
foot node F (stack A1-A2-A3 and stack B1-B2); clocked NMOS foot (CLK) from F to VSS; static
output inverter X -> Y; weak PMOS keeper (W 0.30 um, L 0.50 um) from VDD to X gated by Y.
CLK low: precharge, Y low. CLK high: evaluate; inputs may only rise while CLK is high.
Sizes are in `cells/idom_ao32_1/cell.yaml`.

## Tools

KLayout 0.30.8 (layout, DRC and LVS with the kit's decks), Magic 8.3.629 (extraction), ngspice 45
(characterisation), Icarus Verilog (reference model and the Verilog view), OpenROAD-flow-scripts
and OpenSTA (block), all as installed on this kind of machine.

Where the issue names a tool that is not served here, the nearest one is used:

- extraction: the issue allows klayout-pex (RC) or Magic. klayout-pex installs only on Python
  3.12 on this kind of machine and the project is Python 3.11, so Magic is used (`extract/`).
- LVS of the block: the flow's `make lvs` fails as installed; `block/` runs the kit's
  `run_lvs.py` itself, through `signoff/lvs.py`.

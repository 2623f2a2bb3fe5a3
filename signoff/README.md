# signoff: physical sign-off gates

Run by `make` (targets `signoff` and `lef`, see `area.mk`); asserted by `make check`
(`tests/test_signoff_*.py`). Each gate writes a JSON verdict (`ok`, `reason`) whether it passes
or fails; the tests read the verdicts, judge the run folders again and run damaged copies.
The kit's scripts run with `$PYTHON_EXE`, from `$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech`.

| module | gate | build output |
|---|---|---|
| `drc.py` | kit DRC, full rule set (main + sg13g2_maximal decks), `--no_density --mp=1 --density_thr=1`; clean = exit 0, zero `<item>` in the `_full.lyrdb`, every category of `drc_expected_categories.txt` listed, completion lines in the main, maximal and driver logs, no ERROR line | `build/signoff/<cell>/drc.ok`, run folder `drc/` |
| `lvs.py` | kit LVS `--run_mode=deep` and no other option (never the one that ignores a top-port mismatch; a test reads every run's command line back), against `cells/<cell>/<cell>.cdl`; match = exit 0 AND `Congratulations! Netlists match.` in `<run_dir>/<gds stem>.log` AND no ERROR / "don't match" line | `build/signoff/<cell>/lvs.ok`, run folder `lvs/` |
| `array.py` | abutment array (3 rows: N, FS about the VDD rail, FS about the VSS rail; our cell next to itself in N, FN and FS; kit `sg13g2_inv_1` and `sg13g2_a221oi_1` read from the kit GDS at build time on both sides); geometric abutment check; kit DRC and deep LVS of the parent against a generated parent CDL that instantiates our cell by the port order of its description | `build/signoff/array/<cell>_array.{gds,cdl}`, `<cell>.abut.ok`, `<cell>.drc.ok`, `<cell>.lvs.ok` |
| `lef.py` | LEF from the layout (SIZE from prBoundary, pins: the Metal1 joined to the 8/2 shapes that carry the 8/25 labels, as the kit's LEF, and the Metal2 that a Via1 joins to that Metal1 (else the router finds the pin covered by an obstruction), ANTENNAGATEAREA / ANTENNADIFFAREA, OBS for other metal; DIRECTION / USE of each pin from the port roles of the cell's description) for every cell of `cells/list.txt`, and a strict reader that checks a LEF against the layout | `build/lef/idom.lef` (committed copy `views/idom.lef`) |
| `access.py` | pin access from the slice template's routing layers: a copy of the cell (flat) with a Metal2 line (Mn.a wide, full height) through a Via1 on each data input and on each output, and a Metal3 spine (Mn.a, full width) through Via1 - Metal2 pad - Via2 on the clock (pins and roles from the cell's description), each via at the centre of the pin shape; the signal labels only on those lines. Fails when a pin's Metal1 does not enclose its Via1 by V1.c on every side and V1.c1 on two opposite sides; then the kit's DRC and LVS (against the cell's CDL under the name `<cell>_access`) run on the copy | `build/signoff/access/<cell>_access.{gds,cdl}`, `<cell>.ok`, `<cell>.drc.ok`, `<cell>.lvs.ok` |
| `xor.py` | XOR of Activ, GatPoly, Metal1 against all 84 kit cells (origins aligned) | `build/signoff/<cell>/xor.{txt,ok}` |
| `template_check.py` | cell against `pdk/template.py` (boundary, rails, NWell, pSD, taps, pins; for our cells also allowed layers, gate bands and edge margins); `--form slice` for a row cell's slice form (no tap under either rail), form `endcap` for an end-cap (taps plus the ntap1/ptap1 markers) | `build/signoff/<cell>/template.{txt,ok}`, `build/slices/<cell>.slice_template.{txt,ok}` |
| `edges.py` | edge profiles of the 84 kit cells (left and right edge, mirror-normalised) and of our row cells: the shapes of every profile layer within R of the edge, R the largest spacing / enclosure / extension / overlap rule of those layers in the rule table (NW.b1, 1.80 um); exact-geometry groups | `build/signoff/kitedges/groups.json`, `kit_edge_groups.md` |
| `kit_array.py` | kit-edge abutment array: each row cell meets one edge of every kit edge group, itself unflipped and flipped, in an upright row and rows mirrored about the shared power and ground rails; coverage of every (our edge, group, row) checked, geometric abutment check, kit DRC; DRC items mapped to their junction | `build/signoff/kitedges/<cell>_kitedges.gds`, `<cell>.coverage.json`, `<cell>.abut.ok`, `<cell>.drc.ok`, `<cell>.findings.txt` |

Every gate runs on every cell of `cells/list.txt` (`area.mk`); what a gate knows of a cell (its
ports, their roles, its clock, its schematic) comes from the cell's description
(`cells.describe.load(cell)`), never from a name written in a module. Run one gate on its own
(repo root, `PYTHONPATH=.`; `<cell>` is a line of `cells/list.txt`):

    .venv/bin/python -m signoff.drc build/gds/<cell>.gds <cell> /tmp/drc_run
    .venv/bin/python -m signoff.lvs build/gds/<cell>.gds <cell> cells/<cell>/<cell>.cdl /tmp/lvs_run
    .venv/bin/python -m signoff.array build/gds/<cell>.gds <cell> /tmp/array_run
    .venv/bin/python -m signoff.access build/gds/<cell>.gds <cell> /tmp/access_run

After a layout change, refresh the committed LEF: `make lef && cp build/lef/idom.lef views/idom.lef`.

Notes, as measured:
- In the array the two ground rails (y=0 and y=7.56 um) are one net of the extracted layout:
  the taps join them through the common substrate. Both carry the ground label (VSS, the
  template's rail name). The power rails at y=3.78 and y=-3.78 um sit in separate NWells and
  are separate nets (VDD, VDD_M1).
- A `.SUBCKT` port swap passes a top-level LVS (ports matched by name) and fails the array LVS.
- One mirrored row moved by 5 nm fails the abutment check and the kit DRC (CntB.a1 on the tap
  contacts that then overlap).
- Before the output column of the first cell was widened to a Via1 landing (V1.a + 2 x V1.c),
  `signoff.access` on the layout of commit b165482 failed on the output alone (Metal1 enclosure
  of Via1 below V1.c): the output had no Via1 landing on its pin. The block of that commit
  routed and passed DRC and LVS; how the router reached the output there was not examined.
- The LEF pin of each port is the whole Metal1 joined to its 8/2 shape (for sg13g2_inv_1 our
  writer gives the same pin areas as the kit's LEF; tested); the rest of the Metal1 is OBS.
- The kit-shared template checks pass on sg13g2_inv_1, a221oi_1, nand2_1, nor2_1, fill_2 and
  xor2_1 (tested). 31 of the 84 kit cells fail the kit-shared checks (NWell or
  pSD outside the template box or different in an abutment zone, a site without a tap contact,
  a port with two labels or none, Metal1 5 nm past the cell edge): a script run of
  `check_cell(..., project=False)` over the 84 top cells (ports from the kit's CDL) on 2026-12-17
  at commit ca419ec; it is not a test (UNMET.md).

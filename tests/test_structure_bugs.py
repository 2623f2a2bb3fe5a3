"""Deliberate-bug patches (tests/bugs/*.patch), each applied to a copy of the repository.

For each bug (a) keeper gate on the clock, (b) the foot and the top device of the first stack
(of a dual-rail cell: the first path of its first output's dynamic node) swap gates, (c)
dynamic node cut from the inverter, and for every cell of the library (cells/list.txt): the
layout half patches the generator of the cell's kind (tests/bugs/<bug>.layout.patch against
pcells/domino.py for domino_footed, tests/bugs/<bug>.dual_rail.layout.patch against
pcells/dual_rail.py for domino_dual_rail), and the copy's cell is drawn by it; the schematic
half (tests/bugs/<bug>.<cell>.schematic.patch) patches that cell's schematic. Per cell and bug:
  (i)  the layout half alone: LVS of the damaged layout against the unchanged schematic fails;
  (ii) both halves: the structure check fails on the damaged schematic and on the Magic
       extraction of the damaged layout; LVS of the two damaged halves gives the recorded
       verdict (it passes for a and c: the halves agree; it fails for b, whose layout moves the
       precharge gate together with the foot's, see the patch header).
A control copy with no patch must pass LVS and the structure check for every cell, so a
failure above comes from the bug and not from the copy. A cell of the list without its three
schematic patches fails test_patches_present_and_marked.

(d) outputs swapped, for every cell with two or more outputs: a schematic-only patch
(tests/bugs/outputs_swapped.<cell>.schematic.patch) exchanges the true and complement outputs
on the .SUBCKT line. The structure check of the damaged schematic must fail its 'ports' term
alone, and the abutment array's parent LVS (signoff.array.build_array with the description's
port order and the damaged schematic, which connects the cell by position) must fail. The
cell's own kit LVS of the unchanged layout against it is recorded: run_lvs.py matches the top
cell's ports by name, so it passes (kit-facts); the parent LVS is the gate that catches it.
"""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from cells.describe import load
from conftest import CELLS, ROOT
from extract import structure
from extract.magic_extract import extract_unchecked
from extract.repo_copy import BUG_MARK, apply_patch, build_layout, copy_repo
from signoff.lvs import run_lvs
from char.scheduler import cores

BUGS = ROOT / "tests" / "bugs"
# bug -> (terms that must fail on the damaged schematic, terms that must fail on the extracted
#         damaged layout, expected LVS verdict of the two damaged halves together)
CASES = {
    "keeper_gate_clk": ({"keeper"}, {"keeper"}, True),
    "foot_swap_top": ({"foot", "evaluation", "devices"},
                     {"precharge", "foot", "evaluation", "keeper", "inverter", "devices"}, False),
    "dyn_cut_inverter": ({"inverter", "devices"}, {"inverter", "devices"}, True),
}


# generator of each kind of cell: the file a layout half patches, and the patch's infix
GENERATOR = {"domino_footed": ("pcells/domino.py", ""),
             "domino_dual_rail": ("pcells/dual_rail.py", ".dual_rail")}
MULTI_OUTPUT = [c for c in CELLS if len(load(c).outputs) >= 2]


def failing(r):
    return {v.term for v in r.verdicts if not v.ok}


def schematic_patch(name: str, cell: str) -> Path:
    return BUGS / f"{name}.{cell}.schematic.patch"


def layout_patch(name: str, cell: str) -> Path:
    return BUGS / f"{name}{GENERATOR[load(cell).kind][1]}.layout.patch"


def _run_case(name: str, cell: str, base: Path) -> dict:
    """Everything for one bug and cell in its own folder; returns the verdicts."""
    out: dict = {}
    work = base / f"{cell}.{name}"
    yaml_path = ROOT / "cells" / cell / "cell.yaml"
    if name == "control":
        cp = copy_repo(work / "repo")
    else:
        # layout half alone
        cp_l = copy_repo(work / "layout_only")
        apply_patch(cp_l, layout_patch(name, cell))
        gds_l = build_layout(cp_l, cell, work / "layout_only.gds")
        out["lvs_layout_only"] = run_lvs(gds_l, cell, ROOT / "cells" / cell / f"{cell}.cdl",
                                         work / "lvs_layout_only")
        cp = copy_repo(work / "both")
        apply_patch(cp, schematic_patch(name, cell))
        apply_patch(cp, layout_patch(name, cell))
    cdl = cp / "cells" / cell / f"{cell}.cdl"
    gds = build_layout(cp, cell, work / "both.gds")
    out["lvs_both"] = run_lvs(gds, cell, cdl, work / "lvs_both")
    out["structure_schematic"] = structure.run(cdl, yaml_path, cell)
    ext = extract_unchecked(gds, cell, work / "magic")
    # Magic's raw netlist lists the ports in its own order: the order is not judged on it
    out["structure_extracted"] = structure.check(ext, structure.load_spec(yaml_path),
                                                 port_order=False)
    return out


def _run_outputs_swapped(cell: str, base: Path) -> dict:
    """Bug d on one cell: structure check of the damaged schematic, the cell's own LVS and the
    abutment array's parent LVS of the unchanged layout against it."""
    from signoff.array import build_array
    work = base / f"{cell}.outputs_swapped"
    cp = copy_repo(work / "repo")
    apply_patch(cp, schematic_patch("outputs_swapped", cell))
    cdl = cp / "cells" / cell / f"{cell}.cdl"
    gds = build_layout(cp, cell, work / "cell.gds")
    out = {"structure_schematic": structure.run(cdl, ROOT / "cells" / cell / "cell.yaml", cell),
           "lvs_cell": run_lvs(gds, cell, cdl, work / "lvs_cell")}
    agds, acdl = build_array(gds, cell, list(load(cell).port_order), cdl, work / "array")
    out["lvs_parent"] = run_lvs(agds, f"{cell}_array", acdl, work / "lvs_parent")
    return out


RUNS = [(n, cell) for cell in CELLS for n in ["control", *CASES]]
BUG_RUNS = [(n, cell) for n, cell in RUNS if n != "control"]


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    base = tmp_path_factory.mktemp("bugs")
    with ThreadPoolExecutor(max_workers=cores()) as ex:  # the cores read at run time, one run folder each
        futs = {k: ex.submit(_run_case, *k, base) for k in RUNS}
        futs.update({("outputs_swapped", c): ex.submit(_run_outputs_swapped, c, base)
                     for c in MULTI_OUTPUT})
        return {k: f.result() for k, f in futs.items()}


def test_patches_present_and_marked():
    for cell in MULTI_OUTPUT:
        p = schematic_patch("outputs_swapped", cell)
        assert p.is_file(), p
        assert p.read_text().startswith(BUG_MARK), p
    for name in CASES:
        for p in [layout_patch(name, c) for c in CELLS] + [schematic_patch(name, c) for c in CELLS]:
            assert p.is_file(), p
            first = p.read_text().splitlines()[0]
            assert first.startswith(BUG_MARK), p
        for cell in CELLS:
            targets = [ln.split()[1] for ln in schematic_patch(name, cell).read_text().splitlines()
                       if ln.startswith("+++ ")]
            assert targets == [f"b/cells/{cell}/{cell}.cdl"], targets
        # the layout half changes the generator only (the cell has no layout source of its own)
        for cell in CELLS:
            targets = [ln.split()[1] for ln in layout_patch(name, cell).read_text().splitlines()
                       if ln.startswith("+++ ")]
            assert targets == [f"b/{GENERATOR[load(cell).kind][0]}"], targets


@pytest.mark.parametrize("cell", CELLS)
def test_control_copy_passes(results, cell):
    r = results[("control", cell)]
    assert r["lvs_both"].ok, r["lvs_both"].reason
    assert r["structure_schematic"].ok, r["structure_schematic"].text()
    assert r["structure_extracted"].ok, r["structure_extracted"].text()


@pytest.mark.parametrize("name,cell", BUG_RUNS, ids=[f"{c}-{n}" for n, c in BUG_RUNS])
def test_layout_half_alone_fails_lvs(results, name, cell):
    r = results[(name, cell)]["lvs_layout_only"]
    assert not r.ok
    assert r.log is not None, r.reason  # LVS ran to its log: a mismatch, not a missing run


@pytest.mark.parametrize("name,cell", BUG_RUNS, ids=[f"{c}-{n}" for n, c in BUG_RUNS])
def test_both_halves_fail_structure(results, name, cell):
    want_sch, want_ext, lvs_both = CASES[name]
    r = results[(name, cell)]
    assert failing(r["structure_schematic"]) == want_sch, r["structure_schematic"].text()
    assert failing(r["structure_extracted"]) == want_ext, r["structure_extracted"].text()
    assert r["lvs_both"].ok is lvs_both, r["lvs_both"].reason


def test_library_has_a_cell_with_two_outputs():
    """Bug d needs a cell with a true and a complement output; the library holds one."""
    assert MULTI_OUTPUT, "no cell with two outputs: the outputs-swapped bug cannot run"


@pytest.mark.parametrize("cell", MULTI_OUTPUT)
def test_outputs_swapped_caught(results, cell):
    r = results[("outputs_swapped", cell)]
    assert failing(r["structure_schematic"]) == {"ports"}, r["structure_schematic"].text()
    # the cell's own LVS matches ports by name: recorded, not the gate
    assert r["lvs_cell"].ok, r["lvs_cell"].reason
    assert not r["lvs_parent"].ok
    assert r["lvs_parent"].log is not None, r["lvs_parent"].reason


def test_patch_not_applying_is_an_error(tmp_path):
    """A patch that no longer fits the source must stop the test, not pass it."""
    from extract.repo_copy import CopyError
    cp = copy_repo(tmp_path / "c")
    bad = tmp_path / "bad.patch"
    bad.write_text(f"{BUG_MARK} (test of the patch machinery)\n\n"
                   "--- a/cells/idom_ao32_1/idom_ao32_1.cdl\n"
                   "+++ b/cells/idom_ao32_1/idom_ao32_1.cdl\n"
                   "@@ -1,1 +1,1 @@\n-no such line\n+still none\n")
    with pytest.raises(CopyError):
        apply_patch(cp, bad)
    unmarked = tmp_path / "unmarked.patch"
    unmarked.write_text(schematic_patch("keeper_gate_clk", CELLS[0]).read_text()
                        .replace(BUG_MARK, "A change"))
    with pytest.raises(CopyError):
        apply_patch(cp, unmarked)


def test_patching_the_working_tree_is_refused():
    from extract.repo_copy import CopyError
    with pytest.raises(CopyError):
        apply_patch(ROOT, schematic_patch("keeper_gate_clk", CELLS[0]))

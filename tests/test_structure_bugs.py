"""Deliberate-bug patches (tests/bugs/*.patch), each applied to a copy of the repository.

For each bug (a) keeper gate on the clock, (b) the foot and the top device of the first stack
swap gates, (c) dynamic node cut from the inverter, and for every cell of the library
(cells/list.txt): the layout half (tests/bugs/<bug>.layout.patch) patches the domino cell
generator, pcells/domino.py, and the copy's cell is drawn by it; the schematic half
(tests/bugs/<bug>.<cell>.schematic.patch) patches that cell's schematic. Per cell and bug:
  (i)  the layout half alone: LVS of the damaged layout against the unchanged schematic fails;
  (ii) both halves: the structure check fails on the damaged schematic and on the Magic
       extraction of the damaged layout; LVS of the two damaged halves gives the recorded
       verdict (it passes for a and c: the halves agree; it fails for b, whose layout moves the
       precharge gate together with the foot's, see the patch header).
A control copy with no patch must pass LVS and the structure check for every cell, so a
failure above comes from the bug and not from the copy. A cell of the list without its three
schematic patches fails test_patches_present_and_marked.
"""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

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


def failing(r):
    return {v.term for v in r.verdicts if not v.ok}


def schematic_patch(name: str, cell: str) -> Path:
    return BUGS / f"{name}.{cell}.schematic.patch"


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
        apply_patch(cp_l, BUGS / f"{name}.layout.patch")
        gds_l = build_layout(cp_l, cell, work / "layout_only.gds")
        out["lvs_layout_only"] = run_lvs(gds_l, cell, ROOT / "cells" / cell / f"{cell}.cdl",
                                         work / "lvs_layout_only")
        cp = copy_repo(work / "both")
        apply_patch(cp, schematic_patch(name, cell))
        apply_patch(cp, BUGS / f"{name}.layout.patch")
    cdl = cp / "cells" / cell / f"{cell}.cdl"
    gds = build_layout(cp, cell, work / "both.gds")
    out["lvs_both"] = run_lvs(gds, cell, cdl, work / "lvs_both")
    out["structure_schematic"] = structure.run(cdl, yaml_path, cell)
    ext = extract_unchecked(gds, cell, work / "magic")
    out["structure_extracted"] = structure.check(ext, structure.load_spec(yaml_path))
    return out


RUNS = [(n, cell) for cell in CELLS for n in ["control", *CASES]]
BUG_RUNS = [(n, cell) for n, cell in RUNS if n != "control"]


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    base = tmp_path_factory.mktemp("bugs")
    with ThreadPoolExecutor(max_workers=cores()) as ex:  # the cores read at run time, one run folder each
        futs = {k: ex.submit(_run_case, *k, base) for k in RUNS}
        return {k: f.result() for k, f in futs.items()}


def test_patches_present_and_marked():
    for name in CASES:
        for p in [BUGS / f"{name}.layout.patch"] + [schematic_patch(name, c) for c in CELLS]:
            assert p.is_file(), p
            first = p.read_text().splitlines()[0]
            assert first.startswith(BUG_MARK), p
        for cell in CELLS:
            targets = [ln.split()[1] for ln in schematic_patch(name, cell).read_text().splitlines()
                       if ln.startswith("+++ ")]
            assert targets == [f"b/cells/{cell}/{cell}.cdl"], targets
        # the layout half changes the generator only (the cell has no layout source of its own)
        targets = [ln.split()[1] for ln in (BUGS / f"{name}.layout.patch").read_text().splitlines()
                   if ln.startswith("+++ ")]
        assert targets == ["b/pcells/domino.py"], targets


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

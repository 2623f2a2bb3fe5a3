"""Deliberate-bug patches (tests/bugs/*.patch), each applied to a copy of the repository.

For each bug (a) keeper gate on CLK, (b) foot and A1 device swap gates, (c) dynamic node cut
from the inverter (the layout halves patch the domino cell generator, pcells/domino.py, and the
copy's idom_ao32_1 is drawn by it; in (b) the generator swaps the foot with the top device of
the first stack, which is A1 here):
  (i)  the layout half alone: LVS of the damaged layout against the unchanged schematic fails;
  (ii) both halves: the structure check fails on the damaged schematic and on the Magic
       extraction of the damaged layout; LVS of the two damaged halves gives the recorded
       verdict (it passes for a and c: the halves agree; it fails for b, whose layout moves the
       precharge gate together with the foot's, see the patch header).
A control copy with no patch must pass LVS and the structure check, so a failure above comes
from the bug and not from the copy.
"""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from conftest import CELL, ROOT
from extract import structure
from extract.magic_extract import extract_unchecked
from extract.repo_copy import BUG_MARK, apply_patch, build_layout, copy_repo
from signoff.lvs import run_lvs
from char.scheduler import cores

BUGS = ROOT / "tests" / "bugs"
YAML = ROOT / "cells" / CELL / "cell.yaml"
# bug -> (terms that must fail on the damaged schematic, terms that must fail on the extracted
#         damaged layout, expected LVS verdict of the two damaged halves together)
CASES = {
    "keeper_gate_clk": ({"keeper"}, {"keeper"}, True),
    "foot_swap_a1": ({"foot", "evaluation", "devices"},
                     {"precharge", "foot", "evaluation", "keeper", "inverter", "devices"}, False),
    "dyn_cut_inverter": ({"inverter", "devices"}, {"inverter", "devices"}, True),
}


def failing(r):
    return {v.term for v in r.verdicts if not v.ok}


def _run_case(name: str, base: Path) -> dict:
    """Everything for one bug in its own folder; returns the verdicts."""
    out: dict = {}
    work = base / name
    if name == "control":
        cp = copy_repo(work / "repo")
    else:
        # layout half alone
        cp_l = copy_repo(work / "layout_only")
        apply_patch(cp_l, BUGS / f"{name}.layout.patch")
        gds_l = build_layout(cp_l, CELL, work / "layout_only.gds")
        out["lvs_layout_only"] = run_lvs(gds_l, CELL, ROOT / "cells" / CELL / f"{CELL}.cdl",
                                         work / "lvs_layout_only")
        cp = copy_repo(work / "both")
        apply_patch(cp, BUGS / f"{name}.schematic.patch")
        apply_patch(cp, BUGS / f"{name}.layout.patch")
    cdl = cp / "cells" / CELL / f"{CELL}.cdl"
    gds = build_layout(cp, CELL, work / "both.gds")
    out["lvs_both"] = run_lvs(gds, CELL, cdl, work / "lvs_both")
    out["structure_schematic"] = structure.run(cdl, YAML, CELL)
    ext = extract_unchecked(gds, CELL, work / "magic")
    out["structure_extracted"] = structure.check(ext, structure.load_spec(YAML))
    return out


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    base = tmp_path_factory.mktemp("bugs")
    names = ["control", *CASES]
    with ThreadPoolExecutor(max_workers=cores()) as ex:  # the cores read at run time, one run folder each
        futs = {n: ex.submit(_run_case, n, base) for n in names}
        return {n: f.result() for n, f in futs.items()}


def test_patches_present_and_marked():
    for name in CASES:
        for half in ("schematic", "layout"):
            p = BUGS / f"{name}.{half}.patch"
            assert p.is_file(), p
            first = p.read_text().splitlines()[0]
            assert first.startswith(BUG_MARK), p
        # the layout half changes the generator only (the cell has no layout source of its own)
        targets = [ln.split()[1] for ln in (BUGS / f"{name}.layout.patch").read_text().splitlines()
                   if ln.startswith("+++ ")]
        assert targets == ["b/pcells/domino.py"], targets


def test_control_copy_passes(results):
    r = results["control"]
    assert r["lvs_both"].ok, r["lvs_both"].reason
    assert r["structure_schematic"].ok, r["structure_schematic"].text()
    assert r["structure_extracted"].ok, r["structure_extracted"].text()


@pytest.mark.parametrize("name", list(CASES))
def test_layout_half_alone_fails_lvs(results, name):
    r = results[name]["lvs_layout_only"]
    assert not r.ok
    assert r.log is not None, r.reason  # LVS ran to its log: a mismatch, not a missing run


@pytest.mark.parametrize("name", list(CASES))
def test_both_halves_fail_structure(results, name):
    want_sch, want_ext, lvs_both = CASES[name]
    r = results[name]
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
    unmarked.write_text((BUGS / "keeper_gate_clk.schematic.patch").read_text()
                        .replace(BUG_MARK, "A change"))
    with pytest.raises(CopyError):
        apply_patch(cp, unmarked)


def test_patching_the_working_tree_is_refused():
    from extract.repo_copy import CopyError
    with pytest.raises(CopyError):
        apply_patch(ROOT, BUGS / "keeper_gate_clk.schematic.patch")

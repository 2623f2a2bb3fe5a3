"""The flop's deliberate bug (tests/bugs/slave_phases_swapped.<cell>.schematic.patch): the slave
latch's clock phases swapped in a copy of the hand-written schematic. It must fail the kit's
LVS of the built layout against it and the comparison of the schematic with the description;
the function check after extraction sees the same fault on a damaged extracted netlist
(tests/test_dff_function.py)."""
from __future__ import annotations

import shutil
import subprocess

import pytest

from cells.describe import SEQ_KINDS, cell_names, load
from signoff.lvs import run_lvs
from tests.conftest import BUILD, ROOT, need
from tests.test_dff_description import schematic_differences

SEQS = cell_names(kinds=SEQ_KINDS)


def _patched(cell, tmp_path):
    patch = ROOT / "tests" / "bugs" / f"slave_phases_swapped.{cell}.schematic.patch"
    assert patch.is_file(), f"{patch} missing: every sequential cell needs its bug patch"
    text = patch.read_text()
    assert text.startswith("DELIBERATE TEST BUG"), "a deliberate bug says so on its first line"
    d = tmp_path / "repo" / "cells" / cell
    d.mkdir(parents=True)
    shutil.copy(ROOT / "cells" / cell / f"{cell}.cdl", d / f"{cell}.cdl")
    subprocess.run(["git", "init", "-q"], cwd=tmp_path / "repo", check=True)
    r = subprocess.run(["git", "apply", str(patch)], cwd=tmp_path / "repo",
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    out = d / f"{cell}.cdl"
    assert out.read_text() != (ROOT / "cells" / cell / f"{cell}.cdl").read_text()
    return out


@pytest.mark.parametrize("cell", SEQS)
def test_slave_phases_swapped_fails_lvs(cell, tmp_path):
    bad = _patched(cell, tmp_path)
    gds = need(BUILD / "gds" / f"{cell}.gds")
    good = run_lvs(gds, cell, ROOT / "cells" / cell / f"{cell}.cdl", tmp_path / "lvs_good")
    assert good.ok, good.reason
    res = run_lvs(gds, cell, bad, tmp_path / "lvs_bad")
    assert not res.ok, "LVS passed the schematic with the slave latch's clock phases swapped"
    assert res.log is not None and "Netlists don't match" in res.log.read_text()


@pytest.mark.parametrize("cell", SEQS)
def test_slave_phases_swapped_differs_from_the_description(cell, tmp_path):
    bad = _patched(cell, tmp_path)
    c = load(cell)
    assert schematic_differences(c, (ROOT / "cells" / cell / f"{cell}.cdl").read_text()) == []
    diffs = schematic_differences(c, bad.read_text())
    assert diffs, "the comparison with the description did not see the swapped phases"

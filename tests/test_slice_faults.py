"""The slice rows' fixed damage list (tests/cases/slice_faults.yaml, slices/faults.py): every
fault on the longest slice row of every row cell; each `expect: fail` must be caught by the
kit's LVS, each `expect: pass` accepted; an error (a fault that cannot run) fails."""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from cells.describe import cell_names
from char.scheduler import cores
from slices import faults as SF
from tests.conftest import BUILD, CELLS, ROOT

LIST = ROOT / "tests" / "cases" / "slice_faults.yaml"
ENTRIES = SF.load_list(LIST)
ENDCAP = cell_names(kinds=("endcap",))[0]


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    faults = SF.expand(ENTRIES, CELLS)
    d = tmp_path_factory.mktemp("slice_faults")
    with ThreadPoolExecutor(max_workers=max(1, cores())) as ex:
        res = list(ex.map(lambda f: SF.run_fault(f, BUILD, ENDCAP, d / f.id), faults))
    return {r.fault.id: r for r in res}


def test_every_fault_runs_on_every_cell(results):
    assert len(results) == len(ENTRIES) * len(CELLS)


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("entry", ENTRIES, ids=[e["id"] for e in ENTRIES])
def test_slice_fault(results, cell, entry):
    r = results[f"{cell}.{entry['id']}"]
    assert r.verdict != "error", r.reason
    if entry.get("expected_miss"):
        pytest.xfail(f"listed miss: {entry['expected_miss']}")
    assert r.verdict == entry["expect"], f"{r.fault.id}: LVS said {r.verdict}: {r.reason}"


def test_a_fault_that_cannot_run_is_an_error(tmp_path):
    f = SF.SliceFault("x.missing", "no_such_cell", {"kind": "none"}, "pass")
    assert SF.run_fault(f, BUILD, ENDCAP, tmp_path / "x").verdict == "error"
    f = SF.SliceFault(f"{CELLS[0]}.bad", CELLS[0], {"kind": "no_such_damage"}, "fail")
    assert SF.run_fault(f, BUILD, ENDCAP, tmp_path / "y").verdict == "error"


def test_the_list_refuses_a_bad_entry(tmp_path):
    p = tmp_path / "l.yaml"
    p.write_text("faults:\n  - {id: a, damage: none, expect: maybe}\n")
    with pytest.raises(SF.FaultError):
        SF.load_list(p)
    p.write_text("faults: []\n")
    with pytest.raises(SF.FaultError):
        SF.load_list(p)

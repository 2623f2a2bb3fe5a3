"""LVS gate (signoff/lvs.py): the build's verdicts, and every way the verdict must say FAIL.

run_lvs.py exits 0 on every mismatch, so the verdict needs exit 0 AND the match line in the
log. Here: the build's cell and array LVS of every cell of cells/list.txt are read back; a log
without the match line fails even with exit code 0; missing and truncated inputs fail (on the
first cell). Two ports swapped in the cell's .SUBCKT line (they pass the cell's own LVS and
fail the array's) are in the fault list (tests/cases/faults.yaml, port_swap_cell_lvs and
port_swap_parent_lvs, run on every cell as <cell>.port_swap_*).
"""
from __future__ import annotations

import shutil
from pathlib import Path

import pytest

from signoff import kit, lvs
from signoff.lvs import judge_lvs, run_lvs
from cells.describe import all_cell_names, load
from tests.conftest import BUILD, CELL, CELLS, ROOT, need

CDL = ROOT / "cells" / CELL / f"{CELL}.cdl"
RUNS = {}  # verdict file -> top cell, for every cell and its array
for _c in CELLS:
    RUNS[BUILD / "signoff" / _c / "lvs.ok"] = _c
    RUNS[BUILD / "signoff" / "array" / f"{_c}.lvs.ok"] = f"{_c}_array"


@pytest.mark.parametrize("vpath", list(RUNS), ids=list(RUNS.values()))
def test_build_lvs_match(vpath):
    v = kit.read_verdict(need(vpath))
    assert v["gate"] == "lvs" and v["target"] == RUNS[vpath]
    assert v["ok"] is True, v["reason"]
    res = judge_lvs(need(Path(v["run_dir"])), v["gds_stem"], v["returncode"])
    assert res.ok, res.reason


@pytest.mark.parametrize("cell", CELLS)
def test_cell_lvs_uses_handwritten_cdl(cell):
    v = kit.read_verdict(need(BUILD / "signoff" / cell / "lvs.ok"))
    assert Path(v["netlist"]).resolve() == load(cell).schematic.resolve()


@pytest.fixture
def clean_lvs(tmp_path):
    v = kit.read_verdict(need(BUILD / "signoff" / CELL / "lvs.ok"))
    dst = tmp_path / "lvs"
    shutil.copytree(need(Path(v["run_dir"])), dst)
    assert judge_lvs(dst, v["gds_stem"], v["returncode"]).ok
    return dst, v["gds_stem"]


def test_log_without_match_line_fails_with_exit_0(clean_lvs):
    d, stem = clean_lvs
    log = d / f"{stem}.log"
    log.write_text("\n".join(ln for ln in log.read_text().splitlines() if lvs.MATCH_LINE not in ln))
    res = judge_lvs(d, stem, 0)
    assert not res.ok and "Congratulations" in res.reason


def test_log_with_mismatch_line_fails(clean_lvs):
    d, stem = clean_lvs
    log = d / f"{stem}.log"
    log.write_text(log.read_text() + "\n2026 : ERROR : Netlists don't match\n")
    assert not judge_lvs(d, stem, 0).ok


def test_missing_log_fails(clean_lvs):
    d, stem = clean_lvs
    (d / f"{stem}.log").unlink()
    assert not judge_lvs(d, stem, 0).ok


@pytest.mark.parametrize("rc", [1, 2, None])
def test_nonzero_exit_fails_with_match_line(clean_lvs, rc):
    d, stem = clean_lvs
    assert not judge_lvs(d, stem, rc).ok


def test_missing_gds_fails_lvs(tmp_path):
    res = run_lvs(tmp_path / "nothing.gds", CELL, CDL, tmp_path / "run")
    assert not res.ok and "GDS missing" in res.reason


def test_missing_netlist_fails_lvs(tmp_path):
    res = run_lvs(need(BUILD / "gds" / f"{CELL}.gds"), CELL, tmp_path / "none.cdl", tmp_path / "run")
    assert not res.ok and "netlist missing" in res.reason


def _options(run_dir: Path) -> list[str]:
    first = need(run_dir / "run_lvs.stdout").read_text().splitlines()[0]
    assert first.startswith("# "), first
    return [a.split("=", 1)[0] for a in first[2:].split()[2:]]


def test_lvs_runs_take_only_the_fixed_options():
    """Every LVS run of the build (cell, array, pin access) was given exactly lvs.OPTIONS, so the
    strict top-port check was on; a command line with one more option fails this check."""
    runs = [Path(kit.read_verdict(need(v))["run_dir"]) for v in
            (*RUNS, *(BUILD / "signoff" / "access" / f"{c}.lvs.ok" for c in CELLS))]
    for r in runs:
        assert _options(r) == list(lvs.OPTIONS), r


def test_extra_option_in_command_line_is_seen(tmp_path):
    run = Path(kit.read_verdict(need(BUILD / "signoff" / CELL / "lvs.ok"))["run_dir"])
    first = need(run / "run_lvs.stdout").read_text().splitlines()[0]
    (tmp_path / "run_lvs.stdout").write_text(first + " --extra_option\n")
    assert _options(tmp_path) != list(lvs.OPTIONS)


def test_truncated_netlist_fails_lvs(tmp_path):
    text = CDL.read_text()
    cut = tmp_path / f"{CELL}.cdl"
    lines = text.splitlines()
    # keep the .SUBCKT line and the first half of the devices, drop the rest and .ENDS
    cut.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    res = run_lvs(need(BUILD / "gds" / f"{CELL}.gds"), CELL, cut, tmp_path / "run")
    assert not res.ok, res.reason


def test_unreadable_gds_fails_lvs(tmp_path):
    bad = tmp_path / f"{CELL}.gds"
    bad.write_bytes(b"\x00\x06\x00\x02garbage" * 10)
    res = run_lvs(bad, CELL, CDL, tmp_path / "run")
    assert not res.ok, res.reason


def test_committed_library_cdl_matches_rebuilt():
    """views/idom.cdl is the library CDL: equal to build/cdl/idom.cdl, and each of its
    subcircuits is the cell's hand-written schematic, the one LVS checked."""
    view = ROOT / "views" / "idom.cdl"
    assert view.is_file(), "committed view missing: views/idom.cdl"
    text = view.read_text()
    assert text == need(BUILD / "cdl" / "idom.cdl").read_text(), \
        "views/idom.cdl differs from the rebuilt build/cdl/idom.cdl"
    every = all_cell_names()          # the row cells and the end-caps
    for c in every:
        assert load(c).schematic.read_text() in text, c
    assert text.count(".SUBCKT ") == len(list((ROOT / "cells").glob("*/*.cdl"))) == len(every)
    assert set(CELLS) < set(every)

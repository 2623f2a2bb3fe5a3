"""Abutment array (signoff/array.py): our cell in rows with kit cells, DRC and LVS clean.

Read back: the build's abutment, DRC and LVS verdicts of the array, and the array's make-up
(our cell in N, FN and FS, a kit cell on each side, rows sharing VDD and VSS). Planted: one
mirrored row moved by 5 nm up or down fails the abutment check and the kit's DRC.
"""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import pytest

from signoff import kit
from signoff.array import KIT_LEFT, KIT_RIGHT, ROW_H, check_abutment, read_port_order
from signoff.drc import run_drc
from tests.conftest import BUILD, CELL, ROOT, need

ARRAY = BUILD / "signoff" / "array"
TOP = f"{CELL}_array"
CDL = ROOT / "cells" / CELL / f"{CELL}.cdl"


@pytest.mark.parametrize("gate", ["abut", "drc", "lvs"])
def test_build_array_verdicts(gate):
    v = kit.read_verdict(need(ARRAY / f"{CELL}.{gate}.ok"))
    assert v["target"] == TOP
    assert v["ok"] is True, v["reason"]


def test_array_abutment_recheck():
    res = check_abutment(need(ARRAY / f"{TOP}.gds"), TOP)
    assert res.ok, res.reason
    assert res.instances == 11


def test_array_makeup():
    ly = db.Layout()
    ly.read(str(need(ARRAY / f"{TOP}.gds")))
    top = ly.cell(TOP)
    placed = []
    for inst in top.each_inst():
        name = ly.cell(inst.cell_index).name
        t = inst.trans
        flip_y = (t * db.Vector(0, 1000)).y < 0
        flip_x = (t * db.Vector(1000, 0)).x < 0
        placed.append((name, flip_x, flip_y, t.disp))
    ours = [p for p in placed if p[0] == CELL]
    assert {(fx, fy) for _, fx, fy, _ in ours} >= {(False, False), (True, False), (False, True)}
    names = {p[0] for p in placed}
    assert {CELL, KIT_LEFT, KIT_RIGHT} <= names
    # the kit cells are read from the kit at build time: the array holds no cell of ours but one
    assert not any(n.startswith("idom_") and n not in (CELL, TOP) for n in (c.name for c in ly.each_cell()))
    # rows share VSS (y=0) and VDD (y=3.78): rows at y=-3.78 (mirrored), 0 and 3.78 (mirrored)
    assert any(p[3].y == 0 and not p[2] for p in placed)          # row 0, N
    assert any(p[3].y == 2 * ROW_H and p[2] for p in placed)      # row 1, FS about y=3.78
    assert any(p[3].y == 0 and p[2] for p in placed)              # row -1, FS about y=0


def test_array_cdl_instantiates_by_position():
    text = need(ARRAY / f"{TOP}.cdl").read_text()
    order = read_port_order(CELL)
    lines = [ln.split() for ln in text.splitlines() if ln.startswith("X") and ln.split()[-1] == CELL]
    assert lines
    for toks in lines:
        inst = toks[0][1:]
        nets = toks[1:-1]
        want = [("VDD_M1" if inst.startswith("RM1_") else "VDD") if p == "VDD" else
                "VSS" if p == "VSS" else f"{inst}_{p}" for p in order]
        assert nets == want
    assert ".INCLUDE" in text and "sg13g2_stdcell.cdl" in text


def shifted_array(tmp_path, shift: int) -> Path:
    """A copy of the build's array with the mirrored row 1 (placed at y = 2 ROW_H) moved by
    `shift` nm (a damage applied to the copy)."""
    ly = db.Layout()
    ly.read(str(need(ARRAY / f"{TOP}.gds")))
    top = ly.cell(TOP)
    moved = 0
    for inst in list(top.each_inst()):
        if inst.trans.disp.y == 2 * ROW_H:
            inst.transform(db.Trans(0, shift))
            moved += 1
    assert moved == 4, moved
    out = tmp_path / f"s{shift}" / f"{TOP}.gds"
    out.parent.mkdir(parents=True)
    ly.write(str(out))
    return out


@pytest.mark.parametrize("shift", [0, 5, -5])
def test_row_shift_abutment(tmp_path, shift):
    res = check_abutment(shifted_array(tmp_path, shift), TOP)
    assert res.ok == (shift == 0), res.reason


def test_row_shift_fails_drc(tmp_path):
    """The kit's DRC of the array with the mirrored row 1 moved 5 nm up, and 5 nm down, fails."""
    gds = {s: shifted_array(tmp_path, s) for s in (5, -5)}
    with ThreadPoolExecutor(max_workers=2) as ex:
        futs = {s: ex.submit(run_drc, g, TOP, Path(g).parent / "drc") for s, g in gds.items()}
        res = {s: f.result() for s, f in futs.items()}
    for s, r in res.items():
        assert not r.ok and r.items, f"shift {s}: {r.reason}"


def test_abutment_check_cannot_run_fails(tmp_path):
    assert not check_abutment(tmp_path / "none.gds", TOP).ok
    ly = db.Layout()
    ly.create_cell(TOP)
    ly.write(str(tmp_path / "empty.gds"))
    res = check_abutment(tmp_path / "empty.gds", TOP)
    assert not res.ok

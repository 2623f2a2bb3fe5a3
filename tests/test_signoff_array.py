"""Abutment array (signoff/array.py): our cell in rows with kit cells, DRC and LVS clean.

Read back, for every cell of cells/list.txt: the build's abutment, DRC and LVS verdicts of its
array, and the array's make-up (our cell in N, FN and FS, a kit cell on each side, rows sharing
the power and ground rails, the parent schematic by the description's port order). Planted, on
the first cell's array: one mirrored row moved by 5 nm up or down fails the abutment check and
the kit's DRC.
"""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import pytest

from cells.describe import load
from pdk.template import GROUND, POWER
from signoff import kit
from signoff.array import KIT_LEFT, KIT_RIGHT, POWER_LOW, ROW_H, check_abutment, read_port_order
from signoff.drc import run_drc
from tests.conftest import BUILD, CELL, CELLS, ROOT, need
from char.scheduler import cores

ARRAY = BUILD / "signoff" / "array"
TOP = f"{CELL}_array"
CDL = ROOT / "cells" / CELL / f"{CELL}.cdl"


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("gate", ["abut", "drc", "lvs"])
def test_build_array_verdicts(cell, gate):
    v = kit.read_verdict(need(ARRAY / f"{cell}.{gate}.ok"))
    assert v["target"] == f"{cell}_array"
    assert v["ok"] is True, v["reason"]


@pytest.mark.parametrize("cell", CELLS)
def test_array_abutment_recheck(cell):
    res = check_abutment(need(ARRAY / f"{cell}_array.gds"), f"{cell}_array")
    assert res.ok, res.reason
    assert res.instances == 11


def test_read_port_order_is_the_description():
    for cell in CELLS:
        assert read_port_order(cell) == load(cell).port_order


@pytest.mark.parametrize("cell", CELLS)
def test_array_makeup(cell):
    top_name = f"{cell}_array"
    ly = db.Layout()
    ly.read(str(need(ARRAY / f"{top_name}.gds")))
    top = ly.cell(top_name)
    placed = []
    for inst in top.each_inst():
        name = ly.cell(inst.cell_index).name
        t = inst.trans
        flip_y = (t * db.Vector(0, 1000)).y < 0
        flip_x = (t * db.Vector(1000, 0)).x < 0
        placed.append((name, flip_x, flip_y, t.disp))
    ours = [p for p in placed if p[0] == cell]
    assert {(fx, fy) for _, fx, fy, _ in ours} >= {(False, False), (True, False), (False, True)}
    names = {p[0] for p in placed}
    assert {cell, KIT_LEFT, KIT_RIGHT} <= names
    # the kit cells are read from the kit at build time: the array holds no cell of ours but one
    others = set(CELLS) - {cell}
    assert not any((n.startswith("idom_") or n in others) and n not in (cell, top_name)
                   for n in (c.name for c in ly.each_cell()))
    # rows share VSS (y=0) and VDD (y=3.78): rows at y=-3.78 (mirrored), 0 and 3.78 (mirrored)
    assert any(p[3].y == 0 and not p[2] for p in placed)          # row 0, N
    assert any(p[3].y == 2 * ROW_H and p[2] for p in placed)      # row 1, FS about y=3.78
    assert any(p[3].y == 0 and p[2] for p in placed)              # row -1, FS about y=0


@pytest.mark.parametrize("cell", CELLS)
def test_array_cdl_instantiates_by_position(cell):
    text = need(ARRAY / f"{cell}_array.cdl").read_text()
    d = load(cell)
    order = d.port_order
    lines = [ln.split() for ln in text.splitlines() if ln.startswith("X") and ln.split()[-1] == cell]
    assert len(lines) == 5
    for toks in lines:
        inst = toks[0][1:]
        nets = toks[1:-1]
        want = [(POWER_LOW if inst.startswith("RM1_") else POWER) if p == d.power else
                GROUND if p == d.ground else f"{inst}_{p}" for p in order]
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
    with ThreadPoolExecutor(max_workers=cores()) as ex:  # the cores read at run time, one run folder each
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

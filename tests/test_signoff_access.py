"""Pin access (signoff/access.py): Metal2 lines on the data pins and the output, a Metal3 spine
on the clock, each through a Via1 on the pin; the kit's DRC and LVS on that copy.

Read back, for every cell of cells/list.txt: the build's three verdicts (landings, DRC, LVS)
and the copy's make-up (pins from the cell's description). Planted, on the first cell's
layout (pins from its description): the Via1 landing check at its limits on both sides (V1.c
across, V1.c1 endcaps); the output column cut 5 nm narrower (only the output fails); the first
input's via moved along its line to exactly V1.c (DRC passes) and 5 nm past it (DRC fails
V1.c); that via removed, and the labels of the description's label_swap pair swapped on Metal2
(LVS fails); a missing layout or schematic.
"""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor

import klayout.db as db
import pytest

from cells.describe import load
from pdk.rules import default_rules
from signoff import kit
from signoff.access import AccessError, build_access, landing_problem
from signoff.drc import run_drc
from signoff.lvs import run_lvs
from tests.conftest import BUILD, CELL, CELLS, ROOT, need
from char.scheduler import cores

ACC = BUILD / "signoff" / "access"
TOP = f"{CELL}_access"
CDL = ROOT / "cells" / CELL / f"{CELL}.cdl"
DESC = load(CELL)
PIN_A = DESC.inputs[0]                      # the pin whose via the planted cases move
SWAP = tuple(DESC.faults.get("label_swap") or (DESC.inputs[0], DESC.inputs[-1]))
R = default_rules()
VIA1, M2, M2TXT, M3TXT = (R.kit_layer("Via1"), R.kit_layer("Metal2"), R.kit_layer("Metal2", "text"),
                         R.kit_layer("Metal3", "text"))


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("gate", ["ok", "drc.ok", "lvs.ok"])
def test_build_access_verdicts(cell, gate):
    v = kit.read_verdict(need(ACC / f"{cell}.{gate}"))
    assert v["target"] == f"{cell}_access"
    assert v["ok"] is True, v["reason"]


@pytest.mark.parametrize("cell", CELLS)
def test_access_makeup(cell):
    """One Via1 per signal pin, the clock's label on Metal3 only, the data inputs' and the
    output's on Metal2 only, no signal label left on Metal1 (pins from the description)."""
    d = load(cell)
    top_name = f"{cell}_access"
    ly = db.Layout()
    ly.read(str(need(ACC / f"{top_name}.gds")))
    top = ly.cell(top_name)

    def texts(ld):
        li = ly.find_layer(*ld)
        return sorted(s.text.string for s in top.shapes(li).each() if s.is_text()) if li is not None else []
    assert texts(M3TXT) == [d.clock]
    assert texts(M2TXT) == sorted(d.inputs + d.outputs)
    assert texts((8, 25)) == sorted([d.power, d.ground])
    assert db.Region(top.shapes(ly.find_layer(*VIA1))).count() == len(d.signals)


# ------------------------------------------------------------------ landing check, both sides
def _box(w, h):
    return db.Region(db.Box(-w // 2, -h // 2, w - w // 2, h - h // 2))


def test_landing_limits_each_side():
    a, c, c1 = R.dbu("V1_a"), R.dbu("V1_c"), R.dbu("V1_c1")
    across, cap = a + 2 * c, a + 2 * c1
    # a column: V1.c across, long along
    assert landing_problem(_box(across, 2000), 0, 0, R) is None
    assert "V1.c " in landing_problem(_box(across - 10, 2000), 0, 0, R)
    # the via 5 nm off centre in the column: one side below V1.c, left and right
    for dx in (5, -5):
        assert "V1.c " in landing_problem(_box(across, 2000), dx, 0, R)
    # a square pad: the endcap V1.c1 on two opposite sides
    assert landing_problem(_box(cap, cap), 0, 0, R) is None
    assert "V1.c1" in landing_problem(_box(cap - 10, cap - 10), 0, 0, R)
    # endcaps along x only, and along y only
    assert landing_problem(_box(cap, across), 0, 0, R) is None
    assert landing_problem(_box(across, cap), 0, 0, R) is None
    assert "V1.c1" in landing_problem(_box(cap - 10, across), 0, 0, R)
    assert "V1.c1" in landing_problem(_box(across, cap - 10), 0, 0, R)


def _cut_output_column(tmp_path, nm):
    """A copy of the cell whose output column (Metal1 and its pin shape) is `nm` narrower on the
    right."""
    ly = db.Layout()
    ly.read(str(need(BUILD / "gds" / f"{CELL}.gds")))
    c = ly.cell(CELL)
    c.flatten(True)
    pin = db.Region(c.shapes(ly.find_layer(8, 2)))
    ypin = [p for p in pin.each() if any(
        s.is_text() and s.text.string == DESC.output and p.inside(s.text.position())
        for s in c.shapes(ly.find_layer(8, 25)).each())][0].bbox()
    cut = db.Region(db.Box(ypin.right - nm, ypin.bottom, ypin.right, ypin.top))
    for ld in ((8, 0), (8, 2)):
        li = ly.find_layer(*ld)
        r = db.Region(c.shapes(li)) - cut
        c.shapes(li).clear()
        c.shapes(li).insert(r)
    out = tmp_path / f"{CELL}.gds"
    ly.write(str(out))
    return out


def test_output_column_5nm_narrower_fails_alone(tmp_path):
    gds = _cut_output_column(tmp_path, 5)
    with pytest.raises(AccessError) as e:
        build_access(gds, CELL, CDL, tmp_path / "out")
    msg = str(e.value)
    others = [p for p in DESC.signals if p != DESC.output]
    assert f"on {DESC.output}:" in msg and not any(f"{p}:" in msg for p in others), msg
    assert not (tmp_path / "out" / f"{TOP}.gds").exists()


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(AccessError, match="layout missing"):
        build_access(tmp_path / "none.gds", CELL, CDL, tmp_path / "o")
    with pytest.raises(AccessError, match="schematic missing"):
        build_access(need(BUILD / "gds" / f"{CELL}.gds"), CELL, tmp_path / "none.cdl", tmp_path / "o")


def test_description_of_another_cell_refused(tmp_path):
    """The pins come from the cell's own description: one of another name is refused."""
    other = load(CELL)
    other.name = "nokit_other"
    with pytest.raises(AccessError, match="description of nokit_other"):
        build_access(need(BUILD / "gds" / f"{CELL}.gds"), CELL, CDL, tmp_path / "o", other)


# ------------------------------------------------------------------ DRC and LVS on damaged copies
def _damaged(tmp_path, tag, edit):
    ly = db.Layout()
    ly.read(str(need(ACC / f"{TOP}.gds")))
    top = ly.cell(TOP)
    edit(ly, top)
    d = tmp_path / tag
    d.mkdir()
    out = d / f"{TOP}.gds"
    ly.write(str(out))
    return out


def _label_pos(ly, top, ld, name):
    return next(s.text.position() for s in top.shapes(ly.find_layer(*ld)).each()
                if s.is_text() and s.text.string == name)


def _via_at(ly, top, pt):
    li = ly.find_layer(*VIA1)
    return next(s for s in top.shapes(li).each() if s.bbox().contains(pt))


def move_via(dy):
    def e(ly, top):
        s = _via_at(ly, top, _label_pos(ly, top, M2TXT, PIN_A))
        top.shapes(ly.find_layer(*VIA1)).replace(s, s.bbox().moved(db.Vector(0, dy)))
    return e


def remove_via(ly, top):
    top.shapes(ly.find_layer(*VIA1)).erase(_via_at(ly, top, _label_pos(ly, top, M2TXT, PIN_A)))


def swap_labels(ly, top):
    a, b = SWAP
    li = ly.find_layer(*M2TXT)
    for s in list(top.shapes(li).each()):
        if s.is_text() and s.text.string in (a, b):
            t = s.text
            t.string = b if t.string == a else a
            top.shapes(li).replace(s, t)


def test_access_damage_caught_by_drc_and_lvs(tmp_path):
    """Pad enclosure of the first input's via along its line: (pad - V1.a)/2 now; moved so that
    it is exactly V1.c (DRC passes) and 5 nm less (DRC fails V1.c). The other pins are
    untouched."""
    ly = db.Layout()
    ly.read(str(need(ACC / f"{TOP}.gds")))
    top = ly.cell(TOP)
    pt = _label_pos(ly, top, M2TXT, PIN_A)
    via = _via_at(ly, top, pt).bbox()
    pad = [p for p in db.Region(top.shapes(ly.find_layer(8, 0))).merged().each()
           if p.inside(pt)][0].bbox()
    room = pad.top - via.top - R.dbu("V1_c")     # moving up by `room` leaves exactly V1.c
    assert room > 0
    cases = {
        "via_at_rule": (_damaged(tmp_path, "at", move_via(room)), "drc", True),
        "via_5nm_past": (_damaged(tmp_path, "past", move_via(room + 5)), "drc", False),
        "via_removed": (_damaged(tmp_path, "novia", remove_via), "lvs", False),
        "labels_swapped": (_damaged(tmp_path, "swap", swap_labels), "lvs", False),
    }
    cdl = need(ACC / f"{TOP}.cdl")

    def run(item):
        gds, gate, _ = item
        if gate == "drc":
            return run_drc(gds, TOP, gds.parent / "drc")
        return run_lvs(gds, TOP, cdl, gds.parent / "lvs")
    with ThreadPoolExecutor(max_workers=cores()) as ex:  # the cores read at run time, one run folder each
        res = dict(zip(cases, ex.map(run, cases.values())))
    for k, (gds, gate, ok) in cases.items():
        assert res[k].ok == ok, f"{k}: {gate} gave {res[k].reason}"
    # the via rules and nothing else (the deck also reports its endcap rule V1.c1 here)
    items = res["via_5nm_past"].items
    assert "V1.c" in items and set(items) <= {"V1.c", "V1.c1"}, items

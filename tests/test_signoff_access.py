"""Pin access (signoff/access.py): Metal2 lines on the data pins and the output, a Metal3 spine
on the clock, each through a Via1 on the pin; the kit's DRC and LVS on that copy.

Read back: the build's three verdicts (landings, DRC, LVS). Planted: the Via1 landing check at
its limits on both sides (V1.c across, V1.c1 endcaps); the Y column cut 5 nm narrower (only Y
fails); the A1 via moved along its line to exactly V1.c (DRC passes) and 5 nm past it (DRC
fails V1.c); the A1 via removed, and the A1 / B1 labels swapped on Metal2 (LVS fails); a
missing layout or schematic.
"""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor

import klayout.db as db
import pytest

from pdk.rules import default_rules
from signoff import kit
from signoff.access import AccessError, build_access, landing_problem
from signoff.array import read_port_order
from signoff.drc import run_drc
from signoff.lvs import run_lvs
from tests.conftest import BUILD, CELL, ROOT, need

ACC = BUILD / "signoff" / "access"
TOP = f"{CELL}_access"
CDL = ROOT / "cells" / CELL / f"{CELL}.cdl"
R = default_rules()
VIA1, M2, M2TXT, M3TXT = (R.kit_layer("Via1"), R.kit_layer("Metal2"), R.kit_layer("Metal2", "text"),
                         R.kit_layer("Metal3", "text"))


@pytest.mark.parametrize("gate", ["ok", "drc.ok", "lvs.ok"])
def test_build_access_verdicts(gate):
    v = kit.read_verdict(need(ACC / f"{CELL}.{gate}"))
    assert v["target"] == TOP
    assert v["ok"] is True, v["reason"]


def test_access_makeup():
    """One Via1 per signal pin, the clock's label on Metal3 only, the others on Metal2 only,
    no signal label left on Metal1."""
    ly = db.Layout()
    ly.read(str(need(ACC / f"{TOP}.gds")))
    top = ly.cell(TOP)

    def texts(ld):
        li = ly.find_layer(*ld)
        return sorted(s.text.string for s in top.shapes(li).each() if s.is_text()) if li is not None else []
    assert texts(M3TXT) == ["CLK"]
    assert texts(M2TXT) == ["A1", "A2", "A3", "B1", "B2", "Y"]
    assert texts((8, 25)) == ["VDD", "VSS"]
    assert db.Region(top.shapes(ly.find_layer(*VIA1))).count() == 7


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


def _cut_y_column(tmp_path, nm):
    """A copy of the cell whose Y column (Metal1 and its pin shape) is `nm` narrower on the right."""
    ly = db.Layout()
    ly.read(str(need(BUILD / "gds" / f"{CELL}.gds")))
    c = ly.cell(CELL)
    c.flatten(True)
    pin = db.Region(c.shapes(ly.find_layer(8, 2)))
    ypin = [p for p in pin.each() if any(
        s.is_text() and s.text.string == "Y" and p.inside(s.text.position())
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


def test_y_column_5nm_narrower_fails_alone(tmp_path):
    gds = _cut_y_column(tmp_path, 5)
    with pytest.raises(AccessError) as e:
        build_access(gds, CELL, read_port_order(CELL), CDL, tmp_path / "out")
    msg = str(e.value)
    assert "on Y:" in msg and not any(f"{p}:" in msg for p in ("A1", "A2", "A3", "B1", "B2", "CLK"))
    assert not (tmp_path / "out" / f"{TOP}.gds").exists()


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(AccessError, match="layout missing"):
        build_access(tmp_path / "none.gds", CELL, read_port_order(CELL), CDL, tmp_path / "o")
    with pytest.raises(AccessError, match="schematic missing"):
        build_access(need(BUILD / "gds" / f"{CELL}.gds"), CELL, read_port_order(CELL),
                     tmp_path / "none.cdl", tmp_path / "o")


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


def move_a1_via(dy):
    def e(ly, top):
        s = _via_at(ly, top, _label_pos(ly, top, M2TXT, "A1"))
        top.shapes(ly.find_layer(*VIA1)).replace(s, s.bbox().moved(db.Vector(0, dy)))
    return e


def remove_a1_via(ly, top):
    top.shapes(ly.find_layer(*VIA1)).erase(_via_at(ly, top, _label_pos(ly, top, M2TXT, "A1")))


def swap_a1_b1(ly, top):
    li = ly.find_layer(*M2TXT)
    for s in list(top.shapes(li).each()):
        if s.is_text() and s.text.string in ("A1", "B1"):
            t = s.text
            t.string = "B1" if t.string == "A1" else "A1"
            top.shapes(li).replace(s, t)


def test_access_damage_caught_by_drc_and_lvs(tmp_path):
    """Pad enclosure of the A1 via along its line: (pad - V1.a)/2 now; moved so that it is
    exactly V1.c (DRC passes) and 5 nm less (DRC fails V1.c). The other five pins are untouched."""
    ly = db.Layout()
    ly.read(str(need(ACC / f"{TOP}.gds")))
    top = ly.cell(TOP)
    pt = _label_pos(ly, top, M2TXT, "A1")
    via = _via_at(ly, top, pt).bbox()
    pad = [p for p in db.Region(top.shapes(ly.find_layer(8, 0))).merged().each()
           if p.inside(pt)][0].bbox()
    room = pad.top - via.top - R.dbu("V1_c")     # moving up by `room` leaves exactly V1.c
    assert room > 0
    cases = {
        "via_at_rule": (_damaged(tmp_path, "at", move_a1_via(room)), "drc", True),
        "via_5nm_past": (_damaged(tmp_path, "past", move_a1_via(room + 5)), "drc", False),
        "via_removed": (_damaged(tmp_path, "novia", remove_a1_via), "lvs", False),
        "labels_swapped": (_damaged(tmp_path, "swap", swap_a1_b1), "lvs", False),
    }
    cdl = need(ACC / f"{TOP}.cdl")

    def run(item):
        gds, gate, _ = item
        if gate == "drc":
            return run_drc(gds, TOP, gds.parent / "drc")
        return run_lvs(gds, TOP, cdl, gds.parent / "lvs")
    with ThreadPoolExecutor(max_workers=3) as ex:
        res = dict(zip(cases, ex.map(run, cases.values())))
    for k, (gds, gate, ok) in cases.items():
        assert res[k].ok == ok, f"{k}: {gate} gave {res[k].reason}"
    # the via rules and nothing else (the deck also reports its endcap rule V1.c1 here)
    items = res["via_5nm_past"].items
    assert "V1.c" in items and set(items) <= {"V1.c", "V1.c1"}, items

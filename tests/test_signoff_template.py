"""Template check (signoff/template_check.py) against pdk/template.py.

Every cell of cells/list.txt passes; kit cells pass the kit-shared checks (so the template's
numbers are the kit's); planted deviations of 5 nm on each side of a limit, on the first cell's
layout, fail exactly the check they break.
"""
from __future__ import annotations

import re

import klayout.db as db
import pytest

from cells.describe import load
from pdk.template import GROUND, POWER
from signoff import kit
from signoff.template_check import check_cell, load_template
from tests.conftest import BUILD, CELL, CELLS, need

D = load(CELL)
PORTS = D.port_order


@pytest.mark.parametrize("cell", CELLS)
def test_build_template_verdict(cell):
    v = kit.read_verdict(need(BUILD / "signoff" / cell / "template.ok"))
    assert v["ok"] is True, v["reason"]
    text = need(BUILD / "signoff" / cell / "template.txt").read_text()
    for name in ("boundary", "rails", "nwell", "psd", "taps", "pins", "layers", "bands", "margins"):
        assert f"{name}: PASS" in text, name


@pytest.mark.parametrize("cell", CELLS)
def test_template_recheck(cell):
    res = check_cell(need(BUILD / "gds" / f"{cell}.gds"), cell, load(cell).port_order)
    assert res.ok, res.reason


def test_template_numbers():
    t = load_template()
    assert (t.height, t.site, t.rail_w) == (3780, 480, 440)
    assert t.nwell_y == (1750, 4170) and t.nwell_x_ext == 240
    assert t.ptap_psd == (-180, 180) and t.pmos_psd_y == (1760, 3600) and t.psd_x_ext == 70


KIT_CELLS = ["sg13g2_inv_1", "sg13g2_a221oi_1", "sg13g2_nand2_1", "sg13g2_nor2_1", "sg13g2_fill_2",
             "sg13g2_xor2_1"]


@pytest.fixture(scope="module")
def kit_layout():
    ly = db.Layout()
    ly.read(str(kit.stdcell_gds()))
    return ly


@pytest.mark.parametrize("name", KIT_CELLS)
def test_kit_cells_pass_shared_checks(tmp_path, kit_layout, name):
    ly = db.Layout()
    ly.dbu = kit_layout.dbu
    ly.create_cell(name).copy_tree(kit_layout.cell(name))
    gds = tmp_path / f"{name}.gds"
    ly.write(str(gds))
    cdl = kit.stdcell_cdl().read_text()
    ports = re.search(rf"^\.SUBCKT {name} (.*)$", cdl, re.M).group(1).split()
    res = check_cell(gds, name, ports, project=False)
    assert res.ok, res.reason


# ---------------------------------------------------------------- planted deviations
def _copy(tmp_path, edit, tag):
    ly = db.Layout()
    ly.read(str(need(BUILD / "gds" / f"{CELL}.gds")))
    c = ly.cell(CELL)
    c.flatten(True)
    bnd = db.Region(c.shapes(ly.layer(189, 4))).bbox()
    edit(ly, c, bnd)
    out = tmp_path / f"{tag}.gds"
    ly.write(str(out))
    return out


def _replace(ly, c, ld, region):
    li = ly.layer(*ld)
    c.shapes(li).clear()
    c.shapes(li).insert(region)


def _region(ly, c, ld):
    return db.Region(c.shapes(ly.layer(*ld)))


def nwell_bottom(dy):
    def e(ly, c, b):
        nw = _region(ly, c, (31, 0)).bbox()
        _replace(ly, c, (31, 0), db.Region(db.Box(nw.left, nw.bottom + dy, nw.right, nw.top)))
    return e


def nwell_top(dy):
    def e(ly, c, b):
        nw = _region(ly, c, (31, 0)).bbox()
        _replace(ly, c, (31, 0), db.Region(db.Box(nw.left, nw.bottom, nw.right, nw.top + dy)))
    return e


def nwell_right(dx):
    def e(ly, c, b):
        nw = _region(ly, c, (31, 0)).bbox()
        _replace(ly, c, (31, 0), db.Region(db.Box(nw.left, nw.bottom, nw.right + dx, nw.top)))
    return e


def pmos_psd_bottom(dy):
    def e(ly, c, b):
        psd = _region(ly, c, (14, 0))
        keep = psd & db.Region(db.Box(-10**6, -10**6, 10**6, 1000))
        up = (psd - keep).bbox()
        _replace(ly, c, (14, 0), keep + db.Region(db.Box(up.left, up.bottom + dy, up.right, up.top)))
    return e


def tap_psd_top(dy):
    def e(ly, c, b):
        psd = _region(ly, c, (14, 0))
        low = psd & db.Region(db.Box(-10**6, -10**6, 10**6, 1000))
        lb = low.bbox()
        _replace(ly, c, (14, 0), (psd - low) + db.Region(db.Box(lb.left, lb.bottom, lb.right, lb.top + dy)))
    return e


def m1_past_rail(dy):
    def e(ly, c, b):
        mid = b.width() // 2
        c.shapes(ly.layer(8, 0)).insert(db.Box(mid - 200, 4000, mid + 200, 4000 + dy))
    return e


def drop_tap_contact(which):
    def e(ly, c, b):
        li = ly.layer(6, 0)
        y = 0 if which == GROUND else 3780
        for s in list(c.shapes(li).each()):
            bb = s.bbox()
            if bb.bottom < y < bb.top and bb.left < 480:
                c.shapes(li).erase(s)
                return
        raise AssertionError("no tap contact found in site 0")
    return e


def drop_label(name):
    def e(ly, c, b):
        li = ly.layer(8, 25)
        for s in list(c.shapes(li).each()):
            if s.is_text() and s.text.string == name:
                c.shapes(li).erase(s)
                return
        raise AssertionError(f"no label {name}")
    return e


def extra_label(ly, c, b):
    c.shapes(ly.layer(8, 25)).insert(db.Text("FOO", db.Trans(db.Point(b.width() // 2, 0))))


def m1_near_edge(dist, side="left"):
    """A 0.20 x 0.50 um Metal1 box dist nm from the left or right cell edge."""
    def e(ly, c, b):
        x = dist if side == "left" else b.width() - dist - 200
        c.shapes(ly.layer(8, 0)).insert(db.Box(x, 1600, x + 200, 2100))
    return e


def boundary_height(dy):
    def e(ly, c, b):
        _replace(ly, c, (189, 4), db.Region(db.Box(0, 0, b.width(), b.height() + dy)))
    return e


def shape_on(layer, datatype):
    def e(ly, c, b):
        c.shapes(ly.layer(layer, datatype)).insert(db.Box(1000, 1600, 1200, 1800))
    return e


PLANTS = {
    "m1_datatype_1": (shape_on(8, 1), "layers"),
    "thickgateox": (shape_on(44, 0), "layers"),
    "nwell_low_5": (nwell_bottom(-5), "nwell"),
    "nwell_high_5": (nwell_bottom(5), "nwell"),
    "nwell_top_up_5": (nwell_top(5), "nwell"),
    "nwell_top_down_5": (nwell_top(-5), "nwell"),
    "nwell_right_out_5": (nwell_right(5), "nwell"),
    "nwell_right_in_5": (nwell_right(-5), "nwell"),
    "pmos_psd_low_5": (pmos_psd_bottom(-5), "psd"),
    "pmos_psd_high_5": (pmos_psd_bottom(5), "psd"),
    "tap_psd_up_5": (tap_psd_top(5), "psd"),
    "tap_psd_down_5": (tap_psd_top(-5), "psd"),
    "m1_past_vdd_rail_5": (m1_past_rail(5), "rails"),
    "vss_tap_contact_gone": (drop_tap_contact(GROUND), "taps"),
    "vdd_tap_contact_gone": (drop_tap_contact(POWER), "taps"),
    "label_second_input_gone": (drop_label(D.inputs[1]), "pins"),
    "label_extra": (extra_label, "pins"),
    "m1_margin_left_85": (m1_near_edge(85, "left"), "margins"),
    "m1_margin_right_85": (m1_near_edge(85, "right"), "margins"),
}


@pytest.mark.parametrize("tag", list(PLANTS))
def test_planted_deviation_fails_one_check(tmp_path, tag):
    edit, check = PLANTS[tag]
    res = check_cell(_copy(tmp_path, edit, tag), CELL, PORTS)
    failed = {k for k, v in res.checks.items() if v}
    assert not res.ok and failed == {check}, (tag, res.reason)


@pytest.mark.parametrize("side", ["left", "right"])
def test_margin_exactly_at_limit_passes(tmp_path, side):
    t = load_template()
    assert t.edge_margin["Metal1"] == 90
    res = check_cell(_copy(tmp_path, m1_near_edge(90, side), f"m1_{side}"), CELL, PORTS)
    assert res.ok, res.reason


def test_boundary_height_off_fails(tmp_path):
    res = check_cell(_copy(tmp_path, boundary_height(5), "h5"), CELL, PORTS)
    assert not res.ok and res.checks.get("boundary"), res.reason


def test_template_check_cannot_run_fails(tmp_path):
    assert not check_cell(tmp_path / "none.gds", CELL, PORTS).ok
    ly = db.Layout()
    ly.create_cell(CELL)
    ly.write(str(tmp_path / "empty.gds"))
    assert not check_cell(tmp_path / "empty.gds", CELL, PORTS).ok

"""The flip-flop generator (pcells/dff.py, kind static_dff) on the library's flip-flop: it draws
the row and the slice form, the slice form is the row form less its two tap strips, every one of
the description's devices is drawn once with its own width and length, the width is a multiple
of the site, the pins hold the Via1 landings of the access gate, and it refuses (ParamError
naming the rule or the field) what it cannot draw. Kit DRC and LVS of the drawn cell need the
build and are run by the signoff gates, not here."""
from __future__ import annotations

import copy
import dataclasses
import io
import re
import subprocess
import sys
import tokenize
from collections import Counter

import klayout.db as db
import pytest

from cells.describe import load
from pcells import dff
from pcells.domino import cell_shapes
from pcells.geometry import (ACTIV, CONT, M1, M1_PIN, M1_TXT, PSD, ParamError, tap_strip,
                             without_taps)
from pcells.writer import to_layout
from pdk.rules import default_rules
from pdk.template import GROUND, POWER, template
from signoff.access import landing_problem
from signoff.kit import stdcell_gds
from tests.conftest import ROOT

CELL = "idom_dff_1"


@pytest.fixture(scope="module")
def cell():
    return load(CELL)


@pytest.fixture(scope="module")
def row(cell):
    return cell_shapes(cell)


def _copy(c, sizes=None, devices=None, **fields):
    """A copy of the description, changed in memory (the loader's own checks are not run, so
    the generator's are seen)."""
    d = copy.deepcopy(c)
    if sizes:
        d.sizes = {**d.sizes, **sizes}
    if devices:
        d.devices = [devices.get(v.name, v) for v in d.devices]
    for k, v in fields.items():
        setattr(d, k, v)
    return d


# -- it draws --------------------------------------------------------------------------------
def test_row_form_draws_on_the_site_grid(cell, row):
    s, w = row
    t = template()
    assert w > 0 and w % t.site == 0
    assert s.boxes[M1] and s.boxes[ACTIV] and s.boxes[CONT]
    assert dff.dff_shapes(cell)[1] == w                 # cell_shapes dispatches on the kind
    assert cell_shapes(cell) == row                     # the same shapes on every call


def test_area_at_most_the_kit_counterpart(cell, row):
    """The aim of the brief: no larger than the kit flop it stands beside (which has a
    reset)."""
    ly = db.Layout()
    ly.read(str(stdcell_gds()))
    kit = ly.cell(cell.counterpart["cell"])
    kb = db.Region(kit.begin_shapes_rec(ly.layer(189, 4))).bbox()
    t = template()
    assert kb.height() == t.height
    assert row[1] <= kb.width(), f"{row[1]} nm wider than {cell.counterpart['cell']}"


def test_every_device_drawn_with_its_size(cell, row):
    """Each gate (GatPoly over Activ) is one device of the description: its type by the NWell
    side, its width across the strip, its length along it."""
    ly = to_layout(row[0], CELL)
    top = ly.cell(CELL)
    reg = {k: db.Region(top.begin_shapes_rec(ly.layer(*default_rules().kit_layer(*k))))
           for k in (ACTIV, ("GatPoly", "drawing"))}
    gates = (reg[ACTIV] & reg[("GatPoly", "drawing")]).merged()
    nwell_y = template().nwell_y[0]
    drawn = Counter(("pmos" if p.bbox().bottom > nwell_y else "nmos", p.bbox().height(),
                     p.bbox().width()) for p in gates.each())
    L = round(cell.sizes["L"] * 1000)
    want = Counter((d.type, round(cell.sizes[d.size] * 1000), L) for d in cell.devices)
    assert drawn == want


def test_pins_labels_and_access_landings(cell, row):
    """One label on 8/25 per port, on a pin shape; each signal pin's Metal1 holds a Via1 at the
    pin shape's centre with the enclosures signoff/access.py asks for."""
    s = row[0]
    names = Counter(text for (k, text, _, _) in s.texts if k == M1_TXT)
    assert names == Counter(cell.port_order)
    ly = to_layout(s, CELL)
    m1 = db.Region(ly.cell(CELL).begin_shapes_rec(ly.layer(*default_rules().kit_layer(*M1))))
    for (k, text, x, y) in s.texts:
        if text in (POWER, GROUND):
            continue
        box = next(b for b in s.boxes[M1_PIN] if b[0] <= x <= b[2] and b[1] <= y <= b[3])
        cx, cy = (box[0] + box[2]) // 2 // 5 * 5, (box[1] + box[3]) // 2 // 5 * 5
        assert landing_problem(m1, cx, cy, default_rules()) is None, text


# -- the slice form ----------------------------------------------------------------------------
def test_slice_form_is_the_row_form_less_its_taps(cell, row):
    r, t = default_rules(), template()
    s_row, w = row
    s_slice, w2 = cell_shapes(cell, form="slice")
    assert w2 == w
    taps = Counter()
    for kind in ("p", "n"):
        for key, boxes in tap_strip(r, t, w, kind).boxes.items():
            taps.update((key, b) for b in boxes)
    have_row = Counter((k, b) for k, bl in s_row.boxes.items() for b in bl)
    have_slice = Counter((k, b) for k, bl in s_slice.boxes.items() for b in bl)
    assert have_row - have_slice == taps                 # exactly the taps are gone
    assert not have_slice - have_row                     # and nothing is added
    assert s_slice.texts == s_row.texts
    th = t.tap_h // 2
    for key in (ACTIV, CONT):
        for b in s_slice.boxes[key]:
            assert b[1] >= th and b[3] <= t.height - th, (key, b)
    assert without_taps(s_row, r, t, w) == s_slice
    assert PSD in s_slice.boxes                          # the PMOS pSD stays


# -- what it refuses ---------------------------------------------------------------------------
@pytest.mark.parametrize("key,value,words", [
    ("Wp", 1.30, "PMOS band"),                           # above the template's PMOS band
    ("Wn", 1.00, "NMOS band"),                           # above the NMOS band
    ("Wnf", 0.25, "Cnt_a, Cnt_c"),                       # below the contacted width
    ("Wpc", 0.20, "Cnt_a, Cnt_c"),
    ("L", 0.12, "Gat_a"),
    ("Wn", 0.742, "grid"),                               # off the 5 nm grid
])
def test_refuses_sizes_it_cannot_draw(cell, key, value, words):
    with pytest.raises(ParamError, match=re.escape(words)):
        dff.dff_shapes(_copy(cell, sizes={key: value}))


def test_refuses_widths_the_floor_plan_cannot_hold(cell):
    """Inside their bands, but the channel's levels find no room: the message names the
    rules."""
    with pytest.raises(ParamError, match=r"Cnt_e.*Gat_b.*Gat_d.*M1_b"):
        dff.dff_shapes(_copy(cell, sizes={"Wn": 0.96, "Wp": 1.24}))


def test_refuses_an_uncontacted_node_between_widths(cell):
    sizes = {**cell.sizes, "Wnf2": 0.42}
    dv = next(d for d in cell.devices if d.type == "nmos" and d.g == cell.nets["master"][1]
              and cell.ground in (d.d, d.s))
    c = _copy(cell, devices={dv.name: dataclasses.replace(dv, size="Wnf2")})
    c.sizes = sizes
    with pytest.raises(ParamError, match="Gat_d, Cnt_c"):
        dff.dff_shapes(c)


def test_refuses_another_circuit(cell):
    with pytest.raises(ParamError, match="kind"):
        dff.dff_shapes(_copy(cell, kind="domino_footed"))
    # the master transmission gate's NMOS gated by the other clock phase
    tg = next(d for d in cell.devices if d.name in cell.roles["master_tg"] and d.type == "nmos")
    bad = dataclasses.replace(tg, g=cell.nets["clock_bb"])
    with pytest.raises(ParamError, match=re.escape(tg.name)):
        dff.dff_shapes(_copy(cell, devices={tg.name: bad}))
    # a device listed in another role
    roles = copy.deepcopy(cell.roles)
    roles["master_tg"].remove(tg.name)
    roles["slave_tg"].append(tg.name)
    with pytest.raises(ParamError, match="role"):
        dff.dff_shapes(_copy(cell, roles=roles))
    short = _copy(cell)
    short.devices = short.devices[:-1]
    with pytest.raises(ParamError, match="devices"):
        dff.dff_shapes(short)
    with pytest.raises(ParamError, match="supplies"):
        dff.dff_shapes(_copy(cell, power="VDDX"))


def test_the_command_line_draws_it(tmp_path):
    out = tmp_path / "f.gds"
    p = subprocess.run([sys.executable, "-m", "pcells.domino", CELL, str(out)], cwd=ROOT,
                       capture_output=True, text=True)
    assert p.returncode == 0 and out.is_file(), p.stderr
    ly = db.Layout()
    ly.read(str(out))
    assert ly.has_cell(CELL)


def test_generator_names_nothing_of_the_description(cell):
    names = {cell.name, cell.footprint, *cell.signals, *cell.inner_nets, *cell.all_devices,
             cell.power, cell.ground}
    hits = []
    text = (ROOT / "pcells" / "dff.py").read_text()
    for tok in tokenize.generate_tokens(io.StringIO(text).readline):
        if tok.type != tokenize.STRING:
            continue
        body = tok.string.strip("'\"rbfRBF")
        for nm in names:
            if body == nm or (len(nm) > 1 and re.search(rf"(?<![\w.]){re.escape(nm)}(?![\w])",
                                                        body)):
                hits.append((tok.start[0], nm))
    assert not hits, hits

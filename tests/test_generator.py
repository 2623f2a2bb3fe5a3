"""The domino cell generator (pcells/domino.py).

a) The library cell: drawn at the sizes of the hand-composed layout it replaced (BASE_SIZES:
   one output finger, every NMOS Wn, every PMOS Wp), the generator's idom_ao32_1 is no wider
   than that layout (5.28 um, 11 sites); the build's GDS is the width the generator gives at
   the description's own sizes.
b) Generality: the test descriptions of tests/cases/generator/ (one stack of 2 with sizes at the
   generator's limits, four stacks of 2, three stacks of depths 3/2/1) are drawn; each is clean
   in the kit's DRC and matches its hand-written schematic in the kit's LVS, and passes the
   template check. A control: the drawing of gen_s321 against its schematic with one device
   5 nm wider fails LVS. The drawing follows the documented floor plan (gate order of the eval
   strip, one label per port, contacts on the shared dynamic and foot nodes).
c) Refusals: each thing the generator does not draw raises ParamError with its reason (kind,
   network not parallel series stacks, input used twice or in no stack, function, roles,
   supplies, sizes); each size limit is shown on both sides (the limit drawn, 5 nm past it
   refused), on the fixed sizes BASE_SIZES (so that a resized library cell moves no limit).
   The command line refuses a bad description and writes nothing.
d) The generator's modules name none of the test descriptions' cells, pins, nets or devices.
"""
from __future__ import annotations

import dataclasses
import io
import os
import re
import subprocess
import sys
import tokenize
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import pytest
import yaml

from cells.describe import Stack, load
from pcells.domino import domino_shapes
from pcells.geometry import CONT, M1_TXT, POLY, ParamError
from pcells.writer import write_gds
from pdk.rules import default_rules
from pdk.template import template
from tests.conftest import BUILD, CELL, ROOT, need
from char.scheduler import cores

CASES_DIR = ROOT / "tests" / "cases" / "generator"
CASES = ["gen_s2", "gen_s2x4", "gen_s321"]
HAND_WIDTH_NM = 5280          # the hand-composed idom_ao32_1 layout that the generator replaced
# the sizes of that hand-composed layout: the base of the size-limit cases below
BASE_SIZES = {"L": 0.13, "Wn": 0.64, "Wp": 1.00, "Wk": 0.30, "Lk": 0.50}
R = default_rules()
T = template(R)


def case(name):
    return load(name, CASES_DIR)


# -- a) the library cell -----------------------------------------------------------------------
def test_ao32_no_wider_than_the_hand_layout():
    c = load(CELL)
    s, w = domino_shapes(dataclasses.replace(c, sizes=dict(BASE_SIZES)))
    assert w <= HAND_WIDTH_NM, f"generator's {CELL} at the hand layout's sizes is {w / 1000} um wide"
    _, w_own = domino_shapes(c)
    ly = db.Layout()
    ly.read(str(need(BUILD / "gds" / f"{CELL}.gds")))
    bnd = db.Region(ly.cell(CELL).shapes(ly.layer(*R.kit_layer("prBoundary", "boundary"))))
    assert bnd.count() == 1
    assert bnd.bbox().width() == w_own


# -- b) generality: kit DRC and LVS of every test description ----------------------------------
def _signoff(name: str, base: Path) -> dict:
    from signoff.drc import run_drc
    from signoff.lvs import run_lvs
    from signoff.template_check import check_cell
    c = case(name)
    s, w = domino_shapes(c)
    gds = base / f"{name}.gds"
    write_gds(s, c.name, str(gds))
    return {"width": w,
            "drc": run_drc(gds, name, base / name / "drc"),
            "lvs": run_lvs(gds, name, c.schematic, base / name / "lvs"),
            "template": check_cell(gds, name, list(c.port_order))}


DAMAGED = "gen_s321"        # its schematic with the one-device stack 5 nm wider


def _damaged_lvs(base: Path):
    """Control: the drawing of DAMAGED against its schematic with one device 5 nm wider must
    fail LVS, so that the matches above come from the drawing and not from a lenient run."""
    from signoff.lvs import run_lvs
    c = case(DAMAGED)
    s, _ = domino_shapes(c)
    d = base / "damaged"
    d.mkdir()
    gds = d / f"{DAMAGED}.gds"
    write_gds(s, c.name, str(gds))
    text = c.schematic.read_text()
    dev = c.network[-1].devices[0]
    new, n = re.subn(rf"^({re.escape(dev)}\s.*\sw=)800\.00n", r"\g<1>805.00n", text, flags=re.M)
    assert n == 1, f"no w=800.00n on {dev} in {c.schematic}"
    cdl = d / f"{DAMAGED}.cdl"
    cdl.write_text(new)
    return run_lvs(gds, DAMAGED, cdl, d / "lvs")


@pytest.fixture(scope="module")
def signed(tmp_path_factory):
    base = tmp_path_factory.mktemp("generator")
    with ThreadPoolExecutor(max_workers=cores()) as ex:  # the cores read at run time, one run folder each
        futs = {n: ex.submit(_signoff, n, base) for n in CASES}
        futs["damaged"] = ex.submit(_damaged_lvs, base)
        return {n: f.result() for n, f in futs.items()}


def test_cases_are_described():
    for n in CASES:
        c = case(n)
        assert c.schematic.is_file(), c.schematic
        assert c.name == n


@pytest.mark.parametrize("name", CASES)
def test_case_is_drc_clean(signed, name):
    r = signed[name]["drc"]
    assert r.ok, r.reason


@pytest.mark.parametrize("name", CASES)
def test_case_matches_its_schematic(signed, name):
    r = signed[name]["lvs"]
    assert r.ok, r.reason


def test_case_lvs_fails_on_a_damaged_schematic(signed):
    r = signed["damaged"]
    assert not r.ok
    assert r.log is not None, r.reason  # LVS ran to its log: a mismatch, not a missing run


@pytest.mark.parametrize("name", CASES)
def test_case_passes_the_template_check(signed, name):
    r = signed[name]["template"]
    assert r.ok, r.reason
    assert signed[name]["width"] % T.site == 0


def _gate_labels(s):
    """Labels of the level-L pads of the eval strip, left to right."""
    pads = [b for b in s.boxes[("Metal1", "pin")] if b[1] > 0 and b[3] < T.height]
    out = []
    for (k, text, x, y) in sorted(s.texts, key=lambda t: t[2]):
        if k == M1_TXT and any(b[0] <= x <= b[2] and b[1] <= y <= b[3] and b[2] - b[0] == b[3] - b[1]
                               for b in pads):
            out.append(text)
    return out


@pytest.mark.parametrize("name,order", [
    # clock on the foot; stacks 1, 3 bottom device first, stacks 2, 4 top device first
    ("gen_s2", ["CK", "D1", "D0"]),
    ("gen_s2x4", ["CK", "P1", "P0", "Q0", "Q1", "R1", "R0", "S0", "S1"]),
    ("gen_s321", ["CK", "E2", "E1", "E0", "G0", "G1", "H0"]),
    (CELL, ["CLK", "A3", "A2", "A1", "B1", "B2"]),
])
def test_eval_strip_order(name, order):
    c = load(name) if name == CELL else case(name)
    s, _ = domino_shapes(c)
    assert _gate_labels(s) == order
    # every port labelled once
    labels = sorted(t[1] for t in s.texts)
    assert labels == sorted(c.port_order)


def _eval_contact_columns(s, c):
    """x of the contact columns inside the eval strip's Activ (NMOS band, left of the
    inverter), excluding the ground end."""
    nmos = [b for b in s.boxes[("Activ", "drawing")] if T.nmos_band[0] <= b[1] < T.nmos_band[1]]
    left = min(b[0] for b in nmos)
    # the eval strip is the Activ run from the left edge; its boxes touch one another
    run = sorted(b for b in nmos)
    right = run[0][2]
    for b in run[1:]:
        if b[0] <= right:
            right = max(right, b[2])
    top = max(b[3] for b in run if b[0] < right)
    cols = sorted({b[0] for b in s.boxes[CONT] if left <= b[0] and b[2] <= right
                   and T.nmos_band[0] <= b[1] and b[3] <= top})
    return cols[1:]                              # drop the ground contact column


@pytest.mark.parametrize("name,n_dyn,n_foot", [
    ("gen_s2", 1, 0),       # one stack: ends at a dynamic node; the foot node has no contact
    ("gen_s2x4", 2, 3),
    ("gen_s321", 2, 2),
    (CELL, 1, 2),
])
def test_shared_node_contacts(name, n_dyn, n_foot):
    c = load(name) if name == CELL else case(name)
    s, _ = domino_shapes(c)
    assert len(_eval_contact_columns(s, c)) == n_dyn + n_foot
    # the eval strip carries one gate per input plus the foot; the inverter one more
    gates = [b for b in s.boxes[POLY] if b[1] < T.nmos_band[0]]
    assert len(gates) == len(c.inputs) + 2


# -- c) refusals -------------------------------------------------------------------------------
def _ao32():
    return load(CELL)


def _with(**kw):
    return dataclasses.replace(_ao32(), **kw)


def _sizes(**kw):
    c = _ao32()
    return dataclasses.replace(c, sizes={**BASE_SIZES, **kw})


def _net(*stacks):
    return [Stack(tuple(i), tuple(d), tuple(n)) for i, d, n in stacks]


def _refusals():
    c = _ao32()
    a, b = c.network
    return [
        ("kind", lambda: _with(kind="domino_footless"), "kind 'domino_footless' is not domino_footed"),
        ("no stack", lambda: _with(network=[]), "not parallel series stacks: it holds no stack"),
        ("empty stack", lambda: _with(network=[a, b, Stack((), (), ())]),
         "not parallel series stacks: stack 2 has no device"),
        ("inner count", lambda: _with(network=[Stack(a.inputs, a.devices, a.inner[:1]), b]),
         "not parallel series stacks: stack 0 has 3 inputs, 3 devices and 1 inner nets"),
        ("device count", lambda: _with(network=[Stack(a.inputs, a.devices[:2], a.inner), b]),
         "not parallel series stacks: stack 0 has 3 inputs, 2 devices"),
        ("shared inner net", lambda: _with(network=[a, Stack(b.inputs, b.devices, a.inner[:1])]),
         "not parallel series stacks: inner net"),
        ("inner net is a port", lambda: _with(network=[a, Stack(b.inputs, b.devices, (c.output,))]),
         "not parallel series stacks: inner net"),
        ("not a stack", lambda: _with(network=[a, {"inputs": list(b.inputs)}]),
         "not parallel series stacks: stack 1 is not a series stack"),
        ("input twice", lambda: _with(network=[a, Stack(b.inputs + a.inputs[:1], b.devices + ("Mdup",),
                                                        b.inner + ("ndup",))]),
         f"input {a.inputs[0]} is used twice"),
        ("input in no stack", lambda: _with(network=[a, Stack(b.inputs[:1], b.devices[:1], ())]),
         f"input {b.inputs[1]} is in no stack"),
        ("unknown input", lambda: _with(network=[a, Stack(b.inputs + ("Q9",), b.devices + ("Mq9",),
                                                          b.inner + ("nq9",))]),
         "network input Q9 is not a data input"),
        ("function", lambda: _with(function=f"{c.clock} & ({' & '.join(a.inputs)})"),
         "differs from the network"),
        ("keeper role", lambda: _with(roles={**c.roles, "keeper": ["Mk1", "Mk2"]}),
         "role keeper has 2 device(s)"),
        ("foot role", lambda: _with(roles={**c.roles, "foot": []}), "role foot has 0 device(s)"),
        ("supplies", lambda: _with(power="VCC"), "are not the slice template's rails"),
        ("size missing", lambda: _with(sizes={k: v for k, v in BASE_SIZES.items() if k != "Wk"}),
         "sizes ['Wk'] missing"),
        ("size not a number", lambda: _sizes(Wp="1.0"), "size Wp='1.0' is not a positive number"),
        ("size negative", lambda: _sizes(L=-0.13), "size L=-0.13 is not a positive number"),
        ("size off grid", lambda: _sizes(Wn=0.642), "size Wn=0.642 um is off the kit's 5 nm"),
        ("L below Gat.a", lambda: _sizes(L=0.125), "size L=0.125 um is below rule Gat_a"),
        ("Lk below Gat.a", lambda: _sizes(Lk=0.125), "size Lk=0.125 um is below rule Gat_a"),
        ("Wn below Act.a", lambda: _sizes(Wn=0.145), "size Wn=0.145 um is below rule Act_a"),
        ("Wk holds no contact", lambda: _sizes(Wk=0.295), "size Wk=0.295 um holds no contact"),
        ("Wp holds no contact", lambda: _sizes(Wp=0.295), "size Wp=0.295 um holds no contact"),
        ("Wn two rows", lambda: _sizes(Wn=0.635), "size Wn=0.635 um is below 0.64 um"),
        ("Wn band", lambda: _sizes(Wn=0.965), "size Wn=0.965 um does not fit the template's NMOS band"),
        ("Wp band", lambda: _sizes(Wp=1.245), "size Wp=1.245 um does not fit the template's PMOS band"),
        ("Wk band", lambda: _sizes(Wk=1.245), "size Wk=1.245 um does not fit the template's PMOS band"),
        ("Wp band at Wn max", lambda: _sizes(Wn=0.96, Wp=0.995),
         "size Wp=0.995 um does not fit the template's PMOS band"),
        ("size unknown", lambda: _sizes(Wq=0.5), "sizes ['Wq'] unknown"),
        ("Wf band", lambda: _sizes(Wf=0.965), "size Wf=0.965 um does not fit the template's NMOS band"),
        ("Wno band", lambda: _sizes(Wno=0.965), "size Wno=0.965 um does not fit the template's NMOS band"),
        ("Wpo band", lambda: _sizes(Wpo=1.245), "size Wpo=1.245 um does not fit the template's PMOS band"),
        ("Wpo band at Wno max", lambda: _sizes(Wno=0.96, Wp=0.99, Wpo=0.995),
         "size Wpo=0.995 um does not fit the template's PMOS band"),
        ("Wf holds no contact", lambda: _sizes(Wf=0.295), "size Wf=0.295 um holds no contact"),
        ("Wno holds no contact", lambda: _sizes(Wno=0.295), "size Wno=0.295 um holds no contact"),
        ("Wpo holds no contact", lambda: _sizes(Wpo=0.295), "size Wpo=0.295 um holds no contact"),
        ("Wno off grid", lambda: _sizes(Wno=0.402), "size Wno=0.402 um is off the kit's 5 nm"),
        ("nfo 0", lambda: _sizes(nfo=0), "size nfo=0 is not a finger count from 1 to 4"),
        ("nfo 5", lambda: _sizes(nfo=5), "size nfo=5 is not a finger count from 1 to 4"),
        ("nfo not a count", lambda: _sizes(nfo=1.5), "size nfo=1.5 is not a finger count"),
        ("Wf with one stack", lambda: dataclasses.replace(case("gen_s2"), sizes={
            **case("gen_s2").sizes, "Wf": 0.90}), "size Wf=0.9 um differs from Wn: with one stack"),
    ]


REFUSALS = _refusals()


@pytest.mark.parametrize("what,make,msg", REFUSALS, ids=[r[0] for r in REFUSALS])
def test_refusal_names_its_reason(what, make, msg):
    with pytest.raises(ParamError) as e:
        domino_shapes(make())
    assert msg in str(e.value)


@pytest.mark.parametrize("sizes", [
    {"Wn": 0.64}, {"Wp": 1.24}, {"Wk": 1.24}, {"Wk": 0.30}, {"Wp": 0.30},
    {"L": 0.13, "Lk": 0.13}, {"Wn": 0.96, "Wp": 0.99},
    {"Wf": 0.96, "Wp": 0.99}, {"Wno": 0.96, "Wp": 0.99, "Wpo": 0.99}, {"Wpo": 1.24}, {"Wf": 0.30},
    {"Wno": 0.30}, {"Wpo": 0.30}, {"nfo": 1}, {"nfo": 2}, {"nfo": 2, "Wpo": 1.24}, {"nfo": 3}, {"nfo": 4},
    {"nfo": 4, "Wpo": 1.24},
])
def test_size_at_its_limit_is_drawn(sizes):
    """The other side of each size limit above: exactly at the limit the cell is drawn."""
    s, w = domino_shapes(_sizes(**sizes))
    assert w % T.site == 0


def test_limit_sizes_of_the_drc_case():
    """gen_s2 (DRC and LVS above) sits on the limits whose 5 nm step is refused above."""
    sz = case("gen_s2").sizes
    assert (sz["Wn"], sz["Wp"], sz["Wk"], sz["Lk"]) == (0.96, 0.99, 0.30, 0.13)


def test_cli_refuses_and_writes_nothing(tmp_path):
    from extract.repo_copy import copy_repo
    cp = copy_repo(tmp_path / "repo")
    y = cp / "cells" / CELL / "cell.yaml"
    d = yaml.safe_load(y.read_text())
    d["sizes"]["Wn"] = 0.965                    # loads (the loader does not judge sizes)
    y.write_text(yaml.safe_dump(d, sort_keys=False))
    env = dict(os.environ, PYTHONPATH=str(cp))
    out = tmp_path / "x.gds"
    p = subprocess.run([sys.executable, "-m", "pcells.domino", CELL, str(out)], cwd=cp, env=env,
                       capture_output=True, text=True)
    assert p.returncode == 1, p.stdout + p.stderr
    assert "does not fit the template's NMOS band" in p.stderr
    assert not out.exists()
    p = subprocess.run([sys.executable, "-m", "pcells.domino", "no_such_cell", str(out)], cwd=cp,
                       env=env, capture_output=True, text=True)
    assert p.returncode == 1 and "no description" in p.stderr, p.stderr
    assert not out.exists()


# -- d) the generator names nothing of a cell --------------------------------------------------
def _names(c):
    out = {c.name, c.footprint, *c.signals, *c.dynamic_nets, c.foot_net, *c.inner_nets,
           *c.all_devices}
    return out


def test_generator_names_no_test_description():
    names = set()
    for n in CASES:
        names |= _names(case(n))
    names |= _names(load(CELL))
    hits = []
    for f in sorted((ROOT / "pcells").glob("*.py")):
        for tok in tokenize.generate_tokens(io.StringIO(f.read_text()).readline):
            if tok.type != tokenize.STRING:
                continue
            body = tok.string.strip("'\"rbfRBF")
            for nm in names:
                if body == nm or (len(nm) > 1 and re.search(rf"(?<![\w.]){re.escape(nm)}(?![\w])", body)):
                    hits.append((f.name, tok.start[0], nm))
    assert not hits, hits

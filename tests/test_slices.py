"""Slices: the end-cap, the slice form of every row cell, slice rows and the kit-row spacing.

a) verdicts of the build (a missing verdict fails): the slice-row gate of every row cell
   (slices/longest.py: the longest row clean, one slice more fails only the latch-up rules,
   LVS with both end-caps' taps as ntap1/ptap1), the slice form's template check, and the
   end-cap's own DRC, template check and XOR against the kit;
b) the slice form is the row form less exactly its two tap strips (geometry of the two GDS);
c) the slice schematic is derived by one rule from the hand-written one, and refuses a
   schematic it cannot read (damaged copies);
d) planted misses of the slice row (copies of the build's longest row): one n-tap removed,
   one p-tap removed, the `well` text removed, the Substrate marker removed: each fails LVS;
   the tap-count judgement fails one tap too few and one too many, each model alone;
e) the longest-row search on made-up DRC outcomes (longest row below and above the first
   guess; a row failing another rule; a row of one slice failing);
f) the kit-row spacing of the template: its values follow from rule NW.b1 and the NWell
   edges; a slice row at that spacing beside a kit row (sharing the ground rail; one row
   apart at the power rail) is DRC clean and matches in LVS; sharing the power rail (one row
   closer than the template allows) merges the NWells and fails LVS; the same at a slice
   row's end beside kit cells in its row (Template.kit_end_gap);
g) the end-cap's description: damaged copies are refused; the template check of each form
   fails on the other form's layout and on a damaged end-cap.
"""
from __future__ import annotations

import copy
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import pytest
import yaml

from char.scheduler import cores
from cells.describe import LIB_ROW_KINDS, DescriptionError, cell_names, load, slice_name
from pcells.endcap import tap_size
from pdk.rules import default_rules
from pdk.template import GROUND, NWELL_BODY, POWER, SUB_BODY, template
from signoff import kit
from signoff.drc import run_drc
from signoff.lvs import run_lvs
from signoff.template_check import check_cell
from slices import longest as L
from slices.row import SliceError, beside_kit_row, build_row, row_name, slice_cdl_text
from tests.conftest import BUILD, CELL, CELLS, ROOT, need

ENDCAPS = cell_names(kinds=("endcap",))
ENDCAP = ENDCAPS[0] if ENDCAPS else None
SL = BUILD / "slices"
T = template()


def test_there_is_an_endcap():
    assert ENDCAPS, "cells/list.txt lists no end-cap"


def test_make_cell_lists_follow_the_descriptions():
    out = subprocess.run(["make", "-s", "cell-lists"], cwd=ROOT, capture_output=True, text=True)
    assert out.returncode == 0, out.stderr
    lists = {ln.split()[0]: ln.split()[1:] for ln in out.stdout.splitlines() if ln.strip()}
    assert lists["CELLS"] == CELLS == cell_names()
    assert lists["ENDCAPS"] == ENDCAPS


# -- a) verdicts ---------------------------------------------------------------------------------
@pytest.mark.parametrize("cell", CELLS)
def test_slice_row_verdict(cell):
    v = kit.read_verdict(need(SL / f"{cell}.row.ok"))
    assert v["gate"] == "slice_row" and v["target"] == cell
    assert v["ok"] is True, v["reason"]
    n = v["n"]
    assert isinstance(n, int) and n >= 1
    assert v["drc_n1_items"] and set(v["drc_n1_items"]) <= L.LATCHUP
    # the row that failed is one slice longer, and it exists in the run folder
    need(SL / f"rows_{cell}" / f"{row_name(cell, n + 1)}.gds")


@pytest.mark.parametrize("cell", CELLS)
def test_slice_template_verdict(cell):
    v = kit.read_verdict(need(SL / f"{cell}.slice_template.ok"))
    assert v["ok"] is True, v["reason"]


@pytest.mark.parametrize("gate", ["drc", "template", "xor"])
def test_endcap_verdicts(gate):
    for e in ENDCAPS:
        v = kit.read_verdict(need(BUILD / "signoff" / e / f"{gate}.ok"))
        assert v["target"] == e and v["ok"] is True, v["reason"]


# -- b) slice form = row form less its taps ------------------------------------------------------
_LAYOUTS = []   # a Region made from a shape iterator reads its layout later: keep it alive


def _region(gds: Path, top: str, ld) -> db.Region:
    ly = db.Layout()
    ly.read(str(gds))
    _LAYOUTS.append(ly)
    li = ly.find_layer(*ld)
    return db.Region() if li is None else db.Region(ly.cell(top).begin_shapes_rec(li)).merged()


@pytest.mark.parametrize("cell", CELLS)
def test_slice_is_the_row_form_less_its_taps(cell):
    row, sl = need(BUILD / "gds" / f"{cell}.gds"), need(SL / f"{cell}_slice.gds")
    w = _region(row, cell, (189, 4)).bbox().width()
    th = T.tap_h // 2
    h = T.height
    taps = db.Region(db.Box(0, -th, w, th)) + db.Region(db.Box(0, h - th, w, h + th))
    for ld in ((1, 0), (6, 0), (14, 0), (5, 0), (8, 0), (31, 0), (8, 2), (189, 4)):
        a, b = _region(row, cell, ld), _region(sl, slice_name(cell), ld)
        assert (b - a).is_empty(), f"{ld}: the slice has shapes the row form lacks"
        gone = a - b
        if ld in ((1, 0), (6, 0)):
            assert not gone.is_empty() and (gone - taps).is_empty(), f"{ld}: not just the taps"
        elif ld == (14, 0):
            ps = db.Region(db.Box(-T.psd_x_ext, T.ptap_psd[0], w + T.psd_x_ext, T.ptap_psd[1]))
            assert (gone ^ ps).is_empty(), "pSD: not just the VSS tap's"
        else:
            assert gone.is_empty(), f"{ld}: the slice lost shapes other than taps"


# -- c) the slice schematic ----------------------------------------------------------------------
@pytest.mark.parametrize("cell", CELLS)
def test_slice_schematic_moves_every_body(cell):
    text = load(cell).schematic.read_text()
    out = need(SL / f"{cell}_slice.cdl").read_text()
    assert out == slice_cdl_text(text, cell)
    mos_in = [ln.split() for ln in text.splitlines() if ln[:1] in "Mm"]
    mos_out = [ln.split() for ln in out.splitlines() if ln[:1] in "Mm"]
    assert len(mos_in) == len(mos_out) > 0
    for a, b in zip(mos_in, mos_out):
        want = NWELL_BODY if "pmos" in a[5] else SUB_BODY
        assert b[:4] == a[:4] and b[5:] == a[5:] and b[4] == want
    head = next(ln for ln in out.splitlines() if ln.startswith(".SUBCKT"))
    assert head.split()[1] == slice_name(cell)
    assert head.split()[2:] == list(load(cell).port_order) + [NWELL_BODY, SUB_BODY]


def _damage_body(text):  # a PMOS body on the ground rail
    return text.replace(f" {POWER} sg13_lv_pmos", f" {GROUND} sg13_lv_pmos", 1)


def _damage_ends(text):
    return "\n".join(ln for ln in text.splitlines() if not ln.upper().startswith(".ENDS"))


def _damage_port(text):
    return text.replace(f" {GROUND}\n", f" {GROUND} {NWELL_BODY}\n", 1)


def _damage_element(text):
    return text.replace(".ENDS", f"C1 {POWER} {GROUND} 1f\n.ENDS", 1)


def _damage_model(text):
    return text.replace("sg13_lv_nmos", "sg13_hv_nmos", 1)


@pytest.mark.parametrize("damage", [_damage_body, _damage_ends, _damage_port, _damage_element,
                                    _damage_model])
def test_slice_schematic_refuses_a_damaged_schematic(damage):
    text = load(CELL).schematic.read_text()
    bad = damage(text)
    assert bad != text
    with pytest.raises(SliceError):
        slice_cdl_text(bad, CELL)


def test_slice_schematic_refuses_a_missing_subckt():
    with pytest.raises(SliceError):
        slice_cdl_text("* nothing\n", CELL)


# -- d) planted misses of the slice row ----------------------------------------------------------
def _longest_row(cell):
    v = kit.read_verdict(need(SL / f"{cell}.row.ok"))
    top = row_name(cell, v["n"])
    return top, need(SL / f"rows_{cell}" / f"{top}.gds"), need(SL / f"rows_{cell}" / f"{top}.cdl")


def _damaged_row(src: Path, top: str, dst: Path, what: str) -> Path:
    ly = db.Layout()
    ly.read(str(src))
    c = ly.cell(top)
    h = T.height
    if what in ("ntap", "ptap"):
        li = ly.find_layer(1, 0)
        y = h if what == "ntap" else 0
        shapes = [s for s in c.shapes(li).each() if s.bbox().bottom < y < s.bbox().top]
        assert len(shapes) == 2, f"{what}: {len(shapes)} top-level tap Activ shapes, want 2"
        c.shapes(li).erase(max(shapes, key=lambda s: s.bbox().left))
    elif what == "well_text":
        li = ly.find_layer(63, 0)
        texts = [s for s in c.shapes(li).each() if s.is_text() and s.text.string == "well"]
        assert len(texts) == 2
        for s in texts:
            c.shapes(li).erase(s)
    elif what == "substrate":
        li = ly.find_layer(40, 0)
        shapes = list(c.shapes(li).each())
        assert len(shapes) == 2
        c.shapes(li).erase(shapes[0])
    else:
        raise ValueError(what)
    ly.write(str(dst))
    return dst


ROW_DAMAGES = ["ntap", "ptap", "well_text", "substrate"]


def test_slice_row_damages_fail_lvs(tmp_path):
    """Each damage of a copy of the longest row of the first cell fails the kit's LVS: one
    end-cap's n-tap or p-tap removed, both `well` texts removed (the n-taps are then plain taps,
    no ntap1), one Substrate marker removed (that p-tap is then a plain tap)."""
    top, gds, cdl = _longest_row(CELL)

    def one(what):
        g = _damaged_row(gds, top, tmp_path / f"{what}.gds", what)
        return what, run_lvs(g, top, cdl, tmp_path / f"lvs_{what}")
    with ThreadPoolExecutor(max_workers=max(1, min(len(ROW_DAMAGES), cores()))) as ex:
        res = dict(ex.map(one, ROW_DAMAGES))
    passed = [w for w, r in res.items() if r.ok]
    assert not passed, f"LVS passed on damaged rows: {passed}"
    for w, r in res.items():
        assert r.log is not None and "Netlists don't match" in r.log.read_text(), (w, r.reason)


def test_tap_judgement():
    w, l_ = tap_size(load(ENDCAP))
    a, p = w * l_ / 1e6, 2 * (w + l_) / 1e3
    two = {"ntap1": [("VDD", "w", 2 * a, 2 * p)], "ptap1": [("VSS", "s", a, p), ("VSS", "s", a, p)]}
    assert L.judge_taps(two, w, l_, 2) == []
    for model in ("ntap1", "ptap1"):
        for k in (1, 3):
            bad = copy.deepcopy(two)
            bad[model] = [("X", "Y", k * a, k * p)]
            probs = L.judge_taps(bad, w, l_, 2)
            assert len(probs) == 1 and model in probs[0], (model, k, probs)
        none = copy.deepcopy(two)
        none[model] = []
        assert any(model in q for q in L.judge_taps(none, w, l_, 2))


def test_tap_devices_reads_the_extracted_netlist(tmp_path):
    f = tmp_path / "x.cir"
    f.write_text("* x\nR$1 VDD \\$5 ntap1 A=0.576p P=5.04u\nR$3 VSS \\$6 ptap1 A=0.576p P=5.04u\n"
                 "M$1 a b c d sg13_lv_nmos L=0.13u W=0.3u\n")
    t = L.tap_devices(f)
    assert [d[2] for d in t["ntap1"]] == [0.576] and [d[3] for d in t["ptap1"]] == [5.04]


# -- e) the longest-row search -------------------------------------------------------------------
class _Fake:
    def __init__(self, ok, items):
        self.ok, self.items = ok, dict(items)
        self.reason = "clean" if ok else f"items {items}"


def _search(monkeypatch, tmp_path, outcome, lvs_ok=True):
    """Run slices.longest.longest with DRC outcomes outcome(n) and a passing LVS."""
    calls = []

    def fake_build(cell, n, endcap, *a, **k):
        calls.append(n)
        return tmp_path / f"r{n}.gds", tmp_path / f"r{n}.cdl"

    def fake_drc(gds, top, run_dir):
        n = int(str(gds).rsplit("r", 1)[1].split(".")[0])
        return outcome(n)

    class _Lvs:
        ok = lvs_ok
        reason = "netlists match" if lvs_ok else "mismatch"
    monkeypatch.setattr(L, "build_row", fake_build)
    monkeypatch.setattr(L, "run_drc", fake_drc)
    monkeypatch.setattr(L, "run_lvs", lambda *a, **k: _Lvs())
    monkeypatch.setattr(L, "row_name", lambda cell, n: f"r{n}")
    w, l_ = tap_size(load(ENDCAP))
    a, p = w * l_ / 1e6, 2 * (w + l_) / 1e3
    monkeypatch.setattr(L, "tap_devices", lambda f: {"ntap1": [("V", "W", 2 * a, 2 * p)],
                                                     "ptap1": [("G", "S", 2 * a, 2 * p)]})
    ext = tmp_path / "lvs{}"
    ext.parent.mkdir(exist_ok=True)
    res = L.longest(CELL, ENDCAP, need(SL / f"{CELL}_slice.gds"), need(BUILD / "gds" / f"{ENDCAP}.gds"),
                    need(SL / f"{CELL}_slice.cdl"), tmp_path, jobs=1)
    return res, calls


def _estimate():
    return L.estimate(_region(need(SL / f"{CELL}_slice.gds"), slice_name(CELL), (189, 4)).bbox().width())


def _lu_above(n_max):
    return lambda n: _Fake(True, {}) if n <= n_max else _Fake(False, {"LU.b": n - n_max})


@pytest.mark.parametrize("offset", [-2, -1, 0, 1, 2])
def test_longest_search_finds_the_limit_on_either_side_of_the_guess(monkeypatch, tmp_path, offset):
    n0 = _estimate()
    n_max = max(1, n0 + offset)
    for f in tmp_path.glob("lvs*"):
        shutil.rmtree(f)
    (tmp_path / f"lvs{n_max}").mkdir()
    (tmp_path / f"lvs{n_max}" / f"r{n_max}_extracted.cir").write_text("*\n")
    res, _ = _search(monkeypatch, tmp_path, _lu_above(n_max))
    assert res["ok"] is True and res["n"] == n_max, res


def test_longest_search_fails_when_the_longer_row_breaks_another_rule(monkeypatch, tmp_path):
    n0 = _estimate()
    (tmp_path / f"lvs{n0}").mkdir()
    (tmp_path / f"lvs{n0}" / f"r{n0}_extracted.cir").write_text("*\n")
    res, _ = _search(monkeypatch, tmp_path,
                     lambda n: _Fake(True, {}) if n <= n0 else _Fake(False, {"LU.a": 1, "M1.b": 1}))
    assert res["ok"] is False and "other than latch-up" in res["reason"]


def test_longest_search_fails_when_one_slice_is_not_clean(monkeypatch, tmp_path):
    res, _ = _search(monkeypatch, tmp_path, lambda n: _Fake(False, {"LU.a": 1}))
    assert res["ok"] is False and res["n"] == 1


def test_longest_search_fails_on_a_crashed_drc(monkeypatch, tmp_path):
    res, _ = _search(monkeypatch, tmp_path, lambda n: _Fake(False, {}))
    assert res["ok"] is False


def test_longest_search_fails_when_lvs_fails(monkeypatch, tmp_path):
    n0 = _estimate()
    (tmp_path / f"lvs{n0}").mkdir()
    (tmp_path / f"lvs{n0}" / f"r{n0}_extracted.cir").write_text("*\n")
    res, _ = _search(monkeypatch, tmp_path, _lu_above(n0), lvs_ok=False)
    assert res["ok"] is False and "LVS" in res["reason"]


def test_longest_cli_fails_on_a_missing_slice(tmp_path):
    v = tmp_path / "v.json"
    r = subprocess.run([str(ROOT / ".venv" / "bin" / "python"), "-m", "slices.longest", CELL,
                        "--endcap", ENDCAP, "--slice-gds", str(tmp_path / "missing.gds"),
                        "--endcap-gds", str(need(BUILD / "gds" / f"{ENDCAP}.gds")),
                        "--slice-cdl", str(need(SL / f"{CELL}_slice.cdl")),
                        "--out-dir", str(tmp_path / "o"), "--verdict", str(v)],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode != 0
    assert kit.read_verdict(v)["ok"] is False


# -- f) the kit-row spacing ----------------------------------------------------------------------
def test_kit_row_gap_follows_the_rules():
    r = default_rules()
    nwb1 = r.dbu("NW_b1")
    over = T.nwell_y[1] - T.height       # NWell past the power edge
    below = T.nwell_y[0]                 # NWell start above the ground edge
    assert T.nwell_space_other == nwb1
    # power edges facing: two NWells each reaching `over` past the edge
    need_p = nwb1 + 2 * over
    assert T.kit_row_gap("power") == -(-need_p // T.height) * T.height
    assert T.kit_row_gap("power") - T.height < need_p <= T.kit_row_gap("power")
    # ground edges facing: the NWells start `below` above each edge
    assert 2 * below >= nwb1 and T.kit_row_gap("ground") == 0
    with pytest.raises(ValueError):
        T.kit_row_gap("left")


KIT_ROW = ["sg13g2_inv_1", "sg13g2_a221oi_1", "sg13g2_nand2_1"]


def _nwell_parts(gds: Path, top: str) -> list[db.Box]:
    return [p.bbox() for p in _region(gds, top, (31, 0)).each()]


def test_slice_row_beside_a_kit_row(tmp_path):
    """At the template's spacing (sharing the ground rail; one row between the power edges)
    the two NWells are apart by NW.b1 or more, the kit's DRC is clean and LVS matches (the kit
    cells' n-taps stay plain taps). Sharing the power rail, one row closer than the template
    allows, merges the NWells: the kit cells' n-taps become ntap1 devices and LVS fails."""
    cell = CELL
    g1, _ = build_row(cell, 1, ENDCAP, need(SL / f"{cell}_slice.gds"),
                      need(BUILD / "gds" / f"{ENDCAP}.gds"), need(SL / f"{cell}_slice.cdl"),
                      tmp_path / "row")
    cases = {"ground": ("ground", T.kit_row_gap("ground") // T.height),
             "power": ("power", T.kit_row_gap("power") // T.height),
             "power_closer": ("power", T.kit_row_gap("power") // T.height - 1)}
    built = {}
    for k, (side, gap) in cases.items():
        assert gap >= 0
        built[k] = beside_kit_row(g1, row_name(cell, 1), cell, 1, ENDCAP,
                                  need(SL / f"{cell}_slice.cdl"), KIT_ROW, side, gap,
                                  tmp_path / k, top=f"mixed_{k}")
    nwb1 = default_rules().dbu("NW_b1")
    for k in ("ground", "power"):
        parts = _nwell_parts(built[k][0], f"mixed_{k}")
        assert len(parts) >= 2, k
        kit_nw = [b for b in parts if b.bottom >= 0 and b.top <= T.nwell_y[1] + 1]
        row_nw = [b for b in parts if b not in kit_nw]
        assert kit_nw and row_nw, k
        gap = min(max(b.bottom - a.top, a.bottom - b.top) for a in kit_nw for b in row_nw)
        assert gap >= nwb1, (k, gap)
    closer = _nwell_parts(built["power_closer"][0], "mixed_power_closer")
    assert len(closer) == 1, "sharing the power rail should merge the two NWells"

    def lvs(k):
        g, c = built[k]
        return k, run_lvs(g, f"mixed_{k}", c, tmp_path / k / "lvs")

    def drc(k):
        g, _ = built[k]
        return k, run_drc(g, f"mixed_{k}", tmp_path / k / "drc")
    with ThreadPoolExecutor(max_workers=max(1, cores())) as ex:
        lv = dict(ex.map(lvs, cases))
        dr = dict(ex.map(drc, ("ground", "power")))
    assert lv["ground"].ok, lv["ground"].reason
    assert lv["power"].ok, lv["power"].reason
    assert dr["ground"].ok, dr["ground"].reason
    assert dr["power"].ok, dr["power"].reason
    assert not lv["power_closer"].ok
    ext = (tmp_path / "power_closer" / "lvs" / "mixed_power_closer_extracted.cir").read_text()
    ntap = [ln for ln in ext.splitlines() if " ntap1 " in ln]
    w, l_ = tap_size(load(ENDCAP))
    # the ntap1 holds more than the two end-caps' n-taps: the kit cells' n-taps joined it
    area = sum(float(ln.split("A=")[1].split("p")[0]) for ln in ntap)
    assert area > 2 * w * l_ / 1e6 + 1e-6, ntap


def test_kit_end_gap_follows_the_rules():
    r = default_rules()
    need_nm = r.dbu("NW_b1") + 2 * T.nwell_x_ext
    g = T.kit_end_gap()
    assert g % T.site == 0 and g - T.site < need_nm <= g


def _nwell_space(gds, top) -> int:
    parts = _region(gds, top, (31, 0))
    boxes = [p.bbox() for p in parts.each()]
    if len(boxes) < 2:
        return 0
    left = min(boxes, key=lambda b: b.left)
    others = [b for b in boxes if b != left]
    return min(b.left - left.right for b in others)


def test_slice_row_end_beside_kit_cells(tmp_path):
    """A slice row's end-cap and a kit cell in the same row: at the template's end gap the two
    NWells are NW.b1 apart, the kit's DRC is clean and LVS matches; one site closer they are
    closer than NW.b1 (measured here: the kit's DRC did not flag NW.b1 there, see UNMET.md);
    abutting, the NWells merge and LVS fails."""
    cell = CELL
    g1, _ = build_row(cell, 1, ENDCAP, need(SL / f"{cell}_slice.gds"),
                      need(BUILD / "gds" / f"{ENDCAP}.gds"), need(SL / f"{cell}_slice.cdl"),
                      tmp_path / "row")
    gap = T.kit_end_gap() // T.site
    cases = {"at": gap, "closer": gap - 1, "abut": 0}
    built = {k: beside_kit_row(g1, row_name(cell, 1), cell, 1, ENDCAP,
                               need(SL / f"{cell}_slice.cdl"), KIT_ROW[:2], "end", v,
                               tmp_path / k, top=f"end_{k}") for k, v in cases.items()}
    nwb1 = default_rules().dbu("NW_b1")
    assert _nwell_space(built["at"][0], "end_at") >= nwb1
    assert 0 < _nwell_space(built["closer"][0], "end_closer") < nwb1
    assert len(_nwell_parts(built["abut"][0], "end_abut")) == 1

    def lvs(k):
        g, c = built[k]
        return k, run_lvs(g, f"end_{k}", c, tmp_path / k / "lvs")
    with ThreadPoolExecutor(max_workers=max(1, cores())) as ex:
        lv = dict(ex.map(lvs, ("at", "abut")))
        dr = ex.submit(run_drc, built["at"][0], "end_at", tmp_path / "at" / "drc").result()
    assert lv["at"].ok, lv["at"].reason
    assert dr.ok, dr.reason
    assert not lv["abut"].ok


# -- g) the end-cap's description and the template check of each form ----------------------------
RAW_EC = yaml.safe_load((ROOT / "cells" / (ENDCAP or "") / "cell.yaml").read_text()) if ENDCAP else {}


def _ec_copy(d, tmp_path):
    (tmp_path / ENDCAP).mkdir(parents=True, exist_ok=True)
    (tmp_path / ENDCAP / "cell.yaml").write_text(yaml.safe_dump(d, sort_keys=False))
    return load(ENDCAP, tmp_path)


EC_DAMAGES = [
    ("bodies_swapped", lambda d: d["bodies"].update(nwell=SUB_BODY, substrate=NWELL_BODY), "bodies"),
    ("body_renamed", lambda d: d["bodies"].update(nwell="NW"), "bodies"),
    ("supplies_renamed", lambda d: d["supplies"].update(power="VCC"), "supplies"),
    ("port_missing", lambda d: d["port_order"].pop(), "port_order"),
    ("width_zero", lambda d: d.update(width=0), "width"),
    ("width_text", lambda d: d.update(width="2"), "width"),
    ("devices_same", lambda d: d["devices"].update(ptap=d["devices"]["ntap"]), "same instance"),
    ("device_missing", lambda d: d["devices"].pop("ptap"), "ptap"),
]


def test_endcap_copy_loads(tmp_path):
    e = _ec_copy(copy.deepcopy(RAW_EC), tmp_path)
    assert e.kind == "endcap" and e.port_order == load(ENDCAP).port_order


@pytest.mark.parametrize("case", EC_DAMAGES, ids=[c[0] for c in EC_DAMAGES])
def test_endcap_damaged_description_is_refused(case, tmp_path):
    label, damage, why = case
    d = copy.deepcopy(RAW_EC)
    damage(d)
    assert d != RAW_EC, label
    with pytest.raises(DescriptionError) as e:
        _ec_copy(d, tmp_path)
    assert why in str(e.value), str(e.value)


def _ports(cell):
    return [p for p in load(cell).port_order if p not in (NWELL_BODY, SUB_BODY)]


@pytest.mark.parametrize("cell", CELLS)
def test_template_check_tells_the_forms_apart(cell):
    row, sl = need(BUILD / "gds" / f"{cell}.gds"), need(SL / f"{cell}_slice.gds")
    assert check_cell(row, cell, _ports(cell), form="row").ok
    assert check_cell(sl, slice_name(cell), _ports(cell), form="slice").ok
    bad = check_cell(row, cell, _ports(cell), form="slice")
    assert not bad.ok and bad.checks["taps"] and bad.checks["psd"]
    bad = check_cell(sl, slice_name(cell), _ports(cell), form="row")
    assert not bad.ok and bad.checks["taps"] and bad.checks["psd"]


def _damaged_endcap(tmp_path, what) -> Path:
    src = need(BUILD / "gds" / f"{ENDCAP}.gds")
    ly = db.Layout()
    ly.read(str(src))
    c = ly.cell(ENDCAP)
    if what == "substrate":
        c.shapes(ly.find_layer(40, 0)).clear()
    elif what in ("well", "sub!"):
        li = ly.find_layer(63, 0)
        for s in list(c.shapes(li).each()):
            if s.is_text() and s.text.string == what:
                t = s.text
                t.y = T.height // 2      # off its tap
                s.text = t
    elif what == "extra_text":
        c.shapes(ly.find_layer(63, 0)).insert(db.Text("vdd!", db.Trans(100, 100)))
    dst = tmp_path / f"{what.replace('!', '')}.gds"
    ly.write(str(dst))
    return dst


@pytest.mark.parametrize("what", ["substrate", "well", "sub!", "extra_text"])
def test_template_check_fails_a_damaged_endcap(tmp_path, what):
    ok = check_cell(need(BUILD / "gds" / f"{ENDCAP}.gds"), ENDCAP, _ports(ENDCAP), form="endcap")
    assert ok.ok, ok.reason
    res = check_cell(_damaged_endcap(tmp_path, what), ENDCAP, _ports(ENDCAP), form="endcap")
    assert not res.ok and res.checks["markers"], res.reason
    # the row-form check does not look at the markers: it passes the damaged copy's taps
    assert not res.checks["taps"]


def test_template_check_refuses_endcap_layers_in_a_row_cell(tmp_path):
    res = check_cell(need(BUILD / "gds" / f"{ENDCAP}.gds"), ENDCAP, _ports(ENDCAP), form="row")
    assert not res.ok and res.checks["layers"]


def test_pcell_library_draws_every_form():
    """IDOM_DominoCell (pcells/library.py) draws an end-cap and a row cell's slice form as the
    build does, and refuses a slice form of an end-cap and an unknown form."""
    from pcells.domino import cell_shapes
    from pcells.geometry import ParamError
    from pcells.library import dominocell_shapes
    assert dominocell_shapes(ENDCAP).boxes == cell_shapes(load(ENDCAP))[0].boxes
    sl = dominocell_shapes(CELL, "slice")
    assert sl.boxes == cell_shapes(load(CELL), form="slice")[0].boxes
    assert sl.boxes != dominocell_shapes(CELL, "row").boxes
    for bad in ((ENDCAP, "slice"), (CELL, "column")):
        with pytest.raises(ParamError):
            dominocell_shapes(*bad)


def test_committed_slice_report_agrees_with_the_build():
    """reports/slice_rows.md (make slice-report) names, for every row cell, the longest row of
    the build's slice-row verdict and its function result."""
    rep = ROOT / "reports" / "slice_rows.md"
    assert rep.is_file(), "reports/slice_rows.md missing (make slice-report)"
    every = cell_names(kinds=LIB_ROW_KINDS)
    rows = {ln.split("|")[1].strip(): [x.strip() for x in ln.split("|")[1:-1]]
            for ln in rep.read_text().splitlines()
            if ln.startswith("| ") and ln.split("|")[1].strip() in every}
    assert set(rows) == set(every)
    for c in every:
        v = kit.read_verdict(need(SL / f"{c}.row.ok"))
        assert int(rows[c][2]) == v["n"], (c, rows[c][2], v["n"])
    for c in CELLS:
        assert "RESULT PASS" in rows[c][-1]
    assert "Commit: " in rep.read_text() and "make slices slice-report" in rep.read_text()

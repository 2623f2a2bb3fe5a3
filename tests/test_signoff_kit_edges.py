"""Kit-edge abutment gate (signoff/edges.py, signoff/kit_array.py).

Read back, for every row cell (cells.describe.cell_names(kinds=LIB_ROW_KINDS)): the build's abutment and DRC
verdicts of its kit-edge array, its findings file, and its coverage (recomputed from the array
against a grouping made now, so that a group missing from the array fails). The grouping is
judged on the kit itself: R from the rule table, edges of different shapes in different groups
(checked with a clip made here), mirrored cells, a shape moved by 5 nm inside and outside the
band. Planted: a pair removed from the coverage, a group's cells removed from the array, a new
group; and a kit cell pushed into ours at the array's tightest junction fails the kit's DRC.
"""
from __future__ import annotations

import copy
import json
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import pytest

from char.scheduler import cores
from pdk.rules import default_rules
from signoff import edges, kit
from signoff.array import ROW_H, check_abutment
from signoff.drc import run_drc
from signoff.kit_array import ROWS, check_coverage, coverage, findings, junctions, missing_pairs
from cells.describe import LIB_ROW_KINDS, cell_names
from tests.conftest import BUILD, CELL, need

# every row cell, the flops included (the Makefile's ROWCELLS): the gate runs on all
CELLS = cell_names(kinds=LIB_ROW_KINDS)

KE = BUILD / "signoff" / "kitedges"
# two kit cells used by the other abutment array; their left edges differ (checked below)
KIT_A, KIT_B = "sg13g2_inv_1", "sg13g2_a221oi_1"


@pytest.fixture(scope="module")
def rules():
    return default_rules()


@pytest.fixture(scope="module")
def fresh():
    """The grouping made now from the kit and the build's layouts of our row cells."""
    return edges.analyse({c: need(BUILD / "gds" / f"{c}.gds") for c in CELLS})


@pytest.fixture(scope="module")
def kit_setup(rules):
    ly = edges.read_kit()
    R, _ = edges.reach(rules)
    layers, _ = edges.profile_layers([ly], rules)
    kedges = edges.kit_edges(ly, layers, R)
    return ly, R, layers, kedges, edges.group_edges(kedges)


# -- the build's verdicts -------------------------------------------------------------------------
@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("gate", ["abut", "drc"])
def test_build_kitedge_verdicts(cell, gate):
    v = kit.read_verdict(need(KE / f"{cell}.{gate}.ok"))
    assert v["target"] == f"{cell}_kitedges"
    extra = ""
    if gate == "drc" and (KE / f"{cell}.findings.txt").exists():
        extra = "\n" + (KE / f"{cell}.findings.txt").read_text()
    assert v["ok"] is True, v["reason"] + extra


@pytest.mark.parametrize("cell", CELLS)
def test_build_findings_file_is_empty(cell):
    text = need(KE / f"{cell}.findings.txt").read_text()
    assert text.splitlines()[0].endswith("; 0 item(s)"), text


def test_build_groups_are_current(fresh):
    built = json.loads(need(KE / "groups.json").read_text())
    for k in ("reach_nm", "reach_rule", "layers", "kit_cells", "edges", "groups", "ours"):
        assert built[k] == fresh[k], k
    md = need(KE / "kit_edge_groups.md").read_text()
    assert all(f"| {g['id']} | {len(g['members'])} | {g['rep']} |" in md for g in fresh["groups"])


@pytest.mark.parametrize("cell", CELLS)
def test_array_abutment_and_makeup(cell):
    top = f"{cell}_kitedges"
    gds = need(KE / f"{top}.gds")
    res = check_abutment(gds, top)
    assert res.ok, res.reason
    ly = db.Layout()
    ly.read(str(gds))
    rows: dict[int, list] = {}
    for inst in ly.cell(top).each_inst():
        flip = (inst.trans * db.Vector(1000, 0)).x < 0
        mirror = (inst.trans * db.Vector(0, 1000)).y < 0
        rows.setdefault(inst.bbox(ly.find_layer(189, 4)).bottom, []).append(
            (inst.bbox(ly.find_layer(189, 4)).left, ly.cell(inst.cell_index).name, flip, mirror))
    # an upright row at y=0, one mirrored about the power rail above it, one about the ground rail below
    assert sorted(rows) == [-ROW_H, 0, ROW_H]
    for bottom, insts in rows.items():
        insts.sort()
        names = [n for _, n, _, _ in insts]
        assert names[0] == cell and names[-1] == cell
        # ours and kit cells alternate: each of ours meets a kit edge on both sides
        assert all((a == cell) != (b == cell) for a, b in zip(names, names[1:]))
        assert all(m == (bottom != 0) for _, _, _, m in insts)
        assert {f for _, n, f, _ in insts if n == cell} == {False, True}
    kits = {c.name for c in ly.each_cell()} - {cell, top}
    assert kits and all(n.startswith("sg13g2_") for n in kits)


# -- coverage -------------------------------------------------------------------------------------
@pytest.mark.parametrize("cell", CELLS)
def test_coverage_complete_for_every_group(cell, fresh):
    top = f"{cell}_kitedges"
    cov_now = coverage(need(KE / f"{top}.gds"), top, cell, fresh)
    ok, reason = check_coverage(cov_now, fresh)
    assert ok, reason
    built = json.loads(need(KE / f"{cell}.coverage.json").read_text())
    key = lambda c: {(p["our_edge"], p["group"], p["row"]) for p in c["pairs"]}  # noqa: E731
    assert key(built) == key(cov_now)
    assert len(key(built)) == 2 * len(fresh["groups"]) * len(ROWS)
    ok, reason = check_coverage(built, fresh)
    assert ok, reason


def test_coverage_with_a_pair_removed_fails(fresh):
    built = json.loads(need(KE / f"{CELL}.coverage.json").read_text())
    for i in (0, len(built["pairs"]) // 2, len(built["pairs"]) - 1):
        damaged = copy.deepcopy(built)
        gone = damaged["pairs"].pop(i)
        ok, reason = check_coverage(damaged, fresh)
        assert not ok
        assert "/".join((gone["our_edge"], gone["group"], gone["row"])) in reason


def test_coverage_of_a_new_group_fails(fresh):
    built = json.loads(need(KE / f"{CELL}.coverage.json").read_text())
    more = copy.deepcopy(fresh)
    more["groups"].append({"id": "g999", "rep": "planted:L", "rep_width": 480, "members": ["planted:L"]})
    ok, reason = check_coverage(built, more)
    assert not ok and "g999" in reason


def test_array_without_a_group_fails(tmp_path, fresh):
    """Remove from a copy of the array every kit cell with an edge in one group."""
    top = f"{CELL}_kitedges"
    ly = db.Layout()
    ly.read(str(need(KE / f"{top}.gds")))
    gone = fresh["groups"][len(fresh["groups"]) // 2]
    cells = {m.split(":")[0] for m in gone["members"]}
    removed = 0
    for inst in list(ly.cell(top).each_inst()):
        if ly.cell(inst.cell_index).name in cells:
            inst.delete()
            removed += 1
    assert removed >= len(ROWS)
    out = tmp_path / f"{top}.gds"
    ly.write(str(out))
    cov = coverage(out, top, CELL, fresh)
    ok, _ = check_coverage(cov, fresh)
    assert not ok
    assert {(s, gone["id"], r) for s in ("L", "R") for r in ROWS} <= set(missing_pairs(cov, fresh))


def test_coverage_cannot_run_fails(tmp_path, fresh):
    ok, _ = check_coverage({}, fresh)
    assert not ok
    with pytest.raises((OSError, RuntimeError, ValueError)):
        coverage(tmp_path / "none.gds", "none", CELL, fresh)


# -- the grouping ---------------------------------------------------------------------------------
def test_reach_is_the_largest_listed_rule(rules):
    R, rule = edges.reach(rules)
    vals = {n: rules.dbu(n) for n in edges.REACH_RULES}
    assert R == max(vals.values()) == rules.dbu(rule)
    # spacing / enclosure rules only: no width, area, maximum distance or condition parameter
    widths_areas = ("Act_a", "Gat_a", "Cnt_a", "pSD_a", "NW_a", "M1_a", "V1_a", "Mn_a",
                    "Act_d", "Act_e", "Gat_e", "pSD_k", "pSD_l", "M1_d", "Mn_d")
    assert not set(widths_areas) & set(edges.REACH_RULES)
    for n in edges.REACH_RULES:
        assert not n.startswith("LU") and not re.search(r"_(cr|w|nr|l|min)$", n), n
    for n in ("Act_b", "Gat_b", "Cnt_b", "M1_b", "V1_b", "Mn_b", "pSD_b", "NW_b", "NW_b1"):
        assert n in edges.REACH_RULES


def test_reach_follows_the_table():
    class Table:
        def __init__(self, vals):
            self.vals = vals

        def dbu(self, name):
            return self.vals[name]

        def um(self, name):
            return self.vals[name] / 1000

    base = {n: 100 for n in edges.REACH_RULES}
    assert edges.reach(Table({**base, "M1_b": 2500})) == (2500, "M1_b")
    assert edges.reach(Table({**base, "pSD_j": 700})) == (700, "pSD_j")
    with pytest.raises(KeyError):
        edges.reach(Table({k: v for k, v in base.items() if k != "Act_b"}))


def test_profile_layers(kit_setup, rules):
    _, _, layers, _, _ = kit_setup
    for name in edges.NAMED_LAYERS:
        assert rules.kit_layer(name) in layers
    assert (8, 2) not in layers and (189, 4) not in layers
    # every polygon layer of the deck that a kit cell draws, pins aside
    ly = kit_setup[0]
    deck = edges.deck_polygon_layers(rules)
    for li in ly.layer_indexes():
        ld = (ly.get_info(li).layer, ly.get_info(li).datatype)
        if ld in deck and not deck[ld].endswith("_pin"):
            assert ld in layers, ld


def test_kit_cells_are_the_lef_macros(kit_setup):
    ly = kit_setup[0]
    macros = re.findall(r"^MACRO\s+(\S+)", kit.stdcell_lef().read_text(), re.M)
    assert edges.kit_cell_names(ly) == sorted(macros)
    assert len(kit_setup[3]) == 2 * len(macros)


def _clip(ly, cell, ld, side, R):
    """The edge band of one layer, made here: clip in cell coordinates, then mirror a right edge."""
    li = ly.find_layer(*ld)
    reg = db.Region(ly.cell(cell).begin_shapes_rec(li)) if li is not None else db.Region()
    w = edges.boundary(ly, ly.cell(cell)).width()
    big = 10 ** 7
    if side == "L":
        return (reg & db.Region(db.Box(-big, -big, R, big))).merged()
    return (reg & db.Region(db.Box(w - R, -big, big, big))).transformed(db.Trans(db.Trans.M90, w, 0)).merged()


def _differ(ly, e1, e2, layers, R) -> bool:
    for ld in layers:
        a = _clip(ly, *e1.split(":")[:1], ld, e1.split(":")[1], R)
        b = _clip(ly, *e2.split(":")[:1], ld, e2.split(":")[1], R)
        if a.area() != b.area() or a.bbox() != b.bbox() or not (a ^ b).is_empty():
            return True
    return False


def test_different_edges_in_different_groups(kit_setup):
    ly, R, layers, _, groups = kit_setup
    gmap = {m: g.gid for g in groups for m in g.members}
    a, b = f"{KIT_A}:L", f"{KIT_B}:L"
    assert _differ(ly, a, b, layers, R)
    assert gmap[a] != gmap[b]
    # every member equals its group's first member; group representatives all differ
    for g in groups:
        for m in g.members[1:]:
            assert not _differ(ly, g.members[0], m, layers, R), (g.gid, m)
    firsts = [g.members[0] for g in groups]
    for i, x in enumerate(firsts):
        for y in firsts[i + 1:]:
            assert _differ(ly, x, y, layers, R), (x, y)


def _mirrored_copy(ly, name) -> db.Cell:
    c = ly.cell(name)
    w = edges.boundary(ly, c).width()
    m = ly.create_cell(f"{name}_mirror")
    for li in ly.layer_indexes():
        m.shapes(li).insert(db.Region(c.begin_shapes_rec(li)).transformed(db.Trans(db.Trans.M90, w, 0)))
    return m


def test_mirrored_edges_share_a_group(kit_setup):
    """A kit cell mirrored in x: its left edge lands in the group of the original's right edge
    and the other way round; a cell equal to its own mirror has both edges in one group."""
    _, R, layers, _, groups = kit_setup
    ly = edges.read_kit()
    gmap = {m: g.gid for g in groups for m in g.members}
    symmetric = 0
    for name in edges.kit_cell_names(ly):
        m = _mirrored_copy(ly, name)
        ml, mr = edges.cell_edges(ly, m, layers, R)
        assert edges.classify(ml, groups) == gmap[f"{name}:R"], name
        assert edges.classify(mr, groups) == gmap[f"{name}:L"], name
        same = all((db.Region(ly.cell(name).begin_shapes_rec(ly.find_layer(*ld)))
                    ^ db.Region(m.begin_shapes_rec(ly.find_layer(*ld)))).is_empty()
                   for ld in layers if ly.find_layer(*ld) is not None)
        if same:
            symmetric += 1
            assert gmap[f"{name}:L"] == gmap[f"{name}:R"], name
    assert symmetric >= 1     # the fill cells at least


def _move_one(ly, name, layers, inside: bool, R) -> tuple[str, db.Box]:
    """Move one Cont of a kit cell by 5 nm in x: inside the left band, or outside both bands."""
    c = ly.cell(name)
    w = edges.boundary(ly, c).width()
    li = ly.find_layer(*default_rules().kit_layer("Cont"))
    for s in c.shapes(li).each():
        b = s.bbox()
        if (inside and b.right + 5 < R) or (not inside and b.left >= R + 5 and b.right + 5 <= w - R - 5):
            s.transform(db.Trans(5, 0))
            return name, b
    raise AssertionError(f"{name}: no Cont to move ({'inside' if inside else 'outside'} the band)")


def test_shape_moved_inside_the_band_makes_a_new_group(kit_setup):
    _, R, layers, _, groups = kit_setup
    ly = edges.read_kit()
    gmap = {m: g.gid for g in groups for m in g.members}
    _move_one(ly, KIT_B, layers, True, R)
    left, right = edges.cell_edges(ly, ly.cell(KIT_B), layers, R)
    assert edges.classify(left, groups) is None
    regrouped = edges.group_edges(kit_setup[3] + [left])
    assert len(regrouped) == len(groups) + 1
    assert edges.classify(right, groups) == gmap[f"{KIT_B}:R"]


def test_shape_moved_outside_the_band_keeps_the_groups(kit_setup):
    ly0, R, layers, _, groups = kit_setup
    ly = edges.read_kit()
    gmap = {m: g.gid for g in groups for m in g.members}
    widest = max(edges.kit_cell_names(ly0), key=lambda n: (edges.boundary(ly0, ly0.cell(n)).width(), n))
    name, _ = _move_one(ly, widest, layers, False, R)
    left, right = edges.cell_edges(ly, ly.cell(name), layers, R)
    assert edges.classify(left, groups) == gmap[f"{name}:L"]
    assert edges.classify(right, groups) == gmap[f"{name}:R"]


# -- a planted DRC miss ---------------------------------------------------------------------------
SPACE_RULES = {"Activ": "Act_b", "GatPoly": "Gat_b", "Cont": "Cnt_b", "Metal1": "M1_b"}


def _tightest_junction(gds, top, cell, groups, rules):
    """The row-N junction with the least slack of a same-layer space rule across the shared edge:
    (slack nm, rule, junction, (cell, trans) left of the edge, (cell, trans) right of it).
    Only gaps across x (facing vertical edges) count."""
    ly = db.Layout()
    ly.read(str(gds))
    bl = ly.find_layer(189, 4)
    insts = {}
    for inst in ly.cell(top).each_inst():
        b = inst.bbox(bl)
        if b.bottom == 0:
            insts[b.left] = inst
            insts[b.right, "end"] = inst
    best = None
    for j in junctions(gds, top, cell, groups):
        if j["row"] != "N":
            continue
        a, b = insts[j["x"], "end"], insts[j["x"]]
        for lname, rule in SPACE_RULES.items():
            li = ly.find_layer(*rules.kit_layer(lname))
            if li is None:
                continue
            ra = db.Region(a.cell.begin_shapes_rec(li)).transformed(a.trans).merged()
            rb = db.Region(b.cell.begin_shapes_rec(li)).transformed(b.trans).merged()
            d = rules.dbu(rule)
            for ep in ra.separation_check(rb, d + 50, False, db.Metrics.Projection).each():
                gap = abs(ep.first.p1.x - ep.second.p1.x)
                if ep.first.dx() == 0 and gap > 0 and (best is None or gap - d < best[0]):
                    best = (gap - d, rule, j, (a.cell.name, a.trans), (b.cell.name, b.trans))
    return best


def _cutout(gds, top, a, b, kit_left: bool, push: int, out: Path) -> Path:
    """The two instances (cell, trans) of a junction, alone, the kit cell pushed `push` nm into ours."""
    ly = db.Layout()
    ly.read(str(gds))
    cut = ly.create_cell(f"{top}_cut")
    for k, (name, t) in enumerate((a, b)):
        if (k == 0) == kit_left:
            t = db.Trans(push if kit_left else -push, 0) * t
        cut.insert(db.CellInstArray(ly.cell(name).cell_index(), t))
    for c in list(ly.top_cells()):
        if c.cell_index() != cut.cell_index():
            c.prune_cell()
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out


def test_kit_cell_pushed_into_ours_fails_drc(tmp_path, fresh, rules):
    """At the array's tightest junction, the kit cell pushed into ours by one 5 nm step more
    than the slack fails the kit's DRC on that rule; the same two cells unpushed pass. (The
    slack is measured: where it is 0, the push is 5 nm.)"""
    top = f"{CELL}_kitedges"
    gds = need(KE / f"{top}.gds")
    best = _tightest_junction(gds, top, CELL, fresh, rules)
    assert best is not None, "no junction with a same-layer gap within 50 nm of its rule"
    slack, rule, j, a, b = best
    push = slack + 5
    kit_left = a[0] != CELL      # a: the instance left of the shared edge
    name = f"{top}_cut"
    cut = {p: _cutout(gds, top, a, b, kit_left, p, tmp_path / f"p{p}" / f"{name}.gds") for p in (0, push)}
    with ThreadPoolExecutor(max_workers=min(2, cores())) as ex:
        futs = {p: ex.submit(run_drc, g, name, g.parent / "drc") for p, g in cut.items()}
        res = {p: f.result() for p, f in futs.items()}
    assert res[0].ok, res[0].reason
    assert not res[push].ok and res[push].items, res[push].reason
    cat = rule.replace("_", ".")
    assert cat in res[push].items, (rule, res[push].items)
    # the item sits on the junction of the chosen kit edge
    cov = coverage(cut[0], name, CELL, fresh)
    found = [f for f in findings(res[push].lyrdb, cov) if f["rule"] == cat]
    assert found and all(f["kit_edge"] == j["kit_edge"] and f["distance_nm"] == 0 for f in found), found

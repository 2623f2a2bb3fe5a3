"""The fault list (tests/cases/faults.yaml): each fault damages a copy and its gate must
give the expected verdict. The list holds fault kinds: every cell fault runs on every cell of
cells/list.txt with its entries read from the cell's description, the library faults once.
Faults run as many at once as the cores read at run time (extract.faults.workers), each in its
own folder.

A fault marked ``expected_miss`` is reported as xfail while the gate still misses it, and fails
when the gate starts catching it (the list must then be updated). A fault that cannot run
(verdict ``error``) fails, whatever its marking."""
from __future__ import annotations

import dataclasses
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
import yaml

from cells.describe import SEQ_KINDS, cell_names, load, load_all
from conftest import BUILD, CELL, CELLS, ROOT, need
from extract import faults as F

FAULTS_FILE = ROOT / "tests" / "cases" / "faults.yaml"
SPEC = yaml.safe_load(FAULTS_FILE.read_text())
DESCS = load_all()
BY_NAME = {c.name: c for c in DESCS}
FAULTS = F.expand(SPEC, DESCS)
IDS = [f["id"] for f in FAULTS]


# every cell of the library's LEF and Liberty (the domino cells and the flops): the LEF gate
# checks the whole library file against every cell's layout
LIB_DESCS = DESCS + [load(n) for n in cell_names(kinds=SEQ_KINDS)]


def context(cell: str | None = CELL) -> F.Context:
    return F.context(BY_NAME[cell] if cell else None, LIB_DESCS, SPEC, BUILD, ROOT / "views")


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    for c in CELLS:
        need(BUILD / "gds" / f"{c}.gds")
    base = tmp_path_factory.mktemp("faults")
    ctxs = {c: context(c) for c in [*CELLS, None]}
    with ThreadPoolExecutor(max_workers=F.workers()) as ex:   # one run folder per fault
        futs = {f["id"]: ex.submit(F.run_fault, f, ctxs[f["cell"]], base / f["id"])
                for f in FAULTS}
        return {k: v.result() for k, v in futs.items()}


def test_descriptions_are_the_cell_list():
    assert [c.name for c in DESCS] == CELLS


def test_fault_list_is_complete():
    assert len(IDS) == len(set(IDS)), "duplicate fault ids"
    assert set(SPEC) == {"libname", "liberty_compare", "liberty_reader", "cell_faults",
                         "library_faults"}
    assert "cell" not in SPEC, "the fault list names no cell: it runs on every cell"
    kinds = {(f.get("damage") or {"kind": "none"})["kind"] for f in FAULTS}
    assert kinds >= {"none", "metal1_spacing", "activ_spacing", "remove_only_contact", "swap_labels",
                     "cut_inner_activ", "schematic_param", "subckt_port_swap", "lef_pin_shift",
                     "liberty_scale"}
    # every cell has every cell fault kind, and every description entry is used
    for c in CELLS:
        mine = [f for f in FAULTS if f["cell"] == c]
        assert {(f.get("damage") or {"kind": "none"})["kind"] for f in mine} >= \
            {"none", "metal1_spacing", "activ_spacing", *F.DESCRIPTION_ENTRY}, c
        assert not [f for f in mine if f.get("error")], [f["error"] for f in mine
                                                          if f.get("error")]
        for k in ("metal1_spacing", "activ_spacing"):   # just past the rule, and at the rule
            offs = {f["damage"]["offset_nm"] for f in mine
                    if (f.get("damage") or {}).get("kind") == k}
            assert offs == {-5, 0}, (c, k)
            for f in mine:
                if (f.get("damage") or {}).get("kind") == k:
                    assert (f["expect"] == "fail") == (f["damage"]["offset_nm"] < 0), f["id"]
                    assert f["expect"] == "pass" or f.get("expect_rule"), f["id"]
        # both sides of every size fault of the description
        sizes = {(f["damage"]["device"], f["damage"]["param"], f["damage"]["delta_nm"])
                 for f in mine if (f.get("damage") or {}).get("kind") == "schematic_param"}
        want = {(e["device"], e["param"], d) for e in BY_NAME[c].faults["size_faults"]
                for d in (5, -5)}
        assert sizes == want, c
        # the listed misses stay listed, beside the gate that catches the same fault
        misses = {f["id"] for f in mine if "expected_miss" in f}
        assert misses == {f"{c}.contact_removed_drc", f"{c}.port_swap_cell_lvs"}, misses
        assert {f"{c}.contact_removed_lvs", f"{c}.port_swap_parent_lvs"} <= {f["id"] for f in mine}
    gates = {f["gate"] for f in FAULTS}
    for g in gates:  # every gate has its control (on every cell for a cell gate)
        owners = {f["cell"] for f in FAULTS if f["gate"] == g}
        for o in owners:
            assert any(f["gate"] == g and f["cell"] == o and not f.get("damage")
                       and f["expect"] == "pass" for f in FAULTS), (g, o)
    for f in FAULTS:
        assert f["expect"] in ("pass", "fail"), f["id"]
        if "expected_miss" in f:
            assert f["expect"] == "fail" and f["expected_miss"].strip(), f["id"]


def test_entries_come_from_the_description():
    """Each fault damages what the cell's description names."""
    for c in DESCS:
        fl = c.faults
        got = {f["id"].split(".", 1)[1]: f["damage"] for f in FAULTS
               if f["cell"] == c.name and f.get("damage")}
        assert got["contact_removed_lvs"]["pin"] == fl["contact_removed"]
        assert got["contact_removed_drc"]["pin"] == fl["contact_removed"]
        assert [got["label_swap"]["a"], got["label_swap"]["b"]] == list(fl["label_swap"])
        assert got["inner_node_cut"]["net"] == fl["inner_cut"]
        for k in ("port_swap_cell_lvs", "port_swap_parent_lvs"):
            assert [got[k]["a"], got[k]["b"]] == list(fl["port_swap"])
        for k in ("lef_pin_moved_off", "lef_pin_5nm_right", "lef_pin_5nm_left"):
            assert got[k]["pin"] == fl["lef_pin"]
    # this cell's entries, as its description holds them
    c = BY_NAME[CELL]
    assert c.faults["label_swap"] == ["A1", "B1"] and c.faults["inner_cut"] == "n1"


def test_description_without_an_entry_gives_a_fault_that_cannot_run(tmp_path):
    c = BY_NAME[CELL]
    for key in ("inner_cut", "label_swap", "size_faults"):
        bad = dataclasses.replace(c, faults={k: v for k, v in c.faults.items() if k != key})
        fs = [f for f in F.expand(SPEC, [bad]) if f.get("error")]
        assert fs and all(key in f["error"] for f in fs), key
        r = F.run_fault(fs[0], context(), tmp_path / key)
        assert r.verdict == "error" and key in r.reason


def test_inner_cut_finds_the_named_node_between_its_gates(tmp_path):
    """Every inner net of every stack: the region cut is the one between the gates of the two
    stack inputs around it (their gate pins traced in the layout), and no two nets share one.
    A dual-rail cell's inner net named by its faults entry is cut between the gates of two of
    the devices on it."""
    import klayout.db as kdb
    for c in DESCS:
        gds = need(BUILD / "gds" / f"{c.name}.gds")
        ly, top = F._load(gds, c.name)
        seen = set()
        todo = [(net, [st.inputs[k], st.inputs[k + 1]]) for st in c.network
                for k, net in enumerate(st.inner)]
        if not c.network:
            net = c.faults["inner_cut"]
            on = {d.input for d in c.eval_devices if net in (d.top, d.bottom)}
            todo = [(net, on)]
        for net, want in todo:
            d = F.cut_inner_activ(gds, c.name, tmp_path / f"{c.name}_{net}.gds", c, net)
            if c.network:
                assert d["between"] == want
            else:
                assert set(d["between"]) <= want and len(set(d["between"])) == 2
            reg = kdb.Box(*d["inner_region_nm"])
            for p in d["between"]:
                g = F.pin_gates(ly, top, p)
                assert g.interacting(kdb.Region(reg).sized(1)).count() == 1, (net, p)
            assert tuple(d["inner_region_nm"]) not in seen
            seen.add(tuple(d["inner_region_nm"]))
            cut = kdb.Box(*d["cut_nm"])
            inside = ((reg.left < cut.left and cut.right < reg.right)
                      or (reg.bottom < cut.bottom and cut.top < reg.top))
            assert inside  # inside, between gates
    c = BY_NAME[CELL]
    with pytest.raises(F.DamageError):
        F.cut_inner_activ(need(BUILD / "gds" / f"{CELL}.gds"), CELL, tmp_path / "x.gds", c,
                          c.dynamic)


def _extracted_devices(cir: Path) -> list[tuple[str, set[str]]]:
    """(gate net, {source/drain nets}) of every MOS device of the netlist the kit's LVS
    extracted (``<stem>_extracted.cir``), continuation lines joined."""
    text = cir.read_text().replace("\n+", " ")
    out = []
    for ln in text.splitlines():
        t = ln.split()
        if t and t[0].upper().startswith("M") and len(t) >= 5:
            d, g, s = (x.replace("\\", "") for x in t[1:4])
            out.append((g, {d, s}))
    return out


def test_inner_cut_opens_the_whole_net(tmp_path):
    """The inner cut opens the named net: in the netlist that the kit's LVS extracts from the
    damaged layout, no device gated by the input whose devices the cut takes off the net
    (``isolated``, or the first of ``between`` for a cut between two gates) shares a
    source/drain net with a device of another input that was on the net (for every finger:
    the dual-rail cell's inner net is held by a two-finger device, whose fingers each lie on
    their own Activ region of the net), where the undamaged layout's netlist has them share
    one. Pairs of inputs whose devices the description also joins on another net are not
    judged (they share that net after the cut as before)."""
    from signoff.lvs import run_lvs
    for c in DESCS:
        gds = need(BUILD / "gds" / f"{c.name}.gds")
        net = c.faults["inner_cut"]
        d = F.cut_inner_activ(gds, c.name, tmp_path / f"{c.name}_cut.gds", c, net)
        iso = d.get("isolated", d["between"][0])
        nets_of = {}                        # input -> the description's nets of its devices
        for e in c.eval_devices:
            nets_of.setdefault(e.input, set()).update({e.top, e.bottom})
        others = sorted({e.input for e in c.eval_devices if net in (e.top, e.bottom)} - {iso})
        others = [q for q in others if not (nets_of[iso] & nets_of[q]) - {net}]
        assert d["between"][1] in others, (c.name, d)
        for tag, layout in (("before", gds), ("after", tmp_path / f"{c.name}_cut.gds")):
            run = tmp_path / f"{c.name}_{tag}"
            run_lvs(layout, c.name, c.schematic, run)   # its verdict is the fault test's
            devs = _extracted_devices(need(run / f"{layout.stem}_extracted.cir"))
            mine = set().union(*[sd for g, sd in devs if g == iso])
            assert mine, (c.name, tag, iso)
            for q in others:
                theirs = set().union(*[sd for g, sd in devs if g == q])
                shared = mine & theirs - {"VSS", "VDD"}
                if tag == "before":
                    assert shared, (c.name, iso, q)     # the net joins them before the cut
                else:
                    assert not shared, (c.name, iso, q, shared)


def test_workers_read_at_run_time(monkeypatch):
    import os
    monkeypatch.delenv("IDOM_JOBS", raising=False)
    assert F.workers() == len(os.sched_getaffinity(0))
    monkeypatch.setenv("IDOM_JOBS", "1")
    assert F.workers() == 1


@pytest.mark.parametrize("fid", IDS)
def test_fault(results, fid):
    f = next(x for x in FAULTS if x["id"] == fid)
    r = results[fid]
    info = {k: v for k, v in r.details.items() if k != "traceback"}
    assert r.verdict in ("pass", "fail"), \
        f"{fid}: could not run: {r.reason}\n{r.details.get('traceback', '')}"
    if "expected_miss" in f:
        if r.verdict != f["expect"]:
            pytest.xfail(f"expected miss: {f['expected_miss']}")
        pytest.fail(f"{fid} is now caught by {f['gate']}: remove its expected_miss")
    assert r.verdict == f["expect"], f"{fid}: {f['gate']} gave {r.verdict}: {r.reason} {info}"


# -- the runner itself: damaged or missing inputs never count as a catch ------------------------
def test_missing_layout_is_an_error(tmp_path):
    ctx = context()
    ctx.gds = tmp_path / "none.gds"
    r = F.run_fault({"id": "x", "gate": "drc"}, ctx, tmp_path / "r")
    assert r.verdict == "error"
    r = F.run_fault({"id": "y", "gate": "lvs", "damage": {"kind": "swap_labels", "a": "A1",
                                                          "b": "B1"}}, ctx, tmp_path / "r2")
    assert r.verdict == "error"


def test_unknown_damage_and_gate_are_errors(tmp_path):
    ctx = context()
    assert F.run_fault({"id": "x", "gate": "lvs", "damage": {"kind": "nokit"}}, ctx,
                       tmp_path / "a").verdict == "error"
    assert F.run_fault({"id": "y", "gate": "nokit"}, ctx, tmp_path / "b").verdict == "error"


def test_damage_that_finds_nothing_is_an_error(tmp_path):
    ctx = context()
    need(ctx.gds)
    r = F.run_fault({"id": "x", "gate": "lvs", "damage": {"kind": "swap_labels", "a": "A1",
                                                          "b": "NOPIN"}}, ctx, tmp_path / "a")
    assert r.verdict == "error"
    r = F.run_fault({"id": "y", "gate": "lvs", "damage": {"kind": "schematic_param",
                                                          "device": "MNnone", "param": "w",
                                                          "delta_nm": 5}}, ctx, tmp_path / "b")
    assert r.verdict == "error"
    r = F.run_fault({"id": "z", "gate": "lvs", "damage": {"kind": "cut_inner_activ",
                                                          "net": "nonet"}}, ctx, tmp_path / "c")
    assert r.verdict == "error" and "nonet" in r.reason
    # a cell gate without a cell (the library's context) cannot run
    r = F.run_fault({"id": "w", "gate": "lvs"}, context(None), tmp_path / "d")
    assert r.verdict == "error"


def test_gate_result_without_verdict_is_an_error():
    with pytest.raises(F.DamageError):
        F._verdict_of(object())
    assert F._verdict_of([]) == ("pass", "")
    assert F._verdict_of(["x"])[0] == "fail"


@pytest.mark.parametrize("layer,rname", [("Metal1", "M1_b"), ("Activ", "Act_b")])
@pytest.mark.parametrize("cell", CELLS)
def test_spacing_damage_geometry(tmp_path, layer, rname, cell):
    """The spacing damage leaves exactly the asked distance: rule - 5 and rule."""
    import klayout.db as kdb
    from pdk.rules import default_rules
    rule = default_rules().dbu(rname)
    gds = need(BUILD / "gds" / f"{cell}.gds")
    for off in (-5, 0):
        out = tmp_path / f"s{off}.gds"
        d = F.layer_spacing(gds, cell, out, layer, rule + off, rule)
        assert d["space_nm"] == rule + off
        box = kdb.Box(*d["added_nm"])
        b = kdb.Box(*d["b"])
        assert b.left - box.right == rule + off
        assert box.right > box.left  # the damage changed the layout


def test_liberty_damage_changes_one_delay_only(tmp_path):
    lib = tmp_path / "x.lib"
    lib.write_text('library (x) {\n cell (c) { pin (Y) { timing () { cell_rise (t) {\n'
                   '  index_1 ("0.1, 0.2");\n  index_2 ("1, 2");\n  values ( \\\n'
                   '    "0.01, 0.02", \\\n    "0.03, 0.04" \\\n  );\n } } } }\n}\n')
    d = F.liberty_scale(lib, tmp_path / "y.lib", 0.5)
    old, new = lib.read_text(), (tmp_path / "y.lib").read_text()
    assert d["was"] == 0.03 and d["now"] == 0.015
    assert old.replace('"0.03, 0.04"', '"0.015, 0.04"') == new
    with pytest.raises(F.DamageError):
        F.liberty_scale(_no_rise(tmp_path), tmp_path / "z.lib", 0.5)


def _no_rise(tmp_path: Path) -> Path:
    p = tmp_path / "norise.lib"
    p.write_text("library (x) { cell (c) { } }\n")
    return p


def test_lvs_that_could_not_run_is_never_a_catch(tmp_path):
    from signoff.lvs import LvsResult
    log = tmp_path / "x.log"
    mism = "2026 : ERROR : Netlists don't match\n"
    log.write_text(mism)
    assert F._lvs_verdict(LvsResult(ok=False, reason="mismatch", log=log, returncode=0))[0] == "fail"
    assert F._lvs_verdict(LvsResult(ok=True, reason="netlists match", log=log, returncode=0))[0] == "pass"
    bad = {
        "no log": LvsResult(ok=False, reason="kit missing", log=None, returncode=None),
        "exit 1": LvsResult(ok=False, reason="exit 1", log=log, returncode=1),
    }
    other = tmp_path / "y.log"
    other.write_text("ERROR : netlist file not found\n" + mism)
    bad["other error"] = LvsResult(ok=False, reason="err", log=other, returncode=0)
    nomism = tmp_path / "z.log"
    nomism.write_text("crashed half way\n")
    bad["no mismatch line"] = LvsResult(ok=False, reason="no match line", log=nomism, returncode=0)
    for k, r in bad.items():
        with pytest.raises(F.DamageError):
            F._lvs_verdict(r)
            pytest.fail(k)


def test_drc_fail_without_violation_is_never_a_catch():
    from signoff.drc import DrcResult
    assert F._drc_verdict(DrcResult(ok=False, reason="1 violation", items={"M1.b": 1}))[0] == "fail"
    assert F._drc_verdict(DrcResult(ok=True, reason="clean"))[0] == "pass"
    with pytest.raises(F.DamageError):
        F._drc_verdict(DrcResult(ok=False, reason="report missing"))

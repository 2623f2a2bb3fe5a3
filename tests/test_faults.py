"""The fixed fault list (tests/cases/faults.yaml): each fault damages a copy and its gate must
give the expected verdict. Faults run three at a time, each in its own folder.

A fault marked ``expected_miss`` is reported as xfail while the gate still misses it, and fails
when the gate starts catching it (the list must then be updated). A fault that cannot run
(verdict ``error``) fails, whatever its marking."""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
import yaml

from conftest import BUILD, CELL, ROOT, need
from extract import faults as F

FAULTS_FILE = ROOT / "tests" / "cases" / "faults.yaml"
SPEC = yaml.safe_load(FAULTS_FILE.read_text())
FAULTS = SPEC["faults"]
IDS = [f["id"] for f in FAULTS]


def context() -> F.Context:
    return F.Context(cell=SPEC["cell"], gds=BUILD / "gds" / f"{SPEC['cell']}.gds",
                     cdl=ROOT / "cells" / SPEC["cell"] / f"{SPEC['cell']}.cdl",
                     lef=BUILD / "lef" / f"{SPEC['libname']}.lef", views=ROOT / "views",
                     build=BUILD, liberty_compare=SPEC.get("liberty_compare"),
                     liberty_reader=SPEC.get("liberty_reader"),
                     libname=SPEC["libname"])


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    need(BUILD / "gds" / f"{CELL}.gds")
    base = tmp_path_factory.mktemp("faults")
    ctx = context()
    with ThreadPoolExecutor(max_workers=3) as ex:   # at most three runs at once
        futs = {f["id"]: ex.submit(F.run_fault, f, ctx, base / f["id"]) for f in FAULTS}
        return {k: v.result() for k, v in futs.items()}


def test_fault_list_is_complete():
    assert len(IDS) == len(set(IDS)), "duplicate fault ids"
    kinds = {(f.get("damage") or {"kind": "none"})["kind"] for f in FAULTS}
    assert kinds >= {"none", "metal1_spacing", "activ_spacing", "remove_only_contact", "swap_labels",
                     "cut_inner_activ", "schematic_param", "subckt_port_swap", "lef_pin_shift",
                     "liberty_scale"}
    for k in ("metal1_spacing", "activ_spacing"):   # just past the rule, and at the rule
        offs = {f["damage"]["offset_nm"] for f in FAULTS
                if (f.get("damage") or {}).get("kind") == k}
        assert offs == {-5, 0}, k
        for f in FAULTS:
            if (f.get("damage") or {}).get("kind") == k:
                assert (f["expect"] == "fail") == (f["damage"]["offset_nm"] < 0), f["id"]
                assert f["expect"] == "pass" or f.get("expect_rule"), f["id"]
    gates = {f["gate"] for f in FAULTS}
    for g in gates:  # every gate has its control
        assert any(f["gate"] == g and not f.get("damage") and f["expect"] == "pass"
                   for f in FAULTS), g
    for f in FAULTS:
        assert f["expect"] in ("pass", "fail"), f["id"]
        if "expected_miss" in f:
            assert f["expect"] == "fail" and f["expected_miss"].strip(), f["id"]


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


def test_gate_result_without_verdict_is_an_error():
    with pytest.raises(F.DamageError):
        F._verdict_of(object())
    assert F._verdict_of([]) == ("pass", "")
    assert F._verdict_of(["x"])[0] == "fail"


@pytest.mark.parametrize("layer,rname", [("Metal1", "M1_b"), ("Activ", "Act_b")])
def test_spacing_damage_geometry(tmp_path, layer, rname):
    """The spacing damage leaves exactly the asked distance: rule - 5 and rule."""
    import klayout.db as kdb
    from pdk.rules import default_rules
    rule = default_rules().dbu(rname)
    gds = need(BUILD / "gds" / f"{CELL}.gds")
    for off in (-5, 0):
        out = tmp_path / f"s{off}.gds"
        d = F.layer_spacing(gds, CELL, out, layer, rule + off, rule)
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

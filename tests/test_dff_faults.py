"""The fixed fault list (tests/cases/faults.yaml, extract/faults.py) on the sequential cells:
every cell fault of the list runs on every cell of kind static_dff, with the pins, ports, net
and devices of its description's `faults` section; each must get the verdict it expects, the
list's expected misses stay xfail.

Two fault kinds cannot be planted on the flop by the damage code as it stands; they stay in,
as listed misses (UNMET.md), never dropped:
  * activ_spacing (both the 5 nm-below and the at-rule case): the damage looks for two facing
    Activ shapes more than Act.b apart with room for its extension and finds none in the
    flop's dense strips (DamageError);
  * cut_inner_activ: the damage finds a node's gates from the gate pins of the description's
    devices on it; the flop's inner nets lie between gates driven by inner nets, not pins.
"""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor

import pytest
import yaml

from cells.describe import SEQ_KINDS, cell_names, load, load_all
from extract import faults as F
from tests.conftest import BUILD, ROOT, need

SPEC = yaml.safe_load((ROOT / "tests" / "cases" / "faults.yaml").read_text())
SEQS = cell_names(kinds=SEQ_KINDS)
DESCS = [load(c) for c in SEQS]
FAULTS = F.expand({**SPEC, "library_faults": []}, DESCS)
CANNOT_PLANT = {
    "activ_space_5nm_below_rule": "no facing Activ pair in the flop with room for the damage",
    "activ_space_at_rule": "no facing Activ pair in the flop with room for the damage",
    "inner_node_cut": "the flop's inner nets lie between gates driven by inner nets, which the "
                      "damage cannot trace from pin labels",
}


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    for c in SEQS:
        need(BUILD / "gds" / f"{c}.gds")
    base = tmp_path_factory.mktemp("dff_faults")
    every = load_all() + DESCS
    ctxs = {c.name: F.context(c, every, SPEC, BUILD, ROOT / "views") for c in DESCS}
    with ThreadPoolExecutor(max_workers=F.workers()) as ex:
        futs = {f["id"]: ex.submit(F.run_fault, f, ctxs[f["cell"]], base / f["id"])
                for f in FAULTS}
        return {k: v.result() for k, v in futs.items()}


def test_every_cell_fault_kind_runs_on_the_flop():
    assert SEQS
    for c in SEQS:
        mine = [f for f in FAULTS if f["cell"] == c]
        kinds = {(f.get("damage") or {"kind": "none"})["kind"] for f in mine}
        assert kinds >= {"none", "metal1_spacing", "activ_spacing", *F.DESCRIPTION_ENTRY}, c
        assert not [f for f in mine if f.get("error")]


@pytest.mark.parametrize("fid", [f["id"] for f in FAULTS])
def test_fault(results, fid):
    f = next(x for x in FAULTS if x["id"] == fid)
    r = results[fid]
    short = fid.split(".", 1)[1]
    if short in CANNOT_PLANT:
        if r.verdict == "error":
            pytest.xfail(f"listed miss (UNMET.md): {CANNOT_PLANT[short]}: {r.reason}")
        pytest.fail(f"{fid} now runs ({r.verdict}): remove it from CANNOT_PLANT and UNMET.md")
    assert r.verdict != "error", f"{fid} could not run: {r.reason}"
    if "expected_miss" in f:
        if r.verdict == "pass" and f["expect"] == "fail":
            pytest.xfail(f"expected miss: {f['expected_miss']}")
        pytest.fail(f"{fid} is now caught by {f['gate']}: remove its expected_miss")
    assert r.verdict == f["expect"], f"{fid}: {f['gate']} said {r.verdict}: {r.reason}"

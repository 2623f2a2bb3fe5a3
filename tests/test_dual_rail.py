"""The dual-rail description (cells/describe.py, kind domino_dual_rail) and the structure check
(extract/structure.py) on a dual-rail schematic: the library's dual-rail cell and planted
single faults of copies of its description and schematic, each failing what it must and only
that, on one rail while the other passes."""
from __future__ import annotations

import copy
import re
from pathlib import Path

import pytest
import yaml

from cells.describe import DescriptionError, load
from conftest import CELLS, ROOT
from extract import structure

DUAL = [c for c in CELLS if load(c).kind == "domino_dual_rail"]


def test_library_has_a_dual_rail_cell():
    assert DUAL, "no domino_dual_rail cell in cells/list.txt"


CELL = DUAL[0] if DUAL else None
CDL = ROOT / "cells" / f"{CELL}" / f"{CELL}.cdl"
YAML = ROOT / "cells" / f"{CELL}" / "cell.yaml"


def _raw() -> dict:
    return yaml.safe_load(YAML.read_text())


def _load_copy(d: dict, tmp_path: Path):
    (tmp_path / CELL).mkdir(parents=True, exist_ok=True)
    (tmp_path / CELL / "cell.yaml").write_text(yaml.safe_dump(d, sort_keys=False))
    return load(CELL, tmp_path)


# -- the description --------------------------------------------------------------------------
def test_rails_and_patterns():
    c = load(CELL)
    assert c.outputs == [p for p in c.port_order if p in c.outputs] and len(c.outputs) == 2
    assert c.output is None and c.dynamic is None and c.function is None
    with pytest.raises(DescriptionError):
        c.evaluate(c.pattern_bits(0))
    n_pairs = len(c.dual_rail)
    assert len(c.legal_patterns()) == 3 ** n_pairs
    assert len(c.complete_patterns()) == 2 ** n_pairs
    assert sorted(c.model_x_patterns()) == sorted(
        set(range(c.n_patterns)) - set(c.complete_patterns()))
    for k in c.complete_patterns():
        assert sum(c.evaluate_all(k).values()) == 1
        assert sum(c.evaluate_all(k, 0).values()) == 0
    for k in set(c.legal_patterns()) - set(c.complete_patterns()):
        assert sum(c.evaluate_all(k).values()) == 0
    for o in c.outputs:
        v = c.rail_cell(o)
        assert v.output == o and v.outputs == [o]
        assert set(v.roles) == {"precharge", "keeper", "foot", "inverter"}
        # a rail's charge-sharing patterns keep that rail's output 0, and some discharge the other
        assert all(not v.evaluate(v.pattern_bits(k)) for k in v.charge_sharing_patterns())
        for other in set(c.outputs) - {o}:
            assert any(c.evaluate_all(k)[other] for k in v.charge_sharing_patterns()), (o, other)
        assert v.clock_arc_states() and all(v.evaluate(s) for s in v.clock_arc_states())


# each damage of the description: (id, change, text the error must hold)
def _swap_functions(d):
    d["rails"][0]["function"], d["rails"][1]["function"] = (d["rails"][1]["function"],
                                                            d["rails"][0]["function"])


def _both_outputs_on_one_path(d):
    # a tree device of the second rail moved onto the first rail's dynamic node
    e = next(x for x in d["network"] if x["top"] == d["rails"][1]["dynamic"])
    e["top"] = d["rails"][0]["dynamic"]


def _pair_missing(d):
    d["input_rules"]["dual_rail"] = d["input_rules"]["dual_rail"][:1]


def _one_rail(d):
    d["rails"] = d["rails"][:1]


def _rail_data_arc_wrong(d):
    arcs = d["rails"][1]["char"]["data_arcs"]
    p = next(iter(arcs))
    arcs[p] = list(d["rails"][0]["char"]["data_arcs"][p])


def _keeper_state_other_rail(d):
    d["rails"][1]["char"]["keeper_state"] = list(d["rails"][0]["char"]["keeper_state"])


def _function_patterns_all(d):
    d["char"]["function_patterns"] = "all"


def _output_in_top_level(d):
    d["output"] = d["rails"][0]["output"]


def _device_on_no_path(d):
    e = d["network"][0]
    d["network"].append({"device": "MNextra", "input": e["input"], "top": e["top"],
                         "bottom": e["top"] + "_x"})


def _same_dynamic(d):
    d["rails"][1]["dynamic"] = d["rails"][0]["dynamic"]


DAMAGES = [
    ("functions_swapped", _swap_functions, "function gives"),
    ("tree_path_moved", _both_outputs_on_one_path, "function gives"),
    ("pair_missing", _pair_missing, "dual_rail must hold every data input"),
    ("one_rail", _one_rail, "has two rails"),
    ("rail_data_arc_wrong", _rail_data_arc_wrong, "does not follow"),
    ("keeper_state_other_rail", _keeper_state_other_rail, "keeper_state does not discharge"),
    ("function_patterns_not_complete", _function_patterns_all, "every complete pattern"),
    ("output_at_top_level", _output_in_top_level, "per rail"),
    ("device_on_no_path", _device_on_no_path, "lies on no pull-down path"),
    ("same_dynamic_node", _same_dynamic, "dynamic nodes"),
]


@pytest.mark.parametrize("case", DAMAGES, ids=[x[0] for x in DAMAGES])
def test_damaged_dual_rail_description_is_refused(case, tmp_path):
    name, damage, why = case
    d = copy.deepcopy(_raw())
    damage(d)
    assert d != _raw(), name
    with pytest.raises(DescriptionError) as e:
        _load_copy(d, tmp_path)
    assert why in str(e.value), str(e.value)


def test_undamaged_copy_loads(tmp_path):
    c = _load_copy(copy.deepcopy(_raw()), tmp_path)
    assert c.outputs == load(CELL).outputs


# -- the structure check -----------------------------------------------------------------------
def failing(r):
    return {v.term for v in r.verdicts if not v.ok}


def check_text(text: str, tmp_path: Path) -> structure.Result:
    p = tmp_path / "mut.cdl"
    p.write_text(text)
    return structure.run(p, YAML, CELL)


def test_schematic_passes_with_both_rails():
    c = load(CELL)
    r = structure.run(CDL, YAML, CELL)
    assert r.ok, r.text()
    for rail in c.rails:
        assert r.nets[f"{structure.DYNAMIC_NODE}:{rail.output}"] == rail.dynamic
    assert r.nets[structure.FOOT_NODE] == c.foot_net
    assert structure.DYNAMIC_NODE not in r.nets      # no single dynamic node for two rails


def _dev_line(c, name):
    return rf"^{re.escape(name)} "


def _cases():
    c = load(CELL)
    r0, r1 = c.rails
    e = next(d for d in c.devices if d.top == r1.dynamic)
    ports = " ".join(c.port_order)
    swapped = " ".join({r0.output: r1.output, r1.output: r0.output}.get(p, p)
                       for p in c.port_order)
    return [
        # one rail's keeper gated by the clock: keeper fails, the other rail's keeper passes
        ("second_keeper_gate_clk",
         [(rf"^({r1.keeper[0]} \S+ ){r1.output} ", rf"\g<1>{c.clock} ")], {"keeper"}),
        # the second rail's inverter NMOS gate off its dynamic node
        ("second_inverter_nmos_gate_vss",
         [(rf"^({r1.inverter[1]} \S+ ){r1.dynamic} ", rf"\g<1>{c.ground} ")],
         {"inverter", "devices"}),
        # a tree device of the second rail gated by the other input of its pair: only that
        # rail's function changes
        ("second_rail_device_gate_swapped",
         [(rf"^({e.name} \S+ ){e.input} ",
           rf"\g<1>{next(p for g in c.dual_rail if e.input in g for p in g if p != e.input)} ")],
         {"evaluation"}),
        # a device joining the two dynamic nodes
        ("dynamic_nodes_joined",
         [(r"^\.ENDS", f"MNj {r0.dynamic} {c.inputs[0]} {r1.dynamic} {c.ground} sg13_lv_nmos "
                       f"m=1 w=960.00n l=130.00n ng=1\n.ENDS")], {"evaluation"}),
        # the outputs exchanged on the .SUBCKT line: the port order differs
        ("outputs_swapped_on_subckt_line",
         [(rf"^(\.SUBCKT {CELL} ){re.escape(ports)}", rf"\g<1>{swapped}")], {"ports"}),
    ]


@pytest.mark.parametrize("case", _cases(), ids=[x[0] for x in _cases()])
def test_planted_dual_rail_fault_fails_its_terms_only(case, tmp_path):
    name, edits, want = case
    text = CDL.read_text()
    for pat, rep in edits:
        new, n = re.subn(pat, rep, text, count=1, flags=re.M)
        assert n == 1, (name, pat)
        text = new
    r = check_text(text, tmp_path)
    assert failing(r) == want, r.text()


def test_port_order_judged_on_single_rail_cell_too(tmp_path):
    """The 'ports' term reads the order: two inputs exchanged on the .SUBCKT line fail it."""
    c = load(CELLS[0])
    cdl = ROOT / "cells" / c.name / f"{c.name}.cdl"
    a, b = c.inputs[:2]
    text = re.sub(rf"^(\.SUBCKT {c.name} ){a} {b} ", rf"\g<1>{b} {a} ", cdl.read_text(),
                  count=1, flags=re.M)
    assert text != cdl.read_text()
    p = tmp_path / "x.cdl"
    p.write_text(text)
    r = structure.run(p, c, c.name)
    assert failing(r) == {"ports"}, r.text()


def test_smoke_cycles_cover_every_output():
    """The extraction's smoke transient runs each output's clock-arc states and one legal
    pattern that keeps every output low, and samples every output."""
    from extract import smoke
    c = load(CELL)
    cyc = smoke.cycles(c)
    for v in c.rail_cells():
        assert all(s in cyc for s in v.clock_arc_states()), v.output
    assert not any(c.evaluate_all(cyc[1]).values()) and c.legal(cyc[1])
    assert sum(cyc[1].values()) == max(sum(c.pattern_bits(k).values()) for k in c.legal_patterns()
                                       if not any(c.evaluate_all(k).values()))


# -- the dual-rail generator (pcells/dual_rail.py): what it draws and what it refuses --------
def _variant(**kw):
    import dataclasses
    return dataclasses.replace(load(CELL), **kw)


def test_generator_draws_the_cell_on_the_site_grid():
    from pcells.dual_rail import dual_rail_shapes
    from pdk.template import SITE
    s, w = dual_rail_shapes(load(CELL))
    assert w > 0 and w % SITE == 0


def _fingers(n):
    import dataclasses
    c = load(CELL)
    low = [d for d in c.devices if d.bottom == c.foot_net]
    return [dataclasses.replace(d, fingers=n) if d is low[0] else d for d in c.devices]


def _b_fingers():
    import dataclasses
    c = load(CELL)
    top = next(d for d in c.devices if d.top in c.dynamic_nets)
    return [dataclasses.replace(d, fingers=2) if d is top else d for d in c.devices]


@pytest.mark.parametrize("what,kw,why", [
    ("kind", lambda: {"kind": "domino_footed"}, "is not domino_dual_rail"),
    ("nff_3", lambda: {"sizes": {**load(CELL).sizes, "nff": 3}}, "nff=3"),
    ("nfo_5", lambda: {"sizes": {**load(CELL).sizes, "nfo": 5}}, "nfo=5"),
    ("a_level_3_fingers", lambda: {"devices": _fingers(3)}, "fingers=3"),
    ("b_level_2_fingers", lambda: {"devices": _b_fingers()}, "fingers=2"),
    ("one_rail", lambda: {"rails": load(CELL).rails[:1]}, "rail(s); this generator draws two"),
    ("wn_below_rows", lambda: {"sizes": {**load(CELL).sizes, "Wn": 0.90}}, "Wn=0.9"),
], ids=lambda x: x if isinstance(x, str) else "")
def test_generator_refuses(what, kw, why):
    from pcells.dual_rail import dual_rail_shapes
    from pcells.geometry import ParamError
    with pytest.raises(ParamError) as e:
        dual_rail_shapes(_variant(**kw()))
    assert why in str(e.value), str(e.value)


def test_generator_draws_one_finger_everywhere():
    """The same description with one foot finger and one finger per A-level device draws a
    narrower cell (the counts are read, not assumed)."""
    import dataclasses
    from pcells.dual_rail import dual_rail_shapes
    c = load(CELL)
    _, w2 = dual_rail_shapes(c)
    one = [dataclasses.replace(d, fingers=1) for d in c.devices]
    _, w1 = dual_rail_shapes(_variant(sizes={**c.sizes, "nff": 1}, devices=one))
    assert 0 < w1 < w2

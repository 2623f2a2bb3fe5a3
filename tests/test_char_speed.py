"""The speed aim of char/compare.py (issue 6), on synthetic results, no ngspice.

speed_aim(c, char_dir, corner) reads <char_dir>/<corner>/<cell>/results.json and the kit
Liberty (here a small synthetic Liberty file, and the kit's own files for the real picks) and
judges: our worst data->output rise at table entry 1,1 <= 0.5 x the counterpart's worst arc
(largest cell_rise or cell_fall over every timing group of its output pin) AND our largest
data-pin Liberty capacitance (mean of the measured rise and fall, as char/liberty.py writes
`capacitance`) <= the counterpart's least input-pin `capacitance`.

Each term is tried on both sides of its limit (delay exactly at the limit passes, 1 ps over
fails; capacitance equal passes, 1 aF over fails), with one of several data pins over; the
worst/least picks follow swapped inputs; a missing results.json or pin raises.  The agreement
of UNMET.md with reports/speed.md is checked by unmet_disagreements (tested on planted texts
both ways) and then on the committed files.
"""
from __future__ import annotations

import copy
import json
from pathlib import Path

import pytest

from cells.describe import load
from char.compare import (SPEED_I, kit_speed, speed_aim, speed_report, speed_summary,
                          speed_verdicts, unmet_disagreements)
from char.liberty_parse import kit_liberty, parse_file
from conftest import CELL, CELLS, ROOT

CORNER = "typ_1p20V_25C"
SLEW = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
LOAD = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
KIT = "fake_kitcell"
MUX = "idom_mux4_1"


def _table(v_at: float, other: float = 9e-9) -> list[list[float]]:
    """7x7 table holding v_at at entry SPEED_I,SPEED_I and `other` everywhere else (so a wrong
    entry shows)."""
    t = [[other] * 7 for _ in range(7)]
    t[SPEED_I][SPEED_I] = v_at
    return t


def _cell(name: str = CELL):
    c = copy.copy(load(name))
    c.counterpart = dict(c.counterpart, cell=KIT)
    return c


def _pins(c) -> list[str]:
    """Every data pin with an arc to some output (every rail's data_arcs)."""
    out = []
    for rc in c.rail_cells():
        out += [p for p in rc.data_arc_pins if p not in out]
    return out


def _results(c, delays: dict, caps: dict, clk: dict | None = None) -> dict:
    """results.json of `c`: data pin p rises -> output o in delays[(p, o)] s, or delays[p]
    for every output; pin p's capacitance caps[p] (F, or a (rise, fall) pair); clk[o] the
    (rise, fall) clock delays of output o (default 0.2 / 0.18 ns)."""
    pc = {}
    for p in _pins(c) + [c.clock]:
        v = caps.get(p, 1e-15)
        r, f = v if isinstance(v, tuple) else (v, v)
        pc[p] = {"rise": r, "fall": f}
    outs = {}
    for rc in c.rail_cells():
        o = rc.output
        cr, cf = (clk or {}).get(o, (0.2e-9, 0.18e-9))
        outs[o] = {"data_arcs": {p: {"side_inputs": [],
                                     "cell_rise": _table(delays.get((p, o), delays.get(p)))}
                                 for p in rc.data_arc_pins},
                   "clk_arc": {"cell_rise": _table(cr), "cell_fall": _table(cf)}}
    return {"axes": {"slew_ns": SLEW, "load_pf": LOAD},
            "outputs": outs,
            "pin_cap": pc,
            "leakage": {"0_0": {"power_w": 100e-12}, "1_0": {"power_w": 300e-12}},
            "area": {"area_um2": 20.0}}


def _write(tmp_path: Path, c, res: dict) -> Path:
    d = tmp_path / "char" / CORNER / c.name
    d.mkdir(parents=True, exist_ok=True)
    (d / "results.json").write_text(json.dumps(res))
    return tmp_path / "char"


def _liberty(tmp_path: Path, arcs: list[tuple], caps: dict) -> Path:
    """A Liberty file of one cell KIT: arcs are (related_pin, when or None, rise ns, fall ns)
    at entry SPEED_I,SPEED_I; caps {pin: pF}."""
    idx1, idx2 = ", ".join(map(str, SLEW)), ", ".join(map(str, LOAD))

    def tab(kind, v):
        rows = ", ".join('"' + ", ".join(str(v if (i, j) == (SPEED_I, SPEED_I) else 0.001)
                                         for j in range(7)) + '"' for i in range(7))
        return (f"        {kind} (tmpl) {{\n          index_1 (\"{idx1}\");\n"
                f"          index_2 (\"{idx2}\");\n          values ({rows});\n        }}\n")
    timing = ""
    for rel, when, r, f in arcs:
        w = f'        when : "{when}";\n' if when else ""
        timing += (f"      timing () {{\n        related_pin : \"{rel}\";\n{w}"
                   f"        timing_sense : positive_unate;\n{tab('cell_rise', r)}"
                   f"{tab('cell_fall', f)}      }}\n")
    pins = "".join(f"    pin ({p}) {{\n      direction : input;\n      capacitance : {v};\n    }}\n"
                   for p, v in caps.items())
    text = (f"library (fake) {{\n  time_unit : \"1ns\";\n  capacitive_load_unit (1, pf);\n"
            f"  leakage_power_unit : \"1pW\";\n  cell ({KIT}) {{\n    area : 10.0;\n"
            f"    cell_leakage_power : 150.0;\n{pins}    pin (Z) {{\n      direction : output;\n"
            f"      function : \"(P)\";\n{timing}    }}\n  }}\n}}\n")
    p = tmp_path / "fake.lib"
    p.write_text(text)
    return p


# the kit side of most cases: worst arc 0.3 ns (limit 0.15 ns), least input cap 2.8 fF
KIT_ARCS = [("P", None, 0.25, 0.3), ("Q", "(P)", 0.29, 0.2)]
KIT_CAPS = {"P": 0.0030, "Q": 0.0028}


def _aim(tmp_path, c, delays, caps, arcs=KIT_ARCS, kcaps=KIT_CAPS):
    return speed_aim(c, _write(tmp_path, c, _results(c, delays, caps)), CORNER,
                     kit_lib=_liberty(tmp_path, arcs, kcaps))


def _all(c, v):
    return {p: v for p in _pins(c)}


# -- each term on both sides of its limit ---------------------------------------------------


def test_delay_exactly_at_half_the_worst_arc_passes(tmp_path):
    c = _cell()
    a = _aim(tmp_path, c, _all(c, 0.15e-9), _all(c, 1e-15))
    assert a["kit"]["worst"]["delay"] == pytest.approx(0.3e-9)
    assert a["delay_ok"] and a["cap_ok"] and a["verdict"] == "met" and a["failing"] == []
    assert a["ratio"] == pytest.approx(0.5)


def test_delay_one_ps_over_fails(tmp_path):
    c = _cell()
    a = _aim(tmp_path, c, _all(c, 0.151e-9), _all(c, 1e-15))
    assert not a["delay_ok"] and a["cap_ok"]
    assert a["verdict"] == "not met" and a["failing"] == ["delay"]


def test_capacitance_equal_passes(tmp_path):
    c = _cell()
    a = _aim(tmp_path, c, _all(c, 0.1e-9), _all(c, 2.8e-15))
    assert a["kit"]["cap"] == pytest.approx(2.8e-15) and a["kit"]["cap_pin"] == "Q"
    assert a["cap_ok"] and a["verdict"] == "met"


def test_capacitance_one_af_over_fails(tmp_path):
    c = _cell()
    a = _aim(tmp_path, c, _all(c, 0.1e-9), _all(c, 2.801e-15))
    assert a["delay_ok"] and not a["cap_ok"]
    assert a["verdict"] == "not met" and a["failing"] == ["capacitance"]


def test_capacitance_is_the_liberty_mean_of_rise_and_fall(tmp_path):
    """char/liberty.py writes capacitance = (rise + fall) / 2: a rise above the limit with the
    mean at the limit passes; the mean 1 aF over fails."""
    c = _cell()
    a = _aim(tmp_path, c, _all(c, 0.1e-9), _all(c, (3.0e-15, 2.6e-15)))
    assert a["ours"]["cap"] == pytest.approx(2.8e-15) and a["cap_ok"]
    a = _aim(tmp_path, c, _all(c, 0.1e-9), _all(c, (3.0e-15, 2.602e-15)))
    assert not a["cap_ok"]


def test_both_terms_fail(tmp_path):
    c = _cell()
    a = _aim(tmp_path, c, _all(c, 0.2e-9), _all(c, 3e-15))
    assert a["failing"] == ["delay", "capacitance"] and a["verdict"] == "not met"


@pytest.mark.parametrize("name", CELLS)
def test_one_data_pin_over_fails_alone(tmp_path, name):
    """Every data pin but one passes both terms; the one over fails the verdict and is named."""
    c = _cell(name)
    pins = _pins(c)
    assert len(pins) >= 2
    for bad in (pins[0], pins[-1]):
        d = _all(c, 0.1e-9)
        d[bad] = 0.151e-9
        a = _aim(tmp_path, c, d, _all(c, 1e-15))
        assert a["failing"] == ["delay"] and a["ours"]["worst_pin"] == bad
        k = _all(c, 1e-15)
        k[bad] = 2.801e-15
        a = _aim(tmp_path, c, _all(c, 0.1e-9), k)
        assert a["failing"] == ["capacitance"] and a["ours"]["cap_pin"] == bad


# -- the picks follow their inputs ----------------------------------------------------------


def test_worst_data_arc_and_largest_cap_follow_a_swap(tmp_path):
    c = _cell()
    p, q = _pins(c)[:2]
    for hi, lo in ((p, q), (q, p)):
        d = _all(c, 0.1e-9)
        d[hi], d[lo] = 0.14e-9, 0.12e-9
        k = _all(c, 1e-15)
        k[hi], k[lo] = 2.0e-15, 1.5e-15
        a = _aim(tmp_path, c, d, k)
        assert a["ours"]["worst_pin"] == hi and a["ours"]["worst"] == pytest.approx(0.14e-9)
        assert a["ours"]["cap_pin"] == hi and a["ours"]["cap"] == pytest.approx(2.0e-15)
        assert a["ours"]["delays"][lo] == pytest.approx(0.12e-9)


def test_kit_least_cap_and_worst_arc_follow_a_swap(tmp_path):
    c = _cell()
    for (lo, hi) in (("P", "Q"), ("Q", "P")):
        arcs = [(hi, None, 0.25, 0.31), (lo, "(P)", 0.30, 0.2)]
        a = _aim(tmp_path, c, _all(c, 0.1e-9), _all(c, 1e-15), arcs=arcs, kcaps={lo: 0.0025, hi: 0.0031})
        assert a["kit"]["cap_pin"] == lo and a["kit"]["cap"] == pytest.approx(2.5e-15)
        w = a["kit"]["worst"]
        assert (w["related_pin"], w["edge"], w["when"]) == (hi, "fall", None)
        assert w["delay"] == pytest.approx(0.31e-9)


@pytest.mark.parametrize("corner,kit,delay_ns,rel,edge,cap_pin", [
    ("typ_1p20V_25C", "sg13g2_a221oi_1", 0.349803, "A2", "rise", "C1"),
    ("slow_1p08V_125C", "sg13g2_a221oi_1", 0.529355, "A2", "rise", "C1"),
    ("typ_1p20V_25C", "sg13g2_mux4_1", 0.315231, "S0", "fall", "A1"),
])
def test_real_kit_liberty_picks(corner, kit, delay_ns, rel, edge, cap_pin):
    """The kit's own Liberty: the worst arc at 0.0966 ns, 0.0234 pF and the least input cap."""
    lib = parse_file(kit_liberty(corner))
    k = kit_speed(lib, kit, SLEW[SPEED_I], LOAD[SPEED_I])
    assert k["worst"]["delay"] == pytest.approx(delay_ns * 1e-9, rel=1e-6)
    assert (k["worst"]["related_pin"], k["worst"]["edge"]) == (rel, edge)
    assert k["cap_pin"] == cap_pin and k["cap"] == min(k["caps"].values())


def test_kit_table_off_the_point_raises(tmp_path):
    lib = parse_file(_liberty(tmp_path, KIT_ARCS, KIT_CAPS))
    with pytest.raises(RuntimeError, match="not on the point"):
        kit_speed(lib, KIT, 0.174, LOAD[SPEED_I])


# -- missing input fails loudly -------------------------------------------------------------


def test_missing_results_raises(tmp_path):
    c = _cell()
    (tmp_path / "char" / CORNER).mkdir(parents=True)
    with pytest.raises(FileNotFoundError):
        speed_aim(c, tmp_path / "char", CORNER, kit_lib=_liberty(tmp_path, KIT_ARCS, KIT_CAPS))


@pytest.mark.parametrize("where", ["data_arcs", "pin_cap"])
def test_missing_pin_raises(tmp_path, where):
    c = _cell()
    res = _results(c, _all(c, 0.1e-9), _all(c, 1e-15))
    if where == "pin_cap":
        del res[where][c.data_arc_pins[-1]]
    else:
        del res["outputs"][c.output][where][c.data_arc_pins[-1]]
    with pytest.raises(RuntimeError, match="lack the data pin"):
        speed_aim(c, _write(tmp_path, c, res), CORNER, kit_lib=_liberty(tmp_path, KIT_ARCS, KIT_CAPS))


def test_missing_clock_arc_raises(tmp_path):
    c = _cell()
    res = _results(c, _all(c, 0.1e-9), _all(c, 1e-15))
    del res["outputs"][c.output]["clk_arc"]
    with pytest.raises(KeyError):
        speed_aim(c, _write(tmp_path, c, res), CORNER, kit_lib=_liberty(tmp_path, KIT_ARCS, KIT_CAPS))


# -- the report and the summary from the same figures ---------------------------------------


def test_report_section_and_summary_carry_the_verdict(tmp_path):
    c = _cell()
    a = _aim(tmp_path, c, _all(c, 0.151e-9), _all(c, 1e-15))
    text = "\n".join(speed_report(c, [a]))
    assert "## Speed aim" in text and "not met" in text and a["ours"]["worst_pin"] in text
    assert "Select encoding" not in text      # no one-hot rule in this description
    s = speed_summary([(c, a)])
    assert speed_verdicts(s) == {(c.name, CORNER): "not met"}


def test_one_hot_cell_report_states_the_select_encoding(tmp_path):
    """A description with an at_most_one_high group, beside the real kit mux: the kind
    paragraph names the one-hot and the decoded binary selects and the precharge rule."""
    c = copy.copy(load(MUX))
    assert c.at_most_one_high
    res = _results(c, _all(c, 0.1e-9), _all(c, 1e-15))
    a = speed_aim(c, _write(tmp_path, c, res), CORNER)
    text = "\n".join(speed_report(c, [a]))
    assert "one-hot selects" in text and "binary selects" in text and "decode" in text
    assert "precharge" in text and f"{len(c.at_most_one_high[0])} one-hot" in text


# -- UNMET.md against reports/speed.md ------------------------------------------------------

SPEED = """# x

| cell | corner | verdict |
|---|---|---|
| `idom_one_1` | typ | met |
| `idom_one_1` | slow | not met (data->out 0.6 x the kit's worst arc > 0.5) |
| `idom_two_1` | typ | met |
| `idom_two_1` | slow | met |
"""


def test_unmet_agreement_on_planted_texts():
    good = "| item | reason |\n|---|---|\n| speed aim of `idom_one_1` at slow | not met |\n"
    assert unmet_disagreements(SPEED, good) == []
    # a not-met cell without its row
    assert any("idom_one_1" in p for p in unmet_disagreements(SPEED, "| item | reason |\n"))
    # a row naming the cell but not the words
    assert unmet_disagreements(SPEED, "| `idom_one_1` slow | data too slow |\n")
    # a cell met at both corners that still has a row
    extra = good + "| Speed aim of idom_two_1 | not met |\n"
    p = unmet_disagreements(SPEED, extra)
    assert len(p) == 1 and "idom_two_1" in p[0]
    # the words outside a table row do not count, and a longer cell name is another cell
    assert unmet_disagreements(SPEED, "speed aim of idom_one_1\n")
    assert unmet_disagreements(SPEED, "| speed aim of idom_one_10 | x |\n")


def test_unmet_agreement_unreadable_speed_table_raises():
    with pytest.raises(RuntimeError):
        unmet_disagreements("| cell | corner | verdict |\n|---|---|---|\n| a | b | fast |\n", "")
    with pytest.raises(RuntimeError):
        unmet_disagreements("no table\n", "")


def test_unmet_agrees_with_committed_speed_report():
    sp = ROOT / "reports" / "speed.md"
    if not sp.is_file():
        pytest.fail(f"{sp} missing (run `make compare`)")
    v = speed_verdicts(sp.read_text())
    assert {c for c, _ in v} == set(CELLS)
    assert unmet_disagreements(sp.read_text(), (ROOT / "UNMET.md").read_text()) == []


# -- a cell with several outputs: the worst arc over the outputs ------------------------------

DUAL = next((n for n in CELLS if len(load(n).outputs) > 1), None)


def test_a_cell_with_two_outputs_is_listed():
    assert DUAL, "no cell of the list has two outputs: the checks below would run on none"


def test_worst_arc_over_the_outputs_decides(tmp_path):
    """Every (data pin, output) arc but one passes; the one over the limit, on either output
    and either end of the pin list, fails the verdict and is named with its output; the
    clock arcs reported are the slower output's."""
    c = _cell(DUAL)
    pins = _pins(c)
    for bad_out in c.outputs:
        rails = {rc.output: rc for rc in c.rail_cells()}
        for bad in (rails[bad_out].data_arc_pins[0], rails[bad_out].data_arc_pins[-1]):
            d = {(p, o): 0.1e-9 for o in c.outputs for p in pins}
            d[(bad, bad_out)] = 0.151e-9
            clk = {o: ((0.25e-9, 0.3e-9) if o == bad_out else (0.2e-9, 0.18e-9)) for o in c.outputs}
            res = _results(c, d, _all(c, 1e-15), clk)
            a = speed_aim(c, _write(tmp_path, c, res), CORNER,
                          kit_lib=_liberty(tmp_path, KIT_ARCS, KIT_CAPS))
            assert a["failing"] == ["delay"], (bad, bad_out)
            assert (a["ours"]["worst_pin"], a["ours"]["worst_out"]) == (bad, bad_out)
            assert a["ours"]["worst"] == pytest.approx(0.151e-9)
            assert a["ours"]["delays"][bad] == pytest.approx(0.151e-9)
            assert a["ours"]["clk_rise"] == pytest.approx(0.25e-9)
            assert a["ours"]["clk_fall"] == pytest.approx(0.3e-9)
            text = "\n".join(speed_report(c, [a]))
            assert f"data->{bad_out} rise, {bad}" in text
            assert speed_verdicts(speed_summary([(c, a)])) == {(c.name, CORNER): "not met"}
    # every arc at the limit on both outputs: met
    res = _results(c, _all(c, 0.15e-9), _all(c, 1e-15))
    a = speed_aim(c, _write(tmp_path, c, res), CORNER, kit_lib=_liberty(tmp_path, KIT_ARCS, KIT_CAPS))
    assert a["verdict"] == "met"


def test_counterpart_arc_is_the_first_outputs(tmp_path):
    """The side-by-side comparison reads ours_pin -> the first output (c.outputs[0]) and that
    output's clock arcs, whichever output is the faster (both orders)."""
    from char.compare import LOAD_I, SLEW_I, ours
    c = load(DUAL)
    pin = c.counterpart["ours_pin"]
    fast, slow = (0.123e-9, 0.21e-9, 0.31e-9), (0.177e-9, 0.29e-9, 0.39e-9)
    for first, second in ((fast, slow), (slow, fast)):
        res = _results(c, _all(c, 0.1e-9), _all(c, 1e-15))
        res["area"] = {"area_um2": 20.0}
        for o, (dr, cr, cf) in zip(c.outputs, (first, second)):
            ro = res["outputs"][o]
            ro["data_arcs"][pin]["cell_rise"][SLEW_I][LOAD_I] = dr
            ro["clk_arc"]["cell_rise"][SLEW_I][LOAD_I] = cr
            ro["clk_arc"]["cell_fall"][SLEW_I][LOAD_I] = cf
        o = ours(_write(tmp_path, c, res), CORNER, c)
        assert (o["data_rise"], o["clk_rise"], o["clk_fall"]) == pytest.approx(first)

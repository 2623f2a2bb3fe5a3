"""Unit tests of the sequential characterisation (char/seq.py) and of the flop's Liberty and
Verilog text (char/liberty.py, char/verilog.py, char/sta_check.py), without a build.

- the search (seq.edge_search): finds the threshold to the tolerance from brackets below,
  around and above it; its limits are counts of probe runs (never seconds); a search that
  cannot bracket (passes or fails everywhere it may look) raises, never passes;
- every function of seq that takes the larger of two figures, fed unequal inputs in both
  orders;
- the Liberty writer on a made-up results.json of the flop (every table entry a different
  number, so a transposed table or a swapped edge shows): the ff group, the arcs' timing
  types and senses, each table's index order and values, the leakage states, OpenSTA reads
  it with no warning and reports the expected arcs;
- the Verilog writer: the flop's specify block from that Liberty file (the model's own
  block with zero values gives way to it), compiled by Icarus with -gspecify.
"""
from __future__ import annotations

import shutil
import subprocess
from pathlib import Path

import pytest

from cells.describe import SEQ_KINDS, load
from char import seq
from char.liberty import write as write_liberty
from char.liberty_parse import parse, table

ROOT = Path(__file__).resolve().parent.parent
FLOPS = sorted(p.parent.name for p in (ROOT / "cells").glob("*/cell.yaml")
               if load(p.parent.name).kind in SEQ_KINDS)


# ------------------------------------------------------------------------------ search
def step(th, calls=None):
    def probe(x):
        if calls is not None:
            calls.append(x)
        return x >= th
    return probe


@pytest.mark.parametrize("lo,hi", [(-100.0, 100.0), (-100.0, -90.0), (50.0, 60.0),
                                   (36.9, 37.1), (-1e4, 1e4)])
def test_search_finds_the_threshold_to_the_tolerance(lo, hi):
    th = 37.0
    e = seq.edge_search(step(th), lo, hi, 0.5)
    assert e.failing < th <= e.passing
    assert e.passing - e.failing <= 0.5


def test_search_returns_the_passing_end():
    """The written figure is the end that passes (the conservative one), not the failing one
    or the middle."""
    e = seq.edge_search(step(10.0), 0.0, 100.0, 1.0)
    assert step(10.0)(e.passing) and not step(10.0)(e.failing)


def test_search_limit_is_a_count_of_runs():
    calls = []
    with pytest.raises(seq.SearchError):
        seq.edge_search(step(0.123, calls), -1000.0, 1000.0, 1e-9, max_runs=8)
    assert len(calls) == 8
    # a bisection from a tested bracket needs ceil(log2(width / tol)) runs after the two ends
    calls = []
    e = seq.edge_search(step(0.3, calls), 0.0, 1.0, 1 / 64)
    assert e.runs == len(calls) == 2 + 6


def test_known_results_are_not_rerun():
    calls = []
    e = seq.edge_search(step(3.0, calls), 0.0, 8.0, 1.0, known={8.0: True})
    assert 8.0 not in calls and e.runs == len(calls)


@pytest.mark.parametrize("probe", [lambda x: True, lambda x: False])
def test_search_that_cannot_bracket_fails(probe):
    with pytest.raises(seq.SearchError):
        seq.edge_search(probe, -1.0, 1.0, 0.01, max_runs=40)


@pytest.mark.parametrize("th", [-5.0, 5.0])
def test_search_never_looks_past_its_bounds(th):
    """A threshold outside the bounds (the geometry of the bench) is an error, never the
    bound itself."""
    calls = []
    with pytest.raises(seq.SearchError):
        seq.edge_search(step(th, calls), -1.0, 1.0, 0.01, bounds=(-2.0, 2.0))
    assert all(-2.0 <= x <= 2.0 for x in calls)


def test_search_refuses_a_non_boolean_probe():
    with pytest.raises(seq.SearchError):
        seq.edge_search(lambda x: 1.0, 0.0, 1.0, 0.1)


def test_search_refuses_a_bad_start():
    for lo, hi, tol in ((1.0, 0.0, 0.1), (0.0, 1.0, 0.0)):
        with pytest.raises(seq.SearchError):
            seq.edge_search(step(0.5), lo, hi, tol)


# ------------------------------------------------------------------------------ larger
def test_larger_in_both_orders():
    assert seq.larger(1.0, 2.0) == 2.0 and seq.larger(2.0, 1.0) == 2.0
    assert seq.larger(-3e-12, -1e-12) == -1e-12 and seq.larger(-1e-12, -3e-12) == -1e-12


def test_pin_figure_takes_the_larger_state_in_both_orders():
    s1, s2 = {"rise": 1e-15, "fall": 4e-15}, {"rise": 3e-15, "fall": 2e-15}
    for st in ({"a": s1, "b": s2}, {"b": s2, "a": s1}):
        f = seq.pin_figure(st)
        assert (f["rise"], f["fall"]) == (3e-15, 4e-15)


# ------------------------------------------------------------------------------ Liberty
@pytest.fixture(scope="module")
def axes():
    from char.characterize import kit_axes
    a = kit_axes()
    return a, seq.seq_axes(a)


def made_up(c, axes, corner="typ_1p20V_25C") -> dict:
    """A results.json of flop c with every entry different: delay tables 1e-12 x (100 k + 10
    i + j) with k the table's number, constraint tables likewise, pulse widths, leakage."""
    a, m = axes
    ns, nl = len(a["slew_ns"]), len(a["load_pf"])
    nd, nc = len(a["constraint_data_ns"]), len(a["constraint_clk_ns"])

    def t(k, n1, n2):
        return [[(100 * k + 10 * i + j) * 1e-12 for j in range(n2)] for i in range(n1)]
    leak = {}
    for n, (ck, d, q) in enumerate((ck, d, q) for ck in (0, 1) for d in (0, 1) for q in (0, 1)):
        leak[f"{ck}{d}{q}"] = {"clock": ck, "data": d, "output": q, "power_w": (100 + n) * 1e-12}
    from char.corners import get
    k = get(corner)
    return {"cell": c.name, "kind": c.kind,
            "corner": {"name": k.name, "section": k.section, "supply_v": k.vdd, "temp": k.temp},
            "axes": a, "mpw_axes": m, "cap_slew_ns": a["slew_ns"][1],
            "criteria": {"pushout": seq.PUSHOUT, "search_tol_s": seq.CON_TOL,
                         "constraint_load_pf": a["load_pf"][0]},
            "pin_cap": {c.inputs[0]: {"rise": 1e-15, "fall": 2e-15},
                        c.clock: {"rise": 3e-15, "fall": 4e-15}},
            "leakage": leak,
            "clk_q": {"cell_rise": t(1, ns, nl), "rise_transition": t(2, ns, nl),
                      "cell_fall": t(3, ns, nl), "fall_transition": t(4, ns, nl)},
            "setup_rising": {"rise_constraint": t(5, nd, nc), "fall_constraint": t(6, nd, nc)},
            "hold_rising": {"rise_constraint": t(7, nd, nc), "fall_constraint": t(8, nd, nc)},
            "min_pulse_width": {"high": [(900 + i) * 1e-12 for i in range(len(m["mpw_clk_ns"]))],
                                "low": [(950 + i) * 1e-12 for i in range(len(m["mpw_clk_ns"]))]},
            "constraint_search": {"runs": 0},
            "netlist": {"kind": "schematic", "file": f"cells/{c.name}/{c.name}.cdl",
                        "sha256": "0" * 64, "ports": c.port_order},
            "area": {"area_um2": 12.5}}


def close_rows(got, want_s):
    return all(abs(g - w * 1e9) < 1e-9 for gr, wr in zip(got, want_s) for g, w in zip(gr, wr)) \
        and len(got) == len(want_s)


@pytest.fixture(scope="module", params=FLOPS)
def written(request, axes, tmp_path_factory):
    c = load(request.param)
    res = made_up(c, axes)
    text = write_liberty({c.name: res}, [c])
    p = tmp_path_factory.mktemp("seqlib") / "flop.lib"
    p.write_text(text)
    return c, res, p, parse(text)


def test_flops_exist():
    assert FLOPS, "no cell description of a sequential kind under cells/"


def test_ff_group(written):
    c, res, p, lib = written
    cell = lib.one("cell", c.name)
    ff = cell.one("ff")
    assert ff.args == ["IQ", "IQN"]
    assert ff.attrs["clocked_on"] == c.clock and ff.attrs["next_state"] == c.function
    q = cell.one("pin", c.output)
    assert q.attrs["function"] == "IQ" and q.attrs["direction"] == "output"
    assert cell.attrs["cell_footprint"] == c.footprint and float(cell.attrs["area"]) == 12.5


def test_clock_to_output_arc(written, axes):
    c, res, p, lib = written
    a, _ = axes
    ts = lib.one("cell", c.name).one("pin", c.output).find("timing")
    assert len(ts) == 1
    t = ts[0]
    assert t.attrs["related_pin"] == c.clock
    assert t.attrs["timing_type"] == "rising_edge" and t.attrs["timing_sense"] == "non_unate"
    for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        i1, i2, rows = table(t.one(k))
        assert i1 == a["slew_ns"] and i2 == a["load_pf"]        # input slew x output load
        assert close_rows(rows, res["clk_q"][k]), k


def test_setup_and_hold_tables(written, axes):
    c, res, p, lib = written
    a, _ = axes
    d = lib.one("cell", c.name).one("pin", c.inputs[0])
    got = {t.attrs["timing_type"]: t for t in d.find("timing")}
    assert sorted(got) == ["hold_rising", "setup_rising"]
    for kind, t in got.items():
        assert t.attrs["related_pin"] == c.clock and "timing_sense" not in t.attrs
        for k in ("rise_constraint", "fall_constraint"):
            i1, i2, rows = table(t.one(k))
            # data slew (the constrained pin) x clock slew (the related pin)
            assert i1 == a["constraint_data_ns"] and i2 == a["constraint_clk_ns"]
            assert close_rows(rows, res[kind][k]), (kind, k)


def test_clock_pin_and_pulse_widths(written, axes):
    c, res, p, lib = written
    _, m = axes
    ck = lib.one("cell", c.name).one("pin", c.clock)
    assert ck.attrs["clock"] == "true"
    t = ck.one("timing")
    assert t.attrs["timing_type"] == "min_pulse_width" and t.attrs["related_pin"] == c.clock
    for k, level in (("rise_constraint", "high"), ("fall_constraint", "low")):
        i1, i2, rows = table(t.one(k))
        assert i1 == m["mpw_clk_ns"] and i2 is None
        assert close_rows(rows, [res["min_pulse_width"][level]]), k


def test_capacitances_and_leakage(written):
    c, res, p, lib = written
    cell = lib.one("cell", c.name)
    for pin in (c.inputs[0], c.clock):
        g = cell.one("pin", pin)
        pc = res["pin_cap"][pin]
        assert abs(float(g.attrs["rise_capacitance"]) - pc["rise"] * 1e12) < 1e-12
        assert abs(float(g.attrs["fall_capacitance"]) - pc["fall"] * 1e12) < 1e-12
        assert abs(float(g.attrs["capacitance"]) - (pc["rise"] + pc["fall"]) / 2 * 1e12) < 1e-12
    lp = {g.attrs["when"]: float(g.attrs["value"]) for g in cell.find("leakage_power")}
    assert len(lp) == 8
    for e in res["leakage"].values():
        when = "&".join((n if b else "!" + n) for n, b in
                        zip((c.clock, c.inputs[0], c.output), (e["clock"], e["data"], e["output"])))
        assert abs(lp[when] - e["power_w"] * 1e12) < 1e-6, when
    mean = sum(e["power_w"] for e in res["leakage"].values()) / 8 * 1e12
    assert abs(float(cell.attrs["cell_leakage_power"]) - mean) < 1e-6


def test_a_missing_leakage_state_is_an_error(written, axes):
    c, res, p, lib = written
    bad = dict(res, leakage=dict(list(res["leakage"].items())[:-1]))
    with pytest.raises(ValueError):
        write_liberty({c.name: bad}, [c])


def test_opensta_reads_the_flop_with_no_warning(written):
    from char.sta_check import check, expected_arcs
    c, res, p, lib = written
    got = check(p, [c])
    assert got[c.name]["arcs"] == expected_arcs(c)
    kinds = {(a, b, r) for a, b, r, e in got[c.name]["arcs"]}
    assert (c.clock, c.output, "Reg Clk to Q") in kinds
    assert {(c.clock, c.inputs[0], "setup"), (c.clock, c.inputs[0], "hold"),
            (c.clock, c.clock, "width")} <= kinds
    assert got[c.name]["pins"]["IQ"] == "internal"


def test_opensta_check_fails_on_a_lost_arc(written, tmp_path):
    """The check compares the arcs: a flop without its hold group fails it."""
    from char.sta_check import StaError, check
    c, res, p, lib = written
    text = p.read_text().replace("timing_type : hold_rising;", "timing_type : setup_rising;")
    bad = tmp_path / "bad.lib"
    bad.write_text(text)
    with pytest.raises(StaError):
        check(bad, [c])


# ------------------------------------------------------------------------------ Verilog
def test_specify_block_from_the_liberty_file(written, tmp_path):
    from char.verilog import SEQ_CON_I, SEQ_DELAY_I, model, notifier
    c, res, p, lib = written
    text = model(c, lib, "flop.lib")
    i, j = SEQ_DELAY_I, SEQ_CON_I
    d, k, o = c.inputs[0], c.clock, c.output
    ns = lambda x: f"{x * 1e9:.4f}"
    note = notifier(c.verilog.read_text(), c.verilog)
    r, f = res["clk_q"]["cell_rise"][i][i], res["clk_q"]["cell_fall"][i][i]
    want = [f"(posedge {k} => ({o} +: {d})) = ({ns(r)}, {ns(f)});"]
    for edge, kk in (("posedge", "rise_constraint"), ("negedge", "fall_constraint")):
        su, ho = res["setup_rising"][kk][j][j], res["hold_rising"][kk][j][j]
        want.append(f"$setuphold(posedge {k}, {edge} {d}, {ns(su)}, {ns(ho)}, {note});")
    want += [f"$width(posedge {k}, {ns(res['min_pulse_width']['high'][j])}, 0, {note});",
             f"$width(negedge {k}, {ns(res['min_pulse_width']['low'][j])}, 0, {note});"]
    lines = [ln.strip() for ln in text.splitlines()]
    for w in want:
        assert w in lines, w
    assert lines.count("specify") == 1 and lines.count("endspecify") == 1
    # the arcs differ from each other (made-up values), so a swap would show above
    assert len({ns(r), ns(f)}) == 2
    v = tmp_path / "m.v"
    v.write_text(text)
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog not found")
    pr = subprocess.run(["iverilog", "-g2005", "-gspecify", "-o", str(tmp_path / "a.out"), str(v)],
                        capture_output=True, text=True)
    assert pr.returncode == 0, pr.stderr


def test_a_model_without_its_checks_is_refused():
    from char.verilog import notifier
    with pytest.raises(ValueError):
        notifier("module m (input a);\nendmodule\n", "m.v")
    with pytest.raises(ValueError):
        notifier("specify\n  $width(posedge c, 0, 0, n1);\n  $width(negedge c, 0, 0, n2);\n"
                 "endspecify\n", "m.v")


# ------------------------------------------------------------------------------ waveforms
def test_pulse_of_the_ramps_length_is_one_triangle():
    f = 0.3e-9 / 0.6
    pts = seq.pulse(1e-9, f, 0.3e-9, 0.0, 1.2)
    assert [v for _, v in pts] == [0.0, 1.2, 0.0]
    assert all(b[0] > a[0] for a, b in zip(pts, pts[1:]))
    pts = seq.pulse(1e-9, 2 * f, 0.3e-9, 1.2, 0.0)
    assert [v for _, v in pts] == [1.2, 0.0, 0.0, 1.2]
    with pytest.raises(ValueError):
        seq.pulse(1e-9, 0.9 * f, 0.3e-9, 0.0, 1.2)

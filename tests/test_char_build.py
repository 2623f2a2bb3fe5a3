"""Characterisation area: checks of the build outputs (build/lib, build/verilog,
build/char) and of the committed views, for every cell of cells/list.txt.  A missing build
output is a failure."""
from __future__ import annotations

import copy
import hashlib
import json
import os
import re
import subprocess
from pathlib import Path

import pytest

from cells.describe import SEQ_KINDS, cell_names, load
from char import gates
from char.libcompare import differences
from char.liberty_parse import kit_liberty, parse, parse_file, table, template_axes
from char.sta_check import StaError, check

ROOT = Path(__file__).resolve().parent.parent
BUILD = Path(os.environ.get("IDOM_BUILD", ROOT / "build"))
CORNERS = ["typ_1p20V_25C", "slow_1p08V_125C"]
LEAK_CORNER = "tt_1p20V_125C"
CELLS = cell_names()
SEQS = cell_names(kinds=SEQ_KINDS)
DESC = {n: load(n) for n in CELLS}


def need(p: Path) -> Path:
    assert p.is_file(), f"build output missing: {p} (run make)"
    return p


def lib_path(c):
    return need(BUILD / "lib" / f"idom_{c}.lib")


def results(corner, cell):
    return json.loads(need(BUILD / "char" / corner / cell / "results.json").read_text())


def summary():
    return json.loads(need(BUILD / "char" / "summary.json").read_text())


# ------------------------------------------------------------------ OpenSTA gate
@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_read_by_opensta_without_warning(corner):
    r = check(lib_path(corner))
    # the library holds the domino cells (judged here) and the flops (tests/test_char_seq*.py)
    assert sorted(r) == sorted(CELLS + SEQS)
    for n, c in DESC.items():
        assert r[n]["pins"][c.clock] == "input"
        assert all(r[n]["pins"][o] == "output" for o in c.outputs), n


FIRST = DESC[CELLS[0]]
GARBLES = {
    "unknown_timing_type": lambda t: t.replace("timing_type : combinational_rise;",
                                               "timing_type : combinational_rize;", 1),
    "not_a_number": lambda t: t.replace("default_max_capacitance : 0.3;",
                                        "default_max_capacitance : abc;", 1),
    "nan_attribute": lambda t: t.replace("default_max_capacitance : 0.3;",
                                         "default_max_capacitance : nan;", 1),
    "attribute_twice": lambda t: t.replace("default_max_capacitance : 0.3;",
                                           "default_max_capacitance : 0.3;\n  default_max_capacitance : 0.4;", 1),
    "truncated": lambda t: t[: len(t) // 2],
    "bad_table_number": lambda t: re.sub(r'values \( \\\n(\s*)"([-0-9.e]+),',
                                         r'values ( \\\n\1"\2x,', t, count=1),
    "unknown_attribute": lambda t: t.replace(f'cell_footprint : "{FIRST.footprint}";',
                                             f'cell_footprint : "{FIRST.footprint}";\n    foo_bar : 1;', 1),
    "arc_removed": lambda t: re.sub(r"timing_type : hold_falling;", "timing_type : hold_rising;", t, count=1),
    "cell_renamed": lambda t: t.replace(f"cell ({FIRST.name})", f"cell ({FIRST.name}_x)", 1),
    "empty": lambda t: "",
}


@pytest.mark.parametrize("garble", sorted(GARBLES))
def test_opensta_gate_fails_on_garbled_liberty(garble, tmp_path):
    text = lib_path("typ_1p20V_25C").read_text()
    bad = GARBLES[garble](text)
    assert bad != text, "the garble did not change the file"
    p = tmp_path / "idom_typ_1p20V_25C.lib"
    p.write_text(bad)
    with pytest.raises(StaError):
        check(p)


def test_opensta_gate_planted_single_corner(tmp_path):
    """Garble the slow file only: typ still passes, slow fails; then the other way round."""
    for bad in CORNERS:
        for c in CORNERS:
            text = lib_path(c).read_text()
            if c == bad:
                text = GARBLES["unknown_timing_type"](text)
            p = tmp_path / bad / f"idom_{c}.lib"
            p.parent.mkdir(exist_ok=True)
            p.write_text(text)
        for c in CORNERS:
            p = tmp_path / bad / f"idom_{c}.lib"
            if c == bad:
                with pytest.raises(StaError):
                    check(p)
            else:
                check(p)


def test_opensta_gate_fails_on_missing_file(tmp_path):
    with pytest.raises(StaError):
        check(tmp_path / "none.lib")


# ------------------------------------------------------------------ Liberty content
@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_axes_and_units_are_the_kits(corner):
    ours = parse_file(lib_path(corner))
    kit = parse_file(kit_liberty(corner))
    assert ours.args == [f"idom_{corner}"]
    for k in ("time_unit", "current_unit", "leakage_power_unit", "voltage_unit",
              "pulling_resistance_unit", "nom_voltage", "nom_temperature"):
        assert ours.attrs[k] == kit.attrs[k], k
    assert ours.complex["capacitive_load_unit"] == kit.complex["capacitive_load_unit"]
    for t in ("TIMING_DELAY_7x7ds1", "CONSTRAINT_4x4"):
        assert template_axes(ours, t) == template_axes(kit, t), t
    # every table of every cell carries the kit's axes
    kd = template_axes(kit, "TIMING_DELAY_7x7ds1")
    kc = template_axes(kit, "CONSTRAINT_4x4")
    assert sorted(g.args[0] for g in ours.find("cell")) == sorted(CELLS + SEQS)
    for name, c in DESC.items():
        cell = ours.one("cell", name)
        n = 0
        for pin in cell.find("pin"):
            for t in pin.find("timing"):
                for g in t.children:
                    i1, i2, rows = table(g)
                    assert (i1, i2) == (kc if g.kind == "rise_constraint" else kd), (pin.args, g.kind)
                    n += 1
        # per output: the clock arc's 4 tables and 2 per data arc of its rail; per data pin one
        # table per constraint kind
        rails = c.rail_cells()
        pins = sorted({p for rc in rails for p in rc.data_arc_pins})
        assert n == sum(4 + 2 * len(rc.data_arc_pins) for rc in rails) \
            + len(c.constraint_kinds) * len(pins), name


@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_cell_structure(corner):
    lib = parse_file(lib_path(corner))
    for name, c in DESC.items():
        cell = lib.one("cell", name)
        assert cell.attrs["cell_footprint"] == c.footprint
        assert {g.args[0]: g.attrs["pg_type"] for g in cell.find("pg_pin")} == \
            {c.power: "primary_power", c.ground: "primary_ground"}
        clk = cell.one("pin", c.clock)
        assert clk.attrs.get("clock") == "true"
        for p in c.inputs + [c.clock]:
            g = cell.one("pin", p)
            for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
                assert float(g.attrs[k]) > 0
        # one output pin group per output, each with its rail's function and arcs
        outs = [g.args[0] for g in cell.find("pin") if g.attrs["direction"] == "output"]
        assert outs == c.outputs, name
        for rc in c.rail_cells():
            y = cell.one("pin", rc.output)
            assert y.attrs["function"] == rc.liberty_function
            arcs = {t.attrs["related_pin"]: t for t in y.find("timing")}
            assert len(arcs) == len(y.find("timing"))
            assert sorted(arcs) == sorted(rc.data_arc_pins + [c.clock])
            assert arcs[c.clock].attrs["timing_type"] == "combinational"
            assert arcs[c.clock].attrs["timing_sense"] == "positive_unate"
            assert sorted(g.kind for g in arcs[c.clock].children) == \
                ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]
            for p in rc.data_arc_pins:
                assert arcs[p].attrs["timing_type"] == "combinational_rise"
                assert arcs[p].attrs["timing_sense"] == "positive_unate"
                assert sorted(g.kind for g in arcs[p].children) == ["cell_rise", "rise_transition"]
                checks = {t.attrs["timing_type"]: t for t in cell.one("pin", p).find("timing")}
                assert sorted(checks) == sorted(c.constraint_kinds)
                for t in checks.values():
                    assert t.attrs["related_pin"] == c.clock
                    assert [g.kind for g in t.children] == ["rise_constraint"]
        # leakage: one entry per state, the leakage patterns x clock low/high, and their mean
        n = len(c.leakage_patterns())
        whens = [g.attrs["when"] for g in cell.find("leakage_power")]
        assert len(whens) == 2 * n and len(set(whens)) == 2 * n
        assert sum(f"&!{c.clock}" in w for w in whens) == n
        vals = [float(g.attrs["value"]) for g in cell.find("leakage_power")]
        assert float(cell.attrs["cell_leakage_power"]) == pytest.approx(sum(vals) / (2 * n), rel=1e-4)


@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_area_is_width_times_row_from_gds(corner):
    import klayout.db as db
    for name in CELLS:
        gds = need(BUILD / "gds" / f"{name}.gds")
        ly = db.Layout()
        ly.read(str(gds))
        top = ly.cell(name)
        box = db.Region(top.begin_shapes_rec(ly.find_layer(189, 4))).bbox()
        assert not box.empty() and box.height() * ly.dbu == pytest.approx(3.78)
        width = box.width() * ly.dbu
        area = float(parse_file(lib_path(corner)).one("cell", name).attrs["area"])
        assert area == pytest.approx(width * 3.78, rel=1e-6)


# ------------------------------------------------------------------ figures come from the extracted netlist
def test_results_come_from_the_current_extracted_netlist():
    s = summary()
    for name in CELLS:
        net = need(BUILD / "extract" / f"{name}.spice")
        digest = hashlib.sha256(net.read_bytes()).hexdigest()
        for c in CORNERS:
            r = results(c, name)
            assert r["cell"] == name and r["corner"]["name"] == c
            assert r["netlist"]["kind"] == "extracted", c
            assert r["netlist"]["sha256"] == digest, f"{name} {c}: results.json is older than the netlist"
        leak = json.loads(need(BUILD / "char" / LEAK_CORNER / name / "leakage.json").read_text())
        assert leak["netlist"]["sha256"] == digest
        assert s["cells"][name]["netlist"]["sha256"] == digest
        assert s["cells"][name]["netlist"]["kind"] == "extracted"


def test_task_log_covers_every_cell_and_corner():
    """build/char/tasks.tsv: one line per task of the last characterisation run, every
    cell and CI corner among them, with non-negative wall times."""
    lines = need(BUILD / "char" / "tasks.tsv").read_text().splitlines()
    assert lines[0].split("\t") == ["start_s", "end_s", "wall_s", "task"]
    seen = set()
    for ln in lines[1:]:
        s, e, w, k = ln.split("\t")
        assert float(e) >= float(s) >= 0 and float(w) >= 0
        parts = k.split("/")
        if len(parts) > 2:
            seen.add((parts[0], parts[1]))
    for name in CELLS:
        for c in CORNERS + [LEAK_CORNER]:
            assert (name, c) in seen, (name, c)


# ------------------------------------------------------------------ summary gates
def test_function_charge_sharing_and_keeper_gates_pass():
    fails = gates.judge(summary(), CORNERS)
    assert fails == []


def test_gate_planted_single_corner_failures():
    s = summary()
    name = CELLS[0]
    for bad, good in ((CORNERS[0], CORNERS[1]), (CORNERS[1], CORNERS[0])):
        for plant in ("droop", "keeper", "function", "missing"):
            t = copy.deepcopy(s)
            c = t["cells"][name]["corners"][bad]
            o = DESC[name].outputs[-1]
            if plant == "droop":
                c["outputs"][o]["droop"]["margin_vs_vm"] = -1e-3
            elif plant == "keeper":
                c["outputs"][o]["keeper"]["static_margin"] = -1e-3
            elif plant == "function":
                c["function"]["mismatches"]["eval"] = ["00011 eval: planted"]
            else:
                del t["cells"][name]["corners"][bad]
            fails = gates.judge(t, CORNERS)
            assert fails and all(f.startswith(f"{name}/{bad}:") for f in fails), (plant, fails)
            assert not any(f.startswith(f"{name}/{good}:") for f in fails)
    t = copy.deepcopy(s)
    del t["cells"][name]
    assert gates.judge(t, CORNERS) == [f"{name}: cell missing from the summary"]


@pytest.mark.parametrize("name", CELLS)
def test_gate_limits_each_side(name):
    s = summary()
    c = copy.deepcopy(s["cells"][name]["corners"][CORNERS[0]])
    assert sorted(c["outputs"]) == sorted(DESC[name].outputs)
    for o in DESC[name].outputs:
        for key, sub in (("droop", "margin_vs_vm"), ("keeper", "static_margin")):
            for v, ok in ((1e-6, True), (0.0, False), (-1e-6, False)):
                t = copy.deepcopy(c)
                t["outputs"][o][key][sub] = v
                assert (gates.judge_corner(t, DESC[name]) == []) == ok, (o, key, v)
        # an output whose rail has charge-sharing patterns must have its droop figures
        t = copy.deepcopy(c)
        del t["outputs"][o]["droop"]
        assert gates.judge_corner(t, DESC[name]) != []


# ------------------------------------------------------------------ committed views
@pytest.mark.parametrize("corner", CORNERS)
def test_committed_liberty_matches_regenerated(corner):
    committed = ROOT / "views" / f"idom_{corner}.lib"
    assert committed.is_file(), f"committed view missing: {committed}"
    d = differences(parse_file(committed), parse_file(lib_path(corner)))
    assert d == [], "\n".join(d[:20])


def _nudge_first_table_value(text: str, factor: float) -> str:
    m = re.search(r'cell_rise \(TIMING_DELAY_7x7ds1\) \{.*?values \( \\\n\s*"([-0-9.e]+)', text, re.S)
    v = float(m.group(1))
    return text[: m.start(1)] + f"{v * factor:.6g}" + text[m.end(1):], v


def test_view_comparison_limits_each_side():
    text = lib_path("typ_1p20V_25C").read_text()
    ref = parse(text)
    for factor, ok in ((1.011, False), (0.989, False), (1.009, True), (0.991, True)):
        t, v = _nudge_first_table_value(text, factor)
        assert v * 0.01 > 0.0005, "pick a table value where 1 % is above 0.5 ps"
        assert (differences(parse(t), ref) == []) == ok, factor
    # 0.5 ps absolute: with a planted table value of 0.02 ns (1 % = 0.2 ps) a shift of
    # 0.4 ps passes and one of 0.6 ps fails, on each side
    m = re.search(r'rise_constraint \(CONSTRAINT_4x4\) \{.*?values \( \\\n\s*"([-0-9.e]+)', text, re.S)
    base = text[: m.start(1)] + "0.02" + text[m.end(1):]
    ref2 = parse(base)
    for delta, ok in ((0.0004, True), (-0.0004, True), (0.0006, False), (-0.0006, False)):
        t = text[: m.start(1)] + f"{0.02 + delta:.6g}" + text[m.end(1):]
        assert (differences(parse(t), ref2) == []) == ok, delta


def _numbers(text):
    return [float(x) for x in re.findall(r"[-]?\d+\.\d+", text)]


def test_committed_verilog_matches_regenerated():
    committed = ROOT / "views" / "idom.v"
    assert committed.is_file(), f"committed view missing: {committed}"
    built = need(BUILD / "verilog" / "idom.v")
    a, b = committed.read_text(), built.read_text()
    strip = lambda t: re.sub(r"[-]?\d+\.\d+", "N", t)
    assert strip(a) == strip(b)
    for x, y in zip(_numbers(a), _numbers(b)):
        assert abs(x - y) <= max(0.01 * abs(y), 0.0005), (x, y)


# ------------------------------------------------------------------ Verilog model
def tb_text(c) -> str:
    """Every input pattern with the clock low (every output 0) and high (each output = its
    rail's function of the description, written here as a Verilog expression; x for a
    pattern of c.model_x_patterns(): one that breaks the input rules or leaves a dual-rail
    pair incomplete), then the delay of the first data arc of the first output and of the
    clock fall."""
    ins, outs = c.inputs, c.outputs
    rc = c.rail_cell(outs[0])
    pin = rc.data_arc_pins[0]
    st = rc.data_arc_state(pin)
    n = len(ins)
    xs = set(c.model_x_patterns())
    ok = "".join("0" if k in xs else "1" for k in range(1 << n))
    y = outs[0]
    low = " || ".join(f"{o} !== 1'b0" for o in outs)
    high = " || ".join(f"(ok[k] ? ({o} !== ({r.function.replace('!', '~')})) : ({o} !== 1'bx))"
                       for o, r in zip(outs, c.rail_cells()))
    return f"""`timescale 1ns/1ps
module tb;
  reg {', '.join(ins + [c.clock])};
  wire {', '.join(outs)};
  real t0;
  integer k, bad;
  reg [0:{(1 << n) - 1}] ok;
  {c.name} dut ({', '.join(f'.{p}({p})' for p in ins + [c.clock] + outs)});
  initial begin
    bad = 0;
    ok = {1 << n}'b{ok};
    for (k = 0; k < {1 << n}; k = k + 1) begin
      {c.clock} = 0; {{{', '.join(ins)}}} = k[{n - 1}:0]; #5;
      if ({low}) bad = bad + 1;
      {c.clock} = 1; #5;
      if ({high}) bad = bad + 1;
    end
    {c.clock} = 0; {' '.join(f'{p} = {st.get(p, 0)};' for p in ins)} #5; {c.clock} = 1; #5;
    t0 = $realtime; {pin} = 1; @(posedge {y}); $display("DELAY_DATA %0.4f", $realtime - t0);
    {c.clock} = 0; t0 = $realtime; @(negedge {y}); $display("DELAY_CLKFALL %0.4f", $realtime - t0);
    $display("BAD %0d", bad);
    $finish;
  end
endmodule
"""


@pytest.mark.parametrize("name", CELLS)
def test_verilog_model_compiles_and_runs(name, tmp_path):
    c = DESC[name]
    v = need(BUILD / "verilog" / "idom.v")
    (tmp_path / "tb.v").write_text(tb_text(c))
    r = subprocess.run(["iverilog", "-g2005", "-gspecify", "-o", str(tmp_path / "a.out"),
                        str(tmp_path / "tb.v"), str(v)], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    # the only warnings allowed are Icarus's notes that it ignores timing checks
    for line in r.stderr.splitlines():
        assert "Timing checks are not supported" in line, line
    r = subprocess.run(["vvp", "-n", str(tmp_path / "a.out")], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    out = dict(re.findall(r"^(\w+) (\S+)$", r.stdout, re.M))
    assert out["BAD"] == "0"
    # this cell's module only (the view holds every cell; the pins repeat from cell to cell)
    text = re.search(rf"^module {re.escape(name)} \(.*?^endmodule", v.read_text(), re.M | re.S).group(0)
    lib = parse_file(lib_path("typ_1p20V_25C")).one("cell", name)
    ck = re.escape(c.clock)
    # every output: its clock arc and every data arc of its rail, the typ Liberty entries at
    # the middle slew and load; the first output's first data arc and clock fall also timed
    for i, rc in enumerate(c.rail_cells()):
        o = re.escape(rc.output)
        arcs = {t.attrs["related_pin"]: t for t in lib.one("pin", rc.output).find("timing")}
        clk = re.search(rf"\({ck} => {o}\) = \(([\d.]+), ([\d.]+)\)", text)
        assert float(clk.group(1)) == pytest.approx(table(arcs[c.clock].one("cell_rise"))[2][3][3], abs=1e-4)
        assert float(clk.group(2)) == pytest.approx(table(arcs[c.clock].one("cell_fall"))[2][3][3], abs=1e-4)
        for pin in rc.data_arc_pins:
            d = float(re.search(rf"\(posedge {re.escape(pin)} => \({o} \+: {re.escape(pin)}\)\) = "
                                rf"\(([\d.]+)", text).group(1))
            assert d == pytest.approx(table(arcs[pin].one("cell_rise"))[2][3][3], abs=1e-4)
            if i == 0 and pin == rc.data_arc_pins[0]:
                assert float(out["DELAY_DATA"]) == pytest.approx(d, abs=0.002)
        if i == 0:
            assert float(out["DELAY_CLKFALL"]) == pytest.approx(float(clk.group(2)), abs=0.002)
    n_paths = len(re.findall(r"^\s*\(.*=>", text, re.M))
    assert n_paths == sum(1 + len(rc.data_arc_pins) for rc in c.rail_cells())


# ------------------------------------------------------------------ committed reports
REPORTS = [f"{n}_{k}.md" for n in CELLS for k in ("char", "leakage")]


@pytest.mark.parametrize("report", REPORTS)
def test_committed_reports_match_regenerated(report, tmp_path):
    """The committed report is the one `make char-reports` writes from this build's summary,
    line for line except its Commit line (it names the commit of the sources)."""
    from char import report as R
    p = ROOT / "reports" / report
    assert p.is_file(), f"committed report missing: {p}"
    assert R.main(["--summary", str(need(BUILD / "char" / "summary.json")), "--out-dir", str(tmp_path)]) == 0
    strip = lambda t: [ln for ln in t.splitlines() if not ln.startswith("Commit: ")]
    assert strip(p.read_text()) == strip((tmp_path / report).read_text()), \
        f"{report} differs from the regenerated one: run make char-reports"
    name = report.rsplit("_", 1)[0]
    assert summary()["cells"][name]["netlist"]["sha256"][:16] in p.read_text()


def test_report_comparison_sees_one_changed_figure(tmp_path):
    from char import report as R
    assert R.main(["--summary", str(need(BUILD / "char" / "summary.json")), "--out-dir", str(tmp_path)]) == 0
    text = (tmp_path / f"{CELLS[0]}_leakage.md").read_text()
    m = re.search(r"\| (\d+\.\d) \|", text)
    bad = text[:m.start(1)] + f"{float(m.group(1)) + 0.1:.1f}" + text[m.end(1):]
    strip = lambda t: [ln for ln in t.splitlines() if not ln.startswith("Commit: ")]
    assert strip(bad) != strip(text)


# ------------------------------------------------------------------ kit counterpart
@pytest.mark.parametrize("name", CELLS)
def test_counterpart_names_a_kit_arc_and_has_its_report(name):
    """The description's counterpart names an arc of the kit's typ Liberty (kit_pin with the
    `when` kit_when), kit_static sets every other input of the kit cell, ours_pin is a data
    pin with an arc to the first output, and the committed comparison report of the cell exists (`make compare`
    writes it; the comparison is reported, not gated, but it must be there)."""
    from char.compare import kit_arc, kit_cell
    c = load(name)
    cp = c.counterpart
    kit_arc("typ_1p20V_25C", cp)
    _, _, ins = kit_cell("typ_1p20V_25C", cp["cell"])
    assert sorted(cp["kit_static"]) == sorted(p for p in ins if p != cp["kit_pin"])
    # the compared arc is ours_pin -> the first output
    assert cp["ours_pin"] in c.rail_cell(c.outputs[0]).data_arc_pins
    rep = ROOT / "reports" / f"{name}_compare.md"
    assert rep.is_file(), f"committed comparison missing: {rep} (make compare)"
    assert cp["cell"] in rep.read_text()


def test_counterpart_with_a_wrong_when_is_refused():
    from char.compare import kit_arc
    cp = dict(FIRST.counterpart)
    kit_arc("typ_1p20V_25C", cp)
    # the same `when` on an input that it holds: no such arc in the kit's Liberty
    other = next(p for p in cp["kit_static"] if p in cp["kit_when"])
    with pytest.raises(RuntimeError):
        kit_arc("typ_1p20V_25C", {**cp, "kit_pin": other})
    with pytest.raises(RuntimeError):
        kit_arc("typ_1p20V_25C", {**cp, "kit_when": cp["kit_when"] + " * " + other})


# ------------------------------------------------------------------ input rules in the Verilog model
RULED = [n for n in CELLS if DESC[n].at_most_one_high]


def _plain_model(c, body: str) -> str:
    ports = c.inputs + [c.clock, c.output]
    return (f"`timescale 1ns/1ps\nmodule {c.name} ({', '.join(ports)});\n"
            f"  input {', '.join(c.inputs + [c.clock])};\n  output {c.output};\n"
            f"  assign {c.output} = {body};\nendmodule\n")


def test_a_cell_with_input_rules_is_listed():
    """The checks below run on every cell with an at_most_one_high rule; the library has one."""
    assert RULED, "no cell of the list has input rules: the X checks below would run on none"


@pytest.mark.parametrize("name", RULED)
def test_model_must_give_x_when_the_input_rule_breaks(name, tmp_path):
    """The function check's Icarus run (char.function.expected) refuses a model that gives the
    plain function (no x) on the patterns that break the input rule, and one that gives x in
    precharge; it takes the cell's own model."""
    from char.function import VerilogError, expected
    c = DESC[name]
    assert c.illegal_patterns()
    exp = expected(c, tmp_path / "own")
    assert sorted(exp) == c.function_patterns()
    fn = c.function.replace("!", "~")
    plain = tmp_path / "plain.v"
    plain.write_text(_plain_model(c, fn))
    with pytest.raises(VerilogError, match="breaks the input rules"):
        expected(c, tmp_path / "plain", model=plain)
    groups = c.at_most_one_high
    multi = " | ".join(f"({a} & {b})" for g in groups for i, a in enumerate(g) for b in g[i + 1:])
    xpre = tmp_path / "xpre.v"
    xpre.write_text(_plain_model(c, f"({multi}) ? 1'bx : ({fn})"))
    with pytest.raises(VerilogError, match="in precharge"):
        expected(c, tmp_path / "xpre", model=xpre)

"""Block STA gate: build/block/sta.json from block/sta.py (OpenSTA, both corners, routed netlist,
the flow's SPEF), and the planted misses it must catch: a violating path (setup, hold, one corner
only), an AO32 arc removed from our Liberty (data arcs in one corner, the clock arc), the arcs
of one output of the dual-rail XOR removed (data arcs, clock arc), an unexpected warning, and a
missing or damaged input. The domino instances are the instances of the cells of
cells/list.txt in the block's source; their pins and outputs come from the cells'
descriptions (the planted Liberty damages are on the first cell's pins, and on the second
output of the first cell with several outputs)."""
from __future__ import annotations

import json
import os
import re
from pathlib import Path

import pytest

from conftest import BUILD, CELL, CELLS, ROOT, need
from block import sta
from cells.describe import load

BLOCK = ROOT / "block"
SDC = BLOCK / "constraint.sdc"
SPEC = BLOCK / "spec.yaml"
RES = BUILD / "block" / "flow" / "results" / "ihp-sg13g2" / "idom_block" / "base"
# {instance: cell} of the library's cells in the block's source
DOMINO = sta.domino_instances((BLOCK / "src" / "idom_block.v").read_text())
INSTANCES = sorted(DOMINO)
# the planted Liberty damages act on the first cell; its instances in the block
D = load(CELL)
ON_CELL = [i for i in INSTANCES if DOMINO[i] == CELL]
# the first cell of the list with several outputs (the dual-rail XOR) and its instances
MULTI = next((c for c in CELLS if len(load(c).outputs) > 1), None)
ON_MULTI = [i for i in INSTANCES if DOMINO[i] == MULTI]
CORNERS = ["typ", "slow"]
LIBS = {"typ": "idom_typ_1p20V_25C.lib", "slow": "idom_slow_1p08V_125C.lib"}


def kit_lib_dir() -> Path:
    fh = os.environ.get("FLOW_HOME")
    if not fh:
        pytest.fail("FLOW_HOME is not set")
    return Path(fh) / "platforms" / "ihp-sg13g2" / "lib"


@pytest.fixture(scope="module")
def result() -> dict:
    return json.loads(need(BUILD / "block" / "sta.json").read_text())


# ------------------------------------------------------------------ the build's verdict

def test_sta_gate_passes(result):
    assert result["ok"], result["problems"]
    assert result["problems"] == []


@pytest.mark.parametrize("corner", CORNERS)
def test_no_violation_and_groups(result, corner):
    c = result["corners"][corner]
    for key in ("setup", "hold"):
        assert c[key]["wns"] is not None and c[key]["wns"] >= 0, (corner, key, c[key])
        assert c[key]["tns"] == 0
        assert set(c[key]["groups"]) >= {"clk", "asynchronous"}
    for name in ("max slew", "max capacitance", "max fanout"):
        assert c["limits"][name] >= 0


def test_planted_cell_is_in_the_block():
    assert ON_CELL, f"the block has no instance of {CELL}"


@pytest.mark.parametrize("corner", CORNERS)
def test_every_domino_arc_and_check_timed(result, corner):
    assert result["instances"] == DOMINO
    for inst, cell in DOMINO.items():
        dc = load(cell)
        d = result["domino"][corner][inst]
        assert set(d) == set(dc.inputs + [dc.clock]), (inst, sorted(d))
        for pin in dc.inputs + [dc.clock]:
            assert d[pin]["setup"] is not None and d[pin]["hold"] is not None, (inst, pin)
        # every output each pin reaches has its setup and hold path: both rails of a dual-rail
        # cell from each data pin and from the clock
        for pin, out in sta.probes(dc):
            to = d[pin]["to"][out]
            assert to["setup"] is not None and to["hold"] is not None, (inst, pin, out)
            assert to["setup"] >= 0 and to["hold"] >= 0, (inst, pin, out, to)
        assert {o for _, o in sta.probes(dc)} == set(dc.outputs)
        assert {p for p, _ in sta.probes(dc)} == set(dc.inputs + [dc.clock])
        for pin in dc.inputs:
            assert set(d[pin]["check_kinds"]) == {"max data check", "min data check",
                                                  "max liberty check", "min liberty check"}


def test_sta_used_the_flow_spef(result):
    assert Path(result["spef"]) == (RES / "6_final.spef").resolve()
    assert result["warnings"]["unexpected"] == []


# ------------------------------------------------------------------ WNS/TNS reduction

@pytest.mark.parametrize("rows, wns, tns", [
    ([("a", -0.2), ("b", -0.5), ("c", 0.3)], -0.5, -0.7),
    ([("a", 0.7), ("b", 0.3)], 0.3, 0.0),
])
def test_wns_tns_both_orders(rows, wns, tns):
    for order in (rows, list(reversed(rows))):
        w, t = sta.wns_tns(order)
        assert w == wns and t == pytest.approx(tns)


def test_wns_of_nothing_is_none():
    assert sta.wns_tns([]) == (None, 0.0)


def test_unparsed_end_line_fails():
    text = "max_delay/setup group clk\n\nEndpoint  Delay\n------\nq[0] (output) 1.0 0.5 0.5 (MET)\ngarbage here\n"
    with pytest.raises(sta.StaError):
        sta.parse_end_tables(text)


def test_truncated_output_fails():
    out = (BUILD / "block" / "sta" / "sta.out")
    text = need(out).read_text()
    cut = text[: text.index("@@ENDS slow max")]
    res = sta.judge(cut, 0, sta.load_spec(SPEC), DOMINO)
    assert not res["ok"]
    assert any("@@ALL_DONE" in p for p in res["problems"])
    assert any("corner slow" in p for p in res["problems"])


def test_nonzero_exit_fails():
    text = need(BUILD / "block" / "sta" / "sta.out").read_text()
    res = sta.judge(text, 1, sta.load_spec(SPEC), DOMINO)
    assert not res["ok"] and any("exit code 1" in p for p in res["problems"])


# ------------------------------------------------------------------ planted runs

def liberty_cell_span(text: str, cell: str) -> tuple[int, int]:
    m = re.search(r'\bcell\s*\(\s*"?' + re.escape(cell) + r'"?\s*\)\s*\{', text)
    assert m, f"cell {cell} not in Liberty"
    return m.start(), _close(text, m.end() - 1)


def _close(text: str, open_idx: int) -> int:
    depth = 0
    for i in range(open_idx, len(text)):
        if text[i] == "{":
            depth += 1
        elif text[i] == "}":
            depth -= 1
            if depth == 0:
                return i + 1
    raise AssertionError("unbalanced braces in Liberty")


def drop_arcs(text: str, cell: str, related: set[str]) -> tuple[str, int]:
    """Remove the timing() groups of ``cell`` whose related_pin is in ``related``."""
    s, e = liberty_cell_span(text, cell)
    body = text[s:e]
    out, i, n = [], 0, 0
    for m in re.finditer(r"\btiming\s*\(\s*\)\s*\{", body):
        if m.start() < i:
            continue
        end = _close(body, m.end() - 1)
        grp = body[m.start():end]
        rp = re.search(r'related_pin\s*:\s*"?([A-Za-z0-9_]+)"?', grp)
        if rp and rp.group(1) in related:
            out.append(body[i:m.start()])
            i = end
            n += 1
    out.append(body[i:])
    return text[:s] + "".join(out) + text[e:], n


def drop_pin_checks(text: str, cell: str, pin: str) -> tuple[str, int]:
    """Remove every timing() group inside pin(``pin``) of ``cell`` (its setup/hold checks)."""
    s, e = liberty_cell_span(text, cell)
    body = text[s:e]
    m = re.search(r"\bpin\s*\(\s*\"?" + re.escape(pin) + r"\"?\s*\)\s*\{", body)
    assert m, f"pin {pin} not in cell {cell}"
    ps, pe = m.start(), _close(body, m.end() - 1)
    pbody = body[ps:pe]
    out, i, n = [], 0, 0
    for t in re.finditer(r"\btiming\s*\(\s*\)\s*\{", pbody):
        if t.start() < i:
            continue
        end = _close(pbody, t.end() - 1)
        out.append(pbody[i:t.start()])
        i = end
        n += 1
    out.append(pbody[i:])
    body = body[:ps] + "".join(out) + body[pe:]
    return text[:s] + body + text[e:], n


def scale_delays(text: str, cell: str, factor: float) -> str:
    s, e = liberty_cell_span(text, cell)
    body = text[s:e]

    def scale_group(m):
        grp = m.group(0)
        return re.sub(r"values\s*\((.*?)\)\s*;",
                      lambda v: "values (" + re.sub(r"-?\d+\.?\d*(?:[eE][-+]?\d+)?",
                                                    lambda x: repr(float(x.group(0)) * factor),
                                                    v.group(1)) + ");", grp, flags=re.S)
    body = re.sub(r"\b(cell_rise|cell_fall)\s*\([^)]*\)\s*\{[^{}]*\}", scale_group, body)
    return text[:s] + body + text[e:]


def run_planted(tmp_path, typ_lib=None, slow_lib=None, sdc_extra="", spef=None) -> dict:
    libdir = tmp_path / "lib"
    libdir.mkdir(exist_ok=True)
    for corner, text in (("typ", typ_lib), ("slow", slow_lib)):
        src = need(BUILD / "lib" / LIBS[corner])
        (libdir / LIBS[corner]).write_text(text if text is not None else src.read_text())
    sdc = tmp_path / "constraint.sdc"
    sdc.write_text(SDC.read_text() + "\n" + sdc_extra + "\n")
    return sta.run(need(RES / "6_final.v"), spef or need(RES / "6_final.spef"), sdc, SPEC,
                   kit_lib_dir(), libdir, tmp_path / "run")


def test_unchanged_copy_passes(tmp_path):
    """The planted runs below start from this one, which must pass."""
    res = run_planted(tmp_path)
    assert res["ok"], res["problems"]


def test_data_arcs_removed_fail(tmp_path):
    """Our typ Liberty (the corner OpenSTA links the netlist with) without the data arcs."""
    text, n = drop_arcs(need(BUILD / "lib" / LIBS["typ"]).read_text(), CELL, set(D.inputs))
    assert n >= len(D.inputs)
    res = run_planted(tmp_path, typ_lib=text)
    assert not res["ok"]
    i = ON_CELL[0]
    for o in sta.reached_outputs(D, D.inputs[0]):
        assert f"typ: no setup path through {i}/{D.inputs[0]} -> {i}/{o}" in res["problems"], \
            res["problems"]


def test_one_data_arc_removed_fails_alone(tmp_path):
    """Only the last input's arc removed (both corners): that pin fails at every instance of
    the cell, the other pins pass."""
    pin = D.inputs[-1]
    typ, n1 = drop_arcs(need(BUILD / "lib" / LIBS["typ"]).read_text(), CELL, {pin})
    slow, n2 = drop_arcs(need(BUILD / "lib" / LIBS["slow"]).read_text(), CELL, {pin})
    assert n1 >= 1 and n2 >= 1
    res = run_planted(tmp_path, typ_lib=typ, slow_lib=slow)
    assert not res["ok"]
    arc = [p for p in res["problems"] if "path through" in p]
    for c in CORNERS:
        for inst in ON_CELL:
            for o in sta.reached_outputs(D, pin):
                assert f"{c}: no setup path through {inst}/{pin} -> {inst}/{o}" in arc, arc
    assert all(f"/{pin} -> " in p for p in arc), arc
    for c in CORNERS:
        for inst in ON_CELL:
            for other in [p for p in D.inputs if p != pin] + [D.clock]:
                assert res["domino"][c][inst][other]["setup"] is not None


def test_data_arcs_removed_in_slow_only_fail(tmp_path):
    """Arcs missing in the slow Liberty only: OpenSTA warns (1111) and the gate fails on it."""
    text, n = drop_arcs(need(BUILD / "lib" / LIBS["slow"]).read_text(), CELL, set(D.inputs))
    assert n >= len(D.inputs)
    res = run_planted(tmp_path, slow_lib=text)
    assert not res["ok"]
    assert any("Warning 1111" in w for w in res["warnings"]["unexpected"]), res["problems"]


def test_clock_arc_removed_fails(tmp_path):
    typ, n1 = drop_arcs(need(BUILD / "lib" / LIBS["typ"]).read_text(), CELL, {D.clock})
    slow, n2 = drop_arcs(need(BUILD / "lib" / LIBS["slow"]).read_text(), CELL, {D.clock})
    assert n1 >= 1 and n2 >= 1
    res = run_planted(tmp_path, typ_lib=typ, slow_lib=slow)
    assert not res["ok"]
    i = ON_CELL[-1]
    for o in D.outputs:
        assert any(f"through {i}/{D.clock} -> {i}/{o}" in p for p in res["problems"]), \
            res["problems"]


def test_setup_violation_on_one_output_fails(tmp_path):
    res = run_planted(tmp_path, sdc_extra="set_output_delay -max 3.9 -clock clk [get_ports {q[1]}]")
    assert not res["ok"]
    assert any("setup: WNS" in p for p in res["problems"]), res["problems"]
    for c in CORNERS:
        assert res["corners"][c]["hold"]["wns"] >= 0


def test_hold_violation_on_one_output_fails(tmp_path):
    res = run_planted(tmp_path, sdc_extra="set_output_delay -min -1.5 -clock clk [get_ports {q[2]}]")
    assert not res["ok"]
    assert any("hold: WNS" in p for p in res["problems"]), res["problems"]
    for c in CORNERS:
        assert res["corners"][c]["setup"]["wns"] >= 0


def test_slow_corner_only_violation_fails(tmp_path):
    slow = scale_delays(need(BUILD / "lib" / LIBS["slow"]).read_text(), CELL, 20.0)
    res = run_planted(tmp_path, slow_lib=slow)
    assert not res["ok"]
    assert res["corners"]["typ"]["setup"]["wns"] >= 0
    assert res["corners"]["slow"]["setup"]["wns"] < 0
    assert any(p.startswith("slow setup: WNS") for p in res["problems"]), res["problems"]


def test_unexpected_warning_fails(tmp_path):
    res = run_planted(tmp_path, sdc_extra="set_load 0.01 [get_ports {nosuchport}]")
    assert not res["ok"]
    assert any("unexpected warning" in p for p in res["problems"]), res["problems"]


def test_truncated_spef_fails(tmp_path):
    text = need(RES / "6_final.spef").read_text()
    bad = tmp_path / "cut.spef"
    bad.write_text(text[: len(text) // 2])
    res = run_planted(tmp_path, spef=bad)
    assert not res["ok"], "a SPEF cut in half passed"


def test_missing_inputs_fail(tmp_path):
    res = sta.run(tmp_path / "none.v", need(RES / "6_final.spef"), SDC, SPEC, kit_lib_dir(),
                  BUILD / "lib", tmp_path / "run")
    assert not res["ok"] and any("missing" in p for p in res["problems"])
    res = sta.run(need(RES / "6_final.v"), need(RES / "6_final.spef"), SDC, SPEC, kit_lib_dir(),
                  tmp_path / "nolib", tmp_path / "run2")
    assert not res["ok"] and any("missing" in p for p in res["problems"])


def test_missing_path_group_fails(tmp_path):
    """The reset recovery/removal checks cut: the 'asynchronous' group vanishes, 'clk' stays."""
    res = run_planted(tmp_path, sdc_extra="set_false_path -from [get_ports {rst_n}]")
    assert not res["ok"]
    grp = [p for p in res["problems"] if "path group" in p]
    assert grp and all("['asynchronous']" in p for p in grp), res["problems"]
    assert len(grp) == 2 * len(CORNERS)


def test_one_limit_violated_fails(tmp_path):
    res = run_planted(tmp_path, sdc_extra="set_max_fanout 2 [current_design]")
    assert not res["ok"]
    lim = [p for p in res["problems"] if "violated" in p]
    assert lim and all("max fanout" in p for p in lim), res["problems"]


def test_unannotated_driver_with_load_fails():
    text = need(BUILD / "block" / "sta" / "sta.out").read_text()
    assert "@@ANNOT_END\n" in text
    bad = text.replace("@@ANNOT_END\n", "@@ANNOT_END\n@@PINNET u_planted/Y 3\n", 1)
    res = sta.judge(bad, 0, sta.load_spec(SPEC), DOMINO)
    assert not res["ok"] and any("u_planted/Y has no parasitics but drives 2" in p for p in res["problems"])


def test_liberty_checks_of_one_pin_removed_fail(tmp_path):
    """One input (the second to last) without its setup_falling/hold_falling (both corners):
    that pin fails, the other pins pass."""
    pin = D.inputs[-2]
    typ, n1 = drop_pin_checks(need(BUILD / "lib" / LIBS["typ"]).read_text(), CELL, pin)
    slow, n2 = drop_pin_checks(need(BUILD / "lib" / LIBS["slow"]).read_text(), CELL, pin)
    assert n1 >= 2 and n2 >= 2
    res = run_planted(tmp_path, typ_lib=typ, slow_lib=slow)
    assert not res["ok"]
    kinds = [p for p in res["problems"] if "liberty check" in p]
    for c in CORNERS:
        for inst in ON_CELL:
            assert f"{c}: {inst}/{pin} has no min liberty check" in kinds, res["problems"]
    assert all(f"/{pin} " in p for p in kinds), kinds
    assert all(f"/{pin}" in p for p in res["problems"]), res["problems"]


def _with_slack(text: str, section: str, value: str) -> str:
    """The sta output with the first endpoint slack of a @@ENDS section replaced by ``value``."""
    i = text.index(section)
    m = re.compile(r"^(\S+ \([^)]*\)\s+-?\d+\.\d+\s+-?\d+\.\d+\s+)(-?\d+\.\d+) \((MET|VIOLATED)\)$",
                   re.M).search(text, i)
    assert m
    return text[:m.start(2)] + value + " (MET)" + text[m.end(3) + 1:]


@pytest.mark.parametrize("section", ["@@ENDS typ max", "@@ENDS slow min"])
def test_slack_limit_both_sides(section):
    text = need(BUILD / "block" / "sta" / "sta.out").read_text()
    spec = sta.load_spec(SPEC)
    assert sta.judge(_with_slack(text, section, "0.0000"), 0, spec, DOMINO)["ok"]
    res = sta.judge(_with_slack(text, section, "-0.0001"), 0, spec, DOMINO)
    assert not res["ok"]
    corner, kind = section.split()[1], {"max": "setup", "min": "hold"}[section.split()[2]]
    assert res["problems"] == [f"{corner} {kind}: WNS -0.0001 < 0 (TNS -0.0001)"]


def test_limit_slack_both_sides():
    text = need(BUILD / "block" / "sta" / "sta.out").read_text()
    i = text.index("@@CHECKTYPES slow")
    m = re.compile(r"^(\S+\s+\S+\s+\S+\s+)(-?\d+(?:\.\d+)?) \((MET|VIOLATED)\)$", re.M).search(text, i)
    assert m
    spec = sta.load_spec(SPEC)
    for value, ok in (("0.0000", True), ("-0.0001", False)):
        t = text[:m.start(2)] + value + " (MET)" + text[m.end(3) + 1:]
        res = sta.judge(t, 0, spec, DOMINO)
        assert res["ok"] is ok, res["problems"]


def test_lost_domino_instance_fails():
    """A netlist without its last domino instance: the probes of the others pass, the
    instance list does not."""
    text = need(BUILD / "block" / "sta" / "sta.out").read_text()
    fewer = {i: c for i, c in DOMINO.items() if i != INSTANCES[-1]}
    res = sta.judge(text, 0, sta.load_spec(SPEC), fewer)
    assert not res["ok"]
    assert res["problems"] == [f"domino instances {sorted(fewer)} != spec {INSTANCES}"]


# ------------------------------------------------------------------ several outputs (dual-rail)

def drop_output_arcs(text: str, cell: str, output: str, related: set[str]) -> tuple[str, int]:
    """Remove the timing() groups inside pin(``output``) of ``cell`` whose related_pin is in
    ``related`` (the arcs to that output alone)."""
    s, e = liberty_cell_span(text, cell)
    body = text[s:e]
    m = re.search(r"\bpin\s*\(\s*\"?" + re.escape(output) + r"\"?\s*\)\s*\{", body)
    assert m, f"pin {output} not in cell {cell}"
    ps, pe = m.start(), _close(body, m.end() - 1)
    pbody = body[ps:pe]
    out, i, n = [], 0, 0
    for t in re.finditer(r"\btiming\s*\(\s*\)\s*\{", pbody):
        if t.start() < i:
            continue
        end = _close(pbody, t.end() - 1)
        rp = re.search(r'related_pin\s*:\s*"?([A-Za-z0-9_]+)"?', pbody[t.start():end])
        if rp and rp.group(1) in related:
            out.append(pbody[i:t.start()])
            i = end
            n += 1
    out.append(pbody[i:])
    body = body[:ps] + "".join(out) + body[pe:]
    return text[:s] + body + text[e:], n


def test_block_has_a_cell_with_several_outputs():
    assert MULTI is not None, "no cell of the list has several outputs"
    assert ON_MULTI, f"the block has no instance of {MULTI}"


def test_probes_of_a_dual_rail_cell():
    """Every data pin of the XOR reaches both outputs; the clock too."""
    m = load(MULTI)
    assert sta.probes(m) == [(p, o) for p in m.inputs + [m.clock] for o in m.outputs]
    assert sta.reached_outputs(load(CELL), load(CELL).inputs[0]) == [load(CELL).output]


@pytest.mark.parametrize("what", ["data", "clock"])
def test_arcs_of_one_output_removed_fail(what, tmp_path):
    """The arcs to the second output of the XOR only (both corners): every probe to that
    output fails, each probe to the first output still finds its path."""
    m = load(MULTI)
    first, second = m.outputs[0], m.outputs[-1]
    related = set(m.inputs) if what == "data" else {m.clock}
    typ, n1 = drop_output_arcs(need(BUILD / "lib" / LIBS["typ"]).read_text(), MULTI, second,
                               related)
    slow, n2 = drop_output_arcs(need(BUILD / "lib" / LIBS["slow"]).read_text(), MULTI, second,
                                related)
    assert n1 >= len(related) and n2 >= len(related)
    res = run_planted(tmp_path, typ_lib=typ, slow_lib=slow)
    assert not res["ok"]
    for c in CORNERS:
        for inst in ON_MULTI:
            for pin in sorted(related):
                for arc in ("setup", "hold"):
                    assert f"{c}: no {arc} path through {inst}/{pin} -> {inst}/{second}" in \
                        res["problems"], res["problems"]
                d = res["domino"][c][inst][pin]
                assert d["to"][first]["setup"] is not None and d["to"][first]["hold"] is not None
                assert d["to"][second]["setup"] is None
                assert d["setup"] is None           # the pin's least slack needs every output
    assert all(any(f"-> {i}/{second}" in p for i in ON_MULTI) for p in res["problems"]), \
        res["problems"]


# ------------------------------------------------------------------ the registers (idom_dff_1)

REGS = sta.register_instances((BLOCK / "src" / "idom_block.v").read_text())


def test_registers_are_the_flop_and_the_spec():
    """The launch and capture registers are instances of the library's sequential cell, the
    ones spec ``register_instances`` names, in the source and in the routed netlist."""
    from cells.describe import SEQ_KINDS, cell_names
    assert REGS and set(REGS.values()) <= set(cell_names(kinds=SEQ_KINDS))
    assert sorted(REGS) == sorted(sta.load_spec(SPEC)["register_instances"])


@pytest.mark.parametrize("corner", CORNERS)
def test_register_checks_timed(result, corner):
    """Our Liberty's setup and hold checks on each register's data pin show up in the STA."""
    assert result["register_instances"] == REGS
    for inst, cell in REGS.items():
        for pin in load(cell).inputs:
            kinds = result["registers"][corner][inst][pin]
            assert "max liberty check" in kinds and "min liberty check" in kinds, (inst, kinds)


def _drop_reg_section(text: str, marker: str, keep_max: bool) -> str:
    """The sta output with one @@REG section emptied, or with its min (hold) paths removed."""
    i = text.index(marker + "\n")
    j = text.index("\n@@", i + len(marker))
    body = text[i + len(marker) + 1:j]
    if keep_max:
        paths = re.split(r"(?=^Startpoint: )", body, flags=re.M)
        body = "".join(p for p in paths if "Path Type: min" not in p)
    else:
        body = "No paths found.\n"
    return text[:i + len(marker) + 1] + body + text[j:]


def test_register_hold_check_missing_fails():
    text = need(BUILD / "block" / "sta" / "sta.out").read_text()
    spec = sta.load_spec(SPEC)
    inst = sorted(REGS)[0]
    pin = load(REGS[inst]).inputs[0]
    assert sta.judge(text, 0, spec, DOMINO, REGS)["ok"]
    res = sta.judge(_drop_reg_section(text, f"@@REG slow {inst} {pin}", True), 0, spec,
                    DOMINO, REGS)
    assert res["problems"] == [f"slow: register {inst}/{pin} has no min liberty check"], \
        res["problems"]
    res = sta.judge(_drop_reg_section(text, f"@@REG typ {inst} {pin}", False), 0, spec,
                    DOMINO, REGS)
    assert f"typ: register {inst}/{pin} has no max liberty check" in res["problems"]
    assert f"typ: register {inst}/{pin} has no min liberty check" in res["problems"]


def test_lost_register_fails():
    text = need(BUILD / "block" / "sta" / "sta.out").read_text()
    fewer = {i: c for i, c in REGS.items() if i != sorted(REGS)[-1]}
    res = sta.judge(text, 0, sta.load_spec(SPEC), DOMINO, fewer)
    assert res["problems"] == [f"register instances {sorted(fewer)} != spec "
                               f"{sorted(REGS)}"], res["problems"]

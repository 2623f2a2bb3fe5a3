"""Characterisation area: the runner, the scheduler, the setup/hold search, the netlist
reader, the Liberty reader and the worst/least selections, each on small planted inputs (no
build output needed)."""
from __future__ import annotations

import math
import os
import threading
import time
from pathlib import Path

import pytest

from cells.describe import cell_names, load
from char import scheduler, search, spice
from char.characterize import interp, interp_points, label, worst_droop, worst_table
from char.liberty_parse import LibertyError, floats, parse
from char.netlist import NetlistError, load_extracted, load_schematic, parse as parse_netlist
from char.summary import least_state, worst_state

ROOT = Path(__file__).resolve().parent.parent
BUILD = Path(os.environ.get("IDOM_BUILD", ROOT / "build"))
CELL = "idom_ao32_1"          # the planted netlists below are edits of this cell's schematic
DESC = load(CELL)
CDL = DESC.schematic


@pytest.fixture
def run_root(tmp_path, monkeypatch):
    monkeypatch.setenv("IDOM_CHAR_RUN", str(tmp_path / "runs"))
    return tmp_path


RC_DECK = """* RC
R1 in out 1k
C1 out 0 1p
V1 in 0 PWL(0 0 1p 1)
.control
set num_threads=1
tran 1p 5n
meas tran tau when v(out)=0.632120559 rise=1
{extra}
echo "RESULT tau $&tau"
.endc
.end
"""

RC_CIRCUIT = """* RC session
R1 in out 1k
C1 out 0 1p
V1 in 0 PWL(0 0 1p 1)
.control
set num_threads=1
.endc
.end
"""


# ------------------------------------------------------------------ runner
def test_runner_measures_rc_time_constant(run_root):
    r = spice.run_deck("rc", RC_DECK.format(extra=""), ["tau"])
    assert r["tau"] == pytest.approx(1e-9, rel=0.01)
    assert (run_root / "runs" / "rc" / ".spiceinit").is_file()


def test_runner_raises_on_failed_measurement(run_root):
    deck = RC_DECK.format(extra="meas tran never when v(out)=2 rise=1\necho \"RESULT never $&never\"")
    with pytest.raises(spice.SpiceError):
        spice.run_deck("rc_fail", deck, ["tau", "never"])


def test_runner_raises_on_missing_result(run_root):
    with pytest.raises(spice.SpiceError, match="missing"):
        spice.run_deck("rc_missing", RC_DECK.format(extra=""), ["tau", "other"])


def test_runner_raises_on_ngspice_error(run_root):
    deck = "* bad\nX1 a b nosuchsubckt\n.control\nop\necho \"RESULT x 1\"\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError):
        spice.run_deck("bad", deck, ["x"])


def test_session_runs_altered_circuit_and_matches_batch(run_root):
    """A session run after `alter` gives what a batch deck of the altered circuit gives."""
    with spice.Session("rc_session", RC_CIRCUIT) as s:
        a = s.run(["tran 1p 5n", "meas tran tau when v(out)=0.632120559 rise=1",
                   'echo "RESULT tau $&tau"'], ["tau"])
        b = s.run(["destroy all", "alter @c1[capacitance] = 2p", "tran 1p 10n",
                   "meas tran tau when v(out)=0.632120559 rise=1", 'echo "RESULT tau $&tau"'], ["tau"])
        assert s.runs == 2
    assert a["tau"] == pytest.approx(1e-9, rel=0.01)
    assert b["tau"] == pytest.approx(2e-9, rel=0.01)
    batch = spice.run_deck("rc_batch", RC_DECK.format(extra="").replace("C1 out 0 1p", "C1 out 0 2p")
                           .replace("tran 1p 5n", "tran 1p 10n"), ["tau"])
    assert b["tau"] == pytest.approx(batch["tau"], rel=1e-6)


def test_session_raises_on_failed_measurement_and_on_error(run_root):
    with spice.Session("rc_session_fail", RC_CIRCUIT) as s:
        with pytest.raises(spice.SpiceError):
            s.run(["tran 1p 5n", "meas tran never when v(out)=2 rise=1",
                   'echo "RESULT never $&never"'], ["never"])
    with spice.Session("rc_session_missing", RC_CIRCUIT) as s:
        with pytest.raises(spice.SpiceError, match="missing"):
            s.run(["tran 1p 5n", 'echo "RESULT other 1"'], ["tau"])
    with pytest.raises(spice.SpiceError):
        spice.Session("bad_session", "* bad\nX1 a b nosuchsubckt\n.end\n")


def test_session_raises_when_ngspice_ends(run_root):
    with spice.Session("rc_session_quit", RC_CIRCUIT) as s:
        with pytest.raises(spice.SpiceError, match="ended"):
            s.run(["quit"], [])


def test_parse_results_rejects_garbage():
    with pytest.raises(spice.SpiceError):
        spice.parse_results("RESULT a \n", ["a"])
    with pytest.raises(spice.SpiceError):
        spice.parse_results("RESULT a 1.0\nRESULT a 2.0\n", ["a"])
    with pytest.raises(spice.SpiceError):
        spice.parse_results("RESULT a nan\n", ["a"])
    assert spice.parse_results("RESULT a -1.5E-10\n", ["a"]) == {"a": -1.5e-10}


def test_check_log_flags_errors():
    for line in ["Error: measure tau out of interval", "meas tran x failed!",
                 "doAnalyses: TRAN:  Timestep too small", "Warning: singular matrix",
                 "Warning : voltage source vclk has non-increasing PWL time points."]:
        with pytest.raises(spice.SpiceError):
            spice.check_log(line)
    spice.check_log("Note: Simulation executed from .control section")


# ------------------------------------------------------------------ scheduler
def test_core_count_is_read_at_run_time(monkeypatch):
    monkeypatch.delenv("IDOM_JOBS", raising=False)
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 1, 2, 3, 4})
    assert scheduler.cores() == 5
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: set(range(13)))
    assert scheduler.cores() == 13
    assert spice.jobs() == 13
    # IDOM_JOBS may lower the count, never raise it
    monkeypatch.setenv("IDOM_JOBS", "40")
    assert scheduler.cores() == 13
    monkeypatch.setenv("IDOM_JOBS", "2")
    assert scheduler.cores() == 2
    for bad in ("0", "-3", "many"):
        monkeypatch.setenv("IDOM_JOBS", bad)
        with pytest.raises(scheduler.SchedulerError):
            scheduler.cores()


def test_core_count_without_affinity_uses_cpu_count(monkeypatch):
    monkeypatch.delenv("IDOM_JOBS", raising=False)
    monkeypatch.delattr(os, "sched_getaffinity")
    monkeypatch.setattr(os, "cpu_count", lambda: 6)
    assert scheduler.cores() == 6


def test_scheduler_keeps_all_workers_busy_and_no_more():
    lock = threading.Lock()
    state = {"now": 0, "peak": 0}

    def task(_):
        with lock:
            state["now"] += 1
            state["peak"] = max(state["peak"], state["now"])
        time.sleep(0.05)
        with lock:
            state["now"] -= 1
        return 1
    run = scheduler.run_detail({i: task for i in range(24)}, workers=6)
    assert state["peak"] == 6
    assert sum(run.results.values()) == 24 and run.workers == 6


def test_scheduler_follows_dependencies_and_passes_results():
    deps = {"c": ("a", "b"), "d": ("c",)}
    tasks = {"a": lambda d: 1, "b": lambda d: 2, "c": lambda d: d["a"] + d["b"],
             "d": lambda d: d["c"] * 10}
    res = scheduler.run_all(tasks, deps, workers=3)
    assert res == {"a": 1, "b": 2, "c": 3, "d": 30}
    run = scheduler.run_detail(tasks, deps, workers=3)
    assert run.start["c"] >= max(run.end["a"], run.end["b"])
    assert run.start["d"] >= run.end["c"]
    length, chain = run.critical_path()
    assert chain[-1] == "d" and chain[-2] == "c"


def test_scheduler_starts_the_longest_chain_first():
    started = []
    tasks = {k: (lambda d, k=k: started.append(k)) for k in ("short", "long1", "long2")}
    deps = {"long2": ("long1",)}
    weight = {"short": 5.0, "long1": 1.0, "long2": 10.0}.get
    scheduler.run_all(tasks, deps, weight, workers=1)
    assert started == ["long1", "long2", "short"]


def test_a_failing_task_fails_the_whole_run():
    ran = []

    def ok(k):
        return lambda d: ran.append(k) or k

    def boom(d):
        raise spice.SpiceError("planted")
    tasks = {"a": ok("a"), "bad": boom, "after": ok("after")}
    for workers in (1, 4):
        ran.clear()
        with pytest.raises(scheduler.SchedulerError, match="bad.*planted") as e:
            scheduler.run_all(tasks, {"after": ("bad",)}, workers=workers)
        assert isinstance(e.value.__cause__, spice.SpiceError)
        assert "after" not in ran
    # one failure among many: no task starts after it, the run still fails
    started = []

    def slow(k):
        def f(d):
            started.append(k)
            time.sleep(0.01)
            return k
        return f
    many = {i: slow(i) for i in range(50)}
    many["x"] = boom
    weight = lambda k: 100.0 if k == "x" else 1.0
    with pytest.raises(scheduler.SchedulerError):
        scheduler.run_all(many, weight=weight, workers=2)
    assert len(started) < 50


def test_scheduler_rejects_cycles_and_unknown_dependencies():
    with pytest.raises(scheduler.SchedulerError, match="cycle"):
        scheduler.run_all({"a": lambda d: 1, "b": lambda d: 2}, {"a": ("b",), "b": ("a",)})
    with pytest.raises(scheduler.SchedulerError, match="unknown"):
        scheduler.run_all({"a": lambda d: 1}, {"a": ("zz",)})


def test_run_many_reraises_first_error():
    def boom(x):
        if x == 2:
            raise spice.SpiceError("planted")
        return x
    with pytest.raises(scheduler.SchedulerError, match="planted"):
        spice.run_many([1, 2, 3], boom)
    assert spice.run_many([1, 3, 5], lambda x: x * 2) == [2, 6, 10]


# ------------------------------------------------------------------ setup/hold search
def _counted(f):
    calls = []

    def probe(x):
        calls.append(x)
        return f(x)
    return probe, calls


SHAPES = {
    "linear": lambda r: (lambda x: 0.02 * (x - r)),
    "sigmoid": lambda r: (lambda x: math.tanh((x - r) / 12 + 0.4) - math.tanh(0.4)),
    "saturating": lambda r: (lambda x: min(0.12, max(-1.0, 0.05 * (x - r)))),
    "step": lambda r: (lambda x: 1.0 if x >= r else -1.0),
}


@pytest.mark.parametrize("shape", sorted(SHAPES))
@pytest.mark.parametrize("miss", [0.0, 3.0, -40.0, 300.0, -900.0])
def test_search_finds_the_threshold_to_the_tolerance(shape, miss):
    """The guess may be off by far more than its expected error: the bracket widens until a
    failing and a passing run hold the answer; the result is a tested pair within tol."""
    answer = 537.3
    f = SHAPES[shape](answer)
    probe, calls = _counted(f)
    r = search.threshold(probe, answer + miss, 0.02, 10.0, 1.0, max_runs=40)
    assert f(r.passing) >= 0 > f(r.failing)
    assert r.failing < answer <= r.passing + 1e-9
    assert 0 < r.passing - r.failing <= 1.0
    assert r.passing in calls and r.failing in calls and r.runs == len(calls)


def test_search_with_a_good_guess_needs_few_runs():
    f = SHAPES["linear"](200.0)
    r = search.threshold(f, 200.3, 0.02, 5.0, 1.0)
    assert r.runs <= 4


def test_search_never_passes_silently():
    # a margin that never passes: the search fails after max_runs, it does not return a guess
    with pytest.raises(search.SearchError, match="runs"):
        search.threshold(lambda x: -1.0, 0.0, 0.1, 5.0, 1.0, max_runs=12)
    with pytest.raises(search.SearchError, match="runs"):
        search.threshold(lambda x: 1.0, 0.0, 0.1, 5.0, 1.0, max_runs=12)
    # a margin that is not a number
    with pytest.raises(search.SearchError, match="finite"):
        search.threshold(lambda x: float("nan"), 0.0, 0.1, 5.0, 1.0)
    # a margin that falls with x (a wrong bench): the pair comes out in the wrong order
    with pytest.raises(search.SearchError):
        search.threshold(lambda x: -(x - 10.0), 0.0, 0.1, 5.0, 1.0)
    # a bad start
    with pytest.raises(search.SearchError):
        search.threshold(lambda x: x, 0.0, -1.0, 5.0, 1.0)


def test_refine_needs_a_tested_bracket():
    with pytest.raises(search.SearchError):
        search.refine(lambda x: x, 1.0, 1.0, 2.0, 2.0, 0.1)      # both ends pass
    with pytest.raises(search.SearchError):
        search.refine(lambda x: x, 1.0, -1.0, 2.0, -0.5, 0.1)    # both ends fail


def test_search_final_bracket_limit_each_side():
    """The tolerance is the final bracket: with tol 1 the pair is at most 1 apart, with tol
    0.25 at most 0.25; the passing end is never below the answer."""
    f = SHAPES["sigmoid"](100.0)
    for tol in (1.0, 0.25):
        r = search.threshold(f, 90.0, 0.05, 5.0, tol)
        assert r.passing - r.failing <= tol
        assert r.passing >= 100.0 - 1e-9 and r.failing < 100.0


# ------------------------------------------------------------------ netlist reader
def test_schematic_reference_loads_with_x_lines():
    d = load_schematic(CDL, DESC)
    assert d.ports == DESC.port_order
    assert all(l.lower().startswith("x") for l in d.text.splitlines()[1:-1])
    assert "pre_layout" not in d.text
    assert d.netmap[DESC.dynamic] == "dynx"


def _cdl_text():
    return "\n".join(l for l in CDL.read_text().splitlines() if not l.startswith("*.PININFO"))


def test_extracted_port_order_is_read_not_assumed(tmp_path):
    order = list(reversed(DESC.port_order))
    text = _cdl_text().replace(f".SUBCKT {CELL} " + " ".join(DESC.port_order),
                               f".SUBCKT {CELL} " + " ".join(order))
    p = tmp_path / "x.spice"
    p.write_text(text)
    d = load_extracted(p, DESC)
    assert d.ports == order
    line = d.instance("xd", {n: n.lower() for n in d.ports})
    assert line == "xd " + " ".join(n.lower() for n in order) + f" {CELL}"
    assert all("pre_layout=0" in l for l in d.text.splitlines()[1:-1])
    with pytest.raises(NetlistError):
        d.instance("d1", {n: n.lower() for n in d.ports})      # not an x-line name


def test_extracted_missing_fails(tmp_path):
    with pytest.raises(NetlistError, match="missing"):
        load_extracted(tmp_path / "nope.spice", DESC)


def test_extracted_truncated_fails(tmp_path):
    text = _cdl_text()
    p = tmp_path / "t.spice"
    foot = DESC.roles["foot"][0]
    p.write_text(text[: text.index(foot)])
    with pytest.raises(NetlistError):
        load_extracted(p, DESC)


def test_extracted_garbled_fails(tmp_path):
    out = DESC.output
    dev = DESC.network[-1].devices[-1]
    bad = {
        "port": _cdl_text().replace(f" {out} VDD VSS", " Z VDD VSS", 1),
        "model": "\n".join(l.replace("sg13_lv_nmos", "sg13_hv_nmos") if l.startswith(dev + " ") else l
                           for l in _cdl_text().splitlines()),
        "element": _cdl_text().replace("* clocked NMOS foot", "Q1 a b c npn"),
        "empty": "",
    }
    for k, t in bad.items():
        assert k == "empty" or t != _cdl_text(), k
        p = tmp_path / f"{k}.spice"
        p.write_text(t)
        with pytest.raises(NetlistError):
            load_extracted(p, DESC)


def test_dynamic_node_found_from_circuit_not_name():
    dyn = DESC.dynamic
    lines = []
    for l in _cdl_text().splitlines():
        tok = l.split()
        if tok and not l.startswith(("*", ".")):
            tok = [("net7" if t == dyn else t) for t in tok]
            l = " ".join(tok)
        lines.append(l)
    d = parse_netlist("\n".join(lines), DESC, "t", "extracted")
    assert d.netmap["net7"] == "dynx" and dyn not in d.netmap


# ------------------------------------------------------------------ worst / least selections
def test_worst_table_both_orders():
    a = [[1.0, 5.0], [3.0, 2.0]]
    b = [[2.0, 4.0], [3.5, 1.0]]
    want = [[2.0, 5.0], [3.5, 2.0]]
    assert worst_table([a, b]) == want
    assert worst_table([b, a]) == want
    with pytest.raises(ValueError):
        worst_table([a, [[1.0, 2.0]]])


def test_worst_droop_both_orders():
    d1 = {"11010": {"xmin": 1.05}, "10000": {"xmin": 1.15}}
    d2 = {"10000": {"xmin": 1.15}, "11010": {"xmin": 1.05}}
    assert worst_droop(d1) == "11010"
    assert worst_droop(d2) == "11010"
    d3 = {"11010": {"xmin": 1.15}, "10000": {"xmin": 1.05}}
    assert worst_droop(d3) == "10000"


def test_worst_and_least_leakage_state_both_orders():
    s1 = {"1_00000": {"clock": 1, "power_w": 2e-10, "pattern": "00000"},
          "1_11111": {"clock": 1, "power_w": 5e-10, "pattern": "11111"},
          "0_11111": {"clock": 0, "power_w": 9e-10, "pattern": "11111"}}
    s2 = dict(reversed(list(s1.items())))
    for s in (s1, s2):
        assert worst_state(s, 1) == "1_11111"
        assert least_state(s, 1) == "1_00000"
        assert worst_state(s, 0) == "0_11111"
    s3 = {"1_00000": {"clock": 1, "power_w": 5e-10, "pattern": "00000"},
          "1_11111": {"clock": 1, "power_w": 2e-10, "pattern": "11111"}}
    assert worst_state(s3, 1) == "1_00000"
    assert least_state(s3, 1) == "1_11111"


def test_interpolation_reads_only_its_two_rows():
    xs = [1.0, 2.0, 4.0, 8.0]
    rows = [None, 10.0, 30.0, None]
    assert interp_points(3.0, xs) == (1, 2)
    assert interp(3.0, xs, rows, lambda r: r) == pytest.approx(20.0)
    assert interp_points(0.5, xs) == (0, 1) and interp_points(9.0, xs) == (2, 3)
    # on a grid point the lower interval is used
    assert interp_points(2.0, xs) == (0, 1)
    assert interp(2.0, xs, [5.0, 10.0, None, None], lambda r: r) == pytest.approx(10.0)
    with pytest.raises(TypeError):
        interp(3.0, xs, [5.0, 10.0, None, None], lambda r: r)   # a row it needs is missing


def test_netlist_label_is_never_a_machine_path(tmp_path):
    build = tmp_path / "b"
    assert label(build / "extract" / "x.spice", ROOT, build) == "build/extract/x.spice"
    assert label(ROOT / "cells" / "c.cdl", ROOT, build) == "cells/c.cdl"
    assert label(Path("/elsewhere/x.spice"), ROOT, build) == "x.spice"


# ------------------------------------------------------------------ Liberty reader
def test_liberty_reader_rejects_garbled():
    ok = 'library (x) { a : 1; cell (c) { area : 2; } }'
    parse(ok)
    for bad in ['library (x) { a : 1; cell (c) { area : 2; }',       # truncated
                'library (x) { a : 1 cell (c) { } }',                 # missing ;
                'library (x) { a : ; }',
                'library (x) { a : 1; a : 2; }',                      # an attribute twice
                '']:
        with pytest.raises(LibertyError):
            parse(bad)
    # table numbers: nan and inf are not numbers of a Liberty table
    assert floats("0.1, 2e-3") == [0.1, 0.002]
    for bad in ("1, nan", "inf, 2", "1,,2"):
        with pytest.raises(LibertyError):
            floats(bad)


# ------------------------------------------------------------------ several outputs (dual-rail cell)
DUAL = next(n for n in cell_names() if len(load(n).outputs) > 1)
DUAL_DESC = load(DUAL)


def test_larger_constraint_is_the_larger_entry_in_both_orders():
    """A data pin's setup/hold table of the cell is entry-wise the larger of its outputs'
    tables (each table larger at some entries and smaller at others); a min written for the
    max, or one output's table taken whole, fails here."""
    from char.characterize import larger_constraint
    a = [[0.10, -0.02], [0.30, 0.05]]
    b = [[0.12, -0.03], [0.25, 0.07]]
    want = [[0.12, -0.02], [0.30, 0.07]]
    assert larger_constraint([a, b]) == want
    assert larger_constraint([b, a]) == want
    assert larger_constraint([a, b]) != [[min(x, y) for x, y in zip(r, s)] for r, s in zip(a, b)]


def test_liberty_input_constraint_takes_the_larger_output_in_both_orders():
    """char/liberty.py input_constraint: the table written into the data pin's group, from the
    outputs' tables of results.json, is the larger entry by entry, whichever output is named
    first; a cell-wide table that is not that is refused."""
    from char.liberty import input_constraint
    lo = [[0.10, 0.20], [-0.05, 0.40]]
    hi = [[0.11, 0.19], [-0.04, 0.41]]
    want = [[0.11, 0.20], [-0.04, 0.41]]
    for first, second in ((lo, hi), (hi, lo)):
        res = {"cell": "x", "outputs": {"Y": {"hold_falling": {"A": first}},
                                        "Y_N": {"hold_falling": {"A": second}}},
               "hold_falling": {"A": want}}
        assert input_constraint(res, "hold_falling", "A", ["Y", "Y_N"]) == want
    res["hold_falling"] = {"A": [[min(x, y) for x, y in zip(r, s)] for r, s in zip(lo, hi)]}
    with pytest.raises(ValueError):
        input_constraint(res, "hold_falling", "A", ["Y", "Y_N"])
    # a single output: its own table
    one = {"cell": "x", "outputs": {"Y": {"setup_falling": {"A": lo}}}, "setup_falling": {"A": lo}}
    assert input_constraint(one, "setup_falling", "A", ["Y"]) == lo


def test_missing_output_constraint_table_is_an_error():
    """An output whose rail lists a data pin in its data_arcs but whose results hold no
    setup/hold table of that pin is refused, naming the cell, the output, the pin and the
    kind (the cell's table is never taken from the other outputs alone): in the cell-wide
    table of char/characterize.py (cell_constraint) and in the Liberty writer
    (input_constraint), for each output of the dual-rail cell in turn."""
    from char.characterize import cell_constraint, constraint_outputs
    from char.liberty import input_constraint
    c = DUAL_DESC
    kind = c.constraint_kinds[0]
    pin = next(p for p in c.inputs if len(constraint_outputs(c, p)) > 1)
    listing = constraint_outputs(c, pin)
    assert listing == [o for o in c.outputs if pin in c.rail_cell(o).data_arc_pins]
    tab = [[0.10, 0.20], [0.30, 0.40]]
    full = {o: {kind: {pin: tab}} for o in c.outputs}
    assert cell_constraint(c.name, full, kind, pin, listing) == tab
    for gone in listing:
        outs = {o: ({kind: {}} if o == gone else {kind: {pin: tab}}) for o in c.outputs}
        res = {"cell": c.name, "outputs": outs, kind: {pin: tab}}
        for call in (lambda: cell_constraint(c.name, outs, kind, pin, listing),
                     lambda: input_constraint(res, kind, pin, listing)):
            with pytest.raises(ValueError) as e:
                call()
            for word in (c.name, gone, pin, kind):
                assert word in str(e.value), (word, str(e.value))
        # the output's whole constraint entry missing is refused as well
        outs = {o: v for o, v in full.items() if o != gone}
        with pytest.raises(ValueError, match=gone):
            cell_constraint(c.name, outs, kind, pin, listing)
    # a pin that no output lists has no table to write
    with pytest.raises(ValueError):
        cell_constraint(c.name, full, kind, pin, [])


def test_every_output_gets_its_dynamic_node():
    """Each output's dynamic node is found from the circuit (the gate net of the devices on
    that output), renamed dynx for the first output and dynx_<output> for the others."""
    d = load_schematic(DUAL_DESC.schematic, DUAL_DESC)
    assert sorted(d.dyn_of) == sorted(DUAL_DESC.outputs)
    for i, rc in enumerate(DUAL_DESC.rail_cells()):
        assert d.netmap[rc.dynamic] == d.dyn_of[rc.output]
        assert d.dyn_of[rc.output] == ("dynx" if i == 0 else f"dynx_{rc.output.lower()}")
    assert d.dyn == d.dyn_of[DUAL_DESC.outputs[0]]
    # single-rail: unchanged
    s = load_schematic(CDL, DESC)
    assert s.dyn_of == {DESC.output: "dynx"} and s.dyn == "dynx"


def test_two_outputs_on_one_dynamic_node_are_refused(tmp_path):
    """A netlist whose second output's inverter is driven from the first output's dynamic
    node (a wiring fault) is refused."""
    r0, r1 = DUAL_DESC.rail_cells()
    lines = []
    for l in DUAL_DESC.schematic.read_text().splitlines():
        tok = l.split()
        if tok and tok[0] in r1.roles["inverter"]:
            tok[2] = r0.dynamic
            l = " ".join(tok)
        lines.append(l)
    p = tmp_path / "x.spice"
    p.write_text("\n".join(lines) + "\n")
    with pytest.raises(NetlistError, match="same net"):
        load_extracted(p, DUAL_DESC)


def test_sta_arcs_per_output():
    """The arcs the OpenSTA gate expects: per output the clock arc and that rail's data arcs,
    and the constraint checks of every data pin once."""
    from char.sta_check import expected_arcs, expected_pins
    arcs = expected_arcs(DUAL_DESC)
    for rc in DUAL_DESC.rail_cells():
        assert (DUAL_DESC.clock, rc.output, "combinational", ("^ -> ^", "v -> v")) in arcs
        for p in rc.data_arc_pins:
            assert (p, rc.output, "combinational", ("^ -> ^",)) in arcs
    n_data = sum(len(rc.data_arc_pins) for rc in DUAL_DESC.rail_cells())
    kinds = DUAL_DESC.constraint_kinds
    assert len(arcs) == len(DUAL_DESC.outputs) + n_data + len(kinds) * len(DUAL_DESC.inputs)
    assert len(set(arcs)) == len(arcs)
    assert [p for p, d in expected_pins(DUAL_DESC).items() if d == "output"] == DUAL_DESC.outputs


def test_model_check_of_a_dual_rail_cell(tmp_path):
    """The function check's Icarus run gives every output of every complete pattern from the
    cell's own model, and refuses a model that gives the plain function on an incomplete
    pattern (both rails of a pair low) or x in precharge."""
    from char.function import VerilogError, expected
    c = DUAL_DESC
    exp = expected(c, tmp_path / "own")
    assert sorted(exp) == c.complete_patterns()
    for k, per in exp.items():
        assert sorted(per) == sorted(c.outputs)
        for o, v in per.items():
            assert v == {"pre": 0, "eval": c.rail_cell(o).evaluate(c.pattern_bits(k))}
    ports = c.inputs + [c.clock] + c.outputs
    legal = " & ".join(f"~({a} & {b})" for a, b in c.dual_rail)
    whole = " & ".join(f"({a} ^ {b})" for a, b in c.dual_rail)

    def model(name, body):
        assigns = "".join(f"  assign {rc.output} = {body(rc)};\n" for rc in c.rail_cells())
        p = tmp_path / f"{name}.v"
        p.write_text(f"`timescale 1ns/1ps\nmodule {c.name} ({', '.join(ports)});\n"
                     f"  input {', '.join(c.inputs + [c.clock])};\n  output {', '.join(c.outputs)};\n"
                     f"{assigns}endmodule\n")
        return p
    fn = lambda rc: rc.function.replace("!", "~")
    # x only on the illegal patterns: an incomplete pattern gives the plain function (0)
    only_illegal = model("only_illegal", lambda rc: f"({legal}) ? ({fn(rc)}) : 1'bx")
    with pytest.raises(VerilogError, match="incomplete"):
        expected(c, tmp_path / "m1", model=only_illegal)
    xpre = model("xpre", lambda rc: f"({whole}) ? ({fn(rc)}) : 1'bx")
    with pytest.raises(VerilogError, match="in precharge"):
        expected(c, tmp_path / "m2", model=xpre)
    good = model("good", lambda rc: f"{c.clock} ? (({whole}) ? ({fn(rc)}) : 1'bx) : 1'b0")
    assert expected(c, tmp_path / "m3", model=good) == exp


def test_gate_judges_every_output():
    """A failing charge-sharing or keeper margin of any one output fails the cell, named by
    that output; a missing output fails too."""
    from char import gates
    good = {"vm": 0.6, "keeper": {"static_vx": 0.05, "static_margin": 0.55},
            "droop": {"margin_vs_vm": 0.4, "worst_xmin": 1.0, "worst_pattern": "0000"}}
    fm = {"mismatches": {"pre": [], "eval": []}}
    c = {"function": fm, "outputs": {o: json_copy(good) for o in DUAL_DESC.outputs}}
    assert gates.judge_corner(c, DUAL_DESC) == []
    for o in DUAL_DESC.outputs:
        for key, sub in (("droop", "margin_vs_vm"), ("keeper", "static_margin")):
            t = json_copy(c)
            t["outputs"][o][key][sub] = -1e-3
            f = gates.judge_corner(t, DUAL_DESC)
            assert len(f) == 1 and f[0].startswith(f"{o}:"), f
        t = json_copy(c)
        del t["outputs"][o]
        assert gates.judge_corner(t, DUAL_DESC) != []


def json_copy(x):
    import json
    return json.loads(json.dumps(x))

"""Characterisation area: the runner, the netlist reader, the Liberty reader and the
worst/least selections, each on small planted inputs (no build output needed)."""
from __future__ import annotations

import os
from pathlib import Path

import pytest

from char import spice
from char.characterize import worst_table, worst_droop
from char.liberty_parse import LibertyError, floats, parse
from char.netlist import NetlistError, load_extracted, load_schematic, parse as parse_netlist
from char.summary import least_state, worst_state

ROOT = Path(__file__).resolve().parent.parent
BUILD = Path(os.environ.get("IDOM_BUILD", ROOT / "build"))
CDL = ROOT / "cells" / "idom_ao32_1" / "idom_ao32_1.cdl"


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


def test_pool_never_exceeds_three(monkeypatch):
    monkeypatch.setenv("IDOM_JOBS", "8")
    assert spice.jobs() == 3
    monkeypatch.setenv("IDOM_JOBS", "1")
    assert spice.jobs() == 1


def test_run_many_reraises_first_error():
    def boom(x):
        if x == 2:
            raise spice.SpiceError("planted")
        return x
    with pytest.raises(spice.SpiceError, match="planted"):
        spice.run_many([1, 2, 3], boom)
    assert spice.run_many([1, 3, 5], lambda x: x * 2) == [2, 6, 10]


# ------------------------------------------------------------------ netlist reader
def test_schematic_reference_loads_with_x_lines():
    d = load_schematic(CDL)
    assert d.ports == ["A1", "A2", "A3", "B1", "B2", "CLK", "Y", "VDD", "VSS"]
    assert all(l.startswith("X") for l in d.text.splitlines()[1:-1])
    assert "pre_layout" not in d.text
    assert d.netmap["X"] == "dynx"


def _cdl_text():
    return "\n".join(l for l in CDL.read_text().splitlines() if not l.startswith("*.PININFO"))


def test_extracted_port_order_is_read_not_assumed(tmp_path):
    text = _cdl_text().replace(".SUBCKT idom_ao32_1 A1 A2 A3 B1 B2 CLK Y VDD VSS",
                               ".SUBCKT idom_ao32_1 VSS Y CLK B2 B1 A3 A2 A1 VDD")
    p = tmp_path / "x.spice"
    p.write_text(text)
    d = load_extracted(p)
    assert d.ports == ["VSS", "Y", "CLK", "B2", "B1", "A3", "A2", "A1", "VDD"]
    line = d.instance("D", {n: n.lower() for n in d.ports})
    assert line == "XD vss y clk b2 b1 a3 a2 a1 vdd idom_ao32_1"
    assert all("pre_layout=0" in l for l in d.text.splitlines()[1:-1])


def test_extracted_missing_fails(tmp_path):
    with pytest.raises(NetlistError, match="missing"):
        load_extracted(tmp_path / "nope.spice")


def test_extracted_truncated_fails(tmp_path):
    text = _cdl_text()
    p = tmp_path / "t.spice"
    p.write_text(text[: text.index("MNfoot")])
    with pytest.raises(NetlistError):
        load_extracted(p)


def test_extracted_garbled_fails(tmp_path):
    bad = {
        "port": _cdl_text().replace("B2 CLK Y VDD VSS", "B2 CLK Z VDD VSS", 1),
        "model": _cdl_text().replace("MNb2 n3 B2 F VSS sg13_lv_nmos", "MNb2 n3 B2 F VSS sg13_hv_nmos"),
        "element": _cdl_text().replace("* clocked NMOS foot", "Q1 a b c npn"),
        "empty": "",
    }
    for k, t in bad.items():
        p = tmp_path / f"{k}.spice"
        p.write_text(t)
        with pytest.raises(NetlistError):
            load_extracted(p)


def test_dynamic_node_found_from_circuit_not_name():
    text = _cdl_text().replace(" X ", " net7 ").replace("MPpre X ", "MPpre net7 ") \
        .replace("MPkeep X ", "MPkeep net7 ").replace("MNa1 X ", "MNa1 net7 ").replace("MNb1 X ", "MNb1 net7 ")
    d = parse_netlist(text, "idom_ao32_1", "t", "extracted")
    assert d.netmap["net7"] == "dynx"


# ------------------------------------------------------------------ worst / least selections
def test_worst_table_both_orders():
    a = [[1.0, 5.0], [3.0, 2.0]]
    b = [[2.0, 4.0], [3.5, 1.0]]
    want = [[2.0, 5.0], [3.5, 2.0]]
    assert worst_table([a, b]) == want
    assert worst_table([b, a]) == want


def test_worst_droop_both_orders():
    d1 = {"11010": {"xmin": 1.05}, "10000": {"xmin": 1.15}}
    d2 = {"10000": {"xmin": 1.15}, "11010": {"xmin": 1.05}}
    assert worst_droop(d1) == "11010"
    assert worst_droop(d2) == "11010"
    d3 = {"11010": {"xmin": 1.15}, "10000": {"xmin": 1.05}}
    assert worst_droop(d3) == "10000"


def test_worst_and_least_leakage_state_both_orders():
    s1 = {"1_00000": {"clk": 1, "power_w": 2e-10, "pattern": "00000"},
          "1_11111": {"clk": 1, "power_w": 5e-10, "pattern": "11111"},
          "0_11111": {"clk": 0, "power_w": 9e-10, "pattern": "11111"}}
    s2 = dict(reversed(list(s1.items())))
    for s in (s1, s2):
        assert worst_state(s, 1) == "1_11111"
        assert least_state(s, 1) == "1_00000"
        assert worst_state(s, 0) == "0_11111"
    s3 = {"1_00000": {"clk": 1, "power_w": 5e-10, "pattern": "00000"},
          "1_11111": {"clk": 1, "power_w": 2e-10, "pattern": "11111"}}
    assert worst_state(s3, 1) == "1_00000"
    assert least_state(s3, 1) == "1_11111"


def test_netlist_label_is_never_a_machine_path(tmp_path):
    from char.characterize import label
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

"""Characterisation area: independent re-simulation of the written figures.

The benches here are written in this file (their own decks). Shared with char/: the ngspice
runner, the netlist reader, the Liberty reader, the corner table, and for the planted-bug
function test the function bench and its comparison.  They run on the extracted netlist and compare with
the Liberty files and build/char/summary.json.  Tolerances are chosen to catch a factor of
2, a rise/fall swap and a min written for a max (each asserted where the two candidates
differ by more than the tolerance)."""
from __future__ import annotations

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from char import spice
from char.corners import get as corner
from char.liberty_parse import parse_file, table
from char.netlist import load_extracted, load_schematic

ROOT = Path(__file__).resolve().parent.parent
BUILD = Path(os.environ.get("IDOM_BUILD", ROOT / "build"))
CELL = "idom_ao32_1"
CORNERS = ["typ_1p20V_25C", "slow_1p08V_125C"]
DATA = ["A1", "A2", "A3", "B1", "B2"]


def need(p: Path) -> Path:
    assert p.is_file(), f"build output missing: {p} (run make)"
    return p


@pytest.fixture(scope="module")
def dut():
    return load_extracted(need(BUILD / "extract" / f"{CELL}.spice"))


@pytest.fixture(scope="module", autouse=True)
def run_dir(tmp_path_factory):
    old = os.environ.get("IDOM_CHAR_RUN")
    os.environ["IDOM_CHAR_RUN"] = str(tmp_path_factory.mktemp("indep_runs"))
    yield
    if old is None:
        del os.environ["IDOM_CHAR_RUN"]
    else:
        os.environ["IDOM_CHAR_RUN"] = old


def lib_cell(c):
    return parse_file(need(BUILD / "lib" / f"idom_{c}.lib")).one("cell", CELL)


def summary():
    return json.loads(need(BUILD / "char" / "summary.json").read_text())


def deck(d, c, body, control):
    k = corner(c)
    return "\n".join([f"* independent check", f".lib cornerMOSlv.lib {k.section}", f".temp {k.temp:g}",
                      ".option gmin=1e-15 itl1=500", d.text, *body, ".control", "set num_threads=1",
                      *control, ".endc", ".end"]) + "\n"


def edge(t50, slew, v0, v1):
    h = slew / 0.6 / 2
    return f"{t50 - h:.6e} {v0} {t50 + h:.6e} {v1}"


def inst(d, nets):
    return "XU " + " ".join(nets[p] for p in d.ports) + f" {CELL}"


def nets():
    n = {p: p.lower() for p in DATA}
    n.update({"CLK": "clk", "Y": "y", "VDD": "vdd", "VSS": "0"})
    return n


def close(a, b, rel, abs_):
    return abs(a - b) <= max(rel * abs(b), abs_)


# ------------------------------------------------------------------ delay / transition
def clk_bench(d, c, stack, slew, load):
    v = corner(c).vdd
    t1 = 0.5e-9 + slew / 1.2
    t2 = t1 + slew / 0.6 + 1.5e-9 + 60e-9 * load / 1e-12
    stop = t2 + slew / 0.6 + 1.5e-9 + 60e-9 * load / 1e-12
    hi = {"A": ["A1", "A2", "A3"], "B": ["B1", "B2"]}[stack]
    body = [f"VDD vdd 0 {v}"] + [f"V{p} {p.lower()} 0 {v if p in hi else 0}" for p in DATA]
    body += [f"VCLK clk 0 PWL(0 0 {edge(t1, slew, 0, v)} {edge(t2, slew, v, 0)})",
             inst(d, nets()), f"CL y 0 {load:.6e}"]
    ctl = [f"tran 3e-12 {stop:.6e}",
           f"meas tran rise trig v(clk) val={v / 2} rise=1 targ v(y) val={v / 2} rise=1",
           f"meas tran fall trig v(clk) val={v / 2} fall=1 targ v(y) val={v / 2} fall=1",
           f"meas tran rtr trig v(y) val={0.2 * v} rise=1 targ v(y) val={0.8 * v} rise=1",
           f"meas tran ftr trig v(y) val={0.8 * v} fall=1 targ v(y) val={0.2 * v} fall=1"]
    ctl += [f'echo "RESULT {n} $&{n}"' for n in ("rise", "fall", "rtr", "ftr")]
    return spice.run_deck(f"ind_clk_{c}_{stack}_{slew:.3g}_{load:.3g}", deck(d, c, body, ctl),
                          ["rise", "fall", "rtr", "ftr"])


def data_bench(d, c, pin, slew, load):
    v = corner(c).vdd
    stack = ["A1", "A2", "A3"] if pin[0] == "A" else ["B1", "B2"]
    t1 = 1.0e-9 + slew / 1.2
    stop = t1 + slew / 0.6 + 1.5e-9 + 60e-9 * load / 1e-12
    body = [f"VDD vdd 0 {v}"]
    for p in DATA:
        if p == pin:
            body.append(f"V{p} {p.lower()} 0 PWL(0 0 {edge(t1, slew, 0, v)})")
        else:
            body.append(f"V{p} {p.lower()} 0 {v if p in stack else 0}")
    body += [f"VCLK clk 0 PWL(0 0 0.2n 0 0.23n {v})", inst(d, nets()), f"CL y 0 {load:.6e}"]
    ctl = [f"tran 3e-12 {stop:.6e}",
           f"meas tran rise trig v({pin.lower()}) val={v / 2} rise=1 targ v(y) val={v / 2} rise=1",
           f"meas tran rtr trig v(y) val={0.2 * v} rise=1 targ v(y) val={0.8 * v} rise=1",
           'echo "RESULT rise $&rise"', 'echo "RESULT rtr $&rtr"']
    return spice.run_deck(f"ind_data_{c}_{pin}_{slew:.3g}_{load:.3g}", deck(d, c, body, ctl), ["rise", "rtr"])


POINTS = [(3, 3), (0, 6), (6, 0)]
# the CLK arc also at the fastest slew and least load, where the two stacks differ most (the
# entry must hold the slower stack: there a min written for the max is seen)
CLK_POINTS = POINTS + [(0, 0)]


@pytest.mark.parametrize("c", CORNERS)
def test_clk_arc_resimulated(dut, c):
    y = lib_cell(c).one("pin", "Y")
    arc = next(t for t in y.find("timing") if t.attrs["related_pin"] == "CLK")
    tabs = {g.kind: table(g) for g in arc.children}
    i1, i2 = tabs["cell_rise"][0], tabs["cell_rise"][1]
    jobs = [(st, i, j) for (i, j) in CLK_POINTS for st in "AB"]
    res = spice.run_many(jobs, lambda t: clk_bench(dut, c, t[0], i1[t[1]] * 1e-9, i2[t[2]] * 1e-12))
    got = dict(zip(jobs, res))
    sense = {"stack": 0, "edge": 0}       # points where the min/max and the edge checks ran
    for (i, j) in CLK_POINTS:
        a, b = got[("A", i, j)], got[("B", i, j)]
        for key, k in (("cell_rise", "rise"), ("cell_fall", "fall"),
                       ("rise_transition", "rtr"), ("fall_transition", "ftr")):
            lib = tabs[key][2][i][j]
            hi, lo = max(a[k], b[k]) * 1e9, min(a[k], b[k]) * 1e9
            assert close(lib, hi, 0.05, 0.002), (key, i, j, lib, hi)
            if hi - lo > 2 * max(0.05 * hi, 0.002):
                assert not close(lib, lo, 0.05, 0.002), f"{key} holds the faster stack"
                sense["stack"] += 1
        # rise and fall differ here: a swap would be seen
        r, f = max(a["rise"], b["rise"]) * 1e9, max(a["fall"], b["fall"]) * 1e9
        if abs(r - f) > 2 * max(0.05 * r, 0.002):
            assert not close(tabs["cell_rise"][2][i][j], f, 0.05, 0.002)
            assert not close(tabs["cell_fall"][2][i][j], r, 0.05, 0.002)
            sense["edge"] += 1
    # the min-for-max and the swapped-edge checks must have run somewhere, or they test nothing
    assert sense["stack"] > 0 and sense["edge"] > 0, sense


@pytest.mark.parametrize("c", CORNERS)
def test_data_arcs_resimulated(dut, c):
    y = lib_cell(c).one("pin", "Y")
    arcs = {t.attrs["related_pin"]: t for t in y.find("timing")}
    jobs = [(p, i, j) for p in ("A1", "A3", "B2") for (i, j) in POINTS[:2]]
    i1, i2, _ = table(arcs["A1"].one("cell_rise"))
    res = spice.run_many(jobs, lambda t: data_bench(dut, c, t[0], i1[t[1]] * 1e-9, i2[t[2]] * 1e-12))
    for (p, i, j), r in zip(jobs, res):
        assert close(table(arcs[p].one("cell_rise"))[2][i][j], r["rise"] * 1e9, 0.05, 0.002), (p, i, j)
        assert close(table(arcs[p].one("rise_transition"))[2][i][j], r["rtr"] * 1e9, 0.05, 0.002), (p, i, j)


# ------------------------------------------------------------------ pin capacitance
def cap_bench(d, c, pin, slew):
    """Charge from the pin's source over each edge (2 ns windows) / VDD."""
    v = corner(c).vdd
    f = slew / 0.6
    body = [f"VDD vdd 0 {v}"]
    if pin == "CLK":
        tr, tf = 1e-9, 4e-9
        body += [f"V{p} {p.lower()} 0 {v if p in ('A1', 'A2', 'A3') else 0}" for p in DATA]
        body.append(f"VCLK clk 0 PWL(0 0 {edge(tr, slew, 0, v)} {edge(tf, slew, v, 0)})")
        src = "vclk"
    else:
        stack = ["A1", "A2", "A3"] if pin[0] == "A" else ["B1", "B2"]
        tr, tf = 1.5e-9, 5.5e-9
        for p in DATA:
            if p == pin:
                body.append(f"V{p} {p.lower()} 0 PWL(0 0 {edge(tr, slew, 0, v)} {edge(tf, slew, v, 0)})")
            else:
                body.append(f"V{p} {p.lower()} 0 {v if p in stack else 0}")
        body.append(f"VCLK clk 0 PWL(0 0 {edge(0.5e-9, 18.6e-12, 0, v)} {edge(4e-9, 18.6e-12, v, 0)})")
        src = "v" + pin.lower()
    body += [inst(d, nets())]
    ctl = [f"tran 2e-12 {tf + 2.5e-9:.6e}",
           f"meas tran qr integ i({src}) from={tr - f / 2:.6e} to={tr + f / 2 + 1.8e-9:.6e}",
           f"meas tran qf integ i({src}) from={tf - f / 2:.6e} to={tf + f / 2 + 1.8e-9:.6e}",
           'echo "RESULT qr $&qr"', 'echo "RESULT qf $&qf"']
    r = spice.run_deck(f"ind_cap_{c}_{pin}", deck(d, c, body, ctl), ["qr", "qf"])
    return -r["qr"] / v, r["qf"] / v


@pytest.mark.parametrize("c", CORNERS)
def test_pin_capacitance_resimulated(dut, c):
    cell = lib_cell(c)
    pins = ["A1", "B2", "CLK"]
    res = spice.run_many(pins, lambda p: cap_bench(dut, c, p, 0.0966e-9))
    swap_checked = 0
    for p, (cr, cf) in zip(pins, res):
        g = cell.one("pin", p)
        lr, lf = float(g.attrs["rise_capacitance"]), float(g.attrs["fall_capacitance"])
        assert close(lr, cr * 1e12, 0.02, 0), (p, "rise", lr, cr)
        assert close(lf, cf * 1e12, 0.02, 0), (p, "fall", lf, cf)
        if abs(cr - cf) > 0.05 * max(cr, cf):
            assert not close(lr, cf * 1e12, 0.02, 0), f"{p}: rise and fall swapped"
            swap_checked += 1
    assert swap_checked > 0, "rise and fall capacitance equal on every pin: a swap would not be seen"


# ------------------------------------------------------------------ setup / hold
def constraint_bench(d, c, pin, kind, dslew, cslew, offset):
    """Max V(Y); setup: pin rises, CLK falls `offset` later; hold: CLK falls, pin rises
    `offset` later.  CLK rose at 0.3 ns; 1 fF on Y."""
    v = corner(c).vdd
    stack = ["A1", "A2", "A3"] if pin[0] == "A" else ["B1", "B2"]
    base = 1.2e-9 + dslew / 0.6 + cslew / 0.6 + max(0.0, -offset)
    td, tc = (base, base + offset) if kind == "setup" else (base + offset, base)
    stop = max(td + dslew / 1.2, tc + cslew / 1.2) + 3e-9
    body = [f"VDD vdd 0 {v}"]
    for p in DATA:
        if p == pin:
            body.append(f"V{p} {p.lower()} 0 PWL(0 0 {edge(td, dslew, 0, v)})")
        else:
            body.append(f"V{p} {p.lower()} 0 {v if p in stack and p != pin else 0}")
    body += [f"VCLK clk 0 PWL(0 0 {edge(0.3e-9, 18.6e-12, 0, v)} {edge(tc, cslew, v, 0)})",
             inst(d, nets()), "CL y 0 1e-15"]
    ctl = [f"tran 2e-12 {stop:.6e}", f"meas tran ymax max v(y) from=0.6e-9 to={stop:.6e}",
           'echo "RESULT ymax $&ymax"']
    return spice.run_deck(f"ind_{kind}_{c}_{pin}_{offset:.4g}", deck(d, c, body, ctl), ["ymax"])["ymax"]


@pytest.mark.parametrize("c", CORNERS)
def test_setup_and_hold_resimulated(dut, c):
    """At the table value plus a margin the check passes, minus the margin it fails."""
    v = corner(c).vdd
    cell = lib_cell(c)
    jobs = []
    for pin in ("A1", "B1"):
        t = {x.attrs["timing_type"]: x for x in cell.one("pin", pin).find("timing")}
        for kind in ("setup", "hold"):
            i1, i2, rows = table(t[f"{kind}_falling"].one("rise_constraint"))
            i, j = 1, 2
            val = rows[i][j] * 1e-9
            m = max(4e-12, 0.03 * abs(val))
            for off, should_pass in ((val + m, True), (val - m, False)):
                jobs.append((pin, kind, i1[i] * 1e-9, i2[j] * 1e-9, off, should_pass, val))
    res = spice.run_many(jobs, lambda t: constraint_bench(dut, c, *t[:5]))
    for (pin, kind, ds, cs, off, should_pass, val), ymax in zip(jobs, res):
        passed = ymax >= 0.9 * v if kind == "setup" else ymax <= 0.1 * v
        assert passed == should_pass, (pin, kind, val, off, ymax)
    # setup is positive and hold negative here; a swap of the two tables would be seen
    for pin in ("A1", "B1"):
        t = {x.attrs["timing_type"]: x for x in cell.one("pin", pin).find("timing")}
        s = table(t["setup_falling"].one("rise_constraint"))[2]
        h = table(t["hold_falling"].one("rise_constraint"))[2]
        assert all(x > 0 for r in s for x in r) and all(x < 0 for r in h for x in r)


# ------------------------------------------------------------------ leakage
def leak_bench(d, c, clk, bits):
    v = corner(c).vdd
    body = [f"VDD vdd 0 {v}", f"VHI hi 0 {v}"]
    n = {p: ("hi" if b == "1" else "0") for p, b in zip(DATA, bits)}
    n.update({"CLK": "hi" if clk else "0", "Y": "y", "VDD": "vdd", "VSS": "0"})
    body.append(inst(d, n))
    f = (bits[0] == bits[1] == bits[2] == "1") or (bits[3] == bits[4] == "1")
    ev = bool(clk and f)
    body.append(f".nodeset v(xu.{d.dyn})={0 if ev else v} v(y)={v if ev else 0}")
    ctl = ["op", f"let p = -{v}*(i(vdd) + i(vhi))", f"let x = v(xu.{d.dyn})",
           'echo "RESULT p $&p"', 'echo "RESULT x $&x"']
    r = spice.run_deck(f"ind_leak_{c}_{clk}_{bits}", deck(d, c, body, ctl), ["p", "x"])
    assert (r["x"] < 0.1 * v) if ev else (r["x"] > 0.9 * v)
    return r["p"]


def test_leakage_resimulated(dut):
    states = [(0, "00000"), (1, "11111"), (1, "11010"), (1, "01101")]
    for c in CORNERS:
        cell = lib_cell(c)
        vals = {g.attrs["when"]: float(g.attrs["value"]) for g in cell.find("leakage_power")}
        res = spice.run_many(states, lambda s: leak_bench(dut, c, *s))
        for (clk, bits), p in zip(states, res):
            w = "&".join(q if b == "1" else "!" + q for q, b in zip(DATA, bits)) + ("&CLK" if clk else "&!CLK")
            assert close(vals[w], p * 1e12, 0.02, 0), (c, w, vals[w], p)
    # the tt 125 C row of the leakage table (summary only)
    s = summary()["leakage"]["tt_1p20V_125C"]
    p = leak_bench(dut, "tt_1p20V_125C", 0, "00000")
    assert close(s["clk_low"]["inputs_00000_w"], p, 0.02, 0)
    # the largest CLK-high state of the table is larger than the all-zero one (worst, not least)
    for c in CORNERS:
        t = summary()["leakage"][c]["clk_high"]
        assert t["max_w"] >= t["inputs_00000_w"] >= t["min_w"]


# ------------------------------------------------------------------ VM, charge sharing, keeper
def vm_bench(d, c):
    v = corner(c).vdd
    text = d.text.replace(f".subckt {CELL} " + " ".join(d.ports),
                          f".subckt vmcopy " + " ".join(d.ports) + f" {d.dyn}", 1).replace(f".ends {CELL}", ".ends vmcopy")
    n = {p: "0" for p in DATA}
    n.update({"CLK": "vdd", "Y": "y", "VDD": "vdd", "VSS": "0"})
    k = corner(c)
    dk = "\n".join(["* vm", f".lib cornerMOSlv.lib {k.section}", f".temp {k.temp:g}", text,
                    f"VDD vdd 0 {v}", "VX x 0 0",
                    "XV " + " ".join(n[p] for p in d.ports) + " x vmcopy",
                    ".control", "set num_threads=1", f"dc VX {v * 0.3} {v * 0.7} 0.5e-3",
                    f"meas dc vm find v(x) when v(y)={v / 2}", 'echo "RESULT vm $&vm"', ".endc", ".end"]) + "\n"
    return spice.run_deck(f"ind_vm_{c}", dk, ["vm"])["vm"]


def droop_bench(d, c, bits):
    v = corner(c).vdd
    body = [f"VDD vdd 0 {v}", f"VCLK clk 0 PWL(0 0 {edge(0.5e-9, 18.6e-12, 0, v)} "
            f"{edge(2.5e-9, 18.6e-12, v, 0)} {edge(4.5e-9, 18.6e-12, 0, v)})"]
    for p, b in zip(DATA, bits):
        w = f"{edge(0.6e-9, 18.6e-12, 0, v)} {edge(2.2e-9, 18.6e-12, v, 0)}"
        if b == "1":
            w += f" {edge(4.6e-9, 18.6e-12, 0, v)}"
        body.append(f"V{p} {p.lower()} 0 PWL(0 0 {w})")
    body += [inst(d, nets()), "CL y 0 1e-15"]
    ctl = ["tran 2e-12 6.5e-9", f"meas tran xmin min v(xu.{d.dyn}) from=4.5e-9 to=6.5e-9",
           'echo "RESULT xmin $&xmin"']
    return spice.run_deck(f"ind_droop_{c}_{bits}", deck(d, c, body, ctl), ["xmin"])["xmin"]


def keeper_tran_bench(d, c, vm):
    """A1=A2=A3=1 from the start, CLK rises at 0.5 ns: CLK 50 % to X falling through VM."""
    v = corner(c).vdd
    n = {"A1": "hi", "A2": "hi", "A3": "hi", "B1": "0", "B2": "0", "CLK": "clk", "Y": "y",
         "VDD": "vdd", "VSS": "0"}
    body = [f"VDD vdd 0 {v}", f"VHI hi 0 {v}", f"VCLK clk 0 PWL(0 0 {edge(0.5e-9, 18.6e-12, 0, v)})",
            inst(d, n), "CL y 0 1e-15"]
    ctl = ["tran 1e-12 2e-9",
           f"meas tran t trig v(clk) val={v / 2} rise=1 targ v(xu.{d.dyn}) val={vm} fall=1",
           'echo "RESULT t $&t"']
    return spice.run_deck(f"ind_keeper_tran_{c}", deck(d, c, body, ctl), ["t"])["t"]


def keeper_bench(d, c):
    v = corner(c).vdd
    n = {"A1": "hi", "A2": "hi", "A3": "hi", "B1": "0", "B2": "0", "CLK": "hi", "Y": "0",
         "VDD": "vdd", "VSS": "0"}
    body = [f"VDD vdd 0 {v}", f"VHI hi 0 {v}", inst(d, n)]
    ctl = ["op", f"let x = v(xu.{d.dyn})", 'echo "RESULT x $&x"']
    return spice.run_deck(f"ind_keeper_{c}", deck(d, c, body, ctl), ["x"])["x"]


@pytest.mark.parametrize("c", CORNERS)
def test_vm_droop_and_keeper_resimulated(dut, c):
    s = summary()["corners"][c]
    worst = s["droop"]["worst_pattern"]
    jobs = [("vm", None), ("droop", worst), ("droop", "10000"), ("keeper", None)]

    def run(t):
        if t[0] == "vm":
            return vm_bench(dut, c)
        if t[0] == "droop":
            return droop_bench(dut, c, t[1])
        return keeper_bench(dut, c)
    vm, xw, x1, kx = spice.run_many(jobs, run)
    assert vm == pytest.approx(s["vm"], abs=0.005)
    assert xw == pytest.approx(s["droop"]["worst_xmin"], abs=0.01)
    assert x1 >= xw - 1e-4, "a single-device pattern droops more than the reported worst"
    assert s["droop"]["margin_vs_vm"] == pytest.approx(xw - vm, abs=0.015)
    assert kx == pytest.approx(s["keeper"]["static_vx"], abs=0.005)
    t = keeper_tran_bench(dut, c, vm)
    assert close(s["keeper"]["t_x_cross_vm"], t, 0.05, 2e-12)


def test_tolerance_limits_each_side():
    # 5 % or 2 ps, whichever is larger (delays in ns)
    assert close(1.049, 1.0, 0.05, 0.002) and close(0.951, 1.0, 0.05, 0.002)
    assert not close(1.051, 1.0, 0.05, 0.002) and not close(0.949, 1.0, 0.05, 0.002)
    assert close(0.0119, 0.010, 0.05, 0.002) and close(0.0081, 0.010, 0.05, 0.002)
    assert not close(0.0121, 0.010, 0.05, 0.002) and not close(0.0079, 0.010, 0.05, 0.002)


# ------------------------------------------------------------------ missing / garbled inputs and a planted bug
def _char_cli(tmp_path, netlist):
    env = dict(os.environ, IDOM_CHAR_RUN=str(tmp_path / "runs"), PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "char.characterize", "--corner", "typ_1p20V_25C",
                           "--netlist", str(netlist), "--gds", str(BUILD / "gds" / f"{CELL}.gds"),
                           "--out", str(tmp_path / "out")], capture_output=True, text=True, env=env)


def test_characterisation_fails_without_extracted_netlist(tmp_path):
    r = _char_cli(tmp_path, tmp_path / "missing.spice")
    assert r.returncode != 0 and "missing" in r.stderr
    assert not (tmp_path / "out" / "typ_1p20V_25C" / "results.json").exists()


def test_characterisation_fails_on_truncated_netlist(tmp_path):
    text = need(BUILD / "extract" / f"{CELL}.spice").read_text()
    p = tmp_path / "cut.spice"
    p.write_text(text[: int(len(text) * 0.6)])
    r = _char_cli(tmp_path, p)
    assert r.returncode != 0
    assert not (tmp_path / "out" / "typ_1p20V_25C" / "results.json").exists()


def test_function_check_catches_planted_bug(tmp_path):
    """tests/bugs/foot_swap_a1.schematic.patch applied to a copy of the schematic: the
    function bench must report mismatches (B1&B2 no longer evaluates without A1)."""
    from char import benches as B
    from char.function import compare, expected
    work = tmp_path / "cells" / CELL
    work.mkdir(parents=True)
    shutil.copy(ROOT / "cells" / CELL / f"{CELL}.cdl", work / f"{CELL}.cdl")
    patch = ROOT / "tests" / "bugs" / "foot_swap_a1.schematic.patch"
    r = subprocess.run(["git", "apply", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    bad = load_schematic(work / f"{CELL}.cdl")
    exp = expected(ROOT / "cells" / CELL / f"{CELL}.v", tmp_path / "v")
    sim = B.function_run(bad, corner("typ_1p20V_25C"), "pre")
    mism = compare(sim, exp, 1.2)
    assert any(m.startswith("00011 eval") for m in mism), mism
    good = B.function_run(load_schematic(ROOT / "cells" / CELL / f"{CELL}.cdl"), corner("typ_1p20V_25C"), "pre")
    assert compare(good, exp, 1.2) == []

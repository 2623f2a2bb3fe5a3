"""Characterisation area: independent re-simulation of the written figures, for every cell
of cells/list.txt.

The benches here are written in this file (their own decks, batch runs, their own edge
timing and time steps); the states they set are read from each cell's description (the
specification, not the code under test).  Shared with char/: the ngspice batch runner and
its parallel map, the netlist reader, the Liberty reader, the corner table, and for the
planted-bug function test the function bench and its comparison.  They run on the extracted
netlists and compare with the Liberty files and build/char/summary.json.  Tolerances are
chosen to catch a factor of 2, a rise/fall swap and a min written for a max (each asserted
where the two candidates differ by more than the tolerance).  A cell with several outputs
is checked on every output: each output's arcs, VM, charge sharing and keeper with its own
rail's states (cells.describe: rail_cell), its setup/hold as the larger over the outputs."""
from __future__ import annotations

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from cells.describe import cell_names, load
from char import spice
from char.corners import get as corner
from char.liberty_parse import parse_file, table
from char.netlist import load_extracted, load_schematic

ROOT = Path(__file__).resolve().parent.parent
BUILD = Path(os.environ.get("IDOM_BUILD", ROOT / "build"))
CORNERS = ["typ_1p20V_25C", "slow_1p08V_125C"]
CELLS = cell_names()
DESC = {n: load(n) for n in CELLS}
CASES = [(n, c) for n in CELLS for c in CORNERS]
OUT_CASES = [(n, o, c) for n in CELLS for o in DESC[n].outputs for c in CORNERS]


def rail(name, out):
    return DESC[name].rail_cell(out)


def need(p: Path) -> Path:
    assert p.is_file(), f"build output missing: {p} (run make)"
    return p


_DUTS = {}


def dut(name):
    if name not in _DUTS:
        _DUTS[name] = load_extracted(need(BUILD / "extract" / f"{name}.spice"), DESC[name])
    return _DUTS[name]


@pytest.fixture(scope="module", autouse=True)
def run_dir(tmp_path_factory):
    old = os.environ.get("IDOM_CHAR_RUN")
    os.environ["IDOM_CHAR_RUN"] = str(tmp_path_factory.mktemp("indep_runs"))
    yield
    if old is None:
        del os.environ["IDOM_CHAR_RUN"]
    else:
        os.environ["IDOM_CHAR_RUN"] = old


def lib_cell(c, name):
    return parse_file(need(BUILD / "lib" / f"idom_{c}.lib")).one("cell", name)


def summary(name):
    return json.loads(need(BUILD / "char" / "summary.json").read_text())["cells"][name]


def deck(d, c, body, control):
    k = corner(c)
    return "\n".join(["* independent check", f".lib cornerMOSlv.lib {k.section}", f".temp {k.temp:g}",
                      ".option gmin=1e-15 itl1=500", d.text, *body, ".control", "set num_threads=1",
                      *control, ".endc", ".end"]) + "\n"


def edge(t50, slew, v0, v1):
    h = slew / 0.6 / 2
    return f"{t50 - h:.6e} {v0} {t50 + h:.6e} {v1}"


def inst(d, nets):
    return "XU " + " ".join(nets[p] for p in d.ports) + f" {d.cell}"


def nets(cd):
    """Deck nets of this file: tn_<port>; ground is node 0."""
    n = {p: f"tn_{p.lower()}" for p in cd.port_order}
    n[cd.ground] = "0"
    return n


def src(cd, p):
    return f"vt_{p.lower()}"


def statics(cd, state, v):
    n = nets(cd)
    return [f"{src(cd, p)} {n[p]} 0 {v if b else 0}" for p, b in state.items()]


def close(a, b, rel, abs_):
    return abs(a - b) <= max(rel * abs(b), abs_)


def sname(state):
    return "".join(str(state[p]) for p in sorted(state))


# ------------------------------------------------------------------ delay / transition
def clk_bench(name, c, state, slew, load, out):
    cd, d = rail(name, out), dut(name)
    v = corner(c).vdd
    n = nets(cd)
    t1 = 0.5e-9 + slew / 1.2
    t2 = t1 + slew / 0.6 + 1.5e-9 + 60e-9 * load / 1e-12
    stop = t2 + slew / 0.6 + 1.5e-9 + 60e-9 * load / 1e-12
    body = [f"VDD {n[cd.power]} 0 {v}"] + statics(cd, state, v)
    body += [f"{src(cd, cd.clock)} {n[cd.clock]} 0 PWL(0 0 {edge(t1, slew, 0, v)} {edge(t2, slew, v, 0)})",
             inst(d, n), f"CL {n[cd.output]} 0 {load:.6e}"]
    ck, y = n[cd.clock], n[cd.output]
    ctl = [f"tran 3e-12 {stop:.6e}",
           f"meas tran rise trig v({ck}) val={v / 2} rise=1 targ v({y}) val={v / 2} rise=1",
           f"meas tran fall trig v({ck}) val={v / 2} fall=1 targ v({y}) val={v / 2} fall=1",
           f"meas tran rtr trig v({y}) val={0.2 * v} rise=1 targ v({y}) val={0.8 * v} rise=1",
           f"meas tran ftr trig v({y}) val={0.8 * v} fall=1 targ v({y}) val={0.2 * v} fall=1"]
    ctl += [f'echo "RESULT {k} $&{k}"' for k in ("rise", "fall", "rtr", "ftr")]
    return spice.run_deck(f"ind_clk_{name}_{out}_{c}_{sname(state)}_{slew:.3g}_{load:.3g}",
                          deck(d, c, body, ctl), ["rise", "fall", "rtr", "ftr"])


def data_bench(name, c, pin, slew, load, out):
    cd, d = rail(name, out), dut(name)
    v = corner(c).vdd
    n = nets(cd)
    t1 = 1.0e-9 + slew / 1.2
    stop = t1 + slew / 0.6 + 1.5e-9 + 60e-9 * load / 1e-12
    body = [f"VDD {n[cd.power]} 0 {v}"] + statics(cd, cd.data_arc_state(pin), v)
    body.append(f"{src(cd, pin)} {n[pin]} 0 PWL(0 0 {edge(t1, slew, 0, v)})")
    body += [f"{src(cd, cd.clock)} {n[cd.clock]} 0 PWL(0 0 0.2n 0 0.23n {v})", inst(d, n),
             f"CL {n[cd.output]} 0 {load:.6e}"]
    y = n[cd.output]
    ctl = [f"tran 3e-12 {stop:.6e}",
           f"meas tran rise trig v({n[pin]}) val={v / 2} rise=1 targ v({y}) val={v / 2} rise=1",
           f"meas tran rtr trig v({y}) val={0.2 * v} rise=1 targ v({y}) val={0.8 * v} rise=1",
           'echo "RESULT rise $&rise"', 'echo "RESULT rtr $&rtr"']
    return spice.run_deck(f"ind_data_{name}_{out}_{c}_{pin}_{slew:.3g}_{load:.3g}",
                          deck(d, c, body, ctl), ["rise", "rtr"])


POINTS = [(3, 3), (0, 6), (6, 0)]
# the clock arc also at the fastest slew and least load, where the states differ most (the
# entry must hold the slower state: there a min written for the max is seen)
CLK_POINTS = POINTS + [(0, 0)]


@pytest.mark.parametrize("name,out,c", OUT_CASES)
def test_clk_arc_resimulated(name, out, c):
    cd = rail(name, out)
    y = lib_cell(c, name).one("pin", out)
    arc = next(t for t in y.find("timing") if t.attrs["related_pin"] == cd.clock)
    tabs = {g.kind: table(g) for g in arc.children}
    i1, i2 = tabs["cell_rise"][0], tabs["cell_rise"][1]
    states = cd.clock_arc_states()
    jobs = [(si, i, j) for (i, j) in CLK_POINTS for si in range(len(states))]
    res = spice.run_many(jobs, lambda t: clk_bench(name, c, states[t[0]], i1[t[1]] * 1e-9,
                                                   i2[t[2]] * 1e-12, out))
    got = dict(zip(jobs, res))
    sense = {"state": 0, "edge": 0}       # points where the min/max and the edge checks ran
    for (i, j) in CLK_POINTS:
        per = [got[(si, i, j)] for si in range(len(states))]
        for key, k in (("cell_rise", "rise"), ("cell_fall", "fall"),
                       ("rise_transition", "rtr"), ("fall_transition", "ftr")):
            lib = tabs[key][2][i][j]
            hi, lo = max(r[k] for r in per) * 1e9, min(r[k] for r in per) * 1e9
            assert close(lib, hi, 0.05, 0.002), (key, i, j, lib, hi)
            if hi - lo > 2 * max(0.05 * hi, 0.002):
                assert not close(lib, lo, 0.05, 0.002), f"{key} holds the faster state"
                sense["state"] += 1
        # rise and fall differ here: a swap would be seen
        r, f = max(x["rise"] for x in per) * 1e9, max(x["fall"] for x in per) * 1e9
        if abs(r - f) > 2 * max(0.05 * r, 0.002):
            assert not close(tabs["cell_rise"][2][i][j], f, 0.05, 0.002)
            assert not close(tabs["cell_fall"][2][i][j], r, 0.05, 0.002)
            sense["edge"] += 1
    # the min-for-max and the swapped-edge checks must have run somewhere, or they test nothing;
    # the min-for-max check needs states that differ: states whose shortest conducting paths
    # (description) are equally deep give equal delays within the tolerance (e.g. two stacks
    # of two), and there the check above already holds every state to the entry
    assert sense["edge"] > 0, sense
    if len({_conducting_depth(cd, s) for s in states}) > 1:
        assert sense["state"] > 0, sense


def _conducting_depth(cd, state) -> int:
    """Devices in series on the shortest path of devices that a state turns on, from the
    rail's dynamic node to the foot node (a stack of the description, or a path through the
    evaluation tree)."""
    on = [d for d in cd.eval_devices if state[d.input]]
    depth, front, seen = 0, {cd.dynamic}, {cd.dynamic}
    while front:
        if cd.foot_net in front:
            return depth
        nxt = set()
        for d in on:
            for a, b in ((d.top, d.bottom), (d.bottom, d.top)):
                if a in front and b not in seen:
                    nxt.add(b)
        seen |= nxt
        front, depth = nxt, depth + 1
    raise AssertionError(f"state {state} does not discharge {cd.dynamic}")


@pytest.mark.parametrize("name,out,c", OUT_CASES)
def test_data_arcs_resimulated(name, out, c):
    cd = rail(name, out)
    y = lib_cell(c, name).one("pin", out)
    arcs = {t.attrs["related_pin"]: t for t in y.find("timing")}
    pins = cd.data_arc_pins
    pick = sorted({pins[0], pins[len(pins) // 2], pins[-1]}, key=pins.index)
    jobs = [(p, i, j) for p in pick for (i, j) in POINTS[:2]]
    i1, i2, _ = table(arcs[pins[0]].one("cell_rise"))
    res = spice.run_many(jobs, lambda t: data_bench(name, c, t[0], i1[t[1]] * 1e-9,
                                                    i2[t[2]] * 1e-12, out))
    for (p, i, j), r in zip(jobs, res):
        assert close(table(arcs[p].one("cell_rise"))[2][i][j], r["rise"] * 1e9, 0.05, 0.002), (p, i, j)
        assert close(table(arcs[p].one("rise_transition"))[2][i][j], r["rtr"] * 1e9, 0.05, 0.002), (p, i, j)


# ------------------------------------------------------------------ pin capacitance
def cap_bench(name, c, pin, slew):
    """Charge from the pin's source over each edge (2 ns windows) / VDD; a data pin at its
    data-arc state of the first output."""
    cd, d = rail(name, DESC[name].outputs[0]), dut(name)
    v = corner(c).vdd
    n = nets(cd)
    f = slew / 0.6
    body = [f"VDD {n[cd.power]} 0 {v}"]
    if pin == cd.clock:
        tr, tf = 1e-9, 4e-9
        body += statics(cd, cd.clock_cap_state(), v)
        body.append(f"{src(cd, pin)} {n[pin]} 0 PWL(0 0 {edge(tr, slew, 0, v)} {edge(tf, slew, v, 0)})")
    else:
        tr, tf = 1.5e-9, 5.5e-9
        body += statics(cd, cd.data_arc_state(pin), v)
        body.append(f"{src(cd, pin)} {n[pin]} 0 PWL(0 0 {edge(tr, slew, 0, v)} {edge(tf, slew, v, 0)})")
        body.append(f"{src(cd, cd.clock)} {n[cd.clock]} 0 PWL(0 0 {edge(0.5e-9, 18.6e-12, 0, v)} "
                    f"{edge(4e-9, 18.6e-12, v, 0)})")
    body += [inst(d, n)]
    s = src(cd, pin)
    ctl = [f"tran 2e-12 {tf + 2.5e-9:.6e}",
           f"meas tran qr integ i({s}) from={tr - f / 2:.6e} to={tr + f / 2 + 1.8e-9:.6e}",
           f"meas tran qf integ i({s}) from={tf - f / 2:.6e} to={tf + f / 2 + 1.8e-9:.6e}",
           'echo "RESULT qr $&qr"', 'echo "RESULT qf $&qf"']
    r = spice.run_deck(f"ind_cap_{name}_{c}_{pin}", deck(d, c, body, ctl), ["qr", "qf"])
    return -r["qr"] / v, r["qf"] / v


@pytest.mark.parametrize("name,c", CASES)
def test_pin_capacitance_resimulated(name, c):
    cd = DESC[name]
    cell = lib_cell(c, name)
    pins = sorted({cd.inputs[0], cd.inputs[-1]}, key=cd.inputs.index) + [cd.clock]
    res = spice.run_many(pins, lambda p: cap_bench(name, c, p, 0.0966e-9))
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
def constraint_bench(name, c, pin, kind, dslew, cslew, offset, out):
    """Max V(out); setup: pin rises, clock falls `offset` later; hold: clock falls, pin rises
    `offset` later.  Clock rose at 0.3 ns; 1 fF on the output; the other inputs at the pin's
    data-arc state of output `out`."""
    cd, d = rail(name, out), dut(name)
    v = corner(c).vdd
    n = nets(cd)
    base = 1.2e-9 + dslew / 0.6 + cslew / 0.6 + max(0.0, -offset)
    td, tc = (base, base + offset) if kind == "setup" else (base + offset, base)
    stop = max(td + dslew / 1.2, tc + cslew / 1.2) + 3e-9
    body = [f"VDD {n[cd.power]} 0 {v}"] + statics(cd, cd.data_arc_state(pin), v)
    body.append(f"{src(cd, pin)} {n[pin]} 0 PWL(0 0 {edge(td, dslew, 0, v)})")
    body += [f"{src(cd, cd.clock)} {n[cd.clock]} 0 PWL(0 0 {edge(0.3e-9, 18.6e-12, 0, v)} "
             f"{edge(tc, cslew, v, 0)})", inst(d, n), f"CL {n[cd.output]} 0 1e-15"]
    ctl = [f"tran 2e-12 {stop:.6e}", f"meas tran ymax max v({n[cd.output]}) from=0.6e-9 to={stop:.6e}",
           'echo "RESULT ymax $&ymax"']
    return spice.run_deck(f"ind_{kind}_{name}_{out}_{c}_{pin}_{offset:.4g}", deck(d, c, body, ctl),
                          ["ymax"])["ymax"]


@pytest.mark.parametrize("name,c", CASES)
def test_setup_and_hold_resimulated(name, c):
    """At the table value plus a margin the check passes on every output, minus the margin it
    fails on at least one (the table is the larger over the outputs: a min written for the max
    fails the first where the outputs differ by more than the margin)."""
    cd = DESC[name]
    v = corner(c).vdd
    cell = lib_cell(c, name)
    r0 = rail(name, cd.outputs[0])
    pins = [g[0] for g in cd.constraint_groups] or r0.data_arc_pins[:1]
    if len(pins) < 2 and len(r0.data_arc_pins) > 1:
        pins.append(r0.data_arc_pins[-1])
    kinds = [k.split("_")[0] for k in cd.constraint_kinds]
    jobs = []
    for pin in pins:
        t = {x.attrs["timing_type"]: x for x in cell.one("pin", pin).find("timing")}
        outs = [o for o in cd.outputs if pin in rail(name, o).data_arc_pins]
        for kind in kinds:
            i1, i2, rows = table(t[f"{kind}_falling"].one("rise_constraint"))
            i, j = 1, 2
            val = rows[i][j] * 1e-9
            m = max(4e-12, 0.03 * abs(val))
            for off, should_pass in ((val + m, True), (val - m, False)):
                for o in outs:
                    jobs.append((pin, kind, i1[i] * 1e-9, i2[j] * 1e-9, off, o, should_pass, val))
    res = spice.run_many(jobs, lambda t: constraint_bench(name, c, *t[:6]))
    seen: dict = {}
    for (pin, kind, ds, cs, off, o, should_pass, val), ymax in zip(jobs, res):
        passed = ymax >= 0.9 * v if kind == "setup" else ymax <= 0.1 * v
        if should_pass:
            assert passed, (pin, kind, o, val, off, ymax)
        else:
            seen.setdefault((pin, kind), []).append(passed)
    for key, passed in seen.items():
        assert not all(passed), f"{key}: every output passes below the table value"
    # at the resimulated entry setup is positive and hold negative, so a swap of the two
    # tables puts each check's passing offset where the other one fails: the resimulation
    # above sees it. (Not every entry has these signs: at the fastest data slew and the two
    # slowest clock slews, B and B_N of idom_xor2_1 have positive holds, B 22.9 / 89.5 ps and
    # B_N 32.5 / 105.9 ps in views/idom_typ_1p20V_25C.lib, B_N 10.4 ps at the slowest clock
    # slew in views/idom_slow_1p08V_125C.lib; test_constraint_table_signs checks every entry's
    # sign against tests/cases/constraint_signs.yaml.)
    if kinds == ["setup", "hold"]:
        for pin in pins:
            t = {x.attrs["timing_type"]: x for x in cell.one("pin", pin).find("timing")}
            s = table(t["setup_falling"].one("rise_constraint"))[2]
            h = table(t["hold_falling"].one("rise_constraint"))[2]
            assert s[1][2] > 0 and h[1][2] < 0, (pin, s[1][2], h[1][2])


SIGNS = ROOT / "tests" / "cases" / "constraint_signs.yaml"


@pytest.mark.parametrize("name,c", CASES)
def test_constraint_table_signs(name, c):
    """Every entry of every setup_falling / hold_falling table (every pin that has them), in
    the committed Liberty (views/) and the regenerated one: setup positive, hold negative,
    except the hold entries that tests/cases/constraint_signs.yaml lists, which are positive.
    A swap of a setup and a hold table, or a sign lost, is seen at every entry, not only at
    the one resimulated above."""
    import yaml
    listed = (yaml.safe_load(SIGNS.read_text())["positive_holds"].get(c) or {}).get(name) or {}
    for lib in (ROOT / "views" / f"idom_{c}.lib", BUILD / "lib" / f"idom_{c}.lib"):
        cell = parse_file(need(lib)).one("cell", name)
        seen = set()
        for pin in cell.find("pin"):
            p = pin.args[0]
            t = {x.attrs["timing_type"]: x for x in pin.find("timing")}
            kinds = {k for k in t if k in ("setup_falling", "hold_falling")}
            if not kinds:
                continue
            assert kinds == {"setup_falling", "hold_falling"}, (lib.name, p, sorted(kinds))
            seen.add(p)
            s = table(t["setup_falling"].one("rise_constraint"))[2]
            h = table(t["hold_falling"].one("rise_constraint"))[2]
            pos = {tuple(e) for e in listed.get(p, [])}
            assert pos <= {(i, j) for i, r in enumerate(h) for j, _ in enumerate(r)}, (p, pos)
            for i, r in enumerate(s):
                for j, x in enumerate(r):
                    assert x > 0, (lib.name, p, "setup_falling", i, j, x)
            for i, r in enumerate(h):
                for j, x in enumerate(r):
                    assert (x > 0) == ((i, j) in pos), (lib.name, p, "hold_falling", i, j, x)
        # every constrained pin of the description has its tables, and every listed pin is one
        want = {q for o in DESC[name].outputs for q in rail(name, o).data_arc_pins} \
            if DESC[name].constraint_kinds else set()
        assert seen >= want and set(listed) <= seen, (lib.name, sorted(seen), sorted(want))


# ------------------------------------------------------------------ leakage
def leak_bench(name, c, clk, bits):
    cd, d = DESC[name], dut(name)
    v = corner(c).vdd
    n = nets(cd)
    body = [f"VDD {n[cd.power]} 0 {v}", f"VHI hi 0 {v}"]
    b = {p: int(x) for p, x in zip(cd.inputs, bits)}
    conn = dict(n)
    conn.update({p: ("hi" if b[p] else "0") for p in cd.inputs})
    conn[cd.clock] = "hi" if clk else "0"
    body.append(inst(d, conn))
    # every output and its dynamic node (the gate net of that output's inverter, Dut.dyn_of)
    ev = {o: bool(clk and cd.rail_cell(o).evaluate(b)) for o in cd.outputs}
    body.append(".nodeset " + " ".join(
        f"v(xu.{d.dyn_of[o]})={0 if ev[o] else v} v({n[o]})={v if ev[o] else 0}" for o in cd.outputs))
    names = ["p"] + [f"x{i}" for i in range(len(cd.outputs))] + [f"y{i}" for i in range(len(cd.outputs))]
    ctl = ["op", f"let p = -{v}*(i(vdd) + i(vhi))"]
    for i, o in enumerate(cd.outputs):
        ctl += [f"let x{i} = v(xu.{d.dyn_of[o]})", f"let y{i} = v({n[o]})"]
    ctl += [f'echo "RESULT {k} $&{k}"' for k in names]
    r = spice.run_deck(f"ind_leak_{name}_{c}_{clk}_{bits}", deck(d, c, body, ctl), names)
    for i, o in enumerate(cd.outputs):
        assert (r[f"x{i}"] < 0.1 * v) if ev[o] else (r[f"x{i}"] > 0.9 * v), (o, clk, bits, r)
        assert (r[f"y{i}"] > 0.9 * v) if ev[o] else (r[f"y{i}"] < 0.1 * v), (o, clk, bits, r)
    return r["p"]


@pytest.mark.parametrize("name", CELLS)
def test_leakage_resimulated(name):
    cd = DESC[name]
    n = len(cd.inputs)
    r0 = rail(name, cd.outputs[0])
    true = [cd.pattern_name(k) for k in r0.true_patterns()]
    false = [cd.pattern_name(k) for k in r0.false_patterns()]
    # clock low and all inputs low (the parked domino state), clock high with the most inputs
    # high that the input rules allow (every input, without rules), two patterns false for the
    # first output (its dynamic node held by the keeper) and a true one
    most = cd.pattern_name(max(cd.legal_patterns(), key=lambda k: (bin(k).count("1"), k)))
    states = [(0, "0" * n), (1, most), (1, false[len(false) // 2]), (1, false[-1]),
              (1, true[0])]
    states = list(dict.fromkeys(states))      # a state named twice runs once (its own run folder)
    for c in CORNERS:
        cell = lib_cell(c, name)
        vals = {g.attrs["when"]: float(g.attrs["value"]) for g in cell.find("leakage_power")}
        res = spice.run_many(states, lambda s: leak_bench(name, c, *s))
        for (clk, bits), p in zip(states, res):
            w = "&".join(q if b == "1" else "!" + q for q, b in zip(cd.inputs, bits)) + \
                (f"&{cd.clock}" if clk else f"&!{cd.clock}")
            assert close(vals[w], p * 1e12, 0.02, 0), (c, w, vals[w], p)
    # the tt 125 C row of the leakage table (summary only)
    s = summary(name)["leakage"]["tt_1p20V_125C"]
    p = leak_bench(name, "tt_1p20V_125C", 0, "0" * n)
    assert close(s["clk_low"]["inputs_low_w"], p, 0.02, 0)
    # the largest clock-high state of the table is larger than the all-low one (worst, not least)
    for c in CORNERS:
        t = summary(name)["leakage"][c]["clk_high"]
        assert t["max_w"] >= t["inputs_low_w"] >= t["min_w"]


# ------------------------------------------------------------------ VM, charge sharing, keeper
def vm_bench(name, c, out):
    """VM of output `out`'s inverter: its dynamic node (Dut.dyn_of) made a port and swept."""
    cd, d = rail(name, out), dut(name)
    v = corner(c).vdd
    dyn = d.dyn_of[out]
    text = d.text.replace(f".subckt {d.cell} " + " ".join(d.ports),
                          ".subckt vmcopy " + " ".join(d.ports) + f" {dyn}", 1).replace(f".ends {d.cell}", ".ends vmcopy")
    n = {p: "0" for p in cd.inputs}
    n.update({o: f"tout_{o.lower()}" for o in DESC[name].outputs})
    n.update({cd.clock: "vdd", cd.output: "tout", cd.power: "vdd", cd.ground: "0"})
    k = corner(c)
    dk = "\n".join(["* vm", f".lib cornerMOSlv.lib {k.section}", f".temp {k.temp:g}", text,
                    f"VDD vdd 0 {v}", "VXP xp 0 0",
                    "XV " + " ".join(n[p] for p in d.ports) + " xp vmcopy",
                    ".control", "set num_threads=1", f"dc VXP {v * 0.3} {v * 0.7} 0.5e-3",
                    f"meas dc vm find v(xp) when v(tout)={v / 2}", 'echo "RESULT vm $&vm"', ".endc", ".end"]) + "\n"
    return spice.run_deck(f"ind_vm_{name}_{out}_{c}", dk, ["vm"])["vm"]


def droop_bench(name, c, bits, out):
    cd, d = rail(name, out), dut(name)
    v = corner(c).vdd
    n = nets(cd)
    body = [f"VDD {n[cd.power]} 0 {v}", f"{src(cd, cd.clock)} {n[cd.clock]} 0 PWL(0 0 {edge(0.5e-9, 18.6e-12, 0, v)} "
            f"{edge(2.5e-9, 18.6e-12, v, 0)} {edge(4.5e-9, 18.6e-12, 0, v)})"]
    for p, b in zip(cd.inputs, bits):
        w = f"{edge(0.6e-9, 18.6e-12, 0, v)} {edge(2.2e-9, 18.6e-12, v, 0)}"
        if b == "1":
            w += f" {edge(4.6e-9, 18.6e-12, 0, v)}"
        body.append(f"{src(cd, p)} {n[p]} 0 PWL(0 0 {w})")
    body += [inst(d, n), f"CL {n[cd.output]} 0 1e-15"]
    ctl = ["tran 2e-12 6.5e-9", f"meas tran xmin min v(xu.{d.dyn_of[out]}) from=4.5e-9 to=6.5e-9",
           'echo "RESULT xmin $&xmin"']
    return spice.run_deck(f"ind_droop_{name}_{out}_{c}_{bits}", deck(d, c, body, ctl), ["xmin"])["xmin"]


def keeper_conn(name, cd, clock_net, out_net):
    n = {p: ("hi" if b else "0") for p, b in cd.keeper_state().items()}
    n.update({o: f"tout_{o.lower()}" for o in DESC[name].outputs})
    n.update({cd.clock: clock_net, cd.output: out_net, cd.power: "vdd", cd.ground: "0"})
    return n


def keeper_tran_bench(name, c, vm, out):
    """Keeper state of output `out` from the start, the clock rises at 0.5 ns: clock 50 % to
    its dynamic node falling through VM."""
    cd, d = rail(name, out), dut(name)
    v = corner(c).vdd
    body = [f"VDD vdd 0 {v}", f"VHI hi 0 {v}", f"VCK ck 0 PWL(0 0 {edge(0.5e-9, 18.6e-12, 0, v)})",
            inst(d, keeper_conn(name, cd, "ck", "tout")), "CL tout 0 1e-15"]
    ctl = ["tran 1e-12 2e-9",
           f"meas tran t trig v(ck) val={v / 2} rise=1 targ v(xu.{d.dyn_of[out]}) val={vm} fall=1",
           'echo "RESULT t $&t"']
    return spice.run_deck(f"ind_keeper_tran_{name}_{out}_{c}", deck(d, c, body, ctl), ["t"])["t"]


def keeper_bench(name, c, out):
    cd, d = rail(name, out), dut(name)
    v = corner(c).vdd
    body = [f"VDD vdd 0 {v}", f"VHI hi 0 {v}", inst(d, keeper_conn(name, cd, "hi", "0"))]
    ctl = ["op", f"let x = v(xu.{d.dyn_of[out]})", 'echo "RESULT x $&x"']
    return spice.run_deck(f"ind_keeper_{name}_{out}_{c}", deck(d, c, body, ctl), ["x"])["x"]


@pytest.mark.parametrize("name,out,c", OUT_CASES)
def test_vm_droop_and_keeper_resimulated(name, out, c):
    cd = rail(name, out)
    s = summary(name)["corners"][c]["outputs"][out]
    worst = s["droop"]["worst_pattern"]
    # a pattern with one input high, on a device whose channel starts at this output's dynamic
    # node and does not end on the foot node (the top device of a stack of two or more, or a
    # device of the tree's upper level: it joins the dynamic node to an inner node, so the
    # dynamic node shares charge; one input high lower down shares none with it): it must
    # droop no more than the reported worst
    cs = cd.charge_sharing_patterns()
    tops = [cd.pattern_index(cd.state([dv.input])) for dv in cd.eval_devices
            if dv.top == cd.dynamic and dv.bottom != cd.foot_net]
    singles = [k for k in tops if k in cs] or \
        [k for k in cs if sum(cd.pattern_bits(k).values()) == 1]
    single = cd.pattern_name(singles[0])
    jobs = [("vm", None), ("droop", worst), ("droop", single), ("keeper", None)]

    def run(t):
        if t[0] == "vm":
            return vm_bench(name, c, out)
        if t[0] == "droop":
            return droop_bench(name, c, t[1], out)
        return keeper_bench(name, c, out)
    vm, xw, x1, kx = spice.run_many(jobs, run)
    assert vm == pytest.approx(s["vm"], abs=0.005)
    assert xw == pytest.approx(s["droop"]["worst_xmin"], abs=0.01)
    assert x1 >= xw - 1e-4, "a single-input pattern droops more than the reported worst"
    assert s["droop"]["margin_vs_vm"] == pytest.approx(xw - vm, abs=0.015)
    assert kx == pytest.approx(s["keeper"]["static_vx"], abs=0.005)
    t = keeper_tran_bench(name, c, vm, out)
    assert close(s["keeper"]["t_x_cross_vm"], t, 0.05, 2e-12)


def test_tolerance_limits_each_side():
    # 5 % or 2 ps, whichever is larger (delays in ns)
    assert close(1.049, 1.0, 0.05, 0.002) and close(0.951, 1.0, 0.05, 0.002)
    assert not close(1.051, 1.0, 0.05, 0.002) and not close(0.949, 1.0, 0.05, 0.002)
    assert close(0.0119, 0.010, 0.05, 0.002) and close(0.0081, 0.010, 0.05, 0.002)
    assert not close(0.0121, 0.010, 0.05, 0.002) and not close(0.0079, 0.010, 0.05, 0.002)


# ------------------------------------------------------------------ missing / garbled inputs and a planted bug
PLANTED_CELL = "idom_ao32_1"     # tests/bugs/foot_swap_top.idom_ao32_1.schematic.patch edits this cell


def _char_cli(tmp_path, netlist):
    env = dict(os.environ, IDOM_CHAR_RUN=str(tmp_path / "runs"), PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "char.characterize", "--corner", "typ_1p20V_25C",
                           "--cell", PLANTED_CELL, "--netlist", str(netlist),
                           "--gds", str(BUILD / "gds" / f"{PLANTED_CELL}.gds"),
                           "--build", str(BUILD), "--out", str(tmp_path / "out")],
                          capture_output=True, text=True, env=env)


def test_characterisation_fails_without_extracted_netlist(tmp_path):
    r = _char_cli(tmp_path, tmp_path / "missing.spice")
    assert r.returncode != 0 and "missing" in r.stderr
    assert not (tmp_path / "out" / "typ_1p20V_25C" / PLANTED_CELL / "results.json").exists()


def test_characterisation_fails_on_truncated_netlist(tmp_path):
    text = need(BUILD / "extract" / f"{PLANTED_CELL}.spice").read_text()
    p = tmp_path / "cut.spice"
    p.write_text(text[: int(len(text) * 0.6)])
    r = _char_cli(tmp_path, p)
    assert r.returncode != 0
    assert not (tmp_path / "out" / "typ_1p20V_25C" / PLANTED_CELL / "results.json").exists()


def test_function_check_catches_planted_bug(tmp_path):
    """tests/bugs/foot_swap_top.<cell>.schematic.patch applied to a copy of the schematic: the
    function bench must report mismatches (the second stack no longer evaluates without the
    first stack's top input)."""
    from char.benches import Bench
    from char.function import compare, expected
    cd = DESC[PLANTED_CELL]
    work = tmp_path / "cells" / PLANTED_CELL
    work.mkdir(parents=True)
    shutil.copy(cd.schematic, work / cd.schematic.name)
    patch = ROOT / "tests" / "bugs" / f"foot_swap_top.{PLANTED_CELL}.schematic.patch"
    r = subprocess.run(["git", "apply", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    k = corner("typ_1p20V_25C")
    bad = load_schematic(work / cd.schematic.name, cd)
    exp = expected(cd, tmp_path / "v")
    mism = compare(cd, Bench(cd, bad, k).function_run("pre"), exp, k.vdd)
    assert any(m.startswith("00011 eval") for m in mism), mism
    good = Bench(cd, load_schematic(cd.schematic, cd), k).function_run("pre")
    assert compare(cd, good, exp, k.vdd) == []


def test_function_check_sees_every_output(tmp_path):
    """A cell with several outputs: a copy of its schematic in which one device under the last
    output's dynamic node takes the gate of its neighbour on the first rail (the last output
    then misses a pattern it must rise on: the model gives 1, the circuit 0).  The function
    bench and its comparison must report that output's miss (so the last output is sampled
    and compared, not only the first); the good schematic gives no mismatch."""
    from char.benches import Bench
    from char.function import compare, expected
    name = next((n for n in CELLS if len(DESC[n].outputs) > 1), None)
    assert name, "no cell with several outputs in the list"
    cd = DESC[name]
    last = cd.rail_cell(cd.outputs[-1])
    # a device whose top is the last rail's dynamic node, and another input gating a device
    # of the same level on the first rail
    dv = next(d for d in cd.eval_devices if d.top == last.dynamic)
    other = next(d.input for d in cd.eval_devices
                 if d.top != last.dynamic and d.bottom == dv.bottom and d.input != dv.input)
    lines = []
    for l in cd.schematic.read_text().splitlines():
        tok = l.split()
        if tok and tok[0] == dv.name:
            assert tok[2] == dv.input
            tok[2] = other
            l = " ".join(tok)
        lines.append(l)
    bad_cdl = tmp_path / cd.schematic.name
    bad_cdl.write_text("\n".join(lines) + "\n")
    k = corner("typ_1p20V_25C")
    exp = expected(cd, tmp_path / "v")
    mism = compare(cd, Bench(cd, load_schematic(bad_cdl, cd), k).function_run("pre"), exp, k.vdd)
    # the patterns on which the last output must rise but the faulty device no longer joins
    # its dynamic node to the foot
    faulty = {**{d.name: d for d in cd.eval_devices},
              dv.name: type(dv)(dv.name, other, dv.top, dv.bottom)}
    missed = [q for q in cd.function_patterns()
              if last.evaluate(cd.pattern_bits(q)) and not _discharges(
                  list(faulty.values()), cd.pattern_bits(q), last.dynamic, cd.foot_net)]
    assert missed, "the planted fault changes no pattern of the last output"
    for q in missed:
        assert f"{cd.pattern_name(q)} eval: V({last.output})=" in " | ".join(mism), (q, mism)
    assert all(" eval:" in m for m in mism), mism
    good = Bench(cd, load_schematic(cd.schematic, cd), k).function_run("pre")
    assert compare(cd, good, exp, k.vdd) == []


def _discharges(devices, bits, start, foot) -> bool:
    """True when the devices whose input is high join `start` to `foot`."""
    on = [d for d in devices if bits[d.input]]
    seen, todo = {start}, [start]
    while todo:
        n = todo.pop()
        for d in on:
            for a, b in ((d.top, d.bottom), (d.bottom, d.top)):
                if a == n and b not in seen:
                    seen.add(b)
                    todo.append(b)
    return foot in seen

"""Characterisation of the flops (kind static_dff): independent re-measurement of one entry of
every Liberty table type.

The decks here are written in this file (their own initialising cycles, edge timing, time
step and judged windows, batch runs); they do not call char/seq.py.  Shared with char/: the
ngspice batch runner and its parallel map, the netlist reader, the Liberty reader, the corner
table.  The states and the criteria they apply are those the Liberty file's header states
(setup/hold: the output ends at the stored value with clock -> output at most 1.1 x its value
with the data edge far away; pulse width: the flop still stores a new value), taken from the
description's pins.

Where the figures come from: for each flop (every cells/<cell>/cell.yaml of kind static_dff)
the Liberty file <lib>/idom_<corner>.lib and <char>/<corner>/<cell>/results.json with <lib> =
$IDOM_SEQ_LIB (default build/lib) and <char> = $IDOM_SEQ_CHAR (default build/char): the make
flow's outputs, or the folder of `python -m char.seq ... --out DIR` (DIR/lib and DIR).  The
netlist simulated is the one results.json names (its sha256 is checked).  A missing file
fails, never skips.

Tolerances catch a factor of 2, a swapped rise/fall (asserted where the two differ by more
than the tolerance) and a min written for a max (the data pin's capacitance is the larger of
its two clock states, which differ several times over).  Setup, hold and pulse width are
judged the way the issue asks: at the table value plus a small step the flop must store the
value, at the table value minus the step it must not (both data edges).
"""
from __future__ import annotations

import hashlib
import json
import os
from pathlib import Path

import pytest

from cells.describe import SEQ_KINDS, load
from char import spice
from char.corners import get as corner
from char.liberty_parse import parse_file, table
from char.netlist import load_extracted, load_schematic

ROOT = Path(__file__).resolve().parent.parent
BUILD = Path(os.environ.get("IDOM_BUILD", ROOT / "build"))
LIB = Path(os.environ.get("IDOM_SEQ_LIB", BUILD / "lib"))
CHAR = Path(os.environ.get("IDOM_SEQ_CHAR", BUILD / "char"))
CORNERS = ["typ_1p20V_25C", "slow_1p08V_125C"]
FLOPS = sorted(p.parent.name for p in (ROOT / "cells").glob("*/cell.yaml")
               if load(p.parent.name).kind in SEQ_KINDS)
CASES = [(n, k) for n in FLOPS for k in CORNERS]
STEP = 5e-12          # the step beside a setup / hold / pulse-width table value
PUSH = 1.10           # the Liberty header's criterion
DT = 1e-12            # largest time step of these decks
EDGE = 30e-12         # full length of the helper edges (initialising clock, data set-up)


def need(p: Path) -> Path:
    assert p.is_file(), f"missing: {p} (run make, or python -m char.seq ... --out DIR and set " \
                        f"IDOM_SEQ_LIB / IDOM_SEQ_CHAR)"
    return p


_CACHE = {}


def results(name, c):
    key = ("res", name, c)
    if key not in _CACHE:
        _CACHE[key] = json.loads(need(CHAR / c / name / "results.json").read_text())
    return _CACHE[key]


def lib_cell(name, c):
    key = ("lib", name, c)
    if key not in _CACHE:
        _CACHE[key] = parse_file(need(LIB / f"idom_{c}.lib")).one("cell", name)
    return _CACHE[key]


def dut(name, c):
    """The netlist results.json was measured on (sha256 checked)."""
    key = ("dut", name, c)
    if key not in _CACHE:
        _CACHE[key] = _dut(name, c)
    return _CACHE[key]


def _dut(name, c):
    nl = results(name, c)["netlist"]
    f = nl["file"]
    p = ROOT / f
    if f.startswith("build/"):
        # the make flow's build folder, or the --out folder of python -m char.seq (which
        # labels the files under it build/...)
        p = BUILD / f[len("build/"):]
        if not p.is_file():
            p = CHAR / f[len("build/"):]
    need(p)
    assert hashlib.sha256(p.read_bytes()).hexdigest() == nl["sha256"], f"{p} changed since"
    d = load(name)
    return load_schematic(p, d) if nl["kind"] == "schematic" else load_extracted(p, d)


@pytest.fixture(scope="module", autouse=True)
def run_dir(tmp_path_factory):
    old = os.environ.get("IDOM_CHAR_RUN")
    os.environ["IDOM_CHAR_RUN"] = str(tmp_path_factory.mktemp("seq_indep_runs"))
    yield
    if old is None:
        del os.environ["IDOM_CHAR_RUN"]
    else:
        os.environ["IDOM_CHAR_RUN"] = old


def close(a, b, rel, abs_):
    return abs(a - b) <= max(rel * abs(b), abs_)


def timing(name, c, pin, ttype):
    g = [t for t in lib_cell(name, c).one("pin", pin).find("timing")
         if t.attrs["timing_type"] == ttype]
    assert len(g) == 1, (pin, ttype)
    return g[0]


def slow(c):
    return 2.0 if corner(c).section == "mos_ss" else 1.0


# ------------------------------------------------------------------------------ decks
def pwl(t0_v, edges):
    """PWL text from an initial value and edges (t50, full ramp length, v1)."""
    pts = [(0.0, t0_v)]
    v = t0_v
    for t50, f, v1 in sorted(edges):
        a, b = t50 - f / 2, t50 + f / 2
        if abs(a - pts[-1][0]) < 1e-15 and len(pts) > 1:
            pts.append((b, v1))            # the ramps meet (a triangular pulse)
        else:
            assert a > pts[-1][0], "edges overlap"
            pts += [(a, v), (b, v1)]
        v = v1
    return "PWL(" + " ".join(f"{t:.9e} {x:g}" for t, x in pts) + ")"


def deck(d, c, body, control):
    k = corner(c)
    return "\n".join(["* independent flop check", f".lib cornerMOSlv.lib {k.section}",
                      f".temp {k.temp:g}", ".option gmin=1e-15 itl1=500", d.text, *body,
                      ".control", "set num_threads=1", *control, ".endc", ".end"]) + "\n"


def circuit(name, c, dd, ck, load_f, extra=()):
    """The flop between sources: data pin PWL dd, clock PWL ck, the output loaded."""
    cd = load(name)
    v = corner(c).vdd
    d = dut(name, c)
    nets = {cd.inputs[0]: "td", cd.clock: "tc", cd.output: "tq", cd.power: "tp", cd.ground: "0"}
    body = [f"vtp tp 0 {v}", f"vtd td 0 {dd}", f"vtc tc 0 {ck}",
            "xu " + " ".join(nets[p] for p in d.ports) + f" {d.cell}", f"cl tq 0 {load_f:.6e}",
            *extra]
    return d, body


def run(tag, name, c, body, control, names):
    return spice.run_deck(f"indep_seq/{name}/{c}/{tag}", deck(dut(name, c), c, body, control), names)


# ------------------------------------------------------------------------------ clock -> Q
@pytest.mark.parametrize("name,c", CASES)
@pytest.mark.parametrize("si,li", [(1, 1), (4, 5)])
def test_clock_to_output(name, c, si, li):
    """CLK -> Q rise, fall and both transitions at one table entry: D = 0 stored by a first
    fast edge, then two judged rising edges (the first stores 1, the second 0), D moved by
    fast edges with 1 ns of setup; 1 ps steps."""
    cd, v = load(name), corner(c).vdd
    t = timing(name, c, cd.output, "rising_edge")
    lib = {}
    for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        i1, i2, rows = table(t.one(k))
        lib[k] = rows[si][li] * 1e-9
        slew, load_f = i1[si] * 1e-9, i2[li] * 1e-12
    f = slew / 0.6
    s = (1.5e-9 + 25e-9 / 1e-12 * load_f) * slow(c)
    t1 = 0.5e-9
    t2 = t1 + s                           # helper clock fall
    ta = t2 + 1.5e-9 + f / 2              # judged rise 1 (stores 1)
    tb = ta + f / 2 + s + f / 2           # its fall
    tc = tb + 1.5e-9 + f                  # judged rise 2 (stores 0)
    stop = tc + f / 2 + s
    ck = pwl(0, [(t1, EDGE, v), (t2, EDGE, 0), (ta, f, v), (tb, f, 0), (tc, f, v)])
    dd = pwl(0, [(t2 + 0.5e-9, EDGE, v), (tb + f / 2 + 0.3e-9, EDGE, 0)])
    d, body = circuit(name, c, dd, ck, load_f)
    h = v / 2
    ctl = [f"tran {DT} {stop:.6e}",
           f"meas tran dr trig v(tc) val={h} rise=2 targ v(tq) val={h} rise=1 td={ta - f:.6e}",
           f"meas tran df trig v(tc) val={h} rise=3 targ v(tq) val={h} fall=1 td={tc - f:.6e}",
           f"meas tran tr trig v(tq) val={0.2 * v} rise=1 td={ta - f:.6e} targ v(tq) val={0.8 * v} "
           f"rise=1 td={ta - f:.6e}",
           f"meas tran tf trig v(tq) val={0.8 * v} fall=1 td={tc - f:.6e} targ v(tq) val={0.2 * v} "
           f"fall=1 td={tc - f:.6e}",
           f"meas tran qa find v(tq) at={ta - f:.6e}", f"meas tran qend find v(tq) at={stop - 2e-12:.6e}"]
    names = ["dr", "df", "tr", "tf", "qa", "qend"]
    r = run(f"clkq_{si}_{li}", name, c, body, ctl + [f'echo "RESULT {n} $&{n}"' for n in names], names)
    assert r["qa"] < 0.1 * v and r["qend"] < 0.1 * v
    got = {"cell_rise": r["dr"], "cell_fall": r["df"], "rise_transition": r["tr"],
           "fall_transition": r["tf"]}
    for k, other in (("cell_rise", "cell_fall"), ("cell_fall", "cell_rise"),
                     ("rise_transition", "fall_transition"), ("fall_transition", "rise_transition")):
        assert close(got[k], lib[k], 0.04, 3e-12), (k, got[k], lib[k])
        if not close(lib[other], lib[k], 0.08, 6e-12):
            assert not close(got[k], lib[other], 0.04, 3e-12), (k, "matches", other)


# ------------------------------------------------------------------------------ setup / hold
def constraint_run(name, c, kind, edge, x, dslew, cslew, tag):
    """One run: (stored the expected value, clock -> output delay or None).  setup: the data
    pin moves from the stored value to the new one, x before the clock (50 % to 50 %); hold:
    the data pin came to the new value 1 ns (2 ns slow) before, and leaves it x after the
    clock.  edge: the judged data edge."""
    cd, v = load(name), corner(c).vdd
    fd, fc = dslew / 0.6, cslew / 0.6
    sl = slow(c)
    up = edge == "rise"
    if kind == "setup_rising":
        old, new = (0, 1) if up else (1, 0)
    else:
        new = 0 if up else 1
        old = 1 - new
    tc = 3.5e-9 * sl + fd + fc + (max(0.0, -x) if kind == "setup_rising" else 0.0)
    ck = [(0.4e-9, EDGE, v), (1.2e-9 * sl, EDGE, 0), (tc, fc, v)]
    if kind == "setup_rising":
        dd = [(tc - x, fd, new * v)]
        last = max(tc + fc / 2, tc - x + fd / 2)
    else:
        first = tc + min(-fc / 2, x - fd / 2) - 1e-9 * sl
        dd = [(first, EDGE, new * v), (tc + x, fd, old * v)]
        last = max(tc + fc / 2, tc + x + fd / 2)
    stop = last + 1.5e-9 * sl
    d, body = circuit(name, c, pwl(old * v, dd), pwl(0, ck), 1e-15)
    h = v / 2
    way = "rise" if new else "fall"
    ok = f"qend > {0.9 * v}" if new else f"qend < {0.1 * v}"
    ctl = [f"tran {DT} {stop:.6e}",
           f"meas tran qpre find v(tq) at={tc - fc / 2:.6e}",
           f"meas tran qend find v(tq) at={stop - 2e-12:.6e}",
           f"meas tran qmid find v(tq) at={stop - 0.5e-9 * sl:.6e}",
           f"if {ok}", f"  meas tran tq when v(tq)={h} {way}=LAST td={tc - fc / 2:.6e}",
           "else", "  let tq = -1", "end"]
    names = ["qpre", "qend", "qmid", "tq"]
    r = run(tag, name, c, body, ctl + [f'echo "RESULT {n} $&{n}"' for n in names], names)
    lv = (lambda x_: x_ > 0.9 * v) if new else (lambda x_: x_ < 0.1 * v)
    assert (r["qpre"] > 0.9 * v) if old else (r["qpre"] < 0.1 * v), "not initialised"
    stored = lv(r["qend"]) and lv(r["qmid"])
    return stored, (r["tq"] - tc if stored else None)


CON = [(n, k, kind, e) for n, k in CASES for kind in ("setup_rising", "hold_rising")
       for e in ("rise", "fall")]


@pytest.mark.parametrize("name,c,kind,edge", CON)
def test_setup_hold_at_the_table_value(name, c, kind, edge):
    """At (data slew, clock slew) index (1, 1): the table value + STEP passes, - STEP fails
    (the stored value wrong or clock -> output pushed out beyond 1.1 x the delay with the
    data edge's ramp 1 ns (slow: 2 ns) from the clock's)."""
    cd = load(name)
    t = timing(name, c, cd.inputs[0], kind)
    i1, i2, rows = table(t.one(f"{edge}_constraint"))
    dslew, cslew, val = i1[1] * 1e-9, i2[1] * 1e-9, rows[1][1] * 1e-9
    far = dslew / 0.6 / 2 + cslew / 0.6 / 2 + 1e-9 * slow(c)
    runs = [("ref", far), ("above", val + STEP), ("below", val - STEP)]
    out = spice.run_many(runs, lambda r: constraint_run(name, c, kind, edge, r[1], dslew, cslew,
                                                        f"{kind}_{edge}_{r[0]}"))
    (ok_ref, ref), (ok_a, da), (ok_b, db) = out
    assert ok_ref, "the far reference does not store the value"
    assert ok_a and da <= PUSH * ref, (f"{kind} {edge}: fails at table value + {STEP} "
                                       f"(delay {da}, reference {ref})")
    assert not (ok_b and db <= PUSH * ref), (f"{kind} {edge}: still passes at table value - "
                                             f"{STEP} (delay {db}, reference {ref})")


# ------------------------------------------------------------------------------ pulse width
def pulse_run(name, c, level, bit, w, cslew, tag):
    """Stores `bit` with a judged pulse of width w (50 % to 50 %): high, the master holds the
    bit already; low, the clock was high while the data pin moved."""
    v = corner(c).vdd
    f = cslew / 0.6
    sl = slow(c)
    t0 = 2.5e-9 * sl + f / 2
    if level == "high":
        ck = [(0.3e-9, EDGE, v), (1.0e-9 * sl, EDGE, 0), (t0, f, v), (t0 + w, f, 0)]
    else:
        ck = [(0.3e-9, EDGE, v), (t0, f, 0), (t0 + w, f, v)]
    dd = [(1.3e-9 * sl, EDGE, bit * v)]
    stop = t0 + w + f / 2 + 2e-9 * sl
    text = pwl(0, ck)
    d, body = circuit(name, c, pwl((1 - bit) * v, dd), text, 1e-15)
    ctl = [f"tran {DT} {stop:.6e}", f"meas tran qpre find v(tq) at={t0 - f / 2:.6e}",
           f"meas tran qend find v(tq) at={stop - 2e-12:.6e}",
           f"meas tran qmid find v(tq) at={stop - 1e-9 * sl:.6e}"]
    names = ["qpre", "qend", "qmid"]
    r = run(tag, name, c, body, ctl + [f'echo "RESULT {n} $&{n}"' for n in names], names)
    assert (r["qpre"] > 0.9 * v) if (1 - bit) else (r["qpre"] < 0.1 * v), "not initialised"
    lv = (lambda x: x > 0.9 * v) if bit else (lambda x: x < 0.1 * v)
    return lv(r["qend"]) and lv(r["qmid"])


@pytest.mark.parametrize("name,c", CASES)
@pytest.mark.parametrize("level", ["high", "low"])
def test_min_pulse_width(name, c, level):
    """At the first clock slew: width + STEP stores both values; width - STEP fails one of
    them (the table holds the larger over the two); a width equal to the ramps (the shortest
    pulse) is judged at that width only."""
    cd = load(name)
    t = timing(name, c, cd.clock, "min_pulse_width")
    i1, _, rows = table(t.one("rise_constraint" if level == "high" else "fall_constraint"))
    cslew, w = i1[0] * 1e-9, rows[0][0] * 1e-9
    f = cslew / 0.6
    floored = abs(w - f) < 1e-13
    runs = [(b, w + (0 if floored else STEP)) for b in (0, 1)]
    if not floored:
        runs += [(b, w - STEP) for b in (0, 1)]
    out = spice.run_many(runs, lambda r: pulse_run(name, c, level, r[0], r[1], cslew,
                                                   f"mpw_{level}_{r[0]}_{r[1] * 1e12:.1f}"))
    assert out[0] and out[1], f"{level} pulse of {w} + step does not store both values"
    if not floored:
        assert not (out[2] and out[3]), f"{level} pulse of {w} - step still stores both values"


# ------------------------------------------------------------------------------ capacitance
@pytest.mark.parametrize("name,c", CASES)
def test_pin_capacitance(name, c):
    """Charge into each input pin over its rise and its fall (0.0966 ns slew, 2.5 ns windows)
    / VDD, the other input held low and high; Liberty rise/fall = the larger over the two."""
    cd, v = load(name), corner(c).vdd
    slew = results(name, c)["cap_slew_ns"] * 1e-9
    f = slew / 0.6
    runs = [(pin, lv) for pin in (cd.inputs[0], cd.clock) for lv in (0, 1)]

    def one(r):
        pin, lv = r
        tr, tf = 1.0e-9, 4.0e-9
        wave = pwl(0, [(tr, f, v), (tf, f, 0)])
        other = f"{v * lv}"
        dd, ck = (wave, other) if pin == cd.inputs[0] else (other, wave)
        d, body = circuit(name, c, dd, ck, 1e-15)
        src = "vtd" if pin == cd.inputs[0] else "vtc"
        ctl = [f"tran {DT} 7e-9",
               f"meas tran qr integ i({src}) from={tr - f / 2 - 0.1e-9:.6e} to={tr + 2.5e-9:.6e}",
               f"meas tran qf integ i({src}) from={tf - f / 2 - 0.1e-9:.6e} to={tf + 2.5e-9:.6e}"]
        got = run(f"cap_{pin}_{lv}", name, c, body, ctl + [f'echo "RESULT {n} $&{n}"' for n in ("qr", "qf")],
                  ["qr", "qf"])
        return -got["qr"] / v, got["qf"] / v
    out = dict(zip(runs, spice.run_many(runs, one)))
    for pin in (cd.inputs[0], cd.clock):
        g = lib_cell(name, c).one("pin", pin)
        for i, k in ((0, "rise_capacitance"), (1, "fall_capacitance")):
            vals = [out[(pin, lv)][i] for lv in (0, 1)]
            lib = float(g.attrs[k]) * 1e-12
            assert close(lib, max(vals), 0.04, 0.05e-15), (pin, k, lib, vals)
            if not close(min(vals), max(vals), 0.1, 0.1e-15):
                assert not close(lib, min(vals), 0.04, 0.05e-15), (pin, k, "is the smaller state")


# ------------------------------------------------------------------------------ leakage
@pytest.mark.parametrize("name,c", CASES)
def test_leakage_states(name, c):
    """Every (CLK, D, Q) state in its own deck: clocked into place, then a long transient
    (2 ms) with the inputs static; power = VDD x the mean current from the supply and the
    high inputs over its last 0.2 ms; each Liberty leakage_power within 5 %."""
    cd, v = load(name), corner(c).vdd
    lp = {g.attrs["when"]: float(g.attrs["value"]) * 1e-12
          for g in lib_cell(name, c).find("leakage_power")}
    states = [(k, d, q) for k in (0, 1) for d in (0, 1) for q in (0, 1)]

    def one(st):
        k, dv, q = st
        ck = [(0.5e-9, EDGE, v)] + ([] if k else [(1.5e-9, EDGE, 0)])
        dd = [] if dv == q else [(2.5e-9, EDGE, dv * v)]
        d, body = circuit(name, c, pwl(q * v, dd) if dd else f"{q * v}", pwl(0, ck), 1e-15)
        ctl = ["tran 0.1n 2m 0 2u",
               "meas tran ip avg i(vtp) from=1.8m to=2m",
               "meas tran id avg i(vtd) from=1.8m to=2m",
               "meas tran ic avg i(vtc) from=1.8m to=2m",
               "meas tran vq find v(tq) at=2m"]
        names = ["ip", "id", "ic", "vq"]
        r = run(f"leak_{k}{dv}{q}", name, c, body, ctl + [f'echo "RESULT {n} $&{n}"' for n in names], names)
        p = -v * (r["ip"] + (r["id"] if dv else 0) + (r["ic"] if k else 0))
        return p, r["vq"]
    out = dict(zip(states, spice.run_many(states, one)))
    for st, (p, vq) in out.items():
        k, dv, q = st
        assert (vq > 0.9 * v) if q else (vq < 0.1 * v), (st, vq)
        when = "&".join((n if b else "!" + n) for n, b in zip((cd.clock, cd.inputs[0], cd.output), st))
        assert when in lp, when
        assert close(p, lp[when], 0.05, 1e-12), (when, p, lp[when])
    mean = sum(lp.values()) / len(lp)
    assert close(float(lib_cell(name, c).attrs["cell_leakage_power"]) * 1e-12, mean, 1e-4, 1e-15)

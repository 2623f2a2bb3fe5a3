"""Sequential characterisation: the benches of a static D flip-flop (kind static_dff).

    python -m char.seq CELL NETLIST --corner typ_1p20V_25C [--corner ...]
        [--leakage-corner tt_1p20V_125C] [--schematic] [--gds G.gds] [--out DIR]

The command (for running a flop before the make flow takes it) characterises one cell of the
description CELL (cells/<cell>/cell.yaml) on NETLIST (an extracted netlist, or with
--schematic the hand-written schematic) at every --corner, all in one scheduler run, and
writes DIR/<corner>/<cell>/results.json, DIR/<leakage corner>/<cell>/leakage.json,
DIR/tasks.tsv and DIR/lib/<library>_<corner>.lib (a Liberty library of this one cell,
checked by OpenSTA: char/sta_check.py).  In the make flow the same tasks come from
char/characterize.py (seq_corner_tasks), which dispatches on the cell's kind.

Every pin comes from the description: its data input (``inputs[0]``), clock, output and
supplies.  Deck nets are named after the port they connect (``n_<port>``, lower case), the
sources after the port they drive (``v_<port>``); the cell is the instance ``xdut``, the
output load ``c_load`` (char/benches.py conventions; slews 20-80 %, linear ramps of full
length slew/0.6, delays 50-50 %).  The flop takes its data at the rising clock edge.

Benches (times in s, capacitance in F, power in W inside this module):

- clock -> output (``clk_q_row``): one session per clock slew runs the 7 loads; each run
  clocks the flop three times (fast data edges, generous setup and hold): the first edge
  stores 0, the second takes a 1 (output rise: cell_rise, rise_transition), the third a 0
  (output fall: cell_fall, fall_transition).  The output's level before and after each edge
  is checked.
- setup_rising / hold_rising of the data pin (``constraint_row``): one session per (kind,
  data edge, data slew) runs the 4 clock slews.  Criterion: a run passes when the output
  ends at the value the edge must store and its clock -> output delay (clock 50 % to the
  output's last 50 % crossing in the final direction) is at most (1 + PUSHOUT) times the
  reference delay of the same geometry with the data edge far from the clock edge
  (``far_offset``); it fails when the output ends at the wrong value or between 10 and 90 %
  of VDD, or when the delay is pushed out further.  setup: x = (clock 50 %) - (data 50 %),
  the data edge stores its new value; hold: x = (data 50 %) - (clock 50 %), the data pin
  returns after the clock edge from the value stored (set by an earlier fast edge) to the
  old one.  rise_constraint is the data pin rising at the judged edge, fall_constraint the
  data pin falling.  x is found by ``edge_search`` (bracket, then bisection) to a final
  bracket of CON_TOL; the passing end is written.  The output load is the least load of the
  axes.
- min_pulse_width (``pulse_width``): per clock slew, the least clock pulse width (50 % to
  50 %) with which the flop still stores a new value, for both values: high pulse, the
  slave takes the master's value during the pulse; low pulse, the master takes the data pin
  during the pulse.  A pulse is never shorter than its ramps (full = slew/0.6: the ramps
  meet at the top); when that shortest pulse works the entry is that length (``floored``).
  The larger over the two values is written.
- pin capacitance (``pin_cap``): charge from the pin's source over a ramp plus settling /
  VDD, rise and fall; the data pin with the clock low (master open) and high (closed), the
  clock with the data pin low and high; each of rise and fall is the larger over the states.
- leakage (``leakage``): VDD x (current from VDD + current from the high inputs), DC, in
  every state of (clock, data, output) (each one reachable: the output is the value stored
  at the last rising edge, the data pin may have moved since); a transient brings each state
  about (clocking the value in) and an operating point, started from the node voltages at
  its end (.nodeset), gives the currents; every state's output level is checked (with the
  clock high the slave passes the master, with it low the master follows the data pin: a
  storage node that flipped shows on the output).
"""
from __future__ import annotations

import argparse
import json
import math
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from char import spice
from char.benches import FAST_EDGE, alter_pwl, echo, full, load_window, pwl, ramp, tstep_for
from char.corners import Corner

DUT = "xdut"
LOAD = "c_load"
PUSHOUT = 0.10            # a constraint run fails when clock -> output is pushed out by more
CON_TOL = 1e-12           # final bracket of a setup / hold / pulse-width search
MAX_RUNS = 40             # runs of one search (bracket and bisection)
MAX_EXPAND = 12           # widenings of a bracket before the search gives up
GUESS_W = 15e-12          # half width of the first bracket of a predicted entry
CON_STEP = 0.987 * 5e-12  # largest transient step of the constraint and pulse-width runs
LEAK_WEIGHT = 0.5         # expected cost (s) of the leakage task, for the scheduler's order


class SearchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------ the search
@dataclass
class Edge:
    passing: float
    failing: float
    runs: int


def edge_search(probe: Callable[[float], bool], lo: float, hi: float, tol: float,
                max_runs: int = MAX_RUNS, known: dict | None = None,
                bounds: tuple[float, float] = (-math.inf, math.inf),
                max_expand: int = MAX_EXPAND) -> Edge:
    """The least passing x to within tol, for a probe that passes (True) for every x at or
    above a threshold and fails below it.

    1. Bracket: hi is run (or read from ``known``: x -> result of runs already made); while
       it fails the bracket moves up (the failing hi becomes lo, hi goes up by the bracket's
       width, which doubles each time); then lo, and while it passes the bracket moves down
       the same way.  A move past ``bounds`` is held at the bound once; a bound that still
       does not bracket, or more than max_expand moves, is an error (SearchError): the
       answer is never assumed to lie outside what was run.
    2. Bisection of the tested bracket until hi - lo <= tol.
    Every probe call counts; a search that would need more than max_runs calls raises
    SearchError.  Returns the passing end, the failing end and the number of probe calls."""
    if not (lo < hi and tol > 0 and max_runs > 0):
        raise SearchError(f"bad search start: lo {lo}, hi {hi}, tol {tol}, max_runs {max_runs}")
    res = dict(known or {})
    runs = 0

    def run(x):
        nonlocal runs
        if x in res:
            return res[x]
        if runs >= max_runs:
            raise SearchError(f"no passing/failing pair within {tol} after {max_runs} runs")
        runs += 1
        r = probe(x)
        if not isinstance(r, bool):
            raise SearchError(f"probe at {x!r} returned {r!r}, not a pass/fail")
        res[x] = r
        return r

    lo, hi = max(lo, bounds[0]), min(hi, bounds[1])
    if not lo < hi:
        raise SearchError(f"the first bracket lies outside the bounds {bounds!r}")
    span = hi - lo
    moves = 0
    while not run(hi):
        if hi >= bounds[1]:
            raise SearchError(f"cannot bracket: fails at the upper bound {bounds[1]!r}")
        moves += 1
        if moves > max_expand:
            raise SearchError(f"cannot bracket: fails up to {hi!r} after {max_expand} moves")
        lo, hi = hi, min(hi + span, bounds[1])
        span *= 2
    while run(lo):
        if lo <= bounds[0]:
            raise SearchError(f"cannot bracket: passes at the lower bound {bounds[0]!r}")
        moves += 1
        if moves > max_expand:
            raise SearchError(f"cannot bracket: passes down to {lo!r} after {max_expand} moves")
        lo, hi = max(lo - span, bounds[0]), lo
        span *= 2
    while hi - lo > tol:
        mid = 0.5 * (lo + hi)
        if run(mid):
            hi = mid
        else:
            lo = mid
    return Edge(passing=hi, failing=lo, runs=runs)


def pulse(t1: float, w: float, slew: float, v0: float, v1: float) -> list[tuple[float, float]]:
    """PWL points of a pulse from v0 to v1 and back, edges of ``slew`` centred at t1 and
    t1 + w; at w = slew/0.6 the two ramps meet (one point at the top)."""
    a, b = ramp(t1, slew, v0, v1), ramp(t1 + w, slew, v1, v0)
    if w < full(slew) * (1 - 1e-9):
        raise ValueError(f"pulse of {w} s is shorter than its ramps ({full(slew)} s)")
    if b[0][0] - a[1][0] < 1e-13:
        # the ramps meet (to 0.1 fs: the deck's time resolution is far coarser)
        return a + b[1:]
    return a + b


def larger(a: float, b: float) -> float:
    """The figure a constraint or a pulse width takes over two cases: the larger (the cell
    needs the longer of the two)."""
    return a if a >= b else b


def pin_figure(states: dict) -> dict:
    """A pin's capacitance from its measurement in each state {state: {rise, fall}}: rise
    and fall each the larger over the states (the load the pin may present)."""
    if not states:
        raise ValueError("no pin-capacitance state")
    out = {}
    for k in ("rise", "fall"):
        best = None
        for st in states.values():
            best = st[k] if best is None else larger(best, st[k])
        out[k] = best
    out["states"] = dict(states)
    return out


# ------------------------------------------------------------------------------ the benches
class SeqBench:
    """The benches of one flop (description), its netlist under test and one corner."""

    def __init__(self, cell, dut, corner: Corner):
        self.c = cell
        self.dut = dut
        self.k = corner
        self.v = corner.vdd
        self.d = cell.inputs[0]
        self.net = {p: f"n_{p.lower()}" for p in cell.port_order}
        self.q = self.net[cell.output]
        # slow corner: every settling time doubled (as char/benches.py load_window)
        self.slow = 2.0 if corner.section == "mos_ss" else 1.0
        self.gap = 0.4e-9 * self.slow        # a generous setup / hold around judged edges
        self.settle = 0.8e-9 * self.slow     # judged window after the last edge ends
        self.init_w = 0.6e-9 * self.slow     # the initialising clock pulse

    def src(self, port: str) -> str:
        return f"v_{port.lower()}"

    def tag(self, what: str) -> str:
        return f"{self.c.name}/{self.k.name}/{what}"

    def header(self, title: str) -> list[str]:
        c = self.c
        return [f"* {title}",
                f"* netlist under test: {self.dut.kind} ({self.dut.source.split('/')[-1]})",
                f".lib cornerMOSlv.lib {self.k.section}",
                f".temp {self.k.temp:g}",
                ".option gmin=1e-15 itl1=500",
                self.dut.text.rstrip(),
                f"{self.src(c.power)} {self.net[c.power]} 0 {self.v}",
                f"{self.src(c.ground)} {self.net[c.ground]} 0 0"]

    def instance(self) -> str:
        return self.dut.instance(DUT, self.net)

    def session(self, what: str, lines: list[str]) -> spice.Session:
        deck = "\n".join(lines + [".control", "set num_threads=1", ".endc", ".end"]) + "\n"
        return spice.Session(self.tag(what), deck)

    def level(self, r: float, bit: int) -> bool:
        return r > 0.9 * self.v if bit else r < 0.1 * self.v

    # ------------------------------------------------------------- clock -> output
    def _clk_q_times(self, slew: float, load: float) -> dict:
        f = full(slew)
        w = load_window(load, self.k)
        e = full(FAST_EDGE)
        t = {"a": 0.2e-9 + f / 2}
        t["af"] = t["a"] + f + w
        t["d1"] = t["af"] + f / 2 + 0.1e-9 + e / 2
        t["b"] = t["d1"] + e / 2 + self.gap + f / 2
        t["bf"] = t["b"] + f + w
        t["d2"] = t["bf"] + f / 2 + 0.1e-9 + e / 2
        t["c"] = t["d2"] + e / 2 + self.gap + f / 2
        t["stop"] = t["c"] + f / 2 + w
        return t

    def clk_q_row(self, slew: float, loads: list[float]) -> list[dict]:
        """Clock rise -> output rise and fall at one clock slew, one run per load (module
        text).  Returns per load {dr, tr, df, tf}."""
        c, v = self.c, self.v
        f = full(slew)
        ck, dn = self.src(c.clock), self.src(self.d)
        name = f"clkq_{slew * 1e12:.1f}ps"

        def waves(t):
            clk = (ramp(t["a"], slew, 0, v) + ramp(t["af"], slew, v, 0) + ramp(t["b"], slew, 0, v)
                   + ramp(t["bf"], slew, v, 0) + ramp(t["c"], slew, 0, v))
            d = ramp(t["d1"], FAST_EDGE, 0, v) + ramp(t["d2"], FAST_EDGE, v, 0)
            return clk, d
        t = self._clk_q_times(slew, loads[0])
        clk, d = waves(t)
        lines = self.header(f"clock -> output, clock slew {slew}")
        lines += [pwl(ck, self.net[c.clock], clk, 0), pwl(dn, self.net[self.d], d, 0),
                  self.instance(), f"{LOAD} {self.q} 0 {loads[0]:.6e}"]
        names = ["q0", "q1", "qend", "tqr", "tr", "tqf", "tf"]
        vh, y = v / 2, self.q
        out = []
        with self.session(name, lines) as s:
            for load in loads:
                t = self._clk_q_times(slew, load)
                clk, d = waves(t)
                b0, c0 = t["b"] - f / 2, t["c"] - f / 2
                cmds = ["destroy all", alter_pwl(ck, clk, 0), alter_pwl(dn, d, 0),
                        f"alter @{LOAD}[capacitance] = {load:.6e}",
                        f"tran {tstep_for(t['stop']):.3e} {t['stop']:.6e}",
                        f"meas tran q0 find v({y}) at={b0:.6e}",
                        f"meas tran q1 find v({y}) at={c0:.6e}",
                        f"meas tran qend find v({y}) at={t['stop'] - 5e-12:.6e}",
                        f"meas tran tqr when v({y})={vh} rise=1 td={b0:.6e}",
                        f"meas tran tr trig v({y}) val={0.2 * v} rise=1 td={b0:.6e} "
                        f"targ v({y}) val={0.8 * v} rise=1 td={b0:.6e}",
                        f"meas tran tqf when v({y})={vh} fall=1 td={c0:.6e}",
                        f"meas tran tf trig v({y}) val={0.8 * v} fall=1 td={c0:.6e} "
                        f"targ v({y}) val={0.2 * v} fall=1 td={c0:.6e}"] + echo(names)
                r = s.run(cmds, names)
                for k, bit in (("q0", 0), ("q1", 1), ("qend", 0)):
                    if not self.level(r[k], bit):
                        raise spice.SpiceError(f"{self.tag(name)} load {load}: output {r[k]:.4g} V "
                                               f"at {k}, expected {bit}")
                out.append({"dr": r["tqr"] - t["b"], "tr": r["tr"],
                            "df": r["tqf"] - t["c"], "tf": r["tf"]})
        return out

    # ------------------------------------------------------------- setup / hold
    def far_offset(self, dslew: float, cslew: float) -> float:
        """The offset at which the judged data edge is far from the clock edge: the two
        ramps apart by ``gap`` (the reference run of the pushout criterion)."""
        return full(dslew) / 2 + full(cslew) / 2 + self.gap

    def _con_geometry(self, kind: str, edge: str, x: float, dslew: float, cslew: float) -> dict:
        """Edge times of one constraint run at offset x (see the module text).  edge: the
        judged data edge, 'rise' or 'fall'.  The initialising clock pulse (fast edges) stores
        the data pin's first value; the earliest edge of the judged part starts ``gap``
        after the master has settled."""
        v = self.v
        fd, fc, e = full(dslew), full(cslew), full(FAST_EDGE)
        rising = edge == "rise"
        t_i = 0.1e-9 + e / 2
        t_if = t_i + self.init_w
        t_open = t_if + e / 2 + self.gap
        g = {"fc": fc}
        if kind == "setup_rising":
            # the data pin moves from the stored value to the new one, x before the clock
            old, new = (0, 1) if rising else (1, 0)
            em = min(-fd / 2 - x, -fc / 2)          # earliest start, relative to the clock
            tc = t_open - em
            td = tc - x
            d = ramp(td, dslew, old * v, new * v)
            last = max(tc + fc / 2, td + fd / 2)
            d0 = old
        elif kind == "hold_rising":
            # stored value s: the data pin comes to s (fast edge, generous setup) and leaves it
            # x after the clock edge with the judged slew
            new = 0 if rising else 1            # the value the judged clock edge stores
            old = 1 - new
            # the fast edge ends gap before the earlier of the clock ramp and the judged ramp
            first = min(-fc / 2, x - fd / 2)    # relative to the clock
            tc = t_open + e + self.gap - first
            t1 = tc + first - self.gap - e / 2
            td = tc + x
            d = ramp(t1, FAST_EDGE, old * v, new * v) + ramp(td, dslew, new * v, old * v)
            last = max(tc + fc / 2, td + fd / 2)
            d0 = old
        else:
            raise ValueError(kind)
        clk = ramp(t_i, FAST_EDGE, 0, v) + ramp(t_if, FAST_EDGE, v, 0) + ramp(tc, cslew, 0, v)
        g.update({"tc": tc, "clk": clk, "d": d, "d0": d0, "old": old, "new": new,
                  "stop": last + self.settle})
        return g

    def constraint_row(self, kind: str, edge: str, dslew: float, cslews: list[float],
                       load: float) -> list[dict]:
        """setup_rising or hold_rising of the data pin for one judged data edge ('rise':
        rise_constraint, 'fall': fall_constraint) at one data slew and every clock slew, one
        session.  Each entry: the passing offset (s), the failing end, the runs, the
        reference delay and the delay at the passing offset."""
        c, v = self.c, self.v
        ck, dn = self.src(c.clock), self.src(self.d)
        name = f"{kind}_{edge}_{dslew * 1e12:.1f}ps"
        g0 = self._con_geometry(kind, edge, self.far_offset(dslew, cslews[0]), dslew, cslews[0])
        lines = self.header(f"{kind} {edge}_constraint, data slew {dslew}")
        lines += [pwl(ck, self.net[c.clock], g0["clk"], 0),
                  pwl(dn, self.net[self.d], g0["d"], g0["d0"] * v),
                  self.instance(), f"{LOAD} {self.q} 0 {load:.6e}"]
        y, vh = self.q, v / 2
        rows = []
        with self.session(name, lines) as s:
            for j, cslew in enumerate(cslews):
                def delay(x, cslew=cslew):
                    """(ended at the stored value, clock -> output delay or None)."""
                    g = self._con_geometry(kind, edge, x, dslew, cslew)
                    pre = g["tc"] - g["fc"] / 2
                    cmds = ["destroy all", alter_pwl(ck, g["clk"], 0),
                            alter_pwl(dn, g["d"], g["d0"] * v),
                            f"tran {CON_STEP:.4e} {g['stop']:.9e}",
                            f"meas tran qpre find v({y}) at={pre:.9e}",
                            f"meas tran qlate find v({y}) at={g['stop'] - self.settle / 4:.9e}",
                            f"meas tran qend find v({y}) at={g['stop'] - 2e-12:.9e}"]
                    r = s.run(cmds + echo(["qpre", "qlate", "qend"]), ["qpre", "qlate", "qend"])
                    if not self.level(r["qpre"], g["old"]):
                        raise spice.SpiceError(f"{self.tag(name)}: output {r['qpre']:.4g} V before "
                                               f"the judged clock edge, expected {g['old']} "
                                               f"(offset {x:.4e} s)")
                    if not (self.level(r["qend"], g["new"]) and self.level(r["qlate"], g["new"])):
                        return False, None
                    way = "rise" if g["new"] else "fall"
                    r = s.run([f"meas tran tq when v({y})={vh} {way}=LAST td={pre:.9e}"]
                              + echo(["tq"]), ["tq"])
                    return True, r["tq"] - g["tc"]
                far = self.far_offset(dslew, cslew)
                ok, ref = delay(far)
                if not ok:
                    raise spice.SpiceError(f"{self.tag(name)}: the reference run (offset {far:.4e} "
                                           f"s, clock slew {cslew}) does not store the value")
                seen = {}

                def probe(x, ref=ref, seen=seen, delay=delay):
                    ok, dl = delay(x)
                    seen[x] = dl
                    return ok and dl <= (1 + PUSHOUT) * ref
                if j == 0:
                    # from the far offset (passes: the reference run) down to the mirrored
                    # offset, where the data edge comes after (setup) / before (hold) the
                    # clock edge by as much: it fails
                    lo, hi, known = -far, far, {far: True}
                else:
                    # from the entries already found in this row: the last one, extrapolated
                    # along the clock ramp length once there are two
                    prev, step = rows[-1]["value"], 0.0
                    if j > 1:
                        slope = (prev - rows[-2]["value"]) / (full(cslews[j - 1]) - full(cslews[j - 2]))
                        step = slope * (full(cslew) - full(cslews[j - 1]))
                    w = max(GUESS_W, 0.25 * abs(step))
                    lo, hi, known = prev + step - w, prev + step + w, {}
                e = edge_search(probe, lo, hi, CON_TOL, MAX_RUNS, known,
                                bounds=(-far, far))
                rows.append({"value": e.passing, "failing": e.failing, "runs": e.runs + 1,
                             "ref_delay": ref, "delay": seen.get(e.passing, ref)})
        return rows

    # ------------------------------------------------------------- pulse width
    def _pw_geometry(self, level: str, bit: int, w: float, cslew: float) -> dict:
        """One pulse-width run: level 'high' or 'low', bit the value to store, w the pulse
        width (50 % to 50 %)."""
        v = self.v
        e, f = full(FAST_EDGE), full(cslew)
        t_i = 0.1e-9 + e / 2
        t_d = t_i + self.init_w           # the data pin moves to the new value
        old = 1 - bit
        d = ramp(t_d, FAST_EDGE, old * v, bit * v)
        if level == "high":
            # the initialising pulse stores the old value, the master takes the new one while
            # the clock is low; the judged high pulse hands it to the slave
            clk = ramp(t_i, FAST_EDGE, 0, v) + ramp(t_d - 0.1e-9, FAST_EDGE, v, 0)
            t1 = t_d + e / 2 + self.gap + f / 2
            clk += pulse(t1, w, cslew, 0, v)
        elif level == "low":
            # the initialising edge stores the old value; the clock stays high (master shut)
            # while the data pin moves; the judged low pulse lets the master take it
            clk = ramp(t_i, FAST_EDGE, 0, v)
            t1 = t_d + e / 2 + self.gap + f / 2
            clk += pulse(t1, w, cslew, v, 0)
        else:
            raise ValueError(level)
        return {"clk": clk, "d": d, "d0": old, "old": old, "pre": t1 - f / 2,
                "stop": t1 + w + f / 2 + self.settle}

    def pulse_width(self, level: str, cslew: float, load: float) -> dict:
        """The least clock pulse width of one level at one clock slew (module text):
        {"width", "floored", "per_value": {bit: {...}}, "runs"}."""
        c, v = self.c, self.v
        ck, dn = self.src(c.clock), self.src(self.d)
        f = full(cslew)
        name = f"mpw_{level}_{cslew * 1e12:.1f}ps"
        g0 = self._pw_geometry(level, 1, 2 * f + 1e-9, cslew)
        lines = self.header(f"min pulse width {level}, clock slew {cslew}")
        lines += [pwl(ck, self.net[c.clock], g0["clk"], 0),
                  pwl(dn, self.net[self.d], g0["d"], g0["d0"] * v),
                  self.instance(), f"{LOAD} {self.q} 0 {load:.6e}"]
        y = self.q
        per = {}
        with self.session(name, lines) as s:
            for bit in (0, 1):
                def probe(w, bit=bit):
                    g = self._pw_geometry(level, bit, w, cslew)
                    cmds = ["destroy all", alter_pwl(ck, g["clk"], 0),
                            alter_pwl(dn, g["d"], g["d0"] * v),
                            f"tran {CON_STEP:.4e} {g['stop']:.9e}",
                            f"meas tran qpre find v({y}) at={g['pre']:.9e}",
                            f"meas tran qlate find v({y}) at={g['stop'] - self.settle / 4:.9e}",
                            f"meas tran qend find v({y}) at={g['stop'] - 2e-12:.9e}"]
                    r = s.run(cmds + echo(["qpre", "qlate", "qend"]), ["qpre", "qlate", "qend"])
                    if not self.level(r["qpre"], g["old"]):
                        raise spice.SpiceError(f"{self.tag(name)}: output {r['qpre']:.4g} V before "
                                               f"the pulse, expected {g['old']}")
                    return self.level(r["qend"], bit) and self.level(r["qlate"], bit)
                if probe(f):
                    per[bit] = {"width": f, "floored": True, "runs": 1}
                    continue
                wide = f + 1.0e-9 * self.slow
                if not probe(wide):
                    raise spice.SpiceError(f"{self.tag(name)}: a {level} pulse of {wide:.4e} s "
                                           f"does not store {bit}")
                e = edge_search(probe, f, wide, CON_TOL, MAX_RUNS, {f: False, wide: True},
                                bounds=(f, wide))
                per[bit] = {"width": e.passing, "failing": e.failing, "floored": False,
                            "runs": e.runs + 2}
        width = larger(per[0]["width"], per[1]["width"])
        return {"width": width, "floored": all(p["floored"] for p in per.values()
                                               if p["width"] == width),
                "per_value": per, "runs": sum(p["runs"] for p in per.values())}

    # ------------------------------------------------------------- pin capacitance
    def pin_cap(self, pin: str, slew: float) -> dict:
        """Charge from the pin's source over its rising and its falling ramp (plus settling)
        / VDD in every state of the other signal (data pin: clock low and high; clock: data
        low and high); rise and fall each the larger over the states."""
        c, v = self.c, self.v
        f = full(slew)
        settle = 1.0e-9 * self.slow
        other = c.clock if pin == self.d else self.d
        states = {}
        for lv in (0, 1):
            tr = 0.3e-9 + f / 2
            tf = tr + f + settle
            tstop = tf + f / 2 + settle
            lines = self.header(f"pin capacitance {pin}, {other}={lv}")
            lines.append(pwl(self.src(pin), self.net[pin], ramp(tr, slew, 0, v) + ramp(tf, slew, v, 0), 0))
            lines.append(f"{self.src(other)} {self.net[other]} 0 {v if lv else 0}")
            lines.append(self.instance())
            src = self.src(pin)
            lines += [".control", "set num_threads=1", f"tran {tstep_for(tstop):.3e} {tstop:.6e}",
                      f"meas tran qr integ i({src}) from={tr - f / 2:.6e} to={tr + f / 2 + settle:.6e}",
                      f"meas tran qf integ i({src}) from={tf - f / 2:.6e} to={tf + f / 2 + settle:.6e}"]
            lines += echo(["qr", "qf"]) + [".endc", ".end"]
            r = spice.run_deck(self.tag(f"cap_{pin}_{other}{lv}"), "\n".join(lines) + "\n", ["qr", "qf"])
            crise, cfall = -r["qr"] / v, r["qf"] / v
            if crise <= 0 or cfall <= 0:
                raise spice.SpiceError(f"pin {pin} ({other}={lv}): non-positive capacitance "
                                       f"rise={crise} fall={cfall}")
            states[f"{other}={lv}"] = {"rise": crise, "fall": cfall}
        return pin_figure(states)

    # ------------------------------------------------------------- leakage
    def leakage_states(self) -> list[tuple[int, int, int]]:
        """Every (clock, data, output) state; each is reachable (module text)."""
        return [(ck, d, q) for ck in (0, 1) for d in (0, 1) for q in (0, 1)]

    def state_key(self, st) -> str:
        c = self.c
        return ",".join(f"{p}={b}" for p, b in zip((c.clock, self.d, c.output), st))

    def when(self, st) -> str:
        c = self.c
        return "&".join((p if b else "!" + p) for p, b in zip((c.clock, self.d, c.output), st))

    def leakage(self) -> dict:
        """Static power of every state (module text): one transient deck bringing every
        state about in its own instance (own supply, own sources), then one operating-point
        deck with every instance's nodes set to their levels at the end of the transient."""
        c, v, dut = self.c, self.v, self.dut
        gnd = self.net[c.ground]
        states = self.leakage_states()
        inner = sorted(set(dut.netmap.values()))
        e = FAST_EDGE

        def inst(i, dnet, cnet):
            conn = {self.d: dnet, c.clock: cnet, c.output: f"q{i}", c.power: f"pw{i}",
                    c.ground: gnd}
            return [f"vp{i} pw{i} 0 {v}", dut.instance(f"xl{i}", conn)]
        head = [f"* standby leakage, {len(states)} states",
                f"* netlist under test: {dut.kind} ({dut.source.split('/')[-1]})",
                f".lib cornerMOSlv.lib {self.k.section}", f".temp {self.k.temp:g}",
                ".option gmin=1e-15 itl1=500", dut.text.rstrip(),
                f"{self.src(c.ground)} {gnd} 0 0"]
        # transient: the data pin starts at the output's value, a rising edge at 1 ns stores
        # it; a clock-low state falls at 3 ns; the data pin goes to its state at 5 ns
        tl = list(head)
        nodes, meas = [], []
        for i, (ck, d, q) in enumerate(states):
            clk = ramp(1e-9, e, 0, v) + (ramp(3e-9, e, v, 0) if not ck else [])
            dd = [] if d == q else ramp(5e-9, e, q * v, d * v)
            tl += inst(i, f"d{i}", f"c{i}")
            tl.append(pwl(f"vc{i}", f"c{i}", clk, 0))
            tl.append(pwl(f"vd{i}", f"d{i}", dd, q * v) if dd else f"vd{i} d{i} 0 {q * v}")
            for n in [f"v(q{i})"] + [f"v({dut.node(f'xl{i}', x)})" for x in inner]:
                meas.append(f"e{len(nodes)}")
                nodes.append(n)
        tl += [".control", "set num_threads=1", "tran 10p 12n"]
        tl += [f"meas tran {m} FIND {n} AT=11.9n" for m, n in zip(meas, nodes)]
        tl += echo(meas) + [".endc", ".end"]
        settled = spice.run_deck(self.tag("leak_settle"), "\n".join(tl) + "\n", meas)
        ol = list(head)
        names, extra = [], []
        for i, (ck, d, q) in enumerate(states):
            ol += inst(i, f"hi{i}" if d else gnd, f"hi{i}" if ck else gnd)
            ol.append(f"vhi{i} hi{i} 0 {v}")
            names += [f"p{i}", f"vq{i}"]
            extra += [f"let p{i} = -{v}*(i(vp{i}) + i(vhi{i}))", f"let vq{i} = v(q{i})"]
        ol.append(".nodeset " + " ".join(f"{n}={settled[m]:.6g}" for m, n in zip(meas, nodes)))
        ol += [".control", "set num_threads=1", "op"] + extra + echo(names) + [".endc", ".end"]
        r = spice.run_deck(self.tag("leak"), "\n".join(ol) + "\n", names)
        out = {}
        for i, st in enumerate(states):
            ck, d, q = st
            if not self.level(r[f"vq{i}"], q):
                raise spice.SpiceError(f"leakage state {self.state_key(st)}: output "
                                       f"{r[f'vq{i}']:.3g} V")
            if r[f"p{i}"] <= 0:
                raise spice.SpiceError(f"leakage state {self.state_key(st)}: non-positive power")
            out[self.state_key(st)] = {"clock": ck, "data": d, "output": q,
                                       "when": self.when(st), "power_w": r[f"p{i}"]}
        return out


# ------------------------------------------------------------------------------ tasks
KINDS = ("setup_rising", "hold_rising")
EDGES = ("rise", "fall")
LEVELS = ("high", "low")


def seq_axes(axes: dict) -> dict:
    """The pulse-width axis (clock slew, ns) of the kit's typ Liberty (template
    mpw_CONSTRAINT_4x4), beside the delay and constraint axes of char.characterize.kit_axes."""
    from char.liberty_parse import kit_liberty, parse_file, template_axes
    lib = parse_file(kit_liberty("typ_1p20V_25C"))
    mpw, none = template_axes(lib, "mpw_CONSTRAINT_4x4")
    if none is not None:
        raise RuntimeError("the kit's mpw_CONSTRAINT_4x4 template has two axes")
    return {"mpw_clk_ns": mpw}


def seq_corner_tasks(c, dut, corner, axes, tasks, deps, weights, mpw_axes=None):
    """Add the tasks of one flop at one corner to the scheduler's task table (char.
    characterize main); return the function assembling its results.json from the finished
    tasks (assemble(R, _model) -> dict)."""
    b = SeqBench(c, dut, corner)
    mpw_axes = mpw_axes if mpw_axes is not None else seq_axes(axes)
    ns, pf = 1e-9, 1e-12
    slews = [s * ns for s in axes["slew_ns"]]
    loads = [x * pf for x in axes["load_pf"]]
    cds = [s * ns for s in axes["constraint_data_ns"]]
    ccs = [s * ns for s in axes["constraint_clk_ns"]]
    mws = [s * ns for s in mpw_axes["mpw_clk_ns"]]
    cap_slew = slews[1]
    K = lambda *a: (c.name, corner.name) + a

    def add(key, fn, w):
        tasks[key] = fn
        deps[key] = ()
        weights[key] = w
    for i, s in enumerate(slews):
        add(K("clkq", i), lambda r, s=s: b.clk_q_row(s, loads), 0.4 * len(loads) * (1 + i / 3))
    for kind in KINDS:
        for edge in EDGES:
            for i, ds in enumerate(cds):
                add(K(kind, edge, i), lambda r, kind=kind, edge=edge, ds=ds:
                    b.constraint_row(kind, edge, ds, ccs, loads[0]), 2.0 * len(ccs))
    for level in LEVELS:
        for i, s in enumerate(mws):
            add(K("mpw", level, i), lambda r, level=level, s=s: b.pulse_width(level, s, loads[0]), 2.0)
    for pin in (b.d, c.clock):
        add(K("cap", pin), lambda r, pin=pin: b.pin_cap(pin, cap_slew), 0.4)
    add(K("leak"), lambda r: b.leakage(), LEAK_WEIGHT)

    def assemble(R, _model=None) -> dict:
        def grid(fn):
            return [[fn(i, j) for j in range(len(loads))] for i in range(len(slews))]
        rows = [R[K("clkq", i)] for i in range(len(slews))]
        clk_q = {"cell_rise": grid(lambda i, j: rows[i][j]["dr"]),
                 "rise_transition": grid(lambda i, j: rows[i][j]["tr"]),
                 "cell_fall": grid(lambda i, j: rows[i][j]["df"]),
                 "fall_transition": grid(lambda i, j: rows[i][j]["tf"])}
        search = {"runs": 0, "entries": 0, "max_runs": 0}
        con = {}
        for kind in KINDS:
            con[kind] = {}
            for edge in EDGES:
                rws = [R[K(kind, edge, i)] for i in range(len(cds))]
                con[kind][f"{edge}_constraint"] = [[e["value"] for e in rw] for rw in rws]
                con[kind][f"{edge}_detail"] = [[{k: e[k] for k in ("failing", "runs", "ref_delay",
                                                                   "delay")} for e in rw]
                                               for rw in rws]
                for rw in rws:
                    for e in rw:
                        search["runs"] += e["runs"]
                        search["entries"] += 1
                        search["max_runs"] = max(search["max_runs"], e["runs"])
        mpw = {}
        for level in LEVELS:
            es = [R[K("mpw", level, i)] for i in range(len(mws))]
            mpw[level] = [e["width"] for e in es]
            mpw[f"{level}_detail"] = es
            search["runs"] += sum(e["runs"] for e in es)
        return {
            "cell": c.name,
            "kind": c.kind,
            "corner": {"name": corner.name, "section": corner.section, "supply_v": corner.vdd,
                       "temp": corner.temp},
            "axes": axes,
            "mpw_axes": mpw_axes,
            "cap_slew_ns": axes["slew_ns"][1],
            "criteria": {"pushout": PUSHOUT, "search_tol_s": CON_TOL,
                         "constraint_load_pf": axes["load_pf"][0]},
            "pin_cap": {pin: R[K("cap", pin)] for pin in (b.d, c.clock)},
            "leakage": R[K("leak")],
            "clk_q": clk_q,
            "setup_rising": con["setup_rising"],
            "hold_rising": con["hold_rising"],
            "min_pulse_width": mpw,
            "constraint_search": search,
        }
    return assemble


def seq_leak_task(c, dut, corner):
    """The standby-leakage task of a flop at a leakage-only corner."""
    b = SeqBench(c, dut, corner)
    return lambda r: b.leakage()


# ------------------------------------------------------------------------------ command
def main(argv=None) -> int:
    from cells.describe import load as load_cell
    from char import scheduler
    from char.characterize import ROOT, gds_area, kit_axes, label, sha256
    from char.corners import get as get_corner
    from char.liberty import LIBNAME, write
    from char.netlist import load_extracted, load_schematic
    from char.sta_check import check
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cell")
    ap.add_argument("netlist")
    ap.add_argument("--corner", action="append", required=True)
    ap.add_argument("--leakage-corner", action="append", default=[])
    ap.add_argument("--schematic", action="store_true",
                    help="NETLIST is the hand-written schematic (model default pre_layout)")
    ap.add_argument("--gds", help="layout of the cell (area); without it no area is written")
    ap.add_argument("--out", required=True)
    a = ap.parse_args(argv)
    c = load_cell(a.cell)
    if c.kind != "static_dff":
        ap.error(f"{a.cell} is of kind {c.kind}, not static_dff")
    src = Path(a.netlist)
    out = Path(a.out)
    build = out
    digest = sha256(src)
    dut = load_schematic(src, c) if a.schematic else load_extracted(src, c)
    if sha256(src) != digest:
        raise SystemExit(f"{src} changed while it was read")
    net = {"kind": dut.kind, "file": label(src, ROOT, build), "sha256": digest,
           "ports": dut.ports}
    area = gds_area(Path(a.gds), c.name) if a.gds else None
    os.environ.setdefault("IDOM_CHAR_RUN", str(out / "runs"))
    corners = [get_corner(n) for n in a.corner]
    leak = [get_corner(n) for n in a.leakage_corner]
    axes = kit_axes()
    mpw_axes = seq_axes(axes)
    tasks, deps, weights, assemblers = {}, {}, {}, {}
    for k in corners:
        assemblers[k.name] = seq_corner_tasks(c, dut, k, axes, tasks, deps, weights, mpw_axes)
    for k in leak:
        tasks[(c.name, k.name, "leak")] = seq_leak_task(c, dut, k)
        weights[(c.name, k.name, "leak")] = LEAK_WEIGHT
    n = scheduler.cores()
    print(f"{c.name}: {len(corners)} corners, {len(tasks)} tasks, {n} ngspice runs at a time",
          flush=True)
    t0 = time.time()
    run = scheduler.run_detail(tasks, deps, weights.get, n)
    out.mkdir(parents=True, exist_ok=True)
    with open(out / "tasks.tsv", "w") as f:
        f.write("start_s\tend_s\twall_s\ttask\n")
        for key in sorted(run.results, key=lambda k: run.start[k]):
            f.write(f"{run.start[key]:.2f}\t{run.end[key]:.2f}\t{run.duration(key):.2f}\t"
                    f"{'/'.join(str(x) for x in key)}\n")
    busy = sum(run.duration(k) for k in run.results)
    print(f"{c.name}: {run.wall:.1f} s wall, {busy:.1f} s of task time on {n} workers")
    for cn, assemble in assemblers.items():
        res = assemble(run.results)
        res["netlist"] = net
        res["area"] = area
        per = [run.duration(k) for k in run.results if k[:2] == (c.name, cn)]
        res["cost"] = {"task_s": round(sum(per), 2), "tasks": len(per)}
        p = out / cn / c.name / "results.json"
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(json.dumps(res, indent=1))
        lib = out / "lib" / f"{LIBNAME}_{cn}.lib"
        lib.parent.mkdir(parents=True, exist_ok=True)
        lib.write_text(write({c.name: res}, [c]))
        check(lib, [c])
        print(f"wrote {p} and {lib} (OpenSTA read it with no warning; "
              f"{res['cost']['task_s']:.0f} s of task time)")
    for k in leak:
        p = out / k.name / c.name / "leakage.json"
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(json.dumps({"cell": c.name, "corner": {"name": k.name, "section": k.section,
                                                           "supply_v": k.vdd, "temp": k.temp},
                                 "netlist": net, "leakage": run.results[(c.name, k.name, "leak")]},
                                indent=1))
        print(f"wrote {p}")
    print(f"{c.name}: done in {time.time() - t0:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

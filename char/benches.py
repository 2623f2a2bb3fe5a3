"""ngspice benches of a footed domino cell, written from its description (cells.describe).

Every pin, state and pattern comes from the Cell: its inputs, clock and outputs, the states
of its clock arcs and data arcs, its leakage, function and charge-sharing patterns, its
keeper and clock-capacitance states.  Deck nets are named after the port they connect
(`n_<port>`, lower case), the sources after the port they drive (`v_<port>`); the DUT is
the instance `xdut`, the load `c_load`.

A Bench serves one output (one rail: ``Cell.rail_cell``; a single-rail cell is its own one
rail): the clock and data arcs, setup/hold, the inverter's VM, the keeper and the charge
sharing are that output's, with that rail's states and its dynamic node (Dut.dyn_of); the
other outputs are left unloaded on their own nets.  The cell-wide benches (pin capacitance,
leakage, function) take the whole cell; the pin capacitance uses the states of the first
output's rail (the Bench made without an output).

Conventions (Liberty thresholds of the kit): delays 50 % to 50 % of VDD, transitions 20-80 %
of VDD, an input slew s is a linear ramp of full length s/0.6.  Times in seconds,
capacitance in farads, voltages in volts inside this module.

Benches that run one circuit many times (the loads of one slew, the offsets of a setup/hold
search, the charge-sharing patterns) run in one ngspice session (spice.Session): the circuit
is loaded once and each run `alter`s the edge times and the load.  Each run's deck timing,
time step and measurements are those a separate deck would have.
"""
from __future__ import annotations

import math

from char import spice
from char.corners import Corner
from char.netlist import Dut
from char.search import threshold

FAST_EDGE = 18.6e-12  # first slew index of the kit's tables, used for edges that are not swept
DUT = "xdut"          # the instance of the cell in every bench
LOAD = "c_load"       # the load capacitor on the output


def full(slew: float) -> float:
    return slew / 0.6


def ramp(t50: float, slew: float, v0: float, v1: float) -> list[tuple[float, float]]:
    h = full(slew) / 2
    return [(t50 - h, v0), (t50 + h, v1)]


def _points(name: str, pts: list[tuple[float, float]], v_init: float) -> str:
    seq = [(0.0, v_init)]
    for t, v in pts:
        if t <= seq[-1][0]:
            raise ValueError(f"PWL {name}: time {t} not after {seq[-1][0]}")
        seq.append((t, v))
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in seq)


def pwl(name: str, node: str, pts: list[tuple[float, float]], v_init: float) -> str:
    return f"{name} {node} 0 PWL({_points(name, pts, v_init)})"


def alter_pwl(name: str, pts: list[tuple[float, float]], v_init: float) -> str:
    return f"alter @{name}[pwl] = [ {_points(name, pts, v_init)} ]"


def tstep_for(window: float) -> float:
    # the factor 0.987 keeps the step from dividing the PWL breakpoints evenly: ngspice 45
    # stopped with 'Timestep too small' at a breakpoint that was an exact step multiple
    return 0.987 * min(max(window / 1000.0, 2e-12), 10e-12)


def load_window(load: float, corner: Corner) -> float:
    """Generous settling time for the output with load `load` (F)."""
    # about twice the delay plus 20-80 % transition seen on the extracted netlist; each bench
    # checks that the output settled at the end of its window, so a short window fails,
    # never passes
    k = 2.0 if corner.section == "mos_ss" else 1.0
    return k * (0.4e-9 + load * 15e-9 / 1e-12)


def settled(r: dict[str, float], v: float, want: dict[str, int], tag: str) -> None:
    for k, bit in want.items():
        ok = r[k] > 0.9 * v if bit else r[k] < 0.1 * v
        if not ok:
            raise spice.SpiceError(f"{tag}: {k}={r[k]:.4g} V is not a settled {bit} (VDD={v})")


def echo(names: list[str]) -> list[str]:
    return [f'echo "RESULT {r} $&{r}"' for r in names]


class Bench:
    """The benches of one cell (description), its netlist under test and one corner."""

    def __init__(self, cell, dut: Dut, corner: Corner, output: str | None = None):
        self.cell = cell                   # the whole cell (every output)
        self.c = cell.rail_cell(output if output is not None else cell.outputs[0])
        self.dut = dut
        self.k = corner
        self.v = corner.vdd
        self.net = {p: f"n_{p.lower()}" for p in cell.port_order}
        self.out = self.net[self.c.output]
        self.x = dut.node(DUT, dut.dyn_of[self.c.output])   # this output's dynamic node
        # run folders of the per-output benches: <output>/<bench> when the cell has several
        self.sub = f"{self.c.output}/" if len(cell.outputs) > 1 else ""

    # -- deck pieces ---------------------------------------------------------------------
    def src(self, port: str) -> str:
        return f"v_{port.lower()}"

    def tag(self, what: str) -> str:
        return f"{self.c.name}/{self.k.name}/{what}"

    def header(self, title: str) -> list[str]:
        return [
            f"* {title}",
            f"* netlist under test: {self.dut.kind} ({self.dut.source.split('/')[-1]})",
            f".lib cornerMOSlv.lib {self.k.section}",
            f".temp {self.k.temp:g}",
            ".option gmin=1e-15 itl1=500",
            self.dut.text.rstrip(),
            f"{self.src(self.c.power)} {self.net[self.c.power]} 0 {self.v}",
            f"{self.src(self.c.ground)} {self.net[self.c.ground]} 0 0",
        ]

    def static(self, state: dict[str, int]) -> list[str]:
        """DC sources of the inputs in `state` (1: VDD, 0: 0 V)."""
        return [f"{self.src(p)} {self.net[p]} 0 {self.v if b else 0}" for p, b in state.items()]

    def instance(self) -> str:
        return self.dut.instance(DUT, self.net)

    def run(self, what: str, lines: list[str], results: list[str]) -> dict[str, float]:
        return spice.run_deck(self.tag(what), "\n".join(lines) + "\n", results)

    def session(self, what: str, lines: list[str]) -> spice.Session:
        deck = "\n".join(lines + [".control", "set num_threads=1", ".endc", ".end"]) + "\n"
        return spice.Session(self.tag(what), deck)

    def state_name(self, state: dict[str, int]) -> str:
        return "".join(str(state[p]) for p in self.c.inputs)

    # ------------------------------------------------------------- clock -> output arc
    def _clk_timing(self, slew, load):
        f = full(slew)
        w = load_window(load, self.k) + f
        t1 = 0.3e-9 + f / 2
        t2 = t1 + f / 2 + w + f / 2
        tstop = t2 + f / 2 + w
        return f, t1, t2, tstop

    def clk_arc_row(self, state: dict[str, int], slew: float, loads: list[float]) -> list[dict]:
        """Clock rise -> output rise (evaluation) and clock fall -> output fall (precharge),
        inputs static at `state` (which must make the output 1), one run per load."""
        c, v = self.c, self.v
        if not c.evaluate(state):
            raise ValueError("clk_arc needs a state whose output is 1")
        name = f"{self.sub}clk_{self.state_name(state)}_{slew * 1e12:.1f}ps"
        f, t1, t2, tstop = self._clk_timing(slew, loads[0])
        clk = self.src(c.clock)
        lines = self.header(f"clock arc, state {self.state_name(state)}, slew {slew}")
        lines += self.static(state)
        lines.append(pwl(clk, self.net[c.clock], ramp(t1, slew, 0, v) + ramp(t2, slew, v, 0), 0))
        lines += [self.instance(), f"{LOAD} {self.out} 0 {loads[0]:.6e}"]
        names = ["ypre", "yhi", "yend", "dr", "tr", "df", "tf"]
        out = []
        vh = v / 2
        ck, y = self.net[c.clock], self.out
        with self.session(name, lines) as s:
            for load in loads:
                f, t1, t2, tstop = self._clk_timing(slew, load)
                cmds = ["destroy all",
                        alter_pwl(clk, ramp(t1, slew, 0, v) + ramp(t2, slew, v, 0), 0),
                        f"alter @{LOAD}[capacitance] = {load:.6e}",
                        f"tran {tstep_for(tstop):.3e} {tstop:.6e}",
                        f"meas tran ypre find v({y}) at={t1 - f / 2:.6e}",
                        f"meas tran yhi find v({y}) at={t2 - f / 2:.6e}",
                        f"meas tran yend find v({y}) at={tstop - 5e-12:.6e}",
                        f"meas tran dr trig v({ck}) val={vh} rise=1 targ v({y}) val={vh} rise=1",
                        f"meas tran tr trig v({y}) val={0.2 * v} rise=1 targ v({y}) val={0.8 * v} rise=1",
                        f"meas tran df trig v({ck}) val={vh} fall=1 targ v({y}) val={vh} fall=1",
                        f"meas tran tf trig v({y}) val={0.8 * v} fall=1 targ v({y}) val={0.2 * v} fall=1",
                        ] + echo(names)
                r = s.run(cmds, names)
                settled(r, v, {"ypre": 0, "yhi": 1, "yend": 0}, f"{name} load {load}")
                out.append(r)
        return out

    # ------------------------------------------------------------- data -> output arc
    def data_arc_row(self, pin: str, slew: float, loads: list[float]) -> list[dict]:
        """`pin` rises during evaluation (clock high since a fast edge), the other inputs at
        the pin's data-arc state; the output rises.  One run per load."""
        c, v = self.c, self.v
        f = full(slew)
        tclk = 0.3e-9
        t1 = tclk + 0.4e-9 + f / 2
        side = c.data_arc_state(pin)
        name = f"{self.sub}data_{pin}_{slew * 1e12:.1f}ps"
        lines = self.header(f"{pin} rise arc, slew {slew}")
        lines += self.static(side)
        lines.append(pwl(self.src(pin), self.net[pin], ramp(t1, slew, 0, v), 0))
        lines.append(pwl(self.src(c.clock), self.net[c.clock], ramp(tclk, FAST_EDGE, 0, v), 0))
        lines += [self.instance(), f"{LOAD} {self.out} 0 {loads[0]:.6e}"]
        names = ["ypre", "yend", "dr", "tr"]
        vh = v / 2
        y, dn = self.out, self.net[pin]
        out = []
        with self.session(name, lines) as s:
            for load in loads:
                tstop = t1 + f / 2 + load_window(load, self.k) + f
                cmds = ["destroy all",
                        f"alter @{LOAD}[capacitance] = {load:.6e}",
                        f"tran {tstep_for(tstop):.3e} {tstop:.6e}",
                        f"meas tran ypre find v({y}) at={t1 - f / 2:.6e}",
                        f"meas tran yend find v({y}) at={tstop - 5e-12:.6e}",
                        f"meas tran dr trig v({dn}) val={vh} rise=1 targ v({y}) val={vh} rise=1",
                        f"meas tran tr trig v({y}) val={0.2 * v} rise=1 targ v({y}) val={0.8 * v} rise=1",
                        ] + echo(names)
                r = s.run(cmds, names)
                settled(r, v, {"ypre": 0, "yend": 1}, f"{name} load {load}")
                out.append(r)
        return out

    # ------------------------------------------------------------- pin capacitance
    def pin_cap(self, pin: str, slew: float) -> dict[str, float]:
        """Charge drawn from the pin's source over its rising and its falling ramp, divided
        by VDD.  Data pins: rise measured during evaluation at the pin's data-arc state of
        this Bench's output (the first output for the cell's figure; that output switches),
        fall measured during precharge (clock low).  Clock: inputs at the
        clock-capacitance state; the rise starts the evaluation, the fall the precharge."""
        c, v = self.c, self.v
        f = full(slew)
        settle = 1.0e-9 if self.k.section != "mos_ss" else 2.0e-9
        lines = self.header(f"pin capacitance {pin}")
        ck = self.src(c.clock)
        if pin == c.clock:
            tr = 0.3e-9 + f / 2
            tf = tr + f + settle
            lines += self.static(c.clock_cap_state())
            lines.append(pwl(ck, self.net[c.clock], ramp(tr, slew, 0, v) + ramp(tf, slew, v, 0), 0))
        else:
            tclk = 0.3e-9
            tr = tclk + 0.4e-9 + f / 2
            tclkf = tr + f / 2 + settle + 0.3e-9   # the clock falls after the rise window ends
            tf = tclkf + settle + f / 2             # the precharge has settled the inner nodes
            lines += self.static(c.data_arc_state(pin))
            lines.append(pwl(self.src(pin), self.net[pin], ramp(tr, slew, 0, v) + ramp(tf, slew, v, 0), 0))
            lines.append(pwl(ck, self.net[c.clock], ramp(tclk, FAST_EDGE, 0, v) + ramp(tclkf, FAST_EDGE, v, 0), 0))
        src = self.src(pin)
        tstop = tf + f / 2 + settle
        lines.append(self.instance())
        lines += [".control", "set num_threads=1", f"tran {tstep_for(tstop):.3e} {tstop:.6e}",
                  f"meas tran qr integ i({src}) from={tr - f / 2:.6e} to={tr + f / 2 + settle:.6e}",
                  f"meas tran qf integ i({src}) from={tf - f / 2:.6e} to={tf + f / 2 + settle:.6e}"]
        lines += echo(["qr", "qf"]) + [".endc", ".end"]
        r = self.run(f"cap_{pin}", lines, ["qr", "qf"])
        # i(V) is the current into the source's + node: charging the pin gives negative charge
        crise = -r["qr"] / v
        cfall = r["qf"] / v
        if crise <= 0 or cfall <= 0:
            raise spice.SpiceError(f"pin {pin}: non-positive capacitance rise={crise} fall={cfall}")
        return {"rise": crise, "fall": cfall}

    # ------------------------------------------------------------- setup / hold
    def constraint_row(self, pin: str, dslew: float, cslews: list[float], kinds: list[str],
                       predict) -> list[dict]:
        """setup_falling and/or hold_falling of `pin` at one data slew and every clock slew,
        one session.  Bench: the other inputs at the pin's data-arc state, the clock rises
        (fast edge) at 0.3 ns, 1 fF on the output; the earlier of the two judged edges starts
        0.5 ns after that; M(s) is the largest output voltage from 0.3 ns after the clock
        rise to SETTLE after the later edge ends, with s = (clock 50 % fall) - (data 50 %
        rise).  When the later edge has ended the clock is low (precharge: the output only
        falls), so the largest output voltage comes within a few tens of ps of it; a run
        whose maximum comes later than SETTLE/2 after it is an error, not a result.
          setup: the least s with M(s) >= 0.9 VDD (the evaluation completed before the
                 precharge);
          hold:  the least h = -s with M(-h) <= 0.1 VDD (no false evaluation),
        each to a final bracket of CONSTRAINT_TOL, the passing end returned (search.threshold).
        The margin of a run is taken on z(V) = ln(V / (ZTOP*VDD - V)), which makes both
        tails of M(s) close to straight lines, so the interpolation lands near the answer.
        Every run's M(s) is kept: the hold search starts from the runs of the setup search.

        predict(j, done) gives, for clock slew j and the entries already found in this row,
        the predicted setup offset (s), its expected error (s), the slope of z(M) at the
        setup answer (1/s), the setup - hold width (s, or a factor of the z span of the two
        thresholds over that slope) and the slope of the hold margin; each entry records the
        measured ones for the next row or entry."""
        c, v = self.c, self.v
        fd = full(dslew)
        tclk = 0.3e-9
        t_first = tclk + 0.5e-9
        settle = SETTLE
        side = c.data_arc_state(pin)
        name = f"{self.sub}constraint_{pin}_{dslew * 1e12:.1f}ps"
        dsrc, csrc = self.src(pin), self.src(c.clock)
        c0, c1 = ramp(tclk, FAST_EDGE, 0, v)
        lines = self.header(f"setup/hold of {pin}, data slew {dslew}")
        lines += self.static(side)
        lines.append(pwl(dsrc, self.net[pin], [(1e-9, 0), (1e-9 + fd, v)], 0))
        lines.append(pwl(csrc, self.net[c.clock], [c0, c1, (2e-9, v), (2e-9 + full(cslews[0]), 0)], 0))
        lines += [self.instance(), f"{LOAD} {self.out} 0 1e-15"]
        top = ZTOP * v

        def z(m):
            m = min(max(m, 1e-4 * v), top - 1e-4 * v)
            return math.log(m / (top - m))
        z_su, z_h = z(0.9 * v), z(0.1 * v)
        rows = []
        with self.session(name, lines) as s:
            for j, cslew in enumerate(cslews):
                fc = full(cslew)
                memo: dict[float, float] = {}

                def ymax(off, fc=fc, memo=memo):
                    if off in memo:
                        return memo[off]
                    em = min(-fd / 2, off - fc / 2)
                    sh = t_first - em
                    td, tc = sh, off + sh
                    t_end = max(td + fd / 2, tc + fc / 2)
                    te = t_end + settle
                    cmds = ["destroy all",
                            alter_pwl(dsrc, [(td - fd / 2, 0), (td + fd / 2, v)], 0),
                            alter_pwl(csrc, [c0, c1, (tc - fc / 2, v), (tc + fc / 2, 0)], 0),
                            f"tran {CONSTRAINT_STEP:.4e} {te:.9e}",
                            f"meas tran ymax max v({self.out}) from={tclk + 0.3e-9:.6e} to={te:.9e}",
                            f"meas tran tmax max_at v({self.out}) from={tclk + 0.3e-9:.6e} to={te:.9e}",
                            ] + echo(["ymax", "tmax"])
                    r = s.run(cmds, ["ymax", "tmax"])
                    if r["tmax"] > t_end + 0.5 * settle:
                        raise spice.SpiceError(
                            f"{name}: the output peaks {(r['tmax'] - t_end) * 1e12:.0f} ps after the "
                            f"later edge ended (offset {off:.4e} s): the judged window may be short")
                    memo[off] = r["ymax"]
                    return memo[off]

                p = predict(j, rows)
                before = s.runs
                # setup: margin z(M(s)) - z(0.9 VDD) >= 0 passes (M reached 0.9 VDD)
                su = threshold(lambda x: z(ymax(x)) - z_su, p["setup"], p["slope"], p["error"],
                               CONSTRAINT_TOL, MAX_RUNS)
                k_su = (z(memo[su.passing]) - z(memo[su.failing])) / (su.passing - su.failing)
                entry = {"setup_falling": su.passing, "setup_runs": su.runs,
                         "slope": max(k_su, 0.2 * p["slope"])}
                if "hold_falling" in kinds:
                    # hold: h = -s, margin z(0.1 VDD) - z(M(-h)) >= 0 passes.  Start: the
                    # setup answer less the predicted width (the width factor times the z
                    # span of the two thresholds over the slope at the setup answer), not
                    # below a run known to pass, above every run known to fail.
                    above = [x for x, m in memo.items() if m > 0.1 * v]
                    below = [x for x, m in memo.items() if m <= 0.1 * v]
                    if "hold_width" in p:
                        x0 = su.passing - p["hold_width"]
                    else:
                        x0 = su.passing - p["width"] * (z_su - z_h) / entry["slope"]
                    if below:
                        x0 = max(x0, max(below))
                    x0 = min(x0, min(above) - 0.5 * CONSTRAINT_TOL)
                    ho = threshold(lambda h: z_h - z(ymax(-h)), -x0, p["hold_slope"],
                                   max(p["error"], 0.5 * (su.passing - x0)), CONSTRAINT_TOL,
                                   MAX_RUNS)
                    hold_s = -ho.passing
                    k_h = (z(memo[-ho.failing]) - z(memo[hold_s])) / (ho.passing - ho.failing)
                    entry.update({"hold_falling": ho.passing, "hold_runs": ho.runs,
                                  "hold_slope": max(k_h, 0.2 * p["hold_slope"]),
                                  "hold_width": su.passing - hold_s,
                                  "width": (su.passing - hold_s) * entry["slope"] / (z_su - z_h)})
                entry["runs"] = s.runs - before
                rows.append(entry)
        if "setup_falling" not in kinds:
            for e in rows:
                del e["setup_falling"]
        return rows

    # ------------------------------------------------------------- leakage
    def leakage(self) -> dict[str, dict]:
        """Static power of each leakage pattern with the clock parked low and high, one
        instance per state, each with its own supply and its own source for high inputs.
        Power = VDD x (current from the supply + current from the high-input source), from a
        DC operating point.

        Clock high with a pattern that leaves an output 0, that output's dynamic node and the
        output form a latch (the keeper-held state, the dynamic node high and the output low,
        and the other one); the operating point must be the keeper-held state. A .nodeset of
        the dynamic node, the output and the nodes joined to them does not pick it reliably:
        with the resized cells, ngspice's Newton run from those nodesets settled at tt 125 C
        on the unstable balance between the two states (dynamic node 0.65 V, output 1.15 V,
        17 uW), with and without gmin stepping, in one deck of 21 such states and in a deck
        of one. So each keeper-held state (the clock high and some output 0) runs on its own,
        in two steps, the way the cell reaches it in use: a transient that starts in
        precharge (the clock low, the inputs already at the state), raises the clock at 2 ns
        with an 18.6 ps slew and runs to 20 ns, so that the keepers hold their dynamic nodes
        (a transient cannot settle on an unstable balance); then the operating point with
        the clock high and every node of the instance set (.nodeset) to its level at the end
        of the transient. The other states run in one deck per (clock, expected outputs)
        group (a deck that mixes clock-high states of both output levels also failed its
        first Newton run). Every state's levels, each output and each dynamic node, are
        checked below in any case."""
        c, v = self.cell, self.v
        outs = c.outputs
        gnd = self.net[c.ground]
        pats = c.leakage_patterns()

        def expect(clk, k) -> tuple:
            ys = c.evaluate_all(c.pattern_bits(k), clk)
            return tuple(ys[o] for o in outs)
        groups: dict = {}
        for clk in (0, 1):
            for k in pats:
                groups.setdefault((clk, expect(clk, k)), []).append((clk, k))
        states = [st for g in sorted(groups) for st in groups[g]]

        def held(g) -> bool:
            return g[0] == 1 and 0 in g[1]
        decks = []
        for g in sorted(groups):
            if held(g):
                decks += [(g, [st]) for st in groups[g]]
            else:
                decks.append((g, groups[g]))
        inner = sorted(set(self.dut.netmap.values()))      # the instance's internal nets

        def onet(i, o):                                    # output o of instance i
            return f"out{i}" if o == outs[0] else f"out{i}_{o.lower()}"

        def sfx(o):                                        # result-name suffix of output o
            return "" if o == outs[0] else f"_{o.lower()}"

        def dnode(i, o):                                   # dynamic node of o in instance i
            return self.dut.node(f"xl{i}", self.dut.dyn_of[o])

        def head(n, g):
            lv = (f"output {g[1][0]}" if len(outs) == 1 else
                  "outputs " + " ".join(f"{o}={y}" for o, y in zip(outs, g[1])))
            return [f"* standby leakage, {n} states: {c.clock}={g[0]}, {lv}",
                    f"* netlist under test: {self.dut.kind} ({self.dut.source.split('/')[-1]})",
                    f".lib cornerMOSlv.lib {self.k.section}", f".temp {self.k.temp:g}",
                    ".option gmin=1e-15 itl1=500", self.dut.text.rstrip(),
                    f"{self.src(c.ground)} {self.net[c.ground]} 0 0"]

        def instance(i, clk, k, clock_net=None):
            b = c.pattern_bits(k)
            conn = {p: (f"hi{i}" if b[p] else gnd) for p in c.inputs}
            conn.update({c.clock: clock_net or (f"hi{i}" if clk else gnd),
                         c.power: f"pw{i}", c.ground: gnd})
            conn.update({o: onet(i, o) for o in outs})
            return [f"vp{i} pw{i} 0 {v}", f"vhi{i} hi{i} 0 {v}", self.dut.instance(f"xl{i}", conn)]

        def guess(i, clk, k):
            ys = dict(zip(outs, expect(clk, k)))
            out = {}
            for o in outs:
                out[f"v({dnode(i, o)})"] = 0 if ys[o] else v
                out[f"v({onet(i, o)})"] = v if ys[o] else 0
            levels = {self.dut.dyn_of[o]: (0 if ys[o] else v) for o in outs}
            out.update({f"v({self.dut.node(f'xl{i}', n)})": lv
                        for n, lv in self._on_nodes(c.pattern_bits(k), clk, levels).items()})
            return out

        r: dict = {}
        for gi, (g, members) in enumerate(decks):
            lines = head(len(members), g)
            names, nodeset, extra = [], {}, []
            for clk, k in members:
                i = states.index((clk, k))
                lines += instance(i, clk, k)
                nodeset.update(guess(i, clk, k))
                names.append(f"p{i}")
                extra.append(f"let p{i} = -{v}*(i(vp{i}) + i(vhi{i}))")
                for o in outs:
                    names += [f"vo{i}{sfx(o)}", f"vx{i}{sfx(o)}"]
                    extra += [f"let vo{i}{sfx(o)} = v({onet(i, o)})",
                              f"let vx{i}{sfx(o)} = v({dnode(i, o)})"]
            if held(g):
                (clk, k), = members
                i = states.index((clk, k))
                nodes = [f"v({onet(i, o)})" for o in outs]
                nodes += [f"v({self.dut.node(f'xl{i}', n)})" for n in inner]
                tl = head(1, g) + instance(i, clk, k, clock_net=f"ck{i}")
                tl.append(pwl(f"vck{i}", f"ck{i}", ramp(2e-9, 0.0186e-9, 0, v), 0))
                meas = [f"e{m}" for m in range(len(nodes))]
                tl += [".control", "set num_threads=1", "tran 10p 20n"]
                tl += [f"meas tran {m} FIND {n} AT=19.9n" for m, n in zip(meas, nodes)]
                tl += echo(meas) + [".endc", ".end"]
                settled = self.run(f"leak{gi}_settle", tl, meas)
                nodeset = {n: settled[m] for m, n in zip(meas, nodes)}
            lines.append(".nodeset " + " ".join(f"{n}={x}" for n, x in nodeset.items()))
            lines += [".control", "set num_threads=1", "op"] + extra + echo(names) + [".endc", ".end"]
            r.update(self.run(f"leak{gi}", lines, names))
        out = {}
        for i, (clk, k) in enumerate(states):
            pn = c.pattern_name(k)
            ys = dict(zip(outs, expect(clk, k)))
            for o in outs:
                y, x = r[f"vo{i}{sfx(o)}"], r[f"vx{i}{sfx(o)}"]
                if (ys[o] and y < 0.9 * v) or (not ys[o] and y > 0.1 * v):
                    raise spice.SpiceError(f"leakage state {c.clock}={clk} {pn}: output {o} "
                                           f"{y:.3g} V, expected {ys[o]}")
                if (ys[o] and x > 0.1 * v) or (not ys[o] and x < 0.9 * v):
                    raise spice.SpiceError(f"leakage state {c.clock}={clk} {pn}: dynamic node "
                                           f"of {o} {x:.3g} V")
            if r[f"p{i}"] <= 0:
                raise spice.SpiceError(f"leakage state {i}: non-positive power {r[f'p{i}']}")
            out[f"{clk}_{pn}"] = {"clock": clk, "pattern": pn, "outputs": ys, "power_w": r[f"p{i}"]}
        return dict(sorted(out.items(), key=lambda kv: (kv[1]["clock"], int(kv[1]["pattern"], 2))))

    def _on_nodes(self, bits: dict, clk: int, levels: dict) -> dict:
        """Internal nets joined to a dynamic node or to ground through NMOS devices that are
        on in this state (gate a port held high: a data input of the state, or the clock when
        it is high) and through the netlist's resistors: {net: its DC level} (0 for ground's
        side; for a dynamic node's side its level in ``levels``, {renamed dynamic node: V}).
        The leakage bench sets them as nodesets beside the dynamic nodes and the outputs, so
        that ngspice's first Newton run starts on the state asked for (the keeper-held states
        take the levels of their transient instead)."""
        c, dut = self.cell, self.dut
        high = {p for p, x in bits.items() if x} | ({c.clock} if clk else set())
        edges: dict = {}

        def join(a, b):
            edges.setdefault(a, set()).add(b)
            edges.setdefault(b, set()).add(a)
        for d in dut.devices:
            if "nmos" in d.model.lower() and d.g in high:
                join(d.d, d.s)
        for line in dut.text.splitlines():
            tok = line.split()
            if tok and tok[0][:1] in "rR" and len(tok) >= 3:
                join(tok[1], tok[2])

        def reach(start):
            seen, todo = {start}, [start]
            while todo:
                for m in edges.get(todo.pop(), ()):
                    if m not in seen:
                        seen.add(m)
                        todo.append(m)
            return seen
        gnd = reach(c.ground)
        out = {n: 0.0 for n in gnd}
        for dyn, lv in levels.items():
            if dyn not in gnd:
                out.update({n: lv for n in reach(dyn)})
        ports = set(dut.ports)
        return {n: lv for n, lv in out.items() if n not in ports and n not in levels and n != "0"}

    # ------------------------------------------------------------- inverter switching point
    def switching_point(self) -> float:
        """VM of this output's inverter: its dynamic node is made a port, forced by a DC
        source and swept; VM is its voltage where the output is at VDD/2.  Clock high, inputs
        low (the other outputs on their own nets)."""
        c, v, dut = self.c, self.v, self.dut
        head = f".subckt {dut.cell} " + " ".join(dut.ports)
        copy = f"{dut.cell}_xp"
        dyn = dut.dyn_of[c.output]
        text = dut.text.replace(head, f".subckt {copy} " + " ".join(dut.ports) + f" {dyn}", 1)
        text = text.replace(f".ends {dut.cell}", f".ends {copy}")
        if not text.startswith(f".subckt {copy} "):
            raise spice.SpiceError("could not make the dynamic node a port")
        conn = {p: "0" for p in c.inputs}
        conn.update({o: self.net[o] for o in self.cell.outputs})
        conn.update({c.clock: self.net[c.clock], c.output: self.out,
                     c.power: self.net[c.power], c.ground: self.net[c.ground]})
        lines = ["* inverter switching point", f".lib cornerMOSlv.lib {self.k.section}",
                 f".temp {self.k.temp:g}", text.rstrip(),
                 f"{self.src(c.power)} {self.net[c.power]} 0 {v}",
                 f"{self.src(c.ground)} {self.net[c.ground]} 0 0",
                 f"{self.src(c.clock)} {self.net[c.clock]} 0 {v}", "v_xp n_xp 0 0",
                 "xvm " + " ".join(conn[p] for p in dut.ports) + f" n_xp {copy}"]
        lines += [".control", "set num_threads=1", f"dc v_xp 0 {v} {v / 1200:.6e}",
                  f"meas dc vm find v(n_xp) when v({self.out})={v / 2} cross=1"]
        lines += echo(["vm"]) + [".endc", ".end"]
        r = self.run(f"{self.sub}vm", lines, ["vm"])
        if not (0.1 * v < r["vm"] < 0.9 * v):
            raise spice.SpiceError(f"VM={r['vm']} outside 10-90 % of VDD")
        return r["vm"]

    # ------------------------------------------------------------- function
    def function_run(self, mode: str) -> dict[int, dict]:
        """One clocked cycle per function pattern, in order.  mode 'pre': inputs set during
        precharge; mode 'eval': inputs low during precharge and rising 0.2 ns into
        evaluation.  Samples every output (10 fF on each) 50 ps before the end of each
        precharge and of each evaluation: {pattern: {output: {"pre": V, "eval": V}}}."""
        c, v = self.cell, self.v
        outs = c.outputs
        half = 2.0e-9
        T = 2 * half
        e = FAST_EDGE * 2.5
        pats = c.function_patterns()
        clk_pts = []
        pts = {p: [] for p in c.inputs}
        zero = {p: 0 for p in c.inputs}
        for n, k in enumerate(pats):
            t0 = n * T
            if n > 0:
                clk_pts += ramp(t0, e, v, 0)
            clk_pts += ramp(t0 + half, e, 0, v)
            b = c.pattern_bits(k)
            prev = c.pattern_bits(pats[n - 1]) if n > 0 else zero
            for p in c.inputs:
                if mode == "pre":
                    if b[p] != prev[p]:
                        pts[p] += ramp(t0 + 0.3e-9, e, v * prev[p], v * b[p])
                elif mode == "eval":
                    if prev[p]:
                        pts[p] += ramp(t0 + 0.2e-9, e, v, 0)
                    if b[p]:
                        pts[p] += ramp(t0 + half + 0.2e-9, e, 0, v)
                else:
                    raise ValueError(mode)
        tstop = len(pats) * T
        lines = self.header(f"function, inputs {mode}")
        lines.append(pwl(self.src(c.clock), self.net[c.clock], clk_pts, 0))
        for p in c.inputs:
            lines.append(pwl(self.src(p), self.net[p], pts[p], 0) if pts[p]
                         else f"{self.src(p)} {self.net[p]} 0 0")
        sfx = {o: ("" if i == 0 else f"_{o.lower()}") for i, o in enumerate(outs)}
        lines.append(self.instance())
        lines += [f"{LOAD}{sfx[o]} {self.net[o]} 0 10e-15" for o in outs]
        meas, names = [], []
        for n in range(len(pats)):
            t0 = n * T
            for o in outs:
                y = self.net[o]
                meas.append(f"meas tran yp{n}{sfx[o]} find v({y}) at={t0 + half - 50e-12:.6e}")
                meas.append(f"meas tran ye{n}{sfx[o]} find v({y}) at={t0 + T - 50e-12:.6e}")
                names += [f"yp{n}{sfx[o]}", f"ye{n}{sfx[o]}"]
        lines += [".control", "set num_threads=1", f"tran 4.93e-12 {tstop:.6e}"] + meas
        lines += echo(names) + [".endc", ".end"]
        r = self.run(f"func_{mode}", lines, names)
        return {k: {o: {"pre": r[f"yp{n}{sfx[o]}"], "eval": r[f"ye{n}{sfx[o]}"]} for o in outs}
                for n, k in enumerate(pats)}

    # ------------------------------------------------------------- charge sharing
    def _droop_inputs(self, k: int, c1r, c1f, c2r, e):
        b = self.c.pattern_bits(k)
        v = self.v
        out = {}
        for p in self.c.inputs:
            pts = ramp(c1r + 0.1e-9, e, 0, v) + ramp(c1f - 0.3e-9, e, v, 0)
            if b[p]:
                pts += ramp(c2r + 0.1e-9, e, 0, v)
            out[p] = pts
        return out

    def droop_runs(self, patterns: list[int]) -> dict[int, dict]:
        """Per pattern (each must leave this output's dynamic node high): cycle 1: inputs low
        in precharge, every input rises in evaluation (the dynamic node, the inner nodes and
        the foot node discharge), inputs fall 0.3 ns before the clock falls.  Cycle 2:
        precharge with inputs low (inner nodes stay discharged), the clock rises, the
        pattern's inputs rise 0.1 ns into evaluation (kit's fastest slew).  Returns the
        least V of the dynamic node and the largest V of the output over cycle 2's
        evaluation, and V of the dynamic node at its end.  One session for the patterns."""
        c, v = self.c, self.v
        for k in patterns:
            if c.evaluate(c.pattern_bits(k)):
                raise ValueError("droop needs a pattern that must not discharge the dynamic node")
        half = 2.0e-9
        e = FAST_EDGE
        c1r, c1f = 0.5e-9, 0.5e-9 + half
        c2r, c2end = c1f + half, c1f + 2 * half
        lines = self.header(f"charge sharing, {len(patterns)} patterns")
        lines.append(pwl(self.src(c.clock), self.net[c.clock],
                         ramp(c1r, e, 0, v) + ramp(c1f, e, v, 0) + ramp(c2r, e, 0, v), 0))
        first = self._droop_inputs(patterns[0], c1r, c1f, c2r, e)
        for p in c.inputs:
            lines.append(pwl(self.src(p), self.net[p], first[p], 0))
        lines += [self.instance(), f"{LOAD} {self.out} 0 1e-15"]
        names = ["y1", "xmin", "ymax", "xend"]
        out = {}
        with self.session(f"{self.sub}droop_{c.pattern_name(patterns[0])}", lines) as s:
            for k in patterns:
                src = self._droop_inputs(k, c1r, c1f, c2r, e)
                cmds = ["destroy all"] + [alter_pwl(self.src(p), src[p], 0) for p in c.inputs]
                cmds += [f"tran 1.97e-12 {c2end:.6e}",
                         f"meas tran y1 find v({self.out}) at={c1f - 0.35e-9:.6e}",
                         f"meas tran xmin min v({self.x}) from={c2r:.6e} to={c2end:.6e}",
                         f"meas tran ymax max v({self.out}) from={c2r:.6e} to={c2end:.6e}",
                         f"meas tran xend find v({self.x}) at={c2end:.6e}"] + echo(names)
                r = s.run(cmds, names)
                if r["y1"] < 0.9 * v:
                    raise spice.SpiceError(f"droop {c.pattern_name(k)}: discharge cycle did not "
                                           f"evaluate (output {r['y1']})")
                out[k] = r
        return out

    # ------------------------------------------------------------- keeper contention
    def keeper_static(self) -> float:
        """DC: clock high, inputs at the keeper state (the weakest pull-down), the output
        forced to 0 V so the keeper is fully on.  Returns the settled V of the dynamic node."""
        c, v = self.c, self.v
        st = c.keeper_state()
        lines = self.header("keeper contention, static")
        lines += [f"vhi hi 0 {v}", f"{self.src(c.output)} {self.out} 0 0"]
        conn = {p: ("hi" if st[p] else self.net[c.ground]) for p in c.inputs}
        conn.update({o: self.net[o] for o in self.cell.outputs})
        conn.update({c.clock: "hi", c.output: self.out, c.power: self.net[c.power],
                     c.ground: self.net[c.ground]})
        lines.append(self.dut.instance(DUT, conn))
        lines.append(f".nodeset v({self.x})={v}")
        lines += [".control", "set num_threads=1", "op", f"let vx = v({self.x})"]
        lines += echo(["vx"]) + [".endc", ".end"]
        return self.run(f"{self.sub}keeper_static", lines, ["vx"])["vx"]

    def keeper_transient(self, vm: float) -> float:
        """Inputs at the keeper state, set during precharge; the clock rises (fast edge):
        time from the clock at 50 % to the dynamic node falling through VM (the keeper is on
        until the output rises)."""
        c, v = self.c, self.v
        st = c.keeper_state()
        t1 = 0.5e-9
        tstop = t1 + 3e-9
        lines = self.header("keeper contention, transient")
        lines.append(f"vhi hi 0 {v}")
        lines.append(pwl(self.src(c.clock), self.net[c.clock], ramp(t1, FAST_EDGE, 0, v), 0))
        conn = {p: ("hi" if st[p] else self.net[c.ground]) for p in c.inputs}
        conn.update({o: self.net[o] for o in self.cell.outputs})
        conn.update({c.clock: self.net[c.clock], c.output: self.out,
                     c.power: self.net[c.power], c.ground: self.net[c.ground]})
        lines.append(self.dut.instance(DUT, conn))
        lines.append(f"{LOAD} {self.out} 0 1e-15")
        lines += [".control", "set num_threads=1", f"tran 1.97e-12 {tstop:.6e}",
                  f"meas tran tx trig v({self.net[c.clock]}) val={v / 2} rise=1 "
                  f"targ v({self.x}) val={vm} fall=1"]
        lines += echo(["tx"]) + [".endc", ".end"]
        return self.run(f"{self.sub}keeper_tran", lines, ["tx"])["tx"]


# maximum transient step of the setup/hold runs: on the schematic (typ, first pin of the
# longest stack) 5 ps steps gave setup/hold values within 2 ps of 1 ps steps, 10 ps steps
# within 7 ps; 0.987 as in tstep_for
CONSTRAINT_STEP = 0.987 * 5e-12
CONSTRAINT_TOL = 1e-12       # width of the final bracket of a setup/hold search
MAX_RUNS = 40                # runs of one search (bracket and refinement)
ZTOP = 1.07                  # z(V) = ln(V / (ZTOP*VDD - V)): the largest output voltage of a
                             # setup/hold run sits near 1.06 VDD (the clock fall couples the
                             # output above VDD), so the upper tail straightens below it
# judged window after the later edge ends. In the development runs of issue 5 (`make char`
# on commit 106d949 with this code uncommitted, extracted netlist of the library's one cell,
# 1278 setup/hold runs) the largest output voltage came at most 12 ps (typ) and 22 ps (slow)
# after the later edge ended, and windows of 0.8 ns (typ) and 1.5 ns (slow) gave the same
# tables. A run whose peak comes later than half this window after that edge raises (the
# check after each run of the setup/hold bench), so a short window is an error, never a value.
SETTLE = 0.2e-9

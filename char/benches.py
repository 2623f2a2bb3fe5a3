"""ngspice benches of the domino AO32 (decks and their measurements).

Conventions (Liberty thresholds of the kit): delays 50 % to 50 % of VDD, transitions 20-80 %
of VDD, an input slew s is a linear ramp of full length s/0.6.  Times in seconds, capacitance
in farads, voltages in volts inside this module.
"""
from __future__ import annotations

from dataclasses import dataclass

from char import spice
from char.corners import Corner
from char.netlist import Dut

INPUTS = ["A1", "A2", "A3", "B1", "B2"]
FAST_EDGE = 18.6e-12  # first slew index of the kit's tables, used for edges that are not swept


def func(bits: dict[str, int]) -> int:
    return int((bits["A1"] and bits["A2"] and bits["A3"]) or (bits["B1"] and bits["B2"]))


def pattern_bits(k: int) -> dict[str, int]:
    """Pattern k in 0..31: A1 is the most significant bit, B2 the least."""
    return {p: (k >> (4 - i)) & 1 for i, p in enumerate(INPUTS)}


def pattern_name(k: int) -> str:
    b = pattern_bits(k)
    return "".join(str(b[p]) for p in INPUTS)


def side_inputs(pin: str) -> dict[str, int]:
    """Side-input state that makes `pin` control Y: the other inputs of its stack high,
    the other stack's inputs low."""
    stack = ["A1", "A2", "A3"] if pin.startswith("A") else ["B1", "B2"]
    return {p: (1 if (p in stack and p != pin) else 0) for p in INPUTS if p != pin}


def full(slew: float) -> float:
    return slew / 0.6


def ramp(t50: float, slew: float, v0: float, v1: float) -> list[tuple[float, float]]:
    h = full(slew) / 2
    return [(t50 - h, v0), (t50 + h, v1)]


def pwl(name: str, node: str, pts: list[tuple[float, float]], v_init: float) -> str:
    seq = [(0.0, v_init)]
    for t, v in pts:
        if t <= seq[-1][0]:
            raise ValueError(f"PWL {name}: time {t} not after {seq[-1][0]}")
        seq.append((t, v))
    body = " ".join(f"{t:.6e} {v:.6g}" for t, v in seq)
    return f"V{name} {node} 0 PWL({body})"


def header(title: str, dut: Dut, corner: Corner) -> list[str]:
    return [
        f"* {title}",
        f"* netlist under test: {dut.kind} ({dut.source.split('/')[-1]})",
        f".lib cornerMOSlv.lib {corner.section}",
        f".temp {corner.temp:g}",
        ".option gmin=1e-15 itl1=500",
        dut.text.rstrip(),
    ]


def control(analysis: str, meas: list[str], results: list[str], extra: list[str] = ()) -> list[str]:
    out = [".control", "set num_threads=1", analysis]
    out += list(meas)
    out += list(extra)
    out += [f'echo "RESULT {r} $&{r}"' for r in results]
    out += [".endc", ".end"]
    return out


def tstep_for(window: float) -> float:
    # the factor 0.987 keeps the step from dividing the PWL breakpoints evenly: ngspice 45
    # stopped with 'Timestep too small' at a breakpoint that was an exact step multiple
    return 0.987 * min(max(window / 1000.0, 2e-12), 10e-12)


def load_window(load: float, corner: Corner) -> float:
    """Generous settling time for the output with load `load` (F)."""
    # about twice the delay plus 20-80 % transition seen on the extracted netlist; each bench
    # checks that Y settled at the end of its window, so a short window fails, never passes
    k = 2.0 if corner.section == "mos_ss" else 1.0
    return k * (0.4e-9 + load * 15e-9 / 1e-12)


def run(name: str, lines: list[str], results: list[str]) -> dict[str, float]:
    return spice.run_deck(name, "\n".join(lines) + "\n", results)


# ----------------------------------------------------------------- CLK -> Y arc
def clk_arc(dut: Dut, corner: Corner, slew: float, load: float, pattern: dict[str, int],
            tag: str) -> dict[str, float]:
    """CLK rise -> Y rise (evaluation) and CLK fall -> Y fall (precharge), inputs static
    at `pattern` (which must make Y=1)."""
    if not func(pattern):
        raise ValueError("clk_arc needs a pattern with Y=1")
    v = corner.vdd
    f = full(slew)
    w = load_window(load, corner) + f
    t1 = 0.3e-9 + f / 2
    t2 = t1 + f / 2 + w + f / 2
    tstop = t2 + f / 2 + w
    lines = header(f"CLK arc slew={slew} load={load}", dut, corner)
    lines += [f"VDD vdd 0 {v}", "VSS vss 0 0"]
    for p in INPUTS:
        lines.append(f"V{p} {p.lower()} 0 {v if pattern[p] else 0}")
    lines.append(pwl("CLK", "clk", ramp(t1, slew, 0, v) + ramp(t2, slew, v, 0), 0))
    lines.append(dut.instance("DUT", {**{p: p.lower() for p in INPUTS}, "CLK": "clk", "Y": "y",
                                      "VDD": "vdd", "VSS": "vss"}))
    lines.append(f"CL y 0 {load:.6e}")
    vh = v / 2
    meas = [
        f"meas tran ypre find v(y) at={t1 - f / 2:.6e}",
        f"meas tran yhi find v(y) at={t2 - f / 2:.6e}",
        f"meas tran yend find v(y) at={tstop - 5e-12:.6e}",
        f"meas tran dr trig v(clk) val={vh} rise=1 targ v(y) val={vh} rise=1",
        f"meas tran tr trig v(y) val={0.2 * v} rise=1 targ v(y) val={0.8 * v} rise=1",
        f"meas tran df trig v(clk) val={vh} fall=1 targ v(y) val={vh} fall=1",
        f"meas tran tf trig v(y) val={0.8 * v} fall=1 targ v(y) val={0.2 * v} fall=1",
    ]
    lines += control(f"tran {tstep_for(tstop):.3e} {tstop:.6e}", meas,
                     ["ypre", "yhi", "yend", "dr", "tr", "df", "tf"])
    r = run(f"{corner.name}/clk_{tag}", lines, ["ypre", "yhi", "yend", "dr", "tr", "df", "tf"])
    settled(r, v, {"ypre": 0, "yhi": 1, "yend": 0}, tag)
    return r


def settled(r: dict[str, float], v: float, want: dict[str, int], tag: str) -> None:
    for k, bit in want.items():
        ok = r[k] > 0.9 * v if bit else r[k] < 0.1 * v
        if not ok:
            raise spice.SpiceError(f"{tag}: {k}={r[k]:.4g} V is not a settled {bit} (VDD={v})")


# ----------------------------------------------------------------- data -> Y arc
def data_arc(dut: Dut, corner: Corner, pin: str, slew: float, load: float, tag: str) -> dict[str, float]:
    """`pin` rises during evaluation (CLK high since a fast edge), side inputs from
    side_inputs(pin); Y rises."""
    v = corner.vdd
    f = full(slew)
    tclk = 0.3e-9
    t1 = tclk + 0.4e-9 + f / 2
    tstop = t1 + f / 2 + load_window(load, corner) + f
    side = side_inputs(pin)
    lines = header(f"{pin} rise arc slew={slew} load={load}", dut, corner)
    lines += [f"VDD vdd 0 {v}", "VSS vss 0 0"]
    for p, b in side.items():
        lines.append(f"V{p} {p.lower()} 0 {v if b else 0}")
    lines.append(pwl(pin, pin.lower(), ramp(t1, slew, 0, v), 0))
    lines.append(pwl("CLK", "clk", ramp(tclk, FAST_EDGE, 0, v), 0))
    lines.append(dut.instance("DUT", {**{p: p.lower() for p in INPUTS}, "CLK": "clk", "Y": "y",
                                      "VDD": "vdd", "VSS": "vss"}))
    lines.append(f"CL y 0 {load:.6e}")
    vh = v / 2
    meas = [
        f"meas tran ypre find v(y) at={t1 - f / 2:.6e}",
        f"meas tran yend find v(y) at={tstop - 5e-12:.6e}",
        f"meas tran dr trig v({pin.lower()}) val={vh} rise=1 targ v(y) val={vh} rise=1",
        f"meas tran tr trig v(y) val={0.2 * v} rise=1 targ v(y) val={0.8 * v} rise=1",
    ]
    names = ["ypre", "yend", "dr", "tr"]
    lines += control(f"tran {tstep_for(tstop):.3e} {tstop:.6e}", meas, names)
    r = run(f"{corner.name}/data_{tag}", lines, names)
    settled(r, v, {"ypre": 0, "yend": 1}, tag)
    return r


# ----------------------------------------------------------------- pin capacitance
def pin_cap(dut: Dut, corner: Corner, pin: str, slew: float) -> dict[str, float]:
    """Charge drawn from the pin's source over its rising and its falling ramp, divided by
    VDD.  Data pins: rise measured during evaluation with side_inputs(pin) (Y switches),
    fall measured during precharge (CLK low).  CLK: pattern A1=A2=A3=1, B1=B2=0; rise
    starts the evaluation, fall starts the precharge."""
    v = corner.vdd
    f = full(slew)
    settle = 1.0e-9 if corner.section != "mos_ss" else 2.0e-9
    lines = header(f"pin capacitance {pin}", dut, corner)
    lines += [f"VDD vdd 0 {v}", "VSS vss 0 0"]
    if pin == "CLK":
        static = {"A1": 1, "A2": 1, "A3": 1, "B1": 0, "B2": 0}
        tr = 0.3e-9 + f / 2
        tf = tr + f + settle
        for p, b in static.items():
            lines.append(f"V{p} {p.lower()} 0 {v if b else 0}")
        lines.append(pwl("CLK", "clk", ramp(tr, slew, 0, v) + ramp(tf, slew, v, 0), 0))
        src = "vclk"
    else:
        side = side_inputs(pin)
        tclk = 0.3e-9
        tr = tclk + 0.4e-9 + f / 2
        tclkf = tr + f / 2 + settle + 0.3e-9   # CLK falls after the rise window ends
        tf = tclkf + settle + f / 2             # the precharge has settled the inner nodes
        for p, b in side.items():
            lines.append(f"V{p} {p.lower()} 0 {v if b else 0}")
        lines.append(pwl(pin, pin.lower(), ramp(tr, slew, 0, v) + ramp(tf, slew, v, 0), 0))
        lines.append(pwl("CLK", "clk", ramp(tclk, FAST_EDGE, 0, v) + ramp(tclkf, FAST_EDGE, v, 0), 0))
        src = "v" + pin.lower()
    tstop = tf + f / 2 + settle
    lines.append(dut.instance("DUT", {**{p: p.lower() for p in INPUTS}, "CLK": "clk", "Y": "y",
                                      "VDD": "vdd", "VSS": "vss"}))
    meas = [
        f"meas tran qr integ i({src}) from={tr - f / 2:.6e} to={tr + f / 2 + settle:.6e}",
        f"meas tran qf integ i({src}) from={tf - f / 2:.6e} to={tf + f / 2 + settle:.6e}",
    ]
    lines += control(f"tran {tstep_for(tstop):.3e} {tstop:.6e}", meas, ["qr", "qf"])
    r = run(f"{corner.name}/cap_{pin}", lines, ["qr", "qf"])
    # i(V) is the current into the source's + node: charging the pin gives negative charge
    crise = -r["qr"] / v
    cfall = r["qf"] / v
    if crise <= 0 or cfall <= 0:
        raise spice.SpiceError(f"pin {pin}: non-positive capacitance rise={crise} fall={cfall}")
    return {"rise": crise, "fall": cfall}


# ----------------------------------------------------------------- setup / hold
# maximum transient step of the setup/hold runs: on the schematic (typ, A1) 5 ps steps gave
# setup/hold values within 2 ps of 1 ps steps, 10 ps steps within 7 ps; 0.987 as in tstep_for
CONSTRAINT_STEP = 0.987 * 5e-12
CONSTRAINT_TOL = 1e-12       # width of the final bracket of a setup/hold search
SETTLE_TYP, SETTLE_SLOW = 0.8e-9, 1.5e-9   # judged window after the later edge ends


def constraint(dut: Dut, corner: Corner, pin: str, kind: str, dslew: float, cslew: float,
               tag: str, guess: tuple[float, float] | None = None,
               max_runs: int = 24) -> tuple[float, int]:
    """Setup (kind='setup', value tc - td) or hold (kind='hold', value td - tc) in seconds,
    and the number of transient runs it took.

    Bench: side inputs from side_inputs(pin), CLK rises (fast edge) at 0.3 ns, 1 fF on Y;
    the earlier of the two judged edges starts 0.5 ns after that; max V(Y) is taken from
    0.3 ns after the CLK rise to SETTLE_TYP (slow corner SETTLE_SLOW) after the later edge ends.
      setup: `pin` rises at td (50 %), CLK falls at tc = td + offset (50 %); passes when
             max V(Y) >= 0.9 VDD (the evaluation completed before the precharge).
      hold:  the pattern is false while CLK is high; CLK falls at tc, `pin` rises at
             td = tc + offset; passes when max V(Y) <= 0.1 VDD (no false evaluation).
    Search, inside one ngspice process (alterparam + reset per run): the offset starts at guess[0]; while only one side is known
    it steps by guess[1], doubling each time; once a passing and a failing offset are
    known it bisects until they are closer than CONSTRAINT_TOL.  More than max_runs runs
    without that is an error.  Returns the passing end of the final bracket."""
    v = corner.vdd
    fd, fc = full(dslew), full(cslew)
    tclk = 0.3e-9
    t_first = tclk + 0.5e-9
    settle = SETTLE_TYP if corner.section != "mos_ss" else SETTLE_SLOW
    if guess is None:
        guess = (0.1e-9 if kind == "setup" else 0.0, 10e-12 + 0.03 * (fd + fc))
    g, step = guess
    side = side_inputs(pin)
    lines = header(f"{kind} search {pin} dslew={dslew} cslew={cslew}", dut, corner)
    lines += [f"VDD vdd 0 {v}", "VSS vss 0 0"]
    for p, b in side.items():
        lines.append(f"V{p} {p.lower()} 0 {v if b else 0}")
    # placeholders, valid PWLs (alterparam sets both before every run)
    lines.append(f".param ptd={1e-9 + fd:.6e} ptc={1e-9 + fc:.6e}")
    lines.append(f"V{pin} {pin.lower()} 0 PWL(0 0 {{ptd-{fd / 2:.6e}}} 0 {{ptd+{fd / 2:.6e}}} {v})")
    c0, c1 = ramp(tclk, FAST_EDGE, 0, v)
    lines.append(f"VCLK clk 0 PWL(0 0 {c0[0]:.6e} 0 {c1[0]:.6e} {v} "
                 f"{{ptc-{fc / 2:.6e}}} {v} {{ptc+{fc / 2:.6e}}} 0)")
    lines.append(dut.instance("DUT", {**{p: p.lower() for p in INPUTS}, "CLK": "clk", "Y": "y",
                                      "VDD": "vdd", "VSS": "vss"}))
    lines.append("CL y 0 1e-15")
    if kind == "setup":
        reld, relc = "0", "$x"
        passed = f"ymax ge {0.9 * v}"      # Y reached 0.9 VDD
    elif kind == "hold":
        reld, relc = "$x", "0"
        passed = f"ymax le {0.1 * v}"      # Y stayed below 0.1 VDD
    else:
        raise ValueError(kind)
    ctl = f"""set x = {g:.6e}
set st = {step:.6e}
set havelo = 0
set havehi = 0
set lo = 0
set hi = 0
set runs = 0
set done = 0
while $done = 0
  let t1 = {reld} - {fd / 2:.6e}
  let t2 = {relc} - {fc / 2:.6e}
  let em = t1
  if t2 lt t1
    let em = t2
  end
  let sh = {t_first:.6e} - em
  let td = {reld} + sh
  let tc = {relc} + sh
  let te = td + {fd / 2:.6e}
  if tc + {fc / 2:.6e} gt te
    let te = tc + {fc / 2:.6e}
  end
  let te = te + {settle:.6e}
  set vtd = $&td
  set vtc = $&tc
  set vte = $&te
  destroy all
  alterparam ptd = $vtd
  alterparam ptc = $vtc
  reset
  tran {CONSTRAINT_STEP:.4e} $vte
  meas tran ymax max v(y) from={tclk + 0.3e-9:.6e} to=$vte
  echo "STEP $x $&ymax"
  let r = $runs + 1
  set runs = $&r
  if {passed}
    set hi = $x
    set havehi = 1
  else
    set lo = $x
    set havelo = 1
  end
  if $havelo = 1 & $havehi = 1
    let w = $hi - $lo
    if w le {CONSTRAINT_TOL:.3e}
      set done = 1
    else
      let m = ($lo + $hi) / 2
      set x = $&m
    end
  else
    if $havehi = 1
      let m = $hi - $st
    else
      let m = $lo + $st
    end
    set x = $&m
    let s2 = $st * 2
    set st = $&s2
  end
  if $runs ge {max_runs}
    set done = 1
  end
end
let res_hi = $hi
let res_lo = $lo
let res_runs = $runs
let res_havelo = $havelo
let res_havehi = $havehi"""
    names = ["res_hi", "res_lo", "res_runs", "res_havelo", "res_havehi"]
    lines += [".control", "set num_threads=1", ctl]
    lines += [f'echo "RESULT {r} $&{r}"' for r in names]
    lines += [".endc", ".end"]
    r = run(f"{corner.name}/{kind}_{tag}", lines, names)
    if not (r["res_havelo"] == 1 and r["res_havehi"] == 1):
        raise spice.SpiceError(f"{kind} {pin} {tag}: no pass/fail bracket in {max_runs} runs")
    if not 0 < abs(r["res_hi"] - r["res_lo"]) <= CONSTRAINT_TOL * 1.001:
        raise spice.SpiceError(f"{kind} {pin} {tag}: bracket [{r['res_lo']}, {r['res_hi']}] "
                               f"wider than {CONSTRAINT_TOL} after {max_runs} runs")
    return r["res_hi"], int(r["res_runs"])


def constraint_table(dut: Dut, corner: Corner, pin: str, kind: str, dslews: list[float],
                     cslews: list[float], tag: str,
                     ref: list[list[float]] | None = None) -> tuple[list[list[float]], int]:
    """Table [data slew][clk slew] of setup or hold values.  Each search starts from a guess
    (fewer runs): without `ref`, extrapolated from the entries already found; with `ref`
    (the table of another pin of the same stack, already found), ref plus the difference
    to ref extrapolated from the entries already found.  The result depends on the guess
    only within the search tolerance, and the guesses are fixed by the order of the work,
    so a rerun gives the same table."""
    vals: list[list[float]] = [[None] * len(cslews) for _ in dslews]
    runs = 0
    for i, ds in enumerate(dslews):
        for j, cs in enumerate(cslews):
            g = None
            if ref is not None:
                d = lambda a, b: vals[a][b] - ref[a][b]
                if i == 0 and j == 0:
                    g = (ref[0][0], 15e-12)
                elif i > 0 and j > 0:
                    g = (ref[i][j] + d(i - 1, j) + d(i, j - 1) - d(i - 1, j - 1), 6e-12)
                elif j > 0:
                    g = (ref[i][j] + d(i, j - 1), 10e-12)
                else:
                    g = (ref[i][j] + d(i - 1, j), 10e-12)
            elif i > 0 and j > 0:
                g = (vals[i - 1][j] + vals[i][j - 1] - vals[i - 1][j - 1], 4e-12)
            elif j > 1:
                g = (2 * vals[i][j - 1] - vals[i][j - 2], 15e-12)
            elif i > 1:
                g = (2 * vals[i - 1][j] - vals[i - 2][j], 15e-12)
            elif j == 1:
                g = (vals[i][0], 30e-12 + 0.05 * full(cs))
            elif i == 1:
                g = (vals[0][j], 30e-12 + 0.05 * full(ds))
            v, n = constraint(dut, corner, pin, kind, ds, cs, f"{tag}_{i}{j}", guess=g)
            vals[i][j] = v
            runs += n
    return vals, runs


def constraint_stack(dut: Dut, corner: Corner, pins: list[str], kind: str, dslews: list[float],
                     cslews: list[float]) -> tuple[dict[str, list[list[float]]], int]:
    """Tables of the pins of one stack in order; the first pin's table is the reference
    for the guesses of the others."""
    out, runs = {}, 0
    for k, pin in enumerate(pins):
        t, n = constraint_table(dut, corner, pin, kind, dslews, cslews, f"{kind}_{pin}",
                                ref=out[pins[0]] if k else None)
        out[pin] = t
        runs += n
    return out, runs


# ----------------------------------------------------------------- leakage
def leakage(dut: Dut, corner: Corner, tag: str = "leak") -> dict[str, dict]:
    """Static power of each of the 64 states (32 input patterns x CLK parked low/high), one
    instance per state, each with its own supply and its own source for high inputs.
    Power = VDD x (current from the VDD source + current from the high-input source).
    CLK high with a false pattern: X held high by the keeper (.nodeset of X and Y to the
    expected levels picks that state of the latch and helps the operating point)."""
    v = corner.vdd
    lines = header("standby leakage, 64 states", dut, corner)
    lines.append("VSS vss 0 0")
    names = []
    nodeset = []
    states = []
    for clk in (0, 1):
        for k in range(32):
            b = pattern_bits(k)
            i = clk * 32 + k
            states.append((clk, k))
            lines.append(f"VDD{i} vdd{i} 0 {v}")
            lines.append(f"VHI{i} hi{i} 0 {v}")
            conn = {p: (f"hi{i}" if b[p] else "vss") for p in INPUTS}
            conn.update({"CLK": f"hi{i}" if clk else "vss", "Y": f"y{i}", "VDD": f"vdd{i}", "VSS": "vss"})
            lines.append(dut.instance(f"L{i}", conn))
            yexp = func(b) if clk else 0
            nodeset.append(f"v(xl{i}.{dut.dyn})={0 if yexp else v} v(y{i})={v if yexp else 0}")
            names += [f"p{i}", f"y{i}", f"x{i}"]
    if nodeset:
        lines.append(".nodeset " + " ".join(nodeset))
    extra = []
    for i in range(64):
        extra.append(f"let p{i} = -{v}*(i(vdd{i}) + i(vhi{i}))")
        extra.append(f"let y{i} = v(y{i})")
        extra.append(f"let x{i} = v(xl{i}.{dut.dyn})")
    lines += control("op", [], names, extra)
    r = run(f"{corner.name}/{tag}", lines, names)
    out = {}
    for i, (clk, k) in enumerate(states):
        b = pattern_bits(k)
        yexp = func(b) if clk else 0
        y, x = r[f"y{i}"], r[f"x{i}"]
        if (yexp and y < 0.9 * v) or (not yexp and y > 0.1 * v):
            raise spice.SpiceError(f"leakage state CLK={clk} {pattern_name(k)}: Y={y:.3g} V, expected {yexp}")
        if (yexp and x > 0.1 * v) or (not yexp and x < 0.9 * v):
            raise spice.SpiceError(f"leakage state CLK={clk} {pattern_name(k)}: X={x:.3g} V")
        if r[f"p{i}"] <= 0:
            raise spice.SpiceError(f"leakage state {i}: non-positive power {r[f'p{i}']}")
        out[f"{clk}_{pattern_name(k)}"] = {"clk": clk, "pattern": pattern_name(k), "y": yexp,
                                           "power_w": r[f"p{i}"]}
    return out


# ----------------------------------------------------------------- inverter switching point
def switching_point(dut: Dut, corner: Corner) -> float:
    """VM of the output inverter: the dynamic node is made a port, forced by a DC source
    and swept; VM is V(X) where V(Y) = VDD/2.  CLK high, inputs low."""
    v = corner.vdd
    text = dut.text.replace(f".subckt {dut.cell} " + " ".join(dut.ports),
                            f".subckt {dut.cell}_xp " + " ".join(dut.ports) + f" {dut.dyn}", 1)
    text = text.replace(f".ends {dut.cell}", f".ends {dut.cell}_xp")
    if f"{dut.cell}_xp" not in text:
        raise spice.SpiceError("could not make the dynamic node a port")
    lines = [f"* inverter switching point", f".lib cornerMOSlv.lib {corner.section}",
             f".temp {corner.temp:g}", text.rstrip(),
             f"VDD vdd 0 {v}", "VSS vss 0 0", f"VCLK clk 0 {v}", "VX x 0 0"]
    lines.append(f"XDUT 0 0 0 0 0 clk y vdd vss x {dut.cell}_xp".replace(
        "0 0 0 0 0 clk y vdd vss", " ".join({"A1": "0", "A2": "0", "A3": "0", "B1": "0", "B2": "0",
                                               "CLK": "clk", "Y": "y", "VDD": "vdd", "VSS": "vss"}[p]
                                              for p in dut.ports)))
    meas = [f"meas dc vm find v(x) when v(y)={v / 2} cross=1"]
    lines += control(f"dc VX 0 {v} {v / 1200:.6e}", meas, ["vm"])
    r = run(f"{corner.name}/vm", lines, ["vm"])
    if not (0.1 * v < r["vm"] < 0.9 * v):
        raise spice.SpiceError(f"VM={r['vm']} outside 10-90 % of VDD")
    return r["vm"]


# ----------------------------------------------------------------- function
def function_run(dut: Dut, corner: Corner, mode: str) -> dict[int, dict]:
    """32 clocked cycles, one per pattern.  mode 'pre': inputs set during precharge;
    mode 'eval': inputs low during precharge and rising 0.2 ns into evaluation.
    Samples V(Y) 50 ps before the end of each precharge and of each evaluation."""
    v = corner.vdd
    half = 2.0e-9
    T = 2 * half
    e = FAST_EDGE * 2.5
    clk_pts = []
    pts = {p: [] for p in INPUTS}
    for k in range(32):
        t0 = k * T
        if k > 0:
            clk_pts += ramp(t0, e, v, 0)
        clk_pts += ramp(t0 + half, e, 0, v)
        b = pattern_bits(k)
        prev = pattern_bits(k - 1) if k > 0 else {p: 0 for p in INPUTS}
        for p in INPUTS:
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
    tstop = 32 * T
    lines = header(f"function, inputs {mode}", dut, corner)
    lines += [f"VDD vdd 0 {v}", "VSS vss 0 0"]
    lines.append(pwl("CLK", "clk", clk_pts, 0))
    for p in INPUTS:
        lines.append(pwl(p, p.lower(), pts[p], 0) if pts[p] else f"V{p} {p.lower()} 0 0")
    lines.append(dut.instance("DUT", {**{p: p.lower() for p in INPUTS}, "CLK": "clk", "Y": "y",
                                      "VDD": "vdd", "VSS": "vss"}))
    lines.append("CL y 0 10e-15")
    meas, names = [], []
    for k in range(32):
        t0 = k * T
        meas.append(f"meas tran yp{k} find v(y) at={t0 + half - 50e-12:.6e}")
        meas.append(f"meas tran ye{k} find v(y) at={t0 + T - 50e-12:.6e}")
        names += [f"yp{k}", f"ye{k}"]
    lines += control(f"tran 4.93e-12 {tstop:.6e}", meas, names)
    r = run(f"{corner.name}/func_{mode}", lines, names)
    return {k: {"pre": r[f"yp{k}"], "eval": r[f"ye{k}"]} for k in range(32)}


# ----------------------------------------------------------------- charge sharing
def droop_run(dut: Dut, corner: Corner, k: int) -> dict[str, float]:
    """Cycle 1: inputs low in precharge, all five inputs rise in evaluation (X, the inner
    nodes and the foot node discharge), inputs fall 0.3 ns before CLK falls.  Cycle 2:
    precharge with inputs low (inner nodes stay discharged), CLK rises, pattern k rises
    0.1 ns into evaluation (kit's fastest slew).  Returns min V(X) and max V(Y) over
    cycle 2's evaluation and V(X) at its end."""
    b = pattern_bits(k)
    if func(b):
        raise ValueError("droop needs a pattern that must not discharge X")
    v = corner.vdd
    half = 2.0e-9
    e = FAST_EDGE
    c1r, c1f = 0.5e-9, 0.5e-9 + half
    c2r, c2end = c1f + half, c1f + 2 * half
    lines = header(f"charge sharing, pattern {pattern_name(k)}", dut, corner)
    lines += [f"VDD vdd 0 {v}", "VSS vss 0 0"]
    lines.append(pwl("CLK", "clk", ramp(c1r, e, 0, v) + ramp(c1f, e, v, 0) + ramp(c2r, e, 0, v), 0))
    for p in INPUTS:
        pts = ramp(c1r + 0.1e-9, e, 0, v) + ramp(c1f - 0.3e-9, e, v, 0)
        if b[p]:
            pts += ramp(c2r + 0.1e-9, e, 0, v)
        lines.append(pwl(p, p.lower(), pts, 0))
    lines.append(dut.instance("DUT", {**{p: p.lower() for p in INPUTS}, "CLK": "clk", "Y": "y",
                                      "VDD": "vdd", "VSS": "vss"}))
    lines.append("CL y 0 1e-15")
    meas = [
        f"meas tran y1 find v(y) at={c1f - 0.35e-9:.6e}",
        f"meas tran xmin min v(xdut.{dut.dyn}) from={c2r:.6e} to={c2end:.6e}",
        f"meas tran ymax max v(y) from={c2r:.6e} to={c2end:.6e}",
        f"meas tran xend find v(xdut.{dut.dyn}) at={c2end:.6e}",
    ]
    names = ["y1", "xmin", "ymax", "xend"]
    lines += control(f"tran 1.97e-12 {c2end:.6e}", meas, names)
    r = run(f"{corner.name}/droop_{pattern_name(k)}", lines, names)
    if r["y1"] < 0.9 * v:
        raise spice.SpiceError(f"droop {pattern_name(k)}: discharge cycle did not evaluate (Y={r['y1']})")
    return r


# ----------------------------------------------------------------- keeper contention
def keeper_static(dut: Dut, corner: Corner) -> float:
    """DC: CLK high, A1=A2=A3=1, B1=B2=0, Y forced to 0 V so the keeper is fully on.
    Returns the settled V(X) (the A stack plus foot against the keeper)."""
    v = corner.vdd
    lines = header("keeper contention, static", dut, corner)
    lines += [f"VDD vdd 0 {v}", "VSS vss 0 0", f"VHI hi 0 {v}", "VY y 0 0"]
    conn = {"A1": "hi", "A2": "hi", "A3": "hi", "B1": "vss", "B2": "vss", "CLK": "hi",
            "Y": "y", "VDD": "vdd", "VSS": "vss"}
    lines.append(dut.instance("DUT", conn))
    lines.append(f".nodeset v(xdut.{dut.dyn})={v}")
    lines += control("op", [], ["vx"], [f"let vx = v(xdut.{dut.dyn})"])
    return run(f"{corner.name}/keeper_static", lines, ["vx"])["vx"]


def keeper_transient(dut: Dut, corner: Corner, vm: float) -> float:
    """A1=A2=A3=1, B1=B2=0 set during precharge, CLK rises (fast edge): time from CLK at
    50 % to X falling through VM (keeper on until Y rises)."""
    v = corner.vdd
    t1 = 0.5e-9
    tstop = t1 + 3e-9
    lines = header("keeper contention, transient", dut, corner)
    lines += [f"VDD vdd 0 {v}", "VSS vss 0 0", f"VHI hi 0 {v}"]
    lines.append(pwl("CLK", "clk", ramp(t1, FAST_EDGE, 0, v), 0))
    conn = {"A1": "hi", "A2": "hi", "A3": "hi", "B1": "vss", "B2": "vss", "CLK": "clk",
            "Y": "y", "VDD": "vdd", "VSS": "vss"}
    lines.append(dut.instance("DUT", conn))
    lines.append("CL y 0 1e-15")
    meas = [f"meas tran tx trig v(clk) val={v / 2} rise=1 targ v(xdut.{dut.dyn}) val={vm} fall=1"]
    lines += control(f"tran 1.97e-12 {tstop:.6e}", meas, ["tx"])
    return run(f"{corner.name}/keeper_tran", lines, ["tx"])["tx"]

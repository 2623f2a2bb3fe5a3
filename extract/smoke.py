"""Smoke simulation of a cell netlist in ngspice: one transient at the typical corner.

Usage:
    python -m extract.smoke --netlist build/extract/<cell>.spice --cell <cell> \
        --run-dir build/extract/smoke_<cell>

The deck instantiates the subcircuit by the port names of its ``.subckt`` line (the order of
the line is read, not assumed) and drives one precharge/evaluate cycle per input state of
``cycles(cell)``, all derived from the cell's description (cells/<cell>/cell.yaml):
  - each clock-arc state of each output (the inputs of one pull-down path high): that output
    high in evaluation;
  - one pattern that keeps every output low, with the most inputs high (the highest-numbered
    such legal pattern): no pull-down path; the keepers hold the dynamic nodes; it runs
    second, between the first two clock-arc states;
and every output low at the end of each precharge phase; every output is sampled. The expected values come from the
description's function. Inputs change only while the clock is low (domino rule).
Corner: ``.lib cornerMOSlv.lib mos_tt``, 1.20 V, 25 C; one thread.
A sample must be above 0.9 VDD (high) or below 0.1 VDD (low). A missing measurement, an
ngspice error or a non-zero exit is a failure. Exit status 0 only when every sample is right.
"""
from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from cells.describe import Cell, DescriptionError, load
from extract.netlist import read_subckt

VDD = 1.2
PERIOD = 6e-9     # s; clock low for the first 2 ns of each period, high for 4 ns
T_LOW = 2e-9
EDGE = 50e-12


class SmokeError(RuntimeError):
    pass


def pwl(values: list[int]) -> str:
    """A PWL source holding values[i] over cycle i, changing 0.5 ns into each precharge."""
    pts = [(0.0, values[0])]
    for i in range(1, len(values)):
        t = i * PERIOD + 0.5e-9
        pts += [(t, values[i - 1]), (t + EDGE, values[i])]
    return " ".join(f"{t * 1e9:.4f}n {v * VDD:.3f}" for t, v in pts)


def cycles(c: Cell) -> list[dict[str, int]]:
    """The input state of each cycle: the clock-arc states of every output, with the legal
    pattern that keeps every output low and has the most inputs high (the highest-numbered one
    among them) as the second cycle."""
    arcs = []
    for v in c.rail_cells():
        arcs += [s for s in v.clock_arc_states() if s not in arcs]
    false = [k for k in c.legal_patterns() if not any(c.evaluate_all(k).values())]
    if not arcs or not false:
        raise SmokeError(f"{c.name}: the description gives {len(arcs)} clock-arc states and "
                         f"{len(false)} false patterns; the smoke needs both")
    k = max(false, key=lambda k: (sum(c.pattern_bits(k).values()), k))
    low = c.pattern_bits(k)
    return [arcs[0], low, *arcs[1:]]


def build_deck(netlist: Path, c: Cell) -> tuple[str, list]:
    sub = read_subckt(netlist, c.name)
    cyc = cycles(c)
    # deck nodes: vdd, 0, out, ck and in<i> for the data inputs (never the pin names)
    outs = {o: "out" if j == 0 else f"out{j}" for j, o in enumerate(c.outputs)}
    conn = {c.power: "vdd", c.ground: "0", c.clock: "ck", **outs}
    for i, p in enumerate(c.inputs):
        conn[p] = f"in{i}"
    missing = [p for p in sub.ports if p not in conn]
    if missing or set(conn) - set(sub.ports):
        raise SmokeError(f".subckt ports {sub.ports} do not match the description's pins "
                         f"{sorted(conn)}")
    n = len(cyc)
    lines = [f"* smoke transient of {c.name} ({netlist.name}), typ corner",
             ".lib cornerMOSlv.lib mos_tt",
             f".include {netlist.resolve()}",
             ".temp 25",
             f"Vdd vdd 0 {VDD}",
             # clock: low T_LOW, high the rest of each period
             f"Vck ck 0 PULSE(0 {VDD} {T_LOW * 1e9}n {EDGE * 1e12}p {EDGE * 1e12}p "
             f"{(PERIOD - T_LOW - EDGE) * 1e9:.4f}n {PERIOD * 1e9}n)"]
    for p in c.inputs:
        lines.append(f"V{conn[p]} {conn[p]} 0 PWL({pwl([st[p] for st in cyc])})")
    lines.append(f"Xdut {' '.join(conn[p] for p in sub.ports)} {c.name}")
    for j, node in enumerate(outs.values()):
        lines.append(f"Cload{'' if j == 0 else j} {node} 0 2f")
    samples = []
    for i, st in enumerate(cyc):
        t_eval = i * PERIOD + PERIOD - 0.2e-9
        t_pre = i * PERIOD + T_LOW - 0.1e-9
        for j, o in enumerate(c.outputs):
            sfx = "" if j == 0 else f"_{j}"
            samples.append((f"pr{i}{sfx}", t_pre, c.evaluate_all(st, 0)[o], o, outs[o]))
            samples.append((f"ev{i}{sfx}", t_eval, c.evaluate_all(st, 1)[o], o, outs[o]))
    lines += [".control", "set num_threads=1", f"tran 5p {n * PERIOD * 1e9}n"]
    for name, t, _, _, node in samples:
        lines.append(f"meas tran {name} find v({node}) at={t * 1e9:.4f}n")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", samples


def run(netlist: Path, c: Cell, run_dir: Path) -> tuple[bool, list[str]]:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SmokeError("PDK_ROOT is not set")
    if shutil.which("ngspice") is None:
        raise SmokeError("ngspice is not on PATH")
    if not netlist.is_file():
        raise SmokeError(f"netlist missing: {netlist}")
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    shutil.copy(Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", run_dir)
    deck, samples = build_deck(netlist, c)
    (run_dir / "smoke.sp").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    p = subprocess.run(["ngspice", "-b", "smoke.sp"], cwd=run_dir, env=env,
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
    out = p.stdout + p.stderr
    (run_dir / "ngspice.out").write_text(out)
    lines = []
    if p.returncode != 0:
        raise SmokeError(f"ngspice exited {p.returncode}; see {run_dir / 'ngspice.out'}")
    errs = [l for l in out.splitlines() if re.search(r"\berror\b", l, re.I)]
    if errs:
        raise SmokeError(f"ngspice reported errors: {errs[:3]}")
    ok = True
    for name, t, want, o, _ in samples:
        m = re.search(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)", out, re.M)
        if not m:
            raise SmokeError(f"measurement {name} missing from the ngspice output")
        v = float(m.group(1))
        good = v > 0.9 * VDD if want else v < 0.1 * VDD
        ok &= good
        lines.append(f"{'PASS' if good else 'FAIL'} {o} at {t * 1e9:.2f} ns = {v:.3f} V, "
                     f"expected {'high' if want else 'low'}")
    return ok, lines


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--cell", required=True, help="the cell (cells/<cell>/cell.yaml)")
    ap.add_argument("--run-dir", required=True)
    a = ap.parse_args(argv)
    try:
        ok, lines = run(Path(a.netlist), load(a.cell), Path(a.run_dir))
    except (SmokeError, DescriptionError, OSError, ValueError) as e:
        print(f"SMOKE FAILED: {e}")
        return 1
    print("\n".join(lines))
    print("RESULT", "PASS" if ok else "FAIL")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())

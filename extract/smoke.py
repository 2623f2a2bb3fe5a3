"""Smoke simulation of a cell netlist in ngspice: one transient at the typical corner.

Usage:
    python -m extract.smoke --netlist build/extract/idom_ao32_1.spice --cell idom_ao32_1 \
        --run-dir build/extract/smoke_idom_ao32_1

The deck instantiates the subcircuit by the port names of its ``.subckt`` line (the order of
the line is read, not assumed), drives three precharge/evaluate cycles and samples Y:
  cycle 1: A1 A2 A3 = 111, B1 B2 = 00 -> Y high while CLK is high
  cycle 2: A1 A2 A3 = 110, B1 B2 = 10 -> Y stays low (no path; the keeper holds X)
  cycle 3: A1 A2 A3 = 000, B1 B2 = 11 -> Y high
and Y low at the end of each precharge phase. The expected values come from cell.yaml's
function. Inputs change only while CLK is low (domino rule).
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

from extract import structure
from extract.netlist import read_subckt

REPO = Path(__file__).resolve().parent.parent
VDD = 1.2
PERIOD = 6e-9     # s; CLK low for the first 2 ns of each period, high for 4 ns
T_LOW = 2e-9
EDGE = 50e-12
CYCLES = [  # input values during each cycle
    {"A1": 1, "A2": 1, "A3": 1, "B1": 0, "B2": 0},
    {"A1": 1, "A2": 1, "A3": 0, "B1": 1, "B2": 0},
    {"A1": 0, "A2": 0, "A3": 0, "B1": 1, "B2": 1},
]


class SmokeError(RuntimeError):
    pass


def pwl(values: list[int]) -> str:
    """A PWL source holding values[i] over cycle i, changing 0.5 ns into each precharge."""
    pts = [(0.0, values[0])]
    for i in range(1, len(values)):
        t = i * PERIOD + 0.5e-9
        pts += [(t, values[i - 1]), (t + EDGE, values[i])]
    return " ".join(f"{t * 1e9:.4f}n {v * VDD:.3f}" for t, v in pts)


def build_deck(netlist: Path, cell: str, spec: structure.CellSpec) -> tuple[str, list]:
    sub = read_subckt(netlist, cell)
    fn = structure.compile_function(spec.function, spec.inputs + [spec.clock])
    conn = {spec.power: "vdd", spec.ground: "0", spec.output: "y", spec.clock: "clk"}
    for p in spec.inputs:
        conn[p] = p.lower()
    missing = [p for p in sub.ports if p not in conn]
    if missing or set(conn) - set(sub.ports):
        raise SmokeError(f".subckt ports {sub.ports} do not match cell.yaml pins {sorted(conn)}")
    n = len(CYCLES)
    lines = [f"* smoke transient of {cell} ({netlist.name}), typ corner",
             ".lib cornerMOSlv.lib mos_tt",
             f".include {netlist.resolve()}",
             ".temp 25",
             f"Vdd vdd 0 {VDD}",
             # CLK: low T_LOW, high the rest of each period
             f"Vclk clk 0 PULSE(0 {VDD} {T_LOW * 1e9}n {EDGE * 1e12}p {EDGE * 1e12}p "
             f"{(PERIOD - T_LOW - EDGE) * 1e9:.4f}n {PERIOD * 1e9}n)"]
    for p in spec.inputs:
        lines.append(f"V{p.lower()} {p.lower()} 0 PWL({pwl([c[p] for c in CYCLES])})")
    lines.append(f"Xdut {' '.join(conn[p] for p in sub.ports)} {cell}")
    lines.append("Cload y 0 2f")
    samples = []
    for i, c in enumerate(CYCLES):
        t_eval = i * PERIOD + PERIOD - 0.2e-9
        t_pre = i * PERIOD + T_LOW - 0.1e-9
        samples.append((f"pr{i}", t_pre, fn({**c, spec.clock: 0})))
        samples.append((f"ev{i}", t_eval, fn({**c, spec.clock: 1})))
    lines += [".control", "set num_threads=1", f"tran 5p {n * PERIOD * 1e9}n"]
    for name, t, _ in samples:
        lines.append(f"meas tran {name} find v(y) at={t * 1e9:.4f}n")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", samples


def run(netlist: Path, cell: str, cell_yaml: Path, run_dir: Path) -> tuple[bool, list[str]]:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SmokeError("PDK_ROOT is not set")
    if shutil.which("ngspice") is None:
        raise SmokeError("ngspice is not on PATH")
    if not netlist.is_file():
        raise SmokeError(f"netlist missing: {netlist}")
    spec = structure.CellSpec.load(cell_yaml)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    shutil.copy(Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", run_dir)
    deck, samples = build_deck(netlist, cell, spec)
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
    for name, t, want in samples:
        m = re.search(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)", out, re.M)
        if not m:
            raise SmokeError(f"measurement {name} missing from the ngspice output")
        v = float(m.group(1))
        good = v > 0.9 * VDD if want else v < 0.1 * VDD
        ok &= good
        lines.append(f"{'PASS' if good else 'FAIL'} Y at {t * 1e9:.2f} ns = {v:.3f} V, "
                     f"expected {'high' if want else 'low'}")
    return ok, lines


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--cell-yaml", default=None)
    ap.add_argument("--run-dir", required=True)
    a = ap.parse_args(argv)
    cy = Path(a.cell_yaml) if a.cell_yaml else REPO / "cells" / a.cell / "cell.yaml"
    try:
        ok, lines = run(Path(a.netlist), a.cell, cy, Path(a.run_dir))
    except (SmokeError, OSError, ValueError) as e:
        print(f"SMOKE FAILED: {e}")
        return 1
    print("\n".join(lines))
    print("RESULT", "PASS" if ok else "FAIL")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())

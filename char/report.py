"""Write the committed reports from build/char/summary.json.

    python -m char.report --summary build/char/summary.json --out-dir reports

reports/idom_ao32_1_char.md      function, charge sharing, keeper contention
reports/idom_ao32_1_leakage.md   standby leakage, CLK parked high and low
Each report names the command that made it and the commit of the tree it ran in.
"""
from __future__ import annotations

import argparse
import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def commit_label() -> str:
    try:
        h = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                           capture_output=True, text=True)
        head = h.stdout.strip() if h.returncode == 0 else None
        st = subprocess.run(["git", "status", "--porcelain", "--", "char", "cells", "pcells", "pdk",
                             "extract"],
                            cwd=ROOT, capture_output=True, text=True)
        dirty = bool(st.stdout.strip())
    except OSError:
        return "unknown (git not available)"
    if head is None:
        return "none yet (the repository had no commit when this ran)"
    return head + (" with uncommitted changes in char/, cells/, pcells/, pdk/ or extract/" if dirty else "")


def mv(x):
    return f"{x * 1e3:.1f} mV"


def char_report(s: dict, cmd: str) -> str:
    L = ["# idom_ao32_1: function, charge sharing, keeper contention", "",
         f"Made by `{cmd}` from char/summary.json of the build folder (build/ unless BUILD is "
         "given to make), which `make` writes (char/characterize.py, char/summary.py).",
         f"Commit: {commit_label()}.",
         f"Netlist under test: {s['netlist']['kind']} `{s['netlist']['file']}` "
         f"(sha256 {s['netlist']['sha256'][:16]}...), kit devices with `pre_layout=0` "
         "(the extracted netlist carries its own overlap capacitance).",
         "Simulator: ngspice 45 with the kit's PSP models (cornerMOSlv.lib), one thread per run.", ""]
    L += ["## Function (32 input patterns, both corners)", "",
          "Expected values: cells/idom_ao32_1/idom_ao32_1.v run in Icarus Verilog on the same 32 "
          "vectors (CLK low and CLK high).  Simulation: 32 clocked cycles of 4 ns (2 ns precharge, "
          "2 ns evaluation, 10 fF on Y), V(Y) sampled 50 ps before the end of each phase; a level "
          "counts above 0.8 VDD or below 0.2 VDD.  Two runs per corner: inputs set during the "
          "precharge, and inputs low in precharge rising 0.2 ns into the evaluation.", "",
          "| corner | inputs set in precharge | inputs rising in evaluation |",
          "|---|---|---|"]
    for cn, c in s["corners"].items():
        fm = c["function"]["mismatches"]
        cell = lambda m: "32/32 match" if not fm[m] else f"{len(fm[m])} mismatches"
        L.append(f"| {cn} | {cell('pre')} | {cell('eval')} |")
    L += ["", "## Charge sharing (dynamic node X)", "",
          "Run for every one of the 21 patterns that must not discharge X: cycle 1 precharges with "
          "all inputs low, then all five inputs rise 0.1 ns into the evaluation (X, the inner nodes "
          "n1 n2 n3 and the foot node discharge) and fall 0.3 ns before CLK falls; cycle 2 "
          "precharges X with the inputs low (the inner nodes stay discharged), CLK rises and the "
          "pattern's inputs rise 0.1 ns later with an 18.6 ps slew.  Min V(X) is taken over the "
          "2 ns evaluation of cycle 2 (1 fF on Y).  VM: DC sweep of X (made a port of a copy of the "
          "netlist), V(X) where V(Y) = VDD/2.", "",
          "| corner | VM | worst pattern (A1A2A3B1B2) | min V(X) | droop | margin min V(X) - VM | max V(Y) |",
          "|---|---|---|---|---|---|---|"]
    for cn, c in s["corners"].items():
        d = c["droop"]
        L.append(f"| {cn} | {c['vm']:.4f} V | {d['worst_pattern']} | {d['worst_xmin']:.4f} V | "
                 f"{mv(d['worst_droop'])} | {mv(d['margin_vs_vm'])} | {mv(d['worst_ymax'])} |")
    L += ["", "## Keeper contention", "",
          "Static: CLK high, A1=A2=A3=1, B1=B2=0 (the 3-device stack plus foot, the weakest "
          "pull-down), Y forced to 0 V so the keeper is fully on; settled V(X) from a DC operating "
          "point.  Transient: same inputs set during precharge, CLK rises with an 18.6 ps slew, "
          "1 fF on Y; time from CLK at 50 % to X falling through VM.", "",
          "| corner | settled V(X), keeper on | VM - V(X) | CLK 50 % to X = VM |",
          "|---|---|---|---|"]
    for cn, c in s["corners"].items():
        k = c["keeper"]
        L.append(f"| {cn} | {k['static_vx']:.4f} V | {mv(k['static_margin'])} | "
                 f"{k['t_x_cross_vm'] * 1e12:.1f} ps |")
    L.append("")
    return "\n".join(L)


def pw(x):
    return f"{x * 1e12:.1f}"


def leak_report(s: dict, cmd: str) -> str:
    L = ["# idom_ao32_1: standby leakage", "",
         f"Made by `{cmd}` from char/summary.json of the build folder (`make`; char/benches.py "
         "`leakage`).",
         f"Commit: {commit_label()}.",
         f"Netlist: {s['netlist']['kind']} `{s['netlist']['file']}` (sha256 "
         f"{s['netlist']['sha256'][:16]}...), `pre_layout=0`.",
         "Leakage = VDD x (current from VDD + current from the source of the high inputs), DC "
         "operating point, one state per instance.  CLK parked low is the precharge state "
         "(X high, Y low); in a domino chain every input is then low (00000).  CLK parked high "
         "is the evaluate state: X is held high by the keeper for the 21 false patterns and "
         "discharged for the 11 true ones.  Values in pW; inputs as A1A2A3B1B2.", "",
         "| corner | CLK | inputs 00000 | inputs 11111 | least (state) | largest (state) | mean of 32 |",
         "|---|---|---|---|---|---|---|"]
    for cn, t in s["leakage"].items():
        for label, clk in (("clk_low", "low"), ("clk_high", "high")):
            r = t[label]
            L.append(f"| {cn} | {clk} | {pw(r['inputs_00000_w'])} | {pw(r['inputs_11111_w'])} | "
                     f"{pw(r['min_w'])} ({r['min_state']}) | {pw(r['max_w'])} ({r['max_state']}) | "
                     f"{pw(r['mean_w'])} |")
    L += ["", "tt_1p20V_125C: mos_tt, 1.20 V, 125 C (leakage only, not a Liberty corner).  "
          "typ_1p20V_25C and slow_1p08V_125C values are also the leakage_power entries of "
          "their Liberty files.", ""]
    return "\n".join(L)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--summary", required=True)
    ap.add_argument("--out-dir", required=True)
    a = ap.parse_args(argv)
    s = json.loads(Path(a.summary).read_text())
    out = Path(a.out_dir)
    out.mkdir(parents=True, exist_ok=True)
    cmd = "make char-reports"
    (out / "idom_ao32_1_char.md").write_text(char_report(s, cmd))
    (out / "idom_ao32_1_leakage.md").write_text(leak_report(s, cmd))
    print(f"wrote {out / 'idom_ao32_1_char.md'} and {out / 'idom_ao32_1_leakage.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

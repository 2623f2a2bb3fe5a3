"""Write the committed reports of every cell from build/char/summary.json.

    python -m char.report --summary build/char/summary.json --out-dir reports

reports/<cell>_char.md      function, charge sharing, keeper contention (per output)
reports/<cell>_leakage.md   standby leakage, clock parked high and low
Each report names the command that made it and the commit of the tree it ran in; the states
and patterns it names come from the cell's description.
"""
from __future__ import annotations

import argparse
import json
import subprocess
import sys
from pathlib import Path

from cells.describe import cell_names, load as load_cell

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


def high(state: dict) -> str:
    on = [p for p, b in state.items() if b]
    off = [p for p, b in state.items() if not b]
    s = "=".join(on) + "=1" if on else ""
    if off:
        s += (", " if s else "") + "=".join(off) + "=0"
    return s


def _names(xs) -> str:
    xs = list(xs)
    return xs[0] if len(xs) == 1 else ", ".join(xs[:-1]) + " and " + xs[-1]


def char_report(c, s: dict, cmd: str) -> str:
    """reports/<cell>_char.md: the function of every output, then per output (its rail: its
    dynamic node, VM, charge-sharing patterns, keeper state) charge sharing and keeper
    contention.  A single-rail cell's sections carry no output name in their headings."""
    n = len(c.function_patterns())
    order = "".join(c.inputs)
    outs = c.outputs
    multi = len(outs) > 1
    loads = f"10 fF on {outs[0]}" if not multi else f"10 fF on each of {_names(outs)}"
    samples = f"V({outs[0]})" if not multi else " and ".join(f"V({o})" for o in outs)
    L = [f"# {c.name}: function, charge sharing, keeper contention", "",
         f"Made by `{cmd}` from char/summary.json of the build folder (build/ unless BUILD is "
         "given to make), which `make` writes (char/characterize.py, char/summary.py).",
         f"Commit: {commit_label()}.",
         f"Netlist under test: {s['netlist']['kind']} `{s['netlist']['file']}` "
         f"(sha256 {s['netlist']['sha256'][:16]}...), kit devices with `pre_layout=0` "
         "(the extracted netlist carries its own overlap capacitance).",
         "Simulator: ngspice 45 with the kit's PSP models (cornerMOSlv.lib), one thread per run.", ""]
    if multi:
        L += [f"{c.name} has {len(outs)} outputs ({_names(outs)}), each with its own dynamic node "
              f"({_names(rc.dynamic for rc in c.rail_cells())}), keeper and output inverter; "
              "charge sharing and keeper contention are given for each output's rail.", ""]
    L += [f"## Function ({n} input patterns, both corners)", "",
          f"Expected values: cells/{c.name}/{c.name}.v run in Icarus Verilog on the same {n} "
          f"vectors ({c.clock} low and {c.clock} high).  Simulation: {n} clocked cycles of 4 ns "
          f"(2 ns precharge, 2 ns evaluation, {loads}), {samples} sampled 50 ps "
          "before the end of each phase; a level counts above 0.8 VDD or below 0.2 VDD.  Two "
          "runs per corner: inputs set during the precharge, and inputs low in precharge rising "
          "0.2 ns into the evaluation.", "",
          "| corner | inputs set in precharge | inputs rising in evaluation |",
          "|---|---|---|"]
    for cn, x in s["corners"].items():
        fm = x["function"]["mismatches"]
        cell = lambda m: f"{n}/{n} match" if not fm[m] else f"{len(fm[m])} mismatches"
        L.append(f"| {cn} | {cell('pre')} | {cell('eval')} |")
    all_high = {p: 1 for p in c.inputs}
    for rc in c.rail_cells():
        o = rc.output
        cs = rc.charge_sharing_patterns()
        dyn = rc.dynamic
        others = [x.dynamic for x in c.rail_cells() if x.output != o]
        if cs:
            head = (f"## Charge sharing (dynamic node {dyn})" if not multi else
                    f"## Charge sharing of {o} (dynamic node {dyn})")
            disch = f"{dyn}, the inner nodes {' '.join(c.inner_nets)} and the foot node"
            if others:
                disch = (f"{dyn}, the other dynamic node{'s' if len(others) > 1 else ''} "
                         f"{' '.join(others)}, the inner nodes {' '.join(c.inner_nets)} and the "
                         f"foot node")
            L += ["", head, "",
                  f"Run for every one of the {len(cs)} patterns that must not discharge {dyn}: cycle 1 "
                  f"precharges with all inputs low, then all {len(c.inputs)} inputs rise 0.1 ns into "
                  f"the evaluation ({disch} discharge) and fall 0.3 ns before {c.clock} falls; cycle 2 "
                  f"precharges {dyn} with the inputs low (the inner nodes stay discharged), "
                  f"{c.clock} rises and the pattern's inputs rise 0.1 ns later with an 18.6 ps slew.  "
                  f"Min V({dyn}) is taken over the 2 ns evaluation of cycle 2 (1 fF on {o}).  "
                  f"VM: DC sweep of {dyn} (made a port of a copy of the netlist), V({dyn}) where "
                  f"V({o}) = VDD/2."]
            if c.dual_rail and not c.legal(all_high):
                L[-1] += (f"  Cycle 1 raises both inputs of every dual-rail pair at once, outside "
                          f"the input rules: it only sets the starting state (every node of the "
                          f"tree discharged), which legal cycles reach one after another; every "
                          f"pattern of cycle 2 is legal.")
            L += ["",
                  f"| corner | VM | worst pattern ({order}) | min V({dyn}) | droop | margin min "
                  f"V({dyn}) - VM | max V({o}) |",
                  "|---|---|---|---|---|---|---|"]
            for cn, x in s["corners"].items():
                xo = x["outputs"][o]
                d = xo["droop"]
                L.append(f"| {cn} | {xo['vm']:.4f} V | {d['worst_pattern']} | {d['worst_xmin']:.4f} V | "
                         f"{mv(d['worst_droop'])} | {mv(d['margin_vs_vm'])} | {mv(d['worst_ymax'])} |")
        st = rc.keeper_state()
        head = "## Keeper contention" if not multi else f"## Keeper contention of {o} (dynamic node {dyn})"
        L += ["", head, "",
              f"Static: {c.clock} high, {high(st)} (the keeper state of the description: the weakest "
              f"pull-down), {o} forced to 0 V so the keeper is fully on; settled V({dyn}) from "
              f"a DC operating point.  Transient: same inputs set during precharge, {c.clock} rises "
              f"with an 18.6 ps slew, 1 fF on {o}; time from {c.clock} at 50 % to {dyn} "
              "falling through VM.", "",
              f"| corner | settled V({dyn}), keeper on | VM - V({dyn}) | {c.clock} 50 % to {dyn} = VM |",
              "|---|---|---|---|"]
        for cn, x in s["corners"].items():
            k = x["outputs"][o]["keeper"]
            L.append(f"| {cn} | {k['static_vx']:.4f} V | {mv(k['static_margin'])} | "
                     f"{k['t_x_cross_vm'] * 1e12:.1f} ps |")
    L.append("")
    return "\n".join(L)


def pw(x):
    return "-" if x is None else f"{x * 1e12:.1f}"


def leak_report(c, s: dict, summary: dict, cmd: str) -> str:
    order = "".join(c.inputs)
    low, hi = "0" * len(c.inputs), "1" * len(c.inputs)
    pats = c.leakage_patterns()
    rails = c.rail_cells()
    if len(rails) == 1:
        rc = rails[0]
        true = [k for k in pats if rc.evaluate(c.pattern_bits(k))]
        pre = f"({rc.dynamic} high, {rc.output} low)"
        held = (f"{rc.dynamic} is held high by the keeper for the {len(pats) - len(true)} false "
                f"patterns and discharged for the {len(true)} true ones")
    else:
        pre = (f"({_names(rc.dynamic for rc in rails)} high, {_names(rc.output for rc in rails)} "
               f"low)")
        parts = []
        for rc in rails:
            true = [k for k in pats if rc.evaluate(c.pattern_bits(k))]
            parts.append(f"{rc.dynamic} is held high by its keeper for the {len(pats) - len(true)} "
                         f"patterns with {rc.output} 0 and discharged for the {len(true)} with "
                         f"{rc.output} 1")
        held = "; ".join(parts) + f" (of the {len(pats)} patterns)"
    L = [f"# {c.name}: standby leakage", "",
         f"Made by `{cmd}` from char/summary.json of the build folder (`make`; char/benches.py "
         "`leakage`).",
         f"Commit: {commit_label()}.",
         f"Netlist: {s['netlist']['kind']} `{s['netlist']['file']}` (sha256 "
         f"{s['netlist']['sha256'][:16]}...), `pre_layout=0`.",
         f"Leakage = VDD x (current from VDD + current from the source of the high inputs), DC "
         f"operating point, one state per instance.  {c.clock} parked low is the precharge state "
         f"{pre}; in a domino chain every input is then low ({low}).  "
         f"{c.clock} parked high is the evaluate state: {held}.  Values in pW; inputs as "
         f"{order}.", "",
         f"| corner | {c.clock} | inputs {low} | inputs {hi} | least (state) | largest (state) | "
         f"mean of {len(pats)} |",
         "|---|---|---|---|---|---|---|"]
    for cn, t in s["leakage"].items():
        for label, clk in (("clk_low", "low"), ("clk_high", "high")):
            r = t[label]
            L.append(f"| {cn} | {clk} | {pw(r['inputs_low_w'])} | {pw(r['inputs_high_w'])} | "
                     f"{pw(r['min_w'])} ({r['min_state']}) | {pw(r['max_w'])} ({r['max_state']}) | "
                     f"{pw(r['mean_w'])} |")
    from char.corners import get
    extra = []
    for cn in summary.get("leakage_corners", []):
        k = get(cn)
        extra.append(f"{cn}: {k.section}, {k.vdd:.2f} V, {k.temp:g} C (leakage only, not a "
                     "Liberty corner).")
    libs = " and ".join(summary.get("corners", []))
    L += ["", "  ".join(extra + [f"{libs} values are also the leakage_power entries of their "
                                 "Liberty files."]), ""]
    return "\n".join(L)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--summary", required=True)
    ap.add_argument("--out-dir", required=True)
    a = ap.parse_args(argv)
    summary = json.loads(Path(a.summary).read_text())
    out = Path(a.out_dir)
    out.mkdir(parents=True, exist_ok=True)
    cmd = "make char-reports"
    for n in cell_names():
        c = load_cell(n)
        s = summary["cells"][n]
        (out / f"{n}_char.md").write_text(char_report(c, s, cmd))
        (out / f"{n}_leakage.md").write_text(leak_report(c, s, summary, cmd))
        print(f"wrote {out / f'{n}_char.md'} and {out / f'{n}_leakage.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

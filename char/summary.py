"""Collect the figures of every cell at the CI corners into build/char/summary.json.

    python -m char.summary --char build/char --corner typ_1p20V_25C --corner slow_1p08V_125C
        [--leakage-corner tt_1p20V_125C] --out build/char/summary.json

Per cell (cells/list.txt): function mismatches and, per output (`outputs`: VM, charge
sharing, keeper contention of each output's rail), the figures of each corner, and the
standby leakage table of each corner, with the leakage-only corners (tt 1.20 V 125 C, made
by char.characterize --leakage-corner).  Every file must come from the cell's current
extracted netlist (the same sha256 in each).  Function mismatches, a negative
charge-sharing margin or a keeper that does not lose are recorded here and judged by
char/gates.py in tests/test_char_build.py.
"""
from __future__ import annotations

import argparse
import json
import os
import sys
from pathlib import Path

from cells.describe import cell_names, load as load_cell
from char.characterize import sha256


def worst_state(states: dict[str, dict], clk: int) -> str:
    """Key of the state with the largest leakage among those with the clock at clk."""
    keys = [k for k, v in states.items() if v["clock"] == clk]
    if not keys:
        raise ValueError(f"no leakage state with the clock at {clk}")
    return max(keys, key=lambda k: states[k]["power_w"])


def least_state(states: dict[str, dict], clk: int) -> str:
    keys = [k for k, v in states.items() if v["clock"] == clk]
    if not keys:
        raise ValueError(f"no leakage state with the clock at {clk}")
    return min(keys, key=lambda k: states[k]["power_w"])


def leak_table(c, states: dict[str, dict]) -> dict:
    low, high = "0" * len(c.inputs), "1" * len(c.inputs)
    out = {}
    for clk, label in ((0, "clk_low"), (1, "clk_high")):
        w, l = worst_state(states, clk), least_state(states, clk)
        vals = [v["power_w"] for v in states.values() if v["clock"] == clk]
        out[label] = {
            "inputs_low_w": states.get(f"{clk}_{low}", {}).get("power_w"),
            "inputs_high_w": states.get(f"{clk}_{high}", {}).get("power_w"),
            "max_w": states[w]["power_w"], "max_state": states[w]["pattern"],
            "min_w": states[l]["power_w"], "min_state": states[l]["pattern"],
            "mean_w": sum(vals) / len(vals), "states": len(vals),
        }
    return out


def summarize_cell(c, results: dict[str, dict], extra_leak: dict[str, dict]) -> dict:
    s = {"corners": {}, "leakage": {}}
    for cn, r in results.items():
        fm = {m: r["function"][m]["mismatches"] for m in r["function"]}
        entry = {
            "netlist": r["netlist"],
            "supply_v": r["corner"]["supply_v"], "temp": r["corner"]["temp"],
            "function": {"mismatches": fm, "patterns": len(c.function_patterns())},
            "area": r["area"],
            "cost": r.get("cost"),
            "outputs": {},
        }
        for o in c.outputs:
            ro = r["outputs"][o]
            e = {"dynamic": ro.get("dynamic"), "vm": ro["vm"], "keeper": ro["keeper"]}
            d = ro.get("droop")
            if d is not None:
                e["droop"] = {"worst_pattern": d["worst_pattern"], "worst_droop": d["worst_droop"],
                              "worst_xmin": d["worst_xmin"], "margin_vs_vm": d["margin_vs_vm"],
                              "worst_ymax": d["patterns"][d["worst_pattern"]]["ymax"],
                              "patterns": len(d["patterns"])}
            entry["outputs"][o] = e
        s["corners"][cn] = entry
        s["leakage"][cn] = leak_table(c, r["leakage"])
    for cn, states in extra_leak.items():
        s["leakage"][cn] = leak_table(c, states)
    return s


def main(argv=None) -> int:
    root = Path(__file__).resolve().parent.parent
    build = Path(os.environ.get("IDOM_BUILD", root / "build"))
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--char", default=str(build / "char"))
    ap.add_argument("--corner", action="append", required=True)
    ap.add_argument("--leakage-corner", action="append", default=[])
    ap.add_argument("--out", default=str(build / "char" / "summary.json"))
    ap.add_argument("--netlist-dir", default=str(build / "extract"),
                    help="the current netlists <cell>.spice the results must come from")
    a = ap.parse_args(argv)
    char = Path(a.char)
    out = {"corners": list(a.corner), "leakage_corners": list(a.leakage_corner), "cells": {}}
    for n in cell_names():
        c = load_cell(n)
        results = {cn: json.loads((char / cn / n / "results.json").read_text()) for cn in a.corner}
        extra_files = {cn: json.loads((char / cn / n / "leakage.json").read_text())
                       for cn in a.leakage_corner}
        digests = {r["netlist"]["sha256"] for r in results.values()}
        digests |= {r["netlist"]["sha256"] for r in extra_files.values()}
        if len(digests) != 1:
            raise SystemExit(f"{n}: the results were made from different netlists")
        current = sha256(Path(a.netlist_dir) / f"{n}.spice")
        if digests != {current}:
            raise SystemExit(f"{n}: the results were made from another netlist than "
                             f"{Path(a.netlist_dir) / f'{n}.spice'}")
        for cn, r in list(results.items()) + list(extra_files.items()):
            if r.get("cell") != n or r["corner"]["name"] != cn:
                raise SystemExit(f"{n} {cn}: the results file is of {r.get('cell')} {r['corner']['name']}")
        s = summarize_cell(c, results, {cn: r["leakage"] for cn, r in extra_files.items()})
        s["netlist"] = {k: results[a.corner[0]]["netlist"][k] for k in ("file", "sha256", "kind")}
        out["cells"][n] = s
    Path(a.out).write_text(json.dumps(out, indent=1))
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

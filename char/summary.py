"""Collect the figures of the CI corners into build/char/summary.json.

    python -m char.summary --char build/char --netlist build/extract/idom_ao32_1.spice
        --corner typ_1p20V_25C --corner slow_1p08V_125C --out build/char/summary.json

Adds the standby leakage at tt 1.20 V 125 C (one more ngspice run on the same netlist), so
the leakage table has typ 25 C, tt 125 C and the slow corner.  Function mismatches, a
negative charge-sharing margin or a keeper that does not lose are recorded here and
judged by tests/test_char_*.py.
"""
from __future__ import annotations

import argparse
import json
import os
import sys
from pathlib import Path

from char import benches as B
from char.characterize import sha256
from char.corners import get as get_corner
from char.netlist import load_extracted

STANDBY_ZERO = "00000"


def worst_state(states: dict[str, dict], clk: int) -> str:
    """Key of the state with the largest leakage among those with CLK = clk."""
    keys = [k for k, v in states.items() if v["clk"] == clk]
    if not keys:
        raise ValueError(f"no leakage state with CLK={clk}")
    return max(keys, key=lambda k: states[k]["power_w"])


def least_state(states: dict[str, dict], clk: int) -> str:
    keys = [k for k, v in states.items() if v["clk"] == clk]
    if not keys:
        raise ValueError(f"no leakage state with CLK={clk}")
    return min(keys, key=lambda k: states[k]["power_w"])


def leak_table(states: dict[str, dict]) -> dict:
    out = {}
    for clk, label in ((0, "clk_low"), (1, "clk_high")):
        w, l = worst_state(states, clk), least_state(states, clk)
        vals = [v["power_w"] for v in states.values() if v["clk"] == clk]
        out[label] = {
            "inputs_00000_w": states[f"{clk}_{STANDBY_ZERO}"]["power_w"],
            "inputs_11111_w": states[f"{clk}_11111"]["power_w"],
            "max_w": states[w]["power_w"], "max_state": states[w]["pattern"],
            "min_w": states[l]["power_w"], "min_state": states[l]["pattern"],
            "mean_w": sum(vals) / len(vals),
        }
    return out


def summarize(results: dict[str, dict], extra_leak: dict[str, dict]) -> dict:
    s = {"corners": {}, "leakage": {}}
    for cn, r in results.items():
        fm = {m: r["function"][m]["mismatches"] for m in r["function"]}
        d = r["droop"]
        s["corners"][cn] = {
            "netlist": r["netlist"],
            "vdd": r["corner"]["vdd"], "temp": r["corner"]["temp"],
            "function": {"mismatches": fm},
            "vm": r["vm"],
            "droop": {"worst_pattern": d["worst_pattern"], "worst_droop": d["worst_droop"],
                      "worst_xmin": d["worst_xmin"], "margin_vs_vm": d["margin_vs_vm"],
                      "worst_ymax": d["patterns"][d["worst_pattern"]]["ymax"]},
            "keeper": r["keeper"],
            "area": r["area"],
        }
        s["leakage"][cn] = leak_table(r["leakage"])
    for cn, states in extra_leak.items():
        s["leakage"][cn] = leak_table(states)
    return s


def main(argv=None) -> int:
    root = Path(__file__).resolve().parent.parent
    build = Path(os.environ.get("IDOM_BUILD", root / "build"))
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--char", default=str(build / "char"))
    ap.add_argument("--netlist", default=str(build / "extract" / "idom_ao32_1.spice"))
    ap.add_argument("--corner", action="append", required=True)
    ap.add_argument("--out", default=str(build / "char" / "summary.json"))
    a = ap.parse_args(argv)
    results = {cn: json.loads((Path(a.char) / cn / "results.json").read_text()) for cn in a.corner}
    dut = load_extracted(a.netlist)
    digest = sha256(Path(a.netlist))
    for cn, r in results.items():
        if r["netlist"]["sha256"] != digest:
            raise SystemExit(f"{cn}: results.json was made from another netlist than {a.netlist}")
    os.environ.setdefault("IDOM_CHAR_RUN", str(Path(a.char) / "runs"))
    extra = {"tt_1p20V_125C": B.leakage(dut, get_corner("tt_1p20V_125C"))}
    s = summarize(results, extra)
    s["netlist"] = {"file": results[a.corner[0]]["netlist"]["file"], "sha256": digest,
                    "kind": dut.kind}
    Path(a.out).write_text(json.dumps(s, indent=1))
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

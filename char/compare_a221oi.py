"""Our domino AO32 beside the kit's sg13g2_a221oi_1 at the same slew and load (reported,
not gated).

    python -m char.compare_a221oi --char build/char --out reports/compare_a221oi.md

Kit figures come from two places, named in the report: the kit's Liberty tables (read here)
and ngspice runs of the kit's spice netlist libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
(schematic, model default pre_layout=1) made by this script.  Our figures come from our
Liberty files (extracted netlist) and build/char/<corner>/results.json.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import sys
from pathlib import Path

from char import spice
from char.benches import full, pwl, ramp
from char.corners import get as get_corner
from char.liberty_parse import kit_liberty, parse_file, table
from char.report import commit_label

KIT = "sg13g2_a221oi_1"
SLEW_I, LOAD_I = 3, 3   # middle entries of the 7x7 tables (0-based)


def kit_subckt() -> tuple[str, list[str]]:
    p = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    text = p.read_text()
    m = re.search(rf"^\.subckt {KIT} (.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise RuntimeError(f"{KIT} not in {p}")
    ports = m.group(1).split()
    return f".subckt {KIT} {m.group(1)}{m.group(2)}.ends\n", ports


def kit_table_value(corner: str, kind: str, slew_i: int, load_i: int) -> tuple[float, float, float]:
    lib = parse_file(kit_liberty(corner))
    cell = lib.one("cell", KIT)
    for t in cell.one("pin", "Y").find("timing"):
        if t.attrs.get("related_pin") == "A1" and t.attrs.get("when") == "(A2 * !B1 * !B2 * !C1)":
            i1, i2, rows = table(t.one(kind))
            return rows[slew_i][load_i], i1[slew_i], i2[load_i]
    raise RuntimeError("kit arc A1 -> Y with A2 & !B1 & !B2 & !C1 not found")


def kit_sim_delay(corner_name: str, slew_ns: float, load_pf: float) -> dict:
    """A1 rises then falls with A2=1, B1=B2=C1=0: cell_fall then cell_rise of Y."""
    c = get_corner(corner_name)
    v = c.vdd
    sub, ports = kit_subckt()
    s, l = slew_ns * 1e-9, load_pf * 1e-12
    f = full(s)
    w = 1e-9 + f + l * 30e-9 / 1e-12
    t1 = 0.3e-9 + f / 2
    t2 = t1 + f + w
    tstop = t2 + f / 2 + w
    conn = {"Y": "y", "A1": "a1", "A2": "hi", "B1": "0", "B2": "0", "C1": "0", "VDD": "vdd", "VSS": "0"}
    lines = [f"* kit {KIT} A1 arc", f".lib cornerMOSlv.lib {c.section}", f".temp {c.temp:g}",
             ".option gmin=1e-15 itl1=500", sub.rstrip(), f"VDD vdd 0 {v}", f"VHI hi 0 {v}",
             pwl("A1", "a1", ramp(t1, s, 0, v) + ramp(t2, s, v, 0), 0),
             f"XK {' '.join(conn[p] for p in ports)} {KIT}", f"CL y 0 {l:.6e}",
             ".control", "set num_threads=1", f"tran {0.987 * 5e-12:.4e} {tstop:.6e}",
             f"meas tran df trig v(a1) val={v / 2} rise=1 targ v(y) val={v / 2} fall=1",
             f"meas tran dr trig v(a1) val={v / 2} fall=1 targ v(y) val={v / 2} rise=1",
             'echo "RESULT df $&df"', 'echo "RESULT dr $&dr"', ".endc", ".end"]
    return spice.run_deck(f"compare/{corner_name}_kit_delay", "\n".join(lines) + "\n", ["df", "dr"])


def kit_sim_leakage(corner_name: str) -> float:
    """Mean over the 32 input states of VDD x (current from VDD and from the high inputs)."""
    c = get_corner(corner_name)
    v = c.vdd
    sub, ports = kit_subckt()
    pins = ["A1", "A2", "B1", "B2", "C1"]
    lines = [f"* kit {KIT} leakage", f".lib cornerMOSlv.lib {c.section}", f".temp {c.temp:g}",
             ".option gmin=1e-15 itl1=500", sub.rstrip()]
    extra, names = [], []
    for k in range(32):
        conn = {p: (f"hi{k}" if (k >> (4 - i)) & 1 else "0") for i, p in enumerate(pins)}
        conn.update({"Y": f"y{k}", "VDD": f"vdd{k}", "VSS": "0"})
        lines += [f"VDD{k} vdd{k} 0 {v}", f"VHI{k} hi{k} 0 {v}",
                  f"XK{k} {' '.join(conn[p] for p in ports)} {KIT}"]
        extra.append(f"let p{k} = -{v}*(i(vdd{k}) + i(vhi{k}))")
        names.append(f"p{k}")
    lines += [".control", "set num_threads=1", "op"] + extra
    lines += [f'echo "RESULT {n} $&{n}"' for n in names] + [".endc", ".end"]
    r = spice.run_deck(f"compare/{corner_name}_kit_leak", "\n".join(lines) + "\n", names)
    return sum(r.values()) / len(r)


def ours(char_dir: Path, corner: str) -> dict:
    res = json.loads((char_dir / corner / "results.json").read_text())
    ca, da = res["clk_arc"], res["data_arcs"]["A1"]
    lk = [x["power_w"] for x in res["leakage"].values()]
    return {"clk_rise": ca["cell_rise"][SLEW_I][LOAD_I], "clk_fall": ca["cell_fall"][SLEW_I][LOAD_I],
            "a1_rise": da["cell_rise"][SLEW_I][LOAD_I], "leak_mean": sum(lk) / len(lk),
            "area": res["area"]["area_um2"], "slew": res["axes"]["slew_ns"][SLEW_I],
            "load": res["axes"]["load_pf"][LOAD_I], "netlist": res["netlist"]}


def main(argv=None) -> int:
    root = Path(__file__).resolve().parent.parent
    build = Path(os.environ.get("IDOM_BUILD", root / "build"))
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--char", default=str(build / "char"))
    ap.add_argument("--corner", action="append")
    ap.add_argument("--out", default=str(root / "reports" / "compare_a221oi.md"))
    a = ap.parse_args(argv)
    corners = a.corner or ["typ_1p20V_25C", "slow_1p08V_125C"]
    os.environ.setdefault("IDOM_CHAR_RUN", str(Path(a.char) / "runs"))
    lib = parse_file(kit_liberty("typ_1p20V_25C"))
    kit_area = float(lib.one("cell", KIT).attrs["area"])
    L = ["# idom_ao32_1 beside the kit's sg13g2_a221oi_1", "",
         "Reported, not gated.  Made by `make compare-a221oi` "
         "(`python -m char.compare_a221oi --char build/char --out reports/compare_a221oi.md`).",
         f"Commit: {commit_label()}.", "",
         "The two cells differ in kind: sg13g2_a221oi_1 is a static inverting AOI "
         "(Y = !(A1&A2 | B1&B2 | C1)); idom_ao32_1 is a footed domino AO32 whose Y rises in "
         "evaluation (data or CLK) and falls only on the CLK fall (precharge).  The closest "
         "arcs are set side by side; they are not the same function.", ""]
    for cn in corners:
        o = ours(Path(a.char), cn)
        kf, s, l = kit_table_value(cn, "cell_fall", SLEW_I, LOAD_I)
        kr, _, _ = kit_table_value(cn, "cell_rise", SLEW_I, LOAD_I)
        if abs(s - o["slew"]) > 1e-9 or abs(l - o["load"]) > 1e-9:
            raise RuntimeError("kit and our table axes differ at the compared entry")
        ks = kit_sim_delay(cn, s, l)
        kl_sim = kit_sim_leakage(cn)
        kl_lib = float(parse_file(kit_liberty(cn)).one("cell", KIT).attrs["cell_leakage_power"])
        L += [f"## {cn}: input slew {s:g} ns, load {l:g} pF", "",
              "| figure | idom_ao32_1 (our characterisation of the extracted netlist, the numbers of our Liberty) | sg13g2_a221oi_1, kit Liberty | "
              "sg13g2_a221oi_1, our ngspice run of the kit spice netlist |",
              "|---|---|---|---|",
              f"| data in rises -> Y (ours: A1 rise, Y rise; kit: A1 rise, Y fall, A2=1 others 0) | "
              f"{o['a1_rise'] * 1e9:.4f} ns | {kf:.4f} ns | {ks['df'] * 1e9:.4f} ns |",
              f"| kit: A1 fall -> Y rise (A2=1 others 0) | - | {kr:.4f} ns | {ks['dr'] * 1e9:.4f} ns |",
              f"| CLK rise -> Y rise (evaluation) | {o['clk_rise'] * 1e9:.4f} ns | - | - |",
              f"| CLK fall -> Y fall (precharge) | {o['clk_fall'] * 1e9:.4f} ns | - | - |",
              f"| leakage, mean of states | {o['leak_mean'] * 1e12:.1f} pW (64 states: 32 patterns x CLK low/high) | "
              f"{kl_lib:.1f} pW (cell_leakage_power) | {kl_sim * 1e12:.1f} pW (mean of 32 states) |",
              f"| area | {o['area']:.4f} um2 | {kit_area:.4f} um2 | - |", ""]
    L += ["Our figures: build/char/<corner>/results.json, the values that char/liberty.py writes "
          "into the idom_<corner>.lib tables (seconds, converted here).  Kit simulated figures: char/compare_a221oi.py, ngspice 45, "
          "linear ramps of slew/0.6, 50 % thresholds, gmin 1e-15.", ""]
    Path(a.out).parent.mkdir(parents=True, exist_ok=True)
    Path(a.out).write_text("\n".join(L))
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

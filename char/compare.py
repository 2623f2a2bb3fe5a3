"""Each cell beside the kit cell its description names (cell.yaml `counterpart`), at the
same slew and load (reported, not gated).

    python -m char.compare --char build/char [--cell CELL] [--out-dir reports]

writes reports/<cell>_compare.md for every cell of cells/list.txt that names a counterpart.
Kit figures come from two places, named in the report: the kit's Liberty tables (read
here: the arc of the counterpart's kit_pin with its `when` condition kit_when) and ngspice
runs of the kit's spice netlist libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
(schematic, model default pre_layout=1) made by this script with the other inputs at
kit_static.  Our figures come from build/char/<corner>/<cell>/results.json (the numbers of
our Liberty): the data arc of ours_pin, the clock arc, the leakage and the area.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import sys
from pathlib import Path

from cells.describe import cell_names, load as load_cell
from char import spice
from char.benches import full, pwl, ramp
from char.corners import get as get_corner
from char.liberty_parse import kit_liberty, parse_file, table
from char.report import commit_label
from pdk.template import GROUND, POWER

SLEW_I, LOAD_I = 3, 3   # middle entries of the 7x7 tables (0-based)
CI_CORNERS = ["typ_1p20V_25C", "slow_1p08V_125C"]


def kit_subckt(kit: str) -> tuple[str, list[str]]:
    p = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    text = p.read_text()
    m = re.search(rf"^\.subckt {re.escape(kit)} (.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise RuntimeError(f"{kit} not in {p}")
    return f".subckt {kit} {m.group(1)}{m.group(2)}.ends\n", m.group(1).split()


def kit_cell(corner: str, kit: str):
    lib = parse_file(kit_liberty(corner))
    cell = lib.one("cell", kit)
    outs = [p for p in cell.find("pin") if p.attrs.get("direction") == "output"]
    ins = [p.args[0] for p in cell.find("pin") if p.attrs.get("direction") == "input"]
    if len(outs) != 1:
        raise RuntimeError(f"{kit}: {len(outs)} output pins")
    return cell, outs[0], ins


def kit_arc(corner: str, cp: dict):
    """(timing group, output pin name, inverting?) of the kit arc named by the counterpart."""
    cell, out, _ = kit_cell(corner, cp["cell"])
    for t in out.find("timing"):
        if t.attrs.get("related_pin") == cp["kit_pin"] and t.attrs.get("when") == cp["kit_when"]:
            sense = t.attrs.get("timing_sense")
            if sense not in ("positive_unate", "negative_unate"):
                raise RuntimeError(f"{cp['cell']}: arc of {cp['kit_pin']} is {sense}")
            return t, out.args[0], sense == "negative_unate"
    raise RuntimeError(f"kit arc {cp['kit_pin']} -> {out.args[0]} when {cp['kit_when']} not found "
                       f"in {cp['cell']}")


def kit_sim_delay(corner_name: str, cp: dict, out_pin: str, slew_ns: float, load_pf: float) -> dict:
    """kit_pin rises then falls with the other inputs at kit_static: the output's delays
    {"rise_in": input rise -> output edge, "fall_in": input fall -> output edge}."""
    c = get_corner(corner_name)
    v = c.vdd
    kit = cp["cell"]
    sub, ports = kit_subckt(kit)
    s, l = slew_ns * 1e-9, load_pf * 1e-12
    f = full(s)
    w = 1e-9 + f + l * 30e-9 / 1e-12
    t1 = 0.3e-9 + f / 2
    t2 = t1 + f + w
    tstop = t2 + f / 2 + w
    conn = {}
    for p in ports:
        if p == cp["kit_pin"]:
            conn[p] = "n_in"
        elif p in cp["kit_static"]:
            conn[p] = "n_hi" if cp["kit_static"][p] else "0"
        elif p == out_pin:
            conn[p] = "n_out"
        elif p == POWER:
            conn[p] = "n_pwr"
        elif p == GROUND:
            conn[p] = "0"
        else:
            raise RuntimeError(f"{kit}: port {p} is neither the arc's pin, a static input, the "
                               f"output nor a supply")
    _, _, inverting = kit_arc(corner_name, cp)
    e1, e2 = ("fall", "rise") if inverting else ("rise", "fall")
    lines = [f"* kit {kit} {cp['kit_pin']} arc", f".lib cornerMOSlv.lib {c.section}", f".temp {c.temp:g}",
             ".option gmin=1e-15 itl1=500", sub.rstrip(), f"v_pwr n_pwr 0 {v}", f"v_hi n_hi 0 {v}",
             pwl("v_in", "n_in", ramp(t1, s, 0, v) + ramp(t2, s, v, 0), 0),
             f"xk {' '.join(conn[p] for p in ports)} {kit}", f"c_load n_out 0 {l:.6e}",
             ".control", "set num_threads=1", f"tran {0.987 * 5e-12:.4e} {tstop:.6e}",
             f"meas tran d_rise_in trig v(n_in) val={v / 2} rise=1 targ v(n_out) val={v / 2} {e1}=1",
             f"meas tran d_fall_in trig v(n_in) val={v / 2} fall=1 targ v(n_out) val={v / 2} {e2}=1",
             'echo "RESULT d_rise_in $&d_rise_in"', 'echo "RESULT d_fall_in $&d_fall_in"',
             ".endc", ".end"]
    r = spice.run_deck(f"compare/{kit}/{corner_name}_kit_delay", "\n".join(lines) + "\n",
                       ["d_rise_in", "d_fall_in"])
    return {"rise_in": r["d_rise_in"], "fall_in": r["d_fall_in"]}


def kit_sim_leakage(corner_name: str, kit: str, out_pin: str, inputs: list[str]) -> float:
    """Mean over every input state of VDD x (current from VDD and from the high inputs)."""
    c = get_corner(corner_name)
    v = c.vdd
    sub, ports = kit_subckt(kit)
    pins = [p for p in ports if p in inputs]
    if sorted(pins) != sorted(inputs):
        raise RuntimeError(f"{kit}: spice ports {ports} do not hold the Liberty inputs {inputs}")
    lines = [f"* kit {kit} leakage", f".lib cornerMOSlv.lib {c.section}", f".temp {c.temp:g}",
             ".option gmin=1e-15 itl1=500", sub.rstrip()]
    extra, names = [], []
    n = len(pins)
    for k in range(1 << n):
        conn = {p: (f"hi{k}" if (k >> (n - 1 - i)) & 1 else "0") for i, p in enumerate(pins)}
        conn.update({out_pin: f"o{k}", POWER: f"pw{k}", GROUND: "0"})
        lines += [f"vp{k} pw{k} 0 {v}", f"vhi{k} hi{k} 0 {v}",
                  f"xk{k} {' '.join(conn[p] for p in ports)} {kit}"]
        extra.append(f"let p{k} = -{v}*(i(vp{k}) + i(vhi{k}))")
        names.append(f"p{k}")
    lines += [".control", "set num_threads=1", "op"] + extra
    lines += [f'echo "RESULT {m} $&{m}"' for m in names] + [".endc", ".end"]
    r = spice.run_deck(f"compare/{kit}/{corner_name}_kit_leak", "\n".join(lines) + "\n", names)
    return sum(r.values()) / len(r)


def ours(char_dir: Path, corner: str, c) -> dict:
    res = json.loads((char_dir / corner / c.name / "results.json").read_text())
    pin = c.counterpart["ours_pin"]
    ca, da = res["clk_arc"], res["data_arcs"][pin]
    lk = [x["power_w"] for x in res["leakage"].values()]
    return {"clk_rise": ca["cell_rise"][SLEW_I][LOAD_I], "clk_fall": ca["cell_fall"][SLEW_I][LOAD_I],
            "data_rise": da["cell_rise"][SLEW_I][LOAD_I], "leak_mean": sum(lk) / len(lk),
            "leak_states": len(lk), "area": res["area"]["area_um2"],
            "slew": res["axes"]["slew_ns"][SLEW_I], "load": res["axes"]["load_pf"][LOAD_I]}


def state_text(st: dict) -> str:
    on = [p for p, b in st.items() if b]
    off = [p for p, b in st.items() if not b]
    return " ".join(x for x in ("=".join(on) + "=1" if on else "", "=".join(off) + "=0" if off else "") if x)


def report(c, char_dir: Path, corners: list[str]) -> str:
    cp = c.counterpart
    kit = cp["cell"]
    cell, out, ins = kit_cell("typ_1p20V_25C", kit)
    kit_area = float(cell.attrs["area"])
    kit_fn = out.attrs.get("function", "?")
    o_pin, k_pin = cp["ours_pin"], cp["kit_pin"]
    ko = out.args[0]
    _, _, inverting = kit_arc("typ_1p20V_25C", cp)
    e_in, e_other = ("fall", "rise") if inverting else ("rise", "fall")
    static = state_text(cp["kit_static"])
    side = state_text(c.data_arc_state(o_pin))
    L = [f"# {c.name} beside the kit's {kit}", "",
         "Reported, not gated.  Made by `make compare` "
         "(`python -m char.compare --char build/char --out-dir reports`).",
         f"Commit: {commit_label()}.", "",
         f"The two cells differ in kind: {kit} is a static cell ({ko} = {kit_fn}); {c.name} is a "
         f"footed domino cell ({c.output} = {c.function}) whose {c.output} rises in evaluation "
         f"(data or {c.clock}) and falls only on the {c.clock} fall (precharge).  The closest arcs "
         "are set side by side; they are not the same function.", ""]
    for cn in corners:
        o = ours(char_dir, cn, c)
        t, _, _ = kit_arc(cn, cp)
        i1, i2, rows_first = table(t.one(f"cell_{e_in}"))
        _, _, rows_other = table(t.one(f"cell_{e_other}"))
        s, l = i1[SLEW_I], i2[LOAD_I]
        if abs(s - o["slew"]) > 1e-9 or abs(l - o["load"]) > 1e-9:
            raise RuntimeError("kit and our table axes differ at the compared entry")
        ks = kit_sim_delay(cn, cp, ko, s, l)
        _, kout, kins = kit_cell(cn, kit)
        kl_sim = kit_sim_leakage(cn, kit, ko, kins)
        kl_lib = float(kit_cell(cn, kit)[0].attrs["cell_leakage_power"])
        L += [f"## {cn}: input slew {s:g} ns, load {l:g} pF", "",
              f"| figure | {c.name} (our characterisation of the extracted netlist, the numbers of "
              f"our Liberty) | {kit}, kit Liberty | {kit}, our ngspice run of the kit spice netlist |",
              "|---|---|---|---|",
              f"| data in rises -> output (ours: {o_pin} rise, {c.output} rise, {side}; kit: "
              f"{k_pin} rise, {ko} {e_in}, {static}) | {o['data_rise'] * 1e9:.4f} ns | "
              f"{rows_first[SLEW_I][LOAD_I]:.4f} ns | {ks['rise_in'] * 1e9:.4f} ns |",
              f"| kit: {k_pin} fall -> {ko} {e_other} ({static}) | - | "
              f"{rows_other[SLEW_I][LOAD_I]:.4f} ns | {ks['fall_in'] * 1e9:.4f} ns |",
              f"| {c.clock} rise -> {c.output} rise (evaluation) | {o['clk_rise'] * 1e9:.4f} ns | - | - |",
              f"| {c.clock} fall -> {c.output} fall (precharge) | {o['clk_fall'] * 1e9:.4f} ns | - | - |",
              f"| leakage, mean of states | {o['leak_mean'] * 1e12:.1f} pW ({o['leak_states']} "
              f"states: {o['leak_states'] // 2} patterns x {c.clock} low/high) | {kl_lib:.1f} pW "
              f"(cell_leakage_power) | {kl_sim * 1e12:.1f} pW (mean of {1 << len(kins)} states) |",
              f"| area | {o['area']:.4f} um2 | {kit_area:.4f} um2 | - |", ""]
    L += [f"Our figures: build/char/<corner>/{c.name}/results.json, the values that char/liberty.py "
          "writes into the idom_<corner>.lib tables (seconds, converted here).  Kit simulated "
          "figures: char/compare.py, ngspice 45, linear ramps of slew/0.6, 50 % thresholds, gmin "
          "1e-15.", ""]
    return "\n".join(L)


def main(argv=None) -> int:
    root = Path(__file__).resolve().parent.parent
    build = Path(os.environ.get("IDOM_BUILD", root / "build"))
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--char", default=str(build / "char"))
    ap.add_argument("--corner", action="append")
    ap.add_argument("--cell", action="append")
    ap.add_argument("--out-dir", default=str(root / "reports"))
    a = ap.parse_args(argv)
    corners = a.corner or CI_CORNERS
    os.environ.setdefault("IDOM_CHAR_RUN", str(Path(a.char) / "runs"))
    for n in a.cell or cell_names():
        c = load_cell(n)
        if not c.counterpart:
            print(f"{n}: no counterpart in its description, no comparison")
            continue
        out = Path(a.out_dir) / f"{n}_compare.md"
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(report(c, Path(a.char), corners))
        print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

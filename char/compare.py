"""Each cell beside the kit cell its description names (cell.yaml `counterpart`): the speed
aim with its verdict, then the closest arcs at the same slew and load (reported, not gated).

    python -m char.compare --char build/char [--cell CELL] [--out-dir reports]

writes reports/<cell>_compare.md for every cell of cells/list.txt that names a counterpart,
and (when no --cell is given) the library summary reports/speed.md, one row per cell and
corner.  The speed aim (speed_aim()): at table entry 1,1 of both 7x7 axes (the kit's table
point), our worst data->output rise delay at most half the counterpart's worst arc of its
kit Liberty, and our largest data-pin Liberty capacitance at most the counterpart's least
input-pin capacitance.  The verdict is written, `make compare` does not stop on it.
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
from char.liberty import pin_capacitance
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
    """Our side of the counterpart comparison: the arc ours_pin -> the first output
    (c.outputs[0]) and that output's clock arcs, the leakage and the area."""
    res = json.loads((char_dir / corner / c.name / "results.json").read_text())
    pin = c.counterpart["ours_pin"]
    ro = res["outputs"][c.outputs[0]]
    ca, da = ro["clk_arc"], ro["data_arcs"][pin]
    lk = [x["power_w"] for x in res["leakage"].values()]
    return {"clk_rise": ca["cell_rise"][SLEW_I][LOAD_I], "clk_fall": ca["cell_fall"][SLEW_I][LOAD_I],
            "data_rise": da["cell_rise"][SLEW_I][LOAD_I], "leak_mean": sum(lk) / len(lk),
            "leak_states": len(lk), "area": res["area"]["area_um2"],
            "slew": res["axes"]["slew_ns"][SLEW_I], "load": res["axes"]["load_pf"][LOAD_I]}


# -- the speed aim (issue 6): the kit's table point, index 1,1 ------------------------------------
SPEED_I = 1                 # 0-based entry of both 7x7 axes: the kit's table point
SPEED_RATIO = 0.5           # aim: our worst data arc at most this times the counterpart's worst arc
_ROUND = 1e-9               # relative allowance for the unit conversions only (ns->s, pF->F)
SPEED_CMD = "python -m char.compare --char build/char --out-dir reports"


def _unit(lib, name: str, allowed: dict) -> float:
    """Scale to SI of a Liberty unit attribute (simple `time_unit : 1ns` or complex
    `capacitive_load_unit (1, pf)`); an unknown unit raises."""
    if name in lib.attrs:
        m = re.fullmatch(r"\s*([0-9.eE+-]+)\s*([A-Za-z]+)\s*", lib.attrs[name])
        if not m:
            raise RuntimeError(f"kit Liberty: cannot read {name} {lib.attrs[name]!r}")
        k, u = float(m.group(1)), m.group(2)
    elif name in lib.complex:
        k, u = float(lib.complex[name][0][0]), lib.complex[name][0][1]
    else:
        raise RuntimeError(f"kit Liberty: no {name}")
    if u.lower() not in allowed:
        raise RuntimeError(f"kit Liberty: {name} in {u!r}, not one of {sorted(allowed)}")
    return k * allowed[u.lower()]


def kit_speed(lib, kit: str, slew_ns: float, load_pf: float) -> dict:
    """The kit cell's side of the speed aim from its Liberty group tree `lib`: its worst arc at
    table entry SPEED_I,SPEED_I (largest cell_rise or cell_fall over every timing group of its
    output pin), the least `capacitance` over its input pins (the strict choice), area and
    cell_leakage_power.  SI units.  The table point must be (slew_ns, load_pf)."""
    t_unit = _unit(lib, "time_unit", {"ns": 1e-9, "ps": 1e-12})
    c_unit = _unit(lib, "capacitive_load_unit", {"pf": 1e-12, "ff": 1e-15})
    p_unit = _unit(lib, "leakage_power_unit", {"pw": 1e-12, "nw": 1e-9, "uw": 1e-6, "mw": 1e-3})
    cell = lib.one("cell", kit)
    outs = [p for p in cell.find("pin") if p.attrs.get("direction") == "output"]
    ins = [p for p in cell.find("pin") if p.attrs.get("direction") == "input"]
    if len(outs) != 1 or not ins:
        raise RuntimeError(f"{kit}: {len(outs)} output pins, {len(ins)} input pins")
    out = outs[0]
    worst = None
    for t in out.find("timing"):
        for edge in ("rise", "fall"):
            for g in t.find(f"cell_{edge}"):
                i1, i2, rows = table(g)
                if i2 is None or abs(i1[SPEED_I] - slew_ns) > 1e-9 or abs(i2[SPEED_I] - load_pf) > 1e-9:
                    raise RuntimeError(f"{kit}: a cell_{edge} table of {t.attrs.get('related_pin')} is "
                                       f"not on the point {slew_ns} ns, {load_pf} pF at {SPEED_I},{SPEED_I}")
                v = rows[SPEED_I][SPEED_I] * t_unit
                if worst is None or v > worst["delay"]:
                    worst = {"delay": v, "related_pin": t.attrs.get("related_pin"), "edge": edge,
                             "when": t.attrs.get("when"), "sense": t.attrs.get("timing_sense")}
    if worst is None:
        raise RuntimeError(f"{kit}: no cell_rise or cell_fall table on its output pin")
    caps = {}
    for p in ins:
        if "capacitance" not in p.attrs:
            raise RuntimeError(f"{kit}: input pin {p.args[0]} has no capacitance")
        caps[p.args[0]] = float(p.attrs["capacitance"]) * c_unit
    least = min(caps, key=lambda p: caps[p])
    return {"cell": kit, "out_pin": out.args[0], "function": out.attrs.get("function", "?"),
            "worst": worst, "caps": caps, "cap_pin": least, "cap": caps[least],
            "area": float(cell.attrs["area"]), "leak": float(cell.attrs["cell_leakage_power"]) * p_unit}


def data_pins(c) -> list[str]:
    """Every data pin with an arc to some output, in the order of the rails' data_arcs."""
    out = []
    for rc in c.rail_cells():
        out += [p for p in rc.data_arc_pins if p not in out]
    return out


def out_label(c) -> str:
    """The output in the speed texts: the output pin of a single-output cell, else 'output'."""
    return c.outputs[0] if len(c.outputs) == 1 else "output"


def ours_speed(res: dict, c) -> dict:
    """Our side of the speed aim from a results.json dict at entry SPEED_I,SPEED_I: every data
    pin's rise delay to every output of its rail (`by_output`), each pin's worst over the
    outputs (`delays`), the worst arc of all (pin and output; the first pin, then the first
    output, in description order on an exact tie), the clock arcs (the slower output), every
    data pin's Liberty capacitance (char.liberty.pin_capacitance, what char/liberty.py writes
    as `capacitance`) and the largest, mean leakage over our states, area.  A missing key
    raises."""
    pins = data_pins(c)
    if not pins:
        raise RuntimeError(f"{c.name}: no data arc in its description")
    i = SPEED_I
    by_out = {}
    missing = [p for p in pins if p not in res["pin_cap"]]
    for rc in c.rail_cells():
        arcs = res["outputs"][rc.output]["data_arcs"]
        missing += [p for p in rc.data_arc_pins if p not in arcs and p not in missing]
        by_out[rc.output] = {p: float(arcs[p]["cell_rise"][i][i]) for p in rc.data_arc_pins
                             if p in arcs}
    if missing:
        raise RuntimeError(f"{c.name}: results lack the data pin(s) {missing}")
    delays, worst_out = {}, {}
    for p in pins:
        outs = [o for o in c.outputs if p in by_out[o]]
        worst_out[p] = max(outs, key=lambda o: by_out[o][p])
        delays[p] = by_out[worst_out[p]][p]
    caps = {p: pin_capacitance(res["pin_cap"][p]) for p in pins}
    worst = max(pins, key=lambda p: delays[p])
    cap_pin = max(pins, key=lambda p: caps[p])
    lk = [x["power_w"] for x in res["leakage"].values()]
    if not lk:
        raise RuntimeError(f"{c.name}: no leakage state in the results")
    clk = {o: res["outputs"][o]["clk_arc"] for o in c.outputs}
    clk_rise = {o: float(ca["cell_rise"][i][i]) for o, ca in clk.items()}
    clk_fall = {o: float(ca["cell_fall"][i][i]) for o, ca in clk.items()}
    return {"delays": delays, "worst_pin": worst, "worst": delays[worst],
            "worst_out": worst_out[worst], "by_output": by_out,
            "clk_rise": max(clk_rise.values()), "clk_fall": max(clk_fall.values()),
            "clk_rise_by_output": clk_rise, "clk_fall_by_output": clk_fall,
            "caps": caps, "cap_pin": cap_pin, "cap": caps[cap_pin],
            "leak": sum(lk) / len(lk), "leak_states": len(lk), "area": float(res["area"]["area_um2"]),
            "slew_ns": float(res["axes"]["slew_ns"][i]), "load_pf": float(res["axes"]["load_pf"][i])}


def speed_verdict(o: dict, k: dict) -> dict:
    """The aim: our worst data arc <= SPEED_RATIO x the kit's worst arc AND our largest data-pin
    capacitance <= the kit's least input-pin capacitance."""
    limit = SPEED_RATIO * k["worst"]["delay"]
    delay_ok = o["worst"] <= limit * (1 + _ROUND)
    cap_ok = o["cap"] <= k["cap"] * (1 + _ROUND)
    failing = ([] if delay_ok else ["delay"]) + ([] if cap_ok else ["capacitance"])
    return {"ratio": o["worst"] / k["worst"]["delay"], "delay_limit": limit, "delay_ok": delay_ok,
            "cap_ok": cap_ok, "failing": failing, "verdict": "met" if not failing else "not met"}


def speed_aim(c, char_dir, corner: str, kit_lib=None) -> dict:
    """Figures and verdict of the speed aim of cell description `c` at `corner`: ours from
    <char_dir>/<corner>/<cell>/results.json, the counterpart's from the kit Liberty of the
    corner (or from the Liberty file `kit_lib` when given).  A missing file, pin or table
    raises; nothing is skipped."""
    if not c.counterpart:
        raise RuntimeError(f"{c.name}: no counterpart in its description")
    p = Path(char_dir) / corner / c.name / "results.json"
    if not p.is_file():
        raise FileNotFoundError(f"results missing: {p}")
    o = ours_speed(json.loads(p.read_text()), c)
    lib = parse_file(kit_lib if kit_lib is not None else kit_liberty(corner))
    k = kit_speed(lib, c.counterpart["cell"], o["slew_ns"], o["load_pf"])
    return {"cell": c.name, "corner": corner, "slew_ns": o["slew_ns"], "load_pf": o["load_pf"],
            "ours": o, "kit": k, **speed_verdict(o, k)}


def _ns(x):
    return f"{x * 1e9:.4f} ns"


def _ff(x):
    return f"{x * 1e15:.3f} fF"


def _pw(x):
    return f"{x * 1e12:.1f} pW"


def verdict_text(a: dict, c) -> str:
    if not a["failing"]:
        return "met"
    why = []
    if "delay" in a["failing"]:
        why.append(f"data->{out_label(c)} {a['ratio']:.3f} x the kit's worst arc > {SPEED_RATIO:g}")
    if "capacitance" in a["failing"]:
        why.append(f"data-pin capacitance {_ff(a['ours']['cap'])} > {_ff(a['kit']['cap'])}")
    return "not met (" + "; ".join(why) + ")"


def _arc_text(w: dict, out_pin: str) -> str:
    when = f"when {w['when']}" if w["when"] else "no when"
    return f"{w['related_pin']} -> {out_pin} cell_{w['edge']} ({w['sense']}, {when})"


def kit_selects(function: str) -> list[str]:
    """Inputs that appear in every product term of a sum-of-products Liberty function with two
    or more terms (the decoded selects of a mux); [] for anything else."""
    f = function.strip()
    terms, depth, cur = [], 0, ""
    for ch in f:
        depth += ch == "("
        depth -= ch == ")"
        if ch in "+|" and depth == 0:
            terms.append(cur)
            cur = ""
        else:
            cur += ch
    terms.append(cur)
    if len(terms) < 2:
        return []
    names = [set(re.findall(r"[A-Za-z_][A-Za-z0-9_]*", t)) for t in terms]
    common = set.intersection(*names)
    return sorted(common)


def speed_kind_text(c, k: dict) -> list[str]:
    """The kind paragraph for the speed aim: select encoding when the cell has a one-hot rule
    and the kit cell decodes binary selects; the precharge rule of our output."""
    if len(c.outputs) == 1:
        y = c.outputs[0]
        L = [f"{c.name} is a footed domino cell: {y} is precharged low ({c.clock} low) and "
             f"only rises in evaluation ({c.clock} high); it falls only on the {c.clock} fall.  An "
             f"input may rise during evaluation (the data arcs measure that), but any change that "
             f"would lower {y} (an input falling"
             f"{', a select moving from one input to another' if c.at_most_one_high else ''}) "
             f"must happen in precharge.  {k['cell']} is a static cell ({k['out_pin']} = "
             f"{k['function']}): its output follows its inputs both ways at any time."]
    else:
        ys = " and ".join(c.outputs)
        rails = "; ".join(f"{rc.output} = {rc.function}" for rc in c.rail_cells())
        pairs = ", ".join("/".join(g) for g in c.dual_rail)
        L = [f"{c.name} is a footed dual-rail domino cell ({rails}): {ys} are precharged low "
             f"({c.clock} low) and only rise in evaluation ({c.clock} high), "
             + (f"exactly one of them once every input pair ({pairs}) has arrived; " if pairs else "")
             + f"they fall only on the {c.clock} fall.  An input may rise during evaluation (the "
             f"data arcs measure that), but any change that would lower an output (an input "
             f"falling) must happen in precharge.  {k['cell']} is a static cell ({k['out_pin']} = "
             f"{k['function']}): its output follows its inputs both ways at any time"
             + (f", and it takes single-rail inputs (one pin per signal) where {c.name} takes "
                f"a pair per signal." if pairs else ".")]
    sel = kit_selects(k["function"])
    for g in c.at_most_one_high:
        s = (f"Select encoding: {c.name} takes {len(g)} one-hot selects ({', '.join(g)}), at most "
             f"one high (the description's input rule), each gating its own data stack")
        if sel:
            s += (f"; {k['cell']} takes {len(sel)} binary selects ({', '.join(sel)}) and decodes "
                  f"them inside the cell into {2 ** len(sel)} cases.")
            w = k["worst"]
            if w["related_pin"] in sel:
                s += (f"  The kit cell's worst arc at this point is a select arc through the decode "
                      f"({_arc_text(w, k['out_pin'])}).")
            else:
                s += (f"  The kit cell's worst arc at this point is not a select arc "
                      f"({_arc_text(w, k['out_pin'])}).")
        else:
            s += f"; {k['cell']} has no binary selects that this script can read from its function."
        L.append(s)
    return L


def speed_section(c, a: dict) -> list[str]:
    o, k = a["ours"], a["kit"]
    outs = c.outputs
    if len(outs) == 1:
        y = outs[0]
        L = [f"### {a['corner']}", "",
             f"| data pin | {c.name} data rise -> {y} rise | Liberty capacitance |",
             "|---|---|---|"]
        for p in o["delays"]:
            L.append(f"| {p} | {_ns(o['delays'][p])} | {_ff(o['caps'][p])} |")
        worst = f"data->{y} rise, {o['worst_pin']}"
        clock = [f"| {c.clock} rise -> {y} rise (evaluation) | {_ns(o['clk_rise'])} | - |",
                 f"| {c.clock} fall -> {y} fall (precharge) | {_ns(o['clk_fall'])} | - |"]
    else:
        L = [f"### {a['corner']}", "",
             "| data pin | " + " | ".join(f"{c.name} data rise -> {y} rise" for y in outs)
             + " | Liberty capacitance |", "|---|" + "---|" * (len(outs) + 1)]
        for p in o["delays"]:
            L.append(f"| {p} | " + " | ".join(_ns(o["by_output"][y][p]) if p in o["by_output"][y]
                                               else "-" for y in outs)
                     + f" | {_ff(o['caps'][p])} |")
        worst = f"data->{o['worst_out']} rise, {o['worst_pin']}"
        clock = []
        for y in outs:
            clock += [f"| {c.clock} rise -> {y} rise (evaluation) | "
                      f"{_ns(o['clk_rise_by_output'][y])} | - |",
                      f"| {c.clock} fall -> {y} fall (precharge) | "
                      f"{_ns(o['clk_fall_by_output'][y])} | - |"]
    w = k["worst"]
    L += ["", f"| figure | {c.name} | {k['cell']} (kit Liberty) |", "|---|---|---|",
          f"| worst arc | {worst}: {_ns(o['worst'])} | "
          f"{_arc_text(w, k['out_pin'])}: {_ns(w['delay'])} |"] + clock + [
          f"| data-pin capacitance | largest, {o['cap_pin']}: {_ff(o['cap'])} | least over the "
          f"input pins, {k['cap_pin']}: {_ff(k['cap'])} |",
          f"| area | {o['area']:.4f} um2 | {k['area']:.4f} um2 |",
          f"| leakage | {_pw(o['leak'])} (mean of {o['leak_states']} states) | {_pw(k['leak'])} "
          f"(cell_leakage_power) |", "",
          f"Aim: data->{out_label(c)} worst <= {SPEED_RATIO:g} x the kit's worst arc "
          f"({_ns(o['worst'])} vs limit {_ns(a['delay_limit'])}; ratio {a['ratio']:.3f}: "
          f"{'passes' if a['delay_ok'] else 'fails'}) and largest data-pin capacitance <= the kit's "
          f"({_ff(o['cap'])} vs {_ff(k['cap'])}: {'passes' if a['cap_ok'] else 'fails'}).  "
          f"Verdict: **{verdict_text(a, c)}**.", ""]
    return L


def speed_report(c, aims: list[dict]) -> list[str]:
    """The first section of the comparison report: the speed aim at every corner of `aims`."""
    a0 = aims[0]
    L = [f"## Speed aim: input slew {a0['slew_ns']:g} ns, load {a0['load_pf']:g} pF "
         f"(table entry {SPEED_I},{SPEED_I} of both 7x7 axes, the kit's table point)", "",
         "The aim of issue 6 with its verdict (written here; `make compare` does not stop on "
         "it, an aim not met is a row of UNMET.md).  "
         f"Ours: build/char/<corner>/{c.name}/results.json; the data->{out_label(c)} rise delay of "
         + ("" if len(c.outputs) == 1 else
            f"every data pin to every output ({', '.join(c.outputs)}; each pin's worst over the "
            f"outputs is the one judged) and so of ")
         + f"every data pin (every input with a data arc in the description: "
         f"{', '.join(data_pins(c))}; the worst named, the first in that order on an exact "
         "tie), the clock arcs, and each data pin's Liberty "
         "`capacitance`, which char/liberty.py writes as the mean of the measured rise and fall "
         "pin capacitances.  Kit: its Liberty of the same corner: the worst arc is the largest "
         "cell_rise or cell_fall value at this entry over every timing group of its output pin; "
         "its data-pin capacitance is the least `capacitance` over its input pins (the strict "
         "choice: ours must not exceed any of its pins).  Leakage: ours the mean over our "
         "leakage states, the kit's its cell_leakage_power.", ""]
    L += [x + "\n" for x in speed_kind_text(c, a0["kit"])]
    for a in aims:
        L += speed_section(c, a)
    return L


SPEED_HEAD = ["cell", "corner", "counterpart", "data->out worst (pin)", "clock rise / fall",
              "kit worst arc", "ratio", "our largest data-pin cap (pin)",
              "kit least input-pin cap (pin)", "area ours / kit (um2)", "leakage ours / kit (pW)",
              "verdict"]


def speed_summary(rows: list[tuple]) -> str:
    """reports/speed.md: one row per cell and corner; rows are (cell description, aim dict)."""
    L = ["# Speed aim of every cell", "",
         f"Made by `make compare` (`{SPEED_CMD}`), the same run and code as the "
         "<cell>_compare.md reports.", f"Commit: {commit_label()}.", "",
         f"Point: table entry {SPEED_I},{SPEED_I} of the 7x7 axes (the kit's table point).  Aim: "
         f"our worst data->output rise <= {SPEED_RATIO:g} x the counterpart's worst arc (largest "
         "cell_rise or cell_fall of its kit Liberty at the same point) and our largest data-pin "
         "Liberty capacitance <= the counterpart's least input-pin capacitance (the strict "
         "choice).", "",
         "| " + " | ".join(SPEED_HEAD) + " |", "|" + "---|" * len(SPEED_HEAD)]
    for c, a in rows:
        o, k = a["ours"], a["kit"]
        w = k["worst"]
        L.append("| " + " | ".join([
            f"`{c.name}`", a["corner"], k["cell"],
            f"{_ns(o['worst'])} ({o['worst_pin']}"
            + (")" if len(c.outputs) == 1 else f" -> {o['worst_out']})"),
            f"{_ns(o['clk_rise'])} / {_ns(o['clk_fall'])}",
            f"{_ns(w['delay'])} ({w['related_pin']} {w['edge']}, "
            f"{'when ' + w['when'] if w['when'] else 'no when'})",
            f"{a['ratio']:.3f}", f"{_ff(o['cap'])} ({o['cap_pin']})", f"{_ff(k['cap'])} ({k['cap_pin']})",
            f"{o['area']:.4f} / {k['area']:.4f}", f"{o['leak'] * 1e12:.1f} / {k['leak'] * 1e12:.1f}",
            verdict_text(a, c)]) + " |")
    return "\n".join(L) + "\n"


def speed_verdicts(text: str) -> dict:
    """{(cell, corner): 'met' | 'not met'} read from the table of a reports/speed.md text."""
    rows = [l for l in text.splitlines() if l.strip().startswith("|")]
    head = None
    out = {}
    for l in rows:
        cols = [x.strip() for x in l.strip().strip("|").split("|")]
        if head is None:
            if "cell" in cols and "corner" in cols and "verdict" in cols:
                head = cols
            continue
        if set("".join(cols)) <= set("-: "):
            continue
        r = dict(zip(head, cols))
        v = r["verdict"]
        verdict = "not met" if v.startswith("not met") else "met" if v == "met" else None
        if verdict is None:
            raise RuntimeError(f"speed table: verdict {v!r} is neither 'met' nor 'not met...'")
        out[(r["cell"].strip("`"), r["corner"])] = verdict
    if head is None or not out:
        raise RuntimeError("speed table: no table with cell, corner and verdict columns")
    return out


def unmet_disagreements(speed_text: str, unmet_text: str) -> list[str]:
    """Where UNMET.md disagrees with reports/speed.md: a cell not met at some corner needs an
    UNMET row (a table line) naming the cell and the words 'speed aim'; a cell met at every
    corner must have no such row.  [] when they agree."""
    v = speed_verdicts(speed_text)
    rows = [l for l in unmet_text.splitlines() if l.strip().startswith("|")]
    problems = []
    for cell in sorted({c for c, _ in v}):
        pat = re.compile(rf"(?<![A-Za-z0-9_]){re.escape(cell)}(?![A-Za-z0-9_])")
        named = [l for l in rows if pat.search(l) and re.search(r"speed\s+aim", l, re.I)]
        bad = sorted(k for (c, k), x in v.items() if c == cell and x == "not met")
        if bad and not named:
            problems.append(f"{cell}: speed aim not met at {', '.join(bad)}, no UNMET row names it")
        if not bad and named:
            problems.append(f"{cell}: speed aim met at every corner, but UNMET holds: {named[0].strip()}")
    return problems


def state_text(st: dict) -> str:
    on = [p for p, b in st.items() if b]
    off = [p for p, b in st.items() if not b]
    return " ".join(x for x in ("=".join(on) + "=1" if on else "", "=".join(off) + "=0" if off else "") if x)


def report(c, char_dir: Path, corners: list[str], aims: list[dict] | None = None) -> str:
    """The comparison report: first the speed aim (aims: speed_aim of each corner, computed
    here when not given), then the closest arcs side by side."""
    if aims is None:
        aims = [speed_aim(c, char_dir, cn) for cn in corners]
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
    y0 = c.outputs[0]                    # ours_pin -> the first output is the compared arc
    rc0 = c.rail_cell(y0)
    side = state_text(rc0.data_arc_state(o_pin))
    if len(c.outputs) == 1:
        kind = (f"footed domino cell ({y0} = {rc0.function}) whose {y0} rises in evaluation "
                f"(data or {c.clock}) and falls only on the {c.clock} fall (precharge)")
    else:
        kind = (f"footed dual-rail domino cell ("
                + "; ".join(f"{rc.output} = {rc.function}" for rc in c.rail_cells())
                + f") whose outputs rise in evaluation (data or {c.clock}) and fall only on the "
                f"{c.clock} fall (precharge); its arcs below are those to {y0}, the first output")
    L = [f"# {c.name} beside the kit's {kit}", "",
         f"Made by `make compare` (`{SPEED_CMD}`).",
         f"Commit: {commit_label()}.", ""]
    L += speed_report(c, aims)
    L += ["## The closest arcs side by side (reported, not gated)", "",
         f"The two cells differ in kind: {kit} is a static cell ({ko} = {kit_fn}); {c.name} is a "
         f"{kind}.  The closest arcs "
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
        L += [f"### {cn}: input slew {s:g} ns, load {l:g} pF", "",
              f"| figure | {c.name} (our characterisation of the extracted netlist, the numbers of "
              f"our Liberty) | {kit}, kit Liberty | {kit}, our ngspice run of the kit spice netlist |",
              "|---|---|---|---|",
              f"| data in rises -> output (ours: {o_pin} rise, {y0} rise, {side}; kit: "
              f"{k_pin} rise, {ko} {e_in}, {static}) | {o['data_rise'] * 1e9:.4f} ns | "
              f"{rows_first[SLEW_I][LOAD_I]:.4f} ns | {ks['rise_in'] * 1e9:.4f} ns |",
              f"| kit: {k_pin} fall -> {ko} {e_other} ({static}) | - | "
              f"{rows_other[SLEW_I][LOAD_I]:.4f} ns | {ks['fall_in'] * 1e9:.4f} ns |",
              f"| {c.clock} rise -> {y0} rise (evaluation) | {o['clk_rise'] * 1e9:.4f} ns | - | - |",
              f"| {c.clock} fall -> {y0} fall (precharge) | {o['clk_fall'] * 1e9:.4f} ns | - | - |",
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
    rows = []
    for n in a.cell or cell_names():
        c = load_cell(n)
        if not c.counterpart:
            print(f"{n}: no counterpart in its description, no comparison")
            continue
        aims = [speed_aim(c, Path(a.char), cn) for cn in corners]
        rows += [(c, x) for x in aims]
        out = Path(a.out_dir) / f"{n}_compare.md"
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(report(c, Path(a.char), corners, aims))
        print(f"wrote {out}")
    if a.cell:
        print("--cell given: the library summary speed.md is not rewritten (it holds every cell)")
    elif rows:
        out = Path(a.out_dir) / "speed.md"
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(speed_summary(rows))
        print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

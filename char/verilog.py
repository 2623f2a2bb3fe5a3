"""Write build/verilog/idom.v: the functional model of every cell of cells/list.txt with a
specify block whose delays come from the typ Liberty file.

    python -m char.verilog [--lib build/lib/<library>_<typ corner>.lib] [--out build/verilog/idom.v]

Delays: the table value at the middle slew index and the middle load index (index 3 of 0..6)
of each arc, for every output (clock => each output, posedge pin => (output +: pin) for every
data arc of that output's rail); setup/hold: the entry at index 1 of 0..3 for both slews of each constraint
table.  Values are in ns (`timescale 1ns/1ps).  Pins and arcs come from each cell's
description; its model is cells/<cell>/<cell>.v.  A flop (kind static_dff) has its own
specify block in its model (arcs and checks with zero values and a notifier): it is replaced
by one with the Liberty file's values (seq_specify): posedge clock => (output +: data pin) at
index 3,3, $setuphold of each data edge at index 1,1 of its setup_rising / hold_rising
tables, $width of the high and the low pulse at index 1 of min_pulse_width.
"""
from __future__ import annotations

import argparse
import os
import re
import sys
from pathlib import Path

from cells.describe import ROW_KINDS, SEQ_KINDS, cell_names, load as load_cell
from char.liberty import LIBNAME
from char.liberty_parse import parse_file, table

TYP = "typ_1p20V_25C"      # the corner whose delays go into the specify blocks


def data_pins(c) -> list[str]:
    """Data pins with an arc to some output, in the order of the rails' data_arcs."""
    out = []
    for rc in c.rail_cells():
        out += [p for p in rc.data_arc_pins if p not in out]
    return out


def arc_tables(lib, c) -> dict:
    """From the Liberty group tree: {"slew", "load", "arcs": {output: {related pin: {kind:
    rows}}}, "con": {pin: {timing_type: (i1, i2, rows)}}} of cell c."""
    cell = lib.one("cell", c.name)
    out = {"slew": None, "load": None, "arcs": {}, "con": {}}
    for o in c.outputs:
        y = cell.one("pin", o)
        arcs = out["arcs"].setdefault(o, {})
        for t in y.find("timing"):
            rp = t.attrs["related_pin"]
            for kind in ("cell_rise", "cell_fall"):
                g = t.find(kind)
                if g:
                    i1, i2, rows = table(g[0])
                    out["slew"], out["load"] = i1, i2
                    arcs.setdefault(rp, {})[kind] = rows
    for pin in data_pins(c):
        p = cell.one("pin", pin)
        for t in p.find("timing"):
            i1, i2, rows = table(t.one("rise_constraint"))
            out["con"].setdefault(pin, {})[t.attrs["timing_type"]] = (i1, i2, rows)
    return out


def specify(lib, c, lib_label: str) -> str:
    a = arc_tables(lib, c)
    si, li = 3, 3
    s, l = a["slew"][si], a["load"][li]
    pins = data_pins(c)
    L = [f"  // delays (ns) from {lib_label}: table value at input slew {s:g} ns and load {l:g} pF",
         f"  // (index_1[{si}], index_2[{li}], counting from 0)."]
    if c.constraint_kinds:
        c1 = a["con"][pins[0]][c.constraint_kinds[0]]
        L += [f"  // setup/hold: constraint table value at data slew {c1[0][1]:g} ns and "
              f"{c.clock} slew {c1[1][1]:g} ns",
              "  // (index 1 of both, from 0)."]
    if len(c.outputs) == 1:
        L.append(f"  // Data inputs have rise-only arcs: {c.outputs[0]} falls only through "
                 f"{c.clock} (precharge).")
    else:
        L.append(f"  // Data inputs have rise-only arcs: {', '.join(c.outputs)} fall only through "
                 f"{c.clock} (precharge).")
    L += ["  // Icarus Verilog ignores $setuphold (it warns that timing checks are not supported).",
          "  specify"]
    for rc in c.rail_cells():
        o = rc.output
        clk = a["arcs"][o][c.clock]
        L.append(f"    ({c.clock} => {o}) = ({clk['cell_rise'][si][li]:.4f}, "
                 f"{clk['cell_fall'][si][li]:.4f});")
        for pin in rc.data_arc_pins:
            r = a["arcs"][o][pin]["cell_rise"][si][li]
            L.append(f"    (posedge {pin} => ({o} +: {pin})) = ({r:.4f}, 0);")
    kinds = c.constraint_kinds
    for pin in pins:
        con = a["con"][pin]
        v = {k: con[k][2][1][1] for k in kinds}
        if "setup_falling" in v and "hold_falling" in v:
            L.append(f"    $setuphold(negedge {c.clock}, posedge {pin}, {v['setup_falling']:.4f}, "
                     f"{v['hold_falling']:.4f});")
        elif "setup_falling" in v:
            L.append(f"    $setup(posedge {pin}, negedge {c.clock}, {v['setup_falling']:.4f});")
        elif "hold_falling" in v:
            L.append(f"    $hold(negedge {c.clock}, posedge {pin}, {v['hold_falling']:.4f});")
    L.append("  endspecify")
    return "\n".join(L)


# -- flops (kind static_dff) -------------------------------------------------------------------
SEQ_DELAY_I = 3     # clock -> output delays: the table entry at index 3,3, as the domino arcs
SEQ_CON_I = 1       # setup/hold: index 1 of both slews; pulse widths: index 1 of the clock slew


def seq_tables(lib, c) -> dict:
    """A flop's tables from the Liberty group tree: the output's rising_edge arc, the data
    pin's setup_rising / hold_rising (rise_constraint and fall_constraint) and the clock's
    min_pulse_width (rise_constraint: high, fall_constraint: low).  A missing one raises."""
    cell = lib.one("cell", c.name)
    d = c.inputs[0]
    out = {"con": {}}
    arcs = [t for t in cell.one("pin", c.output).find("timing")
            if t.attrs.get("timing_type") == "rising_edge" and t.attrs.get("related_pin") == c.clock]
    if len(arcs) != 1:
        raise ValueError(f"{c.name}: {len(arcs)} rising_edge arcs from {c.clock} in the Liberty file")
    for kind in ("cell_rise", "cell_fall"):
        out["slew"], out["load"], out[kind] = table(arcs[0].one(kind))
    for t in cell.one("pin", d).find("timing"):
        tt = t.attrs.get("timing_type")
        if tt in ("setup_rising", "hold_rising") and t.attrs.get("related_pin") == c.clock:
            if tt in out["con"]:
                raise ValueError(f"{c.name}: two {tt} groups on {d}")
            out["con"][tt] = {k: table(t.one(k)) for k in ("rise_constraint", "fall_constraint")}
    for tt in ("setup_rising", "hold_rising"):
        if tt not in out["con"]:
            raise ValueError(f"{c.name}: no {tt} group on {d} in the Liberty file")
    mpw = [t for t in cell.one("pin", c.clock).find("timing")
           if t.attrs.get("timing_type") == "min_pulse_width"]
    if len(mpw) != 1:
        raise ValueError(f"{c.name}: {len(mpw)} min_pulse_width groups on {c.clock}")
    out["mpw"] = {k: table(mpw[0].one(k)) for k in ("rise_constraint", "fall_constraint")}
    return out


def notifier(src: str, path) -> str:
    """The notifier register of a flop model's specify block (the last argument of its timing
    checks); a model without one, or with two, is refused."""
    m = re.search(r"^\s*specify\b(.*?)^\s*endspecify\b", src, re.S | re.M)
    if not m:
        raise ValueError(f"{path}: a flop model needs a specify block (its checks' notifier)")
    names = set(re.findall(r"\$(?:setuphold|width)\s*\([^;]*,\s*([A-Za-z_][A-Za-z0-9_]*)\s*\)\s*;",
                           m.group(1)))
    if len(names) != 1:
        raise ValueError(f"{path}: the timing checks of the specify block name the notifiers "
                         f"{sorted(names)}, not one")
    return names.pop()


def seq_specify(lib, c, lib_label: str, note: str) -> str:
    """The specify block of a flop from the Liberty file: the edge arc clock -> output with
    the output following the data pin (rise, fall), setup/hold of each data edge, the clock's
    high and low widths, every check toggling the model's notifier ``note``."""
    a = seq_tables(lib, c)
    d, k, o = c.inputs[0], c.clock, c.output
    i, j = SEQ_DELAY_I, SEQ_CON_I
    r, f = a["cell_rise"][i][i], a["cell_fall"][i][i]
    con = a["con"]
    c1, c2, _ = con["setup_rising"]["rise_constraint"]
    m1 = a["mpw"]["rise_constraint"][0]
    wh, wl = a["mpw"]["rise_constraint"][2][0][j], a["mpw"]["fall_constraint"][2][0][j]
    L = [f"  // delays (ns) from {lib_label}: table value at input slew {a['slew'][i]:g} ns and "
         f"load {a['load'][i]:g} pF",
         f"  // (index_1[{i}], index_2[{i}], counting from 0).",
         f"  // setup/hold: constraint table value at data slew {c1[j]:g} ns and {k} slew "
         f"{c2[j]:g} ns",
         f"  // (index {j} of both, from 0); widths: min_pulse_width at {k} slew {m1[j]:g} ns "
         f"(index {j}).",
         "  // Icarus Verilog ignores $setuphold and $width (it warns that timing checks are not "
         "supported).",
         "  specify",
         f"    (posedge {k} => ({o} +: {d})) = ({r:.4f}, {f:.4f});"]
    for edge, kk in (("posedge", "rise_constraint"), ("negedge", "fall_constraint")):
        su, ho = con["setup_rising"][kk][2][j][j], con["hold_rising"][kk][2][j][j]
        L.append(f"    $setuphold(posedge {k}, {edge} {d}, {su:.4f}, {ho:.4f}, {note});")
    L += [f"    $width(posedge {k}, {wh:.4f}, 0, {note});",
          f"    $width(negedge {k}, {wl:.4f}, 0, {note});",
          "  endspecify"]
    return "\n".join(L)


def model(c, lib, lib_label: str) -> str:
    src = c.verilog.read_text()
    if src.count("endmodule") != 1 or f"module {c.name}" not in src:
        raise ValueError(f"{c.verilog}: expected one module {c.name}")
    if c.kind in SEQ_KINDS:
        # the model's own specify block (its arcs and checks, values 0) gives way to the one
        # with the Liberty file's values
        block = re.compile(r"^[ \t]*specify\b.*?^[ \t]*endspecify[ \t]*$", re.S | re.M)
        if len(block.findall(src)) != 1:
            raise ValueError(f"{c.verilog}: a flop model needs exactly one specify block")
        text = seq_specify(lib, c, lib_label, notifier(src, c.verilog))
        return block.sub(lambda m: text, src, count=1)
    return src.replace("endmodule", specify(lib, c, lib_label) + "\nendmodule", 1)


def write(cells: list, lib_path: Path, lib_label: str) -> str:
    lib = parse_file(lib_path)
    head = ("// idom library: Verilog models with timing (written by char/verilog.py).\n"
            f"// Functional parts: cells/<cell>/<cell>.v of "
            f"{', '.join(c.name for c in cells)}; delays: {lib_label}.\n")
    return head + "\n".join(model(c, lib, lib_label) for c in cells)


def main(argv=None) -> int:
    root = Path(__file__).resolve().parent.parent
    build = Path(os.environ.get("IDOM_BUILD", root / "build"))
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--lib", default=str(build / "lib" / f"{LIBNAME}_{TYP}.lib"))
    ap.add_argument("--out", default=str(build / "verilog" / "idom.v"))
    a = ap.parse_args(argv)
    cells = [load_cell(n) for n in cell_names(kinds=ROW_KINDS + SEQ_KINDS)]
    text = write(cells, Path(a.lib), Path(a.lib).name)
    out = Path(a.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

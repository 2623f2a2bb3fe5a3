"""Write build/verilog/idom.v: the functional model of every cell of cells/list.txt with a
specify block whose delays come from the typ Liberty file.

    python -m char.verilog [--lib build/lib/<library>_<typ corner>.lib] [--out build/verilog/idom.v]

Delays: the table value at the middle slew index and the middle load index (index 3 of 0..6)
of each arc, for every output (clock => each output, posedge pin => (output +: pin) for every
data arc of that output's rail); setup/hold: the entry at index 1 of 0..3 for both slews of each constraint
table.  Values are in ns (`timescale 1ns/1ps).  Pins and arcs come from each cell's
description; its model is cells/<cell>/<cell>.v.
"""
from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

from cells.describe import cell_names, load as load_cell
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


def model(c, lib, lib_label: str) -> str:
    src = c.verilog.read_text()
    if src.count("endmodule") != 1 or f"module {c.name}" not in src:
        raise ValueError(f"{c.verilog}: expected one module {c.name}")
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
    cells = [load_cell(n) for n in cell_names()]
    text = write(cells, Path(a.lib), Path(a.lib).name)
    out = Path(a.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

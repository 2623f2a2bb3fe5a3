"""Write build/verilog/idom.v: the functional model of each cell with a specify block whose
delays come from the typ Liberty file.

    python -m char.verilog [--lib build/lib/idom_typ_1p20V_25C.lib] [--out build/verilog/idom.v]

Delays: the table value at the middle slew index and the middle load index (index 3 of 0..6)
of each arc; setup/hold: the entry at index 1 of 0..3 for both slews of each constraint
table.  Values are in ns (`timescale 1ns/1ps).
"""
from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

from char.liberty_parse import parse_file, table

CELL = "idom_ao32_1"
DATA = ["A1", "A2", "A3", "B1", "B2"]


def arc_tables(lib_path: Path) -> dict:
    lib = parse_file(lib_path)
    cell = lib.one("cell", CELL)
    y = cell.one("pin", "Y")
    out = {"slew": None, "load": None, "arcs": {}, "con": {}}
    for t in y.find("timing"):
        rp = t.attrs["related_pin"]
        for kind in ("cell_rise", "cell_fall"):
            g = t.find(kind)
            if g:
                i1, i2, rows = table(g[0])
                out["slew"], out["load"] = i1, i2
                out["arcs"].setdefault(rp, {})[kind] = rows
    for pin in DATA:
        p = cell.one("pin", pin)
        for t in p.find("timing"):
            i1, i2, rows = table(t.one("rise_constraint"))
            out["con"].setdefault(pin, {})[t.attrs["timing_type"]] = (i1, i2, rows)
    return out


def specify(lib_path: Path, lib_label: str) -> str:
    a = arc_tables(lib_path)
    si, li = 3, 3
    s, l = a["slew"][si], a["load"][li]
    c1 = a["con"][DATA[0]]["setup_falling"]
    L = [f"  // delays (ns) from {lib_label}: table value at input slew {s:g} ns and load {l:g} pF",
         f"  // (index_1[{si}], index_2[{li}], counting from 0); setup/hold: constraint table value",
         f"  // at data slew {c1[0][1]:g} ns and CLK slew {c1[1][1]:g} ns (index 1 of both, from 0).",
         "  // Data inputs have rise-only arcs: Y falls only through CLK (precharge).",
         "  // Icarus Verilog ignores $setuphold (it warns that timing checks are not supported).",
         "  specify"]
    clk = a["arcs"]["CLK"]
    L.append(f"    (CLK => Y) = ({clk['cell_rise'][si][li]:.4f}, {clk['cell_fall'][si][li]:.4f});")
    for pin in DATA:
        r = a["arcs"][pin]["cell_rise"][si][li]
        L.append(f"    (posedge {pin} => (Y +: {pin})) = ({r:.4f}, 0);")
    for pin in DATA:
        c = a["con"][pin]
        su = c["setup_falling"][2][1][1]
        ho = c["hold_falling"][2][1][1]
        L.append(f"    $setuphold(negedge CLK, posedge {pin}, {su:.4f}, {ho:.4f});")
    L.append("  endspecify")
    return "\n".join(L)


def write(model_v: Path, lib_path: Path, lib_label: str) -> str:
    src = model_v.read_text()
    if src.count("endmodule") != 1 or f"module {CELL}" not in src:
        raise ValueError(f"{model_v}: expected one module {CELL}")
    spec = specify(lib_path, lib_label)
    body = src.replace("endmodule", spec + "\nendmodule", 1)
    head = ("// idom library: Verilog models with timing (written by char/verilog.py).\n"
            f"// Functional part: cells/{CELL}/{CELL}.v; delays: {lib_label}.\n")
    return head + body


def main(argv=None) -> int:
    root = Path(__file__).resolve().parent.parent
    build = Path(os.environ.get("IDOM_BUILD", root / "build"))
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--lib", default=str(build / "lib" / "idom_typ_1p20V_25C.lib"))
    ap.add_argument("--model", default=str(root / "cells" / CELL / f"{CELL}.v"))
    ap.add_argument("--out", default=str(build / "verilog" / "idom.v"))
    a = ap.parse_args(argv)
    text = write(Path(a.model), Path(a.lib), "idom_typ_1p20V_25C.lib")
    out = Path(a.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

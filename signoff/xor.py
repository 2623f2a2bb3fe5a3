"""XOR of our cell against every kit standard cell: our layout must not be a copy of a kit cell.

``xor_against_kit(gds, cell, kit_gds=None) -> XorResult``: for every cell of the kit's
sg13g2_stdcell GDS (all of them, not only the ones of the same size), the flattened, merged
shapes of Activ (1/0), GatPoly (5/0) and Metal1 (8/0) of both cells are XORed after aligning
the lower-left corners of their prBoundaries (189/4). A kit cell is "equal" when the XOR is
empty on all three layers. ``ok`` is True when no kit cell is equal and at least one kit cell
was compared. The check can say "equal": XOR of a kit cell against the kit finds that cell.
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from signoff import kit

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0)}
BOUNDARY = (189, 4)


@dataclass
class XorResult:
    ok: bool
    reason: str
    equal_to: list = field(default_factory=list)
    compared: int = 0
    rows: list = field(default_factory=list)  # (kit cell, same size, {layer: xor area in nm^2})

    def __bool__(self) -> bool:
        raise TypeError("use XorResult.ok")


def _shapes(layout: db.Layout, cell: db.Cell) -> tuple[db.Box, dict[str, db.Region]]:
    bli = layout.find_layer(*BOUNDARY)
    if bli is None or db.Region(cell.begin_shapes_rec(bli)).is_empty():
        raise ValueError(f"{cell.name}: no prBoundary (189/4)")
    bnd = db.Region(cell.begin_shapes_rec(bli)).bbox()
    scale = db.ICplxTrans(layout.dbu / 0.001) * db.ICplxTrans(db.Trans(-bnd.left, -bnd.bottom))
    out = {}
    for name, ld in LAYERS.items():
        li = layout.find_layer(*ld)
        r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))
        out[name] = r.transformed(scale).merged()
    return bnd.transformed(scale), out


def xor_areas(a: dict[str, db.Region], b: dict[str, db.Region]) -> dict[str, int]:
    return {name: (a[name] ^ b[name]).area() for name in LAYERS}


def xor_against_kit(gds, cell: str, kit_gds=None) -> XorResult:
    try:
        ours = db.Layout()
        ours.read(str(gds))
        if not ours.has_cell(cell):
            return XorResult(False, f"{gds} has no cell {cell}")
        our_box, our_shapes = _shapes(ours, ours.cell(cell))
        if all(r.is_empty() for r in our_shapes.values()):
            return XorResult(False, f"{cell}: no Activ, GatPoly or Metal1 shapes to compare")
        kl = db.Layout()
        kl.read(str(kit_gds or kit.stdcell_gds()))
    except (RuntimeError, ValueError, kit.KitError) as e:
        return XorResult(False, f"XOR cannot run: {e}")
    res = XorResult(ok=False, reason="")
    for kc in sorted(kl.each_cell(), key=lambda c: c.name):
        if not kc.is_top() or kl.find_layer(*BOUNDARY) is None:
            continue
        try:
            kbox, kshapes = _shapes(kl, kc)
        except ValueError:
            continue  # a kit cell without a prBoundary is not a standard cell
        areas = xor_areas(our_shapes, kshapes)
        same = kbox.width() == our_box.width() and kbox.height() == our_box.height()
        res.rows.append((kc.name, same, areas))
        res.compared += 1
        if all(v == 0 for v in areas.values()):
            res.equal_to.append(kc.name)
    if res.compared == 0:
        res.reason = "no kit cell was compared"
    elif res.equal_to:
        res.reason = f"{cell} equals kit cell(s) {res.equal_to} on Activ, GatPoly and Metal1"
    else:
        res.ok = True
        same = sum(1 for r in res.rows if r[1])
        res.reason = f"{cell} differs from all {res.compared} kit cells ({same} of the same size)"
    return res


def report(res: XorResult, cell: str) -> str:
    lines = [f"# XOR of {cell} against the kit's standard cells (Activ, GatPoly, Metal1; origins aligned)",
             f"verdict: {'PASS' if res.ok else 'FAIL'}: {res.reason}",
             "kit_cell same_size xor_area_um2(Activ GatPoly Metal1) result"]
    for name, same, areas in res.rows:
        eq = all(v == 0 for v in areas.values())
        a = " ".join(f"{areas[k] / 1e6:.4f}" for k in LAYERS)
        lines.append(f"{name} {'yes' if same else 'no'} {a} {'EQUAL' if eq else 'differs'}")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("cell")
    ap.add_argument("report")
    ap.add_argument("--verdict", help="write the verdict as JSON to this file")
    a = ap.parse_args(argv)
    res = xor_against_kit(a.gds, a.cell)
    Path(a.report).parent.mkdir(parents=True, exist_ok=True)
    Path(a.report).write_text(report(res, a.cell))
    print(f"XOR {'PASS' if res.ok else 'FAIL'} {a.cell}: {res.reason}")
    if a.verdict:
        kit.write_verdict(a.verdict, "xor", a.cell, res.ok, res.reason)
    return 0 if res.ok else 1


if __name__ == "__main__":
    sys.exit(main())

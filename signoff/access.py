"""Pin access: every signal pin of a cell reached from the routing layers of the slice template.

The slice template puts the bit lines on Metal2 and the clock spine on Metal3. The pins come
from the cell's description (cells.describe.load(cell)): its signal ports, its clock, its
supplies. This gate builds, from a cell's layout, a copy in which
  * every data input and each output is reached by a Metal2 line (width Mn.a, vertical, over
    the full cell height) through a Via1 on its pin;
  * the clock pin is reached by a Metal3 spine (width Mn.a, horizontal, over the full cell
    width) through a stacked Via1 - Metal2 pad - Via2 on its pin;
  * the signal labels sit on those Metal2 / Metal3 lines only (the cell's own Metal1 labels and
    pin shapes of the signal ports are removed), so a net gets its name only through the vias;
and writes it flat as ``<out_dir>/<cell>_access.gds`` (top ``<cell>_access``) with its
schematic ``<cell>_access.cdl`` (the cell's hand-written schematic under the new name).
The kit's DRC and LVS then run on it (signoff/area.mk): DRC clean shows that the access
shapes fit beside the cell's own, LVS match that each line reaches its pin.

Every size comes from pdk/rules.py. Each via sits at the centre of the pin shape (8/2) that
carries the pin's label; there the pin's Metal1 must enclose it by V1.c on every side and by
V1.c1 on two opposite sides (``landing_problem``); a pin without such a landing is an error
(AccessError) and no layout is written.
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

from cells.describe import Cell, DescriptionError, load
from pdk.rules import Rules, default_rules
from signoff import kit, lef


class AccessError(ValueError):
    pass


def _grid(v: int, g: int = 5) -> int:
    return int(round(v / g)) * g


def _up(v: int, g: int = 5) -> int:
    return -(-v // g) * g


def landing_problem(m1: db.Region, cx: int, cy: int, r: Rules) -> str | None:
    """None when a Via1 (V1.a square) centred at (cx, cy) lands on ``m1`` with V1.c on every
    side and V1.c1 on two opposite sides; else what is missing."""
    a, c, c1 = r.dbu("V1_a"), r.dbu("V1_c"), r.dbu("V1_c1")
    h = a // 2
    via = db.Box(cx - h, cy - h, cx - h + a, cy - h + a)
    m1 = m1.merged()
    if not (db.Region(via.enlarged(c, c)) - m1).is_empty():
        return f"Metal1 enclosure of Via1 below V1.c ({c} nm)"
    if (db.Region(via.enlarged(c1, c)) - m1).is_empty() or (db.Region(via.enlarged(c, c1)) - m1).is_empty():
        return None
    return f"no two opposite sides with the Metal1 endcap enclosure V1.c1 ({c1} nm)"


def build_access(cell_gds, cell: str, cell_cdl, out_dir, desc: Cell | None = None,
                 r: Rules | None = None) -> tuple[Path, Path]:
    """Write the access copy of ``cell`` and its schematic; returns (gds, cdl). ``desc``: the
    cell's description (default: cells.describe.load(cell)); its signal ports get the lines,
    its clock the Metal3 spine, its supplies keep their own pins."""
    r = r or default_rules()
    out = Path(out_dir)
    for stale in (out / f"{cell}_access.gds", out / f"{cell}_access.cdl"):
        stale.unlink(missing_ok=True)       # a failed build leaves nothing for DRC/LVS to pass on
    if desc is None:
        try:
            desc = load(cell)
        except DescriptionError as e:
            raise AccessError(f"{cell}: {e}") from None
    if desc.name != cell:
        raise AccessError(f"description of {desc.name} given for cell {cell}")
    clock = desc.clock
    if not Path(cell_gds).is_file():
        raise AccessError(f"layout missing: {cell_gds}")
    if not Path(cell_cdl).is_file():
        raise AccessError(f"schematic missing: {cell_cdl}")
    lay = lef.read_layout(cell_gds, cell)
    signals = list(desc.signals)
    if clock not in signals:
        raise AccessError(f"{cell}: clock pin {clock} is not a port")
    for p in signals:
        if p not in lay.pins:
            raise AccessError(f"{cell}: port {p} has no labelled pin shape")
    W, H = lay.boundary.width(), lay.boundary.height()
    va, v2a, m2w, mnc, vnc1 = r.dbu("V1_a"), r.dbu("Vn_a"), r.dbu("Mn_a"), r.dbu("Mn_c"), r.dbu("Vn_c1")
    line_w = max(m2w, va + 2 * mnc, v2a + 2 * mnc)
    line_w += line_w % 10                       # centred on a 5 nm grid
    pad_x = max(va, v2a) + 2 * vnc1             # Metal2 pad of the clock stack: Via2 endcaps
    pad_y = max(v2a + 2 * r.dbu("Vn_c"), _up(-(-round(r.um("Mn_d") * 1e6) // pad_x)))
    pad_y += pad_y % 10

    ly = db.Layout()
    ly.read(str(cell_gds))
    if ly.dbu != 0.001:
        raise AccessError(f"{cell_gds}: database unit {ly.dbu}, expected 0.001")
    src = ly.cell(cell)
    top = ly.create_cell(f"{cell}_access")
    top.copy_tree(src)
    top.flatten(True)
    for c in [c for c in ly.top_cells() if c.cell_index() != top.cell_index()]:
        ly.delete_cell_rec(c.cell_index())
    # signal labels and pin shapes of the cell go; supplies keep theirs
    ltext, lpin = ly.layer(*lef.LABEL), ly.layer(*lef.PIN)
    sig_pins = db.Region()
    for p in signals:
        sig_pins += lay.pins[p]
    for s in list(top.shapes(ltext).each()):
        if s.is_text() and s.text.string in signals:
            top.shapes(ltext).erase(s)
    rest = db.Region(top.shapes(lpin)) - sig_pins
    top.shapes(lpin).clear()
    top.shapes(lpin).insert(rest)

    L = {k: ly.layer(*r.kit_layer(*k)) for k in (("Via1", "drawing"), ("Metal2", "drawing"),
                                                 ("Metal2", "pin"), ("Metal2", "text"),
                                                 ("Via2", "drawing"), ("Metal3", "drawing"),
                                                 ("Metal3", "pin"), ("Metal3", "text"))}
    h = va // 2
    problems = []
    for p in signals:
        b = lay.pins[p].bbox()
        cx, cy = _grid((b.left + b.right) // 2), _grid((b.bottom + b.top) // 2)
        why = landing_problem(lay.pin_m1[p], cx, cy, r)
        if why:
            problems.append(f"{p}: {why} at ({cx}, {cy})")
            continue
        via = db.Box(cx - h, cy - h, cx - h + va, cy - h + va)
        top.shapes(L[("Via1", "drawing")]).insert(via)
        if p == clock:
            m2 = db.Box(cx - pad_x // 2, cy - pad_y // 2, cx + pad_x // 2, cy + pad_y // 2)
            m3 = db.Box(0, cy - line_w // 2, W, cy + line_w // 2)
            top.shapes(L[("Metal2", "drawing")]).insert(m2)
            h2 = v2a // 2
            top.shapes(L[("Via2", "drawing")]).insert(db.Box(cx - h2, cy - h2, cx - h2 + v2a, cy - h2 + v2a))
            top.shapes(L[("Metal3", "drawing")]).insert(m3)
            top.shapes(L[("Metal3", "pin")]).insert(m3)
            top.shapes(L[("Metal3", "text")]).insert(db.Text(p, db.Trans(db.Point(cx, cy))))
        else:
            m2 = db.Box(cx - line_w // 2, 0, cx + line_w // 2, H)
            top.shapes(L[("Metal2", "drawing")]).insert(m2)
            top.shapes(L[("Metal2", "pin")]).insert(m2)
            top.shapes(L[("Metal2", "text")]).insert(db.Text(p, db.Trans(db.Point(cx, cy))))
    if problems:
        raise AccessError(f"{cell}: no Via1 landing on " + "; ".join(problems))

    out.mkdir(parents=True, exist_ok=True)
    gds = out / f"{cell}_access.gds"
    opt = db.SaveLayoutOptions()
    opt.write_context_info = False
    ly.write(str(gds), opt)
    text = Path(cell_cdl).read_text()
    new, n = re.subn(rf"^(\.SUBCKT\s+){re.escape(cell)}(\s)", rf"\g<1>{cell}_access\g<2>", text,
                     flags=re.M | re.I)
    if n != 1:
        raise AccessError(f"{cell_cdl}: {n} .SUBCKT lines for {cell}, expected 1")
    cdl = out / f"{cell}_access.cdl"
    cdl.write_text(new)
    return gds, cdl


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cell_gds")
    ap.add_argument("cell")
    ap.add_argument("out_dir")
    ap.add_argument("--verdict", help="write the verdict of the landing check as JSON to this file")
    a = ap.parse_args(argv)
    try:
        desc = load(a.cell)
        gds, net = build_access(a.cell_gds, a.cell, desc.schematic, a.out_dir, desc)
        ok, reason = True, f"every signal pin has a Via1 landing; wrote {Path(gds).name}"
    except (AccessError, lef.LefError, DescriptionError) as e:
        gds = net = None
        ok, reason = False, str(e)
    print(f"ACCESS {'PASS' if ok else 'FAIL'} {a.cell}: {reason}")
    if a.verdict:
        kit.write_verdict(a.verdict, "access", f"{a.cell}_access", ok, reason,
                          gds=str(gds) if gds else None, cdl=str(net) if net else None)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())

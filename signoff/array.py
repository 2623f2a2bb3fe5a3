"""Abutment array: our cell in rows with kit cells on both sides, for DRC and parent-level LVS.

``build_array(cell_gds, cell, port_order, cell_cdl, out_dir)`` writes
``<out_dir>/<cell>_array.gds`` (top cell ``<cell>_array``) and ``<out_dir>/<cell>_array.cdl``.

Rows (kit row rules: every other row mirrored about the shared rail):
  * row 0, orientation N at y=0:   inv_1 | CELL | CELL flipped in x (FN) | a221oi_1
  * row 1, orientation FS, mirrored about y=3.78 (shares VDD with row 0):
                                   a221oi_1 | CELL | CELL | inv_1
  * row -1, orientation FS, mirrored about y=0 (shares VSS with row 0):
                                   inv_1 | CELL | a221oi_1
So our cell abuts itself (N|FN and FS|FS), kit cells on its left and right, and rows above and
below on both rails. Kit cells are read from the kit's GDS at build time (never committed).

Parent-level LVS: each instance pin gets a parent label ``<inst>_<pin>`` on Metal1 text
(8/25) at the child's own label position, and each rail gets a label. The two VSS rails (y=0
and y=7.56) are one net in the extracted layout (the taps join them through the common
p-substrate), so both carry the ground rail's label; the two power rails sit in separate
NWells and are separate nets: <power> (y=3.78, rows 0 and 1) and <power>_M1 (y=-3.78, row -1).
The rail names are the slice template's (pdk.template POWER / GROUND), which are the supply
ports of our cells (the description loader checks it) and of the kit's. The parent schematic
instantiates each cell by position: our cell with the port order of its description
(cells.describe.load(cell).port_order), kit cells with the order of their .SUBCKT line in the
kit CDL. A cell schematic whose .SUBCKT line lists two ports in the wrong order therefore
fails this LVS (it passes when the cell is the top).
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from cells.describe import load
from pdk.template import GROUND, POWER, template
from signoff import kit

_T = template()
ROW_H = _T.height        # nm, CoreSite height
SITE_W = _T.site         # nm
RAIL_HALF = _T.rail_w // 2
KIT_LEFT = "sg13g2_inv_1"
KIT_RIGHT = "sg13g2_a221oi_1"
# the parent net of the power rail of the row mirrored about the ground rail (its own NWell)
POWER_LOW = f"{POWER}_M1"
LABEL_LAYER = (8, 25)
PIN_LAYER = (8, 2)


@dataclass
class Placed:
    inst: str
    cell: str
    trans: db.Trans
    row_power: tuple[str, str]  # (power net, ground net) of this row


def subckt_ports(cdl_text: str, name: str) -> list[str]:
    """Port list of ``.SUBCKT name`` in a CDL text (with '+' continuation lines)."""
    lines = cdl_text.splitlines()
    for i, ln in enumerate(lines):
        toks = ln.split()
        if len(toks) >= 2 and toks[0].upper() == ".SUBCKT" and toks[1] == name:
            ports = toks[2:]
            j = i + 1
            while j < len(lines) and lines[j].startswith("+"):
                ports += lines[j][1:].split()
                j += 1
            return [p for p in ports if "=" not in p]
    raise KeyError(f".SUBCKT {name} not found")


def read_port_order(cell: str) -> list[str]:
    """The .SUBCKT port order of one of our cells, from its description."""
    return list(load(cell).port_order)


def _labels(layout: db.Layout, cell: db.Cell) -> dict[str, db.Point]:
    """Pin name -> label position of a cell (texts on 8/25 of the cell itself)."""
    li = layout.find_layer(*LABEL_LAYER)
    out: dict[str, db.Point] = {}
    if li is None:
        return out
    for it in cell.begin_shapes_rec(li):
        s = it.shape()
        if s.is_text():
            t = s.text.transformed(it.trans())
            out.setdefault(t.string, db.Point(t.x, t.y))
    return out


def _width(layout: db.Layout, cell: db.Cell) -> int:
    li = layout.find_layer(189, 4)
    if li is None:
        raise ValueError(f"{cell.name}: no prBoundary (189/4)")
    r = db.Region(cell.begin_shapes_rec(li))
    if r.is_empty():
        raise ValueError(f"{cell.name}: no prBoundary (189/4)")
    b = r.bbox()
    if b.left != 0 or b.bottom != 0 or b.height() != ROW_H:
        raise ValueError(f"{cell.name}: prBoundary {b} is not (0,0)-based and {ROW_H} nm high")
    return b.width()


def kit_layout_with(cell_gds, cell: str) -> db.Layout:
    """The kit's stdcell GDS and our cell's GDS read into one layout (1 nm database unit);
    refuses a kit cell of our cell's name and a GDS without the cell."""
    layout = db.Layout()
    layout.read(str(kit.stdcell_gds()))
    layout.dbu = 0.001
    if layout.has_cell(cell):
        raise ValueError(f"kit GDS already has a cell named {cell}")
    layout.read(str(cell_gds))
    if not layout.has_cell(cell):
        raise ValueError(f"{cell_gds} has no cell {cell}")
    return layout


def build_array(cell_gds, cell: str, port_order: list[str], cell_cdl, out_dir) -> tuple[Path, Path]:
    """Write the array GDS and its parent CDL; returns (gds path, cdl path)."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    top_name = f"{cell}_array"
    layout = kit_layout_with(cell_gds, cell)
    cells = {n: layout.cell(n) for n in (cell, KIT_LEFT, KIT_RIGHT)}
    widths = {n: _width(layout, c) for n, c in cells.items()}
    labels = {n: _labels(layout, c) for n, c in cells.items()}
    kit_cdl = kit.stdcell_cdl()
    kit_text = kit_cdl.read_text()
    ports = {cell: list(port_order),
             KIT_LEFT: subckt_ports(kit_text, KIT_LEFT),
             KIT_RIGHT: subckt_ports(kit_text, KIT_RIGHT)}
    for n in cells:
        missing = [p for p in ports[n] if p not in labels[n]]
        if missing:
            raise ValueError(f"{n}: no label for port(s) {missing}")

    top = layout.create_cell(top_name)
    placed: list[Placed] = []

    def row(names, y_mirror: int | None, power, prefix, flip_x=()):
        x = 0
        for k, n in enumerate(names):
            w = widths[n]
            fx = k in flip_x
            if y_mirror is None:  # N (or FN)
                t = db.Trans(db.Trans.M90, x + w, 0) if fx else db.Trans(x, 0)
            else:  # FS about the line y = y_mirror/2 ... i.e. y -> y_mirror - y
                t = db.Trans(db.Trans.R180, x + w, y_mirror) if fx else db.Trans(db.Trans.M0, x, y_mirror)
            placed.append(Placed(f"{prefix}{k}", n, t, power))
            x += w

    row([KIT_LEFT, cell, cell, KIT_RIGHT], None, (POWER, GROUND), "R0_", flip_x=(2,))
    row([KIT_RIGHT, cell, cell, KIT_LEFT], 2 * ROW_H, (POWER, GROUND), "R1_")
    row([KIT_LEFT, cell, KIT_RIGHT], 0, (POWER_LOW, GROUND), "RM1_")

    text_li = layout.layer(*LABEL_LAYER)
    for p in placed:
        top.insert(db.CellInstArray(cells[p.cell].cell_index(), p.trans))
        for pin in ports[p.cell]:
            if pin in (POWER, GROUND):
                continue
            pt = p.trans * labels[p.cell][pin]
            top.shapes(text_li).insert(db.Text(f"{p.inst}_{pin}", db.Trans(pt)))
    # rail labels, half a site from x = 0 on each rail (all rows start at x = 0)
    rails = [(GROUND, 0), (POWER, ROW_H), (GROUND, 2 * ROW_H), (POWER_LOW, -ROW_H)]
    for net, y in rails:
        top.shapes(text_li).insert(db.Text(net, db.Trans(db.Point(SITE_W // 2, y))))
    # keep only the array's tree
    for c in list(layout.top_cells()):
        if c.cell_index() != top.cell_index():
            c.prune_cell()
    gds = out_dir / f"{top_name}.gds"
    layout.write(str(gds))

    # parent schematic
    nets: list[str] = []
    inst_lines = []
    for p in placed:
        conn = []
        for pin in ports[p.cell]:
            if pin == POWER:
                net = p.row_power[0]
            elif pin == GROUND:
                net = p.row_power[1]
            else:
                net = f"{p.inst}_{pin}"
            conn.append(net)
            if net not in nets:
                nets.append(net)
        inst_lines.append(f"X{p.inst} {' '.join(conn)} {p.cell}")
    cdl = out_dir / f"{top_name}.cdl"
    body = [f"* {top_name}: parent schematic of the abutment array (written by signoff/array.py)",
            f".INCLUDE '{kit_cdl}'",
            f".INCLUDE '{Path(cell_cdl).resolve()}'",
            f".SUBCKT {top_name} " + " ".join(nets)]
    body += inst_lines + [".ENDS", ""]
    cdl.write_text("\n".join(body))
    return gds, cdl


@dataclass
class AbutResult:
    ok: bool
    reason: str
    instances: int = 0

    def __bool__(self) -> bool:
        raise TypeError("use AbutResult.ok")



def check_abutment(gds, top: str) -> AbutResult:
    """Geometric abutment check of a row array (the instances of ``top``), independent of DRC.

    * every instance's prBoundary (189/4) starts on the site grid: x multiple of 480 nm,
      y multiple of 3780 nm; rows at an even multiple are N/FN, at an odd multiple FS/S;
    * no two prBoundaries overlap, and each row's boundaries tile one gap-free rectangle;
    * on every row edge, the Metal1 rail of the flattened array spans exactly y = edge +- rail_w/2.
    A row moved by one 5 nm grid step breaks the grid and the rail width.
    """
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as e:
        return AbutResult(False, f"cannot read {gds}: {e}")
    if not layout.has_cell(top):
        return AbutResult(False, f"{gds} has no cell {top}")
    tc = layout.cell(top)
    bli = layout.find_layer(189, 4)
    m1 = layout.find_layer(8, 0)
    if bli is None or m1 is None:
        return AbutResult(False, "array has no prBoundary or Metal1 layer")
    problems = []
    boxes = []
    for inst in tc.each_inst():
        child = layout.cell(inst.cell_index)
        r = db.Region(child.begin_shapes_rec(bli))
        if r.is_empty():
            problems.append(f"{child.name}: no prBoundary")
            continue
        t = inst.trans
        b = r.bbox().transformed(t)
        boxes.append((child.name, b, t))
        if b.left % SITE_W or b.bottom % ROW_H or b.height() != ROW_H:
            problems.append(f"{child.name} at {b}: off the site grid")
            continue
        odd = (b.bottom // ROW_H) % 2 == 1
        vy = t * db.Vector(0, 1000)
        vx = t * db.Vector(1000, 0)
        if vx.y != 0 or (vy.y < 0) != odd:
            problems.append(f"{child.name} at {b}: orientation {t} wrong for its row")
    if not boxes:
        problems.append("array has no instances")
    for i in range(len(boxes)):
        for j in range(i + 1, len(boxes)):
            ov = boxes[i][1] & boxes[j][1]
            if not ov.empty() and ov.area() > 0:
                problems.append(f"{boxes[i][0]} and {boxes[j][0]} overlap by {ov}")
    rows: dict[int, db.Region] = {}
    for _, b, _ in boxes:
        rows.setdefault(b.bottom, db.Region()).insert(b)
    for y, reg in rows.items():
        merged = reg.merged()
        if merged.count() != 1 or not merged[0].is_box():
            problems.append(f"row at y={y} nm: boundaries leave a gap")
    flat = db.Region(tc.begin_shapes_rec(m1)).merged()
    for y0, reg in sorted(rows.items()):
        rb = reg.bbox()
        for y in (y0, y0 + ROW_H):
            h = RAIL_HALF
            full = db.Region(db.Box(rb.left, y - h, rb.right, y + h))
            if not (full - flat).is_empty():
                problems.append(f"rail at y={y} nm does not cover {rb.left}..{rb.right} x {y - h}..{y + h}")
            for lo, hi in ((y + h, y + h + 5), (y - h - 5, y - h)):
                strip = db.Region(db.Box(rb.left, lo, rb.right, hi))
                if (strip - flat).is_empty():
                    problems.append(f"rail at y={y} nm is wider than {2 * h} nm (Metal1 covers {lo}..{hi} along the row)")
    if problems:
        return AbutResult(False, "; ".join(problems[:8]), len(boxes))
    return AbutResult(True, f"{len(boxes)} instances abut on the site grid", len(boxes))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cell_gds")
    ap.add_argument("cell")
    ap.add_argument("out_dir")
    ap.add_argument("--cdl", help="cell schematic (default: the description's schematic)")
    ap.add_argument("--port-order", help="comma list (default: port_order of the cell's description)")
    ap.add_argument("--verdict", help="write the abutment check's verdict as JSON to this file")
    a = ap.parse_args(argv)
    cdl = Path(a.cdl) if a.cdl else load(a.cell).schematic
    order = a.port_order.split(",") if a.port_order else read_port_order(a.cell)
    gds, net = build_array(a.cell_gds, a.cell, order, cdl, a.out_dir)
    print(f"wrote {gds} and {net}")
    res = check_abutment(gds, f"{a.cell}_array")
    print(f"ABUTMENT {'PASS' if res.ok else 'FAIL'} {a.cell}_array: {res.reason}")
    if a.verdict:
        kit.write_verdict(a.verdict, "abutment", f"{a.cell}_array", res.ok, res.reason,
                          instances=res.instances, gds=str(gds), cdl=str(net))
    return 0 if res.ok else 1


if __name__ == "__main__":
    sys.exit(main())

"""Slice rows: [end-cap, slices, end-cap flipped], their slice-form schematics and parent CDL.

A slice is the slice form of a row cell (pcells.domino.cell_shapes(..., form="slice"): the row
form without its tap strips, GDS top cell ``cells.describe.slice_name(cell)``). Its bodies are
no supply: the PMOS bodies are the NWell, which runs through the whole row and is tied to the
power rail by the end-caps' ntap1 devices; the NMOS bodies are the substrate, tied to the ground
rail by their ptap1 devices.

``slice_cdl(cell)``: the slice form's schematic, derived from the cell's hand-written schematic
(cells/<cell>/<cell>.cdl, written from the circuit) by one rule: the subcircuit is renamed
``slice_name(cell)``, the template's body nets (pdk.template NWELL_BODY, SUB_BODY) are added
after its ports, and each MOS line's body terminal moves from the power rail (PMOS) or the
ground rail (NMOS) to the body net. No line is taken from a layout.

``build_row(cell, n, endcap, out_dir, ...)`` writes ``<out_dir>/<top>.gds`` (the end-cap at
x = 0, n slices in orientation N, the end-cap flipped (FN) at the right end; the kit's row
rules: one row, orientation N) and ``<out_dir>/<top>.cdl``, the parent schematic that
instantiates each by position: the end-caps with their description's port order, each slice
with the ports of its slice schematic. Parent labels: ``S<k>_<pin>`` on each slice pin (Metal1
text at the child's own label), and the two rails. The body nets of the row are inner nets of
the parent (the kit's LVS deck names no substrate net from a label, so they cannot be ports
of a layout top cell): LVS matches them by their connections.
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

from cells.describe import load, slice_name
from pdk.template import GROUND, NWELL_BODY, POWER, SUB_BODY, template
from signoff.array import LABEL_LAYER, _labels, _width, subckt_ports

MOS = {"sg13_lv_pmos": (POWER, NWELL_BODY), "sg13_lv_nmos": (GROUND, SUB_BODY)}


class SliceError(ValueError):
    """A schematic or layout the slice row cannot be made from."""


def slice_cdl_text(text: str, cell: str) -> str:
    """The slice form's schematic from the text of the cell's hand-written schematic."""
    lines = text.splitlines()
    out = [f"* {slice_name(cell)}: slice form of {cell} (no taps; bodies on {NWELL_BODY} / "
           f"{SUB_BODY}), derived by slices/row.py from cells/{cell}/{cell}.cdl",
           "* (subcircuit renamed, body nets added as ports, each MOS body moved to its body net)"]
    inside = found = False
    moved = 0
    i = 0
    while i < len(lines):
        ln = lines[i]
        toks = ln.split()
        if toks and toks[0].upper() == ".SUBCKT" and len(toks) > 1 and toks[1] == cell:
            ports = toks[2:]
            while i + 1 < len(lines) and lines[i + 1].startswith("+"):
                i += 1
                ports += lines[i][1:].split()
            for b in (NWELL_BODY, SUB_BODY):
                if b in ports:
                    raise SliceError(f"{cell}: schematic already has a port {b}")
            out.append(" ".join([".SUBCKT", slice_name(cell)] + ports + [NWELL_BODY, SUB_BODY]))
            inside = found = True
        elif inside and toks and toks[0].upper().startswith(".ENDS"):
            out.append(".ENDS")
            inside = False
        elif inside and toks and toks[0][0].upper() == "M":
            if len(toks) < 6 or toks[5] not in MOS:
                raise SliceError(f"{cell}: MOS line not understood: {ln!r}")
            rail, body = MOS[toks[5]]
            if toks[4] != rail:
                raise SliceError(f"{cell}: {toks[0]} has its body on {toks[4]}, not on {rail}")
            toks[4] = body
            out.append(" ".join(toks))
            moved += 1
        elif inside and toks and not toks[0].startswith("*") and not toks[0].startswith("."):
            raise SliceError(f"{cell}: schematic line not understood: {ln!r}")
        elif inside:
            out.append(ln)
        i += 1
    if not found:
        raise SliceError(f"{cell}: no .SUBCKT {cell} in its schematic")
    if inside:
        raise SliceError(f"{cell}: .SUBCKT {cell} has no .ENDS")
    if not moved:
        raise SliceError(f"{cell}: no MOS device in its schematic")
    return "\n".join(out) + "\n"


def _devices(text: str, name: str) -> list[tuple[str, list[str], list[str]]]:
    """(instance, nets, rest) of the two-terminal device lines (R...) of ``.SUBCKT name``;
    any other element line fails."""
    out = []
    inside = False
    for ln in text.splitlines():
        toks = ln.split()
        if not toks or toks[0].startswith("*"):
            continue
        if toks[0].upper() == ".SUBCKT":
            inside = len(toks) > 1 and toks[1] == name
            continue
        if toks[0].upper().startswith(".ENDS"):
            inside = False
            continue
        if inside:
            if toks[0][0].upper() != "R" or len(toks) < 4:
                raise SliceError(f"{name}: line not understood: {ln!r}")
            out.append((toks[0], toks[1:3], toks[3:]))
    if not out:
        raise SliceError(f"{name}: no device line in its schematic")
    return out


def slice_cdl(cell: str) -> str:
    return slice_cdl_text(load(cell).schematic.read_text(), cell)


def row_name(cell: str, n: int) -> str:
    return f"{cell}_row{n}"


def build_row(cell: str, n: int, endcap: str, slice_gds, endcap_gds, slice_cdl_file,
              out_dir, top: str | None = None) -> tuple[Path, Path]:
    """Write the row GDS and its parent schematic; returns (gds, cdl)."""
    if n < 1:
        raise SliceError(f"a slice row holds at least one slice, not {n}")
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    top = top or row_name(cell, n)
    sname = slice_name(cell)
    ec = load(endcap)
    layout = db.Layout()
    layout.dbu = 0.001
    layout.read(str(endcap_gds))
    layout.read(str(slice_gds))
    for nm in (sname, endcap):
        if not layout.has_cell(nm):
            raise SliceError(f"no cell {nm} in the GDS read")
    sc, ecc = layout.cell(sname), layout.cell(endcap)
    ws, we = _width(layout, sc), _width(layout, ecc)
    s_ports = subckt_ports(Path(slice_cdl_file).read_text(), sname)
    labels = _labels(layout, sc)
    missing = [p for p in s_ports if p not in labels and p not in (NWELL_BODY, SUB_BODY)]
    if missing:
        raise SliceError(f"{sname}: no label for port(s) {missing}")
    topc = layout.create_cell(top)
    text_li = layout.layer(*LABEL_LAYER)
    insts = []       # (instance name, cell, ports->nets)
    topc.insert(db.CellInstArray(ecc.cell_index(), db.Trans(0, 0)))
    rail = {POWER: POWER, GROUND: GROUND, NWELL_BODY: NWELL_BODY, SUB_BODY: SUB_BODY}
    insts.append(("E0", endcap, [rail[p] for p in ec.port_order]))
    x = we
    for k in range(1, n + 1):
        t = db.Trans(x, 0)
        topc.insert(db.CellInstArray(sc.cell_index(), t))
        nets = []
        for p in s_ports:
            if p in rail:
                nets.append(rail[p])
            else:
                net = f"S{k}_{p}"
                nets.append(net)
                topc.shapes(text_li).insert(db.Text(net, db.Trans(t * labels[p])))
        insts.append((f"S{k}", sname, nets))
        x += ws
    topc.insert(db.CellInstArray(ecc.cell_index(), db.Trans(db.Trans.M90, x + we, 0)))
    insts.append(("E1", endcap, [rail[p] for p in ec.port_order]))
    for net, y in ((GROUND, 0), (POWER, _row_height(layout, sc))):
        topc.shapes(text_li).insert(db.Text(net, db.Trans(db.Point(we // 2, y))))
    # the end-caps are flattened into the row: the kit's LVS deck makes the ntap1 marker from
    # the row's whole merged NWell, which in a hierarchical extraction lives in the parent, so
    # the n-taps' devices are extracted there; flattening the end-caps puts their p-taps there
    # too, and the end-cap schematics are flattened to match (KLayout's align step flattens a
    # schematic subcircuit that has no layout counterpart). The slices stay instances: their
    # schematics are compared as subcircuits, pins by position in the parent.
    for inst in list(topc.each_inst()):
        if inst.cell_index == ecc.cell_index():
            inst.flatten()
    for c in list(layout.top_cells()):
        if c.cell_index() != topc.cell_index():
            c.prune_cell()
    gds = out_dir / f"{top}.gds"
    layout.write(str(gds))
    ports = [POWER, GROUND]
    for _, _, nets in insts:
        ports += [q for q in nets if q not in ports and q not in (NWELL_BODY, SUB_BODY)]
    body = [f"* {top}: parent schematic of a slice row (written by slices/row.py)",
            f".INCLUDE '{Path(ec.schematic).resolve()}'",
            f".INCLUDE '{Path(slice_cdl_file).resolve()}'",
            f".SUBCKT {top} " + " ".join(ports)]
    body += [f"X{i} {' '.join(nets)} {c}" for i, c, nets in insts]
    body += [".ENDS", ""]
    cdl = out_dir / f"{top}.cdl"
    cdl.write_text("\n".join(body))
    return gds, cdl


def _row_height(layout, cell) -> int:
    li = layout.find_layer(189, 4)
    return db.Region(cell.begin_shapes_rec(li)).bbox().height()


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="slice-form schematic and slice rows")
    sub = ap.add_subparsers(dest="cmd", required=True)
    a1 = sub.add_parser("cdl", help="write the slice form's schematic of a row cell")
    a1.add_argument("cell")
    a1.add_argument("out")
    a2 = sub.add_parser("row", help="write a slice row GDS and its parent schematic")
    a2.add_argument("cell")
    a2.add_argument("n", type=int)
    a2.add_argument("--endcap", required=True)
    a2.add_argument("--slice-gds", required=True)
    a2.add_argument("--endcap-gds", required=True)
    a2.add_argument("--slice-cdl", required=True)
    a2.add_argument("--out-dir", required=True)
    a = ap.parse_args(argv)
    try:
        if a.cmd == "cdl":
            Path(a.out).parent.mkdir(parents=True, exist_ok=True)
            Path(a.out).write_text(slice_cdl(a.cell))
            print(f"wrote {a.out}")
        else:
            g, c = build_row(a.cell, a.n, a.endcap, a.slice_gds, a.endcap_gds, a.slice_cdl,
                             a.out_dir)
            print(f"wrote {g} and {c}")
    except (SliceError, OSError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())


def beside_kit_row(row_gds, row_top: str, cell: str, n: int, endcap: str, slice_cdl_file,
                   kit_cells: list[str], side: str, gap: int, out_dir,
                   top: str = "mixed") -> tuple[Path, Path]:
    """A slice row (``row_gds``/``row_top``, from build_row) beside a row of kit cells, for the
    template's rule that keeps the two NWells apart (pdk.template Template.kit_row_gap).

    The kit row (``kit_cells``, orientation N) stands at y = 0 from x = 0. The slice row is
    mirrored about the kit row's ``side`` edge ('ground': below it, 'power': above it) and
    moved ``gap`` whole rows away from it (0: the two rows share that rail); or, with side
    'end', it stands in the same row (orientation N) to the left of the kit cells, its end-cap
    ``gap`` sites from the first kit cell (0: they abut and share both rails; for
    Template.kit_end_gap). The slice row is flattened one
    level into the top (its end-caps' shapes and its slices as instances), its labels renamed
    ``SR_<label>``; the kit cells get parent labels ``K<k>_<pin>``; the kit row's rails are
    <power>/<ground>.

    The parent schematic instantiates the kit cells and the slice row's parts (end-caps and
    slices) by position. The substrate is one region under both rows and the kit cells' p-taps
    tie it to their ground rail, so the slice row's substrate body is the kit row's ground net;
    its NWell body is a net of its own (VPB), which holds only while the two NWells stay apart.
    Returns (gds, cdl)."""
    from signoff import kit as _kit
    if side not in ("power", "ground", "end"):
        raise SliceError(f"side {side!r} is not 'power', 'ground' or 'end'")
    gap_rows = gap
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    ly = db.Layout()
    ly.dbu = 0.001
    ly.read(str(_kit.stdcell_gds()))
    ly.read(str(row_gds))
    if not ly.has_cell(row_top):
        raise SliceError(f"{row_gds} has no cell {row_top}")
    rowc = ly.cell(row_top)
    h = _row_height(ly, ly.cell(slice_name(cell)))
    kit_text = _kit.stdcell_cdl().read_text()
    topc = ly.create_cell(top)
    text_li = ly.layer(*LABEL_LAYER)
    lines = []
    x = 0
    for k, kc in enumerate(kit_cells):
        c = ly.cell(kc)
        t = db.Trans(x, 0)
        topc.insert(db.CellInstArray(c.cell_index(), t))
        labs = _labels(ly, c)
        nets = []
        for p in subckt_ports(kit_text, kc):
            if p in (POWER, GROUND):
                nets.append(p)
            else:
                nets.append(f"K{k}_{p}")
                topc.shapes(text_li).insert(db.Text(f"K{k}_{p}", db.Trans(t * labs[p])))
        lines.append(f"XK{k} {' '.join(nets)} {kc}")
        x += _width(ly, c)
    for net, y in ((GROUND, 0), (POWER, h)):
        topc.shapes(text_li).insert(db.Text(net, db.Trans(db.Point(240, y))))
    # the slice row mirrored about the shared edge, gap_rows rows away
    if side == "ground":
        t = db.Trans(db.Trans.M0, 0, -gap_rows * h)
    elif side == "power":
        t = db.Trans(db.Trans.M0, 0, 2 * h + gap_rows * h)
    else:
        t = db.Trans(-(_width(ly, rowc) + gap * template().site), 0)
    inst = topc.insert(db.CellInstArray(rowc.cell_index(), t))
    # rename the row's own labels before flattening it into the top; a rail it shares with
    # the kit row keeps only the kit row's label
    shared = set() if gap_rows else ({GROUND} if side == "ground" else {POWER} if side == "power"
                                      else {POWER, GROUND})
    for sh in list(rowc.shapes(text_li).each()):
        if sh.is_text():
            if sh.text.string in shared:
                rowc.shapes(text_li).erase(sh)
                continue
            tx = sh.text
            tx.string = "SR_" + tx.string
            sh.text = tx
    inst.flatten(1)
    for c in list(ly.top_cells()):
        if c.cell_index() != topc.cell_index():
            c.prune_cell()
    gds = out_dir / f"{top}.gds"
    ly.write(str(gds))
    # parent schematic: the slice row's parts with its rails SR_<power>/SR_<ground>, except a
    # rail it shares with the kit row; its substrate body is the kit row's ground
    s_ports = subckt_ports(Path(slice_cdl_file).read_text(), slice_name(cell))
    ec = load(endcap)
    rail = {POWER: POWER if POWER in shared else "SR_" + POWER,
            GROUND: GROUND if GROUND in shared else "SR_" + GROUND,
            NWELL_BODY: NWELL_BODY, SUB_BODY: GROUND}
    # the end-caps' devices, written out with the row's nets: where the two rows share the
    # ground rail, the end-caps' p-taps merge with the kit row's under it and each ptap1 has
    # both terminals on the ground net; the kit's LVS deck drops such a device from the
    # layout's netlist, so a device whose terminals land on one net is left out here too
    ec_ports = subckt_ports(Path(ec.schematic).read_text(), endcap)
    for e in ("E0", "E1"):
        m = dict(zip(ec_ports, (rail[p] for p in ec_ports)))
        for dev in _devices(Path(ec.schematic).read_text(), endcap):
            nets = [m.get(q, f"{e}_{q}") for q in dev[1]]
            if len(set(nets)) > 1:
                lines.append(" ".join([f"{dev[0]}{e}"] + nets + dev[2]))
    for k in range(1, n + 1):
        nets = [rail[p] if p in rail else f"SR_S{k}_{p}" for p in s_ports]
        lines.append(f"XS{k} {' '.join(nets)} {slice_name(cell)}")
    ports = []
    for ln in lines:
        toks = ln.split()
        nets = toks[1:-1] if toks[0].startswith("X") else toks[1:3]
        for q in nets:
            if q not in ports and q != NWELL_BODY:
                ports.append(q)
    body = [f"* {top}: a slice row beside a kit row (written by slices/row.py beside_kit_row)",
            f".INCLUDE '{_kit.stdcell_cdl()}'",
            f".INCLUDE '{Path(ec.schematic).resolve()}'",
            f".INCLUDE '{Path(slice_cdl_file).resolve()}'",
            f".SUBCKT {top} " + " ".join(ports)] + lines + [".ENDS", ""]
    cdl = out_dir / f"{top}.cdl"
    cdl.write_text("\n".join(body))
    return gds, cdl

"""Kit-edge abutment array: one of our row cells beside one edge of every kit edge group.

``build(cell_gds, cell, groups, out_dir)`` writes ``<out_dir>/<cell>_kitedges.gds`` (top cell
``<cell>_kitedges``): three rows that alternate our cell and kit cells, ours first and last,

  * row ``N``       bottom y = 0, upright (our cell N or FN, kit cells N or FN);
  * row ``FS_above`` mirrored about the power rail at y = one row height (shared with row N);
  * row ``FS_below`` mirrored about the ground rail at y = 0 (shared with row N),

with the site grid and orientation conventions of signoff/array.py (a flipped instance is
mirrored about its own vertical centre line, so it keeps its place on the grid). Each of our
instances meets a kit edge on both sides. The kit cells are the representatives of the groups
of signoff/edges.py (the groups JSON); the sequence (``plan``) places them, flipped or not, so
that every pair (our edge L or R, kit edge group) occurs at least once; a kit cell's other edge
counts for its own group. The mirrored rows hold the same sequence reversed and mirrored in x,
which keeps every pair and puts other cells above and below each other across the rails.

``coverage(gds, top, cell, groups)`` reads the array back (instances sorted along each row; which
edge of each instance faces which is read from its transformation) and lists, per (our edge,
group, row), the first instance pair that covers it; ``check_coverage`` fails on any pair of
any group that is not covered. ``findings(lyrdb, coverage)`` puts each DRC item of the array's
report on the junction nearest to it (kit cell, kit edge, our edge, row, rule).

    python -m signoff.kit_array CELL_GDS CELL GROUPS_JSON OUT_DIR --verdict V --coverage C
        build, check abutment (signoff.array.check_abutment) and coverage, write both
    python -m signoff.kit_array --findings LYRDB --coverage C --out F
        DRC items per junction (after signoff.drc has run on the array)
    python -m signoff.kit_array --targets DIR
        the verdict files of every row cell (cells.describe.cell_names(kinds=LIB_ROW_KINDS)), for make
"""
from __future__ import annotations

import argparse
import json
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from cells.describe import LIB_ROW_KINDS, cell_names
from signoff import kit
from signoff.array import ROW_H, _width, check_abutment, kit_layout_with
from signoff.edges import SIDES, edge_group_map

ROWS = ("N", "FS_above", "FS_below")
# row name -> (bottom y of the row's boxes, y of the mirror line * 2 or None for upright)
_ROW_PLACE = {"N": (0, None), "FS_above": (ROW_H, 2 * ROW_H), "FS_below": (-ROW_H, 0)}


def _other(side: str) -> str:
    return "R" if side == "L" else "L"


@dataclass(frozen=True)
class Slot:
    """One instance of a row, left to right: a kit cell or ours, flipped in x or not."""
    cell: str
    ours: bool
    flip: bool


def plan(cell: str, groups: dict) -> list[Slot]:
    """Our cell and kit representatives, alternating, ours first and last, covering every
    (our edge, group) pair once. ``groups``: a result of signoff.edges.analyse."""
    gmap = edge_group_map(groups)
    need = {(s, g["id"]) for s in SIDES for g in groups["groups"]}
    reps: list[str] = []
    for g in groups["groups"]:
        c = g["rep"].split(":")[0]
        if c not in reps:
            reps.append(c)
    slots: list[Slot] = []
    x = "R"   # the edge of ours that faces the next kit cell: the first of ours is upright
    slots.append(Slot(cell, True, False))
    for kc in reps:
        a, b = gmap[f"{kc}:L"], gmap[f"{kc}:R"]
        while True:
            best = None
            for flip in (False, True):
                lf, rf = (b, a) if flip else (a, b)     # groups of the kit edges facing left / right
                for y in SIDES:                         # our edge facing the kit cell from its right
                    gain = {(x, lf), (y, rf)} & need
                    # ties: y == x, so that ours alternate N and FN along the row
                    score = (len(gain), y == x, not flip)
                    if gain and (best is None or score > best[0]):
                        best = (score, flip, y, gain)
            if best is None:
                break
            _, flip, y, gain = best
            need -= gain
            slots.append(Slot(kc, False, flip))
            # ours to the right: upright when its left edge faces the kit cell
            slots.append(Slot(cell, True, y == "R"))
            x = _other(y)
    if need:  # every group has a representative, so this cannot happen unless groups is damaged
        raise ValueError(f"plan leaves {len(need)} pairs uncovered: {sorted(need)[:4]}")
    return slots


def _trans(x: int, w: int, flip: bool, y_mirror: int | None) -> db.Trans:
    """signoff.array's placement: N / FN on the row at y=0, FS / S mirrored about y_mirror/2."""
    if y_mirror is None:
        return db.Trans(db.Trans.M90, x + w, 0) if flip else db.Trans(x, 0)
    return db.Trans(db.Trans.R180, x + w, y_mirror) if flip else db.Trans(db.Trans.M0, x, y_mirror)


def build(cell_gds, cell: str, groups: dict, out_dir) -> Path:
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    top_name = f"{cell}_kitedges"
    layout = kit_layout_with(cell_gds, cell)
    slots = plan(cell, groups)
    mirrored = [Slot(s.cell, s.ours, not s.flip) for s in reversed(slots)]
    widths: dict[str, int] = {}
    top = layout.create_cell(top_name)
    for row in ROWS:
        _, y_mirror = _ROW_PLACE[row]
        x = 0
        for s in (slots if row == "N" else mirrored):
            if s.cell not in widths:
                widths[s.cell] = _width(layout, layout.cell(s.cell))
            w = widths[s.cell]
            top.insert(db.CellInstArray(layout.cell(s.cell).cell_index(), _trans(x, w, s.flip, y_mirror)))
            x += w
    for c in list(layout.top_cells()):
        if c.cell_index() != top.cell_index():
            c.prune_cell()
    gds = out_dir / f"{top_name}.gds"
    layout.write(str(gds))
    return gds


# -- reading the array back ---------------------------------------------------------------------
def _row_name(bottom: int) -> str:
    for name, (b, _) in _ROW_PLACE.items():
        if b == bottom:
            return name
    raise ValueError(f"no row of the array starts at y = {bottom} nm")


def junctions(gds, top: str, cell: str, groups: dict) -> list[dict]:
    """Every junction of ours with a kit cell, read from the array: row, x of the shared edge,
    our edge, the kit edge and its group, and the two instances."""
    layout = db.Layout()
    layout.read(str(gds))
    if not layout.has_cell(top):
        raise ValueError(f"{gds} has no cell {top}")
    gmap = edge_group_map(groups)
    li = layout.find_layer(189, 4)
    rows: dict[int, list] = {}
    for inst in layout.cell(top).each_inst():
        child = layout.cell(inst.cell_index)
        b = db.Region(child.begin_shapes_rec(li)).bbox().transformed(inst.trans)
        flip = (inst.trans * db.Vector(1000, 0)).x < 0
        rows.setdefault(b.bottom, []).append((b.left, b.right, child.name, flip))
    out = []
    for bottom, insts in sorted(rows.items()):
        row = _row_name(bottom)
        insts.sort()
        for i in range(len(insts) - 1):
            (l0, r0, n0, f0), (l1, r1, n1, f1) = insts[i], insts[i + 1]
            if r0 != l1 or (n0 == cell) == (n1 == cell):
                continue
            # the edge of the left instance that faces right, of the right one that faces left
            e0 = "L" if f0 else "R"
            e1 = "R" if f1 else "L"
            if n0 == cell:
                ours_e, kc, ke, ours_i, kit_i = e0, n1, e1, i, i + 1
            else:
                ours_e, kc, ke, ours_i, kit_i = e1, n0, e0, i + 1, i
            (ol, _, _, of), (kl, _, _, kf) = insts[ours_i], insts[kit_i]
            out.append({"row": row, "x": r0, "our_edge": ours_e, "kit_edge": f"{kc}:{ke}",
                        "group": gmap.get(f"{kc}:{ke}"),
                        "our_inst": f"{row}#{ours_i} {cell} {'FN' if of else 'N'} x={ol}",
                        "kit_inst": f"{row}#{kit_i} {kc} {'FN' if kf else 'N'} x={kl}"})
    return out


def coverage(gds, top: str, cell: str, groups: dict) -> dict:
    js = junctions(gds, top, cell, groups)
    pairs: dict[str, dict] = {}
    for j in js:
        if j["group"] is None:
            continue
        key = f"{j['our_edge']}|{j['group']}|{j['row']}"
        pairs.setdefault(key, {k: j[k] for k in ("our_edge", "group", "row", "our_inst",
                                                  "kit_inst", "kit_edge")})
    return {"cell": cell, "top": top, "groups": [g["id"] for g in groups["groups"]],
            "rows": list(ROWS), "junctions": js, "pairs": list(pairs.values())}


def missing_pairs(cov: dict, groups: dict) -> list[tuple[str, str, str]]:
    """(our edge, group, row) of the groups in ``groups`` that the coverage does not hold."""
    have = {(p["our_edge"], p["group"], p["row"]) for p in cov.get("pairs", [])}
    want = {(s, g["id"], r) for s in SIDES for g in groups["groups"] for r in ROWS}
    return sorted(want - have)


def check_coverage(cov: dict, groups: dict) -> tuple[bool, str]:
    """Every (our edge, group, row) of every group in ``groups`` must be covered."""
    want = 2 * len(groups["groups"]) * len(ROWS)
    if not want:
        return False, "no group to cover"
    missing = missing_pairs(cov, groups)
    if missing:
        return False, (f"{len(missing)} of {want} (our edge, group, row) not covered: "
                       + ", ".join("/".join(m) for m in missing[:6]))
    return True, f"{want} (our edge, group, row) covered ({len(groups['groups'])} groups)"


# -- DRC items per junction ---------------------------------------------------------------------
def _to_top(db_, cell_id, depth: int = 0) -> list:
    """Every transformation (um) from a report cell to the top cell, through its references."""
    if depth > 16:
        raise ValueError("report cell references nest deeper than 16 levels")
    refs = list(db_.cell_by_id(cell_id).each_reference())
    if not refs:
        return [db.DCplxTrans()]
    return [t * r.trans for r in refs for t in _to_top(db_, r.parent_cell_id, depth + 1)]


def findings(lyrdb, cov: dict) -> list[dict]:
    """Each DRC item of the report, put on the junction nearest to it (in a row whose span holds
    it). An item reported in a child cell is placed through each of that cell's references
    and kept at the nearest junction over all of them."""
    import klayout.rdb as rdb  # noqa: PLC0415

    db_ = rdb.ReportDatabase("")
    db_.load(str(lyrdb))
    js = cov["junctions"]
    out = []
    for item in db_.each_item():
        cat = db_.category_by_id(item.category_id()).path().strip("'")
        box = db.DBox()
        for v in item.each_value():
            for attr in ("polygon", "box", "edge", "edge_pair", "path"):
                if getattr(v, f"is_{attr}")():
                    box += getattr(v, attr)().bbox()
                    break
        rec = {"rule": cat, "box_nm": None}
        best = None
        if not box.empty():
            for t in _to_top(db_, item.cell_id()):
                b = box.transformed(t).to_itype(0.001)
                for j in js:
                    lo, _ = _ROW_PLACE[j["row"]]
                    if b.top < lo or b.bottom > lo + ROW_H:
                        continue
                    d = 0 if b.left <= j["x"] <= b.right else min(abs(b.left - j["x"]), abs(b.right - j["x"]))
                    if best is None or d < best[0]:
                        best = (d, j, b)
        if best is not None:
            d, j, b = best
            rec.update({"box_nm": str(b), "distance_nm": d, "row": j["row"], "kit_edge": j["kit_edge"],
                        "our_edge": j["our_edge"], "kit_inst": j["kit_inst"], "our_inst": j["our_inst"]})
        out.append(rec)
    return out


def _write_json(path, data) -> None:
    p = Path(path)
    p.parent.mkdir(parents=True, exist_ok=True)
    tmp = p.with_name(p.name + ".tmp")
    tmp.write_text(json.dumps(data, indent=1) + "\n")
    tmp.replace(p)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("args", nargs="*", help="CELL_GDS CELL GROUPS_JSON OUT_DIR")
    ap.add_argument("--verdict", help="abutment + coverage verdict (JSON)")
    ap.add_argument("--coverage", help="coverage file (JSON)")
    ap.add_argument("--findings", metavar="LYRDB", help="DRC items per junction; needs --coverage, --out")
    ap.add_argument("--out")
    ap.add_argument("--targets", metavar="DIR", help="print the verdict files of every row cell")
    a = ap.parse_args(argv)
    if a.targets:
        print(" ".join(f"{a.targets}/{c}.{g}.ok" for c in cell_names(kinds=LIB_ROW_KINDS) for g in ("abut", "drc")))
        return 0
    if a.findings:
        if not (a.coverage and a.out):
            ap.error("--findings needs --coverage and --out")
        cov = json.loads(Path(a.coverage).read_text())
        items = findings(a.findings, cov)
        lines = [f"# DRC items of {cov['top']} by junction (signoff/kit_array.py); {len(items)} item(s)"]
        for it in items:
            lines.append(" | ".join(f"{k}={it.get(k)}" for k in
                                    ("rule", "kit_edge", "our_edge", "row", "kit_inst", "our_inst",
                                     "distance_nm", "box_nm")))
        Path(a.out).write_text("\n".join(lines) + "\n")
        print("\n".join(lines))
        return 0
    if len(a.args) != 4:
        ap.error("CELL_GDS CELL GROUPS_JSON OUT_DIR are required")
    cell_gds, cell, groups_json, out_dir = a.args
    top = f"{cell}_kitedges"
    ok, reason, extra = False, "", {}
    try:
        groups = json.loads(Path(groups_json).read_text())
        gds = build(cell_gds, cell, groups, out_dir)
        ab = check_abutment(gds, top)
        cov = coverage(gds, top, cell, groups)
        if a.coverage:
            _write_json(a.coverage, cov)
        cok, creason = check_coverage(cov, groups)
        ok = ab.ok and cok
        reason = f"abutment: {ab.reason}; coverage: {creason}"
        extra = {"instances": ab.instances, "groups": len(groups["groups"]),
                 "junctions": len(cov["junctions"]), "gds": str(gds)}
    except (OSError, ValueError, KeyError, RuntimeError, kit.KitError) as e:
        reason = f"cannot build or check the array: {e}"
    print(f"KITEDGES {'PASS' if ok else 'FAIL'} {top}: {reason}")
    if a.verdict:
        kit.write_verdict(a.verdict, "kitedges-abutment", top, ok, reason, **extra)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())

"""Edge profiles of the kit's standard cells and of our row cells, grouped by exact geometry.

A cell's *edge profile* is what a neighbour placed against that edge can see of it: on every
profile layer (below), the cell's own shapes clipped to x < R measured inward from the edge,
together with everything the cell draws past that edge (and past the top and bottom edges: y
is not clipped). A right edge is mirrored (x -> right - x) and a left edge shifted
(x -> x - left), so the profile of a right edge equals the profile of the mirrored cell's left
edge: two edges with equal profiles present the same shapes to a neighbour that faces them.

Profile layers: every layer that the kit's DRC deck reads as polygons (``name = get_polygons(L,
D)`` in its layers_def.drc) and that any kit cell or row cell draws on, except pin purposes
(``*_pin``: besides grid and angle checks the deck reads a pin only in Pin.*, pin not covered
by the drawing of its layer, which a neighbour's shapes can only cover more), together with the
layers Activ, GatPoly, Cont, nSD, pSD, NWell, Metal1, Via1 and Metal2 whether drawn or not.
Layers that the cells draw and the deck does not read as polygons (the boundary 189/4, label
texts) are listed as ignored.

R is the largest value, in the deck's rule table (pdk.rules.default_rules()), among the
spacing, enclosure, extension and overlap rules of the profile layers (``REACH_RULES``; widths,
areas, densities, maximum-distance rules and the condition parameters ``*_cr``, ``*_w``,
``*_nr`` are not distances between two shapes and are not listed). A shape farther than R
inside its cell is out of reach of every such rule from a shape of the neighbour.

Grouping is exact: two edges are in one group when, on every profile layer, the XOR of their
merged clipped shapes is empty. Groups are numbered in the order of their first member (kit
cells sorted by name, left edge before right); the representative of a group is the member of
the narrowest kit cell (then by name), which keeps the array short.

``python -m signoff.edges OUT_JSON OUT_MD (CELL=GDS ... | --gds-dir DIR)`` writes the groups
(JSON, read by signoff.kit_array and the tests) and a short Markdown table.
"""
from __future__ import annotations

import argparse
import json
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from cells.describe import LIB_ROW_KINDS, cell_names
from pdk.rules import Rules, default_rules
from signoff import kit

# layers profiled whether a cell draws on them or not, by kit name (looked up in the kit's
# layer table)
NAMED_LAYERS = ("Activ", "GatPoly", "Cont", "nSD", "pSD", "NWell", "Metal1", "Via1", "Metal2")
BOUNDARY = (189, 4)
# Spacing / enclosure / extension / overlap rules of the profile layers, as the deck describes
# them (rule_decks/*.drc and sg13g2_maximal.drc). Rules for layers that no cell draws
# (ThickGateOx variants) are kept: they can only make R larger.
REACH_RULES = (
    "Act_b",                                   # Activ space or notch
    "Act_c",                                   # Activ drain/source extension
    "Gat_b", "Gat_b1",                         # GatPoly space (1.2 V, 3.3 V)
    "Gat_c",                                   # GatPoly extension over Activ (end cap)
    "Gat_d",                                   # GatPoly space to Activ
    "Cnt_b", "Cnt_b1",                         # Cont space (single, array)
    "Cnt_c", "Cnt_d",                          # Activ / GatPoly enclosure of Cont
    "Cnt_e", "Cnt_f",                          # Cont on GatPoly to Activ, on Activ to GatPoly
    "Cnt_g1", "Cnt_g2",                        # pSD space to / overlap of Cont
    "pSD_b", "pSD_c", "pSD_c1", "pSD_d", "pSD_d1",  # pSD space, enclosure of P+Activ, space to N+Activ
    "pSD_e", "pSD_f",                          # abutted tie overlap / extension
    "pSD_i", "pSD_i1", "pSD_j", "pSD_j1",      # pSD enclosure of PFET gate, space to NFET gate
    "pSD_m", "pSD_n",                          # pSD to poly resistors
    "NW_b", "NW_b1",                           # NWell space: same net; different nets (PWell width)
    "NW_c", "NW_c1", "NW_d", "NW_d1",          # NWell enclosure of P+Activ, space to N+Activ
    "NW_e", "NW_e1", "NW_f", "NW_f1",          # NWell enclosure of its tie, space to substrate tie
    "M1_b", "M1_c", "M1_c1",                   # Metal1 space, enclosure of Cont
    "M1_e", "M1_f", "M1_i",                    # Metal1 space of wide / bent lines
    "V1_b", "V1_b1", "V1_c", "V1_c1",          # Via1 space, Metal1 enclosure of Via1
    "Mn_b", "Mn_c", "Mn_e", "Mn_f", "Mn_i",  # Metal2 space, enclosure of Via1
)
SIDES = ("L", "R")
_BIG = 10 ** 7   # nm: "unbounded" for the clip box
_LAYER_RE = re.compile(r"^\s*(\w+)\s*=\s*get_polygons\(\s*(\d+)\s*,\s*(\d+)\s*\)", re.M)


class EdgeError(ValueError):
    """A cell whose edges cannot be profiled (no boundary, boundary not at the origin)."""


def reach(r: Rules | None = None) -> tuple[int, str]:
    """(R in nm, the rule that gives it): the largest value among REACH_RULES."""
    r = r or default_rules()
    vals = {name: r.dbu(name) for name in REACH_RULES}   # a listed rule missing raises RuleError
    name = max(sorted(vals), key=lambda n: vals[n])
    return vals[name], name


def deck_polygon_layers(r: Rules | None = None) -> dict[tuple[int, int], str]:
    """(layer, datatype) -> deck name of every layer the deck reads as polygons."""
    r = r or default_rules()
    text = Path(r.paths["layers_def"]).read_text()
    out: dict[tuple[int, int], str] = {}
    for m in _LAYER_RE.finditer(text):
        out.setdefault((int(m.group(2)), int(m.group(3))), m.group(1))
    return out


def profile_layers(layouts, r: Rules | None = None) -> tuple[dict[tuple[int, int], str], list[str]]:
    """The profile layers ((layer, datatype) -> deck name) and the ignored drawn layers.

    ``layouts``: the layouts whose cells are profiled (their drawn layers join the set)."""
    r = r or default_rules()
    deck = deck_polygon_layers(r)
    chosen: dict[tuple[int, int], str] = {}
    for name in NAMED_LAYERS:
        ld = r.kit_layer(name)
        chosen[ld] = deck.get(ld, name)
    ignored = set()
    for ly in layouts:
        for li in ly.layer_indexes():
            info = ly.get_info(li)
            ld = (info.layer, info.datatype)
            if not any(not c.shapes(li).is_empty() for c in ly.each_cell()):
                continue
            if ld in deck and not deck[ld].endswith("_pin"):
                chosen.setdefault(ld, deck[ld])
            elif ld not in chosen:
                ignored.add(f"{ld[0]}/{ld[1]}" + (f" ({deck[ld]})" if ld in deck else ""))
    return dict(sorted(chosen.items())), sorted(ignored)


def boundary(layout: db.Layout, cell: db.Cell) -> db.Box:
    li = layout.find_layer(*BOUNDARY)
    reg = db.Region(cell.begin_shapes_rec(li)) if li is not None else db.Region()
    if reg.is_empty():
        raise EdgeError(f"{cell.name}: no boundary on {BOUNDARY[0]}/{BOUNDARY[1]}")
    b = reg.bbox()
    if b.left != 0 or b.bottom != 0:
        raise EdgeError(f"{cell.name}: boundary {b} does not start at the origin")
    return b


def edge_trans(width: int, side: str) -> db.Trans:
    """Cell coordinates -> edge coordinates (x inward from the edge)."""
    if side == "L":
        return db.Trans(0, 0)
    if side == "R":
        return db.Trans(db.Trans.M90, width, 0)
    raise ValueError(f"side {side!r} is not L or R")


@dataclass
class Edge:
    cell: str
    side: str
    width: int
    shapes: dict = field(repr=False)        # (layer, datatype) -> merged db.Region

    @property
    def name(self) -> str:
        return f"{self.cell}:{self.side}"

    def signature(self) -> tuple:
        """A cheap key equal for equal profiles (area, bbox, polygon count per layer)."""
        out = []
        for ld in sorted(self.shapes):
            reg = self.shapes[ld]
            out.append((ld, reg.area(), str(reg.bbox()), reg.count()))
        return tuple(out)

    def same(self, other: "Edge") -> bool:
        if set(self.shapes) != set(other.shapes):
            return False
        return all((self.shapes[ld] ^ other.shapes[ld]).is_empty() for ld in self.shapes)


def cell_edges(layout: db.Layout, cell: db.Cell, layers, R: int) -> list[Edge]:
    """The left and right edge profiles of one cell."""
    w = boundary(layout, cell).width()
    clip = db.Region(db.Box(-_BIG, -_BIG, R, _BIG))
    regs = {}
    for ld in layers:
        li = layout.find_layer(*ld)
        regs[ld] = (db.Region(cell.begin_shapes_rec(li)).merged() if li is not None else db.Region())
    out = []
    for side in SIDES:
        t = edge_trans(w, side)
        out.append(Edge(cell.name, side, w,
                        {ld: (reg.transformed(t) & clip).merged() for ld, reg in regs.items()}))
    return out


@dataclass
class Group:
    gid: str
    edges: list   # Edge, in order of discovery

    @property
    def rep(self) -> Edge:
        return min(self.edges, key=lambda e: (e.width, e.cell, e.side))

    @property
    def members(self) -> list[str]:
        return [e.name for e in self.edges]


def group_edges(edges: list[Edge]) -> list[Group]:
    """Exact grouping: edges whose profiles XOR to nothing on every layer share a group."""
    groups: list[Group] = []
    buckets: dict[tuple, list[Group]] = {}
    for e in edges:
        sig = e.signature()
        for g in buckets.get(sig, []):
            if g.edges[0].same(e):
                g.edges.append(e)
                break
        else:
            g = Group(f"g{len(groups) + 1:03d}", [e])
            groups.append(g)
            buckets.setdefault(sig, []).append(g)
    return groups


def kit_cell_names(layout: db.Layout) -> list[str]:
    """The kit's cells: the top cells of its stdcell GDS, by name."""
    return sorted(c.name for c in layout.top_cells())


def read_kit() -> db.Layout:
    ly = db.Layout()
    ly.read(str(kit.stdcell_gds()))
    return ly


def kit_edges(kit_layout: db.Layout, layers, R: int, names=None) -> list[Edge]:
    out: list[Edge] = []
    for n in (names if names is not None else kit_cell_names(kit_layout)):
        out += cell_edges(kit_layout, kit_layout.cell(n), layers, R)
    return out


def classify(edge: Edge, groups: list[Group]) -> str | None:
    """The id of the group whose profile equals this edge's, or None."""
    for g in groups:
        if g.edges[0].same(edge):
            return g.gid
    return None


def analyse(our_gds: dict[str, str | Path], r: Rules | None = None) -> dict:
    """Group the kit's edges and classify ours; returns the JSON-ready result."""
    r = r or default_rules()
    kl = read_kit()
    ours = {}
    for cell, gds in our_gds.items():
        ly = db.Layout()
        ly.read(str(gds))
        if not ly.has_cell(cell):
            raise EdgeError(f"{gds} has no cell {cell}")
        ours[cell] = ly
    R, rule = reach(r)
    layers, ignored = profile_layers([kl, *ours.values()], r)
    edges = kit_edges(kl, layers, R)
    groups = group_edges(edges)
    our_edges = {}
    for cell, ly in ours.items():
        for e in cell_edges(ly, ly.cell(cell), layers, R):
            our_edges[e.name] = {"width": e.width, "group": classify(e, groups)}
    return {
        "reach_nm": R, "reach_rule": rule, "reach_um": r.um(rule),
        "layers": {f"{k[0]}/{k[1]}": v for k, v in layers.items()},
        "ignored_layers": ignored,
        "kit_gds": str(kit.stdcell_gds()),
        "kit_cells": kit_cell_names(kl),
        "edges": len(edges),
        "groups": [{"id": g.gid, "rep": g.rep.name, "rep_width": g.rep.width,
                    "members": g.members} for g in groups],
        "ours": our_edges,
    }


def edge_group_map(data: dict) -> dict[str, str]:
    """Kit edge name ('cell:L') -> group id, from a result of ``analyse``."""
    return {m: g["id"] for g in data["groups"] for m in g["members"]}


def markdown(data: dict) -> str:
    lines = [
        "# Kit cell edge groups",
        "",
        f"Written by `make kit-edges` (signoff/edges.py). {len(data['kit_cells'])} kit cells, "
        f"{data['edges']} edges, {len(data['groups'])} groups. Band R = {data['reach_um']:.2f} um "
        f"(rule {data['reach_rule']}, the largest spacing/enclosure rule of the profile layers). "
        "Layers: " + ", ".join(f"{v} {k}" for k, v in data["layers"].items()) + ".",
        "",
        "Our row cells' edges: " + "; ".join(
            f"{k} {v['group'] or 'no kit group'}" for k, v in data["ours"].items()) + ".",
        "",
        "| group | edges | representative | members |",
        "|---|---|---|---|",
    ]
    for g in data["groups"]:
        lines.append(f"| {g['id']} | {len(g['members'])} | {g['rep']} | {' '.join(g['members'])} |")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("out_json")
    ap.add_argument("out_md")
    ap.add_argument("cells", nargs="*", help="CELL=GDS of our row cells")
    ap.add_argument("--gds-dir", help="every row cell (cells.describe.cell_names(kinds=LIB_ROW_KINDS)) from DIR/<cell>.gds")
    a = ap.parse_args(argv)
    ours = {}
    if a.gds_dir:
        ours = {c: Path(a.gds_dir) / f"{c}.gds" for c in cell_names(kinds=LIB_ROW_KINDS)}
    for spec in a.cells:
        cell, _, gds = spec.partition("=")
        if not gds:
            ap.error(f"not CELL=GDS: {spec}")
        ours[cell] = gds
    data = analyse(ours)
    for p, text in ((a.out_json, json.dumps(data, indent=1) + "\n"), (a.out_md, markdown(data))):
        Path(p).parent.mkdir(parents=True, exist_ok=True)
        tmp = Path(str(p) + ".tmp")
        tmp.write_text(text)
        tmp.replace(p)
    print(f"{data['edges']} kit edges in {len(data['groups'])} groups, R = {data['reach_um']} um "
          f"({data['reach_rule']}); wrote {a.out_json} and {a.out_md}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

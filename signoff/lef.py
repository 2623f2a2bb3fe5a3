"""LEF abstract of our cells, generated from the layout, and its check against the layout.

``make_macro(gds, cell, desc)`` -> LEF text of one MACRO, from the GDS:
  * SIZE from the prBoundary (189/4), which must start at (0,0); CLASS CORE, SITE CoreSite,
    SYMMETRY X Y, ORIGIN 0 0, FOREIGN <cell> 0 0 (the format of the kit's sg13g2_stdcell.lef);
  * one PIN per port of the cell's description (cells.describe.load(cell).port_order), its
    PORT rectangles the Metal1 drawing (8/0) joined, by Metal1 alone, to the pin shapes (8/2)
    on which its label (8/25) lies (as the kit's LEF does: the whole connected Metal1 is the
    pin); direction and use from the description's port roles: DIRECTION INPUT for the data
    inputs and the clock, OUTPUT for each output (``outputs``: one, or one per rail of a
    dual-rail cell), INOUT for the supplies; USE SIGNAL (the kit's LEF gives its flops' clock
    pins USE SIGNAL too), or POWER / GROUND with SHAPE ABUTMENT for the power and ground ports
    (as the kit's LEF does);
  * ANTENNAGATEAREA (inputs, with ANTENNAMODEL OXIDE1) and ANTENNADIFFAREA (each output) on
    Metal1, from the gates and source/drain Activ joined to the pin (see antenna_areas);
  * a pin's Metal2: the Metal2 (10/0) joined to the pin's Metal1 by a Via1 (19/0) is written in
    the pin's PORT too (a router may reach the pin there; written as OBS it would cover the
    pin's Metal1 from above);
  * OBS: Metal1 drawing (8/0) that belongs to no pin, the Metal2 of no pin, and every other
    metal layer drawn.
A pin shape without a label, a label off every pin shape, a pin shape off Metal1, two pins on
one piece of Metal1, a port without a pin or a pin that is not a port is an error.

``write_lef(cells, out)`` writes the library file (header as the kit's LEF, no SITE: CoreSite
comes from the kit's LEF); ``make lef`` gives it every cell of cells/list.txt (``main``
refuses any other set). ``check_lef(lef_text, gds_by_cell)`` parses a LEF strictly (a line
it cannot read is an error) and checks each macro against the layout: SIZE equals the
prBoundary, every PIN rectangle lies on the Metal1 joined to the layout's pin shapes (8/2)
that carry that pin's label and together they cover it, every port is present with its
direction and use, OBS Metal1 is the rest of the Metal1.
"""
from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from cells.describe import LIB_ROW_KINDS, Cell, DescriptionError, DffCell, cell_names, load

PIN = (8, 2)
LABEL = (8, 25)
M1 = (8, 0)
M2 = (10, 0)
VIA1 = (19, 0)
BOUNDARY = (189, 4)
# other metal layers drawn in a cell, written as OBS (GDS layer/datatype -> LEF layer name)
OTHER_METALS = [((10, 0), "Metal2"), ((30, 0), "Metal3"), ((50, 0), "Metal4"), ((67, 0), "Metal5"),
                ((126, 0), "TopMetal1"), ((134, 0), "TopMetal2")]
HEADER = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]


class LefError(ValueError):
    pass


def um(v: int) -> str:
    """nm integer -> LEF micrometre text as the kit writes it (no trailing zeros)."""
    s = f"{v / 1000:.3f}".rstrip("0").rstrip(".")
    return "0" if s in ("-0", "") else s


def describe(cell: str) -> Cell:
    """The cell's description (cells/<cell>/cell.yaml through cells.describe)."""
    try:
        return load(cell)
    except DescriptionError as e:
        raise LefError(f"cell description of {cell}: {e}") from None


def port_fields(desc) -> dict:
    """inputs, clock, outputs, power, ground, port_order of a description: a cells.describe.Cell
    (its outputs in port order: one for a single-rail cell, one per rail for a dual-rail one),
    or a mapping with the same keys (supplies as {power, ground}; ``output`` for one output or
    ``outputs`` for several), used for kit cells, which have no description of ours."""
    if isinstance(desc, (Cell, DffCell)):
        return {"inputs": list(desc.inputs), "clock": desc.clock, "outputs": list(desc.outputs),
                "power": desc.power, "ground": desc.ground, "port_order": list(desc.port_order)}
    sup = desc.get("supplies") or {}
    outs = list(desc.get("outputs") or ([desc["output"]] if desc.get("output") else []))
    return {"inputs": list(desc.get("inputs") or []), "clock": desc.get("clock"),
            "outputs": outs, "power": sup.get("power"), "ground": sup.get("ground"),
            "port_order": list(desc.get("port_order") or [])}


def pin_roles(desc) -> dict[str, tuple[str, str]]:
    """port -> (DIRECTION, USE) from a cell description (see port_fields)."""
    f = port_fields(desc)
    roles: dict[str, tuple[str, str]] = {}
    for p in f["inputs"]:
        roles[p] = ("INPUT", "SIGNAL")
    if f["clock"]:
        roles[f["clock"]] = ("INPUT", "SIGNAL")
    for p in f["outputs"]:
        roles[p] = ("OUTPUT", "SIGNAL")
    if f["power"]:
        roles[f["power"]] = ("INOUT", "POWER")
    if f["ground"]:
        roles[f["ground"]] = ("INOUT", "GROUND")
    order = f["port_order"]
    if set(order) != set(roles) or len(order) != len(roles):
        raise LefError(f"port_order {order} and the roles {sorted(roles)} do not name the same ports")
    return roles


def _rects(region: db.Region) -> list[db.Box]:
    out = []
    for poly in region.merged().each():
        for piece in poly.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            b = piece.bbox()
            if db.Polygon(b) != db.Polygon(piece) and db.SimplePolygon(b) != piece:
                raise LefError(f"non-rectangular piece {piece} (only Manhattan shapes are written)")
            out.append(b)
    return sorted(out, key=lambda b: (b.bottom, b.left, b.top, b.right))


@dataclass
class Layout:
    """The parts of a cell's layout that the LEF is made from and checked against."""
    name: str
    boundary: db.Box
    pins: dict[str, db.Region] = field(default_factory=dict)   # label -> pin shapes (8/2)
    pin_m1: dict[str, db.Region] = field(default_factory=dict)  # label -> Metal1 joined to them
    pin_m2: dict[str, db.Region] = field(default_factory=dict)  # label -> Metal2 on Via1 of pin_m1
    m1: db.Region = field(default_factory=db.Region)
    others: dict[str, db.Region] = field(default_factory=dict)


def read_layout(gds, cell: str) -> Layout:
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:
        raise LefError(f"cannot read {gds}: {e}") from e
    if not ly.has_cell(cell):
        raise LefError(f"{gds} has no cell {cell}")
    c = ly.cell(cell)
    dbu = ly.dbu

    def region(ld) -> db.Region:
        li = ly.find_layer(*ld)
        if li is None:
            return db.Region()
        return db.Region(c.begin_shapes_rec(li)).transformed(db.ICplxTrans(dbu / 0.001))

    bnd = region(BOUNDARY)
    if bnd.is_empty():
        raise LefError(f"{cell}: no prBoundary (189/4)")
    b = bnd.bbox()
    if b.left != 0 or b.bottom != 0 or bnd.merged().count() != 1 or not list(bnd.merged().each())[0].is_box():
        raise LefError(f"{cell}: prBoundary {b} is not one box at the origin")
    pin_shapes = region(PIN).merged()
    pin_list = list(pin_shapes.each())
    texts = []
    li = ly.find_layer(*LABEL)
    if li is not None:
        for it in c.begin_shapes_rec(li):
            if it.shape().is_text():
                t = it.shape().text.transformed(it.trans())
                texts.append((t.string, db.Point(round(t.x * dbu / 0.001), round(t.y * dbu / 0.001))))
    lay = Layout(name=cell, boundary=b, m1=region(M1).merged())
    used = set()
    for name, pt in texts:
        hit = [i for i, poly in enumerate(pin_list) if poly.inside(pt)]
        if not hit:
            raise LefError(f"{cell}: label {name!r} at {pt} lies on no pin shape (8/2)")
        reg = lay.pins.setdefault(name, db.Region())
        for i in hit:
            reg.insert(pin_list[i])
            used.add(i)
    for i, poly in enumerate(pin_list):
        if i not in used:
            raise LefError(f"{cell}: pin shape {poly} carries no label (8/25)")
    owner: dict[int, str] = {}
    m1_list = list(lay.m1.each())
    for name, shapes in lay.pins.items():
        if not (shapes - lay.m1).is_empty():
            raise LefError(f"{cell}: pin shape of {name!r} is not on Metal1 drawing (8/0)")
        reg = db.Region()
        for i, poly in enumerate(m1_list):
            if not (db.Region(poly) & shapes).is_empty():
                if i in owner and owner[i] != name:
                    raise LefError(f"{cell}: pins {owner[i]!r} and {name!r} share one piece of Metal1")
                owner[i] = name
                reg.insert(poly)
        lay.pin_m1[name] = reg.merged()
    # a pin's Metal2: the pieces of Metal2 that a Via1 joins to the pin's Metal1
    via1 = region(VIA1).merged()
    m2_list = list(region(M2).merged().each())
    m2_owner: dict[int, str] = {}
    for name, m1r in lay.pin_m1.items():
        vias = via1 & m1r
        reg = db.Region()
        for i, poly in enumerate(m2_list):
            if not (db.Region(poly) & vias).is_empty():
                if i in m2_owner and m2_owner[i] != name:
                    raise LefError(f"{cell}: pins {m2_owner[i]!r} and {name!r} share one piece of Metal2")
                m2_owner[i] = name
                reg.insert(poly)
        lay.pin_m2[name] = reg.merged()
    for ld, lefname in OTHER_METALS:
        r = region(ld)
        if lefname == "Metal2":
            for name in lay.pin_m2:
                r = r - lay.pin_m2[name]
        if not r.is_empty():
            lay.others[lefname] = r.merged()
    return lay


def antenna_areas(gds, cell: str) -> dict[str, tuple[int, int]]:
    """Net label -> (gate area, diffusion area) in nm^2, over the nets joined through Metal1,
    Cont, GatPoly and source/drain Activ (Activ not under GatPoly). The gate area is GatPoly over
    Activ on the net's poly; the diffusion area is the net's source/drain Activ. Same numbers
    as the kit's LEF for its cells (ANTENNAGATEAREA / ANTENNADIFFAREA)."""
    ly = db.Layout()
    ly.read(str(gds))
    if abs(ly.dbu - 0.001) > 1e-12:
        raise LefError(f"{gds}: database unit {ly.dbu}, antenna areas need 1 nm")
    c = ly.cell(cell)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, c, []))
    m1 = l2n.make_layer(ly.layer(*M1), "m1")
    lab = l2n.make_text_layer(ly.layer(*LABEL), "lab")
    cont = l2n.make_layer(ly.layer(6, 0), "cont")
    poly = l2n.make_layer(ly.layer(5, 0), "poly")
    act = l2n.make_layer(ly.layer(1, 0), "act")
    sd = act - poly
    l2n.register(sd, "sd")
    for layer in (m1, cont, poly, sd):
        l2n.connect(layer)
    l2n.connect(m1, cont)
    l2n.connect(cont, poly)
    l2n.connect(cont, sd)
    l2n.connect(m1, lab)
    l2n.extract_netlist()
    circ = l2n.netlist().circuit_by_name(cell)
    if circ is None:
        raise LefError(f"{cell}: no circuit extracted for the antenna areas")
    out: dict[str, tuple[int, int]] = {}
    for net in circ.each_net():
        if not net.name:
            continue
        gate = (l2n.shapes_of_net(net, poly, True) & act).area()
        diff = l2n.shapes_of_net(net, sd, True).area()
        if net.name in out:
            raise LefError(f"{cell}: label {net.name} names two separate nets")
        out[net.name] = (gate, diff)
    return out


def area_um2(nm2: int) -> str:
    s = f"{nm2 / 1e6:.6f}".rstrip("0").rstrip(".")
    return s or "0"


def make_macro(gds, cell: str, desc=None) -> str:
    """LEF text of one MACRO. ``desc``: the cell's description (default: describe(cell)); a
    mapping (see port_fields) for a kit cell."""
    desc = desc if desc is not None else describe(cell)
    roles = pin_roles(desc)
    lay = read_layout(gds, cell)
    extra = sorted(set(lay.pins) - set(roles))
    if extra:
        raise LefError(f"{cell}: labelled pin(s) {extra} are not ports of its description")
    L = [f"MACRO {cell}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  FOREIGN {cell} 0 0 ;",
         f"  SIZE {um(lay.boundary.width())} BY {um(lay.boundary.height())} ;",
         "  SYMMETRY X Y ;", "  SITE CoreSite ;"]
    all_pins = db.Region()
    ant = antenna_areas(gds, cell)
    for port in port_fields(desc)["port_order"]:
        if port not in lay.pins:
            raise LefError(f"{cell}: port {port} has no labelled pin shape")
        direction, use = roles[port]
        L += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use in ("POWER", "GROUND"):
            L.append("    SHAPE ABUTMENT ;")
        gate, diff = ant.get(port, (0, 0))
        if use == "SIGNAL" and direction == "INPUT" and gate:
            L += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {area_um2(gate)} LAYER Metal1 ;"]
        if use == "SIGNAL" and direction == "OUTPUT" and diff:
            L.append(f"    ANTENNADIFFAREA {area_um2(diff)} LAYER Metal1 ;")
        L += ["    PORT", "      LAYER Metal1 ;"]
        for b in _rects(lay.pin_m1[port]):
            L.append(f"        RECT {um(b.left)} {um(b.bottom)} {um(b.right)} {um(b.top)} ;")
        if not lay.pin_m2.get(port, db.Region()).is_empty():
            L.append("      LAYER Metal2 ;")
            for b in _rects(lay.pin_m2[port]):
                L.append(f"        RECT {um(b.left)} {um(b.bottom)} {um(b.right)} {um(b.top)} ;")
        L += ["    END", f"  END {port}"]
        all_pins += lay.pin_m1[port]
    obs = [("Metal1", lay.m1 - all_pins)] + sorted(lay.others.items())
    obs = [(n, r) for n, r in obs if not r.is_empty()]
    if obs:
        L.append("  OBS")
        for name, r in obs:
            L.append(f"    LAYER {name} ;")
            for b in _rects(r):
                L.append(f"      RECT {um(b.left)} {um(b.bottom)} {um(b.right)} {um(b.top)} ;")
        L.append("  END")
    L += [f"END {cell}", ""]
    return "\n".join(L)


def write_lef(cells: dict[str, Path], out: Path, descs: dict | None = None) -> str:
    """cells: name -> GDS. Writes the library LEF and returns its text."""
    parts = ["# LEF abstract of the Inlet-Domino cells, generated from the layout by signoff/lef.py",
             *HEADER]
    for name in sorted(cells):
        parts.append(make_macro(cells[name], name, (descs or {}).get(name)))
    parts.append("END LIBRARY")
    text = "\n".join(parts) + "\n"
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)
    return text


# ---------------------------------------------------------------------------------- checking
@dataclass
class Macro:
    name: str
    props: dict = field(default_factory=dict)
    pins: dict = field(default_factory=dict)   # name -> {"DIRECTION", "USE", "SHAPE", "rects": {layer: [Box]}}
    obs: dict = field(default_factory=dict)    # layer -> [Box]


_NUM = r"-?\d+(?:\.\d+)?"
_RECT = re.compile(rf"^RECT ({_NUM}) ({_NUM}) ({_NUM}) ({_NUM}) ;$")


def _nm(s: str) -> int:
    v = float(s) * 1000
    r = round(v)
    if abs(v - r) > 1e-6:
        raise LefError(f"coordinate {s} is not on the 1 nm grid")
    return r


def parse_lef(text: str) -> dict[str, Macro]:
    """Strict reader of the LEF subset that write_lef produces. Any other line is an error."""
    macros: dict[str, Macro] = {}
    lines = [(n, ln.strip()) for n, ln in enumerate(text.splitlines(), 1)]
    lines = [(n, s) for n, s in lines if s and not s.startswith("#")]
    i = 0
    state = "top"
    m = pin = None
    layer = None
    ended = False

    def err(n, s, why="unparsed line"):
        raise LefError(f"LEF line {n}: {why}: {s!r}")

    while i < len(lines):
        n, s = lines[i]
        i += 1
        if ended:
            err(n, s, "text after END LIBRARY")
        if state == "top":
            if s in HEADER:
                continue
            if s == "END LIBRARY":
                ended = True
                continue
            mm = re.match(r"^MACRO (\S+)$", s)
            if not mm:
                err(n, s)
            m = Macro(mm.group(1))
            if m.name in macros:
                err(n, s, "macro defined twice")
            macros[m.name] = m
            state = "macro"
        elif state == "macro":
            if s == f"END {m.name}":
                state = "top"
                continue
            mm = re.match(r"^PIN (\S+)$", s)
            if mm:
                pin = {"rects": {}}
                if mm.group(1) in m.pins:
                    err(n, s, "pin defined twice")
                m.pins[mm.group(1)] = pin
                pin["name"] = mm.group(1)
                state = "pin"
                continue
            if s == "OBS":
                state = "obs"
                layer = None
                continue
            mm = (re.match(r"^(CLASS) (CORE) ;$", s) or re.match(r"^(ORIGIN) (0 0) ;$", s)
                  or re.match(rf"^(FOREIGN) {re.escape(m.name)} (0 0) ;$", s)
                  or re.match(rf"^(SIZE) ({_NUM} BY {_NUM}) ;$", s)
                  or re.match(r"^(SYMMETRY) (X Y) ;$", s) or re.match(r"^(SITE) (CoreSite) ;$", s))
            if not mm:
                err(n, s)
            if mm.group(1) in m.props:
                err(n, s, "property given twice")
            m.props[mm.group(1)] = mm.group(2)
        elif state == "pin":
            if s == f"END {pin['name']}":
                state = "macro"
                continue
            mm = (re.match(r"^(DIRECTION) (INPUT|OUTPUT|INOUT) ;$", s)
                  or re.match(r"^(USE) (SIGNAL|POWER|GROUND|CLOCK) ;$", s)
                  or re.match(r"^(SHAPE) (ABUTMENT) ;$", s)
                  or re.match(r"^(ANTENNAMODEL) (OXIDE1) ;$", s)
                  or re.match(rf"^(ANTENNAGATEAREA) ({_NUM}) LAYER Metal1 ;$", s)
                  or re.match(rf"^(ANTENNADIFFAREA) ({_NUM}) LAYER Metal1 ;$", s))
            if mm:
                if mm.group(1) in pin:
                    err(n, s, "pin property given twice")
                pin[mm.group(1)] = mm.group(2)
                continue
            if s == "PORT":
                state = "port"
                layer = None
                continue
            err(n, s)
        elif state in ("port", "obs"):
            if s == "END":
                state = "pin" if state == "port" else "macro"
                continue
            mm = re.match(r"^LAYER (\w+) ;$", s)
            if mm:
                layer = mm.group(1)
                continue
            mm = _RECT.match(s)
            if not mm or layer is None:
                err(n, s)
            x1, y1, x2, y2 = (_nm(g) for g in mm.groups())
            if x2 <= x1 or y2 <= y1:
                err(n, s, "empty or inverted rectangle")
            target = pin["rects"] if state == "port" else m.obs
            target.setdefault(layer, []).append(db.Box(x1, y1, x2, y2))
    if state != "top" or not ended:
        raise LefError("LEF ends inside a MACRO/PIN/PORT or lacks END LIBRARY")
    if not macros:
        raise LefError("LEF has no MACRO")
    return macros


def check_lef(text: str, gds_by_cell: dict[str, Path], descs: dict | None = None) -> list[str]:
    """Problems of a LEF against the layouts (empty list = consistent). Raises LefError if unreadable.

    ``descs`` (cell -> description, see port_fields) overrides the cell's own description
    (tests on kit cells)."""
    macros = parse_lef(text)
    problems = []
    if set(macros) != set(gds_by_cell):
        problems.append(f"macros {sorted(macros)} != cells {sorted(gds_by_cell)}")
    for name, gds in gds_by_cell.items():
        m = macros.get(name)
        if m is None:
            continue
        desc = (descs or {}).get(name) or describe(name)
        roles = pin_roles(desc)
        lay = read_layout(gds, name)
        want = {"CLASS": "CORE", "ORIGIN": "0 0", "FOREIGN": "0 0", "SYMMETRY": "X Y", "SITE": "CoreSite",
                "SIZE": f"{um(lay.boundary.width())} BY {um(lay.boundary.height())}"}
        for k, v in want.items():
            got = m.props.get(k)
            if got is None or (k == "SIZE" and [_nm(x) for x in got.split(" BY ")] !=
                               [lay.boundary.width(), lay.boundary.height()]) or (k != "SIZE" and got != v):
                problems.append(f"{name}: {k} is {got!r}, layout gives {v!r}")
        if set(m.pins) != set(roles):
            problems.append(f"{name}: LEF pins {sorted(m.pins)} != ports {sorted(roles)}")
        for pname, p in m.pins.items():
            if pname not in roles:
                continue
            d, u = roles[pname]
            if p.get("DIRECTION") != d or p.get("USE") != u:
                problems.append(f"{name}.{pname}: DIRECTION/USE {p.get('DIRECTION')}/{p.get('USE')}, want {d}/{u}")
            if u in ("POWER", "GROUND") and p.get("SHAPE") != "ABUTMENT":
                problems.append(f"{name}.{pname}: supply pin without SHAPE ABUTMENT")
            want_layers = {"Metal1"} | ({"Metal2"} if not lay.pin_m2.get(pname, db.Region()).is_empty()
                                        else set())
            if set(p["rects"]) != want_layers:
                problems.append(f"{name}.{pname}: pin layers {sorted(p['rects'])}, want {sorted(want_layers)}")
            m2 = lay.pin_m2.get(pname, db.Region())
            m2_lef = db.Region()
            for b in p["rects"].get("Metal2", []):
                m2_lef.insert(b)
            if not (m2_lef.merged() ^ m2).is_empty():
                problems.append(f"{name}.{pname}: LEF Metal2 rects differ from the layout's Metal2 on the pin's Via1")
            shapes = lay.pin_m1.get(pname, db.Region())
            lef_reg = db.Region()
            for b in p["rects"].get("Metal1", []):
                lef_reg.insert(b)
                if not (db.Region(b) - shapes).is_empty():
                    problems.append(f"{name}.{pname}: LEF rect {b} is not on the layout's {pname} pin Metal1")
            if lef_reg.is_empty() or not (shapes - lef_reg).is_empty():
                problems.append(f"{name}.{pname}: LEF rects do not cover the layout's {pname} pin Metal1")
        ant = antenna_areas(gds, name)
        for pname, p in m.pins.items():
            gate, diff = ant.get(pname, (0, 0))
            for key, val in (("ANTENNAGATEAREA", gate), ("ANTENNADIFFAREA", diff)):
                if key in p and round(float(p[key]) * 1e6) != val:
                    problems.append(f"{name}.{pname}: {key} {p[key]}, layout gives {area_um2(val)}")
            if roles.get(pname, ("", ""))[0] == "INPUT" and gate and "ANTENNAGATEAREA" not in p:
                problems.append(f"{name}.{pname}: input without ANTENNAGATEAREA")
            if roles.get(pname, ("", ""))[0] == "OUTPUT" and diff and "ANTENNADIFFAREA" not in p:
                problems.append(f"{name}.{pname}: output without ANTENNADIFFAREA")
        obs_m1 = db.Region()
        for b in m.obs.get("Metal1", []):
            obs_m1.insert(b)
        pins_all = db.Region()
        for r in lay.pin_m1.values():
            pins_all += r
        if not ((lay.m1 - pins_all) ^ obs_m1.merged()).is_empty():
            problems.append(f"{name}: OBS Metal1 differs from the layout's Metal1 outside pins")
    return problems


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("out", help="LEF file to write")
    ap.add_argument("cells", nargs="+", help="CELL=GDS pairs, one for every cell of cells/list.txt")
    a = ap.parse_args(argv)
    cells = {}
    for c in a.cells:
        name, _, gds = c.partition("=")
        if not name or not gds or name in cells:
            ap.error(f"not a CELL=GDS pair, or a cell given twice: {c!r}")
        cells[name] = Path(gds)
    try:
        listed = cell_names(kinds=LIB_ROW_KINDS)
    except DescriptionError as e:
        print(f"LEF not written: {e}", file=sys.stderr)
        return 1
    if sorted(cells) != sorted(listed):
        print(f"LEF not written: cells {sorted(cells)} are not the library's {sorted(listed)} "
              f"(cells/list.txt)", file=sys.stderr)
        return 1
    text = write_lef(cells, Path(a.out))
    problems = check_lef(text, cells)
    if problems:
        print("\n".join(problems), file=sys.stderr)
        return 1
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

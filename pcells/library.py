"""The Inlet-Domino primitive PCells, registered as one KLayout library ("IDOM").

Load in KLayout from the repository root with ``klayout -zz -r pcells/library.py``: it prints
one line naming the library, its technology and its PCells (exit 0), or one line saying why it
could not (exit 1). In the KLayout GUI the autorun macro pcells/klayout/pymacros/idom_library.lym
registers it at start-up (README, "Loading the PCell library in KLayout"). From Python with the
klayout module: ``import pcells.library``.

KLayout's own Python ignores PYTHONPATH, so this file puts its own repository root on sys.path
before it imports pcells/ and pdk/. The library is bound to the kit's technology (the <name> of
$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/*.lyt): KLayout offers it for layouts of that
technology only. PDK_ROOT is needed (the rule table and the technology name come from the kit).

Parameters are strings in um (as the kit's PCells take them); a bad parameter raises ParamError
naming the parameter and the rule, and produces no shapes.

  IDOM_Stack      series MOS stack: type n|p, W, L, depth, fingers
  IDOM_PreKeep    precharge PMOS and weak keeper PMOS sharing the dynamic node: W, L, keeper_ratio
  IDOM_Foot       clocked NMOS foot: W, L, fingers
  IDOM_Inverter   static output inverter (NMOS and PMOS on one gate column): Wn, Wp, L
  IDOM_TapStrip   kit-style tap under a rail: kind p|n, pitch (slice pitch), sites
  IDOM_DominoCell a whole domino cell from its description: cell (a name of cells/list.txt),
                  drawn by pcells.domino.cell_shapes (the generator of its kind)

Every primitive is drawn by pcells.geometry.strip / tap_strip from the rule table only.
"""
from __future__ import annotations

import os
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

# the repository root (this file is <root>/pcells/library.py), first on sys.path
ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import klayout.db as db  # noqa: E402

from cells.describe import DescriptionError, all_cell_names, cell_names, load  # noqa: E402
from pcells.domino import cell_shapes  # noqa: E402
from pcells.geometry import (POLY, Node, ParamError, Shapes, parse_int,  # noqa: E402
                             parse_um, strip, tap_strip)
from pcells.writer import TEXT_SIZE_NM  # noqa: E402
from pdk.rules import RuleError, default_rules  # noqa: E402
from pdk.template import template  # noqa: E402

LIB_NAME = "IDOM"


def _check_pitch(t, pitch_s: str) -> int:
    p = parse_um("pitch", pitch_s)
    if p <= 0 or p % t.site:
        raise ParamError(f"parameter pitch={pitch_s} um is not a multiple of the site width "
                         f"{t.site / 1000:.2f} um (slice template)")
    return p


def stack_shapes(type_: str, W: str, L: str, depth: str, fingers: str = "1", y0: int = 0) -> Shapes:
    r = default_rules()
    if type_ not in ("n", "p"):
        raise ParamError(f"parameter type={type_!r} must be 'n' or 'p'")
    w = parse_um("W", W, r.um("Act_a"), "Act_a")
    if w < r.dbu("Cnt_a") + 2 * r.dbu("Cnt_c"):
        raise ParamError(f"parameter W={W} um holds no contact (rules Cnt.a + 2 Cnt.c = "
                         f"{(r.dbu('Cnt_a') + 2 * r.dbu('Cnt_c')) / 1000} um)")
    l_ = parse_um("L", L, r.um("Gat_a"), "Gat_a")
    n = parse_int("depth", depth, 1)
    f = parse_int("fingers", fingers, 1)
    gates, nodes = [], [Node(True)]
    for k in range(f):
        for i in range(n):
            gates.append((l_, w))
            nodes.append(Node(False) if i < n - 1 else Node(True))
    return strip(r, y0, gates, nodes).shapes


def prekeep_shapes(W: str, L: str, keeper_ratio: str, y0: int = 0) -> Shapes:
    """Precharge (W x L) and keeper (least contacted W, length from the ratio) on one strip:
    VDD | pre | X | keeper | VDD. keeper_ratio = (Wk/Lk) / (W/L), 0 < ratio <= 1."""
    r = default_rules()
    w = parse_um("W", W, r.um("Act_a"), "Act_a")
    l_ = parse_um("L", L, r.um("Gat_a"), "Gat_a")
    try:
        ratio = float(keeper_ratio)
    except ValueError:
        raise ParamError(f"parameter keeper_ratio={keeper_ratio!r} is not a number") from None
    if not 0 < ratio <= 1:
        raise ParamError(f"parameter keeper_ratio={keeper_ratio} must lie in (0, 1]: a keeper "
                         f"weaker than the precharge device")
    wk = r.dbu("Cnt_a") + 2 * r.dbu("Cnt_c")
    lk = round(wk * l_ / (w * ratio))
    lk += (-lk) % 5
    if lk < r.dbu("Gat_a"):
        raise ParamError(f"parameter keeper_ratio={keeper_ratio} gives a keeper length below "
                         f"rule Gat_a")
    return strip(r, y0, [(l_, w), (lk, wk)], [Node(True), Node(True), Node(True)]).shapes


def foot_shapes(W: str, L: str, fingers: str = "1", y0: int = 0) -> Shapes:
    return stack_shapes("n", W, L, "1", fingers, y0)


def inverter_shapes(Wn: str, Wp: str, L: str) -> Shapes:
    r = default_rules()
    t = template(r)
    wn = parse_um("Wn", Wn, r.um("Act_a"), "Act_a")
    wp = parse_um("Wp", Wp, r.um("Act_a"), "Act_a")
    l_ = parse_um("L", L, r.um("Gat_a"), "Gat_a")
    if t.nmos_band[0] + wn > t.nmos_band[1]:
        raise ParamError(f"parameter Wn={Wn} um does not fit the NMOS band of the slice template")
    if t.pmos_band[0] + wp > t.pmos_band[1]:
        raise ParamError(f"parameter Wp={Wp} um does not fit the PMOS band of the slice template")
    n = strip(r, t.nmos_band[0], [(l_, wn)], [Node(True), Node(True)])
    p = strip(r, t.pmos_band[0], [(l_, wp)], [Node(True), Node(True)])
    s = Shapes()
    s.merge(n.shapes)
    s.merge(p.shapes)
    s.add(POLY, n.gate_x[0], t.nmos_band[0] + wn, n.gate_x[0] + l_, t.pmos_band[0])
    return s


def tapstrip_shapes(kind: str, pitch: str, sites: str) -> Shapes:
    r = default_rules()
    t = template(r)
    p = _check_pitch(t, pitch)
    n = parse_int("sites", sites, 1)
    return tap_strip(r, t, p * n, kind)


def dominocell_shapes(cell: str, form: str = "row") -> Shapes:
    """A whole cell drawn from its description cells/<cell>/ (pcells.domino.cell_shapes: the
    generator of its kind): a row cell in its row form (kit-style taps) or its slice form (no
    taps), or an end-cap (one form, "row")."""
    names = all_cell_names()
    if cell not in names:
        raise ParamError(f"parameter cell={cell!r} is not a cell of cells/list.txt "
                         f"({', '.join(names)})")
    if form not in ("row", "slice"):
        raise ParamError(f"parameter form={form!r} is not 'row' or 'slice'")
    try:
        shapes, _width = cell_shapes(load(cell), form=form)
    except DescriptionError as e:
        raise ParamError(f"parameter cell={cell}: its description is refused: {e}") from None
    return shapes


def insert_shapes(layout: db.Layout, cell: db.Cell, s: Shapes) -> None:
    r = default_rules()
    for key, boxes in s.boxes.items():
        li = layout.layer(*r.kit_layer(*key))
        for b in boxes:
            cell.shapes(li).insert(db.Box(*b))
    for key, text, x, y in s.texts:
        t = db.Text(text, db.Trans(x, y))
        t.size = TEXT_SIZE_NM
        cell.shapes(layout.layer(*r.kit_layer(*key))).insert(t)


class _Base(db.PCellDeclarationHelper):
    PARAMS: tuple = ()

    def __init__(self):
        super().__init__()
        for name, default in self.PARAMS:
            self.param(name, self.TypeString, name, default=default)

    def produce_impl(self):
        s = self.shapes_for(*[getattr(self, n) for n, _ in self.PARAMS])
        insert_shapes(self.layout, self.cell, s)


class Stack(_Base):
    PARAMS = (("type", "n"), ("W", "0.64"), ("L", "0.13"), ("depth", "3"), ("fingers", "1"))

    def shapes_for(self, type, W, L, depth, fingers):  # noqa: A002
        return stack_shapes(type, W, L, depth, fingers)


class PreKeep(_Base):
    PARAMS = (("W", "1.0"), ("L", "0.13"), ("keeper_ratio", "0.08"))

    def shapes_for(self, W, L, keeper_ratio):
        return prekeep_shapes(W, L, keeper_ratio)


class Foot(_Base):
    PARAMS = (("W", "0.64"), ("L", "0.13"), ("fingers", "1"))

    def shapes_for(self, W, L, fingers):
        return foot_shapes(W, L, fingers)


class Inverter(_Base):
    PARAMS = (("Wn", "0.64"), ("Wp", "1.0"), ("L", "0.13"))

    def shapes_for(self, Wn, Wp, L):
        return inverter_shapes(Wn, Wp, L)


class TapStrip(_Base):
    PARAMS = (("kind", "p"), ("pitch", "0.48"), ("sites", "4"))

    def shapes_for(self, kind, pitch, sites):
        return tapstrip_shapes(kind, pitch, sites)


class DominoCell(_Base):
    """A whole cell of cells/list.txt (choices read from the list when the library loads), in
    its row form or its slice form (an end-cap: row only)."""
    PARAMS = (("cell", (cell_names() or [""])[0]), ("form", "row"))

    def __init__(self):
        db.PCellDeclarationHelper.__init__(self)
        self.param("cell", self.TypeString, "cell (cells/list.txt)", default=self.PARAMS[0][1],
                   choices=[(n, n) for n in all_cell_names()])
        self.param("form", self.TypeString, "form (row: with taps; slice: without)",
                   default=self.PARAMS[1][1], choices=[("row", "row"), ("slice", "slice")])

    def shapes_for(self, cell, form="row"):
        return dominocell_shapes(cell, form)

    def produce(self, layout, layers, parameters, cell):
        # the helper keeps the target cell in self.cell, which hides a parameter named 'cell':
        # take the values from the parameter list (declaration order) instead
        insert_shapes(layout, cell, self.shapes_for(parameters[0], parameters[1]))


PCELLS = {"IDOM_Stack": (Stack, stack_shapes), "IDOM_PreKeep": (PreKeep, prekeep_shapes),
          "IDOM_Foot": (Foot, foot_shapes), "IDOM_Inverter": (Inverter, inverter_shapes),
          "IDOM_TapStrip": (TapStrip, tapstrip_shapes),
          "IDOM_DominoCell": (DominoCell, dominocell_shapes)}


def kit_technology() -> str:
    """The kit's KLayout technology name: the <name> of
    $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/*.lyt (exactly one file)."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set: set it to the folder that holds ihp-sg13g2 "
                        "(the PCells read the kit's DRC deck and technology file)")
    tech_dir = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
    lyts = sorted(tech_dir.glob("*.lyt"))
    if len(lyts) != 1:
        raise RuleError(f"expected one KLayout technology file (*.lyt) in {tech_dir}, "
                        f"found {len(lyts)}")
    try:
        name = ET.parse(lyts[0]).getroot().findtext("name")
    except ET.ParseError as e:
        raise RuleError(f"{lyts[0]}: not readable as a technology file ({e})") from None
    if not name or not name.strip():
        raise RuleError(f"{lyts[0]}: no technology <name>")
    return name.strip()


class IdomLibrary(db.Library):
    def __init__(self, technology: str):
        self.description = "Inlet-Domino PCells: primitives and domino cells (IHP SG13G2)"
        for name, (cls, _) in PCELLS.items():
            self.layout().register_pcell(name, cls())
        self.technology = technology   # before register(): KLayout files it under this technology
        self.register(LIB_NAME)


def register() -> IdomLibrary:
    """Register the library (once per process) for the kit's technology."""
    global _lib
    if _lib is None:
        _lib = IdomLibrary(kit_technology())
    return _lib


def summary(lib: db.Library) -> str:
    """One line: library name, technology and the PCells KLayout holds for it."""
    techs = ", ".join(lib.technologies()) or "no technology"
    names = lib.layout().pcell_names()
    return f"{lib.name()} registered for technology {techs}: {len(names)} PCells {', '.join(names)}"


def drawn(ly: db.Layout, cell: db.Cell) -> int:
    """Number of shapes a (PCell) cell holds over all layers; 0 when the PCell failed."""
    return sum(cell.shapes(li).size() for li in ly.layer_indexes())


def _main() -> int:
    """``klayout -zz -r pcells/library.py``: register through the module pcells.library (one
    copy of the classes in the process), draw each PCell once with its defaults on a layout of
    the library's technology, print one line."""
    try:
        from pcells import library as module
        lib = module.register()
        tech = lib.technologies()[0]
        ly = db.Layout()
        ly.technology_name = tech
        for name in lib.layout().pcell_names():
            cell = ly.create_cell(name, lib.name(), {})
            # a PCell that raises leaves a cell with a (0,0;0,0) box and no shapes
            if cell is None or not drawn(ly, cell):
                raise RuleError(f"PCell {name} of {lib.name()} drew nothing with its defaults")
    except (RuleError, ParamError, DescriptionError) as e:
        print(f"error: PCell library {LIB_NAME} not loaded: {e}", file=sys.stderr)
        return 1
    print(module.summary(lib))
    return 0


_lib: IdomLibrary | None = None
if __name__ == "__main__":
    # run as a script (klayout -r): the module registers, this copy only reports
    _status = _main()
    if _status:
        sys.exit(_status)
else:
    register()

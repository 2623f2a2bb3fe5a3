"""The Inlet-Domino primitive PCells, registered as one KLayout library ("IDOM").

Load in KLayout with ``klayout -zz -r pcells/library.py`` (PYTHONPATH at the repo root), or
import it from Python (``import pcells.library``) with the klayout module. Parameters are
strings in um (as the kit's PCells take them); a bad parameter raises ParamError naming the
parameter and the rule, and produces no shapes.

  IDOM_Stack      series MOS stack: type n|p, W, L, depth, fingers
  IDOM_PreKeep    precharge PMOS and weak keeper PMOS sharing the dynamic node: W, L, keeper_ratio
  IDOM_Foot       clocked NMOS foot: W, L, fingers
  IDOM_Inverter   static output inverter (NMOS and PMOS on one gate column): Wn, Wp, L
  IDOM_TapStrip   kit-style tap under a rail: kind p|n, pitch (slice pitch), sites

Every primitive is drawn by pcells.geometry.strip / tap_strip from the rule table only.
"""
from __future__ import annotations

import klayout.db as db

from pcells.geometry import (POLY, Node, ParamError, Shapes, parse_int, parse_um,
                             strip, tap_strip)
from pdk.rules import default_rules
from pdk.template import template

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


def insert_shapes(layout: db.Layout, cell: db.Cell, s: Shapes) -> None:
    r = default_rules()
    for key, boxes in s.boxes.items():
        li = layout.layer(*r.kit_layer(*key))
        for b in boxes:
            cell.shapes(li).insert(db.Box(*b))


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


PCELLS = {"IDOM_Stack": (Stack, stack_shapes), "IDOM_PreKeep": (PreKeep, prekeep_shapes),
          "IDOM_Foot": (Foot, foot_shapes), "IDOM_Inverter": (Inverter, inverter_shapes),
          "IDOM_TapStrip": (TapStrip, tapstrip_shapes)}


class IdomLibrary(db.Library):
    def __init__(self):
        self.description = "Inlet-Domino primitive PCells (IHP SG13G2)"
        for name, (cls, _) in PCELLS.items():
            self.layout().register_pcell(name, cls())
        self.register(LIB_NAME)


_lib = IdomLibrary()

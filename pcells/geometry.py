"""Primitive geometry of the Inlet-Domino PCells.

Every length comes from the rule table (pdk/rules.py) or from the slice template
(pdk/template.py); nothing here is copied from, or calls, the kit's device PCells.
Coordinates are integers in nm (database unit 1 nm); every result is on the kit's 5 nm grid.

The central primitive is a *strip*: one Activ region crossed by a row of vertical gates,
with its source/drain regions ("nodes") either contacted (a column of contacts) or not
(a bare gap between two series gates). A series NMOS stack, a foot, an inverter half and a
precharge/keeper pair are strips with different parameters (see pcells/library.py).
"""
from __future__ import annotations

from dataclasses import dataclass, field

from pdk.rules import Rules, default_rules, snap_up
from pdk.template import GROUND, POWER, Template, template


class ParamError(ValueError):
    """A bad PCell parameter; the message names the parameter and the rule."""


def _box(x1, y1, x2, y2):
    return (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


@dataclass
class Shapes:
    """Boxes per kit layer name, plus labels: a layout fragment independent of KLayout."""
    boxes: dict = field(default_factory=dict)    # layer key -> list of (x1, y1, x2, y2)
    texts: list = field(default_factory=list)    # (layer key, text, x, y)

    def add(self, layer, x1, y1, x2, y2):
        for v in (x1, y1, x2, y2):
            if v % 5:
                raise ParamError(f"shape on {layer} off the 5 nm grid: {(x1, y1, x2, y2)}")
        self.boxes.setdefault(layer, []).append(_box(x1, y1, x2, y2))

    def label(self, layer, text, x, y):
        self.texts.append((layer, text, x, y))

    def merge(self, other: "Shapes", dx: int = 0, dy: int = 0):
        for k, bl in other.boxes.items():
            for b in bl:
                self.add(k, b[0] + dx, b[1] + dy, b[2] + dx, b[3] + dy)
        for (k, t, x, y) in other.texts:
            self.label(k, t, x + dx, y + dy)


# layer keys: (kit layer name, purpose)
ACTIV = ("Activ", "drawing")
POLY = ("GatPoly", "drawing")
CONT = ("Cont", "drawing")
M1 = ("Metal1", "drawing")
M1_PIN = ("Metal1", "pin")
M1_TXT = ("Metal1", "text")
NWELL = ("NWell", "drawing")
PSD = ("pSD", "drawing")
BOUNDARY = ("prBoundary", "boundary")
SUBSTRATE = ("Substrate", "drawing")   # the kit's LVS marker of a ptap1 tie (with a TEXT label)
TEXT = ("TEXT", "drawing")             # the kit's LVS text layer (ntap1 / ptap1 labels)


def parse_um(name: str, value, rule_min_um: float | None = None, rule: str | None = None) -> int:
    """A string parameter in um -> nm on the 5 nm grid; errors name the parameter and rule."""
    try:
        v = float(str(value).strip().rstrip("u"))
    except ValueError:
        raise ParamError(f"parameter {name}={value!r} is not a number (um)") from None
    nm = round(v * 1000)
    if abs(v * 1000 - nm) > 1e-6 or nm % 5:
        raise ParamError(f"parameter {name}={value!r} is not on the 5 nm grid")
    if rule_min_um is not None and v < rule_min_um - 1e-9:
        raise ParamError(f"parameter {name}={value} um is below rule {rule} ({rule_min_um} um)")
    return nm


def parse_int(name: str, value, least: int = 1) -> int:
    try:
        n = int(str(value).strip())
    except ValueError:
        raise ParamError(f"parameter {name}={value!r} is not a whole number") from None
    if n < least:
        raise ParamError(f"parameter {name}={n} must be at least {least}")
    return n


@dataclass
class Node:
    """A source/drain region of a strip, between two gates (or a gate and the strip end)."""
    contacted: bool
    width: int | None = None      # region length along x; None: the least the rules allow
    rows: str = "all"             # which contact rows: 'all', 'low', 'high'
    # where an end region's contact sits: 'gate' (next to the gate), else at the outer Activ
    # edge ('centre' and 'outer' both); an inner region always centres its contact
    contact_at: str = "centre"


@dataclass
class StripResult:
    shapes: Shapes
    gate_x: list                  # left x of each gate
    node_x: list                  # (x_left, x_right) of each node region
    contacts: list                # per node: list of contact boxes
    width: int                    # Activ length


def contact_rows(r: Rules, y0: int, w: int, rows: str) -> list[int]:
    """Bottom y of each contact row that fits in an Activ of height w at y0."""
    c, enc, sp = r.dbu("Cnt_a"), r.dbu("Cnt_c"), r.dbu("Cnt_b")
    avail = w - 2 * enc
    if avail < c:
        raise ParamError(f"Activ height {w / 1000} um holds no contact (rules Cnt.a, Cnt.c)")
    n = 1 + (avail - c) // (c + sp)
    ys = [y0 + enc + i * (c + sp) for i in range(n)]
    if rows == "low":
        return ys[:1]
    if rows == "high":
        return [y0 + w - enc - c]
    return ys


def strip(r: Rules, y0: int, gates: list, nodes: list) -> StripResult:
    """One Activ strip from x=0, bottom at y0.

    gates: list of (L, W) per gate, left to right (W may differ: the Activ then steps inside
    the node region between two gates of different W, keeping Gat.d from the narrower gate's
    poly and Cnt.c around the contacts). nodes: len(gates)+1 Node objects.
    """
    if len(nodes) != len(gates) + 1:
        raise ParamError("a strip needs one node more than gates")
    if not nodes[0].contacted or not nodes[-1].contacted:
        raise ParamError("both ends of a strip must be contacted")
    c, enc, cf, gb = r.dbu("Cnt_a"), r.dbu("Cnt_c"), r.dbu("Cnt_f"), r.dbu("Gat_b")
    endcap, gd = r.dbu("Gat_c"), r.dbu("Gat_d")
    s = Shapes()
    x = 0
    gate_x, node_x, contacts = [], [], []
    for i, nd in enumerate(nodes):
        end = i == 0 or i == len(nodes) - 1
        wl = gates[i - 1][1] if i > 0 else None
        wr = gates[i][1] if i < len(gates) else None
        step = wl is not None and wr is not None and wl != wr
        if nd.contacted:
            least = (enc + c + cf) if end else (2 * cf + c)
            if step:
                least = gd + enc + c + cf
        else:
            if step:
                raise ParamError("an uncontacted node cannot join gates of different W")
            least = gb
        width = nd.width if nd.width is not None else least
        if width < least:
            raise ParamError(f"node {i} region {width / 1000} um is below {least / 1000} um "
                             f"(rules Cnt.a/Cnt.c/Cnt.f/Gat.b)")
        x_l, x_r = x, x + width
        node_x.append((x_l, x_r))
        # Activ of the node region: height of the wider neighbour, with a step if needed
        hs = [w for w in (wl, wr) if w is not None]
        h = max(hs)
        if step:
            narrow, wide = (wl, wr) if wl < wr else (wr, wl)
            xj = x_l + gd if wl < wr else x_r - gd
            if wl < wr:
                s.add(ACTIV, x_l, y0, xj, y0 + narrow)
                s.add(ACTIV, xj, y0, x_r, y0 + wide)
            else:
                s.add(ACTIV, x_l, y0, xj, y0 + wide)
                s.add(ACTIV, xj, y0, x_r, y0 + narrow)
        else:
            s.add(ACTIV, x_l, y0, x_r, y0 + h)
        cl = []
        if nd.contacted:
            if step and wl < wr:
                cx = x_r - cf - c
            elif step:
                cx = x_l + cf
            elif end and nd.contact_at == "outer":
                cx = x_l + enc if i == 0 else x_r - enc - c
            elif i == 0:
                cx = x_r - cf - c if nd.contact_at == "gate" else x_l + enc
            elif i == len(nodes) - 1:
                cx = x_l + cf if nd.contact_at == "gate" else x_r - enc - c
            else:
                cx = x_l + (width - c) // 2
                cx -= cx % 5
            for yb in contact_rows(r, y0, h, nd.rows):
                s.add(CONT, cx, yb, cx + c, yb + c)
                cl.append((cx, yb, cx + c, yb + c))
        contacts.append(cl)
        x = x_r
        if i < len(gates):
            L, W = gates[i]
            gate_x.append(x)
            s.add(ACTIV, x, y0, x + L, y0 + W)
            s.add(POLY, x, y0 - endcap, x + L, y0 + W + endcap)
            x += L
    return StripResult(s, gate_x, node_x, contacts, x)


def tap_strip(r: Rules, t: Template, width: int, kind: str) -> Shapes:
    """Kit-style tap under a rail: Activ across the whole width, one contact per site.

    kind 'p' (under VSS, in pSD, outside NWell) or 'n' (under VDD, inside NWell, no pSD).
    """
    if kind not in ("p", "n"):
        raise ParamError(f"parameter kind={kind!r} must be 'p' or 'n'")
    t.check_width(width, "parameter width")
    s = Shapes()
    yc = 0 if kind == "p" else t.height
    h = t.tap_h
    s.add(ACTIV, 0, yc - h // 2, width, yc + h // 2)
    c = r.dbu("Cnt_a")
    for k in range(width // t.tap_cont_pitch):
        x = k * t.tap_cont_pitch + (t.tap_cont_pitch - c) // 2
        s.add(CONT, x, yc - c // 2, x + c, yc + c // 2)
    if kind == "p":
        s.add(PSD, -t.psd_x_ext, t.ptap_psd[0], width + t.psd_x_ext, t.ptap_psd[1])
    return s


def frame(r: Rules, t: Template, width: int) -> Shapes:
    """Rails, taps, NWell, PMOS pSD and boundary of a cell of the given width."""
    t.check_width(width, "cell width")
    s = Shapes()
    s.merge(tap_strip(r, t, width, "p"))
    s.merge(tap_strip(r, t, width, "n"))
    hr = t.rail_w // 2
    s.add(M1, 0, -hr, width, hr)
    s.add(M1, 0, t.height - hr, width, t.height + hr)
    s.add(M1_PIN, 0, -hr, width, hr)
    s.add(M1_PIN, 0, t.height - hr, width, t.height + hr)
    s.label(M1_TXT, GROUND, width // 2, 0)
    s.label(M1_TXT, POWER, width // 2, t.height)
    s.add(NWELL, -t.nwell_x_ext, t.nwell_y[0], width + t.nwell_x_ext, t.nwell_y[1])
    s.add(PSD, -t.psd_x_ext, t.pmos_psd_y[0], width + t.psd_x_ext, t.pmos_psd_y[1])
    s.add(BOUNDARY, 0, 0, width, t.height)
    return s


def without_taps(s: Shapes, r: Rules, t: Template, width: int) -> Shapes:
    """The slice form of a row-form cell drawn by ``frame``: the same shapes less the two tap
    strips (Activ, contacts and the VSS tap's pSD) that ``frame`` drew for this width. Every
    other shape, the NWell and the PMOS pSD included, stays, so a slice has the same NWell and
    pSD edges as its row form; its bodies reach a supply only through the end-caps' taps.
    Raises ParamError when a tap shape of ``frame`` is missing (the cell was not drawn on it)."""
    out = Shapes(boxes={k: list(v) for k, v in s.boxes.items()}, texts=list(s.texts))
    for kind in ("p", "n"):
        for key, boxes in tap_strip(r, t, width, kind).boxes.items():
            for b in boxes:
                have = out.boxes.get(key, [])
                if b not in have:
                    raise ParamError(f"the {kind}-tap shape {b} on {key[0]} is not in the cell")
                have.remove(b)
    return out


def poly_contact(r: Rules, xc: int, yb: int) -> Shapes:
    """A contact on GatPoly centred at xc with bottom yb, with its poly pad (Cnt.d)."""
    c, d = r.dbu("Cnt_a"), r.dbu("Cnt_d")
    s = Shapes()
    x = xc - c // 2
    x -= x % 5
    s.add(CONT, x, yb, x + c, yb + c)
    s.add(POLY, x - d, yb - d, x + c + d, yb + c + d)
    return s


def round_site(t: Template, x: int) -> int:
    return -(-x // t.site) * t.site


__all__ = ["ParamError", "Shapes", "Node", "strip", "tap_strip", "frame", "without_taps",
           "poly_contact", "SUBSTRATE", "TEXT",
           "parse_um", "parse_int", "contact_rows", "round_site", "snap_up",
           "ACTIV", "POLY", "CONT", "M1", "M1_PIN", "M1_TXT", "NWELL", "PSD", "BOUNDARY",
           "default_rules", "template"]

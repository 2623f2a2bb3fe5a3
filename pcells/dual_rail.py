"""The dual-rail domino cell generator: draws a footed dual-rail (DCVS) domino cell from its
description.

    python -m pcells.domino <cell> <out.gds>        # pcells.domino.cell_shapes picks this one
    from pcells.dual_rail import dual_rail_shapes    # dual_rail_shapes(cell) -> (Shapes, width_nm)

The cell comes from a description (``cells.describe.Cell``); this module names no cell, pin,
net or device: every label, every device position and every size comes from the Cell (its
inputs, clock, rails, evaluation tree ``c.devices``, foot net and sizes). Geometry comes from
the rule table (pdk/rules.py) and the slice template (pdk/template.py) only, through the
primitives of pcells/geometry.py (strip, Node, poly_contact, frame, round_site).

What it accepts
  * kind ``domino_dual_rail`` with two rails, each with one precharge PMOS (clock gate,
    supply to its dynamic node), one keeper PMOS (gate on its own output) and a static output
    inverter (two devices), and one clocked NMOS foot (the role ``foot``);
  * an evaluation tree that is a two-level cascode (the DCVS tree of an XOR/XNOR pair): two
    devices from the foot net to two inner nets P and Q (P is the top of the first of them in
    the description), each gated by its own input; four devices joining each rail's dynamic
    node to P and to Q; the B level cross-shared: the device of the first rail to Q and the
    device of the second rail to P have one gate input (call it g1), the device of the first
    rail to P and the device of the second rail to Q another (g2); the four inputs (the two
    A-level ones, g1, g2) are the data inputs of the cell, each used as said;
  * sizes L, Wn, Wp, Wk, Lk (um) and, optionally, Wf, Wno, Wpo, nfo, the same for both rails,
    meaning what pcells/domino.py says they mean (foot Wf, output inverter NMOS Wno and PMOS
    nfo fingers of Wpo, keeper Wk x Lk, precharge Wp, evaluation devices Wn, every length but
    the keepers' L), on the kit's 5 nm grid, with that generator's limits (rules Gat.a, Act.a,
    Cnt.a + 2 Cnt.c, the template's bands, nfo 1 to 4); Wn in addition tall enough for the
    tree's three Metal1 rows (below: 0.92 um with the kit's rules); Wp low enough for the top
    clock bar (Gat.d above the precharge and below the supply tap);
  * finger counts: the foot in nff parallel fingers of Wf (size nff, 1 or 2, default 1); each
    A-level device (above the foot net) in 1 or 2 parallel fingers of Wn (its network entry's
    ``fingers``, default 1), each of the two on its own; every B-level device in one finger.
    With every count 1 the cell is drawn as before these counts existed;
  * supplies named as the template's rails (pdk/template.py POWER / GROUND).

What it refuses (ParamError naming the reason and the rule or the description field): another
kind; a rail count other than two; a role with another number of devices (one precharge, one
keeper, two inverter devices per rail, one foot); a tree of another shape (another device
count, a device off the two levels, a dynamic node without its two B-level devices, another
gate sharing, an input used otherwise than said above); a finger count it does not draw (nff
or an A-level device's fingers other than 1 or 2, a B-level device in more than one finger, a
count that is not a whole number of one or more); a size that is not a positive number, off
the 5 nm grid, below its rule or outside the template's bands; supplies that are not the
template's rails; a rule table that leaves the floor plan without room (each check names the
rule).

Floor plan (left to right; every distance from the rule table). The first rail (c.rails[0],
the first output in port order) is drawn on the left, mirrored; the second on the right:

  PMOS:  VDD Pout Y0 Pout VDD keep X0 pre VDD   ....free....   VDD pre X1 keep VDD Pout Y1 Pout VDD
  NMOS:     Y0 Nout VSS     GND foot F a P g2 X0 g1 Q | P g1 X1 g2 Q a' F      VSS Nout Y1
                                    strip 1           |     strip 2

(drawn for nfo = 2; with nfo output fingers the run after the keeper is VDD Pout Y Pout VDD
... as in pcells/domino.py.) Strip 1 = ground | foot | F | A-level device to P (a) | P | first
rail's device to P (gate g2) | X0 | first rail's device to Q (g1) | Q; strip 2, Act.b to its
right = P |
second rail's device to P (g1) | X1 | second rail's device to Q (g2) | Q | A-level device to Q
(a') | F. Every tree node is contacted. X0's contact sits on the upper contact row Cnt.f left of
the g1 gate, its riser M1.b right of the g2 pad; X1's on the upper row M1.b right of the Q jog
and of the g1 pad.

Vertical bands: NMOS Activ at the bottom of the template's NMOS band, PMOS Activ at the bottom of
its PMOS band (or higher, to clear the Metal1 levels), as in pcells/domino.py. Three Metal1 rows
cross the tree: the bottom row (M1.e over the ground rail, along which it runs) joins the two
F nodes, whose contacts sit on the NMOS low contact row with pads dropping to it; the middle row
(M1.b above the bottom row) joins the two P nodes and, from a jog between strip 2's P contact and
X1's, Q on to strip 2's Q; the upper contact row carries Q from the end of strip 1 to that jog,
and X0 and X1, whose risers (their contacts' M1.c1 below) climb to level U. No foot pad lies
under a middle-row wire. Level L (poly contacts Cnt.e above the NMOS Activ) holds the pins, each
a Metal1 square one poly pad wide (a Via1 landing, M1.d) on its gate: the clock on the foot, a
and a' on theirs, g2 on the first rail's device to P, g1 on the second rail's device to P (its
Metal1 raised M1.b above the upper-row Q wire), apart by the access gate's Metal2 spacing
(signoff/access.py); and each rail's keeper gate contact with its output wire. Level U holds
the dynamic-node wires, X0 from its riser to the left, X1 to the right. No wire of the cell is
on Metal2. Poly joins the shared gates: the g1 gates (the two around the strip gap) by a bar
Gat.d above the NMOS Activ; the g2 gates (outside them) by a bar at level U (Gat.b above the
level-L pads) that steps down to Gat.b above the g1 bar once it is Gat.b past the g1 pad; the
foot's gate runs straight up into the first precharge gate, and a bar Gat.d above the
precharge Activ (the top clock bar) joins it to the second precharge gate. Metal1 crosses every
bar and gate column freely (the free PMOS band over the tree holds only the top clock bar).

Each rail's stage follows the keeper strip of pcells/domino.py: PMOS VDD | pre | X | keep | VDD
| Pout ..., the precharge sharing X's diffusion with the keeper (an Activ step when Wp != Wk);
the keeper gate drops a stem to its contact pad at level L at its end towards the output
fingers; X's PMOS contacts drop a stub to level U; the inverter's NMOS strip (VSS | Nout | Y)
under the first output finger, one poly column from Nout to that finger with its level-U
contact Gat.b past the keeper; the output column from the NMOS to the PMOS output contacts,
widened to a Via1 landing (V1.a + 2 V1.c) away from the inverter, is the pin; the output wire
at level L runs from the keeper's gate contact over the output columns. X's node is wide
enough for the keeper's pad to sit Gat.b (its output wire M1.b) clear of the clock pad on the
first rail's precharge column. The first rail's precharge gate is the foot's column; the
second rail sits as far left as its precharge gate's endcap Gat.b past the g2 bar, its keeper
pad Gat.b (its output wire M1.b) past the last level-L pad and its NMOS strip Act.b past the
tree (its ground strap M1.b past the foot pad) allow. The width is the least multiple of the
site that holds all of it with the template's Activ edge margin.

Further fingers (nff = 2, an A-level device in two fingers). Two fingers of one device share
the node between them, so a pair of A-level fingers puts an F node between its gates, below
the middle row that carries P (or Q) past it; such an F node is contacted on the upper row
instead and joined to the bottom row by an upper-row wire. The NMOS row then reads (all three
counts 2; the rails as above):

  GND foot F0 | P' a F1 a P g2 X0 g1 Q | P g1 X1 g2 Q a' F2 a' Q3 | F3 foot GND
   foot strip |        strip 1         |         strip 2          |  foot strip

  * a in two fingers: the foot moves to its own strip GND | foot | F0 (F0's contact on the low
    row), which sits left of the first precharge column as far as the first rail allows (its
    keeper's gate pad Gat.b left of the poly jog below, its NMOS strip Act.b and its ground
    strap M1.b left of the foot strip); the foot's gate rises to a poly jog at level L (Gat.d
    above the NMOS Activ) that joins it to the first precharge column, which runs down to it;
    the clock pin sits on that jog, its pad Gat.b (its Metal1 M1.b) right of the first rail's
    keeper pad (output wire), a filler closing a notch under Gat.b between the pad and the
    precharge column. Strip 1 (Act.b right of the foot strip) begins P' | a | F1 | a | P: the
    contact of P' on the middle row, which now starts there; F1's contact on the upper row at
    its left, its wire running left over P' to a drop (a Metal1 column down to the bottom row,
    joined to F0's pad when closer to it than M1.b) that stands far enough right of the clock
    pad to keep M1.b to it corner to corner; F1 is as wide as that wire's end needs to keep
    the same clearance from the a pin pad, which stays on the second a gate; the first a gate
    joins that pad by a poly bar at level L.
  * a' in two fingers: strip 2 ends Q | a' | F2 | a' | Q3: Q3's contact on the middle row,
    which Q follows to it; F2's contact on the upper row at its right, F2 as wide as the
    clearance of its wire's end from the a' pin pad (on the first a' gate) needs; its wire runs
    right over Q3 to the second foot finger's F3 (nff = 2) or, with one foot finger, to a drop
    M1.b right of Q3's Metal1; the second a' gate joins the a' pad by a poly bar at level L.
  * nff = 2: the second foot finger is a strip F3 | foot | GND Act.b right of strip 2 (F3's
    contact on the low row, on the bottom row, its Metal1 rising to the upper row when F2's
    wire ends there; GND's ground strap to the rail); the second rail then sits as far left as
    its NMOS strip Act.b and its ground strap M1.b right of that strip, and its keeper's gate
    pad Gat.b right of the foot's poly jog, allow (besides the limits above, with its
    precharge column Gat.b past the whole g2 bar and the last level-L poly); the foot's gate
    rises to a poly jog at level L joined to the second precharge column, which runs down to
    it.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from pcells.domino import MAX_OUT_FINGERS, OPTIONAL_SIZES, SIZE_KEYS, _nm
from pcells.geometry import (CONT, M1, M1_PIN, M1_TXT, POLY, Node, ParamError, Shapes,
                             frame, poly_contact, round_site, strip)
from pdk.rules import GRID_NM, Rules, default_rules, snap_up
from pdk.template import GROUND, POWER, Template, template

KIND = "domino_dual_rail"
# devices the generator draws per role of each rail, and of the cell (the foot)
RAIL_ROLE_COUNTS = {"precharge": 1, "keeper": 1, "inverter": 2}
FOOT_COUNT = 1
# parallel fingers the generator draws: of the foot (size nff) and of each A-level device (its
# network entry's fingers); every B-level device is one finger
MAX_FOOT_FINGERS = 2
MAX_A_FINGERS = 2


# -- the description -------------------------------------------------------------------------
@dataclass(frozen=True)
class Tree:
    """The evaluation tree mapped onto the floor plan."""
    p: str              # inner net above the first A-level device
    q: str              # inner net above the second
    a_p: str            # gate input of the A-level device foot -> p
    a_q: str            # gate input of the A-level device foot -> q
    g1: str             # gate of (rail 0 dyn -> q) and (rail 1 dyn -> p)
    g2: str             # gate of (rail 0 dyn -> p) and (rail 1 dyn -> q)
    f_p: int = 1        # parallel fingers of the A-level device foot -> p
    f_q: int = 1        # parallel fingers of the A-level device foot -> q


def _check_tree(c) -> Tree:
    devs = list(getattr(c, "devices", None) or [])
    foot = c.foot_net
    dyn = [r.dynamic for r in c.rails]
    if len(devs) != 6:
        raise ParamError(f"evaluation tree has {len(devs)} devices; this generator draws the "
                         f"two-level cascode tree of 6 (two above the foot net, four below the "
                         f"dynamic nodes)")
    low = [d for d in devs if d.bottom == foot]
    if len(low) != 2 or any(d.top in dyn or d.top == foot for d in low):
        raise ParamError(f"evaluation tree: {len(low)} device(s) above the foot net {foot}; "
                         f"this generator draws two, each to its own inner net")
    p, q = low[0].top, low[1].top
    if p == q:
        raise ParamError(f"evaluation tree: both devices above the foot net go to {p}; this "
                         f"generator draws two inner nets")
    upper = {}
    for d in devs:
        if d in low:
            continue
        if d.top not in dyn or d.bottom not in (p, q):
            raise ParamError(f"evaluation tree: device {d.name} ({d.top} - {d.bottom}) does not "
                             f"join a dynamic node to one of the inner nets {p}, {q}")
        if (d.top, d.bottom) in upper:
            raise ParamError(f"evaluation tree: two devices join {d.top} to {d.bottom}")
        upper[(d.top, d.bottom)] = d
    if len(upper) != 4:
        raise ParamError("evaluation tree: each dynamic node needs one device to each inner net")
    d0, d1 = dyn
    g1, g2 = upper[(d0, q)].input, upper[(d0, p)].input
    if upper[(d1, p)].input != g1 or upper[(d1, q)].input != g2 or g1 == g2:
        raise ParamError(f"evaluation tree: the B level is not cross-shared (the device "
                         f"{d0}-{q} and the device {d1}-{p} on one input, {d0}-{p} and {d1}-{q} "
                         f"on another); this generator draws that sharing only")
    ins = [low[0].input, low[1].input, g1, g2]
    if len(set(ins)) != 4 or sorted(ins) != sorted(c.inputs):
        raise ParamError(f"evaluation tree: the gate inputs {ins} are not the cell's four data "
                         f"inputs {list(c.inputs)}, each once on the A level or shared on the "
                         f"B level")
    nf = {}
    for d in devs:
        n = getattr(d, "fingers", 1)
        if isinstance(n, bool) or not isinstance(n, int) or n < 1:
            raise ParamError(f"evaluation tree: device {d.name} fingers={n!r} is not a count of "
                             f"one or more")
        if d in low and n > MAX_A_FINGERS:
            raise ParamError(f"evaluation tree: device {d.name} fingers={n}; this generator "
                             f"draws an A-level device (above the foot net) in 1 to "
                             f"{MAX_A_FINGERS} parallel fingers")
        if d not in low and n != 1:
            raise ParamError(f"evaluation tree: device {d.name} fingers={n}; this generator "
                             f"draws a B-level device (below a dynamic node) in one finger only")
        nf[d.name] = n
    return Tree(p=p, q=q, a_p=low[0].input, a_q=low[1].input, g1=g1, g2=g2,
                f_p=nf[low[0].name], f_q=nf[low[1].name])


def check_cell(c) -> tuple[dict, Tree]:
    """Refuse what this generator cannot draw (see the module docstring); return the sizes in
    nm and the tree. Raises ParamError naming the reason."""
    if getattr(c, "kind", None) != KIND:
        raise ParamError(f"kind {getattr(c, 'kind', None)!r} is not {KIND}: this generator "
                         f"draws footed dual-rail domino cells only")
    if (c.power, c.ground) != (POWER, GROUND):
        raise ParamError(f"supplies {c.power}/{c.ground} are not the slice template's rails "
                         f"{POWER}/{GROUND} (pdk/template.py)")
    rails = list(getattr(c, "rails", None) or [])
    if len(rails) != 2:
        raise ParamError(f"{len(rails)} rail(s); this generator draws two")
    for rl in rails:
        for role, n in RAIL_ROLE_COUNTS.items():
            got = getattr(rl, role, None) or []
            if len(got) != n:
                raise ParamError(f"rail {rl.output}: role {role} has {len(got)} device(s); this "
                                 f"generator draws {n}")
    foot = (c.roles or {}).get("foot") or []
    if len(foot) != FOOT_COUNT:
        raise ParamError(f"role foot has {len(foot)} device(s); this generator draws "
                         f"{FOOT_COUNT}")
    tree = _check_tree(c)
    sizes = c.sizes or {}
    missing = [k for k in SIZE_KEYS if k not in sizes]
    if missing:
        raise ParamError(f"sizes {missing} missing (the generator needs {list(SIZE_KEYS)})")
    unknown = [k for k in sizes
               if k not in SIZE_KEYS and k not in OPTIONAL_SIZES and k not in ("nfo", "nff")]
    if unknown:
        raise ParamError(f"sizes {unknown} unknown (the generator draws {list(SIZE_KEYS)}, "
                         f"optionally {list(OPTIONAL_SIZES)}, nfo and nff)")
    out = {k: _nm(k, sizes[k]) for k in SIZE_KEYS}
    for k, dflt in OPTIONAL_SIZES.items():
        out[k] = _nm(k, sizes[k]) if k in sizes else out[dflt]
    nfo = sizes.get("nfo", 1)
    if isinstance(nfo, bool) or not isinstance(nfo, int) or not 1 <= nfo <= MAX_OUT_FINGERS:
        raise ParamError(f"size nfo={nfo!r} is not a finger count from 1 to "
                         f"{MAX_OUT_FINGERS} (fingers of the output PMOS)")
    out["nfo"] = nfo
    nff = sizes.get("nff", 1)
    if isinstance(nff, bool) or not isinstance(nff, int) or not 1 <= nff <= MAX_FOOT_FINGERS:
        raise ParamError(f"size nff={nff!r} is not a finger count from 1 to "
                         f"{MAX_FOOT_FINGERS} (parallel fingers of the foot)")
    out["nff"] = nff
    return out, tree


# -- small helpers ---------------------------------------------------------------------------
def _mirrored(s: Shapes, m: int) -> Shapes:
    """``s`` mirrored about the vertical line x = m/2 (x -> m - x)."""
    o = Shapes()
    for k, bl in s.boxes.items():
        for b in bl:
            o.add(k, m - b[2], b[1], m - b[0], b[3])
    for (k, txt, x, y) in s.texts:
        o.label(k, txt, m - x, y)
    return o


def _gap(a: tuple, b: tuple) -> float:
    """Euclidean spacing of two boxes (0 when they touch or overlap)."""
    dx = max(0, max(a[0], b[0]) - min(a[2], b[2]))
    dy = max(0, max(a[1], b[1]) - min(a[3], b[3]))
    return (dx * dx + dy * dy) ** 0.5


def _drop_contacts(res) -> None:
    """Remove a strip's own contacts (the generator places every tree contact itself)."""
    own = {b for cl in res.contacts for b in cl}
    res.shapes.boxes[CONT] = [b for b in res.shapes.boxes.get(CONT, []) if b not in own]


@dataclass
class _Rail:
    """One rail's stage, drawn facing right (its precharge gate at x 0..L), in local x."""
    shapes: Shapes
    inv_cont: tuple       # the inverter gate's contact at level U
    kpad: tuple           # the keeper gate's poly pad at level L
    kcont: tuple          # its contact
    pmos: tuple           # x extent of the PMOS strip
    nmos: tuple           # x extent of the NMOS output strip
    nmos_m1_left: int     # left edge of the NMOS output strip's Metal1 (its ground strap)
    ycol: tuple           # the output column (the pin)
    ywire: tuple          # the output wire at level L (keeper gate contact to the columns)
    dyn_stub: tuple       # the dynamic node's stub from the PMOS contact down to level U


def _rail_stage(r: Rules, rl, sz: dict, v: dict) -> _Rail:
    """The stage of rail ``rl`` in local coordinates (precharge gate at x = 0, facing right):
    PMOS VDD | pre | X | keep | VDD | Pout | Y | Pout | VDD ..., NMOS VSS | Nout | Y under the
    first output finger (see pcells/domino.py for the keeper strip it follows)."""
    L, Wp, Wk, Lk, Wpo, nfo, Wno = (sz[k] for k in ("L", "Wp", "Wk", "Lk", "Wpo", "nfo", "Wno"))
    c_, enc, cf, d = r.dbu("Cnt_a"), r.dbu("Cnt_c"), r.dbu("Cnt_f"), r.dbu("Cnt_d")
    gb, gd, endcap = r.dbu("Gat_b"), r.dbu("Gat_d"), r.dbu("Gat_c")
    m1w, m1s, m1e = r.dbu("M1_a"), r.dbu("M1_b"), r.dbu("M1_c1")
    pad = c_ + 2 * d
    yN0, yL, yLpad, yU, yP0 = v["yN0"], v["yL"], v["yLpad"], v["yU"], v["yP0"]
    rail_lo, rail_hi = v["rail_lo"], v["rail_hi"]

    # PMOS strip: VDD | pre | X | keep | VDD | Pout | Y | Pout | VDD ...
    x_node = gd + enc + c_ + cf if Wp != Wk else 2 * cf + c_
    # the keeper's gate pad (at its right end) Gat.b, and the output wire that starts at it
    # M1.b, right of a level-L pad on the precharge column (the first rail's clock pin)
    pre_pad = poly_contact(r, L // 2, yL).boxes[POLY][0]
    k_pad0 = poly_contact(r, L + x_node + Lk - pad // 2, yL)
    short = max(pre_pad[2] + gb - k_pad0.boxes[POLY][0][0],
                pre_pad[2] + m1s - (k_pad0.boxes[CONT][0][0] - m1e))
    if short > 0:
        x_node += snap_up(short)
    # VDD node between the keeper and the first output finger: the Activ step, and room for
    # the inverter's level-U pad Gat.b right of the keeper gate (as pcells/domino.py)
    vdd_node = snap_up(max(gd + enc + c_ + cf, gb - L - cf + m1s + m1e + c_ + d))
    gates = [(L, Wp), (Lk, Wk)] + [(L, Wpo)] * nfo
    nodes = [Node(True), Node(True, x_node), Node(True, vdd_node)]
    if nfo == 1:
        nodes.append(Node(True, enc + c_ + cf, contact_at="outer"))
    else:
        nodes += [Node(True, 2 * cf + c_) for _ in range(nfo - 1)]
        nodes.append(Node(True, contact_at="outer"))
    kp = strip(r, yP0, gates, nodes)
    dx = -kp.gate_x[0]
    y_nodes = list(range(3, len(nodes), 2))
    vdd_nodes = [0] + list(range(2, len(nodes), 2))

    def cb(res, ddx, node, k=0):
        b = res.contacts[node][k]
        return (b[0] + ddx, b[1], b[2] + ddx, b[3])

    s = Shapes()
    s.merge(kp.shapes, dx, 0)
    k0 = dx + kp.gate_x[1]
    x_inv = dx + kp.gate_x[2]
    # NMOS output strip: VSS | Nout | Y, Nout under the first output finger
    y_node = enc + c_ + cf
    ni = strip(r, yN0, [(L, Wno)], [Node(True, rows="low"),
                                     Node(True, y_node, contact_at="outer")])
    ni_dx = x_inv - ni.gate_x[0]
    s.merge(ni.shapes, ni_dx, 0)

    # inverter gate: one poly column from Nout to the first Pout, contact at level U
    s.add(POLY, x_inv, yN0 + Wno + endcap, x_inv + L, yP0 - endcap)
    if nfo > 1:
        x_last = dx + kp.gate_x[-1]
        bar_top = yP0 - gd
        if yP0 + enc - bar_top < cf:
            raise ParamError("output finger poly bar closer than Cnt.f to the PMOS contacts")
        s.add(POLY, x_inv, bar_top - r.dbu("Gat_a"), x_last + L, bar_top)
    inv_c_right = x_inv + L + cf - m1s - m1e
    pcu = poly_contact(r, inv_c_right - c_ // 2, yU)
    s.merge(pcu)
    if pcu.boxes[POLY][0][0] - (k0 + Lk) < gb:
        raise ParamError("inverter gate pad closer than Gat.b to the keeper gate")
    inv_cont = pcu.boxes[CONT][0]
    # keeper gate: poly stem down to level L, contact pad ending at the gate's right edge
    stem = min(pad, Lk)
    s.add(POLY, k0 + Lk - stem, yLpad[0], k0 + Lk, yP0 - endcap)
    kc = poly_contact(r, k0 + Lk - pad // 2, yL)
    s.merge(kc)
    kcont = kc.boxes[CONT][0]
    kpad = kc.boxes[POLY][0]

    # straps to the rails
    b = cb(ni, ni_dx, 0)
    s.add(M1, b[0], rail_lo - m1w, b[2], b[3] + m1e)
    nmos_m1_left = b[0]
    for node in vdd_nodes:
        bs = [cb(kp, dx, node, k) for k in range(len(kp.contacts[node]))]
        s.add(M1, bs[0][0], min(x[1] for x in bs) - m1e, bs[0][2], rail_hi + m1w)
    # X stub from the PMOS X contacts down to level U
    xa = [cb(kp, dx, 1, k) for k in range(len(kp.contacts[1]))]
    dyn_stub = (xa[0][0], yU, xa[0][2], max(x[3] for x in xa) + m1e)
    s.add(M1, *dyn_stub)

    # output column, widened to a Via1 landing (V1.a + 2 V1.c) away from the inverter
    yp = [cb(kp, dx, y_nodes[0], k) for k in range(len(kp.contacts[y_nodes[0]]))]
    yn = [cb(ni, ni_dx, 1, k) for k in range(len(ni.contacts[1]))]
    if not (yp[0][0] <= yn[0][0] and yn[0][2] <= max(yp[0][2], yp[0][0] + r.dbu("V1_a")
                                                     + 2 * r.dbu("V1_c"))):
        raise ParamError("output column: the NMOS and PMOS output contacts are not aligned")
    ylo = min(x[1] for x in yn) - m1e
    yhi = max(x[3] for x in yp) + m1e
    y_x2 = max(yp[0][2], yp[0][0] + r.dbu("V1_a") + 2 * r.dbu("V1_c"))
    ycol = (yp[0][0], ylo, y_x2, yhi)
    s.add(M1, *ycol)
    s.add(M1_PIN, *ycol)
    s.label(M1_TXT, rl.output, (ycol[0] + ycol[2]) // 2 // GRID_NM * GRID_NM,
            (ycol[1] + ycol[3]) // 2 // GRID_NM * GRID_NM)
    # output wire at level L from the keeper's gate contact to the first output column, on to
    # the last one; every further output column drops from its PMOS contacts to that wire
    y_more = [[cb(kp, dx, n, k) for k in range(len(kp.contacts[n]))] for n in y_nodes[1:]]
    ywire = (kcont[0] - m1e, kcont[1], max([y_x2] + [col[0][2] for col in y_more]), kcont[3])
    s.add(M1, *ywire)
    for col in y_more:
        s.add(M1, col[0][0], kcont[1], col[0][2], max(x[3] for x in col) + m1e)
    if inv_cont[2] + m1e + m1s > yp[0][0]:
        raise ParamError("dynamic-node wire end and output column closer than M1_b")
    return _Rail(shapes=s, inv_cont=inv_cont, kpad=kpad, kcont=kcont,
                 pmos=(dx, dx + kp.width), nmos=(ni_dx, ni_dx + ni.width),
                 nmos_m1_left=nmos_m1_left, ycol=ycol, ywire=ywire, dyn_stub=dyn_stub)


# -- the drawing -----------------------------------------------------------------------------
def dual_rail_shapes(c, r: Rules | None = None, t: Template | None = None) -> tuple[Shapes, int]:
    """Shapes and width (nm) of the dual-rail domino cell described by ``c``."""
    r = r or default_rules()
    t = t or template(r)
    sz, tree = check_cell(c)
    L, Wn, Wp, Wk, Lk = (sz[k] for k in SIZE_KEYS)
    Wf, Wno, Wpo = sz["Wf"], sz["Wno"], sz["Wpo"]
    for name, val, rule in (("L", L, "Gat_a"), ("Lk", Lk, "Gat_a")):
        if val < r.dbu(rule):
            raise ParamError(f"size {name}={val / 1000} um is below rule {rule}")
    widths = (("Wn", Wn), ("Wp", Wp), ("Wk", Wk), ("Wf", Wf), ("Wno", Wno), ("Wpo", Wpo))
    c_, enc, cf, d = r.dbu("Cnt_a"), r.dbu("Cnt_c"), r.dbu("Cnt_f"), r.dbu("Cnt_d")
    ce, gb, gd, ga = r.dbu("Cnt_e"), r.dbu("Gat_b"), r.dbu("Gat_d"), r.dbu("Gat_a")
    endcap, act_b = r.dbu("Gat_c"), r.dbu("Act_b")
    m1w, m1s, m1e = r.dbu("M1_a"), r.dbu("M1_b"), r.dbu("M1_c1")
    v1a = r.dbu("V1_a")
    pad = c_ + 2 * d
    for name, val in widths:
        if val < r.dbu("Act_a"):
            raise ParamError(f"size {name}={val / 1000} um is below rule Act_a")
        if val < c_ + 2 * enc:
            raise ParamError(f"size {name}={val / 1000} um holds no contact (rules Cnt.a, Cnt.c)")

    # ---- vertical plan --------------------------------------------------------------------
    rail_lo = t.rail_w // 2
    rail_hi = t.height - t.rail_w // 2
    yN0 = t.nmos_band[0]
    yN1 = yN0 + max(Wn, Wf, Wno)
    for name, val in (("Wn", Wn), ("Wf", Wf), ("Wno", Wno)):
        if yN0 + val > t.nmos_band[1]:
            raise ParamError(f"size {name}={val / 1000} um does not fit the template's NMOS band")
    # bottom row (foot nodes): it runs along the ground rail (wider than M1_e_w) for more than
    # M1_e_cr, so M1.e apart from it
    yB = rail_lo + max(m1s, r.dbu("M1_e"))
    yLo = yN0 + enc                         # NMOS low contact row (foot and ground nodes)
    yM = max(yB + m1w + m1s, yLo)           # middle row (P, and Q from the jog on)
    yH = yN0 + Wn - enc - c_                # upper contact row (Q in strip 1, risers)
    if yH - m1e < yM + c_ + m1s:
        need = yM + 2 * c_ + m1s + m1e + enc - yN0
        raise ParamError(f"size Wn={Wn / 1000} um is below {need / 1000} um: the tree's middle "
                         f"Metal1 row and its upper contact row need M1_b between them, above "
                         f"the bottom row M1_b over the ground rail, the risers' M1.c1 end below "
                         f"the upper contacts (rules Cnt.a, Cnt.c, M1.a, M1.b, M1.c1)")
    yL = yN1 + max(ce, gd + d)              # contact bottom at level L
    yLpad = (yL - d, yL + c_ + d)
    yU = yLpad[1] + m1s                     # dynamic-node wires (level U)
    yP0 = max(t.pmos_band[0], yU + c_ + ce, yU + c_ + d + gd, yU + c_ + m1s + m1e - enc)
    p_top = t.pmos_band[1]
    for name, val in (("Wp", Wp), ("Wk", Wk), ("Wpo", Wpo)):
        if yP0 + val > p_top:
            raise ParamError(f"size {name}={val / 1000} um does not fit the template's PMOS band "
                             f"above the Metal1 levels (at most {(p_top - yP0) / 1000} um; "
                             f"rules pSD.i, M1.b, Cnt.e)")
    yg1 = (yN1 + gd, yN1 + gd + ga)         # g1 bar, Gat.d above the NMOS Activ
    yg2 = (max(yLpad[1], yg1[1]) + gb, max(yLpad[1], yg1[1]) + gb + ga)   # g2 bar, level U
    if yg2[1] > yP0 - gd:
        raise ParamError("the level-U poly bar does not fit Gat.d below the PMOS Activ")
    yclk = (yP0 + Wp + gd, yP0 + Wp + gd + ga)   # top clock bar, Gat.d above the precharge
    ntap_bottom = t.height - t.tap_h // 2
    if yclk[1] > ntap_bottom - gd:
        raise ParamError(f"size Wp={Wp / 1000} um leaves no room for the clock bar above the "
                         f"precharge (rule Gat.d to the supply tap)")
    vert = {"yN0": yN0, "yL": yL, "yLpad": yLpad, "yU": yU, "yP0": yP0,
            "rail_lo": rail_lo, "rail_hi": rail_hi}

    # ---- the access gate's Metal2 spacing between pins (signoff/access.py) ----------------
    line_w = max(r.dbu("Mn_a"), v1a + 2 * r.dbu("Mn_c"), r.dbu("Vn_a") + 2 * r.dbu("Mn_c"))
    line_w += line_w % 10
    clk_pad_x = max(v1a, r.dbu("Vn_a")) + 2 * r.dbu("Vn_c1")
    pitch_data = line_w + r.dbu("Mn_b")
    pitch_clk = line_w // 2 + clk_pad_x // 2 + r.dbu("Mn_b")

    # ---- the tree: strip 1 and strip 2 (x from strip 1's left end) -------------------------
    pb0 = poly_contact(r, L // 2, 0).boxes[POLY][0]
    rail0 = _rail_stage(r, c.rails[0], sz, vert)
    ovh = max(-pb0[0], pb0[2] - L)                  # a pad's reach past its gate column
    end = enc + c_ + cf                             # least end node
    inner = 2 * cf + c_                             # least contacted inner node
    pad_gap = max(pad + gb, pad + m1s) - L          # two pads on neighbouring gates
    n_foot = max(inner if Wf == Wn else gd + enc + c_ + cf, pad_gap, pitch_clk - L)
    n_p = max(inner, pad_gap, pitch_data - L)
    n_x0 = max(inner, ovh + m1s + c_ + cf, ovh + gb)    # riser M1.b from the g2 pad
    # an upper-row wire that ends beside a level-L pin pad: the horizontal clearance that keeps
    # it M1.b (measured corner to corner) from the pad
    dy_pad = yLpad[0] - (yH + c_)
    dx_pad = 0 if dy_pad >= m1s else snap_up(math.ceil(math.sqrt(m1s * m1s - dy_pad * dy_pad)))
    fa, fq, nff = tree.f_p, tree.f_q, sz["nff"]
    if fa == 1:
        sf0 = None
        x_s1 = 0
        s1_nodes = [end, n_foot, n_p, n_x0, end]
        s1_gates = [(L, Wf)] + [(L, Wn)] * 3
    else:
        # foot strip GND | foot | F0 (F0's contact at its outer end), left of the first
        # precharge column as far as the first rail allows: its keeper's gate pad Gat.b left of
        # the poly jog at level L that joins the foot's gate to that column, its NMOS strip
        # Act.b and its ground strap M1.b left of the foot strip
        sf0 = strip(r, yN0, [(L, Wf)], [Node(True, end), Node(True, end)])
        x_f0 = sf0.gate_x[0]
        shift0 = max(0, min(rail0.kpad[0] - L - gb,
                            rail0.nmos[0] - L - act_b - x_f0,
                            rail0.nmos_m1_left - L - m1s - x_f0 + enc))
        g_pre = x_f0 + shift0 - shift0 % GRID_NM
        # the clock pin on the jog, its pad Gat.b (its Metal1 M1.b) right of the keeper's gate
        # pad (output wire); F1's upper-row wire drops to the bottom row dx_pad right of it
        x_clk = min(g_pre, max(x_f0, g_pre + L - rail0.kpad[0] + gb - pb0[0],
                               g_pre + L - rail0.ywire[0] + m1s - pb0[0]))
        x_drop0 = x_clk + pb0[2] + dx_pad
        x_s1 = max(sf0.width + act_b, x_drop0 + c_ + m1s + m1e - enc)
        # strip 1: P' | a | F1 | a | P | g2 | X0 | g1 | Q; F1's contact on the upper row at its
        # left, its wire dx_pad clear of the a pad on the second a gate
        n_f1 = max(inner, cf + c_ + m1e + dx_pad - pb0[0])
        s1_nodes = [end, n_f1, n_p, n_x0, end]
        s1_gates = [(L, Wn)] * 4
    st1 = strip(r, yN0, s1_gates, [Node(True, w) for w in s1_nodes])
    x_s2 = x_s1 + st1.width + act_b
    # strip 2: P | g1 | X1 | g2 | Q | a_q | F; X1's contact M1.b right of the jog that takes Q
    # down to the middle row, the jog M1.b right of P's contact
    p2_cont_right = enc + c_                        # P's contact at the end, as strip() puts it
    jog_x = p2_cont_right + m1e + m1s
    g56_right = end + L
    x1_cont = max(g56_right + cf, jog_x + m1w + m1s, g56_right + ovh + m1s)
    n_x1 = x1_cont - g56_right + c_ + cf
    n_q = max(inner, ovh + gb)
    if fq == 1:
        s2_nodes = [end, n_x1, n_q, end]
    else:
        # ... | Q | a_q | F2 | a_q | Q3: F2's contact on the upper row at its right, its wire
        # dx_pad clear of the a_q pad on the first a_q gate
        n_f2 = max(inner, cf + c_ + m1e + dx_pad + pb0[2] - L)
        s2_nodes = [end, n_x1, n_q, n_f2, end]
    st2 = strip(r, yN0, [(L, Wn)] * (len(s2_nodes) - 1), [Node(True, w) for w in s2_nodes])
    for res in (st1, st2) + ((sf0,) if sf0 else ()):
        _drop_contacts(res)
    if fa == 1:
        g01, g12, g23, g34 = st1.gate_x
        g_pre = x_clk = g01             # the foot's column is the first precharge column
    else:
        g01 = x_f0
        ga0, g12, g23, g34 = (x_s1 + g for g in st1.gate_x)
    g56, g67, g78 = (x_s2 + g for g in st2.gate_x[:3])
    g89 = x_s2 + st2.gate_x[3] if fq == 2 else None
    s2n = [(x_s2 + a, x_s2 + b) for a, b in st2.node_x]
    s1n = [(x_s1 + a, x_s1 + b) for a, b in st1.node_x]

    def cont(x, y):
        return (x, y, x + c_, y + c_)

    # tree contacts (the strips' own are dropped): ground, F, P, X0, Q | P, X1, Q, F
    extra = []              # contacts of further fingers
    if fa == 1:
        k_gnd = cont(s1n[0][0] + enc, yLo)
        # the foot node beside a foot of another width: the contact in the wider part (strip())
        if Wf < Wn:
            kx = s1n[1][1] - cf - c_
        elif Wf > Wn:
            kx = s1n[1][0] + cf
        else:
            kx = s1n[1][0] + (s1n[1][1] - s1n[1][0] - c_) // 2
            kx -= kx % GRID_NM
        k_f1 = cont(kx, yLo)
        k_p0 = k_f1u = None
    else:
        k_gnd = cont(sf0.node_x[0][0] + enc, yLo)
        k_f1 = cont(sf0.node_x[1][1] - enc - c_, yLo)       # F0, on the low row
        k_p0 = cont(s1n[0][0] + enc, yM)                    # P', on the middle row
        k_f1u = cont(s1n[1][0] + cf, yH)                    # F1, on the upper row
        extra += [k_p0, k_f1u]
    kx = s1n[2][0] + (s1n[2][1] - s1n[2][0] - c_) // 2
    k_p1 = cont(kx - kx % GRID_NM, yM)
    k_x0 = cont(g34 - cf - c_, yH)
    k_q1 = cont(s1n[4][1] - enc - c_, yH)
    k_p2 = cont(s2n[0][0] + enc, yM)
    k_x1 = cont(x_s2 + x1_cont, yH)
    kx = s2n[2][0] + (s2n[2][1] - s2n[2][0] - c_) // 2
    k_q2 = cont(kx - kx % GRID_NM, yM)
    if fq == 1:
        k_f2 = cont(s2n[3][1] - enc - c_, yLo)
        k_q3 = k_f2u = None
    else:
        k_f2 = None                                         # F2 has no low-row contact
        k_f2u = cont(s2n[3][1] - cf - c_, yH)               # F2, on the upper row
        k_q3 = cont(s2n[4][1] - enc - c_, yM)               # Q3, on the middle row
        extra += [k_f2u, k_q3]
    body = Shapes()
    body.merge(st1.shapes, x_s1, 0)
    body.merge(st2.shapes, x_s2, 0)
    if sf0:
        body.merge(sf0.shapes)
    for k in [k for k in (k_gnd, k_f1, k_p1, k_x0, k_q1, k_p2, k_x1, k_q2, k_f2) if k] + extra:
        body.add(CONT, *k)

    # tree Metal1
    body.add(M1, k_gnd[0], rail_lo - m1w, k_gnd[2], k_gnd[3] + m1e)         # ground strap
    f_low = [k for k in (k_f1, k_f2) if k]                                   # low-row F nodes
    for k in f_low:                                                           # foot pads
        body.add(M1, k[0] - m1e, yB, k[2] + m1e, k[3])
    # the F wire on the upper row from F2 to its drop (right of Q3) or to the right foot's F
    x_drop = k_q3[2] + m1e + m1s if fq == 2 and nff == 1 else None
    bottom_right = k_f2[2] + m1e if k_f2 else (x_drop + c_ if x_drop else f_low[-1][2] + m1e)
    body.add(M1, k_f1[0] - m1e, yB, bottom_right, yB + m1w)                  # bottom row
    p_first = k_p0 or k_p1
    body.add(M1, p_first[0] - m1e, yM, k_p2[2] + m1e, yM + c_)               # P, middle row
    jog = (x_s2 + jog_x, yM, x_s2 + jog_x + m1w, yH + c_)
    body.add(M1, k_q1[0] - m1e, yH, jog[2], yH + c_)                         # Q, upper row
    body.add(M1, *jog)                                                        # Q jog
    q_last = k_q3 or k_q2
    body.add(M1, jog[0], yM, q_last[2] + m1e, yM + c_)                       # Q, middle row
    riser0 = (k_x0[0], yH - m1e, k_x0[2], yU + c_)
    riser1 = (k_x1[0], yH - m1e, k_x1[2], yU + c_)
    body.add(M1, *riser0)
    body.add(M1, *riser1)
    f_wires = []            # the upper-row F wires of further A-level fingers
    if fa == 2:
        # F1's wire on the upper row over P' to the drop, down to the bottom row (joined to
        # F0's pad when closer to it than M1.b)
        f_wires += [(x_drop0, yB, x_drop0 + c_, yH + c_),
                    (x_drop0, yH, k_f1u[2] + m1e, yH + c_)]
        if 0 < x_drop0 - (k_f1[2] + m1e) < m1s:
            f_wires.append((k_f1[2] + m1e, yB, x_drop0, k_f1[3]))
    if x_drop:
        # F2's wire over Q3 to a drop M1.b right of Q3's Metal1, down to the bottom row
        f_wires += [(k_f2u[0] - m1e, yH, x_drop + c_, yH + c_),
                    (x_drop, yB, x_drop + c_, yH + c_)]
    for w in f_wires:
        body.add(M1, *w)
    # a foot pad may not lie under a middle-row wire (M1.b)
    mid_wires = ((p_first[0] - m1e, k_p2[2] + m1e), (jog[0], q_last[2] + m1e))

    def under_mid(k):
        return any(w0 - m1s < k[2] + m1e and k[0] - m1e < w1 + m1s for w0, w1 in mid_wires)

    if any(under_mid(k) for k in f_low):
        raise ParamError("a foot node's pad lies under a middle-row wire (M1.b)")
    if jog[0] - (k_p2[2] + m1e) < m1s or k_x1[0] - jog[2] < m1s:
        raise ParamError("the Q jog is closer than M1_b to a contact beside it")

    # gate pads (level L) with pins, gate columns and bars
    def pin_pad(name, xg, raised=False):
        """Poly contact at level L and its Metal1 pin, one poly pad square (a Via1 landing
        and M1.d); ``raised``: the Metal1 M1.b above the tree's upper contact row."""
        pc = poly_contact(r, xg + L // 2, yL)
        body.merge(pc)
        pb = pc.boxes[POLY][0]
        y0 = max(pb[1], yH + c_ + m1s) if raised else pb[1]
        box = (pb[0], y0, pb[2], y0 + pb[3] - pb[1])
        body.add(M1, *box)
        body.add(M1_PIN, *box)
        body.label(M1_TXT, name, (box[0] + box[2]) // 2 // GRID_NM * GRID_NM,
                 (box[1] + box[3]) // 2 // GRID_NM * GRID_NM)
        return box

    pads = {}
    # the g1 pad stands over strip 1's Q wire on the upper row: its Metal1 is raised
    # (the clock pin of a separate foot strip sits on its poly jog: no column of its own)
    for name, xg, wg in ((c.clock, x_clk, Wf if fa == 1 else None), (tree.a_p, g12, Wn),
                         (tree.g2, g23, Wn), (tree.g1, g56, Wn), (tree.a_q, g78, Wn)):
        pads[name] = pin_pad(name, xg, raised=name == tree.g1)
        if wg is not None and yN0 + wg + endcap < yLpad[0]:
            body.add(POLY, xg, yN0 + wg, xg + L, yLpad[0])
    for xg in (g34, g56):                   # g1 gates up to their bar
        body.add(POLY, xg, yN0 + Wn, xg + L, yg1[1])
    body.add(POLY, g34, yg1[0], g56 + L, yg1[1])
    # g2 bar: at level U (Gat.b above the level-L pads) over the g1 pad; beyond it (Gat.b right
    # of that pad, and Gat.b as a notch left of the last g2 gate) it steps down to Gat.b above
    # the g1 bar, so that the second precharge gate's lower endcap clears it
    x_step = pads[tree.g1][2] + gb
    low = (yg1[1] + gb, yg1[1] + gb + ga)
    body.add(POLY, g23, yN0 + Wn, g23 + L, yg2[1])
    if low[1] < yg2[0] and x_step + ga + gb <= g67:
        body.add(POLY, g23, yg2[0], x_step + ga, yg2[1])
        body.add(POLY, x_step, low[0], x_step + ga, yg2[1])
        body.add(POLY, x_step, low[0], g67 + L, low[1])
        body.add(POLY, g67, yN0 + Wn, g67 + L, low[1])
        g2_bar_high_right = x_step + ga     # right end of its level-U part
    else:                                   # no room for the step: one bar at level U
        low = yg2
        body.add(POLY, g23, yg2[0], g67 + L, yg2[1])
        body.add(POLY, g67, yN0 + Wn, g67 + L, yg2[1])
        g2_bar_high_right = g67 + L
    riser_pad_gap = min(riser0[0] - pads[tree.g2][2], riser1[0] - pads[tree.g1][2])
    if riser_pad_gap < m1s:
        raise ParamError("a dynamic-node riser is closer than M1_b to a level-L pin pad")
    # a further A-level finger: its gate column joined to its pin pad's by a poly bar at level
    # L (Gat.d above the NMOS Activ), over the F node between the two
    bar_y = (yLpad[0], yLpad[0] + ga)
    if fa == 2:
        body.add(POLY, ga0, yN0 + Wn, ga0 + L, bar_y[1])
        body.add(POLY, ga0, bar_y[0], g12 + L, bar_y[1])
    if fq == 2:
        body.add(POLY, g89, yN0 + Wn, g89 + L, bar_y[1])
        body.add(POLY, g78, bar_y[0], g89 + L, bar_y[1])
    for name, box in pads.items():
        for w in f_wires:
            if _gap(box, w) < m1s:
                raise ParamError(f"the level-L pin pad of {name} is closer than M1_b to the "
                                 f"upper-row wire of a foot-side node")
    # the right end of the poly at level L (the last pad, or the bar of a further a_q finger)
    a_q_poly_right = max(pads[tree.a_q][2], g89 + L if fq == 2 else 0)

    # ---- the rails --------------------------------------------------------------------------
    rail1 = _rail_stage(r, c.rails[1], sz, vert)
    # first rail, mirrored, its precharge gate on the foot's column (or on the jog's end)
    m0 = g_pre + L
    body.merge(_mirrored(rail0.shapes, m0))
    if fa == 1:
        # the clock column from the foot up into the first precharge gate
        body.add(POLY, g01, yN0 + Wf, g01 + L, yP0)
    else:
        # the foot's gate up to the jog, the jog, the first precharge column down to it
        body.add(POLY, g01, yN0 + Wf, g01 + L, bar_y[1])
        body.add(POLY, g01, bar_y[0], g_pre + L, bar_y[1])
        body.add(POLY, g_pre, bar_y[0], g_pre + L, yP0)
        clk_pad = poly_contact(r, x_clk + L // 2, yL).boxes[POLY][0]
        if 0 < g_pre - clk_pad[2] < gb:     # no Gat.b notch between the clock pad and column
            body.add(POLY, clk_pad[2], clk_pad[1], g_pre, clk_pad[3])
    # second rail: its precharge gate's endcap Gat.b right of the g2 bar's level-U part (of
    # the whole bar if the endcap reaches down to its lower part), its keeper's gate pad Gat.b
    # (and its output wire M1.b) right of the last level-L pad, its NMOS strip Act.b right of
    # the tree (its ground strap M1.b right of the foot pad)
    a_q_pad = pads[tree.a_q]
    pre_bottom = vert["yP0"] - endcap       # the second precharge gate's lower endcap
    tree_right = x_s2 + st2.width           # right end of the tree's Activ
    x1 = max(g2_bar_high_right + gb if pre_bottom - low[1] >= gb else g67 + L + gb,
             a_q_poly_right + gb - rail1.kpad[0],
             a_q_pad[2] + m1s - rail1.ywire[0],
             tree_right + act_b - rail1.nmos[0],
             bottom_right + m1s - rail1.nmos_m1_left)
    if nff == 2:
        # the second foot finger: strip F3 | foot | GND, Act.b right of the tree; the second
        # rail as far left as its NMOS strip (Act.b) and ground strap (M1.b) right of it allow;
        # the foot's gate joined to the second precharge gate's column, which runs down past the
        # g2 bar and the last level-L poly (Gat.b), by a poly jog at level L (Gat.d above the
        # NMOS Activ, Gat.b left of the second keeper's gate pad)
        sf1 = strip(r, yN0, [(L, Wf)], [Node(True, end), Node(True, end)])
        _drop_contacts(sf1)
        x_sf1 = snap_up(tree_right + act_b)
        x_f = x_sf1 + sf1.gate_x[0]                 # the foot's gate
        gnd3_right = x_sf1 + sf1.node_x[1][1] - enc  # its ground strap's right edge
        x1 = max(x1, x_sf1 + sf1.width + act_b - rail1.nmos[0],
                 gnd3_right + m1s - rail1.nmos_m1_left,
                 g67 + L + gb, a_q_poly_right + gb, x_f + L + gb - rail1.kpad[0])
        if x_f < a_q_poly_right + gb:
            raise ParamError("the second foot finger's gate is closer than Gat.b to the last "
                             "level-L poly")
    x1 = snap_up(x1)
    body.merge(rail1.shapes, x1, 0)
    if nff == 2:
        body.merge(sf1.shapes, x_sf1, 0)
        k_f3 = cont(x_sf1 + enc, yLo)                                  # F3, outer end
        k_gnd3 = cont(gnd3_right - c_, yLo)                            # GND, outer end
        for k in (k_f3, k_gnd3):
            body.add(CONT, *k)
        body.add(M1, k_gnd3[0], rail_lo - m1w, k_gnd3[2], k_gnd3[3] + m1e)   # ground strap
        body.add(M1, k_f3[0] - m1e, yB, k_f3[2] + m1e, k_f3[3])              # foot pad
        body.add(M1, k_f1[0] - m1e, yB, k_f3[2] + m1e, yB + m1w)             # bottom row
        if fq == 2:
            # F2's wire on the upper row over Q3 to F3, whose Metal1 rises to it
            f_wires += [(k_f2u[0] - m1e, yH, k_f3[2], yH + c_),
                        (k_f3[0], k_f3[1], k_f3[2], yH + c_)]
            for w in f_wires[-2:]:
                body.add(M1, *w)
            for name, box in pads.items():
                if _gap(box, f_wires[-2]) < m1s:
                    raise ParamError(f"the level-L pin pad of {name} is closer than M1_b to "
                                     f"the upper-row wire of a foot-side node")
        if under_mid(k_f3):
            raise ParamError("a foot node's pad lies under a middle-row wire (M1.b)")
        # the second foot's gate up to the jog, the jog, the second precharge column down to it
        body.add(POLY, x_f, yN0 + Wf, x_f + L, bar_y[1])
        body.add(POLY, min(x1, x_f), bar_y[0], max(x1, x_f) + L, bar_y[1])
        body.add(POLY, x1, bar_y[0], x1 + L, yP0)
        tree_right = x_sf1 + sf1.width
    # top clock bar: the first precharge gate to the second's
    body.add(POLY, g_pre, yclk[0], x1 + L, yclk[1])
    # level-U wires: each dynamic node from its riser to its inverter's gate contact
    inv0 = (m0 - rail0.inv_cont[2], m0 - rail0.inv_cont[0])
    inv1 = (x1 + rail1.inv_cont[0], x1 + rail1.inv_cont[2])
    u0 = (inv0[0] - m1e, yU, riser0[2], yU + c_)
    u1 = (riser1[0], yU, inv1[1] + m1e, yU + c_)
    body.add(M1, *u0)
    body.add(M1, *u1)
    for name, box in pads.items():
        for w in (u0, u1, riser0, riser1):
            if _gap(box, w) < m1s:
                raise ParamError(f"the level-L pin pad of {name} is closer than M1_b to a "
                                 f"dynamic-node riser or level-U wire")
    # the second rail's PMOS strip Act.b right of the first's
    if x1 + rail1.pmos[0] - (m0 - rail0.pmos[0]) < act_b:
        raise ParamError("the two rails' PMOS strips are closer than Act_b")

    # ---- the cell ---------------------------------------------------------------------------
    left = min(m0 - rail0.pmos[1], m0 - rail0.nmos[1], 0)
    shift = t.edge_margin["Activ"] - left
    shift += (-shift) % GRID_NM
    right = max(x1 + rail1.pmos[1], x1 + rail1.nmos[1], tree_right) + shift
    width = round_site(t, right + t.edge_margin["Activ"])
    edge = t.edge_margin["Metal1"]
    if any(b[0] + shift < edge or b[2] + shift > width - edge for b in body.boxes.get(M1, [])):
        raise ParamError("a Metal1 shape passes the cell's Metal1 edge margin")
    s = Shapes()
    s.merge(frame(r, t, width))
    s.merge(body, shift, 0)
    return s, width

"""The domino cell generator: draws any footed single-rail domino cell from its description.

    python -m pcells.domino <cell> <out.gds>       # loads cells/<cell>/cell.yaml by name
    from pcells.domino import domino_shapes        # domino_shapes(cell) -> (Shapes, width_nm)

The cell comes from a description (``cells.describe.Cell``); this module names no cell, pin,
net or device: every label, every stack and every size comes from the Cell. Geometry comes
from the rule table (pdk/rules.py) and the slice template (pdk/template.py) only, through the
primitives of pcells/geometry.py (strip, Node, poly_contact, frame, round_site).

What it accepts
  * kind ``domino_footed``: clocked precharge PMOS (supply to the dynamic node), weak keeper
    PMOS (supply to the dynamic node, gate on the output), an NMOS evaluation network from the
    dynamic node to the foot node, clocked NMOS foot (foot node to ground), static output
    inverter (dynamic node in, output out); one device in each of the roles precharge, keeper
    and foot, two in the role inverter;
  * an evaluation network of parallel series stacks: any number of stacks (at least 1), each
    of any depth (at least 1), one input per device, every data input in exactly one stack and
    once only, inner nets distinct and no port or dynamic/foot net;
  * sizes L, Wn, Wp, Wk, Lk (um) and, optionally, Wf, Wno, Wpo, nfo, on the kit's 5 nm grid:
    L and Lk at least Gat.a; every width at least Act.a and wide enough for a contact (Cnt.a +
    2 Cnt.c); Wn wide enough for the two Metal1 contact rows of the floor plan (2 Cnt.c +
    2 Cnt.a + M1.b); Wn, Wf, Wno inside the template's NMOS band; Wp, Wk, Wpo inside the
    template's PMOS band above the two Metal1 levels, with their gates pSD.i inside the PMOS
    pSD; nfo 1 to 4;
  * supplies named as the template's rails (pdk/template.py POWER / GROUND).
Every device but the keeper has length L. The evaluation devices have width Wn; the foot Wf
(default Wn; a foot wider or narrower than Wn needs a contacted node beside it, so at least
two stacks); the precharge PMOS Wp; the output inverter's PMOS nfo fingers of Wpo each
(default Wp, one finger) and its NMOS Wno (default Wn): a high-skew inverter is a large Wpo
(several fingers) and a small Wno; the keeper Wk x Lk.

What it refuses (ParamError naming the reason and the rule or the description field): another
kind; a network that is not parallel series stacks (no stack, an empty stack, devices or inner
nets that do not match the inputs, an inner net shared or named as a port); an input used twice
or an input in no stack; a function that differs from clock AND (OR of the stacks' ANDs); a role
with another number of devices; a size that is not a positive number, off the 5 nm grid, below
its rule or outside the template's bands; supplies that are not the template's rails; a
rule table whose values leave the floor plan without room (each check names the rule).

Floor plan (left to right; every distance from the rule table):

  NMOS eval strip:  GND(c) foot F s1 X s2 F s3 X s4 F ...          | GND(c) Nout OUT(c)
  PMOS:             X(c) pre SUP(c)             keeper strip:  X(c) keep SUP(c) Pout OUT(c)
                                                 (nfo > 1: ... Pout OUT(c) Pout SUP(c) Pout OUT(c) ...)

Stack k is drawn between the node on its left and the node on its right; the nodes between
stacks alternate dynamic (X) and foot (F), so that neighbouring stacks share one contacted
node: stacks 1, 3, 5, ... run from the foot side (bottom device first, the listing reversed),
stacks 2, 4, ... from the dynamic side (top device first). Inner stack nodes carry no contact.
The strip ends at a foot node for an even number of stacks, at a dynamic node for an odd one.
With one stack the only foot node (between the foot and the stack) carries no contact.

Vertical bands: NMOS Activ at the bottom of the template's NMOS band; PMOS Activ at the
bottom of its PMOS band (or higher, to clear the Metal1 levels); between them two Metal1
levels: level L (poly contacts and pins of the inputs and the clock, the keeper gate contact
with the output wire) and level U (the dynamic-node wire from the precharge strip's dynamic
contact to the inverter gate). Every dynamic contact of the eval strip (on its upper contact
row) rises to level U between the input pads; all foot contacts (on the lower contact row) are
joined by one Metal1 wire over that row. The clock gate is one poly column from the foot to the
precharge device; the inverter gate is one poly column from Nout to Pout; the keeper gate
drops a stem (one pad wide, or Lk if shorter) to its contact pad at level L, Gat.b right of the
last input gate's pad and poly, its output wire M1.b right of an end dynamic node's Metal1, its
strip Act.b right of the precharge strip. The inverter strips sit right of the keeper, the
NMOS one Act.b right of the eval strip and M1.b clear of its last Metal1. The output column is
widened to a Via1 landing (V1.a + 2 V1.c) so that a Metal2 line reaches it on its pin
(signoff/access.py). Further output fingers: their gates joined by a poly bar Gat.d below the
PMOS Activ, every further OUT column dropping to the output wire at level L, every further SUP
region strapped to the rail. The width is the least multiple of the site that holds all of it with the
template's Activ edge margin.
"""
from __future__ import annotations

import sys

from pcells.geometry import (CONT, M1, M1_PIN, M1_TXT, POLY, Node, ParamError, Shapes, frame,
                             poly_contact, round_site, strip, without_taps)
from pdk.rules import GRID_NM, Rules, default_rules, snap_up
from pdk.template import GROUND, POWER, Template, template

KIND = "domino_footed"
SIZE_KEYS = ("L", "Wn", "Wp", "Wk", "Lk")
# optional sizes and the size each defaults to; nfo (fingers of the output PMOS) is a count
OPTIONAL_SIZES = {"Wf": "Wn", "Wno": "Wn", "Wpo": "Wp"}
MAX_OUT_FINGERS = 4
# number of devices each role of the description must hold (the generator draws one each,
# two for the inverter)
ROLE_COUNTS = {"precharge": 1, "keeper": 1, "foot": 1, "inverter": 2}


# -- the description -------------------------------------------------------------------------
def _nm(name: str, v) -> int:
    if isinstance(v, bool) or not isinstance(v, (int, float)) or v <= 0:
        raise ParamError(f"size {name}={v!r} is not a positive number (um)")
    nm = round(v * 1000)
    if abs(v * 1000 - nm) > 1e-6 or nm % GRID_NM:
        raise ParamError(f"size {name}={v} um is off the kit's {GRID_NM} nm manufacturing grid")
    return nm


def check_cell(c) -> dict:
    """Refuse what this generator cannot draw (see the module docstring); return the sizes
    in nm. Raises ParamError naming the reason."""
    if getattr(c, "kind", None) != KIND:
        raise ParamError(f"kind {getattr(c, 'kind', None)!r} is not {KIND}: this generator "
                         f"draws footed single-rail domino cells only")
    if (c.power, c.ground) != (POWER, GROUND):
        raise ParamError(f"supplies {c.power}/{c.ground} are not the slice template's rails "
                         f"{POWER}/{GROUND} (pdk/template.py)")
    net = c.network
    if not isinstance(net, (list, tuple)) or not net:
        raise ParamError("network is not parallel series stacks: it holds no stack")
    ports = set(c.inputs) | {c.clock, c.output, c.power, c.ground}
    seen_in: list = []
    seen_net = [c.dynamic, c.foot_net]
    for i, st in enumerate(net):
        ins, devs, inner = (getattr(st, k, None) for k in ("inputs", "devices", "inner"))
        if not all(isinstance(v, (list, tuple)) and all(isinstance(x, str) for x in v)
                   for v in (ins, devs, inner)):
            raise ParamError(f"network is not parallel series stacks: stack {i} is not a "
                             f"series stack of named inputs, devices and inner nets")
        if not ins:
            raise ParamError(f"network is not parallel series stacks: stack {i} has no device")
        if len(devs) != len(ins) or len(inner) != len(ins) - 1:
            raise ParamError(f"network is not parallel series stacks: stack {i} has "
                             f"{len(ins)} inputs, {len(devs)} devices and {len(inner)} inner "
                             f"nets (a series stack of n devices has n - 1 inner nets)")
        for n in inner:
            if n in seen_net or n in ports:
                raise ParamError(f"network is not parallel series stacks: inner net {n!r} of "
                                 f"stack {i} is shared with another stack, the dynamic or "
                                 f"foot node, or a port")
            seen_net.append(n)
        seen_in += list(ins)
    for p in seen_in:
        if seen_in.count(p) > 1:
            raise ParamError(f"input {p} is used twice in the network (each input drives one "
                             f"device in one stack)")
        if p not in c.inputs:
            raise ParamError(f"network input {p} is not a data input of the cell")
    for p in c.inputs:
        if p not in seen_in:
            raise ParamError(f"input {p} is in no stack of the network")
    for role, n in ROLE_COUNTS.items():
        devs = (c.roles or {}).get(role) or []
        if len(devs) != n:
            raise ParamError(f"role {role} has {len(devs)} device(s); this generator draws "
                             f"{n}")
    from cells.describe import DescriptionError, compile_function
    try:
        f = compile_function(c.function, list(c.inputs) + [c.clock])
    except DescriptionError as e:
        raise ParamError(f"function: {e}") from None
    n_in = len(c.inputs)
    for k in range(1 << n_in):
        b = {p: (k >> (n_in - 1 - i)) & 1 for i, p in enumerate(c.inputs)}
        want = int(any(all(b[p] for p in st.inputs) for st in net))
        for clk in (0, 1):
            if int(f({**b, c.clock: clk})) != want * clk:
                raise ParamError(f"function {c.function!r} differs from the network (clock AND "
                                 f"the OR of the stacks' ANDs) at inputs {b}, clock {clk}")
    sizes = c.sizes or {}
    missing = [k for k in SIZE_KEYS if k not in sizes]
    if missing:
        raise ParamError(f"sizes {missing} missing (the generator needs {list(SIZE_KEYS)})")
    unknown = [k for k in sizes if k not in SIZE_KEYS and k not in OPTIONAL_SIZES and k != "nfo"]
    if unknown:
        raise ParamError(f"sizes {unknown} unknown (the generator draws {list(SIZE_KEYS)}, "
                         f"optionally {list(OPTIONAL_SIZES)} and nfo)")
    out = {k: _nm(k, sizes[k]) for k in SIZE_KEYS}
    for k, dflt in OPTIONAL_SIZES.items():
        out[k] = _nm(k, sizes[k]) if k in sizes else out[dflt]
    nfo = sizes.get("nfo", 1)
    if isinstance(nfo, bool) or not isinstance(nfo, int) or not 1 <= nfo <= MAX_OUT_FINGERS:
        raise ParamError(f"size nfo={nfo!r} is not a finger count from 1 to "
                         f"{MAX_OUT_FINGERS} (fingers of the output PMOS)")
    out["nfo"] = nfo
    return out


def _eval_order(c) -> list:
    """The evaluation strip left to right after the foot: per stack its inputs in drawing
    order and whether the node on its right is a dynamic node (True) or a foot node."""
    out = []
    for k, st in enumerate(c.network):
        ins = list(reversed(st.inputs)) if k % 2 == 0 else list(st.inputs)
        out.append((ins, k % 2 == 0))
    return out


# -- the drawing -----------------------------------------------------------------------------
def domino_shapes(c, r: Rules | None = None, t: Template | None = None) -> tuple[Shapes, int]:
    """Shapes and width (nm) of the domino cell described by ``c`` (a cells.describe.Cell)."""
    r = r or default_rules()
    t = t or template(r)
    sz = check_cell(c)
    L, Wn, Wp, Wk, Lk = (sz[k] for k in SIZE_KEYS)
    Wf, Wno, Wpo, nfo = sz["Wf"], sz["Wno"], sz["Wpo"], sz["nfo"]
    for name, v, rule in (("L", L, "Gat_a"), ("Lk", Lk, "Gat_a")):
        if v < r.dbu(rule):
            raise ParamError(f"size {name}={v / 1000} um is below rule {rule}")
    widths = (("Wn", Wn), ("Wp", Wp), ("Wk", Wk), ("Wf", Wf), ("Wno", Wno), ("Wpo", Wpo))
    for name, v in widths:
        if v < r.dbu("Act_a"):
            raise ParamError(f"size {name}={v / 1000} um is below rule Act_a")

    c_, enc, cf = r.dbu("Cnt_a"), r.dbu("Cnt_c"), r.dbu("Cnt_f")
    d, ce, gb, gd = r.dbu("Cnt_d"), r.dbu("Cnt_e"), r.dbu("Gat_b"), r.dbu("Gat_d")
    endcap, act_b = r.dbu("Gat_c"), r.dbu("Act_b")
    m1w, m1s, m1e = r.dbu("M1_a"), r.dbu("M1_b"), r.dbu("M1_c1")
    pad = c_ + 2 * d                        # poly contact pad (and its Metal1 pin) side
    for name, v in widths:
        if name != "Wn" and v < c_ + 2 * enc:
            raise ParamError(f"size {name}={v / 1000} um holds no contact (rules Cnt.a, Cnt.c)")
    if Wf != Wn and len(c.network) < 2:
        raise ParamError(f"size Wf={Wf / 1000} um differs from Wn: with one stack the node "
                         f"beside the foot carries no contact, and an uncontacted node cannot "
                         f"join gates of different width (rules Gat.d, Cnt.c)")

    # ---- vertical plan ------------------------------------------------------------------
    yN0 = t.nmos_band[0]
    yN1 = yN0 + max(Wn, Wf, Wno)            # top of the highest NMOS Activ
    need = 2 * enc + 2 * c_ + m1s           # low contact row (F wire) + high row (X stub)
    if Wn < need:
        raise ParamError(f"size Wn={Wn / 1000} um is below {need / 1000} um: the foot-node wire "
                         f"and the dynamic-node contact need two contact rows M1_b apart (rules "
                         f"Cnt.a, Cnt.c, M1.b)")
    for name, v in (("Wn", Wn), ("Wf", Wf), ("Wno", Wno)):
        if yN0 + v > t.nmos_band[1]:
            raise ParamError(f"size {name}={v / 1000} um does not fit the template's NMOS band")
    yL = yN1 + max(ce, gd + d)              # contact bottom at level L (Cnt.e, Gat.d + Cnt.d)
    yLpad = (yL - d, yL + c_ + d)           # poly pad and Metal1 pin, level L
    if yLpad[0] - yN1 < gd:
        raise ParamError("level L poly pad too close to the NMOS Activ (rule Gat.d)")
    yU = yLpad[1] + m1s                     # X wire bottom (level U)
    # PMOS Activ: above the level-U contact pad (Cnt.e, Gat.d past Cnt.d), its supply straps
    # (contact less M1.c1 below the Activ's lower contact row) M1.b above the X wire
    yP0 = max(t.pmos_band[0], yU + c_ + ce, yU + c_ + d + gd, yU + c_ + m1s + m1e - enc)
    # PMOS gates end inside the template's PMOS band (which keeps them pSD.i inside its pSD)
    p_top = t.pmos_band[1]
    for name, v in (("Wp", Wp), ("Wk", Wk), ("Wpo", Wpo)):
        if yP0 + v > p_top:
            raise ParamError(f"size {name}={v / 1000} um does not fit the template's PMOS band "
                             f"above the Metal1 levels (at most {(p_top - yP0) / 1000} um; "
                             f"rules pSD.i, M1.b, Cnt.e)")

    # ---- horizontal plan ------------------------------------------------------------------
    pitch_in = pad + gb                     # input gates: one pad each, pads Gat.b apart
    gap_u = max(pitch_in - L, gb)           # uncontacted node between two input gates
    gap_x = max(2 * cf + c_, 2 * m1s + m1w + (pad - L) + 2 * m1e)
    gap_x += (-gap_x) % (2 * GRID_NM)       # centred contact stays on the grid
    gap_f = max(2 * cf + c_, gap_u)         # inner foot node: contact, pads Gat.b apart
    gap_f += (-gap_f) % (2 * GRID_NM)
    # a dynamic node at the strip's end: its contact's Metal1 rises past the last input pad,
    # M1.b clear of it
    end_x = max(enc + c_ + cf, snap_up(-(-(pad - L) // 2)) + m1s + m1e + c_ + enc)
    x0 = t.edge_margin["Activ"]
    x0 += (-x0) % GRID_NM

    # eval strip: GND | foot | F | stack 1 | X | stack 2 | F | ...
    order = _eval_order(c)
    n_foot_nodes = 1 + len(order) // 2
    gates = [(L, Wf)]
    # the foot node beside a foot of another width than Wn: the Activ steps inside it (Gat.d
    # from the narrower gate, the contact Cnt.c inside the narrower Activ, Cnt.f from the gate)
    gap_f0 = gap_f if Wf == Wn else snap_up(max(gap_f, gd + enc + c_ + cf))
    gap_f0 += (-gap_f0) % (2 * GRID_NM)
    nodes = [Node(True, rows="low"),
             Node(True, gap_f0, rows="low") if n_foot_nodes > 1 else Node(False, gap_u)]
    pins = [c.clock]                        # gate label, per gate of the strip
    dyn_nodes, foot_nodes = [], [1] if n_foot_nodes > 1 else []
    for k, (ins, dyn_right) in enumerate(order):
        last = k == len(order) - 1
        for j, p in enumerate(ins):
            gates.append((L, Wn))
            pins.append(p)
            if j < len(ins) - 1:
                nodes.append(Node(False, gap_u))
        if dyn_right:
            nodes.append(Node(True, end_x if last else gap_x, rows="high"))
            dyn_nodes.append(len(nodes) - 1)
        else:
            nodes.append(Node(True, rows="low") if last else Node(True, gap_f, rows="low"))
            foot_nodes.append(len(nodes) - 1)
    ev = strip(r, yN0, gates, nodes)
    gx = [x0 + g for g in ev.gate_x]
    x_foot = gx[0]
    eval_right = x0 + ev.width

    # pre strip (PMOS): X | pre | VDD, pre aligned with the foot
    pre = strip(r, yP0, [(L, Wp)], [Node(True), Node(True)])
    pre_dx = x_foot - pre.gate_x[0]

    def cbox(res, dx, node, k=0):
        b = res.contacts[node][k]
        return (b[0] + dx, b[1], b[2] + dx, b[3])

    # Metal1 right edge of the eval strip's last contact (the X stub or the F wire end)
    last_m1_right = cbox(ev, x0, len(nodes) - 1)[2] + m1e

    # keeper + inverter PMOS strip: X | keep | VDD | Pout | Y
    # keeper gate: Lk wide over its Activ; below it a stem (one pad wide, or Lk if shorter) at
    # its right end runs down to level L, where the contact pad ends at the gate's right edge,
    # Gat.b right of the last input pad
    stem = min(pad, Lk)
    k0 = gx[-1] + max(L // 2 + pad // 2, L) + gb + pad - Lk
    k0 += (-k0) % GRID_NM
    # Y node at its least length; the inverter's level-U contact sits left of the gate so that
    # the X wire's end clears the Y column by M1.b
    y_node = enc + c_ + cf
    kp0 = strip(r, yP0, [(Lk, Wk), (L, Wpo)], [Node(True), Node(True), Node(True)])
    # the keeper strip's Activ Act.b right of the pre strip's
    k0 = max(k0, pre_dx + pre.width + act_b + kp0.gate_x[0])

    def keeper_contact_x(k):
        x = k + Lk - pad // 2 - c_ // 2
        return x - x % GRID_NM

    # the output wire at level L starts at the keeper contact: M1.b clear of the eval strip's
    # last Metal1 (an end dynamic node rises through level L)
    if dyn_nodes and dyn_nodes[-1] == len(nodes) - 1:
        while keeper_contact_x(k0) - m1e < last_m1_right + m1s:
            k0 += GRID_NM
    # VDD node between keeper and Pout: the Activ step (Gat.d, Cnt.c, Cnt.f), and room for the
    # inverter's pad Gat.b right of the keeper gate; wider when the inverter NMOS strip must
    # move right to clear the eval strip (Act.b) and its last Metal1 (M1.b)
    vdd_node = max(gd + enc + c_ + cf, gb - L - cf + m1s + m1e + c_ + d)
    ni_vss = enc + c_ + cf                  # NMOS inverter strip: VSS end node (least length)
    x_inv_least = max(eval_right + act_b, last_m1_right + m1s - enc) + ni_vss
    vdd_node = snap_up(max(vdd_node, x_inv_least - (k0 + Lk)))
    # with more than one output finger the strip goes on past the first Y node (| Pout | VDD
    # | Pout | Y ...), that Y node then an inner node of the least length (its centred contact
    # lands where the NMOS strip's outer Y contact does)
    kp_gates = [(Lk, Wk)] + [(L, Wpo)] * nfo
    kp_nodes = [Node(True), Node(True, vdd_node)]
    if nfo == 1:
        kp_nodes.append(Node(True, y_node, contact_at="outer"))
    else:
        # after the first output finger the nodes alternate Y, VDD, Y, ... (Y at the odd
        # fingers' right, VDD at the even ones'); inner ones at their least length
        kp_nodes += [Node(True, 2 * cf + c_) for _ in range(nfo - 1)]
        kp_nodes.append(Node(True, contact_at="outer"))
    kp = strip(r, yP0, kp_gates, kp_nodes)
    y_nodes = list(range(2, len(kp_nodes), 2))          # node indices of the Y regions
    vdd_nodes = list(range(1, len(kp_nodes), 2))        # node indices of the VDD regions
    kp_dx = k0 - kp.gate_x[0]
    x_inv = kp_dx + kp.gate_x[1]
    # NMOS inverter strip: VSS | Nout | Y, Nout aligned with Pout
    ni = strip(r, yN0, [(L, Wno)], [Node(True, rows="low"), Node(True, y_node, contact_at="outer")])
    ni_dx = x_inv - ni.gate_x[0]
    if ni_dx < eval_right + act_b:
        raise ParamError("inverter NMOS strip closer than Act_b to the evaluation strip")
    if kp_dx < pre_dx + pre.width + act_b:
        raise ParamError("keeper strip closer than Act_b to the precharge strip")

    right = max(kp_dx + kp.width, ni_dx + ni.width) + t.edge_margin["Activ"]
    width = round_site(t, right)

    s = Shapes()
    s.merge(frame(r, t, width))
    s.merge(ev.shapes, x0, 0)
    s.merge(pre.shapes, pre_dx, 0)
    s.merge(kp.shapes, kp_dx, 0)
    s.merge(ni.shapes, ni_dx, 0)

    def pin(name, x1, y1, x2, y2):
        s.add(M1, x1, y1, x2, y2)
        s.add(M1_PIN, x1, y1, x2, y2)
        s.label(M1_TXT, name, (x1 + x2) // 2 // GRID_NM * GRID_NM, (y1 + y2) // 2 // GRID_NM * GRID_NM)

    def centre(xg):
        return xg + L // 2

    # ---- gates: poly contacts and pins at level L ---------------------------------------
    # the clock on the foot, each data input on its evaluation device
    for (_, wg), name, xg in zip(gates, pins, gx):
        pc = poly_contact(r, centre(xg), yL)
        s.merge(pc)
        if yN0 + wg + endcap < yLpad[0]:
            # a gate lower than the highest NMOS Activ: its poly rises to its pad (Gat.d from
            # the higher Activ, which steps down Gat.d before this gate)
            s.add(POLY, xg, yN0 + wg, xg + L, yLpad[0])
        px = pc.boxes[POLY][0]
        pin(name, px[0], px[1], px[2], px[3])
    # clock: one poly column from the foot to the precharge gate
    s.add(POLY, x_foot, yN0 + Wf + endcap, x_foot + L, yP0 - endcap)
    # inverter gate: one poly column from Nout to Pout, contact at level U
    s.add(POLY, x_inv, yN0 + Wno + endcap, x_inv + L, yP0 - endcap)
    if nfo > 1:
        # the output fingers' gates joined by a poly bar Gat.d below the PMOS Activ (Cnt.f
        # from the Activ contacts above it, same net as the level-U pad it meets)
        x_last = kp_dx + kp.gate_x[-1]
        bar_top = yP0 - gd
        if yP0 + enc - bar_top < cf:
            raise ParamError("output finger poly bar closer than Cnt.f to the PMOS contacts")
        s.add(POLY, x_inv, bar_top - r.dbu("Gat_a"), x_last + L, bar_top)
    inv_c_right = x_inv + L + cf - m1s - m1e
    pcu = poly_contact(r, inv_c_right - c_ // 2, yU)
    s.merge(pcu)
    if pcu.boxes[POLY][0][0] - (k0 + Lk) < gb:
        raise ParamError("inverter gate pad closer than Gat.b to the keeper gate")
    if pcu.boxes[POLY][0][2] < x_inv:
        raise ParamError("inverter gate pad does not reach its gate")
    inv_cont = pcu.boxes[CONT][0]
    # keeper gate: poly down to level L, contact pad ending at the gate's right edge
    s.add(POLY, k0 + Lk - stem, yLpad[0], k0 + Lk, yP0 - endcap)
    kc = poly_contact(r, k0 + Lk - pad // 2, yL)
    s.merge(kc)
    kcont = kc.boxes[CONT][0]

    # ---- VSS / VDD straps to the rails ------------------------------------------------------
    rail_lo = t.rail_w // 2
    rail_hi = t.height - t.rail_w // 2
    for res, dx, node in ((ev, x0, 0), (ni, ni_dx, 0)):
        b = cbox(res, dx, node)
        s.add(M1, b[0], rail_lo - m1w, b[2], b[3] + m1e)
    vdd_straps = [(pre, pre_dx, 1)] + [(kp, kp_dx, n) for n in vdd_nodes]
    for res, dx, node in vdd_straps:
        bs = [cbox(res, dx, node, k) for k in range(len(res.contacts[node]))]
        s.add(M1, bs[0][0], min(b[1] for b in bs) - m1e, bs[0][2], rail_hi + m1w)

    # ---- F wire over the lower contact row ------------------------------------------------
    if len(foot_nodes) > 1:
        fl, fr = cbox(ev, x0, foot_nodes[0]), cbox(ev, x0, foot_nodes[-1])
        s.add(M1, fl[0] - m1e, fl[1], fr[2] + m1e, fl[3])

    # ---- X net ------------------------------------------------------------------------------
    xa = [cbox(pre, pre_dx, 0, k) for k in range(len(pre.contacts[0]))]
    s.add(M1, xa[0][0], yU, xa[0][2], max(b[3] for b in xa) + m1e)        # X stub, pre strip
    for node in dyn_nodes:
        xn = cbox(ev, x0, node)                                             # NMOS X contact
        s.add(M1, xn[0] - m1e, xn[1], xn[2] + m1e, yU + c_)                 # X stub, NMOS
    xk = [cbox(kp, kp_dx, 0, k) for k in range(len(kp.contacts[0]))]
    s.add(M1, xk[0][0], yU, xk[0][2], max(b[3] for b in xk) + m1e)          # X stub, keeper
    s.add(M1, xa[0][0], yU, inv_cont[2] + m1e, yU + c_)                     # X wire, level U

    # ---- Y net ------------------------------------------------------------------------------
    yp = [cbox(kp, kp_dx, 2, k) for k in range(len(kp.contacts[2]))]
    yn = [cbox(ni, ni_dx, 1, k) for k in range(len(ni.contacts[1]))]
    ylo = min(b[1] for b in yn) - m1e
    yhi = max(b[3] for b in yp) + m1e
    # the Y column is widened to the right to a Via1 landing (V1.a + 2 V1.c), so that a Metal2
    # line reaches Y on its pin (signoff/access.py)
    y_x2 = max(yp[0][2], yp[0][0] + r.dbu("V1_a") + 2 * r.dbu("V1_c"))
    if y_x2 > width - t.edge_margin["Metal1"]:
        raise ParamError("output column with its Via1 landing (rules V1.a, V1.c) passes the "
                         "cell's Metal1 edge margin")
    pin(c.output, yp[0][0], ylo, y_x2, yhi)
    # Y wire at level L from the keeper's gate contact to the first Y column, on to the last
    # one; every further Y column drops from its PMOS contacts to that wire
    y_more = [[cbox(kp, kp_dx, n, k) for k in range(len(kp.contacts[n]))] for n in y_nodes[1:]]
    s.add(M1, kcont[0] - m1e, kcont[1], max([yp[0][2]] + [b[0][2] for b in y_more]), kcont[3])
    for col in y_more:
        s.add(M1, col[0][0], kcont[1], col[0][2], max(b[3] for b in col) + m1e)
        if col[0][2] > width - t.edge_margin["Metal1"]:
            raise ParamError("an output column passes the cell's Metal1 edge margin")

    if inv_cont[2] + m1e + m1s > yp[0][0]:
        raise ParamError("dynamic-node wire end and output column closer than M1_b")
    return s, width


def cell_shapes(c, r: Rules | None = None, t: Template | None = None,
                form: str = "row") -> tuple[Shapes, int]:
    """Shapes and width (nm) of any cell, by its kind: ``domino_footed`` drawn here,
    ``domino_dual_rail`` by pcells/dual_rail.py, ``endcap`` by pcells/endcap.py.

    ``form`` of a domino cell: "row" (kit-style tap strips under both rails, for rows beside
    kit cells) or "slice" (the same cell without its tap strips, for slice rows between
    end-caps; pcells.geometry.without_taps). An end-cap has one form."""
    kind = getattr(c, "kind", None)
    if kind == "endcap":
        if form != "row":
            raise ParamError(f"an end-cap has no {form!r} form")
        from pcells.endcap import endcap_shapes
        return endcap_shapes(c, r, t)
    if form not in ("row", "slice"):
        raise ParamError(f"form {form!r} is not 'row' or 'slice'")
    if kind == "domino_dual_rail":
        from pcells.dual_rail import dual_rail_shapes
        s, w = dual_rail_shapes(c, r, t)
    elif kind == "static_dff":
        from pcells.dff import dff_shapes
        s, w = dff_shapes(c, r, t)
    else:
        s, w = domino_shapes(c, r, t)
    if form == "slice":
        r = r or default_rules()
        s = without_taps(s, r, t or template(r), w)
    return s, w


def main(argv=None) -> int:
    import argparse

    from cells.describe import DescriptionError, load, slice_name
    from pcells.writer import write_gds
    ap = argparse.ArgumentParser(description="draw a cell from its description "
                                             "(cells/<cell>/cell.yaml) into a GDS")
    ap.add_argument("cell", help="cell name (a folder of cells/)")
    ap.add_argument("out", help="output GDS")
    ap.add_argument("--form", choices=("row", "slice"), default="row",
                    help="row form (with tap strips, the default) or slice form (without; "
                         "its top cell is named by cells.describe.slice_name)")
    a = ap.parse_args(argv)
    try:
        c = load(a.cell)
        s, w = cell_shapes(c, form=a.form)
    except (DescriptionError, ParamError) as e:
        print(f"error: {a.cell}: {e}", file=sys.stderr)
        return 1
    name = slice_name(c.name) if a.form == "slice" else c.name
    write_gds(s, name, a.out)
    print(f"{name}: width {w / 1000:.2f} um -> {a.out}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())

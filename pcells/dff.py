"""The static flip-flop generator: draws a transmission-gate master-slave D flip-flop (kind
``static_dff``) from its description.

    python -m pcells.domino <cell> <out.gds>        # pcells.domino.cell_shapes picks this one
    from pcells.dff import dff_shapes                # dff_shapes(cell) -> (Shapes, width_nm)

The cell comes from a description (``cells.describe``, kind ``static_dff``); this module names no
cell, pin, net or device: every label, every net and every size comes from the description (its
data input, clock, output, rails, the nets of ``nets``, the devices with their terminals and
size keys, the roles, ``sizes``). Geometry comes from the rule table (pdk/rules.py) and the
slice template (pdk/template.py) only, through the primitives of pcells/geometry.py (strip,
Node, poly_contact, frame, round_site); rules are named below by their table keys.

What it accepts
  * kind ``static_dff`` with one data input, a clock, one output and the template's rails;
  * the circuit of a rising-edge master-slave flop with a local two-inverter clock buffer and
    clocked-tristate feedback in both latches, 22 devices, over the nets of ``nets``: clock_b,
    clock_bb, master (the master node m and its inverse mb), slave (s and sb), master_fb and
    slave_fb (the PMOS and NMOS inner nodes of each feedback tristate). Clock inverter 1 (gate
    clock, out clock_b), clock inverter 2 (gate clock_b, out clock_bb); master transmission gate
    (data input to m, NMOS gate clock_b, PMOS gate clock_bb); master inverter (m -> mb); master
    feedback tristate (supply - PMOS gated mb - PMOS gated clock_b - m - NMOS gated clock_bb -
    NMOS gated mb - ground); slave transmission gate (mb to s, NMOS gate clock_bb, PMOS gate
    clock_b); slave inverter (s -> sb); slave feedback tristate (gated sb, PMOS clock_bb, NMOS
    clock_b, driving s); output inverter (s -> output). A device is recognised by its type, gate
    and the two nets of its drain and source (either way round); each must sit in the role of
    the description that holds it (clock_inverters, master_tg, master_inverter,
    master_feedback, slave_tg, slave_inverter, slave_feedback, output_inverter);
  * sizes: L (every device) and the width of each device under its own size key, on the kit's
    5 nm grid: L at least Gat_a; every width at least the contacted width (Cnt_a + 2 Cnt_c) and
    Act_a, NMOS widths inside the template's NMOS band, PMOS widths inside its PMOS band; the two
    devices beside each feedback tristate's inner node (which carries no contact) of one width;
    the widths such that the levels of the floor plan fit between the NMOS and PMOS Activ of
    each column (every pad and poly jog is checked against every Activ; the message names the
    rules).

What it refuses (ParamError naming the reason and the rule or the description field): another
kind; supplies that are not the template's rails; not exactly one data input; a net of ``nets``
missing, repeated or named as a port; another device count, a device that fits no position of
the circuit above (another type, gate or terminals), two devices in one position, a device in
another role; a size key missing, a size that is not a positive number or off the 5 nm grid,
below its rule or outside its band; different widths beside an uncontacted inner node; widths
that leave the floor plan without room.

Floor plan: one row, NMOS Activ from the bottom of the template's NMOS band up, PMOS Activ from
the top of its PMOS band down; a gate column holds the NMOS and the PMOS device of one position
(below / above the channel where their gate nets differ). Three strips, left to right:

  strip 1 (clock buffer):  cb | ck1 (clock) | rail | ck2 (cb) | cbb
  strip 2 (the latches):   input | t1 (cb/cbb) | m | f1b (cbb/cb) | inner | f1a (mb) | rail |
                           mi (m) | mb | t2 (cbb/cb) | s | f2b (cb/cbb) | inner | f2a (sb) |
                           rail | si (s) | sb
  strip 3 (output):        rail | q (s) | output

(cb = clock_b, cbb = clock_bb; t1/t2 the transmission gates, f1a/f1b and f2a/f2b the feedback
tristates (a: gated by the inverse node, b: clocked), mi/si the master and slave inverters, q
the output inverter.) A node where two gates of different width meet steps its Activ far enough
from the narrower gate (Gat_d, and Gat_d / Cnt_e from a pad on that gate's column) that a pad
on a narrow column sees only its own device's Activ.

  * clock_b is poly from ck2's gate: a jog (Gat_b above f1b's lower pad, Gat_d above the NMOS
    it passes) over strip 1's clock_bb end and the input node into t1's lower half and on into
    f1b's upper half; in the slave a jog joins t2's upper half to f2b's lower half. Strip 1's
    clock_b (the Metal1 column of ck1's drains) reaches ck2's gate by a Metal1 wire under the
    clock pin; a Metal1 wire joins pads on f1b's and t2's upper halves.
  * clock_bb: the Metal1 column of ck2's drains, a wire to the pad of t1's upper half (Gat_b
    above the jog), down t1's column to a wire over the NMOS contacts (M1_b above their Via1
    landings) that passes f1b's lower pad, rises to t2's lower pad (Cnt_e above t2's NMOS) and
    up f2b's column to the pad of its upper half (Gat_b above the slave jog): Metal1 crosses
    both jogs.
  * the master, mb and slave nodes: the Metal1 that crosses their gaps cuts their NMOS contact
    off their PMOS contact, so each is a Metal2 jumper between a Via1 on each (the NMOS landing
    grown to M1_d); the input node likewise (the clock_bb wire crosses its gap). The master and
    the slave node reach their inverters' gates by Metal2 from their jumpers to a Via1 on a pad
    of that gate (M1_b between the clock_bb and clock_b wires; the master's via left of its pad
    as far as keeps the branch Mn_b from mb's jumper); mb reaches f1a's gate by Metal1 from its
    PMOS contact above the clock_b wire (its pad Gat_b above f1b's upper pad); sb reaches f2a's
    gate by Metal1 from the column of its contacts at the level of the clock_bb wire; si's gate
    column is joined to q's by a poly bar Gat_d above both their NMOS.
  * pins (a Metal1 pin shape and label each): the clock a Metal1 box M1_b above the clock_b
    wire on ck1's gate contact, V1_a + 2 V1_c wide and tall enough for V1_c1 and M1_d; the data
    input a Metal1 column of that width on the input node's NMOS contact, M1_b below the
    clock_bb wire to t1, its pin shape the part of it whose centre (where signoff/access.py
    puts a Via1) stands V1_b clear of the jumper's Via1; the output the Metal1 column of that
    width joining q's two drains.
  * contact rows: a node under a channel wire keeps the rows whose Metal1 clears it (M1_b);
    the end nodes and strips 1 and 3 keep all.
  * node widths: each the least of strip() and of the spacings that the Metal1 and the poly pads
    beside it need (M1_b, Gat_b, Cnt_f), so the width grows with the rules, never fails; the gap
    between strips Act_b; the cell the least multiple of the site that holds all of it with the
    template's edge margins.
"""
from __future__ import annotations

from dataclasses import dataclass

from pcells.geometry import (ACTIV, CONT, M1, M1_PIN, M1_TXT, POLY, Node, ParamError, Shapes, frame,
                             poly_contact, round_site, strip)
from pdk.rules import GRID_NM, Rules, default_rules, snap_up
from pdk.template import GROUND, POWER, Template, template

KIND = "static_dff"
VIA1 = ("Via1", "drawing")
M2 = ("Metal2", "drawing")

# keys of the description's ``nets``: one net each, or a pair
NET_KEYS = {"clock_b": 1, "clock_bb": 1, "master": 2, "slave": 2, "master_fb": 2, "slave_fb": 2}
ROLES = ("clock_inverters", "master_tg", "master_inverter", "master_feedback", "slave_tg",
         "slave_inverter", "slave_feedback", "output_inverter")

# The floor plan's columns (gate positions), strip by strip. Per column: its role, the gate net
# of its NMOS and of its PMOS. Per strip: the nets of its nodes (NMOS side, PMOS side). Net keys:
# clk, d, q (ports), vss, vdd (rails), cb, cbb (clock_b, clock_bb), m, mb (master), s, sb
# (slave), xm, ym (master_fb), xs, ys (slave_fb).
STRIPS = (
    (("ck1", "clock_inverters", "clk", "clk"), ("ck2", "clock_inverters", "cb", "cb")),
    (("t1", "master_tg", "cb", "cbb"), ("f1b", "master_feedback", "cbb", "cb"),
     ("f1a", "master_feedback", "mb", "mb"), ("mi", "master_inverter", "m", "m"),
     ("t2", "slave_tg", "cbb", "cb"), ("f2b", "slave_feedback", "cb", "cbb"),
     ("f2a", "slave_feedback", "sb", "sb"), ("si", "slave_inverter", "s", "s")),
    (("q", "output_inverter", "s", "s"),),
)
NODES = (
    (("cb", "cb"), ("vss", "vdd"), ("cbb", "cbb")),
    (("d", "d"), ("m", "m"), ("ym", "xm"), ("vss", "vdd"), ("mb", "mb"), ("s", "s"),
     ("ys", "xs"), ("vss", "vdd"), ("sb", "sb")),
    (("vss", "vdd"), ("q", "q")),
)
UNCONTACTED = {(1, 2), (1, 6)}          # (strip, node): the feedback tristates' inner nodes


def _get(obj, *keys):
    """A field of a description object or dict, under the first of ``keys`` it has."""
    for k in keys:
        v = obj.get(k) if isinstance(obj, dict) else getattr(obj, k, None)
        if v is not None:
            return v
    return None


def _nm(name: str, v) -> int:
    if isinstance(v, bool) or not isinstance(v, (int, float)) or v <= 0:
        raise ParamError(f"size {name}={v!r} is not a positive number (um)")
    nm = round(v * 1000)
    if abs(v * 1000 - nm) > 1e-6 or nm % GRID_NM:
        raise ParamError(f"size {name}={v} um is off the kit's {GRID_NM} nm manufacturing grid")
    return nm


@dataclass
class Plan:
    """The description mapped onto the floor plan."""
    nets: dict          # net key -> net name
    L: int              # gate length (nm)
    w: dict             # (column, 'n'|'p') -> width (nm)
    dev: dict           # (column, 'n'|'p') -> device name


def check_cell(c) -> Plan:
    """Refuse what this generator cannot draw (module docstring); map the description onto the
    floor plan. Raises ParamError naming the reason."""
    if _get(c, "kind") != KIND:
        raise ParamError(f"kind {_get(c, 'kind')!r} is not {KIND}: this generator draws the "
                         f"static master-slave flip-flop only")
    power, ground = _get(c, "power"), _get(c, "ground")
    if (power, ground) != (POWER, GROUND):
        raise ParamError(f"supplies {power}/{ground} are not the slice template's rails "
                         f"{POWER}/{GROUND} (pdk/template.py)")
    inputs = list(_get(c, "inputs") or [])
    if len(inputs) != 1:
        raise ParamError(f"inputs {inputs}: this generator draws one data input")
    clock, output = _get(c, "clock"), _get(c, "output")
    if not isinstance(clock, str) or not isinstance(output, str):
        raise ParamError("the description names no clock or no output")
    nets = {"clk": clock, "d": inputs[0], "q": output, "vss": ground, "vdd": power}
    given = _get(c, "nets") or {}
    for key, n in NET_KEYS.items():
        v = _get(given, key)
        if v is None:
            v = _get(c, key)
        vals = [v] if n == 1 else (list(v) if isinstance(v, (list, tuple)) else [])
        if len(vals) != n or not all(isinstance(x, str) and x for x in vals):
            raise ParamError(f"nets.{key} is {v!r}; this generator needs "
                             f"{'one net' if n == 1 else 'a pair of nets'}")
        keys = {"clock_b": ["cb"], "clock_bb": ["cbb"], "master": ["m", "mb"],
                "slave": ["s", "sb"], "master_fb": ["xm", "ym"], "slave_fb": ["xs", "ys"]}[key]
        for k, x in zip(keys, vals):
            nets[k] = x
    names = list(nets.values())
    for k, x in nets.items():
        if names.count(x) > 1:
            raise ParamError(f"net {x} is named twice among the ports, rails and nets of the "
                             f"description")

    # the expected device of each floor-plan position: type, gate, the two nets of its ends
    want = {}
    for si, cols in enumerate(STRIPS):
        for ci, (col, role, gn, gp) in enumerate(cols):
            ln, rn = NODES[si][ci], NODES[si][ci + 1]
            want[(col, "n")] = ("nmos", nets[gn], frozenset((nets[ln[0]], nets[rn[0]])), role)
            want[(col, "p")] = ("pmos", nets[gp], frozenset((nets[ln[1]], nets[rn[1]])), role)
    devs = list(_get(c, "devices") or [])
    if len(devs) != len(want):
        raise ParamError(f"devices: {len(devs)} listed; this generator draws the {len(want)} "
                         f"devices of the flip-flop")
    roles = _get(c, "roles") or {}
    role_of = {}
    for role in ROLES:
        for dn in (_get(roles, role) or []):
            role_of[dn] = role
    sizes = _get(c, "sizes") or {}
    if "L" not in sizes:
        raise ParamError("size L missing (the gate length of every device)")
    L = _nm("L", sizes["L"])
    plan = Plan(nets=nets, L=L, w={}, dev={})
    for dv in devs:
        name = _get(dv, "name")
        typ, g = _get(dv, "type", "polarity"), _get(dv, "g", "gate")
        dd, ss = _get(dv, "d", "drain"), _get(dv, "s", "source")
        sig = (typ, g, frozenset((dd, ss)))
        pos = [k for k, v in want.items() if v[:3] == sig]
        if not pos:
            raise ParamError(f"device {name} ({typ} d={dd} g={g} s={ss}) fits no position of "
                             f"the flip-flop this generator draws")
        pos = pos[0]
        if pos in plan.dev:
            raise ParamError(f"devices {plan.dev[pos]} and {name} both fit the position of "
                             f"{typ} gated by {g} between {dd} and {ss}")
        if role_of.get(name) != want[pos][3]:
            raise ParamError(f"device {name} is in role {role_of.get(name)!r}; its position "
                             f"in the flip-flop is role {want[pos][3]}")
        key = _get(dv, "size")
        if key not in sizes:
            raise ParamError(f"device {name}: size key {key!r} is not in sizes")
        plan.dev[pos] = name
        plan.w[pos] = _nm(key, sizes[key])
    return plan


# -- the drawing -----------------------------------------------------------------------------
def _flip_y(s: Shapes, ytop: int) -> Shapes:
    """``s`` mirrored about y = ytop / 2 (a strip drawn from y 0 up becomes one hanging from
    ytop down)."""
    out = Shapes()
    for k, bl in s.boxes.items():
        for b in bl:
            out.add(k, b[0], ytop - b[3], b[2], ytop - b[1])
    return out


def dff_shapes(c, r: Rules | None = None, t: Template | None = None) -> tuple[Shapes, int]:
    """Shapes and width (nm) of the flip-flop described by ``c``."""
    r = r or default_rules()
    t = t or template(r)
    p = check_cell(c)
    L, W = p.L, p.w

    c_, enc, cf, d = r.dbu("Cnt_a"), r.dbu("Cnt_c"), r.dbu("Cnt_f"), r.dbu("Cnt_d")
    ce, gb, gd, ga = r.dbu("Cnt_e"), r.dbu("Gat_b"), r.dbu("Gat_d"), r.dbu("Gat_a")
    endcap, act_b = r.dbu("Gat_c"), r.dbu("Act_b")
    m1w, m1s, m1e = r.dbu("M1_a"), r.dbu("M1_b"), r.dbu("M1_c1")
    m1_area = round(r.um("M1_d") * 1e6)                 # nm^2
    v1, v1b, v1c, v1c1 = r.dbu("V1_a"), r.dbu("V1_b"), r.dbu("V1_c"), r.dbu("V1_c1")
    # Metal2 enclosure of Via1 (M2.c = Mn_c) and its endcap (M2.c1: the deck's rule tables hold
    # no Mn_c1; its value, 0.05 um, is Vn_c1, which signoff/access.py uses for the same endcap)
    m2c, m2c1 = r.dbu("Mn_c"), r.dbu("Vn_c1")
    m2_area = round(r.um("Mn_d") * 1e6)
    m2s = r.dbu("Mn_b")
    pad = c_ + 2 * d                        # poly contact pad side
    pin_w = snap_up(v1 + 2 * v1c)           # a Via1 landing's Metal1 width (signoff/access.py)
    if L < r.dbu("Gat_a"):
        raise ParamError(f"size L={L / 1000} um is below rule Gat_a")
    least_w = max(r.dbu("Act_a"), c_ + 2 * enc)
    band_n = t.nmos_band[1] - t.nmos_band[0]
    band_p = t.pmos_band[1] - t.pmos_band[0]
    for (col, side), w in W.items():
        dev = p.dev[(col, side)]
        if w < least_w:
            raise ParamError(f"device {dev}: width {w / 1000} um is below the contacted width "
                             f"{least_w / 1000} um (rules Cnt_a, Cnt_c, Act_a)")
        band = band_n if side == "n" else band_p
        if w > band:
            raise ParamError(f"device {dev}: width {w / 1000} um does not fit the template's "
                             f"{'NMOS' if side == 'n' else 'PMOS'} band ({band / 1000} um)")
    for si, ni in sorted(UNCONTACTED):
        cols = STRIPS[si]
        for side in ("n", "p"):
            a, b = (cols[ni - 1][0], side), (cols[ni][0], side)
            if W[a] != W[b]:
                raise ParamError(f"devices {p.dev[a]} and {p.dev[b]} have widths {W[a] / 1000} "
                                 f"and {W[b] / 1000} um: their inner node carries no contact, "
                                 f"and an uncontacted node cannot join gates of different width "
                                 f"(rules Gat_d, Cnt_c)")

    def grid(v):
        return v - v % GRID_NM

    hl, hc, hp = L // 2, c_ // 2, pin_w // 2
    half_pad = -(-(pad - L) // 2)           # pad overhang beyond its gate, each side
    # an Activ step sits this far from the narrower gate: Gat.d from that gate's poly, and
    # Gat.d / Cnt.e from a pad on that gate's column (its poly and its contact reach past the
    # gate by half_pad and by (Cnt.a - L) / 2)
    step_at = snap_up(max(gd, half_pad + gd, -(-(c_ - L) // 2) + ce))
    cpitch = c_ + r.dbu("Cnt_b")
    y0N, yP1 = t.nmos_band[0], t.pmos_band[1]

    # ---- horizontal plan ----------------------------------------------------------------
    gap_unc = max(gb, snap_up(half_pad + gb))
    act_a_step = r.dbu("Act_a")             # the wide part of a stepped node, at least Act.a
    x0 = t.edge_margin["Activ"]
    x0 += (-x0) % GRID_NM

    def strip_widths(si, want):
        cols = STRIPS[si]
        out = []
        for i in range(len(cols) + 1):
            contacted = (si, i) not in UNCONTACTED
            end = i in (0, len(cols))
            step = not end and any(W[(cols[i - 1][0], s)] != W[(cols[i][0], s)]
                                   for s in ("n", "p"))
            if not contacted:
                w = gb
            elif step:
                w = max(2 * cf + c_, gd + enc + c_ + cf, step_at + act_a_step)
            else:
                w = (enc + c_ + cf) if end else (2 * cf + c_)
            w = max(w, want.get(i, 0))
            if contacted and not end:
                w += (-w) % (2 * GRID_NM)   # a centred contact stays on the grid
            out.append(snap_up(w))
        return out

    # strip 1: cb end (its column M1.b clear of the clock pin), rail node (the clock pad Gat.b
    # from ck2's column), cbb end (its column M1.b clear of the clock_b wire's end on ck2's pad)
    w1 = strip_widths(0, {0: enc + c_ + max(cf, snap_up(m1s + hp - hl)),
                          1: snap_up(half_pad + gb),
                          2: enc + c_ + max(cf, snap_up(hl + hc + m1e + m1s - L))})
    # strip 2: input end (the data column M1.b clear of the clock_bb descent on t1), the pads
    # of the inner nodes Gat.b from the next column, sb end (its column M1.b clear of the Via1
    # landing on si's pad)
    w2 = strip_widths(1, {0: enc + c_ + max(cf, snap_up(m1s + hp - hl)),
                          2: gap_unc, 6: gap_unc,
                          3: snap_up(half_pad + gb), 7: snap_up(half_pad + gb),
                          8: enc + c_ + max(cf, snap_up(hl + hc + m1e + m1s - L))})
    w3 = strip_widths(2, {})

    activ = []                              # every transistor Activ box (for the pad checks)

    def draw_strip(si, widths, x_left):
        """The NMOS and PMOS strip of strip ``si`` from x_left (NMOS from the bottom of the
        NMOS band up, PMOS from the top of the PMOS band down); a stepped node steps step_at
        from its narrower gate. Returns (shapes, gate x list, node x list, right end)."""
        cols = STRIPS[si]
        s = Shapes()
        res = {}
        for side in ("n", "p"):
            ws = [W[(col[0], side)] for col in cols]
            gates = [(L, w) for w in ws]
            nodes = [Node((si, i) not in UNCONTACTED, widths[i]) for i in range(len(widths))]
            st = strip(r, 0, gates, nodes)
            st.shapes.boxes[CONT] = []      # every contact is placed below
            act = []
            for i, (xl, xr) in enumerate(st.node_x):
                wl = ws[i - 1] if i > 0 else None
                wr = ws[i] if i < len(ws) else None
                if wl is not None and wr is not None and wl != wr:
                    xj = xl + step_at if wl < wr else xr - step_at
                    act += [(xl, 0, xj, min(wl, wr) if wl < wr else wl),
                            (xj, 0, xr, wr if wl < wr else min(wl, wr))]
                else:
                    act.append((xl, 0, xr, max(w for w in (wl, wr) if w is not None)))
            for g, w in zip(st.gate_x, ws):
                act.append((g, 0, g + L, w))
            st.shapes.boxes[ACTIV] = act
            part = st.shapes if side == "n" else _flip_y(st.shapes, 0)
            dy = y0N if side == "n" else yP1
            s.merge(part, x_left, dy)
            for b in part.boxes[ACTIV]:
                activ.append((b[0] + x_left, b[1] + dy, b[2] + x_left, b[3] + dy))
            res[side] = st
        gx = [x_left + g for g in res["n"].gate_x]
        nx = [(x_left + a, x_left + b) for a, b in res["n"].node_x]
        return s, gx, nx, x_left + res["n"].width

    s1, g1, n1, a1r = draw_strip(0, w1, x0)
    a2l = a1r + act_b
    s2, g2, n2, a2r = draw_strip(1, w2, a2l)
    a3l = a2r + act_b
    s3, g3, n3, a3r = draw_strip(2, w3, a3l)
    width = round_site(t, a3r + t.edge_margin["Activ"])
    gx = dict(zip([col[0] for cols in STRIPS for col in cols], g1 + g2 + g3))
    dev_of = {col: p.dev[(col, "n")] + "/" + p.dev[(col, "p")] for col in gx}

    def xc(col):
        return gx[col] + hl

    def px(col):                            # left x of a pad contact on a column
        return grid(xc(col) - hc)

    def dist(a, b):
        dx = max(0, b[0] - a[2], a[0] - b[2])
        dy = max(0, b[1] - a[3], a[1] - b[3])
        return (dx * dx + dy * dy) ** 0.5

    def check_pad(col, y, what):
        """A poly contact on ``col`` with its contact bottom at y: its poly Gat_d and its
        contact Cnt_e from every transistor Activ."""
        cont = (px(col), y, px(col) + c_, y + c_)
        poly = (cont[0] - d, y - d, cont[2] + d, y + c_ + d)
        for b in activ:
            if dist(poly, b) < gd or dist(cont, b) < ce:
                raise ParamError(f"the {what} pad on the gate of {dev_of[col]} at y "
                                 f"{y / 1000} um is closer than Gat_d / Cnt_e to an Activ: the "
                                 f"widths leave the floor plan's Metal1 levels no room "
                                 f"(rules Cnt_e, Gat_b, Gat_d, M1_b)")

    def check_poly(box, what):
        for b in activ:
            if dist(box, b) < gd:
                raise ParamError(f"the {what} is closer than Gat_d to an Activ (rules Gat_d, "
                                 f"Gat_a): the widths leave it no room")

    # ---- vertical plan ------------------------------------------------------------------
    def n_top(col):
        return y0N + W[(col, "n")]

    def p_bot(col):
        return yP1 - W[(col, "p")]

    def rows_n(w, limit=None):
        ys = [y0N + enc + k * cpitch for k in range(1 + (w - 2 * enc - c_) // cpitch)]
        return [y for y in ys if limit is None or y + c_ + m1e <= limit] or ys[:1]

    def rows_p(w, limit=None):
        ys = [yP1 - enc - c_ - k * cpitch for k in range(1 + (w - 2 * enc - c_) // cpitch)]
        return [y for y in ys if limit is None or y - m1e >= limit] or ys[:1]

    # a Via1 landing on a contact: Metal1 V1.c1 past the via (V1.a, centred on the contact)
    land_half = v1 // 2 + v1c1              # from the contact's centre to its landing's edge
    first_row_top = y0N + enc + hc + land_half      # Metal1 top of the lowest NMOS row
    last_row_bot = yP1 - enc - hc - land_half       # Metal1 bottom of the highest PMOS row
    pad_lift = max(ce, gd + d)              # a pad's contact above the Activ below it
    # strip 1: ck2's pad (at yLp1) with the clock_b wire, the clock pin above it
    yLp1 = max(max(n_top(col) for col in ("ck1", "ck2")) + pad_lift, first_row_top + m1s)
    pin_h = max(v1 + 2 * v1c1, snap_up(-(-m1_area // pin_w)))
    yCk0 = yLp1 + c_ + m1s
    yCkc = grid(yCk0 + (pin_h - c_) // 2)
    # strip 2, from the bottom (contact bottoms):
    #   yBB  the clock_bb wire over the NMOS contacts, with the pads of f1b's lower half and
    #        of f2a (sb, its wire from the sb column at the same level)
    #   yJm  the master clock_b jog (Gat.b above f1b's lower pad, Gat.d above t1's and ck2's
    #        NMOS), yAm t1's upper (clock_bb) pad Gat.b above it
    #   y7   t2's lower (clock_bb) pad, yJs the slave jog Gat.b above it, yAs f2b's upper pad
    #   y6   the pads of mi and si (m, s: Via1 landings of the Metal2 branches) M1.b above yBB
    #   yCB  the clock_b wire (pads on f1b's and t2's upper halves) above y6's landings and
    #        Gat.b above t2's lower pad, yM2 the mb wire to f1a's pad M1.b above it (the pad
    #        Gat.b above f1b's, the next column but one)
    yBB = max(first_row_top + m1s, max(n_top(col) for col in ("f1b", "f2a")) + pad_lift)
    yJm = max(yBB + c_ + d + gb, n_top("t1") + gd, n_top("ck2") + gd)
    yAm = yJm + ga + gb + d
    y7 = max(yBB, n_top("t2") + pad_lift)
    yJs = y7 + c_ + d + gb
    yAs = yJs + ga + gb + d
    y6 = max(max(n_top(col) for col in ("mi", "si")) + pad_lift,
             yBB + c_ + m1s + land_half - hc)
    yCB = max(y7 + c_ + d + gb + d, y6 + hc + land_half + m1s, yBB + c_ + m1s)
    yM2 = yCB + c_ + max(m1s, d + gb + d)   # f1a's pad Gat.b above f1b's upper pad
    d_top = yAm - m1s                       # top of the data input's Metal1 column
    if max(yM2, yAs) + c_ + m1s > last_row_bot:
        raise ParamError(f"the channel between the NMOS and the PMOS contacts holds no levels "
                         f"of the floor plan (rules Cnt_e, Gat_b, Gat_d, M1_b): narrower "
                         f"devices needed")
    # the bar joining s's gate to q's: Gat.d above both their NMOS
    yB0 = max(n_top("si"), n_top("q")) + gd
    n_limit = yBB - m1s                     # NMOS contact rows' Metal1 below the yBB wires
    p_limit = yM2 + c_ + m1s                # PMOS contact rows' Metal1 above the mb wire

    for col, y, what in (("ck2", yLp1, "clock_b"), ("ck1", yCkc, "clock pin"),
                         ("f1b", yBB, "clock_bb"), ("t1", yAm, "clock_bb"),
                         ("t2", y7, "clock_bb"), ("f2b", yAs, "clock_bb"),
                         ("f1b", yCB, "clock_b"), ("t2", yCB, "clock_b"),
                         ("mi", y6, "master node"), ("si", y6, "slave node"),
                         ("f1a", yM2, "master inverse"),
                         ("f2a", yBB, "slave inverse")):
        check_pad(col, y, what)
    jog1 = (gx["ck2"], yJm, gx["f1b"] + L, yJm + ga)
    jog2 = (gx["t2"], yJs, gx["f2b"] + L, yJs + ga)
    bar = (gx["si"], yB0, gx["q"] + L, yB0 + ga)
    check_poly(jog1, "master clock_b poly jog")
    check_poly(jog2, "slave clock_b poly jog")
    check_poly(bar, "poly bar from the slave inverter's gate to the output inverter's")

    s = Shapes()
    s.merge(frame(r, t, width))
    for part in (s1, s2, s3):
        s.merge(part)

    def node_w(si, i, side):
        cols = STRIPS[si]
        return min(W[(cols[k][0], side)] for k in (i - 1, i) if 0 <= k < len(cols))

    def node_contacts(si, nx, i, at, n_max=None, p_min=None):
        """The contacts of node i of strip si (x: 'left' / 'right' at the outer Activ edge,
        'centre'); only the NMOS rows whose Metal1 ends below n_max and the PMOS rows whose
        Metal1 starts above p_min (None: every row). Returns (contact x, NMOS rows, PMOS
        rows)."""
        xl, xr = nx[i]
        if at == "left":
            x = xl + enc
        elif at == "right":
            x = xr - enc - c_
        else:
            x = grid(xl + (xr - xl - c_) // 2)
        rn = rows_n(node_w(si, i, "n"), n_max)
        rp = rows_p(node_w(si, i, "p"), p_min)
        if (n_max is not None and rn[0] + c_ + m1e > n_max) or (
                p_min is not None and rp[0] - m1e < p_min):
            beside = STRIPS[si][max(i - 1, 0)][0]
            raise ParamError(f"the contacts of a node beside {dev_of[beside]} find no room "
                             f"beside the channel's Metal1 (rule M1_b): the widths leave the "
                             f"floor plan no room")
        for y in rn + rp:
            s.add(CONT, x, y, x + c_, y + c_)
        return x, rn, rp

    rail_lo, rail_hi = t.rail_w // 2, t.height - t.rail_w // 2

    def strap(x, rn=None, rp=None):
        if rn:
            s.add(M1, x, rail_lo - m1w, x + c_, max(rn) + c_ + m1e)
        if rp:
            s.add(M1, x, min(rp) - m1e, x + c_, rail_hi + m1w)

    def link(x, rn, rp, w=c_):
        """A Metal1 column over a node's NMOS and PMOS contacts, ``w`` wide."""
        x1 = grid(x + hc - w // 2)
        box = (x1, min(rn) - m1e, x1 + w, max(rp) + c_ + m1e)
        s.add(M1, *box)
        return box

    def pad_at(col, y):
        s.merge(poly_contact(r, xc(col), y))
        return px(col)

    def pin(name, box):
        s.add(M1, *box)
        s.add(M1_PIN, *box)
        s.label(M1_TXT, name, grid((box[0] + box[2]) // 2), grid((box[1] + box[3]) // 2))

    vias = []

    def via_at(cx, cy):
        vb = (grid(cx - v1 // 2), grid(cy - v1 // 2))
        vb = (vb[0], vb[1], vb[0] + v1, vb[1] + v1)
        s.add(VIA1, *vb)
        vias.append(vb)
        return vb

    def via_landing(x, yc_, lo=None, hi=None):
        """Via1 centred at (x + c/2, yc_) with its Metal1 (V1_c, V1_c1); a landing of its own
        (lo, hi given) grown inside y lo..hi, then sideways, to M1_d; returns the via box."""
        vb = via_at(x + hc, yc_)
        mx0, mx1 = vb[0] - v1c, vb[2] + v1c
        my0, my1 = vb[1] - v1c1, vb[3] + v1c1
        while lo is not None and (mx1 - mx0) * (my1 - my0) < m1_area:
            if my0 - GRID_NM >= lo:
                my0 -= GRID_NM
            elif my1 + GRID_NM <= hi:
                my1 += GRID_NM
            else:                           # wider, once the height is used up
                mx0, mx1 = mx0 - GRID_NM, mx1 + GRID_NM
        s.add(M1, mx0, my0, mx1, my1)
        return vb

    def m2(box):
        s.add(M2, *box)
        if (box[2] - box[0]) * (box[3] - box[1]) < m2_area:
            raise ParamError("a Metal2 shape below rule Mn_d")
        return box

    def jumper(vlo, vhi):
        """Metal2 from one Via1 up to another (Mn_c, endcap Vn_c1)."""
        return m2((vlo[0] - m2c, vlo[1] - m2c1, vlo[2] + m2c, vhi[3] + m2c1))

    def branch(v_from, v_to):
        """Metal2 from a jumper's Via1 row sideways to another Via1 at the same height."""
        return m2((min(v_from[0], v_to[0]) - m2c1, v_to[1] - m2c, max(v_from[2], v_to[2]) + m2c1,
                   v_to[3] + m2c))

    def vcentre(y):
        return y + hc

    n_lo = rail_lo + m1s                    # lowest Metal1 of a non-ground net
    p_hi = rail_hi - m1s

    # ---- strip 1: clock buffer --------------------------------------------------------
    xcb, rn, rp = node_contacts(0, n1, 0, "left")
    cb_col = link(xcb, rn, rp)
    # the rail node's contacts: only the rows clear of the clock_b wire and of the clock pin
    xv, rnv, rpv = node_contacts(0, n1, 1, "centre", yLp1 - m1s, yCk0 + pin_h + m1s)
    strap(xv, rnv, rpv)
    xcbb, rn2, rp2 = node_contacts(0, n1, 2, "right")
    cbb_col = link(xcbb, rn2, rp2)
    # clock_b: a wire at yLp1 from its column to ck2's gate pad
    k2 = pad_at("ck2", yLp1)
    s.add(M1, cb_col[0], yLp1, k2 + c_ + m1e, yLp1 + c_)
    # clock pin on ck1
    s.merge(poly_contact(r, xc("ck1"), yCkc))
    ck_box = (grid(xc("ck1") - hp), yCk0, grid(xc("ck1") - hp) + pin_w, yCk0 + pin_h)
    pin(p.nets["clk"], ck_box)

    # ---- strip 2: the latches -----------------------------------------------------------
    # data input: the NMOS contacts' Metal1 column up to M1.b below t1's upper pad wire, a
    # Via1 on an NMOS and on a PMOS contact, a Metal2 jumper between
    xd, rnd, rpd = node_contacts(1, n2, 0, "left", d_top, yAm + c_ + m1s)
    vd_n = via_at(xd + hc, vcentre(rnd[0]))
    # the data column from its lowest contact up; its pin shape (8/2) the part of it whose
    # centre, where signoff/access.py puts a Via1, stands V1.b clear of the jumper's Via1
    d_col = (grid(xd + hc - hp), min(min(rnd) - m1e, vd_n[1] - v1c1), grid(xd + hc - hp) + pin_w,
             d_top)
    s.add(M1, *d_col)
    d_lo = max(d_col[1], snap_up(2 * (vd_n[3] + v1b + v1 // 2) - d_top))
    if d_top - d_lo < v1 + 2 * v1c1:
        raise ParamError("the data input's column holds no Via1 landing V1_b clear of its "
                         "jumper's Via1: the widths leave no room (rules V1_b, V1_c1)")
    d_box = (d_col[0], d_lo, d_col[2], d_top)
    s.add(M1, xd, min(rpd) - m1e, xd + c_, max(rpd) + c_ + m1e)
    vd_p = via_landing(xd, vcentre(rpd[0]), yAm + c_ + m1s, p_hi)
    jumper(vd_n, vd_p)
    pin(p.nets["d"], d_box)

    # m, mb, s nodes: contacts, a Via1 on an NMOS and on a PMOS contact, a Metal2 jumper
    node_x = {}
    jumpers = {}
    for i, key, p_lo in ((1, "m", max(yAm, yCB) + c_ + m1s), (4, "mb", yM2),
                         (5, "s", yAs + c_ + m1s)):
        x, rn_, rp_ = node_contacts(1, n2, i, "centre", n_limit, p_limit)
        s.add(M1, x, min(rn_) - m1e, x + c_, max(rn_) + c_ + m1e)
        vn = via_landing(x, vcentre(rn_[0]), n_lo, n_limit)
        s.add(M1, x, min(rp_) - m1e, x + c_, max(rp_) + c_ + m1e)
        vp = via_landing(x, vcentre(rp_[0]), p_lo, p_hi)
        jumpers[key] = (vn, vp, jumper(vn, vp))
        node_x[key] = x
    # mb: a riser from its PMOS contacts down to yM2, as wide as the Via1 landing
    vp = jumpers["mb"][1]
    s.add(M1, vp[0] - v1c, yM2, vp[2] + v1c, vp[3] + v1c1)
    # rails of strip 2
    for i in (3, 7):
        x, rn_, rp_ = node_contacts(1, n2, i, "centre", n_limit, p_limit)
        strap(x, rn_, rp_)
    # sb: the Metal1 column of its two contacts
    xs2, rn_, rp_ = node_contacts(1, n2, 8, "right")
    s2_col = link(xs2, rn_, rp_)

    # clock_bb: a wire from its column to t1's upper pad, down t1's column to yBB, a wire at
    # yBB over f1b's lower pad to f2b's column, a stub up t2's column to its lower pad, a rise
    # up f2b's column to its upper pad
    p_t1 = pad_at("t1", yAm)
    s.add(M1, cbb_col[0], yAm, p_t1 + c_ + m1e, yAm + c_)
    s.add(M1, p_t1, yBB, p_t1 + c_, yAm + c_)
    pad_at("f1b", yBB)
    p_t2 = pad_at("t2", y7)
    p_f2b = pad_at("f2b", yAs)
    s.add(M1, p_t1, yBB, p_f2b + c_, yBB + c_)
    s.add(M1, p_t2 - m1e, yBB, p_t2 + c_ + m1e, y7 + c_)     # (no notch under the pad)
    s.add(M1, p_f2b, yBB, p_f2b + c_, yAs + c_)
    s.add(M1, p_f2b - m1e, yAs, p_f2b + c_ + m1e, yAs + c_)
    # clock_b: pads on f1b's and t2's upper halves, joined at yCB
    p_f1b = pad_at("f1b", yCB)
    pad_at("t2", yCB)
    s.add(M1, p_f1b - m1e, yCB, p_t2 + c_ + m1e, yCB + c_)
    # m: a Via1 on mi's pad, Metal2 from m's jumper to it; the via stands left of the pad as
    # far as keeps the branch's end Mn.b clear of mb's jumper
    p_m = pad_at("mi", y6)
    vm_cy = vcentre(y6)
    m2_left = jumpers["mb"][2][0]
    vm_cx = min(p_m + hc, m2_left - m2s - m2c1 - v1 + v1 // 2)
    vm = via_at(vm_cx, vm_cy)
    land = [vm[0] - v1c, vm[1] - v1c1, max(vm[2] + v1c, p_m + c_ + m1e), vm[3] + v1c1]
    while (land[2] - land[0]) * (land[3] - land[1]) < m1_area:   # M1.d
        land[0] -= GRID_NM
    s.add(M1, *land)
    branch(jumpers["m"][0], vm)
    # s: a Via1 on si's pad, Metal2 from s's jumper to it
    p_s = pad_at("si", y6)
    vs = via_landing(p_s, vcentre(y6), yBB + c_ + m1s, p_hi)
    branch(jumpers["s"][0], vs)
    s1_land = (vs[0] - v1c, vs[1] - v1c1, vs[2] + v1c, vs[3] + v1c1)
    # mb: from its riser at yM2 to f1a's pad
    p_f1a = pad_at("f1a", yM2)
    s.add(M1, p_f1a - m1e, yM2, vp[2] + v1c, yM2 + c_)
    # sb: from its column at yBB to f2a's pad
    p_f2a = pad_at("f2a", yBB)
    s.add(M1, p_f2a - m1e, yBB, s2_col[2], yBB + c_)

    # ---- strip 3: output inverter ---------------------------------------------------------
    xq0, rn_, rp_ = node_contacts(2, n3, 0, "left")
    strap(xq0, rn_, rp_)
    xq, rn_, rp_ = node_contacts(2, n3, 1, "right")
    q_box = link(xq, rn_, rp_, pin_w)
    pin(p.nets["q"], q_box)

    # ---- gate poly ------------------------------------------------------------------------
    for col in ("ck1", "ck2", "f1a", "mi", "f2a", "si", "q"):       # one gate net, N to P
        s.add(POLY, gx[col], n_top(col) + endcap, gx[col] + L, p_bot(col) - endcap)
    # split columns: clock_b below the jog in t1 and f2b, above it in f1b and t2; clock_bb
    # pads on f1b's and t2's lower halves, and on t1's and f2b's upper halves
    s.add(POLY, gx["t1"], n_top("t1") + endcap, gx["t1"] + L, yJm + ga)
    s.add(POLY, gx["t1"], yAm - d, gx["t1"] + L, p_bot("t1") - endcap)
    s.add(POLY, gx["f2b"], n_top("f2b") + endcap, gx["f2b"] + L, yJs + ga)
    s.add(POLY, gx["f2b"], yAs - d, gx["f2b"] + L, p_bot("f2b") - endcap)
    s.add(POLY, gx["f1b"], n_top("f1b") + endcap, gx["f1b"] + L, yBB + c_ + d)
    s.add(POLY, gx["f1b"], yJm, gx["f1b"] + L, p_bot("f1b") - endcap)
    s.add(POLY, gx["t2"], n_top("t2") + endcap, gx["t2"] + L, y7 + c_ + d)
    s.add(POLY, gx["t2"], yJs, gx["t2"] + L, p_bot("t2") - endcap)
    for box in (jog1, jog2, bar):
        s.add(POLY, *box)
    # a pad and a jog or bar of its own net on one column, less than Gat.b apart: the notch
    # between them filled (over the pad's width)
    for col, y_pad, j0, j1 in (("ck2", yLp1, jog1[1], jog1[3]), ("f1b", yCB, jog1[1], jog1[3]),
                               ("t2", yCB, jog2[1], jog2[3]), ("si", y6, bar[1], bar[3])):
        pb = (px(col) - d, y_pad - d, px(col) + c_ + d, y_pad + c_ + d)
        if 0 < j0 - pb[3] < gb:
            s.add(POLY, pb[0], pb[3], pb[2], j0)
        elif 0 < pb[1] - j1 < gb:
            s.add(POLY, pb[0], j1, pb[2], pb[1])

    # ---- Metal1 spacings the node widths were chosen for, checked --------------------------
    pairs = ((cb_col, ck_box, "the clock_b column and the clock pin"),
             ((k2, yLp1, k2 + c_ + m1e, yLp1 + c_), cbb_col,
              "the clock_b wire's end and the clock_bb column"),
             (cbb_col, d_col, "the clock_bb column and the data input"),
             (d_col, (p_t1, yBB, p_t1 + c_, yAm + c_), "the data input and the clock_bb descent"),
             (s1_land, s2_col, "the slave node's landing and the column of its inverse"))
    for a, b, what in pairs:
        if dist(a, b) < m1s:
            raise ParamError(f"{what} are closer than M1_b")
    for b in s.boxes.get(M1, []):
        if b[1] > rail_lo and b[3] < rail_hi and (b[0] < t.edge_margin["Metal1"]
                                                  or b[2] > width - t.edge_margin["Metal1"]):
            raise ParamError("a Metal1 shape passes the cell's Metal1 edge margin")
    for a in vias:
        for b in vias:
            if a < b and dist(a, b) < v1b:
                raise ParamError("two Via1 closer than V1_b")
    m2b = s.boxes.get(M2, [])
    for a in m2b:
        for b in m2b:
            if a < b and 0 < dist(a, b) < m2s:
                raise ParamError("two Metal2 shapes closer than Mn_b")
    return s, width


__all__ = ["KIND", "check_cell", "dff_shapes"]

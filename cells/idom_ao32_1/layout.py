"""Layout of idom_ao32_1 (footed domino AO32), composed from the primitives of pcells/.

Floor plan (left to right), every distance from the rule table:

  NMOS  eval strip:   VSS(c) foot F(c) A3 . A2 . A1  X(c)  B1 . B2 F(c)   | VSS(c) Nout Y(c)
  PMOS  pre strip:    X(c)   pre  VDD(c)               keeper strip:  X(c) keep VDD(c) Pout Y(c)

Vertical bands: NMOS Activ at the bottom of the template's NMOS band, PMOS Activ at the bottom of
its PMOS band; between them two Metal1 levels: level L (poly contacts and pins of the inputs,
CLK, and the keeper gate with the Y wire) and level U (the X wire, from the pre strip's X to the
inverter gate). The foot node F joins its two ends by a Metal1 wire over the NMOS strip's lower
contact row. The CLK gate is one poly column from the foot to the precharge device; the
inverter gate is one poly column from Nout to Pout.
"""
from __future__ import annotations

from pathlib import Path

import yaml

from pcells.geometry import (CONT, M1, M1_PIN, M1_TXT, POLY, Node, ParamError, Shapes, frame,
                             poly_contact, round_site, strip)
from pdk.rules import Rules, default_rules
from pdk.template import Template, template

HERE = Path(__file__).resolve().parent
NAME = "idom_ao32_1"


def _um(v) -> int:
    return round(float(v) * 1000)


def build(r: Rules | None = None, t: Template | None = None, sizes: dict | None = None) -> tuple[Shapes, int]:
    """Return (shapes, cell width in nm)."""
    r = r or default_rules()
    t = t or template(r)
    if sizes is None:
        sizes = yaml.safe_load((HERE / "cell.yaml").read_text())["sizes"]
    L, Wn, Wp, Wk, Lk = (_um(sizes[k]) for k in ("L", "Wn", "Wp", "Wk", "Lk"))
    for name, v, rule in (("L", L, "Gat_a"), ("Lk", Lk, "Gat_a")):
        if v < r.dbu(rule):
            raise ParamError(f"size {name}={v / 1000} um is below rule {rule}")
    for name, v in (("Wn", Wn), ("Wp", Wp), ("Wk", Wk)):
        if v < r.dbu("Act_a"):
            raise ParamError(f"size {name}={v / 1000} um is below rule Act_a")

    c, enc, cf = r.dbu("Cnt_a"), r.dbu("Cnt_c"), r.dbu("Cnt_f")
    d, ce, gb, gd = r.dbu("Cnt_d"), r.dbu("Cnt_e"), r.dbu("Gat_b"), r.dbu("Gat_d")
    endcap = r.dbu("Gat_c")
    m1w, m1s, m1e = r.dbu("M1_a"), r.dbu("M1_b"), r.dbu("M1_c1")
    pad = c + 2 * d                         # poly contact pad (and its Metal1 pin) side

    # ---- vertical plan ------------------------------------------------------------------
    yN0 = t.nmos_band[0]
    yN1 = yN0 + Wn
    need = 2 * enc + 2 * c + m1s            # low contact row (F wire) + high row (X stub)
    if Wn < need:
        raise ParamError(f"size Wn={Wn / 1000} um is below {need / 1000} um: the F wire and "
                         f"the X contact need two contact rows M1_b apart (rules Cnt.a, Cnt.c, M1.b)")
    if yN1 > t.nmos_band[1]:
        raise ParamError(f"size Wn={Wn / 1000} um does not fit the template's NMOS band")
    yL = yN1 + max(ce, gd + d)              # contact bottom at level L (Cnt.e, Gat.d + Cnt.d)
    yLpad = (yL - d, yL + c + d)            # poly pad and Metal1 pin, level L
    if yLpad[0] - yN1 < gd:
        raise ParamError("level L poly pad too close to the NMOS Activ (rule Gat.d)")
    yU = yLpad[1] + m1s                     # X wire bottom (level U)
    yP0 = max(t.pmos_band[0], yU + c + ce, yU + c + d + gd)
    if yP0 + Wp > t.pmos_band[1]:
        raise ParamError(f"size Wp={Wp / 1000} um does not fit the template's PMOS band")

    # ---- horizontal plan ------------------------------------------------------------------
    pitch_in = pad + gb                     # input gates: one pad each, pads Gat.b apart
    gap_u = pitch_in - L                    # uncontacted node between two input gates
    if gap_u < gb:
        raise ParamError("input gate pitch leaves less than Gat.b between gates")
    gap_x = max(2 * cf + c, 2 * m1s + m1w + (pad - L) + 2 * m1e)
    gap_x += (-gap_x) % 10                  # centred contact stays on the 5 nm grid
    x0 = t.edge_margin["Activ"]
    x0 += (-x0) % 5

    # eval strip: VSS | foot | F | A3 | A2 | A1 | X | B1 | B2 | F
    ev = strip(r, yN0, [(L, Wn)] * 6, [
        Node(True, rows="low"), Node(True, rows="low"),
        Node(False, gap_u), Node(False, gap_u),
        Node(True, gap_x, rows="high"),
        Node(False, gap_u), Node(True, rows="low")])
    gx = [x0 + g for g in ev.gate_x]
    x_foot, x_a3, x_a2, x_a1, x_b1, x_b2 = gx
    eval_right = x0 + ev.width

    # pre strip (PMOS): X | pre | VDD, pre aligned with the foot
    pre = strip(r, yP0, [(L, Wp)], [Node(True), Node(True)])
    pre_dx = x_foot - pre.gate_x[0]

    # keeper + inverter PMOS strip: X | keep | VDD | Pout | Y
    # keeper gate: Lk wide over its Activ; below it a stem one pad wide at its right end runs
    # down to level L, Gat.b right of the B2 pad
    stem = min(pad, Lk)
    k0 = x_b2 + L // 2 + pad // 2 + gb - (Lk - stem)
    k0 += (-k0) % 5
    # Y node at its least length; the inverter's level-U contact sits left of the gate so that
    # the X wire's end clears the Y column by M1.b
    y_node = enc + c + cf
    # VDD node between keeper and Pout: the Activ step (Gat.d, Cnt.c, Cnt.f), and room for the
    # inverter's pad Gat.b right of the keeper gate
    vdd_node = max(gd + enc + c + cf, gb - L - cf + m1s + m1e + c + d)
    kp = strip(r, yP0, [(Lk, Wk), (L, Wp)], [Node(True), Node(True, vdd_node), Node(True, y_node, contact_at="outer")])
    kp_dx = k0 - kp.gate_x[0]
    x_inv = kp_dx + kp.gate_x[1]
    # NMOS inverter strip: VSS | Nout | Y, Nout aligned with Pout
    ni = strip(r, yN0, [(L, Wn)], [Node(True, rows="low"), Node(True, y_node, contact_at="outer")])
    ni_dx = x_inv - ni.gate_x[0]
    if ni_dx < eval_right + r.dbu("Act_b"):
        raise ParamError("inverter NMOS strip closer than Act_b to the evaluation strip")

    right = max(kp_dx + kp.width, ni_dx + ni.width) + t.edge_margin["Activ"]
    width = round_site(t, right)

    s = Shapes()
    s.merge(frame(r, t, width))
    s.merge(ev.shapes, x0, 0)
    s.merge(pre.shapes, pre_dx, 0)
    s.merge(kp.shapes, kp_dx, 0)
    s.merge(ni.shapes, ni_dx, 0)

    def cbox(res, dx, node, k=0):
        b = res.contacts[node][k]
        return (b[0] + dx, b[1], b[2] + dx, b[3])

    def pin(name, x1, y1, x2, y2):
        s.add(M1, x1, y1, x2, y2)
        s.add(M1_PIN, x1, y1, x2, y2)
        s.label(M1_TXT, name, (x1 + x2) // 2 // 5 * 5, (y1 + y2) // 2 // 5 * 5)

    def centre(xg):
        return xg + L // 2

    # ---- gates: poly contacts and pins at level L ---------------------------------------
    for name, xg in (("CLK", x_foot), ("A3", x_a3), ("A2", x_a2), ("A1", x_a1),
                     ("B1", x_b1), ("B2", x_b2)):
        pc = poly_contact(r, centre(xg), yL)
        s.merge(pc)
        px = pc.boxes[POLY][0]
        pin(name, px[0], px[1], px[2], px[3])
    # CLK: one poly column from the foot to the precharge gate
    s.add(POLY, x_foot, yN1 + endcap, x_foot + L, yP0 - endcap)
    # inverter gate: one poly column from Nout to Pout, contact at level U
    s.add(POLY, x_inv, yN1 + endcap, x_inv + L, yP0 - endcap)
    inv_c_right = x_inv + L + cf - m1s - m1e
    pcu = poly_contact(r, inv_c_right - c // 2, yU)
    s.merge(pcu)
    if pcu.boxes[POLY][0][0] - (k0 + Lk) < gb:
        raise ParamError("inverter gate pad closer than Gat.b to the keeper gate")
    if pcu.boxes[POLY][0][2] < x_inv:
        raise ParamError("inverter gate pad does not reach its gate")
    inv_cont = pcu.boxes[CONT][0]
    # keeper gate: poly down to level L, contact centred in the keeper length
    s.add(POLY, k0 + Lk - stem, yLpad[0], k0 + Lk, yP0 - endcap)
    kc = poly_contact(r, k0 + Lk - stem // 2, yL)
    s.merge(kc)
    kcont = kc.boxes[CONT][0]

    # ---- VSS / VDD straps to the rails ------------------------------------------------------
    rail_lo = t.rail_w // 2
    rail_hi = t.height - t.rail_w // 2
    for res, dx, node in ((ev, x0, 0), (ni, ni_dx, 0)):
        b = cbox(res, dx, node)
        s.add(M1, b[0], rail_lo - m1w, b[2], b[3] + m1e)
    for res, dx, node in ((pre, pre_dx, 1), (kp, kp_dx, 1)):
        bs = [cbox(res, dx, node, k) for k in range(len(res.contacts[node]))]
        s.add(M1, bs[0][0], min(b[1] for b in bs) - m1e, bs[0][2], rail_hi + m1w)

    # ---- F wire over the lower contact row ------------------------------------------------
    fl, fr = cbox(ev, x0, 1), cbox(ev, x0, 6)
    s.add(M1, fl[0] - m1e, fl[1], fr[2] + m1e, fl[3])

    # ---- X net ------------------------------------------------------------------------------
    xa = [cbox(pre, pre_dx, 0, k) for k in range(len(pre.contacts[0]))]
    s.add(M1, xa[0][0], yU, xa[0][2], max(b[3] for b in xa) + m1e)        # X stub, pre strip
    xn = cbox(ev, x0, 4)                                                    # NMOS X contact
    s.add(M1, xn[0] - m1e, xn[1], xn[2] + m1e, yU + c)                      # X stub, NMOS
    xk = cbox(kp, kp_dx, 0)
    s.add(M1, xk[0], yU, xk[2], xk[3] + m1e)                                # X stub, keeper
    s.add(M1, xa[0][0], yU, inv_cont[2] + m1e, yU + c)                      # X wire, level U

    # ---- Y net ------------------------------------------------------------------------------
    yp = [cbox(kp, kp_dx, 2, k) for k in range(len(kp.contacts[2]))]
    yn = [cbox(ni, ni_dx, 1, k) for k in range(len(ni.contacts[1]))]
    ylo = min(b[1] for b in yn) - m1e
    yhi = max(b[3] for b in yp) + m1e
    # the Y column is widened to the right to a Via1 landing (V1.a + 2 V1.c), so that a Metal2
    # line reaches Y on its pin (signoff/access.py)
    y_x2 = max(yp[0][2], yp[0][0] + r.dbu("V1_a") + 2 * r.dbu("V1_c"))
    if y_x2 > width - t.edge_margin["Metal1"]:
        raise ParamError("Y column with its Via1 landing (rules V1.a, V1.c) passes the cell's "
                         "Metal1 edge margin")
    pin("Y", yp[0][0], ylo, y_x2, yhi)
    s.add(M1, kcont[0] - m1e, kcont[1], yp[0][2], kcont[3])                 # Y wire to keeper

    if inv_cont[2] + m1e + m1s > yp[0][0]:
        raise ParamError("X wire end and Y column closer than M1_b")
    return s, width


def main(argv=None) -> int:
    import argparse
    from pcells.writer import write_gds
    ap = argparse.ArgumentParser(description=f"build {NAME}.gds")
    ap.add_argument("out")
    a = ap.parse_args(argv)
    s, w = build()
    write_gds(s, NAME, a.out)
    print(f"{NAME}: width {w / 1000:.2f} um -> {a.out}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())

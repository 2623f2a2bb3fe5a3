"""Template check: every generated cell against the slice template numbers of pdk/template.py.

``check_cell(gds, cell, ports, project=True) -> TemplateResult``; ``ok`` only when every check
passes. Checks (numbers from ``pdk.template.template()``; W = cell width, H = height):

kit-shared (the kit's own cells pass them too; a test runs them on kit cells):
  boundary   prBoundary (189/4) is one box at (0,0), height H, width a multiple of the site
  rails      Metal1 covers (0, -rail_w/2, W, rail_w/2) and (0, H-rail_w/2, W, H+rail_w/2), and no
             Metal1 reaches below/above the rails or past x = 0 / x = W
  nwell      NWell lies inside (-nwell_x_ext, nwell_y0, W+nwell_x_ext, nwell_y1) and equals that
             box in the abutment zones (one site from each side edge) and along its top edge
  psd        pSD lies inside (-psd_x_ext, ptap_psd0, W+psd_x_ext, pmos_psd_y1); around the VSS tap
             it equals (-psd_x_ext, ptap_psd, W+psd_x_ext); in the abutment zones the PMOS pSD
             equals (-psd_x_ext, pmos_psd_y, W+psd_x_ext)
  taps       Activ covers the full width x tap_h under both rails; the VSS tap lies in pSD and
             outside NWell, the VDD tap in NWell and outside pSD; every site has a contact in
             both taps
  pins       every port has one label on Metal1 text (8/25) lying on a Metal1 pin shape (8/2);
             no other labels; pin shapes lie on Metal1 drawing; the pin shapes of the supply
             ports (the template's rail names, pdk.template POWER / GROUND) cover the rails
project-only (our own cells):
  bands      NMOS gates (GatPoly over Activ outside NWell) inside nmos_band, PMOS gates inside
             pmos_band
  margins    Activ, GatPoly, Metal1 and Cont away from the rails/taps keep edge_margin from
             x = 0 and x = W (so that any neighbour may abut)
  layers     shapes only on the layers of ALLOWED_LAYERS (the kit's DRC ignores datatypes it
             does not read, so a shape on another datatype would pass DRC unseen)
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from cells.describe import DescriptionError, load, slice_name
from pdk.template import GROUND, POWER
from signoff import kit

L = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "M1pin": (8, 2),
     "M1text": (8, 25), "pSD": (14, 0), "NWell": (31, 0), "prBoundary": (189, 4)}
BIG = 10 ** 7
# layer/datatype pairs a generated cell may use (the kit's stdcells use these, plus 63/0 and 99/31)
ALLOWED_LAYERS = {(1, 0), (5, 0), (6, 0), (8, 0), (8, 2), (8, 25), (10, 0), (10, 2), (10, 25),
                  (14, 0), (19, 0), (31, 0), (189, 4)}


@dataclass
class TemplateResult:
    ok: bool
    reason: str
    checks: dict = field(default_factory=dict)  # name -> list of problems (empty = pass)

    def __bool__(self) -> bool:
        raise TypeError("use TemplateResult.ok")


def load_template():
    """The template of pdk/template.py; raises if it is missing."""
    from pdk.template import template  # noqa: PLC0415
    return template()


def _box(x1, y1, x2, y2) -> db.Region:
    return db.Region(db.Box(x1, y1, x2, y2))


FORMS = ("row", "slice", "endcap")
# layers an end-cap uses beyond ALLOWED_LAYERS: the kit LVS deck's ptap1 marker (Substrate) and
# its text layer (the ntap1 / ptap1 marker texts)
ENDCAP_LAYERS = {(40, 0), (63, 0)}
MARKER_TEXTS = {"ntap1": "well", "ptap1": "sub!"}   # pcells/endcap.py draws these


def _taps(need, t, W, act, cont, psd, nw, ptap, ntap) -> None:
    """Kit-style taps: Activ across the width under both rails, one contact a site."""
    th, H = t.tap_h // 2, t.height
    need("taps", (ptap - act).is_empty(), f"VSS tap Activ does not cover 0..{W} x {-th}..{th}")
    need("taps", (ntap - act).is_empty(), f"VDD tap Activ does not cover 0..{W} x {H - th}..{H + th}")
    need("taps", (ptap - psd).is_empty() and (ptap & nw).is_empty(), "VSS tap is not in pSD outside NWell")
    need("taps", (ntap - nw).is_empty() and (ntap & psd).is_empty(), "VDD tap is not in NWell outside pSD")
    for name, tap in ((GROUND, ptap), (POWER, ntap)):
        for k in range(W // t.tap_cont_pitch if W else 0):
            site = _box(k * t.tap_cont_pitch, -BIG, (k + 1) * t.tap_cont_pitch, BIG)
            inside = [p for p in cont.each() if (db.Region(p) - tap).is_empty()
                      and site.bbox().contains(p.bbox().center())]
            need("taps", bool(inside), f"{name} tap has no contact in site {k}")


def _markers(need, ly, c, ptap, ntap, nw) -> None:
    """The end-cap's ntap1 / ptap1 markers (pcells/endcap.py)."""
    sub_li = ly.find_layer(40, 0)
    sub = db.Region() if sub_li is None else db.Region(c.begin_shapes_rec(sub_li)).merged()
    need("markers", (sub ^ ptap).is_empty(), f"Substrate is not exactly the VSS tap {ptap.bbox()}")
    texts = []
    li = ly.find_layer(63, 0)
    if li is not None:
        for it in c.begin_shapes_rec(li):
            if it.shape().is_text():
                tx = it.shape().text.transformed(it.trans())
                texts.append((tx.string, db.Point(tx.x, tx.y)))
    for model, text, where in (("ntap1", MARKER_TEXTS["ntap1"], ntap & nw),
                               ("ptap1", MARKER_TEXTS["ptap1"], sub)):
        pts = [pt for n, pt in texts if n == text]
        need("markers", len(pts) == 1, f"{len(pts)} `{text}` texts on 63/0 (want 1, the {model} marker)")
        need("markers", all(any(p.inside(pt) for p in where.each()) for pt in pts),
             f"the `{text}` text is not on the tap it marks")
    extra = sorted({n for n, _ in texts} - set(MARKER_TEXTS.values()))
    need("markers", not extra, f"texts {extra} on 63/0 are not tap markers")


def check_cell(gds, cell: str, ports: list[str], project: bool = True, tpl=None,
               form: str = "row") -> TemplateResult:
    """``form``: "row" (a row cell, kit-style taps), "slice" (its slice form: the same edges,
    no tap strip: no Activ, contact or tap pSD under either rail) or "endcap" (taps as in the
    row form, plus the ntap1/ptap1 markers: Substrate exactly over the VSS tap with the text
    `sub!` on it, the text `well` on the VDD tap; Substrate and TEXT are allowed layers).
    ``ports`` are the labelled ports (a body net has no label)."""
    if form not in FORMS:
        return TemplateResult(False, f"form {form!r} is not one of {FORMS}")
    t = tpl or load_template()
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:
        return TemplateResult(False, f"cannot read {gds}: {e}")
    if not ly.has_cell(cell):
        return TemplateResult(False, f"{gds} has no cell {cell}")
    if abs(ly.dbu - 0.001) > 1e-12:
        return TemplateResult(False, f"database unit {ly.dbu} um, the template is in 1 nm units")
    c = ly.cell(cell)

    def R(name) -> db.Region:
        li = ly.find_layer(*L[name])
        return db.Region() if li is None else db.Region(c.begin_shapes_rec(li)).merged()

    checks: dict[str, list[str]] = {}

    def need(name, cond, msg):
        checks.setdefault(name, [])
        if not cond:
            checks[name].append(msg)

    bnd = R("prBoundary")
    if bnd.count() != 1 or not list(bnd.each())[0].is_box():
        return TemplateResult(False, f"{cell}: prBoundary is not one box", {"boundary": ["not one box"]})
    b = bnd.bbox()
    W, H = b.width(), b.height()
    need("boundary", b.left == 0 and b.bottom == 0, f"prBoundary {b} does not start at (0,0)")
    need("boundary", H == t.height, f"height {H} nm, template {t.height}")
    need("boundary", W > 0 and W % t.site == 0, f"width {W} nm is not a multiple of {t.site}")

    m1, pin, act, cont = R("Metal1"), R("M1pin"), R("Activ"), R("Cont")
    nw, psd, poly = R("NWell"), R("pSD"), R("GatPoly")
    hr = t.rail_w // 2
    vss_rail, vdd_rail = _box(0, -hr, W, hr), _box(0, H - hr, W, H + hr)
    need("rails", (vss_rail - m1).is_empty(), f"Metal1 does not cover the VSS rail 0..{W} x {-hr}..{hr}")
    need("rails", (vdd_rail - m1).is_empty(), f"Metal1 does not cover the VDD rail 0..{W} x {H - hr}..{H + hr}")
    need("rails", (m1 - _box(0, -hr, W, H + hr)).is_empty(),
         f"Metal1 reaches outside 0..{W} x {-hr}..{H + hr}: {(m1 - _box(0, -hr, W, H + hr)).bbox()}")

    ext, (ny0, ny1) = t.nwell_x_ext, t.nwell_y
    nw_box = _box(-ext, ny0, W + ext, ny1)
    need("nwell", not nw.is_empty(), "no NWell")
    need("nwell", (nw - nw_box).is_empty(), f"NWell reaches outside {-ext}..{W + ext} x {ny0}..{ny1}")
    zones = [_box(-BIG, -BIG, t.site, BIG), _box(W - t.site, -BIG, BIG, BIG)]
    for z in zones:
        need("nwell", ((nw & z) ^ (nw_box & z)).is_empty(),
             f"NWell in the abutment zone {z.bbox().left}..{z.bbox().right} differs from {-ext}..{W + ext} x {ny0}..{ny1}")
    top_strip = _box(-ext, ny1 - 1, W + ext, ny1)
    need("nwell", (top_strip - nw).is_empty(), f"NWell top edge does not run at y={ny1} across the cell")

    px = t.psd_x_ext
    p0, p1 = t.ptap_psd
    q0, q1 = t.pmos_psd_y
    need("psd", (psd - _box(-px, p0, W + px, q1)).is_empty(), f"pSD reaches outside {-px}..{W + px} x {p0}..{q1}")
    tap_band = _box(-BIG, p0 - 1, BIG, p1 + (ny0 - p1) // 2)
    if form == "slice":
        need("psd", (psd & tap_band).is_empty(), "a slice has pSD around the VSS rail (a tap's)")
    else:
        need("psd", ((psd & tap_band) ^ _box(-px, p0, W + px, p1)).is_empty(),
             f"pSD around the VSS tap is not {-px}..{W + px} x {p0}..{p1}")
    for z in zones:
        zz = z & _box(-BIG, p1 + 1, BIG, BIG)
        need("psd", ((psd & zz) ^ (_box(-px, q0, W + px, q1) & zz)).is_empty(),
             f"PMOS pSD in the abutment zone {z.bbox().left}..{z.bbox().right} is not y {q0}..{q1}")

    th = t.tap_h // 2
    ptap, ntap = _box(0, -th, W, th), _box(0, H - th, W, H + th)
    if form == "slice":
        for name, tap in ((GROUND, ptap), (POWER, ntap)):
            band = _box(-BIG, tap.bbox().bottom, BIG, tap.bbox().top)
            need("taps", (act & band).is_empty() and (cont & band).is_empty(),
                 f"a slice has Activ or contacts under the {name} rail (a tap)")
    else:
        _taps(need, t, W, act, cont, psd, nw, ptap, ntap)
    if form == "endcap":
        _markers(need, ly, c, ptap, ntap, nw)

    texts = []
    li = ly.find_layer(*L["M1text"])
    if li is not None:
        for it in c.begin_shapes_rec(li):
            if it.shape().is_text():
                tx = it.shape().text.transformed(it.trans())
                texts.append((tx.string, db.Point(tx.x, tx.y)))
    names = [n for n, _ in texts]
    for p in ports:
        need("pins", names.count(p) == 1, f"port {p} has {names.count(p)} labels on 8/25 (want 1)")
    for n in sorted(set(names) - set(ports)):
        need("pins", False, f"label {n!r} is not a port")
    for n, pt in texts:
        need("pins", any(poly.inside(pt) for poly in pin.each()), f"label {n!r} at {pt} is on no pin shape (8/2)")
    need("pins", (pin - m1).is_empty(), "pin shapes (8/2) reach off Metal1 drawing")
    for rail_name, rail in ((GROUND, vss_rail), (POWER, vdd_rail)):
        lab = [pt for n, pt in texts if n == rail_name]
        shapes = db.Region([p for p in pin.each() if lab and p.inside(lab[0])])
        need("pins", (rail - shapes).is_empty(), f"the {rail_name} pin shape does not cover the {rail_name} rail")

    if project:
        used = set()
        for li in ly.layer_indexes():
            if not db.RecursiveShapeIterator(ly, c, li).at_end():
                info = ly.get_info(li)
                used.add((info.layer, info.datatype))
        allowed = ALLOWED_LAYERS | (ENDCAP_LAYERS if form == "endcap" else set())
        for ld in sorted(used - allowed):
            need("layers", False, f"shapes on layer {ld[0]}/{ld[1]}, which a cell may not use")
        need("layers", True, "")
        gates = poly & act
        ngate, pgate = gates - nw, gates & nw
        a0, a1 = t.nmos_band
        c0, c1 = t.pmos_band
        need("bands", (ngate - _box(-BIG, a0, BIG, a1)).is_empty(), f"NMOS gate outside y {a0}..{a1}")
        need("bands", (pgate - _box(-BIG, c0, BIG, c1)).is_empty(), f"PMOS gate outside y {c0}..{c1}")
        exempt = {"Activ": ptap + ntap, "Metal1": vss_rail + vdd_rail,
                  "Cont": _box(-BIG, -th, BIG, th) + _box(-BIG, H - th, BIG, H + th), "GatPoly": db.Region()}
        regions = {"Activ": act, "GatPoly": poly, "Metal1": m1, "Cont": cont}
        for lname, margin in t.edge_margin.items():
            if lname not in regions:
                need("margins", False, f"template margin for unknown layer {lname}")
                continue
            rest = regions[lname] - exempt[lname]
            need("margins", (rest - _box(margin, -BIG, W - margin, BIG)).is_empty(),
                 f"{lname} closer than {margin} nm to a side edge")

    failed = {k: v for k, v in checks.items() if v}
    if failed:
        first = "; ".join(f"{k}: {v[0]}" for k, v in failed.items())
        return TemplateResult(False, first, checks)
    return TemplateResult(True, f"{len(checks)} template checks pass (W={W} nm)", checks)


def report(res: TemplateResult, cell: str) -> str:
    lines = [f"# template check of {cell} against pdk/template.py",
             f"verdict: {'PASS' if res.ok else 'FAIL'}: {res.reason}"]
    for k, v in res.checks.items():
        lines.append(f"{k}: {'PASS' if not v else 'FAIL: ' + ' | '.join(v)}")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("cell")
    ap.add_argument("report")
    ap.add_argument("--verdict", help="write the verdict as JSON to this file")
    ap.add_argument("--form", choices=FORMS[:2], default="row",
                    help="row form (default) or slice form (top cell slice_name(cell)) of a "
                         "row cell; an end-cap's form comes from its description")
    a = ap.parse_args(argv)
    try:
        desc = load(a.cell)
        from pdk.template import NWELL_BODY, SUB_BODY  # noqa: PLC0415
        ports = [p for p in desc.port_order if p not in (NWELL_BODY, SUB_BODY)]
        form = "endcap" if desc.kind == "endcap" else a.form
        top = slice_name(a.cell) if form == "slice" else a.cell
    except DescriptionError as e:
        print(f"TEMPLATE FAIL {a.cell}: {e}")
        if a.verdict:
            kit.write_verdict(a.verdict, "template", a.cell, False, str(e))
        return 1
    res = check_cell(a.gds, top, ports, form=form)
    Path(a.report).parent.mkdir(parents=True, exist_ok=True)
    Path(a.report).write_text(report(res, a.cell))
    print(f"TEMPLATE {'PASS' if res.ok else 'FAIL'} {a.cell}: {res.reason}")
    if a.verdict:
        kit.write_verdict(a.verdict, "template", a.cell, res.ok, res.reason)
    return 0 if res.ok else 1


if __name__ == "__main__":
    sys.exit(main())

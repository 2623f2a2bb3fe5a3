"""The fault list (tests/cases/faults.yaml): damage a copy of one view, run the named gate.

The fault list holds fault kinds, not cells: every fault of ``cell_faults`` runs on every cell
of cells/list.txt, the faults of ``library_faults`` once on the library. ``expand(spec, cells)``
makes the concrete faults: each cell fault gets the id ``<cell>.<id>`` and the pins, ports,
nets and devices it damages from the cell's description (section ``faults`` of
cells/<cell>/cell.yaml, read through cells/describe.py), by its damage kind:
  remove_only_contact  pin        = faults.contact_removed
  swap_labels          a, b       = faults.label_swap
  cut_inner_activ      net        = faults.inner_cut
  subckt_port_swap     a, b       = faults.port_swap
  lef_pin_shift        pin        = faults.lef_pin
  schematic_param      device, param: one fault per entry of faults.size_faults
                       (id ``<cell>.<id>.<device>_<param>``)
A description that lacks the entry gives a fault that cannot run (verdict ``error``), never a
skip. The other damage kinds and the gates read no description entry.

Each fault names a ``damage`` (what is changed, in a copy), a ``gate`` (the check that must
judge it) and ``expect`` (``fail``: the gate must reject the damaged copy; ``pass``: the gate
must accept it, e.g. a spacing exactly at its rule). ``run_fault(fault, ctx, run_dir)`` does
one fault in its own folder and returns a ``FaultResult`` whose ``verdict`` is ``pass`` or
``fail`` for the gate's answer, or ``error`` when the damage or the gate could not run (an
error is never a catch: the test counts it as a failure). ``workers()`` is the number of
faults run at once: the core count read at run time (``IDOM_JOBS``, a count, may lower it).

Damages (all on copies; the build outputs are only read):
  none                 the view unchanged (control: the gate must accept it)
  metal1_spacing       a Metal1 shape extended over a 200 nm span towards a facing
                       shape, leaving M1_b + offset_nm between them (the pair with the
                       least gap above the rule is taken; no other Metal1 within M1_b + 20 nm
                       of the extension); the rule value is read from pdk/rules.py
  activ_spacing        the same on Activ with rule Act_b (the extension kept 150 nm from
                       GatPoly and 400 nm from pSD and NWell)
  remove_only_contact  the one Cont under the Metal1 pin of ``pin`` removed (an error if the
                       pin has not exactly one contact)
  swap_labels          the texts of pins ``a`` and ``b`` exchanged (8/25)
  cut_inner_activ      the inner node ``net`` of the evaluation tree cut: the gates of the
                       devices around it are found in the layout from their gate pins (the
                       inputs of the description's devices on it: pin label, Metal1, Cont,
                       GatPoly); the one uncontacted Activ region that touches the gates of
                       both inputs of a pair of those devices is the node, and a 100 nm slice
                       across it (at its middle, between the gates) is removed, splitting it
                       into two parts, one on each gate. A node contacted wherever it lies
                       between two of its gates (the one contacted region that touches the
                       gates of both inputs of a pair): every Activ region of its net (traced
                       through Cont, Metal1, Via1, Metal2) that touches a gate of the pair's
                       first input is cut between each such gate and the region's nearest
                       contact, so that no finger of that input's devices keeps a channel end
                       on the net; the net traced again after the cut must reach none of
                       those gates (else an error)
  schematic_param      ``param`` (w or l) of schematic device ``device`` changed by ``delta_nm``
  subckt_port_swap     ports ``a`` and ``b`` exchanged on the schematic's .SUBCKT line
  lef_pin_shift        every RECT of pin ``pin`` in a copy of the LEF moved by ``dx_nm``
  liberty_scale        the middle entry of the first ``cell_rise`` table of a copy of the
                       committed Liberty of ``corner`` multiplied by ``factor``
Gates:
  drc       signoff.drc.run_drc(gds, cell, run_dir)              (``.ok``; rule in ``.items``)
  lvs       signoff.lvs.run_lvs(gds, cell, cdl, run_dir)         (``.ok``)
  lvs_array signoff.array.build_array (the cell's port order from its description) + run_lvs
            of the parent that instantiates the cell by position (``.ok``)
  lef       signoff.lef.check_lef(lef_text, {every cell: gds}), the damaged cell's layout
            in place of its own (empty list = accepted)
  liberty_compare  the comparison of a committed Liberty with the regenerated one
            (build/lib/<lib>_<corner>.lib), named by ``liberty_compare`` in the fault file as
            ``module:function``; with ``liberty_reader`` (also ``module:function``) both files
            are read by it first. It is called as compare(committed, regenerated) and must
            return a list of problems (empty = accepted) or an object with ``.ok``
"""
from __future__ import annotations

import copy
import importlib
import re
import shutil
import traceback
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from cells.describe import Cell

M1 = (8, 0)
M1_PIN = (8, 2)
TXT = (8, 25)
CONT = (6, 0)
ACTIV = (1, 0)
POLY = (5, 0)
VIA1 = (19, 0)
M2 = (10, 0)
SLICE_NM = 100        # width of the Activ slice removed by cut_inner_activ

# damage kind -> (entry of the description's `faults` section, damage parameters from it)
DESCRIPTION_ENTRY = {
    "remove_only_contact": ("contact_removed", lambda v: {"pin": v}),
    "swap_labels": ("label_swap", lambda v: {"a": v[0], "b": v[1]}),
    "cut_inner_activ": ("inner_cut", lambda v: {"net": v}),
    "subckt_port_swap": ("port_swap", lambda v: {"a": v[0], "b": v[1]}),
    "lef_pin_shift": ("lef_pin", lambda v: {"pin": v}),
    "schematic_param": ("size_faults", lambda v: {"device": v["device"], "param": v["param"]}),
}
# entries that hold a list, one fault per item
LIST_ENTRIES = ("size_faults",)


class DamageError(RuntimeError):
    pass


@dataclass
class FaultResult:
    id: str
    verdict: str                  # 'pass', 'fail' or 'error'
    reason: str = ""
    details: dict = field(default_factory=dict)


@dataclass
class Context:
    """Inputs of the faults: the build outputs and the committed views, read only. A library
    fault's context has no cell (``cell`` and ``desc`` None)."""
    cell: str | None
    gds: Path | None               # build/gds/<cell>.gds
    cdl: Path | None               # cells/<cell>/<cell>.cdl
    lef: Path                      # build/lef/<lib>.lef
    views: Path                    # views/
    build: Path                    # build/
    liberty_compare: str | None = None
    liberty_reader: str | None = None
    libname: str = "idom"
    desc: Cell | None = None       # the cell's description
    lib_gds: dict = field(default_factory=dict)   # every cell of the library -> its layout


def context(cell: Cell | None, cells: list[Cell], spec: dict, build: Path, views: Path) -> Context:
    """The context of a cell's faults (``cell`` None: the library faults) for a fault file
    ``spec`` and a build folder."""
    build, lib = Path(build), spec["libname"]
    return Context(cell=cell.name if cell else None,
                   gds=build / "gds" / f"{cell.name}.gds" if cell else None,
                   cdl=cell.schematic if cell else None,
                   lef=build / "lef" / f"{lib}.lef", views=Path(views), build=build,
                   liberty_compare=spec.get("liberty_compare"),
                   liberty_reader=spec.get("liberty_reader"), libname=lib, desc=cell,
                   lib_gds={c.name: build / "gds" / f"{c.name}.gds" for c in cells})


def expand(spec: dict, cells: list[Cell]) -> list[dict]:
    """The concrete faults of a fault file: every fault of ``cell_faults`` on every cell (its
    parameters from the cell's description), then the ``library_faults``. Each fault gets
    ``cell`` (the cell's name, None for a library fault). A description that lacks the entry
    a fault needs gives that fault an ``error`` (it cannot run)."""
    out = []
    for c in cells:
        for f in spec.get("cell_faults") or []:
            dmg = dict(f.get("damage") or {})
            kind = dmg.get("kind", "none")
            base = {**copy.deepcopy(f), "id": f"{c.name}.{f['id']}", "cell": c.name}
            if kind not in DESCRIPTION_ENTRY:
                out.append(base)
                continue
            key, params = DESCRIPTION_ENTRY[kind]
            if key not in c.faults or c.faults[key] in (None, [], ""):
                out.append({**base, "error": f"{c.name}: the description has no faults.{key} "
                                             f"(needed by damage {kind})"})
                continue
            items = c.faults[key] if key in LIST_ENTRIES else [c.faults[key]]
            for v in items:
                try:
                    p = params(v)
                except (KeyError, IndexError, TypeError) as e:
                    out.append({**base, "error": f"{c.name}: faults.{key} entry {v!r} is not "
                                                 f"usable: {e!r}"})
                    continue
                g = copy.deepcopy(base)
                g["damage"] = {**dmg, **p}
                if key in LIST_ENTRIES:
                    g["id"] = f"{base['id']}.{p['device']}_{p['param']}"
                out.append(g)
    for f in spec.get("library_faults") or []:
        out.append({**copy.deepcopy(f), "cell": None})
    return out


def workers() -> int:
    """Faults run at once: the cores this process may use, read at run time (IDOM_JOBS, a
    count, may lower it): the characterisation's scheduler rule."""
    from char.scheduler import cores
    return cores()


# -- layout damages ------------------------------------------------------------------------------
def _load(gds: Path, cell: str):
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        raise DamageError(f"{gds}: no cell {cell}")
    top.flatten(-1, True)
    return ly, top


def _layer(ly, ld):
    li = ly.find_layer(*ld)
    if li is None:
        raise DamageError(f"layer {ld[0]}/{ld[1]} absent from the layout")
    return li


def _pin_shape(ly, top, pin: str) -> kdb.Region:
    """The Metal1 pin polygon (8/2) on which the label ``pin`` (8/25) lies."""
    pins = kdb.Region(top.begin_shapes_rec(_layer(ly, M1_PIN))).merged()
    hits = []
    for s in top.shapes(_layer(ly, TXT)).each():
        if s.is_text() and s.text.string == pin:
            pt = kdb.Point(s.text.x, s.text.y)
            for poly in pins.each():
                if poly.inside(pt) or kdb.Region(poly).interacting(
                        kdb.Region(kdb.Box(pt, pt).enlarged(1, 1))).count():
                    hits.append(poly)
    if len(hits) != 1:
        raise DamageError(f"pin {pin}: {len(hits)} pin shapes under its label (want 1)")
    return kdb.Region(hits[0])


def _covers(r: kdb.Region, x: int, y: int) -> bool:
    """Whether region r covers the 1 nm square at (x, y)."""
    return (r & kdb.Region(kdb.Box(x, y, x + 1, y + 1))).area() > 0


def _facing(poly_a, poly_b, rule: int):
    """(gap, x_a, x_b, y_lo, y_hi): a right-side vertical edge of A facing a left-side vertical
    edge of B, gap > rule, with a common y span of at least 200 nm."""
    ra, rb = kdb.Region(poly_a), kdb.Region(poly_b)
    out = []
    for ea in poly_a.each_edge():
        if ea.dx() != 0:
            continue
        ya = sorted((ea.p1.y, ea.p2.y))
        ym = (ya[0] + ya[1]) // 2
        if not (_covers(ra, ea.p1.x - 1, ym) and not _covers(ra, ea.p1.x, ym)):
            continue  # not a right-side edge of A
        for eb in poly_b.each_edge():
            if eb.dx() != 0 or eb.p1.x <= ea.p1.x:
                continue
            yb = sorted((eb.p1.y, eb.p2.y))
            lo, hi = max(ya[0], yb[0]), min(ya[1], yb[1])
            if hi - lo < 200:
                continue
            gap = eb.p1.x - ea.p1.x
            if gap <= rule:
                continue
            mid = (lo + hi) // 2
            if not (_covers(rb, eb.p1.x, mid) and not _covers(rb, eb.p1.x - 1, mid)):
                continue  # not a left-side edge of B
            out.append((gap, ea.p1.x, eb.p1.x, lo, hi))
    return out


SPACING_LAYERS = {  # damage layer name -> (GDS layer, layers to keep clear of, distance nm)
    "Metal1": (M1, []),
    "Activ": (ACTIV, [(POLY, 150), ((14, 0), 400), ((31, 0), 400)]),  # GatPoly, pSD, NWell
}


def layer_spacing(gds: Path, cell: str, out: Path, layer: str, space_nm: int,
                  rule_nm: int) -> dict:
    """Extend a shape A of ``layer`` towards a facing shape B of the same layer so that they
    are ``space_nm`` apart over a 200 nm span: the spacing of an existing pair is cut. The
    extension faces B over 200 nm only, below the 1 um parallel run of the wide-metal spacing
    rule, so every shape may take part. The pair with the least gap above the rule is taken;
    the 200 nm span sits at the middle of the two edges' common span, or else at the first place
    (from the top of the common span down, 5 nm steps) that keeps clear of the other shapes and
    layers."""
    if layer not in SPACING_LAYERS:
        raise DamageError(f"spacing damage on layer {layer!r} is not supported")
    ld, clear = SPACING_LAYERS[layer]
    ly, top = _load(gds, cell)
    li = _layer(ly, ld)
    reg = kdb.Region(top.begin_shapes_rec(li)).merged()
    keep = [(kdb.Region(top.begin_shapes_rec(ly.find_layer(*c))).merged(), d)
            for c, d in clear if ly.find_layer(*c) is not None]
    polys = sorted(reg.each(), key=lambda p: (p.bbox().left, p.bbox().bottom))
    cands = []
    for pa in polys:
        for pb in polys:
            if pa == pb:
                continue
            for gap, xa, xb, lo, hi in _facing(pa, pb, rule_nm + 5):
                cands.append((gap, xa, lo, pa, pb, xb, hi))
    cands.sort(key=lambda c: (c[0], c[1], c[2]))
    def clear_of_all(box, pa, pb):
        br = kdb.Region(box)
        others = reg - kdb.Region(pa) - kdb.Region(pb)
        if not (others.sized(rule_nm + 20) & br).is_empty():
            return False
        if not (kdb.Region(pb).sized(space_nm - 1) & br).is_empty():
            return False
        return all(((r - kdb.Region(pa)).sized(d) & br).is_empty() for r, d in keep)

    for gap, xa, lo, pa, pb, xb, hi in cands:
        mid = (lo + hi) // 2 // 5 * 5
        los = [mid - 100] + list(range((hi - 200) // 5 * 5, lo - 1, -5))
        box = next((b for b in (kdb.Box(xa, y, xb - space_nm, y + 200) for y in los
                                if lo <= y and y + 200 <= hi) if clear_of_all(b, pa, pb)), None)
        if box is None:
            continue
        top.shapes(li).insert(box)
        ly.write(str(out))
        bb_a, bb_b = pa.bbox(), pb.bbox()
        return {"layer": layer, "added_nm": [box.left, box.bottom, box.right, box.top],
                "space_nm": space_nm, "was_nm": gap,
                "a": [bb_a.left, bb_a.bottom, bb_a.right, bb_a.top],
                "b": [bb_b.left, bb_b.bottom, bb_b.right, bb_b.top]}
    raise DamageError(f"no pair of facing {layer} shapes more than {rule_nm} nm apart with "
                      "room for the extension")


def remove_only_contact(gds: Path, cell: str, out: Path, pin: str) -> dict:
    ly, top = _load(gds, cell)
    shape = _pin_shape(ly, top, pin)
    lc = _layer(ly, CONT)
    hits = [s for s in top.shapes(lc).each()
            if not (kdb.Region(s.polygon) & shape).is_empty()]
    if len(hits) != 1:
        raise DamageError(f"pin {pin} has {len(hits)} contacts under its pin shape (want 1)")
    b = hits[0].bbox()
    top.shapes(lc).erase(hits[0])
    ly.write(str(out))
    return {"removed_contact_nm": [b.left, b.bottom, b.right, b.top]}


def swap_labels(gds: Path, cell: str, out: Path, a: str, b: str) -> dict:
    ly, top = _load(gds, cell)
    lt = _layer(ly, TXT)
    found = {a: 0, b: 0}
    for s in list(top.shapes(lt).each()):
        if s.is_text() and s.text.string in (a, b):
            t = s.text
            found[t.string] += 1
            t.string = b if t.string == a else a
            s.text = t
    if found != {a: 1, b: 1}:
        raise DamageError(f"labels found {found}, want one each")
    ly.write(str(out))
    return {"swapped": [a, b]}


def _region(ly, top, ld) -> kdb.Region:
    li = ly.find_layer(*ld)
    return kdb.Region(top.begin_shapes_rec(li)).merged() if li is not None else kdb.Region()


def _conductors(ly, top):
    """The conductors (source/drain Activ, GatPoly, Metal1, Metal2) and the cuts that join
    them (Cont, Via1) of a flattened layout."""
    act, poly = _region(ly, top, ACTIV), _region(ly, top, POLY)
    cond = {"act": (act - poly).merged(), "poly": poly, "m1": _region(ly, top, M1),
            "m2": _region(ly, top, M2)}
    cuts = {"cont": (_region(ly, top, CONT), ("act", "poly", "m1")),
            "via1": (_region(ly, top, VIA1), ("m1", "m2"))}
    return cond, cuts


def _grow(cond, cuts, net):
    """The net ``net`` (conductor name -> region) grown through the cuts until nothing more
    joins."""
    while True:
        grown = False
        for cut, layers in cuts.values():
            on = kdb.Region()
            for k in layers:
                on += cut.interacting(net[k])
            for k in layers:
                new = cond[k].interacting(on) - net[k]
                if not new.is_empty():
                    net[k] = (net[k] + cond[k].interacting(on)).merged()
                    grown = True
        if not grown:
            return net


def net_of_activ(ly, top, seed: kdb.Region) -> dict:
    """The net of the source/drain Activ region(s) ``seed``: every conductor region (``act``,
    ``poly``, ``m1``, ``m2``) joined to it through Cont and Via1."""
    cond, cuts = _conductors(ly, top)
    net = {k: kdb.Region() for k in cond}
    net["act"] = cond["act"].interacting(seed)
    if net["act"].is_empty():
        raise DamageError("no source/drain Activ under the seed region")
    return _grow(cond, cuts, net)


def pin_gates(ly, top, pin: str) -> kdb.Region:
    """The gate areas (GatPoly over Activ) of the net of pin ``pin``: from its label (8/25) on
    Metal1 through Cont, GatPoly, Metal1, Via1 and Metal2 (Activ outside the gates counts as
    a conductor too), until nothing more joins."""
    act = _region(ly, top, ACTIV)
    cond, cuts = _conductors(ly, top)
    pts = [kdb.Point(s.text.x, s.text.y) for s in top.shapes(_layer(ly, TXT)).each()
           if s.is_text() and s.text.string == pin]
    if len(pts) != 1:
        raise DamageError(f"pin {pin}: {len(pts)} labels (want 1)")
    probe = kdb.Region(kdb.Box(pts[0], pts[0]).enlarged(1, 1))
    net = {k: kdb.Region() for k in cond}
    net["m1"] = cond["m1"].interacting(probe)
    if net["m1"].is_empty():
        raise DamageError(f"pin {pin}: no Metal1 under its label")
    net = _grow(cond, cuts, net)
    gates = (net["poly"] & act).merged()
    if gates.is_empty():
        raise DamageError(f"pin {pin}: its net reaches no gate")
    return gates


def cut_inner_activ(gds: Path, cell: str, out: Path, c: Cell, net: str) -> dict:
    """Cut the inner node ``net`` of the description ``c`` (see the module text): the
    evaluation devices on either side of it (c.eval_devices: one whose channel ends on it from
    above, one from below, or two that share it) give the pairs of inputs whose gates may
    bound it; exactly one uncontacted Activ region must touch the gates of both inputs of a
    pair (it is cut between them), or else exactly one contacted region (the net is then
    opened at every Activ region of it beside a gate of the pair's first input:
    ``_cut_contacted``)."""
    if net not in c.inner_nets:
        raise DamageError(f"{net} is not an inner net of the evaluation tree of {c.name}")
    on = [d for d in c.eval_devices if net in (d.top, d.bottom)]

    def shares_other_net(pa, pb):
        """Devices gated by pa and pb also meet on another net: a region between such gates
        in the layout could be that net (an input that gates two devices)."""
        nets = {n for d in c.eval_devices for n in (d.top, d.bottom)} - {net}
        return any(any(pa == d.input and m in (d.top, d.bottom) for d in c.eval_devices)
                   and any(pb == d.input and m in (d.top, d.bottom) for d in c.eval_devices)
                   for m in nets)
    pairs = []
    for i, a in enumerate(on):
        for b in on[i + 1:]:
            if (a.input != b.input and (a.input, b.input) not in pairs
                    and not shares_other_net(a.input, b.input)):
                pairs.append((a.input, b.input))
    ly, top = _load(gds, cell)
    la = _layer(ly, ACTIV)
    act = kdb.Region(top.begin_shapes_rec(la)).merged()
    poly = _region(ly, top, POLY)
    cont = _region(ly, top, CONT)
    sd = (act - poly).merged()
    found, contacted = [], []
    for pa, pb in pairs:
        ga, gb = pin_gates(ly, top, pa), pin_gates(ly, top, pb)
        for p in sd.each():
            if (kdb.Region(p).sized(1).interacting(ga).count()
                    and kdb.Region(p).sized(1).interacting(gb).count()):
                (found if (kdb.Region(p) & cont).is_empty() else contacted).append(
                    (pa, pb, ga, gb, p))
    if not found and len(contacted) == 1:
        # the node is contacted wherever it lies between two of its gates: every Activ region
        # of its net beside a gate of the first input is cut between that gate and the
        # region's nearest contact, leaving each of those gates apart from every contact (the
        # node is open between that input's devices, every finger, and the rest of the net)
        return _cut_contacted(ly, top, la, act, cont, out, net, *contacted[0])
    if len(found) != 1:
        raise DamageError(f"{net}: {len(found)} uncontacted Activ regions (and "
                          f"{len(contacted)} contacted ones) touch the gates of both inputs of "
                          f"a pair of its devices {pairs} (want 1 uncontacted, or else 1 "
                          f"contacted)")
    pa, pb, ga, gb, p = found[0]
    bb = p.bbox()
    ca, cb = ga.interacting(kdb.Region(p).sized(1)).bbox(), gb.interacting(
        kdb.Region(p).sized(1)).bbox()
    across_x = abs(ca.center().x - cb.center().x) >= abs(ca.center().y - cb.center().y)
    span = bb.width() if across_x else bb.height()
    if span <= SLICE_NM + 20:
        raise DamageError(f"inner Activ region {bb} too narrow to cut {SLICE_NM} nm")
    if across_x:
        xc = (bb.left + bb.right) // 2 // 5 * 5
        cut = kdb.Box(xc - SLICE_NM // 2, bb.bottom - 50, xc + SLICE_NM // 2, bb.top + 50)
    else:
        yc = (bb.bottom + bb.top) // 2 // 5 * 5
        cut = kdb.Box(bb.left - 50, yc - SLICE_NM // 2, bb.right + 50, yc + SLICE_NM // 2)
    removed = kdb.Region(p) & kdb.Region(cut)
    parts = (kdb.Region(p) - removed).merged()
    sides = [(kdb.Region(q).sized(1).interacting(ga).count(),
              kdb.Region(q).sized(1).interacting(gb).count()) for q in parts.each()]
    if sorted(sides) != [(0, 1), (1, 0)]:
        raise DamageError(f"{net}: the cut does not split the region into one part on each "
                          f"gate ({sides})")
    new = act - removed
    top.shapes(la).clear()
    top.shapes(la).insert(new)
    ly.write(str(out))
    return {"net": net, "between": [pa, pb],
            "inner_region_nm": [bb.left, bb.bottom, bb.right, bb.top],
            "cut_nm": [cut.left, cut.bottom, cut.right, cut.top]}


def _slice_to_contact(q: kdb.Polygon, gate: kdb.Box, cs: kdb.Region, net: str, pa: str):
    """The slice that cuts Activ region ``q`` between its gate ``gate`` (of input ``pa``) and
    the region's contact nearest to that gate (SLICE_NM wide, or narrower to fit the gap less
    10 nm on each side), across the region, the gate's side left without contact."""
    bb = q.bbox()
    across_x = gate.right <= bb.left or gate.left >= bb.right
    if across_x:
        left = gate.center().x < bb.center().x
        edge = bb.left if left else bb.right
        near = min((b.bbox().left for b in cs.each()) if left else
                   (b.bbox().right for b in cs.each()), key=lambda x: abs(x - edge))
    else:
        low = gate.center().y < bb.center().y
        edge = bb.bottom if low else bb.top
        near = min((b.bbox().bottom for b in cs.each()) if low else
                   (b.bbox().top for b in cs.each()), key=lambda y: abs(y - edge))
    gap = abs(near - edge)
    w = min(SLICE_NM, gap - 20) // 10 * 10
    if w < 20:
        raise DamageError(f"{net}: {gap} nm between a gate of {pa} and the nearest contact: "
                          f"no room for a cut")
    mid = (edge + near) // 2 // 5 * 5
    if across_x:
        return kdb.Box(mid - w // 2, bb.bottom - 50, mid + w // 2, bb.top + 50)
    return kdb.Box(bb.left - 50, mid - w // 2, bb.right + 50, mid + w // 2)


def _cut_contacted(ly, top, la, act, cont, out, net, pa, pb, ga, gb, p) -> dict:
    """Open a contacted node: every source/drain Activ region of the node's net (traced from
    region ``p`` through Cont, Metal1, Via1 and Metal2) that touches a gate of ``pa`` is cut
    between each such gate and the region's nearest contact, so that no device gated by
    ``pa`` keeps a channel end on the net (every finger of it, not only the one beside ``p``):
    the net is split into the side of ``pa``'s devices, left without contact, and the rest.
    The cut on ``p`` comes first in the result (``cut_nm``, ``inner_region_nm``); ``cuts_nm``
    and ``regions_nm`` list every cut and every region cut. After the cuts the net is traced
    again from its contacts: a region of it still touching a gate of ``pa`` is a DamageError."""
    poly = _region(ly, top, POLY)
    traced = net_of_activ(ly, top, kdb.Region(p))["act"]
    targets = sorted(traced.interacting(ga.sized(1)).each(),
                     key=lambda q: (q != p, q.bbox().left, q.bbox().bottom))
    cuts, regions = [], []
    for q in targets:
        reg = kdb.Region(q)
        cs = (reg & cont).merged()
        if cs.is_empty():
            raise DamageError(f"{net}: an Activ region of the net at {q.bbox()} beside a gate "
                              f"of {pa} holds no contact")
        for g in ga.interacting(reg.sized(1)).each():
            cuts.append(_slice_to_contact(q, g.bbox(), cs, net, pa))
        regions.append(q.bbox())
    removed = kdb.Region()
    for cut in cuts:
        removed += kdb.Region(cut)
    removed = (kdb.Region(targets) & removed).merged() if targets else removed
    # every part of a cut region that touches a gate of pa is left without contact
    for q in targets:
        for part in (kdb.Region(q) - removed).merged().each():
            pr = kdb.Region(part)
            if pr.sized(1).interacting(ga).count() and not (pr & cont).is_empty():
                raise DamageError(f"{net}: the cut leaves a gate of {pa} on a part with a "
                                  f"contact ({part.bbox()})")
    new = (act - removed).merged()
    # the net traced again from the contacted part of p on the damaged layout: none of its
    # Activ regions touches a gate of pa any more (the net is open between pa's devices and
    # the rest)
    sd_new = (new - poly).merged()
    seed = sd_new.interacting(kdb.Region(p)).interacting(cont)
    if seed.is_empty():
        raise DamageError(f"{net}: the cut leaves no contacted part of the region")
    top.shapes(la).clear()
    top.shapes(la).insert(new)
    still = net_of_activ(ly, top, seed)["act"].interacting(ga.sized(1))
    if not still.is_empty():
        raise DamageError(f"{net}: after the cut the net still reaches a gate of {pa} "
                          f"through {still.count()} Activ region(s)")
    ly.write(str(out))
    bb = p.bbox()
    return {"net": net, "between": [pa, pb], "contacted": True, "isolated": pa,
            "inner_region_nm": [bb.left, bb.bottom, bb.right, bb.top],
            "cut_nm": [cuts[0].left, cuts[0].bottom, cuts[0].right, cuts[0].top],
            "regions_nm": [[b.left, b.bottom, b.right, b.top] for b in regions],
            "cuts_nm": [[b.left, b.bottom, b.right, b.top] for b in cuts]}


# -- netlist / view damages ----------------------------------------------------------------------
def schematic_param(cdl: Path, out: Path, device: str, param: str, delta_nm: int) -> dict:
    text = cdl.read_text()
    pat = re.compile(rf"^({re.escape(device)}\s.*\s{param}=)([0-9.]+)([un])(\s|$)", re.M | re.I)
    m = pat.search(text)
    if not m:
        raise DamageError(f"device {device} with {param}= not in {cdl.name}")
    v_nm = float(m.group(2)) * (1000.0 if m.group(3).lower() == "u" else 1.0) + delta_nm
    new = text[:m.start()] + f"{m.group(1)}{v_nm:.2f}n{m.group(4)}" + text[m.end():]
    out.write_text(new)
    return {"device": device, param: f"{v_nm:.2f}n"}


def subckt_port_swap(cdl: Path, out: Path, cell: str, a: str, b: str) -> dict:
    lines = cdl.read_text().splitlines()
    for i, l in enumerate(lines):
        t = l.split()
        if len(t) > 2 and t[0].upper() == ".SUBCKT" and t[1] == cell:
            if a not in t or b not in t:
                raise DamageError(f"ports {a}/{b} not on the .SUBCKT line")
            ia, ib = t.index(a), t.index(b)
            t[ia], t[ib] = t[ib], t[ia]
            lines[i] = " ".join(t)
            out.write_text("\n".join(lines) + "\n")
            return {"subckt": lines[i]}
    raise DamageError(f".SUBCKT {cell} not found")


def lef_pin_shift(lef: Path, out: Path, cell: str, pin: str, dx_nm: int) -> dict:
    lines = lef.read_text().splitlines()
    in_macro = in_pin = False
    moved = 0
    for i, l in enumerate(lines):
        t = l.split()
        if t[:1] == ["MACRO"]:
            in_macro = t[1:2] == [cell]
        elif in_macro and t[:2] == ["PIN", pin]:
            in_pin = True
        elif in_pin and t[:2] == ["END", pin]:
            in_pin = False
        elif in_macro and in_pin and t[:1] == ["RECT"]:
            nums = [float(x) for x in t[1:5]]
            nums[0] += dx_nm / 1000
            nums[2] += dx_nm / 1000
            indent = l[:len(l) - len(l.lstrip())]
            lines[i] = indent + "RECT " + " ".join(f"{v:.3f}" for v in nums) + " ;"
            moved += 1
    if not moved:
        raise DamageError(f"no RECT of pin {pin} in macro {cell}")
    out.write_text("\n".join(lines) + "\n")
    return {"rects_moved": moved, "dx_nm": dx_nm}


def liberty_scale(lib: Path, out: Path, factor: float) -> dict:
    """One delay of the first ``cell_rise`` table (its middle entry) multiplied by factor;
    every other figure of the file unchanged."""
    text = lib.read_text()
    m = re.search(r"cell_rise\s*\([^)]*\)\s*\{", text)
    if not m:
        raise DamageError(f"no cell_rise table in {lib.name}")
    v = re.compile(r"values\s*\(", re.S).search(text, m.end())
    if not v:
        raise DamageError("cell_rise table without values")
    end = text.index(";", v.end())
    nums = list(re.finditer(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?", text[v.end():end]))
    if not nums:
        raise DamageError("cell_rise values hold no number")
    k = len(nums) // 2
    n = nums[k]
    old = float(n.group(0))
    if old == 0:
        raise DamageError("the chosen cell_rise entry is 0: scaling changes nothing")
    a, b = v.end() + n.start(), v.end() + n.end()
    out.write_text(text[:a] + f"{old * factor:.6g}" + text[b:])
    return {"table_at_char": m.start(), "entry": k, "of": len(nums), "was": old,
            "now": float(f"{old * factor:.6g}")}


# -- gates ---------------------------------------------------------------------------------------
def _named(spec: str | None, what: str):
    """The function named ``module:function``."""
    if not spec or ":" not in spec:
        raise DamageError(f"no function named for {what} (module:function)")
    mod, fn = spec.split(":", 1)
    f = getattr(importlib.import_module(mod), fn, None)
    if not callable(f):
        raise DamageError(f"{what}: {spec} is not a function")
    return f


def _verdict_of(res) -> tuple[str, str]:
    if isinstance(res, list):
        return ("pass" if not res else "fail"), "; ".join(map(str, res))[:500]
    ok = getattr(res, "ok", None)
    if not isinstance(ok, bool):
        raise DamageError(f"gate returned {type(res).__name__} without a boolean .ok")
    return ("pass" if ok else "fail"), str(getattr(res, "reason", ""))[:500]


MISMATCH = "Netlists don't match"


def _lvs_verdict(res) -> tuple[str, str]:
    """An LVS that matched is a pass; it counts as a fail (a catch) only when run_lvs.py ran to
    its end (log present, exit 0) and says the netlists don't match, with no other ERROR line.
    Anything else (no log, a crash, a missing tool) is an error, never a catch."""
    v, why = _verdict_of(res)
    if v == "pass":
        return v, why
    if res.log is None or res.returncode != 0:
        raise DamageError(f"LVS did not run to its end: {why}")
    lines = Path(res.log).read_text(errors="replace").splitlines()
    if not any(MISMATCH in ln for ln in lines):
        raise DamageError(f"LVS failed without a mismatch line: {why}")
    other = [ln.strip() for ln in lines if "ERROR" in ln and MISMATCH not in ln]
    if other:
        raise DamageError(f"LVS log has an error besides the mismatch: {other[0]}")
    return v, why


def _drc_verdict(res) -> tuple[str, str]:
    """A DRC fail counts only with violations in the report; a run that failed without any
    (a crash, a missing report or category) is an error."""
    v, why = _verdict_of(res)
    if v == "fail" and not res.items:
        raise DamageError(f"DRC failed without a violation: {why}")
    return v, why


def run_fault(f: dict, ctx: Context, run_dir: Path) -> FaultResult:
    fid = f["id"]
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    if f.get("error"):
        return FaultResult(fid, "error", f["error"])
    try:
        dmg = f.get("damage") or {"kind": "none"}
        kind = dmg["kind"]
        gate = f["gate"]
        gds, cdl, lef = ctx.gds, ctx.cdl, ctx.lef
        details: dict = {}
        if gate in ("drc", "lvs", "lvs_array", "lef") and not ctx.cell:
            raise DamageError(f"gate {gate} needs a cell")
        for need in ([ctx.gds] if gate in ("drc", "lvs", "lvs_array", "lef") else []):
            if not need.is_file():
                raise DamageError(f"input missing: {need}")
        if kind == "none":
            pass
        elif kind in ("metal1_spacing", "activ_spacing"):
            from pdk.rules import default_rules
            layer, rname = {"metal1_spacing": ("Metal1", "M1_b"),
                            "activ_spacing": ("Activ", "Act_b")}[kind]
            rule = default_rules().dbu(dmg.get("rule", rname))
            gds = run_dir / f"{ctx.cell}.gds"
            details = layer_spacing(ctx.gds, ctx.cell, gds, layer,
                                    rule + int(dmg["offset_nm"]), rule)
        elif kind == "remove_only_contact":
            gds = run_dir / f"{ctx.cell}.gds"
            details = remove_only_contact(ctx.gds, ctx.cell, gds, dmg["pin"])
        elif kind == "swap_labels":
            gds = run_dir / f"{ctx.cell}.gds"
            details = swap_labels(ctx.gds, ctx.cell, gds, dmg["a"], dmg["b"])
        elif kind == "cut_inner_activ":
            gds = run_dir / f"{ctx.cell}.gds"
            if ctx.desc is None:
                raise DamageError("cut_inner_activ needs the cell's description")
            details = cut_inner_activ(ctx.gds, ctx.cell, gds, ctx.desc, dmg["net"])
        elif kind == "schematic_param":
            cdl = run_dir / ctx.cdl.name
            details = schematic_param(ctx.cdl, cdl, dmg["device"], dmg["param"],
                                      int(dmg["delta_nm"]))
        elif kind == "subckt_port_swap":
            cdl = run_dir / ctx.cdl.name
            details = subckt_port_swap(ctx.cdl, cdl, ctx.cell, dmg["a"], dmg["b"])
        elif kind == "lef_pin_shift":
            if not ctx.lef.is_file():
                raise DamageError(f"input missing: {ctx.lef}")
            lef = run_dir / ctx.lef.name
            details = lef_pin_shift(ctx.lef, lef, ctx.cell, dmg["pin"], int(dmg["dx_nm"]))
        elif kind == "liberty_scale":
            pass  # done in the gate below (needs the corner's files)
        else:
            raise DamageError(f"unknown damage kind {kind!r}")

        if gate == "drc":
            from signoff.drc import run_drc
            res = run_drc(gds, ctx.cell, run_dir / "drc")
            v, why = _drc_verdict(res)
            details["drc_items"] = dict(res.items)
            rule = f.get("expect_rule")
            if v == "fail" and rule and rule not in res.items:
                return FaultResult(fid, "error", f"DRC failed but not on {rule}: {res.reason}",
                                   details)
        elif gate == "lvs":
            from signoff.lvs import run_lvs
            v, why = _lvs_verdict(run_lvs(gds, ctx.cell, cdl, run_dir / "lvs"))
        elif gate == "lvs_array":
            from signoff.array import build_array
            from signoff.lvs import run_lvs
            if ctx.desc is None:
                raise DamageError("lvs_array needs the cell's description (port order)")
            agds, acdl = build_array(gds, ctx.cell, list(ctx.desc.port_order), cdl,
                                     run_dir / "array")
            v, why = _lvs_verdict(run_lvs(agds, f"{ctx.cell}_array", acdl, run_dir / "lvs"))
        elif gate == "lef":
            from signoff.lef import check_lef
            if not lef.is_file():
                raise DamageError(f"input missing: {lef}")
            layouts = {**ctx.lib_gds, ctx.cell: gds}
            for p in layouts.values():
                if not Path(p).is_file():
                    raise DamageError(f"input missing: {p}")
            v, why = _verdict_of(check_lef(lef.read_text(), layouts))
        elif gate == "liberty_compare":
            corner = dmg.get("corner") or f["corner"]
            committed = ctx.views / f"{ctx.libname}_{corner}.lib"
            regenerated = ctx.build / "lib" / f"{ctx.libname}_{corner}.lib"
            for p in (committed, regenerated):
                if not p.is_file():
                    raise DamageError(f"input missing: {p}")
            if kind == "liberty_scale":
                damaged = run_dir / committed.name
                details = liberty_scale(committed, damaged, float(dmg["factor"]))
                committed = damaged
            compare = _named(ctx.liberty_compare, "liberty_compare")
            if ctx.liberty_reader:
                read = _named(ctx.liberty_reader, "liberty_reader")
                v, why = _verdict_of(compare(read(committed), read(regenerated)))
            else:
                v, why = _verdict_of(compare(committed, regenerated))
        else:
            raise DamageError(f"unknown gate {gate!r}")
        return FaultResult(fid, v, why, details)
    except Exception as e:  # a fault that cannot run is an error, reported with its cause
        return FaultResult(fid, "error", f"{type(e).__name__}: {e}",
                           {"traceback": traceback.format_exc()[-2000:]})

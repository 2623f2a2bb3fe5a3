"""Device-level check of a flat transistor netlist against a transistor-level description
(kind static_dff: cells.describe.DffCell, whose description lists every device with its type,
drain, gate, source and size key).

Usage:
    python -m extract.device_check NETLIST --cell <cell> [--subckt NAME]

It takes the place of the domino-structure check (extract/structure.py) for the cells whose
description gives their devices one by one. Only the port names of the netlist are used; its
inner nets and device names are found, never read: each description device is matched to one
netlist device of its type, W (the description's size key) and L, such that one mapping of the
description's nets onto the netlist's nets holds for every device at once (the gate on the
gate, the drain and the source on the two channel terminals in either order, a port on the
port of that name, two description nets never on one netlist net). The matching is a search
over every assignment (a device that fits several places is tried in each); the check asks
that exactly one assignment exists (two would leave a net undetermined).

Terms, each printed as its own verdict line (``PASS <term>: ...`` / ``FAIL <term>: ...``):
  parse     the netlist and the description read completely (every line understood)
  ports     every port of the description is a port of the subcircuit, and no other port, in
            the description's port_order (the .SUBCKT line's order; not for Magic's raw
            output, see check())
  bulk      every NMOS body on the ground supply, every PMOS body on the power supply
  devices   the netlist holds as many devices as the description (parallel fingers of one
            device, same type, gate, channel, body and L, counted once with their widths
            summed), each description device matches one of them by type, W and L (within
            0.5 nm), and one net mapping fits them all
  nets      that mapping is the only one: every description net (ports and inner nets) on one
            netlist net of its own, every netlist net that a device touches a description net
Resistors (of an RC-extracted netlist) are treated as wires (each group of nets they join is
one net). A term that cannot be judged is a FAIL. Exit status 0 only when every term passes.
``Result.nets`` maps each description net to its netlist net, ``Result.devices`` each
description device to its netlist device (the first finger's name).
"""
from __future__ import annotations

import argparse
import dataclasses
import sys
from dataclasses import dataclass, field
from pathlib import Path

from cells.describe import DescriptionError, DffCell, load
from extract.netlist import Mos, NetlistError, Subckt, collapse_resistors, read_subckt

TERMS = ("parse", "ports", "bulk", "devices", "nets")
WL_TOL = 0.5e-9          # metres; the layout grid is 5 nm
MAX_SOLUTIONS = 2        # the search stops at the second complete assignment
MAX_STEPS = 200000       # a limit on the search (a count of tried placements, not a time)
TYPES = {"nmos": "n", "pmos": "p"}


@dataclass
class Verdict:
    term: str
    ok: bool
    message: str

    def line(self) -> str:
        return f"{'PASS' if self.ok else 'FAIL'} {self.term}: {self.message}"


@dataclass
class Result:
    verdicts: list[Verdict] = field(default_factory=list)
    nets: dict[str, str] = field(default_factory=dict)      # description net -> netlist net
    devices: dict[str, str] = field(default_factory=dict)   # description device -> netlist

    @property
    def ok(self) -> bool:
        return ([v.term for v in self.verdicts] == list(TERMS)
                and all(v.ok for v in self.verdicts))

    def verdict(self, term: str) -> Verdict:
        for v in self.verdicts:
            if v.term == term:
                return v
        raise KeyError(term)

    def text(self) -> str:
        return "\n".join(v.line() for v in self.verdicts)


def load_spec(cell) -> DffCell:
    """The description (a DffCell given as itself, a cell name or the path of its
    cell.yaml); any other kind is a DescriptionError."""
    if isinstance(cell, DffCell):
        return cell
    p = Path(cell)
    if p.name == "cell.yaml":
        spec = load(p.parent.name, p.parent.parent)
    elif p.suffix in (".yaml", ".yml"):
        raise DescriptionError(f"{p}: a description file is named cell.yaml")
    else:
        spec = load(str(cell))
    if not isinstance(spec, DffCell):
        raise DescriptionError(f"{spec.name}: kind {spec.kind} does not list its devices; the "
                               f"device check takes a transistor-level description")
    return spec


def merge_fingers(devs: list[Mos]) -> list[Mos]:
    """Parallel fingers as one device (as extract/magic_extract.py merges them): devices of
    one type with the same gate, the same two channel nets, the same body and the same L, W
    summed (times m), ng summed (times m)."""
    groups: dict = {}
    for d in devs:
        k = (d.kind, d.g, frozenset((d.d, d.s)), d.b, round(d.l * 1e12))
        groups.setdefault(k, []).append(d)
    out = []
    for g in groups.values():
        d0 = g[0]
        out.append(d0 if len(g) == 1 else
                   dataclasses.replace(d0, w=sum(d.w * d.m for d in g), m=1,
                                       ng=sum(d.ng * d.m for d in g)))
    return out


def _um(x: float) -> str:
    return f"{x * 1e6:.3f}"


def match(sub: Subckt, spec: DffCell) -> tuple[list[dict], list[str], bool]:
    """Every assignment (up to MAX_SOLUTIONS) of the description's devices to the netlist's
    (fingers merged), as ({description device: netlist Mos}, {description net: netlist net}),
    with the problems that block one
    (empty when one was found) and whether the search stopped at MAX_STEPS."""
    ext = merge_fingers(sub.mos)
    ports = set(spec.port_order)
    L = spec.length * 1e-6
    cands: dict[str, list[Mos]] = {}
    probs = []
    for dv in spec.devices:
        w = spec.width(dv) * 1e-6
        cands[dv.name] = [e for e in ext if e.kind == TYPES[dv.type]
                          and abs(e.w * e.m - w) <= WL_TOL and abs(e.l - L) <= WL_TOL]
        if not cands[dv.name]:
            probs.append(f"{dv.name} ({dv.type}, W={_um(w)} L={_um(L)} um) has no netlist "
                         f"device of that type and size")
    if len(ext) != len(spec.devices):
        probs.append(f"the netlist holds {len(ext)} devices (fingers merged), the description "
                     f"{len(spec.devices)}")
    if probs:
        return [], probs, False

    def bind(fwd, back, dn, en, new):
        """Bind description net dn to netlist net en (recording new bindings in new);
        False when it contradicts a binding or a port."""
        if dn in fwd:
            return fwd[dn] == en
        if en in back:
            return False
        if (dn in ports or en in ports) and dn != en:
            return False
        fwd[dn], back[en] = en, dn
        new.append(dn)
        return True

    def place(dv, e, fwd, back):
        """The bindings made by placing dv on e, or None when it does not fit."""
        for d_, s_ in ((e.d, e.s), (e.s, e.d)):
            new: list = []
            if (bind(fwd, back, dv.g, e.g, new) and bind(fwd, back, dv.d, d_, new)
                    and bind(fwd, back, dv.s, s_, new)):
                return new
            for n in new:
                del back[fwd.pop(n)]
        return None

    sols: list[dict] = []
    steps = 0
    stuck: dict = {}          # deepest partial assignment and the device that found no place
    fwd: dict[str, str] = {}
    back: dict[str, str] = {}
    used: set = set()
    chosen: dict[str, Mos] = {}

    def fits(dv):
        out = []
        for e in cands[dv.name]:
            if id(e) in used:
                continue
            new = place(dv, e, fwd, back)
            if new is not None:
                out.append(e)
                for n in new:
                    del back[fwd.pop(n)]
        return out

    def search():
        nonlocal steps
        if len(sols) >= MAX_SOLUTIONS or steps > MAX_STEPS:
            return
        left = [dv for dv in spec.devices if dv.name not in chosen]
        if not left:
            sols.append((dict(chosen), dict(fwd)))
            return
        # the device with the fewest places first
        opts = [(dv, fits(dv)) for dv in left]
        dv, es = min(opts, key=lambda t: len(t[1]))
        if not es:
            if len(chosen) >= len(stuck.get("chosen", {})):
                stuck.update(chosen=dict(chosen), device=dv, fwd=dict(fwd))
            return
        for e in es:
            steps += 1
            new = place(dv, e, fwd, back)
            used.add(id(e))
            chosen[dv.name] = e
            search()
            del chosen[dv.name]
            used.discard(id(e))
            for n in new:
                del back[fwd.pop(n)]

    search()
    over = steps > MAX_STEPS
    if not sols:
        if stuck:
            dv = stuck["device"]
            f = stuck["fwd"]
            show = lambda n: f"{n}={f[n]}" if n in f else f"{n}=?"  # noqa: E731
            probs.append(f"no net mapping fits every device: with {len(stuck['chosen'])} of "
                         f"{len(spec.devices)} devices placed, {dv.name} ({dv.type}, gate "
                         f"{show(dv.g)}, channel {show(dv.d)} / {show(dv.s)}) fits none of "
                         f"{', '.join(e.name for e in cands[dv.name])}")
        else:
            probs.append("no net mapping fits every device")
    return sols, probs, over


def check(sub: Subckt, spec: DffCell, port_order: bool = True) -> Result:
    """Judge every term on a read subcircuit (resistors already collapsed). ``port_order``: the
    'ports' term also compares the .SUBCKT line's order with the description's port_order
    (False only for Magic's raw output)."""
    res = Result()
    add = lambda term, ok, msg: res.verdicts.append(Verdict(term, ok, msg))  # noqa: E731
    add("parse", True, f"subcircuit {sub.name}: {len(sub.mos)} MOS devices, "
                       f"{len(sub.caps)} capacitors, {len(sub.res)} resistors")
    ports = set(sub.ports)
    missing = [p for p in spec.port_order if p not in ports]
    extra = sorted(ports - set(spec.port_order))
    ok = not missing and not extra
    if ok and port_order and list(sub.ports) != list(spec.port_order):
        add("ports", False, f"ports in the order {list(sub.ports)}, the description's "
                            f"port_order is {list(spec.port_order)}")
    else:
        add("ports", ok, "all ports of the description present, in its order" if ok else
            f"missing ports {missing}, unexpected ports {extra}")
    pwr, gnd = spec.power, spec.ground
    badb = [d for d in sub.mos if d.b != (gnd if d.kind == "n" else pwr)]
    add("bulk", not badb and bool(sub.mos),
        "no devices" if not sub.mos else
        (f"NMOS bodies on {gnd}, PMOS bodies on {pwr}" if not badb else
         "wrong body: " + ", ".join(f"{d.name} ({d.kind}MOS) on {d.b}" for d in badb)))
    sols, probs, over = match(sub, spec)
    if not sols:
        add("devices", False, "; ".join(probs) + (" (search limit reached)" if over else ""))
        add("nets", False, "cannot be judged: no device assignment")
        return res
    sol, fwd = sols[0]
    add("devices", True, f"all {len(spec.devices)} description devices found once (type, W, "
                         f"L, gate and channel nets): " + ", ".join(
                             f"{n}={sol[n].name}" for n in spec.all_devices))
    touched = {n for d in sub.mos for n in (d.d, d.g, d.s)}
    want = [*spec.port_order, *spec.inner_nets]
    lack = [n for n in want if n not in fwd and n not in (pwr, gnd)]
    stray = sorted(touched - set(fwd.values()))
    nprobs = []
    if len(sols) > 1:
        other = sols[1][0]
        diff = [n for n in spec.all_devices if other[n] is not sol[n]]
        nprobs.append(f"a second assignment fits too (devices {', '.join(diff)} placed "
                      f"otherwise): the nets are not determined")
    if over:
        nprobs.append("search limit reached: the assignment is not shown to be the only one")
    if lack:
        nprobs.append(f"description nets {lack} are on no device")
    if stray:
        nprobs.append(f"netlist nets {stray} belong to no description net")
    if len(set(fwd.values())) != len(fwd):
        nprobs.append("two description nets on one netlist net")
    res.devices = {n: sol[n].name for n in spec.all_devices}
    if not nprobs:
        res.nets = {n: fwd[n] for n in want if n in fwd}
    add("nets", not nprobs, "; ".join(nprobs) if nprobs else
        "one mapping: " + ", ".join(f"{n}={fwd[n]}" for n in want if n in fwd))
    return res


def run(netlist, cell, subckt: str | None = None) -> Result:
    """Check a netlist file; a netlist or description that cannot be read gives a FAIL on
    'parse' and every other term."""
    try:
        spec = load_spec(cell)
        sub = read_subckt(netlist, subckt or spec.name)
        if sub.res:
            sub = collapse_resistors(sub)
    except (OSError, NetlistError, DescriptionError) as e:
        r = Result()
        r.verdicts.append(Verdict("parse", False, str(e)))
        for t in TERMS[1:]:
            r.verdicts.append(Verdict(t, False, "cannot be judged: the netlist was not read"))
        return r
    return check(sub, spec)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist")
    ap.add_argument("--cell", default=None,
                    help="the cell's name or its cells/<cell>/cell.yaml (default: --subckt)")
    ap.add_argument("--subckt", default=None)
    a = ap.parse_args(argv)
    cell = a.cell or a.subckt
    if cell is None:
        ap.error("give --cell or --subckt")
    r = run(a.netlist, cell, a.subckt)
    print(r.text())
    print("RESULT", "PASS" if r.ok else "FAIL")
    return 0 if r.ok else 1


if __name__ == "__main__":
    sys.exit(main())

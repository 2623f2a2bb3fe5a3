"""Parasitic extraction of a cell layout with Magic, into a netlist that ngspice simulates.

Usage:
    python -m extract.magic_extract --cell <cell> --gds build/gds/<cell>.gds \
        --out build/extract/<cell>.spice --caps build/extract/<cell>.caps.json

The cell (ports, nets, stacks, schematic) is read from its description, cells/<cell>/cell.yaml,
through cells/describe.py.

Steps (each failure is an error with its reason, exit status 1, and no output file is left):
 1. the layout is flattened with KLayout into the run folder (Magic then sees one flat cell);
 2. Magic (``magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/
    ihp-sg13g2.magicrc``) reads the GDS, runs ``extract all`` and ``ext2spice`` with
    ``format ngspice`` and ``cthresh 0`` (every coupling and ground capacitance is kept);
 3. the netlist is read back strictly (extract/netlist.py) and checked:
      - every port of the schematic is on the ``.subckt`` line, and no other port;
      - every extracted MOS device matches one schematic device of the same type and gate
        net with the same W and L (within 0.5 nm), one to one;
      - the domino-structure check (extract/structure.py) passes, on the extracted netlist and
        on the schematic, and the schematic's dynamic and foot nets are the description's;
        for a description that lists its devices one by one (kind static_dff) the device-level
        check (extract/device_check.py) takes its place: every description device once with
        its type, W and L, one mapping of the description's nets onto the extracted nets that
        fits every device's drain, gate and source, bodies on the rails; on the schematic the
        mapping must be the identity (its nets and devices are the description's);
 4. the netlist is written with its ports in the schematic's port order, and every device
    line gets ``pre_layout=0``: the kit's MOS subcircuits default to ``pre_layout=1``, which adds
    gate overlap and fringe capacitance that the extracted netlist already holds as C elements.
    A ``.param pre_layout=0`` in a deck does not change it (the subcircuit's own default wins),
    so the parameter is set on each instance here;
 5. with ``--rc-out``, a second Magic run adds ``extresist`` wire resistances; that netlist
    gets the same checks (its resistors shorted for the structure and device checks);
 6. the total parasitic capacitance of each named net (the ports, the dynamic and foot nets
    and the inner nets of the stacks, named as in the description: the dynamic and foot nets
    by the domino structure, each inner net by the two stack devices around it; for kind
    static_dff the ports and every inner net of the description, named by the device-level
    check's mapping) is written to the caps JSON.
"""
from __future__ import annotations

import argparse
import json
import dataclasses
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from cells.describe import Cell, DescriptionError, DffCell, load
from extract import device_check, structure
from extract.netlist import NetlistError, Subckt, collapse_resistors, parse, read_subckt

WL_TOL = 0.5e-9  # metres; the layout grid is 5 nm, so any real difference is 5 nm or more


class ExtractError(RuntimeError):
    pass


def magicrc() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ExtractError("PDK_ROOT is not set")
    p = Path(root) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not p.is_file():
        raise ExtractError(f"Magic rc file of the kit missing: {p}")
    return p


def flatten_gds(gds: Path, cell: str, out: Path) -> None:
    import klayout.db as kdb
    if not gds.is_file():
        raise ExtractError(f"layout missing: {gds}")
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        raise ExtractError(f"{gds}: no cell {cell}")
    tops = [c.name for c in ly.top_cells()]
    if tops != [cell]:
        raise ExtractError(f"{gds}: top cells {tops}, expected only {cell}")
    top.flatten(-1, True)
    opt = kdb.SaveLayoutOptions()
    opt.add_cell(top.cell_index())
    ly.write(str(out), opt)


def run_magic(gds: Path, cell: str, run_dir: Path, rc: bool = False) -> Path:
    """Magic extraction of a flat GDS (in ``run_dir``); returns the raw ngspice netlist.
    With ``rc``, ``extresist`` adds the wire resistances (R elements between sub-nodes)."""
    if shutil.which("magic") is None:
        raise ExtractError("magic is not on PATH")
    raw = run_dir / f"{cell}.magic.spice"
    lines = [f"gds read {gds.name}", f"load {cell}", "select top cell",
             f"extract path {run_dir}"]
    if rc:
        lines += ["extract do resistance", "extract all", "ext2sim labels on", "ext2sim",
                  "extresist tolerance 10", "extresist all"]
    else:
        lines += ["extract all"]
    lines += ["ext2spice lvs", "ext2spice format ngspice", "ext2spice cthresh 0"]
    if rc:
        lines += ["ext2spice extresist on"]
    lines += [f"ext2spice -o {raw}", "quit -noprompt"]
    script = run_dir / "extract.tcl"
    script.write_text("\n".join(lines) + "\n")
    log = run_dir / "magic.log"
    with open(log, "w") as fh:
        p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()),
                            script.name], cwd=run_dir, stdout=fh, stderr=subprocess.STDOUT,
                           stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    if p.returncode != 0:
        raise ExtractError(f"magic exited {p.returncode}; see {log}")
    bad = [l for l in text.splitlines()
           if re.search(r"\b(error|couldn't|can't|cannot|not found|unknown)\b", l, re.I)]
    if bad:
        raise ExtractError(f"magic reported problems ({log}): {bad[:3]}")
    if not raw.is_file():
        raise ExtractError(f"magic wrote no netlist; see {log}")
    return raw


def merge_fingers(devs: list) -> list:
    """Parallel fingers as one device, as a schematic line with ng > 1 writes them: devices of
    one type with the same gate, the same two channel nets, the same bulk and the same L are
    merged into one whose W is the sum of W x m and whose ng is the sum of ng x m (named after
    the first)."""
    groups: dict = {}
    for d in devs:
        k = (d.kind, d.g, frozenset((d.d, d.s)), d.b, round(d.l * 1e12))
        groups.setdefault(k, []).append(d)
    out = []
    for g in groups.values():
        if len(g) == 1:
            out.append(g[0])
            continue
        d0 = g[0]
        out.append(dataclasses.replace(d0, w=sum(d.w * d.m for d in g), m=1,
                                       ng=sum(d.ng * d.m for d in g)))
    return out


def compare_devices(ext: Subckt, sch: Subckt, xmap: dict[str, str]) -> list[str]:
    """Problems when the extracted devices do not match the schematic one to one by
    (type, gate net, W, L, ng). ``xmap`` renames extracted nets to schematic names. Parallel
    extracted fingers are merged first (merge_fingers), so a schematic line with ng=2 and the
    total W matches two drawn fingers."""
    def key(d, rename):
        return (d.kind, rename.get(d.g, d.g))

    probs = []
    pool = list(sch.mos)
    for d in merge_fingers(ext.mos):
        k = key(d, xmap)
        cands = [s for s in pool if key(s, {}) == k]
        if not cands:
            probs.append(f"extracted {d.name} ({d.kind}MOS, gate {k[1]}) has no schematic "
                         f"device of that type and gate")
            continue
        s = min(cands, key=lambda s: abs(s.w * s.m - d.w * d.m) + abs(s.l - d.l))
        pool.remove(s)
        if abs(s.w * s.m - d.w * d.m) > WL_TOL or abs(s.l - d.l) > WL_TOL or s.ng != d.ng:
            probs.append(f"extracted {d.name} W={d.w * d.m * 1e9:.1f}n L={d.l * 1e9:.1f}n "
                         f"ng={d.ng} differs from schematic {s.name} "
                         f"W={s.w * s.m * 1e9:.1f}n L={s.l * 1e9:.1f}n ng={s.ng}")
    for s in pool:
        probs.append(f"schematic {s.name} ({s.kind}MOS, gate {s.g}) has no extracted device")
    return probs


def inner_net_map(ext: Subckt, sch: Subckt, c: Cell, xmap: dict[str, str]) -> dict:
    """Description name -> extracted net for the inner nets of the evaluation tree. Each
    evaluation device of the description must be the schematic device of that name with that
    gate and channel; its extracted device is the one of the same type and gate net whose
    channel holds the extracted nets already known (the dynamic nodes, the foot node, inner
    nets found before), and the other end of that channel names the inner net. Repeated until
    every inner net is named; a device with no single match is an error."""
    sdev = {d.name: d for d in sch.mos}
    back = {v: k for k, v in xmap.items()}        # schematic net -> extracted net (known)
    for dv in c.eval_devices:
        sd = sdev.get(dv.name)
        if sd is None:
            raise ExtractError(f"description device {dv.name} is not a schematic device")
        if sd.g != dv.input or {sd.d, sd.s} != {dv.top, dv.bottom}:
            raise ExtractError(f"schematic device {dv.name} has gate {sd.g} and channel "
                               f"{sorted({sd.d, sd.s})}; the description names {dv.input} and "
                               f"{sorted({dv.top, dv.bottom})}")
    used: set = set()
    merged = merge_fingers(ext.mos)       # a device drawn in fingers is one device here
    todo = list(c.eval_devices)
    while todo:
        progress = False
        for dv in list(todo):
            sd = sdev[dv.name]
            known = [n for n in (dv.top, dv.bottom) if n in back]
            if not known:
                continue
            m = [d for d in merged if id(d) not in used and d.kind == sd.kind
                 and xmap.get(d.g, d.g) == sd.g and all(back[n] in (d.d, d.s) for n in known)]
            if len(m) != 1:
                raise ExtractError(f"{len(m)} extracted devices match schematic {dv.name} "
                                   f"(gate {sd.g}, channel on {known})")
            e = m[0]
            used.add(id(e))
            for n in (dv.top, dv.bottom):
                if n not in back:
                    other = e.other(back[known[0]])
                    if other is None or other in back.values():
                        raise ExtractError(f"extracted device for {dv.name} ends on {other}, "
                                           f"already named")
                    back[n] = other
            todo.remove(dv)
            progress = True
        if not progress:
            raise ExtractError(f"devices {[d.name for d in todo]} reach no named net")
    return {n: back[n] for n in c.inner_nets}


def net_caps(sub: Subckt, names: dict[str, str], ground: str) -> dict:
    """Total parasitic capacitance (fF) on each named net: the sum of every C element with the
    net on one side (coupling to other nets counted in full), split into the part to the
    ground supply and the coupling parts by neighbour (neighbours under schematic names)."""
    back = {v: k for k, v in names.items()}
    out = {}
    for sname, enet in sorted(names.items()):
        total, by = 0.0, {}
        for c in sub.caps:
            if enet not in (c.a, c.b) or c.a == c.b:
                continue
            other = c.b if c.a == enet else c.a
            oname = back.get(other, other)
            total += c.value
            by[oname] = by.get(oname, 0.0) + c.value
        out[sname] = {"extracted_net": enet, "total_fF": round(total * 1e15, 6),
                      "to_ground_fF": round(by.get(ground, 0.0) * 1e15, 6),
                      "by_neighbour_fF": {k: round(v * 1e15, 6) for k, v in sorted(by.items())}}
    return out


def write_netlist(raw_text: str, port_order: list[str], out: Path, cell: str, gds: Path,
                  rc: bool) -> None:
    lines = [f"* {cell}: parasitic netlist ({'R and C' if rc else 'C'}) extracted by Magic "
             f"from {gds.name} (extract/magic_extract.py).",
             "* Ports in the schematic's order. Every device carries pre_layout=0: the kit's",
             "* model default pre_layout=1 would add overlap capacitance the C elements hold.",
             "* C elements: all coupling and ground capacitances (cthresh 0), in farads."]
    if rc:
        lines.append("* R elements: wire and contact resistances from Magic's extresist, in ohms.")
    in_sub = False
    # Magic writes the C and R elements in an order that changes from run to run: they are
    # written sorted (terminals in name order) and renumbered, so a rebuild is identical.
    elems = {"c": [], "r": []}
    for raw in raw_text.splitlines():
        s = raw.strip()
        low = s.lower()
        if in_sub and low[:1] in elems:
            t = s.split()
            a, b = sorted(t[1:3])
            elems[low[0]].append((a, b, t[3]))
            continue
        if low.startswith(".ends"):
            for kind in ("r", "c"):
                for i, (a, b, v) in enumerate(sorted(elems[kind])):
                    lines.append(f"{kind.upper()}{i} {a} {b} {v}")
            in_sub = False
        if low.startswith(".subckt"):
            lines.append(f".subckt {cell} " + " ".join(port_order))
            in_sub = True
            continue
        if in_sub and low.startswith("x") and ("sg13_lv_nmos" in s or "sg13_lv_pmos" in s):
            if "pre_layout" in low:
                raise ExtractError(f"magic wrote pre_layout on a device line: {s}")
            lines.append(s + " pre_layout=0")
            continue
        if s.startswith("+"):
            raise ExtractError("continuation lines in Magic's netlist are not handled")
        if low.startswith("* ngspice file created"):
            continue
        lines.append(raw)
    out.write_text("\n".join(lines) + "\n")


def _read_raw(raw: Path, cell: str) -> tuple[str, Subckt]:
    text = raw.read_text()
    try:
        subs = parse(text, str(raw))
    except NetlistError as e:
        raise ExtractError(f"extracted netlist not understood: {e}") from None
    if list(subs) != [cell]:
        raise ExtractError(f"extracted netlist holds subcircuits {list(subs)}, expected [{cell}]")
    return text, subs[cell]


def check_extracted(ext: Subckt, sch: Subckt, c: Cell, what: str) -> dict[str, str]:
    """Ports, structure and devices of an extracted circuit (resistors already collapsed).
    Returns description net name -> extracted net name for the ports, the dynamic and foot
    nets and the inner nets of the stacks (for a description that lists its devices, kind
    static_dff: the ports and every inner net, see check_extracted_devices)."""
    if isinstance(c, DffCell):
        return check_extracted_devices(ext, sch, c, what)
    probs = []
    miss = [p for p in sch.ports if p not in ext.ports]
    extra = [p for p in ext.ports if p not in sch.ports]
    if miss or extra:
        probs.append(f"ports: schematic ports missing from the extracted .subckt line {miss}, "
                     f"extra extracted ports {extra}")
    sres = structure.check(ext, c, port_order=False)   # Magic's own port order (step 4)
    if not sres.ok:
        probs.append(f"structure check of the {what} netlist failed:\n" + sres.text())
    sch_res = structure.check(sch, c)
    if not sch_res.ok:
        probs.append("structure check of the schematic failed:\n" + sch_res.text())
    if probs:
        raise ExtractError("\n".join(probs))
    dkey = [f"{structure.DYNAMIC_NODE}:{o}" for o in c.outputs]
    sch_dyns = [sch_res.nets[k] for k in dkey]
    sch_foot = sch_res.nets[structure.FOOT_NODE]
    if (sch_dyns, sch_foot) != (c.dynamic_nets, c.foot_net):
        raise ExtractError(f"the schematic's dynamic and foot nets are {sch_dyns}/{sch_foot}, "
                           f"the description names {c.dynamic_nets}/{c.foot_net}")
    dyns, foot = [sres.nets[k] for k in dkey], sres.nets[structure.FOOT_NODE]
    xmap = {**dict(zip(dyns, sch_dyns)), foot: sch_foot}
    probs = compare_devices(ext, sch, xmap)
    if probs:
        raise ExtractError(f"device check of the {what} netlist failed:\n" + "\n".join(probs))
    names = {p: p for p in sch.ports}
    names.update(dict(zip(sch_dyns, dyns)))
    names[c.foot_net] = foot
    names.update(inner_net_map(ext, sch, c, {**xmap, **{p: p for p in sch.ports}}))
    want = [*c.port_order, *c.dynamic_nets, c.foot_net, *c.inner_nets]
    lack = [n for n in want if n not in names]
    if lack:
        raise ExtractError(f"nets {lack} of the description not found in the {what} netlist")
    if len(set(names.values())) != len(names):
        raise ExtractError(f"two schematic nets map to one {what} net: {names}")
    return names


def check_extracted_devices(ext: Subckt, sch: Subckt, c: DffCell, what: str) -> dict[str, str]:
    """The checks of check_extracted for a description that lists every device (DffCell):
    ports as there; in place of the domino-structure check, the device-level check
    (extract/device_check.py: every description device once with its type, W and L, one
    mapping of the description's nets onto the netlist's nets that fits every device's drain,
    gate and source, bodies on the rails) on the extracted netlist (Magic's port order) and on
    the schematic, whose nets must be the description's by name; then the extracted devices
    against the schematic's one to one (compare_devices, with every inner net mapped).
    Returns description net name -> extracted net name for the ports and the inner nets."""
    probs = []
    miss = [p for p in sch.ports if p not in ext.ports]
    extra = [p for p in ext.ports if p not in sch.ports]
    if miss or extra:
        probs.append(f"ports: schematic ports missing from the extracted .subckt line {miss}, "
                     f"extra extracted ports {extra}")
    dres = device_check.check(ext, c, port_order=False)   # Magic's own port order (step 4)
    if not dres.ok:
        probs.append(f"device check of the {what} netlist failed:\n" + dres.text())
    sch_res = device_check.check(sch, c)
    if not sch_res.ok:
        probs.append("device check of the schematic failed:\n" + sch_res.text())
    elif any(k != v for k, v in sch_res.nets.items()):
        probs.append("the schematic's nets are not the description's: " + ", ".join(
            f"{k} on {v}" for k, v in sch_res.nets.items() if k != v))
    elif any(k != v for k, v in sch_res.devices.items()):
        probs.append("the schematic's devices are not the description's: " + ", ".join(
            f"{k} is {v}" for k, v in sch_res.devices.items() if k != v))
    if probs:
        raise ExtractError("\n".join(probs))
    names = dict(dres.nets)
    xmap = {v: k for k, v in names.items()}
    probs = compare_devices(ext, sch, xmap)
    if probs:
        raise ExtractError(f"device check of the {what} netlist failed:\n" + "\n".join(probs))
    want = [*c.port_order, *c.inner_nets]
    lack = [n for n in want if n not in names]
    if lack:
        raise ExtractError(f"nets {lack} of the description not found in the {what} netlist")
    if len(set(names.values())) != len(names):
        raise ExtractError(f"two schematic nets map to one {what} net: {names}")
    return {n: names[n] for n in want}


def extract(c: Cell, gds: Path, out: Path, caps: Path, run_dir: Path,
            rc_out: Path | None = None, schematic: Path | None = None) -> dict:
    """Extract the layout ``gds`` of the cell described by ``c`` (its schematic unless
    ``schematic`` is given); writes ``out``, ``caps`` and, with ``rc_out``, the RC netlist."""
    cell = c.name
    schematic = Path(schematic) if schematic else c.schematic
    outs = [out, caps] + ([rc_out] if rc_out else [])
    for p in outs:
        if p.exists():
            p.unlink()
    if run_dir.exists():
        shutil.rmtree(run_dir)
    (run_dir / "c").mkdir(parents=True)
    flat = run_dir / "c" / f"{cell}.gds"
    flatten_gds(gds, cell, flat)
    sch = read_subckt(schematic, cell)

    raw_text, ext = _read_raw(run_magic(flat, cell, run_dir / "c"), cell)
    if ext.res:
        raise ExtractError("the C extraction holds resistors")
    names = check_extracted(ext, sch, c, "C-extracted")
    caps_data = {
        "cell": cell,
        "source": f"Magic {magic_version()} C extraction (ext2spice cthresh 0) of {gds.name}",
        "units": "fF",
        "note": "wiring parasitics only (C elements of the extracted netlist); device "
                "capacitances are in the transistor models",
        "nets": net_caps(ext, names, c.ground),
    }
    jobs = [(raw_text, ext, out, False)]
    if rc_out:
        (run_dir / "rc").mkdir()
        shutil.copy(flat, run_dir / "rc" / flat.name)
        rc_text, rc_ext = _read_raw(run_magic(run_dir / "rc" / flat.name, cell, run_dir / "rc",
                                              rc=True), cell)
        if not rc_ext.res:
            raise ExtractError("the RC extraction holds no resistor")
        check_extracted(collapse_resistors(rc_ext), sch, c, "RC-extracted")
        jobs.append((rc_text, rc_ext, rc_out, True))
    for text, sub, dest, rc in jobs:
        dest.parent.mkdir(parents=True, exist_ok=True)
        tmp = dest.with_name(dest.name + ".tmp")
        write_netlist(text, sch.ports, tmp, cell, gds, rc)
        back = read_subckt(tmp, cell)  # the written netlist must read back as the same circuit
        if (back.ports != sch.ports or len(back.mos) != len(sub.mos)
                or len(back.caps) != len(sub.caps) or len(back.res) != len(sub.res)
                or any(d.w != e.w or d.l != e.l or d.g != e.g for d, e in zip(back.mos, sub.mos))):
            raise ExtractError(f"written netlist {dest.name} does not read back as extracted")
        tmp.replace(dest)
    caps.parent.mkdir(parents=True, exist_ok=True)
    caps.write_text(json.dumps(caps_data, indent=2, sort_keys=True) + "\n")
    return caps_data


def magic_version() -> str:
    try:
        return subprocess.run(["magic", "--version"], capture_output=True, text=True,
                              stdin=subprocess.DEVNULL).stdout.strip() or "?"
    except OSError:
        return "?"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cell", required=True, help="the cell (cells/<cell>/cell.yaml)")
    ap.add_argument("--gds", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--caps", required=True)
    ap.add_argument("--rc-out", default=None, help="also write an RC-extracted netlist here")
    ap.add_argument("--schematic", default=None, help="default: the description's schematic")
    ap.add_argument("--run-dir", default=None)
    a = ap.parse_args(argv)
    out = Path(a.out)
    run_dir = Path(a.run_dir) if a.run_dir else out.parent / f"run_{a.cell}"
    try:
        c = load(a.cell)
        extract(c, Path(a.gds), out, Path(a.caps), run_dir,
                Path(a.rc_out) if a.rc_out else None,
                Path(a.schematic) if a.schematic else None)
    except (ExtractError, NetlistError, DescriptionError, OSError) as e:
        print(f"EXTRACTION FAILED for {a.cell}: {e}", file=sys.stderr)
        return 1
    print(f"extracted {a.cell} -> {out}")
    return 0


def extract_unchecked(gds: Path, cell: str, run_dir: Path) -> Subckt:
    """Magic C extraction of ``gds`` into ``run_dir`` with no check: the circuit as Magic sees
    it (used by the tests to judge damaged layouts with the structure check)."""
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    flat = run_dir / f"{cell}.gds"
    flatten_gds(Path(gds), cell, flat)
    return _read_raw(run_magic(flat, cell, run_dir), cell)[1]


def missing_pre_layout(path: Path) -> list[str]:
    """Device lines of a written netlist that lack ``pre_layout=0``."""
    out = []
    for line in Path(path).read_text().splitlines():
        s = line.strip()
        if s[:1].lower() == "x" and ("sg13_lv_nmos" in s or "sg13_lv_pmos" in s):
            if not re.search(r"(^|\s)pre_layout=0(\s|$)", s):
                out.append(s.split()[0])
    return out


if __name__ == "__main__":
    sys.exit(main())

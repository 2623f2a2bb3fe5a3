"""The slice rows' fixed damage list (tests/cases/slice_faults.yaml): damage a copy, run LVS.

Every fault of the list runs on the longest slice row of every row cell (the row that
slices/longest.py built and judged: ``build/slices/rows_<cell>/<row>.gds`` and its parent
schematic ``<row>.cdl``, which includes the end-cap's schematic and the slice schematic). The
build's files are only read: each fault writes its damaged copies in its own folder and runs
the kit's LVS (signoff.lvs.run_lvs) on the row.

Damage kinds (``damage.kind``):
  none              nothing changed (control: LVS must match)
  remove_tap        ``tap`` n or p: the right end-cap's n-tap (or p-tap) Activ removed from the
                    row (the end-caps are flattened into the row: two such shapes, one each)
  remove_text       ``text``: every text of that string on the TEXT layer (63/0) removed (the
                    ntap1 marker `well` or the ptap1 marker `sub!`)
  remove_substrate  the right end-cap's Substrate (40/0) shape removed
  endcap_param      ``device`` ntap or ptap (the end-cap description's device roles), ``param``
                    w or l, ``delta_nm``: that value changed on the end-cap schematic's line
  endcap_port_swap  ``a``, ``b`` (power, ground, nwell, substrate: the end-cap description's
                    port roles): those two ports exchanged on its .SUBCKT line
  slice_port_swap   ``pair``: ``description`` (the row cell's faults.port_swap pair) or
                    ``bodies`` (the template's two body nets): exchanged on the slice
                    schematic's .SUBCKT line
  slice_param       the first entry of the row cell's faults.size_faults, changed by
                    ``delta_nm`` on the slice schematic's device line
Each fault says ``expect: fail`` or ``expect: pass``. A fault that cannot run (missing input,
a damage that finds nothing to change) has verdict ``error``, never a catch.
"""
from __future__ import annotations

import re
import shutil
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import yaml

from cells.describe import load, slice_name
from pdk.template import NWELL_BODY, SUB_BODY, template
from signoff import kit
from signoff.lvs import run_lvs
from slices.row import row_name


class FaultError(RuntimeError):
    pass


@dataclass
class SliceFault:
    id: str
    cell: str
    damage: dict
    expect: str


@dataclass
class SliceFaultResult:
    fault: SliceFault
    verdict: str      # pass | fail | error
    reason: str


def load_list(path) -> list[dict]:
    d = yaml.safe_load(Path(path).read_text())
    if not isinstance(d, dict) or not isinstance(d.get("faults"), list) or not d["faults"]:
        raise FaultError(f"{path}: no `faults` list")
    for f in d["faults"]:
        if not {"id", "damage", "expect"} <= set(f) or f["expect"] not in ("pass", "fail"):
            raise FaultError(f"{path}: fault entry not understood: {f}")
    return d["faults"]


def expand(entries: list[dict], cells: list[str]) -> list[SliceFault]:
    out = []
    for c in cells:
        for e in entries:
            dmg = e["damage"] if isinstance(e["damage"], dict) else {"kind": e["damage"]}
            out.append(SliceFault(f"{c}.{e['id']}", c, dmg, e["expect"]))
    return out


def _longest(cell: str, build: Path) -> tuple[str, Path, Path]:
    v = kit.read_verdict(build / "slices" / f"{cell}.row.ok")
    if not v.get("n"):
        raise FaultError(f"{cell}: the slice-row verdict names no longest row")
    top = row_name(cell, v["n"])
    d = build / "slices" / f"rows_{cell}"
    gds, cdl = d / f"{top}.gds", d / f"{top}.cdl"
    for p in (gds, cdl):
        if not p.is_file():
            raise FaultError(f"missing {p}")
    return top, gds, cdl


def _includes(cdl_text: str) -> list[str]:
    return re.findall(r"^\.INCLUDE '([^']+)'", cdl_text, re.M)


def _swap_on_subckt(text: str, name: str, a: str, b: str) -> str:
    lines = text.splitlines()
    for i, ln in enumerate(lines):
        t = ln.split()
        if len(t) > 2 and t[0].upper() == ".SUBCKT" and t[1] == name:
            if a not in t[2:] or b not in t[2:]:
                raise FaultError(f".SUBCKT {name} lacks {a} or {b}")
            ia, ib = t.index(a), t.index(b)
            t[ia], t[ib] = t[ib], t[ia]
            lines[i] = " ".join(t)
            return "\n".join(lines) + "\n"
    raise FaultError(f"no .SUBCKT {name}")


def _change_param(text: str, device: str, param: str, delta_nm: int) -> str:
    lines = text.splitlines()
    for i, ln in enumerate(lines):
        t = ln.split()
        if t and t[0] == device:
            for k, tok in enumerate(t):
                m = re.fullmatch(rf"({param})=([0-9.]+)(u|n)", tok, re.I)
                if m:
                    v_nm = float(m.group(2)) * (1000 if m.group(3).lower() == "u" else 1)
                    t[k] = f"{m.group(1)}={(v_nm + delta_nm) / 1000:.3f}u"
                    lines[i] = " ".join(t)
                    return "\n".join(lines) + "\n"
            raise FaultError(f"{device} has no {param}=")
    raise FaultError(f"no device {device}")


def run_fault(f: SliceFault, build: Path, endcap: str, run_dir: Path) -> SliceFaultResult:
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    try:
        top, gds, cdl = _longest(f.cell, build)
        cdl_text = cdl.read_text()
        inc = _includes(cdl_text)
        ec = load(endcap)
        ec_cdl = next(p for p in inc if Path(p).resolve() == Path(ec.schematic).resolve())
        sl_cdl = next(p for p in inc if Path(p).name == f"{slice_name(f.cell)}.cdl")
        kind = f.damage.get("kind")
        new_gds = run_dir / gds.name
        shutil.copy(gds, new_gds)
        new_inc = {}
        if kind == "none":
            pass
        elif kind in ("remove_tap", "remove_substrate", "remove_text"):
            _damage_layout(new_gds, top, f.damage)
        elif kind == "endcap_param":
            dev = ec.devices[f.damage["device"]]
            t = _change_param(Path(ec_cdl).read_text(), dev, f.damage["param"],
                              int(f.damage["delta_nm"]))
            new_inc[ec_cdl] = t
        elif kind == "endcap_port_swap":
            role = {"power": ec.power, "ground": ec.ground, "nwell": ec.nwell_body,
                    "substrate": ec.sub_body}
            t = _swap_on_subckt(Path(ec_cdl).read_text(), endcap, role[f.damage["a"]],
                                role[f.damage["b"]])
            new_inc[ec_cdl] = t
        elif kind == "slice_port_swap":
            c = load(f.cell)
            a, b = (c.faults["port_swap"] if f.damage["pair"] == "description"
                    else (NWELL_BODY, SUB_BODY))
            new_inc[sl_cdl] = _swap_on_subckt(Path(sl_cdl).read_text(), slice_name(f.cell), a, b)
        elif kind == "slice_param":
            sf = load(f.cell).faults["size_faults"][0]
            new_inc[sl_cdl] = _change_param(Path(sl_cdl).read_text(), sf["device"], sf["param"],
                                            int(f.damage["delta_nm"]))
        else:
            raise FaultError(f"damage kind {kind!r} unknown")
        for old, text in new_inc.items():
            if text == Path(old).read_text():
                raise FaultError("the damage changed nothing")
            p = run_dir / Path(old).name
            p.write_text(text)
            cdl_text = cdl_text.replace(f".INCLUDE '{old}'", f".INCLUDE '{p}'")
        new_cdl = run_dir / cdl.name
        new_cdl.write_text(cdl_text)
        res = run_lvs(new_gds, top, new_cdl, run_dir / "lvs")
        if res.log is None:
            return SliceFaultResult(f, "error", f"LVS did not run: {res.reason}")
        return SliceFaultResult(f, "pass" if res.ok else "fail", res.reason)
    except (FaultError, KeyError, StopIteration, OSError, RuntimeError, ValueError) as e:
        return SliceFaultResult(f, "error", f"{type(e).__name__}: {e}")


def _damage_layout(gds: Path, top: str, dmg: dict) -> None:
    t = template()
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(top)
    kind = dmg["kind"]
    if kind == "remove_tap":
        y = t.height if dmg["tap"] == "n" else 0
        li = ly.find_layer(1, 0)
        shapes = [s for s in c.shapes(li).each() if s.bbox().bottom < y < s.bbox().top]
        if len(shapes) != 2:
            raise FaultError(f"{len(shapes)} top-level {dmg['tap']}-tap shapes, want 2")
        c.shapes(li).erase(max(shapes, key=lambda s: s.bbox().left))
    elif kind == "remove_substrate":
        li = ly.find_layer(40, 0)
        shapes = [] if li is None else list(c.shapes(li).each())
        if len(shapes) != 2:
            raise FaultError(f"{len(shapes)} Substrate shapes, want 2")
        c.shapes(li).erase(max(shapes, key=lambda s: s.bbox().left))
    elif kind == "remove_text":
        li = ly.find_layer(63, 0)
        texts = [] if li is None else [s for s in c.shapes(li).each()
                                       if s.is_text() and s.text.string == dmg["text"]]
        if not texts:
            raise FaultError(f"no text {dmg['text']!r} on 63/0")
        for s in texts:
            c.shapes(li).erase(s)
    ly.write(str(gds))

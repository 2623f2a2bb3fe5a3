"""The LVS netlist of the routed block idom_block (its kit DRC and LVS are signoff.drc and
signoff.lvs, run by block/area.mk with their --verdict files build/block/drc.json, lvs.json).

Run (block/area.mk does this)::

    python -m block.signoff cdl --odb 6_final.odb --idom-cdl build/cdl/idom.cdl \
        --out build/block/lvs/idom_block.cdl

The netlist: OpenROAD's ``write_cdl -include_fillers`` of 6_final.odb (the decap cells hold
devices, so they must be in the schematic), followed by the kit's stdcell CDL and the library
CDL (build/cdl/idom.cdl: the hand-written schematic of every cell of cells/list.txt). The old
output is deleted first: a failed step leaves no netlist for LVS.
"""
from __future__ import annotations

import argparse
import shutil
import subprocess
import sys
from pathlib import Path

from cells.describe import cell_names
from signoff import kit

TOP = "idom_block"


def cdl_instances(text: str) -> list[list[str]]:
    """Instance lines (X...) of a CDL text, continuation lines (+) joined, as token lists."""
    out: list[list[str]] = []
    for ln in text.splitlines():
        if ln.startswith("+") and out and out[-1] is not None:
            out[-1].extend(ln[1:].split())
        elif ln.startswith("X"):   # a subcircuit instance line of a CDL
            out.append(ln.split())
        else:
            out.append(None)
    return [t for t in out if t]


def write_block_cdl(odb, idom_cdl, out) -> tuple[bool, str]:
    """Write the block's LVS netlist from the routed database. (ok, reason)."""
    odb, idom_cdl, out = Path(odb).resolve(), Path(idom_cdl).resolve(), Path(out).resolve()
    out.unlink(missing_ok=True)
    try:
        kit_cdl = kit.stdcell_cdl()
    except kit.KitError as e:
        return False, str(e)
    for p, what in ((odb, "routed database"), (idom_cdl, "the library CDL")):
        if not p.is_file():
            return False, f"{what} missing: {p}"
    exe = shutil.which("openroad")
    if not exe:
        return False, "openroad not on PATH"
    run_dir = out.parent
    run_dir.mkdir(parents=True, exist_ok=True)
    top_cdl = run_dir / f"{TOP}_top.cdl"
    if top_cdl.exists():
        top_cdl.unlink()
    tcl = run_dir / "write_cdl.tcl"
    tcl.write_text(f"read_db {{{odb}}}\n"
                   f"write_cdl -include_fillers -masters [list {{{kit_cdl}}} {{{idom_cdl}}}] "
                   f"{{{top_cdl}}}\n")
    proc = subprocess.run([exe, "-no_init", "-exit", str(tcl)], cwd=run_dir,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (run_dir / "write_cdl.out").write_text(proc.stdout)
    if proc.returncode != 0:
        return False, f"openroad write_cdl exit code {proc.returncode}"
    if "[ERROR" in proc.stdout:
        return False, "openroad write_cdl printed an error"
    if not top_cdl.is_file():
        return False, "openroad wrote no CDL"
    text = top_cdl.read_text()
    if f".SUBCKT {TOP} " not in text:
        return False, f"CDL from openroad has no .SUBCKT {TOP}"
    cells = set(cell_names())
    lib_text = idom_cdl.read_text()
    defined = {ln.split()[1] for ln in lib_text.splitlines()
               if len(ln.split()) > 1 and ln.split()[0].upper() == ".SUBCKT"}
    if not cells <= defined:
        return False, f"the library CDL {idom_cdl.name} lacks {sorted(cells - defined)}"
    used = [inst[-1] for inst in cdl_instances(text) if inst[-1] in cells]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text + "\n" + kit_cdl.read_text() + "\n" + lib_text)
    return True, f"wrote {out.name} ({len(used)} instance(s) of the library's cells)"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    c = sub.add_parser("cdl")
    c.add_argument("--odb", required=True)
    c.add_argument("--idom-cdl", required=True)
    c.add_argument("--out", required=True)
    a = ap.parse_args(argv)
    ok, reason = write_block_cdl(a.odb, a.idom_cdl, a.out)
    print(f"CDL {'OK' if ok else 'FAIL'}: {reason}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())

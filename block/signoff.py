"""Sign-off of the routed block idom_block: kit DRC and kit LVS on the flow's 6_final.gds.

Run (block/area.mk does this)::

    python -m block.signoff cdl --odb 6_final.odb --idom-cdl cells/idom_ao32_1/idom_ao32_1.cdl \
        --out build/block/lvs/idom_block.cdl
    python -m block.signoff lvs --gds 6_final.gds --netlist build/block/lvs/idom_block.cdl \
        --run-dir build/block/lvs --out build/block/lvs.json
    python -m block.signoff drc --gds 6_final.gds --run-dir build/block/drc --out build/block/drc.json

The LVS netlist: OpenROAD's ``write_cdl -include_fillers`` of 6_final.odb (the decap cells hold
devices, so they must be in the schematic), followed by the kit's stdcell CDL and our cell's
hand-written CDL. DRC and LVS use signoff.drc.run_drc and signoff.lvs.run_lvs (the kit's
run_drc.py with --no_density; run_lvs.py with --run_mode=deep and strict top ports), whose
verdicts read the reports and logs, never the exit code alone.

Each check writes its JSON verdict to ``--out`` whether it passes or fails (exit 1 on a
failure); ``make`` goes on and ``make check`` (tests/test_block_*.py) asserts the verdicts, as
the signoff area does. A crash writes no verdict, and the tests fail on the missing file.
"""
from __future__ import annotations

import argparse
import json
import shutil
import subprocess
import sys
from pathlib import Path

from signoff import drc as sdrc
from signoff import kit
from signoff import lvs as slvs

TOP = "idom_block"


def cdl_instances(text: str) -> list[list[str]]:
    """Instance lines (X...) of a CDL text, continuation lines (+) joined, as token lists."""
    out: list[list[str]] = []
    for ln in text.splitlines():
        if ln.startswith("+") and out and out[-1] is not None:
            out[-1].extend(ln[1:].split())
        elif ln.startswith("X"):
            out.append(ln.split())
        else:
            out.append(None)
    return [t for t in out if t]


def write_block_cdl(odb, idom_cdl, out, run_dir=None) -> tuple[bool, str]:
    """Write the block's LVS netlist from the routed database. (ok, reason)."""
    odb, idom_cdl, out = Path(odb).resolve(), Path(idom_cdl).resolve(), Path(out).resolve()
    try:
        kit_cdl = kit.stdcell_cdl()
    except kit.KitError as e:
        return False, str(e)
    for p, what in ((odb, "routed database"), (idom_cdl, "our cell's CDL")):
        if not p.is_file():
            return False, f"{what} missing: {p}"
    exe = shutil.which("openroad")
    if not exe:
        return False, "openroad not on PATH"
    run_dir = Path(run_dir).resolve() if run_dir else out.parent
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
    n_ao = sum(1 for inst in cdl_instances(text) if inst[-1] == "idom_ao32_1")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text + "\n" + kit_cdl.read_text() + "\n" + idom_cdl.read_text())
    return True, f"wrote {out.name} ({n_ao} idom_ao32_1 instance(s))"


def _emit(out: Path, verdict: dict) -> int:
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(verdict, indent=1, sort_keys=True) + "\n")
    print(f"{verdict['check'].upper()} {'PASS' if verdict['ok'] else 'FAIL'} {TOP}: {verdict['reason']}")
    return 0 if verdict["ok"] else 1


def block_lvs(gds, netlist, run_dir) -> dict:
    res = slvs.run_lvs(gds, TOP, netlist, run_dir)
    return {"check": "lvs", "ok": res.ok, "reason": res.reason, "gds": str(gds),
            "netlist": str(netlist), "returncode": res.returncode,
            "log": str(res.log) if res.log else None, "mode": "deep, strict top ports"}


def block_drc(gds, run_dir) -> dict:
    res = sdrc.run_drc(gds, TOP, run_dir)
    return {"check": "drc", "ok": res.ok, "reason": res.reason, "gds": str(gds),
            "items": res.items, "categories": len(res.categories),
            "returncode": res.returncode, "lyrdb": str(res.lyrdb) if res.lyrdb else None,
            "options": "--no_density (block, not a chip)"}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    c = sub.add_parser("cdl")
    c.add_argument("--odb", required=True)
    c.add_argument("--idom-cdl", required=True)
    c.add_argument("--out", required=True)
    lv = sub.add_parser("lvs")
    lv.add_argument("--gds", required=True)
    lv.add_argument("--netlist", required=True)
    lv.add_argument("--run-dir", required=True)
    lv.add_argument("--out", required=True)
    dr = sub.add_parser("drc")
    dr.add_argument("--gds", required=True)
    dr.add_argument("--run-dir", required=True)
    dr.add_argument("--out", required=True)
    a = ap.parse_args(argv)
    if a.cmd == "cdl":
        ok, reason = write_block_cdl(a.odb, a.idom_cdl, a.out)
        print(f"CDL {'OK' if ok else 'FAIL'}: {reason}")
        return 0 if ok else 1
    if a.cmd == "lvs":
        return _emit(a.out, block_lvs(a.gds, a.netlist, a.run_dir))
    return _emit(a.out, block_drc(a.gds, a.run_dir))


if __name__ == "__main__":
    sys.exit(main())

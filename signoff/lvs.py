"""LVS gate: the kit's KLayout LVS deck, layout against a hand-written schematic.

API (stable; other areas call it)::

    run_lvs(gds, topcell, netlist, run_dir) -> LvsResult
    judge_lvs(run_dir, gds_stem, returncode) -> LvsResult   # verdict of an existing run

``LvsResult`` fields: ``ok`` (bool, True only when the netlists match), ``reason`` (str),
``log`` (Path or None, ``<run_dir>/<gds stem>.log``), ``returncode`` (int or None), ``run_dir``.

The run: ``$PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py --layout=GDS
--netlist=NETLIST --topcell=TOP --run_dir=RUN_DIR --run_mode=deep`` and no other option: the
script's option that ignores a top-port mismatch is never given (the strict top-port check stays
on); the command line is written to ``<run_dir>/run_lvs.stdout``. The netlist is a hand-written schematic
(for a cell: cells/<cell>/<cell>.cdl), never one extracted from the layout.

Verdict: run_lvs.py exits 0 on every mismatch and its summary says PASS even after a crash, so
the verdict is: exit code 0 AND the log ``<run_dir>/<gds stem>.log`` holds the line
``Congratulations! Netlists match.`` AND the log holds no "Netlists don't match" and no
``ERROR`` line. A missing GDS, netlist, tool or log fails.
"""
from __future__ import annotations

import argparse
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from signoff import kit

MATCH_LINE = "Congratulations! Netlists match."
# the only options given to run_lvs.py (a test reads them back from every run folder)
OPTIONS = ("--layout", "--netlist", "--topcell", "--run_dir", "--run_mode")


@dataclass
class LvsResult:
    ok: bool
    reason: str
    log: Path | None = None
    returncode: int | None = None
    run_dir: Path | None = None

    def __bool__(self) -> bool:
        raise TypeError("use LvsResult.ok")


def judge_lvs(run_dir, gds_stem: str, returncode: int | None) -> LvsResult:
    """Verdict of the LVS outputs already in ``run_dir`` (see module docstring)."""
    run_dir = Path(run_dir)
    log = run_dir / f"{gds_stem}.log"
    res = LvsResult(ok=False, reason="", log=None, returncode=returncode, run_dir=run_dir)
    if not log.is_file():
        res.reason = f"LVS log missing: {log.name}"
        return res
    res.log = log
    text = log.read_text(errors="replace")
    lines = text.splitlines()
    problems = []
    if returncode != 0:
        problems.append(f"run_lvs.py exit code {returncode}")
    if not any(MATCH_LINE in ln for ln in lines):
        problems.append(f"log has no '{MATCH_LINE}' line")
    if "Netlists don't match" in text:
        problems.append("log says Netlists don't match")
    errs = [ln.strip() for ln in lines if "ERROR" in ln]
    if errs:
        problems.append(f"log has {len(errs)} ERROR line(s): {errs[0]}")
    if problems:
        res.reason = "; ".join(problems)
    else:
        res.ok = True
        res.reason = "netlists match"
    return res


def _clear_outputs(run_dir: Path, stem: str) -> None:
    for pat in (f"{stem}.log", f"{stem}.lvsdb", f"{stem}_extracted.cir", "lvs_run_*.log",
                "run_lvs.stdout"):
        for p in run_dir.glob(pat):
            p.unlink()


def run_lvs(gds, topcell: str, netlist, run_dir) -> LvsResult:
    """Run the kit's LVS (deep mode, strict top ports) of ``gds``/``topcell`` against ``netlist``.

    Returns an LvsResult (fields: ok, reason, log, returncode, run_dir). Never raises for a
    problem of the run: a missing input, tool or log gives ok=False with the reason.
    The command takes no other option (see OPTIONS): the top-port check stays strict.
    """
    gds = Path(gds).resolve()
    netlist = Path(netlist).resolve()
    run_dir = Path(run_dir).resolve()
    if not gds.is_file():
        return LvsResult(ok=False, reason=f"GDS missing: {gds}", run_dir=run_dir)
    if not netlist.is_file():
        return LvsResult(ok=False, reason=f"netlist missing: {netlist}", run_dir=run_dir)
    try:
        exe = kit.python_exe()
        script = kit.run_lvs_script()
    except kit.KitError as e:
        return LvsResult(ok=False, reason=str(e), run_dir=run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    _clear_outputs(run_dir, gds.stem)
    cmd = [exe, str(script), f"--layout={gds}", f"--netlist={netlist}", f"--topcell={topcell}",
           f"--run_dir={run_dir}", "--run_mode=deep"]
    with open(run_dir / "run_lvs.stdout", "w") as out:
        out.write("# " + " ".join(cmd) + "\n")
        out.flush()
        try:
            rc = subprocess.run(cmd, cwd=run_dir, stdout=out, stderr=subprocess.STDOUT).returncode
        except OSError as e:
            return LvsResult(ok=False, reason=f"cannot start run_lvs.py: {e}", run_dir=run_dir)
    return judge_lvs(run_dir, gds.stem, rc)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("topcell")
    ap.add_argument("netlist")
    ap.add_argument("run_dir")
    ap.add_argument("--verdict", help="write the verdict as JSON to this file")
    a = ap.parse_args(argv)
    res = run_lvs(a.gds, a.topcell, a.netlist, a.run_dir)
    line = f"LVS {'PASS' if res.ok else 'FAIL'} {a.topcell}: {res.reason}"
    print(line)
    if a.verdict:
        kit.write_verdict(a.verdict, "lvs", a.topcell, res.ok, res.reason, returncode=res.returncode,
                          run_dir=str(res.run_dir), gds=str(Path(a.gds).resolve()), gds_stem=Path(a.gds).stem, netlist=str(a.netlist))
    return 0 if res.ok else 1


if __name__ == "__main__":
    sys.exit(main())

"""Function of a row cell's slice form after extraction, at the typ and slow corners.

    python -m slices.function CELL --endcap ENDCAP --slice-gds G --endcap-gds G --slice-cdl C
                              --netlist N --caps J --run-dir D --report R
    python -m slices.function CELL --check NETLIST --run-dir D --report R

The first form does all three steps below; the second runs step 3 alone on a netlist that
exists (a planted or damaged copy in the tests).

 1. Layout: one slice of the cell between two end-caps, [end-cap, slice, end-cap flipped],
    placed by slices.row.build_row (n = 1, top cell named after the cell). Every text of the
    parent is then deleted (the parent's S<k>_<pin> labels, its two rail labels and the
    end-caps' flattened texts: their rail labels and the LVS marker texts of the taps) and the
    slice is flattened into it, so the only labels left are the slice's own pin labels. The
    file is <run dir>/<cell>_slice1.gds (top cell = the cell's name, one flat cell).
 2. Extraction: extract.magic_extract.extract, the row form's procedure (Magic C extraction,
    ``cthresh 0``, ports in the schematic's order, ``pre_layout=0`` on every device), with its
    checks of ports, devices (type, gate, W, L) and domino structure against the cell's
    hand-written row-form schematic cells/<cell>/<cell>.cdl (bodies on the supplies). Magic
    does not know the kit's ntap1 / ptap1 devices: in its extraction the end-caps' n-tap simply
    joins the NWell (the slice's PMOS bodies) to the power rail and the p-tap the substrate
    (the NMOS bodies) to the ground rail, so the extracted slice is the row-form circuit and is
    compared with that schematic; the taps as devices are the slice-row gate's business
    (slices/longest.py, kit LVS). Only the C netlist is made (no ``extresist`` run).
    Outputs: the netlist (--netlist) and the per-net capacitance file (--caps). A failed
    extraction leaves no netlist and fails the check.
 3. Function: char.benches.Bench.function_run (the characterisation's function bench: one
    clocked cycle per function pattern of the description, 10 fF on every output, every output
    sampled 50 ps before the end of each precharge and each evaluation) in both of its modes,
    inputs set during precharge (``pre``) and inputs rising 0.2 ns into evaluation
    (``eval``), at each corner of CORNERS (char/corners.py: typ_1p20V_25C mos_tt 1.20 V 25 C,
    slow_1p08V_125C mos_ss 1.08 V 125 C): 4 ngspice runs a cell, each ngspice with one thread,
    run by a pool of min(4, cores) threads (char.scheduler.cores: IDOM_JOBS may lower it), one
    run per thread. The netlist is loaded by char.netlist.load_extracted. Expected values come
    from the description's function (Cell.evaluate_all: clock low and high); the patterns are
    Cell.function_patterns(), each of which must keep the input rules (at most one high of each
    at_most_one_high group; every dual-rail pair complementary), and every output must be
    expected both 1 and 0 in evaluation over them. A sample is a 1 above 0.8 VDD and a 0 below
    0.2 VDD (the rule of char.function.compare, which is also run: both must find no miss).

Report (--report): header lines, then one line a sample:

    PASS|FAIL <corner> <mode> <pattern> <output> <phase> expected <0|1> measured <V>

(<mode>: pre or eval, as above; <pattern>: the input bits in the description's input order;
<phase>: pre or eval, the clock low or high), a line ``CORNER <corner> PASS|FAIL`` per corner,
and a last line ``RESULT PASS`` or ``RESULT FAIL``. Anything that cannot run (no layout, a
failed extraction, a missing or unreadable netlist, an ngspice error, a missing measurement)
is an ``ERROR`` line and gives RESULT FAIL, never a skip. Exit status 0 only on RESULT PASS.
"""
from __future__ import annotations

import argparse
import hashlib
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from cells.describe import Cell, DescriptionError, load
from char.benches import Bench
from char.corners import get as get_corner
from char.function import compare
from char.netlist import NetlistError as DutError
from char.netlist import load_extracted
from char.scheduler import cores
from extract import magic_extract as mx
from extract.netlist import NetlistError
from slices.row import SliceError, build_row

CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
MODES = ("pre", "eval")
PHASES = ("pre", "eval")
HIGH, LOW = 0.8, 0.2      # fractions of VDD: the levels of char.function.compare


class FunctionCheckError(RuntimeError):
    pass


# ------------------------------------------------------------------------------ 1. layout
def build_layout(cell: str, endcap: str, slice_gds, endcap_gds, slice_cdl_file,
                 out_dir) -> Path:
    """One slice between two end-caps, flat, the slice's pin labels its only texts."""
    import klayout.db as db
    from cells.describe import slice_name
    from signoff.array import LABEL_LAYER, _labels

    out_dir = Path(out_dir)
    for p in (slice_gds, endcap_gds, slice_cdl_file):
        if not Path(p).is_file():
            raise FunctionCheckError(f"input missing: {p}")
    gds, parent_cdl = build_row(cell, 1, endcap, slice_gds, endcap_gds, slice_cdl_file,
                                out_dir, top=cell)
    parent_cdl.unlink()      # the row's parent schematic: not used here (no LVS)
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    sc = ly.cell(slice_name(cell))
    if top is None or sc is None:
        raise FunctionCheckError(f"{gds}: cells {cell} and {slice_name(cell)} expected")
    want = _labels(ly, sc)
    insts = [i for i in top.each_inst()]
    if len(insts) != 1 or insts[0].cell_index != sc.cell_index():
        raise FunctionCheckError(f"{gds}: the top cell should hold one slice instance "
                                 f"(the end-caps flattened), not {len(insts)} instances")
    tr = insts[0].trans
    want = {n: tr * p for n, p in want.items()}
    for li in ly.layer_indexes():
        texts = [s for s in top.shapes(li).each() if s.is_text()]
        for s in texts:
            top.shapes(li).erase(s)
    top.flatten(-1, True)
    for c in list(ly.top_cells()):
        if c.cell_index() != top.cell_index():
            c.prune_cell()
    got = {}
    for li in ly.layer_indexes():
        for s in top.shapes(li).each():
            if s.is_text():
                got.setdefault(s.text.string, []).append((ly.get_info(li).to_s(),
                                                          db.Point(s.text.x, s.text.y)))
    layer = db.LayerInfo(*LABEL_LAYER).to_s()
    if sorted(got) != sorted(want) or any(len(v) != 1 or v[0] != (layer, want[n])
                                          for n, v in got.items()):
        raise FunctionCheckError(f"labels of the flat layout {sorted(got)} are not the slice's "
                                 f"own pin labels {sorted(want)}")
    out = out_dir / f"{cell}_slice1.gds"
    ly.write(str(out))
    gds.unlink()
    return out


# ------------------------------------------------------------------------------ 2. extraction
def extract_layout(c: Cell, gds: Path, netlist: Path, caps: Path, run_dir: Path) -> dict:
    """Magic C extraction with the row form's checks (extract.magic_extract.extract) against
    the row form's schematic."""
    return mx.extract(c, gds, netlist, caps, run_dir)


# ------------------------------------------------------------------------------ 3. function
class _Bench(Bench):
    """The characterisation bench with its run folders under this check's run folder:
    spice.run_deck joins the tag to its run root, and a path joined to an absolute path is
    that absolute path (pathlib), so run_dir/<corner>/func_<mode> is used."""

    def __init__(self, cell, dut, corner, run_dir: Path):
        super().__init__(cell, dut, corner)
        self.run_dir = Path(run_dir).resolve()

    def tag(self, what: str) -> str:
        return str(self.run_dir / self.k.name / what)


def expected(c: Cell) -> dict[int, dict[str, dict[str, int]]]:
    """{pattern: {output: {"pre": clock low, "eval": clock high}}} from the description."""
    return {k: {o: {"pre": c.evaluate_all(k, 0)[o], "eval": c.evaluate_all(k, 1)[o]}
                for o in c.outputs} for k in c.function_patterns()}


def pattern_problems(c: Cell) -> list[str]:
    """Why the description's function patterns cannot show the function (empty when none)."""
    pats = c.function_patterns()
    bad = []
    if not pats:
        bad.append("the description gives no function pattern")
    for k in pats:
        if not c.legal(k):
            bad.append(f"pattern {c.pattern_name(k)} breaks the input rules")
        elif not c.complete(k):
            bad.append(f"pattern {c.pattern_name(k)} leaves a dual-rail pair incomplete")
    exp = expected(c)
    for o in c.outputs:
        vals = {exp[k][o]["eval"] for k in pats}
        if vals != {0, 1}:
            bad.append(f"{o} is expected only {sorted(vals)} in evaluation over the patterns")
        if any(exp[k][o]["pre"] for k in pats):
            bad.append(f"{o} is expected high with the clock low")
    return bad


def one_line(e: BaseException) -> str:
    """An exception as one report line (ngspice's messages span several lines)."""
    return f"{type(e).__name__}: " + " | ".join(x.strip() for x in str(e).splitlines()
                                               if x.strip())


def level(v: float, vdd: float) -> int | None:
    return 1 if v > HIGH * vdd else 0 if v < LOW * vdd else None


def simulate(c: Cell, netlist: Path, run_dir: Path, corners=CORNERS, jobs: int | None = None):
    """{(corner, mode): samples or the exception that stopped the run}."""
    dut = load_extracted(netlist, c)
    ks = [get_corner(n) for n in corners]
    tasks = [(k, m) for k in ks for m in MODES]
    workers = max(1, min(len(tasks), jobs or cores()))

    def one(km):
        k, m = km
        try:
            return _Bench(c, dut, k, run_dir).function_run(m)
        except Exception as e:  # noqa: BLE001 - any failure of a run is reported, never skipped
            return e
    with ThreadPoolExecutor(max_workers=workers) as ex:
        res = list(ex.map(one, tasks))
    return {(k.name, m): r for (k, m), r in zip(tasks, res)}


def check(c: Cell, netlist: Path, run_dir: Path, corners=CORNERS,
          jobs: int | None = None) -> tuple[bool, list[str]]:
    """Run the function check of ``netlist``; (passed, report lines without RESULT)."""
    netlist = Path(netlist)
    lines = [f"NETLIST {netlist}" + (f" sha256 {hashlib.sha256(netlist.read_bytes()).hexdigest()}"
                                      if netlist.is_file() else " (missing)")]
    pats = c.function_patterns()
    lines.append(f"PATTERNS {len(pats)} " + " ".join(c.pattern_name(k) for k in pats))
    lines.append(f"INPUTS {' '.join(c.inputs)}  OUTPUTS {' '.join(c.outputs)}  "
                 f"MODES {' '.join(MODES)}")
    ok = True
    probs = pattern_problems(c)
    if probs:
        return False, lines + [f"ERROR patterns: {p}" for p in probs]
    for n in corners:
        k = get_corner(n)
        lines.append(f"CORNER_DEF {k.name} {k.section} {k.vdd:.2f} V {k.temp:g} C")
    try:
        runs = simulate(c, netlist, run_dir, corners, jobs)
    except (DutError, OSError, ValueError, KeyError) as e:
        return False, lines + [f"ERROR netlist {netlist}: {one_line(e)}"]
    exp = expected(c)
    for n in corners:
        k = get_corner(n)
        c_ok = True
        for m in MODES:
            sim = runs[(n, m)]
            if isinstance(sim, Exception):
                lines.append(f"ERROR {n} {m}: {one_line(sim)}")
                c_ok = False
                continue
            for p in pats:
                for o in c.outputs:
                    for ph in PHASES:
                        want = exp[p][o][ph]
                        try:
                            v = sim[p][o][ph]
                        except KeyError:
                            lines.append(f"ERROR {n} {m} {c.pattern_name(p)} {o} {ph}: "
                                         f"measurement missing")
                            c_ok = False
                            continue
                        good = level(v, k.vdd) == want
                        c_ok &= good
                        lines.append(f"{'PASS' if good else 'FAIL'} {n} {m} {c.pattern_name(p)} "
                                     f"{o} {ph} expected {want} measured {v:.4f}")
            miss = compare(c, sim, exp, k.vdd)
            for x in miss:
                lines.append(f"MISMATCH {n} {m}: {x}")
            c_ok &= not miss
        lines.append(f"CORNER {n} {'PASS' if c_ok else 'FAIL'}")
        ok &= c_ok
    return ok, lines


def judge_report(text: str, c: Cell, corners=CORNERS) -> list[str]:
    """Problems of a written report (empty when it passes in full): its last line is
    ``RESULT PASS``, it holds no ERROR, FAIL or MISMATCH line, a ``CORNER <corner> PASS`` line
    for every corner, and exactly one passing sample for every corner, mode, function pattern,
    output and phase, with the description's expected value."""
    lines = text.splitlines()
    bad = []
    if not lines or lines[-1].strip() != "RESULT PASS":
        bad.append(f"last line is {lines[-1].strip() if lines else None!r}, not 'RESULT PASS'")
    exp = expected(c)
    want = {(n, m, c.pattern_name(p), o, ph): exp[p][o][ph] for n in corners for m in MODES
            for p in c.function_patterns() for o in c.outputs for ph in PHASES}
    seen: dict = {}
    for ln in lines:
        t = ln.split()
        if not t:
            continue
        if t[0] in ("ERROR", "MISMATCH") or (t[0] == "CORNER" and t[-1] != "PASS"):
            bad.append(ln)
        elif t[0] in ("PASS", "FAIL"):
            if len(t) != 10 or t[6] != "expected" or t[8] != "measured":
                bad.append(f"sample line not understood: {ln!r}")
                continue
            key = tuple(t[1:6])
            if t[0] == "FAIL":
                bad.append(ln)
            if key in seen:
                bad.append(f"sample {key} given twice")
            seen[key] = int(t[7]) if t[7] in ("0", "1") else None
    for n in corners:
        if f"CORNER {n} PASS" not in (ln.strip() for ln in lines):
            bad.append(f"no line 'CORNER {n} PASS'")
    lack = [k for k in want if k not in seen]
    if lack:
        bad.append(f"{len(lack)} samples missing, e.g. {lack[0]}")
    extra = [k for k in seen if k not in want]
    if extra:
        bad.append(f"{len(extra)} samples not asked for, e.g. {extra[0]}")
    wrong = [k for k in want if k in seen and seen[k] != want[k]]
    if wrong:
        bad.append(f"{len(wrong)} samples expect other values than the description, e.g. "
                   f"{wrong[0]}")
    return bad


def header(c: Cell) -> list[str]:
    return [f"# function of the slice form of {c.name} after extraction: one slice between "
            f"two end-caps, Magic C extraction, char.benches function bench "
            f"(slices/function.py)",
            f"CELL {c.name}"]


def write_report(path: Path, lines: list[str], ok: bool) -> None:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text("\n".join(lines + [f"RESULT {'PASS' if ok else 'FAIL'}"]) + "\n")
    tmp.replace(path)


def run(cell: str, report: Path, run_dir: Path, netlist: Path, *, caps: Path | None = None,
        endcap: str | None = None, slice_gds=None, endcap_gds=None, slice_cdl_file=None,
        extract: bool = True, corners=CORNERS, jobs: int | None = None) -> bool:
    """The whole check of one cell; writes ``report`` (pass or fail) and returns the verdict.
    With ``extract`` the layout is drawn and extracted into ``netlist`` (an old one is deleted
    first); without, ``netlist`` is checked as it is."""
    report, run_dir, netlist = Path(report), Path(run_dir), Path(netlist)
    if report.exists():
        report.unlink()
    lines: list[str] = []
    try:
        c = load(cell)
    except DescriptionError as e:
        write_report(report, [f"CELL {cell}", f"ERROR description: {one_line(e)}"], False)
        return False
    lines = header(c)
    if run_dir.exists():
        import shutil
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    if extract:
        for p in (netlist, caps):
            if p is not None and Path(p).exists():
                Path(p).unlink()
        try:
            gds = build_layout(cell, endcap, slice_gds, endcap_gds, slice_cdl_file, run_dir)
            lines.append(f"LAYOUT {gds} (one slice between two {endcap}, flat, slice pin "
                         f"labels only)")
            extract_layout(c, gds, netlist, Path(caps) if caps else run_dir / "caps.json",
                           run_dir / "extract")
            lines.append(f"EXTRACTION Magic {mx.magic_version()}: ports, devices and "
                         f"structure match {c.schematic.name}")
        except (FunctionCheckError, SliceError, mx.ExtractError, NetlistError, OSError,
                ValueError) as e:
            write_report(report, lines + [f"ERROR extraction: {one_line(e)}"], False)
            return False
    ok, body = check(c, netlist, run_dir / "spice", corners, jobs)
    write_report(report, lines + body, ok)
    return ok


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cell")
    ap.add_argument("--check", metavar="NETLIST", help="check this netlist only (no layout, "
                                                        "no extraction)")
    ap.add_argument("--endcap")
    ap.add_argument("--slice-gds")
    ap.add_argument("--endcap-gds")
    ap.add_argument("--slice-cdl")
    ap.add_argument("--netlist", help="the extracted netlist to write")
    ap.add_argument("--caps", help="the capacitance file to write")
    ap.add_argument("--run-dir", required=True)
    ap.add_argument("--report", required=True)
    a = ap.parse_args(argv)
    if not a.check:
        need = {"--endcap": a.endcap, "--slice-gds": a.slice_gds, "--endcap-gds": a.endcap_gds,
                "--slice-cdl": a.slice_cdl, "--netlist": a.netlist, "--caps": a.caps}
        lack = [k for k, v in need.items() if not v]
        if lack:
            ap.error(f"without --check, {lack} are needed")
    try:
        if a.check:
            ok = run(a.cell, a.report, a.run_dir, a.check, extract=False)
        else:
            ok = run(a.cell, a.report, a.run_dir, a.netlist, caps=a.caps, endcap=a.endcap,
                     slice_gds=a.slice_gds, endcap_gds=a.endcap_gds,
                     slice_cdl_file=a.slice_cdl)
    except Exception as e:  # a crash is a failed check with its reason, never no report
        write_report(Path(a.report), [f"CELL {a.cell}",
                                      f"ERROR crash: {one_line(e)}"], False)
        ok = False
    last = Path(a.report).read_text().splitlines()[-1] if Path(a.report).is_file() else "?"
    print(f"SLICE FUNCTION {a.cell}: {last} ({a.report})")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())

"""DRC gate: the kit's KLayout DRC deck on one layout, with a verdict read from its outputs.

API (stable; other areas call it)::

    run_drc(gds, topcell, run_dir) -> DrcResult
    judge_drc(run_dir, gds_stem, topcell, returncode) -> DrcResult   # verdict of an existing run

``DrcResult`` fields: ``ok`` (bool, True only on a clean verdict), ``reason`` (str, why it is not
ok, or a one-line summary when ok), ``items`` (dict rule name -> number of violations),
``categories`` (set of rule names that the report lists), ``lyrdb`` (Path or None),
``returncode`` (int or None), ``run_dir`` (Path).

The run: ``$PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=GDS
--topcell=TOP --run_dir=RUN_DIR --no_density --mp=1 --density_thr=1``. The full rule set runs
(main deck plus the sg13g2_maximal deck; ``--disable_extra_rules`` is not passed). ``--mp=1``
keeps the single-process path, where a crashing rule deck stops the run with an error instead
of being merged away; ``--density_thr=1`` sets KLayout's tiling threads to one.

Clean verdict = all of:
  * the GDS exists and the kit script and its Python exist;
  * run_drc.py exited 0;
  * ``<run_dir>/<stem>_<topcell>_full.lyrdb`` parses as a KLayout report database whose
    ``<top-cell>`` is TOP, with zero ``<item>`` elements; every element is one we know;
  * every category in ``signoff/drc_expected_categories.txt`` (taken from a clean run) is in
    the report's ``<categories>``: a crashed or partial run lists fewer and fails;
  * the main deck's log and the maximal deck's log end with their "completed" lines, and the
    driver log has its "Check Passed" and "Total DRC Run time" lines and no ERROR line.
Anything that cannot be read or parsed fails with a reason.
"""
from __future__ import annotations

import argparse
import re
import subprocess
import sys
import xml.etree.ElementTree as ET
from dataclasses import dataclass, field
from pathlib import Path

from signoff import kit

EXPECTED_CATEGORIES_FILE = Path(__file__).resolve().parent / "drc_expected_categories.txt"

MAIN_DONE = "KLayout DRC run for tables 'main' completed in"
MAX_DONE = "KLayout DRC run for maximum ruleSet completed in"
DRIVER_PASSED = "KLayout DRC Check Passed"
DRIVER_DONE = "Total DRC Run time"

# Elements of a KLayout report database that we know how to read. Anything else is unparsed.
_ROOT_CHILDREN = {"description", "original-file", "generator", "top-cell", "tags", "categories",
                  "cells", "items"}
_ITEM_CHILDREN = {"tags", "category", "cell", "visited", "multiplicity", "comment", "image",
                  "values"}
_CAT_RE = re.compile(r"^'([^']+)'$|^([A-Za-z0-9_.$:+-]+)$")


@dataclass
class DrcResult:
    ok: bool
    reason: str
    items: dict = field(default_factory=dict)
    categories: set = field(default_factory=set)
    lyrdb: Path | None = None
    returncode: int | None = None
    run_dir: Path | None = None

    def __bool__(self) -> bool:  # a result is never used as a truth value by mistake
        raise TypeError("use DrcResult.ok")


class ParseError(ValueError):
    pass


def read_expected_categories(path: Path = EXPECTED_CATEGORIES_FILE) -> set[str]:
    """Rule names (one a line, '#' comments) that every complete run lists."""
    if not Path(path).is_file():
        raise ParseError(f"expected-categories file missing: {path}")
    names = set()
    for n, line in enumerate(Path(path).read_text().splitlines(), 1):
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        if not _CAT_RE.match(s) or s.startswith("'"):
            raise ParseError(f"{path}:{n}: not a rule name: {line!r}")
        names.add(s)
    if not names:
        raise ParseError(f"expected-categories file lists no rule: {path}")
    return names


def _cat_name(text: str | None, where: str) -> str:
    m = _CAT_RE.match((text or "").strip())
    if not m:
        raise ParseError(f"unparsed category {text!r} in {where}")
    return m.group(1) or m.group(2)


def _collect_categories(elem: ET.Element, prefix: str, out: set[str]) -> None:
    for cat in elem:
        if cat.tag != "category":
            raise ParseError(f"unexpected <{cat.tag}> inside <categories>")
        name_el = cat.find("name")
        if name_el is None or not (name_el.text or "").strip():
            raise ParseError("a <category> without <name>")
        name = prefix + name_el.text.strip()
        out.add(name)
        sub = cat.find("categories")
        if sub is not None:
            _collect_categories(sub, name + ".", out)


def parse_lyrdb(path: Path) -> tuple[str, set[str], dict[str, int]]:
    """(top cell, category names, items per category) of a KLayout .lyrdb; ParseError if unreadable."""
    try:
        root = ET.parse(path).getroot()
    except (ET.ParseError, OSError) as e:
        raise ParseError(f"report database unreadable: {path}: {e}") from e
    if root.tag != "report-database":
        raise ParseError(f"root element is <{root.tag}>, not <report-database>")
    for child in root:
        if child.tag not in _ROOT_CHILDREN:
            raise ParseError(f"unexpected element <{child.tag}> in report database")
    top = root.find("top-cell")
    cats_el = root.find("categories")
    items_el = root.find("items")
    if top is None or cats_el is None or items_el is None:
        raise ParseError("report database lacks <top-cell>, <categories> or <items>")
    cats: set[str] = set()
    _collect_categories(cats_el, "", cats)
    items: dict[str, int] = {}
    for it in items_el:
        if it.tag != "item":
            raise ParseError(f"unexpected <{it.tag}> inside <items>")
        for c in it:
            if c.tag not in _ITEM_CHILDREN:
                raise ParseError(f"unexpected <{c.tag}> inside <item>")
        cat = it.find("category")
        if cat is None:
            raise ParseError("an <item> without <category>")
        name = _cat_name(cat.text, "<item>")
        if name not in cats:
            raise ParseError(f"item of category {name!r} that <categories> does not list")
        mult_el = it.find("multiplicity")
        mult = 1
        if mult_el is not None and (mult_el.text or "").strip():
            try:
                mult = int(mult_el.text.strip())
            except ValueError as e:
                raise ParseError(f"unparsed multiplicity {mult_el.text!r}") from e
            if mult < 1:
                raise ParseError(f"multiplicity {mult} < 1")
        items[name] = items.get(name, 0) + mult
    return (top.text or "").strip(), cats, items


def judge_drc(run_dir, gds_stem: str, topcell: str, returncode: int | None,
              expected: set[str] | None = None) -> DrcResult:
    """Verdict of the DRC outputs already in ``run_dir`` (see module docstring)."""
    run_dir = Path(run_dir)
    res = DrcResult(ok=False, reason="", returncode=returncode, run_dir=run_dir)
    lyrdb = run_dir / f"{gds_stem}_{topcell}_full.lyrdb"
    try:
        if expected is None:
            expected = read_expected_categories()
        if not lyrdb.is_file():
            raise ParseError(f"report database missing: {lyrdb.name}")
        res.lyrdb = lyrdb
        top, cats, items = parse_lyrdb(lyrdb)
        res.categories, res.items = cats, items
        problems = []
        if returncode != 0:
            problems.append(f"run_drc.py exit code {returncode}")
        if top != topcell:
            problems.append(f"report is for top cell {top!r}, not {topcell!r}")
        if items:
            n = sum(items.values())
            listed = ", ".join(f"{k}:{v}" for k, v in sorted(items.items()))
            problems.append(f"{n} violation(s): {listed}")
        missing = sorted(expected - cats)
        if missing:
            problems.append(f"{len(missing)} expected rule categories absent (partial run?): "
                            + ", ".join(missing[:10]) + (" ..." if len(missing) > 10 else ""))
        logs = {"main deck": (run_dir / f"{gds_stem}_{topcell}_main.log", MAIN_DONE),
                "maximal deck": (run_dir / f"{gds_stem}_{topcell}_sg13g2_maximal.log", MAX_DONE)}
        for what, (path, done) in logs.items():
            if not path.is_file():
                problems.append(f"{what} log missing: {path.name}")
            elif done not in path.read_text(errors="replace"):
                problems.append(f"{what} log has no completion line")
        drivers = sorted(run_dir.glob("drc_run_*.log"))
        if len(drivers) != 1:
            problems.append(f"expected one driver log drc_run_*.log, found {len(drivers)}")
        else:
            dlog = drivers[0].read_text(errors="replace")
            if DRIVER_DONE not in dlog:
                problems.append("driver log has no 'Total DRC Run time' line")
            if DRIVER_PASSED not in dlog:
                problems.append("driver log has no 'Check Passed' line")
            errs = [ln for ln in dlog.splitlines() if "| ERROR" in ln]
            if errs:
                problems.append(f"driver log has {len(errs)} ERROR line(s): {errs[0].strip()}")
        if problems:
            res.reason = "; ".join(problems)
        else:
            res.ok = True
            res.reason = f"clean: 0 items, {len(cats)} rule categories ran"
    except (ParseError, kit.KitError, OSError) as e:
        res.ok = False
        res.reason = str(e)
    return res


def _clear_outputs(run_dir: Path, stem: str, topcell: str) -> None:
    """Remove outputs of an earlier run in run_dir, so that a stale report is never read."""
    for pat in (f"{stem}_{topcell}_*.lyrdb", f"{stem}_{topcell}_*.log", "drc_run_*.log",
                "run_drc.stdout"):
        for p in run_dir.glob(pat):
            p.unlink()


def run_drc(gds, topcell: str, run_dir, expected: set[str] | None = None) -> DrcResult:
    """Run the kit's DRC (full rule set, no density) on ``gds``/``topcell`` in ``run_dir``.

    Returns a DrcResult (fields: ok, reason, items, categories, lyrdb, returncode, run_dir).
    Never raises for a problem of the run: a missing GDS, tool or output gives ok=False with
    the reason. ``expected`` overrides the committed expected-category list (tests only).
    """
    gds = Path(gds).resolve()
    run_dir = Path(run_dir).resolve()
    if not gds.is_file():
        return DrcResult(ok=False, reason=f"GDS missing: {gds}", run_dir=run_dir)
    try:
        exe = kit.python_exe()
        script = kit.run_drc_script()
    except kit.KitError as e:
        return DrcResult(ok=False, reason=str(e), run_dir=run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    _clear_outputs(run_dir, gds.stem, topcell)
    cmd = [exe, str(script), f"--path={gds}", f"--topcell={topcell}", f"--run_dir={run_dir}",
           "--no_density", "--mp=1", "--density_thr=1"]
    with open(run_dir / "run_drc.stdout", "w") as out:
        out.write("# " + " ".join(cmd) + "\n")
        out.flush()
        try:
            rc = subprocess.run(cmd, cwd=run_dir, stdout=out, stderr=subprocess.STDOUT).returncode
        except OSError as e:
            return DrcResult(ok=False, reason=f"cannot start run_drc.py: {e}", run_dir=run_dir)
    return judge_drc(run_dir, gds.stem, topcell, rc, expected)


def write_expected_categories(lyrdb: Path, out: Path = EXPECTED_CATEGORIES_FILE) -> int:
    """Write the category list of a clean run's report (used once, to make the committed file)."""
    top, cats, items = parse_lyrdb(Path(lyrdb))
    if items:
        raise ParseError("the report is not clean; take the categories from a clean run")
    lines = ["# Rule categories that the kit's DRC deck (main + sg13g2_maximal, --no_density) lists",
             "# in its report for a complete run. A run whose report lacks any of them is partial.",
             f"# Taken from the clean run of top cell {top} ({len(cats)} categories); runs on the kit cells",
             "# sg13g2_inv_1 and sg13g2_a221oi_1 and on an empty cell listed the same categories.",
             "# Made by: python -m signoff.drc --write-categories <clean _full.lyrdb>"]
    Path(out).write_text("\n".join(lines + sorted(cats)) + "\n")
    return len(cats)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds", nargs="?")
    ap.add_argument("topcell", nargs="?")
    ap.add_argument("run_dir", nargs="?")
    ap.add_argument("--verdict", help="write the verdict as JSON to this file")
    ap.add_argument("--write-categories", metavar="LYRDB",
                    help="write signoff/drc_expected_categories.txt from a clean report and exit")
    a = ap.parse_args(argv)
    if a.write_categories:
        n = write_expected_categories(Path(a.write_categories))
        print(f"wrote {n} categories to {EXPECTED_CATEGORIES_FILE}")
        return 0
    if not (a.gds and a.topcell and a.run_dir):
        ap.error("GDS TOP RUNDIR are required")
    res = run_drc(a.gds, a.topcell, a.run_dir)
    verdict = "PASS" if res.ok else "FAIL"
    line = f"DRC {verdict} {a.topcell}: {res.reason}"
    print(line)
    if a.verdict:
        kit.write_verdict(a.verdict, "drc", a.topcell, res.ok, res.reason, returncode=res.returncode,
                          run_dir=str(res.run_dir), gds=str(Path(a.gds).resolve()), gds_stem=Path(a.gds).stem, items=res.items,
                          categories=len(res.categories))
    return 0 if res.ok else 1


if __name__ == "__main__":
    sys.exit(main())

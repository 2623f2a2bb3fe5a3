"""DRC gate (signoff/drc.py): the build's verdicts, and every way the verdict must say FAIL.

The build ran the kit's DRC on every cell of cells/list.txt and on its abutment array
(build/signoff/...). Here the reports are read back (every cell), then damaged copies of the
first cell's clean run are judged, and planted faults on its layout are run through the kit's
DRC again (a Metal1 spacing 5 nm below M1.b fails, the same spacing at the rule passes).
"""
from __future__ import annotations

import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import pytest

from signoff import drc, kit
from signoff.drc import judge_drc, parse_lyrdb, read_expected_categories, run_drc
from tests.conftest import BUILD, CELL, CELLS, need
from char.scheduler import cores

RUNS = {}  # verdict file -> top cell, for every cell and its array
for _c in CELLS:
    RUNS[BUILD / "signoff" / _c / "drc.ok"] = _c
    RUNS[BUILD / "signoff" / "array" / f"{_c}.drc.ok"] = f"{_c}_array"
KEY_RULES = ["Act.a", "Act.b", "Gat.a", "Gat.b", "Cnt.a", "Cnt.b", "M1.a", "M1.b", "M2.a",
             "NW.a", "NW.b", "pSD.a", "CntB.a1"]


def _verdict(path):
    return kit.read_verdict(need(path))


@pytest.mark.parametrize("vpath", list(RUNS), ids=list(RUNS.values()))
def test_build_drc_clean(vpath):
    v = _verdict(vpath)
    assert v["gate"] == "drc" and v["target"] == RUNS[vpath]
    assert v["ok"] is True, v["reason"]
    # the verdict file is not trusted alone: judge the run folder again
    res = judge_drc(need(Path(v["run_dir"])), v["gds_stem"], v["target"], v["returncode"])
    assert res.ok, res.reason
    assert res.items == {}
    assert read_expected_categories() <= res.categories


def test_expected_categories_file():
    cats = read_expected_categories()
    assert len(cats) >= 800
    for r in KEY_RULES:
        assert r in cats


def test_expected_categories_garbled(tmp_path):
    bad = tmp_path / "cats.txt"
    bad.write_text("Act.a\n'M1.b'\n")
    with pytest.raises(drc.ParseError):
        read_expected_categories(bad)
    empty = tmp_path / "empty.txt"
    empty.write_text("# nothing\n")
    with pytest.raises(drc.ParseError):
        read_expected_categories(empty)
    with pytest.raises(drc.ParseError):
        read_expected_categories(tmp_path / "missing.txt")


# ------------------------------------------------------------ damaged copies of a clean run
@pytest.fixture
def clean_run(tmp_path):
    """A copy of the cell's clean DRC run folder: (folder, gds stem, top cell, exit code)."""
    v = _verdict(BUILD / "signoff" / CELL / "drc.ok")
    dst = tmp_path / "drc"
    shutil.copytree(need(Path(v["run_dir"])), dst)
    res = judge_drc(dst, v["gds_stem"], CELL, v["returncode"])
    assert res.ok, res.reason  # the undamaged copy passes: every damage below is the cause
    return dst, v["gds_stem"], CELL, v["returncode"]


def _lyrdb(run):
    d, stem, top, _ = run
    return d / f"{stem}_{top}_full.lyrdb"


_KEEP = object()


def _judge(run, rc=_KEEP):
    d, stem, top, rc0 = run
    return judge_drc(d, stem, top, rc0 if rc is _KEEP else rc)


def test_lyrdb_missing_category_fails(clean_run):
    p = _lyrdb(clean_run)
    text = p.read_text()
    pat = re.compile(r"\s*<category>\s*<name>M1\.b</name>.*?</category>", re.S)
    new, n = pat.subn("", text, count=1)
    assert n == 1
    p.write_text(new)
    res = _judge(clean_run)
    assert not res.ok and "M1.b" in res.reason and "absent" in res.reason


def test_lyrdb_all_categories_gone_fails(clean_run):
    p = _lyrdb(clean_run)
    text = p.read_text()
    p.write_text(re.sub(r"<categories>.*</categories>", "<categories></categories>", text, count=1,
                        flags=re.S))
    res = _judge(clean_run)
    assert not res.ok and "absent" in res.reason


ITEM = """<item><tags /><category>'M1.b'</category><cell>{top}</cell><visited>false</visited>
<multiplicity>1</multiplicity><comment /><image /><values><value>edge-pair: (0,0;0,1)|(0.1,1;0.1,0)</value>
</values></item>"""


def test_lyrdb_one_item_fails(clean_run):
    p = _lyrdb(clean_run)
    text = p.read_text()
    top = clean_run[2]
    new = re.sub(r"<items>\s*</items>", "<items>" + ITEM.format(top=top) + "</items>", text, count=1)
    assert new != text
    p.write_text(new)
    res = _judge(clean_run, rc=0)  # even with exit code 0 the item fails the verdict
    assert not res.ok and res.items == {"M1.b": 1}


@pytest.mark.parametrize("damage", ["truncate", "unknown_element", "bad_category", "item_no_category",
                                    "unlisted_category", "wrong_top", "missing"])
def test_lyrdb_garbled_fails(clean_run, damage):
    p = _lyrdb(clean_run)
    text = p.read_text()
    top = clean_run[2]
    if damage == "truncate":
        new = text[: len(text) // 2]
    elif damage == "unknown_element":
        new = text.replace("<items>", "<surprise/><items>", 1)
    elif damage == "bad_category":
        new = re.sub(r"<items>\s*</items>", "<items>" + ITEM.format(top=top).replace("'M1.b'", "M1 b ?")
                     + "</items>", text, count=1)
    elif damage == "item_no_category":
        new = re.sub(r"<items>\s*</items>", "<items>" + re.sub(r"<category>.*?</category>", "",
                     ITEM.format(top=top)) + "</items>", text, count=1)
    elif damage == "unlisted_category":
        new = re.sub(r"<items>\s*</items>", "<items>" + ITEM.format(top=top).replace("M1.b", "Zz.q")
                     + "</items>", text, count=1)
    elif damage == "wrong_top":
        new = text.replace(f"<top-cell>{top}</top-cell>", "<top-cell>other</top-cell>", 1)
    else:
        p.unlink()
        new = None
    if new is not None:
        assert new != text
        p.write_text(new)
    res = _judge(clean_run)
    assert not res.ok, damage


@pytest.mark.parametrize("which", ["main", "maximal", "driver_done", "driver_passed", "driver_gone"])
def test_log_incomplete_fails(clean_run, which):
    d, stem, top, _ = clean_run
    if which == "main":
        p = d / f"{stem}_{top}_main.log"
        p.write_text(p.read_text().replace(drc.MAIN_DONE, "stopped"))
    elif which == "maximal":
        p = d / f"{stem}_{top}_sg13g2_maximal.log"
        p.write_text(p.read_text().replace(drc.MAX_DONE, "stopped"))
    else:
        (p,) = list(d.glob("drc_run_*.log"))
        if which == "driver_gone":
            p.unlink()
        else:
            key = drc.DRIVER_DONE if which == "driver_done" else drc.DRIVER_PASSED
            p.write_text(p.read_text().replace(key, "x"))
    res = _judge(clean_run)
    assert not res.ok, which


def test_error_line_in_driver_log_fails(clean_run):
    d = clean_run[0]
    (p,) = list(d.glob("drc_run_*.log"))
    p.write_text(p.read_text() + "17-Dec-2026 00:00:00 | ERROR   | Error parsing 'x.lyrdb'. Skipping.\n")
    assert not _judge(clean_run).ok


@pytest.mark.parametrize("rc", [1, 2, -9, None])
def test_nonzero_exit_fails(clean_run, rc):
    assert not _judge(clean_run, rc=rc).ok


def test_parse_lyrdb_counts_per_rule(clean_run):
    """items is a count per rule: two M1.b and one Act.a give {M1.b: 2, Act.a: 1}."""
    p = _lyrdb(clean_run)
    top = clean_run[2]
    text = p.read_text()
    items = ITEM.format(top=top) * 2 + ITEM.format(top=top).replace("M1.b", "Act.a")
    p.write_text(re.sub(r"<items>\s*</items>", "<items>" + items + "</items>", text, count=1))
    _, _, got = parse_lyrdb(p)
    assert got == {"M1.b": 2, "Act.a": 1}


# --------------------------------------------------------------- runs of the kit's DRC itself
def test_missing_gds_fails_drc(tmp_path):
    res = run_drc(tmp_path / "nothing.gds", CELL, tmp_path / "run")
    assert not res.ok and "missing" in res.reason


def test_missing_kit_python_fails_drc(tmp_path, monkeypatch):
    gds = need(BUILD / "gds" / f"{CELL}.gds")
    monkeypatch.setenv("PYTHON_EXE", str(tmp_path / "no_python"))
    res = run_drc(gds, CELL, tmp_path / "run")
    assert not res.ok and "PYTHON_EXE" in res.reason


def _planted(tmp_path: Path, space_nm: int) -> Path:
    """A copy of the cell with a 0.30 x 0.50 um Metal1 box space_nm above the VDD rail (y=4.00)."""
    ly = db.Layout()
    ly.read(str(need(BUILD / "gds" / f"{CELL}.gds")))
    c = ly.cell(CELL)
    m1 = ly.layer(8, 0)
    rail_top = 4000
    w = c.bbox().width()
    x0 = (w // 2 // 5) * 5
    c.shapes(m1).insert(db.Box(x0, rail_top + space_nm, x0 + 300, rail_top + space_nm + 500))
    out = tmp_path / f"m1b_{space_nm}" / f"{CELL}.gds"
    out.parent.mkdir(parents=True)
    ly.write(str(out))
    return out


def test_planted_m1_spacing(tmp_path):
    rules = __import__("pdk.rules", fromlist=["default_rules"]).default_rules()
    m1b = rules.dbu("M1_b")
    assert m1b == 180
    cases = {m1b - 5: False, m1b: True}
    gds = {s: _planted(tmp_path, s) for s in cases}
    with ThreadPoolExecutor(max_workers=cores()) as ex:  # the cores read at run time, one run folder each
        futs = {s: ex.submit(run_drc, gds[s], CELL, gds[s].parent / "run") for s in cases}
        res = {s: f.result() for s, f in futs.items()}
    bad = res[m1b - 5]
    assert not bad.ok and bad.items == {"M1.b": 1}, bad.reason
    good = res[m1b]
    assert good.ok, good.reason


def test_unreadable_gds_fails_drc(tmp_path):
    bad = tmp_path / f"{CELL}.gds"
    bad.write_bytes(b"\x00\x06\x00\x02garbage" * 10)
    res = run_drc(bad, CELL, tmp_path / "run")
    assert not res.ok, res.reason


def test_partial_run_report_fails(tmp_path):
    """A real partial run (the kit's deck with one table) renamed to the full report's name:
    its report lists fewer categories and no maximal-deck log exists; the verdict fails."""
    import subprocess

    gds = tmp_path / f"{CELL}.gds"
    gds.write_bytes(need(BUILD / "gds" / f"{CELL}.gds").read_bytes())
    run = tmp_path / "run"
    cmd = [kit.python_exe(), str(kit.run_drc_script()), f"--path={gds}", f"--topcell={CELL}",
           f"--run_dir={run}", "--no_density", "--mp=1", "--density_thr=1", "--table=metal1"]
    rc = subprocess.run(cmd, cwd=tmp_path, capture_output=True).returncode
    parts = list(run.glob(f"{CELL}_{CELL}_*.lyrdb"))
    assert len(parts) == 1, parts
    res = judge_drc(run, CELL, CELL, rc)
    assert not res.ok and "report database missing" in res.reason
    parts[0].rename(run / f"{CELL}_{CELL}_full.lyrdb")
    res = judge_drc(run, CELL, CELL, rc)
    assert not res.ok and "absent" in res.reason, res.reason
    assert "M1.b" in res.categories and len(res.categories) < len(read_expected_categories())

"""Slice-form function gate (slices/function.py): the report of every row cell of the build
passes at both corners with every function pattern present; the report judge fails a report
with a corner missing; the check fails a copy of CELL's extracted slice netlist with one
evaluation device stuck open (its gate on the ground rail), and a removed or cut-short netlist
(never a skip). Only the planted stuck-open case simulates (4 ngspice runs)."""
from __future__ import annotations

import hashlib
import re

import pytest

from cells.describe import cell_names, load
from conftest import BUILD, CELL, CELLS, need
from extract import magic_extract as mx
from extract.netlist import read_subckt
from slices import function as F

DESC = {n: load(n) for n in CELLS}
ENDCAP = cell_names(kinds=("endcap",))[0]


def report(cell: str) -> str:
    return need(BUILD / "slices" / f"{cell}.slice_function.txt").read_text()


def netlist(cell: str):
    return need(BUILD / "slices" / f"{cell}.slice.spice")


@pytest.mark.parametrize("cell", CELLS)
def test_report_passes_every_corner_and_pattern(cell):
    c = DESC[cell]
    text = report(cell)
    assert F.judge_report(text, c) == []
    for n in ("typ_1p20V_25C", "slow_1p08V_125C"):
        assert n in F.CORNERS
        assert f"CORNER {n} PASS" in text.splitlines()
    n_samples = sum(1 for ln in text.splitlines() if ln.startswith("PASS "))
    assert n_samples == (len(F.CORNERS) * len(F.MODES) * len(c.function_patterns())
                         * len(c.outputs) * 2)


@pytest.mark.parametrize("cell", CELLS)
def test_report_is_of_the_build_netlist(cell):
    c = DESC[cell]
    p = netlist(cell)
    m = re.search(r"^NETLIST (\S+) sha256 ([0-9a-f]{64})$", report(cell), re.M)
    assert m, "report names no netlist"
    assert m.group(2) == hashlib.sha256(p.read_bytes()).hexdigest()
    # the extraction's own checks hold on the written netlist (no simulation)
    sub = read_subckt(p, cell)
    assert sub.ports == read_subckt(c.schematic, cell).ports
    mx.check_extracted(sub, read_subckt(c.schematic, cell), c, p.name)
    assert mx.missing_pre_layout(p) == []


def test_patterns_keep_the_input_rules():
    for c in DESC.values():
        assert F.pattern_problems(c) == []
        assert all(c.legal(k) and c.complete(k) for k in c.function_patterns())


def test_judge_fails_a_report_with_a_corner_missing():
    c = DESC[CELL]
    lines = report(CELL).splitlines()
    cut = [ln for ln in lines if "slow_1p08V_125C" not in ln]
    assert len(cut) < len(lines)
    bad = F.judge_report("\n".join(cut), c)
    assert any("CORNER slow_1p08V_125C" in b for b in bad)
    assert any("samples missing" in b for b in bad)


def test_judge_fails_a_missing_or_failed_report():
    c = DESC[CELL]
    assert F.judge_report("", c)
    text = report(CELL)
    assert F.judge_report(text.replace("RESULT PASS", "RESULT FAIL"), c)
    i = next(ln for ln in text.splitlines() if ln.startswith("PASS "))
    assert F.judge_report(text.replace(i, "FAIL" + i[4:], 1), c)


def stuck_open(c, text: str) -> tuple[str, str]:
    """The netlist text with the NMOS gated by the first evaluation device's input moved to
    the ground rail; returns (text, that input)."""
    pin = c.eval_devices[0].input
    out, n = [], 0
    for ln in text.splitlines():
        t = ln.split()
        if t and t[0].startswith("X") and "sg13_lv_nmos" in t and t[2] == pin:
            t[2] = c.ground
            ln = " ".join(t)
            n += 1
        out.append(ln)
    assert n == 1, f"{n} NMOS devices gated by {pin}"
    return "\n".join(out) + "\n", pin


def test_planted_stuck_open_device_fails(tmp_path):
    c = DESC[CELL]
    text, pin = stuck_open(c, netlist(CELL).read_text())
    bad = tmp_path / f"{CELL}.spice"
    bad.write_text(text)
    rep = tmp_path / "report.txt"
    assert F.run(CELL, rep, tmp_path / "run", bad, extract=False) is False
    lines = rep.read_text().splitlines()
    assert lines[-1] == "RESULT FAIL"
    assert F.judge_report(rep.read_text(), c)
    for n in F.CORNERS:
        assert f"CORNER {n} FAIL" in lines
    # the samples that fail are exactly the evaluations whose only pull-down path needs the
    # stuck device: high by the description, low with that input held low
    want = set()
    for k in c.function_patterns():
        b = c.pattern_bits(k)
        dead = c.evaluate_all({**b, pin: 0}, 1)
        for o in c.outputs:
            if c.evaluate_all(k, 1)[o] != dead[o]:
                want |= {(n, m, c.pattern_name(k), o, "eval") for n in F.CORNERS for m in F.MODES}
    assert want
    got = {tuple(ln.split()[1:6]) for ln in lines if ln.startswith("FAIL ")}
    assert got == want
    assert not [ln for ln in lines if ln.startswith("ERROR")]


def test_removed_netlist_fails(tmp_path):
    rep = tmp_path / "report.txt"
    assert F.run(CELL, rep, tmp_path / "run", tmp_path / "none.spice", extract=False) is False
    lines = rep.read_text().splitlines()
    assert lines[-1] == "RESULT FAIL"
    assert any(ln.startswith("ERROR netlist") for ln in lines)


def test_garbled_netlist_fails(tmp_path):
    text = netlist(CELL).read_text()
    bad = tmp_path / f"{CELL}.spice"
    bad.write_text(text[: text.index(".ends")])          # cut short: no .ends
    rep = tmp_path / "report.txt"
    assert F.run(CELL, rep, tmp_path / "run", bad, extract=False) is False
    lines = rep.read_text().splitlines()
    assert lines[-1] == "RESULT FAIL"
    assert any(ln.startswith("ERROR netlist") for ln in lines)


def test_cli_fails_on_a_garbled_netlist(tmp_path):
    bad = tmp_path / f"{CELL}.spice"
    bad.write_text("this is not a netlist\n")
    rep = tmp_path / "report.txt"
    assert F.main([CELL, "--check", str(bad), "--run-dir", str(tmp_path / "run"),
                   "--report", str(rep)]) == 1
    assert rep.read_text().splitlines()[-1] == "RESULT FAIL"


def test_ngspice_error_fails(tmp_path):
    """A netlist that reads but that ngspice refuses (a capacitor value that is no number):
    every run is an ERROR line, every corner fails."""
    text = netlist(CELL).read_text()
    lines = text.splitlines()
    i = next(k for k, ln in enumerate(lines) if ln.startswith("C"))
    t = lines[i].split()
    lines[i] = " ".join(t[:3] + ["notanumber"])
    bad = tmp_path / f"{CELL}.spice"
    bad.write_text("\n".join(lines) + "\n")
    rep = tmp_path / "report.txt"
    assert F.run(CELL, rep, tmp_path / "run", bad, extract=False) is False
    out = rep.read_text().splitlines()
    assert out[-1] == "RESULT FAIL"
    errs = [ln for ln in out if ln.startswith("ERROR ")]
    assert len(errs) == len(F.CORNERS) * len(F.MODES)
    assert all("ngspice" in ln for ln in errs)
    assert not [ln for ln in out if ln.startswith(("PASS ", "FAIL "))]


def test_missing_layout_fails_without_a_netlist(tmp_path):
    """The whole check (layout, extraction, function) on a slice layout that does not exist:
    no netlist is left and the report fails."""
    net = tmp_path / "out.spice"
    net.write_text("old\n")
    rep = tmp_path / "report.txt"
    ok = F.run(CELL, rep, tmp_path / "run", net, caps=tmp_path / "caps.json",
               endcap=ENDCAP, slice_gds=tmp_path / "none.gds",
               endcap_gds=BUILD / "gds" / f"{ENDCAP}.gds",
               slice_cdl_file=BUILD / "slices" / f"{CELL}_slice.cdl")
    assert ok is False
    assert not net.exists()
    out = rep.read_text().splitlines()
    assert out[-1] == "RESULT FAIL"
    assert any(ln.startswith("ERROR extraction") for ln in out)


@pytest.mark.parametrize("cell", CELLS)
def test_extracted_layout_holds_only_the_slice_labels(cell):
    """The flat layout that was extracted: one top cell named after the cell, and its only
    texts are the slice's own pin labels (no S<k>_ parent label, no end-cap text)."""
    import klayout.db as db
    from cells.describe import slice_name
    from signoff.array import _labels
    ly = db.Layout()
    ly.read(str(need(BUILD / "slices" / f"function_{cell}" / f"{cell}_slice1.gds")))
    assert [c.name for c in ly.top_cells()] == [cell]
    top = ly.cell(cell)
    assert top.child_cells() == 0
    texts = sorted(s.text.string for li in ly.layer_indexes() for s in top.shapes(li).each()
                   if s.is_text())
    sl = db.Layout()
    sl.read(str(need(BUILD / "slices" / f"{cell}_slice.gds")))
    assert texts == sorted(_labels(sl, sl.cell(slice_name(cell))))
    assert set(texts) == set(DESC[cell].port_order)

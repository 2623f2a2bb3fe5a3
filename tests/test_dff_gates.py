"""The physical gates of every row cell, on the sequential cells (kind static_dff, the
Makefile's SEQS): each verdict of the build must exist and pass (a missing one fails).

The domino cells' gates are asserted by the tests of each gate (tests/test_signoff_*.py,
tests/test_slices.py); the sequential cells run the same gates (the Makefile's ROWCELLS):
DRC, LVS against the hand-written schematic, XOR against the kit, the template check of the row
and the slice form, the abutment array (abutment, DRC, parent LVS by port order), pin access
(landing, DRC, LVS), the kit-edge array (coverage, DRC), the longest slice row, and the LEF."""
from __future__ import annotations

import subprocess

import pytest

from cells.describe import SEQ_KINDS, cell_names, load
from signoff import kit
from slices import longest as L
from tests.conftest import BUILD, ROOT, need

SEQS = cell_names(kinds=SEQ_KINDS)

VERDICTS = [
    "signoff/{c}/drc.ok", "signoff/{c}/lvs.ok", "signoff/{c}/xor.ok", "signoff/{c}/template.ok",
    "signoff/array/{c}.abut.ok", "signoff/array/{c}.drc.ok", "signoff/array/{c}.lvs.ok",
    "signoff/access/{c}.ok", "signoff/access/{c}.drc.ok", "signoff/access/{c}.lvs.ok",
    "signoff/kitedges/{c}.abut.ok", "signoff/kitedges/{c}.drc.ok",
    "slices/{c}.slice_template.ok", "slices/{c}.row.ok",
]


def test_there_is_a_sequential_cell():
    assert SEQS, "cells/list.txt lists no cell of kind static_dff"


def test_make_lists_the_sequential_cells():
    out = subprocess.run(["make", "-s", "cell-lists"], cwd=ROOT, capture_output=True, text=True)
    assert out.returncode == 0, out.stderr
    lists = {ln.split()[0]: ln.split()[1:] for ln in out.stdout.splitlines() if ln.strip()}
    assert lists["SEQS"] == SEQS


@pytest.mark.parametrize("cell", SEQS)
@pytest.mark.parametrize("verdict", VERDICTS)
def test_gate_verdict(cell, verdict):
    v = kit.read_verdict(need(BUILD / verdict.format(c=cell)))
    assert v["ok"] is True, f"{verdict.format(c=cell)}: {v['reason']}"


@pytest.mark.parametrize("cell", SEQS)
def test_slice_row_of_the_flop(cell):
    v = kit.read_verdict(need(BUILD / "slices" / f"{cell}.row.ok"))
    assert v["n"] >= 1 and set(v["drc_n1_items"]) <= L.LATCHUP


@pytest.mark.parametrize("cell", SEQS)
def test_lef_holds_the_flop(cell):
    lef = need(BUILD / "lef" / "idom.lef").read_text()
    assert f"MACRO {cell}" in lef
    c = load(cell)
    block = lef.split(f"MACRO {cell}")[1].split(f"END {cell}")[0]
    for p in c.port_order:
        assert f"PIN {p}" in block, p
    assert "DIRECTION OUTPUT" in block.split(f"PIN {c.output}")[1].split("END")[0]


@pytest.mark.parametrize("cell", SEQS)
def test_lef_pin_metal2_is_a_port_not_an_obstruction(cell):
    """Metal2 that a Via1 joins to a pin's Metal1 is written in that pin's PORT (a router may
    reach the pin there); written as OBS it covered the pin from above and the block's router
    found no access point. A copy of the LEF with that Metal2 moved back into OBS fails
    check_lef."""
    from signoff.lef import check_lef, read_layout
    gds = need(BUILD / "gds" / f"{cell}.gds")
    lay = read_layout(gds, cell)
    with_m2 = [p for p, r in lay.pin_m2.items() if not r.is_empty()]
    assert with_m2, f"{cell}: no pin has Metal2 (the case this test is for)"
    text = need(BUILD / "lef" / "idom.lef").read_text()
    block = text.split(f"MACRO {cell}\n")[1].split(f"END {cell}\n")[0]
    pin = with_m2[0]
    pblock = block.split(f"  PIN {pin}\n")[1].split(f"  END {pin}\n")[0]
    assert "LAYER Metal2 ;" in pblock
    m2_lines = pblock.split("LAYER Metal2 ;\n")[1].split("    END")[0]
    rects = [ln for ln in m2_lines.splitlines() if ln.strip().startswith("RECT")]
    assert rects
    # the same rectangles must not appear as obstructions
    obs = block.split("  OBS\n")[1] if "  OBS\n" in block else ""
    for r in rects:
        assert r.strip() not in [ln.strip() for ln in obs.splitlines()], r
    # one cell checked: the library's other macros give only the macro-set line, not its own
    assert [p for p in check_lef(text, {cell: gds}, None) if p.startswith(cell)] == []
    # planted: the pin's Metal2 back into OBS (the old writer's output) fails the check
    bad_pblock = pblock.replace("      LAYER Metal2 ;\n" + m2_lines, "")
    bad_block = block.replace(pblock, bad_pblock)
    if "  OBS\n" in bad_block:
        bad_block = bad_block.replace("  OBS\n", "  OBS\n    LAYER Metal2 ;\n" +
                                      "\n".join("      " + r.strip() for r in rects) + "\n", 1)
    bad = text.replace(block, bad_block)
    assert bad != text
    probs = [p for p in check_lef(bad, {cell: gds}, None) if p.startswith(cell)]
    assert any("Metal2" in p for p in probs), probs

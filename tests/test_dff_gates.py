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

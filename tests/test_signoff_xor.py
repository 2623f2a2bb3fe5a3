"""XOR against the kit (signoff/xor.py): no cell of cells/list.txt equals a kit cell; the check
can say "equal"."""
from __future__ import annotations

import klayout.db as db
import pytest

from signoff import kit
from signoff.xor import report, xor_against_kit
from tests.conftest import BUILD, CELL, CELLS, need


@pytest.mark.parametrize("cell", CELLS)
def test_build_xor_verdict(cell):
    v = kit.read_verdict(need(BUILD / "signoff" / cell / "xor.ok"))
    assert v["ok"] is True, v["reason"]
    text = need(BUILD / "signoff" / cell / "xor.txt").read_text()
    assert text.splitlines()[1].startswith("verdict: PASS")
    rows = [ln for ln in text.splitlines()[3:] if ln.strip()]
    assert len(rows) >= 80 and not any(ln.endswith("EQUAL") for ln in rows)


@pytest.mark.parametrize("cell", CELLS)
def test_xor_recheck_cell(cell):
    res = xor_against_kit(need(BUILD / "gds" / f"{cell}.gds"), cell)
    assert res.ok, res.reason
    assert res.compared >= 80 and res.equal_to == []


def _kit_copy(tmp_path, name, extra_m1: db.Box | None = None, rename: str | None = None):
    src = db.Layout()
    src.read(str(kit.stdcell_gds()))
    ly = db.Layout()
    ly.dbu = src.dbu
    c = ly.create_cell(rename or name)
    c.copy_tree(src.cell(name))
    if extra_m1 is not None:
        c.shapes(ly.layer(8, 0)).insert(extra_m1)
    out = tmp_path / f"{rename or name}.gds"
    ly.write(str(out))
    return out, rename or name


@pytest.mark.parametrize("name", ["sg13g2_inv_1", "sg13g2_a221oi_1"])
def test_kit_cell_against_itself_is_equal(tmp_path, name):
    gds, cell = _kit_copy(tmp_path, name, rename="renamed_copy")
    res = xor_against_kit(gds, cell)
    assert not res.ok and res.equal_to == [name], res.reason
    assert "EQUAL" in report(res, cell)


def test_one_layer_difference_is_not_equal(tmp_path):
    """A kit cell with one extra Metal1 box equals no kit cell (the XOR sees one layer)."""
    gds, cell = _kit_copy(tmp_path, "sg13g2_inv_1", extra_m1=db.Box(100, 2000, 300, 2300),
                          rename="changed_copy")
    res = xor_against_kit(gds, cell)
    assert res.ok and res.equal_to == [], res.reason


def test_xor_cannot_run_fails(tmp_path):
    assert not xor_against_kit(tmp_path / "none.gds", CELL).ok
    ly = db.Layout()
    c = ly.create_cell("blank")
    c.shapes(ly.layer(189, 4)).insert(db.Box(0, 0, 480, 3780))
    ly.write(str(tmp_path / "blank.gds"))
    res = xor_against_kit(tmp_path / "blank.gds", "blank")
    assert not res.ok  # nothing to compare is not a pass
    assert not xor_against_kit(need(BUILD / "gds" / f"{CELL}.gds"), CELL, kit_gds=tmp_path / "none.gds").ok

"""LEF view (signoff/lef.py): made from the layout of every cell of cells/list.txt, equal to the
committed views/idom.lef, its pins the Metal1 joined to the layout's pin shapes, their
directions and uses from the descriptions; a moved pin, a wrong size and a garbled file are
caught (planted on the first cell, pins from its description)."""
from __future__ import annotations

import os
import re

import klayout.db as db
import pytest

from cells.describe import LIB_ROW_KINDS, cell_names, load
from signoff import kit, lef
from tests.conftest import BUILD, CELL, CELLS, ROOT, need

LEF = BUILD / "lef" / "idom.lef"
VIEW = ROOT / "views" / "idom.lef"
D = load(CELL)
IN0, IN1, INL = D.inputs[0], D.inputs[1], D.inputs[-1]      # first, second, last data input
SWAP = tuple(D.faults.get("label_swap") or (D.inputs[0], D.inputs[-1]))


# the LEF holds every row cell, the flops included (the Makefile's ROWCELLS)
ROWCELLS = cell_names(kinds=LIB_ROW_KINDS)


def _gds():
    return {c: need(BUILD / "gds" / f"{c}.gds") for c in ROWCELLS}


def test_lef_equals_committed_view():
    built = need(LEF).read_text()
    assert need(VIEW).read_text() == built, "views/idom.lef differs from the regenerated build/lef/idom.lef"


def test_lef_matches_layout():
    assert lef.check_lef(need(LEF).read_text(), _gds()) == []


def test_lef_holds_every_cell():
    assert sorted(lef.parse_lef(need(LEF).read_text())) == sorted(ROWCELLS)


@pytest.mark.parametrize("cell", ROWCELLS)
def test_lef_macro_header(cell):
    d = load(cell)
    m = lef.parse_lef(need(LEF).read_text())[cell]
    assert m.props["CLASS"] == "CORE" and m.props["SITE"] == "CoreSite" and m.props["SYMMETRY"] == "X Y"
    w, h = (float(x) for x in m.props["SIZE"].split(" BY "))
    assert h == pytest.approx(3.78) and round(w * 1000) % 480 == 0
    assert list(m.pins) == d.port_order
    assert m.pins[d.power]["USE"] == "POWER" and m.pins[d.ground]["USE"] == "GROUND"
    assert m.pins[d.power]["SHAPE"] == m.pins[d.ground]["SHAPE"] == "ABUTMENT"
    assert all(m.pins[o]["DIRECTION"] == "OUTPUT" for o in d.outputs)
    assert m.pins[d.clock]["DIRECTION"] == "INPUT"
    for p in d.inputs:
        assert (m.pins[p]["DIRECTION"], m.pins[p]["USE"]) == ("INPUT", "SIGNAL"), p
    assert "Metal1" in m.obs


def test_lef_main_refuses_a_partial_library(tmp_path):
    """`python -m signoff.lef` writes the library LEF only for the cells of cells/list.txt."""
    gds = need(BUILD / "gds" / f"{CELL}.gds")
    out = tmp_path / "x.lef"
    assert lef.main([str(out), f"{CELL}={gds}", f"nokit_cell={gds}"]) == 1
    assert not out.exists()


def _text():
    return need(LEF).read_text()


def _first_rect_of(text: str, pin: str, cell: str = CELL) -> str:
    """The first RECT of ``pin`` in the macro of ``cell`` (default: the first cell)."""
    s = text.index(f"MACRO {cell}\n")
    block = text[text.index(f"  PIN {pin}\n", s): text.index(f"  END {pin}\n", s)]
    return re.search(r"RECT [-\d. ]+ ;", block).group(0)


def _shift(rect: str, dx_nm: int, dy_nm: int) -> str:
    x1, y1, x2, y2 = (float(v) for v in rect.split()[1:5])
    f = lambda v: lef.um(round(v * 1000))  # noqa: E731
    return (f"RECT {f(x1 + dx_nm / 1000)} {f(y1 + dy_nm / 1000)} "
            f"{f(x2 + dx_nm / 1000)} {f(y2 + dy_nm / 1000)} ;")


def _replace_in_macro(text: str, old: str, new: str, cell: str = CELL) -> str:
    """``text`` with the first ``old`` inside the macro of ``cell`` replaced by ``new``."""
    s = text.index(f"MACRO {cell}\n")
    e = text.index(f"END {cell}\n", s)
    i = text.index(old, s)
    assert i < e, f"{old!r} not in macro {cell}"
    return text[:i] + new + text[i + len(old):]


@pytest.mark.parametrize("pin,dx,dy", [(IN0, 5, 0), (IN0, 0, -5), (D.clock, 500, 0), (D.output, 0, 5),
                                       (D.power, 0, 5), (D.ground, -5, 0)])
def test_moved_pin_caught(pin, dx, dy):
    text = _text()
    r = _first_rect_of(text, pin)
    bad = _replace_in_macro(text, r, _shift(r, dx, dy))
    assert bad != text
    probs = lef.check_lef(bad, _gds())
    assert any(f"{CELL}.{pin}:" in p for p in probs), probs


def test_pin_rects_swapped_between_pins_caught():
    text = _text()
    pa, pb = SWAP
    a, b = _first_rect_of(text, pa), _first_rect_of(text, pb)
    bad = _replace_in_macro(text, a, "@@")
    bad = _replace_in_macro(bad, b, a)
    bad = _replace_in_macro(bad, "@@", b)
    probs = lef.check_lef(bad, _gds())
    assert any(f".{pa}:" in p for p in probs) and any(f".{pb}:" in p for p in probs)


def test_only_one_pin_off_caught():
    """One pin moved while all others stay: exactly that pin is reported."""
    text = _text()
    r = _first_rect_of(text, INL)
    probs = lef.check_lef(_replace_in_macro(text, r, _shift(r, 0, 5)), _gds())
    assert probs and all(f"{CELL}.{INL}:" in p for p in probs)


@pytest.mark.parametrize("edit", ["size_w", "size_h", "direction", "use", "shape", "drop_pin", "obs",
                                  "gate_area", "gate_area_gone", "diff_area"])
def test_header_or_pin_fields_wrong_caught(edit):
    full = _text()
    # the edits land in the first cell's macro: it is cut out, edited and put back
    s = full.index(f"MACRO {CELL}\n")
    e = full.index(f"END {CELL}\n", s) + len(f"END {CELL}\n")
    text = full[s:e]
    m = re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", text)
    if edit == "size_w":
        bad = text.replace(m.group(0), f"SIZE {float(m.group(1)) + 0.48:g} BY {m.group(2)} ;")
    elif edit == "size_h":
        bad = text.replace(m.group(0), f"SIZE {m.group(1)} BY 3.785 ;")
    elif edit == "direction":
        blk = text.index(f"  PIN {D.output}\n")
        bad = text[:blk] + text[blk:].replace("DIRECTION OUTPUT", "DIRECTION INPUT", 1)
    elif edit == "use":
        bad = text.replace("USE GROUND", "USE SIGNAL", 1)
    elif edit == "shape":
        blk = text.index(f"  PIN {D.power}\n")
        bad = text[:blk] + text[blk:].replace("    SHAPE ABUTMENT ;\n", "", 1)
    elif edit == "drop_pin":
        a, b = text.index(f"  PIN {INL}\n"), text.index(f"  END {INL}\n") + len(f"  END {INL}\n")
        bad = text[:a] + text[b:]
    elif edit == "gate_area":
        m2 = re.search(r"ANTENNAGATEAREA ([\d.]+) LAYER", text)
        bad = text.replace(m2.group(0), f"ANTENNAGATEAREA {float(m2.group(1)) + 0.0005:.4f} LAYER", 1)
    elif edit == "gate_area_gone":
        bad = re.sub(r"\n\s*ANTENNAGATEAREA [\d.]+ LAYER Metal1 ;", "", text, count=1)
    elif edit == "diff_area":
        m2 = re.search(r"ANTENNADIFFAREA ([\d.]+) LAYER", text)
        bad = text.replace(m2.group(0), f"ANTENNADIFFAREA {float(m2.group(1)) - 0.0005:.4f} LAYER", 1)
    else:
        r = re.search(r"  OBS\n    LAYER Metal1 ;\n      (RECT [^\n]+)\n", text).group(1)
        bad = text.replace("      " + r + "\n", "", 1)
    assert bad != text
    probs = lef.check_lef(full[:s] + bad + full[e:], _gds())
    assert probs and all(p.startswith(f"{CELL}") for p in probs), (edit, probs)


@pytest.mark.parametrize("garble", ["typo", "truncate", "no_end_library", "dup_pin", "bad_number",
                                    "inverted_rect", "rect_outside_port", "text_after_end"])
def test_garbled_lef_fails(garble):
    text = _text()
    if garble == "typo":
        bad = text.replace("DIRECTION INPUT", "DIRECTON INPUT", 1)
    elif garble == "truncate":
        bad = text[: len(text) // 2]
    elif garble == "no_end_library":
        bad = text.replace("END LIBRARY", "")
    elif garble == "dup_pin":
        s, e = text.index(f"  PIN {IN0}\n"), text.index(f"  END {IN0}\n") + len(f"  END {IN0}\n")
        bad = text[:e] + text[s:e] + text[e:]
    elif garble == "bad_number":
        r = _first_rect_of(text, IN1)
        bad = text.replace(r, r.replace("RECT ", "RECT 1.2.3 ", 1), 1)
    elif garble == "inverted_rect":
        r = _first_rect_of(text, IN1)
        x1, y1, x2, y2 = r.split()[1:5]
        bad = text.replace(r, f"RECT {x2} {y1} {x1} {y2} ;", 1)
    elif garble == "rect_outside_port":
        bad = text.replace("  SITE CoreSite ;\n", "  SITE CoreSite ;\n  RECT 0 0 1 1 ;\n", 1)
    else:
        bad = text + "MACRO x\n"
    with pytest.raises(lef.LefError):
        lef.check_lef(bad, _gds())


def test_missing_lef_or_gds_fails(tmp_path):
    with pytest.raises(lef.LefError):
        lef.check_lef("", _gds())
    with pytest.raises(lef.LefError):
        lef.read_layout(tmp_path / "none.gds", CELL)


def _kit_cell_gds(tmp_path, name):
    src = db.Layout()
    src.read(str(kit.stdcell_gds()))
    ly = db.Layout()
    ly.dbu = src.dbu
    ly.create_cell(name).copy_tree(src.cell(name))
    out = tmp_path / f"{name}.gds"
    ly.write(str(out))
    return out


def test_format_against_kit_lef(tmp_path):
    """Our writer on a kit cell gives the kit LEF's header lines, and for every pin the same
    Metal1 area as the kit's LEF (the whole Metal1 joined to the pin; the rectangles may be cut
    differently, so the merged areas are compared)."""
    name = "sg13g2_inv_1"
    desc = {"inputs": ["A"], "output": "Y", "supplies": {"power": "VDD", "ground": "VSS"},
            "port_order": ["A", "Y", "VDD", "VSS"]}
    ours = lef.make_macro(_kit_cell_gds(tmp_path, name), name, desc)
    kit_text = kit.stdcell_lef().read_text()
    block = kit_text[kit_text.index(f"MACRO {name}\n"): kit_text.index(f"END {name}\n")]
    for line in ("CLASS CORE ;", "ORIGIN 0 0 ;", f"FOREIGN {name} 0 0 ;", "SIZE 1.44 BY 3.78 ;",
                 "SYMMETRY X Y ;", "SITE CoreSite ;", "USE POWER ;", "USE GROUND ;", "SHAPE ABUTMENT ;",
                 "ANTENNAMODEL OXIDE1 ;", "ANTENNAGATEAREA 0.2418 LAYER Metal1 ;",
                 "ANTENNADIFFAREA 0.6324 LAYER Metal1 ;"):
        assert line in ours and line in block, line
    ours_m = lef.parse_lef("\n".join(lef.HEADER) + ours + "\nEND LIBRARY\n")[name]
    for pin, p in ours_m.pins.items():
        kblock = block[block.index(f"  PIN {pin}\n"): block.index(f"  END {pin}\n")]
        kit_reg = db.Region()
        for m in re.finditer(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", kblock):
            kit_reg.insert(db.Box(*[round(float(v) * 1000) for v in m.groups()]))
        our_reg = db.Region()
        for b in p["rects"]["Metal1"]:
            our_reg.insert(b)
        assert not kit_reg.is_empty() and (kit_reg.merged() ^ our_reg.merged()).is_empty(), pin


def test_lef_readable_by_openroad(tmp_path):
    """OpenROAD reads the kit's tech LEF, the kit's cell LEF and ours without a warning or error."""
    import shutil
    import subprocess

    exe = shutil.which("openroad")
    assert exe, "openroad not found on PATH"
    tech = kit.pdk_dir() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
    tcl = tmp_path / "read.tcl"
    tcl.write_text(f"read_lef {tech}\nread_lef {kit.stdcell_lef()}\nread_lef {need(LEF)}\n"
                   f"foreach c {{{' '.join(ROWCELLS)}}} {{\n"
                   "  set m [[ord::get_db] findMaster $c]\n"
                   "  if {$m == \"NULL\"} { puts \"NO MASTER $c\"; exit 1 }\n"
                   "  puts \"MASTER [$m getName] [$m getWidth] [$m getHeight]\"\n}\nexit 0\n")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    p = subprocess.run([exe, "-no_init", "-exit", str(tcl)], capture_output=True, text=True, env=env,
                       cwd=tmp_path)
    out = p.stdout + p.stderr
    assert p.returncode == 0, out
    assert f"idom.lef, created {len(ROWCELLS)} library cells" in out, out
    assert not [ln for ln in out.splitlines() if re.search(r"\[(WARNING|ERROR)", ln)], out
    macros = lef.parse_lef(need(LEF).read_text())
    for c in ROWCELLS:
        w = macros[c].props["SIZE"].split(" BY ")[0]
        assert f"MASTER {c} {round(float(w) * 1000)} 3780" in out, out


def _planted(tmp_path, tag, ld, box):
    ly = db.Layout()
    ly.read(str(need(BUILD / "gds" / f"{CELL}.gds")))
    ly.cell(CELL).shapes(ly.layer(*ld)).insert(db.Box(*box))
    out = tmp_path / f"{tag}.gds"
    ly.write(str(out))
    return out


def test_two_pins_on_one_metal1_piece_fail(tmp_path):
    """A Metal1 bridge (an L: along x at the first input's pin, then along y at the second's)
    from the first input's pin to the second's: one piece of Metal1 for two pins."""
    m = lef.parse_lef(need(VIEW).read_text())[CELL]
    a, b = m.pins[IN0]["rects"]["Metal1"][0], m.pins[IN1]["rects"]["Metal1"][0]
    ya, xb = a.center().y, b.center().x
    ly = db.Layout()
    ly.read(str(need(BUILD / "gds" / f"{CELL}.gds")))
    sh = ly.cell(CELL).shapes(ly.layer(*lef.M1))
    sh.insert(db.Box(min(a.center().x, xb) - 80, ya - 80, max(a.center().x, xb) + 80, ya + 80))
    sh.insert(db.Box(xb - 80, min(ya, b.center().y) - 80, xb + 80, max(ya, b.center().y) + 80))
    gds = tmp_path / "bridge.gds"
    ly.write(str(gds))
    with pytest.raises(lef.LefError, match="share one piece of Metal1"):
        lef.read_layout(gds, CELL)


def test_pin_shape_off_metal1_fails(tmp_path):
    """A labelled pin shape (8/2) that reaches past its Metal1."""
    m = lef.parse_lef(need(VIEW).read_text())[CELL]
    a1 = m.pins[IN0]["rects"]["Metal1"][0]
    gds = _planted(tmp_path, "off", lef.PIN, (a1.left, a1.bottom, a1.right, a1.top + 5))
    with pytest.raises(lef.LefError, match="not on Metal1"):
        lef.read_layout(gds, CELL)

"""LEF view (signoff/lef.py): made from the layout, equal to the committed views/idom.lef, its
pins the Metal1 joined to the layout's pin shapes; a moved pin, a wrong size and a garbled file are caught."""
from __future__ import annotations

import os
import re

import klayout.db as db
import pytest

from signoff import kit, lef
from tests.conftest import BUILD, CELL, ROOT, need

LEF = BUILD / "lef" / "idom.lef"
VIEW = ROOT / "views" / "idom.lef"


def _gds():
    return {CELL: need(BUILD / "gds" / f"{CELL}.gds")}


def test_lef_equals_committed_view():
    built = need(LEF).read_text()
    assert need(VIEW).read_text() == built, "views/idom.lef differs from the regenerated build/lef/idom.lef"


def test_lef_matches_layout():
    assert lef.check_lef(need(LEF).read_text(), _gds()) == []


def test_lef_macro_header():
    m = lef.parse_lef(need(LEF).read_text())[CELL]
    assert m.props["CLASS"] == "CORE" and m.props["SITE"] == "CoreSite" and m.props["SYMMETRY"] == "X Y"
    w, h = (float(x) for x in m.props["SIZE"].split(" BY "))
    assert h == pytest.approx(3.78) and round(w * 1000) % 480 == 0
    assert m.pins["VDD"]["USE"] == "POWER" and m.pins["VSS"]["USE"] == "GROUND"
    assert m.pins["VDD"]["SHAPE"] == m.pins["VSS"]["SHAPE"] == "ABUTMENT"
    assert m.pins["Y"]["DIRECTION"] == "OUTPUT" and m.pins["CLK"]["DIRECTION"] == "INPUT"
    assert "Metal1" in m.obs


def _text():
    return need(LEF).read_text()


def _first_rect_of(text: str, pin: str) -> str:
    block = text[text.index(f"  PIN {pin}\n"): text.index(f"  END {pin}\n")]
    return re.search(r"RECT [-\d. ]+ ;", block).group(0)


def _shift(rect: str, dx_nm: int, dy_nm: int) -> str:
    x1, y1, x2, y2 = (float(v) for v in rect.split()[1:5])
    f = lambda v: lef.um(round(v * 1000))  # noqa: E731
    return (f"RECT {f(x1 + dx_nm / 1000)} {f(y1 + dy_nm / 1000)} "
            f"{f(x2 + dx_nm / 1000)} {f(y2 + dy_nm / 1000)} ;")


@pytest.mark.parametrize("pin,dx,dy", [("A1", 5, 0), ("A1", 0, -5), ("CLK", 500, 0), ("Y", 0, 5),
                                       ("VDD", 0, 5), ("VSS", -5, 0)])
def test_moved_pin_caught(pin, dx, dy):
    text = _text()
    r = _first_rect_of(text, pin)
    bad = text.replace(r, _shift(r, dx, dy), 1)
    assert bad != text
    probs = lef.check_lef(bad, _gds())
    assert any(f".{pin}:" in p for p in probs), probs


def test_pin_rects_swapped_between_pins_caught():
    text = _text()
    a, b = _first_rect_of(text, "A1"), _first_rect_of(text, "B1")
    bad = text.replace(a, "@@", 1).replace(b, a, 1).replace("@@", b, 1)
    probs = lef.check_lef(bad, _gds())
    assert any(".A1:" in p for p in probs) and any(".B1:" in p for p in probs)


def test_only_one_pin_off_caught():
    """One pin moved while all others stay: exactly that pin is reported."""
    text = _text()
    r = _first_rect_of(text, "B2")
    probs = lef.check_lef(text.replace(r, _shift(r, 0, 5), 1), _gds())
    assert probs and all(".B2:" in p for p in probs)


@pytest.mark.parametrize("edit", ["size_w", "size_h", "direction", "use", "shape", "drop_pin", "obs",
                                  "gate_area", "gate_area_gone", "diff_area"])
def test_header_or_pin_fields_wrong_caught(edit):
    text = _text()
    m = re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", text)
    if edit == "size_w":
        bad = text.replace(m.group(0), f"SIZE {float(m.group(1)) + 0.48:g} BY {m.group(2)} ;")
    elif edit == "size_h":
        bad = text.replace(m.group(0), f"SIZE {m.group(1)} BY 3.785 ;")
    elif edit == "direction":
        blk = text.index("  PIN Y\n")
        bad = text[:blk] + text[blk:].replace("DIRECTION OUTPUT", "DIRECTION INPUT", 1)
    elif edit == "use":
        bad = text.replace("USE GROUND", "USE SIGNAL", 1)
    elif edit == "shape":
        blk = text.index("  PIN VDD\n")
        bad = text[:blk] + text[blk:].replace("    SHAPE ABUTMENT ;\n", "", 1)
    elif edit == "drop_pin":
        s, e = text.index("  PIN A3\n"), text.index("  END A3\n") + len("  END A3\n")
        bad = text[:s] + text[e:]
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
    assert lef.check_lef(bad, _gds()), edit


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
        s, e = text.index("  PIN A1\n"), text.index("  END A1\n") + len("  END A1\n")
        bad = text[:e] + text[s:e] + text[e:]
    elif garble == "bad_number":
        r = _first_rect_of(text, "A2")
        bad = text.replace(r, r.replace("RECT ", "RECT 1.2.3 ", 1), 1)
    elif garble == "inverted_rect":
        r = _first_rect_of(text, "A2")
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
                   f"set m [[ord::get_db] findMaster {CELL}]\n"
                   "if {$m == \"NULL\"} { puts \"NO MASTER\"; exit 1 }\n"
                   "puts \"MASTER [$m getName] [$m getWidth] [$m getHeight]\"\nexit 0\n")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    p = subprocess.run([exe, "-no_init", "-exit", str(tcl)], capture_output=True, text=True, env=env,
                       cwd=tmp_path)
    out = p.stdout + p.stderr
    assert p.returncode == 0, out
    assert "idom.lef, created 1 library cells" in out, out
    assert not [ln for ln in out.splitlines() if re.search(r"\[(WARNING|ERROR)", ln)], out
    w = lef.parse_lef(need(LEF).read_text())[CELL].props["SIZE"].split(" BY ")[0]
    assert f"MASTER {CELL} {round(float(w) * 1000)} 3780" in out, out


def _planted(tmp_path, tag, ld, box):
    ly = db.Layout()
    ly.read(str(need(BUILD / "gds" / f"{CELL}.gds")))
    ly.cell(CELL).shapes(ly.layer(*ld)).insert(db.Box(*box))
    out = tmp_path / f"{tag}.gds"
    ly.write(str(out))
    return out


def test_two_pins_on_one_metal1_piece_fail(tmp_path):
    """A Metal1 bridge from the A1 pad to the A2 pad: one piece of Metal1 for two pins."""
    m = lef.parse_lef(need(VIEW).read_text())[CELL]
    a1, a2 = m.pins["A1"]["rects"]["Metal1"][0], m.pins["A2"]["rects"]["Metal1"][0]
    y = (a1.bottom + a1.top) // 2
    gds = _planted(tmp_path, "bridge", lef.M1, (a2.right - 10, y - 80, a1.left + 10, y + 80))
    with pytest.raises(lef.LefError, match="share one piece of Metal1"):
        lef.read_layout(gds, CELL)


def test_pin_shape_off_metal1_fails(tmp_path):
    """A labelled pin shape (8/2) that reaches past its Metal1."""
    m = lef.parse_lef(need(VIEW).read_text())[CELL]
    a1 = m.pins["A1"]["rects"]["Metal1"][0]
    gds = _planted(tmp_path, "off", lef.PIN, (a1.left, a1.bottom, a1.right, a1.top + 5))
    with pytest.raises(lef.LefError, match="not on Metal1"):
        lef.read_layout(gds, CELL)

"""Primitive PCells: bad parameters name the parameter and the rule and write nothing;
the cell GDS (drawn by the domino cell generator, pcells/domino.py) is rebuilt byte-identical;
the library loads in KLayout with -zz -r."""
from __future__ import annotations

import hashlib
import os
import subprocess
import sys

import pytest

from tests.conftest import BUILD, CELLS, ROOT, need

BAD = [
    ("IDOM_Stack", ["W=abc"], "W"),
    ("IDOM_Stack", ["L=0.125"], "Gat_a"),
    ("IDOM_Stack", ["W=0.10"], "Act_a"),
    ("IDOM_Stack", ["depth=0"], "depth"),
    ("IDOM_Stack", ["depth=x"], "depth"),
    ("IDOM_Foot", ["fingers=0"], "fingers"),
    ("IDOM_PreKeep", ["keeper_ratio=1.5"], "keeper_ratio"),
    ("IDOM_PreKeep", ["keeper_ratio=0"], "keeper_ratio"),
    ("IDOM_Inverter", ["Wp=3.0"], "Wp"),
    ("IDOM_TapStrip", ["pitch=0.50"], "0.48"),
    ("IDOM_TapStrip", ["pitch=0.24"], "0.48"),
    ("IDOM_TapStrip", ["kind=x"], "kind"),
]


def run_build(name, out, params):
    return subprocess.run([sys.executable, "-m", "pcells.build", name, str(out), *params],
                          cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("name,params,word", BAD)
def test_bad_parameter_names_it_and_writes_nothing(tmp_path, name, params, word):
    out = tmp_path / "x.gds"
    p = run_build(name, out, params)
    assert p.returncode != 0
    assert word in p.stderr, p.stderr
    assert not out.exists()


@pytest.mark.parametrize("name,params", [
    ("IDOM_Stack", ["depth=3"]), ("IDOM_Stack", ["type=p", "W=1.0", "depth=2", "fingers=2"]),
    ("IDOM_PreKeep", []), ("IDOM_Foot", []), ("IDOM_Inverter", []),
    ("IDOM_TapStrip", ["pitch=0.96", "sites=2"]),
    ("IDOM_Stack", ["L=0.13"]),  # exactly at Gat_a
])
def test_good_parameters_build(tmp_path, name, params):
    out = tmp_path / "x.gds"
    p = run_build(name, out, params)
    assert p.returncode == 0, p.stderr
    assert out.stat().st_size > 0


@pytest.mark.parametrize("cell", CELLS)
def test_cell_gds_is_byte_identical_when_rebuilt(cell, tmp_path):
    # each cell is drawn by the domino cell generator from its description
    a, b = tmp_path / "a.gds", tmp_path / "b.gds"
    for out in (a, b):
        p = subprocess.run([sys.executable, "-m", "pcells.domino", cell, str(out)], cwd=ROOT,
                           capture_output=True, text=True)
        assert p.returncode == 0, p.stderr
    built = need(BUILD / "gds" / f"{cell}.gds")
    digests = {hashlib.sha256(p.read_bytes()).hexdigest() for p in (a, b, built)}
    assert len(digests) == 1


def test_library_loads_in_klayout(tmp_path):
    script = tmp_path / "load.py"
    script.write_text(
        "import sys, pya\n"
        f"sys.path.insert(0, {str(ROOT)!r})\n"
        "import pcells.library\n"
        "ly = pya.Layout()\n"
        # a library bound to a technology is offered to layouts of that technology only
        "lib = [pya.Library.library_by_id(i) for i in pya.Library.library_ids()\n"
        "       if pya.Library.library_by_id(i).name() == 'IDOM']\n"
        "assert len(lib) == 1, 'IDOM registered %d times' % len(lib)\n"
        "if lib[0].technologies():\n"
        "    ly.technology_name = lib[0].technologies()[0]\n"
        "names = []\n"
        "for n in ('IDOM_Stack', 'IDOM_PreKeep', 'IDOM_Foot', 'IDOM_Inverter', 'IDOM_TapStrip'):\n"
        "    c = ly.create_cell(n, 'IDOM', {})\n"
        "    assert c is not None and not c.bbox().empty(), n\n"
        "    names.append(n)\n"
        "print('LOADED', len(names))\n")
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    p = subprocess.run(["klayout", "-zz", "-r", str(script)], capture_output=True, text=True,
                       env=env, cwd=tmp_path)
    assert p.returncode == 0, p.stderr
    assert "LOADED 5" in p.stdout, p.stdout + p.stderr

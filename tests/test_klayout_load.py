"""The PCell library IDOM loads in KLayout the way README.md documents it (issue 5 item 4).

Every test works in a fresh copy of the repository (the files git tracks plus the new files
.gitignore does not exclude, copied to a temporary folder, as a clone would hold them), runs the
commands of the README section "Loading the PCell library in KLayout" as written there, with
HOME an empty folder and PYTHONPATH (and KLayout's own path variables) unset.

  * the check command (read out of README.md) exits 0 and prints the one line the README shows,
    naming IDOM, the kit's technology and every PCell of the library;
  * a control: the same environment gives KLayout's Python no path to the repository (a script
    beside library.py that imports pcells without the bootstrap fails), so the pass above comes
    from library.py itself;
  * without PDK_ROOT, or with a PDK_ROOT that holds no kit, the command exits 1 with one
    `error:` line and no traceback;
  * the autorun macro, installed the README's way (KLAYOUT_PATH, or the symbolic link in
    ~/.klayout/pymacros), registers IDOM for the kit's technology when KLayout starts: a batch
    script finds it with Library.library_by_name("IDOM", tech), not for another technology,
    and each PCell draws shapes on a layout of that technology; IDOM_DominoCell draws the same
    geometry and labels as pcells/domino.py writes for that cell;
  * without PDK_ROOT the macro says so.
A missing tool (git, klayout), a missing PDK_ROOT or a README without the commands fails.
"""
from __future__ import annotations

import json
import os
import re
import shlex
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

import klayout.db as db
import pytest

from tests.conftest import ROOT

README = ROOT / "README.md"
SECTION = "## Loading the PCell library in KLayout"
LIB = "IDOM"
# variables that would hand KLayout a path or a configuration the new user does not have
DROP_ENV = ("PYTHONPATH", "PYTHONHOME", "PYTHONSTARTUP", "PYTHONUSERBASE", "KLAYOUT_PATH",
            "KLAYOUT_HOME", "KLAYOUT_PYTHONPATH")


# -- what the README says -------------------------------------------------------------------
def readme_section() -> str:
    if not README.is_file():
        pytest.fail(f"missing: {README}")
    text = README.read_text()
    i = text.find(f"\n{SECTION}\n")
    if i < 0:
        pytest.fail(f"README.md has no section {SECTION!r}")
    j = text.find("\n## ", i + len(SECTION) + 1)
    return text[i:] if j < 0 else text[i:j]


def code_lines(section: str) -> list[str]:
    lines, inside = [], False
    for line in section.splitlines():
        if line.startswith("```"):
            inside = not inside
        elif inside and line.strip():
            lines.append(line.strip())
    if inside:
        pytest.fail("README section: a code block is not closed")
    return lines


def one(lines: list[str], pred, what: str) -> str:
    hits = [ln for ln in lines if pred(ln)]
    if len(hits) != 1:
        pytest.fail(f"README section {SECTION!r}: expected one code line with {what}, "
                    f"found {len(hits)}: {hits}")
    return hits[0]


def load_command() -> str:
    """The check command: the one code line of the section that runs pcells/library.py; every
    other mention of a klayout command on pcells/library.py in README.md must be the same."""
    cmd = one(code_lines(readme_section()), lambda ln: ln.startswith("klayout ")
              and "pcells/library.py" in ln, "the klayout command on pcells/library.py")
    others = set(re.findall(r"klayout [^`\n]*pcells/library\.py", README.read_text()))
    if others != {cmd}:
        pytest.fail(f"README.md names different commands for pcells/library.py: {sorted(others)}")
    return cmd


def expected_line() -> str:
    return one(code_lines(readme_section()), lambda ln: ln.startswith(f"{LIB} registered"),
               f"the line the command prints ('{LIB} registered ...')")


def export_line() -> str:
    return one(code_lines(readme_section()), lambda ln: ln.startswith("export KLAYOUT_PATH="),
               "export KLAYOUT_PATH=")


def link_line() -> str:
    return one(code_lines(readme_section()), lambda ln: "ln -s" in ln, "ln -s")


# -- the kit, the tools, a new user's environment ----------------------------------------------
def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set: these tests load the library against the kit")
    return Path(root)


def kit_tech() -> str:
    """The kit's technology name, read here independently of pcells/library.py."""
    lyts = sorted((pdk_root() / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech").glob("*.lyt"))
    if len(lyts) != 1:
        pytest.fail(f"expected one .lyt file in the kit, found {lyts}")
    name = (ET.parse(lyts[0]).getroot().findtext("name") or "").strip()
    if not name:
        pytest.fail(f"{lyts[0]} has no <name>")
    return name


def need_tool(name: str) -> str:
    path = shutil.which(name)
    if not path:
        pytest.fail(f"{name} is not on PATH")
    return path


def user_env(home: Path, drop_pdk: bool = False, **extra) -> dict:
    env = {k: v for k, v in os.environ.items() if k not in DROP_ENV}
    if drop_pdk:
        env.pop("PDK_ROOT", None)
    env["HOME"] = str(home)
    env.update({k: str(v) for k, v in extra.items()})
    return env


def fresh_copy(dst: Path) -> Path:
    """The files a clone of the working tree holds: tracked files and new files that
    .gitignore does not exclude (no build outputs, no .venv, no caches)."""
    need_tool("git")
    p = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"],
                       cwd=ROOT, capture_output=True)
    if p.returncode != 0:
        pytest.fail(f"git ls-files failed: {p.stderr.decode()}")
    files = sorted({f for f in p.stdout.decode().split("\0") if f})
    dst.mkdir(parents=True)
    for f in files:
        src = ROOT / f
        if not src.is_file():      # tracked but deleted in the working tree: not in the copy
            continue
        (dst / f).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(src, dst / f)
    for must in ("pcells/library.py", "pcells/klayout/pymacros/idom_library.lym", "README.md"):
        if not (dst / must).is_file():
            pytest.fail(f"the fresh copy lacks {must} (not tracked and not a new file?)")
    return dst


def klayout(args: list[str], cwd: Path, env: dict) -> subprocess.CompletedProcess:
    need_tool("klayout")
    return subprocess.run(args, cwd=cwd, env=env, capture_output=True, text=True)


def shell(script: str, cwd: Path, env: dict) -> subprocess.CompletedProcess:
    need_tool("bash")
    return subprocess.run(["bash", "-c", script], cwd=cwd, env=env, capture_output=True,
                          text=True)


def out(p: subprocess.CompletedProcess) -> str:
    return f"exit {p.returncode}\n--- stdout\n{p.stdout}\n--- stderr\n{p.stderr}"


@pytest.fixture
def user(tmp_path):
    """(fresh copy of the repository, empty HOME)"""
    home = tmp_path / "home"
    home.mkdir()
    return fresh_copy(tmp_path / "clone"), home


def expected_pcells() -> list[str]:
    from pcells.library import PCELLS
    return sorted(PCELLS)


# -- the check command ---------------------------------------------------------------------
def test_readme_command_registers_the_library(user):
    copy, home = user
    cmd = load_command()
    p = klayout(shlex.split(cmd), copy, user_env(home))
    assert p.returncode == 0, out(p)
    lines = [ln for ln in p.stdout.splitlines() if ln.strip()]
    assert lines == [expected_line()], out(p)
    m = re.fullmatch(rf"{LIB} registered for technology (\S+): (\d+) PCells (.+)", lines[0])
    assert m, lines[0]
    names = m.group(3).split(", ")
    assert m.group(1) == kit_tech()
    assert names == expected_pcells() and int(m.group(2)) == len(names), lines[0]
    assert "ERROR" not in p.stderr and "Traceback" not in p.stderr, out(p)


def test_control_klayout_python_alone_does_not_find_the_repository(user):
    """The environment of the test above gives KLayout's Python no path to the copy: a script
    beside library.py that imports pcells without library.py's bootstrap fails."""
    copy, home = user
    (copy / "pcells" / "control_no_bootstrap.py").write_text("import pcells.geometry\n")
    p = klayout(["klayout", "-zz", "-r", "pcells/control_no_bootstrap.py"], copy,
                user_env(home))
    assert p.returncode != 0, out(p)
    assert "No module named 'pcells'" in p.stdout + p.stderr, out(p)


def test_readme_command_without_pdk_root_says_so(user):
    copy, home = user
    p = klayout(shlex.split(load_command()), copy, user_env(home, drop_pdk=True))
    assert p.returncode == 1, out(p)
    assert f"error: PCell library {LIB} not loaded: PDK_ROOT is not set" in p.stderr, out(p)
    for word in ("Traceback", "ModuleNotFoundError", "registered"):
        assert word not in p.stdout + p.stderr, out(p)


def test_readme_command_with_pdk_root_without_kit_says_so(user, tmp_path):
    copy, home = user
    nokit = tmp_path / "nokit"
    nokit.mkdir()
    p = klayout(shlex.split(load_command()), copy, user_env(home, PDK_ROOT=nokit))
    assert p.returncode == 1, out(p)
    assert f"error: PCell library {LIB} not loaded:" in p.stderr, out(p)
    assert "technology file" in p.stderr and str(nokit) in p.stderr, out(p)
    assert "Traceback" not in p.stdout + p.stderr and "registered" not in p.stdout, out(p)


# -- the autorun macro ---------------------------------------------------------------------
CHECK = '''\
import json, sys
import pya
res = {"has_tech": pya.Technology.has_technology(tech), "lib": False}
lib = pya.Library.library_by_name("IDOM", tech)
if lib is not None:
    res["lib"] = True
    res["lib_techs"] = list(lib.technologies())
    res["other_tech"] = pya.Library.library_by_name("IDOM", "nokit") is not None
    res["module_file"] = sys.modules["pcells.library"].__file__
    ly = pya.Layout()
    ly.technology_name = tech
    ln, dt = (int(v) for v in activ.split("/"))
    li_activ = ly.layer(ln, dt)
    res["pcells"] = {}
    for name in lib.layout().pcell_names():
        c = ly.create_cell(name, "IDOM", {})
        n = 0 if c is None else sum(c.shapes(li).size() for li in ly.layer_indexes())
        na = 0 if c is None else c.shapes(li_activ).size()
        res["pcells"][name] = [n, na]
    decl = lib.layout().pcell_declaration("IDOM_DominoCell")
    res["domino_cell"] = decl.get_parameters()[0].default
    d = pya.Layout()
    d.technology_name = tech
    proxy = d.create_cell("IDOM_DominoCell", "IDOM", {"cell": res["domino_cell"]})
    top = d.create_cell("FLAT")
    top.insert(pya.CellInstArray(proxy.cell_index(), pya.Trans()))
    top.flatten(True)
    opt = pya.SaveLayoutOptions()
    opt.write_context_info = False
    d.write(out_gds, opt)
print("RESULT " + json.dumps(res))
'''


def run_check(copy: Path, home: Path, env: dict, prefix: str, tmp: Path):
    script = tmp / "check_idom.py"
    script.write_text(CHECK)
    gds = tmp / "domino_pcell.gds"
    from pdk.rules import default_rules
    ln, dt = default_rules().kit_layer("Activ")
    run = (f"exec klayout -zz -rd tech={shlex.quote(kit_tech())} -rd activ={ln}/{dt} "
           f"-rd out_gds={shlex.quote(str(gds))} -r {shlex.quote(str(script))}")
    p = shell(f"{prefix}\n{run}\n" if prefix else run, copy, env)
    res = [ln for ln in p.stdout.splitlines() if ln.startswith("RESULT ")]
    assert p.returncode == 0 and len(res) == 1, out(p)
    return json.loads(res[0][len("RESULT "):]), gds, p


def layer_content(path: Path):
    ly = db.Layout()
    ly.read(str(path))
    tops = ly.top_cells()
    assert len(tops) == 1, [c.name for c in tops]
    top = tops[0]
    regions, texts = {}, set()
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        key = (info.layer, info.datatype)
        r = db.Region(top.begin_shapes_rec(li))
        if not r.is_empty():
            regions[key] = r
        for s in top.each_shape(li):
            if s.is_text():
                texts.add((key, s.text_string, s.text_trans.disp.x, s.text_trans.disp.y))
    return regions, texts


def check_library(res: dict, copy: Path, p, tmp: Path, gds: Path) -> None:
    tech = kit_tech()
    assert res["has_tech"], f"technology {tech} not known to KLayout\n{out(p)}"
    assert res["lib"], f"library_by_name({LIB!r}, {tech!r}) is None\n{out(p)}"
    assert res["lib_techs"] == [tech]
    assert res["other_tech"] is False          # not offered for another technology
    assert Path(res["module_file"]).resolve() == (copy / "pcells" / "library.py").resolve()
    assert sorted(res["pcells"]) == expected_pcells()
    for name, (n, n_activ) in res["pcells"].items():
        assert n > 0 and n_activ > 0, f"{name} drew {n} shapes, {n_activ} on Activ"
    assert "ERROR" not in p.stderr, out(p)
    # IDOM_DominoCell against the cell's own generator (pcells/domino.py) run in the copy
    ref = tmp / "domino_ref.gds"
    q = subprocess.run([sys.executable, "-m", "pcells.domino", res["domino_cell"], str(ref)],
                       cwd=copy, env=dict(os.environ, PYTHONPATH=str(copy)),
                       capture_output=True, text=True)
    assert q.returncode == 0 and ref.is_file(), out(q)
    (ra, ta), (rb, tb) = layer_content(gds), layer_content(ref)
    assert sorted(ra) == sorted(rb)
    for key in ra:
        assert (ra[key] ^ rb[key]).is_empty(), f"layer {key} differs"
    assert ta == tb and ta, "labels differ"


def test_autorun_macro_via_klayout_path(user, tmp_path):
    copy, home = user
    res, gds, p = run_check(copy, home, user_env(home), export_line(), tmp_path)
    check_library(res, copy, p, tmp_path, gds)


def test_autorun_macro_via_link_in_home(user, tmp_path):
    """The README's alternative: KLAYOUT_PATH holds the kit's folder alone, the macro is a
    link in ~/.klayout/pymacros."""
    copy, home = user
    kit = pdk_root() / "ihp-sg13g2" / "libs.tech" / "klayout"
    env = user_env(home, KLAYOUT_PATH=kit)
    link = shell(link_line(), copy, env)
    assert link.returncode == 0, out(link)
    assert (home / ".klayout" / "pymacros" / "idom_library.lym").is_symlink()
    res, gds, p = run_check(copy, home, env, "", tmp_path)
    check_library(res, copy, p, tmp_path, gds)


def test_autorun_macro_without_pdk_root_says_so(user, tmp_path):
    copy, home = user
    res, _gds, p = run_check(copy, home, user_env(home, drop_pdk=True), export_line(), tmp_path)
    assert res["lib"] is False, out(p)
    assert f"{LIB} not loaded" in p.stderr and "PDK_ROOT is not set" in p.stderr, out(p)

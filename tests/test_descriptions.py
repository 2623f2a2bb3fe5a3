"""The cell descriptions (cells/describe.py) and the rule that only cells/ and tests/ name a cell.

a) Every cell of cells/list.txt loads. Each consistency check of the loader is shown to fail on
   a damaged copy of the AO32 description (one damage per case, written to a tmp folder and
   loaded from there): the function differing from the network at one pattern, an input in
   two stacks, a data-arc state that does not sensitise its pin, a clock-arc state that leaves
   the output low, a charge-sharing pattern that discharges, port_order missing a port,
   supplies that are not the template's rails, a name differing from its folder, a missing
   field; and the loader's other checks (kind, stack sizes, a device in two roles, sizes,
   liberty_function, keeper and clock-cap states, constraint groups and kinds, data arcs of a
   non-input, pattern widths, fault entries naming nothing). Each must raise DescriptionError
   (with the reason of its check); the undamaged copy loads from the same tmp folder. The
   library cell's characterisation coverage (arcs, constraints, patterns) is pinned, since the
   char tests take their expectations from the description.

b) The naming scan: no module outside cells/ and tests/ names a cell, a pin, a net, a device
   or a stack. The names are those of every description of cells/list.txt: the cell name, the
   footprint, the signal ports (the supplies are not: they are the slice template's rails,
   pdk/template.py), the dynamic, foot and inner nets, and the device names (a stack is named
   only by its inputs, devices and inner nets). Scanned: every git-tracked or new (untracked,
   not ignored) file ending in .py .mk .tcl .sdc .v .sh .rb .lym, every Makefile and the CI
   script .ci/run, outside cells/ and tests/ (YAML and Markdown are data and prose, not
   scanned).
     Python: the file is tokenized; a STRING token (docstrings and f-strings included) fails
       when its text equals a name, or holds a name of two or more characters as a whole
       word, or holds a cell name anywhere; an identifier (NAME token) fails when it equals a
       cell name. Comments are not scanned.
     Other files: a name as a whole word outside comments fails (``#`` comments in make,
       shell, Ruby, Tcl, SDC and macro files; ``//`` and ``/* */`` in Verilog). A name of one
       character counts only as a token of its own: between quotes, or after a ``/`` (a pin
       of a hierarchical path), or alone between blanks.
   Exempt: the block's netlist block/src/*.v, a user design that instantiates the cells, not a
   flow stage (a design names the cells it uses; the flow stages must not); and the committed
   library views views/*.v: they are the flow's products, written from the descriptions (the
   Verilog view holds every cell's module by construction) and compared with the regenerated
   ones by the tests; they are not a module of the flow. The block's constraints
   (block/constraint.sdc) are scanned.
   A file that cannot be read or tokenized fails the scan (it is never skipped).
"""
from __future__ import annotations

import copy
import fnmatch
import io
import re
import subprocess
import tokenize
from pathlib import Path

import pytest
import yaml

from cells.describe import SEQ_KINDS, DescriptionError, cell_names, load, load_all
from conftest import CELL, CELLS, ROOT

# -- a) descriptions ----------------------------------------------------------------------------


def test_every_listed_cell_loads():
    names = cell_names()
    assert names == CELLS and names
    cells = load_all()
    assert [c.name for c in cells] == names
    for c in cells:
        assert c.folder == ROOT / "cells" / c.name
        for p in (c.yaml_path, c.schematic, c.verilog):
            assert p.is_file(), p


RAW = yaml.safe_load((ROOT / "cells" / CELL / "cell.yaml").read_text())


def _load_copy(d: dict, tmp_path: Path, folder: str = CELL):
    (tmp_path / folder).mkdir(parents=True, exist_ok=True)
    (tmp_path / folder / "cell.yaml").write_text(yaml.safe_dump(d, sort_keys=False))
    return load(folder, tmp_path)


def _term(c, k: int) -> str:
    return " & ".join(p if b else f"!{p}" for p, b in c.pattern_bits(k).items())


# each damage: (id, change of the raw description, text the error must hold)
def _function_adds_one(d, c):
    k = c.false_patterns()[-1]
    d["function"] = f"({d['function']}) | ({c.clock} & {_term(c, k)})"


def _function_drops_one(d, c):
    k = c.true_patterns()[0]
    d["function"] = f"({d['function']}) & !({_term(c, k)})"


def _input_in_two_stacks(d, c):
    a, b = d["network"][0], d["network"][1]
    b["inputs"].append(a["inputs"][0])
    b["devices"].append("MNdup")
    b["inner"].append("ndup")


def _input_in_no_stack(d, c):
    s = d["network"][0]
    s["inputs"].pop()
    s["devices"].pop()
    s["inner"].pop()


def _data_arc_not_sensitising(d, c):
    pin = next(p for p, st in d["char"]["data_arcs"].items() if st)
    d["char"]["data_arcs"][pin] = d["char"]["data_arcs"][pin][:-1]


def _data_arc_always_high(d, c):
    pin = next(iter(d["char"]["data_arcs"]))
    d["char"]["data_arcs"][pin] = [p for p in c.inputs if p != pin]


def _clock_arc_low(d, c):
    d["char"]["clock_arc_states"][0] = d["char"]["clock_arc_states"][0][:-1]


def _charge_sharing_discharges(d, c):
    d["char"]["charge_sharing_patterns"] = [c.pattern_name(c.false_patterns()[-1]),
                                            c.pattern_name(c.true_patterns()[0])]


def _port_order_missing(d, c):
    d["port_order"] = [p for p in d["port_order"] if p != c.signals[-1]]


def _supplies_renamed(d, c):
    d["supplies"] = {"power": "VPWR", "ground": "VGND"}


def _supplies_swapped(d, c):
    d["supplies"] = {"power": c.ground, "ground": c.power}


def _port_in_a_stack_inner(d, c):
    d["network"][0]["inner"][0] = c.output


def _kind_unknown(d, c):
    d["kind"] = "domino_nokit"


def _stack_device_count(d, c):
    d["network"][0]["devices"].pop()


def _device_two_roles(d, c):
    d["roles"]["keeper"] = list(d["roles"]["keeper"]) + [d["roles"]["precharge"][0]]


def _size_not_positive(d, c):
    d["sizes"]["Wk"] = 0


def _liberty_function_differs(d, c):
    k = c.false_patterns()[-1]
    d["liberty_function"] = f"({d['liberty_function']}) | ({c.clock} & {_term(c, k)})"


def _keeper_state_no_discharge(d, c):
    d["char"]["keeper_state"] = d["char"]["keeper_state"][:-1]


def _clock_cap_state_no_switch(d, c):
    d["char"]["clock_cap_state"] = []


def _constraint_group_missing_pin(d, c):
    d["char"]["constraint_groups"][0] = d["char"]["constraint_groups"][0][:-1]


def _constraint_kind_unknown(d, c):
    d["char"]["constraints"] = ["setup_rising"]


def _data_arc_of_the_clock(d, c):
    d["char"]["data_arcs"][c.clock] = []


def _pattern_of_wrong_width(d, c):
    d["char"]["leakage_states"] = ["1" * (len(c.inputs) + 1)]


def _data_arc_dropped(d, c):
    d["char"]["data_arcs"].pop(next(iter(d["char"]["data_arcs"])))
    for g in d["char"]["constraint_groups"]:
        g[:] = [p for p in g if p in d["char"]["data_arcs"]]


def _constraints_one_kind(d, c):
    d["char"]["constraints"] = ["setup_falling"]


def _leakage_without_standby(d, c):
    d["char"]["leakage_states"] = [c.pattern_name(k) for k in range(1, c.n_patterns)]


def _function_patterns_all_low(d, c):
    d["char"]["function_patterns"] = [c.pattern_name(k) for k in c.false_patterns()]


def _function_patterns_all_high(d, c):
    d["char"]["function_patterns"] = [c.pattern_name(k) for k in c.true_patterns()]


def _charge_sharing_empty(d, c):
    d["char"]["charge_sharing_patterns"] = []


DAMAGES = [
    ("data_arc_dropped", _data_arc_dropped, "must hold every data input"),
    ("constraints_one_kind", _constraints_one_kind, "must be setup_falling and hold_falling"),
    ("leakage_without_standby_pattern", _leakage_without_standby, "standby pattern"),
    ("function_patterns_output_low_only", _function_patterns_all_low, "both high and low"),
    ("function_patterns_output_high_only", _function_patterns_all_high, "both high and low"),
    ("charge_sharing_patterns_empty", _charge_sharing_empty, "is empty"),
    ("kind_unknown", _kind_unknown, "kind"),
    ("stack_devices_fewer_than_inputs", _stack_device_count, "devices and"),
    ("device_with_two_roles", _device_two_roles, "two roles"),
    ("size_not_positive", _size_not_positive, "positive"),
    ("liberty_function_differs", _liberty_function_differs, "liberty_function differs"),
    ("keeper_state_does_not_discharge", _keeper_state_no_discharge, "keeper_state"),
    ("clock_cap_state_does_not_switch", _clock_cap_state_no_switch, "clock_cap_state"),
    ("constraint_group_missing_a_pin", _constraint_group_missing_pin, "constraint_groups"),
    ("constraint_kind_unknown", _constraint_kind_unknown, "constraint"),
    ("data_arc_of_a_non_input", _data_arc_of_the_clock, "not a data input"),
    ("pattern_of_wrong_width", _pattern_of_wrong_width, "is not a pattern"),
    ("function_adds_one_pattern", _function_adds_one, "the network gives"),
    ("function_drops_one_pattern", _function_drops_one, "the network gives"),
    ("input_in_two_stacks", _input_in_two_stacks, "exactly one stack"),
    ("input_in_no_stack", _input_in_no_stack, "exactly one stack"),
    ("data_arc_state_not_sensitising", _data_arc_not_sensitising, "does not follow"),
    ("data_arc_state_output_always_high", _data_arc_always_high, "does not follow"),
    ("clock_arc_state_leaves_output_low", _clock_arc_low, "does not make"),
    ("charge_sharing_pattern_discharges", _charge_sharing_discharges, "discharges"),
    ("port_order_missing_a_port", _port_order_missing, "port_order"),
    ("supplies_not_the_rails", _supplies_renamed, "rails"),
    ("supplies_swapped", _supplies_swapped, "rails"),
    ("inner_net_names_a_port", _port_in_a_stack_inner, "inner nets"),
]


def test_undamaged_copy_loads(tmp_path):
    c = _load_copy(copy.deepcopy(RAW), tmp_path)
    assert c.name == CELL and c.network == load(CELL).network


def _assert_refused(raw: dict, cell: str, case, tmp_path):
    """The damage of `case` (id, change, text) applied to a copy of `raw` (the description of
    `cell`) changes it and is refused with that text."""
    label, damage, why = case
    d = copy.deepcopy(raw)
    damage(d, load(cell))
    assert d != raw, label
    with pytest.raises(DescriptionError) as e:
        _load_copy(d, tmp_path, cell)
    assert why in str(e.value), str(e.value)


@pytest.mark.parametrize("case", DAMAGES, ids=[d[0] for d in DAMAGES])
def test_damaged_description_is_refused(case, tmp_path):
    _assert_refused(RAW, CELL, case, tmp_path)


def test_function_damage_differs_in_one_pattern_only():
    """The function damages above change exactly one of the patterns (clock high)."""
    from cells.describe import compile_function
    c = load(CELL)
    names = c.inputs + [c.clock]
    for damage in (_function_adds_one, _function_drops_one):
        d = copy.deepcopy(RAW)
        damage(d, c)
        f, g = compile_function(RAW["function"], names), compile_function(d["function"], names)
        diff = [k for k in range(c.n_patterns)
                if f({**c.pattern_bits(k), c.clock: 1}) != g({**c.pattern_bits(k), c.clock: 1})]
        assert len(diff) == 1


def test_name_differing_from_its_folder_is_refused(tmp_path):
    with pytest.raises(DescriptionError) as e:
        _load_copy(copy.deepcopy(RAW), tmp_path, folder=CELL + "_other")
    assert "differs from its folder" in str(e.value)


REQUIRED = ["name", "kind", "function", "liberty_function", "footprint", "drive", "inputs",
            "clock", "output", "supplies", "port_order", "nets", "network", "roles", "sizes",
            "char", "supplies.power", "supplies.ground", "nets.dynamic", "nets.foot",
            "roles.precharge", "roles.keeper", "roles.foot", "roles.inverter", "sizes.L",
            "sizes.Wn", "sizes.Wp", "sizes.Wk", "sizes.Lk", "network.0.inputs",
            "network.0.devices", "char.clock_arc_states", "char.data_arcs",
            "char.keeper_state", "char.clock_cap_state", "char.leakage_states",
            "char.function_patterns", "char.charge_sharing_patterns"]


@pytest.mark.parametrize("field", REQUIRED)
def test_missing_field_is_refused(field, tmp_path):
    d = copy.deepcopy(RAW)
    *path, last = field.split(".")
    node = d
    for k in path:
        node = node[int(k)] if isinstance(node, list) else node[k]
    assert last in node, field
    del node[last]
    with pytest.raises(DescriptionError) as e:
        _load_copy(d, tmp_path)
    assert "missing" in str(e.value), str(e.value)


@pytest.mark.parametrize("key,value", [("contact_removed", "nopin"), ("lef_pin", "nopin"),
                                       ("inner_cut", "nonet"), ("label_swap", ["nopin", "A1"]),
                                       ("size_faults", [{"device": "nodev", "param": "w"}]),
                                       ("size_faults", [{"device": "MNa2", "param": "m"}])])
def test_fault_entry_naming_nothing_is_refused(key, value, tmp_path):
    d = copy.deepcopy(RAW)
    d["faults"][key] = value
    with pytest.raises(DescriptionError) as e:
        _load_copy(d, tmp_path)
    assert f"faults.{key}" in str(e.value)


def test_library_cell_characterisation_coverage():
    """The char tests (test_char_build, test_char_independent) take the arcs, constraint kinds
    and patterns they expect from the description, and the loader sets no floor on them; so the
    library cell's description is pinned here to the coverage those tests asserted before the
    descriptions: a rising data arc and setup_falling/hold_falling on every input, every input
    pattern in the function check and the leakage table, every false pattern in the
    charge-sharing runs."""
    c = load(CELL)
    assert c.data_arc_pins == c.inputs and len(c.inputs) == 5
    assert sorted(c.constraint_kinds) == ["hold_falling", "setup_falling"]
    assert c.function_patterns() == c.leakage_patterns() == list(range(c.n_patterns))
    assert c.n_patterns == 32
    assert c.charge_sharing_patterns() == c.false_patterns() and len(c.false_patterns()) == 21


# -- b) the naming scan -------------------------------------------------------------------------
SUFFIXES = (".py", ".mk", ".tcl", ".sdc", ".v", ".sh", ".rb", ".lym")
# files scanned by name (no ending): the Makefile of every folder and the CI script
NAMED = ("Makefile", "run")
OWN_DIRS = ("cells/", "tests/")
# the block's netlist: a user design that instantiates the cells, not a flow stage; the
# committed library views: products of the flow written from the descriptions
EXEMPT = ("block/src/*.v", "views/*.v")
WORD = r"(?<![A-Za-z0-9_]){}(?![A-Za-z0-9_])"


def description_names(cells=None) -> tuple[set[str], set[str]]:
    """(every name, the cell names) of the descriptions of cells/list.txt."""
    names, cell_set = set(), set()
    for c in cells if cells is not None else load_all():
        cell_set.add(c.name)
        names |= {c.name, c.footprint, *c.signals, *c.dynamic_nets, c.foot_net, *c.inner_nets,
                  *c.all_devices}
    if cells is None:
        # the end-caps: their names and their devices (their ports are the template's rails
        # and body nets, named in pdk/template.py like the rails of every cell)
        for n in cell_names(kinds=("endcap",)):
            e = load(n)
            cell_set.add(e.name)
            names |= {e.name, *e.devices.values()}
        # the sequential cells: their names, pins, inner nets and devices
        for n in cell_names(kinds=SEQ_KINDS):
            q = load(n)
            cell_set.add(q.name)
            names |= {q.name, q.footprint, *q.signals, *q.inner_nets,
                      *(d.name for d in q.devices)}
    return names, cell_set


def scanned_files(root: Path = ROOT) -> list[str]:
    """Repo-relative paths of the files the scan reads."""
    def git(*args):
        p = subprocess.run(["git", *args], cwd=root, capture_output=True, text=True)
        if p.returncode != 0:
            pytest.fail(f"git {' '.join(args)} failed: {p.stderr}")
        return [ln for ln in p.stdout.splitlines() if ln]
    files = set(git("ls-files")) | set(git("ls-files", "--others", "--exclude-standard"))
    out = []
    for f in sorted(files):
        if f.startswith(OWN_DIRS) or any(fnmatch.fnmatch(f, e) for e in EXEMPT):
            continue
        if not (f.endswith(SUFFIXES) or Path(f).name in NAMED):
            continue
        if (root / f).is_file():
            out.append(f)
    return out


def _string_body(tok: str) -> str:
    m = re.match(r"(?is)^[a-z]*('''|\"\"\"|'|\")(.*)\1$", tok)
    if not m:
        raise ValueError(f"string token not understood: {tok[:40]!r}")
    return m.group(2)


def _string_hits(body: str, names: set[str], cells: set[str]) -> list[str]:
    hits = []
    for n in sorted(names):
        if body == n:
            hits.append(n)
        elif len(n) >= 2 and re.search(WORD.format(re.escape(n)), body):
            hits.append(n)
        elif n in cells and n in body:
            hits.append(n)
    return hits


def _python_strings(text: str):
    """(line, kind, text) of the STRING and NAME tokens of a Python source; an f-string (which
    Python 3.12 splits into parts) is one string, its whole source text."""
    lines = text.splitlines(keepends=True)
    toks = list(tokenize.generate_tokens(io.StringIO(text).readline))
    fstart = getattr(tokenize, "FSTRING_START", None)
    fend = getattr(tokenize, "FSTRING_END", None)
    i = 0
    while i < len(toks):
        t = toks[i]
        if fstart is not None and t.type == fstart:
            depth, j = 1, i + 1
            while depth:
                depth += (toks[j].type == fstart) - (toks[j].type == fend)
                j += 1
            (r0, c0), (r1, c1) = t.start, toks[j - 1].end
            src = "".join(lines[r0 - 1:r1])
            start = c0
            end = len(src) - len(lines[r1 - 1]) + c1
            yield t.start[0], "string", src[start:end]
            i = j
            continue
        if t.type == tokenize.STRING:
            yield t.start[0], "string", t.string
        elif t.type == tokenize.NAME:
            yield t.start[0], "name", t.string
        i += 1


def scan_python(text: str, names: set[str], cells: set[str]) -> list[tuple[int, str]]:
    out = []
    for line, kind, s in _python_strings(text):
        if kind == "string":
            out += [(line, n) for n in _string_hits(_string_body(s), names, cells)]
        elif s in cells:
            out.append((line, s))
    return out


def _strip_hash_comment(line: str) -> str:
    """The line without its ``#`` comment: a ``#`` at the start, or after a blank or ``;``,
    outside quotes, and not escaped (``\\#``) or a shell ``$#``."""
    q = None
    for i, ch in enumerate(line):
        if q:
            if ch == q and line[i - 1] != "\\":
                q = None
            continue
        if ch in "\"'":
            q = ch
        elif ch == "#" and (i == 0 or line[i - 1] in " \t;") :
            return line[:i]
    return line


def _strip_verilog_comments(text: str) -> str:
    text = re.sub(r"/\*.*?\*/", lambda m: "\n" * m.group(0).count("\n"), text, flags=re.S)
    return "\n".join(re.sub(r"//.*", "", ln) for ln in text.splitlines())


def scan_other(path: str, text: str, names: set[str]) -> list[tuple[int, str]]:
    code = (_strip_verilog_comments(text).splitlines() if path.endswith(".v")
            else [_strip_hash_comment(ln) for ln in text.splitlines()])
    out = []
    for i, ln in enumerate(code, 1):
        for n in sorted(names):
            if len(n) >= 2:
                pat = WORD.format(re.escape(n))
            else:
                pat = (rf"([\"']{re.escape(n)}[\"']|/{re.escape(n)}(?![A-Za-z0-9_])"
                       rf"|(?<!\S){re.escape(n)}(?!\S))")
            if re.search(pat, ln):
                out.append((i, n))
    return out


def scan_file(path: Path, rel: str, names: set[str], cells: set[str]) -> list[tuple[int, str]]:
    """(line, name) of every name the file holds where it must not; raises on a file that
    cannot be read or tokenized."""
    text = Path(path).read_text()
    if rel.endswith(".py"):
        return scan_python(text, names, cells)
    return scan_other(rel, text, names)


def scan_repo(root: Path = ROOT) -> dict[str, list[tuple[int, str]]]:
    names, cells = description_names()
    out = {}
    for rel in scanned_files(root):
        try:
            hits = scan_file(root / rel, rel, names, cells)
        except (OSError, UnicodeDecodeError, tokenize.TokenError, SyntaxError, ValueError) as e:
            hits = [(0, f"cannot be scanned: {type(e).__name__}: {e}")]
        if hits:
            out[rel] = hits
    return out


def test_names_hold_every_kind():
    names, cells = description_names()
    c = load(CELL)
    endcaps = cell_names(kinds=("endcap",))
    assert endcaps and cells == set(CELLS) | set(endcaps) | set(cell_names(kinds=SEQ_KINDS))
    for n in endcaps:
        assert {n, *load(n).devices.values()} <= names
    assert {c.name, c.footprint, c.dynamic, c.foot_net} <= names
    assert set(c.signals) <= names and set(c.inner_nets) <= names
    assert set(c.evaluation_devices) <= names and set(c.roles["keeper"]) <= names
    assert c.power not in names and c.ground not in names


def test_scan_covers_the_flow():
    files = scanned_files()
    assert "Makefile" in files
    for d in ("extract/", "signoff/", "char/", "pcells/", "pdk/", "block/"):
        assert any(f.startswith(d) for f in files), d
    assert any(f.endswith(".mk") for f in files) and any(f.endswith(".tcl") for f in files)
    assert not any(f.startswith(OWN_DIRS) for f in files)
    assert ".ci/run" in files and "block/constraint.sdc" in files
    assert any(f.endswith(".lym") for f in files)
    assert not any(f.startswith("block/src/") for f in files)
    assert not any(f.startswith("views/") for f in files)


def test_no_module_outside_cells_and_tests_names_a_cell():
    bad = scan_repo()
    assert not bad, "modules naming a cell, pin, net or device:\n" + "\n".join(
        f"  {f}: " + ", ".join(f"line {ln} {n!r}" for ln, n in hits[:8])
        + (f" ... ({len(hits)} in all)" if len(hits) > 8 else "")
        for f, hits in sorted(bad.items()))


# planted cases: the scan must fail on each, and pass on planted comments
@pytest.fixture
def planted_names():
    names, cells = description_names()
    c = load(CELL)
    pin2 = next(p for p in c.signals if len(p) >= 2)
    pin1 = next(p for p in c.signals if len(p) == 1)
    assert pin2 in names and pin1 in names and c.name in cells
    return names, cells, c, pin2, pin1


FAILING = [
    ("pin_string.py", 'PIN = "{pin2}"\n'),
    ("cell_docstring.py", '"""Builds {cell} from its parts."""\nx = 1\n'),
    ("cell_in_word.py", 'PATH = "build/gds/{cell}.gds"\n'),
    ("pin_in_fstring.py", 'x = 3\nmsg = f"{{x}} drives {pin2} here"\n'),
    ("pin_whole_word.py", 'MSG = "the {pin2} input"\n'),
    ("single_pin_exact.py", 'OUT = "{pin1}"\n'),
    ("cell_identifier.py", '{cell} = 3\n'),
    ("device_string.py", 'DEV = "{dev}"\n'),
    ("net_string.py", "NET = '{inner}'\n"),
    ("pin_recipe.mk", "target:\n\t$(PY) -m tool --pin {pin2} $@\n"),
    ("cell_var.mk", "CELL_X := {cell}\n"),
    ("pin_path.tcl", "set_load 0.01 [get_pins u0/{pin1}]\n"),
    ("cell_inst.v", "module m; {cell} u0 (); endmodule\n"),
    ("pin_arg.sh", 'tool --pin "{pin1}"\n'),
]
PASSING = [
    ("comment.py", "# {cell} drives {pin2} and {pin1}\nx = 1  # {dev} {inner}\n"),
    ("single_in_text.py", 'MSG = "{pin1} is not flagged inside a sentence"\n'),
    ("comment.mk", "# the {cell} recipe uses {pin2}\nall:  # {pin1}\n\techo ok\n"),
    ("comment.tcl", "# {cell} {pin2}\nset x 1 ;# {pin1}\n"),
    ("comment.v", "// {cell} {pin2}\nmodule m; /* {pin1}\n {dev} */ endmodule\n"),
    ("comment.sh", "echo ok  # {cell} {pin2}\n"),
]


def _plant(tmp_path, fname, text, c, pin2, pin1):
    p = tmp_path / fname
    p.write_text(text.format(cell=c.name, pin2=pin2, pin1=pin1, dev=c.evaluation_devices[0],
                             inner=c.inner_nets[0]))
    return p


@pytest.mark.parametrize("fname,text", FAILING, ids=[f[0] for f in FAILING])
def test_scan_fails_on_planted_name(tmp_path, planted_names, fname, text):
    names, cells, c, pin2, pin1 = planted_names
    p = _plant(tmp_path, fname, text, c, pin2, pin1)
    assert scan_file(p, fname, names, cells), p.read_text()


@pytest.mark.parametrize("fname,text", PASSING, ids=[f[0] for f in PASSING])
def test_scan_passes_on_planted_comment(tmp_path, planted_names, fname, text):
    names, cells, c, pin2, pin1 = planted_names
    p = _plant(tmp_path, fname, text, c, pin2, pin1)
    assert scan_file(p, fname, names, cells) == [], p.read_text()


def test_scan_refuses_a_file_it_cannot_tokenize(tmp_path, planted_names):
    names, cells, *_ = planted_names
    p = tmp_path / "broken.py"
    p.write_text('x = """never closed\n')
    with pytest.raises((tokenize.TokenError, SyntaxError)):
        scan_file(p, "broken.py", names, cells)


def test_scan_sees_a_planted_file_in_the_tree(tmp_path, planted_names):
    """An untracked, not ignored file in a copy of the tree is scanned (a new module counts
    before it is committed)."""
    names, cells, c, pin2, pin1 = planted_names
    work = tmp_path / "repo"
    subprocess.run(["git", "init", "-q", str(work)], check=True)
    (work / "flow").mkdir()
    (work / "flow" / "stage.py").write_text(f'PIN = "{pin2}"\n')
    (work / "cells").mkdir()
    (work / "cells" / "own.py").write_text(f'PIN = "{pin2}"\n')
    (work / "block" / "src").mkdir(parents=True)
    (work / "block" / "src" / "design.v").write_text(f"module m; {c.name} u0 (); endmodule\n")
    files = scanned_files(work)
    assert files == ["flow/stage.py"]
    assert scan_file(work / files[0], files[0], names, cells)


# -- input rules (at most one input of a group high) ------------------------------------------
RULED = [n for n in cell_names() if load(n).at_most_one_high]


def _ruled():
    assert RULED, "no cell of the list has input rules: the cases below would run on none"
    name = RULED[0]
    return name, yaml.safe_load((ROOT / "cells" / name / "cell.yaml").read_text()), load(name)


def _rule_names_the_clock(d, c):
    d["input_rules"]["at_most_one_high"] = [c.at_most_one_high[0][0], c.clock]


def _rule_of_one_input(d, c):
    d["input_rules"]["at_most_one_high"] = c.at_most_one_high[0][:1]


def _rule_key_unknown(d, c):
    d["input_rules"]["exactly_one_high"] = c.at_most_one_high[0]


def _keeper_state_breaks_rule(d, c):
    d["char"]["keeper_state"] = list(d["char"]["keeper_state"]) + [
        p for p in c.at_most_one_high[0] if p not in d["char"]["keeper_state"]][:1]


def _data_arc_state_breaks_rule(d, c):
    pin = next(p for p in c.data_arc_pins if p not in c.at_most_one_high[0])
    side = d["char"]["data_arcs"][pin]
    d["char"]["data_arcs"][pin] = list(side) + [
        p for p in c.at_most_one_high[0] if p not in side][:1]


def _function_pattern_breaks_rule(d, c):
    d["char"]["function_patterns"] = [c.pattern_name(k) for k in c.legal_patterns()] + [
        c.pattern_name(c.illegal_patterns()[0])]


RULE_DAMAGES = [
    ("rule_names_the_clock", _rule_names_the_clock, "must name two or more data inputs"),
    ("rule_of_one_input", _rule_of_one_input, "must name two or more data inputs"),
    ("rule_key_unknown", _rule_key_unknown, "may hold at_most_one_high and dual_rail only"),
    ("keeper_state_breaks_rule", _keeper_state_breaks_rule, "breaks the input rules"),
    ("data_arc_state_breaks_rule", _data_arc_state_breaks_rule, "breaks the input rules"),
    ("function_pattern_breaks_rule", _function_pattern_breaks_rule, "breaks the input rules"),
]


def test_ruled_copy_loads(tmp_path):
    name, raw, c = _ruled()
    assert _load_copy(copy.deepcopy(raw), tmp_path, name).at_most_one_high == c.at_most_one_high


@pytest.mark.parametrize("case", RULE_DAMAGES, ids=[d[0] for d in RULE_DAMAGES])
def test_rule_damage_is_refused(case, tmp_path):
    name, raw, _ = _ruled()
    _assert_refused(raw, name, case, tmp_path)


def test_patterns_keep_the_rule():
    """'all' and false mean the legal patterns only; every characterised pattern keeps the
    rule; a cell without rules keeps every pattern."""
    name, _, c = _ruled()
    legal = c.legal_patterns()
    assert len(legal) + len(c.illegal_patterns()) == c.n_patterns and c.illegal_patterns()
    for g in c.at_most_one_high:
        assert all(sum(c.pattern_bits(k)[p] for p in g) <= 1 for k in legal)
        assert all(sum(c.pattern_bits(k)[p] for p in g) > 1 for k in c.illegal_patterns())
    for pats in (c.function_patterns(), c.leakage_patterns(), c.charge_sharing_patterns(),
                 c.true_patterns(), c.false_patterns()):
        assert set(pats) <= set(legal)
    assert c.function_patterns() == legal
    free = load(CELL)
    assert not free.at_most_one_high and free.legal_patterns() == list(range(free.n_patterns))

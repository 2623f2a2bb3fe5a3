"""Gate: OpenSTA reads a Liberty file with no warning and no error.

    python -m char.sta_check FILE.lib [FILE.lib ...]

For each file it runs `sta -no_init -no_splash -exit` on a script that reads the file and
runs report_lib_cell on every cell of the library (cells/list.txt).  Then lint() reads the
file itself: OpenSTA says nothing on a non-numeric default_max_capacitance or on an unknown
attribute.  It fails on a non-zero exit, on any output line that is not one it expects (so a
warning or error line of any wording fails), and when a cell, its pins or its arcs (from the
cell's description: for each output the clock arc and the data arcs of its rail, the
constraint kinds of each data pin; for a flop, kind static_dff, the register's clock -> output
arc, the clock's pulse widths and the data pin's setup and hold: expected_seq_arcs) differ
from what OpenSTA read.
"""
from __future__ import annotations

import math

import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from cells.describe import SEQ_KINDS

SCRIPT_HEAD = """read_liberty {lib}
"""
SCRIPT_CELL = """puts "STA_CHECK cell {cell}"
report_lib_cell {libname}/{cell}
"""
SCRIPT_TAIL = """puts "STA_CHECK done"
"""

ROLE = {"setup_falling": "setup", "hold_falling": "hold"}
SEQ_STATE = ("IQ", "IQN")       # the ff group's state variables, read by OpenSTA as internal pins


def is_seq(c) -> bool:
    return c.kind in SEQ_KINDS


def expected_pins(c) -> dict:
    out = {p: "input" for p in c.inputs + [c.clock]}
    out.update({o: "output" for o in c.outputs})
    if is_seq(c):
        out.update({v: "internal" for v in SEQ_STATE})
    return out


def expected_seq_arcs(c) -> list:
    """The arcs OpenSTA must report for a rising-edge flop: clock -> output (a register's clock
    to output, both output edges), the clock's pulse widths (high and low), setup and hold of
    the data pin (both data edges) against the rising clock."""
    d = c.inputs[0]
    return sorted([(c.clock, c.output, "Reg Clk to Q", ("^ -> ^", "^ -> v")),
                   (c.clock, c.clock, "width", ("^ -> v", "v -> ^")),
                   (c.clock, d, "setup", ("^ -> ^", "^ -> v")),
                   (c.clock, d, "hold", ("^ -> ^", "^ -> v"))])


def expected_arcs(c) -> list:
    """Arcs OpenSTA must report (from, to, role, edges), per output (each rail's clock arc
    and data arcs), and the constraint checks of every data pin: an arc whose timing_type
    OpenSTA does not know is dropped with a warning only, so the arcs are compared as a
    whole.  A flop: expected_seq_arcs."""
    if is_seq(c):
        return expected_seq_arcs(c)
    arcs, pins = [], []
    for rc in c.rail_cells():
        arcs.append((c.clock, rc.output, "combinational", ("^ -> ^", "v -> v")))
        arcs += [(p, rc.output, "combinational", ("^ -> ^",)) for p in rc.data_arc_pins]
        pins += [p for p in rc.data_arc_pins if p not in pins]
    arcs += [(c.clock, p, ROLE[k], ("v -> ^",)) for p in pins for k in c.constraint_kinds]
    return sorted(arcs)


class StaError(RuntimeError):
    pass


def libname(lib: Path) -> str:
    m = re.search(r"^\s*library\s*\(\s*([^\s)]+)\s*\)", Path(lib).read_text(), re.M)
    if not m:
        raise StaError(f"no library group in {lib}")
    return m.group(1)


# attributes our writer uses; any other name (a typo OpenSTA would skip silently) fails
NUMERIC = {"default_cell_leakage_power", "default_fanout_load", "default_inout_pin_cap",
           "default_input_pin_cap", "default_leakage_power_density", "default_max_capacitance",
           "default_max_transition", "default_output_pin_cap", "input_threshold_pct_fall",
           "input_threshold_pct_rise", "nom_process", "nom_temperature", "nom_voltage",
           "output_threshold_pct_fall", "output_threshold_pct_rise", "slew_derate_from_library",
           "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise",
           "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise", "process",
           "temperature", "voltage", "area", "cell_leakage_power", "value", "max_transition",
           "capacitance", "rise_capacitance", "fall_capacitance", "min_capacitance",
           "max_capacitance"}
WORDS = {"delay_model", "current_unit", "leakage_power_unit", "pulling_resistance_unit",
         "time_unit", "voltage_unit", "default_operating_conditions", "variable_1", "variable_2",
         "cell_footprint", "when", "pg_type", "voltage_name", "direction", "related_power_pin",
         "related_ground_pin", "clock", "related_pin", "timing_type", "timing_sense", "function",
         "clocked_on", "next_state"}
COMPLEX = {"capacitive_load_unit", "voltage_map", "index_1", "index_2", "values"}


def lint(lib: Path) -> None:
    """Our own read of the file: every attribute name known, every numeric one a number,
    every table's values a number.  Raises StaError."""
    from char.liberty_parse import LibertyError, parse_file, floats
    try:
        top = parse_file(lib)
    except LibertyError as e:
        raise StaError(f"{lib}: {e}") from None

    def walk(g):
        for k, v in g.attrs.items():
            if k in NUMERIC:
                try:
                    if not math.isfinite(float(v)):
                        raise ValueError(v)
                except ValueError:
                    raise StaError(f"{lib}: {g.kind}({','.join(g.args)}) {k} : {v!r} is not a number") from None
            elif k not in WORDS:
                raise StaError(f"{lib}: unknown attribute {k} in {g.kind}({','.join(g.args)})")
        for k, vals in g.complex.items():
            if k not in COMPLEX:
                raise StaError(f"{lib}: unknown complex attribute {k} in {g.kind}")
            if k in ("index_1", "index_2", "values"):
                for a in vals:
                    for x in a:
                        try:
                            floats(x)
                        except (LibertyError, ValueError):
                            raise StaError(f"{lib}: {k} of {g.kind} holds {x!r}") from None
        for c in g.children:
            walk(c)
    walk(top)


def check(lib: Path, cells=None) -> dict:
    """Returns {cell: {"pins": {...}, "arcs": [(from, to, role, edges), ...]}} for every
    cell (default: the descriptions of cells/list.txt); raises StaError."""
    from cells.describe import ROW_KINDS, cell_names, load
    cells = cells if cells is not None else [load(n) for n in cell_names(kinds=ROW_KINDS + SEQ_KINDS)]
    lib = Path(lib)
    if not lib.is_file():
        raise StaError(f"Liberty file missing: {lib}")
    exe = shutil.which("sta")
    if exe is None:
        raise StaError("sta (OpenSTA) not found")
    ln = libname(lib)
    script = SCRIPT_HEAD.format(lib=str(lib.resolve()))
    for c in cells:
        script += SCRIPT_CELL.format(libname=ln, cell=c.name)
    script += SCRIPT_TAIL
    with tempfile.TemporaryDirectory() as td:
        tcl = Path(td) / "check.tcl"
        tcl.write_text(script)
        p = subprocess.run([exe, "-no_init", "-no_splash", "-exit", str(tcl)],
                           capture_output=True, text=True, cwd=td)
    out = (p.stdout + "\n" + p.stderr).splitlines()
    seen: dict = {}
    done = False
    bad = []
    name = None
    section = None
    cur = None
    for line in out:
        s = line.rstrip()
        if not s.strip():
            continue
        t = s.strip()
        m = re.fullmatch(r"STA_CHECK cell (\S+)", t)
        if m and not done:
            name = m.group(1)
            if name in seen:
                bad.append(t)
            seen[name] = {"pins": {}, "arcs": []}
            section, cur = None, None
        elif t == "STA_CHECK done":
            done = True
            name = None
        elif name is None:
            bad.append(t)
        elif t.startswith("Cell ") and section is None:
            section = "head"
            if t != f"Cell {name}":
                bad.append(t)
        elif t.startswith("Library ") and section == "head":
            pass
        elif t.startswith("File ") and section == "head":
            pass
        elif t == "Timing arcs" and section in ("head", "pins"):
            section = "arcs"
        elif section in ("head", "pins") and re.fullmatch(r" (\S+) (input|output|inout|internal|power|ground)( .*)?", s):
            section = "pins"
            m = re.fullmatch(r" (\S+) (input|output|inout|internal|power|ground)( .*)?", s)
            seen[name]["pins"][m.group(1)] = m.group(2)
        elif section == "arcs" and re.fullmatch(r" (\S+) -> (\S+)", s):
            m = re.fullmatch(r" (\S+) -> (\S+)", s)
            cur = [m.group(1), m.group(2), None, []]
            seen[name]["arcs"].append(cur)
        elif section == "arcs" and cur is not None and re.fullmatch(r"  [\^v] -> [\^v]", s):
            cur[3].append(t)
        elif section == "arcs" and cur is not None and cur[2] is None and re.fullmatch(r"  [A-Za-z][A-Za-z /]*", s):
            cur[2] = t
        else:
            bad.append(t)
    if p.returncode != 0:
        raise StaError(f"sta exit {p.returncode} on {lib}: {' | '.join(bad)[:500]}")
    if bad:
        raise StaError(f"sta printed unexpected lines for {lib}: {' | '.join(bad)[:800]}")
    if not done:
        raise StaError(f"sta did not finish the check script for {lib}")
    lint(lib)
    names = [g.args[0] for g in parse_cells(lib)]
    if sorted(names) != sorted(c.name for c in cells) or len(set(names)) != len(names):
        raise StaError(f"{lib}: cells {names} differ from the library's {[c.name for c in cells]}")
    result = {}
    for c in cells:
        got_c = seen.get(c.name)
        if got_c is None:
            raise StaError(f"{lib}: OpenSTA reported nothing for {c.name}")
        for n, d in expected_pins(c).items():
            if got_c["pins"].get(n) != d:
                raise StaError(f"{lib}: {c.name} pin {n} read as {got_c['pins'].get(n)}, expected {d}")
        got = sorted((a, b, r, tuple(e)) for a, b, r, e in got_c["arcs"])
        want = expected_arcs(c)
        if got != want:
            missing = [x for x in want if x not in got]
            extra = [x for x in got if x not in want]
            raise StaError(f"{lib}: {c.name} arcs differ from the expected set; missing {missing}, "
                           f"extra {extra}")
        result[c.name] = {"pins": got_c["pins"], "arcs": got}
    return result


def parse_cells(lib: Path):
    from char.liberty_parse import parse_file
    return parse_file(lib).find("cell")


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print("usage: python -m char.sta_check FILE.lib ...", file=sys.stderr)
        return 2
    for f in argv:
        r = check(Path(f))
        print(f"{f}: OpenSTA read it with no warning; "
              + ", ".join(f"{n}: {len(v['arcs'])} arc sets" for n, v in r.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())

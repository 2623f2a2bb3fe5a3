"""Gate: OpenSTA reads a Liberty file with no warning and no error.

    python -m char.sta_check FILE.lib [FILE.lib ...]

For each file it runs `sta -no_init -no_splash -exit` on a script that reads the file and
runs report_lib_cell on the cell.  Then lint() reads the file itself: OpenSTA says nothing
on a non-numeric default_max_capacitance or on an unknown attribute.  It fails on a non-zero
exit, on any output line that is not one it expects (so a warning or error line of any
wording fails), and when the cell, its pins or its arcs are missing from what OpenSTA read.
"""
from __future__ import annotations

import math

import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

CELL = "idom_ao32_1"

SCRIPT = """read_liberty {lib}
report_lib_cell {libname}/{cell}
puts "STA_CHECK done"
"""

EXPECTED_PINS = {"A1": "input", "A2": "input", "A3": "input", "B1": "input", "B2": "input",
                 "CLK": "input", "Y": "output"}


DATA = ["A1", "A2", "A3", "B1", "B2"]
# arcs OpenSTA must report (from, to, role, edges): an arc whose timing_type OpenSTA does not
# know is dropped with a warning only, so the arcs are compared as a whole
EXPECTED_ARCS = sorted(
    [("CLK", "Y", "combinational", ("^ -> ^", "v -> v"))]
    + [(p, "Y", "combinational", ("^ -> ^",)) for p in DATA]
    + [("CLK", p, r, ("v -> ^",)) for p in DATA for r in ("setup", "hold")])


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
         "related_ground_pin", "clock", "related_pin", "timing_type", "timing_sense", "function"}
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


def check(lib: Path) -> dict:
    """Returns {"pins": {...}, "arcs": [(from, to, role), ...]}; raises StaError."""
    lib = Path(lib)
    if not lib.is_file():
        raise StaError(f"Liberty file missing: {lib}")
    exe = shutil.which("sta")
    if exe is None:
        raise StaError("sta (OpenSTA) not found")
    with tempfile.TemporaryDirectory() as td:
        tcl = Path(td) / "check.tcl"
        tcl.write_text(SCRIPT.format(lib=str(lib.resolve()), cell=CELL, libname=libname(lib)))
        p = subprocess.run([exe, "-no_init", "-no_splash", "-exit", str(tcl)],
                           capture_output=True, text=True, cwd=td)
    out = (p.stdout + "\n" + p.stderr).splitlines()
    pins, arcs, done = {}, [], False
    bad = []
    section = None
    cur = None
    for line in out:
        s = line.rstrip()
        if not s.strip():
            continue
        t = s.strip()
        if t == "STA_CHECK done":
            done = True
        elif t.startswith("Cell ") and section is None:
            section = "head"
            if t != f"Cell {CELL}":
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
            pins[m.group(1)] = m.group(2)
        elif section == "arcs" and re.fullmatch(r" (\S+) -> (\S+)", s):
            m = re.fullmatch(r" (\S+) -> (\S+)", s)
            cur = [m.group(1), m.group(2), None, []]
            arcs.append(cur)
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
    for n, d in EXPECTED_PINS.items():
        if pins.get(n) != d:
            raise StaError(f"{lib}: pin {n} read as {pins.get(n)}, expected {d}")
    lint(lib)
    got = sorted((a, b, r, tuple(e)) for a, b, r, e in arcs)
    if CELL == "idom_ao32_1" and got != EXPECTED_ARCS:
        missing = [x for x in EXPECTED_ARCS if x not in got]
        extra = [x for x in got if x not in EXPECTED_ARCS]
        raise StaError(f"{lib}: arcs differ from the expected set; missing {missing}, extra {extra}")
    return {"pins": pins, "arcs": got}


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print("usage: python -m char.sta_check FILE.lib ...", file=sys.stderr)
        return 2
    for f in argv:
        r = check(Path(f))
        print(f"{f}: OpenSTA read it with no warning; {len(r['arcs'])} arc sets")
    return 0


if __name__ == "__main__":
    sys.exit(main())

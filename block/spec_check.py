"""Comparison of the block's specification (block/spec.yaml) with what the flow and STA use.

Readers (each raises SpecError on a line it cannot read; nothing is skipped silently):
  * ``parse_written_sdc(text)``: an SDC in the form OpenSTA's ``write_sdc`` writes (the flow's
    6_final.sdc, or block/constraint.sdc after ``normalize_sdc``), into a dict;
  * ``normalize_sdc(sdc, netlist, libs, run_dir)``: OpenSTA reads an SDC against the routed
    netlist and writes it back (loops expanded, one command per object);
  * ``parse_rc_tcl(text)``: set_layer_rc / set_wire_rc lines, per corner;
  * ``parse_config_mk(text)``: ``export NAME = value`` lines of block/config.mk;
  * ``flow_liberty_and_rc(log_texts)``: the read_liberty / source lines the flow logged.
Comparisons (each returns a list of mismatches, empty when equal; floats compare exactly):
  ``compare_sdc``, ``compare_rc``, ``compare_config``, ``compare_flow_logs``,
  ``compare_flow_vars`` (what the flow was given for the library's cells).
The domino instances are given as {instance: cell}; each one's data pins and clock pin come
from its cell's description (cells.describe.load(cell): inputs, clock).
"""
from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

import yaml

from cells.describe import load


class SpecError(ValueError):
    pass


def load_spec(path) -> dict:
    return yaml.safe_load(Path(path).read_text())


# ---------------------------------------------------------------- SDC (write_sdc form)

def _logical_lines(text: str) -> list[str]:
    out, cur = [], ""
    for raw in text.splitlines():
        line = raw.rstrip()
        if not cur and (not line.strip() or line.lstrip().startswith("#")):
            continue
        if line.endswith("\\"):
            cur += line[:-1] + " "
            continue
        out.append((cur + line).strip())
        cur = ""
    if cur:
        raise SpecError(f"SDC ends inside a continued line: {cur[:60]!r}")
    return out


_OBJ = re.compile(r"\[get_(ports|pins|clocks) \{([^}]*)\}\]")


def _objs(s: str, kind: str) -> list[str]:
    return [m.group(2) for m in _OBJ.finditer(s) if m.group(1) == kind]


def _opt(s: str, name: str) -> str | None:
    m = re.search(r"(?:^|\s)" + re.escape(name) + r"\s+(\S+)", s)
    return m.group(1) if m else None


def _num(v: str | None, line: str) -> float:
    try:
        return float(v)
    except (TypeError, ValueError) as e:
        raise SpecError(f"number expected in: {line}") from e


def parse_written_sdc(text: str) -> dict:
    """The constraints of an SDC written by OpenSTA's write_sdc."""
    d: dict = {"clocks": {}, "uncertainty": {}, "propagated": [], "input_delay": {},
               "output_delay": {}, "load": {}, "driving_cell": {}, "derate": {}, "limits": {},
               "data_checks": {}, "multicycle": {}}
    for line in _logical_lines(text):
        cmd = line.split()[0]
        if cmd == "current_design":
            d["design"] = line.split()[1]
        elif cmd == "create_clock":
            name = _opt(line, "-name")
            ports = _objs(line, "ports")
            d["clocks"][name] = {"period": _num(_opt(line, "-period"), line), "ports": ports}
        elif cmd == "set_clock_uncertainty":
            w = line.split()
            if len(w) != 4 or w[1] not in ("-setup", "-hold"):
                raise SpecError(f"unparsed: {line}")
            d["uncertainty"][(w[3], w[1][1:])] = _num(w[2], line)
        elif cmd == "set_propagated_clock":
            d["propagated"] += _objs(line, "clocks")
        elif cmd in ("set_input_delay", "set_output_delay"):
            w = line.split()
            val = _num(w[1], line)
            kind = "min" if " -min" in line else "max" if " -max" in line else None
            clocks = _objs(line, "clocks")
            ports = _objs(line, "ports")
            if kind is None or len(clocks) != 1 or not ports:
                raise SpecError(f"unparsed: {line}")
            key = "input_delay" if cmd == "set_input_delay" else "output_delay"
            for p in ports:
                d[key].setdefault(p, {})[kind] = (clocks[0], val)
        elif cmd == "set_load":
            m = re.match(r"set_load -pin_load (\S+) \[get_ports \{([^}]*)\}\]$", line)
            if not m:
                raise SpecError(f"unparsed: {line}")
            d["load"][m.group(2)] = _num(m.group(1), line)
        elif cmd == "set_driving_cell":
            m = re.match(r"set_driving_cell -lib_cell (\S+) -pin \{(\S+)\} "
                         r"-input_transition_rise (\S+) -input_transition_fall (\S+) "
                         r"\[get_ports \{([^}]*)\}\]$", line)
            if not m:
                raise SpecError(f"unparsed: {line}")
            d["driving_cell"][m.group(5)] = (m.group(1), m.group(2))
        elif cmd == "set_timing_derate":
            m = re.match(r"set_timing_derate -(early|late) (\S+)$", line)
            if not m:
                raise SpecError(f"unparsed (only a global -early/-late derate is expected): {line}")
            d["derate"][m.group(1)] = _num(m.group(2), line)
        elif cmd in ("set_max_transition", "set_max_capacitance", "set_max_fanout"):
            m = re.match(r"(\S+) (\S+) \[current_design\]$", line)
            if not m:
                raise SpecError(f"unparsed: {line}")
            d["limits"][cmd[len("set_"):]] = _num(m.group(2), line)
        elif cmd == "set_data_check":
            m = re.match(r"set_data_check -(rise|fall)_from \[get_pins \{(\S+)\}\] "
                         r"-(rise|fall)_to \[get_pins \{(\S+)\}\] -(setup|hold) (\S+)$", line)
            if not m:
                raise SpecError(f"unparsed: {line}")
            key = (m.group(2), m.group(1), m.group(4), m.group(3), m.group(5))
            d["data_checks"][key] = _num(m.group(6), line)
        elif cmd == "set_multicycle_path":
            m = re.match(r"set_multicycle_path -(setup|hold)\s+-(to|rise_to|fall_to|through) "
                         r"(\[list (?:\[get_pins \{[^}]*\}\]\s*)+\]|\[get_pins \{[^}]*\}\])"
                         r"(?:\s+-(rise_to|fall_to) \[get_clocks \{(\S+)\}\])? (-?\d+)$", line)
            if not m:
                raise SpecError(f"unparsed: {line}")
            how = m.group(2) + (f" {m.group(4)} {m.group(5)}" if m.group(4) else "")
            for p in _objs(m.group(3), "pins"):
                key = (p, m.group(1), how)
                if key in d["multicycle"]:
                    raise SpecError(f"multicycle path given twice: {key}")
                d["multicycle"][key] = int(m.group(6))
        else:
            raise SpecError(f"SDC command not understood: {line}")
    return d


def design_ports(verilog_text: str, module: str) -> dict[str, list[str]]:
    """{'input': [...], 'output': [...]} bit names of a module's ports (ANSI header)."""
    m = re.search(r"module\s+" + re.escape(module) + r"\s*\((.*?)\);", verilog_text, re.S)
    if not m:
        raise SpecError(f"module {module} not found")
    out: dict[str, list[str]] = {"input": [], "output": []}
    body = re.sub(r"//[^\n]*", "", m.group(1))
    for decl in body.split(","):
        dm = re.match(r"\s*(input|output)\s+(?:wire\s+|reg\s+)?(?:\[(\d+):(\d+)\]\s*)?(\w+)\s*$", decl)
        if not dm:
            raise SpecError(f"port declaration not understood: {decl.strip()!r}")
        d, hi, lo, name = dm.groups()
        if hi is None:
            out[d].append(name)
        else:
            step = 1 if int(hi) >= int(lo) else -1
            out[d] += [f"{name}[{i}]" for i in range(int(lo), int(hi) + step, step)]
    return out


def _base(port: str) -> str:
    return port.split("[")[0]


def compare_sdc(sdc: dict, spec: dict, ports: dict[str, list[str]],
                instances: dict[str, str]) -> list[str]:
    """Mismatches between a parsed SDC and spec.yaml (exact equality of every value);
    ``instances``: {instance: cell} of the domino instances."""
    descs = {c: load(c) for c in sorted(set(instances.values()))}
    bad: list[str] = []
    ck = spec["clock"]
    c = sdc["clocks"].get(ck["name"])
    if c is None:
        bad.append(f"clock {ck['name']} not defined")
    else:
        if c["period"] != ck["period"]:
            bad.append(f"clock period {c['period']} != spec {ck['period']}")
        if c["ports"] != [ck["port"]]:
            bad.append(f"clock source {c['ports']} != spec [{ck['port']}]")
    if set(sdc["clocks"]) - {ck["name"]}:
        bad.append(f"clocks not in the spec: {sorted(set(sdc['clocks']) - {ck['name']})}")
    for kind in ("setup", "hold"):
        v = sdc["uncertainty"].get((ck["name"], kind))
        if v != ck[f"uncertainty_{kind}"]:
            bad.append(f"clock uncertainty {kind} {v} != spec {ck[f'uncertainty_{kind}']}")
    if sdc.get("design") not in (None, spec["design"]):
        bad.append(f"current_design {sdc.get('design')} != spec {spec['design']}")
    ins = [p for p in ports["input"] if p != ck["port"]]
    if sorted({_base(p) for p in ins}) != sorted(spec["inputs"]["ports"]):
        bad.append(f"input ports {sorted({_base(p) for p in ins})} != spec {spec['inputs']['ports']}")
    if sorted({_base(p) for p in ports["output"]}) != sorted(spec["outputs"]["ports"]):
        bad.append(f"output ports {sorted({_base(p) for p in ports['output']})} != spec "
                   f"{spec['outputs']['ports']}")
    for key, plist, sp in (("input_delay", ins, spec["inputs"]),
                           ("output_delay", ports["output"], spec["outputs"])):
        for p in plist:
            got = sdc[key].get(p, {})
            for kind in ("max", "min"):
                want = (ck["name"], sp[f"delay_{kind}"])
                if got.get(kind) != want:
                    bad.append(f"{key} -{kind} of {p}: {got.get(kind)} != spec {want}")
        extra = set(sdc[key]) - set(plist)
        if extra:
            bad.append(f"{key} on ports not in the spec: {sorted(extra)}")
    for p in ins:
        want = (spec["inputs"]["driving_cell"], spec["inputs"]["driving_pin"])
        if sdc["driving_cell"].get(p) != want:
            bad.append(f"driving cell of {p}: {sdc['driving_cell'].get(p)} != spec {want}")
    for p in ports["output"]:
        if sdc["load"].get(p) != spec["outputs"]["load"]:
            bad.append(f"load of {p}: {sdc['load'].get(p)} != spec {spec['outputs']['load']}")
    for k in ("early", "late"):
        if sdc["derate"].get(k) != spec["derate"][k]:
            bad.append(f"timing derate {k}: {sdc['derate'].get(k)} != spec {spec['derate'][k]}")
    for k in ("max_transition", "max_capacitance", "max_fanout"):
        if sdc["limits"].get(k) != spec["limits"][k]:
            bad.append(f"{k}: {sdc['limits'].get(k)} != spec {spec['limits'][k]}")
    # domino data checks and their multicycle paths, one per data pin of each instance
    want_dc = {}
    for inst, cell in instances.items():
        clk = f"{inst}/{descs[cell].clock}"
        for pin in descs[cell].inputs:
            for to_edge in ("rise", "fall"):
                want_dc[(clk, "rise", f"{inst}/{pin}", to_edge, "setup")] = \
                    spec["domino_check"]["setup"]
            # the hold of a rising data pin is the Liberty's hold_falling check
            want_dc[(clk, "fall", f"{inst}/{pin}", "fall", "hold")] = \
                spec["domino_check"]["hold"]
    for k, v in want_dc.items():
        if sdc["data_checks"].get(k) != v:
            bad.append(f"data check {k}: {sdc['data_checks'].get(k)} != spec {v}")
    for k in set(sdc["data_checks"]) - set(want_dc):
        bad.append(f"data check not in the spec: {k}")
    want_mc = {}
    for inst, cell in instances.items():
        for pin in descs[cell].inputs:
            want_mc[(f"{inst}/{pin}", "setup", f"through fall_to {spec['clock']['name']}")] = 1
            want_mc[(f"{inst}/{pin}", "hold", "fall_to")] = -1
    for k, v in want_mc.items():
        if sdc["multicycle"].get(k) != v:
            bad.append(f"multicycle {k}: {sdc['multicycle'].get(k)} != {v}")
    for k in set(sdc["multicycle"]) - set(want_mc):
        bad.append(f"multicycle path not in the spec: {k}")
    if not instances:
        bad.append("no domino instance to check")
    return bad


def normalize_sdc(sdc, netlist, libs: list, run_dir, top: str = "idom_block") -> str:
    """OpenSTA reads ``sdc`` against ``netlist`` and writes it back; returns the written text.
    Raises SpecError when sta is missing or fails, or prints an error."""
    exe = shutil.which("sta")
    if not exe:
        raise SpecError("OpenSTA 'sta' not on PATH")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    out = run_dir / "normalized.sdc"
    if out.exists():
        out.unlink()
    for p in [sdc, netlist, *libs]:
        if not Path(p).is_file():
            raise SpecError(f"missing: {p}")
    tcl = "".join(f"read_liberty {{{Path(lib).resolve()}}}\n" for lib in libs)
    tcl += (f"read_verilog {{{Path(netlist).resolve()}}}\nlink_design {top}\n"
            f"read_sdc {{{Path(sdc).resolve()}}}\n"
            f"write_sdc -digits 6 -no_timestamp {{{out}}}\n")
    (run_dir / "normalize.tcl").write_text(tcl)
    proc = subprocess.run([exe, "-no_init", "-exit", str(run_dir / "normalize.tcl")], cwd=run_dir,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (run_dir / "normalize.out").write_text(proc.stdout)
    errs = [ln for ln in proc.stdout.splitlines() if ln.startswith(("Error", "Warning"))]
    if proc.returncode != 0 or errs or not out.is_file():
        raise SpecError(f"sta could not read/write the SDC cleanly (exit {proc.returncode}): "
                        f"{errs[0] if errs else proc.stdout[-300:]}")
    return out.read_text()


# ---------------------------------------------------------------- RC

_RC_LAYER = re.compile(r"^set_layer_rc(?: -corner (\S+))? -layer (\S+) -resistance (\S+) -capacitance (\S+)$")
_RC_VIA = re.compile(r"^set_layer_rc(?: -corner (\S+))? -via (\S+) -resistance (\S+)$")
_RC_WIRE = re.compile(r"^set_wire_rc(?: -corner (\S+))? -(signal|clock) -resistance (\S+) -capacitance (\S+)$")


def parse_rc_tcl(text: str) -> dict[str | None, dict]:
    """corner (None when the file gives none) -> {'layers', 'vias', 'wire_signal', 'wire_clock'}."""
    out: dict = {}
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        m = _RC_LAYER.match(line)
        if m:
            c = out.setdefault(m.group(1), {"layers": {}, "vias": {}})
            if m.group(2) in c["layers"]:
                raise SpecError(f"layer set twice: {line}")
            c["layers"][m.group(2)] = {"resistance": float(m.group(3)), "capacitance": float(m.group(4))}
            continue
        m = _RC_VIA.match(line)
        if m:
            c = out.setdefault(m.group(1), {"layers": {}, "vias": {}})
            if m.group(2) in c["vias"]:
                raise SpecError(f"via set twice: {line}")
            c["vias"][m.group(2)] = float(m.group(3))
            continue
        m = _RC_WIRE.match(line)
        if m:
            c = out.setdefault(m.group(1), {"layers": {}, "vias": {}})
            c[f"wire_{m.group(2)}"] = {"resistance": float(m.group(3)), "capacitance": float(m.group(4))}
            continue
        raise SpecError(f"RC line not understood: {line}")
    return out


def _spec_rc(rc: dict) -> dict:
    return {"layers": {k: {"resistance": float(v["resistance"]), "capacitance": float(v["capacitance"])}
                       for k, v in rc["layers"].items()},
            "vias": {k: float(v) for k, v in rc["vias"].items()},
            "wire_signal": {k: float(v) for k, v in rc["wire_signal"].items()},
            "wire_clock": {k: float(v) for k, v in rc["wire_clock"].items()}}


def compare_rc(parsed: dict, spec: dict, platform: dict | None = None) -> list[str]:
    """Per-corner RC of block/setRC.tcl against spec; the platform's file (one set, no corner)
    must equal every corner's spec values, as spec.yaml says it is their source."""
    bad = []
    corners = set(spec["corners"])
    if set(parsed) != corners:
        bad.append(f"RC corners {sorted(map(str, parsed))} != spec corners {sorted(corners)}")
    for c in corners:
        want = _spec_rc(spec["corners"][c]["rc"])
        got = parsed.get(c)
        if got != want:
            bad.append(f"corner {c}: RC of setRC.tcl differs from spec: {_diff(got, want)}")
        if platform is not None and platform.get(None) != want:
            bad.append(f"corner {c}: spec RC differs from the platform setRC.tcl: "
                       f"{_diff(platform.get(None), want)}")
    return bad


def _diff(got, want) -> str:
    if not isinstance(got, dict) or not isinstance(want, dict):
        return f"{got!r} != {want!r}"
    parts = []
    for k in sorted(set(got) | set(want)):
        if got.get(k) != want.get(k):
            parts.append(f"{k}: {_diff(got.get(k), want.get(k)) if isinstance(want.get(k), dict) else (got.get(k), want.get(k))}")
    return "; ".join(parts)


# ---------------------------------------------------------------- config.mk and flow logs

def parse_config_mk(text: str) -> dict[str, str]:
    out = {}
    for raw in text.splitlines():
        line = raw.strip()
        m = re.match(r"^export\s+(\w+)\s*(\+?=)\s*(.*)$", line)
        if m:
            v = m.group(3).strip()
            out[m.group(1)] = (out.get(m.group(1), "") + " " + v).strip() if m.group(2) == "+=" else v
    return out


def compare_config(cfg: dict, spec: dict) -> list[str]:
    bad = []
    fp = spec["floorplan"]
    for key, want in (("DIE_AREA", fp["die"]), ("CORE_AREA", fp["core"])):
        try:
            got = [float(x) for x in cfg.get(key, "").split()]
        except ValueError:
            got = cfg.get(key)
        if got != [float(x) for x in want]:
            bad.append(f"{key} {cfg.get(key)!r} != spec {want}")
    if cfg.get("CORNERS", "").split() != list(spec["corners"]):
        bad.append(f"CORNERS {cfg.get('CORNERS')!r} != spec corners {list(spec['corners'])}")
    if cfg.get("DESIGN_NAME") != spec["design"]:
        bad.append(f"DESIGN_NAME {cfg.get('DESIGN_NAME')!r} != spec {spec['design']!r}")
    return bad


def flow_liberty_and_rc(log_texts: dict[str, str]) -> tuple[dict[str, set], set[str]]:
    """({corner: {liberty basenames}}, {RC files sourced}) from the flow's stage logs."""
    libs: dict[str, set] = {}
    rc: set[str] = set()
    for text in log_texts.values():
        for line in text.splitlines():
            m = re.match(r"^read_liberty -corner (\S+) (\S+)$", line.strip())
            if m:
                libs.setdefault(m.group(1), set()).add(Path(m.group(2)).name)
            m = re.match(r"^source (\S*setRC\.tcl)$", line.strip())
            if m:
                rc.add(m.group(1))
    return libs, rc


def compare_flow_logs(libs: dict[str, set], rc_files: set[str], spec: dict, rc_file) -> list[str]:
    bad = []
    want = {c: set(v["liberty_kit"]) | set(v["liberty_idom"]) for c, v in spec["corners"].items()}
    if libs != want:
        bad.append(f"flow read Liberty {libs} != spec {want}")
    if rc_files != {str(Path(rc_file).resolve())}:
        bad.append(f"flow sourced RC files {sorted(rc_files)} != {{{Path(rc_file).resolve()}}}")
    return bad


def def_die_area(def_text: str) -> list[float]:
    u = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", def_text, re.M)
    d = re.search(r"^DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \) ;", def_text, re.M)
    if not u or not d:
        raise SpecError("DEF without UNITS or a two-point DIEAREA")
    return [int(x) / int(u.group(1)) for x in d.groups()]


# ---------------------------------------------------------------- what the flow was given

def parse_flow_vars(text: str) -> dict[str, list[str]]:
    """``NAME: value ...`` lines (the flow Makefile's print-NAME, recorded by block/area.mk in
    build/block/flow_vars.txt) -> {NAME: [words]}. Any other non-blank line is an error."""
    out: dict[str, list[str]] = {}
    for raw in text.splitlines():
        if not raw.strip():
            continue
        m = re.match(r"^([A-Z][A-Z0-9_]*): ?(.*)$", raw)
        if not m:
            raise SpecError(f"flow variable line not understood: {raw!r}")
        if m.group(1) in out:
            raise SpecError(f"flow variable given twice: {m.group(1)}")
        out[m.group(1)] = m.group(2).split()
    return out


def compare_flow_vars(fv: dict[str, list[str]], cells: list[str], gds: dict[str, Path],
                      lef: Path, libs: dict[str, Path]) -> list[str]:
    """Mismatches between what the flow was given and the library: every cell of the library
    (``cells``) is in DONT_USE_CELLS, ADDITIONAL_GDS holds every cell's GDS (``gds``: cell ->
    path), ADDITIONAL_LEFS the library LEF, ADDITIONAL_<CORNER>_LIBS the library Liberty of that
    corner (``libs``: flow corner variable stem, e.g. TYP -> path)."""
    bad = []

    def paths(name):
        return {str(Path(p).resolve()) for p in fv.get(name, [])}
    for name in ["DONT_USE_CELLS", "ADDITIONAL_GDS", "ADDITIONAL_LEFS"] + \
            [f"ADDITIONAL_{k}_LIBS" for k in libs]:
        if name not in fv:
            bad.append(f"flow variable {name} not recorded")
    missing = [c for c in cells if c not in fv.get("DONT_USE_CELLS", [])]
    if missing:
        bad.append(f"DONT_USE_CELLS lacks the library cell(s) {missing}")
    for c in cells:
        if str(Path(gds[c]).resolve()) not in paths("ADDITIONAL_GDS"):
            bad.append(f"ADDITIONAL_GDS lacks the GDS of {c}: {gds[c]}")
    if str(Path(lef).resolve()) not in paths("ADDITIONAL_LEFS"):
        bad.append(f"ADDITIONAL_LEFS lacks the library LEF {lef}")
    for k, lib in libs.items():
        if str(Path(lib).resolve()) not in paths(f"ADDITIONAL_{k}_LIBS"):
            bad.append(f"ADDITIONAL_{k}_LIBS lacks the library Liberty {lib}")
    return bad

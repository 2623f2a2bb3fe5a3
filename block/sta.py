"""Sign-off STA of the routed block idom_block with OpenSTA, both CI corners, and its gate.

Run (block/area.mk does this)::

    python -m block.sta --netlist 6_final.v --spef 6_final.spef --sdc block/constraint.sdc \
        --spec block/spec.yaml --kit-lib-dir $FLOW_HOME/platforms/ihp-sg13g2/lib \
        --idom-lib-dir build/lib --run-dir build/block/sta --out build/block/sta.json

One OpenSTA run (``sta -no_init -exit``) reads both corners (define_corners typ slow), each with
its Liberty files from block/spec.yaml, the routed netlist, the block's SDC (clocks propagated)
and the SPEF that the flow's OpenRCX wrote after routing, read for both corners (the flow
extracts one RC corner only; the block has no per-corner SPEF).

The domino instances are the instances of the library's cells (cells/list.txt) in the routed
netlist; each one's data pins, clock pin and outputs come from its cell's description
(cells.describe.load(cell): inputs, clock, outputs; a single-rail cell has one output, a
dual-rail cell such as a DCVS XOR two). A data pin reaches an output when the output's function
depends on it over the legal input states (``reached_outputs``); the clock reaches every output.

Gate (``ok`` in the JSON is True only when all hold):
  * sta ran, exited 0, and every marker of the script is in its output (a crash fails);
  * the instances of the library's cells in the routed netlist are exactly spec
    ``domino_instances``;
  * no warning and no error line at all in OpenSTA's output (Liberty, netlist, SDC, SPEF);
  * for each corner: setup and hold WNS >= 0 (WNS = the least endpoint slack, TNS = the sum of
    the negative ones), every path group of spec ``sta.path_groups`` is reported for setup and
    for hold, and no max slew / max capacitance / max fanout violation;
  * for each corner and each domino instance: a setup and a hold path runs through each data
    pin and on through each output that the pin reaches, and one through the clock pin and on
    through each output (so an arc that vanished from the Liberty fails, one output's arc
    alone included), and each data pin has its domino data checks (setup and hold, from the
    SDC) and the setup and hold checks of our Liberty (a check that OpenSTA dropped fails);
  * every driver pin without parasitics in the SPEF drives nothing (CTS dummy loads);
  * the registers: the instances of the library's sequential cells
    (cells.describe.cell_names(kinds=SEQ_KINDS)) in the routed netlist are exactly spec
    ``register_instances``, and for each corner and each of them our Liberty's setup and hold
    checks on each data pin (the description's inputs) show up in the timing (a check that
    OpenSTA dropped, or a register without its section in the output, fails).
"""
from __future__ import annotations

import argparse
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import yaml

from cells.describe import SEQ_KINDS, Cell, cell_names, load

ROW = re.compile(r"^(\S+) \(([^)]*)\)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)$")
GROUP_HDR = re.compile(r"^(max_delay/setup|min_delay/hold) group (\S+)$")
CHECK_ROW = re.compile(r"^(\S+)\s+(-?\d+(?:\.\d+)?)\s+(-?\d+(?:\.\d+)?)\s+(-?\d+(?:\.\d+)?) \((MET|VIOLATED)\)$")


class StaError(RuntimeError):
    pass


def load_spec(path) -> dict:
    return yaml.safe_load(Path(path).read_text())


def liberty_files(spec: dict, kit_lib_dir, idom_lib_dir) -> dict[str, list[Path]]:
    """Corner name -> Liberty paths (kit files from kit_lib_dir, ours from idom_lib_dir)."""
    out = {}
    for key, c in spec["corners"].items():
        out[key] = ([Path(kit_lib_dir) / n for n in c["liberty_kit"]]
                    + [Path(idom_lib_dir) / n for n in c["liberty_idom"]])
    return out


def domino_instances(netlist_text: str, cells: list[str] | None = None) -> dict[str, str]:
    """{instance: cell} of the instances of the library's cells (default: cells/list.txt) in a
    flat Verilog netlist (one instance statement starts a line: ``<cell> <instance> (``)."""
    out: dict[str, str] = {}
    for cell in (cells if cells is not None else cell_names()):
        for inst in re.findall(r"^\s*" + re.escape(cell) + r"\s+(\S+)\s*\(", netlist_text, re.M):
            if inst in out:
                raise StaError(f"instance {inst} found twice in the netlist")
            out[inst] = cell
    return dict(sorted(out.items()))


def register_instances(netlist_text: str) -> dict[str, str]:
    """{instance: cell} of the instances of the library's sequential cells
    (cell_names(kinds=SEQ_KINDS)) in a flat Verilog netlist."""
    return domino_instances(netlist_text, cell_names(kinds=SEQ_KINDS))


def descriptions(instances: dict[str, str]) -> dict[str, Cell]:
    """{cell: description} of the cells that the instances use."""
    return {c: load(c) for c in sorted(set(instances.values()))}


def reached_outputs(d: Cell, pin: str) -> list[str]:
    """The outputs of cell ``d`` (port order) that data pin ``pin`` reaches: some legal input
    state gives the output one value with the pin low and the other with it high (both states
    legal, the other inputs equal), in evaluation. For the clock pin: every output."""
    if pin == d.clock:
        return list(d.outputs)
    if pin not in d.inputs:
        raise StaError(f"{d.name}: {pin} is neither a data input nor the clock")
    out = []
    for o in d.outputs:
        for k in d.legal_patterns():
            bits = d.pattern_bits(k)
            if bits[pin]:
                continue
            hi = {**bits, pin: 1}
            if d.legal(hi) and d.evaluate_all(bits)[o] != d.evaluate_all(hi)[o]:
                out.append(o)
                break
    return out


def probes(d: Cell) -> list[tuple[str, str]]:
    """(pin, output) of every path probe of an instance of cell ``d``: each data pin to each
    output it reaches, then the clock to each output."""
    return [(p, o) for p in d.inputs + [d.clock] for o in reached_outputs(d, p)]


def build_script(netlist: Path, spef: Path, sdc: Path, libs: dict[str, list[Path]],
                 top: str, instances: dict[str, str],
                 registers: dict[str, str] | None = None) -> str:
    """The OpenSTA script; ``instances``: {instance: cell} of the domino instances,
    ``registers``: {instance: cell} of the instances of the sequential cells."""
    registers = registers or {}
    descs = descriptions(instances)
    rdescs = descriptions(registers)
    prb = {cell: probes(d) for cell, d in descs.items()}
    corners = list(libs)
    lines = [f"define_corners {' '.join(corners)}"]
    for c, files in libs.items():
        for f in files:
            lines.append(f"read_liberty -corner {c} {{{f}}}")
    lines += [f"read_verilog {{{netlist}}}", f"link_design {top}", f"read_sdc {{{sdc}}}",
              "set_propagated_clock [all_clocks]"]
    for c in corners:
        lines.append(f"read_spef -corner {c} {{{spef}}}")
    lines.append('puts "@@READ_DONE"')
    # parasitics: every unannotated driver, with the number of pins on its net
    lines += [
        "with_output_to_variable ua { report_parasitic_annotation -report_unannotated }",
        'puts "@@ANNOT_BEGIN"', "puts $ua", 'puts "@@ANNOT_END"',
        'foreach line [split $ua "\\n"] {',
        "  set p [string trim $line]",
        '  if {$p eq "" || [string match Found* $p]} { continue }',
        "  set n [[get_pins $p] net]",
        "  set k 0",
        '  if {$n ne "NULL" && $n ne ""} { set k [llength [get_pins -of_objects $n]] }',
        '  puts "@@PINNET $p $k"',
        "}",
    ]
    for c in corners:
        for kind in ("max", "min"):
            lines.append(f'puts "@@ENDS {c} {kind}"')
            lines.append(f"report_checks -corner {c} -path_delay {kind} -format end "
                         "-group_path_count 100000 -endpoint_path_count 1 -digits 4")
        lines.append(f'puts "@@CHECKTYPES {c}"')
        lines.append(f"report_check_types -max_slew -max_capacitance -max_fanout -corner {c} "
                     "-digits 4")
        for inst, cell in instances.items():
            d = descs[cell]
            for pin, out in prb[cell]:
                for kind in ("max", "min"):
                    lines.append(f'puts "@@THRU {c} {inst} {pin} {out} {kind}"')
                    lines.append(f"report_checks -corner {c} -path_delay {kind} -format end "
                                 f"-through [get_pins {{{inst}/{pin}}}] "
                                 f"-through [get_pins {{{inst}/{out}}}] -digits 4")
            for pin in d.inputs:
                lines.append(f'puts "@@KINDS {c} {inst} {pin}"')
                lines.append(f"report_checks -corner {c} -path_delay min_max -format short "
                             f"-to [get_pins {{{inst}/{pin}}}] -endpoint_path_count 8 "
                             "-group_path_count 8")
        for inst, cell in registers.items():
            for pin in rdescs[cell].inputs:
                lines.append(f'puts "@@REG {c} {inst} {pin}"')
                lines.append(f"report_checks -corner {c} -path_delay min_max -format short "
                             f"-to [get_pins {{{inst}/{pin}}}] -endpoint_path_count 8 "
                             "-group_path_count 8")
    lines.append('puts "@@ALL_DONE"')
    return "\n".join(lines) + "\n"


def parse_end_tables(text: str) -> dict[tuple[str, str], list[tuple[str, float]]]:
    """Tables of ``report_checks -format end``: (kind, group) -> [(endpoint, slack)].

    kind is 'max' or 'min'. Any non-blank line that is neither a header, a separator nor a row
    raises StaError (an unparsed line is never skipped)."""
    tables: dict[tuple[str, str], list[tuple[str, float]]] = {}
    cur = None
    for raw in text.splitlines():
        line = raw.strip()
        if not line or set(line) == {"-"}:
            continue
        m = GROUP_HDR.match(line)
        if m:
            kind = "max" if m.group(1).startswith("max") else "min"
            cur = (kind, m.group(2))
            if cur in tables:
                raise StaError(f"path group reported twice: {line}")
            tables[cur] = []
            continue
        if line.startswith("Required") or line.startswith("Endpoint"):
            continue
        if line == "No paths found.":
            continue
        m = ROW.match(line)
        if m and cur is not None:
            tables[cur].append((m.group(1), float(m.group(5))))
            continue
        raise StaError(f"unparsed line in end report: {raw!r}")
    return tables


def wns_tns(rows: list[tuple[str, float]]) -> tuple[float | None, float]:
    """(WNS, TNS) of endpoint slacks: WNS = least slack (None when no rows), TNS = sum of the
    negative slacks (0 when none)."""
    if not rows:
        return None, 0.0
    wns = min(s for _, s in rows)
    tns = sum(s for _, s in rows if s < 0)
    return wns, tns


def parse_check_types(text: str) -> dict[str, float]:
    """report_check_types output -> {'max slew': slack, 'max capacitance': ..., 'max fanout': ...}."""
    out: dict[str, float] = {}
    cur = None
    for raw in text.splitlines():
        line = raw.strip()
        if not line or set(line) == {"-"}:
            continue
        if line in ("max slew", "max capacitance", "max fanout"):
            cur = line
            continue
        if line.startswith("Pin "):
            continue
        m = CHECK_ROW.match(line)
        if m and cur is not None:
            if cur in out:
                raise StaError(f"two rows for {cur}")
            out[cur] = float(m.group(4))
            continue
        raise StaError(f"unparsed line in check-type report: {raw!r}")
    return out


def parse_check_kinds(text: str, inst: str) -> set[tuple[str, str]]:
    """{(path type, 'data check' | 'liberty check')} of the checks at an instance's pin, from
    ``report_checks -format short``: the Endpoint line names a data check as "data to data
    check" and a Liberty setup/hold check as "edge-triggered flip-flop"."""
    kinds: set[tuple[str, str]] = set()
    end = None
    for raw in text.splitlines():
        line = raw.strip()
        if not line:
            continue
        m = re.match(r"^Endpoint: (\S+) \((.*)\)$", line)
        if m:
            if m.group(1) != inst:
                raise StaError(f"check at {m.group(1)}, not {inst}")
            desc = m.group(2)
            if "data to data check" in desc:
                end = "data check"
            elif "edge-triggered flip-flop" in desc:
                end = "liberty check"
            else:
                raise StaError(f"unknown endpoint kind: {line}")
            continue
        m = re.match(r"^Path Type: (max|min)$", line)
        if m:
            if end is None:
                raise StaError("Path Type before Endpoint")
            kinds.add((m.group(1), end))
            end = None
            continue
        if re.match(r"^(Startpoint|Path Group|Corner): ", line) or line == "No paths found.":
            continue
        raise StaError(f"unparsed line in short report: {raw!r}")
    return kinds


def split_sections(out: str) -> tuple[str, list[tuple[str, str]]]:
    """(text before the first marker, [(marker line, text up to the next marker)])."""
    parts = re.split(r"^(@@[A-Z_]+.*)$", out, flags=re.M)
    head = parts[0]
    secs = [(parts[i].strip(), parts[i + 1]) for i in range(1, len(parts) - 1, 2)]
    return head, secs


def judge(output: str, returncode: int, spec: dict, instances: dict[str, str],
          registers: dict[str, str] | None = None) -> dict:
    """Verdict and numbers from the OpenSTA output (see module docstring); ``instances``:
    {instance: cell} of the domino instances of the netlist; ``registers``: {instance: cell}
    of its sequential instances, compared with spec ``register_instances`` when given (the
    register sections of the output are judged against that spec list either way)."""
    descs = descriptions(instances)
    prb = {cell: probes(d) for cell, d in descs.items()}
    problems: list[str] = []
    res: dict = {"corners": {}, "domino": {}, "registers": {}, "warnings": {},
                 "unannotated": []}
    if returncode != 0:
        problems.append(f"sta exit code {returncode}")
    for marker in ("@@READ_DONE", "@@ALL_DONE"):
        if marker not in output:
            problems.append(f"sta output lacks {marker} (run stopped early)")
    # warnings and errors anywhere in the output: none is expected
    unexpected = [ln.strip() for ln in output.splitlines()
                  if re.match(r"^(Warning|Error)\b", ln.strip()) or "[WARNING" in ln or "[ERROR" in ln]
    if unexpected:
        problems.append(f"{len(unexpected)} unexpected warning/error line(s): {unexpected[0]}")
    res["warnings"] = {"unexpected": unexpected}
    if sorted(instances) != sorted(spec["domino_instances"]):
        problems.append(f"domino instances {sorted(instances)} != spec "
                        f"{sorted(spec['domino_instances'])}")
    want_regs = sorted(spec.get("register_instances", []))
    if registers is not None and sorted(registers) != want_regs:
        problems.append(f"register instances {sorted(registers)} != spec {want_regs}")

    _, secs = split_sections(output)
    groups_want = set(spec["sta"]["path_groups"])
    for marker, body in secs:
        w = marker.split()
        try:
            if w[0] == "@@ANNOT_BEGIN":
                for ln in body.splitlines():
                    s = ln.strip()
                    if not s:
                        continue
                    if re.match(r"^Found \d+ (partially )?unannotated drivers\.$", s):
                        continue
                    res["unannotated"].append(s)
            elif w[0] == "@@PINNET":
                pin, k = w[1], int(w[2])
                if k > 1:
                    problems.append(f"driver {pin} has no parasitics but drives {k - 1} pin(s)")
            elif w[0] == "@@ENDS":
                corner, kind = w[1], w[2]
                tables = parse_end_tables(body)
                cres = res["corners"].setdefault(corner, {})
                rows = [r for (k, g), rs in tables.items() if k == kind for r in rs]
                wns, tns = wns_tns(rows)
                key = "setup" if kind == "max" else "hold"
                got_groups = sorted(g for (k, g) in tables if k == kind)
                cres[key] = {"wns": wns, "tns": tns, "endpoints": len(rows), "groups": got_groups}
                missing = groups_want - {g for g in got_groups if tables[(kind, g)]}
                if missing:
                    problems.append(f"{corner} {key}: path group(s) {sorted(missing)} not reported")
                if wns is None:
                    problems.append(f"{corner} {key}: no timed endpoint")
                elif wns < 0:
                    problems.append(f"{corner} {key}: WNS {wns} < 0 (TNS {tns})")
            elif w[0] == "@@CHECKTYPES":
                corner = w[1]
                ct = parse_check_types(body)
                res["corners"].setdefault(corner, {})["limits"] = ct
                for name in ("max slew", "max capacitance", "max fanout"):
                    if name not in ct:
                        problems.append(f"{corner}: {name} check not reported")
                    elif ct[name] < 0:
                        problems.append(f"{corner}: {name} violated (slack {ct[name]})")
            elif w[0] == "@@THRU":
                corner, inst, pin, out, kind = w[1], w[2], w[3], w[4], w[5]
                tables = parse_end_tables(body)
                rows = [r for (k, g), rs in tables.items() if k == kind for r in rs]
                d = res["domino"].setdefault(corner, {}).setdefault(inst, {}).setdefault(pin, {})
                arc = "setup" if kind == "max" else "hold"
                to = d.setdefault("to", {}).setdefault(out, {})
                if not rows:
                    to[arc] = None
                    problems.append(f"{corner}: no {arc} path through {inst}/{pin} -> {inst}/{out}")
                else:
                    to[arc] = min(s for _, s in rows)
                    if to[arc] < 0:
                        problems.append(f"{corner}: {arc} path {inst}/{pin}->{out} slack {to[arc]}")
            elif w[0] == "@@KINDS":
                corner, inst, pin = w[1], w[2], w[3]
                kinds = parse_check_kinds(body, inst)
                d = res["domino"].setdefault(corner, {}).setdefault(inst, {}).setdefault(pin, {})
                d["check_kinds"] = sorted(f"{k[0]} {k[1]}" for k in kinds)
                want = {("max", "data check"), ("min", "data check"),
                        ("max", "liberty check"), ("min", "liberty check")}
                for k in sorted(want - kinds):
                    problems.append(f"{corner}: {inst}/{pin} has no {k[0]} {k[1]}")
            elif w[0] == "@@REG":
                corner, inst, pin = w[1], w[2], w[3]
                kinds = parse_check_kinds(body, inst)
                r = res["registers"].setdefault(corner, {}).setdefault(inst, {})
                r[pin] = sorted(f"{k[0]} {k[1]}" for k in kinds)
                for k in sorted({("max", "liberty check"), ("min", "liberty check")} - kinds):
                    problems.append(f"{corner}: register {inst}/{pin} has no {k[0]} {k[1]}")
        except (StaError, ValueError, IndexError) as e:
            problems.append(f"{marker}: {e}")
    corners = list(spec["corners"])
    for c in corners:
        cr = res["corners"].get(c, {})
        for key in ("setup", "hold", "limits"):
            if key not in cr:
                problems.append(f"corner {c}: {key} section missing from the sta output")
        for inst, cell in instances.items():
            for pin, out in prb[cell]:
                d = res["domino"].get(c, {}).get(inst, {}).get(pin, {})
                for arc in ("setup", "hold"):
                    if arc not in d.get("to", {}).get(out, {}):
                        problems.append(f"corner {c}: {inst}/{pin}->{out} {arc} probe "
                                        f"missing")
        for inst in want_regs:
            if not res["registers"].get(c, {}).get(inst):
                problems.append(f"corner {c}: register {inst} has no check section")
    # per pin: the least slack over the outputs it reaches (None when a path to one is missing
    # or the pin was not probed)
    for c, insts in res["domino"].items():
        for inst, pins in insts.items():
            for pin, d in pins.items():
                want = ([o for p, o in prb[instances[inst]] if p == pin]
                        if inst in instances else sorted(d.get("to", {})))
                for arc in ("setup", "hold"):
                    vals = [d.get("to", {}).get(o, {}).get(arc) for o in want]
                    d[arc] = (min(vals) if want and all(v is not None for v in vals)
                              else None)
    if res["unannotated"] and not any(m.startswith("@@PINNET") for m, _ in secs):
        problems.append("unannotated drivers listed but not examined")
    res["ok"] = not problems
    res["problems"] = problems
    return res


def run(netlist, spef, sdc, spec_path, kit_lib_dir, idom_lib_dir, run_dir, top="idom_block") -> dict:
    """Run OpenSTA and judge it. Never raises for a problem of the run: it is in 'problems'."""
    spec = load_spec(spec_path)
    netlist, spef, sdc = (Path(p).resolve() for p in (netlist, spef, sdc))
    kit_lib_dir, idom_lib_dir = Path(kit_lib_dir).resolve(), Path(idom_lib_dir).resolve()
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    base = {"netlist": str(netlist), "spef": str(spef), "sdc": str(sdc)}
    missing = [str(p) for p in (netlist, spef, sdc) if not Path(p).is_file()]
    libs = liberty_files(spec, kit_lib_dir, idom_lib_dir)
    missing += [str(f) for fs in libs.values() for f in fs if not Path(f).is_file()]
    exe = shutil.which("sta")
    if not exe:
        missing.append("OpenSTA executable 'sta' (not on PATH)")
    if missing:
        return {**base, "ok": False, "problems": [f"missing: {m}" for m in missing]}
    try:
        text = Path(netlist).read_text()
        instances = domino_instances(text)
        registers = register_instances(text)
        descriptions(instances)
        descriptions(registers)
    except (StaError, ValueError) as e:       # DescriptionError is a ValueError
        return {**base, "ok": False, "problems": [f"domino instances: {e}"]}
    script = build_script(Path(netlist), Path(spef), Path(sdc), libs, top, instances, registers)
    (run_dir / "sta.tcl").write_text(script)
    proc = subprocess.run([exe, "-no_init", "-exit", str(run_dir / "sta.tcl")], cwd=run_dir,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (run_dir / "sta.out").write_text(proc.stdout)
    res = judge(proc.stdout, proc.returncode, spec, instances, registers)
    res.update(base)
    res["instances"] = instances
    res["register_instances"] = registers
    res["spef_note"] = "one SPEF (OpenRCX, written by the flow) read for every corner"
    return res


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--spef", required=True)
    ap.add_argument("--sdc", required=True)
    ap.add_argument("--spec", required=True)
    ap.add_argument("--kit-lib-dir", required=True)
    ap.add_argument("--idom-lib-dir", required=True)
    ap.add_argument("--run-dir", required=True)
    ap.add_argument("--out", required=True)
    a = ap.parse_args(argv)
    res = run(a.netlist, a.spef, a.sdc, a.spec, a.kit_lib_dir, a.idom_lib_dir, a.run_dir)
    out = Path(a.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(res, indent=1, sort_keys=True) + "\n")
    for c, cr in res.get("corners", {}).items():
        s, h = cr.get("setup", {}), cr.get("hold", {})
        print(f"STA {c}: setup WNS {s.get('wns')} TNS {s.get('tns')}; "
              f"hold WNS {h.get('wns')} TNS {h.get('tns')}")
    print("STA " + ("PASS" if res["ok"] else "FAIL: " + "; ".join(res["problems"][:5])))
    return 0 if res["ok"] else 1


if __name__ == "__main__":
    sys.exit(main())

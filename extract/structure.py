"""Domino-structure check of a flat transistor netlist (schematic CDL or extracted SPICE).

Usage:
    python -m extract.structure NETLIST [--cell cells/<cell>/cell.yaml] [--subckt NAME]

The check uses only the port names of the netlist (clock, output, inputs and supplies named in
cell.yaml). Internal nets and device names are never used: the dynamic node is the node that the
CLK-gated PMOS pulls to VDD, the foot node the node that the CLK-gated NMOS pulls to VSS, and the
evaluation tree is what lies between them.

Terms, each printed as its own verdict line (``PASS <term>: ...`` / ``FAIL <term>: ...``):
  parse        the netlist reads completely (every line understood)
  ports        every port named in cell.yaml is a port of the subcircuit, and no other port
  bulk         every NMOS bulk on the ground supply, every PMOS bulk on the power supply
  precharge    a PMOS gated by the clock between the power supply and one internal node X
  foot         an NMOS gated by the clock between the ground supply and one internal node F
  evaluation   the devices between X and F are NMOS gated by data inputs only; their inner nodes
               touch nothing else; the pull-down function derived by enumerating every X-to-F
               path equals cell.yaml's function (clock = 1) on every input pattern
  keeper       a PMOS gated by the output between the power supply and X
  inverter     X drives the gates of one PMOS (power supply to output) and one NMOS
               (ground supply to output), and nothing else; the output is driven by them alone
  devices      every device of the netlist has exactly one of the roles above
Resistors (of an RC-extracted netlist) are treated as wires: each group of nets they join is
one net. A term that cannot be judged (for example because X was not found) is a FAIL.
Exit status 0 only when every term passes.
"""
from __future__ import annotations

import argparse
import ast
import itertools
import sys
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from extract.netlist import Mos, NetlistError, Subckt, collapse_resistors, read_subckt

TERMS = ("parse", "ports", "bulk", "precharge", "foot", "evaluation", "keeper", "inverter",
         "devices")

# a limit on the number of X-to-F paths enumerated (a count, not a time)
MAX_PATHS = 10000


# -- boolean function of cell.yaml ----------------------------------------------------------------
class FunctionError(ValueError):
    pass


def compile_function(expr: str, names: list[str]):
    """A callable f(dict name->bool) for an expression of names, &, |, ~/!, parentheses."""
    try:
        tree = ast.parse(expr.replace("!", "~"), mode="eval")
    except SyntaxError as e:
        raise FunctionError(f"function {expr!r} does not parse: {e}") from None

    def ev(node, env):
        if isinstance(node, ast.Expression):
            return ev(node.body, env)
        if isinstance(node, ast.BinOp) and isinstance(node.op, ast.BitAnd):
            return ev(node.left, env) and ev(node.right, env)
        if isinstance(node, ast.BinOp) and isinstance(node.op, ast.BitOr):
            return ev(node.left, env) or ev(node.right, env)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.Invert):
            return not ev(node.operand, env)
        if isinstance(node, ast.Name):
            if node.id not in env:
                raise FunctionError(f"function {expr!r} uses {node.id}, not a pin of the cell")
            return bool(env[node.id])
        if isinstance(node, ast.Constant) and node.value in (0, 1):
            return bool(node.value)
        raise FunctionError(f"function {expr!r}: operator or token not allowed: "
                            f"{ast.dump(node)[:60]}")

    # every node of the tree is checked here (evaluation alone short-circuits past some)
    for node in ast.walk(tree):
        if isinstance(node, (ast.Expression, ast.BinOp, ast.UnaryOp, ast.Name, ast.Constant,
                             ast.BitAnd, ast.BitOr, ast.Invert, ast.Load)):
            if isinstance(node, ast.BinOp) and not isinstance(node.op, (ast.BitAnd, ast.BitOr)):
                raise FunctionError(f"function {expr!r}: operator not allowed")
            if isinstance(node, ast.UnaryOp) and not isinstance(node.op, ast.Invert):
                raise FunctionError(f"function {expr!r}: operator not allowed")
            if isinstance(node, ast.Name) and node.id not in names:
                raise FunctionError(f"function {expr!r} uses {node.id}, not a pin of the cell")
            if isinstance(node, ast.Constant) and node.value not in (0, 1):
                raise FunctionError(f"function {expr!r}: constant {node.value!r} not allowed")
            continue
        raise FunctionError(f"function {expr!r}: token not allowed: {type(node).__name__}")
    return lambda env: ev(tree, env)


# -- results ----------------------------------------------------------------------------------
@dataclass
class Verdict:
    term: str
    ok: bool
    message: str

    def line(self) -> str:
        return f"{'PASS' if self.ok else 'FAIL'} {self.term}: {self.message}"


@dataclass
class Result:
    verdicts: list[Verdict] = field(default_factory=list)
    nets: dict[str, str] = field(default_factory=dict)          # role -> net ('X', 'F')
    roles: dict[str, list[str]] = field(default_factory=dict)   # role -> device names
    pulldown_paths: list[list[str]] = field(default_factory=list)

    @property
    def ok(self) -> bool:
        return (len(self.verdicts) == len(TERMS)
                and [v.term for v in self.verdicts] == list(TERMS)
                and all(v.ok for v in self.verdicts))

    def verdict(self, term: str) -> Verdict:
        for v in self.verdicts:
            if v.term == term:
                return v
        raise KeyError(term)

    def text(self) -> str:
        return "\n".join(v.line() for v in self.verdicts)


@dataclass
class CellSpec:
    name: str
    function: str
    inputs: list[str]
    clock: str
    output: str
    power: str
    ground: str
    port_order: list[str]

    @classmethod
    def load(cls, path: str | Path) -> "CellSpec":
        d = yaml.safe_load(Path(path).read_text())
        try:
            return cls(name=d["name"], function=d["function"], inputs=list(d["inputs"]),
                       clock=d["clock"], output=d["output"], power=d["supplies"]["power"],
                       ground=d["supplies"]["ground"], port_order=list(d["port_order"]))
        except (KeyError, TypeError) as e:
            raise FunctionError(f"{path}: cell description lacks {e}") from None


# -- the check ----------------------------------------------------------------------------------
def _names(devs: list[Mos]) -> str:
    return ", ".join(d.name for d in devs) if devs else "none"


def check(sub: Subckt, spec: CellSpec) -> Result:
    res = Result()
    add = lambda term, ok, msg: res.verdicts.append(Verdict(term, ok, msg))  # noqa: E731
    add("parse", True, f"subcircuit {sub.name}: {len(sub.mos)} MOS devices, "
                       f"{len(sub.caps)} capacitors, {len(sub.res)} resistors")
    VDD, VSS, CLK, Y = spec.power, spec.ground, spec.clock, spec.output
    ports = set(sub.ports)
    want = [spec.clock, spec.output, spec.power, spec.ground] + spec.inputs
    missing = [p for p in spec.port_order if p not in ports]
    extra = sorted(ports - set(spec.port_order))
    need_missing = [p for p in want if p not in ports]
    ok = not missing and not extra and not need_missing
    add("ports", ok, "all ports of cell.yaml present" if ok else
        f"missing ports {missing + [p for p in need_missing if p not in missing]}, "
        f"unexpected ports {extra}")

    nmos = [d for d in sub.mos if d.kind == "n"]
    pmos = [d for d in sub.mos if d.kind == "p"]
    badb = [d for d in nmos if d.b != VSS] + [d for d in pmos if d.b != VDD]
    add("bulk", not badb and bool(sub.mos),
        "no devices" if not sub.mos else
        (f"NMOS bulks on {VSS}, PMOS bulks on {VDD}" if not badb else
         "wrong bulk: " + ", ".join(f"{d.name} ({d.kind}MOS) on {d.b}" for d in badb)))

    roles: dict[str, list[Mos]] = {}

    # precharge: PMOS, gate CLK, channel VDD <-> X
    pre = [d for d in pmos if d.g == CLK and d.other(VDD) is not None]
    xs = sorted({d.other(VDD) for d in pre} - {VDD})
    X = None
    if len(xs) == 1 and xs[0] not in (VSS,) and xs[0] not in ports:
        X = xs[0]
        roles["precharge"] = [d for d in pre if d.other(VDD) == X]
        add("precharge", True, f"{_names(roles['precharge'])} pulls node {X} to {VDD} "
                               f"while {CLK} is low")
    elif not xs:
        add("precharge", False, f"no PMOS gated by {CLK} with its channel on {VDD}")
    elif len(xs) > 1:
        add("precharge", False, f"PMOS gated by {CLK} pull several nodes to {VDD}: {xs}")
    else:
        add("precharge", False, f"the {CLK}-gated PMOS from {VDD} ends on {xs[0]}, "
                                f"a port or supply, not an internal dynamic node")
    if X is not None:
        res.nets["X"] = X

    # foot: NMOS, gate CLK, channel VSS <-> F
    foot = [d for d in nmos if d.g == CLK and d.other(VSS) is not None]
    fs = sorted({d.other(VSS) for d in foot} - {VSS})
    F = None
    if len(fs) == 1 and fs[0] != X and fs[0] not in ports:
        F = fs[0]
        roles["foot"] = [d for d in foot if d.other(VSS) == F]
        add("foot", True, f"{_names(roles['foot'])} connects foot node {F} to {VSS} "
                          f"while {CLK} is high")
    elif not fs:
        add("foot", False, f"no NMOS gated by {CLK} with its channel on {VSS}")
    elif len(fs) > 1:
        add("foot", False, f"NMOS gated by {CLK} connect several nodes to {VSS}: {fs}")
    elif fs[0] == X:
        add("foot", False, f"the {CLK}-gated NMOS connects the dynamic node {X} straight "
                           f"to {VSS} (no evaluation tree above the foot)")
    else:
        add("foot", False, f"the {CLK}-gated NMOS from {VSS} ends on {fs[0]}, a port or "
                           f"supply, not an internal foot node")
    if F is not None:
        res.nets["F"] = F

    # evaluation tree between X and F
    if X is None or F is None:
        add("evaluation", False, "cannot be judged: "
            + ("dynamic node X not found" if X is None else "foot node F not found"))
    else:
        _evaluation(sub, spec, X, F, roles, res, add)

    # keeper: PMOS, gate Y, channel VDD <-> X
    if X is None:
        add("keeper", False, "cannot be judged: dynamic node X not found")
    else:
        keep = [d for d in pmos if d.g == Y and d.other(VDD) == X]
        roles["keeper"] = keep
        add("keeper", bool(keep),
            f"{_names(keep)} holds {X} at {VDD} while {Y} is low" if keep else
            f"no PMOS gated by {Y} between {VDD} and {X}")

    # inverter: X -> Y
    if X is None:
        add("inverter", False, "cannot be judged: dynamic node X not found")
    else:
        ip = [d for d in pmos if d.g == X and d.other(VDD) == Y]
        inn = [d for d in nmos if d.g == X and d.other(VSS) == Y]
        other_loads = [d for d in sub.mos if d.g == X and d not in ip and d not in inn]
        y_drivers = [d for d in sub.mos if Y in (d.d, d.s) and d not in ip and d not in inn]
        roles["inverter"] = ip + inn
        probs = []
        if not ip:
            probs.append(f"no PMOS gated by {X} from {VDD} to {Y}")
        if not inn:
            probs.append(f"no NMOS gated by {X} from {VSS} to {Y}")
        if other_loads:
            probs.append(f"{X} also gates {_names(other_loads)}")
        if y_drivers:
            probs.append(f"{Y} also driven by the channels of {_names(y_drivers)}")
        add("inverter", not probs,
            f"{X} drives {_names(ip + inn)} whose output is {Y}" if not probs
            else "; ".join(probs))

    # devices: each exactly one role
    seen: dict[str, list[str]] = {}
    for role, devs in roles.items():
        for d in devs:
            seen.setdefault(d.name, []).append(role)
    unassigned = [d.name for d in sub.mos if d.name not in seen]
    multi = {n: r for n, r in seen.items() if len(r) > 1}
    judged = X is not None and F is not None
    ok = judged and not unassigned and not multi
    if not judged:
        msg = "cannot be judged: dynamic or foot node not found"
    elif ok:
        msg = f"all {len(sub.mos)} devices have one role"
    else:
        msg = "; ".join(filter(None, [
            f"devices with no role: {', '.join(unassigned)}" if unassigned else "",
            ", ".join(f"{n} has roles {r}" for n, r in multi.items())]))
    add("devices", ok, msg)
    res.roles = {k: [d.name for d in v] for k, v in roles.items()}
    return res


def _evaluation(sub, spec, X, F, roles, res, add):
    VDD, VSS = spec.power, spec.ground
    nmos = [d for d in sub.mos if d.kind == "n"]
    foot = set(id(d) for d in roles.get("foot", []))
    probs = []
    # walk NMOS channels from X, stopping at F
    tree: list[Mos] = []
    seen_nets = {X}
    stack = [X]
    while stack:
        net = stack.pop()
        for d in nmos:
            if id(d) in foot or d in tree:
                continue
            o = d.other(net)
            if o is None:
                continue
            tree.append(d)
            if o in (F,):
                continue
            if o in (VDD, VSS) or o in sub.ports:
                probs.append(f"{d.name} connects the tree to {o}")
                continue
            if o not in seen_nets:
                seen_nets.add(o)
                stack.append(o)
    inner = sorted(seen_nets - {X})
    roles["evaluation"] = tree
    res.nets.update({f"inner:{i}": n for i, n in enumerate(inner)})
    if not tree:
        add("evaluation", False, f"no NMOS channel from {X} towards {F}")
        return
    inputs = set(spec.inputs)
    bad_gate = [d for d in tree if d.g not in inputs]
    if bad_gate:
        probs.append("tree devices not gated by a data input: "
                     + ", ".join(f"{d.name} (gate {d.g})" for d in bad_gate))
    # inner nodes and F touch nothing but tree (and foot) channels
    tree_ids = {id(d) for d in tree}
    for n in inner + [F]:
        for d in sub.mos:
            if d.g == n:
                probs.append(f"node {n} of the tree gates {d.name}")
            if n in (d.d, d.s) and id(d) not in tree_ids and id(d) not in foot:
                probs.append(f"node {n} of the tree also on the channel of {d.name}")
    if not any(F in d.channel for d in tree):
        probs.append(f"no tree device reaches the foot node {F}")
    # enumerate simple paths X -> F
    paths: list[list[Mos]] = []
    overflow = False

    def dfs(net, used_nets, path):
        nonlocal overflow
        if overflow:
            return
        for d in tree:
            if d in path:
                continue
            o = d.other(net)
            if o is None:
                continue
            if o == F:
                paths.append(path + [d])
                if len(paths) > MAX_PATHS:
                    overflow = True
                    return
            elif o not in used_nets and o in seen_nets:
                dfs(o, used_nets | {o}, path + [d])

    dfs(X, {X}, [])
    if overflow:
        add("evaluation", False, f"more than {MAX_PATHS} paths from {X} to {F}: not judged")
        return
    on_path = {id(d) for p in paths for d in p}
    dead = [d for d in tree if id(d) not in on_path]
    if dead:
        probs.append(f"devices on no {X}-to-{F} path: {_names(dead)}")
    res.pulldown_paths = [[d.g for d in p] for p in paths]
    # compare with the function, clock high
    try:
        fn = compile_function(spec.function, spec.inputs + [spec.clock])
    except FunctionError as e:
        add("evaluation", False, str(e))
        return
    mism = []
    for bits in itertools.product((0, 1), repeat=len(spec.inputs)):
        env = dict(zip(spec.inputs, bits))
        pd = any(all(env.get(g, None) == 1 for g in [d.g for d in p]) for p in paths)
        want = fn({**env, spec.clock: 1})
        if pd != want:
            mism.append("".join(map(str, bits)))
    n_pat = 2 ** len(spec.inputs)
    if mism:
        probs.append(f"pull-down function differs from {spec.function!r} (clock high) on "
                     f"{len(mism)} of {n_pat} patterns of {''.join(spec.inputs)}: "
                     f"{', '.join(mism[:8])}{' ...' if len(mism) > 8 else ''}")
    terms = " | ".join("&".join(d.g for d in p) for p in paths) or "none"
    if probs:
        add("evaluation", False, "; ".join(probs))
    else:
        add("evaluation", True, f"{len(tree)} NMOS between {X} and {F}; paths {terms}; "
                                f"equals {spec.function!r} with clock high on all {n_pat} "
                                f"input patterns")


def run(netlist: str | Path, cell_yaml: str | Path, subckt: str | None = None) -> Result:
    """Check a netlist file; a netlist or description that cannot be read gives a FAIL on
    'parse' and every other term."""
    try:
        spec = CellSpec.load(cell_yaml)
        sub = read_subckt(netlist, subckt or spec.name)
        if sub.res:
            sub = collapse_resistors(sub)
    except (OSError, NetlistError, FunctionError, yaml.YAMLError) as e:
        r = Result()
        r.verdicts.append(Verdict("parse", False, str(e)))
        for t in TERMS[1:]:
            r.verdicts.append(Verdict(t, False, "cannot be judged: the netlist was not read"))
        return r
    return check(sub, spec)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist")
    ap.add_argument("--cell", default=None, help="cell.yaml (default cells/<subckt>/cell.yaml)")
    ap.add_argument("--subckt", default=None)
    a = ap.parse_args(argv)
    cell = a.cell
    if cell is None:
        if not a.subckt:
            ap.error("give --cell or --subckt")
        cell = Path(__file__).resolve().parent.parent / "cells" / a.subckt / "cell.yaml"
    r = run(a.netlist, cell, a.subckt)
    print(r.text())
    print("RESULT", "PASS" if r.ok else "FAIL")
    return 0 if r.ok else 1


if __name__ == "__main__":
    sys.exit(main())

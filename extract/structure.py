"""Domino-structure check of a flat transistor netlist (schematic CDL or extracted SPICE).

Usage:
    python -m extract.structure NETLIST --cell <cell> [--subckt NAME]
    python -m extract.structure NETLIST --cell cells/<cell>/cell.yaml [--subckt NAME]

The cell is read from its description through cells/describe.py (``--cell`` names the cell or
its cell.yaml). A cell has one rail (single-rail) or more (dual-rail: c.outputs), each with its
own dynamic node, precharge, keeper and inverter; the evaluation tree and the foot are shared. The check uses only the port names of the netlist (clock, output, data inputs
and supplies of the description). Internal nets and device names are never used: the dynamic
node is the node that the clock-gated PMOS pulls to the power supply (one per rail, matched to its rail by the
output whose inverter it drives), the foot node the node that the clock-gated NMOS pulls to
the ground supply, and the evaluation tree is what lies between them. ``Result.nets`` names
them by role: ``dynamic:<output>`` (and ``dynamic`` for a single-rail cell), ``foot`` and
``inner:<i>``.

Terms, each printed as its own verdict line (``PASS <term>: ...`` / ``FAIL <term>: ...``):
  parse        the netlist and the description read completely (every line understood)
  ports        every port of the description is a port of the subcircuit, and no other port,
               in the description's port_order (the .SUBCKT line's order; not for Magic's
               raw output, see check())
  bulk         every NMOS bulk on the ground supply, every PMOS bulk on the power supply
  precharge    a PMOS gated by the clock between the power supply and one internal node
  foot         an NMOS gated by the clock between the ground supply and one internal node
  evaluation   the devices between the dynamic and the foot node are NMOS gated by data
               inputs only; their inner nodes touch nothing else; the pull-down function
               derived by enumerating every path from the dynamic to the foot node (of each
               rail; not through another rail's dynamic node, see _evaluation) equals the
               description's function (clock = 1) on every input pattern
  keeper       a PMOS gated by the output between the power supply and the dynamic node
  inverter     the dynamic node drives the gates of one PMOS (power supply to output) and one
               NMOS (ground supply to output), and nothing else; the output is driven by them
               alone
  devices      every device of the netlist has exactly one of the roles above
Resistors (of an RC-extracted netlist) are treated as wires: each group of nets they join is
one net. A term that cannot be judged (for example because the dynamic node was not found) is
a FAIL. Exit status 0 only when every term passes. The boolean function is compiled by the
description loader (cells.describe.compile_function).
"""
from __future__ import annotations

import argparse
import itertools
import sys
from dataclasses import dataclass, field
from pathlib import Path

from cells.describe import Cell, DescriptionError, FunctionError, compile_function, load
from extract.netlist import Mos, NetlistError, Subckt, collapse_resistors, read_subckt

__all__ = ["TERMS", "DYNAMIC_NODE", "FOOT_NODE", "Verdict", "Result", "load_spec", "check", "run",
           "FunctionError", "DescriptionError", "compile_function"]

TERMS = ("parse", "ports", "bulk", "precharge", "foot", "evaluation", "keeper", "inverter",
         "devices")

# a limit on the number of dynamic-to-foot paths enumerated (a count, not a time)
MAX_PATHS = 10000
# role names of the nets in Result.nets
DYNAMIC_NODE = "dynamic"
FOOT_NODE = "foot"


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
    nets: dict[str, str] = field(default_factory=dict)   # role (DYNAMIC_NODE, FOOT_NODE, inner:<i>) -> net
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


def load_spec(cell: "Cell | str | Path") -> Cell:
    """The description of a cell (cells.describe.Cell): given as a Cell, a cell name, or the
    path of a ``cells/<cell>/cell.yaml`` (loaded from its folder, so the folder names it)."""
    if isinstance(cell, Cell):
        return cell
    p = Path(cell)
    if p.name == "cell.yaml" or p.suffix in (".yaml", ".yml"):
        if p.name != "cell.yaml":
            raise DescriptionError(f"{p}: a description file is named cell.yaml")
        return load(p.parent.name, p.parent.parent)
    return load(str(cell))


# -- the check ----------------------------------------------------------------------------------
def _names(devs: list[Mos]) -> str:
    return ", ".join(d.name for d in devs) if devs else "none"


def check(sub: Subckt, spec: Cell, port_order: bool = True) -> Result:
    """Judge every term on a read subcircuit. ``port_order``: the 'ports' term also compares
    the .SUBCKT line's order with the description's port_order (False only for Magic's raw
    output, which lists ports in its own order before extract/magic_extract.py writes them in
    the schematic's order; the written netlist is judged with the order)."""
    res = Result()
    add = lambda term, ok, msg: res.verdicts.append(Verdict(term, ok, msg))  # noqa: E731
    add("parse", True, f"subcircuit {sub.name}: {len(sub.mos)} MOS devices, "
                       f"{len(sub.caps)} capacitors, {len(sub.res)} resistors")
    pwr, gnd, clk = spec.power, spec.ground, spec.clock
    outs = list(spec.outputs)
    ports = set(sub.ports)
    want = [spec.clock, *outs, spec.power, spec.ground] + spec.inputs
    missing = [p for p in spec.port_order if p not in ports]
    extra = sorted(ports - set(spec.port_order))
    need_missing = [p for p in want if p not in ports]
    ok = not missing and not extra and not need_missing
    if ok and port_order and list(sub.ports) != list(spec.port_order):
        add("ports", False, f"ports in the order {list(sub.ports)}, the description's "
                            f"port_order is {list(spec.port_order)}")
    else:
        add("ports", ok, "all ports of the description present, in its order" if ok else
            f"missing ports {missing + [p for p in need_missing if p not in missing]}, "
            f"unexpected ports {extra}")

    nmos = [d for d in sub.mos if d.kind == "n"]
    pmos = [d for d in sub.mos if d.kind == "p"]
    badb = [d for d in nmos if d.b != gnd] + [d for d in pmos if d.b != pwr]
    add("bulk", not badb and bool(sub.mos),
        "no devices" if not sub.mos else
        (f"NMOS bulks on {gnd}, PMOS bulks on {pwr}" if not badb else
         "wrong bulk: " + ", ".join(f"{d.name} ({d.kind}MOS) on {d.b}" for d in badb)))

    roles: dict[str, list[Mos]] = {}
    n_rails = len(outs)

    # precharge: PMOS, gate clk, channel pwr <-> one dynamic node per rail
    pre = [d for d in pmos if d.g == clk and d.other(pwr) is not None]
    xs = sorted({d.other(pwr) for d in pre} - {pwr})
    dyns: dict[str, str] = {}          # output -> its dynamic node
    bad_x = [x for x in xs if x == gnd or x in ports]

    def driven(x):
        """The output whose inverter the node x drives (PMOS pwr->o and NMOS gnd->o gated
        by x), or None."""
        for o in outs:
            if (any(d.g == x and d.other(pwr) == o for d in pmos)
                    and any(d.g == x and d.other(gnd) == o for d in nmos)):
                return o
        return None
    if not xs:
        add("precharge", False, f"no PMOS gated by {clk} with its channel on {pwr}")
    elif bad_x:
        add("precharge", False, f"the {clk}-gated PMOS from {pwr} ends on {bad_x[0]}, "
                                f"a port or supply, not an internal dynamic node")
    elif len(xs) != n_rails:
        add("precharge", False, f"PMOS gated by {clk} pull several nodes to {pwr}: {xs}"
            if len(xs) > n_rails else
            f"PMOS gated by {clk} pull {len(xs)} node(s) {xs} to {pwr}; the cell has "
            f"{n_rails} dynamic nodes")
    elif n_rails == 1:
        dyns[outs[0]] = xs[0]
    else:
        for x in xs:
            o = driven(x)
            if o is not None and o not in dyns:
                dyns[o] = x
        left_o = [o for o in outs if o not in dyns]
        left_x = [x for x in xs if x not in dyns.values()]
        if len(left_o) == 1 and len(left_x) == 1:
            # one node drives no inverter of its own: it is the rail left over (the
            # inverter term judges it)
            dyns[left_o[0]] = left_x[0]
        if len(dyns) != n_rails:
            add("precharge", False, f"PMOS gated by {clk} pull {xs} to {pwr}, but those nodes "
                                    f"do not drive one output inverter each "
                                    f"(found {dyns or 'none'})")
            dyns = {}
    if dyns:
        roles["precharge"] = [d for d in pre if d.other(pwr) in dyns.values()]
        add("precharge", True, "; ".join(
            f"{_names([d for d in pre if d.other(pwr) == x])} pulls node {x} to {pwr} while "
            f"{clk} is low" for x in dyns.values()))
    for o, x in dyns.items():
        res.nets[f"{DYNAMIC_NODE}:{o}"] = x
    if n_rails == 1 and dyns:
        res.nets[DYNAMIC_NODE] = dyns[outs[0]]
    dyn_set = set(dyns.values())

    # foot: NMOS, gate clk, channel gnd <-> fnode
    foot = [d for d in nmos if d.g == clk and d.other(gnd) is not None]
    fs = sorted({d.other(gnd) for d in foot} - {gnd})
    fnode = None
    if len(fs) == 1 and fs[0] not in dyn_set and fs[0] not in ports:
        fnode = fs[0]
        roles["foot"] = [d for d in foot if d.other(gnd) == fnode]
        add("foot", True, f"{_names(roles['foot'])} connects foot node {fnode} to {gnd} "
                          f"while {clk} is high")
    elif not fs:
        add("foot", False, f"no NMOS gated by {clk} with its channel on {gnd}")
    elif len(fs) > 1:
        add("foot", False, f"NMOS gated by {clk} connect several nodes to {gnd}: {fs}")
    elif fs[0] in dyn_set:
        add("foot", False, f"the {clk}-gated NMOS connects the dynamic node {fs[0]} straight "
                           f"to {gnd} (no evaluation tree above the foot)")
    else:
        add("foot", False, f"the {clk}-gated NMOS from {gnd} ends on {fs[0]}, a port or "
                           f"supply, not an internal foot node")
    if fnode is not None:
        res.nets[FOOT_NODE] = fnode

    # evaluation tree between the dynamic nodes and fnode
    if not dyns or fnode is None:
        add("evaluation", False, "cannot be judged: "
            + ("dynamic node not found" if not dyns else "foot node not found"))
    else:
        _evaluation(sub, spec, dyns, fnode, roles, res, add)

    # keeper: PMOS, gate its output, channel pwr <-> its dynamic node
    if not dyns:
        add("keeper", False, "cannot be judged: dynamic node not found")
    else:
        probs, msgs = [], []
        roles["keeper"] = []
        for o, x in dyns.items():
            keep = [d for d in pmos if d.g == o and d.other(pwr) == x]
            roles["keeper"] += keep
            if keep:
                msgs.append(f"{_names(keep)} holds {x} at {pwr} while {o} is low")
            else:
                probs.append(f"no PMOS gated by {o} between {pwr} and {x}")
        add("keeper", not probs, "; ".join(probs or msgs))

    # inverter: each dynamic node -> its output
    if not dyns:
        add("inverter", False, "cannot be judged: dynamic node not found")
    else:
        probs, msgs = [], []
        roles["inverter"] = []
        for o, x in dyns.items():
            ip = [d for d in pmos if d.g == x and d.other(pwr) == o]
            inn = [d for d in nmos if d.g == x and d.other(gnd) == o]
            other_loads = [d for d in sub.mos if d.g == x and d not in ip and d not in inn]
            y_drivers = [d for d in sub.mos if o in (d.d, d.s) and d not in ip and d not in inn]
            roles["inverter"] += ip + inn
            if not ip:
                probs.append(f"no PMOS gated by {x} from {pwr} to {o}")
            if not inn:
                probs.append(f"no NMOS gated by {x} from {gnd} to {o}")
            if other_loads:
                probs.append(f"{x} also gates {_names(other_loads)}")
            if y_drivers:
                probs.append(f"{o} also driven by the channels of {_names(y_drivers)}")
            msgs.append(f"{x} drives {_names(ip + inn)} whose output is {o}")
        add("inverter", not probs, "; ".join(probs or msgs))

    # devices: each exactly one role
    seen: dict[str, list[str]] = {}
    for role, devs in roles.items():
        for d in devs:
            seen.setdefault(d.name, []).append(role)
    unassigned = [d.name for d in sub.mos if d.name not in seen]
    multi = {n: r for n, r in seen.items() if len(r) > 1}
    judged = bool(dyns) and fnode is not None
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


def _evaluation(sub, spec, dyns, fnode, roles, res, add):
    """The tree between the dynamic nodes ({output: net}) and the foot node; each rail's
    pull-down function (every simple path from its dynamic node to the foot node) must equal
    its function with the clock high.

    A path of one rail stops at another rail's dynamic node: paths through it are not
    enumerated, while the description loader (cells.describe ``Cell.pulldown``) follows them.
    The two agree on every pattern the input rules allow: a conducting path through the other
    rail's dynamic node joins that node to the foot as well, so both outputs would rise, and
    the loader refuses a description in which any legal pattern raises two outputs (exactly one
    once every pair has arrived, none before). On the patterns the rules forbid (both inputs of
    a pair high) only the paths that stay on the rail's own side are compared with its
    function."""
    pwr, gnd = spec.power, spec.ground
    nmos = [d for d in sub.mos if d.kind == "n"]
    foot = set(id(d) for d in roles.get("foot", []))
    dyn_nets = set(dyns.values())
    probs = []
    # walk NMOS channels from every dynamic node, stopping at fnode
    tree: list[Mos] = []
    seen_nets = set(dyn_nets)
    stack = list(dyns.values())
    while stack:
        net = stack.pop()
        for d in nmos:
            if id(d) in foot or d in tree:
                continue
            o = d.other(net)
            if o is None:
                continue
            tree.append(d)
            if o in (fnode,):
                continue
            if o in (pwr, gnd) or o in sub.ports:
                probs.append(f"{d.name} connects the tree to {o}")
                continue
            if o in dyn_nets:
                if net in dyn_nets:
                    probs.append(f"{d.name} joins two dynamic nodes")
                continue
            if o not in seen_nets:
                seen_nets.add(o)
                stack.append(o)
    inner = sorted(seen_nets - dyn_nets)
    roles["evaluation"] = tree
    res.nets.update({f"inner:{i}": n for i, n in enumerate(inner)})
    where = "/".join(dyns.values())
    if not tree:
        add("evaluation", False, f"no NMOS channel from {where} towards {fnode}")
        return
    inputs = set(spec.inputs)
    bad_gate = [d for d in tree if d.g not in inputs]
    if bad_gate:
        probs.append("tree devices not gated by a data input: "
                     + ", ".join(f"{d.name} (gate {d.g})" for d in bad_gate))
    # inner nodes and fnode touch nothing but tree (and foot) channels
    tree_ids = {id(d) for d in tree}
    for n in inner + [fnode]:
        for d in sub.mos:
            if d.g == n:
                probs.append(f"node {n} of the tree gates {d.name}")
            if n in (d.d, d.s) and id(d) not in tree_ids and id(d) not in foot:
                probs.append(f"node {n} of the tree also on the channel of {d.name}")
    if not any(fnode in d.channel for d in tree):
        probs.append(f"no tree device reaches the foot node {fnode}")
    on_path: set = set()
    all_terms = []
    n_pat = 2 ** len(spec.inputs)
    for out, dyn in dyns.items():
        # enumerate simple paths dyn -> fnode (not through another dynamic node)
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
                if o == fnode:
                    paths.append(path + [d])
                    if len(paths) > MAX_PATHS:
                        overflow = True
                        return
                elif o not in used_nets and o in seen_nets and o not in dyn_nets:
                    dfs(o, used_nets | {o}, path + [d])

        dfs(dyn, {dyn}, [])
        if overflow:
            add("evaluation", False, f"more than {MAX_PATHS} paths from {dyn} to {fnode}: "
                                     f"not judged")
            return
        on_path |= {id(d) for p in paths for d in p}
        if len(dyns) == 1:
            res.pulldown_paths = [[d.g for d in p] for p in paths]
        # compare with the rail's function, clock high
        rail = spec.rail_cell(out)
        try:
            fn = compile_function(rail.function, spec.inputs + [spec.clock])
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
        if mism:
            probs.append(f"pull-down function of {dyn} differs from {rail.function!r} (clock "
                         f"high) on {len(mism)} of {n_pat} patterns of {''.join(spec.inputs)}: "
                         f"{', '.join(mism[:8])}{' ...' if len(mism) > 8 else ''}")
        terms = " | ".join("&".join(d.g for d in p) for p in paths) or "none"
        all_terms.append((dyn, terms, rail.function))
    dead = [d for d in tree if id(d) not in on_path]
    if dead:
        probs.append(f"devices on no {where}-to-{fnode} path: {_names(dead)}")
    if probs:
        add("evaluation", False, "; ".join(probs))
    else:
        add("evaluation", True, f"{len(tree)} NMOS between {where} and {fnode}; "
            + "; ".join(f"paths {t}; equals {f!r}" for _, t, f in all_terms)
            + f" with clock high on all {n_pat} input patterns")


def run(netlist: str | Path, cell: "Cell | str | Path", subckt: str | None = None) -> Result:
    """Check a netlist file against a cell's description (a Cell, a cell name or the path of
    its cell.yaml); a netlist or description that cannot be read gives a FAIL on 'parse' and
    every other term."""
    try:
        spec = load_spec(cell)
        sub = read_subckt(netlist, subckt or spec.name)
        if sub.res:
            sub = collapse_resistors(sub)
    except (OSError, NetlistError, DescriptionError) as e:
        r = Result()
        r.verdicts.append(Verdict("parse", False, str(e)))
        for t in TERMS[1:]:
            r.verdicts.append(Verdict(t, False, "cannot be judged: the netlist was not read"))
        return r
    return check(sub, spec)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist")
    ap.add_argument("--cell", default=None,
                    help="the cell's name or its cells/<cell>/cell.yaml (default: --subckt)")
    ap.add_argument("--subckt", default=None)
    a = ap.parse_args(argv)
    cell = a.cell
    if cell is None:
        if not a.subckt:
            ap.error("give --cell or --subckt")
        cell = a.subckt
    r = run(a.netlist, cell, a.subckt)
    print(r.text())
    print("RESULT", "PASS" if r.ok else "FAIL")
    return 0 if r.ok else 1


if __name__ == "__main__":
    sys.exit(main())

"""Netlist under test for the characterisation benches.

load_extracted(path, cell): the extracted netlist build/extract/<cell>.spice of a cell
description (cells.describe.Cell).  The port order is read from its .subckt line (never
assumed) and must hold the description's ports; device lines of the kit MOS subcircuits get
pre_layout=0 (the extracted netlist already holds the overlap capacitance); M-lines are
turned into X-lines (the kit devices are subcircuits).

load_schematic(path, cell): the hand-written CDL turned into an ngspice subcircuit (M -> X
lines, pre_layout left at the model default 1).  Used only as a reference in tests.

Both return a Dut whose internal nets are renamed to plain names that ngspice can probe:
each output's dynamic node (found from the circuit: the gate net of the devices that drive
that output pin) becomes `dynx` for the first output of the description (c.outputs[0]) and
`dynx_<output, lower case>` for the others (Dut.dyn_of maps each output to its name), the
other internal nets `i1`, `i2`, ...  Any line that is not understood raises NetlistError.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


class NetlistError(RuntimeError):
    pass


@dataclass
class Device:
    name: str
    model: str
    d: str
    g: str
    s: str
    b: str
    params: list[str]


@dataclass
class Dut:
    cell: str
    ports: list[str]            # port order of the .subckt line
    text: str                   # ngspice subcircuit text (renamed nets)
    source: str                 # path it came from
    kind: str                   # "extracted" or "schematic"
    devices: list[Device] = field(default_factory=list)
    dyn: str = "dynx"           # the first output's dynamic node inside the subcircuit
    netmap: dict = field(default_factory=dict)  # original net -> renamed net
    dyn_of: dict = field(default_factory=dict)  # output pin -> its dynamic node (renamed)

    def instance(self, inst: str, conn: dict[str, str]) -> str:
        """An X-line (inst: its name, starting with x) instantiating the DUT with nets
        given by port name."""
        if inst[:1] not in "xX" or not inst:
            raise NetlistError(f"instance name {inst!r} does not start with x")
        missing = [p for p in self.ports if p not in conn]
        if missing:
            raise NetlistError(f"no connection for ports {missing}")
        return f"{inst} " + " ".join(conn[p] for p in self.ports) + f" {self.cell}"

    def node(self, inst: str, net: str | None = None) -> str:
        """ngspice name of an internal net (default: the first output's dynamic node) of
        instance inst; the dynamic node of output o is dyn_of[o]."""
        return f"{inst}.{net or self.dyn}".lower()


def _logical_lines(text: str) -> list[str]:
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if not line.strip():
            continue
        s = line.lstrip()
        if s.startswith("*") or s.startswith("$"):
            continue
        if s.startswith("+"):
            if not out:
                raise NetlistError(f"continuation without a line: {raw!r}")
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def parse(text: str, cell, source: str, kind: str) -> Dut:
    """cell: the Cell description (its name, ports and output pins are used)."""
    out_pins = list(cell.outputs)
    PORTS = list(cell.port_order)
    cell = cell.name
    lines = _logical_lines(text)
    ports = None
    body: list[list[str]] = []
    inside = False
    seen = False
    for ln in lines:
        tok = ln.split()
        key = tok[0].lower()
        if key == ".subckt":
            if inside:
                raise NetlistError("nested .subckt")
            if len(tok) < 2:
                raise NetlistError(f"bad .subckt line: {ln!r}")
            if tok[1] == cell:
                if seen:
                    raise NetlistError(f"two .subckt {cell}")
                seen = True
                inside = True
                ports = [t for t in tok[2:] if "=" not in t]
            else:
                raise NetlistError(f"unexpected subcircuit {tok[1]} in {source}")
            continue
        if key == ".ends":
            if not inside:
                raise NetlistError(".ends without .subckt")
            inside = False
            continue
        if key in (".end",):
            continue
        if not inside:
            raise NetlistError(f"line outside the subcircuit: {ln!r}")
        body.append(tok)
    if not seen:
        raise NetlistError(f"no .subckt {cell} in {source}")
    if inside:
        raise NetlistError(f"no .ends for {cell} in {source} (truncated?)")
    if sorted(p.upper() for p in ports) != sorted(p.upper() for p in PORTS) \
            or len(ports) != len(PORTS):
        raise NetlistError(f"ports of {cell} are {ports}, expected the set {PORTS}")
    # normalise port case to the names of PORTS
    canon = {p.upper(): p for p in PORTS}
    portmap = {p: canon[p.upper()] for p in ports}
    ports = [portmap[p] for p in ports]

    devices: list[Device] = []
    others: list[tuple[str, list[str], list[str]]] = []  # (name, nets, rest)
    for tok in body:
        c = tok[0][0].upper()
        if c in "MX":
            pos = [t for t in tok[1:] if "=" not in t]
            params = [t for t in tok[1:] if "=" in t]
            if len(pos) != 5:
                raise NetlistError(f"device line not d g s b model: {' '.join(tok)}")
            model = pos[4]
            if model not in MODELS:
                raise NetlistError(f"device model {model} is not one of {MODELS}")
            name = tok[0] if c in "Xx" else "xq" + tok[0]
            devices.append(Device(name, model, *pos[:4], params))
        elif c in "CR":
            if len(tok) < 4:
                raise NetlistError(f"bad {c} line: {' '.join(tok)}")
            others.append((tok[0], tok[1:3], tok[3:]))
        else:
            raise NetlistError(f"unknown element line: {' '.join(tok)}")
    if not devices:
        raise NetlistError(f"no devices in {source}")

    def pn(n):
        return portmap.get(n, n)
    for d in devices:
        d.d, d.g, d.s, d.b = pn(d.d), pn(d.g), pn(d.s), pn(d.b)
    others = [(n, [pn(x) for x in nets], rest) for n, nets, rest in others]

    # each output's dynamic node: the gate net of every device with a source/drain on it
    dyns = {}
    for out_pin in out_pins:
        drv = [d for d in devices if out_pin in (d.d, d.s)]
        gates = {d.g for d in drv}
        if len(gates) != 1:
            raise NetlistError(f"cannot identify the dynamic node of {out_pin}: devices on "
                               f"{out_pin} have gates {gates}")
        dyn = gates.pop()
        if dyn in PORTS:
            raise NetlistError(f"the output {out_pin} is driven by a port ({dyn}), not by a "
                               f"dynamic node")
        if dyn in dyns.values():
            raise NetlistError(f"outputs {[o for o, x in dyns.items() if x == dyn]} and "
                               f"{out_pin} are driven from the same net {dyn}")
        dyns[out_pin] = dyn
    names = {o: ("dynx" if i == 0 else f"dynx_{o.lower()}") for i, o in enumerate(out_pins)}

    nets = set()
    for d in devices:
        nets.update((d.d, d.g, d.s, d.b))
    for _, ns, _ in others:
        nets.update(ns)
    internal = sorted(n for n in nets if n not in PORTS and n != "0")
    netmap = {dyns[o]: names[o] for o in out_pins}
    k = 1
    for n in internal:
        if n in netmap:
            continue
        netmap[n] = f"i{k}"
        k += 1
    def rn(n):
        return netmap.get(n, n)
    out = [f".subckt {cell} " + " ".join(ports)]
    for d in devices:
        d.d, d.g, d.s, d.b = rn(d.d), rn(d.g), rn(d.s), rn(d.b)
        params = list(d.params)
        if kind == "extracted":
            params = [p for p in params if not p.lower().startswith("pre_layout=")]
            params.append("pre_layout=0")
        d.params = params
        out.append(f"{d.name} {d.d} {d.g} {d.s} {d.b} {d.model} " + " ".join(params))
    for n, ns, rest in others:
        out.append(f"{n} " + " ".join(rn(x) for x in ns) + " " + " ".join(rest))
    out.append(f".ends {cell}")
    return Dut(cell=cell, ports=ports, text="\n".join(out) + "\n", source=source,
               kind=kind, devices=devices, netmap=netmap, dyn=names[out_pins[0]],
               dyn_of=dict(names))


def load_extracted(path: str | Path, cell) -> Dut:
    p = Path(path)
    if not p.is_file():
        raise NetlistError(f"extracted netlist missing: {p}")
    return parse(p.read_text(), cell, str(p), "extracted")


def load_schematic(path: str | Path, cell) -> Dut:
    p = Path(path)
    if not p.is_file():
        raise NetlistError(f"schematic missing: {p}")
    text = "\n".join(l for l in p.read_text().splitlines() if not l.startswith("*.PININFO"))
    return parse(text, cell, str(p), "schematic")

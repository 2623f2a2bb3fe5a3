"""A strict reader for the flat transistor netlists of this project.

It reads the hand-written CDL schematic (``M`` device lines) and the netlists that Magic's
``ext2spice format ngspice`` writes (``X`` device lines calling the kit's subcircuits
``sg13_lv_nmos`` / ``sg13_lv_pmos``, and ``C`` / ``R`` parasitic elements).

Every line must be understood: a line it does not know, a device of another model, a
subcircuit call that is not one of the two MOS devices, or a second definition of the same
subcircuit raises ``NetlistError`` naming the line. Net names are compared case-sensitively.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}

_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUM_RE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?$",
                     re.I)


class NetlistError(ValueError):
    pass


def parse_value(text: str) -> float:
    """A SPICE number such as ``640.00n``, ``0.64u``, ``81.6f``, ``1e-15``, ``0``."""
    m = _NUM_RE.match(text.strip())
    if not m:
        raise NetlistError(f"not a number: {text!r}")
    v = float(m.group(1))
    suf = (m.group(2) or "").lower()
    return v * _SCALE[suf] if suf else v


@dataclass
class Mos:
    name: str
    kind: str          # 'n' or 'p'
    d: str
    g: str
    s: str
    b: str
    w: float           # metres, the w= parameter as written (total width over ng fingers)
    l: float           # metres
    m: int = 1
    ng: int = 1
    line: int = 0

    @property
    def channel(self) -> tuple[str, str]:
        return (self.d, self.s)

    def other(self, net: str) -> str | None:
        """The channel terminal opposite ``net``, or None if ``net`` is not on the channel."""
        if self.d == net:
            return self.s
        if self.s == net:
            return self.d
        return None


@dataclass
class Cap:
    name: str
    a: str
    b: str
    value: float       # farads
    line: int = 0


@dataclass
class Res:
    name: str
    a: str
    b: str
    value: float
    line: int = 0


@dataclass
class Subckt:
    name: str
    ports: list[str]
    mos: list[Mos] = field(default_factory=list)
    caps: list[Cap] = field(default_factory=list)
    res: list[Res] = field(default_factory=list)

    def nets(self) -> set[str]:
        out = set(self.ports)
        for d in self.mos:
            out.update((d.d, d.g, d.s, d.b))
        for c in self.caps:
            out.update((c.a, c.b))
        for r in self.res:
            out.update((r.a, r.b))
        return out


def _logical_lines(text: str):
    """Join '+' continuation lines; yield (first line number, text)."""
    cur, start = None, 0
    for i, raw in enumerate(text.splitlines(), 1):
        line = raw.rstrip()
        if line.startswith("+"):
            if cur is None:
                raise NetlistError(f"line {i}: continuation line with nothing to continue")
            cur += " " + line[1:]
            continue
        if cur is not None:
            yield start, cur
        cur, start = line, i
    if cur is not None:
        yield start, cur


def _split_params(tokens: list[str], where: str) -> tuple[list[str], dict[str, str]]:
    pos, params = [], {}
    for t in tokens:
        if "=" in t:
            k, v = t.split("=", 1)
            if not k or not v:
                raise NetlistError(f"{where}: bad parameter {t!r}")
            params[k.lower()] = v
        else:
            if params:
                raise NetlistError(f"{where}: positional token {t!r} after parameters")
            pos.append(t)
    return pos, params


def _mos(name: str, nets: list[str], model: str, params: dict[str, str], where: str,
         lineno: int) -> Mos:
    if model not in MOS_MODELS:
        raise NetlistError(f"{where}: device model {model!r} is not one of {sorted(MOS_MODELS)}")
    if len(nets) != 4:
        raise NetlistError(f"{where}: a MOS device needs 4 nets (d g s b), got {len(nets)}")
    for k in ("w", "l"):
        if k not in params:
            raise NetlistError(f"{where}: device {name} has no {k}=")
    m = params.get("m", "1")
    ng = params.get("ng", "1")
    try:
        mi, ngi = int(round(parse_value(m))), int(round(parse_value(ng)))
    except NetlistError as e:
        raise NetlistError(f"{where}: {e}") from None
    if mi < 1 or ngi < 1:
        raise NetlistError(f"{where}: device {name} has m={m} ng={ng}")
    return Mos(name=name, kind=MOS_MODELS[model], d=nets[0], g=nets[1], s=nets[2], b=nets[3],
               w=parse_value(params["w"]), l=parse_value(params["l"]), m=mi, ng=ngi,
               line=lineno)


def parse(text: str, source: str = "<netlist>") -> dict[str, Subckt]:
    """Every ``.subckt`` of a netlist file, by name. Lines outside a subcircuit may only be
    comments, blank lines, ``.end`` or ``.global``."""
    subs: dict[str, Subckt] = {}
    cur: Subckt | None = None
    for lineno, line in _logical_lines(text):
        where = f"{source}:{lineno}"
        s = line.strip()
        if not s or s.startswith("*"):
            continue  # comments, including *.PININFO
        toks = s.split()
        head = toks[0].lower()
        if head == ".subckt":
            if cur is not None:
                raise NetlistError(f"{where}: .subckt inside .subckt {cur.name}")
            if len(toks) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            ports, params = _split_params(toks[2:], where)
            if params:
                raise NetlistError(f"{where}: parameters on the .subckt line are not supported")
            if toks[1] in subs:
                raise NetlistError(f"{where}: subcircuit {toks[1]} defined twice")
            if len(set(ports)) != len(ports):
                raise NetlistError(f"{where}: a port is listed twice on the .subckt line")
            cur = Subckt(toks[1], ports)
            subs[toks[1]] = cur
            continue
        if head == ".ends":
            if cur is None:
                raise NetlistError(f"{where}: .ends without .subckt")
            cur = None
            continue
        if head in (".end",):
            continue
        if cur is None:
            raise NetlistError(f"{where}: line outside a subcircuit is not understood: {s!r}")
        kind = head[0]
        if kind == "m":
            pos, params = _split_params(toks[1:], where)
            if len(pos) != 5:
                raise NetlistError(f"{where}: M line needs d g s b model, got {pos}")
            cur.mos.append(_mos(toks[0], pos[:4], pos[4], params, where, lineno))
        elif kind == "x":
            pos, params = _split_params(toks[1:], where)
            if len(pos) != 5:
                raise NetlistError(f"{where}: X line is not a 4-terminal MOS call: {s!r}")
            cur.mos.append(_mos(toks[0], pos[:4], pos[4], params, where, lineno))
        elif kind == "c":
            pos, params = _split_params(toks[1:], where)
            if len(pos) != 3 or params:
                raise NetlistError(f"{where}: C line is not 'Cname a b value': {s!r}")
            cur.caps.append(Cap(toks[0], pos[0], pos[1], parse_value(pos[2]), lineno))
        elif kind == "r":
            pos, params = _split_params(toks[1:], where)
            if len(pos) != 3 or params:
                raise NetlistError(f"{where}: R line is not 'Rname a b value': {s!r}")
            cur.res.append(Res(toks[0], pos[0], pos[1], parse_value(pos[2]), lineno))
        else:
            raise NetlistError(f"{where}: line not understood: {s!r}")
    if cur is not None:
        raise NetlistError(f"{source}: subcircuit {cur.name} has no .ends")
    if not subs:
        raise NetlistError(f"{source}: no .subckt found")
    return subs


def read_subckt(path: str | Path, name: str | None = None) -> Subckt:
    """The subcircuit ``name`` of a file (or its only subcircuit when ``name`` is None)."""
    p = Path(path)
    subs = parse(p.read_text(), str(p))
    if name is None:
        if len(subs) != 1:
            raise NetlistError(f"{p}: {len(subs)} subcircuits, name one of {sorted(subs)}")
        return next(iter(subs.values()))
    if name not in subs:
        raise NetlistError(f"{p}: no subcircuit {name} (found {sorted(subs)})")
    return subs[name]


def collapse_resistors(sub: Subckt) -> Subckt:
    """The circuit with every resistor shorted: each group of nets joined by R elements becomes
    one net, named after the port in it (an error if a group holds two ports) or else after its
    alphabetically first net. Capacitors between two nets of one group are dropped. Used to
    judge the devices and the structure of an RC-extracted netlist."""
    parent: dict[str, str] = {}

    def find(n):
        parent.setdefault(n, n)
        while parent[n] != n:
            parent[n] = parent[parent[n]]
            n = parent[n]
        return n

    for r in sub.res:
        a, b = find(r.a), find(r.b)
        if a != b:
            parent[a] = b
    groups: dict[str, list[str]] = {}
    for n in sub.nets():
        groups.setdefault(find(n), []).append(n)
    name: dict[str, str] = {}
    for root, members in groups.items():
        ports = [m for m in members if m in sub.ports]
        if len(ports) > 1:
            raise NetlistError(f"{sub.name}: resistors join ports {sorted(ports)}")
        rep = ports[0] if ports else sorted(members)[0]
        for m in members:
            name[m] = rep
    out = Subckt(sub.name, list(sub.ports))
    for d in sub.mos:
        out.mos.append(Mos(d.name, d.kind, name[d.d], name[d.g], name[d.s], name[d.b], d.w, d.l,
                           d.m, d.ng, d.line))
    for c in sub.caps:
        a, b = name[c.a], name[c.b]
        if a != b:
            out.caps.append(Cap(c.name, a, b, c.value, c.line))
    return out

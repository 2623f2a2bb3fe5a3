"""A small Liberty reader: enough for the kit's files and ours.

parse(text) -> Group tree.  Group(kind, args, attrs, complex, children):
  simple attribute   `name : value ;`      -> attrs[name] (string, quotes removed)
  complex attribute  `name (a, b, ...) ;`  -> complex[name] list of argument lists
  group              `kind (args) { ... }` -> children
Anything it cannot read raises LibertyError (never skipped).
"""
from __future__ import annotations

import math

import os
import re
from dataclasses import dataclass, field
from pathlib import Path


class LibertyError(RuntimeError):
    pass


@dataclass
class Group:
    kind: str
    args: list[str]
    attrs: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    children: list = field(default_factory=list)

    def find(self, kind: str, name: str | None = None) -> list["Group"]:
        return [c for c in self.children
                if c.kind == kind and (name is None or (c.args and c.args[0] == name))]

    def one(self, kind: str, name: str | None = None) -> "Group":
        r = self.find(kind, name)
        if len(r) != 1:
            raise LibertyError(f"expected one {kind}({name}) in {self.kind}({self.args}), found {len(r)}")
        return r[0]


_TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|(\\\s*\n)|([{}();:,])|([^\s{}();:,"]+))', re.S)


def _tokens(text: str):
    pos = 0
    n = len(text)
    while pos < n:
        m = _TOKEN.match(text, pos)
        if not m:
            if text[pos:].strip() == "":
                return
            raise LibertyError(f"cannot read Liberty near: {text[pos:pos+60]!r}")
        pos = m.end()
        if m.group(1) or m.group(3):
            continue
        if m.group(2) is not None:
            yield ("str", m.group(2)[1:-1])
        elif m.group(4) is not None:
            yield ("p", m.group(4))
        elif m.group(5) is not None:
            yield ("w", m.group(5))


def parse(text: str) -> Group:
    toks = list(_tokens(text))
    i = 0

    def expect(p):
        nonlocal i
        if i >= len(toks) or toks[i] != ("p", p):
            got = toks[i] if i < len(toks) else "end of file"
            raise LibertyError(f"expected {p!r}, got {got}")
        i += 1

    def parse_body(g: Group):
        nonlocal i
        while True:
            if i >= len(toks):
                raise LibertyError(f"end of file inside {g.kind}({g.args}) (truncated?)")
            t = toks[i]
            if t == ("p", "}"):
                i += 1
                return
            if t[0] not in ("w", "str"):
                raise LibertyError(f"unexpected {t} in {g.kind}")
            name = t[1]
            i += 1
            if i >= len(toks):
                raise LibertyError("end of file after a name")
            t2 = toks[i]
            if t2 == ("p", ":"):
                i += 1
                vals = []
                while i < len(toks) and toks[i] != ("p", ";"):
                    if toks[i][0] == "p" and toks[i][1] in "{}()":
                        raise LibertyError(f"bad value of {name}")
                    vals.append(toks[i][1])
                    i += 1
                expect(";")
                if len(vals) != 1:
                    raise LibertyError(f"attribute {name} has {len(vals)} values")
                if name in g.attrs:
                    raise LibertyError(f"attribute {name} given twice in {g.kind}")
                g.attrs[name] = vals[0]
            elif t2 == ("p", "("):
                i += 1
                args = []
                while i < len(toks) and toks[i] != ("p", ")"):
                    if toks[i] == ("p", ","):
                        i += 1
                        continue
                    if toks[i][0] == "p":
                        raise LibertyError(f"bad argument list of {name}: {toks[i]}")
                    args.append(toks[i][1])
                    i += 1
                expect(")")
                if i < len(toks) and toks[i] == ("p", "{"):
                    i += 1
                    child = Group(name, args)
                    parse_body(child)
                    g.children.append(child)
                else:
                    expect(";")
                    g.complex.setdefault(name, []).append(args)
            else:
                raise LibertyError(f"unexpected {t2} after {name}")

    if not toks or toks[0][0] != "w":
        raise LibertyError("empty Liberty text")
    kind = toks[0][1]
    i = 1
    expect("(")
    args = []
    while i < len(toks) and toks[i] != ("p", ")"):
        if toks[i] != ("p", ","):
            args.append(toks[i][1])
        i += 1
    expect(")")
    expect("{")
    top = Group(kind, args)
    parse_body(top)
    if i != len(toks):
        raise LibertyError("text after the library group")
    return top


def parse_file(path) -> Group:
    p = Path(path)
    if not p.is_file():
        raise LibertyError(f"Liberty file missing: {p}")
    return parse(p.read_text())


def floats(s: str) -> list[float]:
    out = []
    for x in s.split(","):
        x = x.strip()
        if not x:
            raise LibertyError(f"empty number in {s!r}")
        v = float(x)
        if not math.isfinite(v):
            raise LibertyError(f"{x!r} in {s!r} is not a finite number")
        out.append(v)
    return out


def table(g: Group) -> tuple[list[float], list[float] | None, list[list[float]]]:
    """(index_1, index_2 or None, values rows) of a table group."""
    i1 = floats(g.complex["index_1"][0][0])
    i2 = floats(g.complex["index_2"][0][0]) if "index_2" in g.complex else None
    rows = [floats(r) for r in g.complex["values"][0]]
    if len(rows) != len(i1) and not (i2 is None and len(rows) == 1 and len(rows[0]) == len(i1)):
        raise LibertyError(f"table {g.kind} shape does not match its indices")
    if i2 is not None and any(len(r) != len(i2) for r in rows):
        raise LibertyError(f"table {g.kind} row length does not match index_2")
    return i1, i2, rows


def kit_liberty(corner: str) -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LibertyError("PDK_ROOT is not set")
    p = Path(root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib" / f"sg13g2_stdcell_{corner}.lib"
    if not p.is_file():
        raise LibertyError(f"kit Liberty missing: {p}")
    return p


def template_axes(lib: Group, template: str) -> tuple[list[float], list[float] | None]:
    for kind in ("lu_table_template", "power_lut_template"):
        for g in lib.find(kind, template):
            i1 = floats(g.complex["index_1"][0][0])
            i2 = floats(g.complex["index_2"][0][0]) if "index_2" in g.complex else None
            return i1, i2
    raise LibertyError(f"no template {template} in {lib.args}")

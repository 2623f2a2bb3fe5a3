"""Compare a committed Liberty file with the regenerated one.

differences(committed, regenerated) lists every difference: group structure, names and
words must be equal; numbers must agree within 1 % of the regenerated value, and time
values (ns: the values of delay, transition and constraint tables) within 1 % or within
0.5 ps, whichever is larger.
"""
from __future__ import annotations

from char.liberty_parse import Group, floats

REL = 0.01
ABS_NS = 0.0005
TIME_TABLES = {"cell_rise", "cell_fall", "rise_transition", "fall_transition",
               "rise_constraint", "fall_constraint"}


def close(a: float, b: float, time_valued: bool) -> bool:
    d = abs(a - b)
    if d <= REL * abs(b):
        return True
    return time_valued and d <= ABS_NS


def _num(s: str):
    try:
        return float(s)
    except ValueError:
        return None


def differences(a: Group, b: Group, path: str = "") -> list[str]:
    out: list[str] = []
    here = f"{path}/{a.kind}({','.join(a.args)})"
    if a.kind != b.kind or a.args != b.args:
        return [f"{here}: group differs from {b.kind}({','.join(b.args)})"]
    if set(a.attrs) != set(b.attrs):
        out.append(f"{here}: attributes differ: {sorted(set(a.attrs) ^ set(b.attrs))}")
    for k in set(a.attrs) & set(b.attrs):
        x, y = _num(a.attrs[k]), _num(b.attrs[k])
        if x is not None and y is not None:
            if not close(x, y, False):
                out.append(f"{here} {k}: {x} vs {y}")
        elif a.attrs[k] != b.attrs[k]:
            out.append(f"{here} {k}: {a.attrs[k]!r} vs {b.attrs[k]!r}")
    if set(a.complex) != set(b.complex):
        out.append(f"{here}: complex attributes differ")
    timey = a.kind in TIME_TABLES
    for k in set(a.complex) & set(b.complex):
        va, vb = a.complex[k], b.complex[k]
        if k in ("index_1", "index_2", "values"):
            fa = [floats(s) for args in va for s in args]
            fb = [floats(s) for args in vb for s in args]
            if [len(r) for r in fa] != [len(r) for r in fb]:
                out.append(f"{here} {k}: shape differs")
                continue
            for ra, rb in zip(fa, fb):
                for x, y in zip(ra, rb):
                    if not close(x, y, timey and k == "values"):
                        out.append(f"{here} {k}: {x} vs {y}")
        elif va != vb:
            out.append(f"{here} {k}: {va} vs {vb}")
    if len(a.children) != len(b.children):
        out.append(f"{here}: {len(a.children)} vs {len(b.children)} subgroups")
    for ca, cb in zip(a.children, b.children):
        out += differences(ca, cb, here)
    return out

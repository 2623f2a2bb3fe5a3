"""Verdicts on build/char/summary.json (used by tests/test_char_build.py).

judge(summary, corners) returns a list of failure strings, one per failed item, cell and
corner, each starting with "<cell>/<corner>:"; an empty list passes.  Every cell of
cells/list.txt is judged: a cell or corner missing from the summary, or a missing figure, is
a failure.
"""
from __future__ import annotations

from cells.describe import cell_names, load


def judge_corner(c: dict, cell=None) -> list[str]:
    """Failures of one cell at one corner.  cell: its description (when given, a cell with
    charge-sharing patterns must have its droop figures)."""
    bad = []
    try:
        fm = c["function"]["mismatches"]
        for mode in ("pre", "eval"):
            if fm[mode]:
                bad.append(f"function ({mode}): {len(fm[mode])} mismatches, first {fm[mode][0]}")
        need_droop = cell is None or bool(cell.charge_sharing_patterns())
        if need_droop or "droop" in c:
            if c["droop"]["margin_vs_vm"] <= 0:
                bad.append(f"charge sharing: min V of the dynamic node {c['droop']['worst_xmin']:.4f} V "
                           f"is not above VM {c['vm']:.4f} V (pattern {c['droop']['worst_pattern']})")
        if c["keeper"]["static_margin"] <= 0:
            bad.append(f"keeper contention: settled V of the dynamic node {c['keeper']['static_vx']:.4f} V "
                       f"is not below VM {c['vm']:.4f} V")
    except (KeyError, TypeError) as e:
        bad.append(f"summary figure missing: {e!r}")
    return bad


def judge(summary: dict, corners: list[str], cells: list[str] | None = None) -> list[str]:
    out = []
    for n in cells if cells is not None else cell_names():
        s = summary.get("cells", {}).get(n)
        if s is None:
            out.append(f"{n}: cell missing from the summary")
            continue
        cell = load(n)
        for cn in corners:
            c = s.get("corners", {}).get(cn)
            if c is None:
                out.append(f"{n}/{cn}: corner missing from the summary")
                continue
            out += [f"{n}/{cn}: {b}" for b in judge_corner(c, cell)]
    return out

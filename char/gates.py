"""Verdicts on build/char/summary.json (used by tests/test_char_build.py).

judge(summary, corners) returns a list of failure strings, one per failed item, cell and
corner, each starting with "<cell>/<corner>:"; an empty list passes.  Every cell of
cells/list.txt is judged: a cell or corner missing from the summary, or a missing figure, is
a failure.
"""
from __future__ import annotations

from cells.describe import cell_names, load


def judge_corner(c: dict, cell=None) -> list[str]:
    """Failures of one cell at one corner (c: the summary entry of that corner).  Each
    output (c["outputs"]) is judged on its own rail's figures: charge sharing and keeper
    contention against its VM.  cell: its description (when given, every output of it must be
    there, and one whose rail has charge-sharing patterns must have its droop figures)."""
    bad = []
    try:
        fm = c["function"]["mismatches"]
        for mode in ("pre", "eval"):
            if fm[mode]:
                bad.append(f"function ({mode}): {len(fm[mode])} mismatches, first {fm[mode][0]}")
        outs = cell.outputs if cell is not None else list(c["outputs"])
        for o in outs:
            x = c["outputs"][o]
            need_droop = cell is None or bool(cell.rail_cell(o).charge_sharing_patterns())
            if need_droop or "droop" in x:
                if x["droop"]["margin_vs_vm"] <= 0:
                    bad.append(f"{o}: charge sharing: min V of the dynamic node "
                               f"{x['droop']['worst_xmin']:.4f} V is not above VM {x['vm']:.4f} V "
                               f"(pattern {x['droop']['worst_pattern']})")
            if x["keeper"]["static_margin"] <= 0:
                bad.append(f"{o}: keeper contention: settled V of the dynamic node "
                           f"{x['keeper']['static_vx']:.4f} V is not below VM {x['vm']:.4f} V")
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

"""Verdicts on build/char/summary.json (used by tests/test_char_build.py).

judge(summary, corners) returns a list of failure strings, one per failed item and corner;
an empty list passes.  A corner missing from the summary, or a missing figure, is a failure.
"""
from __future__ import annotations


def judge_corner(c: dict) -> list[str]:
    bad = []
    try:
        fm = c["function"]["mismatches"]
        for mode in ("pre", "eval"):
            if fm[mode]:
                bad.append(f"function ({mode}): {len(fm[mode])} mismatches, first {fm[mode][0]}")
        if c["droop"]["margin_vs_vm"] <= 0:
            bad.append(f"charge sharing: min V(X) {c['droop']['worst_xmin']:.4f} V is not above "
                       f"VM {c['vm']:.4f} V (pattern {c['droop']['worst_pattern']})")
        if c["keeper"]["static_margin"] <= 0:
            bad.append(f"keeper contention: settled V(X) {c['keeper']['static_vx']:.4f} V is not "
                       f"below VM {c['vm']:.4f} V")
    except (KeyError, TypeError) as e:
        bad.append(f"summary figure missing: {e!r}")
    return bad


def judge(summary: dict, corners: list[str]) -> list[str]:
    out = []
    for cn in corners:
        c = summary.get("corners", {}).get(cn)
        if c is None:
            out.append(f"{cn}: corner missing from the summary")
            continue
        out += [f"{cn}: {b}" for b in judge_corner(c)]
    return out

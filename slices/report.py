"""Write reports/slice_rows.md from the slice gates' verdicts in the build.

    python -m slices.report OUT.md        (make slice-report)

For every row cell: the longest slice row (slices/longest.py verdict: slices, length, the
latch-up items of one slice more, the tap devices LVS found) and the slice form's function
check after extraction (slices/function.py report: its RESULT and per-corner lines), with the
command and the commit of the tree that made the build (char.report.commit_label). A verdict
or report that is missing or cannot be read stops the report with an error.
"""
from __future__ import annotations

import sys
from pathlib import Path

from cells.describe import LIB_ROW_KINDS, cell_names, load
from char.report import commit_label
from pcells.endcap import tap_size
from pdk.template import template
from signoff import kit


def report(build: Path) -> str:
    endcap = cell_names(kinds=("endcap",))[0]
    e = load(endcap)
    w, l_ = tap_size(e)
    ew = e.width_sites * template().site / 1000
    lines = ["# Slice rows", "",
             f"Command: `make slices slice-report`. Commit: {commit_label()}.", "",
             f"A slice row is [{endcap}, n slices, {endcap} flipped]; the end-cap is {ew:.2f} um wide "
             f"with an ntap1 and a ptap1 of {w / 1000:.2f} x {l_ / 1000:.2f} um each. The longest row "
             f"is the largest n that the kit's DRC passes (latch-up LU.a / LU.b included); row n + 1 "
             f"must fail on the latch-up rules only.", "",
             "| cell | slice width (um) | longest row n | row length (um) | row n + 1: DRC items | "
             "LVS | tap devices (LVS extraction, area um2) | function after extraction |",
             "|---|---|---|---|---|---|---|---|"]
    domino = cell_names()
    for c in cell_names(kinds=LIB_ROW_KINDS):
        v = kit.read_verdict(build / "slices" / f"{c}.row.ok")
        if c in domino:
            fn = (build / "slices" / f"{c}.slice_function.txt").read_text().splitlines()
            corners = [ln.split()[1] + " " + ln.split()[2] for ln in fn if ln.startswith("CORNER ")]
            result = fn[-1] if fn else "missing"
        else:
            corners, result = [], "not run on the slice form (UNMET.md)"
        n = v["n"]
        sw = v["slice_width_um"]
        taps = v.get("taps", {})
        tap_txt = "; ".join(f"{m} {sum(d[2] for d in taps.get(m, [])):.3f}"
                            for m in ("ntap1", "ptap1"))
        items = ", ".join(f"{k} {x}" for k, x in sorted(v["drc_n1_items"].items()))
        lines.append(f"| {c} | {sw:.2f} | {n} | {n * sw + 2 * ew:.2f} | {items} | "
                     f"{v['lvs']} | {tap_txt} | {', '.join(corners)}; {result} |")
    lines += ["", "Verdict of each cell's slice-row gate: "
              + ", ".join(f"{c} {'PASS' if kit.read_verdict(build / 'slices' / f'{c}.row.ok')['ok'] else 'FAIL'}"
                          for c in cell_names(kinds=LIB_ROW_KINDS)) + "."]
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m slices.report OUT.md", file=sys.stderr)
        return 2
    Path(argv[0]).write_text(report(kit.build_dir()))
    print(f"wrote {argv[0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

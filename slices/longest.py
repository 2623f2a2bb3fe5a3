"""Slice-row gate: the longest slice row of one row cell that the kit's rules allow.

    python -m slices.longest CELL --endcap ENDCAP --slice-gds G --endcap-gds G --slice-cdl C
                             --out-dir D --verdict V.json

Rows [end-cap, n slices of CELL, end-cap flipped] (slices/row.py) are drawn and run through the
kit's DRC (signoff.drc: the whole deck, latch-up rules LU.a and LU.b included). The search
starts at floor((LU.a + LU.b) / slice width) slices, the number of slices that two ties LU.a and
LU.b apart would reach, and steps by one slice (at most MAX_STEPS steps, a count) until row n
is clean and row n + 1 is not. The verdict passes only when all of:

  * the row of n slices is DRC clean (n >= 1);
  * the row of n + 1 slices fails the kit's DRC, and only on the latch-up rules (LATCHUP): the
    length, not another error, is what it breaks;
  * the row of n slices matches its parent schematic in the kit's LVS (signoff.lvs);
  * the LVS extraction holds ntap1 and ptap1 devices whose areas add up to exactly two taps of
    the end-cap each (pcells.endcap.tap_size): both end-caps' taps are devices. The deck's
    simplify step combines the two parallel ntap1 (and ptap1) into one device of twice the area;
    the sum is compared, so one tap missing or an extra one fails.

Anything that cannot run (a missing file, a crash, a report that cannot be read) fails.
"""
from __future__ import annotations

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from cells.describe import load
from pcells.endcap import tap_size
from pdk.rules import default_rules
from signoff import kit
from signoff.drc import run_drc
from signoff.lvs import run_lvs
from slices.row import build_row, row_name

LATCHUP = {"LU.a", "LU.b"}
MAX_STEPS = 40
_TAP_RE = re.compile(r"^R\S*\s+(\S+)\s+(\S+)\s+(ntap1|ptap1)\s+A=([0-9.eE+-]+)p\s+P=([0-9.eE+-]+)u",
                     re.I)


def estimate(width_nm: int) -> int:
    r = default_rules()
    reach = round((r.um("LU_a") + r.um("LU_b")) * 1000)
    return max(1, reach // width_nm)


def tap_devices(extracted: Path) -> dict:
    """{model: [(tie net, body net, A um2, P um)]} of the tap devices of an extracted netlist."""
    out: dict = {"ntap1": [], "ptap1": []}
    for ln in Path(extracted).read_text().splitlines():
        m = _TAP_RE.match(ln.strip())
        if m:
            out[m.group(3).lower()].append((m.group(1), m.group(2), float(m.group(4)),
                                            float(m.group(5))))
    return out


def judge_taps(taps: dict, w_nm: int, l_nm: int, count: int = 2) -> list[str]:
    """Problems with the tap devices: each model's areas must add up to ``count`` taps."""
    a1 = w_nm * l_nm / 1e6
    p1 = 2 * (w_nm + l_nm) / 1e3
    bad = []
    for model in ("ntap1", "ptap1"):
        devs = taps.get(model, [])
        if not devs:
            bad.append(f"no {model} device extracted")
            continue
        a = sum(d[2] for d in devs)
        p = sum(d[3] for d in devs)
        if abs(a - count * a1) > 1e-6 * count * a1 + 1e-9 or abs(p - count * p1) > 1e-6 * count * p1 + 1e-9:
            bad.append(f"{model}: area {a:.4f} um2 / perimeter {p:.3f} um is not {count} taps "
                       f"({count * a1:.4f} um2 / {count * p1:.3f} um)")
    return bad


def longest(cell, endcap, slice_gds, endcap_gds, slice_cdl, out_dir, jobs: int = 2) -> dict:
    out_dir = Path(out_dir)
    results: dict[int, object] = {}
    widths: dict[int, int] = {}

    def drc(n: int):
        if n not in results:
            g, _ = build_row(cell, n, endcap, slice_gds, endcap_gds, slice_cdl, out_dir)
            results[n] = run_drc(g, row_name(cell, n), out_dir / f"drc{n}")
        return results[n]

    import klayout.db as db
    ly = db.Layout()
    ly.read(str(slice_gds))
    from cells.describe import slice_name
    from signoff.array import _width
    w = _width(ly, ly.cell(slice_name(cell)))
    n = estimate(w)
    steps = 0
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        while True:
            steps += 1
            if steps > MAX_STEPS:
                return {"ok": False, "reason": f"no longest row found in {MAX_STEPS} steps",
                        "n": None}
            todo = [k for k in (n, n + 1) if k not in results]
            for k, fut in [(k, ex.submit(drc, k)) for k in todo]:
                fut.result()
            a, b = results[n], results[n + 1]
            a_lu = (not a.ok) and a.items and set(a.items) <= LATCHUP
            if a.ok and not b.ok:
                break
            if a.ok and b.ok:
                n += 1
                continue
            if a_lu and n > 1:
                n -= 1
                continue
            return {"ok": False, "n": n, "reason": f"row of {n} slice(s) is not DRC clean: "
                                                   f"{a.reason}"}
    res = {"n": n, "slice_width_um": w / 1000, "estimate": estimate(w),
           "drc_n": results[n].reason, "drc_n1": results[n + 1].reason,
           "drc_n1_items": dict(results[n + 1].items)}
    problems = []
    other = set(results[n + 1].items) - LATCHUP
    if not results[n + 1].items:
        problems.append(f"row of {n + 1} slices fails DRC without items: {results[n + 1].reason}")
    if other:
        problems.append(f"row of {n + 1} slices breaks rules other than latch-up: {sorted(other)}")
    top = row_name(cell, n)
    lv = run_lvs(out_dir / f"{top}.gds", top, out_dir / f"{top}.cdl", out_dir / f"lvs{n}")
    res["lvs"] = lv.reason
    if not lv.ok:
        problems.append(f"LVS of the row of {n}: {lv.reason}")
    ext = out_dir / f"lvs{n}" / f"{top}_extracted.cir"
    if not ext.is_file():
        problems.append(f"LVS extracted netlist missing: {ext}")
    else:
        taps = tap_devices(ext)
        res["taps"] = {k: [list(d) for d in v] for k, v in taps.items()}
        w_t, l_t = tap_size(load(endcap))
        problems += judge_taps(taps, w_t, l_t, 2)
    res["ok"] = not problems
    res["reason"] = "; ".join(problems) if problems else (
        f"longest row {n} slices ({n * w / 1000:.2f} um of slices): clean; {n + 1} fails "
        f"{sorted(results[n + 1].items)} only; LVS matches with two ntap1 and two ptap1")
    return res


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cell")
    for o in ("--endcap", "--slice-gds", "--endcap-gds", "--slice-cdl", "--out-dir", "--verdict"):
        ap.add_argument(o, required=True)
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args(argv)
    try:
        res = longest(a.cell, a.endcap, a.slice_gds, a.endcap_gds, a.slice_cdl, a.out_dir, a.jobs)
    except Exception as e:  # noqa: BLE001  any failure to run is a failed verdict, written
        res = {"ok": False, "reason": f"cannot run: {type(e).__name__}: {e}", "n": None}
    print(f"SLICEROW {'PASS' if res['ok'] else 'FAIL'} {a.cell}: {res['reason']}")
    extra = {k: v for k, v in res.items() if k not in ("ok", "reason")}
    kit.write_verdict(a.verdict, "slice_row", a.cell, res["ok"], res["reason"], **extra)
    return 0 if res["ok"] else 1


if __name__ == "__main__":
    sys.exit(main())

"""Small ngspice bench runner.

Each bench is one deck written into its own run folder build/char/<name>/ (or under the
folder given by IDOM_CHAR_RUN), with the kit's .spiceinit copied beside it, run as
`ngspice -b` with one thread, PDK=ihp-sg13g2 and PDK_ROOT from the environment.

Decks report their results with lines `echo "RESULT <name> $&<vector>"` in the .control
section.  run_deck() returns a dict {name: float} of exactly the names asked for and raises
SpiceError on a non-zero exit, on any ngspice line containing "Error" or "failed", on a
missing or non-numeric RESULT: it never returns a default value.
"""
from __future__ import annotations

import concurrent.futures
import os
import re
import shutil
import subprocess
from pathlib import Path

MAX_JOBS = 3  # project rule: at most 3 parallel processes


class SpiceError(RuntimeError):
    pass


def repo_root() -> Path:
    return Path(__file__).resolve().parent.parent


def build_dir() -> Path:
    return Path(os.environ.get("IDOM_BUILD", repo_root() / "build"))


def run_root() -> Path:
    return Path(os.environ.get("IDOM_CHAR_RUN", build_dir() / "char"))


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise SpiceError(f"no ihp-sg13g2 under PDK_ROOT ({root})")
    return kit


def spiceinit() -> Path:
    p = pdk_root() / "libs.tech" / "ngspice" / ".spiceinit"
    if not p.is_file():
        raise SpiceError(f"kit .spiceinit missing: {p}")
    return p


_RESULT = re.compile(r"^RESULT\s+(\S+)\s*(.*)$")
_FLOAT = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def parse_results(text: str, names: list[str]) -> dict[str, float]:
    """Parse RESULT lines; raise on any requested name missing or not a number."""
    found: dict[str, str] = {}
    for line in text.splitlines():
        m = _RESULT.match(line.strip())
        if m:
            if m.group(1) in found:
                raise SpiceError(f"RESULT {m.group(1)} printed twice")
            found[m.group(1)] = m.group(2).strip()
    out: dict[str, float] = {}
    for n in names:
        if n not in found:
            raise SpiceError(f"measurement {n} missing from ngspice output")
        v = found[n]
        if not _FLOAT.match(v):
            raise SpiceError(f"measurement {n} is not a number: {v!r}")
        out[n] = float(v)
    return out


def check_log(text: str) -> None:
    for line in text.splitlines():
        low = line.lower()
        if "error" in low or "failed" in low or "timestep too small" in low \
                or "singular matrix" in low or "no convergence" in low \
                or "non-increasing pwl" in low:
            raise SpiceError(f"ngspice reported: {line.strip()}")


def run_deck(name: str, deck: str, names: list[str]) -> dict[str, float]:
    """Write deck into run_root()/name, run ngspice -b, return the named results."""
    folder = run_root() / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(spiceinit(), folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)
    env = dict(os.environ)
    env["PDK"] = "ihp-sg13g2"
    env["OMP_NUM_THREADS"] = "1"
    exe = shutil.which("ngspice")
    if exe is None:
        raise SpiceError("ngspice not found on PATH")
    proc = subprocess.run([exe, "-b", "deck.sp"], cwd=folder, env=env,
                          capture_output=True, text=True)
    (folder / "ngspice.stdout").write_text(proc.stdout)
    (folder / "ngspice.stderr").write_text(proc.stderr)
    if proc.returncode != 0:
        raise SpiceError(f"{name}: ngspice exit {proc.returncode}: {proc.stderr[-400:]}")
    try:
        check_log(proc.stderr)
        check_log(proc.stdout)
        res = parse_results(proc.stdout, names)
    except SpiceError as e:
        raise SpiceError(f"{name}: {e} (run folder {folder})") from None
    return res


def jobs() -> int:
    n = int(os.environ.get("IDOM_JOBS", MAX_JOBS))
    return max(1, min(n, MAX_JOBS))


def run_many(tasks, fn=None):
    """Run callables (or (name, deck, names) tuples) on at most 3 workers; keep order.

    Each worker drives one ngspice process at a time, so no more than jobs() ngspice
    processes run at once.  The first exception is re-raised.
    """
    tasks = list(tasks)
    def call(t):
        if fn is not None:
            return fn(t)
        if callable(t):
            return t()
        return run_deck(*t)
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs()) as ex:
        futs = [ex.submit(call, t) for t in tasks]
        done, _ = concurrent.futures.wait(futs, return_when=concurrent.futures.FIRST_EXCEPTION)
        for f in done:
            if f.exception() is not None:
                for g in futs:
                    g.cancel()
                raise f.exception()
        return [f.result() for f in futs]

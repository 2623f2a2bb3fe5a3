"""ngspice runner: batch decks and driven sessions, one thread per ngspice process.

Each run has its own folder under build/char/runs/ (or the folder given by IDOM_CHAR_RUN)
with the kit's .spiceinit copied beside the deck; ngspice runs with one thread
(`set num_threads=1`, OMP_NUM_THREADS=1), PDK=ihp-sg13g2 and PDK_ROOT from the environment.

run_deck(name, deck, names): `ngspice -b`; the deck reports its results with lines
`echo "RESULT <name> $&<vector>"` in its .control section.

Session(name, deck): `ngspice -p` (pipe mode) loads the circuit once and then runs the
commands it is sent, so a bench that runs one circuit many times (other loads, other edge
times: `alter`) pays the start-up (model load, about 0.2 s) once.  Session.run(commands,
names) sends the commands and an end marker and returns the RESULT values printed before
the marker.

Both raise SpiceError on a non-zero exit or an ended process, on any ngspice line containing
"error", "failed", "timestep too small", "singular matrix", "no convergence" or
"non-increasing pwl", and on a missing, repeated or non-numeric RESULT: they never return a
default value.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

from char.scheduler import cores, run_all


class SpiceError(RuntimeError):
    pass


def repo_root() -> Path:
    return Path(__file__).resolve().parent.parent


def build_dir() -> Path:
    return Path(os.environ.get("IDOM_BUILD", repo_root() / "build"))


def run_root() -> Path:
    return Path(os.environ.get("IDOM_CHAR_RUN", build_dir() / "char" / "runs"))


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
_BAD = ("error", "failed", "timestep too small", "singular matrix", "no convergence",
        "non-increasing pwl")


def parse_results(text: str, names: list[str]) -> dict[str, float]:
    """Parse RESULT lines; raise on any requested name missing, repeated or not a number."""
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
        if any(b in low for b in _BAD):
            raise SpiceError(f"ngspice reported: {line.strip()}")


def _folder(name: str) -> Path:
    folder = run_root() / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(spiceinit(), folder / ".spiceinit")
    return folder


def _env() -> dict:
    env = dict(os.environ)
    env["PDK"] = "ihp-sg13g2"
    env["OMP_NUM_THREADS"] = "1"
    return env


def _exe() -> str:
    exe = shutil.which("ngspice")
    if exe is None:
        raise SpiceError("ngspice not found on PATH")
    return exe


def run_deck(name: str, deck: str, names: list[str]) -> dict[str, float]:
    """Write deck into run_root()/name, run ngspice -b, return the named results."""
    folder = _folder(name)
    (folder / "deck.sp").write_text(deck)
    proc = subprocess.run([_exe(), "-b", "deck.sp"], cwd=folder, env=_env(),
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


class Session:
    """One ngspice process in pipe mode driven run by run (use as a context manager).

    The deck holds the circuit and a .control section with `set num_threads=1` only; each
    run() sends commands (typically `alter`, `tran`, `meas`, `echo "RESULT ..."`) followed
    by an end marker, reads the output up to the marker, checks it and returns the RESULT
    values asked for.  Every line read is kept in the run folder's ngspice.log."""

    def __init__(self, name: str, deck: str):
        self.name = name
        self.folder = _folder(name)
        (self.folder / "deck.sp").write_text(deck)
        self._log = open(self.folder / "ngspice.log", "w")
        self._n = 0
        self.runs = 0
        self.proc = subprocess.Popen([_exe(), "-p", "deck.sp"], cwd=self.folder, env=_env(),
                                     stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                     stderr=subprocess.STDOUT, text=True, bufsize=1)
        # the load itself (models, circuit, .control) is checked like a run
        try:
            self.run([], [])
        except BaseException:
            self.close()
            raise

    def run(self, commands: list[str], names: list[str]) -> dict[str, float]:
        self._n += 1
        mark = f"SESSION_END_{self._n}"
        try:
            self.proc.stdin.write("\n".join(list(commands) + [f"echo {mark}"]) + "\n")
            self.proc.stdin.flush()
        except (BrokenPipeError, OSError) as e:
            raise SpiceError(f"{self.name}: ngspice session ended ({e}); run folder "
                             f"{self.folder}") from None
        lines = []
        while True:
            line = self.proc.stdout.readline()
            if not line:
                self._log.write("".join(lines))
                self._log.flush()
                raise SpiceError(f"{self.name}: ngspice session ended before the end of "
                                 f"run {self._n}: {''.join(lines[-5:])[-400:]} (run folder "
                                 f"{self.folder})")
            if line.strip() == mark:
                break
            lines.append(line)
        text = "".join(lines)
        self._log.write(text)
        self._log.flush()
        try:
            check_log(text)
            res = parse_results(text, names)
        except SpiceError as e:
            raise SpiceError(f"{self.name}: {e} (run folder {self.folder})") from None
        if commands:
            self.runs += 1
        return res

    def close(self) -> None:
        if self.proc.poll() is None:
            try:
                self.proc.stdin.write("quit\n")
                self.proc.stdin.close()
            except (BrokenPipeError, OSError):
                pass
            rest = self.proc.stdout.read()
            self._log.write(rest)
            self.proc.wait()
        self._log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
        return False


def jobs() -> int:
    """ngspice runs in flight: the cores of this process, read at run time (IDOM_JOBS may
    lower it)."""
    return cores()


def run_many(tasks, fn=None):
    """Run callables (or (name, deck, names) tuples, or items for fn) on jobs() workers;
    results in the order given.  A failing item fails the whole call."""
    tasks = list(tasks)

    def call(t):
        if fn is not None:
            return fn(t)
        if callable(t):
            return t()
        return run_deck(*t)
    res = run_all({i: (lambda _d, t=t: call(t)) for i, t in enumerate(tasks)})
    return [res[i] for i in range(len(tasks))]

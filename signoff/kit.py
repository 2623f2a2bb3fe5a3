"""Paths of the kit files and tools that the sign-off gates use.

Every path is built from environment variables ($PDK_ROOT, $PYTHON_EXE): no machine path is
written in this repository. A variable or file that is missing raises ``KitError`` naming it;
the gates turn that into a failed verdict (a check that cannot run fails).
"""
from __future__ import annotations

import os
from pathlib import Path


class KitError(RuntimeError):
    """A kit file, tool or environment variable that a gate needs is missing."""


def pdk_dir() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    p = Path(root) / "ihp-sg13g2"
    if not p.is_dir():
        raise KitError(f"kit folder missing: $PDK_ROOT/ihp-sg13g2 ({p})")
    return p


def _must(p: Path, what: str) -> Path:
    if not p.is_file():
        raise KitError(f"{what} missing: {p}")
    return p


def python_exe() -> str:
    exe = os.environ.get("PYTHON_EXE")
    if not exe:
        raise KitError("PYTHON_EXE is not set (the kit's run_drc.py / run_lvs.py need the kit's Python)")
    if not Path(exe).is_file():
        raise KitError(f"PYTHON_EXE does not name a file: {exe}")
    return exe


def run_drc_script() -> Path:
    return _must(pdk_dir() / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py", "kit run_drc.py")


def run_lvs_script() -> Path:
    return _must(pdk_dir() / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py", "kit run_lvs.py")


def stdcell_gds() -> Path:
    return _must(pdk_dir() / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds", "kit stdcell GDS")


def stdcell_cdl() -> Path:
    return _must(pdk_dir() / "libs.ref" / "sg13g2_stdcell" / "cdl" / "sg13g2_stdcell.cdl", "kit stdcell CDL")


def stdcell_lef() -> Path:
    return _must(pdk_dir() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef", "kit stdcell LEF")


def repo_root() -> Path:
    return Path(__file__).resolve().parent.parent


def build_dir() -> Path:
    b = os.environ.get("IDOM_BUILD")
    return Path(b) if b else repo_root() / "build"


def write_verdict(path, gate: str, target: str, ok: bool, reason: str, **extra) -> None:
    """Write a gate's verdict as JSON (read back by the tests of `make check`)."""
    import json  # noqa: PLC0415

    p = Path(path)
    p.parent.mkdir(parents=True, exist_ok=True)
    data = {"gate": gate, "target": target, "ok": bool(ok), "reason": reason, **extra}
    tmp = p.with_name(p.name + ".tmp")
    tmp.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    tmp.replace(p)


def read_verdict(path) -> dict:
    """Read a verdict file; raises if it is missing or malformed (a test then fails)."""
    import json  # noqa: PLC0415

    data = json.loads(Path(path).read_text())
    for k in ("gate", "target", "ok", "reason"):
        if k not in data:
            raise ValueError(f"verdict {path} lacks {k!r}")
    if not isinstance(data["ok"], bool):
        raise ValueError(f"verdict {path}: ok is not a boolean")
    return data

"""Copies of the repository for the deliberate-bug and fault tests.

A damaged design is always built in a copy made here (a plain folder copy of the sources that
the layout and the schematic come from), never in the working tree.
"""
from __future__ import annotations

import os
import shutil
import subprocess
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
# folders the layout generator and the schematic need
COPY_DIRS = ("cells", "pcells", "pdk")
BUG_MARK = "DELIBERATE TEST BUG"


class CopyError(RuntimeError):
    pass


def copy_repo(dst: Path, dirs=COPY_DIRS) -> Path:
    dst = Path(dst)
    if dst.resolve() == REPO.resolve():
        raise CopyError("refusing to copy onto the working tree")
    if dst.exists():
        shutil.rmtree(dst)
    dst.mkdir(parents=True)
    for d in dirs:
        src = REPO / d
        if not src.is_dir():
            raise CopyError(f"source folder missing: {src}")
        shutil.copytree(src, dst / d, ignore=shutil.ignore_patterns("__pycache__", "*.pyc"))
    return dst


def apply_patch(copy: Path, patch: Path) -> None:
    """Apply a deliberate-bug patch to a copy (``git apply``, run inside the copy, which is
    not a git repository, so git treats it as a plain folder)."""
    copy, patch = Path(copy).resolve(), Path(patch).resolve()
    if copy == REPO.resolve():
        raise CopyError("refusing to patch the working tree")
    text = patch.read_text()
    if not text.startswith(BUG_MARK):
        raise CopyError(f"{patch.name}: first line does not say it is a {BUG_MARK}")
    env = dict(os.environ, GIT_CEILING_DIRECTORIES=str(copy.parent))
    p = subprocess.run(["git", "apply", "--verbose", str(patch)], cwd=copy, env=env,
                       capture_output=True, text=True)
    if p.returncode != 0:
        raise CopyError(f"{patch.name} does not apply: {p.stderr.strip()}")
    if "Applied patch" not in p.stderr:
        raise CopyError(f"{patch.name}: git apply reported nothing applied: {p.stderr.strip()}")


def build_layout(copy: Path, cell: str, out_gds: Path) -> Path:
    """Run the copy's domino cell generator on the copy's description of ``cell``
    (``python -m pcells.domino <cell> <out_gds>`` inside the copy)."""
    copy = Path(copy).resolve()
    env = dict(os.environ, PYTHONPATH=str(copy))
    p = subprocess.run([sys.executable, "-m", "pcells.domino", cell, str(out_gds)], cwd=copy,
                       env=env, capture_output=True, text=True)
    if p.returncode != 0 or not Path(out_gds).is_file():
        raise CopyError(f"layout build failed in {copy}: {p.stdout[-500:]} {p.stderr[-2000:]}")
    return Path(out_gds)

"""Shared test helpers: paths of the build outputs. A missing build output fails, never skips."""
from __future__ import annotations

import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BUILD = Path(os.environ.get("IDOM_BUILD", ROOT / "build"))
# every cell of the library (cells/list.txt); tests that judge a gate's verdict on the build
# run over all of them, tests of a planted case name the cell whose description holds it
from cells.describe import cell_names  # noqa: E402

CELLS = cell_names()
CELL = "idom_ao32_1"


def need(path: Path) -> Path:
    """Return path, failing the test (not skipping) when the build did not make it."""
    if not Path(path).exists():
        pytest.fail(f"build output missing: {path} (run `make` first)")
    return Path(path)


@pytest.fixture
def root() -> Path:
    return ROOT


@pytest.fixture
def build_dir() -> Path:
    return BUILD

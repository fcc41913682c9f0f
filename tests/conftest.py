"""Shared fixtures. The pipeline tests read what the flow built (running it first if
needed, with its own up-to-date checks), so `make test` after `make` re-runs nothing."""
from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ufabench import arrays, flow, paths
from ufabench.cell import all_cells

CASES = Path(__file__).parent / "cases"
# A tool a test runs directly gets this long before the test calls it hung. It only guards
# against a hang (each of these runs takes seconds); no verdict depends on it.
HANG_GUARD_S = 3600


def run_tool(cmd: list[str], **kw) -> subprocess.CompletedProcess:
    """Run a tool for a test (keywords as for subprocess.run: cwd, env, check), its output
    captured as text; a run that never ends fails the test."""
    try:
        return subprocess.run(cmd, capture_output=True, text=True, timeout=HANG_GUARD_S, **kw)
    except subprocess.TimeoutExpired:
        pytest.fail(f"{Path(cmd[0]).name} hung: no end after {HANG_GUARD_S} s (hang guard)")
STEPS = ["layout", "access", "drc", "lvs", "extract", "sim", "kitxor", "admit"]


def make_variable(name: str) -> list[str]:
    """A list the Makefile sets in one line (`NAME = a b c`): make test runs the flow steps
    for it before the tests, which then find them done."""
    m = re.search(rf"^{name}\s*:?=\s*(.+)$", (paths.ROOT / "Makefile").read_text(), re.M)
    if not m:
        raise RuntimeError(f"Makefile: no line '{name} = ...'")
    return m.group(1).split()


# The cells CI characterises (a full `make lib` takes far longer than CI may), the adder it benches
CI_CELLS = make_variable("CI_CELLS")
CI_BENCH = make_variable("CI_BENCH")[0]


@pytest.fixture(scope="session")
def built():
    """Every cell through every step, and the abutment array."""
    cells = all_cells()
    res = flow.run(cells, STEPS)
    arr = arrays.run(cells)             # one worker at a time: arrays.run holds a lock
    return {"cells": cells, "results": res, "array": arr}


@pytest.fixture
def sandbox(tmp_path, monkeypatch):
    """A private cells folder and build folder for flow runs on test inputs."""
    cells = tmp_path / "cells"
    build = tmp_path / "build"
    cells.mkdir()
    monkeypatch.setattr(paths, "CELLS_DIR", cells)
    monkeypatch.setattr(paths, "BUILD", build)
    import ufabench.cell as cellmod
    monkeypatch.setattr(cellmod, "CELLS_DIR", cells)

    def add(name: str, src: Path | None = None) -> Path:
        dst = cells / name
        shutil.copytree(src or CASES / name, dst)
        return dst
    return add


@pytest.fixture(scope="session")
def characterised():
    """The CI cells through the char step (and what it needs)."""
    res = flow.run(CI_CELLS, ["admit", "char"])
    bad = flow.failures(res)
    assert not bad, bad
    return CI_CELLS

"""The per-cell flow: registered steps, run in order, each writing into its own folder.

A step is a small function `fn(ctx) -> dict` registered with @step. The runner gives it an
empty folder; only when the step returns is that folder swapped in for the previous result,
so a failed run never leaves half-written views that look valid (the failed folder is kept
beside it as <step>.failed for its logs). Each step's status goes to status/<step>.json with
a fingerprint of its inputs, so an unchanged step is not run again.
"""
from __future__ import annotations

import fcntl
import hashlib
import json
import resource
import shutil
import time
import traceback
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from . import paths
from .cell import Cell, CellError, load
from .paths import SetupError
from .run import StepError


@dataclass
class Step:
    name: str
    fn: Callable
    needs: tuple[str, ...]
    doc: str
    code: tuple[str, ...]


STEPS: dict[str, Step] = {}
# Modules that only one step uses (in its own `code=`), or that no step uses (reports, views,
# checks of the views, the bench runner): kept out of the common code fingerprint, so
# changing them reruns just that step, or nothing.
OWN_CODE = {"access.py", "bench.py", "pex.py", "characterise.py", "char.sp.j2",
            "paper.py", "report.py", "waves.py", "cli.py", "__main__.py", "sizing.py", "liberty.py",
            "views.py", "datasheet.py", "libcheck.py", "lefcheck.py", "kitbench.py", "benchrun.py",
            "benchreport.py", "block.py", "spec.py", "block_sta.tcl.j2", "block_tb.v.j2",
            "kitcompare.py", "admission.py", "unmet.py", "charref.py", "powercheck.py"}


def step(name: str, needs: tuple[str, ...] = (), code: tuple[str, ...] = ()):
    def deco(fn):
        STEPS[name] = Step(name, fn, needs, (fn.__doc__ or "").strip().splitlines()[0], code)
        return fn
    return deco


class Context:
    """What a step sees: the cell, its output folder, and the outputs of earlier steps."""

    def __init__(self, cell: Cell, name: str, out: Path):
        self.cell, self.step, self.out = cell, name, out
        self.root = paths.cell_build(cell.name)

    def path(self, step: str, filename: str) -> Path:
        return self.root / step / filename

    def result(self, step: str) -> dict:
        return read_status(self.cell.name, step)["data"]

    def fail(self, msg: str, log: Path | None = None) -> StepError:
        return StepError(self.cell.name, self.step, msg, log)


def status_path(cell: str, step: str) -> Path:
    return paths.cell_build(cell) / "status" / f"{step}.json"


def read_status(cell: str, step: str) -> dict:
    p = status_path(cell, step)
    if not p.is_file():
        return {"status": "missing", "data": {}, "message": f"{step} has not run"}
    return json.loads(p.read_text())


def _write_status(cell: str, step: str, st: dict) -> None:
    p = status_path(cell, step)
    p.parent.mkdir(parents=True, exist_ok=True)
    tmp = p.with_suffix(".tmp")
    tmp.write_text(json.dumps(st, indent=1, sort_keys=True))
    tmp.replace(p)


def _code_hash(only: tuple[str, ...] = ()) -> str:
    """Fingerprint of the package code: everything but OWN_CODE, or just the named files."""
    h = hashlib.sha256()
    pkg = Path(__file__).parent
    for f in sorted(pkg.rglob("*")):
        if f.suffix not in (".py", ".j2") or "__pycache__" in f.parts:
            continue
        if (f.name in only) if only else (f.name not in OWN_CODE):
            h.update(f.relative_to(pkg).as_posix().encode())
            h.update(f.read_bytes())
    return h.hexdigest()


def _cell_hash(folder: Path) -> str:
    h = hashlib.sha256()
    for f in sorted(folder.iterdir()):
        if f.is_file() and f.suffix in (".yaml", ".cdl"):
            h.update(f.name.encode())
            h.update(f.read_bytes())
    return h.hexdigest()


def fingerprint(cell: Cell, step: str, memo: dict | None = None) -> str:
    """What a step's result depends on: the package code outside OWN_CODE, the cell's sources,
    the kit files the flow reads and the tool versions (paths.kit_and_tools), the step's own
    code and, through their fingerprints, every step it needs. `memo` keeps
    what one caller has hashed already, so a chain of steps reads the code once."""
    memo = {} if memo is None else memo
    if step not in memo:
        if "" not in memo:
            memo[""] = hashlib.sha256((_code_hash() + _cell_hash(cell.folder)
                                       + paths.kit_and_tools()).encode()).hexdigest()
        spec = STEPS[step]
        own = _code_hash(spec.code) if spec.code else ""
        needs = "".join(fingerprint(cell, d, memo) for d in spec.needs)
        memo[step] = hashlib.sha256((memo[""] + own + step + needs).encode()).hexdigest()
    return memo[step]


def order(targets: list[str]) -> list[str]:
    """Steps in dependency order, closing over what the targets need."""
    seen: list[str] = []

    def visit(n):
        if n not in STEPS:
            raise SystemExit(f"ufabench: no step '{n}' (steps: {', '.join(STEPS)})")
        for d in STEPS[n].needs:
            visit(d)
        if n not in seen:
            seen.append(n)
    for t in targets:
        visit(t)
    return seen


def _cpu() -> float:
    """CPU seconds of this process and of the children it has waited for (tools, simulators)."""
    s, c = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return s.ru_utime + s.ru_stime + c.ru_utime + c.ru_stime


def _say(msg: str) -> None:
    print(f"[ufabench] {msg}", flush=True)


def run_cell(name: str, steps: list[str], force: bool = False) -> dict[str, dict]:
    """Run the steps for one cell; a failing step stops only this cell's later steps. Holds
    the cell's lock, so two flow runs (say `make lib` and `make bench`) never swap the same
    step folder under each other: the second waits, then finds the steps up to date."""
    lock = paths.cell_build(name) / ".lock"
    lock.parent.mkdir(parents=True, exist_ok=True)
    with open(lock, "a") as f:
        try:
            fcntl.flock(f, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            _say(f"wait {name}: another flow run holds it")
            fcntl.flock(f, fcntl.LOCK_EX)
        return _run_cell(name, steps, force)


def _run_cell(name: str, steps: list[str], force: bool) -> dict[str, dict]:
    results: dict[str, dict] = {}
    try:
        cell = load(name)
    except CellError as e:
        st = {"status": "fail", "message": str(e), "data": {}, "log": None}
        for s in steps:
            _write_status(name, s, dict(st, message=f"{e} (step {s} not run)"))
            results[s] = st
        _say(f"FAIL {name}: cell source: {e}")
        return results
    prints: dict = {}
    for s in steps:
        spec = STEPS[s]
        fp = fingerprint(cell, s, prints)
        blocked = [d for d in spec.needs if results.get(d, read_status(name, d))["status"] != "ok"]
        if blocked:
            st = {"status": "skipped", "message": f"needs {', '.join(blocked)}", "data": {},
                  "fingerprint": "", "log": None}
            _write_status(name, s, st)
            results[s] = st
            _say(f"skip {name} {s}: needs {', '.join(blocked)}")
            continue
        old = read_status(name, s)
        out = paths.cell_build(name) / s
        if not force and old.get("status") == "ok" and old.get("fingerprint") == fp and out.is_dir():
            results[s] = old
            continue
        tmp = paths.cell_build(name) / f".{s}.tmp"
        failed = paths.cell_build(name) / f"{s}.failed"
        shutil.rmtree(tmp, ignore_errors=True)
        tmp.mkdir(parents=True)
        t0, c0 = time.time(), _cpu()
        ctx = Context(cell, s, tmp)
        try:
            data = spec.fn(ctx) or {}
        except (StepError, SetupError, CellError) as e:
            msg = e.msg if isinstance(e, StepError) else str(e)
            log = e.log if isinstance(e, StepError) else None
            shutil.rmtree(failed, ignore_errors=True)
            tmp.rename(failed)
            if log is not None and str(log).startswith(str(tmp)):
                log = failed / Path(log).relative_to(tmp)
            st = {"status": "fail", "message": msg, "log": str(log) if log else None, "data": {},
                  "fingerprint": fp, "seconds": round(time.time() - t0, 1)}
            _write_status(name, s, st)
            results[s] = st
            _say(f"FAIL {name} {s}: {msg}" + (f" (log: {log})" if log else ""))
            continue
        except Exception as e:  # a bug in a step must not take the other cells down
            shutil.rmtree(failed, ignore_errors=True)
            tmp.rename(failed)
            (failed / "traceback.txt").write_text(traceback.format_exc())
            st = {"status": "fail", "message": f"internal error: {e!r}",
                  "log": str(failed / "traceback.txt"), "data": {}, "fingerprint": fp}
            _write_status(name, s, st)
            results[s] = st
            _say(f"FAIL {name} {s}: internal error {e!r} (log: {failed / 'traceback.txt'})")
            continue
        # swap the finished folder in
        old_dir = paths.cell_build(name) / f".{s}.old"
        shutil.rmtree(old_dir, ignore_errors=True)
        if out.exists():
            out.rename(old_dir)
        tmp.rename(out)
        shutil.rmtree(old_dir, ignore_errors=True)
        shutil.rmtree(failed, ignore_errors=True)
        data = json.loads(json.dumps(data, default=str))
        st = {"status": "ok", "message": data.pop("summary", ""), "data": data, "log": None,
              "fingerprint": fp, "seconds": round(time.time() - t0, 1),
              "cpu_seconds": round(_cpu() - c0, 1)}
        _write_status(name, s, st)
        results[s] = st
        _say(f"ok   {name} {s} {st['seconds']}s {st['message']}")
    return results


jobs = paths.jobs


def run(cells: list[str], targets: list[str], force: bool = False, njobs: int | None = None) -> dict:
    steps = order(targets)
    njobs = min(njobs or jobs(), max(1, len(cells)))
    _say(f"{len(cells)} cells, steps {' '.join(steps)}, {njobs} parallel")
    out: dict[str, dict] = {}
    if njobs == 1:
        for c in cells:
            out[c] = run_cell(c, steps, force)
        return out
    with ProcessPoolExecutor(max_workers=njobs) as ex:
        futs = {ex.submit(run_cell, c, steps, force): c for c in cells}
        for f in as_completed(futs):
            out[futs[f]] = f.result()
    return out


def failures(results: dict) -> list[str]:
    return [f"{c}: {s}: {st['message']}" for c, r in sorted(results.items())
            for s, st in r.items() if st["status"] == "fail"]


from . import steps as _steps  # noqa: E402,F401  (registers the steps)

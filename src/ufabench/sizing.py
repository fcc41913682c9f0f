"""Sizing for least PDP: vary transistor widths, redraw, sign off, extract, check
and bench each candidate, and keep the best one that meets every constraint.

A cell's widths are grouped into a few parameters (one scale factor per device group: e.g.
the logic NMOS, the logic PMOS, the output inverters). A parameter is an integer k; the
group's devices get their starting width times (1 + k * UNIT), rounded to the 0.01 um grid
and held between tech.W_MIN and tech.N_W_MAX / P_W_MAX. The search is coordinate descent
on that grid: for one parameter at a time both neighbours (k +- step) are evaluated in
parallel; the better one is taken when it lowers PDP by more than TOL; after a pass over all
parameters without a move the step is halved; the search ends when the smallest step
brings nothing more, or when the evaluation budget is spent.

An evaluation (one process, ngspice on one thread), in its own folder under
build/sizing/<cell>/<mode>/, never touching build/cells:
  extract mode:   layout (generator + Magic) -> cell width within the budget -> kit DRC
                  (zero errors) -> kit LVS (match) -> Magic extraction -> walk at typ and
                  slow (function and full swing) -> the paper's bench at typ
  schematic mode: the same walk and bench on the CDL itself (no layout, no width budget)
The objective is the bench's PDP with drivers (`pdp_total_fJ`: worst delay x average power of
the cell and of its input inverters, as the paper counts them); the cell-only PDP is
recorded beside it. A candidate that fails any check is rejected, never chosen; the start
is kept unless a feasible candidate beats it.
"""
from __future__ import annotations

import hashlib
import json
import math
import os
import re
import shutil
import threading
import time
import traceback
from concurrent.futures import Executor, ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from . import paths, tech

UNIT = 0.05             # scale grid: 5 % of the starting width
STEP0 = 4               # first step: 20 %
K_MIN, K_MAX = -12, 20  # scale 0.40 .. 2.00 (widths are clipped to the kit range anyway)
TOL = 0.005             # a move must lower PDP by more than 0.5 %
SITES_BUDGET = 2        # cell width may grow by at most this many 0.48 um sites
MAX_EVALS = 28             # per cell on the extraction
MAX_EVALS_SCHEMATIC = 12   # per cell on the schematic (only to compare its optimum)
OBJECTIVE = "pdp_total_fJ"
ADDERS = ["ufa_fa_cmos28_1", "ufa_fa_16t_1", "ufa_fa_26t_1", "ufa_fa_n14t_1", "ufa_fa_ss16t_1"]


def _r(a: int, b: int, p: str) -> list[str]:
    return [f"{p}{i}" for i in range(a, b + 1)]


# Device groups, one width parameter each (names from the cells' CDL and their comments).
GROUPS: dict[str, dict[str, list[str]]] = {
    "ufa_fa_cmos28_1": {"logic_n": _r(0, 11, "MN"), "logic_p": _r(0, 11, "MP"),
                        "out_n": ["MN12", "MN13"], "out_p": ["MP12", "MP13"]},
    "ufa_fa_16t_1": {"xor_n": _r(0, 3, "MN"), "xor_p": _r(0, 3, "MP"),
                     "mod_n": _r(4, 7, "MN"), "mod_p": _r(4, 7, "MP")},
    "ufa_fa_26t_1": {"xor_n": _r(0, 4, "MN"), "xor_p": _r(0, 4, "MP"),
                     "mid_n": ["MN5", "MN6"] + _r(8, 11, "MN"),
                     "mid_p": ["MP5", "MP6"] + _r(8, 11, "MP"),
                     "out": ["MN7", "MP7", "MN12", "MP12"]},
    "ufa_fa_n14t_1": {"xor_n": _r(0, 2, "MN"), "xor_p": _r(0, 2, "MP"),
                      "mod_n": _r(3, 6, "MN"), "mod_p": _r(3, 6, "MP")},
    "ufa_fa_ss16t_1": {"xor_n": _r(0, 3, "MN"), "xor_p": _r(0, 3, "MP"),
                       "mux_n": ["MN4", "MN5"], "mux_p": ["MP4", "MP5"],
                       "out": _r(6, 7, "MN") + _r(6, 7, "MP")},
}


# --- widths and the CDL -------------------------------------------------------------------
def base_widths(cdl_text: str) -> dict[str, tuple[str, float]]:
    """Device name -> (kind, width um) of a CDL."""
    from . import cdl
    sub = cdl.parse(cdl_text)
    return {d.name: (d.kind, d.w) for d in sub.devices}


def widths_for(base: dict[str, tuple[str, float]], groups: dict[str, list[str]],
               point: tuple[int, ...]) -> dict[str, float]:
    """Every device's width at a grid point: starting width x (1 + k UNIT), 0.01 um grid,
    clipped to the kit's range. Devices in no group keep their width."""
    out = {n: w for n, (_, w) in base.items()}
    for k, devs in zip(point, groups.values()):
        for n in devs:
            kind, w = base[n]
            hi = tech.N_W_MAX if kind == "n" else tech.P_W_MAX
            out[n] = min(hi, max(tech.W_MIN, round(w * (1 + k * UNIT), 2)))
    return out


def with_widths(cdl_text: str, widths: dict[str, float]) -> str:
    """The CDL text with the w= of each named device replaced; everything else kept."""
    from .cdl import _fmt_len
    seen = set()

    def sub(m):
        name = m.group(1)
        if name not in widths:
            return m.group(0)
        seen.add(name)
        return re.sub(r"\bw=\S+", f"w={_fmt_len(widths[name])}", m.group(0), count=1)
    text = re.sub(r"^(M\S+)\s.*$", sub, cdl_text, flags=re.M)
    missing = set(widths) - seen
    if missing:
        raise ValueError(f"devices {sorted(missing)} not in the CDL")
    return text


# --- one evaluation (runs in a worker process) --------------------------------------------
def _bench_summary(b: dict) -> dict:
    keys = ("delay_ps", "arc", "power_uW", "driver_power_uW", "pdp_fJ", "pdp_total_fJ",
            "function", "n_wrong")
    return {k: b.get(k) for k in keys}


def measure(src_folder: str, cdl_text: str, mode: str, workdir: str,
            width_budget: float | None = None) -> dict:
    """Build and measure one sizing of a cell. Stops at the first failed check (the
    remaining ones are not run); a tool failure is recorded as `error` with its one line
    (cell, step, log). Never raises for a failure of the candidate itself."""
    from . import bench, magic, signoff, sim, verilog
    from .cell import POWER, CellError, load
    from .layout.generate import LayoutError, generate
    from .layout.route import RoutingError
    from .run import StepError

    src, wd = Path(src_folder), Path(workdir)
    name = src.name
    shutil.rmtree(wd, ignore_errors=True)
    folder = wd / "cells" / name
    folder.mkdir(parents=True)
    shutil.copy(src / "cell.yaml", folder / "cell.yaml")
    (folder / f"{name}.cdl").write_text(cdl_text)
    t0 = time.time()
    rec: dict = {"mode": mode, "workdir": str(wd)}
    try:
        cell = load(folder)
        if mode == "extract":
            try:
                lay = generate(cell)
            except (LayoutError, RoutingError, ValueError) as e:
                rec["error"] = f"{name}: layout: generator: {e}"
                return rec
            rec["width_um"] = lay.width
            if width_budget is not None and lay.width > width_budget + 1e-6:
                return rec
            ld = wd / "layout"
            ld.mkdir()
            tcl = ld / f"{name}.tcl"
            tcl.write_text(magic.render_layout(cell, lay))
            magic.draw(cell, tcl, ld)
            counts = signoff.drc(ld / f"{name}.gds", name, wd / "drc", name, "size-drc")
            rec["drc_errors"] = sum(counts.values())
            rec["drc_rules"] = dict(counts)
            if rec["drc_errors"]:
                return rec
            declared = cell.pins + list(POWER)
            ok, line = signoff.cell_lvs(ld / f"{name}.gds", cell.cdl_path.read_text(), name,
                                        declared, wd / "lvs", name, "size-lvs")
            rec["lvs"] = ok and not signoff.port_order(declared, cell.netlist.ports)
            if not rec["lvs"]:
                return rec
            (wd / "extract").mkdir()
            netlist = magic.extract(cell, ld / f"{name}.mag", wd / "extract")
            n = len(magic.read_extracted(netlist.read_text(), name)["devices"])
            if n != cell.transistors:
                rec["error"] = (f"{name}: size-extract: {n} transistors extracted, "
                                f"{cell.transistors} in the schematic (log: {wd / 'extract'})")
                return rec
        else:
            netlist = wd / f"{name}_schematic.spice"
            netlist.write_text(sim.schematic_netlist(cdl_text))
        sd = wd / "sim"
        table = verilog.truth_table(cell, sd, "size-sim")
        rec["sim"] = {}
        for c in ("typ", "slow"):
            w = sim.run_walk(cell, netlist, sim.CORNERS[c], table, sd, "size-sim")
            rec["sim"][c] = {k: w[k] for k in ("function", "swing", "worst_high_mV", "worst_low_mV",
                                                "n_wrong", "n_weak")}
            if not (w["function"] and w["swing"]):
                return rec
        b = bench.bench(cell, netlist, sim.CORNERS["typ"], wd / "bench", step="size-bench")
        rec["bench"] = _bench_summary(b)
    except (StepError, CellError) as e:
        rec["error"] = str(e)
    except Exception as e:  # a bug must not stop the other evaluations: one line, a log
        tb = wd / "traceback.txt"
        tb.write_text(traceback.format_exc())
        rec["error"] = f"{name}: size-{mode}: internal error {e!r} (log: {tb})"
    finally:
        rec["seconds"] = round(time.time() - t0, 1)
        for f in wd.rglob("*.dat"):      # waveforms: 15-20 MB an evaluation, not needed
            f.unlink()
        (wd / "record.json").write_text(json.dumps(rec, indent=1))
    return rec


def judge(rec: dict, width_budget: float | None = None) -> list[str]:
    """Why a measured candidate is not acceptable (empty: it is)."""
    if rec.get("error"):
        return [f"error: {rec['error']}"]
    why = []
    if rec["mode"] == "extract":
        w = rec.get("width_um")
        if w is None:
            return ["no layout"]
        if width_budget is not None and w > width_budget + 1e-6:
            return [f"width {w:.2f} um over the budget {width_budget:.2f} um"]
        if rec.get("drc_errors") is None:
            return ["DRC not run"]
        if rec["drc_errors"]:
            return [f"DRC {rec['drc_errors']} errors ({', '.join(sorted(rec['drc_rules']))})"]
        if rec.get("lvs") is not True:
            return ["LVS mismatch"]
    simr = rec.get("sim", {})
    for c in ("typ", "slow"):
        r = simr.get(c)
        if r is None:
            return why or [f"walk at {c} not run"]
        if not r["function"]:
            why.append(f"function fails at {c} ({r['n_wrong']} wrong)")
        if not r["swing"]:
            why.append(f"swing lost at {c} ({r['n_weak']} weak levels)")
    if why:
        return why
    b = rec.get("bench")
    if not b:
        return ["bench not run"]
    if not b["function"]:
        return [f"bench: function fails ({b['n_wrong']} wrong outputs)"]
    if b.get(OBJECTIVE) is None:
        return ["bench measured no delay"]
    return []


# --- the search ---------------------------------------------------------------------------
@dataclass
class Outcome:
    point: tuple[int, ...]
    value: float | None          # PDP when feasible
    reasons: list[str]
    rec: dict = field(default_factory=dict)

    @property
    def ok(self) -> bool:
        return self.value is not None and not self.reasons


def search(nparams: int, evaluate: Callable[[list[tuple[int, ...]]], list[Outcome]],
           max_evals: int = MAX_EVALS, key: Callable[[tuple[int, ...]], object] = lambda p: p,
           step0: int = STEP0, kmin: int = K_MIN, kmax: int = K_MAX, tol: float = TOL,
           start: tuple[int, ...] | None = None) -> dict:
    """Coordinate descent with parallel +-step neighbours on an integer grid. `evaluate`
    measures a batch of points (in parallel) and returns their outcomes. Points whose key
    (e.g. the rounded, clipped widths) equals one already measured are not measured again.
    Returns the best feasible outcome (the start when nothing beats it), every outcome in
    order, and the number of evaluations."""
    start = start or (0,) * nparams
    seen: dict[object, Outcome] = {}
    history: list[Outcome] = []

    def run(points):
        fresh = []
        for p in points:
            if key(p) not in seen and key(p) not in [key(q) for q in fresh]:
                fresh.append(p)
        if fresh:
            for o in evaluate(fresh):
                seen[key(o.point)] = o
                history.append(o)
        return [seen[key(p)] for p in points]

    first = run([start])[0]
    best = first
    step = step0
    while first.ok and step >= 1 and len(history) < max_evals:
        moved = False
        for i in range(nparams):
            room = max_evals - len(history)
            if room <= 0:
                break
            cands = []
            for d in (step, -step):
                p = list(best.point)
                p[i] = min(kmax, max(kmin, p[i] + d))
                p = tuple(p)
                if key(p) != key(best.point) and key(p) not in [key(c) for c in cands]:
                    cands.append(p)
            new = [c for c in cands if key(c) not in seen][:room]
            cands = [c for c in cands if key(c) in seen] + new
            if not cands:
                continue
            outs = [o for o in run(cands) if o.ok]
            if not outs:
                continue
            cand = min(outs, key=lambda o: o.value)
            if cand.value < best.value * (1 - tol):
                best, moved = cand, True
        if not moved:
            step //= 2
    return {"start": first, "best": best, "history": history, "evaluations": len(history),
            "converged": step < 1}


# --- a cache of measured candidates --------------------------------------------------------
# A candidate is measured again only when its CDL, the netlist kind, the width budget or the
# code that builds and measures it changed, so an interrupted `make size` resumes where it
# stopped. The code fingerprint covers every module but this one and the command line.
def code_fingerprint() -> str:
    h = hashlib.sha256()
    pkg = Path(__file__).parent
    for f in sorted(pkg.rglob("*")):
        if f.suffix in (".py", ".j2") and "__pycache__" not in f.parts \
                and f.name not in ("sizing.py", "cli.py", "__main__.py"):
            h.update(f.relative_to(pkg).as_posix().encode())
            h.update(f.read_bytes())
    return h.hexdigest()


def cache_key(cdl_text: str, mode: str, budget: float | None, code: str) -> str:
    return hashlib.sha256(f"{mode}|{budget}|{code}|{cdl_text}".encode()).hexdigest()[:24]


# --- driving the searches for the adders --------------------------------------------------
def _fmt_point(groups, point):
    return " ".join(f"{g}={1 + k * UNIT:.2f}" for g, k in zip(groups, point))


class CellSearch:
    """One cell, one mode (extract or schematic): evaluations go to a shared process pool."""

    def __init__(self, cell: str, mode: str, pool: Executor, root: Path, max_evals: int,
                 cells_dir: Path | None = None, groups: dict[str, list[str]] | None = None,
                 log: Callable[[str], None] = print):
        self.cell, self.mode, self.pool, self.max_evals = cell, mode, pool, max_evals
        self.src = (cells_dir or paths.CELLS_DIR) / cell
        self.text = (self.src / f"{cell}.cdl").read_text()
        self.base = base_widths(self.text)
        self.groups = groups or GROUPS[cell]
        self.root = root / cell / mode
        self.budget: float | None = None
        self.log = log
        self.n = 0
        self.cached = 0
        self.lock = threading.Lock()
        self.code = code_fingerprint()
        self.cache = root / "cache"
        self.cache.mkdir(parents=True, exist_ok=True)

    def key(self, point):
        w = widths_for(self.base, self.groups, point)
        return tuple(sorted(w.items()))

    def evaluate(self, points):
        futs = []
        for p in points:
            with self.lock:
                self.n += 1
                idx = self.n
            text = with_widths(self.text, widths_for(self.base, self.groups, p))
            ck = self.cache / f"{cache_key(text, self.mode, self.budget, self.code)}.json"
            if ck.is_file():
                futs.append((p, idx, ck, None))
            else:
                futs.append((p, idx, ck, self.pool.submit(measure, str(self.src), text, self.mode,
                                                          str(self.root / f"e{idx:02d}"), self.budget)))
        outs = []
        for p, idx, ck, f in futs:
            if f is None:
                rec = dict(json.loads(ck.read_text()), cached=True)
                self.cached += 1
            else:
                rec = f.result()
                if not rec.get("error"):       # a tool failure is not kept: it may be passing
                    ck.write_text(json.dumps(rec))
            if self.budget is None and self.mode == "extract" and rec.get("width_um"):
                # the start sets the budget: its width rounded up to sites, plus SITES_BUDGET
                self.budget = round((math.ceil(rec["width_um"] / tech.SITE_W - 1e-6) + SITES_BUDGET)
                                    * tech.SITE_W, 3)
            why = judge(rec, self.budget)
            val = rec["bench"][OBJECTIVE] if not why else None
            rec["widths"] = widths_for(self.base, self.groups, p)
            outs.append(Outcome(p, val, why, rec))
            verdict = f"PDP {val:.3f} fJ" if val is not None else "REJECTED: " + "; ".join(why)
            width = f" {rec['width_um']:.2f} um" if rec.get("width_um") else ""
            took = "cached" if rec.get("cached") else f"{rec.get('seconds', 0):.0f}s"
            self.log(f"[size] {self.cell} {self.mode} e{idx:02d} {_fmt_point(self.groups, p)}"
                     f"{width} {took}: {verdict}")
        return outs

    def run(self) -> dict:
        t0 = time.time()
        res = search(len(self.groups), self.evaluate, self.max_evals, key=self.key)
        res["seconds"] = round(time.time() - t0, 1)
        res["budget_um"] = self.budget
        res["cached"] = self.cached
        res["eval_seconds"] = round(sum(o.rec.get("seconds", 0) for o in res["history"]), 1)
        return res


def _outcome_json(groups, o: Outcome) -> dict:
    rec = o.rec
    return {"scales": {g: round(1 + k * UNIT, 2) for g, k in zip(groups, o.point)},
            "point": list(o.point), "ok": o.ok, "reasons": o.reasons, "pdp": o.value,
            "widths": rec.get("widths"), "width_um": rec.get("width_um"),
            "bench": rec.get("bench"), "seconds": rec.get("seconds"), "workdir": rec.get("workdir")}


def run_all(cells: list[str], max_evals: int = MAX_EVALS, jobs: int | None = None,
            schematic: bool = True, root: Path | None = None,
            max_evals_schematic: int = MAX_EVALS_SCHEMATIC) -> dict:
    """Both searches for every cell at once on one process pool; then the schematic-optimal
    sizing of each cell measured after extraction too. Returns the JSON-able results."""
    import multiprocessing
    from concurrent.futures import ThreadPoolExecutor
    from .flow import jobs as default_jobs
    root = root or paths.BUILD / "sizing"
    root.mkdir(parents=True, exist_ok=True)
    lock = threading.Lock()

    def log(msg):
        with lock:
            print(msg, flush=True)
    t0 = time.time()
    loads, done = [], threading.Event()

    def sample():
        while not done.wait(30):
            loads.append(os.getloadavg()[0])
    threading.Thread(target=sample, daemon=True).start()
    modes = ["extract"] + (["schematic"] if schematic else [])
    ctx = multiprocessing.get_context("spawn")
    with ProcessPoolExecutor(max_workers=jobs or default_jobs(), mp_context=ctx) as pool, \
            ThreadPoolExecutor(max_workers=len(cells) * len(modes)) as threads:
        budget = {"extract": max_evals, "schematic": max_evals_schematic}
        searches = {(c, m): CellSearch(c, m, pool, root, budget[m], log=log)
                    for c in cells for m in modes}
        futs = {k: threads.submit(s.run) for k, s in searches.items()}
        res = {k: f.result() for k, f in futs.items()}
        # the schematic optimum after extraction (when it differs from both measured points)
        cross = {}
        for c in cells:
            if not schematic:
                continue
            s_ext = searches[(c, "extract")]
            sch = res[(c, "schematic")]["best"].point
            if s_ext.key(sch) in {s_ext.key(o.point) for o in res[(c, "extract")]["history"]}:
                cross[c] = next(o for o in res[(c, "extract")]["history"]
                                if s_ext.key(o.point) == s_ext.key(sch))
            else:
                cross[c] = threads.submit(s_ext.evaluate, [sch])
        cross = {c: (v.result()[0] if hasattr(v, "result") else v) for c, v in cross.items()}
    done.set()
    out = {"objective": OBJECTIVE, "unit": UNIT, "step0": STEP0, "tol": TOL,
           "sites_budget": SITES_BUDGET, "max_evals": max_evals,
           "max_evals_schematic": max_evals_schematic, "jobs": jobs or default_jobs(),
           "seconds": round(time.time() - t0, 1), "cpus": paths.cores(),
           "load_mean": round(sum(loads) / len(loads), 1) if loads else None,
           "load_max": round(max(loads), 1) if loads else None, "cells": {}}
    for c in cells:
        groups = GROUPS[c]
        entry = {"groups": groups, "base_cdl": str(paths.CELLS_DIR / c / f"{c}.cdl")}
        for m in modes:
            r = res[(c, m)]
            entry[m] = {"start": _outcome_json(groups, r["start"]),
                        "best": _outcome_json(groups, r["best"]),
                        "evaluations": r["evaluations"], "seconds": r["seconds"],
                        "converged": r["converged"], "budget_um": r["budget_um"],
                        "cached": r["cached"], "eval_seconds": r["eval_seconds"],
                        "rejected": sum(1 for o in r["history"] if not o.ok),
                        "history": [_outcome_json(groups, o) for o in r["history"]]}
        if c in cross:
            entry["schematic_opt_extracted"] = _outcome_json(groups, cross[c])
        out["cells"][c] = entry
    (root / "sizing.json").write_text(json.dumps(out, indent=1))
    return out


def drive2_widths(cell: str, widths: dict[str, float]) -> tuple[str, dict[str, float]] | None:
    """The drive-2 sibling of a sized cell and its widths: its device D and the parallel
    finger Db are the drive-1 device D, on the same nets (checked), so they take D's width."""
    from . import cdl
    sib = cell[:-2] + "_2" if cell.endswith("_1") else None
    path = paths.CELLS_DIR / str(sib) / f"{sib}.cdl"
    if not sib or not path.is_file():
        return None
    one = {d.name: d for d in cdl.parse((paths.CELLS_DIR / cell / f"{cell}.cdl").read_text()).devices}
    two = {d.name: d for d in cdl.parse(path.read_text()).devices}
    out = {}
    for name, d in two.items():
        base = one.get(name) or one.get(name[:-1] if name.endswith("b") else name)
        nets = lambda x: (x.g, x.b, x.kind, frozenset((x.d, x.s)))  # noqa: E731
        if base is None or nets(base) != nets(d):
            raise ValueError(f"{sib}: device {name} is not a finger of {cell}'s device on the same nets")
        out[name] = widths[base.name]
    return sib, out


# Cells built from copies of a sized adder take its widths: device -> the adder's device.
# The 4:2 compressor's FA1 devices are MN1x/MP1x and FA2's MN2x/MP2x, each the adder's MNx/MPx.
COMPOSED = {"ufa_cmp42_1": ("ufa_fa_ss16t_1", lambda d: d[:2] + d[3:])}


def composed_widths(cell: str, widths: dict[str, float]) -> list[tuple[str, dict[str, float]]]:
    """The cells built from copies of `cell` and their widths, each with its drive-2 sibling."""
    from . import cdl
    out = []
    for comp, (adder, dev) in COMPOSED.items():
        if adder != cell:
            continue
        mine = {d.name: d for d in cdl.parse((paths.CELLS_DIR / comp / f"{comp}.cdl").read_text()).devices}
        ref = {d.name: d for d in cdl.parse((paths.CELLS_DIR / cell / f"{cell}.cdl").read_text()).devices}
        w = {}
        for name, d in mine.items():
            r = ref.get(dev(name))
            if r is None or r.kind != d.kind:
                raise ValueError(f"{comp}: device {name} has no {d.kind}-device {dev(name)} in {cell}")
            w[name] = widths[r.name]
        out.append((comp, w))
        sib = drive2_widths(comp, w)
        if sib:
            out.append(sib)
    return out


def apply(result: dict) -> list[str]:
    """Write each cell's extraction-optimal widths into its committed CDL (a comment line says
    where they come from), into its drive-2 sibling's fingers and into the cells built from
    copies of it (COMPOSED). Returns the cells whose CDL changed."""
    changed = []
    note = "* Widths: chosen by `make size` for least PDP after extraction (reports/sizing.md)."
    for c, e in result["cells"].items():
        best = e["extract"]["best"]
        if not best["ok"]:
            continue
        todo = [(c, best["widths"])]
        sib = drive2_widths(c, best["widths"])
        if sib:
            todo.append(sib)
        todo += composed_widths(c, best["widths"])
        for name, widths in todo:
            path = paths.CELLS_DIR / name / f"{name}.cdl"
            text = path.read_text()
            new = with_widths(text, widths)
            if new != text:
                if note not in new:
                    new = re.sub(r"^(\.SUBCKT)", note + "\n" + r"\1", new, count=1, flags=re.M)
                path.write_text(new)
                changed.append(name)
    return changed


# --- the report ---------------------------------------------------------------------------
def _w(widths: dict, groups: dict) -> str:
    parts = []
    for g, devs in groups.items():
        ws = sorted({widths[d] for d in devs})
        parts.append(f"{g} " + "/".join(f"{w:.2f}" for w in ws))
    return "; ".join(parts)


def _um(v) -> str:
    return f"{v:.2f}" if v is not None else "-"


def _pdp(o: dict, k: str = "pdp_total_fJ") -> str:
    b = o.get("bench") or {}
    return f"{b[k]:.3f}" if b.get(k) is not None else "-"


def carry_first(result: dict, old_report: str | None) -> dict:
    """Each cell's first sizing (the hand-picked widths), carried across `make size` passes:
    when the committed report's final PDP for a cell is this run's start (the run began from
    the widths that pass wrote), its first figure is kept; otherwise this run's start is the
    first. Stored in result["first"]: cell -> {pdp, width_um, passes}."""
    old = {}
    for line in (old_report or "").splitlines():
        f = [x.strip() for x in line.strip().strip("|").split("|")]
        if len(f) == 14 and f[0].startswith("ufa_"):        # cell, first, budget, widths, PDPs, ...
            m = re.match(r"([\d.]+) \(([\d.]+)\), (\d+)$", f[1])
            if m:
                old[f[0]] = (float(f[6]), float(m.group(1)), float(m.group(2)), int(m.group(3)))
        elif len(f) == 13 and f[0].startswith("ufa_"):      # a report from before this column
            try:
                old[f[0]] = (float(f[5]), float(f[4]), float(f[2]), 1)
            except ValueError:
                pass
    first = {}
    for c, e in result["cells"].items():
        s = e["extract"]["start"]
        here = {"pdp": s.get("pdp"), "width_um": s.get("width_um"), "passes": 1}
        if c in old and s.get("pdp") and abs(old[c][0] - s["pdp"]) <= 0.005 * s["pdp"]:
            here = {"pdp": old[c][1], "width_um": old[c][2], "passes": old[c][3] + 1}
        first[c] = here
    result["first"] = first
    return result


def report(result: dict) -> str:
    cells = result["cells"]
    first = result.get("first", {})
    mins = result["seconds"] / 60
    lines = [
        "# Sizing for least PDP, after extraction",
        "",
        "Generated by `make size` (`python -m ufabench size`); do not edit. For each passing adder "
        "the transistor widths of its CDL are grouped into a few parameters (one scale factor per "
        "device group, below); each candidate is redrawn by the generator and Magic, signed off "
        "with the kit's DRC (zero errors) and LVS (match), extracted by Magic with every "
        "capacitance, walked over every ordered input transition at typ and slow (function and "
        "full swing, as `make sim`), and put through the paper's bench at typ (27 patterns and "
        "the walk, 10 fF loads, inputs through two inverters).",
        "",
        f"Objective: **PDP with drivers** (the bench's `pdp_total_fJ`: worst delay x average power "
        f"of the cell plus its input inverters, as the paper counts power), at typ, on the Magic "
        f"extraction. The cell-only PDP (`pdp_fJ`) is shown beside it. Search: coordinate descent "
        f"on a scale grid of {result['unit'] * 100:.0f} % of the starting widths, first step "
        f"{result['step0'] * result['unit'] * 100:.0f} %, halved when a pass over all parameters "
        f"brings nothing, a move taken only when it lowers PDP by more than "
        f"{result['tol'] * 100:.1f} %; widths on the 0.01 um grid between {tech.W_MIN} um and "
        f"{tech.N_W_MAX} um (NMOS) / {tech.P_W_MAX} um (PMOS). At most {result['max_evals']} "
        f"evaluations per cell on the extraction and {result.get('max_evals_schematic', '-')} on the "
        f"schematic; {result['jobs']} evaluations in parallel, ngspice on "
        f"one thread each. Width budget: the starting cell width rounded up to whole 0.48 um "
        f"sites plus {result['sites_budget']} sites. The start is the widths in the committed "
        f"CDL when the run began; the chosen widths are written back into it.",
        "",
        f"Whole run: {mins:.1f} min wall time; machine load average (1 min) during the run: mean "
        f"{result.get('load_mean', 0):.1f}, max {result.get('load_max', 0):.1f} on "
        f"{result.get('cpus', '-')} CPUs (other work on the machine shares them). Evaluations "
        f"taken from the cache of an earlier, interrupted run with the same code and CDL: "
        f"{sum(e[m].get('cached', 0) for e in cells.values() for m in ('extract', 'schematic') if m in e)}.",
        "",
        "## PDP before and after (typ, Magic extraction)",
        "",
        "First sizing: the hand-picked widths before any `make size`, and the number of passes "
        "since (a pass starts from the widths the last one wrote; figures of earlier passes were "
        "measured by the code of their day).",
        "",
        "| cell | first sizing: PDP w/ drivers fJ (width um), passes | width budget um | start width um "
        "| final width um | start PDP w/ drivers fJ | final PDP w/ drivers fJ | change % | start / "
        "final cell-only PDP fJ | start / final delay ps | evaluations (rejected) | converged | "
        "wall min | evaluation CPU min |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for c, e in cells.items():
        x = e["extract"]
        s, b = x["start"], x["best"]
        ch = (f"{(b['pdp'] / s['pdp'] - 1) * 100:+.1f}" if s.get("pdp") and b.get("pdp") else "-")
        dl = lambda o: f"{o['bench']['delay_ps']:.0f}" if o.get("bench") and o["bench"].get("delay_ps") else "-"  # noqa: E731
        fs = first.get(c) or {"pdp": s.get("pdp"), "width_um": s.get("width_um"), "passes": 1}
        fcol = (f"{fs['pdp']:.3f} ({fs['width_um']:.2f}), {fs['passes']}" if fs.get("pdp") and fs.get("width_um")
                else "-")
        lines.append(
            f"| {c} | {fcol} | {_um(x['budget_um'])} | "
            f"{_um(s.get('width_um'))} | {_um(b.get('width_um'))} | "
            f"{_pdp(s)} | {_pdp(b)} | {ch} | {_pdp(s, 'pdp_fJ')} / {_pdp(b, 'pdp_fJ')} | "
            f"{dl(s)} / {dl(b)} | {x['evaluations']} ({x['rejected']}) | "
            f"{'yes' if x['converged'] else 'budget spent'} | {x['seconds'] / 60:.1f} | "
            f"{x.get('eval_seconds', 0) / 60:.1f} |")
    lines += ["", "## Final widths (um), per device group", "",
              "| cell | group scales | widths |", "|---|---|---|"]
    for c, e in cells.items():
        b = e["extract"]["best"]
        sc = ", ".join(f"{g} {v:.2f}" for g, v in b["scales"].items())
        lines.append(f"| {c} | {sc} | {_w(b['widths'], e['groups'])} |")
    if any("schematic" in e for e in cells.values()):
        lines += [
            "", "## Schematic-optimal against extraction-optimal", "",
            "The same search on the hand-written CDL as an ngspice netlist (no layout, no wiring "
            "capacitance, so no width budget), from the same start. Its optimum is then drawn, "
            "signed off and benched after extraction too (last column), to show what sizing on "
            "the schematic costs once the cell is drawn.",
            "",
            "| cell | schematic: start / best PDP fJ | evaluations (rejected) | time min | "
            "schematic-optimal scales | extraction-optimal scales | same sizing? | schematic "
            "optimum after extraction: PDP fJ (width um) | extraction optimum PDP fJ |",
            "|---|---|---|---|---|---|---|---|---|"]
        for c, e in cells.items():
            if "schematic" not in e:
                continue
            s = e["schematic"]
            sb, xb = s["best"], e["extract"]["best"]
            same = sb["widths"] == xb["widths"]
            cx = e.get("schematic_opt_extracted") or {}
            cxs = (f"{_pdp(cx)} ({_um(cx['width_um'])})" if cx.get("ok")
                   else ("rejected: " + "; ".join(cx.get("reasons", []))) if cx else "-")
            sc = lambda o: ", ".join(f"{g} {v:.2f}" for g, v in o["scales"].items())  # noqa: E731
            lines.append(f"| {c} | {_pdp(s['start'])} / {_pdp(sb)} | {s['evaluations']} "
                         f"({s['rejected']}) | {s['seconds'] / 60:.1f} | {sc(sb)} | {sc(xb)} | "
                         f"{'yes' if same else 'no'} | {cxs} | {_pdp(xb)} |")
        diff = [c for c, e in cells.items() if "schematic" in e
                and e["schematic"]["best"]["widths"] != e["extract"]["best"]["widths"]]
        if diff:
            lines += ["", "Where they differ, widths (um):", "",
                      "| cell | schematic-optimal | extraction-optimal |", "|---|---|---|"]
            for c in diff:
                e = cells[c]
                lines.append(f"| {c} | {_w(e['schematic']['best']['widths'], e['groups'])} | "
                             f"{_w(e['extract']['best']['widths'], e['groups'])} |")
    lines += ["", "## Device groups", "", "| cell | group: devices |", "|---|---|"]
    for c, e in cells.items():
        lines.append(f"| {c} | " + "; ".join(f"{g}: {' '.join(d)}" for g, d in e["groups"].items()) + " |")
    lines += ["", "## Rejected candidates", "",
              "Every candidate that failed a constraint, with the first reason (all are in "
              "build/sizing/sizing.json).", "",
              "| cell | netlist | scales | reason |", "|---|---|---|---|"]
    nrej = 0
    for c, e in cells.items():
        for m in ("extract", "schematic"):
            for o in e.get(m, {}).get("history", []):
                if not o["ok"]:
                    nrej += 1
                    sc = ", ".join(f"{g} {v:.2f}" for g, v in o["scales"].items())
                    lines.append(f"| {c} | {m} | {sc} | {o['reasons'][0] if o['reasons'] else '-'} |")
    if not nrej:
        lines.append("| - | - | - | none |")
    return "\n".join(lines) + "\n"

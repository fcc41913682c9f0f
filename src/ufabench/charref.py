"""The characteriser's accuracy against reference runs with a maximum time step under 2 ps.

A fixed list of grid points (points(): eight cells, typ, slow and fast, the grid's four
corners and its middle) is run twice with the characteriser's own deck (characterise._pin_run):
once as the char step runs it, once with the simulator's maximum step under 2 ps (REF_OPTIONS,
REF_TMAX), in the same edge window (the one in which the char step's point settled). A
reference that does not finish is listed, not counted. Delays and transitions are compared as
relative errors, supply energies per edge as absolute errors. The char step's own tables
must hold the first run's numbers exactly, so the comparison is of what lib/ holds.

`make char-accuracy` writes build/charref/result.json; reports/library.md reads it."""
from __future__ import annotations

import json
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import characterise, paths, sim, verilog
from .cell import load
from .run import StepError

# at most 2 ps: 1.9 ps, because with 2 ps the time points land on the ramps' corners (whole
# multiples of 2 ps) and ngspice stopped there with "timestep too small" (17 of the first 83
# runs)
REF_TMAX = "1.9p"
# the reference's integration: second-order gear at ngspice's default truncation tolerance
# (trtol 1) with the char step's reltol and charge tolerance; with the trapezoidal rule at a
# 2 ps step some runs stop with "timestep too small" at a ramp's corner
REF_OPTIONS = "method=gear trtol=1 reltol=1e-4 chgtol=1e-16"
CELLS = ("ufa_fa_n14t_2", "ufa_xor2_6t_1", "ufa_maj3_1", "ufa_fa_cmos28_1", "ufa_fa_16t_1",
         "ufa_cmp42_1", "ufa_fa_ss16t_1", "ufa_xnor2_1")
GRID = ((0, 0), (3, 3), (6, 6), (0, 6), (6, 0))       # (slew index, load index)


def points() -> list[tuple[str, str, str, int, int]]:
    """(cell, corner, related input, slew index, load index): at typ the first input, at slow
    the second, at fast the last, so that every cell has three of its inputs checked."""
    out = []
    for c in CELLS:
        ins = load(c).inputs
        for corner, pin in (("typ", ins[0]), ("slow", ins[1]), ("fast", ins[-1])):
            out += [(c, corner, pin, si, li) for si, li in GRID]
    return out


def compare(prod: dict, ref: dict, vdd: float) -> dict:
    """Worst errors of one grid point's measurements against its reference: delays and
    transitions relative (%), supply energy per edge absolute (fJ), each with where it is.
    Both must hold the same edges and outputs."""
    if set(prod) != set(ref):
        raise ValueError(f"the runs hold different edges: {sorted(set(prod) ^ set(ref))[:3]}")
    worst = {"delay_pct": (0.0, ""), "transition_pct": (0.0, ""), "energy_fJ": (0.0, "")}
    for key in sorted(prod, key=str):
        p, r = prod[key], ref[key]
        state, edge = key[0], key[1]
        where = f"{edge} when {'&'.join(n if v else '!' + n for n, v in state)}"
        if set(p["out"]) != set(r["out"]):
            raise ValueError(f"{where}: the runs measured different outputs")
        for o in sorted(p["out"]):
            for kind, name in (("delay", "delay_pct"), ("transition", "transition_pct")):
                e = abs(p["out"][o][kind] - r["out"][o][kind]) / abs(r["out"][o][kind]) * 100
                if e > worst[name][0]:
                    worst[name] = (e, f"{where} -> {o}")
        e = abs(p["energy"] - r["energy"]) * 1e15
        if e > worst["energy_fJ"][0]:
            worst["energy_fJ"] = (e, where)
    return {k: {"value": v, "at": w} for k, (v, w) in worst.items()}


def table_agrees(char: dict, pin: str, prod: dict, si: int, li: int) -> list[str]:
    """Where the char step's tables (char_<corner>.json) differ from this run of the same
    point: one line per entry (empty when they hold the same numbers)."""
    bad = []
    for a in char["arcs"]:
        if a["pin"] != pin:
            continue
        state = tuple(sorted((t.lstrip("!"), 0 if t.startswith("!") else 1)
                             for t in a["when"].split("&"))) if a["when"] else ()
        for edge in ("rise", "fall"):
            pt = next((v for k, v in prod.items() if tuple(sorted(k[0])) == state and k[1] == edge), None)
            if pt is None or a["output"] not in pt["out"]:
                bad.append(f"{pin} {edge} when {a['when']}: not in this run")
                continue
            out_rises = (a["sense"] == "positive_unate") == (edge == "rise")
            key = "rise" if out_rises else "fall"
            m = pt["out"][a["output"]]
            for table, got in ((f"cell_{key}", m["delay"]), (f"{key}_transition", m["transition"])):
                if abs(a[table][si][li] - got) > 1e-9 * abs(got):
                    bad.append(f"{pin} {edge} -> {a['output']} when {a['when']}: {table} "
                               f"{a[table][si][li]:.6g} in the char step, {got:.6g} here")
    return bad


def _setup(cell_name: str, corner_name: str, pin: str, workdir: Path):
    cell = load(cell_name)
    netlist = paths.cell_build(cell_name) / "extract" / f"{cell_name}.spice"
    char_json = paths.cell_build(cell_name) / "char" / f"char_{corner_name}.json"
    if not netlist.is_file() or not char_json.is_file():
        raise StepError(cell_name, "char-accuracy", "no extracted netlist or char result (run make lib)",
                        char_json)
    for d in ("prod", "ref"):
        (workdir / d).mkdir(parents=True, exist_ok=True)
    table = verilog.truth_table(cell, workdir / "truth", "char-accuracy")
    arcs = [a for a in characterise.arcs(cell, table) if a.pin == pin]
    leak = characterise.leakage(cell, netlist, sim.CORNERS[corner_name], workdir / "leak", "char-accuracy")
    return cell, netlist, char_json, arcs, table, leak


def run_prod(cell_name: str, corner_name: str, pin: str, si: int, li: int, workdir: Path) -> dict:
    """The point as the char step runs it (its retries included)."""
    cell, netlist, char_json, arcs, table, leak = _setup(cell_name, corner_name, pin, workdir)
    t0 = time.time()
    prod = characterise.characterise_pin(cell, netlist, sim.CORNERS[corner_name], pin, arcs,
                                         workdir / "prod", si, table, leak, "char-accuracy", loads=[li])
    return {"raw": prod, "seconds": round(time.time() - t0, 2),
            "table_differs": table_agrees(json.loads(char_json.read_text()), pin, prod, si, li)}


def run_ref(cell_name: str, corner_name: str, pin: str, si: int, li: int, workdir: Path,
            win: float) -> tuple[dict | None, str]:
    """The same deck and window with REF_OPTIONS and a REF_TMAX maximum step; (None, why)
    when the reference run did not finish."""
    cell, netlist, char_json, arcs, table, leak = _setup(cell_name, corner_name, pin, workdir)
    attempt = [characterise.EDGE_WINDOW_NS[corner_name] * 2 ** k
               for k in range(characterise.WINDOW_TRIES)].index(win)
    try:
        ref, failed = characterise._pin_run(cell, netlist, sim.CORNERS[corner_name], pin, arcs, workdir / "ref",
                                            si, [li], "char-accuracy", win, attempt, table, leak, REF_TMAX)
    except StepError as e:          # ngspice stopped, or printed no results
        stop = re.search(r"Timestep too small; time = ([-+0-9.eE]+)", _read(e.log))
        return None, (f"ngspice stopped at {float(stop.group(1)) * 1e9:.3f} ns: timestep too small"
                      if stop else e.msg)
    if failed:
        return None, f"{len(failed[li])} measurements failed, first {failed[li][0]}"
    return ref, ""


def _read(log: Path | None) -> str:
    return log.read_text(errors="replace") if log and log.is_file() else ""


def code_hash() -> str:
    from .flow import _code_hash
    return _code_hash(("characterise.py", "char.sp.j2", "charref.py"))


def run(jobs: int) -> Path:
    """Every point of points(), jobs at a time: first every point as the char step runs it,
    then every reference (the references run in a phase of their own because they set the
    characteriser's options, a module setting, while they run); build/charref/result.json."""
    out = paths.BUILD / "charref"
    pts = points()
    dirs = [out / f"{p[0]}_{p[1]}_{p[2]}_{p[3]}{p[4]}" for p in pts]
    t0 = time.time()
    print(f"[ufabench] char-accuracy: {len(pts)} grid points, each run as the char step runs it, "
          f"then with {REF_OPTIONS} and a {REF_TMAX} maximum step, {jobs} at a time", flush=True)
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        prods = list(ex.map(lambda a: run_prod(*a[0], a[1]), zip(pts, dirs)))
    print(f"[ufabench] char-accuracy: {len(pts)} points as the char step runs them, "
          f"{time.time() - t0:.0f} s", flush=True)
    saved = characterise.OPTIONS
    characterise.OPTIONS = REF_OPTIONS
    try:
        with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
            futs = [ex.submit(run_ref, *p, d, next(iter(pr["raw"].values()))["window_ns"])
                    for p, d, pr in zip(pts, dirs, prods)]
            refs = []
            for k, f in enumerate(futs):
                refs.append(f.result())
                print(f"[ufabench] char-accuracy: reference {k + 1}/{len(pts)} {' '.join(map(str, pts[k]))}"
                      + (f": did not finish ({refs[-1][1]})" if refs[-1][0] is None else ""), flush=True)
    finally:
        characterise.OPTIONS = saved
    rows, unfinished = [], []
    for p, pr, (ref, why) in zip(pts, prods, refs):
        name = f"{p[0]} {p[1]} {p[2]} slew {p[3]} load {p[4]}"
        if ref is None:
            unfinished.append(f"{name}: {why}")
            continue
        rows.append({"cell": p[0], "corner": p[1], "pin": p[2], "slew": p[3], "load": p[4],
                     "point": name, "errors": compare(pr["raw"], ref, sim.CORNERS[p[1]].vdd),
                     "table_differs": pr["table_differs"]})
    worst = {}
    for r in rows:
        for kind, e in r["errors"].items():
            if e["value"] >= worst.get(kind, {"value": -1})["value"]:
                worst[kind] = dict(e, point=r["point"])
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=paths.ROOT,
                            capture_output=True, text=True).stdout.strip()
    res = {"command": "make char-accuracy", "date": time.strftime("%Y-%m-%d"), "commit": commit,
           "cores": paths.cores(), "jobs": jobs, "seconds": round(time.time() - t0), "code": code_hash(),
           "reference": f"{REF_OPTIONS}, maximum step {REF_TMAX}", "worst": worst, "points": rows,
           "asked": len(pts), "unfinished": unfinished,
           "tables_differ": [f"{r['point']}: {d}" for r in rows for d in r["table_differs"]]}
    f = out / "result.json"
    paths.write_whole(f, json.dumps(res, indent=1, sort_keys=True))
    return f

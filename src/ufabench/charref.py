"""The characteriser's accuracy against reference runs with a 2 ps maximum time step.

A fixed list of grid points (POINTS: eight cells, typ, slow and fast, the grid's four corners
and its middle) is run twice with the characteriser's own deck (characterise._pin_run): once
as the char step runs it, once with the simulator's maximum step at 2 ps, the same edge window
(the one in which the char step's point settled). Delays and transitions are compared as
relative errors, supply energies per edge as absolute errors. The char step's own tables
must hold the first run's numbers exactly, so the comparison is of what lib/ holds.

`make char-accuracy` writes build/charref/result.json; reports/library.md reads it."""
from __future__ import annotations

import json
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import characterise, paths, sim, verilog
from .cell import load
from .run import StepError

REF_TMAX = "2p"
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
        where = f"{edge} when {dict(state)}"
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


def run_point(cell_name: str, corner_name: str, pin: str, si: int, li: int, workdir: Path) -> dict:
    cell = load(cell_name)
    corner = sim.CORNERS[corner_name]
    netlist = paths.cell_build(cell_name) / "extract" / f"{cell_name}.spice"
    char_json = paths.cell_build(cell_name) / "char" / f"char_{corner_name}.json"
    if not netlist.is_file() or not char_json.is_file():
        raise StepError(cell_name, "char-accuracy", "no extracted netlist or char result (run make lib)",
                        char_json)
    for d in ("prod", "ref"):
        (workdir / d).mkdir(parents=True, exist_ok=True)
    table = verilog.truth_table(cell, workdir / "truth", "char-accuracy")
    arcs = [a for a in characterise.arcs(cell, table) if a.pin == pin]
    t0 = time.time()
    prod = characterise.characterise_pin(cell, netlist, corner, pin, arcs, workdir / "prod", si,
                                         "char-accuracy", loads=[li])
    t1 = time.time()
    win = next(iter(prod.values()))["window_ns"]
    attempt = [characterise.EDGE_WINDOW_NS[corner_name] * 2 ** k for k in range(characterise.WINDOW_TRIES)].index(win)
    ref, failed = characterise._pin_run(cell, netlist, corner, pin, arcs, workdir / "ref", si, [li],
                                        "char-accuracy", win, attempt, REF_TMAX)
    if failed:
        raise StepError(cell_name, "char-accuracy", f"reference run: {failed[li][:3]} failed",
                        workdir / "ref")
    errs = compare(prod, ref, corner.vdd)
    return {"cell": cell_name, "corner": corner_name, "pin": pin, "slew": si, "load": li,
            "window_ns": win, "errors": errs, "seconds_char": round(t1 - t0, 2),
            "seconds_ref": round(time.time() - t1, 2),
            "table_differs": table_agrees(json.loads(char_json.read_text()), pin, prod, si, li)}


def code_hash() -> str:
    from .flow import _code_hash
    return _code_hash(("characterise.py", "char.sp.j2", "charref.py"))


def run(jobs: int) -> Path:
    """Every point of points(), jobs at a time; build/charref/result.json."""
    out = paths.BUILD / "charref"
    pts = points()
    t0 = time.time()
    print(f"[ufabench] char-accuracy: {len(pts)} grid points, each run as the char step runs it "
          f"and with a {REF_TMAX} maximum step, {jobs} at a time", flush=True)
    rows = []
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        futs = [ex.submit(run_point, *p, out / f"{p[0]}_{p[1]}_{p[2]}_{p[3]}{p[4]}") for p in pts]
        for k, f in enumerate(futs):
            rows.append(f.result())
            print(f"[ufabench] char-accuracy: {k + 1}/{len(pts)} {' '.join(map(str, pts[k]))}", flush=True)
    worst = {}
    for r in rows:
        for kind, e in r["errors"].items():
            if e["value"] >= worst.get(kind, {"value": -1})["value"]:
                worst[kind] = dict(e, point=f"{r['cell']} {r['corner']} {r['pin']} slew {r['slew']} load {r['load']}")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=paths.ROOT,
                            capture_output=True, text=True).stdout.strip()
    res = {"command": "make char-accuracy", "date": time.strftime("%Y-%m-%d"), "commit": commit,
           "cores": paths.cores(), "seconds": round(time.time() - t0), "code": code_hash(),
           "worst": worst, "points": rows,
           "tables_differ": [f"{r['cell']} {r['corner']}: {d}" for r in rows for d in r["table_differs"]]}
    f = out / "result.json"
    paths.write_whole(f, json.dumps(res, indent=1, sort_keys=True))
    return f

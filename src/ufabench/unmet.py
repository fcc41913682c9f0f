"""The one list of what is not met: every item of brief.yaml judged from this build's results.

`gather()` reads what this build produced (status files, lib/, block and tile results, the test
run's junit file, the stage times) into plain facts; each judge is a pure function
(item, facts) -> (met, measured); `unmet()` returns the items not met. An item whose result
is missing is not met: nothing counts as done without a result of this build."""
from __future__ import annotations

import json
import re
import xml.etree.ElementTree as ET
from pathlib import Path
from typing import Callable

import yaml

from . import paths

BRIEF = paths.ROOT / "brief.yaml"
JUNIT = "tests/junit.xml"                  # under build/: written by make test's pytest
STAGE_TIMES = "stage_times.txt"            # under build/: "<stage> <seconds>" lines (make test, .ci/run)
JUDGES: dict[str, Callable] = {}


class BriefError(RuntimeError):
    pass


def judge(name: str):
    def deco(fn):
        JUDGES[name] = fn
        return fn
    return deco


def load_brief(path: Path = BRIEF) -> list[dict]:
    if not path.is_file():
        raise BriefError(f"{path} is missing")
    try:
        items = yaml.safe_load(path.read_text())["items"]
    except (yaml.YAMLError, KeyError, TypeError) as e:
        raise BriefError(f"{path}: cannot read its items: {e}") from None
    seen = set()
    for it in items:
        if not isinstance(it, dict) or not {"id", "judge", "what"} <= set(it):
            raise BriefError(f"{path}: an item without id, judge or what: {it}")
        if it["judge"] not in JUDGES:
            raise BriefError(f"{path}: {it['id']}: no judge '{it['judge']}' (judges: {', '.join(JUDGES)})")
        if it["id"] in seen:
            raise BriefError(f"{path}: {it['id']} twice")
        seen.add(it["id"])
    return items


# ---------------------------------------------------------------------------- the judges

def _names(xs, limit: int = 4) -> str:
    xs = sorted(xs)
    return ", ".join(xs[:limit]) + (f" and {len(xs) - limit} more" if len(xs) > limit else "")


def _judged(cells: dict, name: str) -> str | None:
    """Why a cell has no admission verdict of this build (None: it has one)."""
    c = cells.get(name)
    if c is None:
        return f"{name} not in cells/"
    if not c["admit_ran"]:
        return f"{name}: {(c['refused'] or ['admission not judged in this build'])[0]}"
    return None


@judge("cell")
def judge_cell(item: dict, f: dict) -> tuple[bool, str]:
    """Drive 1 built and judged in this build: admitted, or rejected for function or swing
    alone (reported in reports/rejected.md). A topology whose drive 1 is admitted also needs
    its drive 2 admitted."""
    cells = f["cells"]
    d1, d2 = item["cell"] + "_1", item["cell"] + "_2"
    for d in (d1, d2):
        why = _judged(cells, d)
        if why:
            return False, why
        c = cells[d]
        if c["admitted"]:
            continue
        if d == d1 and c["refused"] and all(r.startswith("sim: fails") for r in c["refused"]):
            return True, f"{d1} rejected for {'; '.join(c['refused'])}; no drive 2 needed"
        return False, f"{d} refused: {'; '.join(c['refused'])}"
    return True, f"{d1} and {d2} admitted"


@judge("views")
def judge_views(item: dict, f: dict) -> tuple[bool, str]:
    """Every admitted cell has the view, and no cell that is not admitted has it in lib/."""
    admitted = set(f["admitted"])
    if not admitted:
        return False, "no cell admitted in this build"
    if item["view"] == "current":
        stale = f["lib"].get("stale")
        if stale is None:
            return False, "lib/ not readable"
        return (not stale), ("today's" if not stale else f"{len(stale)} stale: {stale[0]}")
    have = set(f["lib"].get(item["view"], []))
    missing, extra = admitted - have, have - admitted
    if item["view"] in ("cdl", "layout"):
        extra = set()                     # every cell has these, admitted or not
    if missing or extra:
        why = []
        if missing:
            why.append(f"missing for {_names(missing)}")
        if extra:
            why.append(f"present for cells not admitted: {_names(extra)}")
        return False, f"{len(admitted & have)} of {len(admitted)} admitted cells; " + "; ".join(why)
    return True, f"all {len(admitted)} admitted cells"


@judge("bench")
def judge_bench(item: dict, f: dict) -> tuple[bool, str]:
    b = f["bench"]
    part = item["part"]
    if part == "sizing":
        want = set(b["adders"])
        have = set(b["sized"] or [])
        miss = want - have
        return (not miss and bool(want)), (f"{len(want & have)} of {len(want)} admitted adders sized in this build"
                                           + (f"; missing {_names(miss)}" if miss else ""))
    if part == "kit":
        units = b["kit_units"]
        ok = [u for u, corners in units.items() if {"typ", "slow"} <= set(corners)]
        return (bool(ok) and len(ok) == len(units)), (f"{len(ok)} kit units benched at typ and slow in this build"
                                                      if units else "no kit units benched in this build")
    want = set(b["adders"]) if part == "rca" else set(b["benched"])
    have = {c for c, parts in b["results"].items() if part in parts}
    miss = want - have
    return (not miss and bool(want)), (f"{len(want & have)} of {len(want)} cells in this build"
                                       + (f"; missing {_names(miss)}" if miss else ""))


@judge("block")
def judge_block(item: dict, f: dict) -> tuple[bool, str]:
    b = f["blocks"].get(item["block"]) or {}
    if not b.get("source"):
        return False, f"no blocks/{item['block']}/"
    r = b.get("result")
    if r is None:
        return False, "not run in this build"
    if not b.get("current"):
        return False, "its result predates a change of its sources, the library or the code"
    missing = [k for k in ("flow", "drc", "lvs", "bounds", "sta", "sim") if k not in r]
    if missing:
        return False, f"no {', '.join(missing)} result"
    if r.get("failures"):
        return False, f"{len(r['failures'])} sign-off failures: {r['failures'][0]}"
    if item.get("every_cell"):
        unused = set(f["admitted"]) - set(r.get("ours", []))
        if unused:
            return False, f"signs off, but does not use {_names(unused)}"
    return True, "signs off"


@judge("tile")
def judge_tile(item: dict, f: dict) -> tuple[bool, str]:
    t = f["tile"]
    if t is None:
        return False, "no tile in this build"
    part = item["part"]
    if part == "drc":
        e = t.get("drc_errors")
        return e == 0, f"{e} DRC errors on the merged GDS" if e is not None else "no DRC result"
    if part == "rings":
        want = {c for c in f["admitted"] if c.endswith("_1") and "_fa_" in c}
        miss = want - set(t.get("rings", []))
        return (not miss and bool(want)), f"rings for {len(want) - len(miss)} of {len(want)} topologies"
    return bool(t.get(part)), f"{part}: {'present' if t.get(part) else 'missing'}"


@judge("every_cell")
def judge_every_cell(item: dict, f: dict) -> tuple[bool, str]:
    """The check ran in this build on every cell of cells/, with the verdict it needs."""
    check = item["check"]
    bad = []
    for c, d in sorted(f["cells"].items()):
        st = d["steps"].get(check)
        if not st or st["status"] != "ok" or not st["current"]:
            bad.append(f"{c} ({st['status'] if st else 'missing'}{'' if not st or st['current'] else ', out of date'})")
            continue
        data = st["data"]
        if check == "drc" and data.get("errors") != 0:
            bad.append(f"{c} ({data.get('errors')} errors)")
        elif check == "lvs" and data.get("match") is not True:
            bad.append(f"{c} (mismatch)")
        elif check == "sim" and not {"typ", "slow"} <= set(data.get("corners", {})):
            bad.append(f"{c} (not at typ and slow)")
        elif check == "kitxor" and data.get("copy") is not False:
            bad.append(f"{c} ({data.get('found')})")
    n = len(f["cells"])
    if not n:
        return False, "no cells"
    return (not bad), (f"all {n} cells" if not bad else f"{n - len(bad)} of {n} cells; not {_names(bad, 3)}")


@judge("array")
def judge_array(item: dict, f: dict) -> tuple[bool, str]:
    a = f["array"]
    if a is None:
        return False, "not run in this build"
    if a.get("status") != "ok":
        return False, f"{a.get('status')}: {a.get('message')}"
    missing = set(f["cells"]) - set(a.get("cells", []))
    if missing:
        return False, f"leaves out {_names(missing)}"
    return a.get("errors") == 0, f"{a.get('errors')} DRC errors, {a.get('instances')} instances"


def _cases(tests: dict[str, str], name: str) -> dict[str, str]:
    return {k: v for k, v in tests.items() if k == name or k.startswith(name + "[")}


@judge("tests")
def judge_tests(item: dict, f: dict) -> tuple[bool, str]:
    """Every named test ran in this build's test run and every case of it passed."""
    t = f["tests"]
    if t is None:
        return False, "the tests have not run in this build (no junit file)"
    bad = []
    for name in item["tests"]:
        cases = _cases(t, name)
        short = name.split("::")[-1]
        if not cases:
            bad.append(f"{short}: no such test")
        elif any(v != "passed" for v in cases.values()):
            n = sum(v != "passed" for v in cases.values())
            bad.append(f"{short}: {n} of {len(cases)} cases not passed")
    return (not bad), ("passed" if not bad else "; ".join(bad))


@judge("per_cell_tests")
def judge_per_cell_tests(item: dict, f: dict) -> tuple[bool, str]:
    """A test parametrised by cell passed for every cell of lib/ (and `also` tests passed)."""
    t = f["tests"]
    if t is None:
        return False, "the tests have not run in this build (no junit file)"
    cases = _cases(t, item["test"])
    done = {re.sub(r"^.*\[(.*)\]$", r"\1", k) for k, v in cases.items() if v == "passed"}
    want = set(f["lib"].get("liberty_typ", []))
    also = judge_tests({"tests": item.get("also", [])}, f)
    miss = want - done
    if not want:
        return False, "no cell in lib/"
    ok = not miss and also[0]
    return ok, (f"{len(want & done)} of {len(want)} library cells"
                + (f" (not {_names(miss)})" if miss else "") + ("" if also[0] else f"; {also[1]}"))


@judge("char_accuracy")
def judge_char_accuracy(item: dict, f: dict) -> tuple[bool, str]:
    """The characteriser against its references (make char-accuracy, build/charref): run on
    today's characteriser code, every reference finished, and each worst error (delay %,
    transition %, energy fJ) at or under its limit."""
    r = f.get("charref")
    if r is None:
        return False, "not run in this build (make char-accuracy)"
    if not r["current"]:
        return False, "the last make char-accuracy ran on other characteriser code"
    why = []
    if r["unfinished"]:
        why.append(f"{len(r['unfinished'])} of {r['asked']} references did not finish "
                   f"(first: {r['unfinished'][0]})")
    for kind, limit, unit in (("delay_pct", "max_delay_pct", "%"), ("transition_pct", "max_transition_pct", "%"),
                              ("energy_fJ", "max_energy_fJ", "fJ")):
        v = r["worst"][kind]["value"]
        if v > item[limit]:
            why.append(f"{kind.split('_')[0]} {v:.3g} {unit} (target <= {item[limit]} {unit}; "
                       f"{r['worst'][kind]['point']})")
    return not why, "; ".join(why) or "met"


@judge("power_check")
def judge_power_check(item: dict, f: dict) -> tuple[bool, str]:
    """The independent internal-power check (make power-check, build/powercheck): run in this
    build on today's lib/, netlists and code, over every cell of the typ Liberty at typ, slow
    and fast, each cell-corner within the limit; the measured value names each miss."""
    from .powercheck import CORNER_ORDER, misses
    p = f.get("powercheck")
    if p is None:
        return False, "not run in this build (make power-check)"
    if not p["current"]:
        return False, "the last make power-check read other Liberty files, netlists or code"
    off = misses(p["result"], sorted(f["lib"].get("liberty_typ", [])), CORNER_ORDER)
    return not off, "; ".join(off) or "met"


@judge("figure")
def judge_figure(item: dict, f: dict) -> tuple[bool, str]:
    """A measured figure at or under its limit (`max`), measured on `cores` cores if given."""
    v = f["figures"].get(item["figure"])
    unit = item.get("unit", "")
    if v is None:
        part = f["figures"].get(item["figure"] + "_partial")
        if part:
            total, done, of = part
            return False, (f"not measured in this build: {done} of {of} cells ran the step on today's "
                           f"code, {total:.0f} {unit} for them (target <= {item['max']} {unit} for all)")
        return False, f"not measured in this build (target <= {item['max']} {unit})"
    value, cores = (v if isinstance(v, tuple) else (v, None))
    if item.get("cores") and cores != item["cores"]:
        return False, f"{value:.0f} {unit} measured on {cores} cores, not {item['cores']}"
    return value <= item["max"], f"{value:.1f} {unit} (target <= {item['max']} {unit})"


def unmet(items: list[dict], facts: dict) -> list[tuple[dict, str]]:
    out = []
    for it in items:
        try:
            ok, measured = JUDGES[it["judge"]](it, facts)
        except (KeyError, TypeError, ValueError) as e:
            ok, measured = False, f"cannot judge: {e!r}"
        if not ok:
            out.append((it, measured))
    return out


def lines(rows: list[tuple[dict, str]]) -> list[str]:
    return [f"{it['id']}: {it['what']}: {measured}" for it, measured in rows]


# ---------------------------------------------------------------------------- this build's facts

def cpu_total(steps: list[dict | None]) -> float | None:
    """CPU seconds summed over steps that all ran in this build on today's sources (else None:
    a sum missing a cell, or mixing in an old run, is not the figure)."""
    if not steps or any(not st or st["status"] != "ok" or not st["current"] or st["cpu"] is None
                        for st in steps):
        return None
    return sum(st["cpu"] for st in steps)


def read_junit(path: Path) -> dict[str, str] | None:
    """tests/<file>.py::<name>[<param>] -> passed / failed / error / skipped."""
    if not path.is_file():
        return None
    out = {}
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as e:
        raise BriefError(f"{path}: cannot read the test results: {e}") from None
    for tc in root.iter("testcase"):
        mod = tc.get("classname", "")
        file = mod.replace(".", "/") + ".py"
        kind = "passed"
        for child in tc:
            if child.tag in ("failure", "error", "skipped"):
                kind = "failed" if child.tag == "failure" else child.tag
        out[f"{file}::{tc.get('name')}"] = kind
    return out


def read_stage_times(path: Path) -> dict[str, float]:
    out: dict[str, float] = {}
    if path.is_file():
        for line in path.read_text().splitlines():
            m = re.match(r"^(\S.*?)\s+([0-9.]+)$", line.strip())
            if not m:
                raise BriefError(f"{path}: cannot read the line '{line}'")
            out[m.group(1)] = float(m.group(2))
    return out


def stage_figures(times: dict[str, float], cores: int) -> dict[str, tuple[float, int]]:
    """The stages of .ci/run from its stage times (make test writes all but setup, which
    .ci/run adds): setup, cells, power and tests as they are, the blocks summed ("block <name>")."""
    out = {}
    for stage, key in (("setup", "stage_setup_seconds"), ("cells", "stage_cells_seconds"),
                       ("power", "stage_power_seconds"), ("tests", "tests_seconds")):
        if stage in times:
            out[key] = (times[stage], cores)
    blocks = [v for k, v in times.items() if k.startswith("block ")]
    if blocks:
        out["stage_blocks_seconds"] = (sum(blocks), cores)
    return out


def gather(items: list[dict], ci_seconds: float | None = None) -> dict:
    """The facts the judges read, from this build (ci_seconds: .ci/run's time so far)."""
    from . import admission, block, views
    from .cell import CellError, all_cells, load
    from .flow import fingerprint, read_status
    cells = {}
    for c in all_cells():
        try:
            cell = load(c)
        except CellError:
            cell = None
        steps = {}
        for s in ("layout", "access", "drc", "lvs", "extract", "sim", "kitxor", "admit", "char", "bench"):
            st = read_status(c, s)
            if st["status"] == "missing":
                continue
            cur = cell is not None and st.get("fingerprint") == fingerprint(cell, s)
            steps[s] = {"status": st["status"], "data": st.get("data", {}), "current": cur,
                        "cpu": st.get("cpu_seconds")}
        why = admission.refusal(c)
        cells[c] = {"steps": steps, "admitted": not why, "refused": why,
                    "admit_ran": not (why and why[0].startswith(admission.NOT_RUN))}
    admitted = sorted(c for c, d in cells.items() if d["admitted"])
    lib = _lib_facts(views)
    for view, step, ok in (("cdl", "lvs", lambda d: d.get("match") is True), ("layout", "layout", lambda d: True)):
        lib[view] = sorted(c for c, d in cells.items() if d["steps"].get(step, {}).get("current")
                           and d["steps"][step]["status"] == "ok" and ok(d["steps"][step]["data"]))
    adders = [c for c in admitted if c.startswith("ufa_fa_") and c.endswith("_1")]
    benched = sorted(c for c in cells if (c.startswith("ufa_fa_") and c.endswith("_1"))
                     or c in ("ufa_xor2_6t_1", "ufa_xnor2_1"))
    results = {}
    for c in benched:
        st = cells[c]["steps"].get("bench")
        if not st or st["status"] != "ok" or not st["current"]:
            continue
        d, parts = st["data"], set()
        if all(d.get("corners", {}).get(k, {}).get("patterns") is not None for k in ("typ", "slow")):
            parts.add("patterns")
        if all(d.get("rca", {}).get(k, {}).get("carry_ps") for k in ("typ", "slow")):
            parts.add("rca")
        if all(d.get(n, {}).get(k) for n in ("corners", "kpex", "schematic") for k in ("typ", "slow")):
            parts.add("netlists")
        results[c] = parts
    sizing = paths.BUILD / "sizing" / "sizing.json"
    kit = paths.BUILD / "kit" / "kitbench.json"
    bench = {"adders": adders, "benched": benched, "results": results,
             "sized": sorted(json.loads(sizing.read_text()).get("cells", {})) if sizing.is_file() else None,
             "kit_units": ({k: list(u.get("corners", {})) for k, u in json.loads(kit.read_text())["units"].items()}
                           if kit.is_file() else {})}
    blocks = {}
    for name in sorted({it["block"] for it in items if it["judge"] == "block"}):
        src = (block.source_dir(name) / "config.mk").is_file()
        r = block.read_result(name)
        cur = False
        if src and r is not None:
            try:
                cur = r.get("fingerprint") == block.fingerprint(name)
            except OSError:
                cur = False
        blocks[name] = {"source": src, "result": r, "current": cur}
    tile_f = paths.BUILD / "tile" / "result.json"
    arr_f = paths.BUILD / "array" / "status.json"
    times = read_stage_times(paths.BUILD / STAGE_TIMES)
    figures: dict = {}
    if ci_seconds is not None:
        figures["ci_seconds"] = (ci_seconds, paths.cores())
    figures.update(stage_figures(times, paths.cores()))
    libc = lib.get("liberty_typ", [])
    for step, key, over in (("layout", "layout_cpu", list(cells)), ("access", "access_cpu", list(cells)),
                            ("char", "lib_cpu", libc)):
        steps = [cells.get(c, {}).get("steps", {}).get(step) for c in over]
        total = cpu_total(steps)
        if total is not None:
            figures[key] = total
        else:
            done = [st for st in steps if cpu_total([st]) is not None]
            if done:
                figures[key + "_partial"] = (cpu_total(done), len(done), len(steps))
    charref_f = paths.BUILD / "charref" / "result.json"
    charref_r = None
    if charref_f.is_file():
        from . import charref
        r = json.loads(charref_f.read_text())
        charref_r = {"current": r.get("code") == charref.code_hash(), "asked": r["asked"],
                     "unfinished": r["unfinished"], "worst": r["worst"]}
    power_f = paths.BUILD / "powercheck" / "result.json"
    power_r = None
    if power_f.is_file():
        from . import powercheck
        r = json.loads(power_f.read_text())
        try:
            cur = r.get("inputs") == powercheck.inputs_hash(sorted(r.get("cells", {})), tuple(r.get("corners", ())))
        except OSError:
            cur = False
        power_r = {"current": cur, "result": r}
    chain = paths.BUILD / "chain" / "result.json"
    if chain.is_file():
        figures["chain_worst_pct"] = json.loads(chain.read_text()).get("worst_pct")
    return {"cells": cells, "admitted": admitted, "lib": lib, "bench": bench, "blocks": blocks,
            "tile": json.loads(tile_f.read_text()) if tile_f.is_file() else None,
            "array": json.loads(arr_f.read_text()) if arr_f.is_file() else None,
            "tests": read_junit(paths.BUILD / JUNIT), "figures": figures, "times": times,
            "charref": charref_r, "powercheck": power_r}


def _lib_facts(views) -> dict:
    """Which cells each view of lib/ and doc/ holds, and which cells' views are stale."""
    from .cell import LIBRARY
    from .liberty import CORNER_NAMES
    lib = views.LIB_DIR
    out: dict = {}
    for corner in views.CORNERS:
        f = lib / f"{LIBRARY}_{CORNER_NAMES[corner]}.lib"
        out[f"liberty_{corner}"] = (re.findall(r"^\s*cell \((\w+)\)", f.read_text(), re.M)
                                    if f.is_file() else [])
    lef = lib / f"{LIBRARY}.lef"
    out["lef"] = re.findall(r"^MACRO (\w+)", lef.read_text(), re.M) if lef.is_file() else []
    v = lib / f"{LIBRARY}.v"
    out["verilog"] = []
    if v.is_file():
        for m in re.finditer(r"^module (\w+)\b(.*?)^endmodule", v.read_text(), re.M | re.S):
            if "specify" in m.group(2) and "endspecify" in m.group(2):
                out["verilog"].append(m.group(1))
    doc = paths.ROOT / "doc" / "datasheets"
    out["datasheet"] = [p.stem for p in doc.glob("ufa_*.md")] if doc.is_dir() else []
    try:
        out["stale"] = views.stale()
    except (OSError, ValueError) as e:
        out["stale"] = None
        out["stale_error"] = str(e)
    return out

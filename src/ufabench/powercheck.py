"""Internal power checked by a deck of its own, and how smooth each power table is.

The check (`make power-check`, build/powercheck/result.json, read by reports/library.md and the
one list) reads the internal_power tables back from the Liberty files in lib/ and measures the
same entries with a deck that shares no template, window or measuring code with the
characteriser (characterise.py):
- one edge per run, from the DC operating point of the state before it (the characteriser
  steps through every state in one transient, each edge after the one before);
- the five grid points of GRID as five copies of the cell in one deck, each with its own supply,
  input source and loads, and a sixth copy held in the state after the edge, whose supply
  current is the leakage (the characteriser takes leakage from a separate operating point);
- the trapezoidal rule at reltol 1e-5 with ngspice's default truncation-error control and a
  maximum step of MAX_STEP (the characteriser: reltol 1e-4, trtol 0.5, its charge tolerance
  lowered, a 1 ns maximum step), a run of FIRST_NS after the input's slowest ramp and, for an edge
  with a point undecided in it, one of RUN_NS (the characteriser: a window per edge, doubled on
  demand);
- the supply current and the outputs written out and integrated here, by the trapezoidal rule
  over the simulator's own time points (the characteriser integrates in the circuit);
- which outputs toggle and which way, read off the waveforms (the characteriser takes them from
  the truth table).
What the two share is the definition of the quantity (characterise.internal_energy and
settle_rule): the supply's energy from the input's edge until the cell has settled, less the
new state's leakage over that interval and less the charge the supply put on the load of each
rising output, per output that toggles.

Starting from the DC state, the check sees the cell after an arbitrarily long hold; where an
entry depends on how long the state was held before the edge, the difference is that history,
and it is a miss like any other (ufa_fa_ss16t_1, fast, A rising when B&CI, at (0.0186 ns,
1 fF): 25.5 fJ from the characteriser's 12 ns window, 20.0 with 48 ns, 16.7 with 192 ns, 15.3
here; runs of 2026-12-20 on the extracted netlist of 2a948ca).

A point that has not settled SETTLE_MARGIN_NS before the end of the longer run is undecided, and
an undecided point is a miss, never a pass. An entry agrees when it is within
LIMIT_FJ + LIMIT_REL of the independent value (judge())."""
from __future__ import annotations

import json
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import paths, sim
from .characterise import LOADS_PF, SETTLE_CURRENT_A, SETTLE_FRACTION, SLEW_HI, SLEW_LO, SLEWS_NS
from .liberty import CORNER_NAMES, LIB
from .run import StepError

GRID = ((0, 0), (0, 6), (6, 0), (6, 6), (3, 3))     # (slew index, load index): corners and middle
# after the slowest input ramp; the characteriser's slowest settling seen so far was about 61 ns
# after the edge (ufa_cmp42_2, fast, X1 falling, in the make lib of db8109d), so fast and slow get
# 90 ns and typ 60 ns; a point still moving SETTLE_MARGIN_NS before the end is a miss, not a pass
RUN_NS = {"typ": 60.0, "slow": 90.0, "fast": 90.0}
# every edge is run first this long after the slowest ramp, and again for RUN_NS only when a point
# is undecided in it: from the DC state, the cells without SS16T's pass-gate XOR settled within
# 15 ns of the edge at every corner and the SS16T-based ones within 33 ns (make power-check on
# the lib/ of 2a948ca, 2026-12-20), so most edges need one short run
FIRST_NS = 20.0
SETTLE_MARGIN_NS = 5.0
T0_NS = 1.0                                         # the input's edge starts here
MAX_STEP = "100p"
# The trapezoidal rule, because the supply current is integrated here by the trapezoidal rule:
# under it that sum is the charge the simulator's own step put through the source; under
# second-order gear it is not, and the difference is a few per cent of the load's charge
# (ufa_maj3_2, typ, B rising when !A&CI, at (0.3294 ns, 0.0648 pF): gear at reltol 1e-3 gave
# 1.18 fJ, gear at reltol 1e-5 with a 100 ps step 7.03 fJ but 7.05 against 8.07 at (0.0186 ns,
# 0.3 pF); this setting 7.23 and 8.09; the trapezoidal rule at reltol 1e-5 with a 10 ps step
# and gear at reltol 1e-4 with a 10 ps step, 7.19-7.21 and 8.07-8.09, at four to five times
# the CPU). reltol 1e-5, not 1e-4: at 1e-4 ufa_fa_26t_2, fast, A falling when B&CI, at
# (0.3294 ns, 0.0648 pF) came out 51.2 fJ against 59.7-60.8 with a 10 ps step (runs of
# 2026-12-20 on the extracted netlists of 2a948ca).
OPTIONS = "method=trap reltol=1e-5"
LIMIT_FJ = 1.0        # absolute part of the limit, per entry
LIMIT_REL = 0.05      # relative part, of the independent value
TREND_FJ = 5.0        # smoothness: the largest-load entry off its row's trend by more than this


# ------------------------------------------------------------------ reading the Liberty

def _group(text: str, start: int) -> str:
    """The brace group that opens at or after start."""
    i = text.index("{", start)
    depth = 0
    for j in range(i, len(text)):
        depth += {"{": 1, "}": -1}.get(text[j], 0)
        if depth == 0:
            return text[i:j + 1]
    raise ValueError("unbalanced braces")


def power_tables(lib_text: str, cell: str) -> dict:
    """Every internal_power table of a cell: {(output, related pin, when, 'rise'|'fall'): 7x7
    rows in fJ}. ValueError when the cell is missing or a table cannot be read."""
    m = re.search(rf"\bcell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)", lib_text)
    if not m:
        raise ValueError(f"no cell {cell}")
    body = _group(lib_text, m.end())
    out = {}
    for p in re.finditer(r"\bpin\s*\(\s*\"?(\w+)\"?\s*\)", body):
        pbody = _group(body, p.end())
        if not re.search(r'direction\s*:\s*"?output', pbody):
            continue
        for ip in re.finditer(r"\binternal_power\s*\(\s*\)", pbody):
            g = _group(pbody, ip.end())
            rp = re.search(r'related_pin\s*:\s*"(\w+)"', g)
            wh = re.search(r'\bwhen\s*:\s*"([^"]*)"', g)
            if not rp:
                raise ValueError(f"{cell} pin {p.group(1)}: internal_power without related_pin")
            for k in re.finditer(r"\b(rise|fall)_power\s*\(", g):
                vals = re.search(r"values\s*\((.*?)\)\s*;", _group(g, k.end()), re.S)
                rows = re.findall(r'"([^"]*)"', vals.group(1)) if vals else []
                try:
                    table = [[float(x) * 1e3 for x in r.split(",")] for r in rows]
                except ValueError:
                    raise ValueError(f"{cell} {p.group(1)} {rp.group(1)} {k.group(1)}_power: "
                                     f"not a number in its values") from None
                if len(table) != len(SLEWS_NS) or any(len(r) != len(LOADS_PF) for r in table):
                    raise ValueError(f"{cell} {p.group(1)} {rp.group(1)} {k.group(1)}_power: not a "
                                     f"{len(SLEWS_NS)}x{len(LOADS_PF)} table")
                out[(p.group(1), rp.group(1), wh.group(1) if wh else "", k.group(1))] = table
    if not out:
        raise ValueError(f"{cell} has no internal_power table")
    return out


def state_of(when: str) -> dict[str, int]:
    return {t.lstrip("!"): 0 if t.startswith("!") else 1 for t in when.split("&") if t}


CORNER_ORDER = ("typ", "slow", "fast")


def selection(tables: dict, corner: str) -> list[tuple[str, str]]:
    """The fixed list of (related pin, when) checked for a cell at a corner: every related pin
    once, in the `when` at the first (typ), middle (slow) or last (fast) place of its sorted
    `when`s, so that the three corners together check up to three states of each pin."""
    k = CORNER_ORDER.index(corner)
    out = []
    for pin in sorted({key[1] for key in tables}):
        whens = sorted({key[2] for key in tables if key[1] == pin})
        out.append((pin, whens[k * (len(whens) - 1) // 2]))
    return out


# ------------------------------------------------------------------ the deck

DECK = """* {cell}: internal energy of {pin} {edge} when {when} at the {corner} corner, ufabench
* power check: five grid points as five copies from one DC operating point, and a copy held
* in the state after the edge (its supply current is the leakage)
.lib {models} {lib}
.temp {temp}
.include {netlist}
.option {options}
Vgnd vss 0 0
{body}
.control
set wr_singlescale
tran 1p {tstop:.6g}n 0 {max_step}
wrdata {data} {vectors}
echo UFA-POWERCHECK-DONE
.endc
.end
"""


def _ramp_ns(slew_ns: float) -> float:
    return slew_ns / (SLEW_HI - SLEW_LO)


def edge_deck(cell, netlist: Path, corner: sim.Corner, pin: str, state: dict[str, int], edge: str,
              data: str, run_ns: float) -> tuple[str, list[str], float]:
    """The deck's text, the vectors it writes and its stop time (ns): run_ns after the end of
    the slowest ramp."""
    vdd = corner.vdd
    ports = sim.subckt_ports(netlist, cell.name)
    v0, v1 = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    body = [f"Vs_{p} s_{p} 0 {state[p] * vdd:g}" for p in cell.inputs if p != pin]
    vectors = []
    for k, (si, li) in enumerate(GRID):
        conn = {"VDD": f"vdd{k}", "VSS": "vss", pin: f"in{k}"}
        conn.update({p: f"s_{p}" for p in cell.inputs if p != pin})
        conn.update({o: f"o{k}_{o}" for o in cell.outputs})
        ramp = _ramp_ns(SLEWS_NS[si])
        body += [f"Vdd{k} vdd{k} 0 {vdd:g}",
                 f"Vin{k} in{k} 0 PWL(0 {v0:g} {T0_NS:g}n {v0:g} {T0_NS + ramp:.6g}n {v1:g})",
                 f"X{k} {' '.join(conn[p] for p in ports)} {cell.name}"]
        body += [f"C{k}_{o} o{k}_{o} 0 {LOADS_PF[li] * 1e3:g}f" for o in cell.outputs]
        vectors += [f"i(Vdd{k})"] + [f"v(o{k}_{o})" for o in cell.outputs]
    conn = {"VDD": "vddl", "VSS": "vss", pin: "inl"}
    conn.update({p: f"s_{p}" for p in cell.inputs if p != pin})
    conn.update({o: f"ol_{o}" for o in cell.outputs})
    body += ["Vddl vddl 0 {:g}".format(vdd), f"Vinl inl 0 {v1:g}",
             f"Xl {' '.join(conn[p] for p in ports)} {cell.name}"]
    vectors.append("i(Vddl)")
    tstop = T0_NS + _ramp_ns(SLEWS_NS[-1]) + run_ns
    text = DECK.format(cell=cell.name, pin=pin, edge=edge, when=_when(state), corner=corner.name,
                       models=paths.pdk_root() / "libs.tech/ngspice/models/cornerMOSlv.lib",
                       lib=corner.lib, temp=corner.temp, netlist=netlist, options=OPTIONS,
                       body="\n".join(body), tstop=tstop, max_step=MAX_STEP, data=data,
                       vectors=" ".join(vectors))
    return text, vectors, tstop


def _when(state: dict[str, int]) -> str:
    return "&".join(p if v else f"!{p}" for p, v in state.items())


def edge_energy(t: list[float], i_dd: list[float], outs: dict[str, list[float]], i_leak: float,
                load_f: float, vdd: float, t0: float, ramp: float, t_end: float) -> dict:
    """One grid point's internal energy from its waveforms (seconds, amperes drawn, volts):
    {'fJ': per toggling output, 'outputs': {o: 'rise'|'fall'}, 'settle_ns'}. Each output's
    final level is the rail its last sample is nearest to; ValueError when a last sample is
    not within the settling band of a rail, when no output toggles, or when the cell settles
    later than SETTLE_MARGIN_NS before the run's end (undecided)."""
    band = SETTLE_FRACTION * vdd
    final, first = {}, {}
    j0 = next(j for j, x in enumerate(t) if x >= t0 - 1e-15)
    for o, v in outs.items():
        rail = vdd if v[-1] > vdd / 2 else 0.0
        if abs(v[-1] - rail) >= band:
            raise ValueError(f"{o} ends at {v[-1]:.4f} V, not within {band:.3g} V of a rail")
        final[o] = rail
        first[o] = vdd if v[j0] > vdd / 2 else 0.0
    toggling = {o: ("rise" if final[o] else "fall") for o in outs if final[o] != first[o]}
    if not toggling:
        raise ValueError("no output toggles")
    last_bad = None
    for j in range(j0, len(t)):
        dev = max(abs(v[j] - final[o]) for o, v in outs.items())
        if dev >= band or abs(i_dd[j] - i_leak) >= SETTLE_CURRENT_A:
            last_bad = j
    js = max(last_bad + 1 if last_bad is not None else j0,
             next(j for j, x in enumerate(t) if x >= t0 + ramp - 1e-15))
    if js >= len(t) or t[js] > t_end - SETTLE_MARGIN_NS * 1e-9:
        raise ValueError(f"not settled {(t_end - t0) * 1e9:.4g} ns after the edge")
    q = sum((t[j + 1] - t[j]) * (i_dd[j + 1] + i_dd[j]) / 2 for j in range(j0, js))
    e = q * vdd - i_leak * vdd * (t[js] - t[j0])
    for o, d in toggling.items():
        if d == "rise":
            e -= load_f * (outs[o][js] - outs[o][j0]) * vdd
    return {"fJ": e / len(toggling) * 1e15, "outputs": toggling, "settle_ns": (t[js] - t[j0]) * 1e9}


def run_edge(cell, netlist: Path, corner: sim.Corner, pin: str, state: dict[str, int], edge: str,
             workdir: Path, step: str = "power-check") -> dict:
    """Every GRID point of one edge: {(si, li): edge_energy(...)}, from a run of FIRST_NS after
    the slowest ramp, or, when a point is undecided in it, from a second run of RUN_NS. StepError
    (naming cell, step and log) when a run fails or a point is undecided in the longer run."""
    workdir.mkdir(parents=True, exist_ok=True)
    tag = f"pc_{corner.name}_{pin}_{edge}_{''.join(str(state[p]) for p in sorted(state))}"
    where = f"{corner.name} {pin} {edge} when {_when(state)}"
    for run_ns, name in ((FIRST_NS, tag), (RUN_NS[corner.name], f"{tag}_long")):
        text, vectors, tstop = edge_deck(cell, netlist, corner, pin, state, edge, f"{name}.dat", run_ns)
        (workdir / f"{name}.sp").write_text(text)
        log = workdir / f"{name}.log"
        out = sim.ngspice(f"{name}.sp", workdir, cell.name, step)
        if "UFA-POWERCHECK-DONE" not in out:
            raise StepError(cell.name, step, f"{where}: ngspice did not finish", log)
        try:
            t, cols = sim.read_wrdata(workdir / f"{name}.dat", vectors, tstop * 1e-9)
        except (ValueError, OSError) as e:
            raise StepError(cell.name, step, f"{where}: {e}", log) from None
        (workdir / f"{name}.dat").unlink()
        try:
            return _grid_energies(cell, corner, t, cols, tstop)
        except ValueError as e:
            undecided = e                  # in the short run: the long one decides
    raise StepError(cell.name, step, f"{where} {undecided}", log)


def _grid_energies(cell, corner: sim.Corner, t: list[float], cols: dict, tstop: float) -> dict:
    """edge_energy of every GRID point of one run; ValueError naming the first undecided point."""
    i_leak = -cols["i(Vddl)"][0]
    res = {}
    for k, (si, li) in enumerate(GRID):
        try:
            res[(si, li)] = edge_energy(
                t, [-x for x in cols[f"i(Vdd{k})"]], {o: cols[f"v(o{k}_{o})"] for o in cell.outputs},
                i_leak, LOADS_PF[li] * 1e-12, corner.vdd, T0_NS * 1e-9, _ramp_ns(SLEWS_NS[si]) * 1e-9,
                tstop * 1e-9)
        except ValueError as e:
            raise ValueError(f"(slew {si}, load {li}): {e}") from None
    return res


# ------------------------------------------------------------------ judging

def judge(table_fJ: float, measured_fJ: float) -> tuple[bool, float, float]:
    """(agrees, difference fJ, limit fJ): the table entry within LIMIT_FJ + LIMIT_REL of the
    independent value."""
    diff = table_fJ - measured_fJ
    limit = LIMIT_FJ + LIMIT_REL * abs(measured_fJ)
    return abs(diff) <= limit, diff, limit


def compare(cell: str, corner: str, tables: dict, pin: str, when: str, edge: str, got: dict) -> list[dict]:
    """One row per toggling output and grid point of one measured edge: the table entry, the
    independent value and the verdict. An output the deck saw toggle with no table in the
    Liberty, or a table for an output that did not toggle, is a row that fails."""
    rows = []
    for (si, li), g in sorted(got.items()):
        wanted = {o for (o, p, w, _k) in tables if p == pin and w == when}
        for o in sorted(wanted | set(g["outputs"])):
            where = {"cell": cell, "corner": corner, "arc": f"{pin} {edge} -> {o} when {when}",
                     "slew": si, "load": li}
            if o not in g["outputs"]:
                rows.append({**where, "ok": False, "why": f"{o} has a table but did not toggle"})
                continue
            key = (o, pin, when, g["outputs"][o])
            if key not in tables:
                rows.append({**where, "ok": False, "why": f"{o} toggled {g['outputs'][o]}s; no such table"})
                continue
            ok, diff, limit = judge(tables[key][si][li], g["fJ"])
            rows.append({**where, "ok": ok, "table_fJ": round(tables[key][si][li], 4),
                         "measured_fJ": round(g["fJ"], 4), "diff_fJ": round(diff, 4),
                         "limit_fJ": round(limit, 4), "settle_ns": round(g["settle_ns"], 3)})
    return rows


def trend(tables: dict, threshold: float = TREND_FJ) -> dict:
    """Smoothness of a cell's power tables: per row, the largest-load entry against the line
    through the two loads before it, extrapolated. {'rows', 'off' (rows off by more than
    threshold fJ), 'worst': (fJ off, where)}."""
    n = off = 0
    worst = (0.0, "")
    L = LOADS_PF
    for (o, p, w, kind), table in sorted(tables.items()):
        for si, r in enumerate(table):
            ext = r[-2] + (r[-2] - r[-3]) / (L[-2] - L[-3]) * (L[-1] - L[-2])
            d = r[-1] - ext
            n += 1
            off += abs(d) > threshold
            if abs(d) > abs(worst[0]):
                worst = (d, f"{kind}_power {p} -> {o} when {w}, slew {si}: "
                            f"{r[-3]:.2f}, {r[-2]:.2f}, {r[-1]:.2f} fJ")
    return {"rows": n, "off": off, "worst": worst}


# ------------------------------------------------------------------ the whole check

def lib_file(corner: str, folder: Path | None = None) -> Path:
    return (folder or paths.ROOT / "lib") / f"{LIB}_{CORNER_NAMES[corner]}.lib"


def cells_in(lib_text: str) -> list[str]:
    return sorted(re.findall(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", lib_text, re.M))


def measure_cell(cell_name: str, corner: str, tables: dict, workdir: Path) -> dict:
    """The independent runs of one cell at one corner: {(pin, when, edge): run_edge(...)} for
    the selected (pin, when)s of its tables."""
    from .cell import load
    cell = load(cell_name)
    netlist = paths.cell_build(cell_name) / "extract" / f"{cell_name}.spice"
    if not netlist.is_file():
        raise StepError(cell_name, "power-check", "no extracted netlist (run make build)", netlist)
    return {(pin, when, edge): run_edge(cell, netlist, sim.CORNERS[corner], pin, state_of(when), edge, workdir)
            for pin, when in selection(tables, corner) for edge in ("rise", "fall")}


def read_tables(cell_name: str, corner: str, lib_text: str) -> dict:
    try:
        return power_tables(lib_text, cell_name)
    except ValueError as e:
        raise StepError(cell_name, "power-check", f"{corner}: {e}", lib_file(corner)) from None


def judge_cell(cell_name: str, corner: str, tables: dict, measured: dict) -> dict:
    """Rows (compare()) of every measured edge against a cell's tables, and their smoothness."""
    rows = []
    for (pin, when, edge), got in sorted(measured.items()):
        rows += compare(cell_name, corner, tables, pin, when, edge, got)
    return {"rows": rows, "trend": trend(tables)}


def check_cell(cell_name: str, corner: str, lib_text: str, workdir: Path) -> dict:
    """The selected edges of one cell at one corner, measured and judged against lib_text."""
    tables = read_tables(cell_name, corner, lib_text)
    return judge_cell(cell_name, corner, tables, measure_cell(cell_name, corner, tables, workdir))


def inputs_hash(cells: list[str], corners=CORNER_ORDER) -> str:
    """What a result was made from: this module and the characteriser (the quantity's
    definition), the Liberty files and the cells' extracted netlists."""
    import hashlib
    h = hashlib.sha256()
    for f in [paths.ROOT / "src/ufabench/powercheck.py", paths.ROOT / "src/ufabench/characterise.py"] + \
            [lib_file(k) for k in corners] + \
            [paths.cell_build(c) / "extract" / f"{c}.spice" for c in sorted(cells)]:
        h.update(str(f.name).encode())
        h.update(f.read_bytes() if f.is_file() else b"<missing>")
    return h.hexdigest()


def run(jobs: int, cells: list[str] | None = None, corners=CORNER_ORDER) -> Path:
    """Every cell of lib/ (or the given ones) at every corner, jobs cell-corners at a time;
    build/powercheck/result.json. A cell-corner that cannot be checked is recorded as such
    (a miss), and the others still run."""
    out = paths.BUILD / "powercheck"
    t0 = time.time()
    texts = {}
    for k in corners:
        if not lib_file(k).is_file():
            raise StepError(LIB, "power-check", f"no {lib_file(k).name} (make lib writes it)", lib_file(k))
        texts[k] = lib_file(k).read_text()
    todo = [(c, k) for k in corners for c in (cells or cells_in(texts[k]))]
    if not todo:
        raise StepError(LIB, "power-check", "no cell to check in the Liberty files", lib_file(corners[0]))
    print(f"[ufabench] power-check: {len(todo)} cell-corners, {len(GRID)} grid points per edge, "
          f"{jobs} at a time", flush=True)

    def one(item):
        c, k = item
        try:
            r = check_cell(c, k, texts[k], out / c / k)
        except StepError as e:
            r = {"error": str(e)}
        print(f"[ufabench] power-check: {c} {k}: " + (r["error"] if "error" in r else
              f"{sum(not x['ok'] for x in r['rows'])} of {len(r['rows'])} entries off"), flush=True)
        return r

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        results = list(ex.map(one, todo))
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=paths.ROOT,
                            capture_output=True, text=True).stdout.strip()
    res = {"command": "make power-check", "date": time.strftime("%Y-%m-%d"), "commit": commit,
           "cores": paths.cores(), "jobs": jobs, "seconds": round(time.time() - t0),
           "limit": {"fJ": LIMIT_FJ, "rel": LIMIT_REL}, "trend_fJ": TREND_FJ,
           "inputs": inputs_hash(sorted({c for c, _ in todo}), corners), "corners": list(corners),
           "cells": {}}
    for (c, k), r in zip(todo, results):
        res["cells"].setdefault(c, {})[k] = r
    f = out / "result.json"
    paths.write_whole(f, json.dumps(res, indent=1, sort_keys=True))
    return f


# ------------------------------------------------------------------ reading a result

def worst_row(rows: list[dict]) -> dict | None:
    """The row furthest past (or nearest to) its limit: the largest |difference| / limit; a row
    with no measurement (an output that toggled without a table, or the reverse) comes first."""
    best = None
    for r in rows:
        score = float("inf") if "diff_fJ" not in r else abs(r["diff_fJ"]) / r["limit_fJ"]
        if best is None or score > best[0]:
            best = (score, r)
    return best[1] if best else None


def describe(r: dict) -> str:
    where = f"{r['arc']}, slew {r['slew']}, load {r['load']}"
    if "diff_fJ" not in r:
        return f"{where}: {r['why']}"
    return (f"{where}: table {r['table_fJ']:.3f} fJ, independent {r['measured_fJ']:.3f} fJ, "
            f"{r['diff_fJ']:+.3f} fJ against a limit of {r['limit_fJ']:.3f}")


def misses(res: dict, cells: list[str], corners=CORNER_ORDER) -> list[str]:
    """One line per cell and corner that is not checked and within the limit: not run, could not
    be checked (with why), or entries off (how many, and the worst)."""
    out = []
    for c in cells:
        for k in corners:
            r = res.get("cells", {}).get(c, {}).get(k)
            if r is None:
                out.append(f"{c} {k}: not checked")
            elif "error" in r:
                out.append(f"{c} {k}: could not be checked: {r['error']}")
            elif not r["rows"]:
                out.append(f"{c} {k}: no entry checked")
            else:
                bad = [x for x in r["rows"] if not x["ok"]]
                if bad:
                    out.append(f"{c} {k}: {len(bad)} of {len(r['rows'])} entries off, worst "
                               f"{describe(worst_row(bad))}")
    return out

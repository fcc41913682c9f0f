"""ngspice on a cell's netlist: corners, the input walk, and the function/swing check.

Every input is driven through two cascaded inverters (the same transistor-level driver for
every cell) and every output carries 10 fF. The walk visits every ordered pair of input
vectors (an Euler circuit of the complete graph on 2^n vectors: 56 transitions for three
inputs), so every vector and every transition is seen; each output is read at the end of
each step, when it has settled, and compared with the Verilog model."""
from __future__ import annotations

import contextlib
import fcntl
import math
import random
import re
import threading
import time
from dataclasses import dataclass
from pathlib import Path

from . import paths
from .magic import TEMPLATES
from .run import StepError, tool

SWING = 0.10          # settled high >= 90 % VDD, settled low <= 10 % VDD
STEP_NS = 10.0        # time per vector: slow pass-gate cells need several ns to settle
SETTLE_MV = 10.0      # a sample is settled when it moved less than this over the last ns
EDGE_PS = 20.0        # source edge before the driver inverters
LOAD_FF = 10.0


@dataclass(frozen=True)
class Corner:
    name: str
    lib: str
    vdd: float
    temp: float


CORNERS = {
    "typ": Corner("typ", "mos_tt", 1.20, 25.0),
    "slow": Corner("slow", "mos_ss", 1.08, 125.0),
    "fast": Corner("fast", "mos_ff", 1.32, -40.0),
}


def walk(n: int) -> list[int]:
    """Vectors (as integers) such that consecutive pairs cover every ordered pair i != j."""
    nodes = 2 ** n
    out_edges = {v: [w for w in range(nodes) if w != v] for v in range(nodes)}
    stack, path = [0], []
    while stack:
        v = stack[-1]
        if out_edges[v]:
            stack.append(out_edges[v].pop(0))
        else:
            path.append(stack.pop())
    return path[::-1]


def schematic_netlist(cdl_text: str) -> str:
    """The hand-written CDL as an ngspice netlist: the kit's devices are subcircuits, so
    every M-card becomes an X-card."""
    return re.sub(r"^M", "XM", cdl_text, flags=re.M)


def subckt_ports(netlist: Path, name: str) -> list[str]:
    text = netlist.read_text()
    # join continuation lines of the .subckt card
    text = re.sub(r"\n\+", " ", text)
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.M | re.I)
    if not m:
        raise ValueError(f"no .subckt {name} in {netlist}")
    return [p for p in m.group(1).split() if "=" not in p]


def spiceinit(workdir: Path) -> None:
    """The kit's .spiceinit (loads the PSP OSDI models), one thread per ngspice run so that
    runs go in parallel. Written by rename and only when missing or different, so a run
    already reading it in the same folder never sees it half-written."""
    text = (paths.pdk_root() / "libs.tech/ngspice/.spiceinit").read_text() + "\nset num_threads=1\n"
    dst = workdir / ".spiceinit"
    if dst.is_file() and dst.read_text() == text:
        return
    paths.write_whole(dst, text)


_local: dict[int, threading.BoundedSemaphore] = {}
_local_lock = threading.Lock()


@contextlib.contextmanager
def ngspice_slot():
    """Hold one of jobs() machine-wide simulator slots (flock on build/.ngspice-slots/N), so
    cells and steps running in parallel never start more simulators than there are cores."""
    n = paths.jobs()
    with _local_lock:
        sem = _local.setdefault(n, threading.BoundedSemaphore(n))
    d = paths.BUILD / ".ngspice-slots"
    d.mkdir(parents=True, exist_ok=True)
    with sem:
        while True:
            for k in range(n):
                f = open(d / f"slot{k}", "a")
                try:
                    fcntl.flock(f, fcntl.LOCK_EX | fcntl.LOCK_NB)
                except BlockingIOError:
                    f.close()
                    continue
                try:
                    yield k
                finally:
                    fcntl.flock(f, fcntl.LOCK_UN)
                    f.close()
                return
            time.sleep(0.1 + random.random() * 0.1)


def ngspice(deck: str, workdir: Path, cell: str, step: str, timeout: int = 3600) -> str:
    """ngspice -b on a deck in workdir (log beside it, as <deck>.log) in a simulator slot."""
    spiceinit(workdir)
    log = workdir / (Path(deck).stem + ".log")
    with ngspice_slot():
        return tool([paths.tool("ngspice"), "-b", deck], log, workdir, cell, step, timeout=timeout)


def pwl(seq: list[int], bit: int, n: int, vdd: float) -> str:
    pts = []
    level = lambda v: vdd if (v >> (n - 1 - bit)) & 1 else 0.0  # noqa: E731
    prev = level(seq[0])
    pts.append((0.0, prev))
    for k, v in enumerate(seq[1:], 1):
        lv = level(v)
        if lv != prev:
            t = k * STEP_NS * 1e-9
            pts += [(t, prev), (t + EDGE_PS * 1e-12, lv)]
            prev = lv
    return " ".join(f"{t:.6e} {v:g}" for t, v in pts)


def deck(cell, netlist: Path, corner: Corner, sources: dict[str, str], tstop_ns: float, out: Path,
         title: str, load_ff: float = LOAD_FF, tmax: str = "100p") -> str:
    ports = subckt_ports(netlist, cell.name)
    conn = {"VDD": "vddc", "VSS": "vss"}
    return TEMPLATES.get_template("harness.sp.j2").render(
        cell=cell, corner=corner, netlist=netlist, ports=[conn.get(p, p) for p in ports],
        models=paths.pdk_root() / "libs.tech/ngspice/models/cornerMOSlv.lib",
        sources=[(p, sources[p]) for p in cell.inputs], title=title,
        load=f"{load_ff:g}", tstop=f"{tstop_ns:g}n", tmax=tmax, outfile=out.name)


@dataclass
class Traces:
    t: list[float]
    v: dict[str, list[float]]
    i_cell: list[float]     # current into the cell's supply source (negative when drawn)
    i_drv: list[float]


def simulate(cell, netlist: Path, corner: Corner, sources: dict[str, str], tstop_ns: float,
             workdir: Path, tag: str, step: str, load_ff: float = LOAD_FF, tmax: str = "100p",
             keep_waves: bool = True) -> Traces:
    """One ngspice run of the cell in its harness (drivers, loads, separate supplies). Safe in
    parallel threads; keep_waves=False drops the waveform file once read (deck and log stay)."""
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        subckt_ports(netlist, cell.name)
    except (OSError, ValueError) as e:
        raise StepError(cell.name, step, f"netlist: {e}") from None
    out = workdir / f"{tag}.dat"
    out.unlink(missing_ok=True)                 # only this run's waveforms are read
    sp = workdir / f"{tag}.sp"
    sp.write_text(deck(cell, netlist, corner, sources, tstop_ns, out, tag, load_ff, tmax))
    log = workdir / f"{tag}.log"
    text = ngspice(sp.name, workdir, cell.name, step)
    if "UFA-SIM-DONE" not in text or not out.is_file():
        raise StepError(cell.name, step, f"ngspice did not finish {tag}", log)
    names = cell.outputs + cell.inputs + ["_icell", "_idrv"]
    try:
        t, v = read_wrdata(out, names, tstop_ns * 1e-9)
    except ValueError as e:
        raise StepError(cell.name, step, str(e), log) from None
    if not keep_waves:
        out.unlink()
    return Traces(t, {k: v[k] for k in cell.outputs + cell.inputs}, v["_icell"], v["_idrv"])


def read_wrdata(path: Path, names: list[str], tstop: float | None = None
                ) -> tuple[list[float], dict[str, list[float]]]:
    """The columns ngspice's wrdata wrote (wr_singlescale: time, then one column per name).
    Every line must be a row of finite numbers, one per column, in rising time, and with
    `tstop` (s) the rows must reach it; ValueError names the first line that is not."""
    rows = []
    for no, line in enumerate(path.read_text().splitlines(), 1):
        parts = line.split()
        if not parts:
            continue
        try:
            row = [float(x) for x in parts]
        except ValueError:
            raise ValueError(f"{path.name} line {no}: cannot read '{line.strip()[:80]}'") from None
        if len(row) != 1 + len(names) or not all(math.isfinite(x) for x in row):
            raise ValueError(f"{path.name} line {no}: not {1 + len(names)} finite numbers "
                             f"(time, {', '.join(names)})")
        if rows and row[0] < rows[-1][0]:
            raise ValueError(f"{path.name} line {no}: time goes back")
        rows.append(row)
    if not rows:
        raise ValueError(f"{path.name} holds no data")
    if tstop is not None and rows[-1][0] < tstop * (1 - 1e-9):
        raise ValueError(f"{path.name} ends at {rows[-1][0]:.4g} s, before the end of the run "
                         f"({tstop:.4g} s)")
    t = [r[0] for r in rows]
    cols = {nm: [r[1 + i] for r in rows] for i, nm in enumerate(names)}
    return t, cols


def sample(t: list[float], v: list[float], at: float) -> float:
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= at:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return v[lo]
    return v[lo] + (v[hi] - v[lo]) * (at - t[lo]) / (t[hi] - t[lo])


def run_walk(cell, netlist: Path, corner: Corner, table: dict, workdir: Path, step: str = "sim") -> dict:
    """Simulate the walk at one corner and judge every settled output."""
    n = len(cell.inputs)
    seq = walk(n)
    sources = {p: pwl(seq, i, n, corner.vdd) for i, p in enumerate(cell.inputs)}
    tr = simulate(cell, netlist, corner, sources, len(seq) * STEP_NS, workdir, f"walk_{corner.name}", step)
    t, v = tr.t, tr.v
    hi_min = {o: None for o in cell.outputs}
    lo_max = {o: None for o in cell.outputs}
    wrong, weak, moving = [], [], []
    for k, vec in enumerate(seq):
        at = (k + 0.95) * STEP_NS * 1e-9
        bits = tuple((vec >> (n - 1 - i)) & 1 for i in range(n))
        came = "start" if k == 0 else format(seq[k - 1], f"0{n}b")
        for o in cell.outputs:
            lvl = sample(t, v[o], at)
            want = table[bits][o]
            where = dict(step=k, came_from=came, vector="".join(map(str, bits)), output=o,
                         want=want, mV=round(lvl * 1000, 1))
            drift = abs(lvl - sample(t, v[o], at - 1e-9)) * 1000
            if drift > SETTLE_MV:
                moving.append(dict(where, drift_mV=round(drift, 1)))
            if (lvl > corner.vdd / 2) != bool(want):
                wrong.append(where)
            if want:
                hi_min[o] = lvl if hi_min[o] is None else min(hi_min[o], lvl)
                if lvl < (1 - SWING) * corner.vdd:
                    weak.append(dict(where, threshold_mV=round((1 - SWING) * corner.vdd * 1000, 1)))
            else:
                lo_max[o] = lvl if lo_max[o] is None else max(lo_max[o], lvl)
                if lvl > SWING * corner.vdd:
                    weak.append(dict(where, threshold_mV=round(SWING * corner.vdd * 1000, 1)))
    return {
        "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp, "steps": len(seq),
        "transitions": len(seq) - 1, "function": not wrong and not moving, "swing": not weak,
        "settled": not moving, "n_moving": len(moving), "moving": moving[:20],
        "worst_high_mV": {o: round(x * 1000, 1) for o, x in hi_min.items() if x is not None},
        "worst_low_mV": {o: round(x * 1000, 1) for o, x in lo_max.items() if x is not None},
        "wrong": wrong[:20], "weak": sorted(weak, key=lambda w: abs(w["mV"] - w["threshold_mV"]),
                                            reverse=True)[:20],
        "n_wrong": len(wrong), "n_weak": len(weak),
    }

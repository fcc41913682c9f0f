"""The reference paper's bench on a cell's netlist: 27 square-wave patterns and the walk over
every ordered transition, delay 50 % to 50 % (worst over every input-to-output transition),
average power from the cell's own supply, PDP = worst delay x average power, and
maximum frequency = 1 / worst delay (as the paper's Table 2 does). Also the 4-bit
ripple-carry cascade of a full adder, and the supply and load sweeps.

The simulations of one bench run in parallel threads; every ngspice run takes one of the
machine-wide simulator slots (sim.ngspice_slot), so the cells the flow benches in parallel
never run more simulators than there are cores, one thread each."""
from __future__ import annotations

import itertools
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import paths, sim, verilog
from .run import StepError
from .sim import Corner, Traces

FREQ_MHZ = 100.0        # f of the paper; the patterns use f, f/2 and f/4
DIVIDERS = (1, 2, 4)


@dataclass
class Step:
    start_ns: float     # inputs change here
    end_ns: float


def square(div: int, periods_slow: int, vdd: float) -> tuple[str, list[float]]:
    """PWL of a square wave at f/div starting low, and its edge times (ns)."""
    half = 1e3 / FREQ_MHZ / 2 * div            # ns
    total = 1e3 / FREQ_MHZ * max(DIVIDERS) * periods_slow
    pts, edges = [(0.0, 0.0)], []
    level, t = 0.0, half
    while t < total - 1e-9:
        new = vdd - level
        pts += [(t, level), (t + sim.EDGE_PS * 1e-3, new)]
        edges.append(t)
        level = new
        t += half
    return " ".join(f"{a * 1e-9:.6e} {b:g}" for a, b in pts), edges


def crossings(t: list[float], v: list[float], level: float) -> list[tuple[float, int]]:
    """Times (s) where v crosses level, with direction +1 rising / -1 falling."""
    out = []
    for i in range(1, len(t)):
        a, b = v[i - 1] - level, v[i] - level
        if (a < 0) != (b < 0) and a != b:
            out.append((t[i - 1] + (t[i] - t[i - 1]) * (-a) / (b - a), 1 if b > a else -1))
    return out


@dataclass
class Unit:
    """What the harness needs of a circuit under test: a subcircuit name, its inputs (each
    gets a driver) and outputs (each gets the load). Cells, the ripple-carry cascade and the
    kit composites are all benched through this."""
    name: str
    inputs: list[str]
    outputs: list[str]
    function: dict[str, str] = field(default_factory=dict)
    description: str = ""


BENCH_TMAX = "20p"       # finer than the walk's: delays are read from these waveforms


def measure(cell, tr: Traces, steps: list[Step], vdd: float, table: dict, skip_first: int = 1) -> dict:
    """Delays of every output transition from the last input transition before it, the
    average power of the cell and of the drivers over the measured steps, and every settled
    output checked against the truth table (a wrong output is a function failure, not a
    delay)."""
    half = vdd / 2
    wrong = []
    for k, st in enumerate(steps):
        if k < skip_first:
            continue
        at = st.end_ns * 1e-9 - 0.02e-9
        bits = tuple(int(sim.sample(tr.t, tr.v[p], at) > half) for p in cell.inputs)
        for o in cell.outputs:
            if int(sim.sample(tr.t, tr.v[o], at) > half) != table[bits][o]:
                wrong.append(f"{o} at {''.join(map(str, bits))}")
    ins = {p: crossings(tr.t, tr.v[p], half) for p in cell.inputs}
    outs = {o: crossings(tr.t, tr.v[o], half) for o in cell.outputs}
    arcs = []
    late = []
    for k, st in enumerate(steps):
        if k < skip_first:
            continue
        t0, t1 = st.start_ns * 1e-9, st.end_ns * 1e-9
        lin = [(tc, p, d) for p, cs in ins.items() for tc, d in cs if t0 <= tc < t1]
        if not lin:
            continue
        for o, cs in outs.items():
            c = [(tc, d) for tc, d in cs if t0 <= tc < t1]
            if not c:
                continue
            before = sim.sample(tr.t, tr.v[o], t0) > half
            after = sim.sample(tr.t, tr.v[o], t1 - 0.02e-9) > half
            if before == after:
                continue                     # a glitch, not a transition
            tc, d = c[-1]
            src = [x for x in lin if x[0] <= tc]
            if not src:
                late.append(o)
                continue
            ti, p, di = max(src)
            arcs.append({"delay_ps": round((tc - ti) * 1e12, 2), "input": p,
                         "input_dir": "rise" if di > 0 else "fall", "output": o,
                         "output_dir": "rise" if d > 0 else "fall", "step": k})
    m0 = steps[skip_first].start_ns * 1e-9 if len(steps) > skip_first else tr.t[0]
    m1 = steps[-1].end_ns * 1e-9
    p_cell = _avg_power(tr.t, tr.i_cell, vdd, m0, m1)
    p_drv = _avg_power(tr.t, tr.i_drv, vdd, m0, m1)
    worst = max(arcs, key=lambda a: a["delay_ps"]) if arcs else None
    by_arc: dict[str, float] = {}
    for a in arcs:
        key = f"{a['input']}->{a['output']}"
        by_arc[key] = max(by_arc.get(key, 0.0), a["delay_ps"])
    return {"arcs": len(arcs), "worst": worst, "power_uW": round(p_cell * 1e6, 4),
            "driver_power_uW": round(p_drv * 1e6, 4), "unsettled": late, "wrong": wrong,
            "by_arc": by_arc}


def _avg_power(t, i, vdd, t0, t1) -> float:
    acc = 0.0
    for k in range(1, len(t)):
        a, b = max(t[k - 1], t0), min(t[k], t1)
        if b <= a:
            continue
        acc += (-(i[k - 1] + i[k]) / 2) * (b - a)
    return vdd * acc / (t1 - t0)


def patterns(cell) -> list[tuple[int, ...]]:
    """The paper's 27 patterns: every assignment of f, f/2, f/4 to the three inputs."""
    return list(itertools.product(DIVIDERS, repeat=len(cell.inputs)))


def run_pattern(cell, netlist: Path, corner: Corner, divs: tuple[int, ...], workdir: Path,
                load_ff: float, table: dict, step: str = "bench") -> dict:
    periods = 2
    sources, edges = {}, set()
    for p, dv in zip(cell.inputs, divs):
        sources[p], e = square(dv, periods, corner.vdd)
        edges.update(round(x, 6) for x in e)
    total = 1e3 / FREQ_MHZ * max(DIVIDERS) * periods
    bounds = [0.0] + sorted(edges) + [total]
    steps = [Step(a, b) for a, b in zip(bounds, bounds[1:])]
    tag = f"pat_{corner.name}_{''.join(map(str, divs))}"
    tr = sim.simulate(cell, netlist, corner, sources, total, workdir, tag, step, load_ff, BENCH_TMAX,
                     keep_waves=False)
    # the first slow period settles the circuit; measure the second
    first = next(i for i, s in enumerate(steps) if s.start_ns >= total / periods - 1e-9)
    r = measure(cell, tr, steps, corner.vdd, table, skip_first=first)
    r["pattern"] = "".join(map(str, divs))
    return r


def run_walk(cell, netlist: Path, corner: Corner, workdir: Path, load_ff: float, table: dict,
             step: str = "bench") -> dict:
    n = len(cell.inputs)
    seq = sim.walk(n)
    sources = {p: sim.pwl(seq, i, n, corner.vdd) for i, p in enumerate(cell.inputs)}
    tstop = len(seq) * sim.STEP_NS
    tr = sim.simulate(cell, netlist, corner, sources, tstop, workdir, f"walkbench_{corner.name}",
                      step, load_ff, BENCH_TMAX, keep_waves=False)
    steps = [Step(k * sim.STEP_NS, (k + 1) * sim.STEP_NS) for k in range(len(seq))]
    r = measure(cell, tr, steps, corner.vdd, table, skip_first=1)
    r["pattern"] = "walk"
    return r


def bench(cell, netlist: Path, corner: Corner, workdir: Path, load_ff: float = sim.LOAD_FF,
          step: str = "bench", table: dict | None = None) -> dict:
    """27 patterns and the walk at one corner: average power over the 27 patterns, worst
    delay over both sets, PDP and maximum frequency. The runs go in parallel threads."""
    if table is None:
        table = verilog.truth_table(cell, workdir, step)
    jobs = [lambda d=d: run_pattern(cell, netlist, corner, d, workdir, load_ff, table, step)
            for d in patterns(cell)]
    jobs.append(lambda: run_walk(cell, netlist, corner, workdir, load_ff, table, step))
    with ThreadPoolExecutor(max_workers=len(jobs)) as ex:
        done = [f.result() for f in [ex.submit(j) for j in jobs]]
    pats, w = done[:-1], done[-1]
    wrong = [f"{r['pattern']}: {x}" for r in pats + [w] for x in r["wrong"]]
    every = [r for r in pats + [w] if r["worst"]]
    worst = max(every, key=lambda r: r["worst"]["delay_ps"]) if every else None
    power = sum(r["power_uW"] for r in pats) / len(pats)
    drv = sum(r["driver_power_uW"] for r in pats) / len(pats)
    by_arc: dict[str, float] = {}
    for r in pats + [w]:
        for k, v in r["by_arc"].items():
            by_arc[k] = max(by_arc.get(k, 0.0), v)
    out = {"corner": corner.name, "vdd": corner.vdd, "temp": corner.temp, "load_fF": load_ff,
           "freq_MHz": FREQ_MHZ, "power_uW": round(power, 4), "driver_power_uW": round(drv, 4),
           "patterns": [{k: r[k] for k in ("pattern", "power_uW", "arcs")} | {
               "worst_ps": r["worst"]["delay_ps"] if r["worst"] else None} for r in pats],
           "walk_worst_ps": w["worst"]["delay_ps"] if w["worst"] else None,
           "walk": walk_summary(w, corner, load_ff),
           "worst_by_arc_ps": dict(sorted(by_arc.items())),
           "unsettled": sorted({o for r in pats + [w] for o in r["unsettled"]}),
           "function": not wrong, "wrong": wrong[:10], "n_wrong": len(wrong)}
    if wrong:
        return out          # no delay for a cell that computes the wrong thing
    if worst:
        d = worst["worst"]
        # the paper counts its input inverters in the power; a pass-transistor cell charges
        # its loads through its inputs, from the drivers' supply, so both PDPs are kept
        out.update(delay_ps=d["delay_ps"], arc=f"{d['input']} {d['input_dir']} -> {d['output']} {d['output_dir']}",
                   arc_from=worst["pattern"], pdp_fJ=round(d["delay_ps"] * power * 1e-3, 3),
                   pdp_total_fJ=round(d["delay_ps"] * (power + drv) * 1e-3, 3),
                   fmax_GHz=round(1e3 / d["delay_ps"], 3))
    return out


# ---------------------------------------------------------------- sweeps
# A sweep point is the walk alone (every ordered input transition, 10 ns each): its worst
# delay, its average power and their product. The 27 patterns are four times the simulation
# time of the walk; at 8 sweep points an adder they would take make bench past its budget.


def walk_summary(w: dict, corner: Corner, load_ff: float) -> dict:
    out = {"corner": corner.name, "vdd": corner.vdd, "load_fF": load_ff, "power_uW": w["power_uW"],
           "driver_power_uW": w["driver_power_uW"], "function": not w["wrong"], "n_wrong": len(w["wrong"])}
    if w["worst"] and not w["wrong"]:
        d = w["worst"]
        out.update(delay_ps=d["delay_ps"],
                   arc=f"{d['input']} {d['input_dir']} -> {d['output']} {d['output_dir']}",
                   pdp_fJ=round(d["delay_ps"] * w["power_uW"] * 1e-3, 3),
                   pdp_total_fJ=round(d["delay_ps"] * (w["power_uW"] + w["driver_power_uW"]) * 1e-3, 3))
    return out


def sweep_point(cell, netlist: Path, corner: Corner, workdir: Path, load_ff: float = sim.LOAD_FF,
                step: str = "bench", table: dict | None = None) -> dict:
    if table is None:
        table = verilog.truth_table(cell, workdir, step)
    return walk_summary(run_walk(cell, netlist, corner, workdir, load_ff, table, step), corner, load_ff)


SUPPLIES = (1.0, 1.08, 1.16, 1.2, 1.24, 1.32)     # V, at typ models and temperature
LOADS = (5.0, 10.0, 20.0, 40.0)                   # fF, at typ


def supply_corner(vdd: float) -> Corner:
    """The typ corner (mos_tt, 25 C) at another supply."""
    base = sim.CORNERS["typ"]
    if abs(vdd - base.vdd) < 1e-9:
        return base
    return Corner(f"typ_{vdd:.2f}V".replace(".", "p"), base.lib, vdd, base.temp)


# ---------------------------------------------------------------- 4-bit ripple-carry cascade

RCA_BITS = 4


def rca_unit(cell) -> Unit:
    ins = ["CI"] + [f"{x}{i}" for i in range(RCA_BITS) for x in ("A", "B")]
    outs = [f"S{i}" for i in range(RCA_BITS)] + ["CO"]
    return Unit(f"rca{RCA_BITS}_{cell.name}", ins, outs,
                description=f"{RCA_BITS}-bit ripple-carry cascade of {cell.name}")


def rca_netlist(cell, netlist: Path, path: Path) -> Path:
    """A subcircuit of RCA_BITS copies of the cell, carry out to carry in; the cell's own
    netlist is included as it is."""
    unit = rca_unit(cell)
    ports = sim.subckt_ports(netlist, cell.name)
    need = {"A", "B", "CI", "S", "CO", "VDD", "VSS"}
    if set(ports) != need:
        raise StepError(cell.name, "bench", f"cascade needs ports {sorted(need)}, netlist has {ports}")
    lines = [f"* {unit.description}, generated by ufabench", f".include {netlist}",
             f".subckt {unit.name} {' '.join(unit.inputs + unit.outputs)} VDD VSS"]
    for i in range(RCA_BITS):
        conn = {"A": f"A{i}", "B": f"B{i}", "CI": "CI" if i == 0 else f"c{i}",
                "S": f"S{i}", "CO": "CO" if i == RCA_BITS - 1 else f"c{i + 1}",
                "VDD": "VDD", "VSS": "VSS"}
        lines.append(f"Xfa{i} {' '.join(conn[p] for p in ports)} {cell.name}")
    lines += [".ends", ""]
    # the typ and slow cascades run at once on this one file (a CI run once read it empty)
    paths.write_whole(path, "\n".join(lines))
    return path


def rca_table(unit: Unit) -> dict:
    """A + B + CI, the reference for every settled output of the cascade."""
    n = len(unit.inputs)
    table = {}
    for bits in itertools.product((0, 1), repeat=n):
        v = dict(zip(unit.inputs, bits))
        a = sum(v[f"A{i}"] << i for i in range(RCA_BITS))
        b = sum(v[f"B{i}"] << i for i in range(RCA_BITS))
        total = a + b + v["CI"]
        row = {f"S{i}": (total >> i) & 1 for i in range(RCA_BITS)}
        row["CO"] = (total >> RCA_BITS) & 1
        table[bits] = row
    return table


def rca_sequence(unit: Unit) -> list[int]:
    """Input vectors (first input the most significant bit) that ripple the carry through
    every stage in both directions. Bits 1..3 propagate (A_i != B_i) in each of their 8
    configurations (Gray order); in each, bit 0 (A0, B0, CI) goes round both ways over the
    six vectors with one or two ones, so every single-input change that flips bit 0's
    carry is applied: four CI changes (two rising, two falling carries) per configuration."""
    ring = [(1, 0, 0), (1, 1, 0), (0, 1, 0), (0, 1, 1), (0, 0, 1), (1, 0, 1)]   # (A0, B0, CI)
    cycle = ring + ring[:1] + ring[::-1][:-1] + ring[:1]     # forward then backward, 13 vectors
    seq = []
    for g in range(2 ** (RCA_BITS - 1)):
        gray = g ^ (g >> 1)
        upper = {}
        for i in range(1, RCA_BITS):
            a = (gray >> (i - 1)) & 1
            upper[f"A{i}"], upper[f"B{i}"] = a, 1 - a
        for a0, b0, ci in cycle:
            v = dict(upper, A0=a0, B0=b0, CI=ci)
            bits = [v[p] for p in unit.inputs]
            x = int("".join(map(str, bits)), 2)
            if not seq or seq[-1] != x:
                seq.append(x)
    return seq


def run_rca(cell, netlist: Path, corner: Corner, workdir: Path, load_ff: float = sim.LOAD_FF,
            step: str = "bench") -> dict:
    """The cascade with the bench's drivers on every input and the load on every sum and
    the final carry: worst carry-chain delay (CI -> CO), worst sum delay (any input to any
    S), average power over the sequence, PDP = worst delay x average power."""
    unit = rca_unit(cell)
    workdir.mkdir(parents=True, exist_ok=True)
    net = rca_netlist(cell, netlist, workdir / f"{unit.name}.spice")
    seq = rca_sequence(unit)
    n = len(unit.inputs)
    sources = {p: sim.pwl(seq, i, n, corner.vdd) for i, p in enumerate(unit.inputs)}
    tstop = len(seq) * sim.STEP_NS
    tr = sim.simulate(unit, net, corner, sources, tstop, workdir, f"rca_{corner.name}", step, load_ff,
                     BENCH_TMAX, keep_waves=False)
    steps = [Step(k * sim.STEP_NS, (k + 1) * sim.STEP_NS) for k in range(len(seq))]
    table = rca_table(unit)
    r = measure(unit, tr, steps, corner.vdd, table, skip_first=1)
    out = {"corner": corner.name, "vdd": corner.vdd, "load_fF": load_ff, "vectors": len(seq),
           "arcs": r["arcs"], "power_uW": r["power_uW"], "driver_power_uW": r["driver_power_uW"],
           "function": not r["wrong"], "wrong": r["wrong"][:10], "n_wrong": len(r["wrong"]),
           "worst_by_arc_ps": dict(sorted(r["by_arc"].items()))}
    if r["wrong"] or not r["worst"]:
        return out
    carry = r["by_arc"].get("CI->CO")
    sums = [v for k, v in r["by_arc"].items() if k.split("->")[1].startswith("S")]
    d = r["worst"]
    out.update(carry_ps=carry, sum_ps=max(sums) if sums else None, delay_ps=d["delay_ps"],
               arc=f"{d['input']} {d['input_dir']} -> {d['output']} {d['output_dir']}",
               pdp_fJ=round(d["delay_ps"] * r["power_uW"] * 1e-3, 3),
               pdp_total_fJ=round(d["delay_ps"] * (r["power_uW"] + r["driver_power_uW"]) * 1e-3, 3))
    return out

"""NLDM characterisation of a cell on its extracted netlist, in the kit Liberty's terms.

Arcs are found from the truth table, not declared: an input is related to an output in every
state of the other inputs where toggling it toggles the output, and the sense in that state
is positive or negative. Each arc is measured on the kit's own 7x7 grid (input transition
20-80 % by output load), delay 50 % to 50 %, output transition 20-80 %. One ngspice run per
related input, input transition and corner holds one copy of the cell and runs one transient
per output load (set by `alter` in between, so each grid point has time steps of its own and
the models are read once per run); in each, the other inputs step through the sensitising
states, and the related input rises and falls once in each.

Per grid point and edge the run also measures the energy drawn from the cell's supply, from the
input's edge until the cell has settled (settle_rule(): every output within SETTLE_FRACTION of
VDD of its final level and the supply current within SETTLE_CURRENT_A of the new state's
leakage), and the charge drawn from the input source; characterise() turns these into internal
energy (the supply's energy less the leakage over the same interval and less the charge the
supply put on the loads of rising outputs) and pin capacitance. Leakage is a DC operating point
per input state, run first, so that the deck knows each state's leakage."""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass
from pathlib import Path

from . import paths, sim
from .magic import TEMPLATES
from .run import StepError

# The kit's TIMING_DELAY_7x7ds1 template (sg13g2_stdcell_*.lib): transition ns, load pF.
SLEWS_NS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS_PF = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
SLEW_LO, SLEW_HI = 0.2, 0.8          # the kit's slew thresholds
EDGE_WINDOW_NS = {"typ": 14.0, "fast": 12.0, "slow": 22.0}   # per related-input edge
# after the other inputs change, as long as an edge window: the cell must have settled
# (SETTLE_*) before the related input moves, and again by the end of each edge's window (both
# checked). A load point in which it has not is run again with the window doubled, up to
# WINDOW_TRIES times (one run of every input of ten cells at the slowest input transition,
# 2026-12-18: ufa_fa_ss16t_1 at 0.18 and 0.3 pF needed 28 ns at typ, 44 at slow and 24 at
# fast; 16T, 26T, CMOS28, New-14T, XOR, XNOR and MAJ3 settled within these windows). Four
# tries, not three: in the make lib of 2e17b75, ufa_cmp42_2 at fast (X1 falling when
# !CI&!X2&X3&X4, 0.0186 ns, 1 fF) still drew 1.2 uA above leakage 48 ns after the edge; with
# a 96 ns window it settled at 61 ns.
WINDOW_TRIES = 4
STEP_EDGE_PS = 20.0                  # edges of the other inputs' steps
# When an edge's energy stops being counted: the cell has settled once every output is within
# SETTLE_FRACTION of VDD of its final level and the supply current is within SETTLE_CURRENT_A of
# the new state's leakage, and stays so to the end of the window. 1 uA, not less: after an edge
# the SS16T-based cells draw a tail that falls as 1/t while an output creeps to the rail
# (ufa_cmp42_1, X2 rising when !CI&!X1&X3&X4, typ, 0.3 pF, one 5 us ngspice run from the DC
# state on 2026-12-18: 1.3 uA at 20 ns, 0.2 uA at 50 ns, 0.016 uA at 1 us, 94 fJ drawn from
# 20 ns to 5 us; the cell's leakage averages 1.3 nA); a tighter current would need windows of
# microseconds.
SETTLE_FRACTION = 0.01
SETTLE_CURRENT_A = 1e-6
# The supply current the rule reads is the charge's rate, never the simulator's instantaneous
# current: under the trapezoidal rule the current through VDD rings from step to step after an
# edge without dying away (ufa_fa_cmos28_2, fast, A rising when !B&!CI, 0.108 pF: +1.009 and
# -1.002 uA on alternate 1 ns steps 10 to 48 ns after the edge, in the make lib of 2c4470c),
# while the integrated charge grows by 3.3 fC per ns. Where the cell must have settled (just
# before an edge, at the end of its window) the rate is taken over the AVERAGE_NS before.
AVERAGE_NS = 1.0
# Time-step control: ngspice's own truncation-error control, tight, by the trapezoidal rule
# (whose error constant, 1/12, is about a third of second-order gear's 2/9, so it takes
# longer steps for the same error),
# with its charge tolerance lowered from 10 fC to 0.1 fC (the default let the error on a node
# of a few fF go unchecked: a pass-gate output at 1 fF tracking a slow input came out 7 %
# early) and no small maximum step (1 ns, for the quiet stretches). Accuracy against 2 ps
# maximum-step references: charref.py and reports/library.md.
OPTIONS = "method=trap trtol=0.5 reltol=1e-4 chgtol=1e-16"
TSTEP, TMAX = "50p", "1n"


@dataclass(frozen=True)
class Arc:
    pin: str                    # related input
    output: str
    state: tuple[tuple[str, int], ...]   # the other inputs' values
    sense: str                  # positive_unate / negative_unate

    @property
    def when(self) -> str:
        return "&".join(p if v else f"!{p}" for p, v in self.state)

    @property
    def sdf_cond(self) -> str:
        return " && ".join(f"{p} == 1'b{v}" for p, v in self.state)


def arcs(cell, table: dict) -> list[Arc]:
    """Every sensitised (input, output, state of the other inputs), with its sense."""
    out = []
    ins = cell.inputs
    for i, pin in enumerate(ins):
        others = [p for p in ins if p != pin]
        for vals in itertools.product((0, 1), repeat=len(others)):
            st = dict(zip(others, vals))
            lo = tuple(st.get(p, 0) if p != pin else 0 for p in ins)
            hi = tuple(st.get(p, 0) if p != pin else 1 for p in ins)
            for o in cell.outputs:
                a, b = table[lo][o], table[hi][o]
                if a != b:
                    out.append(Arc(pin, o, tuple(zip(others, vals)),
                                   "positive_unate" if b > a else "negative_unate"))
    return out


def _ramp(slew_ns: float) -> float:
    """Full 0-100 % ramp time (ns) of an ideal source with this 20-80 % transition."""
    return slew_ns / (SLEW_HI - SLEW_LO)


def settle_rule() -> str:
    """The settling rule in words, for reports and messages."""
    return (f"every output within {SETTLE_FRACTION * 100:g} % of VDD of its final level and the supply "
            f"current within {SETTLE_CURRENT_A * 1e6:g} uA of the new state's leakage")


def unsettled(pin_arcs: list[Arc], res: dict, vdd: float) -> str | None:
    """The first edge at which the cell had not settled (settle_rule) when the related input
    moved, or was not settled at the end of its window; None when every edge settled. The
    deck's indicators are in units of their limits: output deviation / (SETTLE_FRACTION * VDD)
    and current excess / SETTLE_CURRENT_A."""
    for (state, edge, si, li), pt in res.items():
        when = "&".join(p if v else f"!{p}" for p, v in state)
        pin = pin_arcs[0].pin if pin_arcs else "?"
        for at, (dv, di) in (("when the input moved", pt["settle_before"]),
                             (f"at the end of the {pt['window_ns']:g} ns window", pt["settle_after"])):
            if dv >= 1 or di >= 1:
                outs = ", ".join(f"{o} {m['final' if 'end' in at else 'start']:.4f} V"
                                 for o, m in sorted(pt["out"].items()))
                return (f"{pin} {edge} when {when} (slew {si}, load {li}): not settled {at} "
                        f"(outputs {dv * SETTLE_FRACTION * 100:.3g} % of VDD from their levels, supply "
                        f"{di * SETTLE_CURRENT_A * 1e6:.3g} uA from leakage; {outs})")
    return None


def expected_levels(cell, pin: str, table: dict, state, v: int) -> dict:
    """Each output's level (0/1) with the other inputs in `state` and the related input at v."""
    st = dict(state)
    return table[tuple(v if p == pin else st[p] for p in cell.inputs)]


def characterise_pin(cell, netlist: Path, corner: sim.Corner, pin: str, pin_arcs: list[Arc],
                     workdir: Path, si: int, table: dict, leak: dict[str, float], step: str = "char",
                     loads: list[int] | None = None, tmax: str = TMAX) -> dict:
    """Every load (or the given load indices) for one related input at one input transition.
    table: the truth table (the outputs' final levels); leak: leakage() of the same corner.
    A load point in which some output did not switch, or the cell did not settle before an
    edge or by the end of its window (settle_rule), is run again with its edge window
    doubled, up to WINDOW_TRIES runs in all. tmax: the simulator's maximum time step (the
    reference runs of charref.py use a small one)."""
    win = EDGE_WINDOW_NS[corner.name]
    todo = list(range(len(LOADS_PF))) if loads is None else list(loads)
    res: dict = {}
    for k in range(WINDOW_TRIES):
        got, failed = _pin_run(cell, netlist, corner, pin, pin_arcs, workdir, si, todo, step, win, k,
                               table, leak, tmax)
        bad = {}
        for li in todo:
            pts = {key: pt for key, pt in got.items() if key[3] == li}
            if li in failed:
                bad[li] = (f"{len(failed[li])} measurements failed (first {failed[li][0]}: an output "
                           f"did not switch in the {win:g} ns window)")
            else:
                why = unsettled(pin_arcs, pts, corner.vdd)
                if why:
                    bad[li] = why
                else:
                    res.update(pts)
        if not bad:
            return res
        todo = sorted(bad)
        win *= 2
    raise StepError(cell.name, step, f"{corner.name}: {bad[todo[0]]}",
                    workdir / f"{_tag(corner, pin, si, WINDOW_TRIES - 1)}.log")


def _tag(corner, pin: str, si: int, attempt: int) -> str:
    return f"char_{corner.name}_{pin}_{si}" + (f"_w{attempt + 1}" if attempt else "")


def _pwl(pts: list[tuple[float, float]], fmt: str = "g") -> str:
    return " ".join(f"{a:.6g}n {b:{fmt}}" for a, b in pts)


def _pin_run(cell, netlist: Path, corner: sim.Corner, pin: str, pin_arcs: list[Arc], workdir: Path,
             si: int, loads: list[int], step: str, win: float, attempt: int, table: dict,
             leak: dict[str, float], tmax: str = TMAX):
    """One ngspice run holding one copy of the cell, for one related input at one input
    transition: for each load index in `loads`, one transient in which the other inputs step
    through the sensitising states and the related input rises then falls in each, every edge
    given win ns. The loads are set by `alter` between transients, so each load point has
    time steps of its own and the models are read once per run. Returns raw measurements
    keyed by (state, edge, slew index, load index), and the failed measurements per load."""
    vdd = corner.vdd
    half = vdd / 2
    others = [p for p in cell.inputs if p != pin]
    states = sorted({a.state for a in pin_arcs})
    settle = win
    seg = settle + 2 * win
    # other inputs: a step at the start of each segment
    levels = {}
    for p in others:
        pts, prev = [], None
        for s, state in enumerate(states):
            v = dict(state)[p] * vdd
            t = s * seg
            if prev is None:
                pts.append((0.0, v))
            elif v != prev:
                pts += [(t, prev), (t + STEP_EDGE_PS * 1e-3, v)]
            prev = v
        levels[p] = _pwl(pts)
    ramp = _ramp(SLEWS_NS[si])
    step_ns = STEP_EDGE_PS * 1e-3
    pts = [(0.0, 0.0)]
    for s in range(len(states)):
        tr = s * seg + settle
        tf = tr + win
        pts += [(tr, 0.0), (tr + ramp, vdd), (tf, vdd), (tf + ramp, 0.0)]
    levels[pin] = _pwl(pts)
    # what the cell settles to: each output's level and the supply's leakage current (uA) in
    # every state, as sources that move with the inputs (the same corners, so no new time
    # points), for the settling indicators of char.sp.j2
    def track(value) -> list[tuple[float, float]]:
        pts = [(0.0, value(states[0], 0))]
        for s, state in enumerate(states):
            moves = ([] if s == 0 else [(s * seg, step_ns, 0)]) + \
                [(s * seg + settle, ramp, 1), (s * seg + settle + win, ramp, 0)]
            for t, dt, v in moves:
                new = value(state, v)
                if new != pts[-1][1]:
                    pts += [(t, pts[-1][1]), (t + dt, new)]
        return pts

    def bits(state, v):
        st = dict(state)
        return "".join(str(v if p == pin else st[p]) for p in cell.inputs)

    expected = [(o, _pwl(track(lambda st, v, o=o: expected_levels(cell, pin, table, st, v)[o] * vdd)))
                for o in cell.outputs]
    leak_ua = _pwl(track(lambda st, v: leak[bits(st, v)] / vdd * 1e6), ".6g")
    meas_by_load = {}
    optional = set()
    for li in loads:
        meas = []
        for s in range(len(states)):
            for edge, t_edge in (("rise", s * seg + settle), ("fall", s * seg + settle + win)):
                t1, t2 = t_edge, t_edge + win
                tag = f"{s}{edge[0]}_{li}"
                # charges integrated in the circuit (see char.sp.j2): 1 V is 1 pC
                # the last fall of the indicator below 1 up to AVERAGE_NS before the window's end
                # (the rate of the charge there does not yet see the next edge), where the cell
                # must still be settled (z..c); none when it had settled by the end of the ramp
                settled = f"when set=1 fall=last from={t1:.6g}n to={t2 - AVERAGE_NS:.6g}n"
                meas += [f"e{tag}a find v(qdd) at={t1:.6g}n", f"e{tag}r find v(qdd) at={t1 + ramp:.6g}n",
                         f"e{tag}s find v(qdd) {settled}", f"s{tag} {settled}",
                         f"q{tag}a find v(qin) at={t1:.6g}n", f"q{tag}b find v(qin) at={t2:.6g}n"]
                # settled before the edge and at the end of the window: the outputs there, and the
                # supply current averaged over the AVERAGE_NS before (from the charge: the
                # trapezoidal rule's step-to-step ringing of the current cancels in it)
                for x, at in (("a", t1), ("b", t2 - 0.05)):
                    meas += [f"z{tag}{x}v find sdv at={at:.6g}n",
                             f"z{tag}{x}q find v(qdd) at={at - AVERAGE_NS:.6g}n"]
                meas.append(f"z{tag}bz find v(qdd) at={t2 - 0.05:.6g}n")
                meas += [f"z{tag}cv find sdv at={t2 - AVERAGE_NS:.6g}n", f"z{tag}ci find sdi at={t2 - AVERAGE_NS:.6g}n"]
                optional |= {f"e{tag}s", f"s{tag}"}
                for o in cell.outputs:
                    arc = [a for a in pin_arcs if a.state == states[s] and a.output == o]
                    if not arc:
                        continue
                    out_rises = (arc[0].sense == "positive_unate") == (edge == "rise")
                    od = "rise" if out_rises else "fall"
                    lo, hi = (SLEW_LO, SLEW_HI) if out_rises else (SLEW_HI, SLEW_LO)
                    meas.append(f"d{tag}{o} trig v({pin}) val={half:g} {edge}=1 td={t1:.6g}n "
                                f"targ v({o}) val={half:g} {od}=1 td={t1:.6g}n")
                    meas.append(f"t{tag}{o} trig v({o}) val={lo * vdd:g} {od}=1 td={t1:.6g}n "
                                f"targ v({o}) val={hi * vdd:g} {od}=1 td={t1:.6g}n")
                    meas.append(f"v{tag}{o} find v({o}) at={t2 - 0.05:.6g}n")
                    meas.append(f"b{tag}{o} find v({o}) at={t1:.6g}n")
                    meas.append(f"o{tag}{o}r find v({o}) at={t1 + ramp:.6g}n")
                    meas.append(f"o{tag}{o}s find v({o}) {settled}")
                    optional.add(f"o{tag}{o}s")
        meas_by_load[li] = meas
    tstop = len(states) * seg
    ports = sim.subckt_ports(netlist, cell.name)
    conn = {"VDD": "vdd", "VSS": "vss"}
    tag = _tag(corner, pin, si, attempt)
    sp = workdir / f"{tag}.sp"
    sp.write_text(TEMPLATES.get_template("char.sp.j2").render(
        cell=cell, pin=pin, corner=corner, netlist=netlist, slew=SLEWS_NS[si], window=win,
        models=paths.pdk_root() / "libs.tech/ngspice/models/cornerMOSlv.lib",
        ports=[conn.get(p, p) for p in ports], inputs=[(p, levels[p]) for p in cell.inputs],
        expected=expected, leak_ua=leak_ua, band_v=f"{SETTLE_FRACTION * vdd:.6g}",
        itol_ua=f"{SETTLE_CURRENT_A * 1e6:.6g}",
        points=[(li, f"{LOADS_PF[li] * 1e3:g}f", meas_by_load[li]) for li in loads],
        options=OPTIONS, tstep=TSTEP, tstop=f"{tstop:g}n", tmax=tmax))
    log = workdir / f"{tag}.log"
    text = sim.ngspice(sp.name, workdir, cell.name, step)
    if "UFA-CHAR-DONE" not in text:
        raise StepError(cell.name, step, f"ngspice did not finish {tag}", log)
    # each load point's results follow its own marker line
    blocks = re.split(r"^UFA-POINT (\d+)\s*$", text, flags=re.M)
    vals_by_load = {}
    for k in range(1, len(blocks) - 1, 2):
        vals_by_load[int(blocks[k])] = {m.group(1).lower(): float(m.group(2)) for m in
                                        re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", blocks[k + 1], re.M)}
    def current(dq_pc: float, after) -> float:
        """The distance of the supply current (the charge dq_pc over AVERAGE_NS) from the
        leakage of the state `after` ((other inputs, related input)), in SETTLE_CURRENT_A."""
        i = dq_pc * 1e-12 / (AVERAGE_NS * 1e-9)
        return abs(i - leak[bits(*after)] / vdd) / SETTLE_CURRENT_A

    res, failed = {}, {}
    for li in loads:
        vals = vals_by_load.get(li)
        if vals is None:
            raise StepError(cell.name, step, f"{tag}: no results for load {li}", log)
        miss = [m.split()[0] for m in meas_by_load[li]
                if m.split()[0].lower() not in vals and m.split()[0] not in optional]
        if miss:
            failed[li] = miss
            continue
        for s, state in enumerate(states):
            for edge in ("rise", "fall"):
                t = f"{s}{edge[0]}_{li}"
                up = 1 if edge == "rise" else 0
                t1 = s * seg + settle + (win if edge == "fall" else 0.0)
                # the end of the interval: the indicator's last fall below its limit, or the end
                # of the input's ramp if that is later (or the indicator never rose above it)
                ts = vals.get(f"s{t}".lower())
                late = ts is not None and ts * 1e9 > t1 + ramp
                end = "s" if late else "r"
                pt = {"energy": (vals[f"e{t}{end}"] - vals[f"e{t}a"]) * 1e-12 * vdd,
                      "charge": (vals[f"q{t}b"] - vals[f"q{t}a"]) * 1e-12,
                      "settle_ns": (ts * 1e9 if late else t1 + ramp) - t1,
                      "settle_before": (vals[f"z{t}av"], current(vals[f"e{t}a"] - vals[f"z{t}aq"],
                                                                 (state, 1 - up))),
                      "settle_after": (max(vals[f"z{t}bv"], vals[f"z{t}cv"]),
                                       max(current(vals[f"z{t}bz"] - vals[f"z{t}bq"], (state, up)), vals[f"z{t}ci"])),
                      "out": {}, "window_ns": win}
                for o in cell.outputs:
                    if f"d{t}{o}".lower() in vals:
                        pt["out"][o] = {"delay": vals[f"d{t}{o}".lower()],
                                        "start": vals[f"b{t}{o}".lower()],
                                        "transition": abs(vals[f"t{t}{o}".lower()]),
                                        "final": vals[f"v{t}{o}".lower()],
                                        "settled": vals[f"o{t}{o}{end}".lower()]}
                res[(state, edge, si, li)] = pt
    return res, failed


LEAK_TEMPLATE = """* {cell}: leakage per input state at the {corner} corner, generated by ufabench
.lib {models} {lib}
.temp {temp}
.include {netlist}
Vss vss 0 0
{copies}
.op
.control
run
{prints}
echo UFA-CHAR-DONE
.endc
.end
"""


def leakage(cell, netlist: Path, corner: sim.Corner, workdir: Path, step: str = "char") -> dict[str, float]:
    """Static power (W) from the cell's supply in every input state: one copy per state."""
    ports = sim.subckt_ports(netlist, cell.name)
    n = len(cell.inputs)
    copies, prints = [], []
    for v in range(2 ** n):
        k = f"_{v}"
        bits = [(v >> (n - 1 - i)) & 1 for i in range(n)]
        conn = {"VDD": f"vdd{k}", "VSS": "vss"}
        conn.update({p: f"{p}{k}" for p in cell.pins})
        copies.append(f"Vdd{k} vdd{k} 0 {corner.vdd}")
        copies += [f"V{p}{k} {p}{k} 0 {b * corner.vdd:g}" for p, b in zip(cell.inputs, bits)]
        copies.append(f"X{k} {' '.join(conn.get(p, p) for p in ports)} {cell.name}")
        prints.append(f"print i(Vdd{k})")
    workdir.mkdir(parents=True, exist_ok=True)
    tag = f"leak_{corner.name}"
    (workdir / f"{tag}.sp").write_text(LEAK_TEMPLATE.format(
        cell=cell.name, corner=corner.name, lib=corner.lib, temp=corner.temp, netlist=netlist,
        models=paths.pdk_root() / "libs.tech/ngspice/models/cornerMOSlv.lib",
        copies="\n".join(copies), prints="\n".join(prints)))
    log = workdir / f"{tag}.log"
    text = sim.ngspice(f"{tag}.sp", workdir, cell.name, step)
    got = {int(m.group(1)): float(m.group(2))
           for m in re.finditer(r"^i\(vdd_(\d+)\)\s*=\s*([-+0-9.eE]+)", text, re.M | re.I)}
    if "UFA-CHAR-DONE" not in text or len(got) != 2 ** n:
        raise StepError(cell.name, step, f"leakage run gave {len(got)} of {2 ** n} states", log)
    return {format(v, f"0{n}b"): -got[v] * corner.vdd for v in sorted(got)}


def internal_energy(pt: dict, rising: list[str], toggling: int, load_pf: float, p_leak: float,
                    vdd: float) -> float:
    """Internal energy (J) per output that toggles, of one edge at one grid point: the energy
    drawn from the supply from the input's edge until the cell has settled (settle_rule), less
    the leakage power of the new state over that interval, less the charge the supply put on
    the load of each rising output (the load times the output's swing over the interval,
    times VDD: the load's own charge, which a power tool counts as switching power), shared
    evenly among the outputs that toggle. A falling output's load discharges to ground and
    draws nothing from the supply."""
    e = pt["energy"] - p_leak * pt["settle_ns"] * 1e-9
    for o in rising:
        m = pt["out"][o]
        e -= load_pf * 1e-12 * (m["settled"] - m["start"]) * vdd
    return e / toggling


def arc_energy(cell, table: dict, leak: dict[str, float], a: Arc, edge: str, pt: dict, load_pf: float,
               vdd: float) -> float:
    """internal_energy() of one arc's output for one edge of its related input (rise/fall) at
    one grid point (pt, as _pin_run returns it)."""
    st = dict(a.state)
    before = tuple((0 if edge == "rise" else 1) if p == a.pin else st[p] for p in cell.inputs)
    after = tuple((1 if edge == "rise" else 0) if p == a.pin else st[p] for p in cell.inputs)
    toggling = [o for o in cell.outputs if table[before][o] != table[after][o]]
    rising = [o for o in toggling if table[after][o]]
    return internal_energy(pt, rising, len(toggling), load_pf, leak["".join(map(str, after))], vdd)


def characterise(cell, netlist: Path, corner: sim.Corner, table: dict, workdir: Path,
                 jobs: int = 1, step: str = "char") -> dict:
    """Every arc on the 7x7 grid, pin capacitances, internal energies and leakage at one
    corner, as plain data (seconds, farads, joules, watts) for the Liberty writer."""
    from concurrent.futures import ThreadPoolExecutor
    all_arcs = arcs(cell, table)
    workdir.mkdir(parents=True, exist_ok=True)
    runs = [(pin, si) for pin in cell.inputs for si in range(len(SLEWS_NS))
            if any(a.pin == pin for a in all_arcs)]
    leak = leakage(cell, netlist, corner, workdir, step)
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        futs = {r: ex.submit(characterise_pin, cell, netlist, corner, r[0],
                             [a for a in all_arcs if a.pin == r[0]], workdir, r[1], table, leak, step)
                for r in runs}
        raw = {r: f.result() for r, f in futs.items()}
    vdd = corner.vdd
    n7 = range(len(SLEWS_NS))
    ins = cell.inputs

    out_arcs = []
    caps = {p: {"rise": 0.0, "fall": 0.0} for p in ins}
    for a in all_arcs:
        r = {}
        for edge in ("rise", "fall"):
            out_rises = (a.sense == "positive_unate") == (edge == "rise")
            key = "rise" if out_rises else "fall"
            delay, trans, energy = [], [], []
            for si in n7:
                drow, trow, erow = [], [], []
                for li, load in enumerate(LOADS_PF):
                    pt = raw[(a.pin, si)][(a.state, edge, si, li)]
                    m = pt["out"][a.output]
                    drow.append(m["delay"])
                    trow.append(m["transition"])
                    erow.append(arc_energy(cell, table, leak, a, edge, pt, load, vdd))
                delay.append(drow)
                trans.append(trow)
                energy.append(erow)
            r[f"cell_{key}"] = delay
            r[f"{key}_transition"] = trans
            r[f"{key}_power"] = energy
        out_arcs.append({"pin": a.pin, "output": a.output, "when": a.when, "sdf_cond": a.sdf_cond,
                         "sense": a.sense, **r})
    # pin capacitance: charge from the ideal source at the smallest load, worst state
    for (pin, si), pts in raw.items():
        for (state, edge, s2, li), pt in pts.items():
            if li == 0:
                caps[pin][edge] = max(caps[pin][edge], abs(pt["charge"]) / vdd)
    return {"corner": corner.name, "vdd": vdd, "temp": corner.temp, "lib": corner.lib,
            "slews_ns": list(SLEWS_NS), "loads_pF": list(LOADS_PF), "arcs": out_arcs,
            "pin_cap_F": caps, "leakage_W": leak}

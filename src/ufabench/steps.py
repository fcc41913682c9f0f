"""The per-cell steps, in flow order: layout -> drc, lvs -> extract -> sim; kitxor.

A step fails only when it cannot produce its result (a tool or input problem); what it
finds (DRC errors, an LVS mismatch, a lost swing) is data, judged by the report and tests."""
from __future__ import annotations

import json
import re

from . import cdl, kitcompare, magic, signoff, sim, verilog
from .flow import step
from .layout.generate import LayoutError, generate


@step("layout")
def layout(ctx):
    """Place, route and draw the cell in Magic; write the Tcl layout source, GDS and LEF."""
    try:
        lay = generate(ctx.cell)
    except (LayoutError, ValueError) as e:
        raise ctx.fail(f"generator: {e}") from None
    tcl = ctx.out / f"{ctx.cell.name}.tcl"
    tcl.write_text(magic.render_layout(ctx.cell, lay))
    magic.draw(ctx.cell, tcl, ctx.out)
    stats = dict(lay.stats)
    w = lay.width
    return {"summary": f"{w:.2f} um wide, {ctx.cell.transistors} transistors",
            "width_um": w, "height_um": 3.78, "area_um2": round(w * 3.78, 4),
            "transistors": ctx.cell.transistors, **stats}


@step("drc", needs=("layout",))
def drc(ctx):
    """The kit's run_drc.py --no_density on the cell alone: every rule, nothing waived."""
    counts = signoff.drc(ctx.path("layout", f"{ctx.cell.name}.gds"), ctx.cell.name, ctx.out,
                         ctx.cell.name)
    total = sum(counts.values())
    rules = ", ".join(f"{k} {v}" for k, v in sorted(counts.items()))
    return {"summary": f"{total} errors" + (f" ({rules})" if total else ""),
            "errors": total, "by_rule": dict(sorted(counts.items()))}


@step("lvs", needs=("layout",))
def lvs(ctx):
    """The kit's run_lvs.py (deep) against the hand-written CDL."""
    ok, line = signoff.lvs(ctx.path("layout", f"{ctx.cell.name}.gds"), ctx.cell.cdl_path,
                           ctx.cell.name, ctx.out, ctx.cell.name)
    return {"summary": "match" if ok else f"MISMATCH ({line})", "match": ok, "result": line}


@step("extract", needs=("layout",))
def extract(ctx):
    """Magic extraction with every parasitic capacitance (cthresh 0)."""
    sp = magic.extract(ctx.cell, ctx.path("layout", f"{ctx.cell.name}.mag"), ctx.out)
    caps = []
    devices = 0
    for line in sp.read_text().splitlines():
        if re.match(r"^C\S*\s", line):
            caps.append(cdl.value(line.split()[3]))
        elif re.match(r"^X\S*\s.*sg13_lv_[np]mos", line):
            devices += 1
    if devices != ctx.cell.transistors:
        raise ctx.fail(f"extracted {devices} transistors, schematic has {ctx.cell.transistors}",
                       ctx.out / "magic_extract.log")
    total_ff = sum(caps) * 1e15
    return {"summary": f"{len(caps)} capacitors, {total_ff:.2f} fF",
            "capacitors": len(caps), "cap_total_fF": round(total_ff, 3), "devices": devices}


@step("sim", needs=("extract",))
def simulate(ctx):
    """Every vector and every ordered transition on the extracted netlist, typ and slow,
    against the Verilog model: function and full swing at settled points."""
    table = verilog.truth_table(ctx.cell, ctx.out)
    netlist = ctx.path("extract", f"{ctx.cell.name}.spice")
    corners = {}
    for name in ("typ", "slow"):
        corners[name] = sim.run_walk(ctx.cell, netlist, sim.CORNERS[name], table, ctx.out)
    (ctx.out / "walk.json").write_text(json.dumps(corners, indent=1))
    verdict = []
    for name, r in corners.items():
        verdict.append(f"{name}: function {'pass' if r['function'] else 'FAIL'}, "
                       f"swing {'pass' if r['swing'] else 'FAIL'}")
    return {"summary": "; ".join(verdict), "corners": corners,
            "passed": all(r["function"] and r["swing"] for r in corners.values())}


@step("kitxor", needs=("layout",))
def kitxor(ctx):
    """XOR of Activ, GatPoly and Metal1 against every sg13g2_stdcell cell."""
    r = kitcompare.compare(ctx.path("layout", f"{ctx.cell.name}.gds"), ctx.cell.name)
    if r["equal"]:
        return {"summary": f"EQUAL to kit cell {r['nearest']}", **r}
    near = f"nearest {r['nearest']}, XOR {r['xor_area_um2']} um2" if r["nearest"] else "no kit cell of equal size"
    return {"summary": f"no kit cell equal ({r['compared']} compared; {near})", **r}


@step("bench", needs=("extract", "sim"), code=("bench.py",))
def bench_step(ctx):
    """The paper's bench (27 patterns and the transition walk) at typ and slow, on the
    Magic-extracted netlist and, beside it, on the hand-written schematic: worst delay and
    its arc, average power, PDP, fmax."""
    from . import bench
    schematic = ctx.out / f"{ctx.cell.name}_schematic.spice"
    schematic.write_text(sim.schematic_netlist(ctx.cell.cdl_path.read_text()))
    netlists = {"magic": ctx.path("extract", f"{ctx.cell.name}.spice"), "schematic": schematic}
    res = {kind: {name: bench.bench(ctx.cell, net, sim.CORNERS[name], ctx.out / kind)
                  for name in ("typ", "slow")}
           for kind, net in netlists.items()}
    (ctx.out / "bench.json").write_text(json.dumps(res, indent=1))
    t = res["magic"]["typ"]
    summary = (f"typ {t.get('delay_ps', '-')} ps, {t['power_uW']} uW, PDP {t.get('pdp_fJ', '-')} fJ"
               if t.get("delay_ps") else "no delay (function failure)")
    return {"summary": summary, "corners": res["magic"], "schematic": res["schematic"]}

"""The per-cell steps, in flow order: layout -> access, drc, lvs, kitxor -> extract -> sim;
admit (from those); bench and char.

A step fails only when it cannot produce its result (a tool or input problem), and the access
step also when a pin has no access point; what a step finds (DRC errors, an LVS mismatch, a
lost swing, a kit cell inside) is data, judged by the admit step."""
from __future__ import annotations

import json
from pathlib import Path

from . import admission, kitcompare, magic, signoff, sim, verilog
from .cell import POWER
from .flow import read_status, step
from .layout import lef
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
    files = magic.draw(ctx.cell, tcl, ctx.out)
    # Magic's LEF frame, with whole-net pins and the obstructions written from the generator
    magic_lef = files["lef"].with_suffix(".magic.lef")
    files["lef"].replace(magic_lef)
    try:
        files["lef"].write_text(lef.rewrite(magic_lef.read_text(), lay, ctx.cell.pins))
    except lef.LefError as e:
        raise ctx.fail(f"LEF: {e}", magic_lef) from None
    stats = dict(lay.stats)
    w = lay.width
    return {"summary": f"{w:.2f} um wide, {ctx.cell.transistors} transistors",
            "width_um": w, "height_um": 3.78, "area_um2": round(w * 3.78, 4),
            "transistors": ctx.cell.transistors, **stats}


@step("access", needs=("layout",), code=("access.py",))
def access_step(ctx):
    """OpenROAD's pin_access at every offset of the platform's Metal2 tracks, in every row
    orientation: each pin of each placement needs an access point, its Via1 clear of the
    cell's side edges."""
    from . import access
    name = ctx.cell.name
    r = access.run(name, ctx.path("layout", f"{name}.lef"), ctx.result("layout")["width_um"],
                   ctx.cell.pins, ctx.out)
    (ctx.out / "placements.json").write_text(json.dumps(r["placements"], indent=1))
    bad = access.judge(r["placements"])
    if bad:
        more = f" (and {len(bad) - 1} more)" if len(bad) > 1 else ""
        raise ctx.fail(f"{bad[0]}{more}", Path(r["log"]))
    fewest = access.fewest(r["placements"])
    seconds = round(sum(p["seconds"] for p in r["placements"]), 1)
    edge = access.nearest_edge(r["placements"])
    return {"summary": f"every pin reached at {len(r['placements'])} placements, fewest access "
                       "points " + ", ".join(f"{p} {n}" for p, n in fewest.items())
                       + (f", nearest Via1 {edge:.3f} um from an edge" if edge is not None else "")
                       + f" ({seconds} s)",
            "placements": len(r["placements"]), "fewest": fewest, "via1_edge_um": edge,
            "seconds": seconds}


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
    """The kit's run_lvs.py (deep, strict port mode) against the hand-written CDL called by
    position in the declared pin order (cell.yaml's inputs, outputs, then VDD VSS), and the
    CDL's .SUBCKT line checked against that order."""
    cell = ctx.cell
    declared = cell.pins + list(POWER)
    order = signoff.port_order(declared, cell.netlist.ports)
    ok, line = signoff.cell_lvs(ctx.path("layout", f"{cell.name}.gds"), cell.cdl_path.read_text(),
                                cell.name, declared, ctx.out, cell.name)
    result = line + ("; .SUBCKT line out of order: " + ", ".join(order) if order else "")
    return {"summary": "match" if ok and not order else f"MISMATCH ({result})",
            "match": ok and not order, "result": result, "kit_verdict": ok, "port_order": order}


@step("extract", needs=("layout",))
def extract(ctx):
    """Magic extraction with every parasitic capacitance (cthresh 0)."""
    sp = magic.extract(ctx.cell, ctx.path("layout", f"{ctx.cell.name}.mag"), ctx.out)
    got = magic.read_extracted(sp.read_text(), ctx.cell.name)
    caps, devices = got["caps"], len(got["devices"])
    if sorted(got["ports"]) != sorted(ctx.cell.netlist.ports):
        raise ctx.fail(f"extracted ports {got['ports']}, schematic has {ctx.cell.netlist.ports}",
                       ctx.out / "magic_extract.log")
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


@step("kitxor", needs=("layout",), code=("kitcompare.py",))
def kitxor(ctx):
    """Every sg13g2_stdcell cell with a transistor looked for inside ours: Activ, GatPoly and
    Metal1, at every site offset, as drawn and mirrored."""
    try:
        r = kitcompare.compare(ctx.path("layout", f"{ctx.cell.name}.gds"), ctx.cell.name)
    except ValueError as e:
        raise ctx.fail(f"kit check: {e}") from None
    if r["copy"]:
        return {"summary": f"KIT CELL INSIDE: {r['found']}", **r}
    near = (f"nearest {r['nearest']} with {r['nearest_outside_um2']} um2 outside ours"
            if r["nearest"] else "no kit cell fits")
    return {"summary": f"no kit cell inside ({r['placements']} placements of {r['kit_cells']} "
                       f"kit cells; {near})", **r}


@step("admit", needs=admission.STEPS, code=("admission.py",))
def admit(ctx):
    """Admission into lib/, the bench's ranking, the datasheets and the blocks, from this
    build's steps: DRC 0, LVS match, pins reached, function and swing at typ and slow, no
    kit cell inside."""
    why = admission.judge({s: read_status(ctx.cell.name, s) for s in admission.STEPS})
    return {"summary": "admitted" if not why else "REFUSED: " + "; ".join(why),
            "admitted": not why, "refused": why}


@step("bench", needs=("extract", "sim"), code=("bench.py", "pex.py"))
def bench_step(ctx):
    """The paper's bench (27 patterns and the transition walk) at typ and slow on three
    netlists (Magic extraction, klayout-pex 2.5D extraction, hand-written schematic); for an
    adder that passes function and swing, also the 4-bit ripple-carry cascade at typ and
    slow and the supply and load sweeps (the walk alone) at typ on the Magic netlist."""
    import time
    from concurrent.futures import ThreadPoolExecutor, as_completed

    from . import bench, pex
    cell, name = ctx.cell, ctx.cell.name
    t0 = time.time()
    table = verilog.truth_table(cell, ctx.out / "truth", "bench")
    schematic = ctx.out / f"{name}_schematic.spice"
    schematic.write_text(sim.schematic_netlist(cell.cdl_path.read_text()))
    kpex = pex.extract(name, ctx.path("layout", f"{name}.gds"), cell.cdl_path, ctx.out / "kpex")
    kpex_info = pex.summary(kpex)
    if kpex_info["devices"] != cell.transistors:
        raise ctx.fail(f"kpex extracted {kpex_info['devices']} transistors, schematic has "
                       f"{cell.transistors}", ctx.out / "kpex" / "kpex.log")
    netlists = {"magic": ctx.path("extract", f"{name}.spice"), "kpex": kpex, "schematic": schematic}
    adder = set(cell.inputs) == {"A", "B", "CI"} and set(cell.outputs) == {"CO", "S"}
    passed = bool(ctx.result("sim").get("passed"))
    jobs = {}
    if adder and passed:       # the longest runs first
        for c in ("typ", "slow"):
            jobs[("rca", c)] = lambda c=c: bench.run_rca(cell, netlists["magic"], sim.CORNERS[c],
                                                         ctx.out / "rca")
    for kind, net in netlists.items():
        for c in ("typ", "slow"):
            jobs[(kind, c)] = lambda net=net, kind=kind, c=c: bench.bench(
                cell, net, sim.CORNERS[c], ctx.out / kind / c, table=table)
    if adder and passed:
        for v in bench.SUPPLIES:
            corner = bench.supply_corner(v)
            if corner.name != "typ":
                jobs[("supply", f"{v:.2f}")] = lambda corner=corner: bench.sweep_point(
                    cell, netlists["magic"], corner, ctx.out / "supply" / corner.name, table=table)
        for ld in bench.LOADS:
            if ld != sim.LOAD_FF:
                jobs[("load", f"{ld:g}")] = lambda ld=ld: bench.sweep_point(
                    cell, netlists["magic"], sim.CORNERS["typ"], ctx.out / "load" / f"{ld:g}fF",
                    load_ff=ld, table=table)
    res: dict = {}
    with ThreadPoolExecutor(max_workers=len(jobs)) as ex:
        futs = {ex.submit(fn): key for key, fn in jobs.items()}
        for k, f in enumerate(as_completed(futs), 1):
            key = futs[f]
            res.setdefault(key[0], {})[key[1]] = f.result()
            print(f"[ufabench] bench {name}: {key[0]} {key[1]} done ({k}/{len(jobs)}, "
                  f"{time.time() - t0:.0f} s)", flush=True)
    # the nominal point of each sweep is the walk of the typ bench itself
    if "supply" in res:
        res["supply"][f"{sim.CORNERS['typ'].vdd:.2f}"] = res["magic"]["typ"]["walk"]
        res["supply"] = dict(sorted(res["supply"].items(), key=lambda kv: float(kv[0])))
    if "load" in res:
        res["load"][f"{sim.LOAD_FF:g}"] = res["magic"]["typ"]["walk"]
        res["load"] = dict(sorted(res["load"].items(), key=lambda kv: float(kv[0])))
    (ctx.out / "bench.json").write_text(json.dumps(res, indent=1))
    t = res["magic"]["typ"]
    summary = (f"typ {t.get('delay_ps', '-')} ps, {t['power_uW']} uW, PDP {t.get('pdp_fJ', '-')} fJ"
               if t.get("delay_ps") else "no delay (function failure)")
    if "rca" in res and res["rca"]["typ"].get("carry_ps"):
        summary += f"; RCA typ carry {res['rca']['typ']['carry_ps']} ps"
    return {"summary": summary, "corners": res["magic"], "schematic": res["schematic"],
            "kpex": res["kpex"], "kpex_extraction": kpex_info, "rca": res.get("rca", {}),
            "supply": res.get("supply", {}), "load": res.get("load", {}), "adder": adder,
            "swept": adder and passed, "seconds_wall": round(time.time() - t0, 1)}


@step("char", needs=("extract", "sim"), code=("characterise.py", "char.sp.j2"))
def characterise_step(ctx):
    """NLDM tables, pin capacitance, internal power and leakage on the extracted netlist at
    typ, slow and fast; cells rejected for function or swing get no views."""
    from . import characterise
    from .flow import jobs
    if not ctx.result("sim").get("passed"):
        return {"summary": "rejected (function or swing): no views", "rejected": True}
    table = verilog.truth_table(ctx.cell, ctx.out, "char")
    netlist = ctx.path("extract", f"{ctx.cell.name}.spice")
    done = []
    for name in ("typ", "slow", "fast"):
        r = characterise.characterise(ctx.cell, netlist, sim.CORNERS[name], table, ctx.out / name,
                                      jobs(), "char")
        (ctx.out / f"char_{name}.json").write_text(json.dumps(r, indent=0, sort_keys=True))
        worst = max(max(max(row) for row in a[k]) for a in r["arcs"] for k in ("cell_rise", "cell_fall"))
        done.append(f"{name} {len(r['arcs'])} arcs, worst {worst * 1e9:.3f} ns")
    return {"summary": "; ".join(done), "rejected": False}

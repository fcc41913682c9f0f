"""Pin access: can the block router reach every pin of a cell?

OpenROAD's detailed router (TritonRoute) looks for access points on each pin of each unique
placement of a cell: a place where a Via1 (or a Metal2 wire) lands DRC-clean against the
cell's own shapes, on the platform's routing tracks. A cell sits on the 0.48 um CoreSite
while the platform's Metal2 tracks have a 0.42 um pitch, so the tracks cross a cell at seven
different offsets (0.48 k mod 0.42, k = 0..6); a cell is placed as drawn (R0) or mirrored (MY)
in a row, and flipped (MX) or turned (R180) in the next, flipped row. This module places the
cell at each offset in each orientation, fixed, every signal pin on a net of its own, and runs
OpenROAD's `pin_access` with the kit's tech and cell LEF from libs.ref (the ones the blocks'
flow reads), the platform's tracks and routing layers, one placement
at a time (the router stops a placement at its first pin without access: DRT-0073), counting
the access points of every pin.

Nearly all of the CPU is the router's search, not reading the LEFs or setting the router up for
each placement: it builds a fresh DRC engine for every candidate access point it checks (and
for the access points of neighbouring pins it pairs into access patterns), and much of that is
allocating and freeing small objects. OpenROAD therefore runs with a faster malloc (see
`tool_env`); that changes how fast the search runs, not what it finds.
"""
from __future__ import annotations

import ctypes.util
import json
import math
import os
import re
from pathlib import Path

from . import paths, tech
from .run import StepError, tool

ORIENTS = (("R0", 0), ("MY", 0), ("MX", 1), ("R180", 1))   # orientation, row (1: the flipped row)
DBU = 1000
SITE_W = round(tech.SITE_W * DBU)
ROW_H = round(tech.CELL_H * DBU)
M2_PITCH = 420              # the platform's Metal2 tracks (make_tracks.tcl)
OFFSETS = 7                 # 0.48 k mod 0.42, k = 0..6: every offset of the tracks in a cell
FIRST_SITE = 2


def platform() -> Path:
    """ORFS's ihp-sg13g2 platform, for its routing tracks (make_tracks.tcl)."""
    p = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2"
    if not (p / "make_tracks.tcl").is_file():
        raise paths.SetupError(f"no ihp-sg13g2 platform under FLOW_HOME ({p})")
    return p


def tool_env() -> dict[str, str]:
    """The flow's tool environment with a faster malloc for OpenROAD's pin-access search:
    jemalloc where the system has it (preloaded), and glibc's per-thread cache of freed blocks
    made deep (for glibc's own malloc, when jemalloc is missing). The router computes the same
    access points either way; only its CPU time changes."""
    env = paths.tool_env()
    env["GLIBC_TUNABLES"] = ":".join(filter(None, [env.get("GLIBC_TUNABLES"),
                                                   "glibc.malloc.tcache_count=65535"]))
    jemalloc = ctypes.util.find_library("jemalloc")
    if jemalloc:
        env["LD_PRELOAD"] = " ".join(filter(None, [jemalloc, env.get("LD_PRELOAD")]))
    return env


def placements() -> list[tuple[str, int, int]]:
    """(orientation, x, y) in dbu: each orientation at OFFSETS consecutive sites, so the
    Metal2 tracks cross the cell at every offset they can have."""
    return [(o, (FIRST_SITE + k) * SITE_W, row * ROW_H) for o, row in ORIENTS for k in range(OFFSETS)]


def placement_name(orient: str, x: int) -> str:
    return f"{orient} x={x / DBU:.2f} (tracks +{x % M2_PITCH / DBU:.2f})"


def def_text(cell: str, width_um: float, pins: list[str]) -> str:
    """Two rows (as drawn, flipped) wide enough for every placement, and one instance."""
    nsites = FIRST_SITE + OFFSETS + math.ceil(round(width_um * DBU) / SITE_W) + FIRST_SITE
    return "\n".join([
        "VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', f"DESIGN access_{cell} ;",
        f"UNITS DISTANCE MICRONS {DBU} ;", f"DIEAREA ( 0 0 ) ( {nsites * SITE_W} {2 * ROW_H} ) ;",
        f"ROW row0 CoreSite 0 0 N DO {nsites} BY 1 STEP {SITE_W} 0 ;",
        f"ROW row1 CoreSite 0 {ROW_H} FS DO {nsites} BY 1 STEP {SITE_W} 0 ;",
        "COMPONENTS 1 ;", f"- u0 {cell} + PLACED ( {FIRST_SITE * SITE_W} 0 ) N ;", "END COMPONENTS",
        f"NETS {len(pins)} ;", *[f"- n_{p} ( u0 {p} ) ;" for p in pins], "END NETS",
        "END DESIGN", ""])


SCRIPT = """\
# pin access of one cell at every placement: written by ufabench (access.py)
import collections, json, time
from openroad import Design, Tech
tech = Tech()
for f in {lefs!r}:
    tech.readLef(f)
design = Design(tech)
design.readDef({deff!r})
design.evalTclString("source {tracks}")
design.evalTclString("set_routing_layers -signal {layers}")
block = design.getBlock()
inst = block.getInsts()[0]
out = []
for orient, x, y in {placements!r}:
    t0 = time.process_time()
    inst.setPlacementStatus("PLACED")
    inst.setOrient(orient)
    inst.setLocation(x, y)
    inst.setPlacementStatus("FIRM")
    print(f"UFA-PLACEMENT {{orient}} {{x}} {{y}}", flush=True)
    try:
        design.evalTclString("pin_access")
        error = ""
    except Exception as e:
        error = str(e)
    aps, edge = collections.Counter(), {{}}
    width = inst.getMaster().getWidth()
    for ap in block.getAccessPoints():
        pin = ap.getMPin().getMTerm().getName()
        aps[pin] += 1
        if ap.getLayer().getName() == "Metal1":      # a Via1 from the pin's Metal1
            px = ap.getPoint()[0]
            edge[pin] = min(edge.get(pin, width), px, width - px)
    out.append({{"orient": orient, "x": x, "y": y, "error": error, "access_points": dict(aps),
                 "via1_edge_dbu": edge, "seconds": round(time.process_time() - t0, 2)}})
open({result!r}, "w").write(json.dumps(out, indent=1, sort_keys=True))
print("UFA-ACCESS-DONE", flush=True)
"""


def run(cell: str, lef: Path, width_um: float, pins: list[str], out: Path, step: str = "access") -> dict:
    """pin_access at every placement. Returns, per placement, the access points of each pin
    (and the pin the router found none for); raises StepError when OpenROAD itself fails."""
    plat = platform()
    kit = paths.stdcell_ref("lef")
    out.mkdir(parents=True, exist_ok=True)
    deff = out / f"access_{cell}.def"
    deff.write_text(def_text(cell, width_um, pins))
    result = out / "access.json"
    script = out / "access.py"
    script.write_text(SCRIPT.format(
        lefs=[str(kit / "sg13g2_tech.lef"), str(kit / "sg13g2_stdcell.lef"), str(lef)],
        deff=str(deff), tracks=plat / "make_tracks.tcl", layers="Metal2-Metal5",
        placements=placements(), result=str(result)))
    log = out / "openroad_access.log"
    try:
        env = tool_env()
    except paths.SetupError as e:
        raise StepError(cell, step, str(e)) from None
    text = tool([paths.tool("openroad"), "-python", "-no_init", "-no_splash", "-exit", "-threads", "1",
                 str(script)], log, out, cell, step, timeout=3600, env=env)
    if "UFA-ACCESS-DONE" not in text or not result.is_file():
        raise StepError(cell, step, "OpenROAD stopped before the end of its script", log)
    try:
        rows = json.loads(result.read_text())
        asked = [(o, x, y) for o, x, y in placements()]
        got = [(r["orient"], r["x"], r["y"]) for r in rows]
        for r in rows:
            if not (isinstance(r["access_points"], dict) and isinstance(r["via1_edge_dbu"], dict)
                    and isinstance(r["error"], str)):
                raise TypeError(r)
    except (ValueError, KeyError, TypeError) as e:
        raise StepError(cell, step, f"cannot read {result.name}: {type(e).__name__} {str(e)[:80]}",
                        log) from None
    if got != asked:
        raise StepError(cell, step, f"{result.name} holds {len(got)} placements, not the "
                                    f"{len(asked)} asked for in order", log)
    # the router names the pin it found no access point for: DRT-0073, after the placement's line
    where, missing = None, {}
    for line in text.splitlines():
        m = re.match(r"UFA-PLACEMENT (\S+) (\d+) (\d+)", line)
        if m:
            where = (m.group(1), int(m.group(2)), int(m.group(3)))
        m = re.search(r"DRT-0073\] No access point for \S+/(\S+) ", line)
        if m and where:
            missing.setdefault(where, m.group(1))
    placed = []
    for r in rows:
        key = (r["orient"], r["x"], r["y"])
        no_access = missing.get(key) or ("?" if r["error"] else "")
        placed.append({"placement": placement_name(r["orient"], r["x"]), "no_access": no_access,
                       "access_points": {p: r["access_points"].get(p, 0) for p in pins},
                       "via1_edge_um": {p: v / DBU for p, v in sorted(r["via1_edge_dbu"].items())},
                       "seconds": r["seconds"]})
    return {"placements": placed, "log": str(log)}


def judge(placements: list[dict], edge_min: float = tech.PIN_EDGE) -> list[str]:
    """What keeps the block router from a pin, one line each: a pin without an access point
    at a placement, or a Via1 access point closer than `edge_min` to the cell's left or right
    edge (where a router via would meet a decap placed after routing)."""
    out = []
    for p in placements:
        if p["no_access"]:
            out.append(f"pin {p['no_access']}: no access point at {p['placement']}")
            continue
        none = sorted(pin for pin, n in p["access_points"].items() if n < 1)
        if none:
            out.append(f"pin {none[0]}: no access point at {p['placement']}")
            continue
        for pin, d in sorted(p["via1_edge_um"].items()):
            if d < edge_min - 1e-9:
                out.append(f"pin {pin}: a Via1 access point {d:.3f} um from the cell edge at "
                           f"{p['placement']} (least {edge_min:.3f})")
    return out


def fewest(placements: list[dict]) -> dict[str, int]:
    """Per pin, its fewest access points over the placements the router completed."""
    done = [p for p in placements if not p["no_access"]]
    if not done:
        return {}
    return {pin: min(p["access_points"][pin] for p in done) for pin in done[0]["access_points"]}


def nearest_edge(placements: list[dict]) -> float | None:
    """The least distance of any Via1 access point from a side edge, over every placement."""
    d = [v for p in placements for v in p["via1_edge_um"].values()]
    return min(d) if d else None

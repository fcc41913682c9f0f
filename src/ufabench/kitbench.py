"""The kit's nearest cells on the same bench: sg13g2_xor2_1 and sg13g2_xnor2_1 beside our
XOR and XNOR, and the full adders a synthesis tool would build from kit cells (the kit has
no full-adder cell).

The kit's layouts are read in place from $PDK_ROOT/.../sg13g2_stdcell.gds by Magic, in a
temporary folder outside the repository, and extracted exactly as our cells are
(`extract all`, `ext2spice lvs`, `cthresh 0`, `rthresh 0`); only the extracted SPICE is kept,
under build/kit/. A composite is a subcircuit of kit-cell instances; its area is the sum of
the kit cells' LEF areas (no routing between them is counted), its transistor count the sum
of theirs. Each composite and kit cell gets the function/swing walk (as our cells' sim step)
and the bench (27 patterns, or 9 for two inputs, plus the walk) at typ and slow.

    python -m ufabench.kitbench [-j N]      (make bench runs it)
"""
from __future__ import annotations

import hashlib
import json
import re
import shutil
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from . import bench, paths, sim, verilog
from .bench import Unit
from .magic import canonical_caps, magic_cmd
from .run import StepError, tool

STEP = "kitbench"
KIT_CELLS = ("sg13g2_xor2_1", "sg13g2_xnor2_1", "sg13g2_mux2_1", "sg13g2_nand2_1", "sg13g2_o21ai_1")


@dataclass
class Composite:
    """A full adder (or any unit) made of kit-cell instances: (instance, kit cell, pin -> net)."""
    unit: Unit
    instances: list[tuple[str, str, dict[str, str]]]


FA = dict(inputs=["A", "B", "CI"], outputs=["CO", "S"],
          function={"S": "A ^ B ^ CI", "CO": "(A & B) | (A & CI) | (B & CI)"})

COMPOSITES = {
    # S = (A ^ B) ^ CI; CO = A ^ B ? CI : A  (sg13g2_mux2_1: X = S ? A1 : A0)
    "kitfa_xor2_mux2": Composite(
        Unit("kitfa_xor2_mux2", description="2 x sg13g2_xor2_1 + sg13g2_mux2_1 full adder", **FA),
        [("x1", "sg13g2_xor2_1", {"A": "A", "B": "B", "X": "p"}),
         ("x2", "sg13g2_xor2_1", {"A": "p", "B": "CI", "X": "S"}),
         ("m1", "sg13g2_mux2_1", {"A0": "A", "A1": "CI", "S": "p", "X": "CO"})]),
    # S = xnor(xnor(A, B), CI) = A ^ B ^ CI;
    # CO = nand(nand(A, B), o21ai(A, B, CI)) = !( !(AB) & !((A | B) CI) ) = AB | (A | B) CI
    "kitfa_nand_xnor_o21ai": Composite(
        Unit("kitfa_nand_xnor_o21ai",
             description="2 x sg13g2_xnor2_1 + 2 x sg13g2_nand2_1 + sg13g2_o21ai_1 full adder", **FA),
        [("x1", "sg13g2_xnor2_1", {"A": "A", "B": "B", "Y": "pn"}),
         ("x2", "sg13g2_xnor2_1", {"A": "pn", "B": "CI", "Y": "S"}),
         ("n1", "sg13g2_nand2_1", {"A": "A", "B": "B", "Y": "gn"}),
         ("o1", "sg13g2_o21ai_1", {"A1": "A", "A2": "B", "B1": "CI", "Y": "tn"}),
         ("n2", "sg13g2_nand2_1", {"A": "gn", "B": "tn", "Y": "CO"})]),
    # the kit's XOR2 and XNOR2 on their own, as one-instance units
    "sg13g2_xor2_1": Composite(
        Unit("kit_xor2_1", ["A", "B"], ["X"], {"X": "A ^ B"}, "sg13g2_xor2_1"),
        [("u", "sg13g2_xor2_1", {"A": "A", "B": "B", "X": "X"})]),
    "sg13g2_xnor2_1": Composite(
        Unit("kit_xnor2_1", ["A", "B"], ["Y"], {"Y": "~(A ^ B)"}, "sg13g2_xnor2_1"),
        [("u", "sg13g2_xnor2_1", {"A": "A", "B": "B", "Y": "Y"})]),
}

# which of our cells each kit unit stands beside in the report
BESIDE = {"sg13g2_xor2_1": "ufa_xor2_6t_1", "sg13g2_xnor2_1": "ufa_xnor2_1"}


def kit_dir() -> Path:
    return paths.BUILD / "kit"


def lef_areas(cells=KIT_CELLS) -> dict[str, float]:
    """Each kit cell's area (um2) from the SIZE of its LEF macro."""
    lef = paths.pdk_root() / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
    text = lef.read_text()
    out = {}
    for c in cells:
        m = re.search(rf"^MACRO {c}\s*$.*?^\s*SIZE ([0-9.]+) BY ([0-9.]+)", text, re.M | re.S)
        if not m:
            raise StepError(c, STEP, f"no MACRO {c} with a SIZE in {lef}")
        out[c] = round(float(m.group(1)) * float(m.group(2)), 4)
    return out


def extract_kit(outdir: Path, cells=KIT_CELLS) -> dict[str, Path]:
    """Magic reads the kit GDS in place (in a temporary folder outside the repository) and
    extracts each cell with every capacitance; the SPICE goes to outdir."""
    outdir.mkdir(parents=True, exist_ok=True)
    gds = paths.stdcell_gds()
    lines = ["gds readonly true", "gds flatten true", f"gds read {gds}"]
    for c in cells:
        lines += [f"load {c}", "select top cell", "extract all", "ext2spice lvs", "ext2spice cthresh 0",
                  "ext2spice rthresh 0", f"ext2spice -o {c}.spice"]
    lines += ["puts UFA-MAGIC-DONE", "quit -noprompt", ""]
    log = outdir / "magic_extract.log"
    with tempfile.TemporaryDirectory(prefix="ufa_kit_") as tmp:
        script = Path(tmp) / "extract.tcl"
        script.write_text("\n".join(lines))
        text = tool(magic_cmd(script), log, Path(tmp), "sg13g2_stdcell", STEP, timeout=600)
        if "UFA-MAGIC-DONE" not in text:
            raise StepError("sg13g2_stdcell", STEP, "Magic stopped before the end of its script", log)
        out = {}
        for c in cells:
            sp = Path(tmp) / f"{c}.spice"
            if not sp.is_file() or f".subckt {c}" not in sp.read_text():
                raise StepError(c, STEP, "Magic wrote no subcircuit", log)
            out[c] = outdir / f"{c}.spice"
            out[c].write_text(canonical_caps(sp.read_text()))
    return out


def devices(netlist: Path) -> int:
    return sum(1 for l in netlist.read_text().splitlines() if re.match(r"^X\S*\s.*sg13_lv_[np]mos", l))


def composite_netlist(comp: Composite, kit: dict[str, Path], path: Path) -> Path:
    """The composite as one subcircuit (ports: inputs, outputs, VDD, VSS) of kit instances,
    each connected by its extracted subcircuit's own port names."""
    u = comp.unit
    used = sorted({kc for _, kc, _ in comp.instances})
    lines = [f"* {u.name}: {u.description}, generated by ufabench"]
    lines += [f".include {kit[c]}" for c in used]
    lines.append(f".subckt {u.name} {' '.join(u.inputs + u.outputs)} VDD VSS")
    for inst, kc, pins in comp.instances:
        ports = sim.subckt_ports(kit[kc], kc)
        conn = dict(pins, VDD="VDD", VSS="VSS")
        if set(conn) != set(ports):
            raise StepError(u.name, STEP, f"instance {inst} of {kc} connects {sorted(conn)}, "
                            f"the cell has {sorted(ports)}")
        lines.append(f"X{inst} {' '.join(conn[p] for p in ports)} {kc}")
    lines += [".ends", ""]
    path.write_text("\n".join(lines))
    return path


def bench_unit(key: str, comp: Composite, kit: dict[str, Path], areas: dict[str, float],
               outdir: Path) -> dict:
    """Walk (function and swing) and bench at typ and slow for one kit unit."""
    u = comp.unit
    outdir.mkdir(parents=True, exist_ok=True)
    net = composite_netlist(comp, kit, outdir / f"{u.name}.spice")
    table = verilog.truth_table(u, outdir / "truth", STEP)
    jobs = {}
    with ThreadPoolExecutor(max_workers=4) as ex:
        for c in ("typ", "slow"):
            jobs[("walk", c)] = ex.submit(_walk, u, net, c, table, outdir / "walk")
            jobs[("bench", c)] = ex.submit(bench.bench, u, net, sim.CORNERS[c], outdir / c, sim.LOAD_FF,
                                           STEP, table)
        res = {k: f.result() for k, f in jobs.items()}
    cells = [kc for _, kc, _ in comp.instances]
    return {"unit": u.name, "key": key, "description": u.description, "cells": cells,
            "area_um2": round(sum(areas[c] for c in cells), 4),
            "transistors": sum(devices(kit[c]) for c in cells),
            "beside": BESIDE.get(key), "inputs": u.inputs, "outputs": u.outputs,
            "walk": {c: {k: res[("walk", c)][k] for k in ("function", "swing", "worst_high_mV", "worst_low_mV",
                                                          "n_wrong", "n_weak")} for c in ("typ", "slow")},
            "corners": {c: res[("bench", c)] for c in ("typ", "slow")}}


def _walk(u, net, corner, table, workdir):
    """sim.run_walk in its own folder per corner (each run writes its .spiceinit)."""
    return sim.run_walk(u, net, sim.CORNERS[corner], table, workdir / corner, STEP)


def fingerprint() -> str:
    h = hashlib.sha256()
    pkg = Path(__file__).parent
    for f in ("bench.py", "kitbench.py", "sim.py", "verilog.py", "magic.py", "templates/harness.sp.j2",
              "templates/model.v.j2", "templates/truth_tb.v.j2"):
        h.update((pkg / f).read_bytes())
    st = paths.stdcell_gds().stat()
    h.update(f"{st.st_size} {st.st_mtime_ns}".encode())
    return h.hexdigest()


def run(force: bool = False) -> dict:
    """Every kit unit; results in build/kit/kitbench.json (reused while nothing changed)."""
    out = kit_dir()
    res_file = out / "kitbench.json"
    fp = fingerprint()
    if not force and res_file.is_file():
        old = json.loads(res_file.read_text())
        if old.get("fingerprint") == fp and not old.get("errors"):
            print(f"[ufabench] kitbench: up to date ({len(old['units'])} units)", flush=True)
            return dict(old, reused=True)
    t0 = time.time()
    tmp = out.parent / ".kit.tmp"
    shutil.rmtree(tmp, ignore_errors=True)
    tmp.mkdir(parents=True)
    kit = extract_kit(tmp / "extract")
    areas = lef_areas()
    units, errors = {}, []
    with ThreadPoolExecutor(max_workers=len(COMPOSITES)) as ex:
        futs = {ex.submit(bench_unit, k, c, kit, areas, tmp / k): k for k, c in COMPOSITES.items()}
        for f in as_completed(futs):
            k = futs[f]
            try:
                units[k] = f.result()
                t = units[k]["corners"]["typ"]
                print(f"[ufabench] ok   {k} kitbench {time.time() - t0:.0f}s typ "
                      f"{t.get('delay_ps', '-')} ps, {t['power_uW']} uW", flush=True)
            except StepError as e:
                errors.append(str(e))
                print(f"[ufabench] FAIL {e}", flush=True)
    data = {"fingerprint": fp, "seconds": round(time.time() - t0, 1), "units": dict(sorted(units.items())),
            "errors": errors}
    (tmp / "kitbench.json").write_text(json.dumps(data, indent=1))
    shutil.rmtree(out, ignore_errors=True)
    tmp.rename(out)
    return data


def main(argv: list[str] | None = None) -> int:
    force = "--force" in (argv if argv is not None else sys.argv[1:])
    try:
        data = run(force)
    except StepError as e:
        print(f"ufabench: {e}", file=sys.stderr)
        return 1
    return 1 if data["errors"] else 0


if __name__ == "__main__":
    sys.exit(main())

"""Checks of the Liberty views against simulation, independent of the characteriser.

read_table() reads a table back from a .lib file (the file, not the characteriser's data);
resim_delay() measures one arc with its own deck: one copy of the cell, a fixed 1 ps time step,
the waveform read back and the 50 % crossings found in Python; kit_reproduction() runs the
characteriser on the kit's sg13g2_xor2_1 netlist and compares with the kit's own table."""
from __future__ import annotations

import re
from pathlib import Path
from types import SimpleNamespace

from . import characterise, paths, sim, verilog
from .bench import crossings
from .run import StepError


def _group(text: str, start: int) -> str:
    """The text of the brace group that opens at or after start."""
    i = text.index("{", start)
    depth = 0
    for j in range(i, len(text)):
        depth += {"{": 1, "}": -1}.get(text[j], 0)
        if depth == 0:
            return text[i:j + 1]
    raise ValueError("unbalanced braces")


def read_table(lib: Path, cell: str, output: str, pin: str, when: str, kind: str) -> list[list[float]]:
    """cell_rise/cell_fall/... of the timing arc (pin -> output, when) in a Liberty file, in ns."""
    text = lib.read_text()
    m = re.search(rf"\bcell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)", text)
    if not m:
        raise KeyError(f"{lib.name}: no cell {cell}")
    body = _group(text, m.end())
    p = re.search(rf"\bpin\s*\(\s*\"?{re.escape(output)}\"?\s*\)", body)
    if not p:
        raise KeyError(f"{lib.name}: {cell} has no pin {output}")
    pbody = _group(body, p.end())
    for t in re.finditer(r"\btiming\s*\(\s*\)", pbody):
        tb = _group(pbody, t.end())
        rp = re.search(r'related_pin\s*:\s*"(\w+)"', tb)
        wh = re.search(r'\bwhen\s*:\s*"([^"]*)"', tb)
        if rp and rp.group(1) == pin and (wh.group(1) if wh else "") == when:
            k = re.search(rf"\b{kind}\s*\(", tb)
            if not k:
                break
            vals = re.search(r'values\s*\((.*?)\)\s*;', _group(tb, k.end()), re.S).group(1)
            return [[float(x) for x in row.split(",")] for row in re.findall(r'"([^"]*)"', vals)]
    raise KeyError(f"{lib.name}: {cell} has no {kind} arc {pin}->{output} when '{when}'")


RESIM = """* {cell}: independent re-simulation of {pin}->{output} when {when} ({edge} input), ufabench
.lib {models} {lib}
.temp {temp}
.include {netlist}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vin in 0 PWL(0 {v0} 1n {v0} {t1:.6g}n {v1})
{statics}
X1 {ports} {cell}
{loads}
.control
set wr_singlescale
tran 1p {tstop}n 0 1p
wrdata resim.dat v(in) v(out)
echo UFA-RESIM-DONE
.endc
.end
"""


def resim_delay(cell, netlist: Path, corner: sim.Corner, pin: str, output: str, state: dict,
                input_rises: bool, slew_ns: float, load_pf: float, workdir: Path) -> float:
    """Delay (ns) 50 % input to 50 % output of one arc at one grid point, own deck. Every output
    carries the grid load, as in the characteriser: in an unbuffered cell (16T, SS16T) the
    other output's load slows this one through the shared pass gates (16T A->CO: 0.287 ns with
    S unloaded, 0.318 ns with S at the same 64.8 fF), and Liberty has no index for it."""
    vdd = corner.vdd
    ramp = slew_ns / (characterise.SLEW_HI - characterise.SLEW_LO)
    conn = {pin: "in", output: "out", "VDD": "vdd", "VSS": "vss"}
    conn.update({p: f"s_{p}" for p in state})
    for o in cell.outputs:
        conn.setdefault(o, f"o_{o}")
    ports = [conn.get(p, p) for p in sim.subckt_ports(netlist, cell.name)]
    v0, v1 = (0, vdd) if input_rises else (vdd, 0)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "resim.sp").write_text(RESIM.format(
        cell=cell.name, pin=pin, output=output, when=state, edge="rising" if input_rises else "falling",
        models=paths.pdk_root() / "libs.tech/ngspice/models/cornerMOSlv.lib", lib=corner.lib,
        temp=corner.temp, netlist=netlist, vdd=vdd, v0=v0, v1=v1, t1=1 + ramp,
        statics="\n".join(f"V{p} s_{p} 0 {v * vdd:g}" for p, v in state.items()),
        loads="\n".join(f"C{o} {conn[o]} 0 {load_pf}p" for o in cell.outputs),
        ports=" ".join(ports), tstop=1 + ramp + 12))
    log = workdir / "resim.log"
    text = sim.ngspice("resim.sp", workdir, cell.name, "libcheck")
    if "UFA-RESIM-DONE" not in text:
        raise StepError(cell.name, "libcheck", "re-simulation did not finish", log)
    t, v = sim.read_wrdata(workdir / "resim.dat", ["in", "out"])
    tin = [x for x, _ in crossings(t, v["in"], vdd / 2)]
    tout = [x for x, _ in crossings(t, v["out"], vdd / 2) if x > tin[0]]
    if not tin or not tout:
        raise StepError(cell.name, "libcheck", f"{output} did not switch in the re-simulation", log)
    return (tout[0] - tin[0]) * 1e9


KIT_LIB = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_SPICE = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def kit_reproduction(workdir: Path) -> dict:
    """Our characteriser on the kit's sg13g2_xor2_1 (its schematic netlist, read in place) at
    typ, against the kit's own typ table: the largest relative error per table kind."""
    kit = paths.pdk_root()
    cell = SimpleNamespace(name="sg13g2_xor2_1", inputs=["A", "B"], outputs=["X"],
                           pins=["A", "B", "X"], function={"X": "A ^ B"}, description="kit XOR2")
    netlist = workdir / "sg13g2_xor2_1.spice"     # just the one subckt, extracted at run time
    text = (kit / KIT_SPICE).read_text()
    m = re.search(r"^\.subckt sg13g2_xor2_1 .*?^\.ends", text, re.M | re.S | re.I)
    workdir.mkdir(parents=True, exist_ok=True)
    netlist.write_text(m.group(0) + "\n")
    ours = characterise.characterise(cell, netlist, sim.CORNERS["typ"], verilog.truth_table(cell, workdir / "truth", "libcheck"), workdir,
                                     jobs=4, step="libcheck")
    worst: dict[str, float] = {}
    for a in ours["arcs"]:
        for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            ref = read_table(kit / KIT_LIB, cell.name, a["output"], a["pin"], a["when"], kind)
            for i, row in enumerate(ref):
                for j, r in enumerate(row):
                    e = abs(a[kind][i][j] * 1e9 - r) / r
                    worst[kind] = max(worst.get(kind, 0.0), e)
    return {"worst_rel_error": worst, "arcs": len(ours["arcs"])}

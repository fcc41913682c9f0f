"""Blocks: a design in blocks/<name>/ (config.mk, <name>.v, constraint.sdc) placed and routed by
OpenROAD-flow-scripts on the ihp-sg13g2 platform with the ufa_sg13g2 views beside the kit's
cells, then signed off as a tapeout is: the kit's DRC and LVS on the merged GDS, SPEF from
OpenRCX with every rule file the kit ships, a check that the rule files of the setup and hold
scenes bound every routed net's resistance and capacitance, OpenSTA at the specification's
corner/RC pairs, and a gate-level simulation of the routed netlist against the block's
reference function.

`run(name)` works in build/blocks/.<name>.tmp and swaps it in for build/blocks/<name> only when
every stage produced its result, so a failed run keeps the last good one (the failed folder
stays beside it as <name>.failed, for its logs). What the checks find (DRC errors, a mismatch,
negative slack, a wrong sum) is data, judged by the pure functions `judge_*` below; a stage
that cannot produce its result raises StepError naming the block, the stage and the log.
"""
from __future__ import annotations

import hashlib
import json
import random
import re
import shutil
import time
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path
from typing import Callable

from . import admission, paths, signoff, spec as specmod
from .cell import LIBRARY, load
from .liberty import CORNER_NAMES
from .magic import TEMPLATES
from .paths import SetupError
from .run import StepError, tool

ORFS_STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")
STAGES = ("prepare",) + ORFS_STAGES + ("drc", "lvs", "rcx", "bounds", "sta", "sim")
LIB = paths.ROOT / "lib"
ADDER_MAP = LIB / "yosys" / f"{LIBRARY}_adder_map.v"
LCU_MAP = LIB / "yosys" / f"{LIBRARY}_lcu_ripple.v"
PERIOD_SEARCH_STEPS = 12      # bisections of the least closing period (5 ns / 2^12 = 1.2 ps)
PERIOD_SEARCH_GROW = 6        # doublings tried when the stated period does not close


def _say(msg: str) -> None:
    print(f"[ufabench] {msg}", flush=True)


# --- where things are ------------------------------------------------------------------

def source_dir(name: str) -> Path:
    return paths.BLOCKS_DIR / name


def config(name: str) -> dict[str, str]:
    """The variables a block's config.mk sets (`export KEY = value`, the last one of a key),
    with `$(dir $(DESIGN_CONFIG))` read as the block's folder."""
    f = source_dir(name) / "config.mk"
    if not f.is_file():
        raise StepError(name, "prepare", f"no blocks/{name}/config.mk", f)
    here = str(source_dir(name)) + "/"
    out = {}
    for k, v in re.findall(r"^export\s+(\w+)\s*\??=\s*(.*?)\s*$", f.read_text(), re.M):
        out[k] = v.replace("$(dir $(DESIGN_CONFIG))", here)
    return out


def top(name: str) -> str:
    """The block's top module (DESIGN_NAME): its own name, or for a twin the name of the
    block whose RTL it shares, whose specification entry and reference function it takes."""
    t = config(name).get("DESIGN_NAME")
    if not t:
        raise StepError(name, "prepare", f"blocks/{name}/config.mk sets no DESIGN_NAME",
                        source_dir(name) / "config.mk")
    return t


def kit_only(name: str) -> bool:
    """A kit-only twin (UFA_KIT_ONLY = 1 in its config.mk): none of our views enter the flow."""
    return config(name).get("UFA_KIT_ONLY", "0") == "1"


def source_file(name: str, key: str) -> Path:
    """The file a block's config.mk names in VERILOG_FILES or SDC_FILE (exactly one)."""
    v = config(name).get(key, "").split()
    if len(v) != 1:
        raise StepError(name, "prepare", f"blocks/{name}/config.mk: {key} names {len(v)} files, "
                        "ufabench reads one", source_dir(name) / "config.mk")
    return Path(v[0]).resolve()


def sdc_file(name: str) -> Path:
    return source_file(name, "SDC_FILE")


def work_dir(name: str) -> Path:
    return paths.BUILD / "blocks" / name


def all_blocks() -> list[str]:
    if not paths.BLOCKS_DIR.is_dir():
        return []
    return sorted(p.name for p in paths.BLOCKS_DIR.iterdir() if (p / "config.mk").is_file())


def orfs_results(work: Path, name: str) -> Path:
    return work / "orfs" / "results" / "ihp-sg13g2" / name / "base"


def orfs_logs(work: Path, name: str) -> Path:
    return work / "orfs" / "logs" / "ihp-sg13g2" / name / "base"


def library_files() -> dict[str, Path]:
    """The library views a block uses: LEF, Liberty per corner, Verilog, the two Yosys maps."""
    f = {"lef": LIB / f"{LIBRARY}.lef", "verilog": LIB / f"{LIBRARY}.v",
         "adder_map": ADDER_MAP, "lcu_map": LCU_MAP}
    for c, suffix in CORNER_NAMES.items():
        f[f"lib_{c}"] = LIB / f"{LIBRARY}_{suffix}.lib"
    return f


def library_cells() -> list[str]:
    """The cells of the committed Liberty (typ), in its order."""
    text = library_files()["lib_typ"].read_text()
    return re.findall(r"^\s*cell \((\w+)\)", text, re.M)


# --- admission and the library's place in the flow --------------------------------------

def dont_use(lib_cells: list[str], refused: dict[str, list[str]],
             pass_inputs: dict[str, list[str]]) -> dict[str, str]:
    """Library cells the flow must not use, and why: those not admitted in this build, and
    (until the Liberty is shown true when a real cell drives them) those whose inputs carry an
    output's charge: ABC would otherwise map freely onto their XOR, XNOR and majority."""
    out = {}
    for c in lib_cells:
        if refused.get(c):
            out[c] = "not admitted: " + ", ".join(refused[c])
        elif pass_inputs.get(c):
            out[c] = f"inputs {', '.join(pass_inputs[c])} carry an output's charge"
    return out


def adder_cells(map_text: str) -> list[str]:
    """Our cells that the adder map instantiates."""
    return sorted(set(re.findall(rf"^\s*({LIBRARY.split('_')[0]}_\w+)\s+\w+\s*\(", map_text, re.M)))


ORFS_LIB_VARS = {"typ": "TYP_LIB_FILES", "slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}
# ORFS reads one HOLD_SLACK_MARGIN, in the hold repair after clock-tree synthesis (cts.tcl, its
# target cts) and in the one after global routing (global_route.tcl, run by its target route);
# `ufabench block` names the target in UFA_ORFS_TARGET, and the library settings give each
# repair the specification's margin. The ORFS log lines that show it: ORFS_REPAIR_LOGS.
ORFS_REPAIR_TARGETS = {"cts": "cts", "grt": "route"}
ORFS_REPAIR_LOGS = {"cts": "4_1_cts.log", "grt": "5_1_grt.log"}


def kit_views(sp: specmod.Spec) -> dict[str, Path]:
    """The kit's views that ORFS reads, from the kit's libs.ref (the files sign-off reads):
    tech and cell LEF, GDS, CDL, and the Liberty of each ORFS corner (typ, slow, fast) at the
    specification's voltage and temperature. (The platform's RCX_RULES, which ORFS's own final
    report extracts with and which the platform sets so that a design cannot, is byte for byte
    the kit's IHP_rcx_patterns.rules: tests/test_blocks.py compares them.)"""
    ref = paths.stdcell_ref
    v = {"tech_lef": ref("lef") / "sg13g2_tech.lef", "sc_lef": ref("lef") / "sg13g2_stdcell.lef",
         "gds": ref("gds") / "sg13g2_stdcell.gds", "cdl": ref("cdl") / "sg13g2_stdcell.cdl"}
    for c in ORFS_LIB_VARS:
        v[f"lib_{c}"] = liberty_files(sp.corners[c].liberty, ours=False)[0]
    return v


def liberty_files(corner: str, ours: bool) -> list[Path]:
    """The Liberty files of one Liberty corner (e.g. slow_1p08V_125C), as the flow and sign-off
    read them: the kit's from libs.ref and, unless the block is a kit-only twin, ours from lib/."""
    return ([paths.stdcell_ref("lib") / f"sg13g2_stdcell_{corner}.lib"]
            + ([LIB / f"{LIBRARY}_{corner}.lib"] if ours else []))


def flow_liberty(sp: specmod.Spec, ours: bool) -> dict[str, list[Path]]:
    """The Liberty files of each ORFS corner (typ, slow, fast)."""
    return {c: liberty_files(sp.corners[c].liberty, ours) for c in ORFS_LIB_VARS}


def library_mk(files: dict[str, Path] | None, gds: Path | None, avoid: dict[str, str],
               sp: specmod.Spec) -> str:
    """The ORFS settings of a block: the kit's views from libs.ref in place of the platform's
    copies, the specification's repair corners and hold margins, ABC's driver and load (the
    specification's) and, unless the block is a kit-only twin (`files` None), our views, the
    adder maps and DONT_USE."""
    corners = f"{sp.setup_corner} {sp.hold_corner}"
    kit = kit_views(sp)
    libs = flow_liberty(sp, files is not None)
    L = ["# Written by `ufabench block` from lib/, this build's cell results and the",
         f"# specification ({specmod.path()}); do not edit.",
         "# the kit's views from its libs.ref, the files sign-off reads (the platform's copies are",
         "# older: its Liberty is revision 0.1.3, libs.ref's 0.1.4; see README.md, \"Blocks\")",
         f"export TECH_LEF = {kit['tech_lef']}",
         f"export SC_LEF = {kit['sc_lef']}",
         f"export CDL_FILE = {kit['cdl']}"]
    L += [f"export {ORFS_LIB_VARS[c]} = {' '.join(map(str, f))}" for c, f in libs.items()]
    L += ["export LIB_FILES = $(TYP_LIB_FILES)"]
    if files is not None:
        L += [f"export ADDITIONAL_LEFS = {files['lef']}",
              f"export ADDITIONAL_GDS = {gds}",
              f"export GDS_FILES = {kit['gds']} $(ADDITIONAL_GDS)",
              f"export ADDER_MAP_FILE = {files['adder_map']}",
              f"export SYNTH_OPERATIONS_ARGS = -extra-map {files['lcu_map']}"]
    else:
        L += ["# a kit-only twin: none of our views, free synthesis",
              f"export GDS_FILES = {kit['gds']}"]
    L += ["# the repairs see the setup and the hold sign-off corners (ORFS defines both from",
          "# SLOW_LIB_FILES and FAST_LIB_FILES)",
          f"export CORNERS = {corners}",
          "# hold repair margins (the specification's repair:): ORFS reads one HOLD_SLACK_MARGIN,",
          "# in the repair after clock-tree synthesis (target cts) and after global routing (run",
          "# by target route); `ufabench block` names the target in UFA_ORFS_TARGET"]
    for step, margin in (("cts", sp.hold_margin_cts_ns), ("grt", sp.hold_margin_grt_ns)):
        L += [f"ifeq ($(UFA_ORFS_TARGET),{ORFS_REPAIR_TARGETS[step]})",
              f"export HOLD_SLACK_MARGIN = {margin:g}", "endif"]
    L += [f"export ABC_DRIVER_CELL = {sp.driving_cell}",
          f"export ABC_LOAD_IN_FF = {sp.output_load_pf * 1000:g}"]
    for c, why in sorted(avoid.items()):
        L.append(f"# {c}: {why}")
    if avoid:
        L.append("export DONT_USE_CELLS += " + " ".join(sorted(avoid)))
    return "\n".join(L) + "\n"


def merge_gds(cells: dict[str, Path], out: Path) -> None:
    """One GDS with every admitted cell, for ADDITIONAL_GDS; no cell of it may bear a kit
    name (the flow's merge would put the kit's cell in its place)."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.dbu = 0.001
    for name, f in sorted(cells.items()):
        src = kdb.Layout()
        src.read(str(f))
        if src.cell(name) is None:
            raise ValueError(f"{f} has no cell {name}")
        ly.create_cell(name).copy_tree(src.cell(name))
    kit = [c.name for c in ly.each_cell() if c.name.startswith("sg13g2_")]
    if kit:
        raise ValueError(f"cells with kit names in our GDS: {', '.join(kit)}")
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))


# --- the reference function of each block ----------------------------------------------

@dataclass(frozen=True)
class Reference:
    inputs: tuple[tuple[str, int], ...]     # (port, width), clock excluded
    outputs: tuple[tuple[str, int], ...]
    latency: int                            # clock edges from input port to output port
    vectors: Callable[[random.Random], list[dict[str, int]]]
    function: Callable[[dict[str, int]], dict[str, int]]


REFERENCES: dict[str, Reference] = {}
RANDOM_VECTORS = 4096
SEED = 20261217


def reference(name: str, inputs, outputs, latency: int, function):
    def deco(vectors):
        REFERENCES[name] = Reference(tuple(inputs), tuple(outputs), latency, vectors, function)
        return vectors
    return deco


def _rca8(v: dict[str, int]) -> dict[str, int]:
    t = v["a"] + v["b"] + v["ci"]
    return {"s": t & 0xFF, "co": t >> 8}


@reference("rca8", inputs=(("a", 8), ("b", 8), ("ci", 1)), outputs=(("s", 8), ("co", 1)),
           latency=2, function=_rca8)
def _rca8_vectors(rng: random.Random) -> list[dict[str, int]]:
    """The carry-ripple cases first: a carry made at each bit (and by ci) that propagates to
    co, each followed by the vector that kills it; the extremes; then seeded random vectors."""
    vs = []
    for k in range(8):                                   # generate at bit k, propagate above
        vs.append({"a": (0xFF << k) & 0xFF, "b": 1 << k, "ci": 0})
        vs.append({"a": 0, "b": 0, "ci": 0})
    for a, b in ((0xFF, 0x00), (0x00, 0xFF), (0xAA, 0x55), (0x55, 0xAA)):
        vs += [{"a": a, "b": b, "ci": 1}, {"a": a, "b": b, "ci": 0}]   # ci ripples to co
    vs += [{"a": 0xFF, "b": 0xFF, "ci": 1}, {"a": 0xFF, "b": 0xFF, "ci": 0},
           {"a": 0xFF, "b": 0x01, "ci": 0}, {"a": 0x01, "b": 0xFF, "ci": 0},
           {"a": 0x80, "b": 0x80, "ci": 0}, {"a": 0, "b": 0, "ci": 1}]
    vs += [{"a": rng.getrandbits(8), "b": rng.getrandbits(8), "ci": rng.getrandbits(1)}
           for _ in range(RANDOM_VECTORS)]
    return vs


# --- the flow ------------------------------------------------------------------------

def _orfs_env() -> dict[str, str]:
    env = paths.tool_env()
    for k in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):   # ours are not ORFS's
        env.pop(k, None)
    env["TMPDIR"] = "/tmp"          # Yosys's abc hangs with a long TMPDIR
    env["FLOW_HOME"] = str(paths.flow_home())
    return env


def orfs(name: str, stage: str, work: Path, mk: Path, log: Path) -> None:
    home = paths.flow_home()
    cmd = ["make", "-f", str(home / "Makefile"), f"DESIGN_CONFIG={source_dir(name) / 'config.mk'}",
           f"WORK_HOME={work / 'orfs'}", f"UFA_LIBRARY_MK={mk}", f"UFA_ORFS_TARGET={stage}",
           f"NUM_CORES={paths.cores()}", stage]
    tool(cmd, log, home, name, stage, timeout=7200, env=_orfs_env())


def openroad(script: Path, log: Path, cwd: Path, name: str, stage: str) -> str:
    return tool([paths.tool("openroad"), "-no_init", "-no_splash", "-exit", str(script)], log, cwd,
                name, stage, timeout=3600)


def rcx_script(odb: Path, rules: Path, spef: Path) -> str:
    return "\n".join([f"read_db {odb}", "define_process_corner -ext_model_index 0 X",
                      f"extract_parasitics -ext_model_file {rules}", f"write_spef {spef}", "exit", ""])


def rcx_rules(sp: specmod.Spec) -> dict[str, Path]:
    """The rule file of each scene, as the specification names it."""
    return {c: paths.pdk_root() / k.rcx_rules for c, k in sp.corners.items()}


RCX_RULES_DIR = "libs.tech/librelane/openrcx"     # under the kit: its OpenRCX rule files


def rule_files(folder: Path | None = None) -> list[Path]:
    """Every OpenRCX rule file the kit ships: the nominal set of its LibreLane configuration
    and the sets derived from Magic, read from their folder, so a file the kit adds is
    picked up."""
    folder = folder or paths.pdk_root() / RCX_RULES_DIR
    files = sorted(folder.glob("*.rules")) if folder.is_dir() else []
    if not files:
        raise SetupError(f"no OpenRCX rule files (*.rules) in {folder}")
    return files


def spef_of(work: Path, rules: Path) -> Path:
    """The SPEF that the rcx stage extracts with one rule file."""
    return work / "rcx" / f"{rules.name.removesuffix('.rules')}.spef"


def scene_spefs(work: Path, sp: specmod.Spec) -> dict[str, Path]:
    """The SPEF each scene times with: the one extracted with its corner's rules."""
    return {c: spef_of(work, r) for c, r in rcx_rules(sp).items()}


def scene_liberty(name: str, sp: specmod.Spec) -> dict[str, list[Path]]:
    """The Liberty files each scene reads: the kit's of its corner (libs.ref) and, unless the
    block is a kit-only twin, ours."""
    ours = not kit_only(name)
    return {c: liberty_files(k.liberty, ours) for c, k in sp.corners.items()}


def sta_script(name: str, work: Path, sdc: Path, sp: specmod.Spec, netlist: Path | None = None,
               spefs: dict[str, Path] | None = None) -> str:
    """The sign-off STA: one scene per corner/RC pair of the specification, the kit's and our
    Liberty of that corner, the SPEF that OpenRCX extracted with that corner's rules; the
    block's own SDC with the routed clock tree propagated."""
    libs = scene_liberty(name, sp)
    liberties = list(dict.fromkeys(f for c in sp.corners for f in libs[c]))
    spefs = spefs or scene_spefs(work, sp)
    return TEMPLATES.get_template("block_sta.tcl.j2").render(
        block=name, top=top(name), corners=list(sp.corners.values()), libs=libs, spefs=spefs,
        liberties=liberties, netlist=netlist or orfs_results(work, name) / "6_final.v", sdc=sdc,
        setup=sp.setup_scenes, hold=sp.hold_scenes, spec=specmod.path())


def lvs_netlist(name: str, work: Path, masters: list[Path], out: Path) -> None:
    """The routed block as CDL (fillers and decaps included), then the kit's and our cells'
    schematics appended: the schematic side of the block's LVS."""
    script = out.parent / "write_cdl.tcl"
    body = out.parent / f"{name}_top.cdl"
    script.write_text(f"read_db {orfs_results(work, name) / '6_final.odb'}\n"
                      f"write_cdl -include_fillers -masters \"{' '.join(map(str, masters))}\" {body}\nexit\n")
    openroad(script, out.parent / "write_cdl.log", out.parent, name, "lvs")
    out.write_text(body.read_text() + "".join(m.read_text() + "\n" for m in masters))


# --- reading what the tools wrote -------------------------------------------------------

def netlist_instances(text: str) -> dict[str, tuple[str, dict[str, str]]]:
    """A flat structural Verilog netlist: instance -> (master, {pin: net})."""
    out = {}
    body = re.sub(r"//.*", "", text)
    for m in re.finditer(r"^\s*(\w+)\s+(\\\S+|\w+)\s*\((.*?)\);", body, re.M | re.S):
        master, inst, conns = m.groups()
        if master in ("module", "input", "output", "wire", "assign", "inout", "reg"):
            continue
        pins = {p: n.strip() for p, n in re.findall(r"\.(\w+)\s*\(([^()]*)\)", conns)}
        out[inst.strip().lstrip("\\")] = (master, pins)
    return out


def def_components(text: str) -> dict[str, int]:
    """Cell count by master from a DEF's COMPONENTS section (fillers and decaps included)."""
    m = re.search(r"^COMPONENTS (\d+) ;(.*?)^END COMPONENTS", text, re.M | re.S)
    if not m:
        raise ValueError("no COMPONENTS section")
    counts: dict[str, int] = {}
    comps = re.findall(r"^\s*-\s+\S+\s+(\S+)", m.group(2), re.M)
    if len(comps) != int(m.group(1)):
        raise ValueError(f"COMPONENTS says {m.group(1)}, lists {len(comps)}")
    for c in comps:
        counts[c] = counts.get(c, 0) + 1
    return dict(sorted(counts.items()))


class ParseError(ValueError):
    pass


def _plain(net: str) -> str:
    """A net name as Verilog (escaped: leading backslash) and SPEF (bus brackets escaped)
    both spell it."""
    return net.strip().lstrip("\\").replace("\\", "")


def routed_nets(text: str) -> list[str]:
    """Nets of a flat netlist that join two or more pins (ports count as pins)."""
    ports = []
    for width, names in re.findall(r"^\s*(?:input|output|inout)\s+(\[\d+:\d+\])?\s*([^;]+);", text, re.M):
        for n in (x.strip() for x in names.split(",")):
            if width:
                hi, lo = map(int, width[1:-1].split(":"))
                ports += [f"{n}[{i}]" for i in range(min(hi, lo), max(hi, lo) + 1)]
            else:
                ports.append(n)
    count = {p: 1 for p in ports}
    for _, pins in netlist_instances(text).values():
        for n in pins.values():
            if n and "'" not in n:
                count[_plain(n)] = count.get(_plain(n), 0) + 1
    return sorted(n for n, k in count.items() if k >= 2)


_R_UNITS = {"OHM": Decimal(1), "KOHM": Decimal(1000)}
_C_UNITS = {"FF": Decimal(1), "PF": Decimal(1000), "NF": Decimal(10) ** 6}


def _decimal(text: str, what: str) -> Decimal:
    try:
        v = Decimal(text)
    except InvalidOperation:
        raise ParseError(f"{what}: '{text}' is not a number") from None
    if not v.is_finite() or v < 0:
        raise ParseError(f"{what}: '{text}' is not a finite value >= 0")
    return v


def spef_totals(text: str) -> dict[str, tuple[Decimal, Decimal]]:
    """Every net of a SPEF with its total resistance (ohm: the sum of its *RES entries) and
    total capacitance (fF: the sum of its *CAP entries, to ground and coupling, as the timer
    reads them), exact decimals as written. A header unit, a section line, a value or an
    *END that cannot be read is an error."""
    units = {}
    for key, table in (("R_UNIT", _R_UNITS), ("C_UNIT", _C_UNITS)):
        m = re.findall(rf"^\*{key}\s+(\S+)\s+(\S+)\s*$", text, re.M)
        if len(m) != 1 or m[0][1].upper() not in table:
            raise ParseError(f"no readable *{key} in the SPEF header")
        units[key] = _decimal(m[0][0], f"*{key}") * table[m[0][1].upper()]
    head = text.split("*D_NET", 1)[0]
    names = dict(re.findall(r"^\*(\d+) (\S+)$", head.split("*PORTS")[0], re.M))
    out: dict[str, tuple[Decimal, Decimal]] = {}
    blocks = re.split(r"^\*D_NET\s+", text, flags=re.M)[1:]
    if not blocks:
        raise ParseError("the SPEF has no *D_NET")
    for b in blocks:
        lines = b.splitlines()
        first = lines[0].split()
        if len(first) != 2:
            raise ParseError(f"cannot read '*D_NET {lines[0]}'")
        ref = first[0]
        net = _plain(names.get(ref[1:], ref) if ref.startswith("*") else ref)
        _decimal(first[1], f"net {net} total")
        r = c = Decimal(0)
        section, ended = None, False
        for l in lines[1:]:
            w = l.split()
            if not w:
                continue
            if ended:
                raise ParseError(f"net {net}: '{l}' after its *END")
            if w[0] in ("*CONN", "*CAP", "*RES"):
                section = w[0]
            elif w[0] == "*END":
                ended = True
            elif section == "*CONN" and w[0] in ("*I", "*P"):
                continue
            elif section == "*CAP" and len(w) in (3, 4) and w[0].isdigit():
                c += _decimal(w[-1], f"net {net} *CAP {w[0]}")
            elif section == "*RES" and len(w) == 4 and w[0].isdigit():
                r += _decimal(w[-1], f"net {net} *RES {w[0]}")
            else:
                raise ParseError(f"net {net}: cannot read '{l}'")
        if not ended:
            raise ParseError(f"net {net}: no *END")
        if net in out:
            raise ParseError(f"net {net}: two *D_NET")
        out[net] = (r * units["R_UNIT"], c * units["C_UNIT"])
    return out


QUANTITIES = ("R", "C")       # the index of each in spef_totals' tuples
_UNIT = {"R": "ohm", "C": "fF"}


def num_text(v: Decimal) -> str:
    """A total as plain digits, without trailing zeros (0.3302, 43.66, 20)."""
    return f"{v.normalize():f}"


def judge_bounds(name: str, totals: dict[str, dict[str, tuple[Decimal, Decimal]]], all_rules: list[str],
                 setup_rules: list[str], hold_rules: list[str], nets: list[str]) -> list[str]:
    """The bound check, values in: `totals` maps rule files to their SPEF's totals, `all_rules`
    names every rule file the kit ships. Per routed net, R and C apart: the greatest over the
    setup scenes' rule files must be the greatest over every rule file, the least over the hold
    scenes' rule files the least over every one. A rule file without totals, a scene's rule file
    that the kit does not ship, or a net missing from a SPEF fails."""
    bad = [f"{name}: no SPEF extracted with {f}" for f in all_rules if f not in totals]
    if not all_rules:
        bad.append(f"{name}: no rule files to compare")
    for kind, rules in (("setup", setup_rules), ("hold", hold_rules)):
        if not rules:
            bad.append(f"{name}: no {kind} scene's rule file to bound with")
        bad += [f"{name}: the {kind} scenes' rule file {f} is not among the kit's ({', '.join(all_rules)})"
                for f in rules if f not in all_rules]
    if bad:
        return bad
    totals = {f: totals[f] for f in all_rules}
    for f, t in sorted(totals.items()):
        bad += [f"{name}: net {n} has no parasitics in the SPEF of {f}" for n in nets if n not in t]
    if bad:
        return bad
    for n in nets:
        for i, q in enumerate(QUANTITIES):
            hi_f = max(setup_rules, key=lambda f: totals[f][n][i])
            lo_f = min(hold_rules, key=lambda f: totals[f][n][i])
            hi, lo = totals[hi_f][n][i], totals[lo_f][n][i]
            for f, t in sorted(totals.items()):
                v = t[n][i]
                if v > hi:
                    bad.append(f"{name}: net {n} {q}: {f} gives {num_text(v)} {_UNIT[q]}, more than "
                               f"{num_text(hi)} {_UNIT[q]} from {hi_f}, the greatest of the setup scenes")
                if v < lo:
                    bad.append(f"{name}: net {n} {q}: {f} gives {num_text(v)} {_UNIT[q]}, less than "
                               f"{num_text(lo)} {_UNIT[q]} from {lo_f}, the least of the hold scenes")
    return bad


def bound_extremes(totals: dict[str, dict[str, tuple[Decimal, Decimal]]],
                   nets: list[str]) -> dict[str, dict[str, dict[str, int]]]:
    """For R and C: on how many of the nets each rule file gives the least and the greatest
    value (a tie counts for every file that gives it). Nets missing from a SPEF are left out
    (judge_bounds fails them)."""
    out = {q: {"least": {f: 0 for f in totals}, "greatest": {f: 0 for f in totals}} for q in QUANTITIES}
    for n in nets:
        if not all(n in t for t in totals.values()):
            continue
        for i, q in enumerate(QUANTITIES):
            vals = {f: t[n][i] for f, t in totals.items()}
            for which, v in (("least", min(vals.values())), ("greatest", max(vals.values()))):
                for f, x in vals.items():
                    out[q][which][f] += x == v
    return out


_END_ROW = re.compile(r"(\S.*?) \(([^()]+)\)\s+(-?\d+(?:\.\d+)?)\s+(-?\d+(?:\.\d+)?)\s+"
                      r"(-?\d+(?:\.\d+)?) \((MET|VIOLATED)\)")


def parse_sta(out: str) -> dict:
    """The sections the sign-off script prints between 'UFA section <kind> <scene>' markers:
    the worst slack over path groups (setup, hold) with its endpoint, and limit violators. A
    line in a section that is not understood is an error; a section missing leaves its value
    out (the judges fail it)."""
    parts = re.split(r"^UFA section (\S+) (\S+)\s*$", out, flags=re.M)
    if len(parts) < 3:
        raise ParseError("no 'UFA section' in the STA output")
    res: dict = {}
    for kind, scene, body in zip(parts[1::3], parts[2::3], parts[3::3]):
        body = body.split("UFA end", 1)[0]
        sc = res.setdefault(scene, {})
        lines = [l.rstrip() for l in body.splitlines() if l.strip()]
        if kind in ("setup", "hold"):
            rows = []        # (slack, endpoint), the worst path of each group (report_checks -format end)
            group = "min_delay/hold" if kind == "hold" else "max_delay/setup"
            for l in lines:
                if re.fullmatch(rf"{group} group \S+", l) or l.strip() == "No paths found." \
                        or l.startswith("---") or re.fullmatch(r"\s*Required\s+Actual", l) \
                        or re.fullmatch(r"Endpoint\s+Delay\s+Delay\s+Slack", l):
                    continue
                m = _END_ROW.fullmatch(l.strip())
                if not m:
                    raise ParseError(f"{kind} {scene}: cannot read '{l}'")
                slack = float(m.group(5))
                if (slack < 0) != (m.group(6) == "VIOLATED"):
                    raise ParseError(f"{kind} {scene}: slack {m.group(5)} marked {m.group(6)}")
                rows.append((slack, f"{m.group(1)} ({m.group(2)})"))
            worst = min(rows, default=None)
            sc[kind] = worst[0] if worst else None
            sc[f"{kind}_endpoint"] = worst[1] if worst else None
        elif kind == "limits":
            counts = {"max slew": 0, "max capacitance": 0, "max fanout": 0}
            cur = None
            for l in lines:
                if l.strip() in counts:
                    cur = l.strip()
                elif l.startswith(("Pin", "---")):
                    continue
                elif cur and re.search(r"\(VIOLATED\)\s*$", l):
                    counts[cur] += 1
                else:
                    raise ParseError(f"limits {scene}: cannot read '{l}'")
            sc["violations"] = {k.replace("max ", ""): v for k, v in counts.items()}
        else:
            raise ParseError(f"unknown section '{kind}'")
    return res


def parse_sim(out: str) -> dict:
    m = re.search(r"^UFA result vectors=(\d+) checked=(\d+) errors=(\d+)$", out, re.M)
    if not m:
        raise ParseError("the testbench printed no 'UFA result' line")
    bad = re.findall(r"^UFA mismatch (.*)$", out, re.M)
    return {"vectors": int(m.group(1)), "checked": int(m.group(2)), "errors": int(m.group(3)),
            "mismatches": bad[:10]}


def liberty_read(log: str) -> list[str]:
    """The Liberty files a tool's log says it read: every .lib path on a line that names
    Liberty (OpenROAD's `read_liberty`, Yosys's "Executing Liberty frontend:", abc's and
    dfflibmap's `-liberty`)."""
    out = []
    for line in re.findall(r"^.*liberty.*$", log, re.M | re.I):
        out += [w.strip("'\"{}") for w in line.split() if w.strip("'\"{}").endswith(".lib")]
    return list(dict.fromkeys(out))


def repair_hold_margins(log: str) -> list[float | None]:
    """The -hold_margin of every `repair_timing` command line in an ORFS log (None: not given)."""
    out: list[float | None] = []
    for line in re.findall(r"^repair_timing\b.*$", log, re.M):
        m = re.search(r"-hold_margin\s+(\S+)", line)
        try:
            out.append(float(m.group(1)) if m else None)
        except ValueError:
            out.append(None)
    return out


# ORFS's own worst hold slack (over its corners, on its own parasitics) after each hold repair
# and in its final report: the metrics file and key of each
ORFS_HOLD_METRICS = {"cts": ("4_1_cts.json", "cts__timing__hold__ws"),
                     "grt": ("5_1_grt.json", "globalroute__timing__hold__ws"),
                     "finish": ("6_report.json", "finish__timing__hold__ws")}


def orfs_inputs(name: str, logs: Path) -> dict:
    """What ORFS read and where its hold repair ended, from its own logs: every Liberty and LEF
    file (with the logs that read it), the hold margin of every `repair_timing` in the repairs after
    clock-tree synthesis and after global routing, and ORFS's worst hold slack after each and
    at the end. A log or metric missing or unreadable, or no Liberty or LEF file named, stops
    the block."""
    lib: dict[str, list[str]] = {}
    logs_read = sorted(logs.glob("*.log")) if logs.is_dir() else []
    if not logs_read:
        raise StepError(name, "finish", f"no ORFS logs in {logs}", logs)
    lef: dict[str, list[str]] = {}
    for f in logs_read:
        text = f.read_text(errors="replace")
        for path in liberty_read(text):
            lib.setdefault(path, []).append(f.name)
        for path in re.findall(r"^\[INFO ODB-0227\] LEF file: (\S+?),", text, re.M):
            lef.setdefault(path, []).append(f.name)
    if not lib or not lef:
        raise StepError(name, "finish", f"the ORFS logs name no {'Liberty' if not lib else 'LEF'} file read", logs)
    margins: dict[str, list[float | None]] = {}
    for step, log in ORFS_REPAIR_LOGS.items():
        f = logs / log
        if not f.is_file():
            raise StepError(name, "finish", f"no ORFS log {log}", logs)
        margins[step] = repair_hold_margins(f.read_text(errors="replace"))
    ws = {}
    for step, (file, key) in ORFS_HOLD_METRICS.items():
        try:
            ws[step] = float(json.loads((logs / file).read_text())[key])
        except (OSError, KeyError, ValueError, TypeError) as e:
            raise StepError(name, "finish", f"cannot read {key} from {file}: {e}", logs / file) from None
    return {"liberty": dict(sorted(lib.items())), "lef": dict(sorted(lef.items())),
            "hold_margins": margins, "hold_ws": ws}


# --- judges: values in, verdict out (a list of what fails; empty passes) -----------------

def judge_drc(counts: dict[str, int]) -> list[str]:
    return [f"DRC {r}: {n}" for r, n in sorted(counts.items()) if n]


def judge_lvs(match: bool, line: str) -> list[str]:
    return [] if match else [f"LVS: {line}"]


def judge_timing(scenes: dict, sp: specmod.Spec, kinds: tuple[str, ...] = ("setup", "hold")) -> list[str]:
    """Setup met (worst slack >= 0) at every setup scene and hold met at every hold scene of
    the specification (`kinds`: the checks judged); a scene or a slack missing fails. A miss
    names the scene and the worst endpoint."""
    bad = []
    for kind, where in (("setup", sp.setup_scenes), ("hold", sp.hold_scenes)):
        if kind not in kinds:
            continue
        for c in where:
            v = scenes.get(c, {}).get(kind)
            if v is None:
                bad.append(f"STA {c}: no {kind} path reported")
            elif v < 0:
                end = scenes[c].get(f"{kind}_endpoint")
                bad.append(f"STA {c}: {kind} slack {v:.4f} ns" + (f" at {end}" if end else ""))
    return bad


def judge_sta(scenes: dict, sp: specmod.Spec) -> list[str]:
    """judge_timing, and at every scene no max slew, capacitance or fanout violation and no
    routed net without parasitics in its SPEF. A scene or a section missing fails."""
    bad = judge_timing(scenes, sp)
    for c in sp.corners:
        s = scenes.get(c)
        if s is None:
            bad.append(f"STA {c}: no results")
            continue
        viol = s.get("violations")
        if viol is None:
            bad.append(f"STA {c}: no limit check")
        else:
            bad += [f"STA {c}: {n} max {k} violation(s)" for k, n in sorted(viol.items()) if n]
        un = s.get("unannotated")
        if un is None:
            bad.append(f"STA {c}: no parasitic annotation check")
        else:
            bad += [f"STA {c}: net {n} has no parasitics in the SPEF" for n in un]
    return bad


def judge_sim(r: dict, expected_vectors: int) -> list[str]:
    bad = []
    if r["vectors"] != expected_vectors or r["checked"] != expected_vectors:
        bad.append(f"simulation: {r['checked']} of {expected_vectors} vectors checked")
    if r["errors"]:
        bad.append(f"simulation: {r['errors']} wrong outputs (first: {'; '.join(r['mismatches'][:3])})")
    return bad


def judge_flow(flow: dict, views: dict[str, list[str]], margins: dict[str, float]) -> list[str]:
    """ORFS read exactly the Liberty and LEF files named in `views` (kind -> files: those
    sign-off reads), each at least once and no other, and every hold repair after clock-tree
    synthesis and after global routing ran with its margin (`margins`: step -> ns); a repair
    step that ran no repair_timing fails."""
    bad = []
    for kind, want in views.items():
        read = flow.get(kind)
        if not read:
            bad.append(f"flow: no {kind} file read in ORFS's logs")
            continue
        bad += [f"flow: ORFS read {f} ({', '.join(logs)}), not a {kind} file sign-off reads"
                for f, logs in sorted(read.items()) if f not in want]
        bad += [f"flow: ORFS never read {f}" for f in want if f not in read]
    for step, want in margins.items():
        got = flow["hold_margins"].get(step) or []
        if not got:
            bad.append(f"flow: no hold repair after {step} in ORFS's log")
        bad += [f"flow: hold repair after {step} with margin {g} ns, specification {want:g} ns"
                for g in got if g is None or abs(g - want) > 1e-9]
    return bad


def least_period(closes: Callable[[float], bool], stated: float,
                 steps: int = PERIOD_SEARCH_STEPS, grow: int = PERIOD_SEARCH_GROW) -> float | None:
    """The least period at which `closes(period)` holds, by bisection over a fixed number of
    steps between 0 and the first closing period found from the stated one (doubling it up
    to `grow` times). None when none of those closes."""
    lo, hi = 0.0, stated
    for _ in range(grow + 1):
        if closes(hi):
            break
        lo, hi = hi, hi * 2
    else:
        return None
    for _ in range(steps):
        mid = (lo + hi) / 2
        if closes(mid):
            hi = mid
        else:
            lo = mid
    return hi


# --- the SDC, flow settings and STA script against the specification ---------------------

_NUM = r"(-?\d+(?:\.\d+)?)"


def sdc_values(text: str) -> dict:
    """The values our block SDC sets, read from its fixed form; a statement missing or in
    another form is left out (and so is reported as a mismatch)."""
    v: dict = {}
    pats = {
        "period": rf"^set clk_period {_NUM}\s*$",
        "io_fraction": rf"^set clk_io_pct {_NUM}\s*$",
        "uncertainty": rf"^set_clock_uncertainty {_NUM} \[get_clocks \$clk_name\]\s*$",
        "clock_transition": rf"^set_clock_transition {_NUM} \[get_clocks \$clk_name\]\s*$",
        "output_load": rf"^set_load {_NUM} \[all_outputs\]\s*$",
        "derate_early": rf"^set_timing_derate -early {_NUM}\s*$",
        "derate_late": rf"^set_timing_derate -late {_NUM}\s*$",
        "max_fanout": rf"^set_max_fanout {_NUM} \[current_design\]\s*$",
        "max_transition": rf"^set_max_transition {_NUM} \[current_design\]\s*$",
    }
    for k, p in pats.items():
        found = re.findall(p, text, re.M)
        if len(found) == 1:
            v[k] = float(found[0])
    m = re.findall(r"^set clk_port_name (\S+)\s*$", text, re.M)
    if len(m) == 1:
        v["clock_port"] = m[0]
    m = re.findall(r"^set_driving_cell -lib_cell (\S+) -pin (\S+) \$non_clock_inputs\s*$", text, re.M)
    if len(m) == 1:
        v["driving_cell"], v["driving_pin"] = m[0]
    io = r"\[expr \$clk_period \* \$clk_io_pct\] -clock \$clk_name"
    v["io_inputs"] = bool(re.search(rf"^set_input_delay {io} \$non_clock_inputs\s*$", text, re.M))
    v["io_outputs"] = bool(re.search(rf"^set_output_delay {io} \[all_outputs\]\s*$", text, re.M))
    v["max_capacitance_set"] = bool(re.search(r"^\s*set_max_capacitance", text, re.M))
    return v


def mk_hold_margins(mk: str) -> dict[str, float]:
    """The HOLD_SLACK_MARGIN the library settings give each ORFS target (its `ifeq
    ($(UFA_ORFS_TARGET),<target>)` blocks); a value that is not a number is left out."""
    out = {}
    for target, v in re.findall(r"^ifeq \(\$\(UFA_ORFS_TARGET\),(\w+)\)\n"
                                r"export HOLD_SLACK_MARGIN = (\S+)\nendif$", mk, re.M):
        try:
            out[target] = float(v)
        except ValueError:
            pass
    return out


def spec_mismatches(name: str, sdc: str, mk: str, sta: str, rcx: dict[str, str],
                    sp: specmod.Spec, kit_rules: list[Path] | None = None) -> list[str]:
    """Every value of the block's SDC, flow settings, RC extraction scripts (`rcx`: script
    name -> text) and sign-off STA script that differs from the specification (empty: all
    agree). Every rule file the kit ships (`kit_rules`, default: its folder) is extracted
    once, and each scene reads the SPEF extracted with its corner's rules."""
    bad = []
    v = sdc_values(sdc)

    def eq(key, want, what):
        got = v.get(key)
        if got is None or (abs(got - want) > 1e-9 if isinstance(want, float) else got != want):
            bad.append(f"{what}: SDC has {got}, specification {want}")
    eq("period", sp.period(top(name)), "clock period (ns)")
    eq("clock_port", sp.clock_port, "clock port")
    eq("uncertainty", sp.uncertainty_ns, "clock uncertainty (ns)")
    eq("clock_transition", sp.clock_transition_ns, "clock transition (ns)")
    eq("io_fraction", sp.io_fraction, "IO delay (fraction of the period)")
    if not (v["io_inputs"] and v["io_outputs"]):
        bad.append("IO delay: set_input_delay / set_output_delay not the period times clk_io_pct")
    eq("driving_cell", sp.driving_cell, "driving cell")
    eq("driving_pin", sp.driving_pin, "driving pin")
    eq("output_load", sp.output_load_pf, "output load (pF)")
    eq("derate_early", sp.derate_early, "early derate")
    eq("derate_late", sp.derate_late, "late derate")
    eq("max_fanout", float(sp.max_fanout), "max fanout")
    eq("max_transition", sp.max_transition_ns, "max transition (ns)")
    if sp.max_capacitance == "liberty" and v["max_capacitance_set"]:
        bad.append("max capacitance: the SDC sets one; the specification takes each pin's Liberty value")

    def mk_value(key):
        m = re.findall(rf"^export {key} \+?= (.*)$", mk, re.M)
        return m[-1].strip() if m else None
    if mk_value("CORNERS") != f"{sp.setup_corner} {sp.hold_corner}":
        bad.append(f"flow corners: {mk_value('CORNERS')}, specification {sp.setup_corner} {sp.hold_corner}")
    if mk_value("ABC_DRIVER_CELL") != sp.driving_cell:
        bad.append(f"flow driving cell: {mk_value('ABC_DRIVER_CELL')}, specification {sp.driving_cell}")
    load = mk_value("ABC_LOAD_IN_FF")
    if load is None or abs(float(load) - sp.output_load_pf * 1000) > 1e-9:
        bad.append(f"flow output load: {load} fF, specification {sp.output_load_pf * 1000:g} fF")
    margins = mk_hold_margins(mk)
    for step, want in (("cts", sp.hold_margin_cts_ns), ("grt", sp.hold_margin_grt_ns)):
        got = margins.get(ORFS_REPAIR_TARGETS[step])
        if got is None or abs(got - want) > 1e-9:
            bad.append(f"flow hold margin after {step}: {got} ns, specification {want:g} ns")
    for c, files in flow_liberty(sp, not kit_only(name)).items():
        got = (mk_value(ORFS_LIB_VARS[c]) or "").split()
        if got != [str(f) for f in files]:
            bad.append(f"flow Liberty {c} ({ORFS_LIB_VARS[c]}): {got}, want {[str(f) for f in files]}")

    rules = rcx_rules(sp)
    written: dict[str, list[str]] = {}          # rule file -> the SPEFs extracted with it
    for script, text in sorted(rcx.items()):
        got = re.findall(r"^extract_parasitics -ext_model_file (\S+)$", text, re.M)
        out = re.findall(r"^write_spef (\S+)$", text, re.M)
        if len(got) != 1 or len(out) != 1:
            bad.append(f"RC extraction {script}: rules {got}, writes {out}")
        else:
            written.setdefault(got[0], []).append(out[0])
    for f in map(str, kit_rules if kit_rules is not None else rule_files()):
        if len(written.get(f, [])) != 1:
            bad.append(f"RC extraction with {f}: {len(written.get(f, []))} scripts, the bound check needs 1")
    spef_of = {c: written.get(str(rules[c]), []) for c in sp.corners}
    scenes = {m[0]: m[1:] for m in re.findall(
        r"^define_scene (\S+) -mode \S+ -liberty \{([^}]*)\} -spef (\S+)$", sta, re.M)}
    if list(scenes) != list(sp.corners):
        bad.append(f"STA scenes: {list(scenes)}, specification {list(sp.corners)}")
    read_libs = {Path(x).stem for x in re.findall(r"^read_liberty (\S+)$", sta, re.M)}
    read_spefs = dict(re.findall(r"^read_spef -name (\S+) (\S+)$", sta, re.M))
    scene_libs = scene_liberty(name, sp)
    for c, k in sp.corners.items():
        libs, spef = scenes.get(c, ("", ""))
        want = {f.stem for f in scene_libs[c]}
        if set(libs.split()) != want or not want <= read_libs:
            bad.append(f"STA {c} Liberty: {libs.split()}, specification {sorted(want)}")
        if read_spefs.get(spef) is None or read_spefs.get(spef) not in spef_of[c]:
            bad.append(f"STA {c} SPEF: {read_spefs.get(spef)}, extracted with {c}'s rules "
                       f"({rules[c].name}): {', '.join(spef_of[c]) or 'none'}")
    for kind, where in (("max", sp.setup_scenes), ("min", sp.hold_scenes)):
        got = re.findall(rf"^report_checks -path_delay {kind} -scenes (\S+)", sta, re.M)
        bad += [f"STA: no {kind} check at {c}" for c in where if c not in got]
    return bad


# --- one run ----------------------------------------------------------------------------

def fingerprint(name: str) -> str:
    """What a block's result depends on: its sources (a twin's RTL and SDC where they lie), the
    kit's views and RC rules, the specification, the package code and, unless it is a
    kit-only twin, the library views and the cells' GDS, CDL and admission."""
    from .flow import _code_hash, read_status
    h = hashlib.sha256(_code_hash().encode())
    h.update(_code_hash(("block.py", "spec.py", "block_sta.tcl.j2", "block_tb.v.j2")).encode())
    files = sorted(source_dir(name).iterdir()) + [source_file(name, "VERILOG_FILES"), sdc_file(name)]
    files += [specmod.path()] + rule_files() + sorted(kit_views(specmod.load()).values())
    ours = [] if kit_only(name) else library_cells()
    if ours:
        files += sorted(library_files().values())
    for c in ours:
        files += [paths.cell_build(c) / "layout" / f"{c}.gds", paths.CELLS_DIR / c / f"{c}.cdl"]
    for f in files:
        h.update(str(f.name).encode())
        h.update(f.read_bytes() if f.is_file() else b"(missing)")
    for c in ours:
        st = read_status(c, "admit")
        h.update(json.dumps([st.get("status"), st.get("data"), st.get("fingerprint")],
                            sort_keys=True, default=str).encode())
    return h.hexdigest()


def read_result(name: str) -> dict | None:
    f = work_dir(name) / "result.json"
    return json.loads(f.read_text()) if f.is_file() else None


def run(name: str, force: bool = False) -> dict:
    """The whole block: flow, sign-off, simulation, verdicts. Reuses the last result when
    nothing it depends on changed."""
    if not (source_dir(name) / "config.mk").is_file():
        raise StepError(name, "prepare", f"no block '{name}' (blocks/: {', '.join(all_blocks()) or 'none'})")
    fp = fingerprint(name)
    old = read_result(name)
    if not force and old and old.get("fingerprint") == fp:
        _say(f"block {name}: up to date ({'pass' if not old['failures'] else 'FAIL'})")
        return old
    final = work_dir(name)
    tmp = final.with_name(f".{name}.tmp")
    failed = final.with_name(f"{name}.failed")
    shutil.rmtree(tmp, ignore_errors=True)
    tmp.mkdir(parents=True)
    try:
        res = _run(name, tmp)
    except (StepError, SetupError, specmod.SpecError) as e:
        shutil.rmtree(failed, ignore_errors=True)
        tmp.rename(failed)
        if isinstance(e, StepError):
            log = e.log
            if log is not None and str(log).startswith(str(tmp)):
                log = failed / Path(log).relative_to(tmp)
            raise StepError(e.cell, e.step, e.msg, log) from None
        raise StepError(name, "prepare", str(e)) from None
    res["fingerprint"] = fp
    (tmp / "result.json").write_text(json.dumps(res, indent=1, sort_keys=True))
    old_dir = final.with_name(f".{name}.old")
    shutil.rmtree(old_dir, ignore_errors=True)
    if final.exists():
        final.rename(old_dir)
    tmp.rename(final)
    shutil.rmtree(old_dir, ignore_errors=True)
    shutil.rmtree(failed, ignore_errors=True)
    return res


def _timed(times: dict, name: str, stage: str, fn):
    """Run one stage, print it and its time; a tool or kit missing fails this stage."""
    t0 = time.time()
    _say(f"block {name}: {stage} ...")
    try:
        r = fn()
    except SetupError as e:
        raise StepError(name, stage, str(e)) from None
    times[stage] = round(time.time() - t0, 1)
    _say(f"block {name}: {stage} done in {times[stage]} s")
    return r


def prepare(name: str, work: Path, sp: specmod.Spec) -> dict:
    paths.flow_home()
    t = top(name)
    for f in (source_file(name, "VERILOG_FILES"), sdc_file(name)):
        if not f.is_file():
            raise StepError(name, "prepare", f"no {f}", source_dir(name) / "config.mk")
    if t not in REFERENCES:
        raise StepError(name, "prepare", f"no reference function for '{t}' in block.REFERENCES")
    mk = work / f"{LIBRARY}.mk"
    if kit_only(name):
        mk.write_text(library_mk(None, None, {}, sp))
        return {"admitted": [], "dont_use": {}, "adder_cells": [], "mk": str(mk), "kit_only": True}
    files = library_files()
    missing = [str(f) for f in files.values() if not f.is_file()]
    if missing:
        raise StepError(name, "prepare", f"library views missing: {', '.join(missing)}")
    lib_cells = library_cells()
    refused = {c: admission.refusal(c) for c in lib_cells}
    admitted = [c for c in lib_cells if not refused[c]]
    avoid = dont_use(lib_cells, refused, {c: load(c).pass_inputs for c in lib_cells})
    adders = adder_cells(files["adder_map"].read_text())
    blocked = [a for a in adders if a in avoid]
    if not adders or blocked:
        raise StepError(name, "prepare", f"the adder map's cell {', '.join(blocked or ['(none)'])} "
                        f"cannot be used: {'; '.join(avoid.get(a, 'not in the map') for a in blocked)}",
                        files["adder_map"])
    gds = work / f"{LIBRARY}.gds"
    try:
        merge_gds({c: paths.cell_build(c) / "layout" / f"{c}.gds" for c in admitted}, gds)
    except (ValueError, RuntimeError, OSError) as e:
        raise StepError(name, "prepare", f"merging the cells' GDS: {e}") from None
    mk.write_text(library_mk(files, gds, avoid, sp))
    return {"admitted": admitted, "dont_use": avoid, "adder_cells": adders, "mk": str(mk), "kit_only": False}


def drc_block(name: str, gds: Path, run_dir: Path) -> dict[str, int]:
    return dict(signoff.drc(gds, top(name), run_dir, name, "drc", mp=paths.cores()))


def lvs_block(name: str, gds: Path, cdl: Path, run_dir: Path) -> tuple[bool, str]:
    return signoff.lvs(gds, cdl, top(name), run_dir, name, "lvs")


def lvs_masters(cells: list[str]) -> list[Path]:
    return [paths.stdcell_ref("cdl") / "sg13g2_stdcell.cdl"] + [paths.CELLS_DIR / c / f"{c}.cdl" for c in cells]


def sta(name: str, work: Path, sdc: Path, sp: specmod.Spec, run_dir: Path,
        netlist: Path | None = None, spefs: dict[str, Path] | None = None) -> dict:
    """Run the sign-off STA script on the routed block and read its sections."""
    run_dir.mkdir(parents=True, exist_ok=True)
    script = run_dir / "signoff.tcl"
    script.write_text(sta_script(name, work, sdc, sp, netlist, spefs))
    log = run_dir / "sta.log"
    out = tool([paths.tool("sta"), "-no_init", "-no_splash", "-exit", str(script)], log, run_dir,
               name, "sta", timeout=3600)
    errs = [l for l in out.splitlines() if re.match(r"^(Error|Warning)\b", l)]
    if errs:
        raise StepError(name, "sta", f"OpenSTA: {errs[0][:160]}", log)
    try:
        scenes = parse_sta(out)
    except ParseError as e:
        raise StepError(name, "sta", str(e), log) from None
    nets = routed_nets((netlist or orfs_results(work, name) / "6_final.v").read_text())
    spefs = spefs or scene_spefs(work, sp)
    for c, f in spefs.items():
        try:
            have = spef_totals(f.read_text())        # the nets it gives parasitics for (*D_NET)
        except ParseError as e:
            raise StepError(name, "sta", f"{f.name}: {e}", f) from None
        scenes.setdefault(c, {})["unannotated"] = [n for n in nets if n not in have]
    return scenes


def timing(name: str, work: Path, sdc: Path, sp: specmod.Spec, run_dir: Path,
           period: float) -> tuple[dict, float | None, int]:
    """The sign-off STA at the SDC's period (setup and hold judged there), then the least
    period by setup alone at every setup scene: a flip-flop-to-flip-flop hold path does not
    move with the period, so a search that asked for hold too would find no period when hold
    misses. Returns the scenes, the least period (None: none found) and the probes run."""
    scenes = sta(name, work, sdc, sp, run_dir)
    sdc_text = sdc.read_text()
    n = [0]

    def closes(p):
        n[0] += 1
        d = run_dir / "period" / f"{n[0]:02d}"
        d.mkdir(parents=True)
        f = d / "constraint.sdc"
        f.write_text(sdc_at_period(sdc_text, p))
        return not judge_timing(sta(name, work, f, sp, d), sp, kinds=("setup",))
    return scenes, least_period(closes, period), n[0]


def sdc_at_period(sdc_text: str, period: float) -> str:
    new, n = re.subn(r"^set clk_period \S+\s*$", f"set clk_period {period:.6f}", sdc_text, flags=re.M)
    if n != 1:
        raise ValueError("no single 'set clk_period' line in the SDC")
    return new


def simulate(name: str, netlist: Path, run_dir: Path) -> dict:
    """The routed netlist in Icarus with our models and the kit's, on the block's reference
    vectors (those of its top module: a twin is checked against the block whose RTL it shares);
    returns what the testbench counted."""
    t = top(name)
    ref = REFERENCES[t]
    run_dir.mkdir(parents=True, exist_ok=True)
    vecs = ref.vectors(random.Random(SEED))
    exp = [ref.function(v) for v in vecs]
    win = sum(w for _, w in ref.inputs)
    wout = sum(w for _, w in ref.outputs)

    def pack(d, ports):
        x = 0
        for p, w in ports:
            x = (x << w) | (d[p] & ((1 << w) - 1))
        return x
    (run_dir / "vectors.hex").write_text("".join(f"{pack(v, ref.inputs):x}\n" for v in vecs))
    (run_dir / "expected.hex").write_text("".join(f"{pack(e, ref.outputs):x}\n" for e in exp))
    tb = run_dir / "tb.v"
    tb.write_text(TEMPLATES.get_template("block_tb.v.j2").render(
        block=name, top=t, ref=ref, n=len(vecs), win=win, wout=wout, clock=specmod.load().clock_port))
    kitv = paths.stdcell_ref("verilog")
    exe = run_dir / "tb.vvp"
    ours = [] if kit_only(name) else [str(LIB / f"{LIBRARY}.v")]
    tool([paths.tool("iverilog"), "-g2012", "-o", str(exe), "-s", "tb", str(tb), str(netlist),
          *ours, str(kitv / "sg13g2_stdcell.v"), str(kitv / "sg13g2_udp.v")],
         run_dir / "iverilog.log", run_dir, name, "sim")
    out = tool([paths.tool("vvp"), "-n", str(exe)], run_dir / "vvp.log", run_dir, name, "sim")
    try:
        r = parse_sim(out)
    except ParseError as e:
        raise StepError(name, "sim", str(e), run_dir / "vvp.log") from None
    r["expected_vectors"] = len(vecs)
    return r


def _run(name: str, work: Path) -> dict:
    sp = specmod.load()
    period = sp.period(top(name))
    times: dict[str, float] = {}
    res: dict = {"block": name, "cores": paths.cores(), "commit": commit(),
                 "date": time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())}
    prep = _timed(times, name, "prepare", lambda: prepare(name, work, sp))
    res["library"] = prep
    mk = Path(prep["mk"])
    logs = work / "logs"
    for st in ORFS_STAGES:
        _timed(times, name, st, lambda st=st: orfs(name, st, work, mk, logs / f"orfs_{st}.log"))
    r = orfs_results(work, name)
    final = {k: r / f"6_final.{k}" for k in ("gds", "odb", "v", "def")}
    for k, f in final.items():
        if not f.is_file():
            raise StepError(name, "finish", f"the flow wrote no {f.name}", logs / "orfs_finish.log")
    report = orfs_logs(work, name) / "6_report.json"
    try:
        m = json.loads(report.read_text())
        res["cells"] = def_components(final["def"].read_text())
        res["area"] = {"instances_um2": m["finish__design__instance__area"],
                       "core_um2": m["finish__design__core__area"],
                       "die_um2": m["finish__design__die__area"],
                       "utilisation": m["finish__design__instance__utilization"]}
    except (OSError, KeyError, ValueError) as e:
        raise StepError(name, "finish", f"cannot read the flow's figures: {e}", report) from None
    res["flow"] = orfs_inputs(name, orfs_logs(work, name))
    inst = netlist_instances(final["v"].read_text())
    res["ours"] = sorted(m for m, _ in inst.values() if m.startswith(LIBRARY.split("_")[0] + "_"))

    counts = _timed(times, name, "drc", lambda: drc_block(name, final["gds"], work / "drc"))
    res["drc"] = {"errors": sum(counts.values()), "by_rule": counts}

    def do_lvs():
        (work / "lvs").mkdir()
        cdl = work / "lvs" / f"{name}.cdl"
        lvs_netlist(name, work, lvs_masters(prep["admitted"]), cdl)
        return lvs_block(name, final["gds"], cdl, work / "lvs")
    ok, line = _timed(times, name, "lvs", do_lvs)
    res["lvs"] = {"match": ok, "result": line}

    def do_rcx():
        """One SPEF per rule file the kit ships; each scene reads the one of its rules."""
        d = work / "rcx"
        d.mkdir()
        kit = rule_files()
        for c, rules in rcx_rules(sp).items():
            if rules not in kit:
                raise StepError(name, "rcx", f"scene {c}'s RC rules {rules} are not among the kit's "
                                f"({', '.join(f.name for f in kit)})")
        for rules in kit:
            spef = spef_of(work, rules)
            s = d / f"rcx_{spef.stem}.tcl"
            log = d / f"rcx_{spef.stem}.log"
            s.write_text(rcx_script(final["odb"], rules, spef))
            openroad(s, log, d, name, "rcx")
            if not spef.is_file() or "*D_NET" not in spef.read_text():
                raise StepError(name, "rcx", f"OpenRCX wrote no nets into {spef.name}", log)
        return [f.name for f in kit]
    res["rcx_rules"] = _timed(times, name, "rcx", do_rcx)
    nets = routed_nets(final["v"].read_text())
    res["bounds"] = _timed(times, name, "bounds", lambda: bounds(name, work, rule_files(), nets))

    sdc = sdc_file(name)

    def do_sta():
        return timing(name, work, sdc, sp, work / "sta", period)
    scenes, least, probes = _timed(times, name, "sta", do_sta)
    res["sta"] = {"scenes": scenes, "least_period_ns": least, "period_probes": probes,
                  "period_ns": period, "nets": len(nets)}
    res["sim"] = _timed(times, name, "sim", lambda: simulate(name, final["v"], work / "sim"))
    res["seconds"] = times
    res["failures"] = verdict(res, sp)
    return res


def bounds(name: str, work: Path, rules: list[Path], nets: list[str]) -> dict:
    """The totals of every routed net in the SPEF of every rule file (as exact decimal
    strings, for result.json); a SPEF missing or unreadable stops the stage."""
    totals = {}
    for f in rules:
        spef = spef_of(work, f)
        if not spef.is_file():
            raise StepError(name, "bounds", f"no SPEF extracted with {f.name}", spef)
        try:
            t = spef_totals(spef.read_text())
        except ParseError as e:
            raise StepError(name, "bounds", f"{spef.name}: {e}", spef) from None
        totals[f.name] = {n: [str(v) for v in t[n]] for n in nets if n in t}
    return {"rules": [f.name for f in rules], "nets": nets, "totals": totals}


def bound_inputs(b: dict, sp: specmod.Spec) -> tuple:
    """A result's bound data as judge_bounds takes it: totals as decimals, the rule files of
    the setup and of the hold scenes."""
    totals = {f: {n: tuple(Decimal(x) for x in v) for n, v in t.items()} for f, t in b["totals"].items()}
    name_of = {c: Path(k.rcx_rules).name for c, k in sp.corners.items()}
    setup = list(dict.fromkeys(name_of[c] for c in sp.setup_scenes))
    hold = list(dict.fromkeys(name_of[c] for c in sp.hold_scenes))
    return totals, setup, hold


def flow_expectations(name: str, sp: specmod.Spec) -> tuple[dict[str, list[str]], dict[str, float]]:
    """What judge_flow holds ORFS to: the Liberty and LEF files sign-off reads (the kit's from
    libs.ref, of the ORFS corners, and, but in a kit-only twin, ours) and the specification's
    hold repair margins."""
    ours = not kit_only(name)
    libs = flow_liberty(sp, ours)
    kit = kit_views(sp)
    lefs = [kit["tech_lef"], kit["sc_lef"]] + ([library_files()["lef"]] if ours else [])
    return ({"liberty": [str(f) for c in libs for f in libs[c]], "lef": [str(f) for f in lefs]},
            {"cts": sp.hold_margin_cts_ns, "grt": sp.hold_margin_grt_ns})


def verdict(res: dict, sp: specmod.Spec) -> list[str]:
    bad = judge_flow(res["flow"], *flow_expectations(res["block"], sp))
    bad += judge_drc(res["drc"]["by_rule"]) + judge_lvs(res["lvs"]["match"], res["lvs"]["result"])
    totals, setup, hold = bound_inputs(res["bounds"], sp)
    bad += judge_bounds(res["block"], totals, res["bounds"]["rules"], setup, hold, res["bounds"]["nets"])
    bad += judge_sta(res["sta"]["scenes"], sp)
    bad += judge_sim(res["sim"], res["sim"]["expected_vectors"])
    return bad


# --- what a run says ------------------------------------------------------------------

def commit() -> str:
    """The commit the run was made from, and the tracked files the work tree had changed."""
    import subprocess
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=paths.ROOT, text=True,
                              capture_output=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "diff", "--name-only", "HEAD"], cwd=paths.ROOT, text=True,
                                 capture_output=True, check=True).stdout.split()
    except (OSError, subprocess.CalledProcessError):
        return "unknown (no git)"
    return head + (f" (work tree changed: {', '.join(changed)})" if changed else "")


def _slack(v) -> str:
    return "-" if v is None else f"{v:+.3f}"


def summary(r: dict) -> str:
    s = r["sta"]["scenes"]
    least = r["sta"]["least_period_ns"]
    return (f"[ufabench] block {r['block']}: {len(r['ours'])} of our cells "
            f"({', '.join(sorted(set(r['ours'])))}); DRC {r['drc']['errors']}; "
            f"LVS {'match' if r['lvs']['match'] else 'MISMATCH'}; "
            + "; ".join(f"{c} setup {_slack(v.get('setup'))} hold {_slack(v.get('hold'))}" for c, v in s.items())
            + f"; least period {least if least is None else f'{least:.3f}'} ns; simulation "
            f"{r['sim']['checked']} vectors, {r['sim']['errors']} wrong; "
            + ("PASS" if not r["failures"] else f"FAIL ({len(r['failures'])})"))


def report(r: dict) -> str:
    """One block's section of reports/blocks.md."""
    name, sp = r["block"], specmod.load()
    s = r["sta"]["scenes"]
    lib = r["library"]
    L = [f"## {name}", "",
         f"Run: `make block BLOCK={name}`, {r['date']}, commit {r['commit']}, {r['cores']} cores. "
         f"Period {r['sta']['period_ns']} ns (the specification's).", "",
         (f"A kit-only twin of {top(name)} (its RTL, SDC and die): the kit's cells alone, synthesised "
          "freely; none of our views enter the flow." if lib.get("kit_only") else
          f"Admitted library cells in this build: {len(lib['admitted'])}. DONT_USE: "
          + ("; ".join(f"{c} ({w})" for c, w in sorted(lib["dont_use"].items())) or "none") + "."), "",
         "| cell | count |", "|---|---|"]
    L += [f"| {c} | {n} |" for c, n in r["cells"].items()]
    a = r["area"]
    L += ["", f"Area (the flow's figures): instances {a['instances_um2']:.1f} um2 in a core of "
              f"{a['core_um2']:.1f} um2 (die {a['die_um2']:.0f} um2), utilisation {100 * a['utilisation']:.1f} %.", "",
          "| scene (Liberty / RC, rule file) | setup slack ns | hold slack ns | slew / cap / fanout violations |",
          "|---|---|---|---|"]
    for c, k in sp.corners.items():
        v = s.get(c, {})
        viol = v.get("violations", {})
        mark = [w for w, where in (("setup", sp.setup_scenes), ("hold", sp.hold_scenes)) if c in where]
        mark = f" ({' and '.join(mark)} sign-off)" if mark else ""
        L.append(f"| {c} ({k.liberty} / {k.rc}, {Path(k.rcx_rules).name}){mark} | {_slack(v.get('setup'))} | "
                 f"{_slack(v.get('hold'))} | {viol.get('slew', '-')} / {viol.get('capacitance', '-')} / "
                 f"{viol.get('fanout', '-')} |")
    least = r["sta"]["least_period_ns"]
    L += ["", f"Setup is judged at {', '.join(sp.setup_scenes)} and hold at {', '.join(sp.hold_scenes)} "
              "(the specification's sign-off scenes), at the stated period; the other scenes are reported.", "",
          f"Least period by setup (setup met at {', '.join(sp.setup_scenes)}, IO delays "
          f"{100 * sp.io_fraction:g} % of the period, routed netlist fixed; bisection, "
          f"{r['sta']['period_probes']} OpenSTA runs): "
          + ("none up to the search's limit" if least is None else f"{least:.3f} ns")
          + f"; hold is judged at the stated {r['sta']['period_ns']} ns and reported beside it.", ""]
    L += hold_report(r, sp)
    L += bounds_report(r, sp)
    L += [f"Kit DRC (`run_drc.py --no_density`) on the merged GDS: {r['drc']['errors']} errors"
          + (f" ({', '.join(f'{k} {n}' for k, n in r['drc']['by_rule'].items())})" if r['drc']['errors'] else "")
          + f". Kit LVS (`run_lvs.py --run_mode=deep`) against the routed netlist's CDL (the kit's "
            f"CDL{'' if lib.get('kit_only') else ' and our hand-written ones'}, fillers included): {r['lvs']['result'].rstrip('.')}.",
          "Routed nets without parasitics: " + ", ".join(
              f"{c} {len(r['sta']['scenes'][c].get('unannotated', []))}" for c in sp.corners)
          + f" (of {r['sta']['nets']} nets that join two or more pins).",
          f"Gate-level simulation (Icarus, routed netlist): {r['sim']['checked']} of "
          f"{r['sim']['expected_vectors']} vectors checked, {r['sim']['errors']} wrong.", "",
          "Time per stage (s): " + ", ".join(f"{k} {r['seconds'][k]}" for k in STAGES if k in r["seconds"])
          + f"; total {sum(r['seconds'].values()):.0f} s.", "",
          "Verdict: " + ("pass" if not r["failures"] else "FAIL: " + "; ".join(r["failures"])), ""]
    return "\n".join(L)


def hold_report(r: dict, sp: specmod.Spec) -> list[str]:
    """Where ORFS's hold repair ended on its own parasitics, beside the sign-off hold at each
    hold scene, and what the flow read (from ORFS's logs)."""
    f, s = r["flow"], r["sta"]["scenes"]
    ws = f["hold_ws"]
    L = [f"Hold: ORFS repairs hold at its corners ({sp.setup_corner} {sp.hold_corner}) with the "
         f"specification's margins, {sp.hold_margin_cts_ns:g} ns after clock-tree synthesis and "
         f"{sp.hold_margin_grt_ns:g} ns after global routing (HOLD_SLACK_MARGIN per ORFS target; its logs: "
         + ", ".join(f"{k} {'/'.join(f'{m:g}' for m in v if m is not None) or 'none'} ns"
                     for k, v in f["hold_margins"].items()) + "). Its worst hold slack on its own "
         "parasitics, and the sign-off hold:", "",
         "| where | parasitics | worst hold slack ns | endpoint |", "|---|---|---|---|",
         f"| ORFS, after the repair after clock-tree synthesis | placement estimate | {_slack(ws['cts'])} | - |",
         f"| ORFS, after the repair after global routing | global-route estimate | {_slack(ws['grt'])} | - |",
         f"| ORFS, final report | OpenRCX, the platform's rules (the kit's nominal set) | {_slack(ws['finish'])} | - |"]
    for c in sp.hold_scenes:
        k = sp.corners[c]
        L.append(f"| sign-off {c} ({k.liberty}) | OpenRCX, {Path(k.rcx_rules).name} | "
                 f"{_slack(s.get(c, {}).get('hold'))} | {s.get(c, {}).get('hold_endpoint') or '-'} |")
    L += ["", "Liberty and LEF files ORFS read (its logs): " + ", ".join(
        f"`{_where(x)}`" for x in list(f["liberty"]) + list(f["lef"])) + ".", ""]
    return L


def _where(f: str) -> str:
    """A path as the report gives it: under the kit as $PDK_ROOT/..., under the project relative."""
    p = Path(f)
    for root, label in ((paths.ROOT, ""), (paths.pdk_root().parent, "$PDK_ROOT/")):
        if p.is_relative_to(root):
            return label + p.relative_to(root).as_posix()
    return f


def bounds_report(r: dict, sp: specmod.Spec) -> list[str]:
    """The bound check's lines of a block's report: per rule file the summed R and C over the
    routed nets and on how many nets it gives the least and the greatest of each."""
    b = r["bounds"]
    totals, setup, hold = bound_inputs(b, sp)
    nets = b["nets"]
    ext = bound_extremes(totals, nets)
    L = [f"RC bound check: the routed block extracted by OpenRCX with each of the {len(b['rules'])} rule "
         f"files the kit ships ({RCX_RULES_DIR}); per net, R and C apart, the setup scenes' rules "
         f"({', '.join(setup)}) must give the greatest and the hold scenes' rules ({', '.join(hold)}) "
         f"the least over all of them ({len(nets)} routed nets; a tie counts for each file).", "",
         "| rule file | summed R (ohm) | summed C (fF) | nets with the least R | the greatest R | the least C | the greatest C |",
         "|---|---|---|---|---|---|---|"]
    for f in b["rules"]:
        t = totals.get(f, {})
        sr = sum((t[n][0] for n in nets if n in t), Decimal(0))
        sc = sum((t[n][1] for n in nets if n in t), Decimal(0))
        L.append(f"| {f} | {float(sr):.0f} | {float(sc):.1f} | "
                 + " | ".join(str(ext[q][w].get(f, 0)) for q in QUANTITIES for w in ("least", "greatest"))
                 + " |")
    bad = judge_bounds(r["block"], totals, b["rules"], setup, hold, nets)
    L += ["", "Bound check: " + ("met on every net." if not bad else
                                 f"{len(bad)} misses; first: " + "; ".join(bad[:3]) + "."), ""]
    return L


def write_report() -> Path:
    parts = ["# Blocks: placed, routed and signed off", "",
             "Generated by `make blocks-report` from the last `make block` run of each block in build/; "
             "do not edit. Flow: OpenROAD-flow-scripts on its ihp-sg13g2 platform with the kit's views "
             "from libs.ref and lib/ beside them (a kit-only twin without lib/). Sign-off: the kit's DRC and LVS decks on the merged GDS, SPEF from OpenRCX "
             "with the specification's rules per corner, OpenSTA with the kit's Liberty (libs.ref) and "
             "ours, one scene per corner/RC pair of the specification (../shared/spec/blocks.yaml).", ""]
    done = [r for r in (read_result(b) for b in all_blocks()) if r]
    missing = [b for b in all_blocks() if not read_result(b)]
    for r in done:
        parts.append(report(r))
    if missing:
        parts += [f"Not run in this build: {', '.join(missing)}.", ""]
    f = paths.REPORTS / "blocks.md"
    f.write_text("\n".join(parts))
    return f

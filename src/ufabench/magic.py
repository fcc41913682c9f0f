"""Render a cell's geometry as Magic Tcl (jinja2) and drive Magic 8.3 in batch."""
from __future__ import annotations

import re
from pathlib import Path

import jinja2

from . import paths, tech
from .cell import Cell
from .layout.shapes import MAGIC_TYPE, PAINT_ORDER, CellLayout, Rect
from .run import StepError, tool

TEMPLATES = jinja2.Environment(
    loader=jinja2.PackageLoader("ufabench", "templates"),
    undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True,
    keep_trailing_newline=True)


def _fmt(v: float) -> str:
    return f"{v:.3f}".rstrip("0").rstrip(".") if v != 0 else "0"


class _R:
    def __init__(self, r: Rect):
        self.x0, self.y0, self.x1, self.y1 = (_fmt(r.x0), _fmt(r.y0), _fmt(r.x1), _fmt(r.y1))


def render_layout(cell: Cell, lay: CellLayout) -> str:
    by_layer = lay.by_layer()
    paint = [(MAGIC_TYPE[k], [_R(r) for r in by_layer[k]]) for k in PAINT_ORDER if by_layer[k]]
    ports = []
    order = cell.netlist.ports            # port numbers follow the CDL's port order
    W = lay.width
    for idx, name in enumerate(order, 1):
        if name in ("VDD", "VSS"):
            y = tech.CELL_H if name == "VDD" else 0.0
            rect = Rect(0, tech.snap(y - tech.RAIL_HW), W, tech.snap(y + tech.RAIL_HW))
            ports.append(dict(name=name, rect=_R(rect), index=idx, cls="inout",
                              use="power" if name == "VDD" else "ground", abut=True))
        else:
            for rect in lay.pins[name]:
                ports.append(dict(name=name, rect=_R(rect), index=idx, use="signal", abut=False,
                                  cls="input" if name in cell.inputs else "output"))
    hints = [(-tech.PSD_XEXT, tech.PSD_BAND[0], W + tech.PSD_XEXT, tech.PSD_BAND[1]),
             (-tech.PSD_XEXT, tech.PSD_TIE[0], W + tech.PSD_XEXT, tech.PSD_TIE[1])]
    return TEMPLATES.get_template("layout.tcl.j2").render(
        name=cell.name, width=_fmt(W), sites=round(W / tech.SITE_W), paint=paint, ports=ports,
        placement=lay.stats.get("placement", {"n": [], "p": []}),
        psd_hints=" ".join(_fmt(tech.snap(v)) for h in hints for v in h))


def magic_cmd(script: Path) -> list[str]:
    return [paths.tool("magic"), "-dnull", "-noconsole", "-rcfile", str(paths.magicrc()), str(script)]


def _run(cell: str, step: str, script: Path, log: Path) -> str:
    out = tool(magic_cmd(script), log, script.parent, cell, step, timeout=600)
    if "UFA-MAGIC-DONE" not in out:
        raise StepError(cell, step, "Magic stopped before the end of its script", log)
    bad = [l for l in out.splitlines() if re.search(r"^Error|couldn't|invalid command", l)
           and "couldn't be read" not in l]
    if bad:
        raise StepError(cell, step, f"Magic: {bad[0][:160]}", log)
    return out


def draw(cell: Cell, layout_tcl: Path, outdir: Path) -> dict[str, Path]:
    """Run the layout source in Magic; write .mag, GDS and LEF into outdir."""
    name = cell.name
    for stale in outdir.glob(f"{name}.*"):
        if stale.suffix in (".mag", ".gds", ".lef", ".ext", ".spice"):
            stale.unlink()
    script = outdir / "magic_draw.tcl"
    script.write_text(
        f"source {layout_tcl}\nsave {name}\ngds write {name}.gds\n"
        f"lef write {name}.lef -pinonly\nputs UFA-MAGIC-DONE\nquit -noprompt\n")
    _run(name, "layout", script, outdir / "magic_draw.log")
    files = {k: outdir / f"{name}.{k}" for k in ("mag", "gds", "lef")}
    for k, f in files.items():
        if not f.is_file() or f.stat().st_size == 0:
            raise StepError(name, "layout", f"Magic wrote no {f.name}", outdir / "magic_draw.log")
    return files


def extract(cell: Cell, mag: Path, outdir: Path) -> Path:
    """Extract devices and every parasitic capacitance (cthresh 0) from the .mag."""
    name = cell.name
    if not mag.is_file():
        raise StepError(name, "extract", f"no layout to extract: {mag} is missing")
    (outdir / f"{name}.mag").write_bytes(mag.read_bytes())
    script = outdir / "magic_extract.tcl"
    script.write_text(
        f"load {name}\nextract all\next2spice lvs\next2spice cthresh 0\next2spice rthresh 0\n"
        f"ext2spice -o {name}.spice\nputs UFA-MAGIC-DONE\nquit -noprompt\n")
    _run(name, "extract", script, outdir / "magic_extract.log")
    sp = outdir / f"{name}.spice"
    if not sp.is_file() or ".subckt" not in sp.read_text().lower():
        raise StepError(name, "extract", "Magic wrote no subcircuit", outdir / "magic_extract.log")
    try:
        read_extracted(sp.read_text(), name)
    except ValueError as e:
        raise StepError(name, "extract", f"{sp.name}: {e}", outdir / "magic_extract.log") from None
    sp.write_text(canonical_caps(sp.read_text()))
    return sp


_DEVICE_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


def read_extracted(text: str, name: str) -> dict:
    """What ext2spice wrote for one cell, every line read: comments, one .subckt <name> with
    its ports, its devices (X-cards of the kit's sg13_lv MOS with key=value parameters) and
    capacitors (C-cards: two nodes, a value), .ends. Returns ports, devices (model per card)
    and capacitor values in farad; ValueError names the first line it cannot read."""
    from .cdl import value
    ports, devices, caps, state = None, [], [], "before"
    for no, line in enumerate(text.splitlines(), 1):
        f = line.split()
        if not f or f[0].startswith("*"):
            continue
        where = f"line {no} '{line.strip()[:80]}'"
        key = f[0].lower()
        if key == ".subckt":
            if state != "before" or len(f) < 3 or f[1] != name:
                raise ValueError(f"{where}: not the one .subckt {name}")
            ports, state = f[2:], "in"
        elif key == ".ends":
            if state != "in":
                raise ValueError(f"{where}: .ends outside .subckt {name}")
            state = "after"
        elif state != "in":
            raise ValueError(f"{where}: outside .subckt {name}")
        elif key.startswith("x"):
            params = [p for p in f[6:] if "=" in p]
            if len(f) < 6 or f[5] not in _DEVICE_MODELS or len(params) != len(f) - 6:
                raise ValueError(f"{where}: cannot read the device")
            for p in params:
                try:
                    value(p.split("=", 1)[1])
                except ValueError:
                    raise ValueError(f"{where}: cannot read {p}") from None
            devices.append(f[5])
        elif key.startswith("c"):
            try:
                if len(f) != 4:
                    raise ValueError
                caps.append(value(f[3]))
            except ValueError:
                raise ValueError(f"{where}: cannot read the capacitor") from None
        else:
            raise ValueError(f"{where}: cannot read it")
    if state != "after":
        raise ValueError(f".subckt {name} " + ("missing" if state == "before" else "has no .ends"))
    return {"ports": ports, "devices": devices, "caps": caps}


def canonical_caps(text: str) -> str:
    """Magic writes its coupling capacitors in hash order, which differs run to run; ngspice's
    matrix order and hence its time steps follow element order, so the same layout gave
    Liberty values differing in the fourth digit. Within each subcircuit, sort the capacitors
    by node pair, name them in that order and drop the zero-valued ones: one layout, one netlist."""
    out, caps = [], []

    def flush():
        caps.sort()
        out.extend(f"C{i} {a} {b} {v}" for i, (a, b, v) in enumerate(caps))
        caps.clear()

    for l in text.splitlines():
        f = l.split()
        if len(f) == 4 and f[0][0] in "Cc":
            if f[3] not in ("0", "0f"):
                caps.append((min(f[1], f[2]), max(f[1], f[2]), f[3]))
            continue
        if f and f[0].lower() == ".ends":
            flush()
        out.append(l)
    flush()
    return "\n".join(out) + "\n"

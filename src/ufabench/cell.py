"""A cell is declared in data: cells/<name>/cell.yaml (pins, function, source) beside its
hand-written schematic cells/<name>/<name>.cdl."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from . import cdl, tech
from .paths import CELLS_DIR

POWER = ("VDD", "VSS")
LIBRARY = "ufa_sg13g2"


class CellError(ValueError):
    pass


@dataclass
class Cell:
    name: str
    folder: Path
    description: str
    topology: str
    inputs: list[str]
    outputs: list[str]
    function: dict[str, str]
    netlist: cdl.Subckt
    source: str = ""
    layout: dict = field(default_factory=dict)   # optional placement hints

    @property
    def cdl_path(self) -> Path:
        return self.folder / f"{self.name}.cdl"

    @property
    def pins(self) -> list[str]:
        return self.inputs + self.outputs

    @property
    def transistors(self) -> int:
        return len(self.netlist.devices)

    @property
    def pass_inputs(self) -> list[str]:
        """Inputs that carry an output's charge: joined to an output through transistor
        channels alone (source to drain, not through VDD or VSS), as in a pass-gate XOR or a
        transmission-gate output. Such an input's load depends on the output's load, which an
        NLDM pin capacitance taken at one load does not follow."""
        parent = {n: n for n in self.netlist.nets()}

        def root(n: str) -> str:
            while parent[n] != n:
                parent[n] = parent[parent[n]]
                n = parent[n]
            return n
        for d in self.netlist.devices:
            if d.d not in POWER and d.s not in POWER:
                parent[root(d.d)] = root(d.s)
        outs = {root(o) for o in self.outputs}
        return [i for i in self.inputs if root(i) in outs]


_EXPR = re.compile(r"^[A-Za-z0-9_ ()~&|^!]+$")


def load(name_or_folder: str | Path) -> Cell:
    folder = Path(name_or_folder)
    if not folder.is_dir():
        folder = CELLS_DIR / str(name_or_folder)
    name = folder.name
    spec_path = folder / "cell.yaml"
    if not spec_path.is_file():
        raise CellError(f"{name}: no cell.yaml in {folder}")
    try:
        spec = yaml.safe_load(spec_path.read_text())
    except yaml.YAMLError as e:
        raise CellError(f"{name}: {spec_path}: {str(e).splitlines()[0]}") from None
    if not isinstance(spec, dict):
        raise CellError(f"{name}: {spec_path} is not a mapping")
    for key in ("description", "topology", "inputs", "outputs", "function"):
        if key not in spec:
            raise CellError(f"{name}: {spec_path} has no '{key}'")
    if spec.get("name", name) != name:
        raise CellError(f"{name}: cell.yaml names '{spec['name']}', folder is '{name}'")
    try:
        net = cdl.read(folder / f"{name}.cdl")
    except FileNotFoundError:
        raise CellError(f"{name}: no {name}.cdl in {folder}") from None
    except cdl.CdlError as e:
        raise CellError(f"{name}: {e}") from None
    cell = Cell(name=name, folder=folder, description=spec["description"],
                topology=str(spec["topology"]), inputs=list(spec["inputs"]),
                outputs=list(spec["outputs"]), function=dict(spec["function"]),
                netlist=net, source=spec.get("source", ""), layout=spec.get("layout") or {})
    _check(cell)
    return cell


def _check(c: Cell) -> None:
    n = c.netlist
    if n.name != c.name:
        raise CellError(f"{c.name}: CDL .SUBCKT is named '{n.name}'")
    want = sorted(c.pins + list(POWER))
    if sorted(n.ports) != want:
        raise CellError(f"{c.name}: CDL ports {n.ports} differ from cell.yaml pins {want}")
    if set(c.function) != set(c.outputs):
        raise CellError(f"{c.name}: function must give every output {c.outputs}")
    for out, expr in c.function.items():
        if not _EXPR.match(expr):
            raise CellError(f"{c.name}: function of {out} '{expr}' is not a Verilog expression")
        used = set(re.findall(r"[A-Za-z_][A-Za-z0-9_]*", expr))
        if not used <= set(c.inputs):
            raise CellError(f"{c.name}: function of {out} uses {sorted(used - set(c.inputs))}")
    nets = n.nets()
    for p in c.pins:
        if p not in nets - set(n.ports) and not any(p in (d.d, d.g, d.s) for d in n.devices):
            raise CellError(f"{c.name}: pin {p} connects to no device")
    for d in n.devices:
        if abs(d.l - tech.POLY_W) > 1e-6:
            raise CellError(f"{c.name}: {d.name} has l={d.l}u; cells use L {tech.POLY_W}u")
        bulk = "VSS" if d.kind == "n" else "VDD"
        if d.b != bulk:
            raise CellError(f"{c.name}: {d.name} bulk is {d.b}, must be {bulk}")
        wmax = tech.N_W_MAX if d.kind == "n" else tech.P_W_MAX
        if not tech.W_MIN <= d.w <= wmax + 1e-9:
            raise CellError(f"{c.name}: {d.name} w={d.w}u outside {tech.W_MIN}..{wmax}u")


def all_cells() -> list[str]:
    return sorted(p.name for p in CELLS_DIR.iterdir() if (p / "cell.yaml").is_file())

"""Read and write the hand-written CDL schematics (kit style: flat M-cards)."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class CdlError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str          # 'n' or 'p'
    d: str
    g: str
    s: str
    b: str
    w: float           # um
    l: float           # um

    @property
    def model(self) -> str:
        return "sg13_lv_nmos" if self.kind == "n" else "sg13_lv_pmos"


@dataclass
class Subckt:
    name: str
    ports: list[str]
    devices: list[Device]
    pininfo: dict[str, str] = field(default_factory=dict)

    def nets(self) -> set[str]:
        out = set(self.ports)
        for dv in self.devices:
            out |= {dv.d, dv.g, dv.s, dv.b}
        return out


def value(text: str) -> float:
    """A SPICE number with an optional scale letter (f p n u m), in SI units."""
    m = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.strip())
    if not m:
        raise ValueError(text)
    return float(m.group(1)) * _SCALE[m.group(2)]


def _value_um(text: str, where: str) -> float:
    try:
        return round(value(text) * 1e6, 6)
    except ValueError:
        raise CdlError(f"{where}: cannot read value '{text}'") from None


def parse(text: str, source: str = "<cdl>") -> Subckt:
    lines: list[tuple[int, str]] = []
    for no, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:])
        else:
            lines.append((no, raw))
    sub: Subckt | None = None
    ended = False
    for no, line in lines:
        where = f"{source}:{no}"
        s = line.strip()
        if not s:
            continue
        if s.upper().startswith("*.PININFO"):
            if sub is None:
                raise CdlError(f"{where}: *.PININFO before .SUBCKT")
            for item in s.split()[1:]:
                pin, _, d = item.partition(":")
                sub.pininfo[pin] = d
            continue
        if s.startswith("*"):
            continue
        tok = s.split()
        key = tok[0].upper()
        if key == ".SUBCKT":
            if sub is not None:
                raise CdlError(f"{where}: only one .SUBCKT per cell file")
            if len(tok) < 3:
                raise CdlError(f"{where}: .SUBCKT needs a name and ports")
            sub = Subckt(tok[1], tok[2:], [])
        elif key == ".ENDS":
            ended = True
        elif key.startswith("M"):
            if sub is None or ended:
                raise CdlError(f"{where}: device outside .SUBCKT")
            if len(tok) < 6:
                raise CdlError(f"{where}: M-card needs d g s b model")
            model = tok[5]
            if model not in MODELS:
                raise CdlError(f"{where}: model '{model}' is not sg13_lv_nmos/sg13_lv_pmos")
            params = {}
            for p in tok[6:]:
                k, eq, v = p.partition("=")
                if not eq:
                    raise CdlError(f"{where}: parameter '{p}' is not key=value")
                params[k.lower()] = v
            for need in ("w", "l"):
                if need not in params:
                    raise CdlError(f"{where}: {tok[0]} has no {need}=")
            if params.get("ng", "1") != "1" or params.get("m", "1") != "1":
                raise CdlError(f"{where}: {tok[0]}: only m=1 ng=1 devices are supported")
            sub.devices.append(Device(tok[0], MODELS[model], tok[1], tok[2], tok[3], tok[4],
                                      _value_um(params["w"], where), _value_um(params["l"], where)))
        elif key.startswith("X"):
            raise CdlError(f"{where}: subcircuit calls are not allowed; write flat M-cards")
        else:
            raise CdlError(f"{where}: cannot read '{s}'")
    if sub is None:
        raise CdlError(f"{source}: no .SUBCKT")
    if not ended:
        raise CdlError(f"{source}: .SUBCKT {sub.name} has no .ENDS")
    if not sub.devices:
        raise CdlError(f"{source}: .SUBCKT {sub.name} has no devices")
    names = [d.name for d in sub.devices]
    dup = {n for n in names if names.count(n) > 1}
    if dup:
        raise CdlError(f"{source}: duplicate device names {sorted(dup)}")
    return sub


def read(path: Path) -> Subckt:
    return parse(Path(path).read_text(), str(path))


def _fmt_len(um: float) -> str:
    nm = um * 1000
    return f"{um:.2f}u" if nm >= 1000 else f"{nm:.2f}n"


def format_device(dv: Device) -> str:
    return (f"{dv.name} {dv.d} {dv.g} {dv.s} {dv.b} {dv.model} m=1 "
            f"w={_fmt_len(dv.w)} l={_fmt_len(dv.l)} ng=1")


def write(sub: Subckt) -> str:
    out = [f".SUBCKT {sub.name} {' '.join(sub.ports)}"]
    if sub.pininfo:
        out.append("*.PININFO " + " ".join(f"{p}:{d}" for p, d in sub.pininfo.items()))
    out += [format_device(d) for d in sub.devices]
    out.append(".ENDS")
    return "\n".join(out) + "\n"


def positional_wrapper(text: str, name: str, ports: list[str]) -> str:
    """The hand-written CDL as every netlist uses it: its subcircuit, verbatim but renamed
    <name>_handwritten, called by position from a top subcircuit <name> with the declared
    `ports`. The top's port k meets the hand-written line's port k, whatever that port is named."""
    sub = parse(text, name)
    if sub.name != name:
        raise CdlError(f"{name}: the CDL's .SUBCKT is named '{sub.name}'")
    if sorted(sub.ports) != sorted(ports):
        raise CdlError(f"{name}: the CDL's ports {sub.ports} are not the declared {ports}")
    inner = f"{name}_handwritten"
    body, n = re.subn(rf"^(\s*\.SUBCKT\s+){re.escape(name)}(?=\s)", rf"\g<1>{inner}", text,
                      count=1, flags=re.M | re.I)
    if n != 1:
        raise CdlError(f"{name}: no '.SUBCKT {name}' line to rename")
    call = " ".join(ports)
    return (f"* {name} called by position in its declared port order (ufabench, for LVS)\n"
            f"{body.rstrip()}\n\n.SUBCKT {name} {call}\nX0 {call} {inner}\n.ENDS\n")

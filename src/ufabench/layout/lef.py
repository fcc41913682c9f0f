"""The cell's LEF: Magic's LEF write for the macro's frame (class, size, site, symmetry, pin
directions, antenna areas), with the pins and obstructions the project writes itself from the
generator's net of every shape.

- A signal pin is ALL Metal1 and Metal2 of its net, in one PORT: the router may land a Via1
  anywhere on it and never sees its own net as a blockage.
- A power pin is all Metal1 of its net (the rail and the straps to the devices), as the kit's
  cells have it; its rail is the abutment shape.
- OBS holds every other net's Metal1 and Metal2 and every Via1 cut of the cell (V1.b holds
  between any two cuts, so a router via must keep its distance from ours whatever their
  nets). GatPoly is not in it, as in the kit's LEF: the router works from Metal1 up, and
  pin_access found the same access points without it in half the time.
"""
from __future__ import annotations

import re

from .. import tech
from .geometry import DBU, region
from .shapes import CellLayout, Rect

LEF_LAYER = {"m1": "Metal1", "m2": "Metal2", "via1": "Via1"}
POWER = ("VDD", "VSS")


class LefError(RuntimeError):
    pass


def _rects(rects: list[Rect]) -> list[tuple[float, float, float, float]]:
    """Merged shapes as non-overlapping rectangles (horizontal slabs), in a fixed order."""
    out = []
    for t in region(rects).decompose_trapezoids_to_region().each():
        b = t.bbox()
        out.append((b.left * DBU, b.bottom * DBU, b.right * DBU, b.top * DBU))
    return sorted(out, key=lambda r: (r[1], r[0], r[3], r[2]))


def _layer_block(layer: str, rects, indent: str) -> list[str]:
    if not rects:
        return []
    return [f"{indent}LAYER {LEF_LAYER[layer]} ;"] + [
        f"{indent}  RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;" for x0, y0, x1, y1 in rects]


def via1_cuts(lay: CellLayout) -> list[Rect]:
    """The drawn Via1 cuts: Magic paints a via1 area of 0.20 um and writes a 0.19 um cut at
    its centre."""
    out = []
    for s in lay.shapes:
        if s.layer == "via1":
            r = s.rect
            out.append(Rect.around((r.x0 + r.x1) / 2, (r.y0 + r.y1) / 2, tech.VIA1 / 2))
    return out


def by_net(lay: CellLayout, layer: str) -> dict[str, list[Rect]]:
    out: dict[str, list[Rect]] = {}
    for s in lay.shapes:
        if s.layer == layer:
            if s.net is None:
                raise LefError(f"{lay.name}: a {layer} shape without a net at {s.rect}")
            out.setdefault(s.net, []).append(s.rect)
    return out


def pins_and_obs(lay: CellLayout, pins: list[str]) -> tuple[dict[str, list[str]], list[str]]:
    """The PORT of every pin (signal pins and VDD/VSS) and the OBS statement, as LEF lines."""
    m1, m2 = by_net(lay, "m1"), by_net(lay, "m2")
    ports = {}
    for net in list(pins) + list(POWER):
        if net not in m1:
            raise LefError(f"{lay.name}: pin {net} has no Metal1")
        lines = _layer_block("m1", _rects(m1[net]), "      ")
        if net not in POWER:
            lines += _layer_block("m2", _rects(m2.get(net, [])), "      ")
        ports[net] = ["    PORT"] + lines + ["    END"]
    own = set(pins) | set(POWER)
    obs_m1 = [r for n, rs in m1.items() if n not in own for r in rs]
    obs_m2 = [r for n, rs in m2.items() if n not in pins for r in rs]
    obs = ["  OBS"]
    obs += _layer_block("m1", _rects(obs_m1), "    ")
    obs += _layer_block("via1", _rects(via1_cuts(lay)), "    ")
    obs += _layer_block("m2", _rects(obs_m2), "    ")
    obs.append("  END")
    return ports, obs if len(obs) > 2 else []


def rewrite(magic_lef: str, lay: CellLayout, pins: list[str]) -> str:
    """Magic's LEF of the cell with each PIN's PORTs and the OBS replaced by ours."""
    name = lay.name
    ports, obs = pins_and_obs(lay, pins)
    m = re.search(rf"^MACRO {re.escape(name)}\n(.*?)^END {re.escape(name)}\n", magic_lef, re.M | re.S)
    if not m:
        raise LefError(f"{name}: Magic's LEF has no MACRO {name}")
    body = m.group(1)
    out, cur, seen = [], None, set()
    skipping = False
    for line in body.splitlines():
        s = line.strip()
        if s.startswith("PIN "):
            cur = s.split()[1]
            if cur not in ports:
                raise LefError(f"{name}: Magic's LEF has pin {cur}, which the cell does not declare")
            seen.add(cur)
            out.append(line)
            continue
        if cur is not None:
            if s == f"END {cur}":
                out += ports[cur] + [line]
                cur = None
            elif s == "PORT":
                skipping = True
            elif skipping:
                skipping = s != "END"
            else:
                out.append(line)
            continue
        if s == "OBS":
            skipping = True
            continue
        if skipping:
            skipping = s != "END"
            continue
        out.append(line)
    missing = sorted(set(ports) - seen)
    if missing:
        raise LefError(f"{name}: Magic's LEF has no pin {', '.join(missing)}")
    # OBS goes after the last pin, before anything that follows the pins
    at = max(i for i, l in enumerate(out) if l.strip().startswith("END ")) + 1
    out[at:at] = obs
    return (magic_lef[:m.start(1)] + "\n".join(out) + "\n" + magic_lef[m.end(1):])

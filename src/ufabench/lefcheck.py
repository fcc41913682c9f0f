"""LEF against layout. The nets come from the GDS itself (KLayout's connectivity: Activ
outside GatPoly, GatPoly, Cont, Metal1, Via1, Metal2, named by the Metal1 labels), not from
the generator that wrote the LEF. A cell's LEF is right when:

- every pin shape lies on the drawn metal of its own net, on its own layer;
- every signal pin holds all Metal1 and Metal2 of its net (the router never sees its own net
  as a blockage), and every other net's Metal1 and Metal2 lies under OBS (a power net's
  under its pin or OBS);
- every Via1 cut lies under OBS;
- no pin shape overlaps OBS on its layer.
"""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as kdb

# GDS layer/datatype of the kit (as Magic writes them)
GDS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
       "Metal2": (10, 0)}
LABELS = ((8, 25), (8, 2))           # Metal1 text, Metal1 pin
POWER = ("VDD", "VSS")


def read_lef(lef: Path) -> dict:
    """{'pins': {pin: {layer: [rect]}}, 'obs': {layer: [rect]}} of the (first) macro, um."""
    pins: dict[str, dict[str, list]] = {}
    obs: dict[str, list] = {}
    cur, end, layer = None, None, None      # the block being read, and the line that ends it
    for line in lef.read_text().splitlines():
        s = line.strip()
        m = re.match(r"PIN (\S+)", s)
        if m:
            cur, end = pins.setdefault(m.group(1), {}), f"END {m.group(1)}"
            continue
        if s == "OBS":
            cur, end = obs, "END"
            continue
        if s == end:
            cur, end = None, None
            continue
        m = re.match(r"LAYER (\S+)", s)
        if m:
            layer = m.group(1)
            continue
        m = re.match(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)", s)
        if m and cur is not None:
            cur.setdefault(layer, []).append(tuple(float(v) for v in m.groups()))
    return {"pins": pins, "obs": obs}


def lef_pins(lef: Path) -> dict[str, dict[str, list]]:
    return read_lef(lef)["pins"]


def _region(rects) -> kdb.Region:
    r = kdb.Region()
    for x0, y0, x1, y1 in rects:
        r.insert(kdb.Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000)))
    return r.merged()


def layout_nets(gds: Path, top: str) -> tuple[dict[str, dict[str, kdb.Region]], dict[str, kdb.Region]]:
    """Per labelled net, its Metal1 and Metal2 as drawn; and every Via1 cut."""
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise ValueError(f"{gds.name} has no cell {top}")
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, cell, []))
    layers = {}
    for name, (ln, dt) in GDS.items():
        layers[name] = l2n.make_layer(ly.layer(ln, dt), name)
    text = l2n.make_text_layer(ly.layer(*LABELS[0]), "m1_text")
    pin_text = l2n.make_text_layer(ly.layer(*LABELS[1]), "m1_pin_text")
    sd = layers["Activ"] - layers["GatPoly"]
    l2n.register(sd, "sd")
    m1, m2, poly, cont, via1 = (layers[k] for k in ("Metal1", "Metal2", "GatPoly", "Cont", "Via1"))
    for a, b in ((sd, cont), (poly, cont), (cont, m1), (m1, via1), (via1, m2), (m1, text), (m1, pin_text)):
        l2n.connect(a, b)
    for lay in (sd, poly, cont, m1, via1, m2):
        l2n.connect(lay)
    l2n.extract_netlist()
    nets: dict[str, dict[str, kdb.Region]] = {}
    circuit = l2n.netlist().circuit_by_name(top) or next(l2n.netlist().each_circuit_top_down())
    for k, net in enumerate(circuit.each_net()):
        name = net.name or f"$unnamed{k}"
        got = nets.setdefault(name, {"Metal1": kdb.Region(), "Metal2": kdb.Region()})
        for lname, reg in (("Metal1", m1), ("Metal2", m2)):
            got[lname] += l2n.shapes_of_net(net, reg, True)
    for n in nets.values():
        for k in n:
            n[k].merge()
    fixed = {"Via1": kdb.Region(cell.begin_shapes_rec(ly.layer(*GDS["Via1"]))).merged()}
    return nets, fixed


def _where(reg: kdb.Region) -> str:
    b = reg.bbox()
    return f"({b.left / 1000:.3f} {b.bottom / 1000:.3f} {b.right / 1000:.3f} {b.top / 1000:.3f})"


def check(lef: Path, gds: Path, top: str) -> list[str]:
    """Problems found, one line each; empty when the LEF is true to the layout."""
    view = read_lef(lef)
    pins, obs = view["pins"], view["obs"]
    if not pins:
        return ["LEF has no pins"]
    nets, fixed = layout_nets(gds, top)
    obs_reg = {layer: _region(r) for layer, r in obs.items()}
    problems = []
    for name, shapes in sorted(pins.items()):
        if name not in nets:
            problems.append(f"pin {name}: no net of that name in the layout")
            continue
        for layer, rects in sorted(shapes.items()):
            if layer not in ("Metal1", "Metal2"):
                problems.append(f"pin {name}: shape on {layer}, not Metal1 or Metal2")
                continue
            off = _region(rects) - nets[name][layer]
            if not off.is_empty():
                problems.append(f"pin {name}: {layer} shape {_where(off)} is off its net's metal")
            inside = _region(rects) & obs_reg.get(layer, kdb.Region())
            if not inside.is_empty():
                problems.append(f"pin {name}: {layer} shape {_where(inside)} lies in OBS")
    for name, layers in sorted(nets.items()):
        for layer, drawn in sorted(layers.items()):
            if drawn.is_empty():
                continue
            own = _region(pins.get(name, {}).get(layer, []))
            if name in pins and name not in POWER:
                left = drawn - own
                what = "not in its pin"
            else:
                left = drawn - own - obs_reg.get(layer, kdb.Region())
                what = "neither in a pin nor in OBS"
            if not left.is_empty():
                problems.append(f"net {name}: {layer} {_where(left)} {what}")
    for layer, drawn in fixed.items():
        left = drawn - obs_reg.get(layer, kdb.Region())
        if not left.is_empty():
            problems.append(f"{layer} {_where(left)} not in OBS")
    return problems

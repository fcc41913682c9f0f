"""Planted layout faults, shared by the cell and the block tests: each damages one cell of a
layout in place (a copy the test wrote), so every instance of that cell carries it."""
from __future__ import annotations

import klayout.db as kdb


def metal1_spacing_cut(ly: kdb.Layout, cell: kdb.Cell, gap_nm: int = 100) -> kdb.Box:
    """Grow one Metal1 shape toward a facing neighbour until only gap_nm is left (M1.b: 180)."""
    li = ly.find_layer(8, 0)
    m1 = kdb.Region(cell.shapes(li)).merged()
    pairs = m1.space_check(400, False, kdb.Metrics.Projection)   # neighbours within 0.40 um
    for ep in pairs.each():
        a, b = ep.first, ep.second
        if a.dx() == 0 and b.dx() == 0 and min(a.length(), b.length()) >= 160:
            gap = abs(a.p1.x - b.p1.x)
            lo = max(min(a.p1.y, a.p2.y), min(b.p1.y, b.p2.y))
            hi = min(max(a.p1.y, a.p2.y), max(b.p1.y, b.p2.y))
            step = (gap - gap_nm) * (1 if b.p1.x > a.p1.x else -1)
            grow = kdb.Box(min(a.p1.x, a.p1.x + step), lo, max(a.p1.x, a.p1.x + step), hi)
            cell.shapes(li).insert(grow)
            return grow
    raise AssertionError(f"{cell.name}: no facing Metal1 edges to plant the fault on")


def remove_lone_poly_contact(ly: kdb.Layout, cell: kdb.Cell) -> kdb.Box:
    """Delete a poly contact that is the only one on its GatPoly island: the gate floats."""
    cont, poly = ly.find_layer(6, 0), ly.find_layer(5, 0)
    act = kdb.Region(cell.shapes(ly.find_layer(1, 0)))
    polys = kdb.Region(cell.shapes(poly)).merged()
    gate_conts = [s for s in cell.shapes(cont).each()
                  if act.interacting(kdb.Region(s.bbox())).is_empty()]
    for s in gate_conts:
        island = polys.interacting(kdb.Region(s.bbox()))
        on_island = [c for c in gate_conts if not island.interacting(kdb.Region(c.bbox())).is_empty()]
        if len(on_island) == 1:
            box = s.bbox()
            cell.shapes(cont).erase(s)
            return box
    raise AssertionError(f"{cell.name}: no poly island with a single contact")



def kit_cell_as_ours(kit_gds: str, kit_cell: str, name: str, out: str, pad_sites: int = 0,
                     site_nm: int = 480) -> None:
    """A kit cell's layout, flattened and renamed `name`, written to `out`: the copy the kit
    check must find. With pad_sites > 0 it sits one site in from the left of a boundary that
    many sites wider, its Metal1 rails and its well-tie Activ strips drawn over the full new
    width, as a copy disguised by padding would be."""
    src = kdb.Layout()
    src.read(kit_gds)
    ly = kdb.Layout()
    ly.dbu = src.dbu
    top = ly.create_cell(name)
    shift = kdb.Trans(site_nm if pad_sites else 0, 0)
    for li in src.layer_indexes():
        dst = ly.layer(src.get_info(li))
        region = kdb.Region(src.cell(kit_cell).begin_shapes_rec(li))
        top.shapes(dst).insert(region.transformed(shift))
    if pad_sites:
        bnd = ly.layer(189, 4)
        h = kdb.Region(top.shapes(bnd)).bbox().height()
        w = kdb.Region(top.shapes(bnd)).bbox().right + (pad_sites - 1) * site_nm
        top.shapes(bnd).clear()
        top.shapes(bnd).insert(kdb.Box(0, 0, w, h))
        m1, act = ly.layer(8, 0), ly.layer(1, 0)
        for y0, y1 in ((-220, 220), (h - 220, h + 220)):        # rails, 0.44 um on the edges
            top.shapes(m1).insert(kdb.Box(0, y0, w, y1))
        for y0, y1 in ((-150, 150), (h - 150, h + 150)):        # substrate and n-well ties
            top.shapes(act).insert(kdb.Box(0, y0, w, y1))
    ly.write(out)

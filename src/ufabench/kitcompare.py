"""Prove a cell is our own: look for every cell of sg13g2_stdcell anywhere inside ours.

A kit cell counts as found when its Activ, GatPoly and Metal1 all lie inside ours at one
placement: its left edge on one of our site positions (0.48 um steps from our left boundary,
the whole kit cell inside our boundary), as drawn or mirrored about its vertical axis. An
exact copy is the case where nothing else is there; a kit cell padded with a site, or with
shapes of our own beside it, is found the same way. Only kit cells with a transistor (GatPoly
over Activ) are looked for: a filler's rails and ties are in every cell of the row by design.

`search` is the pure part (regions in, verdict out); `compare` reads the two GDS files."""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from . import paths

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0)}
BOUNDARY = (189, 4)
SITE_UM = 0.48


def regions(layout: kdb.Layout, cell: kdb.Cell) -> tuple[kdb.Box, dict[str, kdb.Region]]:
    """The cell's boundary (prBoundary, else its bounding box) and its three layers, merged."""
    regs = {}
    for name, (l, d) in LAYERS.items():
        li = layout.find_layer(l, d)
        regs[name] = kdb.Region(cell.begin_shapes_rec(li)).merged() if li is not None else kdb.Region()
    bi = layout.find_layer(*BOUNDARY)
    box = kdb.Region(cell.begin_shapes_rec(bi)).bbox() if bi is not None else kdb.Box()
    if box.empty():
        box = cell.bbox()
    return box, regs


def at_origin(regs: dict[str, kdb.Region], box: kdb.Box, mirror: bool) -> dict[str, kdb.Region]:
    """Moved so the boundary's lower left is the origin; mirrored about the cell's vertical
    axis if asked."""
    t = kdb.Trans(kdb.Trans.M90, box.right + box.left, 0) if mirror else kdb.Trans()
    move = kdb.Trans(-box.left, -box.bottom)
    return {k: r.transformed(t).transformed(move) for k, r in regs.items()}


def has_transistor(regs: dict[str, kdb.Region]) -> bool:
    return not (regs["GatPoly"] & regs["Activ"]).is_empty()


def search(ours: dict[str, kdb.Region], our_w: int, our_h: int,
           kit: dict[str, tuple[int, int, dict[str, kdb.Region]]], site: int) -> dict:
    """Every kit cell at every site offset inside ours, as drawn and mirrored.
    `ours` and each kit cell's regions are at the origin (database units); `kit` maps a name to
    (width, height, regions). Returns the placements tried, the first kit cell found (None if
    none) and, for the report, the nearest miss: the placement leaving the least kit area
    (all three layers) outside ours."""
    tried, found, nearest, least = 0, None, None, None
    for name in sorted(kit):
        kw, kh, kregs = kit[name]
        if kw > our_w or kh != our_h or not has_transistor(kregs):
            continue
        for mirror in (False, True):
            theirs = at_origin(kregs, kdb.Box(0, 0, kw, kh), mirror)
            for k in range((our_w - kw) // site + 1):
                moved = {n: r.moved(k * site, 0) for n, r in theirs.items()}
                tried += 1
                outside = sum((moved[n] - ours[n]).area() for n in LAYERS)
                where = f"{name} at site {k}" + (" mirrored" if mirror else "")
                if least is None or outside < least:
                    least, nearest = outside, where
                if outside == 0 and found is None:
                    found = where
    return {"placements": tried, "found": found, "copy": found is not None,
            "nearest": nearest, "nearest_outside_dbu2": least}


_KIT: dict | None = None


def kit_cells() -> tuple[dict, float]:
    """sg13g2_stdcell's cells at the origin: name -> (width, height, regions); and the dbu."""
    global _KIT
    if _KIT is None:
        ly = kdb.Layout()
        ly.read(str(paths.stdcell_gds()))
        cells = {}
        for c in ly.each_cell():
            if c.name.startswith("sg13g2_"):
                box, regs = regions(ly, c)
                cells[c.name] = (box.width(), box.height(), at_origin(regs, box, False))
        _KIT = (cells, ly.dbu)
    return _KIT


def compare(gds: Path, top: str) -> dict:
    ly = kdb.Layout()
    ly.read(str(gds))
    if not ly.has_cell(top):
        raise ValueError(f"{gds} has no cell {top}")
    box, regs = regions(ly, ly.cell(top))
    kit, kdbu = kit_cells()
    if abs(ly.dbu - kdbu) > 1e-12:
        raise ValueError(f"{gds}: database unit {ly.dbu} um, the kit's is {kdbu} um")
    r = search(at_origin(regs, box, False), box.width(), box.height(), kit, round(SITE_UM / ly.dbu))
    out = dict(r)
    out["nearest_outside_um2"] = (None if r["nearest_outside_dbu2"] is None
                                  else round(r["nearest_outside_dbu2"] * ly.dbu ** 2, 4))
    del out["nearest_outside_dbu2"]
    out["kit_cells"] = sum(1 for w, h, g in kit.values() if has_transistor(g))
    return out

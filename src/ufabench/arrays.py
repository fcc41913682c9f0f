"""Abutment array: every cell side by side in rows, alternate rows flipped as a placer
flips them, cells mirrored, and kit cells (read in place from the kit) on both sides."""
from __future__ import annotations

import fcntl
import hashlib
import json
from pathlib import Path

import klayout.db as kdb

from . import paths, signoff
from .run import StepError

TOP = "ufa_abutment_array"
KIT_NEIGHBOURS = ("sg13g2_inv_1", "sg13g2_xor2_1")
# What the flow puts beside our cells after placement and routing: the kit's decaps (Metal1
# 0.13 um from their edges) and fill cells
KIT_FILLERS = ("sg13g2_decap_4", "sg13g2_fill_1", "sg13g2_decap_8", "sg13g2_fill_2")
H = 3780  # nm


def _boundary_width(cell: kdb.Cell, layout: kdb.Layout) -> int:
    li = layout.find_layer(189, 4)
    box = kdb.Region(cell.begin_shapes_rec(li)).bbox() if li is not None else cell.bbox()
    return box.width()


def build(gds_files: dict[str, Path], out: Path, rows: int = 4) -> dict:
    ly = kdb.Layout()
    ly.dbu = 0.001
    for name, f in sorted(gds_files.items()):
        src = kdb.Layout()
        src.read(str(f))
        c = ly.create_cell(name)
        c.copy_tree(src.cell(name))
    kit = kdb.Layout()
    kit.read(str(paths.stdcell_gds()))
    for name in KIT_NEIGHBOURS + KIT_FILLERS:
        c = ly.create_cell(name)
        c.copy_tree(kit.cell(name))
    top = ly.create_cell(TOP)
    ours = sorted(gds_files)
    placed = 0
    for r in range(rows + 2):
        y = r * H
        flipped = r % 2 == 1
        shift = r % max(1, len(ours))
        seq = ours[shift:] + ours[:shift]
        if r < rows:
            # kit | ours | kit | ours mirrored | kit ; the order rotates per row so every
            # cell meets different neighbours
            row = ([(KIT_NEIGHBOURS[0], False)] + [(c, False) for c in seq] + [(KIT_NEIGHBOURS[1], False)]
                   + [(c, True) for c in reversed(seq)] + [(KIT_NEIGHBOURS[0], True)])
        else:
            # every cell between decaps and fill cells, as drawn and mirrored
            row = [(KIT_FILLERS[0], False)]
            for k, c in enumerate(seq + seq):
                row += [(c, k >= len(seq)), (KIT_FILLERS[(k + r) % len(KIT_FILLERS)], k % 2 == 1)]
        x = 0
        for name, mirror in row:
            cell = ly.cell(name)
            w = _boundary_width(cell, ly)
            if not flipped:
                t = kdb.Trans(2, True, x + w, y) if mirror else kdb.Trans(0, False, x, y)
            else:
                t = kdb.Trans(2, False, x + w, y + H) if mirror else kdb.Trans(0, True, x, y + H)
            top.insert(kdb.CellInstArray(cell.cell_index(), t))
            placed += 1
            x += w
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return {"instances": placed, "rows": rows + 2}


def run(cells: list[str], force: bool = False) -> dict:
    """Build the array of the cells whose layout is done and run the kit DRC on it."""
    from .flow import read_status
    gds = {}
    for c in cells:
        if read_status(c, "layout")["status"] == "ok":
            gds[c] = paths.cell_build(c) / "layout" / f"{c}.gds"
    root = paths.BUILD / "array"
    root.mkdir(parents=True, exist_ok=True)
    # one run at a time: two runs of the kit DRC in the same folder delete each other's reports
    with open(root / ".lock", "a") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        return _run(cells, gds, root, force)


def _run(cells: list[str], gds: dict[str, Path], root: Path, force: bool) -> dict:
    status_file = root / "status.json"
    h = hashlib.sha256()
    for c in sorted(gds):
        h.update(c.encode())
        h.update(gds[c].read_bytes())
    fp = h.hexdigest()
    if not force and status_file.is_file():
        old = json.loads(status_file.read_text())
        if old.get("fingerprint") == fp and old.get("status") == "ok":
            return old
    missing = sorted(set(cells) - set(gds))
    if not gds:
        st = {"status": "fail", "message": "no cell has a layout", "fingerprint": fp}
    else:
        try:
            info = build(gds, root / f"{TOP}.gds")
            counts = signoff.drc(root / f"{TOP}.gds", TOP, root / "drc", "abutment array")
            st = {"status": "ok", "cells": sorted(gds), "missing": missing, **info,
                  "errors": sum(counts.values()), "by_rule": dict(sorted(counts.items())),
                  "fingerprint": fp}
        except StepError as e:
            st = {"status": "fail", "message": e.msg, "log": str(e.log), "fingerprint": fp}
    paths.write_whole(status_file, json.dumps(st, indent=1, sort_keys=True))
    return st

"""Geometry clean-up on finished routing: close same-net gaps and notches narrower than the
spacing rule (the router only keeps *different* nets apart)."""
from __future__ import annotations

import klayout.db as kdb

from .shapes import Rect

DBU = 0.001


def box(r: Rect) -> kdb.Box:
    return kdb.Box(round(r.x0 / DBU), round(r.y0 / DBU), round(r.x1 / DBU), round(r.y1 / DBU))


def rect(b: kdb.Box) -> Rect:
    return Rect(round(b.left * DBU, 4), round(b.bottom * DBU, 4), round(b.right * DBU, 4), round(b.top * DBU, 4))


def region(rects) -> kdb.Region:
    reg = kdb.Region()
    for r in rects:
        reg.insert(box(r))
    return reg.merged()


def close_gaps(by_net: dict[str, list[Rect]], spacing: float, width: float, inside: Rect,
               keep_out: list[tuple[Rect, float]] = (), inside_net: dict[str, Rect] | None = None
               ) -> tuple[dict[str, list[Rect]], list[str]]:
    """Close same-net gaps and notches below `spacing` (a morphological closing of each
    net's shapes). A patch is the closing's own piece, or its box grown to `width` where the
    piece would leave a neck narrower than the width rule; it is kept only where it stays
    inside `inside` (or the net's own limit in `inside_net`), `spacing` from other nets and
    the given distance from keep-out rectangles. Returns the patches per net and the gaps
    that remain."""
    d = round(spacing / DBU)
    wmin = round(width / DBU)
    h = (d + 1) // 2 + 1
    inside_net = inside_net or {}
    regs = {n: region(rs) for n, rs in by_net.items()}
    added: dict[str, list[Rect]] = {n: [] for n in by_net}
    unfixed: list[str] = []
    keep = [(kdb.Region(box(k)), round(s / DBU)) for k, s in keep_out]
    for net in sorted(regs):
        limit = box(inside_net.get(net, inside))
        others = kdb.Region()
        for m, r in regs.items():
            if m != net:
                others += r
        closed = regs[net].sized(h, h, 2).sized(-h, -h, 2)
        patches = (closed - regs[net]).merged()
        for p in patches.each():
            b = p.bbox()
            wide = b.enlarged(max(0, (wmin - b.width() + 1) // 2), max(0, (wmin - b.height() + 1) // 2))
            # the exact patch, or where it would leave a neck below the width rule, its box
            for cand in (kdb.Region(p), kdb.Region(wide)):
                cb = cand.bbox()
                if not (limit.contains(cb.p1) and limit.contains(cb.p2)):
                    continue
                if not others.interacting(cand.sized(d - 1)).is_empty():
                    continue
                if any(not k.interacting(cand.sized(s - 1)).is_empty() or not (k & cand).is_empty()
                       for k, s in keep):
                    continue
                merged = (regs[net] + cand).merged()
                if merged.width_check(wmin).count() > regs[net].width_check(wmin).count():
                    continue
                regs[net] = merged
                for t in cand.decompose_trapezoids_to_region().each():
                    added[net].append(rect(t.bbox()))
                break
        for ep in regs[net].space_check(d).each():
            b = ep.bbox()
            unfixed.append(f"{net} gap at ({b.left * DBU:.3f},{b.bottom * DBU:.3f})")
    return added, unfixed


def fix_min_area(by_net: dict[str, list[Rect]], min_area: float, spacing: float, inside: Rect,
                 grid: float = 0.005, inside_net: dict[str, Rect] | None = None
                 ) -> tuple[dict[str, list[Rect]], list[str]]:
    """Grow pieces smaller than `min_area` (M1.d, M2.d) along their longer side, or across,
    where the growth stays inside `inside` (or the net's own limit in `inside_net`) and keeps
    `spacing` to other nets."""
    inside_net = inside_net or {}
    d = round(spacing / DBU)
    amin = min_area / DBU / DBU
    step = round(grid / DBU)
    regs = {n: region(rs) for n, rs in by_net.items()}
    added: dict[str, list[Rect]] = {n: [] for n in by_net}
    small: list[str] = []
    for net in sorted(regs):
        limit = box(inside_net.get(net, inside))
        others = kdb.Region()
        for m, r in regs.items():
            if m != net:
                others += r
        for poly in list(regs[net].each()):
            if poly.area() >= amin:
                continue
            b = poly.bbox()
            done = False
            horizontal_first = b.width() >= b.height()
            for horiz in (horizontal_first, not horizontal_first):
                g = b
                while g.area() < amin:
                    g = g.enlarged(step, 0) if horiz else g.enlarged(0, step)
                gr = kdb.Region(g)
                if limit.contains(g.p1) and limit.contains(g.p2) and others.interacting(gr.sized(d - 1)).is_empty():
                    regs[net] = (regs[net] + gr).merged()
                    added[net].append(rect(g))
                    done = True
                    break
            if not done:
                small.append(f"{net} piece of {poly.area() * DBU * DBU:.3f} um2 at "
                             f"({b.left * DBU:.3f},{b.bottom * DBU:.3f})")
    return added, small


def pin_rects(m1: list[Rect], cuts: list[Rect], min_w: float) -> list[Rect]:
    """The plain Metal1 of a net (outside its contact and via cuts, which Magic keeps as
    contact tiles, not Metal1), as rectangles at least min_w wide that lie inside it: the
    places for the net's labels. (The plain Metal1 eroded by half the width, in slabs, each
    grown back: a pad beside a cut is found whole, not as slabs too thin to hold a label.)"""
    free = region(m1) - region(cuts)
    h = round(min_w / DBU / 2)
    out = []
    for t in free.sized(-h, -h, 2).decompose_trapezoids_to_region().each():
        out.append(rect(t.bbox().enlarged(h, h)))
    return sorted(out, key=lambda r: (r.y0, r.x0))

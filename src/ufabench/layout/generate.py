"""From a cell's schematic to its geometry: place, build the fixed row geometry, route,
close same-net gaps. The result is drawn by Magic (see magic.py)."""
from __future__ import annotations

import math

from .. import tech
from ..cell import Cell
from . import geometry, place
from .place import Placement
from .route import Fixed, Grid, Router, RoutingError, Terminal
from .shapes import CellLayout, Rect

SUPPLY = ("VDD", "VSS")


class LayoutError(RuntimeError):
    pass


def diff_x(k: int) -> float:
    return tech.col_x(2 * k)


def gate_x(k: int) -> float:
    return tech.col_x(2 * k + 1)


def cell_width(nslots: int) -> float:
    need = diff_x(nslots) + tech.X_MARGIN
    return tech.snap(math.ceil(round(need / tech.SITE_W, 6)) * tech.SITE_W)


class Builder:
    def __init__(self, cell: Cell, pl: Placement):
        self.cell, self.pl = cell, pl
        self.pins = set(cell.pins)
        self.refs = place.terminal_refs(cell.netlist)
        self.width = cell_width(pl.nslots)
        self.nx = int(math.floor((self.width - tech.X_MARGIN - tech.X0) / tech.PITCH_X + 1e-6)) + 1
        self.lay = CellLayout(cell.name, self.width)
        self.fixed: list[Fixed] = []
        self.terms: list[Terminal] = []
        self.grid = Grid.of_width(self.nx)
        self.drawn: dict[str, dict[str, list[Rect]]] = {"poly": {}, "m1": {}, "m2": {}}

    def pin_room(self, x0: float, x1: float) -> bool:
        """Does pin Metal1 from x0 to x1 keep PIN_EDGE from the left and right edges?"""
        return x0 >= tech.PIN_EDGE - 1e-6 and x1 <= self.width - tech.PIN_EDGE + 1e-6

    def net_shape(self, layer: str, r: Rect, net: str) -> None:
        self.lay.add(layer, r, net)
        if layer in self.drawn:
            self.drawn[layer].setdefault(net, []).append(r)

    # -- the row template ----------------------------------------------------------------
    def template(self) -> None:
        W = self.width
        self.lay.add("nwell", Rect(-tech.NWELL_XEXT, tech.NWELL_Y0, W + tech.NWELL_XEXT, tech.NWELL_Y1))
        for net, yc in (("VSS", 0.0), ("VDD", tech.CELL_H)):
            rail = Rect(0, tech.snap(yc - tech.RAIL_HW), W, tech.snap(yc + tech.RAIL_HW))
            self.net_shape("m1", rail, net)
            self.fixed.append(Fixed("m1rail", rail, net))
        self.lay.add("psd", Rect(0, tech.TIE_VSS[0], W, tech.TIE_VSS[1]), "VSS")
        self.lay.add("nsd", Rect(0, tech.TIE_VDD[0], W, tech.TIE_VDD[1]), "VDD")
        x = tech.TIE_CONT_X0
        while x + tech.CONT <= W - 0.08 + 1e-9:
            self.lay.add("psc", Rect(x, -0.08, tech.snap(x + tech.CONT), 0.08), "VSS")
            self.lay.add("nsc", Rect(x, 3.70, tech.snap(x + tech.CONT), 3.86), "VDD")
            x = tech.snap(x + tech.TIE_CONT_PITCH)

    # -- devices -----------------------------------------------------------------------
    def devices(self) -> None:
        for kind in ("n", "p"):
            row = self.pl.row(kind)
            diff = "ndiff" if kind == "n" else "pdiff"
            gates = tuple((tech.snap(gate_x(k) - tech.POLY_W / 2), tech.snap(gate_x(k) + tech.POLY_W / 2))
                          for k, s in enumerate(row) if s is not None)
            for k, s in enumerate(row):
                if s is None:
                    continue
                w = s.dev.w
                y0, y1 = tech.act_y(kind, w)
                # Where a wider neighbour shares the column, stop 0.07 short of its gate
                # poly (Gat.d); the column's contacts then sit in the narrower part.
                xl = diff_x(k) - 0.15
                xr = diff_x(k + 1) + 0.15
                left, right = self.pl.slot(kind, k - 1), self.pl.slot(kind, k + 1)
                if left is not None and left.dev.w < w - 1e-9:
                    xl = gate_x(k - 1) + tech.POLY_W / 2 + tech.POLY_ACT_SPACE
                if right is not None and right.dev.w < w - 1e-9:
                    xr = gate_x(k + 1) - tech.POLY_W / 2 - tech.POLY_ACT_SPACE
                act = Rect(tech.snap(xl), y0, tech.snap(xr), y1)
                self.lay.add(diff, act)
                self.fixed.append(Fixed("activ", act, None, gates))
            for k in range(len(row) + 1):
                if place.needs_contact(self.pl, kind, k, self.refs, self.pins):
                    self.contact_column(kind, k)
        self.gates()

    def contact_column(self, kind: str, k: int) -> None:
        net = self.pl.diff_net(kind, k)
        a0, a1 = tech.act_y(kind, min(self.pl.diff_widths(kind, k)))
        lo, hi = a0 + tech.ACT_CONT_ENC, a1 - tech.ACT_CONT_ENC   # where a cut may sit
        if hi - lo < tech.CONT - 1e-9:
            raise LayoutError(f"diffusion column {kind}{k} ({net}) too narrow for a contact")
        x = diff_x(k)
        ctype = "ndc" if kind == "n" else "pdc"
        if net in SUPPLY:
            # One cut at the rail side and a strap into the rail; the rest of the column
            # stays free for Metal1 routing over the device.
            if kind == "n":
                c = Rect(tech.snap(x - 0.08), tech.snap(lo), tech.snap(x + 0.08), tech.snap(lo + tech.CONT))
                stub = Rect(c.x0, 0.0, c.x1, tech.snap(c.y1 + tech.M1_ENDCAP))
            else:
                c = Rect(tech.snap(x - 0.08), tech.snap(hi - tech.CONT), tech.snap(x + 0.08), tech.snap(hi))
                stub = Rect(c.x0, tech.snap(c.y0 - tech.M1_ENDCAP), c.x1, tech.CELL_H)
            self.lay.add(ctype, c, net)
            self.net_shape("m1", stub, net)
            self.fixed.append(Fixed("m1", stub, net))
            self.fixed.append(Fixed("dcont", c, net))
            return
        # A signal column offers a contact at every routing row it can reach; the router
        # takes the ones it needs.
        term = Terminal(net, f"{kind}-diffusion column {k}", kind="diff")
        i = 2 * k
        hx, hy = tech.DC_M1
        if net in self.pins and not self.pin_room(x - hx, x + hx):
            hx, hy = hy, hx       # end caps above and below: the pad keeps PIN_EDGE from the edge
        for j in range(tech.NROWS):
            y = tech.row_y(j)
            yc = min(max(y, lo + tech.CONT / 2), hi - tech.CONT / 2)
            if abs(yc - y) > tech.CONT / 2 + 1e-9:
                continue
            cut = Rect.around(x, yc, tech.CONT / 2)
            pad = Rect(tech.snap(x - hx), tech.snap(min(yc - hy, y - tech.HW["m1"])),
                       tech.snap(x + hx), tech.snap(max(yc + hy, y + tech.HW["m1"])))
            rid = self.grid.add("dc", [("dcont", cut), ("m1", pad)], [(ctype, cut), ("m1", pad)], at=(i, j))
            term.arcs.append((rid, self.grid.vid[("m1", i, j)]))
        if not term.arcs:
            raise LayoutError(f"diffusion column {kind}{k} ({net}) reaches no routing row")
        self.terms.append(term)

    def gates(self) -> None:
        for k in range(self.pl.nslots):
            gx = gate_x(k)
            parts = {}
            for kind in ("n", "p"):
                s = self.pl.slot(kind, k)
                if s is None:
                    continue
                y0, y1 = tech.gate_y(kind, s.dev.w)
                parts[kind] = (s.dev.g, Rect(tech.snap(gx - tech.POLY_W / 2), y0,
                                             tech.snap(gx + tech.POLY_W / 2), y1))
            if "n" in parts and "p" in parts and parts["n"][0] == parts["p"][0]:
                net = parts["n"][0]
                r = Rect(parts["n"][1].x0, parts["n"][1].y0, parts["p"][1].x1, parts["p"][1].y1)
                groups = [(net, [r], "shared gate")]
            else:
                if len(parts) == 2 and not tech.split_gate_ok(self.pl.n[k].dev.w, self.pl.p[k].dev.w):
                    raise RoutingError(f"gate slot {k}: NMOS and PMOS gates too close to split")
                groups = [(g, [r], f"{kind}-gate") for kind, (g, r) in parts.items()]
            for net, rects, label in groups:
                for r in rects:
                    self.net_shape("poly", r, net)
                    self.fixed.append(Fixed("poly", r, net))
                if net in SUPPLY:
                    raise LayoutError(f"gate tied to {net} at slot {k}: not supported")
                term = Terminal(net, f"{label} slot {k}", kind="gate")
                for j in range(tech.NROWS):
                    vid = self.grid.vid[("poly", 2 * k + 1, j)]
                    if any(self.grid.res[vid].shapes[0][1].touches(r) for r in rects):
                        term.arcs.append((None, vid))
                self.terms.append(term)

    # -- routing -----------------------------------------------------------------------
    def route(self) -> None:
        for net in self.cell.pins:
            if not any(t.net == net for t in self.terms):
                raise LayoutError(f"pin {net} has no device terminal in the layout")
            self.terms.append(Terminal(net, f"pin {net}", list(self.grid.pin_arcs), kind="pin"))
        result = Router(self.grid, self.fixed, self.terms, self.pins, self.width).run()
        self.lay.stats["route_iterations"] = result.iterations
        cuts: dict[tuple[str, str], list[Rect]] = {}
        space = {"pc": tech.CONT_SPACE, "ndc": tech.CONT_SPACE, "pdc": tech.CONT_SPACE,
                 "via1": tech.VIA1_SPACE}
        m2 = 0
        for net in sorted(result.used):
            for rid in result.used[net]:
                r = result.resources[rid]
                m2 += r.kind in ("m2", "v1")
                for layer, rect in r.draw:
                    if layer == "cont":
                        layer = "pc"
                    if layer in space:
                        # A second cut of the same net closer than the cut rule sits on
                        # pads that merge anyway: drop it (Cnt.b / V1.b).
                        mine = cuts.setdefault((net, layer), [])
                        if any(c.gap(rect) < space[layer] - 1e-6 for c in mine):
                            continue
                        mine.append(rect)
                    self.net_shape(layer, rect, net)
        self.lay.stats["m2_resources"] = m2
        self.access = dict(result.pins)

    def close(self) -> None:
        acts = [(fx.rect, tech.POLY_ACT_SPACE) for fx in self.fixed if fx.layer == "activ"]
        unfixed = []
        for layer, space, keep in (("poly", tech.POLY_SPACE, acts), ("m1", tech.M1_SPACE, []),
                                   ("m2", tech.M2_SPACE, [])):
            # half the spacing rule from the cell edge, so any neighbour can abut
            m = tech.snap(space / 2 + 0.005)
            inside = Rect(m, -1.0, tech.snap(self.width - m), tech.CELL_H + 1.0)
            # pin Metal1 keeps PIN_EDGE from the side edges (see tech.PIN_EDGE)
            pin_inside = Rect(tech.PIN_EDGE, -1.0, tech.snap(self.width - tech.PIN_EDGE), tech.CELL_H + 1.0)
            own = {net: pin_inside for net in self.pins} if layer == "m1" else {}
            added, left = geometry.close_gaps(self.drawn[layer], space, 2 * tech.HW[layer], inside, keep, own)
            for net, rects in added.items():
                for r in rects:
                    self.net_shape(layer, r, net)
            unfixed += [f"{layer}: {u}" for u in left]
            added, left = geometry.fix_min_area(self.drawn[layer], tech.MIN_AREA[layer], space, inside,
                                                inside_net=own)
            for net, rects in added.items():
                for r in rects:
                    self.net_shape(layer, r, net)
            unfixed += [f"{layer}: {u}" for u in left]
            if any(added.values()):
                # a piece grown to the minimum area can end closer than the spacing rule
                # to another piece of its own net (joined only on another layer): close again
                added, left = geometry.close_gaps(self.drawn[layer], space, 2 * tech.HW[layer], inside, keep, own)
                for net, rects in added.items():
                    for r in rects:
                        self.net_shape(layer, r, net)
                unfixed += [f"{layer}: {u}" for u in left]
        if unfixed:
            x = float(unfixed[0].split("(")[-1].split(",")[0])
            raise RoutingError(f"{len(unfixed)} same-net gaps could not be closed ({unfixed[0]})", x)
        # LEF pins: all plain Metal1 of each signal net (the router kept one place of each
        # free for a Via1 from above)
        for net in self.cell.pins:
            m1 = [s.rect for s in self.lay.shapes if s.net == net and s.layer == "m1"]
            cuts = [s.rect for s in self.lay.shapes if s.net == net and s.layer in ("pc", "ndc", "pdc", "via1")]
            rects = geometry.pin_rects(m1, cuts, tech.M1_W)
            if not rects:
                raise LayoutError(f"pin {net} has no plain Metal1 for a label")
            self.lay.pins[net] = rects


def describe(pl: Placement) -> dict[str, list[str]]:
    out = {}
    for kind in ("n", "p"):
        out[kind] = ["-" if s is None else ("~" if s.flip else "") + s.dev.name for s in pl.row(kind)]
    return out


def _build(cell: Cell, pl: Placement, tried: dict | None = None) -> Builder:
    """Build the layout of one placement. The widening and narrowing come back to the same
    placement at times; `tried` keeps each placement's outcome (the built layout or the
    routing error) so it is built once."""
    key = tuple(tuple(r) for r in describe(pl).values())
    if tried is not None and key in tried:
        got = tried[key]
        if isinstance(got, RoutingError):
            raise got
        return got
    try:
        b = Builder(cell, pl)
        b.template()
        b.devices()
        b.route()
        b.close()
    except RoutingError as e:
        if tried is not None:
            tried[key] = e
        raise
    if tried is not None:
        tried[key] = b
    return b


def generate(cell: Cell, seeds: int = 4, widenings: int | None = None) -> CellLayout:
    """Place and route `cell`. The best placements of a few annealing seeds are tried; where
    routing fails, a placement is widened at its congested break and routed again, the
    candidates in turn so the narrowest routable one wins. Empty columns that the final
    routing does not need are then taken out again."""
    pins = set(cell.pins)
    refs = place.terminal_refs(cell.netlist)
    if widenings is None:
        widenings = 6 + cell.transistors // 4
    if cell.layout:
        candidates = [place.from_hint(cell.netlist, cell.layout)]
    else:
        found = [place.anneal(cell.netlist, pins, seed=s) for s in range(1, seeds + 1)]
        candidates = sorted(found, key=lambda p: place.cost(p, refs, pins))[:2]
    errors = []
    done = None
    tried: dict = {}
    for attempt in range(widenings + 1):
        for idx, pl in enumerate(candidates):
            if pl is None:
                continue
            try:
                done = (_build(cell, pl, tried), pl, attempt)
                break
            except RoutingError as e:
                errors.append(f"{pl.nslots} slots: {e}")
                candidates[idx] = (None if e.hot_x is None else
                                   place.widen(pl, (e.hot_x - tech.X0) / (2 * tech.PITCH_X)))
        if done:
            break
    if not done:
        raise LayoutError("routing failed: " + "; ".join(errors[-3:]))
    b, pl, attempt = done
    removed = 0
    if attempt:
        for k in reversed(range(pl.nslots)):
            narrower = place.without_column(pl, k)
            if narrower is None or cell_width(narrower.nslots) >= b.width:
                continue
            try:
                b, pl = _build(cell, narrower, tried), narrower
                removed += 1
            except RoutingError:
                continue
    b.lay.stats.update(placement=describe(pl), slots=pl.nslots, width=b.width,
                       widened=attempt, narrowed=removed)
    return b.lay

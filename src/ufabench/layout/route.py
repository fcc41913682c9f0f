"""A three-layer grid router (GatPoly, Metal1, Metal2) for arbitrary transistor networks.

Every routing resource (a grid vertex, a wire between neighbours, a poly contact, a Via1)
carries its real rectangles. Two resources conflict when their rectangles of one layer come
closer than the kit's spacing rule; the router (negotiated congestion, PathFinder style)
lets no two nets hold conflicting resources, so different-net spacing holds by construction.
Same-net gaps are closed afterwards (geometry.close_gaps).
"""
from __future__ import annotations

import heapq
from collections import Counter, defaultdict
from dataclasses import dataclass, field

from .. import tech
from .shapes import Rect

LAYERS = ("poly", "m1", "m2")
# (layer a, layer b) -> minimum spacing between different nets
RULES = {
    ("poly", "poly"): tech.POLY_SPACE,
    ("m1", "m1"): tech.M1_SPACE,
    ("m2", "m2"): tech.M2_SPACE,
    ("cont", "cont"): tech.CONT_SPACE,     # poly contacts
    ("dcont", "dcont"): tech.CONT_SPACE,   # diffusion contacts
    ("cont", "dcont"): tech.CONT_SPACE,
    ("via1", "via1"): tech.VIA1_SPACE,
    ("m1", "m1rail"): tech.M1_WIDE_SPACE,
}
# Obstacles for everybody: poly or poly contacts near Activ (Gat.d, Cnt.e).
OBSTACLE_RULES = {("poly", "activ"): tech.POLY_ACT_SPACE, ("cont", "activ"): tech.PCONT_ACT_SPACE}
BASE = {"v": 0.01, "poly": 2.5, "m1": 1.0, "m2": 1.6, "pc": 2.0, "v1": 2.5, "pin": 0.5, "dc": 0.5}
INF = float("inf")


class RoutingError(RuntimeError):
    def __init__(self, msg: str, hot_x: float | None = None):
        super().__init__(msg)
        self.hot_x = hot_x      # where the contested resources gather (um), if any


@dataclass
class Resource:
    kind: str                      # 'v' vertex, 'poly'/'m1'/'m2' wire, 'pc', 'v1', 'pin'
    shapes: list[tuple[str, Rect]]  # rectangles used for conflicts
    draw: list[tuple[str, Rect]]    # rectangles drawn when used
    base: float
    at: tuple[int, int] | None = None   # grid place of a cut (contact, via, pin)


@dataclass
class Fixed:
    layer: str
    rect: Rect
    net: str | None                # None: obstacle for all (Activ)
    gate_x: tuple[tuple[float, float], ...] = ()   # Activ: x-ranges of the row's gates


@dataclass
class Terminal:
    """Something a net must reach: a gate's poly, a diffusion column, the net's pin.
    `arcs` are the ways into the routing grid: (resource taken, or None, grid vertex)."""
    net: str
    label: str
    arcs: list[tuple[int | None, int]] = field(default_factory=list)
    kind: str = ""


@dataclass
class RouteResult:
    used: dict[str, list[int]]
    pins: dict[str, Rect]
    resources: list[Resource]
    iterations: int


def _bins(rect: Rect, grow: float, size: float = 0.52):
    x0, x1 = int((rect.x0 - grow) // size), int((rect.x1 + grow) // size)
    y0, y1 = int((rect.y0 - grow) // size), int((rect.y1 + grow) // size)
    for bx in range(x0, x1 + 1):
        for by in range(y0, y1 + 1):
            yield bx, by


class Grid:
    """Routing graph over nx columns and tech.NROWS rows."""

    def __init__(self, nx: int):
        self.nx, self.ny = nx, tech.NROWS
        self.res: list[Resource] = []
        self.vid: dict[tuple[str, int, int], int] = {}     # vertex key -> resource id
        self.adj: dict[int, list[tuple[int, int]]] = defaultdict(list)  # vertex res -> (vertex res, arc res)
        self.pin_arcs: list[tuple[int, int]] = []        # (pin res, m1 vertex res)
        self._build()

    def add(self, kind, shapes, draw=None, at=None) -> int:
        self.res.append(Resource(kind, shapes, shapes if draw is None else draw, BASE[kind], at))
        return len(self.res) - 1

    def _build(self):
        X = [tech.col_x(i) for i in range(self.nx)]
        Y = [tech.row_y(j) for j in range(self.ny)]
        m2rows = set(tech.M2_ROWS)
        for layer in LAYERS:
            hw = tech.HW[layer]
            for i in range(self.nx):
                for j in range(self.ny):
                    if layer == "m2" and j not in m2rows:
                        continue
                    self.vid[(layer, i, j)] = self.add("v", [(layer, Rect.around(X[i], Y[j], hw))])
        for layer in LAYERS:
            hw = tech.HW[layer]
            for i in range(self.nx):
                for j in range(self.ny):
                    a = self.vid.get((layer, i, j))
                    if a is None:
                        continue
                    for di, dj in ((1, 0), (0, 1)):
                        b = self.vid.get((layer, i + di, j + dj))
                        if b is None:
                            continue
                        r = Rect(tech.snap(X[i] - hw), tech.snap(Y[j] - hw),
                                 tech.snap(X[i + di] + hw), tech.snap(Y[j + dj] + hw))
                        e = self.add(layer, [(layer, r)])
                        self.adj[a].append((b, e))
                        self.adj[b].append((a, e))
        for i in range(self.nx):
            for j in range(self.ny):
                x, y = X[i], Y[j]
                pc = self.add("pc", [("poly", Rect.around(x, y, tech.PC_PAD)),
                                      ("cont", Rect.around(x, y, tech.CONT / 2)),
                                      ("m1", Rect.around(x, y, *tech.PC_M1))], at=(i, j))
                a, b = self.vid[("poly", i, j)], self.vid[("m1", i, j)]
                self.adj[a].append((b, pc))
                self.adj[b].append((a, pc))
                if j in m2rows:
                    m1pad = Rect.around(x, y, *tech.V1_M1)
                    m2pad = Rect.around(x, y, *tech.V1_M2)
                    via = [("via1", Rect.around(x, y, tech.VIA1 / 2)), ("m1", m1pad), ("m2", m2pad)]
                    v1 = self.add("v1", via, [("via1", Rect.around(x, y, tech.V1_MAGIC)),
                                               ("m1", m1pad), ("m2", m2pad)], at=(i, j))
                    c = self.vid[("m2", i, j)]
                    self.adj[b].append((c, v1))
                    self.adj[c].append((b, v1))
                    # A pin keeps room for the block router's Via1 and Metal2 landing, and
                    # for a Metal2 wire to leave it (tech.PIN_ESCAPE) one way or another;
                    # only its Metal1 pad is drawn.
                    for escape in _escapes(x, y):
                        pin = self.add("pin", via + [("m2", escape)], [("m1", m1pad)], at=(i, j))
                        self.pin_arcs.append((pin, b))


def _escapes(x: float, y: float) -> list[Rect]:
    """Metal2 wires leaving a via at (x, y) north, south, east and west, PIN_ESCAPE from its
    centre plus a half-width end."""
    hw, n = tech.HW["m2"], tech.PIN_ESCAPE + tech.HW["m2"]
    return [Rect.around(x, y + n / 2, hw, n / 2), Rect.around(x, y - n / 2, hw, n / 2),
            Rect.around(x + n / 2, y, n / 2, hw), Rect.around(x - n / 2, y, n / 2, hw)]


def _conflicts(shapes_a, shapes_b) -> bool:
    for la, ra in shapes_a:
        for lb, rb in shapes_b:
            d = RULES.get((la, lb)) or RULES.get((lb, la))
            if d is not None and ra.gap(rb) < d - 1e-6:
                return True
    return False


def _obstacle_hit(shapes, fx: Fixed) -> bool:
    for layer, r in shapes:
        d = OBSTACLE_RULES.get((layer, fx.layer))
        if d is None:
            continue
        if r.overlaps(fx.rect):
            return True
        if r.gap(fx.rect) < d - 1e-6:
            # A straight extension of a gate crossing this Activ is gate poly, not field poly.
            if layer == "poly" and any(g0 - 1e-6 <= r.x0 and r.x1 <= g1 + 1e-6 for g0, g1 in fx.gate_x):
                continue
            return True
    return False


class Router:
    def __init__(self, grid: Grid, fixed: list[Fixed], terminals: list[Terminal],
                 pin_nets: set[str] | tuple = (), width: float | None = None):
        self.g = grid
        self.fixed = fixed
        # Pin nets keep their Metal1 PIN_EDGE from the side edges (see tech.PIN_EDGE)
        self.pin_nets = set(pin_nets)
        self.edge = set()
        if width is not None:
            lo, hi = tech.PIN_EDGE - 1e-6, width - tech.PIN_EDGE + 1e-6
            self.edge = {rid for rid, r in enumerate(grid.res)
                         if any(l == "m1" and (rc.x0 < lo or rc.x1 > hi) for l, rc in r.shapes)}
        self.terms: dict[str, list[Terminal]] = defaultdict(list)
        for t in terminals:
            self.terms[t.net].append(t)
        self.nets = sorted(self.terms)
        # Terminals are virtual vertices -1, -2, ... with arcs into the grid.
        self.tid: dict[int, Terminal] = {}
        self.tadj: dict[int, list[tuple[int, int | None]]] = {}
        # A pin is a sink: routes end at it and never pass through it.
        for n, t in enumerate(sorted(terminals, key=lambda t: t.kind == "pin"), 1):
            self.tid[-n] = t
            self.tadj[-n] = [] if t.kind == "pin" else [(v, r) for r, v in t.arcs]
        self.into: dict[int, list[tuple[int, int | None]]] = defaultdict(list)
        for tv, t in self.tid.items():
            for r, v in t.arcs:
                self.into[v].append((tv, r))
        self._conflict_sets()
        self._allowed()

    # -- geometry ---------------------------------------------------------------------
    def _conflict_sets(self):
        res = self.g.res
        maxd = max(RULES.values())
        index: dict[tuple[int, int], list[int]] = defaultdict(list)
        for rid, r in enumerate(res):
            seen = set()
            for _, rect in r.shapes:
                for b in _bins(rect, 0):
                    if b not in seen:
                        seen.add(b)
                        index[b].append(rid)
        self.conf: list[list[int]] = []
        for rid, r in enumerate(res):
            cand = set()
            for _, rect in r.shapes:
                for b in _bins(rect, maxd):
                    cand.update(index.get(b, ()))
            cand.discard(rid)
            self.conf.append(sorted(c for c in cand if _conflicts(r.shapes, res[c].shapes)))

    def _allowed(self):
        """None: any net; a name: only that net (it sits near that net's fixed shapes); '': nobody."""
        maxd = max(max(RULES.values()), max(OBSTACLE_RULES.values()))
        index: dict[tuple[int, int], list[Fixed]] = defaultdict(list)
        for fx in self.fixed:
            for b in _bins(fx.rect, maxd):
                index[b].append(fx)
        self.allowed: list[str | None] = []
        for r in self.g.res:
            near = []
            for _, rect in r.shapes:
                for b in _bins(rect, 0):
                    near.extend(index.get(b, ()))
            owner: str | None = None
            for fx in {id(f): f for f in near}.values():
                if fx.net is None:
                    if _obstacle_hit(r.shapes, fx):
                        owner = ""
                        break
                    continue
                if _conflicts(r.shapes, [(fx.layer, fx.rect)]):
                    if owner is None:
                        owner = fx.net
                    elif owner != fx.net:
                        owner = ""
                        break
            self.allowed.append(owner)

    # -- negotiated congestion ----------------------------------------------------------
    def run(self, max_iter: int = 80) -> RouteResult:
        # 40 iterations left ufa_cmp42_2 (38 devices, 8 pins, each with its Via1 landing and
        # Metal2 escape) congested at every width the widening tried
        res = self.g.res
        self.near: list[Counter] = [Counter() for _ in res]
        self.hist = [0.0] * len(res)
        used: dict[str, list[int]] = {n: [] for n in self.nets}
        pf = 0.6
        over: set[int] = set()
        todo = list(self.nets)
        for it in range(1, max_iter + 1):
            for net in todo:
                self._commit(net, used[net], -1)
                used[net] = self._route_net(net, pf)
                self._commit(net, used[net], +1)
            over = self._overused(used)
            if not over:
                pins = {}
                for net in self.nets:
                    for t in self.terms[net]:
                        if t.kind == "pin":
                            rid = next(r for r, _ in t.arcs if r in used[net])
                            pins[net] = next(rc for l, rc in res[rid].draw if l == "m1")
                return RouteResult(used, pins, res, it)
            for rid in over:
                self.hist[rid] += 0.3
            pf *= 1.3
            # Reroute only the nets that hold contested resources (and their rivals).
            todo = [n for n in self.nets if any(r in over for r in used[n])]
        xs = sorted((r.x0 + r.x1) / 2 for rid in over for _, r in res[rid].shapes[:1])
        raise RoutingError(f"no legal routing after {max_iter} iterations "
                           f"({len(over)} contested resources)", xs[len(xs) // 2] if xs else None)

    def _commit(self, net, rids, sign):
        for rid in rids:
            for c in self.conf[rid]:
                self.near[c][net] += sign
            self.near[rid][net] += sign

    def _overused(self, used) -> set[int]:
        bad = set()
        for net, rids in used.items():
            for rid in rids:
                if any(m != net and k > 0 for m, k in self.near[rid].items()):
                    bad.add(rid)
        return bad

    def _cost(self, rid, net, pf) -> float:
        if rid is None:
            return 0.0
        a = self.allowed[rid]
        if a is not None and a != net:
            return INF
        if rid in self.edge and net in self.pin_nets:
            return INF
        occ = sum(1 for m, k in self.near[rid].items() if m != net and k > 0)
        return self.g.res[rid].base * (1 + self.hist[rid]) * (1 + pf * occ)

    def _neighbours(self, v):
        if v < 0:
            return self.tadj[v]
        return self.g.adj[v] + self.into.get(v, [])

    def _route_net(self, net, pf) -> list[int]:
        """Grow a tree from the first terminal, joining the nearest other terminal each time;
        the pin comes last and never sits on a contact or via of the net (its Metal1 must
        stay plain for the LEF pin and the block router's via)."""
        tvs = [tv for tv, t in self.tid.items() if t.net == net]
        pins = [tv for tv in tvs if self.tid[tv].kind == "pin"]
        tvs = [tv for tv in tvs if tv not in pins]
        tree = {tvs[0]}
        used: set[int] = set()
        for group in ([tv for tv in tvs[1:]], pins):
            remaining = set(group)
            while remaining:
                hit, path = self._search(net, pf, tree, remaining, used)
                for v, arc in path:
                    if arc is not None:
                        used.add(arc)
                    if v >= 0:
                        used.add(v)
                    tree.add(v)
                remaining.discard(hit)
        return sorted(used)

    def _search(self, net, pf, tree, remaining, used):
        res = self.g.res
        cut_at = {res[r].at for r in used if res[r].kind in ("pc", "v1", "dc")}
        # the block router's Via1 keeps V1.b from the net's own Via1 cuts too: not on the
        # next grid point across or along (0.26 / 0.34 um apart)
        near_v1 = {(i + di, j + dj) for r in used if res[r].kind == "v1" for i, j in [res[r].at]
                   for di, dj in ((0, 0), (1, 0), (-1, 0), (0, 1), (0, -1))}
        dist = {v: 0.0 for v in tree}
        prev: dict[int, tuple[int, int | None]] = {}
        heap = [(0.0, v) for v in sorted(tree)]
        heapq.heapify(heap)
        while heap:
            d, v = heapq.heappop(heap)
            if d > dist.get(v, INF):
                continue
            if v in remaining:
                path = []
                while v not in tree:
                    u, arc = prev[v]
                    path.append((v, arc))
                    v = u
                return path[0][0], path
            for w, arc in self._neighbours(v):
                if w < 0:
                    if w not in remaining:
                        continue
                    if self.tid[w].kind == "pin":
                        came = prev.get(v, (None, None))[1]
                        if (res[arc].at in cut_at or res[arc].at in near_v1
                                or (came is not None and res[came].kind in ("pc", "v1", "dc"))):
                            continue
                c = self._cost(arc, net, pf)
                if c == INF:
                    continue
                cw = 0.0 if w < 0 else self._cost(w, net, pf)
                if cw == INF:
                    continue
                nd = d + c + cw
                if nd < dist.get(w, INF):
                    dist[w] = nd
                    prev[w] = (v, arc)
                    heapq.heappush(heap, (nd, w))
        raise RoutingError(f"net {net}: cannot reach {self.tid[min(remaining)].label}")

"""A three-layer grid router (GatPoly, Metal1, Metal2) for arbitrary transistor networks.

Every routing resource (a grid vertex, a wire between neighbours, a poly contact, a Via1)
carries its real rectangles. Two resources conflict when their rectangles of one layer come
closer than the kit's spacing rule; the router (negotiated congestion, PathFinder style)
lets no two nets hold conflicting resources, so different-net spacing holds by construction.
Same-net gaps are closed afterwards (geometry.close_gaps).

What is the same for every cell is computed once per process: the grid of each width, its
conflict sets (from a one-column template, see _template) and its bin index. The router
keeps its congestion counts in numpy arrays; its searches and their tie-breaking are plain
Dijkstra, so a placement routes the same way however the counts are kept.
"""
from __future__ import annotations

import heapq
from collections import defaultdict
from dataclasses import dataclass, field

import numpy as np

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
        self.column: list[int] = []     # the grid column each resource of the grid itself hangs from
        self._col = 0
        self._build()
        self.nbase = len(self.res)      # resources added later (diffusion contacts) come after

    @classmethod
    def of_width(cls, nx: int) -> "Grid":
        """A grid of nx columns to add resources to. The grid's own parts are built once per
        width and shared, unchanged; the resource list is the new grid's own."""
        if nx not in _GRIDS:
            _GRIDS[nx] = cls(nx)
        g = object.__new__(cls)
        g.__dict__.update(_GRIDS[nx].__dict__)
        g.res = list(g.res)
        return g

    def add(self, kind, shapes, draw=None, at=None) -> int:
        self.res.append(Resource(kind, shapes, shapes if draw is None else draw, BASE[kind], at))
        return len(self.res) - 1

    def _add(self, kind, shapes, draw=None, at=None) -> int:
        """A resource of the grid itself, hanging from column self._col."""
        self.column.append(self._col)
        return self.add(kind, shapes, draw, at)

    def base_conflicts(self) -> list[list[int]]:
        """For each resource of the grid itself, the grid resources it conflicts with (sorted),
        from the column template; kept per grid width."""
        if self.nx not in _BASE_CONFLICTS:
            ids, offsets = _template()
            n = self.nbase
            sid = np.array([ids[_signature(self.res[rid], tech.col_x(self.column[rid]))]
                            for rid in range(n)], dtype=np.int64)
            col = np.array(self.column[:n], dtype=np.int64)
            where = np.full((len(ids), self.nx), -1, dtype=np.int64)
            where[sid, col] = np.arange(n)
            a, b = [], []
            for s in np.unique(sid):
                mine = np.flatnonzero(sid == s)
                s2, d = offsets[s]
                tc = col[mine][:, None] + d[None, :]
                ok = (tc >= 0) & (tc < self.nx)
                other = where[np.broadcast_to(s2, tc.shape), np.clip(tc, 0, self.nx - 1)]
                ok &= other >= 0
                a.append(np.broadcast_to(mine[:, None], tc.shape)[ok])
                b.append(other[ok])
            a, b = np.concatenate(a), np.concatenate(b)
            order = np.lexsort((b, a))
            a, b = a[order], b[order]
            cuts = np.searchsorted(a, np.arange(n + 1))
            flat = b.tolist()
            _BASE_CONFLICTS[self.nx] = [flat[cuts[k]:cuts[k + 1]] for k in range(n)]
        return [list(c) for c in _BASE_CONFLICTS[self.nx]]

    def base_index(self) -> dict[tuple[int, int], list[int]]:
        """The grid's own resources by bin (see bin_index); kept per grid width."""
        if self.nx not in _BASE_INDEX:
            _BASE_INDEX[self.nx] = bin_index(self.res, range(self.nbase))
        return _BASE_INDEX[self.nx]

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
                    self._col = i
                    self.vid[(layer, i, j)] = self._add("v", [(layer, Rect.around(X[i], Y[j], hw))])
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
                        self._col = i
                        e = self._add(layer, [(layer, r)])
                        self.adj[a].append((b, e))
                        self.adj[b].append((a, e))
        for i in range(self.nx):
            for j in range(self.ny):
                x, y = X[i], Y[j]
                self._col = i
                pc = self._add("pc", [("poly", Rect.around(x, y, tech.PC_PAD)),
                                      ("cont", Rect.around(x, y, tech.CONT / 2)),
                                      ("m1", Rect.around(x, y, *tech.PC_M1))], at=(i, j))
                a, b = self.vid[("poly", i, j)], self.vid[("m1", i, j)]
                self.adj[a].append((b, pc))
                self.adj[b].append((a, pc))
                if j in m2rows:
                    m1pad = Rect.around(x, y, *tech.V1_M1)
                    m2pad = Rect.around(x, y, *tech.V1_M2)
                    via = [("via1", Rect.around(x, y, tech.VIA1 / 2)), ("m1", m1pad), ("m2", m2pad)]
                    v1 = self._add("v1", via, [("via1", Rect.around(x, y, tech.V1_MAGIC)),
                                               ("m1", m1pad), ("m2", m2pad)], at=(i, j))
                    c = self.vid[("m2", i, j)]
                    self.adj[b].append((c, v1))
                    self.adj[c].append((b, v1))
                    # A pin keeps room for the block router's Via1 and Metal2 landing, and
                    # for a Metal2 wire to leave it (tech.PIN_ESCAPE) one way or another;
                    # only its Metal1 pad is drawn.
                    for escape in _escapes(x, y):
                        pin = self._add("pin", via + [("m2", escape)], [("m1", m1pad)], at=(i, j))
                        self.pin_arcs.append((pin, b))


def _escapes(x: float, y: float) -> list[Rect]:
    """Metal2 wires leaving a via at (x, y) north, south, east and west, PIN_ESCAPE from its
    centre plus a half-width end."""
    hw, n = tech.HW["m2"], tech.PIN_ESCAPE + tech.HW["m2"]
    return [Rect.around(x, y + n / 2, hw, n / 2), Rect.around(x, y - n / 2, hw, n / 2),
            Rect.around(x + n / 2, y, n / 2, hw), Rect.around(x - n / 2, y, n / 2, hw)]


def _signature(r: Resource, x: float) -> tuple:
    """A resource's kind and rectangles, relative to the column x it hangs from, in nm."""
    return (r.kind,) + tuple((layer, round((rc.x0 - x) * 1000), round(rc.y0 * 1000),
                              round((rc.x1 - x) * 1000), round(rc.y1 * 1000)) for layer, rc in r.shapes)


def bin_index(res: list[Resource], among) -> dict[tuple[int, int], list[int]]:
    """The resources of `among` by the bins their rectangles touch."""
    index: dict[tuple[int, int], list[int]] = defaultdict(list)
    for rid in among:
        seen = set()
        for _, rect in res[rid].shapes:
            for b in _bins(rect, 0):
                if b not in seen:
                    seen.add(b)
                    index[b].append(rid)
    return index


def search_conflicts(res: list[Resource], targets, among, indexes=None) -> list[list[int]]:
    """For each target resource, the resources of `among` (or of the given bin indexes) it
    conflicts with, by testing every pair whose rectangles share a bin of the spacing rules'
    reach."""
    maxd = max(RULES.values())
    indexes = indexes or [bin_index(res, among)]
    out = []
    for rid in targets:
        r = res[rid]
        cand = set()
        for _, rect in r.shapes:
            for b in _bins(rect, maxd):
                for index in indexes:
                    cand.update(index.get(b, ()))
        cand.discard(rid)
        out.append(sorted(c for c in cand if _conflicts(r.shapes, res[c].shapes)))
    return out


# The grid is the same in every column (columns a fixed pitch apart, every rectangle on the
# manufacturing grid), so whether two of its resources conflict depends only on their shapes
# and how many columns apart they hang. The conflicts of one column in the middle of a wide
# grid, found pair by pair, are the template for every grid width.
_SPAN = 10                                  # template columns either side of its middle one
_TEMPLATE: list = []                        # [signature -> id, per id (ids, column offsets)]
_BASE_CONFLICTS: dict[int, list[list[int]]] = {}
_BASE_INDEX: dict[int, dict[tuple[int, int], list[int]]] = {}
_GRIDS: dict[int, Grid] = {}
_BASE_EDGE: dict[tuple[int, float], set[int]] = {}


def _template() -> tuple[dict[tuple, int], list[tuple[np.ndarray, np.ndarray]]]:
    if not _TEMPLATE:
        g = Grid(2 * _SPAN + 1)
        sig = [_signature(r, tech.col_x(c)) for r, c in zip(g.res, g.column)]
        mid = [rid for rid in range(g.nbase) if g.column[rid] == _SPAN]
        ids = {sig[rid]: k for k, rid in enumerate(mid)}
        if len(ids) != len(mid):
            raise RuntimeError("routing grid: two resources of one column have the same shapes")
        offsets = []
        for rid, cs in zip(mid, search_conflicts(g.res, mid, range(g.nbase))):
            d = [g.column[c] - _SPAN for c in cs]
            if any(abs(x) >= _SPAN for x in d):
                raise RuntimeError("routing grid: conflicts reach past the template's columns")
            offsets.append((np.array([ids[sig[c]] for c in cs], dtype=np.int64), np.array(d, dtype=np.int64)))
        _TEMPLATE.extend([ids, offsets])
    return _TEMPLATE[0], _TEMPLATE[1]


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

            def near_edge(rids):
                return {rid for rid in rids for l, rc in grid.res[rid].shapes
                        if l == "m1" and (rc.x0 < lo or rc.x1 > hi)}
            key = (grid.nx, width)
            if key not in _BASE_EDGE:
                _BASE_EDGE[key] = near_edge(range(grid.nbase))
            self.edge = _BASE_EDGE[key] | near_edge(range(grid.nbase, len(grid.res)))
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
        # each grid vertex's ways out: grid arcs, then arcs into terminals
        n = len(self.g.res)
        self.grid_arcs = [self.g.adj.get(v, []) for v in range(n)]
        self.term_arcs = [self.into.get(v, []) for v in range(n)]
        self.nids = len(self.g.res) + len(self.tid)

    # -- geometry ---------------------------------------------------------------------
    def _conflict_sets(self):
        """Each resource's conflicting resources, sorted: the grid's own from its template,
        those of resources added to the grid (diffusion contacts) pair by pair."""
        res, nbase = self.g.res, self.g.nbase
        self.conf: list[list[int]] = self.g.base_conflicts()
        extra = range(nbase, len(res))
        self.indexes = indexes = [self.g.base_index(), bin_index(res, extra)]
        for rid, cs in zip(extra, search_conflicts(res, extra, (), indexes)):
            self.conf.append(cs)
            for c in cs:
                if c < nbase:
                    self.conf[c].append(rid)

    def _allowed(self):
        """None: any net; a name: only that net (it sits near that net's fixed shapes); '': nobody.
        Only resources in the bins within the rules' reach of a fixed shape are tested."""
        maxd = max(max(RULES.values()), max(OBSTACLE_RULES.values()))
        near: dict[int, dict[int, Fixed]] = defaultdict(dict)
        for fx in self.fixed:
            for b in _bins(fx.rect, maxd):
                for index in self.indexes:
                    for rid in index.get(b, ()):
                        near[rid][id(fx)] = fx
        res = self.g.res
        self.allowed: list[str | None] = [None] * len(res)
        for rid, fxs in near.items():
            shapes = res[rid].shapes
            owner: str | None = None
            for fx in fxs.values():
                if fx.net is None:
                    if _obstacle_hit(shapes, fx):
                        owner = ""
                        break
                    continue
                if _conflicts(shapes, [(fx.layer, fx.rect)]):
                    if owner is None:
                        owner = fx.net
                    elif owner != fx.net:
                        owner = ""
                        break
            self.allowed[rid] = owner

    # -- negotiated congestion ----------------------------------------------------------
    def run(self, max_iter: int = 80) -> RouteResult:
        # 40 iterations left ufa_cmp42_2 (38 devices, 8 pins, each with its Via1 landing and
        # Metal2 escape) congested at every width the widening tried
        res = self.g.res
        n = len(res)
        # count[k, rid]: how many of net k's resources sit at rid or conflict with it
        self.count = np.zeros((len(self.nets), n), dtype=np.int32)
        self.present = np.zeros(n, dtype=np.int32)      # how many nets have count > 0
        self.k = {net: k for k, net in enumerate(self.nets)}
        # where a net may never go: kept for another net's fixed shapes, or pin Metal1 too
        # near a side edge. owner: -1 anyone, else the index of the one net (len(nets) for a
        # net that is not routed, or nobody)
        code = {None: -1, **self.k}
        owner = np.array([code.get(a, len(self.nets)) for a in self.allowed], dtype=np.int64)
        edge = np.zeros(n, dtype=bool)
        edge[sorted(self.edge)] = True
        self.blocked = []
        for k, net in enumerate(self.nets):
            b = (owner != -1) & (owner != k)
            if net in self.pin_nets:
                b |= edge
            self.blocked.append(b)
        base = np.array([r.base for r in res])
        self.hist = np.zeros(n)
        used: dict[str, list[int]] = {net: [] for net in self.nets}
        pf = 0.6
        over: set[int] = set()
        todo = list(self.nets)
        for it in range(1, max_iter + 1):
            # a resource's present cost before its congestion term, for this iteration
            self.bh = base * (1 + self.hist)
            for net in todo:
                # A net's own presence does not enter its costs, so its old route stays
                # counted while it is rerouted; then only what changed is counted.
                old, new = used[net], self._route_net(net, pf)
                kept = set(old) & set(new)
                self._commit(net, [r for r in old if r not in kept], -1)
                self._commit(net, [r for r in new if r not in kept], +1)
                used[net] = new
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
            todo = [net for net in self.nets if any(r in over for r in used[net])]
        xs = sorted((r.x0 + r.x1) / 2 for rid in over for _, r in res[rid].shapes[:1])
        raise RoutingError(f"no legal routing after {max_iter} iterations "
                           f"({len(over)} contested resources)", xs[len(xs) // 2] if xs else None)

    def _commit(self, net, rids, sign):
        if not rids:
            return
        conf, idx = self.conf, []
        for r in rids:
            idx.extend(conf[r])
            idx.append(r)
        at, times = np.unique(np.array(idx, dtype=np.int64), return_counts=True)
        row = self.count[self.k[net]]
        before = row[at] > 0
        row[at] += sign * times.astype(np.int32)
        self.present[at] += (row[at] > 0).astype(np.int32) - before

    def _overused(self, used) -> set[int]:
        """Resources a net holds where another net is present too."""
        present = self.present
        bad = set()
        for k, net in enumerate(self.nets):
            rids = np.array(used[net], dtype=np.int64)
            if len(rids):
                others = present[rids] - (self.count[k, rids] > 0)
                bad.update(rids[others > 0].tolist())
        return bad

    def _costs(self, net, pf) -> list[float]:
        """Every resource's cost to `net` now: its base and history cost, raised by
        (1 + pf) for each other net present; INF where the net may not go."""
        k = self.k[net]
        others = self.present - (self.count[k] > 0)
        c = self.bh * (1 + pf * others)
        c[self.blocked[k]] = INF
        return c.tolist()

    def _route_net(self, net, pf) -> list[int]:
        """Grow a tree from the first terminal, joining the nearest other terminal each time;
        the pin comes last and never sits on a contact or via of the net (its Metal1 must
        stay plain for the LEF pin and the block router's via)."""
        tvs = [tv for tv, t in self.tid.items() if t.net == net]
        pins = [tv for tv in tvs if self.tid[tv].kind == "pin"]
        tvs = [tv for tv in tvs if tv not in pins]
        tree = {tvs[0]}
        used: set[int] = set()
        cost = self._costs(net, pf)     # nothing is committed while one net is routed
        for group in ([tv for tv in tvs[1:]], pins):
            remaining = set(group)
            while remaining:
                hit, path = self._search(net, pf, tree, remaining, used, cost)
                for v, arc in path:
                    if arc is not None:
                        used.add(arc)
                    if v >= 0:
                        used.add(v)
                    tree.add(v)
                remaining.discard(hit)
        return sorted(used)

    def _search(self, net, pf, tree, remaining, used, cost):
        """Dijkstra from the tree to the nearest remaining terminal. Vertex ids index lists
        of len(resources) + terminals; a terminal's negative id lands in the tail."""
        res = self.g.res
        tadj, grid, term, tid = self.tadj, self.grid_arcs, self.term_arcs, self.tid
        cut_at = near_v1 = ()
        if any(tid[t].kind == "pin" for t in remaining):
            cut_at = {res[r].at for r in used if res[r].kind in ("pc", "v1", "dc")}
            # the block router's Via1 keeps V1.b from the net's own Via1 cuts too: not on the
            # next grid point across or along (0.26 / 0.34 um apart)
            near_v1 = {(i + di, j + dj) for r in used if res[r].kind == "v1" for i, j in [res[r].at]
                       for di, dj in ((0, 0), (1, 0), (-1, 0), (0, 1), (0, -1))}
        dist = [INF] * self.nids
        for v in tree:
            dist[v] = 0.0
        prev: dict[int, tuple[int, int | None]] = {}
        heap = [(0.0, v) for v in sorted(tree)]
        heapq.heapify(heap)
        pop, push = heapq.heappop, heapq.heappush
        while heap:
            d, v = pop(heap)
            if d > dist[v]:
                continue
            if v < 0:
                if v in remaining:                  # (remaining holds terminals only)
                    path = []
                    while v not in tree:
                        u, arc = prev[v]
                        path.append((v, arc))
                        v = u
                    return path[0][0], path
                # out of a terminal into the grid
                for w, arc in tadj[v]:
                    nd = d + (0.0 if arc is None else cost[arc]) + cost[w]   # None: a gate's
                    if nd < dist[w]:                # (an INF cost never passes this test)
                        dist[w] = nd
                        prev[w] = (v, arc)
                        push(heap, (nd, w))
                continue
            for w, arc in grid[v]:                  # the grid's own arcs: the hot loop
                nd = d + cost[arc] + cost[w]
                if nd < dist[w]:
                    dist[w] = nd
                    prev[w] = (v, arc)
                    push(heap, (nd, w))
            for w, arc in term[v]:                  # then arcs into terminals
                if w not in remaining:
                    continue
                if tid[w].kind == "pin":
                    came = prev.get(v, (None, None))[1]
                    if (res[arc].at in cut_at or res[arc].at in near_v1
                            or (came is not None and res[came].kind in ("pc", "v1", "dc"))):
                        continue
                nd = d + (0.0 if arc is None else cost[arc])
                if nd < dist[w]:
                    dist[w] = nd
                    prev[w] = (v, arc)
                    push(heap, (nd, w))
        raise RoutingError(f"net {net}: cannot reach {self.tid[min(remaining)].label}")

"""The generator's shortcuts give what the plain computation gives: conflict sets from the
column template equal the pair-by-pair search, resource owners found from the fixed shapes
equal a scan of every resource, the router's congestion counts equal a recount, and the
generator gives the same layout twice."""
from __future__ import annotations

import pytest

from ufabench import magic
from ufabench.cell import load
from ufabench.layout import generate, place, route


@pytest.mark.parametrize("nx", [3, 8, 21, 40])
def test_template_conflicts_equal_the_pairwise_search(nx):
    g = route.Grid(nx)
    assert g.base_conflicts() == route.search_conflicts(g.res, range(g.nbase), range(g.nbase))


def _router(name: str, pl: place.Placement | None = None) -> route.Router:
    """The router of a placement of the cell (the first annealed one if not given), its
    diffusion contacts added to the grid."""
    cell = load(name)
    pl = pl or place.anneal(cell.netlist, set(cell.pins), seed=1)
    b = generate.Builder(cell, pl)
    b.template()
    b.devices()
    for net in cell.pins:
        b.terms.append(route.Terminal(net, f"pin {net}", list(b.grid.pin_arcs), kind="pin"))
    return route.Router(b.grid, b.fixed, b.terms, b.pins, b.width)


def _owner_by_scan(r: route.Router, rid: int) -> str | None:
    """The rule of Router._allowed, tested against every fixed shape."""
    shapes, owner = r.g.res[rid].shapes, None
    for fx in r.fixed:
        if fx.net is None:
            if route._obstacle_hit(shapes, fx):
                return ""
            continue
        if route._conflicts(shapes, [(fx.layer, fx.rect)]):
            if owner is None:
                owner = fx.net
            elif owner != fx.net:
                return ""
    return owner


def test_router_conflicts_and_owners_equal_a_full_scan():
    r = _router("ufa_fa_ss16t_1")
    res = r.g.res
    assert len(res) > r.g.nbase, "the cell's diffusion contacts are in the grid"
    every = range(len(res))
    assert r.conf == route.search_conflicts(res, every, every)
    assert r.allowed == [_owner_by_scan(r, rid) for rid in every]
    assert {a for a in r.allowed} - {None, ""}, "some resources belong to one net"


def test_congestion_counts_equal_a_recount():
    cell = load("ufa_xor2_6t_1")
    routed = place.from_hint(cell.netlist, generate.generate(cell).stats["placement"])
    r = _router("ufa_xor2_6t_1", routed)
    result = r.run()
    assert result.iterations > 1, "nets were rerouted, so counts were taken back and added"
    recount = [dict() for _ in r.g.res]
    for net, rids in result.used.items():
        for rid in rids:
            for c in r.conf[rid] + [rid]:
                recount[c][net] = recount[c].get(net, 0) + 1
    for k, net in enumerate(r.nets):
        assert r.count[k].tolist() == [d.get(net, 0) for d in recount]
    assert r.present.tolist() == [len(d) for d in recount]


def test_the_generator_gives_the_same_layout_twice():
    cell = load("ufa_xor2_6t_1")
    first, second = generate.generate(cell), generate.generate(cell)
    assert magic.render_layout(cell, first) == magic.render_layout(cell, second)
    assert first.stats == second.stats

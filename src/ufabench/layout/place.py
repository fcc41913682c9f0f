"""Place transistors in two rows (NMOS under PMOS) of gate slots.

Each row is a sequence of gate slots; diffusion columns sit between them. Neighbours that
share a source/drain net share diffusion; otherwise an empty gate slot breaks the Activ.
Nothing assumes complementary pull-up/pull-down networks: pass transistors, transmission
gates and muxes are placed the same way. A seeded simulated annealing orders and flips the
devices for small width, short nets and P/N gate alignment; it is deterministic.
"""
from __future__ import annotations

import math
import random
from dataclasses import dataclass
from itertools import accumulate

from .. import tech
from ..cdl import Device, Subckt

SUPPLY = ("VDD", "VSS")
SPACER = None


@dataclass(frozen=True)
class Slot:
    dev: Device
    flip: bool

    def __post_init__(self):
        # the nets on the slot's left and right, read in every placement cost
        object.__setattr__(self, "left", self.dev.s if self.flip else self.dev.d)
        object.__setattr__(self, "right", self.dev.d if self.flip else self.dev.s)


Row = list  # list[Slot | None], one entry per gate slot


@dataclass
class Placement:
    n: Row
    p: Row

    @property
    def nslots(self) -> int:
        return max(len(self.n), len(self.p))

    def row(self, kind: str) -> Row:
        return self.n if kind == "n" else self.p

    def slot(self, kind: str, k: int) -> Slot | None:
        r = self.row(kind)
        return r[k] if 0 <= k < len(r) else None

    def diff_net(self, kind: str, k: int) -> str | None:
        """Net of diffusion column k (between gate slots k-1 and k) in a row."""
        a, b = self.slot(kind, k - 1), self.slot(kind, k)
        if a is not None:
            return a.right
        if b is not None:
            return b.left
        return None

    def diff_widths(self, kind: str, k: int) -> list[float]:
        return [s.dev.w for s in (self.slot(kind, k - 1), self.slot(kind, k)) if s is not None]


def pack(order: list) -> Row:
    """Turn an ordered list of Slot / SPACER into gate slots, breaking diffusion as needed."""
    row: Row = []
    for item in order:
        if item is SPACER:
            row.append(None)
            continue
        if row and row[-1] is not None and row[-1].right != item.left:
            row.append(None)
        row.append(item)
    while row and row[-1] is None:
        row.pop()
    return row


def terminal_refs(net: Subckt) -> dict[str, int]:
    refs: dict[str, int] = {}
    for d in net.devices:
        for t in (d.d, d.g, d.s):
            refs[t] = refs.get(t, 0) + 1
    return refs


def needs_contact(pl: Placement, kind: str, k: int, refs: dict[str, int], pins: set[str]) -> bool:
    """A diffusion column needs a contact unless it is a series node used by nothing else."""
    net = pl.diff_net(kind, k)
    if net is None:
        return False
    if net in SUPPLY or net in pins:
        return True
    touching = sum(1 for s, side in ((pl.slot(kind, k - 1), "right"), (pl.slot(kind, k), "left"))
                   if s is not None and getattr(s, side) == net)
    return refs.get(net, 0) > touching


# Rough routing capacity (nets side by side) over the NMOS row, over the PMOS row, and
# for nets that cross the channel or reach gates (channel Metal1 plus Metal2).
CAPACITY = {"n": 2, "p": 2, "c": 5}


_REGION = {1: "n", 2: "p"}            # terminals only in the NMOS row, only in the PMOS row


def cost(pl: Placement, refs: dict[str, int], pins: set[str]) -> float:
    """Width, half-perimeter wiring over the grid columns, routing demand above CAPACITY,
    and gate columns shared (aligned) or split by NMOS and PMOS. The annealer calls this for
    every new arrangement, so it works in one pass: for each net the columns of its
    terminals (a diffusion column that needs a contact, see needs_contact; a gate) and the
    rows they are in (1 NMOS diffusion, 2 PMOS diffusion, 4 a gate)."""
    width = pl.nslots
    span: dict[str, list[int]] = {}        # net -> [first column, last column, rows]
    for row, bit in ((pl.n, 1), (pl.p, 2)):
        last = len(row)
        a = None                                   # the slot left of diffusion column k
        for k in range(last + 1):
            b = row[k] if k < last else None       # the slot right of it
            net = a.right if a is not None else b.left if b is not None else None
            if net is not None:
                if net in SUPPLY or net in pins or refs.get(net, 0) > (
                        (a is not None and a.right == net) + (b is not None and b.left == net)):
                    c = 2 * k
                    e = span.get(net)
                    if e is None:
                        span[net] = [c, c, bit]
                    else:
                        if c < e[0]:
                            e[0] = c
                        if c > e[1]:
                            e[1] = c
                        e[2] |= bit
            a = b
        for k, s in enumerate(row):
            if s is not None:
                c = 2 * k + 1
                e = span.get(s.dev.g)
                if e is None:
                    span[s.dev.g] = [c, c, 4]
                else:
                    if c < e[0]:
                        e[0] = c
                    if c > e[1]:
                        e[1] = c
                    e[2] |= 4
    hpwl = 0
    ncol = 2 * width + 2
    # nets over each column of each region, as steps: +1 where a net starts, -1 past its end
    steps = {r: [0] * (ncol + 1) for r in CAPACITY}
    for net, (lo, hi, rows) in span.items():
        if net in SUPPLY:
            continue
        if net in pins:
            hi = max(hi, lo + 1)
        hpwl += hi - lo
        d = steps[_REGION.get(rows, "c")]
        d[lo] += 1
        d[hi] -= 1
    over = 0
    for r, d in steps.items():
        cap = CAPACITY[r]
        over += sum(v - cap for v in accumulate(d) if v > cap)
    align = split = 0
    for a, b in zip(pl.n, pl.p):
        if a is not None and b is not None:
            if a.dev.g == b.dev.g:
                align += 1
            elif tech.split_gate_ok(a.dev.w, b.dev.w):
                split += 1
            else:
                split += 50
    return 6.0 * width + 0.7 * hpwl + 3.0 * over + 2.0 * split - 2.0 * align


def pack_units(units: list) -> Placement:
    """Columns of (NMOS slot, PMOS slot) pairs into two rows. Where either row cannot share
    diffusion with its left neighbour, both rows get an empty gate slot, so paired gates
    stay aligned."""
    n_row: Row = []
    p_row: Row = []
    for a, b in units:
        brk = ((a is not None and n_row and n_row[-1] is not None and n_row[-1].right != a.left)
               or (b is not None and p_row and p_row[-1] is not None and p_row[-1].right != b.left))
        if brk:
            n_row.append(None)
            p_row.append(None)
        n_row.append(a)
        p_row.append(b)
    for row in (n_row, p_row):
        while row and row[-1] is None:
            row.pop()
    return Placement(n_row, p_row)


def _pairs(devs: list[Device]) -> list:
    """Start with NMOS and PMOS devices of one gate net side by side."""
    ns = sorted((d for d in devs if d.kind == "n"), key=lambda d: (d.g, d.name))
    ps = sorted((d for d in devs if d.kind == "p"), key=lambda d: (d.g, d.name))
    units = []
    for d in ns:
        mate = next((p for p in ps if p.g == d.g), None)
        if mate is not None:
            ps.remove(mate)
        units.append([Slot(d, False), None if mate is None else Slot(mate, False)])
    units += [[None, Slot(p, False)] for p in ps]
    return units


def anneal(net: Subckt, pins: set[str], seed: int = 1, moves: int = 30000,
           spacers: int = 1) -> Placement:
    rng = random.Random(seed)
    refs = terminal_refs(net)
    # One Slot object per device and orientation, so an arrangement of units is named by
    # the ids of its slots; the walk comes back to arrangements often, and each is packed
    # and costed once.
    slots: dict[tuple[int, bool], Slot] = {}

    def oriented(dev: Device, flip: bool) -> Slot:
        return slots.setdefault((id(dev), flip), Slot(dev, flip))

    seen: dict[tuple[int, ...], tuple[Placement, float]] = {}

    def evaluate(units: list) -> tuple[Placement, float]:
        key = tuple(id(x) for u in units for x in u)
        got = seen.get(key)
        if got is None:
            pl = pack_units(units)
            got = seen[key] = (pl, cost(pl, refs, pins))
        return got

    units = [[None if s is None else oriented(s.dev, s.flip) for s in u] for u in _pairs(net.devices)]
    units += [[None, None] for _ in range(spacers)]
    cur, cur_cost = evaluate(units)
    best, best_cost = cur, cur_cost
    t0, t1 = 8.0, 0.05
    n = len(units)
    for step in range(moves):
        t = t0 * (t1 / t0) ** (step / moves)
        new = list(units)                 # units are copied only where a move changes one
        i, j = rng.randrange(n), rng.randrange(n)
        m = rng.random()
        if m < 0.3:                       # swap two columns
            new[i], new[j] = new[j], new[i]
        elif m < 0.55:                    # move a column
            new.insert(j, new.pop(i))
        elif m < 0.8:                     # flip a device
            r = rng.randrange(2)
            if new[i][r] is None:
                continue
            new[i] = list(new[i])
            new[i][r] = oriented(new[i][r].dev, not new[i][r].flip)
        else:                             # re-pair: exchange one row's devices
            r = rng.randrange(2)
            new[i], new[j] = list(new[i]), list(new[j])
            new[i][r], new[j][r] = new[j][r], new[i][r]
        cand, c = evaluate(new)
        if c <= cur_cost or rng.random() < math.exp((cur_cost - c) / t):
            units, cur, cur_cost = new, cand, c
            if c < best_cost:
                best, best_cost = cand, c
    return best


def from_hint(net: Subckt, hint: dict) -> Placement:
    """Rows given in cell.yaml: `layout: {n: [MN0, ~MN1, '-'], p: [...]}`.
    '~' flips a device (source on the left), '-' leaves a gate slot empty."""
    devs = {d.name: d for d in net.devices}
    rows = {}
    for kind in ("n", "p"):
        order = []
        for tok in hint.get(kind, []):
            if tok == "-":
                order.append(SPACER)
                continue
            flip = tok.startswith("~")
            name = tok.lstrip("~")
            if name not in devs or devs[name].kind != kind:
                raise ValueError(f"layout hint: '{tok}' is not a {kind}-device of {net.name}")
            order.append(Slot(devs[name], flip))
        rows[kind] = pack(order)
    placed = {s.dev.name for r in rows.values() for s in r if s is not None}
    missing = set(devs) - placed
    if missing:
        raise ValueError(f"layout hint leaves out {sorted(missing)}")
    return Placement(rows["n"], rows["p"])


def widen(pl: Placement, slot: float) -> Placement:
    """One more empty gate slot in both rows near `slot`, for routing room: at the nearest
    break if one is within two slots, otherwise right there (cutting a shared diffusion into
    two contacted ones)."""
    n = pl.nslots
    cuts = [k for k in range(n + 1)
            if all(k == 0 or k >= len(r) or r[k] is None or r[k - 1] is None for r in (pl.n, pl.p))]
    k = min(cuts, key=lambda c: (abs(c - slot), c))
    if abs(k - slot) > 2:
        k = max(0, min(n, round(slot)))

    def ins(row: Row) -> Row:
        row = row + [None] * max(0, k - len(row))
        return row[:k] + [None] + row[k:]
    return Placement(ins(pl.n), ins(pl.p))


def without_column(pl: Placement, k: int) -> Placement | None:
    """The placement with empty gate slot k removed from both rows, if that is legal
    (neighbours that meet must share their diffusion net, or one side must be empty)."""
    if pl.slot("n", k) is not None or pl.slot("p", k) is not None or k >= pl.nslots:
        return None
    rows = []
    for row in (pl.n, pl.p):
        r = row[:k] + row[k + 1:]
        a = r[k - 1] if 0 < k <= len(r) else None
        b = r[k] if k < len(r) else None
        if a is not None and b is not None and a.right != b.left:
            return None
        rows.append(r)
    return Placement(rows[0], rows[1])

"""The independent internal-power check (src/ufabench/powercheck.py): its judge at the limit and
just past it on each side, worst values in both orders, the settling rule on planted waveforms,
reading the Liberty (and failing on a garbled one), and, on the built cells, an entry halved
in a copy of lib/ and a characteriser with a deliberate bug (a patch applied to a copy of src/),
each caught and named."""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import sys

import pytest

from ufabench import characterise, paths, powercheck, sim
from ufabench.cell import load

from .conftest import CASES, run_tool

VDD = 1.2


# ------------------------------------------------------------------ the judge and its limit

@pytest.mark.parametrize("measured", [20.0, -300.0, 0.0])
def test_the_judge_at_its_limit_and_just_past_it_on_each_side(measured):
    limit = powercheck.LIMIT_FJ + powercheck.LIMIT_REL * abs(measured)
    eps = 1e-6
    for side in (+1, -1):
        assert powercheck.judge(measured + side * (limit - eps), measured)[0]
        ok, diff, lim = powercheck.judge(measured + side * (limit + 1e-3), measured)
        assert not ok and diff == pytest.approx(side * (limit + 1e-3)) and lim == pytest.approx(limit)


def test_the_limit_scales_with_the_independent_value_not_the_table():
    """A table at half the independent value (the planted fault) fails; the limit is taken
    from the independent value, so halving the table does not halve the limit."""
    ok, diff, limit = powercheck.judge(20.0, 40.0)
    assert not ok and limit == pytest.approx(powercheck.LIMIT_FJ + powercheck.LIMIT_REL * 40.0)
    assert powercheck.judge(40.0, 20.0)[2] == pytest.approx(powercheck.LIMIT_FJ + powercheck.LIMIT_REL * 20.0)


def tables_of(entries: dict) -> dict:
    """Power tables of a cell: {(output, pin, when, kind): 7x7 fJ}, 10 fJ everywhere but the
    given (key, si, li) entries."""
    out = {}
    for (key, si, li), v in entries.items():
        t = out.setdefault(key, [[10.0] * 7 for _ in range(7)])
        t[si][li] = v
    return out


def got_of(points: dict, outputs=None) -> dict:
    return {p: {"fJ": v, "outputs": outputs or {"X": "rise"}, "settle_ns": 1.0} for p, v in points.items()}


def test_compare_names_cell_corner_arc_and_point_of_the_one_entry_off():
    key = ("X", "A", "B", "rise")
    tables = tables_of({(key, 0, 6): 10.0, (key, 6, 6): 20.0})
    got = got_of({(0, 6): 10.0, (6, 6): 10.0, (0, 0): 10.0, (6, 0): 10.0, (3, 3): 10.0})
    rows = powercheck.compare("ufa_x_1", "slow", tables, "A", "B", "rise", got)
    assert len(rows) == 5
    bad = [r for r in rows if not r["ok"]]
    assert len(bad) == 1 and (bad[0]["slew"], bad[0]["load"]) == (6, 6)
    line = powercheck.misses({"cells": {"ufa_x_1": {"slow": {"rows": rows}}}}, ["ufa_x_1"], ("slow",))
    assert line == [f"ufa_x_1 slow: 1 of 5 entries off, worst {powercheck.describe(bad[0])}"]
    assert "A rise -> X when B, slew 6, load 6" in line[0]


def test_an_output_toggling_without_a_table_or_a_table_without_a_toggle_fails():
    tables = tables_of({(("X", "A", "B", "rise"), 0, 0): 10.0})
    rows = powercheck.compare("c", "typ", tables, "A", "B", "rise",
                              got_of({(0, 0): 10.0}, {"X": "fall"}))
    assert [r["ok"] for r in rows] == [False] and "no such table" in rows[0]["why"]
    rows = powercheck.compare("c", "typ", tables, "A", "B", "rise", got_of({(0, 0): 10.0}, {"Y": "rise"}))
    assert sorted((r["arc"], r["ok"]) for r in rows) == [("A rise -> X when B", False), ("A rise -> Y when B", False)]


@pytest.mark.parametrize("order", [0, 1])
def test_the_worst_row_is_the_furthest_past_its_limit_in_either_order(order):
    """Unequal misses: 3 fJ over a 2 fJ limit (1.5x) and 4 fJ over a 16 fJ limit (0.25x);
    the first is the worst whichever comes first (min for max would name the second)."""
    a = {"arc": "a", "slew": 0, "load": 6, "diff_fJ": 3.0, "limit_fJ": 2.0, "table_fJ": 23.0, "measured_fJ": 20.0}
    b = {"arc": "b", "slew": 6, "load": 6, "diff_fJ": -4.0, "limit_fJ": 16.0, "table_fJ": -304.0,
         "measured_fJ": -300.0}
    rows = [a, b] if order == 0 else [b, a]
    assert powercheck.worst_row(rows) is a
    gone = {"arc": "c", "slew": 3, "load": 3, "why": "X has a table but did not toggle"}
    assert powercheck.worst_row(rows + [gone]) is gone


def test_one_cell_corner_off_among_many_is_the_one_line():
    ok_rows = [{"ok": True, "diff_fJ": 0.1, "limit_fJ": 2.0, "arc": "a", "slew": 0, "load": 0}]
    bad_rows = ok_rows + [{"ok": False, "diff_fJ": 5.0, "limit_fJ": 2.0, "table_fJ": 25.0, "measured_fJ": 20.0,
                           "arc": "a", "slew": 0, "load": 6}]
    cells = ["c1", "c2", "c3"]
    res = {"cells": {c: {k: {"rows": ok_rows} for k in powercheck.CORNER_ORDER} for c in cells}}
    assert powercheck.misses(res, cells) == []
    res["cells"]["c2"]["fast"] = {"rows": bad_rows}
    out = powercheck.misses(res, cells)
    assert len(out) == 1 and out[0].startswith("c2 fast: 1 of 2 entries off")
    # a cell-corner not run, one that could not be checked, one with no entry: each a miss
    del res["cells"]["c2"]["fast"]
    res["cells"]["c3"]["typ"] = {"error": "ufa_c3: power-check: typ A rise when B (slew 0, load 6): not settled"}
    res["cells"]["c1"]["slow"] = {"rows": []}
    assert powercheck.misses(res, cells) == [
        "c1 slow: no entry checked", "c2 fast: not checked",
        "c3 typ: could not be checked: ufa_c3: power-check: typ A rise when B (slew 0, load 6): not settled"]


# ------------------------------------------------------------------ the smoothness report

def row_with(last: float) -> list[float]:
    """A row linear in load (10 fJ + 20 fJ/pF), its largest-load entry replaced."""
    r = [10.0 + 20.0 * x for x in characterise.LOADS_PF]
    r[-1] = last
    return r


def test_the_trend_counts_a_row_just_past_its_threshold_and_not_one_just_inside():
    lin = row_with(10.0 + 20.0 * 0.3)
    t = powercheck.TREND_FJ
    for d, off in ((t - 0.01, 0), (t + 0.01, 1), (-(t + 0.01), 1), (-(t - 0.01), 0)):
        tab = {("X", "A", "", "rise"): [lin] * 6 + [row_with(lin[-1] + d)]}
        r = powercheck.trend(tab)
        assert (r["rows"], r["off"]) == (7, off)
        assert r["worst"][0] == pytest.approx(d) and "slew 6" in r["worst"][1]


@pytest.mark.parametrize("order", [0, 1])
def test_the_worst_trend_in_either_order(order):
    lin = row_with(10.0 + 20.0 * 0.3)
    a = {("X", "A", "B", "rise"): [lin] * 6 + [row_with(lin[-1] - 9.0)]}
    b = {("X", "A", "!B", "rise"): [lin] * 6 + [row_with(lin[-1] + 6.0)]}
    tab = {**a, **b} if order == 0 else {**b, **a}
    r = powercheck.trend(tab)
    assert r["off"] == 2 and r["worst"][0] == pytest.approx(-9.0) and "when B," in r["worst"][1]


# ------------------------------------------------------------------ the settling rule on waveforms

def wave(tail_uA: float = 0.0, tail_ns: float = 0.0, out_end: float = VDD, t_end_ns: float = 60.0):
    """A 1 ns ramp of an output from 0 to out_end starting at 1 ns, with a supply current of
    100 uA while it moves (plus 10 nA leakage), then tail_uA more for tail_ns: samples every
    10 ps."""
    t, i, v = [], [], []
    n = int(t_end_ns * 100) + 1
    for k in range(n):
        x = k * 0.01
        t.append(x * 1e-9)
        moving = 1.0 <= x < 2.0
        i.append(10e-9 + (100e-6 if moving else 0.0) + (tail_uA * 1e-6 if 2.0 <= x < 2.0 + tail_ns else 0.0))
        v.append(0.0 if x < 1.0 else out_end if x >= 2.0 else out_end * (x - 1.0))
    return t, i, {"X": v}


def test_the_energy_of_a_planted_edge_and_its_load_charge():
    """100 uA for 1 ns at 1.2 V is 120 fJ; the rising output's 10 fF load took 10 fF x 1.2 V x
    1.2 V = 14.4 fJ of it: 105.6 fJ internal (the trapezoid's half-steps at the ends of the
    pulse cost at most 100 uA x 10 ps x 1.2 V = 1.2 fJ)."""
    t, i, outs = wave()
    r = powercheck.edge_energy(t, i, outs, 10e-9, 10e-15, VDD, 1e-9, 0.5e-9, t[-1])
    assert r["outputs"] == {"X": "rise"}
    assert r["fJ"] == pytest.approx(105.6, abs=1.3)
    assert r["settle_ns"] == pytest.approx(1.0, abs=0.02)


def test_a_tail_above_the_current_limit_is_counted_and_one_below_it_is_not():
    """A tail of 1.5 uA for 20 ns (36 fJ) keeps the cell unsettled and is counted; one of
    0.5 uA (12 fJ) is under SETTLE_CURRENT_A and is not."""
    base = powercheck.edge_energy(*wave(), 10e-9, 10e-15, VDD, 1e-9, 0.5e-9, 60e-9)["fJ"]
    above = powercheck.edge_energy(*wave(1.5, 20.0), 10e-9, 10e-15, VDD, 1e-9, 0.5e-9, 60e-9)
    below = powercheck.edge_energy(*wave(0.5, 20.0), 10e-9, 10e-15, VDD, 1e-9, 0.5e-9, 60e-9)
    assert above["fJ"] - base == pytest.approx(36.0, abs=0.1) and above["settle_ns"] == pytest.approx(21.0, abs=0.02)
    assert below["fJ"] == pytest.approx(base, abs=0.01) and below["settle_ns"] == pytest.approx(1.0, abs=0.02)


def test_an_edge_that_has_not_settled_before_the_end_of_its_run_is_undecided():
    with pytest.raises(ValueError, match="not settled"):
        powercheck.edge_energy(*wave(1.5, 60.0), 10e-9, 10e-15, VDD, 1e-9, 0.5e-9, 60e-9)
    # settled 0.1 ns before the margin (SETTLE_MARGIN_NS before the run's end at 60 ns):
    # decided; 0.1 ns after it: not (the tail starts at 2 ns)
    m = powercheck.SETTLE_MARGIN_NS
    ok = powercheck.edge_energy(*wave(1.5, 60.0 - m - 2.0 - 0.1), 10e-9, 10e-15, VDD, 1e-9, 0.5e-9, 60e-9)
    assert ok["settle_ns"] == pytest.approx(60.0 - m - 1.0 - 0.1, abs=0.02)
    with pytest.raises(ValueError, match="not settled"):
        powercheck.edge_energy(*wave(1.5, 60.0 - m - 2.0 + 0.1), 10e-9, 10e-15, VDD, 1e-9, 0.5e-9, 60e-9)


def test_an_output_ending_off_its_rail_or_no_output_toggling_is_undecided():
    with pytest.raises(ValueError, match="not within"):
        powercheck.edge_energy(*wave(out_end=0.98 * VDD), 10e-9, 10e-15, VDD, 1e-9, 0.5e-9, 60e-9)
    t, i, outs = wave(out_end=0.0)
    with pytest.raises(ValueError, match="no output toggles"):
        powercheck.edge_energy(t, i, outs, 10e-9, 10e-15, VDD, 1e-9, 0.5e-9, 60e-9)


# ------------------------------------------------------------------ reading the Liberty

def lib_text() -> str:
    return powercheck.lib_file("typ").read_text()


def test_every_internal_power_table_of_a_cell_is_read():
    text = lib_text()
    for c in powercheck.cells_in(text):
        tables = powercheck.power_tables(text, c)
        body = text[text.index(f"cell ({c})"):]
        body = body[:body.index("\n  cell (") if "\n  cell (" in body else len(body)]
        assert len(tables) == 2 * body.count("internal_power ()")


@pytest.mark.parametrize("damage, needle", [
    (lambda s: re.sub(r'(rise_power \(POWER_7x7ds1\) \{.*?values \( \\\n\s*")', r"\1x", s, count=1, flags=re.S),
     "not a number"),
    (lambda s: re.sub(r'(rise_power \(POWER_7x7ds1\) \{.*?values \( \\\n)\s*"[^"]*", \\\n', r"\1", s, count=1,
                      flags=re.S), "not a 7x7 table"),
    (lambda s: s.replace("related_pin", "related_pim"), "without related_pin"),
    (lambda s: s.replace("internal_power", "internal_powr"), "has no internal_power table"),
])
def test_a_garbled_power_table_stops_the_check(damage, needle):
    cell = "ufa_xor2_6t_1"
    text = lib_text()
    start = text.index(f"cell ({cell})")
    end = text.index("\n  cell (", start + 1) if "\n  cell (" in text[start + 1:] else len(text)
    one = text[:start] + damage(text[start:end]) + text[end:]
    with pytest.raises(ValueError, match=needle):
        powercheck.power_tables(one, cell)


def test_a_cell_missing_from_the_liberty_stops_the_check():
    with pytest.raises(ValueError, match="no cell ufa_nokit_1"):
        powercheck.power_tables(lib_text(), "ufa_nokit_1")


def test_the_selection_is_fixed_and_takes_each_pin_in_three_states_over_the_corners():
    tables = {("X", "A", w, "rise"): [] for w in ("B&C", "!B&C", "B&!C", "!B&!C")}
    tables[("X", "B", "A", "rise")] = []
    picks = {k: powercheck.selection(tables, k) for k in powercheck.CORNER_ORDER}
    assert picks["typ"] == [("A", "!B&!C"), ("B", "A")]
    assert picks["slow"] == [("A", "!B&C"), ("B", "A")]
    assert picks["fast"] == [("A", "B&C"), ("B", "A")]
    assert picks == {k: powercheck.selection(tables, k) for k in powercheck.CORNER_ORDER}


# ------------------------------------------------------------------ planted on the built cells

CELL = "ufa_xor2_6t_1"


def halved(text: str, cell: str, output: str, pin: str, when: str, kind: str, si: int, li: int) -> str:
    """A copy of a Liberty text with one internal-power entry halved."""
    start = text.index(f"cell ({cell})")
    pin_at = text.index(f"pin ({output})", start)
    k = pin_at
    while True:
        k = text.index("internal_power ()", k + 1)
        group = text[k:text.index("\n      }", k)]
        if f'related_pin : "{pin}"' in group and f'when : "{when}"' in group:
            break
    t = text.index(f"{kind}_power (", k)
    rows_at = text.index("values ( \\\n", t) + len("values ( \\\n")
    lines = text[rows_at:].split("\n")
    vals = lines[si].split('"')[1].split(", ")
    vals[li] = f"{float(vals[li]) / 2:.5g}"
    lines[si] = lines[si].split('"')[0] + '"' + ", ".join(vals) + '"' + lines[si].split('"', 2)[2]
    return text[:rows_at] + "\n".join(lines)


def test_an_entry_at_the_largest_load_halved_is_caught_and_named(built, tmp_path):
    """ufa_xor2_6t_1 at typ: the entry at (0.0186 ns, 0.3 pF) of each checked arc whose half is
    more than the limit (an entry of a few fJ halved is within the check's resolution), halved in
    a copy of lib/, one at a time: the check fails there, naming cell, corner, arc and point, and
    reads the halved value; nothing else changes. The edges are measured once; the copy and lib/
    select the same arcs (the selection reads only the `when`s)."""
    text = lib_text()
    tables = powercheck.power_tables(text, CELL)
    measured = powercheck.measure_cell(CELL, "typ", tables, tmp_path)
    clean = powercheck.judge_cell(CELL, "typ", tables, measured)["rows"]
    checked = sorted({(r["arc"], r["slew"], r["load"]) for r in clean if "diff_fJ" in r
                      and (r["slew"], r["load"]) == (0, 6) and abs(r["table_fJ"]) / 2 > 2 * r["limit_fJ"]})
    assert len(checked) >= 2, clean
    for arc, si, li in checked:
        pin, edge, _, output, _, when = arc.split()
        kind = next(g["outputs"][output] for (p, w, e), m in measured.items() if (p, w, e) == (pin, when, edge)
                    for g in [m[(si, li)]])
        planted = halved(text, CELL, output, pin, when, kind, si, li)
        ptables = powercheck.read_tables(CELL, "typ", planted)
        assert powercheck.selection(ptables, "typ") == powercheck.selection(tables, "typ")
        bad = powercheck.judge_cell(CELL, "typ", ptables, measured)["rows"]
        row = next(r for r in bad if (r["arc"], r["slew"], r["load"]) == (arc, si, li))
        was = next(r for r in clean if (r["arc"], r["slew"], r["load"]) == (arc, si, li))
        assert not row["ok"], (row, was)
        assert row["table_fJ"] == pytest.approx(was["table_fJ"] / 2, rel=1e-3, abs=1e-3)
        assert [r for r in bad if r is not row] == [r for r in clean if r is not was]
        line = powercheck.misses({"cells": {CELL: {"typ": {"rows": bad}}}}, [CELL], ("typ",))
        assert line and line[0].startswith(f"{CELL} typ:") and f"{arc}, slew 0, load 6" in line[0]


HARNESS = r"""
import json, sys
from pathlib import Path
from ufabench import characterise, sim, verilog
from ufabench.cell import load
cell_name, corner_name, pin, si, li, netlist, work = sys.argv[1:]
si, li, work = int(si), int(li), Path(work)
cell, corner = load(cell_name), sim.CORNERS[corner_name]
table = verilog.truth_table(cell, work / "truth", "char")
arcs = [a for a in characterise.arcs(cell, table) if a.pin == pin]
leak = characterise.leakage(cell, Path(netlist), corner, work)
raw = characterise.characterise_pin(cell, Path(netlist), corner, pin, arcs, work, si, table, leak, loads=[li])
out = []
for a in arcs:
    for edge in ("rise", "fall"):
        key = "rise" if (a.sense == "positive_unate") == (edge == "rise") else "fall"
        e = characterise.arc_energy(cell, table, leak, a, edge, raw[(a.state, edge, si, li)],
                                    characterise.LOADS_PF[li], corner.vdd)
        out.append([a.output, a.pin, a.when, key, e * 1e15])
print("UFA-ENTRIES " + json.dumps(out))
"""


def entries_from(src_root, cell: str, corner: str, pin: str, si: int, li: int, work) -> dict:
    """The internal-energy entries (fJ) of one input at one grid point, from the characteriser
    in src_root/src (run in a process of its own, so a patched copy is what runs)."""
    env = dict(os.environ, PYTHONPATH=str(src_root / "src"), UFA_ROOT=str(src_root),
               UFA_BUILD=str(work / "build"))
    netlist = paths.cell_build(cell) / "extract" / f"{cell}.spice"
    work.mkdir(parents=True, exist_ok=True)
    p = run_tool([sys.executable, "-c", HARNESS, cell, corner, pin, str(si), str(li), str(netlist), str(work)],
                 env=env)
    m = re.search(r"^UFA-ENTRIES (.*)$", p.stdout, re.M)
    assert p.returncode == 0 and m, p.stderr[-2000:]
    return {tuple(k[:4]): k[4] for k in json.loads(m.group(1))}


def copy_tree(dst, patch=None):
    """src/ copied (and patched), cells/ linked: a tree a characteriser can run from."""
    shutil.copytree(paths.ROOT / "src", dst / "src", ignore=shutil.ignore_patterns("__pycache__"))
    (dst / "cells").symlink_to(paths.ROOT / "cells")
    if patch:
        p = run_tool(["patch", "-p1", "-d", str(dst), "-i", str(patch)])
        assert p.returncode == 0, p.stdout + p.stderr


def test_a_characteriser_that_ends_the_energy_interval_early_is_caught(built, tmp_path):
    """tests/cases/power_bugs/early_end.patch, applied to a copy of src/, ends each edge's
    energy at the end of the input's ramp. ufa_xor2_6t_1 input A at typ, at (0.0186 ns,
    0.3 pF): the entries it writes fail the check, which names cell, corner, arc and point;
    the unpatched copy's entries at the same point are within the limit."""
    cell, pin, si, li = CELL, "A", 0, 6
    copy_tree(tmp_path / "good")
    copy_tree(tmp_path / "bug", CASES / "power_bugs" / "early_end.patch")
    assert "DELIBERATE TEST BUG" in (tmp_path / "bug/src/ufabench/characterise.py").read_text()
    assert "Deliberate test bug" in (CASES / "power_bugs" / "early_end.patch").read_text().splitlines()[0]
    good = entries_from(tmp_path / "good", cell, "typ", pin, si, li, tmp_path / "rg")
    bug = entries_from(tmp_path / "bug", cell, "typ", pin, si, li, tmp_path / "rb")
    netlist = paths.cell_build(cell) / "extract" / f"{cell}.spice"
    got = {(when, edge): powercheck.run_edge(load(cell), netlist, sim.CORNERS["typ"], pin,
                                             powercheck.state_of(when), edge, tmp_path / "pc")[(si, li)]
           for when in sorted({k[2] for k in good}) for edge in ("rise", "fall")}
    verdicts = {}
    for name, entries in (("good", good), ("bug", bug)):
        tables = {}
        for key, v in entries.items():
            tables.setdefault(key, [[0.0] * 7 for _ in range(7)])[si][li] = v
        verdicts[name] = [r for (when, edge), g in sorted(got.items())
                          for r in powercheck.compare(cell, "typ", tables, pin, when, edge, {(si, li): g})]
    assert verdicts["good"] and all(r["ok"] for r in verdicts["good"]), verdicts["good"]
    bad = [r for r in verdicts["bug"] if not r["ok"]]
    assert bad, verdicts["bug"]
    line = powercheck.misses({"cells": {cell: {"typ": {"rows": verdicts["bug"]}}}}, [cell], ("typ",))[0]
    assert line.startswith(f"{cell} typ:") and f"{pin} " in line and f"slew {si}, load {li}" in line


# ------------------------------------------------------------------ a check that cannot run fails

def stand_in(monkeypatch, write):
    """sim.ngspice replaced by a stand-in that writes the deck's data file with write(path,
    vectors) and prints what write returns."""
    def fake(deck, workdir, cell, step, **_options):
        text = (workdir / deck).read_text()
        data = re.search(r"^wrdata (\S+) (.*)$", text, re.M)
        return write(workdir / data.group(1), data.group(2).split())
    monkeypatch.setattr(sim, "ngspice", fake)


def netlist_stub(tmp_path):
    f = tmp_path / "stub.spice"
    f.write_text(".subckt ufa_xor2_6t_1 A B X VDD VSS\n.ends\n")
    return f


@pytest.mark.parametrize("damage, needle", [
    ("unfinished", "ngspice did not finish"),
    ("garbled", "cannot read"),
    ("short", "before the end of the run"),
    ("missing", "No such file"),
])
def test_a_run_that_does_not_finish_or_writes_garbled_waveforms_fails(monkeypatch, tmp_path, damage, needle):
    def write(path, vectors):
        rows = [[k * 1e-11] + [0.0] * len(vectors) for k in range(10)]
        if damage == "garbled":
            path.write_text(" ".join(f"{x:g}" for x in rows[0]) + "\nnot a number\n")
        elif damage == "short":
            path.write_text("\n".join(" ".join(f"{x:g}" for x in r) for r in rows) + "\n")
        return "" if damage == "unfinished" else "UFA-POWERCHECK-DONE\n"
    stand_in(monkeypatch, write)
    with pytest.raises(powercheck.StepError, match=needle) as e:
        powercheck.run_edge(load("ufa_xor2_6t_1"), netlist_stub(tmp_path), sim.CORNERS["typ"], "A", {"B": 1},
                            "rise", tmp_path / "w")
    assert e.value.cell == "ufa_xor2_6t_1" and e.value.step == "power-check" and "typ A rise when B" in e.value.msg


def test_a_missing_liberty_or_netlist_stops_the_check(monkeypatch, tmp_path):
    monkeypatch.setattr(powercheck, "lib_file", lambda corner, folder=None: tmp_path / f"none_{corner}.lib")
    with pytest.raises(powercheck.StepError, match="make lib writes it"):
        powercheck.run(1, ["ufa_xor2_6t_1"])
    monkeypatch.setattr(paths, "cell_build", lambda c: tmp_path / c)
    with pytest.raises(powercheck.StepError, match="no extracted netlist"):
        powercheck.measure_cell("ufa_xor2_6t_1", "typ", {("X", "A", "B", "rise"): []}, tmp_path / "w")


# ------------------------------------------------------------------ the short run and the long one

def settling_stand_in(monkeypatch, settled_at_ns: float, decks: list):
    """sim.ngspice replaced by a stand-in that writes, for every copy of the deck, an output
    rising over 1-2 ns with 100 uA drawn, then 1.5 uA above the leakage until settled_at_ns,
    sampled every 10 ps to the deck's own stop time; decks collects the decks' names."""
    def fake(deck, workdir, cell, step, **_options):
        decks.append(deck)
        text = (workdir / deck).read_text()
        tstop = float(re.search(r"^tran 1p ([0-9.]+)n", text, re.M).group(1))
        data = re.search(r"^wrdata (\S+) (.*)$", text, re.M)
        vectors = data.group(2).split()
        rows = []
        for k in range(int(tstop / 0.01) + 2):
            x = min(k * 0.01, tstop)
            i = 10e-9 + (100e-6 if 1.0 <= x < 2.0 else 1.5e-6 if 2.0 <= x < settled_at_ns else 0.0)
            v = 0.0 if x < 1.0 else VDD if x >= 2.0 else VDD * (x - 1.0)
            rows.append([x * 1e-9] + [-10e-9 if n == "i(Vddl)" else -i if n.startswith("i(") else v
                                      for n in vectors])
        (workdir / data.group(1)).write_text("\n".join(" ".join(f"{c:.9g}" for c in r) for r in rows) + "\n")
        return "UFA-POWERCHECK-DONE\n"
    monkeypatch.setattr(sim, "ngspice", fake)


def first_end_ns() -> float:
    """The last settling time the short run decides (its end less SETTLE_MARGIN_NS)."""
    return (powercheck.T0_NS + powercheck._ramp_ns(powercheck.SLEWS_NS[-1]) + powercheck.FIRST_NS
            - powercheck.SETTLE_MARGIN_NS)


@pytest.mark.parametrize("late, runs", [(-0.2, 1), (0.2, 2)])
def test_an_edge_undecided_in_the_short_run_is_decided_by_the_long_one(monkeypatch, tmp_path, late, runs):
    """Settled 0.2 ns before the short run's margin: one run; 0.2 ns after it: a second run of
    RUN_NS decides, and the tail until then is counted (1.5 uA x 1.2 V per ns; the trapezoid's
    half-step at the end of the 100 uA pulse costs at most 0.6 fJ)."""
    decks = []
    settled = first_end_ns() + late
    settling_stand_in(monkeypatch, settled, decks)
    got = powercheck.run_edge(load("ufa_xor2_6t_1"), netlist_stub(tmp_path), sim.CORNERS["typ"], "A",
                              {"B": 1}, "rise", tmp_path / "w")
    assert len(decks) == runs and decks[-1].endswith("_long.sp") == (runs == 2)
    for (si, li), g in got.items():
        assert g["settle_ns"] == pytest.approx(settled - powercheck.T0_NS, abs=0.02), (si, li)
        load_fJ = powercheck.LOADS_PF[li] * 1e3 * VDD * VDD
        tail_fJ = 1.5e-6 * VDD * (settled - 2.0) * 1e6
        assert g["fJ"] == pytest.approx(120.0 + tail_fJ - load_fJ, abs=0.7), (si, li)


def test_an_edge_undecided_in_the_long_run_stops_with_one_line(monkeypatch, tmp_path):
    """Settled 0.2 ns before the long run's margin: decided by it; 0.2 ns after: one line naming
    cell, step, edge, point and the long run's log."""
    end = powercheck.T0_NS + powercheck._ramp_ns(powercheck.SLEWS_NS[-1]) + powercheck.RUN_NS["typ"]
    decks = []
    settling_stand_in(monkeypatch, end - powercheck.SETTLE_MARGIN_NS - 0.2, decks)
    got = powercheck.run_edge(load("ufa_xor2_6t_1"), netlist_stub(tmp_path), sim.CORNERS["typ"], "A",
                              {"B": 1}, "rise", tmp_path / "in")
    assert len(decks) == 2 and len(got) == len(powercheck.GRID)
    decks = []
    settling_stand_in(monkeypatch, end - powercheck.SETTLE_MARGIN_NS + 0.2, decks)
    with pytest.raises(powercheck.StepError, match="not settled") as e:
        powercheck.run_edge(load("ufa_xor2_6t_1"), netlist_stub(tmp_path), sim.CORNERS["typ"], "A",
                            {"B": 1}, "rise", tmp_path / "w")
    assert len(decks) == 2 and e.value.cell == "ufa_xor2_6t_1" and "typ A rise when B" in e.value.msg
    assert "(slew 0, load 0)" in e.value.msg
    assert str(e.value.log).endswith("_long.log")

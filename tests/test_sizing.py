"""The sizing optimiser: a candidate that loses swing or fails DRC is never chosen, and the
result is never worse than the start.

The real-tool test runs the optimiser's own evaluation (ngspice walk at typ and slow, the
paper's bench at typ) on a toy cell written for it, tests/cases/ufa_toy_ratio_1: an
inverter whose low level is set by the ratio of its pull-down to a PMOS that fights it, so
a narrower pull-down really loses swing. The DRC test drives the search with records in the
evaluation's own format through the same judge, where every DRC-failing candidate is the
one with the lowest PDP, so an optimiser that let one through would pick it."""
from __future__ import annotations

from concurrent.futures import ProcessPoolExecutor


from ufabench import cdl, sizing, tech

from .conftest import CASES

TOY = "ufa_toy_ratio_1"
TOY_GROUPS = {"pull_n": ["MN1"], "fight_p": ["MP2"]}


def test_widths_follow_the_grid_and_the_kit_range():
    text = (CASES / TOY / f"{TOY}.cdl").read_text()
    base = sizing.base_widths(text)
    w = sizing.widths_for(base, TOY_GROUPS, (3, -20))
    assert w["MN1"] == round(0.74 * 1.15, 2)               # 0.85: on the 0.01 um grid
    assert w["MP2"] == tech.W_MIN                         # clipped at the minimum
    assert sizing.widths_for(base, TOY_GROUPS, (20, 20))["MN1"] == tech.N_W_MAX
    assert w["MN0"] == base["MN0"][1] and w["MP1"] == base["MP1"][1]   # not in a group
    new = cdl.parse(sizing.with_widths(text, w))
    assert {d.name: d.w for d in new.devices} == w
    comments = [l for l in text.splitlines() if l.startswith("*")]
    assert [l for l in sizing.with_widths(text, w).splitlines() if l.startswith("*")] == comments


def test_a_candidate_that_loses_swing_is_rejected_and_the_search_keeps_a_full_swing_sizing(tmp_path):
    with ProcessPoolExecutor(max_workers=4) as pool:
        s = sizing.CellSearch(TOY, "schematic", pool, tmp_path, max_evals=6, cells_dir=CASES,
                              groups=TOY_GROUPS, log=lambda m: None)
        # the pull-down at 0.44 um against the fighter: Y's low level rises above 10 % VDD
        weak = s.evaluate([(-8, 0)])[0]
        assert not weak.ok and weak.value is None
        assert any(r.startswith("swing lost at typ") for r in weak.reasons), weak.reasons
        assert weak.rec["sim"]["typ"]["worst_low_mV"]["Y"] > 120.0
        # a search whose first step reaches that sizing
        res = sizing.search(2, s.evaluate, max_evals=6, key=s.key, step0=8)
    start, best, hist = res["start"], res["best"], res["history"]
    assert start.ok and best.ok
    assert best.value <= start.value
    assert res["evaluations"] == len(hist) <= 6
    lost = [o for o in hist if any("swing lost" in r for r in o.reasons)]
    assert lost, "the search never tried a sizing that loses swing"
    assert all(o.point != best.point for o in lost)
    # the chosen sizing really has full swing at both corners
    for corner, vdd in (("typ", 1.2), ("slow", 1.08)):
        r = best.rec["sim"][corner]
        assert r["swing"] and r["function"]
        assert r["worst_low_mV"]["Y"] <= 100 * vdd and r["worst_high_mV"]["Y"] >= 900 * vdd


def _record(pdp: float, drc: int = 0, width: float = 4.32) -> dict:
    walk = {"function": True, "swing": True, "n_wrong": 0, "n_weak": 0}
    return {"mode": "extract", "width_um": width, "drc_errors": drc,
            "drc_rules": {"M1.b": drc} if drc else {}, "lvs": True,
            "sim": {"typ": walk, "slow": walk},
            "bench": {"function": True, "n_wrong": 0, "pdp_total_fJ": pdp}}


def _evaluator(rule, budget=4.8):
    calls = []

    def evaluate(points):
        out = []
        for p in points:
            calls.append(p)
            rec = rule(p)
            why = sizing.judge(rec, budget)
            out.append(sizing.Outcome(p, None if why else rec["bench"]["pdp_total_fJ"], why, rec))
        return out
    return evaluate, calls


def test_a_candidate_that_fails_drc_or_the_width_budget_is_never_chosen():
    # PDP falls steadily with x; from x >= 8 every layout has DRC errors, and y > 4 makes the
    # cell wider than its budget, while PDP would still fall
    def rule(p):
        x, y = p
        pdp = 10.0 - 0.5 * x - 0.3 * y + 0.05 * (x * x + y * y) / 10
        return _record(pdp, drc=3 if x >= 8 else 0, width=5.28 if y > 4 else 4.32)
    evaluate, calls = _evaluator(rule)
    res = sizing.search(2, evaluate, max_evals=40)
    best = res["best"]
    assert best.ok and best.rec["drc_errors"] == 0 and best.rec["width_um"] <= 4.8
    assert best.point[0] < 8 and best.point[1] <= 4
    assert any(p[0] >= 8 for p in calls), "the search never tried a DRC-failing sizing"
    assert any(p[1] > 4 for p in calls), "the search never tried a sizing over the budget"
    rejected = [o for o in res["history"] if not o.ok]
    assert any(r.startswith("DRC 3 errors") for o in rejected for r in o.reasons)
    assert any("over the budget" in r for o in rejected for r in o.reasons)
    assert best.value < res["start"].value
    assert len(calls) == len(set(calls)) <= 40


def test_the_start_is_kept_when_nothing_beats_it():
    # every neighbour is worse or infeasible: the result is the start itself
    def rule(p):
        x, y = p
        return _record(5.0 + abs(x) + abs(y), drc=1 if x < 0 else 0)
    evaluate, _ = _evaluator(rule)
    res = sizing.search(2, evaluate, max_evals=20)
    assert res["best"].point == (0, 0) and res["best"].value == 5.0
    assert res["converged"]


def test_an_infeasible_start_is_reported_not_searched_from():
    evaluate, calls = _evaluator(lambda p: _record(5.0, drc=2))
    res = sizing.search(2, evaluate, max_evals=20)
    assert not res["start"].ok and res["best"] is res["start"] and calls == [(0, 0)]


def test_drive2_fingers_take_the_sized_widths_and_must_share_nets(tmp_path, monkeypatch):
    import shutil
    from ufabench import paths
    for c in ("ufa_maj3_1", "ufa_maj3_2"):
        shutil.copytree(paths.CELLS_DIR / c, tmp_path / c)
    monkeypatch.setattr(paths, "CELLS_DIR", tmp_path)
    one = sizing.base_widths((tmp_path / "ufa_maj3_1" / "ufa_maj3_1.cdl").read_text())
    widths = {n: round(w + 0.05, 2) for n, (_, w) in one.items()}
    sib, w2 = sizing.drive2_widths("ufa_maj3_1", widths)
    two = sizing.base_widths((tmp_path / sib / f"{sib}.cdl").read_text())
    assert sib == "ufa_maj3_2" and set(w2) == set(two)
    for n in two:
        assert w2[n] == widths[n[:-1] if n.endswith("b") and n not in one else n]
    assert any(n.endswith("b") for n in two)
    # a finger whose gate is on another net is not a finger of the drive-1 device
    f = tmp_path / sib / f"{sib}.cdl"
    finger = next(l for l in f.read_text().splitlines() if l.split()[:1] and l.split()[0].endswith("b"))
    parts = finger.split()
    parts[2] = "VSS" if parts[2] != "VSS" else "VDD"
    f.write_text(f.read_text().replace(finger, " ".join(parts)))
    try:
        sizing.drive2_widths("ufa_maj3_1", widths)
    except ValueError as e:
        assert parts[0] in str(e)
    else:
        raise AssertionError("a finger on other nets was sized as the drive-1 device")


def test_the_compressor_takes_its_adders_widths():
    adder, _ = sizing.COMPOSED["ufa_cmp42_1"]
    base = sizing.base_widths((sizing.paths.CELLS_DIR / adder / f"{adder}.cdl").read_text())
    widths = {n: round(w + 0.03, 2) for n, (_, w) in base.items()}
    got = dict(sizing.composed_widths(adder, widths))
    cmp1 = sizing.base_widths((sizing.paths.CELLS_DIR / "ufa_cmp42_1" / "ufa_cmp42_1.cdl").read_text())
    assert set(got["ufa_cmp42_1"]) == set(cmp1)
    # both adders of the compressor: FA1's MN14 and FA2's MN24 are the adder's MN4
    assert got["ufa_cmp42_1"]["MN14"] == got["ufa_cmp42_1"]["MN24"] == widths["MN4"]
    assert set(got["ufa_cmp42_2"]) >= set(cmp1)


def test_first_sizing_is_carried_across_passes_only_from_where_the_last_pass_ended():
    def result(pdp):
        return {"cells": {"ufa_x_1": {"extract": {"start": {"pdp": pdp, "width_um": 7.2}}}}}
    # a report of the older layout (13 columns): start PDP 3.4 at 11.52 um, final 2.755
    old13 = "| ufa_x_1 | 12.48 | 11.52 | 9.12 | 3.437 | 2.755 | -19.8 | a | b | 28 (0) | no | 1 | 2 |"
    r = sizing.carry_first(result(2.755), old13)
    assert r["first"]["ufa_x_1"] == {"pdp": 3.437, "width_um": 11.52, "passes": 2}
    row = sizing.report(dict(r, seconds=60, unit=0.05, step0=4, tol=0.005, max_evals=1, jobs=1,
                             sites_budget=2, cells={"ufa_x_1": _fake_entry(2.755)}))
    new14 = next(l for l in row.splitlines() if l.startswith("| ufa_x_1 | 3.437 (11.52), 2 |"))
    assert sizing.carry_first(result(2.6), new14.replace("| 2.755 | 2.755 |", "| 2.755 | 2.6 |"))[
        "first"]["ufa_x_1"]["passes"] == 3
    # a run that did not start where the report ended starts the count again
    assert sizing.carry_first(result(3.0), old13)["first"]["ufa_x_1"] == {"pdp": 3.0, "width_um": 7.2, "passes": 1}


def _fake_entry(pdp):
    o = {"pdp": pdp, "width_um": 9.12, "bench": {"pdp_total_fJ": pdp, "pdp_fJ": 1.0, "delay_ps": 300},
         "scales": {"g": 1.0}, "widths": {"MN0": 0.5}, "ok": True}
    return {"groups": {"g": ["MN0"]}, "extract": {"start": o, "best": o, "evaluations": 1, "rejected": 0,
                                                  "converged": True, "budget_um": 10.0, "seconds": 60,
                                                  "eval_seconds": 60, "cached": 0, "history": []}}

"""The characteriser's checks that run without a build: the comparison against 2 ps references
(charref.compare, charref.table_agrees) on planted numbers, the per-load runs of one ngspice
process (each load its own transient, the same numbers as a run of that load alone), and the
kit-and-tools hash that every step's fingerprint carries."""
from __future__ import annotations

import copy
import os
import stat
from pathlib import Path

import pytest

from ufabench import characterise, charref, flow, paths, sim
from ufabench.cell import load

STATE = (("B", 0), ("CI", 1))


def point(delay=100e-12, trans=50e-12, energy=10e-15, out="S"):
    return {"energy": energy, "charge": 1e-15, "window_ns": 14.0,
            "out": {out: {"delay": delay, "transition": trans, "start": 0.0, "final": 1.2}}}


def run_of(**kw):
    return {(STATE, "rise", 3, 3): point(**kw), (STATE, "fall", 3, 3): point(delay=120e-12)}


def test_compare_is_zero_on_equal_runs():
    r = run_of()
    e = charref.compare(r, copy.deepcopy(r), 1.2)
    assert all(v["value"] == 0.0 for v in e.values())


@pytest.mark.parametrize("kind, kw, expect", [
    ("delay_pct", {"delay": 200e-12}, 50.0),          # 100 ps against a 200 ps reference
    ("transition_pct", {"trans": 51e-12}, 100 / 51),
    ("energy_fJ", {"energy": 10.4e-15}, 0.4),
])
def test_compare_finds_the_error_of_each_kind_where_it_is(kind, kw, expect):
    """The planted error in one edge of one kind is the worst of that kind and is named;
    errors are taken relative to the reference (the second run)."""
    prod, ref = run_of(), run_of(**kw)
    e = charref.compare(prod, ref, 1.2)
    assert e[kind]["value"] == pytest.approx(expect, rel=1e-9)
    assert e[kind]["at"].startswith("rise when !B&CI")
    for other in set(e) - {kind}:
        assert e[other]["value"] == 0.0


@pytest.mark.parametrize("rise, fall, worst, at", [
    (101e-12, 150e-12, 25.0, "fall"),                 # rise 1 % off, fall 25 % off
    (150e-12, 121.2e-12, 50.0, "rise"),               # rise 50 % off, fall 1 % off
])
def test_compare_takes_the_worst_edge_in_both_orders(rise, fall, worst, at):
    """Unequal errors on the two edges, given both ways round: the larger one is reported,
    with its edge (min taken for max would report the 1 %)."""
    ref = run_of()                                    # rise 100 ps, fall 120 ps
    prod = {(STATE, "rise", 3, 3): point(delay=rise), (STATE, "fall", 3, 3): point(delay=fall)}
    e = charref.compare(prod, ref, 1.2)
    assert e["delay_pct"]["value"] == pytest.approx(worst, rel=1e-9)
    assert e["delay_pct"]["at"].startswith(at)


def test_compare_refuses_runs_of_different_edges_or_outputs():
    r = run_of()
    with pytest.raises(ValueError, match="different edges"):
        charref.compare(r, {k: v for k, v in r.items() if k[1] == "rise"}, 1.2)
    other = copy.deepcopy(r)
    other[(STATE, "rise", 3, 3)]["out"] = {"CO": other[(STATE, "rise", 3, 3)]["out"]["S"]}
    with pytest.raises(ValueError, match="different outputs"):
        charref.compare(r, other, 1.2)


def char_json(delay_rise=100e-12, delay_fall=120e-12):
    grid = lambda v: [[v if (i, j) == (3, 3) else 0.0 for j in range(7)] for i in range(7)]  # noqa: E731
    return {"arcs": [{"pin": "A", "output": "S", "when": "!B&CI", "sense": "positive_unate",
                      "cell_rise": grid(delay_rise), "cell_fall": grid(delay_fall),
                      "rise_transition": grid(50e-12), "fall_transition": grid(50e-12)}]}


def test_table_agrees_only_when_the_char_step_holds_the_same_numbers():
    prod = run_of()
    assert charref.table_agrees(char_json(), "A", prod, 3, 3) == []
    bad = charref.table_agrees(char_json(delay_fall=121e-12), "A", prod, 3, 3)
    assert len(bad) == 1 and "cell_fall" in bad[0]
    # a swapped sense reads the rise edge's delay into cell_fall: caught
    j = char_json()
    j["arcs"][0]["sense"] = "negative_unate"
    assert charref.table_agrees(j, "A", prod, 3, 3)
    # an arc the run does not hold
    assert charref.table_agrees(char_json(), "A", {}, 3, 3)


def test_the_reference_points_are_fixed_and_span_the_grid():
    pts = charref.points()
    assert len(pts) == len(charref.CELLS) * 3 * len(charref.GRID) == 120
    assert pts == charref.points()
    assert {(si, li) for *_, si, li in pts} == {(0, 0), (3, 3), (6, 6), (0, 6), (6, 0)}
    assert {c for c, *_ in pts} == set(charref.CELLS)


# ------------------------------------------------------------------ one process, many loads

def test_each_load_of_a_run_is_its_own_transient(built, tmp_path):
    """ufa_xor2_6t_1, input A at slew 3: the run of loads 2 and 5 in one ngspice process gives
    the same numbers, to the last digit printed, as runs of each load alone; a wrong load
    (every point at the first load) would not."""
    cell = load("ufa_xor2_6t_1")
    netlist = paths.cell_build(cell.name) / "extract" / f"{cell.name}.spice"
    from ufabench import verilog
    table = verilog.truth_table(cell, tmp_path / "truth", "char")
    arcs = [a for a in characterise.arcs(cell, table) if a.pin == "A"]
    corner = sim.CORNERS["typ"]
    for d in ("both", "l2", "l5"):
        (tmp_path / d).mkdir()
    leak = characterise.leakage(cell, netlist, corner, tmp_path / "leak")
    both = characterise.characterise_pin(cell, netlist, corner, "A", arcs, tmp_path / "both", 3, table, leak,
                                         loads=[2, 5])
    for li in (2, 5):
        alone = characterise.characterise_pin(cell, netlist, corner, "A", arcs, tmp_path / f"l{li}", 3, table, leak,
                                              loads=[li])
        assert alone == {k: v for k, v in both.items() if k[3] == li}
    d2 = [v["out"]["X"]["delay"] for k, v in both.items() if k[3] == 2]
    d5 = [v["out"]["X"]["delay"] for k, v in both.items() if k[3] == 5]
    assert all(b > 2 * a for a, b in zip(d2, d5)), (d2, d5)


# ------------------------------------------------------------------ the kit and the tools

def fake_kit(root: Path) -> Path:
    for sub in paths.KIT_INPUTS:
        (root / sub).mkdir(parents=True)
        (root / sub / "f.txt").write_text(sub)
    return root


def test_a_changed_kit_file_or_tool_version_changes_the_hash(tmp_path):
    kit = fake_kit(tmp_path / "kit")
    v = {"ngspice": "ngspice-45", "magic": "8.3.629"}
    h = paths.kit_tools_hash(kit, v)
    assert h == paths.kit_tools_hash(kit, dict(v))
    assert paths.kit_tools_hash(kit, {**v, "ngspice": "ngspice-46"}) != h
    f = kit / paths.KIT_INPUTS[0] / "f.txt"
    f.write_text(f.read_text() + " ")
    assert paths.kit_tools_hash(kit, v) != h
    f.write_text(paths.KIT_INPUTS[0])
    assert paths.kit_tools_hash(kit, v) == h
    (kit / paths.KIT_INPUTS[-1] / "new.lef").write_text("")
    assert paths.kit_tools_hash(kit, v) != h


def test_a_missing_kit_folder_fails_the_hash(tmp_path):
    kit = fake_kit(tmp_path / "kit")
    (kit / paths.KIT_INPUTS[1] / "f.txt").unlink()
    (kit / paths.KIT_INPUTS[1]).rmdir()
    with pytest.raises(paths.SetupError, match="missing"):
        paths.kit_tools_hash(kit, {})


def test_a_tool_that_gives_no_version_fails(tmp_path, monkeypatch):
    script = tmp_path / "quiet"
    script.write_text("#!/bin/sh\necho no version here\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setattr(paths, "_WHICH", lambda n: str(script) if n == "quiet" else None)
    with pytest.raises(paths.SetupError, match="printed no version"):
        paths.tool_version("quiet", ("--version",))
    with pytest.raises(paths.SetupError, match="not on PATH"):
        paths.tool_version("absent", ("--version",))
    script.write_text("#!/bin/sh\necho quiet 1.2.3\n")
    assert paths.tool_version("quiet", ()) == "quiet 1.2.3"


def test_every_step_fingerprint_carries_the_kit_and_tools(monkeypatch):
    cell = load("ufa_xor2_6t_1")
    monkeypatch.setattr(paths, "_KIT_TOOLS", ["a"])
    fa = {s: flow.fingerprint(cell, s) for s in flow.STEPS}
    monkeypatch.setattr(paths, "_KIT_TOOLS", ["b"])
    fb = {s: flow.fingerprint(cell, s) for s in flow.STEPS}
    assert all(fa[s] != fb[s] for s in flow.STEPS)


def test_this_machine_has_a_kit_and_tools_hash():
    assert len(paths.kit_and_tools()) == 64 and os.environ.get("PDK") == paths.PDK_NAME


def test_the_library_report_gives_the_accuracy_only_of_todays_characteriser(tmp_path, monkeypatch):
    from ufabench import views
    monkeypatch.setattr(paths, "BUILD", tmp_path)
    assert "not run in this build" in views.accuracy_lines()[0]
    f = tmp_path / "charref" / "result.json"
    f.parent.mkdir()
    worst = {k: {"value": v, "at": "rise when {}", "point": "ufa_x typ A slew 6 load 0"}
             for k, v in (("delay_pct", 1.5), ("transition_pct", 0.5), ("energy_fJ", 0.1))}
    res = {"command": "make char-accuracy", "date": "2026-12-18", "commit": "abc1234", "cores": 8,
           "seconds": 900, "code": "other", "worst": worst, "points": [{}] * 119, "tables_differ": [],
           "asked": 120, "unfinished": ["ufa_x typ A slew 6 load 6: 3 measurements failed"],
           "reference": "method=gear trtol=1, maximum step 2p"}
    import json
    f.write_text(json.dumps(res))
    assert "not run for this code" in views.accuracy_lines()[0]
    f.write_text(json.dumps(dict(res, code=charref.code_hash())))
    text = views.accuracy_lines()[0]
    assert "120 grid points" in text and "1 references did not finish" in text and "over 119 points" in text
    assert "1.50 %" in text and "0.50 %" in text and "0.100 fJ" in text
    assert "commit abc1234" in text and "hold the first run's numbers" in text
    f.write_text(json.dumps(dict(res, code=charref.code_hash(), tables_differ=["ufa_x typ: A rise"])))
    assert "differ from the same point run again in 1 entries" in views.accuracy_lines()[0]


# ------------------------------------------------------------------ the settling rule and the energy

def settle_point(before=(0.5, 0.5), after=(0.5, 0.5)):
    return {(STATE, "rise", 0, 6): {"settle_before": before, "settle_after": after, "window_ns": 14.0,
                                    "out": {"S": {"start": 0.0, "final": 1.2}}}}


ARCS = [characterise.Arc("A", "S", STATE, "positive_unate")]


def test_settled_just_inside_each_limit_and_not_just_past_it_in_each_place_and_term():
    """The indicators are in units of their limits (SETTLE_FRACTION of VDD, SETTLE_CURRENT_A):
    0.999 of each, before the edge and at the window's end, is settled; 1.0 of any one alone
    is not, and the line says where and which."""
    assert characterise.unsettled(ARCS, settle_point((0.999, 0.999), (0.999, 0.999)), 1.2) is None
    cases = {("before", 0): "when the input moved", ("before", 1): "when the input moved",
             ("after", 0): "at the end of the 14 ns window", ("after", 1): "at the end of the 14 ns window"}
    for (place, term), where in cases.items():
        vals = {"before": [0.999, 0.999], "after": [0.999, 0.999]}
        vals[place][term] = 1.0
        why = characterise.unsettled(ARCS, settle_point(tuple(vals["before"]), tuple(vals["after"])), 1.2)
        assert why and where in why and "A rise when !B&CI (slew 0, load 6)" in why, why
        pct, ua = (1.0, 0.999) if term == 0 else (0.999, 1.0)
        assert f"{pct * characterise.SETTLE_FRACTION * 100:.3g} % of VDD" in why
        assert f"{ua * characterise.SETTLE_CURRENT_A * 1e6:.3g} uA from leakage" in why


def test_internal_energy_takes_off_leakage_over_the_interval_and_the_rising_loads_charge():
    """200 fJ from the supply over 10 ns; 1 uW of leakage (10 fJ); S rose from 0.01 to 1.19 V on
    0.1 pF at 1.2 V (0.1 pF x 1.18 V x 1.2 V = 141.6 fJ); CO fell (nothing from the supply);
    two outputs toggled: (200 - 10 - 141.6) / 2 = 24.2 fJ each."""
    pt = {"energy": 200e-15, "settle_ns": 10.0,
          "out": {"S": {"start": 0.01, "settled": 1.19}, "CO": {"start": 1.2, "settled": 0.0}}}
    e = characterise.internal_energy(pt, ["S"], 2, 0.1, 1e-6, 1.2)
    assert e == pytest.approx(24.2e-15, rel=1e-9)
    # the falling output's swing is not taken off; the interval, not a window, sets the leakage
    assert characterise.internal_energy(pt, [], 2, 0.1, 1e-6, 1.2) == pytest.approx(95e-15, rel=1e-9)
    assert characterise.internal_energy(dict(pt, settle_ns=20.0), ["S"], 2, 0.1, 1e-6, 1.2) == \
        pytest.approx(19.2e-15, rel=1e-9)

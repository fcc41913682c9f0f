"""Pin access: the judge's limits (milliseconds), the kit facts the edge limit is made of, the
harness on a kit cell, and a cell whose one pin landing is covered by a foreign Metal2."""
from __future__ import annotations

import re


from ufabench import access, paths, tech
from ufabench.cell import load
from ufabench.flow import read_status

KIT_LEF = paths.stdcell_ref("lef")        # the LEFs the access step and the blocks' flow read


def placement(no_access="", edge=None, aps=None):
    return {"placement": "R0 x=0.96 (tracks +0.12)", "no_access": no_access,
            "access_points": aps or {"A": 3, "X": 2}, "via1_edge_um": edge or {}, "seconds": 0.1}


# -- the judge: pure, limits on each side -----------------------------------------------

def test_a_pin_without_an_access_point_fails_and_one_with_one_passes():
    assert access.judge([placement(aps={"A": 1, "X": 1})]) == []
    bad = access.judge([placement(no_access="X")])
    assert bad == ["pin X: no access point at R0 x=0.96 (tracks +0.12)"]
    # a pin the router counted no access point for, though it named none (DRT-0073)
    assert access.judge([placement(aps={"A": 1, "X": 0})]) == bad
    assert access.judge([placement(aps={"A": 0, "X": 1})]) == ["pin A: no access point at R0 x=0.96 (tracks +0.12)"]


def test_via1_access_point_just_inside_the_edge_limit_passes_just_past_fails():
    at = tech.PIN_EDGE
    assert access.judge([placement(edge={"A": at, "X": 1.2})]) == []
    assert access.judge([placement(edge={"A": round(at + 0.005, 3)})]) == []
    bad = access.judge([placement(edge={"A": round(at - 0.005, 3), "X": 1.2})])
    assert len(bad) == 1 and bad[0].startswith("pin A: a Via1 access point 0.190 um from the cell edge")


def test_every_placement_is_judged():
    ok = placement(edge={"A": 0.3})
    assert access.judge([ok, ok, placement(no_access="A"), ok]) != []
    assert access.fewest([ok, placement(aps={"A": 1, "X": 5}), placement(no_access="A")]) == {"A": 1, "X": 2}
    assert access.nearest_edge([ok, placement(edge={"X": 0.25})]) == 0.25


def test_the_track_pitch_is_the_platforms():
    tracks = (access.platform() / "make_tracks.tcl").read_text()
    m = re.search(r"make_tracks Metal2 -x_offset ([\d.]+) -x_pitch ([\d.]+)", tracks)
    assert m and float(m.group(1)) == 0 and round(float(m.group(2)) * 1000) == access.M2_PITCH


def test_placements_cover_every_track_offset_in_every_orientation():
    pl = access.placements()
    assert len(pl) == 28
    for orient in ("R0", "MY", "MX", "R180"):
        xs = [x for o, x, _ in pl if o == orient]
        assert sorted({x % access.M2_PITCH for x in xs}) == list(range(0, 420, 60))
    rows = {o: y for o, _, y in pl}
    assert rows["R0"] == rows["MY"] == 0 and rows["MX"] == rows["R180"] == access.ROW_H


# -- the kit facts behind PIN_EDGE ------------------------------------------------------

def _macros(text):
    return {m.group(1): m.group(2) for m in re.finditer(r"^MACRO (\S+)\n(.*?)^END \1", text, re.M | re.S)}


def test_pin_edge_is_made_of_the_kit_decap_inset_and_the_widest_via1():
    cells = _macros((KIT_LEF / "sg13g2_stdcell.lef").read_text())
    insets = []
    for name, body in cells.items():
        if not name.startswith("sg13g2_decap"):
            continue
        w = float(re.search(r"SIZE ([\d.]+) BY", body).group(1))
        for x0, _, x1, _ in (map(float, r) for r in re.findall(
                r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)", body)):
            if x1 - x0 < w - 1e-6:           # not a rail
                insets.append(round(min(x0, w - x1), 3))
    assert insets and min(insets) == tech.FILLER_M1_INSET
    tech_lef = (KIT_LEF / "sg13g2_tech.lef").read_text()
    halves = []
    for body in re.findall(r"^Via\s+Via1_\S+ DEFAULT\n(.*?)END Via1_", tech_lef, re.M | re.S):
        if body.count("LAYER Via1") != 1:      # the router's pin access tries single-cut vias
            continue
        m1 = re.search(r"LAYER Metal1 ;\s*RECT ([-\d.]+) [-\d.]+ ([-\d.]+)", body)
        halves.append(round((float(m1.group(2)) - float(m1.group(1))) / 2, 3))
    assert halves and max(halves) == tech.VIA1_M1_HALF
    assert tech.PIN_EDGE == round(tech.M1_SPACE - tech.FILLER_M1_INSET + tech.VIA1_M1_HALF, 3)


def test_the_harness_reaches_a_kit_cell(tmp_path):
    """The same runner on sg13g2_xor2_1 finds access everywhere (and it is fast)."""
    r = access.run("sg13g2_xor2_1", KIT_LEF / "sg13g2_stdcell.lef", 3.84, ["A", "B", "X"],
                   tmp_path)
    assert len(r["placements"]) == 28
    assert all(not p["no_access"] for p in r["placements"])
    assert min(access.fewest(r["placements"]).values()) >= 1


# -- a planted case: the cell's one pin landing covered by a foreign Metal2 --------------

VICTIM = "ufa_xor2_6t_1"


def test_a_pin_landing_covered_by_foreign_metal2_is_caught(built, tmp_path):
    assert read_status(VICTIM, "access")["status"] == "ok"
    lef = (paths.cell_build(VICTIM) / "layout" / f"{VICTIM}.lef").read_text()
    # a pin with Metal1 only: cover each of its Metal1 shapes with another net's Metal2
    cell = load(VICTIM)
    bodies = {p: re.search(rf"  PIN {p}\n(.*?)  END {p}\n", lef, re.S).group(1) for p in cell.pins}
    pin = next(p for p in cell.pins if "LAYER Metal2" not in bodies[p])
    rects = re.findall(r"RECT [-\d.]+ [-\d.]+ [-\d.]+ [-\d.]+ ;", bodies[pin])
    cover = "    LAYER Metal2 ;\n" + "".join(f"      {r}\n" for r in rects)
    bad = tmp_path / f"{VICTIM}.lef"
    assert "  OBS\n" in lef
    bad.write_text(lef.replace("  OBS\n", "  OBS\n" + cover, 1))
    width = read_status(VICTIM, "layout")["data"]["width_um"]
    r = access.run(VICTIM, bad, width, cell.pins, tmp_path / "run")
    problems = access.judge(r["placements"])
    assert len(problems) == 28, problems
    assert all(p.startswith(f"pin {pin}: no access point at ") for p in problems), problems[:3]

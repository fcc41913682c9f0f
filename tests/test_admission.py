"""Admission (admission.py, the flow's `admit` step) and the kit check (kitcompare.py).

The cells that must be admitted are named here; the refused ones are a result, checked against
reports/rejected.md. Copies of a passing cell, damaged in their built layout, go through the
flow's own steps: one DRC error, and an LVS mismatch, are refused with a line naming the cell
and the check, and stay out of lib/ and the datasheets. The kit check must find a kit cell's
layout renamed into our flow, the same padded by one site, and the same mirrored."""
from __future__ import annotations

import shutil

import klayout.db as kdb
import pytest

from ufabench import admission, datasheet, flow, kitcompare, paths, views
from ufabench.cell import all_cells

from .plant import kit_cell_as_ours, metal1_spacing_cut, remove_lone_poly_contact

# The cells of this release that must pass admission: the rest of cells/ is expected to be
# refused for function or swing (reports/rejected.md), which test_refused_cells_are_reported checks.
MUST_ADMIT = ["ufa_cmp42_1", "ufa_cmp42_2", "ufa_fa_16t_1", "ufa_fa_16t_2", "ufa_fa_26t_1",
              "ufa_fa_26t_2", "ufa_fa_cmos28_1", "ufa_fa_cmos28_2", "ufa_fa_n14t_1", "ufa_fa_n14t_2",
              "ufa_fa_ss16t_1", "ufa_fa_ss16t_2", "ufa_maj3_1", "ufa_maj3_2", "ufa_xnor2_1",
              "ufa_xnor2_2", "ufa_xor2_6t_1", "ufa_xor2_6t_2"]
COPY = "ufa_xor2_6t_1"            # a small passing cell: its copies are damaged below
REAL_BUILD = paths.BUILD


# ------------------------------------------------------------------ the judge, values in

GOOD = {"layout": {"status": "ok", "data": {}},
        "drc": {"status": "ok", "data": {"errors": 0, "by_rule": {}}},
        "lvs": {"status": "ok", "data": {"match": True, "result": "Comparison mode: PASS"}},
        "access": {"status": "ok", "data": {}},
        "sim": {"status": "ok", "data": {"passed": True, "corners": {
            "typ": {"function": True, "swing": True}, "slow": {"function": True, "swing": True}}}},
        "kitxor": {"status": "ok", "data": {"copy": False, "found": None}}}


def test_admission_judge_admits_only_when_every_check_passes():
    assert admission.judge(GOOD) == []
    slow_weak = {"passed": False, "corners": {"typ": {"function": True, "swing": True},
                                             "slow": {"function": True, "swing": False}}}
    for step, data, why in (
            ("drc", {"errors": 1, "by_rule": {"M1.b": 1}}, "drc: 1 errors (M1.b 1)"),
            ("drc", {}, "drc: None errors"),
            ("lvs", {"match": False, "result": "Comparison mode: FAIL"}, "lvs: mismatch (Comparison mode: FAIL)"),
            ("sim", slow_weak, "sim: fails slow swing"),
            ("kitxor", {"copy": True, "found": "sg13g2_inv_1 at site 2"},
             "kitxor: kit cell sg13g2_inv_1 at site 2 found inside"),
            ("kitxor", {}, "kitxor: no verdict")):
        r = dict(GOOD, **{step: {"status": "ok", "data": data}})
        assert admission.judge(r) == [why], step
    typ_only = {"passed": True, "corners": {"typ": {"function": True, "swing": True}}}
    assert admission.judge(dict(GOOD, sim={"status": "ok", "data": typ_only})) == ["sim: no slow corner"]
    for step in admission.STEPS:
        r = dict(GOOD, **{step: {"status": "fail", "data": {}, "message": "tool crashed"}})
        assert admission.judge(r) == [f"{step}: fail (tool crashed)"]
        r = {k: v for k, v in GOOD.items() if k != step}
        assert admission.judge(r) == [f"{step}: missing"]


# ------------------------------------------------------------------ this build's verdicts

@pytest.mark.parametrize("cell", MUST_ADMIT)
def test_the_release_cells_are_admitted(built, cell):
    assert admission.refusal(cell) == []


@pytest.mark.parametrize("cell", sorted(set(all_cells()) - set(MUST_ADMIT)))
def test_refused_cells_are_reported(built, cell):
    """Any other cell is refused for function or swing alone, with its row in rejected.md."""
    why = admission.refusal(cell)
    assert why and all(w.startswith("sim: fails") for w in why), why
    assert f"| {cell} |" in (paths.REPORTS / "rejected.md").read_text()


# ------------------------------------------------------------------ damaged copies, through the flow

@pytest.fixture
def built_copy(built, sandbox):
    """COPY's source and its built steps in a private build folder."""
    sandbox(COPY, paths.ROOT / "cells" / COPY)
    shutil.copytree(REAL_BUILD / "cells" / COPY, paths.cell_build(COPY))
    res = flow.run([COPY], ["admit"], njobs=1)
    assert res[COPY]["admit"]["data"]["admitted"], "the undamaged copy must be admitted"
    gds = paths.cell_build(COPY) / "layout" / f"{COPY}.gds"
    ly = kdb.Layout()
    ly.read(str(gds))
    return gds, ly, ly.cell(COPY)


def _refused_line(capsys) -> str:
    lines = [l for l in capsys.readouterr().out.splitlines() if f"{COPY} admit" in l]
    assert lines, "the admit step printed no line"
    return lines[-1]


def test_a_cell_with_one_drc_error_is_refused_admission(built_copy, capsys):
    gds, ly, top = built_copy
    metal1_spacing_cut(ly, top)
    ly.write(str(gds))
    res = flow._run_cell(COPY, ["drc", "admit"], True)
    assert res["drc"]["data"]["errors"] >= 1
    why = admission.refusal(COPY)
    assert why and why[0].startswith("drc: ") and "M1.b" in why[0], why
    line = _refused_line(capsys)
    assert "REFUSED: drc:" in line and COPY in line
    assert views.passing([COPY]) == []
    assert datasheet.status([COPY])[:2] == ([], [COPY])


def test_a_cell_with_an_lvs_mismatch_is_refused_admission(built_copy, capsys):
    gds, ly, top = built_copy
    remove_lone_poly_contact(ly, top)
    ly.write(str(gds))
    res = flow._run_cell(COPY, ["lvs", "admit"], True)
    assert res["lvs"]["data"]["match"] is False
    why = admission.refusal(COPY)
    assert why and why[0].startswith("lvs: mismatch"), why
    line = _refused_line(capsys)
    assert "REFUSED: lvs: mismatch" in line and COPY in line
    assert views.passing([COPY]) == []


def _kit_copy_refused(built_copy, capsys, pad: int) -> str:
    gds, _, _ = built_copy
    kit_cell_as_ours(str(paths.stdcell_gds()), "sg13g2_xor2_1", COPY, str(gds), pad)
    flow._run_cell(COPY, ["kitxor", "admit"], True)
    why = admission.refusal(COPY)
    assert why and why[0].startswith("kitxor: kit cell sg13g2_xor2_1"), why
    line = _refused_line(capsys)
    assert "REFUSED: kitxor: kit cell sg13g2_xor2_1" in line
    return why[0]


def test_a_kit_cell_renamed_into_our_flow_is_found(built_copy, capsys):
    assert "at site 0" in _kit_copy_refused(built_copy, capsys, 0)


def test_a_kit_cell_padded_by_a_site_is_found(built_copy, capsys):
    assert "at site 1" in _kit_copy_refused(built_copy, capsys, 1)


# ------------------------------------------------------------------ the kit search, regions in

def _kit(name: str) -> tuple[int, int, dict]:
    return kitcompare.kit_cells()[0][name]


def test_kit_search_finds_a_mirrored_copy_at_its_offset_and_not_one_a_shape_short():
    w, h, regs = _kit("sg13g2_nand2_1")
    site = 480
    ours_w = w + 3 * site
    mirrored = kitcompare.at_origin(regs, kdb.Box(0, 0, w, h), True)
    ours = {k: r.moved(2 * site, 0) for k, r in mirrored.items()}
    kit = {"sg13g2_nand2_1": (w, h, regs)}
    r = kitcompare.search(ours, ours_w, h, kit, site)
    assert r["copy"] and r["found"] == "sg13g2_nand2_1 at site 2 mirrored", r
    assert r["placements"] == 2 * 4
    # one GatPoly shape of the copy missing: just past the limit, no longer the kit cell
    poly = list(ours["GatPoly"].each())
    short = dict(ours, GatPoly=kdb.Region(poly[1:]))
    r = kitcompare.search(short, ours_w, h, kit, site)
    assert not r["copy"] and r["nearest"] == "sg13g2_nand2_1 at site 2 mirrored"
    assert r["nearest_outside_dbu2"] == poly[0].area()
    # a kit cell wider than ours, or one without a transistor, is never placed
    fill = _kit("sg13g2_fill_2")
    r = kitcompare.search(ours, w - site, h, {"sg13g2_nand2_1": (w, h, regs), "sg13g2_fill_2": fill}, site)
    assert r["placements"] == 0 and not r["copy"]



def test_views_stop_on_a_cell_whose_admission_has_not_run(sandbox):
    """A cell without an admit step in this build is not silently left out of lib/: the
    views stop and name it (a refused cell is left out; one never judged is an error)."""
    sandbox(COPY, paths.ROOT / "cells" / COPY)
    with pytest.raises(views.ViewError, match=f"{COPY}: admit: missing"):
        views.passing([COPY])
    good, rejected, errors = datasheet.status([COPY])
    assert not good and not rejected and "needs the admit step" in errors[0]


def test_kit_search_reports_the_nearest_miss_whichever_comes_first():
    """Two kit cells, one a shape closer to ours than the other, in both name orders: the
    nearest miss is the one with the least kit area outside ours, not the first or the last."""
    w, h, regs = _kit("sg13g2_nand2_1")
    poly = list(regs["GatPoly"].each())
    ours = dict(regs, GatPoly=kdb.Region(poly[1:]))            # one GatPoly shape short
    far = dict(regs, Metal1=regs["Metal1"] + kdb.Region(kdb.Box(0, 1000, w, 1400)))
    for near_name, far_name in (("a_near", "b_far"), ("b_near", "a_far")):
        kit = {near_name: (w, h, regs), far_name: (w, h, far)}
        r = kitcompare.search(ours, w, h, kit, 480)
        assert not r["copy"] and r["nearest"] == f"{near_name} at site 0", r
        assert r["nearest_outside_dbu2"] == poly[0].area()

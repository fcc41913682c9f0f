"""Every cell through the whole pipeline: the kit's DRC and LVS, extraction, function and
swing at typ and slow, the kit-cell XOR, the abutment array, views and report."""
from __future__ import annotations

import re

import pytest

from ufabench import lefcheck, magic, paths, report, sim, tech
from ufabench.cell import all_cells, load
from ufabench.flow import read_status

CELLS = all_cells()


def ok(cell, step):
    st = read_status(cell, step)
    assert st["status"] == "ok", f"{cell} {step}: {st['message']}"
    return st["data"]


@pytest.mark.parametrize("cell", CELLS)
def test_layout_abuts_the_kit_row(built, cell):
    d = ok(cell, "layout")
    w = d["width_um"]
    assert abs(w / tech.SITE_W - round(w / tech.SITE_W)) < 1e-6, "width is not a whole number of sites"
    lef = (paths.cell_build(cell) / "layout" / f"{cell}.lef").read_text()
    assert re.search(rf"SIZE {w:.3f} BY 3\.780 ;", lef)
    for need in ("CLASS CORE ;", "SITE CoreSite ;", "SYMMETRY X Y ;", "USE POWER ;", "USE GROUND ;"):
        assert need in lef, f"LEF lacks '{need}'"


@pytest.mark.parametrize("cell", CELLS)
def test_lef_is_true_to_the_layout(built, cell):
    """Pins hold all of their net's metal, OBS every other net's metal and every Via1 cut."""
    d = paths.cell_build(cell) / "layout"
    assert lefcheck.check(d / f"{cell}.lef", d / f"{cell}.gds", cell) == []
    pins = lefcheck.lef_pins(d / f"{cell}.lef")
    assert set(pins) == set(load(cell).pins) | {"VDD", "VSS"}
    for p in load(cell).pins:
        assert len(re.findall(r"^    PORT$", _pin_block(d / f"{cell}.lef", p), re.M)) == 1, f"{p}: one PORT"


@pytest.mark.parametrize("cell", CELLS)
def test_the_router_reaches_every_pin(built, cell):
    """OpenROAD's pin_access at 28 placements: every pin, its Via1 clear of the side edges."""
    d = ok(cell, "access")
    assert d["placements"] == 28
    assert min(d["fewest"].values()) >= 1
    assert d["via1_edge_um"] is None or d["via1_edge_um"] >= tech.PIN_EDGE


def _pin_block(lef, pin):
    return re.search(rf"^  PIN {pin}\n.*?^  END {pin}\n", lef.read_text(), re.S | re.M).group(0)


# A cell with Metal2 of its inner nets in OBS, for the planted LEF faults
LEF_VICTIM = "ufa_fa_cmos28_1"


def _lef_fault(tmp_path, edit):
    d = paths.cell_build(LEF_VICTIM) / "layout"
    text = (d / f"{LEF_VICTIM}.lef").read_text()
    bad = tmp_path / f"{LEF_VICTIM}.lef"
    bad.write_text(edit(text))
    assert bad.read_text() != text, "the fault was not planted"
    return lefcheck.check(bad, d / f"{LEF_VICTIM}.gds", LEF_VICTIM)


def _obs_layer(text, layer):
    obs = re.search(r"^  OBS\n(.*?)^  END\n", text, re.S | re.M).group(1)
    m = re.search(rf"    LAYER {layer} ;\n((?:      RECT .*\n)+)", obs)
    assert m, f"no {layer} in OBS"
    return m.group(1).splitlines(keepends=True)


def test_lef_check_catches_a_pin_shape_moved_off_its_metal(built, tmp_path):
    pin = load(LEF_VICTIM).inputs[0]

    def move(text):
        block = _pin_block(paths.cell_build(LEF_VICTIM) / "layout" / f"{LEF_VICTIM}.lef", pin)
        m = re.search(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", block)
        x0, y0, x1, y1 = map(float, m.groups())
        moved = block.replace(m.group(0), f"RECT {x0:.3f} {y0 + 0.5:.3f} {x1:.3f} {y1 + 0.5:.3f} ;", 1)
        return text.replace(block, moved)
    problems = _lef_fault(tmp_path, move)
    assert any(p.startswith(f"pin {pin}: Metal1 shape") and "off its net's metal" in p for p in problems), problems


def test_lef_check_catches_a_foreign_metal2_left_out_of_obs(built, tmp_path):
    def drop(text):
        return text.replace(_obs_layer(text, "Metal2")[0], "", 1)
    problems = _lef_fault(tmp_path, drop)
    assert any(p.startswith("net ") and "Metal2" in p and "neither in a pin nor in OBS" in p
               for p in problems), problems


def test_lef_check_catches_a_via1_cut_left_out_of_obs(built, tmp_path):
    def drop(text):
        return text.replace(_obs_layer(text, "Via1")[0], "", 1)
    problems = _lef_fault(tmp_path, drop)
    assert any(p.startswith("Via1 (") and p.endswith("not in OBS") for p in problems), problems


def test_lef_check_catches_a_pin_net_metal_left_in_obs(built, tmp_path):
    """The router must never see a pin's own net as a blockage."""
    pin = load(LEF_VICTIM).inputs[0]

    def to_obs(text):
        block = _pin_block(paths.cell_build(LEF_VICTIM) / "layout" / f"{LEF_VICTIM}.lef", pin)
        m = re.search(r"      RECT [-\d.]+ [-\d.]+ [-\d.]+ [-\d.]+ ;\n", block)
        first = _obs_layer(text, "Metal1")[0]
        return text.replace(block, block.replace(m.group(0), "", 1)).replace(first, first + m.group(0), 1)
    problems = _lef_fault(tmp_path, to_obs)
    assert any(p.startswith(f"net {pin}: Metal1") and "not in its pin" in p for p in problems), problems


@pytest.mark.parametrize("cell", CELLS)
def test_kit_drc_is_clean(built, cell):
    d = ok(cell, "drc")
    assert d["errors"] == 0, d["by_rule"]


@pytest.mark.parametrize("cell", CELLS)
def test_kit_lvs_matches_the_handwritten_cdl(built, cell):
    assert ok(cell, "lvs")["match"]


@pytest.mark.parametrize("cell", CELLS)
def test_extraction_keeps_parasitics(built, cell):
    d = ok(cell, "extract")
    assert d["devices"] == load(cell).transistors
    assert d["capacitors"] > 0 and d["cap_total_fF"] > 0


def test_extraction_is_repeatable(built, tmp_path):
    """A second extraction of the same layout gives the same netlist, byte for byte: Magic
    writes coupling capacitors in hash order, and ngspice's answers follow element order,
    which made regenerated Liberty differ from the committed one in the fourth digit."""
    cell = "ufa_fa_16t_1"
    mag = paths.cell_build(cell) / "layout" / f"{cell}.mag"
    again = magic.extract(load(cell), mag, tmp_path)
    assert again.read_text() == (paths.cell_build(cell) / "extract" / f"{cell}.spice").read_text()


def test_capacitor_order_is_canonical():
    a = ".subckt x A B\nX0 A B VSS VSS n\nC0 B A 1f\nC1 A VSS 0\nC2 VSS A 2f\n.ends\n"
    b = ".subckt x A B\nX0 A B VSS VSS n\nC0 A VSS 2f\nC1 A B 1f\n.ends\n"
    assert magic.canonical_caps(a) == magic.canonical_caps(b)
    assert magic.canonical_caps(a).splitlines()[2:4] == ["C0 A B 1f", "C1 A VSS 2f"]


@pytest.mark.parametrize("cell", CELLS)
def test_function_and_swing_after_extraction(built, cell):
    d = ok(cell, "sim")
    n = len(load(cell).inputs)
    for corner in ("typ", "slow"):
        r = d["corners"][corner]
        assert r["transitions"] == (2 ** n) * (2 ** n - 1)
        assert r["vdd"] == sim.CORNERS[corner].vdd
        if r["function"] and r["swing"]:
            continue
        # a cell that loses function or swing must be reported as rejected, with numbers
        text = (paths.REPORTS / "rejected.md").read_text()
        row = [l for l in text.splitlines() if l.startswith(f"| {cell} | {corner} |")]
        assert row, f"{cell} fails at {corner} but is not in reports/rejected.md"
        bad = (r["wrong"] or r["moving"] or r["weak"])[0]
        assert f"{bad['mV']:.0f} mV" in row[0]


@pytest.mark.parametrize("cell", CELLS)
def test_no_kit_cell_inside_any_cell(built, cell):
    d = ok(cell, "kitxor")
    assert d["copy"] is False and d["placements"] > 0 and d["kit_cells"] > 70, d


def test_abutment_array_is_clean(built):
    a = built["array"]
    assert a["status"] == "ok", a.get("message")
    assert a["cells"] == CELLS
    assert a["errors"] == 0, a["by_rule"]


def test_committed_reports_are_what_this_build_writes(built, tmp_path):
    """cells.md and rejected.md rendered into a temporary folder from this build's results
    equal the committed ones (the reports hold no times, so a rebuild gives the same bytes)."""
    text = report.write(CELLS, tmp_path)
    for c in CELLS:
        assert re.search(rf"^\| {c} \|", text, re.M)
    for name in ("cells.md", "rejected.md"):
        assert (tmp_path / name).read_text() == (paths.REPORTS / name).read_text(), \
            f"reports/{name} is not what this build writes (make report)"

"""The committed library views (lib/): OpenSTA reads them beside the kit, one arc per cell
re-simulated by an independent deck lands within 10 % of its table, the LEF pins lie on the
drawn Metal1, the Verilog models match the truth tables, and the committed files equal what
the flow regenerates. Planted faults (a halved delay, a moved LEF pin) must be caught.

CI characterises only CI_CELLS (8 of the 18 library cells: the rest of `make lib` takes more
than CI's budget); the regeneration check compares those cells' Liberty groups, their Verilog
modules, their lines of the fingerprint file and the whole LEF byte for byte. Every other cell
is checked against the fingerprint file: its views must come from today's sources, flow code,
kit files and tool versions, unedited."""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import pytest

from ufabench import admission, lefcheck, libcheck, liberty, paths, sim, verilog, views
from ufabench.cell import LIBRARY, all_cells, load
from ufabench.flow import read_status

from .conftest import CI_CELLS, run_tool

LIB = paths.ROOT / "lib"
CORNER_FILES = {c: LIB / f"{LIBRARY}_{liberty.CORNER_NAMES[c]}.lib" for c in views.CORNERS}
KIT_LIB = paths.pdk_root() / "libs.ref/sg13g2_stdcell/lib"


def lib_cells() -> list[str]:
    return re.findall(r"^\s*cell \((\w+)\)", CORNER_FILES["typ"].read_text(), re.M)


LIB_CELLS = lib_cells()


def test_library_holds_the_admitted_cells(built):
    """lib/ holds exactly the cells admitted in this build (admission.py), in every view."""
    assert LIB_CELLS and LIB_CELLS == admission.admitted(sorted(all_cells()))
    for f in CORNER_FILES.values():
        assert re.findall(r"^\s*cell \((\w+)\)", f.read_text(), re.M) == LIB_CELLS
    assert sorted(views.split_lef((LIB / f"{LIBRARY}.lef").read_text())) == sorted(LIB_CELLS)


def test_opensta_reads_our_liberty_beside_the_kit(tmp_path):
    script = tmp_path / "read.tcl"
    lines = [f"read_liberty {KIT_LIB / 'sg13g2_stdcell_typ_1p20V_25C.lib'}"]
    lines += [f"read_liberty {f}" for f in CORNER_FILES.values()]
    lines += [f"report_lib_cell {LIBRARY}_{liberty.CORNER_NAMES['typ']}/{c}" for c in LIB_CELLS]
    script.write_text("\n".join(lines) + "\nexit\n")
    p = run_tool(["sta", "-no_init", "-exit", str(script)])
    out = p.stdout + p.stderr
    assert p.returncode == 0, out[-2000:]
    bad = [l for l in out.splitlines() if re.search(r"warning|error", l, re.I)]
    assert not bad, bad[:10]
    for c in LIB_CELLS:
        assert f"Cell {c}" in out


def resim_error(lib_file: Path, cell_name: str, workdir: Path) -> tuple[float, float, float]:
    """The first state-dependent arc of the first output at a mid-grid point (slew 0.3294 ns,
    load 0.0648 pF), re-simulated with libcheck's own deck: (table, measured, relative error)."""
    cell = load(cell_name)
    out = cell.outputs[0]
    text = lib_file.read_text()
    start = text.index(f"cell ({cell_name})")
    body = libcheck._group(text, start)
    pin_body = libcheck._group(body, body.index(f"pin ({out})"))
    m = re.search(r'related_pin : "(\w+)";\s*sdf_cond : "[^"]*";\s*timing_sense : (\w+);'
                  r'\s*timing_type : combinational;\s*when : "([^"]*)";', pin_body)
    pin, sense, when = m.groups()
    state = {t.lstrip("!"): 0 if t.startswith("!") else 1 for t in when.split("&")}
    table = libcheck.read_table(lib_file, cell_name, out, pin, when, "cell_rise")[3][3]
    netlist = paths.cell_build(cell_name) / "extract" / f"{cell_name}.spice"
    got = libcheck.resim_delay(cell, netlist, sim.CORNERS["typ"], pin, out, state,
                               sense == "positive_unate", 0.3294, 0.0648, workdir)
    return table, got, abs(table - got) / got


@pytest.mark.parametrize("cell", LIB_CELLS)
def test_one_arc_resimulated_within_10_percent(built, cell, tmp_path):
    table, got, err = resim_error(CORNER_FILES["typ"], cell, tmp_path)
    assert err < 0.10, f"{cell}: table {table:.4f} ns, re-simulated {got:.4f} ns"


def test_halved_liberty_delay_is_caught(built, tmp_path):
    cell = "ufa_fa_cmos28_1" if "ufa_fa_cmos28_1" in LIB_CELLS else LIB_CELLS[0]
    bad = tmp_path / "halved.lib"
    text = CORNER_FILES["typ"].read_text()
    table, _, _ = resim_error(CORNER_FILES["typ"], cell, tmp_path / "good")
    # halve the value at [3][3] of that arc's cell_rise: the first occurrence after the cell
    start = text.index(f"cell ({cell})")
    body = libcheck._group(text, start)
    out = load(cell).outputs[0]
    pin_at = body.index(f"pin ({out})")
    rise_at = body.index("cell_rise", pin_at)
    rows_at = body.index("values", rise_at)
    rows = re.findall(r'"[^"]*"', body[rows_at:])[:7]
    vals = rows[3].strip('"').split(", ")
    vals[3] = liberty.num(float(vals[3]) / 2)
    new_body = body[:rows_at] + body[rows_at:].replace(rows[3], '"' + ", ".join(vals) + '"', 1)
    bad.write_text(text.replace(body, new_body))
    t2, got, err = resim_error(bad, cell, tmp_path / "bad")
    assert abs(t2 - table / 2) < 1e-4
    assert err > 0.10, "a halved delay passed the re-simulation check"


@pytest.mark.parametrize("cell", LIB_CELLS)
def test_library_lef_pins_on_drawn_metal1(built, cell, tmp_path):
    macro = views.split_lef((LIB / f"{LIBRARY}.lef").read_text())[cell]
    f = tmp_path / f"{cell}.lef"
    f.write_text(macro)
    gds = paths.cell_build(cell) / "layout" / f"{cell}.gds"
    assert lefcheck.check(f, gds, cell) == []
    assert set(lefcheck.lef_pins(f)) == set(load(cell).pins) | {"VDD", "VSS"}
    assert "SITE CoreSite ;" in macro


def test_moved_lef_pin_is_caught(built, tmp_path):
    cell = LIB_CELLS[0]
    macro = views.split_lef((LIB / f"{LIBRARY}.lef").read_text())[cell]
    pin = load(cell).inputs[0]
    at = macro.index(f"PIN {pin}")
    m = re.compile(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;").search(macro, at)
    x0, y0, x1, y1 = (float(v) for v in m.groups())
    moved = f"RECT {x0:.3f} {y0 + 1.0:.3f} {x1:.3f} {y1 + 1.0:.3f} ;"
    f = tmp_path / f"{cell}.lef"
    f.write_text(macro[:m.start()] + moved + macro[m.end():])
    gds = paths.cell_build(cell) / "layout" / f"{cell}.gds"
    problems = lefcheck.check(f, gds, cell)
    assert any(p.startswith(f"pin {pin}:") for p in problems), problems


def test_verilog_models_match_truth_tables(tmp_path):
    src = LIB / f"{LIBRARY}.v"
    for c in LIB_CELLS:
        cell = load(c)
        n = len(cell.inputs)
        tb = tmp_path / f"tb_{c}.v"
        regs = ", ".join(f"r{i}" for i in range(n))
        lines = ["`timescale 1ns/1ps", "module tb;", f"  reg {regs};"]
        lines += [f"  wire {o};" for o in cell.outputs]
        lines.append(f"  {c} dut ({', '.join(f'.{p}(r{i})' for i, p in enumerate(cell.inputs))}, "
                     f"{', '.join(f'.{o}({o})' for o in cell.outputs)});")
        lines += ["  integer v;", "  initial begin", f"    for (v = 0; v < {2 ** n}; v = v + 1) begin",
                  f"      {{{regs}}} = v; #5;",
                  f'      $display("TT %b {" ".join("%b" for _ in cell.outputs)}", {{{regs}}}, '
                  f'{", ".join(cell.outputs)});', "    end", "  end", "endmodule"]
        tb.write_text("\n".join(lines) + "\n")
        exe = tmp_path / f"{c}.vvp"
        p = run_tool(["iverilog", "-g2012", "-gspecify", "-o", str(exe), str(src), str(tb)])
        assert p.returncode == 0, p.stderr
        out = run_tool(["vvp", "-n", str(exe)]).stdout
        want = verilog.truth_table(cell, tmp_path / f"truth_{c}")
        got = [l.split()[1:] for l in out.splitlines() if l.startswith("TT ")]
        assert len(got) == 2 ** n
        for bits, *vals in got:
            vec = tuple(int(b) for b in bits)
            assert [int(v) for v in vals] == [want[vec][o] for o in cell.outputs], (c, bits, vals)


def test_committed_lef_equals_regenerated(built, tmp_path):
    """The LEF of every cell in the library, regenerated from this build's layout steps."""
    for c in LIB_CELLS:
        assert read_status(c, "layout")["status"] == "ok", c
    lef = views.write_lef(LIB_CELLS, tmp_path)
    assert lef.read_text() == (LIB / lef.name).read_text(), "lib LEF differs from the regenerated one"


@pytest.mark.parametrize("cell", CI_CELLS)
def test_committed_cell_views_equal_regenerated(characterised, cell, tmp_path):
    """A CI cell's Liberty groups (typ, slow, fast), Verilog module, LEF macro and fingerprint
    line, regenerated from this build's char and layout steps, byte for byte."""
    views.write_liberty([cell], tmp_path)
    views.write_verilog([cell], tmp_path)
    views.write_lef([cell], tmp_path)
    assert views.cell_views(cell, tmp_path) == views.cell_views(cell, LIB), \
        f"{cell}: its regenerated Liberty groups or Verilog model differ from the committed ones"
    fp = views.write_fingerprints([cell], tmp_path).read_text().splitlines()[1:]
    committed = (LIB / f"{LIBRARY}.fingerprints").read_text().splitlines()
    for line in fp:
        assert line in committed, f"fingerprint line differs from the committed one: {line}"


def test_every_cell_views_come_from_current_sources():
    """CI regenerates only the CI cells; every other cell's committed views must carry the
    fingerprint of today's sources and flow code (see views.write_fingerprints)."""
    rows = [l.split()[0] for l in (LIB / f"{LIBRARY}.fingerprints").read_text().splitlines()
            if l and not l.startswith("#")]
    assert rows == LIB_CELLS
    assert views.stale() == []


def test_changed_source_or_edited_view_is_caught(sandbox, tmp_path):
    """A width changed in a cell's CDL after `make lib`, and a Liberty value edited by hand."""
    cell = LIB_CELLS[0]
    lib = tmp_path / "lib"
    shutil.copytree(LIB, lib)
    folder = sandbox(cell, paths.ROOT / "cells" / cell)
    assert views.stale(lib, [cell]) == []
    edited = lib / CORNER_FILES["slow"].name
    text = edited.read_text()
    at = text.index("values", text.index("cell_rise", text.index(f"cell ({cell})")))
    m = re.compile(r'"([0-9.]+),').search(text, at)     # the table's first delay
    edited.write_text(text[:m.start(1)] + liberty.num(float(m.group(1)) * 0.5) + text[m.end(1):])
    assert views.stale(lib, [cell]) == [f"{cell}: its views in lib/ differ from what `make lib` wrote"]
    cdl = folder / f"{cell}.cdl"
    cdl.write_text(re.sub(r"w=(\d+)", lambda w: f"w={int(w.group(1)) + 10}", cdl.read_text(), count=1))
    assert views.stale(lib, [cell])[0].startswith(f"{cell}: its sources or the flow code changed")


def test_views_refuse_char_results_older_than_the_sources(sandbox):
    """`ufabench lib` on char (or admission) results made before a CDL change would stamp old
    data with a new fingerprint: it must stop instead, naming the cell."""
    from ufabench import flow
    cell = "ufa_maj3_1"
    folder = sandbox(cell, paths.ROOT / "cells" / cell)

    def admitted_now():
        flow._write_status(cell, "admit", {"status": "ok", "data": {"admitted": True, "refused": []},
                                           "fingerprint": flow.fingerprint(load(cell), "admit")})
    admitted_now()
    flow._write_status(cell, "char", {"status": "ok", "data": {"rejected": False},
                                      "fingerprint": flow.fingerprint(load(cell), "char")})
    assert views.passing([cell]) == [cell]
    cdl = folder / f"{cell}.cdl"
    cdl.write_text(re.sub(r"w=(\d+)", lambda w: f"w={int(w.group(1)) + 10}", cdl.read_text(), count=1))
    with pytest.raises(views.ViewError, match=f"{cell}: admit: out of date"):
        views.passing([cell])
    admitted_now()                      # admission judged again on the new CDL; char still old
    with pytest.raises(views.ViewError, match=f"{cell}: char: its results predate"):
        views.passing([cell])


def test_characteriser_reproduces_kit_xor2(tmp_path):
    """The same method on the kit's sg13g2_xor2_1 (schematic netlist: the kit's tables include
    its layout parasitics, so some difference is expected) lands near the kit's own table."""
    r = libcheck.kit_reproduction(tmp_path)
    assert r["arcs"] == 4
    assert r["worst_rel_error"]["cell_rise"] < 0.15, r
    assert r["worst_rel_error"]["cell_fall"] < 0.15, r

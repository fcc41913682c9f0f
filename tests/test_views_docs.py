"""Datasheets (doc/datasheets/) and the Yosys adder map (lib/yosys/ufa_sg13g2_adder_map.v).

Datasheets: every cell in the committed Liberty has one and nothing else has; for the CI cells
(characterised first) and every other cell the char step passed in this build, the committed
page is what `make datasheets` regenerates and its figures match the char data, recomputed
here independently; it names and quotes its kit comparison cells from the kit's own Liberty;
the pictures render.

Adder map: yosys, in the order ORFS's synth.tcl uses (synth, extract_fa, techmap with
ADDER_MAP_FILE, techmap), maps an adder onto ufa_fa_cmos28_1 and the mapped netlist is proved
equivalent to the source with the cell's model from cell.yaml (SAT); with lib/ufa_sg13g2.v
(when `make lib` wrote it) Icarus simulates the mapped netlist over every input vector. A map
with sum and carry swapped must fail the proof."""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ufabench import datasheet, paths, verilog
from ufabench.cell import LIBRARY, all_cells, load
from ufabench.flow import read_status

from .conftest import CI_CELLS, run_tool

DOC = paths.ROOT / "doc" / "datasheets"
LIB = paths.ROOT / "lib"
ADDER_MAP = LIB / "yosys" / "ufa_sg13g2_adder_map.v"
FA = "ufa_fa_cmos28_1"
KIT_LIB = paths.pdk_root() / "libs.ref/sg13g2_stdcell/lib"


def chared_now() -> list[str]:
    """Cells the char step passed (not rejected) in this build."""
    out = []
    for c in all_cells():
        st = read_status(c, "char")
        if st["status"] == "ok" and not st["data"].get("rejected"):
            out.append(c)
    return out


# The CI cells (characterised by the session fixture before these tests run) and whatever else
# this build has characterised; decided at collection, so CI never skips them.
CHARED = sorted(set(CI_CELLS) | set(chared_now()))


def section(text: str, head: str) -> str:
    m = re.search(rf"^## {re.escape(head)}\n(.*?)(?=^## |\Z)", text, re.M | re.S)
    assert m, f"no section '{head}'"
    return m.group(1)


def row(text: str, first: str) -> list[str]:
    for line in text.splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if line.startswith("|") and cells[0] == first:
            return cells
    raise AssertionError(f"no table row '{first}'")


# ------------------------------------------------------------------ datasheets

def test_every_library_cell_has_a_datasheet_and_nothing_else_has():
    lib_typ = LIB / f"{LIBRARY}_typ_1p20V_25C.lib"
    assert lib_typ.is_file(), f"{lib_typ} is missing (make lib writes it)"
    in_lib = sorted(re.findall(r"^\s*cell \((\w+)\)", lib_typ.read_text(), re.M))
    have = sorted(f.stem for f in DOC.glob("ufa_*.md"))
    assert have == in_lib
    index = (DOC / "README.md").read_text()
    for c in in_lib:
        assert f"]({c}.md)" in index


@pytest.mark.parametrize("cell", CHARED)
def test_committed_datasheet_is_what_make_datasheets_writes(characterised, cell):
    f = DOC / f"{cell}.md"
    assert f.is_file(), f"{cell} passed characterisation but has no {f} (make datasheets)"
    committed, now = f.read_text(), datasheet.page(cell)
    if read_status(cell, "bench")["status"] != "ok":
        # this build has no bench for the cell (CI runs a reduced bench): all but that section
        committed = re.sub(r"^## Bench at 10 fF\n.*?(?=^## )", "", committed, flags=re.M | re.S)
        now = re.sub(r"^## Bench at 10 fF\n.*?(?=^## )", "", now, flags=re.M | re.S)
        committed = committed.replace("layout, char and bench results", "layout and char results")
    assert committed == now, f"{f} is stale: run make datasheets"
    assert datasheet.page(cell) == datasheet.page(cell)


def _edge_delays_ps(ch: dict) -> list[float]:
    loads = np.array(ch["loads_pF"]) * 1e3
    return [float(np.interp(10.0, loads, np.array(a[k][0]) * 1e12))
            for a in ch["arcs"] for k in ("cell_rise", "cell_fall")]


@pytest.mark.parametrize("cell", CHARED)
def test_datasheet_figures_match_the_char_data(characterised, cell):
    text = (DOC / f"{cell}.md").read_text()
    c = load(cell)
    lay = read_status(cell, "layout")["data"]
    size = row(section(text, "Size"), str(lay["transistors"]))
    assert size[1:] == [f"{lay['width_um']:.2f}", f"{lay['height_um']:.2f}", f"{lay['area_um2']:.2f}"]
    assert lay["transistors"] == c.transistors
    typ = datasheet.char_result(cell, "typ")
    pins = section(text, "Pins (typ)")
    for p in c.inputs:
        r = row(pins, p)
        assert float(r[3]) == pytest.approx(typ["pin_cap_F"][p]["rise"] * 1e15, abs=0.006)
        assert float(r[4]) == pytest.approx(typ["pin_cap_F"][p]["fall"] * 1e15, abs=0.006)
    for o in c.outputs:
        assert row(pins, o)[1] == "output"
    corners = section(text, "Delay and power at each corner")
    for corner in datasheet.CORNERS:
        ch = datasheet.char_result(cell, corner)
        r = next(row(corners, x) for x in [l.split("|")[1].strip() for l in corners.splitlines()
                                           if l.startswith(f"| {corner} (")])
        d = _edge_delays_ps(ch)
        assert float(r[1]) == pytest.approx(max(d), abs=0.051)
        assert float(r[3]) == pytest.approx(min(d), abs=0.051)
        caps = [(v["rise"] + v["fall"]) / 2 * 1e15 for v in ch["pin_cap_F"].values()]
        assert float(r[5]) == pytest.approx(max(caps), abs=0.006)
        leak = np.mean(list(ch["leakage_W"].values())) * 1e12
        assert float(r[6]) == pytest.approx(leak, abs=0.051)
        assert f"{ch['vdd']:g} V" in r[0]
    # the worst arc named at typ is a real arc of the cell
    worst = row(corners, next(l.split("|")[1].strip() for l in corners.splitlines() if l.startswith("| typ (")))[2]
    m = re.match(r"(\w+) (rise|fall) -> (\w+) (rise|fall)(?: when (\S+))?$", worst)
    assert m and m.group(1) in c.inputs and m.group(3) in c.outputs
    assert any(a["pin"] == m.group(1) and a["output"] == m.group(3) and a["when"] == (m.group(5) or "")
               for a in typ["arcs"])
    # bench figures, where the bench ran
    b = read_status(cell, "bench")
    if b["status"] == "ok" and b["data"].get("corners"):
        bench = section(text, "Bench at 10 fF")
        for corner, r in b["data"]["corners"].items():
            if r.get("delay_ps") is not None:
                assert row(bench, corner)[1] == f"{r['delay_ps']:.2f}"


def _kit_area(name: str) -> float:
    text = (KIT_LIB / "sg13g2_stdcell_typ_1p20V_25C.lib").read_text()
    m = re.search(rf"cell \({name}\) \{{\s*area : ([0-9.]+);", text)
    return float(m.group(1))


@pytest.mark.parametrize("cell", sorted(f.stem for f in DOC.glob("ufa_*.md")))
def test_datasheet_stands_beside_named_kit_cells(cell):
    text = (DOC / f"{cell}.md").read_text()
    kit = section(text, "Beside the kit (typ)")
    names = re.findall(r"^\| (sg13g2_\w+) \|", kit, re.M)
    assert names == datasheet.kit_names(load(cell)) and names
    for n in names:
        assert float(row(kit, n)[1]) == pytest.approx(_kit_area(n), abs=0.006)
    topo = load(cell).topology
    if topo.startswith("xor"):
        assert names == ["sg13g2_xor2_1"]
    elif topo.startswith("xnor"):
        assert names == ["sg13g2_xnor2_1"]
    assert f"**{cell}**" in kit
    assert "build/datasheets/" in text and "make datasheets" in text


def test_kit_liberty_reader_on_xor2():
    k = datasheet.kit_cell("typ", "sg13g2_xor2_1")
    assert k["area"] == pytest.approx(14.5152) and k["leakage_pW"] == pytest.approx(184.817)
    assert sorted(k["caps_pF"]) == ["A", "B"]
    assert k["tables"] and all(t["when"] for t in k["tables"])
    # cell_rise of A -> X when !B at the smallest transition, first load: 0.0718354 ns
    t = next(t for t in k["tables"] if t["pin"] == "A" and t["when"] == "!B" and t["edge"] == "cell_rise")
    assert t["table"][2][0][0] == pytest.approx(0.0718354)


def test_pictures_render_deterministically(characterised, tmp_path):
    cell = CHARED[0]
    a = datasheet.layout_png(cell, tmp_path)
    d = datasheet.delay_png(cell, tmp_path, datasheet.kit_names(load(cell))[0])
    for f in (a, d):
        assert f.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n" and f.stat().st_size > 5000
    first = (a.read_bytes(), d.read_bytes())
    datasheet.layout_png(cell, tmp_path)
    datasheet.delay_png(cell, tmp_path, datasheet.kit_names(load(cell))[0])
    assert (a.read_bytes(), d.read_bytes()) == first


# ------------------------------------------------------------------ the adder map

ADDERS = {
    "add8c": ("module add8c(input [7:0] a, b, input ci, output [8:0] s);\n"
              "  assign s = a + b + ci;\nendmodule\n", 8, 17),
    "add4": ("module add4(input [3:0] a, b, output [4:0] s);\n"
             "  assign s = a + b;\nendmodule\n", 3, 8),
}


def yosys_map(tmp_path: Path, top: str, mapfile: Path) -> tuple[subprocess.CompletedProcess, Path]:
    """ORFS's order (scripts/synth.tcl): synth to the fine stage, extract_fa, techmap with
    ADDER_MAP_FILE, plain techmap, opt; then a SAT proof against the source, the cell from its
    cell.yaml model."""
    src = tmp_path / f"{top}.v"
    src.write_text(ADDERS[top][0])
    model = tmp_path / "cell_model.v"
    model.write_text(verilog.model(load(FA)))
    mapped = tmp_path / f"{top}_mapped.v"
    ys = tmp_path / f"{top}.ys"
    ys.write_text("\n".join([
        f"read_verilog {src}", f"hierarchy -check -top {top}", "design -save gold",
        f"synth -top {top} -run :fine", f"synth -top {top} -run fine:", "opt -purge",
        "extract_fa", f"techmap -map {mapfile}", "techmap", "opt -fast -purge",
        "tee -o " + str(tmp_path / f"{top}_stat.txt") + " stat",
        f"write_verilog -noattr {mapped}",
        "design -reset", f"read_verilog {mapped}", f"read_verilog {model}",
        f"hierarchy -top {top}", "flatten", "design -stash gate",
        f"design -copy-from gold -as gold {top}", f"design -copy-from gate -as gate {top}",
        "miter -equiv -flatten -make_assert gold gate miter",
        "sat -verify -prove-asserts -show-ports miter", ""]))
    p = run_tool(["yosys", "-q", "-l", str(tmp_path / f"{top}.log"), str(ys)])
    return p, mapped


@pytest.mark.parametrize("top", sorted(ADDERS))
def test_adder_map_instantiates_our_full_adder_and_is_equivalent(tmp_path, top):
    p, mapped = yosys_map(tmp_path, top, ADDER_MAP)
    log = (tmp_path / f"{top}.log").read_text()
    assert p.returncode == 0, (p.stdout + p.stderr)[-2000:]
    assert "SAT proof finished - no model found: SUCCESS!" in log
    net = mapped.read_text()
    n = len(re.findall(rf"^\s*{FA}\s", net, re.M))
    assert n == ADDERS[top][1], f"{n} instances of {FA}"
    assert "$fa" not in net and "$alu" not in net
    # connected by name to the cell's real pins
    cell = load(FA)
    for inst in re.findall(rf"^\s*{FA}\s+\S+\s*\((.*?)\);", net, re.M | re.S):
        assert sorted(re.findall(r"\.(\w+)\(", inst)) == sorted(cell.inputs + cell.outputs)


def test_adder_map_with_sum_and_carry_swapped_fails_the_proof(tmp_path):
    bad = tmp_path / "swapped_map.v"
    text = ADDER_MAP.read_text()
    swapped = text.replace(".CO(X[i]), .S(Y[i])", ".CO(Y[i]), .S(X[i])")
    assert swapped != text
    bad.write_text(swapped)
    p, _ = yosys_map(tmp_path, "add8c", bad)
    log = (tmp_path / "add8c.log").read_text()
    assert p.returncode != 0 and "SUCCESS!" not in log


def test_adder_map_names_the_chosen_cell_and_its_reason():
    text = ADDER_MAP.read_text()
    assert "(* techmap_celltype = \"$fa\" *)" in text
    assert "reports/bench.md" in text and FA in text
    assert (paths.CELLS_DIR / FA / "cell.yaml").is_file()


def test_mapped_adder_simulates_with_the_library_models(tmp_path):
    """Icarus, every input vector of a 4-bit adder with carry-in, lib/ufa_sg13g2.v as the cells."""
    models = LIB / f"{LIBRARY}.v"
    assert models.is_file(), f"{models} is missing (make lib writes it)"
    src = ("module add4c(input [3:0] a, b, input ci, output [4:0] s);\n"
           "  assign s = a + b + ci;\nendmodule\n")
    ADDERS["add4c"] = (src, 4, 9)
    try:
        p, mapped = yosys_map(tmp_path, "add4c", ADDER_MAP)
    finally:
        del ADDERS["add4c"]
    assert p.returncode == 0, (p.stdout + p.stderr)[-2000:]
    assert len(re.findall(rf"^\s*{FA}\s", mapped.read_text(), re.M)) == 4
    tb = tmp_path / "tb.v"
    tb.write_text("""`timescale 1ns/1ps
module tb;
  reg [3:0] a, b; reg ci; wire [4:0] s; integer v, bad;
  add4c dut(.a(a), .b(b), .ci(ci), .s(s));
  initial begin
    bad = 0;
    for (v = 0; v < 512; v = v + 1) begin
      {a, b, ci} = v; #20;
      if (s !== a + b + ci) begin bad = bad + 1; $display("BAD %d %d %d -> %d", a, b, ci, s); end
    end
    $display("DONE bad=%0d", bad); $finish;
  end
endmodule
""")
    exe = tmp_path / "sim.vvp"
    c = run_tool(["iverilog", "-g2012", "-o", str(exe), str(tb), str(mapped), str(models)])
    assert c.returncode == 0, c.stderr
    r = run_tool(["vvp", "-n", str(exe)])
    assert "DONE bad=0" in r.stdout, r.stdout[-2000:]

"""Sources and small mechanisms, no EDA tools: CDL reading, cell declarations, the walk,
the generated Verilog."""
from __future__ import annotations

import shutil

import pytest

from ufabench import cdl, cell, paths, signoff, sim, verilog
from ufabench.cell import CellError, all_cells

from .conftest import CASES


@pytest.mark.parametrize("case,needle", [
    ("no_ends", "has no .ENDS"),
    ("wrong_model", "is not sg13_lv_nmos/sg13_lv_pmos"),
    ("subckt_call", "subcircuit calls are not allowed"),
    ("no_width", "has no w="),
    ("bad_value", "cannot read value '7x0n'"),
])
def test_malformed_cdl_is_named(case, needle):
    path = CASES / "bad_cdl" / f"{case}.cdl"
    with pytest.raises(cdl.CdlError) as e:
        cdl.read(path)
    msg = str(e.value)
    assert needle in msg
    assert str(path) in msg and "\n" not in msg


def test_cdl_roundtrip():
    for name in all_cells():
        c = cell.load(name)
        again = cdl.parse(cdl.write(c.netlist))
        assert again.devices == c.netlist.devices
        assert again.ports == c.netlist.ports


def test_every_cell_declares_consistent_pins():
    for name in all_cells():
        c = cell.load(name)
        assert sorted(c.netlist.ports) == sorted(c.pins + ["VDD", "VSS"])
        assert c.netlist.pininfo, f"{name}: CDL has no *.PININFO"
        for p in c.inputs:
            assert c.netlist.pininfo.get(p) == "I"
        for p in c.outputs:
            assert c.netlist.pininfo.get(p) == "O"


def test_every_cell_writes_its_subckt_line_in_the_declared_order():
    """What the lvs step's order check asks of every cell: inputs, outputs, VDD, VSS."""
    for name in all_cells():
        c = cell.load(name)
        assert signoff.port_order(c.pins + ["VDD", "VSS"], c.netlist.ports) == [], name


def test_port_order_names_each_port_out_of_place_and_a_foreign_set():
    assert signoff.port_order(["A", "B", "X"], ["A", "B", "X"]) == []
    assert signoff.port_order(["A", "B", "X"], ["B", "A", "X"]) == ["port 1 is B, declared A",
                                                                    "port 2 is A, declared B"]
    assert signoff.port_order(["A", "B", "X"], ["A", "X", "B"]) == ["port 2 is X, declared B",
                                                                    "port 3 is B, declared X"]
    assert signoff.port_order(["A", "B", "X"], ["A", "B"]) == ["ports ['A', 'B'] are not the declared ['A', 'B', 'X']"]


def test_the_lvs_wrapper_calls_the_handwritten_subckt_by_position():
    text = (CASES / "ufa_inv_demo_1" / "ufa_inv_demo_1.cdl").read_text()
    swapped = text.replace(".SUBCKT ufa_inv_demo_1 A X VDD VSS", ".SUBCKT ufa_inv_demo_1 X A VDD VSS")
    assert swapped != text
    w = cdl.positional_wrapper(swapped, "ufa_inv_demo_1", ["A", "X", "VDD", "VSS"])
    body, top = w.split("\n\n.SUBCKT ufa_inv_demo_1 ")
    # the hand-written text, verbatim but for its name, then the top calling it in declared order
    assert body.split("\n", 1)[1] == swapped.replace(".SUBCKT ufa_inv_demo_1 ",
                                                     ".SUBCKT ufa_inv_demo_1_handwritten ").rstrip()
    assert top == "A X VDD VSS\nX0 A X VDD VSS ufa_inv_demo_1_handwritten\n.ENDS\n"
    with pytest.raises(cdl.CdlError, match="ports .* are not the declared"):
        cdl.positional_wrapper(text, "ufa_inv_demo_1", ["A", "Y", "VDD", "VSS"])
    with pytest.raises(cdl.CdlError, match="is named 'ufa_inv_demo_1'"):
        cdl.positional_wrapper(text, "ufa_inv_demo_2", ["A", "X", "VDD", "VSS"])


def test_cell_yaml_errors_name_the_cell(tmp_path):
    src = CASES / "ufa_inv_demo_1"
    dst = tmp_path / "ufa_inv_demo_1"
    shutil.copytree(src, dst)
    (dst / "cell.yaml").write_text((src / "cell.yaml").read_text().replace("X: ~A", "X: ~Q"))
    with pytest.raises(CellError, match=r"ufa_inv_demo_1: function of X uses \['Q'\]"):
        cell.load(dst)
    (dst / "cell.yaml").write_text("inputs: [A\n")
    with pytest.raises(CellError, match="ufa_inv_demo_1: .*cell.yaml"):
        cell.load(dst)


def test_walk_covers_every_ordered_transition():
    for n in (1, 2, 3, 5):
        seq = sim.walk(n)
        pairs = {(a, b) for a, b in zip(seq, seq[1:])}
        assert all(a != b for a, b in pairs)
        assert len(pairs) == len(seq) - 1 == (2 ** n) * (2 ** n - 1)


def test_pwl_follows_the_walk():
    seq = [0, 1, 3, 2]
    pts = sim.pwl(seq, bit=1, n=2, vdd=1.2).split()
    # bit 1 (LSB of two) rises at step 1 and falls at step 3
    times = [float(t) for t in pts[0::2]]
    vals = [float(v) for v in pts[1::2]]
    assert vals[0] == 0 and vals[-1] == 0 and max(vals) == 1.2
    assert times[1] == pytest.approx(1 * sim.STEP_NS * 1e-9)


def test_wrong_pdk_is_one_clear_line(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(paths.SetupError, match="PDK is 'nokit'; ufabench needs PDK=ihp-sg13g2"):
        paths.pdk_root()
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    monkeypatch.setenv("PDK_ROOT", "/nonexistent")
    with pytest.raises(paths.SetupError, match="PDK_ROOT=/nonexistent has no ihp-sg13g2"):
        paths.pdk_root()


def test_missing_tool_is_named():
    with pytest.raises(paths.SetupError, match="tool 'no-such-eda-tool' is not on PATH"):
        paths.tool("no-such-eda-tool")


def test_verilog_model_is_the_declared_function(tmp_path):
    c = cell.load(CASES / "ufa_inv_demo_1")
    table = verilog.truth_table(c, tmp_path)
    assert table == {(0,): {"X": 1}, (1,): {"X": 0}}

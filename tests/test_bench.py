"""The paper's bench: a reduced run in CI (one adder, both corners, its three netlists, its
4-bit cascade and sweeps), a broken cell that must come out as a function failure, not as a
delay; the kit composites, which must compute a full adder, and fail when miswired."""
from __future__ import annotations

import pytest

from ufabench import bench, flow, kitbench, sim, verilog
from ufabench.cell import load

from .conftest import CI_BENCH as CELL

BROKEN = "ufa_fa_cmos28_1"      # the adder the broken-carry faults are planted in (its CO inverter)


@pytest.fixture(scope="module")
def benched(built):
    res = flow.run([CELL], ["bench"], njobs=1)
    st = res[CELL]["bench"]
    assert st["status"] == "ok", st["message"]
    return st["data"]["corners"]


@pytest.fixture(scope="module")
def benched_all(benched):
    return flow.read_status(CELL, "bench")["data"]


def test_bench_measures_27_patterns_and_the_walk(benched):
    for corner in ("typ", "slow"):
        r = benched[corner]
        assert r["vdd"] == sim.CORNERS[corner].vdd
        assert sorted(p["pattern"] for p in r["patterns"]) == sorted(
            "".join(map(str, p)) for p in bench.patterns(load(CELL)))
        assert len(r["patterns"]) == 27 and r["function"]
        assert r["power_uW"] > 0 and r["driver_power_uW"] > 0 and r["delay_ps"] > 0
        worst = max([p["worst_ps"] for p in r["patterns"] if p["worst_ps"]] + [r["walk_worst_ps"]])
        assert r["delay_ps"] == worst
        assert r["pdp_fJ"] == pytest.approx(r["delay_ps"] * r["power_uW"] * 1e-3, rel=1e-3)
        assert r["fmax_GHz"] == pytest.approx(1e3 / r["delay_ps"], rel=1e-3)
        inp, out = r["arc"].split(" -> ")
        assert inp.split()[0] in load(CELL).inputs and out.split()[0] in load(CELL).outputs
    assert benched["slow"]["delay_ps"] > benched["typ"]["delay_ps"]


def broken_carry(tmp_path):
    """BROKEN with CO's output inverter fed from the sum node instead of the carry node: the
    cell and its schematic netlist."""
    cell = load(BROKEN)
    text = cell.cdl_path.read_text()
    broken = text.replace("MN12 CO cob VSS", "MN12 CO sb VSS").replace("MP12 CO cob VDD", "MP12 CO sb VDD")
    assert broken != text
    net = tmp_path / "broken.spice"
    net.write_text(sim.schematic_netlist(broken))
    return cell, net


def test_a_broken_carry_is_a_function_failure_not_a_delay(tmp_path):
    """CO's output inverter fed from the sum node instead of the carry node."""
    cell, net = broken_carry(tmp_path)
    r = bench.bench(cell, net, sim.CORNERS["typ"], tmp_path)
    assert not r["function"] and r["n_wrong"] > 0
    assert all(w.split(": ")[1].startswith("CO") for w in r["wrong"])
    assert "delay_ps" not in r and "pdp_fJ" not in r


# ------------------------------------------------------------ three netlists

def test_three_netlists_are_benched_side_by_side(benched_all):
    d = benched_all
    assert d["kpex_extraction"]["devices"] == load(CELL).transistors
    assert d["kpex_extraction"]["cap_total_fF"] > 0
    for corner in ("typ", "slow"):
        s, k, m = d["schematic"][corner], d["kpex"][corner], d["corners"][corner]
        assert s["function"] and k["function"] and m["function"]
        # extracted wiring and diffusion only add capacitance to the schematic's devices
        assert k["delay_ps"] > s["delay_ps"] and m["delay_ps"] > s["delay_ps"]
        assert k["power_uW"] > s["power_uW"] and m["power_uW"] > s["power_uW"]


# ------------------------------------------------------------ 4-bit ripple-carry cascade

def test_rca_sequence_ripples_the_carry_both_ways():
    unit = bench.rca_unit(load(CELL))
    seq = bench.rca_sequence(unit)
    table = bench.rca_table(unit)
    n = len(unit.inputs)
    bits = [tuple((v >> (n - 1 - i)) & 1 for i in range(n)) for v in seq]
    ripples = {"rise": 0, "fall": 0}
    for a, b in zip(bits, bits[1:]):
        changed = [unit.inputs[i] for i in range(n) if a[i] != b[i]]
        if changed == ["CI"]:
            va = dict(zip(unit.inputs, a))
            if all(va[f"A{i}"] != va[f"B{i}"] for i in range(4)) and table[a]["CO"] != table[b]["CO"]:
                ripples["rise" if table[b]["CO"] else "fall"] += 1
    assert ripples["rise"] >= 8 and ripples["fall"] >= 8
    # the reference is addition: 0b1111 + 0b0001 carries out
    v = {p: 0 for p in unit.inputs} | {f"A{i}": 1 for i in range(4)} | {"B0": 1}
    assert table[tuple(v[p] for p in unit.inputs)] == {"S0": 0, "S1": 0, "S2": 0, "S3": 0, "CO": 1}


def test_rca_carry_chain_is_longer_than_one_cell(benched_all):
    d = benched_all
    for corner in ("typ", "slow"):
        r, one = d["rca"][corner], d["corners"][corner]
        assert r["function"], r["wrong"]
        assert r["carry_ps"] > one["worst_by_arc_ps"]["CI->CO"]
        assert r["sum_ps"] > one["worst_by_arc_ps"]["CI->S"]
        assert r["delay_ps"] == max(r["worst_by_arc_ps"].values())
        assert r["pdp_fJ"] == pytest.approx(r["delay_ps"] * r["power_uW"] * 1e-3, rel=1e-3)
    assert d["rca"]["slow"]["carry_ps"] > d["rca"]["typ"]["carry_ps"]


def test_rca_of_a_broken_cell_fails_the_addition(tmp_path):
    """Carry out fed from the sum node: each cell alone is wrong, the cascade must say so."""
    cell, net = broken_carry(tmp_path)
    r = bench.run_rca(cell, net, sim.CORNERS["typ"], tmp_path)
    assert not r["function"] and r["n_wrong"] > 0 and "carry_ps" not in r


def test_rca_netlist_is_never_read_half_written(tmp_path):
    """The typ and slow cascades write the same netlist at once; a reader must always see a
    whole subcircuit (it once saw an empty file in CI)."""
    import threading
    cell = load(CELL)
    net = tmp_path / "cell.spice"
    net.write_text(sim.schematic_netlist(cell.cdl_path.read_text()))
    path = tmp_path / "rca.spice"
    seen = []

    def work():
        for _ in range(300):
            bench.rca_netlist(cell, net, path)
            try:
                seen.append(len(sim.subckt_ports(path, bench.rca_unit(cell).name)))
            except ValueError as e:
                seen.append(str(e))
    threads = [threading.Thread(target=work) for _ in range(4)]
    for t in threads:
        t.start()
    for t in threads:
        t.join()
    assert set(seen) == {16}, sorted(set(map(str, seen)))[:3]


# ------------------------------------------------------------ sweeps

def test_supply_and_load_sweeps(benched_all):
    sup, lds = benched_all["supply"], benched_all["load"]
    assert sorted(float(v) for v in sup) == list(bench.SUPPLIES)
    assert sorted(float(x) for x in lds) == list(bench.LOADS)
    vs = sorted(sup, key=float)
    xs = sorted(lds, key=float)
    assert all(sup[v]["function"] and lds[x]["function"] for v in vs for x in xs)
    dly = [sup[v]["delay_ps"] for v in vs]
    assert dly == sorted(dly, reverse=True), "a higher supply must not be slower"
    pw = [sup[v]["power_uW"] for v in vs]
    assert pw == sorted(pw), "a higher supply must draw more power"
    dl = [lds[x]["delay_ps"] for x in xs]
    assert dl == sorted(dl), "a larger load must not be faster"
    pw = [lds[x]["power_uW"] for x in xs]
    assert pw == sorted(pw), "a larger load must draw more power"
    assert all(sup[v]["vdd"] == float(v) and sup[v]["load_fF"] == sim.LOAD_FF for v in vs)
    assert all(lds[x]["load_fF"] == float(x) and lds[x]["vdd"] == sim.CORNERS["typ"].vdd for x in xs)


# ------------------------------------------------------------ kit cells and composites

@pytest.fixture(scope="module")
def kit(tmp_path_factory):
    return kitbench.extract_kit(tmp_path_factory.mktemp("kit"))


def _walk(comp, kit, where):
    net = kitbench.composite_netlist(comp, kit, where / f"{comp.unit.name}.spice")
    table = verilog.truth_table(comp.unit, where / "truth")
    return sim.run_walk(comp.unit, net, sim.CORNERS["typ"], table, where / "walk")


@pytest.mark.parametrize("key", ["kitfa_xor2_mux2", "kitfa_nand_xnor_o21ai"])
def test_kit_composites_are_full_adders(key, kit, tmp_path):
    r = _walk(kitbench.COMPOSITES[key], kit, tmp_path)
    assert r["function"] and r["swing"] and r["transitions"] == 56


@pytest.mark.parametrize("key,inst,pin,net", [
    ("kitfa_xor2_mux2", "m1", "A0", "CI"),          # mux data inputs swapped
    ("kitfa_nand_xnor_o21ai", "o1", "B1", "A"),     # o21ai's B1 on A instead of CI
])
def test_kit_composite_with_a_wrong_connection_fails(key, inst, pin, net, kit, tmp_path):
    good = kitbench.COMPOSITES[key]
    insts = [(i, c, dict(p, **{pin: net}) if i == inst else p) for i, c, p in good.instances]
    if key == "kitfa_xor2_mux2":
        insts = [(i, c, dict(p, A1="A") if i == inst else p) for i, c, p in insts]
    bad = kitbench.Composite(good.unit, insts)
    r = _walk(bad, kit, tmp_path)
    assert not r["function"] and r["n_wrong"] > 0
    assert all(w["output"] == "CO" for w in r["wrong"])


def test_kit_areas_and_devices(kit):
    areas = kitbench.lef_areas()
    assert areas["sg13g2_nand2_1"] < areas["sg13g2_xor2_1"] < areas["sg13g2_mux2_1"]
    for c, p in kit.items():
        assert kitbench.devices(p) >= 4
        assert set(sim.subckt_ports(p, c)) >= {"VDD", "VSS"}


def test_two_input_kit_xor_on_the_bench(kit, tmp_path):
    comp = kitbench.COMPOSITES["sg13g2_xor2_1"]
    net = kitbench.composite_netlist(comp, kit, tmp_path / "x.spice")
    r = bench.bench(comp.unit, net, sim.CORNERS["typ"], tmp_path)
    assert len(r["patterns"]) == 9 and r["function"]
    assert r["delay_ps"] > 0 and r["arc"].split()[0] in ("A", "B") and r["arc"].split()[3] == "X"

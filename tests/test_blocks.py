"""Blocks: rca8 through OpenROAD-flow-scripts and sign-off (the kit's DRC and LVS on the merged
GDS, OpenRCX and OpenSTA at the specification's three corner/RC pairs, gate-level simulation).
The block's SDC, flow settings, RC extraction and STA script agree with the specification;
each check has its planted case just past its limit, and its judge is tested at the limit."""
from __future__ import annotations

import random
import re
import shutil
from pathlib import Path

import klayout.db as kdb
import pytest

from ufabench import block, paths, spec as specmod
from ufabench.cell import load
from ufabench.run import StepError

from .plant import metal1_spacing_cut, remove_lone_poly_contact

BLOCK = "rca8"
ADDER = "ufa_fa_cmos28_1"
SP = specmod.load()


@pytest.fixture(scope="session")
def rca8(built):
    """The block's last result if nothing it depends on changed (`make test` ran
    `make block` before the tests), else a new run."""
    return block.run(BLOCK)


def _work() -> Path:
    return block.work_dir(BLOCK)


def _final(kind: str) -> Path:
    return block.orfs_results(_work(), BLOCK) / f"6_final.{kind}"


def _texts():
    w = _work()
    return dict(sdc=(block.source_dir(BLOCK) / "constraint.sdc").read_text(),
                mk=(w / "ufa_sg13g2.mk").read_text(), sta=(w / "sta" / "signoff.tcl").read_text(),
                rcx={c: (w / "rcx" / f"rcx_{c}.tcl").read_text() for c in SP.corners})


# --- the routed block ---------------------------------------------------------------------

def test_rca8_routes_with_eight_of_our_adders(rca8):
    assert rca8["ours"] == [ADDER] * 8, rca8["ours"]
    assert rca8["cells"][ADDER] == 8
    used = set(rca8["cells"])
    assert not used & set(rca8["library"]["dont_use"]), used & set(rca8["library"]["dont_use"])
    assert any(c.startswith("sg13g2_dfrbp") for c in used)      # registered by kit flip-flops


def test_rca8_signs_off(rca8):
    assert rca8["drc"]["errors"] == 0, rca8["drc"]["by_rule"]
    assert rca8["lvs"]["match"], rca8["lvs"]["result"]
    assert rca8["sim"]["checked"] == rca8["sim"]["expected_vectors"] >= block.RANDOM_VECTORS
    assert rca8["sim"]["errors"] == 0, rca8["sim"]["mismatches"]
    assert all(rca8["sta"]["scenes"][c]["unannotated"] == [] for c in SP.corners)
    assert rca8["sta"]["nets"] > 100
    assert rca8["failures"] == [], rca8["failures"]
    scenes = rca8["sta"]["scenes"]
    assert set(scenes) == set(SP.corners)
    assert scenes[SP.setup_corner]["setup"] >= 0 and scenes[SP.hold_corner]["hold"] >= 0
    least = rca8["sta"]["least_period_ns"]
    assert least is not None and least <= SP.period(BLOCK)


def test_rca8_dont_use_holds_the_cells_whose_inputs_carry_an_output(rca8):
    lib = block.library_cells()
    families = ("ufa_fa_16t_", "ufa_fa_n14t_", "ufa_xor2_6t_", "ufa_xnor2_")
    want = {c for c in lib if c.startswith(families)}
    assert want and set(rca8["library"]["dont_use"]) >= want
    assert ADDER not in rca8["library"]["dont_use"]


# --- the specification ---------------------------------------------------------------------

def test_rca8_sdc_flow_rcx_and_sta_agree_with_the_specification(rca8):
    assert block.spec_mismatches(BLOCK, **_texts(), sp=SP) == []


def _sub(text: str, old: str, new: str) -> str:
    assert text.count(old) == 1, old
    return text.replace(old, new)


OFF = {   # one value off per kind, in a copy
    "period": ("sdc", "set clk_period 5.0", "set clk_period 5.1", "clock period"),
    "uncertainty": ("sdc", "set_clock_uncertainty 0.25", "set_clock_uncertainty 0.26", "clock uncertainty"),
    "io delay": ("sdc", "set clk_io_pct 0.20", "set clk_io_pct 0.25", "IO delay"),
    "derate late": ("sdc", "set_timing_derate -late 1.05", "set_timing_derate -late 1.04", "late derate"),
    "derate early": ("sdc", "set_timing_derate -early 0.95", "set_timing_derate -early 0.96", "early derate"),
    "fanout": ("sdc", "set_max_fanout 10", "set_max_fanout 11", "max fanout"),
    "flow corners": ("mk", "export CORNERS = slow fast", "export CORNERS = slow", "flow corners"),
}


@pytest.mark.parametrize("kind", sorted(OFF))
def test_a_value_off_the_specification_is_caught(rca8, kind):
    where, old, new, what = OFF[kind]
    t = _texts()
    t[where] = _sub(t[where], old, new)
    bad = block.spec_mismatches(BLOCK, **t, sp=SP)
    assert bad and all(b.startswith(what) for b in bad), bad


def test_an_rc_rule_file_paired_with_the_wrong_corner_is_caught(rca8):
    t = _texts()
    rules = block.rcx_rules(SP)
    t["rcx"]["slow"] = _sub(t["rcx"]["slow"], str(rules["slow"]), str(rules["fast"]))
    bad = block.spec_mismatches(BLOCK, **t, sp=SP)
    assert len(bad) == 1 and bad[0].startswith("RC rules of slow"), bad


def test_a_spef_read_into_the_wrong_scene_is_caught(rca8):
    t = _texts()
    slow = re.search(r"^read_spef -name slow (\S+)$", t["sta"], re.M).group(1)
    fast = re.search(r"^read_spef -name fast (\S+)$", t["sta"], re.M).group(1)
    t["sta"] = t["sta"].replace(slow, "@").replace(fast, slow).replace("@", fast)
    bad = block.spec_mismatches(BLOCK, **t, sp=SP)
    assert sorted(b.split(":")[0] for b in bad) == ["STA fast SPEF", "STA slow SPEF"], bad


def test_a_scene_with_another_corner_s_liberty_is_caught(rca8):
    t = _texts()
    t["sta"] = _sub(t["sta"], "{sg13g2_stdcell_slow_1p08V_125C ufa_sg13g2_slow_1p08V_125C}",
                    "{sg13g2_stdcell_typ_1p20V_25C ufa_sg13g2_typ_1p20V_25C}")
    bad = block.spec_mismatches(BLOCK, **t, sp=SP)
    assert len(bad) == 1 and bad[0].startswith("STA slow Liberty"), bad


def test_a_sign_off_check_at_the_wrong_scene_is_caught(rca8):
    t = _texts()
    t["sta"] = _sub(t["sta"], "report_checks -path_delay min -scenes fast",
                    "report_checks -path_delay min -scenes typ_again")
    bad = block.spec_mismatches(BLOCK, **t, sp=SP)
    assert bad == ["STA: no min check at fast"], bad


def test_a_missing_sdc_statement_is_caught(rca8):
    t = _texts()
    t["sdc"] = _sub(t["sdc"], "set_load 0.006 [all_outputs]\n", "")
    assert [b for b in block.spec_mismatches(BLOCK, **t, sp=SP) if b.startswith("output load")]


def test_the_specification_must_be_there_and_whole(tmp_path):
    with pytest.raises(specmod.SpecError, match="no block specification"):
        specmod.load(tmp_path / "none.yaml")
    bad = tmp_path / "blocks.yaml"
    bad.write_text(specmod.path().read_text().replace("uncertainty_ns", "uncertainty"))
    with pytest.raises(specmod.SpecError, match="not a block specification"):
        specmod.load(bad)
    with pytest.raises(specmod.SpecError, match="no block 'nosuch'"):
        SP.period("nosuch")


# --- planted cases, each just past its check's limit -----------------------------------------

def _merged_with(tmp_path: Path, damage) -> Path:
    ly = kdb.Layout()
    ly.read(str(_final("gds")))
    damage(ly, ly.cell(ADDER))
    out = tmp_path / f"{BLOCK}_damaged.gds"
    ly.write(str(out))
    return out


def test_block_drc_catches_our_cell_with_a_spacing_cut(rca8, tmp_path):
    gds = _merged_with(tmp_path, metal1_spacing_cut)
    counts = block.drc_block(BLOCK, gds, tmp_path / "drc")
    assert counts.get("M1.b", 0) >= 1, counts   # the deck reports it in the cell, not per instance
    assert block.judge_drc(counts)


def test_block_lvs_catches_our_cell_with_a_lone_contact_removed(rca8, tmp_path):
    gds = _merged_with(tmp_path, remove_lone_poly_contact)
    ok, line = block.lvs_block(BLOCK, gds, _work() / "lvs" / f"{BLOCK}.cdl", tmp_path / "lvs")
    assert not ok, line
    assert block.judge_lvs(ok, line)


def test_block_sta_fails_at_a_period_that_cannot_close(rca8, tmp_path):
    sdc = tmp_path / "constraint.sdc"
    sdc.write_text(block.sdc_at_period((block.source_dir(BLOCK) / "constraint.sdc").read_text(), 0.5))
    scenes = block.sta(BLOCK, _work(), sdc, SP, tmp_path / "sta")
    bad = block.judge_timing(scenes, SP)
    assert bad and bad[0].startswith(f"STA {SP.setup_corner}: setup slack"), bad


def test_block_simulation_catches_one_adder_with_s_and_co_swapped(rca8, tmp_path):
    text = _final("v").read_text()
    inst = block.netlist_instances(text)
    name = sorted(i for i, (m, _) in inst.items() if m == ADDER)[0]
    pins = inst[name][1]
    start = text.index(f"{ADDER} {name}")
    stmt = text[start:text.index(";", start)]
    swapped = stmt.replace(f".S({pins['S']})", ".S(@)").replace(f".CO({pins['CO']})", f".S({pins['CO']})") \
                  .replace(".S(@)", f".CO({pins['S']})")
    assert swapped != stmt
    bad_v = tmp_path / "6_final.v"
    bad_v.write_text(text.replace(stmt, swapped))
    r = block.simulate(BLOCK, bad_v, tmp_path / "sim")
    assert r["errors"] > 0
    assert block.judge_sim(r, r["expected_vectors"])


def test_block_sta_counts_real_limit_violations_at_every_scene(rca8, tmp_path):
    """Limits below what the routed block has: OpenSTA's own violator lists must be read."""
    text = (block.source_dir(BLOCK) / "constraint.sdc").read_text()
    text = _sub(text, "set_max_transition 2.5074", "set_max_transition 0.001")
    text = _sub(text, "set_max_fanout 10", "set_max_fanout 1")
    sdc = tmp_path / "constraint.sdc"
    sdc.write_text(text + "set_max_capacitance 0.0001 [current_design]\n")
    scenes = block.sta(BLOCK, _work(), sdc, SP, tmp_path / "sta")
    for c in SP.corners:
        v = scenes[c]["violations"]
        assert v["slew"] > 0 and v["fanout"] > 0 and v["capacitance"] > 0, (c, v)
    assert len(block.judge_sta(scenes, SP)) >= 9


def test_block_sta_catches_a_net_without_parasitics(rca8, tmp_path):
    """The first net of the slow SPEF removed: that net, in that scene only, fails."""
    spef = (_work() / "rcx" / "slow.spef").read_text()
    start = spef.index("*D_NET")
    end = spef.index("*END", start) + len("*END\n")
    ref = spef[start:end].split()[1]
    names = dict(re.findall(r"^\*(\d+) (\S+)$", spef, re.M))
    net = names[ref[1:]].replace("\\", "")
    bad = tmp_path / "slow.spef"
    bad.write_text(spef[:start] + spef[end:])
    spefs = {c: _work() / "rcx" / f"{c}.spef" for c in SP.corners}
    spefs["slow"] = bad
    scenes = block.sta(BLOCK, _work(), block.source_dir(BLOCK) / "constraint.sdc", SP, tmp_path / "sta",
                       spefs=spefs)
    assert block.judge_sta(scenes, SP) == [f"STA slow: net {net} has no parasitics in the SPEF"]


def test_each_scene_times_with_its_own_spef(rca8, tmp_path):
    """Every capacitance of the slow SPEF tripled: slow's setup slack drops, the other scenes'
    slacks stay as they were."""
    out, section, scaled = [], None, 0
    for line in (_work() / "rcx" / "slow.spef").read_text().splitlines():
        if line.startswith("*"):
            section = line.split()[0]
        elif section == "*CAP" and line.strip():
            *nodes, value = line.split()
            line = " ".join(nodes + [f"{float(value) * 3:g}"])
            scaled += 1
        out.append(line)
    assert scaled > 100
    heavy = tmp_path / "slow.spef"
    heavy.write_text("\n".join(out) + "\n")
    spefs = {c: _work() / "rcx" / f"{c}.spef" for c in SP.corners}
    spefs["slow"] = heavy
    sdc = block.source_dir(BLOCK) / "constraint.sdc"
    ref = block.sta(BLOCK, _work(), sdc, SP, tmp_path / "ref")
    new = block.sta(BLOCK, _work(), sdc, SP, tmp_path / "heavy", spefs=spefs)
    assert new["slow"]["setup"] < ref["slow"]["setup"] - 0.005, (new["slow"], ref["slow"])
    for c in ("typ", "fast"):
        assert new[c]["setup"] == ref[c]["setup"] and new[c]["hold"] == ref[c]["hold"], c


# --- inputs removed or garbled must fail -------------------------------------------------------

def test_sta_without_its_spef_fails(rca8, tmp_path):
    spefs = {c: _work() / "rcx" / f"{c}.spef" for c in SP.corners}
    spefs["fast"] = tmp_path / "none.spef"
    with pytest.raises(StepError, match=r"rca8: sta: .*none\.spef"):
        block.sta(BLOCK, _work(), block.source_dir(BLOCK) / "constraint.sdc", SP, tmp_path / "sta",
                  spefs=spefs)


def test_sta_output_missing_or_garbled_fails():
    with pytest.raises(block.ParseError, match="no 'UFA section'"):
        block.parse_sta("Group Slack\nclk 0.1\n")
    with pytest.raises(block.ParseError, match="cannot read"):
        block.parse_sta("UFA section setup slow\nGroup  Slack\nclk  0.1x\nUFA end\n")
    with pytest.raises(block.ParseError, match="cannot read"):
        block.parse_sta("UFA section limits slow\nmax slew\nsomething else\nUFA end\n")
    with pytest.raises(block.ParseError, match="unknown section"):
        block.parse_sta("UFA section annotation slow\nUFA end\n")
    # no path at all is None, which the judge fails
    s = block.parse_sta("UFA section setup slow\nNo paths found.\nUFA end\n")
    assert s["slow"]["setup"] is None


def test_simulation_output_without_its_result_fails():
    with pytest.raises(block.ParseError):
        block.parse_sim("UFA mismatch vector 3\n")


def test_lvs_without_its_schematic_fails(rca8, tmp_path):
    with pytest.raises(StepError, match="rca8: lvs"):
        block.lvs_block(BLOCK, _final("gds"), tmp_path / "none.cdl", tmp_path / "lvs")


def test_simulation_of_a_missing_netlist_fails(rca8, tmp_path):
    with pytest.raises(StepError, match="rca8: sim: iverilog"):
        block.simulate(BLOCK, tmp_path / "none.v", tmp_path / "sim")


def test_drc_of_a_missing_gds_fails(tmp_path):
    with pytest.raises(StepError, match="rca8: drc"):
        block.drc_block(BLOCK, tmp_path / "none.gds", tmp_path / "drc")


def test_def_components_garbled_fails():
    with pytest.raises(ValueError):
        block.def_components("DESIGN x ;\n")
    with pytest.raises(ValueError, match="says 3, lists 1"):
        block.def_components("COMPONENTS 3 ;\n - u1 sg13g2_inv_1 + PLACED ( 0 0 ) N ;\nEND COMPONENTS\n")


def test_a_block_whose_flow_fails_names_the_stage_and_log_and_keeps_the_last_result(
        rca8, tmp_path, monkeypatch):
    src = tmp_path / "blocks"
    shutil.copytree(block.source_dir(BLOCK), src / BLOCK)
    v = src / BLOCK / f"{BLOCK}.v"
    v.write_text(v.read_text().replace("endmodule", ""))          # malformed source
    work = tmp_path / "build" / BLOCK
    work.mkdir(parents=True)
    (work / "result.json").write_text('{"kept": true}')
    monkeypatch.setattr(paths, "BLOCKS_DIR", src)
    monkeypatch.setattr(block, "work_dir", lambda name: work)
    with pytest.raises(StepError) as e:
        block.run(BLOCK, force=True)
    assert e.value.cell == BLOCK and e.value.step == "synth", str(e.value)
    assert e.value.log and Path(e.value.log).is_file() and "rca8.failed" in str(e.value.log)
    assert (work / "result.json").read_text() == '{"kept": true}'


def test_a_block_without_the_flow_fails_at_prepare_with_one_line(tmp_path, monkeypatch):
    monkeypatch.setattr(block, "work_dir", lambda name: tmp_path / name)
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "noflow"))
    with pytest.raises(StepError, match=r"^rca8: prepare: no OpenROAD-flow-scripts .*noflow"):
        block.run(BLOCK, force=True)
    assert not (tmp_path / BLOCK).exists() and (tmp_path / f"{BLOCK}.failed").is_dir()


# --- judges at their limits (values in, verdict out) -------------------------------------------

def _scenes(**over):
    s = {c: {"setup": 1.0, "hold": 1.0, "violations": {"slew": 0, "capacitance": 0, "fanout": 0},
             "unannotated": []} for c in SP.corners}
    for k, v in over.items():
        c, key = k.split("__")
        s[c][key] = v
    return s


def test_timing_judge_at_its_limits():
    assert block.judge_timing(_scenes(), SP) == []
    assert block.judge_timing(_scenes(slow__setup=0.0, fast__hold=0.0), SP) == []
    only = block.judge_timing(_scenes(slow__setup=-0.0001), SP)
    assert len(only) == 1 and only[0].startswith("STA slow: setup"), only
    only = block.judge_timing(_scenes(fast__hold=-0.0001), SP)
    assert len(only) == 1 and only[0].startswith("STA fast: hold"), only
    # setup is signed off at slow, hold at fast: the other scenes are reported, not judged
    assert block.judge_timing(_scenes(typ__setup=-1.0, fast__setup=-1.0, typ__hold=-1.0,
                                      slow__hold=-1.0), SP) == []
    assert block.judge_timing(_scenes(slow__setup=None), SP) == ["STA slow: no setup path reported"]
    s = _scenes()
    del s["fast"]
    assert block.judge_timing(s, SP) == ["STA fast: no hold path reported"]


@pytest.mark.parametrize("scene", sorted(SP.corners))
@pytest.mark.parametrize("kind", ["slew", "capacitance", "fanout"])
def test_one_limit_violation_at_one_scene_fails(scene, kind):
    s = _scenes()
    assert block.judge_sta(s, SP) == []
    s[scene]["violations"] = dict(s[scene]["violations"], **{kind: 1})
    assert block.judge_sta(s, SP) == [f"STA {scene}: 1 max {kind} violation(s)"]


def test_a_net_without_parasitics_at_one_scene_fails():
    s = _scenes(typ__unannotated=["n1"])
    assert block.judge_sta(s, SP) == ["STA typ: net n1 has no parasitics in the SPEF"]
    s = _scenes()
    del s["typ"]["unannotated"]
    assert block.judge_sta(s, SP) == ["STA typ: no parasitic annotation check"]


def test_routed_nets_and_spef_nets_are_read_alike():
    v = ("module t (a, y);\n input [1:0] a;\n output y;\n wire \\q[0] ;\n wire lone;\n"
         " sg13g2_and2_1 u1 (.A(a[0]), .B(a[1]), .X(\\q[0] ));\n"
         " sg13g2_buf_1 u2 (.A(\\q[0] ), .X(y));\n sg13g2_buf_1 u3 (.A(a[0]), .X(lone));\nendmodule\n")
    assert block.routed_nets(v) == ["a[0]", "a[1]", "q[0]", "y"]
    spef = ("*NAME_MAP\n*1 q\\[0\\]\n*2 y\n\n*PORTS\na[0] I\n\n"
            "*D_NET *1 0.1\n*END\n*D_NET *2 0.1\n*END\n*D_NET a[0] 0.1\n*END\n")
    assert block.spef_nets(spef) == {"q[0]", "y", "a[0]"}


def test_worst_slack_is_the_least_over_path_groups_in_either_order():
    for a, b in (("0.5000", "-0.1000"), ("-0.1000", "0.5000")):
        s = block.parse_sta(f"UFA section setup slow\nGroup Slack\n---\nclk {a}\nasync {b}\nUFA end\n")
        assert s["slow"]["setup"] == -0.1


def test_drc_lvs_and_simulation_judges_at_their_limits():
    assert block.judge_drc({}) == [] and block.judge_drc({"M1.b": 0}) == []
    assert block.judge_drc({"M1.b": 1, "Cnt.a": 0}) == ["DRC M1.b: 1"]
    assert block.judge_lvs(True, "Comparison mode: PASS") == []
    assert block.judge_lvs(False, "Comparison mode: FAIL") == ["LVS: Comparison mode: FAIL"]
    ok = {"vectors": 10, "checked": 10, "errors": 0, "mismatches": []}
    assert block.judge_sim(ok, 10) == []
    assert block.judge_sim(dict(ok, errors=1, mismatches=["v 3"]), 10)
    assert block.judge_sim(dict(ok, checked=9), 10)
    assert block.judge_sim(dict(ok, vectors=9, checked=9), 10)


def test_least_period_bisects_to_the_threshold_and_grows_past_the_stated_period():
    for thr in (3.21, 7.5, 5.0):
        least = block.least_period(lambda p: p >= thr, 5.0)
        hi = max(5.0, thr * 2) / 2 ** block.PERIOD_SEARCH_STEPS
        assert thr <= least <= thr + 2 * hi, (thr, least)
    assert block.least_period(lambda p: False, 5.0) is None


def test_dont_use_takes_the_refused_and_the_pass_input_cells():
    out = block.dont_use(["a", "b", "c"], {"a": ["DRC 1 errors"], "b": [], "c": []}, {"b": ["A"], "c": []})
    assert set(out) == {"a", "b"} and "DRC" in out["a"] and "A" in out["b"]


def test_pass_inputs_are_derived_from_the_schematic():
    assert load(ADDER).pass_inputs == []
    assert load("ufa_fa_ss16t_1").pass_inputs == []        # its muxes feed output inverters
    assert load("ufa_xor2_6t_1").pass_inputs == ["A", "B"]
    assert load("ufa_fa_16t_1").pass_inputs == ["A", "B", "CI"]


def test_the_adder_map_instantiates_our_adder():
    assert block.adder_cells(block.ADDER_MAP.read_text()) == [ADDER]


def test_rca8_vectors_ripple_the_carry_from_every_bit_and_from_ci():
    ref = block.REFERENCES[BLOCK]
    vs = ref.vectors(random.Random(block.SEED))
    assert len(vs) >= block.RANDOM_VECTORS + 16
    assert vs == ref.vectors(random.Random(block.SEED))                 # seeded
    for k in range(8):   # a carry made at bit k reaches co through every bit above it
        v = {"a": (0xFF << k) & 0xFF, "b": 1 << k, "ci": 0}
        assert v in vs and ref.function(v) == {"s": 0, "co": 1}
    assert ref.function({"a": 0xFF, "b": 0, "ci": 1}) == {"s": 0, "co": 1}
    assert ref.function({"a": 0x12, "b": 0x34, "ci": 1}) == {"s": 0x47, "co": 0}


def test_netlist_reader():
    text = ("module t (a, y);\n input a;\n output y;\n wire n1;\n"
            " sg13g2_inv_1 u1 (.A(a),\n    .Y(n1));\n sg13g2_inv_1 clkload0 (.A(n1));\n"
            " ufa_fa_cmos28_1 \\x$y  (.A(a), .B(a), .CI(n1), .CO(), .S(y));\nendmodule\n")
    inst = block.netlist_instances(text)
    assert inst["u1"] == ("sg13g2_inv_1", {"A": "a", "Y": "n1"})
    assert inst["clkload0"][1].get("Y") is None
    assert inst["x$y"][1]["CO"] == "" and inst["x$y"][1]["S"] == "y"

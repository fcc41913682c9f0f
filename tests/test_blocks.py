"""Blocks: rca8 through OpenROAD-flow-scripts and sign-off (the kit's DRC and LVS on the merged
GDS, OpenRCX with every rule file the kit ships and the bound check on them, OpenSTA at the
specification's corner/RC pairs, gate-level simulation). The block's SDC, flow settings, RC
extraction and STA script agree with the specification; each check has its planted case just
past its limit, and its judge is tested at the limit."""
from __future__ import annotations

import dataclasses
import random
import re
import shutil
from decimal import Decimal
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


@pytest.fixture(scope="session")
def blocks(built):
    """Every block's last result if nothing it depends on changed (`make test` ran every block
    before the tests), else a new run."""
    return {b: block.run(b) for b in block.all_blocks()}


def _work(name: str = BLOCK) -> Path:
    return block.work_dir(name)


def _final(kind: str) -> Path:
    return block.orfs_results(_work(), BLOCK) / f"6_final.{kind}"


def _texts(name: str = BLOCK):
    w = _work(name)
    return dict(sdc=block.sdc_file(name).read_text(),
                mk=(w / "ufa_sg13g2.mk").read_text(), sta=(w / "sta" / "signoff.tcl").read_text(),
                rcx={f.name: f.read_text() for f in sorted((w / "rcx").glob("rcx_*.tcl"))})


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
    assert all(scenes[c]["setup"] >= 0 for c in SP.setup_scenes)
    assert all(scenes[c]["hold"] >= 0 for c in SP.hold_scenes)
    least = rca8["sta"]["least_period_ns"]
    assert least is not None and least <= SP.period(BLOCK)


def test_rca8_dont_use_holds_the_cells_whose_inputs_carry_an_output(rca8):
    lib = block.library_cells()
    families = ("ufa_fa_16t_", "ufa_fa_n14t_", "ufa_xor2_6t_", "ufa_xnor2_")
    want = {c for c in lib if c.startswith(families)}
    assert want and set(rca8["library"]["dont_use"]) >= want
    assert ADDER not in rca8["library"]["dont_use"]


# --- the specification ---------------------------------------------------------------------

@pytest.mark.parametrize("name", block.all_blocks())
def test_every_block_s_sdc_flow_rcx_and_sta_agree_with_the_specification(blocks, name):
    assert block.spec_mismatches(name, **_texts(name), sp=SP) == []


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
    # the hold repair margins of the specification: each 0.001 ns off on either side, garbled,
    # or its block gone
    **{f"hold margin {step} {side}": (
        "mk", f"ifeq ($(UFA_ORFS_TARGET),{target})\nexport HOLD_SLACK_MARGIN = {want:g}\n",
        f"ifeq ($(UFA_ORFS_TARGET),{target})\nexport HOLD_SLACK_MARGIN = {new}\n",
        f"flow hold margin after {step}")
       for step, target, want in (("cts", "cts", SP.hold_margin_cts_ns), ("grt", "route", SP.hold_margin_grt_ns))
       for side, new in (("below", f"{want - 0.001:g}"), ("above", f"{want + 0.001:g}"), ("garbled", f"{want:g}ns"))},
    **{f"hold margin {step} missing": (
        "mk", f"ifeq ($(UFA_ORFS_TARGET),{target})\nexport HOLD_SLACK_MARGIN = {want:g}\nendif\n", "",
        f"flow hold margin after {step}")
       for step, target, want in (("cts", "cts", SP.hold_margin_cts_ns), ("grt", "route", SP.hold_margin_grt_ns))},
    "hold margin grt target": ("mk", "ifeq ($(UFA_ORFS_TARGET),route)", "ifeq ($(UFA_ORFS_TARGET),grt)",
                               "flow hold margin after grt"),
    "flow liberty": ("mk", f"{paths.stdcell_ref('lib')}/sg13g2_stdcell_slow_1p08V_125C.lib",
                     f"{paths.flow_home()}/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib",
                     "flow Liberty slow"),
}


@pytest.mark.parametrize("kind", sorted(OFF))
def test_a_value_off_the_specification_is_caught(rca8, kind):
    where, old, new, what = OFF[kind]
    t = _texts()
    t[where] = _sub(t[where], old, new)
    bad = block.spec_mismatches(BLOCK, **t, sp=SP)
    assert bad and all(b.startswith(what) for b in bad), bad


def test_an_rc_rule_file_paired_with_the_wrong_corner_is_caught(rca8):
    """The SPEF slow reads extracted with fast's rules: slow's scene and the bound check's
    one extraction per rule file both miss it."""
    t = _texts()
    rules = block.rcx_rules(SP)
    script = f"rcx_{block.spef_of(_work(), rules['slow']).stem}.tcl"
    t["rcx"][script] = _sub(t["rcx"][script], str(rules["slow"]), str(rules["fast"]))
    bad = block.spec_mismatches(BLOCK, **t, sp=SP)
    assert sorted(b.split(": ")[0] for b in bad) == sorted(
        [f"RC extraction with {rules['slow']}", f"RC extraction with {rules['fast']}", "STA slow SPEF"]), bad


def test_every_rule_file_of_the_kit_is_extracted_once(rca8):
    t = _texts()
    assert len(t["rcx"]) == len(block.rule_files()) >= 4
    nominal = next(k for k in t["rcx"] if "IHP_rcx_patterns" in k)
    del t["rcx"][nominal]          # typ and fast_nom lose their SPEF, the bound check one file
    bad = block.spec_mismatches(BLOCK, **t, sp=SP)
    assert sorted(b.split(": ")[0] for b in bad) == sorted(
        [f"RC extraction with {block.rcx_rules(SP)['typ']}", "STA fast_nom SPEF", "STA typ SPEF"]), bad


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


@pytest.mark.parametrize("kind,scene", [("max", c) for c in SP.setup_scenes] + [("min", c) for c in SP.hold_scenes])
def test_a_sign_off_check_dropped_at_one_scene_is_caught(rca8, kind, scene):
    """Each sign-off scene of the specification, one at a time: its check moved to a scene
    that does not exist."""
    t = _texts()
    t["sta"] = _sub(t["sta"], f"report_checks -path_delay {kind} -scenes {scene} -format",
                    f"report_checks -path_delay {kind} -scenes {scene}_again -format")
    bad = block.spec_mismatches(BLOCK, **t, sp=SP)
    assert bad == [f"STA: no {kind} check at {scene}"], bad


def test_the_sta_script_reads_each_liberty_once(rca8):
    """Two scenes share the fast Liberty; a second read_liberty of it makes OpenSTA warn."""
    libs = re.findall(r"^read_liberty (\S+)$", _texts()["sta"], re.M)
    assert len(libs) == len(set(libs)) == 2 * len({k.liberty for k in SP.corners.values()}), libs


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


@pytest.mark.parametrize("old,new,why", [
    ("hold_scenes: [fast, fast_nom]", "hold_scenes: [fast, fastest]", "hold_scenes: 'fastest' is not among"),
    ("hold_scenes: [fast, fast_nom]", "hold_scenes: []", "hold_scenes must list at least one"),
    ("hold_scenes: [fast, fast_nom]", "hold_scenes: fast", "hold_scenes must list at least one"),
    ("hold_scenes: [fast, fast_nom]", "hold_scenes: [fast, fast]", "hold_scenes names a scene twice"),
    ("setup_scenes: [slow]", "setup_scenes: [slow, slower]", "setup_scenes: 'slower' is not among"),
    ("setup_scenes: [slow]", "", "not a block specification"),
    ("hold_corner: fast", "hold_corner: fast_min", "repair corner 'fast_min'"),
])
def test_the_sign_off_scenes_must_be_scenes_of_the_specification(tmp_path, old, new, why):
    f = tmp_path / "blocks.yaml"
    text = specmod.path().read_text()
    assert len(re.findall(rf"^{re.escape(old)}\s*$", text, re.M)) == 1, old
    f.write_text(re.sub(rf"^{re.escape(old)}\s*$", new, text, flags=re.M))
    with pytest.raises(specmod.SpecError, match=re.escape(why)):
        specmod.load(f)


@pytest.mark.parametrize("key", ["hold_margin_after_cts_ns", "hold_margin_after_grt_ns"])
def test_the_hold_repair_margins_must_be_there_and_not_below_zero(tmp_path, key):
    text = specmod.path().read_text()
    assert len(re.findall(rf"^\s+{key}:", text, re.M)) == 1
    f = tmp_path / "blocks.yaml"
    f.write_text(re.sub(rf"^\s+{key}:.*\n", "", text, flags=re.M))
    with pytest.raises(specmod.SpecError, match="not a block specification"):
        specmod.load(f)
    f.write_text(re.sub(rf"^(\s+{key}:)\s*\S+", r"\1 -0.001", text, flags=re.M))
    with pytest.raises(specmod.SpecError, match="a hold margin below 0"):
        specmod.load(f)
    f.write_text(re.sub(rf"^(\s+{key}:)\s*\S+", r"\1 0", text, flags=re.M))
    attr = {"hold_margin_after_cts_ns": "hold_margin_cts_ns", "hold_margin_after_grt_ns": "hold_margin_grt_ns"}[key]
    assert getattr(specmod.load(f), attr) == 0.0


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
    sdc.write_text(block.sdc_at_period(block.sdc_file(BLOCK).read_text(), 0.5))
    scenes = block.sta(BLOCK, _work(), sdc, SP, tmp_path / "sta")
    bad = block.judge_timing(scenes, SP)
    for c in SP.setup_scenes:
        assert [b for b in bad if b.startswith(f"STA {c}: setup slack -")], (c, bad)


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
    spef = block.scene_spefs(_work(), SP)["slow"].read_text()
    start = spef.index("*D_NET")
    end = spef.index("*END", start) + len("*END\n")
    ref = spef[start:end].split()[1]
    names = dict(re.findall(r"^\*(\d+) (\S+)$", spef, re.M))
    net = names[ref[1:]].replace("\\", "")
    bad = tmp_path / "slow.spef"
    bad.write_text(spef[:start] + spef[end:])
    spefs = block.scene_spefs(_work(), SP)
    spefs["slow"] = bad
    scenes = block.sta(BLOCK, _work(), block.source_dir(BLOCK) / "constraint.sdc", SP, tmp_path / "sta",
                       spefs=spefs)
    assert block.judge_sta(scenes, SP) == [f"STA slow: net {net} has no parasitics in the SPEF"]


def test_each_scene_times_with_its_own_spef(rca8, tmp_path):
    """Every capacitance of the slow SPEF tripled: slow's setup slack drops, the other scenes'
    slacks stay as they were."""
    out, section, scaled = [], None, 0
    for line in block.scene_spefs(_work(), SP)["slow"].read_text().splitlines():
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
    spefs = block.scene_spefs(_work(), SP)
    spefs["slow"] = heavy
    sdc = block.source_dir(BLOCK) / "constraint.sdc"
    ref = block.sta(BLOCK, _work(), sdc, SP, tmp_path / "ref")
    new = block.sta(BLOCK, _work(), sdc, SP, tmp_path / "heavy", spefs=spefs)
    assert new["slow"]["setup"] < ref["slow"]["setup"] - 0.005, (new["slow"], ref["slow"])
    others = [c for c in SP.corners if c != "slow"]
    assert len(others) == len(SP.corners) - 1 >= 3
    for c in others:
        assert new[c]["setup"] == ref[c]["setup"] and new[c]["hold"] == ref[c]["hold"], c


# --- inputs removed or garbled must fail -------------------------------------------------------

def test_sta_without_its_spef_fails(rca8, tmp_path):
    spefs = block.scene_spefs(_work(), SP)
    spefs["fast"] = tmp_path / "none.spef"
    with pytest.raises(StepError, match=r"rca8: sta: .*none\.spef"):
        block.sta(BLOCK, _work(), block.source_dir(BLOCK) / "constraint.sdc", SP, tmp_path / "sta",
                  spefs=spefs)


def _end(kind: str, scene: str, *rows: tuple[str, float]) -> str:
    """An OpenSTA `report_checks -format end` section as the sign-off script prints it: one
    path group per row (endpoint, slack)."""
    group = "min_delay/hold" if kind == "hold" else "max_delay/setup"
    out = f"UFA section {kind} {scene}\n"
    for i, (end, slack) in enumerate(rows):
        out += (f"{group} group g{i}\n\n                    Required    Actual\nEndpoint               Delay"
                f"     Delay     Slack\n{'-' * 66}\n{end} (sg13g2_dfrbpq_1)   0.4767    0.1504   {slack:.4f} "
                f"({'VIOLATED' if slack < 0 else 'MET'})\n\n")
    return out


def test_sta_output_missing_or_garbled_fails():
    with pytest.raises(block.ParseError, match="no 'UFA section'"):
        block.parse_sta("Group Slack\nclk 0.1\n")
    good = _end("setup", "slow", ("s[7]$_DFF_P_/D", 0.1)) + "UFA end\n"
    assert block.parse_sta(good)["slow"] == {"setup": 0.1, "setup_endpoint": "s[7]$_DFF_P_/D (sg13g2_dfrbpq_1)"}
    with pytest.raises(block.ParseError, match="cannot read"):
        block.parse_sta(good.replace("0.1000 (MET)", "0.1x (MET)"))
    with pytest.raises(block.ParseError, match="cannot read"):
        block.parse_sta(good.replace(" (MET)", ""))
    with pytest.raises(block.ParseError, match="marked"):            # a slack and its verdict disagree
        block.parse_sta(good.replace("0.1000 (MET)", "-0.1000 (MET)"))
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


def test_the_specification_signs_setup_off_at_slow_and_hold_at_both_fast_scenes():
    assert SP.setup_scenes == ("slow",) and SP.hold_scenes == ("fast", "fast_nom")
    assert SP.corners["fast"].liberty == SP.corners["fast_nom"].liberty
    assert SP.corners["fast_nom"].rcx_rules == SP.corners["typ"].rcx_rules


SIGN_OFF = [("setup", c) for c in SP.setup_scenes] + [("hold", c) for c in SP.hold_scenes]


@pytest.mark.parametrize("kind,scene", SIGN_OFF)
def test_timing_judge_at_its_limits_at_each_sign_off_scene(kind, scene):
    """Slack 0 at every sign-off scene passes; -0.0001 ns at this one alone fails, naming it;
    a slack or the scene missing fails."""
    zero = {f"{c}__{k}": 0.0 for k, c in SIGN_OFF}
    assert block.judge_timing(_scenes(**zero), SP) == []
    only = block.judge_timing(_scenes(**dict(zero, **{f"{scene}__{kind}": -0.0001})), SP)
    assert only == [f"STA {scene}: {kind} slack -0.0001 ns"], only
    assert block.judge_timing(_scenes(**{f"{scene}__{kind}": None}), SP) == [
        f"STA {scene}: no {kind} path reported"]
    s = _scenes()
    del s[scene]
    assert block.judge_timing(s, SP) == [f"STA {scene}: no {k} path reported" for k, c in SIGN_OFF if c == scene]
    # a miss names its scene's worst endpoint, not another scene's
    ends = {f"{c}__{k}_endpoint": f"{c}_{k}/D (sg13g2_dfrbpq_1)" for k, c in SIGN_OFF}
    only = block.judge_timing(_scenes(**dict(zero, **ends, **{f"{scene}__{kind}": -0.0001})), SP)
    assert only == [f"STA {scene}: {kind} slack -0.0001 ns at {scene}_{kind}/D (sg13g2_dfrbpq_1)"], only


@pytest.mark.parametrize("scene", SP.hold_scenes)
def test_the_least_period_judge_takes_setup_alone(scene):
    """The least-period search asks setup only: a hold miss at one hold scene (the others
    met) fails the sign-off judge but not the search's; a setup miss fails both."""
    miss = _scenes(**{f"{scene}__hold": -0.0001})
    assert block.judge_timing(miss, SP) == [f"STA {scene}: hold slack -0.0001 ns"]
    assert block.judge_timing(miss, SP, kinds=("setup",)) == []
    for c in SP.setup_scenes:
        late = _scenes(**{f"{c}__setup": -0.0001})
        assert block.judge_timing(late, SP, kinds=("setup",)) == [f"STA {c}: setup slack -0.0001 ns"]


def test_timing_judge_reports_but_does_not_judge_the_other_scenes():
    off = {f"{c}__{k}": -1.0 for c in SP.corners for k in ("setup", "hold") if (k, c) not in SIGN_OFF}
    assert len(off) == 2 * len(SP.corners) - len(SIGN_OFF) >= 5
    assert block.judge_timing(_scenes(**off), SP) == []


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
    spef = ("*C_UNIT 1 PF\n*R_UNIT 1 OHM\n\n*NAME_MAP\n*1 q\\[0\\]\n*2 y\n\n*PORTS\na[0] I\n\n"
            "*D_NET *1 0.1\n*CAP\n1 *1:1 0.1\n*END\n*D_NET *2 0.1\n*END\n*D_NET a[0] 0.1\n*END\n")
    assert set(block.spef_totals(spef)) == {"q[0]", "y", "a[0]"}


def test_worst_slack_is_the_least_over_path_groups_in_either_order():
    """The least slack of the groups, with its own endpoint, whichever group comes first."""
    rows = [("a_q[1]$_DFF_P_/D", 0.5), ("co$_DFF_P_/D", -0.1)]
    for order in (rows, rows[::-1]):
        s = block.parse_sta(_end("hold", "fast", *order) + "UFA end\n")
        assert s["fast"]["hold"] == -0.1
        assert s["fast"]["hold_endpoint"] == "co$_DFF_P_/D (sg13g2_dfrbpq_1)"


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


# --- the RC bound check: every rule file the kit ships, each routed net bounded ------------------

def _rules() -> dict[str, str]:
    """The rule files by role: the setup scenes', the hold scenes' and one of neither."""
    _, setup, hold = block.bound_inputs({"totals": {}}, SP)
    kit = [f.name for f in block.rule_files()]
    other = [f for f in kit if f not in setup + hold]
    assert setup and hold and other, (kit, setup, hold)
    return {"setup": setup, "hold": hold, "other": other[0], "kit": kit}


def _bounds_of(work: Path, sp=SP) -> list[str]:
    """The bound stage and its judge on a work folder's SPEFs, as the block run calls them."""
    nets = block.routed_nets(_final("v").read_text())
    b = block.bounds(BLOCK, work, block.rule_files(), nets)
    totals, setup, hold = block.bound_inputs(b, sp)
    return block.judge_bounds(BLOCK, totals, b["rules"], setup, hold, nets)


def _rcx_copy(tmp_path: Path) -> Path:
    work = tmp_path / "work"
    shutil.copytree(_work() / "rcx", work / "rcx")
    return work


def _net_block(text: str, net: str) -> tuple[int, int]:
    """Where one net's *D_NET ... *END lies in a SPEF."""
    names = {v.replace("\\", ""): k for k, v in re.findall(r"^\*(\d+) (\S+)$", text.split("*D_NET")[0], re.M)}
    start = re.search(rf"^\*D_NET \*{names[net]} ", text, re.M).start()
    return start, text.index("*END", start)


def _largest_entry(text: str, net: str, quantity: str) -> str:
    """The largest *RES or *CAP line of one net in a SPEF (OpenRCX writes OHM and PF)."""
    assert re.search(r"^\*R_UNIT 1 OHM$", text, re.M) and re.search(r"^\*C_UNIT 1 PF$", text, re.M)
    start, end = _net_block(text, net)
    body = text[start:end]
    sec = body.split("*RES")[1] if quantity == "R" else body.split("*CAP")[1].split("*RES")[0]
    return max((l for l in sec.splitlines() if l.strip()), key=lambda l: Decimal(l.split()[-1]))


def _shift_net(text: str, net: str, quantity: str, delta_ohm_or_ff: Decimal, digits: int) -> tuple[str, Decimal]:
    """Add a delta (ohm or fF) to the largest *RES or *CAP entry of one net, then `digits`
    units of that entry's last written digit; returns the new text and the digit's size in
    the totals' unit."""
    unit = {"R": Decimal(1), "C": Decimal(1000)}[quantity]      # OpenRCX writes OHM and PF
    start, end = _net_block(text, net)
    body = text[start:end]
    line = _largest_entry(text, net, quantity)
    old = Decimal(line.split()[-1])
    step = Decimal(1).scaleb(old.as_tuple().exponent)
    new = old + delta_ohm_or_ff / unit + digits * step
    assert new > 0, (net, quantity, old, new)
    new_line = " ".join(line.split()[:-1] + [str(new)])
    assert body.count(line) == 1
    return text[:start] + body.replace(line, new_line) + text[end:], step * unit


def _first_net_where(pred) -> tuple[str, dict]:
    """The first routed net whose totals per rule file satisfy pred(net, totals)."""
    t = {f.name: block.spef_totals(block.spef_of(_work(), f).read_text()) for f in block.rule_files()}
    nets = block.routed_nets(_final("v").read_text())
    n = next(n for n in nets if pred(n, {f: v[n] for f, v in t.items()}))
    return n, {f: v[n] for f, v in t.items()}


def test_rca8_rc_bounds_hold_on_every_net(rca8):
    b = rca8["bounds"]
    assert b["rules"] == [f.name for f in block.rule_files()] and len(b["rules"]) >= 4
    assert b["nets"] == block.routed_nets(_final("v").read_text())
    assert all(set(t) == set(b["nets"]) for t in b["totals"].values())
    totals, setup, hold = block.bound_inputs(b, SP)
    assert block.judge_bounds(BLOCK, totals, b["rules"], setup, hold, b["nets"]) == []
    assert _bounds_of(_work()) == []


@pytest.mark.parametrize("past", [0, 1])
@pytest.mark.parametrize("side", ["setup", "hold"])
@pytest.mark.parametrize("quantity", block.QUANTITIES)
def test_each_rc_bound_at_its_limit_and_one_digit_past(rca8, tmp_path, quantity, side, past):
    """One net of a rule file of neither sign-off scene: its R or C moved to the setup
    scenes' greatest or to the hold scenes' least (passes), then one written SPEF digit past
    it (fails, naming block, net, quantity, rule file and both values); the other 132 nets
    and the other quantity stay as extracted."""
    r, i = _rules(), block.QUANTITIES.index(quantity)
    sign = 1 if side == "setup" else -1          # the setup bound is a greatest, the hold one a least
    pick = max if side == "setup" else min

    def bound(v):
        return pick(r[side], key=lambda f: v[f][i])
    other = block.spef_of(_work(), Path(r["other"])).read_text()
    scale = {"R": Decimal(1), "C": Decimal(1000)}[quantity]     # totals' unit per SPEF unit

    def movable(n, v):
        """The net's bound lies on the tested side of the other file's total, and its largest
        entry stays positive when the difference and one digit more are taken from it (hold
        moves down: a net whose C lies mostly in its coupling entries cannot)."""
        d = v[bound(v)][i] - v[r["other"]][i]
        if sign * d <= 0:
            return False
        old = Decimal(_largest_entry(other, n, quantity).split()[-1])
        return old + d / scale - Decimal(1).scaleb(old.as_tuple().exponent) > 0
    net, v = _first_net_where(movable)
    at = bound(v)
    target = v[at][i]
    work = _rcx_copy(tmp_path)
    spef = block.spef_of(work, Path(r["other"]))
    text, step = _shift_net(spef.read_text(), net, quantity, target - v[r["other"]][i], sign * past)
    spef.write_text(text)
    bad = _bounds_of(work)
    if not past:
        assert bad == [], bad
        return
    unit = {"R": "ohm", "C": "fF"}[quantity]
    word, which = ("more", "the greatest of the setup scenes") if side == "setup" else \
                  ("less", "the least of the hold scenes")
    assert bad == [f"{BLOCK}: net {net} {quantity}: {r['other']} gives {block.num_text(target + sign * step)} "
                   f"{unit}, {word} than {block.num_text(target)} {unit} from {at}, {which}"], bad


@pytest.mark.parametrize("only,quantity,lower", [
    ("fast", "C", "fast_nom"),          # the kit's nominal rules give less C than Magic min
    ("fast_nom", "R", "fast"),          # Magic min gives less R than the kit's nominal rules
])
def test_one_fast_scene_alone_does_not_bound_hold(rca8, only, quantity, lower):
    """A specification that signs hold off at one of the two fast scenes fails the check on
    rca8: on every net, quantity and rule file that gives less than that scene's rules
    (found here from the SPEFs again), among them `quantity` from the other fast scene's rules
    on most nets, and on nothing else."""
    sp = dataclasses.replace(SP, hold_scenes=(only,))
    totals, setup, hold = block.bound_inputs(rca8["bounds"], sp)
    nets = rca8["bounds"]["nets"]
    bad = block.judge_bounds(BLOCK, totals, rca8["bounds"]["rules"], setup, hold, nets)
    mine, theirs = Path(SP.corners[only].rcx_rules).name, Path(SP.corners[lower].rcx_rules).name
    t = {f.name: block.spef_totals(block.spef_of(_work(), f).read_text()) for f in block.rule_files()}
    want = {(n, q, f) for n in nets for i, q in enumerate(block.QUANTITIES) for f in t
            if t[f][n][i] < t[mine][n][i]}
    got = [(b.split()[2], b.split()[3].rstrip(":"), b.split()[4]) for b in bad]
    assert len(got) == len(set(got)) and set(got) == want, (len(got), len(want))
    assert all(b.endswith("the least of the hold scenes") for b in bad)
    main = [n for n, q, f in got if (q, f) == (quantity, theirs)]
    assert len(main) > len(nets) / 2, (len(main), len(nets))


def test_a_net_missing_from_one_spef_fails_the_bound_check(rca8, tmp_path):
    r = _rules()
    net = rca8["bounds"]["nets"][0]
    work = _rcx_copy(tmp_path)
    spef = block.spef_of(work, Path(r["other"]))
    text = spef.read_text()
    start, end = _net_block(text, net)
    spef.write_text(text[:start] + text[end + len("*END\n"):])
    assert _bounds_of(work) == [f"{BLOCK}: net {net} has no parasitics in the SPEF of {r['other']}"]


def test_a_rule_file_missing_fails_the_bound_check(rca8, tmp_path):
    """A rule file the kit ships without its SPEF stops the stage; a judge given no totals for
    it, or a scene whose rule file is not the kit's, fails."""
    r = _rules()
    work = _rcx_copy(tmp_path)
    block.spef_of(work, Path(r["other"])).unlink()
    with pytest.raises(StepError, match=rf"^rca8: bounds: no SPEF extracted with {re.escape(r['other'])}"):
        _bounds_of(work)
    totals, setup, hold = block.bound_inputs(rca8["bounds"], SP)
    nets = rca8["bounds"]["nets"]
    del totals[r["other"]]
    assert block.judge_bounds(BLOCK, totals, r["kit"], setup, hold, nets) == [
        f"{BLOCK}: no SPEF extracted with {r['other']}"]
    kit = [f for f in r["kit"] if f != r["hold"][0]]
    bad = block.judge_bounds(BLOCK, block.bound_inputs(rca8["bounds"], SP)[0], kit, setup, hold, nets)
    assert len(bad) == 1 and bad[0].startswith(f"{BLOCK}: the hold scenes' rule file {r['hold'][0]} is not"), bad
    assert block.judge_bounds(BLOCK, {}, [], setup, hold, nets)


@pytest.mark.parametrize("garble", ["value", "end", "unit", "line", "no nets"])
def test_a_garbled_spef_fails_the_bound_check(rca8, tmp_path, garble):
    r = _rules()
    work = _rcx_copy(tmp_path)
    spef = block.spef_of(work, Path(r["setup"][0]))
    text = spef.read_text()
    start, end = _net_block(text, rca8["bounds"]["nets"][0])
    body = text[start:end]
    cap = re.search(r"^\d+ \S+ (\S+)$", body.split("*CAP")[1], re.M)
    new = {"value": lambda: text[:start] + body.replace(cap.group(0), cap.group(0)[:-len(cap.group(1))] + "0.00x1", 1) + text[end:],
           "end": lambda: text[:end] + text[end + len("*END"):],
           "unit": lambda: text.replace("*C_UNIT 1 PF", "*C_UNIT 1 XF"),
           "line": lambda: text[:start] + body.replace("*RES\n", "*RES\nresistance follows\n", 1) + text[end:],
           "no nets": lambda: text[:text.index("*D_NET")]}[garble]()
    assert new != text
    spef.write_text(new)
    with pytest.raises(StepError, match=rf"^rca8: bounds: {re.escape(spef.name)}: "):
        _bounds_of(work)


def test_spef_totals_agree_with_openrcx_s_own_net_totals(rca8):
    """The C the bound check sums from each net's *CAP entries equals the total OpenRCX
    writes on the net's *D_NET line, in every SPEF, to the rounding of six significant digits
    (half a unit of the last digit on the total and on each entry: 1e-5 of the total at most)."""
    for f in block.rule_files():
        text = block.spef_of(_work(), f).read_text()
        t = block.spef_totals(text)
        names = dict(re.findall(r"^\*(\d+) (\S+)$", text.split("*D_NET")[0], re.M))
        own = {names[k].replace("\\", ""): Decimal(v) * 1000 for k, v in re.findall(r"^\*D_NET \*(\d+) (\S+)$", text, re.M)}
        assert set(own) == set(t) and len(own) > 100
        for n, (_, c) in t.items():
            assert abs(c - own[n]) <= own[n] * Decimal("1e-5") + Decimal("1e-9"), (f.name, n, c, own[n])


def test_rule_files_are_read_from_the_kit_s_folder(tmp_path):
    assert {f.name for f in block.rule_files()} >= {Path(k.rcx_rules).name for k in SP.corners.values()}
    folder = tmp_path / "openrcx"
    shutil.copytree(block.rule_files()[0].parent, folder)
    (folder / "new.corner.rules").write_text("a rule file the kit adds\n")
    (folder / "notes.txt").write_text("not a rule file\n")
    assert [f.name for f in block.rule_files(folder)] == sorted(
        [f.name for f in block.rule_files()] + ["new.corner.rules"])
    with pytest.raises(paths.SetupError, match="no OpenRCX rule files"):
        block.rule_files(tmp_path / "empty")


def _tot(**by_file):
    return {f: {"n1": (Decimal(r), Decimal(c))} for f, (r, c) in by_file.items()}


@pytest.mark.parametrize("order", [0, 1])
def test_bound_judge_and_extremes_on_unequal_values_in_both_orders(order):
    """Greatest and least taken as such, whatever order the files come in: the setup file
    with the smaller of two values fails, the one with the larger passes; the least of the
    hold files, not the greatest, is the bound."""
    rows = [("a", ("5", "2")), ("b", ("7", "3"))]
    totals = {f: {"n1": tuple(map(Decimal, v))} for f, v in (rows if order == 0 else rows[::-1])}
    files = list(totals)
    assert block.judge_bounds("x", totals, files, ["b"], ["a"], ["n1"]) == []
    bad = block.judge_bounds("x", totals, files, ["a"], ["b"], ["n1"])
    assert sorted(bad) == sorted([
        "x: net n1 R: a gives 5 ohm, less than 7 ohm from b, the least of the hold scenes",
        "x: net n1 R: b gives 7 ohm, more than 5 ohm from a, the greatest of the setup scenes",
        "x: net n1 C: a gives 2 fF, less than 3 fF from b, the least of the hold scenes",
        "x: net n1 C: b gives 3 fF, more than 2 fF from a, the greatest of the setup scenes"]), bad
    # two setup files: their greatest is the bound; two hold files: their least
    assert block.judge_bounds("x", totals, files, ["a", "b"], ["a", "b"], ["n1"]) == []
    ext = block.bound_extremes(totals, ["n1"])
    assert ext["R"] == {"least": {"a": 1, "b": 0}, "greatest": {"a": 0, "b": 1}}
    assert ext["C"] == {"least": {"a": 1, "b": 0}, "greatest": {"a": 0, "b": 1}}


def test_bound_judge_at_its_limit():
    """Equal to the bound passes (a tie counts for both files); one digit past fails."""
    files = ["s", "h", "o"]
    ok = _tot(s=("10", "4"), h=("2", "1"), o=("10", "1"))
    assert block.judge_bounds("x", ok, files, ["s"], ["h"], ["n1"]) == []
    ext = block.bound_extremes(ok, ["n1"])
    assert ext["R"]["greatest"] == {"s": 1, "h": 0, "o": 1} and ext["C"]["least"] == {"s": 0, "h": 1, "o": 1}
    over = _tot(s=("10", "4"), h=("2", "1"), o=("10.01", "1"))
    assert block.judge_bounds("x", over, files, ["s"], ["h"], ["n1"]) == [
        "x: net n1 R: o gives 10.01 ohm, more than 10 ohm from s, the greatest of the setup scenes"]
    under = _tot(s=("10", "4"), h=("2", "1"), o=("10", "0.999"))
    assert block.judge_bounds("x", under, files, ["s"], ["h"], ["n1"]) == [
        "x: net n1 C: o gives 0.999 fF, less than 1 fF from h, the least of the hold scenes"]
    assert block.judge_bounds("x", ok, files, [], ["h"], ["n1"]) == ["x: no setup scene's rule file to bound with"]


# --- what ORFS read and how it repaired hold (from its logs) ---------------------------------

PLATFORM = paths.flow_home() / "platforms" / "ihp-sg13g2"


@pytest.mark.parametrize("name", block.all_blocks())
def test_orfs_reads_what_sign_off_reads_and_repairs_hold_with_the_margins(blocks, name):
    """Every Liberty and LEF file in the ORFS logs is one sign-off reads (the kit's libs.ref,
    ours from lib/, and none of ours in a kit-only twin), and each hold repair ran with the
    specification's margin."""
    f = blocks[name]["flow"]
    views, margins = block.flow_expectations(name, SP)
    assert block.judge_flow(f, views, margins) == []
    assert sorted(f["liberty"]) == sorted(views["liberty"]) and sorted(f["lef"]) == sorted(views["lef"])
    assert not [x for x in list(f["liberty"]) + list(f["lef"]) if str(PLATFORM) in x]
    ours = [x for x in f["liberty"] if x.startswith(str(block.LIB))]
    assert len(ours) == (0 if block.kit_only(name) else len(block.ORFS_LIB_VARS)), ours
    for step, want in (("cts", SP.hold_margin_cts_ns), ("grt", SP.hold_margin_grt_ns)):
        assert f["hold_margins"][step] and all(m == pytest.approx(want) for m in f["hold_margins"][step])


def _orfs_logs_copy(tmp_path: Path, name: str = BLOCK) -> Path:
    d = tmp_path / "logs"
    shutil.copytree(block.orfs_logs(_work(name), name), d)
    return d


def _judge_logs(d: Path, name: str = BLOCK) -> list[str]:
    return block.judge_flow(block.orfs_inputs(name, d), *block.flow_expectations(name, SP))


@pytest.mark.parametrize("log,kind", [
    ("4_1_cts.log", "lib"),                    # OpenROAD's read_liberty -corner fast
    ("1_2_yosys.log", "lib"),                  # abc's -liberty
    ("1_1_yosys_canonicalize.log", "lib"),     # Yosys's Liberty frontend
])
def test_orfs_reading_the_platform_s_copy_of_a_kit_liberty_is_caught(rca8, tmp_path, log, kind):
    """In a copy of the logs, one line of one log reads the platform's copy of a kit Liberty
    (the others still read the kit's): that file and that log are named."""
    d = _orfs_logs_copy(tmp_path)
    assert _judge_logs(d) == []
    text = (d / log).read_text()
    kit = next(x for x in block.liberty_read(text) if x.startswith(str(paths.stdcell_ref(kind))))
    planted = PLATFORM / kind / Path(kit).name
    assert planted.is_file()
    (d / log).write_text(text.replace(kit, str(planted), 1))
    assert _judge_logs(d) == [f"flow: ORFS read {planted} ({log}), not a liberty file sign-off reads"]


def test_orfs_reading_the_platform_s_tech_lef_is_caught(rca8, tmp_path):
    d = _orfs_logs_copy(tmp_path)
    kit = str(paths.stdcell_ref("lef") / "sg13g2_tech.lef")
    logs = [f for f in sorted(d.glob("*.log")) if f"LEF file: {kit}," in f.read_text()]
    assert len(logs) == 1, logs
    logs[0].write_text(logs[0].read_text().replace(kit, str(PLATFORM / "lef" / "sg13g2_tech.lef")))
    assert _judge_logs(d) == [
        f"flow: ORFS read {PLATFORM / 'lef' / 'sg13g2_tech.lef'} ({logs[0].name}), not a lef file sign-off reads",
        f"flow: ORFS never read {kit}"]


@pytest.mark.parametrize("step", ["cts", "grt"])
def test_a_hold_repair_off_its_margin_or_missing_is_caught(rca8, tmp_path, step):
    """In a copy of the logs, the one repair of this step (the other step's left as it ran):
    its margin as the specification passes, 0.001 ns below or above fails, 0 fails, no
    -hold_margin fails, the repair not run fails."""
    want = {"cts": SP.hold_margin_cts_ns, "grt": SP.hold_margin_grt_ns}[step]
    log = block.ORFS_REPAIR_LOGS[step]
    d = _orfs_logs_copy(tmp_path)
    text = (d / log).read_text()
    line = re.search(r"^repair_timing .*$", text, re.M).group(0)
    assert f"-hold_margin {want:g} " in line, line
    assert _judge_logs(d) == []
    for got in (want - 0.001, want + 0.001, 0.0):
        (d / log).write_text(text.replace(line, line.replace(f"-hold_margin {want:g} ", f"-hold_margin {got:g} ")))
        assert _judge_logs(d) == [f"flow: hold repair after {step} with margin {float(f'{got:g}')} ns, "
                                  f"specification {want:g} ns"], got
    (d / log).write_text(text.replace(line, line.replace(f"-hold_margin {want:g} ", "")))
    assert _judge_logs(d) == [f"flow: hold repair after {step} with margin None ns, specification {want:g} ns"]
    (d / log).write_text(re.sub(r"^repair_timing .*\n", "", text, flags=re.M))
    assert _judge_logs(d) == [f"flow: no hold repair after {step} in ORFS's log"]


def test_flow_judge_on_one_file_off_among_several_in_either_order():
    """The pure judge: every file wanted and read passes; one foreign file among the wanted
    ones fails naming it whichever order the reads come in; a wanted file never read, and a
    kind with nothing read, fail; one repair off among two passing ones fails alone."""
    views = {"liberty": ["/k/a.lib", "/k/b.lib"], "lef": ["/k/t.lef"]}
    margins = {"cts": 0.1, "grt": 0.05}
    ok = {"liberty": {"/k/a.lib": ["1.log"], "/k/b.lib": ["1.log"]}, "lef": {"/k/t.lef": ["1.log"]},
          "hold_margins": {"cts": [0.1], "grt": [0.05, 0.05]}}
    assert block.judge_flow(ok, views, margins) == []
    for order in (["/k/a.lib", "/p/a.lib", "/k/b.lib"], ["/p/a.lib", "/k/b.lib", "/k/a.lib"]):
        f = dict(ok, liberty={x: ["2.log"] for x in order})
        assert block.judge_flow(f, views, margins) == [
            "flow: ORFS read /p/a.lib (2.log), not a liberty file sign-off reads"]
    f = dict(ok, liberty={"/k/a.lib": ["1.log"]})
    assert block.judge_flow(f, views, margins) == ["flow: ORFS never read /k/b.lib"]
    f = dict(ok, lef={})
    assert block.judge_flow(f, views, margins) == ["flow: no lef file read in ORFS's logs"]
    f = dict(ok, hold_margins={"cts": [0.1], "grt": [0.05, 0.0]})
    assert block.judge_flow(f, views, margins) == [
        "flow: hold repair after grt with margin 0.0 ns, specification 0.05 ns"]


@pytest.mark.parametrize("gone", ["4_1_cts.log", "5_1_grt.log", "5_1_grt.json", "all"])
def test_orfs_logs_missing_stop_the_block(rca8, tmp_path, gone):
    d = _orfs_logs_copy(tmp_path)
    for f in (sorted(d.iterdir()) if gone == "all" else [d / gone]):
        f.unlink()
    with pytest.raises(StepError):
        block.orfs_inputs(BLOCK, d)


@pytest.mark.parametrize("file,garble", [
    ("4_1_cts.json", lambda t: t[: len(t) // 2]),                                   # cut short
    ("6_report.json", lambda t: t.replace('"finish__timing__hold__ws"', '"finish__timing__hold"')),
    ("5_1_grt.json", lambda t: re.sub(r'("globalroute__timing__hold__ws": )[^,}]+', r'\1"n/a"', t)),
])
def test_orfs_metrics_garbled_stop_the_block(rca8, tmp_path, file, garble):
    d = _orfs_logs_copy(tmp_path)
    text = (d / file).read_text()
    (d / file).write_text(garble(text))
    assert (d / file).read_text() != text
    with pytest.raises(StepError, match=file.replace(".", r"\.")):
        block.orfs_inputs(BLOCK, d)


def test_no_liberty_or_lef_named_in_the_logs_stops_the_block(rca8, tmp_path):
    for pattern in (r"liberty", r"LEF file: "):
        d = _orfs_logs_copy(tmp_path / pattern[:3])
        for f in d.glob("*.log"):
            f.write_text(re.sub(rf"^.*{pattern}.*\n", "", f.read_text(), flags=re.M | re.I))
        with pytest.raises(StepError, match="name no"):
            block.orfs_inputs(BLOCK, d)


def test_the_platform_s_rcx_rules_are_the_kit_s_nominal_set():
    """ORFS's final report extracts with the platform's RCX_RULES (the platform sets it with
    `=`, so a design cannot): byte for byte the kit's IHP_rcx_patterns.rules."""
    kit = paths.pdk_root() / block.RCX_RULES_DIR / "IHP_rcx_patterns.rules"
    assert (PLATFORM / "rcx_patterns.rules").read_bytes() == kit.read_bytes()


# --- the least period survives a hold miss ----------------------------------------------------

def test_a_hold_miss_keeps_the_least_period_by_setup_and_names_scene_and_endpoint(rca8, tmp_path):
    """A copy of the SDC with a hold uncertainty that the block's hold cannot meet at either
    fast scene: the least period is the one setup alone gives (the block's own), and the
    verdict fails on hold at each hold scene, naming its endpoint."""
    worst = min(rca8["sta"]["scenes"][c]["hold"] for c in SP.hold_scenes)
    sdc = tmp_path / "constraint.sdc"
    sdc.write_text(block.sdc_file(BLOCK).read_text()
                   + f"set_clock_uncertainty -hold {SP.uncertainty_ns + worst + 0.05:.4f} [get_clocks $clk_name]\n")
    scenes, least, probes = block.timing(BLOCK, _work(), sdc, SP, tmp_path / "sta", SP.period(BLOCK))
    assert least is not None and least == rca8["sta"]["least_period_ns"], (least, rca8["sta"]["least_period_ns"])
    assert probes == rca8["sta"]["period_probes"]
    bad = block.judge_timing(scenes, SP)
    assert [b.split(":")[0] for b in bad] == [f"STA {c}" for c in SP.hold_scenes], bad
    for b, c in zip(bad, SP.hold_scenes):
        assert re.fullmatch(r"STA \S+: hold slack -\d\.\d{4} ns at \S+ \(sg13g2_\w+\)", b), b
        assert b.endswith(f" at {scenes[c]['hold_endpoint']}")


# --- the kit-only twin ------------------------------------------------------------------------

def test_rca8_kit_is_rca8_in_the_kit_s_cells_alone(blocks):
    """The same RTL, SDC and die as rca8, none of our views in its flow settings, none of our
    cells in its netlist, and it signs off."""
    twin, base = "rca8_kit", BLOCK
    assert block.top(twin) == base and block.kit_only(twin) and not block.kit_only(base)
    for key in ("VERILOG_FILES", "SDC_FILE"):
        assert block.source_file(twin, key) == block.source_file(base, key)
    for key in ("DIE_AREA", "CORE_AREA", "PLATFORM"):
        assert block.config(twin)[key] == block.config(base)[key]
    r = blocks[twin]
    assert r["ours"] == [] and not [c for c in r["cells"] if c.startswith("ufa_")]
    mk = (_work(twin) / "ufa_sg13g2.mk").read_text()
    assert str(block.LIB) not in mk and "ADDER_MAP_FILE" not in mk and "DONT_USE_CELLS" not in mk
    sta = (_work(twin) / "sta" / "signoff.tcl").read_text()
    assert "ufa_sg13g2" not in sta.split("read_verilog")[0]
    assert r["failures"] == [], r["failures"]
    assert r["sim"]["checked"] == r["sim"]["expected_vectors"] and r["sim"]["errors"] == 0

"""The one list (brief.yaml, unmet.py): an item whose result is missing is listed; an item just
past its target is listed and one just inside is not. Judges are pure: facts in, verdict out.
Also the CI plumbing around it: the set-up tool check and the clean-checkout check."""
from __future__ import annotations

import os
from pathlib import Path

import pytest

from ufabench import paths, unmet

from .conftest import run_tool

ROOT = paths.ROOT


POWER_ROW = {"ok": True, "arc": "A rise -> S when B", "slew": 0, "load": 6, "table_fJ": 20.0,
             "measured_fJ": 20.5, "diff_fJ": -0.5, "limit_fJ": 2.025}


def facts(**over) -> dict:
    """A build where everything the judges read is present and met; tests damage one part."""
    cells = {}
    for c in ("ufa_fa_x_1", "ufa_fa_x_2", "ufa_fa_bad_1"):
        ok = c != "ufa_fa_bad_1"
        steps = {s: {"status": "ok", "current": True, "cpu": 1.0,
                     "data": {"errors": 0, "match": True, "copy": False,
                              "corners": {"typ": {}, "slow": {}}}}
                 for s in ("layout", "drc", "lvs", "sim", "kitxor", "admit")}
        cells[c] = {"steps": steps, "admitted": ok, "admit_ran": True,
                    "refused": [] if ok else ["sim: fails typ function"]}
    admitted = ["ufa_fa_x_1", "ufa_fa_x_2"]
    lib = {v: list(admitted) for v in ("lef", "verilog", "liberty_typ", "liberty_slow",
                                       "liberty_fast", "datasheet", "cdl", "layout")}
    lib["stale"] = []
    f = {"cells": cells, "admitted": admitted, "lib": lib,
         "bench": {"adders": ["ufa_fa_x_1"], "benched": ["ufa_fa_x_1", "ufa_fa_bad_1"],
                   "results": {"ufa_fa_x_1": {"patterns", "rca", "netlists"},
                               "ufa_fa_bad_1": {"patterns", "netlists"}},
                   "sized": ["ufa_fa_x_1"], "kit_units": {"k": ["typ", "slow"]}},
         "blocks": {"b": {"source": True, "current": True,
                          "result": {"flow": {}, "drc": {}, "lvs": {}, "bounds": {}, "sta": {}, "sim": {}, "failures": [],
                                     "ours": list(admitted)}}},
         "tile": {"rings": ["ufa_fa_x_1"], "pads": True, "sealring": True, "drc_errors": 0},
         "array": {"status": "ok", "errors": 0, "instances": 9, "cells": list(cells)},
         "tests": {"tests/t.py::test_a": "passed", "tests/t.py::test_p[ufa_fa_x_1]": "passed",
                   "tests/t.py::test_p[ufa_fa_x_2]": "passed"},
         "figures": {"cpu": 100.0, "wall": (3600.0, 2)}, "times": {},
         "charref": {"current": True, "asked": 120, "unfinished": [],
                     "worst": {k: {"value": v, "point": "p"} for k, v in
                               (("delay_pct", 1.6), ("transition_pct", 0.6), ("energy_fJ", 0.5))}},
         "powercheck": {"current": True, "result": {"cells": {
             c: {k: {"rows": [dict(POWER_ROW)]} for k in ("typ", "slow", "fast")} for c in admitted}}}}
    f.update(over)
    return f


def verdict(item: dict, f: dict) -> bool:
    return not unmet.unmet([item], f)


ITEMS = {
    "cell": {"id": "c", "what": "w", "judge": "cell", "cell": "ufa_fa_x"},
    "rejected": {"id": "c", "what": "w", "judge": "cell", "cell": "ufa_fa_bad"},
    "views": {"id": "v", "what": "w", "judge": "views", "view": "liberty_slow"},
    "current": {"id": "v", "what": "w", "judge": "views", "view": "current"},
    "bench": {"id": "b", "what": "w", "judge": "bench", "part": "rca"},
    "block": {"id": "k", "what": "w", "judge": "block", "block": "b", "every_cell": True},
    "tile": {"id": "t", "what": "w", "judge": "tile", "part": "drc"},
    "every_cell": {"id": "e", "what": "w", "judge": "every_cell", "check": "drc"},
    "array": {"id": "a", "what": "w", "judge": "array"},
    "tests": {"id": "t", "what": "w", "judge": "tests", "tests": ["tests/t.py::test_a"]},
    "per_cell": {"id": "p", "what": "w", "judge": "per_cell_tests", "test": "tests/t.py::test_p"},
    "figure": {"id": "f", "what": "w", "judge": "figure", "figure": "cpu", "max": 100, "unit": "s"},
    "timed": {"id": "f", "what": "w", "judge": "figure", "figure": "wall", "max": 3600, "cores": 2},
    "char_accuracy": {"id": "a", "what": "w", "judge": "char_accuracy", "max_delay_pct": 1.6,
                      "max_transition_pct": 0.6, "max_energy_fJ": 0.5},
    "power_check": {"id": "p", "what": "w", "judge": "power_check"},
}


@pytest.mark.parametrize("kind", sorted(ITEMS))
def test_every_judge_passes_the_whole_build(kind):
    assert verdict(ITEMS[kind], facts()), unmet.unmet([ITEMS[kind]], facts())


def test_a_missing_result_is_listed_for_every_kind():
    f = facts(tile=None, array=None, tests=None, figures={}, charref=None, powercheck=None)
    f["blocks"]["b"]["result"] = None
    f["lib"]["liberty_slow"] = []
    f["lib"]["stale"] = None
    f["bench"]["results"] = {}
    del f["cells"]["ufa_fa_x_2"]
    f["cells"]["ufa_fa_x_1"]["steps"].pop("drc")
    for kind in ITEMS:
        if kind == "rejected":
            continue
        rows = unmet.unmet([ITEMS[kind]], f)
        assert rows, f"{kind}: a missing result was not listed"
        assert rows[0][1], kind


def test_figure_just_inside_passes_and_just_past_is_listed():
    item = ITEMS["figure"]
    assert verdict(item, facts(figures={"cpu": 100.0}))
    assert verdict(item, facts(figures={"cpu": 99.9}))
    rows = unmet.unmet([item], facts(figures={"cpu": 100.1}))
    assert rows and "100.1" in rows[0][1] and "<= 100" in rows[0][1]
    timed = ITEMS["timed"]
    assert verdict(timed, facts(figures={"wall": (3600.0, 2)}))
    assert not verdict(timed, facts(figures={"wall": (3600.5, 2)}))
    # measured on other cores than the target's: not a measurement of the target
    rows = unmet.unmet([timed], facts(figures={"wall": (1000.0, 8)}))
    assert rows and "8 cores" in rows[0][1]
    # a figure summed over cells of which only some ran on today's code is not the figure, even
    # when the part is under the limit; the list says how many ran and what they took
    rows = unmet.unmet([item], facts(figures={"cpu_partial": (40.0, 7, 18)}))
    assert rows and "7 of 18 cells" in rows[0][1] and "40 " in rows[0][1]


STAGES = ("fig.stage_setup", "fig.stage_cells", "fig.stage_power", "fig.stage_blocks", "fig.tests_time")


def _stage_rows() -> list[dict]:
    rows = [it for it in unmet.load_brief() if it["id"] in STAGES]
    assert sorted(it["id"] for it in rows) == sorted(STAGES)
    return rows


def test_each_stage_budget_just_inside_passes_and_just_past_is_listed():
    """Read from a stage-times file as make test and .ci/run write it: every stage at its
    budget passes; one stage 1 s past (each in turn, the others inside) is the only row."""
    rows = _stage_rows()
    budget = {it["figure"]: it["max"] for it in rows}
    at = {"setup": budget["stage_setup_seconds"], "cells": budget["stage_cells_seconds"],
          "power": budget["stage_power_seconds"],
          "block a": budget["stage_blocks_seconds"] - 100, "block b": 100,
          "tests": budget["tests_seconds"]}
    assert unmet.unmet(rows, facts(figures=unmet.stage_figures(at, 2))) == []
    for stage in at:
        past = dict(at, **{stage: at[stage] + 1})
        listed = unmet.unmet(rows, facts(figures=unmet.stage_figures(past, 2)))
        want = "fig.stage_blocks" if stage.startswith("block") else \
            {"setup": "fig.stage_setup", "cells": "fig.stage_cells", "power": "fig.stage_power",
             "tests": "fig.tests_time"}[stage]
        assert [it["id"] for it, _ in listed] == [want], (stage, listed)


def test_stage_budgets_need_their_stage_and_two_cores():
    rows = _stage_rows()
    missing = unmet.unmet(rows, facts(figures=unmet.stage_figures({"setup": 1}, 2)))
    assert sorted(it["id"] for it, _ in missing) == sorted(set(STAGES) - {"fig.stage_setup"})
    eight = unmet.unmet(rows, facts(figures=unmet.stage_figures(
        {"setup": 1, "cells": 1, "power": 1, "block a": 1, "tests": 1}, 8)))
    assert len(eight) == len(STAGES) and all("8 cores" in m for _, m in eight)


def test_count_items_just_short_are_listed():
    f = facts()
    f["cells"]["ufa_fa_x_2"]["admitted"] = False
    f["cells"]["ufa_fa_x_2"]["refused"] = ["drc: 1 errors (M1.b 1)"]
    rows = unmet.unmet([ITEMS["cell"]], f)
    assert rows and "ufa_fa_x_2 refused: drc" in rows[0][1]
    # a drive 1 refused for anything but function or swing is not a rejected topology
    f = facts()
    f["cells"]["ufa_fa_bad_1"]["refused"] = ["sim: fails typ function", "lvs: mismatch (x)"]
    assert not verdict(ITEMS["rejected"], f)
    # one view missing for one cell, and one present for a cell not admitted
    f = facts()
    f["lib"]["liberty_slow"] = ["ufa_fa_x_1"]
    assert "missing for ufa_fa_x_2" in unmet.unmet([ITEMS["views"]], f)[0][1]
    f["lib"]["liberty_slow"] = ["ufa_fa_x_1", "ufa_fa_x_2", "ufa_fa_bad_1"]
    assert "not admitted: ufa_fa_bad_1" in unmet.unmet([ITEMS["views"]], f)[0][1]
    # one cell with one DRC error; one cell's step out of date
    f = facts()
    f["cells"]["ufa_fa_x_2"]["steps"]["drc"]["data"]["errors"] = 1
    assert "ufa_fa_x_2 (1 errors)" in unmet.unmet([ITEMS["every_cell"]], f)[0][1]
    f = facts()
    f["cells"]["ufa_fa_x_1"]["steps"]["drc"]["current"] = False
    assert "out of date" in unmet.unmet([ITEMS["every_cell"]], f)[0][1]
    # a block that signs off but leaves one admitted cell unused; one with a failure
    f = facts()
    f["blocks"]["b"]["result"]["ours"] = ["ufa_fa_x_1"]
    assert "does not use ufa_fa_x_2" in unmet.unmet([ITEMS["block"]], f)[0][1]
    f = facts()
    f["blocks"]["b"]["result"]["failures"] = ["setup slack -0.001 ns at slow"]
    assert not verdict(ITEMS["block"], f)
    f = facts()
    f["blocks"]["b"]["current"] = False
    assert not verdict(ITEMS["block"], f)
    assert verdict(ITEMS["block"], facts())
    for k in ("flow", "drc", "lvs", "bounds", "sta", "sim"):   # one sign-off result missing, the rest there
        f = facts()
        del f["blocks"]["b"]["result"][k]
        assert unmet.unmet([ITEMS["block"]], f)[0][1] == f"no {k} result", k
    # one test case failed; a parametrised test that ran for one library cell of two
    f = facts()
    f["tests"]["tests/t.py::test_a"] = "failed"
    assert not verdict(ITEMS["tests"], f)
    f = facts()
    f["tests"]["tests/t.py::test_p[ufa_fa_x_2]"] = "skipped"
    assert "1 of 2 library cells" in unmet.unmet([ITEMS["per_cell"]], f)[0][1]
    # the tile one DRC error past clean; the array one error past clean
    f = facts(tile=dict(facts()["tile"], drc_errors=1))
    assert not verdict(ITEMS["tile"], f)
    f = facts(array=dict(facts()["array"], errors=1))
    assert not verdict(ITEMS["array"], f)


def test_brief_names_every_deliverable_and_every_judge_exists():
    items = unmet.load_brief()
    ids = {it["id"] for it in items}
    for t in ("cmos28", "serf", "n14t", "16t", "mb12t", "26t", "ss16t", "xor6t", "xnor", "maj3", "cmp42"):
        assert f"cell.{t}" in ids
    for must in ("block.rca8", "block.mul8", "block.allcells", "tile.drc", "ci.time", "ci.array",
                 "ci.views_regenerated", "ci.resim", "ci.kitxor", "fault.spacing", "fault.contact",
                 "fault.swap", "fault.lef_pin", "fault.liberty_delay", "fault.lvs_size",
                 "fault.lvs_ports", "fig.lib_cpu"):
        assert must in ids, must
    ci = next(it for it in items if it["id"] == "ci.time")
    assert ci["max"] == 3600 and ci["cores"] == 2


def test_a_garbled_brief_or_stage_file_fails(tmp_path):
    bad = tmp_path / "brief.yaml"
    bad.write_text("items:\n  - {id: x, what: y, judge: nosuchjudge}\n")
    with pytest.raises(unmet.BriefError, match="no judge 'nosuchjudge'"):
        unmet.load_brief(bad)
    bad.write_text("items: [\n")
    with pytest.raises(unmet.BriefError, match="cannot read"):
        unmet.load_brief(bad)
    with pytest.raises(unmet.BriefError, match="is missing"):
        unmet.load_brief(tmp_path / "none.yaml")
    times = tmp_path / "stage_times.txt"
    times.write_text("cells 12\ntests twelve\n")
    with pytest.raises(unmet.BriefError, match="tests twelve"):
        unmet.read_stage_times(times)
    j = tmp_path / "junit.xml"
    j.write_text('<testsuites><testsuite><testcase classname="tests.test_a" name="test_x[c1]"/>'
                 '<testcase classname="tests.test_a" name="test_y"><failure/></testcase>'
                 '<testcase classname="tests.test_a" name="test_z"><skipped/></testcase>'
                 '</testsuite></testsuites>')
    assert unmet.read_junit(j) == {"tests/test_a.py::test_x[c1]": "passed",
                                   "tests/test_a.py::test_y": "failed",
                                   "tests/test_a.py::test_z": "skipped"}
    assert unmet.read_junit(tmp_path / "none.xml") is None
    j.write_text('<testsuites><testsuite><testcase classname="tests.test_a" name="test_x[c1]"')
    with pytest.raises(unmet.BriefError, match="cannot read the test results"):
        unmet.read_junit(j)


def test_a_cpu_figure_needs_every_step_of_this_build():
    st = {"status": "ok", "current": True, "cpu": 2.5}
    assert unmet.cpu_total([st, dict(st, cpu=1.5)]) == 4.0
    for bad in (None, dict(st, current=False), dict(st, status="fail"), dict(st, cpu=None)):
        assert unmet.cpu_total([st, bad]) is None, bad
        assert unmet.cpu_total([bad, st]) is None, bad
    assert unmet.cpu_total([]) is None


def test_release_is_refused_while_the_list_holds_a_row(tmp_path):
    """`make release` runs `ufabench unmet --release`: exit 1 and one line saying why while
    one item is not met (here a figure no build measures); exit 0 on a list with no row."""
    env = dict(os.environ, PDK="ihp-sg13g2")
    brief = tmp_path / "brief.yaml"
    brief.write_text("items:\n  - {id: fig.none, what: a figure, judge: figure, figure: nothing, max: 1}\n")
    cmd = [str(ROOT / ".venv" / "bin" / "python"), "-m", "ufabench", "unmet", "--release", "--brief", str(brief)]
    p = run_tool(cmd, cwd=ROOT, env=env)
    assert p.returncode == 1, p.stdout + p.stderr
    assert "release refused: 1 items" in p.stderr and "fig.none: a figure: not measured" in p.stdout
    brief.write_text("items: []\n")
    p = run_tool(cmd, cwd=ROOT, env=env)
    assert p.returncode == 0 and "not met: 0 of 0" in p.stdout, p.stdout + p.stderr


# ------------------------------------------------------------------ CI plumbing

def _stub(folder: Path, name: str, body: str = "exit 0") -> None:
    f = folder / name
    f.write_text(f"#!/bin/sh\n{body}\n")
    f.chmod(0o755)


def test_setup_installs_a_missing_debian_tool_and_names_one_debian_lacks(tmp_path):
    stubs = tmp_path / "bin"
    stubs.mkdir()
    for t in ("magic", "iverilog", "vvp", "netgen", "klayout", "yosys", "openroad", "sta", "py3", "kitpy"):
        _stub(stubs, t)
    log = tmp_path / "apt.log"
    # apt-get "installs" ngspice by adding it to the PATH
    _stub(stubs, "apt-get", f'echo "$@" >> {log}\n'
                            f'case "$*" in *ngspice*) printf "#!/bin/sh\\nexit 0\\n" > {stubs}/ngspice; '
                            f'chmod 755 {stubs}/ngspice;; esac')
    env = {"PATH": f"{stubs}:/usr/bin:/bin", "PYTHON_EXE": str(stubs / "kitpy")}
    script = str(ROOT / "scripts" / "setup-tools.sh")
    p = run_tool(["/bin/sh", script, "py3"], env=env)
    assert p.returncode == 0, p.stdout + p.stderr
    assert "install -y -qq ngspice" in log.read_text()
    (stubs / "openroad").unlink()
    p = run_tool(["/bin/sh", script, "py3"], env=env)
    assert p.returncode == 2 and "openroad" in p.stdout
    _stub(stubs, "openroad")
    _stub(stubs, "kitpy", "exit 1")               # the kit's Python without klayout
    p = run_tool(["/bin/sh", script, "py3"], env=env)
    assert p.returncode == 2 and "kit's Python" in p.stdout


def test_ci_fails_on_a_changed_checkout(tmp_path):
    env = dict(os.environ, GIT_AUTHOR_NAME="t", GIT_AUTHOR_EMAIL="t@t", GIT_COMMITTER_NAME="t",
               GIT_COMMITTER_EMAIL="t@t", HOME=str(tmp_path))
    def git(*a):
        run_tool(["git", *a], cwd=tmp_path, env=env, check=True)
    git("init", "-q")
    (tmp_path / "report.md").write_text("committed\n")
    git("add", "report.md")
    git("commit", "-q", "-m", "c")
    script = str(ROOT / "scripts" / "check-clean.sh")
    run = lambda: run_tool(["/bin/sh", script], cwd=tmp_path, env=env)
    assert run().returncode == 0
    (tmp_path / "report.md").write_text("rewritten by a test\n")
    p = run()
    assert p.returncode == 1 and "report.md" in p.stdout
    git("checkout", "report.md")
    (tmp_path / "left.txt").write_text("x")
    assert run().returncode == 1


def test_ci_sets_the_kit_before_it_calls_the_project_outside_make():
    """The machine's default PDK names another kit: .ci/run's own call of the one list
    (outside make, which sets PDK itself) stopped at the kit check until .ci/run set it."""
    lines = (ROOT / ".ci" / "run").read_text().splitlines()
    kit = [i for i, l in enumerate(lines) if l.strip() == "export PDK=ihp-sg13g2"]
    calls = [i for i, l in enumerate(lines) if "-m ufabench" in l]
    assert kit and calls and kit[0] < min(calls), (kit, calls)


@pytest.mark.parametrize("kind, limit, past", [("delay_pct", 1.6, 1.601), ("transition_pct", 0.6, 0.601),
                                               ("energy_fJ", 0.5, 0.501)])
def test_char_accuracy_at_each_limit_and_just_past_alone(kind, limit, past):
    """Each error kind exactly at its limit passes; just past fails while the other two stay
    at theirs, and the row names that kind and its point."""
    item = ITEMS["char_accuracy"]
    f = facts()
    f["charref"]["worst"][kind] = {"value": limit, "point": "p"}
    assert verdict(item, f)
    f["charref"]["worst"][kind] = {"value": past, "point": "ufa_x typ A slew 6 load 0"}
    rows = unmet.unmet([item], f)
    assert rows and kind.split("_")[0] in rows[0][1] and "ufa_x typ A" in rows[0][1], rows
    for other in set(f["charref"]["worst"]) - {kind}:
        assert other.split("_")[0] not in rows[0][1]


def test_char_accuracy_needs_every_reference_and_todays_code():
    item = ITEMS["char_accuracy"]
    f = facts()
    f["charref"]["unfinished"] = ["ufa_x slow X1 slew 0 load 0: ngspice stopped"]
    rows = unmet.unmet([item], f)
    assert rows and "1 of 120 references did not finish" in rows[0][1]
    f = facts()
    f["charref"]["current"] = False
    assert "other characteriser code" in unmet.unmet([item], f)[0][1]


def test_the_power_check_needs_todays_run_over_every_cell_and_corner():
    item = ITEMS["power_check"]
    f = facts()
    f["powercheck"]["current"] = False
    assert "other Liberty files" in unmet.unmet([item], f)[0][1]
    f = facts()
    del f["powercheck"]["result"]["cells"]["ufa_fa_x_2"]["slow"]
    assert unmet.unmet([item], f)[0][1] == "ufa_fa_x_2 slow: not checked"
    f = facts()
    f["powercheck"]["result"]["cells"]["ufa_fa_x_1"]["fast"] = {"error": "ufa_fa_x_1: power-check: not settled"}
    assert "ufa_fa_x_1 fast: could not be checked: ufa_fa_x_1: power-check: not settled" == unmet.unmet([item], f)[0][1]


@pytest.mark.parametrize("cell, corner", [("ufa_fa_x_1", "typ"), ("ufa_fa_x_2", "fast")])
def test_one_power_entry_off_in_one_cell_corner_is_the_one_named(cell, corner):
    """Every cell at every corner within the limit but one entry of one cell-corner: the list
    names that cell, corner, arc and point with both figures, and nothing else."""
    item = ITEMS["power_check"]
    f = facts()
    bad = dict(POWER_ROW, ok=False, table_fJ=10.0, diff_fJ=-10.5)
    f["powercheck"]["result"]["cells"][cell][corner]["rows"].append(bad)
    rows = unmet.unmet([item], f)
    assert len(rows) == 1
    text = rows[0][1]
    assert text.startswith(f"{cell} {corner}: 1 of 2 entries off") and ";" not in text
    assert "A rise -> S when B, slew 0, load 6" in text and "table 10.000 fJ, independent 20.500 fJ" in text

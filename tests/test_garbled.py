"""Every sign-off verdict (DRC, LVS, pin access, extraction, simulation) fails when its input
is removed or garbled, when the tool crashes and when it times out: never a pass, a zero or a
silent skip.

Each verdict is replayed from its real run in this build (the step folder of REPLAYED): a
stand-in for the tool prints that run's log and puts that run's output files in its working
folder. The replay as it ran gives the step's own verdict (the case just inside); each damage
is made to a copy of the replayed files and must end in a StepError naming the cell and the
step, or, for the access judge, in a named miss. A crash is the stand-in killing itself with
SIGSEGV after its output; a timeout is the stand-in sleeping while the tool's time-out is cut
to 1 s for the test."""
from __future__ import annotations

import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ufabench import access, magic, paths, signoff, sim, verilog
from ufabench.cell import load
from ufabench.flow import read_status
from ufabench.run import StepError

REPLAYED = "ufa_xor2_6t_1"
ENDS = {"ran": "exit 0", "crash": "kill -SEGV $$", "hang": "exec sleep 60"}


def stand_in(tmp_path: Path, stdout: str, files: dict[str, str], end: str = "exit 0") -> str:
    """A tool that prints `stdout`, writes `files` into its working folder, then ends as told."""
    d = tmp_path / "replay"
    shutil.rmtree(d, ignore_errors=True)
    (d / "files").mkdir(parents=True)
    (d / "stdout").write_text(stdout)
    for name, text in files.items():
        (d / "files" / name).write_text(text)
    script = d / "tool"
    script.write_text(f"#!/bin/sh\ncp -R {d / 'files'}/. .\ncat {d / 'stdout'}\n{end}\n")
    script.chmod(0o755)
    return str(script)


REAL_TOOL = paths.tool


def stand_in_for(monkeypatch, tmp_path: Path, name: str, stdout: str, files: dict[str, str], end: str) -> None:
    """The stand-in takes the place of tool `name` (other tools stay); for a stand-in that
    hangs, every tool's time-out is cut to 1 s (subprocess.run is what run.tool calls)."""
    script = stand_in(tmp_path, stdout, files, ENDS[end])
    if name == "kit python":
        monkeypatch.setattr(paths, "kit_python", lambda: script)
    else:
        monkeypatch.setattr(paths, "tool", lambda t: script if t == name else REAL_TOOL(t))
    if end == "hang":
        real = subprocess.run
        monkeypatch.setattr(subprocess, "run", lambda *a, **k: real(*a, **{**k, "timeout": 1}))


def _replay(step: str) -> Path:
    st = read_status(REPLAYED, step)
    assert st["status"] == "ok", st
    return paths.cell_build(REPLAYED) / step


def _cut(text: str, needle: str) -> str:
    """`text` without every line holding `needle` (which must be there)."""
    assert needle in text, needle
    return "\n".join(l for l in text.splitlines() if needle not in l) + "\n"


def _fails(fn, step: str):
    with pytest.raises(StepError) as e:
        fn()
    assert e.value.cell == REPLAYED and e.value.step == step, str(e.value)
    assert "\n" not in e.value.msg and e.value.msg
    return e.value


# --- DRC: run_drc.py's log and report databases ---------------------------------------------

DRC = {
    "as it ran": lambda log, dbs: (log, dbs, "ran"),
    "report database removed": lambda log, dbs: (log, {}, "ran"),
    "report database cut short": lambda log, dbs: (log, {k: v[:len(v) // 2] for k, v in dbs.items()}, "ran"),
    "report database of another tool": lambda log, dbs: (log, {k: "<rdb/>\n" for k in dbs}, "ran"),
    "an item naming no rule": lambda log, dbs: (log, {k: v.replace(
        "<items>", "<items><item><category></category></item>", 1) for k, v in dbs.items()}, "ran"),
    "finish line removed": lambda log, dbs: (_cut(log, signoff.DRC_FINISHED), dbs, "ran"),
    "verdict line removed": lambda log, dbs: (_cut(log, signoff.DRC_PASSED), dbs, "ran"),
    "crashed after its output": lambda log, dbs: (log, dbs, "crash"),
    "timed out": lambda log, dbs: (log, dbs, "hang"),
}


@pytest.mark.parametrize("damage", DRC)
def test_the_drc_verdict_fails_on_a_removed_or_garbled_input(built, tmp_path, monkeypatch, damage):
    d = _replay("drc")
    dbs = {f.name: f.read_text() for f in d.glob("*.lyrdb")}
    assert dbs and all("<items>" in v for v in dbs.values())
    log, files, end = DRC[damage]((d / "run_drc.log").read_text(), dbs)
    stand_in_for(monkeypatch, tmp_path, "kit python", log, files, end)
    run = lambda: signoff.drc(tmp_path / f"{REPLAYED}.gds", REPLAYED, tmp_path / "drc", REPLAYED)  # noqa: E731
    if damage == "as it ran":
        assert run() == {} and read_status(REPLAYED, "drc")["data"]["errors"] == 0
    else:
        _fails(run, "drc")


def test_the_drc_verdict_fails_on_a_missing_layout(tmp_path):
    _fails(lambda: signoff.drc(tmp_path / "none.gds", REPLAYED, tmp_path / "drc", REPLAYED), "drc")


# --- LVS: run_lvs.py's log, its layout log and its report database --------------------------

MISMATCH = "Comparison mode: FAIL (netlists do not match)."
PASS = "Comparison mode: PASS (netlists match)."


def _lvs_files(d: Path) -> tuple[str, dict[str, str]]:
    return (d / "run_lvs.log").read_text(), {f"{REPLAYED}.log": (d / f"{REPLAYED}.log").read_text(),
                                              f"{REPLAYED}.lvsdb": (d / f"{REPLAYED}.lvsdb").read_text()}


def _no(files: dict, suffix: str) -> dict:
    return {k: v for k, v in files.items() if not k.endswith(suffix)}


def _with(files: dict, suffix: str, fn) -> dict:
    return {k: fn(v) if k.endswith(suffix) else v for k, v in files.items()}


LVS = {
    "as it ran": lambda out, f, bad: (out, f, "ran"),
    "result line removed": lambda out, f, bad: (_cut(out, "Comparison mode"), f, "ran"),
    "result line saying neither PASS nor FAIL": lambda out, f, bad: (out.replace(
        PASS, "Comparison mode: completed (no explicit PASS/FAIL signature found)."), f, "ran"),
    "a PASS and a FAIL line": lambda out, f, bad: (out + f"| Outcome | {MISMATCH} |\n", f, "ran"),
    "report database removed": lambda out, f, bad: (out, _no(f, ".lvsdb"), "ran"),
    "report database cut short": lambda out, f, bad: (out, _with(f, ".lvsdb", lambda v: v[:len(v) * 9 // 10]), "ran"),
    "report database of a mismatching run": lambda out, f, bad: (out, _with(f, ".lvsdb", lambda v: bad), "ran"),
    "layout log removed": lambda out, f, bad: (out, _no(f, ".log"), "ran"),
    "strict port mode not in the layout log": lambda out, f, bad: (out, _with(
        f, ".log", lambda v: _cut(v, signoff.LVS_STRICT)), "ran"),
    "crashed after its output": lambda out, f, bad: (out, f, "crash"),
    "timed out": lambda out, f, bad: (out, f, "hang"),
}


@pytest.fixture(scope="module")
def mismatching_lvsdb(built, tmp_path_factory) -> str:
    """The report database of a real LVS run that fails: the replayed cell against its CDL
    with one device's W 0.01 nm wider."""
    cell = load(REPLAYED)
    text = re.sub(r"(?m)^(M\S+ .*\bw=)([\d.]+)n", lambda m: f"{m.group(1)}{float(m.group(2)) + 0.01:.2f}n",
                  cell.cdl_path.read_text(), count=1)
    assert text != cell.cdl_path.read_text()
    d = tmp_path_factory.mktemp("lvs_mismatch")
    ok, line = signoff.cell_lvs(paths.cell_build(REPLAYED) / "layout" / f"{REPLAYED}.gds", text, REPLAYED,
                                cell.pins + ["VDD", "VSS"], d, REPLAYED, "fault")
    assert not ok and line == MISMATCH
    db = (d / f"{REPLAYED}.lvsdb").read_text()
    assert signoff.lvsdb_verdict(d / f"{REPLAYED}.lvsdb") == "mismatch"
    return db


@pytest.mark.parametrize("damage", LVS)
def test_the_lvs_verdict_fails_on_a_removed_or_garbled_input(built, mismatching_lvsdb, tmp_path, monkeypatch, damage):
    out, files = _lvs_files(_replay("lvs"))
    assert PASS in out
    out, files, end = LVS[damage](out, files, mismatching_lvsdb)
    stand_in_for(monkeypatch, tmp_path, "kit python", out, files, end)
    run = lambda: signoff.lvs(tmp_path / f"{REPLAYED}.gds", tmp_path / "x.cdl", REPLAYED, tmp_path / "lvs",  # noqa: E731
                              REPLAYED)
    if damage == "as it ran":
        assert run() == (True, PASS) and read_status(REPLAYED, "lvs")["data"]["match"] is True
    else:
        _fails(run, "lvs")


def test_the_lvs_verdict_fails_on_a_missing_layout_or_schematic(built, tmp_path):
    gds = paths.cell_build(REPLAYED) / "layout" / f"{REPLAYED}.gds"
    cdl = paths.CELLS_DIR / REPLAYED / f"{REPLAYED}.cdl"
    _fails(lambda: signoff.lvs(tmp_path / "none.gds", cdl, REPLAYED, tmp_path / "a", REPLAYED), "lvs")
    _fails(lambda: signoff.lvs(gds, tmp_path / "none.cdl", REPLAYED, tmp_path / "b", REPLAYED), "lvs")


# --- pin access: OpenROAD's log and the access points it wrote ------------------------------

def _rows(text: str, fn) -> str:
    rows = json.loads(text)
    fn(rows)
    return json.dumps(rows)


def _zero_pin(rows):
    rows[3]["access_points"]["B"] = 0


ACCESS = {
    "as it ran": lambda log, res: (log, {"access.json": res}, "ran"),
    "end marker removed": lambda log, res: (_cut(log, "UFA-ACCESS-DONE"), {"access.json": res}, "ran"),
    "access points removed": lambda log, res: (log, {}, "ran"),
    "access points cut short": lambda log, res: (log, {"access.json": res[:len(res) // 2]}, "ran"),
    "a placement dropped": lambda log, res: (log, {"access.json": _rows(res, lambda r: r.pop(5))}, "ran"),
    "a placement's points unreadable": lambda log, res: (log, {"access.json": _rows(
        res, lambda r: r[2].update(access_points=[1, 2]))}, "ran"),
    "a pin with no access point and no router line": lambda log, res: (log, {"access.json": _rows(res, _zero_pin)},
                                                                      "ran"),
    "crashed after its output": lambda log, res: (log, {"access.json": res}, "crash"),
    "timed out": lambda log, res: (log, {"access.json": res}, "hang"),
}


@pytest.mark.parametrize("damage", ACCESS)
def test_the_access_verdict_fails_on_a_removed_or_garbled_input(built, tmp_path, monkeypatch, damage):
    d = _replay("access")
    log, files, end = ACCESS[damage]((d / "openroad_access.log").read_text(), (d / "access.json").read_text())
    stand_in_for(monkeypatch, tmp_path, "openroad", log, files, end)
    width = read_status(REPLAYED, "layout")["data"]["width_um"]
    pins = load(REPLAYED).pins

    def verdict():
        r = access.run(REPLAYED, paths.cell_build(REPLAYED) / "layout" / f"{REPLAYED}.lef", width, pins,
                       tmp_path / "access")
        return access.judge(r["placements"]), r
    if damage == "as it ran":
        misses, r = verdict()
        assert misses == [] and len(r["placements"]) == len(access.placements())
    elif damage.startswith("a pin with no access point"):
        misses, _ = verdict()
        assert misses and misses[0].startswith("pin B: no access point at "), misses
    else:
        _fails(verdict, "access")


# --- extraction: Magic's log and the netlist it wrote ---------------------------------------

def _edit_line(text: str, which: int | str, fn) -> str:
    """`text` with one line replaced by fn(line): line number `which` (from 0), or the first
    line starting with `which`."""
    lines = text.splitlines()
    k = which if isinstance(which, int) else next(i for i, l in enumerate(lines) if l.startswith(which))
    lines[k] = fn(lines[k])
    return "\n".join(lines) + "\n"


SPICE = f"{REPLAYED}.spice"
EXTRACT = {
    "as it ran": lambda log, sp: (log, {SPICE: sp}, "ran"),
    "end marker removed": lambda log, sp: (_cut(log, "UFA-MAGIC-DONE"), {SPICE: sp}, "ran"),
    "netlist removed": lambda log, sp: (log, {}, "ran"),
    "a capacitor without its value": lambda log, sp: (log, {SPICE: _edit_line(sp, "C1 ", lambda l: "C1 A B")}, "ran"),
    "a capacitance that is no number": lambda log, sp: (log, {SPICE: _edit_line(sp, "C1 ", lambda l: "C1 A B 0.2x6f")}, "ran"),
    "a card of no known kind": lambda log, sp: (log, {SPICE: _edit_line(sp, "C1 ", lambda l: "Q1 A B X npn")}, "ran"),
    "a device of another model": lambda log, sp: (log, {SPICE: re.sub(r"sg13_lv_nmos", "nfet", sp, count=1)}, "ran"),
    ".ends removed": lambda log, sp: (log, {SPICE: _cut(sp, ".ends")}, "ran"),
    "crashed after its output": lambda log, sp: (log, {SPICE: sp}, "crash"),
    "timed out": lambda log, sp: (log, {SPICE: sp}, "hang"),
}


@pytest.mark.parametrize("damage", EXTRACT)
def test_the_extraction_verdict_fails_on_a_removed_or_garbled_input(built, tmp_path, monkeypatch,
                                                                    damage):
    d = _replay("extract")
    log, files, end = EXTRACT[damage]((d / "magic_extract.log").read_text(), (d / SPICE).read_text())
    stand_in_for(monkeypatch, tmp_path, "magic", log, files, end)
    cell = load(REPLAYED)
    (tmp_path / "extract").mkdir()              # the step's folder, as the flow gives it
    run = lambda: magic.extract(cell, paths.cell_build(REPLAYED) / "layout" / f"{REPLAYED}.mag",  # noqa: E731
                                tmp_path / "extract")
    if damage == "as it ran":
        got = magic.read_extracted(run().read_text(), REPLAYED)
        assert len(got["devices"]) == cell.transistors == read_status(REPLAYED, "extract")["data"]["devices"]
    else:
        _fails(run, "extract")


def test_the_extraction_verdict_fails_on_a_missing_layout(tmp_path):
    (tmp_path / "extract").mkdir()
    _fails(lambda: magic.extract(load(REPLAYED), tmp_path / "none.mag", tmp_path / "extract"), "extract")


# --- simulation: ngspice's log and the waveforms it wrote -----------------------------------

DAT = "walk_typ.dat"


SIM = {
    "as it ran": lambda log, dat: (log, {DAT: dat}, "ran"),
    "end marker removed": lambda log, dat: (_cut(log, "UFA-SIM-DONE"), {DAT: dat}, "ran"),
    "waveforms removed": lambda log, dat: (log, {}, "ran"),
    "a value that is no number": lambda log, dat: (log, {DAT: _edit_line(dat, 40, lambda l: l.replace("e", "x", 1))},
                                                   "ran"),
    "a row short of a column": lambda log, dat: (log, {DAT: _edit_line(dat, 40, lambda l: l.rsplit(None, 1)[0])}, "ran"),
    "a value that is not finite": lambda log, dat: (log, {DAT: _edit_line(
        dat, 40, lambda l: " ".join(l.split()[:2] + ["nan"] + l.split()[3:]))}, "ran"),
    "waveforms ending early": lambda log, dat: (log, {DAT: "\n".join(dat.splitlines()[:-20]) + "\n"}, "ran"),
    "crashed after its output": lambda log, dat: (log, {DAT: dat}, "crash"),
    "timed out": lambda log, dat: (log, {DAT: dat}, "hang"),
}


@pytest.mark.parametrize("damage", SIM)
def test_the_simulation_verdict_fails_on_a_removed_or_garbled_input(built, tmp_path, monkeypatch,
                                                                    damage):
    d = _replay("sim")
    log, files, end = SIM[damage]((d / "walk_typ.log").read_text(), (d / DAT).read_text())
    cell = load(REPLAYED)
    table = verilog.truth_table(cell, tmp_path / "truth")
    stand_in_for(monkeypatch, tmp_path, "ngspice", log, files, end)
    net = paths.cell_build(REPLAYED) / "extract" / f"{REPLAYED}.spice"
    run = lambda: sim.run_walk(cell, net, sim.CORNERS["typ"], table, tmp_path / "sim")  # noqa: E731
    if damage == "as it ran":
        r = run()
        assert r["function"] and r["swing"]
        assert r["worst_high_mV"] == read_status(REPLAYED, "sim")["data"]["corners"]["typ"]["worst_high_mV"]
    else:
        _fails(run, "sim")


def test_the_simulation_verdict_fails_on_a_missing_netlist(built, tmp_path):
    cell = load(REPLAYED)
    table = verilog.truth_table(cell, tmp_path / "truth")
    _fails(lambda: sim.run_walk(cell, tmp_path / "none.spice", sim.CORNERS["typ"], table, tmp_path / "sim"), "sim")

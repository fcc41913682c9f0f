"""Planted faults that sign-off must catch, and bad input that must fail cleanly."""
from __future__ import annotations

import dataclasses
import re
import shutil
from pathlib import Path

import klayout.db as kdb
import pytest

from ufabench import cdl, flow, paths, signoff
from ufabench.cell import POWER, load
from ufabench.flow import read_status
from ufabench.run import StepError

from .plant import metal1_spacing_cut, remove_lone_poly_contact

VICTIM = "ufa_fa_ss16t_1"


def _layout(cell):
    ly = kdb.Layout()
    ly.read(str(paths.cell_build(cell) / "layout" / f"{cell}.gds"))
    return ly, ly.cell(cell)


def step_lvs(cell: str, run_dir: Path, gds: Path | None = None, cdl_text: str | None = None) -> tuple[bool, str]:
    """The lvs step's comparison: the kit's LVS of a layout (the built one unless given)
    against the cell's CDL (the hand-written one unless given) called by position in the
    declared pin order."""
    c = load(cell)
    return signoff.cell_lvs(gds or paths.cell_build(cell) / "layout" / f"{cell}.gds",
                            c.cdl_path.read_text() if cdl_text is None else cdl_text, cell,
                            c.pins + list(POWER), run_dir, cell, "fault")


def test_drc_catches_a_metal1_spacing_cut_below_the_rule(built, tmp_path):
    """Grow one Metal1 shape toward its neighbour until only 0.10 um is left (rule 0.18)."""
    ly, top = _layout(VICTIM)
    metal1_spacing_cut(ly, top)
    bad = tmp_path / f"{VICTIM}_m1cut.gds"
    ly.write(str(bad))
    counts = signoff.drc(bad, VICTIM, tmp_path / "drc", VICTIM, "fault")
    assert counts["M1.b"] >= 1, dict(counts)


def test_lvs_catches_the_only_contact_of_a_node_removed(built, tmp_path):
    """Delete a poly contact that is the only one on its GatPoly island."""
    ly, top = _layout(VICTIM)
    remove_lone_poly_contact(ly, top)
    bad = tmp_path / f"{VICTIM}_nocont.gds"
    ly.write(str(bad))
    ok, line = step_lvs(VICTIM, tmp_path / "lvs", gds=bad)
    assert not ok, line
    # and the untouched layout matched in this build's lvs step, so the mismatch is the planted fault
    _unchanged_copy_passed(VICTIM)


def test_broken_cdl_fails_only_its_cell_and_keeps_what_was_built(sandbox, capsys):
    good = sandbox("ufa_inv_demo_1")
    shutil.copytree(good, good.parent / "ufa_inv_demo_2")
    second = good.parent / "ufa_inv_demo_2"
    for f in second.iterdir():
        f.rename(f.with_name(f.name.replace("demo_1", "demo_2")))
    cdl = second / "ufa_inv_demo_2.cdl"
    cdl.write_text(cdl.read_text().replace("demo_1", "demo_2"))
    # the steps that read the CDL (layout, LVS, simulation) and what they need
    steps = flow.order(["lvs", "sim"])
    res = flow.run(["ufa_inv_demo_1", "ufa_inv_demo_2"], ["lvs", "sim"], njobs=2)
    for c in res:
        assert all(st["status"] == "ok" for st in res[c].values()), res[c]
    gds = paths.cell_build("ufa_inv_demo_2") / "layout" / "ufa_inv_demo_2.gds"
    before = gds.read_bytes()
    # now break the second cell's schematic
    cdl.write_text(cdl.read_text().replace("w=740.00n", "w=74O.00n"))
    res = flow.run(["ufa_inv_demo_1", "ufa_inv_demo_2"], ["lvs", "sim"], njobs=1)
    out = capsys.readouterr().out
    assert all(st["status"] == "ok" for st in res["ufa_inv_demo_1"].values())
    bad = res["ufa_inv_demo_2"]
    assert all(bad[s]["status"] == "fail" for s in steps)
    line = [l for l in out.splitlines() if "FAIL ufa_inv_demo_2" in l]
    assert len(line) == 1 and "ufa_inv_demo_2.cdl:4" in line[0] and "74O.00n" in line[0]
    assert gds.read_bytes() == before, "the earlier good layout was lost"


def test_failed_step_leaves_no_view_that_looks_valid(sandbox):
    """A failing tool run keeps the previous result and shows the failure beside it."""
    sandbox("ufa_inv_demo_1")
    res = flow.run(["ufa_inv_demo_1"], ["layout"], njobs=1)
    assert res["ufa_inv_demo_1"]["layout"]["status"] == "ok"
    lay = paths.cell_build("ufa_inv_demo_1") / "layout"
    old = (lay / "ufa_inv_demo_1.lef").read_text()
    # a cell.yaml change that makes the generator's pin check fail: X becomes an input
    spec = paths.CELLS_DIR / "ufa_inv_demo_1" / "cell.yaml"
    spec.write_text(spec.read_text().replace("outputs: [X]", "outputs: [Y]").replace("X: ~A", "Y: ~A"))
    res = flow.run(["ufa_inv_demo_1"], ["layout"], njobs=1)
    st = res["ufa_inv_demo_1"]["layout"]
    assert st["status"] == "fail" and "ufa_inv_demo_1" in st["message"]
    assert (lay / "ufa_inv_demo_1.lef").read_text() == old
    assert not (paths.cell_build("ufa_inv_demo_1") / ".layout.tmp").exists()


def test_a_second_flow_run_waits_for_the_cell_instead_of_building_beside_it(sandbox, capsys, monkeypatch):
    """Two flow runs on one cell (make lib beside make bench) once swapped the same step folder
    under each other and failed a sim with a vanished deck; the cell lock serialises them."""
    import fcntl
    import threading
    sandbox("ufa_inv_demo_1")
    lock = paths.cell_build("ufa_inv_demo_1") / ".lock"
    lock.parent.mkdir(parents=True, exist_ok=True)
    res = {}
    waiting = threading.Event()
    say = flow._say

    def spy(msg):
        say(msg)
        if msg.startswith("wait ufa_inv_demo_1"):
            waiting.set()
    monkeypatch.setattr(flow, "_say", spy)
    with open(lock, "a") as f:
        fcntl.flock(f, fcntl.LOCK_EX)          # the "other" run holds the cell
        t = threading.Thread(target=lambda: res.update(flow.run(["ufa_inv_demo_1"], ["layout"], njobs=1)))
        t.start()
        waiting.wait()                         # the flow says it waits, then blocks on the lock
        assert t.is_alive() and not res, "the flow built a cell another run holds"
        assert not (paths.cell_build("ufa_inv_demo_1") / "layout").exists()
    t.join()
    assert res["ufa_inv_demo_1"]["layout"]["status"] == "ok"
    assert "wait ufa_inv_demo_1" in capsys.readouterr().out


def test_a_non_restoring_output_is_rejected_for_swing(tmp_path):
    """SS16T with its S output inverter removed: the sum mux drives S directly (data inputs
    swapped so the logic stays right). The walk must reject it for swing, not function."""
    from ufabench import cdl as cdlmod, sim, verilog
    from ufabench.cell import load
    cell = load("ufa_fa_ss16t_1")
    text = cell.cdl_path.read_text()
    lines = []
    for line in text.splitlines():
        tok = line.split()
        if tok and tok[0] in ("MN6", "MP6"):          # the S inverter
            continue
        if tok and tok[0] == "MN4":                    # NMOS g=h now passes ab to S
            line = line.replace("MN4 sb h A", "MN4 S h ab")
        if tok and tok[0] == "MP4":                    # PMOS g=h now passes A to S
            line = line.replace("MP4 sb h ab", "MP4 S h A")
        lines.append(line)
    broken = "\n".join(lines) + "\n"
    assert "MN6" not in broken and "MN4 S h ab" in broken and "MP4 S h A" in broken
    cdlmod.parse(broken)                               # still a well-formed schematic
    net = tmp_path / "ss16t_noinv.spice"
    net.write_text(sim.schematic_netlist(broken))
    table = verilog.truth_table(cell, tmp_path)
    verdicts = [sim.run_walk(cell, net, sim.CORNERS[c], table, tmp_path / c) for c in ("typ", "slow")]
    assert all(v["function"] for v in verdicts)
    assert not all(v["swing"] for v in verdicts)
    weak = [w for v in verdicts for w in v["weak"]]
    assert weak and all(w["output"] == "S" for w in weak)
    # and the intact schematic passes the same walk, so the rejection is the fault's
    net_ok = tmp_path / "ss16t.spice"
    net_ok.write_text(sim.schematic_netlist(text))
    assert sim.run_walk(cell, net_ok, sim.CORNERS["typ"], table, tmp_path / "ok")["swing"]


def test_swapped_inputs_of_the_compressor_fail_lvs(built, tmp_path):
    """X1 and X4 of ufa_cmp42_1 are not interchangeable (CO depends on X1, not on X4):
    swap their labels in a copy of the layout; LVS must fail."""
    cell = "ufa_cmp42_1"
    ly, top = _layout(cell)
    swapped = 0
    for li in ly.layer_indexes():
        for s in top.shapes(li).each():
            if s.is_text() and s.text_string in ("X1", "X4"):
                s.text_string = "X4" if s.text_string == "X1" else "X1"
                swapped += 1
    assert swapped >= 2
    bad = tmp_path / f"{cell}_swap.gds"
    ly.write(str(bad))
    ok, line = step_lvs(cell, tmp_path / "lvs", gds=bad)
    assert not ok, line


# The two faults the users named for SS16T. The generator is deterministic, so regenerating
# the cell gives the built layout's shapes with their nets (checked against the built Tcl);
# the fault is then cut out of a copy of the built GDS and the kit's LVS must fail.

@pytest.fixture(scope="module")
def ss16t_shapes():
    from ufabench import magic
    from ufabench.cell import load
    from ufabench.layout.generate import generate
    cell = load(VICTIM)
    lay = generate(cell)
    built = (paths.cell_build(VICTIM) / "layout" / f"{VICTIM}.tcl").read_text()
    assert magic.render_layout(cell, lay) == built, "the regenerated layout is not the built one"
    return lay


def _cut_contacts(rects, tag: str, tmp_path) -> tuple[bool, str]:
    """Erase every Cont cut inside the given contact areas from a copy of the GDS; LVS it."""
    ly, top = _layout(VICTIM)
    cont = ly.find_layer(6, 0)
    dbu = ly.dbu
    boxes = [kdb.Box(round(r.x0 / dbu), round(r.y0 / dbu), round(r.x1 / dbu), round(r.y1 / dbu))
             for r in rects]
    victims = [s for s in top.shapes(cont).each() if any(b.contains(s.bbox().center()) for b in boxes)]
    assert victims, f"no Cont cut inside {rects}"
    for s in victims:
        top.shapes(cont).erase(s)
    bad = tmp_path / f"{VICTIM}_{tag}.gds"
    ly.write(str(bad))
    return step_lvs(VICTIM, tmp_path / tag, gds=bad)


def test_ss16t_xor_output_cut_from_the_mux_selects_fails_lvs(built, ss16t_shapes, tmp_path):
    """h (B xor CI) reaches the gates of both 2T muxes only through its poly contacts: take
    them all out, so the selects float apart from the XOR's output."""
    pcs = [s.rect for s in ss16t_shapes.shapes if s.net == "h" and s.layer == "pc"]
    gates = [s.rect for s in ss16t_shapes.shapes if s.net == "h" and s.layer == "poly"]
    assert pcs and len(gates) >= 2                     # two select columns (MN4/MP4, MN5/MP5)
    ok, line = _cut_contacts(pcs, "hcut", tmp_path)
    assert not ok, line


def test_ss16t_only_contact_on_a_pass_gate_output_removed_fails_lvs(built, ss16t_shapes, tmp_path):
    """A mux output (sb or cob) whose diffusion on one side has a single contact: remove it,
    so that pass transistor no longer reaches its output."""
    found = None
    for net in ("sb", "cob"):
        for layer in ("ndc", "pdc"):
            cs = [s.rect for s in ss16t_shapes.shapes if s.net == net and s.layer == layer]
            if len(cs) == 1:
                found = (net, layer, cs)
                break
        if found:
            break
    assert found, "every pass-gate output has several contacts on each side"
    ok, line = _cut_contacts(found[2], f"{found[0]}_{found[1]}", tmp_path)
    assert not ok, (found[:2], line)


# --- damages that LVS alone must catch ---------------------------------------------------------
# The kit's LVS deck sets no tolerance for MOS devices (custom_devices.lvs sets 5 % for inductors
# and 1 % for diodes only), so KLayout's own comparison of W and L applies. Each damage is made to
# a copy of the hand-written CDL and compared with the built layout, as the lvs step compares
# them; what must fail is the kit's comparison (its FAIL line), not another check: the damaged
# copy still has the same ports and only the one change. The case just inside, the unchanged CDL
# on the same layout, is this build's lvs step, read from its status.

LVS_FAIL = "Comparison mode: FAIL (netlists do not match)."
SIZE_CELLS = ["ufa_fa_cmos28_1", "ufa_xor2_6t_1"]      # static CMOS; pass gates


def _unchanged_copy_passed(cell: str) -> None:
    st = read_status(cell, "lvs")
    assert st["status"] == "ok" and st["data"]["match"] is True and st["data"]["kit_verdict"] is True, st
    assert st["data"]["port_order"] == []


def _one_step_off(text: str, key: str) -> str:
    """The first device's w= or l= made 0.01 nm larger (the finest step the CDL writes)."""
    m = re.search(rf"(?m)^M\S+ .*?\b{key}=([\d.]+)([nu])(?=\s)", text)
    nm = float(m.group(1)) * (1000 if m.group(2) == "u" else 1)
    return text[:m.start(1)] + f"{nm + 0.01:.2f}n" + text[m.end(2):]


def _size_damage(cell: str, key: str, tmp_path: Path) -> None:
    text = (paths.CELLS_DIR / cell / f"{cell}.cdl").read_text()
    bad = _one_step_off(text, key)
    old, new = cdl.parse(text), cdl.parse(bad)
    assert new.ports == old.ports
    changed = [(a, b) for a, b in zip(old.devices, new.devices) if a != b]
    assert len(changed) == 1
    a, b = changed[0]
    assert round(getattr(b, key) - getattr(a, key), 6) == 0.00001           # um: 0.01 nm
    assert dataclasses.replace(a, **{key: getattr(b, key)}) == b             # nothing else changed
    ok, line = step_lvs(cell, tmp_path, cdl_text=bad)
    assert (ok, line) == (False, LVS_FAIL)
    _unchanged_copy_passed(cell)


@pytest.mark.parametrize("cell", SIZE_CELLS)
def test_lvs_catches_a_device_width_one_step_off(built, tmp_path, cell):
    _size_damage(cell, "w", tmp_path)


@pytest.mark.parametrize("cell", SIZE_CELLS)
def test_lvs_catches_a_device_length_one_step_off(built, tmp_path, cell):
    _size_damage(cell, "l", tmp_path)


# one pair of each kind (two inputs, an input and an output, two outputs) on the asymmetric 4:2
# compressor and on a full adder
SWAPS = [("ufa_cmp42_1", "X1", "X4"), ("ufa_cmp42_1", "X2", "S"), ("ufa_cmp42_1", "C", "CO"),
         ("ufa_fa_cmos28_1", "A", "B"), ("ufa_fa_cmos28_1", "CI", "S"), ("ufa_fa_cmos28_1", "CO", "S")]


@pytest.mark.parametrize("cell,a,b", SWAPS, ids=[f"{c}-{a}-{b}" for c, a, b in SWAPS])
def test_lvs_catches_two_ports_swapped_in_the_subckt_line(built, tmp_path, cell, a, b):
    text = (paths.CELLS_DIR / cell / f"{cell}.cdl").read_text()
    head = re.search(r"(?m)^\.SUBCKT .*$", text).group(0)
    ports = head.split()[2:]
    i, j = ports.index(a), ports.index(b)
    ports[i], ports[j] = b, a
    bad = text.replace(head, f".SUBCKT {cell} {' '.join(ports)}", 1)
    old, new = cdl.parse(text), cdl.parse(bad)
    assert new.devices == old.devices and sorted(new.ports) == sorted(old.ports)
    # the step's order check names both ports ...
    declared = load(cell).pins + list(POWER)
    assert signoff.port_order(declared, new.ports) == [f"port {i + 1} is {b}, declared {a}",
                                                       f"port {j + 1} is {a}, declared {b}"]
    # ... and the kit's comparison fails on its own
    ok, line = step_lvs(cell, tmp_path, cdl_text=bad)
    assert (ok, line) == (False, LVS_FAIL)
    _unchanged_copy_passed(cell)


# --- the kit's DRC deck when KLayout crashes ---------------------------------------------------

_LYRDB = ("<?xml version='1.0' encoding='utf-8'?>\n<report-database><items>"
          "<item><category>'{rule}'</category></item></items></report-database>\n")


def _kit_python_stub(tmp_path: Path, script: str) -> Path:
    """A stand-in for the kit's Python that plays the DRC deck's run N from a list: 'crash'
    (KLayout's signal line, a partial second-pass report of a bogus rule, no finish line,
    exit 1), 'fail'
    (exit 1, neither a signal nor a finish line), 'errors' (one M1.b, finished, exit 1) or
    'clean' (its pass line, finished, exit 0). It counts its runs in a file beside it."""
    stub = tmp_path / "kitpy"
    stub.write_text(f"""#!/bin/sh
n=$(( $(cat {tmp_path}/runs 2>/dev/null || echo 0) + 1 )); echo $n > {tmp_path}/runs
plan="{script}"
what=$(echo $plan | cut -d' ' -f$n)
dir=$(echo "$@" | sed 's/.*--run_dir=\\([^ ]*\\).*/\\1/')
case $what in
  crash) printf "%s" "{_LYRDB.format(rule='partial.rule')}" > $dir/x_maximal.lyrdb
         echo "INFO Running checks"; echo "ERROR: Signal number: 11"; exit 1;;
  fail)  echo "ERROR: something else went wrong"; exit 1;;
  errors) printf "%s" "{_LYRDB.format(rule='M1.b')}" > $dir/x_main.lyrdb
         echo "Violated rules are : {{'M1.b'}}"; echo "Total DRC Run time 1.0 seconds"; exit 1;;
  clean) printf "%s" "<report-database><items/></report-database>" > $dir/x_main.lyrdb
         echo "--- KLayout DRC Check Passed: No DRC violations ---"
         echo "Total DRC Run time 1.0 seconds"; exit 0;;
esac
""")
    stub.chmod(0o755)
    return stub


def _drc_with(tmp_path, monkeypatch, plan: str):
    monkeypatch.setattr(paths, "kit_python", lambda: str(_kit_python_stub(tmp_path, plan)))
    run_dir = tmp_path / "drc"
    return signoff.drc(tmp_path / "x.gds", "x", run_dir, "x", "drc"), run_dir


def _runs(tmp_path) -> int:
    return int((tmp_path / "runs").read_text())


@pytest.mark.parametrize("plan,want", [
    ("crash errors", {"M1.b": 1}),           # the crashed run's partial report is not read
    ("crash crash clean", {}),
    ("errors", {"M1.b": 1}),                 # violations are a result: one run
    ("clean", {}),
])
def test_a_crashed_drc_run_is_retried_and_a_repeated_crash_fails(tmp_path, monkeypatch, plan, want):
    counts, run_dir = _drc_with(tmp_path, monkeypatch, plan)
    assert dict(counts) == want and _runs(tmp_path) == len(plan.split())
    crashes = plan.split().count("crash")
    assert sorted(f.name for f in run_dir.glob("run_drc.crash*.log")) == [
        f"run_drc.crash{n}.log" for n in range(1, crashes + 1)]


def test_a_drc_deck_that_crashes_every_time_or_fails_otherwise_fails(tmp_path, monkeypatch):
    with pytest.raises(StepError, match=rf"^x: drc: KLayout crashed \(signal 11\) in each of "
                                        rf"{signoff.DRC_TRIES} runs"):
        _drc_with(tmp_path, monkeypatch, " ".join(["crash"] * (signoff.DRC_TRIES + 1)))
    assert _runs(tmp_path) == signoff.DRC_TRIES
    (tmp_path / "runs").unlink()
    with pytest.raises(StepError, match=r"^x: drc: kitpy exited 1: ERROR: something else"):
        _drc_with(tmp_path, monkeypatch, "fail clean")
    assert _runs(tmp_path) == 1               # only a crash is run again


def test_crash_signal_reads_only_an_unfinished_run():
    assert signoff.crash_signal("x\nERROR: Signal number: 11\nAddress: 0x10\n") == 11
    assert signoff.crash_signal("ERROR: Signal number: 11\nTotal DRC Run time 3 s\n") is None
    assert signoff.crash_signal("ERROR: no such file\n") is None


def test_an_array_run_holds_its_lock_while_it_checks_and_runs(monkeypatch, tmp_path):
    """Two runs of the abutment array (two pytest workers, or make beside make) once ran the
    kit DRC in the same folder at once: one deleted the other's report database. arrays.run
    holds a lock on build/array/.lock around its check and its run: inside, another taker of
    that lock (probed without waiting) is refused, every time."""
    import fcntl

    from ufabench import arrays
    monkeypatch.setattr(paths, "BUILD", tmp_path)
    refused = []

    def probe(cells, gds, root, force):
        with open(root / ".lock", "a") as f:
            try:
                fcntl.flock(f, fcntl.LOCK_EX | fcntl.LOCK_NB)
                refused.append(False)
            except BlockingIOError:
                refused.append(True)
        return {"status": "ok"}
    monkeypatch.setattr(arrays, "_run", probe)
    for _ in range(2):
        assert arrays.run([]) == {"status": "ok"}
    assert refused == [True, True]

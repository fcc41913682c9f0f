"""Sign-off with the kit's own decks: run_drc.py and run_lvs.py (KLayout), nothing waived."""
from __future__ import annotations

import re
from collections import Counter
from pathlib import Path
from xml.etree import ElementTree

from . import paths
from .run import StepError, tool


def _deck(kind: str) -> Path:
    return paths.pdk_root() / "libs.tech/klayout/tech" / kind / f"run_{kind}.py"


def drc_counts(run_dir: Path) -> Counter:
    """Errors per rule, read from every report database the deck wrote (its summary line
    counts only the second pass)."""
    counts: Counter = Counter()
    dbs = sorted(run_dir.glob("*.lyrdb"))
    for db in dbs:
        try:
            root = ElementTree.parse(db).getroot()
        except ElementTree.ParseError as e:
            raise ValueError(f"{db.name} is not a report database: {e}") from None
        if root.tag != "report-database":
            raise ValueError(f"{db.name} is not a report database: its root is <{root.tag}>")
        for item in root.iter("item"):
            cat = item.findtext("category", "").strip().strip("'\"")
            if not cat:
                raise ValueError(f"{db.name}: an item names no rule")
            counts[cat] += 1
    return counts


DRC_TRIES = 3     # runs of the DRC deck when KLayout dies of a signal before the deck finishes
# KLayout threads per deck process (run_drc.py's --density_thr sets the thread count of every
# table, not only density; its default is the machine's CPU count, 8 here, whatever the
# process's affinity). KLayout 0.30.8's threaded deep mode crashed with signal 11 inserting
# into a shared std::set (CompoundRegionProcessingOperationNode) at the start of the deck's
# second pass: 3 runs in a row on one abutment-array GDS in a .ci/run on 2 cores (clean clone
# of 0d2a24a, 2026-12-18), 1 of 9 runs of that GDS by hand with 8 threads on 2 cores each; with
# one thread 6 of 6 finished, in the same time (31-49 s against 28-50 s).
DRC_THREADS = 1
DRC_FINISHED = "Total DRC Run time"
DRC_PASSED = "KLayout DRC Check Passed"
DRC_VIOLATED = "Violated rules are"


def crash_signal(out: str) -> int | None:
    """The signal KLayout reported if it died of one before the deck finished; else None.
    (KLayout 0.30.8's threaded deep mode crashed with signal 11 in 6 of 50 runs of the deck
    on one abutment-array GDS, 2026-12-18, in its second pass.)"""
    if DRC_FINISHED in out:
        return None
    m = re.search(r"^ERROR: Signal number: (\d+)\s*$", out, re.M)
    return int(m.group(1)) if m else None


def drc(gds: Path, top: str, run_dir: Path, cell: str, step: str = "drc", mp: int = 1) -> Counter:
    """The deck on one top cell; `mp` processes (the deck's --mp) for a large layout. A run in
    which KLayout crashed is run again, up to DRC_TRIES runs in all (its log kept beside as
    run_drc.crash<N>.log); the errors come only from a run that finished."""
    run_dir.mkdir(parents=True, exist_ok=True)
    log = run_dir / "run_drc.log"
    for n in range(1, DRC_TRIES + 1):
        for f in run_dir.glob("*.lyrdb"):      # no report of a crashed run is read
            f.unlink()
        try:
            out = tool([paths.kit_python(), str(_deck("drc")), f"--path={gds}", f"--topcell={top}",
                        "--no_density", f"--density_thr={DRC_THREADS}", f"--run_dir={run_dir}"]
                       + ([f"--mp={mp}"] if mp > 1 else []),
                       log, run_dir, cell, step, timeout=3600)
            break
        except StepError as e:
            # the deck exits 1 when it finds violations, after listing them and finishing:
            # that is a result; any other failure (a signal, a timeout, another exit) is not
            out = log.read_text() if log.is_file() else ""
            if e.returncode == 1 and DRC_FINISHED in out and DRC_VIOLATED in out:
                break
            sig = crash_signal(out)
            if sig is None:
                raise e
            kept = run_dir / f"run_drc.crash{n}.log"
            log.replace(kept)
            if n == DRC_TRIES:
                raise StepError(cell, step, f"KLayout crashed (signal {sig}) in each of {DRC_TRIES} runs "
                                            "of the DRC deck", kept) from None
            print(f"[ufabench] {cell} {step}: KLayout crashed (signal {sig}) in run {n} of the DRC "
                  f"deck; running it again ({kept.name})", flush=True)
    if DRC_FINISHED not in out:
        raise StepError(cell, step, f"the DRC deck's log has no '{DRC_FINISHED}' line: it did not "
                                    "finish", log)
    if not list(run_dir.glob("*.lyrdb")):
        raise StepError(cell, step, "the DRC deck wrote no report database", log)
    try:
        counts = drc_counts(run_dir)
    except ValueError as e:
        raise StepError(cell, step, str(e), log) from None
    # cross-check with the deck's own verdict: its list of violated rules, or its pass line
    m = re.search(DRC_VIOLATED + r" : \{(.*)\}", out)
    if not m and DRC_PASSED not in out:
        raise StepError(cell, step, "the DRC deck's log has neither its list of violated rules "
                                    f"nor its '{DRC_PASSED}' line", log)
    named = {r.strip().strip("'\"") for r in m.group(1).split(",") if r.strip()} if m else set()
    if m and not named:
        raise StepError(cell, step, f"cannot read the deck's list of violated rules '{m.group(0)}'", log)
    if named - set(counts):
        raise StepError(cell, step, f"deck names violated rules {sorted(named - set(counts))} "
                                    f"missing from its reports", log)
    return counts


LVS_RESULT = re.compile(r"Comparison mode: (PASS|FAIL) \(netlists (?:match|do not match)\)\.")
LVS_STRICT = "LVS Comparison in strict port mode"


def lvsdb_verdict(db: Path) -> str:
    """The comparison the deck's report database holds: 'match' when every circuit pair of
    its cross-reference matched, else 'mismatch'. It does not hold the deck's strict port
    check (flag_missing_ports), so a 'match' here may still be a FAIL in the log; a 'mismatch'
    here is never a PASS. ValueError when the file cannot be read as an LVS database."""
    import klayout.db as kdb
    lvsdb = kdb.LayoutVsSchematic()
    try:
        lvsdb.read(str(db))
    except Exception as e:                      # KLayout raises RuntimeError on a bad file
        raise ValueError(f"{db.name} is not an LVS database: {str(e).splitlines()[0][:120]}") from None
    xref = lvsdb.xref()
    pairs = list(xref.each_circuit_pair()) if xref else []
    if not pairs:
        raise ValueError(f"{db.name} holds no cross-reference of the two netlists")
    ok = (kdb.NetlistCrossReference.Match, kdb.NetlistCrossReference.MatchWithWarning)
    return "match" if all(cp.status() in ok for cp in pairs) else "mismatch"


def lvs(gds: Path, netlist: Path, top: str, run_dir: Path, cell: str, step: str = "lvs") -> tuple[bool, str]:
    """The kit's run_lvs.py (deep, strict port mode) on one top cell against a netlist: True
    with the deck's result line when the netlists match. The deck exits 0 on a mismatch as on
    a match (run_lvs.py of the kit on this machine), so any other exit is a failure of the run,
    and the verdict comes from three records that must agree: the result line of its log, its
    layout log saying the comparison ran in strict port mode, and its report database. A run
    missing any of them, or a line that says neither PASS nor FAIL, raises StepError."""
    run_dir.mkdir(parents=True, exist_ok=True)
    base = gds.name.split(".")[0]              # how run_lvs.py names its reports
    db, layout_log = run_dir / f"{base}.lvsdb", run_dir / f"{base}.log"
    for f in (db, layout_log):                  # nothing of an earlier run is read
        f.unlink(missing_ok=True)
    log = run_dir / "run_lvs.log"
    out = tool([paths.kit_python(), str(_deck("lvs")), f"--layout={gds}", f"--netlist={netlist}",
                f"--topcell={top}", "--run_mode=deep", f"--run_dir={run_dir}"],
               log, run_dir, cell, step, timeout=3600)
    found = {m.group(0) for m in LVS_RESULT.finditer(out)}
    if len(found) != 1:
        other = re.search(r"Comparison mode: [^|\n]*", out)
        raise StepError(cell, step, "the LVS deck printed " + (
            f"no PASS or FAIL ('{other.group(0).strip()}')" if other and not found else
            "no comparison result" if not found else f"{len(found)} different results"), log)
    line = found.pop()
    if not layout_log.is_file() or LVS_STRICT not in layout_log.read_text(errors="replace"):
        raise StepError(cell, step, f"the LVS deck's log {layout_log.name} does not say it "
                                    "compared in strict port mode", layout_log if layout_log.is_file() else log)
    if not db.is_file():
        raise StepError(cell, step, f"the LVS deck wrote no report database {db.name}", log)
    try:
        kept = lvsdb_verdict(db)
    except ValueError as e:
        raise StepError(cell, step, str(e), log) from None
    passed = line.startswith("Comparison mode: PASS")
    if passed and kept != "match":
        raise StepError(cell, step, f"the LVS log says PASS but its report database {db.name} "
                                    "holds a mismatch", log)
    return passed, line


def port_order(declared: list[str], written: list[str]) -> list[str]:
    """Where a subcircuit line's ports differ from the declared order, one line each (empty:
    the same order). A netlist that connects the cell by position follows the line."""
    if sorted(declared) != sorted(written):
        return [f"ports {written} are not the declared {declared}"]
    return [f"port {k} is {w}, declared {d}" for k, (d, w) in enumerate(zip(declared, written), 1)
            if d != w]


def cell_lvs(gds: Path, cdl_text: str, top: str, ports: list[str], run_dir: Path, cell: str,
             step: str = "lvs") -> tuple[bool, str]:
    """LVS of a cell against its hand-written subcircuit as every netlist uses it: by position.
    The layout is compared with a wrapper (cdl.positional_wrapper) whose top subcircuit has the
    declared ports and calls the hand-written one in that order, so two ports swapped in the
    hand-written .SUBCKT line connect the wrong nets and fail the comparison."""
    from . import cdl
    run_dir.mkdir(parents=True, exist_ok=True)
    try:
        text = cdl.positional_wrapper(cdl_text, top, ports)
    except cdl.CdlError as e:
        raise StepError(cell, step, f"LVS wrapper: {e}") from None
    wrapper = run_dir / f"{top}.wrapped.cdl"
    wrapper.write_text(text)
    return lvs(gds, wrapper, top, run_dir, cell, step)

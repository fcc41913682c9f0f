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
        root = ElementTree.parse(db).getroot()
        for item in root.iter("item"):
            cat = item.findtext("category", "").strip().strip("'\"")
            counts[cat] += 1
    return counts


DRC_TRIES = 3     # runs of the DRC deck when KLayout dies of a signal before the deck finishes
DRC_FINISHED = "Total DRC Run time"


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
                        "--no_density", f"--run_dir={run_dir}"] + ([f"--mp={mp}"] if mp > 1 else []),
                       log, run_dir, cell, step, timeout=3600)
            break
        except StepError as e:
            # the deck exits non-zero when it finds violations; that is a result
            out = log.read_text() if log.is_file() else ""
            if DRC_FINISHED in out:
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
    if not list(run_dir.glob("*.lyrdb")):
        raise StepError(cell, step, "the DRC deck wrote no report database", log)
    counts = drc_counts(run_dir)
    # cross-check with the deck's own list of violated rules
    m = re.search(r"Violated rules are : \{(.*)\}", out)
    named = {r.strip().strip("'\"") for r in m.group(1).split(",")} if m else set()
    if named - set(counts):
        raise StepError(cell, step, f"deck names violated rules {sorted(named - set(counts))} "
                                    f"missing from its reports", log)
    return counts


def lvs(gds: Path, cdl: Path, top: str, run_dir: Path, cell: str, step: str = "lvs") -> tuple[bool, str]:
    run_dir.mkdir(parents=True, exist_ok=True)
    log = run_dir / "run_lvs.log"
    try:
        out = tool([paths.kit_python(), str(_deck("lvs")), f"--layout={gds}", f"--netlist={cdl}",
                    f"--topcell={top}", "--run_mode=deep", f"--run_dir={run_dir}"],
                   log, run_dir, cell, step, timeout=3600)
    except StepError as e:
        # the deck exits non-zero on a mismatch; that is a result, not a tool failure
        out = log.read_text() if log.is_file() else ""
        if "Comparison mode" not in out:
            raise e
    m = re.search(r"Comparison mode: (PASS|FAIL)[^|\n]*", out)
    if not m:
        raise StepError(cell, step, "the LVS deck printed no comparison result", log)
    return m.group(1) == "PASS", m.group(0).strip()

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


def drc(gds: Path, top: str, run_dir: Path, cell: str, step: str = "drc", mp: int = 1) -> Counter:
    """The deck on one top cell; `mp` processes (the deck's --mp) for a large layout."""
    run_dir.mkdir(parents=True, exist_ok=True)
    log = run_dir / "run_drc.log"
    try:
        out = tool([paths.kit_python(), str(_deck("drc")), f"--path={gds}", f"--topcell={top}",
                    "--no_density", f"--run_dir={run_dir}"] + ([f"--mp={mp}"] if mp > 1 else []),
                   log, run_dir, cell, step, timeout=3600)
    except StepError as e:
        # the deck exits non-zero when it finds violations; that is a result
        out = log.read_text() if log.is_file() else ""
        if "Total DRC Run time" not in out:
            raise e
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

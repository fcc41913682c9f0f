"""make bench: the bench step on the chosen cells (in parallel, through the flow) and the kit
units at the same time, timed; the time goes to build/bench_time.json for reports/bench.md.

    python -m ufabench.benchrun [-j N] [--force] CELL...
"""
from __future__ import annotations

import argparse
import json
import os
import sys
import threading
import time

from . import flow, kitbench, paths
from .cell import all_cells
from .paths import SetupError
from .run import StepError


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="ufabench.benchrun")
    ap.add_argument("cells", nargs="*")
    ap.add_argument("-j", "--jobs", type=int, default=None)
    ap.add_argument("--force", action="store_true", help="rerun even what is up to date")
    ap.add_argument("--no-kit", action="store_true", help="leave out the kit units")
    args = ap.parse_args(argv)
    cells = args.cells or all_cells()
    unknown = set(cells) - set(all_cells())
    if unknown:
        print(f"ufabench: no such cell(s): {', '.join(sorted(unknown))}", file=sys.stderr)
        return 2
    t0 = time.time()
    load0 = os.getloadavg()[0]
    before = {c: flow.read_status(c, "bench").get("fingerprint") and
              flow.status_path(c, "bench").stat().st_mtime for c in cells}
    kit: dict = {}

    def kit_run():
        try:
            kit["data"] = kitbench.run(args.force)
        except (StepError, SetupError) as e:
            kit["error"] = str(e)
            print(f"[ufabench] FAIL kitbench: {e}", flush=True)
        kit["seconds"] = round(time.time() - t0, 1)

    th = threading.Thread(target=kit_run)
    if not args.no_kit:
        th.start()
    try:
        res = flow.run(cells, ["bench"], args.force, args.jobs)
    except SetupError as e:
        print(f"ufabench: setup: {e}", file=sys.stderr)
        return 2
    if not args.no_kit:
        th.join()
    seconds = round(time.time() - t0, 1)
    cpu = os.times()
    rerun = [c for c in cells if flow.status_path(c, "bench").is_file()
             and flow.status_path(c, "bench").stat().st_mtime != before.get(c)]
    bad = flow.failures(res) + ([kit["error"]] if "error" in kit else []) + \
        list(kit.get("data", {}).get("errors", []))
    rec = {"seconds": seconds, "cells": cells, "rerun": rerun, "slots": flow.jobs(),
           "kit": not args.no_kit, "kit_seconds": kit.get("seconds"),
           "kit_rerun": bool(kit.get("data")) and not kit["data"].get("reused"), "failures": bad,
           "load_average_start_end": [round(load0, 1), round(os.getloadavg()[0], 1)],
           "cores": paths.cores(),
           "cpu_seconds": round(cpu.children_user + cpu.children_system + cpu.user + cpu.system, 1),
           "finished": time.strftime("%Y-%m-%d %H:%M")}
    paths.BUILD.mkdir(exist_ok=True)
    (paths.BUILD / "bench_time.json").write_text(json.dumps(rec, indent=1))
    print(f"[ufabench] bench: {len(cells)} cells{' and the kit units' if not args.no_kit else ''} "
          f"in {seconds:.0f} s ({len(rerun)} cells simulated, the rest up to date), "
          f"{len(bad)} failed", flush=True)
    for line in bad:
        print(f"[ufabench]   {line}", file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())

"""Command line: python -m ufabench <command>. The Makefile's targets call these."""
from __future__ import annotations

import argparse
import json
import sys
import time
from pathlib import Path

from . import arrays, flow, paths, report
from .cell import all_cells
from .paths import SetupError, pdk_root, tool
from .run import StepError


def _check_setup() -> None:
    pdk_root()
    for t in ("magic", "ngspice", "iverilog", "vvp"):
        tool(t)


def _unknown(cells: list[str]) -> bool:
    """Say so (one line) when a named cell does not exist."""
    unknown = set(cells) - set(all_cells())
    if unknown:
        print(f"ufabench: no such cell(s): {', '.join(sorted(unknown))}", file=sys.stderr)
    return bool(unknown)


def _read(p: Path) -> str | None:
    return p.read_text() if p.is_file() else None


def _unmet(ci_seconds: float | None, release: bool, brief: Path | None = None) -> int:
    """Print the stage times this build measured and the one list of what is not met."""
    from . import unmet
    try:
        items = unmet.load_brief(brief or unmet.BRIEF)
        facts = unmet.gather(items, ci_seconds)
    except unmet.BriefError as e:
        print(f"ufabench: unmet: {e}", file=sys.stderr)
        return 2
    times = facts["times"]
    if times:
        order = sorted(times, key=lambda k: k != "setup")          # setup first, then as run
        print("[ufabench] stage times: " + ", ".join(f"{k} {times[k]:.0f} s" for k in order)
              + (f"; CI so far {ci_seconds:.0f} s on {paths.cores()} cores" if ci_seconds else ""))
    rows = unmet.unmet(items, facts)
    print(f"[ufabench] not met: {len(rows)} of {len(items)} items of {(brief or unmet.BRIEF).name} "
          "(judged from this build)")
    for line in unmet.lines(rows):
        print(f"  {line}")
    if release and rows:
        print(f"ufabench: release refused: {len(rows)} items of {(brief or unmet.BRIEF).name} are not "
              "met (listed above)", file=sys.stderr)
        return 1
    return 0


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="ufabench")
    sub = ap.add_subparsers(dest="cmd", required=True)
    b = sub.add_parser("build", help="run flow steps for cells")
    b.add_argument("cells", nargs="*", help="cell names (default: all)")
    b.add_argument("--steps", default="layout,access,drc,lvs,extract,sim,kitxor,admit",
                   help="comma-separated targets; what they need runs first")
    b.add_argument("--force", action="store_true", help="rerun steps even if up to date")
    b.add_argument("-j", "--jobs", type=int, default=None, help="cells in parallel (default: nproc)")
    a = sub.add_parser("array", help="abutment array of all cells, kit DRC")
    a.add_argument("--force", action="store_true")
    w = sub.add_parser("waves", help="re-simulate and plot a cell's worst failing case")
    w.add_argument("cell")
    w.add_argument("--corner", choices=("typ", "slow"), default=None)
    z = sub.add_parser("size", help="size the passing adders for least PDP after extraction")
    z.add_argument("cells", nargs="*", help="cell names (default: the passing adders)")
    z.add_argument("--max-evals", type=int, default=None, help="evaluations per cell, extraction")
    z.add_argument("--max-evals-schematic", type=int, default=None,
                   help="evaluations per cell, schematic")
    z.add_argument("-j", "--jobs", type=int, default=None, help="evaluations in parallel (default: nproc)")
    z.add_argument("--no-schematic", action="store_true", help="skip the search on the schematic")
    z.add_argument("--no-apply", action="store_true", help="do not write the widths into the CDL")
    z.add_argument("--report-only", action="store_true",
                   help="rewrite reports/sizing.md from build/sizing/sizing.json")
    v = sub.add_parser("lib", help="write lib/ (LEF, Liberty x3, Verilog) from the char step")
    v.add_argument("cells", nargs="*", help="cell names (default: all)")
    v.add_argument("--out", default=None, help="folder (default: lib/)")
    v.add_argument("--seconds", type=float, default=None, help="measured make lib time, for the report")
    d = sub.add_parser("datasheets", help="write doc/datasheets/<cell>.md (pictures under build/datasheets/)")
    d.add_argument("cells", nargs="*", help="cell names (default: all)")
    d.add_argument("--out", default=None, help="folder (default: doc/datasheets/)")
    d.add_argument("--no-images", action="store_true", help="only the Markdown, no pictures")
    k = sub.add_parser("block", help="place, route and sign off a block of blocks/ (ORFS, DRC, LVS, STA, simulation)")
    k.add_argument("block", help="block name (a folder of blocks/)")
    k.add_argument("--force", action="store_true", help="rerun even if up to date")
    k.add_argument("-j", "--jobs", type=int, default=None, help="cells in parallel for their flow steps")
    sub.add_parser("blocks-report", help="write reports/blocks.md from the blocks' results in build/")
    sub.add_parser("report", help="write reports/cells.md and reports/rejected.md")
    sub.add_parser("bench-report", help="write reports/bench.md from this build's bench results")
    u = sub.add_parser("unmet", help="the one list: every item of brief.yaml not met by this build")
    u.add_argument("--ci-seconds", type=float, default=None, help="this CI run's time so far (.ci/run)")
    u.add_argument("--brief", default=None, help="the list's source (default: brief.yaml)")
    u.add_argument("--release", action="store_true",
                   help="exit 1, saying why, while the list holds a row (make release)")
    sub.add_parser("cells", help="list the cells")
    sub.add_parser("lib-report", help="write reports/library.md from the last make lib and "
                   "char-accuracy runs recorded in build/")
    r = sub.add_parser("char-accuracy", help="the characteriser against references with a maximum step under 2 ps "
                       "on a fixed list of grid points (build/charref/result.json)")
    r.add_argument("-j", "--jobs", type=int, default=None, help="points in parallel")
    pc = sub.add_parser("power-check", help="internal power of lib/ against a deck of its own, every cell at "
                        "typ, slow and fast, and each power table's smoothness (build/powercheck/result.json)")
    pc.add_argument("-j", "--jobs", type=int, default=None, help="cell-corners in parallel")
    pc.add_argument("cells", nargs="*", help="cells (default: every cell of lib/)")
    args = ap.parse_args(argv)

    try:
        if args.cmd == "cells":
            print("\n".join(all_cells()))
            return 0
        if args.cmd == "report":
            print(report.write(all_cells()), end="")
            return 0
        if args.cmd == "bench-report":
            from . import benchreport, paper
            try:
                benchreport.write(all_cells())
            except paper.PaperError as e:
                print(f"ufabench: bench-report: {e}", file=sys.stderr)
                return 1
            print("[ufabench] reports/bench.md written")
            return 0
        if args.cmd == "unmet":
            return _unmet(args.ci_seconds, args.release, Path(args.brief) if args.brief else None)
        if args.cmd == "size" and args.report_only:
            from . import sizing
            res = json.loads((paths.BUILD / "sizing" / "sizing.json").read_text())
            if "first" not in res:
                sizing.carry_first(res, _read(paths.REPORTS / "sizing.md"))
            (paths.REPORTS / "sizing.md").write_text(sizing.report(res))
            print("[ufabench] reports/sizing.md written")
            return 0
        _check_setup()
        t0 = time.time()
        if args.cmd == "char-accuracy":
            from . import charref
            f = charref.run(args.jobs or paths.jobs())
            w = json.loads(f.read_text())["worst"]
            print(f"[ufabench] char-accuracy: wrote {f}: worst delay {w['delay_pct']['value']:.2f} %, "
                  f"transition {w['transition_pct']['value']:.2f} %, energy {w['energy_fJ']['value']:.3f} fJ")
            return 0
        if args.cmd == "power-check":
            from . import powercheck
            f = powercheck.run(args.jobs or paths.jobs(), args.cells or None)
            res = json.loads(f.read_text())
            cells = sorted(res["cells"])
            off = powercheck.misses(res, cells)
            print(f"[ufabench] power-check: wrote {f}: {len(cells)} cells at {', '.join(res['corners'])}, "
                  f"{len(off)} cell-corners not within the limit (the one list holds them)")
            for line in off:
                print(f"[ufabench] power-check: {line}")
            return 0
        if args.cmd == "size":
            from . import sizing
            cells = args.cells or sizing.ADDERS
            unknown = [c for c in cells if c not in sizing.GROUPS]
            if unknown:
                print(f"ufabench: size: no device groups for {', '.join(unknown)} "
                      f"(sizing.GROUPS has {', '.join(sizing.GROUPS)})", file=sys.stderr)
                return 2
            res = sizing.run_all(cells, args.max_evals or sizing.MAX_EVALS, args.jobs,
                                 schematic=not args.no_schematic,
                                 max_evals_schematic=args.max_evals_schematic or sizing.MAX_EVALS_SCHEMATIC)
            sizing.carry_first(res, _read(paths.REPORTS / "sizing.md"))
            (paths.BUILD / "sizing" / "sizing.json").write_text(json.dumps(res, indent=1))
            (paths.REPORTS / "sizing.md").write_text(sizing.report(res))
            for c, e in res["cells"].items():
                s, b = e["extract"]["start"], e["extract"]["best"]
                print(f"[ufabench] size {c}: PDP {s['pdp']} -> {b['pdp']} fJ, "
                      f"{e['extract']['evaluations']} evaluations", flush=True)
            if not args.no_apply:
                changed = sizing.apply(res)
                print(f"[ufabench] size: widths written into the CDL of {', '.join(changed) or 'no cell'}")
            print(f"[ufabench] size: {len(cells)} cells in {time.time() - t0:.0f} s; reports/sizing.md written")
            bad = [c for c, e in res["cells"].items() if not e["extract"]["start"]["ok"]]
            for c in bad:
                why = "; ".join(res["cells"][c]["extract"]["start"]["reasons"])
                print(f"[ufabench] size {c}: the starting sizing fails: {why}", file=sys.stderr)
            return 1 if bad else 0
        if args.cmd == "build":
            cells = args.cells or all_cells()
            if _unknown(cells):
                return 2
            res = flow.run(cells, [s for s in args.steps.split(",") if s], args.force, args.jobs)
            bad = flow.failures(res)
            refused = {c: r["admit"]["data"]["refused"] for c, r in sorted(res.items())
                       if r.get("admit", {}).get("status") == "ok" and not r["admit"]["data"]["admitted"]}
            print(f"[ufabench] build: {len(cells)} cells in {time.time() - t0:.0f} s, "
                  f"{len(bad)} failed steps" + (f", {len(refused)} refused admission" if refused else ""),
                  flush=True)
            for c, why in refused.items():
                print(f"[ufabench]   refused {c}: {'; '.join(why)}")
            for line in bad:
                print(f"[ufabench]   {line}", file=sys.stderr)
            return 1 if bad else 0
        if args.cmd == "lib":
            from . import views
            if _unknown(args.cells):
                return 2
            try:
                files = views.write_all(args.cells or all_cells(), Path(args.out) if args.out else views.LIB_DIR)
            except views.ViewError as e:
                print(f"ufabench: lib: {e}", file=sys.stderr)
                return 1
            for f in files:
                print(f"[ufabench] lib: wrote {f}")
            if not args.out:
                from . import libcheck
                print("[ufabench] lib: characteriser on the kit's sg13g2_xor2_1 (method check)", flush=True)
                from .paths import BUILD
                kit = libcheck.kit_reproduction(BUILD / "libcheck" / "kit_xor2")
                views.record_lib_run(args.seconds, kit)
                print(f"[ufabench] lib: wrote {views.write_report(args.cells or all_cells())}")
            return 0
        if args.cmd == "lib-report":
            from . import views
            print(f"[ufabench] lib-report: wrote {views.write_report(all_cells())}")
            return 0
        if args.cmd == "datasheets":
            from . import datasheet
            cells = args.cells or all_cells()
            if _unknown(cells):
                return 2
            try:
                files, errors = datasheet.write(cells, Path(args.out) if args.out else datasheet.DOC_DIR,
                                                images=not args.no_images)
            except datasheet.DatasheetError as e:
                print(f"ufabench: {e}", file=sys.stderr)
                return 1
            print(f"[ufabench] datasheets: {len(files)} written ({time.time() - t0:.0f} s)")
            for line in errors:
                print(f"ufabench: {line}", file=sys.stderr)
            return 1 if errors else 0
        if args.cmd == "waves":
            from . import waves
            print(f"[ufabench] waves: {waves.plot(args.cell, args.corner)}")
            return 0
        if args.cmd == "block":
            from . import block
            if args.block not in block.all_blocks():
                print(f"ufabench: no block '{args.block}' (blocks/: {', '.join(block.all_blocks()) or 'none'})",
                      file=sys.stderr)
                return 2
            # the library cells through every step, so that admission reads this build
            lib = [c for c in block.library_cells() if c in all_cells()]
            res = flow.run(lib, ["admit"], False, args.jobs)
            for line in flow.failures(res):
                print(f"[ufabench]   {line}", file=sys.stderr)
            r = block.run(args.block, args.force)
            print(block.summary(r))
            for line in r["failures"]:
                print(f"ufabench: {args.block}: {line}", file=sys.stderr)
            return 1 if r["failures"] else 0
        if args.cmd == "blocks-report":
            from . import block
            print(f"[ufabench] {block.write_report()} written")
            return 0
        if args.cmd == "array":
            st = arrays.run(all_cells(), args.force)
            if st["status"] != "ok":
                print(f"[ufabench] FAIL abutment array: {st['message']}", file=sys.stderr)
                return 1
            print(f"[ufabench] abutment array: {st['instances']} instances, {st['errors']} DRC errors "
                  f"({time.time() - t0:.0f} s)")
            return 0
    except SetupError as e:
        print(f"ufabench: setup: {e}", file=sys.stderr)
        return 2
    except StepError as e:
        print(f"ufabench: {e}", file=sys.stderr)
        return 1
    return 0

"""Admission: whether a cell may enter lib/, the bench's ranking, the datasheets and the
blocks. `judge` is pure (the statuses of the cell's steps in, the reasons for refusal out);
the flow's `admit` step runs it on this build's results, so a cell is admitted only by
what this build measured.

A cell is admitted with: its layout drawn, the kit's DRC at 0 errors, the kit's LVS matching
its hand-written CDL, every pin reached at every placement (the access step), function and
swing at typ and slow after extraction, and no kit cell found inside it."""
from __future__ import annotations

STEPS = ("layout", "drc", "lvs", "access", "sim", "kitxor")
# how refusal() begins when admission has not been judged in this build (not a refusal)
NOT_RUN = ("admit: missing", "admit: fail", "admit: out of date", "cell source:")


def judge(results: dict[str, dict]) -> list[str]:
    """Why the cell is refused (empty: admitted). A step that did not run, failed or was
    skipped refuses it; so does every check below whose value is missing."""
    why = []
    for s in STEPS:
        st = results.get(s) or {"status": "missing"}
        if st.get("status") != "ok":
            why.append(f"{s}: {st.get('status', 'missing')}"
                       + (f" ({st['message']})" if st.get("message") else ""))
    if why:
        return why
    d = {s: results[s].get("data", {}) for s in STEPS}
    errors = d["drc"].get("errors")
    if errors != 0:
        rules = ", ".join(f"{k} {v}" for k, v in sorted(d["drc"].get("by_rule", {}).items()))
        why.append(f"drc: {errors} errors" + (f" ({rules})" if rules else ""))
    if d["lvs"].get("match") is not True:
        why.append(f"lvs: mismatch ({d['lvs'].get('result', 'no result line')})")
    sim = d["sim"]
    if sim.get("passed") is not True:
        bad = [f"{c} {'function' if not r.get('function') else 'swing'}"
               for c, r in sorted(sim.get("corners", {}).items())
               if not (r.get("function") and r.get("swing"))]
        why.append("sim: fails " + (", ".join(bad) if bad else "(no verdict)"))
    for c in ("typ", "slow"):
        if c not in sim.get("corners", {}):
            why.append(f"sim: no {c} corner")
    if d["kitxor"].get("copy") is not False:
        why.append(f"kitxor: kit cell {d['kitxor'].get('found')} found inside"
                   if d["kitxor"].get("copy") else "kitxor: no verdict")
    return why


def refusal(cell: str) -> list[str]:
    """Why `cell` is not admitted in this build (empty: admitted): its admit step must have
    run on today's sources and code, and admitted it."""
    from .cell import CellError, load
    from .flow import fingerprint, read_status
    st = read_status(cell, "admit")
    if st["status"] != "ok":
        return [f"admit: {st['status']}" + (f" ({st['message']})" if st.get("message") else "")]
    try:
        current = fingerprint(load(cell), "admit")
    except CellError as e:
        return [f"cell source: {e}"]
    if st.get("fingerprint") != current:
        return ["admit: out of date (the cell's sources or the flow code changed since it ran)"]
    return list(st["data"].get("refused", ["admit: no verdict"]))


def admitted(cells: list[str]) -> list[str]:
    """The cells admitted in this build, in the order given."""
    return [c for c in cells if not refusal(c)]

"""One-page datasheets, doc/datasheets/<cell>.md, for every cell that passed characterisation.

A datasheet is built from what the flow measured: the layout step (size, transistors), the char
step (NLDM tables, pin capacitance, leakage at typ, slow and fast) and, where it ran, the bench
step (the paper's bench at 10 fF). Beside the cell, in the same table, stand the kit's nearest
cells, read in place from the kit's own Liberty files at the same grid point. Two pictures are
made at build time under build/datasheets/ (never committed): the layout, rendered from the
GDS by KLayout with the kit's layer properties, and delay against load at typ for the worst arc.

Every number is printed with a fixed format and everything is in a fixed order, so the same
build gives the same bytes."""
from __future__ import annotations

import json
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from . import paths, verilog
from .cell import LIBRARY, Cell, load
from .flow import read_status

DOC_DIR = paths.ROOT / "doc" / "datasheets"
CORNERS = ("typ", "slow", "fast")
# the kit Liberty's file names, which our Liberty files share
CORNER_NAMES = {"typ": "typ_1p20V_25C", "slow": "slow_1p08V_125C", "fast": "fast_1p32V_m40C"}
LOAD_FF = 10.0          # the bench's load; between the grid's 1 and 23.4 fF, interpolated
IMG_LINK = "../../build/datasheets"   # from doc/datasheets/ to the default build folder


class DatasheetError(RuntimeError):
    pass


def image_dir() -> Path:
    return paths.BUILD / "datasheets"


# ------------------------------------------------------------------ the kit's nearest cells

@dataclass(frozen=True)
class Kit:
    cells: tuple[str, ...]          # single kit cells, base names without the drive
    why: str
    composite: tuple[tuple[str, int], ...] = ()   # (base name, count): a kit build of the function
    composite_what: str = ""


_FA = Kit(("sg13g2_xor2", "sg13g2_mux2", "sg13g2_a21o"),
          "The kit has no full adder. Its sum is a three-input XOR, two `sg13g2_xor2` in the kit; "
          "its carry is a majority, which the kit builds as a mux selected by A ^ B "
          "(`sg13g2_mux2`) or from AND-OR gates (`sg13g2_a21o` is the nearest single one). "
          "The composite row is the bench's kit full adder.",
          (("sg13g2_xor2", 2), ("sg13g2_mux2", 1)), "2 x xor2 + mux2 (S = A ^ B ^ CI, CO = mux(A ^ B; A, CI))")
_CMP = Kit(("sg13g2_xor2", "sg13g2_mux2", "sg13g2_a21o"),
           "The kit has no compressor or full adder. A 4:2 compressor is two full adders; the kit "
           "builds each from two `sg13g2_xor2` and a `sg13g2_mux2` (its carry mux); "
           "`sg13g2_a21o` is the nearest single AND-OR cell for a majority.",
           (("sg13g2_xor2", 4), ("sg13g2_mux2", 2)), "two kit full adders, 4 x xor2 + 2 x mux2")
KIT = {
    "xor2": Kit(("sg13g2_xor2",), "Same function: the kit's two-input XOR."),
    "xnor2": Kit(("sg13g2_xnor2",), "Same function: the kit's two-input XNOR."),
    "maj3": Kit(("sg13g2_a21o", "sg13g2_o21ai", "sg13g2_nand2"),
                "The kit has no majority gate. The nearest single cells are the AND-OR "
                "`sg13g2_a21o` (A1 & A2 | B1, non-inverting like ours) and the OR-AND-invert "
                "`sg13g2_o21ai`; with `sg13g2_nand2` they make the composite row, the carry of the bench's "
                "five-cell kit adder.",
                (("sg13g2_nand2", 2), ("sg13g2_o21ai", 1)),
                "CO = nand(nand(A, B), o21ai(A, B, CI)), 2 x nand2 + o21ai"),
    "cmp42": _CMP,
}


def kit_family(cell: Cell) -> Kit:
    t = cell.topology
    if t in KIT:
        return KIT[t]
    if t.startswith("xor"):
        return KIT["xor2"]
    if t.startswith("xnor"):
        return KIT["xnor2"]
    if sorted(cell.outputs) == ["CO", "S"]:
        return _FA
    raise DatasheetError(f"{cell.name}: datasheet: no kit comparison for topology '{t}'")


def drive(cell: str) -> int:
    m = re.search(r"_(\d+)$", cell)
    return int(m.group(1)) if m else 1


def kit_lib(corner: str) -> Path:
    return paths.pdk_root() / "libs.ref/sg13g2_stdcell/lib" / f"sg13g2_stdcell_{CORNER_NAMES[corner]}.lib"


@lru_cache(maxsize=None)
def _kit_text(corner: str) -> str:
    f = kit_lib(corner)
    if not f.is_file():
        raise DatasheetError(f"kit: datasheet: no kit Liberty {f}")
    return f.read_text()


def _block(text: str, start: int) -> tuple[str, int]:
    """The body of the group whose '{' is at or after start, and the index after its '}'."""
    i = text.index("{", start)
    depth = 0
    for j in range(i, len(text)):
        if text[j] == "{":
            depth += 1
        elif text[j] == "}":
            depth -= 1
            if depth == 0:
                return text[i + 1:j], j + 1
    raise DatasheetError("kit: datasheet: unbalanced braces in the kit Liberty")


def _groups(body: str, kind: str) -> list[tuple[str, str]]:
    """Top-level groups `kind (name) { ... }` of a group body, as (name, body)."""
    out, pos = [], 0
    pat = re.compile(r"\b" + re.escape(kind) + r"\s*\(\s*\"?([^\")]*)\"?\s*\)\s*\{")
    depth_at = _depths(body)
    while True:
        m = pat.search(body, pos)
        if not m:
            return out
        inner, end = _block(body, m.end() - 1)
        if depth_at[m.start()] == 0:
            out.append((m.group(1), inner))
        pos = end


def _depths(body: str) -> list[int]:
    d, out = 0, []
    for ch in body:
        if ch == "}":
            d -= 1
        out.append(d)
        if ch == "{":
            d += 1
    return out


def _attr(body: str, name: str) -> str | None:
    m = re.search(r"^\s*" + re.escape(name) + r"\s*:\s*\"?([^\";]*)\"?\s*;", body, re.M)
    return m.group(1).strip() if m else None


def _table(body: str) -> tuple[list[float], list[float], list[list[float]]]:
    i1 = [float(x) for x in re.search(r'index_1\s*\("([^"]*)"\)', body).group(1).split(",")]
    i2 = [float(x) for x in re.search(r'index_2\s*\("([^"]*)"\)', body).group(1).split(",")]
    vals = re.search(r"values\s*\((.*?)\)\s*;", body, re.S).group(1)
    rows = [[float(x) for x in r.split(",")] for r in re.findall(r'"([^"]*)"', vals)]
    return i1, i2, rows


@lru_cache(maxsize=None)
def kit_cell(corner: str, name: str) -> dict:
    """A kit cell from the kit's Liberty: area, input pin capacitance (pF), leakage (pW) and
    its delay tables (ns by ns, pF), state-dependent arcs where the cell has them."""
    text = _kit_text(corner)
    m = re.search(r"^\s*cell\s*\(\s*\"?" + re.escape(name) + r"\"?\s*\)\s*\{", text, re.M)
    if not m:
        raise DatasheetError(f"{name}: datasheet: not in the kit Liberty {kit_lib(corner).name}")
    body, _ = _block(text, m.end() - 1)
    caps, tables = {}, []
    for pin, pb in _groups(body, "pin"):
        if _attr(pb, "direction") == "input":
            caps[pin] = float(_attr(pb, "capacitance"))
        for _, tb in _groups(pb, "timing"):
            for kind in ("cell_rise", "cell_fall"):
                for _, t in _groups(tb, kind):
                    tables.append({"pin": _attr(tb, "related_pin"), "output": pin,
                                   "when": _attr(tb, "when") or "", "edge": kind, "table": _table(t)})
    if any(t["when"] for t in tables):
        tables = [t for t in tables if t["when"]]
    return {"name": name, "area": float(_attr(body, "area")), "caps_pF": caps,
            "leakage_pW": float(_attr(body, "cell_leakage_power")), "tables": tables}


def kit_names(cell: Cell) -> list[str]:
    """The kit cells beside a cell: at its drive where the kit has that drive, else at _1."""
    names = _kit_names_in_lib()
    out = []
    for base in kit_family(cell).cells:
        want = f"{base}_{drive(cell.name)}"
        out.append(want if want in names else f"{base}_1")
    return out


@lru_cache(maxsize=None)
def _kit_names_in_lib() -> frozenset[str]:
    return frozenset(re.findall(r"^\s*cell\s*\(\s*\"?(sg13g2_\w+?)\"?\s*\)", _kit_text("typ"), re.M))


# ------------------------------------------------------------------ numbers from the tables

def interp(xs: list[float], ys: list[float], x: float) -> float:
    """Linear interpolation between the two grid points around x (x inside the grid)."""
    for k in range(len(xs) - 1):
        if xs[k] <= x <= xs[k + 1]:
            t = (x - xs[k]) / (xs[k + 1] - xs[k])
            return ys[k] + t * (ys[k + 1] - ys[k])
    raise ValueError(f"{x} outside the grid {xs[0]}..{xs[-1]}")


def char_result(cell: str, corner: str) -> dict:
    f = paths.cell_build(cell) / "char" / f"char_{corner}.json"
    if not f.is_file():
        raise DatasheetError(f"{cell}: datasheet: no char result {f}")
    return json.loads(f.read_text())


def edges(ch: dict) -> list[dict]:
    """Every (arc, output edge) with its delay at the smallest slew and LOAD_FF, in ps."""
    loads_ff = [x * 1e3 for x in ch["loads_pF"]]
    out = []
    for a in ch["arcs"]:
        for oe in ("rise", "fall"):
            ie = oe if a["sense"] == "positive_unate" else ("fall" if oe == "rise" else "rise")
            row = [v * 1e12 for v in a[f"cell_{oe}"][0]]
            out.append({"arc": a, "name": f"{a['pin']} {ie} -> {a['output']} {oe}",
                        "when": a["when"], "edge": oe, "row_ps": row,
                        "ps": interp(loads_ff, row, LOAD_FF)})
    return out


def summary(ch: dict) -> dict:
    """A cell's figures at one corner: worst and best delay (smallest slew, LOAD_FF), input
    capacitance, leakage, internal energy per output transition."""
    es = edges(ch)
    worst = max(es, key=lambda e: (e["ps"], e["name"], e["when"]))
    best = min(es, key=lambda e: (e["ps"], e["name"], e["when"]))
    loads_ff = [x * 1e3 for x in ch["loads_pF"]]
    energy = []
    for a in ch["arcs"]:
        for k in ("rise_power", "fall_power"):
            energy.append(interp(loads_ff, [v * 1e15 for v in a[k][0]], LOAD_FF))
    caps = [(c["rise"] + c["fall"]) / 2 * 1e15 for c in ch["pin_cap_F"].values()]
    leak = list(ch["leakage_W"].values())
    return {"worst_ps": worst["ps"], "worst_arc": worst["name"], "worst_when": worst["when"],
            "best_ps": best["ps"], "best_arc": best["name"], "best_when": best["when"],
            "cap_max_fF": max(caps), "cap_min_fF": min(caps),
            "leak_pW": sum(leak) / len(leak) * 1e12, "leak_max_pW": max(leak) * 1e12,
            "energy_fJ": sum(energy) / len(energy), "slew_ps": ch["slews_ns"][0] * 1e3,
            "worst_edge": worst}


def kit_summary(corner: str, name: str) -> dict:
    k = kit_cell(corner, name)
    best = worst = None
    for t in k["tables"]:
        i1, i2, rows = t["table"]
        ps = interp([x * 1e3 for x in i2], [v * 1e3 for v in rows[0]], LOAD_FF)
        if worst is None or ps > worst[0]:
            worst = (ps, t)
        if best is None or ps < best[0]:
            best = (ps, t)
    caps = [c * 1e3 for c in k["caps_pF"].values()]
    return {"name": name, "area": k["area"], "cap_max_fF": max(caps), "leak_pW": k["leakage_pW"],
            "worst_ps": worst[0], "best_ps": best[0], "slew_ps": k["tables"][0]["table"][0][0] * 1e3,
            "worst_table": worst[1]}


# ------------------------------------------------------------------ the page

def truth_table(cell: Cell) -> list[tuple[tuple[int, ...], tuple[int, ...]]]:
    """Every input vector (first input the most significant) and the outputs, as the cell's
    Verilog model gives them in Icarus (the one reference every check uses)."""
    table = verilog.truth_table(cell, paths.cell_build(cell.name) / "datasheet_truth", "datasheets")
    return [(bits, tuple(table[bits][o] for o in cell.outputs)) for bits in sorted(table)]


def symbol(cell: Cell) -> str:
    n = max(len(cell.inputs), len(cell.outputs))
    w = len(cell.name) + 2
    iw = max(len(p) for p in cell.inputs)
    L = [" " * (iw + 4) + "+" + "-" * w + "+"]
    for k in range(n):
        i = cell.inputs[k] if k < len(cell.inputs) else ""
        o = cell.outputs[k] if k < len(cell.outputs) else ""
        mid = f" {cell.name} " if k == (n - 1) // 2 else " " * w
        left = f"{i:<{iw}} -->" if i else " " * (iw + 4)
        right = f"--> {o}" if o else ""
        L.append(f"{left}|{mid}|{right}".rstrip())
    L.append(" " * (iw + 4) + "+" + "-" * w + "+")
    return "\n".join(L)


def f2(x: float) -> str:
    s = f"{x:.2f}"
    return "0.00" if s == "-0.00" else s


def f1(x: float) -> str:
    s = f"{x:.1f}"
    return "0.0" if s == "-0.0" else s


def page(name: str, images: bool = True) -> str:
    """The datasheet's Markdown; raises DatasheetError naming the cell if data are missing."""
    cell = load(name)
    lay = read_status(name, "layout")
    if lay["status"] != "ok":
        raise DatasheetError(f"{name}: datasheet: layout step {lay['status']}")
    ld = lay["data"]
    chars = {c: char_result(name, c) for c in CORNERS}
    sums = {c: summary(chars[c]) for c in CORNERS}
    kit = kit_family(cell)
    knames = kit_names(cell)
    typ = chars["typ"]
    L = [f"# {name}", "",
         f"{cell.description}. Library `{LIBRARY}`, IHP SG13G2, {ld['height_um']:.2f} um row on the kit's CoreSite.",
         "",
         f"Generated by `make datasheets` from this cell's {'layout, char and bench' if _bench(name) else 'layout and char'} "
         "results; do not edit. Delays, capacitances and energies come from the cell's own NLDM tables "
         "(ngspice on the Magic extraction with every capacitance).", "",
         "## Symbol and function", "", "```", symbol(cell), "```", ""]
    for o in cell.outputs:
        L.append(f"- `{o} = {cell.function[o]}`")
    L.append("")
    if len(cell.inputs) <= 3:
        L += ["| " + " | ".join(cell.inputs) + " | " + " | ".join(cell.outputs) + " |",
              "|" + "---|" * (len(cell.inputs) + len(cell.outputs))]
        for bits, outs in truth_table(cell):
            L.append("| " + " | ".join(map(str, bits)) + " | " + " | ".join(map(str, outs)) + " |")
        L.append("")
    L += ["## Size", "",
          "| transistors | width um | height um | area um2 |", "|---|---|---|---|",
          f"| {ld['transistors']} | {ld['width_um']:.2f} | {ld['height_um']:.2f} | {ld['area_um2']:.2f} |", "",
          "## Pins (typ)", "",
          "| pin | direction | function | capacitance rise fF | fall fF |", "|---|---|---|---|---|"]
    for p in cell.inputs:
        c = typ["pin_cap_F"][p]
        L.append(f"| {p} | input | | {f2(c['rise'] * 1e15)} | {f2(c['fall'] * 1e15)} |")
    for o in cell.outputs:
        L.append(f"| {o} | output | `{_cell_text(cell.function[o])}` | | |")
    L += ["", "## Delay and power at each corner", "",
          f"Input transition {f1(sums['typ']['slew_ps'])} ps (the grid's smallest, 20-80 %), load {LOAD_FF:g} fF "
          "(linear between the grid's 1 and 23.4 fF); delay 50 % to 50 %, worst and best over every "
          "state-dependent arc and output edge. Input capacitance: the largest pin, mean of rise and fall. "
          "Leakage: mean over the input states (the Liberty `cell_leakage_power`). Internal energy: "
          "mean over arcs and edges of the Liberty internal power, per output transition.", "",
          "| corner | worst delay ps | worst arc | best delay ps | best arc | input cap fF | leakage pW | internal energy fJ |",
          "|---|---|---|---|---|---|---|---|"]
    for c in CORNERS:
        s, ch = sums[c], chars[c]
        L.append(f"| {c} ({ch['vdd']:g} V, {ch['temp']:g} C) | {f1(s['worst_ps'])} | {_arc(s, 'worst')} | "
                 f"{f1(s['best_ps'])} | {_arc(s, 'best')} | {f2(s['cap_max_fF'])} | {f1(s['leak_pW'])} | "
                 f"{f2(s['energy_fJ'])} |")
    L += ["", "## Beside the kit (typ)", "", kit.why + _drive_note(cell, knames), "",
          "Kit figures are read from the kit's own Liberty (`sg13g2_stdcell_typ_1p20V_25C.lib`) at the "
          "same grid point: smallest input transition, 10 fF interpolated; worst and best over its "
          "state-dependent arcs where it has them.", "",
          "| cell | area um2 | largest input cap fF | worst delay ps | best delay ps | leakage pW |",
          "|---|---|---|---|---|---|"]
    s = sums["typ"]
    L.append(f"| **{name}** | {ld['area_um2']:.2f} | {f2(s['cap_max_fF'])} | {f1(s['worst_ps'])} | "
             f"{f1(s['best_ps'])} | {f1(s['leak_pW'])} |")
    for k in knames:
        ks = kit_summary("typ", k)
        L.append(f"| {k} | {ks['area']:.2f} | {f2(ks['cap_max_fF'])} | {f1(ks['worst_ps'])} | "
                 f"{f1(ks['best_ps'])} | {f1(ks['leak_pW'])} |")
    if kit.composite:
        parts = [(f"{b}_1", n) for b, n in kit.composite]
        area = sum(kit_cell("typ", k)["area"] * n for k, n in parts)
        L.append(f"| kit composite (drive 1 cells): {kit.composite_what} | {area:.2f} | - | - | - | - |")
        L += ["", "The composite's area is the sum of its cells' Liberty areas; a chain of cells has no "
              "single Liberty arc, so its delay is not given here (the bench measures it: reports/bench.md)."]
    L.append("")
    b = _bench(name)
    L += ["## Bench at 10 fF", ""]
    if b:
        L += ["The paper's bench (`make bench`): inputs through two inverters, 10 fF on every output; "
              "worst delay over the 27 patterns and the walk; power from the cell's supply; "
              "PDP with drivers adds the input inverters' supply (reports/bench.md).", "",
              "| corner | worst delay ps | arc | cell power uW | drivers uW | PDP fJ | PDP with drivers fJ | fmax GHz |",
              "|---|---|---|---|---|---|---|---|"]
        for c in ("typ", "slow"):
            r = b["corners"].get(c)
            if not r:
                continue
            if r.get("delay_ps") is None:
                L.append(f"| {c} | - | function fails | {r['power_uW']:.3f} | {r['driver_power_uW']:.3f} | - | - | - |")
                continue
            L.append(f"| {c} | {r['delay_ps']:.2f} | {r['arc']} | {r['power_uW']:.3f} | "
                     f"{r['driver_power_uW']:.3f} | {r['pdp_fJ']:.3f} | {r['pdp_total_fJ']:.3f} | "
                     f"{r['fmax_GHz']:.3f} |")
    elif sorted(cell.outputs) == ["CO", "S"]:
        L.append("The bench step has not run for this cell in this build (`make bench`), so there are no "
                 "bench figures here yet.")
    else:
        L.append("Not an adder: the bench covers the full adders (reports/bench.md).")
    L.append("")
    if images:
        L += ["## Pictures", "",
              "Generated by `make datasheets` into `build/datasheets/` (not committed; run it to see them).", "",
              f"![layout of {name}]({IMG_LINK}/{name}_layout.png)", "",
              "Layout: the cell's GDS rendered by KLayout with the kit's layer properties (sg13g2.lyp).", "",
              f"![delay against load]({IMG_LINK}/{name}_delay.png)", "",
              f"Delay against load at typ, smallest input transition, for the worst arc "
              f"({sums['typ']['worst_arc']}{_when(sums['typ']['worst_when'])}), beside the worst arc of "
              f"{knames[0]}.", ""]
    return "\n".join(L)


def _cell_text(expr: str) -> str:
    """An expression inside a Markdown table cell: its | escaped."""
    return expr.replace("|", "\\|")


def _when(w: str) -> str:
    return f" when {w}" if w else ""


def _arc(s: dict, which: str) -> str:
    return s[f"{which}_arc"] + _when(s[f"{which}_when"])


def _drive_note(cell: Cell, knames: list[str]) -> str:
    d = drive(cell.name)
    if d == 1:
        return ""
    low = [k for k in knames if not k.endswith(f"_{d}")]
    if not low:
        return f" Kit cells at drive {d}, as this cell."
    return (f" Kit cells at drive {d} where the kit has it; {', '.join(low)} "
            f"{'exists' if len(low) == 1 else 'exist'} only at drive 1.")


def _bench(name: str) -> dict | None:
    st = read_status(name, "bench")
    if st["status"] != "ok" or not st["data"].get("corners"):
        return None
    return st["data"]


# ------------------------------------------------------------------ pictures

def layout_png(name: str, out: Path) -> Path:
    """The cell's GDS rendered by KLayout (batch LayoutView) with the kit's .lyp."""
    import klayout.db as db
    import klayout.lay as lay
    gds = paths.cell_build(name) / "layout" / f"{name}.gds"
    if not gds.is_file():
        raise DatasheetError(f"{name}: datasheet: no GDS {gds}")
    lyp = paths.pdk_root() / "libs.tech/klayout/tech/sg13g2.lyp"
    v = lay.LayoutView()
    v.load_layout(str(gds))
    v.load_layer_props(str(lyp))
    v.max_hier()
    for k, val in (("background-color", "#ffffff"), ("grid-visible", "false"), ("text-visible", "true")):
        v.set_config(k, val)
    v.zoom_fit()
    box = v.active_cellview().cell.dbbox()
    scale = 70.0    # pixels per um
    w, h = int(box.width() * scale) + 40, int(box.height() * scale) + 40
    f = out / f"{name}_layout.png"
    v.save_image_with_options(str(f), w, h, 0, 0, 0, db.DBox(), False)
    return f


def delay_png(name: str, out: Path, kit_name: str) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    ch = char_result(name, "typ")
    s = summary(ch)
    e = s["worst_edge"]
    loads = [x * 1e3 for x in ch["loads_pF"]]
    ks = kit_summary("typ", kit_name)
    i1, i2, rows = ks["worst_table"]["table"]
    fig, ax = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    ax.plot(loads, e["row_ps"], "o-", label=f"{name}: {e['name']}")
    ax.plot([x * 1e3 for x in i2], [v * 1e3 for v in rows[0]], "s--",
            label=f"{kit_name}: {ks['worst_table']['pin']} -> {ks['worst_table']['output']} "
                  f"{ks['worst_table']['edge'].replace('cell_', '')}")
    ax.axvline(LOAD_FF, color="0.6", lw=0.8)
    ax.set_xlabel("load fF")
    ax.set_ylabel("delay ps")
    ax.set_title(f"typ, input transition {f1(s['slew_ps'])} ps", fontsize=9)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    f = out / f"{name}_delay.png"
    fig.savefig(f, metadata={"Software": None})
    plt.close(fig)
    return f


# ------------------------------------------------------------------ the command

def status(cells: list[str]) -> tuple[list[str], list[str], list[str]]:
    """(passing, rejected, errors): cells whose char step passed and that are admitted in this
    build; cells rejected by char or refused admission; cells whose char step is missing or
    failed."""
    from .admission import NOT_RUN, refusal
    good, rejected, errors = [], [], []
    for c in sorted(cells):
        why = refusal(c)
        st = read_status(c, "char")
        if why and why[0].startswith(NOT_RUN):
            errors.append(f"{c}: datasheet: needs the admit step ({why[0]})")
        elif why:
            rejected.append(c)
        elif st["status"] != "ok":
            errors.append(f"{c}: datasheet: needs the char step ({st['status']}: "
                          f"{st.get('message', 'not run')})")
        elif st["data"].get("rejected"):
            rejected.append(c)
        else:
            good.append(c)
    return good, rejected, errors


def write(cells: list[str], out: Path = DOC_DIR, images: bool = True, say=print) -> tuple[list[Path], list[str]]:
    """Datasheets of the passing cells among `cells`; returns (files written, error lines).
    A rejected cell's old datasheet is removed; a cell whose char step is missing keeps its."""
    good, rejected, errors = status(cells)
    out.mkdir(parents=True, exist_ok=True)
    files = []
    for c in rejected:
        (out / f"{c}.md").unlink(missing_ok=True)
    for c in good:
        try:
            text = page(c, images)
            if images:
                img = image_dir()
                img.mkdir(parents=True, exist_ok=True)
                layout_png(c, img)
                delay_png(c, img, kit_names(load(c))[0])
        except DatasheetError as e:
            errors.append(str(e))
            continue
        f = out / f"{c}.md"
        _write(f, text)
        files.append(f)
        say(f"[ufabench] datasheet: {f.relative_to(paths.ROOT) if f.is_relative_to(paths.ROOT) else f}")
    _write(out / "README.md", index(out))
    return files, errors


def index(out: Path) -> str:
    L = ["# Datasheets", "",
         "One page per cell that passed characterisation, generated by `make datasheets`; do not edit. "
         "Pictures are generated into `build/datasheets/` by the same target and are not committed.", "",
         "| cell | description |", "|---|---|"]
    for f in sorted(out.glob("ufa_*.md")):
        first = f.read_text().splitlines()[2] if len(f.read_text().splitlines()) > 2 else ""
        L.append(f"| [{f.stem}]({f.name}) | {first.split('. Library')[0]} |")
    return "\n".join(L) + "\n"


def _write(f: Path, text: str) -> None:
    tmp = f.with_name(f".{f.name}.tmp")
    tmp.write_text(text)
    tmp.replace(f)

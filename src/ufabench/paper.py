"""The reference paper's Table 2, read from the copied reference text (never retyped).
Context only: compared in reports, never used as a target or a threshold.

The document is found by its title in ../shared/references/INDEX.md ("SS16T: a low-power full
adder built on one XOR module (reference comparison of seven adders)"), section "Table 2
(Simulation Results for 1.8V, 10fF and 100MHz)". A missing index, document or section, a
missing row or a row that cannot be read is one PaperError naming the document and section."""
from __future__ import annotations

import re
from pathlib import Path

from . import paths

REFERENCES = paths.ROOT.parent / "shared" / "references"
TITLE = "SS16T: a low-power full adder built on one XOR module"
SECTION = "Table 2"
# paper name -> our topology
TOPOLOGY = {"SS16T": "ss16t", "26T": "26t", "MB12T": "mb12t", "16T": "16t", "NEW14T": "n14t",
            "SERF": "serf", "CCMOS": "cmos28"}
ROW = re.compile(r"(\w+) (\d+(?:\.\d+)?) (\d+\.\d+) (\d+\.\d+) (\d+\.\d+)")


class PaperError(RuntimeError):
    pass


def document(index: Path = REFERENCES / "INDEX.md", title: str = TITLE) -> Path:
    """The file INDEX.md lists under the title that begins with `title`."""
    if not index.is_file():
        raise PaperError(f"the reference index {index} is missing (looking for '{title}')")
    for line in index.read_text().splitlines():
        cols = [c.strip() for c in line.strip().strip("|").split("|")]
        if line.startswith("|") and len(cols) > 1 and cols[0].startswith(title):
            path = index.parent / cols[1]
            if not path.is_file():
                raise PaperError(f"'{title}': INDEX.md lists it as {cols[1]}, which is not in {index.parent}")
            return path
    raise PaperError(f"{index} lists no document titled '{title}'")


def table2(index: Path = REFERENCES / "INDEX.md") -> dict[str, dict]:
    """Rows 'NAME PWR(uW) DLY(ns) PDP(fJ) FMAX(GHz)' of Table 2 (1.8 V, 10 fF, 100 MHz): every
    topology of TOPOLOGY, each once."""
    where = f"'{TITLE}', section '{SECTION}'"
    lines = document(index).read_text().splitlines()
    head = [k for k, l in enumerate(lines) if l.strip().startswith(f"{SECTION}:")]
    if not head:
        raise PaperError(f"{where}: no such section in the document")
    rows = {}
    for line in lines[head[0] + 1:]:
        s = line.strip()
        words = s.split()
        if words and words[0] in TOPOLOGY:
            m = ROW.fullmatch(s)
            if not m:
                raise PaperError(f"{where}: cannot read the row '{s}'")
            pwr, dly, pdp, fmax = (float(x) for x in m.groups()[1:])
            rows[TOPOLOGY[m.group(1)]] = {"name": m.group(1), "power_uW": pwr, "delay_ns": dly,
                                          "pdp_printed_fJ": pdp, "fmax_GHz": fmax,
                                          "pdp_recomputed_fJ": round(pwr * dly, 1)}
        elif rows:
            break                           # the first line after the rows ends the table
    missing = [n for n, t in TOPOLOGY.items() if t not in rows]
    if missing:
        raise PaperError(f"{where}: no row for {', '.join(missing)}")
    return rows

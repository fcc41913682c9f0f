"""klayout-pex (kpex) 2.5D extraction of a cell's GDS with the kit's ihp_sg13g2 technology.

kpex needs Python 3.12; `make setup` puts it in its own venv, .venv-kpex (KPEX to point
elsewhere). kpex first runs its own LVS: it is given the hand-written CDL, and the run is
accepted only when that LVS says "Netlists match", so the parasitics hang on the same nets
as the schematic. The SPICE it writes names internal nets `\\$12` and instances `X$1`;
these are renamed to plain names for ngspice."""
from __future__ import annotations

import os
import re
from pathlib import Path

from . import paths
from .run import StepError, tool


def kpex_exe(name: str = "-", step: str = "bench") -> Path:
    exe = Path(os.environ.get("KPEX") or paths.ROOT / ".venv-kpex/bin/kpex")
    if not exe.is_file():
        raise StepError(name, step, f"klayout-pex not installed ({exe}); run make setup")
    return exe


def clean(text: str) -> str:
    """kpex's SPICE for ngspice: `\\$N` nets become `kpex_nN`, `$` in names becomes `_`."""
    text = re.sub(r"\\\$(\w+)", r"kpex_n\1", text)
    return text.replace("$", "_")


def extract(name: str, gds: Path, cdl: Path, outdir: Path, step: str = "bench") -> Path:
    """Run kpex --2.5D (capacitances only, like the Magic extraction) and return a netlist
    ngspice reads, with subcircuit `name`."""
    outdir.mkdir(parents=True, exist_ok=True)
    log = outdir / "kpex.log"
    exe = kpex_exe(name, step)
    env = paths.tool_env()
    env["PDK"] = "ihp-sg13g2"
    text = tool([str(exe), "extract", "--pdk", "ihp_sg13g2", "--gds", str(gds), "--schematic", str(cdl),
                 "--cell", name, "--2.5D", "--mode", "CC", "--threads", "1", "--out-dir", str(outdir / "run")],
                log, outdir, name, step, timeout=900, env=env)
    if "Netlists match" not in text:
        raise StepError(name, step, "kpex's LVS against the hand-written CDL did not match", log)
    found = sorted((outdir / "run").rglob(f"{name}_k25d_pex_netlist.spice"))
    if not found:
        raise StepError(name, step, "kpex wrote no 2.5D netlist", log)
    out = outdir / f"{name}_kpex.spice"
    out.write_text(clean(found[0].read_text()))
    return out


def summary(netlist: Path) -> dict:
    caps, devices = [], 0
    for line in netlist.read_text().splitlines():
        if re.match(r"^C\S*\s", line):
            v = line.split()[3]
            m = re.match(r"^([-+0-9.eE]+)f$", v)
            caps.append(float(m.group(1)) if m else float(v) * 1e15)
        elif re.match(r"^X\S*\s.*sg13_lv_[np]mos", line):
            devices += 1
    return {"capacitors": len(caps), "cap_total_fF": round(sum(caps), 3), "devices": devices}

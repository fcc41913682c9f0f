"""Where things are: the repository, the build folder, the kit and the tools."""
from __future__ import annotations

import os
import shutil
from pathlib import Path

ROOT = Path(os.environ.get("UFA_ROOT", Path(__file__).resolve().parents[2]))
CELLS_DIR = Path(os.environ.get("UFA_CELLS", ROOT / "cells"))
BUILD = Path(os.environ.get("UFA_BUILD", ROOT / "build"))
REPORTS = ROOT / "reports"
BLOCKS_DIR = Path(os.environ.get("UFA_BLOCKS", ROOT / "blocks"))
# what the project is given beside it: the specification, the reference documents
SHARED = Path(os.environ.get("UFA_SHARED", ROOT.parent / "shared"))
PDK_NAME = "ihp-sg13g2"


class SetupError(RuntimeError):
    """Something outside the project (kit, tool, environment) is missing or wrong."""


def write_whole(path: Path, text: str) -> None:
    """Write by rename, so a reader in another thread or process never sees the file
    half-written (parallel runs share .spiceinit and the RCA netlist)."""
    import threading
    tmp = path.with_name(f".{path.name}.{os.getpid()}.{threading.get_ident()}")
    tmp.write_text(text)
    os.replace(tmp, path)


def cores() -> int:
    """CPUs this process may run on (as `nproc` counts them: taskset and cgroups narrow it)."""
    return len(os.sched_getaffinity(0))


def jobs() -> int:
    """Parallel cells, and machine-wide simulator slots: UFA_JOBS, else the core count."""
    return int(os.environ.get("UFA_JOBS") or cores())


def pdk_root() -> Path:
    pdk = os.environ.get("PDK")
    if pdk != PDK_NAME:
        raise SetupError(f"PDK is '{pdk}'; ufabench needs PDK={PDK_NAME} (make sets it)")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SetupError("PDK_ROOT is not set (e.g. PDK_ROOT=/opt/pdk)")
    kit = Path(root) / PDK_NAME
    if not (kit / "libs.tech").is_dir():
        raise SetupError(f"PDK_ROOT={root} has no {PDK_NAME}/libs.tech")
    return kit


def tool_env() -> dict[str, str]:
    env = dict(os.environ)
    env["PDK"] = PDK_NAME
    env["PDK_ROOT"] = str(pdk_root().parent)
    env.setdefault("TMPDIR", "/tmp")
    return env


def tool(name: str) -> str:
    path = shutil.which(name)
    if not path:
        raise SetupError(f"tool '{name}' is not on PATH")
    return path


def kit_python() -> str:
    """The Python with the klayout module that the kit's run_drc.py / run_lvs.py need."""
    exe = os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python"
    if not Path(exe).exists():
        raise SetupError(f"kit Python '{exe}' not found (set PYTHON_EXE)")
    return exe


def magicrc() -> Path:
    return pdk_root() / "libs.tech/magic/ihp-sg13g2.magicrc"


def stdcell_gds() -> Path:
    return stdcell_ref("gds") / "sg13g2_stdcell.gds"


def cell_build(name: str) -> Path:
    return BUILD / "cells" / name


def flow_home() -> Path:
    """OpenROAD-flow-scripts (FLOW_HOME) with its ihp-sg13g2 platform."""
    home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (home / "Makefile").is_file() or not (home / "platforms" / PDK_NAME).is_dir():
        raise SetupError(f"no OpenROAD-flow-scripts with the {PDK_NAME} platform at FLOW_HOME={home}")
    return home


def stdcell_ref(kind: str) -> Path:
    """The kit's sg13g2_stdcell views (libs.ref): kind is cdl, gds, lef, lib, verilog."""
    return pdk_root() / "libs.ref" / "sg13g2_stdcell" / kind

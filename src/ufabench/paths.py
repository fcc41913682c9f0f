"""Where things are: the repository, the build folder, the kit and the tools."""
from __future__ import annotations

import os
import shutil
import subprocess
from pathlib import Path

# the real ones, for the kit-and-tools hash: tests swap paths.tool and subprocess.run for
# stand-ins, and the hash must stay that of the machine's tools
_WHICH, _RUN = shutil.which, subprocess.run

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
    return _kit_python()


def _kit_python() -> str:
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


# What the flow reads from the kit, and the tools whose output it keeps: every step's
# fingerprint (flow.fingerprint) includes a hash of both, so a new kit or tool version makes
# every step, and so every view, stale.
KIT_INPUTS = ("libs.tech/ngspice", "libs.tech/klayout/tech", "libs.tech/magic", "libs.ref/sg13g2_stdcell")
TOOL_VERSIONS = (("magic", ("--version",)), ("ngspice", ("-v",)), ("klayout", ("-v",)),
                 ("openroad", ("-version",)), ("sta", ("-version",)), ("iverilog", ("-V",)))


def kit_tools_hash(root: Path, versions: dict[str, str]) -> str:
    """Hash of every file under the kit folders the flow reads (KIT_INPUTS, below the kit
    root), by path and content, and of the tool version strings."""
    import hashlib
    h = hashlib.sha256()
    for sub in KIT_INPUTS:
        folder = root / sub
        if not folder.is_dir():
            raise SetupError(f"kit folder {folder} is missing")
        for f in sorted(folder.rglob("*")):
            if f.is_file():
                h.update(f.relative_to(root).as_posix().encode() + b"\0")
                h.update(f.read_bytes())
    for name in sorted(versions):
        h.update(f"{name}={versions[name]}\n".encode())
    return h.hexdigest()


def tool_version(name: str, args: tuple[str, ...]) -> str:
    """The first line of a tool's version output that holds a digit; SetupError if the tool
    cannot say (a hang guard of 120 s, then the same)."""
    exe = _WHICH(name)
    if not exe:
        raise SetupError(f"tool '{name}' is not on PATH")
    try:
        p = _RUN([exe, *args], capture_output=True, text=True, timeout=120,
                 stdin=subprocess.DEVNULL, env=tool_env())
    except (OSError, subprocess.TimeoutExpired) as e:
        raise SetupError(f"tool '{name}' did not report its version: {e}") from None
    for line in (p.stdout + "\n" + p.stderr).splitlines():
        if any(c.isdigit() for c in line):
            return line.strip()
    raise SetupError(f"tool '{name}' printed no version ({' '.join(args)})")


_KIT_TOOLS: list[str] = []


def kit_and_tools() -> str:
    """kit_tools_hash of this machine's kit and tools, computed once per process."""
    if not _KIT_TOOLS:
        versions = {name: tool_version(name, args) for name, args in TOOL_VERSIONS}
        versions["klayout-python"] = _klayout_module_version()
        _KIT_TOOLS.append(kit_tools_hash(pdk_root(), versions))
    return _KIT_TOOLS[0]


def _klayout_module_version() -> str:
    """The klayout module of the kit's Python (the one run_drc.py and run_lvs.py run on)."""
    try:
        p = _RUN([_kit_python(), "-c", "import klayout; print(klayout.__version__)"],
                 capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=120)
    except (OSError, subprocess.TimeoutExpired) as e:
        raise SetupError(f"the kit Python {_kit_python()} did not report its klayout module: {e}") from None
    if p.returncode or not p.stdout.strip():
        raise SetupError(f"the kit Python {_kit_python()} has no klayout module: {p.stderr.strip()[:200]}")
    return p.stdout.strip()

"""Run external tools with a log file per call, and the one error type every step raises."""
from __future__ import annotations

import subprocess
from pathlib import Path

from .paths import SetupError, tool_env


class StepError(RuntimeError):
    """A step failed for one cell: says which cell, which step and where the log is."""

    def __init__(self, cell: str, step: str, msg: str, log: Path | None = None,
                 returncode: int | None = None):
        self.cell, self.step, self.msg, self.log = cell, step, msg, log
        self.returncode = returncode        # the tool's exit (negative: killed by that signal)
        where = f" (log: {log})" if log else ""
        super().__init__(f"{cell}: {step}: {msg}{where}")


def tool(cmd: list[str], log: Path, cwd: Path, cell: str, step: str, timeout: int = 1800,
         env: dict | None = None) -> str:
    """Run cmd, write stdout+stderr to log, return the text; raise StepError on failure."""
    log.parent.mkdir(parents=True, exist_ok=True)
    try:
        p = subprocess.run(cmd, cwd=cwd, env=env or tool_env(), stdout=subprocess.PIPE,
                           stderr=subprocess.STDOUT, text=True, timeout=timeout)
    except FileNotFoundError:
        raise StepError(cell, step, f"tool '{cmd[0]}' not found", None) from None
    except subprocess.TimeoutExpired as e:
        log.write_text((e.stdout or b"").decode(errors="replace") if isinstance(e.stdout, bytes) else (e.stdout or ""))
        raise StepError(cell, step, f"{Path(cmd[0]).name} timed out after {timeout} s", log) from None
    except SetupError as e:
        raise StepError(cell, step, str(e)) from None
    log.write_text(p.stdout)
    if p.returncode != 0:
        lines = [l.strip() for l in p.stdout.splitlines() if l.strip()]
        errs = [l for l in lines if "error" in l.lower()]
        first = (errs or lines[-1:] or ["(no output)"])[0]
        raise StepError(cell, step, f"{Path(cmd[0]).name} exited {p.returncode}: {first[:160]}", log,
                        returncode=p.returncode)
    return p.stdout

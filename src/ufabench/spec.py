"""The specification's values for every block: ../shared/spec/blocks.yaml (SDC, derates,
limits, corner/RC pairs, periods). The one place the blocks' limits come from: the flow
settings, the sign-off STA script and the judges read them here, and a test compares the
committed SDC with them."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import yaml

from . import paths


class SpecError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str          # typ, slow, fast
    liberty: str       # the Liberty corner suffix, e.g. slow_1p08V_125C
    rc: str            # nom, max, min
    rcx_rules: str     # path under $PDK_ROOT/ihp-sg13g2


@dataclass(frozen=True)
class Spec:
    clock_port: str
    uncertainty_ns: float
    clock_transition_ns: float
    io_fraction: float
    driving_cell: str
    driving_pin: str
    output_load_pf: float
    derate_early: float
    derate_late: float
    max_fanout: int
    max_transition_ns: float
    max_capacitance: str
    corners: dict[str, Corner]
    setup_scenes: tuple[str, ...]   # where setup is signed off: every one must meet it
    hold_scenes: tuple[str, ...]    # where hold is signed off: every one must meet it
    setup_corner: str               # ORFS's repair corners (its CORNERS): Liberty corners
    hold_corner: str
    hold_margin_cts_ns: float       # the flow's hold repair margins (not sign-off limits): after
    hold_margin_grt_ns: float       # clock-tree synthesis and after global routing
    blocks: dict[str, dict]

    def period(self, block: str) -> float:
        if block not in self.blocks:
            raise SpecError(f"{block}: the specification has no block '{block}' "
                            f"(it has {', '.join(self.blocks)})")
        return float(self.blocks[block]["period_ns"])


def path() -> Path:
    return paths.SHARED / "spec" / "blocks.yaml"


def load(file: Path | None = None) -> Spec:
    """Read the specification; a missing file or a missing value is an error, never a default."""
    f = file or path()
    if not f.is_file():
        raise SpecError(f"no block specification at {f}")
    try:
        d = yaml.safe_load(f.read_text())
        corners = {n: Corner(n, str(c["liberty"]), str(c["rc"]), str(c["rcx_rules"]))
                   for n, c in d["corners"].items()}
        s = Spec(clock_port=str(d["clock"]["port"]),
                 uncertainty_ns=float(d["clock"]["uncertainty_ns"]),
                 clock_transition_ns=float(d["clock"]["transition_ns"]),
                 io_fraction=float(d["io"]["delay_fraction_of_period"]),
                 driving_cell=str(d["io"]["driving_cell"]), driving_pin=str(d["io"]["driving_pin"]),
                 output_load_pf=float(d["io"]["output_load_pf"]),
                 derate_early=float(d["derate"]["early"]), derate_late=float(d["derate"]["late"]),
                 max_fanout=int(d["limits"]["max_fanout"]),
                 max_transition_ns=float(d["limits"]["max_transition_ns"]),
                 max_capacitance=str(d["limits"]["max_capacitance"]),
                 corners=corners,
                 setup_scenes=tuple(str(x) for x in d["setup_scenes"]),
                 hold_scenes=tuple(str(x) for x in d["hold_scenes"]),
                 setup_corner=str(d["setup_corner"]),
                 hold_corner=str(d["hold_corner"]),
                 hold_margin_cts_ns=float(d["repair"]["hold_margin_after_cts_ns"]),
                 hold_margin_grt_ns=float(d["repair"]["hold_margin_after_grt_ns"]),
                 blocks=dict(d["blocks"]))
    except (yaml.YAMLError, KeyError, TypeError, ValueError, AttributeError) as e:
        raise SpecError(f"{f}: not a block specification ({type(e).__name__}: {e})") from None
    for c in (s.setup_corner, s.hold_corner):
        if c not in s.corners:
            raise SpecError(f"{f}: repair corner '{c}' is not among its corners")
    for k in ("hold_margin_cts_ns", "hold_margin_grt_ns"):
        if getattr(s, k) < 0:
            raise SpecError(f"{f}: repair: a hold margin below 0 ({getattr(s, k)} ns)")
    for kind, scenes in (("setup_scenes", s.setup_scenes), ("hold_scenes", s.hold_scenes)):
        if not scenes or isinstance(d[kind], str):
            raise SpecError(f"{f}: {kind} must list at least one scene")
        for c in scenes:
            if c not in s.corners:
                raise SpecError(f"{f}: {kind}: '{c}' is not among its corners")
        if len(set(scenes)) != len(scenes):
            raise SpecError(f"{f}: {kind} names a scene twice")
    return s

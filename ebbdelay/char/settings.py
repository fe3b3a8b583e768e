"""The characterisation's settings (char/ebbdelay.char.toml) and the specification's corners."""

import dataclasses
from pathlib import Path

from .. import kit, tomlfile
from . import POINTS, CharError
from .arcs import loads

SETTINGS = Path("char/ebbdelay.char.toml")
# ngspice's largest step: at least four steps across the edge it follows, and no coarser than the 100 ps that was
# measured against the 5 ps rule ("The design of ebbdelay", Characterisation)
MAX_STEP_FRACTION = 0.25
MIN_STEP_PS = 0.1
MAX_STEP_PS = 100
LIMITS = Path("signoff/ebbdelay.limits.toml")
KEYS = {"library", "models", "osdi", "delay_pct", "slew_low_pct", "slew_high_pct", "step_fraction", "step_floor_ps",
        "step_ceiling_ps", "slews_ns",
        "max_load_ff", "least_transition_ps", "ladder_ff", "settle_factor", "min_window_ns", "probe_window_ns",
        "settled_pct", "specify_corner", "specify_slew_ns", "specify_load_ff"}


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    library_prefix: str = "ebbdelay"

    @property
    def section(self):
        return f"mos_{self.process}"

    @property
    def library(self):
        """The library's name at this corner, as the kit names its own: ebbdelay_tt_3p3V_25C."""
        volts = f"{self.vdd:.1f}".replace(".", "p")
        temp = f"m{-self.temp:g}" if self.temp < 0 else f"{self.temp:g}"
        return f"{self.library_prefix}_{self.name}_{volts}V_{temp}C"


@dataclasses.dataclass(frozen=True)
class Settings:
    library: str
    models: Path
    osdi: Path
    delay_pct: float
    slew_low_pct: float
    slew_high_pct: float
    step_fraction: float
    step_floor_ps: float
    step_ceiling_ps: float
    slews_ns: tuple
    max_load_ff: float
    least_transition_ps: float
    ladder_ff: tuple
    settle_factor: float
    min_window_ns: float
    probe_window_ns: float
    settled_pct: float
    specify_corner: str
    specify_slew_ns: float
    specify_load_ff: float
    corners: tuple
    source: str

    @property
    def loads_ff(self):
        """index_2 of every output (fF): from the ladder's first load, below every input of the library."""
        return loads(self.ladder_ff[0], self.max_load_ff)

    @property
    def slew_share(self):
        """The share of a straight ramp's full swing between the slew thresholds (0.6 for 20-80 %)."""
        return (self.slew_high_pct - self.slew_low_pct) / 100

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise CharError(f"{self.source}: no corner {name!r} in the specification (corners: "
                        f"{', '.join(c.name for c in self.corners)})")


def _increasing(table, key, values, least=0.0):
    if any(not b > a for a, b in zip(values, values[1:])) or values[0] <= least:
        table.fail(key, f"must increase from above {least:g}, not {values!r}")


def _positive(table, key):
    value = table.number(key, required=True)
    if value <= 0:
        table.fail(key, f"must be above 0, not {value!r}")
    return float(value)


def corners(path=LIMITS, prefix="ebbdelay"):
    """The specification's corners (name, process, supply, temperature) from the limits file."""
    doc = tomlfile.read(path, CharError)
    top = doc.top(f"limits {path}")
    found = []
    for table in doc.array(top, "corner", lambda i, line: f"[[corner]] {i + 1}"):
        name = table.name("name", required=True)
        process = table.name("process", required=True)
        vdd, temp = _positive(table, "vdd"), float(table.number("temp", required=True))
        found.append(Corner(name, process, vdd, temp, prefix))
    if not found:
        top.fail(None, "has no [[corner]]")
    return tuple(found)


def load(path=SETTINGS, limits=LIMITS):
    """Settings from the file, corners from the limits; kit paths resolved under PDK_ROOT."""
    doc = tomlfile.read(path, CharError)
    top = doc.top(f"characterisation settings {path}")
    top.only(KEYS)
    library = top.name("library", required=True)
    low, mid, high = (float(top.number(k, required=True)) for k in ("slew_low_pct", "delay_pct", "slew_high_pct"))
    if not 0 < low < mid < high < 100:
        top.fail("slew_low_pct", f"thresholds must lie 0 < slew_low_pct < delay_pct < slew_high_pct < 100, "
                                 f"not {low:g}, {mid:g}, {high:g}")
    slews = tuple(top.numbers("slews_ns", required=True))
    if len(slews) != POINTS:
        top.fail("slews_ns", f"must hold {POINTS} input slews, not {len(slews)}")
    _increasing(top, "slews_ns", slews)
    ladder = tuple(top.numbers("ladder_ff", required=True))
    _increasing(top, "ladder_ff", ladder)
    max_load = _positive(top, "max_load_ff")
    if ladder[-1] >= max_load:
        top.fail("ladder_ff", f"must end below max_load_ff ({max_load:g}), not at {ladder[-1]:g}")
    specify_slew = _positive(top, "specify_slew_ns")
    if specify_slew not in slews:
        top.fail("specify_slew_ns", f"must be one of slews_ns {slews!r}, not {specify_slew:g}")
    fraction = _positive(top, "step_fraction")
    if fraction > MAX_STEP_FRACTION:
        top.fail("step_fraction", f"must be at most {MAX_STEP_FRACTION:g}, not {fraction:g}")
    floor, ceiling = _positive(top, "step_floor_ps"), _positive(top, "step_ceiling_ps")
    if floor < MIN_STEP_PS:
        top.fail("step_floor_ps", f"must be at least {MIN_STEP_PS:g} ps, not {floor:g}")
    if ceiling < floor:
        top.fail("step_ceiling_ps", f"must be at least step_floor_ps ({floor:g}), not {ceiling:g}")
    if ceiling > MAX_STEP_PS:
        top.fail("step_ceiling_ps", f"must be at most {MAX_STEP_PS:g} ps, not {ceiling:g}")
    factor = _positive(top, "settle_factor")
    if factor < 1:
        top.fail("settle_factor", f"must be at least 1, not {factor:g}")
    settled = _positive(top, "settled_pct")
    if settled >= low:
        top.fail("settled_pct", f"must be below slew_low_pct ({low:g}), not {settled:g}")

    def kit_path(key):
        relative = top.string(key, required=True)
        found = kit.path(relative, f"{key} file", CharError)
        if not found.is_file():
            top.fail(key, f"names {relative}, and there is no file {found}")
        return found

    found = corners(limits, library)
    specify_corner = top.name("specify_corner", required=True)
    if specify_corner not in [c.name for c in found]:
        top.fail("specify_corner", f"names no corner of {limits} ({', '.join(c.name for c in found)})")
    return Settings(
        library=library, models=kit_path("models"), osdi=kit_path("osdi"), delay_pct=mid, slew_low_pct=low,
        slew_high_pct=high, step_fraction=fraction, step_floor_ps=floor, step_ceiling_ps=ceiling, slews_ns=slews,
        max_load_ff=max_load,
        least_transition_ps=_positive(top, "least_transition_ps"), ladder_ff=ladder, settle_factor=factor,
        min_window_ns=_positive(top, "min_window_ns"), probe_window_ns=_positive(top, "probe_window_ns"),
        settled_pct=settled, specify_corner=specify_corner, specify_slew_ns=specify_slew,
        specify_load_ff=_positive(top, "specify_load_ff"), corners=found, source=str(path))

"""A cell's timing arcs from its manifest, and the characteriser's picks: the load index, the default of a conditional
arc, each point's window and step, the planned count."""

import dataclasses
import itertools
import math

from .. import cells
from . import POINTS, CharError

MAX_INPUTS = 7  # 2 ** 6 side states of one arc at most


@dataclasses.dataclass(frozen=True)
class Arc:
    input: str
    output: str
    sense: str    # positive_unate or negative_unate
    states: tuple  # the sensitising side states, each a tuple of (pin, 0 or 1) over the other inputs

    @property
    def name(self):
        return f"{self.input}-{self.output}"

    def rises_first(self):
        """True when the output rises on the input's rising edge."""
        return self.sense == "positive_unate"


def when(state):
    """A side state (or an input state) as a Liberty condition: (("A", 1), ("B", 0)) -> "A&!B"; "" for none."""
    return "&".join(pin if value else f"!{pin}" for pin, value in state)


def sdf_cond(state):
    """A side state as an SDF and Verilog condition: (("D0", 0), ("D1", 1)) -> "D0 == 1'b0 && D1 == 1'b1"."""
    return " && ".join(f"{pin} == 1'b{value}" for pin, value in state)


def arcs(manifest):
    """[Arc] of a manifest: each output's inputs in the manifest's order."""
    if len(manifest.inputs) > MAX_INPUTS:
        raise CharError(f"{manifest.source}: {len(manifest.inputs)} inputs; the characteriser takes at most "
                        f"{MAX_INPUTS}")
    found = []
    for output in manifest.outputs:
        function = cells.evaluator(manifest.functions[output])
        for pin in manifest.inputs:
            others = [p for p in manifest.inputs if p != pin]
            states, senses = [], set()
            for values in itertools.product((0, 1), repeat=len(others)):
                state = tuple(zip(others, values))
                low, high = (function({**dict(state), pin: v}) for v in (0, 1))
                if low != high:
                    states.append(state)
                    senses.add("positive_unate" if high else "negative_unate")
            if len(senses) > 1:
                raise CharError(f"{manifest.source}: {pin} -> {output} is non-unate ({manifest.functions[output]}); "
                                f"the characteriser takes unate arcs only")
            if states:
                found.append(Arc(pin, output, senses.pop(), tuple(states)))
    return found


def inputs_without_arc(manifest):
    """The inputs that switch no output (they have no arc), in the manifest's order."""
    switching = {arc.input for arc in arcs(manifest)}
    return [pin for pin in manifest.inputs if pin not in switching]


def input_states(manifest):
    """Every setting of the inputs, as tuples of (pin, 0 or 1), in counting order."""
    return [tuple(zip(manifest.inputs, values)) for values in itertools.product((0, 1), repeat=len(manifest.inputs))]


def loads(least_ff, max_ff):
    """POINTS loads (fF) from the least to the largest in equal ratios, inner points rounded to 3 digits."""
    if not 0 < least_ff < max_ff:
        raise CharError(f"the least load {least_ff:g} fF must lie between 0 and the largest, {max_ff:g} fF")
    ratio = (max_ff / least_ff) ** (1 / (POINTS - 1))
    inner = [float(f"{least_ff * ratio ** k:.3g}") for k in range(1, POINTS - 1)]
    return [least_ff, *inner, max_ff]


def greatest(tables):
    """The default group's table of a conditional arc: the greatest of its side states' tables (rows of numbers, all
    of one shape), point by point. The characteriser takes it for cell_rise, cell_fall, rise_transition,
    fall_transition and both energies alike, so the default is never faster, nor cheaper, than a side state."""
    if not tables or any(len(t) != len(tables[0]) or any(len(r) != len(tables[0][0]) for r in t) for t in tables):
        raise CharError("the side states' tables are missing or of other shapes")
    return [[max(column) for column in zip(*rows)] for rows in zip(*tables)]


def window(settles_ns, factor, least_ns):
    """The window after each ramp: factor times the longest settling seen in the probes (either edge), at least
    least_ns. A settling that is not a number is refused."""
    if not settles_ns or any(not math.isfinite(s) for s in settles_ns):
        raise CharError(f"the probes' settling times {settles_ns!r} are not all numbers")
    return max(least_ns, factor * max(max(s, 0.0) for s in settles_ns))


def interpolate(points, x):
    """y at x on the straight lines through [(x, y)], given in any order; the end value past either end."""
    points = sorted(points)
    if not points or any(not math.isfinite(v) for p in points for v in p):
        raise CharError(f"can't interpolate in {points!r}")
    if x <= points[0][0]:
        return points[0][1]
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0) if x1 > x0 else max(y0, y1)
    return points[-1][1]


def step(settings, *edges_ps):
    """ngspice's largest step (ps) for a transient: the settings' fraction of the shortest edge it measures, held
    between the floor and the ceiling. An edge that is not a number above zero is refused."""
    if not edges_ps or any(not (math.isfinite(e) and e > 0) for e in edges_ps):
        raise CharError(f"the edges {edges_ps!r} are not all numbers above zero")
    return min(settings.step_ceiling_ps, max(settings.step_floor_ps, settings.step_fraction * min(edges_ps)))


def planned(manifests, settings):
    """(probes, grid points, leakage runs) over every corner, at most. The probes are the two scouts and the ladder of
    each side state of each arc (its loads past the first run only where the first gives output edges too short), and
    one run for each input that switches no output; the grid holds every side state of every arc."""
    probes = grid = 0
    for manifest in manifests:
        for arc in arcs(manifest):
            probes += len(arc.states) * (len(settings.ladder_ff) + 2)
            grid += POINTS * POINTS * len(arc.states)
        probes += len(inputs_without_arc(manifest))
    corners = len(settings.corners)
    return probes * corners, grid * corners, len(manifests) * corners


def plan_text(logic, s):
    """The planned count, as the characteriser prints it and the Liberty header states it."""
    probes, grid, leak = planned(logic, s)
    return (f"at most {probes + grid} transients ({probes} probes, {grid} grid points) and {leak} leakage runs: "
            f"{len(logic)} logic cells at {len(s.corners)} corners")

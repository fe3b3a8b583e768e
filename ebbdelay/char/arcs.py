"""A cell's timing arcs from its manifest, and the characteriser's picks: the least load, the slowest side state,
the window.

An arc runs from an input to an output whose function it can switch. Its side states are the settings of the
cell's other inputs under which it does; the output then follows the input (positive_unate) or its inverse
(negative_unate) in every side state, or the arc is refused (non-unate arcs are not characterised yet).
"""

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


def input_states(manifest):
    """Every setting of the inputs, as tuples of (pin, 0 or 1), in counting order."""
    return [tuple(zip(manifest.inputs, values)) for values in itertools.product((0, 1), repeat=len(manifest.inputs))]


def least_load(ladder, least_ps, where):
    """The least load (fF) of [(load_ff, rise_transition_ps, fall_transition_ps)], given in any order, at which both
    output transitions are at least least_ps. A ladder that never gets there is refused."""
    for load, rise, fall in sorted(ladder):
        if min(rise, fall) >= least_ps:
            return load
    top = max(ladder)
    raise CharError(f"{where}: output transitions reach only {min(top[1], top[2]):.1f} ps at the ladder's top "
                    f"({top[0]:g} fF); the least load needs {least_ps:g} ps: extend ladder_ff")


def loads(least_ff, max_ff):
    """POINTS loads (fF) from the least to the largest in equal ratios, inner points rounded to 3 digits."""
    if not 0 < least_ff < max_ff:
        raise CharError(f"the least load {least_ff:g} fF must lie between 0 and the largest, {max_ff:g} fF")
    ratio = (max_ff / least_ff) ** (1 / (POINTS - 1))
    inner = [float(f"{least_ff * ratio ** k:.3g}") for k in range(1, POINTS - 1)]
    return [least_ff, *inner, max_ff]


def slowest(delays, edge):
    """The side state whose delay on edge ("rise" or "fall": the output's) is the greatest, from
    {state: {"rise": ps, "fall": ps}} in any order; a tie goes to the first state in counting order."""
    if not delays:
        raise CharError("no side state to pick from")
    return max(sorted(delays), key=lambda state: delays[state][edge])


def window(settles_ns, factor, least_ns):
    """The window after each ramp: factor times the longest settling seen in the probes (either edge), at least
    least_ns. A settling that is not a number is refused."""
    if not settles_ns or any(not math.isfinite(s) for s in settles_ns):
        raise CharError(f"the probes' settling times {settles_ns!r} are not all numbers")
    return max(least_ns, factor * max(max(s, 0.0) for s in settles_ns))

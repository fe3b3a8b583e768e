"""The characteriser's ngspice decks, and the reading of what they print."""

import math
import re

from . import CharError

T0_NS = 0.05  # the first ramp's start (the operating point is solved at the input's low rail); also the run's tail
LINE = re.compile(r"^ebd (\S+) ?(.*)$")


def _ns(value):
    return f"{value:.6g}n"


def _header(title, settings, corner, netlist, manifest):
    """Title, models, temperature, the cell and its supplies."""
    return [f"* {title}", f".lib \"{settings.models}\" {corner.section}", f".temp {corner.temp:g}",
            f".include \"{netlist}\"", f"xdut {' '.join(manifest.ports)} {manifest.name}",
            f"vvdd VDD 0 {corner.vdd:g}", "vvss VSS 0 0"]


def _control(settings):
    return [".control", f"pre_osdi {settings.osdi}", "set num_threads=1", "set rndseed=1"]


def ramp(settings, slew_ns):
    """The input ramp's whole 0-100 % time (ns): the slew over the share between the slew thresholds."""
    return slew_ns / settings.slew_share


def half_period(settings, slew_ns, window_ns):
    """H (ns), one edge's run: the ramp's start, the whole ramp, the window."""
    return T0_NS + ramp(settings, slew_ns) + window_ns


def stop(h):
    """A run's stop time (ns): H and a tail of T0, up to a whole 10 ps."""
    return math.ceil(round((h + T0_NS) * 100, 6)) / 100


STOP_TRIES = 3
TRAN = re.compile(r"^tran (\S+) (\S+)n 0 (\S+)p$", re.M)
STOPPED = re.compile(r"timestep too small; time = (\S+),", re.I)


def retried(text, output):
    """The deck again with its largest step 2 % smaller, where ngspice stopped with "Timestep too small" at the stop
    time itself; else None. ngspice 45 does so on some decks at every stop time tried for one largest step, and runs
    them at a step 2 % smaller (the stop time moved instead did not help); every figure is read before the stop."""
    found, tran = STOPPED.search(output), TRAN.search(text)
    if not (found and tran):
        return None
    printed = found[1].lower()
    mantissa, _, exponent = printed.partition("e")
    decimals = len(mantissa.partition(".")[2])
    if abs(float(printed) - float(tran[2]) * 1e-9) > 0.5 * 10 ** (int(exponent or 0) - decimals):
        return None
    return TRAN.sub(f"tran {tran[1]} {tran[2]}n 0 {float(tran[3]) * 0.98:.4g}p", text)


def _tran(h, step_ps):
    return f"tran 1p {_ns(stop(h))} 0 {step_ps:.4g}p"


def _ramps(pin, vdd, whole):
    """The input's source, up from 0 V at T0, and the control line that turns it into the same ramp down."""
    up, down = (f"0 {a:g} {_ns(T0_NS)} {a:g} {_ns(T0_NS + whole)} {b:g}" for a, b in ((0, vdd), (vdd, 0)))
    return f"v{pin} {pin} 0 pwl({up})", f"alter @v{pin}[pwl] = [ {down} ]"


def transient(manifest, netlist, settings, corner, arc, state, slew_ns, load_ff, window_ns, step_ps, title):
    """One grid point of an arc at a side state: the input's rising edge (figures ending in 1), then in a run of its
    own from the operating point, its falling edge (2); ngspice's largest step step_ps."""
    vdd = corner.vdd
    h = half_period(settings, slew_ns, window_ns)
    mid, low, high = (vdd * p / 100 for p in (settings.delay_pct, settings.slew_low_pct, settings.slew_high_pct))
    pin, out = arc.input.upper(), arc.output.upper()
    source, down = _ramps(pin, vdd, ramp(settings, slew_ns))
    lines = _header(title, settings, corner, netlist, manifest) + [source]
    lines += [f"v{p.upper()} {p.upper()} 0 {vdd if value else 0:g}" for p, value in state]
    lines += [f"cload {out} 0 {load_ff:g}f", *_control(settings)]
    edges = ("rise", "fall") if arc.rises_first() else ("fall", "rise")
    for edge, (edge_in, edge_out) in enumerate((("rise", edges[0]), ("fall", edges[1])), 1):
        first, last = (low, high) if edge_out == "rise" else (high, low)
        near = vdd * (1 - settings.settled_pct / 100) if edge_out == "rise" else vdd * settings.settled_pct / 100
        lines += [down] if edge == 2 else []
        lines += [
            _tran(h, step_ps),
            f"meas tran d{edge} trig v({pin}) val={mid:g} {edge_in}=1 targ v({out}) val={mid:g} {edge_out}=1",
            f"meas tran s{edge} trig v({out}) val={first:g} {edge_out}=1 targ v({out}) val={last:g} {edge_out}=1",
            f"meas tran e{edge} when v({out})={near:g} {edge_out}=1",
            f"meas tran q{edge} integ i(vvdd) from=0 to={_ns(h)}",
            f"meas tran a{edge} integ i(v{pin}) from=0 to={_ns(h)}",
            f"meas tran v{edge} find v({out}) at={_ns(h)}"]
        lines += [f"echo \"ebd {name}{edge} $&{name}{edge}\"" for name in "dseqav"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


TRANSIENT_FIGURES = [f"{name}{half}" for half in (1, 2) for name in "dseqav"]


PIN_FIGURES = ["a1", "a2"]


def pin_charge(manifest, netlist, settings, corner, pin, slew_ns, window_ns, step_ps, title):
    """An input that switches no output, ramped up and then, in a run of its own, down; the other inputs at 0 V."""
    vdd = corner.vdd
    h = half_period(settings, slew_ns, window_ns)
    name = pin.upper()
    source, down = _ramps(name, vdd, ramp(settings, slew_ns))
    lines = _header(title, settings, corner, netlist, manifest) + [source]
    lines += [f"v{p.upper()} {p.upper()} 0 0" for p in manifest.inputs if p != pin]
    lines += _control(settings)
    for edge in (1, 2):
        lines += ([down] if edge == 2 else []) + [_tran(h, step_ps),
                                                   f"meas tran a{edge} integ i(v{name}) from=0 to={_ns(h)}",
                                                   f"echo \"ebd a{edge} $&a{edge}\""]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def leakage(manifest, netlist, settings, corner, states, title):
    """The deck of the DC leakage of every input state (tuples of (pin, 0 or 1))."""
    vdd = corner.vdd
    lines = _header(title, settings, corner, netlist, manifest)
    lines += [f"v{p.upper()} {p.upper()} 0 0" for p in manifest.inputs]
    lines += _control(settings)
    for number, state in enumerate(states):
        lines += [f"alter v{p.upper()} dc={vdd if value else 0:g}" for p, value in state]
        lines += ["op", f"echo \"ebd i{number}_vdd $&i(vvdd)\""]
        lines += [f"echo \"ebd i{number}_{p} $&i(v{p.upper()})\"" for p, _ in state]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def leakage_figures(states):
    return [f"i{n}_vdd" for n in range(len(states))] + [f"i{n}_{p}" for n, s in enumerate(states) for p, _ in s]


def read(text, names, where):
    """{name: float} of the figures a run printed. An ngspice error or warning of a failed step, a failed
    measure, a figure missing or not a number, or a figure printed twice is refused naming where."""
    for line in text.splitlines():
        if re.search(r"\berror\b|failed|timestep too small|singular matrix", line, re.I):
            raise CharError(f"{where}: ngspice: {line.strip()}")
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        name, value = match[1], match[2].strip()
        if name in found:
            raise CharError(f"{where}: {name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise CharError(f"{where}: measure {name} failed (printed {value!r})") from None
    missing = [n for n in names if n not in found]
    if missing:
        raise CharError(f"{where}: measure {missing[0]} failed (not printed)")
    return {n: found[n] for n in names}

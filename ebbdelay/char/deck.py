"""ngspice decks of the characteriser, and the reading of what they print.

A transient deck drives one arc at one grid point (input slew, load) through two half periods of length H:
the input ramps up at T0 and down at H + T0, each ramp a straight line whose 20-80 % time is the slew; the
other inputs hold the side state. It prints, each as "ebd NAME VALUE" (s, C, V):

    d1 d2   delay, input's 50 % to output's 50 %, on the input's rising (1) and falling (2) edge
    s1 s2   the output's 20-80 % transition on those edges
    e1 e2   the time of the output's last threshold on each edge (its settling, for the probes)
    q1 q2   charge through the VDD source over each half period (ngspice's sign: negative when VDD delivers)
    a1 a2   charge through the input's source over each half period
    v1 v2   the output at each half period's end (settled or refused)

A pin deck ramps an input that switches no output up at T0 and down at H + T0 in the same way, every other input
at 0 V and no load, and prints a1 a2 only: the pin's capacitance is its charge over the swing, as from a1 a2 above.

The leakage deck solves the operating point of every input state and prints the currents of VDD and of each
input's source ("ebd iN_vdd", "ebd iN_<pin>").
"""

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
    """H (ns): the ramp's start, the whole ramp, the window."""
    return T0_NS + ramp(settings, slew_ns) + window_ns


def stop(h):
    """The run's stop time (ns): the second half period's end and the tail, up to a whole 10 ps. ngspice 45 stopped
    with "Timestep too small" at the stop time itself in one deck of a generated cell (stop 20.3483 ns), where stops
    of 20.348, 20.3484 and 20.35 ns ran; every time that a measure reads lies before the stop, so the longer tail
    changes no figure's definition. A run that fails so all the same still stops characterisation."""
    return math.ceil(round((2 * h + T0_NS) * 100, 6)) / 100


def _driver(pin, vdd, whole, h):
    """The input's source: up at T0 and down at H + T0, each ramp whole ns long."""
    return (f"v{pin} {pin} 0 pwl(0 0 {_ns(T0_NS)} 0 {_ns(T0_NS + whole)} {vdd:g} {_ns(h + T0_NS)} {vdd:g} "
            f"{_ns(h + T0_NS + whole)} 0)")


def transient(manifest, netlist, settings, corner, arc, state, slew_ns, load_ff, window_ns, title):
    """The deck of one transient: arc at side state, input slew slew_ns, load load_ff on the arc's output."""
    vdd = corner.vdd
    whole = ramp(settings, slew_ns)
    h = half_period(settings, slew_ns, window_ns)
    mid, low, high = (vdd * p / 100 for p in (settings.delay_pct, settings.slew_low_pct, settings.slew_high_pct))
    pin, out = arc.input.upper(), arc.output.upper()
    up = ("rise", "fall") if arc.rises_first() else ("fall", "rise")  # the output's edge in each half
    lines = _header(title, settings, corner, netlist, manifest) + [_driver(pin, vdd, whole, h)]
    lines += [f"v{p.upper()} {p.upper()} 0 {vdd if value else 0:g}" for p, value in state]
    lines += [f"cload {out} 0 {load_ff:g}f", *_control(settings),
              f"tran 1p {_ns(stop(h))} 0 {settings.max_step_ps:g}p"]
    for half, (edge_in, edge_out) in enumerate((("rise", up[0]), ("fall", up[1])), 1):
        td = f" td={_ns(h)}" if half == 2 else ""
        first, last = (low, high) if edge_out == "rise" else (high, low)
        start, end = (0, h) if half == 1 else (h, 2 * h)
        lines += [
            f"meas tran d{half} trig v({pin}) val={mid:g}{td} {edge_in}=1 targ v({out}) val={mid:g}{td} {edge_out}=1",
            f"meas tran s{half} trig v({out}) val={first:g}{td} {edge_out}=1 targ v({out}) val={last:g}{td} "
            f"{edge_out}=1",
            f"meas tran e{half} when v({out})={last:g}{td} {edge_out}=1",
            f"meas tran q{half} integ i(vvdd) from={_ns(start)} to={_ns(end)}",
            f"meas tran a{half} integ i(v{pin}) from={_ns(start)} to={_ns(end)}",
            f"meas tran v{half} find v({out}) at={_ns(end)}"]
    lines += [f"echo \"ebd {name}{half} $&{name}{half}\"" for half in (1, 2) for name in "dseqav"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


TRANSIENT_FIGURES = [f"{name}{half}" for half in (1, 2) for name in "dseqav"]


PIN_FIGURES = ["a1", "a2"]


def pin_charge(manifest, netlist, settings, corner, pin, slew_ns, window_ns, title):
    """The deck of an input that switches no output: pin ramped up and down at slew_ns, the other inputs at 0 V."""
    vdd = corner.vdd
    h = half_period(settings, slew_ns, window_ns)
    name = pin.upper()
    lines = _header(title, settings, corner, netlist, manifest) + [_driver(name, vdd, ramp(settings, slew_ns), h)]
    lines += [f"v{p.upper()} {p.upper()} 0 0" for p in manifest.inputs if p != pin]
    lines += [*_control(settings), f"tran 1p {_ns(stop(h))} 0 {settings.max_step_ps:g}p"]
    for half, (start, end) in enumerate(((0, h), (h, 2 * h)), 1):
        lines.append(f"meas tran a{half} integ i(v{name}) from={_ns(start)} to={_ns(end)}")
    lines += [f"echo \"ebd {figure} $&{figure}\"" for figure in PIN_FIGURES]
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

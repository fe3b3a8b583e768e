"""Bench delays of ebbdelay: the fixed delays and the hold buffer, 50 % to 50 %, the slower edge."""

import sys

import spicebench  # benches/, beside this script

# Each cell of the bench and the figure it prints. A new cell is one more entry here (and in the bench's cell list).
FIGURES = {"ebd_hold_1": "hold_ns", "ebd_dly1_1": "dly1_ns", "ebd_dly2_1": "dly2_ns", "ebd_dly3_1": "dly3_ns"}
PORTS = {}  # a cell whose ports are not A X VDD VSS: its .subckt's port order; every input but A is held at 0 V
DEFAULT_PORTS = "A X VDD VSS"
ORDER = ("hold_ns", "dly1_ns", "dly2_ns", "dly3_ns")  # the order in which figures print
CHAIN = ("dly1_ns", "dly2_ns", "dly3_ns")  # ratio_min is read along this chain

SLEW_NS = 0.2  # the input's 20-80 % time
SHARE = 0.6  # the share of the swing between the slew's thresholds: the whole ramp is SLEW_NS / SHARE
LOAD_FF = 10.0
HALF_NS = 20.0  # each edge's half period
T0_NS = 0.1  # each ramp starts this long after its half period's start
STEP_PS = 5.0  # the transient's largest step
SETTLED = 0.02  # an output within this share of VDD from its rail is on it
EDGES = ("rising", "falling")


class DelayError(Exception):
    """A run that gives no delay: the message names the cell, the edge and what is wrong."""


def ports(cell):
    return PORTS.get(cell, DEFAULT_PORTS).split()


def transient(title, instance, sources, load_ff, probes, vdd, header, netlist, wave, step_ps=STEP_PS, load_at="X"):
    """The benches' transient at supply vdd (V): A up at T0, down at HALF + T0, load_ff from load_at to the VSS rail;
    wrdata of probes."""
    ramp = SLEW_NS / SHARE
    ns = lambda t: f"{t:.9g}n"  # noqa: E731
    pwl = (f"0 0 {ns(T0_NS)} 0 {ns(T0_NS + ramp)} {vdd:g} {ns(HALF_NS + T0_NS)} {vdd:g} "
           f"{ns(HALF_NS + T0_NS + ramp)} 0")
    return "\n".join([
        f"* {title}", f'.include "{header}"', f'.include "{netlist}"',
        instance, f"vvdd VDD 0 {vdd:g}", "vvss VSS 0 0", *sources, f"va A 0 pwl({pwl})",
        f"cload {load_at} VSS {load_ff:.6g}f",
        ".control", "set num_threads=1", "set wr_singlescale", "option numdgt=10",
        f"tran {step_ps:.4g}p {ns(2 * HALF_NS)} 0 {step_ps:.4g}p", f"wrdata {wave} {probes}",
        "quit", ".endc", ".end", ""])


def deck(cell, vdd, header, netlist, wave):
    """One cell's transient, every input but A held at 0 V; wrdata of A and X to wave."""
    nets = [port if port in ("A", "X", "VDD", "VSS") else "VSS" for port in ports(cell)]
    title = (f"delays: {cell}, A ramps 0 -> {vdd:g} V at {T0_NS:g} ns and back at {HALF_NS + T0_NS:g} ns, "
             f"{SLEW_NS:g} ns 20-80 %, {LOAD_FF:g} fF on X")
    return transient(title, f"xdut {' '.join(nets)} {cell}", [], LOAD_FF, "v(A) v(X)", vdd, header, netlist, wave)


def read_wave(path, cell):
    """[(t, A, X)] of a file that wrdata wrote (singlescale): three numbers a line."""
    return spicebench.read_columns(path, 3, DelayError, f"{cell}: ", "wave", "three numbers (time, A, X)")


def crossings(times, values, level):
    """Where values cross level, each by a straight line between the two points around it."""
    found = []
    for t0, v0, t1, v1 in zip(times, values, times[1:], values[1:]):
        if (v0 < level) != (v1 < level):
            found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


def edge_delay(points, vdd, edge, cell):
    """The delay (s) of one edge ("rising" or "falling"), from the points of its half period."""
    rising = edge == "rising"
    start = 0.0 if rising else HALF_NS * 1e-9
    end = start + HALF_NS * 1e-9
    name = f"{cell}, {edge} edge"
    window = [p for p in points if start - 1e-15 <= p[0] <= end + 1e-15]
    if len(window) < 2:
        raise DelayError(f"{name}: the wave holds {len(window)} point(s) from {start * 1e9:g} to {end * 1e9:g} ns")
    times = [p[0] for p in window]
    half, tol = vdd / 2, SETTLED * vdd
    first, last = (0.0, vdd) if rising else (vdd, 0.0)
    x0, x1 = window[0][2], window[-1][2]
    if abs(x0 - first) > tol:
        raise DelayError(f"{name}: X starts at {x0:.4g} V, not within {tol:.3g} V of {first:g} V")
    signals = {}
    for label, column in (("A", 1), ("X", 2)):
        found = crossings(times, [p[column] for p in window], half)
        if not found:
            raise DelayError(f"{name}: {label} never crosses {half:g} V from {start * 1e9:g} to {end * 1e9:g} ns")
        if len(found) > 1:
            raise DelayError(f"{name}: {label} crosses {half:g} V {len(found)} times "
                             f"(at {', '.join(f'{t * 1e9:.4f}' for t in found)} ns)")
        signals[label] = found[0]
    if abs(x1 - last) > tol:
        raise DelayError(f"{name}: X ends its half period at {x1:.4g} V, not within {tol:.3g} V of {last:g} V")
    return signals["X"] - signals["A"]


def cell_delay(points, vdd, cell):
    """{edge: delay (s)} and the slower edge's delay in ns, from one cell's whole wave."""
    if vdd <= 0:
        raise DelayError(f"{cell}: the supply must be above 0 V, not {vdd:g}")
    t_first, t_last = points[0][0], points[-1][0]
    if t_first > 1e-15 or t_last < 2 * HALF_NS * 1e-9 * (1 - 1e-6):
        raise DelayError(f"{cell}: the wave runs from {t_first * 1e9:g} to {t_last * 1e9:g} ns, "
                         f"not from 0 to {2 * HALF_NS:g} ns")
    edges = {edge: edge_delay(points, vdd, edge, cell) for edge in EDGES}
    return edges, max(edges.values()) * 1e9


def figures(delays):
    """The printed figures from {figure name: delay (ns)}: in ORDER, and ratio_min once the whole CHAIN is there."""
    found = {name: delays[name] for name in ORDER if name in delays}
    if all(name in delays for name in CHAIN):
        d1, d2, d3 = (delays[name] for name in CHAIN)
        found["ratio_min"] = min(d2 / d1, d3 / d2)
    return found


def check_ports(netlist, cell):
    """Refuse a netlist whose .subckt of the cell is missing or has other ports than the deck's instance."""
    have, _ = spicebench.subckt(netlist, cell, DelayError, f"{cell}: ")
    if have != ports(cell):
        raise DelayError(f"{cell}: {netlist}: .subckt {cell} has ports {' '.join(have)}, not {' '.join(ports(cell))}")


def run_cell(cell, vdd, header, netlist, folder):
    """Write one cell's deck in folder, run ngspice there, and return ({edge: delay (s)}, slower delay (ns))."""
    check_ports(netlist, cell)
    wave = spicebench.run_deck(folder, f"delays_{cell}", lambda name: deck(cell, vdd, header, netlist, name),
                               DelayError, f"{cell}, both edges: ")
    return cell_delay(read_wave(wave, cell), vdd, cell)


def run(vdd, header, netlist, folder, cells=FIGURES):
    """Every cell's run; the printed figures."""
    return figures({figure: run_cell(cell, vdd, header, netlist, folder)[1] for cell, figure in cells.items()})


def main(argv=None):
    """With --cell CELL --figure NAME: that one cell's delay under that name (a generated cell outside the table)."""
    argv = sys.argv[1:] if argv is None else argv
    given = dict(zip(argv[::2], argv[1::2]))
    if len(argv) % 2 or set(given) - {"--cell", "--figure"} or len(given) == 1:
        print(f"delays: takes no argument, or --cell CELL --figure NAME, not {' '.join(argv)!r}", file=sys.stderr)
        return 1
    if given:
        return spicebench.main("delays", lambda *where: {given["--figure"]: run_cell(given["--cell"], *where)[1]},
                               DelayError)
    return spicebench.main("delays", run, DelayError)


if __name__ == "__main__":
    sys.exit(main())

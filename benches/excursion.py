"""Bench excursion of ebbdelay: how far any node of a cell swings past its rails, and the charge it draws from VDD."""

import sys
from pathlib import Path

import delays  # benches/, beside this script
import spicebench

# case: (cell, inputs held at VDD); every other input but A is held at 0 V
CASES = {
    "hold": ("ebd_hold_1", ()),
    "dly1": ("ebd_dly1_1", ()),
    "dly2": ("ebd_dly2_1", ()),
    "dly3": ("ebd_dly3_1", ()),
    "stbuf": ("ebd_stbuf_1", ()),
    "pdly2_00": ("ebd_pdly2_1", ()),
    "pdly2_01": ("ebd_pdly2_1", ("D0",)),
    "pdly2_10": ("ebd_pdly2_1", ("D1",)),
    "pdly2_11": ("ebd_pdly2_1", ("D0", "D1")),
}
WIRED = ("A", "X", "VDD", "VSS")  # ports the deck connects itself
HALF = delays.HALF_NS * 1e-9
EDGES = (("rising", "rise", 0.0), ("falling", "fall", HALF))  # A's edge, charge name, half period start (s)
REPORT = "excursion_nodes.txt"
TOP = 3


class ExcursionError(Exception):
    """A refused netlist or a failed run: the message names the cell or the case."""


def element_nets(line, cell):
    """The nets of one element line of a .subckt body (X, M, C or R)."""
    words = line.split()
    kind = words[0][0].upper()
    if kind == "X":
        params = next((at for at, word in enumerate(words) if "=" in word), len(words))
        found = words[1:params - 1]
    elif kind == "M":
        found = words[1:5] if len(words) >= 6 else []
    elif kind in ("C", "R"):
        found = words[1:3] if len(words) >= 4 else []
    else:
        found = []
    if not found or any("=" in word for word in found):
        raise ExcursionError(f"{cell}: can't tell the nets of the element line {line!r}")
    return found


def cell_nets(netlist, cell):
    """(ports, inner nets) of the cell's .subckt in netlist, the inner nets in the order they first appear."""
    ports, body = spicebench.subckt(netlist, cell, ExcursionError, f"{cell}: ")
    missing = [port for port in WIRED if port not in {name.upper() for name in ports}]
    if missing:
        raise ExcursionError(f"{cell}: {netlist}: .subckt {cell} has no port {' '.join(missing)}")
    known = {port.lower() for port in ports} | {"0"}
    inner = []
    for line in body:
        for net in element_nets(line, cell):
            if net.lower() not in known:
                known.add(net.lower())
                inner.append(net)
    if not inner:
        raise ExcursionError(f"{cell}: {netlist}: .subckt {cell} has no inner net, so there is nothing to measure")
    return ports, inner


def deck(cell, ports, inner, high, vdd, header, netlist, wave):
    """One case's transient (benches/delays.py's); wrdata of every net and i(vvdd) to wave."""
    held = [f"vhold_{port} {port} 0 {vdd if port in high else 0:g}" for port in ports if port.upper() not in WIRED]
    probes = [f"v({port})" for port in ports] + [f"v(xdut.{net})" for net in inner] + ["i(vvdd)"]
    title = (f"excursion: {cell}, held high: {' '.join(high) or 'none'}, A ramps 0 -> {vdd:g} V at {delays.T0_NS:g} "
             f"ns and back at {delays.HALF_NS + delays.T0_NS:g} ns, {delays.SLEW_NS:g} ns 20-80 %, "
             f"{delays.LOAD_FF:g} fF on X")
    return delays.transient(title, f"xdut {' '.join(ports)} {cell}", held, delays.LOAD_FF, " ".join(probes), vdd,
                            header, netlist, wave)


def read_wave(path, case, count):
    """[(t, node voltages..., i(vvdd))] of a wrdata file (singlescale) of count numbers a line, spanning 0-40 ns."""
    names = f"{count} numbers (time, {count - 2} nets, i(vvdd))"
    points = spicebench.read_columns(path, count, ExcursionError, f"{case}: ", "wave", names)
    first, last = points[0][0], points[-1][0]
    if first > 1e-15 or last < 2 * HALF * (1 - 1e-6):
        raise ExcursionError(f"{case}: {path}: the wave runs from {first * 1e9:g} to {last * 1e9:g} ns, "
                             f"not from 0 to {2 * delays.HALF_NS:g} ns")
    return points


def excursions(points, nodes, vdd):
    """[(volts past the rail, node, edge, rail)] of every node, edge and rail, the greatest first."""
    found = []
    for edge, _, start in EDGES:
        window = [point for point in points if start - 1e-15 <= point[0] <= start + HALF + 1e-15]
        for column, node in enumerate(nodes, 1):
            values = [point[column] for point in window]
            found += [(max(values) - vdd, node, edge, "VDD"), (-min(values), node, edge, "VSS")]
    return sorted(found, key=lambda item: -item[0])


def charge(points, start, end):
    """Charge (fC) the VDD source delivers from start to end (s), by the trapezoid rule on the last column."""
    total = 0.0
    for (t0, *_, i0), (t1, *_, i1) in zip(points, points[1:]):
        low, high = max(t0, start), min(t1, end)
        if high <= low:
            continue
        # a step that straddles the window's edge is cut there, the current read on its straight line
        at = lambda t: i0 + (i1 - i0) * (t - t0) / (t1 - t0)  # noqa: E731
        total += (at(low) + at(high)) / 2 * (high - low)
    return -total * 1e15


def run_case(case, cell, high, vdd, header, netlist, folder):
    """One case's transient in folder: its excursions (greatest first) and {rise, fall: charge (fC)}."""
    ports, inner = cell_nets(netlist, cell)
    spicebench.check_held(ports, high, case, cell, ExcursionError)
    wave = spicebench.run_deck(folder, f"excursion_{case}",
                               lambda name: deck(cell, ports, inner, high, vdd, header, netlist, name),
                               ExcursionError, f"{case} ({cell}): ")
    points = read_wave(wave, case, len(ports) + len(inner) + 2)
    charges = {name: charge(points, start, start + HALF) for _, name, start in EDGES}
    return excursions(points, ports + inner, vdd), charges


def leaders(found):
    """The first TOP distinct nodes of excursions, each at its own greatest."""
    seen = {}
    for item in found:
        seen.setdefault(item[1], item)
    return list(seen.values())[:TOP]


def report(results, cases):
    lines = [f"{'case':<10} {'cell':<13} {'node':<12} {'A edge':<8} {'rail':<5} {'past rail (V)':>13}"]
    for case, (found, _) in results.items():
        for volts, node, edge, rail in leaders(found):
            lines.append(f"{case:<10} {cases[case][0]:<13} {node:<12} {edge:<8} {rail:<5} {volts:>13.6g}")
    return "\n".join(lines) + "\n"


def run(vdd, header, netlist, folder, cases=CASES):
    """Every case's run; the printed figures. A bad netlist is refused before the first simulation."""
    for cell, _ in cases.values():
        cell_nets(netlist, cell)
    results = {case: run_case(case, cell, high, vdd, header, netlist, folder) for case, (cell, high) in cases.items()}
    (Path(folder) / REPORT).write_text(report(results, cases))

    figures = {"excursion_v": max(found[0][0] for found, _ in results.values())}
    for case, (found, charges) in results.items():
        figures[f"{case}_v"] = found[0][0]
        figures[f"{case}_q_rise_fc"] = charges["rise"]
        figures[f"{case}_q_fall_fc"] = charges["fall"]
    return figures


def main(argv=None):
    return spicebench.cases_main("excursion", run, CASES, ExcursionError, argv)


if __name__ == "__main__":
    sys.exit(main())

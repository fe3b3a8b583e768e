"""Bench supply of ebbdelay: each rail's peak current and the charge per edge, sensed at the cell's own supply pins."""

import os
import re
import sys
from pathlib import Path

import delays  # benches/, beside this script
import excursion
import spicebench

ROOT = Path(__file__).resolve().parent.parent
if not any(Path(entry or ".").resolve() == ROOT for entry in sys.path):
    sys.path.insert(0, str(ROOT))  # the characteriser's step rule, from this working tree
from ebbdelay.char import CharError, arcs, liberty, settings as char_settings  # noqa: E402

CASES = excursion.CASES
OUTPUTS = ("X", "Y")  # the output port, by the first of these names that the .subckt has
RAILS = ("vdd", "vss")
HALF = delays.HALF_NS * 1e-9
EDGES = (("rise", 0.0), ("fall", HALF))  # A's edge, its half period's start (s)
COLUMNS = ("t", "a", "x", "vdd", "vss", "load")
PROBES = "v(A) v(X) i(vsvdd) i(vsvss) i(vsload)"
REPORT = "supply_peaks.txt"
LIB = ROOT / "lib"  # the committed Liberty, which sign-off's rebuilt holds equal to the built one


class SupplyError(Exception):
    """A refused netlist or a failed run: the message names the case."""


def instance(ports, high, vdd):
    """(instance nets, held sources) for the cell's .subckt ports: A and the output on the deck's A and X, the rails
    on the sense sources' cell side, every other input held at 0 V or, where high names it, at VDD."""
    output = next(name for name in OUTPUTS if name in ports)
    nets, held = [], []
    for port in ports:
        if port in ("A", output):
            nets.append("A" if port == "A" else "X")
        elif port in ("VDD", "VSS"):
            nets.append(f"dut_{port.lower()}")
        else:
            nets.append(port)
            held.append(f"vhold_{port} {port} 0 {vdd if port in high else 0:g}")
    return nets, held


def cell_ports(netlist, cell, case):
    ports, _ = spicebench.subckt(netlist, cell, SupplyError, f"{case}: ")
    missing = [name for name in ("A", "VDD", "VSS") if name not in ports]
    if missing or not any(name in ports for name in OUTPUTS):
        raise SupplyError(f"{case}: {netlist}: .subckt {cell} has ports {' '.join(ports)}: no "
                          f"{' '.join(missing) or ' or '.join(OUTPUTS)}")
    return ports


def deck(cell, ports, high, vdd, header, netlist, wave, step_ps):
    """The delays bench's transient with 0 V sources between each rail and the cell's pin, and the load's own sense
    source; the load and A's source return to the rails outside both."""
    nets, held = instance(ports, high, vdd)
    sources = ["vsvdd VDD dut_vdd 0", "vsvss dut_vss VSS 0", "vsload X xload 0", *held]
    title = (f"supply: {cell}, held high: {' '.join(high) or 'none'}, A ramps 0 -> {vdd:g} V at {delays.T0_NS:g} ns "
             f"and back at {delays.HALF_NS + delays.T0_NS:g} ns, {delays.SLEW_NS:g} ns 20-80 %, {delays.LOAD_FF:g} fF "
             f"on X, largest step {step_ps:.4g} ps")
    return delays.transient(title, f"xdut {' '.join(nets)} {cell}", sources, delays.LOAD_FF, PROBES, vdd, header,
                            netlist, wave, step_ps=step_ps, load_at="xload")


def read_wave(path, case):
    """[(t, A, X, I(VDD), I(VSS), I(load))] of a wrdata file (singlescale), spanning 0-40 ns."""
    points = spicebench.read_columns(path, len(COLUMNS), SupplyError, f"{case}: ", "wave",
                                     "6 numbers (time, A, X, i(vsvdd), i(vsvss), i(vsload))")
    first, last = points[0][0], points[-1][0]
    if first > 1e-15 or last < 2 * HALF * (1 - 1e-6):
        raise SupplyError(f"{case}: {path}: the wave runs from {first * 1e9:g} to {last * 1e9:g} ns, "
                          f"not from 0 to {2 * delays.HALF_NS:g} ns")
    return points


def window(points, start):
    return [p for p in points if start - 1e-15 <= p[0] <= start + HALF + 1e-15]


def integral(times, values):
    return sum((v0 + v1) / 2 * (t1 - t0) for t0, v0, t1, v1 in zip(times, values, times[1:], values[1:]))


def edge_figures(points, vdd, start, case, edge):
    """One edge's half period: {rail: (peak A, time of the peak after A's mid-swing s)}, the same of the internal
    current, and the charge from VDD (C), total and internal. The load's current is taken out of I(VDD) where X
    rises and out of I(VSS) where it falls."""
    part = window(points, start)
    if len(part) < 2:
        raise SupplyError(f"{case}, A's {edge}: the wave holds {len(part)} point(s) in its half period")
    times = [p[0] for p in part]
    column = {name: [p[k] for p in part] for k, name in enumerate(COLUMNS)}
    rises = column["x"][-1] > column["x"][0]
    if abs(column["x"][-1] - column["x"][0]) < vdd / 2:
        raise SupplyError(f"{case}, A's {edge}: X moves from {column['x'][0]:.4g} to {column['x'][-1]:.4g} V, "
                          f"not from one rail to the other")
    middle = delays.crossings(times, column["a"], vdd / 2)
    if len(middle) != 1:
        raise SupplyError(f"{case}, A's {edge}: A crosses {vdd / 2:g} V {len(middle)} times in its half period")
    internal = {"vdd": [i - (load if rises else 0.0) for i, load in zip(column["vdd"], column["load"])],
                "vss": [i + (0.0 if rises else load) for i, load in zip(column["vss"], column["load"])]}

    def peak(values):
        at = max(range(len(values)), key=values.__getitem__)
        return values[at], times[at] - middle[0]

    return {"rises": rises,
            "peak": {rail: peak(column[rail]) for rail in RAILS},
            "internal": {rail: peak(internal[rail]) for rail in RAILS},
            "charge": integral(times, column["vdd"]), "charge_internal": integral(times, internal["vdd"])}


def liberty_file(folder, corner, cell):
    """The Liberty in folder of the corner (a name such as ebbdelay_tt_3p3V_25C.lib) that holds the cell."""
    found = [path for path in sorted(Path(folder).glob(f"*_{corner}_*.lib"))
             if re.search(rf"\bcell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)", path.read_text())]
    if len(found) != 1:
        raise SupplyError(f"{cell}: {len(found)} Liberty files of corner {corner} in {folder} hold it, not 1")
    return found[0]


def liberty_step(path, cell):
    """The largest step that follows the edge, by the characteriser's rule: a fraction of the shorter of the input
    slew and X's transitions at this bench's point, read from the cell's A -> X tables (every side state's)."""
    try:
        group = liberty.read_cell(path, cell)
        output = next((name for name in OUTPUTS if group.find("pin", name)), OUTPUTS[0])
        edges = [liberty.read_at(timing, kind, delays.SLEW_NS, delays.LOAD_FF / 1000, f"{path} {cell}") * 1000
                 for timing in group.one("pin", output, str(path)).find("timing")
                 if timing.attributes.get("related_pin") == "A"
                 for kind in ("rise_transition", "fall_transition")]
        if not edges:
            raise CharError(f"{path}: {cell} has no A -> {output} timing")
        return arcs.step(char_settings.load(), delays.SLEW_NS * 1000, *edges)
    except CharError as error:
        raise SupplyError(f"{cell}: the step rule: {error}") from None


def run_case(case, cell, high, vdd, header, netlist, folder, step_ps):
    """(step ps, {edge: edge figures}, wave) of one case at the largest step step_ps."""
    ports = cell_ports(netlist, cell, case)
    spicebench.check_held(ports, high, case, cell, SupplyError)
    wave = spicebench.run_deck(folder, f"supply_{case}",
                               lambda name: deck(cell, ports, high, vdd, header, netlist, name, step_ps),
                               SupplyError, f"{case} ({cell}): ")
    points = read_wave(wave, case)
    return step_ps, {edge: edge_figures(points, vdd, start, case, edge) for edge, start in EDGES}, points


def case_figures(case, step_ps, edges):
    """The printed figures of one case: each edge and rail's peak (uA) and its time after A's mid-swing (ns), the
    internal peak, and the charge from VDD (fC), total and internal."""
    found = {f"{case}_step_ps": step_ps}
    for edge, f in edges.items():
        for rail in RAILS:
            found[f"{case}_{edge}_{rail}_ua"] = f["peak"][rail][0] * 1e6
            found[f"{case}_{edge}_{rail}_at_ns"] = f["peak"][rail][1] * 1e9
            found[f"{case}_{edge}_{rail}_int_ua"] = f["internal"][rail][0] * 1e6
        found[f"{case}_{edge}_q_fc"] = f["charge"] * 1e15
        found[f"{case}_{edge}_q_int_fc"] = f["charge_internal"] * 1e15
    return found


def greatest(results):
    """(peak uA, case, edge, rail) of the greatest total peak, the same of the greatest internal peak, and (charge fC,
    case, edge) of the greatest charge, over {case: {edge: edge figures}}."""
    peaks = [(f["peak"][rail][0] * 1e6, case, edge, rail)
             for case, edges in results.items() for edge, f in edges.items() for rail in RAILS]
    inner = [(f["internal"][rail][0] * 1e6, case, edge, rail)
             for case, edges in results.items() for edge, f in edges.items() for rail in RAILS]
    charges = [(f["charge"] * 1e15, case, edge) for case, edges in results.items() for edge, f in edges.items()]
    return max(peaks), max(inner), max(charges)


def report(results, cases):
    lines = [f"{'case':<10} {'cell':<22} {'A edge':<6} {'rail':<4} {'peak (uA)':>10} {'at (ns)':>8} "
             f"{'internal (uA)':>13}"]
    for case, edges in results.items():
        for edge, f in edges.items():
            for rail in RAILS:
                lines.append(f"{case:<10} {cases[case][0]:<22} {edge:<6} {rail:<4} {f['peak'][rail][0] * 1e6:>10.2f} "
                             f"{f['peak'][rail][1] * 1e9:>8.4f} {f['internal'][rail][0] * 1e6:>13.2f}")
    return "\n".join(lines) + "\n"


def run(vdd, header, netlist, folder, cases=CASES, lib=LIB):
    """Every case's run, each at the step that its cell's Liberty of this corner gives; the printed figures. A bad
    netlist or a missing Liberty is refused before the first simulation."""
    for case, (cell, _) in cases.items():
        cell_ports(netlist, cell, case)
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise SupplyError("SIGNOFF_CORNER is not set: the step needs the corner's Liberty")
    steps = {cell: liberty_step(liberty_file(lib, corner, cell), cell) for cell, _ in cases.values()}
    done = {case: run_case(case, cell, high, vdd, header, netlist, folder, steps[cell])
            for case, (cell, high) in cases.items()}
    results = {case: edges for case, (_, edges, _) in done.items()}
    (Path(folder) / REPORT).write_text(report(results, cases))
    peak, inner, charge = greatest(results)
    figures = {"ipeak_ua": peak[0], "ipeak_int_ua": inner[0], "q_fc": charge[0]}
    for case, (step_ps, edges, _) in done.items():
        figures.update(case_figures(case, step_ps, edges))
    return figures


def main(argv=None):
    """With --lib DIR: the Liberty files in DIR (a generated cell's own, under build/gen/NAME/)."""
    return spicebench.cases_main("supply", run, CASES, SupplyError, argv, options=("--cell", "--lib"))


if __name__ == "__main__":
    sys.exit(main())

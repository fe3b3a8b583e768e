"""Characterise the library: python -m ebbdelay.char --out build/lib --work build/char [-j N] [--plan]

Two rounds of ngspice runs, each over a pool of -j workers (default: nproc):
1. probes and leakage: for each cell, corner, arc and side state, a transient at the fastest slew for each load
   of the ladder, and two at the largest load (fastest and slowest slew); for each input that switches no output,
   one transient of its own at the fastest slew (its capacitance); a DC run of every input state;
2. the grid: for each arc, every side state, at every slew and load of its output's index (one index an output
   and corner, which its arcs share).
Then one Liberty per corner, <out>/<library>.lib, written whole. --plan prints the planned count and stops.
"""

import argparse
import math
import os
import statistics
import sys
from pathlib import Path

from .. import cells
from ..files import write_whole
from ..views.catalog import CatalogError, lef_size
from . import POINTS, CharError, arcs, deck, liberty, run, settings as settings_mod


def planned(manifests, settings):
    """(probes, grid points, leakage runs) over every corner. The probes are round one's transients: the ladder and
    two more for each side state of each arc, and one run for each input that switches no output; the grid holds
    every side state of every arc."""
    probes = grid = 0
    for manifest in manifests:
        for arc in arcs.arcs(manifest):
            probes += len(arc.states) * (len(settings.ladder_ff) + 2)
            grid += POINTS * POINTS * len(arc.states)
        probes += len(arcs.inputs_without_arc(manifest))
    corners = len(settings.corners)
    return probes * corners, grid * corners, len(manifests) * corners


def netlist_of(manifest, folder):
    """The extracted netlist's path, refused if missing or if its .subckt has other ports or order."""
    path = Path(folder) / f"{manifest.name}.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise CharError(f"{manifest.name}: the extracted netlist {path} can't be read ({error.strerror}); "
                        f"run make extracted") from None
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == manifest.name:
            ports = [w for w in words[2:] if "=" not in w]
            if [p.upper() for p in ports] != [p.upper() for p in manifest.ports]:
                raise CharError(f"{path}: ports {' '.join(ports)}, not the manifest's {' '.join(manifest.ports)}")
            return path.resolve()
    raise CharError(f"{path}: no .subckt {manifest.name}")


def _join(*parts):
    return ".".join(str(p).replace("/", "_") for p in parts)


def _state_key(state):
    return "".join(f"{p}{v}" for p, v in state) or "none"


def _state_text(state):
    return f" ({arcs.when(state)})" if state else ""


def pin_capacitance(figures, vdd, where):
    """(rise pF, fall pF) of an input from its own run: the charge the pin's source delivers as it rises (a1, which
    ngspice gives negative) and takes back as it falls (a2), over the swing vdd. A figure that is missing or not a
    number, or a capacitance not above zero, is refused."""
    rise, fall = (-figures.get("a1", math.nan) / vdd * 1e12, figures.get("a2", math.nan) / vdd * 1e12)
    if not all(math.isfinite(c) and c > 0 for c in (rise, fall)):
        raise CharError(f"{where}: capacitance {rise:.3g} pF rising, {fall:.3g} pF falling (a1 {figures.get('a1')!r}, "
                        f"a2 {figures.get('a2')!r}): not both numbers above zero")
    return rise, fall


class Cell:
    """One cell at one corner: its jobs and, once run, its figures."""

    def __init__(self, manifest, corner, netlist, settings):
        self.m, self.corner, self.netlist, self.s = manifest, corner, netlist, settings
        self.arcs = arcs.arcs(manifest)
        self.pins = arcs.inputs_without_arc(manifest)  # each gets a run of its own for its capacitance
        self.states = arcs.input_states(manifest)
        self.where = f"{manifest.name} at {corner.name}"

    # Round 1.
    def probe_points(self):
        fast, slow, top = self.s.slews_ns[0], self.s.slews_ns[-1], self.s.max_load_ff
        return [(fast, load) for load in self.s.ladder_ff] + [(fast, top), (slow, top)]

    def round_one(self):
        jobs = []
        for arc in self.arcs:
            for state in arc.states:
                for slew, load in self.probe_points():
                    jobs.append(self._transient("probe", arc, state, slew, load, self.s.probe_window_ns))
        jobs += [self._pin_run(pin) for pin in self.pins]
        title = f"{self.m.name} leakage at {self.corner.name} ({self.s.library} characterisation)"
        jobs.append(run.Job(_join(self.m.name, self.corner.name, "leakage"),
                            deck.leakage(self.m, self.netlist, self.s, self.corner, self.states, title),
                            tuple(deck.leakage_figures(self.states)), f"{self.where}, leakage"))
        return jobs

    def _key(self, kind, arc, state, slew, load):
        return _join(self.m.name, self.corner.name, kind, arc.name, _state_key(state), f"s{slew:g}", f"c{load:g}")

    def _pin_run(self, pin):
        """The capacitance run of an input with no arc: at the fastest slew, the probes' window."""
        slew = self.s.slews_ns[0]
        where = f"{self.where}, capacitance of {pin} (no arc), slew {slew:g} ns"
        text = deck.pin_charge(self.m, self.netlist, self.s, self.corner, pin, slew, self.s.probe_window_ns,
                               f"{where} ({self.s.library} characterisation)")
        return run.Job(_join(self.m.name, self.corner.name, "pin", pin), text, tuple(deck.PIN_FIGURES), where)

    def _transient(self, kind, arc, state, slew, load, window):
        where = (f"{self.where}, {kind} {arc.input} -> {arc.output}{_state_text(state)}, slew {slew:g} ns, "
                 f"load {load:g} fF")
        title = f"{where} ({self.s.library} characterisation)"
        return run.Job(self._key(kind, arc, state, slew, load),
                       deck.transient(self.m, self.netlist, self.s, self.corner, arc, state, slew, load, window, title),
                       tuple(deck.TRANSIENT_FIGURES), where)

    def edges(self, arc, figures):
        """{"rise": (delay ps, transition ps), "fall": ...} of the output, from a transient's figures."""
        first, second = ("rise", "fall") if arc.rises_first() else ("fall", "rise")
        return {first: (figures["d1"] * 1e12, figures["s1"] * 1e12),
                second: (figures["d2"] * 1e12, figures["s2"] * 1e12)}

    def leakage(self, results):
        figures = results[_join(self.m.name, self.corner.name, "leakage")]
        found = []
        for number, state in enumerate(self.states):
            power = -self.corner.vdd * figures[f"i{number}_vdd"]
            power += sum(-(self.corner.vdd if v else 0.0) * figures[f"i{number}_{p}"] for p, v in state)
            if not power > 0:
                raise CharError(f"{self.where}, leakage of {arcs.when(state)}: {power:.3g} W is not above zero")
            found.append((arcs.when(state), power * 1e12))
        return found

    def round_two(self, results):
        """Picks from the probes (window, each output's index), the capacitance of the inputs with no arc, then the
        grid's jobs: every side state of every arc."""
        self.leak = self.leakage(results)
        self.pin_caps = {pin: pin_capacitance(results[_join(self.m.name, self.corner.name, "pin", pin)],
                                              self.corner.vdd, f"{self.where}, capacitance of {pin}")
                         for pin in self.pins}
        settles = []
        for arc in self.arcs:
            for state in arc.states:
                for slew, load in self.probe_points():
                    figures = results[self._key("probe", arc, state, slew, load)]
                    h = deck.half_period(self.s, slew, self.s.probe_window_ns)
                    ramp_end = deck.T0_NS + deck.ramp(self.s, slew)
                    settles += [figures["e1"] * 1e9 - ramp_end, figures["e2"] * 1e9 - h - ramp_end]
        self.window = arcs.window(settles, self.s.settle_factor, self.s.min_window_ns)
        fast = self.s.slews_ns[0]
        ladders = {}
        for arc in self.arcs:
            for state in arc.states:
                ladder = []
                for load in self.s.ladder_ff:
                    e = self.edges(arc, results[self._key("probe", arc, state, fast, load)])
                    ladder.append((load, e["rise"][1], e["fall"][1]))
                where = f"{self.where}, {arc.input} -> {arc.output}{_state_text(state)}"
                ladders.setdefault(arc.output, []).append((where, ladder))
        self.index = {output: arcs.loads(arcs.shared_least(found, self.s.least_transition_ps), self.s.max_load_ff)
                      for output, found in ladders.items()}
        return [self._transient("grid", arc, state, slew, load, self.window)
                for arc in self.arcs for state in arc.states
                for slew in self.s.slews_ns for load in self.index[arc.output]]

    def state_tables(self, results, arc, state, leak_w, caps):
        """{table: rows} of one side state of an arc from the grid's results; the input's charges go into caps."""
        vdd, index = self.corner.vdd, self.index[arc.output]
        found = {kind: [[None] * POINTS for _ in range(POINTS)] for kind in liberty.TABLES + liberty.ENERGIES}
        rises_in = 1 if arc.rises_first() else 2
        for i, slew in enumerate(self.s.slews_ns):
            h = deck.half_period(self.s, slew, self.window)
            for j, load in enumerate(index):
                figures = results[self._key("grid", arc, state, slew, load)]
                self._settled(arc, figures, f"{self.where}, grid {arc.input} -> {arc.output}{_state_text(state)}, "
                                            f"slew {slew:g} ns, load {load:g} fF")
                caps[arc.input][0].append(-figures["a1"] / vdd)
                caps[arc.input][1].append(figures["a2"] / vdd)
                edges = self.edges(arc, figures)
                for edge in ("rise", "fall"):
                    half = rises_in if edge == "rise" else 3 - rises_in
                    energy = -vdd * figures[f"q{half}"] - leak_w * h * 1e-9
                    if edge == "rise":
                        energy -= load * 1e-15 * vdd * vdd
                    delay, slew_out = edges[edge]
                    found[f"cell_{edge}"][i][j] = delay / 1000
                    found[f"{edge}_transition"][i][j] = slew_out / 1000
                    found[f"{edge}_power"][i][j] = energy * 1e12
        return found

    def data(self, results, area):
        """The cell's Liberty data from the grid's results (and the inputs with no arc, from round one)."""
        leak_w = statistics.fmean(p for _, p in self.leak) * 1e-12
        caps = {arc.input: ([], []) for arc in self.arcs}
        groups = []
        for arc in self.arcs:
            tables = {state: self.state_tables(results, arc, state, leak_w, caps) for state in arc.states}
            groups += liberty.arc_groups(arc, [x / 1000 for x in self.index[arc.output]], tables)
        capacitance = {pin: (statistics.fmean(rise) * 1e12, statistics.fmean(fall) * 1e12)
                       for pin, (rise, fall) in caps.items()}
        capacitance.update(self.pin_caps)
        notes = {pin: f"capacitance: its own transient (it switches no output), a {self.s.slews_ns[0]:g} ns ramp up "
                      f"and down, the other inputs at 0 V" for pin in self.pins}
        return liberty.CellData(self.m.name, area, dict(self.m.functions), list(self.m.inputs), self.leak,
                                capacitance, groups, pin_notes=notes)

    def _settled(self, arc, figures, where):
        vdd, share = self.corner.vdd, self.s.settled_pct / 100
        first_high = arc.rises_first()
        for half, high in ((1, first_high), (2, not first_high)):
            value = figures[f"v{half}"]
            if abs(value - (vdd if high else 0.0)) > share * vdd:
                raise CharError(f"{where}: the output is {value:.3g} V at the end of half period {half}, not settled "
                                f"within {self.s.settled_pct:g} % of its rail (window {self.window:.3g} ns)")


def area_of(manifest, lef_dir):
    try:
        width, height = lef_size(Path(lef_dir) / f"{manifest.name}.lef")
    except CatalogError as error:
        raise CharError(str(error)) from None
    return round(width * height, 6)


def plan_text(logic, s):
    """The planned count, as the characteriser prints it and the Liberty header states it."""
    probes, grid, leak = planned(logic, s)
    return (f"{probes + grid} transients ({probes} probes, {grid} grid points) and {leak} leakage runs: "
            f"{len(logic)} logic cells at {len(s.corners)} corners")


def characterise(library, s, work, extracted, lef, jobs, ngspice="ngspice", header=liberty.HEADER):
    """{corner: Liberty text} of the manifests' cells at every corner of the settings (physical cells as such)."""
    logic = [m for m in library if m.outputs]
    physical = [m for m in library if not m.outputs]
    plan = plan_text(logic, s)
    print(f"ebbdelay.char: planned {plan}, {jobs} workers")
    liberty.header_template(header)
    areas = {m.name: area_of(m, lef) for m in library}
    todo = [Cell(m, c, netlist_of(m, extracted), s) for c in s.corners for m in logic]
    folders = run.prepare(work, max(1, jobs))
    first = run.run([job for cell in todo for job in cell.round_one()], folders, ngspice)
    second = run.run([job for cell in todo for job in cell.round_two(first)], folders, ngspice)
    print(f"ebbdelay.char: ran {len(first) + len(second)} ngspice runs "
          f"({len(second)} grid points, {len(first) - len(todo)} probes, {len(todo)} leakage)")
    texts = {}
    for corner in s.corners:
        data = [cell.data(second, areas[cell.m.name]) for cell in todo if cell.corner is corner]
        for m in physical:
            kind = "tap" if "WELLTAP" in m.lef_class else "fill"
            data.append(liberty.CellData(m.name, areas[m.name], {}, [], [], {}, [], physical=kind))
        texts[corner] = liberty.library_text(s, corner, data, header, planned=plan)
    return texts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--work", default="build/char")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--settings", default=str(settings_mod.SETTINGS))
    parser.add_argument("--limits", default=str(settings_mod.LIMITS))
    parser.add_argument("--header", default=str(liberty.HEADER))
    parser.add_argument("--ngspice", default="ngspice")
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--plan", action="store_true", help="print the planned count and stop")
    args = parser.parse_args(argv)
    try:
        s = settings_mod.load(args.settings, args.limits)
        library, _ = cells.find()
        if args.plan:
            print(f"ebbdelay.char: planned {plan_text([m for m in library if m.outputs], s)}")
            return 0
        texts = characterise(library, s, args.work, args.extracted, args.lef, args.jobs, args.ngspice, args.header)
    except (CharError, cells.ManifestError) as error:
        print(f"ebbdelay.char: {error}", file=sys.stderr)
        return 1
    for corner, text in texts.items():
        write_whole(Path(args.out) / f"{corner.library}.lib", text)
        print(f"ebbdelay.char: wrote {Path(args.out) / f'{corner.library}.lib'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

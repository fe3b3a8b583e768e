"""Characterise the library's cells into Liberty, one whole file a corner or one fragment a cell and corner."""

import argparse
import math
import os
import statistics
import sys
from pathlib import Path

from .. import cells, resolve
from ..files import write_all
from ..views.catalog import CatalogError, lef_size
from . import POINTS, CharError, arcs, deck, liberty, run, settings as settings_mod
from .assemble import fragment_name, fragment_text


# A cell with no input (a tie) has no off device across its supply: its DC supply current is ngspice's floor (a few
# aA either way), which is written as no leakage. The least leakage of a cell with an input is 0.17 pA (ebd_inv_1, tt).
FLOOR_A = 1e-15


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
    """One cell at one corner: its jobs round by round and, once run, its figures."""

    def __init__(self, manifest, corner, netlist, settings):
        self.m, self.corner, self.netlist, self.s = manifest, corner, netlist, settings
        self.arcs = arcs.arcs(manifest)
        self.pins = arcs.inputs_without_arc(manifest)  # each gets a run of its own for its capacitance
        self.states = arcs.input_states(manifest)
        self.where = f"{manifest.name} at {corner.name}"
        self.windows = {}  # job key: window (ns)

    def _key(self, kind, arc, state, slew, load):
        return _join(self.m.name, self.corner.name, kind, arc.name, _state_key(state), f"s{slew:g}", f"c{load:g}")

    def _transient(self, kind, arc, state, slew, load, window, step_ps):
        where = (f"{self.where}, {kind} {arc.input} -> {arc.output}{_state_text(state)}, slew {slew:g} ns, "
                 f"load {load:g} fF")
        key = self._key(kind, arc, state, slew, load)
        self.windows[key] = window
        return run.Job(key, deck.transient(self.m, self.netlist, self.s, self.corner, arc, state, slew, load, window,
                                           step_ps, f"{where} ({self.s.library} characterisation)"),
                       tuple(deck.TRANSIENT_FIGURES), where)

    def _figures(self, results, kind, arc, state, slew, load):
        """A transient's figures, refused unless its output settled in both runs."""
        key = self._key(kind, arc, state, slew, load)
        figures = results[key]
        self._settled(arc, figures, f"{self.where}, {kind} {arc.input} -> {arc.output}{_state_text(state)}, slew "
                                    f"{slew:g} ns, load {load:g} fF", self.windows[key])
        return figures

    def _settling(self, figures, slew):
        """The later of the two edges' settling (ns): from the ramp's end until the output is within settled_pct of
        its rail."""
        return max(figures["e1"], figures["e2"]) * 1e9 - deck.T0_NS - deck.ramp(self.s, slew)

    def edges(self, arc, figures):
        """{"rise": (delay ps, transition ps), "fall": ...} of the output, from a transient's figures."""
        first, second = ("rise", "fall") if arc.rises_first() else ("fall", "rise")
        return {first: (figures["d1"] * 1e12, figures["s1"] * 1e12),
                second: (figures["d2"] * 1e12, figures["s2"] * 1e12)}

    def _shorter_edge(self, arc, figures):
        return min(transition for _, transition in self.edges(arc, figures).values())

    def round_one(self):
        """Scouts at the largest load, fastest and slowest slew, at the ceiling step: they set the ladder's window,
        and the grid's at the slowest slew. Then leakage."""
        fast, slow, top = self.s.slews_ns[0], self.s.slews_ns[-1], self.s.max_load_ff
        jobs = [self._transient("scout", arc, state, slew, top, self.s.probe_window_ns, self.s.step_ceiling_ps)
                for arc in self.arcs for state in arc.states for slew in (fast, slow)]
        title = f"{self.m.name} leakage at {self.corner.name} ({self.s.library} characterisation)"
        jobs.append(run.Job(_join(self.m.name, self.corner.name, "leakage"),
                            deck.leakage(self.m, self.netlist, self.s, self.corner, self.states, title),
                            tuple(deck.leakage_figures(self.states)), f"{self.where}, leakage"))
        return jobs

    def round_two(self, results):
        """The ladder's first load at the fastest slew, its window from the scout there; the inputs with no arc."""
        self.leak = self.leakage(results)
        fast, top = self.s.slews_ns[0], self.s.max_load_ff
        jobs, self.probe_windows = [], {}
        for arc in self.arcs:
            for state in arc.states:
                scout = self._figures(results, "scout", arc, state, fast, top)
                self._figures(results, "scout", arc, state, self.s.slews_ns[-1], top)
                window = arcs.window([self._settling(scout, fast)], self.s.settle_factor, self.s.min_window_ns)
                self.probe_windows[arc.name, state] = window
                jobs.append(self._probe(arc, state, self.s.ladder_ff[0]))
        pin_window = max(self.probe_windows.values(), default=self.s.probe_window_ns)
        return jobs + [self._pin_run(pin, pin_window) for pin in self.pins]

    def _probe(self, arc, state, load):
        fast = self.s.slews_ns[0]
        return self._transient("probe", arc, state, fast, load, self.probe_windows[arc.name, state],
                               arcs.step(self.s, fast * 1000))

    def round_three(self, results):
        """The rest of the ladder, for a side state whose output edges at the first load are shorter than
        least_transition_ps."""
        jobs = []
        for arc in self.arcs:
            for state in arc.states:
                figures = self._figures(results, "probe", arc, state, self.s.slews_ns[0], self.s.ladder_ff[0])
                if self._shorter_edge(arc, figures) < self.s.least_transition_ps:
                    jobs += [self._probe(arc, state, load) for load in self.s.ladder_ff[1:]]
        return jobs

    def _pin_run(self, pin, window):
        """The capacitance run of an input with no arc, at the fastest slew."""
        slew = self.s.slews_ns[0]
        where = f"{self.where}, capacitance of {pin} (no arc), slew {slew:g} ns"
        text = deck.pin_charge(self.m, self.netlist, self.s, self.corner, pin, slew, window,
                               arcs.step(self.s, slew * 1000), f"{where} ({self.s.library} characterisation)")
        return run.Job(_join(self.m.name, self.corner.name, "pin", pin), text, tuple(deck.PIN_FIGURES), where)

    def round_four(self, results):
        """The grid: every side state of every arc, each point with its own window (the settling that the ladder and
        scouts give at its load, or at the slowest slew, whichever is later) and step (from its slew and the ladder's
        shorter output edge at its load)."""
        self.pin_caps = {pin: pin_capacitance(results[_join(self.m.name, self.corner.name, "pin", pin)],
                                              self.corner.vdd, f"{self.where}, capacitance of {pin}")
                         for pin in self.pins}
        fast, slow, top = self.s.slews_ns[0], self.s.slews_ns[-1], self.s.max_load_ff
        curves = {}
        for arc in self.arcs:
            for state in arc.states:
                settling, shorter = [], []
                for load in (x for x in self.s.ladder_ff if self._key("probe", arc, state, fast, x) in results):
                    figures = self._figures(results, "probe", arc, state, fast, load)
                    settling.append((load, self._settling(figures, fast)))
                    shorter.append((load, self._shorter_edge(arc, figures)))
                scout, slow_scout = (results[self._key("scout", arc, state, slew, top)] for slew in (fast, slow))
                settling.append((top, self._settling(scout, fast)))
                shorter.append((top, self._shorter_edge(arc, scout)))
                curves[arc.name, state] = settling, shorter, self._settling(slow_scout, slow)
        jobs = []
        for arc in self.arcs:
            for state in arc.states:
                settling, shorter, slowest = curves[arc.name, state]
                for slew in self.s.slews_ns:
                    for load in self.s.loads_ff:
                        window = arcs.window([arcs.interpolate(settling, load), slowest], self.s.settle_factor,
                                             self.s.min_window_ns)
                        step = arcs.step(self.s, slew * 1000, arcs.interpolate(shorter, load))
                        jobs.append(self._transient("grid", arc, state, slew, load, window, step))
        return jobs

    def leakage(self, results):
        figures = results[_join(self.m.name, self.corner.name, "leakage")]
        found = []
        for number, state in enumerate(self.states):
            power = -self.corner.vdd * figures[f"i{number}_vdd"]
            power += sum(-(self.corner.vdd if v else 0.0) * figures[f"i{number}_{p}"] for p, v in state)
            if not self.m.inputs and abs(power) < self.corner.vdd * FLOOR_A:
                power = 0.0
            elif not power > 0:
                raise CharError(f"{self.where}, leakage of {arcs.when(state)}: {power:.3g} W is not above zero")
            found.append((arcs.when(state), power * 1e12))
        return found

    def state_tables(self, results, arc, state, leak_w, caps):
        """{table: rows} of one side state of an arc from the grid's results; the input's charges go into caps."""
        vdd = self.corner.vdd
        found = {kind: [[None] * POINTS for _ in range(POINTS)] for kind in liberty.TABLES + liberty.ENERGIES}
        rises_in = 1 if arc.rises_first() else 2
        for i, slew in enumerate(self.s.slews_ns):
            for j, load in enumerate(self.s.loads_ff):
                figures = self._figures(results, "grid", arc, state, slew, load)
                h = deck.half_period(self.s, slew, self.windows[self._key("grid", arc, state, slew, load)])
                caps[arc.input][0].append(-figures["a1"] / vdd)
                caps[arc.input][1].append(figures["a2"] / vdd)
                edges = self.edges(arc, figures)
                for edge in ("rise", "fall"):
                    half = rises_in if edge == "rise" else 3 - rises_in
                    energy = -vdd * figures[f"q{half}"] - leak_w * h * 1e-9
                    if edge == "rise":  # the load's charge as far as the run took it
                        energy -= load * 1e-15 * vdd * figures[f"v{half}"]
                    delay, slew_out = edges[edge]
                    found[f"cell_{edge}"][i][j] = delay / 1000
                    found[f"{edge}_transition"][i][j] = slew_out / 1000
                    found[f"{edge}_power"][i][j] = energy * 1e12
        return found

    def data(self, results, area):
        """The cell's Liberty data from the grid's results (and the inputs with no arc)."""
        leak_w = statistics.fmean(p for _, p in self.leak) * 1e-12
        caps = {arc.input: ([], []) for arc in self.arcs}
        groups = []
        for arc in self.arcs:
            tables = {state: self.state_tables(results, arc, state, leak_w, caps) for state in arc.states}
            groups += liberty.arc_groups(arc, [x / 1000 for x in self.s.loads_ff], tables)
        capacitance = {pin: (statistics.fmean(rise) * 1e12, statistics.fmean(fall) * 1e12)
                       for pin, (rise, fall) in caps.items()}
        capacitance.update(self.pin_caps)
        notes = {pin: f"capacitance: its own transient (it switches no output), a {self.s.slews_ns[0]:g} ns ramp up "
                      f"and down, the other inputs at 0 V" for pin in self.pins}
        return liberty.CellData(self.m.name, area, dict(self.m.functions), list(self.m.inputs), self.leak,
                                capacitance, groups, pin_notes=notes)

    def _settled(self, arc, figures, where, window):
        vdd, share = self.corner.vdd, self.s.settled_pct / 100
        first_high = arc.rises_first()
        for half, high in ((1, first_high), (2, not first_high)):
            value = figures[f"v{half}"]
            if abs(value - (vdd if high else 0.0)) > share * vdd:
                raise CharError(f"{where}: the output is {value:.3g} V at the end of half period {half}, not settled "
                                f"within {self.s.settled_pct:g} % of its rail (window {window:.3g} ns)")


def area_of(manifest, lef_dir):
    try:
        width, height = lef_size(Path(lef_dir) / f"{manifest.name}.lef")
    except CatalogError as error:
        raise CharError(str(error)) from None
    return round(width * height, 6)


def characterise(library, s, work, extracted, lef, jobs, ngspice="ngspice"):
    """{corner: [liberty.CellData]} of the manifests' cells at every corner of the settings (physical cells as
    such)."""
    logic = [m for m in library if m.outputs]
    print(f"ebbdelay.char: planned {arcs.plan_text(logic, s)}, {jobs} workers")
    areas = {m.name: area_of(m, lef) for m in library}
    todo = [Cell(m, c, netlist_of(m, extracted), s) for c in s.corners for m in logic]
    folders = run.prepare(work, max(1, jobs))
    results = run.run([job for cell in todo for job in cell.round_one()], folders, ngspice)
    for step in (Cell.round_two, Cell.round_three, Cell.round_four):
        results |= run.run([job for cell in todo for job in step(cell, results)], folders, ngspice)
    leakage = sum(1 for key in results if key.endswith(".leakage"))
    print(f"ebbdelay.char: ran {len(results) - leakage} transients and {leakage} leakage runs")
    found = {corner: [] for corner in s.corners}
    for cell in todo:
        found[cell.corner].append(cell.data(results, areas[cell.m.name]))
    for m in logic:
        corners = [data for datas in found.values() for data in datas if data.name == m.name]
        limit = liberty.max_capacitance(corners, s.slews_ns[-1], s.max_load_ff / 1000)
        for data in corners:
            data.max_capacitance.update(limit)
    for m in (m for m in library if not m.outputs):
        kind = "tap" if "WELLTAP" in m.lef_class else "fill"
        for corner in s.corners:
            found[corner].append(liberty.CellData(m.name, areas[m.name], {}, [], [], {}, [], physical=kind))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="characterise the library's cells")
    parser.add_argument("--cells", nargs="+", help="these cells alone (default: every library cell)")
    where = parser.add_mutually_exclusive_group()
    where.add_argument("--out", help="write one whole Liberty a corner into this folder")
    where.add_argument("--fragments", help="write one fragment a cell and corner into this folder")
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
    if not (args.plan or args.out or args.fragments):
        parser.error("one of --out, --fragments or --plan is needed")
    try:
        s = settings_mod.load(args.settings, args.limits)
        library, _ = resolve.find()
        chosen = library
        if args.cells:
            names = {m.name: m for m in library}
            if unknown := [name for name in args.cells if name not in names]:
                raise CharError(f"{unknown[0]} is no library cell")
            chosen = [names[name] for name in args.cells]
        if args.plan:
            print(f"ebbdelay.char: planned {arcs.plan_text([m for m in chosen if m.outputs], s)}")
            return 0
        plan = arcs.plan_text([m for m in library if m.outputs], s)
        liberty.header_template(args.header)
        found = characterise(chosen, s, args.work, args.extracted, args.lef, args.jobs, args.ngspice)
        if args.out:
            written = {Path(args.out) / f"{corner.library}.lib": liberty.library_text(s, corner, data, args.header,
                                                                                      plan)
                       for corner, data in found.items()}
        else:
            written = {Path(args.fragments) / fragment_name(cell.name, corner): fragment_text(cell, s, corner)
                       for corner, data in found.items() for cell in data}
    except (CharError, cells.ManifestError) as error:
        print(f"ebbdelay.char: {error}", file=sys.stderr)
        return 1
    write_all("ebbdelay.char", written)
    return 0


if __name__ == "__main__":
    sys.exit(main())

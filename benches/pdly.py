"""Bench pdly of ebbdelay: the code steps of ebd_pdly2_1 and the DC window of its widest code's trigger."""

import argparse
import os
import re
import sys
from pathlib import Path

import delays  # benches/, beside this script
import hyst
import spicebench

CELL = "ebd_pdly2_1"
PORTS = "A D0 D1 X VDD VSS"
NODE = "trig"
CODES = ("00", "01", "10", "11")  # D1D0
WIDEST = ("D0", "D1")  # code 11: the ports held at VDD in the window's sweeps
ROOT = Path(__file__).resolve().parent.parent
LIB_DIR = ROOT / "lib"
DELAYS_FILE = "pdly_delays.txt"
WINDOW_DECK = "pdly_window.sp"


class PdlyError(Exception):
    """A refused input or a failed run: the message names the file, or the code, load and edge."""


# ---- The loads: X's shared index_2 in the corner's Liberty ---------------------------------------------------------

_TOKEN = re.compile(r'\s*("(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+)')


class Group:
    def __init__(self, kind, args):
        self.kind, self.args, self.attributes, self.groups = kind, args, {}, []

    def find(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or (g.args and g.args[0] == name))]


def read_liberty(path):
    """The top group of a Liberty file: groups (kind, args, attributes, groups); attributes hold a simple value or
    the list of a complex attribute's arguments. What can't be read is refused naming the file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PdlyError(f"{path}: the Liberty can't be read ({error.strerror})") from None
    text = re.sub(r"\\[ \t]*\n", " ", re.sub(r"/\*.*?\*/", " ", text, flags=re.S)).rstrip()
    tokens, at = [], 0
    while at < len(text):
        found = _TOKEN.match(text, at)
        if not found:
            raise PdlyError(f"{path}: can't read Liberty at character {at}")
        tokens.append(found[1])
        at = found.end()
    tokens.reverse()

    def take():
        if not tokens:
            raise PdlyError(f"{path}: the Liberty ends inside a group")
        return tokens.pop()

    def args():
        found = []
        while (token := take()) != ")":
            if token != ",":
                found.append(token.strip('"'))
        return found

    def body(group):
        while (name := take()) != "}":
            after = take()
            if after == ":":
                group.attributes[name] = take().strip('"')
                if take() != ";":
                    raise PdlyError(f"{path}: no ';' after {name}")
            elif after == "(":
                given, nxt = args(), take()
                if nxt == "{":
                    group.groups.append(body(Group(name, given)))
                elif nxt == ";":
                    group.attributes[name] = given
                else:
                    raise PdlyError(f"{path}: after {name} (...) expected {{ or ;, found {nxt!r}")
            else:
                raise PdlyError(f"{path}: after {name!r} expected : or (, found {after!r}")
        return group

    kind = take()
    if kind != "library" or take() != "(":
        raise PdlyError(f"{path}: not a Liberty library group")
    name = args()
    if take() != "{":
        raise PdlyError(f"{path}: no '{{' after library ({', '.join(name)})")
    top = body(Group(kind, name))
    if tokens:
        raise PdlyError(f"{path}: text after the library group")
    return top


def _numbers(text, where):
    try:
        return tuple(float(x) for x in text.split(","))
    except ValueError:
        raise PdlyError(f"{where}: {text!r} is not a list of numbers") from None


def shared_loads(path):
    """(least, greatest) load (pF) of the index_2 that every table of every timing group of pin X of the cell holds;
    a table without its own index_2 takes its template's. More than one index_2 is refused (design review T2)."""
    top = read_liberty(path)
    cells = top.find("cell", CELL)
    if len(cells) != 1:
        raise PdlyError(f"{path}: {len(cells)} cells {CELL}, not 1")
    pins = cells[0].find("pin", "X")
    if len(pins) != 1:
        raise PdlyError(f"{path}: {CELL} has {len(pins)} pins X, not 1")
    timings = pins[0].find("timing")
    if not timings:
        raise PdlyError(f"{path}: pin X of {CELL} has no timing group")
    templates = {g.args[0]: g for g in top.groups if g.kind.endswith("_template") and g.args}
    seen = {}  # index_2: where first seen
    for number, timing in enumerate(timings, 1):
        label = f"timing {number}" + (f" (when {timing.attributes['when']})" if "when" in timing.attributes else "")
        tables = [g for g in timing.groups if g.kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")]
        if not tables:
            raise PdlyError(f"{path}: {CELL} pin X {label} holds no table")
        for table in tables:
            where = f"{path}: {CELL} pin X {label} {table.kind}"
            given = table.attributes.get("index_2")
            if given is None and table.args and table.args[0] in templates:
                given = templates[table.args[0]].attributes.get("index_2")
            if not given:
                raise PdlyError(f"{where}: no index_2, of its own or of its template")
            seen.setdefault(_numbers(",".join(given), where), where)
    if len(seen) > 1:
        listed = "; ".join(f"({', '.join(f'{v:g}' for v in index)}) first in {where.split(': ', 1)[1]}"
                           for index, where in seen.items())
        raise PdlyError(f"{path}: the timing groups of pin X of {CELL} hold {len(seen)} index_2, not one "
                        f"(design review T2): {listed}")
    (index,) = seen
    if min(index) <= 0:
        raise PdlyError(f"{path}: {CELL} pin X index_2 holds a load at or below 0: {index}")
    return min(index), max(index)


def corner_liberty(corner, folder=None):
    """The one lib/ebbdelay_<corner>_*.lib; none or two are refused."""
    folder = LIB_DIR if folder is None else Path(folder)
    if not re.fullmatch(r"\w+", corner):
        raise PdlyError(f"SIGNOFF_CORNER {corner!r} is no corner name")
    found = sorted(folder.glob(f"ebbdelay_{corner}_*.lib"))
    if len(found) != 1:
        raise PdlyError(f"{len(found)} Liberty files ebbdelay_{corner}_*.lib in {folder}, not 1"
                        + (f": {', '.join(p.name for p in found)}" if found else ""))
    return found[0]


# ---- Steps ----------------------------------------------------------------------------------------------------------

def code_levels(code, vdd):
    """{port: volts} of a code D1D0."""
    return {"D0": vdd if code[1] == "1" else 0.0, "D1": vdd if code[0] == "1" else 0.0}


def step_deck(code, load_pf, vdd, header, netlist, wave):
    """One transient of one code and load: benches/delays.py's; wrdata of A and X to wave."""
    levels = code_levels(code, vdd)
    title = (f"pdly: {CELL} code D1D0 = {code} (D0 at {levels['D0']:g} V, D1 at {levels['D1']:g} V), A ramps 0 -> "
             f"{vdd:g} V at {delays.T0_NS:g} ns and back at {delays.HALF_NS + delays.T0_NS:g} ns, "
             f"{delays.SLEW_NS:g} ns 20-80 %, {load_pf * 1000:.6g} fF on X")
    sources = [f"vd0 D0 0 {levels['D0']:g}", f"vd1 D1 0 {levels['D1']:g}"]
    return delays.transient(title, f"xdut {PORTS} {CELL}", sources, load_pf * 1000, "v(A) v(X)", vdd, header, netlist,
                            wave)


def step_figure(found):
    """step_min_frac from {(load, edge): [delay of code 00, 01, 10, 11]}: the least (d[k+1] - d[k]) / d[k+1]."""
    steps = [(d[k + 1] - d[k]) / d[k + 1] for d in found.values() for k in range(len(d) - 1)]
    if not steps:
        raise PdlyError("no code step to read")
    return min(steps)


def run_steps(vdd, header, netlist, folder, loads):
    """Every code's transient at each load; {(load pF, edge): [delay (s) of each code]}."""
    folder = Path(folder)
    found = {}
    for load in sorted(set(loads)):
        for code in CODES:
            name = f"pdly_{code}_{load * 1000:.6g}fF"
            label = f"{CELL} code {code}, {load * 1000:.6g} fF"
            wave = spicebench.run_deck(folder, name, lambda file: step_deck(code, load, vdd, header, netlist, file),
                                       PdlyError, f"{label}, both edges: ")
            try:
                edges, _ = delays.cell_delay(delays.read_wave(wave, label), vdd, label)
            except delays.DelayError as error:
                raise PdlyError(str(error)) from None
            for edge in delays.EDGES:
                found.setdefault((load, edge), []).append(edges[edge])
    lines = [f"# {CELL}: delay (ns), 50 % to 50 %, {delays.SLEW_NS:g} ns input slew, {vdd:g} V, {header}",
             "# edge    load_fF  " + "  ".join(f"{'code_' + code:>9}" for code in CODES)]
    lines += [f"{edge:8s} {load * 1000:7.4g}  " + "  ".join(f"{d * 1e9:9.5f}" for d in found[(load, edge)])
              for edge in delays.EDGES for load in sorted(set(loads))]
    (folder / DELAYS_FILE).write_text("\n".join(lines) + "\n")
    return found


# ---- Window --------------------------------------------------------------------------------------------------------

def latched(points, vdd, rising, name):
    """A message when the sweep spans its whole swing and X never crosses VDD/2 (a latch), else None."""
    start, end = (0.0, vdd) if rising else (vdd, 0.0)
    tol = hyst.STEP_V * 1.5
    if abs(points[0][0] - start) > tol or abs(points[-1][0] - end) > tol:
        return None  # cut short: hyst.crossing refuses it
    if delays.crossings([a for a, _ in points], [x for _, x in points], vdd / 2):
        return None
    side = "high" if points[0][1] >= vdd / 2 else "low"
    return (f"{name}: X stays {side} from trig = {start:g} V to {end:g} V, never crossing {vdd / 2:g} V: "
            f"the trigger is latched")


def window_figures(up, down, vdd):
    """(figures, None) of the two sweeps, or (None, message) when either is a latch; anything else wrong raises."""
    if vdd <= 0:
        raise PdlyError(f"the supply must be above 0 V, not {vdd:g}")
    found = [m for m in (latched(up, vdd, True, "up sweep"), latched(down, vdd, False, "down sweep")) if m]
    if found:
        return None, "; ".join(found)
    try:
        window = hyst.figures(up, down, vdd)
    except hyst.HystError as error:
        raise PdlyError(str(error)) from None
    return {name: window[name] for name in ("vlh_frac", "vhl_frac", "margin_frac")}, None


def run_window(vdd, header, netlist, folder):
    """Code 11's DC sweeps of xdut.trig (hyst's deck); (figures, None) or (None, latch message)."""
    folder = Path(folder)
    for name in hyst.FILES.values():
        (folder / name).unlink(missing_ok=True)
    (folder / WINDOW_DECK).write_text(hyst.deck(vdd, header, netlist, CELL, NODE, PORTS, WIDEST))
    spicebench.ngspice(folder, WINDOW_DECK, "pdly_window.log", PdlyError, "code 11 window: ")
    try:
        up, down = (hyst.read_sweep(folder / hyst.FILES[s]) for s in ("up", "down"))
    except hyst.HystError as error:
        raise PdlyError(f"code 11 window: {error}") from None
    return window_figures(up, down, vdd)


# ---- The bench ------------------------------------------------------------------------------------------------------

def check_netlist(netlist):
    """Refuse a netlist whose .subckt of the cell is missing, has other ports, or has no inner node trig."""
    try:
        hyst.check_ports(netlist, CELL, PORTS)
        hyst.check_node(netlist, CELL, NODE)
    except hyst.HystError as error:
        raise PdlyError(str(error)) from None


def measure(vdd, header, netlist, folder, liberty):
    """(figures, latch message or None). Every refusal comes before the first simulation."""
    if vdd <= 0:
        raise PdlyError(f"the supply must be above 0 V, not {vdd:g}")
    check_netlist(netlist)
    loads = shared_loads(liberty)
    steps = run_steps(vdd, header, netlist, folder, loads)
    window, latch = run_window(vdd, header, netlist, folder)
    return {"step_min_frac": step_figure(steps), **(window or {})}, latch


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise PdlyError(message)


def options(argv):
    """The --liberty path, or None for the corner's."""
    parser = _Parser(prog="pdly", allow_abbrev=False, add_help=False)
    parser.add_argument("--liberty")
    return parser.parse_args(list(argv)).liberty


def main(argv=()):
    try:
        liberty = options(argv)
    except PdlyError as error:
        print(f"pdly: refused: {error}", file=sys.stderr)
        return 1

    def run(vdd, header, netlist, folder):
        found, latch = measure(vdd, header, netlist, folder, liberty or corner_liberty(os.environ["SIGNOFF_CORNER"]))
        if latch:
            print(f"pdly: code 11 window: {latch}; no margin_frac, vlh_frac or vhl_frac printed", file=sys.stderr)
        return found

    return spicebench.main("pdly", run, PdlyError)  # sign-off's environment in, "name = number" lines out


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

"""The delay-cell generator: a delay cell X = A from stages, slow-stage length, Schmitt output on or off and a name, as a
manifest, a stick model and an hdl21 schematic ("The design of ebbdelay", section 2)."""

import dataclasses
import math
import re
from pathlib import Path

from . import cells, kit, rules as rules_mod, sticks as sticks_mod, tomlfile
from .compile import Compiler, CompileError

MAX_STAGES = 8
MAX_SITES = 64      # 30.72 um: a cell no wider than this is built
SCHMITT = ("on", "off")
NAME = re.compile(r"[a-z][a-z0-9_]{0,39}")
KIT_LEFS = "ihp-sg13g2/libs.ref"

# Device sizes, W and L in um. INPUT, SLOW and TRIGGER: "Sizing study of ebd_dly2_1" (its row built as the library's
# cell); the slow stages take L from the parameters. PAIR, the output pair of a cell with its Schmitt output off,
# is no study's: no cell of the table has one yet.
INPUT = dict(wp=0.35, wn=0.35, l=0.45)
SLOW = dict(wp=0.6, wn=0.35)
TRIGGER = dict(w1=1.0, w2=0.35, w3=0.5, w4=0.35, l34=0.45, w5=0.35, l5=0.5, w6=0.35, w7=0.35, w8=0.35, l8=0.45)
PAIR = dict(w1p=0.7, w1n=0.35, w2p=0.7, w2n=0.35, l=0.45)


class GeneratorError(sticks_mod.SticksError):
    """Parameters that make no cell: the message names the parameter and its limit (a stick model the generator
    refuses to make, so every command that compiles refuses it as such)."""


@dataclasses.dataclass(frozen=True)
class Params:
    name: str
    stages: int
    length_nm: int
    schmitt: str
    why: str = ""

    @property
    def length(self):
        return self.length_nm / 1000

    @property
    def inverter(self):
        """Whether the cell has its input inverter: where N is odd."""
        return self.stages % 2 == 1


def kit_cells():
    """Names of the kit's cells, from the MACROs of its LEF files under libs.ref; refused if none can be read."""
    root = kit.path(KIT_LEFS, "cell LEF files", GeneratorError)
    names = set()
    for lef in sorted(root.glob("*/lef/*.lef")):
        names |= set(re.findall(r"^\s*MACRO\s+(\S+)", lef.read_text(errors="replace"), re.M))
    if not names:
        raise GeneratorError(f"{root}: no kit cell LEF with a MACRO was found, so a name can't be checked against the kit")
    return names


def check(name, stages, length, schmitt, why="", root=".", rules=None, taken=None):
    """Params, or GeneratorError naming the first parameter past its limit. taken: names already in use (default:
    the library's fixed cells, its table and the test fixtures under root)."""
    if not isinstance(stages, int) or isinstance(stages, bool) or not 1 <= stages <= MAX_STAGES:
        raise GeneratorError(f"stages: {stages!r} is not a whole number from 1 to {MAX_STAGES}")
    if not isinstance(length, (int, float)) or isinstance(length, bool) or not math.isfinite(length):
        raise GeneratorError(f"length: {length!r} is not a finite number of um")
    r = rules or rules_mod.load()
    least = r.nm("Gat.a3")
    nm = rules_mod.on_grid(length)
    if nm is None:
        raise GeneratorError(f"length: {length!r} um is off the {rules_mod.GRID_NM} nm drawing grid")
    if nm < least:
        raise GeneratorError(f"length: {length:g} um is below the thick-oxide gate length Gat.a3, {least / 1000:g} um")
    if schmitt not in SCHMITT:
        raise GeneratorError(f"schmitt: {schmitt!r} is neither on nor off")
    if not isinstance(name, str) or not NAME.fullmatch(name):
        raise GeneratorError(f"name: {name!r} is no legal cell name (a lower-case letter, then up to 39 lower-case "
                             f"letters, digits and _)")
    if name in kit_cells():
        raise GeneratorError(f"name: {name} is a kit cell's name")
    if taken is None:
        taken = names_in_use(root)
    if name in taken:
        raise GeneratorError(f"name: {name} is already {taken[name]}")
    return Params(name, stages, nm, schmitt, why)


def _folders(root):
    """{name: what it is} of the cells with a folder: the library's fixed cells and the test fixtures."""
    root = Path(root)
    found = {p.parent.name: "a library cell" for p in (root / cells.LIBRARY_ROOT).glob("*/cell.toml")}
    return found | {p.parent.name: "a test fixture" for p in (root / cells.FIXTURE_ROOT).glob("*/cell.toml")}


def names_in_use(root="."):
    """{name: what it is} of the library's fixed cells, the cell table's cells and the test fixtures."""
    table = Path(root) / cells.LIBRARY_ROOT / cells.TABLE
    rows = read_table(table) if table.exists() else []
    return _folders(root) | {p.name: "a cell of the cell table" for p in rows}


def read_table(path):
    """[Params] of the cell table, each row checked as the command checks its parameters."""
    doc = tomlfile.read(path, cells.ManifestError)
    top = doc.top("the cell table")
    top.only({"cell"})
    found, r = [], rules_mod.load()
    taken = _folders(Path(path).parent.parent)
    for entry in doc.array(top, "cell", lambda i, line: f"the cell table, cell {i}"):
        entry.only({"name", "stages", "length", "schmitt", "why"})
        name = entry.string("name", required=True)
        if name in taken:
            entry.fail("name", f"{name} is already {taken[name]}")
        try:
            found.append(check(name, entry.whole("stages", required=True), entry.number("length", required=True),
                               entry.string("schmitt", required=True), " ".join(entry.string("why", "").split()),
                               rules=r, taken={}))
        except GeneratorError as error:
            key = str(error).split(":", 1)[0]
            entry.fail(key, str(error).split(": ", 1)[1])
        taken[name] = "in the table"
    return found


def table(path, root="."):
    """The manifests of the cell table's cells."""
    return [manifest(p, Path(root) / cells.LIBRARY_ROOT / p.name, f"{path} (cell {p.name})") for p in read_table(path)]


def manifest(p, folder, source):
    """The manifest of a generated cell (a library cell: CORE, X = A)."""
    kind = "Schmitt output" if p.schmitt == "on" else "inverter-pair output"
    about = f"delay buffer: {p.stages} stage{'s' * (p.stages > 1)} of L {p.length:g} um, {kind} (generated)"
    sizing = f"Generated from stages {p.stages}, length {p.length:g} um, Schmitt {p.schmitt}. {p.why}".strip()
    return cells.Manifest(p.name, Path(folder), source, "library", "CORE", about, ("A",), ("X",), {"X": "A"},
                          sizing, generated=p)


# The cell's inverters in signal order: (gate net, output net, wp, wn, l, P name, N name).

def inverters(p):
    found = []
    net = "A"
    if p.inverter:
        found.append((net, "n0", INPUT["wp"], INPUT["wn"], INPUT["l"], "MIP", "MIN"))
        net = "n0"
    for k in range(1, p.stages + 1):
        out = "trig" if k == p.stages else f"s{k}"
        found.append((net, out, SLOW["wp"], SLOW["wn"], p.length, f"MS{k}P", f"MS{k}N"))
        net = out
    if p.schmitt == "off":
        found += [("trig", "nx", PAIR["w1p"], PAIR["w1n"], PAIR["l"], "MO1P", "MO1N"),
                  ("nx", "X", PAIR["w2p"], PAIR["w2n"], PAIR["l"], "MO2P", "MO2N")]
    return found


def _diff(n, p, contact_p=True):
    lines = ["[[column]]", 'kind = "diff"', f"n = {_net(n)}", f"p = {_net(p)}"]
    return lines + ([] if contact_p else ["contact_p = false"])


def _net(net):
    return f'"{net}"' if isinstance(net, str) else f'["{net[0]}", "{net[1]}"]'


def _gate(net, l, wn=None, wp=None, name_n=None, name_p=None, contact=4):
    lines = ["[[column]]", 'kind = "gate"', f'net = "{net}"', f"l = {l:g}"]
    lines += [f"wn = {wn:g}", f'name_n = "{name_n}"'] if wn else []
    lines += [f"wp = {wp:g}", f'name_p = "{name_p}"'] if wp else []
    return lines + [f"contact = {contact}"]


def sticks_text(p):
    """The stick file of a generated cell, as text."""
    invs = inverters(p)
    t = TRIGGER
    columns, straps = [], []  # straps: (net, track, [columns])
    gate_of, diff_of = {}, {}

    def add(lines):
        columns.append(lines)
        return len(columns) - 1

    # The first two inverters face each other across shared rails.
    (g0, o0, wp0, wn0, l0, pp0, nn0), (g1, o1, wp1, wn1, l1, pp1, nn1) = invs[0], invs[1]
    diff_of[o0] = add(_diff(o0, o0))
    gate_of[g0] = add(_gate(g0, l0, wn0, wp0, nn0, pp0, contact=3))
    add(_diff("VSS", "VDD"))
    gate_of[g1] = add(_gate(g1, l1, wn1, wp1, nn1, pp1, contact=5))
    diff_of[o1] = len(columns)
    last = o1
    for g, o, wp, wn, l, pp, nn in invs[2:]:
        add(_diff([last, "VSS"], [last, "VDD"]))
        gate_of[g] = add(_gate(g, l, wn, wp, nn, pp, contact=4))
        diff_of[o] = len(columns)
        last = o
    if p.schmitt == "on":
        add(_diff([last, "VSS"], [last, "VDD"]))
        gate_of["trig"] = add(_gate("trig", 0.45, t["w2"], t["w1"], "M2", "M1", contact=4))
        diff_of["nx"] = add(_diff("nx", "nx"))
        fb = add(_gate("X", 0.45, t["w7"], t["w6"], "M7", "M6", contact=6))
        int_n = add(_diff("int_n", "int_p", contact_p=False))
        add(_gate("VSS", t["l5"], wp=t["w5"], name_p="M5", contact=3))
        int_n2 = add(_diff("int_n", "VDD"))
        add(_gate("VDD", t["l8"], wn=t["w8"], name_n="M8", contact=7))
        add(_diff("VSS", "VDD"))
        gate_of["nx"] = add(_gate("nx", t["l34"], t["w4"], t["w3"], "M4", "M3", contact=5))
        diff_of["X"] = add(_diff("X", "X"))
        straps += [("int_n", 4, [int_n, int_n2]), ("nx", 5, [diff_of["nx"], gate_of["nx"]]),
                   ("X", 6, [fb, diff_of["X"]])]
    else:
        add(_diff(last, last))
    # Each inverter's output to the next gate; the trigger's input on track 4, below the nx and X straps.
    for net in [o for _, o, *_ in invs if o != "X"]:
        if net in gate_of and net in diff_of:
            track = 5 if net == o0 else 4
            straps.append((net, track, sorted([diff_of[net], gate_of[net]])))
    lines = [f"# {p.name}: generated by ebbdelay.delay (stages {p.stages}, length {p.length:g} um, Schmitt {p.schmitt}); "
             f"do not edit", f'cell = "{p.name}"', 'ports = ["A", "X", "VDD", "VSS"]',
             f"nets = [{', '.join(_net(n) for n in nets(p))}]", 'labels = ["trig"]', ""]
    for column in columns:
        lines += column + [""]
    for net, track, span in straps:
        lines += ["[[strap]]", f'net = "{net}"', f"track = {track}", f"columns = [{span[0]}, {span[-1]}]", ""]
    return "\n".join(lines), gate_of["A"], diff_of["X"]


def sticks(p, compiler=None):
    """The stick model of a generated cell. Pins: A on track 3 and X on track 6, each at two neighbouring site
    crossings near its gate or node (the sites come from the compiler's placement); the first pair, nearest first,
    with which the cell compiles."""
    text, a_column, x_column = sticks_text(p)
    source = f"{cells.LIBRARY_ROOT / cells.TABLE} (generated {p.name})"
    compiler = compiler or Compiler()
    xs, _, sites, _ = compiler.place(sticks_mod.parse(text, source))
    if sites > MAX_SITES:
        raise GeneratorError(f"stages {p.stages}, length {p.length:g} um: the cell would be {sites} sites wide, above "
                             f"the generator's {MAX_SITES}")

    def near(column, track):
        centre = sum(xs[column]) / 2 / compiler.t.site_width
        firsts = sorted(range(1, sites - 1), key=lambda site: abs(site + 0.5 - centre))[:4]
        return [(track, first) for first in firsts]

    tried = []
    for (ta, a), (tx, x) in ((one, other) for one in near(a_column, 3) for other in near(x_column, 6)):
        pins = [("A", ta, a), ("A", ta, a + 1), ("X", tx, x), ("X", tx, x + 1)]
        model = sticks_mod.parse(text + "".join(f'\n[[pin]]\nnet = "{net}"\ntrack = {track}\nsite = {site}\n'
                                                for net, track, site in pins), source)
        try:
            compiler.compile(model)
            return model
        except CompileError as error:
            tried.append(f"A at sites {a}, {a + 1}, X at {x}, {x + 1}: {error}")
    raise GeneratorError(f"{source}: no pin sites near A's gate and X's node compile; the nearest: {tried[0]}")


def nets(p):
    inner = [o for _, o, *_ in inverters(p) if o != "X"]
    return inner + (["nx", "int_p", "int_n"] if p.schmitt == "on" else [])


def schematic(p):
    """The hdl21 module of a generated cell, named as the cell; ports in the manifest's order, devices named as in
    the stick model."""
    # hdl21 takes seconds to import, and only schematics need it
    import hdl21 as h
    from .circuits import hv_nmos, hv_pmos
    m = h.Module(name=p.name)
    ports = {"A": h.Input(name="A"), "X": h.Output(name="X"), "VDD": h.Inout(name="VDD"), "VSS": h.Inout(name="VSS")}
    for name, port in ports.items():
        m.add(port)
    net = dict(ports)
    for name in nets(p):
        net[name] = m.add(h.Signal(name=name))
    vdd, vss = net["VDD"], net["VSS"]

    def pmos(name, w, l, d, g, s):
        m.add(hv_pmos(w, l)(d=net[d], g=net[g], s=net[s], b=vdd), name=name)

    def nmos(name, w, l, d, g, s):
        m.add(hv_nmos(w, l)(d=net[d], g=net[g], s=net[s], b=vss), name=name)

    for g, o, wp, wn, l, pp, nn in inverters(p):
        pmos(pp, wp, l, o, g, "VDD")
        nmos(nn, wn, l, o, g, "VSS")
    if p.schmitt == "on":
        t = TRIGGER
        pmos("M1", t["w1"], 0.45, "nx", "trig", "VDD")               # input inverter of the trigger
        nmos("M2", t["w2"], 0.45, "nx", "trig", "VSS")
        pmos("M3", t["w3"], t["l34"], "X", "nx", "VDD")              # output inverter
        nmos("M4", t["w4"], t["l34"], "X", "nx", "VSS")
        pmos("M5", t["w5"], t["l5"], "int_p", "VSS", "VDD")          # P feedback: M5 (gate Vp = VSS) then M6 (gate X)
        pmos("M6", t["w6"], 0.45, "nx", "X", "int_p")
        nmos("M7", t["w7"], 0.45, "nx", "X", "int_n")                # N feedback: M7 (gate X) then M8 (gate Vn = VDD)
        nmos("M8", t["w8"], t["l8"], "int_n", "VDD", "VSS")
    return m

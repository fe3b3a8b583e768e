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
LEAST_LENGTH_NM = 500   # a shorter limiter brings its tied gate's contact within M1.b of the next node's Metal1
SCHMITT = ("on", "off")
NAME = re.compile(r"[a-z][a-z0-9_]{0,39}")
KIT_LEFS = "ihp-sg13g2/libs.ref"

# Device sizes, W and L in um ("Sizing study of ebd_dly2_1" and "Slow-stage study of the delay cells"). A slow stage is
# current-starved: short switches at the rails take its input, and limiters with their gates tied to the rails sit
# between the switches and the output: the N limiter at the cell's length, the P limiter at a quarter of it, up to
# 3 um.
# PAIR, the output pair of a cell with its Schmitt output off, is no study's: no cell of the table has one yet.
INPUT = dict(wp=0.35, wn=0.35, l=0.45)
SLOW = dict(w=0.35, switch=0.45)
PIECE_NM = 1100   # a longer N limiter piece kicks its far node past VDD as the switch closes
P_MOST_NM = 3000   # a longer P limiter kicks trig below VSS; split in series, it kicks the node between
TRIGGER = dict(w1=1.0, w2=0.35, w3=0.5, w4=0.35, l34=0.45, w5=0.35, l5=0.5, w6=0.35, w7=0.35, w8=0.35, l8=0.45)
PAIR = dict(w1p=0.7, w1n=0.35, w2p=0.7, w2n=0.35, l=0.45)
# gate contacts tied to VSS and VDD; the risers to the rails must stay clear of the straps on tracks 4, 5 and 8
LOW, HIGH = 3, 9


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
    def pieces(self):
        """{"n": [L], "p": [L]} in um: the N limiter as equal series pieces of at most PIECE_NM, on the 5 nm grid, and
        the P limiter as one device of a quarter of the length, from LEAST_LENGTH_NM to P_MOST_NM."""
        count = -(-self.length_nm // PIECE_NM)
        p = min(max(self.length_nm // 20 * 5, LEAST_LENGTH_NM), P_MOST_NM)
        return {"n": [self.length_nm // count // 5 * 5 / 1000] * count, "p": [p / 1000]}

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


def check(name, stages, length, schmitt, why="", root=".", taken=None):
    """Params, or GeneratorError naming the first parameter past its limit. taken: names already in use (default:
    the library's fixed cells, its table and the test fixtures under root)."""
    if not isinstance(stages, int) or isinstance(stages, bool) or not 1 <= stages <= MAX_STAGES:
        raise GeneratorError(f"stages: {stages!r} is not a whole number from 1 to {MAX_STAGES}")
    if not isinstance(length, (int, float)) or isinstance(length, bool) or not math.isfinite(length):
        raise GeneratorError(f"length: {length!r} is not a finite number of um")
    nm = rules_mod.on_grid(length)
    if nm is None:
        raise GeneratorError(f"length: {length!r} um is off the {rules_mod.GRID_NM} nm drawing grid")
    if nm < LEAST_LENGTH_NM:
        raise GeneratorError(f"length: {length:g} um is below the limiters' least length, {LEAST_LENGTH_NM / 1000:g} um")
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
    found = []
    taken = _folders(Path(path).parent.parent)
    for entry in doc.array(top, "cell", lambda i, line: f"the cell table, cell {i}"):
        entry.only({"name", "stages", "length", "schmitt", "why"})
        name = entry.string("name", required=True)
        if name in taken:
            entry.fail("name", f"{name} is already {taken[name]}")
        try:
            found.append(check(name, entry.whole("stages", required=True), entry.number("length", required=True),
                               entry.string("schmitt", required=True), " ".join(entry.string("why", "").split()),
                               taken={}))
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
                          sizing, generated=p, dont_use=True)


def devices(p):
    """Every device in signal order: (name, kind, drain, gate, source, w, l), kind "n" or "p"."""
    found = []
    net = "A"
    if p.inverter:
        found += [("MIP", "p", "n0", "A", "VDD", INPUT["wp"], INPUT["l"]),
                  ("MIN", "n", "n0", "A", "VSS", INPUT["wn"], INPUT["l"])]
        net = "n0"
    w, ls = SLOW["w"], SLOW["switch"]
    for k in range(1, p.stages + 1):
        out = "trig" if k == p.stages else f"s{k}"
        found += [(f"MS{k}P", "p", f"s{k}p0", net, "VDD", w, ls), (f"MS{k}N", "n", f"s{k}n0", net, "VSS", w, ls)]
        for kind, gate in (("n", "VDD"), ("p", "VSS")):
            lengths = p.pieces[kind]
            chain = [f"s{k}{kind}{i}" for i in range(len(lengths))] + [out]
            found += [(f"ML{k}{kind.upper()}{i + 1}", kind, chain[i + 1], gate, chain[i], w, l)
                      for i, l in enumerate(lengths)]
        net = out
    t = TRIGGER
    if p.schmitt == "off":
        return found + [("MO1P", "p", "nx", "trig", "VDD", PAIR["w1p"], PAIR["l"]),
                        ("MO1N", "n", "nx", "trig", "VSS", PAIR["w1n"], PAIR["l"]),
                        ("MO2P", "p", "X", "nx", "VDD", PAIR["w2p"], PAIR["l"]),
                        ("MO2N", "n", "X", "nx", "VSS", PAIR["w2n"], PAIR["l"])]
    return found + [("M1", "p", "nx", "trig", "VDD", t["w1"], 0.45), ("M2", "n", "nx", "trig", "VSS", t["w2"], 0.45),
                    ("M3", "p", "X", "nx", "VDD", t["w3"], t["l34"]), ("M4", "n", "X", "nx", "VSS", t["w4"], t["l34"]),
                    ("M5", "p", "int_p", "VSS", "VDD", t["w5"], t["l5"]), ("M6", "p", "nx", "X", "int_p", t["w6"], 0.45),
                    ("M7", "n", "nx", "X", "int_n", t["w7"], 0.45), ("M8", "n", "int_n", "VDD", "VSS", t["w8"], t["l8"])]


def _diff(n, p, contact_n=True, contact_p=True):
    lines = ["[[column]]", 'kind = "diff"']
    lines += [f"n = {_net(n)}"] if n else []
    lines += [f"p = {_net(p)}"] if p else []
    return lines + ([] if contact_n else ["contact_n = false"]) + ([] if contact_p else ["contact_p = false"])


def _net(net):
    return f'"{net}"' if isinstance(net, str) else f'["{net[0]}", "{net[1]}"]'


def _gate(net, l, wn=None, wp=None, name_n=None, name_p=None, contact=4):
    lines = ["[[column]]", 'kind = "gate"', f'net = "{net}"', f"l = {l:g}"]
    lines += [f"wn = {wn:g}", f'name_n = "{name_n}"'] if wn else []
    lines += [f"wp = {wp:g}", f'name_p = "{name_p}"'] if wp else []
    return lines + [f"contact = {contact}"]


def _join(left, right):
    """One side of a node between a device whose terminal is left and one whose terminal is right (None: no device)."""
    if left and right:
        return left if left == right else [left, right]
    return left or right


def sticks_text(p):
    """The stick file of a generated cell, as text; with the columns of A's gate and of X's node."""
    t, w = TRIGGER, SLOW["w"]
    columns, joins = [], {}   # joins: net: (track, [columns])
    left = (None, None)       # the terminals, N and P, of the last gate column's right side

    def add(lines):
        columns.append(lines)
        return len(columns) - 1

    def join(net, track, column):
        joins.setdefault(net, (track, []))[1].append(column)

    def node(n, p, **contact):
        at = add(_diff(_join(left[0], n), _join(left[1], p), **contact))
        for net in {*left, n, p} - {None, "VDD", "VSS"}:
            join(net, None, at)
        return at

    def gate(net, l, right, contact, **devices):
        nonlocal left
        at = add(_gate(net, l, contact=contact, **devices))
        if net not in ("VDD", "VSS"):
            join(net, None, at)
        left = right
        return at

    net, track, a_column = "A", 3, None
    if p.inverter:
        node("n0", "n0")
        a_column = gate("A", INPUT["l"], ("VSS", "VDD"), 3, wn=INPUT["wn"], wp=INPUT["wp"], name_n="MIN", name_p="MIP")
        net, track = "n0", 5
    joins[net] = (track, joins.get(net, (0, []))[1])
    # each slow stage: the switches, the N limiters, the P limiter; its output joins both ends to the next gate
    for k in range(1, p.stages + 1):
        out = "trig" if k == p.stages else f"s{k}"
        joins[out], joins[f"s{k}p0"] = (4, []), (8, [])
        node("VSS", "VDD")
        switch = gate(net, SLOW["switch"], (f"s{k}n0", f"s{k}p0"), joins[net][0], wn=w, wp=w, name_n=f"MS{k}N",
                      name_p=f"MS{k}P")
        a_column = switch if net == "A" else a_column
        pieces = p.pieces
        for i, l in enumerate(pieces["n"]):
            node(f"s{k}n{i}", None, contact_n=False)
            right = f"s{k}n{i + 1}" if i + 1 < len(pieces["n"]) else out
            gate("VDD", l, (right, None), HIGH, wn=w, name_n=f"ML{k}N{i + 1}")
        node(None, f"s{k}p0")
        gate("VSS", pieces["p"][0], (None, out), LOW, wp=w, name_p=f"ML{k}P1")
        net = out
    if p.schmitt == "on":
        node("VSS", "VDD")
        gate("trig", 0.45, ("nx", "nx"), 4, wn=t["w2"], wp=t["w1"], name_n="M2", name_p="M1")
        nx = node("nx", "nx")
        fb = gate("X", 0.45, ("int_n", "int_p"), 6, wn=t["w7"], wp=t["w6"], name_n="M7", name_p="M6")
        int_n = add(_diff("int_n", "int_p", contact_p=False))
        add(_gate("VSS", t["l5"], wp=t["w5"], name_p="M5", contact=3))
        int_n2 = add(_diff("int_n", "VDD"))
        add(_gate("VDD", t["l8"], wn=t["w8"], name_n="M8", contact=7))
        add(_diff("VSS", "VDD"))
        gate_nx = add(_gate("nx", t["l34"], t["w4"], t["w3"], "M4", "M3", contact=5))
        x_column = add(_diff("X", "X"))
        joins.pop("nx", None)
        straps = [("int_n", 4, [int_n, int_n2]), ("nx", 5, [nx, gate_nx]), ("X", 6, [fb, x_column])]
    else:
        node("VSS", "VDD")
        gate("trig", PAIR["l"], ("nx", "nx"), 4, wn=PAIR["w1n"], wp=PAIR["w1p"], name_n="MO1N", name_p="MO1P")
        node("VSS", "VDD")
        gate("nx", PAIR["l"], ("X", "X"), 5, wn=PAIR["w2n"], wp=PAIR["w2p"], name_n="MO2N", name_p="MO2P")
        x_column = add(_diff(*left))
        joins.pop("nx", None)
        straps = [("nx", 5, [x_column - 2, x_column - 1])]
    straps += [(net, track, sorted(span)) for net, (track, span) in joins.items() if len(span) > 1]
    lines = [f"# {p.name}: generated by ebbdelay.delay (stages {p.stages}, length {p.length:g} um, Schmitt {p.schmitt}); "
             f"do not edit", f'cell = "{p.name}"', 'ports = ["A", "X", "VDD", "VSS"]',
             f"nets = [{', '.join(_net(n) for n in nets(p))}]", 'labels = ["trig"]', ""]
    for column in columns:
        lines += column + [""]
    for net, track, span in straps:
        lines += ["[[strap]]", f'net = "{net}"', f"track = {track}", f"columns = [{', '.join(map(str, span))}]", ""]
    return "\n".join(lines), a_column, x_column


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
        firsts = sorted(range(1, sites - 1), key=lambda site: abs(site + 0.5 - centre))[:6]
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
    found = [d for _, _, d, *_ in devices(p)] + [g for _, _, _, g, *_ in devices(p)]
    return list(dict.fromkeys(net for net in found if net not in ("A", "X", "VDD", "VSS")))


def schematic(p):
    """The hdl21 module of a generated cell, named as the cell; ports in the manifest's order, devices named as in
    the stick model."""
    # hdl21 takes seconds to import, and only schematics need it
    import hdl21 as h
    from .circuits import hv_nmos, hv_pmos
    m = h.Module(name=p.name)
    net = {}
    for name, port in (("A", h.Input), ("X", h.Output), ("VDD", h.Inout), ("VSS", h.Inout)):
        net[name] = m.add(port(name=name))
    for name in nets(p):
        net[name] = m.add(h.Signal(name=name))
    for name, kind, d, g, s, w, l in devices(p):
        device, bulk = (hv_pmos, "VDD") if kind == "p" else (hv_nmos, "VSS")
        m.add(device(w, l)(d=net[d], g=net[g], s=net[s], b=net[bulk]), name=name)
    return m

"""Liberty: the writer of the characterised library (the header from char/header.lib) and a reader of Liberty
groups and attributes, which the Verilog models' specify delays and the tests use.

The header template is Liberty text with $names (Python's string.Template): an unknown $name, a $name the writer
gives that the template lacks, or braces that do not pair is refused, naming the template.
"""

import bisect
import dataclasses
import math
import re
import string
from pathlib import Path

from . import GENERATOR, CharError
from .arcs import greatest, sdf_cond, when

HEADER = Path("char/header.lib")
FIELDS = {"library", "corner", "generator", "models", "section", "vdd", "temp", "step_fraction", "step_floor_ps",
          "step_ceiling_ps", "settle_factor", "min_window_ns", "settled_pct", "slew_low_pct", "slew_high_pct",
          "delay_pct", "slews", "least_transition_ps", "least_load_ff", "max_load_ff", "max_slew", "template_loads",
          "cells", "planned"}
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
ENERGIES = ("rise_power", "fall_power")


@dataclasses.dataclass
class ArcTables:
    input: str
    output: str
    sense: str
    when: str           # "" for none
    loads_pf: list
    tables: dict        # TABLES and ENERGIES: 7 rows (slews) of 7 values (loads); ns and pJ
    sdf_cond: str = ""  # with when: the same condition in SDF's form
    note: str = ""      # a comment at the head of the timing group ("" for none)


@dataclasses.dataclass
class CellData:
    name: str
    area: float
    functions: dict     # output: function
    inputs: list
    leakage: list       # [(when, pW)]
    capacitance: dict   # input: (rise pF, fall pF)
    arcs: list          # [ArcTables]
    physical: str = ""  # "fill" or "tap": no pins, dont_use
    pin_notes: dict = dataclasses.field(default_factory=dict)  # input: a comment in its pin group
    max_capacitance: dict = dataclasses.field(default_factory=dict)  # output: pF, where less than max_load_ff


def _crossing(loads_pf, row, bound):
    """The greatest load up to which a row of transitions stays within bound, on straight lines between the index
    points as a timer reads them; None where the first point is over."""
    if row[0] > bound:
        return None
    for (load, value), (next_load, next_value) in zip(zip(loads_pf, row), zip(loads_pf[1:], row[1:])):
        if next_value > bound:
            return load + (bound - value) / (next_value - value) * (next_load - load)
    return loads_pf[-1]


def max_capacitance(cells, bound_ns, max_load_pf):
    """{output: pF} of one cell from its CellData at each corner: the greatest load at which each of its output's
    transitions stays within bound_ns at every input slew and corner, rounded down to 0.1 fF."""
    found = {}
    for data in cells:
        for arc in data.arcs:
            for kind in ("rise_transition", "fall_transition"):
                for point, row in enumerate(arc.tables[kind], 1):
                    load = _crossing(arc.loads_pf, row, bound_ns)
                    if load is None:
                        raise CharError(f"{data.name}: {arc.output}'s {kind} is over {bound_ns:g} ns already at its "
                                        f"least load, {arc.loads_pf[0] * 1000:g} fF (input slew point {point})")
                    found[arc.output] = min(found.get(arc.output, max_load_pf), load)
    return {output: math.floor(load * 1e4 + 1e-6) / 1e4 for output, load in found.items()}


def arc_groups(arc, loads_pf, tables):
    """[ArcTables] of one arc (arcs.Arc) from {side state: {table: rows}}. An arc of one side state is one group with
    no when. A conditional arc is one group for each side state, with when and sdf_cond, then a default group with
    no when whose every table (cell_rise, cell_fall, rise_transition, fall_transition and both energies) is the
    greatest of the side states', point by point: a tool that reads no condition times the slowest and costliest."""
    if len(arc.states) == 1:
        return [ArcTables(arc.input, arc.output, arc.sense, "", loads_pf, tables[arc.states[0]])]
    found = [ArcTables(arc.input, arc.output, arc.sense, when(s), loads_pf, tables[s], sdf_cond(s)) for s in arc.states]
    default = {kind: greatest([tables[s][kind] for s in arc.states]) for kind in TABLES + ENERGIES}
    note = (f"default group: each table is the greatest of the {len(arc.states)} when groups above, point by point; "
            f"so is its internal_power")
    return found + [ArcTables(arc.input, arc.output, arc.sense, "", loads_pf, default, note=note)]


def _number(value):
    return f"{value:.6g}"


def _row(values):
    return ", ".join(_number(v) for v in values)


def _table(kind, template, slews, loads, rows, indent):
    pad = " " * indent
    lines = [f"{pad}{kind} ({template}) {{", f"{pad}  index_1 (\"{_row(slews)}\");",
             f"{pad}  index_2 (\"{_row(loads)}\");", f"{pad}  values ( \\"]
    lines += [f"{pad}    \"{_row(row)}\"{',' if k < len(rows) - 1 else ''} \\" for k, row in enumerate(rows)]
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def cell_text(cell, settings):
    """A cell group of the Liberty."""
    lines = [f"  cell ({cell.name}) {{", f"    area : {_number(cell.area)};"]
    if cell.physical:
        lines += ["    dont_touch : true;", "    dont_use : true;"]
        if cell.physical == "fill":
            lines.append("    is_filler_cell : true;")
        return lines + ["  }"]
    mean = sum(v for _, v in cell.leakage) / len(cell.leakage)
    lines.append(f"    cell_leakage_power : {_number(mean)};")
    for condition, value in cell.leakage if cell.inputs else ():  # a cell with no input has one state: the mean
        lines += ["    leakage_power () {", f"      when : \"{condition}\";", f"      value : {_number(value)};",
                  "    }"]
    slews = settings.slews_ns
    for pin in cell.inputs:
        rise, fall = cell.capacitance[pin]
        lines += [f"    pin ({pin}) {{", "      direction : input;"]
        if pin in cell.pin_notes:
            lines.append(f"      /* {cell.pin_notes[pin]} */")
        lines += [f"      capacitance : {_number((rise + fall) / 2)};",
                  f"      rise_capacitance : {_number(rise)};", f"      fall_capacitance : {_number(fall)};",
                  f"      max_transition : {_number(slews[-1])};", "    }"]
    for output, function in cell.functions.items():
        lines += [f"    pin ({output}) {{", "      direction : output;", f"      function : \"{function}\";",
                  f"      max_capacitance : {_number(cell.max_capacitance.get(output, settings.max_load_ff / 1000))};"]
        for arc in (a for a in cell.arcs if a.output == output):
            lines += ["      timing () {"] + ([f"        /* {arc.note} */"] if arc.note else [])
            lines += [f"        related_pin : \"{arc.input}\";", f"        timing_sense : {arc.sense};",
                      "        timing_type : combinational;"]
            if arc.when:
                if not arc.sdf_cond:
                    raise CharError(f"{cell.name}: {arc.input} -> {output} when {arc.when} has no sdf_cond")
                lines += [f"        when : \"{arc.when}\";", f"        sdf_cond : \"{arc.sdf_cond}\";"]
            for kind in TABLES:
                lines += _table(kind, "ebd_delay_7x7", slews, arc.loads_pf, arc.tables[kind], 8)
            lines += ["      }", "      internal_power () {", f"        related_pin : \"{arc.input}\";"]
            if arc.when:
                lines.append(f"        when : \"{arc.when}\";")
            for kind in ENERGIES:
                lines += _table(kind, "ebd_energy_7x7", slews, arc.loads_pf, arc.tables[kind], 8)
            lines += ["      }"]
        lines.append("    }")
    return lines + ["  }"]


def header_template(path=HEADER):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CharError(f"{path}: the Liberty header template can't be read ({error.strerror})") from None
    template = string.Template(text)
    if not template.is_valid():
        raise CharError(f"{path}: a $ that names nothing (write $name or $$)")
    names = set(template.get_identifiers())
    if unknown := sorted(names - FIELDS):
        raise CharError(f"{path}: ${unknown[0]} is no field of the writer (fields: {', '.join(sorted(FIELDS))})")
    if missing := sorted(FIELDS - names):
        raise CharError(f"{path}: the template has no ${missing[0]}")
    _balanced(text, path)
    return template


def _balanced(text, where):
    depth = 0
    for number, line in enumerate(_strip_comments(text).splitlines(), 1):
        for char in line:
            depth += {"{": 1, "}": -1}.get(char, 0)
            if depth < 0:
                raise CharError(f"{where}:{number}: a }} that closes nothing")
    if depth:
        raise CharError(f"{where}: {depth} {{ left open")


def _strip_comments(text):
    return re.sub(r"/\*.*?\*/", lambda m: "\n" * m[0].count("\n"), text, flags=re.S)


def library_text(settings, corner, cells, template_path=HEADER, planned=""):
    """The whole Liberty of one corner from [CellData]; planned: the characteriser's planned count, for the header."""
    bodies = {cell.name: "\n".join(cell_text(cell, settings)) for cell in cells}
    return assembled(settings, corner, bodies, header_template(template_path), planned)


def assembled(settings, corner, bodies, template, planned):
    """The whole Liberty of one corner from {cell: its cell group's text}, the cells in name order."""
    template_loads = [f / 1000 for f in settings.loads_ff]  # each table has its own
    text = template.substitute(
        library=corner.library, corner=corner.name, generator=GENERATOR,
        models=Path(settings.models).name, section=corner.section, vdd=_number(corner.vdd), temp=_number(corner.temp),
        step_fraction=_number(settings.step_fraction), step_floor_ps=_number(settings.step_floor_ps),
        step_ceiling_ps=_number(settings.step_ceiling_ps), settle_factor=_number(settings.settle_factor),
        min_window_ns=_number(settings.min_window_ns), settled_pct=_number(settings.settled_pct),
        slew_low_pct=_number(settings.slew_low_pct),
        slew_high_pct=_number(settings.slew_high_pct), delay_pct=_number(settings.delay_pct),
        slews=_row(settings.slews_ns), least_transition_ps=_number(settings.least_transition_ps),
        least_load_ff=_number(settings.ladder_ff[0]), max_load_ff=_number(settings.max_load_ff),
        max_slew=_number(settings.slews_ns[-1]),
        template_loads=_row(template_loads), cells="\n".join(bodies[name] for name in sorted(bodies)),
        planned=planned)
    _balanced(text, corner.library)
    return text


# ---- Reading Liberty -------------------------------------------------------------------------------------------

@dataclasses.dataclass
class Group:
    kind: str
    args: list
    attributes: dict = dataclasses.field(default_factory=dict)   # name: value (simple) or [args] (complex)
    groups: list = dataclasses.field(default_factory=list)

    def find(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or (g.args and g.args[0] == name))]

    def one(self, kind, name=None, where=""):
        found = self.find(kind, name)
        if len(found) != 1:
            raise CharError(f"{where}: {len(found)} {kind} groups{f' named {name}' if name else ''}, not 1")
        return found[0]


_TOKEN = re.compile(r'\s*("(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+)')


def _tokens(text, where):
    text = re.sub(r"\\\s*\n", " ", _strip_comments(text))
    at, found = 0, []
    while at < len(text):
        if text[at:].strip() == "":
            break
        match = _TOKEN.match(text, at)
        if not match:
            raise CharError(f"{where}: can't read Liberty at character {at}")
        found.append(match[1])
        at = match.end()
    return found


def parse(text, where="Liberty"):
    """The top group (library) of a Liberty text. Anything it can't read is refused naming where."""
    tokens, at = _tokens(text, where), [0]

    def take(expected=None):
        if at[0] >= len(tokens):
            raise CharError(f"{where}: the text ends early{f' (expected {expected!r})' if expected else ''}")
        token = tokens[at[0]]
        if expected is not None and token != expected:
            raise CharError(f"{where}: expected {expected!r}, found {token!r} (token {at[0] + 1})")
        at[0] += 1
        return token

    def value(token):
        return token[1:-1] if token.startswith('"') else token

    def group_body(group):
        while True:
            name = take()
            if name == "}":
                return group
            after = take()
            if after == ":":
                group.attributes[name] = value(take())
                take(";")
            elif after == "(":
                args = []
                while (token := take()) != ")":
                    if token != ",":
                        args.append(value(token))
                nxt = take()
                if nxt == "{":
                    group.groups.append(group_body(Group(name, args)))
                elif nxt == ";":
                    group.attributes.setdefault(name, []).append(args)
                else:
                    raise CharError(f"{where}: after {name} (...) expected {{ or ;, found {nxt!r}")
            else:
                raise CharError(f"{where}: after {name!r} expected : or (, found {after!r}")

    kind = take()
    take("(")
    args = []
    while (token := take()) != ")":
        if token != ",":
            args.append(value(token))
    take("{")
    top = group_body(Group(kind, args))
    if at[0] != len(tokens):
        raise CharError(f"{where}: text after the library group (token {at[0] + 1})")
    if kind != "library":
        raise CharError(f"{where}: the top group is {kind}, not library")
    return top


def read(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CharError(f"{path}: can't be read ({error.strerror}); run make libs") from None
    return parse(text, str(path))


def read_at(group, kind, slew_ns, load_pf, where=""):
    """The group's table kind (cell_rise, fall_transition, ...) read at an input slew and a load, in the Liberty's
    units (ns)."""
    index_1, index_2, rows = table(group.one(kind, where=where), f"{where} {kind}")
    return bilinear(index_1, index_2, rows, slew_ns, load_pf, f"{where} {kind}")


def read_cell(path, cell):
    """The cell's group of a Liberty file, parsed alone: a kit's whole library is megabytes, which the parser takes
    tens of seconds to read."""
    try:
        text = _strip_comments(Path(path).read_text())
    except OSError as error:
        raise CharError(f"{path}: can't be read ({error.strerror})") from None
    found = re.search(rf'\bcell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*{{', text)
    if not found:
        raise CharError(f"{path}: 0 cell groups named {cell}, not 1")
    depth = 1
    for brace in re.finditer(r"[{}]", text[found.end():]):
        depth += 1 if brace[0] == "{" else -1
        if depth == 0:
            group = text[found.start():found.end() + brace.end()]
            return parse(f"library (cell) {{ {group} }}", str(path)).one("cell", cell, str(path))
    raise CharError(f"{path}: the cell group {cell} is not closed")


def numbers(text, where):
    try:
        return [float(x) for x in text.replace("\\", " ").split(",")]
    except ValueError:
        raise CharError(f"{where}: {text!r} is not a list of numbers") from None


def nearest(index_ff, load_ff):
    """The position of the index point nearest load_ff by ratio; index_ff in pF, as Liberty holds it."""
    return min(range(len(index_ff)), key=lambda k: abs(math.log(index_ff[k] * 1000 / load_ff)))


def table(group, where):
    """(index_1, index_2, rows) of a table group, with its shape checked."""
    index_1 = numbers(group.attributes.get("index_1", [[""]])[0][0], f"{where} index_1")
    index_2 = numbers(group.attributes.get("index_2", [[""]])[0][0], f"{where} index_2")
    rows = [numbers(r, f"{where} values") for r in group.attributes.get("values", [[]])[0]]
    if len(rows) != len(index_1) or any(len(r) != len(index_2) for r in rows):
        raise CharError(f"{where}: {len(rows)} rows for {len(index_1)} slews and {len(index_2)} loads")
    return index_1, index_2, rows


def bilinear(index_1, index_2, rows, x, y, where="table"):
    """rows[i][j] (at index_1[i], index_2[j]) read at (x, y) on straight lines between the grid points around it, as
    a timer reads a table; a point outside the index is refused."""
    if not (index_1[0] <= x <= index_1[-1] and index_2[0] <= y <= index_2[-1]):
        raise CharError(f"{where}: ({x:g}, {y:g}) lies outside the table")
    i = min(bisect.bisect_right(index_1, x) - 1, len(index_1) - 2)
    j = min(bisect.bisect_right(index_2, y) - 1, len(index_2) - 2)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
            + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])

"""Stick diagrams: the text form (cells/<cell>/sticks.toml) and the one model that the compiler reads.

A cell is a row of columns, left to right. Diffusion nodes ("diff") stand between gate columns ("gate");
a tie column ("tie") holds the well and substrate ties of a tap. A node names its N and P nets; a node
whose two neighbours need unequal nets gives a pair [left, right], and the compiler breaks the diffusion
there. Straps are horizontal Metal1 tracks joining nodes and gates of one net; pins put a net's Metal1
on a track crossing (x = site * site width, y = track * track pitch).

    cell = "ebd_inv_1"
    ports = ["A", "Y", "VDD", "VSS"]
    nets = []                              # inner nets
    [[column]]
    kind = "diff"
    n = "VSS"
    p = "VDD"
    [[column]]
    kind = "gate"
    net = "A"
    l = 0.45                               # um
    wn = 1.0                               # um; leave out for no NMOS
    wp = 2.0                               # um; leave out for no PMOS
    name_n = "MN"                          # device names, as in the schematic
    name_p = "MP"
    contact = 4                            # the track of the gate's poly contact
    [[strap]]
    net = "Y"
    track = 5
    columns = [2]
    sites = [2]                            # a strap that reaches a site crossing
    [[pin]]
    net = "A"
    track = 4
    site = 1
"""

import dataclasses
import re
import tomllib
from pathlib import Path

SUPPLIES = ("VDD", "VSS")


class SticksError(Exception):
    """A refused stick description: the message names the cell, the line or column, and the rule."""


@dataclasses.dataclass
class Node:
    index: int          # column index
    line: int
    n: tuple            # (left net, right net) or () where no NMOS diffusion
    p: tuple
    contact_n: bool = True
    contact_p: bool = True


@dataclasses.dataclass
class Gate:
    index: int
    line: int
    net: str
    l: int              # nm
    wn: int             # nm, 0 = no device
    wp: int
    name_n: str
    name_p: str
    contact: int        # track


@dataclasses.dataclass
class Tie:
    index: int
    line: int
    sites: int


@dataclasses.dataclass
class Strap:
    line: int
    net: str
    track: int
    columns: list
    sites: list


@dataclasses.dataclass
class Pin:
    line: int
    net: str
    track: int
    site: int


@dataclasses.dataclass
class Sticks:
    cell: str
    ports: list
    nets: list
    columns: list
    straps: list
    pins: list
    sites: int = 0      # 0: the least that holds the columns
    source: str = ""

    def known(self, net):
        return net in self.ports or net in self.nets

    def where(self, column):
        one = self.columns[column]
        return f"cell {self.cell}, column {column} (line {one.line})"


def _lines_of(text, header):
    """Line numbers of each [[header]] table, in order."""
    return [n for n, line in enumerate(text.splitlines(), 1) if re.match(rf"\s*\[\[\s*{header}\s*\]\]", line)]


def _um(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SticksError(f"{what}: {value!r} is not a length in um")
    nm = round(value * 1000)
    if abs(nm - value * 1000) > 1e-6 or nm % 5:
        raise SticksError(f"{what}: {value} um is off the 5 nm grid")
    return nm


def _pair(value, what):
    if value is None or value == "":
        return ()
    if isinstance(value, str):
        return (value, value)
    if isinstance(value, list) and len(value) == 2 and all(isinstance(v, str) and v for v in value):
        return tuple(value)
    raise SticksError(f"{what}: a net or a [left, right] pair of nets, not {value!r}")


COLUMN_KEYS = {"diff": {"kind", "n", "p", "contact_n", "contact_p"},
               "gate": {"kind", "net", "l", "wn", "wp", "name_n", "name_p", "contact"},
               "tie": {"kind", "sites"}}


def parse(text, source="<sticks>"):
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SticksError(f"{source}: garbled sticks file: {error}") from None
    cell = data.get("cell")
    if not isinstance(cell, str) or not re.fullmatch(r"[A-Za-z_]\w*", cell):
        raise SticksError(f"{source}: 'cell' must name the cell")
    unknown = set(data) - {"cell", "ports", "nets", "column", "strap", "pin", "sites"}
    if unknown:
        raise SticksError(f"{source}: cell {cell}: unknown key {sorted(unknown)[0]!r}")
    ports, nets = data.get("ports", []), data.get("nets", [])
    for key, value in (("ports", ports), ("nets", nets)):
        if not isinstance(value, list) or not all(isinstance(v, str) and re.fullmatch(r"[A-Za-z_]\w*", v) for v in value):
            raise SticksError(f"{source}: cell {cell}: '{key}' must be a list of net names")
    if twice := sorted({n for n in ports + nets if (ports + nets).count(n) > 1}):
        raise SticksError(f"{source}: cell {cell}: net {twice[0]} is named twice")
    column_lines, strap_lines, pin_lines = (_lines_of(text, h) for h in ("column", "strap", "pin"))
    columns = []
    for index, (entry, line) in enumerate(zip(data.get("column", []), column_lines)):
        where = f"{source}: cell {cell}, column {index} (line {line})"
        kind = entry.get("kind")
        if kind not in COLUMN_KEYS:
            raise SticksError(f"{where}: kind must be diff, gate or tie, not {kind!r}")
        if extra := set(entry) - COLUMN_KEYS[kind]:
            raise SticksError(f"{where}: unknown key {sorted(extra)[0]!r} for a {kind} column")
        if kind == "diff":
            columns.append(Node(index, line, _pair(entry.get("n"), where), _pair(entry.get("p"), where),
                                bool(entry.get("contact_n", True)), bool(entry.get("contact_p", True))))
        elif kind == "gate":
            net = entry.get("net")
            if not isinstance(net, str):
                raise SticksError(f"{where}: a gate column needs its net")
            wn = _um(entry.get("wn", 0), f"{where}: wn")
            wp = _um(entry.get("wp", 0), f"{where}: wp")
            if not wn and not wp:
                raise SticksError(f"{where}: a gate column needs wn or wp")
            contact = entry.get("contact")
            if not isinstance(contact, int) or isinstance(contact, bool):
                raise SticksError(f"{where}: contact must be the track number of the gate's poly contact")
            columns.append(Gate(index, line, net, _um(entry.get("l", 0), f"{where}: l"), wn, wp,
                                str(entry.get("name_n", f"MN{index}")), str(entry.get("name_p", f"MP{index}")), contact))
        else:
            sites = entry.get("sites", 2)
            if not isinstance(sites, int) or isinstance(sites, bool) or sites < 1:
                raise SticksError(f"{where}: sites must be a whole number of sites")
            columns.append(Tie(index, line, sites))
    straps = []
    for entry, line in zip(data.get("strap", []), strap_lines):
        where = f"{source}: cell {cell}, strap at line {line}"
        if extra := set(entry) - {"net", "track", "columns", "sites"}:
            raise SticksError(f"{where}: unknown key {sorted(extra)[0]!r}")
        if not isinstance(entry.get("net"), str) or not isinstance(entry.get("track"), int):
            raise SticksError(f"{where}: a strap needs net and track")
        straps.append(Strap(line, entry["net"], entry["track"], list(entry.get("columns", [])), list(entry.get("sites", []))))
    pins = []
    for entry, line in zip(data.get("pin", []), pin_lines):
        where = f"{source}: cell {cell}, pin at line {line}"
        if extra := set(entry) - {"net", "track", "site"}:
            raise SticksError(f"{where}: unknown key {sorted(extra)[0]!r}")
        if not isinstance(entry.get("net"), str) or not all(isinstance(entry.get(k), int) for k in ("track", "site")):
            raise SticksError(f"{where}: a pin needs net, track and site")
        pins.append(Pin(line, entry["net"], entry["track"], entry["site"]))
    sites = data.get("sites", 0)
    if not isinstance(sites, int) or isinstance(sites, bool) or sites < 0:
        raise SticksError(f"{source}: cell {cell}: sites must be a whole number of sites")
    sticks = Sticks(cell, ports, nets, columns, straps, pins, sites, source)
    validate(sticks)
    return sticks


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SticksError(f"{path}: can't be read ({error.strerror})") from None
    return parse(text, str(path))


def validate(s):
    """Structure and nets: every net known, gates and nodes alternating, a strap's track free of other nets."""
    pre = f"{s.source}: " if s.source else ""
    for column in s.columns:
        nets = [column.net] if isinstance(column, Gate) else [*column.n, *column.p] if isinstance(column, Node) else []
        for net in nets:
            if not s.known(net):
                raise SticksError(f"{pre}{s.where(column.index)}: unknown net {net!r} (not in ports or nets)")
    previous = None
    for column in s.columns:
        if isinstance(column, Gate) and not isinstance(previous, Node):
            raise SticksError(f"{pre}{s.where(column.index)}: a gate column needs a diffusion node on its left")
        if isinstance(column, Node) and isinstance(previous, Node):
            raise SticksError(f"{pre}{s.where(column.index)}: two diffusion nodes side by side")
        previous = column
    if isinstance(previous, Gate):
        raise SticksError(f"{pre}{s.where(previous.index)}: a gate column needs a diffusion node on its right")
    for i, column in enumerate(s.columns):
        if isinstance(column, Node):
            left = s.columns[i - 1] if i > 0 and isinstance(s.columns[i - 1], Gate) else None
            right = s.columns[i + 1] if i + 1 < len(s.columns) and isinstance(s.columns[i + 1], Gate) else None
            for side, nets in (("n", column.n), ("p", column.p)):
                needs = any(g and (g.wn if side == "n" else g.wp) for g in (left, right))
                if needs and not nets:
                    raise SticksError(f"{pre}{s.where(i)}: a device beside this node needs its {side.upper()} net")
    for strap in [*s.straps, *s.pins]:
        if not s.known(strap.net):
            raise SticksError(f"{pre}cell {s.cell}, line {strap.line}: unknown net {strap.net!r}")
    for strap in s.straps:
        for index in strap.columns:
            if not (0 <= index < len(s.columns)) or isinstance(s.columns[index], Tie):
                raise SticksError(f"{pre}cell {s.cell}, strap at line {strap.line}: column {index} is no node or gate")
            column = s.columns[index]
            nets = {column.net} if isinstance(column, Gate) else {*column.n, *column.p}
            if strap.net not in nets:
                raise SticksError(f"{pre}cell {s.cell}, strap at line {strap.line}: column {index} carries no {strap.net}")
    return s

"""Stick diagrams: the text form (cells/<cell>/sticks.toml) and the one model that the compiler reads.

A cell is a row of columns, left to right. Diffusion nodes ("diff") stand between gate columns ("gate");
a tie column ("tie") holds the well and substrate ties of a tap; a fill column ("fill") holds no device,
only the rails and the template's NWell, pSD and ThickGateOx bands, and is a cell of its own. A node names its N and P nets; a node
whose two neighbours need unequal nets gives a pair [left, right], and the compiler breaks the diffusion
there. Straps are horizontal Metal1 tracks joining nodes and gates of one net; pins put a net's Metal1
on a track crossing (x = site * site width, y = track * track pitch).

    cell = "ebd_inv_1"
    ports = ["A", "Y", "VDD", "VSS"]
    nets = []                              # inner nets
    labels = []                            # inner nets labelled on Metal1 in the top cell (their names survive
                                           # extraction, so a bench can reach them by name)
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
    contact2 = 9                           # a second poly contact; a gate column with neither wn nor wp and two
                                           # contacts is a poly jumper: a net from one track to another, under
                                           # the straps between them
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

from . import rules as rules_mod
from . import tomlfile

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
    contact2: int = 0   # a second contact's track, 0 = none


@dataclasses.dataclass
class Tie:
    index: int
    line: int
    sites: int


@dataclasses.dataclass
class Fill:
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
    source: str = "<sticks>"
    labels: list = dataclasses.field(default_factory=list)  # inner nets labelled in the top cell

    def known(self, net):
        return net in self.ports or net in self.nets

    def at(self, line=None):
        """The start of a message: "FILE:LINE: cell NAME" (no line: "FILE: cell NAME")."""
        return f"{self.source}:{line}: cell {self.cell}" if line else f"{self.source}: cell {self.cell}"

    def where(self, column):
        return f"{self.at(self.columns[column].line)}, column {column}"


def _length(table, key, required=False, positive=True):
    """A length in um from the table, as nm on the drawing grid; 0 where absent and not required."""
    value = table.number(key, required=required)
    if value is None:
        return 0
    nm = rules_mod.on_grid(value)
    if nm is None:
        table.fail(key, f"{value} um is off the {rules_mod.GRID_NM} nm grid")
    if positive and nm <= 0:
        table.fail(key, f"must be a length above 0 um, not {value}")
    return nm


def _pair(table, key):
    """A node's nets on one side: a net, or [left, right] where the diffusion is broken; () where absent."""
    value = table.data.get(key)
    if value is None:
        return ()
    if isinstance(value, str) and tomlfile.NAME.fullmatch(value):
        return (value, value)
    if isinstance(value, list) and len(value) == 2 and all(isinstance(v, str) and tomlfile.NAME.fullmatch(v) for v in value):
        return tuple(value)
    table.fail(key, f"must be a net or a [left, right] pair of nets, not {value!r}")


COLUMN_KEYS = {"diff": {"kind", "n", "p", "contact_n", "contact_p"},
               "gate": {"kind", "net", "l", "wn", "wp", "name_n", "name_p", "contact", "contact2"},
               "tie": {"kind", "sites"},
               "fill": {"kind", "sites"}}


def parse(text, source="<sticks>"):
    """A Sticks model from the text of a stick file. Every refusal names the file, the line and the key."""
    return _model(tomlfile.Document(text, source, SticksError))


def load(path):
    """A Sticks model from a stick file; a file that can't be read is refused naming it."""
    return _model(tomlfile.read(path, SticksError))


def _model(doc):
    source = doc.source
    top = doc.top("the stick file")
    cell = top.name("cell", required=True)
    top = doc.top(f"cell {cell}")
    top.only({"cell", "ports", "nets", "labels", "column", "strap", "pin", "sites"})
    ports, nets = top.names("ports", required=True), top.names("nets")
    labels = top.names("labels")
    if stray := [n for n in labels if n not in nets]:
        top.fail("labels", f"names {stray[0]}, which is no inner net (ports are labelled by their pins)")
    if twice := sorted({n for n in ports + nets if (ports + nets).count(n) > 1}):
        top.fail("ports" if ports.count(twice[0]) > 1 else "nets", f"names net {twice[0]} twice")
    sites = top.whole("sites", 0, least=0)
    columns = []
    for entry in doc.array(top, "column", lambda i, line: f"cell {cell}, column {i}"):
        index, line = len(columns), entry.line
        kind = entry.string("kind", required=True)
        if kind not in COLUMN_KEYS:
            entry.fail("kind", f"must be diff, gate, tie or fill, not {kind!r}")
        entry.only(COLUMN_KEYS[kind])
        if kind == "diff":
            columns.append(Node(index, line, _pair(entry, "n"), _pair(entry, "p"),
                                entry.boolean("contact_n", True), entry.boolean("contact_p", True)))
        elif kind == "gate":
            wn, wp, contact2 = _length(entry, "wn"), _length(entry, "wp"), entry.whole("contact2", 0, least=0)
            if not wn and not wp and not contact2:
                entry.fail(None, "a gate column needs wn or wp, or two contacts (a poly jumper)")
            columns.append(Gate(index, line, entry.name("net", required=True), _length(entry, "l", required=True),
                                wn, wp, entry.name("name_n", f"MN{index}"), entry.name("name_p", f"MP{index}"),
                                entry.whole("contact", required=True), contact2))
        elif kind == "tie":
            columns.append(Tie(index, line, entry.whole("sites", 2, least=1)))
        else:
            columns.append(Fill(index, line, entry.whole("sites", 1, least=1)))
    if not columns:
        top.fail(None, "has no [[column]]: a cell needs at least one device, tie or fill column")
    straps = []
    for entry in doc.array(top, "strap", lambda i, line: f"cell {cell}, strap {i}"):
        entry.only({"net", "track", "columns", "sites"})
        strap = Strap(entry.line, entry.name("net", required=True), entry.whole("track", required=True),
                      entry.wholes("columns", least=0), entry.wholes("sites", least=0))
        if not strap.columns and not strap.sites:
            entry.fail(None, "a strap needs columns or sites to join")
        straps.append(strap)
    pins = []
    for entry in doc.array(top, "pin", lambda i, line: f"cell {cell}, pin {i}"):
        entry.only({"net", "track", "site"})
        pins.append(Pin(entry.line, entry.name("net", required=True), entry.whole("track", required=True),
                        entry.whole("site", required=True)))
    sticks = Sticks(cell, ports, nets, columns, straps, pins, sites, source, labels)
    validate(sticks)
    return sticks


def validate(s):
    """Structure and nets: every net known, gates and nodes alternating, ties only at the cell's ends."""
    for column in s.columns:
        nets = [column.net] if isinstance(column, Gate) else [*column.n, *column.p] if isinstance(column, Node) else []
        for net in nets:
            if not s.known(net):
                raise SticksError(f"{s.where(column.index)}: unknown net {net!r} (not in ports or nets)")
    fills = [c for c in s.columns if isinstance(c, Fill)]
    if fills and len(s.columns) > 1:
        raise SticksError(f"{s.where(fills[0].index)}: a fill column is a cell of its own (a fill holds no device or tie)")
    if fills and (s.pins or s.straps):
        raise SticksError(f"{s.at((s.pins or s.straps)[0].line)}: a fill has no metal but its rails")
    inner = [c for c in s.columns if not isinstance(c, (Tie, Fill))]
    if not inner and len(s.columns) > 1:
        raise SticksError(f"{s.where(1)}: a cell of ties alone (a tap) holds one tie column")
    for column in s.columns[1:-1]:
        if isinstance(column, Tie):
            raise SticksError(f"{s.where(column.index)}: a tie column stands at an end of its cell, never between devices")
    previous = None
    for column in inner:
        if isinstance(column, Gate) and not isinstance(previous, Node):
            raise SticksError(f"{s.where(column.index)}: a gate column needs a diffusion node on its left")
        if isinstance(column, Node) and isinstance(previous, Node):
            raise SticksError(f"{s.where(column.index)}: two diffusion nodes side by side")
        previous = column
    if isinstance(previous, Gate):
        raise SticksError(f"{s.where(previous.index)}: a gate column needs a diffusion node on its right")
    for i, column in enumerate(s.columns):
        if isinstance(column, Node):
            for side, nets in (("n", column.n), ("p", column.p)):
                if any(neighbour_widths(s, i, side)) and not nets:
                    raise SticksError(f"{s.where(i)}: a device beside this node needs its {side.upper()} net")
    for strap in [*s.straps, *s.pins]:
        if not s.known(strap.net):
            raise SticksError(f"{s.at(strap.line)}: unknown net {strap.net!r}")
    for strap in s.straps:
        for index in strap.columns:
            if not (0 <= index < len(s.columns)) or isinstance(s.columns[index], Tie):
                raise SticksError(f"{s.at(strap.line)}, strap: column {index} is no node or gate")
            column = s.columns[index]
            nets = {column.net} if isinstance(column, Gate) else {*column.n, *column.p}
            if strap.net not in nets:
                raise SticksError(f"{s.at(strap.line)}, strap: column {index} carries no {strap.net}")
    return s


def neighbour_widths(s, i, side):
    """Widths (nm) of the devices left and right of node i on side 'n' or 'p'; 0 where there is no gate."""
    return tuple(getattr(s.columns[j], "w" + side) if 0 <= j < len(s.columns) and isinstance(s.columns[j], Gate) else 0
                 for j in (i - 1, i + 1))

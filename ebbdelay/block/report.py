"""The block's report, docs/block.md: the flow's figures and what the routed DEF shows.

    python -m ebbdelay.block.report --run build/block/report.txt [--run build/block-2core/report.txt] \
        --def build/block/ebd_block.def --lef-dir build/lef --out build/block/block.md

The first --run is the run that the figures come from; every run given adds a row of run times (the flow's
wall time, its thread count and nproc, so a run under `taskset -c 0,1` is the 2-core row). From the DEF:
- diagonal tap offsets: for each pair of taps in neighbouring rows whose edges come within the ladder's
  clearance, the upper tap's x less the lower's, in sites, for row pairs sharing an NWell (VDD edges
  touching) and sharing the substrate (VSS edges touching) apart;
- signal-pin Via1s off the track grid: Via1s in NETS whose centre is off x = k * (Metal2 pitch) or
  y = j * (Metal1 pitch), from the die's origin;
- the antenna net's gate area: check_antennas -verbose prints each layer's area ratio, not the gate area,
  so the gate area it used is the net's area on its highest metal (wires and via pads, from the DEF) over
  that layer's partial area ratio; shown next to the cell LEF's ANTENNAGATEAREA for the pin (missing, not
  zero, where the LEF has none).
A run report that is missing, garbled or lacks a figure, and a DEF or LEF that can't be read, stop the
report with a message naming the file.
"""

import argparse
import collections
import re
import sys
from pathlib import Path

import klayout.db as db

from .. import cells, resolve, techlef
from ..files import write_whole
from ..views import catalog
from . import TOP, BlockError, merge, settings

GENERATOR = "ebbdelay.block.report"
NEEDED = ("date", "commit", "rows", "row_sites", "core_um", "target_utilisation_pct", "design_area_um2",
          "utilisation_pct", "wire_length_um", "drt_violations", "antenna_violating_nets", "antenna_nets",
          "ladder_pairs", "ladder_clear_sites", "threads", "nproc", "wall_s")
REPEATED = ("antenna_net_line",)
NUMBER = re.compile(r"-?\d+(\.\d+)?")
SHOWN = 10  # off-grid Via1s listed by name


# The flow's report

def read_run(path):
    """{key: value} of a flow report (key = value lines; '# ' comments); repeated keys give lists."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as failure:
        raise BlockError(f"{path}: the flow's report can't be read ({failure.strerror}): run make block") from None
    run = {key: [] for key in REPEATED}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        found = re.fullmatch(r"([\w.]+) = (.*)", line)
        if not found:
            raise BlockError(f"{path}:{number}: '{line[:60]}' is no 'key = value' line")
        key, value = found[1], found[2].strip()
        if key in REPEATED:
            run[key].append(value)
        elif key in run:
            raise BlockError(f"{path}:{number}: {key} is given twice")
        else:
            run[key] = value
    if missing := [key for key in NEEDED if key not in run]:
        raise BlockError(f"{path}: the flow's report lacks {missing[0]}: the run stopped early, or is an older flow's")
    for key in ("rows", "row_sites", "design_area_um2", "utilisation_pct", "wire_length_um", "drt_violations",
                "antenna_violating_nets", "ladder_clear_sites", "threads", "nproc", "wall_s", "target_utilisation_pct"):
        if not NUMBER.fullmatch(run[key]):
            raise BlockError(f"{path}: {key} = {run[key]!r} is no number")
    run["path"] = path
    return run


def instances(run):
    return {key.split(".", 1)[1]: int(value) for key, value in run.items() if key.startswith("instances.")}


def wire_layers(run):
    return {key.split(".", 1)[1]: float(value) for key, value in run.items() if key.startswith("wire_length_um.")}


def antenna_ratios(run):
    """{net: (gate pin, master, {layer: partial area ratio to the gate area})} from check_antennas -verbose on each
    of the run's antenna nets."""
    by_net = collections.defaultdict(list)
    for line in run["antenna_net_line"]:
        net, _, text = line.partition(": ")
        by_net[net].append(text.strip())
    found = {}
    for net in run["antenna_nets"].split():
        lines, pins, ratios, layer = by_net.get(net, []), [], {}, None
        for i, line in enumerate(lines):
            if hit := re.match(r"Pin:\s+(\S+)\s+\((\S+)\)", line):
                pins.append((hit[1], hit[2]))
            elif hit := re.match(r"Layer:\s+(\S+)", line):
                layer = hit[1]
            elif hit := re.match(r"Partial area ratio:\s+([\d.]+)", line):
                kind = re.search(r"\(([^)]+)\)", lines[i + 1]) if i + 1 < len(lines) else None
                if layer is None or kind is None:
                    raise BlockError(f"{run['path']}: antenna_net_line '{net}: {line}' stands under no layer or before "
                                     "no required ratio")
                if kind[1] == "Gate area":
                    ratios[layer] = float(hit[1])
        if len(pins) != 1:
            raise BlockError(f"{run['path']}: check_antennas -verbose on {net} names {len(pins)} gate pins, not one")
        found[net] = (*pins[0], ratios)
    return found


# The technology LEF and the cells' LEFs

def tech(path=None):
    """({routing layer: default width nm}, {via: {layer: [(x0, y0, x1, y1) nm]}}) of the technology LEF."""
    tech = techlef.Tech(path, BlockError)
    widths = {name: tech.length(name, "WIDTH") for name, values in tech.layers.items() if values.get("TYPE") == "ROUTING"}
    return widths, tech.vias()

def lef_size(path, cell):
    """(width, height) in nm of a cell's LEF SIZE (read as the cell table reads it)."""
    try:
        width, height = catalog.lef_size(path)
    except catalog.CatalogError as error:
        raise BlockError(f"{error} ({cell})") from None
    return round(width * 1000), round(height * 1000)


def lef_size_sites(path, cell, site_width):
    return lef_size(path, cell)[0] // site_width


def lef_gate_area(path, pin):
    """The pin's ANTENNAGATEAREA in um2 in a cell's LEF, or None where the pin has none."""
    try:
        text = Path(path).read_text()
    except OSError as failure:
        raise BlockError(f"{path}: the LEF can't be read ({failure.strerror}): run make views") from None
    body = re.search(rf"^\s*PIN\s+{re.escape(pin)}\s*$(.*?)^\s*END\s+{re.escape(pin)}\s*$", text, re.M | re.S)
    if not body:
        raise BlockError(f"{path}: no PIN {pin}")
    areas = re.findall(r"ANTENNAGATEAREA\s+([\d.]+)", body[1])
    return sum(float(a) for a in areas) if areas else None


# The routed DEF

class Routed:
    def __init__(self, path, widths, vias):
        self.path = Path(path)
        try:
            text = self.path.read_text()
        except OSError as failure:
            raise BlockError(f"{path}: the routed DEF can't be read ({failure.strerror}): run make block") from None
        merge.read_def(path)  # refuses a cut-off or garbled file
        units = re.search(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text, re.M)
        if not units or int(units[1]) != 1000:
            raise BlockError(f"{path}: UNITS DISTANCE MICRONS is not 1000")
        self.rows = sorted(((int(y), orient, int(step)) for x, y, orient, step in re.findall(
            r"^\s*ROW\s+\S+\s+\S+\s+(-?\d+)\s+(-?\d+)\s+(\S+)\s+DO\s+\d+\s+BY\s+1\s+STEP\s+(\d+)\s+\d+\s*;", text, re.M)))
        if not self.rows:
            raise BlockError(f"{path}: no ROW")
        self.components = []
        for entry in merge._section(path, text, "COMPONENTS"):
            words = entry.split()
            place = re.search(r"\+\s*(PLACED|FIXED|COVER)\s*\(\s*(-?\d+)\s+(-?\d+)\s*\)\s*(\S+)", entry)
            if not place:
                raise BlockError(f"{path}: component {words[1]} is not placed")
            self.components.append((words[1], words[2], int(place[2]), int(place[3]), place[4]))
        self.widths, self.vias = widths, dict(vias)
        for entry in merge._section(path, text, "VIAS", required=False):
            self._def_via(entry)
        self.nets, self.connections = {}, {}
        for entry in merge._section(path, text, "NETS"):
            name = entry.split()[1]
            self.nets[name] = self._routing(name, entry)
            self.connections[name] = re.findall(r"\(\s*(\S+)\s+(\S+)\s*\)", entry.partition("+")[0])
        self.by_name = {c[0]: c for c in self.components}
        self.sizes = {}

    def pins_at(self, net, x, y):
        """[(instance, pin, master)] of the net's instance pins whose cell's box (from its LEF size) holds (x, y)."""
        found = []
        for inst, pin in self.connections[net]:
            comp = self.by_name.get(inst)
            if comp and comp[2] <= x <= comp[2] + self.sizes.get(comp[1], (0, 0))[0] \
                    and comp[3] <= y <= comp[3] + self.sizes.get(comp[1], (0, 0))[1]:
                found.append((inst, pin, comp[1]))
        return found

    def _def_via(self, entry):
        name = entry.split()[1]
        rects = collections.defaultdict(list)
        for layer, *box in re.findall(r"\+\s*RECT\s+(\S+)\s*\(\s*(-?\d+)\s+(-?\d+)\s*\)\s*\(\s*(-?\d+)\s+(-?\d+)\s*\)", entry):
            rects[layer].append(tuple(map(int, box)))
        rule = {key: re.search(rf"\+\s*{key}\s+([^+]+)", entry) for key in ("LAYERS", "CUTSIZE", "CUTSPACING", "ENCLOSURE", "ROWCOL")}
        if rule["LAYERS"]:
            bottom, cut, top = rule["LAYERS"][1].split()
            try:
                cw, ch = map(int, rule["CUTSIZE"][1].split())
                sx, sy = map(int, rule["CUTSPACING"][1].split())
                bx, by, tx, ty = map(int, rule["ENCLOSURE"][1].split())
                rows, cols = map(int, rule["ROWCOL"][1].split()) if rule["ROWCOL"] else (1, 1)
            except (TypeError, ValueError):
                raise BlockError(f"{self.path}: VIAS entry {name} has a VIARULE form this reader doesn't know") from None
            w, h = cols * cw + (cols - 1) * sx, rows * ch + (rows - 1) * sy
            rects[cut] += [(-w // 2 + c * (cw + sx), -h // 2 + r * (ch + sy), -w // 2 + c * (cw + sx) + cw,
                            -h // 2 + r * (ch + sy) + ch) for r in range(rows) for c in range(cols)]
            rects[bottom].append((-w // 2 - bx, -h // 2 - by, w // 2 + bx, h // 2 + by))
            rects[top].append((-w // 2 - tx, -h // 2 - ty, w // 2 + tx, h // 2 + ty))
        if not rects:
            raise BlockError(f"{self.path}: VIAS entry {name} has no shape this reader knows")
        self.vias[name] = dict(rects)

    def _routing(self, net, entry):
        """{'shapes': {layer: [boxes]}, 'vias': [(via, x, y)]} of a net's + ROUTED wiring."""
        shapes, placed = collections.defaultdict(list), []
        routed = re.search(r"\+\s*(ROUTED|FIXED|COVER|NOSHIELD)\s+(.*?)(?=\s\+\s*(?!ROUTED)[A-Z]+\b|$)", entry, re.S)
        if not routed:
            return {"shapes": shapes, "vias": placed}
        for statement in re.split(r"\bNEW\b", routed[2]):
            tokens = re.findall(r"\(|\)|[^\s()]+", statement)
            if not tokens:
                continue
            layer, point, i = tokens[0], None, 1
            while i < len(tokens):
                token = tokens[i]
                if token == "(":
                    close = tokens.index(")", i)
                    values = tokens[i + 1:close]
                    i = close + 1
                    if point is not None and len(values) == 4 and tokens[i - 7] == "RECT":
                        dx0, dy0, dx1, dy1 = map(int, values)
                        shapes[layer].append((point[0] + dx0, point[1] + dy0, point[0] + dx1, point[1] + dy1))
                        continue
                    x = point[0] if values[0] == "*" else int(values[0])
                    y = point[1] if values[1] == "*" else int(values[1])
                    ext = int(values[2]) if len(values) > 2 else None
                    if point is not None:
                        self._segment(shapes, layer, point, (x, y, ext), net)
                    point = (x, y, ext)
                elif token in ("RECT", "MASK", "TAPER", "VIRTUAL"):
                    i += 2 if token == "MASK" else 1
                elif token in ("TAPERRULE", "STYLE"):
                    i += 2
                elif token in self.vias:
                    if point is None:
                        raise BlockError(f"{self.path}: net {net}: via {token} before any point")
                    placed.append((token, point[0], point[1]))
                    for via_layer, boxes in self.vias[token].items():
                        shapes[via_layer] += [(point[0] + a, point[1] + b, point[0] + c, point[1] + d) for a, b, c, d in boxes]
                    others = [name for name in self.vias[token] if name != layer and name in self.widths]
                    layer = others[0] if others else layer
                    i += 1
                else:
                    raise BlockError(f"{self.path}: net {net}: '{token}' is no via of the technology LEF or the DEF, "
                                     "nor a routing keyword")
        return {"shapes": shapes, "vias": placed}

    def _segment(self, shapes, layer, a, b, net):
        if layer not in self.widths:
            raise BlockError(f"{self.path}: net {net}: wire on {layer}, which is no routing layer of the technology LEF")
        half = self.widths[layer] // 2
        (x0, y0, e0), (x1, y1, e1) = a, b
        e0 = half if e0 is None else e0
        e1 = half if e1 is None else e1
        if x0 != x1 and y0 != y1:
            raise BlockError(f"{self.path}: net {net}: a diagonal wire from ({x0} {y0}) to ({x1} {y1})")
        if (x0, y0) > (x1, y1):
            (x0, y0, e0), (x1, y1, e1) = (x1, y1, e1), (x0, y0, e0)
        if y0 == y1:
            shapes[layer].append((x0 - e0, y0 - half, x1 + e1, y0 + half))
        else:
            shapes[layer].append((x0 - half, y0 - e0, x0 + half, y1 + e1))

    def area_um2(self, net, layer):
        region = db.Region()
        for box in self.nets[net]["shapes"].get(layer, []):
            region.insert(db.Box(*box))
        return region.merged().area() / 1e6

    def via1s(self):
        """[(net, x, y)] of every via in NETS whose cut is on Via1."""
        return [(net, x, y) for net, routing in self.nets.items() for via, x, y in routing["vias"]
                if "Via1" in self.vias[via]]


def diagonal_offsets(routed, tap_master, tap_sites, clear):
    """{'NWell': Counter, 'substrate': Counter} of offsets (sites) between taps in neighbouring rows."""
    ys = [y for y, _, _ in routed.rows]
    site = routed.rows[0][2]
    by_row = collections.defaultdict(list)
    for name, master, x, y, _ in routed.components:
        if master != tap_master:
            continue
        if y not in ys:
            raise BlockError(f"{routed.path}: tap {name} at y = {y} lies on no ROW")
        by_row[ys.index(y)].append(x)
    found = {"NWell": collections.Counter(), "substrate": collections.Counter()}
    for k in range(len(ys) - 1):
        orient = routed.rows[k][1]
        if orient not in ("N", "FS"):
            raise BlockError(f"{routed.path}: row at y = {ys[k]} has orientation {orient}, neither N nor FS")
        kind = "NWell" if orient == "N" else "substrate"  # N: VDD on the top edge, shared with the flipped row above
        for lower in by_row[k]:
            for upper in by_row[k + 1]:
                offset = (upper - lower) // site
                if abs(offset) < tap_sites + clear:
                    found[kind][offset] += 1
    return found


# The document

def _commit(run):
    """The run's commit as git describe --dirty gave it; '-dirty': the work tree had uncommitted edits."""
    commit = run["commit"]
    return f"{commit[:-6]} + uncommitted edits" if commit.endswith("-dirty") else commit


def _figure(value, run):
    return f"{value} | {run['date']}, {_commit(run)}"


def render(runs, routed, library, lef_dir, pitches):
    run = runs[0]
    tap = next(m.name for m in library if m.lef_class == "CORE WELLTAP")
    site = routed.rows[0][2]
    tap_sites = lef_size_sites(Path(lef_dir) / f"{tap}.lef", tap, site)
    routed.sizes = {master: lef_size(Path(lef_dir) / f"{master}.lef", master)
                    for master in sorted({c[1] for c in routed.components})}
    clear = int(run["ladder_clear_sites"])
    offsets = diagonal_offsets(routed, tap, tap_sites, clear)
    via1 = routed.via1s()
    m2, m1 = pitches
    off_x = [v for v in via1 if v[1] % m2]
    off_y = [v for v in via1 if v[2] % m1]
    off = [v for v in via1 if v[1] % m2 or v[2] % m1]
    # The net's highest metal holds all of its area on that layer in the gate's partial area; of the nets
    # checked, the one with the largest such ratio gives the gate area to the most digits.
    choices = []
    for net, (pin, master, ratios) in antenna_ratios(run).items():
        if net not in routed.nets:
            raise BlockError(f"{routed.path}: no net {net}, one of the flow's antenna nets")
        metals = [layer for layer in routed.widths if routed.nets[net]["shapes"].get(layer)]
        if not metals or not ratios.get(metals[-1]):
            raise BlockError(f"{run['path']}: check_antennas -verbose gives no gate-area ratio on {net}'s highest "
                             f"metal {metals[-1] if metals else '(none: the net is not routed)'}")
        choices.append((ratios[metals[-1]], net, pin, master, metals[-1]))
    par, net, pin, master, top = max(choices)
    area = routed.area_um2(net, top)
    lef_area = lef_gate_area(Path(lef_dir) / f"{master}.lef", pin.split("/")[-1])
    counts = instances(run)
    when = f"{run['date']}, commit {_commit(run)}"
    lines = [
        f"# The routed block {TOP}",
        "",
        f"Generated by `python -m {GENERATOR}` (`make block`) from the flow's report (`block/flow.tcl`) and the routed",
        "DEF; do not edit. Every figure below is from one run of `make block`: "
        f"**{when}** ({run['nproc']} cores), unless its row names another.",
        "",
        f"A delay line through every row logic cell of the library ({TOP}.v, generated from the cell manifests), "
        "placed and routed by OpenROAD on `ebd_hv_site` rows: tapcell's taps, a fixed ladder of extra taps at diagonal "
        "offsets -4 to +4 sites in one NWell-sharing and one substrate-sharing row pair, and fills.",
        "",
        "| figure | value | run |",
        "|---|---|---|",
        f"| rows | {_figure(run['rows'], run)} |",
        f"| core | {_figure(run['core_um'] + ' um', run)} |",
        f"| utilisation after detailed placement (report_design_area; taps in, fills out) | "
        f"{_figure(run['utilisation_pct'] + ' % (' + run['design_area_um2'] + ' um2)', run)} |",
        f"| floorplan target | {_figure(run['target_utilisation_pct'] + ' % of the netlist cells', run)} |",
        f"| wire length, detailed route | {_figure(run['wire_length_um'] + ' um', run)} |",
        f"| detailed router's violations | {_figure(run['drt_violations'], run)} |",
        f"| check_antennas: violating nets | {_figure(run['antenna_violating_nets'], run)} |",
        f"| signal Via1s off the track grid (Metal2 x = k * {m2 / 1000:g}, Metal1 y = j * {m1 / 1000:g} um) | "
        f"{_figure(f'{len(off)} of {len(via1)} (x off: {len(off_x)}, y off: {len(off_y)})', run)} |",
        "",
        "Cells by master:",
        "",
        "| master | instances |",
        "|---|---|",
    ]
    lines += [f"| `{name}` | {n} |" for name, n in sorted(counts.items())]
    if off:
        lines += ["", f"Signal Via1s off the track grid (the first {min(len(off), SHOWN)} of {len(off)}):", "",
                  "| net | x, y (um) | pins of the net on a cell there | off |", "|---|---|---|---|"]
        for net_name, x, y in sorted(off, key=lambda v: (v[0], v[1], v[2]))[:SHOWN]:
            where = ", ".join(f"`{inst}/{pin}` ({master})" for inst, pin, master in routed.pins_at(net_name, x, y)) or "none"
            axes = " and ".join(a for a, bad in (("x", x % m2), ("y", y % m1)) if bad)
            lines.append(f"| `{net_name}` | {x / 1000:g}, {y / 1000:g} | {where} | {axes} |")
    lines += ["", "Wire length by layer (um):", "", "| layer | length |", "|---|---|"]
    lines += [f"| {layer} | {um:g} |" for layer, um in wire_layers(run).items()]
    lines += [
        "",
        f"Diagonal tap offsets between neighbouring rows (upper tap's x less the lower's, in sites; pairs whose edges "
        f"come within {clear} sites, the ladder's clearance). Ladder row pairs: {run['ladder_pairs']} (row index of the "
        "lower row, from 0 at the bottom).",
        "",
        "| offset (sites) | NWell-sharing pairs | substrate-sharing pairs |",
        "|---|---|---|",
    ]
    for offset in sorted(set(offsets["NWell"]) | set(offsets["substrate"])):
        lines.append(f"| {offset:+d} | {offsets['NWell'][offset]} | {offsets['substrate'][offset]} |")
    shown = f"{lef_area:g} um2" if lef_area is not None else "missing (the LEF has no ANTENNAGATEAREA for it)"
    lines += [
        "",
        f"Antenna net `{net}` (gate pin `{pin}` of `{master}`): check_antennas -verbose prints area ratios, not the "
        f"gate area. On the net's highest metal, {top}, its partial area ratio is {par:.2f} and the net's {top} "
        f"(wires and via pads, from the DEF) is {area:.4f} um2, so the gate area it used is {area / par:.3f} um2 "
        f"({area / (par + 0.005):.3f} to {area / (par - 0.005):.3f} um2 for the ratio's two printed decimals). "
        f"The LEF's ANTENNAGATEAREA for `{master}` pin `{pin.split('/')[-1]}`: {shown}.",
        "",
        "Run times (the flow's own wall time, read at its end):",
        "",
        "| date | commit | nproc | router threads | flow wall time |",
        "|---|---|---|---|---|",
    ]
    lines += [f"| {r['date']} | {_commit(r)} | {r['nproc']} | {r['threads']} | {float(r['wall_s']):.1f} s |" for r in runs]
    if not any(int(r["nproc"]) == 2 for r in runs):
        lines.append("| | | 2 | | not run (make block-2core) |")
    lines += [
        "",
        "Not in this report: the block's DRC and LVS (sign-off's check `routed`: "
        "`signoff run signoff/ebbdelay.toml --only routed`), timing, and density.",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", action="append", required=True, help="a flow report (report.txt); the first gives the figures")
    parser.add_argument("--def", dest="def_file", default="build/block/ebd_block.def")
    parser.add_argument("--lef-dir", default="build/lef")
    parser.add_argument("--tech-lef")
    parser.add_argument("--root", default=".")
    parser.add_argument("--out", default="build/block/block.md")
    args = parser.parse_args(argv)
    try:
        runs = [read_run(path) for path in args.run]
        library, _ = resolve.find(args.root)
        widths, vias = tech(args.tech_lef)
        _, layers = settings.routing_layers(args.tech_lef)
        pitch = {name: p for name, _, p, _ in layers}
        routed = Routed(args.def_file, widths, vias)
        text = render(runs, routed, library, args.lef_dir, (pitch["Metal2"], pitch["Metal1"]))
    except (BlockError, cells.ManifestError) as error:
        print(f"{GENERATOR}: {error}", file=sys.stderr)
        return 1
    write_whole(args.out, text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""A delay cell's datasheet: its figures from the Liberty, the LEF, the skew run and the benches, as Markdown and a
one-page PDF."""

import dataclasses
import functools
import re
import textwrap
from pathlib import Path

from ..char import CharError, arcs, liberty
from ..views.catalog import CatalogError, lef_size
from .runs import KIT_GATES, DatasheetError, digest, supply

SLEW_NS = supply.delays.SLEW_NS
LOAD_FF = supply.delays.LOAD_FF
SETTINGS = Path("char/ebbdelay.char.toml")
SKEW_SECTIONS = ("mos_sf", "mos_fs")


def short(path):
    return digest(path)[:12]


@dataclasses.dataclass
class Table:
    headers: list
    rows: list
    before: str = ""
    after: str = ""


@dataclasses.dataclass
class Sheet:
    """Everything one page shows. cases: [(case, code label or "", held-high inputs)]."""
    manifest: object
    netlist: Path
    liberties: dict        # corner name: path
    lef: Path
    cases: list
    corners: tuple
    runs: dict             # (bench, case, corner name): figures
    kit: dict              # (gate, corner name): figures
    kit_netlists: dict     # gate: path
    kit_corners: tuple
    skew: dict             # case: {section: (margin, where)}, or empty
    skew_source: str       # the skew run's command, or ""
    command: str           # how this page was made
    char_command: str      # how its Liberty was made
    shown: tuple = ("", "")  # a folder's name as the page gives it (a generated cell's views are built aside)

    def show(self, path):
        built, named = self.shown
        return str(path).replace(built, named, 1) if built else str(path)


# ---- Liberty ------------------------------------------------------------------------------------------------------

@functools.lru_cache(maxsize=None)
def read_liberty(path, cell):
    try:
        group = liberty.read_cell(path, cell)
    except CharError as error:
        raise DatasheetError(f"{cell}: no Liberty to read ({error})") from None
    return group


def timing_group(cell_group, manifest, high, where):
    """The A -> X timing group of a side state: the one whose when holds the inputs other than A as high gives them,
    or the only group where there is one."""
    output = manifest.outputs[0]
    groups = [t for t in cell_group.one("pin", output, where).find("timing") if t.attributes.get("related_pin") == "A"]
    conditional = [t for t in groups if "when" in t.attributes]
    if not conditional:
        if len(groups) != 1:
            raise DatasheetError(f"{where}: {len(groups)} A -> {output} timing groups, not 1")
        return groups[0]
    state = tuple((pin, int(pin in high)) for pin in manifest.inputs if pin != "A")
    found = [t for t in conditional if t.attributes["when"] == arcs.when(state)]
    if len(found) != 1:
        raise DatasheetError(f"{where}: {len(found)} A -> {output} timing groups when {arcs.when(state)}, not 1")
    return found[0]


def at_point(group, kind, where):
    """A table of the group read at the datasheet's point (ps)."""
    return liberty.read_at(group, kind, SLEW_NS, LOAD_FF / 1000, where) * 1000


def timing(sheet, corner, high):
    where = f"{sheet.liberties[corner]} ({sheet.manifest.name})"
    group = timing_group(read_liberty(sheet.liberties[corner], sheet.manifest.name), sheet.manifest, high, where)
    return {kind: at_point(group, kind, where) for kind in ("cell_rise", "cell_fall", "rise_transition",
                                                              "fall_transition")}


def capacitance(sheet, corner, pin):
    group = read_liberty(sheet.liberties[corner], sheet.manifest.name).one("pin", pin, str(sheet.liberties[corner]))
    return float(group.attributes["capacitance"]) * 1000


def leakage(sheet, corner):
    return float(read_liberty(sheet.liberties[corner], sheet.manifest.name).attributes["cell_leakage_power"])


def area(sheet):
    try:
        width, height = lef_size(sheet.lef)
    except CatalogError as error:
        raise DatasheetError(f"{sheet.manifest.name}: {error}") from None
    return width, height, width * height


# ---- The skew run -------------------------------------------------------------------------------------------------

def read_skew(path, cases, cell, netlist):
    """{case: {section: (least margin, where)}} of the skew run's report for the cell's cases (headings "CELL" or
    "CELL code D1D0"), refused where its netlist is not the one given."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: the skew run's report can't be read ({error.strerror}); run make skew") from None
    hashes = dict(re.findall(r"(ebd_\w+) ([0-9a-f]{12})\b", text.split("\n## ", 1)[0]))
    if hashes.get(cell) != short(netlist):
        raise DatasheetError(f"{path}: the skew run read {cell} at sha256 {hashes.get(cell, 'none')}, not "
                             f"{netlist} ({short(netlist)}); run make skew")
    command = re.search(r"This run: `([^`]+)`", text)
    found = {}
    for case, code, _ in cases:
        heading = f"{cell} code {code}" if code else cell
        part = re.search(rf"^## {re.escape(heading)}\n(.*?)(?=^## |\Z)", text, re.M | re.S)
        if not part:
            raise DatasheetError(f"{path}: no section {heading}; run make skew")
        least = {}
        for row in re.findall(r"^\| (mos_\w+) \| ([\d.]+) \| (-?\d+) \| [^|]+\| [^|]+\| ([^|]+) \| ([^|]+) \|",
                              part[1], re.M):
            section, vdd, temp, margin, side = (item.strip() for item in row)
            if section in SKEW_SECTIONS:
                try:
                    value = float(margin)
                except ValueError:
                    raise DatasheetError(f"{path}: {heading}, {section} {vdd} V {temp} C: margin {margin!r}") from None
                if section not in least or value < least[section][0]:
                    least[section] = (value, f"{vdd} V, {temp} C ({side})")
        if set(least) != set(SKEW_SECTIONS):
            missing = ", ".join(sorted(set(SKEW_SECTIONS) - set(least)))
            raise DatasheetError(f"{path}: {heading} has no rows for {missing}")
        found[case] = least
    return found, (command[1] if command else "benches/skew.py")


# ---- The page -----------------------------------------------------------------------------------------------------

def code_of(case, high, manifest):
    """The code D1..D0 a case holds, or "" for a cell with no inputs but A."""
    others = [pin for pin in manifest.inputs if pin != "A"]
    return "".join("1" if pin in high else "0" for pin in reversed(others))


def greatest_peak(edges):
    """(uA, A's edge, rail) of the greatest peak over edges and rails."""
    return max((f["peak"][rail][0] * 1e6, edge, rail) for edge, f in edges.items() for rail in supply.RAILS)


def ps(value):
    return f"{value:.1f}"


def kit_nearest(sheet, delay_ps):
    """The kit's gate nearest in delay (slower edge) at tt to delay_ps."""
    return min(KIT_GATES, key=lambda gate: abs(sheet.kit[gate, "tt"]["delay_ns"] * 1000 - delay_ps))


def slower_at_tt(sheet):
    """The cell's slower edge at tt (ps) over its cases, from the Liberty."""
    return max(max(timing(sheet, "tt", high)["cell_rise"], timing(sheet, "tt", high)["cell_fall"])
               for _, _, high in sheet.cases)


def run_line(sheet, what, command):
    return (f"Run: {what}`{command}`, netlist `{sheet.show(sheet.netlist)}` (sha256 {short(sheet.netlist)}), "
            f"settings `{SETTINGS}` (sha256 {short(SETTINGS)}).")


def tables(sheet):
    """[(heading, Table)] of the page, in order."""
    m, name = sheet.manifest, sheet.manifest.name
    label = {case: (f"code {code}" if code else "") for case, code, _ in sheet.cases}
    coded = any(code for _, code, _ in sheet.cases)
    first = (["code D1D0"] if coded else [])

    def code_cell(case):
        return [label[case].removeprefix("code ")] if coded else []

    found = []
    pins = Table(["pin", "direction", "function", *[f"capacitance, {c.name} (fF)" for c in sheet.corners]], [])
    for pin in m.inputs:
        pins.rows.append([pin, "input", "", *[f"{capacitance(sheet, c.name, pin):.2f}" for c in sheet.corners]])
    for pin in m.outputs:
        pins.rows.append([pin, "output", m.functions[pin], *["" for _ in sheet.corners]])
    width, height, um2 = area(sheet)
    pins.after = (f"Area {width:.2f} x {height:.2f} um, {um2:.2f} um2 (`{sheet.show(sheet.lef)}`). Capacitance and "
                  f"leakage from the Liberty; " + run_line(sheet, "", sheet.char_command).removeprefix("Run: ").rstrip(".")
                  + ".")
    found.append(("Pins", pins))

    timed = Table(["corner", *first, "delay rise (ps)", "delay fall (ps)", "transition rise (ps)",
                   "transition fall (ps)", "leakage (pW)"], [],
                  before=f"The Liberty's tables read at {SLEW_NS:g} ns input slew (20-80 %) and {LOAD_FF:g} fF, on "
                         f"straight lines between grid points; rise and fall name X's edge.")
    for corner in sheet.corners:
        for case, _, high in sheet.cases:
            t = timing(sheet, corner.name, high)
            timed.rows.append([corner.about(), *code_cell(case), ps(t["cell_rise"]), ps(t["cell_fall"]),
                               ps(t["rise_transition"]), ps(t["fall_transition"]),
                               f"{leakage(sheet, corner.name):.3g}"])
    timed.after = "Leakage is the cell's mean over its input states."
    found.append(("Delay, transition and leakage", timed))

    current = Table(["corner", *first, "A edge", "VDD peak (uA)", "at (ns)", "internal (uA)", "VSS peak (uA)",
                     "at (ns)", "internal (uA)", "charge from VDD (fC)", "internal (fC)"], [],
                    before=f"Bench `supply`: A a {SLEW_NS:g} ns ramp (20-80 %), {LOAD_FF:g} fF on X, 0 V sense "
                           f"sources between each rail and the cell's own pin, the load and A's source outside both. "
                           f"A peak's time is after A's mid-swing. The internal current is I(VDD) less the load's "
                           f"on X's rise and I(VSS) less the load's on X's fall; the charge is over the edge's "
                           f"{supply.delays.HALF_NS:g} ns half period.")
    peaks = []
    for corner in sheet.corners:
        for case, _, _ in sheet.cases:
            run = sheet.runs["supply", case, corner.name]
            for edge, f in run["edges"].items():
                peaks.append((greatest_peak({edge: f}), corner.about(), label[case]))
                current.rows.append([corner.about(), *code_cell(case), edge,
                                     f"{f['peak']['vdd'][0] * 1e6:.1f}", f"{f['peak']['vdd'][1] * 1e9:.3f}",
                                     f"{f['internal']['vdd'][0] * 1e6:.1f}",
                                     f"{f['peak']['vss'][0] * 1e6:.1f}", f"{f['peak']['vss'][1] * 1e9:.3f}",
                                     f"{f['internal']['vss'][0] * 1e6:.1f}",
                                     f"{f['charge'] * 1e15:.1f}", f"{f['charge_internal'] * 1e15:.1f}"])
    (value, edge, rail), corner_name, code = max(peaks)
    steps = ", ".join(f"{sheet.runs['supply', case, c.name]['step_ps']:.3g}" for c in sheet.corners
                      for case, _, _ in sheet.cases)
    current.after = (f"Greatest peak {value:.1f} uA, {'from VDD' if rail == 'vdd' else 'into VSS'} on A's {edge}, "
                     f"{corner_name}{f', {code}' if code else ''} (the specification's supply_peak: at most 400 uA). "
                     f"Largest step (ps), in the table's order: {steps}. "
                     + run_line(sheet, "bench supply's code (`benches/supply.py`) in ", sheet.command))
    found.append(("Supply current and charge per edge", current))

    excursions = Table(["corner", *first, "greatest excursion past a rail (V)", "node", "A edge", "rail"], [])
    for corner in sheet.corners:
        for case, _, _ in sheet.cases:
            volts, node, edge, rail = sheet.runs["excursion", case, corner.name]["greatest"]
            excursions.rows.append([corner.about(), *code_cell(case), f"{volts:.3f}", node,
                                    "rise" if edge == "rising" else "fall", rail])
    excursions.before = ("Bench `excursion`: the same stimulus at a 5 ps step, every net of the cell written; a "
                         "negative figure stays inside the rails (the project's node_excursion: at most 0.4 V).")
    excursions.after = run_line(sheet, "bench excursion's code (`benches/excursion.py`) in ", sheet.command)
    found.append(("Node excursion", excursions))

    window = Table(["corner", *first, "VT+ (V)", "VT- (V)", "VT+ / VDD", "VT- / VDD", "margin"], [])
    for corner in sheet.corners:
        for case, _, _ in sheet.cases:
            h = sheet.runs["hyst", case, corner.name]
            window.rows.append([corner.about(), *code_cell(case), f"{h['vlh']:.3f}", f"{h['vhl']:.3f}",
                                f"{h['vlh_frac']:.3f}", f"{h['vhl_frac']:.3f}", f"{h['margin_frac']:.3f}"])
    node = sheet.runs["hyst", sheet.cases[0][0], sheet.corners[0].name].get("node")
    pair = getattr(sheet.manifest.generated, "schmitt", "on") == "off"
    # sweeps in 1 mV steps that read one threshold both ways
    sweeps = [sheet.runs["hyst", case, corner.name] for case, _, _ in sheet.cases for corner in sheet.corners]
    plain = not pair and all(abs(h["vlh"] - h["vhl"]) < 0.5e-3 for h in sweeps)
    swept = f"the {'output pair' if pair else 'trigger'} input node {node}" if node else "pin A"
    window.before = (f"Bench `hyst`: DC sweeps of {swept} from 0 to VDD and back in 1 mV steps; VT+ and VT- are where "
                     f"X crosses VDD/2, margin = min(VT-, VDD - VT+) / VDD."
                     + (" An inverter pair has no hysteresis, so VT+ equals VT-." if pair else "")
                     + (" The sweeps read no hysteresis: VT+ equals VT-." if plain else ""))
    window.after = run_line(sheet, "bench hyst's code (`benches/hyst.py`) in ", sheet.command)
    title = "Output pair's switching point" if pair else "Switching point" if plain else "Trigger window"
    found.append((title, window))

    if sheet.skew:
        skew = Table(["case", *[f"least margin, {s}" for s in SKEW_SECTIONS], *[f"where, {s}" for s in SKEW_SECTIONS]],
                     [], before="The skew run: the same sweeps at the kit's mos_sf (slow n, fast p) and mos_fs (fast "
                                "n, slow p), 3.0, 3.3 and 3.6 V, -40, 25 and 125 C; the least margin of each section.")
        for case, _, _ in sheet.cases:
            least = sheet.skew[case]
            skew.rows.append([label[case] or name, *[f"{least[s][0]:.3f}" for s in SKEW_SECTIONS],
                              *[least[s][1] for s in SKEW_SECTIONS]])
        skew.after = (f"Run: `{sheet.skew_source}` (`docs/skew-margins.md`), netlist `{sheet.netlist}` (sha256 "
                      f"{short(sheet.netlist)}), models cornerMOShv.lib.")
        found.append(("Margins at the skew corners", skew))

    found.append(("Beside the kit's nearest delay gate", beside_kit(sheet, um2)))
    return found


def beside_kit(sheet, um2):
    slower = slower_at_tt(sheet)
    gate = kit_nearest(sheet, slower)
    headers = ["cell", "corner", "delay rise / fall (ps)", "greatest peak (uA)", "on", "charge rise / fall (fC)",
               "area (um2)", "slower edge / area (ps/um2)"]
    rows = []
    for case, code, high in sheet.cases:
        t = timing(sheet, "tt", high)
        edges = sheet.runs["supply", case, "tt"]["edges"]
        value, edge, rail = greatest_peak(edges)
        rows.append([f"{sheet.manifest.name}{f' code {code}' if code else ''}", sheet.corners[0].about(),
                     f"{ps(t['cell_rise'])} / {ps(t['cell_fall'])}", f"{value:.1f}", f"A's {edge}, {rail.upper()}",
                     f"{edges['rise']['charge'] * 1e15:.1f} / {edges['fall']['charge'] * 1e15:.1f}", f"{um2:.2f}",
                     f"{max(t['cell_rise'], t['cell_fall']) / um2:.1f}"])
    run = sheet.kit[gate, "tt"]
    kit_area = run["area_um2"]
    value, edge, rail = greatest_peak(run["edges"])
    rows.append([gate, sheet.kit_corners[0].about(),
                 f"{ps(run['delays_ns']['rising'] * 1000)} / {ps(run['delays_ns']['falling'] * 1000)}",
                 f"{value:.1f}", f"A's {edge}, {rail.upper()}",
                 f"{run['edges']['rise']['charge'] * 1e15:.1f} / {run['edges']['fall']['charge'] * 1e15:.1f}",
                 f"{kit_area:.2f}", f"{run['delay_ns'] * 1000 / kit_area:.1f}"])
    netlist = sheet.kit_netlists[gate]
    return Table(headers, rows,
                 before=(f"The kit's 1.2 V delay gate nearest in delay at tt (slower edge {slower:.1f} ps here) "
                         f"among {', '.join(KIT_GATES)}, at the same point. This cell's delays are its Liberty's; "
                         f"the kit gate's, peaks and charge are bench supply's on its extracted layout with the "
                         f"kit's 1.2 V models; its area is its LEF's."),
                 after=(f"Run: bench supply's code (`benches/supply.py`) in `{sheet.command}`, netlist `{netlist}` "
                        f"(`signoff extract signoff/kit/sg13g2_delays.toml`, sha256 {short(netlist)}), settings "
                        f"`{SETTINGS}` (sha256 {short(SETTINGS)}), models cornerMOSlv.lib section "
                        f"{sheet.kit_corners[0].section}."))


def title(sheet):
    m = sheet.manifest
    return f"{m.name}: {m.about}"


def markdown(sheet, generator):
    out = [f"# {sheet.manifest.name}", "", f"{sheet.manifest.about[:1].upper()}{sheet.manifest.about[1:]}. "
           f"Function {', '.join(f'{o} = {f}' for o, f in sheet.manifest.functions.items())}.", "",
           f"Generated by `{generator}`; do not edit. Every figure is after extraction.", ""]
    for heading, table in tables(sheet):
        out += [f"## {heading}", ""]
        if table.before:
            out += [table.before, ""]
        out.append("| " + " | ".join(table.headers) + " |")
        out.append("|" + "---|" * len(table.headers))
        out += ["| " + " | ".join(row) + " |" for row in table.rows]
        if table.after:
            out += ["", table.after]
        out.append("")
    return "\n".join(out)


def text_table(table):
    """A Table as lines of aligned columns."""
    columns = [max(len(str(row[k])) for row in [table.headers, *table.rows]) for k in range(len(table.headers))]
    return ["  ".join(str(cell).ljust(columns[k]) for k, cell in enumerate(row)).rstrip()
            for row in [table.headers, *table.rows]]


def wrapped(text, width):
    return textwrap.wrap(text, width) if text else []


PAGE_IN = (8.27, 11.69)  # A4
PLOT_SHARE = 0.24  # of the page's height, below the text


def page_lines(sheet, generator, commit, size):
    """[(text, points, bold)] of the page's text at body size size, its prose wrapped to the page's width, and
    whether a table is wider than the page."""
    width = int(0.88 * PAGE_IN[0] * 72 / (0.6 * size))
    found = [(line, size + 3.5, True) for line in wrapped(title(sheet), int(width * size / (size + 3.5)))]
    found.append((f"Generated by {generator}" + (f" at commit {commit}" if commit else "") + ". Every figure is "
                  "after extraction.", size, False))
    wide = False
    for heading, table in tables(sheet):
        found.append((heading, size + 1.5, True))
        rows = text_table(table)
        wide = wide or any(len(line) > width for line in rows)
        for part in (wrapped(table.before, width), rows, wrapped(table.after, width)):
            found += [(line, size, False) for line in part]
    return found, wide


def pdf(sheet, path, generator, commit=None):
    """The one-page PDF: the same tables as text, the body shrunk until it fits above the plot of A, X, I(VDD) and
    I(VSS) over both edges at tt (the case with the greatest peak)."""
    import matplotlib
    matplotlib.use("pdf")
    from matplotlib import pyplot

    room = (1 - PLOT_SHARE - 0.03) * PAGE_IN[1] * 72
    size = 6.0
    while True:
        lines, wide = page_lines(sheet, generator, commit, size)
        if (sum(points * 1.22 for _, points, _ in lines) <= room and not wide) or size <= 3.0:
            break
        size = round(size - 0.2, 1)
    figure = pyplot.figure(figsize=PAGE_IN)
    y = 0.98
    for text, points, bold in lines:
        figure.text(0.04, y, text, fontsize=points, weight="bold" if bold else "normal",
                    family="sans-serif" if bold else "monospace", va="top")
        y -= points * 1.22 / 72 / PAGE_IN[1]
    case = max(sheet.cases, key=lambda c: greatest_peak(sheet.runs["supply", c[0], "tt"]["edges"])[0])
    run = sheet.runs["supply", case[0], "tt"]
    code = f", code {case[1]}" if case[1] else ""
    for k, (edge, start) in enumerate(supply.EDGES):
        axes = figure.add_axes([0.08 + k * 0.48, 0.05, 0.36, PLOT_SHARE - 0.09])
        delay = run["delays_ns"]["rising" if edge == "rise" else "falling"]
        end = start + min(supply.HALF, (delay + 1.5) * 1e-9)
        part = [p for p in run["wave"] if start <= p[0] <= end]
        t = [(p[0] - start) * 1e9 for p in part]
        axes.plot(t, [p[1] for p in part], label="A", color="0.6")
        axes.plot(t, [p[2] for p in part], label="X", color="black")
        axes.set_xlabel(f"time after A's {edge} starts (ns)", fontsize=7)
        axes.set_ylabel("V", fontsize=7)
        axes.tick_params(labelsize=6)
        currents = axes.twinx()
        currents.plot(t, [p[3] * 1e6 for p in part], label="I(VDD)", color="tab:red", linewidth=0.8)
        currents.plot(t, [p[4] * 1e6 for p in part], label="I(VSS)", color="tab:blue", linewidth=0.8)
        currents.set_ylabel("uA", fontsize=7)
        currents.tick_params(labelsize=6)
        axes.set_title(f"{sheet.manifest.name}{code}, {sheet.corners[0].about()}, A's {edge}", fontsize=7)
    handles = axes.get_legend_handles_labels()[0] + currents.get_legend_handles_labels()[0]
    figure.legend(handles, [h.get_label() for h in handles], fontsize=6, loc="lower center", ncol=4, frameon=False)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    partial = Path(str(path) + ".partial")
    figure.savefig(partial, format="pdf", metadata={"CreationDate": None})
    pyplot.close(figure)
    partial.replace(path)


def pages(path):
    """The number of pages of a PDF, from its page objects."""
    return len(re.findall(rb"/Type\s*/Page\b(?!s)", Path(path).read_bytes()))

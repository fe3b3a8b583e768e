"""The skew-corner margin run of ebbdelay: each Schmitt trigger's DC window at mos_sf and mos_fs."""

import argparse
import concurrent.futures
import dataclasses
import hashlib
import multiprocessing
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import hyst  # benches/, beside this script

ROOT = Path(__file__).resolve().parent.parent
if not any(Path(entry or ".").resolve() == ROOT for entry in sys.path):
    sys.path.insert(0, str(ROOT))  # the generator's cell table reader, from this working tree
from ebbdelay import cells, delay, rules  # noqa: E402

KIT = "ihp-sg13g2"
MODELS = "libs.tech/ngspice"  # under $PDK_ROOT/ihp-sg13g2
LIBRARY = "models/cornerMOShv.lib"
PSP = "osdi/psp103.osdi"
SECTIONS = ("mos_sf", "mos_fs")
ABOUT = {"mos_sf": "slow n, fast p", "mos_fs": "fast n, slow p"}
VDDS = (3.0, 3.3, 3.6)
TEMPS = (-40, 25, 125)
TABLE = "cells/generated.toml"
LIMITS = "signoff/ebbdelay.limits.toml"
BENCHES = "signoff/ebbdelay.benches.toml"
OUT = "docs/skew-margins.md"
EXTRACTED = "build/extracted"
WORK = "build/skew"
PDLY_PORTS = "A D0 D1 X VDD VSS"
PDLY_CODES = {"00": (), "01": ("D0",), "10": ("D1",), "11": ("D0", "D1")}  # D1D0: the inputs held at VDD


class SkewError(Exception):
    """A run that can't start: the message names the file, the cell or the option."""


@dataclasses.dataclass(frozen=True)
class Entry:
    """A cell of the run: what hyst sweeps, and the sign-off row whose min is its limit."""
    cell: str
    node: str | None     # None: pin A
    ports: str           # the .subckt's port order
    high: tuple          # input ports held at VDD
    rows: str            # the file of the limit's row
    row: str
    code: str = ""       # D1D0 of a programmable cell

    @property
    def name(self):
        return f"{self.cell} code {self.code}" if self.code else self.cell

    def hyst_args(self):
        """(cell, node, ports, high), as hyst.deck and hyst.run take them."""
        return self.cell, self.node, self.ports, self.high

    def swept(self):
        held = [p for p in self.ports.split() if p not in ("X", "VDD", "VSS") and (self.node or p != "A")]
        states = ", ".join(f"{p} at {'VDD' if p in self.high else '0 V'}" for p in held)
        return "pin A" if self.node is None else f"node xdut.{self.node} ({states})"


def entries(root="."):
    """The run's cells in order: ebd_stbuf_1, the cell table's Schmitt-on cells (each held to its own trigger row,
    dly3_trigger_margin for ebd_dly3_1), each code of ebd_pdly2_1 (held to pdly_margin's limit, which sign-off reads
    on code 11)."""
    table = [p.name for p in delay.read_table(Path(root) / TABLE) if p.schmitt == "on"]
    return [Entry("ebd_stbuf_1", None, hyst.PORTS, (), LIMITS, "stbuf_margin"),
            *(Entry(name, "trig", hyst.PORTS, (), BENCHES, f"{name[4:].rsplit('_', 1)[0]}_trigger_margin")
              for name in table),
            *(Entry("ebd_pdly2_1", "trig", PDLY_PORTS, high, LIMITS, "pdly_margin", code)
              for code, high in PDLY_CODES.items())]


def limit(root, rows, row):
    """The min of the [[spec]] row named row in the file rows (relative to root)."""
    path = Path(root) / rows
    try:
        specs = tomllib.loads(path.read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SkewError(f"{path}: the limits can't be read ({getattr(error, 'strerror', None) or error})") from None
    found = [spec for spec in specs if spec.get("name") == row]
    if len(found) != 1 or not isinstance(found[0].get("min"), (int, float)):
        raise SkewError(f"{path}: no single [[spec]] row {row} with a min")
    return float(found[0]["min"])


def select(everything, names):
    """The entries named in names (a comma-separated list), in the run's order; None: all. An unknown name is refused."""
    if names is None:
        return list(everything)
    wanted = [name.strip() for name in names.split(",") if name.strip()]
    known = list(dict.fromkeys(entry.cell for entry in everything))
    unknown = [name for name in wanted if name not in known]
    if unknown or not wanted:
        raise SkewError(f"--cells: {', '.join(unknown) or repr(names)} not in the run's list ({', '.join(known)})")
    return [entry for entry in everything if entry.cell in wanted]


def models(kit_root=None):
    """$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice, refused if PDK_ROOT is unset or the corner library is missing."""
    kit_root = kit_root or os.environ.get("PDK_ROOT")
    if not kit_root:
        raise SkewError(f"PDK_ROOT is not set: it must name the folder that holds {KIT}")
    folder = Path(kit_root) / KIT / MODELS
    if not (folder / LIBRARY).is_file():
        raise SkewError(f"{folder / LIBRARY}: no such file")
    return folder


def header(section, vdd, temp, folder):
    """header.spice of a point: the hv models at section, the temperature, the supply."""
    return "\n".join([f"* skew: cornerMOShv.lib section {section} ({ABOUT.get(section, '')}), {vdd:g} V, {temp:g} C",
                      f'.lib "{Path(folder) / LIBRARY}" {section}', f".temp {temp:g}", f".param vdd={vdd:g}", ""])


def point_name(section, vdd, temp):
    """SECTION_VDD_TEMP as a folder name: mos_sf_3p0V_m40C."""
    return f"{section}_{vdd:.1f}".replace(".", "p") + f"V_{'m' if temp < 0 else ''}{abs(temp):g}C"


@dataclasses.dataclass(frozen=True)
class Task:
    entry: Entry
    section: str
    vdd: float
    temp: float
    netlist: str         # absolute: ngspice runs in the point's folder
    folder: str


@dataclasses.dataclass(frozen=True)
class Outcome:
    """A point's result: status "ok" with figures, or "latched" / "failed" with the bench's message."""
    task: Task
    status: str
    figures: dict = None
    message: str = ""

    @property
    def margin(self):
        return self.figures["margin_frac"] if self.status == "ok" else None

    def where(self):
        return f"{self.task.section} {self.task.vdd:.1f} V {self.task.temp:g} C"

    def side(self):
        """Which threshold sets the margin: VHL, or VDD - VLH."""
        f = self.figures
        return "VHL" if f["vhl"] <= self.task.vdd - f["vlh"] else "VDD - VLH"


WORKER = {}


def start_worker(counter, work, folder):
    """A worker's set-up: its own folder and start-up file, which every ngspice it runs reads."""
    with counter.get_lock():
        counter.value += 1
        number = counter.value
    own = Path(work) / f"worker{number}"
    own.mkdir(parents=True, exist_ok=True)
    (own / ".spiceinit").write_text(f"set num_threads=1\nosdi {Path(folder) / PSP}\n")
    os.environ["SPICE_USERINIT_DIR"] = str(own)
    os.environ["PDK"] = KIT  # the kit's start-up file, if ngspice reads it, loads from $PDK_ROOT/$PDK
    WORKER["models"] = folder


def measure(task):
    """One point: header and deck in the point's folder, hyst's sweeps, an Outcome (never an exception)."""
    try:
        folder = Path(task.folder)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "header.spice").write_text(header(task.section, task.vdd, task.temp, WORKER["models"]))
        figures = hyst.run(task.vdd, folder / "header.spice", task.netlist, folder, *task.entry.hyst_args())
    except hyst.HystError as error:
        return Outcome(task, "latched" if "latched" in str(error) else "failed", message=str(error))
    except Exception as error:  # noqa: BLE001 - a point that can't run is a failed point, the run goes on
        return Outcome(task, "failed", message=f"{type(error).__name__}: {error}")
    return Outcome(task, "ok", figures)


def run_points(tasks, jobs, work, folder):
    """Outcomes of tasks, in the tasks' order, from a pool of jobs workers; yields each as soon as it and every
    earlier one are done."""
    context = multiprocessing.get_context("fork")
    counter = context.Value("i", 0)
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs, mp_context=context, initializer=start_worker,
                                                initargs=(counter, str(work), str(folder))) as pool:
        yield from pool.map(measure, tasks)


def least(outcomes):
    """The cell's least margin: the Outcome of the least margin_frac; if a point latched, the first latched one;
    else if a point failed, the first failed one."""
    for status in ("latched", "failed"):
        for outcome in outcomes:
            if outcome.status == status:
                return outcome
    return min(outcomes, key=lambda outcome: outcome.margin)


def verdict(outcome, limit_value):
    """"met", or "MISS" for a margin below the limit or a latch; "failed" for a point that gave no figure."""
    if outcome.status == "failed":
        return "failed"
    if outcome.status == "latched" or outcome.margin < limit_value:
        return "MISS"
    return "met"


def line(outcome, limit_value):
    """The printed line of a point: cell, corner, vdd, temp, VLH, VHL, margin_frac; MISS with the limit."""
    t = outcome.task
    start = f"{t.entry.name:<20} {t.section}  {t.vdd:.1f} V  {t.temp:>4g} C"
    if outcome.status != "ok":
        tail = " MISS" if outcome.status == "latched" else ""
        return f"{start}  {outcome.status}{tail}: {outcome.message}"
    f = outcome.figures
    text = f"{start}  VLH {f['vlh']:.3f} V  VHL {f['vhl']:.3f} V  margin_frac {f['margin_frac']:.3f}"
    if verdict(outcome, limit_value) == "MISS":
        text += f"  MISS: {f['margin_frac']:.3f} < {limit_value:.2f} at {outcome.where()}"
    return text


def figure(outcome):
    return f"{outcome.margin:.3f}" if outcome.status == "ok" else outcome.status


def ngspice_version():
    try:
        done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    except OSError:
        return "ngspice"
    found = re.search(r"ngspice-(\S+)", done.stdout)
    return f"ngspice-{found[1]}" if found else "ngspice"


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:12]


def report(runs, chosen, everything, extracted, version, argv=()):
    """The markdown report. runs: [(entry, limit, [Outcome])]; argv: the run's options, as given."""
    cells_run = list(dict.fromkeys(e.cell for e in chosen))
    netlists = ", ".join(f"{cell} {digest(Path(extracted) / f'{cell}.spice')}" for cell in cells_run)
    out = ["# Margins at the skew corners", "",
           "Generated by `benches/skew.py` (`make skew`); do not edit. This run: `benches/skew.py"
           + "".join(f" {word}" for word in argv) + "`.", "",
           f"- Netlists: the extracted cells, `{extracted}/CELL.spice` (`make extracted`: Magic's extraction of "
           f"the compiled layout, wiring capacitance included); sha256 {netlists}.",
           f"- Models: `$PDK_ROOT/{KIT}/{MODELS}/{LIBRARY}`, sections "
           + ", ".join(f"`{s}` ({ABOUT[s]})" for s in SECTIONS) + f"; {version}, one thread a run.",
           f"- Points: VDD {', '.join(f'{v:.1f}' for v in VDDS)} V at {', '.join(f'{t:g}' for t in TEMPS)} C, "
           f"in each section: {len(SECTIONS) * len(VDDS) * len(TEMPS)} a cell.",
           "- Bench: `benches/hyst.py`'s DC sweeps of the swept pin or node, 0 to VDD and back in 1 mV steps, each "
           "from its own operating point; VLH and VHL are where X crosses VDD/2 up and down, margin = min(VHL, "
           "VDD - VLH) / VDD.",
           "- Limits: the min of sign-off's rows (" + "; ".join(dict.fromkeys(
               f"{e.cell}: {e.row}, `{e.rows}`" for e in everything)) + "); sign-off reads pdly_margin on code 11 "
           "alone. A point below its limit is a MISS, to be listed in `signoff/pending`; a sweep that never switches "
           "back is latched: a miss with no margin.",
           ]
    left = list(dict.fromkeys(e.cell for e in everything if e.cell not in cells_run))
    out.append(f"- Cells run: {', '.join(cells_run)}"
               + (f"; not run (`--cells`): {', '.join(left)}." if left else "."))
    out += ["", "## Summary", "", "| cell | swept | least margin | where | limit | verdict |",
            "|---|---|---|---|---|---|"]
    for entry, limit_value, outcomes in runs:
        worst = least(outcomes)
        where = worst.where() + (f" ({worst.side()})" if worst.status == "ok" else "")
        out.append(f"| {entry.name} | {entry.swept()} | {figure(worst)} | {where} | {limit_value:.2f} ({entry.row}) "
                   f"| {verdict(worst, limit_value)} |")
    for entry, limit_value, outcomes in runs:
        out += ["", f"## {entry.name}", "",
                f"Swept: {entry.swept()}; instance `xdut {entry.ports} {entry.cell}`; limit {limit_value:.2f} "
                f"({entry.row}).", "",
                "| section | VDD (V) | temp (C) | VLH (V) | VHL (V) | margin | set by | verdict |",
                "|---|---|---|---|---|---|---|---|"]
        for o in outcomes:
            t = o.task
            if o.status == "ok":
                f = o.figures
                cells = f"{f['vlh']:.3f} | {f['vhl']:.3f} | {f['margin_frac']:.3f} | {o.side()}"
            else:
                cells = f"- | - | {o.status} | -"
            out.append(f"| {t.section} | {t.vdd:.1f} | {t.temp:g} | {cells} | {verdict(o, limit_value)} |")
    return "\n".join(out) + "\n"


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise SkewError(message)


def options(argv):
    """The command line; an unknown option, one without its value or -j below 1 is refused (exit 1)."""
    parser = _Parser(prog="skew", allow_abbrev=False,
                                     description="Schmitt margins of the extracted cells at mos_sf and mos_fs.")
    parser.add_argument("--out", default=OUT, help=f"the markdown report (default {OUT})")
    parser.add_argument("--extracted", default=EXTRACTED, help=f"the extracted netlists' folder (default {EXTRACTED})")
    parser.add_argument("--work", default=WORK, help=f"the run folders (default {WORK})")
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1, help="worker processes")
    parser.add_argument("--cells", help="a comma-separated part of the run's list (default: every cell)")
    found = parser.parse_args(list(argv))
    if found.jobs < 1:
        parser.error(f"-j {found.jobs}: at least one worker")
    return found


def main(argv=(), root=".", sections=SECTIONS, vdds=VDDS, temps=TEMPS):
    """The run; 0, or 1 when it can't start or a point latched or failed. sections, vdds and temps: the points (the
    tests narrow them)."""
    try:
        found = options(argv)
        everything = entries(root)
        chosen = select(everything, found.cells)
        folder = models()
        limits = [limit(root, entry.rows, entry.row) for entry in chosen]
        extracted = Path(found.extracted)
        missing = [extracted / f"{cell}.spice" for cell in dict.fromkeys(entry.cell for entry in chosen)
                   if not (extracted / f"{cell}.spice").is_file()]
        if missing:
            raise SkewError("; ".join(f"{path}: no such netlist (make extracted writes it)" for path in missing))
        for entry in chosen:
            netlist = extracted / f"{entry.cell}.spice"
            hyst.check_ports(netlist, entry.cell, entry.ports)
            if entry.node is not None:
                hyst.check_node(netlist, entry.cell, entry.node)
    except (SkewError, hyst.HystError, cells.ManifestError, delay.GeneratorError, rules.RuleError) as error:
        print(f"skew: refused: {error}", file=sys.stderr)
        return 1
    work = Path(found.work).resolve()
    tasks = [Task(entry, section, vdd, temp, str((extracted / f"{entry.cell}.spice").resolve()),
                  str(work / entry.name.replace(" ", "_") / point_name(section, vdd, temp)))
             for entry in chosen for section in sections for vdd in vdds for temp in temps]
    per_entry = {entry.name: [] for entry in chosen}
    limit_of = {entry.name: value for entry, value in zip(chosen, limits)}
    print(f"{'cell':<20} corner  vdd    temp    figures")
    for outcome in run_points(tasks, found.jobs, work, folder):
        per_entry[outcome.task.entry.name].append(outcome)
        print(line(outcome, limit_of[outcome.task.entry.name]), flush=True)
    runs = [(entry, limit_of[entry.name], per_entry[entry.name]) for entry in chosen]
    print()
    misses, broken = [], []
    for entry, limit_value, outcomes in runs:
        worst = least(outcomes)
        side = f" ({worst.side()})" if worst.status == "ok" else ""
        print(f"{entry.name}: least margin {figure(worst)} at {worst.where()}{side}; limit {limit_value:.2f} "
              f"({entry.row}): {verdict(worst, limit_value)}")
        misses += [o for o in outcomes if verdict(o, limit_value) == "MISS"]
        broken += [o for o in outcomes if o.status != "ok"]
    out = Path(found.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(report(runs, chosen, everything, found.extracted, ngspice_version(), argv))
    print(f"skew: wrote {out}")
    for o in misses:
        print(f"MISS {o.task.entry.name} {o.where()}: {figure(o)} (limit {limit_of[o.task.entry.name]:.2f})")
    if broken:
        print(f"skew: {len(broken)} point(s) latched or failed: exit 1", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

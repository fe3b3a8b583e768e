"""The datasheets' simulations: the benches' own code on extracted netlists, one ngspice thread a worker."""

import concurrent.futures
import dataclasses
import hashlib
import multiprocessing
import sys
from pathlib import Path

from .. import kit
from ..char import settings as char_settings

ROOT = Path(__file__).resolve().parent.parent.parent
if str(ROOT / "benches") not in sys.path:
    sys.path.insert(0, str(ROOT / "benches"))
import delays  # noqa: E402
import excursion  # noqa: E402
import hyst  # noqa: E402
import skew  # noqa: E402
import supply  # noqa: E402

MODELS = "ihp-sg13g2/libs.tech/ngspice"
HV, LV = "models/cornerMOShv.lib", "models/cornerMOSlv.lib"
PSP = "osdi/psp103.osdi"
KIT_NETLISTS = Path("build/kit")
KIT_CONFIG = "signoff/kit/sg13g2_delays.toml"
KIT_GATES = ("sg13g2_dlygate4sd1_1", "sg13g2_dlygate4sd2_1", "sg13g2_dlygate4sd3_1")
TRIGGER_NODE = "trig"


class DatasheetError(Exception):
    """A refused input or a failed run: the message names the cell, the file or the case."""


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temp: float
    models: str  # under $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice
    liberty: str = ""  # the kit's Liberty of this corner, under $PDK_ROOT

    def about(self):
        volts = f"{self.vdd:.1f}" if round(self.vdd, 1) == self.vdd else f"{self.vdd:g}"
        return f"{self.name}, {volts} V, {self.temp:g} C"


# the kit's own corners of sg13g2_stdcell's typical and slow Liberty
KIT_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{}.lib"
KIT_CORNERS = (Corner("tt", "mos_tt", 1.2, 25, LV, KIT_LIBERTY.format("typ_1p20V_25C")),
               Corner("ss", "mos_ss", 1.08, 125, LV, KIT_LIBERTY.format("slow_1p08V_125C")))


def library_corners():
    """The specification's corners, on the hv models."""
    try:
        found = char_settings.corners()
    except char_settings.CharError as error:
        raise DatasheetError(str(error)) from None
    return tuple(Corner(c.name, c.section, c.vdd, c.temp, HV) for c in found)


@dataclasses.dataclass(frozen=True)
class Task:
    bench: str          # supply, excursion or hyst
    cell: str
    case: str
    high: tuple         # inputs held at VDD
    corner: Corner
    netlist: str        # absolute
    folder: str
    step_ps: float = None  # supply: the largest step
    node: str = None    # hyst: the swept inner node, or None for pin A
    keep_wave: bool = False


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def models_folder():
    folder = kit.path(MODELS, "ngspice models", DatasheetError)
    for name in (HV, LV, PSP):
        if not (folder / name).is_file():
            raise DatasheetError(f"{folder / name}: no such file")
    return folder


def header(corner, folder):
    return "\n".join([f"* datasheet: {Path(corner.models).name} section {corner.section}, {corner.vdd:g} V, "
                      f"{corner.temp:g} C", f'.lib "{Path(folder) / corner.models}" {corner.section}',
                      f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}", ""])


def perform(task):
    """One task's figures; a bench's refusal is raised again naming the task."""
    folder = Path(task.folder)
    folder.mkdir(parents=True, exist_ok=True)
    head = folder / "header.spice"
    head.write_text(header(task.corner, skew.WORKER["models"]))
    where = (task.corner.vdd, head, task.netlist, folder)
    try:
        if task.bench == "supply":
            step, edges, points = supply.run_case(task.case, task.cell, task.high, *where, task.step_ps)
            each, slower = delays.cell_delay([p[:3] for p in points], task.corner.vdd, task.cell)
            return {"step_ps": step, "edges": edges, "delays_ns": {e: d * 1e9 for e, d in each.items()},
                    "delay_ns": slower, "wave": points if task.keep_wave else None}
        if task.bench == "excursion":
            found, _ = excursion.run_case(task.case, task.cell, task.high, *where)
            return {"greatest": found[0]}
        ports, _ = hyst.spicebench.subckt(task.netlist, task.cell, hyst.HystError)
        return {**hyst.run(*where, task.cell, task.node, " ".join(ports), task.high), "node": task.node}
    except (supply.SupplyError, excursion.ExcursionError, hyst.HystError, delays.DelayError) as error:
        raise DatasheetError(f"{task.cell}, {task.case}, {task.bench} at {task.corner.about()}: {error}") from None


def run(tasks, jobs, work):
    """Each task's figures, in the tasks' order."""
    folder = models_folder()
    context = multiprocessing.get_context("fork")
    counter = context.Value("i", 0)
    workers = max(1, min(jobs, len(tasks)))
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers, mp_context=context, initializer=skew.start_worker,
                                                initargs=(counter, str(work), str(folder))) as pool:
        return list(pool.map(perform, tasks))


def step(liberty, cell):
    """Bench supply's largest step for the cell, from its Liberty of the corner."""
    try:
        return supply.liberty_step(liberty, cell)
    except supply.SupplyError as error:
        raise DatasheetError(str(error)) from None


def trigger_node(netlist, cell):
    """The trigger's labelled input node, or None where the trigger's input is pin A (no such inner node)."""
    try:
        hyst.check_node(netlist, cell, TRIGGER_NODE)
    except hyst.HystError:
        return None
    return TRIGGER_NODE

"""The datasheets of the library's delay cells: one page each, Markdown and PDF."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from .. import kit, resolve
from ..cells import ManifestError
from ..char import CharError, settings as char_settings
from ..delay import GeneratorError
from ..rules import RuleError
from . import runs, sheet as sheet_mod
from .runs import DatasheetError

GENERATOR = "python -m ebbdelay.datasheet"
OUT = Path("build/datasheets")
KIT_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
SKEW = Path("docs/skew-margins.md")
CHAR_COMMAND = "python -m ebbdelay.char"


def skew_cells():
    """The cells that the skew run takes (a cell with no trigger has no skew margins)."""
    return {entry.cell for entry in runs.skew.entries(".")}


def library_cells():
    """The cells of bench supply's cases, in its order."""
    return list(dict.fromkeys(cell for cell, _ in runs.supply.CASES.values()))


def cases_of(manifest, table=runs.supply.CASES):
    """[(case, code, held high)] of a cell: bench supply's cases of it, or the cell alone."""
    found = [(case, high) for case, (cell, high) in table.items() if cell == manifest.name] or [(manifest.name, ())]
    return [(case, sheet_mod.code_of(case, high, manifest), high) for case, high in found]


def kit_area(gate):
    path, text = kit.read(None, KIT_LEF, "stdcell LEF", DatasheetError)
    found = re.search(rf"^MACRO {gate}\n(.*?)^END {gate}", text, re.M | re.S)
    size = found and re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", found[1], re.M)
    if not size:
        raise DatasheetError(f"{path}: no SIZE of MACRO {gate}")
    return float(size[1]) * float(size[2])


def needed(path, what):
    if not Path(path).is_file():
        raise DatasheetError(f"{path}: no {what}")
    return Path(path)


def prepare(manifest, netlist, liberties, lef, command, skew=None):
    """A Sheet with its inputs checked and its runs still to come."""
    name = manifest.name
    needed(netlist, f"extracted netlist of {name} (make extracted)")
    for corner, path in liberties.items():
        needed(path, f"Liberty of {name} at {corner} (make libs)")
        sheet_mod.read_liberty(path, name)
    needed(lef, f"LEF of {name} (make lefs)")
    cases = cases_of(manifest)
    found, source = ({}, "") if skew is None else sheet_mod.read_skew(skew, cases, name, netlist)
    return sheet_mod.Sheet(manifest, Path(netlist), liberties, Path(lef), cases, runs.library_corners(), {}, {}, {},
                           runs.KIT_CORNERS, found, source, command, CHAR_COMMAND)


def tasks(sheets, kit_netlists, work):
    """Every run of the sheets and of the kit's gates: (key, Task)."""
    found = []
    for s in sheets:
        node = runs.trigger_node(s.netlist, s.manifest.name)
        for corner in s.corners:
            step = runs.step(s.liberties[corner.name], s.manifest.name)
            for case, _, high in s.cases:
                folder = Path(work) / s.manifest.name / corner.name / case
                for bench in ("supply", "excursion", "hyst"):
                    task = runs.Task(bench, s.manifest.name, case, high, corner, str(s.netlist.resolve()),
                                     str(folder / bench), step, node if bench == "hyst" else None,
                                     keep_wave=bench == "supply" and corner.name == "tt")
                    found.append(((s, bench, case, corner.name), task))
    for gate, netlist in kit_netlists.items():
        for corner in runs.KIT_CORNERS:
            liberty = kit.path(corner.liberty, "stdcell Liberty", DatasheetError)
            task = runs.Task("supply", gate, gate, (), corner, str(Path(netlist).resolve()),
                             str(Path(work) / gate / corner.name), runs.step(liberty, gate))
            found.append(((None, "supply", gate, corner.name), task))
    return found


def simulate(sheets, kit_folder, work, jobs):
    """Each sheet's runs and the kit's gates', filled into the sheets."""
    kit_netlists = {gate: Path(kit_folder) / f"{gate}.spice" for gate in runs.KIT_GATES}
    if not all(path.is_file() for path in kit_netlists.values()):
        done = subprocess.run(["signoff", "extract", runs.KIT_CONFIG, "--to", str(kit_folder)], capture_output=True,
                              text=True)
        if done.returncode != 0:
            raise DatasheetError(f"signoff extract {runs.KIT_CONFIG} failed: {(done.stdout + done.stderr)[-400:]}")
    for gate, path in kit_netlists.items():
        needed(path, f"extracted netlist of the kit's {gate} (signoff extract {runs.KIT_CONFIG})")
    areas = {gate: kit_area(gate) for gate in runs.KIT_GATES}
    work = Path(work).resolve()
    planned = tasks(sheets, kit_netlists, work)
    shutil.rmtree(work, ignore_errors=True)
    results = runs.run([task for _, task in planned], jobs, work)
    kit_runs = {}
    for (s, bench, case, corner), result in zip((key for key, _ in planned), results):
        if s is None:
            kit_runs[case, corner] = {**result, "area_um2": areas[case]}
        else:
            s.runs[bench, case, corner] = result
    for s in sheets:
        s.kit, s.kit_netlists = kit_runs, {gate: kit_folder / f"{gate}.spice" for gate in kit_netlists}
    return kit_runs


def kit_lines(kit_runs):
    """A line a kit gate and corner: delays, each edge's peaks and charge (the README's comparison)."""
    found = []
    for (gate, corner), run in kit_runs.items():
        edges = run["edges"]
        peaks = "; ".join(f"A's {edge}: VDD {f['peak']['vdd'][0] * 1e6:.1f} uA, "
                          f"VSS {f['peak']['vss'][0] * 1e6:.1f} uA, {f['charge'] * 1e15:.1f} fC"
                          for edge, f in edges.items())
        found.append(f"{gate} {corner}: delay {run['delays_ns']['rising'] * 1000:.1f} / "
                     f"{run['delays_ns']['falling'] * 1000:.1f} ps, area {run['area_um2']:.2f} um2; {peaks}")
    return found


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else None


def write(s, folder, generator):
    """CELL.md and CELL.pdf in folder."""
    name = s.manifest.name
    # written whatever it held before, so that it is never older than the PDF beside it (one make target)
    Path(folder).mkdir(parents=True, exist_ok=True)
    partial = Path(folder) / f"{name}.md.partial"
    partial.write_text(sheet_mod.markdown(s, generator))
    partial.replace(Path(folder) / f"{name}.md")
    sheet_mod.pdf(s, Path(folder) / f"{name}.pdf", generator, commit())
    count = sheet_mod.pages(Path(folder) / f"{name}.pdf")
    if count != 1:
        raise DatasheetError(f"{Path(folder) / f'{name}.pdf'}: {count} pages, not 1")


def generated_page(manifest, folder, shown, command, jobs, kit_folder=runs.KIT_NETLISTS):
    """The page of a cell that make cell builds, from its views in folder (named shown on the page)."""
    folder, name = Path(folder), manifest.name
    corners = char_settings.corners(prefix=name)
    s = prepare(manifest, folder / f"{name}.spice", {c.name: folder / f"{c.library}.lib" for c in corners},
                folder / f"{name}.lef", command)
    s.shown = (str(folder), str(shown))
    simulate([s], Path(kit_folder), folder / "datasheet", jobs)
    shutil.rmtree(folder / "datasheet")
    write(s, folder, command)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description=__doc__.splitlines()[0])
    parser.add_argument("cells", nargs="*", help="library cells (default: every cell of bench supply)")
    parser.add_argument("--out", default=str(OUT), help=f"the pages' folder (default {OUT})")
    parser.add_argument("--kit", default=str(runs.KIT_NETLISTS), help="the kit gates' extracted netlists")
    parser.add_argument("-j", "--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)
    try:
        known = library_cells()
        unknown = [cell for cell in args.cells if cell not in known]
        if unknown:
            raise DatasheetError(f"{', '.join(unknown)}: no delay cell of bench supply ({', '.join(known)})")
        settings, skewed = char_settings.load(), skew_cells()
        sheets = [prepare(resolve.manifest(Path("cells") / cell), Path("build/extracted") / f"{cell}.spice",
                          {c.name: Path("build/lib") / f"{c.library}.lib" for c in settings.corners},
                          Path("build/lef") / f"{cell}.lef", GENERATOR, SKEW if cell in skewed else None)
                  for cell in args.cells or known]
        kit_runs = simulate(sheets, Path(args.kit), Path(args.out) / "work", args.jobs)
        for line in kit_lines(kit_runs):
            print(f"{GENERATOR}: {line}")
        for s in sheets:
            write(s, args.out, GENERATOR)
            print(f"{GENERATOR}: wrote {Path(args.out) / s.manifest.name}.md and .pdf")
    except (DatasheetError, CharError, ManifestError, GeneratorError, RuleError) as error:
        print(f"{GENERATOR}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

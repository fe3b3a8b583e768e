"""The generator's command: a delay cell from parameters, with every view ("The design of ebbdelay", Generator)."""

import argparse
import dataclasses
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from . import cells, circuits, delay, layers as layers_mod, row, rules as rules_mod
from .char import CharError, __main__ as char_main, arcs as char_arcs, liberty, settings as char_settings
from .compile import Compiler, CompileError, report_text, write_gds
from .datasheet import __main__ as datasheet
from .datasheet.runs import DatasheetError
from .files import write_whole
from .sticks import SticksError
from .views import lef, verilog

GEN_CONFIG = "signoff/gen/ebbdelay.toml"
OUT = "build/gen"  # the configuration's views


def draw(p, folder):
    """The generated cell's layout (and its compiler report), schematic and LEF in folder; returns its manifest. The
    cell is compiled and netlisted before anything is written."""
    compiler = Compiler()
    compiled = compiler.compile(delay.sticks(p, compiler))  # refuses a cell wider than delay.MAX_SITES
    folder = Path(folder)
    m = delay.manifest(p, folder, f"python -m ebbdelay cell (cell {p.name})")
    cdl = circuits.netlist(m, delay.schematic(p))
    folder.mkdir(parents=True, exist_ok=True)
    write_gds(compiled, folder / f"{p.name}.gds", layers_mod.load())
    write_whole(folder / f"{p.name}.txt", report_text(compiled))
    write_whole(folder / f"{p.name}.cdl", cdl)
    write_whole(folder / f"{p.name}.lef", lef.cell_lef(folder / f"{p.name}.gds", m, row.template(), layers_mod.load()))
    return m


def build(p, jobs, out=OUT):
    """Every view of the generated cell p in out/<name>/: drawn, extracted and characterised in a folder of its own
    beside it, which replaces out/<name>/ only when whole; a failed run leaves nothing."""
    made = next((path for path in reversed([Path(out), *Path(out).parents]) if not path.exists()), None)
    Path(out).mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix=f".{p.name}.", dir=out))
    folder.chmod(0o755)
    try:
        m = draw(p, folder)
        done = subprocess.run(["signoff", "extract", GEN_CONFIG, "-D", f"cell={p.name}", "-D", f"views={folder}",
                               p.name, "--to", str(folder)], capture_output=True, text=True)
        if done.returncode != 0:
            raise CharError(f"signoff extract of {p.name} failed: {(done.stdout + done.stderr).strip()[-400:]}")
        s = char_settings.load()
        s = dataclasses.replace(s, corners=tuple(dataclasses.replace(c, library_prefix=p.name) for c in s.corners))
        found = char_main.characterise([m], s, folder / "char", folder, folder, jobs)
        texts = {corner: liberty.library_text(s, corner, data, planned=char_arcs.plan_text([m], s))
                 for corner, data in found.items()}
        for corner, text in texts.items():
            write_whole(folder / f"{corner.library}.lib", text)
        tt = liberty.parse(texts[s.corner(s.specify_corner)])
        specify = verilog.delays(m, tt, s.specify_slew_ns, s.specify_load_ff, f"{p.name} at {s.specify_corner}")
        write_whole(folder / f"{p.name}.v", verilog.module(m, specify, s.corner(s.specify_corner).library))
        shutil.rmtree(folder / "char")
        whole = Path(out) / p.name
        datasheet.generated_page(m, folder, whole, command(p), jobs)
        shutil.rmtree(whole, ignore_errors=True)
        folder.rename(whole)
        return whole
    except BaseException:
        shutil.rmtree(folder, ignore_errors=True)
        if made:
            shutil.rmtree(made, ignore_errors=True)
        raise


def command(p):
    return (f"python -m ebbdelay cell --stages {p.stages} --length {p.length:g} --schmitt {p.schmitt} "
            f"--name {p.name}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ebbdelay", description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("cell", help="a delay cell from parameters, every view under OUT/NAME/")
    one.add_argument("--stages", type=int, required=True, help=f"slow stages, 1 to {delay.MAX_STAGES}")
    one.add_argument("--length", type=float, required=True, help="the N limiters' channel length, um (0.5 or more, 5 nm grid)")
    one.add_argument("--schmitt", required=True, help="on: Wang's trigger at the output; off: an inverter pair")
    one.add_argument("--name", required=True, help="the cell's name (no library, table, fixture or kit cell's)")
    one.add_argument("-j", "--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)
    try:
        p = delay.check(args.name, args.stages, args.length, args.schmitt)
        folder = build(p, args.jobs)
    except delay.GeneratorError as error:
        print(f"python -m ebbdelay cell: refused: {error}; nothing was written", file=sys.stderr)
        return 2
    except (CharError, CompileError, SticksError, cells.ManifestError, circuits.SchematicError, lef.LefError,
            rules_mod.RuleError, row.TemplateError, layers_mod.LayerError, DatasheetError) as error:
        print(f"python -m ebbdelay cell: {error}", file=sys.stderr)
        return 1
    print(f"python -m ebbdelay cell: wrote {p.name}'s views and its page ({p.name}.pdf, {p.name}.md) under {folder}/; "
          f"judge it with: "
          f"signoff run {GEN_CONFIG} -D cell={p.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Layouts: each cell's stick model compiled to GDS, with the compiler's report."""

import argparse
import sys

from .. import cells, layers as layers_mod, resolve, row, rules
from ..compile import Compiler, report_text, write_gds
from ..files import cell_file, write_whole
from ..sticks import SticksError


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cells", nargs="+", help="cell folders, or cells/<cell> for a row of the cell table")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("--reports", default="build/reports")
    args = parser.parse_args(argv)
    try:
        compiler = Compiler()
        layers = layers_mod.load()
        done = [compiler.compile(resolve.sticks(resolve.manifest(folder), compiler)) for folder in args.cells]
    except (SticksError, cells.ManifestError, rules.RuleError, row.TemplateError, layers_mod.LayerError) as error:
        print(f"ebbdelay.views.gds: refused: {error}", file=sys.stderr)
        return 1
    for compiled in done:
        write_gds(compiled, cell_file(args.out, compiled.cell, ".gds"), layers)
        write_whole(cell_file(args.reports, compiled.cell, ".txt"), report_text(compiled))
        print(f"ebbdelay.views.gds: {compiled.cell} {compiled.width / 1000:g} x {compiled.height / 1000:g} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())

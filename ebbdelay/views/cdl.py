"""Schematics: each cell's hdl21 module netlisted to CDL."""

import argparse
import sys

from .. import cells, circuits, resolve
from ..files import cell_file, write_whole


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cells", nargs="+", help="cell folders, or cells/<cell> for a row of the cell table")
    parser.add_argument("--out", default="build/cdl", help="may hold {cell}")
    args = parser.parse_args(argv)
    try:
        done = [(m, circuits.netlist(m, resolve.schematic(m))) for m in map(resolve.manifest, args.cells)]
    except (cells.ManifestError, circuits.SchematicError) as error:
        print(f"ebbdelay.views.cdl: {error}", file=sys.stderr)
        return 1
    for manifest, text in done:
        write_whole(cell_file(args.out, manifest.name, ".cdl"), text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

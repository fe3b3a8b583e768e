"""The block's GDS: the routed DEF with each cell's drawn layout, by klayout.db.

    python -m ebbdelay.block.merge build/block/ebd_block.def --lef-dir build/lef --gds-dir build/gds \
        --out build/block/ebd_block.gds

The DEF is read with the technology LEF, the site LEF and the cells' LEFs, and the kit's KLayout layer map
(sg13g2.map under $PDK_ROOT), which puts wires and vias on the kit's drawing layers, pins on the pin purpose
and each pin's name as a text on its metal's NAME layer (Metal3/PIN: 30/25): every port of the block is
labelled in the top cell. Each cell placed by the DEF then takes its drawn layout from <gds-dir>/<cell>.gds in
place of its LEF abstract. A component whose master has no GDS, or whose GDS lacks a cell of that name, is
refused naming the component and the master; so is a DEF that is cut off or garbled, and a port that ends
up with no label.
"""

import argparse
import os
import re
import sys
from pathlib import Path

import klayout.db as db

from .. import kit, techlef
from . import BlockError

GENERATOR = "ebbdelay.block.merge"
LAYER_MAP = Path("ihp-sg13g2/libs.tech/klayout/tech/sg13g2.map")


def read_def(path):
    """(design name, {component: master}, [pin names]) of a DEF file; refused, naming the file, when it is
    missing, cut off or garbled."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as failure:
        raise BlockError(f"{path}: can't be read ({failure.strerror})") from None
    design = re.search(r"^\s*DESIGN\s+(\S+)\s*;", text, re.M)
    if not design or not re.search(r"^\s*END\s+DESIGN\b", text, re.M):
        raise BlockError(f"{path}: no DESIGN ... END DESIGN: cut off, or not DEF")
    components = _section(path, text, "COMPONENTS")
    found = {}
    for entry in components:
        words = entry.split()
        if len(words) < 3 or words[0] != "-":
            raise BlockError(f"{path}: a COMPONENTS entry reads '{entry.strip()[:60]}', not '- NAME MASTER ...'")
        found[words[1]] = words[2]
    pins = [entry.split()[1] for entry in _section(path, text, "PINS", required=False) if len(entry.split()) > 1]
    return design[1], found, pins


def _section(path, text, name, required=True):
    body = re.search(rf"^\s*{name}\s+(\d+)\s*;(.*?)^\s*END\s+{name}\b", text, re.M | re.S)
    if not body:
        if required:
            raise BlockError(f"{path}: no {name} section")
        return []
    entries = [entry for entry in body[2].split(";") if entry.strip()]
    if len(entries) != int(body[1]):
        raise BlockError(f"{path}: {name} says {body[1]} entries and holds {len(entries)}")
    return entries


def merge(def_path, lef_files, gds_dir, out, layer_map=None):
    """Write the block's GDS to out; returns (top cell, {master: GDS file}, label count)."""
    design, components, pins = read_def(def_path)
    sources = {}
    for component, master in sorted(components.items(), key=lambda item: item[1]):
        if master in sources:
            continue
        gds = Path(gds_dir) / f"{master}.gds"
        if not gds.is_file():
            raise BlockError(f"{def_path}: component {component} is a {master}, which has no GDS ({gds})")
        sources[master] = gds
    map_path = Path(layer_map) if layer_map else kit.path(LAYER_MAP, "KLayout layer map", BlockError)
    if not map_path.is_file():
        raise BlockError(f"{map_path}: the kit's KLayout layer map can't be read")
    for lef in lef_files:
        if not Path(lef).is_file():
            raise BlockError(f"{lef}: LEF file missing")
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = str(map_path.resolve())
    config.lef_files = [str(Path(lef).resolve()) for lef in lef_files]
    config.read_lef_with_def = False
    config.macro_resolution_mode = 1  # LEF abstracts first; each is replaced by its drawn layout below
    config.produce_lef_pins = False  # nor their pins and labels
    layout = db.Layout()
    try:
        layout.read(str(def_path), options)
    except RuntimeError as error:
        raise BlockError(f"{def_path}: KLayout can't read it: {str(error).splitlines()[0]}") from None
    top = layout.cell(design)
    if top is None:
        raise BlockError(f"{def_path}: KLayout found no cell {design}")
    for master, gds in sources.items():
        target = layout.cell(master)
        if target is None:
            raise BlockError(f"{def_path}: KLayout made no cell for the master {master}")
        drawn = db.Layout()
        try:
            drawn.read(str(gds))
        except RuntimeError as error:
            raise BlockError(f"{gds}: KLayout can't read it: {str(error).splitlines()[0]}") from None
        source = drawn.cell(master)
        if source is None:
            raise BlockError(f"{gds}: holds no cell {master}, the master of a component of {def_path}")
        target.clear()
        target.copy_tree(source)
    labels = {text.string for index in layout.layer_indexes() if layout.get_info(index).datatype == 25
              for text in (shape.text for shape in top.shapes(index).each() if shape.is_text())}
    if missing := sorted(set(pins) - labels):
        raise BlockError(f"{def_path}: the pin {missing[0]} got no label on its metal's NAME layer in {out}")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(out.name + ".partial.gds")
    layout.write(str(partial))
    os.replace(partial, out)
    return design, sources, len(labels)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("def_file")
    parser.add_argument("--lef-dir", default="build/lef", help="the site LEF and each cell's LEF")
    parser.add_argument("--gds-dir", default="build/gds")
    parser.add_argument("--tech-lef", help="the technology LEF (default: the kit's, under $PDK_ROOT)")
    parser.add_argument("--out", default="build/block/ebd_block.gds")
    args = parser.parse_args(argv)
    try:
        tech = Path(args.tech_lef) if args.tech_lef else kit.path(techlef.TECH_LEF, "technology LEF", BlockError)
        lefs = [tech, *sorted(Path(args.lef_dir).glob("*.lef"))]
        design, sources, labels = merge(args.def_file, lefs, args.gds_dir, args.out)
    except BlockError as error:
        print(f"{GENERATOR}: {error}", file=sys.stderr)
        return 1
    print(f"{GENERATOR}: {args.out}: {design} with {len(sources)} cells' layouts and {labels} port labels")
    return 0


if __name__ == "__main__":
    sys.exit(main())

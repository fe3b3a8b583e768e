"""Outputs are written whole: to a temporary name beside the target, then renamed ("The design of ebbdelay", Errors)."""

import os
from pathlib import Path


def write_whole(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text)
    os.replace(partial, path)


def cell_file(folder, cell, suffix):
    """folder/<cell><suffix>, where folder may hold {cell} (a test fixture's views stay in a folder of its own)."""
    return Path(folder.format(cell=cell)) / f"{cell}{suffix}"

"""Outputs are written whole: to a temporary name beside the target, then renamed ("The design of ebbdelay", Errors),
and only where their content changed."""

import os
from pathlib import Path


def write_whole(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text)
    keep_changed(partial, path)


def write_all(program, texts):
    """Each {path: text} written whole, and said so."""
    for path, text in texts.items():
        write_whole(path, text)
        print(f"{program}: wrote {path}")


def keep_changed(partial, path):
    """partial renamed to path, unless path holds the same bytes: then it is left alone, its time too, so that Make
    remakes nothing that depends on it."""
    if Path(path).is_file() and Path(path).read_bytes() == Path(partial).read_bytes():
        os.remove(partial)
    else:
        os.replace(partial, path)


def cell_file(folder, cell, suffix):
    """folder/<cell><suffix>, where folder may hold {cell} (a test fixture's views stay in a folder of its own)."""
    return Path(folder.format(cell=cell)) / f"{cell}{suffix}"

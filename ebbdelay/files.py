"""Outputs are written whole: to a temporary name beside the target, then renamed ("The design of ebbdelay", Errors)."""

import os
from pathlib import Path


def write_whole(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text)
    os.replace(partial, path)

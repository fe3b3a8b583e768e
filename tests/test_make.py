"""Make: every view is a file target, so a second make with nothing changed does nothing, and a changed stick
file remakes the views. Run in a copy of the project (its own build/), with this project's venv. The copy takes
this tree's built views where they exist, file times kept (make check's tests build them first, in
tests/test_cell_command.py), so the copy's first make remakes only what is out of date: a whole characterisation
takes about 8 minutes on 8 cores since ebd_pdly2_1, and the tree's own make views has run it from nothing."""

import os
import shutil
import subprocess
from pathlib import Path

from conftest import ROOT

VIEWS = {"gds", "reports", "cdl", "lef", "extracted", "lib", "verilog", "docs", "config", "cases"}  # make views' folders


def skip(folder, names):
    """shutil.copytree's ignore: no venv, git or caches; of build/, only the folders that make views writes."""
    skipped = {".venv", ".git", "__pycache__", ".pytest_cache"} & set(names)
    if Path(folder) == ROOT / "build":
        skipped |= set(names) - VIEWS
    return skipped


def make(copy, *args):
    # A make of its own, not a sub-make of the make that may run these tests.
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    return subprocess.run(["make", "--no-print-directory", f"VENV={ROOT / '.venv'}", *args], cwd=copy,
                          capture_output=True, text=True, env=env)


def test_second_make_does_nothing(tmp_path):
    copy = tmp_path / "ebbdelay"
    shutil.copytree(ROOT, copy, ignore=skip)  # copy2: file times kept, so the venv and the views are not remade
    first = make(copy, "views")
    assert first.returncode == 0, first.stderr
    again = make(copy, "-q", "views")
    assert again.returncode == 0, make(copy, "-n", "views").stdout  # 0: every target is up to date
    assert make(copy, "views").stdout.strip() == "make: Nothing to be done for 'views'."
    os.utime(copy / "cells" / "ebd_inv_1" / "sticks.toml")
    assert make(copy, "-q", "views").returncode == 1  # 1: something to remake
    assert "ebbdelay.compile" in make(copy, "-n", "views").stdout

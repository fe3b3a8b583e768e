import os
import re
import shutil
import subprocess
from pathlib import Path

from conftest import ROOT, own_make_env

VIEWS = {"gds", "reports", "cdl", "lef", "extracted", "lib", "verilog", "docs", "config", "cases", "kit",
         "datasheets"}  # make views' folders


def skip(folder, names):
    """shutil.copytree's ignore: no venv, git or caches; of build/, only the folders that make views writes, so that
    the copy's first make remakes only what is out of date in this tree."""
    skipped = {".venv", ".git", "__pycache__", ".pytest_cache"} & set(names)
    if Path(folder) == ROOT / "build":
        skipped |= set(names) - VIEWS
    return skipped


def make(copy, *args):
    return subprocess.run(["make", "--no-print-directory", f"VENV={ROOT / '.venv'}", *args], cwd=copy,
                          capture_output=True, text=True, env=own_make_env())


def test_second_make_does_nothing(tmp_path, library_views):
    copy = tmp_path / "ebbdelay"
    shutil.copytree(ROOT, copy, ignore=skip)  # copy2: file times kept, so the venv and the views are not remade
    first = make(copy, "views")
    assert first.returncode == 0, first.stderr
    again = make(copy, "-q", "views")
    assert again.returncode == 0, make(copy, "-n", "views").stdout  # 0: every target is up to date
    assert make(copy, "views").stdout.strip() == "make: Nothing to be done for 'views'."
    os.utime(copy / "cells" / "ebd_inv_1" / "sticks.toml")
    assert make(copy, "-q", "views").returncode == 1  # 1: something to remake
    assert "ebbdelay.views.gds" in make(copy, "-n", "views").stdout


def test_an_edit_of_one_cell_characterises_that_cell_alone(tmp_path, library_views):
    copy = tmp_path / "ebbdelay"
    shutil.copytree(ROOT, copy, ignore=skip)
    first = make(copy, "views")
    assert first.returncode == 0, first.stderr

    # ebd_inv_1's PMOS narrower in its sticks and in the committed schematic that extraction matches
    sticks, schematic = copy / "cells/ebd_inv_1/sticks.toml", copy / "cdl/ebd_inv_1.cdl"
    sticks.write_text(sticks.read_text().replace("wp = 2.0", "wp = 1.9"))
    schematic.write_text(schematic.read_text().replace("w='2u'", "w='1.9u'"))
    done = make(copy, "views")
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    assert re.findall(r"-m ebbdelay\.views\.gds (\S+)", done.stdout) == ["cells/ebd_inv_1"]
    assert re.findall(r"signoff extract \S+ (\S+)", done.stdout) == ["ebd_inv_1"]
    assert re.findall(r"-m ebbdelay\.char --cells (\S+)", done.stdout) == ["ebd_inv_1"]
    planned = re.findall(r"ebbdelay\.char: planned (.*), \d+ workers", done.stdout)
    assert planned == ["at most 128 transients (30 probes, 98 grid points) and 2 leakage runs: 1 logic cells at 2 corners"]
    assert "ebbdelay.char.assemble" in done.stdout

"""make cell with parameters outside the cell table: every view of the new cell under build/gen/NAME/, no file of the
library's build paths touched, and the library's own sign-off verdict unchanged on the checks that a stray file in
those paths would fail (rebuilt: an extra or changed view; liberty: a replaced Liberty; lef and lvs: a replaced LEF
or layout). The library's views are built first (make views, as make check builds them anyway), so that the verdict
compared is the library's. The cell stays in build/gen/ for the rest of the run: make check's sign-off that follows
judges the library with it there."""

import hashlib
import os
import shutil
import subprocess

from conftest import ROOT

NAME = "ebd_citest_1"
PARAMETERS = ["STAGES=1", "LENGTH=1.0", "SCHMITT=off", f"NAME={NAME}"]  # not a row of the cell table
LIBRARY_PATHS = ["build/gds", "build/cdl", "build/lef", "build/lib", "build/verilog", "build/extracted", "build/reports",
                 "build/docs", "build/config", "build/block/src"]
CHECKS = "rebuilt,liberty,lef,lvs"


def _snapshot():
    return {str(path.relative_to(ROOT)): hashlib.sha256(path.read_bytes()).hexdigest()
            for folder in LIBRARY_PATHS for path in sorted((ROOT / folder).rglob("*")) if path.is_file()}


def _verdict():
    """The verdict line, and each check's status, item count and failed items (sign-off prints the checks in the
    order they end), from sign-off on the library's configuration."""
    done = subprocess.run(["signoff", "run", "signoff/ebbdelay.toml", "--only", CHECKS, "--out", "build/signoff/cell-test",
                           "-j", str(len(os.sched_getaffinity(0)))], cwd=ROOT, capture_output=True, text=True)
    lines = done.stdout.splitlines()
    assert lines and lines[-1].startswith("SIGNOFF "), done.stdout + done.stderr
    checks = {}
    for line in lines[1:-1]:
        words = line.split()
        if words[:1] in (["PASS"], ["FAIL"], ["ERROR"], ["OPEN"], ["N/A"]):
            current = checks.setdefault(words[1], [line.split(",")[0]])  # without the seconds
        elif words[:1] in (["fail"], ["error"]):
            current.append(line.strip())
    assert set(checks) == set(CHECKS.split(",")), done.stdout
    return lines[-1], checks


def test_make_cell_outside_the_table_leaves_the_library_alone():
    # The library's views and the block's generated sources, all that the checks compared read.
    subprocess.run(["make", "views", "build/block/src/ebd_block.v", "build/block/src/library.tcl"], cwd=ROOT, check=True,
                   capture_output=True)
    shutil.rmtree(ROOT / "build" / "gen" / NAME, ignore_errors=True)
    before, verdict = _snapshot(), _verdict()
    done = subprocess.run(["make", "cell", *PARAMETERS], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    made = sorted(path.name for path in (ROOT / "build" / "gen" / NAME).iterdir())
    assert made == sorted(f"{NAME}{suffix}" for suffix in (".cdl", ".gds", ".lef", ".spice", ".txt", ".v",
                                                            "_ss_3p0V_125C.lib", "_tt_3p3V_25C.lib")), made
    assert _snapshot() == before
    assert _verdict() == verdict

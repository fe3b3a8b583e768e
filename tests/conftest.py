import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
# The benches import benches/spicebench.py, which stands beside them, as when sign-off runs them as scripts.
sys.path.insert(0, str(ROOT / "benches"))
CASES = ROOT / "tests" / "cases"
# the specification's rows and the project's own, by name
SPEC_ROWS = {row["name"]: row for name in ("ebbdelay.limits.toml", "ebbdelay.benches.toml")
             for row in tomllib.loads((ROOT / "signoff" / name).read_text())["spec"]}


def holds(row, value):
    """Whether value meets the row's min and max."""
    limit = SPEC_ROWS[row]
    return limit.get("min", float("-inf")) <= value <= limit.get("max", float("inf"))


@pytest.fixture(scope="session")
def kit_rules():
    """The kit's rule table. Without PDK_ROOT the tests that need it fail (never skip)."""
    from ebbdelay import rules
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must name the folder that holds ihp-sg13g2"
    return rules.load()


@pytest.fixture(scope="session")
def kit_layers():
    """The kit's layer properties (GDS numbers by layer name)."""
    from ebbdelay import layers
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must name the folder that holds ihp-sg13g2"
    return layers.load()


@pytest.fixture(scope="session")
def template(kit_rules):
    from ebbdelay import row
    return row.template(kit_rules)


@pytest.fixture(scope="session")
def compiler(kit_rules):
    from ebbdelay import compile
    return compile.Compiler(kit_rules)


def own_make_env():
    """The environment less what would make a make the sub-make of the make that may run these tests."""
    return {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}


@pytest.fixture(scope="session")
def library_views():
    """The library's views built in the tree: its one characterisation in the tests, which make check's sign-off
    then reuses."""
    done = subprocess.run(["make", "--no-print-directory", "views"], cwd=ROOT, capture_output=True, text=True,
                          env=own_make_env())
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]

import os
import re
import shutil
import subprocess
import time
from pathlib import Path

import pytest

from conftest import ROOT, own_make_env
from ebbdelay import resolve

NAME = "ebd_mydly_1"  # make cell's default cell, no row of the cell table
CHECKS = "lock,drc,abutment,lvs,pex,lef,original,logic,liberty,arcs,spec,goals"  # the README's second command
# lock is N/A where the copy stands apart from the locked specification's folder, as the test's copy does
VERDICT = re.compile(r"SIGNOFF PARTIAL ebbdelay-gen \(not signed off\): (11 passed; not applicable: goals|"
                     r"10 passed; not applicable: lock, goals); not run: routed, rebuilt, faults")


def _fresh(folder, names):
    # the tree as a clone has it: nothing built, no venv, no git
    return {"build", ".venv", ".git", "__pycache__", ".pytest_cache"} & set(names)


def _built(copy):
    return sorted(str(path.relative_to(copy / "build")) for path in (copy / "build").rglob("*") if path.is_file())


def _views(made):
    # what is left once sign-off's own logs are set aside
    return [path for path in made if Path(path).parts[0] != "signoff"]


def _run(copy, command):
    start = time.monotonic()
    done = subprocess.run(command, cwd=copy, capture_output=True, text=True, env=own_make_env())
    print(f"{' '.join(command[:3])}: {time.monotonic() - start:.0f} s")
    return done


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    """A copy of the tree with nothing built, where the README's two commands for a user's cell ran: (copy, what
    make cell built, the verdict's lines)."""
    copy = tmp_path_factory.mktemp("fresh") / "ebbdelay"
    shutil.copytree(ROOT, copy, ignore=_fresh, symlinks=True)
    jobs = str(len(os.sched_getaffinity(0)))
    done = _run(copy, ["make", "--no-print-directory", f"VENV={ROOT / '.venv'}", "cell", f"JOBS={jobs}"])
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    made = _built(copy)
    done = _run(copy, ["signoff", "run", "signoff/gen/ebbdelay.toml", "-D", f"cell={NAME}", "--only", CHECKS,
                       "-j", jobs])
    return copy, made, done.stdout.splitlines()


def test_make_cell_builds_the_cell_and_the_library_layouts_alone(fresh):
    copy, made, _ = fresh
    library, fixtures = ([m.name for m in found] for found in resolve.find(ROOT))
    expected = ([f"gds/{cell}.gds" for cell in library] + [f"reports/{cell}.txt" for cell in library]
                + [f"cases/{cell}/{cell}.{suffix}" for cell in fixtures for suffix in ("gds", "txt")]
                + [f"gen/{NAME}/{NAME}{suffix}" for suffix in (".cdl", ".gds", ".lef", ".md", ".pdf", ".spice", ".txt",
                                                             ".v", "_ss_3p0V_125C.lib", "_tt_3p3V_25C.lib")]
                + [f"kit/sg13g2_dlygate4sd{k}_1.spice" for k in (1, 2, 3)])
    assert _views(made) == sorted(expected)
    logs = {Path(path).parts[1] for path in made if Path(path).parts[0] == "signoff"}
    assert logs == {f"ebbdelay-gen.extract.{NAME}", "sg13g2-delays.extract"}, logs  # the extractions'


def test_make_cell_writes_the_cell_s_page(fresh):
    copy, _, _ = fresh
    from ebbdelay.datasheet import sheet
    assert sheet.pages(copy / "build" / "gen" / NAME / f"{NAME}.pdf") == 1
    text = (copy / "build" / "gen" / NAME / f"{NAME}.md").read_text()
    assert text.startswith(f"# {NAME}\n") and f"`build/gen/{NAME}/{NAME}.spice`" in text and ".ebd_" not in text
    assert re.search(r"^\| sg13g2_dlygate4sd[123]_1 \| tt, 1\.2 V, 25 C \|", text, re.M)
    up_to_date = subprocess.run(["make", "-q", f"VENV={ROOT / '.venv'}", "layouts"], cwd=copy, env=own_make_env())
    assert up_to_date.returncode == 0  # what it built of the library is make layouts' own


def test_a_users_cell_is_judged_from_a_fresh_clone(fresh):
    copy, made, lines = fresh
    assert lines and VERDICT.fullmatch(lines[-1]), "\n".join(lines[-40:])
    lock = next(line for line in lines if line.split()[1:2] == ["lock"])
    assert lock.startswith("PASS ") or (lock.startswith("N/A ") and "nothing was compared" in lock), lock
    failed = [line for line in lines if line.lstrip().startswith(("fail ", "error "))]
    assert all(re.search(r"\[open: [^]]+\]$", line) for line in failed), failed
    assert sorted({Path(path).parts[0] for path in _built(copy)}) == ["cases", "gds", "gen", "kit", "reports", "signoff"]

    # make check's sign-off of the library follows with the cell in build/gen/ (design review T4)
    shutil.rmtree(ROOT / "build" / "gen" / NAME, ignore_errors=True)
    shutil.copytree(copy / "build" / "gen" / NAME, ROOT / "build" / "gen" / NAME)

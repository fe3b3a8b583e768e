import os
import re
import subprocess
import sys

import pytest

from conftest import ROOT

ROW = re.compile(r"todo:miss:\S+")


def miss_rows(text):
    """The todo:miss: rows of a pending list, each key once."""
    keys = [line.split()[0] for line in text.splitlines() if line.startswith("todo:miss:")]
    if twice := sorted({key for key in keys if keys.count(key) > 1}):
        raise ValueError(f"the pending list names {twice[0]} twice")
    return set(keys)


def unmatched(xfails, rows):
    """What breaks the rule that every strict xfail names exactly one todo:miss: row, and every such row is named by
    exactly one strict xfail. xfails: [(test id, strict, reason)]."""
    found, named = [], {}
    for test, strict, reason in xfails:
        keys = [key.rstrip(":,.;") for key in ROW.findall(reason)]
        if not strict:
            found.append(f"{test}: an xfail that is not strict")
        if len(keys) != 1:
            found.append(f"{test}: names {len(keys)} todo:miss: rows, not one")
        for key in keys:
            named.setdefault(key, []).append(test)
            if key not in rows:
                found.append(f"{test}: names {key}, which the pending list lacks")
    for key in sorted(rows):
        if len(named.get(key, [])) != 1:
            found.append(f"{key}: named by {len(named.get(key, []))} strict xfails, not one")
    return found


def collected_xfails(tmp_path):
    out = tmp_path / "xfails.tsv"
    env = dict(os.environ, XFAILS_OUT=str(out), PYTHONPATH=os.pathsep.join([str(ROOT / "tests"), str(ROOT)]))
    done = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q", "-p", "xfails", "tests"], cwd=ROOT,
                          env=env, capture_output=True, text=True)
    assert done.returncode == 0 and out.is_file(), done.stdout[-2000:] + done.stderr[-2000:]
    rows = [line.split("\t") for line in out.read_text().splitlines()]
    assert all(len(row) == 3 for row in rows), rows
    return [(test, strict == "True", reason) for test, strict, reason in rows]


def test_every_listed_miss_is_one_strict_xfail_and_one_pending_row(tmp_path):
    xfails = collected_xfails(tmp_path)
    assert xfails
    assert unmatched(xfails, miss_rows((ROOT / "signoff" / "pending").read_text())) == []


ROWS = {"todo:miss:a", "todo:miss:b"}


@pytest.mark.parametrize("xfails, says", [
    ([("t1", True, "todo:miss:a: x"), ("t2", True, "todo:miss:b")], None),
    ([("t1", True, "todo:miss:a: x")], "todo:miss:b: named by 0 strict xfails"),
    ([("t1", True, "todo:miss:a"), ("t2", True, "todo:miss:a"), ("t3", True, "todo:miss:b")],
     "todo:miss:a: named by 2 strict xfails"),
    ([("t1", False, "todo:miss:a"), ("t2", True, "todo:miss:b")], "t1: an xfail that is not strict"),
    ([("t1", True, "todo:miss:a and todo:miss:b")], "t1: names 2 todo:miss: rows"),
    ([("t1", True, "a listed miss"), ("t2", True, "todo:miss:a"), ("t3", True, "todo:miss:b")], "t1: names 0"),
    ([("t1", True, "todo:miss:a"), ("t2", True, "todo:miss:b"), ("t3", True, "todo:miss:c")],
     "t3: names todo:miss:c, which the pending list lacks"),
])
def test_a_miss_without_its_row_or_a_row_without_its_miss_is_found(xfails, says):
    found = unmatched(xfails, ROWS)
    assert (found == []) if says is None else any(says in line for line in found), found


def test_a_row_listed_twice_is_refused():
    with pytest.raises(ValueError, match="names todo:miss:a twice"):
        miss_rows("todo:miss:a   one\ntodo:miss:a   two\n")

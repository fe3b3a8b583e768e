import bisect
import shutil
import subprocess

import pytest

from conftest import ROOT
from ebbdelay.block import hold
from ebbdelay.char import liberty

CASE = ROOT / "tests" / "cases" / "hold"
LIBERTIES = {"tt": ROOT / "lib" / "ebbdelay_tt_3p3V_25C.lib", "ss": ROOT / "lib" / "ebbdelay_ss_3p0V_125C.lib"}
SLEW_NS = 0.2
MARGIN = 0.95  # OpenROAD takes a smaller buffer whose delay per area comes within this share of the best


def _linear(index, x):
    at = min(max(bisect.bisect_left(index, x), 1), len(index) - 1)
    return at - 1, at, (x - index[at - 1]) / (index[at] - index[at - 1])


def _read(group, slew, load):
    # straight lines past the table's edges, as OpenSTA reads a point outside it
    index_1, index_2, rows = liberty.table(group, "table")
    i0, i1, u = _linear(index_1, slew)
    j0, j1, v = _linear(index_2, load)
    near, far = ([row[j0] + (row[j1] - row[j0]) * v for row in (rows[i0], rows[i1])])
    return near + (far - near) * u


def self_delay(corner, cell, slew=SLEW_NS):
    """(the lesser of the rise and fall delays driving the cell's own input capacitance (ns), area (um2)) from the
    committed Liberty: the figure hold repair ranks buffers by."""
    group = liberty.read_cell(LIBERTIES[corner], cell)
    load = float(group.one("pin", "A").attributes["capacitance"])
    arc = group.one("pin", "X").one("timing")
    return min(_read(arc.one(kind), slew, load) for kind in ("cell_rise", "cell_fall")), float(group.attributes["area"])


def test_table_read_past_its_edge_is_a_straight_line():
    group = liberty.parse('library (l) { cell_rise (t) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.03"); '
                          'values ("1, 2", "3, 5"); } }', "t.lib").one("cell_rise")
    assert _read(group, 0.15, 0.015) == pytest.approx(2.375, abs=1e-12)
    # 0.005 pF: a quarter of a step below index_2, along each row: 1 - 0.25 and 3 - 0.5, then half way
    assert _read(group, 0.15, 0.005) == pytest.approx((0.75 + 2.5) / 2, abs=1e-12)


@pytest.mark.parametrize("corner", LIBERTIES)
def test_hold_cell_beats_the_buffer_on_self_delay_per_area_at_every_slew(corner):
    # tt at 0.2 ns: ebd_hold_1 0.283 ns on 14.52 um2, 19.5 ps/um2; ebd_buf_1 0.170 ns on 12.10 um2, 14.0 ps/um2
    index_1 = liberty.table(liberty.read_cell(LIBERTIES[corner], "ebd_buf_1").one("pin", "X").one("timing")
                            .one("cell_rise"), "index")[0]
    for slew in index_1:
        (hold_ns, hold_area), (buf_ns, buf_area) = (self_delay(corner, c, slew) for c in ("ebd_hold_1", "ebd_buf_1"))
        assert hold_ns / hold_area * MARGIN > buf_ns / buf_area, (corner, slew)


def test_self_delay_per_area_by_hand_at_tt():
    (hold_ns, hold_area), (buf_ns, buf_area) = self_delay("tt", "ebd_hold_1"), self_delay("tt", "ebd_buf_1")
    assert (hold_area, buf_area) == (pytest.approx(14.5152), pytest.approx(12.096))
    assert hold_ns == pytest.approx(0.283, abs=0.001) and buf_ns == pytest.approx(0.170, abs=0.001)
    assert hold_ns / hold_area / (buf_ns / buf_area) == pytest.approx(1.39, abs=0.01)


@pytest.fixture(scope="module")
def repaired(tmp_path_factory):
    """The flow on the committed settings, LEF and tt Liberty: (report, placed core's database, repaired database)."""
    out = tmp_path_factory.mktemp("hold")
    return hold.run(ROOT / "block" / "settings", ROOT / "lef", LIBERTIES["tt"], CASE, out)


def test_hold_repair_inserts_the_hold_cell_alone_and_closes_both_violations(repaired):
    report, placed_db, db = repaired
    before, after = hold.read_report(report)
    placed, _ = hold.instances(placed_db)
    assert {master for master, *_ in placed.values()} == {"ebd_inv_1"}
    assert before == {"y": pytest.approx(-1.36, abs=0.05), "z": pytest.approx(-0.66, abs=0.05)}
    found, ports = hold.instances(db)
    paths = hold.check(placed, found, ports, after, self_delay("tt", "ebd_hold_1")[0])
    assert {found[name][0] for names in paths.values() for name in names} == {"ebd_hold_1"}
    assert len(paths["y"]) > len(paths["z"]) > 0
    assert sum(map(len, paths.values())) == len(found) - len(placed)


PLANT = """import sys
import odb
db = odb.dbDatabase.create()
odb.read_db(db, sys.argv[1])
block = db.getChip().getBlock()
odb.dbInst.create(block, db.findMaster("ebd_buf_1"), "planted")
odb.write_db(db, sys.argv[1])
"""


def test_the_master_check_fails_on_a_database_that_holds_another_master(repaired, tmp_path):
    report, placed_db, db = repaired
    copy = tmp_path / "planted.odb"
    shutil.copy(db, copy)
    (tmp_path / "plant.py").write_text(PLANT)
    subprocess.run(["openroad", "-python", "-exit", str(tmp_path / "plant.py"), str(copy)], check=True,
                   capture_output=True)
    _, after = hold.read_report(report)
    placed, _ = hold.instances(placed_db)
    found, ports = hold.instances(copy)
    with pytest.raises(hold.HoldError, match=r"inserted planted \(ebd_buf_1\), not only ebd_hold_1"):
        hold.check(placed, found, ports, after, 1.0)


# ---- the check on hand-made lists --------------------------------------------------------------------------------

PLACED = {"u1": "ebd_inv_1", "u2": "ebd_inv_1"}
PORTS = {"a": ("a", "input"), "b": ("b", "input"), "y": ("y", "output"), "z": ("z", "output")}


def found_with(master="ebd_hold_1"):
    return {"u1": ("ebd_inv_1", {"A": "a"}, {"Y": "n1"}), "h1": (master, {"A": "n1"}, {"X": "y"}),
            "u2": ("ebd_inv_1", {"A": "b"}, {"Y": "n2"}), "h2": ("ebd_hold_1", {"A": "n2"}, {"X": "n3"}),
            "h3": ("ebd_hold_1", {"A": "n3"}, {"X": "z"})}


def test_check_counts_each_path_s_inserted_cells():
    assert hold.check(PLACED, found_with(), PORTS, {"y": 0.1, "z": 0.1}, 0.3) == {"y": ["h1"], "z": ["h3", "h2"]}


@pytest.mark.parametrize("after, says", [
    ({"y": -0.0001, "z": 0.1}, "port y: hold slack -0.0001 ns after the repair"),
    ({"y": 0.1, "z": -0.0001}, "port z: hold slack -0.0001 ns"),
    ({"y": 0.3, "z": 0.1}, "port y: .* over-fixed by ebd_hold_1's delay"),
    ({"y": 0.1, "z": 0.3001}, "port z: .* over-fixed"),
])
def test_a_slack_just_past_either_end_fails_on_either_port(after, says):
    with pytest.raises(hold.HoldError, match=says):
        hold.check(PLACED, found_with(), PORTS, after, 0.3)
    assert hold.check(PLACED, found_with(), PORTS, {"y": 0.0, "z": 0.2999}, 0.3)


def test_another_master_a_removed_instance_or_no_insertion_fails():
    with pytest.raises(hold.HoldError, match=r"inserted h1 \(ebd_buf_1\), not only ebd_hold_1"):
        hold.check(PLACED, found_with("ebd_buf_1"), PORTS, {"y": 0.1, "z": 0.1}, 0.3)
    with pytest.raises(hold.HoldError, match="removed u3"):
        hold.check(PLACED | {"u3": "ebd_inv_1"}, found_with(), PORTS, {"y": 0.1}, 0.3)
    bare = {"u1": ("ebd_inv_1", {"A": "a"}, {"Y": "y"}), "u2": ("ebd_inv_1", {"A": "b"}, {"Y": "z"})}
    with pytest.raises(hold.HoldError, match="inserted no ebd_hold_1"):
        hold.check(PLACED, bare, PORTS, {"y": 0.1, "z": 0.1}, 0.3)


def test_a_path_that_never_reaches_an_input_port_fails():
    loop = found_with() | {"h1": ("ebd_hold_1", {"A": "y"}, {"X": "y"})}
    with pytest.raises(hold.HoldError, match="port y: net y has no driver on a path from an input port"):
        hold.check(PLACED, loop, PORTS, {"y": 0.1, "z": 0.1}, 0.3)


def test_a_walk_stops_at_an_input_port_never_at_another_output():
    # z's path runs through net y, an output port's net: the walk must go on to input port b
    through = found_with() | {"u2": ("ebd_inv_1", {"A": "y"}, {"Y": "n2"})}
    assert hold.check(PLACED, through, PORTS, {"y": 0.1, "z": 0.1}, 0.3) == {"y": ["h1"], "z": ["h3", "h2", "h1"]}


@pytest.mark.parametrize("text, says", [
    ("", "no 'before' line"),
    ("before y -1\n", "no 'after' line"),
    ("before y -1\nafter y x\n", "slack 'x' is not a number"),
    ("before y -1\nafter y 0.1\nplaced u1 ebd_inv_1\n", "not 'before|after PORT SLACK'"),
    ("before y -1\nafter z 0.1\n", "the ports before"),
    ("before y -1\nbefore y -1\nafter y 0\n", "before y twice"),
])
def test_a_garbled_report_fails(tmp_path, text, says):
    (tmp_path / "hold.txt").write_text(text)
    with pytest.raises(hold.HoldError, match=says):
        hold.read_report(tmp_path / "hold.txt")


def test_a_missing_report_or_database_fails(tmp_path):
    with pytest.raises(hold.HoldError, match="can't be read"):
        hold.read_report(tmp_path / "hold.txt")
    with pytest.raises(hold.HoldError, match="no such database"):
        hold.instances(tmp_path / "hold.odb")


@pytest.mark.parametrize("text, says", [
    ("inst u1 ebd_inv_1 A=a\nport a a input\n", "can't read 'inst u1 ebd_inv_1 A=a'"),
    ("inst u1 ebd_inv_1 in:A=a out:Y=y\nport a a\n", "can't read 'port a a'"),
    ("inst u1 ebd_inv_1 in:A=a out:Y=y\n", "1 instances and 0 ports"),
])
def test_a_garbled_instance_list_fails(text, says):
    with pytest.raises(hold.HoldError, match=says):
        hold.parse_instances(text, "db")

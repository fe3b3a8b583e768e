import pytest

from conftest import CASES, ROOT
from ebbdelay.char import CharError, compare, liberty

OLD = CASES / "char" / "compare.lib"  # t_buf_1, one arc, 3 x 3 tables with every value its own


def _lib(old="", new=""):
    text = OLD.read_text()
    assert old in text
    return liberty.parse(text.replace(old, new, 1), "new.lib")


def _point(table, new, old):
    return compare.Point("t_buf_1", "A-X", table, 0.2, 10, new, old)


def test_points_are_the_grid_corners_and_the_specify_point():
    found = compare.points(_lib(), _lib(), 0.2, 10)
    assert len(found) == 6 * 5 and all(p.within and p.new == p.old for p in found)
    rise = [(p.group, p.slew_ns, p.load_ff, p.old) for p in found if p.table == "cell_rise"]
    assert rise == [("A-X", 0.04, 5, 0.101), ("A-X", 0.04, 100, 0.103), ("A-X", 3.2, 5, 0.121),
                    ("A-X", 3.2, 100, 0.123), ("A-X", 0.2, 10, 0.112)]


def test_a_changed_value_shows_at_its_point():
    (moved,) = [p for p in compare.points(_lib("0.123", "0.1262"), _lib(), 0.2, 30) if p.new != p.old]
    assert (moved.table, moved.slew_ns, moved.load_ff, moved.within) == ("cell_rise", 3.2, 100, False)
    assert moved.off_ps == pytest.approx(3.2)


@pytest.mark.parametrize("old, new, within", [
    (0.3, 0.3031, False),    # 3.1 ps and 1.03 %
    (0.3, 0.2969, False),
    (0.1, 0.0979, False),    # 2.1 ps and 2.1 %
    (0.3, 0.3021, True),     # 2.1 ps, 0.7 %
    (0.1, 0.10101, True),    # 1.01 ps, 1.01 %
    (0.1, 0.09899, True),
])
def test_a_delay_lies_outside_only_past_both_bounds(old, new, within):
    assert _point("cell_rise", new, old).within is within
    assert _point("fall_transition", new, old).within is within


@pytest.mark.parametrize("old, new, within", [
    (1.0, 1.0201, False), (1.0, 0.9799, False), (0.001, 0.00103, False), (1.0, 1.0199, True), (1.0, 0.9801, True),
])
def test_an_energy_lies_outside_past_2_pct(old, new, within):
    assert _point("rise_power", new, old).within is within


def test_an_energy_of_zero_on_both_sides_lies_inside():
    assert _point("fall_power", 0.0, 0.0).within


def test_worst_picks_the_same_point_in_either_order():
    # by the nearer bound: 4 ps and 4 % is 2 x, 15 ps and 1.5 % is 1.5 x, 2.5 ps and 25 % is 1.25 x
    found = [_point("cell_fall", 1.015, 1.0), _point("cell_rise", 0.104, 0.1), _point("rise_transition", 0.0125, 0.01),
             _point("rise_power", 1.015, 1.0), _point("fall_power", 0.982, 1.0)]
    for order in (found, found[::-1]):
        assert compare.worst(order, False) is found[1] and compare.worst(order, True) is found[4]
    with pytest.raises(CharError, match="no energy point"):
        compare.worst(found[:3], True)


@pytest.mark.parametrize("old, new, says", [
    ('index_2 ("0.005, 0.01, 0.1")', 'index_2 ("0.006, 0.01, 0.1")', "t_buf_1 A-X cell_rise: the indexes differ"),
    ("cell (t_buf_1)", "cell (t_buf_2)", r"the cells differ: \['t_buf_1', 't_buf_2'\]"),
    ('related_pin : "A";', 'related_pin : "B";', "t_buf_1's tables differ"),
    ('"0.121, 0.122, 0.123" \\', "", "t_buf_1 A-X cell_rise: 2 rows for 3 slews"),
    ("fall_power (", "leakage_power (", "t_buf_1 A-X: 0 fall_power groups"),
])
def test_unequal_or_garbled_tables_are_refused(old, new, says):
    with pytest.raises(CharError, match=rf"^new\.lib[:,] {says}"):
        compare.points(_lib(old, new), _lib(), 0.2, 10, "new.lib")


def test_main_refuses_a_built_liberty_it_cannot_read(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    (tmp_path / "ebbdelay_tt_3p3V_25C.lib").write_text(OLD.read_text().replace("area : 7.2;", "area : 7.2"))
    document = tmp_path / "design.md"
    assert compare.main(["--reference", "HEAD", "--built", str(tmp_path), "--document", str(document)]) == 1
    assert f"{tmp_path / 'ebbdelay_tt_3p3V_25C.lib'}: expected ';'" in capsys.readouterr().err
    assert not document.exists()


# The committed Liberty against the tables of the fixed 5 ps step (tests/cases/char/fixed_step: the groups that its
# header names were written again at 5 ps, the others are the library's Liberty at e6d8641 on the same netlists).
# Each listed miss is a strict xfail of its own and a todo:miss: row.
FIXED_STEP = CASES / "char" / "fixed_step"
MISSES = {
    "char_step_tt_pdly2_00_fall_transition_0.04ns_0.5fF": ("tt", "A-X when !D0&!D1", "fall_transition", 0.04, 0.5),
    "char_step_ss_pdly2_00_fall_transition_0.04ns_0.5fF": ("ss", "A-X when !D0&!D1", "fall_transition", 0.04, 0.5),
    "char_step_ss_pdly2_00_fall_transition_0.04ns_100fF": ("ss", "A-X when !D0&!D1", "fall_transition", 0.04, 100),
    "char_step_ss_pdly2_00_fall_transition_3.2ns_0.5fF": ("ss", "A-X when !D0&!D1", "fall_transition", 3.2, 0.5),
    "char_step_ss_pdly2_00_fall_transition_3.2ns_100fF": ("ss", "A-X when !D0&!D1", "fall_transition", 3.2, 100),
    "char_step_ss_pdly2_00_fall_transition_0.2ns_7.07fF": ("ss", "A-X when !D0&!D1", "fall_transition", 0.2, 7.07),
}
LIBRARIES = {"tt": "ebbdelay_tt_3p3V_25C.lib", "ss": "ebbdelay_ss_3p0V_125C.lib"}


def _committed_points(corner):
    name = LIBRARIES[corner]
    return compare.points(liberty.read(ROOT / "lib" / name), liberty.read(FIXED_STEP / name), 0.2, 10, name)


def _listed(corner, point):
    return point.cell == "ebd_pdly2_1" and (corner, point.group, point.table, point.slew_ns, point.load_ff) in \
        MISSES.values()


@pytest.mark.parametrize("corner", sorted(LIBRARIES))
def test_committed_liberty_lies_within_the_bounds_of_the_fixed_step(corner):
    outside = [p.name for p in _committed_points(corner) if not p.within and not _listed(corner, p)]
    assert not outside, outside


@pytest.mark.parametrize("case", [
    pytest.param(case, marks=pytest.mark.xfail(strict=True, reason=f"todo:miss:{case}: ebd_pdly2_1 code 00's falling X "
                                                                   f"starts from its operating point"))
    for case in sorted(MISSES)])
def test_listed_miss_of_the_fixed_step(case):
    corner, group, table, slew, load = MISSES[case]
    (point,) = [p for p in _committed_points(corner)
                if p.cell == "ebd_pdly2_1" and (p.group, p.table, p.slew_ns, p.load_ff) == (group, table, slew, load)]
    assert point.within, point.name

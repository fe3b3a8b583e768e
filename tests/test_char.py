import re
import types
from pathlib import Path

import pytest

from conftest import CASES, ROOT
from ebbdelay import cells, resolve
from ebbdelay.char import CharError, POINTS, arcs, deck, liberty, run, settings
from ebbdelay.char.__main__ import Cell, netlist_of, pin_capacitance
from ebbdelay.char.arcs import planned
from ebbdelay.views import verilog

INV = ROOT / "cells" / "ebd_inv_1"
PDLY = CASES / "char" / "case_pdly2"  # the ports and function of ebd_pdly2_1: X = A, code pins D0 D1
SETTINGS = ROOT / "char" / "ebbdelay.char.toml"
LIMITS = ROOT / "signoff" / "ebbdelay.limits.toml"
HEADER = ROOT / "char" / "header.lib"
TT_LIB = ROOT / "lib" / "ebbdelay_tt_3p3V_25C.lib"


def manifest(name, inputs, functions):
    return cells.Manifest(name, Path("tests/cases/char"), f"{name} (test)", "library", "CORE", "test", tuple(inputs),
                          tuple(functions), dict(functions))


@pytest.fixture(scope="module")
def s():
    return settings.load(SETTINGS, LIMITS)


def _settings_with(tmp_path, old, new):
    text = SETTINGS.read_text()
    assert old in text
    path = tmp_path / "ebbdelay.char.toml"
    path.write_text(text.replace(old, new))
    return path


# ---- Settings and the header template: a garbled index list or template fails -----------------------------------

def test_settings_read_the_specification_corners(s):
    assert [(c.name, c.section, c.vdd, c.temp) for c in s.corners] == [("tt", "mos_tt", 3.3, 25), ("ss", "mos_ss", 3.0, 125)]
    assert [c.library for c in s.corners] == ["ebbdelay_tt_3p3V_25C", "ebbdelay_ss_3p0V_125C"]
    assert (s.step_fraction, s.step_floor_ps, s.step_ceiling_ps) == (0.1, 1, 50)
    assert s.settle_factor == 2.5 and s.slew_share == pytest.approx(0.6)


def test_makefile_names_the_libraries_the_characteriser_writes(s):
    makefile = (ROOT / "Makefile").read_text()
    names = re.search(r"^LIBS := (.*)$", makefile, re.M)[1].split()
    assert names == [f"build/lib/{c.library}.lib" for c in s.corners]
    assert re.search(r"^CORNERS := (.*)$", makefile, re.M)[1].split() == [c.name for c in s.corners]


@pytest.mark.parametrize("old, new, says", [
    ("slews_ns = [0.04, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2]", "slews_ns = [0.04, 0.1, 0.2, 0.4, 0.8, 1.6]", "must hold 7"),
    ("slews_ns = [0.04, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2]", "slews_ns = [0.04, 0.2, 0.1, 0.4, 0.8, 1.6, 3.2]", "must increase"),
    ("slews_ns = [0.04, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2]", "slews_ns = [0, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2]", "must increase"),
    ("slews_ns = [0.04, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2]", "slews_ns = [0.04, 0.1, 0.2, 0.4, 0.8, 1.6, \"x\"]",
     "a list of finite numbers"),
    ("ladder_ff = [0.5, 1, 1.5, 2, 3, 4, 5, 6, 8, 10, 12, 15, 20]", "ladder_ff = [0.5, 1, 150]", "must end below"),
    ("ladder_ff = [0.5, 1, 1.5, 2, 3, 4, 5, 6, 8, 10, 12, 15, 20]", "ladder_ff = [1, 0.5]", "must increase"),
    ("slew_high_pct = 80", "slew_high_pct = 40", "thresholds must lie"),
    ("specify_slew_ns = 0.2", "specify_slew_ns = 0.3", "must be one of slews_ns"),
    ("specify_corner = \"tt\"", "specify_corner = \"ff\"", "names no corner"),
    ("step_fraction = 0.1", "step_fraction = 0.26", "key 'step_fraction' must be at most 0.25"),
    ("step_fraction = 0.1", "step_fraction = 0", "key 'step_fraction' must be above 0"),
    ("step_floor_ps = 1", "step_floor_ps = 0.09", "key 'step_floor_ps' must be at least 0.1 ps"),
    ("step_ceiling_ps = 50", "step_ceiling_ps = 0.9", r"key 'step_ceiling_ps' must be at least step_floor_ps \(1\)"),
    ("step_ceiling_ps = 50", "step_ceiling_ps = 100.5", "key 'step_ceiling_ps' must be at most 100 ps"),
    ("settled_pct = 2", "settled_pct = 20", "must be below slew_low_pct"),
    ("library = \"ebbdelay\"", "library = \"ebbdelay\"\nslews = 3", "key 'slews' is unknown"),
    ("max_load_ff = 100", "max_load_ff = [100", "garbled TOML"),
    ("step_fraction = 0.1", "step_fraction = nan", "key 'step_fraction' must be a finite number, not nan"),
    ("max_load_ff = 100", "max_load_ff = inf", "key 'max_load_ff' must be a finite number, not inf"),
    ('models = "ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib"', 'models = "nokit/models/cornerMOShv.lib"',
     "key 'models' names nokit/models/cornerMOShv.lib, and there is no file .*nokit/models/cornerMOShv.lib"),
    ('osdi = "ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi"', 'osdi = "ihp-sg13g2/libs.tech/ngspice/osdi"',
     "key 'osdi' names ihp-sg13g2/libs.tech/ngspice/osdi, and there is no file"),
])
def test_garbled_settings_fail(tmp_path, old, new, says):
    with pytest.raises(CharError, match=says):
        settings.load(_settings_with(tmp_path, old, new), LIMITS)


@pytest.mark.parametrize("old, new, key, value", [
    ("step_fraction = 0.1", "step_fraction = 0.25", "step_fraction", 0.25),
    ("step_floor_ps = 1", "step_floor_ps = 0.1", "step_floor_ps", 0.1),
    ("step_ceiling_ps = 50", "step_ceiling_ps = 1", "step_ceiling_ps", 1),
    ("step_ceiling_ps = 50", "step_ceiling_ps = 100", "step_ceiling_ps", 100),
])
def test_step_settings_at_their_limits_pass(tmp_path, old, new, key, value):
    assert getattr(settings.load(_settings_with(tmp_path, old, new), LIMITS), key) == value


def test_missing_settings_fail(tmp_path):
    with pytest.raises(CharError, match="can't be read"):
        settings.load(tmp_path / "none.toml", LIMITS)


def test_settings_without_pdk_root_fail(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(CharError, match="PDK_ROOT is not set"):
        settings.load(SETTINGS, LIMITS)


def _header_with(tmp_path, old, new):
    text = HEADER.read_text()
    assert old in text
    path = tmp_path / "header.lib"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, says", [
    ("$cells", "", r"has no \$cells"),
    ("nom_voltage : $vdd;", "nom_voltage : $volts;", r"\$volts is no field"),
    ("default_operating_conditions : $library;", "default_operating_conditions : $library; }", "closes nothing"),
    ("  operating_conditions ($library) {", "  operating_conditions ($library) { {", "left open"),
    ("nom_voltage : $vdd;", "nom_voltage : $ vdd;", "names nothing"),
])
def test_garbled_header_template_fails(tmp_path, old, new, says):
    with pytest.raises(CharError, match=says):
        liberty.header_template(_header_with(tmp_path, old, new))


def test_missing_header_template_fails(tmp_path):
    with pytest.raises(CharError, match="can't be read"):
        liberty.header_template(tmp_path / "header.lib")


# ---- Arcs -------------------------------------------------------------------------------------------------------

def test_inverter_has_one_negative_arc():
    (arc,) = arcs.arcs(cells.load(INV))
    assert (arc.input, arc.output, arc.sense, arc.states) == ("A", "Y", "negative_unate", ((),))


def test_nand_arcs_hold_the_other_input_high():
    found = arcs.arcs(manifest("t_nand2", ["A", "B"], {"Y": "!(A & B)"}))
    assert [(a.input, a.sense, a.states) for a in found] == [("A", "negative_unate", ((("B", 1),),)),
                                                             ("B", "negative_unate", ((("A", 1),),))]


def test_a_code_pin_gives_every_code_as_a_side_state():
    (arc, ) = [a for a in arcs.arcs(manifest("t_dly", ["A", "D0"], {"X": "A"})) if a.input == "A"]
    assert arc.sense == "positive_unate" and arc.states == ((("D0", 0),), (("D0", 1),))


def test_a_non_unate_arc_is_refused():
    with pytest.raises(CharError, match="non-unate"):
        arcs.arcs(manifest("t_xor2", ["A", "B"], {"Y": "A ^ B"}))


def test_when_text():
    assert arcs.when((("A", 1), ("B", 0))) == "A&!B" and arcs.when(()) == ""


# ---- The picks: unequal values in both orders -------------------------------------------------------------------

@pytest.mark.parametrize("order", [0, 1])
def test_default_is_the_greatest_point_by_point(order):
    # State 00 is the greater at (0, 0), state 11 at (1, 1); equal at (0, 1); each greater on one side of (1, 0).
    s00, s11 = [[0.5, 0.3], [0.2, 0.4]], [[0.4, 0.3], [0.25, 0.9]]
    assert arcs.greatest([s11, s00] if order else [s00, s11]) == [[0.5, 0.3], [0.25, 0.9]]


def test_default_of_tables_of_other_shapes_fails():
    with pytest.raises(CharError, match="other shapes"):
        arcs.greatest([[[1, 2]], [[1, 2, 3]]])


def test_conditions_in_liberty_and_sdf_form():
    state = (("D0", 0), ("D1", 1))
    assert arcs.when(state) == "!D0&D1" and arcs.sdf_cond(state) == "D0 == 1'b0 && D1 == 1'b1"
    assert arcs.sdf_cond((("D0", 1),)) == "D0 == 1'b1"


@pytest.mark.parametrize("settles", [[0.3, 0.1], [0.1, 0.3]])
def test_window_takes_the_larger_edge(settles):
    assert arcs.window(settles, 4, 1) == pytest.approx(1.2)


def test_window_has_a_floor_and_refuses_nan():
    assert arcs.window([-0.2, 0.1], 4, 1) == 1
    with pytest.raises(CharError, match="not all numbers"):
        arcs.window([0.1, float("nan")], 4, 1)


@pytest.mark.parametrize("edges", [(200, 300), (300, 200)])
def test_step_is_a_fraction_of_the_shorter_edge(s, edges):
    assert arcs.step(s, *edges) == pytest.approx(20)


def test_step_is_held_between_the_floor_and_the_ceiling(s):
    assert arcs.step(s, 40) == pytest.approx(4) and arcs.step(s, 9, 3200) == 1 and arcs.step(s, 11) == pytest.approx(1.1)
    assert arcs.step(s, 3200, 1045) == 50 and arcs.step(s, 501) == 50
    assert arcs.step(s, 499) == pytest.approx(49.9)


@pytest.mark.parametrize("edges", [(0, 100), (100, float("nan")), (-40,), (100, float("inf")), ()])
def test_step_refuses_an_edge_that_is_no_number_above_zero(s, edges):
    with pytest.raises(CharError, match="not all numbers above zero"):
        arcs.step(s, *edges)


@pytest.mark.parametrize("points", [[(1, 10), (2, 30), (4, 34)], [(4, 34), (1, 10), (2, 30)]])
def test_interpolate_inside_at_and_past_the_ends(points):
    assert arcs.interpolate(points, 1.5) == pytest.approx(20) and arcs.interpolate(points, 3) == pytest.approx(32)
    assert arcs.interpolate(points, 1) == 10 and arcs.interpolate(points, 4) == 34
    assert arcs.interpolate(points, 0.5) == 10 and arcs.interpolate(points, 100) == 34


@pytest.mark.parametrize("points", [[], [(1, 10), (2, float("nan"))], [(float("nan"), 10)]])
def test_interpolate_refuses_garbled_points(points):
    with pytest.raises(CharError, match="can't interpolate"):
        arcs.interpolate(points, 1)


def test_loads_run_from_the_least_to_the_largest():
    found = arcs.loads(8, 100)
    assert len(found) == POINTS and found[0] == 8 and found[-1] == 100
    assert all(b > a for a, b in zip(found, found[1:]))
    with pytest.raises(CharError):
        arcs.loads(120, 100)


# ---- The planned count (design review R8) -----------------------------------------------------------------------

def test_planned_count_of_the_landed_library(s):
    library, _ = resolve.find(ROOT)
    logic = [m for m in library if m.outputs]
    probes, grid, leakage = planned(logic, s)
    # The count at most. The three fixed delays, ebd_buf_1, ebd_hold_1, ebd_inv_1 and ebd_stbuf_1: one arc each, one
    # side state; 13 ladder loads and 2 scouts at the largest load, and 7 x 7 grid points, for each cell at 2 corners:
    # 7 x 2 x 15 = 210 probes, 7 x 2 x 49 = 686 grid points. ebd_pdly2_1: one arc A -> X of 4 side states (D0, D1),
    # 4 x 15 = 60 probes and one capacitance run for each of D0 and D1, 62 a corner, 124 at 2 corners; every side
    # state on the grid, 4 x 49 = 196 a corner, 392. ebd_tie_1: no arc, its leakage alone. Probes 210 + 124 = 334,
    # grid 686 + 392 = 1078; one leakage run a cell and corner, 9 x 2 = 18.
    assert [m.name for m in logic] == ["ebd_buf_1", "ebd_dly1_1", "ebd_dly2_1", "ebd_dly3_1", "ebd_hold_1", "ebd_inv_1",
                                       "ebd_pdly2_1", "ebd_stbuf_1", "ebd_tie_1"]
    assert (probes, grid, leakage) == (334, 1078, 18)
    # Bound for the landed library: at the 1 s a transient of the design's budget, 2,400 transients take 20 minutes
    # on 2 cores, within the 45 minutes of make check (design review R8).
    assert probes + grid <= 2400
    assert arcs.plan_text(logic, s) == ("at most 1412 transients (334 probes, 1078 grid points) and 18 leakage runs: "
                                        "9 logic cells at 2 corners")


def test_planned_count_of_a_conditional_arc_and_its_code_pins(s):
    # case_pdly2 (inputs A D0 D1, X = A): one arc A -> X of 4 side states, each with 13 ladder loads and 2 scouts
    # at the largest load = 60 probes, and one capacitance run for each of D0 and D1 = 62 a corner, 124 at
    # 2 corners; every side state on the grid, 4 x 49 = 196 a corner, 392; one leakage run a corner, 2.
    assert planned([cells.load(PDLY)], s) == (124, 392, 2)


# ---- Decks and their output ---------------------------------------------------------------------------------------

def _inverter_deck(s, step_ps=7.5):
    m = cells.load(INV)
    (arc,) = arcs.arcs(m)
    return deck.transient(m, Path("/x/ebd_inv_1.spice"), s, s.corners[0], arc, (), 0.2, 10, 1, step_ps, "t")


def test_transient_deck_carries_the_step_it_was_given_and_one_thread(s):
    text = _inverter_deck(s, 7.5)
    stop = deck.stop(deck.half_period(s, 0.2, 1))
    assert [line for line in text.splitlines() if line.startswith("tran ")] == [f"tran 1p {stop:g}n 0 7.5p"] * 2
    assert "tran 1p 1.44n 0 12p" in _inverter_deck(s, 12)
    assert "set num_threads=1" in text and "set rndseed=1" in text and ".lib" in text and "mos_tt" in text


def test_transient_deck_runs_the_falling_edge_from_its_own_operating_point(s):
    # the ramp: 20-80 % in 0.2 ns is a full swing of 0.2 / 0.6 ns
    end = f"{deck.T0_NS + 0.2 / 0.6:.6g}n"
    rising, falling = _inverter_deck(s).split(f"alter @vA[pwl] = [ 0 3.3 0.05n 3.3 {end} 0 ]\n")
    assert f"vA A 0 pwl(0 0 0.05n 0 {end} 3.3)" in rising
    for run_text, edge, other in ((rising, "1", "2"), (falling, "2", "1")):
        lines = run_text.splitlines()
        tran = next(k for k, line in enumerate(lines) if line.startswith("tran "))
        measures = [line.split()[2] for line in lines if line.startswith("meas ")]
        echoes = [line.split()[2] for line in lines if line.startswith("echo ")]
        assert measures == [f"{name}{edge}" for name in "dseqav"] and echoes == measures
        assert all(k > tran for k, line in enumerate(lines) if line.startswith(("meas ", "echo ")))
        assert f"{other} $&" not in run_text


@pytest.mark.parametrize("h, stop", [(1.2, 1.25), (1.2001, 1.26), (1.1999, 1.25), (10.15, 10.2), (10.1449, 10.2),
                                     (10.1399, 10.19)])
def test_a_run_stops_at_a_whole_10_ps_after_its_half_period(h, stop):
    # h + T0 (0.05 ns) up to a whole 10 ps
    assert deck.stop(h) == pytest.approx(stop, abs=1e-9) and deck.stop(h) > h + deck.T0_NS - 1e-9


def test_transient_deck_measures_the_inverter_edges_the_right_way(s):
    text = _inverter_deck(s)
    h = f"{deck.half_period(s, 0.2, 1):.6g}n"
    for line in ["meas tran d1 trig v(A) val=1.65 rise=1 targ v(Y) val=1.65 fall=1",
                 "meas tran s1 trig v(Y) val=2.64 fall=1 targ v(Y) val=0.66 fall=1",
                 "meas tran e1 when v(Y)=0.066 fall=1",
                 "meas tran d2 trig v(A) val=1.65 fall=1 targ v(Y) val=1.65 rise=1",
                 "meas tran s2 trig v(Y) val=0.66 rise=1 targ v(Y) val=2.64 rise=1",
                 "meas tran e2 when v(Y)=3.234 rise=1",
                 f"meas tran q2 integ i(vvdd) from=0 to={h}", f"meas tran v2 find v(Y) at={h}"]:
        assert line in text.splitlines()


def test_pin_deck_ramps_the_code_pin_alone(s):
    m = cells.load(PDLY)
    text = deck.pin_charge(m, Path("/x/case_pdly2.spice"), s, s.corners[0], "D0", 0.04, 40, 5, "t")
    h = deck.half_period(s, 0.04, 40)
    end = f"{deck.T0_NS + 0.04 / 0.6:.6g}n"
    assert f"vD0 D0 0 pwl(0 0 0.05n 0 {end} 3.3)\n" in text
    assert f"alter @vD0[pwl] = [ 0 3.3 0.05n 3.3 {end} 0 ]\n" in text
    assert "vA A 0 0\n" in text and "vD1 D1 0 0\n" in text and "cload" not in text and "set num_threads=1" in text
    assert [line for line in text.splitlines() if line.startswith("tran ")] == [f"tran 1p {deck.stop(h):g}n 0 5p"] * 2
    assert f"meas tran a1 integ i(vD0) from=0 to={h:.6g}n" in text
    assert f"meas tran a2 integ i(vD0) from=0 to={h:.6g}n" in text
    assert [line for line in text.splitlines() if line.startswith("echo")] == ['echo "ebd a1 $&a1"',
                                                                            'echo "ebd a2 $&a2"']


def test_a_code_pin_has_a_run_of_its_own_in_the_second_round(pdly):
    one, two = pdly.rounds[:2]
    pins = {job.key: job for job in two if ".pin." in job.key}
    assert sorted(pins) == ["case_pdly2.tt.pin.D0", "case_pdly2.tt.pin.D1"]
    assert pins["case_pdly2.tt.pin.D1"].figures == ("a1", "a2") and "integ i(vD1)" in pins["case_pdly2.tt.pin.D1"].deck
    assert len(one) == 8 + 1 and len(two) == 4 + 2  # scouts and leakage, then first loads and pin runs


STOPPED = "doAnalyses: TRAN:  Timestep too small; time = {}, timestep = 1.25e-22: trouble with node \"y\"\n"


@pytest.mark.parametrize("time", ["1.44e-09", "1.4e-09", "1.440000e-09"])
def test_a_run_stopped_at_its_stop_time_is_retried_at_a_smaller_step(s, time):
    again = deck.retried(_inverter_deck(s, 50), STOPPED.format(time))
    assert [line for line in again.splitlines() if line.startswith("tran ")] == ["tran 1p 1.44n 0 49p"] * 2
    later = deck.retried(again, STOPPED.format(time))
    assert [line for line in later.splitlines() if line.startswith("tran ")] == ["tran 1p 1.44n 0 48.02p"] * 2
    assert again.replace("49p", "50p") == _inverter_deck(s, 50)


@pytest.mark.parametrize("output", [STOPPED.format("1.2e-09"), STOPPED.format("1.4399e-09"), "ebd d1 1e-10\n", ""])
def test_a_run_stopped_elsewhere_or_not_at_all_is_not_retried(s, output):
    assert deck.retried(_inverter_deck(s, 50), output) is None


@pytest.mark.parametrize("text, says", [("ebd a1 -1.6e-14\n", "measure a2 failed"),
                                        ("ebd a1 -1.6e-14\nebd a2 x\n", "measure a2 failed")])
def test_a_code_pin_run_with_a_missing_or_garbled_figure_fails(text, says):
    with pytest.raises(CharError, match=says):
        deck.read(text, deck.PIN_FIGURES, "case_pdly2 at tt, capacitance of D0")


def test_pin_capacitance_is_charge_over_the_swing():
    assert pin_capacitance({"a1": -6.6e-15, "a2": 3.3e-15}, 3.3, "p") == pytest.approx((2e-3, 1e-3))


@pytest.mark.parametrize("figures", [{"a1": -6.6e-15}, {"a1": float("nan"), "a2": 3.3e-15},
                                     {"a1": 6.6e-15, "a2": 3.3e-15}, {"a1": -6.6e-15, "a2": float("inf")}])
def test_pin_capacitance_refuses_a_missing_garbled_or_negative_figure(figures):
    with pytest.raises(CharError, match="case_pdly2 at tt, capacitance of D0: .*not both numbers above zero"):
        pin_capacitance(figures, 3.3, "case_pdly2 at tt, capacitance of D0")


def test_read_takes_every_figure():
    assert deck.read("x\nebd d1 1.5e-10\nebd s1 2e-11\n", ["d1", "s1"], "p") == {"d1": 1.5e-10, "s1": 2e-11}


@pytest.mark.parametrize("text, says", [
    ("ebd d1 1e-10\n meas tran s1 trig v(y) val=2 fall=1 targ v(y) val=1 fall=1 failed!\nebd s1 \n", "failed"),
    ("Error: measure  s1  trig(TRIG) : out of interval\nebd d1 1e-10\n", "ngspice: Error"),
    ("ebd d1 1e-10\n", "measure s1 failed"),
    ("ebd d1 1e-10\nebd s1 \n", "measure s1 failed"),
    ("ebd d1 1e-10\nebd s1 x2\n", "measure s1 failed"),
    ("ebd d1 1e-10\nebd d1 1e-10\nebd s1 1\n", "printed twice"),
    ("doAnalyses: TRAN:  Timestep too small\nebd d1 1\nebd s1 1\n", "ngspice"),
])
def test_read_refuses_failed_or_missing_figures(text, says):
    with pytest.raises(CharError, match=says):
        deck.read(text, ["d1", "s1"], "ebd_inv_1 at tt, slew 0.2 ns")


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(CharError, match="ebd_inv_1.spice can't be read.*make extracted"):
        netlist_of(cells.load(INV), tmp_path)


def test_extracted_netlist_in_another_port_order_fails(tmp_path):
    (tmp_path / "ebd_inv_1.spice").write_text(".subckt ebd_inv_1 Y A VDD VSS\n.ends\n")
    with pytest.raises(CharError, match="not the manifest's A Y VDD VSS"):
        netlist_of(cells.load(INV), tmp_path)
    (tmp_path / "ebd_inv_1.spice").write_text(".subckt other A Y VDD VSS\n.ends\n")
    with pytest.raises(CharError, match="no .subckt ebd_inv_1"):
        netlist_of(cells.load(INV), tmp_path)


# ---- Real ngspice runs: a failed measure and an error stop the pool, naming the point ----------------------------

def _job(key, body, figures):
    return run.Job(key, "* test\n" + body + "\n.end\n", tuple(figures), f"test point {key}")


RC = "v1 a 0 pwl(0 0 1n 1)\nr1 a b 1k\nc1 b 0 1p\n"


def test_pool_runs_and_reads(tmp_path):
    job = _job("ok", RC + ".control\ntran 10p 5n\nmeas tran t1 when v(b)=0.5 rise=1\necho \"ebd t1 $&t1\"\n"
                          "quit\n.endc", ["t1"])
    found = run.run([job], run.prepare(tmp_path / "char", 2))
    assert 1.0e-9 < found["ok"]["t1"] < 2.0e-9


def test_pool_stops_at_a_failed_measure(tmp_path):
    good = _job("good", RC + ".control\ntran 10p 5n\nmeas tran t1 when v(b)=0.5 rise=1\necho \"ebd t1 $&t1\"\n"
                            "quit\n.endc", ["t1"])
    bad = _job("bad", RC + ".control\ntran 10p 5n\nmeas tran t1 when v(b)=2 rise=1\necho \"ebd t1 $&t1\"\n"
                          "quit\n.endc", ["t1"])
    with pytest.raises(CharError, match=r"test point bad: ngspice: .*; see .*bad.log"):
        run.run([good, bad], run.prepare(tmp_path / "char", 2))


def test_pool_stops_at_an_ngspice_error(tmp_path):
    bad = _job("err", "x1 a b nosuchcell\n" + RC + ".control\ntran 10p 5n\nquit\n.endc", [])
    with pytest.raises(CharError, match="test point err"):
        run.run([bad], run.prepare(tmp_path / "char", 1))


def test_pool_refuses_a_missing_ngspice(tmp_path):
    with pytest.raises(CharError, match="can't be started"):
        run.run([_job("x", RC, [])], run.prepare(tmp_path / "char", 1), ngspice=str(tmp_path / "nongspice"))


def test_pool_uses_one_folder_a_worker(tmp_path):
    folders = run.prepare(tmp_path / "char", 3)
    assert [f.name for f in folders] == ["w0", "w1", "w2"] and all(f.is_dir() for f in folders)


# ---- Settling and leakage checks of a cell's figures --------------------------------------------------------------

def test_an_output_that_does_not_settle_fails(s):
    cell = Cell(cells.load(INV), s.corners[0], Path("/x"), s)
    (arc,) = cell.arcs
    cell._settled(arc, {"v1": 0.01, "v2": 3.29}, "here", 1.0)            # fell, then rose: settled
    with pytest.raises(CharError, match=r"here: .* half period 1, not settled .*\(window 1 ns\)"):
        cell._settled(arc, {"v1": 0.2, "v2": 3.29}, "here", 1.0)          # 6 % of 3.3 V above its rail
    with pytest.raises(CharError, match="half period 2, not settled"):
        cell._settled(arc, {"v1": 0.01, "v2": 3.1}, "here", 1.0)


def test_a_scout_whose_output_never_settles_stops_the_cell(s):
    cell = Cell(cells.load(INV), s.corners[0], Path("/x"), s)
    results = {"ebd_inv_1.tt.leakage": {"i0_vdd": -1e-13, "i0_A": 0, "i1_vdd": -2e-13, "i1_A": 0}}
    for job in cell.round_one()[:-1]:
        results[job.key] = {"e1": 1e-9, "e2": 1e-9, "v1": 0.0, "v2": 3.0 if "s3.2" in job.key else 3.3}
    with pytest.raises(CharError, match=r"^ebd_inv_1 at tt, scout A -> Y, slew 3.2 ns, load 100 fF: the output is 3 V "
                                        r"at the end of half period 2, not settled within 2 % of its rail"):
        cell.round_two(results)


def test_leakage_must_be_above_zero(s):
    cell = Cell(cells.load(INV), s.corners[0], Path("/x"), s)
    key = "ebd_inv_1.tt.leakage"
    assert [round(p, 3) for _, p in cell.leakage({key: {"i0_vdd": -1e-13, "i0_A": 0, "i1_vdd": -2e-13,
                                                        "i1_A": 0}})] == [0.33, 0.66]
    with pytest.raises(CharError, match="not above zero"):
        cell.leakage({key: {"i0_vdd": 1e-13, "i0_A": 0, "i1_vdd": -2e-13, "i1_A": 0}})


# ---- A conditional arc through a Cell, on made-up figures (no ngspice) ------------------------------------------

# output transition (ps) at the fastest slew, base + slope x load, by side state: 40 ps at 2, 1, 0.5 and 5 fF;
# state 10 is long enough at the ladder's first load and gets no more of it
LADDER = {0: (20, 10), 1: (20, 20), 2: (45, 10), 3: (20, 4)}
RISEN = 0.995  # of VDD at a rising output's run end: settled, short of the rail


@pytest.fixture(scope="module")
def pdly(s):
    """case_pdly2 at tt through the four rounds and data(), each figure made up. The output settles 0.1 ns + 10 ps/fF
    after the fastest ramp and 0.3 ns after the slowest. On the grid, state 10 (D0 high) is the slowest rise only at
    the slowest slew and largest load (9 ns; 0.5 ns elsewhere), state 00 the slowest rise elsewhere, state 01 the
    slowest fall everywhere; energies grow with the state's number."""
    cell = Cell(cells.load(PDLY), s.corners[0], Path("/x/case_pdly2.spice"), s)
    (arc,) = cell.arcs
    vdd, fast, slow, top = cell.corner.vdd, s.slews_ns[0], s.slews_ns[-1], s.max_load_ff

    def figures(k, slew, load, rise_ns=1.0, fall_ns=1.0):
        base, slope = LADDER[k]
        ps = (base + slope * load) * 1e-12
        settled = (deck.T0_NS + deck.ramp(s, slew) + (0.1 + 0.01 * load if slew == fast else 0.3)) * 1e-9
        return {"d1": rise_ns * 1e-9, "s1": ps, "e1": settled, "q1": -(k + 1) * 1e-13, "a1": -5e-15 * vdd,
                "v1": RISEN * vdd, "d2": fall_ns * 1e-9, "s2": ps, "e2": settled, "q2": -(k + 2) * 1e-13,
                "a2": 5e-15 * vdd, "v2": 0.0}

    def probe(k, state, load):
        return {cell._key("probe", arc, state, fast, load): figures(k, fast, load)}

    leakage = {f"i{n}_{p}": -1e-12 if p == "vdd" else 0.0 for n, state in enumerate(cell.states)
               for p in ["vdd", *dict(state)]}
    scouts = {"case_pdly2.tt.leakage": leakage}
    first = {"case_pdly2.tt.pin.D0": {"a1": -2e-15 * vdd, "a2": 2e-15 * vdd},
             "case_pdly2.tt.pin.D1": {"a1": -3e-15 * vdd, "a2": 3e-15 * vdd}}
    rest, grid = {}, {}
    for k, state in enumerate(arc.states):
        scouts |= {cell._key("scout", arc, state, slew, top): figures(k, slew, top) for slew in (fast, slow)}
        first |= probe(k, state, s.ladder_ff[0])
        if k != 2:
            for load in s.ladder_ff[1:]:
                rest |= probe(k, state, load)

    rounds, results = [cell.round_one()], {}
    for made, later in ((scouts, cell.round_two), (first, cell.round_three), (rest, cell.round_four)):
        assert sorted(job.key for job in rounds[-1]) == sorted(made)
        results |= made
        rounds.append(later(results))

    for k, state in enumerate(arc.states):
        for i, slew in enumerate(s.slews_ns):
            for j, load in enumerate(s.loads_ff):
                rise = {0: 1 + 0.1 * i + 0.01 * j, 1: 0.9, 2: 9.0 if i == j == POINTS - 1 else 0.5, 3: 0.8}[k]
                grid[cell._key("grid", arc, state, slew, load)] = figures(k, slew, load, rise, 1.2 if k == 1 else 1.0)
    assert sorted(job.key for job in rounds[-1]) == sorted(grid)
    lib = liberty.parse(liberty.library_text(s, cell.corner, [cell.data(results | grid, 10.0)], HEADER))
    return types.SimpleNamespace(cell=cell, rounds=rounds, lib=lib.one("cell", "case_pdly2"))


def _steps(job):
    return {line.split()[-1] for line in job.deck.splitlines() if line.startswith("tran ")}


def test_the_rest_of_the_ladder_runs_only_where_the_first_load_is_too_fast(s, pdly):
    (arc,) = pdly.cell.arcs
    three = {job.key for job in pdly.rounds[2]}
    assert len(three) == 3 * (len(s.ladder_ff) - 1)
    assert not any(pdly.cell._key("probe", arc, arc.states[2], s.slews_ns[0], load) in three for load in s.ladder_ff)


def test_scouts_and_probes_take_their_windows_and_steps(s, pdly):
    cell, (one, two, three, _) = pdly.cell, pdly.rounds
    scouts, probes = [j for j in one if ".scout." in j.key], [j for j in two + three if ".probe." in j.key]
    assert len(scouts) == 8 and len(probes) == 4 + 36
    assert all(cell.windows[j.key] == s.probe_window_ns and _steps(j) == {"50p"} for j in scouts)
    # the fast scout settles 1.1 ns after its ramp at 100 fF
    assert all(cell.windows[j.key] == pytest.approx(2.75) and _steps(j) == {"4p"} for j in probes)


def test_each_grid_point_has_its_own_window_and_step(s, pdly):
    cell = pdly.cell
    (arc,) = cell.arcs
    grid = {job.key: job for job in pdly.rounds[3]}

    def key(k, slew, load):
        return cell._key("grid", arc, arc.states[k], slew, load)

    # at 0.5 fF the slowest scout's 0.3 ns rules, and the floor of 1 ns; at 100 fF the fast scout's 1.1 ns
    assert cell.windows[key(0, 0.04, 0.5)] == 1 and cell.windows[key(0, 3.2, 100)] == pytest.approx(2.75)
    assert _steps(grid[key(3, 0.04, 0.5)]) == {"2.2p"}       # the 22 ps edge at the first load
    assert _steps(grid[key(3, 0.04, 100)]) == {"4p"}         # the 40 ps slew
    assert _steps(grid[key(3, 3.2, 100)]) == {"42p"}         # the scout's 420 ps edge
    assert _steps(grid[key(2, 3.2, 7.07)]) == {"11.57p"}     # 115.7 ps between the first load and the scout
    assert _steps(grid[key(2, 3.2, 100)]) == {"50p"}         # 104.5 ps held at the ceiling


def test_a_rising_outputs_energy_leaves_out_the_loads_charge_at_the_runs_end(s, pdly):
    cell = pdly.cell
    (arc,) = cell.arcs
    slew, load = s.slews_ns[0], s.loads_ff[0]
    h = deck.half_period(s, slew, cell.windows[cell._key("grid", arc, arc.states[0], slew, load)])
    leak = 3.3e-12 * h * 1e-9  # 1 pA from VDD in every input state
    power = pdly.lib.one("pin", "X").find("internal_power")[0]
    rise = 3.3 * 1e-13 - leak - load * 1e-15 * 3.3 * RISEN * 3.3
    assert liberty.table(power.one("rise_power"), "rise_power")[2][0][0] == pytest.approx(rise * 1e12, rel=1e-5)
    assert liberty.table(power.one("fall_power"), "fall_power")[2][0][0] == pytest.approx((6.6e-13 - leak) * 1e12,
                                                                                          rel=1e-5)


def test_a_conditional_arc_is_a_group_for_each_side_state_and_a_default(pdly):
    cell = pdly.lib
    x = cell.one("pin", "X")
    timing, power = x.find("timing"), x.find("internal_power")
    assert [g.attributes.get("when") for g in timing] == ["!D0&!D1", "!D0&D1", "D0&!D1", "D0&D1", None]
    assert [g.attributes.get("when") for g in power] == ["!D0&!D1", "!D0&D1", "D0&!D1", "D0&D1", None]
    assert [g.attributes.get("sdf_cond") for g in timing] == [
        "D0 == 1'b0 && D1 == 1'b0", "D0 == 1'b0 && D1 == 1'b1", "D0 == 1'b1 && D1 == 1'b0", "D0 == 1'b1 && D1 == 1'b1",
        None]
    assert all(g.attributes["related_pin"] == "A" for g in timing + power)


def test_a_side_state_slowest_at_one_corner_of_the_grid_shows_in_the_default_there(pdly):
    cell = pdly.lib
    x = cell.one("pin", "X")
    (default,) = [g for g in x.find("timing") if "when" not in g.attributes]
    rise = liberty.table(default.one("cell_rise"), "cell_rise")[2]
    assert rise[-1][-1] == 9.0                       # state 10, at 3.2 ns and 100 fF only
    assert rise[-1][-2] == pytest.approx(1.65) and rise[0][0] == 1.0   # state 00 elsewhere
    assert {v for row in liberty.table(default.one("cell_fall"), "cell_fall")[2] for v in row} == {1.2}  # state 01
    # Every table of the default group, and of its internal_power, is the greatest of the four, point by point.
    for kind, timing in (("timing", liberty.TABLES), ("internal_power", liberty.ENERGIES)):
        *states, last = x.find(kind)
        for table in timing:
            rows = [liberty.table(g.one(table), table)[2] for g in states]
            assert liberty.table(last.one(table), table)[2] == [[max(v) for v in zip(*r)] for r in zip(*rows)]


def test_an_outputs_arcs_share_one_index_from_the_ladders_first_load(pdly):
    # though state 11 reaches 40 ps only at 5 fF
    x = pdly.lib.one("pin", "X")
    for group in x.find("timing") + x.find("internal_power"):
        for table in group.groups:
            assert liberty.table(table, table.kind)[1] == pytest.approx([f / 1000 for f in arcs.loads(0.5, 100)])


def test_code_pins_are_inputs_with_their_own_capacitance_and_no_arc(pdly):
    cell = pdly.lib
    for pin, pf in (("A", 0.005), ("D0", 0.002), ("D1", 0.003)):
        group = cell.one("pin", pin)
        assert group.attributes["direction"] == "input" and group.attributes["max_transition"] == "3.2"
        assert [float(group.attributes[k]) for k in ("capacitance", "rise_capacitance", "fall_capacitance")] == [
            pytest.approx(pf)] * 3
    related = {g.attributes["related_pin"] for g in cell.one("pin", "X").groups}
    assert related == {"A"}


# ---- Liberty: the writer, the reader and the committed libraries --------------------------------------------------

def _inv_data(rise=0.2, fall=0.1):
    tables = {k: [[rise if "rise" in k else fall] * POINTS for _ in range(POINTS)]
              for k in liberty.TABLES + liberty.ENERGIES}
    arc = liberty.ArcTables("A", "Y", "negative_unate", "", [0.001 * (k + 1) for k in range(POINTS)], tables)
    return liberty.CellData("ebd_inv_1", 7.2576, {"Y": "!A"}, ["A"], [("!A", 0.4), ("A", 0.7)],
                            {"A": (0.0058, 0.0059)}, [arc])


def test_written_liberty_reads_back(s):
    text = liberty.library_text(s, s.corners[0], [_inv_data()], HEADER)
    top = liberty.parse(text)
    cell = top.one("cell", "ebd_inv_1")
    assert top.args == ["ebbdelay_tt_3p3V_25C"] and cell.attributes["cell_leakage_power"] == "0.55"
    timing = cell.one("pin", "Y").one("timing")
    assert liberty.table(timing.one("cell_rise"), "t")[2][0][0] == 0.2


def test_a_when_group_without_its_sdf_cond_is_refused(s):
    data = _inv_data()
    data.arcs[0].when = "B"
    with pytest.raises(CharError, match="ebd_inv_1: A -> Y when B has no sdf_cond"):
        liberty.cell_text(data, s)


@pytest.mark.parametrize("text, says", [
    ("library (x) { a : 1; ", "ends early"),
    ("library (x) { a : 1 }", "expected ';'"),
    ("library (x) { a  1; }", "expected : or"),
    ("cell (x) { }", "top group is cell"),
    ("library (x) { } extra", "text after"),
])
def test_garbled_liberty_fails(text, says):
    with pytest.raises(CharError, match=says):
        liberty.parse(text)


def test_table_of_the_wrong_shape_fails():
    group = liberty.parse('library (x) { t (y) { index_1 ("1, 2"); index_2 ("1"); values ("1", "2", "3"); } }')
    with pytest.raises(CharError, match="3 rows for 2 slews"):
        liberty.table(group.groups[0], "t")


@pytest.mark.parametrize("name", ["ebbdelay_tt_3p3V_25C", "ebbdelay_ss_3p0V_125C"])
def test_committed_liberty_index_and_limits(s, name):
    """The inverter's index runs from the ladder's first load to the largest, which it drives within the last input
    slew; the header states the step, thresholds and driver."""
    text = (ROOT / "lib" / f"{name}.lib").read_text()
    assert f"largest step: {s.step_fraction:g} of the shorter" in text
    assert f"held within {s.step_floor_ps:g}-{s.step_ceiling_ps:g} ps" in text
    assert "straight ramp" in text and "generated by ebbdelay.char" in text
    pin = liberty.parse(text).one("cell", "ebd_inv_1").one("pin", "Y")
    timing = pin.one("timing")
    for kind in ("rise_transition", "fall_transition"):
        index_1, index_2, _ = liberty.table(timing.one(kind), kind)
        assert index_1 == list(s.slews_ns) and index_2[0] == s.ladder_ff[0] / 1000
        assert index_2[-1] == s.max_load_ff / 1000
    assert float(pin.attributes["max_capacitance"]) == s.max_load_ff / 1000


def _read_at(loads, row, load):
    """A row of a table at a load, on straight lines between the index points."""
    for (a, x), (b, y) in zip(zip(loads, row), zip(loads[1:], row[1:])):
        if a <= load <= b:
            return x + (load - a) / (b - a) * (y - x)
    raise AssertionError(f"{load} pF is outside the index {loads}")


def _transitions_at(library, load_of):
    """{(cell, output): the greatest output transition read at load_of(cell, output, max_capacitance, index_2), over
    every timing group, both edges and every input slew}, for every output of every cell of a Liberty."""
    found = {}
    for cell in library.find("cell"):
        for pin in cell.find("pin"):
            if pin.attributes["direction"] != "output":
                continue
            cap = float(pin.attributes["max_capacitance"])
            for group in pin.find("timing"):
                for kind in ("rise_transition", "fall_transition"):
                    _, index_2, rows = liberty.table(group.one(kind), kind)
                    load = load_of(cap, index_2)
                    key = (cell.args[0], pin.args[0])
                    found[key] = max([found.get(key, 0.0)] + [_read_at(index_2, row, load) for row in rows])
    return found


@pytest.mark.parametrize("name", ["ebbdelay_tt_3p3V_25C", "ebbdelay_ss_3p0V_125C"])
def test_every_output_drives_its_max_capacitance_within_the_last_input_slew(s, name):
    library = liberty.read(ROOT / "lib" / f"{name}.lib")
    bound = s.slews_ns[-1]
    assert float(library.attributes["default_max_transition"]) == bound
    at_cap = _transitions_at(library, lambda cap, index: cap)
    assert at_cap and all(value <= bound for value in at_cap.values()), at_cap


def test_every_max_capacitance_is_the_greatest_load_within_the_bound(s):
    """0.1 fF more than an output's max_capacitance takes a transition past the last input slew at one corner at
    least, unless it is the index's largest load; both corners' Liberty give each output the same value."""
    libraries = [liberty.read(ROOT / "lib" / f"{name}.lib") for name in ("ebbdelay_tt_3p3V_25C", "ebbdelay_ss_3p0V_125C")]
    caps = [{(cell.args[0], pin.args[0]): float(pin.attributes["max_capacitance"]) for cell in library.find("cell")
             for pin in cell.find("pin") if pin.attributes["direction"] == "output"} for library in libraries]
    assert caps[0] == caps[1]
    beyond = [_transitions_at(library, lambda cap, index: min(cap + 1e-4, index[-1])) for library in libraries]
    for key, cap in caps[0].items():
        assert cap == s.max_load_ff / 1000 or max(b[key] for b in beyond) > s.slews_ns[-1], key


def test_ebd_dly2_1_is_held_below_the_largest_load():
    # At ss, X's rise_transition at 3.2 ns is 1.604 ns at 41.4 fF and 3.676 ns at 100 fF: 3.2 ns on that line is at
    # 41.4 + (3.2 - 1.604) / (3.676 - 1.604) * (100 - 41.4) = 86.5 fF.
    pin = liberty.read(ROOT / "lib" / "ebbdelay_ss_3p0V_125C.lib").one("cell", "ebd_dly2_1").one("pin", "X")
    assert float(pin.attributes["max_capacitance"]) == pytest.approx(0.0865, abs=0.0002)


def _arc(output, loads, rise_rows, fall_rows):
    tables = {"rise_transition": rise_rows, "fall_transition": fall_rows}
    return liberty.ArcTables("A", output, "positive_unate", "", loads, tables)


def _cell(*arcs):
    return liberty.CellData("ebd_x_1", 1.0, {}, ["A"], [], {}, list(arcs))


LOADS = [0.001, 0.01, 0.1]


@pytest.mark.parametrize("last, expected", [(3.2, 0.1), (3.2001, 0.0999)])
def test_max_capacitance_just_at_and_just_past_the_bound(last, expected):
    cell = _cell(_arc("X", LOADS, [[0.1, 0.5, last]], [[0.1, 0.2, 0.3]]))
    assert liberty.max_capacitance([cell], 3.2, 0.1) == {"X": pytest.approx(expected)}


def test_max_capacitance_crosses_on_the_straight_line():
    # 0.5 ns at 10 fF, 5.9 ns at 100 fF: 3.2 ns at 10 + 2.7 / 5.4 * 90 = 55 fF
    cell = _cell(_arc("X", LOADS, [[0.1, 0.5, 5.9]], [[0.1, 0.2, 0.3]]))
    assert liberty.max_capacitance([cell], 3.2, 0.1) == {"X": pytest.approx(0.055)}


@pytest.mark.parametrize("order", [1, -1])
def test_max_capacitance_takes_the_least_of_edges_slews_and_corners(order):
    fast = [[0.1, 0.2, 0.3], [0.1, 0.2, 0.3]]
    slow_rise_late = [[0.1, 0.2, 0.3], [0.1, 0.5, 5.9]]   # 55 fF at the second slew
    slow_fall = [[0.1, 0.5, 3.2 + 2.7 * 2], [0.1, 0.2, 0.3]]  # 10 + 2.7 / 8.1 * 90 = 40 fF
    corners = [_cell(_arc("X", LOADS, slow_rise_late, fast)), _cell(_arc("X", LOADS, fast, slow_fall))][::order]
    assert liberty.max_capacitance(corners, 3.2, 0.1) == {"X": pytest.approx(0.04)}
    edges = _cell(_arc("X", LOADS, *[slow_rise_late, slow_fall][::order]))
    assert liberty.max_capacitance([edges], 3.2, 0.1) == {"X": pytest.approx(0.04)}


def test_max_capacitance_refuses_an_output_over_the_bound_at_its_least_load():
    cell = _cell(_arc("X", LOADS, [[0.1, 0.2, 0.3], [3.3, 4.0, 5.0]], [[0.1, 0.2, 0.3]] * 2))
    with pytest.raises(CharError, match=r"ebd_x_1: X's rise_transition is over 3.2 ns already at its least load, 1 fF "
                                        r"\(input slew point 2\)"):
        liberty.max_capacitance([cell], 3.2, 0.1)


# ---- Verilog specify: which table entry each delay is, and rise before fall --------------------------------------

def test_specify_takes_the_named_entry_rise_first(tmp_path, s):
    data = _inv_data()
    data.arcs[0].tables["cell_rise"][2][3] = 0.4321   # slew 0.2 ns is index_1 point 3; 4 fF is point 4
    data.arcs[0].tables["cell_fall"][2][3] = 0.1234
    lib = liberty.parse(liberty.library_text(s, s.corners[0], [data], HEADER))
    ((pin, out, rise, fall, comment, condition),) = verilog.delays(cells.load(INV), lib, 0.2, 4, "t")
    assert (pin, out, rise, fall, condition) == ("A", "Y", "0.4321", "0.1234", "")
    assert "index_1 point 3" in comment and "index_2 point 4" in comment


def test_specify_of_the_committed_verilog_is_the_tt_entry(s):
    """Read apart from the Verilog writer: the committed tt Liberty's cell_rise and cell_fall at 0.2 ns and the
    load nearest 10 fF are the numbers of verilog/ebd_inv_1.v's path delay, rise first."""
    timing = liberty.parse(TT_LIB.read_text()).one("cell", "ebd_inv_1").one("pin", "Y").one("timing")
    expected = []
    for kind in ("cell_rise", "cell_fall"):
        index_1, index_2, rows = liberty.table(timing.one(kind), kind)
        j = min(range(len(index_2)), key=lambda k: abs(index_2[k] * 1000 - 10) / min(index_2[k] * 1000, 10))
        expected.append(rows[index_1.index(0.2)][j])
    found = re.search(r"\(A => Y\) = \(([\d.]+), ([\d.]+)\);", (ROOT / "verilog" / "ebd_inv_1.v").read_text())
    assert [float(found[1]), float(found[2])] == expected
    assert expected[0] != expected[1]


def test_specify_refuses_a_cell_the_liberty_lacks(s):
    lib = liberty.parse(liberty.library_text(s, s.corners[0], [], HEADER))
    with pytest.raises(CharError, match="0 cell groups named ebd_inv_1"):
        verilog.delays(cells.load(INV), lib, 0.2, 10, "t")


def test_a_tie_s_leakage_within_the_solver_s_floor_is_none(s):
    tie = Cell(cells.load(ROOT / "cells" / "ebd_tie_1"), s.corners[0], Path("/x"), s)
    key = "ebd_tie_1.tt.leakage"
    assert tie.leakage({key: {"i0_vdd": 0.99e-15}}) == [("", 0.0)]
    assert tie.leakage({key: {"i0_vdd": -0.99e-15}}) == [("", 0.0)]
    assert tie.leakage({key: {"i0_vdd": -2e-15}}) == [("", pytest.approx(6.6e-3))]
    with pytest.raises(CharError, match="ebd_tie_1 at tt, leakage of : -3.33e-15 W is not above zero"):
        tie.leakage({key: {"i0_vdd": 1.01e-15}})
    inv = Cell(cells.load(INV), s.corners[0], Path("/x"), s)
    with pytest.raises(CharError, match="not above zero"):
        inv.leakage({"ebd_inv_1.tt.leakage": {"i0_vdd": 1e-18, "i0_A": 0, "i1_vdd": -2e-13, "i1_A": 0}})


def test_verilog_refuses_another_corners_liberty(tmp_path):
    assert verilog.main([str(INV), "--out", str(tmp_path),
                         "--liberty", str(ROOT / "lib" / "ebbdelay_ss_3p0V_125C.lib")]) == 1


def test_a_cell_with_no_input_has_its_one_leakage_state_as_the_cell_figure(s):
    tie = liberty.CellData("t_tie_1", 2.0, {"Y": "1"}, [], [("", 0.25)], {}, [])
    cell = liberty.parse(liberty.library_text(s, s.corners[0], [tie], HEADER)).one("cell", "t_tie_1")
    assert cell.attributes["cell_leakage_power"] == "0.25" and not cell.find("leakage_power")
    assert cell.one("pin", "Y").attributes["function"] == "1"

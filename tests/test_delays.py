import functools
import importlib.util
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT, SPEC_ROWS, holds
from test_hyst import _ngspice_folder

spec = importlib.util.spec_from_file_location("delays", ROOT / "benches" / "delays.py")
delays = importlib.util.module_from_spec(spec)
spec.loader.exec_module(delays)

VDD = 3.3
NS = 1e-9
H = delays.HALF_NS * NS
RAMP = delays.SLEW_NS / delays.SHARE * NS
A_MID = (delays.T0_NS * NS + RAMP / 2, H + delays.T0_NS * NS + RAMP / 2)  # A's 50 % on each edge


def wave(rise_ns, fall_ns, x_nodes=None, end=2 * H):
    """Points (t, A, X) of a cell whose X crosses VDD/2 rise_ns after A on the rising edge and fall_ns after it on the
    falling one: A the bench's ramp, X a 1 ps step centred on its crossing (or x_nodes, [(t, X)], given by hand).
    Sampled at every corner of both, so that straight lines between the points are the waves themselves."""
    t0 = delays.T0_NS * NS
    a_nodes = [(0, 0), (t0, 0), (t0 + RAMP, VDD), (H + t0, VDD), (H + t0 + RAMP, 0), (2 * H, 0)]
    if x_nodes is None:
        up, down = A_MID[0] + rise_ns * NS, A_MID[1] + fall_ns * NS
        x_nodes = [(0, 0), (up - 0.5e-12, 0), (up + 0.5e-12, VDD), (down - 0.5e-12, VDD), (down + 0.5e-12, 0), (2 * H, 0)]
    times = sorted({t for t, _ in a_nodes + x_nodes if t <= end} | {end})
    a = np.interp(times, *zip(*a_nodes))
    x = np.interp(times, *zip(*x_nodes))
    return [(float(t), float(va), float(vx)) for t, va, vx in zip(times, a, x)]


def test_each_edge_s_delay_by_hand():
    edges, slower = delays.cell_delay(wave(1.25, 0.75), VDD, "c")
    assert edges["rising"] == pytest.approx(1.25 * NS, abs=1e-15) and edges["falling"] == pytest.approx(0.75 * NS, abs=1e-15)
    assert slower == pytest.approx(1.25, abs=1e-6)


@pytest.mark.parametrize("rise, fall", [(1.4, 1.1), (1.1, 1.4)])
def test_the_slower_edge_is_the_figure_in_either_order(rise, fall):
    assert delays.cell_delay(wave(rise, fall), VDD, "c")[1] == pytest.approx(1.4, abs=1e-6)


def test_crossing_is_interpolated_between_the_points():
    # X from 0.4 VDD at 1.500 ns to 0.9 VDD at 1.510 ns: VDD/2 a fifth of the way, at 1.502 ns; A's 50 % at
    # 0.1 + 0.3333/2 = 0.26667 ns: the rising edge's delay is 1.502 - 0.26667 = 1.23533 ns.
    x = [(0, 0), (1.5 * NS - 1e-12, 0), (1.5 * NS, 0.4 * VDD), (1.51 * NS, 0.9 * VDD), (1.52 * NS, VDD),
         (H + 1 * NS, VDD), (H + 1 * NS + 1e-12, 0), (2 * H, 0)]
    edges, _ = delays.cell_delay(wave(0, 0, x), VDD, "c")
    assert edges["rising"] == pytest.approx((1.502 - 0.1 - 0.2 / 0.6 / 2) * NS, abs=1e-16)
    assert delays.crossings([0.0, 1.0], [0.4 * VDD, 0.9 * VDD], VDD / 2) == pytest.approx([0.2], abs=1e-12)


@pytest.mark.parametrize("given, ratio", [
    ({"dly1_ns": 1.0, "dly2_ns": 2.0, "dly3_ns": 3.2}, 1.6),   # dly3/dly2 the smaller
    ({"dly1_ns": 1.0, "dly2_ns": 1.6, "dly3_ns": 4.0}, 1.6),   # dly2/dly1 the smaller
])
def test_ratio_min_takes_the_least_step_in_either_order(given, ratio):
    assert delays.figures(given)["ratio_min"] == pytest.approx(ratio, abs=1e-12)


def test_ratio_min_waits_for_all_three_delays():
    assert delays.figures({"dly2_ns": 1.5}) == {"dly2_ns": 1.5}
    assert delays.figures({"dly3_ns": 3.0, "dly1_ns": 1.0, "hold_ns": 0.3}) == {"hold_ns": 0.3, "dly1_ns": 1.0, "dly3_ns": 3.0}
    assert list(delays.figures({"dly3_ns": 3, "dly2_ns": 2, "dly1_ns": 1, "hold_ns": 0.3})) == [
        "hold_ns", "dly1_ns", "dly2_ns", "dly3_ns", "ratio_min"]


def test_the_table_holds_the_hold_buffer_and_the_three_fixed_delays():
    assert delays.FIGURES == {"ebd_hold_1": "hold_ns", "ebd_dly1_1": "dly1_ns", "ebd_dly2_1": "dly2_ns",
                              "ebd_dly3_1": "dly3_ns"}
    assert all(delays.ports(cell) == ["A", "X", "VDD", "VSS"] for cell in delays.FIGURES)


# Each row on figures from hand-made waves: just inside its limit passes, just past it fails.
@pytest.mark.parametrize("row, inside, past", [
    ("hold_delay", 0.2005, 0.1995), ("hold_delay", 0.5995, 0.6005),
    ("dly1_delay", 0.5005, 0.4995), ("dly1_delay", 0.9995, 1.0005),
    ("dly3_delay", 2.0005, 1.9995), ("dly3_delay", 3.9995, 4.0005),
])
def test_a_delay_just_past_each_limit(row, inside, past):
    figure = SPEC_ROWS[row]["figure"].split(".")[1]
    for value, verdict in ((inside, True), (past, False)):
        printed = delays.figures({figure: delays.cell_delay(wave(value, value / 2), VDD, "c")[1]})
        assert printed[figure] == pytest.approx(value, abs=1e-6) and holds(row, printed[figure]) is verdict


@pytest.mark.parametrize("dly1, dly2, dly3", [(0.6, 0.9005, 1.8), (0.6, 1.2, 1.7995), (0.6, 0.8995, 1.8)])
def test_ordering_just_past_1_5(dly1, dly2, dly3):
    ratio = delays.figures({"dly1_ns": dly1, "dly2_ns": dly2, "dly3_ns": dly3})["ratio_min"]
    assert ratio == pytest.approx(min(dly2 / dly1, dly3 / dly2), abs=1e-12)
    assert holds("dly_ordering", ratio) is (min(dly2 / dly1, dly3 / dly2) >= 1.5)


def test_deck_holds_the_slew_load_step_and_half_periods():
    text = delays.deck("ebd_dly2_1", VDD, "h.spice", "c.spice", "w.txt")
    lines = text.splitlines()
    assert "xdut A X VDD VSS ebd_dly2_1" in lines and "cload X VSS 10f" in lines and "set num_threads=1" in lines
    assert "tran 5p 40n 0 5p" in lines and "wrdata w.txt v(A) v(X)" in lines
    pwl = [float(word.rstrip("n")) for word in re.search(r"^va A 0 pwl\((.*)\)$", text, re.M)[1].split()]
    times, values = pwl[0::2], pwl[1::2]
    assert values == [0, 0, VDD, VDD, 0]
    # 20-80 % time: 0.6 of each ramp's whole time; the falling ramp starts 20 ns after the rising one.
    assert 0.6 * (times[2] - times[1]) == pytest.approx(0.2, abs=1e-6)
    assert 0.6 * (times[4] - times[3]) == pytest.approx(0.2, abs=1e-6)
    assert times[3] - times[1] == pytest.approx(20.0, abs=1e-9)


def test_other_inputs_are_held_low(monkeypatch):
    monkeypatch.setitem(delays.PORTS, "ebd_two_1", "A B X VDD VSS")
    assert "xdut A VSS X VDD VSS ebd_two_1" in delays.deck("ebd_two_1", VDD, "h", "c", "w").splitlines()


# ---- Refusals ------------------------------------------------------------------------------------------------------

def test_missing_wave_fails(tmp_path):
    with pytest.raises(delays.DelayError, match="ebd_dly2_1: .*delays_ebd_dly2_1.txt: the wave can't be read"):
        delays.read_wave(tmp_path / "delays_ebd_dly2_1.txt", "ebd_dly2_1")


@pytest.mark.parametrize("text, says", [
    ("", "holds 0 point"),
    ("0 0 0\n", "holds 1 point"),
    ("0 0 0\n1e-12 0 zero\n", r"w.txt:2: not three numbers \(time, A, X\): '1e-12 0 zero'"),
    ("0 0 0\n1e-12 0\n", r"w.txt:2: not three numbers"),
    ("0 0 0 0\n", r"w.txt:1: not three numbers"),
])
def test_garbled_wave_fails(tmp_path, text, says):
    (tmp_path / "w.txt").write_text(text)
    with pytest.raises(delays.DelayError, match=f"ebd_dly2_1: .*{says}"):
        delays.read_wave(tmp_path / "w.txt", "ebd_dly2_1")


def test_a_wave_cut_short_fails():
    with pytest.raises(delays.DelayError, match="c: the wave runs from 0 to 30 ns, not from 0 to 40 ns"):
        delays.cell_delay(wave(1.0, 1.0, end=30 * NS), VDD, "c")


def test_never_switching_fails():
    stuck = [(0, 0), (2 * H, 0)]
    with pytest.raises(delays.DelayError, match="c, rising edge: X never crosses 1.65 V from 0 to 20 ns"):
        delays.cell_delay(wave(0, 0, stuck), VDD, "c")


def test_never_switching_back_fails():
    up = A_MID[0] + 1 * NS
    stuck_high = [(0, 0), (up - 0.5e-12, 0), (up + 0.5e-12, VDD), (2 * H, VDD)]
    with pytest.raises(delays.DelayError, match="c, falling edge: X never crosses 1.65 V from 20 to 40 ns"):
        delays.cell_delay(wave(0, 0, stuck_high), VDD, "c")


def test_switching_twice_in_a_half_period_fails():
    up, down = A_MID[0] + 1 * NS, A_MID[1] + 1 * NS
    glitch = [(0, 0), (up, 0), (up + 1e-12, VDD), (up + 0.5 * NS, VDD), (up + 0.5 * NS + 1e-12, 0),
              (up + 1 * NS, 0), (up + 1 * NS + 1e-12, VDD), (down, VDD), (down + 1e-12, 0), (2 * H, 0)]
    with pytest.raises(delays.DelayError, match=r"c, rising edge: X crosses 1.65 V 3 times \(at 1.2672, 1.7672, 2.2672 ns\)"):
        delays.cell_delay(wave(0, 0, glitch), VDD, "c")


def _late(end_rising, start_value=0.0):
    """A wave whose X reaches end_rising (V) at the end of the rising edge's half period, from start_value at 0."""
    up, down = A_MID[0] + 1 * NS, A_MID[1] + 1 * NS
    return wave(0, 0, [(0, start_value), (up - 1e-12, start_value), (up, VDD / 2), (H, end_rising),
                       (H + 1 * NS, VDD), (down - 1e-12, VDD), (down + 1e-12, 0), (2 * H, 0)])


def test_not_settled_just_past_2_percent_fails_and_just_inside_passes():
    limit = VDD - 0.02 * VDD  # 3.234 V
    delays.cell_delay(_late(limit + 0.001), VDD, "c")
    with pytest.raises(delays.DelayError, match="c, rising edge: X ends its half period at 3.233 V, not within 0.066 V of 3.3 V"):
        delays.cell_delay(_late(limit - 0.001), VDD, "c")


def test_falling_edge_not_settled_fails():
    up, down = A_MID[0] + 1 * NS, A_MID[1] + 1 * NS
    x = [(0, 0), (up, 0), (up + 1e-12, VDD), (down, VDD), (down + 1e-12, VDD / 2 - 0.01), (2 * H, 0.1)]
    with pytest.raises(delays.DelayError, match="c, falling edge: X ends its half period at 0.1 V, not within 0.066 V of 0 V"):
        delays.cell_delay(wave(0, 0, x), VDD, "c")


def test_starting_off_the_rail_just_past_2_percent_fails_and_just_inside_passes():
    delays.cell_delay(_late(VDD, 0.02 * VDD - 0.001), VDD, "c")
    with pytest.raises(delays.DelayError, match="c, rising edge: X starts at 0.067 V, not within 0.066 V of 0 V"):
        delays.cell_delay(_late(VDD, 0.02 * VDD + 0.001), VDD, "c")


def test_an_inverting_cell_fails_on_its_start():
    up, down = A_MID[0] + 1 * NS, A_MID[1] + 1 * NS
    inverted = [(0, VDD), (up, VDD), (up + 1e-12, 0), (down, 0), (down + 1e-12, VDD), (2 * H, VDD)]
    with pytest.raises(delays.DelayError, match="c, rising edge: X starts at 3.3 V, not within 0.066 V of 0 V"):
        delays.cell_delay(wave(0, 0, inverted), VDD, "c")


def test_no_supply_fails():
    with pytest.raises(delays.DelayError, match="above 0 V"):
        delays.cell_delay(wave(1, 1), 0.0, "c")


@pytest.mark.parametrize("text, says", [
    (".subckt ebd_dly2_1 A X VDD VSS\n.ends\n", None),
    (".SUBCKT ebd_dly2_1\n+ A X VDD VSS\n.ENDS\n", None),
    (".subckt ebd_dly2_1 X A VDD VSS\n.ends\n", "ebd_dly2_1: .* has ports X A VDD VSS, not A X VDD VSS"),
    (".subckt ebd_dly2_10 A X VDD VSS\n.ends\n", "ebd_dly2_1: .*no .subckt ebd_dly2_1"),
])
def test_netlist_ports_are_the_deck_s(tmp_path, text, says):
    (tmp_path / "cells.spice").write_text(text)
    if says is None:
        delays.check_ports(tmp_path / "cells.spice", "ebd_dly2_1")
    else:
        with pytest.raises(delays.DelayError, match=says):
            delays.check_ports(tmp_path / "cells.spice", "ebd_dly2_1")


def test_without_signoff_the_bench_exits_1(monkeypatch, capsys):
    for name in ("SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert delays.main([]) == 1
    assert "SIGNOFF_VDD is not set" in capsys.readouterr().err


@pytest.mark.parametrize("argv", [["--cell"], ["--cell", "ebd_x_1"], ["--cell", "ebd_x_1", "--size", "delay_ns"],
                                  ["--figure", "delay_ns", "stray"]])
def test_arguments_other_than_cell_and_figure_fail(argv, capsys):
    assert delays.main(argv) == 1
    assert "takes no argument, or --cell CELL --figure NAME" in capsys.readouterr().err


def test_a_generated_cell_prints_under_its_figure(tmp_path, monkeypatch, capsys):
    folder = _ngspice_folder(tmp_path, monkeypatch)
    text = (CASES / "delays" / "dly_cell.sp").read_text().replace("ebd_dly2_1", "ebd_gen_1")
    (folder / "gen.spice").write_text(text)
    for name, value in (("SIGNOFF_VDD", str(VDD)), ("SIGNOFF_HEADER", str(folder / "header.spice")),
                        ("SIGNOFF_NETLIST", str(folder / "gen.spice")), ("SIGNOFF_DIR", str(folder))):
        monkeypatch.setenv(name, value)
    assert delays.main(["--cell", "ebd_gen_1", "--figure", "delay_ns"]) == 0
    printed = capsys.readouterr().out.split()
    assert printed[:2] == ["delay_ns", "="] and float(printed[2]) > 0.5 and len(printed) == 3


# ---- Real ngspice runs, on the hand-written cell at tt, 3.3 V, 25 C -------------------------------------------------

def test_an_ngspice_error_fails(tmp_path, monkeypatch):
    folder = _ngspice_folder(tmp_path, monkeypatch)
    with pytest.raises(delays.DelayError, match="ebd_dly2_1, both edges: ngspice failed"):
        delays.run_cell("ebd_dly2_1", VDD, folder / "noheader.spice", CASES / "delays" / "dly_cell.sp", folder)


# The same cell measured apart from the bench: a pulse source in place of the bench's pwl (the same 0.2 ns 20-80 %
# slew, other start times), a 2 ps step in place of 5 ps, and ngspice's own trig/targ measures.
MEAS = """* ebd_dly2_1 of tests/cases/delays/dly_cell.sp, 50 % to 50 % by .meas
.include "header.spice"
.include "cell.sp"
xdut A X VDD VSS ebd_dly2_1
vvdd VDD 0 3.3
vvss VSS 0 0
va A 0 pulse(0 3.3 0.5n 0.333333333n 0.333333333n 19.666666667n 40n)
cl X VSS 10f
.control
set num_threads=1
tran 2p 41n 0 2p
meas tran meas_rise trig v(A) val=1.65 rise=1 targ v(X) val=1.65 rise=1
meas tran meas_fall trig v(A) val=1.65 fall=1 targ v(X) val=1.65 fall=1
echo "meas_rise_ns = $&meas_rise"
echo "meas_fall_ns = $&meas_fall"
quit
.endc
.end
"""


def run_bench(folder, cells):
    """The bench as sign-off runs it, on the hand-written cell under each name of cells: (exit code, printed, stderr)."""
    netlist = folder / "cells.spice"
    text = (CASES / "delays" / "dly_cell.sp").read_text()
    netlist.write_text("".join(text.replace("ebd_dly2_1", cell) for cell in cells))
    env = dict(os.environ, SIGNOFF_VDD="3.3", SIGNOFF_HEADER=str(folder / "header.spice"),
               SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "delays.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    return done.returncode, re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M), done.stderr


def test_a_netlist_without_one_of_the_cells_fails_naming_it(tmp_path, monkeypatch):
    code, printed, err = run_bench(_ngspice_folder(tmp_path, monkeypatch), ["ebd_hold_1", "ebd_dly1_1", "ebd_dly2_1"])
    assert code == 1 and printed == [] and "ebd_dly3_1: " in err and "no .subckt ebd_dly3_1" in err, err


def test_bench_agrees_with_a_meas_deck_within_1_percent(tmp_path, monkeypatch):
    folder = _ngspice_folder(tmp_path, monkeypatch)
    code, printed, err = run_bench(folder, delays.FIGURES)
    assert code == 0, err
    assert [name for name, _ in printed] == ["hold_ns", "dly1_ns", "dly2_ns", "dly3_ns", "ratio_min"], printed
    values = dict(printed)
    assert values["hold_ns"] == values["dly1_ns"] == values["dly2_ns"] == values["dly3_ns"]
    assert float(values["ratio_min"]) == 1.0
    bench = float(values["dly2_ns"])
    assert len(values["dly2_ns"].replace(".", "").lstrip("0")) <= 6  # 6 significant digits
    netlist = CASES / "delays" / "dly_cell.sp"

    (folder / "cell.sp").write_text(netlist.read_text())
    (folder / "meas.sp").write_text(MEAS)
    done = subprocess.run(["ngspice", "-b", "meas.sp"], cwd=folder, capture_output=True, text=True)
    meas = {name: float(value) * 1e9 for name, value in re.findall(r"^(meas_\w+)_ns = (\S+)$", done.stdout, re.M)}
    assert done.returncode == 0 and set(meas) == {"meas_rise", "meas_fall"}, done.stdout[-2000:]
    assert bench == pytest.approx(max(meas.values()), rel=0.01), (bench, meas)


# ---- The extracted ebd_dly2_1 at tt, 3.3 V, 25 C: the committed Liberty's second check and the hand estimate ------


from ebbdelay.char import liberty  # noqa: E402
from ebbdelay.char.liberty import bilinear  # noqa: E402
from ebbdelay import kit  # noqa: E402
from ebbdelay.datasheet.runs import KIT_CORNERS  # noqa: E402

LIBERTIES = [ROOT / "lib" / "ebbdelay_tt_3p3V_25C.lib", ROOT / "lib" / "ebbdelay_ss_3p0V_125C.lib"]
EXTRACTED = ROOT / "build" / "extracted" / "ebd_dly2_1.spice"


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """The bench's run_cell on an extracted cell (make extracted first: CI starts from a clean clone), each cell
    once: cell -> ({edge: delay (ns)}, slower (ns))."""
    subprocess.run(["make", "extracted"], cwd=ROOT, check=True)
    found = {}

    def run(cell):
        if cell not in found:
            with pytest.MonkeyPatch.context() as patch:
                folder = _ngspice_folder(tmp_path_factory.mktemp(cell), patch)
                edges, slower = delays.run_cell(cell, VDD, folder / "header.spice",
                                                EXTRACTED.with_name(f"{cell}.spice"), folder)
            found[cell] = {edge: value / NS for edge, value in edges.items()}, slower
        return found[cell]
    return run


@pytest.fixture(scope="module")
def extracted_run(extracted):
    return extracted("ebd_dly2_1")


def arc_tables(library, cell, where, output="X", related="A"):
    """{cell_rise, cell_fall: (index_1, index_2, rows)} of the cell's related -> output arc; a missing cell or arc
    fails naming it."""
    found = library.find("cell", cell)
    assert len(found) == 1, f"{where}: {len(found)} cells {cell}, not 1"
    pins = found[0].find("pin", output)
    assert len(pins) == 1, f"{where}: {cell} has {len(pins)} pins {output}, not 1"
    timing = [t for t in pins[0].find("timing") if t.attributes.get("related_pin") == related]
    assert len(timing) == 1, f"{where}: {cell} has {len(timing)} arcs {related} -> {output}, not 1"
    tables = {}
    for kind in ("cell_rise", "cell_fall"):
        groups = timing[0].find(kind)
        assert len(groups) == 1, f"{where}: {cell} {related} -> {output} has {len(groups)} {kind} tables, not 1"
        tables[kind] = liberty.table(groups[0], f"{where}, {cell} {kind}")
    return tables


def test_bilinear_on_a_hand_made_table():
    index_1, index_2, rows = [0.1, 0.2], [0.01, 0.03], [[1.0, 2.0], [3.0, 5.0]]
    # (0.15, 0.015): a half along index_1, a quarter along index_2:
    # 0.375 * 1 + 0.375 * 3 + 0.125 * 2 + 0.125 * 5 = 2.375
    assert bilinear(index_1, index_2, rows, 0.15, 0.015) == pytest.approx(2.375, abs=1e-12)
    # On the last index_1 point, half way along index_2 (as 0.2 ns, 10 fF is read): (3 + 5) / 2
    assert bilinear(index_1, index_2, rows, 0.2, 0.02) == pytest.approx(4.0, abs=1e-12)
    # A 3 x 3 table of 10 x + y: the read is that plane, in any cell of the grid
    grid_1, grid_2 = [0.1, 0.2, 0.4], [1.0, 2.0, 4.0]
    plane = [[10 * x + y for y in grid_2] for x in grid_1]
    assert bilinear(grid_1, grid_2, plane, 0.3, 3.0) == pytest.approx(6.0, abs=1e-12)
    with pytest.raises(liberty.CharError, match="outside the table"):
        bilinear(index_1, index_2, rows, 0.3, 0.02)


@pytest.mark.parametrize("path", LIBERTIES, ids=lambda p: p.name)
def test_each_committed_liberty_has_dly2_s_arc(path):
    tables = arc_tables(read_library(path), "ebd_dly2_1", path.name)
    for kind, (index_1, index_2, _) in tables.items():
        assert delays.SLEW_NS in index_1 and index_2[0] <= delays.LOAD_FF / 1000 <= index_2[-1], (path.name, kind)


def test_a_liberty_without_the_cell_or_the_arc_fails_naming_it():
    bare = liberty.parse("library (l) { cell (ebd_dly2_1) { pin (X) { direction : output; } } }", "bare.lib")
    with pytest.raises(AssertionError, match="bare.lib: ebd_dly2_1 has 0 arcs A -> X, not 1"):
        arc_tables(bare, "ebd_dly2_1", "bare.lib")
    with pytest.raises(AssertionError, match="bare.lib: 0 cells ebd_dly2_3, not 1"):
        arc_tables(bare, "ebd_dly2_3", "bare.lib")


read_library = functools.cache(liberty.read)


def liberty_delays(cell, path=LIBERTIES[0]):
    """{edge: delay (ns)} of the cell's A -> X arc at 0.2 ns and 10 fF; the Liberty's rise is X rising, on A rising."""
    tables = arc_tables(read_library(path), cell, path.name)
    return {edge: bilinear(*tables[kind], delays.SLEW_NS, delays.LOAD_FF / 1000)
            for edge, kind in (("rising", "cell_rise"), ("falling", "cell_fall"))}


@pytest.mark.parametrize("cell", ["ebd_hold_1", "ebd_dly3_1"])
def test_bench_agrees_with_the_tt_liberty_within_1_percent(extracted, cell):
    edges, slower = extracted(cell)
    lib = liberty_delays(cell)
    for edge in delays.EDGES:
        assert edges[edge] == pytest.approx(lib[edge], rel=0.01), (edge, edges, lib)
    assert slower == pytest.approx(max(lib.values()), rel=0.01), (slower, lib)


def test_ratio_min_by_hand_from_the_tt_liberty():
    # slower edges at 0.2 ns and 10 fF: dly1 0.5888, dly2 1.1585, dly3 2.3605 ns; by hand 1.1585 / 0.5888 = 1.968
    # and 2.3605 / 1.1585 = 2.038, so dly2 over dly1 sets it
    slower = {figure: max(liberty_delays(cell).values()) for cell, figure in delays.FIGURES.items()}
    assert slower == pytest.approx({"hold_ns": 0.3652, "dly1_ns": 0.5888, "dly2_ns": 1.1585, "dly3_ns": 2.3605},
                                   abs=0.0002)
    assert delays.figures(slower)["ratio_min"] == pytest.approx(1.968, abs=0.001)


def per_area(cell):
    """The slower edge at 0.2 ns and 10 fF in the tt Liberty over the cell's area (ps/um2)."""
    area = float(read_library(LIBERTIES[0]).one("cell", cell).attributes["area"])
    return max(liberty_delays(cell).values()) * 1000 / area


def kit_per_area():
    """sg13g2_dlygate4sd3_1's slower edge over its area at 0.2 ns and 10 fF, from the kit's typical Liberty."""
    path = kit.path(KIT_CORNERS[0].liberty, "typical Liberty", AssertionError)
    group = liberty.read_cell(path, "sg13g2_dlygate4sd3_1")
    arc = next(t for t in group.one("pin", "X").find("timing") if t.attributes.get("related_pin") == "A")
    slower = max(liberty.read_at(arc, kind, delays.SLEW_NS, delays.LOAD_FF / 1000) for kind in ("cell_rise", "cell_fall"))
    return slower * 1000 / float(group.attributes["area"])


def test_the_kit_s_sd3_gives_29_4_ps_per_um2():
    assert kit_per_area() == pytest.approx(29.4, abs=0.05)


@pytest.mark.parametrize("cell", [
    pytest.param("ebd_dly1_1", marks=pytest.mark.xfail(strict=True, reason="todo:miss:dly1_delay_per_area: 17.4 ps/um2")),
    pytest.param("ebd_dly3_1", marks=pytest.mark.xfail(strict=True, reason="todo:miss:dly3_delay_per_area: 26.4 ps/um2")),
])
def test_each_fixed_delay_s_delay_per_area_reaches_the_kit_s_sd3(cell):
    assert per_area(cell) >= kit_per_area()


def test_bench_agrees_with_the_tt_liberty_within_5_percent(extracted_run):
    edges, slower = extracted_run
    lib = liberty_delays("ebd_dly2_1")
    for edge in delays.EDGES:
        assert edges[edge] == pytest.approx(lib[edge], rel=0.05), (edge, edges, lib)
    assert slower == pytest.approx(max(lib.values()), rel=0.05), (slower, lib)


# Hand estimate of ebd_dly2_1 at tt, each stage C * dV / I (fF, V, uA -> ns), from the netlist that signoff extract
# wrote on 2026-12-21 (sha256 c71236e1...). C on trig: the wires (Cw6, Cw21, Cw22, Cw36, Cw37, Cw40, Cw44..46), the gates
# of M1 and M2 at W L Cox (Cox 4.97 fF/um2 pmos, 4.65 nmos, from toxo in sg13g2_moshv_parm.lib) and the drains of ML1P1
# and ML1N3 at cjorbot and cjorsti. The idle limiter follows trig through its channel, so its gate area joins C: the
# three N limiters while trig rises, the P limiter while it falls. I: the limiter and switch in series, an ngspice
# operating point at trig = the rail, mid-way and the threshold, averaged by Simpson's rule. dV: from the rail to VT+
# (1.826 V) or VT- (1.003 V), the bench hyst --cell ebd_dly2_1 --node trig. The other stages as C * (VDD / 2) / I, with
# C summed the same way (n0 3.18 fF, nx 4.6 fF, X 13.9 fF with the load) and I from each driving device's operating
# point alone at |VGS| = |VDS| = 3.3 V (MIN, M2, M4 195.8 uA, MIP 82.6 uA, M1 220.2 uA, M3 114.7 uA).
C_TRIG = 1.559 + 1.0 * 0.45 * 4.97 + 0.35 * 0.45 * 4.65 + (0.81 * 0.119 + 0.043 * 1.38) + (0.86 * 0.119 + 0.025 * 1.38)
C_N0 = 1.371 + 0.35 * 0.45 * 4.97 + 0.35 * 0.45 * 4.65 + (0.81 * 0.119 + 0.043 * 1.38) + (0.86 * 0.119 + 0.025 * 1.38)


def test_hand_estimate_is_within_1_5_of_the_bench(extracted_run):
    c = C_TRIG + 3 * 0.35 * 1.07 * 4.65                              # the N limiters' gates
    current = (30.13 + 4 * 29.69 + 27.15) / 6                        # trig at 0, 0.913 and 1.826 V
    estimate = c * 1.826 / current + C_N0 * 1.65 / 195.8 + 4.6 * 1.65 / 195.8 + 13.9 * 1.65 / 114.7
    assert C_TRIG == pytest.approx(4.82, abs=0.01) and estimate == pytest.approx(0.891, abs=0.002)
    ratio = extracted_run[0]["rising"] / estimate
    assert 1 / 1.5 <= ratio <= 1.5, (ratio, estimate, extracted_run[0])


@pytest.mark.xfail(strict=True, reason="todo:miss:dly2_fall_hand_estimate: the falling edge's hand estimate is 1.70 "
                                       "times short of the bench")
def test_hand_estimate_of_the_falling_edge_is_within_1_5_of_the_bench(extracted_run):
    c = C_TRIG + 0.35 * 0.8 * 4.97                                   # the P limiter's gate
    current = (34.95 + 4 * 33.97 + 24.01) / 6                        # trig at 3.3, 2.152 and 1.003 V
    estimate = c * (3.3 - 1.003) / current + C_N0 * 1.65 / 82.6 + 4.6 * 1.65 / 220.2 + 13.9 * 1.65 / 195.8
    assert estimate == pytest.approx(0.655, abs=0.002)
    ratio = extracted_run[0]["falling"] / estimate
    assert 1 / 1.5 <= ratio <= 1.5, (ratio, estimate, extracted_run[0])


@pytest.mark.xfail(strict=True, reason="todo:miss:dly2_delay_per_area: ebd_dly2_1 gives 19.2 ps/um2 at tt, below the "
                                       "26.6 of its long-L stage")
def test_dly2_s_delay_per_area_keeps_the_long_l_stage_s():
    # 26.6 ps/um2 was the long-L stage's
    assert per_area("ebd_dly2_1") >= 26.6


# ---- ebd_dly2_1's max_capacitance at ss against a run of its own -------------------------------------------------

MAX_CAP = """* ebd_dly2_1 at ss, 3.0 V, 125 C: X's rise 20-80 % at a 3.2 ns input and the Liberty's max_capacitance
.lib "{kit}/models/cornerMOShv.lib" mos_ss
.temp 125
.include "{netlist}"
xdut A X VDD VSS ebd_dly2_1
vvdd VDD 0 3.0
vvss VSS 0 0
va A 0 pwl(0 0 1n 0 {end}n 3.0)
cl X VSS {cap}p
.control
pre_osdi {kit}/osdi/psp103.osdi
set num_threads=1
tran 5p 40n 0 5p
meas tran x20 when v(X)=0.6 rise=1
meas tran x80 when v(X)=2.4 rise=1
echo "rise_ns = $&x80 $&x20"
quit
.endc
.end
"""


def test_ebd_dly2_1_at_its_max_capacitance_rises_within_the_last_input_slew(tmp_path):
    subprocess.run(["make", "extracted"], cwd=ROOT, check=True, capture_output=True)
    pin = liberty.read(LIBERTIES[1]).one("cell", "ebd_dly2_1").one("pin", "X")
    cap = float(pin.attributes["max_capacitance"])
    kit = f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/ngspice"
    (tmp_path / "cap.sp").write_text(MAX_CAP.format(kit=kit, netlist=EXTRACTED, end=1 + 3.2 / 0.6, cap=cap))
    done = subprocess.run(["ngspice", "-b", "cap.sp"], cwd=tmp_path, capture_output=True, text=True)
    found = re.findall(r"^rise_ns = (\S+) (\S+)$", done.stdout, re.M)
    assert done.returncode == 0 and len(found) == 1, done.stdout[-2000:]
    rise = (float(found[0][0]) - float(found[0][1])) / NS
    assert rise == pytest.approx(3.2, rel=0.05), (cap, rise)

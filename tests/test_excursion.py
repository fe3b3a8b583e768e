import importlib.util
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT
from test_hyst import _ngspice_folder

spec = importlib.util.spec_from_file_location("excursion", ROOT / "benches" / "excursion.py")
excursion = importlib.util.module_from_spec(spec)
spec.loader.exec_module(excursion)

VDD = 3.3
NS = 1e-9
H = excursion.HALF
CHAIN = CASES / "excursion" / "chain.sp"


def wave(*nodes, current=((0, 0.0), (2 * H, 0.0)), end=2 * H):
    """Points (t, nodes..., i(vvdd)), each node and the current a straight line between its (t, v) corners."""
    shapes = (*nodes, current)
    times = sorted({t for shape in shapes for t, _ in shape if t <= end} | {end})
    columns = [np.interp(times, *zip(*shape)) for shape in shapes]
    return [(float(t), *map(float, values)) for t, *values in zip(times, *columns)]


def spike(rest, at, peak):
    """A node resting at rest (V) with a 2 ps spike to peak at time at."""
    return [(0, rest), (at - 1e-12, rest), (at, peak), (at + 1e-12, rest), (2 * H, rest)]


# ---- Excursion --------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("low, high, greatest", [
    (spike(0, 5 * NS, -0.5), spike(VDD, 25 * NS, VDD + 0.3), (0.5, "n", "rising", "VSS")),
    (spike(0, 25 * NS, -0.3), spike(VDD, 5 * NS, VDD + 0.5), (0.5, "m", "rising", "VDD")),
    (spike(0, 5 * NS, -0.2), spike(VDD, 25 * NS, VDD + 0.45), (0.45, "m", "falling", "VDD")),
])
def test_the_greatest_over_nodes_edges_and_rails(low, high, greatest, reverse):
    shapes, names = [low, high], ["n", "m"]
    if reverse:
        shapes, names = shapes[::-1], names[::-1]
    found = excursion.excursions(wave(*shapes), names, VDD)
    assert found[0][0] == pytest.approx(greatest[0], abs=1e-9) and found[0][1:] == greatest[1:]
    leaders = [item[1] for item in excursion.leaders(found)]
    assert leaders[0] == greatest[1] and sorted(leaders) == ["m", "n"]


def test_just_past_0_4_v():
    above = excursion.excursions(wave(spike(VDD, 3 * NS, VDD + 0.401)), ["n"], VDD)[0]
    below = excursion.excursions(wave(spike(0, 23 * NS, -0.399)), ["n"], VDD)[0]
    assert above[0] > 0.4 and above[0] == pytest.approx(0.401, abs=1e-9) and above[3] == "VDD"
    assert below[0] < 0.4 and below[0] == pytest.approx(0.399, abs=1e-9) and below[3] == "VSS"


def test_inside_the_rails_is_negative():
    found = excursion.excursions(wave([(0, 0.1), (2 * H, 0.1)], [(0, 3.0), (2 * H, 3.0)]), ["n", "m"], VDD)
    assert found[0][0] == pytest.approx(-0.1, abs=1e-12)


# ---- Charge ------------------------------------------------------------------------------------------------------

def test_a_constant_current_integrates_to_the_hand_value():
    # 1 uA delivered over 20 ns is 20 fC; the points (7 ns, 33 ns) do not fall on the 20 ns split
    points = wave(spike(0, 7 * NS, 0), spike(0, 33 * NS, 0), current=((0, -1e-6), (2 * H, -1e-6)))
    assert excursion.charge(points, 0, H) == pytest.approx(20.0, abs=1e-6)
    assert excursion.charge(points, H, 2 * H) == pytest.approx(20.0, abs=1e-6)


def test_delivered_charge_is_positive_and_returned_negative():
    # 2 uA delivered in the first half (i(vvdd) < 0), 1 uA taken back in the second
    current = ((0, -2e-6), (H, -2e-6), (H + 1e-15, 1e-6), (2 * H, 1e-6))
    points = wave(current=current)
    assert excursion.charge(points, 0, H) == pytest.approx(40.0, abs=1e-4)
    assert excursion.charge(points, H, 2 * H) == pytest.approx(-20.0, abs=1e-4)


# ---- Element lines ------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("line, nets", [
    ("X0 int_p X nx VDD sg13_hv_pmos ad=59.5f pd=0.69u w=0.35u l=0.45u", ["int_p", "X", "nx", "VDD"]),
    ("xMI1 na A VDD VDD sg13_hv_pmos", ["na", "A", "VDD", "VDD"]),
    ("M3 d g s b nmos w=1u l=0.45u", ["d", "g", "s", "b"]),
    ("Cw5 A trig 6.11e-18", ["A", "trig"]),
    ("R1 n1 n2 12.5", ["n1", "n2"]),
])
def test_element_lines_give_their_nets(line, nets):
    assert excursion.element_nets(line, "c") == nets


@pytest.mark.parametrize("line", ["L1 a b 1n", "M1 d g s", "C1 a 1f", "X1 w=1u", ".param w=1u"])
def test_an_unreadable_element_line_fails(line):
    with pytest.raises(excursion.ExcursionError, match="c: can't tell the nets"):
        excursion.element_nets(line, "c")


def test_inner_nets_are_the_non_ports_in_order(tmp_path):
    (tmp_path / "n.spice").write_text(CHAIN.read_text() + ".subckt ebd_two_1 A X VDD VSS\nCa A m 1f\nRb m x 1k\n.ends\n")
    assert excursion.cell_nets(tmp_path / "n.spice", "ebd_chain_1") == (["A", "X", "VDD", "VSS"], ["mid"])
    assert excursion.cell_nets(tmp_path / "n.spice", "ebd_two_1")[1] == ["m"]


# ---- Deck --------------------------------------------------------------------------------------------------------

def test_deck_holds_the_code_the_probes_and_the_delays_stimulus():
    lines = excursion.deck("ebd_pdly2_1", "A D0 D1 X VDD VSS".split(), ["trig", "n0"], ("D0",), VDD, "h", "c",
                           "w.txt").splitlines()
    assert "xdut A D0 D1 X VDD VSS ebd_pdly2_1" in lines and "vhold_D0 D0 0 3.3" in lines and "vhold_D1 D1 0 0" in lines
    assert "wrdata w.txt v(A) v(D0) v(D1) v(X) v(VDD) v(VSS) v(xdut.trig) v(xdut.n0) i(vvdd)" in lines
    assert {"cload X VSS 10f", "tran 5p 40n 0 5p", "set num_threads=1", "va A 0 pwl(0 0 0.1n 0 0.433333333n 3.3 "
            "20.1n 3.3 20.4333333n 0)"} <= set(lines)


def test_the_case_table():
    assert list(excursion.CASES) == ["hold", "dly1", "dly2", "dly3", "stbuf", "pdly2_00", "pdly2_01", "pdly2_10",
                                     "pdly2_11"]
    assert excursion.CASES["pdly2_10"] == ("ebd_pdly2_1", ("D1",))


# ---- Refusals ----------------------------------------------------------------------------------------------------

OTHER_DELAYS = "".join(f".subckt {cell} A X VDD VSS\nC1 A n 1f\n.ends\n" for cell in ("ebd_hold_1", "ebd_dly1_1", "ebd_dly3_1"))


@pytest.mark.parametrize("text, says", [
    (".subckt ebd_dly2_1 A X VDD VSS\nC1 A X 1f\nR1 X VDD 1k\n.ends\n", "ebd_dly2_1: .* has no inner net"),
    (".subckt ebd_dly2_1 A X VDD VSS\nC1 A n 1f\n.ends\n", "ebd_stbuf_1: .*no .subckt ebd_stbuf_1"),
    (".subckt ebd_dly2_1 A X VDD VSS\nL1 A n 1n\n.ends\n", "ebd_dly2_1: can't tell the nets of the element line 'L1"),
])
def test_a_bad_netlist_fails_before_any_run(tmp_path, text, says):
    (tmp_path / "cells.spice").write_text(OTHER_DELAYS + text)
    with pytest.raises(excursion.ExcursionError, match=says):
        excursion.run(VDD, tmp_path / "none.spice", tmp_path / "cells.spice", tmp_path)
    assert not list(tmp_path.glob("*.sp"))


def test_missing_wave_fails(tmp_path):
    with pytest.raises(excursion.ExcursionError, match="dly2: .*w.txt: the wave can't be read"):
        excursion.read_wave(tmp_path / "w.txt", "dly2", 3)


@pytest.mark.parametrize("text, says", [
    ("0 0 0\n1e-12 0 zero\n", r"w.txt:2: not 3 numbers \(time, 1 nets, i\(vvdd\)\): '1e-12 0 zero'"),
    ("0 0 0\n1e-12 0\n", "w.txt:2: not 3 numbers"),
    ("0 0 0 0\n", "w.txt:1: not 3 numbers"),
    ("0 0 0\n", "holds 1 point"),
    ("0 0 0\n3e-8 0 0\n", "runs from 0 to 30 ns, not from 0 to 40 ns"),
])
def test_a_garbled_or_short_wave_fails(tmp_path, text, says):
    (tmp_path / "w.txt").write_text(text)
    with pytest.raises(excursion.ExcursionError, match=f"dly2: .*{says}"):
        excursion.read_wave(tmp_path / "w.txt", "dly2", 3)


def test_without_signoff_the_bench_exits_1():
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "excursion.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    assert done.returncode == 1 and "SIGNOFF_VDD is not set" in done.stderr and not done.stdout


# ---- One ngspice run, the inverter chain at tt, 3.3 V, 25 C ------------------------------------------------------

# A node measured apart from the bench: a pulse source in place of the bench's pwl (the same 0.2 ns 20-80 % slew,
# other start times), a 2 ps step in place of 5 ps, and ngspice's own max and min measures.
MEAS = """* {cell}, {node}'s extremes by .meas
.include "header.spice"
.include "{netlist}"
xdut A X VDD VSS {cell}
vvdd VDD 0 3.3
vvss VSS 0 0
va A 0 pulse(0 3.3 0.5n 0.333333333n 0.333333333n 19.666666667n 40n)
cl X VSS 10f
.control
set num_threads=1
tran 2p 40.5n 0 2p
meas tran top max v(xdut.{node})
meas tran bottom min v(xdut.{node})
echo "node_v = $&top $&bottom"
quit
.endc
.end
"""


def _measured(folder, cell, netlist, node):
    """(greatest, least) of the node by the .meas deck, V."""
    (folder / "meas.sp").write_text(MEAS.format(cell=cell, netlist=netlist, node=node))
    done = subprocess.run(["ngspice", "-b", "meas.sp"], cwd=folder, capture_output=True, text=True)
    found = re.findall(r"^node_v = (\S+) (\S+)$", done.stdout, re.M)
    assert done.returncode == 0 and len(found) == 1, done.stdout[-2000:]
    return float(found[0][0]), float(found[0][1])


def test_bench_agrees_with_a_meas_deck_within_20_mv(tmp_path, monkeypatch):
    folder = _ngspice_folder(tmp_path, monkeypatch)
    found, charges = excursion.run_case("chain", "ebd_chain_1", (), VDD, folder / "header.spice", CHAIN, folder)
    mid = [item for item in found if item[1] == "mid"]
    top = VDD + max(volts for volts, *_, rail in mid if rail == "VDD")
    bottom = -max(volts for volts, *_, rail in mid if rail == "VSS")
    assert len(mid) == 4 and charges["rise"] > VDD * 10 and charges["fall"] > 0, (found, charges)
    assert (top, bottom) == pytest.approx(_measured(folder, "ebd_chain_1", CHAIN, "mid"), abs=0.02)


def test_an_unknown_probe_fails_the_run(tmp_path, monkeypatch):
    # ngspice names an unknown vector of wrdata on stderr alone and exits 0; spicebench reads both streams
    folder = _ngspice_folder(tmp_path, monkeypatch)
    (folder / "probe.sp").write_text("* unknown probe\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nwrdata w.txt v(nosuch)\n"
                                     "quit\n.endc\n.end\n")
    with pytest.raises(excursion.ExcursionError, match="ngspice failed"):
        excursion.spicebench.ngspice(folder, "probe.sp", "probe.log", excursion.ExcursionError)


@pytest.mark.parametrize("argv", [["--cell"], ["--node", "ebd_x_1"], ["--cell", "ebd_x_1", "stray"]])
def test_arguments_other_than_cell_fail(argv, capsys):
    assert excursion.main(argv) == 1
    assert "takes no argument, or --cell CELL" in capsys.readouterr().err


def generated_cell_names(bench, tmp_path, monkeypatch, capsys, *argv, names=True):
    """The figures' names (or, without names, the lines) that a bench's main prints with --cell ebd_gen_1 and argv,
    in sign-off's environment, on the hand-written chain under that name."""
    folder = _ngspice_folder(tmp_path, monkeypatch)
    (folder / "gen.spice").write_text(CHAIN.read_text().replace("ebd_chain_1", "ebd_gen_1"))
    for name, value in (("SIGNOFF_VDD", str(VDD)), ("SIGNOFF_HEADER", str(folder / "header.spice")),
                        ("SIGNOFF_NETLIST", str(folder / "gen.spice")), ("SIGNOFF_DIR", str(folder))):
        monkeypatch.setenv(name, value)
    assert bench.main(["--cell", "ebd_gen_1", *argv]) == 0
    lines = capsys.readouterr().out.splitlines()
    return [line.split(" = ")[0] for line in lines] if names else lines


def test_a_generated_cell_runs_alone(tmp_path, monkeypatch, capsys):
    names = generated_cell_names(excursion, tmp_path, monkeypatch, capsys)
    assert names == ["excursion_v", "ebd_gen_1_v", "ebd_gen_1_q_rise_fc", "ebd_gen_1_q_fall_fc"]


# ---- ebd_dly2_1 as extracted, at tt ----------------------------------------------------------------------------------

EXTRACTED = ROOT / "build" / "extracted" / "ebd_dly2_1.spice"

@pytest.fixture(scope="module")
def extracted_folder(tmp_path_factory):
    subprocess.run(["make", "extracted"], cwd=ROOT, check=True, capture_output=True)
    with pytest.MonkeyPatch.context() as patch:
        yield _ngspice_folder(tmp_path_factory.mktemp("extracted"), patch), dict(os.environ)


def test_the_worst_node_agrees_with_a_meas_deck_within_20_mv(extracted_folder, monkeypatch):
    folder, env = extracted_folder
    monkeypatch.setenv("SPICE_USERINIT_DIR", env["SPICE_USERINIT_DIR"])
    found, _ = excursion.run_case("dly2", "ebd_dly2_1", (), VDD, folder / "header.spice", EXTRACTED, folder)
    volts, node, _, rail = found[0]
    top, bottom = _measured(folder, "ebd_dly2_1", EXTRACTED, node)
    assert volts == pytest.approx(top - VDD if rail == "VDD" else -bottom, abs=0.02), (node, top, bottom)


def test_more_load_draws_its_capacitance_times_vdd_on_the_rising_edge_alone(tmp_path, monkeypatch):
    # 20 fF more on X: X's rise takes 20 fF x 3.3 V = 66 fC more from VDD, and its fall none. The chain's last
    # inverter sees the same input edge at either load, so its crowbar charge does not move with the load.
    folder = _ngspice_folder(tmp_path, monkeypatch)
    charges = []
    for load in (10.0, 30.0):
        monkeypatch.setattr(excursion.delays, "LOAD_FF", load)
        charges.append(excursion.run_case("chain", "ebd_chain_1", (), VDD, folder / "header.spice", CHAIN, folder)[1])
    assert charges[1]["rise"] - charges[0]["rise"] == pytest.approx(20.0 * VDD, rel=0.03), charges
    assert abs(charges[1]["fall"] - charges[0]["fall"]) < 0.03 * 20.0 * VDD, charges


@pytest.mark.parametrize("stderr, fails", [("Warning: Dynamic gmin stepping failed\n", False),
                                           ("Error: no such vector v(nosuch)\n", True), ("", False)])
def test_only_error_lines_of_ngspice_s_stderr_fail_a_run(tmp_path, monkeypatch, stderr, fails):
    done = subprocess.CompletedProcess([], 0, stdout="Circuit: x\n", stderr=stderr)
    monkeypatch.setattr(excursion.spicebench.subprocess, "run", lambda *args, **kwargs: done)
    if fails:
        with pytest.raises(excursion.ExcursionError, match="ngspice failed"):
            excursion.spicebench.ngspice(tmp_path, "d.sp", "d.log", excursion.ExcursionError)
    else:
        excursion.spicebench.ngspice(tmp_path, "d.sp", "d.log", excursion.ExcursionError)

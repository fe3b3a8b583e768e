import importlib.util
import os
import re
import subprocess
import sys

import pytest

from conftest import CASES, ROOT, SPEC_ROWS, holds

spec = importlib.util.spec_from_file_location("hyst", ROOT / "benches" / "hyst.py")
hyst = importlib.util.module_from_spec(spec)
spec.loader.exec_module(hyst)

VDD = 3.3


def sweep(switch, rising, vdd=VDD):
    """A sweep that crosses VDD/2 exactly at A = switch: X on one rail, then a 1 mV step to the other."""
    if rising:
        return [(0.0, 0.0), (switch - 0.0005, 0.0), (switch + 0.0005, vdd), (vdd, vdd)]
    return [(vdd, vdd), (switch + 0.0005, vdd), (switch - 0.0005, 0.0), (0.0, 0.0)]


def window(vlh, vhl, vdd=VDD):
    return hyst.figures(sweep(vlh, True, vdd), sweep(vhl, False, vdd), vdd)


def test_figures_by_hand():
    f = window(2.2, 1.05)
    assert f["vlh"] == pytest.approx(2.2, abs=1e-9) and f["vhl"] == pytest.approx(1.05, abs=1e-9)
    # By hand at 3.3 V: 2.2/3.3 = 0.6667, 1.05/3.3 = 0.3182, (2.2 - 1.05)/3.3 = 0.3485, min(1.05, 1.1)/3.3 = 0.3182.
    assert (f["vlh_frac"], f["vhl_frac"], f["vh_frac"], f["margin_frac"]) == pytest.approx((0.6667, 0.3182, 0.3485, 0.3182), abs=1e-4)


def test_crossing_is_interpolated_between_the_points():
    points = [(0.0, 0.0), (1.0, 0.0), (1.001, 0.4 * VDD), (1.002, VDD), (VDD, VDD)]
    # X passes 1.65 V a quarter of the way from 1.001 (1.32 V) to 1.002 (3.3 V): 0.33/1.98 of 1 mV.
    assert hyst.crossing(points, VDD, True, "up") == pytest.approx(1.001 + 0.001 * 0.33 / 1.98, abs=1e-12)


@pytest.mark.parametrize("vlh, vhl, smaller", [(2.0, 0.8, "vhl"), (2.9, 1.5, "vdd - vlh")])
def test_margin_takes_the_least_of_vhl_and_vdd_less_vlh(vlh, vhl, smaller):
    f = window(vlh, vhl)
    assert f["margin_frac"] == pytest.approx((vhl if smaller == "vhl" else VDD - vlh) / VDD, abs=1e-9)


def test_latched_high_fails_rather_than_reading_a_margin():
    up = sweep(2.2, True)
    down = [(a, VDD) for a, _ in reversed(up)]  # X never switches back
    with pytest.raises(hyst.HystError, match="down sweep: X never crosses 1.65 V: the buffer is latched high"):
        hyst.figures(up, down, VDD)


def test_latched_low_fails():
    up = [(a, 0.0) for a, _ in sweep(2.2, True)]
    with pytest.raises(hyst.HystError, match="up sweep: X never crosses 1.65 V: the buffer is latched low"):
        hyst.figures(up, sweep(1.0, False), VDD)


def test_two_crossings_fail():
    up = [(0.0, 0.0), (1.0, 0.0), (1.001, VDD), (2.0, VDD), (2.001, 0.0), (2.5, 0.0), (2.501, VDD), (VDD, VDD)]
    with pytest.raises(hyst.HystError, match="up sweep: X crosses 1.65 V 3 times"):
        hyst.crossing(up, VDD, True, "up sweep")


def test_x_starting_on_the_wrong_rail_fails():
    with pytest.raises(hyst.HystError, match="X starts at 3.3 V, not on the low side"):
        hyst.crossing([(0.0, VDD), (1.0, 0.0), (VDD, VDD)], VDD, True, "up sweep")


def test_a_sweep_cut_short_fails():
    with pytest.raises(hyst.HystError, match="runs from 0 to 2 V, not from 0 to 3.3 V"):
        hyst.crossing([(0.0, 0.0), (1.0, 0.0), (1.001, VDD), (2.0, VDD)], VDD, True, "up sweep")


def test_no_supply_fails():
    with pytest.raises(hyst.HystError, match="above 0 V"):
        hyst.figures(sweep(1.0, True), sweep(0.5, False), 0.0)


# Each row on the bench's figures: a window 2 mV inside the limit passes it and one 2 mV past it does not.


@pytest.mark.parametrize("row, inside, past", [
    ("stbuf_upper", (0.6 * VDD + 0.002, 1.0), (0.6 * VDD - 0.002, 1.0)),
    ("stbuf_lower", (2.2, 0.4 * VDD - 0.002), (2.2, 0.4 * VDD + 0.002)),
    ("stbuf_hysteresis", (2.2, 2.2 - 0.2 * VDD - 0.002), (2.2, 2.2 - 0.2 * VDD + 0.002)),
    ("stbuf_margin", (2.2, 0.2 * VDD + 0.002), (2.2, 0.2 * VDD - 0.002)),       # vhl the smaller
    ("stbuf_margin", (0.8 * VDD - 0.002, 1.2), (0.8 * VDD + 0.002, 1.2)),       # vdd - vlh the smaller
    ("dly2_trigger_margin", (2.2, 0.2 * VDD + 0.002), (2.2, 0.2 * VDD - 0.002)),
    ("dly3_trigger_margin", (2.2, 0.2 * VDD + 0.002), (2.2, 0.2 * VDD - 0.002)),
    ("dly3_trigger_margin", (0.8 * VDD - 0.002, 1.2), (0.8 * VDD + 0.002, 1.2)),
])
def test_a_window_just_past_each_limit(row, inside, past):
    figure = SPEC_ROWS[row]["figure"].split(".")[1]
    assert holds(row, window(*inside)[figure])
    assert not holds(row, window(*past)[figure])


@pytest.mark.parametrize("text, says", [
    ("", "holds 0 point"),
    ("0 0\n", "holds 1 point"),
    ("0 0\n0.001 zero\n", r"hyst_up.txt:2: not a pair of numbers: '0.001 zero'"),
    ("0 0\n0.001\n", r"hyst_up.txt:2: not a pair of numbers"),
    ("0 0 1\n", r"hyst_up.txt:1: not a pair of numbers"),
])
def test_garbled_sweep_output_fails(tmp_path, text, says):
    (tmp_path / "hyst_up.txt").write_text(text)
    with pytest.raises(hyst.HystError, match=says):
        hyst.read_sweep(tmp_path / "hyst_up.txt")


def test_missing_sweep_output_fails(tmp_path):
    with pytest.raises(hyst.HystError, match="the sweep can't be read"):
        hyst.read_sweep(tmp_path / "hyst_up.txt")


def test_without_signoff_the_bench_exits_1(monkeypatch, capsys):
    for name in ("SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert hyst.main() == 1
    assert "SIGNOFF_VDD is not set" in capsys.readouterr().err


# ---- Real ngspice runs, on the committed schematic of ebd_stbuf_1 at tt, 3.3 V, 25 C --------------------------------

def _ngspice_folder(tmp_path, monkeypatch):
    """header.spice (the hv models at tt, 25 C) and cells.spice (the committed CDL) in tmp_path, and the kit's PSP model
    loaded from a start-up file of the test's own, as sign-off's own start-up file does."""
    kit = os.environ.get("PDK_ROOT")
    assert kit, "PDK_ROOT must name the folder that holds ihp-sg13g2"
    models = f"{kit}/ihp-sg13g2/libs.tech/ngspice"
    (tmp_path / "header.spice").write_text(f'.lib "{models}/models/cornerMOShv.lib" mos_tt\n.temp 25\n.param vdd=3.3\n')
    (tmp_path / "cells.spice").write_text((ROOT / "cdl" / "ebd_stbuf_1.cdl").read_text())
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text(f"set num_threads=1\nosdi {models}/osdi/psp103.osdi\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    return tmp_path


def test_an_ngspice_error_fails(tmp_path, monkeypatch):
    folder = _ngspice_folder(tmp_path, monkeypatch)
    with pytest.raises(hyst.HystError, match="ngspice failed"):
        hyst.run(VDD, folder / "noheader.spice", folder / "cells.spice", folder)


@pytest.mark.parametrize("text, says", [
    (".subckt ebd_stbuf_1 A X VDD VSS\n.ends\n", None),
    (".SUBCKT ebd_stbuf_1\n+ A X VDD VSS\n.ENDS\n", None),
    (".subckt ebd_stbuf_1 X A VDD VSS\n.ends\n", "has ports X A VDD VSS, not A X VDD VSS"),
    (".subckt ebd_inv_1 A Y VDD VSS\n.ends\n", "no .subckt ebd_stbuf_1"),
])
def test_netlist_ports_are_the_deck_s(tmp_path, text, says):
    (tmp_path / "cells.spice").write_text(text)
    if says is None:
        hyst.check_ports(tmp_path / "cells.spice")
    else:
        with pytest.raises(hyst.HystError, match=says):
            hyst.check_ports(tmp_path / "cells.spice")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(hyst.HystError, match="the netlist can't be read"):
        hyst.check_ports(tmp_path / "cells.spice")


def test_dc_sweeps_agree_with_a_slow_triangle_within_10_mv(tmp_path, monkeypatch):
    folder = _ngspice_folder(tmp_path, monkeypatch)
    dc = hyst.run(VDD, folder / "header.spice", folder / "cells.spice", folder)
    (folder / "triangle.sp").write_text((CASES / "hyst" / "triangle.sp").read_text())
    done = subprocess.run(["ngspice", "-b", "triangle.sp"], cwd=folder, capture_output=True, text=True)
    tri = {name: float(value) for name, value in re.findall(r"^(tri_v\w+) = (\S+)$", done.stdout, re.M)}
    assert set(tri) == {"tri_vlh", "tri_vhl"}, done.stdout[-2000:]
    assert abs(tri["tri_vlh"] - dc["vlh"]) <= 0.010 and abs(tri["tri_vhl"] - dc["vhl"]) <= 0.010, (tri, dc)
    assert dc["vlh"] > dc["vhl"] + 0.2 * VDD  # a window, not two readings of one trip point


# ---- --cell and --node: the trigger's own input node inside a cell -------------------------------------------------

# The deck of the default mode, as it was before --cell and --node: the default must not change.
DEFAULT_DECK = """* hyst: ebd_stbuf_1, A swept 0 -> 3.3 V -> 0 in 1 mV steps
.include "h.spice"
.include "c.spice"
xdut A X VDD VSS ebd_stbuf_1
vvdd VDD 0 3.3
vvss VSS 0 0
va A 0 0
.control
set wr_singlescale
option numdgt=10
dc va 0 3.3 0.001
wrdata hyst_up.txt v(X)
dc va 3.3 0 -0.001
wrdata hyst_down.txt v(X)
quit
.endc
.end
"""


def test_default_deck_is_unchanged():
    assert hyst.options([]) == ("ebd_stbuf_1", None)
    assert hyst.deck(VDD, "h.spice", "c.spice") == DEFAULT_DECK


def test_node_deck_drives_the_flattened_node_and_holds_a_low():
    text = hyst.deck(VDD, "h.spice", "c.spice", *hyst.options(["--cell", "ebd_dly2_1", "--node", "trig"]))
    lines = text.splitlines()
    assert "xdut A X VDD VSS ebd_dly2_1" in lines and "va A 0 0" in lines and "vnode xdut.trig 0 0" in lines
    assert "dc vnode 0 3.3 0.001" in lines and "dc vnode 3.3 0 -0.001" in lines
    assert not any(line.startswith("dc va") for line in lines)


@pytest.mark.parametrize("argv, says", [
    (["--nodes", "trig"], "unrecognized arguments: --nodes trig"),
    (["--no", "trig"], "unrecognized arguments: --no trig"),  # no abbreviations
    (["--node"], "argument --node: expected one argument"),
    (["--cell", "ebd_dly2_1", "--node"], "argument --node: expected one argument"),
    (["--node", "--cell", "ebd_dly2_1"], "argument --node: expected one argument"),
    (["--cell"], "argument --cell: expected one argument"),
    (["trig"], "unrecognized arguments: trig"),
    (["--node", "x1.trig"], "--node 'x1.trig' is no SPICE name"),
])
def test_argument_errors_exit_1_before_anything_runs(tmp_path, monkeypatch, capsys, argv, says):
    for name, value in (("SIGNOFF_VDD", "3.3"), ("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"), ("SIGNOFF_DIR", str(tmp_path))):
        monkeypatch.setenv(name, value)
    assert hyst.main(argv) == 1
    assert f"hyst: refused: {says}" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_the_script_exits_1_on_an_option_without_its_value():
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "hyst.py"), "--cell", "ebd_dly2_1", "--node"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1 and "argument --node: expected one argument" in done.stderr and done.stdout == ""


@pytest.mark.parametrize("case", ["trigger_cell.sp", "trig_continued.sp"])
def test_a_cell_that_uses_the_node_is_taken(case):
    hyst.check_ports(CASES / "hyst" / case, "ebd_dly2_1")
    hyst.check_node(CASES / "hyst" / case, "ebd_dly2_1", "trig")
    hyst.check_node(CASES / "hyst" / case, "ebd_dly2_1", "TRIG")  # ngspice's names have no case


def test_a_cell_without_the_node_is_refused_before_ngspice_runs(tmp_path):
    netlist = CASES / "hyst" / "no_trig.sp"
    hyst.check_ports(netlist, "ebd_dly2_1")  # the ports are right: the node alone is wrong
    with pytest.raises(hyst.HystError, match=rf"{re.escape(str(netlist))}: .subckt ebd_dly2_1 uses no node trig:"):
        hyst.run(VDD, tmp_path / "header.spice", netlist, tmp_path, "ebd_dly2_1", "trig")
    assert list(tmp_path.iterdir()) == []  # no deck written, ngspice never ran
    hyst.check_node(netlist, "ebd_other_1", "trig")  # the other cell's trig is found in its own body


@pytest.mark.parametrize("text, node, says", [
    (".subckt ebd_dly2_1 A X VDD VSS\nxm1 X trig VSS VSS sg13_hv_nmos w=1u l=1u\n.ends\n", "trig", None),
    (".subckt ebd_dly2_1 A X VDD VSS\nxm1 X n1 VSS VSS sg13_hv_nmos w=1u l=1u $ trig\n.ends\n", "trig", "uses no node trig"),
    (".subckt ebd_dly2_1 A X VDD VSS\nxm1 X n1 VSS VSS sg13_hv_nmos w=1u l=1u\n.ends\nxm2 trig A 0 0 n\n", "trig",
     "uses no node trig"),  # after .ends: the top level's, not the cell's
    (".subckt ebd_dly2_1 A X VDD VSS\nxm1 X A VSS VSS sg13_hv_nmos w=1u l=1u\n.ends\n", "A", "node A is a port"),
    (".subckt ebd_dly2_1 A X VDD VSS\nxtrig X A VSS VSS sg13_hv_nmos w=1u l=1u\n.ends\n", "trig",
     "uses no node trig"),  # an element's name is no node
])
def test_node_check_by_hand(tmp_path, text, node, says):
    (tmp_path / "cells.spice").write_text(text)
    if says is None:
        hyst.check_node(tmp_path / "cells.spice", "ebd_dly2_1", node)
    else:
        with pytest.raises(hyst.HystError, match=says):
            hyst.check_node(tmp_path / "cells.spice", "ebd_dly2_1", node)


def test_ports_are_still_checked_with_node(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt ebd_dly2_1 A X VSS VDD\nxm1 X trig VSS VSS n w=1u l=1u\n.ends\n")
    with pytest.raises(hyst.HystError, match="has ports A X VSS VDD, not A X VDD VSS"):
        hyst.run(VDD, tmp_path / "h.spice", tmp_path / "cells.spice", tmp_path, "ebd_dly2_1", "trig")


# The trigger of tests/cases/hyst/trigger_cell.sp alone, its input driven by a source, written apart from the bench:
# the same devices and sizes, swept up and down in 1 mV steps, each threshold read by ngspice's own meas.
TRIGGER_ALONE = """* trigger of trigger_cell.sp alone, input trig driven
.include "header.spice"
vvdd VDD 0 3.3
vvss VSS 0 0
vin trig 0 0
xM1 nx trig VDD VDD sg13_hv_pmos w=0.7u l=0.45u ng=1 m=1
xM2 nx trig VSS VSS sg13_hv_nmos w=0.35u l=0.45u ng=1 m=1
xM3 X nx VDD VDD sg13_hv_pmos w=1.4u l=0.45u ng=1 m=1
xM4 X nx VSS VSS sg13_hv_nmos w=0.7u l=0.45u ng=1 m=1
xM5 int_p VSS VDD VDD sg13_hv_pmos w=1.0u l=0.5u ng=1 m=1
xM6 nx X int_p VDD sg13_hv_pmos w=1.0u l=0.45u ng=1 m=1
xM7 nx X int_n VSS sg13_hv_nmos w=0.35u l=0.45u ng=1 m=1
xM8 int_n VDD VSS VSS sg13_hv_nmos w=0.35u l=1.2u ng=1 m=1
.control
set num_threads=1
dc vin 0 3.3 0.001
meas dc alone_vlh when v(X)=1.65 rise=1
echo "alone_vlh = $&alone_vlh"
dc vin 3.3 0 -0.001
meas dc alone_vhl when v(X)=1.65 fall=1
echo "alone_vhl = $&alone_vhl"
quit
.endc
.end
"""


def test_node_sweep_agrees_with_the_trigger_alone_within_10_mv(tmp_path, monkeypatch):
    folder = _ngspice_folder(tmp_path, monkeypatch)
    node = hyst.run(VDD, folder / "header.spice", CASES / "hyst" / "trigger_cell.sp", folder, "ebd_dly2_1", "trig")
    assert "vnode xdut.trig 0 0" in (folder / "hyst.sp").read_text().splitlines()
    (folder / "alone.sp").write_text(TRIGGER_ALONE)
    done = subprocess.run(["ngspice", "-b", "alone.sp"], cwd=folder, capture_output=True, text=True)
    alone = {name: float(value) for name, value in re.findall(r"^(alone_v\w+) = (\S+)$", done.stdout, re.M)}
    assert done.returncode == 0 and set(alone) == {"alone_vlh", "alone_vhl"}, done.stdout[-2000:]
    assert abs(alone["alone_vlh"] - node["vlh"]) <= 0.010 and abs(alone["alone_vhl"] - node["vhl"]) <= 0.010, (alone, node)
    assert node["vlh"] > node["vhl"] + 0.2 * VDD  # a window, not two readings of one trip point

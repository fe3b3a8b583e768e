"""Bench hyst (benches/hyst.py): its figures from hand-made sweeps, its refusals, and a second check of its DC
sweeps against a slow triangle transient (tests/cases/hyst/triangle.sp) on the committed schematic of ebd_stbuf_1."""

import importlib.util
import os
import re
import subprocess
import tomllib

import pytest

from conftest import CASES, ROOT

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


# Each row of the specification on the bench's figures, read from the locked limits file: a window 2 mV inside the
# limit passes it and one 2 mV past it does not.
LIMITS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "ebbdelay.limits.toml").read_text())["spec"]}


@pytest.mark.parametrize("row, inside, past", [
    ("stbuf_upper", (0.6 * VDD + 0.002, 1.0), (0.6 * VDD - 0.002, 1.0)),
    ("stbuf_lower", (2.2, 0.4 * VDD - 0.002), (2.2, 0.4 * VDD + 0.002)),
    ("stbuf_hysteresis", (2.2, 2.2 - 0.2 * VDD - 0.002), (2.2, 2.2 - 0.2 * VDD + 0.002)),
    ("stbuf_margin", (2.2, 0.2 * VDD + 0.002), (2.2, 0.2 * VDD - 0.002)),       # vhl the smaller
    ("stbuf_margin", (0.8 * VDD - 0.002, 1.2), (0.8 * VDD + 0.002, 1.2)),       # vdd - vlh the smaller
])
def test_a_window_just_past_each_limit(row, inside, past):
    limit = LIMITS[row]
    figure = limit["figure"].split(".")[1]

    def holds(value):
        return value >= limit["min"] if "min" in limit else value <= limit["max"]

    assert holds(window(*inside)[figure])
    assert not holds(window(*past)[figure])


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

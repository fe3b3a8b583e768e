import functools
import re

import pytest

import hyst
import skew
from conftest import CASES, ROOT

STBUF, TABLE_CELL, DLY3, PDLY = "ebd_stbuf_1", "ebd_dly2_1", "ebd_dly3_1", "ebd_pdly2_1"


@functools.cache
def library():
    """The run's list for the library (reading the cell table checks each row against the kit: once)."""
    return tuple(skew.entries(ROOT))


def entry(cell=STBUF, code="11"):
    """The cell's entry; of ebd_pdly2_1, the code's (the widest by default)."""
    return next(e for e in library() if e.cell == cell and e.code in ("", code))


def outcome(margin, section="mos_sf", vdd=3.3, temp=25, status="ok", cell=STBUF):
    """A point by hand: VHL sets the margin."""
    task = skew.Task(entry(cell), section, vdd, temp, "n.spice", "f")
    if status != "ok":
        return skew.Outcome(task, status, message="down sweep: X never crosses: the buffer is latched high")
    vhl = margin * vdd
    figures = {"vlh": vdd - vhl - 0.1, "vhl": vhl, "margin_frac": margin}
    return skew.Outcome(task, "ok", figures)


def run(tmp_path, capsys, *argv, **points):
    code = skew.main(["--out", str(tmp_path / "skew.md"), "--work", str(tmp_path / "work"), *argv], ROOT, **points)
    out = capsys.readouterr()
    return code, out.out, out.err


def test_the_run_s_cells_come_from_the_table(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "generated.toml").write_text(
        '[[cell]]\nname = "ebd_dlya_1"\nstages = 2\nlength = 1.0\nschmitt = "off"\n\n'
        '[[cell]]\nname = "ebd_dlyb_1"\nstages = 1\nlength = 1.0\nschmitt = "on"\n')
    found = [(e.name, e.node, e.row) for e in skew.entries(tmp_path)]
    assert found == [(STBUF, None, "stbuf_margin"), ("ebd_dlyb_1", "trig", "dlyb_trigger_margin"),
                     *((f"{PDLY} code {code}", "trig", "pdly_margin") for code in ("00", "01", "10", "11"))]
    assert [e.cell for e in library()] == [STBUF, TABLE_CELL, DLY3, *[PDLY] * 4]  # the library's table today


def test_each_code_holds_its_bits_at_vdd():
    assert [(e.code, e.high) for e in library() if e.cell == PDLY] == [
        ("00", ()), ("01", ("D0",)), ("10", ("D1",)), ("11", ("D0", "D1"))]


@pytest.mark.parametrize("margins", [(0.30, 0.25, 0.27), (0.25, 0.30, 0.27), (0.27, 0.30, 0.25)])
def test_least_margin_is_the_least_point_in_any_order(margins):
    points = [outcome(m, temp=t) for m, t in zip(margins, (-40, 25, 125))]
    worst = skew.least(points)
    assert worst.margin == 0.25 and worst.where() == f"mos_sf 3.3 V {(-40, 25, 125)[margins.index(0.25)]} C"


def test_limits_are_the_rows_min():
    assert [(e.cell, skew.limit(ROOT, e.rows, e.row)) for e in library()] == [
        (STBUF, 0.20), (TABLE_CELL, 0.20), (DLY3, 0.20), *[(PDLY, 0.15)] * 4]


@pytest.mark.parametrize("cell", [STBUF, TABLE_CELL, PDLY])
def test_a_point_just_past_the_limit_is_a_miss(cell):
    limit = skew.limit(ROOT, entry(cell).rows, entry(cell).row)
    past, inside = outcome(limit - 0.001, "mos_fs", 3.0, -40, cell=cell), outcome(limit + 0.001, cell=cell)
    assert skew.verdict(past, limit) == "MISS" and skew.verdict(inside, limit) == "met"
    assert f"MISS: {limit - 0.001:.3f} < {limit:.2f} at mos_fs 3.0 V -40 C" in skew.line(past, limit)
    assert "MISS" not in skew.line(inside, limit)


def test_a_latched_point_is_no_margin():
    points = [outcome(0.30), outcome(None, "mos_fs", 3.6, -40, status="latched"), outcome(0.25)]
    worst = skew.least(points)
    assert worst.status == "latched" and worst.margin is None and skew.figure(worst) == "latched"
    assert worst.where() == "mos_fs 3.6 V -40 C" and skew.verdict(worst, 0.20) == "MISS"


def test_a_missing_netlist_fails_naming_the_file(tmp_path, capsys):
    code, out, err = run(tmp_path, capsys, "--extracted", str(tmp_path), "--cells", STBUF)
    assert code == 1 and f"{tmp_path / 'ebd_stbuf_1.spice'}: no such netlist" in err and out == ""
    assert not (tmp_path / "skew.md").exists() and not (tmp_path / "work").exists()


def test_the_full_list_fails_on_the_missing_pdly_netlist(tmp_path, capsys):
    for cell in (STBUF, TABLE_CELL, DLY3):
        (tmp_path / f"{cell}.spice").write_text(f".subckt {cell} A X VDD VSS\nxm1 X trig VSS VSS n\n.ends\n")
    code, _, err = run(tmp_path, capsys, "--extracted", str(tmp_path))
    assert code == 1 and f"{tmp_path / 'ebd_pdly2_1.spice'}: no such netlist" in err
    assert all(f"{cell}.spice" not in err for cell in (STBUF, TABLE_CELL, DLY3))


def test_an_unknown_cell_is_refused(tmp_path, capsys):
    code, out, err = run(tmp_path, capsys, "--cells", "ebd_stbuf_1,ebd_nope_1")
    assert code == 1 and "--cells: ebd_nope_1 not in the run's list (ebd_stbuf_1, ebd_dly2_1, ebd_dly3_1, ebd_pdly2_1)" in err
    assert out == "" and not (tmp_path / "work").exists()


def test_the_pdly_deck_holds_d0_d1_at_vdd_and_sweeps_trig():
    lines = hyst.deck(3.3, "h.spice", "n.spice", *entry(PDLY).hyst_args()).splitlines()
    for wanted in ("xdut A D0 D1 X VDD VSS ebd_pdly2_1", "va A 0 0", "vd0 D0 0 3.3", "vd1 D1 0 3.3",
                   "vnode xdut.trig 0 0", "dc vnode 0 3.3 0.001", "dc vnode 3.3 0 -0.001"):
        assert wanted in lines
    assert "D0 held at VDD, D1 held at VDD" in lines[0]


@pytest.mark.parametrize("section, temp", [("mos_sf", -40), ("mos_fs", 125)])
def test_the_header_names_the_section_and_the_temperature(section, temp):
    text = skew.header(section, 3.0, temp, "/kit/libs.tech/ngspice").splitlines()
    assert f'.lib "/kit/libs.tech/ngspice/models/cornerMOShv.lib" {section}' in text and f".temp {temp}" in text


# ---- Real ngspice runs: one point each -------------------------------------------------------------------------

ONE_POINT = dict(sections=("mos_sf",), vdds=(3.3,), temps=(25,))


def test_a_latched_sweep_reads_latched_and_exits_1(tmp_path, capsys):
    code, out, err = run(tmp_path, capsys, "--extracted", str(CASES / "skew" / "latched"), "--cells", STBUF, "-j", "1",
                         **ONE_POINT)
    assert code == 1 and "latched or failed: exit 1" in err
    assert re.search(r"^ebd_stbuf_1 +mos_sf  3.3 V    25 C  latched MISS: down sweep: X never crosses", out, re.M)
    assert "ebd_stbuf_1: least margin latched at mos_sf 3.3 V 25 C" in out
    summary = (tmp_path / "skew.md").read_text()
    assert "| ebd_stbuf_1 | pin A | latched | mos_sf 3.3 V 25 C | 0.20 (stbuf_margin) | MISS |" in summary


def test_one_point_on_the_committed_schematic(tmp_path, capsys):
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "ebd_stbuf_1.spice").write_text((ROOT / "cdl" / "ebd_stbuf_1.cdl").read_text())
    code, out, err = run(tmp_path, capsys, "--extracted", str(tmp_path / "extracted"), "--cells", STBUF, "-j", "1",
                         **ONE_POINT)
    assert code == 0, err
    found = re.search(r"^ebd_stbuf_1 +mos_sf  3.3 V    25 C  VLH (\S+) V  VHL (\S+) V  margin_frac (\S+)$", out, re.M)
    vlh, vhl, margin = map(float, found.groups())
    assert vlh - vhl > 0.2 * 3.3 and margin == pytest.approx(min(vhl, 3.3 - vlh) / 3.3, abs=0.001) and margin > 0.2
    point = tmp_path / "work" / "ebd_stbuf_1" / "mos_sf_3p3V_25C"
    assert '" mos_sf' in (point / "header.spice").read_text() and ".temp 25" in (point / "header.spice").read_text()
    assert "set num_threads=1" in (tmp_path / "work" / "worker1" / ".spiceinit").read_text().splitlines()
    report = (tmp_path / "skew.md").read_text()
    assert "Generated by `benches/skew.py`" in report and "cornerMOShv.lib`, sections `mos_sf`" in report
    assert f"| ebd_stbuf_1 | pin A | {margin:.3f} | mos_sf 3.3 V 25 C" in report

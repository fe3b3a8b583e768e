"""Bench pdly (benches/pdly.py): its figures from hand-made delays and sweeps (ngspice replaced by a writer of hand-made
wave and sweep files), its refusals, one real run on the stand-in schematic of ebd_pdly2_1
(tests/cases/pdly/ebd_pdly2_1.sp) against the sizing study, a second check of its window by a slow triangle
(tests/cases/pdly/triangle.sp), and a real latch (tests/cases/pdly/latched.sp)."""

import importlib.util
import os
import re
import subprocess
import sys

import pytest

from conftest import CASES, ROOT, SPEC_ROWS
from test_delays import wave
from test_hyst import _ngspice_folder, sweep

spec = importlib.util.spec_from_file_location("pdly", ROOT / "benches" / "pdly.py")
pdly = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pdly)

VDD = 3.3
NS = 1e-9
CASE_LIB = CASES / "pdly" / "pdly_case.lib"  # X's index_2 4 .. 100 fF
STANDIN = CASES / "pdly" / "ebd_pdly2_1.sp"


# ---- The step figure ------------------------------------------------------------------------------------------------

EVEN = [2.0, 2.5, 3.125, 3.90625]  # each step a fifth of the larger code's delay
HEAVY = [4.0, 5.0, 6.25, 7.8125]   # the same at 100 fF


def steps_of(rising, falling, rising_heavy=HEAVY, falling_heavy=HEAVY):
    """{(load pF, edge): delays (ns) of codes 00..11} at 4 and 100 fF."""
    return {(0.004, "rising"): rising, (0.004, "falling"): falling,
            (0.1, "rising"): rising_heavy, (0.1, "falling"): falling_heavy}


@pytest.mark.parametrize("found, least", [
    # 10->11 on the rising edge at 4 fF: (3.3 - 3.0) / 3.3
    (steps_of([2.0, 2.5, 3.0, 3.3], EVEN), 0.3 / 3.3),
    # 00->01 on the falling edge at 4 fF: (2.2 - 2.0) / 2.2
    (steps_of(EVEN, [2.0, 2.2, 3.0, 3.8]), 0.2 / 2.2),
    # 01->10 on the rising edge at 100 fF
    (steps_of(EVEN, EVEN, rising_heavy=[4.0, 5.0, 5.4, 7.0]), 0.4 / 5.4),
    # 10->11 on the falling edge at 100 fF
    (steps_of(EVEN, EVEN, falling_heavy=[4.0, 5.0, 6.25, 6.6]), 0.35 / 6.6),
])
def test_step_figure_is_the_least_step_over_codes_edges_and_loads(found, least):
    assert pdly.step_figure(found) == pytest.approx(least, abs=1e-12)
    assert least < 0.2 - 1e-3  # and it is below every other step (a fifth)


def test_a_swapped_01_10_order_gives_a_negative_figure():
    # D0 and D1 swapped: code 01 gives 10's delay and back: (2.9 - 3.2) / 2.9
    found = steps_of([2.5, 3.2, 2.9, 3.6], [2.5, 3.2, 2.9, 3.6])
    assert pdly.step_figure(found) == pytest.approx(-0.3 / 2.9, abs=1e-12)


# ---- The window ---------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("vlh, vhl, smaller", [(2.0, 0.8, "vhl"), (2.9, 1.5, "vdd - vlh")])
def test_margin_takes_the_least_of_vhl_and_vdd_less_vlh(vlh, vhl, smaller):
    found, latch = pdly.window_figures(sweep(vlh, True), sweep(vhl, False), VDD)
    assert latch is None and list(found) == ["vlh_frac", "vhl_frac", "margin_frac"]
    assert found["margin_frac"] == pytest.approx((vhl if smaller == "vhl" else VDD - vlh) / VDD, abs=1e-9)
    assert (found["vlh_frac"], found["vhl_frac"]) == pytest.approx((vlh / VDD, vhl / VDD), abs=1e-9)


@pytest.mark.parametrize("up, down, says", [
    (sweep(2.2, True), [(a, VDD) for a, _ in sweep(1.0, False)], "down sweep: X stays high from trig = 3.3 V to 0 V"),
    ([(a, 0.0) for a, _ in sweep(2.2, True)], sweep(1.0, False), "up sweep: X stays low from trig = 0 V to 3.3 V"),
    ([(a, VDD) for a, _ in sweep(2.2, True)], [(a, VDD) for a, _ in sweep(1.0, False)], "up sweep: X stays high"),
])
def test_a_sweep_that_never_switches_is_a_latch_not_a_margin(up, down, says):
    found, latch = pdly.window_figures(up, down, VDD)
    assert found is None and says in latch and "latched" in latch


@pytest.mark.parametrize("up, says", [
    ([(0.0, 0.0), (1.0, 0.0), (1.001, VDD), (2.0, VDD), (2.001, 0.0), (2.5, 0.0), (2.501, VDD), (VDD, VDD)],
     "X crosses 1.65 V 3 times"),
    ([(0.0, VDD), (1.0, VDD), (1.001, 0.0), (VDD, 0.0)], "X starts at 3.3 V, not on the low side"),
    ([(0.0, 0.0), (2.0, 0.0)], "runs from 0 to 2 V, not from 0 to 3.3 V"),  # cut short: no latch either
])
def test_other_faults_of_a_sweep_fail(up, says):
    with pytest.raises(pdly.PdlyError, match=says):
        pdly.window_figures(up, sweep(1.0, False), VDD)


# ---- The whole bench with ngspice replaced: hand-made wave and sweep files ------------------------------------------

def write_wave(path, rise_ns, fall_ns):
    path.write_text("".join(f"{t:.15e} {a:.15e} {x:.15e}\n" for t, a, x in wave(rise_ns, fall_ns)))


def write_sweep(path, points):
    path.write_text("".join(f"{a:.9f} {x:.9f}\n" for a, x in points))


def fake_ngspice(table, up, down, broken=None):
    """An ngspice that writes the files the bench's decks name: each transient's wave from table[(fF, code)] =
    (rising ns, falling ns), the window's sweeps from up and down. broken(name) may return text to write in place of
    a file, "missing" to write none, or "fail" for a failed run."""
    def run(folder, deck, log, error, start=""):
        name = deck.removesuffix(".sp")
        what = broken(name) if broken else None
        if what == "fail":
            raise error(f"{start}ngspice failed (exit 1); see {folder / log}")
        if name == "pdly_window":
            files = [(folder / "hyst_up.txt", up), (folder / "hyst_down.txt", down)]
        else:
            code, load = re.fullmatch(r"pdly_(\d\d)_(.+)fF", name).groups()
            files = [(folder / f"{name}.txt", table[(float(load), code)])]
        for path, given in files:
            if what == "missing":
                continue
            if isinstance(what, str):
                path.write_text(what)
            elif path.name.startswith("hyst_"):
                write_sweep(path, given)
            else:
                write_wave(path, *given)
    return run


def table_of(rising, falling):
    """{(fF, code): (rising, falling)} from the delays (ns) of codes 00..11 at 4 fF; at 100 fF each 1.25 times as long
    (the same step fractions)."""
    found = {}
    for k, code in enumerate(pdly.CODES):
        found[(4.0, code)] = (rising[k], falling[k])
        found[(100.0, code)] = (1.25 * rising[k], 1.25 * falling[k])
    return found


# The delays of "Sizing study of ebd_pdly2_1", run y (M8 units at L 2.5), as a hand-made table for the fake ngspice.
STUDY = table_of([2.449, 2.816, 3.186, 3.553], [2.789, 3.087, 3.407, 3.767])


def bench(tmp_path, monkeypatch, capsys, table=STUDY, up=None, down=None, broken=None, netlist=STANDIN,
          argv=("--liberty", str(CASE_LIB))):
    """The bench's main with sign-off's environment and the fake ngspice: (exit, {figure: text}, stderr)."""
    monkeypatch.setattr(pdly.spicebench, "ngspice",
                        fake_ngspice(table, up or sweep(2.46, True), down or sweep(0.93, False), broken))
    for name, value in (("SIGNOFF_VDD", "3.3"), ("SIGNOFF_TEMP", "25"), ("SIGNOFF_CORNER", "tt"),
                        ("SIGNOFF_HEADER", str(tmp_path / "header.spice")), ("SIGNOFF_NETLIST", str(netlist)),
                        ("SIGNOFF_DIR", str(tmp_path))):
        monkeypatch.setenv(name, value)
    code = pdly.main(list(argv))
    out, err = capsys.readouterr()
    printed = re.findall(r"^(\w+) = (\S+)$", out, re.M)
    assert len(printed) == out.count("\n"), out  # nothing else on stdout
    return code, dict(printed), err


def test_the_study_s_delays_by_hand(tmp_path, monkeypatch, capsys):
    code, printed, err = bench(tmp_path, monkeypatch, capsys)
    # By hand: the least step is the falling edge's 01 -> 10 (at either load), (3.407 - 3.087) / 3.407 = 0.093924;
    # window: 0.93 / 3.3 = 0.281818, 2.46 / 3.3 = 0.745455, margin min(0.93, 0.84) / 3.3 = 0.254545.
    assert code == 0 and err == ""
    assert list(printed) == ["step_min_frac", "vlh_frac", "vhl_frac", "margin_frac"]
    assert float(printed["step_min_frac"]) == pytest.approx(0.32 / 3.407, abs=1e-6)
    assert float(printed["margin_frac"]) == pytest.approx(0.84 / 3.3, abs=1e-6)
    assert float(printed["vlh_frac"]) == pytest.approx(2.46 / 3.3, abs=1e-6)
    assert float(printed["vhl_frac"]) == pytest.approx(0.93 / 3.3, abs=1e-6)
    listed = [line.split() for line in (tmp_path / "pdly_delays.txt").read_text().splitlines() if line[0] != "#"]
    assert [(edge, float(load)) for edge, load, *_ in listed] == [("rising", 4), ("rising", 100), ("falling", 4),
                                                                  ("falling", 100)]
    assert [float(d) for d in listed[2][2:]] == [2.789, 3.087, 3.407, 3.767]
    # the decks: D0 the low bit, D1 the high; the loads from the Liberty's index_2
    deck = (tmp_path / "pdly_01_100fF.sp").read_text().splitlines()
    assert {"vd0 D0 0 3.3", "vd1 D1 0 0", "cload X VSS 100f", "xdut A D0 D1 X VDD VSS ebd_pdly2_1"} <= set(deck)
    window = (tmp_path / "pdly_window.sp").read_text().splitlines()
    assert {"vd0 D0 0 3.3", "vd1 D1 0 3.3", "va A 0 0", "vnode xdut.trig 0 0"} <= set(window)
    assert sorted(p.name for p in tmp_path.glob("pdly_*.sp")) == sorted(
        [f"pdly_{c}_{f}fF.sp" for c in pdly.CODES for f in (4, 100)] + ["pdly_window.sp"])


def test_a_latched_window_prints_no_margin_but_the_step(tmp_path, monkeypatch, capsys):
    down = [(a, VDD) for a, _ in sweep(0.93, False)]  # X never switches back
    code, printed, err = bench(tmp_path, monkeypatch, capsys, down=down)
    assert code == 0 and list(printed) == ["step_min_frac"]
    assert float(printed["step_min_frac"]) == pytest.approx(0.32 / 3.407, abs=1e-6)
    assert "down sweep: X stays high" in err and "latched" in err and "no margin_frac" in err


@pytest.mark.parametrize("row, figure, value", [
    ("pdly_monotonic", "step_min_frac", 0.0799), ("pdly_monotonic", "step_min_frac", 0.0801),
    ("pdly_margin", "margin_frac", 0.1499), ("pdly_margin", "margin_frac", 0.1501),
])
def test_a_case_just_past_each_limit_prints_its_number(tmp_path, monkeypatch, capsys, row, figure, value):
    limit = SPEC_ROWS[row]
    assert limit["figure"] == f"pdly.{figure}" and limit["min"] in (0.08, 0.15)
    if figure == "step_min_frac":
        # 01 -> 10 on the rising edge at 100 fF: d10 = 4.0 ns, d01 = 4.0 (1 - value); every other step 0.2 or more
        # (at 4 fF and on the falling edge at 100 fF: 0.28, 0.219, 0.238)
        table = table_of([1.8, 2.5, 3.2, 4.2], [1.8, 2.5, 3.2, 4.2])
        for k, code in enumerate(pdly.CODES):
            table[(100.0, code)] = ([2.0, 4.0 * (1 - value), 4.0, 5.5][k], table[(100.0, code)][1])
        code, printed, _ = bench(tmp_path, monkeypatch, capsys, table=table)
    else:
        # vhl the smaller, vdd - vlh = 0.25 VDD
        code, printed, _ = bench(tmp_path, monkeypatch, capsys, up=sweep(0.75 * VDD, True),
                                 down=sweep(value * VDD, False))
    assert code == 0 and printed[figure] == f"{value:g}", printed  # the bench prints; sign-off judges
    assert (float(printed[figure]) >= limit["min"]) == (value > limit["min"])


@pytest.mark.parametrize("which, what, says", [
    ("pdly_10_4", "missing", "pdly_10_4fF.txt: the wave can't be read"),
    ("pdly_10_4", "0 0 0\n1e-9 zero 0\n", "pdly_10_4fF.txt:2: not three numbers"),
    ("pdly_11_100", "0 0 0\n1e-9 0 0\n", "runs from 0 to 1 ns, not from 0 to 40 ns"),
    ("pdly_00_4", "fail", "ebd_pdly2_1 code 00, 4 fF, both edges: ngspice failed"),
    ("pdly_window", "missing", "code 11 window: .*hyst_up.txt: the sweep can't be read"),
    ("pdly_window", "0 0\n0.001 x\n", "code 11 window: .*hyst_up.txt:2: not a pair of numbers"),
    ("pdly_window", "fail", "code 11 window: ngspice failed"),
])
def test_a_missing_or_garbled_file_or_a_failed_run_exits_1(tmp_path, monkeypatch, capsys, which, what, says):
    broken = lambda name: what if name.startswith(which) else None  # noqa: E731
    code, printed, err = bench(tmp_path, monkeypatch, capsys, broken=broken)
    assert code == 1 and printed == {} and re.search(says, err), err


def test_an_x_that_does_not_settle_in_its_half_period_exits_1(tmp_path, monkeypatch, capsys):
    table = dict(STUDY)
    table[(100.0, "11")] = (20.5, 3.0)  # X rises after the half period's end
    code, printed, err = bench(tmp_path, monkeypatch, capsys, table=table)
    assert code == 1 and printed == {} and "code 11, 100 fF, rising edge: X never crosses" in err, err


# ---- Refusals, before any simulation ------------------------------------------------------------------------------

def _with_index(text, group, index):
    """The case Liberty with the index_2 of the first table after `when : "<group>"` replaced."""
    head, tail = text.split(f'when : "{group}";', 1)
    return head + f'when : "{group}";' + re.sub(r'index_2 \("[^"]*"\)', f'index_2 ("{index}")', tail, count=1)


def test_the_case_liberty_gives_4_and_100_ff():
    assert pdly.shared_loads(CASE_LIB) == (0.004, 0.1)


def test_a_liberty_with_two_index_2_for_x_is_refused(tmp_path, monkeypatch, capsys):
    lib = tmp_path / "two.lib"
    lib.write_text(_with_index(CASE_LIB.read_text(), "D0&D1", "0.0005, 0.00121, 0.00292, 0.00707, 0.0171, 0.0414, 0.1"))
    with pytest.raises(pdly.PdlyError, match=rf"{re.escape(str(lib))}: the timing groups of pin X of ebd_pdly2_1 hold "
                                             r"2 index_2, not one \(design review T2\).*when D0&D1\) cell_rise"):
        pdly.shared_loads(lib)
    run = tmp_path / "run"
    run.mkdir()
    code, _, err = bench(run, monkeypatch, capsys, argv=("--liberty", str(lib)))
    assert code == 1 and "hold 2 index_2" in err and list(run.iterdir()) == []


def test_a_table_without_index_2_takes_its_template_s(tmp_path):
    text = CASE_LIB.read_text()
    head, tail = text.split('when : "!D0&D1";', 1)
    bare = head + 'when : "!D0&D1";' + re.sub(r'\s*index_2 \("[^"]*"\);', "", tail, count=1)
    (tmp_path / "same.lib").write_text(bare)
    assert pdly.shared_loads(tmp_path / "same.lib") == (0.004, 0.1)  # the template's index is the same
    other = bare.replace('    index_2 ("0.004,', '    index_2 ("0.002,', 1)  # the template's, not a table's
    (tmp_path / "other.lib").write_text(other)
    with pytest.raises(pdly.PdlyError, match="hold 2 index_2"):
        pdly.shared_loads(tmp_path / "other.lib")


@pytest.mark.parametrize("text, says", [
    ("library (l) { }", "0 cells ebd_pdly2_1, not 1"),
    ("library (l) { cell (ebd_pdly2_1) { pin (A) { direction : input; } } }", "ebd_pdly2_1 has 0 pins X, not 1"),
    ("library (l) { cell (ebd_pdly2_1) { pin (X) { direction : output; } } }", "pin X of ebd_pdly2_1 has no timing"),
    ("library (l) { cell (ebd_pdly2_1) { pin (X) { timing () { related_pin : \"A\"; } } } }", "holds no table"),
    ("library (l) { cell (ebd_pdly2_1) { pin (X) { timing () { cell_rise (t) { values (\"1\"); } } } } }",
     "no index_2, of its own or of its template"),
    ("library (l) { cell (ebd_pdly2_1) { pin (X) { timing () { cell_rise (t) { index_2 (\"0.1, x\"); } } } } }",
     "is not a list of numbers"),
    ("library (l) { cell (ebd_pdly2_1) { ", "the Liberty ends inside a group"),
    ("cell (ebd_pdly2_1) { }", "not a Liberty library group"),
])
def test_a_liberty_without_x_s_tables_is_refused(tmp_path, text, says):
    (tmp_path / "l.lib").write_text(text)
    with pytest.raises(pdly.PdlyError, match=says):
        pdly.shared_loads(tmp_path / "l.lib")


def test_each_corner_reads_its_own_committed_liberty(tmp_path):
    assert pdly.corner_liberty("tt") == ROOT / "lib" / "ebbdelay_tt_3p3V_25C.lib"
    assert pdly.corner_liberty("ss") == ROOT / "lib" / "ebbdelay_ss_3p0V_125C.lib"
    with pytest.raises(pdly.PdlyError, match=r"0 Liberty files ebbdelay_ff_\*.lib in .*lib, not 1"):
        pdly.corner_liberty("ff")
    for name in ("ebbdelay_tt_3p3V_25C.lib", "ebbdelay_tt_3p6V_-40C.lib"):
        (tmp_path / name).write_text("library (l) { }")
    with pytest.raises(pdly.PdlyError, match=r"2 Liberty files ebbdelay_tt_\*.lib in .*, not 1: ebbdelay_tt_3p3V_25C.lib, ebbdelay_tt_3p6V_-40C.lib"):
        pdly.corner_liberty("tt", tmp_path)
    with pytest.raises(pdly.PdlyError, match="is no corner name"):
        pdly.corner_liberty("*")


def test_sign_off_s_run_without_a_liberty_for_the_corner_is_refused(tmp_path, monkeypatch, capsys):
    code, printed, err = _bench_as_signoff(tmp_path, monkeypatch, capsys, "ff")
    assert code == 1 and printed == {} and "0 Liberty files ebbdelay_ff_" in err and list(tmp_path.iterdir()) == [], err


def test_a_liberty_without_the_cell_is_refused(tmp_path):
    path = tmp_path / "ebbdelay_tt_3p3V_25C.lib"
    path.write_text(CASE_LIB.read_text().replace("cell (ebd_pdly2_1)", "cell (ebd_other_1)"))
    with pytest.raises(pdly.PdlyError, match="0 cells ebd_pdly2_1, not 1"):
        pdly.shared_loads(path)


def test_the_committed_liberty_of_each_corner_gives_the_bench_its_two_loads():
    for corner in ("tt", "ss"):
        least, greatest = pdly.shared_loads(pdly.corner_liberty(corner))
        assert 0 < least < greatest == 0.1, (corner, least, greatest)


def _bench_as_signoff(tmp_path, monkeypatch, capsys, corner):
    """main() with no --liberty, the corner's Liberty from lib/."""
    run = lambda *a, **k: pytest.fail("a simulation ran")  # noqa: E731
    monkeypatch.setattr(pdly.spicebench, "ngspice", run)
    for name, value in (("SIGNOFF_VDD", "3.3"), ("SIGNOFF_CORNER", corner), ("SIGNOFF_HEADER", "h.spice"),
                        ("SIGNOFF_NETLIST", str(STANDIN)), ("SIGNOFF_DIR", str(tmp_path))):
        monkeypatch.setenv(name, value)
    code = pdly.main([])
    out, err = capsys.readouterr()
    return code, dict(re.findall(r"^(\w+) = (\S+)$", out, re.M)), err


@pytest.mark.parametrize("text, says", [
    (".subckt ebd_pdly2_1 A D0 D1 X VDD VSS\nxm1 X n1 VSS VSS sg13_hv_nmos w=1u l=1u\n.ends\n", "uses no node trig"),
    (".subckt ebd_pdly2_1 A D1 D0 X VDD VSS\nxm1 X trig VSS VSS sg13_hv_nmos w=1u l=1u\n.ends\n",
     "has ports A D1 D0 X VDD VSS, not A D0 D1 X VDD VSS"),
    (".subckt ebd_pdly2_1 A X VDD VSS\nxm1 X trig VSS VSS sg13_hv_nmos w=1u l=1u\n.ends\n",
     "has ports A X VDD VSS, not A D0 D1 X VDD VSS"),
    (".subckt ebd_pdly2_1 A D0 D1 X VDD VSS trig\n.ends\n", "has ports A D0 D1 X VDD VSS trig"),
    (".subckt ebd_dly2_1 A X VDD VSS\n.ends\n", "no .subckt ebd_pdly2_1"),
])
def test_a_netlist_without_trig_or_with_wrong_ports_is_refused(tmp_path, monkeypatch, capsys, text, says):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    run = tmp_path / "run"
    run.mkdir()
    code, printed, err = bench(run, monkeypatch, capsys, netlist=netlist,
                               broken=lambda name: pytest.fail("a simulation ran"))
    assert code == 1 and printed == {} and says in err and list(run.iterdir()) == [], err


@pytest.mark.parametrize("argv, says", [
    (["--liberty"], "argument --liberty: expected one argument"),
    (["--lib", "x.lib"], "unrecognized arguments: --lib x.lib"),
    (["x.lib"], "unrecognized arguments: x.lib"),
])
def test_argument_errors_exit_1(tmp_path, monkeypatch, capsys, argv, says):
    code, printed, err = bench(tmp_path, monkeypatch, capsys, argv=argv)
    assert code == 1 and printed == {} and f"pdly: refused: {says}" in err and list(tmp_path.iterdir()) == []


def test_without_signoff_the_bench_exits_1(monkeypatch, capsys):
    for name in ("SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert pdly.main([]) == 1
    assert "SIGNOFF_VDD is not set" in capsys.readouterr().err


# ---- Real ngspice runs on the stand-in schematic at tt, 3.3 V, 25 C -------------------------------------------------

@pytest.fixture(scope="module")
def standin_run(tmp_path_factory):
    """The bench as sign-off runs it (a script, its environment), on the stand-in netlist with the case Liberty's
    loads (4 and 100 fF): (exit, {figure: value}, stderr, folder)."""
    with pytest.MonkeyPatch.context() as patch:
        folder = _ngspice_folder(tmp_path_factory.mktemp("pdly"), patch)
        env = dict(os.environ, SIGNOFF_VDD="3.3", SIGNOFF_TEMP="25", SIGNOFF_CORNER="tt", SIGNOFF_DIR=str(folder),
                   SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(STANDIN))
        done = subprocess.run([sys.executable, str(ROOT / "benches" / "pdly.py"), "--liberty", str(CASE_LIB)],
                              cwd=ROOT, env=env, capture_output=True, text=True)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}
    return done.returncode, figures, done.stderr, folder


def test_the_stand_in_meets_the_sizing_study(standin_run):
    code, figures, err, _ = standin_run
    assert code == 0 and list(figures) == ["step_min_frac", "vlh_frac", "vhl_frac", "margin_frac"], err
    # "Sizing study of ebd_pdly2_1", run z (schematic, tt, 3.3 V, 25 C, 0.2 ns slew, 4 and 100 fF; 5 mV DC steps):
    # least step 0.101, margin min(0.268, 1 - 0.745) = 0.255
    assert figures["step_min_frac"] == pytest.approx(0.101, abs=0.005), figures
    assert figures["margin_frac"] == pytest.approx(0.255, abs=0.01), figures


def test_an_ngspice_error_fails(tmp_path, monkeypatch):
    folder = _ngspice_folder(tmp_path, monkeypatch)
    with pytest.raises(pdly.PdlyError, match="ebd_pdly2_1 code 00, 4 fF, both edges: ngspice failed"):
        pdly.run_steps(VDD, folder / "noheader.spice", STANDIN, folder, (0.004,))


def test_window_agrees_with_a_slow_triangle_within_10_mv(standin_run):
    code, figures, err, folder = standin_run
    assert code == 0, err
    (folder / "cells.spice").write_text(STANDIN.read_text())
    (folder / "triangle.sp").write_text((CASES / "pdly" / "triangle.sp").read_text())
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder / "init"))  # the fixture's start-up file
    done = subprocess.run(["ngspice", "-b", "triangle.sp"], cwd=folder, env=env, capture_output=True, text=True)
    tri = {name: float(value) for name, value in re.findall(r"^(tri_v\w+) = (\S+)$", done.stdout, re.M)}
    assert set(tri) == {"tri_vlh", "tri_vhl"}, done.stdout[-2000:]
    dc = {"vlh": figures["vlh_frac"] * VDD, "vhl": figures["vhl_frac"] * VDD}
    assert abs(tri["tri_vlh"] - dc["vlh"]) <= 0.010 and abs(tri["tri_vhl"] - dc["vhl"]) <= 0.010, (tri, dc)
    assert dc["vlh"] > dc["vhl"] + 0.2 * VDD  # a window, not two readings of one trip point


def test_a_real_latch_reads_as_a_latch(tmp_path, monkeypatch):
    folder = _ngspice_folder(tmp_path, monkeypatch)
    found, latch = pdly.run_window(VDD, folder / "header.spice", CASES / "pdly" / "latched.sp", folder)
    assert found is None and "down sweep: X stays high from trig = 3.3 V to 0 V" in latch, latch


# ---- Second check: a code step from the committed tt Liberty against the bench, on the extracted cell ----------------

EXTRACTED = ROOT / "build" / "extracted" / "ebd_pdly2_1.spice"
TT_LIB = ROOT / "lib" / "ebbdelay_tt_3p3V_25C.lib"


@pytest.fixture(scope="module")
def extracted_steps(tmp_path_factory):
    """The bench's transients of every code on the extracted ebd_pdly2_1 at tt, 3.3 V, 25 C (make extracted first:
    CI starts from a clean clone), at the least load of X's index in the committed tt Liberty."""
    subprocess.run(["make", "extracted"], cwd=ROOT, check=True, capture_output=True)
    least, _ = pdly.shared_loads(TT_LIB)
    with pytest.MonkeyPatch.context() as patch:
        folder = _ngspice_folder(tmp_path_factory.mktemp("extracted"), patch)
        found = pdly.run_steps(VDD, folder / "header.spice", EXTRACTED, folder, (least,))
    return least, found


def _table_entry(when, kind, load_pf):
    """The committed tt Liberty's entry of ebd_pdly2_1 X's timing group `when`, at 0.2 ns and load_pf."""
    from ebbdelay.char import liberty
    pin = liberty.read(TT_LIB).one("cell", "ebd_pdly2_1").one("pin", "X")
    (timing,) = [t for t in pin.find("timing") if t.attributes.get("when") == when]
    index_1, index_2, rows = liberty.table(timing.one(kind), kind)
    return rows[index_1.index(0.2)][index_2.index(load_pf)] * NS


@pytest.mark.parametrize("edge, kind", [("rising", "cell_rise"), ("falling", "cell_fall")])
def test_the_00_to_01_step_from_the_liberty_agrees_with_the_bench_within_5_percent(extracted_steps, edge, kind):
    """Code 00 is "!D0&!D1", code 01 (D0 high) "D0&!D1"; the step (d01 - d00) / d01 at 0.2 ns and the least load."""
    least, found = extracted_steps
    d00, d01 = (_table_entry(when, kind, least) for when in ("!D0&!D1", "D0&!D1"))
    bench = (found[(least, edge)][1] - found[(least, edge)][0]) / found[(least, edge)][1]
    table = (d01 - d00) / d01
    assert bench > 0.08 and abs(table - bench) <= 0.05 * bench, (table, bench, found)

import importlib.util
import itertools
import os
import re
import shutil
import subprocess

import numpy as np
import pytest

from conftest import CASES, ROOT, own_make_env
from test_excursion import generated_cell_names
from test_hyst import _ngspice_folder

spec = importlib.util.spec_from_file_location("supply", ROOT / "benches" / "supply.py")
supply = importlib.util.module_from_spec(spec)
spec.loader.exec_module(supply)

from ebbdelay.char import liberty  # noqa: E402

VDD = 3.3
NS, UA = 1e-9, 1e-6
H = supply.HALF
CHAIN = CASES / "excursion" / "chain.sp"


def wave(a, x, vdd_current, vss_current, load=((0, 0.0), (2 * H, 0.0))):
    """Points (t, A, X, I(VDD), I(VSS), I(load)), each a straight line between its (t, value) corners."""
    shapes = (a, x, vdd_current, vss_current, load)
    times = sorted({t for shape in shapes for t, _ in shape} | {0.0, 2 * H})
    columns = [np.interp(times, *zip(*shape)) for shape in shapes]
    return [(float(t), *map(float, values)) for t, *values in zip(times, *columns)]


def pulse(at, peak, width=20e-12):
    """A current at rest at 0 with a triangle to peak (A) at time at."""
    return [(0, 0.0), (at - width, 0.0), (at, peak), (at + width, 0.0), (2 * H, 0.0)]


A_UP = [(0, 0.0), (0.1 * NS, 0.0), (0.43 * NS, VDD), (20.1 * NS, VDD), (20.43 * NS, 0.0), (2 * H, 0.0)]
X_UP = [(0, 0.0), (1.0 * NS, 0.0), (1.3 * NS, VDD), (21.0 * NS, VDD), (21.3 * NS, 0.0), (2 * H, 0.0)]


def edges_of(points, vdd=VDD):
    return {edge: supply.edge_figures(points, vdd, start, "c", edge) for edge, start in supply.EDGES}


# ---- Peaks, times and charges of hand-made waves ----------------------------------------------------------------

def test_peaks_name_their_edge_rail_and_time():
    points = wave(A_UP, X_UP, pulse(1.1 * NS, 150 * UA), pulse(21.2 * NS, 210 * UA))
    edges = edges_of(points)
    mid_rise, mid_fall = 0.1 * NS + 0.33 * NS / 2, 20.1 * NS + 0.33 * NS / 2
    assert edges["rise"]["peak"]["vdd"][0] == pytest.approx(150 * UA)
    assert edges["rise"]["peak"]["vdd"][1] == pytest.approx(1.1 * NS - mid_rise)
    assert edges["fall"]["peak"]["vss"][0] == pytest.approx(210 * UA)
    assert edges["fall"]["peak"]["vss"][1] == pytest.approx(21.2 * NS - mid_fall)
    assert edges["rise"]["peak"]["vss"][0] == pytest.approx(0) and edges["fall"]["peak"]["vdd"][0] == pytest.approx(0)
    assert edges["rise"]["rises"] and not edges["fall"]["rises"]


def test_the_load_s_current_leaves_vdd_on_x_s_rise_and_vss_on_its_fall():
    # 10 fF x 3.3 V over 0.3 ns: 110 uA into the load while X rises, out of it while X falls
    load = [(0, 0.0), (1.0 * NS, 110 * UA), (1.3 * NS, 110 * UA), (1.3001 * NS, 0.0), (21.0 * NS, 0.0),
            (21.0001 * NS, -110 * UA), (21.3 * NS, -110 * UA), (21.3001 * NS, 0.0), (2 * H, 0.0)]
    vdd = [(0, 0.0), (1.0 * NS, 150 * UA), (1.3 * NS, 150 * UA), (1.3001 * NS, 0.0), (2 * H, 0.0)]
    vss = [(0, 0.0), (21.0 * NS, 0.0), (21.0001 * NS, 140 * UA), (21.3 * NS, 140 * UA), (21.3001 * NS, 0.0),
           (2 * H, 0.0)]
    edges = edges_of(wave(A_UP, X_UP, vdd, vss, load))
    assert edges["rise"]["internal"]["vdd"][0] == pytest.approx(40 * UA, rel=1e-6)
    assert edges["fall"]["internal"]["vss"][0] == pytest.approx(30 * UA, rel=1e-6)
    assert edges["fall"]["internal"]["vdd"][0] == pytest.approx(0, abs=1e-12)
    # charge: 150 uA x 0.3 ns = 45 fC from VDD on the rise, of which 33 fC go to the load
    assert edges["rise"]["charge"] == pytest.approx(45e-15, rel=1e-3)
    assert edges["rise"]["charge_internal"] == pytest.approx(12e-15, rel=1e-3)
    assert edges["fall"]["charge"] == pytest.approx(0, abs=1e-20)


def test_just_past_400_ua_is_the_figure():
    edges = edges_of(wave(A_UP, X_UP, pulse(1.1 * NS, 400.1 * UA), pulse(21.2 * NS, 399.9 * UA)))
    peak, _, _ = supply.greatest({"c": edges})
    assert peak[0] > 400 and peak[0] == pytest.approx(400.1) and peak[1:] == ("c", "rise", "vdd")


def results(values):
    """{case: edges} with the given (case, edge, rail, uA) peaks, every other peak at 1 uA."""
    found = {}
    for case in ("a", "b"):
        found[case] = {edge: {"peak": {rail: (1 * UA, 0.0) for rail in supply.RAILS},
                              "internal": {rail: (1 * UA, 0.0) for rail in supply.RAILS},
                              "charge": 1e-15, "charge_internal": 1e-15} for edge in ("rise", "fall")}
    for case, edge, rail, value in values:
        found[case][edge]["peak"][rail] = (value * UA, 0.0)
        found[case][edge]["internal"][rail] = (value / 2 * UA, 0.0)
    return found


PEAKS = [("a", "rise", "vdd", 200.0), ("a", "fall", "vss", 250.0), ("b", "rise", "vss", 230.0),
         ("b", "fall", "vdd", 240.0)]


@pytest.mark.parametrize("order", list(itertools.permutations(range(4))))
def test_the_greatest_over_cases_edges_and_rails_in_any_order(order):
    found = results([PEAKS[k] for k in order])
    peak, inner, charge = supply.greatest(found)
    assert peak == (pytest.approx(250.0), "a", "fall", "vss")
    assert inner == (pytest.approx(125.0), "a", "fall", "vss")


@pytest.mark.parametrize("first, second", [(100.0, 101.0), (101.0, 100.0)])
def test_two_cases_unequal_both_ways(first, second):
    peak, _, _ = supply.greatest(results([("a", "rise", "vdd", first), ("b", "rise", "vdd", second)]))
    assert peak[0] == pytest.approx(101.0) and peak[1] == ("a" if first > second else "b")


def test_case_figures_name_case_edge_and_rail():
    edges = edges_of(wave(A_UP, X_UP, pulse(1.1 * NS, 150 * UA), pulse(21.2 * NS, 210 * UA)))
    names = list(supply.case_figures("dly2", 20.0, edges))
    assert names[:9] == ["dly2_step_ps", "dly2_rise_vdd_ua", "dly2_rise_vdd_at_ns", "dly2_rise_vdd_int_ua",
                         "dly2_rise_vss_ua", "dly2_rise_vss_at_ns", "dly2_rise_vss_int_ua", "dly2_rise_q_fc",
                         "dly2_rise_q_int_fc"]
    assert len(names) == 17 and names[-1] == "dly2_fall_q_int_fc"


def test_x_that_does_not_switch_fails():
    flat = [(0, 0.0), (2 * H, 0.0)]
    with pytest.raises(supply.SupplyError, match="c, A's rise: X moves from 0 to 0 V"):
        edges_of(wave(A_UP, flat, flat, flat))


# ---- Deck and refusals ---------------------------------------------------------------------------------------------

def test_deck_senses_at_the_pins_and_returns_load_and_source_outside():
    lines = supply.deck("ebd_pdly2_1", "A D0 D1 X VDD VSS".split(), ("D1",), VDD, "h", "c", "w.txt", 20.0).splitlines()
    assert "xdut A D0 D1 X dut_vdd dut_vss ebd_pdly2_1" in lines
    assert {"vvdd VDD 0 3.3", "vvss VSS 0 0", "vsvdd VDD dut_vdd 0", "vsvss dut_vss VSS 0", "vsload X xload 0",
            "cload xload VSS 10f", "vhold_D0 D0 0 0", "vhold_D1 D1 0 3.3", "tran 20p 40n 0 20p",
            "wrdata w.txt v(A) v(X) i(vsvdd) i(vsvss) i(vsload)"} <= set(lines)
    assert any(line.startswith("va A 0 pwl(") for line in lines)


def test_an_inverter_s_y_is_the_deck_s_x():
    nets, held = supply.instance(["A", "Y", "VDD", "VSS"], (), VDD)
    assert nets == ["A", "X", "dut_vdd", "dut_vss"] and held == []


def test_a_missing_netlist_fails_naming_the_case(tmp_path):
    with pytest.raises(supply.SupplyError, match=r"^hold: .*none.spice: the netlist can't be read"):
        supply.run(VDD, tmp_path / "h.spice", tmp_path / "none.spice", tmp_path)
    assert not list(tmp_path.glob("*.sp"))


def test_a_netlist_without_the_cell_fails_before_any_run(tmp_path):
    (tmp_path / "cells.spice").write_text("".join(f".subckt {cell} A X VDD VSS\nC1 A X 1f\n.ends\n"
                                                  for cell in ("ebd_hold_1", "ebd_dly1_1", "ebd_dly2_1", "ebd_dly3_1")))
    with pytest.raises(supply.SupplyError, match="stbuf: .*no .subckt ebd_stbuf_1"):
        supply.run(VDD, tmp_path / "h.spice", tmp_path / "cells.spice", tmp_path)
    assert not list(tmp_path.glob("*.sp"))


@pytest.mark.parametrize("text, says", [
    ("0 0 0 0 0 0\n1e-12 0 0 0 0 zero\n", r"w.txt:2: not 6 numbers"),
    ("0 0 0 0 0 0\n1e-12 0 0 0 0\n", "w.txt:2: not 6 numbers"),
    ("0 0 0 0 0 0\n3e-8 0 0 0 0 0\n", "runs from 0 to 30 ns, not from 0 to 40 ns"),
    ("0 0 0 0 0 0\n", "holds 1 point"),
])
def test_a_garbled_or_cut_wave_fails_naming_the_case(tmp_path, text, says):
    (tmp_path / "w.txt").write_text(text)
    with pytest.raises(supply.SupplyError, match=f"^pdly2_11: .*{says}"):
        supply.read_wave(tmp_path / "w.txt", "pdly2_11")


def test_an_input_held_high_that_the_cell_lacks_fails(tmp_path):
    with pytest.raises(supply.SupplyError, match="^chain: ebd_chain_1 has no port D5 to hold at VDD"):
        supply.run_case("chain", "ebd_chain_1", ("D5",), VDD, tmp_path / "h", CHAIN, tmp_path, step_ps=20.0)
    assert not list(tmp_path.glob("*.sp"))


def test_an_ngspice_error_fails_naming_the_case(tmp_path, monkeypatch):
    folder = _ngspice_folder(tmp_path, monkeypatch)
    with pytest.raises(supply.SupplyError, match=r"^chain \(ebd_chain_1\): ngspice failed"):
        supply.run_case("chain", "ebd_chain_1", (), VDD, folder / "noheader.spice", CHAIN, folder, step_ps=20.0)


@pytest.mark.parametrize("argv", [["--cell"], ["--node", "ebd_x_1"], ["--cell", "ebd_x_1", "stray"]])
def test_arguments_other_than_cell_fail(argv, capsys):
    assert supply.main(argv) == 1
    assert "takes no argument, or --cell CELL" in capsys.readouterr().err


def liberty_text(cell, rise_ns, fall_ns, output="X"):
    """A Liberty of one cell whose A -> output transitions are rise_ns and fall_ns everywhere."""
    def table(kind, value):
        return (f'{kind} (t) {{ index_1 ("0.1, 0.4"); index_2 ("0.001, 0.1"); '
                f'values ("{value}, {value}", "{value}, {value}"); }}')
    return (f'library (l_tt_3p3V_25C) {{ cell ({cell}) {{ pin ({output}) {{ direction : output; timing () {{ '
            f'related_pin : "A"; {table("rise_transition", rise_ns)} {table("fall_transition", fall_ns)} }} }} }} }}\n')


def test_a_generated_cell_runs_alone_at_its_own_liberty_s_step(tmp_path, monkeypatch, capsys):
    (tmp_path / "gen").mkdir()
    (tmp_path / "gen" / "ebd_gen_1_tt_3p3V_25C.lib").write_text(liberty_text("ebd_gen_1", 0.3, 0.15))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    out = generated_cell_names(supply, tmp_path, monkeypatch, capsys, "--lib", str(tmp_path / "gen"), names=False)
    names = [line.split(" = ")[0] for line in out]
    assert names[:4] == ["ipeak_ua", "ipeak_int_ua", "q_fc", "ebd_gen_1_step_ps"] and len(names) == 20
    assert "ebd_gen_1_step_ps = 15" in out  # 0.1 of X's 150 ps fall, the shortest edge


@pytest.mark.parametrize("rise, fall, step", [(0.3, 0.15, 15.0), (0.15, 0.3, 15.0), (0.3, 0.25, 20.0),
                                              (0.06, 0.08, 6.0), (0.02, 0.03, 2.0), (0.012, 0.02, 1.2),
                                              (0.008, 0.02, 1.0)])
def test_the_step_follows_the_shortest_edge_within_the_floor(tmp_path, rise, fall, step):
    # 0.1 of the shortest of the 200 ps input slew and X's two transitions, at least the 1 ps floor
    (tmp_path / "c.lib").write_text(liberty_text("ebd_c_1", rise, fall))
    assert supply.liberty_step(tmp_path / "c.lib", "ebd_c_1") == pytest.approx(step)


def test_an_inverter_s_step_reads_its_y():
    step = supply.liberty_step(ROOT / "lib" / "ebbdelay_tt_3p3V_25C.lib", "ebd_inv_1")
    assert 5.0 <= step < 10.0  # its transitions at 10 fF are under 100 ps


@pytest.mark.parametrize("files, says", [
    ({}, "0 Liberty files of corner tt in .* hold it, not 1"),
    ({"a_tt_1.lib": "ebd_c_1", "b_tt_2.lib": "ebd_c_1"}, "2 Liberty files of corner tt"),
    ({"a_ss_1.lib": "ebd_c_1", "b_tt_2.lib": "ebd_d_1"}, "0 Liberty files of corner tt"),
])
def test_the_corner_s_liberty_is_one_file(tmp_path, files, says):
    for name, cell in files.items():
        (tmp_path / name).write_text(liberty_text(cell, 0.3, 0.3))
    with pytest.raises(supply.SupplyError, match=f"^ebd_c_1: {says}"):
        supply.liberty_file(tmp_path, "tt", "ebd_c_1")


def test_a_liberty_without_the_arc_fails(tmp_path):
    (tmp_path / "c.lib").write_text("library (l) { cell (ebd_c_1) { pin (X) { direction : output; } } }\n")
    with pytest.raises(supply.SupplyError, match="ebd_c_1: the step rule: .*has no A -> X timing"):
        supply.liberty_step(tmp_path / "c.lib", "ebd_c_1")


def test_a_run_without_its_corner_fails_before_any_run(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    (tmp_path / "n.spice").write_text(CHAIN.read_text().replace("ebd_chain_1", "ebd_gen_1"))
    with pytest.raises(supply.SupplyError, match="SIGNOFF_CORNER is not set"):
        supply.run(VDD, tmp_path / "h", tmp_path / "n.spice", tmp_path, cases={"g": ("ebd_gen_1", ())})
    assert not list(tmp_path.glob("*.sp"))


# ---- The extracted cells at tt, 3.3 V, 25 C ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    done = subprocess.run(["make", "extracted", "kit-gates"], cwd=ROOT, capture_output=True, text=True,
                          env=own_make_env())
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    with pytest.MonkeyPatch.context() as patch:
        yield _ngspice_folder(tmp_path_factory.mktemp("supply"), patch), dict(os.environ)


_RUNS = {}


def bench(extracted, monkeypatch, cell):
    """The bench's run of the extracted cell (once a cell: the tests only read it)."""
    if cell not in _RUNS:
        folder, env = extracted
        monkeypatch.setenv("SPICE_USERINIT_DIR", env["SPICE_USERINIT_DIR"])
        netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
        step = supply.liberty_step(ROOT / "lib" / "ebbdelay_tt_3p3V_25C.lib", cell)
        _RUNS[cell] = supply.run_case(cell, cell, (), VDD, folder / "header.spice", netlist, folder, step)
    return _RUNS[cell]


def inverter_edges_and_rails(edges):
    """The inverter's second check: its VDD peak on A's fall (Y rises) and its VSS peak on A's rise (Y falls)."""
    vdd = max(edges, key=lambda edge: edges[edge]["peak"]["vdd"][0])
    vss = max(edges, key=lambda edge: edges[edge]["peak"]["vss"][0])
    assert (vdd, vss) == ("fall", "rise"), (vdd, vss)


def test_the_inverter_peaks_from_vdd_on_a_s_fall_and_into_vss_on_its_rise(extracted, monkeypatch):
    _, edges, _ = bench(extracted, monkeypatch, "ebd_inv_1")
    inverter_edges_and_rails(edges)
    assert edges["rise"]["peak"]["vss"][0] > 5 * edges["fall"]["peak"]["vss"][0]


@pytest.mark.parametrize("swap", ["edges", "rails"])
def test_a_swapped_edge_or_rail_fails_the_inverter_s_check(extracted, monkeypatch, swap):
    _, edges, _ = bench(extracted, monkeypatch, "ebd_inv_1")
    if swap == "edges":
        edges = {"rise": edges["fall"], "fall": edges["rise"]}
    else:
        edges = {edge: {**f, "peak": {"vdd": f["peak"]["vss"], "vss": f["peak"]["vdd"]}} for edge, f in edges.items()}
    with pytest.raises(AssertionError):
        inverter_edges_and_rails(edges)


# A .meas deck written apart from the bench: a pulse source in place of the bench's pwl (the same 0.2 ns 20-80 % slew,
# other start times), ngspice's own max and integ measures, a 5 ps step throughout.
MEAS = """* {cell}: each rail's peak and the charge from VDD by .meas
.include "header.spice"
.include "{netlist}"
xdut {ports} {cell}
vsupply VDD 0 3.3
vpin_vdd VDD vdd_pin 0
vpin_vss vss_pin 0 0
va A 0 pulse(0 3.3 0.5n 0.333333333n 0.333333333n 19.666666667n 40n)
vload out loaded 0
cl loaded 0 10f
.control
set num_threads=1
tran 5p 40.5n 0 5p
let inner_vdd = i(vpin_vdd) - i(vload)
let inner_vss = i(vpin_vss) + i(vload)
meas tran vdd_rise max i(vpin_vdd) from=0.5n to=20.5n
meas tran vdd_fall max i(vpin_vdd) from=20.5n to=40.5n
meas tran vss_rise max i(vpin_vss) from=0.5n to=20.5n
meas tran vss_fall max i(vpin_vss) from=20.5n to=40.5n
meas tran q_rise integ i(vpin_vdd) from=0.5n to=20.5n
meas tran q_fall integ i(vpin_vdd) from=20.5n to=40.5n
meas tran int_vdd_rise max inner_vdd from=0.5n to=20.5n
meas tran int_vdd_fall max inner_vdd from=20.5n to=40.5n
meas tran int_vss_rise max inner_vss from=0.5n to=20.5n
meas tran int_vss_fall max inner_vss from=20.5n to=40.5n
echo "meas = $&vdd_rise $&vdd_fall $&vss_rise $&vss_fall $&q_rise $&q_fall"
echo "inner = $&int_vdd_rise $&int_vdd_fall $&int_vss_rise $&int_vss_fall"
quit
.endc
.end
"""


def measured(folder, cell):
    netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
    (folder / "meas.sp").write_text(MEAS.format(cell=cell, netlist=netlist, ports="A out vdd_pin vss_pin"))
    done = subprocess.run(["ngspice", "-b", "meas.sp"], cwd=folder, capture_output=True, text=True)
    found = re.findall(r"^meas = (.+)$", done.stdout, re.M) + re.findall(r"^inner = (.+)$", done.stdout, re.M)
    assert done.returncode == 0 and len(found) == 2, done.stdout[-2000:]
    values = list(map(float, " ".join(found).split()))
    keys = [(edge, what) for what in ("vdd", "vss") for edge in ("rise", "fall")]
    keys += [("rise", "q"), ("fall", "q")] + [(edge, f"int_{rail}") for rail in ("vdd", "vss")
                                             for edge in ("rise", "fall")]
    return dict(zip(keys, values))


@pytest.mark.parametrize("cell", ["ebd_inv_1", "ebd_dly2_1", "ebd_stbuf_1"])
def test_each_peak_and_charge_agrees_with_a_meas_deck_within_2_percent(extracted, monkeypatch, cell):
    folder, _ = extracted
    step, edges, _ = bench(extracted, monkeypatch, cell)
    meas = measured(folder, cell)
    for edge in ("rise", "fall"):
        for rail in supply.RAILS:
            assert edges[edge]["peak"][rail][0] == pytest.approx(meas[edge, rail], rel=0.02), (edge, rail, step, meas)
        assert edges[edge]["charge"] == pytest.approx(meas[edge, "q"], rel=0.02), (edge, step, meas)
        # the internal peak of the rail that carries the load's current on this edge
        rail = "vdd" if edges[edge]["rises"] else "vss"
        inner = edges[edge]["internal"][rail][0]
        assert inner == pytest.approx(meas[edge, f"int_{rail}"], rel=0.02), (edge, rail, step, meas)
        assert inner < 0.95 * edges[edge]["peak"][rail][0], (edge, rail, edges[edge])


def test_x_s_rise_takes_its_load_s_charge_out_of_the_total(extracted, monkeypatch):
    # 10 fF x 3.3 V = 33.0 fC goes into the load while X rises (A's rise on this buffer), none while it falls
    _, edges, _ = bench(extracted, monkeypatch, "ebd_dly2_1")
    rise, fall = edges["rise"], edges["fall"]
    assert (rise["charge"] - rise["charge_internal"]) * 1e15 == pytest.approx(10.0 * VDD, abs=0.1)
    assert fall["charge"] == fall["charge_internal"]


def test_the_kit_s_sd3_delay_agrees_with_its_typical_liberty_within_5_percent(extracted, monkeypatch, tmp_path):
    # the same bench code on the kit's extracted sg13g2_dlygate4sd3_1, its 1.2 V models at tt
    folder, env = extracted
    monkeypatch.setenv("SPICE_USERINIT_DIR", env["SPICE_USERINIT_DIR"])
    kit = f"{os.environ['PDK_ROOT']}/ihp-sg13g2"
    (tmp_path / "lv.spice").write_text(f'.lib "{kit}/libs.tech/ngspice/models/cornerMOSlv.lib" mos_tt\n.temp 25\n'
                                       f'.param vdd=1.2\n')
    gate = "sg13g2_dlygate4sd3_1"
    netlist = ROOT / "build" / "kit" / f"{gate}.spice"
    typical = f"{kit}/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
    step = supply.liberty_step(typical, gate)
    _, _, points = supply.run_case("sd3", gate, (), 1.2, tmp_path / "lv.spice", netlist, tmp_path, step)
    delays, _ = supply.delays.cell_delay([p[:3] for p in points], 1.2, gate)
    cell = liberty.read_cell(typical, gate)
    timing = cell.one("pin", "X").one("timing")
    for edge, kind in (("rising", "cell_rise"), ("falling", "cell_fall")):
        expected = liberty.read_at(timing, kind, 0.2, 0.010, gate)
        assert delays[edge] * 1e9 == pytest.approx(expected, rel=0.05), (edge, delays, expected)


def _inverter_in_a_copy(tmp_path, extracted, patch=None):
    """{(A's edge, rail): peak uA} of ebd_inv_1 from bench supply run as sign-off runs it, in a copy of the project's
    benches and settings, with patch applied there."""
    copy = tmp_path / "copy"
    for part in ("benches", "char", "ebbdelay", "lib", "signoff"):
        shutil.copytree(ROOT / part, copy / part, ignore=shutil.ignore_patterns("__pycache__"))
    if patch:
        done = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
    folder, env = extracted
    run = tmp_path / "run"
    run.mkdir()
    signoff = {"SIGNOFF_VDD": str(VDD), "SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_DIR": str(run),
               "SIGNOFF_CORNER": "tt",
               "SIGNOFF_NETLIST": str(ROOT / "build" / "extracted" / "ebd_inv_1.spice")}
    done = subprocess.run(["python3.11", "benches/supply.py", "--cell", "ebd_inv_1"], cwd=copy, capture_output=True,
                          text=True, env={**env, **signoff})
    assert done.returncode == 0, done.stdout + done.stderr
    figures = {(edge, rail): float(value) for edge, rail, value in
               re.findall(r"^ebd_inv_1_(rise|fall)_(vdd|vss)_ua = (\S+)$", done.stdout, re.M)}
    assert len(figures) == 4, done.stdout
    return {edge: {"peak": {rail: (figures[edge, rail], 0.0) for rail in supply.RAILS}} for edge in ("rise", "fall")}


def test_the_inverter_s_check_catches_the_load_inside_the_vss_sense(extracted, tmp_path):
    inverter_edges_and_rails(_inverter_in_a_copy(tmp_path / "clean", extracted))
    planted = _inverter_in_a_copy(tmp_path / "planted", extracted, CASES / "supply" / "load_inside_vss_sense.patch")
    with pytest.raises(AssertionError, match=r"\('fall', 'fall'\)"):
        inverter_edges_and_rails(planted)


# ---- One cell's group of a Liberty ----------------------------------------------------------------------------------

def test_one_cell_s_group_equals_the_whole_library_s():
    path = ROOT / "lib" / "ebbdelay_tt_3p3V_25C.lib"
    for cell in ("ebd_dly2_1", "ebd_pdly2_1"):
        assert liberty.read_cell(path, cell) == liberty.read(path).one("cell", cell)


@pytest.mark.parametrize("text, says", [
    ("library (l) { cell (ebd_c_10) { area : 1; } }\n", "0 cell groups named ebd_c_1, not 1"),
    ("library (l) { cell (ebd_c_1) { area : 1; \n", "the cell group ebd_c_1 is not closed"),
])
def test_a_missing_or_open_cell_group_fails(tmp_path, text, says):
    (tmp_path / "c.lib").write_text(text)
    with pytest.raises(liberty.CharError, match=says):
        liberty.read_cell(tmp_path / "c.lib", "ebd_c_1")

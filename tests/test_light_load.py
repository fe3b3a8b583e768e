import bisect
import os
import re
import subprocess

import pytest

from conftest import ROOT
from ebbdelay.char import liberty

LIBERTIES = {"tt": ROOT / "lib" / "ebbdelay_tt_3p3V_25C.lib", "ss": ROOT / "lib" / "ebbdelay_ss_3p0V_125C.lib"}
NETLIST = ROOT / "build" / "extracted" / "ebd_inv_1.spice"
SLEW_NS = 0.2
# one ebd_dly1_1 A and one ebd_buf_1 A at tt
LOADS_FF = (2.64, 3.05)
ALLOWED_PCT, ALLOWED_PS = 5.0, 2.0
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# Y's edges: two runs, each from the DC state of A before its ramp
DECK = """* ebd_inv_1 at tt, 3.3 V, 25 C: Y's delays at a {slew} ns input ramp (20-80 %) and {load} fF on Y
.lib "{kit}/models/cornerMOShv.lib" mos_tt
.temp 25
.include "{netlist}"
xdut A Y VDD VSS ebd_inv_1
vvdd VDD 0 3.3
vvss VSS 0 0
va A 0 pwl(0 0 0.1n 0 {end}n 3.3)
cl Y 0 {load}f
.control
pre_osdi {kit}/osdi/psp103.osdi
set num_threads=1
tran 0.1p 1.5n 0 0.2p
meas tran a50 when v(A)=1.65 rise=1
meas tran y50 when v(Y)=1.65 fall=1
echo "fall_s = $&a50 $&y50"
alter @va[pwl] = [ 0 3.3 0.1n 3.3 {end}n 0 ]
tran 0.1p 1.5n 0 0.2p
meas tran a50 when v(A)=1.65 fall=1
meas tran y50 when v(Y)=1.65 rise=1
echo "rise_s = $&a50 $&y50"
quit
.endc
.end
"""

STA = """read_liberty {lib}
read_verilog top.v
link_design top
set_input_transition {slew} [get_ports a]
set_load {load} [get_ports y]
report_dcalc -from [get_pins u0/A] -to [get_pins u0/Y] -digits 5
"""

TOP = """module top (a, y);
  input a;
  output y;
  ebd_inv_1 u0 (.A(a), .Y(y));
endmodule
"""


def within(table_ps, simulated_ps):
    """Sign-off's allowance for a table against ngspice: 5 % of the simulated value or 2 ps, the larger."""
    return abs(table_ps - simulated_ps) <= max(ALLOWED_PCT / 100 * simulated_ps, ALLOWED_PS)


def simulated(folder, load_ff):
    """{Y's edge: delay (ps)} of the extracted inverter at tt, 50 % to 50 %."""
    kit = f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/ngspice"
    end = 0.1 + SLEW_NS / 0.6
    (folder / "inv.sp").write_text(DECK.format(slew=SLEW_NS, load=load_ff, kit=kit, netlist=NETLIST, end=f"{end:.6g}"))
    done = subprocess.run(["ngspice", "-b", "inv.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, HOME=str(folder)))
    found = dict((edge, (float(y) - float(a)) * 1e12)
                 for edge, a, y in re.findall(r"^(rise|fall)_s = (\S+) (\S+)$", done.stdout, re.M))
    assert done.returncode == 0 and set(found) == {"rise", "fall"}, done.stdout[-2000:] + done.stderr[-2000:]
    return found


def dcalc_delays(report):
    """{output edge: delay (ps)} of report_dcalc's two arcs of one input -> output pair; a report without exactly a
    rising and a falling output, each with one Delay line, is refused."""
    found = {}
    for arc in re.split(r"^(?=\S+ [v^] -> \S+ [v^]\s*$)", report, flags=re.M)[1:]:
        edge = {"^": "rise", "v": "fall"}[arc.split()[4]]
        values = re.findall(r"^Delay = (\S+)$", arc, re.M)
        if len(values) != 1 or edge in found:
            raise ValueError(f"report_dcalc: arc {arc.splitlines()[0]!r} has {len(values)} Delay lines")
        found[edge] = float(values[0]) * 1000
    if set(found) != {"rise", "fall"}:
        raise ValueError(f"report_dcalc: output edges {sorted(found)}, not rise and fall")
    return found


def opensta(folder, lib, load_ff):
    """{Y's edge: delay (ps)} as OpenSTA reads the Liberty at SLEW_NS and load_ff."""
    (folder / "top.v").write_text(TOP)
    (folder / "run.tcl").write_text(STA.format(lib=lib, slew=SLEW_NS, load=load_ff / 1000))
    done = subprocess.run(["sta", "-no_init", "-exit", "run.tcl"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0 and "Warning" not in done.stdout + done.stderr, done.stdout[-2000:] + done.stderr
    return dcalc_delays(done.stdout)


def least_input(library):
    """(pF, cell/pin) of the library's least input capacitance (capacitance, rise_ and fall_capacitance); an input
    without one, or a library without inputs, is refused."""
    found = []
    for cell in library.find("cell"):
        for pin in cell.find("pin"):
            if pin.attributes.get("direction") != "input":
                continue
            name = f"{cell.args[0]}/{pin.args[0]}"
            values = [float(pin.attributes[k]) for k in ("capacitance", "rise_capacitance", "fall_capacitance")
                      if k in pin.attributes]
            if not values:
                raise ValueError(f"{name} has no capacitance")
            found.append((min(values), name))
    if not found:
        raise ValueError("the library has no input pin")
    return min(found)


def first_loads(library):
    """{cell/output/table: its index_2's first load (pF)} of every timing table."""
    found = {}
    for cell in library.find("cell"):
        for pin in cell.find("pin"):
            for timing in pin.find("timing"):
                for kind in TABLES:
                    for table in timing.find(kind):
                        where = f"{cell.args[0]}/{pin.args[0]}/{timing.attributes.get('when', '')}{kind}"
                        found[where] = liberty.table(table, where)[1][0]
    return found


def above_least_input(library):
    """The tables whose index_2 starts above the library's least input capacitance, so that a timer reads an output
    that drives one such input below the table."""
    least, _ = least_input(library)
    return sorted(where for where, load in first_loads(library).items() if load > least)


# the committed Liberty

@pytest.fixture(scope="module")
def readings(tmp_path_factory):
    """{load: (ngspice's, OpenSTA's)}, each {Y's edge: delay (ps)}, one run of each a load."""
    subprocess.run(["make", "extracted"], cwd=ROOT, check=True, capture_output=True)
    found = {}
    for load_ff in LOADS_FF:
        folder = tmp_path_factory.mktemp(f"load{load_ff:g}")
        found[load_ff] = simulated(folder, load_ff), opensta(folder, LIBERTIES["tt"], load_ff)
    return found


@pytest.mark.parametrize("load_ff", LOADS_FF)
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_inverter_driving_one_library_input_agrees_with_the_tt_liberty_as_opensta_reads_it(readings, load_ff, edge):
    spice, table = (reading[edge] for reading in readings[load_ff])
    assert within(table, spice), (edge, load_ff, table, spice)


@pytest.mark.parametrize("corner", sorted(LIBERTIES))
def test_every_output_s_index_starts_at_or_below_the_least_library_input(corner):
    assert above_least_input(liberty.read(LIBERTIES[corner])) == []


# the checks themselves

@pytest.mark.parametrize("table, spice, inside", [
    (105.0, 100.0, True), (105.01, 100.0, False), (95.0, 100.0, True), (94.99, 100.0, False),
    (22.0, 20.0, True), (22.01, 20.0, False), (18.0, 20.0, True), (17.99, 20.0, False),
])
def test_the_allowance_is_5_percent_or_2_ps_just_past_each(table, spice, inside):
    assert within(table, spice) is inside


def test_opensta_reads_the_committed_tables_on_the_straight_line_between_their_points(tmp_path):
    # by hand from the committed tt Liberty at 0.2 ns (an index_1 point): the line through the two loads around
    # 3.05 fF, or through the first two where it lies below index_2
    lib = liberty.read(LIBERTIES["tt"])
    timing = lib.one("cell", "ebd_inv_1").one("pin", "Y").one("timing")
    sta = opensta(tmp_path, LIBERTIES["tt"], 3.05)
    for edge in ("rise", "fall"):
        index_1, index_2, rows = liberty.table(timing.one(f"cell_{edge}"), edge)
        row, j = rows[index_1.index(SLEW_NS)], max(0, bisect.bisect_right(index_2, 0.00305) - 1)
        line = row[j] + (row[j + 1] - row[j]) * (0.00305 - index_2[j]) / (index_2[j + 1] - index_2[j])
        assert sta[edge] == pytest.approx(line * 1000, abs=0.01), (edge, sta, line)


REPORT = """A ^ -> Y v
P = 1.00000 V = 3.30000 T = 25.00000
Table value = 0.05289
Delay = 0.05289
Slew = 0.05792

A v -> Y ^
P = 1.00000 V = 3.30000 T = 25.00000
Delay = 0.08638
Slew = 0.06399
"""


def test_dcalc_report_reads_both_edges():
    assert dcalc_delays(REPORT) == pytest.approx({"fall": 52.89, "rise": 86.38})


@pytest.mark.parametrize("old, new, says", [
    ("Delay = 0.08638\n", "", "has 0 Delay lines"),
    ("A v -> Y ^", "A ^ -> Y v", "has 1 Delay lines"),
    ("A v -> Y ^\nP = 1.00000 V = 3.30000 T = 25.00000\nDelay = 0.08638\n", "", r"\['fall'\], not rise and fall"),
    ("Delay = 0.05289", "Delay = fast", "could not convert"),
])
def test_a_garbled_dcalc_report_is_refused(old, new, says):
    with pytest.raises(ValueError, match=says):
        dcalc_delays(REPORT.replace(old, new, 1))


def _library(*pins):
    """A library of one cell a pin: (cell, direction, capacitance pF or None, index_2's first load pF or None)."""
    cells = []
    for cell, direction, cap, first in pins:
        body = f"direction : {direction};" + (f" capacitance : {cap};" if cap is not None else "")
        if first is not None:
            body += (f' timing () {{ related_pin : "A"; cell_rise (t) {{ index_1 ("0.1, 0.2"); '
                     f'index_2 ("{first}, 0.1"); values ("1, 2", "3, 4"); }} }}')
        cells.append(f"cell ({cell}) {{ pin ({'A' if direction == 'input' else 'Y'}) {{ {body} }} }}")
    return liberty.parse(f"library (l) {{ {' '.join(cells)} }}")


@pytest.mark.parametrize("order", [1, -1])
def test_the_least_input_is_found_in_either_order(order):
    pins = [("c1", "input", 0.003, None), ("c2", "input", 0.002, None)][::order]
    assert least_input(_library(*pins)) == (0.002, "c2/A")


@pytest.mark.parametrize("first, found", [(0.002, []), (0.0020001, ["c3/Y/cell_rise"])])
def test_an_index_just_past_the_least_input_is_found(first, found):
    lib = _library(("c1", "input", 0.003, None), ("c2", "input", 0.002, None), ("c3", "output", None, first))
    assert above_least_input(lib) == found


def test_an_input_without_capacitance_or_a_library_without_inputs_is_refused():
    with pytest.raises(ValueError, match="c1/A has no capacitance"):
        least_input(_library(("c1", "input", None, None)))
    with pytest.raises(ValueError, match="no input pin"):
        least_input(_library(("c3", "output", None, 0.001)))

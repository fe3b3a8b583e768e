"""Bench delays of ebbdelay: the fixed delays and the hold buffer, 50 % to 50 %, the slower edge
(sign-off [[bench]] with command).

Sign-off runs it once for each corner, from the project's root, with SIGNOFF_VDD, SIGNOFF_DIR, SIGNOFF_HEADER
(models, temperature) and SIGNOFF_NETLIST (the extracted .subckt of every cell of the bench's list) set. For each
cell of FIGURES it writes a deck in SIGNOFF_DIR, delays_CELL.sp, and ngspice runs one transient of 40 ns:

    input A     a straight ramp whose 20-80 % time is 0.2 ns (0-100 % in 0.2/0.6 = 0.333 ns), rising from 0 V to VDD
                at 0.1 ns and falling back at 20.1 ns; every other input port held at 0 V (VSS)
    load        10 fF from X to VSS
    step        .tran with a maximum step of 5 ps
    windows     the rising edge's half period is 0 to 20 ns, the falling edge's 20 to 40 ns

ngspice writes time, v(A) and v(X) with wrdata (delays_CELL.txt). The script reads the file and, in each half
period, finds where A and X cross VDD/2, each by a straight line between the two time points around it: the edge's
delay is X's crossing less A's. The cell's figure is the slower of its two edges, in ns. The datasheet uses this
same point for each cell's delay (0.2 ns input slew, 10 fF, 50 % to 50 %, slower edge). It prints, each as
"name = number" with 6 significant digits, the figure of each cell that FIGURES lists:

    hold_ns     the hold buffer's delay (ns)                 (when its cell is in FIGURES)
    dly1_ns     dly2_ns     dly3_ns     the fixed delays (ns)  (each when its cell is in FIGURES)
    ratio_min   min(dly2_ns / dly1_ns, dly3_ns / dly2_ns), printed only once all three fixed delays are listed

A cell is refused, and the bench exits 1 with a message naming the cell and the edge, on an ngspice failure, a
missing wave file, a line of it that is not three numbers, a run that does not span the 40 ns, an input or output
that never crosses VDD/2 or crosses it more than once in a half period, an output that does not start within 2 %
of VDD from the rail it starts on (0 V before the rising edge, VDD before the falling edge), or that is not within
2 % of VDD from the other rail at the end of its half period. So is a netlist with no .subckt of the cell in the
ports of its entry in PORTS.

    python3.11 benches/delays.py                      (as sign-off runs it for the library)
    python3.11 benches/delays.py --cell NAME --figure delay_ns
                                                      (a generated cell outside the table: its delay, as delay_ns)

Hand estimate of ebd_dly2_1 (runs of 2026-12-21, tt, 3.3 V, 25 C, on build/extracted/ebd_dly2_1.spice as signoff
extract wrote it that day, sha256 a94f5248...). The long stage MS1 charging and discharging trig, t = C * dV / I:

    C   4.66 fF = 1.31 fF  the netlist's capacitors on trig (Cw5 Cw18 Cw19 Cw28 Cw29 Cw32 Cw35 Cw36)
                + 2.97 fF  gates of M1 (1.0 x 0.45 um: 2.24 fF) and M2 (0.35 x 0.45 um: 0.73 fF) at W*L*Cox, with
                           Cox = 3.9 eps0 / toxo = 4.97 fF/um2 (pmos, toxo 6.945 nm), 4.65 fF/um2 (nmos, 7.4256 nm)
                           from $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv_parm.lib (factor 1 at
                           cornerMOShv.lib mos_tt)
                + 0.38 fF  drains of MS1P (ad 0.204 um2, pd 1.88 um) and MS1N (0.119 um2, 1.38 um) at that file's
                           zero-bias cjorbot and cjorsti (0.81 / 0.86 fF/um2, 0.043 / 0.025 fF/um): an upper figure
    dV  rising 1.83 V (0 V to VT+ = 1.826 V, 0.553 VDD), falling 2.30 V (VDD to VT- = 1.003 V, 0.304 VDD), from
        the bench hyst --cell ebd_dly2_1 --node trig at tt
    I   MS1P 23.95 uA, MS1N 50.10 uA: ngspice DC operating point of each device alone, |VGS| = |VDS| = 3.3 V
    t   rising 4.66 fF * 1.83 V / 23.95 uA = 0.356 ns, falling 4.66 * 2.30 / 50.10 = 0.214 ns

The other stages, each C * (VDD/2) / I, C summed as above, I from the same operating point (MIN, M2, M4 195.8 uA;
MIP 82.6 uA; M1 220.2 uA; M3 114.7 uA): n0 13.7 fF (10.8 fF of it MS1's gates) 0.116 ns rising edge, 0.274 ns
falling; nx 4.6 fF 0.038 / 0.034 ns; X 13.9 fF (10 fF load) 0.199 / 0.117 ns. Sums 0.709 ns rising, 0.639 ns
falling. The bench (run_cell, same netlist and day): 1.2236 ns rising, 1.1655 ns falling; ratios 1.73 and 1.82,
outside a factor of 1.5.

What that misses, from the bench's deck with v(xdut.n0) v(xdut.trig) v(xdut.nx) also written (same netlist, day):
the stages take 0.146 + 0.641 + 0.436 ns rising and 0.305 + 0.514 + 0.347 ns falling (A 50 % to n0 50 %, to trig
at VT+ or VT-, to X 50 %), so the long stage leads the rising edge. As n0 swings, trig is kicked past the rail
through MS1's gate, to -0.89 V rising and +3.91 V falling (forward bias on MS1N's, then MS1P's drain junction);
C and I hold: trig's slope at mid-swing (6.5 V/ns at 0.47 V, -11.1 V/ns at 2.77 V) with I above gives 3.7 and
4.5 fF. From the kicked level, dV is 2.72 V and 2.91 V, the long stage 0.529 and 0.271 ns, the sums 0.882 and
0.695 ns: ratios 1.39 rising (within 1.5; tests/test_delays.py recomputes it) and 1.68 falling (not).
lib/ebbdelay_tt_3p3V_25C.lib (as on 2026-12-21, sha256 ffd575fc...), A -> X at 0.2 ns and 10 fF, read bilinearly
by tests/test_delays.py: 1.2234 ns rise, 1.1646 ns fall.
"""

import sys
from pathlib import Path

import spicebench  # benches/, beside this script

# Each cell of the bench and the figure it prints. A new cell is one more entry here (and in the bench's cell list).
FIGURES = {"ebd_dly2_1": "dly2_ns"}
PORTS = {}  # a cell whose ports are not A X VDD VSS: its .subckt's port order; every input but A is held at 0 V
DEFAULT_PORTS = "A X VDD VSS"
ORDER = ("hold_ns", "dly1_ns", "dly2_ns", "dly3_ns")  # the order in which figures print
CHAIN = ("dly1_ns", "dly2_ns", "dly3_ns")  # ratio_min is read along this chain

SLEW_NS = 0.2  # the input's 20-80 % time
SHARE = 0.6  # the share of the swing between the slew's thresholds: the whole ramp is SLEW_NS / SHARE
LOAD_FF = 10.0
HALF_NS = 20.0  # each edge's half period
T0_NS = 0.1  # each ramp starts this long after its half period's start
STEP_PS = 5.0  # the transient's largest step
SETTLED = 0.02  # an output within this share of VDD from its rail is on it
EDGES = ("rising", "falling")


class DelayError(Exception):
    """A run that gives no delay: the message names the cell, the edge and what is wrong."""


def ports(cell):
    return PORTS.get(cell, DEFAULT_PORTS).split()


def deck(cell, vdd, header, netlist, wave):
    """The ngspice deck of one cell's transient at supply vdd (V): A up at T0, down at HALF + T0; wrdata to wave."""
    ramp = SLEW_NS / SHARE
    nets = [port if port in ("A", "X", "VDD", "VSS") else "VSS" for port in ports(cell)]
    ns = lambda t: f"{t:.9g}n"  # noqa: E731
    pwl = (f"0 0 {ns(T0_NS)} 0 {ns(T0_NS + ramp)} {vdd:g} {ns(HALF_NS + T0_NS)} {vdd:g} "
           f"{ns(HALF_NS + T0_NS + ramp)} 0")
    return "\n".join([
        f"* delays: {cell}, A ramps 0 -> {vdd:g} V at {T0_NS:g} ns and back at {HALF_NS + T0_NS:g} ns, "
        f"{SLEW_NS:g} ns 20-80 %, {LOAD_FF:g} fF on X",
        f'.include "{header}"', f'.include "{netlist}"',
        f"xdut {' '.join(nets)} {cell}", f"vvdd VDD 0 {vdd:g}", "vvss VSS 0 0", f"va A 0 pwl({pwl})",
        f"cload X VSS {LOAD_FF:g}f",
        ".control", "set num_threads=1", "set wr_singlescale", "option numdgt=10",
        f"tran {STEP_PS:g}p {ns(2 * HALF_NS)} 0 {STEP_PS:g}p", f"wrdata {wave} v(A) v(X)",
        "quit", ".endc", ".end", ""])


def read_wave(path, cell):
    """[(t, A, X)] of a file that wrdata wrote (singlescale): three numbers a line."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DelayError(f"{cell}: {path}: the wave can't be read ({error.strerror})") from None
    points = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        try:
            t, a, x = map(float, words)
        except ValueError:
            raise DelayError(f"{cell}: {path}:{number}: not three numbers (time, A, X): {line.strip()!r}") from None
        points.append((t, a, x))
    if len(points) < 2:
        raise DelayError(f"{cell}: {path}: the wave holds {len(points)} point(s)")
    return points


def crossings(times, values, level):
    """Where values cross level, each by a straight line between the two points around it."""
    found = []
    for t0, v0, t1, v1 in zip(times, values, times[1:], values[1:]):
        if (v0 < level) != (v1 < level):
            found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


def edge_delay(points, vdd, edge, cell):
    """The delay (s) of one edge ("rising" or "falling"), from the points of its half period."""
    rising = edge == "rising"
    start = 0.0 if rising else HALF_NS * 1e-9
    end = start + HALF_NS * 1e-9
    name = f"{cell}, {edge} edge"
    window = [p for p in points if start - 1e-15 <= p[0] <= end + 1e-15]
    if len(window) < 2:
        raise DelayError(f"{name}: the wave holds {len(window)} point(s) from {start * 1e9:g} to {end * 1e9:g} ns")
    times = [p[0] for p in window]
    half, tol = vdd / 2, SETTLED * vdd
    first, last = (0.0, vdd) if rising else (vdd, 0.0)
    x0, x1 = window[0][2], window[-1][2]
    if abs(x0 - first) > tol:
        raise DelayError(f"{name}: X starts at {x0:.4g} V, not within {tol:.3g} V of {first:g} V")
    signals = {}
    for label, column in (("A", 1), ("X", 2)):
        found = crossings(times, [p[column] for p in window], half)
        if not found:
            raise DelayError(f"{name}: {label} never crosses {half:g} V from {start * 1e9:g} to {end * 1e9:g} ns")
        if len(found) > 1:
            raise DelayError(f"{name}: {label} crosses {half:g} V {len(found)} times "
                             f"(at {', '.join(f'{t * 1e9:.4f}' for t in found)} ns)")
        signals[label] = found[0]
    if abs(x1 - last) > tol:
        raise DelayError(f"{name}: X ends its half period at {x1:.4g} V, not within {tol:.3g} V of {last:g} V")
    return signals["X"] - signals["A"]


def cell_delay(points, vdd, cell):
    """{edge: delay (s)} and the slower edge's delay in ns, from one cell's whole wave."""
    if vdd <= 0:
        raise DelayError(f"{cell}: the supply must be above 0 V, not {vdd:g}")
    t_first, t_last = points[0][0], points[-1][0]
    if t_first > 1e-15 or t_last < 2 * HALF_NS * 1e-9 * (1 - 1e-6):
        raise DelayError(f"{cell}: the wave runs from {t_first * 1e9:g} to {t_last * 1e9:g} ns, "
                         f"not from 0 to {2 * HALF_NS:g} ns")
    edges = {edge: edge_delay(points, vdd, edge, cell) for edge in EDGES}
    return edges, max(edges.values()) * 1e9


def figures(delays):
    """The printed figures from {figure name: delay (ns)}: in ORDER, and ratio_min once the whole CHAIN is there."""
    found = {name: delays[name] for name in ORDER if name in delays}
    if all(name in delays for name in CHAIN):
        d1, d2, d3 = (delays[name] for name in CHAIN)
        found["ratio_min"] = min(d2 / d1, d3 / d2)
    return found


def check_ports(netlist, cell):
    """Refuse a netlist whose .subckt of the cell is missing or has other ports than the deck's instance."""
    have, _ = spicebench.subckt(netlist, cell, DelayError, f"{cell}: ")
    if have != ports(cell):
        raise DelayError(f"{cell}: {netlist}: .subckt {cell} has ports {' '.join(have)}, not {' '.join(ports(cell))}")


def run_cell(cell, vdd, header, netlist, folder):
    """Write one cell's deck in folder, run ngspice there, and return ({edge: delay (s)}, slower delay (ns))."""
    check_ports(netlist, cell)
    folder = Path(folder)
    wave, sp, log = (folder / f"delays_{cell}{suffix}" for suffix in (".txt", ".sp", ".log"))
    wave.unlink(missing_ok=True)
    sp.write_text(deck(cell, vdd, header, netlist, wave.name))
    spicebench.ngspice(folder, sp.name, log.name, DelayError, f"{cell}, both edges: ")
    return cell_delay(read_wave(wave, cell), vdd, cell)


def run(vdd, header, netlist, folder, cells=FIGURES):
    """Every cell's run; the printed figures."""
    return figures({figure: run_cell(cell, vdd, header, netlist, folder)[1] for cell, figure in cells.items()})


def main(argv=None):
    """With --cell CELL --figure NAME: that one cell's delay under that name (a generated cell outside the table)."""
    argv = sys.argv[1:] if argv is None else argv
    given = dict(zip(argv[::2], argv[1::2]))
    if len(argv) % 2 or set(given) - {"--cell", "--figure"} or len(given) == 1:
        print(f"delays: takes no argument, or --cell CELL --figure NAME, not {' '.join(argv)!r}", file=sys.stderr)
        return 1
    if given:
        return spicebench.main("delays", lambda *where: {given["--figure"]: run_cell(given["--cell"], *where)[1]},
                               DelayError)
    return spicebench.main("delays", run, DelayError)


if __name__ == "__main__":
    sys.exit(main())

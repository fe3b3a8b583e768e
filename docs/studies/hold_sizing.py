"""Sizing study of ebd_hold_1.

    PDK_ROOT=/opt/pdk PYTHONPATH=. .venv/bin/python docs/studies/hold_sizing.py > docs/studies/hold_sizing.md
"""

import concurrent.futures
import datetime
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path[:0] = [str(ROOT)]
from ebbdelay.datasheet import runs  # noqa: E402

ROW = 5.04
SLEW_NS, LOAD_FF = 0.2, 10.0
# (label, input pair length um, MP0 width, output pair MN1/MP1 widths); ebd_hold_1's sticks with these sizes
POINTS = [("hold form", length, 0.7, (0.5, 1.0)) for length in (0.45, 0.6, 0.8, 1.0, 1.2, 1.5)]
POINTS += [("hold form, MP0 0.35", 1.0, 0.35, (0.5, 1.0))]
POINTS += [("output as ebd_inv_1's", length, 0.7, (1.0, 2.0)) for length in (0.6, 0.8, 0.9, 1.0)]
POINTS += [("output 1.5/0.75", length, 0.7, (0.75, 1.5)) for length in (0.8, 1.0)]
BUFFER = ("ebd_buf_1 as built", 0.45, 0.7, (1.0, 2.0))
WIDTH = re.compile(r"^width ([\d.]+) um \((\d+) sites\)", re.M)
MEASURES = ("d10r", "d10f", "dsr", "dsf", "n1max", "n1min", "ipeak")


def sticks(point):
    _, length, wp0, (wn1, wp1) = point
    text = (ROOT / "cells" / "ebd_hold_1" / "sticks.toml").read_text()
    text = text.replace("l = 1.0\nwn = 0.35\nwp = 0.7", f"l = {length}\nwn = 0.35\nwp = {wp0}", 1)
    return text.replace("wn = 0.5\nwp = 1.0", f"wn = {wn1}\nwp = {wp1}", 1)


def sites(point, work):
    folder = work / "ebd_hold_1"
    folder.mkdir(parents=True)
    shutil.copy(ROOT / "cells" / "ebd_hold_1" / "cell.toml", folder)
    (folder / "sticks.toml").write_text(sticks(point))
    subprocess.run([sys.executable, "-m", "ebbdelay.views.gds", str(folder), "--out", str(work), "--reports",
                    str(work)], cwd=ROOT, check=True, capture_output=True, env={**os.environ, "PYTHONPATH": str(ROOT)})
    width, count = WIDTH.search((work / "ebd_hold_1.txt").read_text()).groups()
    return float(width), int(count)


def deck(point, corner, models):
    _, length, wp0, (wn1, wp1) = point
    vdd, ramp = corner.vdd, SLEW_NS / 0.6
    half = vdd / 2
    pwl = f"0 0 0.1n 0 {0.1 + ramp:.6g}n {vdd} 10.1n {vdd} {10.1 + ramp:.6g}n 0"
    return "\n".join([
        f"* ebd_hold_1 form at {corner.name}: 10 fF on one copy, a second copy driving a third (its own input)",
        runs.header(corner, models),
        ".subckt cell A X VDD VSS",
        f"xmn0 n1 A VSS VSS sg13_hv_nmos w=0.35u l={length}u ng=1 m=1",
        f"xmp0 n1 A VDD VDD sg13_hv_pmos w={wp0}u l={length}u ng=1 m=1",
        f"xmn1 X n1 VSS VSS sg13_hv_nmos w={wn1}u l=0.45u ng=1 m=1",
        f"xmp1 X n1 VDD VDD sg13_hv_pmos w={wp1}u l=0.45u ng=1 m=1", ".ends",
        "xa A X VDDA VSS cell", "xb A Y VDD VSS cell", "xc Y Z VDD VSS cell",
        f"vvdd VDD 0 {vdd}", f"vvdda VDDA 0 {vdd}", "vvss VSS 0 0", f"va A 0 pwl({pwl})", f"cl X VSS {LOAD_FF}f",
        ".control", f"pre_osdi {models / runs.PSP}", "set num_threads=1", "tran 2p 20n 0 2p",
        f"meas tran d10r trig v(A) val={half} rise=1 targ v(X) val={half} rise=1",
        f"meas tran d10f trig v(A) val={half} fall=1 targ v(X) val={half} fall=1",
        f"meas tran dsr trig v(A) val={half} rise=1 targ v(Y) val={half} rise=1",
        f"meas tran dsf trig v(A) val={half} fall=1 targ v(Y) val={half} fall=1",
        "meas tran n1max max v(xa.n1)", "meas tran n1min min v(xa.n1)", "meas tran ipeak min i(vvdda)",
        *[f'echo "study {name} $&{name}"' for name in MEASURES], "quit", ".endc", ".end", ""])


def simulate(point, corner, models, work):
    (work / f"{corner.name}.sp").write_text(deck(point, corner, models))
    done = subprocess.run(["ngspice", "-b", f"{corner.name}.sp"], cwd=work, capture_output=True, text=True)
    found = dict(re.findall(r"^study (\w+) (\S+)$", done.stdout, re.M))
    if done.returncode or set(found) != set(MEASURES):
        raise RuntimeError(f"{point[0]} at {corner.name}: ngspice failed: {(done.stdout + done.stderr)[-300:]}")
    return {name: float(value) for name, value in found.items()}


def measure(point):
    work = Path(tempfile.mkdtemp(prefix="hold_sizing_"))
    try:
        width, count = sites(point, work)
        models = runs.models_folder()
        found = {corner.name: simulate(point, corner, models, work) for corner in runs.library_corners()}
        return point, width * ROW, count, found
    finally:
        shutil.rmtree(work)


def past_rail(result, corner):
    found = result[3][corner.name]
    return max(found["n1max"] - corner.vdd, -found["n1min"])


def row(result, buffer_figure):
    (label, length, wp0, (wn1, wp1)), area, count, found = result
    tt, ss = found["tt"], found["ss"]
    self_tt = min(tt["dsr"], tt["dsf"]) * 1e9
    figure = self_tt * 1000 / area
    beyond = [past_rail(result, corner) for corner in runs.library_corners()]
    cells = [label, f"{length:g}", f"{wp0:g} / 0.35", f"{wp1:g} / {wn1:g}", str(count), f"{area:.2f}",
             f"{tt['d10r'] * 1e9:.3f} / {tt['d10f'] * 1e9:.3f}", f"{ss['d10r'] * 1e9:.3f} / {ss['d10f'] * 1e9:.3f}",
             f"{self_tt:.3f}", f"{figure:.1f}", f"{figure / buffer_figure:.2f}" if buffer_figure else "1",
             f"{beyond[0]:.3f} / {beyond[1]:.3f}", f"{-tt['ipeak'] * 1e6:.0f}"]
    return "| " + " | ".join(cells) + " |", figure


def main():
    with concurrent.futures.ProcessPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        buffer, *results = pool.map(measure, [BUFFER, *POINTS])
    buffer_row, buffer_figure = row(buffer, 0)
    print("# Sizing study of ebd_hold_1\n")
    print(f"Generated by `docs/studies/hold_sizing.py` (the stick compiler for the width; ngspice with the kit's "
          f"cornerMOShv.lib on the schematic, {datetime.date.today()}); do not edit.\n")
    print("Each point is `ebd_hold_1`'s form, an input inverter MP0/MN0 onto n1 and an output inverter MP1/MN1, with "
          "the sizes given (W/L in um, L 0.45 where not given), compiled from `ebd_hold_1`'s stick diagram for its width. "
          "The circuits are the schematic's, without wiring: the library's extracted `ebd_hold_1` is about 9 % slower "
          "at ss (bench `delays`). The delays are 50 % to 50 % at a 0.2 ns input (20-80 %) and 10 fF, at tt (3.3 V, "
          "25 C) and ss (3.0 V, 125 C). The self-delay is the lesser of the two edges of a copy driving a second "
          "copy's input at tt, the figure by which OpenROAD's hold repair ranks buffers, over the cell's area; the "
          "ratio is to `ebd_buf_1`'s. The excursion is n1's greatest swing past a rail at tt and ss, and the peak is the "
          "greatest current from VDD of the copy with 10 fF, over both edges.\n")
    print("| form | input L | MP0 / MN0 | MP1 / MN1 | sites | area (um2) | tt rise / fall (ns) | ss rise / fall (ns) "
          "| self-delay tt (ns) | ps/um2 | over ebd_buf_1 | n1 past a rail, tt / ss (V) | VDD peak, tt (uA) |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    print(buffer_row)
    for result in results:
        print(row(result, buffer_figure)[0])
    by_point = {r[0]: r for r in results}
    chosen, longer = by_point["hold form", 1.0, 0.7, (0.5, 1.0)], by_point["hold form", 1.2, 0.7, (0.5, 1.0)]
    strong = by_point["output as ebd_inv_1's", 0.8, 0.7, (1.0, 2.0)]
    narrow = by_point["hold form, MP0 0.35", 1.0, 0.35, (0.5, 1.0)]
    ss_corner = runs.library_corners()[1]

    def slower_ss(r):
        return max(r[3]["ss"]["d10r"], r[3]["ss"]["d10f"]) * 1e9

    def peak(r):
        return -r[3]["tt"]["ipeak"] * 1e6

    print(f"""
The long input gate raises both the delay and the input capacitance, so the self-delay per area grows with its
length, but the area steps up a site at a time and n1's excursion grows with the gate's channel charge. The cell is
the hold form at L 1.0 um: its slower edge at ss is {slower_ss(chosen):.3f} ns on the schematic, which the extracted cell's
wiring takes to about 9 % more, within `hold_delay`'s 0.6 ns. At L 1.2 um it is {slower_ss(longer):.3f} ns, past the row once
extracted, and a site wider. An output pair as `ebd_inv_1`'s at L 0.8 um has the same area, a little more self-delay
per area and less excursion ({past_rail(strong, ss_corner):.3f} V at ss against {past_rail(chosen, ss_corner):.3f}), but its peak from VDD is
{peak(strong):.0f} uA against {peak(chosen):.0f}: the smaller output pair is kept, because a small supply current on
each edge is what the library is for, and a hold buffer drives short nets. Narrowing MP0 to 0.35 um saves nothing in
area and slows the falling edge to {narrow[3]["ss"]["d10f"] * 1e9:.3f} ns at ss.""")


if __name__ == "__main__":
    main()

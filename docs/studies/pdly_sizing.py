"""Sizing study of the programmable delay ebd_pdly2_1 (input inverter, slow stage, Wang's trigger with the code
D1D0 switching unit copies of M8 and M5 into its feedback), on the schematic, by ngspice runs.

    PDK=ihp-sg13g2 python3.11 docs/studies/pdly_sizing.py > docs/studies/pdly_sizing.md

The chain: A -> MIP/MIN (n0) -> MS1P/MS1N (trig; each at its own length) -> trigger M1..M8 (Wang's numbers) -> X,
X = A for every code. Bit k gates 2^k unit copies: M8_0, M8_1a, M8_1b (gate Dk) from int_n to VSS and M5_0, M5_1a,
M5_1b (gate Dk's complement, from the code inverters MDkP/MDkN, 0.35/0.45 um) from int_p to VDD. Optional gate
capacitors on trig: MCN (sg13_hv_nmos, source, drain and bulk on VSS) and MCP (sg13_hv_pmos, on VDD). For each
candidate it prints:

- the delay X vs A, 50 % to 50 %, of each code and both input edges (a straight ramp of 0.2 ns 20-80 %, 20 ns half
  periods, `.tran` with a 5 ps largest step) at 4 fF and 100 fF on X, at tt 3.3 V 25 C and ss 3.0 V 125 C;
- the least code step (d[k+1] - d[k]) / d[k+1] over the three steps, both edges and both loads, at tt and at ss
  (the locked row pdly_monotonic holds it to 0.08), and where it falls;
- code 11's least margin min(VHL, VDD - VLH)/VDD from DC sweeps of trig itself (an ideal source on trig, A at 0 V)
  up and down in 5 mV steps, over tt and ss at 3.0 and 3.6 V, -40 and 125 C (pdly_margin: 0.15), and apart over sf
  and fs at the same points; a sweep that never switches back prints "latched";
- for the rows marked in DEAD, the dead time: from A's 50 % (rising) to trig at 5 % of the supply, and trig's least
  value on that edge (the slow stage's channel charge kicks trig past the rail before it ramps).

One ngspice thread a run, one run folder a run, a pool of nproc workers. The schematic is this study's (cells/ebd_pdly2_1/schematic.py
holds run z's devices); the extracted cell is judged by sign-off's bench pdly.
"""

import datetime
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

os.environ.setdefault("PDK", "ihp-sg13g2")
os.environ.setdefault("PDK_ROOT", "/opt/pdk")
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice"
RAMP = 0.2e-9 / 0.6                # 0-100 % input ramp for 0.2 ns 20-80 %, s
HALF, T0 = 20e-9, 1e-9
LOADS = (4, 100)                   # fF on X
STEP = 0.005                       # DC sweep step, V
NOMINAL = [("tt", 3.3, 25), ("ss", 3.0, 125)]
AT = [(vdd, temp) for vdd in (3.0, 3.6) for temp in (-40, 125)]

BASE = dict(inp=(0.35, 0.35), slow_p=(0.6, 2.0), slow_n=(0.35, 2.0), m1=(1.0, 0.45), m2=(0.35, 0.45),
            m3=(1.4, 0.45), m4=(0.7, 0.45), m5=(0.35, 1.0), m6=(1.0, 0.45), m7=(0.7, 0.45), m8=(0.35, 1.0))
CHOSEN = dict(inp=(1.0, 0.7), slow_p=(0.6, 1.5), slow_n=(0.35, 3.5), m1=(1.0, 0.45), m2=(0.35, 0.45),
              m3=(1.4, 0.45), m4=(0.7, 0.45), m5=(0.5, 0.7), m6=(1.5, 0.45), m7=(1.0, 0.45), m8=(0.35, 2.3),
              mcn=(1.0, 4.0), mcp=(1.0, 4.0))
CANDIDATES = [
    ("a", "first try: ebd_dly2_1-like chain, slow stage L 2.0, units 0.35/1.0", BASE),
    ("b", "a with the slow stage at L 5.0 and 6.0, input inverter 1.0/0.7, N units 0.35/2.0", BASE | dict(
        inp=(1.0, 0.7), slow_p=(0.6, 5.0), slow_n=(0.35, 6.0), m5=(0.35, 0.45), m8=(0.35, 2.0))),
    ("c", "b with the slow stage at L 2.0 and 2.5 and 1.0/4.0 gate capacitors on trig", BASE | dict(
        inp=(1.0, 0.7), slow_p=(0.6, 2.0), slow_n=(0.35, 2.5), m5=(0.35, 0.45), m8=(0.35, 2.0),
        mcn=(1.0, 4.0), mcp=(1.0, 4.0))),
    ("d", "the chosen sizes with M5 units 0.5/0.6 (more P feedback)", CHOSEN | dict(m5=(0.5, 0.6))),
    ("e", "the chosen sizes with M5 units 0.5/0.9 (less P feedback)", CHOSEN | dict(m5=(0.5, 0.9))),
    ("f", "the chosen sizes with capacitors N 1.0/3.0, P 2.0/3.0", CHOSEN | dict(mcn=(1.0, 3.0), mcp=(2.0, 3.0))),
    ("y", "the chosen sizes with M8 units 0.35/2.5: the extracted cell's falling step at ss was 0.0797 (sign-off's bench pdly)",
     CHOSEN | dict(m8=(0.35, 2.5))),
    ("z", "chosen: M5 units 0.5/0.7, M8 units 0.35/2.3, M6/M7 1.5/1.0, slow 0.6/1.5 and 0.35/3.5, capacitors 1.0/4.0",
     CHOSEN),
]
DEAD = ("b", "c", "z")


LAYOUT = """## What the runs show

- The slow stage's channel charge: a long device that switches injects its channel charge into trig, which starts
  its ramp from past the rail (run b: trig's least value in the table above). That dead time grows
  with L squared (charge with W L, current with W / L) and is the same for every code, so it dilutes every code step.
  Run c makes the slow stage short and the ramp slow with gate capacitors on trig instead: the ramp, which the code
  moves, grows with the capacitance; the dead time does not.
- The window's units: M6/M7 strong (1.5/1.0 um) beside units weak by length make each unit add about evenly to the
  window; with M6/M7 at 1.0/0.7 the window saturates and the 10 -> 11 step is the least (runs a, b).
- The least step falls on A's rising edge at ss (VLH's last step) or the falling edge's first step: runs d and e move
  M5's length either side of the chosen 0.7 um, trading the ss step against the sf/fs margin.

## Layout

The stick model routes a cell with horizontal Metal1 straps; a node whose N and P diffusion carry the same net is one
vertical Metal1 bar, which no strap crosses. Wang's trigger in one row leaves the feedback devices between M6/M7 and
the output pair, with the nx and X straps passing over them (as in ebd_stbuf_1), and the code inverters' outputs
(d0b, d1b) must join an N drain to a P drain there and reach the M5 units' gates. With one poly contact a gate, every
order of the columns leaves such a join on a through strap's way. The cell is drawn with a poly jumper instead (a
gate column with no device and two contacts, `contact2` in the stick file): each code inverter has its drains on
either side of its gate, the N drain meets the jumper's low contact on track 2, and the jumper carries the net in
poly under the int_n, D, nx and X straps to the P drain and the M5 gates on track 7 or 8 (`cells/ebd_pdly2_1`)."""


def mos(name, kind, d, g, s, wl):
    return f"x{name} {d} {g} {s} {'VDD' if kind == 'p' else 'VSS'} sg13_hv_{kind}mos w={wl[0]}u l={wl[1]}u ng=1 m=1"


def netlist(p):
    lines = [mos("MIP", "p", "n0", "A", "VDD", (p["inp"][0], 0.45)), mos("MIN", "n", "n0", "A", "VSS", (p["inp"][1], 0.45)),
             mos("MS1P", "p", "trig", "n0", "VDD", p["slow_p"]), mos("MS1N", "n", "trig", "n0", "VSS", p["slow_n"]),
             mos("M1", "p", "nx", "trig", "VDD", p["m1"]), mos("M2", "n", "nx", "trig", "VSS", p["m2"]),
             mos("M3", "p", "X", "nx", "VDD", p["m3"]), mos("M4", "n", "X", "nx", "VSS", p["m4"]),
             mos("M6", "p", "nx", "X", "int_p", p["m6"]), mos("M7", "n", "nx", "X", "int_n", p["m7"])]
    for k in (0, 1):
        lines += [mos(f"MD{k}P", "p", f"d{k}b", f"D{k}", "VDD", (0.35, 0.45)),
                  mos(f"MD{k}N", "n", f"d{k}b", f"D{k}", "VSS", (0.35, 0.45))]
        for copy in (["0"] if k == 0 else ["1a", "1b"]):
            lines += [mos(f"M5_{copy}", "p", "int_p", f"d{k}b", "VDD", p["m5"]),
                      mos(f"M8_{copy}", "n", "int_n", f"D{k}", "VSS", p["m8"])]
    if "mcn" in p:
        lines += [mos("MCN", "n", "VSS", "trig", "VSS", p["mcn"]), mos("MCP", "p", "VDD", "trig", "VDD", p["mcp"])]
    return lines


def head(process, vdd, temp, code):
    return ["* pdly sizing", f'.lib "{KIT}/models/cornerMOShv.lib" mos_{process}', f".temp {temp}",
            f"vvdd VDD 0 {vdd}", "vvss VSS 0 0", f"vd0 D0 0 {vdd * (code & 1)}", f"vd1 D1 0 {vdd * (code >> 1)}"]


def control(*lines):
    return [".control", f"pre_osdi {KIT}/osdi/psp103.osdi", "set num_threads=1", "set rndseed=1", *lines,
            "quit", ".endc", ".end", ""]


def run(text):
    """ngspice -b on one deck in its own folder; the deck's `study NAME VALUE` lines as floats (None if failed)."""
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, "d.sp").write_text(text)
        out = subprocess.run(["ngspice", "-b", "d.sp"], cwd=folder, capture_output=True, text=True).stdout
    found = {}
    for name, value in re.findall(r"^study (\S+) (\S+)$", out, re.M):
        try:
            found[name] = float(value)
        except ValueError:
            found[name] = None
    return found


def tran(p, process, vdd, temp, code, load):
    t1, t2, end = T0, T0 + HALF, T0 + 2 * HALF
    pwl = f"0 0 {t1:g} 0 {t1 + RAMP:g} {vdd} {t2:g} {vdd} {t2 + RAMP:g} 0 {end:g} 0"
    h = vdd / 2
    meas = [f"tran 1p {end:g} 0 5p",
            f"meas tran dr trig v(A) val={h} rise=1 targ v(X) val={h} rise=1",
            f"meas tran df trig v(A) val={h} fall=1 targ v(X) val={h} fall=1",
            f"meas tran t05 trig v(A) val={h} rise=1 targ v(trig) val={0.05 * vdd} rise=1",
            f"meas tran kick min v(trig) from={t1:g} to={t2:g}"]
    meas += [f'echo "study {n} $&{n}"' for n in ("dr", "df", "t05", "kick")]
    return run("\n".join(head(process, vdd, temp, code) + [f"va A 0 pwl({pwl})"] + netlist(p)
                         + [f"cl X 0 {load}f"] + control(*meas)))


def window(p, process, vdd, temp):
    """Code 11's (VLH, VHL) as shares of vdd, or None for a sweep that never switches back."""
    found = run("\n".join(head(process, vdd, temp, 3) + ["va A 0 0", "vtrig trig 0 0"] + netlist(p) + control(
        f"dc vtrig 0 {vdd} {STEP}", f"meas dc vlh when v(X)={vdd / 2} rise=1", 'echo "study vlh $&vlh"',
        f"dc vtrig {vdd} 0 {-STEP}", f"meas dc vhl when v(X)={vdd / 2} fall=1", 'echo "study vhl $&vhl"')))
    if found.get("vlh") is None or found.get("vhl") is None:
        return None
    return found["vlh"] / vdd, found["vhl"] / vdd


def ns(x):
    return "fail" if x is None else f"{x * 1e9:.3f}"


def study(pool, p):
    tr = {(pt[0], c, ld): pool.submit(tran, p, *pt, c, ld) for pt in NOMINAL for c in range(4) for ld in LOADS}
    points = [("tt", 3.3, 25)] + [(pr, v, t) for pr in ("tt", "ss", "sf", "fs") for v, t in AT]
    dc = {pt: pool.submit(window, p, *pt) for pt in points}
    return tr, dc


def least_step(tr, process):
    found = []
    for load in LOADS:
        for edge, name in (("dr", "rising"), ("df", "falling")):
            d = [tr[(process, c, load)].result().get(edge) for c in range(4)]
            if None in d:
                return None, f"{name} at {load} fF: a delay failed"
            found += [((d[k + 1] - d[k]) / d[k + 1], f"{name}, {load} fF, {k:02b} -> {k + 1:02b}") for k in range(3)]
    return min(found)


def least_margin(dc, processes):
    found = []
    for (pr, v, t), future in dc.items():
        if pr not in processes or (pr, v, t) == ("tt", 3.3, 25):
            continue
        w = future.result()
        if w is None:
            return None, f"{pr} {v:g} V {t} C latched"
        found.append((min(w[1], 1 - w[0]), f"{pr} {v:g} V {t} C, {'VHL' if w[1] <= 1 - w[0] else 'VDD - VLH'}"))
    return min(found)


def main():
    with ThreadPoolExecutor(os.cpu_count() or 1) as pool:
        runs = [(label, about, p, study(pool, p)) for label, about, p in CANDIDATES]
        out = ["# Sizing study of ebd_pdly2_1", "",
               f"Generated by `docs/studies/pdly_sizing.py` (ngspice, the kit's cornerMOShv.lib; {datetime.date.today()});"
               " do not edit. The schematic only; sign-off's bench pdly judges the extracted cell.", "",
               "Delays X vs A (ns), codes 00 / 01 / 10 / 11, 0.2 ns input slew; least step over both edges and both "
               "loads (row pdly_monotonic: 0.08); code 11's least margin (row pdly_margin: 0.15) over 3.0 and 3.6 V, "
               "-40 and 125 C, at tt and ss and apart at sf and fs; VLH / VHL at tt 3.3 V 25 C.", "",
               "| run | sizes | tt rising, 4 fF | tt falling, 4 fF | tt rising, 100 fF | tt falling, 100 fF | "
               "least step, tt | least step, ss | margin tt, ss | margin sf, fs | VLH / VHL |",
               "|---|---|---|---|---|---|---|---|---|---|---|"]
        for label, about, p, (tr, dc) in runs:
            cells = []
            for load in LOADS:
                for edge in ("dr", "df"):
                    cells.append(" / ".join(ns(tr[("tt", c, load)].result().get(edge)) for c in range(4)))
            steps = [least_step(tr, pr) for pr in ("tt", "ss")]
            margins = [least_margin(dc, prs) for prs in (("tt", "ss"), ("sf", "fs"))]
            w = dc[("tt", 3.3, 25)].result()
            fmt = lambda f: f[1] if f[0] is None else f"{f[0]:.3f} ({f[1]})"
            out.append(f"| {label} | {about} | {cells[0]} | {cells[1]} | {cells[2]} | {cells[3]} | {fmt(steps[0])} | "
                       f"{fmt(steps[1])} | {fmt(margins[0])} | {fmt(margins[1])} | "
                       f"{'latched' if w is None else f'{w[0]:.3f} / {w[1]:.3f}'} |")
        out += ["", "Dead time at tt 3.3 V 25 C, 4 fF, code 00, A rising: from A's 50 % to trig at 5 % of the supply, "
                "and trig's least value on that edge.", "", "| run | dead time (ns) | trig's least (V) |", "|---|---|---|"]
        for label, about, p, (tr, dc) in runs:
            if label in DEAD:
                got = tr[("tt", 0, 4)].result()
                out.append(f"| {label} | {ns(got.get('t05'))} | {got.get('kick'):.3f} |")
    out += ["", LAYOUT]
    print("\n".join(out))


if __name__ == "__main__":
    sys.exit(main())

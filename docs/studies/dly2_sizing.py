"""Sizing study of the fixed delay cell ebd_dly2_1 (input inverter, one long-L inverter stage, Wang's trigger, tuning
gates tied): the chosen devices beside the alternatives that show why, on the schematic, by ngspice runs.

    PDK=ihp-sg13g2 python3.11 docs/studies/dly2_sizing.py > docs/studies/dly2_sizing.md

The chain is A -> MIP/MIN (out n0) -> MS1P/MS1N at channel length L (out trig) -> trigger M1..M8 (Wang's numbers,
input trig, out X), X = A. For each candidate it prints:

- the delay X vs A, 50 % to 50 %, for the rising and the falling input edge (a straight ramp of 0.2 ns 20-80 %,
  0.333 ns 0-100 %, 15 ns a half period, 10 fF on X, `.tran` with a 5 ps largest step) at tt 3.3 V 25 C and
  ss 3.0 V 125 C, and X's slower 20-80 % edge at tt;
- the peak supply current of each input edge at tt: the largest |I| of the VDD source and of the VSS source over
  that edge's half period, and the internal peak (supply current less the load's current; the 10 fF sits from X to
  the ground node, apart from VSS, so each rail's ammeter sees the load's current on its own edge only);
- the trigger's least margin min(VHL, VDD - VLH)/VDD from DC sweeps of trig itself (an ideal source on trig, A at
  0 V) up and down in 5 mV steps, over tt and ss at 3.0 and 3.6 V, -40 and 125 C, and apart over sf and fs at the
  same points; a sweep that never switches back prints "latched";
- the estimated width in 0.48 um sites, the area at the 5.04 um row height, and the tt delay (slower edge) per
  area beside the kit's 1.2 V sg13g2_dlygate4sd3_1 at 26 ps/um2; for row "built" (z with the slow stage at L 2.35
  and M5 0.35/0.5, the sizes `make layouts` compiled as ebd_dly2_1) also the compiled size, SIZE of
  lef/ebd_dly2_1.lef.

Each run lists the study's goals it misses (tt delay 1.10-1.25 ns, ss at most 1.8 ns, margin 0.25 at tt and ss and
0.20 at sf and fs, VDD peak 160 uA); of the lettered runs meeting all, the most delay per area is the choice. Then
the same transients and DC sweeps on the extracted cell, build/extracted/ebd_dly2_1.spice (`make extracted`),
instantiated as `xdut A X VDD VSS ebd_dly2_1`, the DC source on xdut.trig; the least margin with where it falls,
the largest peak with its edge and rail, and the tt delay per area on the compiled area (SIZE of
lef/ebd_dly2_1.lef). The script refuses (exit 2) if that netlist or LEF is missing, or the netlist's ebd_dly2_1 has
other ports or no node trig. Then the chosen candidate z with its trigger replaced by a plain inverter pair MO1/MO2
(sizes of M1/M2 and M3/M4) at the same L and at the L of equal delay (one secant step), and z's delay at L 1.0 to
4.0 um in 0.5 um steps. 319 runs; one ngspice thread a run, one run folder a run, a pool of nproc workers,
ngspice's seed fixed (38 s on 8 cores for the run that wrote dly2_sizing.md).
The cell itself is judged by sign-off's benches on its extracted netlist; this study says why its devices are what
they are and what the extracted cell gives on the study's benches.
"""

import datetime
import math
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
ROOT = Path(__file__).resolve().parents[2]
EXTRACTED = Path("build/extracted/ebd_dly2_1.spice")   # `make extracted`, from the repository's root
LEF = Path("lef/ebd_dly2_1.lef")                        # the compiled cell's abstract (`make layouts`, `make lefs`)
PORTS = ["A", "X", "VDD", "VSS"]

STEP = 0.005                       # DC sweep step, V
RAMP = 0.2e-9 / 0.6                # 0-100 % input ramp for 0.2 ns 20-80 %, s
HALF = 15e-9                       # half period, s
T0 = 1e-9                          # the rising input edge starts here, s
LOAD = 10e-15                      # on X, F
INP_L = 0.45                       # the input inverter's channel length, um
SITE, ROW = 0.48, 5.04             # site width and row height, um
DIFF, BREAK = 0.45, 0.9            # width of a diffusion column and of the broken one, um
KIT_PS_PER_UM2 = 26                # sg13g2_dlygate4sd3_1, 1.2 V, per the plan

NOMINAL = [("tt", 3.3, 25), ("ss", 3.0, 125)]
AT = [(vdd, temp) for vdd in (3.0, 3.6) for temp in (-40, 125)]
L_SWEEP = [1.0 + 0.5 * i for i in range(7)]

STBUF = dict(m1=(0.7, 0.45), m2=(0.35, 0.45), m3=(1.4, 0.45), m4=(0.7, 0.45), m5=(1.0, 0.5), m6=(1.0, 0.45),
             m7=(0.35, 0.45), m8=(0.35, 1.2))
TRIGGER = dict(m1=(1.0, 0.45), m2=(0.35, 0.45), m3=(0.5, 0.45), m4=(0.35, 0.45), m5=(0.35, 0.4), m6=(0.35, 0.45),
               m7=(0.35, 0.45), m8=(0.35, 0.45))
CHOSEN = dict(inp=(0.35, 0.35), slow=(0.6, 0.35), l=2.45) | TRIGGER
BUILT = CHOSEN | dict(l=2.35, m5=(0.35, 0.5))            # ebd_dly2_1 as `make layouts` compiled it
CANDIDATES = [
    ("a", "ebd_stbuf_1's trigger unchanged, the chosen chain", CHOSEN | STBUF),
    ("b", "trigger scaled down evenly: M1 0.5, output 0.7/0.35, M8 0.35/0.8", CHOSEN | dict(
        m1=(0.5, 0.45), m3=(0.7, 0.45), m5=(0.35, 0.5), m8=(0.35, 0.8))),
    ("c", "M1 0.7 with ebd_stbuf_1's M8 0.35/1.2 (weak N feedback by length)", CHOSEN | dict(m1=(0.7, 0.45), m8=(0.35, 1.2))),
    ("d", "M8 0.35/0.5, L 2.4 (a little more margin, a little less delay)", CHOSEN | dict(m8=(0.35, 0.5), l=2.4)),
    ("e", "M1 1.1 (margin bought with M1: more current)", CHOSEN | dict(m1=(1.1, 0.45))),
    ("f", "M1 1.5 (the widest P a column takes)", CHOSEN | dict(m1=(1.5, 0.45))),
    ("g", "output pair 0.7/0.35 (faster X edge)", CHOSEN | dict(m3=(0.7, 0.45))),
    ("h", "slow P 0.5 (slower rise, rise and fall further apart)", CHOSEN | dict(slow=(0.5, 0.35))),
    ("i", "slow P 0.65 (rise and fall nearest)", CHOSEN | dict(slow=(0.65, 0.35))),
    ("j", "22 sites: M8 0.35/0.6, output 0.6/0.35 at L 0.5, input 0.5/0.35, slow 0.75/0.35 at L 2.7", CHOSEN | dict(
        inp=(0.5, 0.35), slow=(0.75, 0.35), l=2.7, m3=(0.6, 0.5), m4=(0.35, 0.5), m8=(0.35, 0.6))),
    ("k", "the architecture notes' slow stage, P 0.65 N 0.35 at L 3.0", CHOSEN | dict(slow=(0.65, 0.35), l=3.0)),
    ("z", "chosen", CHOSEN),
    ("built", "chosen (ebd_dly2_1 as built): z with L 2.35 and M5 0.35/0.5; the library's cell", BUILT),
]


def check(p):
    """Refuse a candidate off the layout's rules (widths, lengths, 5 nm grid, one L an inverter column)."""
    pairs = [("inp", "p", p["inp"][0], INP_L), ("inp", "n", p["inp"][1], INP_L),
             ("slow", "p", p["slow"][0], p["l"]), ("slow", "n", p["slow"][1], p["l"])]
    pairs += [(m, "p" if m in ("m1", "m3", "m5", "m6") else "n", *p[m]) for m in ("m1", "m2", "m3", "m4", "m5", "m6", "m7", "m8")]
    for name, kind, w, l in pairs:
        wmax, lmin = (1.5, 0.40) if kind == "p" else (1.0, 0.45)
        if name in ("inp", "slow", "m1", "m2", "m3", "m4", "m6", "m7"):
            lmin = 0.45                                    # a P and an N device share the column's L
        if not (0.35 <= w <= wmax and l >= lmin) or any(abs(v * 200 - round(v * 200)) > 1e-6 for v in (w, l)):
            raise ValueError(f"{name} {kind} {w}/{l} is off the layout's rules")
    for a, b in (("m1", "m2"), ("m3", "m4"), ("m6", "m7")):
        if p[a][1] != p[b][1]:
            raise ValueError(f"{a} and {b} share one gate column and one L")


def columns(p, trigger=True):
    """The gate columns' lengths of the two diffusion strips: input inverter and slow stage; the trigger."""
    if not trigger:
        return [INP_L, p["l"]], [p["m1"][1], p["m3"][1]]
    return [INP_L, p["l"]], [p["m1"][1], p["m6"][1], p["m3"][1], p["m5"][1], p["m8"][1]]


def sites(p, trigger=True):
    """Estimated width in sites: gate columns + 0.45 um a diffusion column (gates + 1 a strip) + 0.9 um between."""
    strips = columns(p, trigger)
    width = sum(map(sum, strips)) + DIFF * sum(len(s) + 1 for s in strips) + BREAK
    return math.ceil(width / SITE - 1e-9)


def netlist(p, trigger=True):
    def mos(name, kind, d, g, s, wl):
        return f"x{name} {d} {g} {s} {'VDD' if kind == 'p' else 'VSS'} sg13_hv_{kind}mos w={wl[0]}u l={wl[1]}u ng=1 m=1"
    lines = [mos("MIP", "p", "n0", "A", "VDD", (p["inp"][0], INP_L)), mos("MIN", "n", "n0", "A", "VSS", (p["inp"][1], INP_L)),
             mos("MS1P", "p", "trig", "n0", "VDD", (p["slow"][0], p["l"])),
             mos("MS1N", "n", "trig", "n0", "VSS", (p["slow"][1], p["l"]))]
    if trigger:
        lines += [mos("M1", "p", "nx", "trig", "VDD", p["m1"]), mos("M2", "n", "nx", "trig", "VSS", p["m2"]),
                  mos("M3", "p", "X", "nx", "VDD", p["m3"]), mos("M4", "n", "X", "nx", "VSS", p["m4"]),
                  mos("M5", "p", "int_p", "VSS", "VDD", p["m5"]), mos("M6", "p", "nx", "X", "int_p", p["m6"]),
                  mos("M7", "n", "nx", "X", "int_n", p["m7"]), mos("M8", "n", "int_n", "VDD", "VSS", p["m8"])]
    else:
        lines += [mos("MO1P", "p", "nx", "trig", "VDD", p["m1"]), mos("MO1N", "n", "nx", "trig", "VSS", p["m2"]),
                  mos("MO2P", "p", "X", "nx", "VDD", p["m3"]), mos("MO2N", "n", "X", "nx", "VSS", p["m4"])]
    return lines


def head(process, temp, vdd):
    return ["* dly2 sizing", f'.lib "{KIT}/models/cornerMOShv.lib" mos_{process}', f".temp {temp}",
            f"vvdd VDD 0 {vdd}", "vvss VSS 0 0"]


def control(*lines):
    return [".control", f"pre_osdi {KIT}/osdi/psp103.osdi", "set num_threads=1", "set rndseed=1", *lines,
            "quit", ".endc", ".end", ""]


def tran_deck(body, process, vdd, temp):
    t1, t2, end = T0, T0 + HALF, T0 + 2 * HALF
    pwl = f"0 0 {t1:g} 0 {t1 + RAMP:g} {vdd} {t2:g} {vdd} {t2 + RAMP:g} 0 {end:g} 0"
    half, lo, hi = vdd / 2, 0.2 * vdd, 0.8 * vdd
    meas = [f"tran 1p {end:g} 0 5p",
            f"meas tran d_r trig v(A) val={half} rise=1 targ v(X) val={half} rise=1",
            f"meas tran d_f trig v(A) val={half} fall=1 targ v(X) val={half} fall=1",
            f"meas tran s_r trig v(X) val={lo} rise=1 targ v(X) val={hi} rise=1",
            f"meas tran s_f trig v(X) val={hi} fall=1 targ v(X) val={lo} fall=1",
            "let icl = i(vcl)", "let idd = abs(i(vvdd))", "let iss = abs(i(vvss))",
            "let iddi = abs(-i(vvdd) - (icl + abs(icl)) / 2)", "let issi = abs(i(vvss) + (icl - abs(icl)) / 2)"]
    for edge, a, b in (("r", t1, t2), ("f", t2, end)):
        for v in ("idd", "iss", "iddi", "issi"):
            meas.append(f"meas tran {v}_{edge} max {v} from={a:g} to={b:g}")
    names = [f"{k}_{e}" for k in ("d", "s", "idd", "iss", "iddi", "issi") for e in ("r", "f")]
    meas += [f'echo "study {n} ${n}"'.replace("$", "$&") for n in names]
    return "\n".join(head(process, temp, vdd) + [f"va A 0 pwl({pwl})"] + body
                     + ["vcl X xc 0", f"cload xc 0 {LOAD:g}"] + control(*meas))


def dc_deck(body, node, process, vdd, temp):
    """DC sweeps up and down of an ideal source from `node` (trig, or xdut.trig inside the extracted cell) to 0."""
    return "\n".join(head(process, temp, vdd) + ["va A 0 0", f"vtrig {node} 0 0"] + body + control(
        f"dc vtrig 0 {vdd} {STEP}", f"meas dc vlh when v(X)={vdd / 2} rise=1", 'echo "study vlh $&vlh"',
        f"dc vtrig {vdd} 0 {-STEP}", f"meas dc vhl when v(X)={vdd / 2} fall=1", 'echo "study vhl $&vhl"'))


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


def tran(p, process, vdd, temp, trigger=True):
    return run(tran_deck(netlist(p, trigger), process, vdd, temp))


def window(body, node, process, vdd, temp):
    """(VLH, VHL) as shares of vdd, or None for a sweep that never switches back."""
    found = run(dc_deck(body, node, process, vdd, temp))
    if found.get("vlh") is None or found.get("vhl") is None:
        return None
    return found["vlh"] / vdd, found["vhl"] / vdd


class Study:
    """All of a candidate's runs, submitted to the pool at once; the figures read when asked."""

    compiled = None                                        # (sites, area um2) of a compiled layout, if any

    def __init__(self, p, pool, trigger=True, body=None, node="trig"):
        if body is None:
            check(p)
            body = netlist(p, trigger)
        self.p, self.trigger = p, trigger
        self.tran = {pt: pool.submit(run, tran_deck(body, *pt)) for pt in NOMINAL}
        points = [NOMINAL[0]] + [(pr, v, t) for pr in ("tt", "ss", "sf", "fs") for v, t in AT]
        self.dc = {pt: pool.submit(window, body, node, *pt) for pt in points}

    def got(self, process="tt"):
        return self.tran[next(pt for pt in NOMINAL if pt[0] == process)].result()

    def delays(self, process):
        got = self.got(process)
        return got.get("d_r"), got.get("d_f")

    def slower(self, process="tt"):
        found = self.delays(process)
        return None if None in found else max(found)

    def peaks(self):
        """{(rail, edge): peak in A} at tt, rail VDD or VSS, edge rise or fall; internal=True for less the load."""
        got = self.got()
        return {(rail, edge, internal): got.get(f"{'iss' if rail == 'VSS' else 'idd'}{'i' if internal else ''}_{edge[0]}")
                for rail in ("VDD", "VSS") for edge in ("rise", "fall") for internal in (False, True)}

    def margin(self, processes):
        found = [self.dc[(pr, v, t)].result() for pr in processes for v, t in AT]
        return None if None in found else min(min(b, 1 - a) for a, b in found)

    def least(self, processes):
        """(least margin or None if latched, (process, vdd, temp) where, "VHL" or "VDD - VLH" or "latched")."""
        found = [((pr, v, t), self.dc[(pr, v, t)].result()) for pr in processes for v, t in AT]
        for pt, w in found:
            if w is None:
                return None, pt, "latched"
        return min((min(b, 1 - a), pt, "VHL" if b <= 1 - a else "VDD - VLH") for pt, (a, b) in found)

    def sites(self):
        return sites(self.p, self.trigger)

    def area(self):
        return self.sites() * SITE * ROW


def ns(x):
    return "fail" if x is None else f"{x * 1e9:.3f}"


def ua(x):
    return "fail" if x is None else f"{x * 1e6:.0f}"


def fmargin(m):
    return "latched" if m is None else f"{m:.3f}"


def sizes(p):
    def wl(m):
        return f"{p[m][0]:g}/{p[m][1]:g}"
    return (f"{p['inp'][0]:g}/{p['inp'][1]:g} | {p['slow'][0]:g}/{p['slow'][1]:g} | {p['l']:g} | {wl('m1')}, {wl('m2')} "
            f"| {wl('m3')}, {wl('m4')} | {wl('m5')} | {wl('m6')}, {wl('m7')} | {wl('m8')}")


TIMING_HEAD = ("| run | delay tt, A rise / fall (ns) | delay ss, A rise / fall (ns) | X 20-80 % at tt, slower edge (ns) "
               "| sites (est.) | area (um2, est.) | tt delay per area (ps/um2, est.) "
               "| compiled, `make layouts`: sites, area (um2), ps/um2 | goals missed |\n|---|---|---|---|---|---|---|---|---|")
SUPPLY_HEAD = ("| run | peak I(VDD), rise / fall (uA) | peak I(VSS), rise / fall (uA) | internal VDD, rise / fall (uA) "
               "| internal VSS, rise / fall (uA) | largest | VLH / VHL at tt 3.3 V 25 C | least margin, tt and ss "
               "| least margin, sf and fs |\n|---|---|---|---|---|---|---|---|---|")


def missed(s):
    """The study's goals a run misses, as short words."""
    out = []
    tt, ss = s.slower("tt"), s.slower("ss")
    if tt is None or not 1.10e-9 <= tt <= 1.25e-9:
        out.append("tt delay")
    if ss is None or ss > 1.8e-9:
        out.append("ss delay")
    m = s.margin(("tt", "ss"))
    if m is None or m < 0.25:
        out.append("margin")
    m = s.margin(("sf", "fs"))
    if m is None or m < 0.20:
        out.append("sf/fs margin")
    pk = s.peaks()
    if any(pk[("VDD", e, False)] is None or pk[("VDD", e, False)] > 160e-6 for e in ("rise", "fall")):
        out.append("VDD peak")
    return out


def per_area(s):
    return None if s.slower() is None else s.slower() * 1e12 / s.area()


def timing(label, s):
    tt, ss, got = s.delays("tt"), s.delays("ss"), s.got()
    slew = None if None in (got.get("s_r"), got.get("s_f")) else max(got["s_r"], got["s_f"])
    slower = s.slower()
    per = "fail" if slower is None else f"{slower * 1e12 / s.area():.1f}"
    built = "-"
    if s.compiled:
        n, area = s.compiled
        built = f"{n:g}, {area:.2f}, {'fail' if slower is None else f'{slower * 1e12 / area:.1f}'}"
    return (f"| {label} | {ns(tt[0])} / {ns(tt[1])} | {ns(ss[0])} / {ns(ss[1])} | {ns(slew)} | {s.sites()} "
            f"| {s.area():.1f} | {per} | {built} | {', '.join(missed(s)) if s.trigger else '-'} |")


def supply(label, s):
    pk = s.peaks()

    def pair(rail, internal):
        return f"{ua(pk[(rail, 'rise', internal)])} / {ua(pk[(rail, 'fall', internal)])}"
    known = {k: v for k, v in pk.items() if not k[2] and v is not None}
    top = max(known, key=known.get) if known else None
    window_tt = s.dc[NOMINAL[0]].result()
    vt = "latched" if window_tt is None else f"{window_tt[0]:.3f} / {window_tt[1]:.3f}"
    return (f"| {label} | {pair('VDD', False)} | {pair('VSS', False)} | {pair('VDD', True)} | {pair('VSS', True)} "
            f"| {'fail' if top is None else f'{top[0]}, A {top[1]}'} | {vt} | {fmargin(s.margin(('tt', 'ss')))} "
            f"| {fmargin(s.margin(('sf', 'fs')))} |")


def lef_size(path):
    """(width, height) in um from the MACRO's SIZE line of a LEF."""
    found = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", path.read_text(), re.M)
    if not found:
        raise ValueError(f"{path} has no SIZE")
    return float(found[1]), float(found[2])


def subckt_nodes(path, name):
    """(ports, nodes) of `.subckt name` in a SPICE netlist; None if the netlist has no such subckt."""
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    body, ports = None, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            ports, body = [w for w in words[2:] if "=" not in w], set()
        elif words[0].lower() == ".ends" and body is not None:
            return ports, body
        elif body is not None and not words[0].startswith("."):
            terms = [w for w in words[1:] if "=" not in w]
            kind = words[0][0].lower()
            body.update(terms[:-1] if kind == "x" else terms[:{"m": 4, "q": 3, "j": 3}.get(kind, 2)])
    return None


def refuse():
    """Why the extracted cell cannot be run, or None."""
    netlist_path, lef_path = ROOT / EXTRACTED, ROOT / LEF
    if not netlist_path.is_file():
        return f"{EXTRACTED} is missing; run `make extracted` (PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk) from the repository"
    if not lef_path.is_file():
        return f"{LEF} is missing; run `make views`"
    found = subckt_nodes(netlist_path, "ebd_dly2_1")
    if found is None:
        return f"{EXTRACTED} has no .subckt ebd_dly2_1"
    ports, nodes = found
    if [p.upper() for p in ports] != PORTS:
        return f"{EXTRACTED}: ebd_dly2_1's ports are {' '.join(ports)}, not {' '.join(PORTS)}"
    if "trig" not in {n.lower() for n in nodes}:
        return f"{EXTRACTED}: ebd_dly2_1 has no node trig, so the trigger's DC sweep has nothing to drive"
    return None


def where(pt, side):
    process, vdd, temp = pt
    return f"{process} {vdd:.1f} V {temp} C, {side}"


def internal_peak(s):
    found = [v for (rail, edge, internal), v in s.peaks().items() if internal and v is not None]
    return max(found) if found else None


def both(pk, rail, internal):
    return f"{ua(pk[(rail, 'rise', internal)])} / {ua(pk[(rail, 'fall', internal)])}"


def largest(s, internal):
    """(rail, edge, A) of the largest peak at tt, or None."""
    known = {k: v for k, v in s.peaks().items() if k[2] == internal and v is not None}
    if not known:
        return None
    top = max(known, key=known.get)
    return top[0], top[1], known[top]


def conclusion(ext, area):
    tt, ss, pk = ext.delays("tt"), ext.delays("ss"), ext.peaks()
    m1, p1, s1 = ext.least(("tt", "ss"))
    m2, p2, s2 = ext.least(("sf", "fs"))
    slower = ext.slower()
    per = "fail" if slower is None else f"{slower * 1e12 / area:.1f}"
    gone = missed(ext)
    return (f"\nThe library's ebd_dly2_1, extracted (section The extracted cell):\n"
            f"- delay A rise / fall: {ns(tt[0])} / {ns(tt[1])} ns at tt, {ns(ss[0])} / {ns(ss[1])} ns at ss;\n"
            f"- least margin: {fmargin(m1)} at tt and ss ({where(p1, s1)}), {fmargin(m2)} at sf and fs "
            f"({where(p2, s2)});\n"
            f"- peaks at tt, A rise / fall: I(VDD) {both(pk, 'VDD', False)} uA, I(VSS) {both(pk, 'VSS', False)} uA; "
            f"internal VDD {both(pk, 'VDD', True)} uA, VSS {both(pk, 'VSS', True)} uA;\n"
            f"- {per} ps/um2 at tt on {area:.2f} um2 (the kit's 1.2 V delay gate: {KIT_PS_PER_UM2});\n"
            f"- the study's goals missed: {', '.join(gone) if gone else 'none'} (the specification's limits: delay "
            f"1.0-2.0 ns, peak 400 uA, margin 0.20 at tt and ss).")


def extracted_section(ext, built, width, height):
    area = width * height
    print("\n## The extracted cell\n")
    print(f"{EXTRACTED} (`make extracted`: Magic's extraction of the compiled layout, wiring capacitance included),")
    print("instantiated as `xdut A X VDD VSS ebd_dly2_1`, on the same benches: the transients at tt and ss with 10 fF on")
    print("X, and the DC sweeps of trig with the source on xdut.trig (A at 0 V). Row built is the schematic of the same")
    print("sizes, from the tables above.\n")
    print("| netlist | delay tt, A rise / fall (ns) | delay ss, A rise / fall (ns) | X 20-80 % at tt, slower edge (ns) "
          "| peak I(VDD), rise / fall (uA) | peak I(VSS), rise / fall (uA) | internal VDD, rise / fall (uA) "
          "| internal VSS, rise / fall (uA) |")
    print("|---|---|---|---|---|---|---|---|")
    for label, s in (("built, schematic", built), ("ebd_dly2_1, extracted", ext)):
        tt, ss, got, pk = s.delays("tt"), s.delays("ss"), s.got(), s.peaks()
        slew = None if None in (got.get("s_r"), got.get("s_f")) else max(got["s_r"], got["s_f"])
        print(f"| {label} | {ns(tt[0])} / {ns(tt[1])} | {ns(ss[0])} / {ns(ss[1])} | {ns(slew)} "
              f"| {both(pk, 'VDD', False)} | {both(pk, 'VSS', False)} | {both(pk, 'VDD', True)} "
              f"| {both(pk, 'VSS', True)} |")
    print()
    print("| netlist | VLH / VHL at tt 3.3 V 25 C | least margin, tt and ss (8 points) | where "
          "| least margin, sf and fs (8 points) | where |")
    print("|---|---|---|---|---|---|")
    for label, s in (("built, schematic", built), ("ebd_dly2_1, extracted", ext)):
        w = s.dc[NOMINAL[0]].result()
        vt = "latched" if w is None else f"{w[0]:.3f} / {w[1]:.3f}"
        m1, p1, s1 = s.least(("tt", "ss"))
        m2, p2, s2 = s.least(("sf", "fs"))
        print(f"| {label} | {vt} | {fmargin(m1)} | {where(p1, s1)} | {fmargin(m2)} | {where(p2, s2)} |")
    print()
    top, inner = largest(ext, False), largest(ext, True)
    if top:
        print(f"Largest peak, extracted: I({top[0]}) on A {top[1]}, {ua(top[2])} uA.")
    if inner:
        print(f"Largest internal peak, extracted: {inner[0]} on A {inner[1]}, {ua(inner[2])} uA.")
    slower = ext.slower()
    if slower is not None:
        edge = "rise" if ext.delays("tt")[0] >= ext.delays("tt")[1] else "fall"
        print(f"Delay per area at tt, extracted: {slower * 1e12 / area:.1f} ps/um2 (A {edge}, the slower edge, "
              f"{ns(slower)} ns, on {width:g} x {height:g} um = {area:.2f} um2, SIZE of {LEF}); the kit's 1.2 V "
              f"sg13g2_dlygate4sd3_1: {KIT_PS_PER_UM2} ps/um2.", flush=True)


def main():
    why = refuse()
    if why:
        print(f"dly2_sizing: {why}", file=sys.stderr)
        return 2
    width, height = lef_size(ROOT / LEF)
    built_area = width * height
    version = re.search(r"ngspice-(\S+)", subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout)
    with ThreadPoolExecutor(os.cpu_count() or 2) as pool:
        studies = [(label, about, Study(p, pool)) for label, about, p in CANDIDATES]
        chosen = next(s for label, about, s in studies if label == "z")
        built = next(s for label, about, s in studies if label == "built")
        built.compiled = (width / SITE, built_area)
        ext = Study(None, pool, body=[f'.include "{ROOT / EXTRACTED}"', "xdut A X VDD VSS ebd_dly2_1"], node="xdut.trig")
        chain = Study(CHOSEN, pool, trigger=False)
        longer = pool.submit(tran, CHOSEN | dict(l=CHOSEN["l"] + 0.5), *NOMINAL[0], False)
        sweep = [(l, {pt: pool.submit(tran, CHOSEN | dict(l=l), *pt) for pt in NOMINAL}) for l in L_SWEEP]

        # The equal-delay chain: one secant step on L from the chain at L and at L + 0.5 um (tt, slower edge).
        d0, d1 = chain.slower(), max(longer.result().get("d_r") or 0, longer.result().get("d_f") or 0)
        target = chosen.slower()
        l_eq = CHOSEN["l"]
        if None not in (d0, target) and d1 > d0:
            l_eq = max(0.45, round((CHOSEN["l"] + 0.5 * (target - d0) / (d1 - d0)) * 200) / 200)
        chain_eq = Study(CHOSEN | dict(l=l_eq), pool, trigger=False)

        print("# Sizing study of ebd_dly2_1\n")
        print(f"Generated by `docs/studies/dly2_sizing.py` (schematic and {EXTRACTED}, ngspice "
              f"{version[1] if version else '(version unknown)'} transients and DC sweeps) on {datetime.date.today()}; "
              "do not edit.")
        print("Limits (the specification, on the extracted cell): delay 1.0-2.0 ns at tt and ss, peak supply current at")
        print("most 400 uA, margin at least 0.20 over 3.0-3.6 V and -40-125 C at tt and ss. The study's goals on the")
        print("schematic: tt delay (slower edge) 1.10-1.25 ns, ss at most 1.8 ns, margin at least 0.25 (sf and fs: 0.20),")
        print("peak VDD current at most 160 uA, then the most delay per area.\n")
        print("Device sizes W/L in um; the input inverter's L is 0.45 um. tt is 3.3 V 25 C, ss 3.0 V 125 C. Input ramp")
        print("0.2 ns 20-80 % (0.333 ns 0-100 %), 15 ns a half period, 10 fF from X to ground, `.tran` largest step 5 ps.")
        print("\"rise\" is A's rising edge (X rises too). Delays 50 % to 50 %. Peaks: the largest |I| of each supply source")
        print("over the edge's half period at tt; internal: less the load's current. Margin min(VHL, VDD - VLH)/VDD, from")
        print("DC sweeps of trig (an ideal source) in 5 mV steps, over 3.0 and 3.6 V, -40 and 125 C.")
        print("Sites and area are estimates: the gate columns' lengths (input inverter, slow stage; M1/M2, M6/M7, M3/M4,")
        print("M5, M8) + 0.45 um a diffusion column (3 in the input strip, 6 in the trigger's) + 0.9 um of broken")
        print("diffusion between the strips, rounded up to 0.48 um sites, by the 5.04 um row. The compiled layout")
        print(f"(`make layouts`, SIZE of {LEF}) is {width / SITE:g} sites, {width:g} x {height:g} um, {built_area:.2f} um2,")
        print(f"against the estimate's {built.sites()} for its sizes (row built); the compiled figure is given for that")
        print(f"row only. The kit's 1.2 V sg13g2_dlygate4sd3_1 gives {KIT_PS_PER_UM2} ps/um2.\n")
        print("ebd_dly2_1 was compiled from z with the slow stage at L 2.35 (not 2.45) and M5 at 0.35/0.5 (not 0.35/0.40:")
        print("at L 0.40 M5's gate riser to VSS could not keep M1.b from the int_n contacts); row built simulates those")
        print("sizes on the schematic, section The extracted cell the compiled cell.\n")
        print("## Candidates\n")
        print("| run | what it shows | input P/N | slow P/N | L | M1, M2 | M3, M4 | M5 | M6, M7 | M8 |")
        print("|---|---|---|---|---|---|---|---|---|---|")
        for label, about, s in studies:
            print(f"| {label} | {about} | {sizes(s.p)} |")
        print("\n## Delay and area\n")
        print(TIMING_HEAD)
        for label, about, s in studies:
            print(timing(label, s), flush=True)
        meeting = [(per_area(s), label) for label, about, s in studies if label != "built" and not missed(s)]
        if meeting:
            best, label = max(meeting)
            print(f"\nOf the lettered runs that meet every goal ({', '.join(sorted(l for _, l in meeting))}), {label} gives "
                  f"the most delay per area: {best:.1f} ps/um2 (the kit's 1.2 V delay gate: {KIT_PS_PER_UM2}).")
        gone = missed(built)
        print(f"Row built (the library's ebd_dly2_1) misses {', '.join(gone) if gone else 'no goal'} on the schematic.")
        print(conclusion(ext, built_area), flush=True)
        print("\n## Supply current and the trigger's margin\n")
        print(SUPPLY_HEAD)
        for label, about, s in studies:
            print(supply(label, s), flush=True)

        extracted_section(ext, built, width, height)

        print("\n## The chosen chain with a plain inverter pair in place of the trigger\n")
        print("MO1 (M1/M2's sizes, gate trig, out nx) and MO2 (M3/M4's, gate nx, out X), at the chosen L and at the L")
        print("whose tt delay (slower edge) matches the chosen cell's (one secant step from L and L + 0.5 um). For the")
        print("pair VLH and VHL are its one trip point and the margin is that point's distance from the rails; its sites")
        print("count 4 gate columns and 6 diffusion columns.\n")
        rows = [("z, trigger", chosen), (f"pair, L {CHOSEN['l']:g}", chain), (f"pair, L {l_eq:g} (equal delay)", chain_eq)]
        print(TIMING_HEAD)
        for label, s in rows:
            print(timing(label, s))
        print()
        print(SUPPLY_HEAD)
        for label, s in rows:
            print(supply(label, s))
        a, b = internal_peak(chosen), internal_peak(chain_eq)
        if None not in (a, b):
            print(f"\nThe chosen cell's largest internal peak is {a / b:.2f} of the equal-delay pair chain's "
                  f"({ua(a)} against {ua(b)} uA).", flush=True)

        print("\n## The chosen cell's delay against the slow stage's L\n")
        print("Same widths and trigger; only L changes. Delays A rise / fall, ns; slower edge per area at tt.\n")
        print("| L (um) | tt rise / fall | ss rise / fall | tt slower | ss slower | sites (est.) | ps/um2 at tt |")
        print("|---|---|---|---|---|---|---|")
        for l, runs in sweep:
            tt, ss = (runs[pt].result() for pt in NOMINAL)
            slow_tt = None if None in (tt.get("d_r"), tt.get("d_f")) else max(tt["d_r"], tt["d_f"])
            slow_ss = None if None in (ss.get("d_r"), ss.get("d_f")) else max(ss["d_r"], ss["d_f"])
            n = sites(CHOSEN | dict(l=l))
            per = "fail" if slow_tt is None else f"{slow_tt * 1e12 / (n * SITE * ROW):.1f}"
            print(f"| {l:g} | {ns(tt.get('d_r'))} / {ns(tt.get('d_f'))} | {ns(ss.get('d_r'))} / {ns(ss.get('d_f'))} "
                  f"| {ns(slow_tt)} | {ns(slow_ss)} | {n} | {per} |", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

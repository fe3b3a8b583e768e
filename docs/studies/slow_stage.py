"""Slow-stage study of the delay cells: the form of the generator's slow stage, judged on its excursion past the
rails, its delay per area and its charge per edge.

    PDK=ihp-sg13g2 PYTHONPATH=. .venv/bin/python docs/studies/slow_stage.py > docs/studies/slow_stage.md
"""

import datetime
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ebbdelay import delay, sticks
from ebbdelay.compile import Compiler

os.environ.setdefault("PDK_ROOT", "/opt/pdk")
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice"
RAMP, HALF, T0, LOAD = 0.2e-9 / 0.6, 20e-9, 0.1e-9, 10e-15
CORNERS = (("tt", 3.3, 25), ("ss", 3.0, 125))
END, SHARED = 0.34, 0.125       # junction length of a contacted diffusion end and of half an uncontacted node, um
SITE, ROW = 0.48, 5.04
ROW_LIMIT = 0.4
INNER = re.compile(r"(q\d|p[1-9]|dn|dp|s\dn\d|s\dp[1-9])$")   # nets on uncontacted diffusion


def mos(name, kind, d, g, s, w, l):
    def junction(net):
        length = SHARED if INNER.match(net) else END
        return w * length, 2 * length + (0 if INNER.match(net) else w)
    (ad, pd), (as_, ps) = junction(d), junction(s)
    return (f"x{name} {d} {g} {s} {'VDD' if kind == 'p' else 'VSS'} sg13_hv_{kind}mos w={w}u l={l}u ng=1 m=1 "
            f"pre_layout=0 ad={ad:.5f}p pd={pd:.4f}u as={as_:.5f}p ps={ps:.4f}u")


def input_inverter(l=0.45):
    return [mos("MIP", "p", "n0", "A", "VDD", 0.35, l), mos("MIN", "n", "n0", "A", "VSS", 0.35, l)]


def trigger():
    """The trigger of ebd_dly2_1, M1..M8, as the generator draws it."""
    p = delay.Params("ebd_study_1", 1, 1000, "on")
    return [mos(*device) for device in delay.devices(p) if re.fullmatch(r"M\d", device[0])]


# slow stages from n0 to trig, each with its stick sketch: columns between the input inverter's rail node and the
# trigger's input column, as (n, p) diffusion nets or (gate net, L); None where a band holds no device

def inverter(l, wp=0.6, wn=0.35):
    body = [mos("MS1P", "p", "trig", "n0", "VDD", wp, l), mos("MS1N", "n", "trig", "n0", "VSS", wn, l)]
    return body, [("n0", l, wn, wp), (["trig", "VSS"], ["trig", "VDD"])]


def drain_side(l, short=0.45):
    body = [mos("MS1P", "p", "dp", "n0", "VDD", 0.6, l), mos("MD1P", "p", "trig", "n0", "dp", 0.6, short),
            mos("MS1N", "n", "dn", "n0", "VSS", 0.35, l), mos("MD1N", "n", "trig", "n0", "dn", 0.35, short)]
    return body, [("n0", l, 0.35, 0.6), ("dn", "dp", (False, False)), ("n0", short, 0.35, 0.6), (["trig", "VSS"], ["trig", "VDD"])]


def switched_stack(count, l=0.45):
    body, sketch = [], []
    for i in range(count):
        d = "trig" if i == count - 1 else f"q{i + 1}"
        s = "VSS" if i == 0 else f"q{i}"
        body += [mos(f"SP{i}", "p", d.replace("q", "p"), "n0", s.replace("q", "p").replace("VSS", "VDD"), 0.6, l),
                 mos(f"SN{i}", "n", d, "n0", s, 0.35, l)]
        sketch += [("n0", l, 0.35, 0.6)] + ([(f"q{i + 1}", f"p{i + 1}", (False, False))] if i < count - 1 else [])
    return body, sketch + [(["trig", "VSS"], ["trig", "VDD"])]


def at_rails(l, lp):
    body = [mos("LP", "p", "rp", "VSS", "VDD", 0.35, lp), mos("SWP", "p", "trig", "n0", "rp", 0.35, 0.45),
            mos("LN", "n", "rn", "VDD", "VSS", 0.35, l), mos("SWN", "n", "trig", "n0", "rn", 0.35, 0.45)]
    sketch = [("VDD", l, 0.35, None), ("rn", "VDD"), ("VSS", lp, None, 0.35), ("rn", "rp"), ("n0", 0.45, 0.35, 0.35),
              (["trig", "VSS"], ["trig", "VDD"])]
    return body, sketch


def limited(lengths, lp, w=0.35, middle=False):
    """Switches at the rails and limiters with tied gates at trig; N limiters listed from the switch to trig. With
    middle, the first N limiter stands between VSS and the switch instead."""
    chain = ["VSS"] + [f"q{i}" for i in range(len(lengths))] + ["trig"]
    lps = lp if isinstance(lp, list) else [lp]
    pchain = [f"p{i}" for i in range(len(lps))] + ["trig"]
    body = [mos("SWP", "p", "p0", "n0", "VDD", w, 0.45)]
    body += [mos(f"LP{i}", "p", pchain[i + 1], "VSS", pchain[i], w, l) for i, l in enumerate(lps)]
    for i in range(len(lengths) + 1):
        if i == int(middle):
            body.append(mos("SWN", "n", chain[i + 1], "n0", chain[i], w, 0.45))
        else:
            k = i - (i > int(middle))
            body.append(mos(f"LN{k}", "n", chain[i + 1], "VDD", chain[i], w, lengths[k]))
    sketch = [("VDD", lengths[0], w, None), ("q0", "VDD", (False, True))] if middle else []
    sketch += [("n0", 0.45, w, w), (chain[1 + middle], "p0", (False, True))]
    rest = lengths[1:] if middle else lengths
    for i, l in enumerate(rest):
        last = i == len(rest) - 1
        sketch += [("VDD", l, w, None), ("trig", "p0") if last else (chain[i + 2 + middle], None, (False, True))]
    for i, l in enumerate(lps):
        sketch += [("VSS", l, None, w)] + ([(None, pchain[i + 1], (True, False))] if i + 1 < len(lps) else [])
    return body, sketch + [("VSS", ["trig", "VDD"])]


CANDIDATES = [
    ("built", "the long-L inverter of ebd_dly2_1 as built before: P 0.6, N 0.35, L 2.35", inverter(2.35), 0.45),
    ("drain", "built, with a 0.45 um device on each drain side (design review V1)", drain_side(2.35), 0.45),
    ("slowin", "built, with the input inverter at L 1.0", inverter(2.35), 1.0),
    ("sw4", "the inverter split into 4 series devices of L 0.45 (P 0.6, N 0.35), all switched", switched_stack(4), 0.45),
    ("rails", "limiters at the rails (N L 4.0, P L 1.0, gates tied), switches at trig", at_rails(4.0, 1.0), 0.45),
    ("one", "switches at the rails, one limiter each at trig: N L 3.2, P L 0.8", limited([3.2], 0.8), 0.45),
    ("two", "as one, with the N limiter split in two: 2 x 1.6", limited([1.6, 1.6], 0.8), 0.45),
    ("three", "as one, with the N limiter split in three: 3 x 1.07", limited([1.07] * 3, 0.8), 0.45),
    ("long3", "as three, in pieces of 1.3", limited([1.3] * 3, 0.8), 0.45),
    ("four", "as one, with the N limiter split in four: 4 x 0.8", limited([0.8] * 4, 0.8), 0.45),
    ("mid", "two N limiters of 1.6 with the N switch between them", limited([1.6, 1.6], 0.8, middle=True), 0.45),
    ("narrow", "three, at W 0.30 for every slow device: 3 x 0.915, P 0.7", limited([0.915] * 3, 0.7, w=0.3), 0.45),
    ("psplit", "N 5 x 1.0, the P limiter in two pieces of 0.625", limited([1.0] * 5, [0.625, 0.625]), 0.45),
    ("pone", "N 5 x 1.0, the P limiter as one device of 1.25", limited([1.0] * 5, 1.25), 0.45),
    ("plong", "N 12 x 1.0, the P limiter as one device of 3.0", limited([1.0] * 12, 3.0), 0.45),
]
SWEEP = [2.4, 2.7, 3.0, 3.21, 3.45, 3.9, 5.0]


def sites(sketch, input_l):
    """Width in sites of the input inverter, the sketched stage and dly2's trigger, placed by the compiler."""
    columns = [("n0", "n0"), ("A", input_l, 0.35, 0.35), ("VSS", "VDD")] + sketch
    columns += [("trig", 0.45, 0.35, 1.0), ("nx", "nx"), ("X", 0.45, 0.35, 0.35), ("int_n", "int_p", (True, False)),
                ("VSS", 0.5, None, 0.35), ("int_n", "VDD"), ("VDD", 0.45, 0.35, None), ("VSS", "VDD"),
                ("nx", 0.45, 0.35, 0.5), ("X", "X")]
    lines, nets = [], set()
    for column in columns:
        if isinstance(column[1], float):
            net, l, wn, wp = column
            lines += ["[[column]]", 'kind = "gate"', f'net = "{net}"', f"l = {l:g}", "contact = 4"]
            lines += [f"{key} = {w:g}" for key, w in (("wn", wn), ("wp", wp)) if w]
            nets.add(net)
            continue
        n, p, contacted = (*column, (True, True))[:3]
        lines += ["[[column]]", 'kind = "diff"']
        for side, value, on in (("n", n, contacted[0]), ("p", p, contacted[1])):
            if value:
                lines.append(f"{side} = " + (f'"{value}"' if isinstance(value, str) else f'["{value[0]}", "{value[1]}"]'))
                lines += [] if on else [f"contact_{side} = false"]
                nets |= {value} if isinstance(value, str) else set(value)
    nets -= {"A", "X", "VDD", "VSS"}
    quoted = ", ".join(f'"{net}"' for net in sorted(nets))
    head = ['cell = "ebd_sketch"', 'ports = ["A", "X", "VDD", "VSS"]', f"nets = [{quoted}]"]
    model = sticks.parse("\n".join(head + lines), "sketch")
    return Compiler().place(model)[2]


def nodes(body):
    found = {word for line in body for word in line.split()[1:4]}
    return sorted(found - {"VDD", "VSS", "0"})


def deck(body, names, process, vdd, temp):
    t1, t2, end = T0, T0 + HALF, 2 * HALF
    pwl = f"0 0 {t1:g} 0 {t1 + RAMP:g} {vdd} {t2:g} {vdd} {t2 + RAMP:g} 0"
    meas = [f"tran 1p {end:g} 0 5p",
            f"meas tran d_r trig v(A) val={vdd / 2} rise=1 targ v(X) val={vdd / 2} rise=1",
            f"meas tran d_f trig v(A) val={vdd / 2} fall=1 targ v(X) val={vdd / 2} fall=1",
            f"meas tran q_r integ i(vvdd) from=0 to={HALF:g}", f"meas tran q_f integ i(vvdd) from={HALF:g} to={end:g}",
            "let idd = abs(i(vvdd))", f"meas tran idd_r max idd from=0 to={HALF:g}",
            f"meas tran idd_f max idd from={HALF:g} to={end:g}"]
    for i, name in enumerate(names):
        meas += [f"meas tran hi{i} max v({name})", f"meas tran lo{i} min v({name})"]
    keys = ["d_r", "d_f", "q_r", "q_f", "idd_r", "idd_f"]
    keys += [f"{k}{i}" for i in range(len(names)) for k in ("hi", "lo")]
    return "\n".join(["* slow-stage study", f'.lib "{KIT}/models/cornerMOShv.lib" mos_{process}', f".temp {temp}",
                      f"vvdd VDD 0 {vdd}", "vvss VSS 0 0", f"va A 0 pwl({pwl})", *body, f"cload X VSS {LOAD:g}",
                      ".control", f"pre_osdi {KIT}/osdi/psp103.osdi", "set num_threads=1", *meas,
                      *(f'echo "study {k} $&{k}"' for k in keys), "quit", ".endc", ".end", ""])


def run(body, names, process, vdd, temp):
    """{delays (s), charges (C, delivered positive), (excursion V, node)} of one transient in its own folder."""
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, "d.sp").write_text(deck(body, names, process, vdd, temp))
        out = subprocess.run(["ngspice", "-b", "d.sp"], cwd=folder, capture_output=True, text=True).stdout
    got = {k: float(v) for k, v in re.findall(r"^study (\S+) (\S+)$", out, re.M) if re.fullmatch(r"[-+0-9.eE]+", v)}
    missing = [k for k in ("d_r", "d_f", "q_r", "q_f", "idd_r", "idd_f") if k not in got]
    if missing or len(got) != 6 + 2 * len(names):
        sys.exit(f"slow_stage: a run at {process} gave no {', '.join(missing) or 'node extreme'}")
    past = {name: max(got[f"hi{i}"] - vdd, -got[f"lo{i}"]) for i, name in enumerate(names)}
    worst = max(past, key=past.get)
    return dict(rise=got["d_r"], fall=got["d_f"], q_rise=-got["q_r"], q_fall=-got["q_f"], past=(past[worst], worst),
                peaks=[got["idd_r"], got["idd_f"]])


def submit(pool, body):
    names = nodes(body)
    return {corner[0]: pool.submit(run, body, names, *corner) for corner in CORNERS}


def extracted(pool, netlist):
    text = Path(netlist).read_text()
    nets = {w for line in text.splitlines() if line[:1] in "XC" for w in line.split()[1:5 if line[0] == "X" else 3]}
    names = [f"xdut.{net}" for net in sorted(nets - {"A", "X", "VDD", "VSS"})] + ["X"]
    body = [f'.include "{Path(netlist).resolve()}"', "xdut A X VDD VSS ebd_dly2_1"]
    return {corner[0]: pool.submit(run, body, names, *corner) for corner in CORNERS}


def row(label, about, got, count):
    tt, ss = got["tt"].result(), got["ss"].result()
    area = count * SITE * ROW
    per_area = max(tt["rise"], tt["fall"]) * 1e12 / area
    keeps = "yes" if max(tt["past"][0], ss["past"][0]) <= ROW_LIMIT else "no"
    return (f"| {label} | {about} | {tt['rise'] * 1e9:.3f} / {tt['fall'] * 1e9:.3f} | "
            f"{ss['rise'] * 1e9:.3f} / {ss['fall'] * 1e9:.3f} | {tt['past'][0]:.3f} ({tt['past'][1]}) | "
            f"{ss['past'][0]:.3f} ({ss['past'][1]}) | {keeps} | {tt['q_rise'] * 1e15:.1f} / {tt['q_fall'] * 1e15:.1f} | "
            f"{count} | {area:.2f} | {per_area:.1f} |")


HEAD = ["| run | slow stage | delay tt, A rise / fall (ns) | delay ss (ns) | excursion tt (V, node) | excursion ss | "
        "within 0.4 V | charge from VDD tt, rise / fall (fC) | sites | area (um2) | tt delay per area (ps/um2) |",
        "|---|---|---|---|---|---|---|---|---|---|---|"]


def main():
    netlist = Path("build/extracted/ebd_dly2_1.spice")
    if not netlist.exists():
        sys.exit(f"slow_stage: {netlist} is missing; run make extracted first")
    with ThreadPoolExecutor(os.cpu_count() or 1) as pool:
        runs = [(label, about, submit(pool, input_inverter(il) + body + trigger()), sites(sketch, il))
                for label, about, (body, sketch), il in CANDIDATES]
        sweep = [generated(pool, length) for length in SWEEP]
        cell = extracted(pool, netlist)
        out = ["# Slow-stage study of the delay cells", "",
               f"Generated by `docs/studies/slow_stage.py` (ngspice, the kit's cornerMOShv.lib, {datetime.date.today()}); "
               "do not edit.", "", TEXT, "", "## Forms", "", *HEAD]
        out += [row(label, about, got, count) for label, about, got, count in runs]
        out += ["", "## The chosen form against its length", "", *HEAD]
        out += [row(label, about, got, count) for label, about, got, count in sweep]
        out += ["", "## The extracted cell", "", *HEAD]
        out += [row("ebd_dly2_1", f"{netlist}, extracted", cell, delay_sites())]
        peaks = cell["tt"].result()["peaks"]
        out += ["", "Its peak current from VDD at tt is {:.0f} uA on A's rise and {:.0f} uA on its fall, the load's "
                "current included.".format(*(peak * 1e6 for peak in peaks))]
    out += ["", CLOSING]
    print("\n".join(out))


def generated(pool, length):
    """The generator's own cell at one length: its devices (junctions as the sketches'), its compiled width."""
    p = delay.check("ebd_study_1", 1, length, "on", taken={})
    body = [mos(*device) for device in delay.devices(p)]
    pieces = p.pieces
    about = f"N {len(pieces['n'])} x {pieces['n'][0]:g}, P {len(pieces['p'])} x {pieces['p'][0]:g}"
    return f"length {length:g}", about, submit(pool, body), Compiler().place(delay.sticks(p))[2]


def delay_sites():
    p = next(row for row in delay.read_table(Path("cells/generated.toml")) if row.name == "ebd_dly2_1")
    return Compiler().place(delay.sticks(p))[2]


TEXT = """The slow stage of a delay cell stands between the input inverter (MIP/MIN, 0.35/0.45 um) and the trigger of
`ebd_dly2_1`. Every form below is simulated on the schematic with 0.2 ns input slew (20-80 %), 10 fF on X and 20 ns
half periods, at tt (3.3 V, 25 C) and ss (3.0 V, 125 C). The delay is taken 50 % to 50 %. The excursion is the greatest
of max(v) - VDD and -min(v) over every node and both edges, and the charge is that delivered by the VDD source over
each half period. The width is the compiler's placement of a stick sketch of the whole cell (input inverter, stage and
trigger) without pins or straps, at 0.48 um a site and 5.04 um a row. Devices use pre_layout=0, with drain and source
areas from the sketch's diffusion lengths (0.34 um for a contacted end, 0.125 um for half an uncontacted node) and no
wiring capacitance. As a result the delays read about a quarter short of the extracted cell. With the models' default
pre_layout=1, the inner node of form `two` stays at 3.64 V, whereas a trial extraction of that form at 2 x 1.6 um
(2026-12-21, not committed) reached 4.15 V, which the settings above reproduce (4.67 V without wiring)."""

CLOSING = """## Choice

Every form whose long gate sees the input inverter's edge (`built`, `drain`, `slowin`, `sw4`) drives some node past
the rails by 0.66 to 5.9 V, because the channel charge of a long device leaves through its drain whenever its gate
moves fast. The other forms keep the gates of the long devices tied to the rails and switch short devices instead.
When the switch closes, the node at its side of a limiter moves fast, and the limiter's channel then forms or empties
through its far end. With the limiters at the rails (`rails`), that charge goes straight to trig, so the delay no
longer grows with length and the form gives the least delay per area. With one N limiter at trig (`one`), trig takes
the kick (0.58 V past VDD). Split in two (`two`), the node between the pieces takes it alone (1.5 V). Split in three
or more pieces of at most 1.1 um (`three`, `four`, the generator's rule), no node passes 0.16 V, whereas pieces of
1.3 um (`long3`) reach 0.41 to 0.44 V. The P limiter is weak enough to stay one device. Split in two, its middle node
reaches 0.39 V (`psplit`), whereas as one device of up to 3 um it holds trig within 0.33 V (`pone`, `plong`), so the
generator caps it at 3 um. A switch between two N limiters (`mid`) keeps the row but loses delay per area, and so
does W 0.30 (`narrow`), because a narrow device is not proportionally weaker.

Of the forms near the same delay (0.6 to 0.86 ns at tt on the schematic) that keep the row, `three` gives the most
delay per area, and it is the generator's form. Delay per area grows with length in any form (`pone`, `plong`, and
the table of lengths), because the input inverter and the trigger are a fixed overhead. The N limiter
is drawn at the cell's length in equal pieces of at most 1.1 um, and the P limiter is one device of a quarter of that
length, from 0.5 to 3 um. The charge per edge ranges from 61 to 85 fC on A's rise and from 55 to 84 fC on its fall
(except the long `plong`), because the trigger's pairs and the load take most of it. `three` draws 70.6 and 65.3 fC,
against 78.4 and 59.6 fC for `built`.

`ebd_dly2_1` at length 3.21 um (3 x 1.07, P 0.8) is 25 sites wide, against 19 for the long-L inverter. On the extracted
cell, its tt delay per area falls from 26.6 to 19.2 ps/um2, which is listed as a miss in `signoff/pending`. Its
excursion falls from 0.889 V at tt and 0.836 V at ss to 0.113 and 0.101 V. The long-L inverter's figures come from the
bench `excursion` run by hand on the netlist extracted at b650b3b (sha256 a94f5248)."""

if __name__ == "__main__":
    main()

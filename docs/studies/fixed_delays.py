"""Sizing study of the fixed delays.

    PDK_ROOT=/opt/pdk PYTHONPATH=. .venv/bin/python docs/studies/fixed_delays.py > docs/studies/fixed_delays.md
"""

import concurrent.futures
import datetime
import multiprocessing
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]
import delays  # noqa: E402
import hyst  # noqa: E402
import skew  # noqa: E402
import supply  # noqa: E402
from ebbdelay import delay, kit  # noqa: E402
from ebbdelay.__main__ import GEN_CONFIG, draw  # noqa: E402
from ebbdelay.char import liberty  # noqa: E402
from ebbdelay.datasheet import runs  # noqa: E402

SITE, ROW = 0.48, 5.04
STEP_PS = 5.0
KIT_GATES = runs.KIT_GATES
KIT_TT = runs.KIT_CORNERS[0]
SMALL_PAIR = {"w1p": 0.35}

# (stages, length, schmitt, pair sizes or None)
FAST = [(1, 0.5, "on", None), (1, 1.0, "on", None), (1, 0.5, "off", None), (1, 0.6, "off", None),
        (1, 1.0, "off", None), (2, 0.5, "off", None), (1, 0.5, "off", SMALL_PAIR), (1, 1.0, "off", SMALL_PAIR)]
LONG = [(1, 5.0, "on", None), (1, 6.0, "on", None), (1, 6.5, "on", None), (1, 7.0, "on", None),
        (1, 7.2, "on", None), (1, 7.5, "on", None), (1, 8.0, "on", None), (2, 3.5, "on", None),
        (2, 4.5, "on", None), (3, 2.5, "on", None)]
COLUMN = re.compile(r"^column \d+: (\S+) \S+ w=\S+ l=\S+ gate \S+, x ([\d.]+)\.\.([\d.]+) um$", re.M)
WIDTH = re.compile(r"^width ([\d.]+) um \((\d+) sites\)", re.M)


def name_of(point):
    stages, length, schmitt, pair = point
    return f"ebd_study{stages}_{round(length * 1000)}_{schmitt}{'_small' if pair else ''}_1"


def partition(report):
    """(width um, sites, input um, slow stage um, output stage um): cut at the first switch's and the last
    limiter's gate edges."""
    width, sites = WIDTH.search(report).groups()
    gates = {name: (float(x0), float(x1)) for name, x0, x1 in COLUMN.findall(report)}
    first = min(x0 for name, (x0, _) in gates.items() if name.startswith("MS"))
    last = max(x1 for name, (_, x1) in gates.items() if name.startswith("ML"))
    return float(width), int(sites), first, last - first, float(width) - last


def p_limiter_span(report):
    """The P limiter's gate and the diffusion between it and the N limiter before it, um."""
    gates = {name: (float(x0), float(x1)) for name, x0, x1 in COLUMN.findall(report)}
    p_end = gates["ML1P1"][1]
    n_end = max(x1 for name, (_, x1) in gates.items() if re.fullmatch(r"ML1N\d+", name))
    return p_end - n_end


def measure(point):
    stages, length, schmitt, pair = point
    kept = dict(delay.PAIR)
    delay.PAIR.update(pair or {})
    try:
        return measured(point)
    finally:
        delay.PAIR.clear()
        delay.PAIR.update(kept)


def measured(point):
    stages, length, schmitt, _ = point
    name = name_of(point)
    p = delay.check(name, stages, length, schmitt, taken={})
    folder = Path(skew.WORKER["work"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    draw(p, folder)
    done = subprocess.run(["signoff", "extract", GEN_CONFIG, "-D", f"cell={name}", "-D", f"views={folder}", name,
                           "--to", str(folder)], capture_output=True, text=True, cwd=ROOT)
    if done.returncode:
        raise RuntimeError(f"{name}: signoff extract failed: {(done.stdout + done.stderr)[-300:]}")
    report = (folder / f"{name}.txt").read_text()
    netlist = str(folder / f"{name}.spice")
    found = {"point": point, "partition": partition(report), "p_span": p_limiter_span(report)}
    for corner in runs.library_corners():
        work = folder / corner.name
        work.mkdir(exist_ok=True)
        (work / "header.spice").write_text(runs.header(corner, skew.WORKER["models"]))
        edges, slower = delays.run_cell(name, corner.vdd, work / "header.spice", netlist, work)
        found[corner.name] = (edges["rising"] * 1e9, edges["falling"] * 1e9, slower)
        if corner.name == "tt":
            _, figures, _ = supply.run_case("study", name, (), corner.vdd, work / "header.spice", netlist, work,
                                            STEP_PS)
            found["charge"] = tuple(figures[edge]["charge"] * 1e15 for edge in ("rise", "fall"))
            found["peak"] = max(figures[edge]["peak"][rail][0] * 1e6 for edge in ("rise", "fall")
                                for rail in supply.RAILS)
            if schmitt == "on":
                ports, _ = hyst.spicebench.subckt(netlist, name, hyst.HystError)
                found["margin"] = hyst.run(corner.vdd, work / "header.spice", netlist, work, name, "trig",
                                           " ".join(ports))["margin_frac"]
    return found


def start(counter, work, models):
    skew.start_worker(counter, work, models)
    skew.WORKER["work"] = work


def run_all(points, work, jobs):
    context = multiprocessing.get_context("fork")
    counter = context.Value("i", 0)
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs, mp_context=context, initializer=start,
                                                initargs=(counter, str(work), str(runs.models_folder()))) as pool:
        return list(pool.map(measure, points))


def kit_gate(gate):
    """(slower edge ps, area um2) of a kit delay gate from its typical Liberty at 0.2 ns and 10 fF."""
    group = liberty.read_cell(kit.path(KIT_TT.liberty, "the kit's typical Liberty", RuntimeError), gate)
    pin = group.one("pin", "X", gate)
    arc = next(t for t in pin.find("timing") if t.attributes.get("related_pin") == "A")
    slower = max(liberty.read_at(arc, kind, delays.SLEW_NS, delays.LOAD_FF / 1000, gate) for kind in
                 ("cell_rise", "cell_fall"))
    return slower * 1000, float(group.attributes["area"])


def row(found):
    stages, length, schmitt, pair = found["point"]
    width, sites, *_ = found["partition"]
    area = width * ROW
    tt, ss = found["tt"], found["ss"]
    output = "trigger" if schmitt == "on" else ("pair, MO1P 0.35" if pair else "pair")
    margin = f"{found['margin']:.3f}" if "margin" in found else "-"
    return (f"| {stages} | {length:g} | {output} | {tt[0]:.3f} / {tt[1]:.3f} | {ss[0]:.3f} / {ss[1]:.3f} | "
            f"{ss[2] / tt[2]:.3f} | {sites} | {area:.2f} | {tt[2] * 1000 / area:.1f} | "
            f"{found['charge'][0]:.1f} / {found['charge'][1]:.1f} | {found['peak']:.0f} | {margin} |")


HEADER = ("| stages | length (um) | output | tt rise / fall (ns) | ss rise / fall (ns) | ss / tt | sites | area (um2) | "
          "tt ps/um2 | charge tt rise / fall (fC) | peak tt (uA) | margin tt |\n|---|---|---|---|---|---|---|---|---|---|"
          "---|---|")


def fit(xs, ys):
    n = len(xs)
    mx, my = sum(xs) / n, sum(ys) / n
    slope = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sum((x - mx) ** 2 for x in xs)
    return slope, my - slope * mx


def main():
    jobs = int(os.environ.get("JOBS", len(os.sched_getaffinity(0))))
    with tempfile.TemporaryDirectory(prefix="fixed_delays.") as work:
        fast = run_all(FAST, work, jobs)
        long = run_all(LONG, work, jobs)
    chosen = {p.name: p for p in delay.read_table(ROOT / "cells" / "generated.toml")}
    by_point = {f["point"][:3]: f for f in fast + long if f["point"][3] is None}
    dly1 = by_point[(1, 0.5, "off")]
    dly1_6 = by_point[(1, 0.6, "off")]
    dly3 = by_point[(1, 7.0, "on")]
    on_fast = by_point[(1, 0.5, "on")]
    kit_figures = {gate: kit_gate(gate) for gate in KIT_GATES}
    sd3_ps, sd3_um2 = kit_figures["sg13g2_dlygate4sd3_1"]
    singles = sorted((f for f in long if f["point"][0] == 1), key=lambda f: f["point"][1])
    lengths = [f["point"][1] for f in singles]
    sites_per_um, _ = fit(lengths, [f["partition"][1] for f in singles])
    ns_per_um, _ = fit(lengths, [f["tt"][2] for f in singles])
    marginal = ns_per_um * 1000 / (sites_per_um * SITE * ROW)
    width, sites, inverter, stage, output = dly3["partition"]
    span = dly3["p_span"]
    saved = int(span // SITE)
    split_area = (sites - saved) * SITE * ROW
    ratio1, ratio3 = dly1["ss"][2] / dly1["tt"][2], dly3["ss"][2] / dly3["tt"][2]
    w1, _, in1, st1, out1 = dly1["partition"]

    out = ["# Sizing study of the fixed delays", "",
           f"Generated by `docs/studies/fixed_delays.py` (the generator, `signoff extract`, and the code of benches "
           f"`delays`, `supply` and `hyst`; ngspice with the kit's cornerMOShv.lib, "
           f"{datetime.date.today().isoformat()}); do not edit.", "", TEXT, "",
           "## The shortest cells", "", HEADER, *map(row, fast), "",
           "## The longest cells", "", HEADER, *map(row, long), "",
           "## What limits the delay per area", "",
           "| figure | value |", "|---|---|",
           f"| ss / tt of the slower edge, ebd_dly1_1 and ebd_dly3_1 | {ratio1:.3f}, {ratio3:.3f} |",
           f"| tt ceiling of the band (its max over ss / tt): dly1 1.0 ns, dly3 4.0 ns | {1.0 / ratio1:.3f} ns, "
           f"{4.0 / ratio3:.3f} ns |",
           f"| sites per um of length, one stage, Schmitt on (fit over {lengths[0]:g} to {lengths[-1]:g} um) | "
           f"{sites_per_um:.2f} |",
           f"| tt delay per um of length, the same fit | {ns_per_um * 1000:.0f} ps |",
           f"| delay per area of each added um of length | {marginal:.1f} ps/um2 |",
           f"| ebd_dly3_1: input inverter, slow stage, trigger and output pair (um of {width:.2f}) | {inverter:.2f}, "
           f"{stage:.2f}, {output:.2f} |",
           f"| ebd_dly3_1: the input inverter's, trigger's and output pair's share of the width | "
           f"{100 * (inverter + output) / width:.1f} % |",
           f"| ebd_dly1_1: input inverter, slow stage, output pair (um of {w1:.2f}) | {in1:.2f}, {st1:.2f}, "
           f"{out1:.2f} |",
           f"| ebd_dly3_1: its P limiter's gate and the diffusion before it | {span:.2f} um ({saved} whole sites) |",
           *(f"| {gate} at tt 1.2 V (its typical Liberty): slower edge, area, per area | {ps:.1f} ps, {um2:.2f} um2, "
             f"{ps / um2:.1f} ps/um2 |" for gate, (ps, um2) in kit_figures.items()), "",
           "## Choice", "",
           CHOICE.format(on_ss=on_fast["ss"][2], on_tt=on_fast["tt"][2], on_rise=on_fast["tt"][0],
                         on_fall=on_fast["tt"][1], d1_tt=dly1["tt"][2], d1_ss=dly1["ss"][2],
                         d1_sites=dly1["partition"][1], d1_area=dly1["partition"][0] * ROW,
                         d1_density=dly1["tt"][2] * 1000 / (dly1["partition"][0] * ROW),
                         d1_q=dly1["charge"], on_q=on_fast["charge"],
                         d6_density=dly1_6["tt"][2] * 1000 / (dly1_6["partition"][0] * ROW),
                         d6_room=100 * (1 - dly1_6["ss"][2]), d1_room=100 * (1 - dly1["ss"][2]),
                         d3_room=100 * (1 - dly3["ss"][2] / 4.0),
                         d3_tt=dly3["tt"][2], d3_ss=dly3["ss"][2], d3_sites=sites, d3_area=width * ROW,
                         d3_density=dly3["tt"][2] * 1000 / (width * ROW), sd3=sd3_ps / sd3_um2,
                         ceiling=4.0 / ratio3, marginal=marginal, saved=saved, split_area=split_area,
                         split_density=dly3["tt"][2] * 1000 / split_area,
                         share=100 * (inverter + output) / width, d3_margin=dly3["margin"]),
           "", f"The table's rows: {', '.join(f'{n} (stages {p.stages}, length {p.length:g}, {p.schmitt})' for n, p in chosen.items())}."]
    print("\n".join(out))


TEXT = """Each point is a cell made by the generator (`ebbdelay.delay`), compiled, and extracted by `signoff extract` as the
generated cell's configuration extracts a user's cell, so every figure is after extraction. The delays are bench
`delays`' (0.2 ns input slew, 20-80 %, 10 fF on X, 50 % to 50 %) at tt (3.3 V, 25 C) and ss (3.0 V, 125 C). The charge
from VDD per A edge and the greatest rail peak are bench `supply`'s at tt with a 5 ps step. The margin is bench `hyst`'s
sweep of trig at tt. Per area is the slower tt edge over the cell's area (sites x 0.48 um x 5.04 um). A row whose
output is "pair, MO1P 0.35" has the generator's output pair with its first P device at 0.35 um instead of 0.7 um."""

CHOICE = """The rows of the specification are 0.5-1.0 ns for `ebd_dly1_1` and 2.0-4.0 ns for `ebd_dly3_1`, both at tt and ss,
and ss is about 1.6 times tt in this form, so a cell's tt delay must lie between the row's minimum and its maximum
over that ratio. For `ebd_dly1_1` the window is 0.5 to about 0.62 ns at tt. The generator's fastest Schmitt-on cell
(one stage of length 0.5 um) gives {on_tt:.3f} ns at tt and {on_ss:.3f} ns at ss, past the row's 1.0 ns. Its rising
edge ({on_rise:.3f} ns, against {on_fall:.3f} ns falling) is slow because trig rises through the P switch and the P
limiter (both 0.35 um wide) to the trigger's VT+ of 0.55 VDD, across M1's 1.0 um gate. The trigger is shared by every
Schmitt-on cell, so the generator cannot make a Schmitt-on `ebd_dly1_1`. Its inverter-pair output can, because the
pair switches near mid-rail and loads trig less. The pair at length 0.5 um gives {d1_tt:.3f} ns at tt and {d1_ss:.3f} ns at
ss on {d1_sites} sites ({d1_area:.2f} um2), which is {d1_density:.1f} ps/um2. Length 0.6 um gives {d6_density:.1f} ps/um2
on the same sites but keeps {d6_room:.0f} % below the row's 1.0 ns at ss, against {d1_room:.0f} %, so 0.5 um is chosen. Its charge
per edge ({d1_q[0]:.1f} / {d1_q[1]:.1f} fC) is below the Schmitt-on cell's ({on_q[0]:.1f} / {on_q[1]:.1f} fC). A
smaller first P device in the pair balances the edges but shortens the slower one, which moves the cell toward the
row's 0.5 ns floor at tt and does not save a site, so the generator's pair is kept.

`ebd_dly3_1` is one stage at length 7.0 um (seven N pieces of 1.0 um, P limiter 1.75 um): {d3_tt:.3f} ns at tt and
{d3_ss:.3f} ns at ss, {d3_room:.0f} % below the row's 4.0 ns, on {d3_sites} sites ({d3_area:.2f} um2), which gives
{d3_density:.1f} ps/um2. Two or three stages share the trigger but add a switch pair and split the length between
stages, so they give less delay per area at equal delay. Its trigger margin at tt is {d3_margin:.3f}, the same as
`ebd_dly2_1`'s, because the trigger is the same and the sweep drives trig directly.

The density is limited by three figures. First, the band's ceiling at tt is about {ceiling:.2f} ns, so the cell can't
grow longer to spread its fixed overhead further. Second, the input inverter, the trigger and the output pair take
{share:.0f} % of `ebd_dly3_1`'s width. Third, each added um of length costs the sites in the table above, and the
density of that increment, {marginal:.1f} ps/um2, bounds what any longer cell of this form could reach. It is below
the 60 ps/um2 aimed at, so no length of this form reaches it. Against the kit's `sg13g2_dlygate4sd3_1`
({sd3:.1f} ps/um2 at tt from its Liberty), `ebd_dly1_1` and `ebd_dly3_1` are both below, and both are listed as
misses. The P limiter has a gate column of its own because its gate is tied to VSS and the N limiters' gates are tied
to VDD. A split gate column in the stick compiler, which would place it over the N pieces, would save about {saved}
sites. That is an estimate from the compiled widths, not a built cell, and it gives about {split_area:.1f} um2 and
{split_density:.1f} ps/um2."""

if __name__ == "__main__":
    main()

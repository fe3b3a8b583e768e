"""Two characterisations of one library, table by table, at each arc's four grid corners and at the specify point."""

import argparse
import dataclasses
import math
import sys
from pathlib import Path

from . import CharError, liberty, settings as settings_mod

TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
DELAY_PCT, DELAY_PS, ENERGY_PCT = 1.0, 2.0, 2.0
BEGIN = "<!-- begin: table written by python -m ebbdelay.char.compare -->"
END = "<!-- end: table written by python -m ebbdelay.char.compare -->"


@dataclasses.dataclass(frozen=True)
class Point:
    cell: str
    group: str      # "A-X" or "A-X when D0&!D1"
    table: str
    slew_ns: float
    load_ff: float
    new: float      # ns or pJ
    old: float

    @property
    def energy(self):
        return self.table.endswith("_power")

    @property
    def off_pct(self):
        if self.old == 0:
            return 0.0 if self.new == 0 else math.inf
        return 100 * (self.new - self.old) / abs(self.old)

    @property
    def off_ps(self):
        return 1000 * (self.new - self.old)

    @property
    def within(self):
        if self.energy:
            return abs(self.off_pct) <= ENERGY_PCT
        return abs(self.off_pct) <= DELAY_PCT or abs(self.off_ps) <= DELAY_PS

    @property
    def name(self):
        return f"{self.cell} {self.group} {self.table} at {self.slew_ns:g} ns, {self.load_ff:g} fF"


def _groups(cell, where):
    """{(group name, table kind): table group} of every timing and internal_power table of a cell."""
    found = {}
    for pin in cell.find("pin"):
        for kind, tables in (("timing", TIMING), ("internal_power", liberty.ENERGIES)):
            for group in pin.find(kind):
                when = group.attributes.get("when")
                name = f"{group.attributes.get('related_pin')}-{pin.args[0]}" + (f" when {when}" if when else "")
                for table in tables:
                    found[name, table] = group.one(table, where=f"{where}, {cell.args[0]} {name}")
    return found


def points(new, old, specify_slew_ns, specify_load_ff, where="Liberty"):
    """[Point] of every table of every cell at its four grid corners and the specify point. A cell, group or table
    that one side lacks, or other indexes, is refused naming it."""
    found = []
    new_cells = {c.args[0]: c for c in new.find("cell")}
    old_cells = {c.args[0]: c for c in old.find("cell")}
    if set(new_cells) != set(old_cells):
        raise CharError(f"{where}: the cells differ: {sorted(set(new_cells) ^ set(old_cells))}")
    for name in sorted(new_cells):
        ours, theirs = _groups(new_cells[name], where), _groups(old_cells[name], where)
        if set(ours) != set(theirs):
            raise CharError(f"{where}: {name}'s tables differ: {sorted(set(ours) ^ set(theirs))[0]}")
        for (group, kind), table in sorted(ours.items()):
            index_1, index_2, rows = liberty.table(table, f"{where}, {name} {group} {kind}")
            old_1, old_2, old_rows = liberty.table(theirs[group, kind], f"{where}, {name} {group} {kind}")
            if (index_1, index_2) != (old_1, old_2):
                raise CharError(f"{where}: {name} {group} {kind}: the indexes differ")
            if specify_slew_ns not in index_1:
                raise CharError(f"{where}: {name} {group} {kind}: no input slew {specify_slew_ns:g} ns in index_1")
            last_1, last_2 = len(index_1) - 1, len(index_2) - 1
            nearest = liberty.nearest(index_2, specify_load_ff)
            at = [(0, 0), (0, last_2), (last_1, 0), (last_1, last_2), (index_1.index(specify_slew_ns), nearest)]
            for i, j in dict.fromkeys(at):
                found.append(Point(name, group, kind, index_1[i], round(index_2[j] * 1000, 6), rows[i][j],
                                   old_rows[i][j]))
    return found


def worst(found, energy):
    """The point furthest outside its bound, or nearest to it, of the timing or the energy points."""
    chosen = [p for p in found if p.energy == energy]
    if not chosen:
        raise CharError(f"no {'energy' if energy else 'timing'} point to compare")
    if energy:
        return max(chosen, key=lambda p: abs(p.off_pct))
    return max(chosen, key=lambda p: min(abs(p.off_pct) / DELAY_PCT, abs(p.off_ps) / DELAY_PS))


def _off(point):
    return f"{point.off_pct:+.2f} %" if point.energy else f"{point.off_ps:+.2f} ps, {point.off_pct:+.2f} %"


def table_text(rows, reference):
    """The Markdown table: one row a cell and corner, its worst timing and energy points, and every miss."""
    lines = [BEGIN, "",
             f"Each table of each timing and internal_power group, at its four grid corners and the specify point, "
             f"against the same tables made with a fixed 5 ps step and the earlier windows ({reference}). "
             f"Bounds: delay and transition within "
             f"{DELAY_PCT:g} % or {DELAY_PS:g} ps, energy within {ENERGY_PCT:g} %.", "",
             "| corner | cell | points | worst delay or transition | worst energy | outside the bounds |",
             "|---|---|---|---|---|---|"]
    misses = []
    for corner, cell, found in rows:
        timing, energy = worst(found, False), worst(found, True)
        outside = [p for p in found if not p.within]
        misses += [(corner, p) for p in outside]
        lines.append(f"| {corner} | {cell} | {len(found)} | {timing.off_ps:+.2f} ps ({timing.off_pct:+.2f} %), "
                     f"{timing.group} {timing.table} at {timing.slew_ns:g} ns, {timing.load_ff:g} fF | "
                     f"{energy.off_pct:+.2f} %, {energy.group} {energy.table} at {energy.slew_ns:g} ns, "
                     f"{energy.load_ff:g} fF | {len(outside)} |")
    lines.append("")
    lines += ([f"Outside the bounds: {', '.join(f'{c} {p.name} ({_off(p)})' for c, p in misses)}."]
              if misses else ["No point lies outside the bounds."])
    return "\n".join(lines + ["", END]), misses


def main(argv=None):
    parser = argparse.ArgumentParser(description="compare the built Liberty with a committed one")
    parser.add_argument("--reference", required=True, help="the folder of the Liberty compared with, one a corner")
    parser.add_argument("--built", default="build/lib")
    parser.add_argument("--document", default="docs/design.md", help="the table replaces the block between markers")
    args = parser.parse_args(argv)
    try:
        s = settings_mod.load()
        rows = []
        for corner in s.corners:
            name = f"{corner.library}.lib"
            found = points(liberty.read(Path(args.built) / name), liberty.read(Path(args.reference) / name),
                           s.specify_slew_ns, s.specify_load_ff, name)
            rows += [(corner.name, cell, [p for p in found if p.cell == cell])
                     for cell in sorted({p.cell for p in found})]
        text, misses = table_text(rows, args.reference)
        document = Path(args.document).read_text()
        if document.count(BEGIN) != 1 or document.count(END) != 1:
            raise CharError(f"{args.document}: needs one line {BEGIN!r} and one {END!r}")
        before, rest = document.split(BEGIN)
        document = before + text + rest.split(END)[1]
    except (CharError, OSError) as error:
        print(f"ebbdelay.char.compare: {error}", file=sys.stderr)
        return 1
    Path(args.document).write_text(document)
    for corner, point in misses:
        print(f"ebbdelay.char.compare: outside the bounds: {corner} {point.name}")
    print(f"ebbdelay.char.compare: wrote the table into {args.document}; {len(misses)} points outside the bounds")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Pin access: the on-grid Via1 sites of each signal pin in a cell's LEF.

A site is a crossing of a vertical Metal2 track (x = k * site width, the technology LEF's Metal2 pitch)
and a horizontal track (y = j * track, its Metal1 pitch) where a Via1 (V1.a square) lands inside the pin's
Metal1 with the kit's enclosure: V1.c on two opposite sides and V1.c1 on the other two, either way round.
Every signal pin of a library cell offers at least two sites ("The first routed block", pin access), on
two Metal2 tracks where the cell has room; the cell table names the pins whose sites share one track.

    python -m ebbdelay.views.access lef/*.lef        # prints each pin's sites; exit 1 where a pin has fewer than 2
"""

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

from .. import row, rules

LEAST_SITES = 2


class AccessError(Exception):
    pass


def _nm(word, path, number):
    try:
        return round(float(word) * 1000)
    except ValueError:
        raise AccessError(f"{path}:{number}: {word!r} is no number") from None


def signal_pins(text, path="<lef>"):
    """{macro: {pin: [(x0, y0, x1, y1) nm on Metal1]}} for the USE SIGNAL pins of a LEF's macros."""
    macros, macro, pin, use, layer, in_port = {}, None, None, None, None, False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        key = words[0]
        if key == "MACRO":
            macro = macros.setdefault(words[1], {})
        elif key == "PIN" and macro is not None:
            pin, use, rects = words[1], None, []
            macro[pin] = rects
        elif key == "USE" and pin is not None:
            use = words[1]
        elif key == "PORT" and pin is not None:
            in_port, layer = True, None
        elif key == "LAYER" and in_port:
            layer = words[1]
        elif key == "RECT" and in_port:
            if len(words) != 6 or words[5] != ";":
                raise AccessError(f"{path}:{number}: a RECT line needs four numbers and ';', not {line.strip()!r}")
            if layer == "Metal1":
                macro[pin].append(tuple(_nm(w, path, number) for w in words[1:5]))
        elif key == "END" and len(words) == 1 and in_port:
            in_port = False
        elif key == "END" and pin is not None and words[1:] == [pin]:
            if use != "SIGNAL":
                del macro[pin]
            pin = None
    if pin is not None or in_port:
        raise AccessError(f"{path}: the LEF ends inside PIN {pin}")
    return macros


def sites(rects, template, r):
    """The on-grid Via1 sites [(x, y) nm] inside the union of a pin's Metal1 rectangles."""
    pin = db.Region([db.Box(*b) for b in rects]).merged()
    if pin.is_empty():
        return []
    half, c, c1 = r.nm("V1.a") // 2, r.nm("V1.c"), r.nm("V1.c1")
    box = pin.bbox()
    found = []
    for x in range(-(-box.left // template.site_width) * template.site_width, box.right + 1, template.site_width):
        for y in range(-(-box.bottom // template.track) * template.track, box.top + 1, template.track):
            landings = (db.Box(x - half - c1, y - half - c, x + half + c1, y + half + c),
                        db.Box(x - half - c, y - half - c1, x + half + c, y + half + c1))
            if any((db.Region(land) - pin).is_empty() for land in landings):
                found.append((x, y))
    return found


def survey(path, template=None, r=None):
    """{(macro, pin): [sites]} for every signal pin of a LEF file; a file that can't be read is refused."""
    r = r or rules.load()
    template = template or row.template(r)
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise AccessError(f"{path}: can't be read ({error.strerror})") from None
    return {(macro, pin): sites(rects, template, r)
            for macro, pins in signal_pins(text, path).items() for pin, rects in pins.items()}


def short(found):
    """The pins with fewer than LEAST_SITES sites: [(macro, pin, count)]."""
    return [(macro, pin, len(s)) for (macro, pin), s in found.items() if len(s) < LEAST_SITES]


def tracks(found_sites):
    """The Metal2 tracks (x, nm) that a pin's sites stand on."""
    return sorted({x for x, _ in found_sites})


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("lefs", nargs="+")
    args = parser.parse_args(argv)
    failed = False
    try:
        r = rules.load()
        template = row.template(r)
        for path in args.lefs:
            found = survey(path, template, r)
            for (macro, pin), s in found.items():
                where = " ".join(f"({x / 1000:g}, {y / 1000:g})" for x, y in s) or "none"
                print(f"{macro} {pin}: {len(s)} Via1 site(s) on {len(tracks(s))} Metal2 track(s): {where}")
            for macro, pin, count in short(found):
                print(f"ebbdelay.views.access: {path}: {macro} pin {pin} offers {count} on-grid Via1 site(s), "
                      f"fewer than {LEAST_SITES}", file=sys.stderr)
                failed = True
    except (AccessError, rules.RuleError, row.TemplateError) as error:
        print(f"ebbdelay.views.access: {error}", file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

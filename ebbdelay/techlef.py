"""The kit's technology LEF, read at run time and never copied: its layers' statements and its vias.

One reader serves the row template (the site width and the track), the block's flow settings (each
routing layer's direction, pitch and offset) and the block's report (wire widths, via shapes).
"""

import collections
import re
from pathlib import Path

from . import kit

TECH_LEF = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef")


class Tech:
    """The LAYER blocks of a technology LEF: {layer: {statement: value}} for the single-valued statements
    TYPE, DIRECTION, PITCH, OFFSET and WIDTH, in file order. Every refusal raises `error`, naming the file."""

    KEYS = ("TYPE", "DIRECTION", "PITCH", "OFFSET", "WIDTH")

    def __init__(self, given=None, error=ValueError):
        self.error = error
        self.path, self.text = kit.read(given, TECH_LEF, "technology LEF", error)
        self.layers = {}
        for name, body in re.findall(r"^LAYER\s+(\S+)\s*$(.*?)^END\s+\1\s*$", self.text, re.M | re.S):
            self.layers[name] = {key: found[1] for key in self.KEYS
                                 if (found := re.search(rf"^\s*{key}\s+(\S+)\s*;", body, re.M))}

    def length(self, layer, key):
        """A layer's PITCH, OFFSET or WIDTH in nm."""
        value = self.layers.get(layer, {}).get(key)
        if value is None:
            raise self.error(f"{self.path}: LAYER {layer} has no {key}")
        try:
            return round(float(value) * 1000)
        except ValueError:
            raise self.error(f"{self.path}: LAYER {layer}: {key} {value} is no number") from None

    def routing(self):
        """[(name, direction, pitch nm, offset nm)] of the ROUTING layers, bottom up."""
        found = []
        for name, values in self.layers.items():
            if values.get("TYPE") != "ROUTING":
                continue
            direction = values.get("DIRECTION")
            if direction not in ("HORIZONTAL", "VERTICAL"):
                raise self.error(f"{self.path}: LAYER {name} has DIRECTION {direction or 'none'}")
            found.append((name, direction, self.length(name, "PITCH"), self.length(name, "OFFSET")))
        if not found:
            raise self.error(f"{self.path}: no ROUTING layer")
        return found

    def vias(self):
        """{via: {layer: [(x0, y0, x1, y1) nm]}} of the VIA blocks."""
        vias = {}
        for name, body in re.findall(r"^VIA\s+(\S+)[^\n]*$(.*?)^\s*END\s+\1\s*$", self.text, re.M | re.S | re.I):
            shapes, current = collections.defaultdict(list), None
            for line in body.splitlines():
                if found := re.match(r"\s*LAYER\s+(\S+)\s*;", line, re.I):
                    current = found[1]
                elif found := re.match(r"\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;", line, re.I):
                    if current is None:
                        raise self.error(f"{self.path}: VIA {name} has a RECT under no LAYER")
                    shapes[current].append(tuple(round(float(v) * 1000) for v in found.groups()))
            vias[name] = dict(shapes)
        return vias

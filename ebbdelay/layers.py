"""GDS layer numbers by the kit's layer names, read at run time from the kit's KLayout layer properties
(sg13g2.lyp under $PDK_ROOT), never written into the code.

The kit names each layer and purpose as "Layer.purpose" (Activ.drawing 1/0, Metal1.pin 8/2,
prBoundary.boundary 189/4). The project draws on the layers of DRAWN, by its own short names.
"""

import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from . import kit

PROPERTIES = Path("ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# The project's name of a layer: the kit's "Layer.purpose".
DRAWN = {"Activ": "Activ.drawing", "GatPoly": "GatPoly.drawing", "Cont": "Cont.drawing",
         "Metal1": "Metal1.drawing", "Metal1.pin": "Metal1.pin", "Metal1.text": "Metal1.text",
         "pSD": "pSD.drawing", "NWell": "NWell.drawing", "ThickGateOx": "ThickGateOx.drawing",
         "prBoundary": "prBoundary.boundary"}


class LayerError(Exception):
    """A layer map that is missing or garbled, or lacks a layer. The message names the file and the layer."""


class Layers:
    """(layer, datatype) by the project's name (DRAWN) or the kit's own "Layer.purpose" name."""

    def __init__(self, numbers, source):
        self.numbers, self.source = numbers, source
        for name in DRAWN:
            self.gds(name)

    def gds(self, name):
        full = DRAWN.get(name, name)
        if full not in self.numbers:
            raise LayerError(f"{self.source}: no layer {full} in the kit's layer properties")
        return self.numbers[full]

    def drawn(self):
        """{project name: (layer, datatype)} of every layer the project draws."""
        return {name: self.gds(name) for name in DRAWN}


def load(path=None):
    """Read the kit's .lyp: each <properties> entry's <name> and <source> "layer/datatype"."""
    path, text = kit.read(path, PROPERTIES, "layer properties", LayerError)
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise LayerError(f"{path}: garbled layer properties, line {error.position[0]}") from None
    numbers = {}
    for entry in root.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if not name or not source:
            continue  # groups and unnamed entries carry no layer of their own
        found = re.fullmatch(r"\s*(\d+)/(\d+)(@\d+)?\s*", source)
        if not found:
            raise LayerError(f"{path}: layer {name} has the source {source!r}, not layer/datatype")
        number = (int(found[1]), int(found[2]))
        if numbers.get(name, number) != number:
            raise LayerError(f"{path}: layer {name} stands twice, as {numbers[name][0]}/{numbers[name][1]} "
                             f"and {source.strip()}")
        numbers[name] = number
    return Layers(numbers, str(path))

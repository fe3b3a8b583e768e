"""The kit's design-rule table, read at run time from $PDK_ROOT, never copied.

The table is the one the kit's KLayout deck reads (sg13g2_tech_default.json, key "drc_rules").
Keys are the kit's rule names with '.' written as '_' (NW.c1 -> NW_c1). Values are in um.
"""

import json
from pathlib import Path

from . import kit

TABLE = Path("ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")
GRID_NM = 5


def on_grid(um):
    """A length in um as whole nm on the drawing grid, or None where it is off the grid (or no number)."""
    if isinstance(um, bool) or not isinstance(um, (int, float)):
        return None
    nm = round(um * 1000)
    return nm if abs(nm - um * 1000) <= 1e-6 and nm % GRID_NM == 0 else None


def snap(nm):
    """nm down to the drawing grid (centres and halves are snapped so; a whole rule value never is)."""
    return nm // GRID_NM * GRID_NM


def snap_up(nm):
    """nm up to the drawing grid."""
    return -(-nm // GRID_NM) * GRID_NM


class RuleError(Exception):
    """A rule table that is missing, garbled or lacks a key. The message names the file and the key."""


class Rules:
    """Rule values in nm (integers on the 5 nm grid), looked up by the kit's rule name."""

    def __init__(self, values, source):
        self.values, self.source = values, source

    def nm(self, name):
        key = name.replace(".", "_")
        if key not in self.values:
            raise RuleError(f"{self.source}: rule {name} (key {key}) is not in the table")
        value = self.values[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise RuleError(f"{self.source}: rule {name} (key {key}) is not a number: {value!r}")
        nm = on_grid(value)
        if nm is None:
            raise RuleError(f"{self.source}: rule {name} (key {key}) = {value} um is off the {GRID_NM} nm grid")
        return nm

    def um(self, name):
        return self.nm(name) / 1000


def load(path=None):
    """Read the table. A missing file, text that is no JSON, or a table without "drc_rules" is refused."""
    path, text = kit.read(path, TABLE, "rule table", RuleError)
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise RuleError(f"{path}: garbled rule table, line {error.lineno}: {error.msg}") from None
    values = data.get("drc_rules") if isinstance(data, dict) else None
    if not isinstance(values, dict):
        raise RuleError(f"{path}: the rule table has no \"drc_rules\" object")
    grid = values.get("grid")
    if grid is not None and round(grid * 1000) != GRID_NM:
        raise RuleError(f"{path}: grid is {grid} um, the generator draws on {GRID_NM} nm")
    return Rules(values, str(path))

"""Characterisation: NLDM Liberty of the library's logic cells at the specification's corners, from the netlists
that signoff extract writes, simulated in ngspice ("The design of ebbdelay", section 4)."""

GENERATOR = "ebbdelay.char"
POINTS = 7  # index points of each table axis: 7 slews x 7 loads


class CharError(Exception):
    """A refused input or a failed run: the message names the file, or the cell, corner and point."""

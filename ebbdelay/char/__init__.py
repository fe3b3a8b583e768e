"""Characterisation: NLDM Liberty of the library's logic cells at the specification's corners, from the netlists
that signoff extract writes (build/extracted/<cell>.spice), simulated in ngspice.

    python -m ebbdelay.char --out build/lib --work build/char [-j N]

- settings: char/ebbdelay.char.toml (index, step, thresholds, driver) and the corners of the locked limits;
- arcs: each output's arcs from the manifest's function, their senses and side states, and the picks (least
  load, the index an output's arcs share, a conditional arc's default, window);
- deck: the ngspice decks (one transient a grid point, covering both input edges; one transient of each input
  that switches no output, for its capacitance; one DC deck of leakage) and the reading of their output;
- run: a pool of ngspice runs, one thread each, one run folder a worker;
- liberty: the Liberty writer (char/header.lib) and a reader of the tables (for the Verilog models' specify).

Anything that fails (a missing netlist, an ngspice error, a failed measure, an output that does not settle)
stops the cell and corner with the point named; no Liberty is written with holes.
"""

GENERATOR = "ebbdelay.char"
POINTS = 7  # index points of each table axis: 7 slews x 7 loads


class CharError(Exception):
    """A refused input or a failed run: the message names the file, or the cell, corner and point."""

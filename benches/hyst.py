"""Bench hyst of ebbdelay: the DC window of a Schmitt input, swept up and down, read where X crosses VDD/2."""

import argparse
import re
import sys
from pathlib import Path

import spicebench  # benches/, beside this script

CELL = "ebd_stbuf_1"
PORTS = "A X VDD VSS"  # the deck's instance; a caller may give another order (ebd_pdly2_1: A D0 D1 X VDD VSS)
STEP_V = 0.001
FILES = {"up": "hyst_up.txt", "down": "hyst_down.txt"}


class HystError(Exception):
    """A sweep that gives no window: the message names the sweep and what is wrong."""


def deck(vdd, header, netlist, cell=CELL, node=None, ports=PORTS, high=()):
    """The ngspice deck of both sweeps, at supply vdd (V): of pin A, or with node, of xdut.NODE with A at 0 V. ports:
    the instance's ports in the .subckt's order; every input port (all but X, VDD and VSS) that is not swept is held
    at 0 V, or at VDD where high names it (ebd_pdly2_1's code 11: D0 and D1)."""
    held = [port for port in ports.split() if port not in ("X", "VDD", "VSS") and (node is not None or port != "A")]
    sources = [f"v{port.lower()} {port} 0 {vdd if port in high else 0:g}" for port in held]
    if node is None:
        title, sources, swept = "A swept", ["va A 0 0", *sources], "va"
    else:
        states = ", ".join(f"{port} held at {'VDD' if port in high else '0 V'}" for port in held)
        title = f"node xdut.{node} swept ({states})"
        sources, swept = sources + [f"vnode xdut.{node} 0 0"], "vnode"
    return "\n".join([
        f"* hyst: {cell}, {title} 0 -> {vdd:g} V -> 0 in {STEP_V * 1000:g} mV steps",
        f'.include "{header}"', f'.include "{netlist}"',
        f"xdut {ports} {cell}", f"vvdd VDD 0 {vdd:g}", "vvss VSS 0 0", *sources,
        ".control", "set wr_singlescale", "option numdgt=10",
        f"dc {swept} 0 {vdd:g} {STEP_V:g}", f"wrdata {FILES['up']} v(X)",
        f"dc {swept} {vdd:g} 0 {-STEP_V:g}", f"wrdata {FILES['down']} v(X)",
        "quit", ".endc", ".end", ""])


def read_sweep(path):
    """[(A, X)] of a file that wrdata wrote: one pair of numbers a line."""
    return spicebench.read_columns(path, 2, HystError, "", "sweep", "a pair of numbers")


def crossing(points, vdd, rising, name):
    """A where X crosses vdd/2, rising (up sweep) or falling (down sweep): exactly once, from the right rail."""
    half, tol = vdd / 2, STEP_V * 1.5
    first, last = points[0][0], points[-1][0]
    start, end = (0.0, vdd) if rising else (vdd, 0.0)
    if abs(first - start) > tol or abs(last - end) > tol:
        raise HystError(f"{name}: the sweep runs from {first:g} to {last:g} V, not from {start:g} to {end:g} V")
    if (points[0][1] >= half) == rising:
        raise HystError(f"{name}: X starts at {points[0][1]:g} V, not on the {'low' if rising else 'high'} side of {half:g} V")
    found = []
    for (a0, x0), (a1, x1) in zip(points, points[1:]):
        if (x0 < half) != (x1 < half):
            found.append(a0 + (half - x0) * (a1 - a0) / (x1 - x0))
    if not found:
        raise HystError(f"{name}: X never crosses {half:g} V: the buffer is latched "
                        f"{'low' if rising else 'high'}, and there is no window to read")
    if len(found) > 1:
        raise HystError(f"{name}: X crosses {half:g} V {len(found)} times (at {', '.join(f'{a:.4f}' for a in found)} V)")
    return found[0]


def figures(up, down, vdd):
    """The bench's figures from the two sweeps ([(A, X)] each) at supply vdd."""
    if vdd <= 0:
        raise HystError(f"the supply must be above 0 V, not {vdd:g}")
    vlh = crossing(up, vdd, True, "up sweep")
    vhl = crossing(down, vdd, False, "down sweep")
    return {"vlh": vlh, "vhl": vhl, "vlh_frac": vlh / vdd, "vhl_frac": vhl / vdd,
            "vh_frac": (vlh - vhl) / vdd, "margin_frac": min(vhl, vdd - vlh) / vdd}


def check_ports(netlist, cell=CELL, expected=PORTS):
    """Refuse a netlist whose .subckt of the cell is missing or has other ports than the deck's instance."""
    ports, _ = spicebench.subckt(netlist, cell, HystError)
    if ports != expected.split():
        raise HystError(f"{netlist}: .subckt {cell} has ports {' '.join(ports)}, not {expected}")


def check_node(netlist, cell, node):
    """Refuse a netlist whose .subckt of the cell does not use node as an inner node: a source on xdut.NODE would
    then make a new node of its own and the sweep would drive nothing. Names are compared as ngspice does, without
    case; the first word of a line (the element's name) and words with "=" (parameters) are no nodes."""
    ports, body = spicebench.subckt(netlist, cell, HystError)
    if node.lower() in (port.lower() for port in ports):
        raise HystError(f"{netlist}: node {node} is a port of .subckt {cell}, not an inner node: "
                        f"xdut.{node} is no node of the instance (sweep the pin without --node)")
    if not any(node.lower() == word.lower() for line in body
               for word in line.split()[1:] if "=" not in word):
        raise HystError(f"{netlist}: .subckt {cell} uses no node {node}: a source on xdut.{node} would drive a new "
                        f"node of its own, not the cell")


def run(vdd, header, netlist, folder, cell=CELL, node=None, ports=PORTS, high=()):
    """Write the deck in folder, run ngspice there, and return the figures."""
    check_ports(netlist, cell, ports)
    if node is not None:
        check_node(netlist, cell, node)
    folder = Path(folder)
    for name in FILES.values():
        (folder / name).unlink(missing_ok=True)
    (folder / "hyst.sp").write_text(deck(vdd, header, netlist, cell, node, ports, high))
    spicebench.ngspice(folder, "hyst.sp", "hyst.log", HystError)
    return figures(read_sweep(folder / FILES["up"]), read_sweep(folder / FILES["down"]), vdd)


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise HystError(message)


def options(argv):
    """(cell, node) of the command line; node None sweeps pin A. An unknown option or one without its value is refused."""
    parser = _Parser(prog="hyst", allow_abbrev=False, add_help=False)
    parser.add_argument("--cell", default=CELL)
    parser.add_argument("--node")
    found = parser.parse_args(list(argv))
    for name, value in (("--cell", found.cell), ("--node", found.node)):
        if value is not None and not re.fullmatch(r"[^\s.=()'\"]+", value):
            raise HystError(f"{name} {value!r} is no SPICE name")
    return found.cell, found.node


def main(argv=()):
    try:
        cell, node = options(argv)  # refused before anything else is read
    except HystError as error:
        print(f"hyst: refused: {error}", file=sys.stderr)
        return 1
    return spicebench.main("hyst", lambda *where: run(*where, cell, node), HystError)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

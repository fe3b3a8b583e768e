"""Bench hyst of ebbdelay: the DC window of the Schmitt buffer ebd_stbuf_1 (sign-off [[bench]] with command).

Sign-off runs it once for each corner and each point of a row's `at`, from the project's root, with
SIGNOFF_VDD, SIGNOFF_DIR, SIGNOFF_HEADER (models, temperature) and SIGNOFF_NETLIST (the extracted cell) set.
It writes a deck in SIGNOFF_DIR that solves A swept from 0 V to VDD and from VDD back to 0 V in 1 mV steps,
each sweep from its own operating point, and ngspice writes v(X) of both. It then prints, each as
"name = number":

    vlh          A where X first crosses VDD/2 on the way up (V)
    vhl          A where X first crosses VDD/2 on the way down (V)
    vlh_frac     vlh / VDD
    vhl_frac     vhl / VDD
    vh_frac      (vlh - vhl) / VDD
    margin_frac  min(vhl, VDD - vlh) / VDD

Each crossing is interpolated on a straight line between the two sweep points around it. A sweep whose X
does not start on the rail it must start on, never crosses, crosses more than once, or does not span the
whole swing is refused, and the bench exits 1: a sweep that never switches back is a latch, never a margin.
So is an ngspice error, a sweep file that is missing or holds a line that is no pair of numbers, and a netlist
with no .subckt of the cell in the ports A X VDD VSS (the deck's instance would wire it wrongly).

    python3.11 benches/hyst.py                      (as sign-off runs it)
"""

import os
import re
import subprocess
import sys
from pathlib import Path

CELL = "ebd_stbuf_1"
PORTS = "A X VDD VSS"
STEP_V = 0.001
FILES = {"up": "hyst_up.txt", "down": "hyst_down.txt"}


class HystError(Exception):
    """A sweep that gives no window: the message names the sweep and what is wrong."""


def deck(vdd, header, netlist):
    """The ngspice deck of both sweeps, at supply vdd (V)."""
    return "\n".join([
        f"* hyst: {CELL}, A swept 0 -> {vdd:g} V -> 0 in {STEP_V * 1000:g} mV steps",
        f'.include "{header}"', f'.include "{netlist}"',
        f"xdut {PORTS} {CELL}", f"vvdd VDD 0 {vdd:g}", "vvss VSS 0 0", "va A 0 0",
        ".control", "set wr_singlescale", "option numdgt=10",
        f"dc va 0 {vdd:g} {STEP_V:g}", f"wrdata {FILES['up']} v(X)",
        f"dc va {vdd:g} 0 {-STEP_V:g}", f"wrdata {FILES['down']} v(X)",
        "quit", ".endc", ".end", ""])


def read_sweep(path):
    """[(A, X)] of a file that wrdata wrote: one pair of numbers a line."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise HystError(f"{path}: the sweep can't be read ({error.strerror})") from None
    points = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        try:
            a, x = map(float, words)
        except ValueError:
            raise HystError(f"{path}:{number}: not a pair of numbers: {line.strip()!r}") from None
        points.append((a, x))
    if len(points) < 2:
        raise HystError(f"{path}: the sweep holds {len(points)} point(s)")
    return points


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


def check_ports(netlist):
    """Refuse a netlist whose .subckt of the cell is missing or has other ports than the deck's instance."""
    try:
        text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    except OSError as error:
        raise HystError(f"{netlist}: the netlist can't be read ({error.strerror})") from None
    found = re.search(rf"^\s*\.subckt\s+{CELL}\b(.*)$", text, re.M | re.I)
    if not found:
        raise HystError(f"{netlist}: no .subckt {CELL}")
    ports = [word for word in found[1].split() if "=" not in word]
    if ports != PORTS.split():
        raise HystError(f"{netlist}: .subckt {CELL} has ports {' '.join(ports)}, not {PORTS}")


def run(vdd, header, netlist, folder):
    """Write the deck in folder, run ngspice there, and return the figures."""
    check_ports(netlist)
    folder = Path(folder)
    for name in FILES.values():
        (folder / name).unlink(missing_ok=True)
    (folder / "hyst.sp").write_text(deck(vdd, header, netlist))
    done = subprocess.run(["ngspice", "-b", "hyst.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "hyst.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or any(word in line.lower() for line in done.stdout.splitlines()
                                   for word in ("error", "aborted", "singular matrix", "failed")):
        raise HystError(f"ngspice failed (exit {done.returncode}); see {folder / 'hyst.log'}")
    return figures(read_sweep(folder / FILES["up"]), read_sweep(folder / FILES["down"]), vdd)


def main():
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        found = run(vdd, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        print(f"hyst: {error.args[0]} is not set; sign-off runs this bench", file=sys.stderr)
        return 1
    except (HystError, ValueError) as error:
        print(f"hyst: refused: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

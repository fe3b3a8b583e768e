"""What the project's command benches share: the cell's .subckt, the ngspice run, the wave reader and the main."""

import os
import re
import subprocess
import sys
from pathlib import Path

# A line of ngspice's output that holds one of these words fails the run (a failed measure, a step too small, ...).
FAILED = ("error", "aborted", "singular matrix", "failed", "too small")


def subckt(netlist, cell, error, start=""):
    """(ports, body) of the .subckt of cell in netlist: its port names, and its element lines (continuations joined,
    comments dropped) up to its .ends. A netlist that can't be read, or has no such .subckt, raises error."""
    try:
        text = re.sub(r"\n[ \t]*\+", " ", Path(netlist).read_text())
    except OSError as failure:
        raise error(f"{start}{netlist}: the netlist can't be read ({failure.strerror})") from None
    found = re.search(rf"^[ \t]*\.subckt[ \t]+{re.escape(cell)}(?![\w.])(.*)$", text, re.M | re.I)
    if not found:
        raise error(f"{start}{netlist}: no .subckt {cell}")
    body = []
    for line in text[found.end():].splitlines():
        line = re.split(r"\s[$;]", line, maxsplit=1)[0].strip()
        if re.match(r"\.ends\b", line, re.I):
            break
        if line and not line.startswith("*"):
            body.append(line)
    return [word for word in found[1].split() if "=" not in word], body


def ngspice(folder, deck, log, error, start=""):
    """Run ngspice on folder/deck in folder, its output into folder/log; a non-zero exit or a line of FAILED raises
    error."""
    folder = Path(folder)
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    (folder / log).write_text(done.stdout + done.stderr)
    # ngspice names an unknown vector of wrdata on stderr alone and exits 0; its stderr also carries warnings such as
    # a failed gmin step that it recovers from, so only its Error lines count there
    failed = any(word in line.lower() for line in done.stdout.splitlines() for word in FAILED)
    if done.returncode != 0 or failed or any(line.lower().startswith("error") for line in done.stderr.splitlines()):
        raise error(f"{start}ngspice failed (exit {done.returncode}); see {folder / log}")


def check_held(ports, high, case, cell, error):
    """Refuse inputs to hold at VDD that are no ports of the cell."""
    stray = [port for port in high if port not in ports]
    if stray:
        raise error(f"{case}: {cell} has no port {' '.join(stray)} to hold at VDD")


def run_deck(folder, stem, deck, error, start=""):
    """Write deck(the wave's file name) as folder/stem.sp, run it there, and return its wave, folder/stem.txt (any
    earlier one removed first)."""
    folder = Path(folder)
    wave = folder / f"{stem}.txt"
    wave.unlink(missing_ok=True)
    (folder / f"{stem}.sp").write_text(deck(wave.name))
    ngspice(folder, f"{stem}.sp", f"{stem}.log", error, start)
    return wave


def read_columns(path, count, error, start, what, names):
    """[tuple of count numbers] of a file that wrdata wrote, a line each; error names the file and the line."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as failure:
        raise error(f"{start}{path}: the {what} can't be read ({failure.strerror})") from None
    points = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        try:
            if len(words) != count:
                raise ValueError
            points.append(tuple(map(float, words)))
        except ValueError:
            raise error(f"{start}{path}:{number}: not {names}: {line.strip()!r}") from None
    if len(points) < 2:
        raise error(f"{start}{path}: the {what} holds {len(points)} point(s)")
    return points


def main(name, measure, error):
    """measure(vdd, header, netlist, folder) from sign-off's environment, its figures printed as "name = number";
    0, or 1 with a message when the environment is not sign-off's or the bench refuses."""
    try:
        found = measure(float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                        os.environ["SIGNOFF_DIR"])
    except KeyError as failure:
        print(f"{name}: {failure.args[0]} is not set; sign-off runs this bench", file=sys.stderr)
        return 1
    except (error, ValueError) as failure:
        print(f"{name}: refused: {failure}", file=sys.stderr)
        return 1
    for figure, value in found.items():
        print(f"{figure} = {value:.6g}")
    return 0


def cases_main(name, run, cases, error, argv=None, options=("--cell",)):
    """The main of a bench over cases {case: (cell, inputs held at VDD)}: with --cell CELL, that one cell alone, A X
    VDD VSS (a generated cell outside the table); any other of options passes its value to run by its name."""
    argv = sys.argv[1:] if argv is None else argv
    given = dict(zip(argv[::2], argv[1::2]))
    if len(argv) % 2 or len(given) != len(argv) // 2 or set(given) - set(options):
        takes = ", ".join(f"{option} {option[2:].upper()}" for option in options)
        print(f"{name}: takes no argument, or {takes}, each once, not {' '.join(argv)!r}", file=sys.stderr)
        return 1
    chosen = {given["--cell"]: (given["--cell"], ())} if "--cell" in given else cases
    extra = {option[2:]: value for option, value in given.items() if option != "--cell"}
    return main(name, lambda *where: run(*where, cases=chosen, **extra), error)

"""Hold repair on a small block of ebbdelay cells (block/hold.tcl), and what it inserted, read from its database."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
FLOW, DUMP = ROOT / "block" / "hold.tcl", ROOT / "block" / "instances.py"
HOLD_CELL = "ebd_hold_1"


class HoldError(Exception):
    """A run, report or database that can't be read, or a repair that fails its check; the message says which."""


def _openroad(args, env, where):
    try:
        done = subprocess.run(["openroad", *args], env=env, capture_output=True, text=True, check=False)
    except OSError as error:
        raise HoldError(f"{where}: openroad can't be started ({error.strerror})") from None
    if done.returncode:
        tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-5:])
        raise HoldError(f"{where}: openroad exited with {done.returncode}:\n{tail}")
    return done.stdout


def run(src, lef, lib, case, out):
    """Run the flow into out; (report path, the placed core's database, the repaired database)."""
    env = dict(os.environ, EBD_SRC=str(src), EBD_LEF=str(lef), EBD_LIB=str(lib), EBD_CASE=str(case), EBD_OUT=str(out))
    log = _openroad(["-no_init", "-exit", str(FLOW)], env, f"{FLOW.name}")
    Path(out, "hold.log").write_text(log)
    return Path(out) / "hold.txt", Path(out) / "placed.odb", Path(out) / "hold.odb"


def read_report(path):
    """(before {port: slack ns}, after {port: slack ns}) of the flow's report."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise HoldError(f"{path}: can't be read ({error.strerror})") from None
    found = {"before": {}, "after": {}}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if len(words) != 3 or words[0] not in found:
            raise HoldError(f"{path}:{number}: not 'before|after PORT SLACK': {line!r}")
        kind, port, value = words
        if port in found[kind]:
            raise HoldError(f"{path}:{number}: {kind} {port} twice")
        try:
            found[kind][port] = float(value)
        except ValueError:
            raise HoldError(f"{path}:{number}: slack {value!r} is not a number") from None
    for kind, entries in found.items():
        if not entries:
            raise HoldError(f"{path}: no '{kind}' line")
    if set(found["before"]) != set(found["after"]):
        raise HoldError(f"{path}: the ports before ({' '.join(sorted(found['before']))}) are not those after "
                        f"({' '.join(sorted(found['after']))})")
    return found["before"], found["after"]


def parse_instances(text, where):
    """({instance: (master, {input pin: net}, {output pin: net})}, {port: (net, direction)}) from block/instances.py's
    lines."""
    instances, ports = {}, {}
    pin = re.compile(r"(in|out):(\w+)=(\S+)")
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["inst"] and len(words) >= 3 and all(pin.fullmatch(w) for w in words[3:]):
            found = [pin.fullmatch(w).groups() for w in words[3:]]
            instances[words[1]] = (words[2], {p: n for d, p, n in found if d == "in"},
                                   {p: n for d, p, n in found if d == "out"})
        elif words[:1] == ["port"] and len(words) == 4 and words[3] in ("input", "output"):
            ports[words[1]] = (words[2], words[3])
        elif words[:1] in (["inst"], ["port"]):
            raise HoldError(f"{where}: can't read {line!r}")
    if not instances or not ports:
        raise HoldError(f"{where}: {len(instances)} instances and {len(ports)} ports listed")
    return instances, ports


def instances(db):
    """What the database holds, as parse_instances gives it."""
    if not Path(db).is_file():
        raise HoldError(f"{db}: no such database")
    return parse_instances(_openroad(["-python", "-exit", str(DUMP), str(db)], None, f"{DUMP.name} {db}"), db)


def inserted_on(port, found, ports, placed):
    """The inserted instances on the path into an output port, walking back from it through each driver's one
    input to an input port."""
    drivers = {net: name for name, (_, _, outputs) in found.items() for net in outputs.values()}
    inputs = {net for net, direction in ports.values() if direction == "input"}
    on, seen, net = [], set(), ports[port][0]
    while net not in inputs:
        name = drivers.get(net)
        if name is None or name in seen:
            raise HoldError(f"port {port}: net {net} has no driver on a path from an input port")
        seen.add(name)
        if len(found[name][1]) != 1:
            raise HoldError(f"port {port}: {name} ({found[name][0]}) has {len(found[name][1])} inputs, not 1")
        if name not in placed:
            on.append(name)
        (net,) = found[name][1].values()
    return on


def check(placed, found, ports, after, delay_ns, allowed=HOLD_CELL):
    """{output port: its inserted instances} of a repair that inserted only allowed, left every output's hold
    slack at zero or more and below delay_ns (one allowed cell's delay); else HoldError. placed and found are the
    instances of the databases before and after the repair."""
    if gone := sorted(set(placed) - set(found)):
        raise HoldError(f"the repair removed {', '.join(gone)}")
    others = sorted(f"{name} ({master})" for name, (master, *_) in found.items()
                    if name not in placed and master != allowed)
    if others:
        raise HoldError(f"the repair inserted {', '.join(others)}, not only {allowed}")
    for port, slack in after.items():
        if slack < 0:
            raise HoldError(f"port {port}: hold slack {slack:.4f} ns after the repair")
        if slack >= delay_ns:
            raise HoldError(f"port {port}: hold slack {slack:.4f} ns after the repair, over-fixed by {allowed}'s "
                            f"delay ({delay_ns:.4f} ns) or more")
    paths = {port: inserted_on(port, found, ports, placed) for port in after}
    if not any(paths.values()):
        raise HoldError(f"the repair inserted no {allowed}")
    return paths

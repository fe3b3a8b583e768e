"""Structural Verilog of the block ebd_block: a tapped delay line through every row logic cell."""

import argparse
import itertools
import re
import sys
from pathlib import Path

from .. import cells, resolve
from ..cells import evaluator
from ..files import write_whole
from . import TOP, BlockError

GENERATOR = "ebbdelay.block.netlist"
STAGES = 480   # logic stages: with the row cells of today, 0.7 utilisation on a core of at least 4 rows
GROUP = 24     # stages between two tap ports
MAX_CHOICES = 6  # other function inputs of one cell that the generator will search over (3 ** 6 settings)


def chain_net(stage, stages=STAGES):
    """The net that stage drives (1 = the first stage), but for a group's last stage, which drives a tap port."""
    return f"c{stage:0{len(str(stages))}d}"


def names_in(text):
    return set(re.findall(r"[A-Za-z_]\w*", text))


# The cells' roles.

def ties(library):
    """{constant: (tie cell, its output pin)} from the CORE cells with no input whose outputs are constants."""
    found = {}
    for m in library:
        if m.lef_class != "CORE" or m.inputs or not m.outputs:
            continue
        for pin in m.outputs:
            found.setdefault(evaluator(m.functions[pin])({}), (m.name, pin))
    return found


def _follows(function, first, setting):
    """True when the function, with the other inputs set as given (0, 1 or 'chain'), is the first input or its
    inverse."""
    values = []
    for a in (0, 1):
        v = {pin: (a if how == "chain" else how) for pin, how in setting.items()}
        v[first] = a
        values.append(function(v))
    return values[0] != values[1]


def plan_cell(m, tie_of):
    """How each pin of a chain cell is driven: {pin: ("chain",) | ("tie", constant) | ("port", name)}.
    Refuses, naming the cell and the pin, whatever it can't drive."""
    directions = dict(m.directions)
    first, out = m.inputs[0], m.outputs[0]
    text = m.functions.get(out)
    if text is None:
        raise BlockError(f"{m.source}: {m.name} pin {out}: the chain's output has no function, so the generator "
                         "can't tell how to drive the cell's other inputs")
    try:
        function = evaluator(text)
    except ValueError as error:
        raise BlockError(f"{m.source}: {m.name} pin {out}: {error}") from None
    used = set().union(*(names_in(m.functions[o]) for o in m.outputs if o in m.functions))
    plan = {first: ("chain",)}
    others = [pin for pin in m.inputs[1:] if pin in names_in(text)]
    for pin, direction in directions.items():
        if pin in cells.SUPPLIES or pin == first or pin in others or direction == "OUTPUT":
            continue
        if direction == "INPUT" and pin in used:
            raise BlockError(f"{m.source}: {m.name} pin {pin}: an input of another output's function but not of "
                             f"{out}'s, so neither the chain nor a tie is known to suit it")
        if direction not in ("INPUT", "INOUT"):
            raise BlockError(f"{m.source}: {m.name} pin {pin}: direction {direction}, which the generator can't drive")
        plan[pin] = ("port", pin)
    if len(others) > MAX_CHOICES:
        raise BlockError(f"{m.source}: {m.name} pin {others[MAX_CHOICES]}: more than {MAX_CHOICES} other inputs "
                         f"in {out}'s function")
    choices = [c for c in (1, 0) if c in tie_of] + ["chain"]
    for setting in itertools.product(choices, repeat=len(others)):
        if _follows(function, first, dict(zip(others, setting))):
            for pin, how in zip(others, setting):
                plan[pin] = ("chain",) if how == "chain" else ("tie", how)
            return plan
    reachable = any(_follows(function, first, dict(zip(others, setting)))
                    for setting in itertools.product((0, 1), repeat=len(others)))
    if not reachable:
        raise BlockError(f"{m.source}: {m.name} pin {first}: {out} = {text} never follows {first}, so the chain "
                         "can't run through the cell")
    tie_text = ", ".join(f"{c} from {tie_of[c][0]}" for c in sorted(tie_of)) or "no tie cell in the library"
    raise BlockError(f"{m.source}: {m.name} pin {' and '.join(others)}: can't be driven: neither a tie ({tie_text}) "
                     f"nor the chain's net lets {first} through to {out} = {text}")


def roles(library):
    """(chain cells, tie cells, load cells) of the library's CORE cells, each sorted by name."""
    core = [m for m in library if m.use == "library" and m.lef_class == "CORE"]
    chain = [m for m in core if m.inputs and m.outputs]
    tie_cells = sorted({m.name for m in core if not m.inputs and m.outputs})
    loads = [m for m in core if m.inputs and not m.outputs]
    if empty := [m for m in core if not m.inputs and not m.outputs]:
        raise BlockError(f"{empty[0].source}: {empty[0].name}: a CORE cell with no input and no output: "
                         "neither a stage nor a tie")
    return chain, tie_cells, loads


def generate(library, stages=STAGES, group=GROUP):
    """The block's Verilog text from the library's manifests."""
    chain, tie_cells, loads = roles(library)
    if not chain:
        raise BlockError("no library CORE cell has an input and an output: the block has no chain")
    if stages < len(chain) or stages % group:
        raise BlockError(f"{stages} stages in groups of {group} can't hold each of the {len(chain)} chain cells")
    tie_of = ties(library)
    plans = {m.name: plan_cell(m, tie_of) for m in chain} | {m.name: plan_cell_load(m) for m in loads}
    by_name = {m.name: m for m in library}
    coded = {m.name: code for m in chain if (code := tied_code(m, plans[m.name], tie_of))}
    groups = stages // group
    width = len(str(groups))
    taps = [f"T{g + 1:0{width}d}" for g in range(groups)]
    controls = sorted({how[1] for plan in plans.values() for how in plan.values() if how[0] == "port"})
    if clash := set(controls) & {"A", *taps}:
        raise BlockError(f"a cell's pin {sorted(clash)[0]} would share its name with the chain's port")

    lines = [f"// {TOP}: generated by {GENERATOR} from the cell manifests; do not edit, run make block-commit",
             f"// A delay line of {stages} stages through the chain cells {', '.join(m.name for m in chain)}"
             f" in turn; a tap port after every {group} stages.",
             f"// Tie cells: {', '.join(tie_cells) or 'none'}, in each group that uses one; load cells: "
             f"{', '.join(m.name for m in loads) or 'none'}. The first instance of a cell with code inputs takes its code"
             " from ties. Taps and fills are placed by the flow.",
             f"module {TOP} ({', '.join(['A', *taps, *controls])});",
             "  input A;"]
    lines += [f"  output {tap};" for tap in taps]
    lines += [f"  input {c};" for c in controls]
    wires, body = [], []
    net, stage = "A", 0
    sw = len(str(stages))
    for g in range(groups):
        tag = f"{g + 1:0{width}d}"
        tie_nets = {}
        for name in tie_cells:
            for pin in by_name[name].outputs:
                tie_nets[(name, pin)] = f"g{tag}_{name}_{pin}"
        used_ties = set()
        group_body = []
        for m in loads:
            group_body.append(_instance(m, f"g{tag}_{m.name}", plans[m.name], net, None, tie_of, tie_nets, used_ties))
        for k in range(group):
            m = chain[stage % len(chain)]
            stage += 1
            out = taps[g] if k == group - 1 else chain_net(stage, stages)
            if out != taps[g]:
                wires.append(out)
            plan = plans[m.name] | coded.pop(m.name, {})  # the first instance only
            group_body.append(_instance(m, f"s{stage:0{sw}d}", plan, net, out, tie_of, tie_nets, used_ties))
            net = out
        for name in tie_cells:
            if not any(key[0] == name for key in used_ties):
                continue
            pins = ", ".join(f".{pin}({tie_nets[(name, pin)] if (name, pin) in used_ties else ''})"
                             for pin in by_name[name].outputs)
            body.append(f"  {name} g{tag}_tie_{name} ({pins});")
        wires += [tie_nets[key] for key in sorted(used_ties)]
        body += group_body
    lines += [f"  wire {w};" for w in wires]
    lines += body + ["endmodule", ""]
    return "\n".join(lines)


def tied_code(m, plan, tie_of):
    """The code inputs (inputs driven from block ports) of a chain cell's first instance, from ties: 1, 0, 1, ...
    in pin order, so the block shows a code from ties beside the codes from its ports. Empty without both ties."""
    pins = [pin for pin in m.inputs if plan[pin][0] == "port"]
    if not pins or not {0, 1} <= set(tie_of):
        return {}
    return {pin: ("tie", 1 - k % 2) for k, pin in enumerate(pins)}


def plan_cell_load(m):
    """A CORE cell with inputs and no output hangs on the chain: its first input on the chain's net, every other
    input from a block port (there is no output for a tie to let through)."""
    plan = {m.inputs[0]: ("chain",)}
    for pin, direction in m.directions:
        if pin in cells.SUPPLIES or pin == m.inputs[0]:
            continue
        if direction not in ("INPUT", "INOUT"):
            raise BlockError(f"{m.source}: {m.name} pin {pin}: direction {direction}, which the generator can't drive")
        plan[pin] = ("port", pin)
    return plan


def _instance(m, name, plan, net_in, out, tie_of, tie_nets, used_ties):
    pins = []
    for pin, direction in m.directions:
        if pin in cells.SUPPLIES:
            continue
        if direction == "OUTPUT":
            pins.append(f".{pin}({out if pin == m.outputs[0] and out else ''})")
            continue
        how = plan.get(pin)
        if how is None:  # plan_cell drives every input; this guards the generator itself
            raise BlockError(f"{m.source}: {m.name} pin {pin}: no driver was planned")
        if how[0] == "chain":
            pins.append(f".{pin}({net_in})")
        elif how[0] == "port":
            pins.append(f".{pin}({how[1]})")
        else:
            key = tie_of[how[1]]
            used_ties.add(key)
            pins.append(f".{pin}({tie_nets[key]})")
    return f"  {m.name} {name} ({', '.join(pins)});"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/block/src/ebd_block.v")
    parser.add_argument("--root", default=".", help="the project's root, which holds cells/")
    args = parser.parse_args(argv)
    try:
        library, _ = resolve.find(args.root)
        text = generate(library)
    except (cells.ManifestError, BlockError) as error:
        print(f"{GENERATOR}: {error}", file=sys.stderr)
        return 1
    write_whole(Path(args.out), text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

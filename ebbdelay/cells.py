"""Cell manifests: a fixed cell's cell.toml, which every view follows."""

import dataclasses
import re
from pathlib import Path

from . import tomlfile

SUPPLIES = ("VDD", "VSS")
LIBRARY_CLASSES = ("CORE", "CORE WELLTAP", "CORE SPACER")
FIXTURE_CLASS = "BLOCK"
LIBRARY_ROOT, FIXTURE_ROOT = Path("cells"), Path("tests/cases")
TABLE = "generated.toml"  # the cell table, in LIBRARY_ROOT


class ManifestError(Exception):
    """A refused manifest: the message names the file, the line and the key."""


@dataclasses.dataclass(frozen=True)
class Manifest:
    name: str
    folder: Path
    source: str
    use: str
    lef_class: str
    about: str
    inputs: tuple
    outputs: tuple
    functions: dict
    sizing: str = ""
    generated: object = None  # a generated cell's parameters; None for a fixed cell
    dont_use: bool = False  # listed in the block's settings, so a flow's resizer and hold repair never insert it

    @property
    def fixture(self):
        return self.use == "fixture"

    @property
    def ports(self):
        return [*self.inputs, *self.outputs, *SUPPLIES]

    @property
    def directions(self):
        """[(port, LEF/Verilog direction)] in port order."""
        return ([(p, "INPUT") for p in self.inputs] + [(p, "OUTPUT") for p in self.outputs]
                + [(p, "INOUT") for p in SUPPLIES])

    @property
    def sticks(self):
        return self.folder / "sticks.toml"

    @property
    def schematic(self):
        return self.folder / "schematic.py"

    def built(self, view):
        """Where the build puts this cell's view (gds, cdl, lef, v): a fixture's under build/cases/<cell>/."""
        folder = {"gds": "gds", "cdl": "cdl", "lef": "lef", "v": "verilog"}[view]
        base = Path("build/cases") / self.name if self.fixture else Path("build") / folder
        return base / f"{self.name}.{view}"

    def committed(self, view):
        """Where the committed copy of a view (cdl, lef, v) stands, from the project's root: a fixture's in its own
        folder."""
        folder = {"cdl": "cdl", "lef": "lef", "v": "verilog"}[view]
        return (FIXTURE_ROOT / self.name if self.fixture else Path(folder)) / f"{self.name}.{view}"


FUNCTION = re.compile(r"[\w!&|^() ]+")


def load(folder):
    """The manifest of a cell's folder. Everything it can't read is refused naming the file, line and key."""
    folder = Path(folder)
    doc = tomlfile.read(folder / "cell.toml", ManifestError)
    top = doc.top("manifest")
    name = top.name("cell", required=True)
    top = doc.top(f"manifest of {name}")
    top.only({"cell", "use", "lef_class", "about", "sizing", "dont_use", "inputs", "outputs", "function"})
    if folder.name != name:
        top.fail("cell", f"names {name}, but the folder is {folder.name}")
    use = top.string("use", required=True)
    if use not in ("library", "fixture"):
        top.fail("use", f"must be library or fixture, not {use!r}")
    lef_class = top.string("lef_class", required=True)
    allowed = (FIXTURE_CLASS,) if use == "fixture" else LIBRARY_CLASSES
    if lef_class not in allowed:
        top.fail("lef_class", f"must be {' or '.join(allowed)} for a {use} cell, not {lef_class!r}")
    about = top.string("about", required=True)
    inputs, outputs = top.names("inputs"), top.names("outputs")
    ports = [*inputs, *outputs, *SUPPLIES]
    if twice := sorted({p for p in ports if ports.count(p) > 1}):
        top.fail("inputs" if twice[0] in inputs else "outputs", f"names {twice[0]} twice (VDD and VSS are every cell's)")
    table = top.table("function", f"manifest of {name}, [function]")
    functions = dict(table.data) if table else {}
    for output in outputs:
        if output not in functions:
            top.fail("outputs", f"names {output}, which has no entry in [function]")
    for output, function in functions.items():
        if output not in outputs:
            table.fail(output, "is no output of the cell")
        text = table.string(output)
        names = set(re.findall(r"\w+", text)) - {"0", "1"}
        if not FUNCTION.fullmatch(text) or not names <= set(inputs):
            table.fail(output, f"must be a function of the inputs ({' '.join(inputs) or 'none'}) in ! & | ^ ( ), "
                               f"not {text!r}")
        try:
            evaluator(text)
        except ValueError as error:
            table.fail(output, f"can't be parsed: {str(error).removeprefix(f'function {text!r}: ')}")
    return Manifest(name, folder, doc.source, use, lef_class, about, tuple(inputs), tuple(outputs), functions,
                    " ".join(top.string("sizing", "").split()), dont_use=top.boolean("dont_use", False))


# Functions: ! & ^ | with parentheses, names, 0 and 1; ! before &, & before ^, ^ before | (as Verilog reads them).

def _tokens(text):
    found = re.findall(r"\s*(\w+|[!&|^()])", text)
    if "".join(found) != re.sub(r"\s+", "", text):
        raise ValueError(f"function {text!r} holds characters other than names and ! & | ^ ( )")
    return found


def evaluator(text):
    """A function of a dict {input: 0 or 1} from a Liberty-style function text."""
    tokens, at = _tokens(text), [0]

    def peek():
        return tokens[at[0]] if at[0] < len(tokens) else None

    def take(expected=None):
        token = peek()
        if token is None or (expected and token != expected):
            raise ValueError(f"function {text!r}: expected {expected or 'more'} at token {at[0] + 1}")
        at[0] += 1
        return token

    def binary(operator, lower, combine):
        def parse():
            left = lower()
            while peek() == operator:
                take()
                right = lower()
                left = (lambda a, b: lambda v: combine(a(v), b(v)))(left, right)
            return left
        return parse

    def unary():
        token = take()
        if token == "!":
            inner = unary()
            return lambda v: 1 - inner(v)
        if token == "(":
            inner = either()
            take(")")
            return inner
        if token in ("0", "1"):
            return lambda v, c=int(token): c
        if re.fullmatch(r"[A-Za-z_]\w*", token):
            return lambda v, name=token: v[name]
        raise ValueError(f"function {text!r}: unexpected {token!r}")

    both = binary("&", unary, lambda a, b: a & b)
    differ = binary("^", both, lambda a, b: a ^ b)
    either = binary("|", differ, lambda a, b: a | b)
    result = either()
    if peek() is not None:
        raise ValueError(f"function {text!r}: unexpected {peek()!r} at token {at[0] + 1}")
    return result

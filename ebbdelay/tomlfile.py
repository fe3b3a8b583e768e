"""The project's TOML input files, read strictly: each refusal names the file, the line and the key."""

import math
import re
import tomllib
from pathlib import Path

NAME = re.compile(r"[A-Za-z_]\w*")
_HEADER = re.compile(r"\s*(\[\[?)\s*([A-Za-z0-9_.-]+)\s*(\]\]?)\s*(#.*)?$")
_KEY = re.compile(r"""\s*([A-Za-z0-9_-]+|"[^"]*"|'[^']*')\s*(\.|=)""")


def _index(text):
    """{table path: [(header line, {key: line})]} for every table; the top level is path ''."""
    found = {"": [(1, {})]}
    current = found[""][0][1]
    depth = 0  # open brackets and braces of a value running on over lines
    within = None  # the delimiter of a multi-line string that runs on over this line
    for number, line in enumerate(text.splitlines(), 1):
        started_within = within
        for delimiter in ('"""', "'''"):
            if within in (None, delimiter) and line.count(delimiter) % 2:
                within = None if within else delimiter
        if started_within:
            continue  # inside a multi-line string: no header, key or bracket of the file's own
        opened = line[:line.rindex(within)] if within else line  # a string opened here: what stands before it
        bare = re.sub(r"""("([^"\\]|\\.)*"|'[^']*')""", '""', opened).split("#", 1)[0]
        if depth == 0:
            header = _HEADER.match(line)
            if header and header[1] in ("[", "[[") and len(header[1]) == len(header[3]):
                current = {}
                found.setdefault(header[2], []).append((number, current))
                continue
            key = _KEY.match(line)
            if key:
                current.setdefault(key[1].strip("\"'"), number)
        depth = max(0, depth + bare.count("[") + bare.count("{") - bare.count("]") - bare.count("}"))
    return found


def _whole(value):
    return isinstance(value, int) and not isinstance(value, bool)


def _finite(value):
    return _whole(value) or (isinstance(value, float) and math.isfinite(value))


class Table:
    """One table of a file: its values, the line of each key, and typed getters that refuse with the line."""

    def __init__(self, data, keys, line, where, doc, path=""):
        self.data, self.keys, self.line, self.where = data, keys, line, where
        self.doc, self.path = doc, path

    def fail(self, key, message, line=None):
        line = line or (self.keys.get(key, self.line) if key else self.line)
        what = f"key '{key}' " if key else ""
        raise self.doc.error(f"{self.doc.source}:{line}: {self.where}: {what}{message}")

    def only(self, allowed):
        """Refuse the first key (in file order) that is not allowed."""
        extra = [k for k in self.data if k not in allowed]
        if extra:
            extra.sort(key=lambda k: self.keys.get(k, 0))
            self.fail(extra[0], f"is unknown here (known: {', '.join(sorted(allowed))})")

    def _get(self, key, default, required, fits, kind):
        """The key's value, refused unless fits(value); default where it is absent and not required."""
        if key not in self.data:
            if required:
                self.fail(None, f"needs the key '{key}'")
            return default
        value = self.data[key]
        if not fits(value):
            self.fail(key, f"must be {kind}, not {value!r}")
        return value

    def string(self, key, default=None, required=False):
        return self._get(key, default, required, lambda v: isinstance(v, str), "a string")

    def name(self, key, default=None, required=False):
        value = self.string(key, default, required)
        if value is not None and not NAME.fullmatch(value):
            self.fail(key, f"must be a name (letters, digits, _), not {value!r}")
        return value

    def names(self, key, default=(), required=False):
        return list(self._get(key, default, required,
                              lambda v: isinstance(v, list) and all(isinstance(n, str) and NAME.fullmatch(n) for n in v),
                              "a list of names"))

    def whole(self, key, default=None, required=False, least=None):
        value = self._get(key, default, required, _whole, "a whole number")
        if key in self.data and least is not None and value < least:
            self.fail(key, f"must be at least {least}, not {value}")
        return value

    def wholes(self, key, default=(), required=False, least=None):
        value = list(self._get(key, default, required, lambda v: isinstance(v, list) and all(map(_whole, v)),
                               "a list of whole numbers"))
        if least is not None and any(v < least for v in value):
            self.fail(key, f"must hold numbers of at least {least}, not {value!r}")
        return value

    def numbers(self, key, default=(), required=False):
        """A list of numbers (whole or not) as floats; an empty list is refused."""
        value = self._get(key, default, required, lambda v: isinstance(v, (list, tuple)) and len(v) > 0 and all(
            map(_finite, v)), "a list of finite numbers")
        return [float(x) for x in value]

    def boolean(self, key, default=None, required=False):
        return self._get(key, default, required, lambda v: isinstance(v, bool), "true or false")

    def number(self, key, default=None, required=False):
        return self._get(key, default, required, _finite, "a finite number")

    def table(self, key, where=None, required=False):
        """A sub-table ([key] or key = {...}) as a Table; None where it is absent and not required."""
        value = self._get(key, None, required, lambda v: isinstance(v, dict), "a table")
        if value is None:
            return None
        path = f"{self.path}.{key}" if self.path else key
        headers = self.doc.index.get(path, [])
        if headers:
            line, keys = headers[0]
        else:  # an inline table: every key on the parent's key line
            line = self.keys.get(key, self.line)
            keys = {k: line for k in value}
        return Table(value, keys, line, where or f"{self.where}, [{key}]", self.doc, path)


class Document:
    """A whole file: the top-level Table and its [[array]] tables."""

    def __init__(self, text, source, error):
        self.source, self.error = source, error
        try:
            self.data = tomllib.loads(text)
        except tomllib.TOMLDecodeError as failure:
            line = re.search(r"at line (\d+)", str(failure))
            raise error(f"{source}:{line[1] if line else 1}: garbled TOML: {failure}") from None
        self.index = _index(text)

    def top(self, where):
        return Table(self.data, self.index[""][0][1], 1, where, self)

    def array(self, top, key, where):
        """[[key]] tables in order, as Tables named where(index). Any other form of the key is refused."""
        if key not in self.data:
            return []
        value = self.data[key]
        headers = self.index.get(key, [])
        if not isinstance(value, list) or not all(isinstance(v, dict) for v in value) or len(headers) != len(value):
            line = top.keys.get(key) or (headers[0][0] if headers else None)
            top.fail(key, f"must be written as [[{key}]] tables, one key a line", line)
        tables = []
        for index, (entry, (line, keys)) in enumerate(zip(value, headers)):
            table = Table(entry, keys, line, where(index, line), self, key)
            missing = [k for k in entry if k not in keys]
            if missing:
                table.fail(None, f"key '{missing[0]}' is not on a line of its own (write one key a line)")
            tables.append(table)
        return tables


def read(path, error):
    """A Document from a file; a file that can't be read is refused naming it."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as failure:
        raise error(f"{path}: can't be read ({failure.strerror})") from None
    return Document(text, str(path), error)

"""The kit's files under $PDK_ROOT/ihp-sg13g2, read at run time and never copied."""

import os
from pathlib import Path


def path(relative, what, error):
    """$PDK_ROOT / relative; an unset PDK_ROOT raises error, naming the file that was looked for."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise error(f"PDK_ROOT is not set: the kit's {what} can't be found")
    return Path(root) / relative


def read(given, relative, what, error):
    """(path, text) of a kit file: the path given, else $PDK_ROOT / relative. A file that can't be read
    raises error, naming it."""
    found = Path(given) if given is not None else path(relative, what, error)
    try:
        return found, found.read_text()
    except OSError as failure:
        raise error(f"{found}: the kit's {what} can't be read ({failure.strerror})") from None

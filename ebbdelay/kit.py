"""Where the kit's files stand: under $PDK_ROOT/ihp-sg13g2, read at run time and never copied."""

import os
from pathlib import Path


def path(relative, what, error):
    """$PDK_ROOT / relative; an unset PDK_ROOT raises error, naming the file that was looked for."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise error(f"PDK_ROOT is not set: the kit's {what} can't be found")
    return Path(root) / relative

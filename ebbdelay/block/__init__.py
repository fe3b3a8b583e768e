"""The routed block ebd_block and hold repair: OpenROAD flows on ebbdelay cells, with their inputs and reports."""

TOP = "ebd_block"


class BlockError(Exception):
    """A refusal: the message names the file, the cell or the pin at fault."""

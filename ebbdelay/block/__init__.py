"""The routed block ebd_block: a tapped delay line of every row logic cell, placed and routed by OpenROAD.

    netlist   the block's structural Verilog, from the cell manifests
    settings  flow-settings Tcl (tracks, taps, power grid, fills) from the row template, the kit's
              technology LEF and the manifests, for the project's flow and any user's own
    merge     the routed DEF with the cells' GDS into the block's GDS (klayout.db)
    report    the block's report, docs/block.md, from the flow's report and the routed DEF

block/flow.tcl is the OpenROAD flow that sources the settings; `make block` runs it all under build/block/.
"""

TOP = "ebd_block"


class BlockError(Exception):
    """A refusal: the message names the file, the cell or the pin at fault."""

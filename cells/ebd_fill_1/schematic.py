"""ebd_fill_1: no device; its supplies pass through on the rails. Schematic, written apart from the layout."""
import hdl21 as h


@h.module
class ebd_fill_1:
    VDD = h.Inout()
    VSS = h.Inout()

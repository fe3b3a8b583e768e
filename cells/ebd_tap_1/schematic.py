"""ebd_tap_1: ntap1 to VDD, ptap1 to VSS. Schematic, written apart from the layout."""
import hdl21 as h

from ebbdelay.circuits import ntap1, ptap1


@h.module
class ebd_tap_1:
    VDD = h.Inout()
    VSS = h.Inout()
    TN = ntap1()(tie=VDD, well=VDD)
    TP = ptap1()(tie=VSS, sub=VSS)

"""ebd_tie_1: HI = 1, LO = 0. Schematic, written apart from the layout; ports in the manifest's order."""
import hdl21 as h

from ebbdelay.circuits import hv_nmos, hv_pmos


@h.module
class ebd_tie_1:
    HI = h.Output()
    LO = h.Output()
    VDD = h.Inout()
    VSS = h.Inout()
    nd = h.Signal()
    MN0 = hv_nmos(0.35)(d=nd, g=nd, s=VSS, b=VSS)
    MP1 = hv_pmos(0.7)(d=HI, g=nd, s=VDD, b=VDD)
    MN1 = hv_nmos(0.7)(d=LO, g=HI, s=VSS, b=VSS)

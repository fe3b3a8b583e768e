"""ebd_inv_1: Y = !A. Schematic, written apart from the layout; ports in the manifest's order."""
import hdl21 as h

from ebbdelay.circuits import hv_nmos, hv_pmos


@h.module
class ebd_inv_1:
    A = h.Input()
    Y = h.Output()
    VDD = h.Inout()
    VSS = h.Inout()
    MN = hv_nmos(1.0)(d=Y, g=A, s=VSS, b=VSS)
    MP = hv_pmos(2.0)(d=Y, g=A, s=VDD, b=VDD)

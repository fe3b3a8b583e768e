"""ebd_hold_1: X = A. Schematic, written apart from the layout; ports in the manifest's order."""
import hdl21 as h

from ebbdelay.circuits import hv_nmos, hv_pmos


@h.module
class ebd_hold_1:
    A = h.Input()
    X = h.Output()
    VDD = h.Inout()
    VSS = h.Inout()
    n1 = h.Signal()
    MN0 = hv_nmos(0.35, l=1.0)(d=n1, g=A, s=VSS, b=VSS)
    MP0 = hv_pmos(0.7, l=1.0)(d=n1, g=A, s=VDD, b=VDD)
    MN1 = hv_nmos(0.5)(d=X, g=n1, s=VSS, b=VSS)
    MP1 = hv_pmos(1.0)(d=X, g=n1, s=VDD, b=VDD)

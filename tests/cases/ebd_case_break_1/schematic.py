"""ebd_case_break_1 (test fixture): Y = !A beside Z = !B, with its own ties. In its layout the A inverter's
drain and the B inverter's sources stand on one diffusion node, which the stick compiler must break."""
import hdl21 as h

from ebbdelay.circuits import hv_nmos, hv_pmos, ntap1, ptap1


@h.module
class ebd_case_break_1:
    A = h.Input()
    B = h.Input()
    Y = h.Output()
    Z = h.Output()
    VDD = h.Inout()
    VSS = h.Inout()
    MNA = hv_nmos(1.0)(d=Y, g=A, s=VSS, b=VSS)
    MPA = hv_pmos(2.0)(d=Y, g=A, s=VDD, b=VDD)
    MNB = hv_nmos(1.0, l=0.6)(d=Z, g=B, s=VSS, b=VSS)
    MPB = hv_pmos(2.0, l=0.6)(d=Z, g=B, s=VDD, b=VDD)
    TN = ntap1()(tie=VDD, well=VDD)
    TP = ptap1()(tie=VSS, sub=VSS)

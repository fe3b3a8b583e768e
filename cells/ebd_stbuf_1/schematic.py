"""ebd_stbuf_1: X = A with hysteresis. Wang's tunable Schmitt trigger ("Subthreshold Modeling of a Tunable CMOS
Schmitt Trigger", Fig. 1(a)) in the paper's device numbers, its tuning gates tied: Vn = VDD, Vp = VSS.
Schematic, written apart from the layout; ports in the manifest's order. The paper's node x is nx here
(SPICE names are not case-sensitive, and X is the output)."""
import hdl21 as h

from ebbdelay.circuits import hv_nmos, hv_pmos


@h.module
class ebd_stbuf_1:
    A = h.Input()
    X = h.Output()
    VDD = h.Inout()
    VSS = h.Inout()
    nx, int_p, int_n = h.Signal(), h.Signal(), h.Signal()
    M1 = hv_pmos(0.7)(d=nx, g=A, s=VDD, b=VDD)              # input inverter
    M2 = hv_nmos(0.35)(d=nx, g=A, s=VSS, b=VSS)
    M3 = hv_pmos(1.4)(d=X, g=nx, s=VDD, b=VDD)              # output inverter
    M4 = hv_nmos(0.7)(d=X, g=nx, s=VSS, b=VSS)
    M5 = hv_pmos(1.0, l=0.5)(d=int_p, g=VSS, s=VDD, b=VDD)  # P feedback: M5 (gate Vp) in series with M6 (gate X)
    M6 = hv_pmos(1.0)(d=nx, g=X, s=int_p, b=VDD)
    M7 = hv_nmos(0.35)(d=nx, g=X, s=int_n, b=VSS)           # N feedback: M7 (gate X) in series with M8 (gate Vn)
    M8 = hv_nmos(0.35, l=1.2)(d=int_n, g=VDD, s=VSS, b=VSS)

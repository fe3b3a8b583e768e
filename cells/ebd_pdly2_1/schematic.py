"""ebd_pdly2_1: two-bit programmable delay X = A. Wang's tunable Schmitt trigger ("Subthreshold Modeling of a
Tunable CMOS Schmitt Trigger", Fig. 1(a)) in the paper's device numbers, its tuning gates replaced by the code: bit k
gates 2^k parallel unit copies of M8 (gate Dk) and of M5 (gate Dk's complement, from the small inverter MDkP/MDkN),
named M8_0, M8_1a, M8_1b and M5_0, M5_1a, M5_1b. It is fed by a slow stage (MS1P/MS1N) whose output trig carries the
gate capacitors MCN/MCP; the input inverter MIP/MIN keeps X = A. Schematic, written apart from the layout; ports in
the manifest's order. The paper's node x is nx here (SPICE names are not case-sensitive, and X is the output)."""
import hdl21 as h

from ebbdelay.circuits import hv_nmos, hv_pmos

M8_UNIT = dict(w=0.35, l=2.3)   # N feedback unit (gate Dk)
M5_UNIT = dict(w=0.5, l=0.7)    # P feedback unit (gate Dk's complement)


@h.module
class ebd_pdly2_1:
    A, D0, D1 = h.Input(), h.Input(), h.Input()
    X = h.Output()
    VDD = h.Inout()
    VSS = h.Inout()
    n0, trig, nx, int_p, int_n, d0b, d1b = (h.Signal() for _ in range(7))
    MIP = hv_pmos(1.0)(d=n0, g=A, s=VDD, b=VDD)                # input inverter
    MIN = hv_nmos(0.7)(d=n0, g=A, s=VSS, b=VSS)
    MS1P = hv_pmos(0.6, l=1.5)(d=trig, g=n0, s=VDD, b=VDD)     # slow stage
    MS1N = hv_nmos(0.35, l=3.5)(d=trig, g=n0, s=VSS, b=VSS)
    MCP = hv_pmos(1.0, l=4.0)(d=VDD, g=trig, s=VDD, b=VDD)     # gate capacitors on trig
    MCN = hv_nmos(1.0, l=4.0)(d=VSS, g=trig, s=VSS, b=VSS)
    M1 = hv_pmos(1.0)(d=nx, g=trig, s=VDD, b=VDD)              # the trigger's input inverter
    M2 = hv_nmos(0.35)(d=nx, g=trig, s=VSS, b=VSS)
    M3 = hv_pmos(1.4)(d=X, g=nx, s=VDD, b=VDD)                 # output inverter
    M4 = hv_nmos(0.7)(d=X, g=nx, s=VSS, b=VSS)
    M6 = hv_pmos(1.5)(d=nx, g=X, s=int_p, b=VDD)               # P feedback: M6 (gate X), then the M5 copies
    M7 = hv_nmos(1.0)(d=nx, g=X, s=int_n, b=VSS)               # N feedback: M7 (gate X), then the M8 copies
    M5_0 = hv_pmos(**M5_UNIT)(d=int_p, g=d0b, s=VDD, b=VDD)
    M5_1a = hv_pmos(**M5_UNIT)(d=int_p, g=d1b, s=VDD, b=VDD)
    M5_1b = hv_pmos(**M5_UNIT)(d=int_p, g=d1b, s=VDD, b=VDD)
    M8_0 = hv_nmos(**M8_UNIT)(d=int_n, g=D0, s=VSS, b=VSS)
    M8_1a = hv_nmos(**M8_UNIT)(d=int_n, g=D1, s=VSS, b=VSS)
    M8_1b = hv_nmos(**M8_UNIT)(d=int_n, g=D1, s=VSS, b=VSS)
    MD0P = hv_pmos(0.35)(d=d0b, g=D0, s=VDD, b=VDD)            # code inverters: Dk's complement for the M5 units
    MD0N = hv_nmos(0.35)(d=d0b, g=D0, s=VSS, b=VSS)
    MD1P = hv_pmos(0.35)(d=d1b, g=D1, s=VDD, b=VDD)
    MD1N = hv_nmos(0.35)(d=d1b, g=D1, s=VSS, b=VSS)

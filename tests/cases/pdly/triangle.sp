* Second check of bench pdly's window, written apart from benches/pdly.py: ebd_pdly2_1 (tests/test_pdly.py copies the
* stand-in schematic tests/cases/pdly/ebd_pdly2_1.sp next to this deck as cells.spice) with code 11 (D0 and D1 at
* 3.3 V, A at 0 V) and its trigger's input node xdut.trig driven by a slow triangle, 0 V up to 3.3 V in 200 us and
* back down in 200 us (16.5 mV/us: the trigger's delay of a few ns moves a threshold by under 0.1 mV). VLH and VHL
* are the values of trig when X crosses 1.65 V. Run at tt, 3.3 V, 25 C with header.spice (models, temperature).
.include "header.spice"
.include "cells.spice"
xdut A D0 D1 X VDD VSS ebd_pdly2_1
vvdd VDD 0 3.3
vvss VSS 0 0
va A 0 0
vd0 D0 0 3.3
vd1 D1 0 3.3
vtri xdut.trig 0 pwl(0 0 200u 3.3 400u 0)
.control
set num_threads=1
tran 10n 400u 0 20n
meas tran t_lh when v(X)=1.65 rise=1
meas tran t_hl when v(X)=1.65 fall=1
let tri_vlh = 3.3 * t_lh / 200e-6
let tri_vhl = 3.3 * (400e-6 - t_hl) / 200e-6
echo "tri_vlh = $&tri_vlh"
echo "tri_vhl = $&tri_vhl"
quit
.endc
.end

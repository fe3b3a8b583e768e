* Second check of bench hyst, written apart from benches/hyst.py: ebd_stbuf_1 driven by a slow triangle, A from 0 V up
* to 3.3 V in 200 us and back down in 200 us (16.5 mV/us, so the buffer's delay of under 1 ns moves a threshold by under
* 0.02 mV). VLH and VHL are the values of A when X crosses 1.65 V. tests/test_hyst.py runs it at tt, 3.3 V, 25 C, beside
* the bench's own DC sweeps of the same netlist, with header.spice (models, temperature) and cells.spice (the cell)
* written next to it.
.include "header.spice"
.include "cells.spice"
xdut A X VDD VSS ebd_stbuf_1
vvdd VDD 0 3.3
vvss VSS 0 0
va A 0 pwl(0 0 200u 3.3 400u 0)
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

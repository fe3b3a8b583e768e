* ebd_stbuf_1 with its N feedback 40 times too strong (M7 and M8 14 um, L 0.45 um): once X is high, M7 holds nx
* low against M1 even at A = 0 V, so the down sweep never switches back (the latch of design review R4).
* A hand-made test case of tests/test_skew.py.
.subckt ebd_stbuf_1 A X VDD VSS
xM1 nx A VDD VDD sg13_hv_pmos w=0.7u l=0.45u ng=1 m=1
xM2 nx A VSS VSS sg13_hv_nmos w=0.35u l=0.45u ng=1 m=1
xM3 X nx VDD VDD sg13_hv_pmos w=1.4u l=0.45u ng=1 m=1
xM4 X nx VSS VSS sg13_hv_nmos w=0.7u l=0.45u ng=1 m=1
xM5 int_p VSS VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 m=1
xM6 nx X int_p VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
xM7 nx X int_n VSS sg13_hv_nmos w=14u l=0.45u ng=1 m=1
xM8 int_n VDD VSS VSS sg13_hv_nmos w=14u l=0.45u ng=1 m=1
.ends

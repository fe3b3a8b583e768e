* ebd_pdly2_1 of tests/cases/pdly/ebd_pdly2_1.sp with its N feedback made far too strong: M7 14/0.45 um (not
* 1.0/0.45 um), M8_0, M8_1a and M8_1b 14/0.45 um each (not 0.35/2.3 um). With code 11, once X is high M7 holds nx low
* against M1 even at trig = 0 V: the trigger is a latch (design review R4). At tt, 3.3 V, 25 C its operating point
* at trig = 0 V is already X high, and neither sweep of xdut.trig crosses VDD/2. A hand-made test case of tests/test_pdly.py.
.subckt ebd_pdly2_1 A D0 D1 X VDD VSS
xMIP n0 A VDD VDD sg13_hv_pmos w=1.0u l=0.45u ng=1 m=1
xMIN n0 A VSS VSS sg13_hv_nmos w=0.7u l=0.45u ng=1 m=1
xMS1P trig n0 VDD VDD sg13_hv_pmos w=0.6u l=1.5u ng=1 m=1
xMS1N trig n0 VSS VSS sg13_hv_nmos w=0.35u l=3.5u ng=1 m=1
xM1 nx trig VDD VDD sg13_hv_pmos w=1.0u l=0.45u ng=1 m=1
xM2 nx trig VSS VSS sg13_hv_nmos w=0.35u l=0.45u ng=1 m=1
xM3 X nx VDD VDD sg13_hv_pmos w=1.4u l=0.45u ng=1 m=1
xM4 X nx VSS VSS sg13_hv_nmos w=0.7u l=0.45u ng=1 m=1
xM6 nx X int_p VDD sg13_hv_pmos w=1.5u l=0.45u ng=1 m=1
xM7 nx X int_n VSS sg13_hv_nmos w=14u l=0.45u ng=1 m=1
xMD0P d0b D0 VDD VDD sg13_hv_pmos w=0.35u l=0.45u ng=1 m=1
xMD0N d0b D0 VSS VSS sg13_hv_nmos w=0.35u l=0.45u ng=1 m=1
xMD1P d1b D1 VDD VDD sg13_hv_pmos w=0.35u l=0.45u ng=1 m=1
xMD1N d1b D1 VSS VSS sg13_hv_nmos w=0.35u l=0.45u ng=1 m=1
xMCN VSS trig VSS VSS sg13_hv_nmos w=1.0u l=4.0u ng=1 m=1
xMCP VDD trig VDD VDD sg13_hv_pmos w=1.0u l=4.0u ng=1 m=1
xM5_0 int_p d0b VDD VDD sg13_hv_pmos w=0.5u l=0.7u ng=1 m=1
xM8_0 int_n D0 VSS VSS sg13_hv_nmos w=14u l=0.45u ng=1 m=1
xM5_1a int_p d1b VDD VDD sg13_hv_pmos w=0.5u l=0.7u ng=1 m=1
xM8_1a int_n D1 VSS VSS sg13_hv_nmos w=14u l=0.45u ng=1 m=1
xM5_1b int_p d1b VDD VDD sg13_hv_pmos w=0.5u l=0.7u ng=1 m=1
xM8_1b int_n D1 VSS VSS sg13_hv_nmos w=14u l=0.45u ng=1 m=1
.ends ebd_pdly2_1

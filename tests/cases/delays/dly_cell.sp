* A delay cell by hand for tests/test_delays.py, named ebd_dly2_1 (not the library's cell): a schematic in the kit's hv
* devices, the topology and sizes of tests/cases/hyst/trigger_cell.sp: an input inverter from A to na (0.5/0.35), a
* long-L stage from na to trig (0.65/0.35, L 3.0), and Wang's trigger from trig to X with ebd_stbuf_1's sizes (M1/M2
* 0.7/0.35, M3/M4 1.4/0.7, M5 1.0 L 0.5, M6/M7 1.0/0.35, M8 0.35 L 1.2; every other L 0.45, in um). X = A.
.subckt ebd_dly2_1 A X VDD VSS
xMI1 na A VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1
xMI2 na A VSS VSS sg13_hv_nmos w=0.35u l=0.45u ng=1 m=1
xML1 trig na VDD VDD sg13_hv_pmos w=0.65u l=3.0u ng=1 m=1
xML2 trig na VSS VSS sg13_hv_nmos w=0.35u l=3.0u ng=1 m=1
xM1 nx trig VDD VDD sg13_hv_pmos w=0.7u l=0.45u ng=1 m=1
xM2 nx trig VSS VSS sg13_hv_nmos w=0.35u l=0.45u ng=1 m=1
xM3 X nx VDD VDD sg13_hv_pmos w=1.4u l=0.45u ng=1 m=1
xM4 X nx VSS VSS sg13_hv_nmos w=0.7u l=0.45u ng=1 m=1
xM5 int_p VSS VDD VDD sg13_hv_pmos w=1.0u l=0.5u ng=1 m=1
xM6 nx X int_p VDD sg13_hv_pmos w=1.0u l=0.45u ng=1 m=1
xM7 nx X int_n VSS sg13_hv_nmos w=0.35u l=0.45u ng=1 m=1
xM8 int_n VDD VSS VSS sg13_hv_nmos w=0.35u l=1.2u ng=1 m=1
.ends

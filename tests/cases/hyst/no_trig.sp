* For tests/test_hyst.py: a netlist whose .subckt ebd_dly2_1 uses no node named trig, so that --node trig must be
* refused. Inside the cell the name stands only in a comment, inside longer names (trig_n, ntrig) and in a parameter;
* the other cell before it, ebd_other_1, does use a node trig.
.subckt ebd_other_1 A X VDD VSS
xM1 trig A VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1
xM2 X trig VSS VSS sg13_hv_nmos w=0.35u l=0.45u ng=1 m=1
.ends
.subckt ebd_dly2_1 A X VDD VSS trig=1
* the long stage's output trig_n drives the trigger (the node is not named trig)
xMI1 na A VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1
xMI2 na A VSS VSS sg13_hv_nmos w=0.35u l=0.45u ng=1 m=1
xML1 trig_n na VDD VDD sg13_hv_pmos w=0.65u l=3.0u ng=1 m=1
xML2 trig_n na VSS VSS sg13_hv_nmos w=0.35u l=3.0u ng=1 m=1
xM1 nx trig_n VDD VDD sg13_hv_pmos w=0.7u l=0.45u ng=1 m=1
xM2 nx trig_n VSS VSS sg13_hv_nmos w=0.35u l=0.45u ng=1 m=1
xM3 X nx VDD VDD sg13_hv_pmos w=1.4u l=0.45u ng=1 m=1
xM4 X nx VSS VSS sg13_hv_nmos w=0.7u l=0.45u ng=1 m=1
xM5 int_p VSS VDD VDD sg13_hv_pmos w=1.0u l=0.5u ng=1 m=1
xM6 nx X int_p VDD sg13_hv_pmos w=1.0u l=0.45u ng=1 m=1
xM7 nx X ntrig VSS sg13_hv_nmos w=0.35u l=0.45u ng=1 m=1
xM8 ntrig VDD VSS VSS sg13_hv_nmos w=0.35u l=1.2u ng=1 m=1
.ends

* Two inverters by hand for tests/test_excursion.py, named ebd_chain_1: A to mid, mid to X (X = A), in the kit's
* hv devices, each inverter 0.7/0.35 um at L 0.45 um. mid is the one inner net.
.subckt ebd_chain_1 A X VDD VSS
xMP1 mid A VDD VDD sg13_hv_pmos w=0.7u l=0.45u ng=1 m=1
xMN1 mid A VSS VSS sg13_hv_nmos w=0.35u l=0.45u ng=1 m=1
xMP2 X mid VDD VDD sg13_hv_pmos w=0.7u l=0.45u ng=1 m=1
xMN2 X mid VSS VSS sg13_hv_nmos w=0.35u l=0.45u ng=1 m=1
Cmid mid VSS 2f
.ends

* Second review, case 1: thresholds read at pin A (through a long-L stage) and at the trigger's own input.
* Schematic study at tt, 3.3 V, 27 C (ngspice's default temperature); not the project's pdly bench.
* Run from this folder with the kit's .spiceinit beside it and PDK=ihp-sg13g2:  ngspice -b review2_case1.sp
* The trigger is Wang's (M1..M8, Vn = VDD, Vp = VSS) with its P feedback pair M5/M6 swept (wfb, um).
.lib cornerMOShv.lib mos_tt
.param wfb=1
vdd vdd 0 3.3
vin a 0 0
vt t 0 0
* the slow stage that feeds the trigger in ebd_pdly2_1's plan: A -> s, inverting
xsn s a 0 0 sg13_hv_nmos w=0.3u l=4u
xsp s a vdd vdd sg13_hv_pmos w=0.6u l=4u
.subckt trig in out vdd
xm1 x in vdd vdd sg13_hv_pmos w=1u l=0.45u
xm2 x in 0 0 sg13_hv_nmos w=0.5u l=0.45u
xm3 out x vdd vdd sg13_hv_pmos w=1u l=0.45u
xm4 out x 0 0 sg13_hv_nmos w=0.5u l=0.45u
xm6 x out ip vdd sg13_hv_pmos w={wfb*1u} l=0.45u
xm5 ip 0 vdd vdd sg13_hv_pmos w={wfb*1u} l=0.45u
xm7 x out nn 0 sg13_hv_nmos w=0.4u l=0.45u
xm8 nn vdd 0 0 sg13_hv_nmos w=0.4u l=0.45u
.ends
xa s outa vdd trig
xb t outb vdd trig
.control
set num_threads=1
foreach w 1.0 2.6 2.8 2.9
  alterparam wfb = $w
  reset
  echo "wfb = $w"
  dc vin 0 3.3 1m
  meas dc a_rise_switch when v(outa)=1.65 cross=1
  dc vin 3.3 0 -1m
  meas dc a_fall_switch when v(outa)=1.65 cross=1
  dc vt 0 3.3 1m
  meas dc t_vlh when v(outb)=1.65 cross=1
  dc vt 3.3 0 -1m
  meas dc t_vhl when v(outb)=1.65 cross=1
end
.endc
.end

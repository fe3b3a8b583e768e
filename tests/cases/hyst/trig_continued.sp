* For tests/test_hyst.py: ebd_dly2_1 written as the CDL writer writes (cdl/ebd_stbuf_1.cdl), each device over
* continuation lines, so that the node trig stands only on lines that begin with "+"; --node trig must be taken.
.SUBCKT ebd_dly2_1
+ A X VDD VSS 

xMI1
+ na A VDD VDD 
+ sg13_hv_pmos
+ w='0.5u' l='0.45u' ng='1' m='1' 

xMI2
+ na A VSS VSS 
+ sg13_hv_nmos
+ w='0.35u' l='0.45u' ng='1' m='1' 

xML1
+ trig na VDD VDD 
+ sg13_hv_pmos
+ w='0.65u' l='3u' ng='1' m='1' 

xML2
+ trig na VSS VSS 
+ sg13_hv_nmos
+ w='0.35u' l='3u' ng='1' m='1' 

xM1
+ nx trig VDD VDD 
+ sg13_hv_pmos
+ w='0.7u' l='0.45u' ng='1' m='1' 

xM2
+ nx trig VSS VSS 
+ sg13_hv_nmos
+ w='0.35u' l='0.45u' ng='1' m='1' 

xM3
+ X nx VDD VDD 
+ sg13_hv_pmos
+ w='1.4u' l='0.45u' ng='1' m='1' 

xM4
+ X nx VSS VSS 
+ sg13_hv_nmos
+ w='0.7u' l='0.45u' ng='1' m='1' 

xM5
+ int_p VSS VDD VDD 
+ sg13_hv_pmos
+ w='1u' l='0.5u' ng='1' m='1' 

xM6
+ nx X int_p VDD 
+ sg13_hv_pmos
+ w='1u' l='0.45u' ng='1' m='1' 

xM7
+ nx X int_n VSS 
+ sg13_hv_nmos
+ w='0.35u' l='0.45u' ng='1' m='1' 

xM8
+ int_n VDD VSS VSS 
+ sg13_hv_nmos
+ w='0.35u' l='1.2u' ng='1' m='1' 

.ENDS

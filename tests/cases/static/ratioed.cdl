* pseudo-NMOS inverter: the PMOS load is always on, so A high joins VDD and VSS
.SUBCKT pseudo A Y VDD VSS
*.PININFO A:I Y:O VDD:P VSS:G
MN1 Y A VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP1 Y VSS VDD VDD sg13_lv_pmos W=0.42u L=0.13u
.ENDS

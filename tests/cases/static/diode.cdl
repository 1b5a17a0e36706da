* an inverter with an antenna diode on its input, which static reads and leaves out
.SUBCKT inv A Y VDD VSS
*.PININFO A:I Y:O VDD:P VSS:G
MN1 Y A VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP1 Y A VDD VDD sg13_lv_pmos W=1.12u L=0.13u
DD1 VSS A dantenna m=1 w=780n l=780n
.ENDS

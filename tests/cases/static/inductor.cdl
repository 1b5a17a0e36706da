* an inverter with an inductor on its output, a device that static does not read
.SUBCKT inv A Y VDD VSS
*.PININFO A:I Y:O VDD:P VSS:G
MN1 Y A VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP1 Y A VDD VDD sg13_lv_pmos W=1.12u L=0.13u
LL1 Y VSS 1n
.ENDS

* inverter, drive x2
.SUBCKT inv_x2 A Y VDD VSS
*.PININFO A:I Y:O VDD:P VSS:G
* two fingers of inv_x1's widths on each half, sharing the Y drain
MN1 Y A VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MN2 Y A VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP1 Y A VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MP2 Y A VDD VDD sg13_lv_pmos W=1.12u L=0.13u
.ENDS

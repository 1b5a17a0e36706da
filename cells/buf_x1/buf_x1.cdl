* buffer, drive x1
.SUBCKT buf_x1 A X VDD VSS
*.PININFO A:I X:O VDD:P VSS:G
* stage ratio 2: A loads its driver at about half of inv_x1, and the input stage drives at a fan-out near two
MN1 Y A VSS VSS sg13_lv_nmos W=0.37u L=0.13u
MP1 Y A VDD VDD sg13_lv_pmos W=0.56u L=0.13u
* output inverter
MN2 X Y VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP2 X Y VDD VDD sg13_lv_pmos W=1.12u L=0.13u
.ENDS

* buffer, drive x2
.SUBCKT buf_x2 A X VDD VSS
*.PININFO A:I X:O VDD:P VSS:G
* stage ratio 2: A loads its driver as inv_x1 does, and the input stage drives at a fan-out near two
MN1 Y A VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP1 Y A VDD VDD sg13_lv_pmos W=1.12u L=0.13u
* output inverter, two fingers on each half sharing the X drain
MN2 X Y VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MN3 X Y VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP2 X Y VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MP3 X Y VDD VDD sg13_lv_pmos W=1.12u L=0.13u
.ENDS

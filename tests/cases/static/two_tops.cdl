* two top cells: an inverter and a dynamic stage
.SUBCKT inv A Y VDD VSS
*.PININFO A:I Y:O VDD:P VSS:G
MN1 Y A VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP1 Y A VDD VDD sg13_lv_pmos W=1.12u L=0.13u
.ENDS
.SUBCKT dyn CK D Q VDD VSS
*.PININFO CK:I D:I Q:O VDD:P VSS:G
MNC CKB CK VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MPC CKB CK VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MN1 X CK n1 VSS sg13_lv_nmos W=0.74u L=0.13u
MN2 n1 D VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP1 X CKB p1 VDD sg13_lv_pmos W=1.12u L=0.13u
MP2 p1 D VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MNQ Q X VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MPQ Q X VDD VDD sg13_lv_pmos W=1.12u L=0.13u
.ENDS

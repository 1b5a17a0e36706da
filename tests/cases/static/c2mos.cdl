* C2MOS dynamic stage: a clocked inverter onto X, which holds its level on its capacitance alone while CK is
* low, and an output inverter
.SUBCKT c2mos CK D Q VDD VSS
*.PININFO CK:I D:I Q:O VDD:P VSS:G
* clock inverter
MNC CKB CK VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MPC CKB CK VDD VDD sg13_lv_pmos W=1.12u L=0.13u
* clocked inverter from D onto X, on while CK is high
MN1 X CK n1 VSS sg13_lv_nmos W=0.74u L=0.13u
MN2 n1 D VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP1 X CKB p1 VDD sg13_lv_pmos W=1.12u L=0.13u
MP2 p1 D VDD VDD sg13_lv_pmos W=1.12u L=0.13u
* output inverter
MNQ Q X VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MPQ Q X VDD VDD sg13_lv_pmos W=1.12u L=0.13u
.ENDS

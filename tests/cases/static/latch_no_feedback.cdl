* the transmission-gate latch of latch.cdl with its clocked feedback inverter removed
.SUBCKT latch CK D Q VDD VSS
*.PININFO CK:I D:I Q:O VDD:P VSS:G
* clock inverter
MNC CKB CK VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MPC CKB CK VDD VDD sg13_lv_pmos W=1.12u L=0.13u
* input transmission gate onto X
MNT D CK X VSS sg13_lv_nmos W=0.74u L=0.13u
MPT D CKB X VDD sg13_lv_pmos W=1.12u L=0.13u
* output inverter
MNQ Q X VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MPQ Q X VDD VDD sg13_lv_pmos W=1.12u L=0.13u
.ENDS

* transmission-gate latch with a clocked feedback inverter, transparent while CK is high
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
* feedback: clocked inverter from Q onto X, on while CK is low
MNF1 X CKB nf VSS sg13_lv_nmos W=0.30u L=0.13u
MNF2 nf Q VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MPF1 X CK pf VDD sg13_lv_pmos W=0.42u L=0.13u
MPF2 pf Q VDD VDD sg13_lv_pmos W=0.42u L=0.13u
.ENDS

* transmission-gate latch whose storage node is the output Q, which drives no gate inside; its keeper
* (an inverter from Q and a clocked inverter back onto Q) has been removed
.SUBCKT tglatch CK D Q VDD VSS
*.PININFO CK:I D:I Q:O VDD:P VSS:G
* clock inverter
MNC CKB CK VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MPC CKB CK VDD VDD sg13_lv_pmos W=1.12u L=0.13u
* transmission gate onto Q, on while CK is high
MNT D CK Q VSS sg13_lv_nmos W=0.74u L=0.13u
MPT D CKB Q VDD sg13_lv_pmos W=1.12u L=0.13u
.ENDS

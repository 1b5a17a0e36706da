* an antenna diode cell, and a transmission-gate latch with a clocked feedback inverter, transparent while
* CK is high, whose D input carries that diode; supplies are marked B as schematic tools often write them
.SUBCKT antenna A VSS
*.PININFO A:I VSS:B
DD1 VSS A dantenna m=1 w=780n l=780n
.ENDS

.SUBCKT latch CK D Q VDD VSS
*.PININFO CK:I D:I Q:O VDD:B VSS:B
XANT D VSS antenna
MNC CKB CK VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MPC CKB CK VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MNT D CK X VSS sg13_lv_nmos W=0.74u L=0.13u
MPT D CKB X VDD sg13_lv_pmos W=1.12u L=0.13u
MNQ Q X VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MPQ Q X VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MNF1 X CKB nf VSS sg13_lv_nmos W=0.30u L=0.13u
MNF2 nf Q VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MPF1 X CK pf VDD sg13_lv_pmos W=0.42u L=0.13u
MPF2 pf Q VDD VDD sg13_lv_pmos W=0.42u L=0.13u
.ENDS

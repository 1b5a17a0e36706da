* the two dynamic stages of two_floating.cdl with stage B written first
.SUBCKT twodyn CK D QA QB VDD VSS
*.PININFO CK:I D:I QA:O QB:O VDD:P VSS:G
* stage B: clocked inverter from D onto XB, on while CK is high, and its output inverter
MPQB QB XB VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MNQB QB XB VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MPB2 pb D VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MPB1 XB CKB pb VDD sg13_lv_pmos W=1.12u L=0.13u
MNB2 nb D VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MNB1 XB CK nb VSS sg13_lv_nmos W=0.74u L=0.13u
* stage A: clocked inverter from D onto XA, on while CK is low, and its output inverter
MPQA QA XA VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MNQA QA XA VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MPA2 pa D VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MPA1 XA CK pa VDD sg13_lv_pmos W=1.12u L=0.13u
MNA2 na D VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MNA1 XA CKB na VSS sg13_lv_nmos W=0.74u L=0.13u
* clock inverter
MPC CKB CK VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MNC CKB CK VSS VSS sg13_lv_nmos W=0.74u L=0.13u
.ENDS

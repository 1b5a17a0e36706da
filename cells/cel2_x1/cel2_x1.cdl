* improved static C-element, drive x1
* Q follows A and B when they agree and holds otherwise. The internal node Y is the majority
* complement of A, B and Q, so the feedback from Q keeps Y static and adds pull-down and pull-up
* paths of its own (A.Q and B.Q) beside the A.B stack.
.SUBCKT cel2_x1 A B Q VDD VSS
*.PININFO A:I B:I Q:O VDD:P VSS:G
* pull-down of Y: Y-Q-z1-A-VSS, VSS-A-m-B-Y, Y-B-z2-Q-VSS
MN1 Y Q z1 VSS sg13_lv_nmos W=0.74u L=0.13u
MN2 z1 A VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MN3 VSS A m VSS sg13_lv_nmos W=0.74u L=0.13u
MN4 m B Y VSS sg13_lv_nmos W=0.74u L=0.13u
MN5 Y B z2 VSS sg13_lv_nmos W=0.74u L=0.13u
MN6 z2 Q VSS VSS sg13_lv_nmos W=0.74u L=0.13u
* pull-up of Y: VDD-Q-w1-A-Y, Y-A-n-B-VDD, VDD-B-w2-Q-Y
MP1 VDD Q w1 VDD sg13_lv_pmos W=1.12u L=0.13u
MP2 w1 A Y VDD sg13_lv_pmos W=1.12u L=0.13u
MP3 Y A n VDD sg13_lv_pmos W=1.12u L=0.13u
MP4 n B VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MP5 VDD B w2 VDD sg13_lv_pmos W=1.12u L=0.13u
MP6 w2 Q Y VDD sg13_lv_pmos W=1.12u L=0.13u
* output inverter
MN7 Q Y VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP7 Q Y VDD VDD sg13_lv_pmos W=1.12u L=0.13u
.ENDS

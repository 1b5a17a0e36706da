* C-element double-edge flip-flop, drive x1
* INV1 and INV2 make CKB and CK from CLK. Latch LA is a C-element on D and CK with output A, latch LB
* one on D and CKB with output B, and the output stage one on A and B that drives Q. Each stage is the
* symmetric static C-element of cel2_x1: the inner node Y is the majority complement of the two inputs
* and the stage output, and an inverter drives the output from Y. In the output stage that inverter
* drives the inner node QF, which gates the hold pairs, and a second inverter drives Q from YQ, so that
* the stage holds its new state as soon as QF has switched, whatever load Q carries.
.SUBCKT detff_c_x1 CLK D Q VDD VSS
*.PININFO CLK:I D:I Q:O VDD:P VSS:G
* clock inverters INV1 (CLK to CKB) and INV2 (CKB to CK)
MN1 CKB CLK VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MN2 VSS CKB CK VSS sg13_lv_nmos W=0.74u L=0.13u
MP1 CKB CLK VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MP2 VDD CKB CK VDD sg13_lv_pmos W=1.12u L=0.13u
* latch LA: A follows D when D equals CK and holds otherwise
MNA1 YA D ma VSS sg13_lv_nmos W=0.74u L=0.13u
MNA2 ma CK VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MNA3 VSS CK za1 VSS sg13_lv_nmos W=0.74u L=0.13u
MNA4 za1 A YA VSS sg13_lv_nmos W=0.74u L=0.13u
MNA5 YA A za2 VSS sg13_lv_nmos W=0.74u L=0.13u
MNA6 za2 D VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MNA7 VSS YA A VSS sg13_lv_nmos W=0.74u L=0.13u
MPA1 YA D pa VDD sg13_lv_pmos W=1.12u L=0.13u
MPA2 pa CK VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MPA3 VDD CK wa1 VDD sg13_lv_pmos W=1.12u L=0.13u
MPA4 wa1 A YA VDD sg13_lv_pmos W=1.12u L=0.13u
MPA5 YA A wa2 VDD sg13_lv_pmos W=1.12u L=0.13u
MPA6 wa2 D VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MPA7 VDD YA A VDD sg13_lv_pmos W=1.12u L=0.13u
* output C-element: QF and Q follow A and B when they agree and hold otherwise
MNQ1 YQ B mq VSS sg13_lv_nmos W=0.74u L=0.13u
MNQ2 mq A VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MNQ3 VSS A zq1 VSS sg13_lv_nmos W=0.74u L=0.13u
MNQ4 zq1 QF YQ VSS sg13_lv_nmos W=0.74u L=0.13u
MNQ5 YQ QF zq2 VSS sg13_lv_nmos W=0.74u L=0.13u
MNQ6 zq2 B VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MNQ7 VSS YQ QF VSS sg13_lv_nmos W=0.74u L=0.13u
MNQ8 VSS YQ Q VSS sg13_lv_nmos W=0.74u L=0.13u
MPQ1 YQ B pq VDD sg13_lv_pmos W=1.12u L=0.13u
MPQ2 pq A VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MPQ3 VDD A wq1 VDD sg13_lv_pmos W=1.12u L=0.13u
MPQ4 wq1 QF YQ VDD sg13_lv_pmos W=1.12u L=0.13u
MPQ5 YQ QF wq2 VDD sg13_lv_pmos W=1.12u L=0.13u
MPQ6 wq2 B VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MPQ7 VDD YQ QF VDD sg13_lv_pmos W=1.12u L=0.13u
MPQ8 VDD YQ Q VDD sg13_lv_pmos W=1.12u L=0.13u
* latch LB: B follows D when D equals CKB and holds otherwise
MNB1 YB D mb VSS sg13_lv_nmos W=0.74u L=0.13u
MNB2 mb CKB VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MNB3 VSS CKB zb1 VSS sg13_lv_nmos W=0.74u L=0.13u
MNB4 zb1 B YB VSS sg13_lv_nmos W=0.74u L=0.13u
MNB5 YB B zb2 VSS sg13_lv_nmos W=0.74u L=0.13u
MNB6 zb2 D VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MNB7 VSS YB B VSS sg13_lv_nmos W=0.74u L=0.13u
MPB1 YB D pb VDD sg13_lv_pmos W=1.12u L=0.13u
MPB2 pb CKB VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MPB3 VDD CKB wb1 VDD sg13_lv_pmos W=1.12u L=0.13u
MPB4 wb1 B YB VDD sg13_lv_pmos W=1.12u L=0.13u
MPB5 YB B wb2 VDD sg13_lv_pmos W=1.12u L=0.13u
MPB6 wb2 D VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MPB7 VDD YB B VDD sg13_lv_pmos W=1.12u L=0.13u
.ENDS

* tie-low whose bias node n is held only by the PMOS diode MP1 to VDD, in both channel orders
.SUBCKT tielo LO VDD VSS
*.PININFO LO:O VDD:P VSS:G
MP1 n n VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MN1 LO n VSS VSS sg13_lv_nmos W=0.74u L=0.13u
.ENDS

.SUBCKT tielo_swapped LO VDD VSS
*.PININFO LO:O VDD:P VSS:G
MP1 VDD n n VDD sg13_lv_pmos W=1.12u L=0.13u
MN1 LO n VSS VSS sg13_lv_nmos W=0.74u L=0.13u
.ENDS

* the same PMOS with its source on VSS, which clamps nothing: n floats while it is high
.SUBCKT tielo_on_vss LO VDD VSS
*.PININFO LO:O VDD:P VSS:G
MP1 n n VSS VDD sg13_lv_pmos W=1.12u L=0.13u
MN1 LO n VSS VSS sg13_lv_nmos W=0.74u L=0.13u
.ENDS

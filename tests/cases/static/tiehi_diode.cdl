* tie-high whose bias node n is held only by the NMOS diode MN1 to VSS; MN1 is written once with its drain
* on n and once with its source on n, as an extracted netlist may write it
.SUBCKT tiehi HI VDD VSS
*.PININFO HI:O VDD:P VSS:G
MN1 n n VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP1 HI n VDD VDD sg13_lv_pmos W=1.12u L=0.13u
.ENDS

.SUBCKT tiehi_swapped HI VDD VSS
*.PININFO HI:O VDD:P VSS:G
MN1 VSS n n VSS sg13_lv_nmos W=0.74u L=0.13u
MP1 HI n VDD VDD sg13_lv_pmos W=1.12u L=0.13u
.ENDS

* the same NMOS with its source on VDD, which clamps nothing: n floats while it is low
.SUBCKT tiehi_on_vdd HI VDD VSS
*.PININFO HI:O VDD:P VSS:G
MN1 n n VDD VSS sg13_lv_nmos W=0.74u L=0.13u
MP1 HI n VDD VDD sg13_lv_pmos W=1.12u L=0.13u
.ENDS

* tie-low, drive x1
* MN1 drives LO with its gate on n, which MP1 holds high from LO. The diode MP2 pulls n up at
* power-up and removes the state with n low and LO floating high, so no gate sits on a rail alone.
.SUBCKT tielo_x1 LO VDD VSS
*.PININFO LO:O VDD:P VSS:G
* MN1 0.74, MP1 1.12, MP2 1.12: the library's unit widths
MN1 LO n VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP1 n LO VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MP2 n n VDD VDD sg13_lv_pmos W=1.12u L=0.13u
.ENDS
